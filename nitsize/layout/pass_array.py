"""Layout of the LDO pass array

Draws ldo_pass: the pass device MP as rows of the kit's pmosHV fingers, its
sense device MS as one more finger in the middle of the middle row, and the
sense resistor RS in the substrate beside the well. One n-well holds every
pMOS and is tied to VIN by an n+ ring; a p+ ring around the whole cell is the
substrate contact VSS.

Each row has a Metal2 strap for the sources (VIN) over its lower half and one
for the drains (VOUT) over its upper half, with Via1 on widened Metal1 columns.
The straps join a VIN bus on the left, which also feeds the n+ ring, and a
VOUT bus on the right. A poly bar over each row's gates carries contacts to a
Metal1 gate bus, and the gate buses join the PG bus on the left. MS's source
SN leaves on Metal3 through the gap between the straps.
"""

import math

from nitsize.layout import kit
from nitsize.layout.kit import LayoutError

# Fingers of MP in one row
FINGERS_PER_ROW = 50

# Geometry of the kit's pmosHV, in um
FINGER_PITCH = 0.83        # gate pitch
COLUMN_CENTRE = 0.15       # first source/drain Metal1 column from the active edge
ACTIVE_END = 0.30          # active length beyond the fingers' pitches
GATE_OVERHANG = 0.18       # gate poly beyond active

# Drawing choices, in um
COLUMN_WIDTH = 0.29        # widened Metal1 column, one Via1 with 0.05 on each side
ISLAND_SPACE = 0.70        # active gap either side of MS, which keeps pSD.b
STRAP_GAP = 1.00           # gap between the VIN and VOUT straps of a row
BAR_BOTTOM = GATE_OVERHANG
BAR_TOP = 0.58             # poly bar over active top
GATE_BUS_BOTTOM = 0.25     # gate bus over active top, clear of the columns
GATE_BUS_TOP = 0.51
TAP_OVER_BAR = 0.30        # n+ tap strip between rows, over the poly bar
TAP_TO_ROW = 0.90          # tap strip to the next row's active, clear of its pSD
BUS_WIDTH = 4.00           # VIN and VOUT Metal2 buses
BUS_SPACE = 0.60
PG_BUS_WIDTH = 0.50
RING_WIDTH = 0.36
WELL_OVER_RING = 0.70      # NW.e1 asks 0.62 in thick oxide
RING_CLEARANCE = 1.00      # inner edge of the n+ ring to the devices' implant
SUBSTRATE_SPACE = 1.50     # n-well to RS and to the p+ ring
SN_STRAP_WIDTH = 0.50      # Metal3 from MS's source to RS



def _size(value):
    # Format a length in um as the kit's string parameter
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return f"{text}u"


def _split_rows(fingers):
    # Share fingers among rows in even counts, an odd one left to the last row
    rows = max(1, math.ceil(fingers / FINGERS_PER_ROW))
    pairs, odd = divmod(fingers, 2)
    counts = [2 * (pairs // rows + (1 if index < pairs % rows else 0)) for index in range(rows)]
    counts[-1] += odd
    if min(counts) < 1:
        raise LayoutError(f"pass array: {fingers} fingers leave a row empty")
    return counts


def _active_width(fingers):
    # Return the active width of a pmosHV instance
    return fingers * FINGER_PITCH + ACTIVE_END


def _columns(x, fingers):
    # Return the centres of an instance's source/drain columns, sources first
    return [x + COLUMN_CENTRE + FINGER_PITCH * index for index in range(fingers + 1)]


def _column_box(cell, centre, bottom, top):
    # Widen one source/drain column on Metal1
    half = COLUMN_WIDTH / 2
    kit.box(cell, "Metal1", centre - half, bottom, centre + half, top)
    return centre - half, centre + half


def draw(design):
    """Return the top cell ldo_pass drawn from the design input."""
    pass_device, sense_device, resistor = design["MP"], design["MS"], design["RS"]
    finger_width = pass_device.finger_width_um
    if finger_width < 2 * STRAP_GAP:
        raise LayoutError(f"pass array: finger width {finger_width} um is too narrow for two straps")
    if sense_device.finger_width_um != finger_width:
        raise LayoutError("pass array: MS must repeat MP's finger width")

    layout = kit.new_layout()
    top = layout.create_cell("ldo_pass")
    row_pitch = finger_width + BAR_TOP + TAP_OVER_BAR + RING_WIDTH + TAP_TO_ROW
    counts = _split_rows(pass_device.fingers)
    middle = len(counts) // 2

    # Lay out each row as (x, fingers, role) islands
    rows = []
    for index, count in enumerate(counts):
        if index != middle:
            rows.append([(0.0, count, "MP")])
            continue
        left = 2 * (count // 4)
        islands, x = [], 0.0
        for fingers, role in ((left, "MP"), (sense_device.fingers, "MS"), (count - left, "MP")):
            if fingers == 0:
                continue
            islands.append((x, fingers, role))
            x += _active_width(fingers) + ISLAND_SPACE
        rows.append(islands)
    array_right = max(x + _active_width(fingers) for row in rows for x, fingers, _ in row)
    array_top = (len(rows) - 1) * row_pitch + finger_width + BAR_TOP

    # Place the buses and the n+ ring around the array
    pg_right = -BUS_SPACE
    pg_left = pg_right - PG_BUS_WIDTH
    vin_bus_right = -0.30
    ring_left = pg_left - BUS_WIDTH
    vin_bus_left = ring_left
    vout_bus_left = array_right + BUS_SPACE
    vout_bus_right = vout_bus_left + BUS_WIDTH
    ring_right = vout_bus_right + 0.30 + RING_WIDTH
    ring_bottom = -GATE_OVERHANG - RING_CLEARANCE - RING_WIDTH
    ring_top = array_top + RING_CLEARANCE + RING_WIDTH

    # Draw MP and MS row by row
    sense_columns = []
    vin_half_top = finger_width / 2 - STRAP_GAP / 2
    vout_half_bottom = finger_width / 2 + STRAP_GAP / 2
    for index, islands in enumerate(rows):
        y = index * row_pitch
        for x, fingers, role in islands:
            device = sense_device if role == "MS" else pass_device
            cell = kit.device(layout, "pmosHV", w=_size(fingers * device.finger_width_um),
                              l=_size(device.length_um), ng=str(fingers))
            kit.place(top, cell, x, y)
            for number, centre in enumerate(_columns(x, fingers)):
                source = number % 2 == 0

                # Join the MS drain to the gate bus, keep its source for SN
                if role == "MS":
                    if source:
                        _column_box(top, centre, y, y + finger_width)
                        sense_columns.append(centre)
                    else:
                        _column_box(top, centre, y, y + finger_width + GATE_BUS_TOP)
                    continue

                # Drop Via1 from the column to its strap
                left, right = _column_box(top, centre, y, y + finger_width)
                if source:
                    kit.via_array(top, "Via1", left, y, right, y + vin_half_top)
                else:
                    kit.via_array(top, "Via1", left, y + vout_half_bottom, right, y + finger_width)

        # Draw the VIN and VOUT straps into their buses
        kit.box(top, "Metal2", vin_bus_left, y, array_right, y + vin_half_top)
        kit.box(top, "Metal2", 0.0, y + vout_half_bottom, vout_bus_right, y + finger_width)

        # Bridge the row's gates with a contacted poly bar
        row_right = max(x + _active_width(fingers) for x, fingers, _ in islands)
        kit.box(top, "GatPoly", 0.0, y + finger_width + BAR_BOTTOM, row_right, y + finger_width + BAR_TOP)
        kit.contacts(top, 0.10, y + finger_width + GATE_BUS_BOTTOM + 0.05,
                     row_right - 0.10, y + finger_width + GATE_BUS_TOP - 0.05)
        kit.box(top, "Metal1", pg_left, y + finger_width + GATE_BUS_BOTTOM,
                row_right, y + finger_width + GATE_BUS_TOP)

    # Tap the well between rows into the ring's right side
    # LU.a wants an n+ tie within 20 um of every p+ active, which the ring
    # alone misses in the middle of a 40 um row.
    for index in range(len(rows) - 1):
        bottom = index * row_pitch + finger_width + BAR_TOP + TAP_OVER_BAR
        kit.box(top, "Activ", 0.0, bottom, ring_right, bottom + RING_WIDTH)
        kit.box(top, "Metal1", 0.0, bottom, ring_right, bottom + RING_WIDTH)
        inset = (RING_WIDTH - kit.CONTACT) / 2
        kit.contacts(top, inset, bottom + inset, ring_right - RING_WIDTH - kit.CONTACT_SPACE,
                     bottom + inset + kit.CONTACT)

    # Draw the PG, VIN and VOUT buses
    kit.box(top, "Metal1", pg_left, 0.0, pg_right, array_top - BAR_TOP + GATE_BUS_TOP)
    kit.box(top, "Metal2", vin_bus_left, ring_bottom, vin_bus_right, ring_top)
    kit.box(top, "Metal2", vout_bus_left, 0.0, vout_bus_right, array_top - BAR_TOP)

    # Tie the well to VIN with the n+ ring
    kit.tap_ring(top, "n", ring_left, ring_bottom, ring_right, ring_top, RING_WIDTH)
    kit.via_array(top, "Via1", ring_left, ring_bottom + RING_WIDTH, ring_left + RING_WIDTH,
                  ring_top - RING_WIDTH)
    well = (ring_left - WELL_OVER_RING, ring_bottom - WELL_OVER_RING,
            ring_right + WELL_OVER_RING, ring_top + WELL_OVER_RING)
    kit.box(top, "NWell", *well)
    kit.box(top, "ThickGateOx", *well)

    # Take SN up from MS's source columns to Metal3
    sense_y = middle * row_pitch + finger_width / 2
    pad_bottom, pad_top = sense_y - COLUMN_WIDTH / 2, sense_y + COLUMN_WIDTH / 2
    pad_left, pad_right = sense_columns[0] - 0.40, sense_columns[-1] + 0.40
    kit.box(top, "Metal2", pad_left, pad_bottom, pad_right, pad_top)
    for centre in sense_columns:
        half = COLUMN_WIDTH / 2
        kit.via_array(top, "Via1", centre - half, pad_bottom, centre + half, pad_top)
        kit.via_array(top, "Via2", centre - half, pad_bottom, centre + half, pad_top)

    # Place RS in the substrate right of the well, its VIN head low
    body = kit.device(layout, "rppd", w=_size(resistor.width_um), l=_size(resistor.length_um), b="0")
    rs_x = well[2] + SUBSTRATE_SPACE + 0.20
    rs_y = ring_bottom + RING_WIDTH + 0.43
    kit.place(top, body, rs_x, rs_y)
    head_left, head_right = rs_x + 0.02, rs_x + resistor.width_um - 0.02
    low_head = (rs_y - 0.43, rs_y - 0.13)
    high_head = (rs_y + resistor.length_um + 0.13, rs_y + resistor.length_um + 0.43)

    # Join the low head to the n+ ring on Metal1
    kit.box(top, "Metal1", ring_right - RING_WIDTH, low_head[0], head_right, low_head[1])

    # Run SN on Metal3 from MS to the high head
    half = SN_STRAP_WIDTH / 2
    strap_x = (head_left + head_right) / 2
    kit.box(top, "Metal3", pad_left, sense_y - half, strap_x + half, sense_y + half)
    kit.box(top, "Metal3", strap_x - half, min(sense_y, high_head[0]) - half,
            strap_x + half, max(sense_y, high_head[1]) + half)
    kit.box(top, "Metal3", head_left, high_head[0], head_right, high_head[1])
    kit.box(top, "Metal2", head_left, high_head[0], head_right, high_head[1])
    kit.via_array(top, "Via1", head_left, high_head[0], head_right, high_head[1])
    kit.via_array(top, "Via2", head_left, high_head[0], head_right, high_head[1])

    # Close the cell with the p+ substrate ring
    extent = top.dbbox()
    margin = SUBSTRATE_SPACE
    guard = (extent.left - margin - RING_WIDTH, extent.bottom - margin - RING_WIDTH,
             extent.right + margin + RING_WIDTH, extent.top + margin + RING_WIDTH)
    kit.tap_ring(top, "p", *guard, RING_WIDTH)

    # Label the ports on their metals
    kit.label(top, "Metal2", "VIN", (vin_bus_left + vin_bus_right) / 2, ring_bottom + 1.0)
    kit.label(top, "Metal2", "VOUT", (vout_bus_left + vout_bus_right) / 2, 1.0)
    kit.label(top, "Metal1", "PG", (pg_left + pg_right) / 2, 1.0)
    kit.label(top, "Metal1", "VSS", guard[0] + RING_WIDTH / 2, (guard[1] + guard[3]) / 2)
    return top
