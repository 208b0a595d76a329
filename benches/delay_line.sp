delay line from the clock receiver to the slicer clocks
* The forwarded pair is 400 mV peak differential at 1.4 V, each leg a source behind
* 40 ohm with 200 fF of pad. Delays are taken on the third rising edge of the
* receiver, because the first edges find the unit loads at their op point charge and
* can arrive as runts at high codes in the slow corner. At code 0 the op point holds
* the chain low and the third edge at ck is the match. At other codes the match is the
* first edge at ck after the last code's delay less 400 ps.

.param b6=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0 rg=0
vdd vdd 0 {vdd}
vrx vrx 0 {vdd}
vdl vdl 0 {vdd}
vps vps 0 {vdd}
ven en 0 {vdd}

* STIMULUS
vp sp 0 sin(1.4 0.2 800meg 0 0 -90)
vn sn 0 sin(1.4 0.2 800meg 0 0 90)
rp sp ckp 40
rn sn ckn 40
cpp ckp 0 200f
cpn ckn 0 200f

* CODE
v6 c6 0 {vdd*b6}
v5 c5 0 {vdd*b5}
v4 c4 0 {vdd*b4}
v3 c3 0 {vdd*b3}
v2 c2 0 {vdd*b2}
v1 c1 0 {vdd*b1}
v0 c0 0 {vdd*b0}
vr r 0 {vdd*rg}

* CHAIN
Xrx ckp ckn en rxo vrx 0 clk_rx
Xdl rxo c6 c5 c4 c3 c2 c1 c0 r dlo vdl 0 delay_line
Xps dlo ck ckb vps 0 phase_split
cck ck 0 35f $ slicer and latch clock load
cckb ckb 0 35f $ slicer and latch clock load

.option klu
.control
set num_threads=1
set failures = 0
set reversals = 0
set duty = 0
set skew = 0

foreach r 0 1
  alterparam rg = $r
  let first = 4.5n + 3.5n*$r
  set dprev = "$&first"
  set dzero = 0
  set maxstep = 0
  let code = 0
  repeat 128

* CODE BITS
    let bit6 = floor(code/64)
    let bit5 = floor(code/32) - 2*floor(code/64)
    let bit4 = floor(code/16) - 2*floor(code/32)
    let bit3 = floor(code/8) - 2*floor(code/16)
    let bit2 = floor(code/4) - 2*floor(code/8)
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit0 = code - 2*floor(code/2)
    alterparam b6 = $&bit6
    alterparam b5 = $&bit5
    alterparam b4 = $&bit4
    alterparam b3 = $&bit3
    alterparam b2 = $&bit2
    alterparam b1 = $&bit1
    alterparam b0 = $&bit0
    set code = "$&code"
    reset

* RUN
* The run ends a little after the edge is due, judged from the last code.
    let tend = 4.45n + $dprev
    tran 20p $&tend
    let vh = v(vdd)[0]/2
    let trx = -1
    let frx = -1
    let tck = -1
    let fck = -1
    let fckb = -1
    let rckb = -1
    meas tran trx when v(rxo)=$&vh rise=3
    meas tran frx when v(rxo)=$&vh fall=3
    if code = 0
      meas tran tck when v(ck)=$&vh rise=3
    else
      let tlook = trx + $dprev - 400p
      meas tran tck when v(ck)=$&vh rise=1 td=$&tlook
    end
    let tlook = tck - 300p
    meas tran fck when v(ck)=$&vh fall=1 td=$&tck
    meas tran fckb when v(ckb)=$&vh fall=1 td=$&tlook
    let tlook = fck - 300p
    meas tran rckb when v(ckb)=$&vh rise=1 td=$&tlook
    let bad = (trx lt 0) + (frx lt 0) + (tck lt 0) + (fck lt 0) + (fckb lt 0) + (rckb lt 0)
    if bad gt 0
      let failures = $failures + 1
      set failures = "$&failures"
      echo "failed measure at range $r code $code"
      let tck = trx + $dprev
      let fck = tck + frx - trx
      let fckb = tck
      let rckb = fck
    end

* FIGURES
    let d = tck - trx
    let dh = abs((fck - tck) - (frx - trx))*1e12
    let sk = max(abs(fckb - tck), abs(rckb - fck))*1e12
    if dh gt $duty
      set duty = "$&dh"
    end
    if sk gt $skew
      set skew = "$&sk"
    end
    if code gt 0
      let step = d - $dprev
      if step le 0
        let reversals = $reversals + 1
        set reversals = "$&reversals"
      end
      if step gt $maxstep
        set maxstep = "$&step"
      end
    else
      set dzero = "$&d"
      if $r = 0
        let ins = d*1e12
        set insertion = "$&ins"
      end
    end
    if $r = 0
      let tstart = tck - 1.25n
      if code = 0
        meas tran irx avg i(vrx) from=$&tstart to=$&tck
        meas tran idl avg i(vdl) from=$&tstart to=$&tck
        meas tran ips avg i(vps) from=$&tstart to=$&tck
        let pw = -(irx + idl + ips)*v(vdd)[0]*1000
        set power0 = "$&pw"
      end
      if code = 127
        meas tran irx avg i(vrx) from=$&tstart to=$&tck
        meas tran idl avg i(vdl) from=$&tstart to=$&tck
        meas tran ips avg i(vps) from=$&tstart to=$&tck
        let pw = -(irx + idl + ips)*v(vdd)[0]*1000
        set power127 = "$&pw"
      end
    end
    set dprev = "$&d"
    let code = code + 1
  end

* RANGE
  let span = $dprev - $dzero
  if $r = 0
    let span_ui = span/625p
    let step_ui = $maxstep/625p
    set range_full = "$&span_ui"
    set step_full = "$&step_ui"
  else
    let span_ui = span/1250p
    let step_ui = $maxstep/1250p
    set range_half = "$&span_ui"
    set step_half = "$&step_ui"
  end
end

* RESULTS
echo "meas_failures = $failures"
if $failures = 0
  echo "range_full_ui = $range_full"
  echo "step_full_ui = $step_full"
  echo "range_half_ui = $range_half"
  echo "step_half_ui = $step_half"
  echo "reversals = $reversals"
  echo "duty_error_ps = $duty"
  echo "skew_ps = $skew"
  echo "insertion_ps = $insertion"
  echo "power_code0_mw = $power0"
  echo "power_code127_mw = $power127"
end
.endc
.end
