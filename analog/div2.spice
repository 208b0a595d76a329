.subckt div2 clk rst q qb vdd vss

* LOCAL CLOCK
xpk ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 2x nmos
xnk ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, four gate loads

* MASTER, TRANSPARENT WHILE CLK IS LOW
xpt1 qb clk ma vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate
xnt1 qb ckb ma vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate
xpm1 pm1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14 $ nor pull-up stack
xpm2 mb ma pm1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14  $ nor pull-up stack
xnm1 mb ma vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
xnm2 mb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpf1 pf1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72 $ weak keeper
xpf2 ma ckb pf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72 $ keeper on while clk is high
xnf2 ma clk nf1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72 $ keeper on while clk is high
xnf1 nf1 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 $ weak keeper

* SLAVE, TRANSPARENT WHILE CLK IS HIGH
xpt2 mb ckb sa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate
xnt2 mb clk sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate
xps1 ps1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.252 pd=3.94 ps=1.98 $ q drives mux selects and latch clocks
xps2 q sa ps1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.252 pd=3.94 ps=1.98   $ same
xns1 q sa vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86   $ balanced against the pmos stack
xns2 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ reset only
xpg1 pg1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72  $ weak keeper
xpg2 sa clk pg1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72 $ keeper on while clk is low
xng2 sa ckb ng1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72 $ keeper on while clk is low
xng1 ng1 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42  $ weak keeper

* OUTPUT
xpq qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10  $ qb drives the feedback and low-phase latch clocks
xnq qb q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ half the pmos

* WIRE ESTIMATES
cwk ckb vss 0.5f
cwma ma vss 0.3f
cwmb mb vss 0.3f
cwsa sa vss 0.3f
cwq q vss 1f
cwqb qb vss 1f
.ends div2
