Route
=====

The route is the link model between the driver pad and the receiver pad. It is
a 40 ohm single-ended path of three segments: a package trace at each end and
a board microstrip between them. Every conductor is an L-C ladder of short
cells, and each segment is split into loss sections that add skin and
dielectric loss. The netlists are written by ``channel/gen_route.py``, which
computes S21 of the exact netlist with ABCD matrices and tunes the skin loss
until the route loses the target at 800 MHz with 40 ohm at both ends and the
pads apart.

Structure
---------

We approximate the skin effect in each loss section by a DC resistor in series
with ten parallel R-L cells whose corners are spaced half a decade apart from
1 MHz to 32 GHz. Their sum follows a resistance proportional to the square
root of frequency within 3 MHz to 20 GHz. The dielectric loss is a shunt of
four series R-C branches with corners one decade apart from 32 MHz to 32 GHz,
which gives a conductance proportional to frequency over the same band.

The ladder cells are 11.7 ps long in the package and 12.5 ps on the board, so
the ladder cut-off lies above 25 GHz. We do not use lossless T lines because
short ones become unstable in a transient once the time step exceeds their
delay.

The pad and ESD capacitance is a fixed capacitor of 200 fF at each end of every
conductor. It is set by the ``cpad`` parameter so that a testbench can remove
it (``cpad=0``) to measure the route alone.

.. list-table:: Segments
   :header-rows: 1

   * - Segment
     - Length
     - Delay
     - DC resistance
     - Skin coefficient at 1 GHz
     - Loss tangent
     - Loss sections
   * - Package trace (each end)
     - 10 mm
     - 70 ps
     - 0.5 ohm
     - 3.2 ohm/mm
     - 0.015
     - 2
   * - Board microstrip
     - 55 mm
     - 350 ps
     - 1.5 ohm
     - 1.1 ohm/mm
     - 0.02
     - 7

The skin coefficients are multiplied by one tuned scale. The single line and
the DQ victim are tuned apart, because the quiet neighbours of the victim draw
0.4 dB from it at 800 MHz. The victim is tuned with both neighbours quiet and
terminated in 40 ohm.

.. list-table:: Tuned skin scale
   :header-rows: 1

   * - Route
     - Single line
     - DQ victim
   * - 10 dB
     - 1.018
     - 0.968
   * - 13 dB
     - 1.481
     - 1.450

Subcircuits
-----------

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports
     - Use
   * - ``route``
     - near far vss
     - one line, for each forwarded clock copy
   * - ``route_dq``
     - near far n1_near n1_far n2_near n2_far vss
     - the DQ victim with two coupled neighbours
   * - ``route_13db``, ``route_dq_13db``
     - as above
     - the 13 dB route for the stretch rows

All four take ``cpad`` (default 200 fF). They are included from
``channel/route.spice`` and ``channel/route_13db.spice``.

Crosstalk
---------

Each neighbour is coupled to the victim along all three segments, with a
mutual capacitance of 0.07 and a mutual inductance of 0.33 of the self values.
The shunt capacitors of the victim and the neighbours are reduced by the
mutual capacitance, so the victim stays at 40 ohm while its neighbours are
quiet. The two neighbours are not coupled to each other.

The far-end crosstalk is the peak far-end victim voltage of either polarity,
as a share of the aggressor's launched swing. The aggressor is driven from
40 ohm with a step of 60 ps (20 to 80 %), every other end is terminated in
40 ohm, the pads are in place, and the launched swing is read at the
aggressor's near pad 200 ps after its source edge ends. The coupling had to
be strong, because the route filters the crosstalk pulse as much as it
filters the aggressor's edge. The near-end crosstalk under the same drive is
3.4 %, and the far-end crosstalk of the 13 dB route is 1.7 %.

Results
-------

.. list-table:: Insertion loss with 40 ohm ends, pads apart (ngspice AC of the generated netlists)
   :header-rows: 1

   * - Frequency
     - ``route``
     - ``route_13db``
   * - 400 MHz
     - 6.36 dB
     - 8.40 dB
   * - 800 MHz
     - 10.00 dB
     - 13.00 dB
   * - 1.6 GHz
     - 14.76 dB
     - 19.50 dB

.. list-table:: Channel bench (``signoff sim signoff/ulldq.toml channel``), identical at all three corners
   :header-rows: 1

   * - Figure
     - Value
     - Limits
   * - ``loss_800_db``
     - 10.00 dB
     - 9.8 to 10.2 dB
   * - ``loss_13db_route_db``
     - 13.00 dB
     - 12.8 to 13.2 dB
   * - ``fext_pct`` (from n1 and from n2)
     - 4.01 %
     - 3.8 to 4.2 %
   * - ``pad_cap_ff``
     - 200 fF
     - 190 to 210 fF

The lossless delay of the route is 490 ps. The internal inductance of the skin
ladder adds to it, so the group delay of the 10 dB route is 596 ps at 800 MHz
and 566 ps at 1.6 GHz, and 657 ps at 800 MHz for the 13 dB route. The DC
resistance is 2.5 ohm. Note that at 800 MHz the series impedance of the route
is about 116 ohm resistive against 104 ohm inductive, so the line is close to
the RC regime there. A 40 ohm driver sees the near-end step rise from half the
source swing to about 0.65 of it within 50 ps after the edge ends.

.. figure:: img/channel_loss.png

   Insertion loss of both routes with 40 ohm ends, with and without the pads.

Stored current
--------------

The route reaches its 10 dB in 75 mm with far more skin loss than a copper
trace of its 2.5 ohm would have. Its series resistance at 800 MHz is about
116 ohm, 46 times the DC value, and the skin ladder that carries this loss
reaches down to 1 MHz. At low frequency every R-L cell of that ladder passes
its current through its inductor, so the cells store current like one large
series inductance:

- 1.18 uH of internal inductance in the DQ victim (1.24 uH in ``route``), the
  sum of the skin cells' inductance,
- 60 times the line's own external inductance of 19.6 nH (490 ps at 40 ohm),
- time constants up to 159 ns, the L/R of the 1 MHz cell.

These figures are read from ``channel/route.spice`` by the driver stress
bench (``signoff sim benches/crossed.toml driver_stress``, figures
``route_internal_uh``, ``route_external_nh`` and ``route_tau_ns``).

A run of 0s draws current from the far-end termination through the route
into the driver's pull-down. When the pull-down lets go, that current keeps
flowing into the driver pad, which therefore rises above VDDQ on the 0-to-1
bit and stays above it for much of a run of 1s. In the driver stress bench
(20 ns of 0s, 10 ns of 1s, then 127 bits of PRBS7 with both neighbours
switching) the pad peaks at 2.06 V at tt, 1.92 V at ss and 2.20 V at ff at
0 dB (``signoff sim benches/crossed.toml driver_stress --corner CORNER
--samples 0`` at 54cf536). Every POD driver on this route sees this, so its
pad-side devices must be rated for it. The driver's pull-up holds every 1 at about 40 ohm to take the current
back to VDDQ through conducting legs (see the driver notes in the blocks
document).

RC check line
-------------

The C++ route is checked against the analytic step response of a
distributed RC line of 240 ohm/cm and 2.5 pF/cm, the on-chip interconnect of
"Driver Pre-emphasis Techniques for On-Chip Global Buses", section 2. The
channel bench reports the difference as ``rc_step_error_pct``.
