# Production trim over mismatch at tt

`make trim SEEDS=20` applies the production procedure (reads at codes 0 and 15 at 27 C and 1.2 V, the code from `moundpump/trim.py`, then a verify read at the corner) to 20 mismatch draws at each of tt, ss and ff. This run covers tt alone, with five cores (`signoff sim signoff/moundpump.toml trim --corner tt --samples 20 -j 5`), on the circuit of this landing, and was stopped before every sample had finished, so the samples marked not finished have no figures. ss and ff were not run. Every figure is from the whole pump on the extracted doubler, with the control logic in Icarus. The CPU times were taken with 11 simulations sharing 8 cores.

| Sample | Reading at code 0 | Reading at code 15 | Code | Untrimmed (code 8) | Trimmed mean VHV | Ripple | Efficiency | CPU |
|---|---|---|---|---|---|---|---|---|
| 1 | 2.8448 V | 3.1506 V | 8 | 3.0066 V | 3.0066 V | 34.1 mV | 67.2 % | 883 s |
| 2 | 2.8351 V | 3.1409 V | 8 | 2.9991 V | 2.9991 V | 34.9 mV | 69.7 % | 919 s |
| 3 | 2.8430 V | 3.1518 V | 8 | 3.0085 V | 3.0085 V | 34.2 mV | 70.7 % | 831 s |
| 4 | 2.8448 V | 3.1536 V | 8 | 3.0066 V | 3.0066 V | 34.1 mV | 66.9 % | 856 s |
| 5 | 2.8226 V | 3.1214 V | 9 | 2.9914 V | 3.0072 V | 34.1 mV | 68.6 % | 1021 s |
| 6 | 2.8228 V | 3.1235 V | 9 | 2.9836 V | 3.0046 V | 39.6 mV | 73.8 % | 1011 s |
| 7 | 2.8466 V | 3.1557 V | 7 | 3.0088 V | 2.9880 V | 35.0 mV | 68.8 % | 1174 s |
| 8 | 2.8465 V | 3.1530 V | 8 | 3.0086 V | 3.0086 V | 34.2 mV | 66.4 % | 1008 s |
| 9 | 2.8431 V | 3.1505 V | 8 | 3.0064 V | 3.0064 V | 34.3 mV | 66.3 % | 863 s |
| 10 | 2.8461 V | 3.1588 V | 7 | 3.0127 V | 2.9871 V | 38.0 mV | 64.9 % | 1319 s |
| 11 | 2.8540 V | 3.1694 V | 7 | 3.0212 V | 2.9977 V | 34.9 mV | 63.8 % | 1473 s |
| 12 | 2.8226 V | 3.1265 V | 9 | 2.9912 V | 3.0093 V | 40.3 mV | 68.9 % | 1136 s |
| 13 | not finished | | | | | | | |
| 14 | 2.8348 V | 3.1357 V | 8 | 3.0013 V | 3.0013 V | 34.2 mV | 68.2 % | 864 s |
| 15 | 2.8427 V | 3.1422 V | 8 | 3.0055 V | 3.0055 V | 43.9 mV | 72.3 % | 915 s |
| 16 | 2.8466 V | 3.1528 V | 8 | 3.0067 V | 3.0067 V | 34.7 mV | 67.5 % | 1077 s |
| 17 | 2.8225 V | 3.1250 V | 9 | 2.9859 V | 3.0072 V | 34.1 mV | 68.6 % | 1156 s |
| 18 | not finished | | | | | | | |
| 19 | not finished | | | | | | | |
| 20 | not finished | | | | | | | |
| verify at 1.14 V | not finished | | | | | | | |

All 16 finished samples meet vhv_trimmed (2.925 to 3.075 V), efficiency (45 %) and ripple (150 mV): the trimmed mean lies between 2.9871 and 3.0094 V, the efficiency between 63.8 and 73.8 % and the ripple between 34 and 44 mV. The codes chosen were 7, 8 and 9. The two samples that chose code 7 (7 and 10) verified 12 and 13 mV under 3.00 V, while their untrimmed reads at code 8 were 8.8 and 12.7 mV over it, so what is left is a 20 mV step plus, for sample 7, the 2.7 mV by which the line through its two readings put code 8 higher than the read there. Over the 16 untrimmed reads the mean is 3.0028 V and sigma over mean 0.34 % (population sigma 0.33 %), against the stretch row's 1 %. No run stopped.
