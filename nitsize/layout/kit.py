"""Kit access for the layout generators

Loads the kit's device generators (library SG13_dev) into klayout.db, names
the drawing layers and gives the small drawing steps that every cell uses:
boxes in um, vias, tap rings, port labels and the check that refuses a cell
whose ports are not labelled on metal.
"""

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db


class LayoutError(Exception):
    """A cell that cannot be drawn or must not be written."""


# GDS layer and datatype of each drawing layer
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

# Label layers of the metals, as the kit's map and Magic read them
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}

# Rules used by the drawing steps, in um (names as in the kit's rule table)
CONTACT = 0.16            # Cnt.a
CONTACT_SPACE = 0.18      # Cnt.b
CONTACT_IN_ACTIVE = 0.07  # Cnt.c
VIA = 0.19                # V1.a, Vn.a
VIA_SPACE = 0.22          # V1.b
VIA_IN_METAL = 0.05       # V1.c1 on every side, which also meets V1.c
TAP_WIDTH = 0.36          # Activ of a ring, one contact wide with 0.1 um margin
IMPLANT_OVER_ACTIVE = 0.03  # pSD.c1 around a tap
WELL_OVER_TAP = 0.24      # NW.e


def load_library():
    """Register the kit's SG13_dev library and return it."""
    library = db.Library.library_by_name("SG13_dev")
    if library is not None:
        return library
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set; the kit's device generators cannot be found")
    python = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not python.is_dir():
        raise LayoutError(f"{python}: the kit's KLayout Python folder is missing")
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))

    # Import for its side effect, which registers SG13_dev
    # The kit writes and deletes a preprocessed module under the temporary
    # folder by a fixed name, so two builds at once (planted faults) race on
    # it. Each import gets a folder of its own.
    import pya  # noqa: F401  the kit's generators import it
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="nitsize-pycells-") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = saved
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise LayoutError("the kit's library SG13_dev did not register")
    return library


# Layouts drawn in this process. A klayout.db Cell holds no reference to its
# Layout, so a generator that returns only its top cell would lose both.
_LAYOUTS = []


def new_layout():
    """Return an empty layout in the kit's technology, 1 nm a unit."""
    load_library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    _LAYOUTS.append(layout)
    return layout


def layer(layout, name):
    """Return the index of a drawing layer."""
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def device(layout, name, **parameters):
    """Return a cell of the kit's generator NAME with string parameters."""
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    if cell is None:
        raise LayoutError(f"the kit has no device generator {name}")
    return cell


def um(value):
    """Convert um to database units."""
    return int(round(value * 1000))


def box(cell, name, left, bottom, right, top):
    """Draw a box in um on a drawing layer and return it in database units."""
    shape = db.Box(um(left), um(bottom), um(right), um(top))
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def place(parent, child, x, y, rotation=0, mirror=False):
    """Place CHILD in PARENT at (x, y) um."""
    transform = db.Trans(rotation, mirror, um(x), um(y))
    return parent.insert(db.CellInstArray(child.cell_index(), transform))


def contacts(cell, left, bottom, right, top):
    """Fill a box with a grid of contacts at the kit's pitch, centred."""
    pitch = CONTACT + CONTACT_SPACE
    columns = max(1, int((right - left - CONTACT) // pitch) + 1)
    rows = max(1, int((top - bottom - CONTACT) // pitch) + 1)
    x0 = (left + right - (columns - 1) * pitch - CONTACT) / 2
    y0 = (bottom + top - (rows - 1) * pitch - CONTACT) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            box(cell, "Cont", x, y, x + CONTACT, y + CONTACT)


def via_array(cell, via, left, bottom, right, top):
    """Fill a box with vias of layer VIA at the kit's pitch, inset by the metal enclosure."""
    left, bottom, right, top = (left + VIA_IN_METAL, bottom + VIA_IN_METAL,
                                right - VIA_IN_METAL, top - VIA_IN_METAL)
    if right - left < VIA - 1e-9 or top - bottom < VIA - 1e-9:
        raise LayoutError(f"{via} box {right - left:.3f} by {top - bottom:.3f} um is too small for one via")
    pitch = VIA + VIA_SPACE
    columns = int((right - left - VIA) // pitch + 1e-9) + 1
    rows = int((top - bottom - VIA) // pitch + 1e-9) + 1
    x0 = (left + right - (columns - 1) * pitch - VIA) / 2
    y0 = (bottom + top - (rows - 1) * pitch - VIA) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            box(cell, via, x, y, x + VIA, y + VIA)


def tap_ring(cell, kind, left, bottom, right, top, width=TAP_WIDTH):
    """Draw a closed tap ring whose outer edge is the given box, in um.

    KIND is "p" for a p+ ring in the substrate or "n" for an n+ ring, whose
    n-well the caller draws. Metal1 covers the whole ring.
    """
    if kind not in ("p", "n"):
        raise LayoutError(f"tap ring kind {kind!r} is neither 'p' nor 'n'")
    sides = (
        (left, bottom, right, bottom + width),
        (left, top - width, right, top),
        (left, bottom + width, left + width, top - width),
        (right - width, bottom + width, right, top - width),
    )
    region = db.Region()
    for side in sides:
        region.insert(db.Box(*(um(value) for value in side)))
    region.merge()
    layout = cell.layout()
    cell.shapes(layer(layout, "Activ")).insert(region)
    cell.shapes(layer(layout, "Metal1")).insert(region)
    if kind == "p":
        cell.shapes(layer(layout, "pSD")).insert(region.sized(um(IMPLANT_OVER_ACTIVE)))

    # Contacts along each side, corners left to the long sides
    inset = (width - CONTACT) / 2
    contacts(cell, left + inset, bottom + inset, right - inset, bottom + inset + CONTACT)
    contacts(cell, left + inset, top - inset - CONTACT, right - inset, top - inset)
    span_bottom = bottom + width + CONTACT_SPACE
    span_top = top - width - CONTACT_SPACE
    contacts(cell, left + inset, span_bottom, left + inset + CONTACT, span_top)
    contacts(cell, right - inset - CONTACT, span_bottom, right - inset, span_top)
    return region


def label(cell, metal, text, x, y):
    """Label a port on a metal's text layer at (x, y) um."""
    if metal not in TEXT_LAYERS:
        raise LayoutError(f"no text layer for {metal}")
    number, datatype = TEXT_LAYERS[metal]
    cell.shapes(cell.layout().layer(number, datatype)).insert(db.Text(text, db.Trans(um(x), um(y))))


def port_labels(cell):
    """Return {port: metal} for every label in CELL that sits on its metal."""
    layout = cell.layout()
    found = {}

    # Sort the instances before reading the cell
    # Region queries through an unsorted instance list stop on an internal error.
    layout.update()
    for metal, (number, datatype) in TEXT_LAYERS.items():
        text_index = layout.find_layer(number, datatype)
        if text_index is None:
            continue
        metal_region = db.Region(cell.begin_shapes_rec(layer(layout, metal)))
        for shape in cell.shapes(text_index).each():
            if not shape.is_text():
                continue
            point = shape.text_trans.disp
            probe = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
            if not metal_region.interacting(db.Region(probe)).is_empty():
                found[shape.text_string] = metal
    return found


def check_ports(cell, ports):
    """Raise LayoutError unless every port is labelled on metal in the top cell."""
    found = port_labels(cell)
    missing = [port for port in ports if port not in found]
    if missing:
        raise LayoutError(f"{cell.name}: ports not labelled on metal in the top cell: {', '.join(missing)}")
    return found


def write(cell, ports, path):
    """Check the port labels of CELL, then write its layout as GDS."""
    check_ports(cell, ports)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.add_cell(cell.cell_index())
    cell.layout().write(str(path), options)
    return path
