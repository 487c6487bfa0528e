"""Loop-gain probe and reader

The ngspice cases run each probe_*.sp deck of tests/cases in batch in a folder
of their own, then the reader as signoff runs it. Their margins are checked
against the closed form of a two-pole loop. The pure-Python cases feed the
reader synthetic sweeps at the limits of its rules.
"""

import math
import os
import re
import subprocess
import sys

import pytest

from nitsize import loopgain
from tests.conftest import CASES, ROOT

PROBE = ROOT / "benches" / "tian_probe.inc"

# Agreement of a read margin with its hand figure, in degrees
TOLERANCE_DEG = 0.5

# Sweep of the probe: 1 mHz to 1 GHz, 50 points a decade
FREQUENCIES = [10 ** (-3 + step / 50) for step in range(601)]

# Ratio Zo / Zi of the synthetic break, so that both runs matter
SYNTHETIC_RATIO = 0.5


# Read the deck's parameters
def deck_parameters(name):
    text = (CASES / f"{name}.sp").read_text()
    return {key: float(value) for key, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE)}


# Solve the two-pole loop in closed form
def hand_margin(a0, f1, f2):
    """Return (pm, crossover_hz) of T = a0 / ((1 + s/p1)(1 + s/p2))."""
    p1, p2 = 2 * math.pi * f1, 2 * math.pi * f2

    # Solve |T(jw)| = 1 as a quadratic in w^2
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    c = 1 - a0 ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))

    pm = 180 - math.degrees(math.atan(omega / p1) + math.atan(omega / p2))
    return pm, omega / (2 * math.pi)


# Run one deck in ngspice
def simulate(name, folder):
    """Run tests/cases/NAME.sp in batch in folder; return the folder."""
    deck = folder / "deck.sp"
    deck.write_text((CASES / f"{name}.sp").read_text().replace("$ROOT", str(ROOT)))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, f"{name}: ngspice failed\n{result.stdout}\n{result.stderr}"
    assert (folder / "loopgain.dat").is_file(), f"{name}: ngspice wrote no loopgain.dat"
    return folder


# Run the reader as a post script
def run_reader(folder, *arguments):
    """Run python3 -m nitsize.loopgain from the root with SIGNOFF_DIR set."""
    # Leave out site packages, so that the reader shows it needs the
    # standard library alone, as under signoff's plain python3
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-S", "-m", "nitsize.loopgain", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


# Parse the printed figures
def figures(result):
    assert result.returncode == 0, f"reader failed: {result.stderr}"
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


# Check a refusal
def assert_refused(result, words):
    assert result.returncode != 0
    assert not re.search(r"^pm\b", result.stdout, re.MULTILINE), result.stdout
    message = result.stderr.strip().splitlines()
    assert len(message) == 1, result.stderr
    assert words in message[0], message[0]
    print(f"  refused: {message[0]}")


# Interpolate piecewise-linear knots
def piecewise(knots, x):
    for (x0, y0), (x1, y1) in zip(knots, knots[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError(f"{x} outside the knots")


# Build a loop gain from gain and phase knots
def synthetic_loop(gain_knots, phase_knots):
    """Return T at FREQUENCIES, gain in dB and phase in degrees linear in log f."""
    loop = []
    for frequency in FREQUENCIES:
        position = math.log10(frequency)
        gain = 10 ** (piecewise(gain_knots, position) / 20)
        phase = math.radians(piecewise(phase_knots, position))
        loop.append(gain * complex(math.cos(phase), math.sin(phase)))
    return loop


# Split a loop gain into the probe's two runs
def synthetic_sweep(loop, ratio=SYNTHETIC_RATIO):
    """Return the Sweep that a driver A with Zo / Zi = ratio gives for T."""
    # Invert T = A / (1 + ratio): Tv = A + ratio, Ti = (A + 1) / ratio
    driver = [value * (1 + ratio) for value in loop]
    voltage = [gain + ratio for gain in driver]
    current = [(gain + 1) / ratio for gain in driver]
    ones = [1 + 0j] * len(loop)
    return loopgain.Sweep(list(FREQUENCIES), [-value for value in voltage], ones,
                          [-value for value in current], ones)


# Write a sweep as wrdata does
def write_wrdata(path, sweep):
    lines = []
    for index, frequency in enumerate(sweep.frequencies):
        fields = []
        for vector in (sweep.v_ny, sweep.v_nx, sweep.i_vy, sweep.i_vx):
            fields += [frequency, vector[index].real, vector[index].imag]
        lines.append(" " + "  ".join(f"{value:.8e}" for value in fields) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


# A plain loop for the file cases
def good_sweep():
    return synthetic_sweep(synthetic_loop([(-3, 40), (9, -80)], [(-3, 0), (9, -180)]))



def test_probe_subcircuit_is_the_contract():
    text = PROBE.read_text()
    subcircuit = (".subckt tian_probe y x\nVy y ny dc 0\nIinj 0 ny dc 0 ac 0\n"
                  "Vinj nx ny dc 0 ac 1\nVx nx x dc 0\n.ends\n")
    assert subcircuit in text
    assert "alter @i.xprobe.iinj[acmag] = 1" in text
    assert "alter @v.xprobe.vinj[acmag] = 0" in text
    assert text.count("ac dec 50 1m 1g") == 2
    assert ("wrdata loopgain.dat ac1.v(xprobe.ny) ac1.v(xprobe.nx) "
            "ac2.i(v.xprobe.vy) ac2.i(v.xprobe.vx)") in text



def test_two_pole_loop_reads_its_hand_margin(tmp_path):
    parameters = deck_parameters("probe_two_pole")
    hand, hand_crossover = hand_margin(parameters["a0"], parameters["f1"], parameters["f2"])

    # Simulate and read
    read = figures(run_reader(simulate("probe_two_pole", tmp_path)))
    print(f"probe_two_pole: read {read['pm']:.3f} deg at {read['crossover_hz']:.4g} Hz, "
          f"hand {hand:.3f} deg at {hand_crossover:.4g} Hz")

    assert read["pm"] == pytest.approx(hand, abs=TOLERANCE_DEG)
    assert read["crossover_hz"] == pytest.approx(hand_crossover, rel=0.01)
    assert read["loop_gain_db"] == pytest.approx(20 * math.log10(parameters["a0"]), abs=0.01)


def test_loaded_break_needs_both_runs(tmp_path):
    parameters = deck_parameters("probe_loaded")
    loading = parameters["ri"] / (parameters["ri"] + parameters["ro"])
    hand, _ = hand_margin(parameters["a0"] * loading, parameters["f1"], parameters["f2"])

    # Simulate and read both ways
    folder = simulate("probe_loaded", tmp_path)
    read = figures(run_reader(folder))
    sweep = loopgain.read(folder / "loopgain.dat")
    voltage_only, _, _ = loopgain.margin(sweep.frequencies, loopgain.voltage_gain(sweep))
    print(f"probe_loaded: read {read['pm']:.3f} deg, hand with loading {hand:.3f} deg, "
          f"voltage run alone {voltage_only:.3f} deg")

    assert read["pm"] == pytest.approx(hand, abs=TOLERANCE_DEG)
    assert abs(voltage_only - hand) > 2


@pytest.mark.parametrize("name, below", [("probe_pm44", True), ("probe_pm46", False)])
def test_margin_either_side_of_45(tmp_path, name, below):
    parameters = deck_parameters(name)
    hand, _ = hand_margin(parameters["a0"], parameters["f1"], parameters["f2"])

    # Simulate and read
    read = figures(run_reader(simulate(name, tmp_path)))
    print(f"{name}: read {read['pm']:.3f} deg, hand {hand:.3f} deg")

    assert (read["pm"] < 45) if below else (read["pm"] > 45)
    assert read["pm"] == pytest.approx(hand, abs=TOLERANCE_DEG)


@pytest.mark.parametrize("name, words", [
    ("probe_low_gain", "not above 0 dB"),
    ("probe_positive", "positive feedback"),
    ("probe_above_sweep", "never falls through 0 dB"),
])
def test_loop_without_margin_is_refused(tmp_path, name, words):
    print(f"{name}:")
    assert_refused(run_reader(simulate(name, tmp_path)), words)



def test_missing_file_is_refused(tmp_path):
    print("missing loopgain.dat:")
    assert_refused(run_reader(tmp_path), "no such file")


# Garble one file
def _short_row(lines):
    lines[5] = " ".join(lines[5].split()[:11])


def _word(lines):
    fields = lines[5].split()
    fields[4] = "abc"
    lines[5] = " ".join(fields)


def _out_of_order(lines):
    lines[5], lines[6] = lines[6], lines[5]


def _repeated_frequency(lines):
    lines[6] = lines[5]


def _nan(lines):
    fields = lines[5].split()
    fields[7] = "nan"
    lines[5] = " ".join(fields)


def _inf(lines):
    fields = lines[5].split()
    fields[11] = "inf"
    lines[5] = " ".join(fields)


def _frequency_columns_differ(lines):
    fields = lines[5].split()
    fields[9] = lines[6].split()[9]
    lines[5] = " ".join(fields)


def _nine_rows(lines):
    del lines[9:]


def _empty(lines):
    del lines[:]


@pytest.mark.parametrize("garble, words", [
    (_short_row, "has 11 fields"),
    (_word, "is not a number"),
    (_out_of_order, "do not rise"),
    (_repeated_frequency, "do not rise"),
    (_nan, "holds nan"),
    (_inf, "holds inf"),
    (_frequency_columns_differ, "frequency columns differ"),
    (_nine_rows, "fewer than 10"),
    (_empty, "is empty"),
])
def test_garbled_file_is_refused(tmp_path, garble, words):
    path = write_wrdata(tmp_path / "loopgain.dat", good_sweep())
    lines = path.read_text().splitlines()
    garble(lines)
    path.write_text("\n".join(lines) + ("\n" if lines else ""))
    print(f"{garble.__name__.strip('_')}:")

    # Read it from SIGNOFF_DIR and from the command line
    assert_refused(run_reader(tmp_path), words)
    assert_refused(run_reader(tmp_path / "elsewhere", str(path)), words)


def test_good_file_is_read(tmp_path):
    write_wrdata(tmp_path / "loopgain.dat", good_sweep())
    read = figures(run_reader(tmp_path))
    print(f"good file: pm {read['pm']:.3f} deg at {read['crossover_hz']:.4g} Hz")
    assert set(read) == {"pm", "crossover_hz", "loop_gain_db"}
    assert read["loop_gain_db"] == pytest.approx(40, abs=1e-6)



def test_combine_recovers_the_loaded_loop():
    loop = synthetic_loop([(-3, 40), (9, -80)], [(-3, 0), (9, -180)])
    combined = loopgain.combine(synthetic_sweep(loop, ratio=3.0))
    assert all(abs(value - expected) <= 1e-9 * abs(expected) for value, expected in zip(combined, loop))


def test_zero_denominator_is_refused():
    sweep = good_sweep()

    # Make Tv = Ti = -1 at one frequency
    sweep.v_ny[3], sweep.v_nx[3], sweep.i_vy[3], sweep.i_vx[3] = 1, 1, 1, 1
    with pytest.raises(loopgain.LoopGainError, match="Tv \\+ Ti \\+ 2 is zero"):
        loopgain.combine(sweep)


# Three crossings: falling at 10^(5/3) Hz, rising at 10^3.5 Hz, falling at 10^5.5 Hz
THREE_CROSSINGS = [(-3, 20), (1, 20), (2, -10), (3, -10), (4, 10), (5, 10), (6, -10), (9, -40)]
CROSSINGS_HZ = (10 ** (5 / 3), 10 ** 3.5, 10 ** 5.5)


@pytest.mark.parametrize("margins, least", [
    ((30, 50, 60), 0),
    ((60, 50, 30), 2),
    ((60, -20, 40), 1),
])
def test_least_margin_of_three_crossings(margins, least):
    # Hold the phase flat around each crossing
    first, middle, last = (margin - 180 for margin in margins)
    phase_knots = [(-3, -10), (1, first), (2.5, first), (3, middle), (4, middle),
                   (4.5, last), (6, last), (9, last - 200)]
    loop = synthetic_loop(THREE_CROSSINGS, phase_knots)

    pm, crossover, _ = loopgain.margin(FREQUENCIES, loopgain.combine(synthetic_sweep(loop)))
    print(f"margins {margins}: read {pm:.3f} deg at {crossover:.4g} Hz, "
          f"hand {margins[least]} deg at {CROSSINGS_HZ[least]:.4g} Hz")

    assert pm == pytest.approx(margins[least], abs=1e-6)
    assert crossover == pytest.approx(CROSSINGS_HZ[least], rel=1e-6)


@pytest.mark.parametrize("phase, inside", [(89, True), (91, False), (-89, True), (-91, False)])
def test_low_frequency_phase_limit(phase, inside):
    loop = synthetic_loop([(-3, 20), (3, 20), (6, -20), (9, -40)], [(-3, phase), (0, phase), (4.5, -120), (9, -180)])
    sweep = synthetic_sweep(loop)
    print(f"low-frequency phase {phase} deg: {'inside' if inside else 'past'} the limit")
    if inside:
        pm, _, _ = loopgain.margin(FREQUENCIES, loopgain.combine(sweep))
        assert pm == pytest.approx(60, abs=1e-6)
    else:
        with pytest.raises(loopgain.LoopGainError, match="positive feedback"):
            loopgain.margin(FREQUENCIES, loopgain.combine(sweep))


@pytest.mark.parametrize("gain, inside", [(-0.1, True), (0.1, False)])
def test_high_frequency_gain_limit(gain, inside):
    loop = synthetic_loop([(-3, 20), (9, gain)], [(-3, 0), (9, -90)])
    sweep = synthetic_sweep(loop)
    print(f"gain at the highest frequency {gain} dB: {'inside' if inside else 'past'} the limit")
    if inside:
        # Expect the crossing just below 1 GHz, where the phase is near -90
        position = -3 + 12 * 20 / (20 - gain)
        pm, _, _ = loopgain.margin(FREQUENCIES, loopgain.combine(sweep))
        assert pm == pytest.approx(180 - 90 * (position + 3) / 12, abs=1e-6)
    else:
        with pytest.raises(loopgain.LoopGainError, match="never falls through 0 dB"):
            loopgain.margin(FREQUENCIES, loopgain.combine(sweep))


@pytest.mark.parametrize("gain, inside", [(0.1, True), (-0.1, False)])
def test_low_frequency_gain_limit(gain, inside):
    loop = synthetic_loop([(-3, gain), (9, -40)], [(-3, 0), (9, -90)])
    sweep = synthetic_sweep(loop)
    print(f"gain at the lowest frequency {gain} dB: {'inside' if inside else 'past'} the limit")
    if inside:
        pm, _, low_gain = loopgain.margin(FREQUENCIES, loopgain.combine(sweep))
        assert low_gain == pytest.approx(gain, abs=1e-9)
        assert pm > 179
    else:
        with pytest.raises(loopgain.LoopGainError, match="not above 0 dB"):
            loopgain.margin(FREQUENCIES, loopgain.combine(sweep))
