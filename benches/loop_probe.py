#!/usr/bin/env python3
# ==============================================================================
# loop_probe.py  loop gains and OTA gain of the integrator by Tian probes
# ==============================================================================
"""Breaks the integrator at the gates on its labelled nets and probes each loop.

    python3 benches/loop_probe.py dcgain    OTA gain at 1 kHz, loop broken at vxp and vxn
    python3 benches/loop_probe.py loop      unity-gain frequency and the phase margins

The flat copy of the integrator has the gate terminals on each broken net
moved to a net of their own (netlist surgery, src/tulka/netlist/surgery.py),
and a Tian probe sits between the two: a voltage source from the gate side to
the driving side and a current source into the gate side. Each loop takes one
run with the voltage injected and one with the current, and its gain is
T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -v(drive) / v(gate) and
Ti = i / (1 - i), i being the current through the voltage source. The DAC is
held in the zero state and the servo of benches/harness.sp holds the outputs.

On an extracted integrator every sweep spans only the decades around its own
crossings, which benches/windows.json gives from the schematic over the 45
corner points, widened by CROSSING_MARGIN and rounded out to whole decades.
Each such sweep must end with its loop gain below 0 dB, or the last crossing
could lie above it, and the gain is read at 1 kHz alone.
"""

import importlib.util
import json
import math
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent


if "run_deck" in sys.modules:
    run_deck = sys.modules["run_deck"]
else:
    spec = importlib.util.spec_from_file_location("run_deck", HERE / "run_deck.py")
    run_deck = importlib.util.module_from_spec(spec)
    sys.modules["run_deck"] = run_deck
    spec.loader.exec_module(run_deck)
surgery = run_deck.load("surgery", ROOT / "src" / "tulka" / "netlist" / "surgery.py")

CELL = "integrator"
PORTS = "vinp vinn voutp voutn vrefp vrefn vocm up dn rz ibias vdd vss"

# broken nets of the integrator itself: the summing nodes as one differential
# probe, and single probes
DIFFERENTIAL = ("vxp", "vxn")
SINGLE = {"cm": "cmfb_ctl", "booster_xp": "xp", "booster_xn": "xn", "booster_yp": "yp", "booster_yn": "yn"}
SWEEP = "dec 20 10k 10g"
GAIN_SWEEP = "lin 3 900 1.1k"
SHORT_GAIN_SWEEP = "lin 1 1k 1k"
CROSSING_MARGIN = 3.0

# the crossings that each short sweep must span, as benches/windows.json names them
CROSSINGS = {"paired": ("ugbw", "cross_diff", "cross_cm"),
             **{name: (f"cross_{name}",) for name in SINGLE if name != "cm"}}


class ProbeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def broken(netlist: str, labels: tuple[str, ...]) -> str:
    """The integrator as one flat subcircuit, integrator_probe, whose ports add
    the driving net and the moved gates of every label: d_LABEL g_LABEL."""
    flat = surgery.flatten(surgery.parse(netlist), CELL)
    ports = []
    for label in labels:
        net = surgery.resolve(flat, label)
        gate = f"probe_gate_{label}"
        surgery.break_gates(flat, label, gate)
        ports += [net, gate]
    return flat.spice("integrator_probe", extra_ports=ports)


def harness() -> str:
    """The benches' harness without its starting values, whose inner nets are ports here."""
    text = (HERE / "harness.sp").read_text()
    return re.sub(r"(?m)^\.nodeset.*\n(\+.*\n)*", "", text)


def deck(labels: tuple[str, ...], control: str, parameters: list[str], probes: list[str]) -> str:
    nets = " ".join(f"d_{label} g_{label}" for label in labels)
    starts = " ".join(f"v(d_{label})={{vcmi}} v(g_{label})={{vcmi}}" for label in DIFFERENTIAL if label in labels)
    return "\n".join([
        "* loop probe of the integrator",
        harness(),
        f".nodeset v(servo)=0 v(voutp)={{vocm}} v(voutn)={{vocm}} {starts}",
        "vup up 0 0", "vdn dn 0 0", "vrz rz 0 {vdd}",
        f"xdut {PORTS} {nets} integrator_probe",
        f".param {' '.join(parameters)}",
        *probes,
        ".control", "set noaskquit", control, ".endc", ""])


def differential_probe() -> tuple[list[str], list[str]]:
    return (["vd=0", "id=0"],
            ["vpp g_vxp d_vxp dc 0 ac {vd/2}", "vpn g_vxn d_vxn dc 0 ac {-vd/2}",
             "ipp 0 g_vxp dc 0 ac {id/2}", "ipn 0 g_vxn dc 0 ac {-id/2}"])


def single_probe(name: str, label: str) -> tuple[list[str], list[str]]:
    return ([f"v_{name}=0", f"i_{name}=0"],
            [f"vp_{name} g_{label} d_{label} dc 0 ac {{v_{name}}}", f"ip_{name} 0 g_{label} dc 0 ac {{i_{name}}}"])


# ------------------------------------------------------------------------------
# Control
# ------------------------------------------------------------------------------

class Runs:
    """Counts the ac plots, so that a current run can read its voltage run."""

    def __init__(self):
        self.count = 0

    def ac(self, sweep: str = SWEEP) -> str:
        self.count += 1
        return f"reset\nac {sweep}"

    @property
    def plot(self) -> str:
        return f"ac{self.count}"


def edge(name: str, vector: str) -> list[str]:
    """The loop gain at the top of a short sweep, which must lie below 0 dB."""
    return [f"let edge_top = length({vector}) - 1", f"let edge_db = vdb({vector})[edge_top]",
            f'echo "edge_{name}_db = $&edge_db"']


def margin(runs: Runs, name: str, vparam: str, iparam: str, gate: str, drive: str, current: str,
           sweep: str | None = None) -> list[str]:
    """Two runs of one probe, and the phase margin at the loop's last unity crossing."""
    ac = runs.ac(sweep) if sweep else runs.ac()
    lines = [f"alterparam {vparam}=1", ac, f"let tv = -({drive}) / ({gate})"]
    voltage = runs.plot
    ac = runs.ac(sweep) if sweep else runs.ac()
    lines += [f"alterparam {vparam}=0", f"alterparam {iparam}=1", ac,
              f"let iy = {current}", "let ti = iy / (1 - iy)",
              f"let t = ({voltage}.tv * ti - 1) / ({voltage}.tv + ti + 2)",
              "let lag = cph(t)",
              f"meas ac cross_{name} find frequency when vdb(t)=0 fall=LAST",
              f"meas ac phase_{name} find lag at=cross_{name}",
              f"let pm_{name}_deg = 180 + phase_{name} * 180 / pi",
              f"echo \"pm_{name}_deg = $&pm_{name}_deg\"",
              *(edge(name, "t") if sweep else []),
              f"alterparam {iparam}=0"]
    return lines


def dcgain_control(runs: Runs, short: bool = False) -> str:
    lines = ["alterparam vd=1", runs.ac(SHORT_GAIN_SWEEP if short else GAIN_SWEEP),
             "let gain = (v(voutp) - v(voutn)) / (v(g_vxp) - v(g_vxn))"]
    # a sweep of one point holds nothing for meas to interpolate
    if short:
        lines += ["let gain_db = db(gain)"]
    else:
        lines += ["meas ac gain_db find vdb(gain) at=1k"]
    return "\n".join(lines + ["echo \"gain_db = $&gain_db\""])


def paired(runs: Runs, sweep: str | None = None) -> str:
    """The differential and the common-mode probe inject together, because a
    symmetric circuit keeps the two modes apart."""
    ac = runs.ac(sweep) if sweep else runs.ac()
    lines = ["alterparam vd=1", "alterparam v_cm=1", ac,
             "let gain = (v(voutp) - v(voutn)) / (v(g_vxp) - v(g_vxn))",
             "let tv = -(v(d_vxp) - v(d_vxn)) / (v(g_vxp) - v(g_vxn))",
             "let tv_cm = -v(d_cmfb_ctl) / v(g_cmfb_ctl)",
             "meas ac ugbw find frequency when vdb(gain)=0 fall=LAST",
             "let ugbw_mhz = ugbw / 1e6",
             "echo \"ugbw_mhz = $&ugbw_mhz\"",
             *(edge("ugbw", "gain") if sweep else [])]
    voltage = runs.plot
    ac = runs.ac(sweep) if sweep else runs.ac()
    lines += ["alterparam vd=0", "alterparam v_cm=0", "alterparam id=1", "alterparam i_cm=1", ac]
    for name, current, tv in (("diff", "i(vpp) - i(vpn)", "tv"), ("cm", "i(vp_cm)", "tv_cm")):
        lines += [f"let iy = {current}", "let ti = iy / (1 - iy)",
                  f"let t = ({voltage}.{tv} * ti - 1) / ({voltage}.{tv} + ti + 2)",
                  "let lag = cph(t)",
                  f"meas ac cross_{name} find frequency when vdb(t)=0 fall=LAST",
                  f"meas ac phase_{name} find lag at=cross_{name}",
                  f"let pm_{name}_deg = 180 + phase_{name} * 180 / pi",
                  f"echo \"pm_{name}_deg = $&pm_{name}_deg\"",
                  *(edge(name, "t") if sweep else [])]
    lines += ["alterparam id=0", "alterparam i_cm=0"]
    return "\n".join(lines)


def loop_control(runs: Runs, sweeps: dict[str, str] | None = None) -> str:
    sweeps = sweeps or {}
    lines = [paired(runs, sweeps.get("paired"))]
    for name, label in SINGLE.items():
        if name != "cm":
            lines += margin(runs, name, f"v_{name}", f"i_{name}", f"v(g_{label})", f"v(d_{label})", f"i(vp_{name})",
                            sweeps.get(name))
    return "\n".join(lines)


def short_sweeps(path: pathlib.Path | None = None) -> dict[str, str]:
    """Each probe's short sweep: its crossings' range over the schematic's corner points, widened by
    CROSSING_MARGIN on both sides and rounded out to whole decades."""
    path = path or run_deck.WINDOWS
    if not path.is_file():
        raise ProbeError(f"no window file {path}")
    try:
        ranges = json.loads(path.read_text())["crossings_hz"]
        found = {probe: [(float(ranges[name][0]), float(ranges[name][1])) for name in names]
                 for probe, names in CROSSINGS.items()}
    except (ValueError, KeyError, TypeError, IndexError) as error:
        raise ProbeError(f"{path} is not read: {error!r}") from None
    sweeps = {}
    for probe, spans in found.items():
        for least, greatest in spans:
            if not (math.isfinite(least) and math.isfinite(greatest) and 0 < least <= greatest):
                raise ProbeError(f"{path}: a crossing of the {probe} probe spans {least} to {greatest} Hz")
        least, greatest = min(span[0] for span in spans), max(span[1] for span in spans)
        start = math.floor(math.log10(least / CROSSING_MARGIN))
        stop = math.ceil(math.log10(greatest * CROSSING_MARGIN))
        sweeps[probe] = f"dec 20 1e{start} 1e{stop}"
    return sweeps


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def bench(mode: str, netlist: str, short: bool = False) -> tuple[str, str]:
    """The flat netlist and the deck of one mode, in its short extracted form with short."""
    parameters, probes = differential_probe()
    if mode == "dcgain":
        return (broken(netlist, DIFFERENTIAL),
                deck(DIFFERENTIAL, dcgain_control(Runs(), short), parameters, probes))
    if mode != "loop":
        raise ProbeError(f"unknown mode {mode}; dcgain or loop")
    labels = DIFFERENTIAL + tuple(SINGLE.values())
    for name, label in SINGLE.items():
        more_parameters, more_probes = single_probe(name, label)
        parameters += more_parameters
        probes += more_probes
    sweeps = short_sweeps() if short else None
    return broken(netlist, labels), deck(labels, loop_control(Runs(), sweeps), parameters, probes)


def probes(mode: str) -> dict[str, str]:
    """The window readings of the probe deck: a broken net is read on its driving side, a port of the
    probed subcircuit."""
    labels = DIFFERENTIAL if mode == "dcgain" else DIFFERENTIAL + tuple(SINGLE.values())
    return {name: re.sub(r"v\(xdut\.(\w+)\)", lambda match: f"v(d_{match.group(1)})" if match.group(1) in labels
                         else match.group(0), expression)
            for name, expression in run_deck.LABELLED.items()}


def finish(mode: str, values: dict[str, float], short: bool = False) -> dict[str, float]:
    """The least booster margin; in a short form every sweep's top below 0 dB, its readings then
    dropped."""
    if short and mode == "loop":
        for name in ("ugbw", "diff", "cm", *(name for name in SINGLE if name.startswith("booster"))):
            key = f"edge_{name}_db"
            if key not in values:
                raise ProbeError(f"the short sweep of {name} printed no {key}")
            if not values[key] < 0:
                raise ProbeError(f"the loop gain of {name} is {values[key]:.3g} dB at the top of its short "
                                 f"sweep, so its last crossing may lie above it")
    values = {figure: value for figure, value in values.items() if not figure.startswith("edge_")}
    if mode == "loop":
        boosters = [values[f"pm_{name}_deg"] for name in SINGLE if name.startswith("booster")]
        values["pm_booster_deg"] = min(boosters)
    return values


EXPECT = {"dcgain": ("gain_db",),
          "loop": ("ugbw_mhz", "pm_diff_deg", "pm_cm_deg") + tuple(f"pm_{name}_deg" for name in SINGLE
                                                                 if name.startswith("booster"))}


def measure(mode: str, header: pathlib.Path, netlist: pathlib.Path, folder: pathlib.Path) -> dict[str, float]:
    text = netlist.read_text()
    extracted = run_deck.extracted(text)
    flat, deck_text = bench(mode, text, short=extracted)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probe_cells.spice").write_text(flat)
    # the schematic loop's ten analyses, all in the zero state, start from its first operating point
    warm = run_deck.EVERY if mode == "loop" and not extracted else None
    values = run_deck.simulate(deck_text, header, folder / "probe_cells.spice", folder, EXPECT[mode], name=mode,
                               warm=warm, extracted=extracted, probes=probes(mode))
    return finish(mode, values, short=extracted)


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: loop_probe.py dcgain|loop", file=sys.stderr)
        return 2
    try:
        header, netlist, folder = run_deck.environment()
        values = measure(argv[0], header, netlist, folder)
    except (ProbeError, run_deck.BenchError, surgery.SurgeryError, OSError) as error:
        print(f"loop_probe.py: {error}", file=sys.stderr)
        return 1
    return run_deck.report(values)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
