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
