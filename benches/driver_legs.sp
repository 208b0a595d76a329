Driver legs alone with ideal gate ramps beside the whole driver, into 40 ohm and 200 fF

* The legs' gates are ideal 25 ps ramps on purpose: their edges are what the pre-driver is
* judged against. The legs are the driver's own subcircuit, which exists on the schematic only,
* so this deck runs on the schematic.

* SUPPLIES
vterm vterm 0 {vdd}
vddq vddq 0 {vdd}
vdd vdd 0 {vdd}

* GATE RAMPS
* The driver bench's bits, 1111 00000 1 0 1 00000 111 from 1 ns, on d's own UI edges. On a rise
* gn and the arms let go first and gp follows, on a fall gp lets go first and gn follows, each
* ramp 25 ps. The arm is dprev, one UI behind d.
vgn gn 0 pwl(0 0 3525p 0 3550p {vdd} 6625p {vdd} 6650p 0 7275p 0 7300p {vdd} 7875p {vdd} 7900p 0 8525p 0 8550p {vdd} 11625p {vdd} 11650p 0)
vgp gp 0 pwl(0 0 3500p 0 3525p {vdd} 6650p {vdd} 6675p 0 7250p 0 7275p {vdd} 7900p {vdd} 7925p 0 8500p 0 8525p {vdd} 11650p {vdd} 11675p 0)
varm arm 0 pwl(0 {vdd} 4125p {vdd} 4150p 0 7250p 0 7275p {vdd} 7875p {vdd} 7900p 0 8500p 0 8525p {vdd} 9125p {vdd} 9150p 0 12250p 0 12275p {vdd})
vhi hi 0 {vdd}

* LEGS, ONE SET PER CODE
* A weak segment's arm is tied high, a transition segment's follows dprev.
x0 legs0 gn gp hi hi hi vddq 0 pna0 pnb0 pnc0 pnd0 cna0 cnb0 cnc0 cnd0 mnb0 mnc0 mnd0 pp0 tx_driver_legs
x1 legs1 gn gp arm hi hi vddq 0 pna1 pnb1 pnc1 pnd1 cna1 cnb1 cnc1 cnd1 mnb1 mnc1 mnd1 pp1 tx_driver_legs
x2 legs2 gn gp arm arm hi vddq 0 pna2 pnb2 pnc2 pnd2 cna2 cnb2 cnc2 cnd2 mnb2 mnc2 mnd2 pp2 tx_driver_legs
x3 legs3 gn gp arm arm arm vddq 0 pna3 pnb3 pnc3 pnd3 cna3 cnb3 cnc3 cnd3 mnb3 mnc3 mnd3 pp3 tx_driver_legs

* WHOLE DRIVERS
* The driver bench's stimulus and input buffers. The sources are inverted by the buffers.
vsd sd 0 pwl(0 0 3475.0p 0 3525.0p {vdd} 6600.0p {vdd} 6650.0p 0 7225.0p 0 7275.0p {vdd} 7850.0p {vdd} 7900.0p 0 8475.0p 0 8525.0p {vdd} 11600.0p {vdd} 11650.0p 0)
vsp sp 0 pwl(0 0 4100.0p 0 4150.0p {vdd} 7225.0p {vdd} 7275.0p 0 7850.0p 0 7900.0p {vdd} 8475.0p {vdd} 8525.0p 0 9100.0p 0 9150.0p {vdd} 12225.0p {vdd} 12275.0p 0)
Xbd0p d0 sd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbd0n d0 sd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbp0p p0 sp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbp0n p0 sp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbd1p d1 sd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbd1n d1 sd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbp1p p1 sp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbp1n p1 sp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbd2p d2 sd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbd2n d2 sd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbp2p p2 sp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbp2n p2 sp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbd3p d3 sd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbd3n d3 sd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbp3p p3 sp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbp3n p3 sp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd0 d0 p0 0 0 hi driver0 vdd vddq 0 tx_driver
xd1 d1 p1 0 hi hi driver1 vdd vddq 0 tx_driver
xd2 d2 p2 hi 0 hi driver2 vdd vddq 0 tx_driver
xd3 d3 p3 hi hi hi driver3 vdd vddq 0 tx_driver

* ROUTE LOAD
rt0 legs0 vterm 40
rt1 legs1 vterm 40
rt2 legs2 vterm 40
rt3 legs3 vterm 40
cp0 legs0 0 200f
cp1 legs1 0 200f
cp2 legs2 0 200f
cp3 legs3 0 200f
rd0 driver0 vterm 40
rd1 driver1 vterm 40
rd2 driver2 vterm 40
rd3 driver3 vterm 40
cd0 driver0 0 200f
cd1 driver1 0 200f
cd2 driver2 0 200f
cd3 driver3 0 200f

.control
set num_threads=1
option method=trap
tran 1p 12.5n 0 5p

let vq = v(vddq)[0]

* EDGES
* Each pad is read between vddq and its own first 0, as in the driver bench, on the first fall
* and on the rise after the 0-1-0 bit. A failed meas keeps its old value, so every time is
* cleared first and a missed edge reads 0 ps.
let rise_added_ps = -1e3
let fall_added_ps = -1e3
foreach code 0 1 2 3
  let db = 2*$code
  set db = $&db
  foreach side legs driver
    set node = $side$code
    let tf20 = 0
    let tf80 = 0
    let tr20 = 0
    let tr80 = 0
    meas tran vlow min v($node) from=3.5n to=4.3n
    let v20 = vlow + 0.2*(vq - vlow)
    let v80 = vlow + 0.8*(vq - vlow)
    meas tran tf20 when v($node)=v20 fall=1
    meas tran tf80 when v($node)=v80 fall=1
    meas tran tr20 when v($node)=v20 rise=1 from=7.7n
    meas tran tr80 when v($node)=v80 rise=1 from=7.7n
    let {$side}_fall_{$db}_ps = (tf20 - tf80)*1e12
    let {$side}_rise_{$db}_ps = (tr80 - tr20)*1e12
  end
  let rise_added = driver_rise_{$db}_ps - legs_rise_{$db}_ps
  let fall_added = driver_fall_{$db}_ps - legs_fall_{$db}_ps
  let rise_added_ps = (rise_added_ps + rise_added + abs(rise_added_ps - rise_added))/2
  let fall_added_ps = (fall_added_ps + fall_added + abs(fall_added_ps - fall_added))/2

  * lowest middle node of the transition stacks
  meas tran vmb min v(mnb$code) from=1n to=12.5n
  meas tran vmc min v(mnc$code) from=1n to=12.5n
  meas tran vmd min v(mnd$code) from=1n to=12.5n
  let vmbc = (vmb + vmc - abs(vmb - vmc))/2
  let middle_min_{$db}_v = (vmbc + vmd - abs(vmbc - vmd))/2
end

print legs_rise_0_ps legs_rise_2_ps legs_rise_4_ps legs_rise_6_ps
print legs_fall_0_ps legs_fall_2_ps legs_fall_4_ps legs_fall_6_ps
print driver_rise_0_ps driver_rise_2_ps driver_rise_4_ps driver_rise_6_ps
print driver_fall_0_ps driver_fall_2_ps driver_fall_4_ps driver_fall_6_ps
print rise_added_ps fall_added_ps
print middle_min_0_v middle_min_2_v middle_min_4_v middle_min_6_v
.endc
.end
