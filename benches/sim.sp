moundpump enable, start-up into 200 pF with 50 uA, and regulation at code 8
.param code=8 iload=50u
.include "$ROOT/cells/control_cosim.sp"
.include "$ROOT/cells/moundpump.sp"
.include "$ROOT/benches/fixture.sp"
.include "$ROOT/benches/probes.sp"

* the run starts from the disabled macro's operating point, and EN rises at 1 us with the load
venable en_source 0 pwl(0 0 1u 0 1.0002u {vdd})
renable en_source en 50
vload load_enable 0 pwl(0 0 1u 0 1.0002u 1)

* reltol 1e-3 moved mean VHV by 0.15 mV and ripple by 0.1 mV against 1e-4, at half the CPU time
.options method=gear reltol=1e-3
.control
set num_threads=1
* ss settles last, 4.50 us after enable, so the run ends 0.3 us after the 5 us final window that settling needs
tran 0.2n 10.8u 0 1n
set wr_singlescale
set wr_vecnames
wrdata sim.txt v(vhv) v(en) v(ready) v(vdd) i(vsupply) i(vload_sense) v(xpump.above) v(xpump.vin) v(xpump.mid) v(xpump.vddsw) v(xpump.xs0.xstage1.a) v(xpump.xs0.xstage1.b) v(xpump.xs0.xstage1.well) v(xpump.xs0.xstage1.pwell) v(xpump.xs0.xstage2.a) v(xpump.xs0.xstage2.b) v(xpump.xs0.xstage2.well) v(xpump.xs0.xstage2.pwell) v(xpump.xs1.xstage1.a) v(xpump.xs1.xstage1.b) v(xpump.xs1.xstage1.well) v(xpump.xs1.xstage1.pwell) v(xpump.xs1.xstage2.a) v(xpump.xs1.xstage2.b) v(xpump.xs1.xstage2.well) v(xpump.xs1.xstage2.pwell) v(xpump.xs2.xstage1.a) v(xpump.xs2.xstage1.b) v(xpump.xs2.xstage1.well) v(xpump.xs2.xstage1.pwell) v(xpump.xs2.xstage2.a) v(xpump.xs2.xstage2.b) v(xpump.xs2.xstage2.well) v(xpump.xs2.xstage2.pwell) v(xpump.xs3.xstage1.a) v(xpump.xs3.xstage1.b) v(xpump.xs3.xstage1.well) v(xpump.xs3.xstage1.pwell) v(xpump.xs3.xstage2.a) v(xpump.xs3.xstage2.b) v(xpump.xs3.xstage2.well) v(xpump.xs3.xstage2.pwell)
rusage time
.endc
.end
