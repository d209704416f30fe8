=================================
TULKA front end: the Rd array
=================================

1 Design
========

``resistor_array`` holds the two feedback resistors Rd of the DAC, the p-side
resistor between ``a0`` and ``b0`` and the n-side resistor between ``a1`` and
``b1``. Each is 10 groups in series of 6 res_xhigh_po units of 2.85 x 20 um in
parallel, 23.9 kOhm at tt. The groups are folded into five rows inside one P+
ring. Every row holds two groups of each resistor in ABBA order, so both
resistors have their centroid on the array's centre line in x, and the five
rows put it on the centre line in y. Each row has one dummy finger at each
end with both heads on the ring.

The chain of each resistor climbs the rows through one of its groups in each
row and comes back down through the other. Series jumpers run on met2 tracks
in the channels between rows, reached from the group heads by met1 stubs, so
no jumper crosses a finger of the other resistor on the same metal. Both
terminals of each resistor leave by the bottom channel, ``a<k>`` to the left
and ``b<k>`` to the right.

Table 1 lists the array's figures.

.. list-table:: Table 1. Rd array
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value
   * - outline with ring
     - 82.2 x 129.4 um (1.57 : 1)
   * - area (``resistor_array.area_um2``)
     - 10,643 um2
   * - devices in the schematic
     - 120 units and 10 dummies
   * - Rd at tt
     - 23.9 kOhm (``tests/test_resistance.py``)

2 Gradient
==========

Monte Carlo sees only random mismatch, so a linear gradient of sheet
resistance is checked apart. ``make gradient`` (``benches/rd_gradient.py``)
scales every unit of the emitted pair by 1 + g x, with x the unit's drawn
position and g = 1 % per mm, and reads the two currents in ngspice at 0.4 V
as the ``rd_match`` bench does. It compares the array with the same units in
one row, the p-side groups left and the n-side groups right, as first drawn.

Table 2 gives the mismatch 100 (Ip - In) / mean of ``make gradient`` on
2026-12-20. ``test_gradient_bench_against_hand`` in
``tests/test_resistor_array.py`` holds each figure to the first-order hand
result, 100 g times the distance
between the two resistors' mean unit positions.

.. list-table:: Table 2. Mismatch under a gradient of 1 % per mm
   :header-rows: 1
   :widths: 40 30 30

   * - Order
     - Gradient along x
     - Gradient along y
   * - five rows of ABBA groups
     - 0.00000 %
     - 0.00000 %
   * - one row, side by side
     - 0.18326 %
     - 0.00000 %

3 Random mismatch
=================

The ``rd_mismatch`` row of ``signoff/primitives.toml`` (3 sigma of 40
samples at tt, limit 0.5 %) read -0.342 % on the side-by-side array and reads
-0.331 % on the folded array, both in ``signoff run
signoff/primitives.toml``. The device count and sizes are unchanged, and the
difference lies well inside the 11 % uncertainty of a sigma taken from 40
samples.
