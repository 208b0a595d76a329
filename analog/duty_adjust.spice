* INVERTER
.subckt duty_adjust_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest drive, so the loads set the delay
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends duty_adjust_inv

* EDGE INVERTER
.subckt duty_adjust_edge a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends duty_adjust_edge

* BUFFER
.subckt duty_adjust_drv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends duty_adjust_drv

* SWITCHED LOAD
.subckt duty_adjust_load node ena vdd vss units=1
XS node ena x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units}
XC vdd x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} $ sets the step
.ends duty_adjust_load

* LOADED STAGE PAIR
* Only the first node is loaded. It rises when the line output falls, where
* the nfet switch passes the whole load, so a unit weighs nearly twice what
* it would on a falling node.
.subckt duty_adjust_pair a y e5 e4 e3 ex vdd vss
X1 a m vdd vss duty_adjust_inv
X2 m y vdd vss duty_adjust_inv
XL5 m e5 vdd vss duty_adjust_load units=4
XL4 m e4 vdd vss duty_adjust_load units=2
XL3 m e3 vdd vss duty_adjust_load units=1
XLX m ex vdd vss duty_adjust_load units=1
Cw1 m vss 1f $ wire estimate
Cw2 y vss 1f $ wire estimate
.ends duty_adjust_pair

* LINE
* Bits 5 to 3 load every pair alike and bits 2 to 0 are spread along the
* line, so a unit weighs the same wherever it sits and every step is near one
* unit.
.subckt duty_adjust_line in out en5 en4 en3 en2 en1 en0 vdd vss
XP1 in s1 en5 en4 en3 en2 vdd vss duty_adjust_pair
XP2 s1 s2 en5 en4 en3 en1 vdd vss duty_adjust_pair
XP3 s2 s3 en5 en4 en3 en2 vdd vss duty_adjust_pair
XP4 s3 s4 en5 en4 en3 en0 vdd vss duty_adjust_pair
XP5 s4 s5 en5 en4 en3 en2 vdd vss duty_adjust_pair
XP6 s5 s6 en5 en4 en3 en1 vdd vss duty_adjust_pair
XP7 s6 s7 en5 en4 en3 en2 vdd vss duty_adjust_pair
XP8 s7 out en5 en4 en3 vss vdd vss duty_adjust_pair $ last unit is a dummy
.ends duty_adjust_line

* CODE BUFFER
.subckt duty_adjust_buf a y vdd vss
XN1 x a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN2 y x vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the switch gates against kickback
XP2 y x vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends duty_adjust_buf

.subckt duty_adjust in duty5 duty4 duty3 duty2 duty1 duty0 out vdd vss

* CODE LINES
* The sign bit is inverted into en5, so the trim line holds 32 + duty units
* and the reference line 32.
XB5 duty5 d5 vdd vss duty_adjust_buf
XB5N d5 en5 vdd vss duty_adjust_drv
XB4 duty4 en4 vdd vss duty_adjust_buf
XB3 duty3 en3 vdd vss duty_adjust_buf
XB2 duty2 en2 vdd vss duty_adjust_buf
XB1 duty1 en1 vdd vss duty_adjust_buf
XB0 duty0 en0 vdd vss duty_adjust_buf

* INPUT BUFFER
XI0N n0 in vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.139 as=0.139 pd=1.54 ps=1.54 $ same load on clk_rx as its dummy
XI0P n0 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 ad=0.331 as=0.331 pd=2.86 ps=2.86
XI1 n0 s0 vdd vss duty_adjust_drv
XI2 s0 s1 vdd vss duty_adjust_drv
Cw0 n0 vss 1f $ wire estimate
Cw1 s0 vss 1f $ wire estimate
Cw11 s1 vss 1f $ wire estimate

* REFERENCE AND TRIM LINES
* The reference line runs on the inverted clock, so both lines time their
* falling output edge through rising loaded nodes and track over corners.
XLA s1 la vdd vss vss vss vss vss vdd vss duty_adjust_line
XLB s0 lb en5 en4 en3 en2 en1 en0 vdd vss duty_adjust_line

* EDGE LATCH
* Set by the falling edge of la (the rising clock edge) and cleared by the
* falling edge of lb, whichever comes first, so the rising output edge never
* depends on the code. The clear also holds while la is high and lb low,
* which fixes the state at the operating point and while the clock is parked.
XEA la ea vdd vss duty_adjust_edge
XEB lb eb vdd vss duty_adjust_edge

* set pulse
XDA1 ea da1 vdd vss duty_adjust_inv
XDA2 da1 da2 vdd vss duty_adjust_inv
XDA3 da2 da3 vdd vss duty_adjust_inv
XDA4 da3 da4 vdd vss duty_adjust_inv
XDA5 da4 da5 vdd vss duty_adjust_inv
XSN1 sn ea sm vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XSN2 sm da5 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
XSP1 sn ea vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XSP2 sn da5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98

* clear pulse and hold
XDB1 eb db1 vdd vss duty_adjust_inv
XDB2 db1 db2 vdd vss duty_adjust_inv
XDB3 db2 db3 vdd vss duty_adjust_inv
XDB4 db3 db4 vdd vss duty_adjust_inv
XDB5 db4 db5 vdd vss duty_adjust_inv
XRN1 rn eb rm vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XRN2 rm db5 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58 $ wide, so the hold device barely adds
XRN3 rm la vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hold only
XRP1 rn eb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XRP2 rn db5 rp vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.18 pd=2.98 ps=1.5
XRP3 rp la vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.35 pd=1.5 ps=2.98

* set-reset latch
* The clear reaches q one stage later than the set, which takes back the
* extra input stage of the reference line.
XQN1 q sn qm vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XQN2 qm qb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58
XQP1 q sn vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XQP2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XBN1 qb rn bm vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XBN2 bm q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58
XBP1 qb rn vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XBP2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98

* OUTPUT
XO1 q ob vdd vss duty_adjust_edge
XO2 ob out vdd vss duty_adjust_drv $ div2 clock and rate mux input

* WIRE ESTIMATES
Cw2 ea vss 1f
Cw3 eb vss 1f
Cw4 sn vss 1f
Cw5 rn vss 1f
Cw6 q vss 1f
Cw7 qb vss 1f
Cw8 da5 vss 1f
Cw9 db5 vss 1f
Cw10 out vss 2f
Cw12 ob vss 1f
.ends duty_adjust
