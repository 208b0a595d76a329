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
source column says whether a figure comes from the model or the schematic.
Every figure below is from one `.ci/run` in a fresh clone of 0f40a0c with an
empty HOME and only the system's directories on PATH ("CI of 0f40a0c"),
unless the run column names another. The lane bench there measured its
block figures, trained the logic on the model and ran the transistor lane
on the codes of the model's middle slice, at each corner. The model drives
the route through the driver's and ODT's measured ends at the corner, and
places its slicer clocks on the phase that a deck of the whole forwarded
pair gives. That CI ended in `SIGNOFF FAIL` only because two rows of
`signoff/pending` had nothing left failing under them (the driver fault was
caught again, and `margin_13db` is a stretch row that signoff prints as a
note); 76b5bdb removes them. CI of 76b5bdb, under the same conditions,
ended in `SIGNOFF OPEN` with exit 0, 42 of 48 specification items and both
faults caught, in 25.8 minutes and 124.4 CPU minutes (122.5 user and 1.9
system), and wrote the same values file.

| Row | Figure | Limit | Value | Source | Run | Status |
|---|---|---|---|---|---|---|
| deemph_0db to deemph_6db | `driver.deemph_*_db` | within 0.7 dB | 0.00, -1.94, -4.05, -6.02 dB at tt; 0.00, -2.09, -4.32, -6.36 at ss; 0.00, -1.78, -3.73, -5.60 at ff | schematic | CI of 0f40a0c | met on the schematic; the rows ask for the extracted driver |
| prbs_typical, prbs_bits_typical | `lane.bit_errors`, `lane.bits_compared` | 0, at least 127 | 0 errors in 256 bits at tt | schematic | CI of 0f40a0c (codes: de 1, references 30 and 31, delay 82, range 0, duty -3) | met |
| prbs_every_corner, prbs_bits_every_corner | same | 0, at least 127 | 0 in 256 at tt, 0 in 256 at ss, 0 in 264 at ff | schematic | CI of 0f40a0c (ss: references 31 and 31, delay 54, duty 0; ff: references 30 and 30, delay 66, duty -3; de 1 at both) | met |
| eye_height | `lane.eye_height_mv` | at least 100 mV | 180.1 mV at tt (odd), 178.3 mV at ss (even), 180.4 mV at ff (odd) | schematic | CI of 0f40a0c | met on the schematic; the row asks for the extracted driver |
| eye_width | `lane.eye_width_ui` | at least 0.40 UI | 0.471 UI at tt, 0.467 UI at ss, 0.459 UI at ff | schematic | CI of 0f40a0c | met on the schematic |
| model_agreement | `lane.model_error_pct` | at most 20% | 1.5% at tt, 5.2% at ss, 4.1% at ff | model against schematic | CI of 0f40a0c | met |
| slicer_phase (project) | `lane.phase_error_ui` | at most 0.05 UI | 0.010 and 0.010 UI (even, odd) at tt, 0.014 and 0.021 UI at ss, 0.004 and 0.004 UI at ff | schematic | CI of 0f40a0c | met |
| pad_device_range (project) | `lane.stress_margin_v` | at least 0 V | 0.056 V at tt, 0.058 V at ss, 0.026 V at ff, over the data driver, the forwarded clock's two drivers and the three ODTs | schematic | CI of 0f40a0c | met |
| launch_skew (project) | `model.launch_skew_ps` | at most 20 ps | 4.7, 8.1 and 5.4 ps at tt, ss and ff | schematic, launch deck | CI of 0f40a0c | met |
| predriver_rise (project) | `driver_legs.rise_added_ps` | at most 15 ps | -0.1, 8.1 and -3.7 ps at tt, ss and ff | schematic, legs bench | CI of 0f40a0c | met |
| one_eye (project) | `model.delay_spread_codes` | at most 8 | 2, 2 and 3 codes at tt, ss and ff | model | CI of 0f40a0c | met |
| margin_full | `model.margin_ui` | at least 0.25 UI | 0.449, 0.454 and 0.393 UI at tt, ss and ff | model | CI of 0f40a0c | met |
| margin_budget_tt (project) | `model.margin_ui` | at least 0.32 UI at tt | 0.449 UI | model | CI of 0f40a0c | met |
| margin_half | `model.margin_half_ui` | at least 0.35 UI | 0.661, 0.622 and 0.651 UI | model | CI of 0f40a0c | met on the model, for a TX that halves its rate; the slice has no TX rate select yet, so a 0.8 Gb/s bring-up on it fails (`half_speed`) |
| margin_13db (stretch) | `model.margin_13db_ui` | at least 0.1 UI | 0.110 UI at tt, 0.102 UI at ss, 0.045 UI at ff | model | CI of 0f40a0c | missed at ff, gates nothing (`margin_13db_ff`) |
| wake_words, wake_codes | `model.wake_*` | at most 64, 0 | 11, 12 and 11 words, no code changed | model | CI of 0f40a0c | met |
| trim_offset (project) | `model.trim_offset_mv` | at most 12 mV | 9.75, 8.93 and 9.52 mV at tt, ss and ff | model, on the slicer bench's 16 seeds at the corner | CI of 0f40a0c | met |
| bit_order (project) | `bit_order.misplaced_bits` | 0 | 0 of 48 at tt; 0 at ss outside CI | schematic, the whole slice | CI of 0f40a0c; ss on 23ff779 | met |
| switched_ends (project) | `channel.switched_end_error_mv` | at most 5 mV | 0.83 to 2.97 mV over de-emphasis codes 0 to 3 | model against ngspice | CI of 0f40a0c | met |
| route_pulse | `channel.pulse_error_pct` | at most 5% | 0.029% | model against ngspice | CI of 0f40a0c | met |
| route_rc_step | `channel.rc_step_error_pct` | at most 2% | 0.0007% | model | CI of 0f40a0c | met |
| route_loss, stretch_route_loss, route_fext, pad_cap | `channel.*` | | 10.00 dB, 13.00 dB, 4.01%, 200 fF | route model in ngspice | CI of 0f40a0c | met |
| logic_cases, logic_bench | `logic.cases`, `logic.failures` | at least 8, 0 | 27 cases, 0 failures | model and logic | CI of 0f40a0c | met |
| reset_known | `reset.unknown_outputs` | 0 | 0 | logic, Icarus | CI of 0f40a0c | met |
| slicer_offset | `slicer.offset_mv` | at most 12 mV | 5.07 mV, worst of 16 seeds at the three corners | schematic | CI of 0f40a0c | met |
| ladder rows | `ladder.*` | | step 10.21, 9.69 and 10.72 mV, no reversal, 0.5971 and 0.9546 VDDQ at worst | schematic | CI of 0f40a0c | met |
| clock rows (project) | `clock_path.*` | 0, 0, at least 0.30 UI, at most 0.02 UI | no lost pulse or slip; duty range 0.399, 0.453 and 0.370 UI, step 0.0139, 0.0152 and 0.0153 UI | schematic | CI of 0f40a0c | met |
| energy (stretch) | `lane.energy_pj_per_bit` | at most 10 pJ/bit | 16.96, 14.24 and 20.36 pJ/bit, the forwarded clock apart (35.5, 29.9 and 42.8 pJ/bit) | schematic | CI of 0f40a0c | unmet, gates nothing |
| pad voltage | `lane.pad_max_v`, `lane.pad_min_v` | | 2.012 and 0.610 V at tt, 1.902 and 0.644 V at ss, 2.136 and 0.575 V at ff | schematic | CI of 0f40a0c | judged by pad_device_range |

The model's forwarded clock now takes its phase from a deck of the real
pair (clock gate, both clock drivers, both routes, the ODTs, clk_rx,
duty_adjust and the rate mux), so the slicers that the model trains sit
within 0.021 UI of the lane's eye centres at every corner. Before, the model
put its slicer clocks 42 to 50 ps early at ss, mostly from clk_rx behind the
received pair (25 ps) and the clock drivers behind the route (11 ps) (lane
at ss on 97d4f8f, compared with the model's instants for the same codes).
Fine centring keeps its run centres in half codes and rounds their mean,
which took the worst centring error of the logic bench from 0.051 to 0.033
UI (model, logic bench on f971508 and on 9afa6ac). The stretch row `margin_13db` misses at ff, where one slicer's
error-free run on the 13 dB route lies about 0.07 UI from its 1e-12 eye
centre (model bench at ff on 9afa6ac).

The logic fault (`tests/faults/logic_wake_reseed.patch`) and the driver
fault (`tests/faults/circuit_deemph_arm.patch`, which takes `margin_ui` at
tt from 0.449 to 0.276 UI under the timing budget's 0.32 UI) were both
caught.

`make plots` redraws every committed plot from its run:

| Plot | Drawn by | From |
|---|---|---|
| `doc/img/eye_ss.png` | `benches/plot_eye.py` | the ss lane run on 0737462 (`signoff sim signoff/ulldq.toml lane --corner ss_110C_1v71 --samples 0`, 256 bits, sampling instants at the clock edges plus its 35.8 ps aperture); `make plots EYE_RUN=FOLDER` takes the folder of such a run, holding `lane.dat` and `model/figures.json`, and fails without one |
| `doc/img/training_trace.png` | `make training-trace` (`benches/plot_training.py`) | one bring-up on `model/figures_tt.json` as committed at 76b5bdb |
| `doc/img/channel_loss.png` | `channel/plot_loss.py` | the route generator, checked first against the committed route netlists (`make route-check`); drawn at 2ff3556 |

The lane compares 256 to 264 bits at each corner. A short transistor run
proves no low error rate, and ngspice's devices make no noise in a transient.
Rates at 1e-12 are the model's estimates, with 4 ps rms of random jitter on
data and clock and 2 mV rms of noise at the slicer. Only a `signoff run`
whose last line is `SIGNOFF PASS` is signed off; this landing ends in
`SIGNOFF OPEN`, with every unmet row and every part not built yet listed in
`signoff/pending`. The datasheet (`doc/datasheet.rst`) collects the
figures by parameter.

## Set-up

The project needs ngspice 45, Python 3 with numpy (and matplotlib for the
plots), g++, Verilator 5, Icarus Verilog, the SKY130 PDK at `$PDK_ROOT/sky130A`, and `signoff`, the
sign-off tool that simulates every bench at each corner and judges each
figure against the specification's rows. Only a last line of `SIGNOFF
PASS` from it is signed off.

```
. mk/python_env.sh   # numpy and matplotlib from the distribution, or a virtual environment under build/
make all      # route netlists checked against their generator, the model and the route tool
make test     # unit tests of the measurement code, route, model and benches, and the logic lint
make lane     # figures, training on the model and the whole transistor lane at tt_025C_1v80
```

`.ci/run` installs what it needs, runs `make all` and `make test`, runs
`signoff run` on each configuration in `signoff/`, and prints
`signoff/pending` and its own CPU time. Each command bench prints its own
CPU as `cpu_s`. In a fresh clone of 0f40a0c with an empty HOME and only
the system's directories on PATH it took 24.4 minutes on 8 cores and 116.2
CPU minutes (114.3 user and 1.9 system, children included), under the
plan's 180: the lane bench 1112 to 1247 CPU s a corner, the model bench 364
to 397 s, the logic bench 197 s and the channel bench 41 to 43 s. CI of
2f63c06 and of fca70c0 had taken 200.6 and 182.0 CPU minutes on nearly the same
decks, with every bench, the unchanged channel bench too, at about twice
its CPU, so the machine's pace moved that much between those runs.

Other targets: `make figures` (the tt block figures that the logic bench
reads, `model/figures_tt.json`), `make logic-tests` (the logic's own slice
bench, 44 cases, about 16 minutes with the trial grid of 6bf1b08), `make plots`
(every committed plot, above), `make training-trace`, `make reset`, `make lint`,
`make check-wake-slip`, `make check-reference-run`, `make lane-standin`, `make route`, `make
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
| `doc/` | datasheet, design notes, design review, blocks, logic, model, route, crossed corners and plots |
| `mk/` | make fragments of the logic, model, route, clock, crossed-corner and plot targets |
| `tests/` | unit tests, the faults, and the stand-ins and model test figures in `tests/cases/` |
