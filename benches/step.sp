moundpump 0 to 100 uA load step and its release
.param code=8 iload=100u offset=0.03
.include "$ROOT/cells/control_cosim.sp"
.include "$ROOT/cells/moundpump.sp"
.include "$ROOT/benches/fixture.sp"
.include "$ROOT/benches/probes.sp"
.include "$ROOT/benches/regulating.sp"

* enabled throughout, load step at 1 us, release at 2.2 us
* The recovery burst after the step ends by 1.9 us at ss, the slowest corner, and the release falls
* inside a later burst at tt, ss and ff. The disable bench drops EN and runs until the rail is empty.
venable en_source 0 {vdd}
renable en_source en 50
vload load_enable 0 pwl(0 0 1u 0 1.0002u 1 2.2u 1 2.2002u 0)

* reltol 1e-3 moved mean VHV by 0.15 mV and ripple by 0.1 mV against 1e-4, at half the CPU time
.options method=gear reltol=1e-3
.control
set num_threads=1
* the run ends 0.4 us after the release, since the burst under way at the release ends within 0.25 us at tt, ss and ff and the pump then idles
tran 0.2n 2.6u 0 1n
set wr_singlescale
set wr_vecnames
wrdata step.txt v(vhv) v(vdd) i(vsupply) i(vload_sense) v(xpump.vin) v(xpump.mid) v(xpump.vddsw) v(xpump.xs0.xstage1.a) v(xpump.xs0.xstage1.b) v(xpump.xs0.xstage1.well) v(xpump.xs0.xstage1.pwell) v(xpump.xs0.xstage2.a) v(xpump.xs0.xstage2.b) v(xpump.xs0.xstage2.well) v(xpump.xs0.xstage2.pwell) v(xpump.xs1.xstage1.a) v(xpump.xs1.xstage1.b) v(xpump.xs1.xstage1.well) v(xpump.xs1.xstage1.pwell) v(xpump.xs1.xstage2.a) v(xpump.xs1.xstage2.b) v(xpump.xs1.xstage2.well) v(xpump.xs1.xstage2.pwell) v(xpump.xs2.xstage1.a) v(xpump.xs2.xstage1.b) v(xpump.xs2.xstage1.well) v(xpump.xs2.xstage1.pwell) v(xpump.xs2.xstage2.a) v(xpump.xs2.xstage2.b) v(xpump.xs2.xstage2.well) v(xpump.xs2.xstage2.pwell) v(xpump.xs3.xstage1.a) v(xpump.xs3.xstage1.b) v(xpump.xs3.xstage1.well) v(xpump.xs3.xstage1.pwell) v(xpump.xs3.xstage2.a) v(xpump.xs3.xstage2.b) v(xpump.xs3.xstage2.well) v(xpump.xs3.xstage2.pwell)
rusage time
.endc
.end
