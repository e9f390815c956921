.subckt doubler IN OUT PA PB VDD VSS

* flying capacitors
* two cap_cmim of 70.7 um square (5000 um2, 7.5 pF) a plate, so the sixteen flying capacitors of the pump take 160,000 um2
xcap_a1 a PA cap_cmim w=70.7e-6 l=70.7e-6
xcap_a2 a PA cap_cmim w=70.7e-6 l=70.7e-6
xcap_b1 b PB cap_cmim w=70.7e-6 l=70.7e-6
xcap_b2 b PB cap_cmim w=70.7e-6 l=70.7e-6

* refill nmos pair
* 16 um is about 300 ohm with VDD of gate drive, a time constant of 4.5 ns with 15 pF against the 50 ns stroke
xrefill_a a b IN pwell sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrefill_b b a IN pwell sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* transfer pmos pair
* 40 um is about 350 ohm with VDD of gate drive, so the stroke settles within the half period
xtransfer_a a b OUT well sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xtransfer_b b a OUT well sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* well selector, well follows max(a, b)
* 60 um lets the well follow the rising node at the first plate edge, when that node climbs about 1 V above the well's last level (6 um let it lead by 0.43 V)
xselect_pa a b well well sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xselect_pb b a well well sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* p-well selector, pwell follows min(a, b)
* 20 um pulls the p-well and its isolbox junction down with the falling node (8 um let it lead a node by 0.35 V)
xselect_na a b pwell pwell sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xselect_nb b a pwell pwell sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* the isolbox is drawn tight around the four nmos, since its junction couples the falling p-well into the rising well
xisolation pwell well VSS isolbox w=16e-6 l=14e-6

* p-well hold
* The isolbox junction couples the p-well up with the well as the pre-bias follower charges it, and leaves it 0.4 V over IN while IN is still low.
* 0.5 pF to VSS cuts that coupling to about a third, and is still small enough for the selector to take the p-well down with the low node of the first stroke.
xhold pwell VSS cap_cmim w=18.3e-6 l=18.3e-6

* well pre-bias
* a minimum follower holds the well near VDD - Vth before the first plate edge and turns off once the selector lifts the well above VDD
* the macro feeds VDD from its switched rail, so the follower is off and the well empty while disabled
xprebias VDD VDD well VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
