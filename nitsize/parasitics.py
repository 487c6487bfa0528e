"""Parasitics of the drawn cell"""

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DEFAULT_CELL = "ldo_ea"
DEFAULT_NETLIST = "build/extracted/ldo_ea.spice"
DEFAULT_SCHEMATIC = "build/netlist/ldo.spice"
DEFAULT_OUTPUT = "designs/ldo/parasitics_drawn.toml"

# Ground: node 0 of the extraction is the schematic's VSS
GROUND = "VSS"

# Rails on which an unmatched finger is a dummy
RAILS = ("VSS", "VIN")

# Device kinds and their terminal counts
MOS_KINDS = ("sg13_hv_nmos", "sg13_hv_pmos")
TERMINALS = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "rhigh": 3, "rppd": 3, "cap_cmim": 2}

# Parameters that each kind must carry in each netlist
EXTRACTED_PARAMETERS = {"mos": ("w", "l", "ad", "pd", "as", "ps"), "other": ("w", "l")}
SCHEMATIC_PARAMETERS = ("w", "l")

# Signoff's ties of floating nodes to 0
FLOATING_TIE = "rfloat"

# SPICE numbers and their scale suffixes
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Table precision: capacitances in fF, lengths in um and areas in um2, to three decimals
DECIMALS = 3
SMALLEST_FF = 0.0005

# Keys of a written table
SUMMARY_TEXTS = ("cell", "netlist", "schematic")
SUMMARY_COUNTS = ("capacitors", "dummies", "floating_nets", "matched_devices", "same_net_capacitors")
SUMMARY_FEMTOFARADS = ("floating_ff", "same_net_ff", "total_ff")
JUNCTION_VALUES = ("drain_area_um2", "drain_perimeter_um", "source_area_um2", "source_perimeter_um", "width_um")


class ParasiticsError(Exception):
    """An extracted netlist, schematic or parasitic table that cannot be read or matched."""


@dataclass(frozen=True)
class Statement:
    """One logical line of a netlist, continuations joined."""
    path: Path
    line: int
    fields: tuple

    @property
    def where(self):
        return f"{self.path}:{self.line}"


@dataclass(frozen=True)
class Device:
    """One device line: its name without the X, kind, terminal nodes and parameters in SI units."""
    name: str
    kind: str
    nodes: tuple
    parameters: dict
    statement: Statement


@dataclass(frozen=True)
class Element:
    """One resistor or capacitor line between two nodes."""
    name: str
    nodes: tuple
    value: float
    statement: Statement


@dataclass(frozen=True)
class Extraction:
    path: Path
    cell: str
    ports: tuple
    devices: tuple
    resistors: tuple
    ties: tuple
    capacitors: tuple


@dataclass(frozen=True)
class Schematic:
    cell: str
    nets: frozenset
    devices: tuple


@dataclass
class Junctions:
    """Drawn junctions of one transistor, summed over its fingers, in um and um2."""
    name: str
    fingers: int = 0
    width_um: float = 0.0
    drain_area_um2: float = 0.0
    drain_perimeter_um: float = 0.0
    source_area_um2: float = 0.0
    source_perimeter_um: float = 0.0


@dataclass(frozen=True)
class ParasiticTable:
    """A parasitic table as written: capacitances as {(a, b): farads} with a < b."""
    path: Path
    cell: str
    netlist: str
    schematic: str
    total_farads: float
    same_net_farads: float
    floating_farads: float
    counts: dict
    capacitances: dict
    devices: dict

    def capacitance(self, first, second):
        """Return the capacitance in farads between two nets, zero where the table has none."""
        return self.capacitances.get(tuple(sorted((first.upper(), second.upper()))), 0.0)


# Read a SPICE number
def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ParasiticsError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


# Name the net of a node
def net_of(node):
    return GROUND if node == "0" else node.split("__", 1)[0].upper()


# Read a netlist as logical lines
def statements(path, what):
    """Return the Statements of a SPICE file, comments and blank lines dropped, continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{path}: no such {what}")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ParasiticsError(f"{path}: cannot be read ({error})") from None
    result = []
    for line, text in enumerate(lines, 1):
        fields = tuple(text.split())
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            if not result:
                raise ParasiticsError(f"{path}:{line}: continuation line without a statement")
            continued = fields[0][1:]
            previous = result[-1]
            result[-1] = Statement(path, previous.line, previous.fields + ((continued,) if continued else ())
                                   + fields[1:])
            continue
        result.append(Statement(path, line, fields))
    return result


# Read a device line
def device(statement, wanted):
    """Return the Device of an X line; wanted maps a parameter class to the parameters it must carry."""
    fields = statement.fields
    positional = [field for field in fields if "=" not in field]
    assignments = fields[len(positional):]
    if any("=" not in field for field in assignments):
        raise ParasiticsError(f"{statement.where}: parameters of {fields[0]} do not all follow its nodes and kind")
    if len(positional) < 3:
        raise ParasiticsError(f"{statement.where}: {fields[0]} has too few fields")
    kind, nodes = positional[-1], tuple(positional[1:-1])
    if kind not in TERMINALS:
        raise ParasiticsError(f"{statement.where}: {fields[0]} is a {kind}, which no schematic device is; "
                              f"known kinds: {', '.join(TERMINALS)}")
    if len(nodes) != TERMINALS[kind]:
        raise ParasiticsError(f"{statement.where}: {fields[0]} has {len(nodes)} terminals, a {kind} "
                              f"{TERMINALS[kind]}")

    # Read the parameters that the matching needs
    texts = {}
    for field in assignments:
        key, _, text = field.partition("=")
        texts[key.lower()] = text
    parameters = {}
    for key in wanted["mos" if kind in MOS_KINDS else "other"]:
        if key not in texts:
            raise ParasiticsError(f"{statement.where}: {fields[0]} lacks {key}=")
        parameters[key] = number(texts[key], statement.where)
        if parameters[key] < 0:
            raise ParasiticsError(f"{statement.where}: {fields[0]} has {key}={texts[key]}, below zero")
    if "ng" in texts:
        parameters["ng"] = number(texts["ng"], statement.where)
    return Device(fields[0][1:], kind, nodes, parameters, statement)


# Read a resistor or capacitor line
def element(statement):
    fields = statement.fields
    if len(fields) < 4:
        raise ParasiticsError(f"{statement.where}: {fields[0]} has too few fields")
    if len(fields) > 4:
        raise ParasiticsError(f"{statement.where}: {fields[0]} has fields after its value: "
                              f"{' '.join(fields[4:])}")
    value = number(fields[3], statement.where)
    if value < 0:
        raise ParasiticsError(f"{statement.where}: {fields[0]} = {fields[3]} is below zero")
    return Element(fields[0], (fields[1], fields[2]), value, statement)


# Read the extracted netlist
def read_extraction(path, cell):
    """Return the Extraction of CELL from Magic's netlist.

    Any line but a comment, the sub-circuit's bounds and X, R and C lines is an error.
    """
    found = None
    inside = False
    devices, resistors, ties, capacitors = [], [], [], []
    for statement in statements(path, "extracted netlist"):
        head = statement.fields[0].lower()

        # Open and close the cell's sub-circuit
        if head == ".subckt":
            if inside or found is not None:
                raise ParasiticsError(f"{statement.where}: a second .subckt; the netlist must hold {cell} alone")
            if len(statement.fields) < 2 or statement.fields[1].lower() != cell.lower():
                name = statement.fields[1] if len(statement.fields) > 1 else "without a name"
                raise ParasiticsError(f"{statement.where}: .subckt {name} is not {cell}")
            found, inside = tuple(statement.fields[2:]), True
            continue
        if head == ".ends":
            if not inside:
                raise ParasiticsError(f"{statement.where}: .ends without a .subckt")
            inside = False
            continue
        if head[0] not in "xrc" or head.startswith("."):
            raise ParasiticsError(f"{statement.where}: cannot read {' '.join(statement.fields)!r}; "
                                  f"an extracted netlist holds X, R and C lines")
        if not inside:
            raise ParasiticsError(f"{statement.where}: {statement.fields[0]} stands outside .subckt {cell}")

        # Sort the lines
        if head[0] == "x":
            devices.append(device(statement, EXTRACTED_PARAMETERS))
            continue
        part = element(statement)
        if head[0] == "c":
            capacitors.append(part)
        elif head.startswith(FLOATING_TIE) and "0" in part.nodes:
            ties.append(part)
        else:
            resistors.append(part)
    if found is None:
        raise ParasiticsError(f"{path}: no .subckt {cell}")
    if inside:
        raise ParasiticsError(f"{path}: .subckt {cell} has no .ends")
    return Extraction(Path(path), cell, found, tuple(devices), tuple(resistors), tuple(ties), tuple(capacitors))


# Read the schematic's sub-circuit
def read_schematic(path, cell):
    """Return the Schematic of CELL: its nets, upper-case, and its device lines."""
    inside, done = False, False
    ports, devices = None, []
    for statement in statements(path, "schematic"):
        head = statement.fields[0].lower()
        if head == ".subckt" and len(statement.fields) > 1 and statement.fields[1].lower() == cell.lower():
            if done:
                raise ParasiticsError(f"{statement.where}: a second .subckt {cell}")
            inside, ports = True, tuple(statement.fields[2:])
            continue
        if not inside:
            continue
        if head == ".ends":
            inside, done = False, True
            continue
        if head[0] != "x":
            raise ParasiticsError(f"{statement.where}: cannot read {' '.join(statement.fields)!r} in {cell}")
        devices.append(device(statement, {"mos": SCHEMATIC_PARAMETERS, "other": SCHEMATIC_PARAMETERS}))
    if ports is None:
        raise ParasiticsError(f"{path}: no .subckt {cell}")
    if inside:
        raise ParasiticsError(f"{path}: .subckt {cell} has no .ends")
    nets = {port.upper() for port in ports}
    for part in devices:
        nets.update(node.upper() for node in part.nodes)
    return Schematic(cell, frozenset(nets), tuple(devices))


# Sort the extraction's nets into the cell's and floating ones
def classify(extraction, schematic):
    """Return (pieces, cell nets, floating nets) of the extraction.

    A net that the schematic lacks is an error, unless only capacitors and
    floating ties touch it.
    """
    pieces, connected = set(extraction.ports), {net_of(port) for port in extraction.ports}
    for part in extraction.devices:
        pieces.update(part.nodes)
        connected.update(net_of(node) for node in part.nodes)

    # Check that each wire resistor joins pieces of one net
    for part in extraction.resistors:
        pieces.update(part.nodes)
        first, second = (net_of(node) for node in part.nodes)
        if first != second:
            raise ParasiticsError(f"{part.statement.where}: wire resistor {part.name} joins {first} and {second}")
        connected.add(first)
    touched = set()
    for part in extraction.capacitors:
        pieces.update(part.nodes)
        touched.update(net_of(node) for node in part.nodes)
    for part in extraction.ties:
        pieces.update(part.nodes)
        touched.update(net_of(node) for node in part.nodes if node != "0")
    pieces.discard("0")

    # Refuse a connected net that the schematic lacks
    unknown = sorted(connected - schematic.nets)
    if unknown:
        shown = ", ".join(unknown[:6]) + (f" and {len(unknown) - 6} more" if len(unknown) > 6 else "")
        raise ParasiticsError(f"{extraction.path}: net{'s' if len(unknown) > 1 else ''} {shown} of the extraction "
                              f"{'are' if len(unknown) > 1 else 'is'} not in the schematic's {schematic.cell}")
    floating = (touched - connected) - schematic.nets
    cell_nets = (connected | touched) - floating
    return pieces, cell_nets, floating


# Key a device by what the matching compares, sizes in nm
# A transistor's drain and source and a resistor's ends may come in either
# order, a capacitor's plates may not.
def device_key(kind, nets, length, width):
    size = (kind, round(length * 1e9), round(width * 1e9))
    if kind in MOS_KINDS:
        drain, gate, source, bulk = nets
        return size + (gate, bulk, frozenset((drain, source)))
    if kind == "rhigh":
        return size + (nets[2], frozenset(nets[:2]))
    return size + tuple(nets)


# Count a schematic transistor's fingers
def fingers_of(part):
    count = part.parameters.get("ng", 1.0)
    if count < 1 or count != int(count):
        raise ParasiticsError(f"{part.statement.where}: {part.name} has ng={count:g}, not a whole count")
    return int(count)


# Match every extracted device to the schematic
def match(extraction, schematic):
    """Return ({transistor: Junctions}, matched device lines, dummies)."""
    left = {}
    keys = []
    for part in schematic.devices:
        left[part.name] = fingers_of(part) if part.kind in MOS_KINDS else 1
        finger_width = part.parameters["w"] / left[part.name]
        keys.append((device_key(part.kind, tuple(node.upper() for node in part.nodes), part.parameters["l"],
                                finger_width), part))
    junctions = {part.name: Junctions(part.name) for part in schematic.devices if part.kind in MOS_KINDS}
    matched, dummies = 0, 0
    for part in extraction.devices:
        nets = tuple(net_of(node) for node in part.nodes)
        length, width = part.parameters["l"], part.parameters["w"]
        key = device_key(part.kind, nets, length, width)

        # Take the first schematic device of this key with fingers left
        owner = next((candidate for candidate_key, candidate in keys
                      if candidate_key == key and left[candidate.name] > 0), None)
        if owner is None:
            if part.kind in MOS_KINDS and len({nets[0], nets[1], nets[2]}) == 1 and nets[0] in RAILS:
                dummies += 1
                continue
            terminals = " ".join(nets)
            raise ParasiticsError(f"{part.statement.where}: X{part.name}, a {part.kind} of W = {width * 1e6:g} um "
                                  f"and L = {length * 1e6:g} um on {terminals}, matches no device of the "
                                  f"schematic's {schematic.cell}")
        left[owner.name] -= 1
        matched += 1
        if part.kind not in MOS_KINDS:
            continue

        # Add the finger's junctions to the sides that sit on the schematic's drain and source
        record = junctions[owner.name]
        values = part.parameters
        drain_side = ("ad", "pd", "as", "ps") if nets[0] == owner.nodes[0].upper() else ("as", "ps", "ad", "pd")
        record.fingers += 1
        record.width_um += width * 1e6
        record.drain_area_um2 += values[drain_side[0]] * 1e12
        record.drain_perimeter_um += values[drain_side[1]] * 1e6
        record.source_area_um2 += values[drain_side[2]] * 1e12
        record.source_perimeter_um += values[drain_side[3]] * 1e6

    # Refuse a schematic device that the extraction lacks in part
    for part in schematic.devices:
        if left[part.name]:
            whole = fingers_of(part) if part.kind in MOS_KINDS else 1
            raise ParasiticsError(f"{extraction.path}: {part.name} of the schematic has {whole - left[part.name]} "
                                  f"of its {whole} finger{'s' if whole > 1 else ''} in the extraction")
    return junctions, matched, dummies


# Sum the capacitors between nets
def sum_capacitors(extraction):
    """Return ({(a, b): farads}, same-net farads, same-net count) over every capacitor, a < b."""
    couplings, same_net, same_count = {}, 0.0, 0
    for part in extraction.capacitors:
        first, second = (net_of(node) for node in part.nodes)
        if first == second:
            same_net += part.value
            same_count += 1
            continue
        pair = tuple(sorted((first, second)))
        couplings[pair] = couplings.get(pair, 0.0) + part.value
    return couplings, same_net, same_count


# Gather the connected groups of a graph
def connected_groups(starts, neighbours):
    """Return the sorted groups of nodes that neighbours(node) links, one for each start not yet reached."""
    seen, groups = set(), []
    for start in starts:
        if start in seen:
            continue
        group, waiting = [], [start]
        seen.add(start)
        while waiting:
            node = waiting.pop()
            group.append(node)
            for other in neighbours(node):
                if other not in seen:
                    seen.add(other)
                    waiting.append(other)
        groups.append(sorted(group))
    return groups


# Reduce the floating nets in series
def reduce_floating(couplings, floating):
    """Return the couplings between the cell's nets once the floating nets are removed.

    Each group of floating nets that couple to each other is reduced at once
    with C_kk - C_kf C_ff^-1 C_fk. A group that couples to no cell net adds
    nothing, and its matrix would be singular.
    """
    kept = {pair: value for pair, value in couplings.items() if not set(pair) & floating}
    neighbours = {net: {} for net in floating}
    for (first, second), value in couplings.items():
        if first in floating:
            neighbours[first][second] = value
        if second in floating:
            neighbours[second][first] = value

    # Gather each group of floating nets
    groups = connected_groups(sorted(floating), lambda net: [other for other in neighbours[net] if other in floating])
    for group in groups:
        outside = sorted({other for net in group for other in neighbours[net] if other not in floating})
        if not outside:
            continue

        # Solve the group's matrix against its couplings to the cell's nets
        index = {net: position for position, net in enumerate(group)}
        matrix = np.zeros((len(group), len(group)))
        to_cell = np.zeros((len(group), len(outside)))
        for net in group:
            for other, value in neighbours[net].items():
                matrix[index[net], index[net]] += value
                if other in floating:
                    matrix[index[net], index[other]] -= value
                else:
                    to_cell[index[net], outside.index(other)] += value
        through = to_cell.T @ np.linalg.solve(matrix, to_cell)
        for first_index, first in enumerate(outside):
            for second_index in range(first_index + 1, len(outside)):
                pair = (first, outside[second_index])
                kept[pair] = kept.get(pair, 0.0) + float(through[first_index, second_index])
    return kept


# Write a fixed-point number
def fixed(value):
    text = f"{value:.{DECIMALS}f}"
    return "0.000" if text == "-0.000" else text


# Write a TOML string
def quoted(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


# Count something in words
def counted(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


# Name a path as given, relative
def relative(path):
    path = Path(path)
    return (Path(os.path.relpath(path)) if path.is_absolute() else path).as_posix()


# Write the table's text
def table_text(summary, couplings, junctions, header=None):
    """Return the TOML text of a parasitic table, keys sorted and numbers fixed, under its header lines."""
    lines = list(header) if header is not None else [
        f"# {summary['cell']} parasitics as drawn",
        "#",
        "# Generated by `python -m nitsize parasitics` (nitsize/parasitics.py) from",
        f"# {summary['netlist']} and {summary['schematic']}; do not edit, run the command again.",
        "# The netlist is Magic's extraction with parasitics \"rc\". Capacitances are in fF",
        "# between two nets, summed over their pieces, with the floating rhigh bodies",
        "# reduced in series. total_ff is every capacitor read. The junctions are each",
        "# transistor's drawn drain and source diffusions, in um2 and um, over its fingers.",
    ]
    lines += ["", "[parasitics]"]
    for key in sorted(summary):
        value = summary[key]
        if isinstance(value, str):
            lines.append(f"{key} = {quoted(value)}")
        else:
            lines.append(f"{key} = {value if isinstance(value, int) else fixed(value)}")
    lines += ["", "[capacitance_ff]"]
    for (first, second), farads in sorted(couplings.items()):
        femtofarads = farads * 1e15
        if femtofarads >= SMALLEST_FF:
            lines.append(f"{quoted(first + ' ' + second)} = {fixed(femtofarads)}")
    for name in sorted(junctions):
        record = junctions[name]
        lines += ["", f"[device.{name}]"]
        for key in sorted(("fingers",) + JUNCTION_VALUES):
            value = getattr(record, key)
            lines.append(f"{key} = {value if key == 'fingers' else fixed(value)}")
    return "\n".join(lines) + "\n"


# Build a cell's parasitic table
def make_table(netlist=DEFAULT_NETLIST, schematic=DEFAULT_SCHEMATIC, output=DEFAULT_OUTPUT, cell=DEFAULT_CELL,
               report=print, names=None):
    """Read the extraction and the schematic, write the parasitic table to output and return its path.

    names, if given, are the netlist's and schematic's paths that the table
    records in place of the ones read. Nothing is written when a step fails.
    """
    # Read both netlists
    extraction = read_extraction(netlist, cell)
    report(f"parasitics: read {netlist}: {counted(len(extraction.devices), 'device')}, "
           f"{counted(len(extraction.resistors), 'wire resistor')}, {counted(len(extraction.ties), 'floating tie')}, "
           f"{counted(len(extraction.capacitors), 'capacitor')}")
    reference = read_schematic(schematic, cell)
    report(f"parasitics: read {schematic}: {cell} with {len(reference.devices)} devices on "
           f"{len(reference.nets)} nets")

    # Map the pieces onto nets
    pieces, cell_nets, floating = classify(extraction, reference)
    report(f"parasitics: mapped {counted(len(pieces), 'piece')} onto {counted(len(cell_nets), 'net')} of {cell} "
           f"and {counted(len(floating), 'floating net')}")

    # Match the devices
    junctions, matched, dummies = match(extraction, reference)
    report(f"parasitics: matched {counted(matched, 'device line')} to the schematic's "
           f"{len(reference.devices)} devices, skipped {dummies} {'dummy' if dummies == 1 else 'dummies'}")

    # Sum and reduce the capacitors
    couplings, same_net, same_count = sum_capacitors(extraction)
    total = math.fsum(part.value for part in extraction.capacitors)
    on_floating = math.fsum(part.value for part in extraction.capacitors
                            if {net_of(node) for node in part.nodes} & floating)
    reduced = reduce_floating(couplings, floating)
    report(f"parasitics: dropped {counted(same_count, 'same-net capacitor')}, reduced "
           f"{counted(len(floating), 'floating net')} in series")

    # Write the table
    recorded = names or (netlist, schematic)
    summary = {"cell": cell, "netlist": relative(recorded[0]), "schematic": relative(recorded[1]),
               "capacitors": len(extraction.capacitors), "dummies": dummies, "floating_nets": len(floating),
               "matched_devices": matched, "same_net_capacitors": same_count, "floating_ff": on_floating * 1e15,
               "same_net_ff": same_net * 1e15, "total_ff": total * 1e15}
    write_text(output, table_text(summary, reduced, junctions))
    report(f"parasitics: wrote {output}")
    report(f"parasitics: {len(pieces)} pieces, {len(cell_nets)} nets, {len(extraction.capacitors)} capacitors, "
           f"total {fixed(total * 1e15)} fF, same-net {fixed(same_net * 1e15)} fF dropped, floating "
           f"{fixed(on_floating * 1e15)} fF reduced, {matched} devices matched, {dummies} dummies")
    return Path(output)


# Write a table's text through a partial file
def write_text(output, text):
    """Write text beside the target, then rename, so that no reader sees half a file."""
    target = Path(output)
    partial = target.with_name(target.name + ".partial")
    try:
        target.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(text)
        os.replace(partial, target)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise ParasiticsError(f"{target}: cannot be written ({error})") from None
    return target


# Scale a device's junctions to another finger count and width
def scaled_junctions(found, fingers, width_um):
    """Return Junctions of found at fingers and width_um: the same diffusion length and end perimeter a finger."""
    if found.fingers == fingers and abs(found.width_um - width_um) < 1e-9:
        return found
    if found.width_um <= 0 or found.fingers <= 0:
        raise ParasiticsError(f"device {found.name} has no drawn width or fingers to scale")

    # Keep each side's length and its perimeter beyond the width a finger
    def side(area, perimeter):
        length = area / found.width_um
        ends = (perimeter - 2 * found.width_um) / found.fingers
        return length * width_um, 2 * width_um + ends * fingers

    drain, source = side(found.drain_area_um2, found.drain_perimeter_um), side(found.source_area_um2,
                                                                               found.source_perimeter_um)
    return Junctions(found.name, fingers, width_um, *drain, *source)


# Take the largest of each entry over several tables
def largest(tables):
    """Return (summary, capacitances, devices) with the largest value of each entry over the tables.

    Each capacitance is the largest that any table gives its pair of nets.
    Each device's junctions are taken at the last table's fingers and width,
    scaled from every table, and each value is the largest of them. The
    summary's counts and capacitances are the largest too.
    """
    if not tables:
        raise ParasiticsError("no parasitic table to take the largest entries of")
    newest = tables[-1]
    names = sorted({name for table in tables for name in table.devices})
    missing = [(table.path, name) for table in tables for name in names if name not in table.devices]
    if missing:
        raise ParasiticsError(f"{missing[0][0]}: no device {missing[0][1]}, which another table holds")
    cells = sorted({table.cell for table in tables})
    if len(cells) != 1:
        raise ParasiticsError(f"the tables hold different cells: {', '.join(cells)}")

    # Take each pair's largest capacitance
    capacitances = {}
    for table in tables:
        for pair, farads in table.capacitances.items():
            capacitances[pair] = max(capacitances.get(pair, 0.0), farads)

    # Take each device's largest junctions at the newest size
    devices = {}
    for name in names:
        size = newest.devices[name].fingers, newest.devices[name].width_um
        found = [scaled_junctions(table.devices[name], *size) for table in tables]
        devices[name] = Junctions(name, size[0], size[1],
                                  *(max(getattr(record, key) for record in found) for key in
                                    ("drain_area_um2", "drain_perimeter_um", "source_area_um2",
                                     "source_perimeter_um")))
    summary = {"cell": cells[0], "netlist": newest.netlist, "schematic": newest.schematic,
               **{key: max(table.counts[key] for table in tables) for key in SUMMARY_COUNTS},
               "floating_ff": max(table.floating_farads for table in tables) * 1e15,
               "same_net_ff": max(table.same_net_farads for table in tables) * 1e15,
               "total_ff": max(table.total_farads for table in tables) * 1e15}
    return summary, capacitances, devices


# Read a non-negative finite number of a table
def _amount(path, where, value, whole=False):
    if isinstance(value, bool) or not isinstance(value, int if whole else (int, float)):
        raise ParasiticsError(f"{path}: {where} = {value!r} is not {'a whole number' if whole else 'a number'}")
    if not math.isfinite(value):
        raise ParasiticsError(f"{path}: {where} = {value!r} is not finite")
    if value < 0:
        raise ParasiticsError(f"{path}: {where} = {value!r} is below zero")
    return value


# Check a table's keys against the expected ones
def _keys(path, where, table, expected):
    if not isinstance(table, dict):
        raise ParasiticsError(f"{path}: {where} is not a table")
    unknown = sorted(set(table) - set(expected))
    if unknown:
        raise ParasiticsError(f"{path}: unknown key{'s' if len(unknown) > 1 else ''} {', '.join(unknown)} in {where}")
    missing = sorted(set(expected) - set(table))
    if missing:
        raise ParasiticsError(f"{path}: {where} lacks {', '.join(missing)}")


def load_table(path):
    """Return the ParasiticTable written at path."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{path}: no parasitic table; write it with `python -m nitsize parasitics`")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParasiticsError(f"{path}: not valid TOML ({error})") from None

    # Check the sections and the summary
    # A table of no transistors has no device section.
    _keys(path, "the file", data, ("parasitics", "capacitance_ff") + (("device",) if "device" in data else ()))
    summary = data["parasitics"]
    _keys(path, "[parasitics]", summary, SUMMARY_TEXTS + SUMMARY_COUNTS + SUMMARY_FEMTOFARADS)
    for key in SUMMARY_TEXTS:
        if not isinstance(summary[key], str):
            raise ParasiticsError(f"{path}: parasitics.{key} = {summary[key]!r} is not a string")
    counts = {key: _amount(path, f"parasitics.{key}", summary[key], whole=True) for key in SUMMARY_COUNTS}
    farads = {key: _amount(path, f"parasitics.{key}", summary[key]) * 1e-15 for key in SUMMARY_FEMTOFARADS}

    # Read the capacitances
    couplings = data["capacitance_ff"]
    if not isinstance(couplings, dict):
        raise ParasiticsError(f"{path}: capacitance_ff is not a table")
    capacitances = {}
    for key, value in couplings.items():
        names = key.split(" ")
        if len(names) != 2 or not all(names):
            raise ParasiticsError(f"{path}: capacitance_ff key {key!r} is not two nets split by one space")
        if names[0] == names[1]:
            raise ParasiticsError(f"{path}: capacitance_ff pairs {names[0]} with itself")
        pair = tuple(sorted(names))
        if pair in capacitances:
            raise ParasiticsError(f"{path}: capacitance_ff holds {pair[0]} {pair[1]} twice")
        capacitances[pair] = _amount(path, f"capacitance_ff.{key!r}", value) * 1e-15

    # Read the junctions
    devices = {}
    found = data.get("device", {})
    if not isinstance(found, dict):
        raise ParasiticsError(f"{path}: device is not a table")
    for name, table in found.items():
        _keys(path, f"[device.{name}]", table, ("fingers",) + JUNCTION_VALUES)
        values = {key: _amount(path, f"device.{name}.{key}", table[key]) for key in JUNCTION_VALUES}
        devices[name] = Junctions(name, _amount(path, f"device.{name}.fingers", table["fingers"], whole=True),
                                  **values)
    return ParasiticTable(path, summary["cell"], summary["netlist"], summary["schematic"], farads["total_ff"],
                          farads["same_net_ff"], farads["floating_ff"], counts, capacitances, devices)
