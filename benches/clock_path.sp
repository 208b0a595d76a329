forwarded clock from the gate to both slicers' decisions
.include $ROOT/levels/fwd_clock.spice
.include $ROOT/levels/deserialiser.spice
.include $ROOT/channel/route.spice

* SCHEDULE
* A bring-up opening from 3 to 8 ns is followed by a reset of the RX
* dividers, as bring-up does, and the figures are taken from t0 on. Times
* count TX clock periods (tl) from t0. The gate then opens four times: at
* code 0, at code 64 (stepped once to 63 while running), and twice at code
* 127. Enable edge j (0 to 7) sits (po + j)/8 of a period after a whole
* period, so the four runs step the enable through the whole period. With
* dseg = 1 a fifth opening at code 0 steps the duty code through 12 values.
.param rh=0 rg=0 po=0 dseg=0
.param tl=1.25n t0=15n ph={tl/8}
.param to1={t0+po*ph} ts1={t0+8*tl+(po+1)*ph} tc64={t0+15*tl} to2={t0+16*tl+(po+2)*ph}
.param tc63={t0+24*tl} ts2={t0+30*tl+(po+3)*ph} tc127={t0+37*tl} to3={t0+38*tl+(po+4)*ph}
.param ts3={t0+46*tl+(po+5)*ph} to4={t0+53*tl+(po+6)*ph} ts4={t0+59*tl+(po+7)*ph}
.param tc0={t0+66*tl} to5={t0+67*tl} td={t0+71*tl} ts5={t0+107*tl}

* SUPPLIES
vvdd vdd 0 {vdd}
vvddqck vddq_ck 0 {vdd}

* CLOCK, RESET AND GATE ENABLE
vclk clk_src 0 pulse(0 {vdd} 0.5n 40p 40p 585p 1.25n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 10n 0 10.05n {vdd} 11n {vdd} 11.05n 0)
rrst rst_src rst_rx 200
ven en_src 0 pwl(0 0 3n 0 3.05n {vdd} 8n {vdd} 8.05n 0 {to1} 0 {to1+50p} {vdd} {ts1} {vdd} {ts1+50p} 0
+ {to2} 0 {to2+50p} {vdd}
+ {ts2} {vdd} {ts2+50p} 0 {to3} 0 {to3+50p} {vdd} {ts3} {vdd} {ts3+50p} 0 {to4} 0 {to4+50p} {vdd}
+ {ts4} {vdd} {ts4+50p} 0 {to5} 0 {to5+50p} {vdd*dseg} {ts5} {vdd*dseg} {ts5+50p} 0)
ren en_src gate_en 200

* DELAY CODE
* 0, then 64 and 63 in one step, then 127, then 0 again for the duty steps.
* Every other change is made with the gate shut and the line empty.
vd6 s_dly6 0 pwl(0 0 {tc64} 0 {tc64+30p} {vdd} {tc63} {vdd} {tc63+30p} 0 {tc127} 0 {tc127+30p} {vdd}
+ {tc0} {vdd} {tc0+30p} {vdd*(1-dseg)})
vd5 s_dly5 0 pwl(0 0 {tc63} 0 {tc63+30p} {vdd} {tc0} {vdd} {tc0+30p} {vdd*(1-dseg)})
vd4 s_dly4 0 pwl(0 0 {tc63} 0 {tc63+30p} {vdd} {tc0} {vdd} {tc0+30p} {vdd*(1-dseg)})
vd3 s_dly3 0 pwl(0 0 {tc63} 0 {tc63+30p} {vdd} {tc0} {vdd} {tc0+30p} {vdd*(1-dseg)})
vd2 s_dly2 0 pwl(0 0 {tc63} 0 {tc63+30p} {vdd} {tc0} {vdd} {tc0+30p} {vdd*(1-dseg)})
vd1 s_dly1 0 pwl(0 0 {tc63} 0 {tc63+30p} {vdd} {tc0} {vdd} {tc0+30p} {vdd*(1-dseg)})
vd0 s_dly0 0 pwl(0 0 {tc63} 0 {tc63+30p} {vdd} {tc0} {vdd} {tc0+30p} {vdd*(1-dseg)})
rd6 s_dly6 dly6 1k
rd5 s_dly5 dly5 1k
rd4 s_dly4 dly4 1k
rd3 s_dly3 dly3 1k
rd2 s_dly2 dly2 1k
rd1 s_dly1 dly1 1k
rd0 s_dly0 dly0 1k

* DUTY CODE
* -32 -31 -17 -16 -1 0 1 2 15 16 30 31, three periods each from td
vu5 s_duty5 0 pwl(0 0 {td+0*tl} {vdd*dseg*0} {td+0*tl+30p} {vdd*dseg*1} {td+15*tl} {vdd*dseg*1}
+ {td+15*tl+30p} {vdd*dseg*0})
vu4 s_duty4 0 pwl(0 0 {td+9*tl} {vdd*dseg*0} {td+9*tl+30p} {vdd*dseg*1} {td+15*tl} {vdd*dseg*1}
+ {td+15*tl+30p} {vdd*dseg*0} {td+27*tl} {vdd*dseg*0} {td+27*tl+30p} {vdd*dseg*1} {td+36*tl}
+ {vdd*dseg} {td+36*tl+30p} 0)
vu3 s_duty3 0 pwl(0 0 {td+6*tl} {vdd*dseg*0} {td+6*tl+30p} {vdd*dseg*1} {td+9*tl} {vdd*dseg*1}
+ {td+9*tl+30p} {vdd*dseg*0} {td+12*tl} {vdd*dseg*0} {td+12*tl+30p} {vdd*dseg*1} {td+15*tl}
+ {vdd*dseg*1} {td+15*tl+30p} {vdd*dseg*0} {td+24*tl} {vdd*dseg*0} {td+24*tl+30p} {vdd*dseg*1}
+ {td+27*tl} {vdd*dseg*1} {td+27*tl+30p} {vdd*dseg*0} {td+30*tl} {vdd*dseg*0} {td+30*tl+30p}
+ {vdd*dseg*1} {td+36*tl} {vdd*dseg} {td+36*tl+30p} 0)
vu2 s_duty2 0 pwl(0 0 {td+6*tl} {vdd*dseg*0} {td+6*tl+30p} {vdd*dseg*1} {td+9*tl} {vdd*dseg*1}
+ {td+9*tl+30p} {vdd*dseg*0} {td+12*tl} {vdd*dseg*0} {td+12*tl+30p} {vdd*dseg*1} {td+15*tl}
+ {vdd*dseg*1} {td+15*tl+30p} {vdd*dseg*0} {td+24*tl} {vdd*dseg*0} {td+24*tl+30p} {vdd*dseg*1}
+ {td+27*tl} {vdd*dseg*1} {td+27*tl+30p} {vdd*dseg*0} {td+30*tl} {vdd*dseg*0} {td+30*tl+30p}
+ {vdd*dseg*1} {td+36*tl} {vdd*dseg} {td+36*tl+30p} 0)
vu1 s_duty1 0 pwl(0 0 {td+6*tl} {vdd*dseg*0} {td+6*tl+30p} {vdd*dseg*1} {td+9*tl} {vdd*dseg*1}
+ {td+9*tl+30p} {vdd*dseg*0} {td+12*tl} {vdd*dseg*0} {td+12*tl+30p} {vdd*dseg*1} {td+15*tl}
+ {vdd*dseg*1} {td+15*tl+30p} {vdd*dseg*0} {td+21*tl} {vdd*dseg*0} {td+21*tl+30p} {vdd*dseg*1}
+ {td+27*tl} {vdd*dseg*1} {td+27*tl+30p} {vdd*dseg*0} {td+30*tl} {vdd*dseg*0} {td+30*tl+30p}
+ {vdd*dseg*1} {td+36*tl} {vdd*dseg} {td+36*tl+30p} 0)
vu0 s_duty0 0 pwl(0 0 {td+3*tl} {vdd*dseg*0} {td+3*tl+30p} {vdd*dseg*1} {td+9*tl} {vdd*dseg*1}
+ {td+9*tl+30p} {vdd*dseg*0} {td+12*tl} {vdd*dseg*0} {td+12*tl+30p} {vdd*dseg*1} {td+15*tl}
+ {vdd*dseg*1} {td+15*tl+30p} {vdd*dseg*0} {td+18*tl} {vdd*dseg*0} {td+18*tl+30p} {vdd*dseg*1}
+ {td+21*tl} {vdd*dseg*1} {td+21*tl+30p} {vdd*dseg*0} {td+24*tl} {vdd*dseg*0} {td+24*tl+30p}
+ {vdd*dseg*1} {td+27*tl} {vdd*dseg*1} {td+27*tl+30p} {vdd*dseg*0} {td+33*tl} {vdd*dseg*0}
+ {td+33*tl+30p} {vdd*dseg*1} {td+36*tl} {vdd*dseg} {td+36*tl+30p} 0)
ru5 s_duty5 duty5 1k
ru4 s_duty4 duty4 1k
ru3 s_duty3 duty3 1k
ru2 s_duty2 duty2 1k
ru1 s_duty1 duty1 1k
ru0 s_duty0 duty0 1k

* STATIC INPUTS
vrg s_range 0 {vdd*rg}
rrg s_range range 1k
vrh s_rate 0 {vdd*rh}
rrh s_rate rate_half 1k
von s_on 0 {vdd}
rodt s_on odt_en 1k

* The parked pair gives clk_rx no differential, so it is enabled only after
* the operating point. Enabled at power-up it has no defined state, and the
* operating point failed to converge at ff.
vcken s_cken 0 pwl(0 0 0.2n 0 0.25n {vdd})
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
vdq dq_src 0 {0.75*vdd+0.05}
rdq dq_src dq_rx 20
cpad dq_rx 0 220f
vref ref_src 0 {0.75*vdd}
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

* KLU factors the coupled route cells several times faster. With both legs
* parked high the pull-down stacks of the clock drivers float, and the
* operating point at ff converged only with rshunt.
.options klu rshunt=1e10
.save v(gate_en) v(gclk) v(ckp_rx) v(ckn_rx) v(ckr) v(ckw) v(ckl) v(ckd) v(cke) v(cko)
+ v(sae_n) v(sao_n) v(dly6) v(dly5) v(dly0) v(duty5) v(duty4) v(duty3) v(duty2) v(duty1) v(duty0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RUNS
* full rate at range 0 with the duty steps, full rate at range 1, and half
* rate at both ranges
foreach run 0 1 2 3
  let rate = floor($run/2)
  let rng = $run - 2*rate
  let pos = 0.5*rng + 0.25*rate
  let seg = ($run = 0)
  alterparam rh = $&rate
  alterparam rg = $&rng
  alterparam po = $&pos
  alterparam dseg = $&seg
  reset
  let stop = 15n + (66 + 48*seg)*1.25n
  tran 1p $&stop 0 10p
  wrdata clock_path_{$run}.dat v(gate_en) v(gclk) v(ckp_rx) v(ckn_rx) v(ckr) v(ckw) v(ckl) v(ckd) v(cke) v(cko) v(sae_n) v(sao_n) v(dly6) v(dly5) v(dly0) v(duty5) v(duty4) v(duty3) v(duty2) v(duty1) v(duty0)
  echo "clock_path run {$run} written"
  destroy all
end
rusage totcputime
.endc
.end
