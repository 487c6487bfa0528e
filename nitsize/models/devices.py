"""Device operating points from the gm/ID tables

Evaluates a table at single bias points fast enough for the optimiser,
solves a device's gate-source voltage for a wanted current, and stamps a
device's small-signal model into a network. Voltages and currents are
magnitudes, as in the tables, so an nMOS and a pMOS stamp alike.
"""

import bisect
import math
from dataclasses import dataclass

import numpy as np

from nitsize import lookup
from nitsize.tables import TableError

# Quantities that a point holds, in the tables' order
QUANTITIES = ("id_w", "gm_w", "gds_w", "gmb_w", "cgg_w", "cgs_w", "cgd_w", "vth", "vdsat")

# Newton search for a gate-source voltage
VGS_TOLERANCE = 1e-7
VGS_STEP_LIMIT = 0.15
VGS_ITERATIONS = 60


# Tables kept in memory at once, both devices at the five corners, and the
# slices at VSB = 0 kept a table, one a length
LOADED_TABLES = 10
SLICES = 64
_LOADED = {}


class ModelError(Exception):
    """A bias that the tables cannot give, or a model that cannot be built."""


@dataclass
class Point:
    """Operating point of one device, magnitudes, scaled to its width."""

    name: str
    kind: str
    width_um: float
    length_um: float
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgs: float
    cgd: float
    vth: float
    vdsat: float


class FastTable:
    """A lookup.Table evaluated at single points by local cubics on every axis.

    Along VGS it uses the same four-node cubic as along the other axes, where
    the lookup uses a spline through the whole curve; the two agree to well
    within the tables' own 2 % between nodes. The weights are worked out in
    plain floats from denominators kept for every group of four nodes, which
    is several times faster than numpy for four nodes. The block is taken to
    double precision before it is contracted, because the Newton searches of
    the DC solve stall on single-precision noise.
    """

    def __init__(self, table):
        self.table = table
        self.name = table.device.name
        self.width_um = table.header["width_um"]
        self._stack = np.ascontiguousarray(np.stack([table._knots[name] for name in QUANTITIES]))
        grid = table.grid
        self._axes = [Axis(np.log(grid["length_um"])), Axis(grid["vsb_v"]), Axis(grid["vds_v"]),
                      Axis(grid["vgs_v"])]
        self._limits = [(float(grid[axis][0]) - lookup.EDGE, float(grid[axis][-1]) + lookup.EDGE)
                        for axis in lookup.AXES]
        self._signed = [index for index, name in enumerate(QUANTITIES) if lookup.SCALES[name] == "signed log"]
        self._logarithmic = [index for index, name in enumerate(QUANTITIES) if lookup.SCALES[name] == "log"]
        self._grounded = float(grid["vsb_v"][0]) == 0.0
        self._slices = {}
        self.last_vgs = {}

    # Interpolate every quantity at one bias
    def at(self, length_um, vgs, vds, vsb):
        """Return the per-width quantities at a bias as an array in QUANTITIES' order."""
        coordinates = (length_um, vsb, vds, vgs)
        for (low, high), value, axis in zip(self._limits, coordinates, lookup.AXES):
            if not low <= value <= high:
                self.table._within(axis, axis, value, "")
        if vsb == 0.0 and self._grounded:
            return self._at_grounded(length_um, vgs, vds)
        a, length_weights = self._axes[0].weights(math.log(length_um))
        b, source_weights = self._axes[1].weights(vsb)
        c, drain_weights = self._axes[2].weights(vds)
        d, gate_weights = self._axes[3].weights(vgs)
        block = self._stack[:, a:a + len(length_weights), b:b + len(source_weights), c:c + len(drain_weights),
                            d:d + len(gate_weights)]
        values = block.astype(float) @ gate_weights @ drain_weights @ source_weights @ length_weights
        values[self._signed] = np.sinh(values[self._signed]) * lookup.SIGNED_LOG_SCALE
        values[self._logarithmic] = np.exp(values[self._logarithmic])
        return values

    # Interpolate at VSB = 0 from a slice kept for the length
    def _at_grounded(self, length_um, vgs, vds):
        """Return the quantities at VSB = 0, the grid's first VSB node, as at() does.

        Most devices of the error amplifier sit at VSB = 0, where the cubic
        along VSB weighs its first node alone. The slice at that node,
        already weighed along the length, is kept for each length, which
        leaves two axes to weigh at each point.
        """
        plane = self._slices.get(length_um)
        if plane is None:
            a, length_weights = self._axes[0].weights(math.log(length_um))
            block = self._stack[:, a:a + len(length_weights), 0].astype(float)
            plane = np.tensordot(block, length_weights, axes=([1], [0]))
            if len(self._slices) >= SLICES:
                self._slices.pop(next(iter(self._slices)))
            self._slices[length_um] = plane
        c, drain_weights = self._axes[2].weights(vds)
        d, gate_weights = self._axes[3].weights(vgs)
        values = plane[:, c:c + len(drain_weights), d:d + len(gate_weights)] @ gate_weights @ drain_weights
        values[self._signed] = np.sinh(values[self._signed]) * lookup.SIGNED_LOG_SCALE
        values[self._logarithmic] = np.exp(values[self._logarithmic])
        return values


class Axis:
    """One axis of a table, with the Lagrange denominators of every group of four nodes."""

    def __init__(self, nodes):
        self.nodes = [float(node) for node in nodes]
        self.count = min(4, len(self.nodes))
        self.inverse = []
        for start in range(len(self.nodes) - self.count + 1):
            points = self.nodes[start:start + self.count]
            self.inverse.append([1.0 / math.prod(points[j] - points[m] for m in range(self.count) if m != j)
                                 for j in range(self.count)])

    # Weigh the nodes nearest a value
    def weights(self, value):
        """Return (first index, weights) of the Lagrange cubic through the four nodes around value.

        An axis of fewer than four nodes gives a polynomial through all of
        them, as lookup.weights does.
        """
        count = self.count
        start = bisect.bisect_left(self.nodes, value) - count // 2
        start = min(max(start, 0), len(self.nodes) - count)
        offsets = [value - node for node in self.nodes[start:start + count]]
        inverse = self.inverse[start]
        if count == 4:
            first, second, third, fourth = offsets
            products = (second * third * fourth, first * third * fourth, first * second * fourth,
                        first * second * third)
        else:
            products = [math.prod(offsets[m] for m in range(count) if m != j) for j in range(count)]
        return start, np.array([product * factor for product, factor in zip(products, inverse)])


# Evaluate one device
def point(table, name, kind, width_um, length_um, vgs, vds, vsb):
    """Return the Point of a device of a total width at a bias."""
    values = table.at(length_um, vgs, vds, vsb)
    quantities = dict(zip(QUANTITIES, values))
    scale = width_um
    return Point(name, kind, width_um, length_um, vgs, vds, vsb,
                 quantities["id_w"] * scale, quantities["gm_w"] * scale, quantities["gds_w"] * scale,
                 quantities["gmb_w"] * scale, quantities["cgg_w"] * scale, quantities["cgs_w"] * scale,
                 quantities["cgd_w"] * scale, quantities["vth"], quantities["vdsat"])


# Solve the gate-source voltage of a current
def solve_vgs(table, width_um, length_um, current, vds=None, vsb=0.0, diode=False, start=0.8):
    """Return the VGS at which a device carries a current, with VDS = VGS for a diode.

    Newton steps on the logarithm of the current, whose slope is gm/ID (plus
    gds/ID for a diode), limited in size and kept inside a bracket.
    """
    if not current > 0:
        raise ModelError(f"a current of {current} A cannot be solved for")
    if not diode and vds is None:
        raise ModelError("give VDS or diode=True")
    low, high = (float(value) for value in table.table.grid["vgs_v"][[0, -1]])
    low = max(low, 0.05) if diode else low
    target = math.log(current / width_um)

    # Start from the last answer of the same device, usually a few mV away
    key = (width_um, length_um, diode)
    vgs = table.last_vgs.get(key, start)
    for _ in range(VGS_ITERATIONS):
        values = table.at(length_um, vgs, vgs if diode else vds, vsb)
        drain, slope = values[0], values[1] + (values[2] if diode else 0.0)
        if not drain > 0:
            raise ModelError(f"{table.name}: no drain current at VGS = {vgs:.4f} V")
        error = math.log(drain) - target
        if error < 0:
            low = max(low, vgs)
        else:
            high = min(high, vgs)
        step = -error / (slope / drain) if slope > 0 else -math.copysign(VGS_STEP_LIMIT, error)
        step = max(-VGS_STEP_LIMIT, min(VGS_STEP_LIMIT, step))
        following = vgs + step
        if not low < following < high:
            following = 0.5 * (low + high)
        if abs(following - vgs) < VGS_TOLERANCE:
            table.last_vgs[key] = following
            return following
        vgs = following
    raise ModelError(f"{table.name}: no VGS carries {current:.4g} A at L = {length_um:g} um, "
                     f"W = {width_um:g} um within {VGS_ITERATIONS} steps")


# Find one drain current
def current(table, width_um, length_um, vgs, vds, vsb=0.0):
    """Return the drain current of a device at a bias."""
    return table.at(length_um, vgs, vds, vsb)[0] * width_um


# Stamp one device
def stamp(network, point, drain, gate, source, bulk):
    """Stamp gm, gds, gmb and the gate capacitances of a Point between its nodes."""
    network.transconductance(drain, source, gate, source, point.gm)
    network.conductance(drain, source, max(point.gds, 0.0))
    network.transconductance(drain, source, bulk, source, point.gmb)
    network.capacitance(gate, source, max(point.cgs, 0.0))
    network.capacitance(gate, drain, max(point.cgd, 0.0))
    network.capacitance(gate, bulk, max(point.cgg - point.cgs - point.cgd, 0.0))


# Load the tables of a corner, each file once a process
def load_tables(corner, folder=lookup.DEFAULT_FOLDER):
    """Return {device kind: FastTable} of both 3.3 V devices at a corner."""
    loaded = {}
    for kind in ("sg13_hv_nmos", "sg13_hv_pmos"):
        path = lookup.table_path(kind, corner, folder).absolute()
        try:
            key = (str(path), path.stat().st_mtime_ns)
        except OSError:
            key = (str(path), None)
        if key not in _LOADED:
            try:
                table = FastTable(lookup.load(kind, corner, folder))
            except TableError as error:
                raise ModelError(str(error)) from None
            if len(_LOADED) >= LOADED_TABLES:
                _LOADED.pop(next(iter(_LOADED)))
            _LOADED[key] = table
        loaded[kind] = _LOADED[key]
    return loaded


# Find a channel conductance at zero drain voltage
def channel_conductance(table, fingers, finger_width_um, length_um, vgs, vsb=0.0):
    """Return the conductance of a device's channel at VDS = 0, from the tables' zero-VDS sweep.

    The sweep holds it per finger width, since a narrow finger conducts
    more per micrometre than the main table's wide one.
    """
    try:
        return table.table.channel_conductance(length_um, vsb, vgs, finger_width_um) * finger_width_um * fingers
    except TableError as error:
        raise ModelError(str(error)) from None
