"""Loop model of the LDO regulator

Combines the error amplifier of nitsize.models.symmetrical_ota with the pass
device MP, its sense device MS and RS, the divider R1 and R2, the output
capacitor with its ESR, and the load. The DC state comes from the gm/ID
tables, the small-signal network from the devices' points, and the loop is
broken at VSENSE by the same double injection as benches/tian_probe.inc, so
that the model reads as the stb bench does:

    regulator = Regulator(design, corner, tables, passives)
    loop = regulator.loop(iload=1e-3, esr=0.01)
    loop.pm, loop.crossover_hz, loop.loop_gain_db
    poles, zeros = regulator.roots(iload=1e-3, esr=0.01)
    regulator.psrr(iload=1e-3)

Currents are in A, voltages in V, frequencies in Hz.
"""

import dataclasses
import itertools
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from nitsize import loopgain
from nitsize.models import devices, symmetrical_ota
from nitsize.models.devices import ModelError
from nitsize.models.network import Network, NetworkError

# Output of the benches: capacitor, reference and bias pin
OUTPUT_CAPACITANCE = 1e-6
REFERENCE_V = 1.2

# Sections that stand for one resistor's distributed substrate capacitance
RESISTOR_SECTIONS = 2

# Frequency grid of the loop: the stb bench's span at 10 points a decade,
# with REFINE more points inside each decade step where the gain crosses 1
FREQUENCIES = np.logspace(-3, 9, 12 * 10 + 1)
REFINE = 16

# Frequencies of the supply rejection, as the psrr bench reads it
PSRR_FREQUENCIES = (100.0, 1000.0)

# Passive corners and rails that the optimiser crosses with the table corners
PASSIVE_CORNERS = ("typ", "bcs", "wcs")
RAILS = (3.0, 3.6)

# Passes of the DC solve between the pass device and the error amplifier,
# at most, stopping once the output moves less than DC_TOLERANCE
DC_PASSES = 2
DC_TOLERANCE = 1e-4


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

    def __init__(self, design, corner, tables, passives, variant=symmetrical_ota.Variant(), vin=None, shared=None):
        """shared, if given, is a dict that keeps the DC states for Regulators that differ in capacitors only."""
        self.design = design
        self.corner = corner
        self.tables = tables
        self.passives = passives
        self.variant = variant
        self.vin = corner.vdd if vin is None else vin
        shared = {} if shared is None else shared
        self._states = shared.setdefault("states", {})
        self._guess = shared.setdefault("guess", {})
        self._loops = {}

    # Read a resistor: its whole resistance and its capacitance to the bulk
    def resistor(self, name):
        device = self.design[name]
        ohms, end_farads = self.passives.resistor(device.kind, device.width_um, device.length_um)
        return ohms * device.segments, 2 * end_farads * device.segments

    # Read a capacitor
    def capacitor(self, name):
        device = self.design[name]
        return self.passives.capacitor(device.width_um, device.length_um)

    # Solve the DC state at one load
    def state(self, iload):
        """Return the State at a load, solved once and kept."""
        if iload in self._states:
            return self._states[iload]
        vin, design, tables = self.vin, self.design, self.tables
        upper, _ = self.resistor("R1")
        lower, _ = self.resistor("R2")
        guess = self._guess
        vout = guess.get("vout", REFERENCE_V * (upper + lower) / lower)
        for _ in range(DC_PASSES):
            # Pass device's gate drive for the load and the divider
            kind, width, length = symmetrical_ota.mos(design, "MP")
            pass_current = iload + vout / (upper + lower)
            pg = vin - devices.solve_vgs(tables[kind], width, length, pass_current, vds=vin - vout)
            sense = self.sense_current(pg, pass_current)

            # Error amplifier, whose input sets the output
            amplifier = symmetrical_ota.operating_point(design, tables, vin, REFERENCE_V, design.ibias_a, pg,
                                                        sense, self.variant, guess)
            solved = amplifier.nodes["VFB"] * (upper + lower) / lower
            moved, vout = abs(solved - vout), solved
            guess["vout"] = vout
            if moved < DC_TOLERANCE:
                break

        # Evaluate the pass devices
        rs, _ = self.resistor("RS")
        points = dict(amplifier.points)
        kind, width, length = symmetrical_ota.mos(design, "MP")
        points["MP"] = devices.point(tables[kind], "MP", kind, width, length, vin - pg, vin - vout, 0.0)
        kind, width, length = symmetrical_ota.mos(design, "MS")
        gate_source = vin - sense * rs - pg
        points["MS"] = devices.point(tables[kind], "MS", kind, width, length, gate_source, gate_source, sense * rs)
        state = State(iload, vout, pg, sense, amplifier, points)
        self._states[iload] = state
        return state

    # Solve MS's current under its degeneration
    def sense_current(self, pg, pass_current):
        """Return the current of the diode-connected MS with RS between VIN and its source."""
        rs, _ = self.resistor("RS")
        kind, width, length = symmetrical_ota.mos(self.design, "MS")
        table = self.tables[kind]
        drive = self.vin - pg
        ratio = self.design["MP"].width_um / width

        # Find where RS's drop and MS's gate drive add up to VIN - PG
        def excess(logarithm):
            current = math.exp(logarithm)
            drop = current * rs
            return drop + devices.solve_vgs(table, width, length, current, vsb=drop, diode=True) - drive

        high = math.log(1.01 * pass_current / ratio)
        low = high - math.log(1e4)
        if excess(high) < 0 or excess(low) > 0:
            raise ModelError(f"MS carries no current between {math.exp(low):.3g} A and {math.exp(high):.3g} A "
                             f"with VIN - PG = {drive:.4f} V")
        return math.exp(brentq(excess, low, high, xtol=1e-9))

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
            if name.startswith("M"):
                devices.stamp(network, state.points[name], *nodes)
            elif name.startswith("R"):
                self._resistor(network, name, *nodes)
            else:
                network.capacitance(*nodes, self.capacitor(name))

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
        ohms, farads = self.resistor(name)
        nodes = [a] + [f"{name}.{index}" for index in range(1, RESISTOR_SECTIONS)] + [b]
        for index in range(RESISTOR_SECTIONS):
            network.conductance(nodes[index], nodes[index + 1], RESISTOR_SECTIONS / ohms)
            for node in nodes[index:index + 2]:
                network.capacitance(node, "0", farads / RESISTOR_SECTIONS / 2)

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


# Build the regulator at a named corner
def regulator_at(design, corner, tables_folder="build/tables", variant=symmetrical_ota.Variant(), vin=None,
                 table_corner=None):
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
    return Regulator(design, corner, tables, Passives(corner.res, corner.cap, corner.temp), variant, vin)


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
