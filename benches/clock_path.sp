forwarded clock from the gate to both slicers' decisions
.include $ROOT/levels/fwd_clock.spice
.include $ROOT/levels/deserialiser.spice
.include $ROOT/channel/route.spice

* SCHEDULE
* One run. The supplies ramp with the gate shut, and the first clock edge
* parks the pair. A bring-up opening from 2.5 to 5 ns is followed by a reset
* of the RX dividers at 8.5 ns, as bring-up does, and the figures are taken
* from t0 on. Times count TX clock periods (tl) from t0, and every span is
* sized for ss. The gate opens four times, and enable edge j (0 to 7) sits
* j/8 of a period after a whole period, so the eight edges step through the
* whole period.
*   a1  full rate, range 0, code 0; duty -32, 31, 1, 2, 4, 8 and 16 from d1,
*       then duty 0 and codes 63, 64 and 127 while running; shut at s1
*   r1  range 1 and code 0 with the gate shut and the line empty
*   a2  full rate, range 1, code 0; 63, 64 and 127 while running; shut at s2
*   r2  half rate and a reset of the RX dividers, line empty
*   a3  half rate, range 1, reopened at code 127; shut at s3
*   a4  reopened after four periods with edges still in the line; shut at s4
*       after six periods
* The duty steps run at code 0: at code 127 and tt the line lost two of
* the 260 ps pulses that duty -32 leaves. Each duty code lasts three periods
* because duty_adjust alone takes up to 2.2 ns at ss. The step from 63 to 64
* is the carry through every bit, made while edges are in flight as the
* logic's one step a word is. The first edge after a code change or a
* reopening reads up to 230 ps long at ss and the post script takes the last
* edge but one, so every code and opening lasts until at least three edges
* have crossed the line whole at ff, where fewest are in flight. Each shut
* lasts until the line has drained at ss.
.param tramp=0.4n tl=1.25n t0=11n ph={tl/8}
.param a1={t0} d1={t0+7*tl} d2={t0+10*tl} d3={t0+13*tl} d4={t0+16*tl} d5={t0+19*tl} d6={t0+22*tl}
.param d7={t0+25*tl} z1={t0+28*tl} c63a={t0+29*tl} c64a={t0+31*tl} c127a={t0+37*tl}
.param s1={t0+38*tl+ph} r1={t0+46*tl}
.param a2={t0+46*tl+2*ph} c63b={t0+58*tl} c64b={t0+60*tl} c127b={t0+69*tl} s2={t0+70*tl+3*ph}
.param r2={t0+82*tl} a3={t0+83*tl+4*ph} s3={t0+87*tl+5*ph} a4={t0+91*tl+6*ph} s4={t0+97*tl+7*ph}
.param tend={t0+109.5*tl}

* SUPPLIES
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvddqck vddq_ck 0 pwl(0 0 {tramp} {vdd})

* CLOCK, RESETS AND GATE ENABLE
vclk clk_src 0 pulse(0 {vdd} 0.5n 40p 40p 585p 1.25n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {tramp} {vdd} 2n {vdd} 2.05n 0 8.5n 0 8.55n {vdd} 9.5n {vdd} 9.55n 0
+ {r2} 0 {r2+50p} {vdd} {r2+tl} {vdd} {r2+tl+50p} 0)
rrst rst_src rst_rx 200
ven en_src 0 pwl(0 0 2.5n 0 2.55n {vdd} 5n {vdd} 5.05n 0 {a1} 0 {a1+50p} {vdd} {s1} {vdd} {s1+50p} 0
+ {a2} 0 {a2+50p} {vdd} {s2} {vdd} {s2+50p} 0 {a3} 0 {a3+50p} {vdd} {s3} {vdd} {s3+50p} 0
+ {a4} 0 {a4+50p} {vdd} {s4} {vdd} {s4+50p} 0)
ren en_src gate_en 200

* RATE AND RANGE
vrg s_range 0 pwl(0 0 {r1} 0 {r1+30p} {vdd})
rrg s_range range 1k
vrh s_rate 0 pwl(0 0 {r2} 0 {r2+30p} {vdd})
rrh s_rate rate_half 1k

* DELAY CODE
* 0, 63, 64 and 127 at each range; 127 stays through both half-rate openings.
vd6 s_dly6 0 pwl(0 0 {c64a} 0 {c64a+30p} {vdd} {r1} {vdd} {r1+30p} 0 {c64b} 0 {c64b+30p} {vdd})
vd5 s_dly5 0 pwl(0 0 {c63a} 0 {c63a+30p} {vdd} {c64a} {vdd} {c64a+30p} 0 {c127a} 0 {c127a+30p} {vdd}
+ {r1} {vdd} {r1+30p} 0 {c63b} 0 {c63b+30p} {vdd} {c64b} {vdd} {c64b+30p} 0 {c127b} 0 {c127b+30p} {vdd})
vd4 s_dly4 0 pwl(0 0 {c63a} 0 {c63a+30p} {vdd} {c64a} {vdd} {c64a+30p} 0 {c127a} 0 {c127a+30p} {vdd}
+ {r1} {vdd} {r1+30p} 0 {c63b} 0 {c63b+30p} {vdd} {c64b} {vdd} {c64b+30p} 0 {c127b} 0 {c127b+30p} {vdd})
vd3 s_dly3 0 pwl(0 0 {c63a} 0 {c63a+30p} {vdd} {c64a} {vdd} {c64a+30p} 0 {c127a} 0 {c127a+30p} {vdd}
+ {r1} {vdd} {r1+30p} 0 {c63b} 0 {c63b+30p} {vdd} {c64b} {vdd} {c64b+30p} 0 {c127b} 0 {c127b+30p} {vdd})
vd2 s_dly2 0 pwl(0 0 {c63a} 0 {c63a+30p} {vdd} {c64a} {vdd} {c64a+30p} 0 {c127a} 0 {c127a+30p} {vdd}
+ {r1} {vdd} {r1+30p} 0 {c63b} 0 {c63b+30p} {vdd} {c64b} {vdd} {c64b+30p} 0 {c127b} 0 {c127b+30p} {vdd})
vd1 s_dly1 0 pwl(0 0 {c63a} 0 {c63a+30p} {vdd} {c64a} {vdd} {c64a+30p} 0 {c127a} 0 {c127a+30p} {vdd}
+ {r1} {vdd} {r1+30p} 0 {c63b} 0 {c63b+30p} {vdd} {c64b} {vdd} {c64b+30p} 0 {c127b} 0 {c127b+30p} {vdd})
vd0 s_dly0 0 pwl(0 0 {c63a} 0 {c63a+30p} {vdd} {c64a} {vdd} {c64a+30p} 0 {c127a} 0 {c127a+30p} {vdd}
+ {r1} {vdd} {r1+30p} 0 {c63b} 0 {c63b+30p} {vdd} {c64b} {vdd} {c64b+30p} 0 {c127b} 0 {c127b+30p} {vdd})
rd6 s_dly6 dly6 1k
rd5 s_dly5 dly5 1k
rd4 s_dly4 dly4 1k
rd3 s_dly3 dly3 1k
rd2 s_dly2 dly2 1k
rd1 s_dly1 dly1 1k
rd0 s_dly0 dly0 1k

* DUTY CODE
* -32, 31, 1, 2, 4, 8 and 16 from d1 to d7, three periods each, then 0.
vu5 s_duty5 0 pwl(0 0 {d1} 0 {d1+30p} {vdd} {d2} {vdd} {d2+30p} 0)
vu4 s_duty4 0 pwl(0 0 {d2} 0 {d2+30p} {vdd} {d3} {vdd} {d3+30p} 0 {d7} 0 {d7+30p} {vdd} {z1} {vdd} {z1+30p} 0)
vu3 s_duty3 0 pwl(0 0 {d2} 0 {d2+30p} {vdd} {d3} {vdd} {d3+30p} 0 {d6} 0 {d6+30p} {vdd} {d7} {vdd} {d7+30p} 0)
vu2 s_duty2 0 pwl(0 0 {d2} 0 {d2+30p} {vdd} {d3} {vdd} {d3+30p} 0 {d5} 0 {d5+30p} {vdd} {d6} {vdd} {d6+30p} 0)
vu1 s_duty1 0 pwl(0 0 {d2} 0 {d2+30p} {vdd} {d3} {vdd} {d3+30p} 0 {d4} 0 {d4+30p} {vdd} {d5} {vdd} {d5+30p} 0)
vu0 s_duty0 0 pwl(0 0 {d2} 0 {d2+30p} {vdd} {d4} {vdd} {d4+30p} 0)
ru5 s_duty5 duty5 1k
ru4 s_duty4 duty4 1k
ru3 s_duty3 duty3 1k
ru2 s_duty2 duty2 1k
ru1 s_duty1 duty1 1k
ru0 s_duty0 duty0 1k

* STATIC INPUTS
von s_on 0 pwl(0 0 {tramp} {vdd})
rodt s_on odt_en 1k

* The parked pair gives clk_rx no differential, so it is enabled only after
* the first clock edge has parked the pair.
vcken s_cken 0 pwl(0 0 1n 0 1.05n {vdd})
rcken s_cken ck_en 1k

* TX CLOCK
xgate clk gate_en gclk park vdd 0 clk_gate
cw_gclk gclk 0 15f
cw_park park 0 2f
xfwd gclk park ckt ckbt vdd 0 fwd_clock
cw_ckt ckt 0 8f
cw_ckbt ckbt 0 8f
xckp ckt ckbt 0 0 vddq_ck ckp_tx vddq_ck vddq_ck 0 tx_driver
xckn ckbt ckt 0 0 vddq_ck ckn_tx vddq_ck vddq_ck 0 tx_driver

* ROUTE AND TERMINATION
xroutep ckp_tx ckp_rx 0 route
xrouten ckn_tx ckn_rx 0 route
xodtp ckp_rx odt_en vdd vddq_ck 0 odt
xodtn ckn_rx odt_en vdd vddq_ck 0 odt

* RX CLOCK
xckrx ckp_rx ckn_rx ck_en ckr vdd 0 clk_rx
cw_ckr ckr 0 5f
xduty ckr duty5 duty4 duty3 duty2 duty1 duty0 ckw vdd 0 duty_adjust
cw_ckw ckw 0 3f
xdivrx ckw rst_rx ckh ckhb vdd 0 div2
xrate ckw ckh rate_half ckl vdd 0 mux2
cw_ckl ckl 0 3f
xdelay ckl dly6 dly5 dly4 dly3 dly2 dly1 dly0 range ckd vdd 0 delay_line
cw_ckd ckd 0 5f
xsplit ckd cke cko vdd 0 phase_split
cw_cke cke 0 10f
cw_cko cko 0 10f

* SLICERS
* The data input sits 50 mV above the reference, so every clock edge gives
* a decision on outn.
vdq dq_src 0 pwl(0 0 {tramp} {0.75*vdd+0.05})
rdq dq_src dq_rx 20
cpad dq_rx 0 220f
vref ref_src 0 pwl(0 0 {tramp} {0.75*vdd})
rref ref_src vref 2.5k
cref vref 0 1p
xsae dq_rx vref cke sae_p sae_n vdd 0 strongarm
xsao dq_rx vref cko sao_p sao_n vdd 0 strongarm
xsre sae_n sae_p even even_b vdd 0 sr_latch
xsro sao_n sao_p odd odd_b vdd 0 sr_latch
cw_even even 0 5f
cw_odd odd 0 5f
xdes even odd cke cko rst_rx q0 q1 q2 q3 q4 q5 q6 q7 bclk_rx vdd 0 deserialiser
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cbclk bclk_rx 0 10f

* KLU suits the long ladders of the two routes. With both legs
* parked high the pull-down stacks of the clock drivers float, and rshunt
* gives them a path to ground. duty_adjust and the delay line add up the
* truncation error of every loaded stage, and it grows about with the square
* of the step. Against a run at a 5 ps cap with default tolerances, this
* 10 ps cap makes every insertion delay 6 to 11 ps longer and the duty step
* 0.002 UI larger at tt. A 7 ps cap keeps them within 4.4 ps and a 20 ps cap
* makes them 19 to 41 ps longer. Bypass with the looser abstol and vntol
* saves a fifth of the time.
* The supplies start at 0 V, where every node is defined, and the operating
* point converges by Newton iteration alone (about 250 iterations at ff, so
* itl1 is raised). The park latch has no state at a DC point with the
* supplies up, and a start held there by .ic reached the ff operating point
* only through ngspice's transient fallback.
.options itl1=500 klu rshunt=1e10 bypass=1 abstol=1e-10 vntol=1e-5
.save v(gate_en) v(gclk) v(ckp_rx) v(ckn_rx) v(ckr) v(ckw) v(ckl) v(ckd) v(cke) v(cko) v(sae_n) v(sao_n)
+ v(dly6) v(dly5) v(dly0) v(duty5) v(duty4) v(duty3) v(duty2) v(duty1) v(duty0) v(range) v(rate_half)
.tran 1p {tend} 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata clock_path.dat v(gate_en) v(gclk) v(ckp_rx) v(ckn_rx) v(ckr) v(ckw) v(ckl) v(ckd) v(cke) v(cko) v(sae_n) v(sao_n) v(dly6) v(dly5) v(dly0) v(duty5) v(duty4) v(duty3) v(duty2) v(duty1) v(duty0) v(range) v(rate_half)
rusage all
.endc
.end
