"""Bench measures on ideal stand-ins

Each case runs a sign-off bench of benches/ in batch ngspice, one thread a
run, with an ideal stand-in for ldo from tests/cases in place of the block,
and compares its printed figures with a hand figure of the stand-in. The
deck is assembled as signoff assembles it: the bench's own lines, with the
corner's parameters and the cell added after the title.
"""

import math
import os
import re
import subprocess

import pytest

from tests.conftest import CASES, ROOT

BENCHES = ROOT / "benches"

# Agreement of a figure with its hand figure, in the figure's unit
TOLERANCE = 1e-3

# Regulated output of every stand-in, in volts
OUTPUT = 1.8

# Bench stimuli, as the decks and their rows state them
LOAD_BEFORE = 50e-6
LOAD_AFTER = 10e-3
LINE_STEP = 0.6
LINE_EDGE = 6e-6


# Assemble and run one deck
def run_bench(bench, standin, parameters, folder):
    """Run benches/BENCH.sp with tests/cases/STANDIN.sp as ldo; return ngspice's output."""
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines(keepends=True)
    added = [f".param {name} = {value}\n" for name, value in parameters.items()]
    if standin:
        added.append(f".include {CASES / standin}.sp\n")
    deck = folder / "deck.sp"
    deck.write_text("".join(lines[:1] + added + lines[1:]))

    # Run in batch, one thread
    print(f"  {bench} with {standin or 'no cell'}, {parameters}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


# Parse the printed figures
def figures(output):
    """Return the 'name = number' lines that the bench echoes, by name."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S*)$", output, re.MULTILINE):
        found[name] = float(value) if value else None
    return found


# Check one figure against its hand value
def assert_figure(output, name, hand):
    read = figures(output).get(name)
    assert read is not None, f"{name} not printed\n{output}"
    assert read == pytest.approx(hand, abs=TOLERANCE), f"{name} = {read}, hand figure {hand}"
    print(f"  {name} = {read:.4f}, hand figure {hand:.4f}")


# Check that a run prints no number for a figure
def assert_void(output, name):
    read = figures(output).get(name)
    assert read is None, f"{name} = {read} printed where the run must be void"
    assert re.search(r"error", output, re.IGNORECASE), f"no error in a void run\n{output}"
    print(f"  {name} void, as it must be")


# Dropout

@pytest.mark.parametrize("headroom, rail", [(0.15, 3.0), (0.15, 3.6), (0.3, 3.3)])
def test_dropout_reads_the_headroom(tmp_path, headroom, rail):
    output = run_bench("dropout", "standin_headroom",
                       {"vdd": rail, "headroom": headroom, "floor_fraction": 0.979}, tmp_path)
    assert_figure(output, "dropout", headroom * 1000)


def test_output_just_short_of_the_two_percent_point_voids_the_run(tmp_path):
    output = run_bench("dropout", "standin_headroom",
                       {"vdd": 3.0, "headroom": 0.15, "floor_fraction": 0.981}, tmp_path)
    assert_void(output, "dropout")


def test_dropout_without_the_cell_prints_nothing(tmp_path):
    output = run_bench("dropout", None, {"vdd": 3.0}, tmp_path)
    assert_void(output, "dropout")


# Supply rejection

def line_loss_db(gain, zero_hz, frequency):
    """Return -20 log10 |gain (1 + j f / zero_hz)|."""
    return -20 * math.log10(gain * math.hypot(1, frequency / zero_hz))


@pytest.mark.parametrize("gain, zero_hz", [(1e-3, 300.0), (2.0, 1e12)])
def test_psrr_reads_the_line_transfer(tmp_path, gain, zero_hz):
    output = run_bench("psrr", "standin_line",
                       {"vdd": 3.3, "iload": 1e-3, "line_gain": gain, "zero_hz": zero_hz}, tmp_path)

    # An output that moves more than the input reads negative
    assert_figure(output, "psrr_100hz", line_loss_db(gain, zero_hz, 100))
    assert_figure(output, "psrr_1khz", line_loss_db(gain, zero_hz, 1e3))


def test_psrr_with_a_garbled_cell_prints_nothing(tmp_path):
    output = run_bench("psrr", "standin_line", {"vdd": 3.3, "iload": 1e-3, "line_gain": 1e-3}, tmp_path)
    for name in ("psrr_100hz", "psrr_1khz"):
        assert_void(output, name)


# Load step

@pytest.mark.parametrize("esr", [0.01, 0.5])
def test_undershoot_reads_the_output_resistance(tmp_path, esr):
    rout = 1.0
    output = run_bench("load_step", "standin_output_resistance", {"vdd": 3.3, "esr": esr, "rout": rout},
                       tmp_path)
    assert_figure(output, "undershoot", (LOAD_AFTER - LOAD_BEFORE) * rout * 1000)


@pytest.mark.parametrize("early, late, time_us", [(1.78, 1.79, 8.0), (1.79, 1.78, 28.0)])
def test_undershoot_is_the_lowest_point_in_either_order(tmp_path, early, late, time_us):
    output = run_bench("load_step", "standin_waveform", {"vdd": 3.3, "esr": 0.01, "early": early,
                                                        "late": late}, tmp_path)
    assert_figure(output, "undershoot", (OUTPUT - min(early, late)) * 1000)
    assert_figure(output, "undershoot_time_us", time_us)


# Line step

@pytest.mark.parametrize("iload", [0, 1e-2])
@pytest.mark.parametrize("zero_hz", [1e12, 1e4])
def test_overshoot_reads_the_line_transfer(tmp_path, zero_hz, iload):
    gain = 0.01
    output = run_bench("line_step", "standin_line", {"iload": iload, "line_gain": gain, "zero_hz": zero_hz},
                       tmp_path)

    # Add the zero's share while the edge lasts
    slope = LINE_STEP / LINE_EDGE
    assert_figure(output, "overshoot", gain * (LINE_STEP + slope / (2 * math.pi * zero_hz)) * 1000)


@pytest.mark.parametrize("iload", [0, 1e-2])
@pytest.mark.parametrize("early, late, time_us", [(1.806, 1.803, 8.0), (1.803, 1.806, 28.0)])
def test_overshoot_is_the_highest_point_in_either_order(tmp_path, early, late, time_us, iload):
    output = run_bench("line_step", "standin_waveform", {"iload": iload, "early": early, "late": late},
                       tmp_path)
    assert_figure(output, "overshoot", (max(early, late) - OUTPUT) * 1000)
    assert_figure(output, "overshoot_time_us", time_us)
