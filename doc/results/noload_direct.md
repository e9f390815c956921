# No-load supply current, estimate and direct mean

The specification limits the enabled no-load supply current to 20 uA at the typical corner, from transistors. In CI the noload bench judges that row from a 4.3 us run, which is shorter than one regulation cycle without load, so its figure is an estimate. It adds the mean supply current of the idle span to the current that the rail draws while idle, multiplied by the ratio of input to output charge in the burst before it. The direct mean below comes from one longer run of the same deck at tt, taken over whole regulation cycles from one rising edge of ABOVE to a later one.

## Runs

Both runs are schematic, with the control logic and every analog block at transistor level, at tt (1.2 V, 27 C), code 8 and no load. Both use the deck's settings (gear, reltol 1e-4, chgtol 1e-16, largest step 1 ns) and start from the same initial state, with the rail 30 mV under its set point and MID at 2 VDD - 0.1 V.

| Figure | Value | Run | Simulated | CPU, one thread |
|---|---|---|---|---|
| Estimate (noload bench, idd_ua) | 15.79 uA | `signoff sim signoff/moundpump.toml noload --corner tt` on `benches/noload.sp` | 4.3 us | 574 s |
| Direct mean, four whole cycles from 0.99 to 27.50 us | 16.16 uA | `benches/noload.sp` with its stop time at 30 us, also writing ABOVE, run once outside CI | 30 us | 3571 s |
| Direct mean, last whole cycle (21.85 to 27.50 us) | 16.61 uA | the same 30 us run | | |

The estimate computed from the first 4.3 us of the 30 us run is 15.795 uA, equal to the bench's figure.

## Regulation cycles

Each cycle at no load is one stroke of the base slice followed by an idle droop of about 3.9 mV/us, which is 0.76 uA drawn from the rail. The first rising edge of ABOVE, at 0.07 us, is the comparator settling from the initial state and starts no cycle. The last column applies the bench's estimate to the burst that ends the cycle before and to the idle span that follows it.

| Cycle | Length | Direct mean | VHV at its first and last edge | Burst charge ratio | Estimate from that burst |
|---|---|---|---|---|---|
| 0.99 to 8.75 us | 7.76 us | 15.77 uA | 3.0203 V, 3.0171 V | 2.27 | 15.82 uA |
| 8.75 to 15.65 us | 6.90 us | 16.07 uA | 3.0171 V, 3.0144 V | 2.64 | 16.12 uA |
| 15.65 to 21.85 us | 6.20 us | 16.35 uA | 3.0144 V, 3.0123 V | 2.98 | 16.40 uA |
| 21.85 to 27.50 us | 5.65 us | 16.61 uA | 3.0123 V, 3.0109 V | 3.30 | 16.66 uA |

## Difference

Within each cycle the estimate and the direct mean agree to 0.05 uA, so the method itself holds. The run has not reached a periodic state by 30 us, however. The charge that one stroke delivers falls from cycle to cycle, so each cycle is shorter than the one before and its mean current higher, and the burst charge ratio rises from 2.27 through 3. A pump of two doublers in series draws at least three times its output charge in steady operation, so a ratio under 3 shows that the rail is still fed from charge stored in the initial state. The bench reads the first burst, whose ratio is 2.40 over its window, and its figure of 15.79 uA is therefore low. It lies 0.37 uA (2.3 %) under the four-cycle direct mean and 0.82 uA (4.9 %) under the last cycle, and the settled value will be higher still. The settled value was not reached in this run, and the initial-state nodes that carry the extra charge were not written, so which of them do was not identified. Every figure here is below the specification's 20 uA.

A closer initial state with MID halfway between VIN and VHV was tried. From it the noload bench completed in one attempt at tt and gave 17.32 uA in 492 s of one thread, with its burst inside the first 0.5 us. That state was not kept (design note "Regulating start with MID and the stage nodes off their steady state"), so the bench in CI starts from the state used above.
