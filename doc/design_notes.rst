Design notes
============

Each failure met while designing the slice is kept here with its cause, the
fix and the run that showed it. Runs named ``signoff sim CONFIG lane`` were
made at ``tt_025C_1v80`` with ``--samples 0`` unless a corner is given.
These notes are also the record of attempts for any row that stays unmet.

Lane bench
----------

**Waveform times repeated.** The first stand-in lane run stopped in the
waveform reader with ``time is not strictly increasing at line 8309``.
ngspice writes its breakpoint times twice, and ``wrdata`` prints them with
six digits. The deck now linearises the vectors onto the 1 ps print step
before writing them (``ULLDQ_STANDIN=all signoff sim ... lane``).

**Stand-in delay line loaded its own input.** The second stand-in run
compared no bits because the RX clock never toggled. The stand-in line fed
its 50 ohm matched input straight from the clock receiver's 200 ohm
output, so the clock reached only 0.6 V. The stand-in now buffers its input.
This touched only the stand-in.

**Stand-in lane sampled on the crossing.** With delay code 40 the stand-in
lane compared 200 bits with 47 errors. Its even slicer sampled 0.48 UI from
the eye centre and the odd one 0.42 UI on the other side. The clock path
was 0.09 UI shorter for the odd slicer, which is the duty-cycle error of the
stand-in clock path. We moved the delay code to 70.

**Stand-in deserialiser paired the wrong bits.** With the slicers centred
the stand-in lane still had 50 errors in 200 bits. Reordering the received
bits showed that each even and odd pair came out swapped. The stand-in's
word register is clocked 40 ps after the RX clock edge, by which time its odd
chain has already shifted. We reordered the stand-in's word.

**Start-up bits counted as errors.** The next run had one error, in the first
byte sent. The driver leaves its parked level on that byte, and the
forwarded clock's first edges come out of the parked pair. The bench now
drops the first 32 received bits (four words), not 16, and compares 184.
With that the stand-in lane closed with no error in 184 bits at delay
code 70 (``ULLDQ_STANDIN=all``, tt).

**Mixed stand-in and transistor lanes stopped on a static node.** The first
lanes with the transistor driver and ODT, and with the transistor ladder and
selectors, stopped with ``Timestep too small`` at 8.625 ns on a static code
input (``refo1``, ``xslice.xdq.t1b``). The time followed the end of a bench
clock edge when that edge was moved by 1.3 ps, and a sine clock moved the
stop to the enable's breakpoint instead. ngspice reduced the step to
1.25e-24 s at a source breakpoint that an XSPICE event in the stand-ins
shared. A maximum step of 5 ps in the transient removed it (12 ns runs of
the ladder swap, tt).

Block swaps
-----------

Each block went into the stand-in lane on its own, at delay code 70 and
the reference and de-emphasis codes of the first guess (32, 32, code 1),
with ``tests/cases/standins/`` for every other block. Each row is a run of
``tests/cases/standins/swap.sh`` at tt under the name given.

.. list-table::
   :header-rows: 1

   * - Blocks on transistors
     - Bits compared
     - Errors
     - Eye height (mV, even / odd)
     - Run
   * - ``strongarm``, ``sr_latch``
     - 184
     - 0
     - 132 / 90
     - ``swap.sh swap_rx``
   * - ``tx_driver``, ``odt``
     - 184
     - 0
     - 229 / 56
     - ``swap.sh swap_drv``
   * - ``ref_ladder``, ``ref_select``
     - 184
     - 0
     - 140 / 87
     - ``swap.sh swap_ref``
   * - serialiser, ``fwd_clock``, ``word_clock``, ``clk_gate``
     - 184
     - 0
     - 139 / 157
     - ``swap.sh swap_ser``
   * - deserialiser
     - 176
     - 0
     - 138 / 91
     - ``swap.sh swap_des``
   * - ``clk_rx``, ``delay_line``, ``phase_split``
     - 168
     - 80
     - -71 / 95
     - ``swap.sh swap_clk``

The uneven heights come from the odd slicer's phase, which sits 0.10 to
0.15 UI from the even one because of the forwarded clock's duty-cycle error
(below). The StrongARM's outputs fall the other way round from
the stand-in's, so the slice takes ``outn`` to the set input of the SR latch.

**The RX clock path moved both slicers early, by unequal amounts.** With the
transistor clock path the even slicer sat 0.31 UI and the odd one 0.12 UI
from their eye centres at delay code 70, and 80 of 168 bits were wrong. The
transistor line has more insertion delay than the stand-in's fixed 0.25 ns,
which the delay code must take back. The difference between the slicers is
the duty-cycle error of the RX clock, next.

**The route multiplies the forwarded clock's duty-cycle error.** In the lane
with the transistor serialiser and replica (``swap_ser``, 25 ns run at tt)
the gated clock was high for 612 ps of its 1250 ps, the replica's ``ck`` for
591 ps and ``ckb`` for 630 ps. At the RX pads the differential pair was high
for only 464 ps, and ``cke`` for 456 ps. Each clock leg carries the duty of
its own driver input as a DC level, which the route passes whole, while it
takes 10 dB off the 800 MHz fundamental. A 3% duty difference between the
legs therefore becomes a differential offset of about 0.12 V against a
received amplitude of about 0.37 V, which moves every crossing by about
65 ps. The data bits carry the TX duty error only once, so the two slicers
cannot both be centred by one delay code. This is the case of the second
review's first finding, seen on the lane. It stays open: the TX clock chain
(``clk_gate`` and ``fwd_clock``) needs a duty error of a few ps at every
corner, or the receiver needs a duty-cycle correction that keeps the parked
pair's defined level.

Whole lane on transistors
-------------------------

**The first whole lane timed out.** With every block on transistors the lane
had not finished after 30 minutes at tt. A 3 ns piece of the deck spent
128 s in analysis, a third of it factoring the matrix, which the route's
coupled cells make large. KLU took the same piece to 47 s, so the deck now
selects it.

**The comparison missed a receiver that starts late.** The next run
(``swap.sh full2``, all blocks on transistors, delay code 58) reported 69
errors in 151 bits, while slicing the slicer input at the slicer clock edges
gave no error, and the received words matched those slices exactly. The RX
clock started 16 ns after the TX clock, so the received record began after
the sent one and needed a negative latency, which the comparison did not
search. ``lanemeas.bits.compare`` now takes a lowest latency, and the lane
searches both ways. The same waveforms then gave 160 bits with no error,
eye heights of 38 mV (even slicer, 0.15 UI early) and 180 mV (odd slicer,
centred), and 15.2 pJ/bit, with 32.2 pJ/bit in the forwarded clock.

**The forwarded clock loses its first edges after the gate opens.** In the
same run ``cke`` made its first edge 16 ns (13 clock periods) after the
forwarded pair began to toggle. The pair was parked at full differential
(``ckp`` low, ``ckn`` high), and the route passes that level whole while it
takes 10 dB off the clock, so the first toggles ride on a differential
offset larger than their amplitude and ``clk_rx`` sees no crossing until the
route's low-frequency tail has settled. The RX dividers therefore do not
count the edges that were sent, which breaks the plan's rule that the RX
side needs no gate. It stays open (``clock_wake`` in ``signoff/pending``).
Parking both legs high, as the data pin is parked, would keep the
differential near zero, so that the hysteresis holds the receiver's state
and the first toggle crosses.

Route
-----

**Loss tuning stopped at the bisection limit.** The first generator run
reported a skin scale of exactly 10 and 7.6 dB at 800 MHz for both variants.
The section list held one loss section for each segment instead of one for
each section, so the route had a fraction of its series resistance. We
expanded the list per section, after which the 10 dB target was met at a
skin scale near 3, and we raised the base skin coefficients so that the tuned
scale sits near 1. The generator now stops with an error when a target is out
of reach of the bisection range (``python3 channel/gen_route.py``).

**Generator and ngspice disagreed above 800 MHz.** The ABCD cascade gave
10.00 dB at 800 MHz while ngspice gave 9.98 dB, and the gap grew to 0.23 dB at
2 GHz (direct ngspice AC run of ``route`` with ``cpad=0``, no corner models).
The cascade placed the dielectric branches after the coupling inductor while
the netlist placed them before it. We now build the cascade and the netlist
from one list of elements, and the two agree to 1e-4 dB from 400 MHz to 2 GHz.

**Far-end crosstalk far below target with board-only coupling.** With the
neighbours coupled along the board alone (Cm/C of 0.025, Lm/L of 0.075) the
quiet victim saw 0.52 % of the launched swing at its far end (direct ngspice
transient, 1 V step of 100 ps behind 40 ohm, no corner models). The route
loses 10 dB at 800 MHz, so the derivative pulse that far-end crosstalk is made
of is strongly filtered on its way to the victim's far pad. We coupled all
three segments and raised the coupling to Cm/C of 0.07 and Lm/L of 0.33, which
gives 4.01 % (``signoff sim build/dev/chan.toml channel``, all three corners).

**Transient blew up with short lossless lines.** The first netlists carried the
delay in T lines of 4 to 6 ps between lumped coupled L-C sections. A 125 ns
transient of two clock copies with a 10 ps step limit diverged to 1e215 V,
and with the default breakpoint setting (no ``rel=10``) it stayed stable but
took 54 s for 208k time points. The lossless line model misbehaves once the
step exceeds its delay. We dropped the T lines and built every conductor as an
L-C ladder of 11.7 ps (package) and 12.5 ps (board) cells with the loss
sections in between. Three coupled lines and two clock copies now run 125 ns
in 18 s with a 10 ps step limit and 70 s with a 2 ps limit, with the same
far-end waveform to 1e-4 V (direct ngspice runs, ideal 40 ohm sources).

**DQ victim lost 0.4 dB more than the single line.** With both neighbours quiet
and terminated in 40 ohm, the victim of ``route_dq`` lost 10.39 dB at 800 MHz
while ``route`` lost 10.00 dB (direct ngspice AC run, no corner models). The
quiet neighbours take energy from the victim through the coupling. The
generator now solves the three coupled conductors by nodal analysis and tunes
the victim's loss sections on their own, to 10.00 dB in the generator and in
ngspice. Less loss on the DQ lines raised the far-end crosstalk to 4.40 %, so
we lowered Lm/L from 0.35 to 0.33.

Measurement code
----------------

Eye fold and bit start times
   A first test delayed every edge of a trapezoid NRZ waveform by 0.1 UI and
   expected the eye to keep its 0.952 UI width and move its centre to 0.6 UI.
   The fold returned a width of 0.871 UI instead. The fold judges every sample
   in a bit window against that bit's own value, so when the windows start
   0.1 UI ahead of the crossings the first 0.1 UI of each window holds the
   previous bit and is counted as closed. This is the intended behaviour. We
   now state in ``lanemeas.eye.fold`` that bit start times must sit near the
   data crossings, and the tests of centre, wrap-around and phase-error sign
   use folded eyes built directly (``MeasureTest`` in
   ``tests/test_lanemeas.py``).

Edge interpolation not covered
   Swapping ``min`` for ``max`` in the run-edge interpolation left every eye
   test passing, because no test had both margins failing within one grid
   step. We added a case where the zeros limit fails 0.002 UI after the ones
   limit. The expected width is 0.396 UI, and the swap gives 0.4 UI.

Reading speed
   Parsing a 131251-row, 6-column ``wrdata`` file field by field in Python
   took 1.28 s. ``read_table`` now loads clean files with ``numpy.loadtxt``
   (0.29 s) and parses line by line only to report a bad file.

Latency search over short overlaps
   When ``max_latency`` comes close to the record length, the last few
   latencies compare only a handful of bits and can show no errors by
   chance. Such a latency then beats the true one as soon as the true one has
   a single error (a test with 100 bits picked latency 97 on 3 bits). We
   added ``min_bits`` to ``lanemeas.bits.compare`` so these latencies can be
   excluded. It defaults to 1.

Serialiser, dividers and clock gate
-----------------------------------

Clock gate enable latch never closed
   The first ``clk_gate`` kept ``gclk`` running after ``en`` fell. The enable
   latch had an always-on keeper made of 0.42/0.6 um devices, which the
   three-high write stacks could not overpower, and a 0.42/2 um keeper that
   loaded ``l`` with about 14 fF of gate. We replaced it with a minimum keeper
   that is clocked off while ``clk`` is low, so the write stacks never fight it.
   Shown by the direct ngspice deck ``build/dev/ser/cg.sp`` at tt.

Serialiser bench with logic-model flip-flops ran too long
   The first serialiser bench launched the bytes from XSPICE ``d_dff`` models
   clocked by ``bclk``. ngspice then cuts ``trtol`` to 1 for the whole circuit,
   and the run had not finished after 12 minutes at tt, so we stopped it. The
   bench now finds the first ``bclk`` edge in a short first run and places
   the byte edges with ``alterparam``. One corner takes about 3 minutes.
   Shown by ``signoff sim build/dev/ser.toml serialiser`` at tt_025C_1v80.

Bit check passed on a failed run
   A direct run of ``benches/serialiser.sp`` printed ``bit_errors = 0`` while
   every ``meas`` had failed, because ``vdd`` is a netlist parameter and is not
   visible in ``.control``. The sampled and expected vectors were both invalid.
   The decks now read the supply from the supply node, start every error count
   at its worst value, and the dev runs are checked for any ``Error`` line. A
   corrupted expectation (bit 1 read from ``d2``) then gave 6 errors, and a
   plain AND in place of ``clk_gate`` gave 43 runt pulses, so both checks are
   live. Shown by ``build/dev/ser/neg.sp`` and ``build/dev/ser/cgneg.sp`` at tt.

Half-rate streams captured late at ss
   At ss_110C_1v71 the serialiser bench printed ``bit_errors = 2`` with
   ``dprev_errors = 0``. The 400 MHz divider ran on ``clk``, so ``ein`` and
   ``oin`` moved about 650 ps after ``clk`` rose (380 ps of divider and 270 ps
   of mux), which is where ``clk`` falls. The final latch on ``clkp`` closed
   only 160 ps later and cut the TSPC latch off mid-transition, leaving ``e``
   at about 0.7 V, which ``dout`` read as a one. The 400 MHz divider now runs
   on ``clkn``. The streams move just after ``clk`` falls and are captured a
   whole period later, with at least 560 ps of setup and 580 ps of hold at ss
   and 860 ps and 350 ps at ff. Shown by ``signoff sim build/dev/ser.toml
   serialiser --corner ss_110C_1v71`` and by the dev deck
   ``build/dev/ser/dbg.sp`` at ss and ff.

Driver and termination
----------------------

Driver arm path released the strong legs early
   In the first cut the data pre-driver started with a NOR of ``d`` and ``oeb`` and the arm
   pre-driver was two stages from ``dprev``. The data path took about 300 ps from ``d`` to the
   pad and the arm path about 130 ps less, so the transition legs were switched off by the
   next ``dprev`` edge before the first 0 had ended at the pad. At code 3 the pad read 1.10 V
   at the end of the first 0 in place of 0.90 V, which gave 63 ohm for the transition
   pull-down and -3.8 dB in place of -6 dB (``benches/driver.sp``, tt, direct ngspice run in
   the block folder). We moved the data path to an inverter, a NAND with ``oe`` and the final
   inverter, and gave the arm path four stages (two inverters, then a NOR or NAND with the
   segment enable, then the final inverter). The data path is slowed on purpose by a small
   input inverter, and the code 3 row now reads -6.04 dB at tt.

Arm gates driven straight from dprev loaded the source
   An intermediate version fed the arm NOR and NAND gates from ``dprev`` directly to save two
   stages. The input load rose to 62 fF, the bench inverter edge on ``dprev`` slowed by 40 ps
   and the arm still arrived 32 ps after ``gn`` (``benches/driver.sp``, tt, direct run). The
   four-stage arm path above keeps ``dprev`` at 15 fF, close to the 18 fF of ``d``.

Arm edge 26 to 39 ps behind the data edge
   Once the input inverter of the data path was widened to balance the rise and fall delays,
   the arm gate ``an1`` crossed mid-supply 26 ps (tt), 39 ps (ss) and 33 ps (ff) after ``gn``
   on a 0-1-0 bit, so the transition legs started late on isolated bits (``arm_skew_ps`` in
   ``benches/driver.sp``, signoff run at all three corners). The final arm inverters were
   widened by 40% and the NMOS of the arm NOR gates doubled. The skew is now 11 ps (tt),
   18 ps (ss) and 17 ps (ff) in the signoff run of the same bench.

Direct ngspice runs disagreed with the signoff runs on capacitance
   The ODT bench printed a pad capacitance of 95 fF in a direct ngspice run and 64 fF under
   ``signoff sim`` at tt, while the resistances agreed to four digits. The signoff runs use
   the HSPICE compatibility mode (``hs a``). Without it the poly resistor model gives twice
   the parasitic capacitance (120 fF against 60 fF for 48 driver units in a small test
   deck), most likely because the ``m = 0.5`` on its two parasitic capacitors is not
   applied. A ``.spiceinit`` with ``set ngbehavior=hsa`` in the block folder brought the
   direct runs in line. The figures quoted as signoff runs come from ``signoff sim``.

Driver pad capacitance from single-finger junctions
   With the leg switches written as single fingers (junction area 0.29 um times the width)
   the driver added 525 fF to the pad at tt. The switch drains sit behind 849 ohm of poly, but
   the time constant of a unit is only 10 to 20 ps, so they are still seen at 800 MHz. We
   rewrote the junction areas and perimeters of every device wider than 6 um for a fingered
   layout with the drains in the inner strips. The driver now adds 303 fF with the pull-ups
   on and 355 fF with the pull-downs on (``benches/driver.sp``, tt). This is still more than
   the 200 fF of the route's pad and must be carried in the lane model.

Rise and fall first measured against the wrong low level
   The first driver bench took the low level for the 20-80% points from the pad at a fixed
   4.5 ns. By then the transition legs had already released and the pad had moved toward
   the held level (1.27 V at tt in place of 0.90 V), so the edges were measured over part of
   the swing only (30 ps rise and 22 ps fall at tt). The bench now takes the minimum of the
   pad during the first 0, and the signoff run at tt read 35 ps and 46 ps.

Reference ladder and selectors
------------------------------

The first selector used 12 um tap switches and 24 um group switches on a ladder of
three-segment units. A full-scale fall from code 63 to code 0 on both selectors at
once took 71 ns to come within 1 mV (``benches/ladder.sp``, ``tt_025C_1v80``), and
did not settle inside the 90 ns window at ``ss_110C_1v71``. The target is 50 ns.

The tail is set by the ladder, not by the switches. Both 1 pF hold capacitors sit on
tap0, whose Thevenin resistance is 0.24 of the string (2.6 kohm at the typical
corner), and the resistor and switch parasitics add about 0.9 pF along the string.
An AC probe of tap0 showed a pole at 13.9 MHz (11.4 ns) with both selectors on it,
against 70.8 MHz for the bare ladder. Halving or doubling the switch widths moved the
fall time by less than 10%, and a 0.5 pF hold capacitor brought it to 49 ns.

We went to four segments of 5.73 um by 2.7 um per unit, which puts the string
current at 225 uA at ``ff_n20C_1v89`` against the 250 uA limit, and cut the switches
to 8 um and 16 um because wider ones only add load. The simultaneous fall is now
65.8 ns at ``tt_025C_1v80`` and 83.3 ns at ``ss_110C_1v71``, and a single selector
takes 51.0 ns and 64.4 ns. The 50 ns target is still open. With the string current
capped and the hold capacitor fixed at 1 pF, the time constant at tap0 cannot fall
below about 2.5 kohm times 2 pF at the slow corner, so meeting it needs a smaller hold
capacitor, more string current, or a longer wait after a large code change.

**Reference step margin under mismatch.**

The step is 1/176 of VDDQ, which is 10.72 mV at ``ff_n20C_1v89`` and leaves only
2.5% to the 11 mV limit. The poly head, not the body, dominates the unit mismatch
(6.3% over the square root of the width against 2.06% over the square root of the
area), so we kept four 5.73 um segments per unit rather than fewer, shorter ones.
Four mismatch samples of ``benches/ladder.sp`` at ``ff_n20C_1v89`` gave largest
steps of 10.82 mV to 10.85 mV. A longer unit would lower the mismatch further but
adds resistor capacitance that slows the settling above.

**Disturbance between the two selectors.**

The two selectors share the ladder, so the charge one hold capacitor draws during a
large code change moves the other reference as well. With odd parked at code 32 and
even stepping 0 to 63 to 0, odd moved by up to 71.6 mV at ``tt_025C_1v80``, 68.0 mV at
``ss_110C_1v71`` and 76.6 mV at ``ff_n20C_1v89`` (``benches/ladder.sp``, figure
``neighbour_kick_mv``). This is not fixed in the ladder. The training logic must not
judge the other slicer right after a large code change on either reference. The
recovery time of the parked reference has not been measured yet. A one-code step
settles in 17.0 ns at the typical corner and 19.9 ns at the slow corner.

Slicer and set-reset latch
--------------------------

Slicer held its previous decision behind a NAND latch
   The first ``sr_latch`` was a plain NAND set-reset latch driven straight from
   the StrongARM outputs. In the slicer testbench at tt_025C_1v80 the 5 mV
   resolution run failed (the measure of q rising found nothing), and a direct
   run of the same deck showed the slicer repeating its earlier decision for
   +5 mV after a -5 mV cycle. The NMOS that the NAND stack hangs on each slicer
   output has a channel or not depending on the held state, so one output
   carries more capacitance than the other and the slicer favours the decision
   already held. We buffered both outputs with inverters, whose state is the
   same at the start of every evaluation.

Hysteresis through the output pull-ups
   The first buffered latch still gated its output pull-ups straight from the
   slicer outputs. The slicer testbench, searching the threshold once after a
   low and once after a high decision, gave 4.5 mV of hysteresis at
   tt_025C_1v80, 2.4 mV at ss_110C_1v71 and 8.5 mV at ff_n20C_1v89. The
   pull-up turns on during the common-mode dip of the slicer outputs, and its
   gate capacitance depends on whether q is already high. We drive the pull-ups
   from a second inverter, so only the first inverters load the slicer. The
   same runs then gave 0.15, 0.20 and 0.15 mV, close to the 0.05 mV step of
   the search.

Offset sigma above 10 mV with the first sizes
   With a 4/0.3 um input pair and 2/0.15 um latch NMOS, 16 mismatch seeds at
   tt_025C_1v80 gave a raw offset sigma of 10.7 mV. At a 1.35 V common mode
   the input pair runs at a large overdrive and has little gain before the
   latch takes over. A 10 mV shift on one latch NMOS gate moved the input
   threshold by 3.9 mV at tt and 4.6 mV at ss, and the kit multiplies the
   threshold mismatch of a 2/0.15 um device by about 1.8. We moved the latch
   NMOS to 3/0.2 um and the input pair to 6/0.25 um, with a 6 um tail and a
   2.5 um PMOS latch to win back speed. The same 16 seeds then gave 8.1 mV at
   tt_025C_1v80 and 8.8 mV at ss_110C_1v71. The kickback on the reference
   rose from 7.7 to 10 mV, because it follows the area of the input pair.

Hysteresis from the output reset after upsizing
   After the latch grew, 1 um output reset PMOS no longer cleared the outputs
   in the low half period at ss_110C_1v71, and the hysteresis search gave
   2.0 mV. At 1.5 um it gave 0.2 mV. Widening the latch-source reset instead
   left 1.35 mV, so those stay at 1 um to spare the clock load.

Clock receiver, delay line and phase splitter
---------------------------------------------

Range bit doubling the load per node
   The first delay line doubled every step at range=1 by switching a second
   unit capacitor beside each code unit. At ff_n20C_1v89 and code 127 the
   loaded nodes then took over 200 ps each, the 625 ps pulse no longer settled
   between edges, and the high time at the output grew from 625 ps to 800 ps
   (direct ngspice run ``probe2.sp``, ff_n20C_1v89, range=1). We now build the
   line from two identical halves with the same code. At range=1 the clock
   runs through both, so every step doubles while the load per node stays that
   of range=0. At range=0 the second half is parked low by a transmission gate
   and a pull-down, so it draws no switching power.

Logic gates in the clock path
   The range selection was first made of NOR gates. The stacked pull-up made
   rising and falling edges unequal, and one NOR added 17 ps of high time at
   ff_n20C_1v89 (direct run ``probe5.sp``, code 0, range=1). The selection now
   uses transmission gates between pairs of inverters, and the change of high
   time through the whole line at code 0 fell to under 2 ps at ff.

Slow output edge
   A minimum inverter driving 20 fF at the end of the line changed the high
   time by -25 ps at ff_n20C_1v89 and +30 ps at ss_110C_1v71, because the
   ratio of rise to fall time turns over between those corners (direct run
   ``cal.sp``). Every node outside the loaded pairs now has a short edge, and
   the output driver and the phase splitter drivers have their pfets sized so
   that rise and fall match into their loads.

Receiver second stage out of saturation
   With 1 um pfet loads the first stage outputs sat at 0.88 V and the tail of
   the second stage had 0.14 V across it (``clk_rx.sp``, tt_025C_1v80, op
   point). The first stage loads were widened to 2 um.

Receiver at low common mode and the slow corner
   At ss_110C_1v71 with 1.2 V common mode and 200 mV peak differential, the
   high time of ``ck`` was wrong by 208 ps (``clk_rx.sp``, ss_110C_1v71). The
   input pair went into triode because its drains sit near 0.9 V while its
   gates reach 1.3 V, and the hysteresis had grown to 54 mV at that corner. A
   low-Vt input pair and a cross-coupled to diode load ratio of 2.1 brought the
   error to 9.2 ps at 1.2 V. A ratio of 2.4 gave 27 mV of hysteresis at tt but
   53 ps of duty error at ss and 1.2 V, so it was dropped. The hysteresis is
   now 18 mV at tt, 30 mV at ss and 9 mV at ff, short of 40 mV, and this is
   open. It rises with temperature about as fast as the thermal voltage,
   which suggests the wide input pair runs near weak inversion, but a 1 um
   pair kept a spread of two to one between ss and ff.

Skew of the complementary clocks
   The first full run of the delay line testbench (``delay_line.sp``,
   tt_025C_1v80) showed ``ckb`` falling 6.5 ps after ``ck`` rose and rising
   9.8 ps before ``ck`` fell. The true path has two inverters whose uneven
   edges cancel, while the complement path has a transmission gate and one
   inverter, so the output inverter's own rise and fall mismatch shows up
   directly. Its pfet had been widened to 6 um to trim the high time of
   ``ck``. With 5 um pfets in both output inverters the skew is within 2.5 ps
   at tt and 5.1 ps at ss (direct run ``ps.sp`` on the phase splitter alone,
   all three corners). The skew moves by about 15 ps per micron of pfet
   width, and stronger cross-coupled inverters did not reduce that.

First edge through the line
   The first rising edge after the op point came out 15 ps late and 7 ps
   short at code 127 (direct run ``e1.sp``, ss_110C_1v71), because the unit
   loads start from their op point charge. The second and third edges agree
   within 0.3 ps, so the testbench skips the first edge.

Runt first edge at high codes
   The first ss_110C_1v71 run of ``delay_line.sp`` lost its ``ck`` edges at
   range=0, code 125. The first pulse after the op point shrank in the heavily
   loaded line and the phase splitter dropped it, so edge 2 at ``ck`` belonged
   to edge 3 at the receiver (direct run ``c125.sp``). Later pulses were
   whole, with 630 ps of high time at ``ck``. The testbench now finds the
   matching edge in a window set by the delay at the previous code, and a
   failed measure no longer feeds a bad delay into the next run. At range=1
   the second edge was lost as well at codes 126 and 127, so the testbench
   now measures the third edge. The same runts will reach the slicers on the
   first edges after the clock has been parked.

High time at the slow corner
   The high time at ``ck`` shrinks as code rises at ss_110C_1v71. In the
   ss_110C_1v71 run of ``delay_line.sp`` it lost up to 40 ps at range=0 and,
   at range=1 where the pulse crosses both halves, 100 ps above code 69 and
   nearly 400 ps at code 120. At range=1, codes 126 and 127, no matching edge
   arrived before the end of the run, so that run reports two failed
   measures. At range=0
   the loss tracks the load of the last pair in each half, about 2 ps for
   each LSB unit, while the middle pairs add little. We think the pair
   argument fails at the edges of a loaded region, where the second node of a
   pair is driven by a slow edge and is slower than the first. Once the pulse
   has shrunk, the heavily loaded nodes no longer complete their swing and the
   loss grows quickly. This is open. Fixes to try are an unloaded pair after
   each half, so that every loaded region has the same boundary at both ends,
   fewer units on each node, and a duty restoring stage between the halves.

Time step
   A transient with a 50 ps print step moved the delay at code 64 by 54 ps
   against a 5 ps step, and a 20 ps step by 14 ps (direct run ``speed.sp``,
   tt_025C_1v80). The delay line testbench uses 20 ps to keep 256 runs a
   corner affordable. The steps it reports scatter by about 1.5 ps from code
   to code at tt, which we take to be time step noise because every unit is
   alike.

Testbench run time
   At 20 ps the delay line testbench needed about 33 minutes at tt and 36
   minutes at ss, measuring the second edge, and 36 minutes at ff measuring
   the third edge. The first tt run was stopped by
   the 30 minute limit of the simulator check before it printed anything. The
   private configuration sets ``patience = 3``, and the shared configuration
   will need the same for this testbench.

Lane measurement
----------------

**The shared bit grid misplaced the even eye.** The first lane measurement
folded both slicers' eyes on one grid of bit slots, placed at the mean of
all crossings of the slicer input. The forwarded clock's duty error gives
even and odd bits different crossing phases, so that grid sat between
them. On the tt waveforms of the first CI run it reported 147 mV for the
even eye over +-0.12 UI, where a direct search over those samples gave
100 mV. Each slicer's eye is now folded over two UI about its own clock
edges and labelled with the sent bit behind each edge
(``lanemeas.bits.half_rate_labels``), and it then reads 100.3 mV, equal to
the direct search. The same waveforms give 73.1 mV for the odd eye and a
worst width of 0.482 UI, against 79.8 mV and 0.515 UI before. The sweep in
the Lane codes note was measured with the first method.

**A broken RX clock stopped the whole lane measurement.** At ss the lane's
RX clock came out with 308 ps high in a 1350 ps period, so the
deserialiser made 9 words, and labelling the slicer samples failed. The
bench then printed nothing, not even the bit count. It now prints the bit
comparison and the energy first, and leaves out only the eye figures when
no eye can be folded, so their rows read as not measured
(``ss_110C_1v71`` waveforms of the third CI run, measured again).

**The first ss lane ran out of memory.** In the first CI run the ss lane's
ngspice was killed by the kernel at 3.7 GB while seven lanes ran at once.
The deck kept every node of a 140 ns transient. It now saves only the
vectors it writes, and a 4 ns piece of the deck then peaked at 1.5 GB
(direct run at tt).

**The RX clock drops pulses at ss.** In the CI run of 011c11a the ss lane's
``cke`` was high for 308 ps in a 1350 ps mean period, so pulses were lost
between the clock receiver and the slicers, and only 9 bits compared. The
cause is not isolated yet. The forwarded clock's duty error and the delay
line's loss of high time at ss (up to 40 ps at range 0) both shorten the
high pulse, and the delay-line bench has no complete ss run. No fix is in
place, and the ss lane rows stay open.

Logic
-----

The runs below are the slice bench (``make logic-tests``, an Icarus
testbench around a behavioural slice) and the link model's cases built
against the logic (``ulldq_model case`` with
``tests/cases/model/figures_good.json`` and three slices).

**The training codes let go one cycle early.** On the slice bench's
lossy-route case the delay output stepped one code away from its stored
value and back when training ended. Training dropped its override in the
cycle that stored the codes, so the bank's old value was the target for
one word clock. The override now also holds during the store cycle.

**Coarse centring paired runs cut by the line's end.** With the
clock-to-data phase 0.6 UI into the slice bench's sweep, training timed out
in step 4, and at 0.8 UI in step 2. Coarse centring took the even slicer's
widest run and then looked for the odd slicer's run next to it. At 0.8 UI
that odd run was cut by the start of the line. At 0.6 UI the pair sat so
near the start that the fine window was clipped and cut the odd run. A
single sweep now pairs each run with the other slicer's latest run and
keeps only pairs whose fine windows fit in the line. The sweep then trained
within 0.020 UI at all five phases.

**Wide eyes left no room for the duty trial.** With eyes 0.75 UI wide,
0.30 UI of duty error and 60 delay codes a UI against the register's 50,
fine centring timed out in step 4 on the slice bench. The line held only
one whole run of each slicer, so the UI, then taken from the spacing of run
centres, was not measured, and each slicer's window reached 25 codes either
side of its centre. The trial of 8 duty codes moved the odd run about 7
codes onto its window's end with either sign. The UI is now measured from
like edges of one slicer's runs, which a run cut by the line's end still
gives, and the odd window moves with the trial. The case then trained
within 0.013 UI with the UI measured as 60 codes.

**A stale UI register let the pairing span 0.7 UI.** After a run at 60
codes a UI, the next case (42.5 codes a UI, the ss step) timed out in step
3. The plausibility check on the measured UI was relative to the stale 60,
so it refused the true 43, and the pairing then took runs up to 30 codes
(0.7 UI) apart. The midpoint it chose left the slicers 0.34 and 0.36 UI off
centre. The check now uses a fixed nominal UI of 50 codes (38 to 75
accepted), and a measured UI more than an eighth from the assumed one
repeats the sweep. The case then measured 43 codes and trained within
0.020 UI.

**The duty range runs out on the model's test figures.** ``duty_030_tt``
and ``duty_030_ff`` time out in step 4. With these figures one duty code
moves the separation by about 0.5 delay codes (0.008 UI), so the full code
of -32 leaves 3 delay codes of separation against 0.30 UI, and the loop
ends in its time-out as planned. The plan asks for at least +-0.30 UI of
duty range, which these figures do not give. Nothing is changed in the
logic.

**The lossy route closes the eye's width first.** ``lossy_route`` timed
out in step 2, not in step 3, with the case's 1.5 ns pole (and so did
1.0, 0.7 and 0.5 ns). We swept the extra pole further: at 0.3 ns both
slicers' reference runs are 16 codes wide, at 0.35 ns 11 to 13, at 0.4 ns
8 to 10 with one slice failing coarse centring, and from 0.45 ns no delay
code is error-free at the implied reference or 8 codes from it. A pole
shrinks the eye's width below 0.25 UI before its height falls under 5
codes, so on this model a pole alone cannot make the reference step the
one that times out. A flat loss, which shrinks the height in codes and
keeps the crossings, should. The case is the model's, and no such route
was tried here. A later run on the model's newer sources timed out in step
3 on two slices and in step 2 on the third.

Pad above VDDQ and crossed corners
----------------------------------

**The driver pad rises above VDDQ.** On the first lane's waveforms the data
pad crept to 2.15 V at tt and 2.32 V at ff on runs of 1s and fell to 0.60 V
and 0.56 V on runs of 0s. The route's neighbours give about 10% near-end
crosstalk at the driver end, and the route meets its specified crosstalk, so
the driver has to live with it. ``benches/driver_stress.sp`` reproduces it
on the driver alone. Each code drives 40 ohm and 200 fF, and the termination
source lifts during runs of 1s and dips during runs of 0s. Three passes scale
each source until every pad peaks at VDDQ + 0.43 V and dips to 0.56 V, the
worst levels of the lane, at every corner. The bench then records, for every
pad-side device at every code, the largest drain-source voltage, the largest
gate voltage against either diffusion, and the forward and reverse bias of its
junctions. ``make stress`` runs it at the three corners.

We compare with the operating ranges in the SkyWater SKY130 PDK
documentation, *Device Details*, sections "1.8V NMOS FET", "1.8V PMOS FET"
and "P+ poly precision resistors":

.. list-table::
   :header-rows: 1

   * - Device
     - Range where the models are valid
   * - ``nfet_01v8``
     - VDS 0 to 1.95 V, VGS 0 to 1.95 V, VBS +0.3 to -1.95 V
   * - ``pfet_01v8``
     - VDS 0 to -1.95 V, VGS 0 to -1.95 V, VBS -0.1 to +1.95 V
   * - ``res_high_po``
     - 0 to 5.0 V between its ends, up to 500 uA per um of width (100 uA/um preferred)

The leg devices conduct both ways once the pad leaves the rails, so we take
the lower channel terminal of an NMOS and the higher one of a PMOS as the
source, and hold the gate to 1.95 V against either diffusion. A drain
junction is held to the same forward limit as the source, and its reverse
bias to 3.9 V, the most that VDS and VBS allow together.

**NMOS cascodes in the pull-down legs.** Before the change the pull-down
switch nearest the pad saw 2.32 V from drain to source and from gate to drain
at ff while ``gn`` was low, against 1.95 V (2.23 V at tt, 2.14 V at ss). Every
pull-down leg now starts with a 1.8 V NMOS cascode whose gate sits at
``vddq``. The cascode's source rises only to about ``vddq`` less a
threshold, so the switches below it see at most 1.75 V, and the cascode itself
sees 1.02 to 1.05 V with 1.87 V or less on its gate. To keep every leg at
about 110 ohm of switch (DR8), segment a has two devices of 15 um and the
stacks three of 22.5 um. The figures below are from ``make stress`` at commit
264cb16; the previous driver's column is from a copy of the same deck with
that driver's device list at codes 0, 1 and 3.

.. list-table::
   :header-rows: 1

   * - Devices
     - Quantity (V unless given)
     - Limit
     - Before, ff
     - tt
     - ss
     - ff
   * - cascodes ``Xnca`` to ``Xncd``
     - drain to source
     - 1.95
     - (none)
     - 1.05
     - 1.04
     - 1.02
   * - cascodes
     - gate to either diffusion
     - 1.95
     - (none)
     - 1.77
     - 1.68
     - 1.87
   * - cascodes
     - source junction, reverse
     - 1.95
     - (none)
     - 1.69
     - 1.57
     - 1.76
   * - all pad-side NMOS
     - drain junction, reverse
     - 3.9
     - 2.32
     - 2.23
     - 2.14
     - 2.32
   * - switches ``Xnsa``, ``Xnob`` to ``Xnod``
     - drain to source
     - 1.95
     - 2.32
     - 1.68
     - 1.56
     - 1.75
   * - switches
     - gate to either diffusion
     - 1.95
     - 2.32
     - 1.94
     - 1.83
     - 2.04
   * - arms ``Xnab`` to ``Xnad``
     - junction forward (stack node below ground)
     - 0.3
     - 0.34
     - 0.32
     - 0.27
     - 0.32
   * - weak pull-up ``Xpsa``
     - junction forward (drain above ``vddq``)
     - 0.1
     - 0.12
     - 0.24
     - 0.20
     - 0.26
   * - pull-up stacks ``Xpob`` to ``Xpod``
     - gate to either diffusion
     - 1.95
     - 2.32
     - 2.23
     - 2.12
     - 2.32
   * - pull-up stacks and arms ``Xpab`` to ``Xpad``
     - junction forward
     - 0.1
     - 0.51
     - 0.54
     - 0.48
     - 0.58
   * - ``Xpsa`` and arms
     - gate to either diffusion
     - 1.95
     - 1.96
     - 1.87
     - 1.78
     - 1.96
   * - poly units
     - end to end
     - 5.0
     - (not measured)
     - 1.18
     - 1.15
     - 1.24
   * - poly units
     - peak current (uA/um)
     - 500
     - (not measured)
     - 489
     - 402
     - 606

The de-emphasis rows hold with the cascodes (``signoff sim
signoff/ulldq.toml driver --corner C --samples 0`` at 5db64d5):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_110C_1v71
     - ff_n20C_1v89
   * - ``deemph_0_db``
     - 0.00
     - 0.00
     - 0.00
   * - ``deemph_2_db``
     - -1.91
     - -2.08
     - -1.73
   * - ``deemph_4_db``
     - -3.98
     - -4.29
     - -3.65
   * - ``deemph_6_db``
     - -5.95
     - -6.37
     - -5.51
   * - pull-down switch share (%)
     - 10.5
     - 13.1
     - 7.6
   * - pull-up switch share (%)
     - 15.8
     - 15.9
     - 15.9

The cascodes cost edge rate and pad capacitance. At tt the rise went from 36
to 96 ps, ``d`` to pad from 238 to 276 ps, and the capacitance the driver
adds with its pull-ups on from 303 to 417 fF (``signoff sim
benches/crossed.toml driver --corner tt_025C_1v80`` before and after). The
internal node between cascode and switch charges to about ``vddq`` less a
threshold on every 1, and the pad pays for it on the rising edge. The lane
has not been rerun with the new driver.

**What is still outside the ranges.** The pull-up side is unchanged and still
fails. A PMOS whose drain follows the pad above ``vddq`` forward-biases its
drain into the well at ``vddq`` by up to 0.58 V, and the stack switches with
``gp`` low see the whole pad voltage on their gate oxide. A cascode does not
help a PMOS, whose junction and gate stay on the pad side, and a thick-oxide
PMOS would still have the same junction. It needs an n-well that follows the
higher of pad and ``vddq``, with gate tracking, or a pull-up that stays on
through every 1 (next). Three smaller exceedances come from normal switching
and were there before the change:

- ``gn`` is kicked to 2.04 V at ff when the transition legs release and their
  stack nodes rise with the pad (2.09 V before).
- The node between data switch and arm in segments b to d dips to -0.32 V at
  ff and tt on the 1-0-1 pattern, against 0.3 V of forward bias.
- The poly units carry 606 uA/um at their peak at ff, against 500 uA/um. A
  held 0 at code 0 carries 284 (ss) to 381 (ff) uA/um, above the preferred
  100 uA/um.

A direct run of the ff driver deck that ``signoff sim`` writes, with extra
measures and no crosstalk at all, shows the pad kicked to 2.10 V at the
1-to-0 edge (2.02 V with the previous driver) and the pull-up stack drain to
2.38 V (2.29 V). ``gp`` rises 26 ps before ``gn``, and the pull-up switches'
gate-drain capacitance lifts the nodes behind the poly.

The same terminal arithmetic on the previous driver read 2.32 V across its
pad-side switch at ff, which is the pad's own peak over a grounded source, so
the check is live.

**Attempts on the pull-up side, not kept.**

- Pull-up arms tied on, so every pull-up leg stays on through a run of 1s and
  the pull-up is 40 ohm on every 1. With the pad still forced to 2.32 V at ff
  the pull-up gates saw 1.96 V and the junctions 0.22 V of forward bias. It
  also drops the transition-only pull-up of the plan, so it would need a
  review. Shown by ``driver_stress`` on a copy of the driver at ff.
- ``Xgpp`` halved and quartered, to slow the rise of ``gp``. The pad's peak
  at the 1-to-0 edge went from 2.10 to 2.02 and 1.96 V, and the stack drain
  from 2.38 to 2.23 and 2.09 V, while the fall time went from 32 to 44 and
  79 ps. Shown by direct runs of the ff driver deck. Not run at tt or ss.

**Crossed corners.** The driver keeps its de-emphasis rows and its switch
shares at every crossing of the Crossed corners note. The pull-up share
reaches 19.5% at ``ss_025C_1v80_rclow``, where slow switches meet low-res
poly, against 20%.

C++ route and block figures
---------------------------

**The first C++ step response carried a ramp.** The skin ladder's impulse
response has a tail with a time constant of about 160 ns. With an FFT
period of twice a 20 ns span (65 ns) the tail wrapped around, so the step
of ``route_dq`` began at 38 uV and climbed by about 0.5 mV a nanosecond
before the edge arrived. The onset search then took out only 71 ps of
delay. The period now also covers twelve time constants of the slowest
loss branch (about 2 us), and the step begins at 7 uV with 352 ps taken out
(``build/model/route_tool step channel/route_elements.txt route_dq --span
20e-9``).

**The launch deck took 3 min 20 s.** A 22 ns transient of the serialiser,
the forwarded-clock replica and three drivers, at a 2 ps step with Gear
integration, used 196 s of CPU at tt. A 15.5 ns run with a 10 ps output
step, trapezoidal integration and KLU gives the same pad crossings within 1
ps and takes 41 s (scratch runs of ``benches/launch.sp`` at tt).

**The block figures do not fit their CPU budget.** The driver, slicer,
ladder and launch decks took 280 s at tt, 281 s at ss and 364 s at ff on a
loaded machine, against about 4 minutes a corner for all the block figures.
KLU took the driver deck from 159 to 122 s and the ladder deck from 138 to
91 s at tt, with the same figures. The clock-units deck then ran for 22
minutes at tt on its own (``make figures``). The remaining cost sits in the
transients of the driver, ladder and clock-units decks, which the script
runs as they are.

**A recovered gmin step stopped the ff figures.** The first ff run failed
on ``Warning: Dynamic gmin stepping failed`` in the driver deck's operating
point, which ngspice then finds by source stepping. The script now fails on errors, failed
measures, a time step too small and an interrupted run, and no longer on
any line that contains "failed" (``benches/model_figures.py`` at
ff_n20C_1v89, run again).

**The clock-units deck has failed measures, so no tt figures file exists.**
Both ``make figures`` runs at tt stopped on the clock-units deck. The
first, on a working copy of the deck, reported a failed measure for ``full
range 0 base odd`` and an infinite pad crossing at range 1. The second, on
the committed deck, reported 42 failed measures (``meas_failures = 42``),
most of them at full rate and range 1. The script rejected both runs and
wrote no ``model/figures_tt.json``.

Link model
----------

No complete figures file exists yet, because the clock-units deck does
not run through to the end (below). The runs here therefore use figures
files of our own, kept out of the project. The development file has
synthetic figures throughout. The hybrid file has the tt driver, slicer,
ladder and launch figures from ``benches/model_figures.py``'s decks, the
clock-units deck's 1.6 Gb/s range-0 figures from its incomplete tt run,
and synthetic figures for the rest. Every ``ulldq_model`` run below used
16 slices unless it is a logic-bench case, which uses three.

**The driver's edge table ended 2 % high.** Sampled eyes at 0.8 Gb/s
showed a flat dip of about 190 mV, 500 ps long, every 10 ns in the even
slicer's samples. The moving average that spreads the route's step over
the driver's ramp summed one sample more than its width, so the table
ended 2 % above the step's final value. Old edges, which the model merges
into 5 ns buckets, stepped each time a bucket passed the end of the table.
The average is now taken over exactly its width, and a unit test holds the
table's final value to the step's (``ulldq_model run --slices 1``,
development figures).

**The wake lost its lock behind a late byte clock.** With the deserialiser
first modelled to load ``rx_byte`` half a byte after a byte completed and
to raise ``bclk_rx`` on the next byte's first bit, the words in flight
when the gate shut reached the FIFO only after wake. The first correct
word still came 11 word clocks after the wake command, but the checker
flagged the next word and dropped ``locked`` on every slice. The model now
follows ``levels/deserialiser.spice``: the word register loads with a
byte's last bit, and ``bclk_rx`` rises half a byte later. The wake then
locks after 10 word clocks with no code changed (``ulldq_model case --name
idle_wake``, development figures). The logic's wake therefore relies on
the RX byte clock taking a word's second byte within half a byte of its
last bit, which the transistor deserialiser does.

**Training on aligned PRBS biases the centring under crosstalk.** Every
slice trains on the logic's own PRBS7, and the sixteen slices start it
together, so each victim's neighbours send its own bits at nearly the same
phase while it trains. Their far-end crosstalk then moves every edge the
same way. Sampled on that same PRBS, the worst margin of 16 slices was
0.65 UI. With independent random words on every slice in mission mode it
fell to 0.28 UI, with each slicer's late edge 0.13 to 0.23 UI away and its
early edge 0.30 to 0.39 UI away, so the trained phase sat about 0.09 UI
late in the mission eye (``ulldq_model run``, development figures). On
the hybrid figures the same comparison gave 0.61 against 0.27 UI at tt
(-2 dB), and 0.44 against 0.075 UI with ss driver, slicer and ladder
figures (-4 dB), the late edge again the nearer one (a short program on the model's
library that measures both after one training, 16 slices). The model bench measures margins on independent
words, which is how the channel runs. A per-slice PRBS seed or phase in
the logic would let training see the mission eye. This is open, and it
decides ``margin_ui`` more than any other effect we have seen.

**A restart after training can miss its lock.** On the development
figures the rate change back to 1.6 Gb/s raised ``lock_fail`` on all three
slices (status 0x7081), and so did a plain restart at 1.6 Gb/s. The RX
FIFO's fill level is set at the restart that begins bring-up, while the
delay code still has its reset value of 64. Training moved the delay code
to 102, which puts the RX clock about 0.55 ns later there, and the
rotation search stored the latency that this fill level gave (5 words). A
later restart applies the trained code from the start, the FIFO starts
one word fuller, and the received words arrive at a latency of 6 words,
so the checker never matches at the stored one (a short program on the
model's library that trains both rates and restarts, logic of commit
47ecd9f, three slices). On the hybrid figures the
same cases passed, because there the first write fell on the same side of
a word clock both times. Storing the latency again after every restart, or
restarting once more before the rotation search, would remove the
dependence. While it stands, the ``rx_late`` case cannot show that the
checker sees a one-cycle slip, since a restart without the slip fails in
the same way on the development figures.

**The fine step times out when the duty code moves nothing.** At
0.8 Gb/s the duty adjuster sits ahead of div2, which uses rising edges
only, so the duty code does not move either slicer. A slice whose two
slicer centres differed by more than one delay code then timed out in step
4, because the duty trial changed nothing (slice 2 of 16, ``ulldq_model
run``, development figures, whose 0.8 Gb/s duty weights are zero). The
logic's fine step needs a way out when the trial has no effect at
0.8 Gb/s.

**The duty code ran out at ff step sizes.** With 0.30 UI of RX duty error
and the duty step scaled to 0.85 of the hybrid figures' step, the loop
reached code -32 and all three slices timed out in step 4
(``duty_030_ff``, hybrid figures). The same error trained out at the tt
and ss step sizes with codes -32 and -28, so the hybrid figures' step
leaves no range to spare at 0.30 UI. This needs the clock-units deck's
real duty weights before it can be judged.

**The lossy route reaches the reference step only in a narrow window.**
Behind a single pole the coarse step fails at about the same loss as the
reference scan. On the development figures, at -2 dB every slice trained
up to a 0.39 ns pole and coarse centring timed out from 0.40 ns. At -6 dB
they trained up to 0.54 ns and timed out at 0.56 to 0.58 ns, two of three
slices in the reference step and one in the coarse step. On the hybrid
figures the same settings timed out in the coarse step, and only -4 dB
with 0.50 ns put one slice in the reference step. The case keeps -6 dB
and 0.57 ns and fails on both files. A route that closes the eye in
voltage while keeping its width would separate the two steps, and a plain
loss does not.

**The clock-units deck does not run yet.** Under ``signoff sim`` with the
project's configuration the deck stopped on an unknown subcircuit
``duty_adjust``, which is not in the configuration's cell list. With the
cell added in a configuration of our own it ran for about 15 minutes of
CPU at tt and then stopped on ``RHS " inf" invalid``. Its range-1
figures were missing or negative (``ins_half_r1_base_odd_ps =
-1.6e13``). A second run, on the deck's later working copy, was still in
the clock-units deck when the bench's 30-minute limit stopped it. The
model bench and the logic bench therefore have no figures file to run
on.

**The circuit fault moves the margin on the hybrid figures.** With
segment b's pull-down arm wired to ``an3`` (``tests/faults/
circuit_deemph_arm.patch``), the driver deck read 0.04 dB at code 1 and
-1.02 dB at code 2 at tt, and ``margin_ui`` fell from 0.308 to 0.241 UI,
below the specification's 0.25 UI (driver and launch decks of the patched
netlist at tt, then ``ulldq_model run --half 0 --stretch 0 --wake 0`` on
the hybrid figures). This has not been run on a complete figures file or
at ss and ff.

**On the first complete tt figures the margins pass and the centring
cases mostly fail.** A later run of the block decks at tt, with
``duty_adjust`` added to the cells in a configuration of our own, printed
all 112 clock-units figures, although ``benches/model_figures.py``
rejected the run because the deck printed ``tdec`` twice with two values.
On those figures ``ulldq_model run`` gave ``margin_ui`` 0.277 UI,
``margin_half_ui`` 0.597 UI, ``wake_words`` 11, ``wake_code_changes`` 0
and ``margin_13db_ui`` 0.166 UI, in 142 s of CPU. The logic-bench cases
on the same file passed the rate changes, the RX slips, the wake and
``rate_duty``. They failed ``lossy_route`` (coarse step), and every case
that checks centring, because the duty loop left each odd slicer 0.04 to
0.08 UI late (worst 0.072 UI in the phase sweep), and ``duty_020_ss``,
``duty_030_ff`` and ``tx_duty_3ui`` timed out in step 4. The measured duty
weights of the odd slicer are 1.4, 20.8, 36.7, 68.9 and 131.3 ps for bits
0 to 4 and -249.8 ps for bit 5, so bit 0 moves it far less than its share,
and every duty bit also moves the even slicer by about 4.7 ps, which the
composition adds once for each set bit. With the circuit fault's driver
figures ``margin_ui`` fell from 0.277 to 0.162 UI. These figures come from
a deck still being changed, so they are not the bench's results.

**No de-emphasis code can be chosen at ss yet.** With the ss driver,
slicer and ladder figures and the hybrid file's tt clock figures,
``margin_ui`` came to 0.12 UI at code 0, 0.036 at code 2 and 0 at code 3,
and one slice timed out in step 4 at code 1 (``ulldq_model run --de N
--half 0 --stretch 0 --wake 0``). Every one of these margins is set by the
late edge, as in the note on aligned training above, so the sweep says
more about that bias than about the codes. ``make model-deemphasis``
repeats it on a complete ss figures file once one can be made.

RX clock path repair
--------------------

Runs named ``clock_path`` are ``signoff sim`` runs of ``benches/clock_path.sp``
through a private configuration that lists the same cells as
``benches/blocks.toml``, with ``--samples 0``.

Duty adjuster chosen between AND and OR by the sign
   The first ``duty_adjust`` took the falling edge from a trim line and the
   rising edge from a reference line through a majority gate of the two
   lines and the inverted sign bit, an OR for positive codes and an AND for
   negative ones. Its high time jumped from 567 ps at code -1 to 720 ps at
   code 0 (direct ngspice sweep of the cell at tt), because the two modes
   switch through different series stacks driven by the slow ends of the
   loaded lines. The output is now a set-reset latch set by the reference
   line and cleared by the trim line, so each edge always takes the same
   path.

Duty steps depended on where a unit sat
   With loads on both nodes of each pair and the low bits in the last pair,
   the step from code 15 to 16 was 20 ps at tt and 17 ps at ss against about
   8 ps elsewhere. The nfet switch passes the whole unit only to a rising
   node, so a unit weighed 9.4 ps on a rising node and 5.1 ps on a falling
   one at tt, and units early in the line weighed about 10% more. Loads now
   sit only on the nodes that rise when the line output falls, bits 5 to 3
   load every pair alike, and bits 2 to 0 are spread along the line. The
   reference line runs on the inverted clock so that it times its edge
   through the same kind of node. The same sweep then gave steps of 7.8 to
   9.6 ps at all three corners and a high time at code 0 within 8 ps of the
   input's.

Operating point at ff with the pair parked high
   The first ``clock_path`` run at ff stopped with ``Transient op failed``.
   With both legs parked high the clock drivers' pull-down stacks have no
   path to either rail. With ``rshunt=1e12`` a plain operating point
   converged but the transient's did not, so the deck now sets
   ``rshunt=1e10``. The tt and ss runs quoted in the block notes still had
   1e12, which moves no node by a measurable amount.

Every run wrote the same waveform file
   ``wrdata clock_path_$run.dat`` wrote a file named ``clock_path_``,
   because ngspice read ``$run.dat`` as the variable name. The deck now
   writes ``clock_path_{$run}.dat``.

Carry step cut a pulse inside the delay line
   Stepping the delay code from 64 to 63 while the clock ran left a 200 ps
   runt at the line output at tt (``clock_path`` at tt, full rate, range 0,
   37.6 ns). Bit 6 loaded the first eight pairs of each half and bits 5 to 0
   the rest, so an edge halfway through the line met the new low bits ahead
   of it and gained up to 0.8 ns while the next edge did not. Every pair now
   holds 4, 2 and 1 units of bits 6, 5 and 4 and one unit of a lower bit, so
   a carry changes each pair by at most one unit.

First opening after power-up
   With the receiver enabled at 2 ns and the gate first opened at 5 ns,
   ``clk_rx`` at ss missed 6 of the first 8 pulses. Its bias had been on for
   only 3 ns, and the route still carried a differential of -0.2 V from the
   operating point, where the park latch has no state. The bench now enables
   the receiver at 0.2 ns, opens the gate once for bring-up and resets the
   RX dividers before the counted openings, as bring-up does in the logic.
   The receiver is enabled after the operating point because with the pair
   parked high it has nothing to decide on there.

The RX clock at ss after the gate opens
   ``clock_path`` at ss still loses pulses (``lost_pulses`` 14, slip 5).
   In the first counted opening after a 7 ns park, ``clk_rx`` gave pulses of
   920, 470 and then about 340 ps high in a 1250 ps period, and
   ``duty_adjust`` at code 0 dropped two of them (15 to 30 ns of the full-rate
   run). Later in the run the high time recovers to about 550 ps, but the
   range-1 line then drops pulses at codes 63 and 127. At tt the same
   openings give 510 to 590 ps and no pulse is lost anywhere. The pair
   reopens from VDDQ and its common mode falls over the route's slow tail,
   so the receiver's rise and fall delays differ most in the first periods,
   and at ss the loaded lines do not carry pulses much below 400 ps. This is
   the cause of RV1 that is left. The fixes to try are a receiver whose rise
   and fall delays match from 1.3 V to VDDQ of common mode at ss, and loads
   whose delay does not depend on how long their node was high.

First edge after a reopening comes early
   At every corner the first RX edge after a reopening comes 0.37 to 0.44 ns
   before the steady delay would put it (``first_edge_ps``), because the pair
   starts from no differential and the first toggle crosses at once. The
   model's wake case must carry this shift for the first bits.

Edges still in flight taken for lost pulses
   The first count of ``clock_path`` at tt gave 6 lost pulses, all at range
   1 and code 127. There the path from the gate to the slicers takes about
   10 ns at tt, more than the 8.75 ns that the bench parks between
   openings, so the last pulses had not arrived when the next opening was
   counted. The
   measurement now counts the RX side 3 ns past each reopening (0.8 ns at
   the receiver), before any new edge can arrive there, and leaves out a
   last opening at code 127. The same tt waveforms then give no lost pulse.

Bench time far above the budget
   ``clock_path`` took 56 minutes a corner at tt and ss and 65 at ff on one
   core of a loaded machine, against about 6, and ``clock_units`` 36
   minutes at tt against about 4. The route and the whole RX clock path cost
   about 5 to 7 s of CPU for each simulated nanosecond, and the line's own
   delay of about 2 ns at code 0 (4 ns at range 1) sets how long each code
   must stand. Neither bench has been cut down yet.

Last decision of the unit bench outside the run
   The first ``clock_units`` run at ss failed its measure of the odd slicer
   at delay 64, full rate and range 0. The transient ended 20 ps after the
   last setting, before that edge's decision. The unit and sweep decks now
   run 1 ns longer. The ss run quoted in the block notes is the one that
   failed.

Base delay drifts during the unit bench
   At tt the base insertion measured in the first setting was 4.8 ps (even)
   and 6.0 ps (odd) lower than the same setting measured again before the
   delay bits (``check_full_r0_rebase_*``). Every delay weight taken against
   the first base therefore carries that offset. The second base is printed
   as a check and is not yet used by the composition.

Lane cost
---------

The transistor lane is one ngspice transient of 1841 transistors, 206 kit
resistors and capacitors, three routes and the bench sources. We profiled it
at tt on copies of its deck run straight in ngspice with ``rusage all``, and
changed the bench so that a compared bit costs less than half the CPU it
did. No block of the slice and no route netlist was changed. The machine
ran other simulations beside ours throughout, at a load average of 7 to 9
on 8 cores, and that inflates every CPU time here. The old lane took
2083 s in these conditions against the 24 minutes measured alone, and two
runs with the same iteration count differed by 15%. Iteration and
time-point counts do not depend on the load, so the comparisons below lean
on them.

**Where the time goes.** Reading and expanding the deck takes 13 s and the
operating point 11 s (654 iterations), together about 22 s a run. The rest
is the transient, and loading the transistors is 70 to 73% of it in every
run. Linearising the 27 saved vectors onto the 1 ps print step and writing
them takes 2.6 s, and reading them back in Python 1.6 s, so the print step
and the saved vectors were left as they were. The old deck spent its first
20 ns as follows.

.. list-table:: First 20 ns of the lane deck, tt (direct ngspice runs)
   :header-rows: 1

   * - Byte source and step control
     - Time points
     - Rejected
     - Iterations
     - Transient CPU
   * - XSPICE source (trtol cut to 1), 5 ps cap, as in 0b304ec
     - 5734
     - 680
     - 18633
     - 333 s
   * - PWL source (trtol 7), 5 ps cap
     - 4414
     - 50
     - 14723
     - 281 s
   * - PWL source, 20 ps cap
     - 2489
     - 480
     - 9484
     - 189 s
   * - PWL source, 50 ps cap
     - 2342
     - 512
     - 9032
     - 180 s
   * - PWL source, no cap
     - 2311
     - 507
     - 8964
     - 172 s
   * - PWL source, no cap, ``bypass=1``
     - 2329
     - 525
     - 9020
     - 131 s
   * - PWL source, no cap, ``method=gear``
     - 2687
     - 603
     - 10219
     - 190 s
   * - PWL source, 50 ps cap, ``abstol=1e-10``
     - 2326
     - 500
     - 8887
     - 155 s
   * - PWL source, 50 ps cap, ``itl4=30``
     - 2342
     - 512
     - 9032
     - 157 s

Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole
circuit, and the 5 ps cap came from the stand-in lanes' XSPICE events. With
neither, the lane takes 40% of the time points and half the iterations. A
point still takes 3.9 iterations on average, and neither ``abstol`` nor a
larger ``itl4`` changed that, so the rejected points are truncation-error
rejections and not failed Newton loops. Gear integration took more points.

**Block groups.** Each group was swapped for its stand-ins from
``tests/cases/standins/`` in 40 ns runs of the new deck, with ``set
xtrtol=7`` so that the stand-ins' XSPICE models leave trtol at 7. The
stand-ins change the time steps as well, so the table compares the device
load per Newton iteration. A stand-in carries some cost of its own, so each
figure is a lower bound, and the groups add up to 8.9 of the 11.2 ms.

.. list-table:: Device load per iteration, tt, 40 ns runs (full lane 11.18 ms)
   :header-rows: 1

   * - Group swapped out
     - Transistors
     - Load saved per iteration
   * - RX clock (``clk_rx``, ``delay_line``, ``phase_split``)
     - 393
     - 2.64 ms (24%)
   * - RX reference and termination (``ref_ladder``, both ``ref_select``, three ``odt``)
     - 370, and 179 kit resistors and capacitors
     - 2.31 ms (21%)
   * - TX logic (word clock, ``clk_gate``, serialiser, ``fwd_clock``)
     - 470
     - 1.91 ms (17%)
   * - RX data (both ``strongarm`` and ``sr_latch``, deserialiser)
     - 308
     - 1.63 ms (15%)
   * - Drivers (three ``tx_driver``)
     - 300, and 24 kit resistors
     - 0.37 ms (3%)
   * - Every block (route and bench sources left)
     - 0
     - 11.01 ms (the rest is 0.17 ms)

The cost is spread over the slice. The static reference path costs nearly
as much as the clock path, most likely because the slicers' kickback moves
its nodes at every decision, so bypass seldom skips its switches.

**Changes to the bench.**

- The bytes come from eight PWL sources through 200 ohm, with 60 ps edges.
  They change in phase with the rising edge of ``bclk_tx`` at tt (10.09 ns,
  then every 5 ns), which is half a byte from the serialiser's capture on
  the falling edge. The bench reads the sent bytes at the capture edges and
  fails when a byte changed within 1 ns of one, and it prints the smallest
  distance as ``byte_clearance_ps``.
- The step is capped at 10 ps. With no cap the RX clock came out 13 ps late
  (below), while the data path moved by 2 to 5 ps.
- ``.options bypass=1`` skips reloading a transistor whose terminals did not
  move. It cut the device load by 30% at the same iteration count.
- The lane sends 30 bytes and compares 192 bits at tt.
- The stand-in lane keeps its 5 ps cap, because its XSPICE models still
  share breakpoints with the bench sources.

**Accuracy.** The RX clock is the part that moves. Its 64 delay stages add
up their truncation error, so we compared the slicer clock edges from 20 to
40 ns with the old deck's (same stimulus, direct ngspice runs, tt).

.. list-table:: Slicer clock edges against the old deck, 20 to 40 ns, tt
   :header-rows: 1

   * - Step control (PWL source, ``bypass=1``)
     - ``cke`` later by, mean (max)
     - ``cko`` later by, mean (max)
     - Iterations
   * - 10 ps cap (adopted)
     - 2.5 (3.4) ps
     - 5.0 (7.1) ps
     - 20805
   * - 50 ps cap
     - 12.8 (16.5) ps
     - 15.7 (31.0) ps
     - full run only
   * - 50 ps cap, ``chgtol=1e-15``
     - 5.3 (7.0) ps
     - 9.0 (11.7) ps
     - 22669
   * - 10 ps cap, ``reltol=2e-3``
     - 0.9 (1.6) ps
     - 5.3 (8.9) ps
     - 18924

A looser ``reltol`` saves 9% of the iterations, which we did not take for a
general loss of accuracy. On the whole run at tt the new deck gives the same
bits and the figures below on the first 138.3 ns, which is the stimulus of
the old run. The slicer input at every slicer clock edge agrees within
2.2 mV (even) and 3.1 mV (odd) and never changes sign, and ``dq_rx`` agrees
within 2.2 mV everywhere after 20 ns.

.. list-table:: Same stimulus, old and new deck, tt, first 138.3 ns (26 bytes)
   :header-rows: 1

   * - Figure
     - Old deck (0b304ec)
     - New deck
   * - bits compared, errors
     - 160, 0
     - 160, 0
   * - eye height even / odd (mV)
     - 100.3 / 73.1
     - 99.0 / 76.3
   * - eye width even / odd (UI)
     - 0.482 / 0.543
     - 0.482 / 0.547
   * - phase error even / odd (UI)
     - -0.104 / 0.082
     - -0.104 / 0.078
   * - energy, slice / forwarded clock (pJ/bit)
     - 15.12 / 32.19
     - 15.13 / 32.19

The odd eye gains 3.2 mV because its clock is 3.4 ps later on a slope of
about 1 mV/ps, 0.08 UI from its centre.

**Before and after.** Both runs are ``signoff sim signoff/ulldq.toml lane
--corner tt_025C_1v80 --samples 0`` under ``/usr/bin/time -v``, with the CPU
of ngspice and Python together.

.. list-table:: Lane cost, tt
   :header-rows: 1

   * - Run
     - Simulated
     - Bits compared
     - CPU
     - CPU per compared bit
   * - Old deck (0b304ec, 26 bytes)
     - 138.3 ns
     - 160
     - 2083 s
     - 13.0 s
   * - New deck (30 bytes)
     - 158.3 ns
     - 192
     - 1136 s
     - 5.9 s

The new run took 19999 time points (723 rejected) and 80039 iterations.
The row of the plan (3 CPU s a bit) is not met. Scaled by the ratio of the
old lane's two measurements (13.0 s here, 9 s alone) the new lane would
take about 4 s a bit alone, but that is an estimate. What is left is 1841
transistors loaded 4 times a point at 127 points a nanosecond, and about
a quarter of the simulated time (the RX clock's late start and the 32
skipped bits) compares no bit.

**New deck at every corner.** Each run is ``signoff sim`` of the lane
bench at the corner given, with ``--samples 0``, on the new deck. The pad
figures are the highest and lowest voltage of ``dq_tx`` from three byte
periods after the first TX byte-clock edge to the end of the run.

.. list-table:: Lane figures of the new deck (30 bytes, 158.3 ns)
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_110C_1v71
     - ff_n20C_1v89
   * - ``bits_compared``, ``bit_errors``
     - 192, 0
     - 72, 10
     - 200, 0
   * - ``pad_max_v``, ``pad_min_v``
     - 2.148, 0.595
     - 2.001, 0.618
     - 2.312, 0.559
   * - ``byte_clearance_ps``
     - 2413
     - 2123
     - 2096
   * - ``eye_height_mv`` (even / odd)
     - 76.3 (99.0 / 76.3)
     - -367.5 (-117.6 / -367.5)
     - 73.1 (154.1 / 73.1)
   * - ``eye_width_ui`` (even / odd)
     - 0.482 (0.482 / 0.516)
     - 0 (0 / 0)
     - 0.618 (0.618 / 0.655)
   * - ``phase_error_ui`` (even / odd)
     - 0.104 (-0.104 / 0.094)
     - nan
     - 0.258 (0.028 / 0.258)
   * - ``energy_pj_per_bit``, ``energy_clock_pj_per_bit``
     - 15.13, 32.19
     - 12.26, 26.75
     - 18.21, 39.18
   * - CPU, CPU per compared bit
     - 1136 s, 5.9 s
     - 1032 s, 14.3 s
     - 1216 s, 6.1 s

At ss the RX clock path of this deck still drops pulses (``cke`` starts at
87 ns with high times of 124 to 324 ps), so the ss figures are those of a
broken clock and the eyes come out closed. The pad rises 0.35 V above VDDQ at
tt, 0.29 V at ss and 0.42 V at ff.

The stand-in lane (``make lane-standin``) runs in 83 s of CPU. With the
stand-ins' own codes (delay 70, references 32 and 32) it compares 216 bits
with no error, as the old deck did with 184. With the transistor codes of
``benches/lane_codes.json`` both decks show 7 errors.

Lane cost failures
------------------

**No step cap meant a 1 ps cap.** The first deck without a cap kept the
print step of 1 ps as its only step argument, and ngspice then takes that
step as the maximum step, so the run was slower than with the 5 ps cap. We
stopped it after 10 minutes (direct run, 20 ns, tt). The deck now gives its
cap explicitly.

**The RX clock came out late with no cap.** The first full run of the new
deck, with a 50 ps cap, put ``cke`` 14 ps and ``cko`` 14 ps later than the
old deck on average, and the even eye fell from 100.3 to 83.5 mV while the
odd one rose from 73.1 to 84.5 mV. The data path moved by 2 to 5 ps. The
delay line adds up the truncation error of its stages, as its own bench
found for its step. A 10 ps cap brought the clock within 3.4 ps (``cke``)
and 7.1 ps (``cko``) for 10% more iterations (direct 40 ns runs and the
full run of the new deck, tt).

**No eye at 30 bytes.** The same run compared 192 bits and printed no eye:
``106 slicer samples at latency 51 run past the 124 sent bits of their
half``. Each half of a PRBS7 stream is the other half shifted by 64 bits.
With 124 bits in each half the odd slicer's samples matched the even half
with no error over 55 samples, and the correct odd half over all 106, and
the equal rate went to the wrong half, which was tried first. Giving a tie
to the match over more bits fixed that run, but a later run with 21 bit
errors on the repaired clock path of the main line (private configuration
with ``duty_adjust`` added, tt, old codes) failed the same way, because the
clean alias then had the lower rate. ``lanemeas.bits.half_rate_labels`` now
tries only the latencies that give every sample a sent bit, and a test
covers both halves with and without errors.

**The lane on the repaired clock path.** After the rebase we ran the new
deck on the main line's RX clock path (``duty_adjust``, RX div2 and the
pair parked high) through a private configuration that adds
``duty_adjust`` to the lane's cells, with the codes of
``benches/lane_codes.json`` (duty 0). At tt ``cke`` started at 10.8 ns
instead of 20.8 ns, with 512 ps high against 795 ps for ``cko``, and 21 of
192 bits were wrong with the slicers 0.46 (even) and 0.38 UI (odd) off centre. At ss 101
bits compared with 5 errors. The codes need training on the new path. The
byte source still cleared the capture edges by 2431 ps (tt) and 2101 ps
(ss), the pad reached 2.214 and 0.597 V at tt and 2.056 and 0.628 V at ss,
and the runs took 1440 s and 1377 s of CPU.

Logic training at 0.8 Gb/s and on a short line
----------------------------------------------

The slice bench runs below are ``make logic-tests`` or copies of its
testbench that hold only the new cases. The model runs are ``ulldq_model
run --slices 3 --stretch 0 --wake 0`` on block figures that carry the
clock units measured at ff (not committed), and ``ulldq_model case --name
all`` on ``tests/cases/model/figures_good.json``.

**The duty code moved neither slicer at 0.8 Gb/s.** On the ff clock units
every slice timed out in step 4 at 0.8 Gb/s, 35,056 words into bring-up.
At that rate the duty adjuster sits ahead of the RX div2, which takes only
rising edges, so the trial left the separation as it was. The slice bench
let the duty code act at both rates and never showed it. Fine centring at
0.8 Gb/s now ends after the first scan with the delay at the mean of the
two centres and duty 0, and the slice bench's duty code acts only at
1.6 Gb/s. The same model run then trained every slice at 0.8 Gb/s in
23,984 words (``margin_half_ui`` 0.673). On the slice bench, with the
slicers 66 ps apart on the ff step, they ended -0.048 and 0.004 UI from
their centres against the check's 0.05 UI.

**Rounding the mean up cost margin on the model.** The even slicer's
0.048 UI in that case comes from rounding both run centres and their mean
down. We tried rounding the mean up on a half code, which gave -0.032 and
0.021 UI on the slice bench. On the ff clock units it moved every slice
one code late at 1.6 Gb/s, towards the shorter side of the model's eyes,
and the worst margins of slices 1 and 2 fell by 0.03 to 0.035 UI. The mean
is rounded down again.

**Coarse centring needed more than 2 UI of line.** A pair was kept only
when both slicers' half-UI windows fitted in the line, which needs
(2 + e) UI of line for e UI of duty error. The review's copy of the slice
bench with 2.12 UI of line (the ff step) and 0.6 UI eyes timed out in step 2 at
phases +0.34, +0.40 and +0.46 UI with 0.30 UI of duty error, and at +0.46
UI with 0.20 UI. The first sweep paired at the assumed 50 codes a UI, and
the repeated sweep at the measured 60 codes found no pair. The rule is
dropped, and the fine windows are clipped at the line's ends.

**Without that rule the narrow-window case came back.** The first slice
bench run without it timed out in step 4 at the 0.6 UI step of the old
phase sweep, the case that first brought in the rule. The chosen pair
held an odd run that began 2 codes above code 0 at the implied reference.
At the trained reference the bench's eye is 1.35 codes wider on each
side, so it reached code 0 and was cut in the fine scan. Pairs whose runs both keep an
eighth of a UI from the line's ends now win over all others, and a pair
nearer an end is taken only when no such pair exists. The old sweep then
trained within 0.020 UI, and the new 10-step sweeps on the ff step within
0.016 UI (0.20 UI of duty error) and 0.021 UI (0.30 UI).

**The trial window followed the separation.** After the scan at duty 0 the
odd window moved by the separation, at most 8 codes, while the trial of 8
duty codes moved the eye by 8 times the gain. The review's copy of the
slice bench with 0.8 UI eyes at 60 codes a UI timed out in step 4 at 1.0 delay code a
duty code with 2.5 codes of separation, and at 1.2 with 2.5 and 4 codes.
The odd window now moves by the trial's expected 8 codes. All 18 cases of
the grid (eyes 0.75 and 0.8 UI, gains 0.7 to 1.2, separations 2.5 to 6
codes) then trained within 0.025 UI in ``make logic-tests``.

**The 1.6 Gb/s margin on the ff clock units moved with the trial window.**
With the new window, slice 0 took one more loop scan and trained one delay
code later (66 against 65) with the same duty and reference codes, and
``margin_ui`` fell from 0.258 to 0.223 UI (0.262 to 0.228 UI with 2032
bits). A build with only the old trial window gave 0.258 again. The odd
slicer's late edge at the 1e-12 rate sits about 0.2 UI nearer than its
early one on these figures, while training centres on the error-free run,
so one code changes the worst margin by about 0.035 UI. This is open. The
verdicts of the model's cases on ``figures_good.json`` did not change.

Lane on the model's codes
-------------------------

**The clock-units deck read as a failed run.** The first ``make figures``
with the split deck stopped with ``tdec is printed as 7.52e-09 and as
8.18e-09``. The deck's own measures print once for every setting, and the
figures script takes a name printed twice with two values as an error. The
script now reads only the deck's echoed figures (``ins_``, ``check_`` and
``meas_failures``). The next ``make figures`` at tt wrote
``model/figures_tt.json``.

**The clock-units deck set the bench's time.** As one deck it took 36
minutes at tt on one core, longer than every other block deck together. Its
four rate and range runs are independent, so the figures script now writes
four decks and runs every deck side by side. ``make figures`` at tt then
took about 20 minutes of wall time on a loaded machine and 2296 s of CPU,
1595 s of it in the four clock-units decks. The CPU is unchanged and still
far past the plan's 4 minutes a corner (``clock_path_cost``).

**The block figures stop at ss.** ``signoff sim signoff/ulldq.toml model
--corner ss_110C_1v71`` failed in the clock-units deck at full rate and
range 1, with ``measure tdec when(WHEN) : out of interval``. The edge that
the deck waits for never reaches the slicer, which is the pulse loss of the
ss clock path (``clock_path_ss``). The model rows are therefore not
measured at ss. At ff the same bench met every model row (``margin_ui``
0.273, ``margin_half_ui`` 0.663, ``wake_words`` 11, ``wake_code_changes``
0, ``margin_13db_ui`` 0.125).

**The model's eye was closed against an open lane.** The first comparison
on a lane waveform of the lane-cost runs (tt, test figures) gave -611 mV
for the model against 76 mV for the lane. The lane's first bit was placed
at the earliest offset at which the pad, read at mid-bit, agreed with every
sent bit. That agreement holds over a plateau almost a UI wide, so the
first bit landed 275 ps early, which a cross-correlation of the two
``dq_rx`` records showed. The bit edge is now the middle of the plateau,
and the two records then line up within 5 ps. The model's eye was still
closed, because each lane clock edge was labelled from the model's own
sampling instant, and the test figures put that instant a UI away from the
lane's. The model is now folded about the lane's own slicer clock edges
with the lane's own labels, as the lane folds itself, which gave 83.5 mV
against 76.3 mV on that record.

**The model misplaces the odd slicer's clock on the lane.** The tt lane on
the model's codes (de-emphasis 1, references 29 and 30, delay 75, range 0,
duty -8) compared 192 bits with 2 errors. The even slicer sampled 0.027 UI
from its eye centre with a 170.5 mV eye, and the odd slicer 0.361 UI from
its centre, where its eye reads -37.7 mV although it is 0.487 UI wide. Both
trained references sit 27 to 28 mV from the middle of their eyes. The codes
came from ``ulldq_model run`` on the figures of the lane bench's own tt
decks, and the lane ran with them as ``ULLDQ_CODES`` (``signoff sim
signoff/ulldq.toml lane --corner tt_025C_1v80``). The even slicer's
agreement points at the odd slicer's duty path, either the duty code's
composed weight (the clock-units deck measures each duty bit alone, and the
code -8 sets three of them) or the forwarded clock's own duty error, which
the route passes and the clock-units deck, fed from ideal pads, does not
see. This is open under ``prbs_typical``.

**The ff lane finds no operating point.** In the CI run of 5be69bc the ff
lane bench trained on the model (delay 60, duty -8, references 25 and 25)
and then stopped in ngspice with ``Transient op failed, timestep too
small`` at a node of the forwarded-clock driver ``xckn``. With the pair
parked high, ``clk_rx`` has no defined state at the operating point, which
the clock_path bench at ff met first and passed only with ``rshunt=1e10``.
The lane deck carries no such aid yet, so the ff lane is open under
``lane_ff_operating_point``. The same CI run's model bench gave
``margin_ui`` 0.277, ``margin_half_ui`` 0.597 and ``wake_words`` 11 at tt,
and the ss model and lane benches stopped in their block figures.

Model against the lane
----------------------

The lane runs below are ``signoff sim signoff/ulldq.toml lane --corner
tt_025C_1v80 --samples 0`` with the codes given as ``ULLDQ_CODES``, or
copies of the deck that such a run wrote, changed as each note says and
run with ngspice alone. The model runs are ``ulldq_model run --slices 16
--half 0 --wake 0 --stretch 0`` and the logic bench is ``benches/logic.py``,
both on ``model/figures_tt.json``.

**The odd slicer's clock on the lane was early because of the lane's
operating point.** On the lane of the model's codes (de-emphasis 1,
references 29 and 30, delay 75, duty -8, 2 errors in 192 bits) the spacing
from each ``cke`` edge to the next ``cko`` edge grew from 380 to 442 and
476 ps over 25 to 50, 50 to 90 and 90 to 158 ns, and the odd slicer sampled
0.28 to 0.39 UI ahead of its eye centre in each of those spans. A copy of
that deck cut at 50 ns with the pair saved showed ``ckp_tx`` at 0.870 V at
the operating point. The park latch of ``clk_gate`` (``pk``, held by its
keeper while ``c4`` is low) can settle either way there, and in this deck
it came up with the pair's positive leg driven low, so the ODT's current
flowed in that leg's route until the first clock edge released it. The
route's slow skin branches then keep the received legs apart, by 0.13 V at
10 to 20 ns and 0.08 V at 40 to 49 ns, and the received pair was high for
464 to 520 ps of each period instead of about 625 ps. The same deck with
``.ic v(xslice.xgate.pk)=1.8`` came up with both legs high, and its
``cke`` to ``cko`` spacing held at 604 to 607 ps over the whole record
(delay 77, duty 0). The lane bench needs the park latch defined at the
operating point. The clock_path bench starts the same way, so its
``high_time_ps`` of 510 ps at tt may carry the same offset.

**The model's falling clock edges were 48 ps late.** The model took the
forwarded clock's route delay from the start of a rising ramp, and took
the falling ramp's half out of the falling edges, so every odd sampling
instant was half the difference of the two ramps (48 ps at tt) later than
the pair's crossing. Both edges now come from the pair (below), and a unit
test holds the falling edge to its launch spacing with unequal ramps.

**The clock-units deck's bit-6 reading of the odd slicer is not the
line's.** It put the odd slicer 27.5 ps ahead of the even one at delay 64,
against 31.6 ps behind at code 0, so the composed odd clock stepped back
28.6 ps from code 63 to 64. The first full sweep at tt (block notes) kept
the odd slicer 23 to 44 ps behind the even one at every code from 65 to
127, and a deck of the forwarded pair with the whole RX clock path at a
fixed delay 77 put ``cke`` to ``cko`` at 659.4 ps against 657.5 ps at code 0.
Training centres a run in delay codes, so the step moved the odd slicer
about 33 ps off its eye centre on the model (bring-up at -2 dB, 0.053 UI),
and the logic bench failed every centring case. Each delay bit now takes
the even slicer's weight on both slicers.

**The duty bits carried the deck's drift.** The deck read the even slicer
4.5 ps later in every duty setting than in the base setting, although the
duty code moves only the falling edge, and the model added that to both
slicers once per set bit. Each odd duty bit is now read against the even
slicer of the same setting, which gives 16.1, 32.1, 64.6, 127.7 and
-254.5 ps for bits 1 to 5 at tt, 8 ps a code as on the duty adjuster's own
bench. Bit 0 reads -3.5 ps, the wrong way. It is measured right after the
-32 setting and is probably caught the same way as bit 6, but nothing else
gives its weight, so the model uses it as read.

**A TX duty error grows on the way to the receiver.** The lane deck with the
park latch defined, cut at 40 ns with the clock path saved (delay 77, duty
0), had ``gclk`` high for 613.7 ps, the pair high for 612.9 ps at the TX
pads and 590.8 ps at the RX pads, and ``cke`` to ``cko`` at 609.9 ps. The
pair deck with the gate's output lightly loaded had 633.8, 626.9 and
624.2 ps and 659.4 ps. The serialiser's load on ``clk_gate``'s output
takes about 20 ps of high time off ``gclk``, and the route makes the pair's
12 ps TX error about 34 ps at the receiver. The launch deck stands in for
the gate with two larger inverters and reads 3.7 ps of TX error, so the
model's TX duty is 8 ps short of the lane's. The model now finds each
pair crossing by toggling both legs through its route, which passes the
DC level and takes 10 dB off the fundamental, so the 3.7 ps of the launch
figures arrives as 6.7 ps (``ulldq_model run``, pair arrivals in its log).
``benches/fwd_pair.sp`` measures the decision spacing behind the whole
pair (661.3 ps at tt at delay 0, a spread of 4.7 ps over eight periods),
and the model adds its difference from the launch and clock-units
prediction to the odd slicer when the figures carry it. No figures file
carries it yet.

**Aligned training PRBS put the slicers late in mission data.** Each slice
now loads its own PRBS7 state from the SEED register at bring-up, and the
model seeds neighbours 48 bits apart. With the notes above applied,
``margin_ui`` was 0.279 UI before the seeds and 0.442 UI with them, and
the even slicers' distances to their early and late 1e-12 edges, 0.13 to
0.23 UI apart before, differ by at most 0.06 UI with every change of this
section in place (``margin_ui`` 0.417 UI).

**The model's trained phase is early in the lane's own eye.** With the
model's codes of the middle slice before the pair arrivals (delay 70, duty
-4, references 30 and 30) the model's own slicer input on the lane's
stimulus, folded at the model's sampling instants with the lane's eye
code, put the even slicer 0.075 to 0.109 UI and the odd slicer 0.097 to
0.105 UI ahead of the eye centre for two neighbour alignments. The eye centre at a fixed alignment of three
PRBS7 streams is not the centre that training finds on its own seeds, and
the band and the reference do not explain it (0.067 to 0.099 UI at 0 mV
and with the reference at the eye's middle). The lane's ``phase_error_ui``
is taken on one such alignment.

**The trial window of the duty loop assumes one delay code per duty code.**
With the corrected duty weights one duty code moves the odd slicer 0.67
delay codes at tt. The phase sweep then timed out in step 4 at 6/8 UI,
where both trial scans found no pair; the same case trained with the duty
steps scaled by 1.25 and by 1.5 (a copy of the model). After the pair
arrivals changed, the phase sweep passed at every phase, so the case no
longer shows it. The window rule is a training step and was not changed.

**The lossy route still times out in the coarse step.** ``lossy_route`` ends
in step 2 on all three slices, as before these changes.

**The lane on the corrected model's codes is still off its eye centres.**
Three lane runs at tt, 30 bytes each, gave the figures below. The first
used the codes of the model with the falling-edge fix and the first
composition change, before the seeds (de-emphasis 1, references 29 and 29,
delay 77, duty 0). The second is its deck with the park latch defined at
the operating point. The third used the middle slice's codes of the model
with every change of this section but the pair arrivals (references 30 and
30, delay 70, duty -4); with the pair arrivals the model gives duty -3,
which was not run on the lane.

.. list-table:: Lane at tt on the model's codes
   :header-rows: 1

   * - Codes (delay, duty)
     - Deck
     - Errors
     - Even slicer
     - Odd slicer
   * - 77, 0
     - lane bench
     - 0 in 192
     - -0.011 UI, 199.3 mV
     - +0.206 UI, 39.1 mV
   * - 77, 0
     - park latch defined
     - 0 in 200
     - +0.049 UI, 174.9 mV
     - +0.126 UI, 132.0 mV
   * - 70, -4
     - lane bench
     - 2 in 192
     - +0.130 UI, 41.4 mV
     - +0.406 UI, -40.4 mV

A positive phase error means the slicer samples ahead of its eye centre.
With the seeds, training moved the delay code from 77 to 70, about 86 ps
earlier, which the lane's own eye does not follow (previous note). On the
deck with the park latch defined, the odd slicer sat 0.077 UI (48 ps)
further ahead than the even one. The model spaced the two slicers 650 to
653 ps apart at these codes, and the lane 605 ps. The TX duty of the real gate
output explains about 22 ps of it at the receiver (the note on the TX duty
error), and the rest is not explained. The references sat 25 to 39 mV
below the middle of the lane's eyes in every run. On the lane's own clock
edges the model's slicer input gave eye middles within 7 mV of the lane's,
so the difference lies in where the reference scan settles on the model,
which was not traced further.

Lane cost, second pass
----------------------

We profiled the lane again after the cascoded driver and ``duty_adjust``
went in, changed the transient's tolerances, and gave the operating point a
warm start away from 25 C so that the ff lane runs. No block and no route
netlist changed. The profile runs are copies of the lane deck run straight
in ngspice with ``rusage all`` for 40 ns at tt on the model's tt codes
(de-emphasis 1, references 29 and 30, delay 75, range 0, duty -8). The
machine ran other benches beside ours at a load average of 8 to 16 on 8
cores, and the time to expand the same deck varied from 9 s to 38 s
between runs, so CPU times here are inflated and noisy. Iteration and
time-point counts do not depend on the load, and the comparisons lean on
them.

**Where the time goes.** Reading and expanding the deck takes 17 to 21 s in
our runs and the operating point 267 iterations (dynamic gmin
stepping), about 6 s. The transient of 16389 equations then spends 70% of
its time loading the devices, 12% factoring, 5% in truncation error and 4%
solving, at about 4 iterations a time point. The first 40 ns took 5311
points (307 rejected) and 21122 iterations.

The 10 ps step cap sets the step. We wrote every time point of ``cke`` and
found 74% of the steps at the cap from 20 to 40 ns, and 82% even before the
gate opens, when only the TX clocks and the byte sources move. Another 8% are under 2 ps, right
after the corners of the bench's PWL and pulse sources, which are
breakpoints. The lane therefore costs about 118 points a nanosecond
whatever the data do, and a step schedule that is tight only where the
clocks cross would not help, because some clock edge is in flight at
every instant (the 800 MHz clock, the TX dividers, the stages of the
delay line and the slicers).

.. list-table:: Candidates on the first 40 ns at tt (direct ngspice runs, same stimulus, against the 10 ps cap at default tolerances)
   :header-rows: 1

   * - Step control
     - Points
     - Iterations
     - ``cke`` shift, mean (max)
     - ``cko`` shift, mean (max)
     - Decisions changed
   * - 10 ps cap, default tolerances (lane before)
     - 5311
     - 21122
     - 0
     - 0
     - 0
   * - 10 ps cap, ``reltol=2e-3``
     - 4834
     - 19333
     - -0.3 (1.0) ps
     - -0.7 (2.3) ps
     - 0
   * - 10 ps cap, ``reltol=2e-3 abstol=1e-10 vntol=1e-5`` (adopted)
     - 4837
     - 18880
     - -1.6 (3.0) ps
     - -0.7 (2.4) ps
     - 0
   * - 10 ps cap, ``reltol=3e-3``
     - 4730
     - 18867
     - -0.6 (1.2) ps
     - -2.2 (4.2) ps
     - 0
   * - 11 ps cap, adopted tolerances
     - 4554
     - 17892
     - +0.2 (1.0) ps
     - +2.0 (4.5) ps
     - 0
   * - 12 ps cap, ``reltol=2e-3``
     - 4287
     - 17560
     - +3.2 (4.4) ps
     - +3.8 (5.6) ps
     - 0
   * - 20 ps cap, ``reltol=2e-3``
     - 3287
     - 14374
     - +19.5 (23.3) ps
     - +26.0 (40.6) ps
     - 0

The decisions are the signs of the slicer input at each slicer clock edge
from 20 to 40 ns. The bench takes the third row, which saves 11% of the
iterations and keeps both slicer clocks within 3 ps. A 12 ps cap would
save 17% but moves the clocks by up to 5.6 ps, and 11 ps with the adopted
tolerances saves 5% more than the bench but moves ``cko`` by up to 4.5 ps.
The shifts at 12 ps and 20 ps both fit a clock error that grows with the
square of the step.

**What was not taken.**

- Fewer skipped bits. The first three received words after the RX clock
  starts hold 8 of the 10 errors of the tt run, so a shorter skip adds
  bits only by counting start-up errors. Skipping 24 instead of 32 bits
  would add 8 bits at the same error count, about 4%.
- Fewer bits. The lane compares 192 bits in 158.3 ns, and the fixed part
  (start and wake) would weigh more on a shorter run.
- A cheaper start. Reading the deck and the operating point take about
  2% of a run at tt.
- Fewer saved vectors. Writing and reading the 27 vectors takes under 5 s.

The largest fixed cost is in the clock path, not in the bench. The gate
opens at 3.3 ns, ``cke`` makes one pulse at 11.1 ns and then none until
20.06 ns, and the first RX byte-clock edge comes at 21.0 ns (tt run below).
About 17 ns of every lane run therefore pass before the first received
word, on top of the 32 bits that the comparison skips.

**The ff operating point.** At ff the cold start fails in dynamic and true
gmin stepping and in source stepping, and the transient operating point
then stops with ``timestep too small`` at a node of ``xckn``. The same deck
with the ff models at 25 C converges in 306 iterations. Its operating point
has ``park`` low, so the forwarded pair sits at full differential and ``clk_rx`` has a defined input. From those node
voltages as a nodeset, the -20 C operating point converged in 22
iterations. The bench now runs an operating point of its own deck at 25 C
first whenever the corner is at another temperature, and includes every
node voltage of it as a nodeset (``lane_nodeset.spice``). A nodeset only
starts the iteration, so the result is the operating point at the corner's
own temperature. That operating point, like the tt one, has the pair
unparked, which the section on the model against the lane found to keep
the received legs apart for over 100 ns at tt. Both tt runs below start
the same way, so their comparison holds, but the ff figures carry that
start.

.. list-table:: Whole lane before and after, same codes and stimulus (``signoff sim signoff/ulldq.toml lane --samples 0`` with ``ULLDQ_CODES``)
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ff after
   * - ``bits_compared``, ``bit_errors``
     - 192, 2
     - 192, 2
     - 200, 1
   * - ``eye_height_mv`` (even / odd)
     - -37.7 (170.5 / -37.7)
     - -37.2 (167.5 / -37.2)
     - 74.8 (144.7 / 74.8)
   * - ``eye_width_ui`` (even / odd)
     - 0.388 (0.388 / 0.487)
     - 0.385 (0.385 / 0.488)
     - 0 (0 / 0)
   * - ``phase_error_ui`` (even / odd)
     - 0.361 (0.027 / 0.361)
     - 0.363 (0.029 / 0.363)
     - not measured
   * - ``energy_pj_per_bit``, ``energy_clock_pj_per_bit``
     - 16.69, 35.46
     - 16.69, 35.48
     - 19.92, 42.95
   * - ``pad_max_v``, ``pad_min_v``
     - 2.211, 0.597
     - 2.212, 0.597
     - 2.358, 0.556
   * - ``byte_clearance_ps``
     - 2431
     - 2431
     - 2111
   * - Time points (rejected), iterations
     - 19701 (546), 81324
     - 18782 (129), 75564
     - 18836 (119), 80333
   * - ngspice CPU (reading and analysis), whole command CPU
     - 1804 s, not recorded
     - 1488 s, 1463 s
     - 1617 s, 1619 s
   * - ngspice CPU per compared bit
     - 9.4 s
     - 7.7 s
     - 8.1 s

The tt before run is the lane run behind the README's tt figures (same deck
apart from the tolerances). On the whole run the slicer clock edges of the
two tt runs agree within 3.1 ps (``cke``) and 2.5 ps (``cko``) after 20 ns,
the slicer input at every edge within 1.9 mV with no change of sign, and
every received word is the same. The iterations fell by 7%. The CPU fell
by 18%, but the before run read its deck in 52 s against 17 s, so the
machine was busier then and most of the rest is load. The plan's 3 CPU s a
bit is not met, and these tolerances cannot meet it. What is left is
2533 transistors loaded 4 times a point at about 118 points a
nanosecond, with the step held at 10 ps by the delay line's accuracy.

**The ff lane on the model's ff codes.** The ff column ran on the codes that
the lane bench trained at ff in the CI run of 5be69bc (de-emphasis 1,
references 25 and 25, delay 60, range 0, duty -8), given as ``ULLDQ_CODES``.
The cells netlist is the same as in that run, and neither the block decks
nor the model nor the logic had changed up to 5d86a6a, where these runs
were made. The model has changed on the main line since. We started the training
again at ff and stopped it, because its block decks all run at once and
this run had two cores. The lane found its operating point in 21
iterations and compared 200 bits with one error. Both eyes are open (144.7
and 74.8 mV), but the trained references sit 74.9 mV (even) and 98.2 mV
(odd) below the middle of their eyes, about 7 and 9 ladder steps, so
neither slicer has a reference 24 mV inside its eye, the widths read 0 and
the phase errors are not measured. The model's references at ff are
therefore open under ``prbs_every_corner`` and the eye rows. The warm
start added about 16 s for the 25 C run and 34 s of nodeset iterations
to the 1619 s of the command (2863 nodes, which ngspice loads slowly).

**Attempts at the ff operating point.** Each was an operating point of the
ff lane deck run straight in ngspice.

- ``rshunt=1e10``, as in the clock_path bench, and ``rshunt=1e8``: gmin
  and source stepping failed as before, so no node floats that a shunt
  can hold.
- 40 source steps without gmin stepping failed. With Sparse instead of
  KLU, dynamic and true gmin stepping failed as with KLU, so the solver's
  pivoting is not the cause.
- A nodeset on the eight nodes of ``clk_rx`` for one output state, and
  one on ``park``, ``ckt`` and ``ckbt`` for a pair at full differential:
  the direct iteration and gmin stepping still failed.
- ngspice's transient operating point with a 2 ns supply ramp and 10 ps
  steps over 4 ns had not finished after 10 CPU minutes, and we stopped
  it. A start from a ramp would also leave the reference hold capacitors
  to settle during the lane.
- The ff models at 25 C converged, and a nodeset of every node from that
  run converged at -20 C, as above. A nodeset of only the 1667 nodes
  inside the slice had not converged after 10 CPU minutes, so the bench
  keeps every node.
- With the park latch held high by ``.ic v(xslice.xgate.pk)`` as well as
  the warm-start nodeset, so that the pair starts parked, the -20 C
  operating point failed in dynamic gmin stepping, and we stopped it in
  true gmin stepping. Holding the latch and first stage of ``clk_rx``
  (``xa``, ``xb``, ``o1n``, ``o1p``) in one state as well failed the same
  way. A parked start at ff is open.

Clock bench cost
----------------

The clock-units deck gives the model its clock insertion delays, and the
clock_path bench checks the RX clock path for lost pulses, divider slip and
the duty range. Both cost far more than the plan allows, so we profiled them
at tt and changed their schedules. No cell of the slice was changed. Runs
named below are ``signoff sim`` of private configurations that list the
same cells as ``benches/blocks.toml``, with ``--samples 0``, and their CPU is
ngspice's own analysis time from ``rusage all``. Other simulations shared
the machine throughout (load average 5 to 13 on 8 cores), which inflates
every CPU time here, so point and iteration counts are given beside them.

**Where the time goes.** Shorter copies of both decks were run at tt, and
blocks were taken out of copies to split the device load per Newton
iteration.

.. list-table:: Profile of shortened copies, tt
   :header-rows: 1

   * - Copy
     - Simulated
     - Points (rejected)
     - Iterations a point
     - Transient CPU
     - Load a iteration
   * - clock units, full rate, range 0
     - 15 ns
     - 1630 (0)
     - 3.8
     - 72.0 s
     - 9.11 ms
   * - the same without slicers, latches and deserialiser
     - 15 ns
     - 1630 (0)
     - 3.6
     - 52.2 s
     - 6.85 ms
   * - the same without the line and phase splitter
     - 15 ns
     - 1630 (0)
     - 3.6
     - 14.9 s
     - 1.95 ms
   * - clk_rx and the pad sources only
     - 15 ns
     - 1618 (0)
     - 2.9
     - 1.0 s
     - 0.16 ms
   * - clock_path, bring-up and first opening
     - 25 ns
     - 3039 (150)
     - 3.8
     - 177.0 s
     - 11.77 ms
   * - the same with the TX side, route and ODT only
     - 25 ns
     - 3348 (331)
     - 3.4
     - 25.8 s
     - 1.62 ms

The delay line carries 54% of the clock-units load, the slicers, latches
and deserialiser 25%, duty_adjust with div2 and the rate mux 20% and clk_rx
2%. Loading the transistors is 78% of the transient. The 10 ps cap sets the
step: with a 50 ps cap the same copy took 526 points and 30.4 s. In the
clock_path copy the route and drivers alone take 134 points a ns, more than
the cap allows, and the receive side adds 86% of the load. Reading the deck
takes 4.4 s and the operating point 332 iterations (3.4 s) in the unit
deck, and 1151 iterations (15.6 s) in clock_path, whose parked pair gives
the receiver nothing to decide on.

**The step cap stays at 10 ps.** The line adds up the truncation error of
its stages, so we held range 1 at code 64 in a copy of the unit deck for 17
ns and compared the insertion delay of its third even edge.

.. list-table:: Solver options on the insertion delay at range 1, code 64, tt
   :header-rows: 1

   * - Options
     - Points
     - Transient CPU
     - Change
   * - 10 ps cap (the decks' own)
     - 1850
     - 84.6 s
     - 7863.0 ps
   * - 20 ps cap
     - 1003
     - 49.5 s
     - +29.4 ps
   * - 30 ps cap, bypass
     - 737
     - 33.0 s
     - +74.2 ps
   * - 50 ps cap
     - 580
     - 33.5 s
     - +174.3 ps
   * - 50 ps cap, bypass, ``chgtol=1e-15``
     - 1265
     - 51.3 s
     - +23.7 ps
   * - no cap, bypass, ``trtol=1``
     - 1380
     - 56.9 s
     - +18.0 ps
   * - no cap, bypass, ``newtrunc``
     - 507
     - 26.1 s
     - +216.6 ps
   * - 10 ps cap, bypass
     - 1850
     - 69.8 s
     - -0.9 ps
   * - 10 ps cap, bypass, ``abstol=1e-10 vntol=1e-5``
     - 1850
     - 69.1 s
     - -0.1 ps

The error grows about as the square of the cap, and none of the coarser
caps or truncation settings we tried came within a picosecond. Bypass with the looser tolerances
looked free on this copy, but over a whole full-rate run at range 0 it moved
every one of the 30 figures by -1.7 to -2.8 ps (mean -2.3 ps) for 42% less
time (``cu_ref0`` against ``cu_byp0``, tt). The unit weights moved by -0.3
to +1.0 ps. The unit deck therefore keeps the plain solver. The clock_path
deck uses bypass with those tolerances, because none of its rows rests on a
picosecond.

**Unit deck schedule.** Each setting used to last 5 to 8.75 ns whatever it
changed. A setting now lasts one and a half periods of its block's input,
then that block's delay scaled by ``pace``, then 200 ps: duty_adjust's for
the base and duty settings and the line's at the code for the delay
settings. A marker source steps at every setting, so the measurement reads
the schedule back from the run instead of repeating its arithmetic. The
figures script sets pace 1.1 at tt, 1.0 at ff and 1.5 at ss, which is also
the deck's default. A measured edge that has not left its block before the
next setting fails with a message naming pace. At pace 1.1 the smallest
margin left at tt was 375 ps (full rate, range 0), 580 ps (range 1), 539 ps
(half rate, range 0) and 696 ps (range 1). At ff and pace 1.0 the four
runs measured every figure with at least 769 ps left, in 1760 s
(``cuff0`` to ``cuff3``). The ss pace rests on an earlier ss run of the old
deck, whose insertion delays were 1.34 times those at tt; the new deck has
not been run at ss. The four rate and range runs stay four transients: each must start with
the line empty and the dividers reset, which a reset gives, and the model
and lane benches run them side by side, so they wait only for the longest.

**The first edge after a change remembers the last pulse.** The deck took
the first edge to enter the block after a change. Its opposite edge before
it had entered at the old code, and the measured edge moved with it: code 64
at range 0 read 59.9 ps short on the odd slicer, and code 32 25.1 ps short
on the even one (``cu_ref0`` against ``cu_fin0``, tt). In the committed tt figures the odd slicer at
code 64 sits 27.5 ps before the even one, while at code 0 it sits 31.6 ps
after it. The deck now takes the first edge whose opposite edge also
entered after the change. Taking the edge one period later moved no figure
by more than 2.0 ps (``cu_new0`` against ``cu_new0b``, both with bypass,
tt). The new figures put the odd slicer 34.0 ps after the even one at code
64, and duty bit 0 weighs 7.9 ps against 1.3 ps before (``cu_fin0``). The
model took the old weights, so its odd slicer sat about 60 ps early at
codes 64 and above. The tt lane's codes (delay 75, duty -8) use both bit 6
and the duty bits, so this may be part of the odd slicer's error under
``prbs_typical``, which we have not rerun.

**Half-rate duty settings read a period off.** The first whole run of the
new deck gave three half-rate duty settings 2500 ps (even) and 1250 ps (odd)
short. Edge counts are taken as a mean times the vector length, which came
out a hair under a whole number, and ``floor`` and the parity test then
picked the wrong edge of duty_adjust's output. The counts are now rounded
first (``make figures`` at tt, run 2 of the clock-units deck).

**The base still drifts.** The second base setting reads 11.2 ps (range 0)
and 22.7 ps (range 1) above the first on the even slicer (``cu_fin0``,
``cu_fin1``), and a later edge of the same setting reads the same, so this
is no single-pulse memory. It comes after the duty settings, and we have
not found its cause. The composition uses the first base, and
``check_*_rebase_*`` keeps the difference in view.

**The sweep follows the unit deck.** The full sweep that ``make
clock-compose`` compares with the composed table now takes its edges by the
same rule and its dwell from pace, and reads its schedule back from the code
sources. A copy that ran only its first six codes at tt measured every one,
with steps of 10.0 to 14.2 ps and 2072 ps of margin left (``sw_short``).
The whole sweep was not run, so the composition error in the open items is
from the old decks.

**clock_path in one run.** The old bench ran four transients a corner
(157.5 ns and three of 97.5 ns) and exited 1 at every corner, because at
range 1 its schedule moved the code from 64 to 63 before an edge had crossed
the line. It now makes one transient of 182.5 ns at every corner.

- A bring-up opening and a divider reset, then four counted openings whose
  eight enable edges sit 0/8 to 7/8 of a period after a whole period.
- Full rate at range 0 and then range 1, each opened at code 0 and stepped
  to 63, 64 and 127 while running, so the insertion delays at the shortest,
  middle and longest code come from one opening and the carry from 63 to 64
  is made with edges in flight.
- Half rate at range 1 after a divider reset, reopened at code 127, shut,
  and reopened four periods later with edges still in the line.
- Every span is sized for ss, and every code change that is not a single
  step waits for the line to drain with the gate shut.

Each slicer clock edge is traced back through the line and duty_adjust to
its pad crossing, and it counts for a code only if that code held from its
entry to its exit of the block. A block whose exits do not match its entries
in number between two drained points gives no delay at all, because pairing
in order is then wrong. Lost pulses and the slip are counted at every
reopening after a park of at least 8 ns and at the end, added over the
spans between divider resets, and after a reset the first edge sent must
reach the even slicer first.

**Duty steps at code 127 lost pulses.** The first tt run took the duty
steps at code 127. At duty -32 the receiver's 490 ps pulses left duty_adjust
260 ps wide and the line dropped two of them, so the run reported 2 lost
pulses and a slip of 2 (``clock_path`` at tt, first run). The steps now run
at code 0, as before. A long code with a strongly negative duty code is an
operating point the line cannot carry at tt.

**Duty figures moved with the receiver.** Taken from the odd slicer's
insertion delay, the duty steps read a largest step of 0.078 UI with 15
reversals in the second tt run. The receiver's high time grew from 480 to
557 ps over the 55 ns after the reopening (the route's slow tail), and an
insertion-based change mistakes that for duty. duty_adjust's own falling
edge delay stayed at 142 to 143 ps at duty 0 over the same time. The bench
now takes the duty code's effect as the change of that delay, from the
receiver's falling edge to duty_adjust's, which gives 0.401 UI, 0.0133 UI
and no reversal on the same run. The step is composed from the six unit
weights over all 63 pairs of adjacent codes, the ends are measured, and the
composed code 31 agrees with the measured one within 0.5 ps.

**The gate passes one edge after its enable falls.** ``first_edge_ps``
counted an opening's sent edges up to the enable's fall and missed the edge
the gate had already latched, so two openings read as unmatched. Edges now
count up to the next opening.

**Figures at each corner.** Each run is ``signoff sim`` of the clock_path
bench at the corner given, with the measurement of the final commit (run
again on the tt and ss waveforms).

.. list-table:: clock_path figures
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_110C_1v71
     - ff_n20C_1v89
   * - ``lost_pulses``, ``divider_slip``
     - 0, 0
     - 5, 5
     - 0, 0
   * - ``duty_range_ui``, ``duty_step_ui``
     - 0.401, 0.0133
     - not measured
     - 0.370, 0.0170
   * - ``first_edge_ps``
     - -449
     - -462
     - -374
   * - ``high_time_ps`` (full rate, range 0, code 0)
     - 500
     - not measured
     - 526
   * - insertion at range 0, codes 0, 64, 127, even (ps)
     - 4439, 5209, 5992
     - not measured
     - 3429, 4097, 4766
   * - insertion at range 1, codes 0, 64, 127, even (ps)
     - 6327, 7880, 9440
     - 8524, 10450, 12320
     - 4862, 6191, 7530
   * - ``line_high_change`` at range 0 and 1 (ps)
     - 12.9, 17.0
     - not measured, 80.7
     - 3.5, 4.7
   * - CPU
     - 1019 s
     - 903 s
     - 1096 s

At ss the receiver gave 342 to 355 ps pulses early in the first counted
opening, duty_adjust dropped two of them and the line three more, so the
range-0 delays and the duty figures are not measured there and the bench
exits 1. Range 1 and half rate lost nothing at ss. This is the pulse loss
of ``clock_path_ss``, on today's cells.

**Before and after.** The old times are those recorded for the ``make
figures`` run at tt of "Lane on the model's codes" (2296 s in all), and the
old clock_path time is from "RX clock path repair". Our own ``make
figures`` run with one deck at a time ran past the 30 minutes that its
generated configuration allowed, so the unit runs were timed again on their
own, and the script now allows an hour.

.. list-table:: CPU a corner at tt
   :header-rows: 1

   * - Deck
     - Before
     - After
     - Run
   * - clock units, full rate, ranges 0 and 1
     - 372 s, 528 s
     - 325 s, 401 s
     - ``cu_fin0``, ``cu_fin1``
   * - clock units, half rate, ranges 0 and 1
     - 447 s, 622 s
     - 475 s, 647 s
     - ``cu_fin2``, ``cu_fin3``
   * - driver, as run for the model
     - 145 s (134 s in ``drv_ref``)
     - 29 s
     - ``drv_t10``
   * - slicer, ladder, launch
     - 28 s, 112 s, 43 s
     - unchanged
     -
   * - clock_path
     - 56 min (four runs)
     - 1019 s
     - ``clock_path`` at tt

The model now runs the driver deck with a 10 ps cap and trapezoidal
integration. Against the deck's own 2 ps cap and Gear integration that moved
the levels the model takes by at most 0.17 mV, the rise time by 0.84 ps and
the fall time by 0.01 ps, and the de-emphasis by at most 0.002 dB.

Neither target is met. The block figures take about 2060 s at tt against
the plan's 4 minutes, 1848 s of it in the unit deck, and clock_path takes
1019 s against 6 minutes. The unit deck simulates 372 ns instead of 428 ns,
but the wait for the opposite edge, which the figures need, gave back most
of the saving at half rate. What is left is simulated time: each of the
seven delay bits at four rate and range settings must hold while an edge
crosses a line of 2 to 5 ns, the cap holds every nanosecond to at least 100
points, and the device load does not shrink without simplifying a block.
The unit weights of the duty code measured within 2.2 ps of each other at
both ranges and within 1 ps of zero at half rate, so measuring them at
range 0 and full rate only would take about a quarter off the unit deck,
which is for the plan to decide.

RX clock path at ss
-------------------

Runs named ``clk_rx`` are ``signoff sim benches/blocks.toml clk_rx
--samples 0`` at the corners of the limits, and ``signoff sim
benches/crossed.toml clk_rx --samples 0`` at the crossings. Direct runs are
ngspice decks on the same corner headers.

Receiver pair out of saturation at the top common mode
   The old ``clk_rx`` had an nfet pair with diode-connected pfet loads. At
   ss_110C_1v71 its operating point with no differential put the pair's
   drains at 0.96 V and its sources at 0.89 V at a common mode of 1.71 V,
   so 0.08 V was left across the pair, against 0.40 V at 1.3 V. At
   ss_n20C_1v71 the drains sat at 0.73 V and the sources at 0.71 V, and the
   second stage's tail had 15 mV across it, which is why that crossing made
   no edge at the top. With 200 mV peak at 800 MHz the delay from the pads
   to ``ck`` at ss_110C_1v71 fell from 739 ps at 1.3 V to 603 ps at 1.71 V
   (direct run), so while the common mode falls after a park every edge is
   moved by a different amount. The first stage now has kit poly loads
   (res_high_po, 0.69 um by 11 um) that drop about 0.45 V, a standard-Vt
   pair whose body effect raises its threshold to about 0.8 V at the top,
   and a cross-coupled nfet pair on its own tail for the hysteresis. The
   delay now moves by 13 to 26 ps over the whole common-mode range.

No hysteresis from the first poly-loaded stage
   The first cut had a cross-coupled pair of 2 um on a quarter of the
   pair's current and 4.4 kohm loads. Its stage gave under 1 mV of
   hysteresis and the 16 to 20 mV at ``ck`` came from the output keepers (direct run at
   ss_110C_1v71), because the pair's transconductance times the load was
   below one. A wider cross-coupled pair (8 um), a tail of three quarters
   of the input pair's and 5.7 kohm loads give a loop gain near two.

Hysteresis spread over corners
   The hysteresis is lowest at ff_110C_1v71 at the top common mode and
   highest at ss_n20C_1v89. With a cross-coupled tail of half the pair's it
   was 41 mV at tt and 22 mV at ff_110C_1v71 at the top, where the parked
   pair's 15 mV of ripple then made edges (``parked_high_errors`` 35). With
   three quarters it is 37 mV there and 77 mV at ss_n20C_1v89, below a
   quarter of the 400 mV peak-to-peak swing. Wider input pairs and longer
   loads did not narrow the spread of about two to one.

Rise and fall of the second stage
   With the poly-loaded first stage the second stage's mirrors, on 44 uA
   each, gave ``ck`` a rise 29 ps faster than its fall at ss_110C_1v71. The
   mirror node falls through the diode-connected pfet more slowly than it
   rises, and the two opposite mirrors do not cancel it all. Tails of four
   units bring it to 15 ps at ss and at most 8 ps elsewhere, and with the
   header below it is at most 14 ps at every corner.

Current while disabled
   With ``en`` low the old and the new receiver both drew 93 uA at
   ss_110C_1v71 and 214 uA at ff_n20C_1v89 (direct run with 800 MHz at the
   pads) while ``ck`` stayed low. Both legs sit high, so both nfets of the
   first mirror stage conduct around their idle tail and carry current from
   the diode-connected pfet to the pull-down that holds ``o2a`` low. A pfet
   header on that mirror, off with ``en`` low, brings it to 21 nA.

.. list-table:: ``clk_rx`` after the change (``clk_rx`` runs, 200 mV peak)
   :header-rows: 1

   * - Corner
     - Hysteresis at 1.4 V, at the top (mV)
     - High time at 1.3 V, at the top (ps)
     - Rise minus fall delay, worst (ps)
     - Rise delay at 1.3 V, at the top (ps)
     - Parked high, errors
   * - tt_025C_1v80
     - 64.7, 57.0
     - 622.8, 623.1
     - 2.2
     - 513, 496
     - 0
   * - ss_110C_1v71
     - 64.2, 59.5
     - 630.4, 630.6
     - 5.6
     - 617, 604
     - 0
   * - ff_n20C_1v89
     - 63.6, 51.1
     - 620.1, 620.2
     - 4.9
     - 418, 392
     - 0
   * - ss_n20C_1v71
     - 63.8, 59.3
     - 611.3, 612.2
     - 13.7
     - 608, 595
     - 0
   * - ss_n20C_1v89
     - 77.4, 69.4
     - 620.6, 621.2
     - 4.4
     - 551, 532
     - 0
   * - ff_110C_1v71
     - 44.7, 36.6
     - 626.0, 625.9
     - 1.0
     - 478, 463
     - 0
   * - ff_025C_1v80_rchigh
     - 60.4, 48.7
     - 623.8, 623.9
     - 1.2
     - 512, 487
     - 0
   * - ss_025C_1v80_rclow
     - 67.2, 61.8
     - 617.2, 617.8
     - 7.8
     - 509, 496
     - 0

At ss_110C_1v71 the receiver's delay from the pads is now 604 to 617 ps,
against 603 to 739 ps before, and its tails carry 14 units of the reference
current against 8. The block figures that carry the insertion delay change
with it.

Short clock path at ss
   A copy of ``benches/clock_path.sp`` cut to one bring-up opening, an RX
   reset and two counted openings of 12 periods with 7.5 ns of park between
   them, at full rate and duty 0, ran at ss_110C_1v71 (not committed). At
   range 0, code 0 no pulse was lost at any node. ``clk_rx`` gave 729 ps and
   then 511 to 533 ps of high time after the first opening and 788 ps and
   then 558 to 578 ps after the second, against 920, 470 and 340 ps before
   the change. The shortfall from 625 ps is the forwarded pair's own duty,
   which the receiver alone keeps within 6 ps on a clean clock. The first
   RX edge came 2.85 and 2.81 ns after the gate's enable rose at ``ckr``
   and 7.93 and 7.89 ns at ``cke``. At range 1, code 127 ``cke`` made 15
   rising edges for 24 sent by the end of the 70 ns run, the first 14.6 ns
   after the gate opened, with 23 to 575 ps of high time for 521 to 799 ps
   at the line's input. The receiver and ``duty_adjust`` lost nothing
   there. An earlier run without the header gave the same picture with 7
   pulses lost at range 1.

Pulses shrink in the loaded line at ss
   This is open. Fed with a clean clock through two inverters (direct run at
   ss_110C_1v71), the line at range 0, code 127 gave 671 ps for 668 ps in
   but 342 ps for 493 ps, and at range 1, code 127 passed 664 ps for 668 ps
   and lost every pulse of 543 ps and 443 ps. A pulse short of about 600 ps
   shrinks further at every loaded node, while a longer one is kept. We
   first took the unit loads, which charge through an nfet switch to about
   vdd less one threshold, for the cause. A low-Vt switch gave 384 ps for
   493 ps, a high-Vt cap 352 ps, and a transmission-gate switch lost every
   pulse at range 0, code 127, we think because its full-swing load slows
   each node further, so the partial charge is not the main cause. Line inverters of
   1.5 and 2 times the width gave 467 and 478 ps for 493 ps at range 0,
   code 127, and 429 and 460 ps at range 1, code 127, so the edge time of
   the loaded nodes sets the shrink. The same change cuts the delay per
   unit. On a single step at ff_n20C_1v89 the present line spans 1.41 ns
   from code 0 to 127 at range 0 (2.27 UI at 1.6 Gb/s) and 2.83 ns at
   range 1 (2.26 UI at 0.8 Gb/s), only 13% above the 2.0 UI that the range
   rows need, and with inverters twice as wide range 0 spans 0.66 ns
   (1.05 UI). The line and ``duty_adjust`` are therefore unchanged. The
   fix to try is more pairs with fewer units on each node, which keeps the
   delay per code and shortens every edge at the cost of insertion delay
   and power.

Training loop
-------------

The logic bench runs below are ``python3 benches/logic.py`` on
``model/figures_tt.json``. Single cases were run as ``ulldq_model case
--name NAME`` on the same figures, and the slice bench is ``make
logic-tests``.

**The duty trial's odd window missed the eye at the model's duty steps.**
The trial window moved the odd slicer's window by the whole trial of 8
delay codes, while one duty code moves the odd slicer 0.67 delay codes at
tt, 0.80 at the ss step and 0.57 at the ff step, so the window sat 1.6 to
3.4 codes past the eye. We added the phase sweep with 0.2 UI of RX duty
error at each of the three duty steps to the logic bench
(``phase_duty_tt``, ``phase_duty_ss``, ``phase_duty_ff``), so that the
duty loop runs at every phase. With the old window ``phase_duty_ff`` timed
out in step 4 at 6/8 UI (a model built from the old logic in
``build/model_old``). The window now moves by 6 codes, three quarters of
the trial, which misses the eye by at most 2 codes for any gain from 0.5
to 1. All three sweeps then trained at every phase, with worst centring
errors of 0.039 (tt), 0.049 (ss) and 0.043 UI (ff) against the cases'
0.05 UI. The ss figure leaves little room. The plain ``phase_sweep`` went
from 0.025 to 0.041 UI, its worst now the odd slicer at 5/8 UI, and the
cause of that change was not looked into.

**No lossy route makes the reference step the one that times out.** With
the case's route (10 dB route, 0.57 ns pole, -6 dB) every slice timed out
in step 2 before and after the duty change. A pole narrows the eye
before it lowers it, so we added a loss equal at every frequency
(``--lossy-flat-db``), which keeps the crossings. On this POD link such a
loss scales the swing about VDDQ by a factor k, so we expect the eye's
middle to rise by (1 - k) of its distance from VDDQ while its height
falls to k of its own, away from the tried references. At -6 dB the slices trained up to 3 dB, 3.2 dB
left one slice in step 2, and from 3.4 dB to 8 dB every slice timed out
in step 2. At 0 dB the change came between 3.0 and 3.6 dB, and at -2 dB
between 3.2 and 4 dB, with one slice timing out in step 4 at 3.4 dB.
We then tried the 13 dB route with poles of 0 to 0.34 ns at -2 dB, 0 to
0.3 ns at -6 dB, 0.3 ns at -4 dB and 0.3 and 0.4 ns at 0 dB, and the
10 dB route with poles of 0.4 to 0.6 ns at -2 dB and 0.4 to 0.5 ns at
-4 dB. The closest were the 13 dB route at -2 dB with a 0.28 ns pole
and at -4 dB with a 0.3 ns pole, where two slices timed out in step 3 and
one in step 2, and the 10 dB route at -4 dB with a 0.4 ns pole, where
only slice 0 timed out (in step 3) and the other two trained. Between
training and the coarse time-out the slices always split. Coarse centring
tries only the implied reference and 8 codes either side, and it needs a
run of 0.25 UI, while the reference scan needs 5 codes (51 mV). An eye
that passes the first and fails the second must be under 5 codes tall,
at least 0.25 UI wide at its middle and, for a diamond-shaped eye,
centred within about 1.5 codes of a tried reference, on every slice at
once. The coarse step follows the
plan's Logic section, so we left it alone. The case's route is unchanged
and ``lossy_route`` stays failed.

**The slice bench's trial grid now holds the model's gains.** The grid of
``make logic-tests`` had gains of 0.7, 1.0 and 1.2 delay codes per duty
code. We added 0.57 and 0.8, the ff and ss steps on the tt figures. With
the new window all 30 grid cases trained, the worst within 0.032 UI
(0.022 UI at the two new gains), and the bench's 44 cases passed in 16
minutes.

Corners on the repaired receiver
--------------------------------

The runs below are ``signoff sim signoff/ulldq.toml BENCH --corner CORNER
--samples 0`` on the main line after the new ``clk_rx``, the clock bench
changes, the model fixes and the training changes were merged. Each lane
bench measured its own block figures, trained the logic on the model and
ran the transistor lane on the codes found. The model rows were read by
``ulldq_model run`` on the figures file that each lane bench wrote, which
the model bench measures again with the same decks at the same corner.

**The launch deck hid the clock gate's duty error.** It stood in for
``clk_gate`` with two inverters and read 3.7 ps of TX duty error, while
the lane's gate, loaded by the serialiser and the replica, lost about
20 ps of high time. The deck now drives the real gate, open from the
start, and the delays are taken from the gate's input clock, so the
gate's own duty error reaches the model (tt: the forwarded clock's fall
now leads its rise by 11.8 ps, and the odd data launch moved 11 ps). The
clock launch is averaged over whole byte periods because the gate's high
time follows the byte pattern by up to 3.4 ps.

**The lane and the clock path started unparked.** As the model notes
found, the park latch has no state at a DC operating point, and the lane
came up with one leg of the pair low. A ``.nodeset`` on the latch was
dropped by gmin stepping, and starting the TX clock high only moved the
unknown state to the enable latch, so both gave an unparked pair again
(direct operating points of the ff lane deck at 25 C). An ``.ic`` on the
latch holds it parked. At tt it goes straight into the lane deck. At the
other corners the warm start now takes the first point of a 25 C
transient with that ``.ic``, and from those node voltages the -20 C
operating point converged with both legs at 1.89 V and no gmin stepping.
The clock_path deck at ff failed its operating point with the new
receiver (gmin and source stepping failed). Of four trials (no bypass,
the ``.ic``, ``rshunt`` of 1e8, tighter tolerances) the ``.ic`` and the
smaller shunt converged, and only the ``.ic`` came up parked, so the deck
now carries it.

**Model rows at every corner.** On the figures of the three lane benches
the model gave ``margin_ui`` 0.409, 0.322 and 0.408 UI at tt, ss and ff,
``margin_half_ui`` 0.631, 0.593 and 0.668 UI, ``wake_words`` 11, 12 and
11 with no code changed, and ``margin_13db_ui`` 0.207, 0.073 and 0.186
UI. The stretch figure misses its 0.1 UI at ss.

**De-emphasis at ss.** ``python3 benches/model.py --deemphasis`` on the ss
figures trained every slice from reset at each code. The worst margins
were 0.263, 0.343 and 0.192 UI at 0, -2 and -4 dB, so the reset value of
-2 dB stays. At -6 dB three of 16 slices timed out in coarse centring and
the sweep stopped there, which is listed as ``deemphasis_6db_ss``.

**The RX clock path at every corner.** With the new receiver and the
parked start, clock_path (c510bce) lost no pulse and slipped no divider
count at tt, ss and ff, with the first RX edge 234, 216 and 241 ps ahead
of the steady delay after a reopening. The duty range was 0.400, 0.454 and
0.372 UI and the largest step 0.0133, 0.0156 and 0.0136 UI. An ss run of
the same deck without the ``.ic`` read a step of 0.072 UI with one
reversal, because the duty settings then followed a start with one leg
low, and the receiver's high time was still moving. The runs took 953,
923 and 1036 CPU s.

**The lane closes at every corner but samples off centre.** The tt lane
compared 208 bits with no error on delay 27, duty 0 and references 30 and
29, but both slicers sampled 0.24 (even) and 0.23 UI (odd) from their eye
centres, where the eye reads -6.6 and -24.7 mV within 0.12 UI, and the
references sat 31 and 36 mV from the eyes' middles. The ss lane compared
200 bits with no error on delay 50 and references 32 and 34, with eyes of
80.3 and 71.5 mV, widths of 0.554 and 0.619 UI and phase errors of 0.141
and 0.169 UI. On the lane's own stimulus at the lane's own clock edges the
model read -19.9 mV against -24.7 mV at tt and 62.3 against 71.5 mV at ss
(``model_error_pct`` 12.8). The ff lane compared 208 bits with no error on
delay 63 and references 25 and 26, with eyes of 137.1 and 146.0 mV, but
the references sat 74 and 71 mV below the eyes' middles, so the width
across 24 mV either side of the even reference is 0 and the model read
20.7% high (165.4 mV). The model's waveforms therefore agree with
the lane where both are sampled at the same instants, and the error is in
where the model puts the slicer clocks. The clock-units deck drives the
receiver from pads with 400 mV of swing and 200 ps edges at 1.4 V, while
the lane's received pair has lost 10 dB at 800 MHz and sits near VDDQ.
Our first suspect was the receiver's delay on that slower, smaller pair,
which the check below rules out. This stays open under ``slicer_phase``
and ``model_clock_delay``. The lane benches took 3456, 3702 and 3694 CPU s at
tt, ss and ff, of which the block figures took 1945, 2176 and 1992 s.

**Where the model's slicer clock goes wrong.** Two checks on the tt
clock_path waveforms (c510bce) narrow ``model_clock_delay`` down. From the
RX pad crossing to the even slicer's decision at code 0 the bench reads
4321 ps against 4303 ps in the clock-units deck, and from the gated clock
to the RX pad crossing 1304.5 ps (rising) and 1294.3 ps (falling) against
the model's 1301.6 and 1281.0 ps. The receiver path and the pair's arrival
therefore account for 20 to 30 ps. The model, however, samples the slicer
input at the decision, the moment ``sae_n`` crosses half the supply, and
the same waveforms put that decision 82 ps after the slicer clock crosses
half the supply at the StrongARM's input (50 mV of overdrive, both
slicers). A StrongARM takes its sample near its clock edge and spends the
rest regenerating, so the model's sampling instant is late by about that
much, and training on the model puts the real slicers early, as the tt
lane showed (0.24 and 0.23 UI ahead of centre). The fix is to take the
sampling instant at the clock edge plus the slicer's aperture offset,
measured on the slicer bench, instead of at the decision. It has not been
made yet.

Lossy route on the model
------------------------

The runs below are ``ulldq_model case --name lossy_route`` with three
slices, as in the logic bench, and a study program on the model's library
that we kept out of the project. The study counts each slicer's errors
against the sent bits at every reference and delay code that training
visited, and draws each slicer's noise-free eye from the model's
sampling. Unless a run names the remade figures, it used the tt figures
of afd89ee, which predate the slicer's aperture figure. For the model
that reads it we added ``aperture_ps`` to a copy of that file, at 0 unless a value is
given, and values from -100 to 50 ps moved the sampling instant over the
range that the change to the clock-edge instant was expected to cover.

**The pole closes the eye's width with its height.** With the case's old
route (10 dB route, 0.57 ns pole, -6 dB) every slice timed out in step 2.
The noise-free eyes were 4 codes tall, with their middles at codes 33.5
to 35.5, and at most 0.27 UI wide at their best code. At the implied code
37 they were at most 0.20 UI wide and closed on four of the six slicers.
A pole narrows the eye as fast as it lowers it, and here it also left the
middle 2 to 3 codes under the implied reference.

**A shelf gives the right shape in the wrong place.** The model's flat
loss scales the swing about VDDQ and lifts the eye away from the tried
references (see "Training loop"). We also tried a parallel R-L cell of
200 to 400 ohm with its corner at 1 MHz in series with every conductor,
which passes DC and takes 11 to 16 dB off the band. Its eyes were 0.75 to
0.8 UI wide and 4 to 8 codes tall, the shape the case needs, but at
-6 dB their middles moved with the cell's resistance, from about code 42
to 47, so the reference they met depended on its value. Such an element
is not a route, and it was not trained on.

**More skin loss makes the eye wide and short.** Scaling every skin
cell's R and L, which is what the route generator's skin scale does,
keeps the edges sharp while the slow skin tail moves the levels from bit
to bit. At 2.4 times the route's skin loss and -2 dB the noise-free eyes
were 0.44 to 0.47 UI wide over 5 to 6 codes about their middles (codes 30
to 32, against the implied 30) and came to a point 9 or 10 codes tall.
With noise, jitter and the coarse centre lying between the two slicers'
centres, the reference scan then finds only 2 to 5 codes. A longer route
(skin, dielectric, DC resistance and the line itself scaled together)
narrows the eye faster. At -6 dB it trained up to 1.4 times the length
(13.5 dB), split at 1.5 and timed out in step 2 on every slice from 1.6
times on. Three times the dielectric loss still trained.

.. list-table:: Skin-scaled routes, three slices
   :header-rows: 1

   * - De-emphasis
     - Skin scale (loss at 800 MHz)
     - Outcome
   * - -6 dB
     - 1.5 to 1.7 (13.0 to 14.1 dB)
     - ready
   * - -6 dB
     - 1.8, 1.9
     - one, then two slices in step 3, the rest ready
   * - -6 dB
     - 1.95, 2.0, 2.1 (15.4 to 16.2 dB)
     - all in step 3
   * - -6 dB
     - 2.05, 2.15
     - slice 0 in step 2, the rest in step 3
   * - -6 dB
     - 2.2 to 2.5
     - slices 0 and 2 in step 2, slice 1 in step 3
   * - -6 dB
     - 2.75, 3.0
     - all in step 2
   * - -4 dB
     - 2.0 to 2.5
     - ready
   * - -4 dB
     - 2.6 to 2.9
     - slice 1 in step 2, the others in step 3 or 2
   * - -2 dB
     - 2.2 (16.6 dB)
     - slice 1 in step 3, the rest ready
   * - -2 dB
     - 2.3 to 2.5 (17.1 to 18.0 dB)
     - all in step 3
   * - -2 dB
     - 2.55 to 2.7
     - slices 0 and 1 in step 2, slice 2 in step 3
   * - -2 dB
     - 2.8
     - all in step 2
   * - 0 dB
     - 2.5 and above
     - all in step 2

At -6 dB the slicer that decides is slice 0's odd one, whose offset of
10.7 mV leaves a widest run of 14 codes at code 37 against the 12 that a
quarter UI needs, so the noise decides between steps 2 and 3. At -4 dB
it is slice 1's even slicer (offset -10.2 mV). The -2 dB window is the
only one without a hole.

**The case's route.** ``lossy_route`` now runs at -2 dB, the reset value,
over the route with 2.45 times its skin loss (17.81 dB at 800 MHz,
against 17.77 dB from the route generator's own formula at that scale,
pads apart). It passes only when every slice times out in step 3 and
STATUS on every slice shows ``timeout`` set, ``ready`` low and step 3.
All three slices timed out in step 3 on the older figures with aperture
offsets of -100, -50, 0, 25 and 50 ps, and with noise seeds 1, 2 and 3 at
0 ps. There the neighbouring scales were weaker: 2.4 left slice 0 ready at
25 ps, and 2.5 sent slice 1 to step 2 at 25 ps. On the copies at 0 and
-50 ps the whole case list passed (``ulldq_model case --name all``, 22
cases, 175 and 167 s).

On the remade tt figures (aperture 26.8 ps), ``signoff sim
signoff/ulldq.toml logic`` on 389762b gave 22 cases and 0 failures in
174 s. ``lossy_route`` read 17.81 dB, and slices 0, 1 and 2 timed out in
step 3 after 9536 word clocks with STATUS 0x8304 on each. The study's
widest runs there were 13 to 19 delay codes in coarse centring (12
needed) and 3 or 4 codes in the reference scan (5 needed on both
slicers). On these figures the window at the default seed is 2.35 to
2.45. At 2.45 the slices also timed out in step 3 with noise seeds 1, 2
and 3, while 2.4 left slice 2 ready at seed 3, and 2.5 sent slice 0 (the
default seed) or slice 1 (seed 3) to step 2. The case therefore sits
near the top of a window about 0.1 wide, and a change of the figures can
move it out again.

**Sixteen slices still split.** With 16 slices at 2.45 and -2 dB, 13
slices timed out in step 3 and 3 in step 2, and at 2.4 15 and 1 (study,
aperture 0). Slices 0, 6 and 8 ended in step 2. Each of them has a
slicer whose offset is 9 mV or more, which puts the implied reference on
the upper shoulder of its eye, but slices 7, 12 and 13, with offsets of
10.8 to 12.1 mV, reached step 3, so near that offset the noise decides. A
fixed-reference coarse step and a 5-code reference scan leave only a
narrow band of routes between the two time-outs, and the band shrinks as
the slices' offsets spread, so the case keeps three slices like every
other logic-bench case.

Sampling instant and the three lanes
------------------------------------

The tt lane of the last landing sampled both slicers about 0.24 UI ahead
of their eye centres. The clock-units deck took each insertion delay to
the StrongARM's decision, which comes 82 ps after the slicer clock edge at
tt, and the model sampled the slicer input there. A StrongARM takes its
sample near its clock edge and spends the rest regenerating, so the
model's instant was late by most of that.

**Fix.** The clock-units deck now takes each insertion delay to the
slicer clock's mid crossing (``cke``, ``cko``), and the slicer bench
measures where the slicer samples after that crossing. A 200 mV step about
the slicer's offset, with a 100 ps ramp, is moved across a rising clock
edge (rising data) and across the next one (falling data, after a high
decision). Eleven runs each bisect the data crossing at which the
decision flips, and ``aperture_ps`` is the mean of the two flips, read
from the clock's mid crossing to the input's crossing of the threshold at
the slicer pin. It reads 26.8 ps at tt (29.9 rising, 23.8 falling), 35.7
ps at ss and 18.2 ps at ff (``signoff sim signoff/ulldq.toml slicer`` at
tt, and the lane runs below). The model adds it to every insertion delay,
and the lane folds its eyes at each clock edge plus the same figure from
its own block run. Two first tries failed. A deck that read its
crossings with ``meas`` printed the same names in every run, which the
figures script rightly rejects, so the crossings are now interpolated from
the vectors. Runs that ended exactly at 3.6 ns stopped with ``timestep too
small`` on the last point, so those runs end at 3.58 ns with a 4 ps step
cap.

**Lanes on the new instant.** ``signoff sim signoff/ulldq.toml lane
--corner CORNER --samples 0`` on a77d516 (ULLDQ_FIGURE_JOBS=2):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - codes (references, delay)
     - 30, 29, 32
     - 34, 32, 100
     - 25, 26, 66
   * - ``bits_compared``, ``bit_errors``
     - 208, 0
     - 200, 0
     - 208, 0
   * - ``eye_height_mv`` (even / odd)
     - 130.6 (161.2 / 130.6)
     - 190.5 (190.5 / 201.0)
     - 144.6 (144.6 / 145.3)
   * - ``eye_width_ui`` (even / odd)
     - 0.445 (0.521 / 0.445)
     - 0.552 (0.624 / 0.552)
     - 0 (0 / 0.103)
   * - ``phase_error_ui`` (even / odd)
     - 0.102 / 0.085
     - -0.115 / -0.052
     - not measured / 0.230
   * - ``ref_error_*_mv`` (even / odd)
     - 29.9 / 34.0
     - -10.7 / -9.5
     - 74.8 / 71.3
   * - ``model_error_pct`` (model / lane height)
     - 7.0 (139.8 / 130.6)
     - 14.2 (163.5 / 190.5)
     - 14.4 (165.5 / 144.6)

The eye rows now hold at tt and ss, and the eye height and model agreement
hold at every corner. The tt training moved from delay 27 to 32, about
the 55 ps that the change predicts. Two errors remain.

**The model's forwarded clock.** Measured against the waveforms of a tt
lane with more nodes saved, the model's clock reached the slicers 66.5 ps
(even) and 45.9 ps (odd) early. The launch deck loads the TX clock pads
with 40 ohm and 200 fF, where the route delays their crossing by about
8 ps. The model sent the pair through the coupled data route, while the
lane has two single lines, 31.3 ps (rising) and 15.8 ps (falling)
longer. The clock-units deck drives ``clk_rx`` from an ideal 400 mV pair
with 200 ps edges, and the received pair is slower, so the receiver adds
27.3 ps (even) and 21.3 ps (odd). A launch deck that measures all three
terms brings the model within 10.5 and 6.0 ps at tt, but it adds about 15
CPU minutes a corner to each of the model and lane benches, and it has
not run in a lane. It stays on its branch (``model_clock_delay``).

**The lane's neighbours.** The lane starts its crosstalk sources at a
fixed time, so they switch 0.43 UI after the victim's bit edges at tt and
0.02 UI at ss, while neighbouring slices switch on the same clock as the
victim. On the tt lane's stimulus, that phase moves the model's eye
centre by 64 ps (even) and 83 ps (odd). With the clock fix alone, the
model predicts 0.18 UI at tt on this lane, so the two changes must land
together (``lane_neighbour_phase``).

**The references at ff.** The ladder's taps in the lane equal the
model's within 0.6 mV at every corner, but the slicer input's low level
differs. Between the 2nd and 98th percentiles the lane's input spans
1.211 to 1.815 V at ff and the model's 1.145 to 1.798 V, and at ss 1.082
to 1.661 V against 1.159 to 1.641 V (tt 1.149 to 1.742 V against 1.165 to
1.721 V). The model terminates the route in an ideal 40 ohm and takes the
driver's levels into an ideal 40 ohm, while the lane's ODT and driver legs
follow the kit's resistor corner (low at ff, high at ss). The trained
references therefore sit about 73 mV under the eye's middle at ff, and
the width at the reference closes (``lane_references``). The fix is to
take the ODT's and the driver's resistance from their benches at the
corner.

**Model rows on the new figures.** ``ulldq_model run`` on each lane's
figures file gave ``margin_ui`` 0.389, 0.342 and 0.427 UI at tt, ss and
ff, ``wake_words`` 11, 12 and 11 with no code changed, ``margin_half_ui``
0.622 and 0.670 UI at tt and ff, and ``margin_13db_ui`` 0.137 and 0.235
UI at tt and ff. At ss slices 12 and 15 timed out in fine centring at 0.8
Gb/s with the others at delay 26 or 27 of range 1, so no
``margin_half_ui`` is printed there (``margin_half``), and the 13 dB
training did not finish on every slice. The cause was not found this
session.

**Branches kept for the next landing.** Three changes were made and
measured on their own branches and not merged, because none has run in a
lane and each moves the figures the lanes train on.

- ``model-timing``: the launch deck and the model terms above.
- ``units-cost``: the clock-units deck in one transient a corner, with a
  reset between the rate and range parts as the product makes it. It
  took 1644 s against 1725 s at tt on a loaded machine (about 13% less on
  equal load), moved figures by up to 4.3 ps, and found the second-base
  drift to be the rebase edge still in the line when the code stepped
  (``clock_units_drift``). At ss one model run on it left a slice timed
  out at 0.8 Gb/s, as on main.
- ``clock-cross``: a delay line of two half-rate lines merged by an XOR,
  which passes every pulse at ss code 127 where the present line loses
  pulses of 444 ps (range 0) and 544 ps (range 1). It adds 355 to 600 ps
  of insertion, 10 to 15 ps of alternation between slicer edges and 55%
  of clock_path CPU. The same branch widens the clock_path script's edge
  window from 0.5 to 1 ns, after which clock_path on the present line
  lost no pulse at ss_n20C_1v71 and ff_110C_1v71 (``crossed_clock_path``).
  The clk_gate bench's park check ran at tt, ss and ff with no runt and no
  park error over 477 periods each (gate delay 306, 406 and 244 ps).

**CI on the new instant.** ``.ci/run`` in a fresh clone of 434bf44 with an
empty HOME exited 0 with ``SIGNOFF OPEN``: 31 of 40 specification items
passed, every failing item was listed in ``signoff/pending``, and the
logic fault was caught. The lane and model figures read back (bits, eye,
phase, model error and margins) matched the runs
above. It took 53 minutes of wall time and 337 CPU minutes on 8 cores.
A tt lane of the ``model-timing`` branch with the neighbours moved onto
the victim's edges (branch ``timing-lane``) ran beside it and stopped
when the kernel's out-of-memory killer ended its launch deck, which held
2.8 GB. That deck keeps two receive clock paths, so its memory must be
cut before it runs in CI beside the other block decks.

**The timing branch in a lane.** Run alone after CI, ``signoff sim
signoff/ulldq.toml lane --samples 0`` on branch ``timing-lane`` (7ff8d7b,
ULLDQ_FIGURE_JOBS=3) trained delay 29 at tt and 52 at ss. At tt it
compared 208 bits with no error, with eyes of 202.0 and 149.6 mV, widths
of 0.524 and 0.459 UI, phase errors of 0.029 and 0.046 UI and a model
error of 13.5%. At ss it compared 200 bits with no error, with eyes of
146.3 and 148.1 mV, widths of 0.540 and 0.566 UI, phase errors of 0.041
and 0.039 UI and a model error of 9.3%. The slicer phase therefore holds
at tt and ss on that branch. It was not run at ff, where the references
still sit far from the eye middles, and its launch deck must be made
cheaper in CPU and memory before it can run in CI.
