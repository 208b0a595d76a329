slice bit order, slicer behind each q bit
.include $ROOT/levels/word_clock.spice
.include $ROOT/levels/serialiser.spice
.include $ROOT/levels/fwd_clock.spice
.include $ROOT/levels/deserialiser.spice
.include $ROOT/levels/slice.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvddq vddq 0 {vdd}
vvddqck vddq_ck 0 {vdd}
vhigh s_high 0 {vdd}

* TX HELD
vclk clk_src 0 0
rclk clk_src clk 50
rrst_tx s_high rst_tx 1k
rgate_en 0 gate_en 1k
rb0 0 b0 1k
rb1 0 b1 1k
rb2 0 b2 1k
rb3 0 b3 1k
rb4 0 b4 1k
rb5 0 b5 1k
rb6 0 b6 1k
rb7 0 b7 1k
rde1 0 de1 1k
rde0 0 de0 1k
roe s_high oe 1k
cdq_tx dq_tx 0 200f
cckp_tx ckp_tx 0 200f
cckn_tx ckn_tx 0 200f

* RX STATIC CONTROLS
rodt_en s_high odt_en 1k
rref_en s_high ref_en 1k
rck_en s_high ck_en 1k
rrange 0 range 1k
rrate_half 0 rate_half 1k
rdly6 0 dly6 1k
rdly5 0 dly5 1k
rdly4 0 dly4 1k
rdly3 0 dly3 1k
rdly2 0 dly2 1k
rdly1 0 dly1 1k
rdly0 0 dly0 1k
rduty5 0 duty5 1k
rduty4 0 duty4 1k
rduty3 0 duty3 1k
rduty2 0 duty2 1k
rduty1 0 duty1 1k
rduty0 0 duty0 1k

* DATA PIN
* The source sits at 0.56 VDDQ so that, against the 40 ohm termination to VDDQ,
* the pad rests at 0.78 VDDQ, midway along the reference ladder.
vdq dq_src 0 {0.56*vdd}
rdq dq_src dq_rx 40
cdq_rx dq_rx 0 200f

* FORWARDED CLOCK
* 800 MHz pair swinging 0 to vdd behind 40 ohm, so the terminated pads swing
* between VDDQ/2 and VDDQ as from the TX drivers.
vckp ckp_src 0 pulse(0 {vdd} 0.5n 60p 60p 565p 1.25n)
vckn ckn_src 0 pulse({vdd} 0 0.5n 60p 60p 565p 1.25n)
rckp ckp_src ckp_rx 40
rckn ckn_src ckn_rx 40
cckp_rx ckp_rx 0 200f
cckn_rx ckn_rx 0 200f

* RX RESET
vrst_rx rst_src 0 pwl(0 {vdd} 3n {vdd} 3.06n 0)
rrst_rx rst_src rst_rx 200

* REFERENCE CODES
* The even slicer reads 1 and the odd one 0 (refe 0, refo 63) up to 28 ns,
* then the codes swap.
vcode_up up_src 0 pwl(0 0 28n 0 28.06n {vdd})
vcode_down down_src 0 pwl(0 {vdd} 28n {vdd} 28.06n 0)
rrefe5 up_src refe5 1k
rrefe4 up_src refe4 1k
rrefe3 up_src refe3 1k
rrefe2 up_src refe2 1k
rrefe1 up_src refe1 1k
rrefe0 up_src refe0 1k
rrefo5 down_src refo5 1k
rrefo4 down_src refo4 1k
rrefo3 down_src refo3 1k
rrefo2 down_src refo2 1k
rrefo1 down_src refo1 1k
rrefo0 down_src refo0 1k

* SLICE
xslice clk rst_tx gate_en b0 b1 b2 b3 b4 b5 b6 b7 bclk_tx wclk
+ de1 de0 oe dq_tx ckp_tx ckn_tx
+ dq_rx ckp_rx ckn_rx rst_rx odt_en ref_en ck_en
+ refe5 refe4 refe3 refe2 refe1 refe0 refo5 refo4 refo3 refo2 refo1 refo0
+ dly6 dly5 dly4 dly3 dly2 dly1 dly0 range rate_half
+ duty5 duty4 duty3 duty2 duty1 duty0
+ q0 q1 q2 q3 q4 q5 q6 q7 bclk_rx
+ vdd vddq vddq_ck 0 slice

* LOADS
* logic inputs and wire
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cbclk_rx bclk_rx 0 10f

.options klu
* Most of the slice is static here, and device bypass took about 40% off the
* run. The tolerances are the lane's.
.options bypass=1 reltol=2e-3 abstol=1e-9 vntol=1e-4
.save v(vdd) v(bclk_rx) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.tran 10p 61n 0 20p

.control
set num_threads=1
run
rusage all
let vdd = v(vdd)[0]
let mid = 0.5*vdd
let low = 0.2*vdd
let high = 0.8*vdd

* WORD READS
* Three words a half, each at a rising edge of bclk_rx. Half 0 expects the
* even slicer's 1 on bits 0, 2, 4 and 6, half 1 on bits 1, 3, 5 and 7.
* Reading starts at 15 ns because the RX clock reaches the chains about 4 ns
* after the pair starts, and the taps keep their power-up states for five more
* cycles. The second half starts 17 ns after the swap, for the references and
* the chains. A word with no edge or with a q between 0.2 and 0.8 vdd counts
* as eight misplaced bits.
let words = 0
let misplaced = 0
let patterns = vector(2)*0
foreach half 0 1
  if $half = 0
    set start = 15n
  else
    set start = 45n
  end
  foreach edge 1 2 3
    let tb = -1
    meas tran tb when v(bclk_rx)=$&mid rise=$edge td=$start
    let stamp = time lt tb
    let index = floor(mean(stamp)*length(stamp))
    let word = 0
    let errors = 0
    let clean = (tb gt 0) & (index lt length(time))
    if clean
      foreach bit 0 1 2 3 4 5 6 7
        let level = v(q$bit)[index]
        if (level gt low) & (level lt high)
          let clean = 0
        end
        let value = level gt mid
        let parity = $bit - 2*floor($bit/2)
        let errors = errors + abs(value - (parity eq $half))
        let word = word + value*(2^$bit)
      end
    end
    if clean
      let words = words + 1
      let misplaced = misplaced + errors
      if $edge = 1
        let patterns[$half] = word
      end
    else
      let misplaced = misplaced + 8
      let patterns[$half] = -1
    end
  end
end
let even_high_word = patterns[0]
let odd_high_word = patterns[1]

echo "misplaced_bits = $&misplaced"
echo "words_read = $&words"
echo "even_high_word = $&even_high_word"
echo "odd_high_word = $&odd_high_word"
.endc
.end
