# Trim reads started off the divider's shares and drifted through the read

A trim read held every divider node at its nominal share of the starting rail and ran the control logic out of a 0.25 us reset, so all four slices ran until ABOVE first rose, and whole cycles counted from the second rising edge. The rail levels at which ABOVE fell then climbed by 3.9, 2.9 and 2.5 mV in successive cycles of the code 0 read of tt sample 1, a time constant near 1.2 us. A drawn sample's string does not divide at the nominal shares, and the capacitive dividers on FB and FBB held the forced level for microseconds, so each read measured a rail that was still moving. That read gave 2.8396 V where the steady rail is 2.8462 V.

A read now starts from `benches/reading.sp`, which leaves the divider to the operating point, so FB and FBB start on the drawn sample's shares. The rail starts 20 mV over the nominal set point with the load off, the reset delay starts 0.1 V under the detector's trip point, and the load comes on at 0.32 us, after the logic has run for one clock edge with ABOVE high and set the boost latch. The first stroke therefore opens an ordinary regulation cycle, and the same read gave falling levels of 2.8312, 2.8313, 2.8313 and 2.8313 V and a mean of 2.8462 V. The untrimmed spread of the drawn divider is about 16 mV a sigma, so a sample's set point can lie over that start. ABOVE then falls before the load comes on, the logic runs a start-up burst, and the count starts at the first fall after the load came on, which follows the burst. The code 0 read of tt sample 2, started 20 mV under the nominal set point to try it, gave 2.8217 V against 2.8220 V from the ordinary start.

Whole cycles now run from one falling edge of ABOVE to the next, counted from the first, since the rail is at the same level at both ends and the first fall opens the first stroke. A read of ss sample 1 then took 374 s of CPU against 646 s when its cycles ran between rising edges, and its verified mean moved by 2.1 mV. Counted from the first fall, the code 0 read of tt sample 1 gives 2.8436 V, 2.6 mV under the cycles that follow, since its first stroke starts from rest.

Cycles between falling edges also hold the efficiency steadier than cycles between rising edges. In a 3.5 us read of tt sample 1 at code 8, successive cycles between rising edges gave 65.7, 62.6, 67.2 and 67.3 %, and between falling edges 67.5, 67.0, 66.9 and then 66.8 % for seven cycles, while the mean of each cycle fell by 0.4 mV a cycle from 3.0103 V. In a 1.4 us read of ff sample 1 at code 8, cycles between rising edges gave 58.3, 50.1 and 58.3 %, and between falling edges 54.6, 54.5, 54.1 and 54.1 %, with cycle means that alternate between 3.012 and 3.007 V, so a read holds at least two cycles.

A read that paused at each fall of ABOVE (`stop when` on ABOVE, then `resume`) instead of every 50 ns of simulated time was tried, to end each read at its last edge. The untrimmed read of tt sample 2 then stopped with "timestep too small" at 0.748 us, where the same read without those pauses runs through, so a pause is not taken inside a comparator's decision and the reads keep their fixed pauses.
