* INVERTER
.subckt delay_line_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.139 as=0.139 pd=1.54 ps=1.54 $ near the smallest drive, so the loads set the delay
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 ad=0.331 as=0.331 pd=2.86 ps=2.86 $ rise matched to fall at tt
.ends delay_line_inv

* BUFFER
.subckt delay_line_drv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the line inverter, for short edges
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends delay_line_drv

* TRANSMISSION GATE
.subckt delay_line_tg a y en enb vdd vss
XN a en y vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ halves share the edge, so rise and fall stay alike
XP a enb y vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends delay_line_tg

* SWITCHED LOAD
* The load is a pfet with source, drain and body on vdd. It stays inverted while its
* gate is below about 1.2 V, so it is close to linear over the swing the nfet switch passes.
.subckt delay_line_load node ena vdd vss units=8
XS node ena x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} $ small off-state junction on the node
XC vdd x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} $ one code step per polarity
.ends delay_line_load

* LOADED STAGE PAIR
* Both nodes of a pair carry the same load, so rising and falling edges gain the same
* delay and the high time is kept.
.subckt delay_line_pair a y e6 e5 e4 ex vdd vss
X1 a m vdd vss delay_line_inv
X2 m y vdd vss delay_line_inv
XL6A m e6 vdd vss delay_line_load units=4
XL6B y e6 vdd vss delay_line_load units=4
XL5A m e5 vdd vss delay_line_load units=2
XL5B y e5 vdd vss delay_line_load units=2
XL4A m e4 vdd vss delay_line_load units=1
XL4B y e4 vdd vss delay_line_load units=1
XLXA m ex vdd vss delay_line_load units=1
XLXB y ex vdd vss delay_line_load units=1
Cw1 m vss 1f $ wire estimate
Cw2 y vss 1f $ wire estimate
.ends delay_line_pair

* HALF LINE
* Every pair holds 4, 2 and 1 units of bits 6, 5 and 4 and one more unit of a lower
* bit or the dummy, spread along the line. A carry such as 63 to 64 then changes each
* pair by at most one unit, so an edge inside the line when the code steps moves by
* about one step. With each bit in a block of its own, that step moved the rising edge
* of a pulse in flight by up to 0.8 ns and cut the pulse.
.subckt delay_line_half in out ena6 ena5 ena4 ena3 ena2 ena1 ena0 vdd vss
XP01 in  s1  ena6 ena5 ena4 ena3 vdd vss delay_line_pair
XP02 s1  s2  ena6 ena5 ena4 ena2 vdd vss delay_line_pair
XP03 s2  s3  ena6 ena5 ena4 ena3 vdd vss delay_line_pair
XP04 s3  s4  ena6 ena5 ena4 ena1 vdd vss delay_line_pair
XP05 s4  s5  ena6 ena5 ena4 ena3 vdd vss delay_line_pair
XP06 s5  s6  ena6 ena5 ena4 ena2 vdd vss delay_line_pair
XP07 s6  s7  ena6 ena5 ena4 ena3 vdd vss delay_line_pair
XP08 s7  s8  ena6 ena5 ena4 ena0 vdd vss delay_line_pair
XP09 s8  s9  ena6 ena5 ena4 ena3 vdd vss delay_line_pair
XP10 s9  s10 ena6 ena5 ena4 ena2 vdd vss delay_line_pair
XP11 s10 s11 ena6 ena5 ena4 ena3 vdd vss delay_line_pair
XP12 s11 s12 ena6 ena5 ena4 ena1 vdd vss delay_line_pair
XP13 s12 s13 ena6 ena5 ena4 ena3 vdd vss delay_line_pair
XP14 s13 s14 ena6 ena5 ena4 ena2 vdd vss delay_line_pair
XP15 s14 s15 ena6 ena5 ena4 ena3 vdd vss delay_line_pair
XP16 s15 out ena6 ena5 ena4 vss vdd vss delay_line_pair $ last unit is the dummy
.ends delay_line_half

* CODE BUFFER
.subckt delay_line_buf a y vdd vss
XN1 x a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN2 y x vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the switch gates against kickback
XP2 y x vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends delay_line_buf

.subckt delay_line in code6 code5 code4 code3 code2 code1 code0 range out vdd vss

* CODE LINES
XB6 code6 ena6 vdd vss delay_line_buf
XB5 code5 ena5 vdd vss delay_line_buf
XB4 code4 ena4 vdd vss delay_line_buf
XB3 code3 ena3 vdd vss delay_line_buf
XB2 code2 ena2 vdd vss delay_line_buf
XB1 code1 ena1 vdd vss delay_line_buf
XB0 code0 ena0 vdd vss delay_line_buf
XR0 range rangeb vdd vss delay_line_inv
XR1 rangeb rangep vdd vss delay_line_inv

* INPUT BUFFER
XI0 in n0 vdd vss delay_line_inv
XI1 n0 s0 vdd vss delay_line_inv
Cw0 s0 vss 1f $ wire estimate

* FIRST HALF
XHA s0 a ena6 ena5 ena4 ena3 ena2 ena1 ena0 vdd vss delay_line_half

* SECOND HALF
* At range=1 the clock runs through both halves with the same code, which doubles
* every step. At range=0 the second half is held low and draws no power.
XA0 a ai vdd vss delay_line_inv
XA1 ai ap vdd vss delay_line_drv
XGT ap bi rangep rangeb vdd vss delay_line_tg
XGN bi rangeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parks the second half
XHB bi b ena6 ena5 ena4 ena3 ena2 ena1 ena0 vdd vss delay_line_half
XB0 b bn vdd vss delay_line_inv
XB1 bn bp vdd vss delay_line_drv
Cw1 ap vss 1f $ wire estimate
Cw2 bp vss 1f $ wire estimate

* RANGE SELECT
XTA ap mx rangeb rangep vdd vss delay_line_tg
XTB bp mx rangep rangeb vdd vss delay_line_tg
Cw3 mx vss 1f $ wire estimate

* OUTPUT BUFFER
XO0 mx mo vdd vss delay_line_drv
XON out mo vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp edges into the phase splitter
XOP out mo vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
Cw4 out vss 2f $ wire estimate
.ends delay_line
