"""Layout of the matched groups

Draws one matched group of the error amplifier: its fingers in the rows of
nitsize.layout.patterns, each finger one instance of the kit's nmosHV or
pmosHV with an active area of its own, a poly head with a gate contact, and
Metal2 tracks that join each net of the row. Source and drain columns drop
on Metal1 to the tracks below their row, and gates rise to the tracks above.
A dummy's gate, source and drain all go to the group's rail. Each track is
labelled with its net, so the layout check and LVS read the nets from the
drawing. A closed tap ring encloses the group and its tracks, p+ to VSS for
nMOS and n+ to VIN in the group's n-well for pMOS, and the rail's tracks
land on it.

The tracks' left ends, outside the ring, are the group's pins for the router.
"""

from dataclasses import dataclass, field

from nitsize.layout import kit, patterns, router
from nitsize.layout.kit import LayoutError

# Geometry of the kit's nmosHV and pmosHV of one finger, in um
COLUMN_LEFT = (0.07, 0.23)   # source column from the active's left edge
COLUMN_RIGHT = 0.45          # drain column's left edge beyond L, 0.16 wide
COLUMN_WIDTH = 0.16
POLY_START = 0.34            # gate poly's left edge
ACTIVE_OVER_GATE = 0.68      # active length beyond L

# Gate head, in um
CONTACT_OVER_ACTIVE = 0.14   # Cnt.e, a gate contact to the active
POLY_OVER_CONTACT = 0.07     # Cnt.d
METAL_OVER_CONTACT = 0.05    # M1.c1 on two opposite sides
HEAD = CONTACT_OVER_ACTIVE + kit.CONTACT + POLY_OVER_CONTACT

# Rows and tracks, in um
FINGER_SPACE = 0.21          # Act.b between the fingers' own actives
PAD = router.PAD             # Metal1 and Metal2 around one Via1
TRACK_PITCH = 2 * router.PITCH   # two of the router's pitches, which keeps its wide-line space between tracks
TRACK_GAP = 0.45             # the first track's centre beyond the active or head

# Ring and well, in um
RING_WIDTH = 0.36
RING_CLEARANCE = 1.00        # ring's inner edge to the nearest device or track
PIN_OUTSIDE = 4.00           # tracks beyond the ring's left edge, the router's pins
WELL_OVER_RING = 0.70        # NW.e1 asks 0.62 in thick oxide


@dataclass
class Group:
    """A drawn group: its box, its ring and the pins that the router joins."""

    name: str
    box: tuple
    ring: tuple
    pins: dict = field(default_factory=dict)   # net: [(metal, box in um)]


@dataclass
class Finger:
    """One slot of a row: its device, or a dummy, and its nets."""

    device: str
    gate: str
    source: str
    drain: str


# Give each slot of the rows its nets
def _fingers(pattern, devices, rail):
    rows = []
    for slots in pattern:
        row = []
        for slot in slots:
            if slot == patterns.DUMMY:
                row.append(Finger(slot, rail, rail, rail))
            else:
                gate, source, drain = devices[slot]
                row.append(Finger(slot, gate, source, drain))
        rows.append(row)
    return rows


# Track that shields the quiet nets, a second track of the rail
SHIELD = "shield"


# Order the nets of a row's tracks, the rail first
def _track_nets(nets, rail, quiet=()):
    """Return the row's track nets, the rail first and the quiet nets last behind a shield of the rail.

    The shield is a track of the rail between the quiet nets and the rest,
    so that no quiet net's track runs beside another net's.
    """
    ordered = sorted(set(nets) - {rail} - set(quiet))
    kept = sorted(set(nets) & set(quiet))
    first = [rail] if rail in nets else []
    return first + ordered + ([SHIELD] + kept if kept else [])


# Draw one finger with its gate head
def _finger(cell, kind, width, length, x, y):
    layout = cell.layout()
    generator = "nmosHV" if kind == "sg13_hv_nmos" else "pmosHV"
    device = kit.device(layout, generator, w=f"{width:g}u", l=f"{length:g}u", ng="1")
    kit.place(cell, device, x, y)
    kit.box(cell, "GatPoly", x + POLY_START, y + width, x + POLY_START + length, y + width + HEAD)
    centre = x + POLY_START + length / 2
    bottom = y + width + CONTACT_OVER_ACTIVE
    kit.box(cell, "Cont", centre - kit.CONTACT / 2, bottom, centre + kit.CONTACT / 2, bottom + kit.CONTACT)
    kit.box(cell, "Metal1", centre - kit.CONTACT / 2 - METAL_OVER_CONTACT, bottom,
            centre + kit.CONTACT / 2 + METAL_OVER_CONTACT, bottom + kit.CONTACT)
    source = x + sum(COLUMN_LEFT) / 2
    drain = x + length + COLUMN_RIGHT + COLUMN_WIDTH / 2
    return source, drain, centre


# Drop or raise a Metal1 column to a track and land it with a via
def _to_track(cell, x, start, track_y):
    half = COLUMN_WIDTH / 2
    kit.box(cell, "Metal1", x - half, min(start, track_y), x + half, max(start, track_y))
    kit.box(cell, "Metal1", x - PAD / 2, track_y - PAD / 2, x + PAD / 2, track_y + PAD / 2)
    kit.box(cell, "Via1", x - kit.VIA / 2, track_y - kit.VIA / 2, x + kit.VIA / 2, track_y + kit.VIA / 2)


# Draw one row of fingers and its tracks
def _row(cell, kind, width, length, row, y, rail, quiet=()):
    """Draw a row whose lowest track sits at y; return (tracks {net: y}, top, right end of the fingers)."""
    below = _track_nets([net for finger in row for net in (finger.source, finger.drain)] + [rail], rail, quiet)
    above = _track_nets([finger.gate for finger in row], rail)
    active = y + (len(below) - 1) * TRACK_PITCH + TRACK_GAP
    pitch = length + ACTIVE_OVER_GATE + FINGER_SPACE
    tracks = {("below", net): y + (len(below) - 1 - index) * TRACK_PITCH for index, net in enumerate(below)}
    first_above = y + TRACK_PITCH * -(-(active + width + HEAD + TRACK_GAP - y) // TRACK_PITCH)
    tracks.update({("above", net): first_above + index * TRACK_PITCH for index, net in enumerate(above)})
    for index, finger in enumerate(row):
        source, drain, gate = _finger(cell, kind, width, length, index * pitch, active)
        _to_track(cell, source, active, tracks["below", finger.source])
        _to_track(cell, drain, active, tracks["below", finger.drain])
        _to_track(cell, gate, active + width + CONTACT_OVER_ACTIVE, tracks["above", finger.gate])
    right = len(row) * pitch - FINGER_SPACE
    return tracks, first_above + (len(above) - 1) * TRACK_PITCH, right


# Draw the ring, the well and the tracks that leave through it
def _ring(cell, kind, box, rail, tracks, right):
    left, bottom, top = box[0] - RING_CLEARANCE, box[1] - RING_CLEARANCE, box[3] + RING_CLEARANCE
    ring = (left - RING_WIDTH, bottom - RING_WIDTH, right + RING_CLEARANCE + RING_WIDTH, top + RING_WIDTH)
    kit.tap_ring(cell, "p" if kind == "sg13_hv_nmos" else "n", *ring, RING_WIDTH)
    if kind == "sg13_hv_pmos":
        well = (ring[0] - WELL_OVER_RING, ring[1] - WELL_OVER_RING, ring[2] + WELL_OVER_RING,
                ring[3] + WELL_OVER_RING)
        kit.box(cell, "NWell", *well)
        kit.box(cell, "ThickGateOx", *well)

    # Run each track out over the ring, the rail's landing on it
    pins = {}
    start = ring[0] - PIN_OUTSIDE
    for (*_, net), y in sorted(tracks.items(), key=lambda item: item[1]):
        net = rail if net == SHIELD else net
        kit.box(cell, "Metal2", start, y - PAD / 2, right, y + PAD / 2)
        kit.label(cell, "Metal2", net, start + PAD / 2, y)
        pins.setdefault(net, []).append(("Metal2", (start, y - PAD / 2, ring[0], y + PAD / 2)))
        if net == rail:
            middle = ring[0] + RING_WIDTH / 2
            kit.box(cell, "Via1", middle - kit.VIA / 2, y - kit.VIA / 2, middle + kit.VIA / 2, y + kit.VIA / 2)
    return ring, pins


# Draw a whole group
def draw(cell, name, kind, width, length, counts, row_count, devices, rail, y=0.0, matched=True, quiet=()):
    """Draw a group into CELL with its lowest track at y um; return its Group.

    counts gives each device's fingers, devices its (gate, source, drain)
    nets, all fingers of one width and length, as the sizing's unit finger.
    A device that matches nothing (matched False) is drawn as one row of
    its fingers without dummies, in a ring of its own. The source and
    drain tracks of the quiet nets run last, behind a track of the rail.
    """
    if kind not in ("sg13_hv_nmos", "sg13_hv_pmos"):
        raise LayoutError(f"group {name}: {kind!r} is not a 3.3 V MOS")
    missing = sorted(set(counts) - set(devices))
    if missing:
        raise LayoutError(f"group {name}: no nets for {', '.join(missing)}")
    tracks, right, bottom = {}, 0.0, y
    pattern = patterns.rows(counts, row_count) if matched else [[device for device, count in counts.items()
                                                                 for _ in range(count)]]
    for number, row in enumerate(_fingers(pattern, devices, rail)):
        row_tracks, top, row_right = _row(cell, kind, width, length, row, y, rail, quiet)
        tracks.update({(number, side, net): value for (side, net), value in row_tracks.items()})
        right = max(right, row_right)
        y = top + 2 * TRACK_PITCH
    top = y - 2 * TRACK_PITCH
    box = (0.0, bottom - PAD / 2, right, top + PAD / 2)
    ring, pins = _ring(cell, kind, box, rail, tracks, right)
    return Group(name, box, ring, pins)
