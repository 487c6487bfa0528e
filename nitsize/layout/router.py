"""Grid router over the lower metals

Connects the nets of a cell on Metal1 to Metal4 over one square grid. Each
grid point on a layer carries either a wire of the layer's minimum width or,
where a via lands, a pad that encloses the via by the endcap rule on every
side. The pitch is that pad plus the widest minimum space of the routed
metals, so shapes on neighbouring points of different nets always keep the
space rule and a routed point only has to be kept from other nets.

Metal1 and Metal3 run vertically and Metal2 and Metal4 horizontally by
preference. A step against a layer's direction and a via each cost more than
a step along it. A search is a Lee/A* maze on the points (x, y, layer) from
the next pin to the nearest point already routed for its net, bounded by a
count of expanded grid points. A via never lands on another via, because
the lone pad between them would fall below the metal's area rule.

Obstacles are shapes on the routed metals and on the vias between them.
Each is kept as boxes, and a grid point or a wire between two points is
closed when its shape comes within the wide-line space of a box. Boxes of
the net that is being routed close a point only when the point's shape
comes near them without joining them, which keeps the space and width rules
inside the net's own metal as well. Mark the pins of every net as obstacles,
with add_obstacles_from_cell or block, before the first net is routed, or a
net may cross a pin that a later net names.

A pin is reached at the grid points whose wire overlaps its metal. A pin
narrower than the gap between two grid lines that lies between them cannot
be reached, and route names it in a RouteError.

A spacing class, set with keep_apart, keeps two sets of nets one free track
apart. A net of one set draws no wire, pad or step whose shape comes within
one pitch plus the metal's space of the other set's metal on the same
layer, its routed shapes and its pins. That leaves at least one free track
between them, where other nets keep the plain space. The net's own pin
points are exempt, since their metal is drawn already. The router knows
a net's pins once the net is routed, or earlier through add_pins. Where the
class leaves no path that exists without it, route raises a RouteError that
names the nets on both sides.

The rule values are those of the kit's rule table, as the kit's KLayout deck
lists them in tech/drc/docs/main_rules.md and extra_rules.md and holds them
in tech/drc/rule_decks/sg13g2_tech_default.json.
"""

import heapq
from dataclasses import dataclass

import klayout.db as db

from nitsize.layout import kit
from nitsize.layout.kit import LayoutError

# Routed metals bottom to top, and the via above each
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3"}

# Rules of the routed metals, in um (names as in the kit's rule table)
WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20}   # M1.a, Mn.a
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21}   # M1.b, Mn.b
WIDE_SPACE = {"Metal1": 0.22, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24}  # M1.e, Mn.e, around obstacles
WIDE_LINE = {"Metal1": 0.30, "Metal2": 0.39, "Metal3": 0.39, "Metal4": 0.39}   # M1.e, Mn.e widths
AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144}     # M1.d, Mn.d in um2

# Rules of the vias, in um
# The metal's enclosure on every side meets the endcap rules V1.c1 to V3.c1
# below and M2.c1 to M4.c1 above, and with them V1.c, Vn.c and Mn.c.
VIA = kit.VIA                    # V1.a, Vn.a
VIA_SPACE = kit.VIA_SPACE        # V1.b, Vn.b
VIA_ARRAY_SPACE = 0.29           # V1.b1, Vn.b1
VIA_IN_METAL = kit.VIA_IN_METAL  # V1.c1, Mn.c1

# Grid derived from the rules
# A pad stays below the wide-line widths, so routed shapes never call for
# the wider space of M1.e or Mn.e among themselves.
PAD = VIA + 2 * VIA_IN_METAL            # 0.29 um
PITCH = PAD + max(SPACE.values())       # 0.50 um
GRID = 0.005                            # manufacturing grid of the kit's offgrid check
assert all(PAD <= WIDE_LINE[name] for name in METALS)

# Search costs a grid step and the default bound
STEP_COST = 1
WRONG_WAY_COST = 3
VIA_COST = 4
MAX_EXPANSIONS = 200_000

# Preferred direction of each metal
HORIZONTAL = {"Metal1": False, "Metal2": True, "Metal3": False, "Metal4": True}

# Planar steps in the order the search tries them
STEPS = ((1, 0), (-1, 0), (0, 1), (0, -1))

# Shapes whose clearance is kept at each grid point of a metal
METAL_KINDS = ("wire", "pad", "east", "north")


class RouteError(LayoutError):
    """A net that the router cannot connect, named with the pin it could not reach.

    apart holds the nets of the spacing class that closed the net's last path.
    """

    def __init__(self, net, pin, reason, apart=()):
        self.net = net
        self.pin = pin
        self.reason = reason
        self.apart = tuple(apart)
        where = f"net {net}" if pin is None else f"net {net}, pin {pin}"
        super().__init__(f"router: {where}: {reason}")


@dataclass(frozen=True)
class Route:
    """What one call of Router.route drew."""

    net: str
    length_um: float
    vias: int
    expanded: int
    shapes: tuple   # (layer, db.Box in database units) in drawing order


def _dbu(value):
    # Convert um to database units of 1 nm
    return kit.um(value)


def _um_box(box):
    # Return a database-unit box as (left, bottom, right, top) in um
    return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


def _corners(box):
    # Return a box's corners as a key
    return box.left, box.bottom, box.right, box.top


def _parse_box(value, what):
    # Read (left, bottom, right, top) in um as a database-unit box
    try:
        left, bottom, right, top = (float(number) for number in value)
    except (TypeError, ValueError):
        raise LayoutError(f"{what} {value!r} is not four numbers (left, bottom, right, top) in um") from None
    if not (left < right and bottom < top):
        raise LayoutError(f"{what} {value!r} is empty or inverted")
    return db.Box(_dbu(left), _dbu(bottom), _dbu(right), _dbu(top))


def _pieces(region):
    # Split merged polygons into boxes, each with its polygon's index
    polygons = list(region.each())
    pieces = []
    for index, polygon in enumerate(polygons):
        if polygon.is_box():
            pieces.append((polygon.bbox(), index, True))
            continue
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            pieces.append((part.bbox(), index, part.is_box()))
    return polygons, pieces


def _joins(shape, piece, width):
    # Tell whether two boxes overlap without leaving a neck narrower than WIDTH
    # Boxes that overlap only at a corner merge into a shape whose waist is
    # the diagonal of their overlap, which fails the width rule when small.
    overlap = shape & piece
    if overlap.empty() or overlap.width() <= 0 or overlap.height() <= 0:
        return False
    across_x = (shape.left <= piece.left and piece.right <= shape.right) or \
        (piece.left <= shape.left and shape.right <= piece.right)
    across_y = (shape.bottom <= piece.bottom and piece.top <= shape.top) or \
        (piece.bottom <= shape.bottom and shape.top <= piece.top)
    return across_x or across_y or overlap.width() ** 2 + overlap.height() ** 2 >= width ** 2


def _direction(here, there):
    # Return the step between two nodes as (dx, dy, layer change)
    return there[0] - here[0], there[1] - here[1], there[2] - here[2]


def _span(low, high, reach, start, end, pitch, limits):
    # Return the grid indices whose shape [x + start, x + end] comes within REACH of [low, high]
    first = (low - reach - end) // pitch + 1
    last = -(-(high + reach - start) // pitch) - 1
    return range(max(first, limits.start), min(last, limits.stop - 1) + 1)


class Router:
    """Grid router over a rectangular area of CELL.

    AREA_UM is (left, bottom, right, top). PITCH_UM defaults to PITCH and
    must not be smaller. LAYERS are consecutive metals of METALS. Routing
    raises RouteError, a LayoutError, when a net cannot be connected.
    """

    def __init__(self, cell, area_um, pitch_um=None, layers=METALS, max_expansions=MAX_EXPANSIONS):
        self.cell = cell
        self.layers = self._check_layers(layers)
        self.cuts = tuple(CUTS[name] for name in self.layers[:-1])
        self.area = _parse_box(area_um, "routing area")
        self.pitch = self._check_pitch(pitch_um)
        self.max_expansions = int(max_expansions)
        if cell.layout().dbu != 0.001:
            raise LayoutError(f"router: layout unit {cell.layout().dbu} um is not the kit's 0.001 um")
        self._grid()
        self._obstacles = {name: db.Region() for name in self.layers + self.cuts}
        self._owner = {}
        self._nets = {}
        self._drawn = set()
        self._dirty = True
        self._apart = {}
        self._pins_of = {}
        self._shapes_of = {}
        self._closed = {}

    # Grid

    @staticmethod
    def _check_layers(layers):
        # Accept consecutive routed metals, bottom first
        layers = tuple(layers)
        unknown = [name for name in layers if name not in METALS]
        if unknown or not layers:
            raise LayoutError(f"router: unknown routing layer {', '.join(map(repr, unknown)) or 'none'}; "
                              f"the router routes on {', '.join(METALS)}")
        first = METALS.index(layers[0])
        if layers != METALS[first:first + len(layers)]:
            raise LayoutError(f"router: layers {', '.join(layers)} are not consecutive metals bottom first")
        return layers

    def _check_pitch(self, pitch_um):
        # Refuse a pitch below a pad plus the space rule, or off the kit's grid
        pitch = _dbu(PITCH if pitch_um is None else pitch_um)
        if pitch < _dbu(PITCH):
            raise LayoutError(f"router: pitch {pitch / 1000:.3f} um is below {PITCH:.3f} um, a via pad "
                              f"(V1.a and V1.c1) plus the metal space (Mn.b)")
        if pitch % _dbu(GRID):
            raise LayoutError(f"router: pitch {pitch / 1000:.3f} um is not a multiple of the {GRID} um grid")
        return pitch

    def _grid(self):
        # Place points on multiples of the pitch, each pad inside the area
        half = _dbu(PAD) // 2
        area, pitch = self.area, self.pitch
        self._columns = range(-(-(area.left + half) // pitch), (area.right - half) // pitch + 1)
        self._rows = range(-(-(area.bottom + half) // pitch), (area.top - half) // pitch + 1)
        if not self._columns or not self._rows:
            raise LayoutError(f"router: routing area {_um_box(area)} um holds no grid point")
        self._wire_half = {name: _dbu(WIDTH[name]) // 2 for name in self.layers}
        self._stack = [PAD * PAD >= AREA[name] for name in self.layers]

    def _footprint(self, kind, name):
        # Return the corners of a point's shape as offsets (left, bottom, right, top)
        # A wire to the next point east or north runs from this point's square
        # to that point's square.
        half, pad, via = self._wire_half.get(name, 0), _dbu(PAD) // 2, _dbu(VIA) // 2
        return {
            "wire": (-half, -half, half, half),
            "pad": (-pad, -pad, pad, pad),
            "east": (-half, -half, self.pitch + half, half),
            "north": (-half, -half, half, self.pitch + half),
            "via": (-via, -via, via, via),
        }[kind]

    def _inside(self, ix, iy):
        # Tell whether a grid index lies in the area
        return ix in self._columns and iy in self._rows

    # Obstacles

    def _layer_name(self, name, what):
        # Accept a routed metal or a via between two of them
        if name not in self._obstacles:
            raise LayoutError(f"router: {what} names unknown layer {name!r}; the router takes "
                              f"{', '.join(self.layers + self.cuts)}")
        return name

    def block(self, layer, box_um):
        """Mark a box in um on a routed metal or via as an obstacle."""
        name = self._layer_name(layer, "block")
        self._obstacles[name].insert(_parse_box(box_um, f"block on {name}"))
        self._dirty = True

    def add_obstacles_from_cell(self):
        """Mark every shape of the cell and its children on the router's layers near the area."""
        layout, count = self.cell.layout(), 0
        reach = _dbu(max(WIDE_SPACE.values()) + VIA_ARRAY_SPACE) + self.pitch
        search = self.area.enlarged(reach, reach)
        for name in self.layers + self.cuts:
            shapes = self.cell.begin_shapes_rec_touching(kit.layer(layout, name), search)
            while not shapes.at_end():
                shape = shapes.shape()
                own = shapes.cell_index() == self.cell.cell_index() and shape.is_box() and \
                    (name, _corners(shape.box)) in self._drawn
                if not own and (shape.is_box() or shape.is_polygon() or shape.is_path()):
                    self._obstacles[name].insert(shape.polygon.transformed(shapes.trans()))
                    count += 1
                shapes.next()
        self._dirty = True
        return count

    def _rasterise(self):
        # Mark the points that each obstacle box keeps its distance from
        self._polygons, self._pieces, self._hits, self._touched, self._cut_hits = [], [], [], [], []
        for name in self.layers:
            polygons, pieces = _pieces(self._obstacles[name].merged())
            hits = {kind: {} for kind in METAL_KINDS}
            touched = [[] for _ in pieces]
            space, width = _dbu(WIDE_SPACE[name]), _dbu(WIDTH[name])
            for number, (box, _, exact) in enumerate(pieces):
                for kind in METAL_KINDS:
                    self._mark(hits[kind], box, space, self._footprint(kind, name), number,
                               width if exact else None, touched[number] if kind == "wire" else None)
            self._polygons.append(polygons)
            self._pieces.append(pieces)
            self._hits.append(hits)
            self._touched.append(touched)
        for name in self.cuts:
            _, pieces = _pieces(self._obstacles[name].merged())
            hits = {}
            for number, (box, _, _) in enumerate(pieces):
                self._mark(hits, box, _dbu(VIA_ARRAY_SPACE), self._footprint("via", name), number, None, None)
            self._cut_hits.append(hits)
        self._dirty = False

    def _mark(self, table, box, reach, footprint, piece, joins, touched):
        # Record the points whose shape comes within REACH of BOX, and whether it joins BOX
        left, bottom, right, top = footprint
        columns = _span(box.left, box.right, reach, left, right, self.pitch, self._columns)
        rows = _span(box.bottom, box.top, reach, bottom, top, self.pitch, self._rows)
        for ix in columns:
            x = ix * self.pitch
            for iy in rows:
                y = iy * self.pitch
                shape = db.Box(x + left, y + bottom, x + right, y + top)
                dx = max(0, box.left - shape.right, shape.left - box.right)
                dy = max(0, box.bottom - shape.top, shape.bottom - box.top)
                if dx * dx + dy * dy >= reach * reach:
                    continue
                joined = joins is not None and _joins(shape, box, joins)
                table.setdefault((ix, iy), []).append((piece, joined))
                if joined and touched is not None:
                    touched.append((ix, iy))

    # Search

    def _clear(self, kind, layer, ix, iy):
        # Tell whether a shape at a point keeps its distance from the obstacles
        key = (kind, layer, ix, iy)
        if key not in self._memo:
            clear = True
            if kind == "via":
                clear = (ix, iy) not in self._cut_hits[layer]
            else:
                for piece, joined in self._hits[layer][kind].get((ix, iy), ()):
                    if not (joined and (layer, self._pieces[layer][piece][1]) in self._own):
                        clear = False
                        break
            self._memo[key] = clear
        return self._memo[key]

    def _open(self, kind, layer, ix, iy):
        # Tell whether a shape at a point keeps its distance from the obstacles and the nets kept apart
        return (ix, iy, layer) not in self._closed.get(kind, ()) and self._clear(kind, layer, ix, iy)

    def _free(self, net, kind, layer, ix, iy):
        # Tell whether a point is neither another net's nor too near an obstacle or a net kept apart
        owner = self._owner.get((ix, iy, layer))
        return (owner is None or owner == net) and self._open(kind, layer, ix, iy)

    def _moves(self, net, state):
        # Yield the states one step or one via away, with their costs
        ix, iy, layer, by_via = state
        horizontal = HORIZONTAL[self.layers[layer]]
        for dx, dy in STEPS:
            jx, jy = ix + dx, iy + dy
            if not self._inside(jx, jy):
                continue
            bar = "east" if dx else "north"
            if self._free(net, "wire", layer, jx, jy) and self._open(bar, layer, min(ix, jx), min(iy, jy)):
                yield (jx, jy, layer, False), STEP_COST if (dx != 0) == horizontal else WRONG_WAY_COST

        # Refuse a second via in a row, which would leave a pad below the area rule
        if (by_via and not self._stack[layer]) or not self._free(net, "pad", layer, ix, iy):
            return
        for other in (layer - 1, layer + 1):
            if 0 <= other < len(self.layers) and self._free(net, "pad", other, ix, iy) \
                    and self._clear("via", min(layer, other), ix, iy):
                yield (ix, iy, other, True), VIA_COST

    def _search(self, net, pin, sources, targets, reached):
        # Find the cheapest path from the sources to any target, A* on the grid
        columns = [node[0] for node in targets]
        rows = [node[1] for node in targets]
        low_x, high_x, low_y, high_y = min(columns), max(columns), min(rows), max(rows)

        # Estimate the cost left, adding the least a turn to the other direction costs
        # Crossing against a layer's direction takes wrong-way steps or a via.
        def estimate(ix, iy, layer):
            dx, dy = max(0, low_x - ix, ix - high_x), max(0, low_y - iy, iy - high_y)
            against = dy if HORIZONTAL[self.layers[layer]] else dx
            turn = min((WRONG_WAY_COST - STEP_COST) * against, VIA_COST)
            return STEP_COST * (dx + dy) + turn

        heap, cost, parent, closed = [], {}, {}, set()
        for node in sorted(sources):
            state = node + (False,)
            cost[state], parent[state] = 0, None
            heapq.heappush(heap, (estimate(*node), estimate(*node), state))
        while heap:
            _, _, state = heapq.heappop(heap)
            if state in closed:
                continue
            if state[:3] in targets:
                return self._path(parent, state), len(closed)
            closed.add(state)
            if len(closed) > self.max_expansions:
                raise RouteError(net, pin, f"search gave up after {self.max_expansions} expanded grid points")
            for following, step in self._moves(net, state):
                total = cost[state] + step
                if total < cost.get(following, total + 1):
                    cost[following], parent[following] = total, state
                    guess = estimate(*following[:3])
                    heapq.heappush(heap, (total + guess, guess, following))
        raise RouteError(net, pin, f"no free path to the routed part of the net, pin {reached} "
                         f"({len(closed)} grid points expanded)")

    @staticmethod
    def _path(parent, state):
        # Return the nodes from a source to STATE
        nodes = []
        while state is not None:
            nodes.append(state[:3])
            state = parent[state]
        return nodes[::-1]

    # Spacing class

    def keep_apart(self, first, second):
        """Keep every net of FIRST one free track from every net of SECOND.

        FIRST and SECOND are names or sequences of names. A name that no
        route or add_pins ever gives constrains nothing. Calls add up.
        """
        sets = []
        for nets in (first, second):
            nets = (nets,) if isinstance(nets, str) else tuple(nets)
            if not nets or not all(isinstance(net, str) and net for net in nets):
                raise LayoutError(f"router: keep_apart takes two sets of net names, not {nets!r}")
            sets.append(set(nets))
        both = sorted(sets[0] & sets[1])
        if both:
            raise LayoutError(f"router: keep_apart names {', '.join(both)} in both sets")
        for one, other in (sets, sets[::-1]):
            for net in one:
                self._apart.setdefault(net, set()).update(other)

    def add_pins(self, net, pins):
        """Record the pins of NET before it is routed, so that nets kept apart from it keep off them."""
        checked = self._check_pins(net, pins)
        self._remember_pins(net, checked)
        self._add_pins(checked)

    def _remember_pins(self, net, pins):
        # Keep a net's pin boxes by layer for the spacing class
        known = self._pins_of.setdefault(net, [])
        for layer, box, _ in pins:
            if (layer, box) not in known:
                known.append((layer, box))

    def _kept_apart(self, net, access):
        # Return {shape kind: points} closed to NET by the metal of the nets kept apart from it
        # A shape is closed where it would come nearer than one pitch plus the
        # space to that metal, which keeps a free track between the two.
        closed = {kind: set() for kind in METAL_KINDS}
        for other in sorted(self._apart.get(net, ())):
            metal = list(self._pins_of.get(other, ()))
            metal += [(self.layers.index(name), box) for name, box in self._shapes_of.get(other, ())
                      if name in self.layers]
            for layer, box in metal:
                name = self.layers[layer]
                reach = self.pitch + _dbu(SPACE[name])
                for kind in METAL_KINDS:
                    points = {}
                    self._mark(points, box, reach, self._footprint(kind, name), 0, None, None)
                    closed[kind].update((ix, iy, layer) for ix, iy in points)

        # Exempt the own pin points, and a step only where both its ends are such points
        ends = {"east": (1, 0), "north": (0, 1)}
        for kind, points in closed.items():
            dx, dy = ends.get(kind, (0, 0))
            closed[kind] = {(ix, iy, layer) for ix, iy, layer in points
                            if not ((ix, iy, layer) in access and (ix + dx, iy + dy, layer) in access)}
        return closed

    def _known_apart(self, net):
        # Return the nets kept apart from NET whose metal the router knows
        return tuple(sorted(other for other in self._apart.get(net, ())
                            if other in self._pins_of or other in self._shapes_of))

    # Pins

    def _check_pins(self, net, pins):
        # Read the pins as (layer index, box, name) and refuse those off the area
        if not isinstance(net, str) or not net:
            raise LayoutError(f"router: net name {net!r} is not a name")
        if not pins:
            raise RouteError(net, None, "no pins given")
        checked = []
        for number, pin in enumerate(pins, 1):
            try:
                name, box_um = pin
            except (TypeError, ValueError):
                raise RouteError(net, number, f"{pin!r} is not (layer, box)") from None
            if name not in self.layers:
                raise RouteError(net, number, f"unknown layer {name!r}; pins lie on {', '.join(self.layers)}")
            box = _parse_box(box_um, f"net {net}, pin {number} box")
            label = f"{number} ({name} {_um_box(box)})"
            if not box.overlaps(self.area):
                raise RouteError(net, label, f"lies outside the routing area {_um_box(self.area)}")
            checked.append((self.layers.index(name), box, label))
        return checked

    def _add_pins(self, pins):
        # Take each pin's box as metal of the cell unless it is already covered
        for layer, box, _ in pins:
            name = self.layers[layer]
            if not (db.Region(box) - self._obstacles[name]).is_empty():
                self._obstacles[name].insert(box)
                self._dirty = True
        if self._dirty:
            self._rasterise()

    def _own_polygons(self, pins):
        # Return (layer, polygon) of the obstacles that touch the net's pins
        own = set()
        for layer, box, _ in pins:
            for index, polygon in enumerate(self._polygons[layer]):
                if polygon.touches(box):
                    own.add((layer, index))
        return own

    def _access(self, net, pin):
        # Return the free points whose wire overlaps the pin's metal
        layer, box, label = pin
        nodes = set()
        for number, (_, polygon, _) in enumerate(self._pieces[layer]):
            if (layer, polygon) in self._own and self._polygons[layer][polygon].touches(box):
                nodes.update((ix, iy, layer) for ix, iy in self._touched[layer][number]
                             if self._free(net, "wire", layer, ix, iy))
        if not nodes:
            raise RouteError(net, label, "no free grid point overlaps the pin's metal")
        return nodes

    # Drawing

    def _draw(self, path):
        # Draw straight runs as wires and each layer change as a via with pads
        shapes, start = [], 0
        for index in range(1, len(path)):
            here, there = path[index - 1], path[index]
            if here[2] != there[2]:
                shapes += self._draw_run(path[start:index])
                shapes += self._draw_via(here, there)
                start = index
                continue
            following = path[index + 1] if index + 1 < len(path) else None
            if following is None or _direction(there, following) != _direction(here, there):
                shapes += self._draw_run(path[start:index + 1])
                start = index
        return shapes

    def _draw_run(self, nodes):
        # Draw a straight wire over NODES, square ends half a width beyond them
        if len(nodes) < 2:
            return []
        name = self.layers[nodes[0][2]]
        half = self._wire_half[name]
        xs = [node[0] * self.pitch for node in nodes]
        ys = [node[1] * self.pitch for node in nodes]
        box = db.Box(min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half)
        return [self._box(name, box)]

    def _draw_via(self, here, there):
        # Draw a via between two layers at one point, with a pad on each
        x, y = here[0] * self.pitch, here[1] * self.pitch
        pad, via = _dbu(PAD) // 2, _dbu(VIA) // 2
        shapes = [self._box(self.layers[node[2]], db.Box(x - pad, y - pad, x + pad, y + pad))
                  for node in (here, there)]
        cut = CUTS[self.layers[min(here[2], there[2])]]
        shapes.append(self._box(cut, db.Box(x - via, y - via, x + via, y + via)))
        return shapes

    def _box(self, name, box):
        # Draw one box with the kit's helper and remember it as the router's
        drawn = kit.box(self.cell, name, *_um_box(box))
        self._drawn.add((name, _corners(drawn)))
        return name, drawn

    # Routing

    def _next_pin(self, pins, done):
        # Pick the pin nearest to the connected ones, the first listed on a tie
        def gap(first, second):
            return max(0, first.left - second.right, second.left - first.right) + \
                max(0, first.bottom - second.top, second.bottom - first.top)

        def distance(index):
            return min(gap(pins[index][1], pins[other][1]) for other in done), index
        return min((index for index in range(len(pins)) if index not in done), key=distance)

    def _connect(self, net, pins, access):
        # Grow a tree from the first pin and the net's earlier routes
        tree = set(access[0]) | self._nets.get(net, set())
        done, paths, expanded = {0}, [], 0
        while len(done) < len(pins):
            index = self._next_pin(pins, done)
            reached = ", ".join(pins[other][2] for other in sorted(done))
            path, count = self._search(net, pins[index][2], access[index], tree, reached)
            expanded += count
            paths.append(path)
            tree |= set(path) | access[index]
            done.add(index)
        return paths, expanded

    def route(self, net, pins):
        """Connect the pins of NET, each (layer, (left, bottom, right, top) um), and return a Route."""
        pins = self._check_pins(net, pins)
        self._remember_pins(net, pins)
        self._add_pins(pins)
        self._own, self._memo, self._closed = self._own_polygons(pins), {}, {}
        access = [self._access(net, pin) for pin in pins]

        # Close the points near the nets kept apart, the net's own pin points aside
        self._closed = self._kept_apart(net, set().union(*access))
        try:
            paths, expanded = self._connect(net, pins, access)
        except RouteError as failure:
            if not any(self._closed.values()):
                raise

            # Search again without the class, to tell whether it closed the only path
            self._closed = {}
            try:
                self._connect(net, pins, access)
            except RouteError:
                raise failure from None
            apart = self._known_apart(net)
            raise RouteError(net, failure.pin, f"{failure.reason}; a path exists, but none keeps a free "
                             f"track from {', '.join(apart)}, which the spacing class keeps apart from "
                             f"{net}", apart) from None
        finally:
            self._closed = {}

        # Draw the paths and keep their points from later nets
        shapes, length, vias = [], 0, 0
        for path in paths:
            shapes += self._draw(path)
            for here, there in zip(path, path[1:]):
                length += here[2] == there[2]
                vias += here[2] != there[2]
            for node in path:
                self._owner[node] = net
        self._nets[net] = self._nets.get(net, set()) | {node for path in paths for node in path}
        self._shapes_of.setdefault(net, []).extend(shapes)
        return Route(net, round(length * self.pitch / 1000, 3), vias, expanded, tuple(shapes))
