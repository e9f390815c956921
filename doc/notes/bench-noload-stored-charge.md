# No-load bench read a start-up burst instead of a no-load cycle

The noload bench started from the regulating state of `benches/regulating.sp`, which is made for 50 uA, with the rail 30 mV under its set point. The control logic therefore left reset with ABOVE low and the boost latch clear, and the burst that the estimate read ran all four slices, which no no-load cycle does. The flying capacitors and MID also held the charge of a 50 uA state. From the start used before the operating-point start, that burst drew only 2.40 times its output charge, while two doublers in series draw at least three times, and a 30 us run showed the ratio of each later burst still rising. From the operating-point start the same window reads 4.17 and the estimate 17.09 uA (run `build/runs/probe`, extracted core, tt), but it is still a start-up burst and no run had shown what a settled no-load cycle draws.

Three changes mend it. The bench now starts from `benches/noload_state.sp`, written by `benches/noload_state.py` from a settling run without load, 0.7 us before a burst of the base slice, with ABOVE high and both clock phases low as reset leaves them. The logic then sets the boost latch before the first burst, so every burst in the run is a base-slice burst of the settled cycle. The estimate refuses a burst ratio under 3 as an unusable input (`measure.regulated_supply_current`), so a start that feeds the rail from stored charge fails the bench instead of passing it low. The bench also prints the direct mean over the whole regulation cycle that starts with the first burst, which the row now judges.
