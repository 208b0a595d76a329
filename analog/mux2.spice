.subckt mux2 a b sel y vdd vss

* SELECT SPLIT
* The true select passes an always-on transmission gate so that it arrives
* together with the inverted one. Without it the output edge on a select
* change moves by one inverter delay with the data polarity.
xpi sn sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 2x nmos for equal edges
xni sn sel vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ sn falls onto two wide pmos gates
xpt sel vss sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ pass gate sized to match the inverter delay
xnt sel vdd sp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same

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
cwsn sn vss 0.5f
cwsp sp vss 0.5f
cwyb yb vss 0.5f
cwy y vss 1f
.ends mux2
