# The disable bench hands its discharge to a second deck

The disable bench spends most of its simulated time with the pump disabled, where nothing switches but the bench clock at the CLK pin and the always-on clock gate. A largest step of 10 ns instead of the 1 ns of the other whole-pump decks was tried on the whole deck to let the disabled spans integrate in longer steps. At tt the deck stopped with "timestep too small" at 0.538 us, in the regulation before the first disable, while the base slice was stroking. In its last accepted points the step had grown to 2 to 3 ns inside a stroke, and ngspice named the isolbox diode of slice 0, stage 1, which is where a failed Newton step is reported, not its cause.

A ceiling cannot be changed inside one transient in ngspice, so the bench now runs two decks. `benches/disable.sp` keeps the 1 ns ceiling and ends at 2.6 us, 0.2 us after the second disable, once the last strokes have settled (by 2.45 us at ss). Its control block writes every node of the circuit with `wrnodev`, and `benches/disable_discharge.sp` starts from those nodes with EN and the load off and runs at a 10 ns ceiling until VHV falls under 0.1 V. The operating point of the second deck holds every node and reproduced each written voltage exactly. The control logic is reset in both decks at the handoff, since RSTB falls with ENB, so the Icarus run that starts afresh holds the same state. 2.6 us falls at the start of a rising edge of the bench clock, whose pulse the second deck starts at its own time zero. `benches/pump_run.py` joins the two waveforms on the first deck's last time point.

In `signoff sim signoff/moundpump.toml disable --corner ss` on the schematic blocks and the extracted doubler, the joined run printed every figure as the single 1 ns run did, to all printed digits (time to empty 13.805 us), and after 2.6 us no forward-bias pair differed from the single run by more than 0.44 mV, which was VDDSW against VDD while VDDSW collapsed. The discharge took 41 time points a 100 ns, set by the clock edges, against 123 at the 1 ns ceiling, and the bench took 154 s of CPU against 253 s.
