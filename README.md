# moundpump

moundpump is a regulated 3.0 V charge-pump hard macro for IHP SG13G2. It runs from the 1.2 V core rail (1.1 to 1.3 V, -20 to 85 C) and supplies 0 to 100 uA into the compliance rail of a neurostimulator's current sources, with 200 pF of rail capacitance outside the macro. Four slices of two cross-coupled voltage doublers each lift VDD towards 3 x VDD, and two continuous-time comparators hold the divided output to a 0.6 V reference by gating a 10 MHz clock. Dynamic bulk selection keeps every well junction of the doublers reverse-biased while the output lags the internal nodes at start-up. A 4-bit trim tap on the divider, set once at production test, takes the mean output to within 2.5 % of 3.00 V.

The circuits are hand-written SPICE on the kit's devices, the control logic is SystemVerilog synthesised to the kit's standard cells, and everything around them is Python with numpy and scipy. The doubler, the core that the pump repeats eight times, is drawn by `layout/doubler.py`, and every whole-pump bench simulates its extracted netlist.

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
| EN | input | VDD logic | enable, active high, asynchronous, held low until VDD is within its range |
| T3..T0 | input | VDD logic | static trim code, 0 gives the lowest VHV, 20 mV a step |
| VREF | input | 0.6 V | reference from the SoC, gate load only |
| VHV | output | 3.0 V | regulated output, 0 to 100 uA, 200 pF outside |
| READY | output | VDD logic | rises at the first trip of the regulation comparator after EN rises, and stays high until EN falls |

READY does not wait for the set point. After a start-up the first trip of ABOVE can come while VHV is still a few percent under its set point, because the capacitors that speed up the divider's taps give FB a share of VHV a little above the string's while the rail rises, and that lead decays with the string over a few microseconds. The 1 us mean of VHV is within 2 % of its final value once the settling time in the Results table (t_settle) has passed. The ready bench checks only that READY stays low while VHV is under 90 % of its set point, so no bench measures VHV at that rise, and the early rise was seen in whole-pump runs on the extracted doubler made outside CI and not kept in `doc/results/`.

Hold EN low until VDD is within 1.1 to 1.3 V. An enable while VDD is under that range starts the pump where a doubler's PMOS junction forward-biases beyond the specification's 0.3 V, because the control leaves reset and the slices clock before the HV well selectors have the gate drive to lift their wells with the flying nodes. This was seen in whole-pump runs on the extracted doubler made outside CI and not kept in `doc/results/`, and no bench of the project enables the pump during the VDD ramp.

While EN is low the macro draws leakage only. CLK stops at one always-on gate, VIN and VDDSW are opened, and VHV is discharged through a resistor-limited HV switch. RSTB holds the control logic in reset until VDDSW is back within reach of VDD, so READY cannot wake up high.

## Results

The doubler is drawn, and every whole-pump bench simulates its extracted netlist (Magic's extraction with the drawn isolbox and the n-well's junction added, `layout/extract.py`) inside schematic blocks for everything else. A row marked extracted therefore ran on the drawn core, and the block rows on the schematic. The whole-pump runs that repeat (sim, step, disable, trim, heavy) take the control logic as its RTL in Icarus through d_cosim behind kit cells at transistor level, and noload, off and ready keep the synthesised logic at transistor level, as the architecture's section "Logic in the whole-pump runs" says. Unless a row names another run, its figures come from the run of `.ci/run` on a clean clone of this landing (bench logs of `signoff run`), in which every whole-pump run completed in one attempt. Only documents and comments changed after that run. `doc/results/before_after.md` compares every figure with the previous landing and explains what moved.

| Row | Limit | tt | ss | ff | Simulated | Status |
|---|---|---|---|---|---|---|
| Mean VHV at 50 uA, code 8 (main_tt, main_corners) | 2.925 to 3.075 V | 2.989 V | 2.969 V | 2.995 V | extracted core | met |
| Settling from enable (t_settle) | 20 us | 3.64 us | 4.49 us | 3.18 us | extracted core | met |
| Doubler and supply-switch PMOS forward bias at start-up from the disabled state (fwd_startup) | 0.3 V | 0.144 V | 0.150 V | 0.168 V | extracted core | met |
| Doubler and supply-switch PMOS forward bias in the load step (fwd_loadstep) | 0.3 V | 0.089 V | 0.093 V | 0.109 V | extracted core | met |
| p-well over its n+ terminals at start-up from the disabled state (fwd_n_startup) | 0.3 V | 0.173 V | 0.182 V | 0.214 V | extracted core | met |
| p-well over its n+ terminals in the load step (fwd_n_loadstep) | 0.3 V | 0.102 V | 0.074 V | 0.134 V | extracted core | met |
| Doubler and supply-switch PMOS forward bias while disabled, until the rail is under 0.1 V (fwd_disable) | 0.3 V | 0.129 V | 0.115 V | 0.109 V | extracted core | met |
| p-well over its n+ terminals while disabled (fwd_n_disable) | 0.3 V | 0.155 V | 0.117 V | 0.246 V | extracted core | met |
| Doubler and supply-switch PMOS forward bias at re-enable with the rail at 2.24, 2.45 and 2.02 V (fwd_reenable) | 0.3 V | 0.140 V | 0.103 V | 0.161 V | extracted core | met |
| p-well over its n+ terminals at that re-enable (fwd_n_reenable) | 0.3 V | 0.197 V | 0.185 V | 0.243 V | extracted core | met |
| Trimmed mean VHV, five samples a corner (vhv_trimmed) | 2.925 to 3.075 V | 2.994 to 3.007 V | 2.969 to 2.988 V | 2.996 to 3.005 V | extracted core | met |
| Efficiency at the trimmed code, same samples (efficiency) | 45 % | 67.4 to 68.7 % | 65.8 to 68.3 % | 54.4 to 55.0 % | extracted core | met |
| Ripple at the trimmed code, same samples (ripple) | 150 mV | 35 to 37 mV | 55 to 88 mV | 44 to 46 mV | extracted core | met |
| Trim verify where one slice just carries 50 uA, 1.14 V (vhv_between_thresholds) | 2.925 to 3.075 V | 2.996 V, code 8, ripple 23 mV | | | extracted core | met |
| Untrimmed mean VHV, sigma over mean of five samples (vhv_sigma, stretch) | 1 % | 0.44 % | | | extracted core | met |
| Mean VHV at 100 uA and 1.1 V (vhv_heavy, stretch) | 2.90 V | 2.973 V | 2.972 V | 2.974 V | extracted core | met |
| No-load supply current, direct mean over one settled cycle (idd_noload) | 20 uA | 17.33 uA | | | extracted core | met |
| Disabled supply current at 85 C (idd_off) | 200 nA | 30.5 nA | 8.7 nA | 116.9 nA | extracted core | met |
| READY with every flop forced to 0 and to 1 (ready_reset) | 0.12 V | 0.40 mV, 0.40 mV | | | extracted core | met |
| Logic views, BASE and BOOST edges (logic_views_base, _boost) | 0.2 ns | 0.145 ns, 0.146 ns | | | extracted core | met |
| Logic views, mean VHV (logic_views_vhv) | 2 mV | 0.013 mV | | | extracted core | met |
| Divider tap delay (divider_delay) | 20 ns | 4.07 ns | 4.17 ns | 3.95 ns | schematic | met |
| Divider bow over the 16 codes (divider_bow) | 5 mV | 0.51 mV | 1.34 mV | 2.72 mV | schematic | met |
| One drawn stage from the disabled state (stage_forward_bias) | 0.3 V | 0.150 V | 0.141 V | 0.170 V | extracted core | met |
| Its p-well from the disabled operating point (stage_forward_bias_n) | 0.3 V | 0.178 V | 0.188 V | 0.212 V | extracted core | met |

The block rows of the driver, comparator and power switch ran on the schematic in the same run and were all met. The PMOS forward-bias rows of the whole pump read every PMOS of the eight doublers and the VIN and VDDSW switches. The output PMOS of the plate drivers are not in these rows and no bench reads them. Whole-pump runs on the extracted doubler made outside CI, not kept in `doc/results/`, showed that drain forward-biased into the driver's n-well at enable, when a plate rises ahead of its driver's switched rail, whose supply switch has its gate fed through 200 kohm. The start-up bench and the drawn stage bench start from the operating point of the disabled macro. The doublers' pre-bias followers run from VDDSW, and weak NMOS gated by ENB hold VIN and every plate at VSS while disabled, so every node of the disabled pump solves to within 4.3 mV of VSS, at the default gmin and at 1e-15 alike (design notes on start-up from the disabled operating point and on plates lifted by leakage, `doc/results/disabled_state.md`). The disable bench starts with the short reset of a trim read, drops EN in regulation at 50 uA, enables again 0.8 us later with the rail still charged, drops EN once more 1 us after that, and then runs until VHV is under 0.1 V, which took 10.0, 13.8 and 6.9 us at tt, ss and ff (`doc/results/disable.md`). The discharge after the second disable runs in a second deck from the first deck's last state, at a 10 ns step ceiling. The forward bias while disabled rose to 0.129 to 0.246 V, against 0.004 to 0.130 V before, once the plates were held at VSS while disabled and the bench disabled a pump that had regulated for 0.5 us (`doc/results/before_after.md`). The noload bench starts from a settled no-load state (`benches/noload_state.sp`, generated outside CI by `benches/noload_state.py`) and judges the row by the direct mean over one whole regulation cycle of 8.25 us, with the estimate from its burst beside it, 17.34 uA (`doc/results/noload_direct.md`). A trim read starts with the divider where the operating point puts it, on the drawn sample's own shares, and with the rail 20 mV over its nominal set point until the logic has set the boost latch, so its first cycle is an ordinary regulation cycle, and a sample whose set point lies over that start counts from the first fall after its start-up burst (design note on the steady trim start). The untrimmed spread is therefore that of the drawn divider, 0.44 % against the 0.23 % that an earlier start, which held the divider at its nominal shares, showed. The efficiency figures leave out the control flops' own supply current, since the logic runs in Icarus there, and the noload bench measures it at transistor level. The drawn doubler passes the kit's KLayout DRC with no error and measures 175.8 by 145.8 um (25,632 um2), with 326 fF of wiring capacitance. Its LVS matches in the kit's KLayout deck with the isolbox ring tied to its I terminal, and signoff's own LVS refuses the isolbox, as the pending list says. The n-well's junction to the substrate, which neither the MOS model nor Magic gives, is added to the extracted netlist as 51 fF from its drawn area and perimeter. The two halves of `make corners` ran once from the disabled operating point before the plates were held at VSS (`doc/results/corners.md`). Every one of the 24 runs completed, the runs at ff and -20 C among them, and the one miss, 0.418 V of p-well forward bias at ss and 85 C, led to the plate hold and reads 0.219 V with it. `make mc SEEDS=20` ran in full on the previous landing's start from 0 V (`doc/results/mc.md`), with an untrimmed sigma of 0.60 %. The block benches at the crossings of the ranges and `make trim SEEDS=20` are in `doc/results/` from before the CKG driver was widened and before the trim reads took their present start. Every row that misses and every part not built yet stands in `signoff/pending`.

The pump's MIM is now 162,680 um2 of flying and p-well hold capacitors plus 1,748 um2 in the divider, against the kit's recommended 174,800 um2 a chip (MIM.gR).

## Simulation cost

Each bench prints its own CPU (`cpu_s`), and `make test` sums it. The run of `.ci/run` on a clean clone of this landing, on 8 cores, with up to two other simulations running beside it, took 32.5 minutes of wall time, and the benches took the CPU below.

| Bench | Runs | CPU-minutes |
|---|---|---|
| stage | 3 | 3.3 |
| comparator | 3 | 1.8 |
| disable, two decks a run | 3 | 10.9 |
| divider | 3 | 1.3 |
| driver | 3 | 2.4 |
| heavy | 3 | 5.0 |
| logic_views | 1 | 8.8 |
| noload | 1 | 14.8 |
| off | 3 | 2.6 |
| power_switch | 3 | 2.8 |
| ready | 2 | 5.8 |
| sim | 3 | 29.9 |
| step | 3 | 7.8 |
| driver_fast_turn_on fault (driver) | 3 | 2.4 |
| trim | 16 | 72.1 |
| sum | | 171.6 |

The whole of `make test`, with the build, pytest, the LVS and the DRC, took 173.0 CPU-minutes (172.0 user and 1.1 system, from the `times` line of `.ci/run`). That is under the 180 CPU-minutes that a 2-core machine gives in CI's 120 minutes, but not under the 140 that would leave room for the model's bench, so `signoff/pending` keeps the row. A second run of `.ci/run` on a fresh clone of d936a27, which differs from the first only in comments and documents, with nothing else running on the machine, passed in 25.9 minutes of wall time and printed 149.8 CPU-minutes for the benches (trim 64.5, sim 29.2) and 151.2 for the whole of `make test`. Its clone lay outside the folder that holds the shared lock, so signoff's lock check had nothing to compare there. A third run, on a clean clone of c94d518 beside the shared lock, which changes only the README, with no other run of the project beside it, passed in 30.7 minutes of wall time and printed 180.6 CPU-minutes for the benches (trim 73.7, sim 30.8) and 182.1 for the whole of `make test`, which is over the 180. A fourth run, on a fresh clone of 786891b outside that folder, which differs from c94d518 only in the README and `signoff/pending`, passed in 26.2 minutes and printed 154.2 CPU-minutes for the benches (trim 69.6, sim 29.6) and 155.7 for the whole of `make test`.

The cosimulated decks (sim, step, heavy, disable and the trim reads) run at ngspice's default charge floor with reltol 1e-3. At that floor the nodes of a regenerating comparator hold less charge than the floor, so a 1 ns step could land inside a decision and stop the run, as one trim read did in the previous landing. Every such deck now includes `benches/probes.sp`, which copies each comparator's output, decision node, inner inverter nodes and hysteresis steering node onto capacitors that the step control sees, and which draws nothing from the circuit, and the co-simulated logic copies the outputs of its ABOVE and LOW sense buffers the same way (design notes on the comparator decision that escaped the step control and on the stops at ff after a comparator edge). The decks with the logic at transistor level keep `chgtol=1e-16` for the flops' nodes. With the probes, ready and noload run at reltol 1e-3 instead of 1e-4, at about half the CPU, and off and logic_views keep 1e-4. The trim reads start on the sample's own divider shares with the logic's reset shortened, take whole cycles between falling edges of ABOVE from the first, and end once they span 0.6 us (design note on the steady trim start). A trim sample took 202 to 350 s of one thread in the clean-clone run of this landing. The divider bench runs at a 20 ns step ceiling, the off bench over three clock cycles, logic_views from an enable at 0.2 us over six edges, and sim, step, heavy and disable end once their figures are in (design notes on the divider's step ceiling, the start-up lead-in and the no-load step settings). The load step is released at 2.2 us and the run ends at 2.6 us, the heavy-load deck starts as a trim read does and ends at 1.5 us (design note on the heavy-load start), and the disable bench hands the discharge after its second disable to a second deck at a 10 ns step ceiling. Pausing a trim read at each fall of ABOVE instead of at fixed times was tried and dropped, because a read of tt sample 2 then stopped at 0.748 us.

## Use

Two commands set up and run everything on a fresh machine with the tools below:

```
make sim CORNER=tt     # whole pump: enable, start-up into 200 pF with 50 uA, regulation
make test              # pytest, signoff run on each configuration in signoff/, and the CPU of every bench
```

| Target | What it does |
|---|---|
| `make rtl` | synthesises `rtl/control.sv` with Yosys to the kit's standard cells and writes the SPICE netlist of the transistor-level view, and compiles the RTL with Icarus for the cosimulated view |
| `make sim CORNER=X` | the whole-pump start-up bench at corner tt, ss or ff |
| `make corners` | start-up and heavy-load benches at each corner with VDD at 1.1 and 1.3 V and at -20 and 85 C, results in `doc/results/` |
| `make mc SEEDS=N` | start-up bench with N mismatch samples at tt, results in `doc/results/` |
| `make trim SEEDS=N` | production trim of N mismatch samples at each corner, results in `doc/results/` |
| `make trim-read VOUT="2.912 3.208" CODES="0 15"` | the trim routine on tester readings, prints the code |
| `make gmid` | gm/ID tables of the kit's LV and HV devices into `doc/gmid/` |
| `make gds` | draws the doubler into `build/layout/doubler.gds` (gdstk, with the kit's KLayout PCells) and writes its extracted netlist with Magic (`layout/extract.py`) |
| `make layout` | `make gds`, the kit's KLayout LVS of the doubler (`layout/lvs.py --tie-ring`), a picture of the cell in `build/layout/`, and `signoff run signoff/doubler.toml` |
| `make model`, `make datasheet` | not built yet, listed in `signoff/pending` |

The tools are ngspice 45 with its Icarus bridge (ivlng), Icarus Verilog, Yosys with read_slang, Magic, KLayout with its Python module, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with numpy, scipy, matplotlib, gdstk and pytest, and `signoff`. make installs the Python packages that its targets import, once, through `build/installed.stamp`, and `.ci/run` fails clearly where a tool is missing before it calls `make test`.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it installed. `make test` runs `signoff run` on every configuration in `signoff/`: `signoff/doubler.toml` judges the drawn doubler (DRC, LVS, extraction and its stage bench), and `signoff/moundpump.toml` the whole macro. Only the last line of a run, SIGNOFF PASS, is signed off. After the runs `make test` prints the CPU of every bench, summed over its corners and samples, from the `cpu_s` figure that each run prints (ngspice through `benches/ngspice_cpu.py` in a plain deck, Python and every ngspice under it in a command bench), and fails where a run has none. `.ci/run` then prints the CPU of the whole of `make test`.

signoff's LVS refuses the doubler's schematic, because it does not know the kit's isolbox, so `make test` runs the kit's KLayout LVS in its place (`layout/lvs.py --tie-ring`), and the refusal stands as a 'tool:' row in `signoff/pending`. The kit's deck as shipped leaves the isolbox's I terminal on a net of its own, and the script compares on a copy of the deck in which the isolbox's n+ ring is joined to that terminal (design note on the LVS of the isolbox). Two planted faults, each a patch that signoff applies to a copy, show that the checks catch a designer's slip: `tests/faults/driver_fast_turn_on.patch` must fail driver_crossing_high, and `tests/faults/well_tie_on_out.patch` must fail the stand-in LVS.

Every row, block and fault of the specification that is not met or not built yet stands in `signoff/pending` with its reason, and CI prints that list. `signoff/moundpump.limits.toml` is an equal copy of the locked limits.

## Design documents

| Document | Content |
|---|---|
| `doc/design_review.rst` | the design review's findings, their fixes, and the run that covers each |
| `doc/notes/` | one short note for each design failure met, with its cause and fix |
| `doc/gmid/` | gm/ID tables generated by `make gmid` |
| `doc/results/` | runs made outside CI: the block benches at the crossings of the ranges, the divider's crossings, the direct no-load mean, and the parts of `make corners`, `make mc` and `make trim` that were run |
| `doc/doubler_layout.png` | the drawn doubler, written by `layout/picture.py` from `build/layout/doubler.gds` |
