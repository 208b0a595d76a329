.subckt tspc_latch d clk q vdd vss

* INPUT STAGE
* The latch is transparent while clk is high. Only the nmos side is clocked. While clk is low x can still rise, which
* leaves q floating at its last value, so q is dynamic for up to 2.5 ns.
xp1 x d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ about 2x the stacked nmos
xn1 x clk n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72  $ clock device next to x limits charge sharing
xn2 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42  $ minimum

* OUTPUT STAGE
xp2 q x vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10   $ drives a mux input and about 3 fF of wire
xn3 q clk n2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.096 pd=1.86 ps=0.94  $ stack of two against xp2
xn4 n2 x vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.096 as=0.186 pd=0.94 ps=1.86  $ same as xn3

* WIRE ESTIMATES
cwx x vss 0.3f
cwq q vss 0.5f
.ends tspc_latch
