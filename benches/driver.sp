POD driver with transition-triggered de-emphasis into 40 ohm and 200 fF, 1.6 Gb/s

* Gmin stepping is skipped, so an operating point that direct Newton misses goes straight to
* source stepping. At ss and ff both kinds of gmin stepping failed on most of the seven
* operating points, after up to 8000 iterations each, before source stepping found them.
* At ff the off sides' leakage secants move by up to 2.4% and the parked pad's drop by 0.4 mV,
* and no other figure by more than 0.07 ps or 0.06 fF.
.options gminsteps=0

* SUPPLIES
* Each driver has its own vdd, vddq and termination source so the supply split can be read
* per code. The termination current is the pull-down current.
vin vin 0 {vdd}
vterm vterm 0 {vdd}
vterm0 vterm0 0 {vdd}
vterm3 vterm3 0 {vdd}
vdd0 vdd0 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vddq0 vddq0 0 {vdd}
vddq1 vddq1 0 {vdd}
vddq2 vddq2 0 {vdd}
vddq3 vddq3 0 {vdd}
vddp vddp 0 {vdd}
vddqp vddqp 0 {vdd}
vhi hi 0 {vdd}

* STIMULUS
* Bits 1111 00000 1 0 1 00000 111 from 1 ns, one UI of 625 ps each. The sources are
* inverted by the input buffers, and dprev is the same pattern one UI later.
vsd sdsrc 0 pwl(0 0 3475.0p 0 3525.0p {vdd} 6600.0p {vdd} 6650.0p 0 7225.0p 0 7275.0p {vdd} 7850.0p {vdd} 7900.0p 0 8475.0p 0 8525.0p {vdd} 11600.0p {vdd} 11650.0p 0)
vsp spsrc 0 pwl(0 0 4100.0p 0 4150.0p {vdd} 7225.0p {vdd} 7275.0p 0 7850.0p 0 7900.0p {vdd} 8475.0p {vdd} 8525.0p 0 9100.0p 0 9150.0p {vdd} 12225.0p {vdd} 12275.0p 0)

* The offsets stay at 0 in the transient. The static probes set them to vdd to hold a 0 on d or dprev.
vsdo sd sdsrc 0
vspo sp spsrc 0

* INPUT BUFFERS
Xbd0p d0s sd vin vin sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbd0n d0s sd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vid d0s d0 0
Xbp0p p0s sp vin vin sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbp0n p0s sp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vip p0s p0 0
Xbd1p d1 sd vin vin sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbd1n d1 sd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbp1p p1 sp vin vin sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbp1n p1 sp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbd2p d2 sd vin vin sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbd2n d2 sd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbp2p p2 sp vin vin sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbp2n p2 sp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbd3p d3 sd vin vin sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbd3n d3 sd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbp3p p3 sp vin vin sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbp3n p3 sp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbd4p d4 sd vin vin sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbd4n d4 sd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbp4p p4 sp vin vin sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbp4n p4 sp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DRIVERS, ONE PER CODE
* Each has its own vss, so that its pull-down current is read apart from its pull-up's.
x0 d0 p0 0 0 hi pad0 vdd0 vddq0 vss0 tx_driver
x1 d1 p1 0 hi hi pad1 vdd1 vddq1 vss1 tx_driver
x2 d2 p2 hi 0 hi pad2 vdd2 vddq2 vss2 tx_driver
x3 d3 p3 hi hi hi pad3 vdd3 vddq3 vss3 tx_driver
vss0 vss0 0 0
vss1 vss1 0 0
vss2 vss2 0 0
vss3 vss3 0 0

* ROUTE LOAD
rt0 pad0 vterm0 40
rt1 pad1 vterm 40
rt2 pad2 vterm 40
rt3 pad3 vterm3 40
cp0 pad0 0 200f
cp1 pad1 0 200f
cp2 pad2 0 200f
cp3 pad3 0 200f

* PARKED DRIVER
* oe low with data still toggling, the pad must stay at vddq.
x4 d4 p4 hi hi 0 pad4 vddp vddqp 0 tx_driver
rt4 pad4 vterm 40
cp4 pad4 0 200f

* STATIC PROBES
* One driver is held in the 0-to-1 transition state (d high, dprev low) with a 10 mA sink, so
* the back-termination is (vddq - pad) / 10 mA. The other holds a 0 at code 0 with a 10 mA
* source. Both carry a unit ac current for the pad capacitance.
xp hi 0 hi hi hi padp vddp vddqp 0 tx_driver
ip padp 0 dc 10m ac 1
cpp padp 0 200f
xn 0 0 0 0 hi padn vddp vddqp 0 tx_driver
in 0 padn dc 10m ac 1
cpn padn 0 200f

.control
set num_threads=1

* DRIVER ENDS FOR THE MODEL
* Each driver state is held static at every code, and its pull-up and pull-down are read as secants
* from their own vddq and vss currents. A 0 is read into 40 ohm to vddq, as the route's end holds it.
* A 1 is read with the load returned to ground, because into vddq it carries no current, so its
* pull-up secant spans the lower half of the swing.
op
let vq_dc = v(vddq0)
set vq_dc = $&vq_dc

* high
alter vsdo dc = 0
alter vspo dc = 0
alter vterm dc = 0
alter vterm0 dc = 0
alter vterm3 dc = 0
op
foreach code 0 1 2 3
  let db = 2*$code
  set db = $&db
  let up = (v(vddq$code) - v(pad$code))/(-i(vddq$code))
  let down = v(pad$code)/i(vss$code)
  echo "pullup_high_{$db}_ohm = $&up"
  echo "pulldown_high_{$db}_ohm = $&down"
end

* rise
alter vsdo dc = 0
alter vspo dc = $vq_dc
alter vterm dc = 0
alter vterm0 dc = 0
alter vterm3 dc = 0
op
foreach code 0 1 2 3
  let db = 2*$code
  set db = $&db
  let up = (v(vddq$code) - v(pad$code))/(-i(vddq$code))
  let down = v(pad$code)/i(vss$code)
  echo "pullup_rise_{$db}_ohm = $&up"
  echo "pulldown_rise_{$db}_ohm = $&down"
end

* fall
alter vsdo dc = $vq_dc
alter vspo dc = 0
alter vterm dc = $vq_dc
alter vterm0 dc = $vq_dc
alter vterm3 dc = $vq_dc
op
foreach code 0 1 2 3
  let db = 2*$code
  set db = $&db
  let up = (v(vddq$code) - v(pad$code))/(-i(vddq$code))
  let down = v(pad$code)/i(vss$code)
  echo "pullup_fall_{$db}_ohm = $&up"
  echo "pulldown_fall_{$db}_ohm = $&down"
end

* held
alter vsdo dc = $vq_dc
alter vspo dc = $vq_dc
alter vterm dc = $vq_dc
alter vterm0 dc = $vq_dc
alter vterm3 dc = $vq_dc
op
foreach code 0 1 2 3
  let db = 2*$code
  set db = $&db
  let up = (v(vddq$code) - v(pad$code))/(-i(vddq$code))
  let down = v(pad$code)/i(vss$code)
  echo "pullup_held_{$db}_ohm = $&up"
  echo "pulldown_held_{$db}_ohm = $&down"
end

alter vsdo dc = 0
alter vspo dc = 0
alter vterm dc = $vq_dc
alter vterm0 dc = $vq_dc
alter vterm3 dc = $vq_dc

* Trapezoidal steps of up to 10 ps read the de-emphasis within 0.015 dB, the edges within 2.2 ps
* and the arm skew within 0.8 ps of Gear at 2 ps (tt and ff), at about a seventh of the time.
* Newton tolerances of 1 mV and 10 nA in the transient alone save 3 to 7% of its iterations
* and move no edge or delay by more than 0.06 ps and no level by more than 0.1 mV.
option method=trap vntol=1e-3 abstol=1e-8
tran 1p 13.5n 0 10p
option vntol=1e-6 abstol=1e-12
set tran_plot = $curplot

let vq = v(vddq0)[0]
let ui = 625p

* edges of every code, first fall and the rise after the 0-1-0 bit
* Each code is read between vddq and its own first 0. A failed meas keeps its old value, so
* every time is cleared first and a missed edge reads 0 ps. The names carry the code because
* the figure script takes every printed name once.
foreach code 0 1 2 3
  let db = 2*$code
  set db = $&db
  let tf20_{$code} = 0
  let tf80_{$code} = 0
  let tr20_{$code} = 0
  let tr80_{$code} = 0
  meas tran vlow_{$code} min v(pad$code) from=3.5n to=4.3n
  let v20 = vlow_{$code} + 0.2*(vq - vlow_{$code})
  let v80 = vlow_{$code} + 0.8*(vq - vlow_{$code})
  meas tran tf20_{$code} when v(pad$code)=v20 fall=1
  meas tran tf80_{$code} when v(pad$code)=v80 fall=1
  meas tran tr20_{$code} when v(pad$code)=v20 rise=1 from=7.7n
  meas tran tr80_{$code} when v(pad$code)=v80 rise=1 from=7.7n
  let fall_{$db}_ps = (tf20_{$code} - tf80_{$code})*1e12
  let rise_{$db}_ps = (tr80_{$code} - tr20_{$code})*1e12
end
let fall_ps = fall_6_ps
let rise_ps = rise_6_ps

* delay, code 3
meas tran td_fall when v(d3)=vq/2 fall=1
meas tran vlow min v(pad3) from=3.5n to=4.3n
let vmid = (vq + vlow)/2
meas tran tp_fall when v(pad3)=vmid fall=1
meas tran td_rise when v(d3)=vq/2 rise=1 from=7.5n
meas tran tp_rise when v(pad3)=vmid rise=1 from=7.7n
let d_to_pad_fall_ps = (tp_fall - td_fall)*1e12
let d_to_pad_rise_ps = (tp_rise - td_rise)*1e12
let d_to_pad_ps = (d_to_pad_fall_ps + d_to_pad_rise_ps)/2

* arm against data on the 0-1-0 bit, code 3
meas tran t_gn when v(x3.gn)=vq/2 rise=1 from=7.2n
meas tran t_an when v(x3.an1)=vq/2 rise=1 from=7.2n
let arm_skew_ps = (t_an - t_gn)*1e12

* break-before-make, code 3
* Time from the pull-down's gate crossing to the pull-up's on the rise after the 0-1-0 bit and
* on the first fall, positive when the side that lets go crosses first.
meas tran t_gn_down when v(x3.gn)=vq/2 fall=1 from=7.7n
meas tran t_gp_down when v(x3.gp)=vq/2 fall=1 from=7.7n
meas tran t_gn_up when v(x3.gn)=vq/2 rise=1 from=3.4n
meas tran t_gp_up when v(x3.gp)=vq/2 rise=1 from=3.4n
let gate_gap_rise_ps = (t_gp_down - t_gn_down)*1e12
let gate_gap_fall_ps = (t_gn_up - t_gp_up)*1e12

* levels, first 0 after 1s (bit 4) and after four 0s (bit 7)
let tt0 = tp_fall + 0.9*ui
let th0 = tt0 + 3*ui
meas tran vt0 find v(pad0) at=tt0
meas tran vh0 find v(pad0) at=th0
meas tran vt1 find v(pad1) at=tt0
meas tran vh1 find v(pad1) at=th0
meas tran vt2 find v(pad2) at=tt0
meas tran vh2 find v(pad2) at=th0
meas tran vt3 find v(pad3) at=tt0
meas tran vh3 find v(pad3) at=th0
meas tran vhi0 find v(pad0) at=3.3n
meas tran vhi1 find v(pad1) at=3.3n
meas tran vhi2 find v(pad2) at=3.3n
meas tran vhi3 find v(pad3) at=3.3n
let deemph_0_db = 20*log10((vq - vh0)/(vq - vt0))
let deemph_2_db = 20*log10((vq - vh1)/(vq - vt1))
let deemph_4_db = 20*log10((vq - vh2)/(vq - vt2))
let deemph_6_db = 20*log10((vq - vh3)/(vq - vt3))

* second transition (bits 12 and 15), arm and data edges together
let tt1 = tt0 + 8*ui
let th1 = tt1 + 3*ui
meas tran vt3b find v(pad3) at=tt1
meas tran vh3b find v(pad3) at=th1
let deemph_6b_db = 20*log10((vq - vh3b)/(vq - vt3b))

* resistances
let r_trans_ohm = 40*vt3/(vq - vt3)
let r_held_0_ohm = 40*vh0/(vq - vh0)
let r_held_6_ohm = 40*vh3/(vq - vh3)
meas tran vpu find v(padp) at=13n
let r_pullup_ohm = (vq - vpu)/10m
meas tran vsw_pd find v(x3.pnb) at=tt0
let sw_share_pd_pct = 100*vsw_pd/vt3
meas tran vsw_pu find v(xp.pp) at=13n
let sw_share_pu_pct = 100*(vq - vsw_pu)/(vq - vpu)
meas tran vpd find v(padn) at=13n
let r_pulldown_ohm = vpd/10m

* parked pad
meas tran vpark min v(pad4) from=1n to=13.5n
let park_drop_mv = 1e3*(vq - vpark)

* input charge on the first rising edge of d and of dprev
meas tran qd integ i(vid) from=6.5n to=7.1n
meas tran qp integ i(vip) from=7.1n to=7.7n
let cin_d_ff = 1e15*qd/vq
let cin_dprev_ff = 1e15*qp/vq

* supply currents over the 12.5 ns pattern
meas tran idd0 avg i(vdd0) from=1n to=13.5n
meas tran idd3 avg i(vdd3) from=1n to=13.5n
meas tran iddq3 avg i(vddq3) from=1n to=13.5n
meas tran iterm0 avg i(vterm0) from=1n to=13.5n
meas tran iterm3 avg i(vterm3) from=1n to=13.5n
let i_vdd_0_ma = -1e3*idd0
let i_vdd_6_ma = -1e3*idd3
let i_vddq_6_ma = -1e3*iddq3
let i_term_0_ma = -1e3*iterm0
let i_term_6_ma = -1e3*iterm3

* pad capacitance of the probes at 800 MHz, bench capacitor removed
ac lin 1 800meg 800meg
let c_pad_high_ff = -1e15*imag(1/v(padp))/(2*pi*800e6) - 200
let c_pad_low_ff = 1e15*imag(1/v(padn))/(2*pi*800e6) - 200
print c_pad_high_ff c_pad_low_ff
setplot $tran_plot

print deemph_0_db deemph_2_db deemph_4_db deemph_6_db deemph_6b_db
print r_trans_ohm r_held_0_ohm r_held_6_ohm r_pullup_ohm r_pulldown_ohm sw_share_pd_pct sw_share_pu_pct
print rise_0_ps rise_2_ps rise_4_ps rise_6_ps fall_0_ps fall_2_ps fall_4_ps fall_6_ps
print rise_ps fall_ps d_to_pad_ps d_to_pad_fall_ps d_to_pad_rise_ps arm_skew_ps gate_gap_rise_ps gate_gap_fall_ps
print park_drop_mv cin_d_ff cin_dprev_ff i_vdd_0_ma i_vdd_6_ma i_vddq_6_ma i_term_0_ma i_term_6_ma

* levels for the model: high before the first 0, end of the first 0, held 0
let high_0_v = vhi0
let high_2_v = vhi1
let high_4_v = vhi2
let high_6_v = vhi3
let first_zero_0_v = vt0
let first_zero_2_v = vt1
let first_zero_4_v = vt2
let first_zero_6_v = vt3
let held_zero_0_v = vh0
let held_zero_2_v = vh1
let held_zero_4_v = vh2
let held_zero_6_v = vh3
print high_0_v high_2_v high_4_v high_6_v
print first_zero_0_v first_zero_2_v first_zero_4_v first_zero_6_v
print held_zero_0_v held_zero_2_v held_zero_4_v held_zero_6_v
.endc
.end
