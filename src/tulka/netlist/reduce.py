# ==============================================================================
# reduce.py  smaller R+C netlists of extracted cells
# ==============================================================================

import heapq
import math
import re
from collections import defaultdict
from dataclasses import dataclass, field

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

from . import surgery

LIMIT_MV = 0.1
RHO      = 30.0
DEGREE   = 20
SPAN_MV  = 0.05

TERMINALS = {"mos": ("d", "g", "s", "b"), "res": ("r0", "r1", "sub"), "cap": ("top", "bottom")}
BULK      = {"mos": 3, "res": 2}
AVERAGED  = ("ad", "as", "pd", "ps")
SWAPPED   = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
WIDTH     = re.compile(r"^(?P<base>\S+_res_\w+?)_(?P<whole>\d+)p(?P<part>\d+)$")


class ReductionError(Exception):
    pass


# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    model: str
    nodes: list[str]
    params: list[tuple[str, str]]
    count: int = 1

    @property
    def kind(self) -> str:
        if "fet" in self.model:
            return "mos"
        if "_res_" in self.model:
            return "res"
        if "_cap_" in self.model:
            return "cap"
        return "other"

    def param(self, key: str) -> str | None:
        for name, value in self.params:
            if name == key:
                return value
        return None

    def size(self) -> tuple[str, float, float]:
        """Model, w and l, with the width that a resistor's model name carries (res_xhigh_po_2p85 is w=2.85)."""
        model, width = self.model, self.param("w")
        match = WIDTH.match(model)
        if match:
            model, width = match["base"], f"{match['whole']}.{match['part']}"
        return model, round(float(width or 0), 4), round(float(self.param("l") or 0), 4)

    def line(self) -> str:
        params = [f"{key}={value}" for key, value in self.params]
        if self.count > 1:
            params += [f"mult={self.count}", f"m={self.count}"]
        return " ".join([self.name, *self.nodes, self.model, *params])


@dataclass
class Circuit:
    cell: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    wires: dict[tuple[str, str], float] = field(default_factory=dict)
    capacitors: list[surgery.Element] = field(default_factory=list)
    grounded: list[surgery.Element] = field(default_factory=list)

    def adjacency(self) -> dict[str, dict[str, float]]:
        graph: dict[str, dict[str, float]] = defaultdict(dict)
        for (first, second), conductance in self.wires.items():
            graph[first][second] = conductance
            graph[second][first] = conductance
        return graph

    def fingers(self) -> dict[tuple, int]:
        counts: dict[tuple, int] = defaultdict(int)
        for device in self.devices:
            counts[device.size()] += device.count
        return dict(counts)


SCALE  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


def _number(element: surgery.Element) -> float:
    try:
        match = NUMBER.match(element.rest[0])
        value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    except (IndexError, AttributeError, ValueError):
        raise ReductionError(f"line {element.number}: {element.name} has no value that is read: "
                             f"{element.line()}") from None
    if not math.isfinite(value) or value <= 0:
        raise ReductionError(f"line {element.number}: {element.name} = {element.rest[0]}")
    return value


def read(text: str, cell: str) -> Circuit:
    """The extracted subcircuit of one cell; only kit devices (X), wiring R and coupling C are read."""
    try:
        netlist = surgery.parse(text)
    except surgery.SurgeryError as error:
        raise ReductionError(str(error)) from None
    if cell not in netlist.subckts:
        raise ReductionError(f"subcircuit {cell} is missing, the netlist defines {', '.join(sorted(netlist.subckts))}")
    subckt = netlist.subckts[cell]
    circuit = Circuit(cell, list(subckt.ports))
    for element in subckt.elements:
        if element.kind == "x":
            params = []
            for token in element.params:
                key, equal, value = token.partition("=")
                if not equal or not key or not value:
                    raise ReductionError(f"line {element.number}: {element.name} has a parameter that is not "
                                         f"read: {token}")
                params.append((key.lower(), value))
            circuit.devices.append(Device(element.name, element.model, list(element.nodes), params))
        elif element.kind == "r":
            value = _number(element)
            first, second = element.nodes
            if surgery.GLOBAL & {first, second}:
                circuit.grounded.append(element)
            elif first == second:
                raise ReductionError(f"line {element.number}: {element.name} has both ends on {first}")
            else:
                key = (min(first, second), max(first, second))
                circuit.wires[key] = circuit.wires.get(key, 0.0) + 1.0 / value
        elif element.kind == "c":
            _number(element)
            circuit.capacitors.append(element)
        else:
            raise ReductionError(f"line {element.number}: {element.name} is neither a kit device, a wire nor a "
                                 f"capacitor: {element.line()}")
    if not circuit.devices:
        raise ReductionError(f"subcircuit {cell} holds no device")
    return circuit


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

class Joins:
    """Union of nodes. The first one named stays the representative, unless only the other is labelled (a
    name without '__'), because benches read and break nets by their labelled nodes."""

    def __init__(self):
        self.parent: dict[str, str] = {}

    def find(self, node: str) -> str:
        root = node
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        while self.parent.get(node, node) != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, keep: str, other: str) -> None:
        keep, other = self.find(keep), self.find(other)
        if keep != other:
            if "__" in keep and "__" not in other:
                keep, other = other, keep
            self.parent[other] = keep


def _nodes(circuit: Circuit) -> set[str]:
    nodes = set(circuit.ports)
    for device in circuit.devices:
        nodes.update(device.nodes)
    for element in circuit.capacitors + circuit.grounded:
        nodes.update(node for node in element.nodes if node not in surgery.GLOBAL)
    for first, second in circuit.wires:
        nodes.update((first, second))
    return nodes


def pieces_of(circuit: Circuit) -> dict[str, str]:
    """The wired piece of every node, named by one node of it."""
    joins = Joins()
    for first, second in circuit.wires:
        joins.join(first, second)
    return {node: joins.find(node) for node in _nodes(circuit)}


def nets(circuit: Circuit) -> dict[str, str]:
    """The net of every node: the part before '__' of its name, which every node wired to it shares."""
    names = {}
    groups: dict[str, list[str]] = defaultdict(list)
    for node, piece in pieces_of(circuit).items():
        groups[piece].append(node)
    for members in groups.values():
        labels = sorted({member.split("__")[0] for member in members})
        if len(labels) > 1:
            raise ReductionError(f"wiring joins nodes of the nets {', '.join(labels)}")
        for member in members:
            names[member] = labels[0]
    return names


def references(circuit: Circuit, piece_of: dict[str, str]) -> dict[str, str]:
    """The node against which every wired piece is measured: its first port, else its labelled node, else the
    first device terminal on it."""
    chosen: dict[str, str] = {}
    for port in circuit.ports:
        chosen.setdefault(piece_of[port], port)
    for node, piece in piece_of.items():
        if "__" not in node:
            chosen.setdefault(piece, node)
    for device in circuit.devices:
        for node in device.nodes:
            chosen.setdefault(piece_of[node], node)
    for node, piece in sorted(piece_of.items()):
        chosen.setdefault(piece, node)
    return chosen


def voltages(graph: dict[str, dict[str, float]], piece_of: dict[str, str], reference: dict[str, str],
             injected: dict[str, float]) -> dict[str, float]:
    """Node voltages of the wiring alone, each wired piece against its reference, with currents injected."""
    members: dict[str, list[str]] = defaultdict(list)
    for node in set(graph) | set(injected):
        if node not in surgery.GLOBAL:
            members[piece_of[node]].append(node)
    result: dict[str, float] = {}
    for net, nodes in members.items():
        base = reference[net]
        others = sorted(node for node in nodes if node != base)
        result[base] = 0.0
        if not others:
            continue
        index = {node: position for position, node in enumerate(others)}
        rows, columns, values = [], [], []
        for node in others:
            row = index[node]
            total = 0.0
            for neighbour, conductance in graph.get(node, {}).items():
                total += conductance
                if neighbour in index:
                    rows.append(row)
                    columns.append(index[neighbour])
                    values.append(-conductance)
            rows.append(row)
            columns.append(row)
            values.append(total)
        matrix = coo_matrix((values, (rows, columns)), shape=(len(others), len(others))).tocsc()
        rhs = np.array([injected.get(node, 0.0) for node in others])
        if not rhs.any():
            result.update(dict.fromkeys(others, 0.0))
            continue
        solution = np.atleast_1d(spsolve(matrix, rhs))
        if not np.all(np.isfinite(solution)):
            raise ReductionError(f"the wiring of {base} is not connected")
        result.update(zip(others, solution.tolist()))
    return result


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def eliminate(graph: dict[str, dict[str, float]], candidates: set[str], degree: int,
              strongest: dict[str, str] | None = None) -> int:
    """Star-mesh transformation of the candidates, lowest degree first, while the lowest is within degree.
    With strongest, each removed node's neighbour of largest conductance is recorded there."""
    heap = [(len(graph[node]), node) for node in candidates if node in graph]
    heapq.heapify(heap)
    removed = 0
    while heap:
        size, node = heapq.heappop(heap)
        if node not in graph:
            continue
        neighbours = graph[node]
        if len(neighbours) != size:
            heapq.heappush(heap, (len(neighbours), node))
            continue
        if size > degree:
            break
        if strongest is not None and neighbours:
            strongest[node] = max(sorted(neighbours), key=lambda other: neighbours[other])
        del graph[node]
        total = sum(neighbours.values())
        items = sorted(neighbours.items())
        for other, _ in items:
            del graph[other][node]
        for first in range(len(items)):
            name, conductance = items[first]
            row = graph[name]
            for second in range(first + 1, len(items)):
                other, more = items[second]
                added = conductance * more / total
                row[other] = row.get(other, 0.0) + added
                graph[other][name] = graph[other].get(name, 0.0) + added
        for other, _ in items:
            if other in candidates:
                heapq.heappush(heap, (len(graph[other]), other))
        removed += 1
    return removed


def drop(graph: dict[str, dict[str, float]], rho: float) -> int:
    """Removes each resistor that a path of two other resistors joins with at most 1/rho of its resistance,
    the largest first."""
    edges = sorted((conductance, first, second) for first, row in graph.items()
                   for second, conductance in row.items() if first < second)
    dropped = 0
    for conductance, first, second in edges:
        row, other = graph[first], graph[second]
        if second not in row:
            continue
        limit = 1.0 / (rho * conductance)
        small, large = (row, other) if len(row) <= len(other) else (other, row)
        for middle, near in small.items():
            if middle in (first, second):
                continue
            far = large.get(middle)
            if far is not None and 1.0 / near + 1.0 / far <= limit:
                del row[second]
                del other[first]
                dropped += 1
                break
    return dropped


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

@dataclass
class Terminal:
    device: str
    terminal: str
    net: str
    node: str
    currents: tuple[float, ...]


@dataclass
class Result:
    circuit: Circuit
    steps: list[tuple[str, int, int, int]]
    errors: dict[str, tuple[float, str, str]]
    joined: int
    dummies: int
    rho: float
    degree: int

    @property
    def worst(self) -> tuple[str, float, str, str]:
        net = max(sorted(self.errors), key=lambda name: self.errors[name][0])
        return (net, *self.errors[net])


def _protected(circuit: Circuit) -> set[str]:
    kept = set(circuit.ports)
    for device in circuit.devices:
        kept.update(device.nodes)
    for element in circuit.capacitors + circuit.grounded:
        kept.update(element.nodes)
    return kept - surgery.GLOBAL


def _bulk_only(circuit: Circuit, graph: dict[str, dict[str, float]]) -> set[str]:
    """Pieces on which every device terminal is a bulk terminal."""
    bulk, other = set(), set(circuit.ports)
    for device in circuit.devices:
        position = BULK.get(device.kind)
        for index, node in enumerate(device.nodes):
            (bulk if index == position else other).add(node)
    for element in circuit.capacitors + circuit.grounded:
        other.update(element.nodes)
    return {node for node in bulk - other if node in graph and "__" in node}


def _count(graph: dict[str, dict[str, float]]) -> tuple[int, int]:
    return len(graph), sum(len(row) for row in graph.values()) // 2


def _oriented(device: Device, net_of: dict[str, str]) -> tuple[tuple, bool]:
    """A finger's group key, and whether its drain and source must be swapped to match the group."""
    model = device.size()
    if device.kind != "mos":
        return (model, device.kind, *(net_of[node] for node in device.nodes)), False
    drain, gate, source, body = (net_of[node] for node in device.nodes)
    flipped = drain > source
    if flipped:
        drain, source = source, drain
    return (model, device.kind, drain, gate, source, body), flipped


def _flip(device: Device) -> Device:
    drain, gate, source, body = device.nodes
    params = [(SWAPPED.get(key, key), value) for key, value in device.params]
    return Device(device.name, device.model, [source, gate, drain, body], params, device.count)


def _average(fingers: list[Device]) -> list[tuple[str, str]]:
    params = []
    for key, value in fingers[0].params:
        if key in AVERAGED:
            values = [float(finger.param(key) or 0) for finger in fingers]
            value = f"{sum(values) / len(values):.6g}"
        params.append((key, value))
    return params


def _clusters(fingers: list[Device], level: dict[str, tuple[float, ...]], span: float) -> list[list[Device]]:
    """Fingers in runs whose pieces, terminal by terminal and in every state, lie within span volts."""
    def key(finger: Device) -> tuple:
        return tuple(level[node][0] for node in finger.nodes)

    ordered = sorted(fingers, key=lambda finger: (key(finger), finger.name))
    clusters: list[list[Device]] = []
    for finger in ordered:
        if clusters:
            trial = clusters[-1] + [finger]
            fits = all(max(level[member.nodes[index]][state] for member in trial)
                       - min(level[member.nodes[index]][state] for member in trial) <= span
                       for index in range(len(finger.nodes)) for state in range(len(level[finger.nodes[0]])))
            if fits:
                clusters[-1].append(finger)
                continue
        clusters.append([finger])
    return clusters


def _every_current(circuit: Circuit, currents: dict[str, list[list[float]]]) -> None:
    missing = [device.name for device in circuit.devices if device.name not in currents]
    if missing:
        raise ReductionError(f"no DC current for {len(missing)} devices, {', '.join(missing[:5])}")


def reduce(circuit: Circuit, currents: dict[str, list[list[float]]], rho: float = RHO, degree: int = DEGREE,
           span_mv: float = SPAN_MV, states: list[str] | None = None) -> Result:
    """The four steps, and each net's worst terminal error in mV.

    currents gives, for every device, the DC current into each terminal in every state (A), as
    currents[name][state][terminal]."""
    _every_current(circuit, currents)
    net_of = nets(circuit)
    piece_of = pieces_of(circuit)
    reference = references(circuit, piece_of)
    graph = circuit.adjacency()
    for node in _protected(circuit):
        graph.setdefault(node, {})
    count = len(next(iter(currents.values())))
    names = list(states) if states else [str(state) for state in range(count)]
    states = count
    steps = [("extracted", *_count(graph), len(circuit.devices))]

    # currents and voltages of the extraction
    injected = [defaultdict(float) for _ in range(states)]
    for device in circuit.devices:
        for state in range(states):
            for node, current in zip(device.nodes, currents[device.name][state]):
                injected[state][node] -= current
    before = [voltages(graph, piece_of, reference, injected[state]) for state in range(states)]
    level = {node: tuple(before[state].get(node, 0.0) for state in range(states)) for node in net_of}

    # 1: wire nodes
    kept = _protected(circuit) | {node for node in graph if "__" not in node}
    eliminate(graph, {node for node in graph if node not in kept}, degree)
    steps.append(("wire nodes removed", *_count(graph), len(circuit.devices)))

    # 2: bulk-only pieces, their bulk terminals tied to the strongest neighbour
    strongest: dict[str, str] = {}
    eliminate(graph, _bulk_only(circuit, graph), degree, strongest)
    moved = Joins()
    for node, neighbour in strongest.items():
        moved.parent[node] = neighbour
    steps.append(("bulk pieces removed", *_count(graph), len(circuit.devices)))

    # 3: resistors bridged by two
    drop(graph, rho)
    steps.append((f"two-resistor paths under 1/{rho:g} dropped", *_count(graph), len(circuit.devices)))

    # 4: fingers of one device
    span = span_mv * 1e-3
    groups: dict[tuple, list[Device]] = defaultdict(list)
    order = {device.name: position for position, device in enumerate(circuit.devices)}
    for device in circuit.devices:
        device = Device(device.name, device.model, [moved.find(node) for node in device.nodes], device.params)
        key, flipped = _oriented(device, net_of)
        groups[key].append(_flip(device) if flipped else device)
    pieces = Joins()
    devices, joined, dummies = [], 0, 0
    for key, fingers in groups.items():
        kind = key[1]
        if kind != "mos" or len(fingers) == 1:
            devices.extend(fingers)
            continue
        dummy = key[2] == key[4]
        runs = [fingers] if dummy else _clusters(fingers, level, span)
        for run in runs:
            run = sorted(run, key=lambda finger: order[finger.name])
            if len(run) == 1:
                devices.extend(run)
                continue
            if dummy:
                dummies += len(run)
            else:
                joined += len(run)
                for finger in run[1:]:
                    for mine, theirs in zip(run[0].nodes, finger.nodes):
                        pieces.join(mine, theirs)
            devices.append(Device(run[0].name, run[0].model, list(run[0].nodes), _average(run), len(run)))

    # joined pieces become one node
    if pieces.parent:
        merged: dict[str, dict[str, float]] = defaultdict(dict)
        for node, row in graph.items():
            first = pieces.find(node)
            merged.setdefault(first, {})
            for other, conductance in row.items():
                second = pieces.find(other)
                if first != second:
                    merged[first][second] = merged[first].get(second, 0.0) + conductance
        graph = dict(merged)
    for device in devices:
        device.nodes = [pieces.find(node) for node in device.nodes]
    capacitors = []
    for element in circuit.capacitors:
        nodes = [pieces.find(node) for node in element.nodes]
        capacitors.append(surgery.Element(element.number, element.name, nodes, element.rest))
    wires = {(first, second): conductance for first, row in graph.items() for second, conductance in row.items()
             if first < second}
    reduced = Circuit(circuit.cell, circuit.ports, devices, wires, capacitors, circuit.grounded)
    steps.append(("fingers joined", *_count(graph), len(devices)))
    check(circuit, reduced)

    # every terminal of every device that carries current or senses a voltage, against the extraction
    after_injected = [defaultdict(float) for _ in range(states)]
    terminals = []
    for device in circuit.devices:
        labels = TERMINALS.get(device.kind, tuple(str(index) for index in range(len(device.nodes))))
        dummy = device.kind == "mos" and net_of[device.nodes[0]] == net_of[device.nodes[2]]
        for index, node in enumerate(device.nodes):
            if node in surgery.GLOBAL:
                continue
            new = pieces.find(moved.find(node))
            flows = tuple(currents[device.name][state][index] for state in range(states))
            for state in range(states):
                after_injected[state][new] -= flows[state]
            if not dummy:
                terminals.append(Terminal(device.name, labels[index], net_of[node], node, flows))
    moved_reference = {piece: pieces.find(moved.find(node)) for piece, node in reference.items()}
    after = [voltages(graph, piece_of, moved_reference, after_injected[state]) for state in range(states)]

    errors: dict[str, tuple[float, str, str]] = {}
    for terminal in terminals:
        new = pieces.find(moved.find(terminal.node))
        for state in range(states):
            error = abs(after[state][new] - before[state][terminal.node]) * 1e3
            if terminal.net not in errors or error > errors[terminal.net][0]:
                errors[terminal.net] = (error, f"{terminal.device}.{terminal.terminal}", names[state])
    for net in set(net_of.values()):
        errors.setdefault(net, (0.0, "", ""))
    return Result(reduced, steps, errors, joined, dummies, rho, degree)


def check(original: Circuit, reduced: Circuit) -> None:
    """The reduction keeps every port, capacitor and finger."""
    if reduced.ports != original.ports:
        raise ReductionError(f"the ports changed from {' '.join(original.ports)} to {' '.join(reduced.ports)}")
    if len(reduced.capacitors) != len(original.capacitors):
        raise ReductionError(f"the capacitor count changed from {len(original.capacitors)} to "
                             f"{len(reduced.capacitors)}")
    if reduced.fingers() != original.fingers():
        before, after = original.fingers(), reduced.fingers()
        changed = sorted(str(key) for key in set(before) | set(after) if before.get(key) != after.get(key))
        raise ReductionError(f"the device count changed for {', '.join(changed)}")


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def spice(result: Result, source: str, generator: str) -> str:
    circuit = result.circuit
    lines = [f"* {circuit.cell}, reduced from {source}",
             f"* generated by {generator}; do not edit",
             f"* rho {result.rho:g}, degree limit {result.degree}, {len(circuit.devices)} instances",
             " ".join([".subckt", circuit.cell, *circuit.ports])]
    lines.extend(device.line() for device in circuit.devices)
    for number, ((first, second), conductance) in enumerate(sorted(circuit.wires.items())):
        lines.append(f"Rr{number} {first} {second} {1.0 / conductance:.6g}")
    lines.extend(element.line() for element in circuit.grounded)
    lines.extend(element.line() for element in circuit.capacitors)
    lines.append(f".ends {circuit.cell}")
    return "\n".join(lines) + "\n"


def report(result: Result, limit_mv: float = LIMIT_MV) -> list[str]:
    lines = [f"{'step':<40} {'nodes':>8} {'resistors':>10} {'instances':>10}"]
    for name, nodes, resistors, instances in result.steps:
        lines.append(f"{name:<40} {nodes:>8} {resistors:>10} {instances:>10}")
    lines.append(f"fingers joined {result.joined}, dummies merged {result.dummies}")
    lines.append(f"{'net':<40} {'worst terminal':<28} {'state':>5} {'error_mv':>10}")
    for net in sorted(result.errors, key=lambda name: (-result.errors[name][0], name)):
        error, terminal, state = result.errors[net]
        flag = "  over" if error > limit_mv else ""
        lines.append(f"{net:<40} {terminal or '-':<28} {state or '-':>5} {error:>10.4f}{flag}")
    return lines


def refuse(result: Result, limit_mv: float = LIMIT_MV) -> None:
    net, error, terminal, state = result.worst
    if error > limit_mv:
        raise ReductionError(f"net {net}: terminal {terminal} moves by {error:.4f} mV in state {state}, "
                             f"over {limit_mv:g} mV")


# ------------------------------------------------------------------------------
# Currents of the schematic
# ------------------------------------------------------------------------------

def _signature(model: tuple, kind: str, nets: list[str]) -> tuple:
    if kind == "mos":
        drain, gate, source, body = nets
        return (model, frozenset((drain, source)), gate, body)
    if kind == "res":
        first, second, body = nets
        return (model, frozenset((first, second)), body)
    return (model, tuple(nets))


def _wild(signature: tuple, known: set[str]) -> tuple:
    """The signature with every net that the schematic does not name left open."""
    def one(part):
        if isinstance(part, frozenset):
            return frozenset(net if net in known else None for net in part)
        if isinstance(part, str):
            return part if part in known else None
        return part
    return (signature[0], *(one(part) for part in signature[1:]))


def match_currents(circuit: Circuit, record: dict) -> tuple[dict[str, list[list[float]]], list[str]]:
    """The schematic's terminal currents on the extraction's devices, by model, size and nets.

    A finger whose nets the schematic does not all name (the inner nodes of a resistor string) takes the
    largest current of the fingers that agree on the named ones. Returns the currents and the states."""
    try:
        states = list(record["states"])
        schematic = [(Device(entry["name"], entry["model"], list(entry["nets"]),
                             [("w", repr(float(entry["w"]))), ("l", repr(float(entry["l"])))]),
                      [[float(value) for value in entry["currents"][state]] for state in states])
                     for entry in record["devices"]]
    except (KeyError, TypeError, ValueError) as error:
        raise ReductionError(f"the currents are not read: {error!r}") from None
    if not states or not schematic:
        raise ReductionError("the currents hold no state or no device")

    # sizes must agree, or the currents belong to another design
    counts: dict[tuple, int] = defaultdict(int)
    for device, _ in schematic:
        counts[device.size()] += 1
    if dict(counts) != circuit.fingers():
        raise ReductionError("the schematic of the currents and the extraction differ in their devices")

    net_of = nets(circuit)
    known = {net for device, _ in schematic for net in device.nodes} & set(net_of.values())
    exact: dict[tuple, list] = defaultdict(list)
    loose: dict[tuple, list] = defaultdict(list)
    for device, flows in schematic:
        signature = _signature(device.size(), device.kind, device.nodes)
        exact[signature].append((device, flows))
        loose[_wild(signature, known)].append((device, flows))

    def oriented(device: Device, nets_here: list[str], flows: list[list[float]]) -> list[list[float]]:
        if device.kind == "mos" and device.nodes[0] != nets_here[0] and device.nodes[2] == nets_here[0]:
            return [[state[2], state[1], state[0], state[3]] for state in flows]
        if device.kind == "res" and device.nodes[0] != nets_here[0] and device.nodes[1] == nets_here[0]:
            return [[state[1], state[0], state[2]] for state in flows]
        return flows

    currents: dict[str, list[list[float]]] = {}
    for device in circuit.devices:
        nets_here = [net_of[node] for node in device.nodes]
        if device.kind == "cap":
            currents[device.name] = [[0.0] * len(device.nodes) for _ in states]
            continue
        signature = _signature(device.size(), device.kind, nets_here)
        found = exact.get(signature)
        if found:
            flows = [oriented(match, nets_here, values) for match, values in found]
            currents[device.name] = [[sum(flow[state][index] for flow in flows) / len(flows)
                                      for index in range(len(nets_here))] for state in range(len(states))]
            continue
        found = loose.get(_wild(signature, known))
        if not found:
            raise ReductionError(f"{device.name} ({device.model}, nets {' '.join(nets_here)}) matches no device "
                                 f"of the schematic")
        largest = max(found, key=lambda item: (max(abs(value) for state in item[1] for value in state),
                                                item[0].name))
        currents[device.name] = oriented(largest[0], nets_here, largest[1])
    return currents, states
