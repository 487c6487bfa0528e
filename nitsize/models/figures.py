"""Figures of the regulator beyond its loop gain"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.signal

from nitsize import config, settle
from nitsize.models.devices import ModelError

# Kit file of the 3.3 V devices' mismatch parameters
MISMATCH_FILE = "sg13g2_moshv_mismatch.lib"
MISMATCH_PARAMETER = re.compile(r"^\.param\s+sg13g2_(hv_[np]mos)_(delvto|factuo)_mm\s*=\s*([0-9.eE+-]+)\s*$",
                                re.MULTILINE)

# Devices of the error amplifier that are judged for saturation, and MF,
# which enters triode near no load at 3.6 V on purpose (its drain follows
# PG to within millivolts of VIN when MB is off)
SATURATED = ("MBD", "MT", "M1", "M2", "ML1", "ML2", "MO1", "MO2", "MND", "MNO", "MB", "MF")
TRIODE_NEAR_NO_LOAD = ("MF",)

# Load step of the undershoot row and its edge
STEP_FROM_A = 50e-6
STEP_TO_A = 10e-3
STEP_EDGE_S = 1e-6

# Settle bench: steps per crossover period, hold and window in periods,
# edge as a share of a period
STEPS_PER_PERIOD = 200
HOLD_PERIODS = 6
WINDOW_PERIODS = 10
EDGE_SHARE = 0.01

# Largest condition number of the settle transient's mode basis
MODE_CONDITION = 1e8


@dataclass(frozen=True)
class Mismatch:
    """Pelgrom coefficients of one device kind: threshold in V um, current factor in um."""

    threshold: float
    factor: float


# Read the kit's mismatch coefficients
def mismatch_coefficients(pdk_root=None):
    """Return {device kind: Mismatch} from the kit's sg13g2_moshv_mismatch.lib.

    The kit draws delvto with a deviation of delvto_mm / sqrt(W L) (W and L
    in um) and factuo with factuo_mm / sqrt(W L), one sigma each.
    """
    path = Path(pdk_root or config.pdk_root()) / config.KIT / config.MODELS / MISMATCH_FILE
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot be read ({type(error).__name__})") from None
    found = {}
    for device, name, value in MISMATCH_PARAMETER.findall(text):
        values = found.setdefault(f"sg13_{device}", {})
        if name in values:
            raise ModelError(f"{path}: {name}_mm of sg13_{device} is given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ModelError(f"{path}: {name}_mm of sg13_{device} = {value!r} is not a number") from None
    coefficients = {}
    for kind in ("sg13_hv_nmos", "sg13_hv_pmos"):
        values = found.get(kind, {})
        if set(values) != {"delvto", "factuo"}:
            raise ModelError(f"{path}: no delvto_mm and factuo_mm of {kind}")
        coefficients[kind] = Mismatch(values["delvto"], values["factuo"])
    return coefficients


# Find one sigma of a device's threshold
def threshold_sigma(device, coefficients):
    """Return the kit's Pelgrom deviation of a transistor's threshold in V, delvto_mm / sqrt(W L)."""
    return coefficients[device.kind].threshold / math.sqrt(device.width_um * device.length_um)


# Find the gate shifts of the named devices
def shift_volts(design, names, sigmas, coefficients):
    """Return {device: sigmas of its threshold in V}."""
    return {name: sigmas * threshold_sigma(design[name], coefficients) for name in names}


# List the shifts, each device alone both ways
def shift_variants(volts):
    return [{name: sign * value} for name, value in volts.items() for sign in (1, -1)]


# Find the margin's spread under the threshold shifts
def margin_spread(regulator, iload, esr, names, sigmas, coefficients):
    """Return (spread in deg, {device: largest change in deg}) of a regulator's margin at a load and ESR.

    Each named device has its gate shifted by sigmas of its threshold both
    ways, alone. The larger change of the two is its part, and the root of
    the sum of the squares of the parts is the spread.
    """
    nominal = regulator.loop(iload, esr).pm
    volts = shift_volts(regulator.design, names, sigmas, coefficients)
    regulator.solve_shifted([iload], shift_variants(volts))
    changes = {}
    for name in names:
        changes[name] = max(abs(regulator.shifted({name: sign * volts[name]}).loop(iload, esr).pm - nominal)
                            for sign in (1, -1))
    return math.sqrt(sum(change ** 2 for change in changes.values())), changes


# Find one device's share of the input offset
def _offset_share(point, coefficients, gain):
    """Return the variance in V^2 at the input of one device's mismatch, its current gain to the input pair given."""
    mismatch = coefficients[point.kind]
    area = point.width_um * point.length_um
    threshold = mismatch.threshold / math.sqrt(area)
    factor = mismatch.factor / math.sqrt(area)
    return (gain * point.gm * threshold) ** 2 + (gain * point.id * factor) ** 2


# Find the input offset's deviation
def offset_sigma(points, coefficients):
    """Return one sigma of the OTA's input offset in V, from the devices' points.

    The output current at EO is MO1's less MNO's. A mismatch of a device of
    the ratio mirrors ML1 and MO1 (or ML2 and MO2) moves the EO current by
    gm of MO1 times its threshold error, that is four times gm of ML1,
    which the input pair balances with four times its own gm; one of MND or
    MNO moves it by gm of MNO. Each is referred to the input by that gain
    and added in power with the pair's own. MT, MBD, MB and MF move no
    current into EO at balance.
    """
    pair = points["M1"].gm
    variance = 0.0
    for name in ("M1", "M2"):
        variance += _offset_share(points[name], coefficients, 1.0 / pair)
    for name in ("ML1", "ML2"):
        variance += _offset_share(points[name], coefficients, 1.0 / pair)
    for name in ("MO1", "MO2"):
        ratio = points[name].id / points["ML1" if name == "MO1" else "ML2"].id
        variance += _offset_share(points[name], coefficients, 1.0 / (ratio * pair))
    for name in ("MND", "MNO"):
        ratio = points["MO2"].id / points["ML2"].id
        variance += _offset_share(points[name], coefficients, 1.0 / (ratio * pair))
    return math.sqrt(variance)


# Find the quiescent current
def quiescent_current(state, ibias):
    """Return the current that the regulator draws from VIN at a state, the bias pin's included."""
    currents = state.amplifier.currents
    drawn = ibias + currents["MT"] + currents["MO1"] + currents["MO2"] + currents.get("MF", 0.0)
    return drawn + state.sense_current + state.points["MP"].id


# Find the least saturation margin
def saturation_margin(state, near_no_load=False):
    """Return (margin in V, device) of the least VDS - VDSAT of the error amplifier's devices."""
    least = None
    for name in SATURATED:
        if name not in state.points or (near_no_load and name in TRIODE_NEAR_NO_LOAD):
            continue
        point = state.points[name]
        margin = point.vds - point.vdsat
        if least is None or margin < least[0]:
            least = (margin, name)
    if least is None:
        raise ModelError("no device of the error amplifier to judge for saturation")
    return least


# Estimate the load step's undershoot
def undershoot_estimate(regulator, esr, output_capacitance):
    """Return the undershoot in V of the 50 uA to 10 mA step in 1 us.

    The output capacitor carries the load until the loop, at the crossover
    of the full load, has turned MP on: the charge lost is the step over
    the edge's half and one crossover time constant, plus the ESR's drop.
    """
    crossover = regulator.loop(STEP_TO_A, esr).crossover_hz
    step = STEP_TO_A - STEP_FROM_A
    delay = STEP_EDGE_S / 2 + 1 / (2 * math.pi * crossover)
    return step * esr + step * delay / output_capacitance


# Run the trapezoidal recurrence mode by mode
def _recurrence(propagate, drive, inputs, picked):
    """Return the picked unknowns of x[n + 1] = propagate x[n] + drive inputs[n] from x[0] = 0.

    The recurrence is split into its eigenmodes, each a first-order filter
    run by scipy.signal.lfilter, which is some forty times faster than
    stepping the matrix in Python. A mode basis too ill-conditioned to
    split is stepped directly instead.
    """
    values, vectors = np.linalg.eig(propagate)
    if np.linalg.cond(vectors) < MODE_CONDITION:
        gains = np.linalg.solve(vectors, drive.astype(complex))
        outputs = np.zeros((len(picked), len(inputs) + 1), dtype=complex)
        for value, gain, column in zip(values, gains, vectors.T):
            mode = np.concatenate([[0.0], scipy.signal.lfilter([gain], [1.0, -value], inputs)])
            outputs += column[picked, None] * mode[None, :]
        return [list(row) for row in outputs.real]
    state = np.zeros(len(drive))
    rows = [[0.0] for _ in picked]
    for value in inputs:
        state = propagate @ state + drive * value
        for row, index in zip(rows, picked):
            row.append(state[index])
    return rows


# Simulate the closed loop's response to the settle bench's load step
def settle_share(regulator, iload, esr, crossover_hz, step_a):
    """Return the settle figure left_pct of the bench at a load, from a linear transient of the model.

    The closed loop is integrated by the trapezoidal rule at the bench's
    own step of a two-hundredth of a crossover period, with the load
    stepped up by step_a for six periods and back, and the trace is read
    by nitsize.settle as the bench's post script reads ngspice's.
    """
    network = regulator.network(iload, esr, probe=False)
    network.current_source("iload", "VOUT", "0")
    conductance, capacitance = network.matrices()
    period = 1 / crossover_hz
    step = period / STEPS_PER_PERIOD
    edge = period * EDGE_SHARE
    up, down, end = period / 2, period / 2 + HOLD_PERIODS * period, period / 2 + WINDOW_PERIODS * period
    times = np.arange(0.0, end + step / 2, step)
    load = np.interp(times, [0, up, up + edge, down, down + edge, end], [0, 0, step_a, step_a, 0, 0])

    # Integrate by the trapezoidal rule
    excitation = network.excitation(currents={"iload": 1.0}).real
    forward = 2 * capacitance / step - conductance
    try:
        inverse = np.linalg.inv(2 * capacitance / step + conductance)
    except np.linalg.LinAlgError:
        raise ModelError(f"{regulator.corner.name}, {iload:g} A: the closed loop is singular") from None
    propagate, drive = inverse @ forward, inverse @ excitation
    vout, pg = _recurrence(propagate, drive, load[1:] + load[:-1], [network.index("VOUT"), network.index("PG")])
    if not (np.all(np.isfinite(vout)) and np.all(np.isfinite(pg))):
        raise ModelError(f"{regulator.corner.name}, {iload:g} A: the settle transient diverged")

    # Read the trace as the bench's post script does
    trace = settle.Trace(list(times), vout, pg, list(iload + load))
    try:
        found = settle.edges(trace.load)
        tail = settle.tail_start(trace.time, found.back)
        left = max(settle.share(signal, found, tail, name).left
                   for signal, name in ((trace.vout, "VOUT"), (trace.pg, "PG")))
    except settle.SettleError as error:
        raise ModelError(f"{regulator.corner.name}, {iload:g} A: {error}") from None
    return 100 * left
