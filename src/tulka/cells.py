# ==============================================================================
# cells.py  design points of the signed-off cells
# ==============================================================================

from . import roundtrip
from .primitives import DiffPair, GuardRing, MimArray, Mirror, MosRow, ResistorArray, RowGroup, Tiled

# Rd of the integrator: 10 series x 6 parallel units of 2.85 x 20 um per side,
# folded into five rows of ABBA groups
RD_ARRAY = ResistorArray(unit_w=2.85, unit_l=20.0, series=10, parallel=6, resistors=2, dummies=1, rows=5,
                         name="resistor_array")

SMALL_ARRAY = ResistorArray(unit_w=2.85, unit_l=5.0, series=2, parallel=2, resistors=2, dummies=1,
                            name="resistor_array_small")

MIRROR_N = Mirror(device="nfet_01v8_lvt", l=1.0, unit_w=2.0, ratio=2, dummies=1, name="mirror_n")
MIRROR_P = Mirror(device="pfet_01v8_lvt", l=1.0, unit_w=2.0, ratio=2, dummies=1, name="mirror_p")
PAIR_N = DiffPair(device="nfet_01v8_lvt", l=0.5, unit_w=2.0, units=2, dummies=1, name="diff_pair_n")

# native follower beside a thin-oxide row, as in the NMOS-side booster
NATIVE_ROWS = RowGroup((MosRow(device="nfet_03v3_nvt", w=2.0, l=0.5, fingers=2, dummies=1, name="native"),
                        MosRow(device="nfet_01v8_lvt", w=2.0, l=1.0, fingers=2, dummies=1, name="lvt")),
                       name="native_row")
# C of the integrator: two 4 pF capacitors of 20 units of 9.85 x 9.85 um, which the
# model grows by 0.15 um each way to 10 x 10 um at 2 fF/um2
C_ARRAY = MimArray(unit=9.85, units=20, capacitors=2, columns=2, name="mim_array")
SMALL_MIM = MimArray(unit=4.0, units=2, capacitors=2, columns=2, name="mim_array_small")

RING_N = GuardRing(inner=(0.0, 0.0, 10.0, 5.0), width=0.34, kind="n", name="guard_ring_n")

PRIMITIVE_CELLS = {
    "guard_ring_p": GuardRing(inner=(0.0, 0.0, 10.0, 5.0), width=0.34, name="guard_ring_p"),
    "resistor_array": RD_ARRAY,
    "resistor_array_tiled": Tiled(SMALL_ARRAY, name="resistor_array_tiled"),
    "mirror_n": MIRROR_N,
    "mirror_n_tiled": Tiled(MIRROR_N, name="mirror_n_tiled"),
    "mirror_p": MIRROR_P,
    "mirror_p_tiled": Tiled(MIRROR_P, name="mirror_p_tiled"),
    "diff_pair_n": PAIR_N,
    "diff_pair_n_tiled": Tiled(PAIR_N, name="diff_pair_n_tiled"),
    "native_row": NATIVE_ROWS,
    "native_row_tiled": Tiled(NATIVE_ROWS, name="native_row_tiled"),
    "guard_ring_n": RING_N,
    "guard_ring_n_tiled": Tiled(RING_N, name="guard_ring_n_tiled"),
    "mim_array": C_ARRAY,
    "mim_array_tiled": Tiled(SMALL_MIM, name="mim_array_tiled"),
}

# round-trip sheets: 20 drawn parameter sets of each primitive with devices
SHEETS = {f"sheet_{kind}": roundtrip.sheet(kind) for kind in roundtrip.DRAWS}

CONFIGURATIONS = {"primitives": PRIMITIVE_CELLS, "sheets": SHEETS}
