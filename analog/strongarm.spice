.subckt strongarm inp inn clk outp outn vdd vss

* INPUT PAIR
Xinp xn inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; 1.5 um2, about 5 mV pair sigma
Xinn xp inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; kickback grows with this area

* TAIL
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; fast first discharge, about 8 fF on clk

* NMOS LATCH
* outn falls when inp is above inn. Offset here reaches the input at about half its
* size, because the pair has little gain at a 1.35 V common mode, so these are longer
* than minimum.
Xlatn outn outp xn vss sky130_fd_pr__nfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58    ; matching against regeneration speed
Xlatp outp outn xp vss sky130_fd_pr__nfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* PMOS LATCH
Xldn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; regenerates around the 0.9 V common-mode dip
Xldp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* RESET
Xrsn outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1 um left 2 mV of hysteresis at ss
Xrsp outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrxn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; clears the latch sources, small to spare clk load
Xrxp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATES
Cwoutp outp vss 2f
Cwoutn outn vss 2f
Cwxp xp vss 1f
Cwxn xn vss 1f
Cwtail tail vss 1f

.ends strongarm
