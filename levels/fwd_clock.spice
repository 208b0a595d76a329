.subckt fwd_clock clk ck ckb vdd vss

* REPLICA MUXES
* Same cell, select and load as the dout and dprev muxes, with the data
* inputs tied, so the pair tracks the data delay over corners.
xmck vss vdd clk ck vdd vss mux2
xmckb vdd vss clk ckb vdd vss mux2

* WIRE ESTIMATES
cwclk clk vss 2f
.ends fwd_clock
