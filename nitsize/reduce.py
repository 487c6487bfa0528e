"""Reduced extraction of a drawn cell"""

import math
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from nitsize import parasitics
from nitsize.parasitics import ParasiticsError

DEFAULT_NETLIST = "build/extracted/{cell}.spice"
DEFAULT_OUTPUT = "build/reduced/{cell}.spice"

# Join kept nodes of one piece of a net whose potentials, with the fingers
# drawing their current, lie within this share of the lower one. The
# comparison with Magic's full netlist in doc/extraction.rst chose it.
JOIN_RATIO = 0.05

# Junction parameters that merged fingers share out evenly, and the count
# that multiplies them. Merged fingers are written as one device of m equal
# fingers rather than of their summed width and finger count, since ngspice's
# operating point failed on the block with the summed form
# (doc/extraction.rst).
JUNCTIONS = ("ad", "as", "pd", "ps")
MULTIPLIER = "m"

# Significant digits under which two resistors count as equal
EQUAL_DIGITS = 6

# Scale of each written parameter
SCALES = {"w": ("u", 1e-6), "l": ("u", 1e-6), "pd": ("u", 1e-6), "ps": ("u", 1e-6),
          "ad": ("p", 1e-12), "as": ("p", 1e-12)}


class ReduceError(ParasiticsError):
    """An extracted netlist that cannot be reduced."""


@dataclass
class Finger:
    """One device: its kind, terminal nodes and parameters in order, sizes in SI units."""
    name: str
    kind: str
    nodes: list
    parameters: dict

    def is_mos(self):
        return self.kind in parasitics.MOS_KINDS


@dataclass
class Counts:
    devices: int
    resistors: int
    capacitors: int
    farads: float


@dataclass
class Report:
    cell: str
    before: Counts
    after: Counts
    dropped_farads: float = 0.0
    dropped_capacitors: int = 0
    joined: int = 0
    merged: int = 0


@dataclass
class Network:
    """The extraction as it is reduced: devices, wire resistors by index, ties and capacitors."""
    cell: str
    ports: tuple
    fingers: list
    resistors: dict
    ties: list
    capacitors: list
    links: dict = field(default_factory=lambda: defaultdict(set))
    next_index: int = 0
    dropped_farads: float = 0.0
    dropped_capacitors: int = 0
    joined: int = 0
    merged: int = 0

    # Add and remove wire resistors
    def add(self, first, second, ohms):
        index = self.next_index
        self.next_index += 1
        self.resistors[index] = (first, second, ohms)
        self.links[first].add(index)
        self.links[second].add(index)
        return index

    def remove(self, index):
        first, second, _ = self.resistors.pop(index)
        self.links[first].discard(index)
        self.links[second].discard(index)

    def other_end(self, index, node):
        first, second, _ = self.resistors[index]
        return second if first == node else first

    # Name the nodes that stay
    def terminal_counts(self):
        counts = defaultdict(int)
        for finger in self.fingers:
            for node in finger.nodes:
                counts[node] += 1
        return counts

    def fixed_nodes(self):
        fixed = set(self.ports) | {"0"}
        for tie in self.ties:
            fixed.update(tie[:2])
        for finger in self.fingers:
            fixed.update(finger.nodes)
        return fixed

    # Move one node's capacitors onto another
    def move_capacitors(self, old, new):
        kept = []
        for first, second, farads in self.capacitors:
            first = new if first == old else first
            second = new if second == old else second
            if first == second:
                self.dropped_farads += farads
                self.dropped_capacitors += 1
                continue
            kept.append((first, second, farads))
        self.capacitors = kept

    # Join node old into node new
    def join(self, old, new):
        for index in list(self.links.pop(old, ())):
            first, second, ohms = self.resistors.pop(index)
            self.links[first].discard(index)
            self.links[second].discard(index)
            first = new if first == old else first
            second = new if second == old else second
            if first != second:
                self.add(first, second, ohms)
        for finger in self.fingers:
            finger.nodes = [new if node == old else node for node in finger.nodes]
        self.ties = [(new if a == old else a, new if b == old else b, ohms) for a, b, ohms in self.ties]
        self.move_capacitors(old, new)


# Read the extraction into a network
def read(path, cell):
    extraction = parasitics.read_extraction(path, cell)
    fingers = [Finger(part.name, part.kind, list(part.nodes), _parameters(part)) for part in extraction.devices]
    network = Network(cell, extraction.ports, fingers, {}, [], [])
    for part in extraction.resistors:
        first, second = (parasitics.net_of(node) for node in part.nodes)
        if first != second:
            raise ReduceError(f"{part.statement.where}: wire resistor {part.name} would join the nets {first} "
                              f"and {second}")
        if part.value <= 0:
            raise ReduceError(f"{part.statement.where}: wire resistor {part.name} has no resistance")
        if part.nodes[0] != part.nodes[1]:
            network.add(*part.nodes, part.value)
    network.ties = [(*part.nodes, part.value) for part in extraction.ties]
    network.capacitors = [(*part.nodes, part.value) for part in extraction.capacitors]
    return network


# Read every parameter of a device line, numbers in SI units
def _parameters(part):
    values = {}
    for text in part.statement.fields:
        if "=" not in text:
            continue
        key, _, value = text.partition("=")
        values[key.lower()] = parasitics.number(value, part.statement.where)
    if part.kind in parasitics.MOS_KINDS:
        values.setdefault("ng", 1.0)
    return values


# Count what the network holds
def counts(network):
    farads = sum(value for *_, value in network.capacitors)
    resistors = len(network.resistors) + len(network.ties)
    return Counts(len(network.fingers), resistors, len(network.capacitors), farads)


# Combine parallel resistors
def combine_parallel(network):
    changed = False
    by_pair = defaultdict(list)
    for index, (first, second, _) in network.resistors.items():
        by_pair[frozenset((first, second))].append(index)
    for indices in by_pair.values():
        if len(indices) < 2:
            continue
        first, second, _ = network.resistors[indices[0]]
        conductance = sum(1.0 / network.resistors[index][2] for index in indices)
        for index in indices:
            network.remove(index)
        network.add(first, second, 1.0 / conductance)
        changed = True
    return changed


# Remove inner nodes at the end or middle of a chain
def collapse_chains(network):
    """Drop a dangling inner node's resistor and sum a chain's two resistors at each inner node.

    An inner node is no port, device terminal or tie. Its capacitors move to
    the neighbour across the smaller resistor.
    """
    changed = False
    fixed = network.fixed_nodes()
    for node in list(network.links):
        indices = network.links.get(node, set())
        if node in fixed or not indices or len(indices) > 2:
            continue
        if len(indices) == 1:
            index = next(iter(indices))
            neighbour = network.other_end(index, node)
            network.remove(index)
            network.move_capacitors(node, neighbour)
            network.links.pop(node, None)
            changed = True
            continue
        first, second = sorted(indices)
        ends = [network.other_end(index, node) for index in (first, second)]
        if ends[0] == ends[1]:
            continue
        ohms = [network.resistors[index][2] for index in (first, second)]
        network.remove(first)
        network.remove(second)
        network.add(ends[0], ends[1], ohms[0] + ohms[1])
        network.move_capacitors(node, ends[0] if ohms[0] <= ohms[1] else ends[1])
        network.links.pop(node, None)
        changed = True
    return changed


# Find each wire network's pieces
def _components(network):
    """Return the node lists of the wire resistors' connected pieces."""
    starts = [node for node in sorted(network.links) if network.links[node]]
    return parasitics.connected_groups(
        starts, lambda node: [network.other_end(index, node) for index in network.links[node]])


# Build a piece's conductance matrix
def _laplacian(network, piece):
    place = {node: position for position, node in enumerate(piece)}
    laplacian = np.zeros((len(piece), len(piece)))
    for node in piece:
        for index in network.links[node]:
            other = network.other_end(index, node)
            conductance = 1.0 / network.resistors[index][2]
            laplacian[place[node], place[node]] += conductance
            laplacian[place[node], place[other]] -= conductance
    return laplacian, place


# Share out the current that each channel terminal draws
def _draws(network, place):
    """Each drain and source draws current in proportion to its width; the shares sum to one."""
    draws = np.zeros(len(place))
    for finger in network.fingers:
        if not finger.is_mos():
            continue
        for position in (0, 2):
            node = finger.nodes[position]
            if node in place:
                draws[place[node]] += finger.parameters.get("w", 0.0) * finger.parameters.get(MULTIPLIER, 1.0)
    return draws / draws.sum() if draws.sum() else draws


# Solve a piece's potentials with every channel terminal drawing its share
def _potentials(laplacian, draws, anchors):
    """Return the potential of each node of the piece, in volts per ampere drawn in all.

    The anchors return the current. This is how the fingers of one device
    load a rail, so nodes of equal potential carry no current between them
    when joined. A piece with no channel terminal draws nothing, and all of
    its nodes stand at the anchors' potential.
    """
    potentials = np.zeros(len(draws))
    if not draws.sum():
        return potentials
    free = [position for position in range(len(draws)) if position not in set(anchors)]
    potentials[free] = np.linalg.solve(laplacian[np.ix_(free, free)], draws[free])
    return potentials


# Join kept pieces of a net that stand at one potential
def join_close(network, ratio=JOIN_RATIO):
    """Join kept nodes of a piece into groups whose potentials differ by at most ratio of the lowest.

    The potentials are those with the fingers drawing their current to the
    piece's ports. Joining nodes of equal potential moves no current, and a
    long route of small resistors has a potential that grows along it, so it
    is never joined whole. Ports are never joined. A piece without a port
    carries currents between its own terminals whose directions the
    reduction does not know, such as the sense current of MS along the
    block's PG, so its terminals stay apart.
    """
    changed = False
    fixed = network.fixed_nodes()
    ports = set(network.ports) | {"0"}
    for piece in _components(network):
        kept = [node for node in piece if node in fixed]
        if len(kept) < 2:
            continue
        port_nodes = [node for node in kept if node in ports]
        if not port_nodes:
            continue
        laplacian, place = _laplacian(network, piece)
        positions = [place[node] for node in kept]
        anchors = [place[node] for node in port_nodes]
        potentials = _potentials(laplacian, _draws(network, place), anchors)[positions]
        spreads = np.abs(potentials[:, None] - potentials[None, :])

        # Group greedily, closest pairs first, on the group's whole spread
        groups = {member: [member] for member in range(len(kept))}
        owner = list(range(len(kept)))
        upper = np.triu_indices(len(kept), 1)
        for first, second in sorted(zip(*upper), key=lambda pair: (spreads[pair], pair)):
            left, right = owner[first], owner[second]
            if left == right:
                continue
            members = groups[left] + groups[right]
            if any(kept[member] in ports for member in members):
                continue
            if spreads[np.ix_(members, members)].max() > ratio * potentials[members].min():
                continue
            for member in groups.pop(right):
                owner[member] = left
            groups[left] = members

        # Short each group onto its first node
        for members in groups.values():
            if len(members) < 2:
                continue
            target = kept[min(members)]
            for member in sorted(members):
                if kept[member] != target:
                    network.join(kept[member], target)
                    network.joined += 1
            changed = True
    return changed


# Key a device terminal by its node, or by its private resistor
def _terminal(network, node, counts, fixed_other):
    """A node that only this terminal and one resistor touch is seen through that resistor."""
    indices = network.links.get(node, set())
    if counts[node] == 1 and node not in fixed_other and len(indices) == 1:
        index = next(iter(indices))
        ohms = network.resistors[index][2]
        return ("through", network.other_end(index, node), float(f"{ohms:.{EQUAL_DIGITS}g}")), index
    return ("at", node), None


# Merge fingers that share their nets or reach one node through equal resistors
def merge_fingers(network):
    changed = False
    counts = network.terminal_counts()
    fixed_other = set(network.ports) | {"0"}
    for tie in network.ties:
        fixed_other.update(tie[:2])
    groups = defaultdict(list)
    for position, finger in enumerate(network.fingers):
        if not finger.is_mos():
            continue
        keys = [_terminal(network, node, counts, fixed_other) for node in finger.nodes]
        swapped = keys[2][0] < keys[0][0]
        if swapped:
            keys[0], keys[2] = keys[2], keys[0]
        size = tuple(sorted((key, value) for key, value in finger.parameters.items()
                            if key not in JUNCTIONS and key != MULTIPLIER))
        groups[(finger.kind, size, tuple(key for key, _ in keys))].append((position, swapped, keys))
    merged_away = set()
    for members in groups.values():
        if len(members) < 2:
            continue
        position, swapped, keys = members[0]
        kept = network.fingers[position]
        if swapped:
            _swap(kept)
        for other_position, other_swapped, other_keys in members[1:]:
            finger = network.fingers[other_position]
            if other_swapped:
                _swap(finger)
            _add_finger(kept, finger)

            # Join each private node into the kept finger's
            for (label, index), (_, other_index) in zip(keys, other_keys):
                if index is None:
                    continue
                private = _private_end(network, index, label[1])
                other_private = _private_end(network, other_index, label[1])
                network.remove(other_index)
                network.links.pop(other_private, None)
                network.move_capacitors(other_private, private)
            merged_away.add(other_position)
            network.merged += 1

        # Put the merged fingers behind their parallel resistance
        for label, index in keys:
            if index is None:
                continue
            first, second, ohms = network.resistors[index]
            network.remove(index)
            network.add(first, second, ohms / len(members))
        changed = True
    network.fingers = [finger for position, finger in enumerate(network.fingers) if position not in merged_away]
    return changed


# Add one device's fingers to another's
def _add_finger(kept, finger):
    """Share the junctions of both evenly over their summed count."""
    count, other = kept.parameters.get(MULTIPLIER, 1.0), finger.parameters.get(MULTIPLIER, 1.0)
    for key in JUNCTIONS:
        total = kept.parameters.get(key, 0.0) * count + finger.parameters.get(key, 0.0) * other
        kept.parameters[key] = total / (count + other)
    kept.parameters[MULTIPLIER] = count + other


# Name the end of a private resistor away from the shared node
def _private_end(network, index, shared):
    first, second, _ = network.resistors[index]
    return first if second == shared else second


# Exchange a transistor's drain and source
def _swap(finger):
    finger.nodes[0], finger.nodes[2] = finger.nodes[2], finger.nodes[0]
    parameters = finger.parameters
    for drain, source in (("ad", "as"), ("pd", "ps")):
        if drain in parameters or source in parameters:
            parameters[drain], parameters[source] = parameters.get(source, 0.0), parameters.get(drain, 0.0)


# Reduce until nothing changes
def reduce_network(network, ratio=JOIN_RATIO):
    while True:
        changed = combine_parallel(network)
        changed |= collapse_chains(network)
        changed |= join_close(network, ratio)
        changed |= merge_fingers(network)
        if not changed:
            return network


# Write a number with the scale of its parameter
def _value(key, value):
    suffix, scale = SCALES.get(key, ("", 1.0))
    if key in ("ng", MULTIPLIER):
        return f"{round(value)}"
    return f"{value / scale:.6g}{suffix}"


# Write the reduced netlist
def netlist_text(network, source):
    lines = [f"* {network.cell}, reduced by nitsize from {source}",
             "* Generated by `nitsize reduce`; do not edit.",
             f".subckt {network.cell} {' '.join(network.ports)}"]
    for finger in network.fingers:
        words = " ".join(f"{key}={_value(key, value)}" for key, value in finger.parameters.items())
        lines.append(f"X{finger.name} {' '.join(finger.nodes)} {finger.kind} {words}")
    ordered = sorted(tuple(sorted(pair[:2])) + (pair[2],) for pair in network.resistors.values())
    lines += [f"Rw{number} {first} {second} {ohms:.6g}" for number, (first, second, ohms) in enumerate(ordered)]
    lines += [f"Rfloat{number} {first} {second} {ohms:.6g}" for number, (first, second, ohms) in enumerate(network.ties)]
    summed = defaultdict(float)
    for first, second, farads in network.capacitors:
        summed[tuple(sorted((first, second)))] += farads
    lines += [f"Cw{number} {first} {second} {farads:.6g}"
              for number, ((first, second), farads) in enumerate(sorted(summed.items()))]
    lines += [f".ends {network.cell}", ""]
    return "\n".join(lines)


# Reduce one cell's extraction and write it
def reduce_cell(cell, netlist=None, output=None, ratio=None):
    ratio = JOIN_RATIO if ratio is None else ratio
    if ratio < 0:
        raise ReduceError(f"the joining ratio {ratio:g} is below zero")
    netlist = Path(netlist or DEFAULT_NETLIST.format(cell=cell))
    output = Path(output or DEFAULT_OUTPUT.format(cell=cell))
    network = read(netlist, cell)
    before = counts(network)
    reduce_network(network, ratio)
    after = counts(network)
    capacitors = len({tuple(sorted(pair[:2])) for pair in network.capacitors})
    after = Counts(after.devices, after.resistors, capacitors, after.farads)
    if not math.isclose(before.farads, after.farads + network.dropped_farads, rel_tol=1e-9, abs_tol=1e-21):
        raise ReduceError(f"{netlist}: the reduction lost capacitance ({before.farads:.6g} F before, "
                          f"{after.farads + network.dropped_farads:.6g} F after)")
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(netlist_text(network, netlist.as_posix()))
    partial.replace(output)
    report = Report(cell, before, after, network.dropped_farads, network.dropped_capacitors, network.joined,
                    network.merged)
    print(summary(report, output))
    return report


# Summarise a reduction
def summary(report, output):
    before, after = report.before, report.after
    return (f"nitsize reduce: {report.cell}: devices {before.devices} to {after.devices}, resistors "
            f"{before.resistors} to {after.resistors}, capacitors {before.capacitors} to {after.capacitors}; "
            f"{after.farads * 1e15:.2f} fF kept, {report.dropped_farads * 1e15:.2f} fF dropped in "
            f"{report.dropped_capacitors} capacitors between joined pieces; wrote {output}")

