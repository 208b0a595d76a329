On-die termination resistance over the pad range

vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
ven en 0 {vdd}
vdis dis 0 0
vpad pad 0 {vdd}
vpof pof 0 {vdd}

xon pad en vdd vddq 0 odt
xoff pof dis vdd vddq 0 odt

.control
set num_threads=1
op
let vq = v(vddq)
let lo = vq/2
let hi = vq - 0.01
let at = 0.75*vq
set vq = $&vq
set lo = $&lo
set hi = $&hi
set at = $&at

* on resistance, secant from vddq to the pad
dc vpad $lo $hi 0.005
let r = ($vq - v(pad))/i(vpad)
let r_odt_min_ohm = vecmin(r)
let r_odt_max_ohm = vecmax(r)
meas dc r_odt_ohm find r at=$at
let share = 100*($vq - v(xon.mid))/($vq - v(pad))
let sw_share_max_pct = vecmax(share)
print r_odt_min_ohm r_odt_max_ohm sw_share_max_pct

* off state, pad at mid supply
alter vpof dc = $lo
op
let i_off_ua = 1e6*abs(i(vpof))
print i_off_ua

* pad capacitance at 800 MHz, enabled
alter vpad dc = $at
alter vpad ac = 1
ac lin 1 800meg 800meg
let c_pad_ff = 1e15*abs(imag(i(vpad)))/(2*pi*800e6)

print c_pad_ff
.endc
.end
