=========================
TULKA front end: the OTA
=========================

1 Design
========

The OTA is a fully differential folded cascode with an NMOS input pair. Both
cascodes are regulated. Each NMOS cascode M1 is held by a ``booster_n``: M3
senses the cascode's source X in deep weak inversion, and a native follower
M2 drives M1's gate from M3's drain, which carries a 150 fF compensation
capacitor. Each PMOS cascode M5 is held by a ``booster_p``, an NMOS-input
folded cascode that regulates the folding node Y against ``vrefp``, with
50 fF on its output. ``vrefp`` lies a
resistor drop of 0.29 V below vdd (2 uA through 145 kOhm of res_xhigh_po).
The CMFB compares each output with vocm in its own NMOS pair and drives the
folding sources' gates (``cmfb_ctl``) from a PMOS diode. A fixed 20 uA sink
also draws on that diode, which speeds its pole and sets the loop's gain. A
10 uA ``ibias`` into an NMOS diode biases every NMOS current source, and a
PMOS diode fed from it biases the boosters' PMOS sources.

No width is typed anywhere. ``sizing/design.toml`` holds the design choices
and ``make sizing`` (``python -m tulka.sizing``) reads the gm/ID tables of
``doc/device_tables.rst`` at tt and 27 C. It writes every W, L and finger count
to ``build/sizing/ota.json``, which the blocks read. Fingers lie between 1 and
3 um, the model bin of the tables' 2 um fingers. Current sources and their
diodes of one role share one current density, so every mirror ratio is a
ratio of widths.

The finger counts of matched devices are rounded up to fit their layout,
and ``make sizing`` reports the margins and predictions of the rounded
sizes. Each side of a CMFB pair and of the folding sources is drawn as
two-finger units in ABBA order and needs a multiple of 4 fingers. The input
pair and the sinks are cross-coupled in two rows (ABBA above BAAB) and need
a multiple of 8, and each side of the ``booster_p`` mirror needs a multiple
of 2 (the ``[matched]`` tables of ``sizing/design.toml``). A device keeps its sized width over the new
fingers, but no finger is made narrower than 1 um, so the CMFB pairs grow
from 2.855 to 4.0 um.

Table 1 gives the choices and the sizes they lead to, for one side, from
``make sizing`` on 2026-12-21.

.. list-table:: Table 1. Design choices and sizes (make sizing, 2026-12-21)
   :header-rows: 1
   :widths: 22 18 12 14 12 22

   * - Role
     - Device
     - L (um)
     - Choice
     - Current
     - W (fingers x W)
   * - input pair
     - nfet_01v8_lvt
     - 0.5
     - gm/ID 23
     - 35 uA
     - 156.8 (56 x 2.80), sized 53 x 2.96
   * - folding source
     - pfet_01v8_lvt
     - 1
     - gm/ID 10
     - 70 uA
     - 97.6 (36 x 2.71), sized 33 x 2.955
   * - PMOS cascode M5
     - pfet_01v8_lvt
     - 0.5
     - gm/ID 14
     - 35 uA
     - 97.4 (33 x 2.95)
   * - NMOS cascode M1
     - nfet_01v8_lvt
     - 0.5
     - gm/ID 20
     - 35 uA
     - 36.5 (13 x 2.81)
   * - NMOS current sources
     - nfet_01v8_lvt
     - 2
     - gm/ID 18
     - by role
     - sink 93.0 (32 x 2.905, sized 31 x 3.0), tail 186.0 (62 x 3.0)
   * - booster_n M3
     - nfet_01v8_lvt
     - 1
     - 0.02 uA/um
     - 1 uA
     - 50.0 (17 x 2.94)
   * - follower M2
     - nfet_03v3_nvt
     - 0.5
     - 0.1 uA/um
     - 2 uA
     - 20.0 (7 x 2.855)
   * - booster_p input pair
     - nfet_01v8_lvt
     - 0.5
     - gm/ID 18
     - 3 uA
     - 1.8 (1 x 1.755)
   * - booster_p mirror
     - nfet_01v8_lvt
     - 2
     - gm/ID 18
     - 3 uA
     - 7.96 (4 x 1.99), sized 3 x 2.655
   * - CMFB pairs
     - nfet_01v8_lvt
     - 0.5
     - gm/ID 16
     - 7.5 uA
     - 4.0 (4 x 1.0), sized 1 x 2.855

The supply current is 230 uA at tt, 27 C and 1.4 V, and at most 237 uA over
the corners of Section 4, against the 500 uA row.

2 Headroom
==========

``make sizing`` also works out every node at tt, ss and ff, -40, 27 and
125 C, and 1.3 and 1.5 V, each device at its own source-to-body voltage, and
writes the saturation margin Vds - Vdsat of each device to
``build/sizing/margins.csv``. A negative margin anywhere fails the target.
In the run of 2026-12-21 the least margins are +14.4 mV
(``booster_p.casc_out`` at ff, 125 C, 1.5 V), +19.6 mV (the folding source
at ff, 125 C) and +21.6 mV (M3's PMOS load at ss, -40 C, 1.3 V), the same
as before the rounding. The wider CMFB pairs run at a lower current
density, which raises their tails' least margin from +48.0 to +63.3 mV and
lowers their own from +319.4 to +313.9 mV. The booster mirror's output
keeps +173.6 mV. The resistor drop follows the resistor corner (15 % high
at ss, 15 % low at ff), which sets the folding sources' room at ff and M5's
at ss.

Table 2 compares the nodes of the plan's Table 3 with the schematic bench at
1.3 V (``benches/ota_schematic.py``, the run of Section 4).

.. list-table:: Table 2. Node voltages at 1.3 V, plan against the bench
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Node
     - plan, ss, -40 C
     - bench, ss, -40 C
     - plan, ff, 125 C
     - bench, ff, 125 C
   * - Y
     - 1.10
     - 0.955
     - 1.10
     - 1.030
   * - X
     - 0.44
     - 0.447
     - 0.26
     - 0.278
   * - M1 gate
     - 1.09
     - 1.129
     - 0.70
     - 0.790
   * - M3 drain
     - 1.11
     - 1.128
     - 0.70
     - 0.372
   * - M5 gate
     - 0.45
     - 0.217
     - 0.85
     - 0.809
   * - input pair tail
     - (not given)
     - 0.133
     - (not given)
     - 0.275

Two findings shaped the design. With the summing nodes at vcmi = 0.70 V, the
input pair's Vgs at ss and -40 C is 0.6 to 0.7 V for any width that fits, so
the tail has 0.05 to 0.15 V. The input pair therefore runs in weak inversion
(gm/ID 23 at tt, 157 um per side) and the tail at gm/ID 18, which leaves the
tail 0.133 V at ss, -40 C against a Vdsat of 0.066 V. The PMOS folding
sources have gm/gds of 10 to 25 at their 0.25 V, so the CMFB diode, at Vsd =
Vsg, mirrors into them with an error of tens of percent; the CMFB pairs carry
15 uA so that their range covers it. The output common mode still lies 35 mV
under vocm at ss with low R and C at 125 C.

3 Booster choice and the planted booster fault
==============================================

The code keeps the single-transistor NMOS-side booster while the predicted
DC gain stays at 72 dB or more at every corner, and calls for the plan's
folded-cascode booster otherwise. The least predicted DC gain is 74.6 dB (ff,
125 C, 1.3 V), so the single-transistor booster is used. The folded-cascode
alternative is not built; ``make sizing`` stops with an error if it is ever
called for.

The planted booster fault (``tests/faults/booster_min_width.patch``) changes
the generators of both booster cells after the sizing, which refuses a
narrowed booster, so that every transistor is one finger of the kit's
minimum width (0.42 um) at its own L in both the schematic and the layout.
The compensation capacitors stay. Its ``[[fault]]`` entry in
``signoff/frontend.toml`` simulates the ``dc_gain`` row on the patched
schematic at all 45 corner points, and the row fails (Table 3a), so the fault
is caught before the integrator has a layout. The least gain is 59.4 dB at ff
with high R and C, 125 C and 1.3 V, where the unpatched design has its least
margin. At ss, -40 C and 1.3 V, where the plan's half-circuit figures put the
catch, the gain falls by 9.3 dB but stays above the row.

Table 3a gives the gain at 1 kHz at the points nearest the row, unpatched and
patched (``signoff sim signoff/frontend.toml dcgain --schematic`` on a copy
with and without the patch, 2026-12-21; the patched figures equal those of
the fault's own run).

.. list-table:: Table 3a. Gain at 1 kHz with the booster fault (dB)
   :header-rows: 1
   :widths: 30 10 10 25 25

   * - Corner
     - T (C)
     - vdd
     - unpatched
     - patched
   * - ff, high R and C
     - 125
     - 1.3
     - 69.0
     - 59.4
   * - ff, low R and C
     - 125
     - 1.3
     - 71.4
     - 62.5
   * - tt
     - 125
     - 1.3
     - 74.8
     - 66.1
   * - ss, high R and C
     - 125
     - 1.3
     - 74.2
     - 67.2
   * - ff, low R and C
     - 125
     - 1.4
     - 75.7
     - 67.4
   * - ss, high R and C
     - -40
     - 1.3
     - 81.5
     - 72.2

The sizing's own prediction for the narrowed input devices alone stays as a
second case: 70.9 dB at its worst corner (ff, 125 C, 1.3 V), above the row.

4 Characterisation
==================

``benches/ota_schematic.sp`` holds the OTA in the integrator's network in
the zero state: the Rd and Rin resistor arrays, the MiM array of C and
0.25 pF on each output. A servo on the differential input alone holds the
operating point. The OTA is read from any netlist that defines the
subcircuit ``ota`` with its ports in the order of ``ota_core`` plus
``vocm``. By default this is the merged schematic of the sizing, and
``make ota-extracted`` gives it the flat netlist of ``signoff extract``.
Both go through the netlist surgery of ``src/tulka/netlist/surgery.py``: the
OTA is flattened, and every gate on ``cmfb_ctl``, xp, xn, yp and yn, or on a
piece of these nets, is moved to a net of its own. Diode-connected devices
keep their gates, so the CMFB diode stays on ``cmfb_ctl``.

Each loop is broken by double injection (voltage and current): at the OTA
inputs (differential), at ``cmfb_ctl`` between the CMFB diode and the
folding sources' gates, and at all four booster inputs. The noise is
referred to the differential input from 1 kHz to 500 kHz with
``enable_noisy_r``. Each corner uses the kit's process, resistor and
capacitor files as the sign-off command composes them.

The bench prints the gate fingers moved on each broken net, and for each
corner its figures, the wall time and the CPU time of its ngspice runs. The
node voltages inside the OTA (M1 gate, M3 drain, M5 gate and the tail) are
read by their flat schematic path (``xcore.gnp``) or by the name that
``signoff extract`` gives the same net (``xcore_gnp``). Where a netlist has
neither, the column reads ``not read`` and the reason is printed above the
table.

Every corner first solves its operating point alone, and each analysis then
starts from it. On the way there, gmin stepping can drive a res_xhigh_po
unit to a negative resistance, which ngspice reports as an error of the
resistor body's noise source before it reaches the solution. Such errors
are counted in the column ``seed_errors``. Any other error stops the
corner, and so does any error in the analyses after the first operating
point.

On the extracted OTA these starting values do not help. With the first
operating point's node voltages preset, the next one was still in dynamic
gmin stepping after 5 minutes, where a run from nothing converged in about
2 minutes. ``--cold`` (used by ``make ota-extracted``) therefore presets
nothing and solves every analysis's operating point from the start, keeping
ngspice's direct Newton attempt: with that attempt dropped, gmin stepping,
source stepping and the transient operating point all failed on the
extracted OTA after 12 minutes. A cold run counts the resistor-body errors
of every operating point in ``seed_errors`` and stops at any other error.

Table 3 gives the run of ``make ota-bench`` on 2026-12-21, on the rounded
sizing of Section 1 with the OTA core's groups rounded for its layout, each
point a separate ngspice run. The gain is read at 1 kHz with the whole network on
the outputs (design review A3).

.. list-table:: Table 3. Schematic characterisation (make ota-bench)
   :header-rows: 1
   :widths: 16 8 8 10 10 10 10 10 9 9

   * - Corner
     - T (C)
     - vdd
     - gain 1 kHz (dB)
     - UGB (MHz)
     - PM diff (deg)
     - PM cm (deg)
     - PM boost. (deg)
     - noise (uV)
     - idd (uA)
   * - tt
     - 27
     - 1.4
     - 84.3
     - 183
     - 85.2
     - 84.9
     - 62.0
     - 34.4
     - 229
   * - tt
     - -40
     - 1.3
     - 83.1
     - 228
     - 85.0
     - 93.2
     - 63.6
     - 29.5
     - 224
   * - tt
     - -40
     - 1.5
     - 87.3
     - 234
     - 84.5
     - 92.0
     - 61.8
     - 29.4
     - 226
   * - tt
     - 125
     - 1.3
     - 74.2
     - 129
     - 90.1
     - 81.9
     - 64.8
     - 42.4
     - 233
   * - tt
     - 125
     - 1.5
     - 82.5
     - 132
     - 86.9
     - 80.1
     - 60.9
     - 42.2
     - 234
   * - ss, high RC
     - -40
     - 1.3
     - 81.0
     - 226
     - 85.2
     - 104.4
     - 65.8
     - 31.2
     - 220
   * - ss, high RC
     - -40
     - 1.5
     - 87.0
     - 231
     - 84.4
     - 103.3
     - 62.9
     - 31.1
     - 223
   * - ss, high RC
     - 125
     - 1.3
     - 73.4
     - 134
     - 90.3
     - 88.4
     - 68.0
     - 43.8
     - 231
   * - ss, high RC
     - 125
     - 1.5
     - 83.3
     - 137
     - 86.3
     - 86.3
     - 62.4
     - 43.6
     - 232
   * - ff, low RC
     - -40
     - 1.3
     - 83.0
     - 226
     - 85.3
     - 84.4
     - 61.6
     - 27.9
     - 226
   * - ff, low RC
     - -40
     - 1.5
     - 86.7
     - 232
     - 84.7
     - 83.3
     - 60.3
     - 27.8
     - 228
   * - ff, low RC
     - 125
     - 1.3
     - 70.9
     - 118
     - 91.3
     - 77.2
     - 62.6
     - 42.3
     - 236
   * - ff, low RC
     - 125
     - 1.5
     - 78.0
     - 121
     - 88.5
     - 75.3
     - 59.8
     - 41.7
     - 237
   * - ss, low RC
     - 125
     - 1.3
     - 76.8
     - 119
     - 91.8
     - 87.3
     - 61.3
     - 42.7
     - 231
   * - ff, high RC
     - 125
     - 1.3
     - 67.8
     - 134
     - 92.6
     - 83.2
     - 71.9
     - 43.4
     - 236
   * - sf
     - -40
     - 1.3
     - 83.3
     - 240
     - 85.6
     - 90.4
     - 63.9
     - 29.5
     - 224
   * - sf
     - 125
     - 1.3
     - 76.7
     - 135
     - 89.8
     - 81.8
     - 63.8
     - 42.2
     - 233
   * - fs
     - -40
     - 1.3
     - 80.8
     - 215
     - 84.5
     - 101.7
     - 63.9
     - 29.5
     - 223
   * - fs
     - 125
     - 1.3
     - 66.8
     - 122
     - 91.6
     - 84.5
     - 68.5
     - 42.8
     - 234

Its booster column is the worst of the four loops. Every point meets the
rows of the gain (66 dB), the UGB (60 MHz), the three phase margins
(55 degrees), the noise (60 uVrms) and the supply current (500 uA). The
least margins are in the gain at 125 C and 1.3 V: 67.8 dB at ff with high R
and C, a binding corner, and 66.8 dB at the fs crossing. Before the folding
sources were rounded from 33 fingers of 2.955 um to 36 of 2.71 um for their
ABBA pair, the same points read 68.9 and 67.5 dB. The booster loops keep
59.8 to 72.0 degrees. These are schematic figures; the rows are judged on
the extracted integrator.

The bench as rebuilt on the surgery was run on the schematic on 2026-12-21,
before the OTA core's rounding, at every point of Table 3 and at ss with low
R and C, 125 C and 1.5 V, and gave the figures of the table then in place at
the digits printed there. At tt,
27 C, 1.4 V and at the extra point, the bench as it stood before, which
probed the xp and yp loops only, was run beside it, and every figure that
both print agrees to the six digits of the earlier one. The first operating
point met 2 to 8 resistor-body errors at each point. The earlier bench met
errors of the same kind at ss, 125 C, 1.5 V without reporting them, and
none at tt, where its first Newton attempt converged.

Table 4 gives the four booster loops of the same run. The PMOS-side loops
(yp, yn) are the weaker, and the least margin is 59.8 degrees (yp, ff with
low R and C, 125 C, 1.5 V). At ss with low R and C, 125 C and 1.5 V, which
Table 3 does not hold, yp reads 59.3 degrees (Section 7).

.. list-table:: Table 4. Phase margins of the four booster loops (deg)
   :header-rows: 1
   :widths: 30 10 10 12 12 12 12

   * - Corner
     - T (C)
     - vdd
     - xp
     - xn
     - yp
     - yn
   * - tt
     - 27
     - 1.4
     - 69.7
     - 69.6
     - 62.0
     - 62.2
   * - tt
     - -40
     - 1.3
     - 71.7
     - 71.6
     - 63.6
     - 63.6
   * - tt
     - -40
     - 1.5
     - 68.4
     - 68.3
     - 61.8
     - 61.8
   * - tt
     - 125
     - 1.3
     - 70.6
     - 70.5
     - 64.8
     - 65.0
   * - tt
     - 125
     - 1.5
     - 69.5
     - 69.4
     - 60.9
     - 61.1
   * - ss, high RC
     - -40
     - 1.3
     - 78.7
     - 78.5
     - 66.0
     - 65.8
   * - ss, high RC
     - -40
     - 1.5
     - 72.1
     - 72.0
     - 63.2
     - 62.9
   * - ss, high RC
     - 125
     - 1.3
     - 73.7
     - 73.5
     - 68.3
     - 68.0
   * - ss, high RC
     - 125
     - 1.5
     - 72.6
     - 72.5
     - 62.6
     - 62.4
   * - ff, low RC
     - -40
     - 1.3
     - 66.6
     - 66.5
     - 61.6
     - 62.1
   * - ff, low RC
     - -40
     - 1.5
     - 64.1
     - 63.9
     - 60.3
     - 60.8
   * - ff, low RC
     - 125
     - 1.3
     - 66.9
     - 66.6
     - 62.6
     - 63.5
   * - ff, low RC
     - 125
     - 1.5
     - 65.7
     - 65.4
     - 59.8
     - 60.8
   * - ss, low RC
     - 125
     - 1.3
     - 68.9
     - 68.7
     - 61.3
     - 62.5
   * - ff, high RC
     - 125
     - 1.3
     - 72.1
     - 71.9
     - 72.7
     - 72.0
   * - sf
     - -40
     - 1.3
     - 69.9
     - 69.8
     - 63.9
     - 64.0
   * - sf
     - 125
     - 1.3
     - 70.4
     - 70.2
     - 63.8
     - 64.0
   * - fs
     - -40
     - 1.3
     - 82.3
     - 82.2
     - 63.9
     - 63.9
   * - fs
     - 125
     - 1.3
     - 70.8
     - 70.7
     - 68.5
     - 68.6

5 Predictions against the bench
===============================

``build/sizing/predictions.csv`` holds the sizing's predictions at every
corner. They come from the tables and closed-form models: the boosted output
resistance, the network of Rin and Rd as uniform RC lines, the OTA's own gate
capacitance on the summing nodes, the folding-node and cascode-source poles,
and the noise of the input pair, sources and sinks referred to the input
through the integrator's noise gain. At tt, 27 C and 1.4 V the predictions
are 83.9 dB at 1 kHz, 165 MHz and 33.8 uVrms against the bench's 84.4 dB,
183 MHz and 34.4 uVrms. ``tests/test_ota_bench.py`` holds them within 3 dB,
20 % and 20 %. The predicted phase margins come from pole estimates and are
not compared; the bench measures them.

6 Layout
========

Every block of the OTA is drawn from the library's primitives with the sizes
of ``build/sizing/ota.json`` (``src/tulka/blocks/booster.py``, ``cmfb.py``
and ``ota.py``). Each block names its instances in tiers, each tier a row,
and the planner of ``src/tulka/blocks/compose.py`` computes every
coordinate: the instances of a tier stand left to right at the least
distance that keeps every spacing rule between their outer layers, and the
tiers are stacked with a routing channel below, between and above them. An
instance is a primitive or a smaller block. A mirrored instance (MX) turns
its drains towards the tier below, so that the NMOS and PMOS drains of a
booster meet in one channel. Every transistor instance has one dummy finger
at each end. The compensation capacitor needs no matching, so it is one
cap_mim_m3_1 unit without a dummy ring, its met3 bottom plate enclosing the
capm by the 0.14 um of capm.3.

The block's netlist (``spice()``) holds each primitive's and each smaller
block's subcircuit and one line for each instance, and its drawing comes
from the same instances. The integrator's schematic, which the benches
simulate, holds the blocks merged (one line for each transistor, its
fingers as mult and m, dummies left out), written from the same instances.
A device drawn in several rows (the tail, the input pair and the sinks) is
one merged line.

Every pin leaves its instance by the nearer of its top and bottom edges: a
via2 on the pin's met2 bus, a met3 jog across the instance's other buses, and
a met2 riser to its net's met3 track in the channel. Risers that meet in a
channel stand a jog pitch (0.7 um) apart, whatever their nets. The
capacitor's bottom plate leaves through a via2 and its top plate through a
stack from met5, and each ring is tied by a via1 on the side that faces its
net's channel. Nets that reach more than one channel, and every signal port,
have a met2 trunk at the block's left side. A port's trunk runs on to the
block's bottom edge (the top edge for the folding nodes yp and yn of
``ota_core`` and ``ota``, whose tracks lie in the upper channels), where its
labelled met2 pin and LEF pin are, so that a block placed in a bigger one is
reached by a straight riser from each pin. vdd and vss run on straps of
their own, which Section 8 describes. Every other trunk goes to the far half of
the margin, because the two halves of a symmetric block name their nets in
pairs, and partners such as xp and xn would otherwise run side by side. A
block stands at least 1.9 um (the MiM bottom-plate keep-out and a jog pitch)
from its neighbour in a tier. Each shape goes through the router of
``src/tulka/routing.py``, which refuses a route that overlaps a shape of
another net or comes closer to it than the layer's spacing, or closer than
1.2 um to a capacitor's bottom plate (capm.2b), and names both nets. The
shapes of a smaller block are kept with their nets.

``ota_core`` is symmetric about a vertical axis through the input pair, and
each tier is centred on the widest. From the bottom, its tiers hold the bias
diodes and sinks in one P+ ring, the reference resistor (six res_xhigh_po
units of 0.69 x 7.72 um in series, with a dummy at each end) and the two
PMOS diodes; the sinks, cross-coupled in two rows (ABBA above BAAB); the
NMOS cascodes with a ``booster_n`` beside each, the right half mirrored
(MY); the input pair, cross-coupled in two rows, with the tail folded into
four rows of 16 fingers, two beside each row of the pair; the PMOS cascodes
with a ``booster_p`` beside each; and the folding sources as one ABBA pair.
Each booster stands next to the cascode whose source (X or Y) it senses.
``ota`` holds the CMFB below ``ota_core``. The folding sources and the PMOS
cascodes sit in N-well rings of their own, not in one ring: a ring holds
rows of plain transistors only, and the sources are an ABBA pair.

Table 5 lists the blocks. Sizes and areas are those of
``signoff run signoff/frontend.toml --only drc,lvs,pex,lef,rebuilt`` (lvs
figure ``area_um2``), which passes drc, lvs, pex (R+C) and lef on all five.
The committed LEF in ``lef/`` is held equal to the built one by the
``rebuilt`` check.

.. list-table:: Table 5. Drawn blocks
   :header-rows: 1
   :widths: 14 52 16 9 9

   * - Block
     - Instances
     - Size (um)
     - Area (um2)
     - Drawn devices (um2)
   * - ``booster_n``
     - M3 in a P+ ring; above it the sink and the native follower M2 in one
       P+ ring, M2 in its own hvi region, the PMOS load in an N-well ring and
       the 150 fF capacitor, one 8.51 um cap_mim_m3_1 unit without dummies
     - 37.66 x 35.50
     - 1,337
     - 503
   * - ``booster_p``
     - the 1:1 mirror in ROOR order in a P+ ring; both input devices and
       the tail in another beside the 50 fF capacitor, one 4.85 um unit
       without dummies; the PMOS sources and cascodes in one N-well ring
     - 37.83 x 43.81
     - 1,657
     - 654
   * - ``cmfb``
     - each tail and the extra sink in a P+ ring; both sensing pairs in ABBA
       order (4 fingers of 1 um per side) either side of both PMOS diodes in
       one N-well ring
     - 130.58 x 27.32
     - 3,568
     - 1,310
   * - ``ota_core``
     - as above, with two of each booster
     - 151.69 x 201.90
     - 30,626
     - 7,713
   * - ``ota``
     - ``cmfb`` below ``ota_core``
     - 160.09 x 251.30
     - 40,230
     - 9,023

The last column adds up the bounding boxes of the primitives, rings and
dummies included. The sizes are those of the layout with the supply straps
of Section 8, whose Table 7 gives the sizes before them. The ``ota`` takes
40,230 um2, 6.7 times the 6,000 um2 of the plan's area budget for the OTA,
the CMFB and the boosters, and its drawn devices alone come to 9,023 um2,
1.5 times the budget. The rest (77 %) is routing channels and supply bands,
the trunks at the left of each block and the space beside the shorter rows
of a tier. The rows of the sinks, the tail and the input pair are 48 to
80 um wide in a block 152 um wide. A floorplan that fills
that space needs instances that span several tiers, which the planner does
not place.

The booster's input pair and the sources and cascodes of ``booster_p`` are
plain rows, not a common-centroid pair: their offset moves Y by a few
millivolts only, and a pair of two-finger units of at least 1 um would have
made each 1.755 um input device 4 um wide, so that the fault's figure and the
booster loop's phase margin would no longer be the sized design's.

Figures 1 to 4 show the layouts (``make pictures``, from
``src/tulka/views/picture.py``).

.. figure:: figures/booster_n.png

   Figure 1. ``booster_n``: M3 (bottom), and the sink and native follower,
   the PMOS load and the compensation capacitor (top).

.. figure:: figures/booster_p.png

   Figure 2. ``booster_p``: the mirror (bottom), the input devices and tail
   with the compensation capacitor, and the PMOS sources and cascodes (top).

.. figure:: figures/cmfb.png

   Figure 3. ``cmfb``: the tails and the extra sink (bottom), and both
   sensing pairs either side of the PMOS diodes (top).

.. figure:: figures/ota.png

   Figure 4. ``ota``: the CMFB (bottom left) below ``ota_core``, whose tiers
   rise from the bias rows to the folding sources (top).

``make check-layout`` runs the ring check on each block's GDS with the net of
every ring from ``build/gds/NAME.rings.json``, which the block's build
writes. Every ring of the five blocks is closed and tied to its net (28 in
``ota_core``, 34 in ``ota``).

7 Extracted OTA
===============

``make ota-extracted`` runs ``signoff extract signoff/frontend.toml ota``,
which writes the ``ota`` with R and C (``parasitics = "rc"``) as one flat
subcircuit of 745 transistors, 83,927 resistors and 1,185 capacitors, and
then the bench of Section 4 on it in its cold mode, at the five corner
points below. The surgery moves 72 gate fingers on ``cmfb_ctl``, 17 on each
of xp and xn and 1 on each of yp and yn, as on the schematic
(``tests/test_ota_extracted.py``). Every inner node reading is read from
the extracted net of the same name.

Table 6 compares the schematic with the extracted OTA. The schematic
figures come from the bench on the merged schematic of the same sizing
(warm, 2026-12-21), and the extracted ones from the run of 2026-12-21 on the
layout of commit 195eefd, each corner in one ngspice run on one core while
the five ran at once. The booster column gives the worst of the four loops.

.. list-table:: Table 6. Schematic against extracted OTA
   :header-rows: 1
   :widths: 16 11 9 8 9 9 12 9 8 9

   * - Corner
     - Netlist
     - gain 1 kHz (dB)
     - UGB (MHz)
     - PM diff (deg)
     - PM cm (deg)
     - PM boost. (deg)
     - noise (uV)
     - idd (uA)
     - run (s)
   * - tt, 27 C, 1.4 V
     - schematic
     - 84.3
     - 183
     - 85.2
     - 84.9
     - 62.0 (yp)
     - 34.4
     - 229
     - 8
   * - 
     - extracted
     - 84.5
     - 106
     - 77.2
     - 100.2
     - 60.5 (yn)
     - 34.7
     - 225
     - 3147
   * - ss, -40 C, 1.3 V
     - schematic
     - 81.0
     - 226
     - 85.2
     - 104.4
     - 65.8 (yn)
     - 31.2
     - 220
     - 8
   * - 
     - extracted
     - 82.7
     - 130
     - 76.8
     - 108.0
     - 63.2 (yn)
     - 31.4
     - 215
     - 3201
   * - ff, 125 C, 1.3 V
     - schematic
     - 70.9
     - 118
     - 91.3
     - 77.2
     - 62.6 (yp)
     - 42.3
     - 236
     - 6
   * - 
     - extracted
     - 72.0
     - 72
     - 86.3
     - 93.4
     - 61.8 (yn)
     - 43.7
     - 232
     - 2783
   * - ff_highrc, 125 C, 1.3 V
     - schematic
     - 67.8
     - 134
     - 92.6
     - 83.2
     - 71.9 (xn)
     - 43.4
     - 236
     - 7
   * - 
     - extracted
     - 71.2
     - 80
     - 83.3
     - 89.2
     - 65.7 (yn)
     - 43.8
     - 232
     - 2690
   * - ss_lowrc, 125 C, 1.5 V
     - schematic
     - 82.0
     - 122
     - 90.0
     - 85.5
     - 59.3 (yp)
     - 42.1
     - 232
     - 7
   * - 
     - extracted
     - 81.6
     - 74
     - 85.3
     - 104.3
     - 59.5 (yn)
     - 43.3
     - 228
     - 3530

Every figure meets its row at every point. This bench reads the UGB with
the schematic network around the extracted OTA, as (outp - outn) over the
probe's drive at the OTA's gates, so the input pair's capacitance hangs
behind the probe and not on the summing nodes. The integrator extracted
whole (``ota`` below ``network``), read with that capacitance left on the
summing nodes, misses the UGB row at 125 C (tt, ss and ff at 1.3 V, ff at
1.5 V; issue 33) and meets it at tt, 27 C, 1.4 V: the wiring on the summing
nodes and outputs comes on top of that on the folding nodes traced below,
and the input pair was sized for the schematic's load. The row stays open
in ``signoff/pending``.

Against the schematic, the UGB of Table 6 falls the most, by 37 to 46 %
(183 to 106 MHz at tt, 118 to 72 MHz at ff, 125 C, 1.3 V), so its margin at
ff, 125 C, 1.3 V shrinks from 58 to 12 MHz. The differential
phase margin falls by 5 to 9 degrees, the common-mode margin rises by 4 to
19 degrees, and the least booster margin is 59.5 degrees (yn at ss with low
R and C, 125 C, 1.5 V) against 59.3 on the schematic. The gain at 1 kHz
rises at 125 C (by 3.4 dB at ff with high R and C); this was not traced.
The noise rises by 0.2 to 1.4 uVrms and the supply current falls by 4 to
5 uA.

The UGB loss was traced with the bench cut to its first operating point and
the one AC analysis of the UGB, at tt, 27 C and 1.4 V, on copies of the same
extracted netlist. With every extracted capacitor removed the UGB reads
156 MHz, with every resistor divided by 1,000 it reads 111 MHz, and with
only the capacitors on yp and yn removed it reads 146 MHz, against 106 MHz
as extracted. The folding nodes therefore carry most of the loss: each has
about 180 fF of wiring (47 fF of it between yp and yn) on a node whose pole,
the PMOS cascode's gm over its capacitance, lies near the UGB. The rest,
183 against 156 MHz, comes from what the merged schematic leaves out, above
all the diffusion capacitance, because its device lines carry no drain and
source areas.

Two changes to the layout followed. Putting the pins of yp and yn of
``ota_core`` and ``ota`` on the top edge shortened their port trunks from
167 to 77 um and lowered the wiring on yp from 183 to 161 fF. On the cut
bench the UGB rose from 106.0 to 110.0 MHz at tt and from 72.0 to 74.7 MHz
at ff, 125 C, 1.3 V. Spreading the trunks so that no differential pair runs
side by side then lowered the coupling between yp and yn from 37 to 30 fF.
The five points were started again on the layout with both changes
(commit f37e7ae) and stopped unfinished after 68 CPU-minutes per corner, so
Table 6 holds the layout before them. The UGB margin at ff, 125 C, 1.3 V is
therefore not restored to half of the schematic's.
Putting every other track of a channel in its far half as well raised the
wiring on yp to 175 fF and was dropped.

A corner of the extracted OTA took 2,690 to 3,530 s of CPU against 6 to 8 s
for the schematic. Each of its 14 analyses solves its operating point from
the start, about 2 minutes on this netlist, because the first operating
point's node voltages as nodesets did not converge (Section 4).

Table 6 and the runs of this section predate the supply straps of
Section 8. On the strapped layout (commit 2bfdfe4) the bench was run again at
tt and at ff with low R and C, 125 C and 1.3 V, on the command's netlist and
on its reduction (``doc/integrator.rst``, Table 18): the UGB reads 111.6 and
76.4 MHz, the 1 kHz gain 84.0 and 70.5 dB, the differential phase margin
78.5 and 87.4 degrees, and the full netlist took 6,184 and 4,646 s of CPU
against 204 and 201 s for the reduced one.

8 Supply straps
===============

vdd and vss run on straps of their own, never on the signal tracks. Every
channel that a supply's pins reach holds a band of that supply, met3 and
met4 of the same outline joined by via3 beside each exit and under the
spine. A met5 spine runs up from the block's bottom edge across every band
of its net, with via4 where each band meets it, and the supply's pin is the
spine's foot on the bottom edge, on met5 in the GDS and in the LEF. Each
pin of a supply on an instance (a source or drain bus, a capacitor's bottom
plate, a ring) takes as many exits as its current needs, spread along the
pin. A bus whose band is the slot of the channel nearest to it runs each
exit's met3 jog straight into the band, over one via2; any other pin leaves
by a jog and a riser as a signal pin does and lands on its band with a
via2. A smaller block's supply pin reaches the band below it on met5, with
via4 onto the band. The bands lie in the channels and no spine
comes within 1.6 um (m5.2) of another net's met5, the capacitors' plate
buses included, so nothing of the straps is drawn on met3 or met4 over a
MiM array.

The straps are sized from the currents of ``build/sizing/ota.json`` by
``src/tulka/blocks/supply.py``. A device's current flows through the pins of
its drain and source, a device drawn in several rows shares it among them,
and a block's current through a port is the sum over its instances. At one
level of blocks, each part of a supply's path may drop the share of the
supply's limit (1 mV for vdd and vss) that Table 7 gives at its far end,
with each current counted at its own distance along the part. The sheet
and cut resistances are the typical ones of the kit's Magic technology
file (met4 0.047 and met5 0.029 Ohm per square, via2 3.41 Ohm per cut).

Table 7 lists the shares and the sizes that follow from them.

.. list-table:: Table 7. Strap sizes from current, at one level of blocks
   :header-rows: 1
   :widths: 14 12 74

   * - Part
     - Share
     - Size
   * - exit
     - 0.04
     - one exit more for each 40 uV (vdd, vss) that the pin's current drops
       across its cuts and metal (one via2 and the jog straight into the
       band, or three via2 and a riser), as many as fit at the jog pitch
   * - band
     - 0.03
     - height 0.047 M / 30 uV, at least 1.18 um (a via4 and its enclosure),
       where M is the larger side's sum of current times distance from the
       spine, each pin's current spread along it
   * - spine
     - 0.05
     - width 0.029 M / 50 uV, at least 1.6 um, where M is the sum of each
       band's current times its height above the pin

Three levels of blocks (``ota_core`` in ``ota`` in ``integrator``) spend at
most 0.36 mV of the 1 mV this way, and the rest is left to the devices' own
contacts. A spine stands at the current-weighted median of its net's pins,
in the nearest column that keeps m5.2 from other nets' met5 in the tiers it
crosses, so that the vdd spine of ``ota_core`` runs up the middle of the
block to the folding sources and the vss spine beside it. The folding
sources leave by 14 exits straight into their band.

Table 8 gives the size of each block before the straps (commit c773080) and
with them (commit 53a7e10), from ``signoff run`` (lvs figure ``area_um2``).

.. list-table:: Table 8. Block sizes before and after the supply straps
   :header-rows: 1
   :widths: 22 26 26 13 13

   * - Block
     - Before (um)
     - After (um)
     - Before (um2)
     - After (um2)
   * - ``booster_n``
     - 39.06 x 31.68
     - 37.66 x 35.50
     - 1,237
     - 1,337
   * - ``booster_p``
     - 39.23 x 40.87
     - 37.83 x 43.81
     - 1,603
     - 1,657
   * - ``cmfb``
     - 131.98 x 25.37
     - 130.58 x 27.32
     - 3,348
     - 3,568
   * - ``ota_core``
     - 155.89 x 177.18
     - 151.69 x 201.90
     - 27,621
     - 30,626
   * - ``ota``
     - 165.69 x 218.49
     - 160.09 x 251.30
     - 36,201
     - 40,230

The blocks grow by 3 to 11 %. Each is narrower, because vdd and vss no
longer take a trunk at the left side, and taller by the bands, which hold
0.4 um (m3.3cd, m4.5ab) from the tracks beside them.

8.1 Supply drops
----------------

``make supply-drops`` runs ``benches/supply_drop.py`` on each block as
``signoff extract`` writes it (R and C), spliced into the schematic
integrator in place of its schematic (``booster_n``, ``booster_p``,
``cmfb``, ``ota_core``, ``ota``). Each run solves the integrator's
operating points at tt, 27 C and 1.4 V in the zero, +1 and -1 states, writes
every node voltage with ngspice's ``wrnodev``, and reads in each state the
piece of each supply farthest from the voltage of its pin, over every
instance of the block (``src/tulka/checks/drops.py``). The last column is
the part of that drop in its device's own contacts, from the terminal to
the wire it is most strongly joined to. wrnodev writes six significant
digits, so a drop on vdd is read to 10 uV. Each state is then solved once
more alone, from the node voltages of its first run as nodesets of the
integrator's nodes, and its figures come from that second run. ngspice
finds a hard operating point by its transient op, whose result is not yet
a DC solution: on the extracted integrator (``doc/integrator.rst``,
Section 9) the zero state found that way drew 276.0 uA from vdd, and
229.2 uA solved again. A state that needs the transient op in its second
run fails.

Table 9 gives the runs of 2026-12-21 on the extraction of each layout. The
smaller blocks and ``ota_core`` ran warm with ngspice's default solver, and
``ota`` cold under KLU, as ``make supply-drops`` runs them.

.. list-table:: Table 9. Worst supply drop at tt, 27 C, 1.4 V, limit 1 mV
   :header-rows: 1
   :widths: 16 8 14 14 14 34

   * - Block
     - Net
     - Before (mV)
     - After (mV)
     - After, own contacts (mV)
     - Worst piece after
   * - ``booster_n``
     - vdd
     - -0.25
     - -0.22
     - -0.22
     - source of the PMOS load (1 finger, 1 uA)
   * -
     - vss
     - +0.102
     - +0.076
     - +0.076
     - a source of the follower's sink
   * - ``booster_p``
     - vdd
     - -0.55
     - -0.36
     - -0.36
     - a source of the PMOS sources
   * -
     - vss
     - +0.263
     - +0.108
     - +0.108
     - a source of the tail
   * - ``cmfb``
     - vdd
     - -1.42
     - -0.44
     - -0.36
     - a source of the diode that the folding sources mirror
   * -
     - vss
     - +0.982
     - +0.165
     - +0.076
     - a source of the extra sink
   * - ``ota_core``
     - vdd
     - -13.50
     - -0.43
     - -0.32
     - a source of the folding sources
   * -
     - vss
     - +3.172
     - +0.178
     - +0.072
     - a source of a 2.655 / 2 um sink of a booster or of the bias
   * - ``ota``
     - vdd
     - -17.19
     - -0.49
     - -0.36
     - a source of the CMFB's diode
   * -
     - vss
     - +4.900
     - +0.239
     - +0.072
     - a source of a 2.655 / 2 um sink of a booster or of the bias

Every supply of every block now lies within its 1 mV. Before the straps
the whole current of ``ota`` ran up a 0.34 um met2 trunk to the folding
sources, 17.2 mV on vdd, and the ``cmfb`` missed its limit on its own. Now
the devices' own contacts take most of what is left: a PMOS source finger
reads 170 to 200 Ohm from its terminal to the metal above it in the kit's
extraction, so that 1.6 to 2 uA per finger drop 0.32 to 0.36 mV there, and
the straps add up to 0.17 mV (vss of ``ota``).

8.2 Hand calculation
--------------------

``tests/test_supply_drop.py`` holds the extraction and the drop reading of
one strap against its sheet resistance times its length over its width,
times its current. The vdd spine of ``booster_n`` is 1.6 um wide and runs
12.92 um from the centre of its pin to the centre of its first band, which
gives 0.029 x 12.92 / 1.6 = 0.2342 Ohm. ``signoff extract`` gives one
resistor of 0.2347 Ohm from the pin to the next piece. With 3 mA drawn
through the native follower from vdd (its gate pulled up, its output sunk
by an ideal source), that piece reads 0.70 mV below the pin against
0.703 mV by hand, within the 10 uV that wrnodev resolves at 1.4 V (test
run of 2026-12-21 on the layout of commit 53a7e10). The test holds the
resistance within 5 % and the drop within 3 %.

8.3 Operating point on the extracted OTA
----------------------------------------

The same runs give the integrator's operating point with the extracted
``ota`` in the zero state (Table 10).

.. list-table:: Table 10. Integrator at tt, 27 C, 1.4 V with the extracted ota
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Before
     - After
     - Schematic
   * - supply current (uA)
     - 225.08
     - 229.16
     - 229.40
   * - offset (mV, input that nulls the output)
     - 0.041
     - 0.035
     - 0.000
   * - output common mode (V)
     - 0.7514
     - 0.7941
     - 0.7931

The schematic column is the same deck on the schematic integrator, run the
same day. With its supplies on the signal tracks the extracted OTA drew
4.3 uA less than its schematic and its outputs sat 42 mV below the
schematic's; with the straps it draws 0.24 uA less and its outputs sit
1 mV from the schematic's. The offset is that of the layout's wiring alone,
because no mismatch is drawn at the nominal point.

