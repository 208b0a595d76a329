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
fresh clone of that commit. The lane bench runs below are `signoff sim
signoff/ulldq.toml lane --corner CORNER --samples 0` on a77d516, the model
rows come from `ulldq_model run` on the figures file of each of those runs
(the model bench measures the same decks at the same corner), and the
clock_path runs are the same command for clock_path on c510bce.

| Row | Figure | Limit | Value | Source | Run | Status |
|---|---|---|---|---|---|---|
| deemph_0db to deemph_6db | `driver.deemph_*_db` | within 0.7 dB | 0.00, -1.91, -3.98, -5.95 dB at tt; -2.08, -4.29, -6.37 at ss; -1.73, -3.65, -5.51 at ff | schematic, cascoded driver | `signoff sim signoff/ulldq.toml driver` at each corner on 5db64d5 | met on the schematic; the rows ask for the extracted driver |
| prbs_typical, prbs_bits_typical | `lane.bit_errors`, `lane.bits_compared` | 0, at least 127 | 0 errors in 208 bits at tt | schematic | lane bench at tt, codes trained on the model in the same run (de 1, references 30 and 29, delay 32, range 0, duty 0) | met |
| prbs_every_corner, prbs_bits_every_corner | same | 0, at least 127 | 0 in 208 bits at tt, 0 in 200 at ss, 0 in 208 at ff | schematic | lane bench at each corner on its own trained codes (ss: references 34 and 32, delay 100; ff: references 25 and 26, delay 66; de 1 and duty 0 at both) | met |
| eye_height | `lane.eye_height_mv` | at least 100 mV | 130.6 mV at tt, 190.5 mV at ss, 144.6 mV at ff | schematic | same lane runs | met on the schematic; the row asks for the extracted driver |
| eye_width | `lane.eye_width_ui` | at least 0.40 UI | 0.445 UI at tt, 0.552 UI at ss, 0 at ff | schematic | same | unmet at ff (references 71 to 75 mV under the eyes' middles) |
| model_agreement | `lane.model_error_pct` | at most 20% | 7.0% at tt, 14.2% at ss, 14.4% at ff | model against schematic | same | met |
| slicer_phase (project) | `lane.phase_error_ui` | at most 0.05 UI | 0.102 UI at tt, 0.115 UI at ss, 0.230 UI at ff (odd slicer; the even slicer's eye has no width at its reference, so it has no phase figure) | schematic | same | unmet |
| margin_full | `model.margin_ui` | at least 0.25 UI | 0.389, 0.342 and 0.427 UI at tt, ss and ff | model | `ulldq_model run` on the figures of each lane bench run above | met |
| margin_half | `model.margin_half_ui` | at least 0.35 UI | 0.622 UI at tt and 0.670 UI at ff; at ss two of 16 slices time out in fine centring at 0.8 Gb/s, so no figure | model | same | unmet at ss; no 0.8 Gb/s lane on transistors yet |
| margin_13db (stretch) | `model.margin_13db_ui` | at least 0.1 UI | 0.137 UI at tt, 0.235 UI at ff; at ss the 13 dB training does not finish on every slice | model | same | not measured at ss, gates nothing |
| wake_words, wake_codes | `model.wake_*` | at most 64, 0 | 11, 12 and 11 words, no code changed | model | same | met |
| route_pulse | `channel.pulse_error_pct` | at most 5% | 0.0046% (victim), 0.029% (crosstalk) | model against ngspice | `signoff sim signoff/ulldq.toml channel`, commit not recorded (first written down in f68cc94) | met |
| route_rc_step | `channel.rc_step_error_pct` | at most 2% | 0.0007% | model | same | met |
| route_loss, stretch_route_loss, route_fext, pad_cap | `channel.*` | | 10.00 dB, 13.00 dB, 4.01%, 200 fF | route model in ngspice | same | met |
| logic_cases | `logic.cases` | at least 8 | 22 | model and logic | `signoff sim signoff/ulldq.toml logic` on 389762b | met |
| logic_bench | `logic.failures` | 0 | 0 of 22 (`lossy_route` times out in the reference step on every slice) | model and logic | `signoff sim signoff/ulldq.toml logic` on 389762b | met |
| reset_known | `reset.unknown_outputs` | 0 | 0 over 411 word clocks | logic, Icarus | `signoff sim signoff/ulldq.toml reset`, commit not recorded (first written down in 0a8beb9) | met |
| slicer_offset | `slicer.offset_mv` | at most 12 mV | 5.07 mV (tt, seed 9 of 16) | schematic | CI of 011c11a | met |
| ladder rows | `ladder.*` | | step 10.72 mV, no reversal, 0.5975 and 0.9546 VDDQ | schematic | CI of 011c11a | met |
| clock_lost_pulses, clock_divider_slip (project) | `clock_path.*` | 0, 0 | 0 and 0 at tt and ss | schematic | `signoff sim signoff/ulldq.toml clock_path` at each corner | met at tt and ss; ff below |
| clock_duty_range, clock_duty_step (project) | `clock_path.duty_*` | at least 0.30 UI, at most 0.02 UI | 0.400 and 0.0133 UI at tt, 0.454 and 0.0156 UI at ss | schematic | same | met at tt and ss; ff below |
| energy (stretch) | `lane.energy_pj_per_bit` | at most 10 pJ/bit | 16.72 pJ/bit at tt, forwarded clock apart (34.82 pJ/bit) | schematic | tt lane run above | unmet, gates nothing |
| pad voltage (RV7) | `lane.pad_max_v`, `lane.pad_min_v` | | 2.212 and 0.597 V at tt, 2.056 and 0.628 V at ss, 2.358 and 0.556 V at ff | schematic | lane runs above | the pull-up PMOS devices stay over the kit's limits |

`make plots` redraws every committed plot from its run:

| Plot | Drawn by | From |
|---|---|---|
| `doc/img/eye_ss.png` | `benches/plot_eye.py` | the ss lane run on df70ed9 (`signoff sim signoff/ulldq.toml lane --corner ss_110C_1v71 --samples 0`, 248 bits, sampling instants at the clock edges plus its 35.7 ps aperture); `make plots EYE_RUN=FOLDER` takes the folder of such a run, holding `lane.dat` and `model/figures.json`, and fails without one |
| `doc/img/training_trace.png` | `make training-trace` (`benches/plot_training.py`) | one bring-up on `model/figures_tt.json` as written at 5946592 |
| `doc/img/channel_loss.png` | `channel/plot_loss.py` | the route generator, checked first against the committed route netlists (`make route-check`); drawn at 2ff3556 |

The lane compares about 200 bits at each corner. A short transistor run proves no
low error rate, and ngspice's devices make no noise in a transient. Rates
at 1e-12 are the model's estimates, with 4 ps rms of random jitter on data
and clock and 2 mV rms of noise at the slicer. Only a `signoff run` whose
last line is `SIGNOFF PASS` is signed off; this landing ends in `SIGNOFF
OPEN`, with every unmet row and every part not built yet listed in
`signoff/pending`.

## Set-up

The project needs ngspice 45, Python 3 with numpy (and matplotlib for the
plots), g++, Verilator 5, Icarus Verilog, the SKY130 PDK at `$PDK_ROOT/sky130A`, and `signoff`, the
sign-off tool that simulates every bench at each corner and judges each
figure against the specification's rows. Only a last line of `SIGNOFF
PASS` from it is signed off.

```
python3 -m pip install numpy matplotlib   # or apt-get install python3-numpy python3-matplotlib
make all      # route netlists checked against their generator, the model and the route tool
make test     # unit tests of the measurement code, route, model and benches, and the logic lint
make lane     # figures, training on the model and the whole transistor lane at tt_025C_1v80
```

`.ci/run` installs what it needs, runs `make all` and `make test`, runs
`signoff run` on each configuration in `signoff/`, and prints
`signoff/pending` and its own CPU time. On 434bf44 it took 53 minutes on 8
cores and 337 CPU minutes, far more than the plan's 180: the lane and
model benches each measure the block figures at every corner, and
clock_path takes 15 to 17 CPU minutes a corner (its runs on c510bce). This is open as `ci_cpu`
in `signoff/pending`.

Other targets: `make figures` (the tt block figures that the logic bench
reads, `model/figures_tt.json`), `make logic-tests` (the logic's own slice
bench, 44 cases, about 16 minutes with the trial grid of 6bf1b08), `make plots`
(every committed plot, above), `make training-trace`, `make reset`, `make lint`,
`make check-wake-slip`, `make lane-standin`, `make route`, `make
clock-compose`, `make stress` (driver terminal voltages) and `make crossed`
(every block bench at the crossed corners, outside CI; its time of about
three hours was not recorded with a run).
`make bench-NAME` runs one bench of `benches/blocks.toml`.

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
| `mk/` | make fragments of the logic, model, route, clock, crossed-corner and plot targets |
| `tests/` | unit tests, the faults, and the stand-ins and model test figures in `tests/cases/` |
