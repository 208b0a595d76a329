.subckt serialiser d0 d1 d2 d3 d4 d5 d6 d7 clk rst bclk dout dprev vdd vss

* DIVIDERS
* The 400 MHz divider runs on clkn, so the half-rate streams move after clk
* falls plus the divider delay and are captured a whole clk period later.
* On clk the divider and mux delay at ss would use up the half period.
xdiv400 clkn rst c2 c2b vdd vss div2
xdiv200 c2 rst c4 c4b vdd vss div2
xbclk c4 c4 vss bclk vdd vss mux2

* 8 TO 4 AT 200 MHZ
* Every bit is captured on the falling edge of c4, half a byte after bclk
* launched it. The second bit of each pair waits in a low-phase latch.
xla0 d0 c4 pa0 vdd vss tspc_latch
xla1 d1 c4 pa1 vdd vss tspc_latch
xla2 d2 c4 pa2 vdd vss tspc_latch
xla3 d3 c4 pa3 vdd vss tspc_latch
xlb0 d4 c4 pm0 vdd vss tspc_latch
xlb1 d5 c4 pm1 vdd vss tspc_latch
xlb2 d6 c4 pm2 vdd vss tspc_latch
xlb3 d7 c4 pm3 vdd vss tspc_latch
xlc0 pm0 c4b pb0 vdd vss tspc_latch
xlc1 pm1 c4b pb1 vdd vss tspc_latch
xlc2 pm2 c4b pb2 vdd vss tspc_latch
xlc3 pm3 c4b pb3 vdd vss tspc_latch
xmq0 pa0 pb0 c4 p0 vdd vss mux2
xmq1 pa1 pb1 c4 p1 vdd vss mux2
xmq2 pa2 pb2 c4 p2 vdd vss mux2
xmq3 pa3 pb3 c4 p3 vdd vss mux2

* 4 TO 2 AT 400 MHZ
xle0 p0 c2 ea vdd vss tspc_latch
xle2 p2 c2 em vdd vss tspc_latch
xle4 em c2b eb vdd vss tspc_latch
xlo1 p1 c2 oa vdd vss tspc_latch
xlo3 p3 c2 om vdd vss tspc_latch
xlo5 om c2b ob vdd vss tspc_latch
xmeven ea eb c2 ein vdd vss mux2
xmodd oa ob c2 oin vdd vss mux2

* LATCH CLOCKS
* The final latches run on copies of clk made by the same select path as the
* output muxes. Each latch then opens slightly after its mux has turned away
* from it, so no mux input moves while it is selected. dprev takes e and o
* half a period later, which puts it exactly one UI behind dout.
xclkp vss vdd clk clkp vdd vss mux2
xclkn vdd vss clk clkn vdd vss mux2

* FINAL 2 TO 1 AT 800 MHZ
xlfe ein clkp e vdd vss tspc_latch
xlfo oin clkp om1 vdd vss tspc_latch
xlfp om1 clkn o vdd vss tspc_latch
xlde e clkn ed vdd vss tspc_latch
xldo o clkp od vdd vss tspc_latch
xmout e o clk dout vdd vss mux2
xmprev od ed clk dprev vdd vss mux2

* WIRE ESTIMATES
cwclk clk vss 4f
cwclkp clkp vss 2f
cwclkn clkn vss 2f
cwc2 c2 vss 3f
cwc2b c2b vss 2f
cwc4 c4 vss 4f
cwc4b c4b vss 2f
cwein ein vss 1f
cwoin oin vss 1f
cwe e vss 1f
cwo o vss 1f
cwed ed vss 1f
cwod od vss 1f
.ends serialiser
