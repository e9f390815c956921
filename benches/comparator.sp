comparator trip points, delay and current

.param low={vref-10m} high={vref+10m}

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vloadsupply loadsupply 0 {vdd}
rloadsupply loadsupply vddload 0.5

* inputs through 10 kohm
vreference reference 0 {vref}
rreference reference inn 10k
vdrive drive 0 pwl(0 {vref-10m} 40u {vref+10m} 80u {vref-10m} 80.5u {low} 82u {low} 82.001u {high} 83u {high} 83.001u {low} 84u {low})
rdrive drive inp 10k

xdut inp inn out vdd 0 comparator

* next stage
xload next out vddload 0 sg13g2_inv_1
cwire out 0 2f

.options method=gear reltol=1e-4
.save v(inp) v(out) v(drive) v(vdd) i(vsupply)

.control
set num_threads=1

* trip points on a slow ramp
tran 5n 80u
let half = 0.5 * v(vdd)[0]
set halfvalue = "$&half"
meas tran rising find v(inp) when v(out)=$halfvalue rise=1
meas tran falling find v(inp) when v(out)=$halfvalue fall=1
let hysteresis = (rising - falling) * 1000
let offset = ((rising + falling) / 2 - 0.6) * 1000
echo "comparator_hysteresis_mv = $&hysteresis"
echo "comparator_offset_mv = $&offset"

* steps 5 mv beyond each trip point
let lowlevel = falling - 5m
let highlevel = rising + 5m
let midlevel = (lowlevel + highlevel) / 2
set midvalue = "$&midlevel"
alterparam low = $&lowlevel
alterparam high = $&highlevel
reset
tran 1n 84u 80u
meas tran delayrise trig v(drive) val=$midvalue rise=1 td=81u targ v(out) val=$halfvalue rise=1 td=81u
meas tran delayfall trig v(drive) val=$midvalue fall=1 td=82.5u targ v(out) val=$halfvalue fall=1 td=82.5u
let delay = max(delayrise, delayfall) * 1e9
echo "comparator_delay_ns = $&delay"

* supply current in both output states
meas tran currentlow avg i(vsupply) from=81.5u to=82u
meas tran currenthigh avg i(vsupply) from=82.5u to=83u
let current = max(-currentlow, -currenthigh) * 1e6
echo "comparator_current_ua = $&current"

* cpu of this run
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
