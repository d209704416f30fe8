# TULKA

TULKA (Typed Unit Layout Kit for Amplifiers) is a Python 3.11 library for the sky130 process. Every analog primitive is a frozen dataclass whose fields are its parameters. Construction checks each field against the kit's rules and raises `ValueError` naming the rule, and each instance writes its own ngspice subcircuit (`spice()`), GDS through gdstk (`gds()`) and LEF (`lef()`). The SPICE text and the geometry come from separate code, so LVS compares two independent views.

The library's proof is the first integrator of a fourth-order 1.5-bit continuous-time delta-sigma modulator after *A 3.3-mW Sigma-Delta Modulator for UMTS in 0.18-um CMOS* (Sections V and VI). Its design review is in `doc/design_review.rst`.

## Set-up

```
make test    # unit tests
make         # every view from source, then signoff run on each configuration
```

`make` creates a Python environment in `build/venv` with the dependencies of `pyproject.toml` (gdstk, numpy, klayout, pytest). The machine must provide ngspice, Magic, Netgen, KLayout, the sky130A kit under `$PDK_ROOT`, and `signoff`.

## Sign-off

`signoff` is the project's sign-off command and a tool the project needs. It judges DRC, LVS, extraction, LEF, the specification rows and the committed views of each configuration in `signoff/`. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every item still failing is listed, with its reason, in `signoff/pending`, which CI prints.

| Configuration | Contents |
|---|---|
| `signoff/primitives.toml` | drawn primitives, alone and tiled, and the Rd matching row |
| `signoff/frontend.toml` | integrator and TIA cells with the benches of every specification row |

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
| `ResistorArray` | unit W and L, series, parallel, resistors, dummies per end | res_xhigh_po fingers at one pitch, groups joined head to head in met1, met2 straps to pins `a<k>` and `b<k>`, dummies at both ends tied to the ring |
| `Tiled` | unit, columns, rows | copies at the least pitch that breaks no spacing rule, sharing only `vss` |

Devices are checked on construction: W per finger of at least 0.42 um (difftap.2), lvt L of at least 0.35 um (a project rule), and nfet_03v3_nvt L from 0.5 to 0.9 um, the range of its model bins. Every NMOS body is the substrate, tied by a P+ ring, and every PMOS body is the nwell of its N-well ring. The emitted subcircuits have one kit device per finger; dummy fingers appear as devices with drain and source shorted.

The cells of `signoff/primitives.toml` are defined in `src/tulka/cells.py`. `resistor_array` is the Rd design point: two resistors of 10 series by 6 parallel units of 2.85 x 20 um, one dummy at each end. `mirror_n` and `mirror_p` are 1:2 mirrors of 2 x 2 / 1 um units, `diff_pair_n` is an ABBA pair of 2 x 2 / 0.5 um units per side, and `native_row` holds an nfet_03v3_nvt row of 2 / 0.5 um fingers beside an nfet_01v8_lvt row. Each is also built tiled 2 x 2 at its least legal pitch.

Note that ngspice applies no temperature coefficient to the kit's res_xhigh_po body, so simulated resistances are the same at -40, 27 and 125 C. The `rd_mismatch` row is a ratio of two such resistors and does not depend on it, but the printed `rp_kohm` and `rn_kohm` do. Every deck that the tests run sets `enable_noisy_r`, without which ngspice treats that body as noiseless.

## Layout

| Path | Contents |
|---|---|
| `src/tulka/tech.py` | sky130 layers, drawn rules and device names |
| `src/tulka/layout.py` | boxes, contact arrays, pins, GDS writer |
| `src/tulka/primitives/` | transistor rows, mirror, pair, row group, guard rings, resistor array, tiling |
| `src/tulka/views/` | LEF writer |
| `src/tulka/cells.py`, `src/tulka/build.py` | signed-off cells and the view builder |
| `benches/` | ngspice testbenches |
| `lef/` | committed LEF, written by `make lef` |
| `signoff/` | configurations, locked limits and the pending list |
| `tests/` | pytest tests; `tests/cases/` holds their own inputs |
| `doc/` | design review |
