moundpump regulating with no load
.param code=8 iload=0 offset=-0.03
.include "$ROOT/cells/moundpump.sp"
.include "$ROOT/benches/fixture.sp"
.include "$ROOT/benches/regulating.sp"

* The rail starts 30 mV low, so a burst follows reset release and the droop after it shows the current the rail draws.
venable en_source 0 {vdd}
renable en_source en 50
vload load_enable 0 0

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.2n 4.3u uic
set wr_singlescale
set wr_vecnames
wrdata noload.txt v(vhv) i(vsupply)
rusage time
.endc
.end
