POD driver pad lifted above VDDQ and pulled below its held 0 by near-end crosstalk, device terminal voltages

.param ahi0=0.3 ahi1=0.45 ahi2=0.55 ahi3=0.65 alo0=0.5 alo1=0.6 alo2=0.9 alo3=1.1

* SUPPLIES
vin vin 0 {vdd}
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vhi hi 0 {vdd}

* STIMULUS
* d is 1 until 6 ns, then 8 0s, 1010, 6 1s and 6 0s, one UI of 625 ps each. The sources are
* inverted by the input buffers, and dprev is the same pattern one UI later.
vsd sd 0 pwl(0 0 5975p 0 6025p {vdd} 10975p {vdd} 11025p 0 11600p 0 11650p {vdd} 12225p {vdd} 12275p 0 12850p 0 12900p {vdd} 13475p {vdd} 13525p 0 17225p 0 17275p {vdd})
vsp sp 0 pwl(0 0 6600p 0 6650p {vdd} 11600p {vdd} 11650p 0 12225p 0 12275p {vdd} 12850p {vdd} 12900p 0 13475p 0 13525p {vdd} 14100p {vdd} 14150p 0 17850p 0 17900p {vdd})

* INPUT BUFFERS
Xbdp d sd vin vin sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58     ; four driver inputs
Xbdn d sd 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xbpp p sp vin vin sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xbpn p sp 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* DRIVERS, ONE PER CODE
x0 d p 0 0 hi pad0 vdd vddq 0 tx_driver
x1 d p 0 hi hi pad1 vdd vddq 0 tx_driver
x2 d p hi 0 hi pad2 vdd vddq 0 tx_driver
x3 d p hi hi hi pad3 vdd vddq 0 tx_driver

* ROUTE END WITH NEAR-END CROSSTALK
* The termination source carries the neighbours' crosstalk as a lift during runs of 1s and a dip
* during runs of 0s, behind the route's 40 ohm and pad capacitance.
.subckt xtalk pad vddq vss ahi=0.5 alo=0.5
vlift lift vddq pwl(0 0 1.7n 0 1.9n {ahi} 5.8n {ahi} 6.0n 0 14.3n 0 14.5n {ahi} 17.0n {ahi} 17.2n 0)
vdip term lift pwl(0 0 7.0n 0 7.2n {-alo} 10.8n {-alo} 11.0n 0 18.2n 0 18.4n {-alo} 20.6n {-alo} 20.8n 0)
rt term pad 40
cp pad vss 200f
.ends xtalk
xt0 pad0 vddq 0 xtalk ahi={ahi0} alo={alo0}
xt1 pad1 vddq 0 xtalk ahi={ahi1} alo={alo1}
xt2 pad2 vddq 0 xtalk ahi={ahi2} alo={alo2}
xt3 pad3 vddq 0 xtalk ahi={ahi3} alo={alo3}

* UNIT PROBE
xru vddq ru 0 sky130_fd_pr__res_high_po w=2.85 l=6.2
vru ru 0 0

.control
set num_threads=1
option method=gear
let over = 0.43                 ; worst lift above vddq on the lane, ff
let floor = 0.56                ; lowest pad on the lane, ff
let ahi_0 = 0.3
let ahi_1 = 0.45
let ahi_2 = 0.55
let ahi_3 = 0.65
let alo_0 = 0.5
let alo_1 = 0.6
let alo_2 = 0.9
let alo_3 = 1.1

* LEVEL SEARCH
* Each pass scales every source by the ratio of wanted to measured excursion. The pad follows its
* source almost linearly, so the third pass lands within a few mV.
repeat 3
  foreach c 0 1 2 3
    let amp = ahi_$c
    alterparam ahi$c = $&amp
    let amp = alo_$c
    alterparam alo$c = $&amp
  end
  reset
  tran 2p 21n 0 5p
  let vq = v(vddq)[0]
  foreach c 0 1 2 3
    meas tran hi_a max v(pad$c) from=2.0n to=5.8n
    meas tran hi_b max v(pad$c) from=14.5n to=17.0n
    meas tran lo_a min v(pad$c) from=7.2n to=10.8n
    meas tran lo_b min v(pad$c) from=18.4n to=20.6n
    meas tran held find v(pad$c) at=7.0n
    let top_$c = (hi_a + hi_b + abs(hi_a - hi_b))/2
    let bottom_$c = (lo_a + lo_b - abs(lo_a - lo_b))/2
    let ahi_$c = ahi_$c*over/(top_$c - vq)
    let alo_$c = alo_$c*(held - floor)/(held - bottom_$c)
  end
end

* PAD LEVELS
let pad_top_v = top_0
let pad_bottom_v = bottom_0
foreach c 1 2 3
  let pad_top_v = (pad_top_v + top_$c + abs(pad_top_v - top_$c))/2
  let pad_bottom_v = (pad_bottom_v + bottom_$c - abs(pad_bottom_v - bottom_$c))/2
end
let pad_lift_v = pad_top_v - vq

* PAD-SIDE DEVICES
* Each device is judged against its acting source, the lower channel terminal of an NMOS and the
* higher one of a PMOS, because the leg devices conduct both ways once the pad leaves the rails.
* Gate flag 1 is vddq. Source flag 0 is vss, 1 is vddq, 2 an inner node.
set names = ( nca nsa ncb nob nab ncc noc nac ncd nod nad psa pob pab poc pac pod pad )
set drains = ( pna cna pnb cnb mnb pnc cnc mnc pnd cnd mnd ppa ppb mpb ppc mpc ppd mpd )
set gates = ( vddq gn vddq gn an1 vddq gn an2 vddq gn an3 gp gp ap1 gp ap2 gp ap3 )
set gaterail = ( 1 0 1 0 0 1 0 0 1 0 0 0 0 0 0 0 0 0 )
set sources = ( cna vss cnb mnb vss cnc mnc vss cnd mnd vss vddq mpb vddq mpc vddq mpd vddq )
set sourcerail = ( 2 0 2 2 0 2 2 0 2 2 0 1 2 1 2 1 2 1 )
set nmos = ( 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 )
let nmos_vds_v = 0
let nmos_vg_v = 0
let nmos_fwd_v = -10
let nmos_rev_v = 0
let pmos_vds_v = 0
let pmos_vg_v = 0
let pmos_fwd_v = -10
let pmos_rev_v = 0
let nmos_db_v = 0
let pmos_db_v = 0
let k = 1
foreach n $names
  let {$n}_vds = 0
  let {$n}_vgs = 0
  let {$n}_vgd = 0
  let {$n}_fwd = -10
  let {$n}_rev = 0
  set dnode = $drains[$&k]
  set gnode = $gates[$&k]
  set snode = $sources[$&k]
  let grail = $gaterail[$&k]
  let srail = $sourcerail[$&k]
  let isn = $nmos[$&k]
  foreach c 0 1 2 3
    let vd = v(x{$c}.{$dnode})
    let vg = v(vddq)
    if grail = 0
      let vg = v(x{$c}.{$gnode})
    end
    let vs = 0*vd
    if srail = 1
      let vs = v(vddq)
    end
    if srail = 2
      let vs = v(x{$c}.{$snode})
    end
    let vlow = (vd + vs - abs(vd - vs))/2
    let vhigh = (vd + vs + abs(vd - vs))/2
    if isn = 1
      let fwd = vecmax(-vlow)
      let rev = vecmax(vlow)
      let x = vecmax(abs(vg - vlow))
      let y = vecmax(abs(vg - vhigh))
      let z = vecmax(vhigh)
      let nmos_db_v = (nmos_db_v + z + abs(nmos_db_v - z))/2
    else
      let fwd = vecmax(vhigh - v(vddq))
      let rev = vecmax(v(vddq) - vhigh)
      let x = vecmax(abs(vg - vhigh))
      let y = vecmax(abs(vg - vlow))
      let z = vecmax(v(vddq) - vlow)
      let pmos_db_v = (pmos_db_v + z + abs(pmos_db_v - z))/2
    end
    let {$n}_vgs = ({$n}_vgs + x + abs({$n}_vgs - x))/2
    let {$n}_vgd = ({$n}_vgd + y + abs({$n}_vgd - y))/2
    let x = vecmax(vhigh - vlow)
    let {$n}_vds = ({$n}_vds + x + abs({$n}_vds - x))/2
    let {$n}_fwd = ({$n}_fwd + fwd + abs({$n}_fwd - fwd))/2
    let {$n}_rev = ({$n}_rev + rev + abs({$n}_rev - rev))/2
  end
  let vgmax = ({$n}_vgs + {$n}_vgd + abs({$n}_vgs - {$n}_vgd))/2
  if isn = 1
    let nmos_vds_v = (nmos_vds_v + {$n}_vds + abs(nmos_vds_v - {$n}_vds))/2
    let nmos_vg_v = (nmos_vg_v + vgmax + abs(nmos_vg_v - vgmax))/2
    let nmos_fwd_v = (nmos_fwd_v + {$n}_fwd + abs(nmos_fwd_v - {$n}_fwd))/2
    let nmos_rev_v = (nmos_rev_v + {$n}_rev + abs(nmos_rev_v - {$n}_rev))/2
  else
    let pmos_vds_v = (pmos_vds_v + {$n}_vds + abs(pmos_vds_v - {$n}_vds))/2
    let pmos_vg_v = (pmos_vg_v + vgmax + abs(pmos_vg_v - vgmax))/2
    let pmos_fwd_v = (pmos_fwd_v + {$n}_fwd + abs(pmos_fwd_v - {$n}_fwd))/2
    let pmos_rev_v = (pmos_rev_v + {$n}_rev + abs(pmos_rev_v - {$n}_rev))/2
  end
  let k = k + 1
end

* LEG RESISTORS
* Current from the drop across each pad-side unit and the probe unit's resistance at this corner.
let r_unit_ohm = v(vddq)[0]/i(vru)[0]
let res_v_max = 0
foreach leg pna pnb pnc pnd ppa ppb ppc ppd
  foreach c 0 1 2 3
    let x = vecmax(abs(v(pad$c) - v(x{$c}.{$leg})))
    let res_v_max = (res_v_max + x + abs(res_v_max - x))/2
  end
end
let res_ua_per_um = 1e6*res_v_max/r_unit_ohm/2.85

foreach n $names
  print {$n}_vds {$n}_vgs {$n}_vgd {$n}_fwd {$n}_rev
end
print pad_top_v pad_bottom_v pad_lift_v r_unit_ohm res_v_max res_ua_per_um
print nmos_vds_v nmos_vg_v nmos_fwd_v nmos_rev_v nmos_db_v pmos_vds_v pmos_vg_v pmos_fwd_v pmos_rev_v pmos_db_v
.endc
.end
