plate driver bench: one clockgen, two drivers on their plate loads

* supplies
* each driver's last stage has its own source, so its supply current is seen alone
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
vdd_a vdd_a_source 0 {vdd}
rdd_a vdd_a_source rail_a 0.5
vdd_b vdd_b_source 0 {vdd}
rdd_b vdd_b_source rail_b 0.5

* clock
vck ck_source 0 pulse(0 {vdd} 20n 200p 200p 49.8n 100n)
rck ck_source ck 50

* clock generator and drivers, enabled
xclockgen ck ph1 ph2 vdd 0 clockgen
xdriver_a ph1 ph2 0 plate_a rail_a vdd 0 driver
xdriver_b ph2 ph1 0 plate_b rail_b vdd 0 driver

* plate loads
* each plate carries its flying capacitor, two cap_cmim of 5000 um2, whose top plate an rppd of about 300 ohm ties to a held node like a doubler's switch
xcap_a1 top_a plate_a cap_cmim w=70.7e-6 l=70.7e-6
xcap_a2 top_a plate_a cap_cmim w=70.7e-6 l=70.7e-6
xswitch_a top_a hold_a 0 rppd w=2e-6 l=2e-6
vhold_a hold_a 0 {vdd}
xcap_b1 top_b plate_b cap_cmim w=70.7e-6 l=70.7e-6
xcap_b2 top_b plate_b cap_cmim w=70.7e-6 l=70.7e-6
xswitch_b top_b hold_b 0 rppd w=2e-6 l=2e-6
vhold_b hold_b 0 {vdd}

* bottom plate to substrate and plate wiring, estimated at 1 % of the flying capacitor
cbottom_a plate_a 0 150f
cbottom_b plate_b 0 150f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(ck) v(ph1) v(ph2) v(plate_a) v(plate_b) i(vdd_a) i(vdd_b) i(vhold_a) i(vhold_b) @cbottom_a[i] @cbottom_b[i] v(vdd)
tran 20p 1.22u

* waves for the post script
let supply_a = -i(vdd_a)
let supply_b = -i(vdd_b)
let load_a = i(vhold_a) + @cbottom_a[i]
let load_b = i(vhold_b) + @cbottom_b[i]
set wr_singlescale
set wr_vecnames
wrdata driver_waves.txt v(ph1) v(ph2) v(plate_a) v(plate_b) supply_a supply_b load_a load_b v(vdd)

let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9

* dead time, both gaps of every cycle after the first
let dead = 1
let k = 2
while k <= 11
  let gap_12 = -1
  let gap_21 = -1
  meas tran gap_12 trig v(ph1) val=$&half fall=$&k targ v(ph2) val=$&half rise=$&k
  meas tran gap_21 trig v(ph2) val=$&half fall=$&k targ v(ph1) val=$&half rise=$&k
  if gap_12 < 0
    let dead = -1
    break
  end
  if gap_21 < 0
    let dead = -1
    break
  end
  if gap_12 < dead
    let dead = gap_12
  end
  if gap_21 < dead
    let dead = gap_21
  end
  let k = k + 1
end
let dead_time_ns = dead * 1e9
echo "dead_time_ns = $&dead_time_ns"

* plate edges, 10 to 90 %, in the last full cycle
meas tran rise_a trig v(plate_a) val=$&low rise=10 targ v(plate_a) val=$&high rise=10
meas tran fall_a trig v(plate_a) val=$&high fall=10 targ v(plate_a) val=$&low fall=10
meas tran rise_b trig v(plate_b) val=$&low rise=10 targ v(plate_b) val=$&high rise=10
meas tran fall_b trig v(plate_b) val=$&high fall=10 targ v(plate_b) val=$&low fall=10
let plate_rise_ns = max(rise_a, rise_b) * 1e9
let plate_fall_ns = max(fall_a, fall_b) * 1e9
echo "plate_rise_ns = $&plate_rise_ns"
echo "plate_fall_ns = $&plate_fall_ns"

* cpu of this run
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
