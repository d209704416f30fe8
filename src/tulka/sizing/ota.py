# ==============================================================================
# ota.py  device sizes, operating points and predictions of the OTA
# ==============================================================================

import cmath
import math
from dataclasses import dataclass, replace

from .. import tech
from .design import Design, DesignError, Group, Role
from .tables import Tables

BOLTZMANN = 1.380649e-23
FINGER_MAX = 3.0              # um, top of the model bin of the tables' 2 um fingers
FINGER_MIN = 1.0              # um, bottom of that bin
NOMINAL = ("tt", 27)
PROCESSES = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)
RES_SPREAD = {"tt": 1.0, "ss": 1.15, "ff": 0.85}   # res_xhigh_po sheet at nom, high and low
VTH_MISMATCH = {"nfet_01v8_lvt": 5.456e-3, "pfet_01v8_lvt": 10.89e-3}   # V um, the models' sw_mm_vth0
NOISE_BAND = (1e3, 500e3)
MIM_DENSITY = 2e-15           # F/um2 of cap_mim_m3_1
MIM_GROWTH = 0.15             # um the model adds to each side
RES_SHEET = 2000.0            # ohm/sq of res_xhigh_po at tt
RES_WIDTH = 0.69              # um, the reference resistor's unit width
# The reference resistor folds into one short row of units in series. With
# four units the noise bench's first operating point at tt met an
# out-of-range sqrt in a res_xhigh_po body during gmin stepping and fell back
# to its first aid; two, three, five and six units did not.
RES_UNITS = 6

# current sources and their diodes share one density per role, taken at one
# Vds, so that every mirror ratio is the ratio of widths
MIRRORED = ("sink", "source")
MIRROR_VDS = 0.5


@dataclass(frozen=True)
class Device:
    """One transistor: its role, current, finger width and count, and terminals."""

    name: str
    role: Role
    current: float
    w: float
    fingers: int
    drain: str
    gate: str
    source: str
    body: str

    @property
    def width(self) -> float:
        return self.w * self.fingers

    @property
    def density(self) -> float:
        return self.current / self.width


@dataclass(frozen=True)
class Capacitor:
    name: str
    value: float
    top: str
    bottom: str

    @property
    def side(self) -> float:
        return round((math.sqrt(self.value / MIM_DENSITY) - MIM_GROWTH) / 0.005) * 0.005


@dataclass(frozen=True)
class Resistor:
    name: str
    value: float
    plus: str
    minus: str
    units: int = RES_UNITS

    @property
    def length(self) -> float:
        """Length of one unit; the heads add a few hundred ohms each, about 1 % here."""
        return round(self.value / self.units / RES_SHEET * (RES_WIDTH - 0.056) / 0.005) * 0.005 + 0.06


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    vdd: float

    def __str__(self) -> str:
        return f"{self.process}, {self.temp:g} C, {self.vdd:g} V"


# ------------------------------------------------------------------------------
# Table access with the project's own limits on Vds
# ------------------------------------------------------------------------------

class Reader:
    """Table lookups for one process and temperature.

    Vds outside the swept 0.2 to 0.9 V is read at the nearest end; the
    saturation margin itself always uses the true Vds.
    """

    def __init__(self, tables: Tables, process: str, temp: float):
        self.tables, self.process, self.temp = tables, process, temp

    def at(self, role: Role, column: str, vsb: float, vds: float, **target) -> float:
        vds = min(max(abs(vds), 0.2), 0.9)
        return self.tables.at(role.device, self.process, role.l, self.temp, max(vsb, 0.0), vds, column, **target)


# ------------------------------------------------------------------------------
# Finger counts of matched groups
# ------------------------------------------------------------------------------

def rounded_count(fingers: int, pattern: int) -> int:
    return -(-fingers // pattern) * pattern


def refingered(device: Device, fingers: int) -> Device:
    """The device's sized total width spread over `fingers`, on the grid and never under FINGER_MIN."""
    finger = round(device.width * 1000 / fingers / tech.GRID_NM) * tech.GRID_NM
    finger = max(finger, round(FINGER_MIN * 1000))
    return replace(device, w=finger / 1000, fingers=fingers)


def matched(devices: list[Device], pattern: int) -> list[Device]:
    """Every device at the group's largest count, rounded up to a multiple of the pattern."""
    if pattern < 1 or not devices:
        raise DesignError(f"a group of {len(devices)} devices with pattern {pattern} cannot be matched")
    fingers = rounded_count(max(device.fingers for device in devices), pattern)
    return [refingered(device, fingers) for device in devices]


@dataclass(frozen=True)
class Rounding:
    group: Group
    sized: tuple[Device, ...]
    rounded: tuple[Device, ...]


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

class Sizing:
    """Every device of booster_n, booster_p, ota_core and cmfb, sized at tt and 27 C."""

    def __init__(self, design: Design, tables: Tables):
        self.design, self.tables = design, tables
        self.nominal = Reader(tables, *NOMINAL)
        op, currents = design.operating, design.currents
        self.vdd = op["vdd"]
        self.y = self.vdd - op["source_drop"]
        self.cascode_current = currents["source"] - currents["input"]
        if self.cascode_current <= 0:
            raise DesignError("currents.source must exceed currents.input, or the cascodes carry nothing")
        self.devices = self._devices()
        self.roundings = [self._round(group) for group in design.matched.values()]
        self.capacitors = [Capacitor("comp", design.compensation["booster_n"], "d3", "vss"),
                           Capacitor("compp", design.compensation["booster_p"], "out", "vss")]
        self.resistor = Resistor("ref", op["source_drop"] / currents["reference"], "vdd", "vrefp")

    def role(self, name: str) -> Role:
        return self.design.roles[name]

    def density(self, role: Role, vsb: float, vds: float) -> float:
        if role.id_w is not None:
            return role.id_w
        if role.name in MIRRORED:
            vsb, vds = 0.0, MIRROR_VDS
        return self.nominal.at(role, "id_w", vsb, vds, gm_id=role.gm_id)

    def device(self, name: str, role: str, current: float, terminals: str, vsb: float = 0.0,
               vds: float = 0.5) -> Device:
        kind = self.role(role)
        width = current / self.density(kind, vsb, vds)
        fingers = max(1, math.ceil(width / FINGER_MAX))
        finger = round(width / fingers / 0.005) * 0.005
        if finger < FINGER_MIN - 1e-9:
            raise DesignError(f"{name} ({role}) needs {width:.3f} um in all, under the {FINGER_MIN:g} um finger "
                              f"of the tables' model bin; lower its current density")
        drain, gate, source, body = terminals.split()
        return Device(name, kind, current, finger, fingers, drain, gate, source, body)

    def _devices(self) -> dict[str, dict[str, Device]]:
        currents, op = self.design.currents, self.design.operating
        y, vocm, vcmi, vdd = self.y, op["vocm"], op["vcmi"], self.vdd
        tail = vcmi - 0.5
        cells = {}

        cells["booster_n"] = {
            "m3": self.device("m3", "booster_n", currents["booster_n"], "d3 in vss vss", vds=0.9),
            "load": self.device("load", "source", currents["booster_n"], "d3 vbp vdd vdd", vds=0.3),
            "m2": self.device("m2", "follower", currents["follower"], "vdd d3 out vss", vsb=1.0, vds=0.3),
            "sink": self.device("sink", "sink", currents["follower"], "out vbn vss vss", vds=0.9),
        }

        branch = currents["booster_p"]
        cells["booster_p"] = {
            "in_ref": self.device("in_ref", "booster_input", branch, "f1 ref t vss", vsb=0.6, vds=0.5),
            "in_sense": self.device("in_sense", "booster_input", branch, "f2 in t vss", vsb=0.6, vds=0.5),
            "tail": self.device("tail", "sink", 2 * branch, "t vbn vss vss", vds=0.6),
            "src_ref": self.device("src_ref", "source", 2 * branch, "f1 vbp vdd vdd", vds=0.25),
            "src_sense": self.device("src_sense", "source", 2 * branch, "f2 vbp vdd vdd", vds=0.25),
            "casc_ref": self.device("casc_ref", "booster_cascode", branch, "o1 vbc f1 vdd", vsb=0.25, vds=0.5),
            "casc_out": self.device("casc_out", "booster_cascode", branch, "out vbc f2 vdd", vsb=0.25, vds=0.5),
            "mirror_in": self.device("mirror_in", "sink", branch, "o1 o1 vss vss", vds=0.5),
            "mirror_out": self.device("mirror_out", "sink", branch, "out o1 vss vss", vds=0.5),
        }

        cascode = self.cascode_current
        cells["ota_core"] = {
            "inp": self.device("inp", "input", currents["input"], "yn inp tail vss", vsb=tail, vds=y - tail),
            "inn": self.device("inn", "input", currents["input"], "yp inn tail vss", vsb=tail, vds=y - tail),
            "tail": self.device("tail", "sink", 2 * currents["input"], "tail ibias vss vss", vds=tail),
            "srcn": self.device("srcn", "source", currents["source"], "yn cmfb_ctl vdd vdd", vds=vdd - y),
            "srcp": self.device("srcp", "source", currents["source"], "yp cmfb_ctl vdd vdd", vds=vdd - y),
            "cascpn": self.device("cascpn", "cascode_p", cascode, "outn gpn yn vdd", vsb=vdd - y, vds=y - vocm),
            "cascpp": self.device("cascpp", "cascode_p", cascode, "outp gpp yp vdd", vsb=vdd - y, vds=y - vocm),
            "cascnn": self.device("cascnn", "cascode_n", cascode, "outn gnn xn vss", vsb=0.35, vds=vocm - 0.35),
            "cascnp": self.device("cascnp", "cascode_n", cascode, "outp gnp xp vss", vsb=0.35, vds=vocm - 0.35),
            "sinkn": self.device("sinkn", "sink", cascode, "xn ibias vss vss", vds=0.35),
            "sinkp": self.device("sinkp", "sink", cascode, "xp ibias vss vss", vds=0.35),
            "bias": self.device("bias", "sink", op["ibias"], "ibias ibias vss vss", vds=0.55),
            "pbias_sink": self.device("pbias_sink", "sink", currents["pbias"], "vbp ibias vss vss", vds=0.8),
            "pbias": self.device("pbias", "source", currents["pbias"], "vbp vbp vdd vdd", vds=0.55),
            "ref_sink": self.device("ref_sink", "sink", currents["reference"], "vrefp ibias vss vss", vds=y),
            "cascode_bias_sink": self.device("cascode_bias_sink", "sink", currents["cascode_bias"],
                                             "vbc ibias vss vss", vds=0.6),
            "cascode_bias": self.device("cascode_bias", "cascode_bias", currents["cascode_bias"],
                                        "vbc vbc vdd vdd", vds=0.7),
        }

        cmfb = currents["cmfb"]
        cells["cmfb"] = {
            "senp": self.device("senp", "cmfb_input", cmfb / 2, "d1 outp t1 vss", vsb=0.3, vds=0.5),
            "refp": self.device("refp", "cmfb_input", cmfb / 2, "cmfb_ctl vocm t1 vss", vsb=0.3, vds=0.5),
            "senn": self.device("senn", "cmfb_input", cmfb / 2, "d1 outn t2 vss", vsb=0.3, vds=0.5),
            "refn": self.device("refn", "cmfb_input", cmfb / 2, "cmfb_ctl vocm t2 vss", vsb=0.3, vds=0.5),
            "tailp": self.device("tailp", "sink", cmfb, "t1 ibias vss vss", vds=0.3),
            "tailn": self.device("tailn", "sink", cmfb, "t2 ibias vss vss", vds=0.3),
            "load": self.device("load", "source", cmfb, "d1 d1 vdd vdd", vds=0.5),
            "diode": self.device("diode", "source", currents["cmfb_diode"], "cmfb_ctl cmfb_ctl vdd vdd", vds=0.5),
            "extra": self.device("extra", "sink", currents["cmfb_diode"] - cmfb, "cmfb_ctl ibias vss vss",
                                 vds=0.5),
        }
        return cells

    def _round(self, group: Group) -> Rounding:
        places = [tuple(name.split(".")) for name in group.devices]
        for cell, device in places:
            if cell not in self.devices:
                raise DesignError(f"matched.{group.name} names {cell}.{device}, but there is no cell {cell}")
            if device not in self.devices[cell]:
                raise DesignError(f"matched.{group.name} names {cell}.{device}, but {cell} has no device {device}")

        sized = [self.devices[cell][device] for cell, device in places]
        rounded = matched(sized, group.pattern)
        for (cell, device), new in zip(places, rounded):
            self.devices[cell][device] = new
        return Rounding(group, tuple(sized), tuple(rounded))

    def all_devices(self):
        for cell, devices in self.devices.items():
            for device in devices.values():
                yield cell, device

    def to_json(self) -> dict:
        cells = {}
        for cell, devices in self.devices.items():
            cells[cell] = {"devices": [
                {"name": device.name, "device": device.role.device, "role": device.role.name, "l": device.role.l,
                 "w": device.w, "fingers": device.fingers, "current": device.current, "drain": device.drain,
                 "gate": device.gate, "source": device.source, "body": device.body}
                for device in devices.values()]}
        booster_n, booster_p = self.capacitors
        cells["booster_n"]["capacitors"] = [{"name": booster_n.name, "top": booster_n.top,
                                             "bottom": booster_n.bottom, "side": booster_n.side}]
        cells["booster_p"]["capacitors"] = [{"name": booster_p.name, "top": booster_p.top,
                                             "bottom": booster_p.bottom, "side": booster_p.side}]
        cells["ota_core"]["resistors"] = [{"name": self.resistor.name, "plus": self.resistor.plus,
                                           "minus": self.resistor.minus, "w": RES_WIDTH,
                                           "l": self.resistor.length, "units": self.resistor.units}]
        return {"generator": "python -m tulka.sizing from sizing/design.toml and the gm/ID tables",
                "cells": cells}


# ------------------------------------------------------------------------------
# Operating point at a corner, from the tables
# ------------------------------------------------------------------------------

@dataclass
class Margin:
    device: str
    corner: Corner
    vsb: float
    vds: float
    vdsat: float

    @property
    def margin(self) -> float:
        return self.vds - self.vdsat


def settle(function, start: float, passes: int = 30) -> float:
    """Fixed point of a node voltage that depends on itself through a body or drain."""
    value = start
    for _ in range(passes):
        value = function(value)
    return value


class Operating:
    """Node voltages of the OTA at one corner, each device at its own Vsb.

    The folding nodes sit at the reference drop below vdd (the PMOS-side
    boosters hold them there), X at M3's Vgs (the NMOS-side boosters), the
    outputs at vocm (the CMFB) and the inputs at vcmi.
    """

    def __init__(self, sizing: Sizing, corner: Corner):
        self.sizing, self.corner = sizing, corner
        self.read = Reader(sizing.tables, corner.process, corner.temp)
        op = sizing.design.operating
        devices = sizing.devices
        core, bn, bp, cmfb = devices["ota_core"], devices["booster_n"], devices["booster_p"], devices["cmfb"]
        vdd, vocm, vcmi = corner.vdd, op["vocm"], op["vcmi"]
        self.vdd = vdd

        drop = op["source_drop"] * RES_SPREAD[corner.process]
        y = vdd - drop
        x = settle(lambda d3: self.vgs(bn["m3"], 0.0, d3), 0.4)
        x = self.vgs(bn["m3"], 0.0, settle(lambda d3: self.gate_of_m1(x, vocm) + self.vgs(
            bn["m2"], self.gate_of_m1(x, vocm), vdd - self.gate_of_m1(x, vocm)), 1.0))
        g1 = self.gate_of_m1(x, vocm)
        d3 = g1 + self.vgs(bn["m2"], g1, vdd - g1)
        tail = settle(lambda t: vcmi - self.vgs(core["inp"], t, y - t), 0.15)
        gp = y - self.vgs(core["cascpn"], vdd - y, y - vocm)
        control = vdd - self.vgs(cmfb["diode"], 0.0, None)
        vbp = vdd - self.vgs(core["pbias"], 0.0, None)
        vbc = vdd - self.vgs(core["cascode_bias"], 0.0, None)
        bias = self.vgs(core["bias"], 0.0, None)
        booster_tail = settle(lambda t: y - self.vgs(bp["in_sense"], t, vdd - 0.25 - t), 0.5)
        fold = settle(lambda f: vbc + self.vgs(bp["casc_out"], vdd - f, f - gp), vdd - 0.25)
        mirror = self.vgs(bp["mirror_in"], 0.0, None)
        cmfb_tail = settle(lambda t: vocm - self.vgs(cmfb["senp"], t, control - t), 0.2)
        self.nodes = {"y": y, "x": x, "gate_m1": g1, "drain_m3": d3, "gate_m5": gp, "tail": tail,
                      "cmfb_ctl": control, "vbp": vbp, "vbc": vbc, "ibias": bias, "booster_tail": booster_tail,
                      "booster_fold": fold, "booster_mirror": mirror, "cmfb_tail": cmfb_tail, "out": vocm}

        # every device: name, Vsb, Vds
        self.biases = [
            ("ota_core.inp", core["inp"], tail, y - tail),
            ("ota_core.tail", core["tail"], 0.0, tail),
            ("ota_core.srcn", core["srcn"], 0.0, vdd - y),
            ("ota_core.cascpn", core["cascpn"], vdd - y, y - vocm),
            ("ota_core.cascnn", core["cascnn"], x, vocm - x),
            ("ota_core.sinkn", core["sinkn"], 0.0, x),
            ("ota_core.pbias_sink", core["pbias_sink"], 0.0, vbp),
            ("ota_core.ref_sink", core["ref_sink"], 0.0, y),
            ("ota_core.cascode_bias_sink", core["cascode_bias_sink"], 0.0, vbc),
            ("booster_n.m3", bn["m3"], 0.0, d3),
            ("booster_n.load", bn["load"], 0.0, vdd - d3),
            ("booster_n.m2", bn["m2"], g1, vdd - g1),
            ("booster_n.sink", bn["sink"], 0.0, g1),
            ("booster_p.in_sense", bp["in_sense"], booster_tail, fold - booster_tail),
            ("booster_p.tail", bp["tail"], 0.0, booster_tail),
            ("booster_p.src_sense", bp["src_sense"], 0.0, vdd - fold),
            ("booster_p.casc_out", bp["casc_out"], vdd - fold, fold - gp),
            ("booster_p.mirror_out", bp["mirror_out"], 0.0, gp),
            ("cmfb.senp", cmfb["senp"], cmfb_tail, control - cmfb_tail),
            ("cmfb.tailp", cmfb["tailp"], 0.0, cmfb_tail),
            ("cmfb.extra", cmfb["extra"], 0.0, control),
        ]

    def vgs(self, device: Device, vsb: float, vds: float | None) -> float:
        """Vgs (Vsg of a PMOS) at the device's current density; a diode has Vds = Vgs."""
        if vds is None:
            return settle(lambda v: self.read.at(device.role, "vgs", vsb, v, id_w=device.density), 0.5, 10)
        return self.read.at(device.role, "vgs", vsb, vds, id_w=device.density)

    def gate_of_m1(self, x: float, out: float) -> float:
        cascode = self.sizing.devices["ota_core"]["cascnn"]
        return x + self.vgs(cascode, x, out - x)

    def margins(self) -> list[Margin]:
        result = []
        for name, device, vsb, vds in self.biases:
            vdsat = self.read.at(device.role, "vdsat", vsb, vds, id_w=device.density)
            result.append(Margin(name, self.corner, vsb, vds, vdsat))
        return result


def corners(design: Design) -> list[Corner]:
    return [Corner(process, temp, vdd) for process in PROCESSES for temp in TEMPS
            for vdd in design.operating["vdd_range"]]


# ------------------------------------------------------------------------------
# Small-signal predictions at a corner
# ------------------------------------------------------------------------------

@dataclass
class Small:
    gm: float
    gds: float
    cgg: float
    cgd: float
    thermal: float
    flicker: float

    @property
    def ro(self) -> float:
        return 1.0 / self.gds


def parallel(*impedances: complex) -> complex:
    return 1.0 / sum(1.0 / value for value in impedances)


class Prediction:
    """Gain, bandwidth, phase margins, noise and offset of the OTA in the integrator."""

    def __init__(self, operating: Operating, booster_width: float | None = None):
        self.op = operating
        self.design = operating.sizing.design
        self.small = {name: self.small_signal(device, vsb, vds, name, booster_width)
                      for name, device, vsb, vds in operating.biases}

    def small_signal(self, device: Device, vsb: float, vds: float, name: str, booster_width) -> Small:
        width = device.width
        if booster_width is not None and name in ("booster_n.m3", "booster_p.in_sense"):
            width = booster_width
        density = device.current / width
        read = self.op.read

        def at(column):
            return read.at(device.role, column, vsb, vds, id_w=density)

        gm = at("gm_id") * device.current
        return Small(gm, gm / at("gm_gds"), at("cgg_w") * width, at("cgd_w") * width,
                     at("sid_thermal_100k") * width, at("sid_flicker_1k") * width)

    # ------------------------------------------------------------------------------
    # Output resistance and gain
    # ------------------------------------------------------------------------------

    def booster_n_gain(self) -> float:
        s = self.small
        m3, load, m2, sink = s["booster_n.m3"], s["booster_n.load"], s["booster_n.m2"], s["booster_n.sink"]
        follower = m2.gm / (m2.gm + m2.gds + sink.gds)
        return m3.gm / (m3.gds + load.gds) * follower

    def booster_p_gain(self) -> float:
        s = self.small
        sense, source, cascode, mirror = (s["booster_p.in_sense"], s["booster_p.src_sense"],
                                          s["booster_p.casc_out"], s["booster_p.mirror_out"])
        upper = cascode.gm / cascode.gds / (source.gds + sense.gds)
        return sense.gm * parallel(upper, mirror.ro)

    def output_resistance(self) -> float:
        s = self.small
        cascode_n, sink = s["ota_core.cascnn"], s["ota_core.sinkn"]
        cascode_p, source, inp = s["ota_core.cascpn"], s["ota_core.srcn"], s["ota_core.inp"]
        lower = cascode_n.gm * cascode_n.ro * sink.ro * (1 + self.booster_n_gain())
        upper = cascode_p.gm * cascode_p.ro * parallel(source.ro, inp.ro) * (1 + self.booster_p_gain())
        return parallel(lower, upper)

    def output_capacitance(self) -> float:
        s = self.small
        return (s["ota_core.cascnn"].cgd + s["ota_core.cascpn"].cgd + s["cmfb.senp"].cgg / 2
                + self.design.load["c_next"])

    def dc_gain_db(self) -> float:
        return 20 * math.log10(self.small["ota_core.inp"].gm * self.output_resistance())

    def gain_db_at(self, frequency: float, capacitance: float) -> float:
        resistance = self.output_resistance()
        gain = self.small["ota_core.inp"].gm * resistance
        return 20 * math.log10(gain / math.hypot(1, 2 * math.pi * frequency * resistance * capacitance))

    # ------------------------------------------------------------------------------
    # Loop with the integrator's network
    # ------------------------------------------------------------------------------

    def line(self, resistance: float, omega: float) -> complex:
        """A resistor array seen from the summing node: a uniform RC line, far end at AC ground."""
        capacitance = self.design.load["c_line"]
        root = cmath.sqrt(1j * omega * resistance * capacitance)
        return resistance * cmath.tanh(root) / root

    def summing(self, omega: float, gates: bool) -> complex:
        load = self.design.load
        capacitance = load["c_summing"] + (self.small["ota_core.inp"].cgg if gates else 0.0)
        return parallel(self.line(load["r_in"], omega), self.line(load["r_d"], omega),
                        1 / (1j * omega * capacitance))

    def load(self, omega: float, gates: bool) -> complex:
        feedback = 1 / (1j * omega * self.design.load["c_int"]) + self.summing(omega, gates)
        return parallel(self.output_resistance(), 1 / (1j * omega * self.output_capacitance()), feedback)

    def ota_gain(self, frequency: float) -> complex:
        """OTA gain into the integrator's network, its own gates still on the summing nodes."""
        omega = 2 * math.pi * frequency
        return self.small["ota_core.inp"].gm * self.load(omega, gates=True) * self.poles(omega)

    def poles(self, omega: float) -> complex:
        s = self.small
        fold = s["ota_core.cascpn"].cgg + s["ota_core.srcn"].cgd + s["ota_core.inp"].cgd
        source = s["ota_core.cascnn"].cgg / 2 + s["ota_core.sinkn"].cgd
        return 1 / ((1 + 1j * omega * fold / s["ota_core.cascpn"].gm)
                    * (1 + 1j * omega * source / s["ota_core.cascnn"].gm))

    def loop_gain(self, frequency: float) -> complex:
        omega = 2 * math.pi * frequency
        summing = self.summing(omega, gates=True)
        feedback = summing / (summing + 1 / (1j * omega * self.design.load["c_int"]))
        return self.small["ota_core.inp"].gm * self.load(omega, gates=True) * feedback * self.poles(omega)

    @staticmethod
    def crossing(function, low: float = 1e5, high: float = 1e11) -> float:
        """Frequency where |function| falls through 1, by bisection in log f."""
        if abs(function(low)) < 1 or abs(function(high)) > 1:
            return math.nan
        for _ in range(80):
            middle = math.sqrt(low * high)
            if abs(function(middle)) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def ugbw_mhz(self) -> float:
        return self.crossing(self.ota_gain) / 1e6

    def pm_diff_deg(self) -> float:
        frequency = self.crossing(self.loop_gain)
        return 180 + math.degrees(cmath.phase(self.loop_gain(frequency)))

    def pm_booster_deg(self) -> float:
        s, comp = self.small, self.design.compensation
        m3, m2, cascode_n = s["booster_n.m3"], s["booster_n.m2"], s["ota_core.cascnn"]
        drain = comp["booster_n"] + m3.cgd + s["booster_n.load"].cgd + m2.cgg
        crossing_n = self.booster_n_gain() * (m3.gds + s["booster_n.load"].gds) / (2 * math.pi * drain)
        follower = m2.gm / (2 * math.pi * cascode_n.cgg)
        source = cascode_n.gm / (2 * math.pi * (cascode_n.cgg / 2 + s["ota_core.sinkn"].cgd))
        margin_n = 90 - math.degrees(math.atan(crossing_n / follower) + math.atan(crossing_n / source))

        sense, cascode_p = s["booster_p.in_sense"], s["ota_core.cascpn"]
        crossing_p = sense.gm / (2 * math.pi * (comp["booster_p"] + cascode_p.cgg))
        fold = cascode_p.gm / (2 * math.pi * (cascode_p.cgg + s["ota_core.srcn"].cgd + s["ota_core.inp"].cgd))
        margin_p = 90 - math.degrees(math.atan(crossing_p / fold))
        return min(margin_n, margin_p)

    # ------------------------------------------------------------------------------
    # Noise and offset
    # ------------------------------------------------------------------------------

    def noise_uvrms(self, points: int = 400) -> float:
        """Input-referred noise of the integrator from 1 kHz to 500 kHz, resistors included."""
        s, load = self.small, self.design.load
        kelvin = self.op.corner.temp + 273.15
        gm = s["ota_core.inp"].gm
        thermal = sum(s[name].thermal for name in ("ota_core.inp", "ota_core.srcn", "ota_core.sinkn"))
        flicker = sum(s[name].flicker for name in ("ota_core.inp", "ota_core.srcn", "ota_core.sinkn"))
        resistors = 2 * 4 * BOLTZMANN * kelvin * (load["r_in"] + load["r_in"] ** 2 / load["r_d"])
        low, high = NOISE_BAND
        total, previous = 0.0, None
        for index in range(points + 1):
            frequency = low * (high / low) ** (index / points)
            omega = 2 * math.pi * frequency
            # the OTA's own noise reaches the input through 1 + Rin/Rd + j w Rin (C + Cs)
            gain = abs(1 + load["r_in"] / load["r_d"] + 1j * omega * load["r_in"] *
                       (load["c_int"] + load["c_summing"] + s["ota_core.inp"].cgg))
            ota = 2 * (thermal + flicker * low / frequency) / gm ** 2
            density = resistors + gain ** 2 * ota
            if previous is not None:
                total += (previous[1] + density) / 2 * (frequency - previous[0])
            previous = (frequency, density)
        return math.sqrt(total) * 1e6

    def offset_3sigma_mv(self) -> float:
        s = self.op.sizing.devices
        small = self.small

        def sigma(device: Device) -> float:
            return VTH_MISMATCH[device.role.device] / math.sqrt(device.width * device.role.l)

        gm = small["ota_core.inp"].gm
        variance = (2 * sigma(s["ota_core"]["inp"]) ** 2
                    + 2 * (small["ota_core.srcn"].gm / gm * sigma(s["ota_core"]["srcn"])) ** 2
                    + 2 * (small["ota_core.sinkn"].gm / gm * sigma(s["ota_core"]["sinkn"])) ** 2)
        return 3 * math.sqrt(variance) * 1e3

    def row(self) -> dict:
        c = self.op.corner
        minimum = Prediction(self.op, booster_width=tech.GATE_MIN_WIDTH.um)
        capacitance = self.output_capacitance() + self.design.load["c_int"]
        return {"process": c.process, "temp": c.temp, "vdd": c.vdd, "gain_db": self.dc_gain_db(),
                "gain_1khz_db": self.gain_db_at(1e3, capacitance), "ugbw_mhz": self.ugbw_mhz(),
                "pm_diff_deg": self.pm_diff_deg(), "pm_booster_deg": self.pm_booster_deg(),
                "noise_uvrms": self.noise_uvrms(), "offset_3sigma_mv": self.offset_3sigma_mv(),
                "gain_booster_min_db": minimum.dc_gain_db()}


# ------------------------------------------------------------------------------
# Margin checks
# ------------------------------------------------------------------------------

def worst(margins: list[Margin]) -> Margin:
    """The least margin; the first of equals."""
    if not margins:
        raise DesignError("no margins to judge")
    least = margins[0]
    for margin in margins[1:]:
        if margin.margin < least.margin:
            least = margin
    return least


def negative(margins: list[Margin]) -> list[str]:
    """Every device and corner whose Vds falls short of its Vdsat."""
    return [f"{margin.device} at {margin.corner}: Vds {margin.vds:.3f} V under Vdsat {margin.vdsat:.3f} V "
            f"({1000 * margin.margin:+.1f} mV)" for margin in margins if margin.margin < 0]


# ------------------------------------------------------------------------------
# Booster choice
# ------------------------------------------------------------------------------

BOOSTER_GAIN_FLOOR_DB = 72.0


def booster_choice(predictions: list[dict]) -> tuple[str, dict]:
    """The NMOS-side booster that the predicted gains call for, with the worst prediction.

    The single-transistor booster is kept while the predicted DC gain stays
    at 72 dB or more at every corner; under that the plan's fallback, a
    folded-cascode booster against a reference near 0.3 V, is called for.
    """
    least = min(predictions, key=lambda row: row["gain_db"])
    if least["gain_db"] >= BOOSTER_GAIN_FLOOR_DB:
        return "single", least
    return "folded", least
