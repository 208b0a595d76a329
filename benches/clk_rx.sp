clk_rx hysteresis, duty cycle and parked pair
* Each leg is a source behind 40 ohm with 200 fF of pad, as the terminated route
* delivers it. The top common mode is vdd, which VDDQ equals at every corner.

.param vcm=1.4 vpd=0.2 top=0 w0=1 w1=0 w2=0 w3=0 w4=0 side=1
.param cm={top*vdd + (1 - top)*vcm}
vdd vdd 0 {vdd}
vrx vrx 0 {vdd}
ven en 0 {vdd}

* STIMULUS
* The weights pick the 800 MHz clock, a slow triangle of the difference, a pair
* parked at full differential with ripple, a slow crossing with ripple, or a pair
* that leaves one state at 12 ns and is parked with no differential and ripple.
bp sp 0 v = {cm} + 0.5*v(diff)
bn sn 0 v = {cm} - 0.5*v(diff)
vclk dclk 0 sin(0 {vpd} 800meg 0 0 -90)
vtri dtri 0 pwl(0 -0.1 100n 0.1 200n -0.1)
vpark dpark 0 sin(-0.6 0.015 100meg)
vslow dslow 0 pwl(0 -0.2 200n 0.2)
vrip drip 0 sin(0 0.015 100meg)
vhigh dhigh 0 pwl(0 {0.1*side} 10n {0.1*side} 12n 0)
bdiff diff 0 v = {w0}*v(dclk) + {w1}*v(dtri) + {w2}*v(dpark) + {w3}*(v(dslow) + v(drip))
+ + {w4}*(v(dhigh) + v(drip))
rp sp ckp 40
rn sn ckn 40
cpp ckp 0 200f
cpn ckn 0 200f

X1 ckp ckn en ck vrx 0 clk_rx
cl ck 0 3f $ delay line input

.option klu
.control
set num_threads=1
set failures = 0

* DUTY CYCLE AND DELAYS
* Points 1, 2 and 3 are common modes of 1.3 V, 1.5 V and the top. Delays run
* from the pads' zero crossing to the next crossing of ck at half supply, so
* they are known modulo one period. Four periods are averaged after two
* settle.
foreach point 1 2 3
  if $point = 1
    alterparam vcm = 1.3
  end
  if $point = 2
    alterparam vcm = 1.5
  end
  if $point = 3
    alterparam top = 1
  end
  reset
  tran 2p 9n
  let vh = v(vdd)[0]/2
  let vd = v(ckp) - v(ckn)
  let worst = 0
  let rsum = 0
  let fsum = 0
  let hsum = 0
  foreach k 3 4 5 6
    let tin = -1
    let tfin = -1
    let trise = -1
    let tfall = -1
    let h = -1
    meas tran tin when vd=0 rise=$k
    meas tran tfin when vd=0 fall=1 td=$&tin
    meas tran trise when v(ck)=$&vh rise=1 td=$&tin
    meas tran tfall when v(ck)=$&vh fall=1 td=$&tfin
    meas tran h trig v(ck) val=$&vh rise=$k targ v(ck) val=$&vh fall=$k
    if (tin lt 0) | (tfin lt 0) | (trise lt 0) | (tfall lt 0) | (h lt 0)
      let failures = $failures + 1
      set failures = "$&failures"
    end
    let e = abs(h - 625p)
    if e gt worst
      let worst = e
    end
    let rsum = rsum + (trise - tin)/4
    let fsum = fsum + (tfall - tfin)/4
    let hsum = hsum + h/4
  end
  let worst_ps = worst*1e12
  let rise_ps = rsum*1e12
  let fall_ps = fsum*1e12
  let high_ps = hsum*1e12
  let skew_ps = rise_ps - fall_ps
  set duty_$point = "$&worst_ps"
  set rise_$point = "$&rise_ps"
  set fall_$point = "$&fall_ps"
  set high_$point = "$&high_ps"
  set skew_$point = "$&skew_ps"
end

* HYSTERESIS
* At 1.4 V and at the top common mode, where the parked pair sits
alterparam top = 0
alterparam w0 = 0
alterparam w1 = 1
alterparam vcm = 1.4
foreach point 1 2
  if $point = 2
    alterparam top = 1
  end
  reset
  tran 50p 200n
  let vh = v(vdd)[0]/2
  let tup = -1
  let tdown = -1
  meas tran tup when v(ck)=$&vh rise=1
  meas tran tdown when v(ck)=$&vh fall=1 td=100n
  if tup lt 0
    let failures = $failures + 1
    set failures = "$&failures"
  end
  if tdown lt 0
    let failures = $failures + 1
    set failures = "$&failures"
  end
  let vup = -0.1 + 0.2*tup/100n
  let vdown = 0.1 - 0.2*(tdown - 100n)/100n
  let hys = (vup - vdown)*1000
  let offs = (vup + vdown)*500
  set hysteresis_$point = "$&hys"
  set offset_$point = "$&offs"
end
alterparam top = 0

* PARKED PAIR
alterparam w1 = 0
alterparam w2 = 1
reset
tran 50p 200n
let vh = v(vdd)[0]/2
let n = length(v(ck))
let above = v(ck) gt vh
let change = abs(above[1,n-1] - above[0,n-2])
let parked = mean(change)*(n-1)
set parked = "$&parked"

* SLOW CROSSING
alterparam w2 = 0
alterparam w3 = 1
reset
tran 50p 200n
let vh = v(vdd)[0]/2
let n = length(v(ck))
let above = v(ck) gt vh
let change = abs(above[1,n-1] - above[0,n-2])
let slow = mean(change)*(n-1)
set slow = "$&slow"

* PARKED HIGH
* Both legs at the top common mode with ripple only, after the pair has set ck
* low and then high. Edges after 15 ns and a final state other than the one
* set are counted.
alterparam w3 = 0
alterparam w4 = 1
alterparam top = 1
set high_errors = 0
foreach side -1 1
  alterparam side = $side
  reset
  tran 50p 100n
  let vh = v(vdd)[0]/2
  let n = length(v(ck))
  let above = v(ck) gt vh
  let late = time gt 15n
  let change = abs(above[1,n-1] - above[0,n-2])*late[1,n-1]
  let wrong = abs(above[n-1] - ($side + 1)/2)
  let errors = $high_errors + mean(change)*(n-1) + wrong
  set high_errors = "$&errors"
end

* RESULTS
echo "meas_failures = $failures"
if $failures = 0
  echo "hysteresis_mv = $hysteresis_1"
  echo "offset_mv = $offset_1"
  echo "hysteresis_top_mv = $hysteresis_2"
  echo "offset_top_mv = $offset_2"
  echo "high_1v3_ps = $high_1"
  echo "high_1v5_ps = $high_2"
  echo "high_top_ps = $high_3"
  echo "rise_delay_1v3_ps = $rise_1"
  echo "fall_delay_1v3_ps = $fall_1"
  echo "rise_delay_1v5_ps = $rise_2"
  echo "fall_delay_1v5_ps = $fall_2"
  echo "rise_delay_top_ps = $rise_3"
  echo "fall_delay_top_ps = $fall_3"
  let skew = max(abs($skew_1), max(abs($skew_2), abs($skew_3)))
  echo "delay_skew_ps = $&skew"
  echo "duty_error_1v3_ps = $duty_1"
  echo "duty_error_1v5_ps = $duty_2"
  echo "duty_error_top_ps = $duty_3"
  let worst = max($duty_1, max($duty_2, $duty_3))
  echo "duty_error_ps = $&worst"
  echo "parked_edges = $parked"
  echo "slow_crossing_edges = $slow"
  echo "parked_high_errors = $high_errors"
end
.endc
.end
