.subckt power_switch EN CLK RDY CKG ENB RSTB READY VIN VDDSW VHV VDD VSS

* always-on gates
* Every always-on gate is HV because these gates stay powered while disabled: an HV device leaks about 10 pA/um at 85 C and ff, an LV device about 1 nA/um.

* enable buffer
xmenin_p enable_bar EN VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small pin load
xmenin_n enable_bar EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small pin load
xmen_p enable enable_bar VDD VDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ taper 4 toward the enb driver
xmen_n enable enable_bar VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ taper 4 toward the enb driver
xmenb_p ENB enable VDD VDD sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=6.8p ps=28u pd=28u $ drives about 5 pf of switch gates in under 50 ns
xmenb_n ENB enable VSS VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ drives about 5 pf of switch gates in under 50 ns

* clock gate
* The CLK device sits next to VSS, so a running clock only moves a node that is already at VSS while EN is low.
* HV devices have little drive at 1.1 V and -20 C, so CKG is sized for a 0.9 ns edge at ss into the clock tree, inside the kit cells' 2.5 ns slew range.
xmclk_pa clock_bar CLK VDD VDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ nand, drives the 24 um output inverter in about 2 ns
xmclk_pb clock_bar enable VDD VDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ nand, same as xmclk_pa
xmclk_na clock_bar enable clock_stack VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ nand, series pair, as wide as the pmos since the stack halves its drive
xmclk_nb clock_stack CLK VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ nand, series pair
xmckg_p CKG clock_bar VDD VDD sg13_hv_pmos w=16u l=0.45u ng=2 as=4.4p ad=2.9p ps=20u pd=13u $ 0.9 ns edge at ss into the clock tree, 2.5 ns at 4 um
xmckg_n CKG clock_bar VSS VSS sg13_hv_nmos w=8u l=0.45u as=2.7p ad=2.7p ps=16.7u pd=16.7u $ half of xmckg_p, for a falling edge no slower than the rising one

* ready gate
* The enable device sits next to the output, so READY falls with EN whatever level RDY has while VDDSW collapses.
xmrdy_pa ready_bar RDY VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, small
xmrdy_pb ready_bar enable VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, small
xmrdy_na ready_bar enable ready_stack VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, small
xmrdy_nb ready_stack RDY VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, small
xmready_p READY ready_bar VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ output pin, 100 ff
xmready_n READY ready_bar VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output pin, 100 ff

* vddsw detector
xmsense_p switched_low VDDSW VDD VDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong against a weak nmos, so it trips above vdd / 2
xmsense_n switched_low VDDSW VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, long
xmhold_pa hold_stack ENB VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nor, series pair
xmhold_pb released switched_low hold_stack VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nor, series pair
xmhold_na released ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nor
xmhold_nb released switched_low VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nor
xmhold_p hold released VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, small
xmhold_n hold released VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, small

* reset release delay
* The detector trips near 0.6 V, so the release is delayed by a resistor and MOS capacitor (about 250 ns) until VDDSW has settled within 10 % of VDD, and the pull-down has no resistor so RSTB still falls at once.
xrdelay VDD delay_top VSS rhigh w=0.5u l=250u $ 0.8 meg, with xcdelay about 250 ns
xmdelay_p delayed hold delay_top VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, resistor sets the rate
xmdelay_n delayed hold VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fast discharge
xcdelay VSS delayed VSS VSS sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ mos capacitor, about 0.3 pf
xmrstb1_p delayed_bar delayed VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ squares the slow ramp
xmrstb1_n delayed_bar delayed VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ squares the slow ramp
xmrstb_p RSTB delayed_bar VDD VDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the reset pins of the control
xmrstb_n RSTB delayed_bar VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the reset pins of the control

* input switch
xmvin VIN ENB VDD VDD sg13_hv_pmos w=1000u l=0.45u ng=20 as=220p ad=200p ps=1100u pd=1000u $ 20 mv at 400 ua at ss, about 15 na off at ff
xcvin VSS VIN VSS VSS sg13_lv_nmos w=500u l=8u ng=10 as=100p ad=100p ps=600u pd=600u $ mos decoupling for the refill pulses, about 40 pf
xmvin_off VIN ENB VSS VSS sg13_hv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 1 ua, holds vin at vss while disabled and lets it fall slower than vhv after disable

* switched rail
xmvddsw VDDSW ENB VDD VDD sg13_hv_pmos w=200u l=0.45u ng=4 as=44p ad=40p ps=220u pd=200u $ 20 mv at 100 ua at ss
xcvddsw VSS VDDSW VSS VSS sg13_lv_nmos w=500u l=8u ng=10 as=100p ad=100p ps=600u pd=600u $ mos decoupling for the driver chains, about 40 pf
xmvddsw_off VDDSW ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds vddsw at vss while disabled, so the detector and the reset start from zero

* vhv discharge
xrdischarge VHV discharge VSS rhigh w=4u l=42u $ 14.4 kohm, with the switch 200 pf falls from 3.0 v to 0.1 v in about 10 us at tt
xmdischarge discharge ENB VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u $ 1 kohm at vgs 1.1 v, and stays in triode at the 200 ua peak

* estimated wire loads
cwireenb ENB VSS 50f
cwireckg CKG VSS 10f
cwireready READY VSS 10f
cwirerstb RSTB VSS 10f
cwirevin VIN VSS 100f
cwirevddsw VDDSW VSS 200f
.ends
