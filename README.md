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
 800 MHz -+-[word_clock /8]-------------------------------------------> word clock (logic)
          |
          +-[clk_gate]-+-[serialiser 8:1]--dout,dprev--[tx_driver]== dq ~~route_dq~~ ==+--[odt]--VDDQ
                       |   park                         neighbours n1, n2 (FEXT 4%)   |
                       |    |                                                          +--[strongarm e]--[sr_latch]--+
                       +-[fwd_clock]--ck,ckb--[tx_driver]x2== ckp,ckn ~~route x2~~ ==[clk_rx]                        +--[deserialiser 1:8]--> q[7:0]
                                        [duty_adjust]--[div2 at 0.8 Gb/s]--[delay_line]--[phase_split]--cke,cko--[strongarm o]--[sr_latch]--+
                                                 [ref_ladder]--[ref_select] x2 --> vref_e, vref_o
```

While the gate is shut the forwarded-clock replica parks both clock legs
high, on timing taken from the gate's own enable latch, so the receiver
holds its state and the RX dividers count exactly the edges that were sent.
A trained duty correction after the clock receiver lines the two slicers up
on one delay code. SystemVerilog logic on the always-on word clock trains
the references, delay, duty and word rotation, and a C++ link model of 16
slices around the Verilated logic estimates margins at 1e-12. The lane
bench measures the block figures at its corner, trains the logic on the
model, and runs the whole transistor lane on the codes it found.

## Results

Every circuit figure is from the schematic (no block is drawn yet). The
source column says whether a figure comes from the model or the schematic,
and the run column names the run that made it. "CI of" names a `.ci/run` in a
fresh clone of that commit.

| Row | Figure | Limit | Value | Source | Run | Status |
|---|---|---|---|---|---|---|
| deemph_0db to deemph_6db | `driver.deemph_*_db` | within 0.7 dB | 0.00, -1.91, -3.98, -5.95 dB at tt; -2.08, -4.29, -6.37 at ss; -1.73, -3.65, -5.51 at ff | schematic, cascoded driver | `signoff sim signoff/ulldq.toml driver` at each corner | met on the schematic; the rows ask for the extracted driver |
| prbs_typical, prbs_bits_typical | `lane.bit_errors`, `lane.bits_compared` | 0, at least 127 | 2 errors in 192 bits at tt; eye 170.5 mV at 0.027 UI from centre on the even slicer, -37.7 mV at 0.361 UI on the odd one | schematic | lane at tt on the codes trained from its own tt decks (de 1, references 29 and 30, delay 75, range 0, duty -8) | bits met, errors unmet |
| prbs_every_corner and the eye rows | `lane.*` | | no ss lane: its block figures stop in the clock-units deck at full rate, range 1 | schematic | CI of 5be69bc (lane bench at ss) | unmet at ss |
| slicer_phase (project) | `lane.phase_error_ui` | at most 0.05 UI | 0.027 UI even, 0.361 UI odd at tt | schematic | same lane run | unmet |
| margin_full | `model.margin_ui` | at least 0.25 UI | 0.254 UI at tt, 0.273 UI at ff, no ss figures | model | tt: `ulldq_model run` on the lane bench's tt decks; ff: `signoff sim signoff/ulldq.toml model --corner ff_n20C_1v89` | unmet at ss |
| margin_half | `model.margin_half_ui` | at least 0.35 UI | 0.663 UI at ff, no ss figures | model | ff model bench as above | unmet at ss; no 0.8 Gb/s lane on transistors yet |
| margin_13db (stretch) | `model.margin_13db_ui` | at least 0.1 UI | 0.125 UI at ff | model | ff model bench | gates nothing |
| wake_words, wake_codes | `model.wake_*` | at most 64, 0 | 11 words and 0 codes at tt (the logic bench's `idle_wake` case) and at ff | model | tt: `ulldq_model case` on the tt figures; ff: the ff model bench | unmet at ss (no figures) |
| route_pulse | `channel.pulse_error_pct` | at most 5% | 0.0046% (victim), 0.029% (crosstalk) | model against ngspice | `signoff sim signoff/ulldq.toml channel` | met |
| route_rc_step | `channel.rc_step_error_pct` | at most 2% | 0.0007% | model | same | met |
| route_loss, stretch_route_loss, route_fext, pad_cap | `channel.*` | | 10.00 dB, 13.00 dB, 4.01%, 200 fF | route model in ngspice | same | met |
| logic_cases | `logic.cases` | at least 8 | 19 | model and logic | `ulldq_model case --name all` on the tt figures | met |
| logic_bench | `logic.failures` | 0 | 12 of 19 fail (odd slicer 0.05 to 0.08 UI late, lossy route times out in coarse centring) | model and logic | same | unmet |
| reset_known | `reset.unknown_outputs` | 0 | 0 over 411 word clocks | logic, Icarus | `signoff sim signoff/ulldq.toml reset` | met |
| slicer_offset | `slicer.offset_mv` | at most 12 mV | 5.07 mV (tt, seed 9 of 16) | schematic | CI of 011c11a | met |
| ladder rows | `ladder.*` | | step 10.72 mV, no reversal, 0.5975 and 0.9546 VDDQ | schematic | CI of 011c11a | met |
| clock_lost_pulses, clock_divider_slip (project) | `clock_path.*` | 0, 0 | 0 and 0 at tt and ff, 14 and 5 at ss | schematic | `signoff sim benches/blocks.toml clock_path` at each corner | unmet at ss; the bench runs outside CI for its cost |
| clock_duty_range, clock_duty_step (project) | `clock_path.duty_*` | at least 0.30 UI, at most 0.02 UI | 0.401 and 0.018 UI at tt, 0.371 and 0.017 UI at ff | schematic | same | not measured at ss |
| energy (stretch) | `lane.energy_pj_per_bit` | at most 10 pJ/bit | 16.69 pJ/bit at tt, forwarded clock apart (35.46 pJ/bit) | schematic | same lane run | unmet, gates nothing |
| pad voltage (RV7) | `lane.pad_max_v`, `lane.pad_min_v` | | 2.211 V and 0.597 V at tt | schematic | same lane run | the pull-up PMOS devices stay over the kit's limits |

The lane compares about 190 bits at tt. A short transistor run proves no
low error rate, and ngspice's devices make no noise in a transient. Rates
at 1e-12 are the model's estimates, with 4 ps rms of random jitter on data
and clock and 2 mV rms of noise at the slicer. Only a `signoff run` whose
last line is `SIGNOFF PASS` is signed off; this landing ends in `SIGNOFF
OPEN`, with every unmet row and every part not built yet listed in
`signoff/pending`.

## Set-up

The project needs ngspice 45, Python 3 with numpy, g++, Verilator 5,
Icarus Verilog, the SKY130 PDK at `$PDK_ROOT/sky130A`, and `signoff`, the
sign-off tool that simulates every bench at each corner and judges each
figure against the specification's rows. Only a last line of `SIGNOFF
PASS` from it is signed off.

```
make all      # route netlists checked against their generator, the model and the route tool
make test     # unit tests of the measurement code, route, model and benches, and the logic lint
make lane     # figures, training on the model and the whole transistor lane at tt_025C_1v80
```

`.ci/run` installs what it needs, runs `make all` and `make test`, runs
`signoff run` on each configuration in `signoff/`, and prints
`signoff/pending` and its own CPU time. On 8 cores it takes about an hour
and far more than the plan's 180 CPU minutes, most of it the block figures
that the model and lane benches each measure at every corner (the
clock-units decks alone take about 27 CPU minutes a corner). This is open as
`ci_cpu` in `signoff/pending`.

Other targets: `make figures` (the tt block figures that the logic bench
reads, `model/figures_tt.json`), `make logic-tests` (the logic's own slice
bench, 32 cases, about 13 minutes), `make reset`, `make lint`,
`make check-wake-slip`, `make lane-standin`, `make route`, `make
clock-compose`, `make stress` (driver terminal voltages) and `make crossed`
(every block bench at the crossed corners, outside CI, about three hours).
`make bench-NAME` runs one bench of `benches/blocks.toml`, among them the
clock_path bench, which takes about an hour a corner.

## Layout

| Folder | Contents |
|---|---|
| `analog/` | leaf cells, one subcircuit a file |
| `levels/` | serialiser, deserialiser, forwarded-clock replica, word clock and the slice |
| `rtl/` | the logic: registers, PRBS, training, sequencer and top |
| `model/` | the C++ link model and route, and the committed tt block figures |
| `channel/` | the route generator, its netlists and its element list |
| `benches/` | ngspice decks and the command benches (lane, model, logic, reset, channel, block figures, clock path) |
| `lanemeas/` | eye, bit comparison and energy measurement of the lane bench |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design notes, design review, blocks, logic, model, route, crossed corners and plots |
| `mk/` | make fragments of the logic, model, route, clock and crossed-corner targets |
| `tests/` | unit tests, the faults, and the stand-ins and model test figures in `tests/cases/` |
