"""Symmetrical OTA error amplifier"""

from dataclasses import dataclass, field

import numpy as np

from nitsize.models import devices
from nitsize.models.devices import ModelError

# Devices: drain, gate, source, bulk, as templates/ldo_ea.spice.j2 wires them
OTA = {
    "MBD": ("IBIAS", "IBIAS", "0", "0"),
    "MT": ("TAIL", "IBIAS", "0", "0"),
    "M1": ("N1", "VFB", "TAIL", "0"),
    "M2": ("N2", "VREF", "TAIL", "0"),
    "ML1": ("N1", "N1", "VIN", "VIN"),
    "ML2": ("N2", "N2", "VIN", "VIN"),
    "MO1": ("EO", "N1", "VIN", "VIN"),
    "MO2": ("ND", "N2", "VIN", "VIN"),
    "MND": ("ND", "ND", "0", "0"),
    "MNO": ("EO", "ND", "0", "0"),
    "MB": ("0", "EO", "PG", "PG"),
}
FLOOR = {"MF": ("PG", "N1", "VIN", "VIN")}

# Lag pair wirings: where RZ sits, as the study's templates place it
LAG_PAIRS = {
    "vin": {"CZ": ("EO", "Z"), "MZ": ("Z", "PG", "ZR", "VIN"), "RZ": ("ZR", "VIN")},
    "eo": {"RZ": ("EO", "ZR"), "CZ": ("ZR", "Z"), "MZ": ("Z", "PG", "VIN", "VIN")},
    "none": {"CZ": ("EO", "Z"), "MZ": ("Z", "PG", "VIN", "VIN")},
}

# Search of the input pair's split: limits, first step, and the mismatch of
# the output branches' currents, as a logarithm, taken as balanced
SPLIT_LIMITS = (0.02, 0.98)
SPLIT_STEP = 1e-3
SPLIT_TOLERANCE = 1e-7
SPLIT_ITERATIONS = 20
BRACKET_ITERATIONS = 100

# Fixed-point passes of the tail node and of the nMOS mirror, and at most
# as many of the floor current against the OTA's split, which stop once N1
# moves less than FLOOR_TOLERANCE
TAIL_PASSES = 1
MIRROR_PASSES = 2
FLOOR_PASSES = 2
FLOOR_TOLERANCE = 1e-4


@dataclass(frozen=True)
class Variant:
    """The topology of one error amplifier of this module."""

    floor: bool = True
    lag: str = "vin"

    def __post_init__(self):
        if self.lag not in LAG_PAIRS:
            raise ModelError(f"lag pair {self.lag!r} is not one of {', '.join(LAG_PAIRS)}")

    # List every device with its nodes
    def wiring(self):
        wiring = dict(OTA)
        if self.floor:
            wiring.update(FLOOR)
        wiring.update(LAG_PAIRS[self.lag])
        return wiring


@dataclass
class Solution:
    """DC solution of the error amplifier: node voltages, currents and device points."""

    nodes: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)


# Read one transistor of the design
def mos(design, name):
    device = design[name]
    return device.kind, device.width_um, device.length_um


# Find the drive a gate shift adds
def boost(design, shifts, name):
    """Return how much a device's gate-source magnitude grows under its gate shift, in V.

    A shift raises the gate's net by its value, as a source in series with
    the gate would: an nMOS sees more drive and a pMOS less.
    """
    if not shifts or name not in shifts:
        return 0.0
    return shifts[name] if design[name].kind.endswith("nmos") else -shifts[name]


# Solve a diode-connected device
def diode(tables, design, name, current, vsb=0.0, shifts=None):
    """Return the diode's gate-source magnitude, its node's distance from the source.

    Under a gate shift the channel sees the node's voltage plus the shift
    at its gate and the node's voltage at its drain.
    """
    kind, width, length = mos(design, name)
    added = boost(design, shifts, name)
    return devices.solve_vgs(tables[kind], width, length, current, vsb=vsb, diode=True, drain_offset=added,
                             name=name) - added


# Find a device's current at a bias
def drain_current(tables, design, name, vgs, vds, vsb=0.0, shifts=None):
    kind, width, length = mos(design, name)
    return devices.current(tables[kind], width, length, vgs + boost(design, shifts, name), vds, vsb)


# Solve a device's gate voltage at a bias
def gate_voltage(tables, design, name, current, vds, vsb=0.0, shifts=None):
    kind, width, length = mos(design, name)
    return devices.solve_vgs(tables[kind], width, length, current, vds=vds, vsb=vsb, name=name) - boost(design, shifts,
                                                                                                      name)


# Bias the tail and the input pair at one split
def input_pair(tables, design, vin, vref, bias_gate, split, tail_node, shifts=None):
    """Return (tail node, tail current, I1, I2, N1, N2) with a share split of the tail in M1.

    The tail node follows M2's gate-source voltage, which barely moves with
    the split, so one pass from the last tail node is enough: the balance's
    secant steps call it again and again, each from the tail node before.
    """
    for _ in range(TAIL_PASSES):
        tail = drain_current(tables, design, "MT", bias_gate, tail_node, shifts=shifts)
        first, second = split * tail, (1 - split) * tail
        n1 = vin - diode(tables, design, "ML1", first, shifts=shifts)
        n2 = vin - diode(tables, design, "ML2", second, shifts=shifts)
        tail_node = vref - gate_voltage(tables, design, "M2", second, n2 - tail_node, tail_node, shifts)
    return tail_node, tail, first, second, n1, n2


# Balance the OTA at a given EO
def balance(tables, design, vin, vref, bias_gate, eo, state, shifts=None):
    """Update state with the OTA's DC state at the split where MO1's current equals MNO's.

    Works on arrays, one element a solve. Secant steps on the logarithm of
    the two currents' ratio, from the split that state holds, fall back on a
    bracketing search for the elements that wander. An element that has
    settled keeps its split while the others go on.
    """
    count = len(eo)

    # Find the currents of both output branches at each split
    def mismatch(split):
        tail_node, tail, first, second, n1, n2 = input_pair(tables, design, vin, vref, bias_gate, split,
                                                            state.get("tail_node", vref - 0.7), shifts)
        source = drain_current(tables, design, "MO1", vin - n1, vin - eo, shifts=shifts)
        mirrored = state.get("mirrored", 4 * second)
        for _ in range(MIRROR_PASSES):
            nd = diode(tables, design, "MND", mirrored, shifts=shifts)
            mirrored = drain_current(tables, design, "MO2", vin - n2, vin - nd, shifts=shifts)
        sink = drain_current(tables, design, "MNO", nd, eo, shifts=shifts)
        state.update(tail_node=tail_node, tail=tail, first=first, second=second, n1=n1, n2=n2, nd=nd,
                     source=source, mirrored=mirrored, sink=sink, split=split)
        return np.log(source / sink)

    # Step by secants from the last splits
    low, high = SPLIT_LIMITS
    previous = np.array(state.get("split", np.full(count, 0.5)), dtype=float)
    previous_error = mismatch(previous)
    settled = np.abs(previous_error) < SPLIT_TOLERANCE
    wandered = np.zeros(count, dtype=bool)

    # Take the first step along the last solve's slope, where there is one
    step = np.full(count, SPLIT_STEP)
    if "slope" in state:
        with np.errstate(divide="ignore", invalid="ignore"):
            guessed = -previous_error / state["slope"]
        usable = np.isfinite(guessed) & (np.abs(guessed) < 0.1) & (guessed != 0)
        step = np.where(usable, guessed, step)
    split = np.where(settled, previous, previous + step)
    slope = np.array(state.get("slope", np.full(count, np.nan)), dtype=float)
    for _ in range(SPLIT_ITERATIONS):
        if np.all(settled | wandered):
            break
        error = mismatch(split)
        moving = ~settled & ~wandered
        settled |= moving & (np.abs(error) < SPLIT_TOLERANCE)
        moving &= ~settled
        with np.errstate(divide="ignore", invalid="ignore"):
            secant = (error - previous_error) / (split - previous)
            following = split - error / secant
        slope = np.where(~settled & ~wandered & np.isfinite(secant), secant, slope)
        wandered |= moving & ((error == previous_error) | ~((low < following) & (following < high)))
        moving &= ~wandered
        previous = np.where(moving, split, previous)
        previous_error = np.where(moving, error, previous_error)
        split = np.where(moving, following, split)
    wandered |= ~settled
    if wandered.any():
        mismatch(_bracket(mismatch, split, wandered, low, high))
    state["slope"] = slope
    return state


# Search the splits that secants did not find
def _bracket(mismatch, split, chosen, low, high):
    """Return split with the chosen elements found between low and high by devices.falsi."""

    # Evaluate the chosen elements, the others held at their splits
    def chosen_mismatch(values):
        trial = split.copy()
        trial[chosen] = values
        return mismatch(trial)[chosen]

    found = split.copy()
    count = int(chosen.sum())
    found[chosen] = devices.falsi(chosen_mismatch, np.full(count, low), np.full(count, high), 1e-9,
                                  SPLIT_TOLERANCE, BRACKET_ITERATIONS,
                                  "the OTA's balance between MO1 and MNO over the split")
    return found


# Solve the error amplifier's DC state
def operating_point(design, tables, vin, vref, ibias, pg, sense_current, variant=Variant(), state=None,
                    shifts=None):
    """Return the Solution of the error amplifier at gate voltages PG, arrays of one element a solve.

    The loop model sets PG from the pass device's load and hands over the
    current that MS feeds into PG. The OTA's own input settles where its two
    output branches balance, which gives VFB and so the regulator's output.
    A state dict of arrays from an earlier solve starts the search near its
    answers. shifts, if given, raises the named devices' gates by their
    values in V, an array each.
    """
    state = {} if state is None else state
    pg = np.asarray(pg, dtype=float)
    count = len(pg)
    ibias = np.full(count, ibias)

    # Bias diode and floor current
    bias_gate = diode(tables, design, "MBD", ibias, shifts=shifts)
    floor = np.zeros(count)
    n1 = state.get("n1", vin - diode(tables, design, "ML1", ibias / 2, shifts=shifts))
    for _ in range(FLOOR_PASSES):
        if variant.floor:
            floor = drain_current(tables, design, "MF", vin - n1, vin - pg, shifts=shifts)

        # Buffer and OTA output
        buffer = floor + sense_current
        eo = pg - gate_voltage(tables, design, "MB", buffer, pg, shifts=shifts)
        balance(tables, design, vin, vref, bias_gate, eo, state, shifts)
        moved, n1 = np.abs(state["n1"] - n1), state["n1"]
        if np.all(moved < FLOOR_TOLERANCE):
            break

    # Input pair's gate
    vfb = state["tail_node"] + gate_voltage(tables, design, "M1", state["first"], state["n1"] - state["tail_node"],
                                            state["tail_node"], shifts)
    full = np.full(count, 1.0)
    nodes = {"VIN": vin * full, "VREF": vref * full, "IBIAS": bias_gate, "TAIL": state["tail_node"],
             "N1": state["n1"], "N2": state["n2"], "ND": state["nd"], "EO": eo, "PG": pg, "VFB": vfb,
             "Z": vin * full, "ZR": vin * full}
    currents = {"MBD": ibias, "MT": state["tail"], "M1": state["first"], "M2": state["second"],
                "ML1": state["first"], "ML2": state["second"], "MO1": state["source"], "MO2": state["mirrored"],
                "MND": state["mirrored"], "MNO": state["sink"], "MB": buffer, "MF": floor, "MZ": 0.0 * full}
    if not variant.floor:
        del currents["MF"]
    return Solution(nodes, currents, points(design, tables, nodes, variant, shifts))


# Take one solve out of a solution of arrays
def single(solution, index):
    """Return the Solution of element index: floats and one Point a device."""
    return Solution({node: float(values[index]) for node, values in solution.nodes.items()},
                    {name: float(values[index]) for name, values in solution.currents.items()},
                    {name: found[index] for name, found in solution.points.items()})


# Evaluate every transistor at its bias
def points(design, tables, nodes, variant, shifts=None, names=None):
    """Return {name: [Point]} of the transistors, or of those named, at node voltages given as arrays.

    A shifted device is evaluated at the gate-source voltage that its
    channel sees.
    """
    found = {}
    for name, wiring in variant.wiring().items():
        if not name.startswith("M") or (names is not None and name not in names):
            continue
        drain, gate, source, bulk = wiring
        kind, width, length = mos(design, name)
        sign = 1 if kind.endswith("nmos") else -1
        voltage = {node: np.asarray(nodes.get(node, 0.0), dtype=float) for node in (drain, gate, source, bulk)}
        vgs = sign * (voltage[gate] - voltage[source]) + boost(design, shifts, name)
        vds = sign * (voltage[drain] - voltage[source])
        vsb = sign * (voltage[source] - voltage[bulk])
        if name == "MZ":
            found[name] = zero_drain_points(tables[kind], design[name], vgs, vsb)
        else:
            found[name] = devices.points(tables[kind], name, kind, width, length, vgs, vds, vsb)
    return found


# Evaluate MZ at zero drain voltage
def zero_drain_points(table, device, vgs, vsb):
    """Return MZ's Points: its channel conductance at VDS = 0, no gm, capacitances at the first VDS node.

    At VDS = 0 the drain current is zero whatever the gate does, so MZ has
    no transconductance; its channel conductance comes from the tables'
    zero-VDS sweep at MZ's own finger width.
    """
    first_vds = float(table.table.grid["vds_v"][0])
    found = devices.points(table, device.name, device.kind, device.width_um, device.length_um, vgs, first_vds, vsb)
    conductances = devices.channel_conductance(table, device.fingers, device.finger_width_um, device.length_um,
                                               vgs, vsb)
    for point, conductance in zip(found, conductances):
        point.vds, point.id, point.gm, point.gmb = 0.0, 0.0, 0.0, 0.0
        point.gds = float(conductance)
    return found
