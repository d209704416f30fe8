# ==============================================================================
# test_spice.py  emitted subcircuits: device count, sizes and nets
# ==============================================================================

import re
from collections import Counter

from tulka.cells import PRIMITIVE_CELLS, RD_ARRAY
from tulka.primitives import ResistorArray


def devices(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_rd_array_count_and_sizes():
    rows = devices(RD_ARRAY.spice())
    assert len(rows) == 2 * 10 * 6 + 2 * RD_ARRAY.rows
    for row in rows:
        assert row[4] == "sky130_fd_pr__res_xhigh_po"
        assert row[5:] == ["w=2.85", "l=20"]


def test_rd_array_series_and_parallel():
    rows = [row for row in devices(RD_ARRAY.spice()) if row[0].startswith("XR0_")]
    pairs = Counter((row[1], row[2]) for row in rows)
    chain = ["a0"] + [f"r0_{step}" for step in range(1, 10)] + ["b0"]
    assert pairs == {(chain[step], chain[step + 1]): 6 for step in range(10)}
    assert all(row[3] == "vss" for row in rows)


def test_dummies_are_shorted_to_vss():
    array = ResistorArray(unit_l=5.0, series=1, parallel=1, resistors=1, dummies=3)
    dummies = [row for row in devices(array.spice()) if row[0].startswith("XD")]
    assert len(dummies) == 6
    assert all(row[1:4] == ["vss", "vss", "vss"] for row in dummies)


def test_subckt_ports_match_pins():
    for cell in PRIMITIVE_CELLS.values():
        header = re.search(rf"^\.subckt {cell.name} (.*)$", cell.spice(), re.M)
        assert header, cell.name
        pins = {pin.net for pin in cell.drawing().pins}
        assert set(header.group(1).split()) == pins


def test_ring_alone_holds_no_device():
    ring = PRIMITIVE_CELLS["guard_ring_p"]
    assert devices(ring.spice()) == []
    assert ".subckt guard_ring_p vss" in ring.spice()


def test_mirror_devices_and_nets():
    from tulka.cells import MIRROR_P
    rows = devices(MIRROR_P.spice())
    active = [row for row in rows if row[0].startswith("XM")]
    dummies = [row for row in rows if row[0].startswith("XD")]
    assert len(active) == 2 * 3 and len(dummies) == 2
    assert all(row[4:] == ["vdd", "sky130_fd_pr__pfet_01v8_lvt", "w=2", "l=1"] for row in rows)
    assert all(row[2] == "ref" and "s" in (row[1], row[3]) for row in active)
    assert Counter(row[1] if row[1] != "s" else row[3] for row in active) == {"ref": 2, "out": 4}
    assert all(row[1:4] == ["s", "vdd", "s"] for row in dummies)


def test_native_row_devices():
    from tulka.cells import NATIVE_ROWS
    rows = devices(NATIVE_ROWS.spice())
    assert Counter(row[5] for row in rows) == {"sky130_fd_pr__nfet_03v3_nvt": 4, "sky130_fd_pr__nfet_01v8_lvt": 4}
    assert all(row[4] == "vss" for row in rows)
