yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/control/control.v
file mkdir [file dirname $output]

read_liberty -lib $liberty
read_verilog -sv rtl/control.sv
hierarchy -check -top control
synth -top control -flatten

# map to kit cells
dfflegalize -cell {$_DFF_PN0_} 01
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
