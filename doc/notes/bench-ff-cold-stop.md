# Whole-pump runs at ff and -20 C stop at the default charge floor

In `make corners` on the decks at the default charge floor with the comparators' step-control probes, the start-up run at ff, -20 C and 1.3 V stopped with "timestep too small" at 6.670 us, in regulation, 93 ns after a fall of ABOVE and after ten steps at the 1 ns ceiling, with no pause in the deck. The heavy-load run at ff, -20 C and 1.1 V stopped at 1.425 us, with the deck that paused at edges of ABOVE and again with the deck that runs to a fixed 2.7 us. ngspice named the isolbox diode of slice 0, stage 1, which is only where a failed Newton step is reported. The earlier sweep, with `chgtol=1e-16` in these decks, ran the start-up case through.

The cause was not found. Fast devices at -20 C give the sharpest edges of the kit, and some node other than the comparators' probed ones escapes the step control at the default floor there. These cases are outside the corners that CI runs and stand in `signoff/pending` under the sweeps until they are mended.
