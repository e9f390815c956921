# Whole-pump runs stalled at the isolbox with a loose tolerance

With `reltol` at 1e-3 or 3e-4, with gear or trapezoidal integration, the whole-pump transient stopped with "timestep too small" blamed on the kit's isolbox diode `dinner` of slice 0, a few nanoseconds after the control logic left reset. The nodes around that diode were static at the time. The same deck with the isolbox removed from a test copy ran through, so the kit's isolbox diode model is what stalls the step control under a large disturbance elsewhere.

The benches therefore run gear with `reltol=1e-4`, as the kit's own notes suggest. The looser tolerance would have saved only about a quarter of the CPU time, since the cost is set by the number of devices evaluated at every clock edge.
