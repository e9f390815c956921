# Start-up and heavy-load benches over supply and temperature

## Sweep from the disabled operating point

The two halves of `make corners` were run once, one after the other with three cores each (`signoff sim signoff/moundpump.toml sim heavy --corner tt,ss,ff --at vdd=1.1,1.3 -j 3` and the same with `--at temp=-20,85`), on commit 8487157. There the start-up bench starts from the disabled operating point with the comparators' inner nodes and the logic's sense buffers probed, and the heavy-load bench starts as a trim read does and ends at 1.5 us, but the plates were not yet held at VSS while disabled. Every figure is from the whole pump on the extracted doubler, with the control logic in Icarus, on a machine that ran other simulations beside it. A run named by the corner's own supply or temperature repeats the corner itself.

Every one of the 24 runs completed in one attempt, including the start-up and heavy-load runs at ff and -20 C that had stopped in the sweep before. The start-up run at ss and 85 C read 0.418 V of p-well forward bias, over the 0.3 V of fwd_n_startup: a plate lifted on leakage while disabled took its flying node 0.40 V under VSS at enable (design note on plates lifted by leakage). With the plate hold the same run reads 0.219 V (run hold_sim_ss85, `signoff sim signoff/moundpump.toml sim --corner ss --at temp=85`). The rest of the sweep was not repeated with the plate hold. Every other start-up run meets every row that the bench feeds, and every heavy-load run meets the 2.90 V of vhv_heavy.

| Run | Mean VHV | Ripple | Efficiency | Settling | PMOS forward bias | p-well forward bias | READY at the end | CPU |
|---|---|---|---|---|---|---|---|---|
| tt, VDD 1.1 V | 2.9691 V | 67.9 mV | 64.4 % | 3.58 us | 0.134 V | 0.153 V | 1.100 V | 463 s |
| tt, VDD 1.3 V | 2.9922 V | 52.4 mV | 61.8 % | 3.75 us | 0.157 V | 0.202 V | 1.300 V | 389 s |
| ss, VDD 1.1 V | 2.9688 V | 86.5 mV | 65.7 % | 4.49 us | 0.149 V | 0.182 V | 1.100 V | 466 s |
| ss, VDD 1.3 V | 2.9877 V | 64.6 mV | 64.0 % | 4.09 us | 0.139 V | 0.251 V | 1.300 V | 509 s |
| ff, VDD 1.1 V | 2.9708 V | 66.6 mV | 59.3 % | 2.97 us | 0.146 V | 0.174 V | 1.100 V | 454 s |
| ff, VDD 1.3 V | 2.9945 V | 46.7 mV | 53.4 % | 3.18 us | 0.169 V | 0.213 V | 1.300 V | 361 s |
| tt, -20 C | 2.9884 V | 52.8 mV | 67.0 % | 3.92 us | 0.149 V | 0.157 V | 1.200 V | 447 s |
| tt, 85 C | 2.9886 V | 43.8 mV | 63.8 % | 3.32 us | 0.144 V | 0.214 V | 1.200 V | 445 s |
| ss, -20 C | 2.9688 V | 86.5 mV | 65.7 % | 4.49 us | 0.149 V | 0.182 V | 1.100 V | 508 s |
| ss, 85 C | 2.9714 V | 83.9 mV | 63.7 % | 4.03 us | 0.111 V | 0.418 V | 1.100 V | 519 s |
| ss, 85 C, with the plate hold | 2.9710 V | 85.3 mV | 63.6 % | 3.87 us | 0.126 V | 0.219 V | 1.100 V | 696 s |
| ff, -20 C | 2.9957 V | 52.8 mV | 58.6 % | 3.83 us | 0.179 V | 0.148 V | 1.300 V | 421 s |
| ff, 85 C | 2.9945 V | 46.7 mV | 53.4 % | 3.18 us | 0.169 V | 0.213 V | 1.300 V | 420 s |

| Run | Mean VHV at 100 uA | CPU |
|---|---|---|
| tt, VDD 1.1 V | 2.9726 V | 67 s |
| tt, VDD 1.3 V | 2.9888 V | 64 s |
| ss, VDD 1.1 V | 2.9716 V | 72 s |
| ss, VDD 1.3 V | 2.9900 V | 71 s |
| ff, VDD 1.1 V | 2.9745 V | 75 s |
| ff, VDD 1.3 V | 2.9891 V | 64 s |
| tt, -20 C, VDD 1.1 V | 2.9742 V | 84 s |
| tt, 85 C, VDD 1.1 V | 2.9736 V | 87 s |
| ss, -20 C, VDD 1.1 V | 2.9716 V | 82 s |
| ss, 85 C, VDD 1.1 V | 2.9720 V | 88 s |
| ff, -20 C, VDD 1.1 V | 2.9737 V | 79 s |
| ff, 85 C, VDD 1.1 V | 2.9745 V | 78 s |

## Sweep on the previous landing's decks

`make corners` was run once on a clean clone of the previous landing's benches before its heavy deck's last change, with `make mc SEEDS=20` running beside it, so up to 16 simulations shared 8 cores and the CPU figures are those of a loaded machine. The heavy deck of that run ended its run by pausing at edges of ABOVE. Every figure is from the whole pump on the extracted doubler, with the control logic in Icarus, at the default charge floor with the comparators' step-control probes. A run named by the corner's own supply or temperature repeats the corner itself.

| Run | Mean VHV | Ripple | Efficiency | Settling | PMOS forward bias | p-well forward bias | READY at the end | CPU |
|---|---|---|---|---|---|---|---|---|
| tt, VDD 1.1 V | 2.9691 V | 67.8 mV | 64.4 % | 3.57 us | 0.134 V | 0.153 V | 1.100 V | 786 s |
| tt, VDD 1.3 V | 2.9909 V | 48.1 mV | 62.1 % | 3.70 us | 0.158 V | 0.202 V | 1.300 V | 611 s |
| ss, VDD 1.1 V | 2.9688 V | 86.4 mV | 65.7 % | 4.49 us | 0.146 V | 0.182 V | 1.100 V | 770 s |
| ss, VDD 1.3 V | 2.9872 V | 61.6 mV | 64.2 % | 4.08 us | 0.139 V | 0.253 V | 1.300 V | 635 s |
| ff, VDD 1.1 V | 2.9702 V | 67.5 mV | 59.1 % | 2.99 us | 0.146 V | 0.174 V | 1.100 V | 802 s |
| ff, VDD 1.3 V | 2.9937 V | 48.1 mV | 53.0 % | 3.17 us | 0.169 V | 0.213 V | 1.300 V | 595 s |
| tt, -20 C | 2.9884 V | 52.8 mV | 67.0 % | 3.92 us | 0.149 V | 0.156 V | 1.200 V | 652 s |
| tt, 85 C | 2.9920 V | 47.0 mV | 64.3 % | 3.38 us | 0.143 V | 0.216 V | 1.200 V | 654 s |
| ss, -20 C | 2.9688 V | 86.4 mV | 65.7 % | 4.49 us | 0.146 V | 0.182 V | 1.100 V | 702 s |
| ss, 85 C | 2.9710 V | 85.3 mV | 63.6 % | 3.87 us | 0.113 V | 0.219 V | 1.100 V | 714 s |
| ff, -20 C | stopped | | | | | | | |
| ff, 85 C | 2.9937 V | 48.1 mV | 53.0 % | 3.17 us | 0.169 V | 0.213 V | 1.300 V | 573 s |

| Run | Mean VHV at 100 uA | CPU |
|---|---|---|
| tt, VDD 1.1 V | 2.9751 V | 134 s |
| tt, VDD 1.3 V | 2.9944 V | 98 s |
| ss, VDD 1.1 V | 2.9757 V | 215 s |
| ss, VDD 1.3 V | stopped, then 3.0015 V with the deck as landed | |
| ff, VDD 1.1 V | 2.9776 V | 179 s |
| ff, VDD 1.3 V | 2.9944 V | 121 s |
| tt, -20 C, VDD 1.1 V | 2.9820 V | 165 s |
| tt, 85 C, VDD 1.1 V | 2.9798 V | 155 s |
| ss, -20 C, VDD 1.1 V | 2.9757 V | 207 s |
| ss, 85 C, VDD 1.1 V | 2.9786 V | 201 s |
| ff, -20 C, VDD 1.1 V | stopped, and again with the deck as landed | |
| ff, 85 C, VDD 1.1 V | 2.9776 V | 158 s |

Every start-up run that completed meets every row that the bench feeds, and the largest p-well forward bias is 0.253 V at ss and 1.3 V. Three runs of the sweep stopped with "timestep too small", each naming the isolbox diode of slice 0, stage 1:

- The start-up run at ff and -20 C stopped at 6.670 us in regulation, 93 ns after a fall of ABOVE and with no pause in the deck, after ten steps at the 1 ns ceiling. The previous sweep ran this case through at `chgtol=1e-16`. It is not mended, and it stands in `signoff/pending` under the sweeps.
- The heavy-load run at ss and 1.3 V stopped at 1.741 us after a pause at an edge of ABOVE. The stop reproduced alone, and the deck as landed, which runs to a fixed 2.7 us, ran the case through (design note on the pause at an edge of ABOVE).
- The heavy-load run at ff, -20 C and 1.1 V stopped at 1.425 us, with the pausing deck and again with the deck as landed (`signoff sim signoff/moundpump.toml heavy --corner ff --at temp=-20`). Like the start-up run at ff and -20 C it is a stop at the default charge floor on the fastest and coldest devices, and it is not mended.

## Earlier sweep


`make corners` runs the start-up bench (`benches/sim.sp`, 50 uA into 200 pF, code 8) and the heavy-load bench (`benches/heavy.sp`, 100 uA) at tt, ss and ff, once with VDD at 1.1 and 1.3 V at each corner's own temperature (27, -20 and 85 C), and once at -20 and 85 C at each corner's own supply (1.2, 1.1 and 1.3 V). The two halves ran at once, each with three cores (`signoff sim signoff/moundpump.toml sim heavy --corner tt,ss,ff --at vdd=1.1,1.3 -j 3` and the same with `--at temp=-20,85`), on the circuit of this landing. Every figure is from the whole pump on the extracted doubler, with the control logic in Icarus. A run named by the corner's own supply or temperature repeats the corner itself, so ss at 1.1 V and ss at -20 C are one run twice.

Every start-up run completed and meets every row that the bench feeds (main_corners 2.925 to 3.075 V, t_settle 20 us, fwd_startup and fwd_n_startup 0.3 V, ready_after_startup 0.9 V). The lowest mean is 2.9705 V at tt and 1.1 V, and the largest p-well forward bias 0.258 V at ss and 1.3 V.

| Run | Mean VHV | Ripple | Efficiency | Settling | PMOS forward bias | p-well forward bias | READY at the end |
|---|---|---|---|---|---|---|---|
| ff, VDD 1.1 V | 2.9712 V | 67.2 mV | 59.2 % | 3.04 us | 0.148 V | 0.176 V | 1.100 V |
| ff, VDD 1.3 V | 2.9950 V | 46.0 mV | 53.9 % | 3.18 us | 0.172 V | 0.216 V | 1.300 V |
| ss, VDD 1.1 V | 2.9730 V | 78.8 mV | 65.9 % | 4.52 us | 0.146 V | 0.186 V | 1.100 V |
| ss, VDD 1.3 V | 2.9913 V | 55.2 mV | 64.0 % | 4.25 us | 0.142 V | 0.258 V | 1.300 V |
| tt, VDD 1.1 V | 2.9705 V | 66.8 mV | 64.7 % | 3.62 us | 0.137 V | 0.153 V | 1.100 V |
| tt, VDD 1.3 V | 2.9941 V | 44.1 mV | 62.1 % | 3.79 us | 0.160 V | 0.204 V | 1.300 V |
| ff, -20 C | 2.9982 V | 51.8 mV | 61.0 % | 3.87 us | 0.182 V | 0.147 V | 1.300 V |
| ff, 85 C | 2.9950 V | 46.0 mV | 53.9 % | 3.18 us | 0.172 V | 0.216 V | 1.300 V |
| ss, -20 C | 2.9730 V | 78.8 mV | 65.9 % | 4.52 us | 0.146 V | 0.186 V | 1.100 V |
| ss, 85 C | 2.9742 V | 81.8 mV | 63.5 % | 3.89 us | 0.116 V | 0.224 V | 1.100 V |
| tt, -20 C | 2.9908 V | 46.0 mV | 66.8 % | 3.99 us | 0.152 V | 0.155 V | 1.200 V |
| tt, 85 C | 2.9905 V | 41.9 mV | 64.2 % | 3.40 us | 0.147 V | 0.217 V | 1.200 V |

The heavy-load bench runs at 100 uA with VDD at 1.1 V, its row's own supply, in the temperature half, and at the supply of each run in the other half. Its row (vhv_heavy, at least 2.90 V) is a stretch row. The two runs marked not finished repeat the ss corner at 1.1 V and -20 C, which the clean-clone CI run of this landing read at 2.974 V, and were stopped with the sweep.

| Run | Mean VHV at 100 uA |
|---|---|
| ff, VDD 1.1 V | 2.9762 V |
| ff, VDD 1.3 V | 2.9929 V |
| ss, VDD 1.1 V | not finished |
| ss, VDD 1.3 V | 3.0022 V |
| tt, VDD 1.1 V | 2.9750 V |
| tt, VDD 1.3 V | 2.9937 V |
| ff, -20 C, VDD 1.1 V | 2.9786 V |
| ff, 85 C, VDD 1.1 V | 2.9762 V |
| ss, -20 C, VDD 1.1 V | not finished |
| ss, 85 C, VDD 1.1 V | 2.9779 V |
| tt, -20 C, VDD 1.1 V | 2.9763 V |
| tt, 85 C, VDD 1.1 V | 2.9772 V |
