moundpump regulating with no load
.param code=8 iload=0
.include "$ROOT/build/control/control.sp"
.include "$ROOT/cells/moundpump.sp"
.include "$ROOT/benches/fixture.sp"
.include "$ROOT/benches/probes.sp"
.include "$ROOT/benches/noload_state.sp"

* the pump starts settled without load, 0.7 us before a burst, so the logic leaves reset with ABOVE high
* and sets the boost latch, and the run holds the whole regulation cycle of about 8.25 us that starts with that burst
venable en_source 0 {vdd}
renable en_source en 50
vload load_enable 0 0

* chgtol sits under the charge of the femtofarad logic nodes so that their edges limit the step, since at
* the default a 1 ns step can land inside a comparator or flop edge and the failed Newton step stops the run.
* With the comparators' step-control probes, reltol 1e-3 moved the mean by 0.05 uA against 1e-4 at half the CPU.
.options method=gear reltol=1e-3 chgtol=1e-16

* The run ends 65 ns after ABOVE falls again at 8.93 us, which closes the cycle, since the burst after it is not measured.
* The largest step stays at 1 ns, because a larger one reads the supply current's tail after each clock edge low.
.save v(vhv) i(vsupply) v(xpump.above)
.control
set num_threads=1
tran 0.2n 9u 0 1n
set wr_singlescale
set wr_vecnames
wrdata noload.txt v(vhv) i(vsupply) v(xpump.above)
rusage time
.endc
.end
