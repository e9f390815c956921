.subckt control CK RSTB ABOVE LOW BASE BOOST RDY VDD VSS

* input buffers
* kit cells sense the analog nets, so the comparators and the clock gate see a real gate load
* The clock is sensed through an and2 with a buffered copy, so the edges that follow a rising CK come one buffer later than those after a falling CK, as they do at transistor level.
xsense_ck ck_sensed CK ck_late VDD VSS sg13g2_and2_1 $ rising CK waits for ck_late
xsense_ck_late ck_late CK VDD VSS sg13g2_buf_1 $ one gate delay, driven by the slow clock edge as the flops are
xsense_rstb rstb_sensed RSTB VDD VSS sg13g2_buf_1
xsense_above above_sensed ABOVE VDD VSS sg13g2_buf_1
xsense_low low_sensed LOW VDD VSS sg13g2_buf_1

* rest of the synthesised pin load and its wire estimate
* liberty pin capacitance at typ_1p20V_25C less that of the sensing cells
cpins_ck CK VSS 41.7f $ 12 flop clocks and 2 inverters (39.0f), wire 7.5f
cpins_rstb RSTB VSS 76.5f $ 14 flop resets (71.2f), wire 7.5f
cpins_above ABOVE VSS 5.9f $ nand2b, and2 and one flop data pin (6.2f), wire 2.0f
cpins_low LOW VSS 1.8f $ one a21oi input (3.0f), wire 1.0f

* step-control probes on the comparators' sense buffers
* Each probe copies a buffer output, 1 V up, onto a 1 pF capacitor through a source that draws nothing, so the step
* control resolves the edge that the bridge turns into an input event. The co-simulation cannot take back a step, and
* runs at ff stopped on the step that followed a comparator edge crossing the buffer's threshold inside one step.
bprobe_above_sensed probe_above_sensed VSS v=v(above_sensed)+1
cprobe_above_sensed probe_above_sensed VSS 1p
bprobe_low_sensed probe_low_sensed VSS v=v(low_sensed)+1
cprobe_low_sensed probe_low_sensed VSS 1p

* analog to digital
asense [ck_sensed rstb_sensed above_sensed low_sensed] [ck_bit rstb_bit above_bit low_bit] sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* logic in icarus
* Keep the delay small and set, since an ideal delay does not slow with the corner; the kit buffers after the bridge carry the flops' clock to output.
alogic [ck_bit rstb_bit above_bit low_bit] [base_bit boost_bit ready_bit] logic
.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/control/control_cosim.vvp"]
+ delay=10p irreversible=1)

* digital to analog
* out_high follows the corner's supply, so the output buffers see a full swing at 1.1 and 1.3 V
adrive [base_bit boost_bit ready_bit] [base_driven boost_driven ready_driven] drive
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)

* output delay and buffers
* four kit buffers a path stand for the flops' clock to output and the output gate, so the delay tracks process, supply and temperature
xdelay_base_1 base_delayed_1 base_driven VDD VSS sg13g2_buf_1 $ flop clock to output
xdelay_base_2 base_delayed_2 base_delayed_1 VDD VSS sg13g2_buf_1 $ flop clock to output
xdelay_base_3 base_delayed_3 base_delayed_2 VDD VSS sg13g2_buf_1 $ flop clock to output
xdelay_base_4 base_delayed_4 base_delayed_3 VDD VSS sg13g2_buf_1 $ output xor gate
xdrive_base BASE base_delayed_4 VDD VSS sg13g2_buf_1
xdelay_boost_1 boost_delayed_1 boost_driven VDD VSS sg13g2_buf_1 $ flop clock to output
xdelay_boost_2 boost_delayed_2 boost_delayed_1 VDD VSS sg13g2_buf_1 $ flop clock to output
xdelay_boost_3 boost_delayed_3 boost_delayed_2 VDD VSS sg13g2_buf_1 $ flop clock to output
xdelay_boost_4 boost_delayed_4 boost_delayed_3 VDD VSS sg13g2_buf_1 $ output xor gate
xdrive_boost BOOST boost_delayed_4 VDD VSS sg13g2_buf_1
xdelay_ready_1 ready_delayed_1 ready_driven VDD VSS sg13g2_buf_1 $ flop clock to output
xdelay_ready_2 ready_delayed_2 ready_delayed_1 VDD VSS sg13g2_buf_1 $ flop clock to output
xdelay_ready_3 ready_delayed_3 ready_delayed_2 VDD VSS sg13g2_buf_1 $ flop clock to output
xdelay_ready_4 ready_delayed_4 ready_delayed_3 VDD VSS sg13g2_buf_1 $ output xor gate
xdrive_ready RDY ready_delayed_4 VDD VSS sg13g2_buf_1
cwire_base BASE VSS 1.0f
cwire_boost BOOST VSS 1.0f
cwire_ready RDY VSS 1.5f

.ends control

* ngspice cuts trtol from 7 to 1 for the whole circuit once an XSPICE device is present, which nearly doubles the time points of the analog blocks.
* xtrtol keeps the truncation error test of the transistor-level view.
.control
set xtrtol=7
.endc
