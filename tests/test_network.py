"""Small-signal network solver

Checks the network of the circuit models against closed forms: a divider and
an RC section, the poles and zeros of a ladder, a transconductance stage, and
the Tian combination of the model's probe on loops whose gain is known,
including a break whose two sides load each other.
"""

import cmath
import math

import numpy as np
import pytest

from nitsize import loopgain
from nitsize.models.network import Network, NetworkError


# Build an RC ladder driven by a source
def ladder():
    network = Network()
    network.voltage_source("v", "in", "0")
    network.conductance("in", "a", 1e-3)
    network.capacitance("a", "0", 1e-6)
    network.conductance("a", "b", 1e-4)
    network.capacitance("b", "0", 1e-9)
    return network


def test_rc_section_matches_closed_form():
    network = ladder()
    frequencies = np.array([1.0, 10.0, 159.0, 1e4])
    (run,) = network.solve(frequencies, [network.excitation(voltages={"v": 1.0})])
    for frequency, value in zip(frequencies, run[:, network.index("b")]):
        s = 2j * math.pi * frequency
        za = 1 / (1e-3)
        zb = 1 / 1e-4 + 1 / (s * 1e-9)
        shunt = 1 / (s * 1e-6 + 1 / zb)
        expected = shunt / (za + shunt) * (1 / (s * 1e-9)) / zb
        print(f"RC ladder at {frequency:g} Hz: {abs(value):.6g} against {abs(expected):.6g}")
        assert value == pytest.approx(expected, rel=1e-9)


def test_source_current_flows_from_plus_through_the_source():
    network = Network()
    network.voltage_source("v", "in", "0")
    network.conductance("in", "0", 1e-3)
    (run,) = network.solve([1.0], [network.excitation(voltages={"v": 2.0})])
    print(f"i(v) = {run[0, network.index('i(v)')].real:g} A")
    assert run[0, network.index("i(v)")] == pytest.approx(-2e-3)


def test_current_source_drives_into_its_minus_node():
    network = Network()
    network.current_source("i", "0", "a")
    network.conductance("a", "0", 1e-3)
    (run,) = network.solve([1.0], [network.excitation(currents={"i": 1e-3})])
    assert run[0, network.index("a")] == pytest.approx(1.0)


def test_poles_and_zeros_of_the_ladder():
    network = ladder()
    poles = np.sort(-network.poles().real)
    zeros = network.zeros("v", "a")
    conductance = np.array([[1e-3 + 1e-4, -1e-4], [-1e-4, 1e-4]])
    capacitance = np.diag([1e-6, 1e-9])
    expected = np.sort(np.linalg.eigvals(np.linalg.solve(capacitance, conductance)).real) / (2 * math.pi)
    print(f"poles {poles} Hz, expected {expected} Hz; zero {zeros} Hz")
    assert poles == pytest.approx(expected, rel=1e-9)
    assert len(zeros) == 1 and -zeros[0].real == pytest.approx(1e-4 / 1e-9 / (2 * math.pi), rel=1e-9)


def test_transconductance_sinks_current_from_its_first_node():
    network = Network()
    network.voltage_source("v", "g", "0")
    network.transconductance("d", "0", "g", "0", 1e-3)
    network.conductance("d", "0", 1e-4)
    (run,) = network.solve([1.0], [network.excitation(voltages={"v": 1.0})])
    print(f"common-source gain {run[0, network.index('d')].real:g}")
    assert run[0, network.index("d")] == pytest.approx(-10.0)


@pytest.mark.parametrize("value", [-1.0, float("nan"), float("inf")])
def test_bad_element_is_refused(value):
    with pytest.raises(NetworkError):
        Network().conductance("a", "0", value)


def test_floating_node_is_refused():
    network = Network()
    network.voltage_source("v", "in", "0")
    network.capacitance("in", "a", 1e-12)
    network.conductance("b", "c", 1e-3)
    with pytest.raises(NetworkError, match="singular"):
        network.solve([0.0], [network.excitation(voltages={"v": 1.0})])


def test_unknown_source_is_refused():
    with pytest.raises(NetworkError, match="no voltage source w"):
        ladder().excitation(voltages={"w": 1.0})


# Build a one-pole loop broken by the model's probe
def probed_loop(gm, load, sense_load):
    """An inverting transconductor from x to y, a load at each, broken between y and x."""
    network = Network()
    network.transconductance("y", "0", "x", "0", gm)
    network.conductance("y", "0", load[0])
    network.capacitance("y", "0", load[1])
    network.conductance("x", "0", sense_load)
    network.voltage_source("vy", "y", "ny")
    network.current_source("iinj", "0", "ny")
    network.voltage_source("vinj", "nx", "ny")
    network.voltage_source("vx", "nx", "x")
    return network


@pytest.mark.parametrize("sense_load", [0.0, 1e-6, 1e-3])
def test_tian_combination_gives_the_return_ratio(sense_load):
    gm, conductance, capacitance = 1e-3, 1e-6, 1e-9
    network = probed_loop(gm, (conductance, capacitance), sense_load)
    frequencies = np.logspace(0, 9, 91)
    voltage_run, current_run = network.solve(frequencies, [network.excitation(voltages={"vinj": 1.0}),
                                                           network.excitation(currents={"iinj": 1.0})])
    sweep = loopgain.Sweep(list(frequencies), list(voltage_run[:, network.index("ny")]),
                           list(voltage_run[:, network.index("nx")]), list(current_run[:, network.index("i(vy)")]),
                           list(current_run[:, network.index("i(vx)")]))
    loop = loopgain.combine(sweep)

    # Compare with gm times the whole load at the joined node
    for frequency, value in zip(frequencies[::30], loop[::30]):
        s = 2j * math.pi * frequency
        expected = gm / (conductance + sense_load + s * capacitance)
        print(f"sense load {sense_load:g} S at {frequency:g} Hz: T = {abs(value):.6g} "
              f"at {math.degrees(cmath.phase(value)):.2f} deg, expected {abs(expected):.6g}")
        assert value == pytest.approx(expected, rel=1e-6)
