moundpump start-up window, run once with each view of the control logic
.param code=8 iload=50u
.include "$ROOT/cells/control_cosim.sp"
.include "$ROOT/cells/moundpump.sp"
.include "$ROOT/benches/fixture.sp"

* enable at 1 us, load on from the enable edge
venable en_source 0 pwl(0 0 1u 0 1.0002u {vdd})
renable en_source en 50
vload load_enable 0 pwl(0 0 1u 0 1.0002u 1)

* The transistor-level flops need chgtol=1e-16 to get through their clock edges, and both views take it so that only the logic differs.
.options method=gear reltol=1e-4 chgtol=1e-16
.save v(vhv) v(xpump.base) v(xpump.boost) v(xpump.vddsw)
.control
set num_threads=1
tran 0.2n 2.5u 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata logic_views.txt v(vhv) v(xpump.base) v(xpump.boost) v(xpump.vddsw)
rusage time
.endc
.end
