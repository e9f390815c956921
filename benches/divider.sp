divider trim line, tap spacing, current and step delay

* supplies
vsupply supply 0 {vdd}
rsupply supply vddsw 0.5
voutput output 0 pwl(0 3.0 98u 3.0 98.01u 3.05 102u 3.05)
routput output vhv 10

* trim pins, code 0 for 15 us, codes 1 to 15 for 5 us each, then code 8 for the step
vbit0 pin0 0 pwl(0 0 15u 0 15.001u {vdd} 20u {vdd} 20.001u 0 25u 0 25.001u {vdd} 30u {vdd} 30.001u 0
+ 35u 0 35.001u {vdd} 40u {vdd} 40.001u 0 45u 0 45.001u {vdd} 50u {vdd} 50.001u 0
+ 55u 0 55.001u {vdd} 60u {vdd} 60.001u 0 65u 0 65.001u {vdd} 70u {vdd} 70.001u 0
+ 75u 0 75.001u {vdd} 80u {vdd} 80.001u 0 85u 0 85.001u {vdd} 90u {vdd} 90.001u 0)
vbit1 pin1 0 pwl(0 0 20u 0 20.001u {vdd} 30u {vdd} 30.001u 0 40u 0 40.001u {vdd} 50u {vdd} 50.001u 0
+ 60u 0 60.001u {vdd} 70u {vdd} 70.001u 0 80u 0 80.001u {vdd} 90u {vdd} 90.001u 0)
vbit2 pin2 0 pwl(0 0 30u 0 30.001u {vdd} 50u {vdd} 50.001u 0 70u 0 70.001u {vdd} 90u {vdd} 90.001u 0)
vbit3 pin3 0 pwl(0 0 50u 0 50.001u {vdd})
rbit0 pin0 t0 50
rbit1 pin1 t1 50
rbit2 pin2 t2 50
rbit3 pin3 t3 50

xdut vhv fb fbb t0 t1 t2 t3 vddsw 0 divider

* next stages, the two comparators
vreference reference 0 {vref}
rreference reference vrefin 10k
xabove fb vrefin above vddsw 0 comparator
xlow vrefin fbb low vddsw 0 comparator

* The run starts from these values without an operating point, because the operating point of the string, the switch trees and both comparators failed at ss. Code 0 is held longer because the string settles from these values with about 1 us.
.ic v(vddsw)={vdd} v(vhv)=3.0 v(fb)=0.634 v(fbb)=0.643

* The largest step is 20 ns, since between the code changes and the VHV step the string only settles. Each
* of those edges is a corner of its source, where ngspice shortens the step, so the edges and the step
* delay keep their resolution. A comparator still regenerates on its own as FB or FBB settles through its
* trip point, so chgtol sits under the charge of its femtofarad nodes to let that edge limit the step. At
* the default the run stopped at ff inside such a 20 ns step.
.options method=gear reltol=1e-4 chgtol=1e-16
.save v(vhv) v(fb) v(fbb) i(voutput)

.control
set num_threads=1
tran 1n 102u 0 20n uic

* trim line, read at the end of each code
set bow = 0
set gap = 1
let code = 0
while code < 16
  let readout = (code + 3) * 5u - 20n
  meas tran vhvlevel find v(vhv) at=$&readout
  meas tran fblevel find v(fb) at=$&readout
  meas tran fbblevel find v(fbb) at=$&readout
  let trip = 0.6 * vhvlevel / fblevel
  let tripbelow = 0.6 * vhvlevel / fbblevel
  let deviation = abs(trip - (3.0 + 0.02 * (code - 8))) * 1000
  let spacing = (trip - tripbelow) * 1000
  echo "code $&code: vhv at fb = 0.6 v is $&trip, at fbb $&tripbelow"
  let worst = $bow
  if deviation > worst
    set bow = "$&deviation"
  end
  let least = $gap
  if code = 0
    set gap = "$&spacing"
  else
    if spacing < least
      set gap = "$&spacing"
    end
  end
  let code = code + 1
end
echo "divider_bow_mv = $bow"
echo "divider_gap_mv = $gap"

* current and step response at code 8
meas tran current find i(voutput) at=97.9u
let current_ua = -current * 1e6
echo "divider_current_ua = $&current_ua"
meas tran fbstart find v(fb) at=97.99u
meas tran fbend find v(fb) at=101.99u
meas tran fbbstart find v(fbb) at=97.99u
meas tran fbbend find v(fbb) at=101.99u
let fblevel = fbstart + 0.9 * (fbend - fbstart)
let fbblevel = fbbstart + 0.9 * (fbbend - fbbstart)
meas tran fbdelay trig v(vhv) val=3.025 rise=1 td=97u targ v(fb) val=$&fblevel rise=1 td=97u
meas tran fbbdelay trig v(vhv) val=3.025 rise=1 td=97u targ v(fbb) val=$&fbblevel rise=1 td=97u
let delay = max(fbdelay, fbbdelay) * 1e9
echo "divider_delay_ns = $&delay"

* cpu of this run
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
