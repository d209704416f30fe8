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
| `GuardRing` | inner box, width, kind (`p`) | closed ring of tap, li and met1 with licon and mcon on every side, psdm ring, met1 pin `vss` |
| `ResistorArray` | unit W and L, series, parallel, resistors, dummies per end | res_xhigh_po fingers at one pitch, groups joined head to head in met1, met2 straps to pins `a<k>` and `b<k>`, dummies at both ends tied to the ring |
| `Tiled` | unit, columns, rows | copies at the least pitch that breaks no spacing rule, sharing only `vss` |

The cells of `signoff/primitives.toml` are defined in `src/tulka/cells.py`. `resistor_array` is the Rd design point: two resistors of 10 series by 6 parallel units of 2.85 x 20 um, one dummy at each end.

Note that ngspice applies no temperature coefficient to the kit's res_xhigh_po body, so simulated resistances are the same at -40, 27 and 125 C. The `rd_mismatch` row is a ratio of two such resistors and does not depend on it, but the printed `rp_kohm` and `rn_kohm` do.

## Layout

| Path | Contents |
|---|---|
| `src/tulka/tech.py` | sky130 layers, drawn rules and device names |
| `src/tulka/layout.py` | boxes, contact arrays, pins, GDS writer |
| `src/tulka/primitives/` | guard ring, resistor array, tiling |
| `src/tulka/views/` | LEF writer |
| `src/tulka/cells.py`, `src/tulka/build.py` | signed-off cells and the view builder |
| `benches/` | ngspice testbenches |
| `lef/` | committed LEF, written by `make lef` |
| `signoff/` | configurations, locked limits and the pending list |
| `tests/` | pytest tests; `tests/cases/` holds their own inputs |
| `doc/` | design review |
