"""Layout check of matched groups

Reads a cell's GDS, extracts its transistors from the drawn layers with
klayout.db and judges each matched group of devices: how far apart the
centroids of its devices' gate areas sit, whether each row of its fingers
ends in dummies on the group's rail, and whether a closed tap ring encloses
it. Fingers are attributed to devices by their nets alone, which the cell's
labels name, never by any record of the generator.

Run it as ``python -m nitsize.layout.centroid_check [GDS] [--top ldo_ea]``.
It prints one line a group and then the figures as ``name = value`` lines,
or the reason on stderr and exits 1.
"""

import argparse
import itertools
import os
import math
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from nitsize.layout import kit
from nitsize.models import symmetrical_ota

DEFAULT_GDS = Path("build/gds/ldo_ea.gds")
DEFAULT_TOP = "ldo_ea"

# Limits of the figures: offset in database units, counts of groups
OFFSET_LIMIT_DBU = 1
DUMMY_LIMIT = 0
RING_LIMIT = 0


class CentroidError(Exception):
    """A layout that cannot be checked, or a group that is not all there."""


# Name the schematic's ground as the cell's label does
def _net(node):
    return "VSS" if node == "0" else node


# Take (gate, source, drain) of devices of the OTA's wiring
def _devices(*names):
    wiring = {**symmetrical_ota.OTA, **symmetrical_ota.FLOOR}
    devices = {}
    for name in names:
        drain, gate, source, _ = wiring[name]
        devices[name] = (_net(gate), _net(source), _net(drain))
    return devices


# Matched groups of the error amplifier, in the nets of the ldo_ea cell
GROUPS = {
    "pair": {"devices": _devices("M1", "M2"), "rail": "VSS"},
    "loads": {"devices": _devices("ML1", "ML2", "MO1", "MO2", "MF"), "rail": "VIN"},
    "sink": {"devices": _devices("MND", "MNO"), "rail": "VSS"},
    "tail": {"devices": _devices("MBD", "MT"), "rail": "VSS"},
}

# Figure names, as signoff reads them
FIGURES = ("centroid_offset_dbu", "groups_without_dummies", "groups_without_ring")
LIMITS = {"centroid_offset_dbu": OFFSET_LIMIT_DBU, "groups_without_dummies": DUMMY_LIMIT,
          "groups_without_ring": RING_LIMIT}


@dataclass
class Finger:
    """One channel: its type, gate net, two diffusion nets and its gate area in database units."""

    kind: str
    gate: str
    diffusions: tuple
    box: db.Box
    area: int

    # Keep the centre exact, half units included, so that the limit compares exactly
    @property
    def centre(self):
        return Fraction(self.box.left + self.box.right, 2), Fraction(self.box.bottom + self.box.top, 2)

    # Tell whether all three nets are NET
    def tied_to(self, net):
        return self.gate == net and self.diffusions == (net, net)

    def where(self, dbu):
        x, y = self.centre
        return f"({float(x) * dbu:.3f}, {float(y) * dbu:.3f}) um"


@dataclass
class Extraction:
    """The fingers of a cell and its tap diffusion for each transistor type."""

    fingers: list
    taps: dict
    dbu: float


@dataclass
class GroupResult:
    """The figures of one matched group."""

    name: str
    kind: str
    fingers: dict
    centroids: dict
    offset: Fraction
    dummies: list = field(default_factory=list)
    lacks_dummies: bool = False
    ring: db.Polygon = None


# Read the GDS and find the top cell
def read(path, top):
    """Return (layout, cell) of the cell TOP in the GDS at PATH."""
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CentroidError(f"{path}: cannot be read as GDS ({error})") from None
    cell = layout.cell(top)
    if cell is None:
        names = ", ".join(sorted(other.name for other in layout.top_cells())) or "none"
        raise CentroidError(f"{path}: no cell {top!r} (top cells: {names})")
    return layout, cell


# Make the extractor's layers from the drawing
def _layers(l2n, layout):
    drawn = {name: l2n.make_layer(layout.layer(*kit.LAYERS[name]), name)
             for name in ("Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "Via1", "Metal2", "Via2",
                          "Metal3", "Via3", "Metal4")}
    texts = {metal: l2n.make_text_layer(layout.layer(*layer), f"{metal}_text")
             for metal, layer in kit.TEXT_LAYERS.items()}
    return drawn, texts


# Connect diffusions, poly and the metal stack
def _connect(l2n, conductors, drawn, texts):
    for region in conductors + [drawn[name] for name in ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
                                                         "Via3", "Metal4")]:
        l2n.connect(region)
    for region in conductors:
        l2n.connect(region, drawn["Cont"])
    stack = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(drawn[lower], drawn[upper])
    for metal, text in texts.items():
        l2n.connect(drawn[metal], text)


# Name a net by its labels
def _name(net):
    if net is None:
        return ""
    return net.name or ""


# Derive diffusions, gates and taps of each type
def _regions(drawn):
    # An n+ diffusion is Activ without pSD. The kit's n+ ring draws no nSD,
    # so a tap needs none either.
    active, poly, well = drawn["Activ"], drawn["GatPoly"], drawn["NWell"]
    n_active, p_active = active - drawn["pSD"], active & drawn["pSD"]
    n_device, p_device = n_active - well, p_active & well
    return {"n_gate": n_device & poly, "p_gate": p_device & poly,
            "n_diffusion": n_device - poly, "p_diffusion": p_device - poly,
            "n_tap": (n_active & well) - poly, "p_tap": (p_active - well) - poly}


# Read each finger's type, nets and channel
def _fingers(l2n, circuit):
    fingers = []
    for device in circuit.each_device():
        kind = "nmos" if device.device_class().name == "NMOS" else "pmos"
        terminal = {definition.name: definition.id() for definition in device.device_class().terminal_definitions()}
        channel = db.Region()
        for region in l2n.shapes_of_terminal(device.terminal_ref(terminal["G"])).values():
            channel += region
        channel.merge()
        diffusions = tuple(sorted(_name(device.net_for_terminal(terminal[side])) for side in ("S", "D")))
        fingers.append(Finger(kind, _name(device.net_for_terminal(terminal["G"])), diffusions, channel.bbox(),
                              channel.area()))
    return fingers


def extract(layout, cell):
    """Return the Extraction of CELL: one Finger a channel, and the tap regions."""

    # Flatten the cell so that every finger lands in one circuit
    cell.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    drawn, texts = _layers(l2n, layout)
    derived = _regions(drawn)

    # Extract one MOS a channel, fingers left apart
    poly = drawn["GatPoly"]
    for kind in ("n", "p"):
        extractor = db.DeviceExtractorMOS3Transistor(f"{kind.upper()}MOS")
        l2n.extract_devices(extractor, {"SD": derived[f"{kind}_diffusion"], "G": derived[f"{kind}_gate"], "P": poly})
    conductors = [poly] + [derived[name] for name in ("n_diffusion", "p_diffusion", "n_tap", "p_tap")]
    _connect(l2n, conductors, drawn, texts)
    l2n.extract_netlist()

    # Refuse channels the extractor could not read
    problems = [entry for entry in l2n.each_log_entry()
                if entry.severity in (db.Severity.Warning, db.Severity.Error)]
    if problems:
        raise CentroidError("extraction: " + "; ".join(f"{entry.message} at {entry.geometry}" for entry in problems))

    # Refuse nets that carry two names
    circuit = l2n.netlist().circuit_by_name(cell.name)
    for net in circuit.each_net():
        if "," in _name(net):
            raise CentroidError(f"labels {net.name} short on one net")

    taps = {"nmos": db.Region(list(derived["p_tap"].each_merged())),
            "pmos": db.Region(list(derived["n_tap"].each_merged()))}
    return Extraction(_fingers(l2n, circuit), taps, layout.dbu)


# Index the devices of every group by their nets
def _device_index(groups):
    index = {}
    for group, entry in groups.items():
        for device, (gate, source, drain) in entry["devices"].items():
            key = (gate, tuple(sorted((source, drain))))
            if key in index:
                raise CentroidError(f"group {group}: {device} has the nets of {index[key][1]}, "
                                    f"so their fingers cannot be told apart")
            index[key] = (group, device)
    return index


def attribute(fingers, groups):
    """Return {group: {device: [Finger]}} by nets; raise for a device without a finger."""
    index = _device_index(groups)
    found = {group: {device: [] for device in entry["devices"]} for group, entry in groups.items()}
    for finger in fingers:
        match = index.get((finger.gate, finger.diffusions))
        if match is not None:
            found[match[0]][match[1]].append(finger)
    for group, devices in found.items():
        absent = [device for device, matched in devices.items() if not matched]
        if absent:
            raise CentroidError(f"group {group}: no finger matches {', '.join(absent)}")
        kinds = {finger.kind for matched in devices.values() for finger in matched}
        if len(kinds) > 1:
            raise CentroidError(f"group {group}: mixes nMOS and pMOS fingers")
    return found


def centroids(devices):
    """Return {device: (x, y)}, the area-weighted mean of its channels' centres, as exact database units."""
    result = {}
    for device, fingers in devices.items():
        area = sum(finger.area for finger in fingers)
        result[device] = (sum(finger.area * finger.centre[0] for finger in fingers) / area,
                          sum(finger.area * finger.centre[1] for finger in fingers) / area)
    return result


def offset(points):
    """Return the largest max(|dx|, |dy|) between any two centroids, in database units."""
    return max((max(abs(a[0] - b[0]), abs(a[1] - b[1])) for a, b in itertools.combinations(points.values(), 2)),
               default=Fraction(0))


# Split fingers into rows of overlapping y bands
def _rows(fingers):
    rows = []
    for finger in sorted(fingers, key=lambda finger: finger.box.bottom):
        if rows and finger.box.bottom < rows[-1][1]:
            rows[-1][1] = max(rows[-1][1], finger.box.top)
        else:
            rows.append([finger.box.bottom, finger.box.top])
    return rows


def dummies(devices, fingers, rail):
    """Return (dummies, lacking) of one group.

    Each row of the group's fingers is read in x among every finger of the
    cell in that y band. The fingers beyond its outermost device fingers must
    be dummies of RAIL on both ends; a run of them is taken as the group's.
    """
    own = [finger for matched in devices.values() for finger in matched]
    found, lacking = [], False
    for bottom, top in _rows(own):
        band = sorted((finger for finger in fingers if finger.box.bottom < top and finger.box.top > bottom),
                      key=lambda finger: finger.centre[0])
        places = [place for place, finger in enumerate(band) if any(finger is mine for mine in own)]

        # Walk out from either end while the fingers are rail dummies
        for start, step in ((places[0] - 1, -1), (places[-1] + 1, 1)):
            place = start
            while 0 <= place < len(band) and band[place].tied_to(rail):
                found.append(band[place])
                place += step
            if place == start:
                lacking = True
    return found, lacking


# List the holes of the tap diffusion as polygons
def _holes(taps):
    holes = []
    for polygon in taps.each():
        for hole in range(polygon.holes()):
            holes.append(db.Polygon(list(polygon.each_point_hole(hole))))
    return holes


def ring(channels, taps):
    """Return the innermost hole of a closed tap ring that holds every channel, or None."""
    region = db.Region([finger.box for finger in channels])
    enclosing = [hole for hole in _holes(taps) if (region - db.Region(hole)).is_empty()]
    return min(enclosing, key=lambda hole: hole.area(), default=None)


# Refuse a stray finger inside a group's ring
def _strays(name, hole, fingers, index, rails, dbu):
    inside = db.Region(hole)
    for finger in fingers:
        if (db.Region(finger.box) - inside).is_empty() and (finger.gate, finger.diffusions) not in index \
                and not any(finger.tied_to(rail) for rail in rails):
            raise CentroidError(f"group {name}: finger at {finger.where(dbu)} inside its ring matches no device "
                                f"and is no dummy (gate {finger.gate or 'unlabelled'}, diffusions "
                                f"{' '.join(net or 'unlabelled' for net in finger.diffusions)})")


def judge(extraction, groups):
    """Return the GroupResult of every group."""
    attributed = attribute(extraction.fingers, groups)
    index = _device_index(groups)
    rails = {entry["rail"] for entry in groups.values()}
    results = []
    for name, devices in attributed.items():
        kind = next(iter(devices.values()))[0].kind
        points = centroids(devices)
        result = GroupResult(name, kind, devices, points, offset(points))
        result.dummies, result.lacks_dummies = dummies(devices, extraction.fingers, groups[name]["rail"])
        channels = [finger for matched in devices.values() for finger in matched] + result.dummies
        result.ring = ring(channels, extraction.taps[kind])
        if result.ring is not None:
            _strays(name, result.ring, extraction.fingers, index, rails, extraction.dbu)
        results.append(result)
    return results


def figures(results):
    """Return the check's figures from the group results."""
    return {"centroid_offset_dbu": max((result.offset for result in results), default=Fraction(0)),
            "groups_without_dummies": sum(result.lacks_dummies for result in results),
            "groups_without_ring": sum(result.ring is None for result in results)}


def past_limits(values):
    """Return the names of the figures past their limits."""
    return [name for name in FIGURES if values[name] > LIMITS[name]]


def check(path, top=DEFAULT_TOP, groups=GROUPS):
    """Read, extract and judge one GDS; return (results, figures)."""
    _, results, values = _judged(path, top, groups)
    return results, values


# Read, extract and judge, keeping the extraction
def _judged(path, top, groups):
    layout, cell = read(path, top)
    extraction = extract(layout, cell)
    results = judge(extraction, groups)
    return extraction, results, figures(results)


# Format a figure in database units
# Round up in the fourth decimal, so that an offset just past its limit
# never prints at the limit.
def _number(value):
    if value == int(value):
        return str(int(value))
    return f"{math.ceil(value * 10000) / 10000:.4f}".rstrip("0").rstrip(".")


def report(results, values):
    """Return the printed lines: one a group, then the figures."""
    lines = []
    for result in results:
        count = sum(len(matched) for matched in result.fingers.values())
        lines.append(f"{result.name}: {result.kind}, {len(result.fingers)} devices, {count} fingers, "
                     f"{len(result.dummies)} dummies, offset {_number(result.offset)} dbu, "
                     f"{'lacks dummies' if result.lacks_dummies else 'dummies at every row end'}, "
                     f"{'closed ring' if result.ring is not None else 'no closed ring'}")
    lines += [f"{name} = {_number(values[name])}" for name in FIGURES]
    return lines


# Count the transistor fingers of a cell in a SPICE netlist
def netlist_fingers(path, cell=DEFAULT_TOP):
    """Return {kind: fingers} of the 3.3 V transistors of CELL's subcircuit in a netlist.

    A device line counts its ng fingers times its m, so the schematic's
    grouped devices and an extraction's single fingers count alike.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CentroidError(f"{path}: cannot be read ({type(error).__name__})") from None
    counts, inside, found = {"nmos": 0, "pmos": 0}, False, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            kind = next((word for word in words if word in ("sg13_hv_nmos", "sg13_hv_pmos")), None)
            if kind is not None:
                settings = dict(word.split("=", 1) for word in words if "=" in word)
                try:
                    fingers = int(settings.get("ng", "1")) * int(settings.get("m", "1"))
                except ValueError:
                    raise CentroidError(f"{path}: unreadable ng or m in {line.strip()!r}") from None
                counts[kind.removeprefix("sg13_hv_")] += fingers
    if not found:
        raise CentroidError(f"{path}: no subcircuit {cell}")
    return counts


# Hold the drawn fingers to the netlist that signoff hands the check
def match_netlist(results, extraction_fingers, counts, path):
    """Raise CentroidError unless the netlist's fingers equal the drawn ones, with or without dummies.

    The schematic leaves the dummies out and an extraction keeps them, so
    either count of each type is the same circuit.
    """
    for kind in ("nmos", "pmos"):
        drawn = [finger for finger in extraction_fingers if finger.kind == kind]
        dummies = sum(len(result.dummies) for result in results if result.kind == kind)
        if counts[kind] not in (len(drawn), len(drawn) - dummies):
            raise CentroidError(f"{path}: {counts[kind]} {kind} fingers, but the GDS holds {len(drawn)} with "
                                f"{dummies} dummies; the GDS is not the circuit of this netlist")


def main(argv=None):
    """Print the group lines and the figures, or the reason on stderr and exit 1."""
    parser = argparse.ArgumentParser(prog="python -m nitsize.layout.centroid_check",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="?", default=str(DEFAULT_GDS), help=f"GDS file (default {DEFAULT_GDS})")
    parser.add_argument("--top", default=DEFAULT_TOP, help=f"top cell (default {DEFAULT_TOP})")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist whose fingers the GDS must hold (default $SIGNOFF_NETLIST, as signoff sets it)")
    arguments = parser.parse_args(argv)
    try:
        extraction, results, values = _judged(arguments.gds, arguments.top, GROUPS)
        if arguments.netlist:
            counts = netlist_fingers(arguments.netlist, arguments.top)
            match_netlist(results, extraction.fingers, counts, arguments.netlist)
            print(f"netlist {arguments.netlist}: {counts['nmos']} nmos and {counts['pmos']} pmos fingers, "
                  f"as drawn")
    except CentroidError as error:
        print(f"centroid_check: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(results, values)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
