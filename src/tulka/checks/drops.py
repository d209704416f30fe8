# ==============================================================================
# drops.py  supply drops of an extracted operating point
# ==============================================================================

# Only the standard library is used, so that bench scripts under the system
# python3 can load this file by path.

import math
import pathlib
import re
from dataclasses import dataclass

# largest drop from a supply's pin to any piece of it, at tt
LIMITS_MV = {"vdd": 1.0, "vss": 1.0, "vrefp": 0.2, "vrefn": 0.2}

NODE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)$", re.I)


class DropError(Exception):
    pass


@dataclass(frozen=True)
class Drop:
    net: str
    piece: str
    mv: float            # piece minus pin
    pieces: int
    state: str = ""

    @property
    def size(self) -> float:
        return abs(self.mv)


def read_nodes(path: pathlib.Path | str) -> dict[str, float]:
    """Node voltages of an ngspice wrnodev file, names in lower case; any other line fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DropError(f"no node voltages {path}")
    nodes = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = NODE.match(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DropError(f"{path}:{number} is no node voltage: {line}")
        nodes[match.group(1).lower()] = value
    if not nodes:
        raise DropError(f"{path} holds no node voltage")
    return nodes


def pieces(nodes: dict[str, float], net: str, scope: str) -> dict[str, float]:
    """The pieces of one net of the instance at scope (xdut.xota. for example): the net itself and every
    NET__* node that the extraction names."""
    net, scope = net.lower(), scope.lower()
    found = {}
    for name, value in nodes.items():
        if not name.startswith(scope):
            continue
        local = name[len(scope):]
        if local == net or local.startswith(net + "__"):
            found[name] = value
    return found


def drop(nodes: dict[str, float], net: str, pin: str, scope: str, state: str = "") -> Drop:
    """The piece of net farthest from the pin's voltage."""
    pin = pin.lower()
    if pin not in nodes:
        raise DropError(f"pin {pin} of net {net} has no voltage")
    found = pieces(nodes, net, scope)
    if not found:
        raise DropError(f"net {net} has no piece under {scope or 'the top level'}")
    reference = nodes[pin]
    # names break ties, so the answer does not depend on the order of the file
    worst = max(sorted(found), key=lambda name: abs(found[name] - reference))
    return Drop(net, worst, 1000 * (found[worst] - reference), len(found), state)


def links(text: str) -> tuple[dict[str, list[tuple[str, float]]], set[str]]:
    """The resistors of an extracted netlist, by node, and the nodes that touch a transistor's drain, gate or
    source; a resistor line that is not read fails."""
    resistors: dict[str, list[tuple[str, float]]] = {}
    terminals: set[str] = set()
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.lower().split()
        if not words or words[0][0] not in "rx":
            continue
        if words[0][0] == "x":
            if len(words) > 5 and "fet" in words[5]:
                terminals.update(words[1:4])
            continue
        try:
            ohms = float(words[3])
        except (IndexError, ValueError):
            raise DropError(f"line {number} is no resistor: {line.strip()}") from None
        resistors.setdefault(words[1], []).append((words[2], ohms))
        resistors.setdefault(words[2], []).append((words[1], ohms))
    return resistors, terminals


def own_drop(netlist: tuple[dict[str, list[tuple[str, float]]], set[str]], nodes: dict[str, float], scope: str,
             piece: str) -> float | None:
    """mV from a terminal piece to the piece of wire it is most strongly joined to, which is the drop in the
    device's own contacts; None where the piece touches no transistor or no wire."""
    resistors, terminals = netlist
    local = piece[len(scope):] if piece.startswith(scope) else piece
    if local not in terminals:
        return None
    wires = [(ohms, other) for other, ohms in resistors.get(local, []) if other not in terminals]
    if not wires:
        return None
    _, wire = min(wires)
    # a port of the instance is the node of its name above it, as every bench ties the supplies
    for name in (scope + wire, wire):
        if name in nodes:
            return 1000 * (nodes[piece] - nodes[name])
    raise DropError(f"wire {scope + wire} next to {piece} has no voltage")


def worst(drops: list[Drop]) -> dict[str, Drop]:
    """The largest drop of each net over several operating points."""
    result: dict[str, Drop] = {}
    for item in drops:
        held = result.get(item.net)
        if held is None or item.size > held.size:
            result[item.net] = item
    return result


def over(drops: dict[str, Drop], limits: dict[str, float] = LIMITS_MV) -> list[str]:
    """Every net whose drop exceeds its limit, with the figures; a net without a limit fails."""
    found = []
    for net, item in drops.items():
        if net not in limits:
            raise DropError(f"net {net} has no drop limit")
        if item.size > limits[net]:
            found.append(f"{net}: {item.mv:+.4f} mV at {item.piece}{' in ' + item.state if item.state else ''}, "
                         f"over {limits[net]:g} mV")
    return found


def table(drops: dict[str, Drop], own: dict[str, float | None] | None = None,
          limits: dict[str, float] = LIMITS_MV) -> list[str]:
    """One row for each net; own gives the worst piece's drop in its device's contacts, where known."""
    lines = ["| net | drop mV | limit mV | piece | state | pieces | own mV |", "|---|---|---|---|---|---|---|"]
    for net, item in drops.items():
        share = (own or {}).get(net)
        lines.append(f"| {net} | {item.mv:+.4f} | {limits.get(net, math.nan):g} | {item.piece} | {item.state} | "
                     f"{item.pieces} | {'' if share is None else f'{share:+.4f}'} |")
    return lines
