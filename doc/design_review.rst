Design review
=============

The plan was read before design work by reviewers who had no part in it.
Each finding below gives the failing case they worked, its severity, what
we changed, and the test or run that covers it. Where the part is not built
yet, the last column names the open item in ``signoff/pending`` that says so.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ff and 1.6 Gb/s a delay range of 1.1 UI cuts a 0.75 UI eye into
       two runs, and the centring scan lands 0.15 UI off centre.
     - high
     - ``delay_line`` has ``code[6:0]`` and a range bit, with a range of at
       least 2.0 UI at ff and a step of at most 0.05 UI at ss at each rate.
       The scan ignores runs that touch an end of the range.
     - The delay-line bench (range and largest step at each range and
       corner), which has a complete run at ff only so far
       (``delay_line_ss``). The logic-bench phase sweep is open under
       ``logic``.
   * - DR2
     - At ss a 0.55 UI eye sampled up to 12 mV off the best threshold loses
       0.11 to 0.14 UI, leaving 0.17 to 0.24 UI of margin.
     - high
     - The ss eye must be 0.56 UI wide across +-24 mV about the trained
       reference. The voltage budget is taken within +-0.12 UI of the
       trained phase.
     - The lane bench prints ``eye_width_ui`` across +-24 mV and
       ``eye_height_mv`` over +-0.12 UI at every corner. The model's margin
       rows are open under ``model``.
   * - DR3
     - Gating both clocks loses forwarded edges in flight, and a word clock
       taken from the gated chain stops the logic in idle.
     - high
     - One ``clk_gate`` ahead of the TX dividers and the mux replica, an
       always-on word divider ahead of it, no RX gate, ``clk_rx`` with
       hysteresis.
     - The slice netlist has this structure and the lane runs through it.
       The clock-path gate bench at the shortest and longest codes is open
       under ``clock_path_bench``, and the wake case under ``idle``.
   * - DR4
     - A rate change loads about 2 ns less delay in one write and squeezes
       the clock pulses in the line.
     - high
     - A rate change stops the clock first. While it runs, the code moves
       one step per word clock.
     - Open under ``logic`` (rate change in both directions) and
       ``half_speed``.
   * - DR5
     - A self-synchronising checker passes at every rotation and after a
       slip, and the word can start at any of 16 bits.
     - high
     - A 4-bit rotation per rate, and a checker that locks to its own LFSR
       and compares whole words.
     - Open under ``logic``. The lane bench already compares whole
       deserialised words against the sent stream, with the latency found
       once.
   * - DR6
     - The model timed the clock by the delay line alone and left out
       about 0.4 ns of clock path at ss, so its codes miss on transistors.
     - high
     - Block benches give the model the launch delays and the insertion
       delay to each slicer's decision.
     - The lane bench prints ``phase_error_ui`` at every corner. The model
       side is open under ``model``.
   * - DR7
     - At -6 dB coarse centring at code 30 sits 7 mV from a held 0 and
       times out on a good lane.
     - high
     - Coarse centring uses the reference that the de-emphasis code
       implies (27, 30, 32, 37) and retries 8 codes either side.
     - Open under ``logic`` (bring-up at -6 dB).
   * - DR8
     - Legs half MOS and half poly drift past the -6 dB window, and a bench
       loaded by the ODT hides it.
     - high
     - Every driver leg and ODT segment is one poly unit with its switch at
       most 20% of it. The driver bench loads the pad with exactly 40 ohm.
     - The driver bench at every corner with its fixed load, and the ODT
       bench.
   * - DR9
     - Pad capacitance from kit parts spreads to 174 to 226 fF.
     - high
     - The route carries the 200 fF as a fixed element at each end.
     - The channel bench's ``pad_cap_ff``, and the lane, which has both.
   * - DR10
     - The model adds noise that the silent lane lacks, so their eyes
       differ by construction.
     - medium
     - Compare on the lane's own stimulus with noise and jitter off, by
       the same eye code.
     - Open under ``model``. The eye code is ``lanemeas.eye``, which the
       model comparison will share.
   * - DR11
     - The reference scan always finds the reset code and never times out.
     - medium
     - A scan needs an error-free run of at least 5 codes or 0.25 UI.
     - Open under ``logic`` (the too-lossy route case).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The two slicers sample on opposite clock edges, so a delay line that
       changes the pulse width by 60 ps at ss puts each slicer 30 ps off
       centre. A model that takes one insertion delay per code misses 0.1 UI.
     - high
     - The delay line has a duty-cycle limit, and the model will take the
       insertion delay to each slicer's own decision and the launch delay of
       each final-mux phase.
     - The delay-line bench prints ``duty_error_ps``, and the lane bench
       prints each slicer's own phase error. The model side is open under
       ``model``.

Faults found on the first transistor lane
-----------------------------------------

These came from simulation, not from reading the plan. Each changes the
architecture's assumptions, so each will get the same review before it is
fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR1
     - The route passes each forwarded-clock leg's DC level whole and takes
       10 dB off its fundamental, so a TX duty difference of 3% between the
       legs put the slicers 0.16 UI apart at tt.
     - high
     - None yet. The TX clock chain needs a duty error of a few ps, or the
       receiver a duty-cycle correction.
     - The lane bench prints each slicer's phase error. Open under
       ``clock_duty``.
   * - LR2
     - The pair parked at full differential makes ``clk_rx`` miss about 13
       edges after the gate opens, so the RX dividers do not count the
       edges that were sent.
     - high
     - None yet. Parking both legs high would keep the differential near
       zero.
     - Open under ``clock_wake`` and ``clock_path_bench``.
   * - LR3
     - A full-scale code change on both selectors settles to 1 mV in 66 ns
       at tt and 83 ns at ss, against 5 word clocks.
     - medium
     - None yet. The training waits longer after a large step, or the hold
       capacitor shrinks.
     - The ladder bench's ``settle_ns``. Open under ``ref_settle``.
   * - LR4
     - The driver's leg switches add 300 to 400 fF to the pad on top of the
       route's 200 fF.
     - medium
     - Carried in the lane, which simulates the driver itself. The model
       must take it from the driver bench.
     - The driver bench's pad capacitance, and ``model``.
