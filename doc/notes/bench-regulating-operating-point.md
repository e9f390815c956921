# Regulating start from an operating point

Two trim reads at ss stopped with "timestep too small". The code-15 read of one sample stopped at its first time point (2 ps), naming the rail of a stage-1 plate driver in slice 3. Under `uic` every node that the initial state left unset started at 0 V, among them the rail behind each driver's supply switch. Under a plate that starts high, the drain junction of the driver's output PMOS, whose n-well is that rail, therefore started 1.2 V forward, and sixteen such rails charged at once through their 320 um switches in the first step. With the inner nodes of the drivers set to their levels, the same deck ran on, and so did the code-0, 8 and 15 reads of five ff samples and one ss sample over their first 20 ns. The earlier stops at 2 ps (the closer start at ff, the p-well hold capacitor at tt) were first steps from such a state too, but they were not rerun.

Setting more nodes under `uic` brought a second error into view. FB and FBB are capacitive nodes, and the input pair of each comparator holds about 0.5 pF of gate capacitance, so whatever the first step does to the comparator's inner nodes stays on FB for about a microsecond. The state as landed happened to leave FB within 10 mV after 50 ns. The same state with the driver rails added left it 54 mV high at tt, and ABOVE stayed high for 0.85 us while the rail sagged 200 mV under its set point at code 0. Setting the comparators' inner nodes as well still left FB 28 to 40 mV off at tt and ff.

The benches that start in regulation (trim, step, heavy, noload) therefore run `tran` without `uic`. ngspice solves the operating point with the set nodes held and releases them at the first time point, so the comparators, the decoders, the cell inputs and the inner nodes of the p-well hold capacitors start consistent with their neighbours. The reset delay capacitor is held at 0 V, because at its operating point RSTB is already released and the control logic in Icarus then never sees a reset and holds BASE low. The comparator bias is left to the operating point, since its old 0.42 V value pulled FB 100 mV high as it relaxed. The divider and driver nodes stay set, because without them the operating point of the step deck needed source stepping and that of the no-load deck fell back to ngspice's transient operating point. From this start at tt and code 0, the logic leaves reset at 0.25 us, runs all four slices until ABOVE rises at 0.53 us, and FB follows the rail within 2 mV from the first time point.

Dynamic gmin stepping found the operating point in 10 to 40 s of one thread for every deck tried at the read's 1.2 V and 27 C and at tt and ff. At the ss verify conditions (1.1 V, -20 C) it fails: of five samples, three converged that way, one needed source stepping and one fell back to the transient operating point. That fallback still held the set nodes (VHV started at 3.000 V), and over the 1.5 us that the bench then ran, ABOVE rose at 1.06 us as in the other samples (1.02 to 1.05 us), so a deck only fails its bench where ngspice reports that the transient operating point failed too. The fallback costs up to 400 s of one thread.

The first regulation cycle after reset still holds the start-up overshoot (17 mV over the next one at code 0 and 7 mV at code 15, tt), so a trim read counts whole cycles from the second rising edge of ABOVE and ends once they span 0.6 us.

The stop at 3.80 us in the other ss sample is another matter. Its deck stopped at exactly 3.80144 us each time the read was rerun with the same pauses (`stop when`, `resume`) as in CI, also with `itl4=50`, but ran to 5.5 us when it paused only once, at 3.795 us, and with `gmin=1e-11` or `rshunt=1e10` it ran past 4.0 us. A pause or a small change of the circuit moves every step that follows, so the stop belongs to the path of one run and not to the circuit at that time. Its cause is not found.

The runs in this note are single trim reads of the whole pump on the extracted doubler, made outside CI from the decks that `signoff run` wrote for the trim samples of the previous landing's CI run (tt sample 1, ss samples 1, 3 and 4, ff samples 1 to 5), and the operating-point checks of the step, heavy and noload decks built from the same headers. The ss figures of five samples come from `signoff sim signoff/moundpump.toml trim --corner ss --samples 5` on this landing's benches.
