"""Loop model of the LDO regulator"""

import dataclasses
import itertools
import math
from dataclasses import dataclass

import numpy as np

from nitsize import loopgain
from nitsize.models import devices, layout, symmetrical_ota
from nitsize.models.devices import ModelError
from nitsize.models.network import Network, NetworkError

# Output of the benches: capacitor, reference and bias pin
OUTPUT_CAPACITANCE = 1e-6
REFERENCE_V = 1.2

# Sections that stand for one resistor's distributed substrate capacitance
RESISTOR_SECTIONS = 2

# Frequency grid of the loop: the stb bench's span at 4 points a decade,
# with REFINE more points inside each step where the gain crosses 1. Against
# 10 points a decade and 16 more at the crossing, the margin moved by at most
# 0.008 deg over the five corners, the pm row's loads and ESRs and the loads
# between.
FREQUENCIES = np.logspace(-3, 9, 12 * 4 + 1)
REFINE = 10

# Frequencies of the supply rejection, as the psrr bench reads it
PSRR_FREQUENCIES = (100.0, 1000.0)

# Passive corners and rails that the optimiser crosses with the table corners
PASSIVE_CORNERS = ("typ", "bcs", "wcs")
RAILS = (3.0, 3.6)

# Passes of the DC solve between the pass device and the error amplifier,
# at most, stopping once the output moves less than DC_TOLERANCE
DC_PASSES = 2
DC_TOLERANCE = 1e-4

# Half width of a search of MS's current about a guess, in its logarithm
SENSE_BRACKET = 0.02

# Devices whose gate shift leaves the DC state alone, since they carry no
# DC current
NO_CURRENT = ("MZ",)

# Nets of a drawn cell's table that the loop holds at AC ground
GROUNDED_NETS = ("VSS", "VREF")


@dataclass
class Loop:
    """Loop gain of one load and ESR."""

    iload: float
    esr: float
    pm: float
    crossover_hz: float
    loop_gain_db: float
    frequencies: np.ndarray = None
    gain: np.ndarray = None


@dataclass
class State:
    """DC state of the regulator at one load."""

    iload: float
    vout: float
    pg: float
    sense_current: float
    amplifier: symmetrical_ota.Solution
    points: dict


class Regulator:
    """The regulator at one corner: its DC states, loop gains and supply rejection."""

    def __init__(self, design, corner, tables, passives, variant=symmetrical_ota.Variant(), vin=None, shared=None,
                 shifts=None, drawn=None, loads=()):
        """Build the regulator at a corner.

        shared, if given, is a dict that keeps the DC states for Regulators
        that differ in capacitors only. shifts raises the named devices'
        gates by their values in V. drawn, a parasitic table of the drawn
        error amplifier (nitsize.parasitics), gives the model its form after
        extraction. loads are solved together with the first load asked for,
        which costs little more than that one alone.
        """
        self.design = design
        self.corner = corner
        self.tables = tables
        self.passives = passives
        self.variant = variant
        self.vin = corner.vdd if vin is None else vin
        self.shifts = dict(shifts or {})
        self.drawn = drawn
        self.loads = tuple(loads)
        shared = {} if shared is None else shared
        self._states = shared.setdefault("states", {})
        self._starts = shared.setdefault("starts", {})
        self._loops = {}
        self._shifted = {}
        self._origin = None

    # Build the same regulator with shifted gates
    def shifted(self, shifts):
        """Return this regulator with the named devices' gates raised by their values in V, kept once.

        Its DC solves start from this one's answers at the same loads. A
        shift of a device that carries no DC current reuses this regulator's
        DC states.
        """
        key = tuple(sorted(shifts.items()))
        if key not in self._shifted:
            other = Regulator(self.design, self.corner, self.tables, self.passives, self.variant, self.vin, None,
                              {**self.shifts, **shifts}, self.drawn)
            other._origin = self
            self._shifted[key] = other
        return self._shifted[key]

    # Solve the DC states of shifted copies together
    def solve_shifted(self, iloads, shifts):
        """Solve the states of the shifted copies (a list of shifts dicts) at the loads in one batch."""
        wanted = []
        for variant in shifts:
            other = self.shifted(variant)
            if set(variant) <= set(NO_CURRENT):
                continue
            wanted += [(other, iload) for iload in iloads if iload not in other._states]
        if not wanted:
            return
        for iload in sorted({iload for _, iload in wanted}):
            self.state(iload)
        names = sorted({name for other, _ in wanted for name in other.shifts})
        found = self._solve([iload for _, iload in wanted],
                            {name: np.array([other.shifts.get(name, 0.0) for other, _ in wanted]) for name in names},
                            [self._starts.get(iload) for _, iload in wanted])
        for (other, iload), (state, start) in zip(wanted, found):
            other._states[iload] = state
            other._starts[iload] = start

    # Read a resistor: its whole resistance and its capacitance to the bulk
    def resistor(self, name):
        device = self.design[name]
        ohms, end_farads = self.passives.resistor(device.kind, device.width_um, device.length_um,
                                                  self._drawn_resistor(name))
        return ohms * device.segments, 2 * end_farads * device.segments

    # Tell whether a resistor comes from the drawn cell
    def _drawn_resistor(self, name):
        return self.drawn is not None and name in symmetrical_ota.LAG_PAIRS[self.variant.lag]

    # Read a capacitor
    def capacitor(self, name):
        device = self.design[name]
        return self.passives.capacitor(device.width_um, device.length_um)

    # Solve several loads together
    def prepare(self, iloads):
        """Solve the DC states of the loads not yet solved in one batch."""
        wanted = [iload for iload in dict.fromkeys(iloads) if iload not in self._states]
        if wanted:
            self._keep(wanted + [load for load in self.loads if load not in self._states and load not in wanted])

    # Find the DC state at one load
    def state(self, iload):
        """Return the State at a load, solved once and kept, with the regulator's other loads."""
        if iload in self._states:
            return self._states[iload]
        if self._origin is not None and set(self.shifts) <= set(NO_CURRENT):
            return self._restate(iload)
        self._keep([iload] + [load for load in self.loads if load not in self._states and load != iload])
        return self._states[iload]

    # Solve loads in one batch and keep their states
    def _keep(self, wanted):
        if self._origin is not None:
            self._origin.state(wanted[0])
            starts = self._origin._starts
        else:
            starts = self._starts
        found = self._solve(wanted, {name: np.full(len(wanted), volts) for name, volts in self.shifts.items()},
                            [nearest(starts, load) for load in wanted])
        for load, (state, start) in zip(wanted, found):
            self._states[load] = state
            self._starts[load] = start

    # Solve the DC states of several loads at once
    def _solve(self, iloads, shifts, starts):
        """Return [(State, start)] at the loads, each solve with its own shifts (arrays) and start (or None).

        A start is the solve's answers, kept to start a later solve near
        them. The solves start from their starts only where every one has
        one, and otherwise from the circuit's own first guesses.
        """
        vin, design, tables = self.vin, self.design, self.tables
        iloads = np.array(iloads, dtype=float)
        count = len(iloads)
        upper, _ = self.resistor("R1")
        lower, _ = self.resistor("R2")
        guess = {}
        if all(start is not None for start in starts):
            guess = {key: np.array([start[key] for start in starts]) for key in starts[0]}
        vout = guess.pop("vout", np.full(count, REFERENCE_V * (upper + lower) / lower))
        for _ in range(DC_PASSES):
            # Pass device's gate drive for the load and the divider
            pass_current = iloads + vout / (upper + lower)
            pg = vin - symmetrical_ota.gate_voltage(tables, design, "MP", pass_current, vin - vout, shifts=shifts)
            sense = self.sense_current(pg, pass_current, shifts, guess.get("sense"))
            guess["sense"] = sense

            # Error amplifier, whose input sets the output
            amplifier = symmetrical_ota.operating_point(design, tables, vin, REFERENCE_V, design.ibias_a, pg,
                                                        sense, self.variant, guess, shifts)
            solved = amplifier.nodes["VFB"] * (upper + lower) / lower
            moved, vout = np.abs(solved - vout), solved
            if np.all(moved < DC_TOLERANCE):
                break

        # Evaluate the pass devices
        rs, _ = self.resistor("RS")
        kind, width, length = symmetrical_ota.mos(design, "MP")
        drive = vin - pg + symmetrical_ota.boost(design, shifts, "MP")
        passes = devices.points(tables[kind], "MP", kind, width, length, drive, vin - vout, 0.0)
        kind, width, length = symmetrical_ota.mos(design, "MS")
        gate_source = vin - sense * rs - pg
        drive = gate_source + symmetrical_ota.boost(design, shifts, "MS")
        senses = devices.points(tables[kind], "MS", kind, width, length, drive, gate_source, sense * rs)

        # Split the arrays into one state a load
        found = []
        for index, iload in enumerate(iloads):
            solution = symmetrical_ota.single(amplifier, index)
            points = dict(solution.points, MP=passes[index], MS=senses[index])
            start = {key: float(values[index]) for key, values in guess.items()}
            start["vout"] = float(vout[index])
            found.append((State(float(iload), float(vout[index]), float(pg[index]), float(sense[index]), solution,
                                points), start))
        return found

    # Take the origin's state with the shifted devices evaluated again
    def _restate(self, iload):
        origin = self._origin.state(iload)
        solution = origin.amplifier
        nodes = {node: np.array([value]) for node, value in solution.nodes.items()}
        shifts = {name: np.array([volts]) for name, volts in self.shifts.items()}
        changed = symmetrical_ota.points(self.design, self.tables, nodes, self.variant, shifts, names=set(self.shifts))
        points = dict(origin.points, **{name: found[0] for name, found in changed.items()})
        amplifier = symmetrical_ota.Solution(solution.nodes, solution.currents,
                                             {name: points[name] for name in solution.points})
        state = State(iload, origin.vout, origin.pg, origin.sense_current, amplifier, points)
        self._states[iload] = state
        return state

    # Solve MS's current under its degeneration
    def sense_current(self, pg, pass_current, shifts=None, guess=None):
        """Return the currents of the diode-connected MS with RS between VIN and its source, arrays.

        A guess of the currents narrows each search to a few percent around
        it, where it brackets the answer.
        """
        rs, _ = self.resistor("RS")
        kind, width, length = symmetrical_ota.mos(self.design, "MS")
        table = self.tables[kind]
        drive = self.vin - pg
        ratio = self.design["MP"].width_um / width
        added = symmetrical_ota.boost(self.design, shifts, "MS")

        # Find where RS's drop and MS's gate drive add up to VIN - PG
        def excess(logarithm):
            current = np.exp(logarithm)
            drop = current * rs
            gate_source = devices.solve_vgs(table, width, length, current, vsb=drop, diode=True, drain_offset=added,
                                            name="MS")
            return drop + gate_source - added - drive

        high = np.log(1.01 * pass_current / ratio)
        low = high - math.log(1e4)
        if guess is not None:
            narrow_low = np.maximum(low, np.log(guess) - SENSE_BRACKET)
            narrow_high = np.minimum(high, np.log(guess) + SENSE_BRACKET)
            inside = (excess(narrow_low) <= 0) & (excess(narrow_high) >= 0)
            low, high = np.where(inside, narrow_low, low), np.where(inside, narrow_high, high)
        at_low, at_high = excess(low), excess(high)
        outside = (at_high < 0) | (at_low > 0)
        if outside.any():
            index = int(np.argmax(outside))
            raise ModelError(f"MS carries no current between {math.exp(low[index]):.3g} A and "
                             f"{math.exp(high[index]):.3g} A with VIN - PG = {drive[index]:.4f} V")
        return np.exp(devices.falsi(excess, low, high, 1e-9, what="MS's current", values=(at_low, at_high)))

    # Build the small-signal network of one load
    def network(self, iload, esr, probe=True):
        """Return the Network at a load and ESR: the loop broken by the probe, or closed."""
        state = self.state(iload)
        network = Network()
        network.voltage_source("vin", "VIN", "0")
        self._amplifier(network, state)
        self._pass_devices(network, state)
        self._output(network, esr, probe)
        return network

    # Stamp the error amplifier
    def _amplifier(self, network, state):
        ac_node = {"VREF": "0"}
        for name, nodes in self.variant.wiring().items():
            nodes = [ac_node.get(node, node) for node in nodes]
            if name.startswith("M") and self.drawn is not None:
                point = state.points[name]
                geometry = layout.junctions(self.drawn, self.design[name])
                layout.stamp(network, point, self.tables[point.kind], geometry, *nodes)
            elif name.startswith("M"):
                devices.stamp(network, state.points[name], *nodes)
            elif name.startswith("R"):
                self._resistor(network, name, *nodes)
            else:
                network.capacitance(*nodes, self.capacitor(name))
        # Leave out the links of a longer drawn string than this one's
        if self.drawn is not None:
            links = tuple(f"{name}_" for name in symmetrical_ota.LAG_PAIRS[self.variant.lag] if name.startswith("R"))
            layout.stamp_wiring(network, self.drawn, GROUNDED_NETS, optional=links)

    # Stamp MP, MS and RS
    def _pass_devices(self, network, state):
        devices.stamp(network, state.points["MP"], "VOUT", "PG", "VIN", "VIN")
        devices.stamp(network, state.points["MS"], "PG", "PG", "SN", "VIN")
        self._resistor(network, "RS", "VIN", "SN")

    # Stamp the divider, the output and the probe
    def _output(self, network, esr, probe):
        sense = "VSENSE" if probe else "VOUT"
        self._resistor(network, "R1", sense, "VFB")
        self._resistor(network, "R2", "VFB", "0")
        network.capacitance("VOUT", "NESR", OUTPUT_CAPACITANCE)
        network.conductance("NESR", "0", 1 / esr)
        if probe:
            network.voltage_source("vy", "VOUT", "NY")
            network.current_source("iinj", "0", "NY")
            network.voltage_source("vinj", "NX", "NY")
            network.voltage_source("vx", "NX", "VSENSE")

    # Stamp one resistor in sections, its substrate capacitance at their ends
    def _resistor(self, network, name, a, b):
        """Stamp a resistor in RESISTOR_SECTIONS sections, or in its segments where it is drawn.

        A drawn resistor's segments meet at the nets RZ_1, RZ_2 and so on,
        as in the schematic, where the parasitic table's entries land.
        """
        ohms, farads = self.resistor(name)
        if self._drawn_resistor(name):
            sections = self.design[name].segments
            inner = [f"{name}_{index}" for index in range(1, sections)]
        else:
            sections = RESISTOR_SECTIONS
            inner = [f"{name}.{index}" for index in range(1, sections)]
        nodes = [a] + inner + [b]
        for index in range(sections):
            network.conductance(nodes[index], nodes[index + 1], sections / ohms)
            for node in nodes[index:index + 2]:
                network.capacitance(node, "0", farads / sections / 2)

    # Find the loop gain at one load and ESR
    def loop(self, iload, esr, keep_curve=False):
        """Return the Loop at a load and ESR, read as nitsize.loopgain reads the stb bench."""
        if (iload, esr) in self._loops and not keep_curve:
            return self._loops[iload, esr]
        network = self.network(iload, esr, probe=True)
        frequencies = FREQUENCIES
        gain = self._loop_gain(network, frequencies, iload, esr)

        # Add points where the gain crosses 1, so that the crossing is read
        # as finely as the bench's 50 points a decade read it
        crossing = np.nonzero(np.diff(np.sign(np.abs(gain) - 1.0)))[0]
        if len(crossing):
            added = np.concatenate([np.logspace(np.log10(frequencies[index]), np.log10(frequencies[index + 1]),
                                                REFINE + 2)[1:-1] for index in crossing])
            frequencies = np.concatenate([frequencies, added])
            gain = np.concatenate([gain, self._loop_gain(network, added, iload, esr)])
            order = np.argsort(frequencies)
            frequencies, gain = frequencies[order], gain[order]
        try:
            pm, crossover, low_gain = loopgain.margin(list(frequencies), list(gain))
        except loopgain.LoopGainError as error:
            raise ModelError(f"{self.corner.name}, {iload:g} A, ESR {esr:g} Ohm: {error}") from None
        loop = Loop(iload, esr, pm, crossover, low_gain, frequencies if keep_curve else None,
                    gain if keep_curve else None)
        self._loops[iload, esr] = loop
        return loop

    # Solve the probe's two runs and combine them
    def _loop_gain(self, network, frequencies, iload, esr):
        """Return the loop gain at frequencies by Tian's formula, as the bench's reader combines it."""
        try:
            voltage_run, current_run = network.solve(
                frequencies, [network.excitation(voltages={"vinj": 1.0}), network.excitation(currents={"iinj": 1.0})])
        except NetworkError as error:
            raise ModelError(f"{self.corner.name}, {iload:g} A, ESR {esr:g} Ohm: {error}") from None
        v_ny, v_nx = voltage_run[:, network.index("NY")], voltage_run[:, network.index("NX")]
        i_vy, i_vx = current_run[:, network.index("i(vy)")], current_run[:, network.index("i(vx)")]
        return (v_ny * i_vy - v_nx * i_vx) / (2 * v_nx * i_vx - v_ny * i_vx - i_vy * v_nx)

    # Find the loop's poles and zeros
    def roots(self, iload, esr):
        """Return the poles and zeros in Hz of the loop broken at VSENSE, driven there.

        VSENSE is driven by a voltage source and VOUT keeps its own load and
        the divider's, which is how the loop sees itself at the break.
        """
        state = self.state(iload)
        network = Network()
        network.voltage_source("vin", "VIN", "0")
        self._amplifier(network, state)
        self._pass_devices(network, state)
        self._resistor(network, "R1", "VSENSE", "VFB")
        self._resistor(network, "R2", "VFB", "0")
        network.capacitance("VOUT", "NESR", OUTPUT_CAPACITANCE)
        network.conductance("NESR", "0", 1 / esr)

        # Load VOUT with a copy of the divider, as the closed loop does
        upper, _ = self.resistor("R1")
        lower, _ = self.resistor("R2")
        network.conductance("VOUT", "0", 1 / (upper + lower))
        network.voltage_source("vsense", "VSENSE", "0")
        poles = network.poles()
        zeros = network.zeros("vsense", "VOUT")
        return poles, zeros

    # Find the supply rejection at one load
    def psrr(self, iload=1e-3, esr=0.01):
        """Return {frequency: PSRR in dB} at PSRR_FREQUENCIES, the loop closed."""
        network = self.network(iload, esr, probe=False)
        (run,) = network.solve(PSRR_FREQUENCIES, [network.excitation(voltages={"vin": 1.0})])
        return {frequency: -20 * math.log10(abs(value))
                for frequency, value in zip(PSRR_FREQUENCIES, run[:, network.index("VOUT")])}


# Find the start of the nearest load solved
def nearest(starts, iload):
    """Return the start kept for the load, or for the solved load nearest it on a log scale, or None."""
    if iload in starts:
        return starts[iload]
    if not starts:
        return None
    distance = lambda load: abs(math.log((load + 1e-7) / (iload + 1e-7)))  # noqa: E731
    return starts[min(starts, key=lambda load: (distance(load), load))]


# Build the regulator at a named corner
def regulator_at(design, corner, tables_folder="build/tables", variant=symmetrical_ota.Variant(), vin=None,
                 table_corner=None, drawn=None):
    """Return the Regulator of a design input at a corner of the sign-off configuration.

    corner is a nitsize.config Corner: its process and temperature pick the
    tables (those of table_corner, if given, else its own name), its res and
    cap the passives, its vdd the supply unless vin is given.
    """
    from nitsize.models.passives import Passives
    tables = devices.load_tables(table_corner or corner.name, tables_folder)
    for table in tables.values():
        header = table.table.header
        if header["process"] != corner.process or float(header["temperature_c"]) != float(corner.temp):
            raise ModelError(f"{table.table.path} holds {header['process']} at {header['temperature_c']} C, "
                             f"not the {corner.process} at {corner.temp:g} C of corner {corner.name}")
    return Regulator(design, corner, tables, Passives(corner.res, corner.cap, corner.temp), variant, vin,
                     drawn=drawn)


# List every crossing of the corners
def crossings(corners, passives=PASSIVE_CORNERS, rails=RAILS):
    """Return Corners of every table corner with every resistor and capacitor corner and rail.

    Each holds the name of the table corner it reads as its name's first
    word, for example "ss_hot res_bcs cap_bcs 3.6V"; pass that word to
    regulator_at as table_corner.
    """
    found = []
    for corner in corners:
        for resistor, capacitor, rail in itertools.product(passives, passives, rails):
            found.append(dataclasses.replace(corner, name=f"{corner.name} res_{resistor} cap_{capacitor} {rail:g}V",
                                             res=resistor, cap=capacitor, vdd=rail))
    return found
