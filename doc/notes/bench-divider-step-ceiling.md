# Divider bench at a 20 ns step ceiling

The divider bench ran its 102 us transient with a largest step of 1 ns, although the string only settles between the code changes and the VHV step. With the ceiling raised to 20 ns at ngspice's default charge floor, the runs at tt and ss completed, and at tt every figure matched the 1 ns run. At ff the run stopped with "timestep too small" at 55.49 us, about 0.49 us after the change from code 8 to code 9, and ngspice named VDDSW (run divider_after_ff, schematic).

## Cause

At that change FB settles through the trip point of the ABOVE comparator with the string's time constant, so the comparator regenerates on its own and at no corner of a source. At the default floor of 1e-14 C the charge of its femtofarad nodes does not enter the step control, a 20 ns step landed inside the edge, and the step then shrank to 2.5e-20 s without converging. It is the failure that the design note on runs with transistor-level logic describes for a 1 ns step.

## Fix

The deck sets `chgtol=1e-16`, as the whole-pump decks with the logic at transistor level do, so the comparator edge limits the step, and keeps the 20 ns ceiling. The run then completed at tt, ss and ff (runs divider_chg_tt, divider_chg_ss and divider_chg_ff, schematic), and at tt every divider figure stayed within 0.001 mV and 0.001 ns of the 1 ns run, at about a ninth of its CPU time.
