"""Symmetrical OTA error amplifier

The error amplifier that the compensation study chose: a symmetrical OTA
(input pair M1 and M2 on the tail MT, diode loads ML1 and ML2, ratio mirrors
MO1, MO2, MND and MNO), the pMOS source-follower buffer MB driving the pass
device's gate PG, the floor current MF copied from ML1, and a lag pair at the
OTA output EO. The lag pair's capacitor CZ returns to VIN through MZ, whose
gate sits at PG and which carries no DC current, and the resistor RZ.

This module describes the circuit: its devices and nodes, how each current
follows from the 200 nA bias pin and the mirror ratios, and how each node
voltage follows from the device above or below it. The regulator's loop
model (nitsize.models.ldo) adds the pass device, the divider and the output,
and solves both together.
"""

import math
from dataclasses import dataclass, field

from scipy.optimize import brentq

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

# Fixed-point passes of the tail node and of the nMOS mirror, and at most
# as many of the floor current against the OTA's split, which stop once N1
# moves less than FLOOR_TOLERANCE
TAIL_PASSES = 2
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


# Solve a diode-connected device
def diode(tables, design, name, current, vsb=0.0):
    kind, width, length = mos(design, name)
    return devices.solve_vgs(tables[kind], width, length, current, vsb=vsb, diode=True)


# Find a device's current at a bias
def drain_current(tables, design, name, vgs, vds, vsb=0.0):
    kind, width, length = mos(design, name)
    return devices.current(tables[kind], width, length, vgs, vds, vsb)


# Solve a device's gate voltage at a bias
def gate_voltage(tables, design, name, current, vds, vsb=0.0):
    kind, width, length = mos(design, name)
    return devices.solve_vgs(tables[kind], width, length, current, vds=vds, vsb=vsb)


# Bias the tail and the input pair at one split
def input_pair(tables, design, vin, vref, bias_gate, split, tail_node):
    """Return (tail node, tail current, I1, I2, N1, N2) with a share split of the tail in M1.

    The tail node follows M2's gate-source voltage, which barely moves with
    the split, so two passes from the last tail node are enough.
    """
    for _ in range(TAIL_PASSES):
        tail = drain_current(tables, design, "MT", bias_gate, tail_node)
        first, second = split * tail, (1 - split) * tail
        n1 = vin - diode(tables, design, "ML1", first)
        n2 = vin - diode(tables, design, "ML2", second)
        tail_node = vref - gate_voltage(tables, design, "M2", second, n2 - tail_node, tail_node)
    return tail_node, tail, first, second, n1, n2


# Balance the OTA at a given EO
def balance(tables, design, vin, vref, bias_gate, eo, state):
    """Update state with the OTA's DC state at the split where MO1's current equals MNO's.

    Secant steps on the logarithm of the two currents' ratio, from the split
    that state holds, fall back on a bracketing search if they wander.
    """

    # Find the currents of both output branches at one split
    def mismatch(split):
        tail_node, tail, first, second, n1, n2 = input_pair(tables, design, vin, vref, bias_gate, split,
                                                            state.get("tail_node", vref - 0.7))
        source = drain_current(tables, design, "MO1", vin - n1, vin - eo)
        mirrored = state.get("mirrored", 4 * second)
        for _ in range(MIRROR_PASSES):
            nd = diode(tables, design, "MND", mirrored)
            mirrored = drain_current(tables, design, "MO2", vin - n2, vin - nd)
        sink = drain_current(tables, design, "MNO", nd, eo)
        state.update(tail_node=tail_node, tail=tail, first=first, second=second, n1=n1, n2=n2, nd=nd,
                     source=source, mirrored=mirrored, sink=sink, split=split)
        return math.log(source / sink)

    # Step by secants from the last split
    low, high = SPLIT_LIMITS
    previous = state.get("split", 0.5)
    previous_error = mismatch(previous)
    if abs(previous_error) < SPLIT_TOLERANCE:
        return state
    split = previous + SPLIT_STEP
    for _ in range(SPLIT_ITERATIONS):
        error = mismatch(split)
        if abs(error) < SPLIT_TOLERANCE:
            return state
        if error == previous_error:
            break
        following = split - error * (split - previous) / (error - previous_error)
        if not low < following < high:
            break
        previous, previous_error, split = split, error, following

    # Fall back on a bracketing search
    if mismatch(low) * mismatch(high) > 0:
        raise ModelError(f"the OTA cannot balance with EO at {eo:.3f} V: MO1 and MNO differ "
                         f"at either end of the split")
    mismatch(brentq(mismatch, low, high, xtol=1e-9))
    return state


# Solve the error amplifier's DC state
def operating_point(design, tables, vin, vref, ibias, pg, sense_current, variant=Variant(), state=None):
    """Return the Solution of the error amplifier at a gate voltage PG.

    The loop model sets PG from the pass device's load and hands over the
    current that MS feeds into PG. The OTA's own input settles where its two
    output branches balance, which gives VFB and so the regulator's output.
    A state dict from an earlier solve starts the search near its answer.
    """
    state = {} if state is None else state
    # Bias diode and floor current
    bias_gate = diode(tables, design, "MBD", ibias)
    floor = 0.0
    n1 = state.get("n1", vin - diode(tables, design, "ML1", ibias / 2))
    for _ in range(FLOOR_PASSES):
        if variant.floor:
            floor = drain_current(tables, design, "MF", vin - n1, vin - pg)

        # Buffer and OTA output
        buffer = floor + sense_current
        eo = pg - gate_voltage(tables, design, "MB", buffer, pg)
        balance(tables, design, vin, vref, bias_gate, eo, state)
        moved, n1 = abs(state["n1"] - n1), state["n1"]
        if moved < FLOOR_TOLERANCE:
            break

    # Input pair's gate
    vfb = state["tail_node"] + gate_voltage(tables, design, "M1", state["first"], state["n1"] - state["tail_node"],
                                            state["tail_node"])
    nodes = {"VIN": vin, "VREF": vref, "IBIAS": bias_gate, "TAIL": state["tail_node"], "N1": state["n1"],
             "N2": state["n2"], "ND": state["nd"], "EO": eo, "PG": pg, "VFB": vfb, "Z": vin, "ZR": vin}
    currents = {"MBD": ibias, "MT": state["tail"], "M1": state["first"], "M2": state["second"],
                "ML1": state["first"], "ML2": state["second"], "MO1": state["source"], "MO2": state["mirrored"],
                "MND": state["mirrored"], "MNO": state["sink"], "MB": buffer, "MF": floor, "MZ": 0.0}
    if not variant.floor:
        del currents["MF"]
    return Solution(nodes, currents, _points(design, tables, nodes, currents, variant))


# Evaluate every transistor at its bias
def _points(design, tables, nodes, currents, variant):
    points = {}
    for name, wiring in variant.wiring().items():
        if not name.startswith("M"):
            continue
        drain, gate, source, bulk = wiring
        kind, width, length = mos(design, name)
        sign = 1 if kind.endswith("nmos") else -1
        voltage = {node: nodes.get(node, 0.0) for node in (drain, gate, source, bulk)}
        vgs = sign * (voltage[gate] - voltage[source])
        vds = sign * (voltage[drain] - voltage[source])
        vsb = sign * (voltage[source] - voltage[bulk])
        if name == "MZ":
            points[name] = zero_drain_point(tables[kind], design[name], vgs, vsb)
        else:
            points[name] = devices.point(tables[kind], name, kind, width, length, vgs, vds, vsb)
    return points


# Evaluate MZ at zero drain voltage
def zero_drain_point(table, device, vgs, vsb):
    """Return MZ's Point: its channel conductance at VDS = 0, no gm, capacitances at the first VDS node.

    At VDS = 0 the drain current is zero whatever the gate does, so MZ has
    no transconductance; its channel conductance comes from the tables'
    zero-VDS sweep at MZ's own finger width.
    """
    first_vds = float(table.table.grid["vds_v"][0])
    point = devices.point(table, device.name, device.kind, device.width_um, device.length_um, vgs, first_vds, vsb)
    point.vds, point.id, point.gm, point.gmb = 0.0, 0.0, 0.0, 0.0
    point.gds = devices.channel_conductance(table, device.fingers, device.finger_width_um, device.length_um, vgs,
                                            vsb)
    return point
