moundpump start-up window, run once with each view of the control logic
.param code=8 iload=50u
.include "$ROOT/cells/control_cosim.sp"
.include "$ROOT/cells/moundpump.sp"
.include "$ROOT/benches/fixture.sp"

* enable at 0.2 us, load on from the enable edge
* The enable comes once VDD and the always-on gates have settled (ENB is within 1 mV by 0.15 us), since the control logic has no supply before it.
venable en_source 0 pwl(0 0 0.2u 0 0.2002u {vdd})
renable en_source en 50
vload load_enable 0 pwl(0 0 0.2u 0 0.2002u 1)

* The transistor-level flops need chgtol=1e-16 to get through their clock edges, and both views take it so that only the logic differs.
.options method=gear reltol=1e-4 chgtol=1e-16

* The run ends 20 ns before the sixth edge of BASE and BOOST. After the first edge out of reset the edges repeat every
* 200 ns in four kinds (rising or falling, after a rising or a falling clock edge), and the next four hold each kind once.
.save v(vhv) v(xpump.base) v(xpump.boost) v(xpump.vddsw)
.control
set num_threads=1
tran 0.2n 0.88u 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata logic_views.txt v(vhv) v(xpump.base) v(xpump.boost) v(xpump.vddsw)
rusage time
.endc
.end
