moundpump disabled with the clock running
.param code=8 iload=0
.include "$ROOT/cells/moundpump.sp"
.include "$ROOT/benches/fixture.sp"

* starts from the operating point, so every leakage path is already at its steady state
venable en_source 0 0
renable en_source en 50
vload load_enable 0 0

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.5n 3u
set wr_singlescale
set wr_vecnames
wrdata off.txt v(vhv) i(vsupply)
rusage time
.endc
.end
