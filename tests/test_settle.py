"""Settle reader: ideal loops in ngspice and synthetic files"""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from nitsize import settle
from tests.conftest import CASES, ROOT

# Share of the limit under which a loop with 45 degrees must read
ROOM = 0.5

# Synthetic trace: 1 us a row, the load up at row 101 and back at row 401
ROWS = 1101
UP = 101
BACK = 401
LOAD_START = 1e-3
LOAD_STEP = 1e-4

# Rows of the synthetic trace, one on each side of the tail's start at 960.2 us
PEAK = 130
AFTER_BACK = 420
BEFORE_TAIL = 960
IN_TAIL = 1000

# Percent points of slack for figures read back from 9-digit rows
SLACK = 2e-3


# Read the limit
def settle_limit():
    """Return the max of the settle [[spec]] row of the sign-off configuration."""
    config = ROOT / "signoff" / "ldo.toml"
    tables = [tomllib.loads(config.read_text())]
    include = tables[0].get("include")
    for name in [include] if isinstance(include, str) else include or []:
        tables.append(tomllib.loads((ROOT / name).read_text()))
    rows = [row for table in tables for row in table.get("spec", []) if row.get("name") == "settle"]
    assert len(rows) == 1, f"{config}: expected one settle [[spec]] row, found {len(rows)}"
    return float(rows[0]["max"])


# Parse the reader's output
def figures_of(text):
    """Return the 'name = number' lines of the reader's output, by name."""
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


# Run the reader as sign-off runs it
def run_reader(arguments=(), folder=None):
    """Run python3 -m nitsize.settle from the root with no site-packages."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    command = [sys.executable, "-S", "-m", "nitsize.settle", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


# Run one case deck
def run_case(name, folder):
    """Run a case deck in batch in its own folder, then read it; return the figures."""
    shutil.copy(CASES / f"{name}.sp", folder / "deck.sp")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    print(f"{name}: ngspice -b deck.sp in {folder}")
    simulation = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=300
    )
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    assert (folder / "settle.dat").is_file(), f"{name} wrote no settle.dat"

    # Read with $SIGNOFF_DIR, as a post script does
    reader = run_reader(folder=folder)
    assert reader.returncode == 0, reader.stderr
    figures = figures_of(reader.stdout)
    for figure, value in figures.items():
        print(f"{name}: {figure} = {value:g}")
    return figures


# Build a synthetic trace
def synthetic(
    vout_excursion=1e-3,
    vout_left=0.02,
    pg_excursion=0.1,
    pg_left=0.01,
    load_end=0.0,
):
    """Return rows of time, VOUT, PG and load, each share given as a fraction.

    Each signal dips to its full excursion once during the step, rises by half
    of it after the step back and by 0.4 of it one row before the tail, and
    holds its leftover share at one row of the tail.
    """
    rows = []
    for index in range(ROWS):
        time = index * 1e-6
        load = LOAD_START
        if UP <= index < BACK:
            load += LOAD_STEP
        elif index >= BACK:
            load += load_end * LOAD_STEP
        vout = 1.8 + vout_excursion * offset(index, vout_left)
        pg = 1.0 + pg_excursion * offset(index, pg_left)
        rows.append([time, vout, time, pg, time, load])
    return rows


# Shape one signal
def offset(index, left):
    """Return a signal's distance from its start at a row, in excursions."""
    if index == PEAK:
        return -1.0
    if UP <= index < BACK:
        return -0.5
    if index == AFTER_BACK:
        return 0.5
    if index == BEFORE_TAIL:
        return 0.4
    if index == IN_TAIL:
        return left
    if index > BEFORE_TAIL:
        return left / 2
    return 0.0


# Write rows as wrdata does
def write(path, rows):
    """Write rows of six numbers in wrdata's format, or lines of text as they are."""
    lines = []
    for row in rows:
        if isinstance(row, str):
            lines.append(row)
        else:
            lines.append(" ".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_pm45_loop_reads_well_below_the_limit(tmp_path):
    limit = settle_limit()
    figures = run_case("settle_pm45", tmp_path)
    assert figures["vout_excursion_mv"] >= 1.0
    assert figures["left_pct"] < ROOM * limit, f"limit {limit} %"


def test_ringing_loop_reads_above_the_limit(tmp_path):
    limit = settle_limit()
    figures = run_case("settle_pm5", tmp_path)
    assert figures["vout_excursion_mv"] >= 1.0
    assert figures["left_pct"] > limit, f"limit {limit} %"


def test_growing_loop_reads_above_the_limit(tmp_path):
    limit = settle_limit()
    figures = run_case("settle_grow", tmp_path)
    assert figures["vout_excursion_mv"] >= 1.0
    assert figures["left_pct"] > limit, f"limit {limit} %"


def test_cases_share_one_window_and_tolerances():
    texts = {path.name: path.read_text() for path in sorted(CASES.glob("settle_*.sp"))}
    assert set(texts) == {"settle_pm45.sp", "settle_pm5.sp", "settle_grow.sp"}

    # Compare the load, the run and the options
    for pattern in (r"^Vload .*$", r"^tran .*$", r"^\.options .*$", r"^wrdata .*$"):
        lines = {name: re.search(pattern, text, re.MULTILINE).group(0) for name, text in texts.items()}
        assert len(set(lines.values())) == 1, lines
    assert "reltol=1e-6" in texts["settle_pm45.sp"]


def test_greater_share_is_vout(tmp_path):
    path = write(tmp_path / "settle.dat", synthetic(vout_left=0.04, pg_left=0.025))
    figures = settle.measure(path)
    print(f"vout larger: {settle.lines(figures)}")
    assert figures["vout_left_pct"] == pytest.approx(4.0, abs=SLACK)
    assert figures["pg_left_pct"] == pytest.approx(2.5, abs=SLACK)
    assert figures["left_pct"] == figures["vout_left_pct"]
    assert figures["vout_excursion_mv"] == pytest.approx(1.0, abs=1e-5)
    assert figures["pg_excursion_mv"] == pytest.approx(100.0, abs=1e-5)


def test_greater_share_is_pg(tmp_path):
    path = write(tmp_path / "settle.dat", synthetic(vout_left=0.025, pg_left=0.04))
    figures = settle.measure(path)
    print(f"pg larger: {settle.lines(figures)}")
    assert figures["vout_left_pct"] == pytest.approx(2.5, abs=SLACK)
    assert figures["pg_left_pct"] == pytest.approx(4.0, abs=SLACK)
    assert figures["left_pct"] == figures["pg_left_pct"]


@pytest.mark.parametrize("points, passes", [(-0.1, True), (0.1, False)], ids=["below", "above"])
def test_share_next_to_the_limit(tmp_path, points, passes):
    limit = settle_limit()
    left = (limit + points) / 100
    path = write(tmp_path / "settle.dat", synthetic(vout_left=left, pg_left=left / 2))
    figures = settle.measure(path)
    print(f"share {limit + points} %: left_pct = {figures['left_pct']:.4f}, limit {limit} %")
    assert figures["left_pct"] == pytest.approx(limit + points, abs=SLACK)
    assert (figures["left_pct"] <= limit) is passes


@pytest.mark.parametrize("excursion_uv, passes", [(19.9, False), (20.1, True)], ids=["below", "above"])
def test_vout_excursion_next_to_the_floor(tmp_path, excursion_uv, passes):
    path = write(tmp_path / "settle.dat", synthetic(vout_excursion=excursion_uv * 1e-6))
    if passes:
        figures = settle.measure(path)
        print(f"excursion {excursion_uv} uV: {settle.lines(figures)}")
        assert figures["vout_excursion_mv"] == pytest.approx(excursion_uv / 1e3, abs=1e-7)
    else:
        with pytest.raises(settle.SettleError, match="below the floor of 20 uV"):
            settle.measure(path)


def test_floor_option(tmp_path):
    path = write(tmp_path / "settle.dat", synthetic(vout_excursion=30e-6))
    assert run_reader([path, "--floor-uv", "25"]).returncode == 0
    refused = run_reader([path, "--floor-uv", "35"])
    print(f"floor 35 uV: {refused.stderr.strip()}")
    assert refused.returncode != 0
    assert "left_pct" not in refused.stdout


@pytest.mark.parametrize("away, passes", [(0.009, True), (0.011, False)], ids=["0.9pct", "1.1pct"])
def test_load_end_next_to_its_start(tmp_path, away, passes):
    path = write(tmp_path / "settle.dat", synthetic(load_end=away))
    if passes:
        figures = settle.measure(path)
        print(f"load ends {away:.1%} away: left_pct = {figures['left_pct']:.4f}")
        assert figures["left_pct"] == pytest.approx(2.0, abs=SLACK)
    else:
        with pytest.raises(settle.SettleError, match="1.10 % of its step away"):
            settle.measure(path)


def test_edges_of_the_synthetic_load():
    rows = synthetic()
    found = settle.edges([row[5] for row in rows])
    assert (found.rise, found.up, found.back) == (UP - 1, UP, BACK)
    assert settle.tail_start([row[0] for row in rows], found.back) == BEFORE_TAIL + 1


def test_missing_file(tmp_path):
    with pytest.raises(settle.SettleError, match="no such file"):
        settle.measure(tmp_path / "settle.dat")

    # Check the command line's refusal
    result = run_reader(folder=tmp_path)
    print(f"missing: {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_no_file_and_no_signoff_dir():
    result = run_reader()
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# Garble one synthetic file a way
def garbled(kind):
    """Return rows of a synthetic file garbled one way."""
    rows = synthetic()
    if kind == "empty":
        return []
    if kind == "blank":
        return ["", "   "]
    if kind == "short row":
        rows[50] = " ".join(f"{value:.8e}" for value in rows[50][:5])
    elif kind == "word":
        rows[50] = " ".join(f"{value:.8e}" for value in rows[50][:3]) + " volts 1e-3 1e-3"
    elif kind == "nan":
        rows[50][1] = math.nan
    elif kind == "inf":
        rows[50][3] = math.inf
    elif kind == "time out of order":
        rows[50], rows[51] = rows[51], rows[50]
    elif kind == "repeated time":
        rows[51] = list(rows[50])
    elif kind == "unequal time columns":
        rows[50][2] += 1e-9
    elif kind == "few rows":
        rows = rows[:19]
    elif kind == "load never steps":
        for row in rows:
            row[5] = LOAD_START
    elif kind == "load never returns":
        for row in rows[UP:]:
            row[5] = LOAD_START + LOAD_STEP
    elif kind == "pg never moves":
        for row in rows:
            row[3] = 1.0
    return rows


GARBLED = {
    "empty": "empty",
    "blank": "empty",
    "short row": "5 fields, not 6",
    "word": "'volts' is not a number",
    "nan": "not a finite number",
    "inf": "not a finite number",
    "time out of order": "does not rise",
    "repeated time": "does not rise",
    "unequal time columns": "time columns differ",
    "few rows": "fewer than 20",
    "load never steps": "never steps",
    "load never returns": "never returns",
    "pg never moves": "first excursion of PG is zero",
}


@pytest.mark.parametrize("kind", list(GARBLED))
def test_garbled_file(tmp_path, kind):
    path = write(tmp_path / "settle.dat", garbled(kind))
    with pytest.raises(settle.SettleError, match=re.escape(GARBLED[kind])):
        settle.measure(path)

    # Check the command line prints one line and no figure
    result = run_reader([path])
    print(f"{kind}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_command_line_prints_every_figure(tmp_path):
    write(tmp_path / "settle.dat", synthetic())
    result = run_reader(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    print(f"command line: {result.stdout.strip()}")
    assert list(figures) == ["left_pct", "vout_left_pct", "pg_left_pct", "vout_excursion_mv", "pg_excursion_mv"]
