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
the CI run of commit RUN_COMMIT (`.ci/run`, which runs `signoff run
signoff/ulldq.toml`), unless the run column says otherwise. The lane uses
the codes in `benches/lane_codes.json` (de-emphasis -2 dB, references 33 and
32, delay code 54, range 0), found by a sweep at tt (`doc/lane_codes.rst`).

RESULTS_TABLE

The lane compares LANE_BITS bits at each corner. A short transistor run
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
`signoff/`, and prints `signoff/pending`. It takes about 45 minutes on 8
cores, most of it the lane at the slow corner.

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
