# Figures before and after

## Start from the disabled state

This landing starts the start-up bench from the disabled macro's operating point, feeds the doublers' pre-bias from VDDSW, holds VIN and every plate at VSS while disabled, adds step-control probes on the comparators' inner nodes and the logic's sense buffers, starts the disable bench with a short reset and hands its discharge to a second deck, releases the load step at 2.2 us, and starts the heavy-load deck as a trim read does. Before is the previous landing's README table, from its clean-clone run of `.ci/run` (the heavy-load row from its own runs of the 2.7 us deck). After is the clean-clone run of `.ci/run` on this landing. Every figure is on the extracted doubler.

| Figure | Before tt | Before ss | Before ff | After tt | After ss | After ff |
|---|---|---|---|---|---|---|
| sim vhv_mean_v (main_tt, main_corners) | 2.9894 V | 2.9688 V | 2.9937 V | 2.9894 V | 2.9689 V | 2.9950 V |
| sim t_settle_us (t_settle) | 3.65 us | 4.49 us | 3.17 us | 3.64 us | 4.49 us | 3.18 us |
| sim vfwd_max_v (fwd_startup) | 0.146 V | 0.146 V | 0.169 V | 0.144 V | 0.150 V | 0.168 V |
| sim vfwd_n_max_v (fwd_n_startup) | 0.177 V | 0.182 V | 0.213 V | 0.173 V | 0.182 V | 0.214 V |
| step vfwd_max_v (fwd_loadstep) | 0.089 V | 0.098 V | 0.109 V | 0.089 V | 0.093 V | 0.109 V |
| step vfwd_n_max_v (fwd_n_loadstep) | 0.103 V | 0.074 V | 0.135 V | 0.102 V | 0.074 V | 0.134 V |
| disable vfwd_disable_v (fwd_disable) | 0.004 V | 0.077 V | 0.102 V | 0.129 V | 0.115 V | 0.109 V |
| disable vfwd_n_disable_v (fwd_n_disable) | 0.031 V | 0.098 V | 0.130 V | 0.155 V | 0.117 V | 0.246 V |
| disable vfwd_reenable_v (fwd_reenable) | 0.140 V | 0.105 V | 0.161 V | 0.140 V | 0.103 V | 0.161 V |
| disable vfwd_n_reenable_v (fwd_n_reenable) | 0.197 V | 0.184 V | 0.243 V | 0.197 V | 0.185 V | 0.243 V |
| disable vhv_reenable_v | 2.34 V | 2.46 V | 2.10 V | 2.24 V | 2.45 V | 2.02 V |
| heavy vhv_mean_v at 1.1 V (vhv_heavy) | 2.9758 V | 2.9757 V | 2.9767 V | 2.9726 V | 2.9716 V | 2.9745 V |
| trim vhv_mean_v (vhv_trimmed) | 2.989 to 3.010 V | 2.977 to 2.997 V | 2.992 to 3.011 V | 2.994 to 3.007 V | 2.969 to 2.988 V | 2.996 to 3.005 V |
| trim code | 7 to 9 over the three corners | | | 8 to 9 | 8 to 9 | 8 to 9 |
| trim untrimmed sigma (vhv_sigma) | 0.53 % |  |  | 0.44 % |  |  |
| off idd_na at 85 C (idd_off) | 36.5 nA | 9.1 nA | 166.4 nA | 30.5 nA | 8.7 nA | 116.9 nA |
| stage vfwd_max_v (stage_forward_bias) | 0.149 V | 0.186 V | 0.165 V | 0.150 V | 0.141 V | 0.170 V |
| stage vfwd_n_max_v (stage_forward_bias_n) | 0.241 V | 0.318 V | 0.213 V | 0.178 V | 0.188 V | 0.212 V |
| noload idd_ua (idd_noload) | 17.33 uA |  |  | 17.33 uA |  |  |
| logic_views vhv_mean_shift_mv (logic_views_vhv) | 0.014 mV |  |  | 0.013 mV |  |  |

Only the means and forward biases that move by more than 2 mV and 10 mV need a word:

- The start-up bench reads as it did, because the disabled pump now rests at VSS, which is the state that its earlier start under `uic` assumed.
- The forward bias while disabled rose by up to 125 mV at tt and 116 mV at ff. The peaks fall 0.6 to 0.8 us after EN falls, where the p-well of stage 2 stands over MID and MID over the n-well of stage 1. Two changes act there: the plates now fall through their hold devices after a disable, and the bench now disables a pump that has regulated for 0.5 us. A weaker hold, of 20 um length, raised the p-well figure to 0.323 V at tt (run hold20_disable, `signoff sim signoff/moundpump.toml disable --corner ff,tt`), so the figure depends on how fast the plates fall, and the 2 um hold stays. Every figure is under its 0.3 V.
- The rail at re-enable is lower by up to 100 mV at tt.
- The heavy-load mean fell by 2 to 4 mV: the earlier deck took its cycles from a start that had not settled, and its successive cycles still fell by 2 to 6 mV (design note on the heavy-load start).
- The trimmed range at ss moved down by 8 to 9 mV at both ends, its lowest sample now ss sample 4 at code 8 (2.969 V). The previous run's reads of each sample were not kept, so the move was not traced sample by sample. A code step is about 20 mV, so a sample read near a code boundary can take the other code when its reads move by a few millivolts. Every trimmed mean is within 2.925 to 3.075 V.
- The stage bench's p-well figure fell from 0.318 to 0.188 V at ss, and its PMOS figure from 0.186 to 0.141 V, because the stage starts from VSS rather than from the balanced point.

## Cheaper benches of the previous landing

This landing cuts the CPU of the benches. The trim reads start on the drawn sample's divider shares and take their cycles between falling edges of ABOVE, the cosimulated decks and the ready and no-load decks include step-control probes on the comparators, the trim, ready and no-load decks run at a looser tolerance, and most benches end once their figures are in. No circuit changed. Before is the run of `.ci/run` on a clean clone of the previous landing, with its trim rows from the separate trim run at `chgtol=1e-16`, as its README gives them. After is the run of `.ci/run` on a clean clone of this landing (bench logs of `signoff run`). Every whole-pump figure is from the extracted doubler, and the block figures from the schematic.

### Whole pump

| Figure | Before tt | Before ss | Before ff | After tt | After ss | After ff |
|---|---|---|---|---|---|---|
| sim mean VHV (main_tt, main_corners) | 2.9916 V | 2.9715 V | 2.9945 V | 2.9894 V | 2.9688 V | 2.9937 V |
| sim settling (t_settle) | 3.71 us | 4.50 us | 3.19 us | 3.65 us | 4.49 us | 3.17 us |
| sim PMOS forward bias (fwd_startup) | 0.146 V | 0.146 V | 0.169 V | 0.146 V | 0.146 V | 0.169 V |
| sim p-well forward bias (fwd_n_startup) | 0.177 V | 0.181 V | 0.211 V | 0.177 V | 0.182 V | 0.213 V |
| sim ripple | 43.6 mV | 78.8 mV | 47.6 mV | 48.2 mV | 86.4 mV | 48.1 mV |
| sim efficiency | 66.3 % | 66.1 % | 53.4 % | 65.6 % | 65.7 % | 53.0 % |
| step PMOS forward bias (fwd_loadstep) | 0.089 V | 0.100 V | 0.109 V | 0.089 V | 0.098 V | 0.109 V |
| step p-well forward bias (fwd_n_loadstep) | 0.103 V | 0.074 V | 0.133 V | 0.103 V | 0.074 V | 0.135 V |
| step droop | 75.8 mV | 102.1 mV | 58.8 mV | 75.8 mV | 102.1 mV | 58.8 mV |
| disable, PMOS while disabled (fwd_disable) | 0.004 V | 0.077 V | 0.102 V | 0.004 V | 0.077 V | 0.102 V |
| disable, p-well while disabled (fwd_n_disable) | 0.031 V | 0.098 V | 0.130 V | 0.031 V | 0.098 V | 0.130 V |
| disable, PMOS at re-enable (fwd_reenable) | 0.140 V | 0.105 V | 0.161 V | 0.140 V | 0.105 V | 0.161 V |
| disable, p-well at re-enable (fwd_n_reenable) | 0.197 V | 0.184 V | 0.244 V | 0.197 V | 0.184 V | 0.243 V |
| disable, EN falling to VHV under 0.1 V | 10.11 us | 14.02 us | 6.69 us | 10.12 us | 13.80 us | 6.67 us |
| heavy mean VHV at 1.1 V (vhv_heavy) | 2.9758 V | 2.9757 V | 2.9767 V | 2.9758 V | 2.9757 V | 2.9767 V |
| noload supply current (idd_noload) | 17.28 uA | | | 17.33 uA | | |
| off supply current at 85 C (idd_off) | 36.5 nA | 9.1 nA | 166.5 nA | 36.5 nA | 9.1 nA | 166.4 nA |
| ready with the flops forced to 0 and 1 (ready_reset) | 0.40 mV | | | 0.40 mV | | |
| logic_views BASE edge shift | 0.146 ns | | | 0.145 ns | | |
| logic_views BOOST edge shift | 0.146 ns | | | 0.146 ns | | |
| logic_views mean VHV shift | 0.009 mV | | | 0.014 mV | | |
| trim, trimmed mean VHV (vhv_trimmed) | 2.994 to 3.007 V | 2.982 to 2.995 V | 2.994 to 3.008 V | 2.989 to 3.010 V | 2.977 to 2.997 V | 2.992 to 3.011 V |
| trim, efficiency (efficiency) | 63.6 to 67.4 % | 65.6 to 67.3 % | 49.8 to 54.4 % | 67.2 to 68.8 % | 65.7 to 67.2 % | 54.1 to 55.1 % |
| trim, ripple (ripple) | 34 to 35 mV | 65 to 84 mV | 42 to 48 mV | 34 to 37 mV | 64 to 84 mV | 43 to 46 mV |
| trim, chosen codes | 8 | 8 and 9 | 8 | 7 to 9 | 8 and 9 | 7 to 9 |
| trim verify at 1.14 V (vhv_between_thresholds) | 2.999 V, code 8 | | | 2.996 V, code 8 | | |
| trim, untrimmed sigma over mean (vhv_sigma) | 0.23 % | | | 0.53 % | | |

No forward bias moved by more than 10 mV. The largest is the p-well figure of the load step at ff, 1.6 mV higher, from the comparators' probes.

The sim mean fell by 2.2 mV at tt and 2.7 mV at ss, and its ripple rose by 4.6 and 7.6 mV, because the run now ends at 10.8 us instead of 11.5 us and its 4 us regulation window sits earlier, while the rail still creeps up. At ss the mean of each whole cycle went 2.943, 2.957, 2.966, 2.969, 2.972 and 2.974 V between 5 and 11 us (design note on the start-up lead-in). The heavy run in that CI run paused at edges of ABOVE to end on its first whole cycle after 1 us, which moved its mean by under 1 mV, and the same pauses stopped it at ss and 1.3 V in the corners sweep. The deck as landed runs to a fixed 2.7 us and averages the whole cycles after 1 us, and its figures, from `signoff sim signoff/moundpump.toml heavy --corner tt,ss,ff` outside CI, equal those before (design note on the pause at an edge of ABOVE).

The trim figures moved more, and for a reason in the earlier bench rather than the circuit. The earlier reads held every divider node at its nominal share, which a drawn sample's string does not give, and the capacitive dividers on FB and FBB kept that level for microseconds, so a read measured a rail that was still moving by about 3 mV a cycle. The code 0 read of tt sample 1 gave 2.8396 V then and gives 2.8436 V now, over its cycles from the first fall. Over the cycles from the first rise after that fall, where the falling levels no longer moved, the same start gave 2.8462 V, so the first stroke from rest still lowers a read by about 2.6 mV. The reads at codes 0 and 15 therefore now carry each sample's own divider, the chosen codes spread from 7 to 9, and the untrimmed sigma is that of the drawn string, 0.53 % against 0.23 %, still under its 1 % stretch row. The trimmed means lie within 23 mV of 3.00 V at every corner. The ss verify of sample 2 fell from 2.9922 V, in a rerun of the earlier bench, to 2.9769 V. The efficiency figures now come from cycles between falling edges of ABOVE counted from the first, and read 67.2 to 68.8 % at tt and 54.1 to 55.1 % at ff against 63.6 to 67.4 % and 49.8 to 54.4 %. Between rising edges successive cycles of one ff read gave 58.3, 50.1 and 58.3 %, and between falling edges 54.6, 54.5, 54.1 and 54.1 %, so the earlier figures depended on which cycles a window held (design note on the steady trim start).

### Blocks

The block benches did not change except the divider, which now runs at a 20 ns step ceiling with `chgtol=1e-16`. Its bow, gap, current and delay agree with the previous landing within 0.01 mV and 0.01 ns. The driver, comparator and power switch figures agree with those that the README records, and the stage bench reads 0.149, 0.186 and 0.165 V (stage_forward_bias) and 0.241, 0.318 and 0.213 V (stage_forward_bias_n) at tt, ss and ff.

### CPU

The CPU of each bench, summed over its corners and samples from the `cpu_s` figures that `make test` reads. Before is the clean-clone run of the previous landing, with its trim line from the separate trim run at `chgtol=1e-16`, on a machine that ran up to 16 simulations on 8 cores. After is the clean-clone run of this landing on 8 cores, with one other simulation running during its first minutes, so part of the difference is the quieter machine.

| Bench | Runs | Before | After |
|---|---|---|---|
| stage | 3 | 2.8 | 3.3 |
| comparator | 3 | 2.0 | 1.8 |
| disable | 3 | 17.4 | 13.1 |
| divider | 3 | 14.6 | 1.2 |
| driver | 3 | 2.6 | 2.5 |
| heavy | 3 | 12.5 | 7.7 |
| logic_views | 1 | 24.7 | 8.1 |
| noload | 1 | 27.7 | 12.8 |
| off | 3 | 8.0 | 1.7 |
| power_switch | 3 | 2.7 | 2.5 |
| ready | 2 | 14.0 | 5.3 |
| sim | 3 | 35.3 | 31.4 |
| step | 3 | 11.1 | 9.6 |
| driver fault | 3 to 4 | 2.4 | 3.2 |
| trim | 16 | 237.4 | 74.5 |
| sum | | 415 | 178.5 |
