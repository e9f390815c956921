# A pause at an edge of ABOVE stopped the heavy-load run

The heavy-load deck ended its run on the second rising edge of ABOVE after 1 us, with `stop when` on ABOVE and `resume` in its control block. In the corners sweep at ss and 1.3 V (`make corners`), and again in `signoff sim signoff/moundpump.toml heavy --corner ss --at vdd=1.3`, the run stopped with "timestep too small" at 1.741 us, just after the third pause, which came at a rising edge of ABOVE. ngspice named the isolbox diode of slice 0, stage 1, as in every such stop. A trim read that paused at each fall of ABOVE stopped the same way (design note on the steady trim start), while pauses at fixed times in the trim reads and the run end at `stop when v(vhv) < 0.1` in the disable deck have not.

A pause halts the transient where the comparator decides, and the step after the resume fails inside that decision. The deck therefore runs to a fixed end, past the second counted edge of ABOVE at the slowest corner, and the mean is taken over the whole cycles in the run. With the start of the trim reads that end is 1.5 us (design note on the heavy-load start).

The heavy-load run at ff, -20 C and 1.1 V stopped at 1.425 us with the pausing deck and again with the fixed deck, so that stop is of another kind. It ran through once the comparators' inner nodes were probed (design note on the stops at ff after a comparator edge).
