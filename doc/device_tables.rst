===============================
TULKA front end: gm/ID tables
===============================

1 Tables
========

The OTA, its boosters and the CMFB are sized from tables of the kit's
devices, taken from ngspice DC sweeps at every process corner, temperature
and source-to-body voltage. Every NMOS body here is the substrate, so each
table carries a Vsb axis. ``make tables`` runs ``sizing/sweep.sp`` through
``python -m tulka.sizing.sweep``, one run for each device, corner and
temperature, each in its own folder under ``build/tables/runs`` with one
ngspice thread. The worker count is ``WORKERS`` (default: the number of
cores).

Table 1 gives the swept grid. Every device is one finger of W = 2 um, which
lies in the 1 to 3 um model bin of the lvt devices and the 1 to 4 um bin of
the native device; the sizing draws fingers from the same bins. PMOS voltages
are given as magnitudes (Vsg, Vsd and Vbs).

.. list-table:: Table 1. Swept grid
   :header-rows: 1
   :widths: 25 25 25 25

   * - Axis
     - nfet_01v8_lvt, pfet_01v8_lvt
     - nfet_03v3_nvt
     - Step
   * - L (um)
     - 0.35, 0.5, 1, 2, 4
     - 0.5, 0.9
     -
   * - Vsb (V)
     - 0 to 0.9
     - 0 to 1.2
     - 0.1
   * - Vgs (V)
     - 0 to 1.2
     - -0.7 to 1.0
     - 0.025
   * - Vds (V)
     - 0.2, 0.5, 0.9
     - 0.2, 0.5, 0.9
     -
   * - process, temperature
     - tt, ss, ff at -40, 27 and 125 C
     - the same
     -

Each row holds the columns of Table 2. The noise columns are the power
densities of the drain current noise per um of W, split into the channel's
thermal part (ngspice's ``.id`` contribution) and its flicker part
(``.1overf``). Cgd is reported as -dQg/dVd, so it is positive.

.. list-table:: Table 2. Columns
   :header-rows: 1
   :widths: 30 20 50

   * - Column
     - Unit
     - Quantity
   * - ``l``, ``temp``, ``vsb``, ``vds``, ``vgs``
     - um, C, V
     - the grid point
   * - ``id_w``, ``gm_id``, ``gm_gds``
     - A/um, 1/V, -
     - current density, transconductance efficiency, intrinsic gain
   * - ``ft``
     - Hz
     - gm / (2 pi Cgg)
   * - ``cgg_w``, ``cgd_w``
     - F/um
     - gate and gate-drain capacitance per um of W
   * - ``vdsat``
     - V
     - saturation voltage
   * - ``sid_thermal_1k``, ``sid_thermal_100k``
     - A2/Hz/um
     - thermal drain current noise at 1 kHz and 100 kHz
   * - ``sid_flicker_1k``, ``sid_flicker_100k``
     - A2/Hz/um
     - flicker drain current noise at 1 kHz and 100 kHz

The nine tables (one for each device and corner) take 24 MB, too large to
commit, so ``make tables`` builds them into ``build/tables`` before the
tests. The build took 2 min 18 s of wall time with 8 workers (14 min of
processor time) in ``make tables`` on this project's machine. Each file
starts with a line naming its generator.

2 Reading the tables
====================

``tulka.sizing.tables.Tables.at`` returns any column of a device at a corner,
L, temperature, Vsb and Vds, at a point of the gate sweep given by its gm/ID,
its current density or its Vgs. L is interpolated in log(L), temperature, Vsb
and Vds linearly. Along the gate sweep every column is a monotone cubic
(PCHIP) in Vgs, and ID/W is interpolated as its logarithm; straight lines
between points 25 mV apart miss gm/ID and ID/W by more than 1 % in moderate
inversion. A gm/ID target is found on the falling part of the curve, above
its weak-inversion peak.

A query outside any swept range is refused with an error that names the
quantity and its range, for example
``vsb 0.95 V is outside the swept range 0 to 0.9 V of nfet_01v8_lvt at tt``.
A missing table, a garbled row (named by file and line), a wrong column line
and an incomplete grid are errors too.

3 Cross-check
=============

Table 3 compares the tables with direct ngspice operating points of one
device of W = 2 um (``@m[gm]`` and ``@m[id]``) at tt and 27 C, at a gate
voltage off the 25 mV grid and a non-zero Vsb. The tables are read at the
operating point's current density (Vgs and gm/ID) and at its gm/ID (ID/W).
The figures are those of ``tests/test_tables_ngspice.py`` on the tables of
``make tables``; the test holds each within 1 %.

.. list-table:: Table 3. Tables against direct operating points
   :header-rows: 1
   :widths: 22 10 10 10 16 16 16

   * - Device
     - L (um)
     - Vgs (V)
     - Vsb (V)
     - Vgs error
     - gm/ID error
     - ID/W error
   * - nfet_01v8_lvt
     - 1
     - 0.5125
     - 0.3
     - 0.00 %
     - -0.01 %
     - -0.06 %
   * - pfet_01v8_lvt
     - 1
     - 0.5125
     - 0.3
     - 0.00 %
     - 0.00 %
     - -0.03 %
   * - nfet_03v3_nvt
     - 0.5
     - 0.1125
     - 1.1
     - 0.00 %
     - 0.00 %
     - -0.01 %

Two earlier readers failed this test. Straight lines along the gate sweep
missed the nfet_01v8_lvt's ID/W by 1.4 %. A cubic in ln(ID) that took the
tables' gm/ID as its slope missed the native device's gm/ID by 1.6 %, because
``@m[gm]`` / ID of the native device differs by about 1 % from the slope of
ln(ID) between grid points (the slope between 0.1 and 0.125 V is 8.14 /V,
the mean of the two gm/ID values 8.24 /V).

4 Native device under body bias
===============================

The native follower of the NMOS-side booster has its source about 1.17 V
above the substrate and its drain about 0.2 V higher, at ss, -40 C and
1.3 V. Table 4 gives its Vgs at L = 0.5 um and Vds = 0.2 V, read from the
ss table.

.. list-table:: Table 4. Vgs of nfet_03v3_nvt at ss, -40 C, L = 0.5 um, Vds = 0.2 V
   :header-rows: 1
   :widths: 25 25 25 25

   * - ID/W
     - Vsb = 0
     - Vsb = 1.1 V
     - Vsb = 1.17 V
   * - 0.1 uA/um
     - -0.104 V
     - -0.007 V
     - -0.002 V
   * - 1 uA/um
     - -0.017 V
     - +0.073 V
     - +0.078 V

The body bias raises Vgs by about 0.1 V. At 0.1 uA/um, the density the plan
gives the follower, Vgs rises to about zero but stays just negative, where
design review R1 expects +0.01 to +0.12 V. The sign change appears at
1 uA/um. The follower therefore passes M3's drain to the cascode gate with
almost no drop at either density. The expected sign change at 0.1 uA/um is a
listed miss of ``tests/test_tables_ngspice.py``; the sizing takes the
follower's Vgs from the tables, not from the plan.

.. figure:: figures/native_vgs_vsb.png

   Figure 1. Vgs of nfet_03v3_nvt against Vsb at 0.1 and 1 uA/um, at ss and
   -40 C, tt and 27 C, and ff and 125 C. Drawn by
   ``python -m tulka.sizing.plots`` from the tables of ``make tables``.

.. figure:: figures/gm_id.png

   Figure 2. gm/ID against ID/W of the three devices at every swept length,
   tt, 27 C, Vsb = 0 and \|Vds\| = 0.5 V. Drawn by
   ``python -m tulka.sizing.plots`` from the tables of ``make tables``.
