Logic
=====

The slice logic is SystemVerilog in ``rtl/`` and runs on the always-on word
clock (``wclk``, 100 MHz). Only the TX byte split and the write side of the
RX FIFO sit on the byte clocks. It holds a register block with one code set
per rate, a PRBS7 generator and checker, the training steps and a
sequencer for bring-up, rate change, idle and wake.

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - ``ulldq_regs``
     - register map, both code banks, the delay and duty ramps
   * - ``ulldq_prbs``
     - PRBS7 generator (x^7 + x^6 + 1) and its last eight words, the per-slicer check, the rotation compare, the locked checker
   * - ``ulldq_train``
     - coarse centring, reference scan, fine centring with the duty loop, rotation search
   * - ``ulldq_seq``
     - clock stop and restart, rate change, idle and wake, the analog enables
   * - ``ulldq_logic``
     - top, TX word to bytes, four-entry RX FIFO

Clocks and data path
--------------------

``gate_en`` is registered on ``wclk``. We assume the clock gate samples it
on each rising edge of ``wclk``, so the gate passes the word period that
starts at edge n exactly when ``gate_en`` was high before edge n. The TX
word for that period is loaded into a holding register at edge n, from the
PRBS generator in training and from ``tx_word`` in mission mode.
The bring-up command restarts the generator from SEED. The controller
gives the slices of a channel seeds far apart in the sequence, so that
during training each slice's neighbours send other bits than its own and
their crosstalk does not line up with its edges. Neither the per-slicer
check nor the rotation search nor the locked checker depends on the seed,
because each of them follows the received bits or the generator's own
words.

We assume that ``bclk_tx`` rises 0 to 8 ns after the ``wclk`` edge that
starts its word, with the ``wclk`` edge evaluated first where both fall in
the same simulation step. Only the first byte-clock edge of a word reads
the word register. It launches the low byte and keeps the high byte, which
the next edge launches. ``div_rst`` resets the logic's own byte register, so
the first ``bclk_tx`` edge after a restart takes the low byte. Bit 0 of
``tx_word`` goes first on the wire.

At 0.8 Gb/s a word takes two ``wclk`` periods and ``bclk_tx`` runs at
100 MHz. ``gate_en`` then changes only on every second edge, so the gate
is always open for whole words and the byte phase survives idle.

The RX side pairs bytes on ``bclk_rx`` (first byte low) and writes each
word into the FIFO. The read side waits until the first written word is
seen through a two-flop synchroniser, notes how many word clocks have
passed since the first TX word, and from then on reads one word exactly
that many word clocks after each TX word. Both ends stop together in idle,
so the fill level set at the restart holds through every idle period. If
no word is seen within 31 word clocks, the restart fails with step 1.

The received word is taken at the trained rotation from the current and
the previous FIFO word. ``rx_word`` carries it and ``rx_valid`` marks it
while ``ready`` is high.

Register map
------------

The register port writes on ``wclk`` while ``reg_write`` is high.
``reg_rdata`` is combinational from ``reg_addr``. Unused bits read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
   * - 0x00
     - CMD (write only)
     - 0 bring-up, 1 rate change, 2 idle, 3 wake, 4 clear flags
     - 0
   * - 0x01
     - MODE
     - 0 rate for the next bring-up or rate change (0: 1.6 Gb/s, 1: 0.8 Gb/s), 1 mission data on TX
     - 0
   * - 0x02
     - STATUS (read only)
     - see below
     -
   * - 0x03
     - SETTLE
     - 7:0 words waited after a code change
     - 12
   * - 0x04
     - ERRORS (read only)
     - words that failed the locked checker, saturating
     - 0
   * - 0x05
     - WAKE (read only)
     - 7:0 word clocks from the wake command to the first correct word, 255 if none within 64
     - 0
   * - 0x06
     - SEED
     - 6:0 PRBS7 state loaded into the generator by the bring-up command (0 loads 0x7F)
     - 0x7F
   * - 0x08 + 8r
     - DE
     - 1:0 de-emphasis code
     - 1
   * - 0x09 + 8r
     - REF
     - 5:0 even reference, 13:8 odd reference
     - 30, 30
   * - 0x0A + 8r
     - DELAY
     - 6:0 delay code, 8 range
     - 64, range r
   * - 0x0B + 8r
     - DUTY
     - 5:0 duty code, two's complement
     - 0
   * - 0x0C + 8r
     - ROT
     - 3:0 rotation, 6:4 latency in words
     - 0
   * - 0x0D + 8r
     - UI
     - 7:0 delay codes in one UI
     - 50

The bank index r is 0 for 1.6 Gb/s and 1 for 0.8 Gb/s. The outputs carry
the bank of the rate now applied (``rate_half``). Training writes its
results back into that bank, so a read after training returns the trained
codes. A write to the DELAY or DUTY register while the clock runs moves the
output one step per word clock, as training does.

.. list-table:: STATUS bits
   :header-rows: 1

   * - Bit
     - Name
     - Meaning
   * - 0
     - ready
     - trained and running
   * - 1
     - locked
     - the checker is locked and has seen no failed word since
   * - 2
     - timeout
     - a step ran out of time
   * - 3
     - busy
     - a command is in progress
   * - 4
     - idle
     - in idle
   * - 5
     - check_error
     - the locked checker saw a failed word
   * - 6
     - wake_fail
     - no correct word within 64 word clocks of a wake
   * - 7
     - lock_fail
     - no word matched the generator at the stored rotation and latency within 64 words
   * - 10:8
     - timeout_step
     - step that timed out
   * - 11
     - rate_half
     - rate now applied
   * - 15:12
     - state
     - sequencer state

The clear command clears bits 2 and 5 to 7 and ``timeout_step``.
``check_error`` and ``wake_fail`` are also cleared when a lock starts.
``lock_fail`` is held low while the checker is off (during a restart or
training, and in mission mode) and is left alone when a lock starts,
because the sequencer reads it on the next edge and would take a stale
flag for the new lock's outcome. ``timeout`` and ``timeout_step`` are also
cleared by every command that the sequencer takes, so a rate change from
the failed state never leaves ``timeout`` beside ``ready``. A command that
is not taken in the present state changes no flag.

Commands
--------

Bring-up restarts the clocks at the rate in MODE and trains that rate.
The sequencer shuts the gate on a word boundary, waits 4 word clocks for
edges in flight, asserts ``div_rst`` for 4 word clocks while ``rate_half``
and the bank's codes are applied at once, and reopens the gate.
``div_rst`` goes to the slice's ``rst_rx`` and resets the logic's byte
register and FIFO pointers. The slice's ``rst_tx`` stays on the power-on
reset, because it also stops the word clock (Blocks, Slice ports). ``odt_en``,
``drv_oe``, ``ref_en`` and ``ck_en`` are raised with the restart. After the
FIFO has started and 16 words have been received, training runs, and then
the checker locks. A bring-up command is taken in any state.

A rate change makes the same restart at the rate in MODE with that bank's
stored codes and no training. In PRBS mode the checker then looks for a
word equal to the generator's at the stored rotation and latency. It locks on the first
match, or raises ``lock_fail`` after 64 words. Either outcome ends the
lock step with ``ready`` set. A rate change is taken in the ready and
failed states, and a change to the rate already applied is a plain
restart.

The lock step has a time-out of its own, 160 word clocks from the lock
request (64 words take 128 word clocks at 0.8 Gb/s). It is needed because
mission mode written while the checker seeks turns the checker off
without ``lock_fail``. The sequencer then stops in its failed state with
``timeout`` set and step 6 in ``timeout_step``.

Idle shuts the gate on a word boundary, and 4 word clocks later lowers
``odt_en`` and parks the driver (``drv_oe`` low). ``ref_en`` and ``ck_en``
stay high and ``div_rst`` is not touched, so the dividers keep their
count and every code is kept.

Wake raises ``odt_en`` and ``drv_oe`` at once and opens the gate on the
next word boundary at least 2 word clocks later. The locked checker carries
on from its own LFSR, which stopped with the received words, and counts
word clocks from the wake command to the first correct word into WAKE.
Failed words before that one are not counted as errors. If none arrives
within 64 word clocks, ``wake_fail`` is raised and ``locked`` falls, so a
bit slip in idle is always seen. On the slice bench the first correct word
came 8 word clocks after the wake command.

In mission mode (MODE bit 1) the TX sends ``tx_word`` once ready, and the
checker is off.

Training
--------

Every scan point moves a code, waits until the delay and duty outputs have
reached their targets, waits ``settle`` words, and then counts errors over
32 words. The settle wait also covers the words still in the RX pipeline.
Before the rotation is known, each slicer is checked on its own bits. A
decimated PRBS7 is again PRBS7, so each bit must equal the XOR of the
slicer's bits 6 and 7 before it, and 8 zeros in a row count as an error
because a stuck-low slicer passes that test. A scan keeps the centre of
an error-free run that touches neither end of its window and is at least
5 reference codes or a quarter UI wide.

The steps run in this order:

1. Start. The FIFO must start within 31 word clocks of the first TX word.
2. Coarse centring. Both references go to the code that the de-emphasis
   code implies (27, 30, 32 and 37 for codes 0 to 3), and the delay code
   is swept over 0 to 127 for both slicers at once. A whole run of one
   slicer pairs with the other slicer's latest whole run when their centres
   lie within half a UI. A pair whose runs both keep an eighth of a UI from
   the line's ends is preferred to any other, because an eye widens after
   the reference scan and a run that then reaches an end is lost to the
   fine scan. Among pairs of the same kind, the one whose midpoint lies
   nearest the middle of the line is kept (the first of a tie), which leaves
   the most room for drift either way. The line spans more than two UI at
   tt and ss, so two eyes can qualify. Width is not compared beyond the
   minimum, because two eyes one UI apart differ by about a code, and on
   the first trained slices a choice on width followed 0.04 mV in the
   driver's levels. The UI is measured in the same sweep from the spacing of
   like edges of one slicer's runs, which must lie between 38 and 75
   codes. If it differs from the assumed UI by more than an eighth, the
   sweep runs once more with the measured value. Without a pair the sweep
   is retried 8 codes above and then 8 codes below the implied reference.
3. Reference scan. At the pair's midpoint both references are swept over
   0 to 63 together, each judged on its own slicer.
4. Fine centring. Each slicer is scanned within five eighths of a UI of its
   own centre from the pair, so both runs come from the same UI. A window
   that reaches past an end of the line is clipped there. The first scan is
   at duty 0. A trial duty code of 16 follows, with the sign that should
   bring the slicers together, and the odd window moves 12 delay codes
   towards the even centre with it. The change of separation over the trial
   gives the separation per duty code, and each later scan sets the duty
   code that should cancel the separation. Each run's centre is also kept in
   half codes (its first plus its last error-free code). The step ends when
   these centres agree within one delay code, and the delay code then goes
   to their mean, rounded to the nearest code.
5. Rotation search. At each latency of 0 to 7 words the received words
   are compared with the generator's at all 16 rotations over 16 words,
   and the first rotation and latency that match throughout are stored.

Training leaves the range bit alone, which comes from the rate's DELAY
register (range 0 at 1.6 Gb/s and 1 at 0.8 Gb/s after reset).

At 0.8 Gb/s the duty adjuster sits ahead of the RX div2, which takes only
rising edges, so the duty code moves neither slicer. Fine centring there
ends after the first scan. The delay code goes to the mean of the two
centres and the duty code is stored as 0, whatever the separation.
With the 66 ps split that the clock units give at ff, each slicer then
sits about 33 ps (0.026 UI) from its own centre, plus up to half a delay
code from the rounding of the mean.

We assume a positive duty code makes the odd slicer sample later, so its
centre moves to lower delay codes. One duty code moves it 0.57 to 0.8
delay codes over the corners (0.67 at tt), so the trial's odd window moves
by three quarters of the trial and misses the eye by at most 4 codes for
any gain from 0.5 to 1. The loop takes its gain from the trial's move,
and each centre is good to about a code, so the trial must move the odd
eye well over 5 codes. The windows reach an eighth of a UI beyond half a
UI, because an eye 0.8 UI wide had only 5 codes of room for the loop's
overshoot in a window of one UI. Two whole runs of one slicer still cannot
fit in one window. The loop measures the real gain, so the opposite
sign costs at most one more scan (the trial is retried with the other sign
when it moves the odd run out of its window). While the clock runs, the delay and duty codes
move one step per word clock. They change at once only while the gate is
shut.

The trace below is one bring-up of one slice at 1.6 Gb/s on the tt block
figures, drawn by ``make training-trace`` (``ulldq_model trace`` on
``model/figures_tt.json``, plotted by ``benches/plot_training.py``). The
delay ramps are the coarse sweep and one fine scan, and the reference ramp
between them is the reference scan. The two centres agreed at duty 0, so
no trial was needed. The slice was ready 13,079 word clocks after the
command, with delay 84, duty 0 and references 31 and 29 (76b5bdb).

.. image:: img/training_trace.png
   :alt: Sequencer state, delay, reference, duty and de-emphasis codes against the word clock during one bring-up

Time-outs
---------

Every step is bounded by counts, and a step that ends without a result
raises ``timeout`` with its number in ``timeout_step``. The sequencer then
stops in its failed state with ``ready`` low, and the codes of the last
step that passed are put back and stored. The lock step moves no code.

.. list-table::
   :header-rows: 1

   * - Step
     - Name
     - Ends in a time-out when
   * - 1
     - start
     - no RX word within 31 word clocks of the first TX word
   * - 2
     - coarse centring
     - no pair at the implied reference or 8 codes above or below it
   * - 3
     - reference scan
     - either slicer has no run of 5 codes
   * - 4
     - fine centring
     - a scan finds no run, the trial changes nothing, or 8 scans after the trial leave the centres apart
   * - 5
     - rotation search
     - no rotation matches at any of the 8 latencies
   * - 6
     - lock
     - the checker neither locks nor raises ``lock_fail`` within 160 word clocks of the lock request

Coarse centring and the reference scan judge the same eye in two
directions. Coarse centring needs a quarter of a UI at one fixed
reference, and the reference scan needs 5 codes (about 51 mV) at the
coarse centre. A route too lossy for the reference search therefore
leaves an eye that is still a quarter UI wide near its middle but fewer
than 5 codes tall. De-emphasis on a long route gives that shape,
because the edges stay sharp while the slow skin tail moves the levels
from bit to bit. The logic bench's ``lossy_route`` case scans the route's skin loss at
-2 dB and takes the first scale whose model eye has that shape, measured
without training at fixed codes: every slice at least 0.286 UI wide at
code 30 (the quarter UI plus two sigma of edge jitter) and its shorter
slicer under 5 codes tall. Its slicers all sit at the nominal offset,
because a random draw moves one slicer's eye off code 30 and that slice
then fails coarse centring first. At that scale every slice must time out
in step 3 with the flag raised in STATUS. The case fails when no scale in
the scan (2.20 to 2.80) has the shape.

Verification
------------

``make lint`` runs ``verilator --lint-only -Wall`` on the whole logic. The
one local waiver is the two top bits of ``reg_wdata``, which no register
uses. ``make reset`` runs the reset test (``benches/reset.sh``) in Icarus.
It holds reset for 5 word clocks, releases it, starts a bring-up with both
byte clocks free-running, walks ``reg_addr`` over the whole map and runs
411 word clocks. It prints ``unknown_outputs``, the number of output bits
that were X or Z at any word clock after release, and reads 0. Its own
tests are in ``tests/logic/test_reset.py``.

The logic bench (``benches/logic.py``) runs the link model's cases around
the Verilated logic. Three of them hold the lock step to the rules above,
at 1.6 Gb/s on three trained slices:

- ``lock_retry``: a restart with the RX divider one cycle late fails its
  lock, and a clean retry must show ``locked`` in STATUS on the word clock
  at which ``ready`` rises.
- ``lock_mission_seek``: after the same late restart, mission mode is
  written as soon as the sequencer waits on the checker. Every slice must
  end in the failed state with ``timeout`` set and step 6.
- ``rate_from_fail``: a restart without an RX byte clock times out in
  step 1, and a rate change from there must end ready and locked with
  ``timeout`` and ``timeout_step`` clear.

Two more hold the centring and idle rules:

- ``two_eyes``: after a probe bring-up the clock phase puts the nearer of
  two eyes 0.3 UI below the middle of the line and then 0.3 UI above it,
  and every slice must land within 0.15 UI of the nearer one.
- ``idle_drain``: two idles, each followed by a wake, must each keep the
  ODT and driver on for 4 word clocks after the gate shuts.

The logic bench and the reset test print their own CPU time, children
included, as ``cpu_s``.

Six cases start from the same bring-up at 1.6 Gb/s on three slices:
``rx_late``, ``bclk_rx_drop``, ``idle_wake`` and the three lock cases. The
model trains that link once, on the first of them, and runs each case in a
forked copy of its process. Every case therefore starts from exactly the
link that it would have trained alone, and none sees what another did to
it. A copy that ends other than normally fails its case. The bench's output
is the same byte for byte as with one bring-up a case, and its CPU time
includes the copies.

``make logic-tests`` runs a small self-checking testbench
(``tests/logic/train_tb.sv``) around a crude behavioural slice, in which
each slicer returns its bit inside an eye whose width shrinks with the
reference's distance from its best code, and a random bit outside it. The
duty code moves the odd slicer only at 1.6 Gb/s. At 0.8 Gb/s the odd
slicer keeps a fixed split, 0.06 UI unless a case sets another. Cases
marked ff use 2.12 UI of line (59.9 codes a UI). The real loop is closed
by the link model. The table lists the results of one ``make
logic-tests`` run on 8aa00b1 (44 cases, no failure), which took 383 CPU s.

.. list-table:: Slice bench results
   :header-rows: 1

   * - Case
     - Result
   * - bring-up at -2 dB with 0.2 UI of RX duty error
     - ready and locked, phase error -0.020 UI (even) and -0.015 UI (odd)
   * - idle and wake
     - first correct word after 8 word clocks (9 at 0.8 Gb/s), codes unchanged
   * - 2-bit slip in idle
     - ``wake_fail`` raised, ``locked`` low
   * - bring-up at -6 dB
     - ready and locked
   * - eye closed 2 reference codes from its best
     - time-out in step 3
   * - 0.8 Gb/s, 1.6 Gb/s, rate change down and up
     - ready and locked after each, phase error -0.040 UI (even) and 0.020 UI (odd) at 0.8 Gb/s
   * - clock-to-data phase over a whole UI in 5 steps
     - worst phase error 0.020 UI
   * - 0.30 UI of RX duty error
     - phase error 0.000 UI on both slicers
   * - 26 ps of TX duty error, 3 UI line
     - phase error -0.037 UI (even) and 0.018 UI (odd)
   * - 0.75 UI eyes with 2.12 UI of line, 0.56 UI eyes with 2.99 UI, 0.30 UI of duty error
     - UI measured as 60 and 43 codes (true 59.9 and 42.5), both trained within 0.020 UI
   * - ff, 1.6 Gb/s then 0.8 Gb/s with the slicers 66 ps apart, and back to 1.6 Gb/s
     - duty code 0 at 0.8 Gb/s, phase error -0.048 UI (even) and 0.004 UI (odd), 1.6 Gb/s duty code kept
   * - ff, clock-to-data phase over a whole UI in 10 steps, 0.20 and 0.30 UI of duty error
     - all trained, worst phase error 0.016 and 0.021 UI
   * - ff, duty trial grid: eyes 0.75 and 0.8 UI, 0.57, 0.7, 0.8, 1.0 and 1.2 delay codes per duty code, 2.5, 4 and 6 codes of separation
     - all 30 trained, worst phase error 0.015 UI
   * - RX divider one edge late at a rate change
     - ``lock_fail`` raised, ``locked`` low

A bring-up took about 19,800 word clocks at 1.6 Gb/s and 24,200 at
0.8 Gb/s on this bench, and 37,200 at 0.8 Gb/s on the ff step, where the
coarse sweep runs twice to measure the UI. Nearly all of it is scan
points, each at least 44 words long (12 settling and 32 counted).
