.subckt deserialiser even odd ck ckb rst q0 q1 q2 q3 q4 q5 q6 q7 bclk vdd vss

* DIVIDERS
* Clocked by ckb so that the load edge falls well after the taps move on
* ck falling, at every corner.
xdiv400 ckb rst c2 c2b vdd vss div2
xdiv200 c2 rst c4 c4b vdd vss div2
xbclk c4b c4b vss bclk vdd vss mux2

* EVEN SHIFT CHAIN
* Latches alternate between ck and ckb. Every tap is a ckb latch, so all
* taps move together just after ck falls. The even chain has one more stage,
* because at equal depth the odd tap holds the older decision, and the first
* bit of a byte is an even one.
xes even ck es vdd vss tspc_latch
xe1 es ckb e1 vdd vss tspc_latch
xe1h e1 ck e1h vdd vss tspc_latch
xe2 e1h ckb e2 vdd vss tspc_latch
xe2h e2 ck e2h vdd vss tspc_latch
xe3 e2h ckb e3 vdd vss tspc_latch
xe3h e3 ck e3h vdd vss tspc_latch
xe4 e3h ckb e4 vdd vss tspc_latch
xe4h e4 ck e4h vdd vss tspc_latch
xe5 e4h ckb e5 vdd vss tspc_latch

* ODD SHIFT CHAIN
* The odd slicer output moves just after ck falls, so it enters on a ck latch.
xos odd ck os vdd vss tspc_latch
xo1 os ckb o1 vdd vss tspc_latch
xo1h o1 ck o1h vdd vss tspc_latch
xo2 o1h ckb o2 vdd vss tspc_latch
xo2h o2 ck o2h vdd vss tspc_latch
xo3 o2h ckb o3 vdd vss tspc_latch
xo3h o3 ck o3h vdd vss tspc_latch
xo4 o3h ckb o4 vdd vss tspc_latch

* WORD REGISTER
* Loaded on the rising edge of c4, half a byte away from the rising edge of bclk.
* q0 is the oldest bit and comes from the even chain.
xm0 e5 c4b m0 vdd vss tspc_latch
xm1 o4 c4b m1 vdd vss tspc_latch
xm2 e4 c4b m2 vdd vss tspc_latch
xm3 o3 c4b m3 vdd vss tspc_latch
xm4 e3 c4b m4 vdd vss tspc_latch
xm5 o2 c4b m5 vdd vss tspc_latch
xm6 e2 c4b m6 vdd vss tspc_latch
xm7 o1 c4b m7 vdd vss tspc_latch
xs0 m0 c4 q0 vdd vss tspc_latch
xs1 m1 c4 q1 vdd vss tspc_latch
xs2 m2 c4 q2 vdd vss tspc_latch
xs3 m3 c4 q3 vdd vss tspc_latch
xs4 m4 c4 q4 vdd vss tspc_latch
xs5 m5 c4 q5 vdd vss tspc_latch
xs6 m6 c4 q6 vdd vss tspc_latch
xs7 m7 c4 q7 vdd vss tspc_latch

* WIRE ESTIMATES
cwck ck vss 5.6f
cwckb ckb vss 5.6f
cwc2 c2 vss 1f
cwc4 c4 vss 4f
cwc4b c4b vss 4f
.ends deserialiser
