Link model
==========

The link model is a C++ program (``build/model/ulldq_model``, built by
``make model``) that simulates the sixteen bit slices of a channel bit by
bit around sixteen Verilated copies of ``ulldq_logic``. The logic trains
on the model as it would in silicon: bring-up, coarse centring, reference
scans, the duty loop, the rotation search and then mission PRBS. The
route comes from the C++ route (below), and every block figure from the
block benches of the same corner, in the file that
``benches/model_figures.py`` writes. The model then estimates each
slicer's timing margin at an error rate of 1e-12, runs an idle and wake
case, and writes the trained codes for the transistor lane.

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

Every slot launches one data bit and one forwarded-clock edge. Slots
start on a ``gclk`` rise, so the even slots are the ones after a rise and
carry the rising edge of the pair. The edge makes the even slicer (even
slots) or the odd slicer (odd slots) sample at

``t_slot + t_launch_clock + t_route + t_insertion(code) + t_aperture``

where ``t_launch_clock + t_route`` is the arrival of the pair's crossing
at the receiver, ``t_insertion`` runs from there to the slicer clock's mid
crossing, and ``t_aperture`` is the slicer bench's ``aperture_ps``. A
StrongARM takes its sample near its clock edge and spends the rest of the
cycle regenerating, so the model does not sample at the decision. The model finds it for the rising and the falling edge
apart: both legs toggle through the route for the length of its response,
each with its ramps centred on the launch figures' TX crossings, and the
arrival is the crossing of the received difference. The route passes each
leg's DC level whole and takes 10 dB off the fundamental, so a TX duty
error reaches the receiver about twice as large at tt (3.7 ps at the TX
pads became 6.7 ps, ``ulldq_model run`` on ``model/figures_tt.json`` as
committed in 3594125). Where the figures carry the pair deck's phases, the
arrival of each edge also takes their difference from the model's own
chain, which holds the TX drivers' error behind the route and clk_rx's
behind the received pair (see Slicers). The RX
divider counts the edges that actually arrive, so ``bclk_rx`` follows the
bits sent with their flight delay, and the word rotation can take any of
its 16 values. Edges in flight when the gate shuts still arrive, and the RX
divider keeps its count through idle.

The deserialiser is modelled on ``levels/deserialiser.spice``. Its word
register loads with the last bit of a byte, which is when ``bclk_rx``
falls, and ``bclk_rx`` rises half a byte later, when the logic takes the
byte. The even (``cke``) slicer's samples fill bits 0, 2, 4 and 6, as the
netlist's word register is wired (``byte_first_slicer`` in
``model/link.hpp``, which ``tests/test_bit_order.py`` traces through the
netlists). The serialiser sends a byte from the ninth slot after the
``bclk_tx`` edge that launched it, so that d0 leaves in an odd slot.

The serialiser's final mux passes ``e`` (d0, d2, d4 and d6) while ``gclk``
is low and ``o`` (d1, d3, d5 and d7) while it is high. A bit therefore
takes the launch delays of the edge that sends it, after a fall for the
even bits of a byte and after a rise for the odd ones, and never those of
its index or slot alone (``sending_edge`` in ``model/figures.hpp``). At
0.8 Gb/s both edges of the divided select follow a ``gclk`` rise, so every
bit takes the after-rise delays until the launch deck measures that rate.
A unit test gives a 40 ps skew to the after-rise figures alone and checks
that the pad crossings of d1, d3, d5 and d7 move by it and the others do
not, on bytes 0x55 and 0xaa.

Driver and route
----------------

Each slice's driver is a Thevenin source whose resistance changes with its
state. The driver bench holds every state static at every de-emphasis code
and reads its pull-up and pull-down as secants from their own supply
currents, a 0 into 40 ohm to VDDQ and a 1 into 40 ohm to ground. A bit is
in one of four states: a 1 after a 1 (``high``), a 1 after a 0 (``rise``),
a 0 after a 1 (``fall``) and a 0 after a 0 (``held``). With ``g_up`` and
``g_down`` the conductances of a state, its source against VDDQ is

``e = VDDQ g_up / (g_up + g_down) - VDDQ``, ``R = 1 / (g_up + g_down)``

The far end is the ODT bench's resistance, and both ends carry the die's
own pad capacitance beside the route's 200 fF: the driver bench's probes
at 800 MHz (mean of a held 1 and a held 0) and the ODT bench's.

Switched ends do not superpose through one source impedance. The route
stores current in its skin ladders for up to 159 ns, and that current
flows through whatever resistance the driver has at the time. The model
therefore solves the route through one set of step responses taken with a
reference source resistance ``R0`` (the route's 40 ohm) and drives it with
a reference source ``u(t)`` that puts the same current into the route as
the real end. With ``i(t)`` the near-end current,

``u = e - (R - R0) i``

The route's near-end current is ``i = u / (R0 + Z0) + h(t)``, where
``1 / (R0 + Z0)`` is the line's admittance on an edge and ``h`` is the
history: every earlier change of ``u`` times the near-end current's step
response less that admittance. Solved for ``u``,

``u = (e - (R - R0) h) / (1 + (R - R0) / (R0 + Z0))``

``u`` is recomputed on every change of state and on a 125 ps grid between
them, and a change of more than 0.5 mV is kept as a step of ``u``. The
grid's corrections are kept exact for 15 ns and then merged like the rest,
and a neighbour's crosstalk leaves them out, because they are slow and
crosstalk passes no DC. Each
step of ``u`` is a linear ramp whose 20 to 80 % time is the driver
bench's rise time of the de-emphasis code in use where the far end's
settled level goes up and its fall time where it goes down, so a held 0
after a first 0 takes the rise time. Where the figures give code 3's edges
alone, every code takes those. The ramp is centred on the launch delay of
the ``gclk`` edge that sends the bit, for the pad edge of its direction.
The forwarded clock's drivers sit at code 0 and take its edges.
The slicer input is

``v = VDDQ + sum of steps of u x through step + sum of neighbour steps x FEXT step``

with the route's victim and crosstalk step responses behind ``R0``, the
bulk delay put back in. The responses span 1.2 us at a 2 ps step, because
the skin ladder's tail lasts well past 100 ns. To keep the cost down,
changes older than 40 ns are merged into 5 ns buckets (sum and first
moment), and their tail is computed on a 5 ns grid and interpolated. The
unit test holds this to 0.5 mV of the exact sum over 3 us of random data.

The near-end current is taken from the pad's voltage, ``i = (1 - v_near) /
R0`` for a 1 V source step. Its spectrum runs past the bins where the far
end has fallen to nothing, so above them the line's input impedance is
held at its last value and only the pad capacitance changes. The channel
bench holds the result against ngspice with the same switched
conductances on ``route`` (``switched_end_error_mv``, every code, at most
5 mV), and the figures below come from the tt ends of the driver bench.

- On the 125 ps grid with the 0.5 mV dead band the channel bench read 0.83,
  2.02, 2.07 and 2.55 mV for codes 0 to 3 (``signoff sim`` at tt on
  c760edb), and 0.77 to 2.58 mV with a 0.1 mV dead band (2c0fade).
- ``channel/switched_ends.py`` on the working tree before 2b780ba read up
  to 4.0 mV on a 156 ps grid and up to 21.7 mV on a 625 ps grid, because
  the far end's reflections reach the near end within a few hundred
  picoseconds. A 1 mV dead band read up to 2.8 mV.
- Superposing an edge response for each pair of states, each from a
  settled start, read 41 to 335 mV (the same script, before 2c0fade),
  because the route is never settled.

At tt one ``ulldq_model run`` of 16 slices at both rates, without the
stretch route, takes 105 to 119 CPU s (0775a29, 342.5 s before on f66d9c6).
Each track keeps its cached tails through a prune by shifting them, and
reads the corrections' history from a current curve sampled on the 125 ps
grid, so every table that a track reads must outlive the track.

Slice ``i`` takes far-end crosstalk from slices ``i - 1`` and ``i + 1``. The
channel is closed into a ring, so slices 0 and 15 are each other's
neighbours and every slice sees two aggressors, as the lane's victim does.
This is pessimistic for the two end slices of a real channel.

Slicers
-------

Each slicer compares the slicer input with the ladder tap of its code. A
code change settles exponentially, with a time constant that takes a
full-scale step to 1 mV in the ladder bench's settling time. A disabled
ladder settles toward VDDQ. Each slicer has its own offset before trim.
In the model bench these are the raw offsets of the slicer bench's 16
mismatch seeds at the bench's corner, each seed on the odd slicer of one
slice and the even slicer of the next. Where the figures hold no seeds
(the logic bench and the lane's training), the offset is the nominal
device's plus a draw from a normal distribution of 8.8 mV with a fixed
seed. The reference search trims it as in silicon. The middle slice, whose
codes the lane bench takes, keeps the nominal offset alone, because the
lane simulates the nominal slicer.

The offset after trim (``trim_offset_mv``) is taken from a second bring-up
of the same link with the nominal offset on every slicer. Each seeded
slicer's threshold, its reference tap plus its offset, is compared with
the mean nominal threshold of the slicers that sample the same final-mux
phase of the TX, because that phase sets the eye a slicer sees. The worst
distance is the figure. The mean takes out the search's scatter of about
one code between runs. An input within half the slicer's sensitivity
gives a random decision.

The insertion delay of each slicer is composed from the clock-units
figures, which are measured at code 0 and at each single bit of the delay
and duty codes, for each rate and range:

``t_insertion = base + sum over set delay bits w_delay + sum over set duty bits w_duty``

The line carries one clock and ``phase_split`` takes both slicer clocks
from its output, so each delay bit's weight ``w_delay`` is the even
slicer's reading less its base, on both slicers, because a single odd
reading after a large code step can catch a pulse that was in flight. At
1.6 Gb/s the duty adjuster moves only the falling
edge, so the even slicer takes no duty weight, and each odd duty bit is
read against the even slicer of the same setting,
``w_duty = (t_bit,odd - t_bit,even) - (base_odd - base_even)``.
At 0.8 Gb/s div2 takes rising edges only, and the duty readings are used
as they are. Duty bit 5 is measured at code
-32, so two's complement codes compose the same way.

The unit decks drive the RX pads from an idealised pair, and behind the
real pair clk_rx is slower. ``benches/fwd_pair.sp`` runs the gated clock
through the real clock gate, both clock drivers, both routes, the ODTs,
clk_rx, duty_adjust and the rate mux at duty 0, and gives where ``ckl``
lands after the ``gclk`` edges within one clock period, as the mean of the
even slicer's rising edge and the odd slicer's falling edge. The mean is
used because the route's slow skin branches still move the received
pair's duty by about 70 ps over the deck's 24 ns at tt, while the mean
holds within 2 ps. The model takes the difference from the same mean of
its own arrival on the nominal route plus the duty deck's pad-to-``ckl``
delay, wrapped to half a period, and adds it to the arrival of both edges,
so both slicers at both rates carry it. The pair's duty stays the model's
own, from its route. A lossier route keeps the nominal route's
difference, and a difference above 250 ps is an error. At ss the real pair
put ``ckl`` 40.0 and 38.5 ps later than the model had it (even, odd), of
which about 11 ps came from the TX drivers behind the route, 3 ps from the
route and 25 ps from clk_rx (lane at ss on 97d4f8f, pair deck of 81d6bde).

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
   * - slicer offset before trim, model bench
     - the slicer bench's 16 seeds at the corner
     - seeds 1 to 16 of the kit's mismatch
   * - slicer offset before trim, elsewhere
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

Before bring-up the model writes each slice's SEED register with the
PRBS7 state 48 i bits (modulo 127) into the sequence for slice ``i``, so
neighbours train on bits 48 apart. With one seed on every slice the far-end
crosstalk of training lined up with each victim's own edges, and the
slicers trained about 0.09 UI late in the eye that independent data
leaves.

For the margins the model switches every slice to mission mode, in which
the TX sends ``tx_word``, and gives each slice its own random words from a
fixed seed.

Margin
------

``margin_ui`` is twice the smaller distance from the trained phase to the
edge where the estimated error rate reaches 1e-12, the worst over the 16
slices and both slicers. We estimate it as follows.

1. With noise and jitter off, the model samples every slicer's input about
   its trained sampling instant, on a grid of 1/64 UI over +-0.75 UI, for
   508 mission bits a slicer. Each sample is taken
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

A unit test runs this path on a one-slice link over a flat route with an
alternating byte, where every bit has the same eye and each edge is a
single crossing. There the 1e-12 edge lies ``7.0345 sqrt(sigma_data^2 +
sigma_clock^2 + (sigma_v / slope)^2)`` inside the noise-free crossing. The
margin is held within 0.003 UI of that closed form at 4 and 4 ps, 8 and 4
ps and 4 and 8 ps rms, and doubling either jitter takes about 0.07 UI
off it.

Wake
----

After training the model runs 64 words of the logic's PRBS, notes each
slice's latency (the lag in word clocks that makes every received word
equal to a sent one) and its codes, sends the idle command, waits 200 words so that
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
   * - ``trim_offset_mv``
     - offset after trim, worst of the 30 seeded slicers (see Slicers)
   * - ``margin_half_ui``
     - the same at 0.8 Gb/s with that rate's codes, printed only when the figures hold 0.8 Gb/s clock figures
   * - ``wake_words``
     - word clocks from idle exit to the first correct word, worst slice
   * - ``wake_code_changes``
     - codes changed by idle and wake, every slice
   * - ``margin_13db_ui``
     - ``margin_ui`` over the 13 dB route
   * - ``launch_skew_rise_ps``, ``launch_skew_fall_ps``
     - pad delay after a ``gclk`` rise less that after a fall at 1.6 Gb/s, on the rising and on the falling data edge, signed, from the launch deck at the bench's corner
   * - ``launch_skew_ps``
     - the larger of the two in size
   * - ``delay_spread_codes``
     - largest less smallest trained delay code over the 16 slices at 1.6 Gb/s

A line before ``delay_spread_codes`` lists the trained delay codes and the
number of slices at each, with the range where it is not 0.

The logic bench (``benches/logic.py``) closes the logic's loops around the
model with the tt figures (``model/figures_tt.json``) and three slices, on
the model built from ``rtl/``. Every case checks itself and a failed case is counted, never
dropped. A slicer's distance from its eye centre is half the difference of
its distances to the two edges of its noise-free eye, sampled as for the
margin.

.. list-table:: Logic-bench cases
   :header-rows: 1

   * - Case
     - Passes when
   * - ``bringup_de0`` to ``bringup_de3``
     - bring-up at each de-emphasis code ends ready and locked, every slicer within 0.05 UI of its eye centre
   * - ``lossy_route``
     - at -2 dB over the first skin scale of a fixed scan (2.26 to 2.80) whose untrained model eye is at least 0.286 UI wide at code 30 and under 5 codes tall, every slice times out in the reference step (3), with the time-out set, ready low and step 3 in STATUS
   * - ``phase_sweep``
     - with the clock-to-data phase moved in eight steps over a whole UI, every run trains and every slicer ends within 0.05 UI of its centre, and the worst is printed as ``centring_error_ui``
   * - ``rate_down``, ``rate_up``
     - with both rates trained, a rate change in each direction ends ready and locked with no checker flag
   * - ``rx_late``
     - a restart whose RX divider starts one clock cycle late is flagged by every slice's checker
   * - ``bclk_rx_drop``
     - one RX byte-clock edge dropped in idle is flagged after wake
   * - ``duty_020_*``, ``duty_030_*``
     - an RX clock duty error of 0.2 or 0.30 UI trained out to within 0.05 UI on both slicers, with the duty step of the figures scaled by 1.0 (tt), 1.2 (ss) and 0.85 (ff)
   * - ``phase_duty_tt``, ``phase_duty_ss``, ``phase_duty_ff``
     - the phase sweep with 0.2 UI of RX duty error and the duty step scaled as for ``duty_020_*``, so the duty loop runs at every phase, and the worst is printed as ``centring_error_tt_ui``, ``centring_error_ss_ui`` and ``centring_error_ff_ui``
   * - ``tx_duty_3ui``
     - 26 ps of TX duty error with the line scaled to 3 UI, both slicers within 0.05 UI
   * - ``rate_duty``
     - 0.8, 1.6 (with a duty code trained against 0.2 UI of duty error) and 0.8 Gb/s again, ending locked with equal TX and RX divider counts
   * - ``idle_wake``
     - idle and wake within 64 word clocks with every code unchanged
   * - ``lock_retry``
     - a lock retried after a failed one ends ready and locked, never ready with neither outcome
   * - ``lock_mission_seek``
     - mission mode written while the checker seeks ends in the lock step's time-out (step 6) within 160 word clocks
   * - ``rate_from_fail``
     - a rate change taken from the failed state ends ready with ``timeout`` and its step clear

The lossy route of ``lossy_route`` can be changed for a sweep with
``ulldq_model case --name lossy_route`` and ``--lossy-pole`` (s),
``--lossy-flat-db`` (a loss equal at every frequency, which scales the
route's response about VDDQ), ``--lossy-variant`` (``route_dq`` or
``route_dq_13db``), ``--lossy-de`` and ``--lossy-skin`` (multiplies every
skin cell's R and L). The defaults are the case's route: no pole and
-2 dB, with the skin scale taken from the scan. A given ``--lossy-skin``
trains at that one scale, and the verdict still needs the eye's shape
there. ``ulldq_model case --name lossy_eye_check`` tests the eye
measurement on synthetic eyes. On the tt figures of 06648d0 the scan takes
2.30 (17.11 dB, 0.328 UI, 48.0 mV, 4 codes, CI of c02098e), and on those of
d457a0a and 5f96b58 it took 2.36.

``ulldq_model trace --figures F --route R --out TRACE.csv`` brings up one
slice at 1.6 Gb/s and writes the word clock, sequencer state and the
``de``, ``ref_even``, ``ref_odd``, ``delay`` and ``duty`` codes at every
word clock on which one of them changed, and at the last one. It fails
when the slice does not end ready. ``make training-trace`` (part of ``make
plots``) runs it on ``model/figures_tt.json`` and draws
``doc/img/training_trace.png`` with
``benches/plot_training.py``, which refuses a trace with a wrong header, a
garbled row, a code out of range or a word clock that does not rise.

Run time and figures
--------------------

One run of 16 slices (``ulldq_model run --slices 16``) trains, wakes and
measures the margins at 1.6 Gb/s, then at 0.8 Gb/s, then over the 13 dB
route. Nearly all of its CPU is the waveform sums, and the sixteen
Verilated copies take about 1%. It took 173 s of CPU on
``model/figures_tt.json`` as committed in 3594125. Loading a route's
responses takes about 6 s, and the logic bench loads them once for all its
cases.

Each track keeps its exact changes in one array in time order, and a sum
checks the table's bounds once, on its oldest change, rather than on every
term. Every term is still added in the same order, so the log, the codes and
the printed figures are the same to the last digit. Much of a sum's time is
spent waiting on the tables, which are larger than one core's cache, and
the CPU of a run moves by up to a quarter with the load on the machine.
The table gives the user CPU of whole runs (``ulldq_model run --slices 16
--stretch 1`` on the figures file of ``signoff sim signoff/ulldq.toml model
--corner C --samples 0`` on f948d74), before (f948d74) and after (a52ee4e),
in two rounds run back to back on one core.

.. list-table:: CPU of one model run
   :header-rows: 1

   * - Corner
     - f948d74
     - a52ee4e
   * - tt
     - 148.7 s, 155.5 s
     - 131.4 s, 129.6 s
   * - ss
     - 181.2 s
     - 142.7 s
   * - ff
     - 201.9 s, 280.0 s
     - 229.3 s, 165.4 s

.. list-table:: Model figures (``ulldq_model run`` on the figures file that each lane run on a77d516 wrote at its corner)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``margin_ui``
     - 0.389 UI
     - 0.342 UI
     - 0.427 UI
   * - ``margin_half_ui``
     - 0.622 UI
     - none, slices 12 and 15 time out in fine centring
     - 0.670 UI
   * - ``wake_words``, ``wake_code_changes``
     - 11, 0
     - 12, 0
     - 11, 0
   * - ``margin_13db_ui``
     - 0.137 UI
     - training does not finish on every slice
     - 0.235 UI

The present ``model/figures_tt.json`` was written at 09ecf21 by the lane
bench's block decks at tt. No run of the model alone on that file was
recorded.

The model bench's functions serve the lane bench as well:
``measure_figures(env, workdir)`` returns the corner's figures file,
``train(figures, workdir)`` returns the printed figures and the trained
codes, and ``waveforms`` and ``worst_alignment`` give the lane comparison
its model waveforms.

Route
-----

The C++ route (``model/route.hpp`` and ``model/route.cpp``) gives the model
the victim's step response and the far-end crosstalk from one neighbour,
computed from the same elements as the ngspice netlists.
``channel/gen_route.py`` writes those elements next to the netlists into
``channel/route_elements.txt``, one record a line, and ``make
route-elements-check`` regenerates the list and compares it with the
committed one. The model reads ``route_dq`` (or ``route_dq_13db``). The
single lines ``route`` and ``route_13db`` read as three uncoupled
conductors, so their crosstalk is zero.

.. list-table:: Element list records, each led by its subcircuit
   :header-rows: 1

   * - Record
     - Fields
   * - ``line``
     - ``z0``, ``cpad``, ``coupling_l`` (Lm/L) and ``coupling_c`` (Cm/C)
   * - ``section``
     - loss section name and its DC resistance
   * - ``skin``
     - section, index, R and L of one parallel R-L cell
   * - ``diel``
     - section, index, R and C of one series R-C branch to ground
   * - ``pad``
     - conductor and the netlist names of its two pad capacitors
   * - ``victim``, ``n1``, ``n2``
     - index, netlist name, kind and value: ``L`` in H, ``C`` in F with its mutual capacitance to each neighbour, or ``loss`` with its section
   * - ``end``
     - number of records of the subcircuit, so that a list cut short fails

Element ``i`` of the victim couples to element ``i`` of each neighbour, an
inductor through ``coupling_l`` and a capacitor through its mutual
capacitance, and the two neighbours do not couple to each other. At each
frequency we multiply the 6x6 chain matrices of all cells of the three
conductors, pads included, close the chain with the source resistance at
every near end and the load resistance at every far end, and solve for the
victim's far-end voltage. The load may be infinite.

An inverse FFT and a trapezoid running sum turn these responses into step
responses on a uniform grid. We take out the delay in whole grid steps, 20
ps ahead of the first sample where either response passes 1e-4 of the
final through value. The fast mode of the coupled lines arrives ahead of a
single line's edge, so the delay taken out of ``route_dq`` is 352 ps at a 1
ps step, against 490 ps of lossless delay of one line. Two points need
care:

- The impulse response of the skin ladder has a tail with a time constant
  of about 160 ns. The FFT period is therefore at least twelve time
  constants of the slowest loss branch (about 2 us) as well as twice the
  span, because a shorter period wraps the tail around and adds a ramp to
  the step.
- Bins above the ladder cut-off are left at zero once both responses have
  stayed below 1e-13 for 32 bins, because the chain matrices of a ladder
  far above its cut-off grow past the range of a double. The cascade is
  also rescaled as it grows.

``build/model/route_tool`` (``make route-tool``) prints step or pulse
responses, the loss at one frequency, the pulse comparison and the RC
check. A step response of ``route_dq`` over 1.2 us at a 2 ps step takes
about 6 s of CPU (run not recorded).

The channel bench checks the C++ route in two ways, with the results below
(``signoff sim signoff/ulldq.toml channel --samples 0`` at each corner, the
same at all three because the route has no corner; the commit of the run
was not recorded, and the figures were first written down in f68cc94).

- ``rc_step_error_pct`` puts 1 cm of the distributed RC line of *Driver
  Pre-emphasis Techniques for On-Chip Global Buses*, section 2 (240 ohm/cm
  and 2.5 pF/cm), as 400 RC cells, through the same chain and FFT code, driven by an ideal source
  into an open end, on a 1 ps grid over 5 ns. It is compared with the
  analytic far-end step ``1 - (4/pi) sum (-1)^n/(2n+1) exp(-(2n+1)^2 pi^2
  t/(4RC))``. The error is the largest difference as a share of the final
  value.
- ``pulse_error_pct`` compares ngspice transients of ``route_dq`` (1 ps
  step, 20 ns) with the C++ pulses under the same ends: 40 ohm at every
  near and far end, pads in place, a 1 V pulse of 625 ps from edge start to
  edge start with 50 ps linear edges. It is printed twice, for the
  victim's own pulse and for the crosstalk pulse from n1, each as a share
  of its own ngspice peak.

.. list-table:: C++ route checks
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - ``rc_step_error_pct``
     - 0.0007 %
     - at most 2 %
   * - ``pulse_error_pct``, victim
     - 0.0046 %
     - at most 5 %
   * - ``pulse_error_pct``, crosstalk
     - 0.0292 %
     - at most 5 %

The unit tests (``make route-test``) hold the C++ route to the generator's
loss at 800 MHz (10.00 and 13.00 dB with the pads apart), to the DC
divider of 40 ohm ends and 2.5 ohm of line, to an RC line read from an
element list of its own, and to a negative far-end crosstalk step. They
also check that every netlist value appears unchanged in the element list,
and that a missing, cut or garbled list and a garbled wave file fail.

Block figures
-------------

``benches/model_figures.py`` runs the block decks at the corner of the
bench that calls it and writes one JSON file of figures for the model.
Each deck is a plain ngspice deck made of the body's title line, ``.param
vdd``, ``.temp``, the signoff header, the bench's netlist, ``.options klu``
and the rest of the body, with ``$ROOT`` replaced by the project's path so
that each deck includes its own levels. Every run measures
again, and nothing is cached. A missing deck, an ngspice error or failed
measure, and a figure that is missing, not a number, printed twice with
two values or out of its range fail the script.

.. list-table:: Block decks and their CPU at tt, ss and ff (lane runs on df70ed9)
   :header-rows: 1

   * - Deck
     - Figures taken
     - CPU (s)
   * - ``benches/driver.sp``
     - pad levels of each de-emphasis code, rise and fall time
     - 12, 10, 18
   * - ``benches/slicer.sp``
     - offset before trim, sensitivity, hysteresis, aperture
     - 28, 25, 27
   * - ``benches/ladder.sp``
     - 64 taps of each selector, settling
     - 65, 74, 89
   * - ``benches/launch.sp``
     - TX launch delays of data and forwarded clock
     - 35, 36, 45
   * - ``benches/clock_units.sp``
     - delay-line weights and code-0 delays from the rate mux to the slicer clocks, one transient
     - 223, 268, 228
   * - ``benches/duty_units.sp``
     - duty weights and code-0 delays from the pads through clk_rx and duty_adjust to the rate mux
     - 27, 30, 33
   * - ``benches/fwd_pair.sp``
     - phase of the rate mux output behind the whole forwarded pair
     - 22, 19, 30 (lanes on c52283d)

Each ``ins_`` figure is the pad-to-rate-mux delay of the duty deck plus the
rate-mux-to-slicer-clock delay of the line deck. The line deck holds the
delay line between duty_adjust's output buffer, div2 and the rate mux on
one side and phase_split, both slicers and the deserialiser on the other,
and steps range 1 through code 0 and each single delay bit, then range 0 at
code 0, in one transient. The script passes ``pace`` and ``tmax`` to these
two decks as ``.param`` lines in their head. The driver deck runs at a 10
ps trapezoidal step for its rows and the model alike. The whole set takes
191 to 223 CPU s a corner in CI of 310d528 and of aa041af, against about 300
in the plan.

``make figures`` runs the script at tt_025C_1v80 through ``signoff sim``
of a one-bench configuration under ``build/figures`` and writes
``model/figures_tt.json`` for the logic bench. With ``--corner``, the
script's ``--runs`` option puts the decks' runs in another folder. The file
says in its ``generated`` key how it was made. The slicer deck also prints
``aperture_ps``, where the slicer samples after its clock's mid crossing.

The launch deck drives 800 MHz through 50 ohm into the real clock gate,
open from the start and loaded by the serialiser and the forwarded-clock
replica, each into its own ``tx_driver`` with 200 fF and 40 ohm to VDDQ at
the pad. The delays are taken from the gate's input clock, so the gate's own
duty error reaches the launch figures, and the forwarded-clock delays are
averaged over whole byte periods because the gate's high time follows the
byte pattern. The byte 0 1 1 1 0
0 1 0 repeats, so every byte has both data edges after both phases of the
final mux. From 9 ns on, each data pad crossing at the middle of its swing
is paired with the last ``gclk`` edge before its ``dout`` edge, because the
delay to the pad exceeds a UI at ss. Each forwarded-clock crossing of
``pad_ckp`` and ``pad_ckn`` is paired with the last ``gclk`` edge of the
same direction. A delay that moves by more than 3 ps over the record
fails, because the stream is then not steady.

The slicer's sensitivity is the smallest step about the offset that sets
``q`` within half a clock period (625 ps) in both directions, found by
bisection on a log scale between 10 uV and 10 mV. It read 1.3 to 1.8 mV
(slicer deck of the block figures, commit not recorded, first written down
in f68cc94), far above what the regeneration time alone allows, because the kickback of each decision is still decaying on the
reference's 5 kohm and 1 pF at the next one. The offset comes from the
nominal device, so it is the systematic part only.

.. list-table:: Figures file (all keys required unless noted)
   :header-rows: 1

   * - Key
     - Unit
     - Meaning
   * - ``generated``
     -
     - how the file was made
   * - ``corner``, ``vdd_v``, ``temp_c``, ``vddq_v``
     - V, C
     - the corner of the decks (VDDQ equals VDD)
   * - ``driver.high_v``, ``driver.first_zero_v``, ``driver.held_zero_v``
     - V
     - four values each, de-emphasis codes 0 to 3 (0, -2, -4, -6 dB): pad before the first 0, at the end of a first 0 and at a held 0, into exactly 40 ohm to VDDQ and 200 fF. They are checked for order and no longer drive the route, which takes the ends below.
   * - ``driver.pullup_<state>_ohm``, ``driver.pulldown_<state>_ohm``
     - ohm
     - four values each, codes 0 to 3, for each state ``high``, ``rise``, ``fall`` and ``held``: secant of the pull-up from VDDQ and of the pull-down to ground, with the side that is off at its leakage
   * - ``driver.pad_cap_ff``
     - fF
     - the driver's own capacitance at the pad at 800 MHz, mean of a held 1 and a held 0
   * - ``odt.r_ohm``, ``odt.pad_cap_ff``
     - ohm, fF
     - ODT secant from VDDQ to a pad at 0.75 VDDQ, and its capacitance at 800 MHz
   * - ``driver.rise_ps``, ``driver.fall_ps``
     - ps
     - 20 to 80 % pad edges of code 3, inputs driven by the bench's own inverters
   * - ``driver.rise_by_code_ps``, ``driver.fall_by_code_ps`` (optional)
     - ps
     - four values each, the same edges at codes 0 to 3, both or neither, with code 3 within 0.05 ps of ``rise_ps`` and ``fall_ps``. The script writes them when the driver bench prints ``rise_<dB>_ps`` and ``fall_<dB>_ps``, and then needs all eight.
   * - ``driver.launch_full_after_rise_ps``, ``driver.launch_full_after_fall_ps``
     - ps
     - at 1.6 Gb/s, ``gclk`` rising or falling edge to the crossing of the data pad that it sends (d1, d3, d5 and d7 after a rise, d0, d2, d4 and d6 after a fall), mean of both data edges
   * - ``driver.launch_full_after_rise_rise_ps`` and the other three
     - ps
     - the same for each data edge apart, the last word naming the pad's edge
   * - ``driver.launch_clock_rise_ps``, ``driver.launch_clock_fall_ps``
     - ps
     - ``gclk`` rising or falling edge to the crossing of the forwarded pair at the pads
   * - ``slicer.offset_mv``
     - mV
     - signed offset before trim, nominal device
   * - ``slicer.seed_offsets_mv``
     - mV
     - the same under mismatch seeds 1 to 16, model bench only
   * - ``slicer.sensitivity_mv``, ``slicer.hysteresis_mv``
     - mV
     - as above, and the threshold difference after a low and a high decision
   * - ``slicer.aperture_ps``
     - ps
     - from the slicer clock's mid crossing to the instant sampled, mean of a rising and a falling input
   * - ``ladder.taps_even_v``, ``ladder.taps_odd_v``
     - V
     - 64 reference voltages of each selector, codes 0 to 63
   * - ``ladder.settle_full_ns``, ``ladder.settle_step_ns``
     - ns
     - settling to 1 mV after a full-scale change and after a single step
   * - ``clock.ins_<rate>_r<range>_<unit>_<slicer>_ps``
     - ps
     - every figure of the clock-units deck, rate ``full`` or ``half``, range 0 or 1, unit ``base``, ``dly0`` to ``dly6`` or ``duty0`` to ``duty5``, slicer ``even`` or ``odd``. The 56 ``full`` figures are required, and the ``half`` ones come all or none.
   * - ``clock.mux_full_even_ps``, ``clock.mux_full_odd_ps`` (optional)
     - ps
     - the duty deck's delay from the idealised pads' crossing to the rate mux output at code 0, 1.6 Gb/s, for the edge of each slicer
   * - ``clock.pair_mux_phase_full_ps`` (optional)
     - ps
     - from ``benches/fwd_pair.sp``, where the rate mux output lands after the ``gclk`` edges behind the whole forwarded pair, 0 to 1250 ps, mean of the even slicer's rising and the odd slicer's falling edge. The three pair figures come all or none.
