.subckt mux2 a b sel y vdd vss

* SELECT SPLIT
* sp comes through two inverters and sn through three, sized so that each
* path holds about as much rising as falling delay. The two paths then stay
* matched when the pmos to nmos strength moves with the corner. The dummy
* gate on tb sets the short path's delay.
xpt1 tb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum, 2x nmos
xnt1 tb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xpdm vdd tb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98    $ dummy gate, sets the short path's delay
xndm vss tb vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78    $ dummy gate
xpt2 sp tb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ drives 1.9 um of select gates
xnt2 sp tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc1 ca sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ same as the short path's input
xnc1 ca sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc2 cb ca vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ slow middle stage, fanout of three
xnc2 cb ca vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc3 sn cb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62   $ fast last stage
xnc3 sn cb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10

* INPUT A, ENABLED WHILE SEL IS LOW
xpa1 pa a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.10 ps=1.56  $ pmos stack 2x the nmos stack
xpa2 yb sp pa vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.10 ps=1.56  $ select devices next to yb
xna2 yb sn na vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.096 pd=1.86 ps=0.94  $ stack of two drives yb and 4 fF of output gate
xna1 na a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.096 as=0.186 pd=0.94 ps=1.86  $ same as xna2

* INPUT B, ENABLED WHILE SEL IS HIGH
xpb1 pb b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.10 ps=1.56  $ as input a
xpb2 yb sn pb vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.10 ps=1.56  $ as input a
xnb2 yb sp nb vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.096 pd=1.86 ps=0.94  $ as input a
xnb1 nb b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.096 as=0.186 pd=0.94 ps=1.86  $ as input a

* OUTPUT BUFFER
xpo y yb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62  $ 30 fF in about 60 ps at tt
xno y yb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10  $ half the pmos

* WIRE ESTIMATES
cwtb tb vss 0.3f
cwca ca vss 0.3f
cwcb cb vss 0.3f
cwsn sn vss 0.5f
cwsp sp vss 0.5f
cwyb yb vss 0.5f
cwy y vss 1f
.ends mux2
