* SLICER WITH A SET OFFSET AND HYSTERESIS
* The threshold sits at standin_offset, moved by half of standin_hysteresis
* against the previous decision, so it is standin_offset + h/2 after a low
* and standin_offset - h/2 after a high. Only analog elements are used,
* because XSPICE state is not cleared between transients without a reset.
.subckt strongarm inp inn clk outp outn vdd vss
bcmp cmp vss v = 0.9*(1 + tanh(1e5*(v(inp,inn) - standin_offset + standin_hysteresis*(v(last) - 0.9)/1.8)))
btrack vss track i = 1m*(v(cmp) - v(track))*0.5*(1 - tanh(20*(v(clk) - 0.9)))
ctrack track vss 10f
rtrack track vss 1e12
blast vss last i = 1m*(v(track) - v(last))*0.5*(1 + tanh(20*(v(clk) - 0.9)))
clast last vss 10f
rlast last vss 1e12
boutn outn vss v = 1.8 - 1.8*0.25*(1 + tanh(20*(v(clk) - 0.9)))*(1 + tanh(20*(v(track) - 0.9)))
boutp outp vss v = 1.8 - 1.8*0.25*(1 + tanh(20*(v(clk) - 0.9)))*(1 - tanh(20*(v(track) - 0.9)))
.ends strongarm

* CLOCK BUFFER DEVICES
.model standin_nmos nmos level=1 vto=0.45 kp=300u
.model standin_pmos pmos level=1 vto=-0.45 kp=120u
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
mn d g s b standin_nmos w={w*1e-6} l={l*1e-6}
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
mp d g s b standin_pmos w={w*1e-6} l={l*1e-6}
.ends sky130_fd_pr__pfet_01v8
