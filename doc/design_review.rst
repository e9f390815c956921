Design review findings
======================

The plan was reviewed before circuit work by reviewers who had no part in it, and again later by
reading the plan against the specification. Each finding below keeps its failing case, its
severity, the fix that was built, and the bench, test or run that covers it with what that run
showed in the first transistor-level landing. Figures come from schematic simulation unless a row
says otherwise; the run named in the last column made them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 18 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 1
     - tt, 50 uA: plates driven from non-overlapping phases are both low in the dead time, so the transfer PMOS conduct back from MID and WELL is pulled under the drains.
     - critical
     - Each stage's plates come from one phase and its complement through matched drivers and cross at mid-swing; the non-overlap lives inside each driver, whose plate floats in the dead time.
     - driver bench (driver_dead_time, driver_crossing_low and _high, driver_shoot_through) at every corner; sim (efficiency_pct, vfwd_max_v)
     - Driver bench, tt, ss and ff: dead time 1.92, 2.22 and 1.83 ns, plates cross at 49 to 52 % of VDD, shoot-through at most 0.21 pC a stroke. The efficiency of the whole pump at start-up has no figure yet, because the sim run stops (see the note on runs stopping at a clock edge).
   * - 2
     - Enable at tt: the base slice lifts MID while parked slices sit low, and a first stroke needs a threshold of selector drive, so a p+ terminal leads its well by more than 0.3 V.
     - major
     - All four slices run from the first edge (boost latch set at reset release), each WELL is pre-biased from VDD by an HV NMOS follower, and the driver's last stage turns on slowly so plates slew at about 1.6 V/ns.
     - sim (vfwd_max_v over every PMOS of every slice and the power switch) at every corner
     - Slice bench (one slice, start-up into 200 pF, signoff sim slice at each corner, not part of CI): 0.21, 0.29 and 0.21 V at tt, ss and ff, the ss figure at the enable edge. The whole-pump sim run stops before start-up completes, so fwd_startup has no figure and is listed.
   * - 3
     - tt, 0.5 us after enable: a p-well tied to IN forward-biases into the stage-2 low node and into its own n-well.
     - major
     - PWELL follows min(a, b) through a mirrored HV NMOS selector inside the isolbox, whose n-well is WELL.
     - sim and step (vfwd_n_max_v, printed beside vfwd_max_v)
     - Slice bench: 0.30, 0.34 and 0.28 V at tt, ss and ff, the worst at the enable edge (the ss figure is over 0.3 V and is a second figure only). Step bench at tt in a run before the last change of the initial state: 0.10 V during the load step and its release.
   * - 4
     - EN falls with VHV at 3.0 V: the plates come to rest low and the selectors pull WELL to MID under the charged rail.
     - major
     - The plates rest where the clock stopped, and a resistor-limited HV NMOS discharges VHV in about 10 us.
     - disable (vfwd_disable_v, vfwd_n_disable_v); power_switch bench (vhv_discharge_us)
     - Disable bench on the extracted doubler (``doc/results/disable.md``): 0.004, 0.077 and 0.102 V (PMOS) and 0.031, 0.098 and 0.130 V (p-well) at tt, ss and ff from EN falling until VHV is under 0.1 V, which takes 10.1, 14.0 and 6.7 us. Power switch bench: 200 pF from 3.0 V under 0.1 V in 10.1, 14.0 and 6.7 us.
   * - 5
     - EN low at 85 C with CLK running: the logic takes every clock edge, about 1 uA from VDD.
     - major
     - CLK passes one always-on gate with EN, and the logic runs from VDDSW.
     - off (idd_na) at every corner with CLK running
     - Off bench at ff, 85 C, with CLK running: 163 nA against 200 nA (signoff sim off --corner ff).
   * - 6
     - ff 1.3 V 85 C: LV drivers and logic leak about 1.4 uA with EN low.
     - major
     - Logic, clock generators, driver chains, divider gates and comparators run from VDDSW behind an HV PMOS switch; each driver's last stage takes VDD through its own HV PMOS; the always-on gates are HV devices.
     - off (idd_na) at every corner; sim at ss (efficiency_pct)
     - As for finding 5. The ss efficiency of the whole pump has no figure yet, because the sim run at ss stops.
   * - 7
     - tt, 50 uA: a cycle-count boost joins every burst, so ripple reaches 160 to 190 mV and the mean moves between read and verify.
     - major
     - A second comparator on a tap 40 mV lower sets a boost latch that ABOVE clears; the clock gates stop on the first edge of either polarity.
     - trim (vhv_mean_v, ripple_mv) at every corner with 5 samples
     - Trim bench at tt: the one sample whose reads all completed read 2.817 V at code 0 and 3.130 V at code 15, chose code 9 and verified at 3.007 V with 53 mV of ripple. Its efficiency figure of 99 % is not a result, because a 0.5 us window is shorter than a regulation cycle and counts energy that the rail gives back. The other samples stopped in one read and are listed.
   * - 8
     - Swapped, equal or missing tester readings give a valid-looking code.
     - major
     - The trim routine refuses a missing, non-finite or out-of-range reading, two readings at one code, a slope outside 10 to 30 mV a code, and a predicted VHV outside the window, and accepts either order.
     - tests/test_trim.py
     - All trim tests pass in make test.
   * - 9
     - Equal tap resistors make VHV hyperbolic in the code, a 7.5 mV bow.
     - minor
     - Graded taps, so VHV = 3.00 + 0.02 (k - 8) V at nominal.
     - divider bench (divider_bow) at every corner
     - Divider bench: 0.16, 0.78 and 2.56 mV at tt, ss and ff against the 5 mV share of the trim budget.
   * - 10
     - ss with 12 to 15 pF flying capacitors: Rout in the slow-switching limit is at least 1.85 kOhm, so 1.5 kOhm cannot be met.
     - minor
     - The budget is restated at about 2.2 kOhm, four slices giving 80 uA at 3.05 V, with a MIM area of 160,000 um2.
     - heavy (vhv_mean_v) at every corner; slice bench (current_3v0_ua)
     - Slice bench: one slice sources 78 uA at 3.0 V at tt and 29 uA at ss, so four slices give about 117 uA at ss. The heavy bench stopped on all three attempts at tt and has no figure.
   * - 11
     - About 69 whole-pump transients at 2 to 8 minutes each exceed the CI time.
     - major
     - Benches that start in regulation begin from a generated initial state, the trim bench reads in short windows in one ngspice session a sample, and the CPU time is recorded.
     - CPU time of one sim run and the CI wall time, in the README
     - About 210 s of one thread for each whole-pump microsecond at tt. The CI wall time is in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 18 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - S1
     - Trimmed part with MIM +10 % at 50 uA and VDD 1.135 V: one slice balances the load 56 mV under the set point, above LOW's trip, so nothing regulates the mean.
     - major
     - The boost latch is also set when BASE has run 16 clock periods without ABOVE.
     - control logic, checked at transistor level in a scratch deck of the synthesised netlist; a trim verify run at the supply where one slice just carries 50 uA is not built yet and is listed
     - Transistor-level check of the synthesised control logic at tt, ss and ff in a scratch ngspice deck that is not committed and not part of CI: BOOST joins 16 periods after a restart without ABOVE. The verify run at the low supply is listed.
   * - S2
     - ff, 50 uA: restart droop uses most of the boost gap, so a part with a 2 sigma offset sets the boost latch in ordinary regulation and ripple passes 150 mV.
     - major
     - After start-up LOW sets the boost latch only if it is still asserted one full clock period after BASE has restarted.
     - control logic in the scratch deck; trim (ripple_mv) at ff with 5 samples
     - Same check: a brief LOW at a restart does not set boost, and LOW held one period after a restart does.
   * - S3
     - Control is released from reset while VDDSW is still near 0 V, so READY can wake up high at VHV = 0 V.
     - major
     - power_switch drives an always-on active-low RSTB, released after VDDSW is up and delayed by about 250 ns, and READY is gated with EN in the always-on domain.
     - power_switch bench (reset_after_switched_rail); ready bench with every control flop forced to 0 and to 1 (ready_reset)
     - Power switch bench: RSTB rises 222, 466 and 138 ns after VDDSW is within 10 % of VDD at tt, ss and ff (first cut of the block). The ready bench stopped on all three attempts at tt with the flops forced to 1 and is listed.

Review of the first cut
-----------------------

The first transistor-level landing was reviewed by reading its netlists, benches, pending list and CI
record and by running its whole-pump decks. Unless a row names another run, its result comes from the
CI run of ``make test`` on the landing that fixed it (schematic, every bench in one attempt), whose
figures were read from that run's bench logs (the trim samples had not finished when this was written).

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 18 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 12
     - ``moundpump:spec:*`` in the pending list hides every row, so a met row that later misses leaves CI green.
     - critical
     - One pending row for each open row, ``moundpump:spec:ROW``, each with its figure or reason, and keys without a colon for the parts not built.
     - signoff run itself, on the list in ``signoff/pending``
     - The list names six rows of parts not built (model and control logic), divider_delay with its ss figure, and the unbuilt parts. Every other row is judged.
   * - 13
     - Whole-pump runs stop a nanosecond or two after a clock edge, and the runner's retries turn the stop into a threefold cost or no figure.
     - critical
     - The cause is the step control's charge floor, which lets a 1 ns step land inside a logic or comparator edge. The repeated runs take the logic as RTL in Icarus through d_cosim behind kit cells, every whole-pump deck sets ``chgtol=1e-16``, and the retries are gone, so a stopped run fails its bench.
     - every whole-pump bench at its corners in CI; logic_views (logic_views_base, logic_views_boost, logic_views_vhv) at every corner
     - In the run of ``.ci/run`` on the split fingers every whole-pump run completed in one attempt at every corner it runs at, all 15 trim samples included. The run after the fingers were joined stopped the code-15 read of ff sample 5, which the same draw had completed in a sweep an hour earlier from an extraction whose capacitors Magic had written in another order. The extraction is now written in a fixed order (design note on the extraction order), and the stop's cause is not found. In the previous landing's run two ss trim reads had stopped, one at its first time point from an initial state that left each driver's rail at 0 V under a high plate, and one at 3.80 us, which the same deck ran past when it paused once instead of six times. The benches that start in regulation now start from an operating point with the charge nodes held (design note on the regulating start), and the 3.80 us stop's own cause is not found. On the fixed-order extraction the ff verify of trim sample 5 then failed its operating point, because the initial state put both comparators on their trip points, where the hysteresis leaves two solutions. The regulating start now holds each comparator output on its side (design note on the regulating start with both comparators on their trip points), and in the clean-clone run of ``.ci/run`` with that start every whole-pump run completed in one attempt.
       Earlier runs: sim, step, logic_views, noload, off and ready completed in one attempt at every corner they run at. logic_views: BASE and BOOST edges within 0.065, 0.095 and 0.045 ns and mean VHV within 0.06, 0.04 and 0.13 mV at tt, ss and ff. The cosimulated decks were also tried at the default charge floor, which costs 0.44 of the CPU, but one trim read at ss stopped at 0.50 us, and the no-load deck at reltol 1e-3 stopped at the first regeneration of ABOVE, so both settings stay (design note on the cosimulated decks' charge floor).
   * - 14
     - A whole-pump microsecond costs 210 s of one thread, against 3 minutes for a 30 us run.
     - major
     - Logic in Icarus, with ``xtrtol=7`` to undo the tightening of trtol that any XSPICE device brings (0.61 of the CPU, 0.06 mV on mean VHV), and reltol 1e-3 in the cosimulated decks (0.47 to 0.51 of the CPU, mean VHV moved by 0.14 to 0.16 mV and ripple by 0.07 to 0.11 mV on the heavy and a 50 uA regulation deck at tt).
     - CPU of one whole-pump microsecond at tt for each view and the CI wall time, in the README
     - The trim bench now ends each read after a count of whole regulation cycles, reuses a read it has already run and reads the untrimmed mean only where vhv_sigma judges it, which took a sample from 1150 to 1600 s to about 580 to 1150 s of one thread. The extracted doubler's fingers are joined into one device each, which cut the whole pump's compact-model instances from 899 to 739 and the first 2 us of the tt start-up deck from 152 to 120 s (design note on extracted fingers). The CPU figures and the CI wall time are in the README, section Simulation cost.
   * - 15
     - The n+ nodes lead their isolated p-well by 0.43 V at the enable edge.
     - major
     - The cause is power-up, not the enable edge itself: the well pre-bias charges WELL, the isolbox junction couples the floating p-well up to about 0.46 V while VIN is still near 0 V, and at enable the low plate takes its node to VSS before the selector has gate drive. A 0.5 pF cap_cmim from each p-well to VSS divides that coupling down. A first fix that held the p-well at VSS while IN was low drew 6 uA disabled at ff and was removed. The forward-bias windows of the start-up bench begin at 50 ns, once the bench's supplies have charged.
     - sim (fwd_n_startup) and step (fwd_n_loadstep) at every corner
     - Short start-up runs of 1.6 and 5 us (schematic, outside CI): 0.182, 0.182 and 0.223 V at tt, ss and ff, the largest now at the first stroke of stage 2. The CI figures are in the README.
   * - 16
     - Efficiency over a 0.5 us window counts energy that the rail gives back (99 % at tt).
     - major
     - Mean VHV and efficiency are taken from the first to the last rising edge of ABOVE in the window, and the trim reads last long enough for whole cycles at every code.
     - tests/test_measure.py (a sawtooth rail with a known load and supply charge, 83.3 % over whole cycles and over 95 % over a 0.5 us window); trim and sim at every corner
     - Trim bench, two samples a corner outside CI (signoff sim trim): efficiency 65.4 % at tt, 62.7 to 63.1 % at ss, 52.5 to 55.2 % at ff.
   * - 17
     - At ss the last 5 us of a 9 us start-up run still hold the ramp, so settling cannot be read.
     - minor
     - The start-up run lasts 11.5 us at every corner, 10.5 us after the enable edge.
     - sim at ss (t_settle)
     - sim at ss: mean VHV 2.977 V, settling 4.56 us (signoff sim sim --corner ss, outside CI).
   * - 18
     - Divider tap delay at ss is 47 ns against its 20 ns budget.
     - minor
     - FB and FBB each get a capacitive divider from VHV at their resistive ratio at code 8, beside the one at tap 7, so a step of VHV moves them together and no charge crosses the switch trees, whose 2 um devices now carry only the DC level and code changes.
     - divider bench (divider_delay, divider_bow) at every corner; the divider's crossings outside CI
     - Divider bench (signoff sim divider): delay 4.07, 4.16 and 3.95 ns and bow 0.51, 1.34 and 2.72 mV at tt, ss and ff. At the four crossings the delay is 3.8 to 4.3 ns and the bow at most 3.69 mV (ff MOS with rhigh wcs and MIM bcs).
   * - 19
     - The no-load current is an estimate from one burst and one droop.
     - minor
     - A direct mean over whole regulation cycles was run once beside the estimate.
     - ``doc/results/noload_direct.md`` (30 us run at tt, schematic, outside CI)
     - Direct mean 16.16 uA over four whole cycles against the estimate of 15.79 uA, 0.37 uA (2.3 %) apart. The rail had not settled by 30 us, and the last cycle read 16.61 uA. From the operating-point start of this landing, the estimate in CI reads 17.1 uA, 0.9 uA (6 %) over that direct mean, which was not rerun from the new start.

Review of the drawn core
------------------------

The landings up to the drawn and extracted doubler were reviewed by reading their netlists, layout
script, benches, configuration and CI script and by one run of ``.ci/run`` on a clean clone. Unless a
row names another run, its result comes from the run of ``.ci/run`` on a clean clone of the landing
that fixed it, on the extracted doubler.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 18 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 20
     - ss: the start-up bench runs under ``uic`` from 0 V, and the stage bench's disabled operating point leaves the stage-1 p-well 0.309 V over VIN before anything moves (0.318 V at the VIN switch's edge), with no row on it.
     - major
     - The stage bench's p-well figure has a project row of 0.3 V (stage_forward_bias_n). The solved disabled point was the balanced point of the cross-coupled pairs, where the p-well rested on gmin, because each well's pre-bias follower ran from VDD and was the only source of charge in the disabled pump. The doublers' VDD pin now takes VDDSW, so the follower charges the well only once the macro is enabled, and a weak NMOS gated by ENB holds VIN at VSS while disabled. Every node of the disabled pump then solves to within 4.3 mV of VSS, at the default gmin and at 1e-15 alike, and both benches start from that point. Five earlier attempts, among them p-well and flying-node ties gated by ENB, are in the design note on start-up from the disabled operating point.
     - stage at every corner (stage_forward_bias_n); sim at every corner (fwd_startup, fwd_n_startup); ``doc/results/disabled_state.md``
     - Stage bench: 0.178, 0.188 and 0.212 V at tt, ss and ff. Start-up bench from the disabled operating point: 0.144, 0.150 and 0.168 V (PMOS) and 0.173, 0.182 and 0.214 V (p-well). The disabled supply current at 85 C reads 30.5, 8.7 and 116.9 nA, with the plates held at VSS while disabled (design note on plates lifted by leakage). The operating point at gmin 1e-15 is in ``doc/results/disabled_state.md``, from runs outside CI.
   * - 21
     - The step bench drops EN at 4.5 us and ends 1 us later with VHV still near 2.1 to 2.4 V, counts the PMOS pairs only, and no bench enables a pump whose rail is still charged.
     - major
     - A disable bench of its own starts with the short reset of a trim read, drops EN in regulation at 50 uA, re-enables 0.8 us later with the rail near 2.4 V, disables again 1 us after that, once the first strokes have passed, and runs until VHV is under 0.1 V, failing if it never gets there. The discharge after the second disable runs in a second deck from the first deck's last state, at a 10 ns step ceiling. It counts PMOS and p-well pairs, and each figure has a project row of 0.3 V. The step bench keeps the load step alone.
     - disable at every corner (fwd_disable, fwd_n_disable, fwd_reenable, fwd_n_reenable)
     - Extracted doubler, tt, ss and ff: 0.129, 0.115 and 0.109 V (PMOS) and 0.155, 0.117 and 0.246 V (p-well) while disabled, and 0.140, 0.103 and 0.161 V (PMOS) and 0.197, 0.185 and 0.243 V (p-well) at re-enable from 2.24, 2.45 and 2.02 V. The figures while disabled were 0.004 to 0.130 V before the plates were held at VSS and before the bench took its short reset (``doc/results/before_after.md``).
   * - 22
     - tt: the no-load estimate reads a first burst that runs all four slices after reset, from a state that still holds stored charge.
     - minor
     - The noload bench starts from a settled no-load state 0.7 us before a base-slice burst, written outside CI by ``benches/noload_state.py``. It judges the row by the direct mean between two falling edges of ABOVE and prints the estimate beside it, and the estimate refuses a burst whose input-to-output charge ratio is under 3.
     - noload at tt; tests/test_measure.py and tests/test_figures.py (a burst at a ratio of 2.4 must fail); ``doc/results/noload_direct.md``
     - noload at tt: direct mean 17.33 uA over one cycle of 8.25 us, estimate 17.34 uA, burst charge ratio 4.37. A check run with the logic in Icarus from the same state held two cycles within 6 ns and 0.02 uA of each other (``doc/results/noload_direct.md``).
   * - 23
     - A fresh clone stops in ``make sim CORNER=tt`` on a Python package that only ``.ci/run`` installed.
     - major
     - make installs the package with its extras once, through a stamp file on which every target that runs Python depends, and ``.ci/run`` keeps its tool checks and calls ``make test``.
     - a fresh clone running ``make sim CORNER=tt`` with an empty HOME; the clean-clone run of ``.ci/run``
     - ``make sim CORNER=tt`` on a fresh clone of this landing with an empty HOME installed the package through the stamp and ran the start-up bench from the disabled state: mean VHV 2.9894 V, settling 3.64 us, 677 s of one thread, with the plot titled for the extracted doubler.
   * - 24
     - ``make test`` took 374 to 434 CPU-minutes, which a 2-core machine cannot give inside CI's 120 minutes.
     - critical
     - Each bench prints its own CPU (ngspice and Python), and ``make test`` sums it. The CKG inverter is four times wider (0.89 ns at ss against the kit cells' largest characterised slew of 2.51 ns), since the cosimulated decks stopped on that edge at the default charge floor (design note on the slow CKG edge). A comparator deciding inside a 1 ns step stopped a trim read at the default floor, because its nodes hold less charge than the floor, so every deck at that floor and the ready and no-load decks include step-control probes that copy each comparator's output, decision node, inner inverter nodes and steering node onto capacitors that draw nothing from the circuit, and the co-simulated logic probes its sense buffers the same way (design notes on the comparator decision that escaped the step control and on the stops at ff after a comparator edge). The trim reads then run at the default floor, start on the drawn sample's divider shares with a short reset and the load held off until the boost latch is set, and take whole cycles between falling edges of ABOVE (design note on the steady trim start). Ready and noload run at reltol 1e-3, and the divider, off, logic_views, sim, step, heavy and disable benches end once their figures are in. Taking a sample's reads in one session, and pausing a read at each fall of ABOVE, were tried and dropped.
     - the CPU summary that ``make test`` prints; every whole-pump bench at its corners; tests/test_trim_read.py
     - The clean-clone run on 8 cores printed 171.6 CPU-minutes for the benches (trim 72.1, sim 29.9), against 415 before on a loaded machine, and ``.ci/run`` printed 173.0 CPU-minutes for the whole of ``make test``. That is under the 180 CPU-minute budget but not under the 140 that leaves room for the model's bench, so the row stays in the pending list (``doc/results/before_after.md``, section CPU).
   * - 25
     - The ``make sim`` plot calls the extracted core a schematic.
     - minor
     - The title names the extracted doubler and ``make sim``.
     - reading the plot of ``make sim CORNER=tt``
     - The plot of the fresh-clone run is titled "whole pump on the extracted doubler, corner tt".
