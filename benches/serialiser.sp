* serialiser testbench
.include $ROOT/levels/serialiser.spice
.include $ROOT/levels/fwd_clock.spice
.include $ROOT/levels/word_clock.spice

* SUPPLIES
vddearly vdde 0 {vdd}
vddlate vddl 0 {vdd}
vddfwd vddf 0 {vdd}
vddword vddw 0 {vdd}

* CLOCK AND RESET
* 60 ps edges behind 200 ohm, stopped low while rst is high
vclk clksrc 0 pulse(0 {vdd} 2.97n 60p 60p 565p 1.25n)
vrst rstsrc 0 pwl(0 {vdd} 2n {vdd} 2.06n 0)
rclke clksrc clkes 200
vsenseclke clkes clke 0
rrste rstsrc rste 200
rclkl clksrc clkls 200
vsenseclkl clkls clkl 0
rrstl rstsrc rstl 200
rclkf clksrc clkfs 200
vsenseclkf clkfs clkf 0
rrstf rstsrc rstf 200
rclkw clksrc clkws 200
vsenseclkw clkws clkw 0
rrstw rstsrc rstw 200

* LOGIC MODEL
* Each byte is launched on the rising edge of bclk, 100 ps after it for the
* early copy and 300 ps for the late one. The pattern itself changes half a
* byte away from bclk.
.model tobit adc_bridge(in_low=0.89 in_high=0.9 rise_delay=1p fall_delay=1p)
.model launchearly d_dff(clk_delay=69p rise_delay=1p fall_delay=1p)
.model launchlate d_dff(clk_delay=269p rise_delay=1p fall_delay=1p)
.model todata dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
abclke [bclke] [dbclke] tobit
abclkl [bclkl] [dbclkl] tobit
vpat0 pat0 0 pwl(0 0 5.50n 0 5.55n 0 10.50n 0 10.55n 0 15.50n 0 15.55n 0 20.50n 0 20.55n 1.8 25.50n 1.8 25.55n 0 30.50n 0 30.55n 1.8 35.50n 1.8 35.55n 0 40.50n 0 40.55n 0 45.50n 0 45.55n 0 50.50n 0 50.55n 1.8 55.50n 1.8 55.55n 1.8 60.50n 1.8 60.55n 1.8 65.50n 1.8 65.55n 1.8 70.50n 1.8 70.55n 0 75.50n 0 75.55n 0 80.50n 0 80.55n 1.8 85.50n 1.8 85.55n 0 90.50n 0 90.55n 0)
apat0 [pat0] [dpat0] tobit
alaunche0 dpat0 dbclke NULL NULL qe0 NULL launchearly
adace0 [qe0] [re0] todata
rde0 re0 de0s 200
vsensede0 de0s de0 0
alaunchl0 dpat0 dbclkl NULL NULL ql0 NULL launchlate
adacl0 [ql0] [rl0] todata
rdl0 rl0 dl0s 200
vsensedl0 dl0s dl0 0
vpat1 pat1 0 pwl(0 0 5.50n 0 5.55n 0 10.50n 0 10.55n 0 15.50n 0 15.55n 0 20.50n 0 20.55n 1.8 25.50n 1.8 25.55n 0 30.50n 0 30.55n 1.8 35.50n 1.8 35.55n 1.8 40.50n 1.8 40.55n 0 45.50n 0 45.55n 0 50.50n 0 50.55n 1.8 55.50n 1.8 55.55n 1.8 60.50n 1.8 60.55n 1.8 65.50n 1.8 65.55n 0 70.50n 0 70.55n 1.8 75.50n 1.8 75.55n 0 80.50n 0 80.55n 1.8 85.50n 1.8 85.55n 0 90.50n 0 90.55n 0)
apat1 [pat1] [dpat1] tobit
alaunche1 dpat1 dbclke NULL NULL qe1 NULL launchearly
adace1 [qe1] [re1] todata
rde1 re1 de1s 200
vsensede1 de1s de1 0
alaunchl1 dpat1 dbclkl NULL NULL ql1 NULL launchlate
adacl1 [ql1] [rl1] todata
rdl1 rl1 dl1s 200
vsensedl1 dl1s dl1 0
vpat2 pat2 0 pwl(0 0 5.50n 0 5.55n 0 10.50n 0 10.55n 0 15.50n 0 15.55n 1.8 20.50n 1.8 20.55n 1.8 25.50n 1.8 25.55n 1.8 30.50n 1.8 30.55n 1.8 35.50n 1.8 35.55n 1.8 40.50n 1.8 40.55n 0 45.50n 0 45.55n 1.8 50.50n 1.8 50.55n 0 55.50n 0 55.55n 0 60.50n 0 60.55n 0 65.50n 0 65.55n 0 70.50n 0 70.55n 1.8 75.50n 1.8 75.55n 1.8 80.50n 1.8 80.55n 1.8 85.50n 1.8 85.55n 0 90.50n 0 90.55n 0)
apat2 [pat2] [dpat2] tobit
alaunche2 dpat2 dbclke NULL NULL qe2 NULL launchearly
adace2 [qe2] [re2] todata
rde2 re2 de2s 200
vsensede2 de2s de2 0
alaunchl2 dpat2 dbclkl NULL NULL ql2 NULL launchlate
adacl2 [ql2] [rl2] todata
rdl2 rl2 dl2s 200
vsensedl2 dl2s dl2 0
vpat3 pat3 0 pwl(0 0 5.50n 0 5.55n 0 10.50n 0 10.55n 0 15.50n 0 15.55n 0 20.50n 0 20.55n 1.8 25.50n 1.8 25.55n 0 30.50n 0 30.55n 0 35.50n 0 35.55n 1.8 40.50n 1.8 40.55n 0 45.50n 0 45.55n 0 50.50n 0 50.55n 1.8 55.50n 1.8 55.55n 1.8 60.50n 1.8 60.55n 0 65.50n 0 65.55n 1.8 70.50n 1.8 70.55n 1.8 75.50n 1.8 75.55n 0 80.50n 0 80.55n 1.8 85.50n 1.8 85.55n 0 90.50n 0 90.55n 1.8)
apat3 [pat3] [dpat3] tobit
alaunche3 dpat3 dbclke NULL NULL qe3 NULL launchearly
adace3 [qe3] [re3] todata
rde3 re3 de3s 200
vsensede3 de3s de3 0
alaunchl3 dpat3 dbclkl NULL NULL ql3 NULL launchlate
adacl3 [ql3] [rl3] todata
rdl3 rl3 dl3s 200
vsensedl3 dl3s dl3 0
vpat4 pat4 0 pwl(0 0 5.50n 0 5.55n 0 10.50n 0 10.55n 1.8 15.50n 1.8 15.55n 1.8 20.50n 1.8 20.55n 0 25.50n 0 25.55n 1.8 30.50n 1.8 30.55n 1.8 35.50n 1.8 35.55n 1.8 40.50n 1.8 40.55n 1.8 45.50n 1.8 45.55n 0 50.50n 0 50.55n 1.8 55.50n 1.8 55.55n 1.8 60.50n 1.8 60.55n 0 65.50n 0 65.55n 0 70.50n 0 70.55n 0 75.50n 0 75.55n 1.8 80.50n 1.8 80.55n 1.8 85.50n 1.8 85.55n 0 90.50n 0 90.55n 1.8)
apat4 [pat4] [dpat4] tobit
alaunche4 dpat4 dbclke NULL NULL qe4 NULL launchearly
adace4 [qe4] [re4] todata
rde4 re4 de4s 200
vsensede4 de4s de4 0
alaunchl4 dpat4 dbclkl NULL NULL ql4 NULL launchlate
adacl4 [ql4] [rl4] todata
rdl4 rl4 dl4s 200
vsensedl4 dl4s dl4 0
vpat5 pat5 0 pwl(0 0 5.50n 0 5.55n 0 10.50n 0 10.55n 1.8 15.50n 1.8 15.55n 0 20.50n 0 20.55n 0 25.50n 0 25.55n 1.8 30.50n 1.8 30.55n 0 35.50n 0 35.55n 1.8 40.50n 1.8 40.55n 1.8 45.50n 1.8 45.55n 1.8 50.50n 1.8 50.55n 0 55.50n 0 55.55n 1.8 60.50n 1.8 60.55n 1.8 65.50n 1.8 65.55n 1.8 70.50n 1.8 70.55n 0 75.50n 0 75.55n 0 80.50n 0 80.55n 1.8 85.50n 1.8 85.55n 1.8 90.50n 1.8 90.55n 0)
apat5 [pat5] [dpat5] tobit
alaunche5 dpat5 dbclke NULL NULL qe5 NULL launchearly
adace5 [qe5] [re5] todata
rde5 re5 de5s 200
vsensede5 de5s de5 0
alaunchl5 dpat5 dbclkl NULL NULL ql5 NULL launchlate
adacl5 [ql5] [rl5] todata
rdl5 rl5 dl5s 200
vsensedl5 dl5s dl5 0
vpat6 pat6 0 pwl(0 0 5.50n 0 5.55n 1.8 10.50n 1.8 10.55n 0 15.50n 0 15.55n 0 20.50n 0 20.55n 1.8 25.50n 1.8 25.55n 0 30.50n 0 30.55n 1.8 35.50n 1.8 35.55n 0 40.50n 0 40.55n 1.8 45.50n 1.8 45.55n 0 50.50n 0 50.55n 1.8 55.50n 1.8 55.55n 1.8 60.50n 1.8 60.55n 1.8 65.50n 1.8 65.55n 1.8 70.50n 1.8 70.55n 1.8 75.50n 1.8 75.55n 1.8 80.50n 1.8 80.55n 1.8 85.50n 1.8 85.55n 0 90.50n 0 90.55n 0)
apat6 [pat6] [dpat6] tobit
alaunche6 dpat6 dbclke NULL NULL qe6 NULL launchearly
adace6 [qe6] [re6] todata
rde6 re6 de6s 200
vsensede6 de6s de6 0
alaunchl6 dpat6 dbclkl NULL NULL ql6 NULL launchlate
adacl6 [ql6] [rl6] todata
rdl6 rl6 dl6s 200
vsensedl6 dl6s dl6 0
vpat7 pat7 0 pwl(0 0 5.50n 0 5.55n 0 10.50n 0 10.55n 0 15.50n 0 15.55n 0 20.50n 0 20.55n 0 25.50n 0 25.55n 0 30.50n 0 30.55n 0 35.50n 0 35.55n 1.8 40.50n 1.8 40.55n 0 45.50n 0 45.55n 0 50.50n 0 50.55n 0 55.50n 0 55.55n 0 60.50n 0 60.55n 0 65.50n 0 65.55n 1.8 70.50n 1.8 70.55n 1.8 75.50n 1.8 75.55n 0 80.50n 0 80.55n 0 85.50n 0 85.55n 0 90.50n 0 90.55n 0)
apat7 [pat7] [dpat7] tobit
alaunche7 dpat7 dbclke NULL NULL qe7 NULL launchearly
adace7 [qe7] [re7] todata
rde7 re7 de7s 200
vsensede7 de7s de7 0
alaunchl7 dpat7 dbclkl NULL NULL ql7 NULL launchlate
adacl7 [ql7] [rl7] todata
rdl7 rl7 dl7s 200
vsensedl7 dl7s dl7 0

* DEVICES UNDER TEST
xsere de0 de1 de2 de3 de4 de5 de6 de7 clke rste bclke doute dpreve vdde 0 serialiser
xserl dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 clkl rstl bclkl doutl dprevl vddl 0 serialiser
xfwd clkf ck ckb vddf 0 fwd_clock
xword clkw rstw wclk vddw 0 word_clock

* LOADS
* tx_driver inputs until their own capacitance is known
cdoute doute 0 30f
cdpreve dpreve 0 30f
cbclke bclke 0 10f
cdoutl doutl 0 30f
cdprevl dprevl 0 30f
cbclkl bclkl 0 10f
cck ck 0 30f
cckb ckb 0 30f
cwclk wclk 0 10f

.tran 1p 101n 0 4p

.control
set num_threads=1
run
let ui = 625e-12
let mid = 0.5*vdd
let tfirst = 20e-9
let tlast = 92e-9

* PATTERN
* Byte j is read back from the pattern sources, in the middle of its time.
let nexp = 144
let expect = vector(nexp)*0
let j = 0
while j lt 18
  let ts = 3e-9 + j*5e-9
  let m = time lt ts
  let idx = floor(mean(m)*length(m))
  let expect[8*j] = v(pat0)[idx] gt 0.9
  let expect[8*j + 1] = v(pat1)[idx] gt 0.9
  let expect[8*j + 2] = v(pat2)[idx] gt 0.9
  let expect[8*j + 3] = v(pat3)[idx] gt 0.9
  let expect[8*j + 4] = v(pat4)[idx] gt 0.9
  let expect[8*j + 5] = v(pat5)[idx] gt 0.9
  let expect[8*j + 6] = v(pat6)[idx] gt 0.9
  let expect[8*j + 7] = v(pat7)[idx] gt 0.9
  let j = j + 1
end

* CLOCK TO OUTPUT DELAY
meas tran tclk when v(clke)=mid rise=1 td=tfirst
meas tran tdrise when v(doute)=mid rise=1 td=tfirst
meas tran tdfall when v(doute)=mid fall=1 td=tfirst
meas tran tprise when v(dpreve)=mid rise=1 td=tfirst
meas tran tpfall when v(dpreve)=mid fall=1 td=tfirst
let cdr = (tdrise - tclk) - ui*floor((tdrise - tclk)/ui)
let cdf = (tdfall - tclk) - ui*floor((tdfall - tclk)/ui)
let cpr = (tprise - tclk) - ui*floor((tprise - tclk)/ui)
let cpf = (tpfall - tclk) - ui*floor((tpfall - tclk)/ui)
let clk_to_dout_ps = 0.5e12*(cdr + cdf)
let skr = abs(cpr - cdr)
let skf = abs(cpf - cdf)
let dout_skew_ps = 1e12*skr
if skf gt skr
  let dout_skew_ps = 1e12*skf
end

* FORWARDED CLOCK
meas tran tclkf when v(clkf)=mid rise=1 td=tfirst
meas tran tckrise when v(ck)=mid rise=1 td=tfirst
meas tran tckbfall when v(ckb)=mid fall=1 td=tfirst
let ccr = (tckrise - tclkf) - ui*floor((tckrise - tclkf)/ui)
let ccb = (tckbfall - tclkf) - ui*floor((tckbfall - tclkf)/ui)
let ck_to_dout_ps = 1e12*(ccr - 0.5*(cdr + cdf))
let ck_to_ckb_ps = 1e12*(ccb - ccr)

* BIT CHECK
* Sample both copies at every UI centre and find the latency that fits best.
let nerr_e = 0
let nerr_l = 0
let nprev_e = 0
let nprev_l = 0
let nsamp = floor((tlast - tfirst)/ui)
let de = vector(nsamp)*0
let pe = vector(nsamp)*0
let dl = vector(nsamp)*0
let pl = vector(nsamp)*0
let tcd_e = 0.5*(cdr + cdf)
meas tran tclkl when v(clkl)=mid rise=1 td=tfirst
meas tran tdlrise when v(doutl)=mid rise=1 td=tfirst
let tcd_l = (tdlrise - tclkl) - ui*floor((tdlrise - tclkl)/ui)
let k = 0
while k lt nsamp
  let ts = tclk + tcd_e + (k + 0.5)*ui
  let m = time lt ts
  let idx = floor(mean(m)*length(m))
  let de[k] = v(doute)[idx] gt mid
  let pe[k] = v(dpreve)[idx] gt mid
  let ts = tclkl + tcd_l + (k + 0.5)*ui
  let m = time lt ts
  let idx = floor(mean(m)*length(m))
  let dl[k] = v(doutl)[idx] gt mid
  let pl[k] = v(dprevl)[idx] gt mid
  let k = k + 1
end
let best_e = nsamp
let best_l = nsamp
let shift_e = 1
let shift_l = 1
let s = 1
while s lt nexp - nsamp
  let ne = 0
  let nl = 0
  let k = 0
  while k lt nsamp
    let ne = ne + abs(de[k] - expect[s + k])
    let nl = nl + abs(dl[k] - expect[s + k])
    let k = k + 1
  end
  if ne lt best_e
    let best_e = ne
    let shift_e = s
  end
  if nl lt best_l
    let best_l = nl
    let shift_l = s
  end
  let s = s + 1
end
let k = 0
while k lt nsamp
  let nprev_e = nprev_e + abs(pe[k] - expect[shift_e + k - 1])
  let nprev_l = nprev_l + abs(pl[k] - expect[shift_l + k - 1])
  let k = k + 1
end
let bit_errors = best_e + best_l
let dprev_errors = nprev_e + nprev_l
let bits_compared = 2*nsamp
let latency_ui = shift_e - shift_l

* INPUT CAPACITANCE
* Charge drawn through the pin on one rising edge of the late copy.
meas tran tdr when v(dl0)=mid rise=2
let qfrom = tdr - 150e-12
let qto = tdr + 300e-12
meas tran qd0 integ i(vsensedl0) from=$&qfrom to=$&qto
let cin_d0_ff = 1e15*qd0/vdd
meas tran tcr when v(clkl)=mid rise=1 td=tfirst
let qfrom = tcr - 150e-12
let qto = tcr + 300e-12
meas tran qclk integ i(vsenseclkl) from=$&qfrom to=$&qto
let cin_clk_ff = 1e15*qclk/vdd

* POWER
let pfrom = tfirst
let pto = tfirst + 40e-9
meas tran ie avg i(vddearly) from=$&pfrom to=$&pto
meas tran il avg i(vddlate) from=$&pfrom to=$&pto
meas tran ifwd avg i(vddfwd) from=$&pfrom to=$&pto
let power_uw = -0.5e6*vdd*(ie + il)
let fwd_power_uw = -1e6*vdd*ifwd

* WORD CLOCK
meas tran twclk trig v(wclk) val=mid rise=2 targ v(wclk) val=mid rise=3
let wclk_period_ns = 1e9*twclk

echo "bit_errors = $&bit_errors"
echo "dprev_errors = $&dprev_errors"
echo "bits_compared = $&bits_compared"
echo "clk_to_dout_ps = $&clk_to_dout_ps"
echo "dout_skew_ps = $&dout_skew_ps"
echo "ck_to_dout_ps = $&ck_to_dout_ps"
echo "ck_to_ckb_ps = $&ck_to_ckb_ps"
echo "cin_d0_ff = $&cin_d0_ff"
echo "cin_clk_ff = $&cin_clk_ff"
echo "power_uw = $&power_uw"
echo "fwd_power_uw = $&fwd_power_uw"
echo "wclk_period_ns = $&wclk_period_ns"
.endc
.end
