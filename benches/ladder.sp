ladder: reference ladder with the even and odd tap selectors
.options reltol=1e-4

* SUPPLIES
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 0.1
Vvddq vddq_source 0 {vdd}
Rvddq vddq_source vddq 0.1
Vvss vss 0 0

* ENABLE
* The ladder idles from 520 ns to 620 ns.
Ven en_source 0 dc {vdd} pwl(0 {vdd} 520n {vdd} 520.1n 0 620n 0 620.1n {vdd})
Ren en_source en 100

* CODES
* Both buses go 0 to 63 to 0 together, then odd parks at code 32 while even goes 0 to 63 to 0 alone.
* After the idle, even steps from code 0 to 1.
* The dc values belong to the code sweep, which sets them with alter.
Veven5 even5_source 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0 320n 0 320.1n {vdd} 420n {vdd} 420.1n 0)
Reven5 even5_source even5 100
Veven4 even4_source 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0 320n 0 320.1n {vdd} 420n {vdd} 420.1n 0)
Reven4 even4_source even4 100
Veven3 even3_source 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0 320n 0 320.1n {vdd} 420n {vdd} 420.1n 0)
Reven3 even3_source even3 100
Veven2 even2_source 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0 320n 0 320.1n {vdd} 420n {vdd} 420.1n 0)
Reven2 even2_source even2 100
Veven1 even1_source 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0 320n 0 320.1n {vdd} 420n {vdd} 420.1n 0)
Reven1 even1_source even1 100
Veven0 even0_source 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0 320n 0 320.1n {vdd} 420n {vdd} 420.1n 0 720n 0 720.1n {vdd})
Reven0 even0_source even0 100
Vodd5 odd5_source 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0 220n 0 220.1n {vdd})
Rodd5 odd5_source odd5 100
Vodd4 odd4_source 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0)
Rodd4 odd4_source odd4 100
Vodd3 odd3_source 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0)
Rodd3 odd3_source odd3 100
Vodd2 odd2_source 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0)
Rodd2 odd2_source odd2 100
Vodd1 odd1_source 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0)
Rodd1 odd1_source odd1 100
Vodd0 odd0_source 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0)
Rodd0 odd0_source odd0 100

* REFERENCE
Xladder
+ en tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46
+ tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62
+ tap63 vddq vss ref_ladder
Xeven
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ even5 even4 even3 even2 even1 even0 vref_even vdd vss ref_select
Xodd
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ odd5 odd4 odd3 odd2 odd1 odd0 vref_odd vdd vss ref_select

.control
set num_threads=1

* STRING CURRENT
op
let supply = v(vdd_source)
let current = -i(vvddq) * 1e6
set first = $curplot
setplot const
let high = {$first}.supply
let string_current_ua = {$first}.current
destroy $first

* CODE SWEEP
let even = vector(64)
let odd = vector(64)
let vddq = vector(64)
let code = 0
while code < 64
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16) - 2 * floor(code / 32)
  let bit5 = floor(code / 32)
  alter veven0 dc = bit0 * high
  alter veven1 dc = bit1 * high
  alter veven2 dc = bit2 * high
  alter veven3 dc = bit3 * high
  alter veven4 dc = bit4 * high
  alter veven5 dc = bit5 * high
  alter vodd0 dc = bit0 * high
  alter vodd1 dc = bit1 * high
  alter vodd2 dc = bit2 * high
  alter vodd3 dc = bit3 * high
  alter vodd4 dc = bit4 * high
  alter vodd5 dc = bit5 * high
  op
  let const.even[code] = v(vref_even)
  let const.odd[code] = v(vref_odd)
  let const.vddq[code] = v(vddq)
  destroy $curplot
  let code = code + 1
end
setplot const

* STEPS AND WINDOW
let even_step = even[1,63] - even[0,62]
let odd_step = odd[1,63] - odd[0,62]
let even_max = vecmax(even_step)
let odd_max = vecmax(odd_step)
let even_min = vecmin(even_step)
let odd_min = vecmin(odd_step)
let max_step_mv = 500 * (even_max + odd_max + abs(even_max - odd_max))
let min_step_mv = 500 * (even_min + odd_min - abs(even_min - odd_min))
let reversals = mean(even_step le 0) * 63 + mean(odd_step le 0) * 63
let bottom_vddq = (even[0] + odd[0] + abs(even[0] - odd[0])) / (2 * vddq[0])
let top_vddq = (even[63] + odd[63] - abs(even[63] - odd[63])) / (2 * vddq[63])

* SETTLING
alter veven0 dc = 0
alter veven1 dc = 0
alter veven2 dc = 0
alter veven3 dc = 0
alter veven4 dc = 0
alter veven5 dc = 0
alter vodd0 dc = 0
alter vodd1 dc = 0
alter vodd2 dc = 0
alter vodd3 dc = 0
alter vodd4 dc = 0
alter vodd5 dc = 0
* The references settle over tens of ns, so the step is left to reltol and
* capped at 1 ns. The record is resampled every 20 ps to time the 1 mV band.
save vref_even vref_odd
tran 20p 820n 0 1n
linearize vref_even vref_odd

* A run that never settles reads as the full 100 ns window.
let window = (time gt 20.05n) * (time lt 120n)
let even_rise = vecmax(time * window * (abs(v(vref_even) - const.even[63]) gt 1m)) - 20.05n
let odd_rise = vecmax(time * window * (abs(v(vref_odd) - const.odd[63]) gt 1m)) - 20.05n
let window = (time gt 120.05n) * (time lt 220n)
let even_fall = vecmax(time * window * (abs(v(vref_even) - const.even[0]) gt 1m)) - 120.05n
let odd_fall = vecmax(time * window * (abs(v(vref_odd) - const.odd[0]) gt 1m)) - 120.05n
let window = (time gt 320.05n) * (time lt 420n)
let single_rise = vecmax(time * window * (abs(v(vref_even) - const.even[63]) gt 1m)) - 320.05n
let window = (time gt 420.05n) * (time lt 520n)
let single_fall = vecmax(time * window * (abs(v(vref_even) - const.even[0]) gt 1m)) - 420.05n
let window = (time gt 320.05n) * (time lt 520n)
let neighbour = window * abs(v(vref_odd) - const.odd[32])
let window = (time gt 620.05n) * (time lt 720n)
let even_wake = vecmax(time * window * (abs(v(vref_even) - const.even[0]) gt 1m)) - 620.05n
let odd_wake = vecmax(time * window * (abs(v(vref_odd) - const.odd[32]) gt 1m)) - 620.05n
let window = (time gt 720.05n)
let settle_step_ns = 1e9 * (vecmax(time * window * (abs(v(vref_even) - const.even[1]) gt 1m)) - 720.05n)

let rise = (even_rise + odd_rise + abs(even_rise - odd_rise)) / 2
let fall = (even_fall + odd_fall + abs(even_fall - odd_fall)) / 2
let settle_ns = 0.5e9 * (rise + fall + abs(rise - fall))
let settle_single_ns = 0.5e9 * (single_rise + single_fall + abs(single_rise - single_fall))
let neighbour_kick_mv = 1e3 * vecmax(neighbour)
let wake_ns = 0.5e9 * (even_wake + odd_wake + abs(even_wake - odd_wake))
let settle_rise_ns = 1e9 * rise
let settle_fall_ns = 1e9 * fall

* FIGURES
let max_step_mv = const.max_step_mv
let min_step_mv = const.min_step_mv
let reversals = const.reversals
let bottom_vddq = const.bottom_vddq
let top_vddq = const.top_vddq
let string_current_ua = const.string_current_ua
echo "max_step_mv = $&max_step_mv"
echo "min_step_mv = $&min_step_mv"
echo "reversals = $&reversals"
echo "bottom_vddq = $&bottom_vddq"
echo "top_vddq = $&top_vddq"
echo "string_current_ua = $&string_current_ua"
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
echo "settle_ns = $&settle_ns"
echo "settle_single_ns = $&settle_single_ns"
echo "settle_step_ns = $&settle_step_ns"
echo "neighbour_kick_mv = $&neighbour_kick_mv"
echo "wake_ns = $&wake_ns"

* TAPS FOR THE MODEL
let code = 0
while code < 64
  let tap_even = const.even[code]
  let tap_odd = const.odd[code]
  echo "tap_even_$&code = $&tap_even"
  echo "tap_odd_$&code = $&tap_odd"
  let code = code + 1
end
let sweep_vddq = const.vddq[0]
echo "sweep_vddq_v = $&sweep_vddq"
.endc
.end
