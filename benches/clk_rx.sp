clk_rx hysteresis, duty cycle and parked pair
* Each leg is a source behind 40 ohm with 200 fF of pad, as the terminated route
* delivers it. The top common mode is vdd at the slow corner, where VDDQ is 1.71 V.

.param vcm=1.4 vpd=0.2 top=0 w0=1 w1=0 w2=0 w3=0
.param cm={top*min(1.8, vdd) + (1 - top)*vcm}
vdd vdd 0 {vdd}
vrx vrx 0 {vdd}
ven en 0 {vdd}

* STIMULUS
* The weights pick the 800 MHz clock, a slow triangle of the difference, a parked
* pair with ripple or a slow crossing with ripple.
bp sp 0 v = {cm} + 0.5*v(diff)
bn sn 0 v = {cm} - 0.5*v(diff)
vclk dclk 0 sin(0 {vpd} 800meg 0 0 -90)
vtri dtri 0 pwl(0 -0.1 100n 0.1 200n -0.1)
vpark dpark 0 sin(-0.6 0.015 100meg)
vslow dslow 0 pwl(0 -0.2 200n 0.2)
vrip drip 0 sin(0 0.015 100meg)
bdiff diff 0 v = {w0}*v(dclk) + {w1}*v(dtri) + {w2}*v(dpark) + {w3}*(v(dslow) + v(drip))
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

* DUTY CYCLE
* Points 1, 2 and 3 are common modes of 1.2 V, 1.5 V and the top.
foreach point 1 2 3
  if $point = 1
    alterparam vcm = 1.2
  end
  if $point = 2
    alterparam vcm = 1.5
  end
  if $point = 3
    alterparam top = 1
  end
  reset
  tran 5p 9n
  let vh = v(vdd)[0]/2
  let worst = 0
  foreach k 3 4 5 6
    let h = -1
    meas tran h trig v(ck) val=$&vh rise=$k targ v(ck) val=$&vh fall=$k
    if h lt 0
      let failures = $failures + 1
      set failures = "$&failures"
    end
    let e = abs(h - 625p)
    if e gt worst
      let worst = e
    end
  end
  let worst_ps = worst*1e12
  set duty_$point = "$&worst_ps"
end

* HYSTERESIS
alterparam top = 0
alterparam vcm = 1.4
alterparam w0 = 0
alterparam w1 = 1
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
set hysteresis = "$&hys"
set offset = "$&offs"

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

* RESULTS
echo "meas_failures = $failures"
if $failures = 0
  echo "hysteresis_mv = $hysteresis"
  echo "offset_mv = $offset"
  echo "duty_error_1v2_ps = $duty_1"
  echo "duty_error_1v5_ps = $duty_2"
  echo "duty_error_1v8_ps = $duty_3"
  let worst = max($duty_1, max($duty_2, $duty_3))
  echo "duty_error_ps = $&worst"
  echo "parked_edges = $parked"
  echo "slow_crossing_edges = $slow"
end
.endc
.end
