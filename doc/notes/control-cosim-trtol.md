# Cosimulated logic doubled the time points of the pump

With the control logic in Icarus through d_cosim, a whole-pump run took about twice as many time points as the same deck with the logic at transistor level, and the step in the few nanoseconds after each clock edge, where only the clock generators, drivers and doublers switch, was about half as long. The cause is in ngspice itself: once a deck holds any XSPICE device, ngspice cuts the truncation error tolerance `trtol` from 7 to 1 for the whole circuit and prints "Reducing trtol to 1 for xspice 'A' devices", so every analog node was held to a seven times tighter error test. The bridges and d_cosim were not the cause: their breakpoints fall in the first nanosecond after each edge, and in the logic-views bench at tt that nanosecond took 1846 time points with the bridges against 1839 with the transistor-level flops.

The cosimulation view `cells/control_cosim.sp` now sets the control variable `xtrtol` to 7, which restores the transistor-level setting (the log then reads "Override trtol to 7"). On the 100 uA regulation deck at tt this took the run from 27829 to 15315 time points and its CPU time to 0.61 of what it was, and moved the mean of VHV by 0.06 mV and the ripple by 0.01 mV.
