Design notes
============

We keep one short note for each design failure met so far (what failed, why,
the fix and the run that showed it) and, at the end, the attempts made on
each row that is still unmet. How each block works today is in Blocks and
Link model. The day-by-day account is in the commit messages.

Runs named ``signoff sim CONFIG BENCH`` were made at ``tt_025C_1v80`` with
``--samples 0`` unless a corner is given. "CI of X" is ``.ci/run`` in a fresh
clone of commit X. A run given without a commit was recorded without one.

Lane bench and stand-ins
------------------------

**First lanes.** On transistors the route passed each clock leg's DC level
whole while the fundamental lost 10 dB, so 612 ps of high time became 464 ps
and 80 of 168 bits were wrong (``swap.sh`` at tt); a trained ``duty_adjust``
followed (5febc94). A pair parked at full differential hid the first edges
for 16 ns, so both legs park high (f4b3f6b).

**No ff operating point.** The ff lane stopped with ``timestep too small``
(CI of 5be69bc). An operating point at 25 C gives the nodeset at the corner
(a04db24), after shunts, source stepping, Sparse and a supply ramp failed.

**Labels without an alignment.** ``half_rate_labels`` returned labels when
33 of 74 samples differed. It now fails when over a quarter differ
(``tests/test_lanemeas.py``, 7fb201d).

**Fewer than 254 bits at ss.** The RX byte clock starts a word later at ss,
so 36 bytes compared 248 bits (lane at ss on be5f6bb). The lane sends 37.

**Crosstalk sources off the victim's grid.** The lane's two crosstalk
sources started at a fixed time. The faster gate and final mux moved the
victim about 150 ps later against them at ss, so their crosstalk fell 0.16
UI before the victim's edges, and the ss eye read 87.2 mV and 0.371 UI (lane
at ss on ab08119). The launch deck gives the pad's phase on the clock's UI
grid and the sources start on it, as neighbouring slices on one clock do:
161.8 mV and 0.466 UI (0737462).

.. Add new lane bench notes above this line.

Route
-----

**Route generator and transients.** The cascade and netlist placed the
dielectric branches on opposite sides of the coupling inductor (0.23 dB
apart), so both are built from one element list (1e-4 dB). Board-only
coupling gave 0.52% far-end crosstalk, so all three segments are coupled
(4.01%). Lossless lines diverged under a 10 ps step, so every conductor is
an L-C ladder, and the FFT period covers twelve time constants of the
slowest skin branch.

.. Add new route notes above this line.

Measurement code
----------------

**Measurement faults.** A swapped ``min`` and ``max`` passed every test, one
bit grid for both slicers read 147 against 100 mV, and a PRBS7 alias beat
the true half at 30 bytes. Each has a test (627fcc1 for the alias).

**Model eye closed against an open lane.** -611 against 76 mV, because the
lane's first bit was 275 ps early and the model was labelled from its own
instants. The bit edge is the middle of the agreeing plateau and the model is
folded on the lane's clock edges, 83.5 against 76.3 mV (tt lane-cost record).

.. Add new measurement notes above this line.

Serialiser, dividers and clock gate
-----------------------------------

**Serialiser bench.** An always-on keeper beat the gate latch's write
stacks (now clocked off while ``clk`` is low), and ``bit_errors = 0``
printed with every ``meas`` failed because ``vdd`` is invisible in
``.control``. Counts start at their worst, and a planted wrong bit gave 6
errors (``build/dev/ser`` decks).

**Late half-rate capture at ss.** The 400 MHz divider moved the streams where
``clk`` falls (two errors at ss), so it runs on ``clkn``.

**Bits sent after a clock rise left late.** gclk's one inverter drove six
mux selects and rose in 347 ps at ss, and mux2's pass-gate select copy held
back every rising bit sent after a rise: +58.6 and -41.3 ps between the
halves at the pad (launch deck at ss on ab04b0b). gclk has a three-stage
buffer (70 ps at ss), mux2 takes both selects from inverter paths, and the
halves now part by at most 8.1 ps at any corner (``launch_skew``, 6d1261d).
With the old mux the new buffer alone left 23.0 ps, and the first buffer
left the gate's own duty error in the launch (-26.4 ps at ss).

.. Add new serialiser notes above this line.

Driver and termination
----------------------

**Arm timing.** The arm path ran 130 ps ahead of the data path (-3.8 dB for
-6 dB). Four arm stages behind a 15 fF input bring the skew to 11, 18 and 17
ps at tt, ss and ff (``benches/driver.sp``).

**Driver bench readings.** The poly model needs ``ngbehavior=hsa``,
single-finger junctions gave 525 fF of pad, and a level read after the legs
released gave short edges (``benches/driver.sp``, tt).

**Pull-down switches above 1.95 V.** Near-end crosstalk lifts the pad to 2.32 V
at ff, all of it across the pad-side switch. Every pull-down leg starts with
an NMOS cascode at ``vddq`` (264cb16, ``make stress``), which leaves the
switches at 1.75 V or less.

**Pad above VDDQ on runs of 1s.** The route's skin ladders carry the current
of a run of 0s on into the pad, 2.21 V at tt and 2.36 V at ff (CI of
702f700). Every 1 is now held by all 24 pull-up units, ``gp`` rises after
``gn``, and every pad-side device is judged against its kit range
(``driver_stress`` and the lane's ``stress_margin_v``, 54cf536).

**Pad-side arrangements tried.** Thick-oxide cascodes took 24% of the leg
and 895 fF of pad (uncommitted tree), and isolated p-wells put 495 fF on the
pad and broke the operating point (08d07b0). The cascodes meet the range with
their bodies at ``vss`` (80511a4). A fast ``gp`` kicked the pull-up drains
0.34 V above their well, so ``gp`` rises after ``gn`` (17593d9).

**``gn`` lifted by released stacks.** The arm released its stack under a
data switch still on and lifted ``gn`` to 2.018 V at ff (stress bench,
80511a4), so the arm sits above the data switch (91421cd). A 0 between two
1s then floated the middle node 0.287 V below ``vss``, and a MIM capacitor
of about 30 fF a unit holds it to 0.18 V (2e922ff).

**Rise slowed by a crowbar.** gp fell 68 ps before gn at ss, so the
pull-up fought the pull-down, and the pad rose in 208 to 121 ps at codes 0
to 3 (driver bench at ss on 9909d90). gp's fall now waits for gn through a
series device, and the rise is 131 to 82 ps, within 8.1 ps of the legs with
ideal drive (``predriver_rise``, 61a4e27).

**Fall slowed by a late gp.** ``gp`` rises 57 to 80 ps after ``gn``, and
the fall is 27 to 37 ps over the legs' (61a4e27). A break-before-make fall
does not fit the kit's range: the pad sits up to 0.31 V above vddq as a fall
starts, so a pull-up that lets go first has its drains lifted by the route's
current and the ``gp`` edge. The legs bench's ramps in the stress deck gave
0.47 V above the well at ss, and a 300 ps ``gp`` ramp 25 ps ahead of ``gn``
0.18 V at tt (uncommitted decks). A driver with ``gn`` 20 to 28 ps ahead,
``gp`` at about 240 ps and 11 fF input buffers fell 14.3, 11.2 and 11.4 ps
over the legs at ss, tt and ff with 15, 3.5 and 13 mV of stress margin
(aa67fb4), but the lanes lost their eye to slicers 0.094 UI early and
``model_agreement`` read 23.6% at tt and 23.9% at ss (lanes on 589c4e3;
51.5% at ss without the buffers). Those lanes trained on a model whose
forwarded clock did not pass through the clock's own drivers. It is
reverted (``driver_edges``).

**Slow serialiser output.** ``dout`` rises in 263 ps (10 to 90%) at ss into
the driver's 34 fF (serialiser bench, which now loads the real drivers). The
input buffers above gave 154 ps (589c4e3) and went with the driver.

.. Add new driver notes above this line.

Reference ladder and slicer
---------------------------

**Slow full-scale settling.** 71 ns at tt against a 50 ns target, set by the
string's resistance at tap0 and the two 1 pF holds. Four 5.73 um segments a
unit and 8 and 16 um switches gave 65.8 ns at tt and 83.3 ns at ss
(``benches/ladder.sp``). The 50 ns target is not met.

**Slicers trimmed on each other's bits.** The word register took ``q0``,
``q2``, ``q4`` and ``q6`` from the ``cko`` slicer, which the logic trims as
the ``cke`` one. In the netlist's order with the 16 seeds the model left
26.1 mV after trim at tt (8eab45d). The even chain is
one stage longer (dbed0de): 7.7, 6.3 and 8.2 mV (CI of 310d528).

.. Add new ladder and slicer notes above this line.

RX clock path
-------------

**Delay line first cut.** The range bit doubled the node load (625 ps pulses
grew to 800 ps at ff) and phase_split skewed 6.5 to 9.8 ps at tt (probe
decks). Range 1 adds an equal second half, and 5 um PMOS in both output
inverters keep the skew within 5.1 ps.

**Duty and delay codes.** The duty adjuster jumped 153 ps between two modes
and a delay carry from 64 to 63 left a 200 ps runt. A set-reset latch
replaced the modes, and every pair of the line holds units of bits 6, 5 and
4 and one lower bit (798bd27).

**Bench artefacts.** A 50 ps print step moved code 64 by 54 ps, and
clock_path miscounted pulses in flight and lost 6 of 8 at ss with the
receiver enabled late (798bd27 to cc1d1a7).

**Unit and duty readings.** Code 64 read 59.9 ps short when the opposite
edge had crossed at the old code (69197a6), and duty figures across the
receiver followed its drift (15 reversals), so they are taken across
``duty_adjust`` alone (9a9d313).

**Receiver at the top of its range.** At ss the old pair had 0.08 V of
headroom and its delay moved 136 ps with common mode. Poly loads, a
standard-Vt pair and a cross-coupled pair on its own tail hold it to 13 to
26 ps (e082fcc), and a header cuts the disabled current to 21 nA (697818c).

**Duty steps at code 127.** At duty -32 the 260 ps pulses were lost in the
line (``clock_path``, tt). The duty steps run at code 0, and a long code with
a strongly negative duty code stays open (``clock_duty_code127``).

**Launch deck hiding the gate's duty error.** Two inverters stood in for
``clk_gate`` and read 3.7 ps, while the loaded gate loses about 20 ps. The
deck drives the real gate (e9855d5, a0977ff).

**Operating point only through the transient fallback.** clock_path's start
needed the transient op at ff. Supplies and inputs ramp from 0 V in 0.4 ns
and the gate parks on the first edge (2bcf4a2).

**Edge window too short for a slow divider.** div2's falling output lags 528
ps at ss_n20C_1v71, past the 0.5 ns window behind duty_adjust. The window is
1 ns, under one period (ca757a3, ``test_slow_divider_output_still_paired``).

**Insertion from an unsettled edge.** At ss range 1 code 0 read 66 ps long,
from the first edge after the gate reopened (clock_path on 7f1a453). Each
setting now holds three whole edges (3447f74).

.. Add new clock path notes above this line.

Link model and block figures
----------------------------

**Figure script and model faults.** The script stopped on a recovered gmin
warning and on the old unit deck's repeated ``meas`` names, so it fails only
on errors, failed measures and interrupted runs and reads echoed figures
(0ea6dfc, f14a6cb). The model's edge average summed one sample too many, and
its word register loaded half a byte late, which lost wake (unit test,
``ulldq_model case --name idle_wake``).

**Training on aligned PRBS.** All slices trained on one PRBS7, so crosstalk
moved every edge alike. Each slice loads its own SEED (265dbe6), and
``margin_ui`` went from 0.279 to 0.442 UI (``ulldq_model run`` at 3594125).

**Clock composition.** Falling clock edges were 48 ps late (5f0ef2d), and
the odd slicer's bit-6 reading stepped back 28.6 ps, so delay bits take the
even slicer's weight (265dbe6).

**TX duty growing on the route.** 12 ps at the TX pads became 34 ps at the
receiver. The model toggles both legs through the route (43dab88), and
``benches/fwd_pair.sp`` gives the spacing behind the whole pair (0257be4).

**-6 dB at ss.** Three of 16 slices timed out in coarse centring, and -2 dB
had the largest margin (0.343 against 0.263 and 0.192 UI at 0 and -4 dB)
(``python3 benches/model.py --deemphasis`` on the ss figures of 0993be9).
This stays open (``deemphasis_6db_ss``).

**Model agreement lost at ff.** The model's ff eye read 21.4% above the
lane's (CI of 375e211), because it ended the route in an ideal 40 ohm (LM1,
CP3). It now drives the route through the measured pull-up, pull-down and
ODT, and the ff lane reads 3.5% (50594f2).

**Switched ends three times slower.** One ``ulldq_model run`` took 342.5 CPU
s at tt (f66d9c6), because every prune re-summed the cached tails. Shifted
tails and a history curve on the 125 ps grid give 105 to 119 s with the
same margins to six digits (0775a29).

**Unit weights on the whole receive path.** Four transients of 1.1 GB took
1553 CPU s at tt (702f700). Two short decks between the blocks' real
neighbours replaced them, within 2.7 ps (97b7919).

**Driver fault above the row.** The deliberate arm slip took ``margin_ui``
at tt from 0.376 to 0.275 UI, above the specification's 0.25 UI (8884abf),
so it was judged by the timing budget's 0.32 UI held at tt (0.303 against
0.396 UI on dbed0de). With the faster rise it reads 0.3247 against 0.4031
UI and fails no model row (ab08119), so it is a listed miss.

**Two trained positions.** Centring kept the wider of two eyes one UI
apart, so small changes anywhere moved the middle slice: at ss 56 read
30.9% and 99 18.3% of model error (CI of 9c2a1da and c02098e). The eye
nearest the middle of the line now wins, and the 16 slices spread over 2, 1
and 3 codes at tt, ss and ff (model bench on ab08119, ``one_eye``).

**Launch mapped by bit index.** The model gave the delays after a gclk rise
to d0, d2, d4 and d6, which leave after a fall. Its serialiser holds nine
bits, so d0 leaves after a fall (ed3152d, ``test_launch_edges``).

.. Add new model notes above this line.

Logic training
--------------

These runs are ``make logic-tests`` (slice bench) and ``ulldq_model case`` on
the model's test figures unless named.

**Codes let go and stale registers.** The delay stepped away for a word
clock when training ended and a stale UI of 60 codes refused the true 43. The
override holds through the store cycle and the UI check uses 38 to 75 codes.

**Coarse pairs cut by the line's ends.** Timed out at 0.6 and 0.8 UI of phase.
Windows are clipped at the ends and pairs an eighth of a UI clear win
(f6bf798), within 0.016 and 0.021 UI on the ff step.

**Duty trial with no room.** Wide eyes and 0.30 UI of duty error timed out in
step 4, so the odd window moves with the trial (within 0.013 UI).

**No duty effect at 0.8 Gb/s.** ``div2`` takes rising edges only, so every
slice timed out in step 4. Fine centring at 0.8 Gb/s ends after its first
scan (f6bf798).

**Trial window missing the eye.** ``phase_duty_ff`` timed out at 6/8 UI, so
the odd window moves with the trial (6bf1b08).

**Lossy route timing out in the wrong step.** A fixed skin scale moved into
step 2 with new figure decks, so the case scans the scale (f712033).

**Lock step faults.** ``lock_retry``, ``lock_mission_seek`` and
``rate_from_fail`` failed on ee2f949 (a stale ``lock_fail``, S_LOCK busy for
good, ``timeout`` kept). ``lock_fail`` clears while the checker is off,
S_LOCK times out after 160 word clocks and every command clears ``timeout``
(1d1dbbb).

**Cases tied to old figures.** At 7/8 UI an 8-code duty trial misread the
loop gain and the eye left its window. The trial is 16 codes and the
windows reach 5/8 UI (8d4e2de, a change of step 4). ``lossy_route`` sits at
the nominal offset (8e23f9e).

**Centres floored.** ``phase_duty_ff`` failed at 4/8 UI with the odd slicer
0.051 UI from its centre (logic bench on f971508). Nearly every slicer sat
early, by about 0.01 UI on average. Run centres and their mean were each
floored, which put the delay about half a code low. Centres are now kept in
half codes, the stop rule compares them exactly, and the mean is rounded,
a change of step 4. The worst errors went from 0.039, 0.033 and 0.051 UI to
0.020, 0.020 and 0.033 UI at tt, ss and ff, and all 27 cases pass (logic
bench on 9afa6ac). ``margin_13db`` at ff did not follow (0.052 to 0.045 UI,
model at ff on 9afa6ac), while ss reads 0.102 UI (model at ss on 9afa6ac). On that route one odd slicer's 1e-12 eye centre lies
about 0.07 UI from where its 32-word error-free run puts it, so the open
cause is the error-free run as a centre estimate on a closed eye.

.. Add new logic notes above this line.

Open rows and their attempts
----------------------------

Each table lists what was changed, the figure it gave and its run. A row
stays open until met in CI.

slicer_phase
~~~~~~~~~~~~

A negative phase error means the slicer samples after its eye centre. On
the lane at ss of 97d4f8f, cke and cko rose 50 and 42 ps after the model's
instants for the same codes: 11 ps from the TX clock drivers behind the
route, 3 ps from the route, 25 ps from clk_rx behind the received pair and
6 to 10 ps from the line's composition at code 56. The lane's eye centres
lay 7 and 13 ps before the model's on the same stimulus, and the training
sits 0.025 UI before the model's own eye centre by the lane's measure.

.. list-table::
   :header-rows: 1

   * - Change
     - Phase error (even / odd, UI)
     - Run
   * - first cuts, new receiver, parked start, sampling at clock edge plus aperture
     - 0.027 / 0.361 at tt at best, then 0.102 / 0.085 at tt, -0.115 / -0.052 at ss, none / 0.230 at ff
     - lanes with ``ULLDQ_CODES``, then on 0993be9 and a77d516
   * - model clock terms and neighbours on the victim's edges
     - 0.029 / 0.046 at tt, 0.041 / 0.039 at ss, not run at ff
     - lane on branch ``timing-lane`` at 7ff8d7b
   * - switched ends in the model
     - 0.060 / 0.043 at tt, -0.092 / -0.059 at ss, -0.023 / 0.012 at ff
     - lanes at each corner on 50594f2
   * - cheaper figure decks, delay codes 84, 56 and 67 (the other trained position at tt and ss)
     - -0.008 / 0.073 at tt, -0.093 / -0.024 at ss, -0.003 / 0.002 at ff
     - CI of 9c2a1da
   * - even chain one stage longer, lane's own training, delay 101 at ss
     - -0.139 / -0.118 at ss
     - lane at ss on dbed0de
   * - codes from the model bench's seeded link, delay 32, 56 and 68
     - 0.058 / 0.040 at tt, -0.096 / -0.028 at ss, -0.025 / 0.010 at ff
     - CI of 310d528
   * - launch halves matched, break-before-make rise, one eye, crosstalk on the victim's grid
     - -0.036 / -0.070 at tt, -0.061 / -0.066 at ss, -0.031 / -0.042 at ff
     - lanes at each corner on 0737462
   * - model's clock arrival moved by the whole pair's phase at the rate mux, per slicer
     - -0.015 / -0.016 at ss
     - lane at ss on 81d6bde
   * - the same, one phase (mean of both slicers) for both
     - 0.011 / 0.011 at tt, 0.010 / 0.002 at ss, 0.021 / 0.008 at ff
     - lanes at each corner on c52283d

On c52283d the model's ``margin_13db`` at ff reads 0.016 UI against 0.105
UI without the pair figures (``margin_13db_ff``).

.. Add new slicer_phase attempts above this line.

margin_13db
~~~~~~~~~~~

A stretch row, which gates nothing. It read 0.105 UI at ff in CI of
2f63c06. On the 13 dB route the eye is nearly closed, and the centre of a
run with no error in 32 words lies far from the centre of the 1e-12 eye.

.. list-table::
   :header-rows: 1

   * - Change
     - margin_13db at ff (UI)
     - Run
   * - model's clock arrival on the pair deck's phase
     - 0.016 (0.094 and 0.013 with the phase moved 7 ps either way)
     - model bench at ff on c52283d
   * - the same, with the 16-code duty trial and 5/8 UI windows
     - 0.052
     - model bench at ff on f971508
   * - fine centres in half codes, rounded to the nearest code
     - 0.045 (slice 5 odd 0.163 UI from the early and 0.023 UI from the late edge)
     - model bench at ff on 9afa6ac (the RTL of 0f40a0c)

.. Add new margin_13db attempts above this line.

Closed rows
~~~~~~~~~~~

``model_agreement`` at ss read 18.3 to 32.0% at either trained position
(CI of c02098e, 9c2a1da and 310d528) and 19.9% with the launch, driver and
centring repairs and the crosstalk sources on the victim's grid (lanes on
0737462). ``margin_half`` at ss timed out on two slices on the figures of a77d516 and
met on the line and duty fixtures (model at ss on 5946592).
``pad_device_range`` failed at ff (2.32 V of gate, ``make stress`` at
264cb16) until the held pull-up. ``eye_width`` at ff read 0 UI from 5d86a6a
to 375e211 and 0.519 UI with the switched ends (lanes on 50594f2).

clock_path_ss
~~~~~~~~~~~~~

A pulse under about 600 ps shrinks at every loaded node at ss (direct runs
at ss_110C_1v71, range 0 and 1, code 127).

.. list-table::
   :header-rows: 1

   * - Change
     - Out for in at code 127
     - Run
   * - none
     - 342 ps for 493 ps (range 0), pulses of 543 ps lost (range 1)
     - direct run
   * - low-Vt switch, high-Vt cap, gate switch
     - 384 ps, 352 ps, every pulse lost
     - direct runs
   * - line inverters 1.5 and 2 times wider
     - 467 and 478 ps (range 0), span shrinks to 1.05 UI
     - direct runs, not kept
   * - new receiver and header
     - no loss at range 0 code 0, 15 edges of 24 at range 1 code 127
     - short clock_path copy at ss
   * - two half-rate lines and an XOR
     - every pulse passed, 355 to 600 ps more insertion
     - branch ``clock-cross``

.. Add new clock_path_ss attempts above this line.

lane_cost
~~~~~~~~~

Met in CI of 310d528 and of aa041af (last row of the cost table). The plan
allows 3 CPU s a compared bit. About 70% of the lane's CPU is
loading the kit's transistors (1015 of 1465 s at tt in CI of 6129297), at
3.8 to 3.9 Newton iterations a point whatever the tolerances, and the 10 ps
cap sets nearly every point. The slicer clocks drift late about with the
square of the cap, while the iterations fall only about as its square root.
Earlier rounds went from 13.0 s (0b304ec) to 5.05 s a bit (df70ed9).

Trials on copies of one tt lane deck (48 bits, 5f96b58) against a 5 ps
cap (8 and 12.5 ps caps, bypass off, ``trtol=1``, Gear) changed no compared
bit and cost more or put 2.5 to 21 ps of error on the slicer clocks.
A 40% saving would need a cap near 25 ps, tens of ps of clock error against
a slicer_phase row of 0.05 UI, so the settings stay.

clock_path_cost, figures_cost and ci_cpu
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

All three were met in CI of 310d528 and of aa041af, on the decks below.

Every clock figure is set by the step cap. The trapezoidal error of each
loaded stage of duty_adjust and the delay line adds a delay that grows about
with the square of the step, so a long path multiplies it. Against a 5 ps
cap with default tolerances the present 10 ps cap makes every clock_path
insertion delay 6 to 11 ps long, and the line fixture reads 7 to 11 ps long.
A 106 ps move seen with a 30 ps cap was the same error (+24 ps in
duty_adjust, +75 ps at the line's output), not a measurement fault.

.. list-table::
   :header-rows: 1

   * - Change
     - Figure
     - Run
   * - delay and duty unit weights on two fixtures between their real neighbours
     - block figures 1782 to 453 CPU s at tt
     - ``model_figures.py`` on 702f700 and 97b7919
   * - driver deck at a 10 ps trapezoidal step for the rows too
     - 210 to 20 CPU s a corner, within 0.015 dB
     - driver bench at tt and ff, 54cf536
   * - clock_path schedule 182.5 to 148 ns, ramped start
     - 902 to 781 CPU s at tt
     - ``clock_path`` on 702f700 and 2bcf4a2
   * - clock_path caps of 6, 7, 10, 20 and 30 ps (with ``reltol=5e-3``)
     - 827, 778, 630, 457 and 265 CPU s; insertion error up to 4.5, 4.4, 11.2, 41.2 and 107.4 ps
     - copies of the tt deck of 5f96b58; none taken
   * - Gear integration at 10 ps, orders 2 and 4
     - line output +24 ps against +7.1 ps for trapezoidal
     - 26 ns copies of the same deck
   * - ladder deck at a 1 ns cap, resampled at 20 ps, two vectors saved
     - 69 to 18 CPU s at tt, settle time within 0.05 ns
     - ``make figures`` on e583fbf
   * - unit and launch decks at 1 mV and 10 nA Newton tolerances
     - clock_units 261 to 203 CPU s at tt, figures within 0.9 ps at every corner
     - same; block figures 328, 358 and 370 CPU s at tt, ss and ff
   * - slicer deck: sources changed in place, 5 and 10 ps caps on decision runs, narrower brackets
     - 28.6 to 10.4 CPU s a seed at tt, every figure within one cell of its search (offset 49 uV, instant 0.9 ps)
     - slicer bench at each corner on 0a78d25
   * - driver and launch decks without gmin stepping, launch record 21 to 18 ns
     - driver 38.5 to 19.0 s at ss and 51.9 to 22.4 s at ff, launch 52.8 to 39.3 s at ff, within 0.0004 dB and 0.02 ps
     - deck runs on 27d6111
   * - duty_units and clock_units settings shortened to their slowest edge
     - 7 to 10% fewer iterations and 2 to 9% fewer points, no CPU change measurable, within 1.7 and 0.02 ps
     - deck runs on 27d6111 and 3d6c54f
   * - ladder deck without gmin stepping, with ``itl1`` raised, or as one DC sweep
     - 22175, 35375 and 22015 iterations at ff against 17870; none taken
     - deck runs at ff, not committed
   * - model: each track's exact changes in one array
     - 12 to 21% less CPU a run at tt and ss, the same codes and margins
     - ``ulldq_model run`` on a52ee4e
   * - logic bench: six cases go on from one bring-up in forked copies
     - 312 to 268 CPU s, the same output
     - ``python3 benches/logic.py`` on f948d74 and 138433d
   * - no deck change; seeds, a second bring-up and the bit-order deck added
     - 103.5 and 88.7 CPU minutes, lane 2.52 to 2.94 s a bit, figures 191 to 223 s, clock_path 245 to 283 s
     - CI of 310d528 and of aa041af, both under every budget

CI of c02098e and of 9c2a1da ran the same decks in 168 and 181 CPU
minutes, with the lane's unchanged transient a fifth dearer in the second,
so the machine's pace moves about that much between runs.

.. Add new cost attempts above this line.
