# Whole-pump runs at ff stop after a comparator edge

In `make corners` on the decks at the default charge floor, with probes on each comparator's output and decision node, the start-up run at ff, -20 C and 1.3 V stopped with "timestep too small" at 6.670 us, and the heavy-load run at ff, -20 C and 1.1 V at 1.425 us. Once the start-up bench started from the disabled operating point, its run at ff, 85 C and 1.3 V stopped at 10.684 us, and the same deck at ff and -20 C at 2.421 us.

## Cause

In the last two stops ABOVE rose from 0 V to 0.68 and 0.70 V within one step of 0.53 and 0.34 ns, just past the threshold of the kit buffer that senses it for the logic, and ngspice then cut the next step from there by factors of eight down to 1.25e-21 s without a converged point. It named the isolbox diode of slice 0, stage 1, in both, which is only where a failed Newton step is reported. The step control of the default floor sees neither the comparator's inner inverter nodes (sharp and outbar, 0.5 fF of wire each) and its hysteresis steering node, nor the sense buffer's output, whose edge the bridge turns into an input event of the co-simulation. d_cosim cannot abandon a step once it has taken its inputs, so a step that holds that edge is hard to take back. The failing Newton step itself was not traced further, so the cause is not proven.

## Fix

`benches/probes.sp` now also copies sharp, outbar and the steering node of both comparators onto probe capacitors, and the co-simulated view of the logic (`cells/control_cosim.sp`) copies the outputs of its ABOVE and LOW sense buffers onto probes of its own. No probe draws current from the circuit.

| Run, ff | Probes | Result |
|---|---|---|
| start-up, 85 C | output and decision node | stopped at 10.684 us |
| start-up, 85 C | and the inner nodes | ran through, 434 s |
| start-up, 85 C | output and decision node, and the sense buffers | ran through, 407 s |
| start-up, 85 C | output and decision node, `chgtol=1e-16` | ran through, 870 s |
| start-up, -20 C | and the inner nodes | stopped at 2.421 us |
| start-up, -20 C | and the inner nodes and the sense buffers | ran through, 422 s |
| heavy load, -20 C, 1.1 V | and the inner nodes | ran through, 148 s |

Each run is one thread of `signoff sim signoff/moundpump.toml` on the extracted doubler, or its deck rerun with the probes changed, with other simulations on the machine. Up to the first stop the step sequence did not change with the added probes, so they mend the stops by what the step control sees after the edge, and any other deck may still stop on an edge that no probe covers.
