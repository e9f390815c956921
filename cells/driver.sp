.subckt driver UP DN ENB OUT VDD VDDSW VSS

* pull-up chain, three stages of taper 3
* its output is low while UP is high
xu1_n u1 UP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xu1_p u1 UP VDDSW VDDSW sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xu2_n u2 u1 VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xu2_p u2 u1 VDDSW VDDSW sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u

* the last pmos turns on slowly and off fast
* a weak pull-down on its gate holds the plate on the Miller plateau at about 1.6 V/ns, since a plate whose flying node floats would otherwise step in 0.3 ns and leave the well selector behind
xu3_n gate_p u2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xu3_p gate_p u2 VDDSW VDDSW sg13_lv_pmos w=10.8u l=0.13u ng=2 as=3.672p ad=2.052p ps=22.96u pd=11.56u

* pull-down chain, two stages
* the last nmos turns on slowly and off fast in the same way
* l = 0.6 um matches the falling plate's slope to the rising one, so the plates of a stage cross near mid-swing
xd1_n d1 DN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xd1_p d1 DN VDDSW VDDSW sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xd2_n gate_n d1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xd2_p gate_n d1 VDDSW VDDSW sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* last-stage supply switch
* 320 um gives about 45 ohm at tt with the gate at 0 V and leaks 4 nA at ff and 85 C while off
* its gate is fed through 200 kohm, so the plates that are high at enable rise over about 50 ns, since a flying node that rises alone leads its well until the selector gets a threshold of drive
xsupply_gate ENB gate_supply VSS rhigh w=0.5e-6 l=72e-6
xsupply_p rail gate_supply VDD VDD sg13_hv_pmos w=320u l=0.4u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u

* last stage into the plate
* pull-up about 30 ohm on top of the switch, pull-down sized to about the same total, so a stroke settles in a few time constants of the 15 pF plate
xout_p OUT gate_p rail rail sg13_lv_pmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xout_n OUT gate_n VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* plate hold
* The off supply switch lifts the plate on leakage while disabled (0.41 V at ss and 85 C), and the first low stroke after enable
* then takes its flying node that far under VSS, so a weak nmos on ENB holds the plate at VSS. It sinks nanoamperes and takes
* about 2.6 us to discharge a plate. A 20 um length let the disabled p-well reach 0.32 V over an n+ node at tt.
xhold_n OUT ENB VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads, estimated
cw_gate_p gate_p VSS 5f
cw_gate_n gate_n VSS 3f
cw_rail rail VSS 20f
cw_gate_supply gate_supply VSS 5f
cw_out OUT VSS 30f
.ends
