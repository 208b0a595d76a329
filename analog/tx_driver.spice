.subckt tx_driver d dprev de1 de0 oe pad vdd vddq vss

* CODE DECODE
* Thermometer enables t1 (code >= 1), t2 (code >= 2) and t3 (code 3), inverted, turn segments
* b, c and d from weak legs into transition legs. All of this logic is static.
Xt1bp1 t1m de1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               ; static, minimum size
Xt1bp0 t1b de0 t1m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt1bn1 t1b de1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xt1bn0 t1b de0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

Xt3bp1 t3b de1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt3bp0 t3b de0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt3bn1 t3b de1 t3m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt3bn0 t3m de0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xt2bp t2b de1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt2bn t2b de1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DATA PRE-DRIVER
* gn and gp are both (not d) and oe. Each edge of gn is sized on its own: its rise lands on the
* four-stage arm path, its fall starts the rise at the pad.
* On a rise gp falls only once gn is low, because gpb's pull-up has a device on gn in series,
* so the pull-up takes the pad only after the pull-down has let go. With both edges from db,
* gp crossed 68 to 72 ps before gn at ss and the two sides fought for the pad.
* On a fall gp rises slowly and after gn, so a pull-up leg lets go only once the pull-down has
* the pad. A fast gp edge kicked the pull-up drains through their gate capacitance 0.34 V above
* their well while the pad was still above vddq.
Xdbp db d vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=2.9 as=3.866 pd=21.74 ps=27.8               ; 34 fF at d
Xdbn db d vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=1.546 pd=9.74 ps=11.12

Xgnbpa gnb db vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=6.766 pd=36.74 ps=48.65               ; gn's fall sets the rise
Xgnbpb gnb oe vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xgnbna gnb db gnbm vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 ad=2.465 as=3.286 pd=18.74 ps=23.63
Xgnbnb gnbm oe vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 ad=2.465 as=3.286 pd=18.74 ps=23.63
Xgnp gn gnb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=8.7 as=11.598 pd=61.74 ps=83.4
Xgnn gn gnb vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 ad=10.15 as=13.531 pd=71.74 ps=97.3              ; 480 um of leg gates and gpb's gates

Xgpbpa gpbp db vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 ad=13.05 as=17.397 pd=91.74 ps=125.1          ; series pair, twice the single device
Xgpbpb gpbp oe vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=2.9 as=5.8 pd=21.74 ps=42.32
Xgpbpc gpb gn gpbp vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 ad=13.05 as=17.397 pd=91.74 ps=125.1
Xgpbna gpb db gpbm vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=5.8 as=7.732 pd=41.74 ps=55.6
Xgpbnb gpbm oe vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=5.8 as=7.732 pd=41.74 ps=55.6
Xgpbnc gpb gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                ; holds gpb low while gn is high
Xgpp gp gpb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=8.7 as=11.598 pd=61.74 ps=83.4             ; weak on purpose
Xgpn gp gpb vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=13.05 as=17.397 pd=91.74 ps=125.1            ; 1080 um of leg gates

* ARM PRE-DRIVER
* an is dprev or a weak segment. Its fall is kept slower than its rise, so that an armed stack
* still holds at the end of its bit, which the pad reaches about 370 ps after d at ss.
Xdpbp dprevb dprev vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16          ; 15 fF at dprev, close to d
Xdpbn dprevb dprev vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdpdp dprevd dprevb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=0.87 as=1.74 pd=7.16 ps=13.16          ; drives the three arm gates, slow enough to land on gn
Xdpdn dprevd dprevb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

Xanb1pa anb1m dprevd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.48 pd=17.16 ps=25.74      ; series pair, 4x the nmos
Xanb1pb anb1 t1b anb1m vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xanb1na anb1 dprevd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xanb1nb anb1 t1b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xan1p an1 anb1 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=4.06 as=5.413 pd=29.74 ps=39.65              ; 120 um of arm gates
Xan1n an1 anb1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=2.175 pd=11.16 ps=16.24               ; slow fall keeps the arm on to the end of the bit

Xanb2pa anb2m dprevd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xanb2pb anb2 t2b anb2m vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xanb2na anb2 dprevd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xanb2nb anb2 t2b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xan2p an2 anb2 vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=2.465 as=3.697 pd=18.16 ps=27.24
Xan2n an2 anb2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.87 as=1.74 pd=6.58 ps=12.58

Xanb3pa anb3m dprevd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xanb3pb anb3 t3b anb3m vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xanb3na anb3 dprevd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xanb3nb anb3 t3b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xan3p an3 anb3 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=1.595 as=2.392 pd=12.16 ps=18.24
Xan3n an3 anb3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LEGS
Xlegs pad gn gp an1 an2 an3 vddq vss pna pnb pnc pnd cna cnb cnc cnd mnb mnc mnd pp tx_driver_legs

* WIRE ESTIMATES
Cwgn gn vss 25f
Cwgp gp vss 60f
Cwdb db vss 5f
Cwgnb gnb vss 4f
Cwgpb gpb vss 10f
Cwdpb dprevb vss 2f
Cwdpd dprevd vss 8f
Cwanb1 anb1 vss 3f
Cwanb2 anb2 vss 2f
Cwanb3 anb3 vss 2f
Cwan1 an1 vss 10f
Cwan2 an2 vss 8f
Cwan3 an3 vss 6f

.ends tx_driver

.subckt tx_driver_legs pad gn gp an1 an2 an3 vddq vss pna pnb pnc pnd cna cnb cnc cnd mnb mnc mnd pp
* The inner nodes are pins so that the driver's stress probes still find them one level down.

* PULL-DOWN LEGS
* A unit leg is 849 ohm of poly and about 110 ohm of switch, 960 ohm at tt. Segment a (8 units)
* is always weak. Segments b, c, d (8, 5, 3 units) are tri-state stacks, the arm above gn. A held 0
* keeps 24, 16, 11 or 8 units on for codes 0 to 3.
* The pad rises about 0.6 V above vddq at ff on a run of 1s, because the route's skin inductance
* keeps the current of the last 0s flowing. Every leg therefore meets the pad through a cascode
* with its gate at vddq, which keeps the pad's excess off the switches. Its body stays at vss
* because the kit's range holds VBS at the acting source, which the cascode keeps below vddq.
* In a transition stack the arm sits above the data switch. When the arm lets go one UI after a
* 1-to-0, the data switch still holds the middle node at vss, so no channel under gn moves and gn
* stays at vdd. With gn above the arm, the released node rose 1.1 V and lifted gn past the range
* of segment a's switch at ff.
* The MIM capacitor on each middle node is about 30 fF a unit. On a 0 between two 1s both switches
* turn off together and their channel charge pulled the floating node 0.29 V below vss at tt, at
* the edge of the body range.
Xrna pad pna vss sky130_fd_pr__res_high_po w=2.85 l=6.2 m=8                                          ; w=2.85 keeps the head near 14% of the unit
Xnca pna vddq cna vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=2.175 as=3.262 pd=16.16 ps=24.24 m=8
Xnsa cna gn vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=2.175 as=3.262 pd=16.16 ps=24.24 m=8

Xrnb pad pnb vss sky130_fd_pr__res_high_po w=2.85 l=6.2 m=8
Xncb pnb vddq cnb vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=3.262 as=4.35 pd=24.24 ps=32.32 m=8       ; three devices at 37 ohm each
Xnab cnb an1 mnb vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=3.262 as=4.35 pd=24.24 ps=32.32 m=8
Xnob mnb gn vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=3.262 as=4.35 pd=24.24 ps=32.32 m=8
Xcmb mnb vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

Xrnc pad pnc vss sky130_fd_pr__res_high_po w=2.85 l=6.2 m=5
Xncc pnc vddq cnc vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=3.262 as=4.35 pd=24.24 ps=32.32 m=5
Xnac cnc an2 mnc vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=3.262 as=4.35 pd=24.24 ps=32.32 m=5
Xnoc mnc gn vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=3.262 as=4.35 pd=24.24 ps=32.32 m=5
Xcmc mnc vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7

Xrnd pad pnd vss sky130_fd_pr__res_high_po w=2.85 l=6.2 m=3
Xncd pnd vddq cnd vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=3.262 as=4.35 pd=24.24 ps=32.32 m=3
Xnad cnd an3 mnd vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=3.262 as=4.35 pd=24.24 ps=32.32 m=3
Xnod mnd gn vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=3.262 as=4.35 pd=24.24 ps=32.32 m=3
Xcmd mnd vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7

* PULL-UP LEGS
* All 24 units follow d, so every 1 is held at about 40 ohm and the stored current returns to vddq
* through conducting legs. The switch is kept under 9% of the leg, so that the reverse current
* lifts its drain less than 0.1 V above its well.
Xrp pad pp vss sky130_fd_pr__res_high_po w=2.85 l=6.2 m=24
Xps pp gp vddq vddq sky130_fd_pr__pfet_01v8 w=45 l=0.15 ad=6.525 as=8.7 pd=48 ps=64 m=24

* WIRE ESTIMATES
Cwpad pad vss 30f

.ends tx_driver_legs
