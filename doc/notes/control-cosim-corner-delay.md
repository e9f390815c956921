# Cosimulated BASE and BOOST edges did not follow the corner

With a fixed d_cosim delay of 280 ps the cosimulated BASE and BOOST edges came within 0.05 ns of the transistor-level run at tt, but up to 0.27 ns early at ss in the logic-views bench. The ideal delay does not change with process, supply and temperature, while the flops' clock to output grows by about 1.7 times from tt to ss. The edges that follow a rising CK also come later at transistor level than those after a falling CK (0.56 against 0.47 ns at tt, 1.15 against 0.80 ns at ss), because the posedge flops take the slow clock-gate edge directly, and a single delay cannot give both.

The clock delay now comes from kit cells on the logic supply. Four `sg13g2_buf_1` ahead of each output buffer stand for the flops' clock to output, and the clock is sensed through an `sg13g2_and2_1` whose second input is a buffered copy of CK, so the edges after a rising CK come one buffer later. The d_cosim delay is 10 ps. The logic-views bench then gave a largest edge shift of 0.065 ns at tt and 0.095 ns at ss. The edges after a rising CK remain 0.05 to 0.10 ns late, since the buffered copy adds more than the flops do.
