# Cosimulated BASE and BOOST edges ahead of the kit cells

The d_cosim delay was first set from a deck of the control logic alone, driven by an ideal-edged clock through 50 Ohm, where the synthesised netlist moved BASE 0.29 to 0.37 ns after CK. In the whole pump the clock gate drives CKG with a slower edge from VDDSW, the transistor-level flops answer later, and the cosimulated BASE and BOOST edges came 0.07 to 0.15 ns early in the logic-views bench. The delay is now set from that bench, 280 ps, which leaves every BASE and BOOST edge within 0.05 ns of the transistor-level run at tt. That fixed delay did not follow the corner, and the note "Cosimulated BASE and BOOST edges did not follow the corner" records what replaced it.
