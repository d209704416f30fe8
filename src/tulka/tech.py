# ==============================================================================
# tech.py  sky130 layers, drawn rules and device names
# ==============================================================================

from dataclasses import dataclass

KIT = "sky130"
GRID_NM = 5


@dataclass(frozen=True)
class Layer:
    name: str
    gds: int
    datatype: int
    pin_datatype: int | None = None
    label_datatype: int | None = None


@dataclass(frozen=True)
class Rule:
    name: str
    um: float

    @property
    def nm(self) -> int:
        return round(self.um * 1000)


def nm(um: float) -> int:
    return round(um * 1000)


def um(value_nm: int) -> float:
    return value_nm / 1000


def on_grid(value_um: float) -> bool:
    return abs(value_um * 1000 / GRID_NM - round(value_um * 1000 / GRID_NM)) < 1e-6


# ------------------------------------------------------------------------------
# GDS layers
# ------------------------------------------------------------------------------

NWELL   = Layer("nwell",   64, 20)
DIFF    = Layer("diff",    65, 20)
TAP     = Layer("tap",     65, 44)
POLY    = Layer("poly",    66, 20)
POLYRES = Layer("polyres", 66, 13)
LICON   = Layer("licon1",  66, 44)
NPC     = Layer("npc",     95, 20)
NSDM    = Layer("nsdm",    93, 44)
PSDM    = Layer("psdm",    94, 20)
LVTN    = Layer("lvtn",    125, 44)
HVI     = Layer("hvi",     75, 20)
HVNTM   = Layer("hvntm",   125, 20)
NATIVE  = Layer("areaid.lvnative", 81, 60)
URPM    = Layer("urpm",    79, 20)
LI      = Layer("li1",     67, 20, 16, 5)
MCON    = Layer("mcon",    67, 44)
MET1    = Layer("met1",    68, 20, 16, 5)
VIA1    = Layer("via",     68, 44)
MET2    = Layer("met2",    69, 20, 16, 5)
VIA2    = Layer("via2",    69, 44)
MET3    = Layer("met3",    70, 20, 16, 5)
VIA3    = Layer("via3",    70, 44)
MET4    = Layer("met4",    71, 20, 16, 5)
VIA4    = Layer("via4",    71, 44)
MET5    = Layer("met5",    72, 20, 16, 5)
CAPM    = Layer("capm",    89, 44)

METALS = (LI, MET1, MET2, MET3, MET4, MET5)

# ------------------------------------------------------------------------------
# Drawn rules, named as in the kit's decks and rule manual
# ------------------------------------------------------------------------------

DIFFTAP_SPACE                  = Rule("difftap.3",           0.27)
PSDM_SPACE                     = Rule("psdm.1",              0.38)
PSDM_TAP_ENCLOSURE             = Rule("psd.5b",              0.125)
NSDM_SPACE                     = Rule("nsdm.1",              0.38)
NSDM_TAP_ENCLOSURE             = Rule("nsd.5b",              0.125)
IMPLANT_DIFF_ENCLOSURE         = Rule("nsd.5a",              0.125)
NPC_SPACE                      = Rule("npc.2",               0.27)
URPM_SPACE                     = Rule("urpm.2",              0.84)

LICON_SIZE                     = Rule("licon.3",             0.17)
LICON_SPACE                    = Rule("licon.2",             0.17)
LI_SPACE                       = Rule("li.3",                0.17)
LI_LICON_ENCLOSURE             = Rule("li.5",                0.08)
MCON_SIZE                      = Rule("ct.1_a",              0.17)
MCON_SPACE                     = Rule("ct.2",                0.19)
MET1_MCON_ENCLOSURE            = Rule("m1.5",                0.06)
MET1_SPACE                     = Rule("m1.2",                0.14)
VIA1_SIZE                      = Rule("via.1a_a",            0.15)
VIA1_SPACE                     = Rule("via.2",               0.17)
MET1_VIA1_ENCLOSURE            = Rule("via.5a",              0.085)
MET2_VIA1_ENCLOSURE            = Rule("m2.5",                0.085)
MET2_SPACE                     = Rule("m2.2",                0.14)
MET2_MIN_AREA_UM2              = Rule("m2.6",                0.0676)
VIA2_SIZE                      = Rule("via2.1a",             0.20)
VIA2_SPACE                     = Rule("via2.2",              0.20)
MET2_VIA2_ENCLOSURE            = Rule("via2.4a",             0.085)
MET3_VIA2_ENCLOSURE            = Rule("via2.5",              0.085)
MET3_WIDTH                     = Rule("m3.1",                0.30)
MET3_MIN_AREA_UM2              = Rule("m3.6",                0.240)
MET4_WIDTH                     = Rule("m4.1",                0.30)
MET4_MIN_AREA_UM2              = Rule("m4.4a",               0.240)

# precision poly resistor; urpm takes the rpm rules
POLY_SPACE                     = Rule("poly.2",              0.21)
PRES_DIFF_SPACE                = Rule("poly.9",              0.48)
PRES_URPM_ENCLOSURE            = Rule("rpm.3",               0.20)
PRES_NPC_ENCLOSURE             = Rule("rpm.5",               0.095)
PRES_CONTACT_WIDTH             = Rule("licon.1b",            0.19)
PRES_CONTACT_LENGTH            = Rule("licon.1c",            2.00)
PRES_CONTACT_SPACE             = Rule("licon.2c",            0.51)
PRES_HEAD_LENGTH               = Rule("licon.1c + li.5",     2.08)
PRES_MIN_LENGTH                = Rule("res_xhigh_po lmin",   0.50)
LICON_TAP_ENCLOSURE_ONE_SIDE   = Rule("licon.7",             0.12)

# transistors
GATE_MIN_WIDTH                 = Rule("difftap.2",           0.42)
PFET_LVT_MIN_LENGTH            = Rule("poly.1b",             0.35)
POLY_ENDCAP                    = Rule("poly.8",              0.13)
DIFF_GATE_EXTENSION            = Rule("poly.7",              0.25)
LICON_GATE_SPACE               = Rule("licon.11",            0.055)
DIFF_LICON_ENCLOSURE           = Rule("licon.5a",            0.04)
DIFF_LICON_ENCLOSURE_ONE_SIDE  = Rule("licon.5c",            0.06)
POLY_LICON_ENCLOSURE           = Rule("licon.8",             0.05)
POLY_LICON_ENCLOSURE_ONE_SIDE  = Rule("licon.8a",            0.08)
POLY_LICON_PSDM_SPACE          = Rule("licon.9",             0.11)
POLY_LICON_DIFF_SPACE          = Rule("licon.14",            0.19)
NPC_POLY_LICON_ENCLOSURE       = Rule("licon.15",            0.10)
NPC_DIFF_LICON_SPACE           = Rule("licon.13",            0.09)
NPC_WIDTH                      = Rule("npc.1",               0.27)
LI_MIN_AREA_UM2                = Rule("li.6",                0.0561)
MET2_WIDTH                     = Rule("m2.1",                0.14)
VIA1_MET_ENCLOSURE             = Rule("via.4a",              0.055)

# MiM capacitor on met3 and the metals above it
CAPM_MIN_WIDTH                 = Rule("capm.1",              1.00)
CAPM_SPACE                     = Rule("capm.2a",             0.84)
BOTTOM_PLATE_SPACE             = Rule("capm.2b",             1.20)
MET3_CAPM_ENCLOSURE            = Rule("capm.3",              0.14)
CAPM_VIA3_ENCLOSURE            = Rule("capm.4",              0.14)
CAPM_VIA3_SPACE                = Rule("capm.5",              0.14)
CAPM_MET3_SPACE                = Rule("capm.11 (Magic)",     1.34)
MET3_SPACE                     = Rule("m3.2",                0.30)
VIA3_SIZE                      = Rule("via3.1",              0.20)
VIA3_SPACE                     = Rule("via3.2",              0.20)
MET3_VIA3_ENCLOSURE            = Rule("via3.5",              0.09)
MET4_VIA3_ENCLOSURE            = Rule("m4.3",                0.065)
MET4_SPACE                     = Rule("m4.2",                0.30)
VIA4_SIZE                      = Rule("via4.1",              0.80)
VIA4_SPACE                     = Rule("via4.2",              0.80)
MET4_VIA4_ENCLOSURE            = Rule("via4.4",              0.19)
MET5_VIA4_ENCLOSURE            = Rule("m5.3",                0.31)
MET5_WIDTH                     = Rule("m5.1",                1.60)
MET5_SPACE                     = Rule("m5.2",                1.60)
WIDE_MET4_SPACE                = Rule("m4.5ab",              0.40)

# threshold, well and thick-oxide markers
LVTN_GATE_ENCLOSURE            = Rule("lvtn.4b",             0.18)
LVTN_SPACE                     = Rule("lvtn.2",              0.38)
NWELL_LVTN_ENCLOSURE           = Rule("lvtn.10",             0.38)
NWELL_SPACE                    = Rule("nwell.2a",            1.27)
NWELL_TAP_ENCLOSURE            = Rule("difftap.10",          0.18)
NWELL_PDIFF_ENCLOSURE          = Rule("difftap.8",           0.18)
NDIFF_NWELL_SPACE              = Rule("difftap.9",           0.34)
PTAP_NWELL_SPACE               = Rule("difftap.11",          0.13)
HVI_NWELL_SPACE                = Rule("hvi.5",               0.70)
HVI_DIFF_ENCLOSURE             = Rule("hvdifftap.22",        0.18)
HVI_LV_DIFF_SPACE              = Rule("hvdifftap.23",        0.18)
HVI_SPACE                      = Rule("hvi.2a",              0.70)
HVNTM_DIFF_ENCLOSURE           = Rule("hvntm.3",             0.185)
HVNTM_LV_NDIFF_SPACE           = Rule("hvntm.4",             0.185)
HVNTM_PTAP_SPACE               = Rule("hvntm.6a",            0.185)
HVNTM_SPACE                    = Rule("hvntm.2",             0.70)
MV_DIFF_SPACE                  = Rule("hvdifftap.15a",       0.30)
LV_MV_DIFF_SPACE               = Rule("difftap.22 + difftap.23", 0.36)

# ------------------------------------------------------------------------------
# Resistance of the metals and cuts, ohm per square and per cut
# ------------------------------------------------------------------------------
# Typical values of the kit's Magic technology file (sky130A.tech, extract
# section), which the sign-off command's extraction uses.

SHEET_OHMS = {MET1: 0.125, MET2: 0.125, MET3: 0.047, MET4: 0.047, MET5: 0.029}
CUT_OHMS   = {VIA1: 4.5, VIA2: 3.41, VIA3: 3.41, VIA4: 0.38}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

RES_XHIGH_PO = "sky130_fd_pr__res_xhigh_po"
CAP_MIM = "sky130_fd_pr__cap_mim_m3_1"


@dataclass(frozen=True)
class MosDevice:
    name: str
    polarity: str
    thick: bool
    l_min: Rule
    l_max: Rule | None = None

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__{self.name}"

    @property
    def body(self) -> str:
        return "vss" if self.polarity == "n" else "vdd"


# L limits: the project keeps every lvt device at 0.35 um or more, and the
# native device inside the L range of its model bins
MOS_DEVICES = {
    "nfet_01v8_lvt": MosDevice("nfet_01v8_lvt", "n", False, Rule("project lvt minimum", 0.35)),
    "pfet_01v8_lvt": MosDevice("pfet_01v8_lvt", "p", False, Rule("project lvt minimum", 0.35)),
    "nfet_03v3_nvt": MosDevice("nfet_03v3_nvt", "n", True, Rule("nfet_03v3_nvt model bins", 0.5),
                               Rule("nfet_03v3_nvt model bins", 0.9)),
}

# discrete widths (rpm.1b to rpm.1f) and the licon count in each head (rpm.1g to rpm.1k)
RES_XHIGH_PO_CONTACTS = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}
RES_XHIGH_PO_WIDTHS = tuple(RES_XHIGH_PO_CONTACTS)
