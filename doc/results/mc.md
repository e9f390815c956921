# Start-up bench with mismatch at tt

## Run on the decks of this landing

`make mc SEEDS=20` was run once on a clean clone of this landing's benches, with `make corners` running beside it, so up to 16 simulations shared 8 cores. It runs the start-up bench (`benches/sim.sp`, 50 uA into 200 pF, code 8, 10.8 us) at tt with the nominal draw and 20 mismatch samples, which also draw the divider and the comparators. Every figure is from the whole pump on the extracted doubler, with the control logic in Icarus, at the default charge floor with the comparators' step-control probes.

| Run | Mean VHV | Ripple | Efficiency | Settling | PMOS forward bias | p-well forward bias | READY at the end | CPU |
|---|---|---|---|---|---|---|---|---|
| nominal | 2.9894 V | 48.2 mV | 65.6 % | 3.65 us | 0.146 V | 0.177 V | 1.200 V | 719 s |
| sample 1 | 3.0021 V | 42.7 mV | 65.7 % | 3.82 us | 0.159 V | 0.182 V | 1.200 V | 716 s |
| sample 2 | 2.9731 V | 48.3 mV | 65.2 % | 3.52 us | 0.150 V | 0.198 V | 1.200 V | 680 s |
| sample 3 | 3.0044 V | 49.0 mV | 65.4 % | 3.81 us | 0.159 V | 0.178 V | 1.200 V | 694 s |
| sample 4 | 2.9773 V | 47.4 mV | 66.1 % | 3.67 us | 0.155 V | 0.187 V | 1.200 V | 692 s |
| sample 5 | 2.9963 V | 49.8 mV | 65.2 % | 3.72 us | 0.155 V | 0.195 V | 1.200 V | 716 s |
| sample 6 | 2.9502 V | 40.7 mV | 65.6 % | 3.36 us | 0.153 V | 0.193 V | 1.200 V | 671 s |
| sample 7 | 2.9842 V | 48.0 mV | 66.3 % | 3.63 us | 0.159 V | 0.189 V | 1.200 V | 718 s |
| sample 8 | 2.9767 V | 46.3 mV | 65.7 % | 3.54 us | 0.151 V | 0.185 V | 1.200 V | 690 s |
| sample 9 | 3.0020 V | 49.4 mV | 65.2 % | 3.72 us | 0.161 V | 0.190 V | 1.200 V | 697 s |
| sample 10 | 2.9987 V | 46.7 mV | 65.5 % | 3.72 us | 0.168 V | 0.200 V | 1.200 V | 692 s |
| sample 11 | 3.0101 V | 47.5 mV | 65.3 % | 3.74 us | 0.150 V | 0.206 V | 1.200 V | 693 s |
| sample 12 | 3.0361 V | 44.7 mV | 65.3 % | 3.88 us | 0.160 V | 0.187 V | 1.200 V | 665 s |
| sample 13 | 2.9834 V | 49.7 mV | 65.5 % | 3.67 us | 0.146 V | 0.181 V | 1.200 V | 667 s |
| sample 14 | 2.9901 V | 49.0 mV | 65.5 % | 3.71 us | 0.151 V | 0.204 V | 1.200 V | 661 s |
| sample 15 | 3.0063 V | 46.9 mV | 65.2 % | 3.72 us | 0.148 V | 0.190 V | 1.200 V | 680 s |
| sample 16 | 2.9995 V | 45.4 mV | 65.9 % | 3.67 us | 0.151 V | 0.201 V | 1.200 V | 527 s |
| sample 17 | 2.9789 V | 45.9 mV | 65.3 % | 3.64 us | 0.154 V | 0.190 V | 1.200 V | 536 s |
| sample 18 | 2.9815 V | 44.9 mV | 66.3 % | 3.72 us | 0.150 V | 0.171 V | 1.200 V | 514 s |
| sample 19 | 3.0093 V | 50.4 mV | 65.3 % | 3.82 us | 0.152 V | 0.188 V | 1.200 V | 555 s |
| sample 20 | 2.9896 V | 49.0 mV | 65.4 % | 3.71 us | 0.152 V | 0.179 V | 1.200 V | 554 s |

Every run completed in one attempt, and every sample meets each row that the start-up bench feeds (main_corners 2.925 to 3.075 V, t_settle 20 us, fwd_startup and fwd_n_startup 0.3 V, ready_after_startup 0.9 V). The untrimmed mean of the 20 samples is 2.9925 V with a sigma of 18.1 mV, 0.60 % of the mean, against the 1 % of vhv_sigma. The trim bench's five tt samples gave 0.53 % from their code 8 reads. The lowest sample, 2.9502 V, stands 25 mV over the lower limit of main_corners, and the highest, 3.0361 V, 39 mV under the upper one.

## Earlier run


`make mc SEEDS=20` runs the start-up bench (`benches/sim.sp`, 50 uA into 200 pF, code 8) at tt with the nominal draw and 20 mismatch samples, which also draw the divider and the comparators. The run below is the same command with six cores (`signoff sim signoff/moundpump.toml sim --corner tt --samples 20 -j 6`), on the circuit of this landing with the extracted doubler's fingers joined. Every figure is from the whole pump on the extracted doubler, with the control logic in Icarus. The CPU times were taken with 8 to 11 simulations sharing 8 cores.

| Run | Mean VHV | Ripple | Efficiency | Settling | PMOS forward bias | p-well forward bias | READY at the end | CPU |
|---|---|---|---|---|---|---|---|---|
| nominal | 2.9918 V | 42.5 mV | 66.7 % | 3.70 us | 0.150 V | 0.179 V | 1.200 V | 1108 s |
| sample 1 | 3.0036 V | 41.4 mV | 66.5 % | 3.87 us | 0.160 V | 0.183 V | 1.200 V | 1138 s |
| sample 2 | 2.9751 V | 41.7 mV | 65.7 % | 3.63 us | 0.154 V | 0.205 V | 1.200 V | 1101 s |
| sample 3 | 3.0057 V | 41.5 mV | 66.3 % | 3.83 us | 0.162 V | 0.181 V | 1.200 V | 1140 s |
| sample 4 | 2.9790 V | 42.0 mV | 66.5 % | 3.69 us | 0.159 V | 0.192 V | 1.200 V | 1122 s |
| sample 5 | 2.9969 V | 46.1 mV | 65.9 % | 3.79 us | 0.160 V | 0.201 V | 1.200 V | 1160 s |
| sample 6 | 2.9519 V | 40.6 mV | 66.2 % | 3.46 us | 0.157 V | 0.198 V | 1.200 V | 1194 s |
| sample 7 | 2.9858 V | 45.4 mV | 66.5 % | 3.69 us | 0.167 V | 0.192 V | 1.200 V | 1209 s |
| sample 8 | 2.9771 V | 43.3 mV | 66.2 % | 3.73 us | 0.156 V | 0.185 V | 1.200 V | 1227 s |
| sample 9 | 3.0029 V | 41.0 mV | 66.4 % | 3.78 us | 0.162 V | 0.198 V | 1.200 V | 1252 s |
| sample 10 | 3.0022 V | 38.7 mV | 65.9 % | 3.80 us | 0.172 V | 0.200 V | 1.200 V | 1248 s |
| sample 11 | 3.0117 V | 46.6 mV | 66.5 % | 3.83 us | 0.154 V | 0.206 V | 1.200 V | 1276 s |
| sample 12 | 3.0382 V | 42.9 mV | 67.0 % | 3.96 us | 0.165 V | 0.196 V | 1.200 V | 1262 s |
| sample 13 | 2.9851 V | 41.9 mV | 66.3 % | 3.74 us | 0.151 V | 0.189 V | 1.200 V | 1214 s |
| sample 14 | 2.9926 V | 44.4 mV | 66.7 % | 3.81 us | 0.155 V | 0.207 V | 1.200 V | 1217 s |
| sample 15 | 3.0079 V | 45.0 mV | 66.1 % | 3.79 us | 0.155 V | 0.196 V | 1.200 V | 1233 s |
| sample 16 | 2.9999 V | 40.9 mV | 66.5 % | 3.73 us | 0.154 V | 0.210 V | 1.200 V | 1218 s |
| sample 17 | 2.9797 V | 44.7 mV | 65.8 % | 3.66 us | 0.157 V | 0.192 V | 1.200 V | 1170 s |
| sample 18 | 2.9827 V | 44.1 mV | 65.8 % | 3.74 us | 0.155 V | 0.182 V | 1.200 V | 1065 s |
| sample 19 | 3.0108 V | 42.3 mV | 66.2 % | 3.95 us | 0.156 V | 0.191 V | 1.200 V | 1095 s |
| sample 20 | 2.9928 V | 45.5 mV | 66.9 % | 3.78 us | 0.154 V | 0.180 V | 1.200 V | 1076 s |

Every run completed in one attempt, and every sample meets each row that the start-up bench feeds (main_corners 2.925 to 3.075 V, t_settle 20 us, fwd_startup and fwd_n_startup 0.3 V, ready_after_startup 0.9 V). The untrimmed mean of the 20 samples is 2.9941 V with a sigma of 18.2 mV, 0.61 % of the mean, against the 1 % of vhv_sigma. The lowest sample, 2.9519 V, stands 27 mV over the lower limit of main_corners, and the highest, 3.0382 V, 37 mV under the upper one.

The mismatch draw of a sample depends on the instances in the netlist, so the samples of this run are not the draws of the same numbers in the earlier run on the split fingers, which read 3.0009 and 2.9904 V for samples 1 and 2. The nominal run, which draws nothing, moved from 2.9914 to 2.9918 V, from 45.7 to 42.5 mV of ripple and from 3.71 to 3.70 us of settling.
