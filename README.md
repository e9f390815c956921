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

@RESULTS@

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
