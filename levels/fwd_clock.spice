.subckt fwd_clock clk park ck ckb vdd vss

* REPLICA MUXES
* Same cell, select and load as the dout and dprev muxes, so the pair tracks
* the data delay over corners. The inputs that would be tied low take park
* instead, which holds both outputs high while the gate is shut.
xmck park vdd clk ck vdd vss mux2
xmckb vdd park clk ckb vdd vss mux2

* WIRE ESTIMATES
cwclk clk vss 2f
.ends fwd_clock
