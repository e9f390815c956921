power switch enable, drops, reset release and disabled current

* supply, clock and pins
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vclock clocksource 0 pulse(0 {vdd} 0 200p 200p 49.8n 100n)
rclock clocksource clk 50
venable enablesource 0 pwl(0 0 40u 0 40.0002u {vdd} 45u {vdd} 45.0002u 0)
renable enablesource en 50
vready readysource 0 {vdd}
rready readysource rdy 50

xdut en clk rdy ckg enb rstb ready vin vddsw vhv vdd 0 power_switch

* loads
* The leakage of the stages on VIN and VDDSW is stood in for by 1 meg, so both rails start from their disabled level.
iinput vin 0 pwl(0 0 41.5u 0 41.51u 150u 43u 150u 43.01u 400u 44.5u 400u 44.51u 0)
rinput vin 0 1meg
iswitched vddsw 0 pwl(0 0 41.5u 0 41.51u 100u 44.5u 100u 44.51u 0)
rswitched vddsw 0 1meg
xdrivers vdd enb vdd vdd sg13_hv_pmos w=1600u l=0.45u ng=32 $ gates of the 16 driver supply switches, estimated
xclockload clockload ckg vddsw 0 sg13g2_inv_1
xreadyload readyload ready vdd 0 sg13g2_inv_1
xresetload resetload rstb vddsw 0 sg13g2_inv_1
coutput vhv 0 200p
.ic v(vhv)=3.0

.options method=gear reltol=1e-4
.save v(vdd) v(vin) v(vddsw) v(vhv) v(en) v(rstb) v(ready) i(vsupply)

.control
set num_threads=1
tran 1n 46u

* disabled
meas tran discharge when v(vhv)=0.1 fall=1
let discharge_us = discharge * 1e6
echo "vhv_discharge_us = $&discharge_us"
meas tran idle avg i(vsupply) from=35u to=40u
let idle_na = -idle * 1e9
echo "idd_off_na = $&idle_na"
meas tran readyearly max v(ready) from=0 to=40u
meas tran readylate max v(ready) from=45.05u to=46u
let ready_mv = max(readyearly, readylate) * 1000
echo "ready_disabled_mv = $&ready_mv"

* enable and reset release
meas tran supplyidle avg v(vdd) from=35u to=40u
let level = 0.9 * supplyidle
let half = 0.5 * supplyidle
meas tran switched when v(vddsw)=$&level rise=1
meas tran released when v(rstb)=$&half rise=1
let margin_ns = (released - switched) * 1e9
echo "rstb_margin_ns = $&margin_ns"

* drops under load
meas tran supplylight avg v(vdd) from=42.5u to=43u
meas tran inputlight avg v(vin) from=42.5u to=43u
meas tran supplyheavy avg v(vdd) from=44u to=44.5u
meas tran inputheavy avg v(vin) from=44u to=44.5u
meas tran switchedlight avg v(vddsw) from=42.5u to=43u
let vin_light = (supplylight - inputlight) * 1000
let vin_heavy = (supplyheavy - inputheavy) * 1000
let vddsw_light = (supplylight - switchedlight) * 1000
echo "vin_drop_mv = $&vin_light"
echo "vin_drop_heavy_mv = $&vin_heavy"
echo "vddsw_drop_mv = $&vddsw_light"

* cpu of this run
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
