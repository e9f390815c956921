# Disable with the rail charged, and re-enable

While EN is low the discharge switch takes VHV from its set point to under 0.1 V, the plates rest where the clock stopped, and the wells hold their last level. The disable bench (`benches/disable.sp`) covers that span and the re-enable of a pump whose rail is still charged, which a stimulator that gates the macro between pulse trains will do. It starts in regulation at code 8 with 50 uA, drops EN at 0.6 us, raises it again at 1.4 us with the rail near 2.4 V, drops it once more at 2.4 us, 1 us after the re-enable and after the first strokes that set the re-enable figures, and runs until VHV is under 0.1 V. The load stops whenever EN is low. The run fails if the rail is not empty 16.4 us after the last fall of EN. The runs below are of the earlier cut, which dropped EN the second time at 3.6 us, once the rail had regained its set point.

The forward-bias figures are the largest V(p+) - V(n-well) over every PMOS pair of every slice and the power switch (vfwd), and the largest V(p-well) - V(n+) over every n+ terminal under its isolated p-well and each p-well over its n-well (vfwd_n). The disabled figures count both spans with EN low, the re-enable figures the span from the rising edge of EN to the next fall. Each has a project row of 0.3 V at every corner.

## Runs

Every run below simulates the whole pump with the extracted doubler, the other blocks as schematics and the control logic in Icarus, with gear, reltol 1e-3 and a largest step of 1 ns. CPU is the ngspice analysis time of one thread, with two simulations sharing the machine with other work.

| Figure | tt | ss | ff |
|---|---|---|---|
| PMOS forward bias while disabled (vfwd_disable_v) | 0.004 V | 0.077 V | 0.102 V |
| p-well forward bias while disabled (vfwd_n_disable_v) | 0.031 V | 0.098 V | 0.130 V |
| PMOS forward bias at re-enable (vfwd_reenable_v) | 0.140 V | 0.104 V | 0.162 V |
| p-well forward bias at re-enable (vfwd_n_reenable_v) | 0.197 V | 0.185 V | 0.242 V |
| VHV at re-enable (vhv_reenable_v) | 2.34 V | 2.46 V | 2.10 V |
| EN falling to VHV under 0.1 V (t_empty_us) | 10.11 us | 14.03 us | 6.69 us |
| CPU | 324 s | 414 s | 286 s |

These are the runs `signoff sim signoff/moundpump.toml disable --corner X --out build/runs/disable_X_default` of the bench with its second disable at 3.6 us, at ngspice's default charge floor. Every row is met. The worst re-enable figure comes from the first strokes, 0.36 to 0.66 us after EN rises, where the p-well of a stage-2 half leads its falling node. At ss and ff the worst disabled figure comes from the 20 ns after the first fall of EN, which caught the pump inside a burst. The p-well of stage 2 also creeps up over MID while the rail empties, and reaches 0.031 V at tt and 0.129 V at ff by the end of the run. That drift goes on after the rail is empty, towards the disabled operating point, which this bench does not reach.

## Charge floor

The same bench with `chgtol=1e-16`, the floor of the other whole-pump decks, was run once at each corner (`build/runs/disable_X_1`).

| Figure | tt | ss | ff |
|---|---|---|---|
| vfwd_disable_v | 0.004 V | 0.082 V | 0.106 V |
| vfwd_n_disable_v | 0.031 V | 0.102 V | 0.132 V |
| vfwd_reenable_v | 0.142 V | 0.106 V | 0.164 V |
| vfwd_n_reenable_v | 0.201 V | 0.191 V | 0.248 V |
| t_empty_us | 10.11 us | 14.03 us | 6.70 us |
| CPU | 563 s | 696 s | 480 s |

The default floor moves no forward-bias figure by more than 6.4 mV (vfwd_n_reenable_v at ss) and reads each a little lower, at 0.58 to 0.60 of the CPU, so the bench runs at the default floor. The spike after EN falls that only the small floor resolved in the old step bench is resolved at both floors here.

## Re-enable two microseconds after disable

An earlier cut of the bench re-enabled 2 us after the first disable, at 2.6 us, and disabled again at 5 us (`build/runs/disable_X_draft2`, `chgtol=1e-16`). By then the rail had fallen to 1.56 V at tt and 1.84 V at ss, not 2.4 V, so the committed bench re-enables 0.8 us after disable instead. The two cases give nearly the same figures.

| Figure | tt | ss |
|---|---|---|
| vfwd_disable_v | 0.089 V | 0.082 V |
| vfwd_n_disable_v | 0.101 V | 0.102 V |
| vfwd_reenable_v | 0.142 V | 0.108 V |
| vfwd_n_reenable_v | 0.204 V | 0.196 V |
| VHV at re-enable | 1.56 V | 1.84 V |
| CPU | 700 s | 745 s |

At tt the second disable of that run fell inside a burst, and its 0.089 V against the 0.004 V above shows that the disabled figure depends on where in the stroke EN falls. It stays far under 0.3 V in both.

## Before

Before this bench, the step bench dropped EN at 4.5 us and ended at 5.5 us, with VHV still near 2.1 to 2.4 V, and counted the PMOS pairs only. Its vfwd_disable_v was 0.075 V at ss in the clean-clone CI run on the extracted doubler (`chgtol=1e-16`, 515 s of CPU for the whole step run) and 0.003 V in a scratch run of the same bench at the default floor. No p-well figure and no re-enable were measured. The step bench now ends at 4 us, 1 us after the load release, and prints the load-step figures only.

| Step bench, `build/runs/step_X_1` | tt | ss | ff |
|---|---|---|---|
| vfwd_max_v | 0.091 V | 0.091 V | 0.111 V |
| vfwd_n_max_v | 0.104 V | 0.075 V | 0.136 V |
| droop_mv | 75.4 mV | 101.8 mV | 58.6 mV |
| CPU | 452 s | 561 s | 399 s |

These runs are on the extracted doubler with `chgtol=1e-16`, which the step bench keeps. The load-step forward biases equal those of the clean-clone CI run in the README to the millivolt, so the shorter window loses nothing. The CPU figures were taken with the machine loaded beyond its eight cores, so they are not comparable with the CI run's.

## Second disable 1 us after the re-enable

The bench as committed drops EN the second time at 2.4 us instead of 3.6 us, to save CPU time. At ss, in `signoff sim signoff/moundpump.toml disable --corner ss` before and after that change, all four forward-bias figures and the rail at re-enable were the same to the last printed digit, the rail was empty 13.80 us after the last fall of EN instead of 14.02 us, and the run took 21,212 time points instead of 24,780. The figures of the bench as committed at every corner are in the README's results.
