"""Layout of the feedback divider

R1 is one unit of series rhigh strips and R2 two more units of the same size,
A from VFB and C on to VSS, with R1 as unit B. The strips of the three units
stand in one row in the order A B C C B A, repeated, so that their centroids
coincide, with one dummy strip at each end. Each unit's strips are chained in
position order by links that alternate between the top and the bottom heads.

Every net on a side gets a Metal2 track, stacked away from the heads where
spans overlap, reached from the heads by Metal1 stubs and Via1. VSS pins run
on Metal1 straight into the p+ guard ring, which is also the rhigh bulk. The
port tracks of VSENSE and VFB run out to the ring's left edge.
"""

import klayout.db as db

from nitsize.layout import kit
from nitsize.layout.kit import LayoutError

# Spacing between the strips' poly, in um
# Below 0.36 um the strips' implants and blocks merge; wider gaps up to about
# 0.82 um would leave pSD, nSD, EXTBlock or SalBlock slots under their spacing rules.
STRIP_GAP = 0.3

# Metal2 tracks, in um
TRACK_WIDTH = 0.3
TRACK_SPACE = 0.3
TRACK_OFFSET = 0.2  # first track from the heads' Metal1

# Guard ring clearances, in um
RING_TO_DEVICE = 1.0  # from the strips' implants and blocks
RING_TO_TRACK = 0.5   # from the outermost track

PORTS = ("VSENSE", "VFB", "VSS")



def unit_order(segments):
    """Return the unit of each row position, A B C C B A repeated."""
    order = []
    for index in range(segments):
        order.extend("ABC" if index % 2 == 0 else "CBA")
    return order


def chain(positions, first, last, prefix):
    """Return {(position, side): net} for one unit chained in position order.

    The first strip enters at the bottom; links then alternate between the
    top and the bottom heads, so an even count also leaves at the bottom.
    """
    pins = {(positions[0], "bottom"): first}
    for index in range(len(positions) - 1):
        side = "top" if index % 2 == 0 else "bottom"
        net = f"{prefix}_{index + 1}"
        pins[(positions[index], side)] = net
        pins[(positions[index + 1], side)] = net
    pins[(positions[-1], "bottom")] = last
    return pins


def heads(strip):
    """Return the bottom and top Metal1 heads of a strip cell in um."""
    layout = strip.layout()
    boxes = sorted((shape.bbox() for shape in strip.each_shape(kit.layer(layout, "Metal1"))),
                   key=lambda item: item.bottom)
    if len(boxes) != 2:
        raise LayoutError(f"rhigh strip has {len(boxes)} Metal1 heads, not two")
    return [box.to_dtype(layout.dbu) for box in boxes]


def assign_levels(spans):
    """Give each (left, right, net) span the first level free of overlap."""
    ends = []
    levels = {}
    for left, right, net in sorted(spans):
        for level, end in enumerate(ends):
            if left >= end + TRACK_SPACE - 1e-9:
                ends[level] = right
                levels[net] = level
                break
        else:
            levels[net] = len(ends)
            ends.append(right)
    return levels, len(ends)


def draw(design):
    resistor = design["R1"]
    segments = resistor.segments
    if segments % 2:
        raise LayoutError(f"divider: R1 has {segments} segments; the chains need an even count "
                          f"to leave every port at the bottom")

    # Draw one strip
    layout = kit.new_layout()
    top = layout.create_cell("ldo_divider")
    strip = kit.device(layout, "rhigh", w=f"{resistor.width_um:g}u", l=f"{resistor.length_um:g}u", b="0")
    bottom_head, top_head = heads(strip)
    extent = strip.dbbox()

    # Order the row, dummies at both ends
    order = ["D"] + unit_order(segments) + ["D"]
    pitch = resistor.width_um + STRIP_GAP
    for position in range(len(order)):
        kit.place(top, strip, position * pitch, 0)

    # Chain the units into nets
    positions = {unit: [index for index, name in enumerate(order) if name == unit] for unit in "ABC"}
    pins = {}
    pins.update(chain(positions["B"], "VSENSE", "VFB", "R1"))
    pins.update(chain(positions["A"], "VFB", "R2_MID", "R2A"))
    pins.update(chain(positions["C"], "R2_MID", "VSS", "R2C"))
    for position in (0, len(order) - 1):
        pins[(position, "bottom")] = "VSS"
        pins[(position, "top")] = "VSS"

    # Place the guard ring around strips and tracks
    width = kit.TAP_WIDTH
    ring_left = extent.left - RING_TO_DEVICE - width
    ring_right = (len(order) - 1) * pitch + extent.right + RING_TO_DEVICE + width
    sides = {}
    for side, head in (("bottom", bottom_head), ("top", top_head)):
        spans = {}
        for (position, pin_side), net in pins.items():
            if pin_side != side or net == "VSS":
                continue
            left = position * pitch + head.left
            right = position * pitch + head.right
            if net in PORTS:
                left = ring_left
            old = spans.get(net, (left, right))
            spans[net] = (min(old[0], left), max(old[1], right))
        levels, count = assign_levels([(left, right, net) for net, (left, right) in spans.items()])
        sides[side] = (spans, levels, count)

    # Stack the tracks outward from the heads
    def track(side, level):
        if side == "bottom":
            upper = bottom_head.bottom - TRACK_OFFSET - level * (TRACK_WIDTH + TRACK_SPACE)
            return upper - TRACK_WIDTH, upper
        lower = top_head.top + TRACK_OFFSET + level * (TRACK_WIDTH + TRACK_SPACE)
        return lower, lower + TRACK_WIDTH

    bottom_count = sides["bottom"][2]
    top_count = sides["top"][2]
    ring_bottom = min(track("bottom", bottom_count - 1)[0] - RING_TO_TRACK if bottom_count else extent.bottom,
                      extent.bottom - RING_TO_DEVICE) - width
    ring_top = max(track("top", top_count - 1)[1] + RING_TO_TRACK if top_count else extent.top,
                   extent.top + RING_TO_DEVICE) + width
    kit.tap_ring(top, "p", ring_left, ring_bottom, ring_right, ring_top)

    # Draw the Metal2 tracks
    rows = {}
    for side, (spans, levels, count) in sides.items():
        for net, (left, right) in spans.items():
            lower, upper = track(side, levels[net])
            kit.box(top, "Metal2", left, lower, right, upper)
            rows[(side, net)] = (lower, upper)

    # Drop Metal1 stubs from the heads
    for (position, side), net in sorted(pins.items()):
        head = bottom_head if side == "bottom" else top_head
        left = position * pitch + head.left
        right = position * pitch + head.right
        if net == "VSS":
            if side == "bottom":
                kit.box(top, "Metal1", left, ring_bottom, right, head.top)
            else:
                kit.box(top, "Metal1", left, head.bottom, right, ring_top)
            continue
        lower, upper = rows[(side, net)]
        if side == "bottom":
            kit.box(top, "Metal1", left, lower, right, head.top)
        else:
            kit.box(top, "Metal1", left, head.bottom, right, upper)
        kit.via_array(top, "Via1", left, lower, right, upper)

    # Label the ports
    for net in ("VSENSE", "VFB"):
        lower, upper = rows[("bottom", net)]
        kit.label(top, "Metal2", net, ring_left + TRACK_WIDTH / 2, (lower + upper) / 2)
    kit.label(top, "Metal1", "VSS", (ring_left + ring_right) / 2, ring_bottom + width / 2)

    return top
