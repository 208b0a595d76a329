# ulldq

ulldq is the DQ bit slice of a GDDR-style memory-controller PHY on SKY130 at
1.8 V. It carries one single-ended data bit at 1.6 Gb/s NRZ with a forwarded
800 MHz clock and half-rate clocking. A pseudo-open-drain driver with
transition-triggered de-emphasis sends the bit over a 40 ohm route that loses
10 dB at 800 MHz into on-die termination to VDDQ, where two StrongARM slicers,
one per clock phase, compare it with their own taps of a reference ladder.
Sixteen slices make a 16-bit channel.

The driver's strong legs are armed by the previous bit and switched by the
current one, so they conduct only on a transition and no logic sits in the
data path. Weak legs hold repeated zeros at the de-emphasised level.

```
 800 MHz -+-[word_clock /8]----------------------------------> word clock (logic)
          |
          +-[clk_gate]-+-[serialiser 8:1]--dout,dprev--[tx_driver]== dq ~~route_dq~~ ==+--[odt]--VDDQ
                       |                                  neighbours n1, n2 (FEXT 4%) |
                       |                                                                +--[strongarm e]--[sr_latch]--+
                       +-[fwd_clock]--ck,ckb--[tx_driver]x2== ckp,ckn ~~route x2~~ ==[clk_rx]                          +--[deserialiser 1:8]--> q[7:0]
                                                                  [delay_line]--[phase_split]--cke,cko--[strongarm o]--[sr_latch]--+
                                                 [ref_ladder]--[ref_select] x2 --> vref_e, vref_o
```

## Results

Every figure below is from the schematic (no block is drawn yet) and from
the CI run of commit 011c11a (`.ci/run`, which runs `signoff run
signoff/ulldq.toml`), unless the run column says otherwise. The lane uses
the codes in `benches/lane_codes.json` (de-emphasis -2 dB, references 33 and
32, delay code 54, range 0), found by a sweep at tt (see the Lane codes note in `doc/`).

| Row | Figure | Limit | Value | Corner | Source | Status |
|---|---|---|---|---|---|---|
| deemph_0db | `driver.deemph_0_db` | -0.7 to 0.7 dB | 0.00 dB | all three | schematic | met on the schematic; the row asks for the extracted driver |
| deemph_2db | `driver.deemph_2_db` | -2.7 to -1.3 dB | -2.09 (ss) to -1.75 (ff) dB | all three | schematic | met on the schematic |
| deemph_4db | `driver.deemph_4_db` | -4.7 to -3.3 dB | -4.33 (ss) to -3.69 (ff) dB | all three | schematic | met on the schematic |
| deemph_6db | `driver.deemph_6_db` | -6.7 to -5.3 dB | -6.44 (ss) to -5.57 (ff) dB | all three | schematic | met on the schematic |
| prbs_typical | `lane.bit_errors` | 0 | 0 in 160 bits | tt | schematic | met |
| prbs_bits_typical | `lane.bits_compared` | at least 127 | 160 | tt | schematic | met |
| prbs_every_corner | `lane.bit_errors` | 0 | 0 (tt, ff), 2 in 9 bits (ss) | all three | schematic | unmet at ss |
| prbs_bits_every_corner | `lane.bits_compared` | at least 127 | 160 (tt), 168 (ff), 9 (ss) | all three | schematic | unmet at ss |
| eye_height | `lane.eye_height_mv` | at least 100 mV | 73.1 (tt), 67.4 (ff), none (ss) | all three | schematic | unmet |
| eye_width | `lane.eye_width_ui` | at least 0.40 UI | 0.482 (tt), 0.617 (ff), none (ss) | all three | schematic | unmet at ss |
| model_agreement | `lane.model_error_pct` | at most 20% | none | | model | not built |
| energy (stretch) | `lane.energy_pj_per_bit` | at most 10 pJ/bit | 15.1 (tt), 18.2 (ff), 12.2 (ss, RX clock broken); forwarded clock apart: 32.2 (tt), 39.2 (ff) | all three | schematic | unmet, gates nothing |
| slicer_offset | `slicer.offset_mv` | at most 12 mV | 5.07 mV (tt, seed 9 of 16) | all three, 16 seeds | schematic | met |
| ladder_step | `ladder.max_step_mv` | at most 11 mV | 10.72 mV (ff) | all three | schematic | met |
| ladder_monotonic | `ladder.reversals` | 0 | 0 | all three | schematic | met |
| ladder_bottom | `ladder.bottom_vddq` | at most 0.6 | 0.5975 (ss) | all three | schematic | met |
| ladder_top | `ladder.top_vddq` | at least 0.95 | 0.9546 (ff) | all three | schematic | met |
| margin_full, margin_half, wake_words, wake_codes, margin_13db | `model.*` | | none | | model | not built |
| route_loss | `channel.loss_800_db` | 9.8 to 10.2 dB | 10.00 dB | all three | route model in ngspice | met |
| stretch_route_loss | `channel.loss_13db_route_db` | 12.8 to 13.2 dB | 13.00 dB | all three | route model in ngspice | met |
| route_fext | `channel.fext_pct` | 3.8 to 4.2% | 4.01% | all three | route model in ngspice | met |
| pad_cap | `channel.pad_cap_ff` | 190 to 210 fF | 200 fF | all three | route model in ngspice | met |
| route_pulse, route_rc_step | `channel.*` | | none | | model | not built (C++ route) |
| logic_bench, logic_cases, reset_known | `logic.*`, `reset.*` | | none | | logic | not built |
| flow_* | `flow.*` | | none | | flow | not built |

At ss the RX clock path drops pulses, so the lane compares only 9 bits there
(Design notes, whole lane on transistors). The two slicers sit 0.19 UI apart at tt because
the route multiplies the forwarded clock's duty error, which is what holds
the eye height under 100 mV. Both are open items.

![Eye at the slicer input, tt](doc/img/eye_tt.png)

The lane compares 160 bits at tt and 168 at ff. A short transistor run
proves no low error rate, and ngspice's devices make no noise in a
transient. Error rates at 1e-12 will be the model's estimate, and the model
is not built yet. Only a `signoff run` whose last line is `SIGNOFF PASS` is
signed off; this landing ends in `SIGNOFF OPEN`, with every unmet row and
every part not built yet listed in `signoff/pending`.

## Set-up

The project needs ngspice 45, Python 3 with numpy, the SKY130 PDK at
`$PDK_ROOT/sky130A`, and `signoff`, the sign-off tool that simulates every
bench at each corner and judges each figure against the specification's
rows. Two commands run the design:

```
make test     # the measurement code's tests, a few seconds
make lane     # the whole transistor lane at tt_025C_1v80 through signoff sim, about 40 minutes
```

`.ci/run` installs what it needs, checks the route netlists against their
generator, runs `make test`, runs `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`. It took 36 minutes on 8
cores, most of it the transistor lane.

Other targets: `make lane CORNER=ss_110C_1v71`, `make lane-standin` (the
lane on behavioural stand-ins, for the bench itself), `make route` (rewrites
the route netlists) and `make sweep` (the code sweep at tt, four lanes at
once).

## Layout

| Folder | Contents |
|---|---|
| `analog/` | leaf cells, one subcircuit a file |
| `levels/` | serialiser, deserialiser, forwarded-clock replica, word clock and the slice |
| `channel/` | the route generator and its netlists (10 dB and 13 dB) |
| `benches/` | ngspice decks, the command benches (`lane.py`, `channel.sh`), the code sweep and the eye plot |
| `lanemeas/` | eye, bit comparison and energy measurement of the lane bench |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design notes, the design review table, the route, the lane codes and plots |
| `tests/` | tests of the measurement code, and the behavioural stand-ins in `tests/cases/` |
