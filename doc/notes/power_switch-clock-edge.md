# Slow CKG edge stopped the cosimulated runs at the default charge floor

The cosimulated whole-pump decks were run at ngspice's default `chgtol` of 1e-14 C to save CPU time, and the verify read of trim sample 1 at ss (-20 C, 1.1 V, code 8) stopped with "timestep too small" at 1.302 us. ngspice named the reverse-leakage diode of an isolbox, as in every such stop. With `chgtol=1e-15` the same read stopped later, at 2.402 us. Both stops fell on a rising edge of CKG, with CKG between 0.46 and 0.58 V, where the kit cells that sense the clock switch. The comparator outputs were static at both stops, ABOVE at 0 V in every accepted step before the first and at 1.1 V before the second. In the failed step of the first stop every rhigh resistor in the pump warned that its voltage exceeded the model's vmax, so the Newton iterate had left the circuit's range as a whole.

The cause is the clock edge. The CKG driver of the power switch is an always-on HV inverter, and HV devices have little gate drive at 1.1 V and -20 C. CKG rose in 2.51 ns (10 to 90 %) at ss, which is the kit cells' largest characterised slew (2.507 ns in the slow Liberty). The clock tree input then spends about a nanosecond in its high-gain region. Its nodes are a few femtofarads, so their charge lies under the default floor of the step control, and a step of 0.2 to 1 ns can span the whole switching of the sensing gate. With `chgtol=1e-16` the step control sees those nodes and the run passes, at about twice the CPU time.

The CKG inverter is now four times wider (16 um HV PMOS, 8 um HV NMOS) and the clock nand twice, so CKG rises in 0.89 ns at ss. The wider devices stay powered while disabled, and the disabled current at ff and 85 C rose from 164.0 to 166.5 nA in the clean-clone runs. On the read that stopped, the same deck at the default floor then ran through 3.0 us in 192 s of one thread, against 461 s with `chgtol=1e-16`. A largest step of 0.5 ns also got that read through at the default floor (214 s), but it only narrows the window in which a step can span the edge, so the edge was mended instead.

The decks sim, step, heavy and disable now run at the default floor. The trim reads were run there too, and in the clean-clone run of `.ci/run` the untrimmed read of tt sample 3 (code 8, 1.2 V, 27 C) stopped 44 ns after its start. Its LOW comparator, released from the held initial state, first settled high and then regenerated back while the step stood at its 1 ns ceiling: the inverted output rose 0.12 V and then 0.54 V in two consecutive steps, and the next step failed. That is the comparator escaping the step control, as the charge of its output nodes lies under the default floor, The regulating start held FBB at 0.6 V, the reference, so LOW started on its own trip point. A start with FB and FBB at their taps' shares got that read through 1.0 us at the default floor, but over the trim bench at every corner the code-0 read of ss sample 2 then stopped at 3.30 us and the code-15 read of tt sample 3 at 5.89 us, so that start was dropped again and the trim reads keep `chgtol=1e-16`. The decks with the logic at transistor level (noload, off, ready and the transistor view of logic_views) keep `chgtol=1e-16`. With the wider CKG driver and the default floor, the ready deck with every flop forced to 1 still stopped at 0.256 us, where reset is released, and the transistor view of logic_views at 1.257 us, both at tt, so the flops' own femtofarad nodes need the small floor. The runs behind these figures were single reads made from the decks that `signoff sim signoff/moundpump.toml trim --corner ss --samples 2` had written, on the extracted doubler.
