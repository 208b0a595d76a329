slicer offset, resolution and clock to output

.param vcm=1.35

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vckdd ckdd 0 {vdd}

* DATA INPUT
Vinp pad_src 0 {vcm}
Vpre pad_pre pad_src pulse(0 0 2.25n 40p 40p 10n 20n)
Vpat pad_drv pad_pre pulse(0 0 1.0n 40p 40p 1.21n 2.5n)
Rinp pad_drv inp 40
Cpad inp vss 200f                  ; pad and ESD

* REFERENCE
Vinn ref_src 0 {vcm}
Rref ref_src inn 5k                ; selector output resistance estimate
Cref inn vss 1p

* CLOCK
Vclk clk_src 0 pulse({vdd} 0 0.3n 40p 40p 585p 1.25n)
Xckn clk clk_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xckp clk clk_src ckdd ckdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwclk clk vss 5f

* SLICER AND LATCH
Xsa inp inn clk outp outn vdd vss strongarm
Xsr outn outp q qb vdd vss sr_latch ; outn falls for a one, so it sets q
Cdes q vss 10f
Cwqb qb vss 2f

.control
set num_threads=1
set failed = 0

* The input sources are changed with alter rather than alterparam and reset,
* because a reset reloads the circuit with the kit's models, which took about
* a quarter of a capped run.
let vcm = @vinp[dc]
let held = @vpre[pulse]
let pattern = @vpat[pulse]

* OFFSET SEARCH
* Two cycles at pre set the held decision before the one that is read. The search
* runs once after a low and once after a high decision to expose hysteresis.
* The first search starts at +-25 mV and the second 0.78 mV either side of the
* first one's upper end, both on the 48.8 uV cells of a +-100 mV search. Either
* falls back to +-100 mV when one of its ends decides the wrong way.
* Runs that read only the final decision are capped at 5 ps, and the end
* checks, at least 0.5 mV from a threshold, at 10 ps. Against 2 ps on every
* run, the offset and the hysteresis moved by at most one cell (16 seeds at
* tt, 8 at ss and ff).
set thresholds = ( )
let centre = 0
let bracket = 0.025
let steps = 10
foreach prev -0.15 0.15
  let searching = 1
  while searching
    let low = centre - bracket
    let high = centre + bracket
    set lo = "$&low"
    set hi = "$&high"
    let wrong = 0
    foreach level $lo $hi
      let source = vcm + $level
      let held[0] = $prev - $level
      alter vinp dc = $&source
      alter @vpre[pulse] = [ $&held ]
      tran 2p 3.6n 0 10p
      let decision = v(q)[length(v(q))-1] gt v(vdd)[0]/2
      if decision ne ($level gt centre)
        let wrong = 1
      end
      destroy all
    end

    if wrong and (bracket < 0.1)
      let centre = 0
      let bracket = 0.1
      let steps = 12
    else
      if wrong
        set failed = 1
      end
      let searching = 0
    end
  end

  let count = 0
  while count < steps
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    let source = vcm + $mid
    let held[0] = $prev - $mid
    alter vinp dc = $&source
    alter @vpre[pulse] = [ $&held ]
    tran 2p 3.6n 0 5p
    if v(q)[length(v(q))-1] > v(vdd)[0]/2
      set hi = $mid
    else
      set lo = $mid
    end
    destroy all
    let count = count + 1
  end
  let threshold = ($lo + $hi)/2
  set thresholds = ( $thresholds "$&threshold" )
  let centre = $hi
  let bracket = 0.1/128
  let steps = 5
end
let offset = ($thresholds[1] + $thresholds[2])/2
let hysteresis_mv = 1e3*abs($thresholds[2] - $thresholds[1])
set offset = "$&offset"
set hysteresis_mv = "$&hysteresis_mv"

* RESOLUTION AT 5 MV
* A 4 ps cap moved resolve_ps and clk_to_q_ps by at most 0.3 ps against 1 ps.
let source = vcm + $offset
let held[0] = 0
let pattern[0] = -0.005
let pattern[1] = 0.005
alter vinp dc = $&source
alter @vpre[pulse] = [ $&held ]
alter @vpat[pulse] = [ $&pattern ]
tran 1p 3.6n 0 4p
let vh = v(vdd)[0]/2
let vsup = v(vdd)[0]
set vsup = "$&vsup"
meas tran t5_rise trig v(clk) val=$&vh rise=1 td=1.4n targ v(q) val=$&vh rise=1 td=1.4n
meas tran t5_fall trig v(clk) val=$&vh rise=1 td=2.65n targ v(q) val=$&vh fall=1 td=2.65n
let resolve_ps = 1e12*max(t5_rise, t5_fall)
set resolve_ps = "$&resolve_ps"
destroy all

* CLOCK TO OUTPUT AT 50 MV
let pattern[0] = -0.05
let pattern[1] = 0.05
alter @vpat[pulse] = [ $&pattern ]
tran 1p 3.6n 0 4p
let vh = v(vdd)[0]/2
meas tran t50_rise trig v(clk) val=$&vh rise=1 td=1.4n targ v(q) val=$&vh rise=1 td=1.4n
meas tran t50_fall trig v(clk) val=$&vh rise=1 td=2.65n targ v(q) val=$&vh fall=1 td=2.65n
meas tran inn_max max v(inn) from=0.3n to=3.6n
meas tran inn_min min v(inn) from=0.3n to=3.6n
meas tran iavg avg i(vvdd) from=0.3n to=2.8n
let vref = v(ref_src)[0]
let clk_to_q_ps = 1e12*max(t50_rise, t50_fall)
let kickback_mv = 1e3*max(inn_max - vref, vref - inn_min)
let energy_fj = -1e15*iavg*$vsup*1.25e-9

* TRIM RESIDUAL
let step = 0.00569*$vsup
let codes = floor($offset/step + 0.5)
if codes > 10
  let codes = 10
end
if codes < -10
  let codes = -10
end
let offset_raw_mv = 1e3*$offset
let offset_mv = 1e3*abs($offset - codes*step)
* An end point that decides the wrong way means the offset is out of the search range.
if $failed = 1
  let offset_mv = 999
end

print offset_raw_mv
print offset_mv
echo hysteresis_mv = $hysteresis_mv
echo resolve_ps = $resolve_ps
print clk_to_q_ps
print kickback_mv
print energy_fj

* SENSITIVITY
* Smallest step about the offset that sets q within half a clock period
* (625 ps) in both directions, by bisection on a log scale from 10 uV to
* 10 mV. q must hold its old state up to each clock edge, or the try fails.
* A slicer that misses at 10 mV reads 999 mV. The 5 ps cap moved the result
* by at most one step of the search (11%) against 2 ps.
set sense_low = -11.5129
set sense_high = -4.60517
set sense_failed = 0
destroy all
let tries = 0
while tries < 7
  if tries = 0
    let try = exp($sense_high)
  else
    let try = exp(($sense_low + $sense_high)/2)
  end
  set try = "$&try"
  let pattern[0] = -$try
  let pattern[1] = $try
  alter @vpat[pulse] = [ $&pattern ]
  tran 2p 3.6n 0 5p
  let vh = v(vdd)[0]/2
  let edge_rise = vecmin(time + (((time gt 1.4n) * (v(clk) gt vh)) eq 0))
  let edge_fall = vecmin(time + (((time gt 2.65n) * (v(clk) gt vh)) eq 0))
  let q_rise = vecmin(time + (((time gt edge_rise) * (v(q) gt vh)) eq 0))
  let q_fall = vecmin(time + (((time gt edge_fall) * (v(q) lt vh)) eq 0))
  let held_low = vecmax((time gt 1.4n) * (time lt edge_rise) * v(q)) lt vh
  let held_high = vecmin(v(q) + (((time gt 2.65n) * (time lt edge_fall)) eq 0) * 10) gt vh
  let resolved = held_low * held_high * ((q_rise - edge_rise) lt 625p) * ((q_fall - edge_fall) lt 625p)
  let middle = ln($try)
  if resolved
    set sense_high = "$&middle"
  else
    if tries = 0
      set sense_failed = 1
    end
    set sense_low = "$&middle"
  end
  destroy all
  let tries = tries + 1
end
let sensitivity_mv = 1e3*exp($sense_high)
if $sense_failed = 1
  let sensitivity_mv = 999
end
echo sensitivity_mv = $&sensitivity_mv

* SAMPLING INSTANT
* A 200 mV step about the offset with a 100 ps ramp, about a received edge,
* is moved across the clock edge at 1.57 ns (rising data) and the one at
* 2.82 ns (falling data, after a high decision). The flip of the decision
* gives the instant the slicer samples, taken from the clock's mid crossing
* to the input's crossing of the threshold at the slicer's own pin.
* A 10 ps cap moved each instant by at most 0.94 ps (one cell of the search)
* against 4 ps. The rising search reads q at 2.5 ns, so its runs stop at 2.52 ns.
destroy all
let pattern[0] = -0.1
let pattern[1] = 0.1
let pattern[3] = 100p
let pattern[4] = 100p
let pattern[6] = 10n
set apertures = ( )
set aperture_failed = 0
foreach falling 0 1
  if $falling = 0
    set early = 1.2n
    set late = 1.7n
  else
    set early = 1.4n
    set late = 1.9n
  end
  let tries = 0
  set early_gap = 0
  set late_gap = 0
  while tries < 11
    if tries = 0
      set at = $early
    else
      if tries = 1
        set at = $late
      else
        let middle = ($early + $late)/2
        set at = "$&middle"
      end
    end
    if $falling = 0
      let pattern[2] = $at
      let pattern[5] = 1.15n
      alter @vpat[pulse] = [ $&pattern ]
      tran 2p 2.52n 0 10p
    else
      let pattern[2] = 1.0n
      let pattern[5] = $at
      alter @vpat[pulse] = [ $&pattern ]
      tran 2p 3.58n 0 10p
    end
    let vh = v(vdd)[0]/2
    let vth = v(ref_src)[0] + $offset
    let positions = vector(length(time))
    if $falling = 0
      let after = (time gt 1.4n) * (v(clk) gt vh)
      let reached = (time gt 0.9n) * (v(inp) gt vth)
      let taken = v(q)[vecmin(positions + (time lt 2.5n)*1e9)] gt vh
    else
      let after = (time gt 2.65n) * (v(clk) gt vh)
      let reached = (time gt 2.0n) * (v(inp) lt vth)
      let qold = v(q)[vecmin(positions + (time lt 2.5n)*1e9)]
      let qnew = v(q)[vecmin(positions + (time lt 3.55n)*1e9)]
      let taken = (qnew lt vh) * (qold gt vh)
    end
    let kclk = vecmin(positions + (after eq 0)*1e9)
    let kin = vecmin(positions + (reached eq 0)*1e9)
    if (kclk ge length(time)) or (kin ge length(time))
      set aperture_failed = 1
      let kclk = 1
      let kin = 1
    end
    let tclk = time[kclk-1] + (vh - v(clk)[kclk-1])*(time[kclk] - time[kclk-1])/(v(clk)[kclk] - v(clk)[kclk-1])
    let tin = time[kin-1] + (vth - v(inp)[kin-1])*(time[kin] - time[kin-1])/(v(inp)[kin] - v(inp)[kin-1])
    let gap = tin - tclk
    set gap = "$&gap"
    if tries = 0
      if taken = 0
        set aperture_failed = 1
      end
      set early_gap = $gap
    else
      if tries = 1
        if taken
          set aperture_failed = 1
        end
        set late_gap = $gap
      else
        if taken
          set early = $at
          set early_gap = $gap
        else
          set late = $at
          set late_gap = $gap
        end
      end
    end
    destroy all
    let tries = tries + 1
  end
  let instant = 1e12*($early_gap + $late_gap)/2
  set apertures = ( $apertures "$&instant" )
end
let aperture_rise_ps = $apertures[1]
let aperture_fall_ps = $apertures[2]
let aperture_ps = (aperture_rise_ps + aperture_fall_ps)/2
* An end of the search that decides the wrong way leaves the instant unknown.
if $aperture_failed = 1
  let aperture_ps = 999
end
print aperture_rise_ps
print aperture_fall_ps
print aperture_ps
.endc

.end
