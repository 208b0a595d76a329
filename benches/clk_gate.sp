* clk_gate testbench

* SUPPLIES
vddgate vddg 0 {vdd}

* CLOCK AND ENABLE
* The enable period is ten clock periods plus 1/48 of one, so its edges step
* through every clock phase in 26 ps steps over 48 enable periods.
vclk clksrc 0 pulse(0 {vdd} 2n 60p 60p 565p 1.25n)
ven ensrc 0 pulse({vdd} 0 3n 60p 60p 6.20304n 12.52604n)
rclk clksrc clk 200
ren ensrc en 200

* DEVICE UNDER TEST
xgate clk en gclk park vddg 0 clk_gate

* LOAD
* one clock net of about 30 fF, and the replica's two park inputs
cgclk gclk 0 30f
cpark park 0 8f

.save v(clk) v(en) v(gclk) v(park) v(vddg) i(vddgate)

.control
set num_threads=1
tran 2p 610n 0 10p
let vdd = v(vddg)[0]
let mid = 0.5*vdd
let tper = 1.25e-9

* GATE DELAY
* The enable is high for the first pulses, which are whole.
meas tran tclk0 when v(clk)=$&mid rise=1
meas tran tgr when v(gclk)=$&mid rise=1
meas tran tclkf0 when v(clk)=$&mid fall=1
meas tran tgf when v(gclk)=$&mid fall=1
let delay_rise = tgr - tclk0
let delay_fall = tgf - tclkf0
let gate_delay_ps = 1e12*delay_rise

* PULSE CHECK
* In every clock period gclk must agree just after its rising edge and just
* before its falling edge, and stay low in the middle of the low phase. Late
* in the high phase park must be the opposite of the pulse.
let runt_pulses = 0
let park_errors = 0
let pulses = 0
let nper = floor((600e-9 - tclk0)/tper) - 1
let k = 0
while k lt nper
  let ts = tclk0 + k*tper + delay_rise + 60e-12
  let m = time lt ts
  let idx = floor(mean(m)*length(m))
  let early = v(gclk)[idx] gt mid
  let ts = tclkf0 + k*tper + delay_fall - 60e-12
  let m = time lt ts
  let idx = floor(mean(m)*length(m))
  let late = v(gclk)[idx] gt mid
  let parked = v(park)[idx] gt mid
  let park_errors = park_errors + (parked eq early)
  let ts = tclkf0 + k*tper + delay_fall + 0.3e-9
  let m = time lt ts
  let idx = floor(mean(m)*length(m))
  let low = v(gclk)[idx] gt 0.1*vdd
  let runt_pulses = runt_pulses + abs(early - late) + low
  let pulses = pulses + early
  let k = k + 1
end

* SWING CHECK
* Every edge must cross both 20 % and 80 % of the supply.
let n = length(time)
let above20 = v(gclk) gt 0.2*vdd
let above80 = v(gclk) gt 0.8*vdd
let step20 = above20[1,n-1] - above20[0,n-2]
let step80 = above80[1,n-1] - above80[0,n-2]
let rise20 = mean(step20 gt 0.5)*(n - 1)
let rise80 = mean(step80 gt 0.5)*(n - 1)
let fall20 = mean(step20 lt -0.5)*(n - 1)
let fall80 = mean(step80 lt -0.5)*(n - 1)
let runt_pulses = runt_pulses + abs(rise20 - rise80) + abs(fall20 - fall80)

* POWER
* clock running, gate open half of the time
meas tran igate avg i(vddgate) from=10n to=600n
let power_uw = -1e6*vdd*igate

echo "runt_pulses = $&runt_pulses"
echo "park_errors = $&park_errors"
echo "pulses = $&pulses"
echo "periods = $&nper"
echo "gate_delay_ps = $&gate_delay_ps"
echo "power_uw = $&power_uw"
.endc
.end
