Datasheet
=========

ulldq is one DQ bit slice of a GDDR-style memory-controller PHY on SKY130 at
1.8 V. It sends one single-ended bit at 1.6 Gb/s NRZ with a forwarded
800 MHz clock and receives the other direction's bit with half-rate
clocking. Sixteen slices make a 16-bit channel. Every slice trains its own
slicer references, data centring and duty correction from its word clock,
and keeps its codes through idle.

Each figure below names its source: the model (the C++ link model around
the Verilated logic, on block figures simulated at the same corner), the
schematic (ngspice on the kit's devices with estimated wire loads), or an
extracted layout. No block is drawn yet, so no figure comes from an
extracted layout.

Features
--------

- Half-rate 8:1 serialiser of TSPC latches and a 2:1 mux tree, fed 8 bits at
  200 MHz.
- Pseudo-open-drain driver with transition-triggered de-emphasis of 0, -2,
  -4 and -6 dB. Strong legs armed by the previous bit conduct only on a
  transition.
- On-die termination to VDDQ, and a 64-step reference ladder with a tap
  selector for each slicer.
- Two StrongARM slicers, one per clock phase, each with its own reference
  code, and a 1:8 deserialiser.
- RX clock path with a clock receiver, a trained duty correction, a
  switched-load delay line of 128 codes in two ranges and a divide-by-two
  for 0.8 Gb/s.
- Logic on the 100 MHz word clock: bring-up sequencer with time-outs,
  PRBS7 generator and checker, per-slicer reference trim, data centring,
  rate change, idle and wake, and a register bank for each rate.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply (VDD and VDDQ)
     - 1.8 V plus or minus 5%
   * - Junction temperature
     - -20 to 110 C
   * - Data rate
     - 1.6 Gb/s, or 0.8 Gb/s in half-speed mode
   * - Forwarded clock
     - 800 MHz differential at both rates
   * - Word clock
     - 100 MHz (16-bit words at 1.6 Gb/s)
   * - Route
     - 40 ohm single-ended, 10 dB of loss at 800 MHz, 200 fF of pad at each
       end, two neighbours each adding 4% far-end crosstalk
   * - Corners signed off
     - tt_025C_1v80, ss_110C_1v71 and ff_n20C_1v89

Interface
---------

.. list-table::
   :header-rows: 1

   * - Group
     - Signals
     - Function
   * - Clocks and resets
     - ``clk``, ``rst_tx``, ``wclk``, ``rst_n``
     - 800 MHz TX clock, power-on reset of the TX dividers, the word clock
       from the slice, and the logic's reset
   * - TX data
     - ``tx_word`` (16 bits)
     - mission word from the controller, taken on ``wclk``, bit 0 first on
       the wire
   * - RX data
     - ``rx_word`` (16 bits), ``rx_valid``
     - received word at the trained rotation, valid while ``ready``
   * - Pads
     - ``dq_tx``, ``ckp_tx``, ``ckn_tx``, ``dq_rx``, ``ckp_rx``, ``ckn_rx``
     - data and forwarded-clock pads of both directions
   * - Registers
     - ``reg_addr``, ``reg_wdata``, ``reg_write``, ``reg_rdata``
     - register port on ``wclk``
   * - Status
     - ``ready``, ``locked``, ``timeout``, ``timeout_step``
     - trained and in mission mode, checker locked, a training step timed
       out and which one

The slice's analog ports are listed in the Blocks document (Slice ports) and
the register map in the Logic document (Register map).

Performance
-----------

Every figure is from one ``.ci/run`` in a fresh clone of 0f40a0c ("CI of
0f40a0c"), at tt_025C_1v80, ss_110C_1v71 and ff_n20C_1v89 in that order,
unless named. The transistor lane compares 256 bits at tt and ss and 264 at
ff on the codes that the logic found on the model. A run that short proves
no low error rate, so rates at 1e-12 are the model's estimates, with 4 ps
rms of random jitter on data and clock and 2 mV rms of noise at the slicer.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt / ss / ff
     - Source
   * - De-emphasis, codes 0 to 3
     - 0, -2, -4, -6 dB within 0.7 dB
     - 0.00, -1.94, -4.05, -6.02 / 0.00, -2.09, -4.32, -6.36 / 0.00, -1.78, -3.73, -5.60 dB
     - schematic
   * - Bit errors on the transistor lane
     - 0
     - 0 / 0 / 0
     - schematic
   * - Eye height at the slicer input
     - at least 100 mV
     - 180.1 / 178.3 / 180.4 mV
     - schematic
   * - Eye width at the slicer input
     - at least 0.40 UI
     - 0.471 / 0.467 / 0.459 UI
     - schematic
   * - Model against the lane, eye height
     - within 20%
     - 1.5 / 5.2 / 4.1%
     - model and schematic
   * - Trained slicer phase against the lane's eye centre
     - at most 0.05 UI
     - 0.010 / 0.021 / 0.004 UI
     - schematic, codes from the model
   * - Timing margin at 1e-12, 1.6 Gb/s
     - at least 0.25 UI
     - 0.449 / 0.454 / 0.393 UI
     - model
   * - Timing margin at 1e-12, 0.8 Gb/s
     - at least 0.35 UI
     - 0.661 / 0.622 / 0.651 UI
     - model, for a TX that halves its rate
   * - Timing margin at 1e-12 over a 13 dB route
     - at least 0.1 UI (stretch)
     - 0.110 / 0.102 / 0.045 UI
     - model
   * - Slicer offset after trim, 16 mismatch seeds
     - at most 12 mV
     - 5.07 mV worst over the three corners
     - schematic
   * - Slicer offset after trim in the trained link
     - at most 12 mV
     - 9.75 / 8.93 / 9.52 mV
     - model, on the slicer bench's seeds
   * - Reference ladder step, 0.6 to 0.95 VDDQ
     - at most 11 mV, monotonic
     - 10.21 / 9.69 / 10.72 mV, no reversal
     - schematic
   * - Wake from idle to the first error-free word
     - at most 64 word clocks, codes unchanged
     - 11 / 12 / 11, no code changed
     - model
   * - Duty correction range and step
     - at least 0.30 UI, at most 0.02 UI
     - 0.399 / 0.453 / 0.370 UI; 0.0139 / 0.0152 / 0.0153 UI
     - schematic
   * - Launch skew, bits after a gated-clock rise against a fall
     - at most 20 ps
     - 4.7 / 8.1 / 5.4 ps
     - schematic
   * - Pad-side devices against the kit's ranges
     - margin at least 0 V
     - 0.056 / 0.058 / 0.026 V
     - schematic
   * - Pad voltage, highest and lowest
     -
     - 2.012 and 0.610 / 1.902 and 0.644 / 2.136 and 0.575 V
     - schematic
   * - Energy per bit, data path
     - at most 10 pJ/bit (stretch)
     - 16.96 / 14.24 / 20.36 pJ/bit
     - schematic
   * - Energy per bit, forwarded clock apart
     -
     - 35.5 / 29.9 / 42.8 pJ/bit
     - schematic

Training
--------

A bring-up command trains both slicers' references, the delay code, the
duty code and the word rotation. On the tt block figures one slice was
ready 13,079 word clocks (131 us) after the command (``make
training-trace`` on 76b5bdb). The 16 model slices train within 2, 2 and 3
delay codes of each other at tt, ss and ff (CI of 0f40a0c). A route too
lossy for the reference search ends in a time-out with its flag raised
(logic bench case ``lossy_route``).

Limitations
-----------

- No block is drawn yet. The rows that ask for the extracted driver are met
  on its schematic only.
- The TX has no rate select, so a 0.8 Gb/s bring-up fails on the slice as
  netlisted. The 0.8 Gb/s margin is the model's figure for a TX that halves
  its rate.
- Idle entry and exit are run on the logic and the model, not on
  transistors.
- The logic has not been through the OpenROAD flow, so no slack is given.
- The driver's fall is not break-before-make, and is 27 to 37 ps slower
  than its legs with ideal drive (schematic, legs bench at each corner on
  61a4e27).
- Fine centring can time out when the eye pair sits high on the delay line
  at the fast corner (design review, fault TR1, from an Icarus run of the
  logic on dbdf2ea).

Every open item is listed in ``signoff/pending``.
