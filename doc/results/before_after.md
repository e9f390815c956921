# Figures before and after the wider CKG driver and the default charge floor

This landing widens the CKG driver of the power switch, moves the decks sim, step and heavy to ngspice's default charge floor, adds the disable bench, starts the noload bench from a settled no-load state and runs logic_views at tt alone. Before is the run of `.ci/run` on a clean clone of the previous landing, as its README gives it. After is the run of `.ci/run` on a clean clone of this landing's circuit and benches (bench logs of `signoff run`), except the trim rows, which come from `signoff sim signoff/moundpump.toml trim --corner tt,ss,ff --samples 5` on a clean clone with the trim reads at `chgtol=1e-16`, since the clean-clone run had them at the default floor and one of its reads stopped (design note on the slow CKG edge). Every whole-pump figure is from the extracted doubler, and the block figures from the schematic.

## Whole pump

| Figure | Before tt | Before ss | Before ff | After tt | After ss | After ff |
|---|---|---|---|---|---|---|
| sim mean VHV (main_tt, main_corners) | 2.992 V | 2.972 V | 2.995 V | 2.9916 V | 2.9715 V | 2.9945 V |
| sim settling (t_settle) | 3.70 us | 4.50 us | 3.19 us | 3.71 us | 4.50 us | 3.19 us |
| sim PMOS forward bias (fwd_startup) | 0.150 V | 0.146 V | 0.172 V | 0.146 V | 0.146 V | 0.169 V |
| sim p-well forward bias (fwd_n_startup) | 0.179 V | 0.186 V | 0.218 V | 0.177 V | 0.181 V | 0.211 V |
| sim ripple | | | | 43.6 mV | 78.8 mV | 47.6 mV |
| sim efficiency | | | | 66.3 % | 66.1 % | 53.4 % |
| step PMOS forward bias (fwd_loadstep) | 0.091 V | 0.091 V | 0.111 V | 0.089 V | 0.100 V | 0.109 V |
| step p-well forward bias (fwd_n_loadstep) | 0.104 V | 0.075 V | 0.136 V | 0.103 V | 0.074 V | 0.133 V |
| step droop | | | | 75.8 mV | 102.1 mV | 58.8 mV |
| disable, PMOS while disabled (fwd_disable) | | | | 0.004 V | 0.077 V | 0.102 V |
| disable, p-well while disabled (fwd_n_disable) | | | | 0.031 V | 0.098 V | 0.130 V |
| disable, PMOS at re-enable (fwd_reenable) | | | | 0.140 V | 0.105 V | 0.161 V |
| disable, p-well at re-enable (fwd_n_reenable) | | | | 0.197 V | 0.184 V | 0.244 V |
| disable, rail at re-enable | | | | 2.34 V | 2.46 V | 2.10 V |
| disable, EN falling to VHV under 0.1 V | | | | 10.11 us | 14.02 us | 6.69 us |
| heavy mean VHV at 1.1 V (vhv_heavy) | 2.976 V | 2.976 V | 2.978 V | 2.9758 V | 2.9757 V | 2.9767 V |
| noload supply current (idd_noload) | 17.1 uA | | | 17.28 uA | | |
| off supply current at 85 C (idd_off) | 34.9 nA | 8.3 nA | 164 nA | 36.5 nA | 9.1 nA | 166.5 nA |
| ready with the flops forced to 0 and 1 (ready_reset) | 0.40 mV | | | 0.40 mV | | |
| logic_views BASE edge shift | 0.065 ns | 0.094 ns | 0.045 ns | 0.146 ns | | |
| logic_views BOOST edge shift | 0.065 ns | 0.094 ns | 0.045 ns | 0.146 ns | | |
| logic_views mean VHV shift | 0.06 mV | 0.05 mV | 0.09 mV | 0.009 mV | | |
| trim, trimmed mean VHV (vhv_trimmed) | 2.994 to 3.007 V | 2.982 to 2.995 V | 2.994 to 3.008 V | 2.994 to 3.007 V | 2.982 to 2.995 V | 2.994 to 3.008 V |
| trim, efficiency (efficiency) | 63.9 to 67.7 % | 65.7 to 67.4 % | 49.9 to 54.6 % | 63.6 to 67.4 % | 65.6 to 67.3 % | 49.8 to 54.4 % |
| trim, ripple (ripple) | 34 to 35 mV | 64 to 84 mV | 43 to 48 mV | 34 to 35 mV | 65 to 84 mV | 42 to 48 mV |
| trim verify at 1.14 V (vhv_between_thresholds) | 2.998 V | | | 2.999 V, code 8, ripple 25 mV | | |

No mean moved by more than 2 mV and no forward bias by more than 10 mV. The largest changes are the PMOS forward bias of the load step at ss, 9 mV higher, and the p-well forward bias at start-up at ff, 7 mV lower. Both come from the default charge floor and the faster CKG edge together, and no run separated the two. The noload figure is now the direct mean over one settled cycle instead of the estimate from a burst that ran all four slices (design notes on the no-load start), and the old 17.1 uA is not comparable with it. The disabled current at ff rose by 2.5 nA with the wider CKG inverter and clock nand, which stay powered while disabled.

The logic-views edge shift at tt rose from 0.065 to 0.146 ns, still under its 0.2 ns row. The kit cells that stand for the flops' clock to output in the cosimulated view were sized against the old 2.5 ns CKG edge at ss (design note "Cosimulated BASE and BOOST edges did not follow the corner"), and the sharper edge moves the two views apart. Which view moved, and in which direction, was not examined.

## Blocks

The block benches did not change. In the same clean-clone run the driver, comparator, divider and power switch figures agree with those that the README and the design review record for the previous landing, and the stage bench reads 0.149, 0.186 and 0.165 V (stage_forward_bias) and 0.241, 0.318 and 0.213 V (stage_forward_bias_n) at tt, ss and ff.

## CPU

The CPU of each bench in the clean-clone run, summed over its corners and samples from the `cpu_s` figures that `make test` reads. The trim line comes from the separate trim run with the reads at `chgtol=1e-16`, as landed, in which ss sample 1 ran again in a second job because its first run was ended before its verify read, by no simulator error. The machine ran up to 16 simulations on 8 cores during both runs, so every figure is higher than on a quiet machine.

| Bench | Runs | CPU-minutes |
|---|---|---|
| stage | 3 | 2.8 |
| comparator | 3 | 2.0 |
| disable | 3 | 17.4 |
| divider | 3 | 14.6 |
| driver | 3 | 2.6 |
| heavy | 3 | 12.5 |
| logic_views | 1 | 24.7 |
| noload | 1 | 27.7 |
| off | 3 | 8.0 |
| power_switch | 3 | 2.7 |
| ready | 2 | 14.0 |
| sim | 3 | 35.3 |
| step | 3 | 11.1 |
| driver_fast_turn_on fault (driver) | 4 | 2.4 |
| trim, reads at chgtol=1e-16 (separate trim run) | 16 | 237.4 |
| sum | | 415 |
