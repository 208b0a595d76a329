* INVERTER
.subckt clk_rx_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clk_rx_inv

* WEAK INVERTER
.subckt clk_rx_keep a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a third of the path inverter, aligns without fighting
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clk_rx_keep

.subckt clk_rx ckp ckn en ck vdd vss

* ENABLE
XEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* BIAS
XBS rt enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBR rt nb vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 43 kohm, a reference near 22 uA
XBD nb nb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long channel for mirror accuracy, low Vdsat for the 1.3 V common mode
XBO nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ shuts the tails off
Cw0 nb vss 2f $ wire estimate

* INPUT STAGE
* Poly loads drop about 0.45 V at balance, so the pair's drains stay above its gates
* less one threshold up to a common mode of vdd and the stage keeps its gain there.
* The cross-coupled pair on its own tail sets the hysteresis by the ratio of the tails.
XT1 t1 nb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ four times the reference
XM1 o1n ckp t1 vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ standard Vt, its body effect keeps it saturated at the top common mode
XM2 o1p ckn t1 vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR1 vdd o1n vss sky130_fd_pr__res_high_po w=0.69 l=11 $ about 5.7 kohm, tracks the bias resistor over corners
XR2 vdd o1p vss sky130_fd_pr__res_high_po w=0.69 l=11
XTX tx nb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 $ three quarters of the pair's tail, so ff hot keeps 35 mV
XX1 o1n o1p tx vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for loop gain near 2 with the poly loads
XX2 o1p o1n tx vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw1 o1n vss 3f $ wire estimate, loads and second stage
Cw2 o1p vss 3f $ wire estimate
Cw9 t1 vss 1f $ wire estimate
Cw10 tx vss 1f $ wire estimate

* SECOND STAGE
* Two mirror-load stages of opposite sense feed complementary paths, so the
* uneven rise and fall of a single-ended stage averages out in the cross-coupled inverters.
XT2 t2 nb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ as much as the first tail, keeps rise and fall within 15 ps at ss
XA1 na o1p t2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2 o2a o1n t2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA3 na na va vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA4 o2a na va vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAH va enb vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 20 mV at full current
Cw11 va vss 1f $ wire estimate
XT3 t3 nb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XB1 o2b o1p t3 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2 nbb o1n t3 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3 nbb nbb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB4 o2b nbb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* While off the inputs turn both pairs of the first mirror on, so pulling o2a low
* would draw current from vdd through them. The header cuts that path.
XPA o2a enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds ck low when off
XPB o2b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw3 o2a vss 2f $ wire estimate
Cw4 o2b vss 2f $ wire estimate

* OUTPUT
XIA1 o2a xa vdd vss clk_rx_inv
XIB1 o2b xb vdd vss clk_rx_inv
XKA1 xa xb vdd vss clk_rx_keep
XKB1 xb xa vdd vss clk_rx_keep
XIA2 xa ck vdd vss clk_rx_inv
XIB2 xb ckd vdd vss clk_rx_inv
XKA2 ck ckd vdd vss clk_rx_keep
XKB2 ckd ck vdd vss clk_rx_keep
XDN vss ckd vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.139 as=0.139 pd=1.54 ps=1.54 $ matches the delay line input on ck
XDP vdd ckd vdd vdd sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 ad=0.331 as=0.331 pd=2.86 ps=2.86
Cw5 xa vss 1f $ wire estimate
Cw6 xb vss 1f $ wire estimate
Cw7 ck vss 2f $ wire estimate
Cw8 ckd vss 2f $ wire estimate
.ends clk_rx
