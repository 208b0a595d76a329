.subckt phase_split in ck ckb vdd vss

* TRUE PATH
XA1N a1 in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fan-out of three into the driver
XA1P a1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2N ck a1 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 35 fF of slicer and latch clock load
XA2P ck a1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ rise matched to fall into the load

* COMPLEMENT PATH
* An always-on transmission gate stands in for the first inverter, so both paths
* have two stages of similar delay.
XTN in vdd b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTP in vss b1 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2N ckb b1 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2P ckb b1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6

* ALIGNMENT
XK1N b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, pulls the crossings together
XK1P b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2N a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2P a1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3N ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XK3P ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK4N ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XK4P ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cw1 a1 vss 1f $ wire estimate
Cw2 b1 vss 1f $ wire estimate
Cw3 ck vss 5f $ wire estimate, clock spine to the slicers
Cw4 ckb vss 5f $ wire estimate
.ends phase_split
