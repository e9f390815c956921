moundpump disable at 50 uA, re-enable with the rail charged, then disable until the rail is empty
.param code=8 iload=50u offset=0
.include "$ROOT/cells/control_cosim.sp"
.include "$ROOT/cells/moundpump.sp"
.include "$ROOT/benches/fixture.sp"
.include "$ROOT/benches/probes.sp"
.include "$ROOT/benches/reading.sp"

* The reset is the short one of a trim read, about 80 ns, so the pump regulates for about 0.5 us before
* the first disable at every corner, where the full reset delay ended at 0.55 us at ss.
* disable at 0.6 us, re-enable at 1.4 us with the rail still near 2.4 V, disable again at 2.4 us
* The second disable falls 1 us after the re-enable, once the first strokes have passed (0.36 to
* 0.66 us after EN rises). By then the rail stands 0.01, 0.15 and 0.08 V under its regulated mean at tt, ss and ff.
* the stimulator stops its load while the macro is disabled
venable en_source 0 pwl(0 {vdd} 0.6u {vdd} 0.6002u 0 1.4u 0 1.4002u {vdd} 2.4u {vdd} 2.4002u 0)
renable en_source en 50
vload load_enable 0 pwl(0 1 0.6u 1 0.6002u 0 1.4u 0 1.4002u 1 2.4u 1 2.4002u 0)

* the default charge floor moved each forward-bias figure by under 7 mV against chgtol=1e-16 at ss, at 0.59 of the CPU
.options method=gear reltol=1e-3
.control
set num_threads=1
* The run ends 0.2 us after the second disable, once the last strokes have settled (by 2.45 us at
* ss), and writes every node for the discharge deck, which goes on at a larger step ceiling. The end
* falls on a rising edge of the bench clock, whose pulse the discharge deck starts afresh.
tran 0.2n 2.6u 0 1n
wrnodev disable_state.sp
set wr_singlescale
set wr_vecnames
wrdata disable.txt v(en) v(vhv) v(vdd) v(xpump.vin) v(xpump.mid) v(xpump.vddsw) v(xpump.xs0.xstage1.a) v(xpump.xs0.xstage1.b) v(xpump.xs0.xstage1.well) v(xpump.xs0.xstage1.pwell) v(xpump.xs0.xstage2.a) v(xpump.xs0.xstage2.b) v(xpump.xs0.xstage2.well) v(xpump.xs0.xstage2.pwell) v(xpump.xs1.xstage1.a) v(xpump.xs1.xstage1.b) v(xpump.xs1.xstage1.well) v(xpump.xs1.xstage1.pwell) v(xpump.xs1.xstage2.a) v(xpump.xs1.xstage2.b) v(xpump.xs1.xstage2.well) v(xpump.xs1.xstage2.pwell) v(xpump.xs2.xstage1.a) v(xpump.xs2.xstage1.b) v(xpump.xs2.xstage1.well) v(xpump.xs2.xstage1.pwell) v(xpump.xs2.xstage2.a) v(xpump.xs2.xstage2.b) v(xpump.xs2.xstage2.well) v(xpump.xs2.xstage2.pwell) v(xpump.xs3.xstage1.a) v(xpump.xs3.xstage1.b) v(xpump.xs3.xstage1.well) v(xpump.xs3.xstage1.pwell) v(xpump.xs3.xstage2.a) v(xpump.xs3.xstage2.b) v(xpump.xs3.xstage2.well) v(xpump.xs3.xstage2.pwell)
rusage time
.endc
.end
