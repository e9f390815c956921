# Whole-pump runs stop at a clock edge

The whole-pump transient stopped now and then with "timestep too small", a nanosecond or two after a clock edge while the nodes around the reported device were static. The reported device was most often a diode of the kit's isolbox in slice 0, stage 1 (`dinner`, sometimes `dinrevl` or `dincaparea`), and in a test copy without the isolbox the same deck stopped at a later edge with "trouble with node vdd". Gear and trapezoidal integration, `reltol` from 1e-3 to 1e-4, `vntol=1e-7`, `abstol=1e-14`, `gmin` up to 1e-8, `itl4=100`, KLU and a largest step of 0.2 to 1 ns each moved the stop or let one run through it, and none removed it. The first cut therefore ran a stopped transient again with a smaller largest step, at most three times.

The cause is in the step control, not in the isolbox. What switches at the stop is the transistor-level control logic and the comparator output stage, and ngspice floors the charge tolerance of each device at reltol x max(|q|, chgtol). With the default chgtol of 1e-14 C that floor is larger than the whole charge of a femtofarad logic node, so a logic edge never limits the step, a 1 ns step lands inside the edge, its Newton iteration fails and leaves values that are not finite, and no smaller step converges again. The isolbox diode is only the last device to report. The note "Runs with transistor-level logic stop inside a 1 ns step" has the record of one such stop.

The retries are gone, and a run that stops fails its bench. The runs that are repeated (sim, step, heavy, trim and the cosimulated half of logic_views) take the control logic as its RTL in Icarus through d_cosim behind kit cells, so no flop switches at transistor level. The runs whose figure needs the logic's own current or power-up state (noload, off, ready and the transistor-level half of logic_views) set `chgtol=1e-16`.
