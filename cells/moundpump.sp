.subckt slice PH1 PH2 VIN MID VHV ENB VDD VDDSW VSS
* stage 2 runs in antiphase to stage 1
xplate_a1 PH1 PH2 ENB pa1 VDD VDDSW VSS driver
xplate_b1 PH2 PH1 ENB pb1 VDD VDDSW VSS driver
xplate_a2 PH2 PH1 ENB pa2 VDD VDDSW VSS driver
xplate_b2 PH1 PH2 ENB pb2 VDD VDDSW VSS driver
* The doublers' pre-bias runs from VDDSW, not VDD, so the disabled pump holds no charge and its operating point is defined.
xstage1 VIN MID pa1 pb1 VDDSW VSS doubler
xstage2 MID VHV pa2 pb2 VDDSW VSS doubler
.ends slice

.subckt moundpump CLK EN T0 T1 T2 T3 VREF VHV READY VDD VSS
* always-on gates and supply switches
xpower EN CLK RDY CKG ENB RSTB READY VIN VDDSW VHV VDD VSS power_switch

* control logic on VDDSW
xcontrol CKG RSTB ABOVE LOW BASE BOOST RDY VDDSW VSS control

* phases for the base slice and the three boost slices
xbase_clock BASE base_ph1 base_ph2 VDDSW VSS clockgen
xboost_clock BOOST boost_ph1 boost_ph2 VDDSW VSS clockgen

* four slices on shared VIN, MID and VHV
xs0 base_ph1 base_ph2 VIN MID VHV ENB VDD VDDSW VSS slice
xs1 boost_ph1 boost_ph2 VIN MID VHV ENB VDD VDDSW VSS slice
xs2 boost_ph1 boost_ph2 VIN MID VHV ENB VDD VDDSW VSS slice
xs3 boost_ph1 boost_ph2 VIN MID VHV ENB VDD VDDSW VSS slice

* regulation
xdivider VHV FB FBB T0 T1 T2 T3 VDDSW VSS divider
xabove FB VREF ABOVE VDDSW VSS comparator
xlow VREF FBB LOW VDDSW VSS comparator

* estimated wire loads of the shared nets across the four slices
cwire_mid MID VSS 200f
cwire_vhv VHV VSS 200f
cwire_vin VIN VSS 200f
cwire_boost_ph1 boost_ph1 VSS 60f
cwire_boost_ph2 boost_ph2 VSS 60f
cwire_base_ph1 base_ph1 VSS 20f
cwire_base_ph2 base_ph2 VSS 20f
.ends moundpump
