"""Layout of the error amplifier"""

from nitsize.layout import centroid_check, divider, groups, kit, router

PORTS = ("VIN", "VFB", "VREF", "IBIAS", "PG", "VSS")

# Groups in their rows, and the devices drawn alone with the rail of their ring
MATCHED = {"pair": 2, "tail": 1, "sink": 1, "loads": 2}
SINGLES = {"MB": ("PG", ("EO", "PG", "VSS")), "MZ": ("VIN", ("PG", "ZR", "Z"))}

# Floorplan, in um: every origin on the router's grid
COLUMN_SPACE = 6.0
GROUP_SPACE = 5.0
MARGIN = 5.0
PORT_SPACE = 3.0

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


# Draw each matched group and each lone device in a cell of its own
def _draw_groups(design, layout):
    drawn = {}
    for name, row_count in MATCHED.items():
        spec = centroid_check.GROUPS[name]
        unit = design[next(iter(spec["devices"]))]
        cell = layout.create_cell(f"ldo_ea_{name}")
        counts = {device: design[device].fingers for device in spec["devices"]}
        drawn[name] = (cell, groups.draw(cell, name, unit.kind, unit.finger_width_um, unit.length_um, counts,
                                         row_count, spec["devices"], spec["rail"]))
    for name, (rail, nets) in SINGLES.items():
        device = design[name]
        cell = layout.create_cell(f"ldo_ea_{name.lower()}")
        drawn[name] = (cell, groups.draw(cell, name, device.kind, device.finger_width_um, device.length_um,
                                         {name: device.fingers}, 1, {name: nets}, rail, matched=False))
    return drawn


# Stack cells in columns and return each one's offset
def _place(top, drawn, columns):
    offsets, x = {}, 0.0
    for column in columns:
        y, width = 0.0, 0.0
        for name in column:
            cell, group = drawn[name]
            left, bottom = group.ring[0] - groups.PIN_OUTSIDE, group.ring[1]
            dx, dy = _grid(x - left), _grid(y - bottom)
            kit.place(top, cell, dx, dy)
            offsets[name] = (dx, dy)
            y = dy + group.ring[3] + GROUP_SPACE
            width = max(width, dx + group.ring[2])
        x = width + COLUMN_SPACE
    return offsets, x


# Draw the resistor string and return its end pins
def _resistor(top, design, x):
    device = design["RZ"]
    layout = top.layout()
    strip = kit.device(layout, device.kind, w=f"{device.width_um:g}u", l=f"{device.length_um:g}u", b="0")
    pitch = device.width_um + STRIP_GAP
    x = _grid(x)
    heads = []
    for index in range(device.segments):
        kit.place(top, strip, x + index * pitch, 0.0)
        bottom, upper = (box.moved(x + index * pitch, 0.0) for box in divider.heads(strip))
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
    pins = {"ZR": [("Metal1", _landing(top, heads[0][0], -1))], "VIN": [("Metal1", _landing(top, last, 1))]}
    return pins, x + device.segments * pitch


# Widen an end head on Metal1 over the nearest grid point on its free side
def _landing(top, head, side):
    pitch = router.PITCH
    x = (head.left // pitch) * pitch if side < 0 else -(-head.right // pitch) * pitch
    y = round((head.bottom + head.top) / 2 / pitch) * pitch
    half = groups.PAD / 2
    box = (min(head.left, x - half), min(head.bottom, y - half), max(head.right, x + half), max(head.top, y + half))
    kit.box(top, "Metal1", *box)
    return box


def _box(box):
    return box.left, box.bottom, box.right, box.top


# Draw the capacitor with its landings on Metal4
def _capacitor(top, design, x):
    device = design["CZ"]
    x = _grid(x + PLATE_OVER_MIM + TAB)
    plate = kit.device(top.layout(), "cmim", w=f"{device.width_um:g}u", l=f"{device.length_um:g}u")
    kit.place(top, plate, x, 0.0)

    # Land the bottom plate, Z, on Metal4 through a Metal5 tab on the left
    left = x - PLATE_OVER_MIM - TAB
    tab = (left, 1.0, x - PLATE_OVER_MIM + 0.1, 1.0 + TAB)
    kit.box(top, "Metal5", *tab)
    landing = (left + 0.5, 1.5, left + 0.5 + LANDING, 1.5 + LANDING)
    kit.box(top, "Metal4", *landing)
    kit.via_array(top, "Via4", *landing)

    # Land the top plate, EO, through a TopMetal1 tab over a Metal5 island on the right
    right = x + device.width_um
    island = (right + PLATE_OVER_MIM + ISLAND_SPACE, 1.0, right + PLATE_OVER_MIM + ISLAND_SPACE + TAB, 1.0 + TAB)
    kit.box(top, "TopMetal1", right - TAB, island[1], island[2], island[3])
    kit.box(top, "Metal5", *island)
    centre_x, centre_y = (island[0] + island[2]) / 2, (island[1] + island[3]) / 2
    kit.box(top, "TopVia1", centre_x - TOP_VIA / 2, centre_y - TOP_VIA / 2, centre_x + TOP_VIA / 2,
            centre_y + TOP_VIA / 2)
    island_landing = (island[0] + 0.5, 1.5, island[0] + 0.5 + LANDING, 1.5 + LANDING)
    kit.box(top, "Metal4", *island_landing)
    kit.via_array(top, "Via4", *island_landing)
    island = island_landing
    footprint = (x - PLATE_OVER_MIM, -PLATE_OVER_MIM, right + PLATE_OVER_MIM, device.length_um + PLATE_OVER_MIM)
    return {"Z": [("Metal4", landing)], "EO": [("Metal4", island)]}, footprint, island[2]


# Gather every net's pins in the top cell's coordinates
def _pins(drawn, offsets):
    pins = {}
    for name, (_, group) in drawn.items():
        dx, dy = offsets[name]
        for net, boxes in group.pins.items():
            for metal, (left, bottom, right, top) in boxes:
                pins.setdefault(net, []).append((metal, (left + dx, bottom + dy, right + dx, top + dy)))
    return pins


# Draw and label the ports at the cell's left edge
def _ports(top, pins, left, bottom):
    for index, port in enumerate(PORTS):
        y = _grid(bottom + index * PORT_SPACE)
        box = (left, y - 0.25, left + 1.0, y + 0.25)
        kit.box(top, "Metal3", *box)
        kit.label(top, "Metal3", port, left + 0.5, y)
        pins.setdefault(port, []).append(("Metal3", box))


# Route every net, those with the most pins first
def _route(top, pins, area, blocked):
    routing = router.Router(top, area)
    routing.add_obstacles_from_cell()
    for metal in router.METALS:
        routing.block(metal, blocked)
    for net in sorted(pins, key=lambda name: (-len(pins[name]), name)):
        if len(pins[net]) > 1:
            routing.route(net, pins[net])


def draw(design):
    """Return the top cell ldo_ea drawn from the design input and its sizing."""
    layout = kit.new_layout()
    top = layout.create_cell("ldo_ea")
    drawn = _draw_groups(design, layout)
    offsets, x = _place(top, drawn, (("pair", "tail", "sink"), ("loads", "MB", "MZ")))
    pins = _pins(drawn, offsets)
    resistor_pins, x = _resistor(top, design, x + COLUMN_SPACE)
    capacitor_pins, footprint, right = _capacitor(top, design, x + COLUMN_SPACE)
    for found in (resistor_pins, capacitor_pins):
        for net, boxes in found.items():
            pins.setdefault(net, []).extend(boxes)
    height = max(footprint[3], max(offset[1] + group.ring[3] for (_, group), offset in
                                   ((drawn[name], offsets[name]) for name in drawn)))
    _ports(top, pins, -MARGIN + 1.0, 0.0)
    area = (-MARGIN, -MARGIN, _grid(right + MARGIN), _grid(height + MARGIN))
    _route(top, pins, area, footprint)
    return top
