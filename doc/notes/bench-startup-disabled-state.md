# Start-up from the disabled operating point

The whole-pump start-up bench runs `tran ... uic` from every node at 0 V, which is a macro that has just been powered. A version of it that solves the operating point with EN low and enables at 1 us, as the drawn stage bench already did, with its forward-bias windows counted from the first time point, was run at every corner. From that start the stage-1 p-well stands 0.30 to 0.31 V over VIN before anything moves, at ss, in both benches. The stage bench peaks at 0.318 V as the VIN switch closes (its gate pulls VIN down 9 mV through the overlap capacitance), and the whole pump at 0.307 V. At the first plate edge from the same start, the stage-2 flying node also leads its n-well by 0.336 V at ss, against 0.146 V from 0 V. The runs and figures are in the results "Start-up from the disabled state".

## Cause

The operating point that ngspice finds is the balanced point of the cross-coupled pairs, with A equal to B in every stage. There the p-well selectors have no gate drive, so each p-well floats between its n-well and its n+ nodes on junction leakage and the simulator's gmin. At ss and -20 C the isolbox's own reverse leakage is many decades under the 1e-12 S of gmin on each of its six diodes, so the level at that point is set by gmin. The same holds for the flying nodes of stage 2, which rest at 0.56 V, only 0.05 V under the pre-bias of their well, so the first stroke lifts one of them about 1 V over a well that the selector must then catch up.

The balanced point is unstable. Released from it with EN and the clock held low, the stage bench's stage 1 tips within about 0.1 s of simulated time, at the default gmin and at 1e-15 alike, and so does stage 1 of every slice of the whole pump at 1e-15. One node rises to MID and WELL, the other falls to VIN, and the selector takes the p-well to the low node, so the p-well's forward bias falls to about 0 V. Started from such a relaxed state, with every node held to it during the operating point, the same stage deck reads 0.183 V of p-well forward bias and 0.111 V of PMOS forward bias at ss. ngspice could not solve the operating point directly at gmin 1e-15 (dynamic and true gmin stepping and source stepping all failed, also with the default point as nodeset and a lower pivot tolerance), so the low-gmin state was reached by that relaxation.

## Attempts

| Attempt | Change | Result at ss |
|---|---|---|
| 1 | none, the stage bench as landed with the row added | 0.318 V (0.241 V at tt, 0.214 V at ff), misses |
| 2 | HV NMOS of 1 um from the p-well to IN, gated by ENB, in the isolbox (isolbox 18 by 14 um), drawn, DRC-clean and matched by the kit's KLayout LVS | stage 0.189 V (0.179 and 0.218 V at tt and ff), but the operating point at ss converged only through ngspice's transient fallback, and the whole pump's operating point at ss failed outright, so the run stopped at its first time point |
| 3 | the stage bench with A and B held at 0.6 and 0.05 V (and the other way round) while the operating point is solved, standing for a tipped stage | 0.188 and 0.188 V, but the first time point held A and B at 0.39 V each with the p-well 0.087 V over VIN, so the start was neither the tipped state nor the balanced one, and it was not kept |

The tie of attempt 2 ends at IN and not at VSS, because a p-well held at VSS opened a path from the well pre-bias through the selectors and drew 6 uA disabled at ff (note "P-well discharge to VSS while IN is low"). With the tie, the disabled supply current at ff and 85 C read 152.6 nA on the schematic. The tie was taken out again, since a bench whose operating point does not converge starts from ngspice's 2 ns transient fallback and not from the disabled state, and a whole-pump run that stops fails its bench.

## Open

No attempt mends the failure. The stage row stands in `signoff/pending`, and the whole-pump start-up bench keeps its start from 0 V, under which fwd_startup and fwd_n_startup are met, while its start from the disabled state stands there as an open item with its figures. Every node that defines the start (VIN, MID, A, B, the wells and the p-wells) floats while disabled and rests on leakage ratios of femtoamperes, so a fix must give the stage a defined disabled state that the solver can find, and it must not raise the disabled current at ff. Two directions remain open: a bench start from a latched stage, which the relaxed run above shows once at ss for the stage alone, and VIN held at VSS while disabled, which bounds the levels of every node behind it at the cost of the input switch's off current.
