* step-control probes on the comparators
* Each probe copies a node of a comparator's decision loop, 1 V up, onto a 1 pF capacitor, through a
* behavioural source that draws nothing from the circuit. The whole-pump decks at the default charge floor
* include it, because the femtofarad nodes of a regenerating comparator hold less charge than that floor,
* so their truncation error never limits the step, and a 1 ns step taken inside a decision can fail its
* Newton iteration for good. The probe's charge is over the floor, so the step shrinks while a comparator
* decides. The ready and no-load decks include it too, which let them run at reltol 1e-3.
bprobe_above_out probe_above_out 0 v=v(xpump.above)+1
cprobe_above_out probe_above_out 0 1p
bprobe_above_left probe_above_left 0 v=v(xpump.xabove.left)+1
cprobe_above_left probe_above_left 0 1p
bprobe_low_out probe_low_out 0 v=v(xpump.low)+1
cprobe_low_out probe_low_out 0 1p
bprobe_low_left probe_low_left 0 v=v(xpump.xlow.left)+1
cprobe_low_left probe_low_left 0 1p
bprobe_above_sharp probe_above_sharp 0 v=v(xpump.xabove.sharp)+1
cprobe_above_sharp probe_above_sharp 0 1p
bprobe_above_outbar probe_above_outbar 0 v=v(xpump.xabove.outbar)+1
cprobe_above_outbar probe_above_outbar 0 1p
bprobe_above_hyst probe_above_hyst 0 v=v(xpump.xabove.hyst)+1
cprobe_above_hyst probe_above_hyst 0 1p
bprobe_low_sharp probe_low_sharp 0 v=v(xpump.xlow.sharp)+1
cprobe_low_sharp probe_low_sharp 0 1p
bprobe_low_outbar probe_low_outbar 0 v=v(xpump.xlow.outbar)+1
cprobe_low_outbar probe_low_outbar 0 1p
bprobe_low_hyst probe_low_hyst 0 v=v(xpump.xlow.hyst)+1
cprobe_low_hyst probe_low_hyst 0 1p
