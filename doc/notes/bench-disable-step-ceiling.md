# The disable bench keeps the 1 ns step ceiling

The disable bench spends most of its simulated time with the pump disabled, where nothing switches but the bench clock at the CLK pin and the always-on clock gate. A largest step of 10 ns instead of the 1 ns of the other whole-pump decks was tried on it to let the disabled spans integrate in longer steps. At tt the deck stopped with "timestep too small" at 0.538 us, in the regulation before the first disable, while the base slice was stroking. In its last accepted points the step had grown to 2 to 3 ns inside a stroke, and ngspice named the isolbox diode of slice 0, stage 1, which is where a failed Newton step is reported, not its cause.

A ceiling cannot be changed inside one transient in ngspice, so the deck keeps 1 ns for the whole run. It saves its time instead by ending the transient as soon as VHV falls under 0.1 V (`stop when`), so that each corner runs only as long as its own discharge takes.
