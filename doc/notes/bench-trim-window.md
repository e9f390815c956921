# Trim efficiency from a window shorter than a regulation cycle

The trim bench read each code over a 0.5 us window, chosen to keep 15 samples inside the CI time. In the one tt sample that completed, the verify read gave an efficiency of 99 %, which is not physical: the window held part of a droop with no burst, so the rail gave back stored energy that the supply never paid for.

Each read now takes its mean and efficiency from the first to the last rising edge of ABOVE after a settling time, so the rail is at the same level at both ends of the window, and its ripple over the whole span after settling. At tt, 1.2 V and 50 uA the regulation cycle is about 0.36 us at code 0, 0.40 us at code 8 and 0.97 us at code 15, where the base slice only just carries the load. The regulating initial state starts MID at about 2.3 V against about 2.1 V in regulation at code 8, and that charge reaches the rail in the first bursts. With the rail started 90 mV above its set point the first burst came only at 0.55 us, and at code 8 the cycle from 0.94 to 1.22 us read 3.010 V and 81 %, against 2.993 V and 65.8 % after 2.3 us. The rail now starts at its set point, so the burst at reset release takes MID down by 0.6 us, and whole cycles from 1.0 us on read within 0.2 points and 3 mV of those after 2.4 us (65.6 % at code 8). Each read therefore counts whole cycles after 1.0 us. A 3.0 us read left one whole cycle at code 15 (1.54 to 2.51 us and 1.45 to 2.40 us in two tt samples), with its third edge near 3.6 us, so a cycle stretched by mismatch or by the slow corner would have left a single edge and failed the read. Reads now run 3.5 us, which holds two rising edges while a cycle is shorter than 1.25 us. The mean still falls by about 1 mV every 0.4 us at the end of a read, and the two starts of one sample differ by 3.5 mV at code 8 and 6 to 8 mV at code 0 near 3 us, a drift whose cause was not found.
