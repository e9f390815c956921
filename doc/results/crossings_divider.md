# Divider bench at the crossings of the corners

The divider bench (`benches/divider.sp`, the divider with both comparators as its load) was run once outside CI at the crossings that the specification's ranges allow beside its three corners. Every figure comes from the schematic. The circuit is the divider with its own capacitive dividers on tap 7, FB and FBB (design note "Divider tap delay behind the switch trees").

| Case | MOS | VDD | Temperature | rhigh | MIM | divider_delay_ns (20 at most) | divider_bow_mv (5 at most) | Status |
|---|---|---|---|---|---|---|---|---|
| slow and cold at high supply | ss | 1.3 V | -20 C | wcs | bcs | 4.29 | 1.34 | met |
| fast and hot at low supply | ff | 1.1 V | 85 C | bcs | wcs | 3.92 | 1.74 | met |
| slow MOS, passives fast | ss | 1.1 V | -20 C | bcs | wcs | 3.81 | 1.55 | met |
| fast MOS, passives slow | ff | 1.3 V | 85 C | wcs | bcs | 4.28 | 3.69 | met |

## Commands

| Case | Command |
|---|---|
| slow and cold at high supply | `signoff sim signoff/moundpump.toml divider --corner ss --at vdd=1.3` |
| fast and hot at low supply | `signoff sim signoff/moundpump.toml divider --corner ff --at vdd=1.1` |
| slow MOS, passives fast | `ngspice -b run.sp` on the deck that `signoff sim signoff/moundpump.toml divider --corner ss` writes, with its cornerRES and cornerCAP libraries changed to res_bcs and cap_wcs |
| fast MOS, passives slow | `ngspice -b run.sp` on the deck that `signoff sim signoff/moundpump.toml divider --corner ff` writes, with its cornerRES and cornerCAP libraries changed to res_wcs and cap_bcs |

signoff sets the supply, the temperature and the deck's parameters of a corner (`--at`), but not its resistor or capacitor library apart from its process, so the last two cases ran as edited copies of the written deck with the same cells and kit libraries otherwise.

## Bow at fast MOS with slow passives

The largest bow, 3.69 mV, is at ff MOS, 1.3 V, 85 C with res wcs and cap bcs. The earlier divider, with its capacitive divider at tap 7 alone, gave 3.16 mV in the same deck. With every code held 20 us instead of 5 us, the present divider gives 3.11 mV, so about 0.6 mV of the 3.69 mV is the string still settling from the last code change when the bench reads it, and the trim line itself is unchanged.
