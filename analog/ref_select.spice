.subckt ref_select
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ code5 code4 code3 code2 code1 code0 vref vdd vss

* CODE INVERTERS
Xcode0p code0_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ each drives four NAND3 inputs
Xcode0n code0_n code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcode1p code1_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcode1n code1_n code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcode2p code2_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcode2n code2_n code2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcode3p code3_n code3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcode3n code3_n code3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcode4p code4_n code4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcode4n code4_n code4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcode5p code5_n code5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcode5n code5_n code5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FINE DECODE
Xfine0p0 fine0_n code2_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 64 um of switch gate
Xfine0p1 fine0_n code1_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine0p2 fine0_n code0_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine0n0 fine0_n code2_n fine0_s1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5x the PMOS for the three-high stack
Xfine0n1 fine0_s1 code1_n fine0_s2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine0n2 fine0_s2 code0_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine1p0 fine1_n code2_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine1p1 fine1_n code1_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine1p2 fine1_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine1n0 fine1_n code2_n fine1_s1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine1n1 fine1_s1 code1_n fine1_s2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine1n2 fine1_s2 code0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine2p0 fine2_n code2_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine2p1 fine2_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine2p2 fine2_n code0_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine2n0 fine2_n code2_n fine2_s1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine2n1 fine2_s1 code1 fine2_s2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine2n2 fine2_s2 code0_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine3p0 fine3_n code2_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine3p1 fine3_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine3p2 fine3_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine3n0 fine3_n code2_n fine3_s1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine3n1 fine3_s1 code1 fine3_s2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine3n2 fine3_s2 code0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine4p0 fine4_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine4p1 fine4_n code1_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine4p2 fine4_n code0_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine4n0 fine4_n code2 fine4_s1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine4n1 fine4_s1 code1_n fine4_s2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine4n2 fine4_s2 code0_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine5p0 fine5_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine5p1 fine5_n code1_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine5p2 fine5_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine5n0 fine5_n code2 fine5_s1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine5n1 fine5_s1 code1_n fine5_s2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine5n2 fine5_s2 code0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine6p0 fine6_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine6p1 fine6_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine6p2 fine6_n code0_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine6n0 fine6_n code2 fine6_s1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine6n1 fine6_s1 code1 fine6_s2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine6n2 fine6_s2 code0_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine7p0 fine7_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine7p1 fine7_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine7p2 fine7_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfine7n0 fine7_n code2 fine7_s1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine7n1 fine7_s1 code1 fine7_s2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfine7n2 fine7_s2 code0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* COARSE DECODE
Xcoarse0p0 coarse0_n code5_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one 16 um switch
Xcoarse0p1 coarse0_n code4_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse0p2 coarse0_n code3_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse0n0 coarse0_n code5_n coarse0_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse0n1 coarse0_s1 code4_n coarse0_s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse0n2 coarse0_s2 code3_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse1p0 coarse1_n code5_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse1p1 coarse1_n code4_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse1p2 coarse1_n code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse1n0 coarse1_n code5_n coarse1_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse1n1 coarse1_s1 code4_n coarse1_s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse1n2 coarse1_s2 code3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse2p0 coarse2_n code5_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse2p1 coarse2_n code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse2p2 coarse2_n code3_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse2n0 coarse2_n code5_n coarse2_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse2n1 coarse2_s1 code4 coarse2_s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse2n2 coarse2_s2 code3_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse3p0 coarse3_n code5_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse3p1 coarse3_n code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse3p2 coarse3_n code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse3n0 coarse3_n code5_n coarse3_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse3n1 coarse3_s1 code4 coarse3_s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse3n2 coarse3_s2 code3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse4p0 coarse4_n code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse4p1 coarse4_n code4_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse4p2 coarse4_n code3_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse4n0 coarse4_n code5 coarse4_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse4n1 coarse4_s1 code4_n coarse4_s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse4n2 coarse4_s2 code3_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse5p0 coarse5_n code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse5p1 coarse5_n code4_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse5p2 coarse5_n code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse5n0 coarse5_n code5 coarse5_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse5n1 coarse5_s1 code4_n coarse5_s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse5n2 coarse5_s2 code3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse6p0 coarse6_n code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse6p1 coarse6_n code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse6p2 coarse6_n code3_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse6n0 coarse6_n code5 coarse6_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse6n1 coarse6_s1 code4 coarse6_s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse6n2 coarse6_s2 code3_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse7p0 coarse7_n code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse7p1 coarse7_n code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse7p2 coarse7_n code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse7n0 coarse7_n code5 coarse7_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse7n1 coarse7_s1 code4 coarse7_s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcoarse7n2 coarse7_s2 code3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* TAP SWITCHES
Xtap0 group0 fine0_n tap0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ PMOS alone, NMOS has no drive at taps of 1.0 V and up. Wider only loads the taps
Xtap1 group0 fine1_n tap1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap2 group0 fine2_n tap2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap3 group0 fine3_n tap3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap4 group0 fine4_n tap4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap5 group0 fine5_n tap5 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap6 group0 fine6_n tap6 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap7 group0 fine7_n tap7 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap8 group1 fine0_n tap8 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap9 group1 fine1_n tap9 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap10 group1 fine2_n tap10 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap11 group1 fine3_n tap11 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap12 group1 fine4_n tap12 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap13 group1 fine5_n tap13 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap14 group1 fine6_n tap14 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap15 group1 fine7_n tap15 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap16 group2 fine0_n tap16 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap17 group2 fine1_n tap17 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap18 group2 fine2_n tap18 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap19 group2 fine3_n tap19 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap20 group2 fine4_n tap20 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap21 group2 fine5_n tap21 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap22 group2 fine6_n tap22 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap23 group2 fine7_n tap23 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap24 group3 fine0_n tap24 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap25 group3 fine1_n tap25 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap26 group3 fine2_n tap26 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap27 group3 fine3_n tap27 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap28 group3 fine4_n tap28 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap29 group3 fine5_n tap29 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap30 group3 fine6_n tap30 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap31 group3 fine7_n tap31 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap32 group4 fine0_n tap32 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap33 group4 fine1_n tap33 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap34 group4 fine2_n tap34 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap35 group4 fine3_n tap35 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap36 group4 fine4_n tap36 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap37 group4 fine5_n tap37 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap38 group4 fine6_n tap38 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap39 group4 fine7_n tap39 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap40 group5 fine0_n tap40 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap41 group5 fine1_n tap41 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap42 group5 fine2_n tap42 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap43 group5 fine3_n tap43 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap44 group5 fine4_n tap44 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap45 group5 fine5_n tap45 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap46 group5 fine6_n tap46 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap47 group5 fine7_n tap47 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap48 group6 fine0_n tap48 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap49 group6 fine1_n tap49 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap50 group6 fine2_n tap50 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap51 group6 fine3_n tap51 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap52 group6 fine4_n tap52 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap53 group6 fine5_n tap53 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap54 group6 fine6_n tap54 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap55 group6 fine7_n tap55 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap56 group7 fine0_n tap56 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap57 group7 fine1_n tap57 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap58 group7 fine2_n tap58 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap59 group7 fine3_n tap59 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap60 group7 fine4_n tap60 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap61 group7 fine5_n tap61 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap62 group7 fine6_n tap62 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xtap63 group7 fine7_n tap63 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* GROUP SWITCHES
Xgroup0 vref coarse0_n group0 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ twice the tap switch. Wider only loads vref and the groups
Xgroup1 vref coarse1_n group1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
Xgroup2 vref coarse2_n group2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
Xgroup3 vref coarse3_n group3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
Xgroup4 vref coarse4_n group4 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
Xgroup5 vref coarse5_n group5 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
Xgroup6 vref coarse6_n group6 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
Xgroup7 vref coarse7_n group7 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6

* HOLD CAPACITOR
Xhold vref vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, holds vref against slicer kickback

* WIRE ESTIMATES
Cwire_group0 group0 vss 5f
Cwire_group1 group1 vss 5f
Cwire_group2 group2 vss 5f
Cwire_group3 group3 vss 5f
Cwire_group4 group4 vss 5f
Cwire_group5 group5 vss 5f
Cwire_group6 group6 vss 5f
Cwire_group7 group7 vss 5f
Cwire_fine0 fine0_n vss 4f
Cwire_fine1 fine1_n vss 4f
Cwire_fine2 fine2_n vss 4f
Cwire_fine3 fine3_n vss 4f
Cwire_fine4 fine4_n vss 4f
Cwire_fine5 fine5_n vss 4f
Cwire_fine6 fine6_n vss 4f
Cwire_fine7 fine7_n vss 4f
Cwire_vref vref vss 20f
.ends ref_select
