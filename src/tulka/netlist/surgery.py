# ==============================================================================
# surgery.py  flat netlists and broken gates for loop probes
# ==============================================================================

# Only the standard library is used, because the loop-probe bench loads this file
# by path under the system python3, where tulka and klayout cannot be imported.

import re
from dataclasses import dataclass, field

# nodes, and the fewest fields after them, per element letter
NODES      = {"m": 4, "r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 4, "g": 4, "f": 2, "h": 2, "b": 2}
AFTER      = {"m": 1, "r": 1, "c": 1, "l": 1, "v": 0, "i": 0, "d": 1, "e": 1, "g": 1, "f": 2, "h": 2, "b": 1}
GLOBAL     = {"0", "gnd"}
CARDS      = {".param", ".option", ".options", ".include", ".inc", ".lib"}


class SurgeryError(Exception):
    pass


@dataclass
class Element:
    number: int
    name: str
    nodes: list[str]
    rest: list[str]
    expression: bool = False

    @property
    def kind(self) -> str:
        return self.name[0]

    @property
    def model(self) -> str:
        return self.rest[0] if self.rest else ""

    @property
    def params(self) -> list[str]:
        return self.rest[1:] if self.kind == "x" else []

    @property
    def mos(self) -> bool:
        return self.kind == "m" or (self.kind == "x" and "fet" in self.model)

    def line(self) -> str:
        return " ".join([self.name, *self.nodes, *self.rest])


@dataclass
class Subckt:
    number: int
    name: str
    ports: list[str]
    params: list[str] = field(default_factory=list)
    elements: list[Element] = field(default_factory=list)


@dataclass
class Netlist:
    subckts: dict[str, Subckt] = field(default_factory=dict)
    elements: list[Element] = field(default_factory=list)
    cards: list[str] = field(default_factory=list)


@dataclass
class Flat:
    top: str
    ports: list[str]
    devices: list[Element] = field(default_factory=list)
    params: list[str] = field(default_factory=list)
    origins: dict[str, str] = field(default_factory=dict)

    @property
    def nets(self) -> set[str]:
        nets = set(self.ports)
        for device in self.devices:
            nets.update(device.nodes)
        return nets

    def device(self, name: str) -> Element:
        for device in self.devices:
            if device.name == name.lower():
                return device
        raise SurgeryError(f"device {name} is missing from the flat netlist of {self.top}")

    def spice(self, name: str, extra_ports: list[str] | tuple[str, ...] = ()) -> str:
        """One flat subcircuit, preceded by the .param cards its devices may use."""
        name = name.lower()
        extra = [port.lower() for port in extra_ports]
        nets = self.nets
        for port in extra:
            if port not in nets:
                raise SurgeryError(f"extra port {port} is not a net of the flat netlist of {self.top}")
            if port in self.ports:
                raise SurgeryError(f"extra port {port} is a port of {self.top} already")
            if extra.count(port) > 1:
                raise SurgeryError(f"extra port {port} is listed twice")
        lines = list(self.params)
        lines.append(" ".join([".subckt", name, *self.ports, *extra]))
        lines.extend(device.line() for device in self.devices)
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _logical_lines(text: str) -> list[tuple[int, str]]:
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SurgeryError(f"line {number}: continuation with no line to continue: {stripped}")
            first, joined = lines[-1]
            lines[-1] = (first, joined + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return lines


def _split(number: int, text: str) -> list[str]:
    """Whitespace-separated tokens; braces, parentheses and quotes hold together, and key = value is joined."""
    tokens: list[str] = []
    word = ""
    depth = 0
    quote = ""
    for char in text:
        if quote:
            word += char
            quote = "" if char == quote else quote
            continue
        if depth == 0 and not word and char in "$;":
            break
        if char in "'\"":
            quote = char
        elif char in "({":
            depth += 1
        elif char in ")}":
            depth -= 1
            if depth < 0:
                raise SurgeryError(f"line {number}: cannot split, unbalanced '{char}': {text}")
        if char.isspace() and depth == 0:
            if word:
                tokens.append(word)
            word = ""
            continue
        word += char
    if quote or depth:
        raise SurgeryError(f"line {number}: cannot split, unclosed quote or bracket: {text}")
    if word:
        tokens.append(word)

    # w = 2, w= 2 and w =2 all become w=2
    joined: list[str] = []
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token.startswith("=") and joined and not joined[-1].endswith("="):
            joined[-1] += token
        else:
            joined.append(token)
        while joined[-1].endswith("=") and index + 1 < len(tokens):
            index += 1
            joined[-1] += tokens[index]
        index += 1
    if any(token.startswith("=") or token.endswith("=") for token in joined):
        raise SurgeryError(f"line {number}: cannot split, '=' without a key or a value: {text}")
    return [token if any(mark in token for mark in "={'\"") else token.lower() for token in joined]


def _element(number: int, text: str, tokens: list[str]) -> Element:
    name, kind = tokens[0], tokens[0][0]

    if kind == "x":
        keyed = [index for index, token in enumerate(tokens) if "=" in token or token == "params:"]
        end = keyed[0] if keyed else len(tokens)
        if end < 2:
            raise SurgeryError(f"line {number}: cannot split, no subcircuit or model name: {text}")
        return Element(number, name, tokens[1:end - 1], tokens[end - 1:])

    if kind not in NODES:
        raise SurgeryError(f"line {number}: unknown element {name}: {text}")
    count = NODES[kind]
    expression = kind == "b"

    # controlled sources written with an expression have two nodes only
    if kind in "eg" and len(tokens) > 3 and ("=" in tokens[3] or tokens[3].startswith(("poly", "{"))):
        count, expression = 2, True
    if kind in "fh" and len(tokens) > 3 and tokens[3].startswith("poly"):
        expression = True
    if len(tokens) < 1 + count + AFTER[kind]:
        raise SurgeryError(f"line {number}: cannot split, too few fields for {name}: {text}")
    return Element(number, name, tokens[1:1 + count], tokens[1 + count:], expression)


def parse(text: str) -> Netlist:
    """Reads a cell netlist as written by this project or by Magic; every unread line is an error."""
    netlist = Netlist()
    current: Subckt | None = None
    lines = _logical_lines(text)
    if not lines:
        raise SurgeryError("the netlist is empty")

    for number, line in lines:
        tokens = _split(number, line)
        if not tokens:
            continue
        head = tokens[0]

        if head == ".subckt":
            if current is not None:
                raise SurgeryError(f"line {number}: .subckt inside {current.name}: {line}")
            if len(tokens) < 2 or "=" in tokens[1]:
                raise SurgeryError(f"line {number}: .subckt without a name: {line}")
            keyed = [index for index, token in enumerate(tokens) if "=" in token or token == "params:"]
            end = keyed[0] if keyed else len(tokens)
            ports = tokens[2:end]
            if len(set(ports)) != len(ports):
                raise SurgeryError(f"line {number}: a port is listed twice: {line}")
            if tokens[1] in netlist.subckts:
                raise SurgeryError(f"line {number}: subcircuit {tokens[1]} is defined twice")
            current = Subckt(number, tokens[1], ports, [token for token in tokens[end:] if token != "params:"])
        elif head == ".ends":
            if current is None:
                raise SurgeryError(f"line {number}: .ends outside a subcircuit: {line}")
            if len(tokens) > 1 and tokens[1] != current.name:
                raise SurgeryError(f"line {number}: .ends {tokens[1]} closes {current.name}")
            netlist.subckts[current.name] = current
            current = None
        elif head == ".end":
            break
        elif head == ".param" and current is not None:
            current.params.append(line)
        elif head in CARDS:
            netlist.cards.append(line)
        elif head.startswith("."):
            raise SurgeryError(f"line {number}: unknown card {head}: {line}")
        else:
            element = _element(number, line, tokens)
            (current.elements if current is not None else netlist.elements).append(element)

    if current is not None:
        raise SurgeryError(f"line {current.number}: subcircuit {current.name} has no .ends")
    if not netlist.subckts:
        raise SurgeryError("the netlist holds no subcircuit")
    return netlist


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

def flatten(netlist: Netlist, top: str) -> Flat:
    """Expands every instance under top into one list of leaf devices with flat names."""
    top = top.lower()
    if top not in netlist.subckts:
        raise SurgeryError(f"subcircuit {top} is missing, the netlist defines {', '.join(sorted(netlist.subckts))}")
    cell = netlist.subckts[top]
    flat = Flat(top, list(cell.ports), params=[card for card in netlist.cards if card.lower().startswith(".param")])
    owners: dict[str, tuple[tuple[str, ...], str]] = {port: ((), port) for port in cell.ports}
    devices: dict[str, str] = {}

    def where(path: tuple[str, ...], name: str) -> str:
        return "/".join([top, *path, name])

    def net_of(path: tuple[str, ...], mapping: dict[str, str], node: str) -> str:
        if node in GLOBAL:
            return node
        if node in mapping:
            return mapping[node]
        name = ".".join([*path, node])
        owner = owners.setdefault(name, (path, node))
        if owner != (path, node):
            raise SurgeryError(f"nets {where(*owner)} and {where(path, node)} both flatten to {name}")
        return name

    def device_name(path: tuple[str, ...], name: str) -> str:
        if not path:
            return name
        return name[0] + "_".join([instance[1:] for instance in path] + [name[1:]])

    def expand(cell: Subckt, path: tuple[str, ...], mapping: dict[str, str], stack: list[str]) -> None:
        if cell.params:
            raise SurgeryError(f"subcircuit {cell.name} has parameters, which a flat copy would lose")
        for element in cell.elements:
            child = netlist.subckts.get(element.model) if element.kind == "x" else None

            # subcircuit instance
            if child is not None:
                if len(element.nodes) != len(child.ports):
                    raise SurgeryError(f"line {element.number}: {element.name} has {len(element.nodes)} nodes, "
                                       f"subcircuit {child.name} has {len(child.ports)} ports")
                if element.params:
                    raise SurgeryError(f"line {element.number}: {element.name} passes parameters to "
                                       f"{child.name}, which a flat copy would lose")
                if child.name in stack:
                    raise SurgeryError(f"line {element.number}: {child.name} contains itself")
                ports = {port: net_of(path, mapping, node) for port, node in zip(child.ports, element.nodes)}
                expand(child, (*path, element.name), ports, [*stack, child.name])
                continue

            # leaf device
            if element.expression and path:
                raise SurgeryError(f"line {element.number}: the nodes inside the expression of {element.name} "
                                   f"in {cell.name} cannot be renamed")
            if element.mos and len(element.nodes) != 4:
                raise SurgeryError(f"line {element.number}: MOS device {element.name} has "
                                   f"{len(element.nodes)} nodes, expected d g s b")
            name = device_name(path, element.name)
            if name in devices:
                raise SurgeryError(f"devices {devices[name]} and {where(path, element.name)} both flatten to {name}")
            devices[name] = where(path, element.name)
            rest = list(element.rest)
            if element.kind in "fh" and not element.expression:
                rest[0] = device_name(path, rest[0])
            nodes = [net_of(path, mapping, node) for node in element.nodes]
            flat.devices.append(Element(element.number, name, nodes, rest, element.expression))

    expand(cell, (), {port: port for port in cell.ports}, [top])
    flat.origins = devices
    return flat


# ------------------------------------------------------------------------------
# Breaking gates
# ------------------------------------------------------------------------------

def piece_pattern(net: str) -> re.Pattern:
    """Names that R+C extraction gives the pieces of a net: NET__anything, or NET.n3 and NET.t3 in Magic."""
    return re.compile(rf"{re.escape(net)}(?:__\S+|\.[nt]\d+)")


def _pieces(flat: Flat, net: str) -> list[str]:
    """Every other net joined to net through wiring resistors, and every net named as one of its pieces.

    Every plain R element counts as wiring: R+C extraction draws the wires so,
    and every resistor of the design is a kit device (res_xhigh_po).
    """
    pattern = piece_pattern(net)
    found = {net} | {other for other in flat.nets if pattern.fullmatch(other)}
    wires: dict[str, set[str]] = {}
    for device in flat.devices:
        if device.kind == "r":
            first, second = device.nodes
            wires.setdefault(first, set()).add(second)
            wires.setdefault(second, set()).add(first)
    todo = list(found)
    while todo:
        for other in wires.get(todo.pop(), ()):
            if other not in found and other not in GLOBAL:
                found.add(other)
                todo.append(other)
    return sorted(found - {net})


def resolve(flat: Flat, label: str) -> str:
    """The flat net of a label, by its exact name only.

    No match on the last component is tried, because an extracted netlist
    names an inner net by its schematic path (xota_cmfb_ctl for xota.cmfb_ctl),
    and such a match would find one net in the schematic and another or none
    in the extraction.
    """
    label = label.lower()
    nets = flat.nets
    if label in nets:
        return label
    pattern = piece_pattern(label)
    pieces = sorted(net for net in nets if pattern.fullmatch(net))
    found = f", only its pieces {', '.join(pieces)} are" if pieces else ""
    raise SurgeryError(f"net {label} is missing from the flat netlist of {flat.top}{found}")


def break_gates(flat: Flat, label: str, new_node: str) -> list[str]:
    """Moves every MOS gate on the labelled net, or on a piece of it, to new_node; diode-connected devices stay."""
    net = resolve(flat, label)
    new_node = new_node.lower()
    if not new_node or any(char.isspace() or char in "=(){}'\"" for char in new_node):
        raise SurgeryError(f"'{new_node}' cannot be a node name")
    if new_node in flat.nets or new_node in GLOBAL:
        raise SurgeryError(f"new node {new_node} is a net of {flat.top} already")

    # With R+C extraction every gate may sit on a piece of the net, behind wiring resistance. A device counts
    # as diode-connected when its drain or source is on the net or a piece of it, so that a resistor between
    # gate and drain does not make a diode look like an amplifier input.
    family = {net, *_pieces(flat, net)}
    moved, diodes = [], []
    for device in flat.devices:
        if not device.mos:
            continue
        drain, gate, source, _ = device.nodes
        if gate not in family:
            continue
        if drain in family or source in family:
            diodes.append(device.name)
        else:
            moved.append(device)

    if not moved:
        found = f", only diode-connected {', '.join(diodes)}" if diodes else ""
        raise SurgeryError(f"no gate to break on net {net}{found}")
    for device in moved:
        device.nodes[1] = new_node
    return [device.name for device in moved]
