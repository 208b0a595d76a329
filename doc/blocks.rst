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
     - clk en gclk park
     - opens and closes only while ``clk`` is low; ``park`` is high while it is shut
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
   * - ``duty_adjust``
     - in duty5 .. duty0 out
     - moves the falling edge against the rising one; ``duty`` is signed
   * - ``delay_line``
     - in code6 .. code0 range out
     - switched-load delay for data centring; ``range`` puts a second equal half in the path
   * - ``phase_split``
     - in ck ckb
     - complementary slicer clocks

Slice ports
-----------

``levels/slice.spice`` holds one bit slice. Its ports, in groups:

.. list-table::
   :header-rows: 1

   * - Ports
     - Direction
     - Function
   * - ``clk``
     - in
     - 800 MHz TX clock
   * - ``rst_tx``
     - in
     - resets the serialiser's dividers and ``word_clock``; wired to the power-on reset
   * - ``gate_en``, ``wclk``
     - in, out
     - clock gate enable from the logic, and the 100 MHz word clock to it
   * - ``b0`` .. ``b7``, ``bclk_tx``
     - in, out
     - TX byte, ``b0`` first on the wire, and the 200 MHz byte clock
   * - ``de1``, ``de0``, ``oe``
     - in
     - de-emphasis code and driver enable
   * - ``dq_tx``, ``ckp_tx``, ``ckn_tx``
     - out
     - data and forwarded-clock pads
   * - ``dq_rx``, ``ckp_rx``, ``ckn_rx``
     - in
     - received data and clock pads
   * - ``rst_rx``
     - in
     - resets the RX dividers; wired to the logic's ``div_rst``
   * - ``odt_en``, ``ref_en``, ``ck_en``
     - in
     - termination, reference ladder and clock receiver enables
   * - ``refe5`` .. ``refe0``, ``refo5`` .. ``refo0``
     - in
     - reference codes of the even (``cke``) and odd (``cko``) slicers
   * - ``dly6`` .. ``dly0``, ``range``, ``duty5`` .. ``duty0``
     - in
     - delay-line code and range, and the duty code
   * - ``rate_half``
     - in
     - selects ``div2`` in the RX clock path; the TX has no rate input yet
   * - ``q0`` .. ``q7``, ``bclk_rx``
     - out
     - received byte, ``q0`` first received and even bits from the even slicer, and its byte clock

``rst_tx`` also resets ``word_clock``, so it must not take the logic's
``div_rst``. That signal is high from the logic's reset until a word-clock
edge, and the word clock gives no edge while ``rst_tx`` is high, so the
logic would never start. ``rst_tx`` is released no later than the logic's
reset. The gate opens and shuts on word boundaries, so the serialiser's
dividers keep the phase that the power-on reset gave them.

The serialiser has no rate input, and ``rate_half`` reaches only the RX
clock mux. At ``rate_half`` = 1 the TX still sends 1.6 Gb/s with
``bclk_tx`` at 200 MHz, while the logic expects 100 MHz and the RX
``div2`` takes every other bit, so a 0.8 Gb/s bring-up fails on the slice
as netlisted. The TX rate select is not built yet.

Driver
------

A unit leg is 960 ohm: 849 ohm of ``res_high_po`` (2.85 um by 6.2 um) in
series with about 110 ohm of switch, which keeps the switch at 8 to 16% of
the leg over corners. Segment a (8 units) always holds the pad. Segments b,
c and d (8, 5 and 3 units) are tri-state stacks with the ``dprev`` arm
next to the cascode and the data switch at the rail, and the de-emphasis code either holds
a segment's arm on, which makes it a weak leg, or lets ``dprev`` drive it,
which makes it a transition leg. A held 0 therefore sees 24, 16, 11 or 8
units (40, 60, 87 and 120 ohm). The data path to the legs is three stages
and the arm path four, sized so that the arm edge lands within 20 ps of the
data edge at every corner.

Every data switch, weak or transition, is driven by ``gn``, so the path
from ``d`` to the legs is inverters only. Each transition stack's middle
node carries a kit MIM capacitor of about 30 fF a unit (``Xcmb`` to
``Xcmd``).

All 24 pull-up units follow ``d`` alone, so every 1 is held at about 40 ohm
and de-emphasis stays on the 0s. Both ends of a held 1 sit at VDDQ, so the
hold draws no line current. It keeps every pull-up leg conducting while the
pad is above VDDQ, where the route's stored current puts it on runs of 1s
(see the route document).

The pad-side devices are kept within the kit's operating ranges as follows.

- Each pull-down leg meets the pad through a 1.8 V NMOS cascode with its gate
  at ``vddq`` and its body at ``vss``. Its source stays below ``vddq``, so
  its VBS and VDS stay inside the table while its drain follows the pad.
- The pull-up switch is 7.9% of its leg at tt, so the current that the pad
  returns through it lifts its drain about 0.05 V above its n-well.
- ``gp`` rises slowly and 57 to 80 ps after ``gn``, so a pull-up leg lets
  go only once the pull-down holds the pad. With a fast ``gp`` edge the gate
  capacitance kicked the pull-up drains 0.34 V above their well. The fall
  is therefore not break-before-make, and it is 27 to 37 ps slower than the
  legs with ideal gate ramps (``driver_edges``).

The rise is break-before-make. ``gp``'s pre-driver pulls up through a
device on ``gn`` in series with its data device, so ``gp`` falls only once
``gn`` is low, and ``gn``'s falling and rising edges are sized apart: the
first starts the pad's rise, the second must land on the arm path. The
legs bench (``benches/driver_legs.sp``) drives the driver's own legs
(``tx_driver_legs``) with ideal 25 ps gate ramps in break-before-make order
beside four whole drivers, and the whole driver's rise stays within 8.1,
-0.1 and -3.7 ps of the legs' at ss, tt and ff (worst code, legs bench on
61a4e27, row ``predriver_rise``).

.. list-table:: Pad edges, 20 to 80% into 40 ohm and 200 fF, codes 0 to 3 (driver and legs benches on 61a4e27)
   :header-rows: 1

   * - Corner
     - Rise (ps)
     - Fall (ps)
     - Legs alone, rise (ps)
   * - tt
     - 107.1, 79.8, 66.1, 62.3
     - 58.0 at every code
     - 117.2, 84.9, 66.9, 60.9
   * - ss
     - 130.7, 103.3, 88.8, 82.3
     - 77.3 at every code
     - 142.8, 104.3, 81.7, 74.1
   * - ff
     - 79.8, 60.4, 52.7, 48.9
     - 54.7 to 55.1
     - 99.9, 70.2, 56.2, 51.5

The cascodes and the MIM capacitors set the legs' own rise, because the
pad charges their middle nodes through the poly. Without the capacitors the
legs rose up to 29 ps faster at code 0, but a middle node fell to -0.40 V
and the stress bench's margin at ff to 5 mV, so they stay. ``d`` now loads
the final mux with 34 fF (18 fF before).

With the data switch at the pad side of the arm (80511a4), a released
stack's nodes rose about 1.1 V under the still-held data switches one UI
after a 1-to-0 bit, and their channel charge lifted ``gn`` to 2.02 V at ff
(1.89 V supply), past the 1.95 V of segment a's switch. With the arm above
the data switch the middle node of a released stack is held at ``vss`` by
the data switch still on, and ``gn`` sees no rising channel (91421cd). The
arm and data switch of a 0 between two 1s turn off together, and their
channel charge pulled the floating middle node 0.287 V below ``vss`` at tt,
13 mV inside the body's forward range, so the MIM capacitor holds it to
0.16 to 0.18 V (2e922ff).

Three other arrangements were dropped. Thick-oxide cascodes
(``nfet_g5v0d10v5``, 64/0.5 um) put 24% of the leg in the switches and 895
fF on the pad at tt. Cascodes in their own p-wells over deep n-well, tied to
their sources, needed fixed capacitors in place of the kit's p-well junction
and put 495 fF on the pad at tt (08d07b0). Gating each transition data switch
with a NOR of ``gnb`` and its arm met every range (a2d1679), but it puts
logic into the data path, which the driver's transition legs exist to avoid.

.. list-table:: Kit operating ranges used for the pad-side devices (SKY130 device details)
   :header-rows: 1

   * - Device
     - Gate to source or drain
     - Drain to source
     - Body forward
     - Body reverse
   * - ``nfet_01v8``
     - 1.95 V
     - 1.95 V
     - 0.3 V
     - 1.95 V
   * - ``pfet_01v8``
     - 1.95 V
     - 1.95 V
     - 0.1 V
     - 1.95 V
   * - ``nfet_g5v0d10v5``, ``pfet_g5v0d10v5``
     - 5.5 V
     - 11.0 V
     - 0 V
     - 5.5 V

The body is judged by VBS at the acting source, which is the lower channel
terminal of an NMOS and the higher of a PMOS. A point with VBS and VDS both
inside the table is inside the models' range, so a drain may sit up to VDS
minus VBS away from its body. Gate to drain takes the gate to source range
because the devices are symmetric. ``res_high_po`` is valid up to 5.0 V
across it and 500 uA/um of width.

The driver bench loads the pad with exactly 40 ohm to VDDQ and 200 fF.

.. list-table:: Driver bench at 2e922ff's driver on the 10 ps trapezoidal deck (``signoff sim signoff/ulldq.toml driver --corner CORNER --samples 0``)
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
     - -1.95
     - -2.09
     - -1.78
     - -2.7 to -1.3
   * - ``deemph_4_db``
     - -4.06
     - -4.32
     - -3.73
     - -4.7 to -3.3
   * - ``deemph_6_db``
     - -6.02
     - -6.33
     - -5.61
     - -6.7 to -5.3
   * - ``rise_ps`` (20 to 80%, code 3)
     - 98
     - 121
     - 82
     -
   * - ``fall_ps`` (code 3)
     - 59
     - 77
     - 56
     -
   * - ``arm_skew_ps``
     - -12.0
     - -11.5
     - -5.5
     -
   * - ``c_pad_high_ff``
     - 377
     - 496
     - 324
     -
   * - ``c_pad_low_ff``
     - 427
     - 477
     - 378
     -

The edge times are the code 3 driver's alone, with ``d`` and ``dprev``
driven by the bench's own 8/4 um inverters. They do not give the pad's
edges at the other codes, nor behind the serialiser's mux.

The driver's own devices add 324 to 496 fF to the pad when it is high (377
fF at tt) and 377 to 476 fF when it is low, on top of the route's 200 fF.
Its inputs present 18 fF (``d``) and 15 fF (``dprev``).
The termination reads 39.8, 47.1 and 33.7 ohm at tt, ss and ff
(``make bench-odt``).

The stress bench drives the pad into ``route_dq`` and the ODT at codes 0
and 3 with 20 ns of 0s, 10 ns of 1s and 127 bits of PRBS7, both neighbours
switching. Every pad-side device is judged against the table above.

.. list-table:: Stress bench at 54cf536 (``signoff sim benches/crossed.toml driver_stress --corner CORNER --samples 0``), worst of codes 0 and 3
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_110C_1v71
     - ff_n20C_1v89
   * - Pad maximum
     - 2.058 V
     - 1.914 V
     - 2.199 V
   * - Pad minimum
     - 0.545 V
     - 0.582 V
     - 0.500 V
   * - NMOS margin
     - 0.117 V (forward, code 3)
     - 0.138 V (forward, code 3)
     - 0.034 V (VGS 1.916 V, ``xnsa``)
   * - PMOS margin
     - 0.049 V (forward, ``xps``)
     - 0.055 V (forward, ``xps``)
     - 0.025 V (VGS 1.925 V, ``xps``)
   * - Poly margin
     - 3.73 V
     - 3.82 V
     - 3.63 V
   * - CPU
     - 60 s
     - 65 s
     - 64 s

The worst margin is the pull-up switch's VGS at ff: its drain is lifted
with the pad while ``gp`` sits at ``vss``. The bench's pad peaks sit under
the lane's (2.21 V at tt and 2.36 V at ff on the old driver, a77d516),
because the lane's neighbours and stimulus differ, so the devices are
judged on the lane's own waveforms as well.

Serialiser, dividers and clock gate
-----------------------------------

The serialiser captures the byte on the falling edge of its 200 MHz clock,
half a byte after ``bclk`` launched it, and merges it through a mux tree at
200, 400 and 800 MHz. The 400 MHz divider runs on ``clkn``, so the half-rate
streams move just after ``clk`` falls and are captured a whole period later.
A second final mux, fed from the half-rate streams retimed by half a period,
makes ``dprev``. ``fwd_clock`` is a copy of the final mux, so the forwarded
clock leaves with the data. The inputs that would be tied low take ``park``
from the gate, which holds both legs high while the gate is shut.

The final mux sends d0, d2, d4 and d6 while ``clk`` is low, after a fall,
and d1, d3, d5 and d7 after a rise, so a slow select edge parts the two
halves. ``gclk`` leaves the gate through three stages (1.26/0.63, 3.25/1.89
and 12/5.04 um) into six mux selects and its wire, and switches in 70 and
63 ps (10 to 90%) at ss. Each ``mux2`` makes ``sp`` through two inverters,
the first loaded by a dummy gate, and ``sn`` through three, with no
pass-gate copy, whose fixed RC delay widened the skew as the select
sharpened. The mux alone parts its rising outputs by at most 7.9 ps over
select edges of 25 to 100 ps at the three corners (``benches/mux2.sp`` on
6d1261d). At the pad the bits sent after a rise and after a fall part by
1.8 and -8.1 ps (rising and falling edge) at ss, -1.7 and -4.7 ps at tt and
5.5 and 5.0 ps at ff, against +58.6 and -41.3 ps at ss before (launch deck,
row ``launch_skew``). The park output is 0.64/0.42 um, so that ``park``
still moves with the replica's slower select.

The deserialiser shifts each slicer's decisions along its own chain of
TSPC latches, clocked alternately by ``cke`` and ``cko``, so every tap moves
just after ``cke`` falls. At equal depth the odd tap holds the older
decision of a pair, so the even chain is one stage longer and the word
register takes ``e5``, ``o4``, ``e4`` and so on to ``o1`` as ``q0`` to
``q7``. ``q0`` is the first bit received and comes from the even (``cke``,
``refe``) slicer, as the logic reads it. The bit-order bench
(``benches/bit_order.sp``) holds the slice's pad at 0.78 VDDQ, sets
``refe`` 0 and ``refo`` 63, swaps them, and reads three words each way. It
found no misplaced bit in 48 at tt, ss and ff (``signoff sim`` on the files
of dbed0de), against 48 of 48 before the even chain was lengthened. CI
holds it at tt, because the order is wiring and the deck costs about 100
CPU s a corner.

The gate's enable latch has a minimum keeper that is clocked off while
``clk`` is low, so the write stacks never fight it.

.. list-table:: Serialiser bench, 97 bits a corner (``make bench-serialiser`` at each corner on 6d1261d)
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
     - 281
     - 368
     - 223
   * - ``dprev`` against ``dout``, apart from one UI (ps)
     - 7.7
     - 6.8
     - 7.5
   * - power with 30 fF loads (uW)
     - 846
     - 784
     - 927

The select paths of the six muxes cost about 58% more power than the
pass-gate muxes (496 uW at ss on ab04b0b).

The half-rate capture leaves at least 560 ps of setup and 580 ps of hold at
ss and 860 ps and 350 ps at ff (dev deck ``build/dev/ser/dbg.sp``, commit not
recorded). The deserialiser bench (160 bits) and the clock gate bench
(enable edges stepped through the whole period, 477 periods) found no error
and no runt pulse at any corner (``make bench-deserialiser`` and ``make
bench-clk_gate``, commit not recorded, first written down in 011c11a). The
gate's park check ran at tt, ss and ff with no runt and no park error over
477 periods each, with 353, 471 and 280 ps of gate delay and 182, 167 and
199 uW (clock gate bench at each corner on 6d1261d).

Reference ladder and selectors
------------------------------

The ladder is 176 identical units, each four ``res_high_po`` segments of
5.73 um by 2.7 um in parallel (about 62 um2). The poly head dominates the
unit's mismatch, so long segments keep the step below 11 mV. The string
draws 181 uA at tt and 225 uA at ff (first written down in 011c11a, run not
recorded). Each selector is a two-level decoded PMOS tree of 8 and 16 um
switches with a 1 pF MIM on ``vref``.

.. list-table:: Ladder bench (CI of 011c11a)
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

Four mismatch samples at ``ff_n20C_1v89`` gave largest steps of 10.82 to
10.85 mV. A full-scale change on both selectors settles to 1 mV in 65.8 ns
at tt and 83.3 ns at ss, one selector alone in 51.0 and 64.4 ns, and a
single step in 17.0 and 19.9 ns, against the 50 ns planned. The two
selectors share the ladder, so a full-scale change on one moves the other
reference by up to 71.6 mV at tt, 68.0 mV at ss and 76.6 mV at ff
(``neighbour_kick_mv``), and the training logic must not judge the other
slicer right after a large code change. These ladder figures are from
``benches/ladder.sp`` at each corner; the commit of those runs was not
recorded.

Slicer
------

The StrongARM has a 6/0.25 um NMOS input pair, 3/0.2 um latch NMOS, a 6 um
tail and a 2.5 um PMOS latch. Both outputs are buffered by inverters before
the set-reset latch, and a second inverter drives the latch's pull-ups, so
the slicer's load does not depend on the held state. The output reset PMOS
are 1.5 um.

.. list-table:: Slicer figures
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - offset after trim, worst of 16 seeds a corner
     - 5.07 mV (tt, seed 9), row at most 12 mV
     - CI of 011c11a
   * - raw offset sigma, 16 seeds
     - 7.9 to 8.8 mV
     - CI of 011c11a
   * - offset after the logic's own trim on the model, 16 seeds a corner
     - 7.65, 6.29 and 8.19 mV at tt, ss and ff
     - CI of 310d528
   * - 5 mV resolved within
     - 351 ps at ss
     - CI of 011c11a
   * - hysteresis with 1.5 um output resets
     - 0.2 mV at ss
     - slicer testbench, commit not recorded
   * - kickback on the reference
     - 10 mV
     - slicer testbench, commit not recorded
   * - ``aperture_ps`` at tt, ss, ff
     - 26.8 (29.9 rising, 23.8 falling), 35.7, 18.2 ps
     - block figures of the lane runs on a77d516

The aperture is the mean of two bisections, each moving a 200 mV step with a
100 ps ramp across a rising clock edge, read from the clock's mid crossing
to the input's crossing of the threshold. The model samples there and the
lane folds its eyes there.

Clock path
----------

The forwarded clock leaves through two more ``tx_driver`` instances, fed
from the gated clock through ``fwd_clock``, a copy of the serialiser's final
mux. While the gate is shut ``park`` holds both replica outputs high, so
both legs sit at VDDQ like the data pin and the pair carries no
differential. ``park`` is the gate's latched enable passed on while the
gate's delayed clock (``c4``) is high, so it rises where the first withheld
pulse would have risen and falls on the first gated edge. The clock
drivers' ``oe`` is tied on. An ``.ic`` on the park latch holds the pair
parked at the operating point in the lane and clock_path decks, because the
latch has no state at DC.

At the receiver, ``clk_rx`` feeds ``duty_adjust``. Its output goes to the
line directly at 1.6 Gb/s and through ``div2`` at 0.8 Gb/s, chosen by a
``mux2`` on ``rate_half``, and ``div2`` is reset with the other RX dividers by
``rst_rx``. The line output feeds ``phase_split``, which clocks the even
slicer on ``ck`` and the odd one on ``ckb``.

``clk_rx``'s first stage is a standard-Vt NMOS pair on kit poly loads
(``res_high_po``, 0.69 um by 11 um, about 0.45 V of drop), so the pair stays
saturated up to a common mode of VDDQ. An 8 um cross-coupled pair on its own
tail, three quarters of the input pair's, gives the hysteresis. A PMOS header
on the first mirror stage cuts the current to 21 nA while ``en`` is low.

.. list-table:: ``clk_rx`` at 200 mV peak (``signoff sim benches/blocks.toml clk_rx --samples 0``, and ``benches/crossed.toml`` at the crossings, on the receiver of 697818c)
   :header-rows: 1

   * - Corner
     - Hysteresis at 1.4 V, at the top (mV)
     - High time at 1.3 V, at the top (ps)
     - Rise minus fall delay, worst (ps)
     - Rise delay at 1.3 V, at the top (ps)
   * - tt_025C_1v80
     - 64.7, 57.0
     - 622.8, 623.1
     - 2.2
     - 513, 496
   * - ss_110C_1v71
     - 64.2, 59.5
     - 630.4, 630.6
     - 5.6
     - 617, 604
   * - ff_n20C_1v89
     - 63.6, 51.1
     - 620.1, 620.2
     - 4.9
     - 418, 392
   * - ss_n20C_1v71
     - 63.8, 59.3
     - 611.3, 612.2
     - 13.7
     - 608, 595
   * - ss_n20C_1v89
     - 77.4, 69.4
     - 620.6, 621.2
     - 4.4
     - 551, 532
   * - ff_110C_1v71
     - 44.7, 36.6
     - 626.0, 625.9
     - 1.0
     - 478, 463
   * - ff_025C_1v80_rchigh
     - 60.4, 48.7
     - 623.8, 623.9
     - 1.2
     - 512, 487
   * - ss_025C_1v80_rclow
     - 67.2, 61.8
     - 617.2, 617.8
     - 7.8
     - 509, 496

The parked-high hold made no edge at any of these corners.

``duty_adjust`` holds two identical lines of eight loaded inverter pairs.
The reference line carries 32 switched units and runs on the inverted
clock, and the trim line carries 32 + ``duty`` units. Units sit only on the
nodes that rise when the line output falls, where the NMOS switch passes
the whole unit. A set-reset latch is set by the reference line and cleared
by the trim line, so ``duty`` moves only the falling edge, in either
direction, and the latch is held clear while both lines are low.

The delay line is two equal halves of 16 inverter pairs with switched loads
on both nodes of every pair. Every pair holds 4, 2 and 1 units of bits 6, 5
and 4 and one unit of a lower bit or the dummy, so a carry changes each
pair by at most one unit. At range 1 the clock runs through both halves,
and at range 0 the second half is parked low. Range selection uses
transmission gates between inverter pairs. The delay-line bench has not been
run on the line with spread bits, and its earlier figures no longer apply.

.. list-table:: ``duty_adjust`` alone, direct ngspice sweep of 22 codes from -32 to 31 with an 800 MHz input (commit not recorded, first written down in e4ca851)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - step between neighbouring codes (ps)
     - 7.8 to 9.0
     - 8.6 to 9.6
     - 7.7 to 9.5
   * - high time at code 0 against the input (ps)
     - -1.8
     - -7.5
     - +4.0
   * - high time at code -32 against code 0 (ps)
     - -255
     - -287
     - -254
   * - high time at code 31 against code 0 (ps)
     - +252
     - +285
     - +245

Clock benches
-------------

The clock_path bench (``benches/clock_path.sp`` with
``benches/clock_path.py``) drives the pair from the gate through the route
into the whole RX clock path, loaded by both slicers and the deserialiser,
in one transient of 182.5 ns a corner:

- a bring-up opening and a divider reset, then four counted openings whose
  enable edges sit 0/8 to 7/8 of a period after a whole period,
- full rate at range 0 and then range 1, each opened at code 0 and stepped
  to 63, 64 and 127 while running,
- half rate at range 1 after a divider reset, reopened at code 127, shut and
  reopened four periods later with edges still in the line,
- the duty steps at code 0, taken as the change of ``duty_adjust``'s own
  falling-edge delay, so the receiver's drift after a reopening stays out.

Each slicer clock edge is traced back through the line and ``duty_adjust``
to its pad crossing, and insertion delays run from the RX pad crossing to
the slicer's decision. Lost pulses and the slip are counted at every
reopening after a park of at least 8 ns.

.. list-table:: clock_path (``signoff sim signoff/ulldq.toml clock_path --corner CORNER --samples 0`` on c510bce)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``lost_pulses``, ``divider_slip``
     - 0, 0
     - 0, 0
     - 0, 0
   * - first RX edge after a reopening, ahead of the steady delay (ps)
     - 234
     - 216
     - 241
   * - ``duty_range_ui``
     - 0.400
     - 0.454
     - 0.372
   * - ``duty_step_ui``
     - 0.0133
     - 0.0156
     - 0.0136
   * - CPU (s)
     - 953
     - 923
     - 1036

The clock-units deck (``benches/clock_units.sp``) drives the RX pads with a
400 mV differential clock through 40 ohm and 200 fF and prints the
insertion delay to each slicer clock's mid crossing at code 0 and at each
single bit of the delay and duty codes, at both ranges and rates, as
``ins_<rate>_r<range>_<setting>_<slicer>_ps``. A setting lasts one and a half
periods of its block's input, then that block's delay scaled by ``pace``
(1.1 at tt, 1.0 at ff, 1.5 at ss), then 200 ps. The measured edge is the
first one whose opposite edge also entered after the change. The four rate
and range parts are four transients run side by side. At tt they took 325,
401, 475 and 647 s (``cu_fin0`` to ``cu_fin3`` on the clock-cost branch,
merged in e8839cb).

``make clock-compose`` composes every delay code at full rate and range 0
from the unit weights and compares it with ``benches/clock_sweep.sp``. On
the old decks the composed delay was off by up to 87 ps (0.14 UI, code 124,
odd slicer) and 21 ps on average, over 253 of 256 points, and the sweep
spanned 2.49 UI with a largest step of 26 ps (``signoff sim`` of
``clock_units`` and ``clock_sweep`` at tt, recorded in fd0f02b). It has not
been measured on the present decks (``clock_compose``).

Pad voltage against the kit's ranges
------------------------------------

Near-end crosstalk and the route's stored current lift the data pad above
VDDQ. The limits are the operating ranges of the SkyWater SKY130 PDK
documentation, *Device Details*, sections "1.8V NMOS FET", "1.8V PMOS FET"
and "P+ poly precision resistors". A leg device conducts both ways, so the
gate is held to 1.95 V against either diffusion. The present driver's
pad-side devices are judged by the stress bench (Driver, above) and by
``pad_device_range`` on the lane's own waveforms.
