clock insertion delays for the link model, one code bit at a time
.include $ROOT/levels/deserialiser.spice

* SCHEDULE
* Fifteen settings from s0: base, duty -32, 1, 2, 4, 8 and 16, base again,
* then delay 1, 2, 4, 8, 16, 32 and 64. The second base keeps the duty code's
* return apart from the first delay step. A setting lasts one and a half
* periods of the block's input, for an edge and the opposite edge before it
* to enter the block after the change, then the block's delay scaled by
* pace, then 200 ps. Pace 1 fits tt; the default fits ss, and the figures
* script sets it for each corner. Every change widens the pulses in flight
* apart from -32 and the return to duty 0, which narrow them by at most 32
* duty steps.
.param pace=1.5 rh=0 rg=0
.param t1=1.5n tper={1.25n*(1+rh)}
.param du={1.5*tper+pace*1.7n+0.2n} dl={1.5*tper+pace*(1+rg)*2.1n+0.2n} ds={pace*(1+rg)*12.5p}
.param s0={t1+2*tper} s1={s0+du} s2={s1+du} s3={s2+du} s4={s3+du} s5={s4+du} s6={s5+du} s7={s6+du}
.param s8={s7+du} s9={s8+dl+ds} s10={s9+dl+2*ds} s11={s10+dl+4*ds} s12={s11+dl+8*ds}
.param s13={s12+dl+16*ds} s14={s13+dl+32*ds} s15={s14+dl+64*ds} tend={s15+pace*0.8n}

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

* SETTING MARKER
* Steps by one at the start of each setting, for the measurement. It drives
* nothing.
vmark mark 0 pwl(0 0 {s0} 0 {s0+1p} 1 {s1} 1 {s1+1p} 2 {s2} 2 {s2+1p} 3 {s3} 3 {s3+1p} 4 {s4} 4 {s4+1p} 5
+ {s5} 5 {s5+1p} 6 {s6} 6 {s6+1p} 7 {s7} 7 {s7+1p} 8 {s8} 8 {s8+1p} 9 {s9} 9 {s9+1p} 10 {s10} 10
+ {s10+1p} 11 {s11} 11 {s11+1p} 12 {s12} 12 {s12+1p} 13 {s13} 13 {s13+1p} 14 {s14} 14 {s14+1p} 15
+ {s15} 15 {s15+1p} 16)

* CODES
vd6 s_dly6 0 pwl(0 0 {s14} 0 {s14+30p} {vdd})
vd5 s_dly5 0 pwl(0 0 {s13} 0 {s13+30p} {vdd} {s14} {vdd} {s14+30p} 0)
vd4 s_dly4 0 pwl(0 0 {s12} 0 {s12+30p} {vdd} {s13} {vdd} {s13+30p} 0)
vd3 s_dly3 0 pwl(0 0 {s11} 0 {s11+30p} {vdd} {s12} {vdd} {s12+30p} 0)
vd2 s_dly2 0 pwl(0 0 {s10} 0 {s10+30p} {vdd} {s11} {vdd} {s11+30p} 0)
vd1 s_dly1 0 pwl(0 0 {s9} 0 {s9+30p} {vdd} {s10} {vdd} {s10+30p} 0)
vd0 s_dly0 0 pwl(0 0 {s8} 0 {s8+30p} {vdd} {s9} {vdd} {s9+30p} 0)
vu5 s_duty5 0 pwl(0 0 {s1} 0 {s1+30p} {vdd} {s2} {vdd} {s2+30p} 0)
vu4 s_duty4 0 pwl(0 0 {s6} 0 {s6+30p} {vdd} {s7} {vdd} {s7+30p} 0)
vu3 s_duty3 0 pwl(0 0 {s5} 0 {s5+30p} {vdd} {s6} {vdd} {s6+30p} 0)
vu2 s_duty2 0 pwl(0 0 {s4} 0 {s4+30p} {vdd} {s5} {vdd} {s5+30p} 0)
vu1 s_duty1 0 pwl(0 0 {s3} 0 {s3+30p} {vdd} {s4} {vdd} {s4+30p} 0)
vu0 s_duty0 0 pwl(0 0 {s2} 0 {s2+30p} {vdd} {s3} {vdd} {s3+30p} 0)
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

* The delay line adds up its stages' truncation error, so the step stays
* capped at 10 ps (a 20 ps cap made range 1 at code 64 29 ps slower at tt).
.options klu
.save v(padd) v(ckr) v(ckw) v(ckl) v(ckd) v(cke) v(cko) v(vdd) v(mark)
.tran 1p {tend} 0 10p

.control
set num_threads=1
set failures = 0
set names = ( base duty5 duty0 duty1 duty2 duty3 duty4 rebase dly0 dly1 dly2 dly3 dly4 dly5 dly6 )

* RUNS
* Full rate at ranges 0 and 1, then half rate at both.
foreach run 0 1 2 3
  let rate = floor($run/2)
  let rng = $run - 2*rate
  alterparam rh = $&rate
  alterparam rg = $&rng
  reset
  run
  let vh = v(vdd)[0]/2
  let n = length(time)
  let later = time[1,n-1]
  if rate = 0
    set ratename = full
  else
    set ratename = half
  end

* MEASUREMENT
* Edges are counted from the start, when every node is at rest, and every
* node starts low. The edge measured is the first to enter the block under
* test after the change whose opposite edge before it entered after the
* change too. The first edge after a change read up to 60 ps off, because
* its opposite edge had crossed part of the line at the old code. The block
* is duty_adjust for the base and duty settings and the delay line for the
* delay settings, and the edge must leave it before the next change. At half
* rate the line toggles on every rising edge of duty_adjust's output, so
* rising edge 2k-1 there feeds the even slicer's edge k and rising edge 2k
* the odd slicer's. A count taken as a mean times the length comes out a
* hair under a whole number, so it is rounded before floor and parity use it.
  let s = 0
  let slack = 1
  foreach name $names
    let low = s + 0.5
    let high = s + 1.5
    let tbegin = -1
    let tnext = -1
    meas tran tbegin when v(mark)=$&low rise=1
    meas tran tnext when v(mark)=$&high rise=1
    let start = tbegin + 100p
    let stop = tnext - 20p
    let atduty = s lt 8
    foreach odd 0 1
      if $odd = 0
        set slicer = even
      else
        set slicer = odd
      end
      if atduty
        let level = v(ckr) gt vh
      else
        let level = v(ckl) gt vh
      end
      let rises = floor(mean(level[1,n-1]*(1 - level[0,n-2])*(later lt start))*(n - 1) + 0.5)
      let falls = floor(mean(level[0,n-2]*(1 - level[1,n-1])*(later lt start))*(n - 1) + 0.5)
      if $odd = 0
        let k = falls + 2
      else
        let k = rises + 1
      end
      let kpad = k
      let kout = k
      if atduty and (rate = 1)
        let kout = rises + 2
        let kout = kout + ((kout - 2*floor(kout/2)) = $odd)
        let kpad = kout
        let k = floor((kout + 1)/2)
      end
      if (atduty = 0) and (rate = 1)
        let kpad = 2*k - 1 + $odd
      end
      let tclk = -1
      let tpad = -1
      let tout = -1
      if $odd = 0
        meas tran tclk when v(cke)=vh rise=$&k
      else
        meas tran tclk when v(cko)=vh rise=$&k
      end
      if (rate = 1) or ($odd = 0)
        meas tran tpad when v(padd)=0 rise=$&kpad
      else
        meas tran tpad when v(padd)=0 fall=$&kpad
      end
      if atduty
        if (rate = 1) or ($odd = 0)
          meas tran tout when v(ckw)=vh rise=$&kout
        else
          meas tran tout when v(ckw)=vh fall=$&kout
        end
      else
        if $odd = 0
          meas tran tout when v(ckd)=vh rise=$&kout
        else
          meas tran tout when v(ckd)=vh fall=$&kout
        end
      end
      if (tbegin lt 0) or (tnext lt 0) or (tclk lt 0) or (tpad lt 0) or (tout lt 0)
        let failures = $failures + 1
        set failures = "$&failures"
        echo "failed measure: {$ratename} range {$&rng} {$name} {$slicer}"
      else
        if tout gt stop
          let failures = $failures + 1
          set failures = "$&failures"
          echo "failed measure: {$ratename} range {$&rng} {$name} {$slicer}, the edge was still in the block when the next setting began, so pace must grow"
        else
          let ins = (tclk - tpad)*1e12
          if stop - tout lt slack
            let slack = stop - tout
          end
          if s = 7
            echo "check_{$ratename}_r{$&rng}_rebase_{$slicer}_ps = $&ins"
          else
            echo "ins_{$ratename}_r{$&rng}_{$name}_{$slicer}_ps = $&ins"
          end
        end
      end
    end
    let s = s + 1
  end
  let slack = slack*1e12
  echo "slack_{$ratename}_r{$&rng}_ps = $&slack"
  destroy all
end
echo "meas_failures = $failures"
.endc
.end
