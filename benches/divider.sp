divider trim line, tap spacing, current and step delay

.param code0=0 code1=0 code2=0 code3=1

* supplies
vsupply supply 0 {vdd}
rsupply supply vddsw 0.5
voutput output 0 pwl(0 3.0 1u 3.0 1.01u 3.05 3u 3.05)
routput output vhv 10

* trim pins
vbit0 pin0 0 {code0*vdd}
vbit1 pin1 0 {code1*vdd}
vbit2 pin2 0 {code2*vdd}
vbit3 pin3 0 {code3*vdd}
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

.options method=gear reltol=1e-4

.control
set num_threads=1

* trim line, one operating point per code
set bow = 0
set gap = 1
let code = 0
while code < 16
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  alterparam code0 = $&bit0
  alterparam code1 = $&bit1
  alterparam code2 = $&bit2
  alterparam code3 = $&bit3
  reset
  op
  let trip = 0.6 * v(vhv) / v(fb)
  let tripbelow = 0.6 * v(vhv) / v(fbb)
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
alterparam code0 = 0
alterparam code1 = 0
alterparam code2 = 0
alterparam code3 = 1
reset
save v(vhv) v(fb) v(fbb) i(voutput)
tran 0.5n 3u
meas tran current find i(voutput) at=0.9u
let current_ua = -current * 1e6
echo "divider_current_ua = $&current_ua"
meas tran fbstart find v(fb) at=0.99u
meas tran fbend find v(fb) at=3u
meas tran fbbstart find v(fbb) at=0.99u
meas tran fbbend find v(fbb) at=3u
let fblevel = fbstart + 0.9 * (fbend - fbstart)
let fbblevel = fbbstart + 0.9 * (fbbend - fbbstart)
meas tran fbdelay trig v(vhv) val=3.025 rise=1 targ v(fb) val=$&fblevel rise=1
meas tran fbbdelay trig v(vhv) val=3.025 rise=1 targ v(fbb) val=$&fbblevel rise=1
let delay = max(fbdelay, fbbdelay) * 1e9
echo "divider_delay_ns = $&delay"
.endc
.end
