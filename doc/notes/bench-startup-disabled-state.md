# Start-up from the disabled operating point

The start-up bench and the drawn stage bench start from the operating point of the disabled macro, with EN low while ngspice solves it. In the first version of the pump that point held the stage-1 p-well 0.30 to 0.31 V over VIN at ss, and from it the stage bench read 0.318 V of p-well forward bias and the start-up bench 0.307 V, with 0.336 V of PMOS forward bias at the first plate edge of stage 2. The start-up bench therefore kept its start from 0 V under `uic` until the fix below.

## Cause

The well pre-bias follower of every stage ran from VDD, which stays up while the macro is disabled. It was the only source of charge in the disabled pump, so each well sat near VDD - Vth, and every flying node, p-well, VIN and MID floated between that level and VSS on junction leakage. At ss and -20 C the leakage is many decades under the simulator's gmin of 1e-12 S, so gmin set the levels, and the operating point was the balanced point of the cross-coupled pairs, with A equal to B and no gate drive on the p-well selectors. The stage-2 flying nodes rested at 0.56 V, 0.05 V under their well, so the first stroke lifted one of them about 1 V over a well that its selector then had to catch up.

## Attempts that failed

| Attempt | Change | Result at ss |
|---|---|---|
| 1 | none, the stage bench with the row added | 0.318 V (0.241 V at tt, 0.214 V at ff) |
| 2 | HV NMOS of 1 um from the p-well to IN, gated by ENB, drawn in the isolbox | stage 0.189 V, but the whole pump's operating point failed at ss, also with VIN held at VSS, with the device's body at VSS, or with nodesets on a tipped state |
| 3 | the stage bench with A and B held at a tipped level during the operating point | 0.188 V, but the first time point was neither the tipped state nor the balanced one |
| 4 | VIN held at VSS by a weak NMOS gated by ENB, pre-bias still from VDD | the operating point converged, but the p-well floated 0.335 V over VIN and the stage read 0.353 V |
| 5 | HV NMOS from A to IN gated by ENB, which tips each stage while disabled | the operating point failed with nodesets, with larger iteration limits and with gmin at 1e-11, and converged only with `rshunt=1e12`, whose 1 pS to ground at every node outweighs the circuit's own leakage at ss |

## Fix

The doubler's VDD pin, which feeds only the pre-bias follower, is taken from VDDSW in the slice. The follower now charges the well once VDDSW rises at enable, some 250 ns before the reset is released and the first plate edge. A weak HV NMOS gated by ENB (0.5 by 20 um, about 1 uA) holds VIN at VSS while disabled, since the input switch's off current is otherwise the one charge source left and lifted VIN to 0.23 V at ff and 85 C. The disabled pump then holds no charge, and every node of it solves to within 4.3 mV of VSS at ff and 85 C, and within 25 uV at tt, at the default gmin and at 1e-15 alike, with the same supply current. The levels are in the results on the start-up from the disabled state.

From that point the stage reads 0.188 V of p-well forward bias at ss, and the start-up bench 0.149 V of PMOS and 0.183 V of p-well forward bias at ss (runs stage_sw and sim_sw_ss of `signoff sim`, extracted doubler and schematic blocks, before the plate hold below). The disabled supply current at 85 C fell from 166 to 80 nA at ff, since the followers no longer hold the wells up against leakage. The plates still floated on leakage, which the sweep over temperature showed at ss and 85 C, and each is now held at VSS as well (design note on plates lifted by leakage), which brought the current at ff back to 117 nA. VIN's pull-down is weak so that it leaves the discharge after disable to VHV's own switch. With it alone, before the plate hold, the disable bench's figures at ss did not move, and in the clean-clone run VIN still stood at 0.96, 0.90 and 0.86 V when VHV reached 0.1 V at tt, ss and ff.
