"""gm/ID lookup"""

import json
import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from nitsize.tables import (DEVICES, FORMAT, FORWARD_LIMIT, JUNCTION_AXES, JUNCTION_QUANTITIES, LAYOUT_AXES,
                            LAYOUT_QUANTITIES, QUANTITIES, ZERO_VDS_AXES, ZERO_VDS_QUANTITIES, TableError,
                            junction_lengths)

DEFAULT_FOLDER = "build/tables"

# Header keys that a table must hold
HEADER_KEYS = {"format", "device", "polarity", "corner", "width_um", "axes", "grid", "units", "zero_vds_axes",
               "layout_axes", "junction_axes", "junction_rule"}
AXES = ["length_um", "vsb_v", "vds_v", "vgs_v"]

# Axes of every grid, each read once
ALL_AXES = list(dict.fromkeys(AXES + ZERO_VDS_AXES + LAYOUT_AXES + JUNCTION_AXES))

# Names of the layout grid's axes in layout_grid, as in grid
LAYOUT_GRID = dict(zip(LAYOUT_AXES, AXES))

# Axes interpolated in their logarithm
LOG_AXES = ("length_um", "width_um")

# Slack on the grid's edges, in the axis' unit
EDGE = 1e-9

# Interpolation scale of each quantity. Below SIGNED_LOG_SCALE (A/um or S/um),
# where a pMOS's gm changes sign, the scale turns linear, so that no spline
# jumps across the sign change.
SIGNED_LOG_SCALE = 1e-15
SCALES = {"id_w": "signed log", "gm_w": "signed log", "gds_w": "signed log", "gmb_w": "signed log",
          "cgg_w": "log", "cgs_w": "log", "cgd_w": "log", "vth": "linear", "vdsat": "linear",
          "gds0_w": "signed log", "junction_bottom": "log", "junction_sti": "log", "junction_gate": "log"}

# Ratios that look_up answers, from the interpolated quantities
RATIOS = {
    "ID_W": ("A/um", lambda q: q["id_w"]),
    "GM_W": ("S/um", lambda q: q["gm_w"]),
    "GDS_W": ("S/um", lambda q: q["gds_w"]),
    "GMB_W": ("S/um", lambda q: q["gmb_w"]),
    "CGG_W": ("F/um", lambda q: q["cgg_w"]),
    "CGS_W": ("F/um", lambda q: q["cgs_w"]),
    "CGD_W": ("F/um", lambda q: q["cgd_w"]),
    "GM_ID": ("1/V", lambda q: q["gm_w"] / q["id_w"]),
    "GDS_ID": ("1/V", lambda q: q["gds_w"] / q["id_w"]),
    "GMB_ID": ("1/V", lambda q: q["gmb_w"] / q["id_w"]),
    "GM_GDS": ("", lambda q: q["gm_w"] / q["gds_w"]),
    "GM_CGG": ("rad/s", lambda q: q["gm_w"] / q["cgg_w"]),
    "FT": ("Hz", lambda q: q["gm_w"] / q["cgg_w"] / (2 * math.pi)),
    "VTH": ("V", lambda q: q["vth"]),
    "VDSAT": ("V", lambda q: q["vdsat"]),
}


# Find a table file
def table_path(device, corner, folder=DEFAULT_FOLDER):
    return Path(folder) / f"{device}_{corner}.npz"


# Load one device's table at one corner
def load(device, corner, folder=DEFAULT_FOLDER):
    """Return the Table of a device at a corner, read from FOLDER/DEVICE_CORNER.npz."""
    return Table(table_path(device, corner, folder), device, corner)


# Read a number of a query
def number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise TableError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise TableError(f"{name} = {value!r} is not finite")
    return float(value)


# Weigh the nodes nearest a value
def weights(nodes, value):
    """Return (indices, weights) of the Lagrange cubic through the four nodes nearest value.

    An axis of fewer than four nodes gives a polynomial through all of them.
    """
    count = min(4, len(nodes))
    start = int(np.searchsorted(nodes, value)) - count // 2
    start = min(max(start, 0), len(nodes) - count)
    chosen = np.arange(start, start + count)
    points = nodes[chosen]
    factors = np.ones(count)
    for j in range(count):
        for m in range(count):
            if m != j:
                factors[j] *= (value - points[m]) / (points[j] - points[m])
    return chosen, factors


# Check an array of a table: its shape, finite and positive throughout
def positive(path, name, values, shape, grid):
    """Return values as floats, or raise TableError naming the fault."""
    values = np.asarray(values, dtype=float)
    if values.shape != shape:
        raise TableError(f"{path}: {name} has shape {values.shape}, {grid} {shape}")
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path}: {name} holds a value that is not finite")
    if not np.all(values > 0):
        raise TableError(f"{path}: {name} is not positive throughout")
    return values


class Table:
    """One device's gm/ID table at one corner."""

    def __init__(self, path, device, corner=None):
        self.path = Path(path)
        if device not in DEVICES:
            raise TableError(f"no device {device}; known: {', '.join(DEVICES)}")
        self.device = DEVICES[device]
        self._read(corner)
        self._curves = {}

    # Read and check the file
    def _read(self, corner):
        path = self.path
        if not path.is_file():
            raise TableError(f"{path}: no table of {self.device.name}; build it with `make tables`")
        try:
            with np.load(path, allow_pickle=False) as stored:
                contents = {name: stored[name] for name in stored.files}
        except (zipfile.BadZipFile, EOFError, ValueError, OSError, KeyError) as error:
            raise TableError(f"{path}: not a readable table, perhaps truncated ({error}); "
                             f"build it again with `make tables`") from None

        # Check the header
        if "header" not in contents:
            raise TableError(f"{path}: no header")
        try:
            header = json.loads(str(contents["header"]))
        except json.JSONDecodeError as error:
            raise TableError(f"{path}: header is not JSON ({error})") from None
        if not isinstance(header, dict):
            raise TableError(f"{path}: header is not a JSON object")
        if header.get("format") != FORMAT:
            raise TableError(f"{path}: format {header.get('format')!r} is not {FORMAT!r}; "
                             f"build it again with `make tables`")
        if not HEADER_KEYS <= set(header):
            raise TableError(f"{path}: header lacks {', '.join(sorted(HEADER_KEYS - set(header)))}")
        if header["device"] != self.device.name or header["polarity"] != self.device.polarity:
            raise TableError(f"{path}: holds {header['device']}, {header['polarity']}-channel, "
                             f"but {self.device.name} is {self.device.polarity}-channel")
        if corner is not None and header["corner"] != corner:
            raise TableError(f"{path}: holds corner {header['corner']}, not {corner}")
        if header["axes"] != AXES:
            raise TableError(f"{path}: axes {header['axes']} are not {AXES}")
        if header["zero_vds_axes"] != ZERO_VDS_AXES:
            raise TableError(f"{path}: zero_vds_axes {header['zero_vds_axes']} are not {ZERO_VDS_AXES}")
        if header["layout_axes"] != LAYOUT_AXES:
            raise TableError(f"{path}: layout_axes {header['layout_axes']} are not {LAYOUT_AXES}")
        if header["junction_axes"] != JUNCTION_AXES:
            raise TableError(f"{path}: junction_axes {header['junction_axes']} are not {JUNCTION_AXES}")
        rule = header["junction_rule"]
        trim = rule.get("gate_edge_trim_um") if isinstance(rule, dict) else None
        if (isinstance(trim, bool) or not isinstance(trim, (int, float)) or not math.isfinite(trim)
                or not 0 <= trim < self.device.minimum_width_um):
            raise TableError(f"{path}: junction_rule gives no gate_edge_trim_um of 0 um or more, "
                             f"below the least finger of {self.device.minimum_width_um:g} um")
        self.junction_trim_um = float(trim)
        self.header = header
        self.corner = header["corner"]

        # Check the grid and the quantities
        wanted = (ALL_AXES + list(QUANTITIES) + list(ZERO_VDS_QUANTITIES) + list(LAYOUT_QUANTITIES)
                  + list(JUNCTION_QUANTITIES))
        missing = [name for name in wanted if name not in contents]
        if missing:
            raise TableError(f"{path}: lacks {', '.join(missing)}")
        axes = {}
        for name in ALL_AXES:
            nodes = np.asarray(contents[name], dtype=float)
            if nodes.ndim != 1 or not len(nodes) or not np.all(np.diff(nodes) > 0):
                raise TableError(f"{path}: axis {name} does not increase strictly")
            if name in LOG_AXES and not nodes[0] > 0:
                raise TableError(f"{path}: axis {name} is not positive throughout")
            axes[name] = nodes
        if axes["junction_v"][0] != 0:
            raise TableError(f"{path}: axis junction_v starts at {axes['junction_v'][0]:g} V, not at 0 V")
        self.grid = {name: axes[name] for name in AXES + ZERO_VDS_AXES + JUNCTION_AXES}
        self.layout_grid = {LAYOUT_GRID[name]: axes[name] for name in LAYOUT_AXES}
        shape = tuple(len(self.grid[name]) for name in AXES)
        self.data = {}
        for name in QUANTITIES:
            values = np.asarray(contents[name], dtype=float)
            if values.shape != shape:
                raise TableError(f"{path}: {name} has shape {values.shape}, the grid {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{path}: {name} holds a value that is not finite")
            self.data[name] = values
        for name in QUANTITIES:
            if SCALES[name] == "log" and not np.all(self.data[name] > 0):
                raise TableError(f"{path}: {name} is not positive throughout")
        if not np.all(self.data["id_w"] > 0):
            raise TableError(f"{path}: id_w is not positive throughout")

        # Check the conductance at VDS = 0, leakage-level but positive at VGS = 0
        zero_shape = tuple(len(self.grid[name]) for name in ZERO_VDS_AXES)
        zero_vds = {name: positive(path, name, contents[name], zero_shape, "the grid at VDS = 0")
                    for name in ZERO_VDS_QUANTITIES}

        # Check the capacitances at pre_layout=0 and the junction curves, all positive
        layout_shape = tuple(len(self.layout_grid[name]) for name in AXES)
        junction_shape = (len(self.grid["junction_v"]),)
        layout = {name.removeprefix("layout_"): positive(path, name, contents[name], layout_shape, "its grid")
                  for name in LAYOUT_QUANTITIES}
        junction = {name: positive(path, name, contents[name], junction_shape, "its grid")
                    for name in JUNCTION_QUANTITIES}

        # Transform each quantity for interpolation, kept in single precision
        self._knots = {name: self.forward(name, values).astype(np.float32) for name, values in self.data.items()}
        self._zero_vds_knots = {name: self.forward(name, values).astype(np.float32)
                                for name, values in zero_vds.items()}
        # Keep the capacitances after layout as their logarithm, keyed cgg_w,
        # cgs_w and cgd_w and shaped as layout_grid's axes length_um, vsb_v,
        # vds_v and vgs_v, which the circuit model reads for its fast path
        self._layout_knots = {name: self.forward(name, values).astype(np.float32) for name, values in layout.items()}
        self._junction_knots = {name: self.forward(name, values).astype(np.float32)
                                for name, values in junction.items()}
        self._log_lengths = np.log(self.grid["length_um"])
        self._log_widths = np.log(self.grid["width_um"])
        del self.data

    # Map a quantity onto its interpolation scale and back
    @staticmethod
    def forward(name, values):
        scale = SCALES[name]
        if scale == "signed log":
            return np.arcsinh(values / SIGNED_LOG_SCALE)
        return np.log(values) if scale == "log" else values

    @staticmethod
    def backward(name, values):
        scale = SCALES[name]
        if scale == "signed log":
            return np.sinh(values) * SIGNED_LOG_SCALE
        return np.exp(values) if scale == "log" else values

    # Check one coordinate against its axis
    def _within(self, axis, name, value, unit, grid=None):
        nodes = (self.grid if grid is None else grid)[axis]
        value = number(name, value)
        if value < nodes[0] - EDGE or value > nodes[-1] + EDGE:
            raise TableError(f"{name} = {value:g} {unit} is outside the table's {nodes[0]:g} to "
                             f"{nodes[-1]:g} {unit} ({self.path}); the table is never extrapolated")
        return min(max(value, nodes[0]), nodes[-1])

    # Interpolate every quantity at a length, VDS and VSB
    def curve(self, length_um, vds, vsb=0.0):
        """Return {quantity: values on the VGS axis} at a length, VDS and VSB."""
        length_um = self._within("length_um", "L", length_um, "um")
        vds = self._within("vds_v", "VDS", vds, "V")
        vsb = self._within("vsb_v", "VSB", vsb, "V")
        key = (length_um, vds, vsb)
        if key not in self._curves:
            lengths, length_weights = weights(self._log_lengths, math.log(length_um))
            sources, source_weights = weights(self.grid["vsb_v"], vsb)
            drains, drain_weights = weights(self.grid["vds_v"], vds)
            block = np.ix_(lengths, sources, drains, np.arange(len(self.grid["vgs_v"])))
            curves = {name: np.einsum("a,b,c,abcv->v", length_weights, source_weights, drain_weights,
                                      knots[block].astype(float))
                      for name, knots in self._knots.items()}
            if len(self._curves) > 64:
                self._curves.clear()
            self._curves[key] = curves
        return self._curves[key]

    # Interpolate every quantity at one bias
    def quantities(self, length_um, vds, vsb, vgs):
        """Return {quantity: value} at a length, VDS, VSB and VGS."""
        vgs = self._within("vgs_v", "VGS", vgs, "V")
        curves = self.curve(length_um, vds, vsb)
        values = {}
        for name, curve in curves.items():
            values[name] = float(self.backward(name, CubicSpline(self.grid["vgs_v"], curve)(vgs)))
        return values

    # Interpolate the channel conductance at VDS = 0
    def channel_conductance(self, length_um, vsb, vgs, finger_width_um):
        """Return the channel conductance gds at VDS = 0 in S per um of finger width.

        Multiply by the finger width and the number of fingers for a
        device's conductance. It is interpolated as the other conductances
        are, with cubics through the four nearest nodes in log(W), log(L)
        and VSB, then a cubic spline along VGS. A finger width outside the
        swept widths is refused, as any other coordinate.
        """
        finger_width_um = self._within("width_um", "W", finger_width_um, "um")
        length_um = self._within("length_um", "L", length_um, "um")
        vsb = self._within("vsb_v", "VSB", vsb, "V")
        vgs = self._within("vgs_v", "VGS", vgs, "V")
        widths, width_weights = weights(self._log_widths, math.log(finger_width_um))
        lengths, length_weights = weights(self._log_lengths, math.log(length_um))
        sources, source_weights = weights(self.grid["vsb_v"], vsb)
        block = np.ix_(widths, lengths, sources, np.arange(len(self.grid["vgs_v"])))
        curve = np.einsum("w,a,b,wabv->v", width_weights, length_weights, source_weights,
                          self._zero_vds_knots["gds0_w"][block].astype(float))
        return float(self.backward("gds0_w", CubicSpline(self.grid["vgs_v"], curve)(vgs)))

    # Interpolate the gate capacitances at pre_layout=0
    def layout_capacitances(self, length_um, vds, vsb, vgs):
        """Return {"cgg_w", "cgs_w", "cgd_w"} in F per um of width at pre_layout=0.

        These are a drawn and extracted device's gate capacitances, each with
        its overlap as CGG_W, CGS_W and CGD_W of look_up, but without the
        layout estimate that the kit's default pre_layout=1 adds. They are
        interpolated on their logarithm with cubics through the four nearest
        nodes of each axis of layout_grid, in log(L) across lengths.
        """
        grid = self.layout_grid
        length_um = self._within("length_um", "L", length_um, "um", grid)
        vds = self._within("vds_v", "VDS", vds, "V", grid)
        vsb = self._within("vsb_v", "VSB", vsb, "V", grid)
        vgs = self._within("vgs_v", "VGS", vgs, "V", grid)
        lengths, length_weights = weights(self._log_lengths, math.log(length_um))
        sources, source_weights = weights(grid["vsb_v"], vsb)
        drains, drain_weights = weights(grid["vds_v"], vds)
        gates, gate_weights = weights(grid["vgs_v"], vgs)
        block = np.ix_(lengths, sources, drains, gates)
        return {name: float(np.exp(np.einsum("a,b,c,d,abcd->", length_weights, source_weights, drain_weights,
                                             gate_weights, knots[block].astype(float))))
                for name, knots in self._layout_knots.items()}

    # Interpolate the junction curves
    def junction_capacitance(self, voltage):
        """Return (bottom F/um2, STI edge F/um, gate edge F/um) of the drain junction at a reverse voltage.

        The curves are interpolated on their logarithm with the cubic through
        the four nearest voltages. A reverse voltage down to FORWARD_LIMIT
        (-0.1 V) is read at 0 V, since the table holds no forward bias. At
        -0.1 V the kit's junction is about 4 % above its value at 0 V (an
        nMOS side of 2.55 um at tt), which the reading at 0 V misses.
        """
        voltage = number("reverse voltage", voltage)
        if FORWARD_LIMIT <= voltage < 0:
            voltage = 0.0
        voltage = self._within("junction_v", "reverse voltage", voltage, "V")
        nodes, factors = weights(self.grid["junction_v"], voltage)
        return tuple(float(np.exp(factors @ self._junction_knots[name][nodes].astype(float)))
                     for name in JUNCTION_QUANTITIES)

    # Find the VGS of a wanted gm/ID
    def vgs(self, gm_id, length_um, vds, vsb=0.0):
        """Return the VGS at which gm/ID equals gm_id, above the peak of gm/ID.

        Below its peak, gm/ID falls again as leakage takes over the drain
        current, so only the branch from the peak up is searched.
        """
        gm_id = number("gm/ID", gm_id)
        curves = self.curve(length_um, vds, vsb)
        nodes = self.grid["vgs_v"]
        ratio = self.backward("gm_w", curves["gm_w"]) / self.backward("id_w", curves["id_w"])

        # Start above the least drain current, below which a pMOS's
        # gate-induced leakage sets the current and gm/ID means nothing
        floor = int(np.argmin(curves["id_w"]))
        peak = floor + int(np.argmax(ratio[floor:]))
        if not ratio[-1] <= gm_id <= ratio[peak]:
            raise TableError(f"gm/ID = {gm_id:g} 1/V is outside the {ratio[-1]:.3g} to {ratio[peak]:.3g} 1/V "
                             f"that {self.device.name} reaches at {self.corner}, L = {length_um:g} um, "
                             f"VDS = {vds:g} V, VSB = {vsb:g} V")

        # Bracket the crossing between nodes, then solve on the splines
        index = peak + int(np.argmax(ratio[peak:] <= gm_id))
        if index == peak:
            return float(nodes[peak])
        gm_spline = CubicSpline(nodes, curves["gm_w"])
        id_spline = CubicSpline(nodes, curves["id_w"])
        return brentq(lambda vgs: self.backward("gm_w", gm_spline(vgs)) / self.backward("id_w", id_spline(vgs))
                      - gm_id,
                      nodes[index - 1], nodes[index], xtol=1e-9)

    # Look up one ratio
    def look_up(self, name, *, length_um, vds, vsb=0.0, vgs=None, gm_id=None):
        """Return a ratio of RATIOS (or VGS) at a length, VDS and VSB, and at vgs or at gm_id."""
        if name not in RATIOS and name != "VGS":
            raise TableError(f"no ratio {name}; known: VGS, {', '.join(RATIOS)}")
        if (vgs is None) == (gm_id is None):
            raise TableError("give either vgs or gm_id")
        if gm_id is not None:
            vgs = self.vgs(gm_id, length_um, vds, vsb)
        if name == "VGS":
            return self._within("vgs_v", "VGS", vgs, "V")
        return RATIOS[name][1](self.quantities(length_um, vds, vsb, vgs))


# Junction capacitance of one side of a device
def junction(table, area_um2, perimeter_um, width_um, voltage, fingers=1):
    """Return the junction capacitance in F of one drain or source side at a reverse voltage.

    area_um2 and perimeter_um are the side's drawn ad and pd (or as and ps),
    as Magic extracts them, and width_um is the gate width along the side.
    For several fingers of ng = 1 on one net, give the sums and the finger
    count. The kit's rule (nitsize.tables) makes the bottom area ad, the
    gate edge w - fingers * trim and the STI edge pd less the gate edge, not
    below 0, where trim is the table's gate_edge_trim_um.
    """
    area_um2 = number("area", area_um2)
    perimeter_um = number("perimeter", perimeter_um)
    width_um = number("W", width_um)
    if isinstance(fingers, bool) or not isinstance(fingers, (int, np.integer)) or fingers < 1:
        raise TableError(f"fingers = {fingers!r} is not a whole number of 1 or more")
    if area_um2 < 0 or perimeter_um < 0:
        raise TableError(f"area = {area_um2:g} um2 and perimeter = {perimeter_um:g} um must not be negative")
    trim = fingers * table.junction_trim_um
    if not width_um > trim:
        raise TableError(f"W = {width_um:g} um must exceed its fingers' gate-edge trim of {trim:g} um ({table.path})")

    # Weigh each part of the junction by its geometry
    sti, gate = junction_lengths(width_um, perimeter_um, table.junction_trim_um, fingers)
    bottom_per_area, sti_per_length, gate_per_length = table.junction_capacitance(voltage)
    return bottom_per_area * area_um2 + sti_per_length * sti + gate_per_length * gate
