moundpump regulating at 100 uA
.param code=8 iload=100u offset=0
.include "$ROOT/cells/moundpump.sp"
.include "$ROOT/benches/fixture.sp"
.include "$ROOT/benches/regulating.sp"

venable en_source 0 {vdd}
renable en_source en 50
vload load_enable 0 1

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.2n 3u uic
set wr_singlescale
set wr_vecnames
wrdata heavy.txt v(vhv) i(vsupply)
rusage time
.endc
.end
