# The heavy-load deck measured cycles that had not settled

The heavy-load deck started from the regulating state with the reset delay empty and the 100 uA load on from time zero. While reset and the enable synchroniser held the clock, 0.6 us at ss, the rail drooped to 2.73 V, and a start-up burst of about 1 us followed. Whole cycles counted between rising edges of ABOVE from 1 us on, so the run needed 2.7 us to hold one cycle at ss. Those cycles were still settling. At ff and 1.1 V the cycles between rising edges read 2.9832, 2.9776 and 2.9758 V in turn, and the figure of 2.9767 V was the mean of the last two.

The deck now starts as a trim read does, from `benches/reading.sp` with the rail 20 mV over its set point, and the load comes on at 0.32 us, once the logic has run with ABOVE high and set the boost latch (design note on the steady trim start). The first stroke then opens an ordinary regulation cycle, and whole cycles run between falling edges of ABOVE from the first after the load comes on. In runs of this start to 2.7 us at 1.1 V, successive cycles read 2.9716 and 2.9719 V at ss, 2.9745, 2.9747 and 2.9746 V at ff, and 2.9726, 2.9689 and 2.9734 V at tt. The cycle at tt lasts 0.65 and 0.75 us in turn against the 100 ns clock, so its phase slips as the design note on MID and the stage nodes describes, and the cycle means wander by about 4 mV whatever the start.

The deck therefore ends at a fixed 1.5 us, past the second falling edge after the load at the slowest corner (1.23 us at ss), and holds one whole cycle at tt, ss and ff. In `signoff sim signoff/moundpump.toml heavy --corner tt,ss,ff --at vdd=1.1` on the schematic blocks and the extracted doubler, the mean read 2.9726, 2.9716 and 2.9745 V against 2.9758, 2.9757 and 2.9767 V from the earlier start, and the CPU fell from 142, 153 and 153 s to 76, 80 and 79 s.
