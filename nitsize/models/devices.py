"""Device operating points from the gm/ID tables"""

import bisect
import math
from dataclasses import dataclass

import numpy as np

from nitsize import lookup
from nitsize.tables import TableError

# Quantities that a point holds, in the tables' order
QUANTITIES = ("id_w", "gm_w", "gds_w", "gmb_w", "cgg_w", "cgs_w", "cgd_w", "vth", "vdsat")

# Quantities on the signed-log scale, then on the log scale, in QUANTITIES' order
SIGNED_COUNT = 4
LOG_COUNT = 3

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
    """A lookup.Table evaluated at many biases at once by local cubics on every axis."""

    def __init__(self, table):
        self.table = table
        self.name = table.device.name
        self.width_um = table.header["width_um"]
        self._stack = np.ascontiguousarray(np.stack([table._knots[name] for name in QUANTITIES]))
        self._zero_vds = table._zero_vds_knots["gds0_w"]
        grid = table.grid
        self._axes = [Axis(np.log(grid["length_um"])), Axis(grid["vsb_v"]), Axis(grid["vds_v"]),
                      Axis(grid["vgs_v"])]
        self._width_axis = Axis(np.log(grid["width_um"]))
        self._limits = [(float(grid[axis][0]) - lookup.EDGE, float(grid[axis][-1]) + lookup.EDGE)
                        for axis in lookup.AXES]
        self._grounded = float(grid["vsb_v"][0]) == 0.0
        self._slices = {}
        self.last_vgs = {}

    # Check coordinates against the grid
    def _check(self, axis, values):
        low, high = self._limits[lookup.AXES.index(axis)]
        if values.min() < low or values.max() > high:
            outside = values[(values < low) | (values > high)][0]
            self.table._within(axis, axis, float(outside), "")

    # Interpolate the first quantities at many biases of one length
    def many(self, length_um, vgs, vds, vsb, count=len(QUANTITIES)):
        """Return the per-width quantities, shaped (count, N), at N biases of one length.

        count takes the first of QUANTITIES only: a drain current alone, or
        with gm and gds for a Newton step. The points at VSB = 0 read a slice
        kept for the length, weighed along VDS and VGS only; the others weigh
        all four axes.
        """
        vgs = np.asarray(vgs, dtype=float).reshape(-1)
        size = len(vgs)
        vds = np.asarray(vds, dtype=float).reshape(-1)
        vsb = np.asarray(vsb, dtype=float).reshape(-1)
        if len(vds) != size:
            vds = np.broadcast_to(vds, (size,))
        if len(vsb) != size:
            vsb = np.broadcast_to(vsb, (size,))
        low, high = self._limits[0]
        if not low <= length_um <= high:
            self.table._within("length_um", "L", length_um, "um")
        self._check("vsb_v", vsb)
        self._check("vds_v", vds)
        self._check("vgs_v", vgs)
        grounded = (vsb == 0.0) if self._grounded else np.zeros(size, dtype=bool)
        if size == 1:
            values = self._single(length_um, float(vgs[0]), float(vds[0]), float(vsb[0]), bool(grounded[0]), count)
        elif grounded.all():
            values = self._many_grounded(length_um, vgs, vds, count)
        elif not grounded.any():
            values = self._many_general(length_um, vgs, vds, vsb, count)
        else:
            values = np.empty((count, size))
            values[:, grounded] = self._many_grounded(length_um, vgs[grounded], vds[grounded], count)
            rest = ~grounded
            values[:, rest] = self._many_general(length_um, vgs[rest], vds[rest], vsb[rest], count)

        # Take the quantities back from their interpolation scales
        signed = values[:min(count, SIGNED_COUNT)]
        np.sinh(signed, out=signed)
        signed *= lookup.SIGNED_LOG_SCALE
        if count > SIGNED_COUNT:
            logarithmic = values[SIGNED_COUNT:min(count, SIGNED_COUNT + LOG_COUNT)]
            np.exp(logarithmic, out=logarithmic)
        return values

    # Weigh one bias with plain floats, much faster than arrays for one point
    def _single(self, length_um, vgs, vds, vsb, grounded, count):
        c, drain_weights = self._axes[2].weights(vds)
        d, gate_weights = self._axes[3].weights(vgs)
        if grounded:
            plane = self._plane(length_um)
            block = plane[:count, c:c + len(drain_weights), d:d + len(gate_weights)]
            return (block @ gate_weights @ drain_weights)[:, None]
        a, length_weights = self._axes[0].weights(math.log(length_um))
        b, source_weights = self._axes[1].weights(vsb)
        block = self._stack[:count, a:a + len(length_weights), b:b + len(source_weights), c:c + len(drain_weights),
                            d:d + len(gate_weights)].astype(float)
        return (block @ gate_weights @ drain_weights @ source_weights @ length_weights)[:, None]

    # Keep the slice at VSB = 0 of one length, weighed along the length
    def _plane(self, length_um):
        plane = self._slices.get(length_um)
        if plane is None:
            a, length_weights = self._axes[0].weights(math.log(length_um))
            block = self._stack[:, a:a + len(length_weights), 0].astype(float)
            plane = np.ascontiguousarray(np.tensordot(block, length_weights, axes=([1], [0])))
            if len(self._slices) >= SLICES:
                self._slices.pop(next(iter(self._slices)))
            self._slices[length_um] = plane
        return plane

    # Weigh the slice at VSB = 0 of one length
    def _many_grounded(self, length_um, vgs, vds, count):
        plane = self._plane(length_um)
        c, drain_weights = self._axes[2].weights_many(vds)
        d, gate_weights = self._axes[3].weights_many(vgs)
        block = plane[:count, c[:, :, None], d[:, None, :]]
        return ((block @ gate_weights[:, :, None])[..., 0] * drain_weights).sum(axis=-1)

    # Weigh all four axes
    def _many_general(self, length_um, vgs, vds, vsb, count):
        a, length_weights = self._axes[0].weights(math.log(length_um))
        lengths = (a + np.arange(len(length_weights)))[:, None, None, None, None]
        b, source_weights = self._axes[1].weights_many(vsb)
        c, drain_weights = self._axes[2].weights_many(vds)
        d, gate_weights = self._axes[3].weights_many(vgs)
        block = self._stack[:count, lengths, b[None, :, :, None, None], c[None, :, None, :, None],
                            d[None, :, None, None, :]].astype(float)
        block = np.tensordot(length_weights, block, axes=([0], [1]))
        gated = (block @ gate_weights[:, None, :, None])[..., 0]
        drained = (gated * drain_weights[:, None, :]).sum(axis=-1)
        return (drained * source_weights).sum(axis=-1)

    # Interpolate every quantity at one bias
    def at(self, length_um, vgs, vds, vsb):
        """Return the per-width quantities at a bias as an array in QUANTITIES' order."""
        return self.many(length_um, vgs, vds, vsb)[:, 0]

    # Interpolate the channel conductance at VDS = 0
    def channel_conductance(self, finger_width_um, length_um, vgs, vsb):
        """Return the conductance at VDS = 0 per um of finger width at N biases, by cubics on every axis.

        The lookup's own channel_conductance uses a spline along VGS; the two
        agree well within the tables' own 2 % between nodes.
        """
        vgs, vsb = np.broadcast_arrays(np.atleast_1d(np.asarray(vgs, dtype=float)),
                                       np.atleast_1d(np.asarray(vsb, dtype=float)))
        table = self.table
        table._within("width_um", "W", finger_width_um, "um")
        self._check("length_um", np.array([length_um]))
        self._check("vsb_v", vsb)
        self._check("vgs_v", vgs)
        w, width_weights = self._width_axis.weights(math.log(finger_width_um))
        a, length_weights = self._axes[0].weights(math.log(length_um))
        widths = (w + np.arange(len(width_weights)))[:, None, None, None, None]
        lengths = (a + np.arange(len(length_weights)))[None, :, None, None, None]
        b, source_weights = self._axes[1].weights_many(vsb)
        d, gate_weights = self._axes[3].weights_many(vgs)
        block = self._zero_vds[widths, lengths, b[None, None, :, :, None], d[None, None, :, None, :]].astype(float)
        values = np.einsum("wlnij,w,l,ni,nj->n", block, width_weights, length_weights, source_weights, gate_weights)
        return np.sinh(values) * lookup.SIGNED_LOG_SCALE


class Axis:
    """One axis of a table, with the Lagrange denominators of every group of four nodes."""

    def __init__(self, nodes):
        self.nodes = [float(node) for node in nodes]
        self.array = np.array(self.nodes)
        self.count = min(4, len(self.nodes))
        self.inverse = []
        for start in range(len(self.nodes) - self.count + 1):
            points = self.nodes[start:start + self.count]
            self.inverse.append([1.0 / math.prod(points[j] - points[m] for m in range(self.count) if m != j)
                                 for j in range(self.count)])
        self.inverse_array = np.array(self.inverse)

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

    # Weigh the nodes nearest many values
    def weights_many(self, values):
        """Return (node indices (N, 4), weights (N, 4)) of the Lagrange cubics around each value."""
        count = self.count
        start = np.searchsorted(self.array, values, side="left") - count // 2
        start = np.minimum(np.maximum(start, 0), len(self.nodes) - count)
        indices = start[:, None] + np.arange(count)
        offsets = values[:, None] - self.array[indices]
        if count == 4:
            first, second, third, fourth = offsets.T
            products = np.stack((second * third * fourth, first * third * fourth, first * second * fourth,
                                 first * second * third), axis=1)
        else:
            products = np.stack([np.prod(offsets[:, [m for m in range(count) if m != j]], axis=1)
                                 for j in range(count)], axis=1)
        return indices, products * self.inverse_array[start]


# Evaluate one device
def point(table, name, kind, width_um, length_um, vgs, vds, vsb):
    """Return the Point of a device of a total width at a bias."""
    return points(table, name, kind, width_um, length_um, [vgs], [vds], [vsb])[0]


# Evaluate one device at many biases
def points(table, name, kind, width_um, length_um, vgs, vds, vsb):
    """Return the Points of a device of a total width at N biases."""
    values = table.many(length_um, vgs, vds, vsb) * np.array([[width_um]] * 7 + [[1.0]] * 2)
    vgs, vds, vsb = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, dtype=float)) for value in (vgs, vds, vsb)))
    return [Point(name, kind, width_um, length_um, float(vgs[index]), float(vds[index]), float(vsb[index]),
                  *(float(value) for value in values[:, index])) for index in range(len(vgs))]


# Solve the gate-source voltages of currents
def solve_vgs(table, width_um, length_um, current, vds=None, vsb=0.0, diode=False, start=0.8, drain_offset=0.0,
              name=""):
    """Return the VGS at which a device carries each current, with VDS = VGS - drain_offset for a diode.

    Takes and returns arrays, one element a bias. Newton steps on the
    logarithm of the current, whose slope is gm/ID (plus gds/ID for a
    diode), limited in size and kept inside a bracket; each element stops
    once its step falls below VGS_TOLERANCE. The search starts from the last
    answers of the device of that name and size.
    """
    current = np.atleast_1d(np.asarray(current, dtype=float))
    count = len(current)
    if not np.all(current > 0):
        raise ModelError(f"a current of {current[~(current > 0)][0]} A cannot be solved for")
    if not diode and vds is None:
        raise ModelError("give VDS or diode=True")
    vsb = np.broadcast_to(np.asarray(vsb, dtype=float), (count,))
    offset = np.broadcast_to(np.asarray(drain_offset, dtype=float), (count,))
    drain_voltage = None if diode else np.broadcast_to(np.asarray(vds, dtype=float), (count,))
    low, high = (float(value) for value in table.table.grid["vgs_v"][[0, -1]])
    low = np.full(count, max(low, 0.05) if diode else low)
    high = np.full(count, high)
    target = np.log(current / width_um)

    # Start from the last answers of the same device, usually a few mV away
    key = (name, width_um, length_um, diode, count)
    vgs = np.array(table.last_vgs.get(key, np.full(count, start)), dtype=float)
    active = np.arange(count)
    for _ in range(VGS_ITERATIONS):
        gate = vgs[active]
        drains = gate - offset[active] if diode else drain_voltage[active]
        values = table.many(length_um, gate, drains, vsb[active], count=3)
        drain = values[0]
        slope = values[1] + (values[2] if diode else 0.0)
        if not np.all(drain > 0):
            bad = gate[~(drain > 0)][0]
            raise ModelError(f"{table.name}: no drain current at VGS = {bad:.4f} V")
        error = np.log(drain) - target[active]
        low[active] = np.where(error < 0, np.maximum(low[active], gate), low[active])
        high[active] = np.where(error < 0, high[active], np.minimum(high[active], gate))
        with np.errstate(divide="ignore", invalid="ignore"):
            step = np.where(slope > 0, -error / (slope / drain), -np.copysign(VGS_STEP_LIMIT, error))
        step = np.clip(step, -VGS_STEP_LIMIT, VGS_STEP_LIMIT)
        following = gate + step
        outside = ~((low[active] < following) & (following < high[active]))
        following = np.where(outside, 0.5 * (low[active] + high[active]), following)
        settled = np.abs(following - gate) < VGS_TOLERANCE
        vgs[active] = following
        active = active[~settled]
        if not len(active):
            table.last_vgs[key] = vgs.copy()
            return vgs
    raise ModelError(f"{table.name}: no VGS carries {current[active[0]]:.4g} A at L = {length_um:g} um, "
                     f"W = {width_um:g} um within {VGS_ITERATIONS} steps")


# Find roots between brackets
def falsi(function, low, high, x_tolerance, f_tolerance=0.0, iterations=100, what="a root", values=None):
    """Return the roots of function, taken element by element, between the arrays low and high.

    function maps an array of abscissas to an array of values, one element a
    root. Regula falsi with the Illinois rule halves the weight of an end
    that stays, so each bracket shrinks faster than bisection's once the
    root is near. An element stops once its step falls below x_tolerance or
    its value below f_tolerance. Ends of the same sign are refused. values,
    if given, are the function's values at low and high.
    """
    a, b = np.array(low, dtype=float), np.array(high, dtype=float)
    fa, fb = values if values is not None else (function(a), function(b))
    if np.any(fa * fb > 0):
        raise ModelError(f"{what} is not bracketed: the function has one sign at both ends")
    root = np.where(np.abs(fa) < np.abs(fb), a, b)
    for _ in range(iterations):
        with np.errstate(divide="ignore", invalid="ignore"):
            middle = np.where(fb != fa, (a * fb - b * fa) / (fb - fa), 0.5 * (a + b))
        fm = function(middle)
        opposite = fm * fb < 0
        a, fa = np.where(opposite, b, a), np.where(opposite, fb, fa / 2)
        moved = np.abs(middle - root)
        b, fb, root = middle, fm, middle
        if np.all((moved < x_tolerance) | (np.abs(fm) <= f_tolerance)):
            return root
    raise ModelError(f"{what} does not settle within {iterations} steps")


# Find drain currents
def current(table, width_um, length_um, vgs, vds, vsb=0.0):
    """Return the drain currents of a device at N biases."""
    return table.many(length_um, vgs, vds, vsb, count=1)[0] * width_um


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


# Find channel conductances at zero drain voltage
def channel_conductance(table, fingers, finger_width_um, length_um, vgs, vsb=0.0):
    """Return the conductances of a device's channel at VDS = 0 at N biases, from the tables' zero-VDS sweep.

    The sweep holds it per finger width, since a narrow finger conducts
    more per micrometre than the main table's wide one.
    """
    try:
        return table.channel_conductance(finger_width_um, length_um, vgs, vsb) * finger_width_um * fingers
    except TableError as error:
        raise ModelError(str(error)) from None
