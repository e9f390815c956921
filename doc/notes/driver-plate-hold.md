# Plates lifted by leakage while disabled

Once the start-up bench started from the disabled operating point, its run at ss, 85 C and 1.1 V read 0.418 V of p-well forward bias, against 0.219 V from the earlier start at 0 V. At 1.045 us, 45 ns after enable, stage 1 of a boost slice had node A at -0.40 V under a p-well at 0.02 V.

## Cause

Each driver's last-stage PMOS runs from its supply switch, which is off while disabled but leaks from VDD. The PMOS's gate sits at VSS with VDDSW, so it passes that leakage to the plate, and with the pull-down's gate also at VSS nothing holds the plate. At ss and 85 C every plate rested at 0.41 V, with its flying node at VSS, so the capacitor held 0.41 V. At enable the drivers take one plate of each stage to VSS, and its flying node went 0.40 V under VSS before the refill NMOS or the p-well selector had gate drive. The earlier start from 0 V under `uic` did not show it, because its nodes drifted up with the plates during the microsecond before enable.

## Fix

A minimum-width LV NMOS of 2 um length, gated by ENB, holds each plate at VSS while disabled. It is off while the pump runs and takes about 2.6 us to discharge a plate. With it the same run reads 0.219 V of p-well and 0.126 V of PMOS forward bias (run hold_sim_ss85, `signoff sim signoff/moundpump.toml sim --corner ss --at temp=85`). Every run in this note is one thread on the extracted doubler and the schematic blocks, except the driver bench, which is schematic alone. The disable bench at ss reads 0.115 V of PMOS and 0.117 V of p-well forward bias while disabled, against 0.075 and 0.072 V before, and the disabled supply current at 85 C reads 30.5, 8.7 and 116.9 nA at tt, ss and ff, against 23.7, 7.3 and 80.3 nA, because the supply switches now leak across their full drain voltage. Every row of the driver bench is still met at tt, ss and ff (run hold_driver, 1.83 to 2.22 ns of dead time).

A weaker hold, of 20 um length, raised the disable bench's p-well figure to 0.323 V while disabled and 0.310 V at re-enable at tt (run hold20_disable), over the 0.3 V of their rows, so the hold keeps its 2 um length.
