moundpump READY through enable and start-up with every control flop forced to one state
.param code=8 iload=50u state=1
.include "$ROOT/build/control/control.sp"
.include "$ROOT/cells/moundpump.sp"
.include "$ROOT/benches/fixture.sp"
.include "$ROOT/benches/probes.sp"

* enabled from the start, so the flops wake with the switched rail in the state given
venable en_source 0 {vdd}
renable en_source en 50
vload load_enable 0 1

* each flop's master and slave forced to state, with their complements
.ic v(xpump.xcontrol.xrun_meta.net5)={state*vdd} v(xpump.xcontrol.xrun_meta.net4)={state*vdd} v(xpump.xcontrol.xrun_meta.net2)={(1-state)*vdd} v(xpump.xcontrol.xrun_meta.net6)={(1-state)*vdd}
.ic v(xpump.xcontrol.xrun.net5)={state*vdd} v(xpump.xcontrol.xrun.net4)={state*vdd} v(xpump.xcontrol.xrun.net2)={(1-state)*vdd} v(xpump.xcontrol.xrun.net6)={(1-state)*vdd}
.ic v(xpump.xcontrol.xbase_rise.net5)={state*vdd} v(xpump.xcontrol.xbase_rise.net4)={state*vdd} v(xpump.xcontrol.xbase_rise.net2)={(1-state)*vdd} v(xpump.xcontrol.xbase_rise.net6)={(1-state)*vdd}
.ic v(xpump.xcontrol.xbase_fall.net5)={state*vdd} v(xpump.xcontrol.xbase_fall.net4)={state*vdd} v(xpump.xcontrol.xbase_fall.net2)={(1-state)*vdd} v(xpump.xcontrol.xbase_fall.net6)={(1-state)*vdd}
.ic v(xpump.xcontrol.xboost_rise.net5)={state*vdd} v(xpump.xcontrol.xboost_rise.net4)={state*vdd} v(xpump.xcontrol.xboost_rise.net2)={(1-state)*vdd} v(xpump.xcontrol.xboost_rise.net6)={(1-state)*vdd}
.ic v(xpump.xcontrol.xboost_fall.net5)={state*vdd} v(xpump.xcontrol.xboost_fall.net4)={state*vdd} v(xpump.xcontrol.xboost_fall.net2)={(1-state)*vdd} v(xpump.xcontrol.xboost_fall.net6)={(1-state)*vdd}
.ic v(xpump.xcontrol.xpumped.net5)={state*vdd} v(xpump.xcontrol.xpumped.net4)={state*vdd} v(xpump.xcontrol.xpumped.net2)={(1-state)*vdd} v(xpump.xcontrol.xpumped.net6)={(1-state)*vdd}
.ic v(xpump.xcontrol.xperiods_0.net5)={state*vdd} v(xpump.xcontrol.xperiods_0.net4)={state*vdd} v(xpump.xcontrol.xperiods_0.net2)={(1-state)*vdd} v(xpump.xcontrol.xperiods_0.net6)={(1-state)*vdd}
.ic v(xpump.xcontrol.xperiods_1.net5)={state*vdd} v(xpump.xcontrol.xperiods_1.net4)={state*vdd} v(xpump.xcontrol.xperiods_1.net2)={(1-state)*vdd} v(xpump.xcontrol.xperiods_1.net6)={(1-state)*vdd}
.ic v(xpump.xcontrol.xperiods_2.net5)={state*vdd} v(xpump.xcontrol.xperiods_2.net4)={state*vdd} v(xpump.xcontrol.xperiods_2.net2)={(1-state)*vdd} v(xpump.xcontrol.xperiods_2.net6)={(1-state)*vdd}
.ic v(xpump.xcontrol.xperiods_3.net5)={state*vdd} v(xpump.xcontrol.xperiods_3.net4)={state*vdd} v(xpump.xcontrol.xperiods_3.net2)={(1-state)*vdd} v(xpump.xcontrol.xperiods_3.net6)={(1-state)*vdd}
.ic v(xpump.xcontrol.xboost_off.net5)={state*vdd} v(xpump.xcontrol.xboost_off.net4)={state*vdd} v(xpump.xcontrol.xboost_off.net2)={(1-state)*vdd} v(xpump.xcontrol.xboost_off.net6)={(1-state)*vdd}
.ic v(xpump.xcontrol.xrdy.net5)={state*vdd} v(xpump.xcontrol.xrdy.net4)={state*vdd} v(xpump.xcontrol.xrdy.net2)={(1-state)*vdd} v(xpump.xcontrol.xrdy.net6)={(1-state)*vdd}
.ic v(xpump.xcontrol.xabove_meta.net5)={state*vdd} v(xpump.xcontrol.xabove_meta.net4)={state*vdd} v(xpump.xcontrol.xabove_meta.net2)={(1-state)*vdd} v(xpump.xcontrol.xabove_meta.net6)={(1-state)*vdd}

* chgtol sits under the charge of the femtofarad logic nodes so that their edges limit the step, since at
* the default a 1 ns step can land inside a comparator or flop edge and the failed Newton step stops the run.
* With the comparators' step-control probes, reltol 1e-3 moved ready_early_v by 0.002 mV against 1e-4 at
* 0.45 of the CPU.
.options method=gear reltol=1e-3 chgtol=1e-16
.save v(vhv) v(ready) v(xpump.rstb) v(xpump.vddsw) v(xpump.ckg) v(xpump.xcontrol.run)

* The run covers the switched rail's rise, reset release at about 0.26 us and three clock periods after
* the synchroniser lets the pump run at 0.4 us, which is where a flop that wakes high would show. It stops
* 20 ns after the third of those CKG edges, and the ready figure refuses a run that ends earlier.
.control
set num_threads=1
tran 0.2n 0.72u 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata ready.txt v(vhv) v(ready) v(xpump.rstb) v(xpump.vddsw) v(xpump.ckg) v(xpump.xcontrol.run)
rusage time
.endc
.end
