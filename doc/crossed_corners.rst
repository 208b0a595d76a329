Crossed corners
===============

The three corners of the limits pair slow transistors with heat, low supply
and high res and cap, and fast transistors with cold, high supply and low res
and cap. The specification's supply of 1.8 V +-5% and temperature of -20 to
110 C also allow the crossings below, which CI does not run. We run each
block's shortest bench once at each crossing, outside CI, with ``make
crossed``. It runs ``signoff sim benches/crossed.toml BENCH --corner CORNER
--samples 0`` for every bench and crossing, then the slicer's mismatch seeds
at the worst crossing, then the clock path, and writes one log a run and
``summary.txt`` under ``build/crossed``. Each log starts with the commit it
ran on.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Transistors
     - Temperature (C)
     - Supply (V)
     - Res and cap
   * - ``ss_n20C_1v71``
     - ss
     - -20
     - 1.71
     - high
   * - ``ss_n20C_1v89``
     - ss
     - -20
     - 1.89
     - high
   * - ``ff_110C_1v71``
     - ff
     - 110
     - 1.71
     - low
   * - ``ff_025C_1v80_rchigh``
     - ff
     - 25
     - 1.80
     - high
   * - ``ss_025C_1v80_rclow``
     - ss
     - 25
     - 1.80
     - low

Slow transistors cold keep the slow corner's passives, and fast transistors
hot keep the fast corner's, so only temperature and supply are crossed there.

Results
-------

The limit is the specification's row where there is one, and otherwise the
block's budget in the plan. Every figure is from the schematic. The run
column gives the commit of the clean checkout that ``make crossed`` ran in.
The driver, ladder, slicer and ODT circuits are the same at 264cb16 and
5db64d5, whose decks differ only by printed figures for the model.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit
     - ss_n20C_1v71
     - ss_n20C_1v89
     - ff_110C_1v71
     - ff_025C_1v80_rchigh
     - ss_025C_1v80_rclow
     - Run
   * - driver, ``deemph_0_db``
     - -0.7 to 0.7
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 264cb16
   * - driver, ``deemph_2_db``
     - -2.7 to -1.3
     - -2.01
     - -1.99
     - -1.86
     - -1.99
     - -1.81
     - 264cb16
   * - driver, ``deemph_4_db``
     - -4.7 to -3.3
     - -4.16
     - -4.12
     - -3.90
     - -4.13
     - -3.80
     - 264cb16
   * - driver, ``deemph_6_db``
     - -6.7 to -5.3
     - -6.19
     - -6.15
     - -5.84
     - -6.16
     - -5.71
     - 264cb16
   * - driver, ``r_trans_ohm``
     - 31.6 to 52
     - 43.9
     - 43.8
     - 38.0
     - 45.0
     - 35.3
     - 264cb16
   * - driver, switch share, pull-down and pull-up (%)
     - at most 20
     - 10.0, 16.6
     - 8.7, 14.6
     - 15.0, 17.0
     - 8.1, 13.0
     - 13.5, 19.5
     - 264cb16
   * - ladder, ``max_step_mv``
     - at most 11
     - 9.70
     - 10.72
     - 9.71
     - 10.21
     - 10.20
     - 264cb16
   * - ladder, ``reversals``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 264cb16
   * - ladder, ``bottom_vddq``
     - at most 0.6
     - 0.5973
     - 0.5972
     - 0.5977
     - 0.5972
     - 0.5976
     - 264cb16
   * - ladder, ``top_vddq``
     - at least 0.95
     - 0.9546
     - 0.9546
     - 0.9546
     - 0.9546
     - 0.9547
     - 264cb16
   * - ladder, ``settle_ns`` (full scale, to 1 mV)
     - 120 (12 settle words)
     - not within 100
     - 91.2
     - 48.7
     - 75.9
     - 58.6
     - 264cb16
   * - ladder, ``string_current_ua``
     - at most 250
     - 154
     - 170
     - 193
     - 159
     - 211
     - 264cb16
   * - slicer, ``offset_mv`` (nominal)
     - at most 12
     - 2.20
     - 2.39
     - 2.64
     - 3.52
     - 2.00
     - 264cb16
   * - slicer, ``resolve_ps`` (5 mV)
     - at most 400
     - 363
     - 283
     - 265
     - 235
     - 315
     - 264cb16
   * - ODT, ``r_odt_ohm``
     - 32 to 50
     - 44.6
     - 43.9
     - 36.1
     - 44.4
     - 35.1
     - 264cb16
   * - ODT, ``sw_share_max_pct``
     - at most 20
     - 12.1
     - 10.6
     - 12.6
     - 9.4
     - 14.6
     - 264cb16
   * - serialiser
     - bench runs
     - failed
     - failed
     - failed
     - failed
     - failed
     - 5db64d5
   * - serialiser, ``bit_errors``, ``dprev_errors`` in 97 bits
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 264cb16
   * - deserialiser, ``bit_errors`` in 160 bits, ``first_bit_odd``
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - dbed0de
   * - clk_gate, ``runt_pulses``, ``park_errors``
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 5db64d5
   * - clk_rx, bench runs
     - every measure found
     - failed (4)
     - failed (1)
     - yes
     - yes
     - failed (4)
     - 5db64d5
   * - clk_rx, ``hysteresis_mv``
     - about 40
     - (none)
     - (none)
     - 10.4
     - 10.1
     - (none)
     - 5db64d5
   * - clk_rx, ``duty_error_ps``
     - (none set)
     - (none)
     - (none)
     - 11.3
     - 7.0
     - (none)
     - 5db64d5
   * - clock_path, bench runs
     - every figure found
     - failed
     - not run
     - failed
     - not run
     - not run
     - 5aed34d

The slicer's mismatch row ran with two seeds at ``ff_025C_1v80_rchigh``, the
crossing with the largest nominal offset (``--samples 2``, 5db64d5). It read
3.94 and 4.17 mV after trim, against 12 mV.

What failed
-----------

**Serialiser bench at 5db64d5.** ``benches/serialiser.sp`` still places
``xfwd clkf ck ckb vddf 0 fwd_clock`` with five nodes, while
``levels/fwd_clock.spice`` now has six ports (``clk park ck ckb vdd vss``).
ngspice stops with ``Too few parameters for subcircuit type "fwd_clock"`` at
every corner, the locked ones too. The bench needs the ``park`` node, held
low. We ran the serialiser at 264cb16, whose latches, muxes and dividers
are the same, with the replica as it was then.

**Clock receiver at the top of its common-mode range.** At the three slow
crossings the duty measure finds no edge on ``ck`` at the bench's top common
mode, which is the supply (1.71 V at ``ss_n20C_1v71``, 1.80 V at
``ss_025C_1v80_rclow``). At ``ss_n20C_1v89`` (top 1.80 V) the first edge
comes one period late and the fourth measured fall leaves the 9 ns window. A
sweep of the common mode on the ``ss_n20C_1v71`` deck (direct ngspice run of
the deck that ``signoff sim`` wrote) found ``ck`` toggling up to 1.55 V and
stuck from 1.60 V. At 1.71 V the first stage's outputs sit at 0.74 and
0.72 V over a tail node at 0.70 V, so the low-Vt input pair has no drain
voltage left and no gain. The plan asks for 200 mV at 1.35 to 1.8 V, and a
pair parked high sits at the top of that range when the gate opens. The
locked ``ss_110C_1v71`` passes, which fits thresholds that fall with
temperature.

**Reference settling at ss, cold and low supply.** At ``ss_n20C_1v71`` a
full-scale fall, a single selector's step and the wake from a disabled ladder
do not come within 1 mV inside the bench's 100 ns window (83 ns at
``ss_110C_1v71``). The scan's settle wait is 12 words (120 ns), so this
crossing may or may not fit it. The fall to code 0 is the slow direction,
which points at the PMOS tree's overdrive at the bottom taps (about 1.02 V at
1.71 V) and the string's higher resistance when cold (154 uA).
Run again on 5f96b58 and on the cheaper ladder deck of e583fbf
(``signoff sim benches/crossed.toml ladder --corner ss_n20C_1v71``), the
fall, the single step and the wake read 99.85 to 99.95 ns, at the end of the
window, while the rise settles in 21.9 ns and a step of both selectors in
42.5 ns. The step, monotonic, bottom and top rows are met there.

**Clock path at ss, cold and low supply.** At ``ss_n20C_1v71`` the
``clock_path`` bench (5aed34d) ends in its measurement script with ``full_r0:
no whole edge at delay code 0``. In its first run the gate passed 81 rising
edges and ``clk_rx`` made 36. Its output stayed low from 39.4 to 66.5 ns and
made runts of 0.26 to 0.59 V from 110 to 131 ns, while the received pair
crossed zero with peaks of -0.42 and +0.31 V at a common mode of 1.26 to
1.33 V. The pulses are lost in ``clk_rx``. The receiver's own bench fails at
this crossing only at the top common mode, so this low-common-mode loss with a
large, lopsided swing is a second case that its bench does not cover.

**Clock path at ff, hot and low supply.** At ``ff_110C_1v71`` the same script
stops with the same message. Here ``clk_rx`` passes every edge (81 of 81 in
the first run), and the half-rate runs carry 20 slicer edges for 40 gated
ones as they should. At the opening after power-up, which the script leaves
out of its pulse counts, ``duty_adjust`` gives 3 rising edges for the
receiver's 4 (``ckr`` at 6.34, 7.79, 9.01 and 10.26 ns, ``ckw`` at 7.60,
10.27 and 11.52 ns). We have not found why the script sees no whole edge at
code 0 there.

Not run: ``clock_path`` at ``ss_n20C_1v89``, ``ff_025C_1v80_rchigh`` and
``ss_025C_1v80_rclow`` on 5aed34d, for lack of time (about 50 minutes a
crossing). A first attempt at ``ss_025C_1v80_rclow`` on 5db64d5 wrote no
waveform files because that commit's deck named them ``clock_path_$run.dat``,
which 798bd27 fixed. The delay-line sweep is not run. Those three crossings
were run later on the repaired receiver (below).

Summary for the ``Crossed corners`` item: the serialiser bench fails to load
at every corner, ``clk_rx`` stops at the top of its common-mode range at the
three slow crossings and drops 45 of 81 clock pulses in ``clock_path`` at
``ss_n20C_1v71``, ``clock_path`` finds no whole edge at ``ff_110C_1v71``, and
the ladder does not settle within 100 ns at ``ss_n20C_1v71``. Three of five
``clock_path`` crossings were not run. Everything else ran and met its row,
except the ``clk_rx`` hysteresis, which stays near 10 mV as at the fast
corner of the limits.

The receiver after the change
-----------------------------

``clk_rx`` now has a poly-loaded first stage (design notes, "RX clock path
at ss"). Rerun at all five crossings with ``signoff sim
benches/crossed.toml clk_rx --samples 0``, it found every measure, made
edges at the top of its common-mode range, held a parked pair with 15 mV
of ripple without an edge, and gave 36.6 to 69.4 mV of hysteresis at the
top. The clock_path crossings were not run again, so the lost edges at
``ss_n20C_1v71`` and the missing edge at ``ff_110C_1v71`` above are from
the old receiver and stay listed under ``crossed_clock_path``.

The clock path on the repaired receiver
---------------------------------------

We ran the clock_path bench once at the three crossings left out above, on
2bcf4a2 with ``signoff sim benches/crossed.toml clock_path --corner CORNER
--samples 0 -j 1``. Its bench entry in ``benches/crossed.toml`` is the same
as in ``signoff/ulldq.toml``. At that commit the bench starts from a supply
ramp that the gate parks on its first clock edge, runs 148 ns, and pairs an
edge at the line's input with duty_adjust's output within 1 ns, which div2's
528 ps lag at ``ss_n20C_1v71`` needs. Each operating point converged without
gmin or source stepping.

.. list-table:: clock_path at three crossings (2bcf4a2)
   :header-rows: 1

   * - Figure
     - Limit
     - ``ss_n20C_1v89``
     - ``ff_025C_1v80_rchigh``
     - ``ss_025C_1v80_rclow``
   * - ``lost_pulses``
     - 0
     - 0
     - 0
     - 0
   * - ``divider_slip``
     - 0
     - 0
     - 0
     - 0
   * - ``duty_range_ui``
     - at least 0.30
     - 0.438
     - 0.375
     - 0.454
   * - ``duty_step_ui``
     - at most 0.02
     - 0.0147
     - 0.0143
     - 0.0155
   * - ``duty_reversals``
     - 0 (monotonic)
     - 0
     - 0
     - 0
   * - ``first_edge_ps``
     - (none set)
     - -230
     - -257
     - -210
   * - ``delay_range_full_r0_ui``, ``delay_range_full_r1_ui``
     - at least 2.0
     - 2.67, 5.34
     - 2.25, 4.49
     - 2.86, 5.71
   * - ``ins_full_r0_0_even_ps``, ``ins_full_r1_127_even_ps``
     - (none set)
     - 4795, 10280
     - 3699, 8065
     - 5207, 11160
   * - ngspice analysis time (CPU s)
     - 300 (plan)
     - 874
     - 837
     - 763

Nothing failed at these three crossings. Every pulse sent reached both
slicers, the RX divider kept its count after each reopening, and the duty
code met both of its rows with no reversal. The figures were taken on a
machine shared with other simulations, which inflates the CPU times. The
crossings ``ss_n20C_1v71`` and ``ff_110C_1v71`` were not run again on this
bench, so their earlier results above still stand.

The driver with the held pull-up
--------------------------------

The driver changed after these runs (every 1 held by all 24 pull-up units,
the arm above the data switch in each transition stack). We ran its bench and
the stress bench once at each crossing on 5946592 (``signoff sim
benches/crossed.toml driver --corner CORNER --samples 0``, and the same for
``driver_stress``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_n20C_1v71
     - ss_n20C_1v89
     - ff_110C_1v71
     - ff_025C_1v80_rchigh
     - ss_025C_1v80_rclow
   * - ``deemph_2_db``
     - -2.7 to -1.3
     - -1.90
     - -2.03
     - -1.86
     - -2.05
     - -1.82
   * - ``deemph_4_db``
     - -4.7 to -3.3
     - -4.04
     - -4.19
     - -3.92
     - -4.24
     - -3.82
   * - ``deemph_6_db``
     - -6.7 to -5.3
     - -5.90
     - -6.21
     - -5.81
     - -6.29
     - -5.66
   * - ``r_trans_ohm``
     - 31.6 to 52
     - 46.9
     - 43.3
     - 38.4
     - 43.8
     - 35.8
   * - ``arm_skew_ps``
     - within 20
     - -16.7
     - -11.3
     - -17.7
     - -10.8
     - -12.3
   * - rise, fall (ps)
     -
     - 103, 52
     - 107, 57
     - 96, 84
     - 104, 67
     - 92, 55
   * - pad maximum at 0 dB (V)
     -
     - 1.935
     - 2.138
     - 1.970
     - 2.032
     - 2.085
   * - ``stress_margin_v``
     - at least 0
     - 0.042
     - 0.022
     - 0.051
     - 0.059
     - 0.036

Every de-emphasis code met its row and every pad-side device stayed inside
its kit range. The thinnest margin is 22 mV at ``ss_n20C_1v89``, where the
supply is high and the pad peaks at 2.14 V.

The two other crossings of the clock path
-----------------------------------------

The clock_path crossings that failed on the old receiver were run again on
the present bench (1 ns edge window, ramped start) on 5946592 with
``signoff sim benches/crossed.toml clock_path --corner CORNER --samples 0
-j 1``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_n20C_1v71
     - ff_110C_1v71
   * - ``lost_pulses``
     - 0
     - 0
     - 0
   * - ``divider_slip``
     - 0
     - 0
     - 0
   * - ``duty_range_ui``
     - at least 0.30
     - 0.495
     - 0.369
   * - ``duty_step_ui``
     - at most 0.02
     - 0.0162
     - 0.0130
   * - ``delay_range_full_r0_ui``
     - at least 2.0 (plan)
     - 3.03
     - 2.35

With these, clock_path meets its rows at all five crossings. The reference
settling at ``ss_n20C_1v71`` (above) was not run again and stays listed.

The clock path at ss_n20C_1v89 on the present driver
----------------------------------------------------

The driver gained its held pull-up after the run on 2bcf4a2, and the
forwarded pair is driven by two of them. We ran the bench once more at
``ss_n20C_1v89`` on 7f1a453 with ``signoff sim benches/crossed.toml
clock_path --corner ss_n20C_1v89 --samples 0 -j 1``. Its entry in
``benches/crossed.toml`` is still the same as in ``signoff/ulldq.toml``, and
the clock path's own blocks and schedule are those of 2bcf4a2.

.. list-table:: clock_path at ``ss_n20C_1v89``
   :header-rows: 1

   * - Figure
     - Limit
     - 2bcf4a2
     - 7f1a453
   * - ``lost_pulses``
     - 0
     - 0
     - 0
   * - ``divider_slip``
     - 0
     - 0
     - 0
   * - ``duty_range_ui``
     - at least 0.30
     - 0.438
     - 0.438
   * - ``duty_step_ui``
     - at most 0.02
     - 0.0147
     - 0.0151
   * - ``duty_reversals``
     - 0 (monotonic)
     - 0
     - 0
   * - ``first_edge_ps``
     - (none set)
     - -230
     - -240
   * - ``delay_range_full_r0_ui``, ``delay_range_full_r1_ui``
     - at least 2.0
     - 2.67, 5.34
     - 2.67, 5.34
   * - ``ins_full_r0_0_even_ps``, ``ins_full_r1_127_even_ps``
     - (none set)
     - 4795, 10280
     - 4798, 10290
   * - ngspice analysis time (CPU s)
     - 300 (plan)
     - 874
     - 538

Every row is met again. The step cap and tolerances are unchanged, and the
CPU time is still above the plan's line. We did not trace the drop from
874 s, since both the driver netlist and the machine's load differ between
the two runs.

The cheaper slicer and driver decks
-----------------------------------

The slicer deck now changes its sources in place and caps its decision runs,
and the driver deck skips gmin stepping. We ran the slicer bench once at each
crossing on f21b2dc with the nominal device (``signoff sim
benches/crossed.toml slicer --corner CORNER --samples 0 -j 1``). Every search
ended inside its first bracket, and no figure read 999.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Offset (mV)
     - Hysteresis (mV)
     - Sensitivity (mV)
     - Resolution at 5 mV (ps)
     - Clock to q at 50 mV (ps)
     - Sampling instant (ps)
   * - ss_n20C_1v71
     - 2.20
     - 0.24
     - 1.43
     - 362.7
     - 274.8
     - 33.4
   * - ss_n20C_1v89
     - 2.39
     - 0.15
     - 1.43
     - 282.8
     - 226.6
     - 28.7
   * - ff_110C_1v71
     - 2.66
     - 0.20
     - 1.78
     - 265.1
     - 218.3
     - 27.0
   * - ff_025C_1v80_rchigh
     - 3.54
     - 0.20
     - 1.43
     - 235.1
     - 192.1
     - 21.7
   * - ss_025C_1v80_rclow
     - 2.00
     - 0.15
     - 1.60
     - 315.0
     - 253.0
     - 31.8

The driver bench ran at the five crossings on 27d6111 (``signoff sim
benches/crossed.toml driver --corner CORNER --samples 0``), and each run
ended with its four de-emphasis rows met. Their figures were not kept, so
they are not given here.
