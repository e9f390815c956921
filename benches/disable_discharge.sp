moundpump disabled rail discharging until empty, from the state at the end of the disable deck
.param code=8 iload=50u offset=0
.include "$ROOT/cells/control_cosim.sp"
.include "$ROOT/cells/moundpump.sp"
.include "$ROOT/benches/fixture.sp"
.include "$ROOT/benches/probes.sp"
* every node as the disable deck left it, written into the run folder
.include "disable_state.sp"

* EN and the load stay off, and the bench clock runs on in phase
venable en_source 0 0
renable en_source en 50
vload load_enable 0 0

.options method=gear reltol=1e-3
.control
set num_threads=1
* Nothing switches but the bench clock at the clock gate's input while VDDSW and the rail run down,
* so the step ceiling is 10 ns against the 1 ns of the switching decks.
* the run ends once the rail is empty, and fails if that has not happened 16.4 us after EN fell
stop when v(vhv) < 0.1
tran 0.2n 16.2u 0 10n
set wr_singlescale
set wr_vecnames
wrdata disable_discharge.txt v(en) v(vhv) v(vdd) v(xpump.vin) v(xpump.mid) v(xpump.vddsw) v(xpump.xs0.xstage1.a) v(xpump.xs0.xstage1.b) v(xpump.xs0.xstage1.well) v(xpump.xs0.xstage1.pwell) v(xpump.xs0.xstage2.a) v(xpump.xs0.xstage2.b) v(xpump.xs0.xstage2.well) v(xpump.xs0.xstage2.pwell) v(xpump.xs1.xstage1.a) v(xpump.xs1.xstage1.b) v(xpump.xs1.xstage1.well) v(xpump.xs1.xstage1.pwell) v(xpump.xs1.xstage2.a) v(xpump.xs1.xstage2.b) v(xpump.xs1.xstage2.well) v(xpump.xs1.xstage2.pwell) v(xpump.xs2.xstage1.a) v(xpump.xs2.xstage1.b) v(xpump.xs2.xstage1.well) v(xpump.xs2.xstage1.pwell) v(xpump.xs2.xstage2.a) v(xpump.xs2.xstage2.b) v(xpump.xs2.xstage2.well) v(xpump.xs2.xstage2.pwell) v(xpump.xs3.xstage1.a) v(xpump.xs3.xstage1.b) v(xpump.xs3.xstage1.well) v(xpump.xs3.xstage1.pwell) v(xpump.xs3.xstage2.a) v(xpump.xs3.xstage2.b) v(xpump.xs3.xstage2.well) v(xpump.xs3.xstage2.pwell)
rusage time
.endc
.end
