# ulldq

ulldq is the DQ bit slice of a GDDR-style memory-controller PHY on SKY130 at
1.8 V. It carries one single-ended data bit at 1.6 Gb/s NRZ with a forwarded
800 MHz clock and half-rate clocking, through a pseudo-open-drain driver
with transition-triggered de-emphasis, a 40 ohm route of 10 dB at 800 MHz,
on-die termination to VDDQ and two StrongARM slicers with their own taps of
a reference ladder. Sixteen slices make a 16-bit channel.

```
          800 MHz --+--[word_clock /8]--> word clock 100 MHz (logic)
                    |
                    +--[clk_gate]--+--[serialiser 8:1]--d,dprev-->[tx_driver]==dq_tx~~route_dq~~dq_rx==+--[odt]--VDDQ
                                   |                                        neighbours n1, n2 (FEXT 4%)  +--[strongarm e]--[sr_latch]--+
                                   +--[fwd_clock]--ck,ckb-->[tx_driver]x2==ck_tx~~route x2~~ck_rx==[clk_rx]      |                      +--[deserialiser 1:8]--> q[7:0], bclk_rx
                                                                     [delay_line]--[phase_split]--cke,cko ----+--[strongarm o]--[sr_latch]--+
                                              [ref_ladder]--[ref_select] x2 --> vref_e, vref_o
```

## Results

RESULTS_TABLE

A short transistor run proves no low error rate: the lane compares
BITS_COMPARED bits at each corner, and ngspice's devices make no noise in a
transient. Error rates at 1e-12 are the model's to estimate, and the model
is not built yet.

## Set-up

The project needs ngspice 45, Python 3 with numpy, the SKY130 PDK at
`$PDK_ROOT/sky130A`, and `signoff`, the sign-off tool that judges every
figure against the specification's rows. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed
row is on the list of open items in `signoff/pending`.

Two commands set up and run the design:

```
make lane     # the whole transistor lane at tt_025C_1v80, through signoff sim
make test     # the measurement code's tests
```

`.ci/run` installs what it needs, builds the route netlists, runs the tests
and then `signoff run signoff/ulldq.toml` on every corner, and prints
`signoff/pending`.

## Layout

| Folder | Contents |
|---|---|
| `analog/` | leaf cells, one subcircuit a file |
| `levels/` | serialiser, deserialiser, forwarded-clock replica, word clock and the slice |
| `channel/` | the route generator and its netlists (10 dB and 13 dB) |
| `benches/` | ngspice decks and the command benches (`lane.py`, `channel.sh`) |
| `lanemeas/` | eye, bit comparison and energy measurement of the lane bench |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design notes, the design review table and plots |
| `tests/` | tests of the measurement code, and the behavioural stand-ins in `tests/cases/` |
