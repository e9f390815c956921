# moundpump

moundpump is a regulated 3.0 V charge-pump hard macro for IHP SG13G2. It runs from the 1.2 V core rail (1.1 to 1.3 V, -20 to 85 C) and supplies 0 to 100 uA into the compliance rail of a neurostimulator's current sources, with 200 pF of rail capacitance outside the macro. Four slices of two cross-coupled voltage doublers each lift VDD towards 3 x VDD, and two continuous-time comparators hold the divided output to a 0.6 V reference by gating a 10 MHz clock. Dynamic bulk selection keeps every well junction of the doublers reverse-biased while the output lags the internal nodes at start-up. A 4-bit trim tap on the divider, set once at production test, takes the mean output to within 2.5 % of 3.00 V.

The circuits are hand-written SPICE on the kit's devices, the control logic is SystemVerilog synthesised to the kit's standard cells, and everything around them is Python with numpy and scipy.

## Block diagram

```
          always-on (VDD): EN buffer, CLK gate, READY gate, reset of the switched rail
VDD ──[power_switch]──┬── VIN    stage-1 inputs of the four slices
                      ├── VDDSW  control, clock generators, driver chains, divider gates, comparators
                      └── RSTB, ENB, VHV discharge while disabled
CLK ──[gate]── CKG ──> control: enable synchroniser, BASE and BOOST clock gates, boost latch, READY
                          │ BASE                  │ BOOST
                       clockgen                clockgen          PH1, PH2 non-overlapping
                          │                       │
                       slice 0               slices 1 to 3       each slice: four plate drivers,
                          └───────────┬───────────┘              doubler VIN to MID, doubler MID to VHV
                                     VHV ──┬── 200 pF and load (outside)
                                           │
         T3..T0 ──> divider (rhigh string, graded taps, two TG trees) ── FB (code k), FBB (code k - 2)
                                           │
   VREF ──> comparator (FB) ──> ABOVE      comparator (FBB) ──> LOW ──> control
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.1 to 1.3 V | core rail |
| VSS | ground | 0 V | ground and substrate |
| CLK | input | VDD logic | 10 MHz pump clock, free-running |
| EN | input | VDD logic | enable, active high, asynchronous |
| T3..T0 | input | VDD logic | static trim code, 0 gives the lowest VHV, 20 mV a step |
| VREF | input | 0.6 V | reference from the SoC, gate load only |
| VHV | output | 3.0 V | regulated output, 0 to 100 uA, 200 pF outside |
| READY | output | VDD logic | high from the first time VHV reaches its set point after EN rises, until EN falls |

While EN is low the macro draws leakage only. CLK stops at one always-on gate, VIN and VDDSW are opened, and VHV is discharged through a resistor-limited HV switch. RSTB holds the control logic in reset until VDDSW is back within reach of VDD, so READY cannot wake up high.

## Results

This is the first cut: every block is transistors on the kit, and the whole pump runs in ngspice with the synthesised control logic at transistor level. All figures come from schematic simulation (no block is drawn yet). The whole-pump figures come from the CI run of `make test` on this landing (`signoff run signoff/moundpump.toml`, 8 cores), whose full table is `doc/results/signoff_first_cut.md`; the block figures come from the same run unless a row names another.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Mean VHV at 50 uA, code 8 (main_tt, main_corners) | 2.925 to 3.075 V | no figure | no figure | 2.996 V | ff measured on the third attempt, tt and ss runs stopped |
| Ripple, efficiency and settling of that ff run | 150 mV, 45 %, 20 us | | | 45 mV, 50.5 %, 2.5 us | one run, not the trimmed rows |
| PMOS forward bias at start-up (fwd_startup) | 0.3 V | no figure | no figure | 0.19 V | open |
| Trimmed mean VHV, one sample each (vhv_trimmed) | 2.925 to 3.075 V | 3.007 V, code 9 | 3.006 V, code 8 | no figure | 2 of 15 samples completed, open |
| No-load supply current (idd_noload) | 20 uA | 15.9 uA | | | met |
| Disabled supply current at 85 C (idd_off) | 200 nA | 34.9 nA | 8.6 nA | 163 nA | met |
| Dead time of the phases | 1 to 3 ns | 1.92 ns | 2.22 ns | 1.83 ns | met |
| Plate crossing level | 40 to 60 % of VDD | 52 % | 49 % | 52 % | met |
| Shoot-through charge a stroke | 0.5 pC | 0.18 pC | 0.16 pC | 0.21 pC | met |
| Comparator delay at 5 mV overdrive | 40 ns | 28 ns | 36 ns | 23 ns | met |
| Comparator hysteresis | 2 to 4 mV | 2.70 mV | 2.21 mV | 3.30 mV | met |
| Trim line deviation over 16 codes | 5 mV | 0.16 mV | 0.78 mV | 2.56 mV | met |
| Divider tap delay | 20 ns | 6.3 ns | 46.9 ns | 4.6 ns | missed at ss, open |
| RSTB release after VDDSW is up | above 0 | 222 ns | 466 ns | 138 ns | met |
| VIN switch drop at 150 uA | 20 mV | 2.6 mV | 3.7 mV | 2.2 mV | met |

At ss the completed sample chose code 8, so its untrimmed read and its verify are the same run condition.

The whole-pump transient stops now and then with "timestep too small" a nanosecond or two after a clock edge, most often while the pump starts up, and a run whose three attempts all stop gives no figure. The design note "Whole-pump runs stop at a clock edge" records what was tried. Until that is mended, the start-up rows (main_tt, main_corners, t_settle, fwd_startup) have no figure at tt and ss, and every row that misses or has no figure stands in `signoff/pending`.

A whole-pump run of 2.2 us at tt that completed took 462 s of one thread, about 210 s a microsecond, so the 9 us start-up run would take about 32 minutes, against the plan's budget of 3 minutes for 30 us. The CI run of `make test` took 43.5 minutes of wall time and 163 minutes of CPU on 8 cores, with each whole-pump run bounded by its bench's time-out.

## Use

Two commands set up and run everything on a fresh machine with the tools below:

```
make sim CORNER=tt     # whole pump: enable, start-up into 200 pF with 50 uA, regulation
make test              # pytest, then signoff run on each configuration in signoff/
```

| Target | What it does |
|---|---|
| `make rtl` | synthesises `rtl/control.sv` with Yosys to the kit's standard cells and writes the SPICE netlist that the benches include |
| `make sim CORNER=X` | the whole-pump start-up bench at corner tt, ss or ff |
| `make corners` | start-up and heavy-load benches at each corner with VDD at 1.1 and 1.3 V and at -20 and 85 C, results in `doc/results/` |
| `make mc SEEDS=N` | start-up bench with N mismatch samples at tt, results in `doc/results/` |
| `make trim SEEDS=N` | production trim of N mismatch samples at each corner, results in `doc/results/` |
| `make trim-read VOUT="2.912 3.208" CODES="0 15"` | the trim routine on tester readings, prints the code |
| `make gmid` | gm/ID tables of the kit's LV and HV devices into `doc/gmid/` |
| `make layout`, `make model`, `make datasheet` | not built yet, listed in `signoff/pending` |

The tools are ngspice 45, Yosys with read_slang, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with numpy, scipy, matplotlib and pytest, and `signoff`. `.ci/run` installs the Python packages and fails clearly where a tool is missing.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it installed. `make test` runs `signoff run` on every configuration in `signoff/`. Only its last line, SIGNOFF PASS, is signed off. Every row, block and fault of the specification that is not met or not built yet stands in `signoff/pending` with its reason, and CI prints that list. `signoff/moundpump.limits.toml` is an equal copy of the locked limits.

## Design documents

| Document | Content |
|---|---|
| `doc/design_review.rst` | the design review's findings, their fixes, and the run that covers each |
| `doc/notes/` | one short note for each design failure met, with its cause and fix |
| `doc/gmid/` | gm/ID tables generated by `make gmid` |
