clock insertion delay at every delay code, full rate, range 0
.include $ROOT/levels/deserialiser.spice

* Each code stands for one and a half periods, for an edge and the opposite
* edge before it to enter the line, plus the line's delay at code 127 scaled
* by pace and 200 ps. Pace 1 fits tt and the default fits ss.
.param pace=1.5 rh=0 rg=0 t1=1.5n s0={t1+2.5n} dw={1.875n+pace*3.7n+0.2n}

* SUPPLIES
vvdd vdd 0 {vdd}

* FORWARDED PAIR AT THE PADS
* 400 mV peak differential about 1.4 V with 200 ps edges, each leg behind
* 40 ohm with the route's 200 fF of pad. The pair starts with ckp low, so
* every node starts from a known state and edges can be counted.
vckp ckp_src 0 pulse(1.2 1.6 {t1} 200p 200p 425p 1.25n)
vckn ckn_src 0 pulse(1.6 1.2 {t1} 200p 200p 425p 1.25n)
rckp ckp_src ckp_rx 40
rckn ckn_src ckn_rx 40
cckp ckp_rx 0 200f
cckn ckn_rx 0 200f
epad padd 0 ckp_rx ckn_rx 1
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rrst rst_src rst_rx 200

* CODES
* The delay code counts up from 0 to 127, one step every dw from s0, as a
* binary counter of pulse sources, so every change widens the pulses in
* flight. The duty code stays 0.
vd6 s_dly6 0 pulse(0 {vdd} {s0+64*dw} 30p 30p {64*dw-30p} {128*dw})
vd5 s_dly5 0 pulse(0 {vdd} {s0+32*dw} 30p 30p {32*dw-30p} {64*dw})
vd4 s_dly4 0 pulse(0 {vdd} {s0+16*dw} 30p 30p {16*dw-30p} {32*dw})
vd3 s_dly3 0 pulse(0 {vdd} {s0+8*dw} 30p 30p {8*dw-30p} {16*dw})
vd2 s_dly2 0 pulse(0 {vdd} {s0+4*dw} 30p 30p {4*dw-30p} {8*dw})
vd1 s_dly1 0 pulse(0 {vdd} {s0+2*dw} 30p 30p {2*dw-30p} {4*dw})
vd0 s_dly0 0 pulse(0 {vdd} {s0+dw} 30p 30p {dw-30p} {2*dw})
vu5 s_duty5 0 0
vu4 s_duty4 0 0
vu3 s_duty3 0 0
vu2 s_duty2 0 0
vu1 s_duty1 0 0
vu0 s_duty0 0 0
rd6 s_dly6 dly6 1k
rd5 s_dly5 dly5 1k
rd4 s_dly4 dly4 1k
rd3 s_dly3 dly3 1k
rd2 s_dly2 dly2 1k
rd1 s_dly1 dly1 1k
rd0 s_dly0 dly0 1k
ru5 s_duty5 duty5 1k
ru4 s_duty4 duty4 1k
ru3 s_duty3 duty3 1k
ru2 s_duty2 duty2 1k
ru1 s_duty1 duty1 1k
ru0 s_duty0 duty0 1k
vrg s_range 0 {vdd*rg}
rrg s_range range 1k
vrh s_rate 0 {vdd*rh}
rrh s_rate rate_half 1k
von s_on 0 {vdd}
rcken s_on ck_en 1k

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

.options klu
.save v(padd) v(ckl) v(ckd) v(sae_n) v(sao_n) v(vdd) v(s_dly0) v(s_dly1)
.tran 1p {s0+128*dw+1n} 0 10p

.control
set num_threads=1
set failures = 0
let slack = 1
run
let vh = v(vdd)[0]/2
let n = length(time)
let later = time[1,n-1]

* SCHEDULE
* The first steps of bits 0 and 1 give the dwell and the start.
let tone = -1
let ttwo = -1
meas tran tone when v(s_dly0)=vh rise=1
meas tran ttwo when v(s_dly1)=vh rise=1
let dwell = ttwo - tone
let s0 = tone - dwell - 15p
if (tone lt 0) or (ttwo lt 0)
  let failures = 1
  set failures = "1"
  echo "failed measure: the code sources never step"
end

* MEASUREMENT
* As in the unit bench: the first edge to enter the line after the code
* moves whose opposite edge before it entered after the move too, which
* must leave the line before the next move.
let level = v(ckl) gt vh
let rises = level[1,n-1]*(1 - level[0,n-2])
let falls = level[0,n-2]*(1 - level[1,n-1])
let code = 0
repeat 128
  let start = s0 + code*dwell + 100p
  let stop = s0 + (code + 1)*dwell - 20p
  foreach odd 0 1
    let tdec = -1
    let tpad = -1
    let tout = -1
    if $odd = 0
      set slicer = even
      let k = floor(mean(falls*(later lt start))*(n - 1) + 0.5) + 2
      meas tran tdec when v(sae_n)=vh fall=$&k
      meas tran tout when v(ckd)=vh rise=$&k
      meas tran tpad when v(padd)=0 rise=$&k
    else
      set slicer = odd
      let k = floor(mean(rises*(later lt start))*(n - 1) + 0.5) + 1
      meas tran tdec when v(sao_n)=vh fall=$&k
      meas tran tout when v(ckd)=vh fall=$&k
      meas tran tpad when v(padd)=0 fall=$&k
    end
    if (tdec lt 0) or (tpad lt 0) or (tout lt 0) or (tout gt stop)
      let failures = $failures + 1
      set failures = "$&failures"
      echo "failed measure: code {$&code} {$slicer}"
    else
      if stop - tout lt slack
        let slack = stop - tout
      end
      let ins = (tdec - tpad)*1e12
      echo "ins_full_r0_code{$&code}_{$slicer}_ps = $&ins"
    end
  end
  let code = code + 1
end
let slack = slack*1e12
echo "slack_ps = $&slack"
echo "meas_failures = $failures"
.endc
.end
