Blocks
======

The slice is built from the leaf cells in ``analog/`` and the levels in
``levels/``. Every cell runs from ``vdd`` and ``vss``, and the driver, the
termination and the ladder also take ``vddq``. Buses are separate ports,
most significant bit first. All figures here are from the schematic.

Leaf cells
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Function
   * - ``tspc_latch``
     - d clk q
     - transparent while ``clk`` is high
   * - ``mux2``
     - a b sel y
     - ``y`` follows ``a`` while ``sel`` is low, ``b`` while it is high
   * - ``div2``
     - clk rst q qb
     - divides on rising ``clk``; ``rst`` high holds ``q`` low with the clock stopped
   * - ``clk_gate``
     - clk en gclk
     - opens and closes only while ``clk`` is low
   * - ``tx_driver``
     - d dprev de1 de0 oe pad
     - POD driver; ``oe`` low parks the pad high
   * - ``odt``
     - pad en
     - 40 ohm to VDDQ while ``en`` is high
   * - ``ref_ladder``
     - en tap0 .. tap63
     - tap k at (105 + k)/176 of VDDQ
   * - ``ref_select``
     - tap0 .. tap63 code5 .. code0 vref
     - 64:1 selector with 1 pF on ``vref``
   * - ``strongarm``
     - inp inn clk outp outn
     - evaluates while ``clk`` is high; ``outn`` falls when ``inp`` is above ``inn``
   * - ``sr_latch``
     - s r q qb
     - active-low set and reset; ``s`` takes the slicer's ``outn``
   * - ``clk_rx``
     - ckp ckn en ck
     - forwarded clock receiver with hysteresis
   * - ``delay_line``
     - in code6 .. code0 range out
     - switched-load delay for data centring; ``range`` puts a second equal half in the path
   * - ``phase_split``
     - in ck ckb
     - complementary slicer clocks

Driver
------

A unit leg is 960 ohm: 849 ohm of ``res_high_po`` (2.85 um by 6.2 um) in
series with about 110 ohm of switch, which keeps the switch at 8 to 16% of
the leg over corners. Segment a (8 units) always holds the pad. Segments b,
c and d (8, 5 and 3 units) are tri-state stacks with the ``d`` device at the
pad and the ``dprev`` arm at the rail, and the de-emphasis code either holds
a segment's arm on, which makes it a weak leg, or lets ``dprev`` drive it,
which makes it a transition leg. A held 0 therefore sees 24, 16, 11 or 8
units (40, 60, 87 and 120 ohm). The pull-up side mirrors the pull-down. The
data path to the legs is three stages and the arm path four, sized so that
the arm edge lands within 20 ps of the data edge at every corner.

The driver bench loads the pad with exactly 40 ohm to VDDQ and 200 fF.

.. list-table:: Driver bench (CI, ``signoff run signoff/ulldq.toml``)
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_110C_1v71
     - ff_n20C_1v89
     - Row
   * - ``deemph_0_db``
     - 0.00
     - 0.00
     - 0.00
     - -0.7 to 0.7
   * - ``deemph_2_db``
     - -1.93
     - -2.09
     - -1.75
     - -2.7 to -1.3
   * - ``deemph_4_db``
     - -4.03
     - -4.33
     - -3.69
     - -4.7 to -3.3
   * - ``deemph_6_db``
     - -6.03
     - -6.44
     - -5.57
     - -6.7 to -5.3

The driver's own switches add 300 to 400 fF to the pad, on top of the
route's 200 fF. Its inputs present 18 fF (``d``) and 15 fF (``dprev``).
The termination reads 39.8, 47.1 and 33.7 ohm at tt, ss and ff
(``make bench-odt``).

Serialiser, dividers and clock gate
-----------------------------------

The serialiser captures the byte on the falling edge of its 200 MHz clock,
half a byte after ``bclk`` launched it, and merges it through a mux tree at
200, 400 and 800 MHz. A second final mux, fed from the half-rate streams
retimed by half a period, makes ``dprev``. ``fwd_clock`` is a copy of the
final mux with its inputs tied, so the forwarded clock leaves with the data.

.. list-table:: Serialiser bench (``make bench-serialiser``), 97 bits a corner
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - bit errors, ``dprev`` errors
     - 0, 0
     - 0, 0
     - 0, 0
   * - clock to ``dout`` (ps)
     - 211
     - 271
     - 170
   * - ``dprev`` against ``dout``, apart from one UI (ps)
     - 1.6
     - 9.8
     - 9.0
   * - power with 30 fF loads (uW)
     - 534
     - 496
     - 587

The deserialiser bench (160 bits) and the clock gate bench (enable edges
stepped through the whole period, 477 periods) found no error and no runt
pulse at any corner.

Reference ladder and selectors
------------------------------

The ladder is 176 identical units, each four ``res_high_po`` segments of
5.73 um by 2.7 um in parallel (about 62 um2), so the step stays below 11 mV
under mismatch. The string draws 181 uA at tt and 225 uA at ff. Each
selector is a two-level decoded PMOS tree with a 1 pF MIM on ``vref``.

.. list-table:: Ladder bench (CI)
   :header-rows: 1

   * - Figure
     - Worst over corners
     - Row
   * - largest step
     - 10.72 mV (ff)
     - at most 11 mV
   * - reversals
     - 0
     - 0
   * - code 0
     - 0.5975 VDDQ (ss)
     - at most 0.6 VDDQ
   * - code 63
     - 0.9546 VDDQ (ff)
     - at least 0.95 VDDQ

A full-scale change on both selectors settles to 1 mV in 66 ns at tt and
83 ns at ss, longer than the 5 word clocks planned (``ref_settle``).

Slicer
------

The StrongARM has a 6/0.25 um NMOS input pair and 3/0.2 um latch NMOS, and
resolves 5 mV within 351 ps at ss. Its raw offset sigma is 7.9 to 8.8 mV
over 16 seeds. The slicer bench finds the offset by a search within one run
and reports the residue after a reference trim in ladder steps.

.. list-table:: Slicer bench (CI, 16 seeds at each corner)
   :header-rows: 1

   * - Figure
     - Worst
     - Row
   * - offset after trim
     - 5.07 mV (tt, seed 9)
     - at most 12 mV

Clock path
----------

``clk_rx`` has a low-Vt NMOS pair whose load is part cross-coupled, which
sets its hysteresis. The delay line is two equal halves of 16 inverter pairs
with NMOS-switched PMOS capacitor loads on both nodes of every pair, so
rising and falling edges gain the same delay. At range 1 the clock runs
through both halves, so each step doubles while each node's load stays the
same.

.. list-table:: Clock path benches (``make bench-clk_rx``, ``make bench-delay_line``)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``clk_rx`` hysteresis (mV)
     - 17.6
     - 30.3
     - 9.2
   * - ``clk_rx`` duty error at 1.2 V common mode (ps)
     - 7.8
     - 9.2
     - 4.0
   * - delay range at range 0 (UI)
     - 2.47 (log of an unfinished run)
     - 2.99 (log of a failed run)
     - 2.12
   * - largest step at range 0 (UI)
     - 0.023
     - 0.030
     - 0.024
   * - high-time change along the line (ps)
     - up to 11
     - up to 40 (range 0), about 400 (range 1)
     - 22.7

The two slicers sample on opposite edges, so the delay line must not change
the clock's high time by more than 10 ps at any code and corner
(``delay_line_duty``). The tt and ss delay-line figures come from the logs of runs that did not
complete, so they are diagnostics, not results (``delay_line_ss`` in
``signoff/pending``). The hysteresis is below the 40 mV planned
(``clk_rx_hysteresis``).
