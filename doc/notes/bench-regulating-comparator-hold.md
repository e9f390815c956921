# Regulating start with both comparators on their trip points

The trim verify of ff sample 5 (code 8, 1.3 V, 85 C) failed before its first time point on the sorted extracted netlist. Dynamic gmin stepping, true gmin stepping and source stepping all failed, the transient operating point that ngspice falls back to converged, and ngspice then alternated between the analog and the event-driven solution until it gave up with "Too many analog/event-driven solution alternations", naming the sensed ABOVE, LOW and RSTB bits of the control logic. The same sample had passed on the unsorted netlist, so the order of the matrix decided between success and failure.

The cause is in the initial state. It holds FB and FBB at 0.6 V, which is the reference, so the ABOVE comparator starts exactly on its trip point and the LOW comparator 40 mV of rail from its own. With the output steering the hysteresis current, a comparator on its trip point has two operating points, and the solver wanders between them. Each answer moves the sensed bits across the bridge threshold, and so the mixed-mode loop never settles.

`benches/initial_state.py` now also holds each comparator output and its inverted node on the side that the deck's starting rail implies: ABOVE low unless the deck starts over the set point, LOW low unless it starts more than 40 mV under it. This opens the hysteresis loop during the operating point, and the holds are released at the first time point like the other set nodes. With it, the same verify deck found its operating point by dynamic gmin stepping in 17 s of one thread and ran on. A copy with the step deck's offset of +30 mV started with ABOVE high and converged the same way. These were single operating-point runs from the decks that `signoff sim signoff/moundpump.toml trim --corner ff --samples 5` had written. The other benches that start in regulation were not run on their own before the change went into CI.
