"""Layout of the whole regulator

Places the three drawn cells and routes the block's inner nets with the
router. The error amplifier sits below, turned half round so that its row
of ports faces up. The pass array sits above it with its PG and VIN pins
over the amplifier's, and the divider beside the pass array. Their pins face
down into a channel between the rows, where the router joins PG, VFB, VIN
and VSS.

VIN and VOUT carry the load current. Their ports are labelled on the pass
array's own Metal2 buses, so the load current runs in no route of the top
cell, and the amplifier takes its microamperes from VIN through a route of
the channel. The other ports are labelled on the pins of the cell that
owns them.
"""

import klayout.db as db

from nitsize.layout import divider, error_amplifier, kit, pass_array, router
from nitsize.layout.kit import LayoutError

PORTS = ("VIN", "VOUT", "VSENSE", "VREF", "IBIAS", "VSS")

# Height of the channel between the rows, and the space between the upper cells, in um
CHANNEL = 12.0
CELL_SPACE = 6.0

# Margin of the routing area around the cells, in um
MARGIN = 4.0

# Side of a pin box drawn about a cell's port label, in um
PIN = 0.4

# The block's nets, each as the cells' ports that it joins
NETS = {
    "PG": (("ldo_ea", "PG"), ("ldo_pass", "PG")),
    "VFB": (("ldo_ea", "VFB"), ("ldo_divider", "VFB")),
    "VIN": (("ldo_ea", "VIN"), ("ldo_pass", "VIN")),
    "VSS": (("ldo_ea", "VSS"), ("ldo_pass", "VSS"), ("ldo_divider", "VSS")),
}

# The cell whose pin carries each port's label
LABELS = {"VIN": "ldo_pass", "VOUT": "ldo_pass", "VSENSE": "ldo_divider", "VREF": "ldo_ea", "IBIAS": "ldo_ea",
          "VSS": "ldo_ea"}

GENERATORS = {"ldo_ea": error_amplifier.draw, "ldo_pass": pass_array.draw, "ldo_divider": divider.draw}


# Draw each cell and copy it into the block's layout
def _draw_cells(design, layout):
    cells = {}
    for name, generator in GENERATORS.items():
        drawn = generator(design)
        copy = layout.create_cell(name)
        copy.copy_tree(drawn)
        cells[name] = copy
    return cells


# Find each port label of a cell, with its metal, in the cell's own um
def _labels(cell):
    layout = cell.layout()
    found = {}
    for metal, (number, datatype) in kit.TEXT_LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = shape.text_trans.disp.to_dtype(layout.dbu)
                found[shape.text_string] = (metal, point.x, point.y)
    return found


# Place the cells: the amplifier turned half round below, the others above
def _place(top, cells):
    labels = {name: _labels(cell) for name, cell in cells.items()}
    for name in cells:
        needed = [port for net, ends in NETS.items() for cell, port in ends if cell == name]
        needed += [port for port, cell in LABELS.items() if cell == name]
        missing = sorted(set(port for port in needed if port not in labels[name]))
        if missing:
            raise LayoutError(f"{name} has no label for {', '.join(missing)}")

    # Turn the amplifier half round, its top edge then at y = 0
    ea_box = cells["ldo_ea"].dbbox()
    ea = db.DTrans(2, False, 0.0, _grid(ea_box.bottom))
    ea_pg = ea * db.DPoint(*labels["ldo_ea"]["PG"][1:])

    # Put the pass array's PG pin over the amplifier's, above the channel
    pass_box = cells["ldo_pass"].dbbox()
    pass_x = _grid(ea_pg.x - labels["ldo_pass"]["PG"][1])
    pass_y = _grid((ea * ea_box).top + CHANNEL - pass_box.bottom)
    placed = {"ldo_ea": ea, "ldo_pass": db.DTrans(pass_x, pass_y)}

    # Put the divider right of the pass array, level with it
    divider_box = cells["ldo_divider"].dbbox()
    divider_x = _grid(pass_x + pass_box.right + CELL_SPACE - divider_box.left)
    divider_y = _grid(pass_y + pass_box.bottom - divider_box.bottom)
    placed["ldo_divider"] = db.DTrans(divider_x, divider_y)

    for name, transform in placed.items():
        top.insert(db.DCellInstArray(cells[name].cell_index(), transform))
    return placed, labels


# Snap a coordinate to the router's grid
def _grid(value):
    pitch = router.PITCH
    return round(value / pitch) * pitch


# Give each net its pins in the block's um
def _pins(cells, placed, labels):
    pins = {}
    for net, ends in NETS.items():
        for name, port in ends:
            metal, x, y = labels[name][port]
            box = _pin_box(cells[name], metal, x, y, port == "VSS" and name == "ldo_pass")
            moved = placed[name] * db.DBox(*box)
            pins.setdefault(net, []).append((metal, (moved.left, moved.bottom, moved.right, moved.top)))
    return pins


# Draw a pin box about a port label, or on the pass array's ring below it
def _pin_box(cell, metal, x, y, on_ring):
    """Return the box in the cell's um where the router may land on the port.

    The pass array labels VSS on the left side of its substrate ring, far
    from the channel, so its pin is taken on the ring's bottom side instead.
    """
    if on_ring:
        extent = cell.dbbox()
        y = extent.bottom + pass_array.RING_WIDTH / 2
        x = extent.left + 0.5 * (extent.width())
    half = PIN / 2
    return (x - half, y - half, x + half, y + half)


# Label the block's ports on their cells' pins
def _label_ports(top, placed, labels):
    for port, name in LABELS.items():
        metal, x, y = labels[name][port]
        point = placed[name] * db.DPoint(x, y)
        kit.label(top, metal, port, point.x, point.y)


# Route PG and VFB first, then VIN and VSS
def _route(top, pins):
    """Return {net: Route} of the block's routes."""
    extent = top.dbbox()
    area = (_grid(extent.left - MARGIN), _grid(extent.bottom - MARGIN), _grid(extent.right + MARGIN),
            _grid(extent.top + MARGIN))
    routing = router.Router(top, area)
    routing.add_obstacles_from_cell()
    return {net: routing.route(net, pins[net]) for net in ("PG", "VFB", "VIN", "VSS")}


def draw_with_routes(design):
    """Return the top cell ldo drawn from the design input, and {net: Route} of its routes."""
    layout = kit.new_layout()
    top = layout.create_cell("ldo")
    cells = _draw_cells(design, layout)
    placed, labels = _place(top, cells)
    pins = _pins(cells, placed, labels)
    _label_ports(top, placed, labels)
    return top, _route(top, pins)


def draw(design):
    """Return the top cell ldo drawn from the design input."""
    return draw_with_routes(design)[0]
