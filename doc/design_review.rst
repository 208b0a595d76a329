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
     - The clock_path bench prints the delay range and step at each rate
       and range (2.48 UI at tt and 2.13 UI at ff at full rate, range 0;
       ss not valid while pulses are lost). The logic bench's
       ``phase_sweep`` case and the slice bench's ten-step sweep on a
       2.12 UI line (``make logic-tests``, worst 0.021 UI).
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
     - The clock_path bench shuts and reopens the gate at codes 0, 64 and
       127 and prints ``divider_slip`` and ``lost_pulses``. The model's
       ``idle_wake`` case and ``wake_words``.
   * - DR4
     - A rate change loads about 2 ns less delay in one write and squeezes
       the clock pulses in the line.
     - high
     - A rate change stops the clock first. While it runs, the code moves
       one step per word clock.
     - The logic bench's ``rate_down`` and ``rate_up`` cases, and the
       slice bench's rate changes (``make logic-tests``). Half speed on
       transistors stays open under ``half_speed``.
   * - DR5
     - A self-synchronising checker passes at every rotation and after a
       slip, and the word can start at any of 16 bits.
     - high
     - A 4-bit rotation per rate, and a checker that locks to its own LFSR
       and compares whole words.
     - The logic bench's ``rx_late`` and ``bclk_rx_drop`` cases. The
       logic fault (``tests/faults/logic_wake_reseed.patch``) makes the
       checker reseed after a wake and is caught by ``bclk_rx_drop``.
   * - DR6
     - The model timed the clock by the delay line alone and left out
       about 0.4 ns of clock path at ss, so its codes miss on transistors.
     - high
     - Block benches give the model the launch delays and the insertion
       delay to each slicer's decision.
     - The block figures carry both launch phases and each slicer's own
       insertion delay (``benches/model_figures.py``), and the lane bench,
       which runs on the model's codes, prints each slicer's
       ``phase_error``.
   * - DR7
     - At -6 dB coarse centring at code 30 sits 7 mV from a held 0 and
       times out on a good lane.
     - high
     - Coarse centring uses the reference that the de-emphasis code
       implies (27, 30, 32, 37) and retries 8 codes either side.
     - The logic bench's ``bringup_de3`` case, and the slice bench's
       -6 dB bring-up.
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
     - The lane bench's ``model_error_pct``: the model's slicer input on
       the lane's own victim and neighbour bits, noise and jitter off,
       folded by ``lanemeas.eye`` about the lane's own slicer clock edges
       with the lane's own labels.
   * - DR11
     - The reference scan always finds the reset code and never times out.
     - medium
     - A scan needs an error-free run of at least 5 codes or 0.25 UI.
     - The logic bench's ``lossy_route`` case, on the first skin scale
       whose untrained model eye is wide enough for coarse centring but
       under 5 codes tall: every slice times out in the reference step
       (``python3 benches/logic.py`` on f712033). A deliberate test bug
       that accepts a 4-code run fails the case (``make
       check-reference-run``).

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

These came from simulation, not from reading the plan. The review of the
first lane below took each of them up (LR1 as RV2, LR2 as RV3, LR3 as RV5)
and the plan was changed for each.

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
     - A trained ``duty_adjust`` after ``clk_rx`` (RV2).
     - As RV2.
   * - LR2
     - The pair parked at full differential makes ``clk_rx`` miss about 13
       edges after the gate opens, so the RX dividers do not count the
       edges that were sent.
     - high
     - Both legs parked high from the gate's own latch (RV3, CR4).
     - As RV3.
   * - LR3
     - A full-scale code change on both selectors settles to 1 mV in 66 ns
       at tt and 83 ns at ss, against 5 word clocks.
     - medium
     - The scans wait ``settle`` words, reset value 12 (RV5).
     - As RV5.
   * - LR4
     - The driver's leg switches add 300 to 400 fF to the pad on top of the
       route's 200 fF.
     - medium
     - Carried in the lane, which simulates the driver itself. The model
       must take it from the driver bench.
     - The driver bench's pad capacitance, and ``model``.

Findings of the review of the first lane
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - At ss the RX clock path loses pulses, the deserialiser makes 9 words
       and no eye can be folded.
     - high
     - The pair is parked high (RV3), the delay line spreads every code
       bit along both halves so that a carry never cuts a pulse in flight,
       and ``clk_rx`` has a poly-loaded first stage whose pair stays in
       saturation up to a common mode of vdd.
     - The clock_path bench's ``lost_pulses`` at every corner (0 at tt, ss
       and ff in ``signoff sim signoff/ulldq.toml clock_path`` on c510bce,
       where 14 were lost at ss before the receiver changed), and the lane
       at ss (200 bits, no error). The line's thin margin for short pulses
       at ss is listed as ``clock_path_ss``.
   * - RV2
     - A duty difference between the forwarded legs puts the slicers 0.19
       UI apart, and one delay code cannot centre both.
     - high
     - ``duty_adjust`` after ``clk_rx`` moves the falling edge by a signed
       ``duty[5:0]``, trained in the closed loop of fine centring.
     - The clock_path bench's ``duty_range_ui`` (0.400, 0.454 and 0.372 UI
       at tt, ss and ff) and ``duty_step_ui`` (0.0133, 0.0156 and 0.0136
       UI), same runs; the logic bench's duty cases and phase sweeps at the
       three step sizes. With the model sampling at each slicer's clock
       edge plus its aperture, the lane's per-slicer ``phase_error`` is
       0.102 and 0.085 UI at tt and -0.115 and -0.052 UI at ss (lane bench
       on a77d516), still over 0.05 UI (``slicer_phase``,
       ``model_clock_delay``, ``lane_neighbour_phase``).
   * - RV3
     - A pair parked at full differential hides the first 13 edges after
       the gate opens.
     - high
     - ``fwd_clock`` forces both legs high while ``park`` is high, and
       ``park`` comes from the gate's own latch. The drivers' ``oe`` is
       tied on.
     - The clock_path bench's ``divider_slip`` and ``first_edge_ps`` after
       every reopening, with the enable stepped through the period in
       eighths (slip 0 at tt, ss and ff, c510bce).
   * - RV4
     - The delay line loses high time, and at range 1 collapses 625 ps
       pulses.
     - high
     - At 0.8 Gb/s the RX ``div2`` sits ahead of the line. At 1.6 Gb/s the
       duty loop takes out what the line changes.
     - The clock_path bench's ``line_high_change_full_r0_ps`` (0.9, 0.6
       and 3.4 ps at tt, ss and ff, c510bce) and the delay range at each
       rate.
   * - RV5
     - A full-scale reference change settles in 83 ns at ss, past the scan's
       wait.
     - medium
     - ``settle`` words after every code change, reset value 12, and the
       model takes the ladder's settling from the ladder deck.
     - The block figures' ``settle_full_ns`` and ``settle_step_ns``, and
       the logic bench's bring-up cases.
   * - RV6
     - The lane costs 9 CPU s a compared bit against 3.
     - medium
     - PWL byte source (no XSPICE device, so trtol stays 7), a 10 ps step
       cap, device bypass, 30 bytes.
     - The before and after in the design notes (13.0, 5.9 and then 7.7
       CPU s a bit at tt on loaded machines, the last with looser
       tolerances on an unchanged stimulus). 2.52 to 2.94 CPU s a bit in CI
       of 310d528 and of aa041af, under the 3 s target.
   * - RV7
     - The TX pad rises 0.43 V above VDDQ through near-end crosstalk.
     - medium
     - NMOS cascodes at ``vddq`` in every pull-down leg. The pull-up PMOS
       devices are not protected yet.
     - The lane's ``pad_max_v`` and ``pad_min_v`` at every corner (2.212,
       2.056 and 2.358 V high at tt, ss and ff on 0993be9), ``make stress``
       and the device-limit note. Open under ``driver_pullup_stress``.

Findings of the review of the changed clock path
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - With 26 ps of TX duty error and a 3 UI line, each slicer picks its
       widest run and the two centres land 0.81 UI apart.
     - high
     - Fine scans stay within half a UI of the coarse centre, per slicer.
     - The logic bench's ``tx_duty_3ui`` case and the slice bench's case
       (within 0.037 UI).
   * - CR2
     - Half the separation written in delay codes is not a duty code, and
       a 5-bit code cannot reach 0.30 UI at ff.
     - high
     - A closed duty loop and ``duty[5:0]`` with at least +-0.30 UI.
     - The clock_path bench's duty range and step, and the logic bench's
       0.20 and 0.30 UI duty cases at the tt, ss and ff steps.
   * - CR3
     - A trim inside ``clk_rx`` decides the parked receiver's state and a
       rate change back to 0.8 Gb/s loses an edge.
     - high
     - The correction is a pulse-width adjuster after ``clk_rx``.
     - The logic bench's ``rate_duty`` case (0.8, 1.6, 0.8 Gb/s).
   * - CR4
     - A park through ``oe`` swallows the gate's last pulse.
     - high
     - The replica parks on the gate's own latch timing.
     - The clock_path bench, enable stepped through the period in eighths.
   * - CR5
     - A table of every code's insertion delay costs more than a corner's
       budget.
     - medium
     - Code 0 and each single bit of the delay and duty codes in one deck
       a corner, composed in the model, and ``make clock-compose`` against
       a full sweep.
     - ``benches/clock_units.sp`` in the block figures, four decks side by
       side, each setting as long as its edge needs. The four still take
       about 31 CPU minutes a corner then; the block figures took 191 to 223
       CPU s a corner in CI of 310d528 and of aa041af, and the
       composed table has not been checked against a new sweep
       (``clock_compose``).

Review of the changed training and driver
-----------------------------------------

The per-slicer fine windows, the measured UI, the cascoded driver and the
parked pair were read by one more reviewer who had no part in them, with
the model and the slice bench to show cases. The five faults below were
found, and the plan's Logic section is kept with the per-slicer windows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TR1
     - At 0.8 Gb/s ``duty_adjust`` sits ahead of ``div2``, which takes
       rising edges only, so the duty code moves neither slicer and every
       slice timed out in the duty loop on ff clock units (66 ps split).
     - high
     - At 0.8 Gb/s fine centring sets the delay to the mean of the two
       centres and keeps duty 0.
     - The slice bench's 0.8 Gb/s case with the slicers 66 ps apart
       (phase errors -0.048 and 0.004 UI). The model on the review's ff
       clock units trains every slice at 0.8 Gb/s (``margin_half_ui``
       0.673, uncommitted figures).
   * - TR2
     - At ff with a 2.12 UI line, coarse centring found no pair for 17% of
       phases at 0.30 UI of duty error, because both half-UI windows had
       to fit in the line.
     - high
     - Windows are clipped at the line's ends, and a pair an eighth of a
       UI clear of both ends wins.
     - The slice bench's ten-step sweep on a 2.12 UI line at 0.20 and
       0.30 UI of duty error (worst 0.016 and 0.021 UI).
   * - TR3
     - The pull-up PMOS devices still see 2.32 V gate to channel and 0.58
       V of junction forward bias at ff.
     - high
     - Not fixed. The pull-up legs need a well that follows the pad or a
       device rated for it.
     - ``make stress``. Open under ``driver_pullup_stress``.
   * - TR4
     - The cascode slows the pad's rising edge from 36 to 96 ps at tt.
     - medium
     - Not fixed. The block figures carry the new edges into the model.
     - The driver bench's edges in the block figures, and ``margin_ui``.
       Open under ``driver_edges``.
   * - TR5
     - The odd window after the duty trial followed the separation, not
       the trial, and failed at duty gains of 1.0 and 1.2.
     - low
     - The odd window moves by the trial's expected move.
     - The slice bench's trial grid (18 cases, worst 0.025 UI).

Review of the lane at every corner
----------------------------------

After the lane ran at every corner, the logic, the model, the results and
the analog netlists were read again, with CI's own lane runs. Each finding
was shown by a run or a line of code. A second reading of the plan as
changed for them added CP1 to CP4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LM1
     - At ff the model ends the route in an ideal 40 ohm while the lane's
       ODT and driver legs follow the kit's poly, so its low level sits
       about 70 mV under the lane's and the references train about 7 codes
       low (eye width 0 UI at ff).
     - high
     - The driver bench gives the pull-up and pull-down of each state of
       each code and the ODT bench its resistance and pad capacitance at
       the corner, and the model drives the route through them.
     - Lanes on 50594f2: eye width 0.429, 0.418 and 0.519 UI at tt, ss and
       ff, model error 1.3, 18.3 and 3.5%. The references still sit 12 to
       30 mV under the lane's middles (``lane_references``).
   * - LM2
     - The model's forwarded clock goes through the data driver and the
       victim's route with ideal receiver edges, so the slicers land 0.10
       UI early at tt and 0.23 UI (odd) at ff.
     - high
     - Not fixed yet. One launch deck a corner is to give the clock's
       arrival at code 0.
     - Open under ``model_clock_delay`` and ``ulldq:spec:slicer_phase``.
   * - LM3
     - A lock retried after a failed one ended ready with no outcome,
       mission mode written during the seek left S_LOCK busy, and a rate
       change from the fail state left ``timeout`` set.
     - high
     - ``lock_fail`` clears while the checker is off, S_LOCK times out
       after 160 word clocks as step 6, and every command taken clears
       ``timeout`` and its step.
     - Logic-bench cases ``lock_retry``, ``lock_mission_seek`` and
       ``rate_from_fail``, each failing on ee2f949 and passing on 1d1dbbb
       (``python3 benches/logic.py``, 25 cases, 0 failures).
   * - LM4
     - The model uses 8.8 mV of slicer offset sigma at every corner.
     - medium
     - Not fixed yet.
     - Open under ``slicer_sigma``.
   * - LM5
     - The lane's neighbours keep fixed seeds and switch 0.43 UI after the
       victim's edges at tt.
     - medium
     - Not fixed yet.
     - Open under ``lane_neighbours`` and ``lane_neighbour_phase``.
   * - LM6
     - The lane runs on a random model slice's codes, whose slicer offset
       the schematic lane does not have.
     - medium
     - The middle slice, whose codes the lane takes, keeps the slicer
       bench's nominal offset with no draw (d5d1d4f).
     - The references stay open under ``lane_references``, and the two
       trained positions under ``model_positions``.
   * - LM7
     - ``max([0.102, nan])`` is 0.102, so a closed odd eye printed the even
       slicer's phase error.
     - medium
     - Every worst-of in the lane goes through ``lanemeas.worst``, which
       fails on a missing figure. The lane's measurement functions moved to
       ``lanemeas.lane``.
     - ``tests/test_lane_measure.py``: both orders, a closed eye on either
       side, and known answers for the sampling instants, eye folding,
       first bit time and model eye.
   * - LM8
     - CI took 296 CPU minutes on 702f700, past two hours on two cores.
     - high
     - Each command bench prints ``cpu_s``. Block figures 1782 to 328 CPU
       s at tt, clock_path 902 to 630 s, the driver deck 210 to 20 s, the
       lane 6.44 to 4.42 CPU s a bit, the switched-end model 342.5 to about
       110 s a run, the slicer 28.6 to 10.4 s a seed. The 10 ps cap is
       already 5 to 11 ps long against a 5 ps cap, and its error grows with
       the square of the step, so the clock and lane decks take no longer
       step. Not within budget yet.
     - CI of 9c2a1da: 181 CPU minutes, 38.8 minutes on 8 cores, on a run
       whose lane transient took a fifth longer than in CI of c02098e (168
       minutes). CI of 310d528 and of aa041af: 103.5 and 88.7 CPU minutes,
       under 140. The CPU table in the design notes.
   * - LM9
     - The route's stored current lifts the TX pad to 2.21 V at tt and
       2.36 V at ff, past the thin-oxide pull-up's range.
     - high
     - Every 1 held by all 24 pull-up units, ``gp`` released after ``gn``,
       cascodes with their bodies at ``vss``, transition stacks with the
       arm above the data switch and a MIM capacitor on the middle node.
     - The driver stress bench at every corner (worst margin 25 mV at ff,
       54cf536), and ``pad_device_range`` on the lane's own waveforms.
   * - LM10
     - ``q0``, ``q2``, ``q4`` and ``q6`` came from the ``cko`` slicer, which
       the logic trims as ``cke``'s: 26.1 mV after trim at tt.
     - high
     - Even chain one stage longer, model in the netlist's order.
     - ``bit_order``, ``trim_offset``.
   * - CP1
     - The plan's CPU table summed to 163 minutes against 150.
     - high
     - Unit weights on delay_line and duty_adjust between their real
       neighbours, in two short decks, and step-cap trials on the lane,
       clock_path and unit decks against tight references.
     - CI of 310d528 and of aa041af: 103.5 and 88.7 CPU minutes.
   * - CP2
     - The lane's eye lies in the route's tail, 11 to 23 mV above steady
       state, and each slicer met about 104 PRBS7 histories.
     - high
     - The lane compares at least 254 bits. The middle comparison is not
       built yet.
     - ``lane.bits_compared`` at every corner. Open under
       ``lane_tail_middle``.
   * - CP3
     - Switched ends do not superpose: 233 against 271 mV of eye at -4 dB.
     - high
     - A reference source behind 40 ohm carries the same near-end current as
       the switched end, recomputed on each change of state and on a 125 ps
       grid (Link model).
     - The channel bench's ``switched_end_error_mv`` against ngspice on the
       same switched resistors: 0.83, 2.02, 2.07 and 2.55 mV at codes 0 to 3
       (project row ``switched_ends``, 5 mV; channel bench at tt on c760edb
       and 0775a29).
   * - CP4
     - A held pull-up does not lower the pad's peak (2.200 against 2.209 V
       at 0 dB).
     - medium
     - The hold stays. Every pad-side device is judged against its kit
       range instead.
     - The stress bench and ``pad_device_range``.

Review of the lane at the slow corner
-------------------------------------

Two more reviewers read the netlists, the RTL, the model and the waveforms
of CI's ss lane, and ran the driver and launch decks at ss. A third read the
plan as changed for their findings and ran the driver's legs and mux2 alone
at ss (LC1 to LC3). The stock flow was tried once on the RTL (FL1, FL2).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LP1
     - gclk's one output inverter drove six mux selects and rose in 345 ps
       at ss, and mux2's pass-gate select copy held back every rising bit
       sent after a clock rise: +58.6 and -41.3 ps between the two halves
       on the rising and falling pad edge (launch deck at ss on ab04b0b).
     - high
     - A three-stage gclk buffer (70 and 63 ps edges at ss) and a mux2
       select from two matched inverter paths.
     - Project row ``launch_skew``: 1.8 and -8.1 ps at ss, -1.7 and -4.7 ps
       at tt, 5.5 and 5.0 ps at ff (launch deck on 23ff779, the launch and
       driver merged). The lane's eye of each slicer at ss: 161.8 and 168.4
       mV (lane at ss on 0737462).
   * - LP2
     - The model gave the delays after a gclk rise to d0, d2, d4 and d6,
       which the final mux sends after a fall.
     - high
     - The figures are named after the edge and the rate
       (``launch_full_after_rise_*``, ``launch_full_after_fall_*``), and the
       model's serialiser holds nine bits ahead of the pad, so d0 leaves
       after a fall. The waveform mode takes the same mapping.
     - The model test ``test_launch_edges`` (a 40 ps after-rise skew moves
       exactly d1, d3, d5 and d7), and ``model_agreement``.
   * - LP3
     - Centring kept the wider of two eyes one UI apart, so a move of
       0.04 mV sent a slice to either (10 and 6 slices at tt).
     - high
     - Among eyes clear of the line's ends the one nearest the middle of
       the delay range wins; width is a minimum only.
     - The logic case ``two_eyes`` (old logic 45/97/98 against 47.6). The
       model bench's ``delay_spread_codes`` (row ``one_eye``): 2, 1 and 3
       codes at tt, ss and ff (model bench on ab08119).
   * - LP4
     - The driver's pad rose in 208, 161, 135 and 121 ps at ss, codes 0 to
       3, because gp fell 68 ps before gn and the pull-up fought the
       pull-down.
     - high
     - gp's fall waits for gn through a series device in its pre-driver,
       and gn's rise and fall are sized apart. The MIM capacitors stay:
       without them a middle node fell to -0.40 V and the stress margin at
       ff to 5 mV. The rise is now 131, 103, 89 and 82 ps at ss.
     - Project row ``predriver_rise``: 8.1, -0.1 and -3.7 ps at ss, tt and
       ff (legs bench). The fall still overlaps (``driver_edges``).
   * - LP5
     - The model took code 3's edges for every code.
     - medium
     - The driver bench prints every code's rise and fall, and the model
       and the switched-ends deck take the code in use.
     - The model test ``test_code_edges`` and the figure parser's tests.
   * - LP6
     - Nothing tested how the margin combines data and clock jitter.
     - medium
     - A flat one-slice link against its closed form.
     - ``test_margin_closed_form``: 0.8360, 0.7627 and 0.7627 UI at 4/4,
       8/4 and 4/8 ps against 0.8349, 0.7609 and 0.7609, within 0.003 UI.
   * - LP7
     - Idle entry kept bring-up's count, so the first idle drained 21 word
       clocks and the next 3.
     - low
     - The count is cleared on entry.
     - The logic case ``idle_drain`` (4 and 4 words).
   * - LP8
     - One model case run alone exited 1 after its pass line.
     - low
     - The shared trained link is released before the Verilated context.
     - ``tests/logic/test_single_case.py``.
   * - LP9
     - ``model_agreement`` read 30.9% at ss and was put into pending.
     - high
     - LP1 to LP5.
     - ``model_agreement``: 13.3, 19.9 and 4.6% at tt, ss and ff (lanes on
       0737462), with the crosstalk sources on the victim's grid.
   * - LP10
     - CI stopped at ``pip install`` on an externally managed Python.
     - medium
     - numpy and matplotlib come from the distribution, or from a virtual
       environment under ``build/``.
     - ``.ci/run`` in a fresh clone with only the system's directories on
       PATH and an empty HOME (CI of 2f63c06 and of fca70c0).
   * - LC1
     - The cascoded legs alone rise in 152 ps at code 0 at ss even with
       ideal gate drive.
     - high
     - The bound is on the pre-driver, 15 ps over the legs' own rise.
     - The legs bench: 142.8, 104.3, 81.7 and 74.1 ps at ss.
   * - LC2
     - A sharper select widens mux2's skew, because the pass-gate copy's
       delay is a fixed RC.
     - high
     - No pass-gate copy; the clkp and clkn copies and the clock replica
       move with the data muxes.
     - The mux2 bench: at most 7.9 ps over select edges of 25 to 100 ps
       at three corners (13.1 ps at ss for the old mux on the same deck).
   * - LC3
     - Nothing measures the 0.8 Gb/s launch.
     - medium
     - Not built. The model gives every 0.8 Gb/s bit the after-rise
       delays until the TX rate divider exists.
     - Open under ``half_speed``.
   * - FL1
     - The divider's load in the training logic arrived at 20.19 ns
       post-route at the slow corner.
     - high
     - The product and the sum are registered over more word clocks, and
       the scan's run measures are registered.
     - A pre-placement stand-in (Yosys, OpenSTA at ss_100C_1v60, 5% late
       derate): worst arrival 12.56 ns before and 7.72 ns after. The flow
       is not built, so this is open under ``flow_setup_slow``.
   * - FL2
     - The flow trial cost 48.4 CPU minutes.
     - medium
     - Not built.
     - Open under ``flow``.

Review of the changed fine centring
-----------------------------------

The duty loop's trial grew from 8 to 16 duty codes and the fine windows to
5/8 UI either side, because an 8-code trial misread the loop gain at 7/8 UI
of clock phase. A reviewer with no part in the change read the
specification, the plan, the logic document and the diff, and ran the RTL
in Icarus on a grid of its own and the model's cases (run folder of the
review, on dbdf2ea).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TR1
     - An eye pair half a UI above the middle of the ff line (59.9 codes a
       UI, eyes 0.8 UI wide) with the odd slicer 2.5 to 6 codes below the
       even one. The 16-code trial moves the odd eye past code 127, and the
       flipped trial leaves it below its window, so step 4 times out.
       9 of 15 gain and spacing cases time out, and all 15 trained with the
       8-code trial (worst error 0.025 UI).
     - high
     - Not made. The window must follow the trial's expected move, or the
       trial must go the way that keeps the eye on the line.
     - The review's Icarus run of the shipped training bench with its stimulus
       replaced by the 15 gain and spacing cases (dbdf2ea, and the RTL of
       97d4f8f for the 8-code trial). Open under ``train_trial_line_end``.
       The logic bench's cases sit near the middle of the line and pass.
   * - TR2
     - ``lossy_route`` now trains every slicer at the nominal offset. With
       the real offset draws (9 draws, 27 slices) every slice still times
       out with its flag, as the specification asks, but 14 of 27 stop in
       coarse centring, not in the reference search, and the eye shape that
       the case asks for is met in 1 draw of 9.
     - low
     - The case keeps the nominal offset, so it shows the reference search's
       own time-out. The specification's case holds with the real draws too.
     - The review's runs with real draws. Open under
       ``lossy_route_offsets``.
   * - TR3
     - A window reach of UI/2 + UI/8 leaves 1 to 2 codes less than two
       quarter-UI runs need for every UI from 38 to 75 codes, so a UI read
       one code long lets two minimum runs fit in one window.
     - low
     - None yet. Real eyes are 0.56 to 0.8 UI wide, far above the minimum.
     - Trace only, not run.

The centring fix that followed (fine centres kept in half codes, rounded to
the nearest code) was not put through this review.
