# TULKA

TULKA (Typed Unit Layout Kit for Amplifiers) is a Python 3.11 library for the sky130 process. Every analog primitive is a frozen dataclass whose fields are its parameters. Construction checks each field against the kit's rules and raises `ValueError` naming the rule, and each instance writes its own ngspice subcircuit (`spice()`), GDS through gdstk (`gds()`) and LEF (`lef()`). The SPICE text and the geometry come from separate code, so LVS compares two independent views.

The library's proof is the first integrator of a fourth-order 1.5-bit continuous-time delta-sigma modulator after *A 3.3-mW Sigma-Delta Modulator for UMTS in 0.18-um CMOS* (Sections V and VI). Its design review is in `doc/design_review.rst`.

## Set-up

```
make tables          # gm/ID tables of the three devices into build/tables (WORKERS=8 sets the runs at once)
make test            # unit tests, then the layout checks on every built GDS
make check-layout    # guard-ring and end-dummy checks on every built GDS
make gradient        # Rd mismatch under a 1 %/mm gradient, interleaved and side by side
make sizing          # OTA sizes, margins and predictions, then Rin, DAC switches and drivers, into build/sizing
make ota-bench       # the sized OTA at every corner and crossing, outside CI
make ota-extracted   # the same bench on the extracted OTA at five corner points, outside CI
make network-extracted  # the dac bench at tt with the extracted network in the schematic integrator, outside CI
make integrator-layout  # drc, lvs, pex and lef of the drawn integrator, outside CI
make supply-drops    # supply drops at tt of every drawn block after extraction, outside CI
make reduced         # signoff extract and the reduction of ota, network and integrator into build/reduced, outside CI
make reduced-pex     # signoff's pex check of the reduced OTA as its extracted, outside CI
make windows         # operating-point windows and crossings of the extracted benches, from the schematic, outside CI
make short-forms     # each bench's extracted form against its sign-off form on the flattened schematic at tt, outside CI
make pictures        # layout pictures of the drawn blocks into doc/figures
make mc500           # the integrator's dac and op benches for 500 fixed-seed samples, outside CI
make                 # every view from source, then signoff run on each configuration
```

`make` creates a Python environment in `build/venv` with the dependencies of `pyproject.toml` (gdstk, numpy, scipy, klayout, pytest). The machine must provide ngspice, Magic, Netgen, KLayout, the sky130A kit under `$PDK_ROOT`, and `signoff`.

## Sign-off

`signoff` is the project's sign-off command and a tool the project needs. It judges DRC, LVS, extraction, LEF, the specification rows and the committed views of each configuration in `signoff/`. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every item still failing is listed, with its reason, in `signoff/pending`, which CI prints.

| Configuration | Contents |
|---|---|
| `signoff/primitives.toml` | drawn primitives, alone and tiled, and the Rd matching row |
| `signoff/frontend.toml` | integrator and TIA cells with the benches of every specification row, the drawn blocks and the booster fault |

Each includes its limits file, a verbatim copy of the locked one.

## Primitives

Table 1 lists the primitives built so far.

| Primitive | Fields | Layout |
|---|---|---|
| `MosRow` | device, W per finger, L, fingers, dummies per end | one diffusion strip, sources outermost, source/drain straps up to met2 buses, gate contacts below to met2 buses, implant, LVT marker, and for `nfet_03v3_nvt` the hvi, hvntm and native markers around the whole row |
| `Mirror` | device, L, unit W, ratio, reference units, dummies per end | units of two fingers around one drain, reference and output interleaved mirror-symmetric where the counts allow, dummies at both ends gated to the body, pins `ref`, `out`, `s` |
| `DiffPair` | device, L, unit W, units per side (even), dummies per end | units in ABBA order in one row, dummies at both ends, pins `da`, `db`, `ga`, `gb`, `s` |
| `RowGroup` | rows | MosRows of one polarity side by side at the least spacing the kit allows, a native row in its own thick-oxide region |
| `GuardRing` | inner box, width, kind (`p`, `n`) | closed ring of tap, li and met1 with licon and mcon on every side; P+ ring tied to `vss`, or N+ ring in an nwell over the ring and its content, tied to `vdd` |
| `ResistorArray` | unit W and L, series, parallel, resistors, dummies per end, rows | res_xhigh_po fingers at one pitch, folded into rows inside one P+ ring, the groups of every resistor interleaved in each row in a mirror-symmetric order (ABBA for two), series jumpers and terminals on met2 tracks in the channels between rows, pins `a<k>` on the left and `b<k>` on the right, dummies at both ends of every row tied to the ring |
| `MimArray` | unit size, units per capacitor, capacitors (1 or 2), columns per capacitor, dummy ring | cap_mim_m3_1 units in columns on one met3 bottom plate each, columns in mirrored ABBA order, a dummy column at each side and a dummy unit at both ends of every column with its top plate tied to its bottom plate; top plates leave on met5 (pins `top<k>`), bottom plates on met3 (pins `bot<k>`), one capacitor's above the array and the other's below. A single capacitor may be drawn without the dummy ring, its bottom plate then enclosing the capm by capm.3 alone |
| `Tiled` | unit, columns, rows | copies at the least pitch that breaks no spacing rule, sharing only `vss` |
| `Sheet` | primitives | different primitives in one row, each at the least legal distance from the last |

Devices are checked on construction: W per finger of at least 0.42 um (difftap.2), lvt L of at least 0.35 um (a project rule), and nfet_03v3_nvt L from 0.5 to 0.9 um, the range of its model bins. Every NMOS body is the substrate, tied by a P+ ring, and every PMOS body is the nwell of its N-well ring. The emitted subcircuits have one kit device per finger; dummy fingers appear as devices with drain and source shorted.

The cells of `signoff/primitives.toml` are defined in `src/tulka/cells.py`. `mim_array` is the integrator's C: two capacitors of 20 units of 9.85 x 9.85 um, 4.00 pF each at tt, because the model grows each side by 0.15 um at 2 fF/um2 (`tests/test_mim.py` holds an ngspice AC reading of the emitted array to that figure within 1 %). `resistor_array` is the Rd design point: two resistors of 10 series by 6 parallel units of 2.85 x 20 um, in five rows of ABBA groups with one dummy at each end of every row, 82.2 x 129.4 um. Its datasheet is `doc/resistor_array.rst`. `mirror_n` and `mirror_p` are 1:2 mirrors of 2 x 2 / 1 um units, `diff_pair_n` is an ABBA pair of 2 x 2 / 0.5 um units per side, and `native_row` holds an nfet_03v3_nvt row of 2 / 0.5 um fingers beside an nfet_01v8_lvt row. Each is also built tiled 2 x 2 at its least legal pitch.

## Round trip

Each primitive with devices (`MosRow`, `Mirror`, `DiffPair`, `ResistorArray`, `MimArray`) is signed off on a sheet of 20 parameter sets drawn from `numpy.random.default_rng(2026)` by `src/tulka/roundtrip.py`. Every lower end of a draw is the kit's or the project's limit. The upper ends keep a sheet small enough for CI and are given in Table 2.

Table 2 lists the upper ends of the draws.

| Field | Upper end |
|---|---|
| MosRow W per finger | 4 um |
| Mirror and DiffPair unit W | 3 um |
| lvt L | 2 um (nfet_03v3_nvt: its 0.9 um bin limit) |
| MosRow fingers, dummies | 6, 2 |
| Mirror ratio, reference units, dummies | 4, 2, 2 |
| DiffPair units per side, dummies | 4, 2 |
| ResistorArray unit L, series, parallel, resistors, dummies | 10 um, 4, 3, 3, 2 |
| MimArray unit size, columns, rows | 8 um, 4, 3 |

The sheets draw every MimArray with its dummy ring. An array without the ring is signed off only as the compensation capacitor of `booster_n` and `booster_p`, one unit each.

The sheets are built into `build/sheets` by `make views` and their views are not committed. `GuardRing` has no sheet: a ring alone holds no device, which `signoff`'s lvs refuses, and every other sheet draws its rings.

## Layout checks

`make check-layout` runs `python -m tulka.checks` on every built GDS. Every guard ring must be closed (its tap, li and met1 each one polygon with one hole) and tied. A ring is tied when its met1 reaches a label of its net through li1, met1 to met5 and their vias, and no label of another net. A label may carry a tile suffix (`vdd_01`). A via3 inside capm joins the MiM top plate to met4 and not to met3, so the two plates of a capacitor stay apart. Every diffusion and res_xhigh_po finger must lie inside a ring, and every row of a resistor array must start and end with a dummy finger tied to the ring. The check prints a line for each ring, naming the net that it expects, and for each array. It names the largest gap of an open ring, and exits non-zero on any miss and on a missing or unreadable file.

A block's build writes `NAME.rings.json` beside `NAME.gds`, where the check looks for it. Without that file every P+ ring is expected on `vss` and every N-well ring on `vdd`. With it, each ring found must match exactly one listed ring of its kind whose outer box agrees within 1 nm on every edge, and it takes that ring's net. A ring found but not listed, a listed ring not found, and a rings file that can't be read or that departs from Table 3 (another cell, a missing or unknown field, an unknown kind, a P+ ring on another net) each fail the GDS. Table 3 lists the fields of a rings file.

| Field | Contents |
|---|---|
| `generator` | command that wrote the file |
| `cell` | top cell of the GDS |
| `rings` | one object per ring with `kind` (`p` or `n`, as in `GuardRing`), `net` (`vss` for every `p` ring) and `outer` (the outer tap box x0, y0, x1, y1 in um, in the GDS's own coordinates) |

Two planted faults of `signoff/primitives.toml` are patches in `tests/faults/`: `ring_broken` cuts a 1 um gap into every P+ ring and must fail `make check-layout`, and `poly_spacing` brings a pair's gate within 0.20 um of the next and must fail drc.

## Device tables

The gm/ID tables of nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt over L, corner, temperature, Vsb, Vds and Vgs are built by `make tables` from `sizing/sweep.sp`, one ngspice thread per run and each run in its own folder, and are read through `tulka.sizing.tables`. Their datasheet is `doc/device_tables.rst`. The nine tables take 24 MB, too large to commit, so `make test` builds them first (11 s on 8 cores on 2026-12-21). `make plots` redraws the committed figures of the datasheet; it installs matplotlib, the one package only the figures need.

## OTA

`make sizing` sizes the OTA, its four boosters and the CMFB from the gm/ID tables and the design choices of `sizing/design.toml`, and writes `build/sizing/ota.json` (every W, L and finger count), `margins.csv` (Vds - Vdsat of every device at every corner, at its own Vsb; a negative margin fails the target) and `predictions.csv`. The blocks `booster_n`, `booster_p`, `ota_core`, `cmfb` and `ota` (`src/tulka/blocks/`) write their schematics from the sizing into `build/spice`. The matched devices are rounded to their layout pattern (`[matched]` of `sizing/design.toml`): the CMFB pairs and the folding sources to a multiple of 4 fingers per side, the input pair and the sinks, cross-coupled in two rows, to a multiple of 8, the tail, folded into four rows, to a multiple of 4, and the PMOS-side booster's mirror to a multiple of 2, each keeping its sized width. `make ota-bench` characterises the sized OTA in the integrator's network at every corner and crossing (`benches/ota_schematic.py`, outside CI), and `make ota-extracted` runs the same bench on the `ota` that `signoff extract` writes, at five corner points, solving every operating point from the start (about 2 minutes each on the extracted netlist). The datasheet is `doc/ota.rst`.

Note that ngspice applies no temperature coefficient to the kit's res_xhigh_po body, so simulated resistances are the same at -40, 27 and 125 C. The `rd_mismatch` row is a ratio of two such resistors and does not depend on it, but the printed `rp_kohm` and `rn_kohm` do. Every deck that the tests run sets `enable_noisy_r`, without which ngspice treats that body as noiseless.

## Blocks

A block is a `Composed` dataclass (`src/tulka/blocks/compose.py`) that names its instances in tiers: each instance is a primitive or a smaller block with its nets and an orientation (R0, MX, MY or R180). The planner computes every coordinate. Each tier is a row of instances at the least legal distance between their outer layers (centred on the widest tier in a symmetric block), and the tiers are stacked with a routing channel below, between and above them. Every pin leaves its instance by a met3 jog and a met2 riser to its net's met3 track in the nearer channel, nets of several channels are joined by met2 trunks at the left side, and every port's trunk runs on to the bottom (or top) edge, where its labelled met2 pin is. The supplies (vdd, vss, and vrefp and vrefn where they are ports) never run on those tracks: each channel that a supply reaches holds a met3 and met4 band of it, a met5 spine joins its bands and ends at the bottom edge in the supply's met5 pin, each supply pin of an instance leaves by as many exits as its sized current needs, and a smaller block's supply pin reaches the band below it on met5 (`src/tulka/blocks/supply.py` sizes the bands, spines and exits, each for its share of the net's drop limit). The integrator's vrefp and vrefn pins are met4 pins on its left edge at the end of their bands, at the height of the network's switches. A block placed in a bigger one is reached by a straight riser from each of those pins, and its shapes, with their nets, are kept clear by the bigger block's router. Each route goes through the router of `src/tulka/routing.py`, which refuses a shape that overlaps another net or comes under the layer's spacing to it, or within 1.2 um of a MiM bottom plate, and names both nets. `spice()` writes each primitive's subcircuit and one line for each instance; `merged()` writes one line for each transistor, its fingers as `mult` and `m` (a device drawn in two rows is one line), and one line for each block below, and `merged_all()` adds the blocks below, for the integrator's schematic benches.

`booster_n`, `booster_p`, `cmfb`, `ota_core` and `ota` are drawn from the sizing (`src/tulka/blocks/booster.py`, `cmfb.py`, `ota.py`) and are cells of `signoff/frontend.toml` with `parasitics = "rc"`, signed off in drc, lvs, pex and lef. Their LEF is committed in `lef/`. Each block's build also writes `build/gds/NAME.rings.json` for the ring check, and `make pictures` draws the pictures of `doc/ota.rst` (Section 6) with `src/tulka/views/picture.py`. `network` (`src/tulka/blocks/network.py`) is drawn the same way and signed off the same way: the Rd and C arrays above, and below them S1 and S3 in one N-well ring tied to vrefp, S2, S4, S5, the three drivers and the Rin array. Its planted faults `cap_open` (the via onto the C array's plate on vxp left out) and `rd_finger_removed_lvs` (one p-side Rd unit left out of the layout) must fail lvs. `make network-extracted` runs the `dac` bench at tt on the integrator with the network that `signoff extract` writes, against the schematic (`doc/integrator.rst`, Section 7). `integrator` is drawn too, `ota` below `network`, and `make integrator-layout` signs off its drc, lvs, pex and lef on a copy of `signoff/frontend.toml` in which it has its layout; the configuration itself does not give it one yet, because every row would then run on the extracted integrator, whose benches take far longer than the CI budget (`doc/integrator.rst`, Section 8). The planted fault `booster_min_width` of `signoff/frontend.toml` makes every transistor of both boosters one finger of 0.42 um in both views, and the `dc_gain` row fails with it on the schematic.

## Integrator

`make sizing` also sizes the integrator's network by ngspice at the 45 corner points of the binding rows (`python -m tulka.sizing.network`): Rin for 25 kOhm at tt, S1 to S4 for an on-resistance of at most 1 % of Rd, S5 for a charge left in the Rd lines of at most 0.05 % of a level's, and the inverter chains that drive them. `Network` and `Integrator` write their schematics into `build/spice`. The benches of every binding row of `signoff/frontend.toml` (`op`, `supply`, `dcgain`, `loop`, `noise`, `dac`) and the stretch bench `dac_tran` hold the whole integrator and run through `benches/run_deck.py` and `benches/loop_probe.py`, which the sign-off command calls as command benches. `op`, `dac`, `noise` and `loop` start warm: a first ngspice run solves the bench's first operating point from the start, and every analysis of the second run starts from its OTA node voltages, so that a later operating point takes a few Newton iterations instead of several hundred of gmin stepping. On the schematic every binding row is met at all 45 corner points and over 40 mismatch samples; the rows stay open in `signoff/pending` until the integrator is laid out. The datasheet is `doc/integrator.rst`.

An extracted integrator runs on the project's reduction of the command's R+C netlist (`src/tulka/netlist/reduce.py`, `make reduced`): wire nodes and bulk-only pieces removed by the star-mesh transformation, resistors dropped where two others bridge them within 1/30 of their resistance, and the fingers of each device merged with `mult` and `m`, joined only where their pieces lie within 0.05 mV of each other. The reduction prints each net's worst terminal, as the move of its voltage with the schematic's DC terminal currents at tt (`benches/terminal_currents.py`), and refuses a netlist over 0.1 mV. The runners see a flat integrator and run it cold under KLU (the default solver for noise) with the harness's nodesets alone, read its operating point against the windows of `benches/windows.json` and void a run outside them, and sweep only the decades that the figures read (`doc/integrator.rst`, Section 10). `signoff/frontend.toml` does not judge the extracted integrator yet.

## Layout

| Path | Contents |
|---|---|
| `src/tulka/tech.py` | sky130 layers, drawn rules and device names |
| `src/tulka/layout.py` | boxes, contact arrays, pins, GDS writer |
| `src/tulka/primitives/` | transistor rows, mirror, pair, row group, guard rings, resistor array, tiling |
| `src/tulka/views/` | LEF writer, layout pictures |
| `src/tulka/checks/` | guard-ring and end-dummy checks (KLayout Python), supply drops of an extracted operating point |
| `src/tulka/netlist/` | SPICE parser and the loop probe's netlist surgery (standard library only), reduction of an extracted netlist |
| `src/tulka/roundtrip.py` | parameter draws of the round-trip sheets |
| `src/tulka/sizing/` | table sweep driver, table reader, figures, OTA and network sizing |
| `src/tulka/routing.py` | checked trunks and via stacks between named nets |
| `src/tulka/blocks/` | composition and placement of blocks, the drawn boosters and CMFB, OTA core, OTA, network and integrator |
| `src/tulka/decks.py` | runs the integrator's benches outside sign-off, for the tests |
| `sizing/` | the ngspice sweep deck, the network's sizing decks and the design choices |
| `src/tulka/cells.py`, `src/tulka/build.py` | signed-off cells and the view builder |
| `benches/` | ngspice testbenches; `harness.sp` is shared by the integrator's decks, `run_deck.py` runs them, `loop_probe.py` breaks the loops, `supply_drop.py` reads the supply drops of an extracted block, `terminal_currents.py` gives the reduction the schematic's DC terminal currents, `extracted_bench.py` runs decks on a given extracted netlist, `windows.py` and `short_forms.py` write the windows and the short forms' comparison |
| `lef/` | committed LEF of the primitives and drawn blocks, written by `make lef` |
| `signoff/` | configurations, locked limits and the pending list |
| `tests/` | pytest tests; `tests/cases/` holds their own inputs and `tests/faults/` the planted faults |
| `doc/` | design review, device tables, OTA, Rd array, integrator |
