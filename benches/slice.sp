slice bench: one pump slice starting up into 200 pF and 50 uA, then held at 3.0 V

.param hold=0

* supplies
* VIN and VDDSW ramp up as the power switch closes, and ENB falls once they are up
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
vswitched switched_source 0 pwl(0 0 100n 0 200n {vdd})
rvin switched_source vin 2
rvddsw switched_source vddsw 2
venb enb_source 0 pwl(0 {vdd} 300n {vdd} 300.2n 0)
renb enb_source enb 50

* clock, first edge 1 us after the supplies
vck ck_source 0 pulse(0 {vdd} 1u 200p 200p 49.8n 100n)
rck ck_source ck 50

* clock generator and plate drivers
* stage 2's plates run in antiphase to stage 1's
xclockgen ck ph1 ph2 vddsw 0 clockgen
xdriver_1a ph1 ph2 enb plate_1a vdd vddsw 0 driver
xdriver_1b ph2 ph1 enb plate_1b vdd vddsw 0 driver
xdriver_2a ph2 ph1 enb plate_2a vdd vddsw 0 driver
xdriver_2b ph1 ph2 enb plate_2b vdd vddsw 0 driver

* two stages
xstage_1 vin mid plate_1a plate_1b vdd 0 doubler
xstage_2 mid vhv plate_2a plate_2b vdd 0 doubler

* output load, 200 pF and 50 uA near 3 V
* the load is a 60 kohm resistor, since a current source would pull the rail below ground before the pump starts
cload vhv 0 200p
rload vhv 0 60k

* rail held at 3.0 V in the second run
vforce force 0 3.0
rforce vhv force {1 + (1 - hold) * 1e12}

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vhv) v(mid) v(vin) v(vdd_source) i(vdd) v(switched_source) i(vswitched) i(vforce)
+ v(xstage_1.a) v(xstage_1.b) v(xstage_1.well) v(xstage_1.pwell)
+ v(xstage_2.a) v(xstage_2.b) v(xstage_2.well) v(xstage_2.pwell)
tran 1n 12u

* start-up into the load
meas tran vhv_mean_v avg v(vhv) from=10u to=12u
let supply = -v(vdd_source) * i(vdd) - v(switched_source) * i(vswitched)
let delivered = v(vhv) * v(vhv) / 60k
meas tran supply_power avg supply from=10u to=12u
meas tran load_power avg delivered from=10u to=12u
let efficiency_pct = 100 * load_power / supply_power
echo "efficiency_pct = $&efficiency_pct"
let load_ua = vhv_mean_v / 60k * 1e6
echo "load_ua = $&load_ua"

* forward bias of every p+ terminal over its n-well
let fwd_1 = max(max(vecmax(v(xstage_1.a) - v(xstage_1.well)), vecmax(v(xstage_1.b) - v(xstage_1.well))), vecmax(v(mid) - v(xstage_1.well)))
let fwd_2 = max(max(vecmax(v(xstage_2.a) - v(xstage_2.well)), vecmax(v(xstage_2.b) - v(xstage_2.well))), vecmax(v(vhv) - v(xstage_2.well)))
let vfwd_max_v = max(fwd_1, fwd_2)
echo "vfwd_max_v = $&vfwd_max_v"

* forward bias of the p-well over its n+ terminals and its n-well
let fwdn_1a = max(vecmax(v(xstage_1.pwell) - v(xstage_1.a)), vecmax(v(xstage_1.pwell) - v(xstage_1.b)))
let fwdn_1b = max(vecmax(v(xstage_1.pwell) - v(vin)), vecmax(v(xstage_1.pwell) - v(xstage_1.well)))
let fwdn_2a = max(vecmax(v(xstage_2.pwell) - v(xstage_2.a)), vecmax(v(xstage_2.pwell) - v(xstage_2.b)))
let fwdn_2b = max(vecmax(v(xstage_2.pwell) - v(mid)), vecmax(v(xstage_2.pwell) - v(xstage_2.well)))
let vfwd_n_max_v = max(max(fwdn_1a, fwdn_1b), max(fwdn_2a, fwdn_2b))
echo "vfwd_n_max_v = $&vfwd_n_max_v"

* current into a 3.0 V rail
alterparam hold=1
reset
save v(vhv) i(vforce) v(vdd_source) i(vdd) v(switched_source) i(vswitched)
tran 1n 6u
meas tran force_current avg i(vforce) from=4u to=6u
let current_3v0_ua = (force_current + 3.0 / 60k) * 1e6
echo "current_3v0_ua = $&current_3v0_ua"
let supply = -v(vdd_source) * i(vdd) - v(switched_source) * i(vswitched)
meas tran supply_power_3v0 avg supply from=4u to=6u
let efficiency_3v0_pct = 100 * 3.0 * current_3v0_ua * 1e-6 / supply_power_3v0
echo "efficiency_3v0_pct = $&efficiency_3v0_pct"

* cpu of this run
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
