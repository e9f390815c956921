# No-load deck at a looser charge floor, a larger step and KLU

The no-load deck spends its time in the idle span of the regulation cycle, not in the burst. In the 9.4 us run at tt, 77 % of the 41,145 time points fell in the idle span from the end of the first burst to the next falling edge of ABOVE, 7.5 % in the burst and 7.6 % in the lead before it. The clock gate runs CKG through every idle period, and each clock edge at the transistor-level flops takes about 150 time points within 3 ns, at steps of 1 to 30 ps, so a 100 ns idle period holds about 400 points, of which only about 90 sit at the 1 ns largest step. Nearly all of the CPU time is the evaluation of the devices at each Newton iteration (261 of 313 s in a 1.3 us copy of the deck), and the linear solve takes 6 s.

Three settings were tried in 1.3 us copies of the deck, which hold reset release, the first burst and three idle periods, and none was kept.

| Setting | Result |
|---|---|
| `chgtol=1e-15`, largest step 10 ns | stopped with "timestep too small" at 0.677 us, where ABOVE begins to regenerate before the first burst, with the isolbox diode of slice 0, stage 1 named |
| largest step 2, 4 and 10 ns at `chgtol=1e-16` | 3.2, 5.7 and 6.6 % fewer Newton iterations, and the idle supply current 0.028, 0.045 and 0.049 uA lower than at 1 ns |
| `.options klu` | refused, since KLU cannot add the matrix element that `.ic` needs on the divider string's nodes `top1` to `top19` |

The supply current decays for about 20 ns after each clock edge as the decoupling recharges, and a step longer than 1 ns integrates that tail low, so the deck keeps its 1 ns largest step. It also keeps `chgtol=1e-16`, as the deck with the default floor stopped at the same comparator edge (design note "Runs with transistor-level logic stop inside a 1 ns step"). The deck now saves only the three vectors it writes and ends 65 ns after the falling edge of ABOVE that closes its cycle.

Once the comparators carried their step-control probes (design note on the comparator decision that escaped the step control), the deck ran at reltol 1e-3 in place of 1e-4 with `chgtol=1e-16` kept. At tt the direct mean read 17.33 uA against 17.28 uA, over a cycle of 8.249 us against 8.248 us, in 854 s of CPU against 1692 s for the 9.4 us run at 1e-4 (`signoff sim signoff/moundpump.toml noload --corner tt`, extracted doubler, on a loaded machine), and the deck keeps reltol 1e-3.
