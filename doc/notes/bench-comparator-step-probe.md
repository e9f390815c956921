# A comparator decision escaped the step control at the default charge floor

At ngspice's default `chgtol` of 1e-14 C, the untrimmed trim read of tt sample 3 stopped 44 ns after its start with "Timestep too small", and the verify read of ss sample 1 stopped at 1.30 us. In the failing read the inverted output of the LOW comparator rose from 0.3 mV to 0.67 V in four accepted steps of 1 ns, the largest step, and the next step never converged. ngspice named an isolbox diode of slice 0, which is only the last device that reported.

The step control compares each capacitor state's truncation error with reltol times the larger of its charge and `chgtol`. A node of the comparator's decision loop holds a femtofarad or two, far less charge than the floor, so its error never limits the step, and the step stays at 1 ns through a regeneration that takes a few nanoseconds. `chgtol=1e-16` puts every such node under the step control, the comparators' and also every kit cell's and clock generator's, and so doubles the time points of a whole-pump run.

The decks at the default floor (trim, sim, step, heavy and disable) and the ready and no-load decks now include `benches/probes.sp`. A behavioural source copies the output and the decision node of each comparator, 1 V up, onto a 1 pF capacitor. The source draws nothing from the circuit, and the capacitor's charge is well over the floor, so the step shrinks while a comparator decides and nowhere else. The failing read of tt sample 3 then ran through, the whole sample and ss sample 1 completed all their reads, and a 1.55 us read of tt sample 1 took 3156 accepted points with the probes against 3158 without them.

With the probes the ready deck, whose logic is at transistor level and keeps `chgtol=1e-16` for its flops, also ran at reltol 1e-3 in place of 1e-4. Its figure moved by 0.002 mV, at 0.45 of the CPU.

The probes do not cover every stop at the default floor. At ff and -20 C a start-up run and a heavy-load run still stopped (design note on the stops at ff and -20 C).
