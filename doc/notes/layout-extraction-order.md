# Extraction order moved a trim read into a stop

The clean-clone run of `.ci/run` after the fingers were joined failed one run. The code-15 read of ff sample 5 stopped at 0.466 us with "timestep too small", naming the p-well to deep n-well diode of the isolbox in slice 0, stage 1. The same sample with the same draw had completed all its reads in `signoff sim signoff/moundpump.toml trim --corner ff --samples 20` an hour earlier (code 8, 3.0063 V). Its readings in both runs agree to 10 uV where both have them, so the draw was the same.

The two extracted netlists held the same devices and the same 36 wiring capacitors, but Magic had written the capacitors in another order and with their two nets swapped. The order of the elements changes the order of the sums in the matrix, which moves each time step slightly, so the read took another path through the start of regulation. The stop therefore belongs to a path and not to the circuit at that time, as the ss stop in the design note on the regulating start did, and its cause is still not found.

`layout/extract.py` now writes the wiring capacitors with their nets in sorted order, sorted by nets and value and numbered in that order, and the joined devices and the other lines sorted as well. Three extractions in a row gave the same file. Every CI run now simulates the same netlist, so a stop or a pass on one run no longer depends on the order that Magic chose that time. With the sorted netlist, `signoff sim signoff/moundpump.toml trim --corner ff --samples 5` completed samples 1 to 4 and the verify at 1.14 V, and both reads of sample 5, whose verify was still running when this landing was made. Whether the sorted order lets every other run of CI complete was not run.
