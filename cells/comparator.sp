.subckt comparator INP INN OUT VDD VSS

* bias from resistor into diode
xrbias VDD bias VSS rhigh w=0.5u l=1400u $ 4.1 meg, 0.22 ua at tt from (vdd - vgs)
xmbias bias bias VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, long for mirror accuracy
xmtail1 tail1 bias VSS VSS sg13_lv_nmos w=7u l=4u ng=7 as=1.4p ad=1.2p ps=11.4u pd=9.6u $ seven units, 1.5 ua so gm of the pair sets a 10 ns preamplifier pole
xmtail2 tail2 bias VSS VSS sg13_lv_nmos w=3u l=4u ng=3 as=0.68p ad=0.51p ps=5.4u pd=4.1u $ three units, 0.66 ua, enough current to slew left within 15 ns at ss

* preamplifier
* The loads are resistors so x and y carry no gate load, and their drop tracks the bias because both come from rhigh.
xmin1 x INP tail1 VSS sg13_lv_nmos w=24u l=2.5u ng=2 as=6.5p ad=4.1p ps=30u pd=25u $ weak inversion, 60 um2 for a pair sigma near 0.9 mv
xmin2 y INN tail1 VSS sg13_lv_nmos w=24u l=2.5u ng=2 as=6.5p ad=4.1p ps=30u pd=25u $ same as xmin1
xrload1 VDD x VSS rhigh w=0.5u l=108u $ 350 k, 0.27 v drop at tt for a gain near 7
xrload2 VDD y VSS rhigh w=0.5u l=108u $ same as xrload1

* second stage, push-pull on left
xmin3 a x tail2 VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak inversion, its offset is divided by the preamplifier gain
xmin4 b y tail2 VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmin3
xmloada a a VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small for a 3 ns pole at node a
xmcopya left a VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls left up with the x side current, 1:1
xmloadb b b VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xmloada
xmcopyb turn b VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of the y side current, 1:1
xmturn turn turn VSS VSS sg13_lv_nmos w=0.5u l=1.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.75 um2, the mirror ratio error was the largest offset term at 0.25 um2
xmpull left turn VSS VSS sg13_lv_nmos w=0.5u l=1.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls left down with the y side current, same as xmturn

* hysteresis current steered by the output
xmhyst1 hyst bias h1 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stack of 8 units, 27 na at tt, trip points near 1.4 mv either side
xmhyst2 h1 bias h2 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stack
xmhyst3 h2 bias h3 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stack
xmhyst4 h3 bias h4 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stack
xmhyst5 h4 bias h5 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stack
xmhyst6 h5 bias h6 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stack
xmhyst7 h6 bias h7 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stack
xmhyst8 h7 bias VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stack
xmsteer1 x OUT hyst VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ switch, minimum
xmsteer2 y outbar hyst VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ switch, minimum

* Each switch has a shorted dummy on its node, driven by the opposite phase, so the gate edges do not kick x and y against the decision. Without them the output chattered at the trip point.
xmdummy1 x outbar x VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ half of xmsteer1, both overlaps on x
xmdummy2 y OUT y VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ half of xmsteer2, both overlaps on y

* output buffer
* The first inverter trips low, near the turn node, so xmpull sees about the drain voltage of xmturn at the decision and the mirror ratio holds there.
xmsharpp sharp left VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ weak, low trip point
xmsharpn sharp left VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u $ strong, low trip point
xmbarp outbar sharp VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum
xmbarn outbar sharp VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ minimum
xmoutp OUT outbar VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u $ drives one standard-cell input
xmoutn OUT outbar VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ drives one standard-cell input

* estimated wire loads
cwirex x VSS 1f
cwirey y VSS 1f
cwirea a VSS 1f
cwireb b VSS 1f
cwireturn turn VSS 1f
cwireleft left VSS 1f
cwiresharp sharp VSS 0.5f
cwireoutbar outbar VSS 0.5f
.ends
