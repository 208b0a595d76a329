.subckt tx_driver d dprev de1 de0 oe pad vdd vddq vss

* CODE DECODE
* Thermometer enables t1 (code >= 1), t2 (code >= 2) and t3 (code 3) turn segments b, c and d
* from weak legs into transition legs. All of this logic is static.
Xt1bp1 t1m de1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               ; static, minimum size
Xt1bp0 t1b de0 t1m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt1bn1 t1b de1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xt1bn0 t1b de0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xt1p t1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt1n t1 t1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

Xt3bp1 t3b de1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt3bp0 t3b de0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt3bn1 t3b de1 t3m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt3bn0 t3m de0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt3p t3 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt3n t3 t3b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pull-up arm enables, low while oe is low so the pad parks high
Xe1bpa e1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe1bpb e1b oe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe1bna e1b t1 e1bm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe1bnb e1bm oe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe1p e1 e1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe1n e1 e1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

Xe2bpa e2b de1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe2bpb e2b oe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe2bna e2b de1 e2bm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe2bnb e2bm oe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe2p e2 e2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe2n e2 e2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

Xe3bpa e3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe3bpb e3b oe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe3bna e3b t3 e3bm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe3bnb e3bm oe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe3p e3 e3b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe3n e3 e3b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

Xt2bp t2b de1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt2bn t2b de1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DATA PRE-DRIVER
* gn and gp are both (not d) and oe. The first inverter is kept small on purpose, to slow
* this three-stage path onto the four-stage arm path.
Xdbp db d vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=1.595 as=2.392 pd=12.16 ps=18.24               ; small on purpose, 18 fF at d
Xdbn db d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xgnbpa gnb db vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.48 pd=17.16 ps=25.74             ; fanout about 4 onto gn
Xgnbpb gnb oe vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xgnbna gnb db gnbm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xgnbnb gnbm oe vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xgnp gn gnb vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=7.25 as=8.7 pd=52.9 ps=63.48             ; 300 um of leg gates
Xgnn gn gnb vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=3.625 as=4.833 pd=26.74 ps=35.65

Xgpbpa gpb db vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=6.38 as=7.656 pd=46.9 ps=56.28             ; fanout about 4 onto gp
Xgpbpb gpb oe vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=6.38 as=7.656 pd=46.9 ps=56.28
Xgpbna gpb db gpbm vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=4.06 as=5.413 pd=29.74 ps=39.65
Xgpbnb gpbm oe vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=4.06 as=5.413 pd=29.74 ps=39.65
Xgpp gp gpb vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.15 ad=20.3 as=21.75 pd=148.12 ps=158.7            ; 840 um of leg gates
Xgpn gp gpb vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 ad=10.15 as=11.6 pd=74.06 ps=84.64

* ARM PRE-DRIVER
* an is dprev or a weak segment. ap is dprev and a strong segment and oe.
Xdpbp dprevb dprev vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16          ; 15 fF at dprev, close to d
Xdpbn dprevb dprev vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdpdp dprevd dprevb vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=4.06 as=5.413 pd=29.74 ps=39.65      ; drives the six arm gates
Xdpdn dprevd dprevb vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=2.03 as=3.045 pd=15.16 ps=22.74

Xanb1pa anb1m dprevd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.48 pd=17.16 ps=25.74      ; series pair, 4x the nmos
Xanb1pb anb1 t1b anb1m vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xanb1na anb1 dprevd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xanb1nb anb1 t1b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xan1p an1 anb1 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=4.06 as=5.413 pd=29.74 ps=39.65              ; 120 um of arm gates
Xan1n an1 anb1 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=2.03 as=3.045 pd=15.16 ps=22.74

Xanb2pa anb2m dprevd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xanb2pb anb2 t2b anb2m vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xanb2na anb2 dprevd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xanb2nb anb2 t2b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xan2p an2 anb2 vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=2.465 as=3.697 pd=18.16 ps=27.24
Xan2n an2 anb2 vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=1.232 as=2.465 pd=9.08 ps=18.16

Xanb3pa anb3m dprevd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xanb3pb anb3 t3b anb3m vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xanb3na anb3 dprevd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xanb3nb anb3 t3b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xan3p an3 anb3 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=1.595 as=2.392 pd=12.16 ps=18.24
Xan3n an3 anb3 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58

Xapb1pa apb1 dprevd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=1.74 as=2.61 pd=13.16 ps=19.74       ; fanout about 4 onto ap1
Xapb1pb apb1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=1.74 as=2.61 pd=13.16 ps=19.74
Xapb1na apb1 dprevd apb1m vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=1.74 as=2.61 pd=13.16 ps=19.74
Xapb1nb apb1m e1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=1.74 as=2.61 pd=13.16 ps=19.74
Xap1p ap1 apb1 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15 ad=8.12 as=9.473 pd=59.48 ps=69.39        ; 336 um of arm gates
Xap1n ap1 apb1 vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=4.06 as=5.413 pd=29.74 ps=39.65

Xapb2pa apb2 dprevd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xapb2pb apb2 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xapb2na apb2 dprevd apb2m vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xapb2nb apb2m e2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xap2p ap2 apb2 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=5.22 as=6.525 pd=38.32 ps=47.9
Xap2n ap2 apb2 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=2.61 as=3.915 pd=19.16 ps=28.74

Xapb3pa apb3 dprevd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xapb3pb apb3 e3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xapb3na apb3 dprevd apb3m vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xapb3nb apb3m e3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xap3p ap3 apb3 vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=3.19 as=4.253 pd=23.74 ps=31.65
Xap3n ap3 apb3 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=1.595 as=2.392 pd=12.16 ps=18.24

* PULL-DOWN LEGS
* A unit leg is 849 ohm of poly and about 110 ohm of switch, 960 ohm at tt. Segment a (8 units)
* is always weak. Segments b, c, d (8, 5, 3 units) are tri-state stacks, gn above the arm. A held 0
* keeps 24, 16, 11 or 8 units on for codes 0 to 3.
* Every leg starts with an NMOS cascode whose gate sits at vddq. Near-end crosstalk lifts the pad
* about 0.43 V above vddq on runs of 1s, which a bare 1.8 V switch would see across drain and gate.
Xrna pad pna vss sky130_fd_pr__res_high_po w=2.85 l=6.2 m=8                                          ; w=2.85 keeps the head near 14% of the unit
Xnca pna vddq cna vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=2.175 as=3.262 pd=16.16 ps=24.24 m=8
Xnsa cna gn vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=2.175 as=3.262 pd=16.16 ps=24.24 m=8

Xrnb pad pnb vss sky130_fd_pr__res_high_po w=2.85 l=6.2 m=8
Xncb pnb vddq cnb vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=3.262 as=4.35 pd=24.24 ps=32.32 m=8       ; three devices at 37 ohm each
Xnob cnb gn mnb vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=3.262 as=4.35 pd=24.24 ps=32.32 m=8
Xnab mnb an1 vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=3.262 as=4.35 pd=24.24 ps=32.32 m=8

Xrnc pad pnc vss sky130_fd_pr__res_high_po w=2.85 l=6.2 m=5
Xncc pnc vddq cnc vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=3.262 as=4.35 pd=24.24 ps=32.32 m=5
Xnoc cnc gn mnc vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=3.262 as=4.35 pd=24.24 ps=32.32 m=5
Xnac mnc an2 vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=3.262 as=4.35 pd=24.24 ps=32.32 m=5

Xrnd pad pnd vss sky130_fd_pr__res_high_po w=2.85 l=6.2 m=3
Xncd pnd vddq cnd vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=3.262 as=4.35 pd=24.24 ps=32.32 m=3
Xnod cnd gn mnd vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=3.262 as=4.35 pd=24.24 ps=32.32 m=3
Xnad mnd an3 vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=3.262 as=4.35 pd=24.24 ps=32.32 m=3

* PULL-UP LEGS
Xrpa pad ppa vss sky130_fd_pr__res_high_po w=2.85 l=6.2 m=8
Xpsa ppa gp vddq vddq sky130_fd_pr__pfet_01v8 w=21 l=0.15 ad=3.045 as=4.06 pd=22.74 ps=30.32 m=8        ; 16% of the leg at every corner

Xrpb pad ppb vss sky130_fd_pr__res_high_po w=2.85 l=6.2 m=8
Xpob ppb gp mpb vddq sky130_fd_pr__pfet_01v8 w=42 l=0.15 ad=6.09 as=7.308 pd=44.9 ps=53.88 m=8          ; 2 x 82 ohm per unit
Xpab mpb ap1 vddq vddq sky130_fd_pr__pfet_01v8 w=42 l=0.15 ad=6.09 as=7.308 pd=44.9 ps=53.88 m=8

Xrpc pad ppc vss sky130_fd_pr__res_high_po w=2.85 l=6.2 m=5
Xpoc ppc gp mpc vddq sky130_fd_pr__pfet_01v8 w=42 l=0.15 ad=6.09 as=7.308 pd=44.9 ps=53.88 m=5
Xpac mpc ap2 vddq vddq sky130_fd_pr__pfet_01v8 w=42 l=0.15 ad=6.09 as=7.308 pd=44.9 ps=53.88 m=5

Xrpd pad ppd vss sky130_fd_pr__res_high_po w=2.85 l=6.2 m=3
Xpod ppd gp mpd vddq sky130_fd_pr__pfet_01v8 w=42 l=0.15 ad=6.09 as=7.308 pd=44.9 ps=53.88 m=3
Xpad mpd ap3 vddq vddq sky130_fd_pr__pfet_01v8 w=42 l=0.15 ad=6.09 as=7.308 pd=44.9 ps=53.88 m=3

* WIRE ESTIMATES
Cwpad pad vss 30f
Cwgn gn vss 20f
Cwgp gp vss 50f
Cwdb db vss 5f
Cwgnb gnb vss 4f
Cwgpb gpb vss 8f
Cwdpb dprevb vss 2f
Cwdpd dprevd vss 10f
Cwanb1 anb1 vss 3f
Cwanb2 anb2 vss 2f
Cwanb3 anb3 vss 2f
Cwapb1 apb1 vss 4f
Cwapb2 apb2 vss 3f
Cwapb3 apb3 vss 2f
Cwan1 an1 vss 10f
Cwan2 an2 vss 8f
Cwan3 an3 vss 6f
Cwap1 ap1 vss 20f
Cwap2 ap2 vss 15f
Cwap3 ap3 vss 10f

.ends tx_driver
