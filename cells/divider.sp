.subckt divider VHV FB FBB T0 T1 T2 T3 VDDSW VSS

* string sizing
* Lengths follow from the resistance wanted: rhigh gives 3238 ohm per um of length plus 320 ohm of heads at w = 0.5 um, and 708 ohm per um plus 80 ohm at w = 2 um (tt).
* The taps use w = 2 um because the heads do not follow the sheet corner, and at w = 0.5 um they would be 8 % of each tap and bow the line by 3 mv at ss.
.param rtotal=3e6 perlength=3238.1e6 heads=320 perlengthwide=708.3e6 headswide=80

* top of string, 20 units
xrtop1 VHV top1 VSS rhigh w=0.5u l={(rtotal*(1-0.6/2.80)/20-heads)/perlength} $ 2.357 meg in 20, unit lengths for matching
xrtop2 top1 top2 VSS rhigh w=0.5u l={(rtotal*(1-0.6/2.80)/20-heads)/perlength} $ 2.357 meg in 20, unit lengths for matching
xrtop3 top2 top3 VSS rhigh w=0.5u l={(rtotal*(1-0.6/2.80)/20-heads)/perlength} $ 2.357 meg in 20, unit lengths for matching
xrtop4 top3 top4 VSS rhigh w=0.5u l={(rtotal*(1-0.6/2.80)/20-heads)/perlength} $ 2.357 meg in 20, unit lengths for matching
xrtop5 top4 top5 VSS rhigh w=0.5u l={(rtotal*(1-0.6/2.80)/20-heads)/perlength} $ 2.357 meg in 20, unit lengths for matching
xrtop6 top5 top6 VSS rhigh w=0.5u l={(rtotal*(1-0.6/2.80)/20-heads)/perlength} $ 2.357 meg in 20, unit lengths for matching
xrtop7 top6 top7 VSS rhigh w=0.5u l={(rtotal*(1-0.6/2.80)/20-heads)/perlength} $ 2.357 meg in 20, unit lengths for matching
xrtop8 top7 top8 VSS rhigh w=0.5u l={(rtotal*(1-0.6/2.80)/20-heads)/perlength} $ 2.357 meg in 20, unit lengths for matching
xrtop9 top8 top9 VSS rhigh w=0.5u l={(rtotal*(1-0.6/2.80)/20-heads)/perlength} $ 2.357 meg in 20, unit lengths for matching
xrtop10 top9 top10 VSS rhigh w=0.5u l={(rtotal*(1-0.6/2.80)/20-heads)/perlength} $ 2.357 meg in 20, unit lengths for matching
xrtop11 top10 top11 VSS rhigh w=0.5u l={(rtotal*(1-0.6/2.80)/20-heads)/perlength} $ 2.357 meg in 20, unit lengths for matching
xrtop12 top11 top12 VSS rhigh w=0.5u l={(rtotal*(1-0.6/2.80)/20-heads)/perlength} $ 2.357 meg in 20, unit lengths for matching
xrtop13 top12 top13 VSS rhigh w=0.5u l={(rtotal*(1-0.6/2.80)/20-heads)/perlength} $ 2.357 meg in 20, unit lengths for matching
xrtop14 top13 top14 VSS rhigh w=0.5u l={(rtotal*(1-0.6/2.80)/20-heads)/perlength} $ 2.357 meg in 20, unit lengths for matching
xrtop15 top14 top15 VSS rhigh w=0.5u l={(rtotal*(1-0.6/2.80)/20-heads)/perlength} $ 2.357 meg in 20, unit lengths for matching
xrtop16 top15 top16 VSS rhigh w=0.5u l={(rtotal*(1-0.6/2.80)/20-heads)/perlength} $ 2.357 meg in 20, unit lengths for matching
xrtop17 top16 top17 VSS rhigh w=0.5u l={(rtotal*(1-0.6/2.80)/20-heads)/perlength} $ 2.357 meg in 20, unit lengths for matching
xrtop18 top17 top18 VSS rhigh w=0.5u l={(rtotal*(1-0.6/2.80)/20-heads)/perlength} $ 2.357 meg in 20, unit lengths for matching
xrtop19 top18 top19 VSS rhigh w=0.5u l={(rtotal*(1-0.6/2.80)/20-heads)/perlength} $ 2.357 meg in 20, unit lengths for matching
xrtop20 top19 tap_minus2 VSS rhigh w=0.5u l={(rtotal*(1-0.6/2.80)/20-heads)/perlength} $ 2.357 meg in 20, unit lengths for matching

* graded taps, v(k) = 3.00 + 0.02 (k - 8) at fb = 0.6 v
xrtap1 tap_minus2 tap_minus1 VSS rhigh w=2u l={(0.6*rtotal*(1/2.80-1/2.82)-headswide)/perlengthwide} $ 0.6 x rtotal x (1/v(-2) - 1/v(-1))
xrtap2 tap_minus1 tap0 VSS rhigh w=2u l={(0.6*rtotal*(1/2.82-1/2.84)-headswide)/perlengthwide} $ 0.6 x rtotal x (1/v(-1) - 1/v(0))
xrtap3 tap0 tap1 VSS rhigh w=2u l={(0.6*rtotal*(1/2.84-1/2.86)-headswide)/perlengthwide} $ 0.6 x rtotal x (1/v(0) - 1/v(1))
xrtap4 tap1 tap2 VSS rhigh w=2u l={(0.6*rtotal*(1/2.86-1/2.88)-headswide)/perlengthwide} $ 0.6 x rtotal x (1/v(1) - 1/v(2))
xrtap5 tap2 tap3 VSS rhigh w=2u l={(0.6*rtotal*(1/2.88-1/2.90)-headswide)/perlengthwide} $ 0.6 x rtotal x (1/v(2) - 1/v(3))
xrtap6 tap3 tap4 VSS rhigh w=2u l={(0.6*rtotal*(1/2.90-1/2.92)-headswide)/perlengthwide} $ 0.6 x rtotal x (1/v(3) - 1/v(4))
xrtap7 tap4 tap5 VSS rhigh w=2u l={(0.6*rtotal*(1/2.92-1/2.94)-headswide)/perlengthwide} $ 0.6 x rtotal x (1/v(4) - 1/v(5))
xrtap8 tap5 tap6 VSS rhigh w=2u l={(0.6*rtotal*(1/2.94-1/2.96)-headswide)/perlengthwide} $ 0.6 x rtotal x (1/v(5) - 1/v(6))
xrtap9 tap6 tap7 VSS rhigh w=2u l={(0.6*rtotal*(1/2.96-1/2.98)-headswide)/perlengthwide} $ 0.6 x rtotal x (1/v(6) - 1/v(7))
xrtap10 tap7 tap8 VSS rhigh w=2u l={(0.6*rtotal*(1/2.98-1/3.00)-headswide)/perlengthwide} $ 0.6 x rtotal x (1/v(7) - 1/v(8))
xrtap11 tap8 tap9 VSS rhigh w=2u l={(0.6*rtotal*(1/3.00-1/3.02)-headswide)/perlengthwide} $ 0.6 x rtotal x (1/v(8) - 1/v(9))
xrtap12 tap9 tap10 VSS rhigh w=2u l={(0.6*rtotal*(1/3.02-1/3.04)-headswide)/perlengthwide} $ 0.6 x rtotal x (1/v(9) - 1/v(10))
xrtap13 tap10 tap11 VSS rhigh w=2u l={(0.6*rtotal*(1/3.04-1/3.06)-headswide)/perlengthwide} $ 0.6 x rtotal x (1/v(10) - 1/v(11))
xrtap14 tap11 tap12 VSS rhigh w=2u l={(0.6*rtotal*(1/3.06-1/3.08)-headswide)/perlengthwide} $ 0.6 x rtotal x (1/v(11) - 1/v(12))
xrtap15 tap12 tap13 VSS rhigh w=2u l={(0.6*rtotal*(1/3.08-1/3.10)-headswide)/perlengthwide} $ 0.6 x rtotal x (1/v(12) - 1/v(13))
xrtap16 tap13 tap14 VSS rhigh w=2u l={(0.6*rtotal*(1/3.10-1/3.12)-headswide)/perlengthwide} $ 0.6 x rtotal x (1/v(13) - 1/v(14))
xrtap17 tap14 tap15 VSS rhigh w=2u l={(0.6*rtotal*(1/3.12-1/3.14)-headswide)/perlengthwide} $ 0.6 x rtotal x (1/v(14) - 1/v(15))

* bottom of string, 5 units
xrbottom1 tap15 bottom1 VSS rhigh w=0.5u l={(0.6*rtotal/3.14/5-heads)/perlength} $ 0.573 meg in 5, resistance below tap 15
xrbottom2 bottom1 bottom2 VSS rhigh w=0.5u l={(0.6*rtotal/3.14/5-heads)/perlength} $ 0.573 meg in 5, resistance below tap 15
xrbottom3 bottom2 bottom3 VSS rhigh w=0.5u l={(0.6*rtotal/3.14/5-heads)/perlength} $ 0.573 meg in 5, resistance below tap 15
xrbottom4 bottom3 bottom4 VSS rhigh w=0.5u l={(0.6*rtotal/3.14/5-heads)/perlength} $ 0.573 meg in 5, resistance below tap 15
xrbottom5 bottom4 VSS VSS rhigh w=0.5u l={(0.6*rtotal/3.14/5-heads)/perlength} $ 0.573 meg in 5, resistance below tap 15

* capacitive dividers at tap 7, FB and FBB
* Each node that the comparators or the trees hang on has its own divider from VHV at its resistive ratio, so a step of VHV moves tap 7, FB and FBB together and no charge crosses the switch trees. At ss the trees pass 0.6 v with little gate drive, so a divider at tap 7 alone leaves FB and FBB tens of ns behind VHV.
xctop VHV tap7 cap_cmim w=16.3e-6 l=16.3e-6 $ 0.4 pf, large against the 70 ff spread along the top units
xcbottom tap7 VSS cap_cmim w=26.15e-6 l=26.15e-6 $ 1.03 pf, ratio v(7) / 0.6 v - 1 = 3.97 to xctop less about 0.55 pf of string and switch junctions at tap 7
xcfbtop VHV FB cap_cmim w=10e-6 l=10e-6 $ 0.15 pf, small because FB and FBB add to the 2 us that the string needs after a code change
xcfbbottom FB VSS cap_cmim w=17.4e-6 l=17.4e-6 $ 0.46 pf, ratio v(8) / 0.6 v - 1 = 4 to xcfbtop less about 0.145 pf of comparator input and switch junctions on FB
xcfbbtop VHV FBB cap_cmim w=10e-6 l=10e-6 $ 0.15 pf, same as xcfbtop
xcfbbbottom FBB VSS cap_cmim w=17.2e-6 l=17.2e-6 $ 0.45 pf, ratio v(6) / 0.6 v - 1 = 3.93 to xcfbbtop less the same 0.145 pf on FBB

* trim bit buffers
xmbar0p bit0_bar T0 VDDSW VDDSW sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ static, minimum
xmbar0n bit0_bar T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ static, minimum
xmbit0p bit0 bit0_bar VDDSW VDDSW sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ static, minimum
xmbit0n bit0 bit0_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ static, minimum
xmbar1p bit1_bar T1 VDDSW VDDSW sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ static, minimum
xmbar1n bit1_bar T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ static, minimum
xmbit1p bit1 bit1_bar VDDSW VDDSW sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ static, minimum
xmbit1n bit1 bit1_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ static, minimum
xmbar2p bit2_bar T2 VDDSW VDDSW sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ static, minimum
xmbar2n bit2_bar T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ static, minimum
xmbit2p bit2 bit2_bar VDDSW VDDSW sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ static, minimum
xmbit2n bit2 bit2_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ static, minimum
xmbar3p bit3_bar T3 VDDSW VDDSW sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ static, minimum
xmbar3n bit3_bar T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ static, minimum
xmbit3p bit3 bit3_bar VDDSW VDDSW sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ static, minimum
xmbit3n bit3 bit3_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ static, minimum


* FB tree, input i on tap i
xmfb00en tap0 bit0_bar fb_a0 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch, 2 um, carries the dc level and code changes only
xmfb00ep tap0 bit0 fb_a0 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch, 2 um, carries the dc level and code changes only
xmfb00on tap1 bit0 fb_a0 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb00op tap1 bit0_bar fb_a0 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb01en tap2 bit0_bar fb_a1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb01ep tap2 bit0 fb_a1 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb01on tap3 bit0 fb_a1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb01op tap3 bit0_bar fb_a1 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb02en tap4 bit0_bar fb_a2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb02ep tap4 bit0 fb_a2 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb02on tap5 bit0 fb_a2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb02op tap5 bit0_bar fb_a2 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb03en tap6 bit0_bar fb_a3 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb03ep tap6 bit0 fb_a3 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb03on tap7 bit0 fb_a3 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb03op tap7 bit0_bar fb_a3 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb04en tap8 bit0_bar fb_a4 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb04ep tap8 bit0 fb_a4 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb04on tap9 bit0 fb_a4 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb04op tap9 bit0_bar fb_a4 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb05en tap10 bit0_bar fb_a5 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb05ep tap10 bit0 fb_a5 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb05on tap11 bit0 fb_a5 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb05op tap11 bit0_bar fb_a5 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb06en tap12 bit0_bar fb_a6 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb06ep tap12 bit0 fb_a6 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb06on tap13 bit0 fb_a6 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb06op tap13 bit0_bar fb_a6 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb07en tap14 bit0_bar fb_a7 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb07ep tap14 bit0 fb_a7 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb07on tap15 bit0 fb_a7 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb07op tap15 bit0_bar fb_a7 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb10en fb_a0 bit1_bar fb_b0 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb10ep fb_a0 bit1 fb_b0 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb10on fb_a1 bit1 fb_b0 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb10op fb_a1 bit1_bar fb_b0 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb11en fb_a2 bit1_bar fb_b1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb11ep fb_a2 bit1 fb_b1 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb11on fb_a3 bit1 fb_b1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb11op fb_a3 bit1_bar fb_b1 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb12en fb_a4 bit1_bar fb_b2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb12ep fb_a4 bit1 fb_b2 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb12on fb_a5 bit1 fb_b2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb12op fb_a5 bit1_bar fb_b2 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb13en fb_a6 bit1_bar fb_b3 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb13ep fb_a6 bit1 fb_b3 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb13on fb_a7 bit1 fb_b3 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb13op fb_a7 bit1_bar fb_b3 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb20en fb_b0 bit2_bar fb_c0 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb20ep fb_b0 bit2 fb_c0 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb20on fb_b1 bit2 fb_c0 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb20op fb_b1 bit2_bar fb_c0 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb21en fb_b2 bit2_bar fb_c1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb21ep fb_b2 bit2 fb_c1 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb21on fb_b3 bit2 fb_c1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb21op fb_b3 bit2_bar fb_c1 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb30en fb_c0 bit3_bar FB VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb30ep fb_c0 bit3 FB VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb30on fb_c1 bit3 FB VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfb30op fb_c1 bit3_bar FB VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch

* FBB tree, input i on tap i - 2
xmfbb00en tap_minus2 bit0_bar fbb_a0 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch, 2 um, carries the dc level and code changes only
xmfbb00ep tap_minus2 bit0 fbb_a0 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch, 2 um, carries the dc level and code changes only
xmfbb00on tap_minus1 bit0 fbb_a0 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb00op tap_minus1 bit0_bar fbb_a0 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb01en tap0 bit0_bar fbb_a1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb01ep tap0 bit0 fbb_a1 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb01on tap1 bit0 fbb_a1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb01op tap1 bit0_bar fbb_a1 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb02en tap2 bit0_bar fbb_a2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb02ep tap2 bit0 fbb_a2 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb02on tap3 bit0 fbb_a2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb02op tap3 bit0_bar fbb_a2 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb03en tap4 bit0_bar fbb_a3 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb03ep tap4 bit0 fbb_a3 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb03on tap5 bit0 fbb_a3 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb03op tap5 bit0_bar fbb_a3 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb04en tap6 bit0_bar fbb_a4 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb04ep tap6 bit0 fbb_a4 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb04on tap7 bit0 fbb_a4 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb04op tap7 bit0_bar fbb_a4 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb05en tap8 bit0_bar fbb_a5 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb05ep tap8 bit0 fbb_a5 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb05on tap9 bit0 fbb_a5 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb05op tap9 bit0_bar fbb_a5 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb06en tap10 bit0_bar fbb_a6 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb06ep tap10 bit0 fbb_a6 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb06on tap11 bit0 fbb_a6 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb06op tap11 bit0_bar fbb_a6 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb07en tap12 bit0_bar fbb_a7 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb07ep tap12 bit0 fbb_a7 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb07on tap13 bit0 fbb_a7 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb07op tap13 bit0_bar fbb_a7 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb10en fbb_a0 bit1_bar fbb_b0 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb10ep fbb_a0 bit1 fbb_b0 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb10on fbb_a1 bit1 fbb_b0 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb10op fbb_a1 bit1_bar fbb_b0 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb11en fbb_a2 bit1_bar fbb_b1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb11ep fbb_a2 bit1 fbb_b1 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb11on fbb_a3 bit1 fbb_b1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb11op fbb_a3 bit1_bar fbb_b1 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb12en fbb_a4 bit1_bar fbb_b2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb12ep fbb_a4 bit1 fbb_b2 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb12on fbb_a5 bit1 fbb_b2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb12op fbb_a5 bit1_bar fbb_b2 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb13en fbb_a6 bit1_bar fbb_b3 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb13ep fbb_a6 bit1 fbb_b3 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb13on fbb_a7 bit1 fbb_b3 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb13op fbb_a7 bit1_bar fbb_b3 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb20en fbb_b0 bit2_bar fbb_c0 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb20ep fbb_b0 bit2 fbb_c0 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb20on fbb_b1 bit2 fbb_c0 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb20op fbb_b1 bit2_bar fbb_c0 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb21en fbb_b2 bit2_bar fbb_c1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb21ep fbb_b2 bit2 fbb_c1 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb21on fbb_b3 bit2 fbb_c1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb21op fbb_b3 bit2_bar fbb_c1 VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb30en fbb_c0 bit3_bar FBB VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb30ep fbb_c0 bit3 FBB VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb30on fbb_c1 bit3 FBB VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch
xmfbb30op fbb_c1 bit3_bar FBB VDDSW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tree switch

* estimated wire loads
cwiretap_minus2 tap_minus2 VSS 2f
cwiretap_minus1 tap_minus1 VSS 2f
cwiretap0 tap0 VSS 2f
cwiretap1 tap1 VSS 2f
cwiretap2 tap2 VSS 2f
cwiretap3 tap3 VSS 2f
cwiretap4 tap4 VSS 2f
cwiretap5 tap5 VSS 2f
cwiretap6 tap6 VSS 2f
cwiretap7 tap7 VSS 2f
cwiretap8 tap8 VSS 2f
cwiretap9 tap9 VSS 2f
cwiretap10 tap10 VSS 2f
cwiretap11 tap11 VSS 2f
cwiretap12 tap12 VSS 2f
cwiretap13 tap13 VSS 2f
cwiretap14 tap14 VSS 2f
cwiretap15 tap15 VSS 2f
cwirefb_a0 fb_a0 VSS 1f
cwirefb_a1 fb_a1 VSS 1f
cwirefb_a2 fb_a2 VSS 1f
cwirefb_a3 fb_a3 VSS 1f
cwirefb_a4 fb_a4 VSS 1f
cwirefb_a5 fb_a5 VSS 1f
cwirefb_a6 fb_a6 VSS 1f
cwirefb_a7 fb_a7 VSS 1f
cwirefb_b0 fb_b0 VSS 1f
cwirefb_b1 fb_b1 VSS 1f
cwirefb_b2 fb_b2 VSS 1f
cwirefb_b3 fb_b3 VSS 1f
cwirefb_c0 fb_c0 VSS 1f
cwirefb_c1 fb_c1 VSS 1f
cwirefbb_a0 fbb_a0 VSS 1f
cwirefbb_a1 fbb_a1 VSS 1f
cwirefbb_a2 fbb_a2 VSS 1f
cwirefbb_a3 fbb_a3 VSS 1f
cwirefbb_a4 fbb_a4 VSS 1f
cwirefbb_a5 fbb_a5 VSS 1f
cwirefbb_a6 fbb_a6 VSS 1f
cwirefbb_a7 fbb_a7 VSS 1f
cwirefbb_b0 fbb_b0 VSS 1f
cwirefbb_b1 fbb_b1 VSS 1f
cwirefbb_b2 fbb_b2 VSS 1f
cwirefbb_b3 fbb_b3 VSS 1f
cwirefbb_c0 fbb_c0 VSS 1f
cwirefbb_c1 fbb_c1 VSS 1f
cwirefb FB VSS 5f
cwirefbb FBB VSS 5f
.ends
