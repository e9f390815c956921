# Divider tap delay behind the switch trees

At ss (1.1 V, -20 C) FB and FBB reached 90 % of a VHV step only 47 ns after it, against 20 ns. The capacitive divider sat at tap 7 alone, so the comparator inputs on FB and FBB took their share of every step through the switch trees. At 1.1 V and -20 C the tree switches pass a 0.6 V tap with little gate drive on either device, and FB followed tap 8 with the time constant of four such switches and its own 0.15 pF. Taps 6 to 8 overshot by 11 to 16 % in the meantime, because the lower capacitor at tap 7 had been reduced for comparator inputs that it no longer reached in time.

FB and FBB now have their own capacitive dividers from VHV, each at its resistive ratio at code 8, and the lower capacitor at tap 7 is sized for the string and switch junctions alone. A step of VHV then moves tap 7, FB and FBB together, no charge crosses the trees, and the delay no longer depends on their resistance. The divider's DC current is unchanged.

The first sizing used 0.3 pF over 1.05 pF on FB and FBB. It met the delay at ss with 4.8 ns, but the divider bow at ss rose from 0.8 mV to 3.6 mV. After a code change the tree outputs share their charge with the taps, and the string relaxes with the time constant of its own resistance at tap 7 (about 0.5 MOhm at tt) against every capacitor on the taps, which that sizing raised to an estimated 3 us at ss, too slow for the 5 us that the bench holds each code. Halving the dividers to 0.15 pF over 0.46 pF brought the bow at ss back to 1.3 mV. With each code held 20 us instead, the bow with ff MOS, 1.3 V, 85 C, res wcs and cap bcs is 3.11 mV, against 3.16 mV for the earlier circuit in the bench's own timing, so what remains is settling within the read window and not a change of the trim line.
