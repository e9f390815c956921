moundpump disabled with the clock running
.param code=8 iload=0
.include "$ROOT/build/control/control.sp"
.include "$ROOT/cells/moundpump.sp"
.include "$ROOT/benches/fixture.sp"

* starts from the operating point, so every leakage path is already at its steady state
venable en_source 0 0
renable en_source en 50
vload load_enable 0 0

* chgtol as in the enabled decks, since the always-on clock gate still switches femtofarad nodes at every
* edge and at the default charge tolerance those edges do not limit the step
.options method=gear reltol=1e-4 chgtol=1e-16
.save v(vhv) v(clk) i(vsupply)

* The run stops just past the rising clock edge at 0.4 us, since every leakage path starts settled and
* the figure needs only the three whole clock cycles after the first.
.control
set num_threads=1
tran 0.5n 0.41u 0 1n
set wr_singlescale
set wr_vecnames
wrdata off.txt v(vhv) v(clk) i(vsupply)
rusage time
.endc
.end
