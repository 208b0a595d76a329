Lane codes
==========

Until the logic trains on the model, the transistor lane runs with one set
of codes found on the lane itself at tt_025C_1v80, and uses it at every
corner. The codes live in ``benches/lane_codes.json``.

How they were found
-------------------

The first whole transistor lane (``tests/cases/standins/swap.sh full2``,
de-emphasis code 1, references 32 and 32, delay code 58) gave these figures
at tt.

.. list-table::
   :header-rows: 1

   * - Slicer
     - Phase error (UI)
     - Eye middle against its reference (mV)
     - Eye height (mV)
   * - even
     - -0.151
     - +5.7
     - 38
   * - odd
     - +0.006
     - -1.7
     - 180

We moved the delay code to put the clock midway between the two slicers'
eye centres, with a step of about 12 ps a code at tt (the delay-line bench
gave 10.9 to 14.2 ps), which gives code 54. The even reference rose by one
code. These codes (de-emphasis 1, references 33 and 32, delay 54, range 0)
went into CI.

The de-emphasis code was then swept with the same delay code and the
references that the plan implies for each code, raised by two codes as
the first run showed for code 1::

    python3 benches/sweep_codes.py --delay 54 --step-ps 12 --ref-shift 2 --rounds 1

It ran the four lanes below (``build/sweep/sweep_de*_a``), each with
160 bits compared at tt. Eye height and width are the worse of the two
slicers.

.. list-table::
   :header-rows: 1

   * - De-emphasis code
     - References (even, odd)
     - Delay
     - Errors
     - Eye height (mV)
     - Eye width (UI)
     - Phase error (even, odd, UI)
     - Eye middle against reference (even, odd, mV)
     - Energy (pJ/bit)
   * - 0 (0 dB)
     - 29, 29
     - 54
     - 0
     - 61.4
     - 0.462
     - -0.063, +0.105
     - +11.0, +3.2
     - 15.35
   * - 1 (-2 dB)
     - 32, 32
     - 54
     - 0
     - 79.9
     - 0.512
     - -0.070, +0.096
     - +5.7, +1.2
     - 15.23
   * - 2 (-4 dB)
     - 34, 34
     - 54
     - 0
     - 72.6
     - 0.470
     - -0.083, +0.109
     - +17.8, +21.9
     - 14.91
   * - 3 (-6 dB)
     - 39, 39
     - 54
     - 0
     - 21.8
     - 0.339
     - -0.077, +0.128
     - +8.1, +11.8
     - 14.57

These figures were measured with the lane's first eye method, which
folded both slicers on one grid of bit slots (see the Design notes,
lane measurement). Measured again with each slicer's own fold, the CI
waveforms at these codes give 73 mV and 0.48 UI at tt, with the even slicer
0.10 UI early and the odd one 0.08 UI late.

De-emphasis code 1 gives the largest eye, so it stays. Its even reference
sits 5.7 mV below the eye middle, one ladder step, which is why the
committed codes keep 33 for the even slicer. The 0.17 to 0.19 UI between the
slicers' phase errors is the forwarded clock's duty error (``clock_duty``
in ``signoff/pending``), and it caps the eye height that any single delay
code can give. None of these runs reaches the 100 mV eye height of the
specification, so ``eye_height`` stays open on the schematic as well.
