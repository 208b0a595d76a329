Link model
==========

The link model is a C++ program (``build/model/ulldq_model``, built by
``make model``) that simulates the sixteen bit slices of a channel bit by
bit around sixteen Verilated copies of ``ulldq_logic``. The logic trains
on the model as it would in silicon: bring-up, coarse centring, reference
scans, the duty loop, the rotation search and then mission PRBS. The
route comes from the C++ route (below), and every block figure from the
block benches of the same corner (the file that ``benches/model_figures.py``
writes). The model then estimates each slicer's
timing margin at an error rate of 1e-12, runs an idle and wake case, and
writes the trained codes for the transistor lane.

Clocks
------

One 800 MHz time base drives every slice. Its ticks are 625 ps apart and
the word clock (``wclk``) is a sixteenth of it. Each slice has its own
clock gate, which takes ``gate_en`` on a rising edge of the word clock, so
the TX clock starts and stops on a word boundary. While the gate is open a
TX slot starts on every tick at 1.6 Gb/s and on every second tick at
0.8 Gb/s. The TX divider counts slots from the last ``div_rst``, so
``bclk_tx`` rises on every eighth slot, in the same tick as the word clock
and after it, as the logic expects.

Every slot launches one data bit and one forwarded-clock edge. The edge
reaches the even slicer (even slots) or the odd slicer (odd slots) at

``t_slot + t_launch_clock + t_route + t_insertion(code)``

where ``t_route`` is the crossing delay of the forwarded clock through the
route, taken from the route's own response to a clock pattern. The RX
divider counts the edges that actually arrive, so ``bclk_rx`` follows the
bits sent with their flight delay, and the word rotation can take any of
its 16 values. Edges in flight when the gate shuts still arrive, and the RX
divider keeps its count through idle.

The deserialiser is modelled on ``levels/deserialiser.spice``. Its word
register loads with the last bit of a byte, which is when ``bclk_rx``
falls, and ``bclk_rx`` rises half a byte later, when the logic takes the
byte. The serialiser sends a byte from the eighth slot after the
``bclk_tx`` edge that launched it.

Driver and route
----------------

Each slice's driver is a Thevenin source behind 40 ohm. Its voltage is set
from the driver bench's pad levels into 40 ohm for the slice's present
de-emphasis code: a 1 at the high level, the first 0 after a 1 at the
transition level and every further 0 at the held level. Each change of the
source is a linear ramp whose 20 to 80 % time is the bench's rise or fall
time, centred on the bench's launch delay for the final-mux phase of that
bit. The slicer input is

``v = VDDQ + sum of changes x through step + sum of neighbour changes x FEXT step``

with the route's victim and crosstalk step responses for 40 ohm at both
ends, the bulk delay put back in. The responses span 1.2 us at a 2 ps step,
because the skin ladder's tail lasts well past 100 ns. To keep the cost
down, changes older than 40 ns are merged into 5 ns buckets (sum and first
moment), and their tail is computed on a 5 ns grid and interpolated. The
unit test holds this to 0.5 mV of the exact sum over 3 us of random data.

Slice ``i`` takes far-end crosstalk from slices ``i - 1`` and ``i + 1``. The
channel is closed into a ring, so slices 0 and 15 are each other's
neighbours and every slice sees two aggressors, as the lane's victim does.
This is pessimistic for the two end slices of a real channel.

Slicers
-------

Each slicer compares the slicer input with the ladder tap of its code. A
code change settles exponentially, with a time constant that takes a
full-scale step to 1 mV in the ladder bench's settling time. A disabled
ladder settles toward VDDQ. Each slicer has its own offset: the slicer bench's
offset of the nominal device plus a draw from a normal distribution of
8.8 mV, the worst pre-trim sigma of the slicer bench's 16 seeds over the
three corners, with a fixed seed. The reference search trims it as in
silicon. An input within
half the slicer's sensitivity gives a random decision.

The insertion delay of each slicer is composed from the clock-units
figures, which are measured at code 0 and at each single bit of the delay
and duty codes, for each rate and range:

``t_insertion = base + sum over set delay bits (t_bit - base) + sum over set duty bits (t_bit - base)``

Duty bit 5 is measured at code -32, so two's complement codes compose the
same way.

.. list-table:: Impairments
   :header-rows: 1

   * - Impairment
     - Value
     - Seed
   * - random jitter on every data edge
     - 4 ps rms
     - 0x5eed, per slice
   * - random jitter on every sampling instant
     - 4 ps rms
     - as above
   * - noise at each decision
     - 2 mV rms
     - as above
   * - slicer offset before trim
     - 8.8 mV rms about the bench's nominal offset
     - 0x0ff5e7

Training
--------

After reset the model writes the number of delay codes in one UI for each
rate (the UI over the mean step of the clock-units figures, range 0 at
1.6 Gb/s and range 1 at 0.8 Gb/s), the mode and then the bring-up command.
A slice is trained when ``ready`` is high with no time-out. The logic's
own PRBS then keeps running with the locked checker, and the idle and wake
case is run on it.

For the margins the model switches every slice to mission mode, in which
the TX sends ``tx_word``, and gives each slice its own random words from a
fixed seed. Training sends the same PRBS7 on every slice at nearly the
same phase, so the far-end crosstalk of training is aligned with the
victim's own edges, while mission data is not. On the development figures
the slicers trained on aligned PRBS sat about 0.09 UI late in the eye that
independent data leaves, and the margin fell from 0.65 to 0.28 UI.

Margin
------

``margin_ui`` is twice the smaller distance from the trained phase to the
edge where the estimated error rate reaches 1e-12, the worst over the 16
slices and both slicers. We estimate it as follows.

1. With noise and jitter off, the model samples every slicer's input about
   its trained sampling instant, on a grid of 1/64 UI over +-0.75 UI, for
   508 mission bits a slicer (four PRBS7 periods). Each sample is taken
   less the slicer's reference and offset, signed so that a positive value
   decides the bit sent right.
2. For a phase offset ``x`` the error rate of one bit is
   ``sum over j of w_j Q((m(x + j h) - s) / sigma_v)``, where ``m`` is that
   bit's signed sample interpolated on a grid of a quarter of the sampling
   step ``h``, ``w_j`` are the masses of a normal distribution of
   ``sigma_t = sqrt(4^2 + 4^2) ps`` over those cells out to 8.5 sigma,
   ``s`` is the slicer's sensitivity and ``sigma_v`` is 2 mV. The
   estimate is the mean over the bits.
3. Walking out from the trained phase on each side, the edge is the first
   point where the estimate reaches 1e-12, placed by interpolating the
   logarithm of the rate. A slicer whose estimate at the trained phase is
   already above 1e-12 has a margin of 0.

The sampled part has no noise and no jitter, and both are added only in
step 2. The rate is therefore an estimate for Gaussian jitter and noise of
the sizes above, not a count of errors.

Wake
----

After training the model runs 64 words of the logic's PRBS, notes each slice's
latency (the lag in word clocks that makes every received word equal to a
sent one) and its codes, sends the idle command, waits 200 words so that
the route's tail decays to the parked levels, and sends wake.
``wake_words`` counts word clocks from the word on which the wake command
is written to the first received word equal to the word sent at that
latency, the worst over the slices. ``wake_code_changes`` counts the codes
(de-emphasis, both references, delay, range, duty, rate and the stored
rotation) that differ afterwards, over every slice.

Lane comparison
---------------

``ulldq_model waveform`` writes the slicer input for a given victim bit
sequence and two neighbour sequences, with the codes and figures of a
corner and with noise and jitter off, on a uniform time grid. The files
have the columns of the lane's own waveform file, so the lane folds them
with the same eye code. The victim is parked high before its first bit,
bit ``n``'s source edge is centred on ``n`` UI, and the neighbours are
sources of their own swing and edge, shifted by a number of bits.
``benches/model.py`` also searches a few dozen neighbour alignments for
the one with the smallest model eye.

Benches
-------

The model bench (``benches/model.py``) measures the block figures at its
corner, runs the model and prints the figures below. It fails when a block
simulation or the model fails, and when the model binary was not built.

.. list-table:: Model bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``margin_ui``
     - timing margin at an estimated 1e-12, 1.6 Gb/s, worst of 16 slices and both slicers
   * - ``margin_half_ui``
     - the same at 0.8 Gb/s with that rate's codes, printed only when the figures hold 0.8 Gb/s clock figures
   * - ``wake_words``
     - word clocks from idle exit to the first correct word, worst slice
   * - ``wake_code_changes``
     - codes changed by idle and wake, every slice
   * - ``margin_13db_ui``
     - ``margin_ui`` over the 13 dB route

The logic bench (``benches/logic.py``) closes the logic's loops around the
model with the tt figures (``model/figures_tt.json``) and three slices. It
builds a model of its own when ``ULLDQ_RTL`` points at another copy of the
logic. Every case checks itself and a failed case is counted, never
dropped.

.. list-table:: Logic-bench cases
   :header-rows: 1

   * - Case
     - Passes when
   * - ``bringup_de0`` to ``bringup_de3``
     - bring-up at each de-emphasis code ends ready and locked, every slicer within 0.05 UI of its eye centre
   * - ``lossy_route``
     - at -6 dB over the 10 dB route followed by a single 0.57 ns pole, every slice times out in the reference step (3)
   * - ``phase_sweep``
     - with the clock-to-data phase moved in eight steps over a whole UI, every run trains and every slicer ends within 0.05 UI of its centre; the worst is printed as ``centring_error_ui``
   * - ``rate_down``, ``rate_up``
     - with both rates trained, a rate change in each direction ends ready and locked with no checker flag
   * - ``rx_late``
     - a restart whose RX divider starts one clock cycle late is flagged by every slice's checker
   * - ``bclk_rx_drop``
     - one RX byte-clock edge dropped in idle is flagged after wake
   * - ``duty_020_*``, ``duty_030_*``
     - an RX clock duty error of 0.2 or 0.30 UI trained out to within 0.05 UI on both slicers, with the duty step of the figures scaled by 1.0 (tt), 1.2 (ss) and 0.85 (ff)
   * - ``tx_duty_3ui``
     - 26 ps of TX duty error with the line scaled to 3 UI, both slicers within 0.05 UI
   * - ``rate_duty``
     - 0.8, 1.6 (with a duty code trained against 0.2 UI of duty error) and 0.8 Gb/s again, ending locked with equal TX and RX divider counts
   * - ``idle_wake``
     - idle and wake within 64 word clocks with every code unchanged
