# Whole-pump runs stop at a clock edge

The whole-pump transient stops now and then with "timestep too small", a nanosecond or two after a clock edge while the nodes around the reported device are static. The reported device is most often a diode of the kit's isolbox in slice 0, stage 1 (`dinner`, sometimes `dinrevl` or `dincaparea`), and in a test copy without the isolbox the same deck stopped at a later edge with "trouble with node vdd", so the isolbox is where the failure shows and not its cause. Gear and trapezoidal integration, `reltol` from 1e-3 to 1e-4, `vntol=1e-7`, `abstol=1e-14`, `gmin` up to 1e-8, `itl4=100`, KLU and a largest step of 0.2 to 1 ns each moved the stop or let one run through it, and none removed it. The isolbox alone under fast edges converged.

The whole-pump benches therefore run through `benches/pump_run.py` and the trim bench's own session, which run a stopped transient again with a smaller largest step (1, 0.7 and 0.45 ns), at most three attempts, and fail if all three stop. Each run prints how many attempts it took. The cause is still open, and a run that needs all three attempts costs three times the CPU time.
