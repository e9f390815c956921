stage bench: one doubler stage starting from rest with its own plate drivers, into the next stage

* supplies
* the operating point is the disabled macro, and EN rises once it has settled
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
ven en_source 0 pwl(0 0 500n 0 500.2n {vdd})
ren en_source en 50

* clock, first edge 0.5 us after enable
vck ck_source 0 pulse(0 {vdd} 1u 200p 200p 49.8n 100n)
rck ck_source ck 50

* input switch, switched rail and clock gate of the macro
* RDY comes from the control logic, which this bench leaves out, so it is tied low
xpower en ck 0 ckg enb rstb ready vin vddsw vhv vdd 0 power_switch

* clock generator and plate drivers
* the next stage's plates run in antiphase, as in a slice
xclockgen ckg ph1 ph2 vddsw 0 clockgen
xdriver_a ph1 ph2 enb plate_a vdd vddsw 0 driver
xdriver_b ph2 ph1 enb plate_b vdd vddsw 0 driver
xdriver_next_a ph2 ph1 enb plate_next_a vdd vddsw 0 driver
xdriver_next_b ph1 ph2 enb plate_next_b vdd vddsw 0 driver

* the stage under test and the stage it feeds
xstage vin mid plate_a plate_b vddsw 0 doubler
xnext mid vhv plate_next_a plate_next_b vddsw 0 doubler

* one slice's share of the rail at start-up: a quarter of 200 pF, and 12.5 uA near 3 V
* a resistor stands for the load, since a current source would pull the rail below ground before the pump starts
cload vhv 0 50p
rload vhv 0 240k

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vin) v(mid) v(vhv) v(xstage.a) v(xstage.b) v(xstage.well) v(xstage.pwell)
tran 0.1n 4u 0 1n

* waves for the post script
set wr_singlescale
set wr_vecnames
wrdata stage_waves.txt v(vin) v(mid) v(vhv) v(xstage.a) v(xstage.b) v(xstage.well) v(xstage.pwell)
meas tran vhv_end_v avg v(vhv) from=3.8u to=4u
meas tran mid_end_v avg v(mid) from=3.8u to=4u

* cpu of this run
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
