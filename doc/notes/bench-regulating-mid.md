# Regulating start with MID and the stage nodes off their steady state

The benches that start in regulation set MID to 2 x VDD - 0.1 V, the stage-1 node over the high plate to 2 x VDD and the stage-2 node over the high plate 0.1 V above the rail. In regulation at 50 uA and tt, MID settles to 2.012, 2.093 and 2.162 V at codes 0, 8 and 15. The first bursts carry the extra charge to the rail, and trim reads of 3 us at codes 0 and 15 read 3.0 and 3.3 mV away from the mean of a 6 us read. Whole cycles therefore count only after 1.0 us, where the third rising edge of ABOVE falls at tt, because the rail also droops for about 0.45 us while reset holds the clock and all four slices run after reset release.

A closer start was tried: MID at (VDD + VHV) / 2, which each stage carrying the same charge a stroke puts within 8 mV of the measured values, each node over a high plate at its stage output, each node over a low plate at its stage input, and every divider tree node at the tap that the code's low bits select. At tt it brought 3 us reads within 0.4 mV of a 6 us read. With the ff mismatch libraries and `chgtol=1e-16`, however, the trim read stopped at 2 ps with "timestep too small" at the source node of a stage-1 selector PMOS in slice 1, while the same deck from the earlier state ran, and so did tt and ss from the new one. The cause was not found, so the earlier state is kept and the closer start stays open.

The remaining wander of about 1 mV every 0.4 us is no slow node. Over a 6 us read the cycle means of the comparator bias, VIN, VDDSW and the divider taps stay constant, while VHV and MID move together by up to 5 mV in a sawtooth of about 2.5 us: the regulation cycle at code 8 lasts 0.402 us against four clock periods, so its phase slips against the clock until a burst gains or loses a stroke. A read of a few cycles therefore differs from a long one by up to 2 or 3 mV, whatever its start. The comparator bias starts near 0 V whatever its `.ic`, and reaches its 0.26 V within 0.5 us.
