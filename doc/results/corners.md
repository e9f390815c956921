# Start-up and heavy-load benches over supply and temperature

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
