* serialiser testbench
.include $ROOT/levels/serialiser.spice
.include $ROOT/levels/fwd_clock.spice
.include $ROOT/levels/word_clock.spice

.param tbclk=4n

* SUPPLIES
vddser vdds 0 {vdd}
vddfwd vddf 0 {vdd}
vddword vddw 0 {vdd}

* CLOCK AND RESET
* 60 ps edges behind 200 ohm, clock stopped low while rst is high
vclk clksrc 0 pulse(0 {vdd} 2.97n 60p 60p 565p 1.25n)
vrst rstsrc 0 pwl(0 {vdd} 2n {vdd} 2.06n 0)
rclk clksrc clkr 200
vsenseclk clkr clk 0
rrst rstsrc rst 200
rclkf clksrc clkf 200
rrstf rstsrc rstf 200
rclkw clksrc clkw 200
rrstw rstsrc rstw 200

* BYTE SOURCES
* Byte j leaves on bclk rising edge j, 100 ps after it for even j and
* 300 ps after it for odd j, with 60 ps edges behind 200 ohm.
* tbclk is the first rising edge of bclk, found by a short first run.
vd0 d0src 0 pwl(0 0 {tbclk+0.07n} {0*vdd} {tbclk+0.13n} {0*vdd} {tbclk+5.27n} {0*vdd} {tbclk+5.33n} {0*vdd} {tbclk+10.07n} {0*vdd} {tbclk+10.13n} {0*vdd} {tbclk+15.27n} {0*vdd} {tbclk+15.33n} {1*vdd} {tbclk+20.07n} {1*vdd} {tbclk+20.13n} {0*vdd} {tbclk+25.27n} {0*vdd} {tbclk+25.33n} {1*vdd} {tbclk+30.07n} {1*vdd} {tbclk+30.13n} {0*vdd} {tbclk+35.27n} {0*vdd} {tbclk+35.33n} {0*vdd} {tbclk+40.07n} {0*vdd} {tbclk+40.13n} {0*vdd} {tbclk+45.27n} {0*vdd} {tbclk+45.33n} {1*vdd} {tbclk+50.07n} {1*vdd} {tbclk+50.13n} {1*vdd} {tbclk+55.27n} {1*vdd} {tbclk+55.33n} {1*vdd} {tbclk+60.07n} {1*vdd} {tbclk+60.13n} {1*vdd} {tbclk+65.27n} {1*vdd} {tbclk+65.33n} {0*vdd} {tbclk+70.07n} {0*vdd} {tbclk+70.13n} {0*vdd} {tbclk+75.27n} {0*vdd} {tbclk+75.33n} {1*vdd})
rd0 d0src d0r 200
vsensed0 d0r d0 0
vd1 d1src 0 pwl(0 0 {tbclk+0.07n} {0*vdd} {tbclk+0.13n} {0*vdd} {tbclk+5.27n} {0*vdd} {tbclk+5.33n} {0*vdd} {tbclk+10.07n} {0*vdd} {tbclk+10.13n} {0*vdd} {tbclk+15.27n} {0*vdd} {tbclk+15.33n} {1*vdd} {tbclk+20.07n} {1*vdd} {tbclk+20.13n} {0*vdd} {tbclk+25.27n} {0*vdd} {tbclk+25.33n} {1*vdd} {tbclk+30.07n} {1*vdd} {tbclk+30.13n} {1*vdd} {tbclk+35.27n} {1*vdd} {tbclk+35.33n} {0*vdd} {tbclk+40.07n} {0*vdd} {tbclk+40.13n} {0*vdd} {tbclk+45.27n} {0*vdd} {tbclk+45.33n} {1*vdd} {tbclk+50.07n} {1*vdd} {tbclk+50.13n} {1*vdd} {tbclk+55.27n} {1*vdd} {tbclk+55.33n} {1*vdd} {tbclk+60.07n} {1*vdd} {tbclk+60.13n} {0*vdd} {tbclk+65.27n} {0*vdd} {tbclk+65.33n} {1*vdd} {tbclk+70.07n} {1*vdd} {tbclk+70.13n} {0*vdd} {tbclk+75.27n} {0*vdd} {tbclk+75.33n} {1*vdd})
rd1 d1src d1r 200
vsensed1 d1r d1 0
vd2 d2src 0 pwl(0 0 {tbclk+0.07n} {0*vdd} {tbclk+0.13n} {0*vdd} {tbclk+5.27n} {0*vdd} {tbclk+5.33n} {0*vdd} {tbclk+10.07n} {0*vdd} {tbclk+10.13n} {1*vdd} {tbclk+15.27n} {1*vdd} {tbclk+15.33n} {1*vdd} {tbclk+20.07n} {1*vdd} {tbclk+20.13n} {1*vdd} {tbclk+25.27n} {1*vdd} {tbclk+25.33n} {1*vdd} {tbclk+30.07n} {1*vdd} {tbclk+30.13n} {1*vdd} {tbclk+35.27n} {1*vdd} {tbclk+35.33n} {0*vdd} {tbclk+40.07n} {0*vdd} {tbclk+40.13n} {1*vdd} {tbclk+45.27n} {1*vdd} {tbclk+45.33n} {0*vdd} {tbclk+50.07n} {0*vdd} {tbclk+50.13n} {0*vdd} {tbclk+55.27n} {0*vdd} {tbclk+55.33n} {0*vdd} {tbclk+60.07n} {0*vdd} {tbclk+60.13n} {0*vdd} {tbclk+65.27n} {0*vdd} {tbclk+65.33n} {1*vdd} {tbclk+70.07n} {1*vdd} {tbclk+70.13n} {1*vdd} {tbclk+75.27n} {1*vdd} {tbclk+75.33n} {1*vdd})
rd2 d2src d2r 200
vsensed2 d2r d2 0
vd3 d3src 0 pwl(0 0 {tbclk+0.07n} {0*vdd} {tbclk+0.13n} {0*vdd} {tbclk+5.27n} {0*vdd} {tbclk+5.33n} {0*vdd} {tbclk+10.07n} {0*vdd} {tbclk+10.13n} {0*vdd} {tbclk+15.27n} {0*vdd} {tbclk+15.33n} {1*vdd} {tbclk+20.07n} {1*vdd} {tbclk+20.13n} {0*vdd} {tbclk+25.27n} {0*vdd} {tbclk+25.33n} {0*vdd} {tbclk+30.07n} {0*vdd} {tbclk+30.13n} {1*vdd} {tbclk+35.27n} {1*vdd} {tbclk+35.33n} {0*vdd} {tbclk+40.07n} {0*vdd} {tbclk+40.13n} {0*vdd} {tbclk+45.27n} {0*vdd} {tbclk+45.33n} {1*vdd} {tbclk+50.07n} {1*vdd} {tbclk+50.13n} {1*vdd} {tbclk+55.27n} {1*vdd} {tbclk+55.33n} {0*vdd} {tbclk+60.07n} {0*vdd} {tbclk+60.13n} {1*vdd} {tbclk+65.27n} {1*vdd} {tbclk+65.33n} {1*vdd} {tbclk+70.07n} {1*vdd} {tbclk+70.13n} {0*vdd} {tbclk+75.27n} {0*vdd} {tbclk+75.33n} {1*vdd})
rd3 d3src d3r 200
vsensed3 d3r d3 0
vd4 d4src 0 pwl(0 0 {tbclk+0.07n} {0*vdd} {tbclk+0.13n} {0*vdd} {tbclk+5.27n} {0*vdd} {tbclk+5.33n} {1*vdd} {tbclk+10.07n} {1*vdd} {tbclk+10.13n} {1*vdd} {tbclk+15.27n} {1*vdd} {tbclk+15.33n} {0*vdd} {tbclk+20.07n} {0*vdd} {tbclk+20.13n} {1*vdd} {tbclk+25.27n} {1*vdd} {tbclk+25.33n} {1*vdd} {tbclk+30.07n} {1*vdd} {tbclk+30.13n} {1*vdd} {tbclk+35.27n} {1*vdd} {tbclk+35.33n} {1*vdd} {tbclk+40.07n} {1*vdd} {tbclk+40.13n} {0*vdd} {tbclk+45.27n} {0*vdd} {tbclk+45.33n} {1*vdd} {tbclk+50.07n} {1*vdd} {tbclk+50.13n} {1*vdd} {tbclk+55.27n} {1*vdd} {tbclk+55.33n} {0*vdd} {tbclk+60.07n} {0*vdd} {tbclk+60.13n} {0*vdd} {tbclk+65.27n} {0*vdd} {tbclk+65.33n} {0*vdd} {tbclk+70.07n} {0*vdd} {tbclk+70.13n} {1*vdd} {tbclk+75.27n} {1*vdd} {tbclk+75.33n} {1*vdd})
rd4 d4src d4r 200
vsensed4 d4r d4 0
vd5 d5src 0 pwl(0 0 {tbclk+0.07n} {0*vdd} {tbclk+0.13n} {0*vdd} {tbclk+5.27n} {0*vdd} {tbclk+5.33n} {1*vdd} {tbclk+10.07n} {1*vdd} {tbclk+10.13n} {0*vdd} {tbclk+15.27n} {0*vdd} {tbclk+15.33n} {0*vdd} {tbclk+20.07n} {0*vdd} {tbclk+20.13n} {1*vdd} {tbclk+25.27n} {1*vdd} {tbclk+25.33n} {0*vdd} {tbclk+30.07n} {0*vdd} {tbclk+30.13n} {1*vdd} {tbclk+35.27n} {1*vdd} {tbclk+35.33n} {1*vdd} {tbclk+40.07n} {1*vdd} {tbclk+40.13n} {1*vdd} {tbclk+45.27n} {1*vdd} {tbclk+45.33n} {0*vdd} {tbclk+50.07n} {0*vdd} {tbclk+50.13n} {1*vdd} {tbclk+55.27n} {1*vdd} {tbclk+55.33n} {1*vdd} {tbclk+60.07n} {1*vdd} {tbclk+60.13n} {1*vdd} {tbclk+65.27n} {1*vdd} {tbclk+65.33n} {0*vdd} {tbclk+70.07n} {0*vdd} {tbclk+70.13n} {0*vdd} {tbclk+75.27n} {0*vdd} {tbclk+75.33n} {1*vdd})
rd5 d5src d5r 200
vsensed5 d5r d5 0
vd6 d6src 0 pwl(0 0 {tbclk+0.07n} {0*vdd} {tbclk+0.13n} {1*vdd} {tbclk+5.27n} {1*vdd} {tbclk+5.33n} {0*vdd} {tbclk+10.07n} {0*vdd} {tbclk+10.13n} {0*vdd} {tbclk+15.27n} {0*vdd} {tbclk+15.33n} {1*vdd} {tbclk+20.07n} {1*vdd} {tbclk+20.13n} {0*vdd} {tbclk+25.27n} {0*vdd} {tbclk+25.33n} {1*vdd} {tbclk+30.07n} {1*vdd} {tbclk+30.13n} {0*vdd} {tbclk+35.27n} {0*vdd} {tbclk+35.33n} {1*vdd} {tbclk+40.07n} {1*vdd} {tbclk+40.13n} {0*vdd} {tbclk+45.27n} {0*vdd} {tbclk+45.33n} {1*vdd} {tbclk+50.07n} {1*vdd} {tbclk+50.13n} {1*vdd} {tbclk+55.27n} {1*vdd} {tbclk+55.33n} {1*vdd} {tbclk+60.07n} {1*vdd} {tbclk+60.13n} {1*vdd} {tbclk+65.27n} {1*vdd} {tbclk+65.33n} {1*vdd} {tbclk+70.07n} {1*vdd} {tbclk+70.13n} {1*vdd} {tbclk+75.27n} {1*vdd} {tbclk+75.33n} {1*vdd})
rd6 d6src d6r 200
vsensed6 d6r d6 0
vd7 d7src 0 pwl(0 0 {tbclk+0.07n} {0*vdd} {tbclk+0.13n} {0*vdd} {tbclk+5.27n} {0*vdd} {tbclk+5.33n} {0*vdd} {tbclk+10.07n} {0*vdd} {tbclk+10.13n} {0*vdd} {tbclk+15.27n} {0*vdd} {tbclk+15.33n} {0*vdd} {tbclk+20.07n} {0*vdd} {tbclk+20.13n} {0*vdd} {tbclk+25.27n} {0*vdd} {tbclk+25.33n} {0*vdd} {tbclk+30.07n} {0*vdd} {tbclk+30.13n} {1*vdd} {tbclk+35.27n} {1*vdd} {tbclk+35.33n} {0*vdd} {tbclk+40.07n} {0*vdd} {tbclk+40.13n} {0*vdd} {tbclk+45.27n} {0*vdd} {tbclk+45.33n} {0*vdd} {tbclk+50.07n} {0*vdd} {tbclk+50.13n} {0*vdd} {tbclk+55.27n} {0*vdd} {tbclk+55.33n} {0*vdd} {tbclk+60.07n} {0*vdd} {tbclk+60.13n} {1*vdd} {tbclk+65.27n} {1*vdd} {tbclk+65.33n} {1*vdd} {tbclk+70.07n} {1*vdd} {tbclk+70.13n} {0*vdd} {tbclk+75.27n} {0*vdd} {tbclk+75.33n} {0*vdd})
rd7 d7src d7r 200
vsensed7 d7r d7 0

* DEVICES UNDER TEST
xser d0 d1 d2 d3 d4 d5 d6 d7 clk rst bclk dout dprev vdds 0 serialiser
xfwd clkf 0 ck ckb vddf 0 fwd_clock  $ park held low, replica running
xword clkw rstw wclk vddw 0 word_clock

* LOADS
* The data driver and the forwarded pair's drivers behind their input wires, each into 40 ohm
* and the route's 200 fF, as in the slice.
vddq vddq 0 {vdd}
vterm vterm 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
cwdout dout 0 8f
cwdprev dprev 0 8f
cwck ck 0 8f
cwckb ckb 0 8f
xdq dout dprev lo lo hi pad_dq vddq vddq 0 tx_driver
xckp ck ckb lo lo hi pad_ckp vddq vddq 0 tx_driver
xckn ckb ck lo lo hi pad_ckn vddq vddq 0 tx_driver
rtdq pad_dq vterm 40
cpdq pad_dq 0 200f
rtckp pad_ckp vterm 40
cpckp pad_ckp 0 200f
rtckn pad_ckn vterm 40
cpckn pad_ckn 0 200f
cbclk bclk 0 10f
cwclk wclk 0 10f

.save v(clk) v(clkf) v(bclk) v(dout) v(dprev) v(ck) v(ckb) v(wclk)
+ v(vdds) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ i(vsenseclk) i(vsensed0) i(vddser) i(vddfwd)

.control
set num_threads=1

* FIRST BCLK EDGE
tran 5p 12n
let vdd = v(vdds)[0]
let mid = 0.5*vdd
meas tran tb when v(bclk)=$&mid rise=1
set tbfirst = $&tb
alterparam tbclk = $tbfirst
reset
tran 2p 89n 0 5p
let vdd = v(vdds)[0]
let mid = 0.5*vdd
let tb = $tbfirst
let ui = 625e-12
let tfirst = 20e-9
let tlast = 81e-9

* EXPECTED STREAM
* Read back from the byte sources in the middle of each byte.
let nexp = 128
let expect = vector(nexp)*0
let j = 0
while j lt 16
  let ts = tb + 2.5e-9 + j*5e-9
  let m = time lt ts
  let idx = floor(mean(m)*length(m))
  let expect[8*j] = v(d0)[idx] gt mid
  let expect[8*j + 1] = v(d1)[idx] gt mid
  let expect[8*j + 2] = v(d2)[idx] gt mid
  let expect[8*j + 3] = v(d3)[idx] gt mid
  let expect[8*j + 4] = v(d4)[idx] gt mid
  let expect[8*j + 5] = v(d5)[idx] gt mid
  let expect[8*j + 6] = v(d6)[idx] gt mid
  let expect[8*j + 7] = v(d7)[idx] gt mid
  let j = j + 1
end

* CLOCK TO OUTPUT
* Output edges follow both clk edges, so delays are taken modulo one UI.
meas tran tclk when v(clk)=$&mid rise=1 td=$&tfirst
meas tran tdrise when v(dout)=$&mid rise=1 td=$&tfirst
meas tran tdfall when v(dout)=$&mid fall=1 td=$&tfirst
meas tran tprise when v(dprev)=$&mid rise=1 td=$&tfirst
meas tran tpfall when v(dprev)=$&mid fall=1 td=$&tfirst
let cdr = (tdrise - tclk) - ui*floor((tdrise - tclk)/ui)
let cdf = (tdfall - tclk) - ui*floor((tdfall - tclk)/ui)
let cpr = (tprise - tclk) - ui*floor((tprise - tclk)/ui)
let cpf = (tpfall - tclk) - ui*floor((tpfall - tclk)/ui)
let tcd = 0.5*(cdr + cdf)
let clk_to_dout_ps = 1e12*tcd
let skew_rise = abs(cpr - cdr)
let skew_fall = abs(cpf - cdf)
let dout_skew_ps = 1e12*skew_rise
if skew_fall gt skew_rise
  let dout_skew_ps = 1e12*skew_fall
end

* FORWARDED CLOCK
meas tran tclkf when v(clkf)=$&mid rise=1 td=$&tfirst
meas tran tckrise when v(ck)=$&mid rise=1 td=$&tfirst
meas tran tckfall when v(ck)=$&mid fall=1 td=$&tfirst
meas tran tckbrise when v(ckb)=$&mid rise=1 td=$&tfirst
let ccr = (tckrise - tclkf) - ui*floor((tckrise - tclkf)/ui)
let ccf = (tckfall - tclkf) - ui*floor((tckfall - tclkf)/ui)
let cbr = (tckbrise - tclkf) - ui*floor((tckbrise - tclkf)/ui)
let ck_to_dout_ps = 1e12*(0.5*(ccr + ccf) - tcd)
let ck_to_ckb_ps = 1e12*(cbr - ccr)

* OUTPUT EDGES
* 10 to 90% of dout and ck into the drivers' inputs, one edge each way in the steady stream
let v10 = 0.1*vdd
let v90 = 0.9*vdd
meas tran tdr10 when v(dout)=$&v10 rise=1 td=$&tfirst
meas tran tdr90 when v(dout)=$&v90 rise=1 td=$&tdr10
meas tran tdf90 when v(dout)=$&v90 fall=1 td=$&tfirst
meas tran tdf10 when v(dout)=$&v10 fall=1 td=$&tdf90
meas tran tcr10 when v(ck)=$&v10 rise=1 td=$&tfirst
meas tran tcr90 when v(ck)=$&v90 rise=1 td=$&tcr10
meas tran tcf90 when v(ck)=$&v90 fall=1 td=$&tfirst
meas tran tcf10 when v(ck)=$&v10 fall=1 td=$&tcf90
let dout_rise_ps = 1e12*(tdr90 - tdr10)
let dout_fall_ps = 1e12*(tdf10 - tdf90)
let ck_rise_ps = 1e12*(tcr90 - tcr10)
let ck_fall_ps = 1e12*(tcf10 - tcf90)

* BIT CHECK
* Both outputs are sampled at every UI centre. The latency is the shift of
* the expected stream that fits dout best, and dprev must fit one UI later.
let nsamp = floor((tlast - tfirst)/ui)
let dbit = vector(nsamp)*0
let pbit = vector(nsamp)*0
let k = 0
while k lt nsamp
  let ts = tclk + tcd + (k + 0.5)*ui
  let m = time lt ts
  let idx = floor(mean(m)*length(m))
  let dbit[k] = v(dout)[idx] gt mid
  let pbit[k] = v(dprev)[idx] gt mid
  let k = k + 1
end
let bit_errors = nsamp
let shift = 1
let s = 1
while s lt nexp - nsamp
  let nerr = 0
  let k = 0
  while k lt nsamp
    let nerr = nerr + abs(dbit[k] - expect[s + k])
    let k = k + 1
  end
  if nerr lt bit_errors
    let bit_errors = nerr
    let shift = s
  end
  let s = s + 1
end
let dprev_errors = 0
let k = 0
while k lt nsamp
  let dprev_errors = dprev_errors + abs(pbit[k] - expect[shift + k - 1])
  let k = k + 1
end

* INPUT CAPACITANCE
* Charge through the pin on one rising edge, divided by the swing.
meas tran tdr when v(d0)=$&mid rise=2
let qfrom = tdr - 150e-12
let qto = tdr + 350e-12
meas tran qd0 integ i(vsensed0) from=$&qfrom to=$&qto
let cin_d0_ff = 1e15*qd0/vdd
let qfrom = tclk - 150e-12
let qto = tclk + 350e-12
meas tran qclk integ i(vsenseclk) from=$&qfrom to=$&qto
let cin_clk_ff = 1e15*qclk/vdd

* POWER
* Eight whole bytes from tfirst.
let pto = tfirst + 40e-9
meas tran iser avg i(vddser) from=$&tfirst to=$&pto
meas tran ifwd avg i(vddfwd) from=$&tfirst to=$&pto
let power_uw = -1e6*vdd*iser
let fwd_power_uw = -1e6*vdd*ifwd

* WORD CLOCK
meas tran twclk trig v(wclk) val=$&mid rise=2 targ v(wclk) val=$&mid rise=3
let wclk_period_ns = 1e9*twclk

echo "bit_errors = $&bit_errors"
echo "dprev_errors = $&dprev_errors"
echo "bits_compared = $&nsamp"
echo "clk_to_dout_ps = $&clk_to_dout_ps"
echo "dout_skew_ps = $&dout_skew_ps"
echo "ck_to_dout_ps = $&ck_to_dout_ps"
echo "ck_to_ckb_ps = $&ck_to_ckb_ps"
echo "dout_rise_ps = $&dout_rise_ps"
echo "dout_fall_ps = $&dout_fall_ps"
echo "ck_rise_ps = $&ck_rise_ps"
echo "ck_fall_ps = $&ck_fall_ps"
echo "cin_d0_ff = $&cin_d0_ff"
echo "cin_clk_ff = $&cin_clk_ff"
echo "power_uw = $&power_uw"
echo "fwd_power_uw = $&fwd_power_uw"
echo "wclk_period_ns = $&wclk_period_ns"
.endc
.end
