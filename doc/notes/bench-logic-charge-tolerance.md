# Runs with transistor-level logic stop inside a 1 ns step

The no-load deck at tt, with the control logic and both comparators at transistor level, stopped with "timestep too small" at 0.937 us in one attempt. ngspice named the isolbox diode of slice 0, stage 1. A copy of the run that wrote every node up to the stop showed the step at its 1 ns ceiling for the 10 ns before it, while the output stage of the ABOVE comparator began to regenerate: ABOVE fell 114 mV in the last accepted step. The truncation-error control did not limit the step, because ngspice floors the tolerance of each stored charge at reltol x max(|q|, chgtol), and with the default chgtol of 1e-14 C that floor is larger than the whole charge of a femtofarad logic or comparator node. The next 1 ns step landed inside the edge, its Newton iteration failed, and no smaller step converged again. The diode is only the last device that reported.

The decks that keep the logic at transistor level (noload, off and ready) now set `chgtol=1e-16`, so the charge of every such node enters the step control. Through the same ABOVE edge the step then falls to 0.43 ns and below, and the edge takes 145 time points instead of one. Every run of those decks completed in one attempt at the corners that the limits ask for (tt for noload and ready, tt, ss and ff for off), and from the same initial state the no-load current estimate moved from the first cut's 15.9 uA to 15.8 uA. The setting costs about 1.7 times the CPU time of the default. At that cost the ready deck's 1.5 us no longer finished inside its bench's 10 minutes, so it now stops at 0.8 us, after reset release and three clock periods of pumping. Its figure was the same at 0.8 and 1.0 us.
