* mux2 testbench

.param edge=50p

* SUPPLIES
vddmux vddm 0 {vdd}
vss vss 0 0

* SELECT AND DATA
* The select is an ideal ramp, because this deck sweeps its edge. Each data
* input moves in the middle of the phase in which the other one is selected.
vsel selsrc 0 pulse(0 {vdd} 1n {edge/0.8} {edge/0.8} {1.25n-edge/0.8} 2.5n)
vsensesel selsrc sel 0
va a 0 pulse(0 {vdd} 1.6n 50p 50p 2.45n 5n)
vbr br 0 pulse({vdd} 0 2.9n 50p 50p 2.45n 5n)
vbf bf 0 pulse(0 {vdd} 2.9n 50p 50p 2.45n 5n)

* DEVICES UNDER TEST
* yr changes only after a select rise and yf only after a select fall.
xafterrise a br sel yr vddm 0 mux2
xafterfall a bf sel yf vddm 0 mux2

* LOADS
* a driver's pre-drivers and their wire
cyr yr 0 18f
cyf yf 0 18f

.save v(sel) v(yr) v(yf) v(vddm) i(vsensesel)

.control
set num_threads=1

* EDGE SWEEP
* Skew is the delay after a select rise less the delay after a select fall,
* for each output edge, with 10 to 90% select edges of 25, 50 and 100 ps.
let edges = vector(3)
let edges[0] = 25e-12
let edges[1] = 50e-12
let edges[2] = 100e-12
let rise_skew = vector(3)
let fall_skew = vector(3)
let delay = vector(3)
let k = 0
while k lt 3
  let e = edges[k]
  alterparam edge = $&e
  reset
  tran 1p 11.5n 0 2p
  let vdd = v(vddm)[0]
  let mid = 0.5*vdd
  meas tran tsr3 when v(sel)=$&mid rise=3
  meas tran tsr4 when v(sel)=$&mid rise=4
  meas tran tsf3 when v(sel)=$&mid fall=3
  meas tran tsf4 when v(sel)=$&mid fall=4
  meas tran trr when v(yr)=$&mid rise=1 td=$&tsr3
  meas tran trf when v(yr)=$&mid fall=1 td=$&tsr4
  meas tran tfr when v(yf)=$&mid rise=1 td=$&tsf3
  meas tran tff when v(yf)=$&mid fall=1 td=$&tsf4
  let rise_skew[k] = 1e12*((trr - tsr3) - (tfr - tsf3))
  let fall_skew[k] = 1e12*((trf - tsr4) - (tff - tsf4))
  let delay[k] = 0.25e12*(trr - tsr3 + trf - tsr4 + tfr - tsf3 + tff - tsf4)
  let k = k + 1
end

* INPUT CAPACITANCE
* Charge through the select on one rising edge, divided by the swing and
* shared by the two muxes.
let qfrom = tsr3 - 200e-12
let qto = tsr3 + 400e-12
meas tran qsel integ i(vsensesel) from=$&qfrom to=$&qto
let cin_sel_ff = 0.5e15*qsel/vdd

let rise_skew_25_ps = rise_skew[0]
let rise_skew_50_ps = rise_skew[1]
let rise_skew_100_ps = rise_skew[2]
let fall_skew_25_ps = fall_skew[0]
let fall_skew_50_ps = fall_skew[1]
let fall_skew_100_ps = fall_skew[2]
let sel_to_y_50_ps = delay[1]
echo "rise_skew_25_ps = $&rise_skew_25_ps"
echo "rise_skew_50_ps = $&rise_skew_50_ps"
echo "rise_skew_100_ps = $&rise_skew_100_ps"
echo "fall_skew_25_ps = $&fall_skew_25_ps"
echo "fall_skew_50_ps = $&fall_skew_50_ps"
echo "fall_skew_100_ps = $&fall_skew_100_ps"
echo "sel_to_y_50_ps = $&sel_to_y_50_ps"
echo "cin_sel_ff = $&cin_sel_ff"
.endc
.end
