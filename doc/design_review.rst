==============================
TULKA front end: design review
==============================

1 Scope
=======

The plan of the first integrator was reviewed before any design work for
ordinary operation, limits and mode changes, and budgets. Nine faults came out
of that review, one more case came from a second reading of the plan (second
review, case 1), seven findings came from the review of the plan's first
amendment, five from that of its second and five from that of its third. Each is kept here with the
case that shows it, the
fix taken in the design, and the test or run that covers it. Where that test
does not exist yet, the row names the row of ``signoff/pending`` that holds it.
No limit of the specification was eased for any of them.

2 Faults
========

Table 1 lists the faults of the first review.

.. list-table:: Table 1. Faults of the first review
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The native follower M2 sits about 1.17 V above the substrate at ss,
       -40 C and 1.3 V, so its Vgs is +0.01 to +0.12 V and not negative. M3's
       load is left with 0.01 to 0.12 V, the booster gain falls from 59 to 6
       and the NMOS-side output resistance from 440 to 42 MOhm. Tables without
       a source-to-body axis could not show this.
     - blocks the design
     - gm/ID tables swept over Vsb; M3 in deep weak inversion so that X sits
       near 0.44 V (ss, -40 C) and 0.26 V (ff, 125 C); M2 at 0.1 uA/um or less;
       the headroom budget worked at each device's own Vsb; a folded-cascode
       booster against a reference as the fallback.
     - the margin report of ``make sizing`` at each device's own Vsb
       (``doc/ota.rst``), then the ``op`` bench's
       saturation margins at the crossings (``checks:crossings``)
   * - R2
     - No probe broke the booster loops. M3 (about 120 uS into 15 to 40 fF)
       crosses at 0.35 to 0.9 GHz while the follower pole sits at 120 to
       260 MHz, so an uncompensated booster can ring without any AC bench
       seeing it.
     - misses a binding row
     - Compensation capacitor at M3's drain, boosters as cells of their own,
       and a Tian probe at each booster input, judged by the binding
       ``pm_booster`` row (55 degrees).
     - ``frontend:spec:pm_booster*``, ``cells:booster_n``, ``cells:booster_p``
   * - R3
     - Raw vrefp currents carry the OTA offset at 0.25 % per mV. With a sigma
       of 1.4 to 1.7 mV the 3-sigma figure reaches 1.1 to 1.3 % against the
       0.5 % row, while only Rd was budgeted.
     - misses a binding row
     - Each level current is referred to the drive vrefp - vcmi by its own
       measured summing node, which leaves the state-impedance mismatch of
       the source paper (A 3.3-mW Sigma-Delta Modulator for UMTS in 0.18-um
       CMOS, Section VI-B). The offset has its own row. Each state is taken
       from its own servoed operating point.
     - ``frontend:spec:dac_mismatch*``, with a test that moves one summing
       node by 2 mV and sees the figure stay within 0.02 %. The Rd pair alone
       is measured now by the ``rd_mismatch`` row of
       ``signoff/primitives.toml``.
   * - R4
     - The composed ``loop`` and ``dcgain`` benches did not hold the
       integrator, and an inductor servo tied the summing nodes' common mode
       to vocm. At ss_lowrc in the +1 state the input pair then splits
       60/10 uA and the gain reads 6 dB or more low.
     - misses a binding row by accident
     - Every bench holds the whole extracted integrator. ``loop`` and
       ``dcgain`` break the loop at gates on labelled nets. Servos act on the
       differential input only.
     - the surgery tests of ``tests/test_surgery.py`` (a missing net, no gate,
       gates on the pieces of a net, a diode-connected load); the ``op``
       bench prints the summing-node common mode of every held state
   * - R5
     - A 1 % on-resistance rule for S5 at 0.70 V needs about 680 um devices at
       ss, -40 C, whose gate charge costs about 0.27 mA at 40 MHz, and the
       supply row was read from a DC operating point.
     - misses a binding row
     - S5 is sized by the charge still to flow through Rd at the end of the
       zero half period (A7); the 1 % rule holds for S1 to S4. The supply row
       is the mean current of a clocked transient.
     - ``frontend:spec:supply_current*``; ``make sizing`` writes the
       on-resistance and the charge left at every corner point
       (``build/sizing/network.csv``, ``doc/integrator.rst``)
   * - R6
     - The return-to-zero DAC delivers its 16 uA for half of each period, so
       full scale is 0.4 V peak, not 0.8 V. At the old -3 dBFS point the loop
       overloads. The slew row read the RC ramp, not the OTA.
     - costs time
     - Full scale 0.4 V peak, -3 dBFS at 0.28 V. The slew row became the
       summing-node glitch and settling rows.
     - ``study:loop_model`` (stable at -3 dBFS); the ``step`` bench under
       ``cells:integrator``
   * - R7
     - ngspice applies no temperature coefficient to the res_xhigh_po body,
       while silicon falls by about 24 % at 125 C. k1 then spreads from 0.20
       to 0.45 and the worst corner keeps only 130 mV of up-swing.
     - costs time
     - The loop model applies the coefficient itself and the swing check runs
       at k1 = 0.45; C is raised if it fails. Every figure that depends on the
       resistors says so.
     - ``study:loop_model``. The ``rd_mismatch`` row is a ratio and does not
       depend on the coefficient.
   * - R8
     - With only the NMOS booster narrowed the faulted gain stays near 76 dB,
       so the planted booster fault would not fail the gain row. A plain PMOS
       side gives only 47 to 62 dB.
     - costs time
     - Both cascodes are boosted and the fault narrows the input devices of
       both booster cells. If a correct design still keeps 66 dB the fault
       stays a listed miss; the design is not weakened.
     - ``faults:booster_min_width`` with the sizing's faulted-gain prediction:
       70.9 dB at the worst corner, so the fault stays a listed miss
       (``doc/ota.rst``)
   * - R9
     - 2 x 4 pF with a ring of dummies cannot fit 5,000 um2, because capm.3
       and capm.2b set the pitch at the unit size plus 1.48 um.
     - costs margin
     - The area budget carries 8,600 um2 for the MiM arrays and about
       37,000 um2 in all.
     - ``cells:mim_array``, then the ``area`` stretch row

3 Second review
===============

Table 2 lists the cases of the second review that held for the plan. Each was
found by reading the plan; none has been simulated yet.

.. list-table:: Table 2. Cases of the second review
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The ``pm_cm`` probe moves the gate of every device on cmfb_ctl,
       including the CMFB's diode load, whose gate and drain share that net.
       The probe then measures the diode's local loop together with the
       common-mode loop. With a common-mode crossing extrapolated to 60 MHz,
       a folding-node pole at 60 MHz and a diode pole at 150 MHz, the true
       loop crosses at 46 MHz with 36 degrees, while the probed sum crosses
       near 121 MHz and reads about 83 degrees.
     - misses a binding row
     - At cmfb_ctl the surgery moves only the gates of the PMOS current
       sources and leaves the diode load's gate on its drain. The surgery
       tests get a case with a diode-connected device on the broken net.
     - ``checks:surgery_diode``, ``frontend:spec:pm_cm*``

4 Review of the first amendment
===============================

The amendment interleaves the resistor arrays and folds them into rows, and
gives the ``dac`` bench a three-state transient. Table 3 lists the findings
of its review. A1 was confirmed by an ngspice run before the plan changed;
the others were found by reading.

.. list-table:: Table 3. Findings of the first amendment
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - ngspice treats the res_xhigh_po body as noiseless unless
       ``enable_noisy_r`` is set. One 2.85 x 20 um unit then gives 1.22 nV
       per root Hz against 15.4 for 4kTR, and the noise row could not fail.
     - misses a binding row
     - The locked front-end limits set ``enable_noisy_r``. Every deck that
       the tests run sets it in its ``.spiceinit``.
     - ``frontend:spec:noise*``; the noise bench prints a lone unit's
       density, held to 4kTR within 2 % by ``tests/test_integrator_benches.py``
   * - A2
     - Charge per state of a clocked transient carries 100 to 155 fC of line
       and switch charge on each 214 fC level, so a resistor mismatch m reads
       as 0.58 to 0.69 m.
     - makes a work order meaningless
     - The transient runs 0, +1, 0, -1, 0 from a zero-state operating point
       and reads each vrefp current in the last 1.5 ns of its half period,
       referred by the summing node at that instant.
     - ``frontend:spec:dac_mismatch*``; a deck with one Rd raised by 1 %
       reads 1.00 +/- 0.05 % in both the held states and the transient
       (``doc/integrator.rst``, Section 5)
   * - A3
     - At 1 kHz each output sees about 4.5 pF, which caps a good gain near
       89 dB, so a DC prediction cannot be compared with the reading.
     - makes a work order impossible
     - Predictions are made at 1 kHz with the same load.
     - ``checks:cross_checks``
   * - A4
     - The lvt tables stopped at Vsb = 0.6 V, short of S5 (0.70 V) and the
       PMOS-side booster's input tail (0.6 to 0.8 V at 1.5 V).
     - makes a work order impossible
     - The lvt Vsb axis reaches 0.9 V.
     - the gm/ID tables (``doc/device_tables.rst``) and the sizing's margin
       report at 1.5 V
   * - A5
     - No planned reading showed the zero state's current, which flows from
       vxp through both Rd and S5 to vxn.
     - makes a work order meaningless
     - Three servoed operating points give it without a resistor value.
     - the ``dac`` bench prints ``zero_na``; a planted 5 mV offset reads
       5 mV over twice Rd within 20 % (``tests/test_integrator_benches.py``).
       The study's report is ``study:zero_state``.
   * - A6
     - With 10 groups per resistor, an interleave by whole groups is exact in
       every row only with 1 or 5 rows.
     - minor
     - Five rows of ABBA groups, or an interleave by finger.
     - the centroid tests of ``tests/test_resistor_array.py``; the Rd array
       uses five rows of ABBA groups (``doc/resistor_array.rst``)
   * - A7
     - Two ns after return to zero, n1 - n2 follows the Rd line's own 1.4 ns
       time constant, so a settling rule cannot size S5.
     - minor
     - S5 is sized by the charge still to flow through Rd at the end of the
       zero half period.
     - ``make sizing`` (``build/sizing/network.csv``) and
       ``frontend:spec:dac_mismatch_corners*``

5 Review of the second amendment
================================

The second amendment adds block composition, routing, floorplan and
extraction, the warm-started benches, the separate ``dac_tran`` bench, the
booster fault after the sizing and the CI budget in core-minutes. Table 4
lists the findings of its review, which came from ngspice runs on the built
schematics. The last column says whether the test or run that covers each
finding is built.

.. list-table:: Table 4. Findings of the second amendment
   :header-rows: 1
   :widths: 5 30 10 25 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - B1
     - The booster fault planted in the sizing stops ``make sizing`` with a
       negative margin of M3's load, so its build fails.
     - makes a work order impossible
     - The patch changes the booster generators after the sizing.
     - ``[[fault]]`` ``booster_min_width`` of ``signoff/frontend.toml``
       (``tests/faults/booster_min_width.patch``), caught by ``dc_gain`` on
       the schematic with a least gain of 59.4 dB at ff with high R and C,
       125 C and 1.3 V (``doc/ota.rst``, Section 3). The catch is not at
       ss, -40 C and 1.3 V, where the half-circuit figures put it: there the
       gain falls to 72.2 dB.
     - built
   * - B2
     - ngspice solves the operating point again before every analysis, with
       the whole gmin stepping, 636 iterations a time on the integrator.
     - makes a work order impossible
     - Every later analysis starts from the first operating point's solution
       as nodesets.
     - ``op``, ``dac``, ``noise`` and ``loop`` start warm
       (``doc/integrator.rst``, Section 3). Presetting every node holds only
       within one DAC state: a later operating point in another state went
       back to gmin stepping, so those benches preset the OTA's nodes alone.
       Each warm bench is held to its cold form at tt by
       ``tests/test_integrator_benches.py``.
     - built
   * - B3
     - The extracted integrator and its faults would take CI past 60 minutes
       on 2 cores.
     - misses the CI rule on a small machine
     - 90 core-minutes on the schematic, 150 with the extracted integrator.
     - the core-minutes of a clean-clone CI run at every landing
       (``doc/integrator.rst``, Section 6); the run pinned to 2 cores comes
       with each layout landing
     - built for the schematic; the extracted integrator is not built yet
   * - B4
     - A matched inner net of an extracted cell is named by its schematic
       path, which the surgery and the harness's nodesets do not find.
     - misses a binding row
     - Every net that a bench reads, probes or presets is a port up to the
       integrator.
     - n1 and n2 are ports of ``network``, and cmfb_ctl, xp, xn, yp and yn
       ports of ``ota_core`` and ``ota``; the surgery finds a net by its
       exact name and moves the gates on its extracted pieces;
       ``benches/run_deck.py`` stops at an ignored ``.nodeset`` or ``.ic``
       (``tests/test_integrator_benches.py``); ``tests/test_surgery.py``
       breaks booster_p as ``signoff extract`` writes it
     - built
   * - B5
     - The OTA characterisation bench edits the text of the hierarchical
       ``ota_core`` and cannot run on the flat extracted ``ota``.
     - makes a work order impossible
     - The OTA bench is rebuilt on the netlist surgery.
     - ``benches/ota_schematic.py`` breaks the flattened schematic or the
       extracted ``ota`` through the surgery and probes all four booster
       inputs; ``tests/test_ota_extracted.py`` holds the moved gate fingers
       of ``signoff extract`` equal to the schematic's on cmfb_ctl, xp, xn,
       yp and yn
     - built

6 Review of the third amendment
===============================

The third amendment replaces the command's R+C netlist in the benches by the
project's own reduction of it, runs extracted benches cold under KLU with
operating-point windows, and shortens their sweeps. Table 5 lists the findings
of its review, which came from ngspice runs on the extracted OTA of commit
c773080.

.. list-table:: Table 5. Findings of the third amendment
   :header-rows: 1
   :widths: 5 30 10 25 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - A limit of 1 % on each terminal's resistance to its net's port
       refused every netlist measured (up to 44 % on ibias at rho = 10 while
       the supply current moved by 0.05 %), and joining a bulk-only piece to
       its neighbour shorted paths that carry source current.
     - makes a work order impossible
     - A bulk-only piece is removed by the star-mesh transformation and its
       bulk terminals are tied to its strongest neighbour. The error is the
       move of each terminal's voltage with the schematic's DC terminal
       currents at tt, under 0.1 mV, and the settings are held by a second
       simulation at tt and at ff, 125 C, 1.3 V.
     - ``tests/test_reduce.py`` (a bulk-only piece in a mesh with every
       other resistance exact, a terminal just past 0.1 mV, the worse of
       two nets in either order); the per-net report of ``make reduced``
       and the full-against-reduced table (``doc/integrator.rst``,
       Section 10)
     - built
   * - C2
     - A nodeset of every node saves nothing on the reduced netlist, and
       under KLU a nodeset on a node that only sources touch stops the run.
     - makes a work order impossible
     - Extracted runs keep the harness's nodesets and solve each operating
       point cold, with KLU for op, ac and tran and the default solver for
       noise.
     - ``tests/test_extracted_runs.py`` (no nodeset on a source-only node in
       any composed extracted deck); the bench cost table
       (``doc/integrator.rst``, Section 10)
     - built
   * - C3
     - Reading each extracted run cost 20 to 28 s of user time, because the
       kit's transistor subcircuit copies its binned model cards for each of
       the 745 finger instances, and the budget counted analysis time alone.
     - misses the CI rule
     - The fingers of one device are merged into one instance with mult and
       m, and the budget is counted in whole-run user time from counted
       runs.
     - the bench cost table (``doc/integrator.rst``, Section 10); the
       clean-clone CI run with the extracted integrator is not made yet,
       because the sign-off does not judge the extracted integrator yet
       (``cells:integrator``)
     - built for the reduction; the CI run is not made
   * - C4
     - No extracted bench could tell a collapsed operating point (both
       outputs near 65 mV, 197 uA) from a working one.
     - misses a binding row
     - Every extracted bench reads its operating point from labelled nets
       against windows, and a run outside them prints no figure.
     - ``tests/test_extracted_runs.py`` (a copy with the OTA's tail gate at
       vss voids the run)
     - built
   * - C5
     - Joining every finger of each OTA device shorted the supply drops of
       a layout whose supplies ran on the signal tracks (the supply current
       rose from 221.3 to 234.1 uA, the offset moved from 0.67 to
       -1.31 mV).
     - misses a binding row
     - Supply straps hold every terminal within 1 mV of its pin (0.2 mV for
       the references). Fingers are joined only in clusters whose pieces lie
       within 0.05 mV of each other, the whole reduction within 0.1 mV, and
       dummies are merged without joins.
     - the supply drops of every block (``doc/integrator.rst``, Section 9.1);
       ``tests/test_reduce.py`` (two fingers that join, two whose pieces lie
       too far apart, two that differ in one net)
     - built

7 What is covered now
=====================

Table 6 lists the primitives that ``signoff run signoff/primitives.toml``
judges, each alone and tiled 2 x 2 at its least legal pitch.

.. list-table:: Table 6. Primitives under sign-off
   :header-rows: 1
   :widths: 25 45 30

   * - Cells
     - Contents
     - Open items
   * - ``resistor_array``, ``resistor_array_tiled``
     - Rd design point in five rows of ABBA groups, and a small array of
       res_xhigh_po units
     - none
   * - ``mirror_n``, ``mirror_p`` and their tiles
     - 1:2 mirrors of nfet_01v8_lvt and pfet_01v8_lvt, units in ORO order,
       one dummy at each end, in a P+ or N-well ring
     - none
   * - ``diff_pair_n``, ``diff_pair_n_tiled``
     - nfet_01v8_lvt pair in ABBA order with end dummies
     - none
   * - ``native_row``, ``native_row_tiled``
     - an nfet_03v3_nvt row in its hvi region beside an nfet_01v8_lvt row, at
       the least spacing the kit allows (R1's follower and sink)
     - none
   * - ``mim_array``, ``mim_array_tiled``
     - the integrator's two 4 pF capacitors (20 units of 9.85 um each) in
       ABBA columns with a dummy ring, and a small array; the pair takes
       9,125 um2 with its plate buses against the 8,600 um2 of the area budget
     - none
   * - ``sheet_mos_row``, ``sheet_mirror``, ``sheet_diff_pair``,
       ``sheet_resistor_array``, ``sheet_mim_array``
     - the round trip: 20 drawn parameter sets of each primitive
     - none; all 100 sets pass drc, lvs, pex and lef
   * - ``guard_ring_p``, ``guard_ring_n``, ``guard_ring_n_tiled``
     - the rings alone
     - lvs, a ``tool:`` row each: the sign-off command refuses a cell whose
       schematic holds no device. Layout tests stand in.

The gate order of the pair and the end dummies of the mirrors and the pair
are traced through the written GDS in ``tests/test_mos.py``, and the shared
centroid and dummy ring of the MiM array in ``tests/test_mim.py``. The emitted
mirrors give twice the reference current in ngspice
(``tests/test_mirror_current.py``).

The round trip found one generator fault on its first run. A gate whose L is
an odd count of 5 nm grid steps had its contact, li, mcon and met1 centred
2.5 nm off the grid, which KLayout's x.1b reported on the mirror and pair
sheets. The contact is now centred on the grid, and the sets were not drawn
again.

Two of the five planted faults of the brief are entries of
``signoff/primitives.toml`` and are caught: ``ring_broken`` by the ring check
of ``make check-layout`` (it prints "not closed"), and ``poly_spacing`` by drc
(poly.2 on ``diff_pair_n``). The other three need the integrator and stay in
``signoff/pending``.

The gm/ID tables of R1 exist: ``make tables`` sweeps the lvt devices to a
Vsb of 0.9 V (A4) and the native device to 1.2 V, and their datasheet is
``doc/device_tables.rst``. At the follower's bias (ss, -40 C, Vsb = 1.17 V,
Vds = 0.2 V, L = 0.5 um) the native device's Vgs at 0.1 uA/um is -0.002 V,
not the +0.01 to +0.12 V of R1; it turns positive at 1 uA/um (+0.078 V).
The follower still passes M3's drain to the cascode gate with almost no drop,
and the sizing takes its Vgs from the tables.

The OTA, its four boosters and the CMFB are sized from the tables by
``make sizing`` and characterised at schematic level by ``make ota-bench``
(``doc/ota.rst``). At every corner of the front end and at the crossings of
the plan's Section 8.6 the schematic meets the gain, bandwidth, phase-margin,
noise and supply rows; the least gain margin is 68.9 dB at ff with high R
and C, 125 C and 1.3 V. The booster loops (R2) keep 59.8 to 71.4 degrees. The
input pair had to go to weak inversion to leave its tail any room at ss and
-40 C with the summing nodes at 0.70 V.

The integrator's network is sized by ngspice at every corner point and the
integrator is assembled as a schematic (``doc/integrator.rst``). In the run
of ``signoff run signoff/frontend.toml`` that its Section 4 gives, every
binding row's schematic item passes at all 45 corner points, and
``dac_mismatch`` reads 0.317 % at 3 sigma of 40 samples. The stretch row
``offset`` reads 11.8 mV at 3 sigma against its 5 mV. The binding rows stay
open until the sign-off judges them on the extracted integrator, which
misses ``ugbw`` at 125 C (``doc/ota.rst``, Section 7).

The three smallest blocks of the OTA, ``booster_n``, ``booster_p`` and
``cmfb``, are drawn from the primitives with the sized devices and pass drc,
lvs, pex (R+C) and lef in ``signoff run signoff/frontend.toml``
(``doc/ota.rst``, Section 6). The booster fault is planted in their
generators and caught by the ``dc_gain`` row on the schematic. ``ota_core``,
``ota`` and ``network`` are drawn and signed off the same way
(``doc/ota.rst``, ``doc/integrator.rst`` Section 7). ``integrator`` is drawn
and passes drc, lvs, pex and lef on a trial configuration outside CI
(``doc/integrator.rst``, Section 8), and its benches run on the reduction of
its extraction outside CI (Section 10 there); ``signoff/frontend.toml`` does
not give it its layout yet (``cells:integrator``).
