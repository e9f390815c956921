* supply through the package and board resistance
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

* bench clock, reference and trim pins through real source impedances
vclock clk_source 0 pulse(0 {vdd} 0 200p 200p 49.8n 100n)
rclock clk_source clk 50
vreference vref_source 0 {vref}
rreference vref_source vref 10k
vtrim0 t0_source 0 {vdd*(code-2*floor(code/2))}
vtrim1 t1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 t2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 t3_source 0 {vdd*floor(code/8)}
rtrim0 t0_source t0 1k
rtrim1 t1_source t1 1k
rtrim2 t2_source t2 1k
rtrim3 t3_source t3 1k

xpump clk en t0 t1 t2 t3 vref vhv ready vdd 0 moundpump

* rail capacitance and the stimulator's current sources, which cannot pull the rail below ground
cload vhv 0 200p
vload_sense vhv load 0
bload load 0 i = {iload} * v(load_enable) * tanh(max(v(vhv), 0) / 0.1)

* the SoC input that reads READY
xready_input ready_sense ready vdd 0 sg13g2_inv_1
