.subckt word_clock clk rst wclk vdd vss

xdiv400 clk rst c2 c2b vdd vss div2
xdiv200 c2 rst c4 c4b vdd vss div2
xdiv100 c4 rst wclk wclkb vdd vss div2

* WIRE ESTIMATES
cwclk clk vss 2f
cwc2 c2 vss 1f
cwc4 c4 vss 1f
cwwclk wclk vss 3f
.ends word_clock
