moundpump regulating with no load
.param code=8 iload=0 offset=-0.03
.include "$ROOT/build/control/control.sp"
.include "$ROOT/cells/moundpump.sp"
.include "$ROOT/benches/fixture.sp"
.include "$ROOT/benches/regulating.sp"

* the rail starts 30 mV low, so a burst follows reset release and the droop after it shows what the rail draws
venable en_source 0 {vdd}
renable en_source en 50
vload load_enable 0 0

* chgtol sits under the charge of the femtofarad logic nodes so that their edges limit the step, since at
* the default a 1 ns step can land inside a comparator or flop edge and the failed Newton step stops the run
.options method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
tran 0.2n 4.3u 0 1n
set wr_singlescale
set wr_vecnames
wrdata noload.txt v(vhv) i(vsupply)
rusage time
.endc
.end
