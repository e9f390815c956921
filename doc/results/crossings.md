# Block benches at the crossings of the ranges

Each block's shortest bench was run once, outside CI, at the four crossings that the specification's supply and temperature ranges allow beyond the three sign-off corners. Two cases put the supply against the MOS corner, slow and cold at 1.3 V and fast and hot at 1.1 V, with the passives on the MOS corner's side. Two put the passives against the MOS corner at its own supply and temperature. All figures are schematic. The divider's runs are in the crossings table of the divider results, which were made on the divider with its capacitive dividers on FB and FBB.

| Case | MOS | VDD | Temperature | Resistors | MIM |
|---|---|---|---|---|---|
| ss_cold_1v3 | ss | 1.3 V | -20 C | wcs | bcs |
| ff_hot_1v1 | ff | 1.1 V | 85 C | bcs | wcs |
| ss_fast_passives | ss | 1.1 V | -20 C | bcs | wcs |
| ff_slow_passives | ff | 1.3 V | 85 C | wcs | bcs |

The runs were made by `signoff sim` on a configuration outside the project that includes `signoff/moundpump.toml` and adds these four corners, on the benches driver, comparator, power_switch and slice of the landing before the divider and p-well changes.

## Results

| Row or figure | Limit | ss_cold_1v3 | ff_hot_1v1 | ss_fast_passives | ff_slow_passives | Status |
|---|---|---|---|---|---|---|
| driver_dead_time | 1 to 3 ns | 1.68 ns | 2.21 ns | 2.22 ns | 1.83 ns | met |
| driver_crossing_low | 40 % | 45.7 % | 53.4 % | 49.7 % | 51.7 % | met |
| driver_crossing_high | 60 % | 45.7 % | 53.4 % | 49.7 % | 51.7 % | met |
| driver_shoot_through | 0.5 pC | 0.188 pC | 0.182 pC | 0.168 pC | 0.204 pC | met |
| comparator_delay | 40 ns | 32.0 ns | 24.3 ns | 25.6 ns | 30.8 ns | met |
| comparator_hysteresis_low, _high | 2 to 4 mV | 2.41 mV | 3.08 mV | 2.32 mV | 3.14 mV | met |
| Comparator offset, no row | | -0.47 mV | -0.77 mV | -0.41 mV | -0.79 mV | |
| reset_after_switched_rail | 0 ns | 318 ns | 151 ns | 317 ns | 212 ns | met |
| input_switch_drop | 20 mV | | | 3.70 mV, largest of the four | | met |
| Disabled current of the power switch, no row | | 1.0 nA | 14.2 nA | 1.0 nA | 14.2 nA | |
| One slice into 3.0 V, no row | | 106.8 uA | 35.0 uA | 36.8 uA | 110.0 uA | |
| Slice PMOS forward bias, no row | 0.3 V | 0.265 V | 0.179 V | 0.295 V | 0.210 V | under 0.3 V |
| Slice n+ forward bias, no row | 0.3 V | 0.352 V | 0.245 V | 0.343 V | 0.284 V | over 0.3 V at ss, listed with forward_bias_n |

Every block row holds at every crossing. The slice bench starts from rest with its own supplies, so its forward-bias figures include the first nanoseconds, while the supplies charge. At 1.1 V one slice delivers 35 to 37 uA into 3.0 V, so at that supply 50 uA always needs the boost slices, and at 1.3 V one slice delivers more than twice the load.
