forwarded pair from the gated clock through the route to both slicers' decisions
.include $ROOT/levels/fwd_clock.spice
.include $ROOT/levels/deserialiser.spice
.include $ROOT/channel/route.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvddqck vddq_ck 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* GATED CLOCK
* The same stand-in for the clock gate's output stage as the launch deck, so
* the pair leaves with the duty that the launch figures give.
vclk clk_src 0 pulse(0 {vdd} 0.2n 40p 40p 585p 1.25n)
rclk clk_src clk_in 50
xg1p gclk_b clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg1n gclk_b clk_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p gclk gclk_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xg2n gclk gclk_b 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_gclk gclk 0 15f

* PARK
* Both legs are parked high for the operating point and released while gclk
* is low. A leg held low at the operating point leaves the ODT's current in
* the route's slow skin branches, which shifts the received pair for hundreds
* of nanoseconds.
vpark park_src 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
rpark park_src park 200
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rrst rst_src rst_rx 200

* FORWARDED PAIR
xfwd gclk park ckt ckbt vdd 0 fwd_clock
cw_ckt ckt 0 8f
cw_ckbt ckbt 0 8f
xckp ckt ckbt lo lo vddq_ck ckp_tx vddq_ck vddq_ck 0 tx_driver
xckn ckbt ckt lo lo vddq_ck ckn_tx vddq_ck vddq_ck 0 tx_driver
xroutep ckp_tx ckp_rx 0 route
xrouten ckn_tx ckn_rx 0 route
ron hi on 1k
xodtp ckp_rx on vdd vddq_ck 0 odt
xodtn ckn_rx on vdd vddq_ck 0 odt

* RX CLOCK AT DELAY 0, DUTY 0, RANGE 0, 1.6 Gb/s
roff lo off 1k
xckrx ckp_rx ckn_rx on ckr vdd 0 clk_rx
cw_ckr ckr 0 5f
xduty ckr off off off off off off ckw vdd 0 duty_adjust
cw_ckw ckw 0 3f
xdivrx ckw rst_rx ckh ckhb vdd 0 div2
xrate ckw ckh off ckl vdd 0 mux2
cw_ckl ckl 0 3f
xdelay ckl off off off off off off off off ckd vdd 0 delay_line
cw_ckd ckd 0 5f
xsplit ckd cke cko vdd 0 phase_split
cw_cke cke 0 10f
cw_cko cko 0 10f

* SLICERS
* The same steady input as the clock-units deck, so every decision falls on
* the same output.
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

.save v(ckp_rx) v(ckn_rx) v(sae_n) v(sao_n) v(vdd)

.control
set num_threads=1
tran 1p 26n 0 10p
let vh = v(vdd)[0]/2

* MEASUREMENT
* Each even decision from 14 ns on is paired with the next odd decision,
* and eight pairs are averaged. The spread is printed beside the mean.
let failures = 0
let total = 0
let low = 1
let high = 0
let start = 14n
foreach k 1 2 3 4 5 6 7 8
  let te = -1
  let tod = -1
  meas tran te when v(sae_n)=vh fall=1 td=$&start
  meas tran tod when v(sao_n)=vh fall=1 td=$&te
  if (te lt 0) or (tod le te)
    let failures = failures + 1
  else
    let gap = tod - te
    let total = total + gap
    if gap lt low
      let low = gap
    end
    if gap gt high
      let high = gap
    end
  end
  let start = te + 100p
end
if failures gt 0
  echo "failed measure: pair spacing"
  echo "meas_failures = $&failures"
else
  let spacing = total/8*1e12
  let spread = (high - low)*1e12
  echo "pair_spacing_full_ps = $&spacing"
  echo "pair_spacing_spread_ps = $&spread"
end
.endc
.end
