moundpump regulating at 100 uA
.param code=8 iload=100u offset=0.02
.include "$ROOT/cells/control_cosim.sp"
.include "$ROOT/cells/moundpump.sp"
.include "$ROOT/benches/fixture.sp"
.include "$ROOT/benches/probes.sp"
.include "$ROOT/benches/reading.sp"

venable en_source 0 {vdd}
renable en_source en 50
* The run starts as a trim read does, 20 mV over the set point with the reset shortened, and the load
* comes on at 0.32 us, once the logic has run with ABOVE high and set the boost latch. The first stroke
* then opens an ordinary regulation cycle (design note on the steady trim start).
vload load_enable 0 pwl(0 0 0.32u 0 0.3202u 1)

* reltol 1e-3 moved mean VHV by 0.15 mV and ripple by 0.1 mV against 1e-4, at half the CPU time
.options method=gear reltol=1e-3
.control
set num_threads=1

* Whole cycles run between falling edges of ABOVE from the first after the load comes on. The run ends
* at a fixed 1.5 us, past the second of them at the slowest corner (1.23 us at ss), since a pause at an
* edge of ABOVE with `stop when` and `resume` stopped the run at ss and 1.3 V.
tran 0.2n 1.5u 0 1n

set wr_singlescale
set wr_vecnames
wrdata heavy.txt v(vhv) i(vsupply) v(xpump.above)
rusage time
.endc
.end
