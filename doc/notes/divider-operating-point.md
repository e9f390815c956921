# Divider bench operating point

The divider bench solved one operating point for each code, and at ss it stopped with "timestep too small" at node vddsw. The string and trees alone converged, and so did the comparators alone. Together, gmin and source stepping pass through states where VDDSW is low, the switch trees are off and FB floats on the comparator gates, and the gain of both comparators took the iteration to NaN. The bench now runs one transient from initial values without an operating point and steps the trim pins through the codes, holding each for 5 us because the string settles with about 1 us.
