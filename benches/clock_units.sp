clock insertion delays for the link model, one code bit at a time
.include $ROOT/levels/deserialiser.spice

* SETTINGS
* Fifteen settings of dw each from t1: base, duty -32, 1, 2, 4, 8 and 16,
* base again, then delay 1, 2, 4, 8, 16, 32 and 64. The second base keeps
* the duty code's return apart from the first delay step. Every change
* widens the pulses in flight apart from -32 and the return to duty 0,
* which narrow them by at most 32 duty steps. A setting lasts one clock
* period more than the block it changes takes to pass an edge at ss.
.param rh=0 rg=0 t1=3n dw=5n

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
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rrst rst_src rst_rx 200

* CODES
vd6 s_dly6 0 pwl(0 0 {t1+14*dw} 0 {t1+14*dw+30p} {vdd})
vd5 s_dly5 0 pwl(0 0 {t1+13*dw} 0 {t1+13*dw+30p} {vdd} {t1+14*dw} {vdd} {t1+14*dw+30p} 0)
vd4 s_dly4 0 pwl(0 0 {t1+12*dw} 0 {t1+12*dw+30p} {vdd} {t1+13*dw} {vdd} {t1+13*dw+30p} 0)
vd3 s_dly3 0 pwl(0 0 {t1+11*dw} 0 {t1+11*dw+30p} {vdd} {t1+12*dw} {vdd} {t1+12*dw+30p} 0)
vd2 s_dly2 0 pwl(0 0 {t1+10*dw} 0 {t1+10*dw+30p} {vdd} {t1+11*dw} {vdd} {t1+11*dw+30p} 0)
vd1 s_dly1 0 pwl(0 0 {t1+9*dw} 0 {t1+9*dw+30p} {vdd} {t1+10*dw} {vdd} {t1+10*dw+30p} 0)
vd0 s_dly0 0 pwl(0 0 {t1+8*dw} 0 {t1+8*dw+30p} {vdd} {t1+9*dw} {vdd} {t1+9*dw+30p} 0)
vu5 s_duty5 0 pwl(0 0 {t1+1*dw} 0 {t1+1*dw+30p} {vdd} {t1+2*dw} {vdd} {t1+2*dw+30p} 0)
vu4 s_duty4 0 pwl(0 0 {t1+6*dw} 0 {t1+6*dw+30p} {vdd} {t1+7*dw} {vdd} {t1+7*dw+30p} 0)
vu3 s_duty3 0 pwl(0 0 {t1+5*dw} 0 {t1+5*dw+30p} {vdd} {t1+6*dw} {vdd} {t1+6*dw+30p} 0)
vu2 s_duty2 0 pwl(0 0 {t1+4*dw} 0 {t1+4*dw+30p} {vdd} {t1+5*dw} {vdd} {t1+5*dw+30p} 0)
vu1 s_duty1 0 pwl(0 0 {t1+3*dw} 0 {t1+3*dw+30p} {vdd} {t1+4*dw} {vdd} {t1+4*dw+30p} 0)
vu0 s_duty0 0 pwl(0 0 {t1+2*dw} 0 {t1+2*dw+30p} {vdd} {t1+3*dw} {vdd} {t1+3*dw+30p} 0)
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
.save v(padd) v(ckr) v(ckw) v(ckl) v(ckd) v(sae_n) v(sao_n) v(vdd)

.control
set num_threads=1
set failures = 0
set names = ( base duty5 duty0 duty1 duty2 duty3 duty4 rebase dly0 dly1 dly2 dly3 dly4 dly5 dly6 )

* RUNS
* Full rate at ranges 0 and 1, then half rate at both.
foreach run 0 1 2 3
  let rate = floor($run/2)
  let rng = $run - 2*rate
  let dwell = 5n + 2.5n*rng + 1.25n*rate
  alterparam rh = $&rate
  alterparam rg = $&rng
  alterparam dw = $&dwell
  reset
  let stop = 3n + 15*dwell + 1n
  tran 1p $&stop 0 10p
  let vh = v(vdd)[0]/2
  let n = length(time)
  let later = time[1,n-1]
  if rate = 0
    set ratename = full
  else
    set ratename = half
  end

* MEASUREMENT
* Edges are counted from the start, when every node is at rest. The edge
* measured is the first to enter the block under test after the change:
* duty_adjust for a duty setting at full rate, the delay line otherwise. It
* must leave that block before the next change.
  let s = 0
  foreach name $names
    let start = 3n + s*dwell + 30p
    let stop = start + dwell - 50p
    let atduty = (s lt 8) and (rate = 0)
    foreach odd 0 1
      if $odd = 0
        set slicer = even
      else
        set slicer = odd
      end
      if atduty
        let high = v(ckr) gt vh
      else
        let high = v(ckl) gt vh
      end
      if $odd = 0
        let edges = high[1,n-1]*(1 - high[0,n-2])
      else
        let edges = high[0,n-2]*(1 - high[1,n-1])
      end
      let k = mean(edges*(later lt start))*(n - 1) + 1
      let tdec = -1
      let tpad = -1
      let tout = -1
      if $odd = 0
        meas tran tdec when v(sae_n)=vh fall=$&k
      else
        meas tran tdec when v(sao_n)=vh fall=$&k
      end
      if atduty
        if $odd = 0
          meas tran tout when v(ckw)=vh rise=$&k
          meas tran tpad when v(padd)=0 rise=$&k
        else
          meas tran tout when v(ckw)=vh fall=$&k
          meas tran tpad when v(padd)=0 fall=$&k
        end
      else
        if $odd = 0
          meas tran tout when v(ckd)=vh rise=$&k
        else
          meas tran tout when v(ckd)=vh fall=$&k
        end
        if rate = 0
          if $odd = 0
            meas tran tpad when v(padd)=0 rise=$&k
          else
            meas tran tpad when v(padd)=0 fall=$&k
          end
        else
          let edge = 2*k - 1 + $odd
          meas tran tpad when v(padd)=0 rise=$&edge
        end
      end
      if (tdec lt 0) or (tpad lt 0) or (tout lt 0) or (tout gt stop)
        let failures = $failures + 1
        set failures = "$&failures"
        echo "failed measure: {$ratename} range {$&rng} {$name} {$slicer}"
      else
        let ins = (tdec - tpad)*1e12
        if s = 7
          echo "check_{$ratename}_r{$&rng}_rebase_{$slicer}_ps = $&ins"
        else
          echo "ins_{$ratename}_r{$&rng}_{$name}_{$slicer}_ps = $&ins"
        end
      end
    end
    let s = s + 1
  end
  destroy all
end
echo "meas_failures = $failures"
.endc
.end
