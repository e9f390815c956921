# Trim reads started off the divider's shares and drifted through the read

A trim read held every divider node at its nominal share of the starting rail and ran the control logic out of a 0.25 us reset, so all four slices ran until ABOVE first rose, and whole cycles counted from the second rising edge. The rail levels at which ABOVE fell then climbed by 3.9, 2.9 and 2.5 mV in successive cycles of the code 0 read of tt sample 1, a time constant near 1.2 us. A drawn sample's string does not divide at the nominal shares, and the capacitive dividers on FB and FBB held the held level for microseconds, so each read measured a rail that was still moving. That read gave 2.8396 V where the steady rail is 2.8462 V.

A read now starts from `benches/reading.sp`, which leaves the divider to the operating point, so FB and FBB start on the drawn sample's shares. The rail starts 20 mV over the nominal set point with the load off, the reset delay starts 0.1 V under the detector's trip point, and the load comes on at 0.32 us, after the logic has run for one clock edge with ABOVE high and set the boost latch. The first stroke therefore opens an ordinary regulation cycle, and the same read gave falling levels of 2.8312, 2.8313, 2.8313 and 2.8313 V and a mean of 2.8462 V. The read fails if ABOVE falls before the load comes on, because the logic would then run a start-up burst.
