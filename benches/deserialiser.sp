* deserialiser testbench
.include $ROOT/levels/deserialiser.spice

* SUPPLIES
vddearly vdde 0 {vdd}
vddlate vddl 0 {vdd}

* CLOCKS AND RESET
* complementary 800 MHz pair with 60 ps edges behind 200 ohm, stopped while rst is high
vck cksrc 0 pulse(0 {vdd} 2.97n 60p 60p 565p 1.25n)
vckb ckbsrc 0 pulse({vdd} 0 2.97n 60p 60p 565p 1.25n)
vrst rstsrc 0 pwl(0 {vdd} 2n {vdd} 2.06n 0)
rcke cksrc ckes 200
vsensecke ckes cke 0
rckbe ckbsrc ckbe 200
rrste rstsrc rste 200
rckl cksrc ckls 200
vsenseckl ckls ckl 0
rckbl ckbsrc ckbl 200
rrstl rstsrc rstl 200

* SLICER MODEL
* The even decision follows ck rising and the odd one ckb rising, 100 ps
* later for the early copy and 250 ps for the late one. Each pattern
* source changes half a period away from the edge that samples it.
.model tobit adc_bridge(in_low=0.89 in_high=0.9 rise_delay=1p fall_delay=1p)
.model decideearly d_dff(clk_delay=69p rise_delay=1p fall_delay=1p)
.model decidelate d_dff(clk_delay=219p rise_delay=1p fall_delay=1p)
.model todata dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
ack [cksrc] [dck] tobit
ackb [ckbsrc] [dckb] tobit
vpateven pateven 0 pwl(0 0 2.3750n 0 2.3950n 1.8 3.6250n 1.8 3.6450n 0 4.8750n 0 4.8950n 1.8 6.1250n 1.8 6.1450n 0 7.3750n 0 7.3950n 0 8.6250n 0 8.6450n 0 9.8750n 0 9.8950n 0 11.1250n 0 11.1450n 1.8 12.3750n 1.8 12.3950n 1.8 13.6250n 1.8 13.6450n 1.8 14.8750n 1.8 14.8950n 0 16.1250n 0 16.1450n 0 17.3750n 0 17.3950n 0 18.6250n 0 18.6450n 1.8 19.8750n 1.8 19.8950n 0 21.1250n 0 21.1450n 0 22.3750n 0 22.3950n 1.8 23.6250n 1.8 23.6450n 0 24.8750n 0 24.8950n 0 26.1250n 0 26.1450n 1.8 27.3750n 1.8 27.3950n 1.8 28.6250n 1.8 28.6450n 0 29.8750n 0 29.8950n 1.8 31.1250n 1.8 31.1450n 1.8 32.3750n 1.8 32.3950n 0 33.6250n 0 33.6450n 1.8 34.8750n 1.8 34.8950n 0 36.1250n 0 36.1450n 1.8 37.3750n 1.8 37.3950n 1.8 38.6250n 1.8 38.6450n 0 39.8750n 0 39.8950n 1.8 41.1250n 1.8 41.1450n 1.8 42.3750n 1.8 42.3950n 1.8 43.6250n 1.8 43.6450n 1.8 44.8750n 1.8 44.8950n 0 46.1250n 0 46.1450n 1.8 47.3750n 1.8 47.3950n 1.8 48.6250n 1.8 48.6450n 0 49.8750n 0 49.8950n 0 51.1250n 0 51.1450n 0 52.3750n 0 52.3950n 1.8 53.6250n 1.8 53.6450n 1.8 54.8750n 1.8 54.8950n 0 56.1250n 0 56.1450n 1.8 57.3750n 1.8 57.3950n 0 58.6250n 0 58.6450n 0 59.8750n 0 59.8950n 1.8 61.1250n 1.8 61.1450n 0 62.3750n 0 62.3950n 1.8 63.6250n 1.8 63.6450n 1.8 64.8750n 1.8 64.8950n 1.8 66.1250n 1.8 66.1450n 0 67.3750n 0 67.3950n 1.8 68.6250n 1.8 68.6450n 1.8 69.8750n 1.8 69.8950n 1.8 71.1250n 1.8 71.1450n 0)
apateven [pateven] [dpateven] tobit
adecideeeven dpateven dck NULL NULL seeven NULL decideearly
adaceeven [seeven] [reeven] todata
reeven reeven evene 200
adecideleven dpateven dck NULL NULL sleven NULL decidelate
adacleven [sleven] [rleven] todata
rleven rleven evenl 200
vpatodd patodd 0 pwl(0 0 3.0000n 0 3.0200n 0 4.2500n 0 4.2700n 1.8 5.5000n 1.8 5.5200n 0 6.7500n 0 6.7700n 1.8 8.0000n 1.8 8.0200n 1.8 9.2500n 1.8 9.2700n 1.8 10.5000n 1.8 10.5200n 1.8 11.7500n 1.8 11.7700n 1.8 13.0000n 1.8 13.0200n 1.8 14.2500n 1.8 14.2700n 1.8 15.5000n 1.8 15.5200n 0 16.7500n 0 16.7700n 0 18.0000n 0 18.0200n 0 19.2500n 0 19.2700n 0 20.5000n 0 20.5200n 0 21.7500n 0 21.7700n 0 23.0000n 0 23.0200n 1.8 24.2500n 1.8 24.2700n 0 25.5000n 0 25.5200n 0 26.7500n 0 26.7700n 0 28.0000n 0 28.0200n 0 29.2500n 0 29.2700n 0 30.5000n 0 30.5200n 1.8 31.7500n 1.8 31.7700n 1.8 33.0000n 1.8 33.0200n 0 34.2500n 0 34.2700n 0 35.5000n 0 35.5200n 0 36.7500n 0 36.7700n 0 38.0000n 0 38.0200n 1.8 39.2500n 1.8 39.2700n 0 40.5000n 0 40.5200n 1.8 41.7500n 1.8 41.7700n 0 43.0000n 0 43.0200n 0 44.2500n 0 44.2700n 0 45.5000n 0 45.5200n 1.8 46.7500n 1.8 46.7700n 1.8 48.0000n 1.8 48.0200n 1.8 49.2500n 1.8 49.2700n 1.8 50.5000n 1.8 50.5200n 0 51.7500n 0 51.7700n 0 53.0000n 0 53.0200n 1.8 54.2500n 1.8 54.2700n 0 55.5000n 0 55.5200n 0 56.7500n 0 56.7700n 0 58.0000n 0 58.0200n 1.8 59.2500n 1.8 59.2700n 0 60.5000n 0 60.5200n 1.8 61.7500n 1.8 61.7700n 1.8 63.0000n 1.8 63.0200n 0 64.2500n 0 64.2700n 0 65.5000n 0 65.5200n 1.8 66.7500n 1.8 66.7700n 1.8 68.0000n 1.8 68.0200n 1.8 69.2500n 1.8 69.2700n 0 70.5000n 0 70.5200n 1.8 71.7500n 1.8 71.7700n 0)
apatodd [patodd] [dpatodd] tobit
adecideeodd dpatodd dckb NULL NULL seodd NULL decideearly
adaceodd [seodd] [reodd] todata
reodd reodd odde 200
adecidelodd dpatodd dckb NULL NULL slodd NULL decidelate
adaclodd [slodd] [rlodd] todata
rlodd rlodd oddl 200

* DEVICES UNDER TEST
xdese evene odde cke ckbe rste qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7 bclke vdde 0 deserialiser
xdesl evenl oddl ckl ckbl rstl ql0 ql1 ql2 ql3 ql4 ql5 ql6 ql7 bclkl vddl 0 deserialiser

* LOADS
* logic inputs and wire
cqe0 qe0 0 10f
cqe1 qe1 0 10f
cqe2 qe2 0 10f
cqe3 qe3 0 10f
cqe4 qe4 0 10f
cqe5 qe5 0 10f
cqe6 qe6 0 10f
cqe7 qe7 0 10f
cbclke bclke 0 10f
cql0 ql0 0 10f
cql1 ql1 0 10f
cql2 ql2 0 10f
cql3 ql3 0 10f
cql4 ql4 0 10f
cql5 ql5 0 10f
cql6 ql6 0 10f
cql7 ql7 0 10f
cbclkl bclkl 0 10f

.tran 2p 75n 0 5p

.save v(vdde) v(bclke) v(bclkl) v(ckl) v(pateven) v(patodd) i(vsenseckl) i(vddearly) i(vddlate)
+ v(qe0) v(qe1) v(qe2) v(qe3) v(qe4) v(qe5) v(qe6) v(qe7) v(ql0) v(ql1) v(ql2) v(ql3) v(ql4) v(ql5) v(ql6) v(ql7)

.control
set num_threads=1
run
let vdd = v(vdde)[0]
let mid = 0.5*vdd
let nexp = 112

* PATTERN
* Bit 2k is the even decision on ck rising edge k, bit 2k+1 the odd one after it.
let expect = vector(nexp)*0
let k = 0
while k lt 56
  let ts = 3e-9 + k*1.25e-9
  let m = time lt ts
  let idx = floor(mean(m)*length(m))
  let expect[2*k] = v(pateven)[idx] gt 0.9
  let ts = ts + 0.625e-9
  let m = time lt ts
  let idx = floor(mean(m)*length(m))
  let expect[2*k + 1] = v(patodd)[idx] gt 0.9
  let k = k + 1
end

* WORD SAMPLES
* Each word is read at the rising edge of bclk and 2 ns either side of it;
* the three readings must agree.
let nword = 10
let qe = vector(8*nword)*0
let ql = vector(8*nword)*0
let nunstable = 0
meas tran tbe0 when v(bclke)=$&mid rise=3
meas tran tbl0 when v(bclkl)=$&mid rise=3
let j = 0
while j lt nword
  let tbe = tbe0 + j*5e-9
  let tbl = tbl0 + j*5e-9
  let n = 0
  while n lt 3
    let d = 0
    if n eq 1
      let d = -2e-9
    end
    if n eq 2
      let d = 2e-9
    end
    let ts = tbe + d
    let m = time lt ts
    let ie = floor(mean(m)*length(m))
    let ts = tbl + d
    let m = time lt ts
    let il = floor(mean(m)*length(m))
    let wl = vector(8)*0
    let we = vector(8)*0
    let we[0] = v(qe0)[ie] gt mid
    let we[1] = v(qe1)[ie] gt mid
    let we[2] = v(qe2)[ie] gt mid
    let we[3] = v(qe3)[ie] gt mid
    let we[4] = v(qe4)[ie] gt mid
    let we[5] = v(qe5)[ie] gt mid
    let we[6] = v(qe6)[ie] gt mid
    let we[7] = v(qe7)[ie] gt mid
    let wl[0] = v(ql0)[il] gt mid
    let wl[1] = v(ql1)[il] gt mid
    let wl[2] = v(ql2)[il] gt mid
    let wl[3] = v(ql3)[il] gt mid
    let wl[4] = v(ql4)[il] gt mid
    let wl[5] = v(ql5)[il] gt mid
    let wl[6] = v(ql6)[il] gt mid
    let wl[7] = v(ql7)[il] gt mid
    let i = 0
    while i lt 8
      if n eq 0
        let qe[8*j + i] = we[i]
        let ql[8*j + i] = wl[i]
      else
        let nunstable = nunstable + abs(qe[8*j + i] - we[i]) + abs(ql[8*j + i] - wl[i])
      end
      let i = i + 1
    end
    let n = n + 1
  end
  let j = j + 1
end

* ROTATION SEARCH
let best_e = 8*nword
let best_l = 8*nword
let shift_e = -1
let shift_l = -1
let s = 0
while s lt nexp - 8*nword
  let errs_e = 0
  let errs_l = 0
  let k = 0
  while k lt 8*nword
    let errs_e = errs_e + abs(qe[k] - expect[s + k])
    let errs_l = errs_l + abs(ql[k] - expect[s + k])
    let k = k + 1
  end
  if errs_e lt best_e
    let best_e = errs_e
    let shift_e = s
  end
  if errs_l lt best_l
    let best_l = errs_l
    let shift_l = s
  end
  let s = s + 1
end
let bit_errors = best_e + best_l + nunstable
let bits_compared = 16*nword

* BIT ORDER
* The logic takes q0 from the even slicer, so the best shift must be even in
* both copies. A copy that matched no shift counts as odd.
let first_bit_odd = 0
if (shift_e lt 0) | (shift_e - 2*floor(shift_e/2) gt 0)
  let first_bit_odd = 1
end
if (shift_l lt 0) | (shift_l - 2*floor(shift_l/2) gt 0)
  let first_bit_odd = 1
end

* POWER AND LOAD
meas tran ie avg i(vddearly) from=20n to=60n
meas tran il avg i(vddlate) from=20n to=60n
let power_uw = -0.5e6*vdd*(ie + il)
meas tran tcr when v(ckl)=$&mid rise=10
let qfrom = tcr - 150e-12
let qto = tcr + 300e-12
meas tran qck integ i(vsenseckl) from=$&qfrom to=$&qto
let cin_ck_ff = 1e15*qck/vdd

echo "bit_errors = $&bit_errors"
echo "unstable_bits = $&nunstable"
echo "bits_compared = $&bits_compared"
echo "first_bit_odd = $&first_bit_odd"
echo "power_uw = $&power_uw"
echo "cin_ck_ff = $&cin_ck_ff"
.endc
.end
