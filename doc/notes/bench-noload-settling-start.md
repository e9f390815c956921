# Settling rounds that started off the no-load cycle

`benches/noload_state.py` settles the pump in rounds, each started from the state that the previous one wrote. Two of its first starts were not points of the no-load cycle, and each cost a round.

The first round started from the regulating state with the rail 10 mV over the set point, where ABOVE was expected to stay high. FB, which that state holds at 0.6 V, stood 1.9 mV under the rail's share 50 ns later (0.5981 V at 3.0097 V), so ABOVE fell at 0.10 us, before reset release, and the logic ran all four slices from 0.25 us until the rail stood 60 mV over its set point. The cause of the low FB was not found. In the settled cycle ABOVE falls at 2.991 V and rises about 31 mV higher.

The next round started from the end of the first, where the four slices had stopped with BASE and BOOST high. Reset clears both, so every slice's plates flipped at reset release, and the half stroke lifted the rail by 58 mV with ABOVE high throughout.

The generator now takes a state only at a set lead before a burst in which ABOVE is high and both clock phases are low, and refuses the round otherwise. The rounds that settle the charge run one burst each and carry every set node across the rest of the idle span at the rate it drifts after the burst, which cut a burst round from about 400 s to 130 s of one thread. The state that the bench uses comes from a round of whole cycles, not from a carried-over state.
