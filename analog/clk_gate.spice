.subckt clk_gate clk en gclk park vdd vss

* CLOCK DELAY CHAIN
xp1 c1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x nmos
xn1 c1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xp2 c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x nmos
xn2 c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xp3 c3 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x nmos
xn3 c3 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xp4 c4 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x nmos
xn4 c4 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xp5 c5 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x nmos
xn5 c5 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xp6 c6 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x nmos
xn6 c6 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* ENABLE LATCH
* The write stacks conduct only while clk and its copies five and six
* inverters later are all low. The latch closes three inverter delays before
* the gate opens on c4 and opens again after the gate has closed, so an
* enable edge at any phase gives a whole pulse or none.
xpw1 pw1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14 $ write stack, 2x the nmos
xpw2 pw2 c6 pw1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=1.14 ps=1.14 $ late opening
xpw3 lb clk pw2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14 $ early closing
xnw3 lb c1 nw2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72  $ early closing
xnw2 nw2 c5 nw1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=0.72 ps=0.72 $ late opening
xnw1 nw1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42  $ write stack
xpl l lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ forward inverter
xnl l lb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ forward inverter

* KEEPER
* Held only while clk is high, so the write stacks never fight it and the
* loop regenerates quickly from a late enable edge.
xpk1 pk1 l vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72  $ minimum
xpk2 lb c1 pk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72  $ on while clk is high
xnk2 lb clk nk1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72 $ on while clk is high
xnk1 nk1 l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42  $ minimum

* GATE
xpn1 gb c4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ nand pull-up, a fast gb rise keeps the duty error flat over corners
xpn2 gb l vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ same
xnn2 gb c4 nn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14  $ stack of two, 2x
xnn1 nn1 l vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26  $ stack of two, 2x

* CLOCK BUFFER
* gclk carries six mux selects and about 20 fF of wire. The serialiser sends
* on both of its edges, so the nand's pull-ups and the pmos widths below are
* set for equal rise and fall delays from clk, within 8 ps at every corner.
xpg1 g1 gb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10      $ 1.9 um on gb
xng1 g1 gb vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84      $ half the pmos
xpg2 g2 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.943 as=0.943 pd=7.08 ps=7.08      $ under 2x the nmos, trims the duty error
xng2 g2 g1 vss vss sky130_fd_pr__nfet_01v8 w=1.89 l=0.15 ad=0.548 as=0.548 pd=4.36 ps=4.36      $ fanout of three
xpo gclk g2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.480 as=3.480 pd=24.58 ps=24.58     $ 40 fF in 70 ps at ss
xno gclk g2 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66   $ falls in 64 ps at ss

* PARK
* The latched enable is passed on while c4 is high, so park moves together
* with the pulse that the gate gives or withholds on that edge. It rises where
* the first missing pulse would have risen and falls on the first gated edge.
xpp1 pp1 l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14 $ clocked inverter
xpp2 pk c3 pp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
xnp2 pk c4 np1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72
xnp1 np1 l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42
xpq pkb pk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnq pkb pk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpr1 pr1 pkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72 $ keeper, on while c4 is low
xpr2 pk c4 pr1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42
xnr2 pk c3 nr1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72
xnr1 nr1 pkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42
* The output is weak and its pull-up weaker still. A mux input reaches the
* replica's output sooner than its select does, so park falls a little after
* the first gated gclk edge and rises about 60 ps before the missing one.
xpo2 park pkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two replica mux inputs and wire
xno2 park pkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* WIRE ESTIMATES
cwpk pk vss 0.3f
cwpkb pkb vss 0.3f
cwpark park vss 1f
cwc1 c1 vss 0.5f
cwc2 c2 vss 0.3f
cwc3 c3 vss 0.3f
cwc4 c4 vss 0.5f
cwc5 c5 vss 0.3f
cwc6 c6 vss 0.3f
cwl l vss 0.3f
cwlb lb vss 0.3f
cwgb gb vss 0.3f
cwg1 g1 vss 0.3f
cwg2 g2 vss 0.5f
cwg gclk vss 1f
.ends clk_gate
