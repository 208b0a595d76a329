.subckt sr_latch s r q qb vdd vss

* FIRST INVERTERS
* s and r are active low. Only these gates load the slicer outputs, and their state at the
* start of an evaluation does not depend on the held decision, which keeps hysteresis out.
Xsan sh s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; trip point about 0.8 V, under the common-mode dip of the slicer
Xsap sh s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xran rh r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrap rh r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND INVERTERS
Xsbn sl sh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsbp sl sh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrbn rl rh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrbp rl rh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT DRIVERS
Xqp q sl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; drives 10 fF of deserialiser load
Xqn q rh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqbp qb rl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xqbn qb sh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* KEEPER
Xkqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42     ; weak, the drivers must overpower it
Xkqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkqbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkqbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE ESTIMATES
Cwq q vss 1f
Cwqb qb vss 1f
Cwsh sh vss 0.5f
Cwrh rh vss 0.5f
Cwsl sl vss 0.5f
Cwrl rl vss 0.5f

.ends sr_latch
