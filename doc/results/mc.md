# Start-up bench with mismatch at tt

`make mc SEEDS=20` runs the start-up bench (`benches/sim.sp`, 50 uA into 200 pF, code 8) at tt with the nominal draw and 20 mismatch samples, which also draw the divider and the comparators. The run below is the same command with three cores (`signoff sim signoff/moundpump.toml sim --corner tt --samples 20 -j 3`). It was stopped after the nominal run and samples 1 and 2 had finished, to free the machine for the clean-clone CI run, so samples 3 to 20 have no figures and the sweep stays open in `signoff/pending`. Every figure is from the whole pump on the extracted doubler, with the control logic in Icarus.

| Run | Mean VHV | Ripple | Efficiency | Settling | PMOS forward bias | p-well forward bias | READY at the end | CPU |
|---|---|---|---|---|---|---|---|---|
| nominal | 2.9914 V | 45.7 mV | 66.6 % | 3.71 us | 0.150 V | 0.178 V | 1.200 V | 1620 s |
| sample 1 | 3.0009 V | 42.7 mV | 66.1 % | 3.79 us | 0.157 V | 0.186 V | 1.200 V | 1684 s |
| sample 2 | 2.9904 V | 44.4 mV | 66.6 % | 3.72 us | 0.157 V | 0.201 V | 1.200 V | 1683 s |

Both samples meet every row that the start-up bench feeds (main_corners, t_settle, fwd_startup, fwd_n_startup, ready_after_startup). The CPU times were taken on a machine running 10 to 12 simulations on 8 cores, and the same nominal run took 1348 s in CI.
