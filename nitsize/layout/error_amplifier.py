"""Layout of the error amplifier"""

import klayout.db as db

from nitsize.layout import centroid_check, divider, groups, kit, router

PORTS = ("VIN", "VFB", "VREF", "IBIAS", "PG", "VSS")

# Groups in their rows, and the devices drawn alone with the rail of their ring
MATCHED = {"pair": 2, "tail": 1, "sink": 1, "loads": 2}

# Nets whose tracks in a group run behind a shield of the group's rail
# EO runs beside N1 in the loads and beside ND in the sink otherwise, and
# the mirrors multiply those couplings.
QUIET = ("EO",)
SINGLES = {"MB": ("PG", ("EO", "PG", "VSS")), "MZ": ("VIN", ("PG", "ZR", "Z"))}

# Floorplan, in um: every origin on the router's grid
# The channel runs between the left column's pins, which face right, and
# the right column's, which face left. EO's pins meet across it.
CHANNEL = 6.0
COLUMN_SPACE = 6.0
GROUP_SPACE = 5.0
LANDING_SPACE = 2.0          # Z's landing to MZ's pins
MARGIN = 5.0
PORT_SPACE = 3.0

# Orientations of a group's cell, as (quarter turns, mirror)
# A group draws its pins on its left. Mirrored, they face right; turned half
# round, they face right with the rows upside down, which brings a track
# near the top of the group to its bottom.
AS_DRAWN = (0, False)
MIRRORED = (2, True)
TURNED = (2, False)

# Nets kept one free track apart, and routed first
APART = (("EO",), ("N1", "N2"))

# Resistor string, in um
STRIP_GAP = 0.3              # as the divider's strips, below which implants merge

# Capacitor landings, in um (names as in the kit's rule table)
PLATE_OVER_MIM = 0.6         # Mim.c, the PCell's Metal5 beyond MIM
TAB = 2.0                    # Metal5 and TopMetal1 tabs, above TM1.a's 1.64
TOP_VIA = 0.42               # TV1.a
TOP_VIA_IN_METAL5 = 0.10     # TV1.c
ISLAND_SPACE = 1.0           # Metal5 island to the bottom plate
LANDING = 1.0                # Metal4 landings, two by two Via4, below V4.b1's arrays


# Snap a length up to the router's grid
def _grid(value):
    return router.PITCH * -(-round(value, 6) // router.PITCH)


# Snap a length down to the router's grid
def _grid_down(value):
    return router.PITCH * (round(value, 6) // router.PITCH)


# Draw each matched group and each lone device in a cell of its own
def _draw_groups(design, layout):
    drawn = {}
    for name, row_count in MATCHED.items():
        spec = centroid_check.GROUPS[name]
        unit = design[next(iter(spec["devices"]))]
        cell = layout.create_cell(f"ldo_ea_{name}")
        counts = {device: design[device].fingers for device in spec["devices"]}
        drawn[name] = (cell, groups.draw(cell, name, unit.kind, unit.finger_width_um, unit.length_um, counts,
                                         row_count, spec["devices"], spec["rail"], quiet=QUIET))
    for name, (rail, nets) in SINGLES.items():
        device = design[name]
        cell = layout.create_cell(f"ldo_ea_{name.lower()}")
        drawn[name] = (cell, groups.draw(cell, name, device.kind, device.finger_width_um, device.length_um,
                                         {name: device.fingers}, 1, {name: nets}, rail, matched=False))
    return drawn


# Return a group's ring with its pins' outer end as one box, turned to ORIENTATION at the origin
def _outline(group, orientation):
    left, bottom, right, top = group.ring
    return db.DTrans(*orientation, 0.0, 0.0) * db.DBox(left - groups.PIN_OUTSIDE, bottom, right, top)


# Place a group with its pins' outer end at x and its offset dy, and return its transform
def _place(top, drawn, name, orientation, x, dy):
    cell, group = drawn[name]
    outline = _outline(group, orientation)
    dx = _grid(x - (outline.left if orientation == AS_DRAWN else outline.right))
    kit.place(top, cell, dx, dy, *orientation)
    return db.DTrans(*orientation, dx, dy)


# Return a placed group's ring in the top cell
def _ring(drawn, placed, name):
    return placed[name] * db.DBox(*drawn[name][1].ring)


# Return the levels of a net's pins in a group, in the top cell
def _levels(drawn, placed, name, net, trans=None):
    trans = placed[name] if trans is None else trans
    return sorted((trans * db.DBox(*box)).center().y for _, box in drawn[name][1].pins[net])


# Return the offset that stacks a group in ORIENTATION a group space above or below BOX
def _stacked(drawn, name, orientation, box, above):
    outline = _outline(drawn[name][1], orientation)
    if above:
        return _grid(box.top + GROUP_SPACE - outline.bottom)
    return _grid_down(box.bottom - GROUP_SPACE - outline.top)


# Place the groups on both sides of the channel, EO's pins level across it
def _place_groups(top, drawn):
    placed = {}

    # Put the loads right of the channel, their pins facing left
    placed["loads"] = _place(top, drawn, "loads", AS_DRAWN, CHANNEL, 0.0)
    level = _levels(drawn, placed, "loads", "EO")[0]

    # Turn the sink to face the loads, its EO track level with their lowest
    own = _levels(drawn, placed, "sink", "EO", db.DTrans(*TURNED, 0.0, 0.0))[0]
    placed["sink"] = _place(top, drawn, "sink", TURNED, 0.0, _grid(level - own))

    # Stack MB above the sink, turned so that its gate track comes down towards EO
    dy = _stacked(drawn, "MB", TURNED, _ring(drawn, placed, "sink"), above=True)
    placed["MB"] = _place(top, drawn, "MB", TURNED, 0.0, dy)

    # Stack the pair and the tail below the sink, mirrored to face the channel
    below = "sink"
    for name in ("pair", "tail"):
        dy = _stacked(drawn, name, MIRRORED, _ring(drawn, placed, below), above=False)
        placed[name] = _place(top, drawn, name, MIRRORED, 0.0, dy)
        below = name
    return placed


# Draw the resistor string right of x, its first head level with LEVEL, and return its end pins
def _resistor(top, design, x, level, avoid):
    device = design["RZ"]
    layout = top.layout()
    strip = kit.device(layout, device.kind, w=f"{device.width_um:g}u", l=f"{device.length_um:g}u", b="0")
    pitch = device.width_um + STRIP_GAP
    y = round((level - divider.heads(strip)[0].center().y) / router.PITCH) * router.PITCH

    # Move beyond each box that the strips would stand beside
    extent = strip.dbbox()
    for box in avoid:
        if y + extent.top > box.bottom and y + extent.bottom < box.top:
            x = max(x, box.right)
    x = _grid(x + COLUMN_SPACE)
    heads = []
    for index in range(device.segments):
        kit.place(top, strip, x + index * pitch, y)
        bottom, upper = (box.moved(x + index * pitch, y) for box in divider.heads(strip))
        heads.append((bottom, upper))

    # Link the strips in series, top and bottom in turn
    # Each link carries its schematic net's label (link k is RZ_{k+1}, as
    # templates/macros.j2 names it), or Magic names it net_... and the
    # extracted netlist cannot be matched to the schematic.
    for index in range(device.segments - 1):
        side = 1 if index % 2 == 0 else 0
        first, second = heads[index][side], heads[index + 1][side]
        kit.box(top, "Metal1", first.left, first.bottom, second.right, first.top)
        kit.label(top, "Metal1", f"{device.name}_{index + 1}", (first.left + second.right) / 2,
                  (first.bottom + first.top) / 2)
    # The last link sits on top for an even count of strips, so the string
    # leaves the last strip at its bottom head
    last = heads[-1][0 if device.segments % 2 == 0 else 1]
    return {"ZR": [("Metal1", _landing(top, heads[0][0], -1))], "VIN": [("Metal1", _landing(top, last, 1))]}


# Widen an end head on Metal1 over the nearest grid point on its free side
def _landing(top, head, side):
    pitch = router.PITCH
    x = (head.left // pitch) * pitch if side < 0 else -(-head.right // pitch) * pitch
    y = round((head.bottom + head.top) / 2 / pitch) * pitch
    half = groups.PAD / 2
    box = (min(head.left, x - half), min(head.bottom, y - half), max(head.right, x + half), max(head.top, y + half))
    kit.box(top, "Metal1", *box)
    return box


# Draw the capacitor right of x and below y, its top plate's landing facing the channel
def _capacitor(top, design, x, y):
    """Return the landings' pins, the footprint kept free of routes and the Z landing."""
    device = design["CZ"]
    left = _grid(x + ISLAND_SPACE + TAB + PLATE_OVER_MIM)
    bottom = _grid_down(y - PLATE_OVER_MIM - device.length_um)
    plate = kit.device(top.layout(), "cmim", w=f"{device.width_um:g}u", l=f"{device.length_um:g}u")
    kit.place(top, plate, left, bottom)
    right, upper = left + device.width_um, bottom + device.length_um

    # Land the bottom plate, Z, on Metal4 through a Metal5 tab at the right, low down
    edge = right + PLATE_OVER_MIM
    tab = (edge - 0.1, bottom + 1.0, edge + TAB, bottom + 1.0 + TAB)
    kit.box(top, "Metal5", *tab)
    landing = (tab[2] - 0.5 - LANDING, bottom + 1.5, tab[2] - 0.5, bottom + 1.5 + LANDING)
    kit.box(top, "Metal4", *landing)
    kit.via_array(top, "Via4", *landing)

    # Land the top plate, EO, through a TopMetal1 tab over a Metal5 island at the left, high up
    # The island faces the channel, where EO's other pins meet.
    outer = left - PLATE_OVER_MIM - ISLAND_SPACE - TAB
    island = (outer, upper - 1.0 - TAB, outer + TAB, upper - 1.0)
    kit.box(top, "TopMetal1", island[0], island[1], left + TAB, island[3])
    kit.box(top, "Metal5", *island)
    centre_x, centre_y = (island[0] + island[2]) / 2, (island[1] + island[3]) / 2
    kit.box(top, "TopVia1", centre_x - TOP_VIA / 2, centre_y - TOP_VIA / 2, centre_x + TOP_VIA / 2,
            centre_y + TOP_VIA / 2)
    island_landing = (island[0] + 0.5, island[1] + 0.5, island[0] + 0.5 + LANDING, island[1] + 0.5 + LANDING)
    kit.box(top, "Metal4", *island_landing)
    kit.via_array(top, "Via4", *island_landing)
    footprint = (left - PLATE_OVER_MIM, bottom - PLATE_OVER_MIM, edge, upper + PLATE_OVER_MIM)
    return {"Z": [("Metal4", landing)], "EO": [("Metal4", island_landing)]}, footprint, db.DBox(*landing)


# Place CZ below the loads, MZ beside its Z landing and RZ beyond MZ
def _place_compensation(top, design, drawn, placed):
    loads = _ring(drawn, placed, "loads")
    pins, footprint, landing = _capacitor(top, design, CHANNEL, loads.bottom - GROUP_SPACE)

    # Put MZ's pins beside the Z landing, its Z track level with the landing
    own = _levels(drawn, placed, "MZ", "Z", db.DTrans(*AS_DRAWN, 0.0, 0.0))[0]
    placed["MZ"] = _place(top, drawn, "MZ", AS_DRAWN, landing.right + LANDING_SPACE,
                          _grid(landing.center().y - own))

    # Start RZ beyond MZ, its first head level with MZ's ZR track, and beyond the loads if beside them
    mz = _ring(drawn, placed, "MZ")
    zr = _levels(drawn, placed, "MZ", "ZR")[0]
    for net, boxes in _resistor(top, design, mz.right, zr, (mz, loads)).items():
        pins.setdefault(net, []).extend(boxes)
    return pins, footprint


# Gather every net's pins in the top cell's coordinates
def _pins(drawn, placed):
    pins = {}
    for name, (_, group) in drawn.items():
        for net, boxes in group.pins.items():
            for metal, box in boxes:
                moved = placed[name] * db.DBox(*box)
                pins.setdefault(net, []).append((metal, (moved.left, moved.bottom, moved.right, moved.top)))
    return pins


# Draw and label the ports in a row along the cell's bottom edge, under the channel
# The left column's ports come first, so that their routes rise to their groups without crossing.
def _ports(top, pins, bottom):
    order = ("IBIAS", "VREF", "VFB", "VSS", "PG", "VIN")
    y = _grid_down(bottom - PORT_SPACE)
    for index, port in enumerate(order):
        x = _grid(CHANNEL / 2 + (index - (len(order) - 1) / 2) * PORT_SPACE)
        box = (x - 0.25, y - 0.5, x + 0.25, y + 0.5)
        kit.box(top, "Metal3", *box)
        kit.label(top, "Metal3", port, x, y)
        pins.setdefault(port, []).append(("Metal3", box))


# Route EO first, kept apart from N1 and N2, then every other net, those with the most pins first
def _route(top, pins, area, blocked):
    routing = router.Router(top, area)
    routing.add_obstacles_from_cell()
    for metal in router.METALS:
        routing.block(metal, blocked)
    routing.keep_apart(*APART)
    for net in sorted(set(APART[0]) | set(APART[1])):
        routing.add_pins(net, pins[net])
    first = list(APART[0])
    rest = sorted(set(pins) - set(first), key=lambda name: (-len(pins[name]), name))
    for net in first + rest:
        if len(pins[net]) > 1:
            routing.route(net, pins[net])


def draw(design):
    """Return the top cell ldo_ea drawn from the design input and its sizing."""
    layout = kit.new_layout()
    top = layout.create_cell("ldo_ea")
    drawn = _draw_groups(design, layout)
    placed = _place_groups(top, drawn)
    compensation_pins, footprint = _place_compensation(top, design, drawn, placed)
    pins = _pins(drawn, placed)
    for net, boxes in compensation_pins.items():
        pins.setdefault(net, []).extend(boxes)
    _ports(top, pins, top.dbbox().bottom)
    extent = top.dbbox()
    area = (_grid_down(extent.left - MARGIN), _grid_down(extent.bottom - MARGIN), _grid(extent.right + MARGIN),
            _grid(extent.top + MARGIN))
    _route(top, pins, area, footprint)
    return top
