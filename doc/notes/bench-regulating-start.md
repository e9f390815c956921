# Regulating start lost the rail's charge

The first benches that start in regulation set only VHV, MID and the doubler nodes with `.ic` and ran `tran ... uic`. Within 20 ns MID fell from 2.3 V to 0.2 V and VHV from 3.0 V to 2.3 V. Each cap_cmim has an internal node behind its 55 mOhm series resistor, and under `uic` that node starts at 0 V, so every flying capacitor began with the wrong charge and shared it with the rail in the first stroke. A run with VHV alone precharged showed the same loss, because the empty flying capacitors of stage 2 took charge from the rail through the transfer switches.

The fix is `benches/initial_state.py`, which writes `benches/regulating.sp` with every node that holds charge for longer than a few nanoseconds: plates, doubler nodes and wells, the internal node of each flying capacitor and divider capacitor, and each divider tap at its share of the rail. A run without `uic` was tried first and its operating point did not converge.
