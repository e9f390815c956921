# Regulating start of the divider and p-well capacitors

The benches that start in regulation set the inner node behind the series resistance of every cap_cmim, because a capacitor whose plates start inconsistent shares its charge in the first step. The capacitive dividers added on FB and FBB were at first missing from `benches/initial_state.py`. Their inner nodes started at 0 V while VHV started at 3.0 V, so the first time point put about 0.6 V of extra charge on FB, and the trees took microseconds to bleed it off. At tt with VDD at 1.1 V and 100 uA, ABOVE stayed high while the rail fell to 2.72 V, and the heavy bench read 2.807 V against 2.983 V before the dividers were added. With the four inner nodes set (the top plates at the rail, the bottom plates at 0.6 V) the same run reads 2.982 V.

The p-well hold capacitor of each doubler was treated alike, with its inner node at the p-well's level. The step deck then stopped with "timestep too small" at 2 ps at tt, naming the node VDD, while the same deck with that node at 0.3 V or left unset ran. The cause was not found. The inner node is left unset, so each p-well starts near VSS and the selector lifts it to the lower node of its stage within nanoseconds, inside the first microsecond that every such bench leaves out of its figures.
