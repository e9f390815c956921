moundpump regulating at 100 uA
.param code=8 iload=100u offset=0
.include "$ROOT/cells/control_cosim.sp"
.include "$ROOT/cells/moundpump.sp"
.include "$ROOT/benches/fixture.sp"
.include "$ROOT/benches/probes.sp"
.include "$ROOT/benches/regulating.sp"

venable en_source 0 {vdd}
renable en_source en 50
vload load_enable 0 1

* reltol 1e-3 moved mean VHV by 0.15 mV and ripple by 0.1 mV against 1e-4, at half the CPU time
.options method=gear reltol=1e-3
.control
set num_threads=1

* Whole cycles count from 1 us, once the start-up burst has taken MID from its initial level (design
* note "Trim efficiency from a window shorter than a regulation cycle"). The run ends at a fixed 2.7 us,
* past the second rising edge of ABOVE after 1 us at the slowest corner (2.60 us at ss), since a pause
* at an edge of ABOVE with `stop when` and `resume` stopped the run at ss and 1.3 V.
tran 0.2n 2.7u 0 1n

set wr_singlescale
set wr_vecnames
wrdata heavy.txt v(vhv) i(vsupply) v(xpump.above)
rusage time
.endc
.end
