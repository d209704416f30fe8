==========================================
Integrator with feedback DAC, schematic
==========================================

1 Design
========

The integrator is the OTA of ``doc/ota.rst`` with its network: the input
resistors Rin from the inputs to the summing nodes vxp and vxn, the
integrating capacitors C from each summing node to the opposite output, and
the three-level return-to-zero DAC, whose two feedback resistors Rd run from
n1 and n2 to the summing nodes. S1 and S3 switch n1 and n2 to vrefp, S2 and S4
to vrefn, and the transmission gate S5 joins n1 and n2. The +1 state is S1 and
S4, the -1 state S3 and S2, and the zero state S5, also in the second half of
every clock period. Each control (``up``, ``dn``, ``rz``) passes through the
block's own inverters, which give the NMOS gates its level and the PMOS gates
its inverse.

Table 1 lists the cells and their ports.

.. list-table:: Table 1. Cells
   :header-rows: 1
   :widths: 20 45 35

   * - Cell
     - Contents
     - Ports
   * - ``network``
     - Rin array, Rd array, C array, S1 to S5, three drivers
     - vinp vinn vxp vxn outp outn n1 n2 vrefp vrefn up dn rz vdd vss
   * - ``integrator``
     - ``ota`` and ``network``
     - vinp vinn voutp voutn vrefp vrefn vocm up dn rz ibias vdd vss

Every net that a bench presets, reads or probes inside the integrator is a
net of the integrator's own subcircuit. n1 and n2 are ports of ``network``,
and cmfb_ctl and the booster inputs xp, xn, yp and yn are ports of
``ota_core`` and ``ota``, so each has one name in the schematic and in the
sign-off command's extraction, which names an inner net by its schematic path
(xota_cmfb_ctl for xota/cmfb_ctl) and under a layout fault keeps only the top
cell's labels.

``Network`` and ``Integrator`` (``src/tulka/blocks/network.py``) write the
schematics into ``build/spice`` from ``build/sizing/network.json``. Every
transistor of the OTA is one line whose finger count is its ``mult`` and
``m``; the resistors stay unit by unit, because with ``enable_noisy_r``
ngspice's ``m`` leaves the noise of a res_xhigh_po at 0.41 of that of its
parallel units (a check run while this block was built: 2.61 against
6.30 nV per root Hz for six units).

S1 and S3 sit in an N-well of their own tied to vrefp. With the well at vdd,
the kit's PMOS model (``rbodymod = 1``) sends a current of about twice the
level current from vrefp into the well for some ten nanoseconds after each
turn-on, and the vrefp current of a clocked transient is then not the
state's. The well at vrefp also removes S1's body effect.

2 Sizing
========

``make sizing`` runs ``python -m tulka.sizing.network``, which measures in
ngspice, at each of the 45 corner points of the binding rows, the Rd of the
array, the on-resistance of one finger of each switch at the reference it
switches, and a lone res_xhigh_po unit of two lengths. Table 2 lists the
rules and what they gave.

.. list-table:: Table 2. Network sizes
   :header-rows: 1
   :widths: 18 42 40

   * - Part
     - Rule
     - Result
   * - Rin
     - ``rin_series`` units of 2.85 um in series, unit length for
       ``r_in`` = 25 kOhm at tt
     - 6 units of 2.85 x 5.755 um, one row with a dummy at each end
   * - S1, S3
     - on-resistance at most 1 % of Rd at every point
     - 13 fingers of 4 / 0.35 um; worst 0.96 % at ss_lowrc, 125 C, 1.3 V
   * - S2, S4
     - the same rule
     - 7 fingers of 4 / 0.35 um; worst 0.86 % at ss_lowrc, 125 C, 1.3 V
   * - S5
     - charge still to flow through Rd after the zero half period at most
       0.05 % of the level's, at every point
     - 3 fingers of 4 / 0.35 um each side; worst 494 ppm at ss, -40 C, 1.3 V
   * - drivers
     - inverter chains of fan-out 6, PMOS twice the NMOS width
     - ``dac_driver`` (up, dn) and ``rz_driver``, 1.5 um input

The charge rule is run with ``sizing/network_zero.sp``: the summing nodes are
held at vcmi, the +1 state runs for half a period and the zero state follows,
and the differential charge into the summing nodes during the 20 ns after the
zero half period is compared with the charge of the +1 half. The common-mode
part of the switches' charge injection returns through both Rd alike and is
left to the CMFB. The S5 width is searched at the point of the weakest
transmission gate and then confirmed at every point. The per-point figures are
in ``build/sizing/network.csv``. Rd spans 20.3 kOhm (ff, low R) to
27.5 kOhm (ss, high R); ngspice applies no temperature coefficient to the
res_xhigh_po body, so these values and the on-resistance percentages are the
same at every temperature of a corner.

3 Benches
=========

Every bench holds the whole integrator and the harness of
``benches/harness.sp``: the supplies, vrefp = 1.10 V, vrefn = 0.30 V,
vocm = 0.80 V, 10 uA of ibias from vdd, 0.25 pF from each output to ground,
and inputs at vcmi = 0.70 V. The servo acts on the differential input only:
a feedforward of the held state's DAC current sets most of it, and a
low-pass (far below 0.1 Hz) of the clipped output difference with a DC gain
of 0.1 adds the rest. Through the OTA's own gain this nulls the input to a few
uV and leaves the outputs a few tens of mV apart. Every transient starts from
the operating point of the zero state.

Table 3 lists the benches.

.. list-table:: Table 3. Benches
   :header-rows: 1
   :widths: 12 48 40

   * - Bench
     - Analysis
     - Figures
   * - ``op``
     - servoed operating point in the zero, +1 and -1 states
     - ``vos_mv`` (the input that nulls the output), the summing-node common
       mode of each state against vcmi, ``idd_op_ua``
   * - ``supply``
     - clocked 40 MHz transient from the zero state, the busy pattern +1, +1,
       -1, -1, every level returning to zero
     - ``idd_ua``, mean supply current over the four periods, ibias and the
       drivers included
   * - ``dcgain``
     - command: AC with the gates on vxp and vxn moved to a probe, at 1 kHz
     - ``gain_db``
   * - ``loop``
     - command: Tian probes at vxp and vxn, at cmfb_ctl and at xp, xn, yp, yn
     - ``ugbw_mhz``, ``pm_diff_deg``, ``pm_cm_deg``, ``pm_booster_deg`` (the
       least of the four ``pm_booster_*_deg``)
   * - ``noise``
     - .noise from 1 kHz to 500 kHz in the zero and +1 states
     - ``vin_uvrms`` (the worse), and a lone 2.85 x 20 um unit's density
       ``unit_nv`` beside ``unit_4ktr_nv``
   * - ``dac``
     - servoed operating points in the zero, +1 and -1 states and with every
       switch open
     - ``mismatch_pct``, ``raw_mismatch_pct``, ``zero_na``, ``inl_pct``,
       ``level_plus_ua``, ``level_minus_ua``
   * - ``dac_tran``
     - clocked transient 0, +1, 0, -1, 0 from the zero state's operating
       point, in steps of at most 0.2 ns
     - ``mismatch_pct`` (stretch row ``dac_tran_mismatch``)

Each vrefp current is referred to the drive vrefp - vcmi by the summing node
of its state, I' = I (vrefp - vcmi) / (vrefp - vx), and the mismatch is
100 (I'+1 - I'-1) / ((I'+1 + I'-1) / 2). ``dac_tran`` reads the vrefp
current and the summing node averaged over the last 1.5 ns of each half
period.
``zero_na`` is I(+1) (vind(0) - vind(open)) / (vind(+1) - vind(open)), vind
being the servo's differential input.

The ``loop`` and ``dcgain`` benches (``benches/loop_probe.py``) flatten the
integrator and move the gate terminals on each labelled net to a probe node
(``src/tulka/netlist/surgery.py``). A gate tied to its own drain on the net
keeps its place, so at cmfb_ctl only the PMOS source gates move and the CMFB
diode load stays a diode. After R+C extraction the gates of a net sit on its
pieces, behind wiring resistors, so every gate on the net or on a net joined
to it through plain resistors (or named as its piece, NET__*) moves. The
surgery stops with an error when the net is missing or holds no gate. A net
is found by its exact name only, so a label that names an inner net by its
last component alone is missing. The differential and
common-mode probes inject in the same two runs, because the symmetric
schematic keeps the two modes apart; each booster probe has two runs of its
own. ``ugbw_mhz`` is (voutp - voutn) / (g_vxp - g_vxn) of the voltage
injection run, read with the differential input source of the harness still
driving and with the input pair's capacitance behind the probe, off the
summing nodes, so it lies above the UGB loaded by the integrator.

All benches run through ``benches/run_deck.py``, which gives ngspice the
sign-off command's header and cells and ``enable_noisy_r``. Now and then a
gmin step on the way to an operating point puts tens of volts across one
res_xhigh_po unit, where the kit's voltage coefficient makes the resistance
negative, and ngspice reports an error from the unit's noise source although
the operating point it then reaches is the same. A run with any error is
thrown away and run again with the next of six aids (gmin stepping by a
factor of 10 or 30, the servo gain raised to 0.3 or lowered to 0.03, a
tighter tolerance, a smaller gmin), and ``op_aid`` prints the one used. The
harness itself steps gmin by a factor of 3 rather than ngspice's 10. A run in
which every aid reports an error gives no figure.

ngspice drops a ``.nodeset`` or ``.ic`` on a node that does not exist with a
warning and runs on from other starting values. ngspice 45 prints
``Warning : Nodeset on non-existent node - NAME, ignored`` for the first and
``Warning : IC on non-existent node - NAME, ignored`` for the second. The runner stops the bench at the first such
warning with the node named and tries no further aid, because no aid can mend
a wrong name.

An operating point solved from the harness's starting values begins with
gmin stepping and skips ngspice's direct Newton attempt, which never
converged from them (at tt, 27 C, 1.4 V not within 1,000 iterations) and
which at tt and -40 C put the error above into every run that kept it.

ngspice solves the operating point again before every analysis, from the
start and with the whole gmin stepping, some 400 to 600 Newton iterations on
this netlist. ``op``, ``dac``, ``noise`` and ``loop`` therefore start warm.
A first ngspice run stops at the bench's first operating point and writes
every node voltage, and the bench itself then runs with those voltages as
nodesets, so that each later operating point takes about ten iterations.
``loop``, whose analyses all hold the zero state, presets every node. The
others change the DAC state between analyses and preset the OTA's nodes
alone, beside the harness's starting values of the outputs, the summing
nodes, n1 and n2 for the state held. The OTA's nodes are those inside
``xota`` and its nets cmfb_ctl, xp, xn, yp and yn, by their schematic names
(``xdut.xota.xcore.tail``, ``xdut.cmfb_ctl``) and by those of a flat netlist
(``xdut.xota_xcore_tail``, with RC pieces such as ``xdut.cmfb_ctl__1``).
The network's nodes move with the state, and preset from the zero state they
sent the +1 state back to gmin stepping.
``dcgain``, ``supply`` and ``dac_tran`` have one analysis each and run cold.

``make mc500`` runs the ``dac`` and ``op`` benches for 500 fixed-seed samples
at tt, outside CI.

4 Results
=========

Table 4 gives the run of ``signoff run signoff/frontend.toml`` in the
clean-clone CI run of commit ea23b0f on 2026-12-21, on the schematic
described above, with every matched group of the OTA rounded to its layout
pattern (``doc/ota.rst``, Section 1). The spec check took 342 s on 8 cores,
5 of them busy with other runs. Every binding row is met at all 45 corner points, and
``dac_mismatch`` over 40 fixed-seed mismatch samples at tt. The rows stay
open in ``signoff/pending`` until the sign-off judges them on the extracted
integrator, which misses ``ugbw`` at 125 C (``doc/ota.rst``, Section 7).

.. list-table:: Table 4. Binding rows on the schematic
   :header-rows: 1
   :widths: 22 16 18 44

   * - Row
     - Limit
     - Worst
     - Where, and the range of the 45 points
   * - ``dc_gain``
     - >= 66 dB
     - 67.8 dB
     - ff_highrc, 125 C, 1.3 V; up to 87.3 dB
   * - ``ugbw``
     - >= 60 MHz
     - 123.5 MHz
     - ff, 125 C, 1.3 V; up to 260.8 MHz; above the UGB loaded by the
       integrator (Section 3)
   * - ``pm_diff``
     - >= 55 deg
     - 79.7 deg
     - ff_highrc, 27 C, 1.5 V; up to 88.5 deg
   * - ``pm_cm``
     - >= 55 deg
     - 77.5 deg
     - ff, 125 C, 1.5 V; up to 107.4 deg
   * - ``pm_booster``
     - >= 55 deg
     - 58.8 deg
     - ss_lowrc, 125 C, 1.5 V, at the yp booster; up to 71.9 deg
   * - ``noise``
     - <= 60 uVrms
     - 44.8 uVrms
     - ss, 125 C, 1.3 V, +1 state; down to 28.6 uVrms
   * - ``supply_current``
     - <= 500 uA
     - 262.5 uA
     - ff_highrc, 125 C, 1.5 V; down to 229.7 uA
   * - ``dac_mismatch``
     - +/- 0.5 %
     - 0.286 %
     - 3 sigma of 40 samples at tt (-0.286 to +0.279 % about the mean)
   * - ``dac_mismatch_corners``
     - +/- 0.5 %
     - 0 %
     - every point, the two halves of the schematic being alike

The CI run of commit c77a0d5, after the network was laid out (Section 7),
reads the same worst figures except three. ``supply_current`` reads 263.0 uA,
because every driver row now has a dummy finger at each end.
``dac_mismatch`` reads 0.341 % and ``offset`` 8.6 mV at 3 sigma, because S1
and S3 now form one row group and the network's instances come in another
order, so the 40 samples draw their mismatch in another order.

The thinnest margins are those of the gain, 1.8 dB, and of the booster
loops, 3.8 degrees at the yp booster. Every row is read with the outputs at
vocm: the CMFB holds their common mode there, the servo leaves them a few
tens of mV apart (Section 3), and the clocked transients start from that
point. With the outputs held 0.2 V apart the gain falls below 66 dB at ss,
125 C and 1.3 V (issue 33, outside the sign-off), and the output swing over
which the row holds is not fixed yet (``study:loop_model`` in
``signoff/pending``). The stretch row ``offset`` is missed
on the schematic, 8.5 mV at 3 sigma of the 40 samples against 5 mV. The ``op`` bench reads the input that nulls the
output in the zero state, where an offset at the OTA's input appears
multiplied by (Rin + Rd) / Rd, about 2.0 (Section 5). The sizing's 4.8 mV at
the OTA's input (``doc/ota.rst``) therefore corresponds to about 9.8 mV. The
remaining quarter has not been traced yet.

Against the run of commit e4b837e, whose OTA core was not rounded yet, the
least gain falls from 69.0 to 67.8 dB. The folding sources cost most of it:
on the OTA bench at ff with high R and C, 125 C and 1.3 V, their rounding
from 33 fingers of 2.955 um to 36 of 2.71 um alone lowers the gain from 68.8
to 67.8 dB (``doc/ota.rst``, Section 4). pm_cm falls from 78.2 to 77.5
degrees, the 3 sigma of ``dac_mismatch`` from 0.317 to 0.286 % and that of
``offset`` from 11.8 to 8.5 mV.

The run of commit e4b837e gave the figures below, which no row bounds. They
were not read again from the run of Table 4.

* The summing-node common mode stays within 1.9 mV of vcmi in every held
  state of every sample (``vxcm_*_mv`` of ``op``).
* The level current spans 14.44 uA (ss) to 20.55 uA (ff, 125 C, 1.3 V),
  because Rd follows the sheet resistance of the corner. ngspice applies no
  temperature coefficient to res_xhigh_po, so the spread with temperature
  comes from the switches alone.
* ``zero_na`` is below 1e-6 nA at every corner point and has a sigma of
  37.4 nA over the samples (from -100.2 to +58.3 nA), that is 0.23 % of a
  level.
* The stretch row ``dac_tran_mismatch`` reads -0.022 % (ff) to -0.175 %
  (ff_highrc) at the five corners, where the held states read 0 %. In the
  run of 2026-12-20, which read the same transient at all 45 points and in
  every sample, it spanned -0.27 % (ss_lowrc, -40 C, 1.3 V) to +0.003 % and
  departed from the held reading of each sample by -0.04 % on average with a
  sigma of 0.08 %.
* The lone unit's density equals 4kTR at every point, 12.5 to 19.0 nV per
  root Hz. Its temperature enters through T alone.
* ``op_aid`` was 1 in 3 of the 40 ``op`` runs and 4 of the 85 ``dac`` runs
  (the same three samples, 3, 15 and 30, and ff, 27 C, 1.4 V), in 1 of the
  45 ``noise`` runs (ss_lowrc, 125 C, 1.3 V), 1 of the 45 ``supply`` runs
  (ff, 27 C, 1.4 V) and 1 of the 45 ``dcgain`` runs (tt, 27 C, 1.3 V), and 0
  in every other run. Each error was met while gmin stepping towards the
  first operating point. In the run of
  2026-12-20, where every state's operating point was solved from the start,
  24 runs needed an aid (7 ``op``, 8 ``dac``, 2 ``noise``, 4 ``dcgain`` and
  3 ``loop``). In a run of 2026-12-21 that started warm but kept the direct
  Newton attempt, the three ``dcgain`` and the three ``loop`` runs at tt and
  -40 C met the error in that attempt, and each needed the aid that skipped
  it.

n1, n2, cmfb_ctl and the booster inputs were made nets of the integrator
after the run of Table 4. ``signoff sim`` of each of ``op``, ``dcgain``,
``loop``, ``noise``, ``dac``, ``supply`` and ``dac_tran`` at tt and 1.4 V
(with the 40 mismatch samples where the row has them) printed the same
figures before and after the change, to every digit of each run's output,
and no log of those runs holds an ignored preset.

5 Checks of the readings
========================

``tests/test_integrator_benches.py`` runs every bench at tt, 27 C, 1.4 V on
the integrator, and the ``dac``, ``dac_tran`` and ``op`` benches also on
copies with a planted change. Table 5 compares each reading of its run on
2026-12-21 with a closed-form figure or with the sizing's prediction.

.. list-table:: Table 5. Checks of the readings
   :header-rows: 1
   :widths: 34 33 33

   * - Check
     - Expected
     - Read
   * - one Rd raised by exactly 1 %, held states
     - -1.00 +/- 0.05 %
     - -0.988 %
   * - the same, clocked transient of ``dac_tran``
     - -1.00 +/- 0.05 %
     - -1.037 %
   * - OTA input offset of 2 mV, referred mismatch
     - moves by less than 0.02 %
     - 0.00001 % (raw reading 0.499 %)
   * - OTA input offset of 5 mV, ``zero_na``
     - 5 mV / 2 Rd = 104.5 nA, within 20 %
     - 101.9 nA
   * - +1 level current
     - 0.4 V / (Rd (1 + Ron/Rd)) = 16.608 uA
     - 16.608 uA
   * - lone 2.85 x 20 um unit, 14.36 kOhm
     - 4kTR = 15.43 nV per root Hz, within 2 %
     - 15.43 nV per root Hz
   * - ``dcgain`` at 1 kHz
     - sizing prediction 83.85 dB, within 3 dB
     - 84.69 dB
   * - ``ugbw``
     - sizing prediction 165 MHz, within 30 %
     - 193.8 MHz
   * - ``vos_mv`` with 2 mV at the OTA's input
     - -2 mV (Rin + Rd) / Rd = -4.09 mV, within 3 %
     - -4.04 mV
   * - ``vos_mv`` of the schematic without mismatch
     - 0, within 0.01 mV
     - 0.0000 mV
   * - ``idd_ua`` of the clocked transient
     - above the zero state's operating point (229.6 uA), below 1.2 times it
     - 242.7 uA

The transient must be stepped finely. With ngspice's default step limit of
0.5 ns the 1 % case read -1.19 %; at 0.2 ns it reads -1.04 %, and at 0.02 ns
-1.03 %, so ``dac_tran`` limits the step to 0.2 ns. The transient reading is
also less robust than the held one against an offset at the summing node: in
the run of 2026-12-20 the 2 mV and 5 mV copies moved it by -0.05 % and
-0.12 %. The gate of the binding rows is the held reading.

The same test run holds each short bench to the long form that it replaced,
at tt and on the same netlist. The long forms of ``dac`` and ``supply`` are
the decks of ``tests/cases/long_form``, and those of ``op``, ``noise`` and
``loop`` are the benches themselves solving every operating point from the
start. Table 6 gives the readings. The ``dac`` pair runs on a copy with one Rd
raised by 1 % and 5 mV at the OTA's input, so that none of its figures is
near zero. In both warm runs of ``dac``, ``op``, ``noise`` and ``loop`` the
log of the second run holds no gmin stepping.

.. list-table:: Table 6. Short forms against the long forms, tt, 27 C, 1.4 V
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Tolerance
     - Short
     - Long
   * - ``dac`` ``mismatch_pct``
     - 1 %
     - -0.9889 %
     - -0.9871 %
   * - ``dac`` ``level_plus_ua``, ``level_minus_ua``
     - 1 %
     - 16.4445, 16.6079 uA
     - 16.4448, 16.6079 uA
   * - ``dac`` ``zero_na``
     - 1 %
     - 101.185 nA
     - 101.187 nA
   * - ``supply`` ``idd_ua``
     - 1 %
     - 242.709 uA
     - 242.794 uA
   * - ``op`` ``vos_mv``, 2 mV at the OTA's input
     - 1 %
     - -4.0381 mV
     - -4.0381 mV
   * - ``noise`` ``vin_zero_uvrms``, ``vin_plus_uvrms``
     - 1 %
     - 35.133, 35.362 uVrms
     - 35.133, 35.362 uVrms
   * - ``loop`` ``ugbw_mhz``
     - 1 %
     - 193.807 MHz
     - 193.807 MHz
   * - ``loop`` phase margins (diff, cm, xp, xn, yp, yn)
     - 1 deg
     - 81.17, 90.96, 69.70, 69.59, 61.30, 63.10 deg
     - the same to 0.01 deg

``tests/test_loop_probe.py`` runs the loop probe on a two-pole macromodel
whose phase margin is known in closed form and reads it within 2 degrees.
``tests/test_surgery.py`` holds the surgery's refusals (a missing net, a
label that names an inner net by its last component alone, a net without a
gate), the gates it must move on pieces of a net, also on a piece with a name
of its own, and the diode-connected load that must stay in place. It also
breaks booster_p as ``signoff extract`` writes it (flat, R+C) and as its
schematic, and each broken net moves the same number of gate fingers in
both.
``tests/test_integrator_benches.py`` runs a deck with a ``.nodeset`` and one
with an ``.ic`` on a missing node, which must stop the runner after its first
run, and one whose presets all exist, which must pass.

6 Run time
==========

Table 7 gives the cost of each bench in the spec check of
``signoff run signoff/frontend.toml``, as the user and system time of every
run of its command, summed. The earlier figures were summed over the run
folders of the clean-clone CI run of commit b996434 when that run was made,
and are not measured again here. The later ones are from a run of
2026-12-21 made before the CMFB pairs were rounded, whose spec check took
316 s on 8 cores. Repeated on this machine,
the same run has differed by up to a quarter in a bench's total.

.. list-table:: Table 7. Core-minutes of the benches
   :header-rows: 1
   :widths: 16 10 22 22 30

   * - Bench
     - Runs
     - b996434
     - 2026-12-21
     - Median run, then and now
   * - ``dac``
     - 85
     - 60
     - 9.3
     - 39.6 s, 6.7 s
   * - ``loop``
     - 45
     - 34
     - 6.1
     - 37.1 s, 7.6 s
   * - ``supply``
     - 45
     - 19
     - 11.0
     - 25.2 s, 14.3 s
   * - ``op``
     - 40
     - 12
     - 5.3
     - 15.2 s, 7.8 s
   * - ``noise``
     - 45
     - 11
     - 4.6
     - 15.8 s, 5.9 s
   * - ``dcgain``
     - 45
     - 5
     - 2.5
     - 5.1 s, 3.1 s
   * - ``dac_tran``
     - 5
     - (in ``dac``)
     - 2.1
     - 25.3 s now
   * - all
     - 355
     - 141
     - 41.0
     -

Table 8 gives the clean-clone CI runs of the OTA's layout landing, as
``time bash .ci/run``. They add the drc, lvs, pex and lef of ``ota_core``
and ``ota`` and the test that runs ``signoff extract`` on ``ota``. Both
8-core runs shared the machine with the five ngspice runs of the extracted
OTA bench (``doc/ota.rst``, Section 7), so their wall times are long; the
pinned runs had cores 0 and 1 to themselves, with those five runs on the
other six cores during the run of f37e7ae. Commits 195eefd and f37e7ae
differ only in the layout of ``ota_core`` and ``ota``. The plan's Table 11
gives 90 core-minutes on the schematic. The runs of commit 210628b, before
the OTA was laid out, took 58.4 core-minutes on 8 cores (10 min 48 s) and
52.0 pinned to 2 cores (28 min 1 s).

.. list-table:: Table 8. CI runs of the OTA's layout landing
   :header-rows: 1
   :widths: 30 14 14 18 14 10

   * - Run
     - Commit
     - Wall
     - Core-minutes (user + system)
     - Front-end spec check
     - Booster fault
   * - 8 cores, 5 of them busy
     - ea23b0f
     - 12 min 0 s
     - 44.7 (43.0 + 1.7)
     - 342 s
     - 39 s
   * - pinned to 2 cores (``taskset -c 0,1``)
     - 195eefd
     - 23 min 10 s
     - 42.0 (40.3 + 1.7)
     - 783 s
     - 72 s
   * - 8 cores, 5 of them busy
     - f37e7ae
     - 12 min 19 s
     - 47.4 (45.5 + 1.9)
     - 376 s
     - 43 s
   * - pinned to 2 cores (``taskset -c 0,1``)
     - f37e7ae
     - 27 min 33 s
     - 50.6 (48.6 + 2.0)
     - 1028 s
     - 95 s

The extracted OTA alone takes 45 to 59 core-minutes for one corner of its
bench (``doc/ota.rst``, Section 7), where the schematic takes 0.1. Each
operating point is solved from the start, about 2 minutes on its 85,857
elements, because the first operating point's node voltages as nodesets
sent the next one into gmin stepping for more than 5 minutes. The benches
of the extracted integrator will meet the same netlist, so Table 11's
factor of 1.5 for them cannot hold with these benches as they are.

7 Network layout
================

``network`` is drawn from the primitives in two tiers (Figure 1). The upper
tier holds the Rd array, both Rd interleaved in five rows of ABBA groups, and
the C array, both capacitors in mirrored columns inside a dummy ring, with
the top plates on the summing nodes. The lower tier holds S1 and S3 in one
N-well ring tied to vrefp, S2, S4, the two halves of S5, the three drivers and
the Rin array. The switches stand below the n1 and n2 ends of the Rd array.
Each driver is a small block of its own, its four NMOS halves in one P+ ring
and its four PMOS halves, turned over, in an N-well ring above. Every port,
n1 and n2 included, is a labelled met2 pin on the bottom edge, and the LEF is
committed as ``lef/network.lef``.

.. figure:: figures/network.png

   Figure 1. ``network``: Rd array (left) and C array (right) above the
   switches, the drivers and the Rin array.

The drawn network differs from the sized one in one point. Every driver row
has a dummy finger at each end, because the source and drain buses of a row
of one finger lie 0.63 um apart, under the router's jog pitch of 0.7 um.
Three changes below the block made it routable. The terminal pins of a
resistor array that share a side end 0.7 um apart, so each is reached from
below. Where a MiM array's met5 bus shares its side with the other
capacitor's met3 bus, it stands 3.35 um from the capm instead of 3 um, so
that the met3 pad of a via stack onto it keeps capm.2b from that bus. A MiM
array stands 1.9 um from a neighbour whose first exits would lie within
capm.2b of it. None of the three moves a shape of the OTA's blocks, whose
LEFs are unchanged.

Table 9 gives the size of each part against the plan's area budget.

.. list-table:: Table 9. Size of the network (``signoff lvs``, run of 2026-12-21)
   :header-rows: 1
   :widths: 34 22 22 22

   * - Part
     - Drawn
     - um2
     - Budget um2
   * - Rd array, ring and dummies
     - 83.64 x 129.41 um
     - 10,824
     - 10,000
   * - Rin array
     - 46.92 x 14.53 um
     - 682
     - 5,000
   * - C array with dummy ring
     - 66.78 x 137.34 um
     - 9,172
     - 8,600
   * - switches and drivers
     - eight instances
     - 1,735
     - 1,000
   * - ``network``
     - 167.10 x 187.30 um
     - 31,298
     -

The rest of the cell, 8,885 um2, is the routing channels with their supply
bands, the trunks at the left edge and the space beside the lower tier's
shorter instances. Before the supply straps of Section 9 the network was
174.10 x 180.09 um, 31,354 um2, and the extracted figures of Sections 7.1 and
7.2 are those of that layout.

7.1 Checks
----------

``signoff run signoff/frontend.toml --only drc,lvs,pex,lef,rebuilt`` passes
on ``network`` with ``parasitics = "rc"``. ``make check-layout`` finds 13
closed and tied rings, the N-well of S1 and S3 on vrefp among them, and both
resistor arrays with a dummy at both ends of every row. Both layout faults of
the network are caught by lvs (``signoff run signoff/frontend.toml --only
faults``, run of 2026-12-21 on the first floorplan of this layout, and in the
CI run of this landing):

- ``cap_open`` stops the via stack onto the met5 bus of the capacitor on vxp
  at met4. lvs reports that port vxp lacks one cap_mim_m3_1 top plate.
- ``rd_finger_removed_lvs`` leaves out the first unit of the p-side Rd. lvs
  reports 5 res_xhigh_po in the layout against 4 in the schematic (parallel
  units counted as one) and one net more.

The same patch of one Rd unit must also fail ``dac_mismatch_corners`` on the
extracted integrator. That twin waits for the integrator's layout and is
listed in ``signoff/pending``.

The DC path of each level current is drawn alike on both sides: S1 and S3
share one row group, n1 and n2 reach the Rd array in the same channel, and
both Rd end on tracks of the channel below the arrays. The capacitor's top
plates are not alike. The top plate on vxp leaves the C array from its upper
side, so vxp climbs the left edge to the channel above the arrays, while vxn
meets its plate in the channel below. Summed over the pieces of each net, the
extraction gives 327 fF on vxp and 284 fF on vxn, and 57 and 58 fF on n1 and
n2.

7.2 Level currents after extraction
-----------------------------------

``make network-extracted`` runs ``signoff extract`` on ``network`` (354
devices, 6,968 resistors and 1,105 capacitors) and then
``benches/network_extracted.py``, which runs the ``dac`` bench at tt, 27 C
and 1.4 V on the schematic integrator and on the same integrator with its
``network`` replaced by the extracted one. The OTA stays the merged
schematic in both, so the difference is the network's layout alone. Table 10
gives the run of 2026-12-21 (2 min 22 s on 4 workers, 9.3 core-minutes for
the 82 runs). The samples are seeds 1 to 40; the extracted network draws its
mismatch finger by finger, so a seed of one netlist is not the same draw as
that seed of the other.

.. list-table:: Table 10. ``dac`` at tt, 27 C, 1.4 V, schematic and extracted network
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Schematic
     - Extracted network
   * - level_plus_ua
     - 16.608
     - 16.489
   * - level_minus_ua
     - 16.608
     - 16.487
   * - mismatch_pct, no mismatch
     - 0.000
     - 0.010
   * - raw_mismatch_pct, no mismatch
     - 0.000
     - 0.005
   * - inl_pct
     - 0.000
     - -0.005
   * - zero_na
     - 1.2e-7
     - -7.6e-7
   * - mismatch_pct, 3 sigma of 40 samples
     - 0.335
     - 0.353
   * - mismatch_pct, worst of 40 samples
     - 0.328
     - -0.334

Both level currents fall by 0.72 %, and their difference stays at 0.01 %.
A second simulation places most of the fall in the Rd array's own wiring:
with the switches open, 0.3 V across each Rd of the network reads 23,929 Ohm
on the schematic and 24,054 Ohm on the extracted network (0.52 % more), on
both sides within 0.2 Ohm. The rest is the switches drawn finger by finger
and the wiring from vrefp to the switches. ngspice applies no temperature
coefficient to the res_xhigh_po body, so the figures hold for 27 C only as
far as the kit's resistance does. The 3 sigma mismatch of the extracted
network, 0.353 %, meets the row's 0.5 % and misses the plan's design target
of 0.35 % by 0.003 %; the schematic's reading with these seeds is 0.335 %.

8 Integrator layout
===================

``Integrator`` draws the OTA below the network as one cell (Figure 2),
175.80 x 476.61 um or 83,788 um2 with the supply straps of Section 9
(185.30 x 415.18 um or 76,933 um2 before them), against the 40,000 um2 of
the stretch row ``area``. The two blocks are joined in the channel between them and by trunks
at the left edge, where vxp and vxn run side by side on the same layers. The
floorplan with the OTA between the Rd and Rin arrays and the C array above
it is not drawn, because ``network`` is one block. The nets that the benches
preset or probe (n1, n2, cmfb_ctl, xp, xn, yp and yn) each reach one pin of
one block, so the integrator leaves them inside that block; the extraction
names each of them by its plain name.

.. figure:: figures/integrator.png

   Figure 2. ``integrator``: ``ota`` below, ``network`` above.

``make integrator-layout`` runs ``signoff`` on a copy of
``signoff/frontend.toml`` in which the integrator has its layout, compared
with ``build/spice/integrator_drawn.spice``, the drawn hierarchy with its
dummies. The benches keep the merged OTA of ``build/spice/integrator.spice``.
In the run of 2026-12-21 on the layout with the supply straps (commit 53a7e10), drc, lvs, pex and lef pass on the integrator, and its LEF is
committed as ``lef/integrator.lef``.
``signoff extract`` writes 1,099 devices, 101,221 resistors and 2,265
capacitors for the layout before the supply straps (102,288 resistors and
2,273 capacitors with them). Summed over each net's pieces, that extraction
gives
473 fF on vxp and 425 fF on vxn (the network's 43 fF of Section 7 and the
rest from the OTA), 138 and 114 fF on xp and xn, and 159 and 154 fF on yp and
yn.

``signoff/frontend.toml`` does not give the integrator its layout yet. With
the layout, every row of the specification would run on the extraction, and
the run time below puts that far outside the CI budget.

8.1 Run time after extraction
-----------------------------

Table 11 gives the cost of each bench at tt, 27 C and 1.4 V on the
integrator with its ``ota`` and ``network`` replaced by the netlists that
``signoff extract`` writes for them (about 93,000 elements, against 103,000
for the extracted integrator). The runs of 2026-12-21 went through
``benches/run_deck.py`` and ``benches/loop_probe.py`` with ``.option klu``
added to the header, seven at once on 8 cores, one ngspice thread each, and
were stopped after 45 minutes.

.. list-table:: Table 11. Benches at tt on the extracted OTA and network
   :header-rows: 1
   :widths: 16 20 64

   * - Bench
     - CPU time
     - Result
   * - ``op``
     - 4.4 min
     - vos 0.041 mV, idd 225.1 uA, summing-node common mode within 0.22 mV
       of vcmi in every state
   * - ``dac``
     - 5.2 min
     - levels 16.489 and 16.487 uA, mismatch 0.011 %
   * - ``noise``
     - 2.6 min
     - no figure: ngspice refuses a noise analysis with KLU
   * - ``loop``
     - 40.4 min
     - no figure: the first operating point failed in each of the first
       three aids (a res_xhigh_po unit's square root out of range during
       gmin stepping, then a time step too small)
   * - ``dcgain``, ``supply``, ``dac_tran``
     - over 45 min
     - not finished

One operating point of the extracted integrator took 312 Newton iterations
and 129 s even from the node voltages of a solved one, about 0.4 s an
iteration, half of it loading the devices and half factorising 10,850
equations that fill in to 1.08 million non-zeros. Each ``reset`` reloads the
5 MB netlist, 16 s. The same ``op`` run with ngspice's default solver
(SPARSE 1.3) took 965 s against 317 s with KLU, for the same figures within
0.2 uV. On the schematic, KLU made ``signoff sim signoff/frontend.toml op
--corner tt --schematic`` slower (4.3 against 2.6 CPU-minutes, both runs
sharing the machine with the runs of Table 11).

At these costs the spec check on the extracted integrator would take at
least 85 ``op`` and 85 ``dac`` runs of about 5 minutes and 45 runs each of
``dcgain``, ``loop``, ``supply`` and ``noise`` of more than 45 minutes,
over 8,900 core-minutes against the 150 of the plan's budget for the whole
CI run. Bringing it within reach needs an extracted netlist with far fewer
elements or benches that need far fewer operating points; neither is done
here.

The CI runs of the network's and the integrator's layout landing, which
still judge every row on the schematic, stay inside the schematic budget of
90 core-minutes. The clean-clone run of commit 5fadc6e took 12 min 56 s and
55.9 core-minutes (53.6 + 2.3) on 8 cores, and 28 min 20 s and 49.9
core-minutes (47.8 + 2.1) pinned to 2 cores (``taskset -c 0,1``), with the
front end's spec check at 268 and 932 s.

9 Supply straps
===============

The network and the integrator carry their supplies on the straps of
``doc/ota.rst``, Section 8: a met3 and met4 band in each channel that a
supply reaches, a met5 spine from the bottom edge across the bands, and
exits sized from each pin's current. In the network vrefp and vrefn are
supplies too. Their bands lie in the channel above the switches, the
nearest slot to the source buses of S1 to S4, so every exit of those buses
runs its met3 jog straight into the band over one via2, 12 on each of S1
and S3 and 6 on each of S2 and S4. The level current, 16.72 uA at tt, comes from the network's sizing
(``level_current`` of ``build/sizing/network.json``, (vrefp - vcmi) over
Rd), and each reference carries one level at a time. The drivers draw no DC
current, so their straps are the least ones.

The references' straps get half of each share of the strap sizing, because
the contacts of S1 and S3 alone take about 0.17 mV of the 0.2 mV that
vrefp may drop. In the integrator vrefp and vrefn have no spine. Their
bands in the channel between the OTA and the network run to the left edge,
where the integrator's vrefp and vrefn pins are, on met4, so that a
reference does not run up from the bottom edge past the OTA. vdd and vss
keep their spines, which cross the OTA clear of its other nets' met5.

Table 12 gives the sizes before the straps (commit c773080) and with them
(commit 53a7e10), from ``signoff run`` (lvs figure ``area_um2``).

.. list-table:: Table 12. Network and integrator before and after the supply straps
   :header-rows: 1
   :widths: 22 26 26 13 13

   * - Block
     - Before (um)
     - After (um)
     - Before (um2)
     - After (um2)
   * - ``network``
     - 174.10 x 180.09
     - 167.10 x 187.30
     - 31,354
     - 31,298
   * - ``integrator``
     - 185.30 x 415.18
     - 175.80 x 476.61
     - 76,933
     - 83,788

The integrator grows by 9 %, most of it in the channel between the OTA and
the network, whose vrefn band is 11.1 um tall to carry a level
current 47 um from the left edge within its share.

9.1 Supply drops
----------------

``make supply-drops`` measures the network spliced into the schematic
integrator and the integrator whole, as ``signoff extract`` writes them,
with ``benches/supply_drop.py`` as ``doc/ota.rst``, Section 8.1, describes.
The network ran warm with ngspice's default solver (its operating points
did not converge under KLU) and the integrator cold under KLU. The cold run
of the integrator before the straps found no zero-state operating point
(ngspice's transient op ended in "timestep too small"), so that state was
solved from the +1 state's node voltages instead of its own; the other
states and every state after the straps ran as ``make supply-drops`` runs
them. Table 13 gives the runs of 2026-12-21 on the extraction of each
layout, the worst piece of each supply over the zero, +1 and -1 states.

.. list-table:: Table 13. Worst supply drop at tt, 27 C, 1.4 V
   :header-rows: 1
   :widths: 16 9 9 13 13 13 27

   * - Block
     - Net
     - Limit (mV)
     - Before (mV)
     - After (mV)
     - After, own contacts (mV)
     - Worst piece after
   * - ``network``
     - vdd
     - 1
     - 0.000
     - 0.000
     - a piece of wire; the drivers draw no DC current
   * -
     - vss
     - 1
     - +0.0017
     - +0.0008
     - +0.0007
     - a source of a driver's NMOS
   * -
     - vrefp
     - 0.2
     - -0.73
     - -0.18
     - -0.17
     - a source of S1 in the +1 state
   * -
     - vrefn
     - 0.2
     - +0.748
     - +0.181
     - +0.126
     - a source of S4 in the +1 state
   * - ``integrator``
     - vdd
     - 1
     - -19.27
     - -0.52
     - -0.36
     - a source of the CMFB's diode
   * -
     - vss
     - 1
     - +7.174
     - +0.418
     - +0.072
     - a source of a 2.655 / 2 um sink of a booster or of the bias
   * -
     - vrefp
     - 0.2
     - -2.17
     - -0.19
     - -0.17
     - a source of S3 in the -1 state
   * -
     - vrefn
     - 0.2
     - +2.187
     - +0.184
     - +0.125
     - a source of S4 in the +1 state

Before the straps every supply of the integrator ran on met2 trunks at the
left edge from the bottom edge up, so that vdd reached the folding sources
19.3 mV low and the references reached the switches past the OTA, 2.2 mV
off. With the straps every supply lies within its limit. Wherever a supply
carries current, the worst piece is a device terminal and most of its drop
lies in the device's own contacts: a source finger of S1 or S3 reads about
170 Ohm from its terminal to the metal above it in the kit's extraction,
and each of its 13 fingers carries 1.3 uA of a level. wrnodev resolves
10 uV on vrefp and vdd and 1 uV on vrefn, so the drop of vrefp lies between
0.185 and 0.195 mV, under its limit by a few of those steps at most.

The references took three attempts, each measured by
``benches/supply_drop.py`` as ``make supply-drops`` runs it (runs of
2026-12-21):

1. The straps with the full shares and every exit by jog and riser over
   three via2 (commit a77a9ae): vrefp -0.200 mV in the network and
   -0.210 mV in the integrator, vrefn +0.185 and +0.193 mV.
2. Buses whose band is the nearest slot reach it on their jog over one
   via2: vrefp -0.190 mV in the network.
3. Half of each share for the references (commit 53a7e10): Table 13.

9.2 Operating point on the extracted integrator
-----------------------------------------------

Table 14 gives the integrator's zero-state operating point from the same
runs, on the extracted integrator and, from ``doc/ota.rst`` Table 10, with
only the ``ota`` extracted. The figures come from each state solved again
from its own node voltages; the cold run of the strapped integrator had
found its zero state by ngspice's transient op and read 276.0 uA there.

.. list-table:: Table 14. Integrator at tt, 27 C, 1.4 V
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - Extracted integrator, before
     - Extracted integrator, after
     - Extracted ota, before
     - Extracted ota, after
     - Schematic
   * - supply current (uA)
     - 224.98
     - 229.15
     - 225.08
     - 229.16
     - 229.40
   * - offset (mV)
     - 0.039
     - 0.035
     - 0.041
     - 0.035
     - 0.000
   * - output common mode (V)
     - 0.7512
     - 0.7940
     - 0.7514
     - 0.7941
     - 0.7931

With the straps the extracted integrator draws 0.25 uA less than its
schematic, and its outputs sit 0.9 mV from the schematic's, where before
they sat 42 mV low and the supply current 4.4 uA low.

9.3 CI runs
-----------

Table 15 gives the clean-clone CI runs of this landing, as ``time bash
.ci/run`` with an empty HOME and ``../shared`` beside the clone. CI still
judges every row on the schematic and builds, checks and signs off the
strapped blocks; the supply drops run outside CI. The plan's Table 11 gives
90 core-minutes on the schematic.

.. list-table:: Table 15. CI runs of the supply straps' landing
   :header-rows: 1
   :widths: 30 14 14 18 14 10

   * - Run
     - Commit
     - Wall
     - Core-minutes (user + system)
     - Front-end spec check
     - Faults
   * - 8 cores
     - 8763dee
     - 9 min 6 s
     - 38.1 (36.4 + 1.7)
     - 184 s
     - 84 s
   * - pinned to 2 cores (``taskset -c 0,1``)
     - 8763dee
     - 20 min 52 s
     - 36.6 (35.0 + 1.6)
     - 668 s
     - 126 s

10 Reduced extraction
=====================

The netlist that ``signoff extract`` writes for the strapped integrator holds
1,099 finger instances, 102,281 wiring resistors and 2,271 capacitors on
5,832 nodes, and a cold operating point of it takes more than an hour on one
core. The benches therefore run on a reduction of it, which
``src/tulka/netlist/reduce.py`` computes and ``make reduced`` writes as
``build/reduced/CELL.spice`` for ``ota``, ``network`` and ``integrator`` (the
integrator through the trial configuration of ``make integrator-layout``).
The reduction keeps every port, capacitor and device with its model, size and
nets, and changes only the wiring resistors and the number of instances:

1. A node that touches no device terminal, capacitor or port, and is not a
   net's labelled node, is removed by the star-mesh transformation, lowest
   degree first, while the lowest degree is 20 or less.
2. A piece that touches only bulk terminals (MOS bulk, resistor body) is
   removed the same way, and its bulk terminals are tied to the neighbour to
   which it had the largest conductance.
3. A resistor is dropped where two other resistors join its ends with at
   most 1/ρ of its resistance, the largest resistors first.
4. The fingers of one device (same model, w and l, same nets on all four
   terminals, drain and source in either order) are merged into one instance
   whose ``mult`` and ``m`` are their count, with ad, as, pd and ps
   averaged. Fingers are joined only in clusters whose pieces lie within
   0.05 mV of each other, terminal by terminal and in every state, and each
   terminal's pieces then become one node. A dummy (drain and source on one
   net) is merged without joining its pieces. Resistors and capacitors stay
   unit by unit, because ngspice's ``m`` does not scale the noise of a
   res_xhigh_po (Section 1).

A node that benches read or break keeps its name, because a joined node takes
the labelled one among its pieces.

The error is judged at each device terminal as a voltage. The DC current of
every terminal in the schematic's operating point at tt, 27 C and 1.4 V in the
zero, +1 and -1 states (``benches/terminal_currents.py``, each finger of the
drawn schematic read from its kit model) is injected into the wiring of the
extraction and of the reduction, each wired piece measured against its first
port, else its labelled node, else its first device terminal. The move of
each terminal's voltage must stay under 0.1 mV in every state. For a terminal
alone on its net this is the change of its resistance to the port times its
current. A terminal whose nets the schematic does not all name (the inner
nodes of a resistor string) takes the largest current of the fingers that
agree on the named ones. The reduction prints the worst terminal of every net
in ``build/reduced/CELL.report`` and refuses a netlist over the limit, naming
the net, the terminal and the state. It also refuses an output whose ports,
capacitor count or finger count per model and size differ from the input's.
The currents are checked against the sources that supply them: the fingers
on vdd draw the supply current less the 10 uA of the bias source, and those
on vrefp the level current, within 0.01 % (``tests/test_terminal_currents.py``).

10.1 Netlist sizes
------------------

Table 16 gives the nodes, resistors and instances of each netlist after each
step and the time ngspice takes to read the integrator, from the reduction of
2026-12-22 of the extraction of commit 2bfdfe4's layout with ρ = 30 and a
degree limit of 20 (``build/full`` in that run, the netlists of Section
10.2). ``signoff extract`` numbers the pieces of a net differently from run
to run, so a reduction of a fresh extraction of the same layout can differ by
an instance or a few dozen resistors.

.. list-table:: Table 16. Nodes, resistors and instances after each step
   :header-rows: 1
   :widths: 34 22 22 22

   * - Step
     - ``ota``
     - ``network``
     - ``integrator``
   * - extracted
     - 4,311 / 73,192 / 745
     - 1,391 / 6,747 / 354
     - 5,832 / 102,281 / 1,099
   * - 1, wire nodes removed
     - 3,988 / 80,683 / 745
     - 1,290 / 7,825 / 354
     - 5,435 / 110,688 / 1,099
   * - 2, bulk pieces removed
     - 3,794 / 78,299 / 745
     - 1,157 / 6,105 / 354
     - 5,120 / 106,668 / 1,099
   * - 3, two-resistor paths under 1/30 dropped
     - 3,794 / 25,696 / 745
     - 1,157 / 3,219 / 354
     - 5,120 / 32,036 / 1,099
   * - 4, fingers joined
     - 2,266 / 16,671 / 285
     - 1,023 / 2,704 / 291
     - 3,476 / 22,093 / 584
   * - fingers joined, dummies merged
     - 525, 62
     - 51, 36
     - 570, 98
   * - worst terminal
     - yn, 0.085 mV
     - n1, 0.029 mV
     - yn, 0.080 mV
   * - ngspice's reading, extracted and reduced
     - not measured
     - not measured
     - 7.5 s, 2.2 s

The integrator's 584 instances are 356 transistors, 152 resistor units and
76 MiM units. Reading the integrator with the harness and no analysis took
ngspice 7.5 s of user time on the extraction and 2.2 s on the reduction
(three runs each of 2026-12-22, on a machine busy with other runs). Each
``reset`` of a bench reads the netlist again. The reduction itself takes
3.4 s for the integrator.

``signoff run`` on a trial configuration that names the reduced OTA as the
``extracted`` of ``ota`` (``make reduced-pex``, run of 2026-12-22) passes
pex: the command finds the reduced netlist to be the schematic's circuit and
reads 2,498 fF and 16,671 resistors of wiring in it.

Table 17 gives the settings tried on the integrator, each reduced from the
same extraction. ρ, the degree limit and the join span were chosen from the
error report and Table 18: ρ = 30 with a degree limit of 20 is the smallest
ρ tried that the report accepts, ρ = 100 reads the same within 0.01 % in
Table 18 with 31 % more resistors, and fingers joined within 0.1 mV of each
other (the span the plan names) leave one terminal of the folding node
0.121 mV off, so the span is 0.05 mV. Joining also lowers the error of the
folding node, which step 3 alone leaves just over the limit.

.. list-table:: Table 17. Settings tried, worst terminal of the integrator
   :header-rows: 1
   :widths: 30 20 50

   * - Setting
     - Resistors, instances
     - Result
   * - ρ = 10, degree 20
     - refused
     - yn 0.353 mV
   * - ρ = 30, degree 20
     - 22,093, 584
     - accepted, yn 0.080 mV; chosen
   * - ρ = 100, degree 20
     - 28,861, 584
     - accepted, yp 0.069 mV
   * - ρ = 30, degree 40
     - refused
     - yn 0.165 mV (a gate piece of the folding node)
   * - ρ = 30, degree 20, no fingers joined
     - refused
     - yn 0.1004 mV
   * - ρ = 30, degree 20, fingers joined within 0.1 mV
     - refused
     - yn 0.121 mV

10.2 Full against reduced
-------------------------

Table 18 compares the benches on the command's netlist and on its
reduction, each at tt, 27 C and 1.4 V and at ff with low R and C, 125 C and
1.3 V. The OTA rows are the OTA bench of ``doc/ota.rst`` (``benches/ota_schematic.py
--cold``, the default solver because of its noise analysis) on
``build/full/ota.spice`` and on its reduction, runs of 2026-12-22. The full
runs took 6,184 and 4,646 s of CPU time, the reduced ones 204 and 201 s.
The integrator rows are the ``op`` and ``dac`` decks run by
``benches/extracted_bench.py`` on ``build/full/integrator.spice`` and on its
reduction, each pair of figures from a cold start and from a start at the
flattened schematic's zero state (``--seed``), runs of 2026-12-22. The full
netlist's ``op`` at tt took 1,377 s cold and 973 s seeded, the reduced one 148
and 15 s. The full netlist's ``op`` at ff and its ``dac`` at both points did not
finish cold (stopped after 31 to 120 CPU-minutes in their first convergence
aid) and had not finished seeded when this table was written. The tolerances are those of the reduction's second simulation.

Every finished figure is within its tolerance but the offset of the seeded
pair, 0.059 mV apart against 0.05 mV. The offset is not a reading of the
reduction alone: the two starts of the full netlist, which reach the same
supply current within 0.002 %, read offsets 0.099 mV apart, while the two
starts of the reduced one agree within 0.2 uV. The servo leaves the offset
to the last Newton step, so at ngspice's default tolerances the full
netlist's offset is known to about 0.1 mV, twice the tolerance, and the
comparison does not decide it.

.. list-table:: Table 18. Full against reduced extraction
   :header-rows: 1
   :widths: 28 12 15 15 15 15

   * - Figure
     - Tolerance
     - tt, full
     - tt, reduced
     - ff 125 C 1.3 V, full
     - ff 125 C 1.3 V, reduced
   * - OTA supply current (uA)
     - 0.2 %
     - 229.127
     - 229.115
     - 235.274
     - 235.264
   * - OTA gain at 1 kHz (dB)
     - 0.1 dB
     - 83.987
     - 83.986
     - 70.482
     - 70.479
   * - OTA UGB (MHz)
     - 1 %
     - 111.598
     - 111.598
     - 76.359
     - 76.361
   * - OTA input noise, 1 to 500 kHz (uVrms)
     - 1 %
     - 34.519
     - 34.517
     - 42.562
     - 42.561
   * - OTA phase margin, differential (deg)
     - 0.5 deg
     - 78.490
     - 78.478
     - 87.387
     - 87.380
   * - OTA phase margin, common mode (deg)
     - 0.5 deg
     - 85.290
     - 85.249
     - 81.257
     - 81.224
   * - OTA phase margin, worst booster (deg)
     - 0.5 deg
     - 63.592
     - 63.581
     - 64.813
     - 64.802
   * - integrator supply current, zero state (uA)
     - 0.2 %
     - 229.149, 229.153
     - 229.135, 229.135
     - not finished
     - 242.413, 242.413
   * - integrator offset (mV)
     - 0.05 mV
     - 0.0720, -0.0271
     - 0.0318, 0.0320
     - not finished
     - 0.0460, 0.0451
   * - integrator output common mode (V)
     -
     - 0.79405, 0.79404
     - 0.79408, 0.79408
     - not finished
     - 0.79896, 0.79899
   * - DAC mismatch (%)
     - 0.005 %
     - not finished
     - -0.0478, -0.0478
     - not finished
     - -0.0561, -0.0561

10.3 Extracted runs
-------------------

``benches/run_deck.py`` and ``benches/loop_probe.py`` take a netlist whose
``integrator`` instantiates no subcircuit of its own file as extracted, and
run it differently from the schematic. Every operating point is solved cold,
with ngspice's direct Newton attempt, a DC iteration limit of 1,000 and the
harness's and the deck's own nodesets alone, because a nodeset of every node
saves nothing on an extracted netlist and under KLU a nodeset on a node that
only sources touch stops the run. The op, ac and tran analyses use KLU, and a
deck with a noise analysis keeps the default solver, which ngspice-45 needs
for ``.noise``. The resistor-body errors of gmin stepping (the root of a
res_xhigh_po body driven negative, after which ngspice reaches the same
solution) are counted as ``body_errors``. Any other error, an operating point
that came from ngspice's transient op (not a DC solution: 167 uA against
229 uA on the reduced integrator at tt) or an ngspice run that gives up, is
met with the next convergence aid.

Every extracted run reads its operating point on labelled nets after each
op, at the first point of each transient and from an op of its own before
the probes' AC analyses, and stops with no figure where a reading leaves its
window. Table 19 gives the windows. The ranges of xp, xn, yp and yn are
those of the schematic over the 45 points in the zero, +1 and -1 states
(``benches/windows.json``, generated by ``benches/windows.py``).

.. list-table:: Table 19. Operating-point windows of an extracted run
   :header-rows: 1
   :widths: 40 60

   * - Reading
     - Window
   * - output common mode, (voutp + voutn) / 2 - vocm
     - within 50 mV
   * - vxp - vcmi, vxn - vcmi
     - within 10 mV
   * - xp, xn
     - 0.228 to 0.503 V (schematic 0.278 to 0.453 V)
   * - yp, yn
     - 0.890 to 1.279 V (schematic 0.940 to 1.229 V)

The schematic itself leaves the summing-node window at two points: in the
zero state vxp and vxn sit 11.8 mV above vcmi at ff with low R and C, 125 C
and 1.3 V, and 15.7 mV above it with high R and C. At ff with low R and C vrefp
supplies 1.1 uA in that state, of which about 0.93 uA passes the off switches
S1 and S3 into n1 and n2 (0.723 V) and returns through both Rd and Rin to the
inputs as a common-mode current (one operating point of the flattened
schematic, 2026-12-22). An extracted run
at those two points is voided on a sound circuit, so the window and the
switches' leakage stand against each other until one of them changes. The
two cases are expected failures of ``tests/test_extracted_runs.py``.

An extracted run also reads only what its figures need. Each loop probe
sweeps 20 points a decade over the whole decades that hold its crossings'
range over the 45 points, divided and multiplied by 3 (1 MHz to 1 GHz for
the differential and common-mode probe and the yp and yn boosters, 1 MHz to
100 MHz for xp and xn, against 10 kHz to 10 GHz), and a sweep that ends
above 0 dB fails the run. ``dcgain`` reads its one point at 1 kHz, and
``dac_tran`` stops at 87.5 ns, its last reading. ``supply`` and ``noise``
read their whole runs and keep them. ``benches/short_forms.md`` (generated
by ``benches/short_forms.py``, run of commit d04e2a0) compares each extracted
form on the flattened schematic with its sign-off form at tt: every figure
agrees within 0.004 % or 0.005 degree against tolerances of 1 %, 0.3 dB and
1 degree.

``tests/test_extracted_runs.py`` composes every extracted deck against a
small flat netlist and finds no nodeset on a node that only sources touch,
KLU set exactly where it belongs, and the readings of every operating point.
It holds each window just inside and just outside on both sides, a missing
and a garbled reading and window file, and a copy of the flattened schematic
whose OTA tail gate is tied to vss: the ``op`` and ``dcgain`` runs of that
copy exit with "operating point 1 is outside its window: outcm = 0.435962 V",
print no figure and try no second aid.

10.4 Bench cost
---------------

Table 20 gives the cost of each integrator bench run once on the reduced
integrator (``make reduced``, 583 instances) as the sign-off runs it:
``signoff sim build/reduced_integrator.toml BENCH --corner C --at vdd=V --at
temp=T --samples 0 -j 1``, runs of 2026-12-22 on a machine busy with up to
eleven other ngspice runs. The time is the user time of the whole command,
reading and every convergence aid included. The sign-off column counts the
runs of ``signoff run signoff/frontend.toml`` for each bench (45 corner
points, 40 samples, five ``dac_tran`` corners), and the faults add 45
``dcgain`` runs (``booster_min_width``) and 45 ``dac`` runs
(``rd_finger_removed_mismatch``, pending). A bench that did not finish at tt
within the command's time-out of 30 minutes was not run at the other
points.

.. list-table:: Table 20. Extracted runs on the reduced integrator
   :header-rows: 1
   :widths: 14 12 24 24 26

   * - Bench
     - Runs
     - tt, 27 C, 1.4 V
     - Other points
     - Note
   * - ``op``
     - 40
     - 79 s
     - 345 s at ss, -40 C, 1.3 V; over 30 min at ff, 125 C, 1.5 V
     - ss: first aid ended in the transient op
   * - ``noise``
     - 45
     - 368 s
     - 46 s at ss, -40 C, 1.3 V; 289 s at ff, 125 C, 1.5 V
     - default solver
   * - ``dac``
     - 85 + 45
     - over 30 min
     - not run
     - aids 0 and 1 each ended in the transient op (1,455 s)
   * - ``loop``
     - 45
     - over 30 min
     - not run
     - first operating point unfinished
   * - ``supply``
     - 45
     - over 30 min
     - not run
     - first operating point unfinished
   * - ``dcgain``
     - 45 + 45
     - over 30 min
     - not run
     - first operating point unfinished
   * - ``dac_tran``
     - 5
     - over 30 min
     - not run
     - first operating point or transient unfinished

The projection is far over the budget. Where they finish, ``op`` and
``noise`` alone come to about 53 to 230 and 35 to 280 core-minutes. The 315
runs of ``dac``, ``loop``, ``supply``, ``dcgain`` and ``dac_tran`` (faults
included) would each be cut off by the command's time-out, at least 9,450
core-minutes and a failed row at every point, against the 30 core-minutes that the plan's Table 11 gives the
extracted front end (150 for the whole CI run) and the 480 core-minutes of
the 60-minute gate on 8 cores.

Nearly all of it goes into cold operating points. One takes ngspice from 5 s
to more than 30 minutes on the reduced integrator, depending on little more
than the order of its nodes. With the DC iteration limit of 1,000, the zero
state at tt took 5 s on the ρ = 30 reduction of ``build/full``, 88 s on the
ρ = 30 reduction of a second extraction of the same layout (the same circuit
with its pieces numbered differently), and ended in the transient op on the
ρ = 100 reduction. Each ``reset`` solves it again, three times in ``op``, four in
``dac`` and eleven in ``loop``, and an operating point that ends in the
transient op costs a whole aid. The reading itself is small (2.2 s a
``reset``). A start from the schematic's own solution does pay on these
netlists, against the plan's finding C2, which was measured on a netlist
whose cold operating point took 4.2 s. With every piece of a net preset to
that net's voltage in the schematic's zero state at tt (792 nodes, none that
only sources touch), the zero state converged in 3.4 s on the reduction that
took 88 s cold, in 9.3 s on the ρ = 100 reduction whose every homotopy had
failed, and in 185 s on the command's full netlist, which took 1,377 s cold
(one-off runs of 2026-12-22, not part of the runners). The runners keep the
harness's nodesets alone, as specified, so the extracted sign-off stays off
until its operating points are started from such a solution or converge
cold within seconds.
