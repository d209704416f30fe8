# ==============================================================================
# cells.py  design points of the signed-off cells
# ==============================================================================

from .primitives import GuardRing, ResistorArray, Tiled

# Rd of the integrator: 10 series x 6 parallel units of 2.85 x 20 um per side
RD_ARRAY = ResistorArray(unit_w=2.85, unit_l=20.0, series=10, parallel=6, resistors=2, dummies=1,
                         name="resistor_array")

SMALL_ARRAY = ResistorArray(unit_w=2.85, unit_l=5.0, series=2, parallel=2, resistors=2, dummies=1,
                            name="resistor_array_small")

PRIMITIVE_CELLS = {
    "guard_ring_p": GuardRing(inner=(0.0, 0.0, 10.0, 5.0), width=0.34, name="guard_ring_p"),
    "resistor_array": RD_ARRAY,
    "resistor_array_tiled": Tiled(SMALL_ARRAY, name="resistor_array_tiled"),
}

CONFIGURATIONS = {"primitives": PRIMITIVE_CELLS}
