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
Every figure below is from one `.ci/run` in a fresh clone of aa041af with an
empty HOME ("CI of aa041af"), unless the run column names another. CI of
310d528, before a review that changed no figure, gave the same values file. The lane
bench there measured its block figures, trained the logic on the model and
ran the transistor lane on the codes of the model's middle slice, at each
corner. The model drives the route through the driver's and ODT's measured
ends at the corner.

| Row | Figure | Limit | Value | Source | Run | Status |
|---|---|---|---|---|---|---|
| deemph_0db to deemph_6db | `driver.deemph_*_db` | within 0.7 dB | 0.00, -1.95, -4.06, -6.02 dB at tt; 0.00, -2.09, -4.32, -6.33 at ss; 0.00, -1.78, -3.73, -5.61 at ff | schematic, driver with held pull-up | CI of aa041af | met on the schematic; the rows ask for the extracted driver |
| prbs_typical, prbs_bits_typical | `lane.bit_errors`, `lane.bits_compared` | 0, at least 127 | 0 errors in 264 bits at tt | schematic | CI of aa041af (codes: de 1, references 31 and 29, delay 32, range 0, duty 0) | met |
| prbs_every_corner, prbs_bits_every_corner | same | 0, at least 127 | 0 in 264 at tt, 0 in 256 at ss, 0 in 264 at ff | schematic | CI of aa041af (ss: references 28 and 30, delay 56, duty 0; ff: references 29 and 30, delay 68, duty -2; de 1 at both) | met |
| eye_height | `lane.eye_height_mv` | at least 100 mV | 163.3 mV at tt, 130.7 mV at ss, 141.4 mV at ff | schematic | CI of aa041af | met on the schematic; the row asks for the extracted driver |
| eye_width | `lane.eye_width_ui` | at least 0.40 UI | 0.429 UI at tt, 0.421 UI at ss, 0.518 UI at ff | schematic | CI of aa041af | met on the schematic |
| model_agreement | `lane.model_error_pct` | at most 20% | 1.1% at tt, 32.0% at ss, 3.7% at ff | model against schematic | CI of aa041af | unmet at ss; 18.3% at ss at the other trained delay position (CI of c02098e) |
| slicer_phase (project) | `lane.phase_error_ui` | at most 0.05 UI | 0.058 and 0.040 UI (even, odd) at tt, 0.096 and 0.028 UI at ss, 0.025 and 0.010 UI at ff | schematic | CI of aa041af | unmet at tt and ss |
| pad_device_range (project) | `lane.stress_margin_v` | at least 0 V | 0.054 V at tt, 0.059 V at ss, 0.028 V at ff (the pull-up switch's gate to source at ff) | schematic | CI of aa041af | met |
| margin_full | `model.margin_ui` | at least 0.25 UI | 0.396, 0.397 and 0.357 UI at tt, ss and ff | model | CI of aa041af | met |
| margin_budget_tt (project) | `model.margin_ui` | at least 0.32 UI at tt | 0.396 UI | model | CI of aa041af | met |
| margin_half | `model.margin_half_ui` | at least 0.35 UI | 0.668, 0.652 and 0.652 UI | model | CI of aa041af | met on the model, for a TX that halves its rate; the slice has no TX rate select yet, so a 0.8 Gb/s bring-up on it fails (`half_speed`) |
| margin_13db (stretch) | `model.margin_13db_ui` | at least 0.1 UI | 0.150 UI at tt, 0.201 UI at ss, 0.041 UI at ff | model | CI of aa041af | unmet at ff, gates nothing |
| wake_words, wake_codes | `model.wake_*` | at most 64, 0 | 11, 12 and 11 words, no code changed | model | CI of aa041af | met |
| trim_offset (project) | `model.trim_offset_mv` | at most 12 mV | 7.65, 6.29 and 8.19 mV at tt, ss and ff | model, on the slicer bench's 16 seeds at the corner | CI of aa041af | met |
| bit_order (project) | `bit_order.misplaced_bits` | 0 | 0 of 48 at tt; 0 at ss and ff outside CI | schematic, the whole slice | CI of aa041af; ss and ff on the files of dbed0de | met |
| switched_ends (project) | `channel.switched_end_error_mv` | at most 5 mV | 0.84, 2.02, 2.07 and 2.56 mV at de-emphasis codes 0 to 3 | model against ngspice | CI of aa041af | met |
| route_pulse | `channel.pulse_error_pct` | at most 5% | 0.029% | model against ngspice | CI of aa041af | met |
| route_rc_step | `channel.rc_step_error_pct` | at most 2% | 0.0007% | model | CI of aa041af | met |
| route_loss, stretch_route_loss, route_fext, pad_cap | `channel.*` | | 10.00 dB, 13.00 dB, 4.01%, 200 fF | route model in ngspice | CI of aa041af | met |
| logic_cases, logic_bench | `logic.cases`, `logic.failures` | at least 8, 0 | 25 cases, 0 failures (`lossy_route` times out in the reference step on every slice at the scanned skin scale 2.30) | model and logic | CI of aa041af | met |
| reset_known | `reset.unknown_outputs` | 0 | 0 over 411 word clocks | logic, Icarus | CI of aa041af | met |
| slicer_offset | `slicer.offset_mv` | at most 12 mV | 5.07, 4.53 and 4.69 mV, worst of 16 seeds at tt, ss and ff | schematic | CI of aa041af | met |
| ladder rows | `ladder.*` | | step 10.21, 9.69 and 10.72 mV, no reversal, 0.5971 and 0.9546 VDDQ at worst | schematic | CI of aa041af | met |
| clock rows (project) | `clock_path.*` | 0, 0, at least 0.30 UI, at most 0.02 UI | no lost pulse or slip; duty range 0.399, 0.454 and 0.371 UI, step 0.0149, 0.0151 and 0.0151 UI | schematic | CI of aa041af | met |
| energy (stretch) | `lane.energy_pj_per_bit` | at most 10 pJ/bit | 16.81, 14.23 and 20.36 pJ/bit, the forwarded clock apart (38.0, 32.2 and 45.7 pJ/bit) | schematic | CI of aa041af | unmet, gates nothing |
| pad voltage | `lane.pad_max_v`, `lane.pad_min_v` | | 2.028 and 0.612 V at tt, 1.901 and 0.641 V at ss, 2.159 and 0.574 V at ff | schematic | CI of aa041af | judged by pad_device_range |

The model's training puts each slice's delay code at one of two eye
positions one UI apart, and the lane runs the middle slice's, taken from
the same bring-up as the model bench, whose other slices carry the slicer
bench's mismatch seeds. The position moves with small changes anywhere in
the link. At ss the lane's own bring-up with randomly drawn offsets on the
other slices took delay 101, where both slicers sat 0.139 and 0.118 UI
early and the eye read 65.9 mV (lane at ss on dbed0de), against 130.7 mV at
delay 56 in this CI. `signoff/pending` lists this under `model_positions`.

The driver fault (`tests/faults/circuit_deemph_arm.patch`) and the logic
fault (`tests/faults/logic_wake_reseed.patch`) were both caught in that CI.
The driver fault takes `margin_ui` at tt from 0.396 to 0.303 UI, under the
timing budget's 0.32 UI held at tt.

`make plots` redraws every committed plot from its run:

| Plot | Drawn by | From |
|---|---|---|
| `doc/img/eye_ss.png` | `benches/plot_eye.py` | the ss lane run on df70ed9 (`signoff sim signoff/ulldq.toml lane --corner ss_110C_1v71 --samples 0`, 248 bits, sampling instants at the clock edges plus its 35.7 ps aperture); `make plots EYE_RUN=FOLDER` takes the folder of such a run, holding `lane.dat` and `model/figures.json`, and fails without one |
| `doc/img/training_trace.png` | `make training-trace` (`benches/plot_training.py`) | one bring-up on `model/figures_tt.json` as written at 5946592 |
| `doc/img/channel_loss.png` | `channel/plot_loss.py` | the route generator, checked first against the committed route netlists (`make route-check`); drawn at 2ff3556 |

The lane compares 256 to 264 bits at each corner. A short transistor run
proves no low error rate, and ngspice's devices make no noise in a transient.
Rates at 1e-12 are the model's estimates, with 4 ps rms of random jitter on
data and clock and 2 mV rms of noise at the slicer. Only a `signoff run`
whose last line is `SIGNOFF PASS` is signed off; this landing ends in
`SIGNOFF OPEN`, with every unmet row and every part not built yet listed in
`signoff/pending`.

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
CPU as `cpu_s`. In a fresh clone of aa041af with an empty HOME it took 18.7
minutes on 8 cores and 88.7 CPU minutes (87.5 user and 1.2 system, children
included), against the plan's 140, and ended in `SIGNOFF OPEN` with exit 0,
37 of 45 specification items and both faults passed. The lane bench took
857 to 915 CPU s a corner (2.52 to 2.60 CPU s a compared bit after its block
figures and training), the model bench 287 to 302 s (its block figures 191
to 206 s), clock_path 245 to 283 s of analysis, the bit-order deck 96 s at
tt, the logic bench 97 s and the channel bench 30 to 33 s. CI of 310d528 took
22.0 minutes and 103.5 CPU minutes (102.1 user and 1.4 system), with the
lane at 2.75 to 2.94 CPU s a bit. Less work took 172 to 181 CPU minutes in
CI of bd6243b and 9c2a1da, the lane's transient about twice as long, so the
CPU of the same decks moves widely between runs on this machine. Both runs
on this code meet the plan's CPU budget and each bench's share of it.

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
| `doc/` | design notes, design review, blocks, logic, model, route, crossed corners and plots |
| `mk/` | make fragments of the logic, model, route, clock, crossed-corner and plot targets |
| `tests/` | unit tests, the faults, and the stand-ins and model test figures in `tests/cases/` |
