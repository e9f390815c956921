# Production trim over mismatch

`make trim SEEDS=20` applies the production procedure (reads at codes 0 and 15 at 27 C and 1.2 V, the code from `moundpump/trim.py`, then a verify read at the corner) to 20 mismatch draws at each of tt, ss and ff. The corners were run one at a time, and a sample marked not finished was stopped with its sweep and has no figures. Every figure is from the whole pump on the extracted doubler, with the control logic in Icarus.

## tt

This run used five cores (`signoff sim signoff/moundpump.toml trim --corner tt --samples 20 -j 5`) on the extracted doubler as Magic splits its fingers, before the fingers were joined (design note on extracted fingers). The joined netlist holds the same devices, but a sample's mismatch draw depends on the instances in the netlist, so these samples are not the draws that the same numbers give now. The CPU times were taken with 11 simulations sharing 8 cores.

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

## ff

This run used two cores (`signoff sim signoff/moundpump.toml trim --corner ff --samples 20 -j 2`) on the joined fingers, with 6 to 11 simulations sharing 8 cores. It ran before the extraction was written in a fixed order and before the regulating start held the comparator outputs, and on the fixed-order extraction without that hold the verify of sample 5 failed its operating point (design note on the regulating start with both comparators on their trip points). The reads ran at ff, 27 C and 1.2 V, and the verify at ff, 85 C and 1.3 V.

| Sample | Reading at code 0 | Reading at code 15 | Code | Trimmed mean VHV | Ripple | Efficiency | CPU |
|---|---|---|---|---|---|---|---|
| 1 | 2.8404 V | 3.1538 V | 8 | 3.0080 V | 43.2 mV | 49.9 % | 514 s |
| 2 | 2.8276 V | 3.1324 V | 8 | 2.9935 V | 48.1 mV | 54.5 % | 466 s |
| 3 | 2.8419 V | 3.1538 V | 8 | 3.0082 V | 43.1 mV | 50.0 % | 539 s |
| 4 | 2.8302 V | 3.1331 V | 8 | 2.9937 V | 48.2 mV | 54.5 % | 475 s |
| 5 | 2.8403 V | 3.1488 V | 8 | 3.0063 V | 43.0 mV | 52.7 % | 527 s |
| 6 | 2.8182 V | 3.1200 V | 9 | 3.0047 V | 49.4 mV | 57.5 % | 445 s |
| 7 | 2.8376 V | 3.1437 V | 8 | 3.0051 V | 50.1 mV | 57.9 % | 597 s |
| 8 | 2.8288 V | 3.1350 V | 8 | 2.9935 V | 48.0 mV | 54.6 % | 488 s |
| 9 | 2.8445 V | 3.1549 V | 8 | 3.0116 V | 43.7 mV | 52.6 % | 586 s |
| 10 | 2.8419 V | 3.1508 V | 8 | 3.0081 V | 43.1 mV | 49.9 % | 556 s |
| 11 | 2.8534 V | 3.1621 V | 7 | 2.9986 V | 43.1 mV | 51.9 % | 616 s |
| 12 | 2.8650 V | 3.1832 V | 6 | 2.9851 V | 45.1 mV | 49.2 % | 612 s |
| 13 | 2.8304 V | 3.1393 V | 8 | 2.9956 V | 43.1 mV | 52.0 % | 441 s |
| 14 | 2.8329 V | 3.1438 V | 8 | 2.9985 V | 43.1 mV | 52.2 % | 511 s |
| 15 | 2.8492 V | 3.1594 V | 7 | 2.9931 V | 45.0 mV | 52.2 % | 479 s |
| 16 | 2.8435 V | 3.1536 V | 8 | 3.0116 V | 43.7 mV | 52.7 % | 447 s |
| 17 | 2.8302 V | 3.1387 V | 8 | 2.9937 V | 48.1 mV | 54.7 % | 474 s |
| 18 | 2.8305 V | 3.1326 V | 8 | 2.9956 V | 43.1 mV | 52.3 % | 556 s |
| 19 | 2.8456 V | 3.1572 V | 7 | 2.9911 V | 43.2 mV | 52.2 % | 529 s |
| 20 | 2.8351 V | 3.1447 V | 8 | 3.0034 V | 43.5 mV | 52.8 % | 629 s |
| verify at 1.14 V | 2.8389 V | 3.1423 V | 8 | 2.9980 V | 22.7 mV | 61.2 % | 578 s |

Every sample and the verify at 1.14 V completed in one attempt and meet vhv_trimmed, efficiency and ripple: the trimmed mean lies between 2.9851 and 3.0116 V, the efficiency between 49.2 and 57.9 % and the ripple between 43 and 50 mV. The codes chosen were 6 to 9. The lowest mean is sample 12, the one sample that chose code 6, which verified 7 mV under the line through its two readings, while the other samples verified within 6 mV of that line. The verify at 1.14 V reads 2.9980 V at code 8, so vhv_between_thresholds is met at ff as well.

## ss

This run used five cores (`signoff sim signoff/moundpump.toml trim --corner ss --samples 20 -j 5`) on the joined fingers, before the regulating start held the comparator outputs, with 9 to 11 simulations sharing 8 cores, and was stopped after 50 minutes to free the machine for the clean-clone CI run. Sample 7 was then in its verify read, and samples 11 to 20 and the verify at 1.14 V had not started or not finished. The reads ran at ss, 27 C and 1.2 V, and the verify at ss, -20 C and 1.1 V. The operating points of sample 7's three reads needed true gmin stepping after dynamic gmin stepping failed.

| Sample | Reading at code 0 | Reading at code 15 | Code | Trimmed mean VHV | Ripple | Efficiency | CPU |
|---|---|---|---|---|---|---|---|
| 1 | 2.8397 V | 3.1460 V | 8 | 2.9819 V | 84.0 mV | 66.8 % | 1254 s |
| 2 | 2.8302 V | 3.1259 V | 9 | 2.9922 V | 82.8 mV | 66.9 % | 922 s |
| 3 | 2.8417 V | 3.1463 V | 8 | 2.9953 V | 64.4 mV | 65.8 % | 1076 s |
| 4 | 2.8305 V | 3.1279 V | 9 | 2.9927 V | 67.4 mV | 67.4 % | 940 s |
| 5 | 2.8414 V | 3.1463 V | 8 | 2.9886 V | 68.0 mV | 66.7 % | 1128 s |
| 6 | 2.8202 V | 3.1156 V | 9 | 2.9722 V | 79.1 mV | 68.7 % | 886 s |
| 7 | not finished | | | | | | |
| 8 | 2.8274 V | 3.1276 V | 9 | 2.9922 V | 82.5 mV | 68.0 % | 1030 s |
| 9 | 2.8463 V | 3.1486 V | 8 | 2.9891 V | 81.8 mV | 65.9 % | 1217 s |
| 10 | 2.8401 V | 3.1467 V | 8 | 2.9925 V | 65.2 mV | 64.9 % | 1214 s |
| 11 | not finished | | | | | | |
| 12 | not finished | | | | | | |
| 13 | not finished | | | | | | |
| 14 | not finished | | | | | | |
| 15 | not finished | | | | | | |
| 16 | not finished | | | | | | |
| 17 | not finished | | | | | | |
| 18 | not finished | | | | | | |
| 19 | not finished | | | | | | |
| 20 | not finished | | | | | | |
| verify at 1.14 V | not finished | | | | | | |

The nine finished samples completed in one attempt and meet vhv_trimmed, efficiency and ripple: the trimmed mean lies between 2.9722 and 2.9953 V, the efficiency between 64.9 and 68.7 % and the ripple between 64 and 84 mV. The codes chosen were 8 and 9. Every mean lies under 3.00 V, since each verify at 1.1 V and -20 C read 9 to 25 mV under the line through its sample's two readings at 1.2 V and 27 C.
