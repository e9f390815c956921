# Start-up from the disabled state

The drawn stage bench (`benches/stage.sp`) and the start-up bench (`benches/sim.sp`) both start from the operating point of the disabled macro. EN is low while ngspice solves it, and it rises 0.5 us (stage) or 1 us (start-up) later. Forward bias counts from the first time point, so the levels that the disabled pump holds are part of each figure. The doublers' pre-bias followers run from VDDSW, and weak NMOS gated by ENB hold VIN and every plate at VSS while disabled, so the disabled pump holds no charge (design notes on start-up from the disabled operating point and on plates lifted by leakage). Every run below is one thread, with the doubler extracted from the drawn cell and the other blocks schematic.

## Operating point against gmin

The operating point was solved at the default gmin of 1e-12 S and again at 1e-15 S, from the decks that `signoff sim signoff/moundpump.toml sim --corner X` (runs deck_tt, deck_ss and deck_ff) and `signoff sim signoff/doubler.toml stage --corner tt,ss,ff` (run stage_h) wrote, with their transient replaced by `op`. Dynamic gmin stepping converged in every case. Levels are in millivolts, for slice 0 of the whole pump (the four slices agree) and for the stage under test and the stage it feeds in the stage bench. The supply current is that of the whole pump's VDD source.

| Deck, corner | gmin | VIN | MID | Stage 1 A | Stage 1 B | Stage 1 WELL | Stage 1 PWELL | Stage 2 A | Stage 2 WELL | Stage 2 PWELL | Supply current |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Whole pump, tt | 1e-12 | 0.024 | 0.010 | 0.012 | 0.012 | 0.011 | 0.012 | 0.001 | 0.001 | 0.001 | 4.755 nA |
| Whole pump, tt | 1e-15 | 0.024 | 0.012 | 0.013 | 0.013 | 0.013 | 0.013 | 0.001 | 0.001 | 0.001 | 4.755 nA |
| Whole pump, ss | 1e-12 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.465 nA |
| Whole pump, ss | 1e-15 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.465 nA |
| Whole pump, ff | 1e-12 | 4.257 | 2.019 | 2.293 | 2.293 | 2.271 | 2.293 | 0.271 | 0.268 | 0.271 | 112.229 nA |
| Whole pump, ff | 1e-15 | 4.257 | 2.020 | 2.294 | 2.294 | 2.273 | 2.294 | 0.271 | 0.268 | 0.271 | 112.229 nA |
| Stage bench, tt | 1e-12 | 0.024 | 0.010 | 0.011 | 0.011 | 0.011 | 0.011 | 0.001 | 0.001 | 0.001 |  |
| Stage bench, tt | 1e-15 | 0.024 | 0.011 | 0.013 | 0.013 | 0.013 | 0.013 | 0.001 | 0.001 | 0.001 |  |
| Stage bench, ss | 1e-12 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |  |
| Stage bench, ss | 1e-15 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |  |
| Stage bench, ff | 1e-12 | 4.268 | 2.023 | 2.298 | 2.298 | 2.276 | 2.298 | 0.271 | 0.268 | 0.271 |  |
| Stage bench, ff | 1e-15 | 4.268 | 2.024 | 2.299 | 2.299 | 2.277 | 2.299 | 0.271 | 0.268 | 0.271 |  |

No node of the disabled pump stands more than 4.3 mV over VSS, and the two values of gmin give the same point within 2 uV and the same supply current, so the point is the circuit's own and not the simulator's. The ss corner runs at -20 C, where the leakage is under a picoampere.

## Figures before and after

Before is the README's results table of the previous landing, from the run of `.ci/run` on its clean clone, where the start-up bench started from 0 V under `uic` and the stage bench from the balanced point of the first version below. After is the run of `.ci/run` on a clean clone of this landing.

| Bench and figure | Before tt | Before ss | Before ff | After tt | After ss | After ff |
|---|---|---|---|---|---|---|
| sim vhv_mean_v (main_tt, main_corners) | 2.9894 V | 2.9688 V | 2.9937 V | 2.9894 V | 2.9689 V | 2.9950 V |
| sim t_settle_us (t_settle) | 3.65 us | 4.49 us | 3.17 us | 3.64 us | 4.49 us | 3.18 us |
| sim vfwd_max_v (fwd_startup) | 0.146 V | 0.146 V | 0.169 V | 0.144 V | 0.150 V | 0.168 V |
| sim vfwd_n_max_v (fwd_n_startup) | 0.177 V | 0.182 V | 0.213 V | 0.173 V | 0.182 V | 0.214 V |
| stage vfwd_max_v (stage_forward_bias) | 0.149 V | 0.186 V | 0.165 V | 0.150 V | 0.141 V | 0.170 V |
| stage vfwd_n_max_v (stage_forward_bias_n) | 0.241 V | 0.318 V | 0.213 V | 0.178 V | 0.188 V | 0.212 V |
| off idd_na at 85 C (idd_off) | 36.5 nA | 9.1 nA | 166.4 nA | 30.5 nA | 8.7 nA | 116.9 nA |

The start-up from the disabled state reads as the start from 0 V did, because the disabled pump now rests at VSS, which is the state that `uic` assumed. The stage bench's p-well figure falls from 0.318 to 0.188 V at ss, so stage_forward_bias_n is met at every corner. The disabled supply current falls at ff, because the followers no longer hold the wells up against leakage, less what the plate hold adds. The start-up run at ff and -20 C, which `make corners` takes, read 2.9957 V with 0.179 V of PMOS and 0.148 V of p-well forward bias before the plate hold (run sim_f_ffcold), and the run at ss and 85 C read 0.219 V of p-well forward bias with it (design note on plates lifted by leakage).

## The first version's disabled state

The first version fed each pre-bias follower from VDD and left VIN to float while disabled. The rest of this page records that state and the attempts made on it, from runs of that version.

### Operating point against gmin

ngspice finds the disabled operating point at the default gmin (1e-12 S) by dynamic gmin stepping at every corner. At gmin 1e-15 it does not converge on the stage deck at ss, by any of dynamic gmin stepping, true gmin stepping and source stepping, nor with 1e-13 or 1e-14, nor with the default point given as nodeset and the pivot tolerance at 1e-22. In each case it falls back to its 2 ns transient operating point, which is a freshly powered stage and not a disabled one. The low-gmin state was therefore reached by relaxation. A scratch copy of the ss stage deck from `signoff sim signoff/doubler.toml stage --corner ss` was run with EN and the clock held low, gmin 1e-15, every node started from the default operating point, and `tran` over 10 s of simulated time. The same relaxation at the default gmin ran for 1 s.

| Stage bench, ss | VIN | MID | VHV | Stage 1 A, B | Stage 1 WELL | Stage 1 PWELL | Stage 2 A, B | Stage 2 WELL | Stage 2 PWELL |
|---|---|---|---|---|---|---|---|---|---|
| Operating point, default gmin | 0.155 | 0.467 | 0.000 | 0.337, 0.337 | 0.569 | 0.464 | 0.550, 0.550 | 0.608 | 0.605 |
| Relaxed 1 s, default gmin | 0.122 | 0.586 | 0.000 | 0.586, 0.123 | 0.586 | 0.123 | 0.554, 0.554 | 0.608 | 0.607 |
| Relaxed 10 s, gmin 1e-15 | 0.038 | 0.686 | 0.000 | 0.686, 0.038 | 0.686 | 0.038 | 0.607, 0.604 | 0.684 | 0.610 |

Levels are in volts. The operating point is the balanced point of the cross-coupled pairs, with A equal to B. Released from it, stage 1 tips to one side within 0.06 s at the default gmin and within 0.11 s at 1e-15, and its p-well follows the low node to VIN. The p-well's forward bias over its n+ terminals falls from 0.309 V at the operating point to 0.000 V (default gmin) and 0.000 V (1e-15) in stage 1, and stage 2's from 0.055 V to 0.053 V and 0.006 V. The levels still drift after 10 s (VIN was 0.054 V at 4 s and 0.041 V at 8 s). The level that the benches start from is therefore neither the circuit's settled state nor gmin's alone: it is the unstable balanced point, at which the p-well rests on gmin.

The stage deck was also run from the relaxed 10 s state, every node held to it during the operating point and released at the first time point, at the default gmin. That relaxation had tipped the other way (B high), since rounding decides the side. It read vfwd_max_v = 0.111 V and vfwd_n_max_v = 0.183 V at ss, against 0.187 and 0.318 V from the balanced point.

The whole pump's disabled operating point at each corner, slice 0 (the four slices agree within 0.1 mV), default gmin, from the sim runs below:

| Whole pump | VIN | MID | VHV | Stage 1 A, B | Stage 1 WELL | Stage 1 PWELL | Stage 2 A, B | Stage 2 WELL | Stage 2 PWELL |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.303 | 0.597 | 0.000 | 0.486, 0.486 | 0.672 | 0.524 | 0.696, 0.696 | 0.757 | 0.709 |
| ss | 0.186 | 0.479 | 0.000 | 0.357, 0.357 | 0.577 | 0.488 | 0.561, 0.561 | 0.608 | 0.606 |
| ff | 0.469 | 0.706 | 0.000 | 0.633, 0.633 | 0.765 | 0.632 | 0.791, 0.791 | 0.834 | 0.791 |

The whole pump was relaxed the same way at ss, from the ss sim run's operating point (EN, the clock and the load held off, gmin 1e-15, 10 s of simulated time, 383 s of one thread). Every slice went the same way, so slice 0 stands for all four:

| Whole pump, ss, gmin 1e-15 | VIN | MID | VHV | Stage 1 A, B | Stage 1 WELL | Stage 1 PWELL | Stage 2 A, B | Stage 2 WELL | Stage 2 PWELL |
|---|---|---|---|---|---|---|---|---|---|
| Operating point, default gmin | 0.186 | 0.479 | 0.000 | 0.357, 0.357 | 0.577 | 0.488 | 0.561, 0.561 | 0.608 | 0.606 |
| Relaxed 1 s | 0.123 | 0.625 | 0.000 | 0.123, 0.625 | 0.625 | 0.123 | 0.574, 0.574 | 0.671 | 0.621 |
| Relaxed 10 s | 0.059 | 0.687 | 0.000 | 0.059, 0.687 | 0.687 | 0.059 | 0.612, 0.610 | 0.686 | 0.615 |

As in the stage bench, stage 1 of every slice latches with its p-well on VIN (forward bias 0.000 V against 0.302 V at the operating point), and stage 2 stays near its balanced point with its p-well 6 mV over its lower node (0.045 V at the operating point).

### Figures before and after

Before is the README's results table, the run of `.ci/run` on a clean clone of the previous landing, where the sim bench started from 0 V under `uic` with its windows from 50 ns. After is the stage bench as landed and the start-up bench from the disabled operating point, which was not landed.

| Bench and figure | Before tt | Before ss | Before ff | After tt | After ss | After ff |
|---|---|---|---|---|---|---|
| sim vhv_mean_v (main_tt, main_corners) | 2.992 V | 2.972 V | 2.995 V | 2.9920 V | 2.9708 V | 2.9947 V |
| sim t_settle_us (t_settle) | 3.70 us | 4.50 us | 3.19 us | 3.690 us | 4.286 us | 3.122 us |
| sim vfwd_max_v (fwd_startup) | 0.150 V | 0.146 V | 0.172 V | 0.269 V | 0.336 V | 0.206 V |
| sim vfwd_n_max_v (fwd_n_startup) | 0.179 V | 0.186 V | 0.218 V | 0.223 V | 0.307 V | 0.221 V |
| sim ripple_mv | | | | 42.9 mV | 82.5 mV | 47.7 mV |
| sim efficiency_pct | | | | 66.3 % | 66.0 % | 53.3 % |
| sim ready_end_v (ready_after_startup) | | | | 1.200 V | 1.100 V | 1.300 V |
| stage vfwd_max_v (stage_forward_bias) | 0.149 V | 0.186 V | 0.165 V | 0.149 V | 0.187 V | 0.166 V |
| stage vfwd_n_max_v (stage_forward_bias_n) | 0.241 V | 0.318 V | 0.213 V | 0.241 V | 0.318 V | 0.214 V |
| sim CPU, one thread | | | | 1554 s | 1777 s | 1222 s |

The sim rows after come from `signoff sim signoff/moundpump.toml sim --corner X --out build/runs/NAME` (runs sim_tt_disabled, sim_ss_olddoubler and sim_ff_disabled), and the stage rows from `signoff run signoff/doubler.toml` (run doubler_signoff, 205 s of one thread for the three stage runs). The stage bench already started from the disabled operating point, so its figures do not move. From the disabled operating point fwd_startup and fwd_n_startup miss at ss, so the start-up bench in CI keeps its start from 0 V and that start stands in `signoff/pending` as an open item. stage_forward_bias_n misses at ss and stands there as a row.

At ss, fwd_n_startup is the stage-1 p-well over VIN, 0.302 V at the first time point and 0.307 V at 1.0075 us as the VIN switch closes. fwd_startup is a stage-2 flying node over its n-well at 1.12 us, the first plate edge: the node rests at 0.56 V, 0.05 V under its well, and the edge lifts it about 1 V. At tt fwd_startup peaks on the same node, and at ff both figures fall in the first strokes.

### Attempt with a p-well tie

An HV NMOS of 1 um from the p-well to IN, gated by ENB, was drawn in the isolbox (18 by 14 um), passed the kit's KLayout DRC and matched in the kit's KLayout LVS with the ring tied. Its stage figures (run doubler_signoff_tie) were vfwd_n_max_v = 0.179, 0.189 and 0.218 V and vfwd_max_v = 0.154, 0.136 and 0.169 V at tt, ss and ff. At ss the operating point converged only through ngspice's transient fallback, and the whole pump's operating point at ss failed outright, with the transient operating point stopping on "timestep too small" (run sim_ss_tie). The disabled supply current at ff and 85 C read 152.6 nA on the schematic (run off_ff_tie_schematic, 154 s). The tie was taken out.
