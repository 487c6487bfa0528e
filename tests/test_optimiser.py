"""Area optimiser

Holds nitsize.optimiser to hand-made findings and numbers, to the real loop
model at one phase-margin point with the guard band moved just past its
value either way, and to the `nitsize size` command on garbled, incomplete
and infeasible specifications, which must fail without writing a file.
Checks the committed sizing file's matched groups and choice once the search
has written it.
"""

import copy
import dataclasses
import math
import re
import subprocess
import tomllib

import optuna
import pytest

from nitsize import optimiser, sizing
from nitsize.optimiser import Finding, Point, SizeError
from tests.conftest import CASES, ROOT, SIZING, changed_copy

SPECIFICATION = ROOT / "designs" / "ldo" / "specification.toml"
GARBLED = CASES / "optimiser" / "garbled_specification.toml"
PYTHON = ROOT / ".venv" / "bin" / "python"

# Matched groups of the error amplifier, unit first
MATCHED_GROUPS = (("M1", "M2"), ("ML1", "ML2", "MO1", "MO2", "MF"), ("MND", "MNO"), ("MBD", "MT"))

# Phase-margin point of the start: tt at 1 mA and 10 mOhm
PM_POINT = Point("pm", 0, 1e-3, 0.01)


@pytest.fixture(scope="module")
def specification():
    return sizing.load_specification(SPECIFICATION)


@pytest.fixture(scope="module")
def context(specification):
    return optimiser.Context(specification)


@pytest.fixture(scope="module")
def start_tables(specification):
    return sizing.device_tables(specification, specification.start)


# Make a finding with a limit of 49.5
def finding(value, sense, name="pm"):
    return Finding(PM_POINT, name, value, 49.5, sense, "hand-made")


def test_finding_just_past_its_limit_is_missed():
    cases = [
        ("min", 49.5 - 1e-9, False, 1),
        ("min", 49.5, True, 0),
        ("min", 50.0, True, -1),
        ("max", 49.5 + 1e-9, False, 1),
        ("max", 49.5, True, 0),
        ("max", 49.0, True, -1),
    ]
    for sense, value, met, sign in cases:
        found = finding(value, sense)
        print(f"{sense} {value!r} against 49.5: shortfall {found.shortfall:.3g}, met {found.met}, expected {met}")
        assert found.met is met
        assert (found.shortfall > 0) - (found.shortfall < 0) == sign
    assert finding(49.5 - 1e-9, "min").shortfall == pytest.approx(1e-9, rel=1e-3)
    assert finding(49.0, "max").shortfall == pytest.approx(-0.5)


def test_least_keeps_the_smaller_area_and_the_first_on_a_tie():
    small, large = (2.0, "small"), (3.0, "large")
    cases = [
        (large, small, small),
        (small, large, small),
        ((2.0, "first"), (2.0, "second"), (2.0, "first")),
        (None, small, small),
        (small, None, small),
        (None, None, None),
    ]
    for first, second, expected in cases:
        chosen = optimiser.least(first, second)
        print(f"least({first}, {second}) = {chosen}, expected {expected}")
        assert chosen == expected


def test_violation_sums_the_scaled_shortfalls_of_the_missed():
    findings = [
        Finding(PM_POINT, "pm", 47.5, 49.5, "min", "missed by 2 deg"),
        Finding(PM_POINT, "undershoot", 155.0, 150.0, "max", "missed by 5 mV"),
        Finding(PM_POINT, "iq", 4.85, 4.8, "max", "missed by 0.05 uA"),
        Finding(PM_POINT, "saturation", 0.048, 0.05, "min", "missed by 2 mV"),
        Finding(PM_POINT, "vout_low", 1763.0, 1766.0, "min", "missed by 3 mV"),
        Finding(PM_POINT, "settle", 5.0, 9.0, "max", "met by 4 pct"),
        Finding(PM_POINT, "psrr", 60.0, 51.0, "min", "met by 9 dB"),
    ]

    # Add up by hand: 2/1 + 5/10 + 0.05/0.1 + 0.002/0.01 + 3/1
    hand = 2.0 + 0.5 + 0.5 + 0.2 + 3.0
    found = optimiser.violation(findings)
    print(f"violation {found!r}, by hand {hand}")
    assert found == pytest.approx(hand, rel=1e-9)
    assert optimiser.violation(findings[5:]) == 0
    assert optimiser.violation([]) == 0


def test_value_text_rounds_down_to_three_figures():
    cases = [
        (523.9, True, "523"),
        (0.005, False, "0.005"),
        (0.005, True, "0.005"),
        (4.999e3, True, "4.99e+03"),
        (4.999e3, False, "5e+03"),
        (1.0e6, True, "1e+06"),
        (98765.4, True, "9.87e+04"),
        (2.5e-6, True, "2.5e-06"),
    ]
    for value, round_down, expected in cases:
        text = optimiser.value_text(value, round_down=round_down)
        print(f"value_text({value!r}, round_down={round_down}) = {text!r}, expected {expected!r}")
        assert text == expected
        if round_down:
            assert float(text) <= value

    # Refuse what is not a positive finite number
    for value in (0.0, -1.0, math.inf, math.nan):
        print(f"value_text({value!r}) must raise SizeError")
        with pytest.raises(SizeError):
            optimiser.value_text(value)


def test_crossover_text_thresholds_at_half_the_next_load(specification):
    crossovers = {0.0: 123456.7, 1e-5: 98765.4, 1e-4: 2.34567e5, 1e-3: 1.5e6, 1e-2: 7.77777e6}
    expected_values = ["1.23e+05", "9.87e+04", "2.34e+05", "1.5e+06", "7.77e+06"]
    text = optimiser.crossover_text(specification, crossovers)
    print(text)
    assert text.endswith("\n")
    assert specification.path.as_posix() in text

    # Parse the .param line back
    lines = [line for line in text.splitlines() if line.startswith(".param")]
    assert len(lines) == 1
    prefix = ".param crossover = {"
    assert lines[0].startswith(prefix) and lines[0].endswith("}")
    terms = lines[0][len(prefix):-1].split(" : ")
    loads = sorted(crossovers)
    assert len(terms) == len(loads)

    # Check each term against its load
    for index, term in enumerate(terms[:-1]):
        condition, value = term.split(" ? ")
        variable, less, threshold = condition.split()
        print(f"load {loads[index]:g}: threshold {threshold} against {loads[index + 1] / 2:g}, "
              f"value {value} against {crossovers[loads[index]]:g}")
        assert (variable, less) == ("iload", "<")
        assert float(threshold) == pytest.approx(loads[index + 1] / 2, rel=1e-12)
        assert value == expected_values[index]
        assert float(value) <= crossovers[loads[index]]
    print(f"load {loads[-1]:g}: value {terms[-1]} against {crossovers[loads[-1]]:g}")
    assert terms[-1] == expected_values[-1]


def test_parameters_and_suggest_round_trip_the_start(specification):
    found = sizing.variables(specification)
    trial = optuna.trial.FixedTrial(optimiser.parameters(specification, specification.start))
    choice = optimiser.suggest(trial, specification)
    for name in sorted(found):
        print(f"{name}: suggested {choice[name]!r}, start {specification.start[name]!r}")
    assert choice == specification.start


# Build a context with the phase margin's guard moved
def guarded_context(specification, pm_deg):
    changed = dataclasses.replace(specification, guard={**specification.guard, "pm_deg": pm_deg})
    return optimiser.Context(changed)


def test_phase_margin_just_past_its_limit_rejects_the_sizing(specification, context, start_tables):
    assert PM_POINT in context.points
    assert context.crossings[PM_POINT.crossing].name == "tt"
    value = optimiser.Judge(context, start_tables).findings(PM_POINT)[0].value
    minimum = context.rows["pm"].minimum
    print(f"start's pm at {PM_POINT}: {value:.4f} deg, row minimum {minimum} deg")

    # Guard 0.01 deg past the value, then 0.01 deg short of it
    above = guarded_context(specification, value - minimum + 0.01)
    below = guarded_context(specification, value - minimum - 0.01)
    missed = optimiser.Judge(above, start_tables).findings(PM_POINT)[0]
    kept = optimiser.Judge(below, start_tables).findings(PM_POINT)[0]
    print(f"guard past: {missed.value:.4f} against {missed.limit:.4f}, met {missed.met}")
    print(f"guard short: {kept.value:.4f} against {kept.limit:.4f}, met {kept.met}")

    # Allow the solver's spread: a point solved after others, or by a
    # second judge, moves by up to about 1e-7 deg, far inside the 0.01 deg step
    assert missed.value == pytest.approx(value, abs=1e-6)
    assert kept.value == pytest.approx(value, abs=1e-6)
    assert not missed.met and missed.shortfall == pytest.approx(0.01, abs=1e-6)
    assert kept.met and kept.shortfall == pytest.approx(-0.01, abs=1e-6)

    # Judge at the one point as the screen
    verdict = optimiser.judge(above, start_tables, screen=[PM_POINT])
    print(f"judge with the guard past: met {verdict.met}, stage {verdict.stage}, reason {verdict.reason}")
    assert verdict.met is False
    assert verdict.stage == "screen"
    assert verdict.failed.point == PM_POINT
    assert verdict.violation == pytest.approx(0.01, abs=1e-6)

    # Judge with the guard short, which passes the screen
    verdict = optimiser.judge(below, start_tables, screen=[PM_POINT])
    print(f"judge with the guard short: met {verdict.met}, stage {verdict.stage}, reason {verdict.reason}")
    assert verdict.stage == "full"
    assert verdict.findings[0].point == PM_POINT and verdict.findings[0].met
    assert verdict.failed is None or verdict.failed.point != PM_POINT


# Run the command and return its result
def run_size(path, output_dir):
    command = [str(PYTHON), "-m", "nitsize", "size", "--specification", str(path), "--once", "--output-dir",
               str(output_dir)]
    print(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(f"exit {result.returncode}; stderr: {result.stderr.strip()}")
    return result


# Check a clean failure that wrote nothing
def assert_failed_cleanly(result, output_dir, *words):
    assert result.returncode == 2
    assert result.stderr.startswith("nitsize size: ")
    assert "Traceback" not in result.stderr
    for word in words:
        assert word in result.stderr, f"{word!r} is not in the message"
    written = sorted(output_dir.iterdir()) if output_dir.exists() else []
    print(f"{output_dir}: {len(written)} files written")
    assert written == []


def test_command_refuses_a_garbled_specification(tmp_path):
    output_dir = tmp_path / "out"
    result = run_size(GARBLED, output_dir)
    assert_failed_cleanly(result, output_dir, str(GARBLED), "not valid TOML")


def test_command_refuses_a_missing_tables_folder(tmp_path):
    missing = tmp_path / "none"
    path = changed_copy(SPECIFICATION, tmp_path / "specification.toml", 'tables = "build/tables"',
                        f'tables = "{missing.as_posix()}"')
    output_dir = tmp_path / "out"
    result = run_size(path, output_dir)
    assert_failed_cleanly(result, output_dir, str(missing))
    assert not missing.exists()


# Find a key's whole line, which the design's tuning may change
def line_of(path, key):
    found = re.search(rf"\n{key} = [^\n]*\n", path.read_text())
    assert found, f"{path} has no line {key} = ..."
    return found.group(0)


def test_command_refuses_an_infeasible_specification(tmp_path):
    path = changed_copy(SPECIFICATION, tmp_path / "trials.toml", line_of(SPECIFICATION, "trials"), "\ntrials = 2\n")
    path = changed_copy(path, tmp_path / "startup.toml", line_of(path, "startup_trials"), "\nstartup_trials = 1\n")
    path = changed_copy(path, tmp_path / "specification.toml", line_of(path, "pm_deg"), "\npm_deg = 60.0\n")
    output_dir = tmp_path / "out"
    result = run_size(path, output_dir)
    assert_failed_cleanly(result, output_dir, str(path), "none of the 2 trials meets every point")


def test_search_counts_a_sizing_the_design_reader_refuses(tmp_path, context):
    # Allow one MB finger, 10 um against the architecture's 20 um
    path = changed_copy(SPECIFICATION, tmp_path / "range.toml", "fingers = [2, 6]", "fingers = [1, 6]")
    path = changed_copy(path, tmp_path / "specification.toml", '"MB.fingers" = 2', '"MB.fingers" = 1')
    changed = sizing.load_specification(path)
    changed = dataclasses.replace(changed, trials=1, startup_trials=1)
    verdict = optimiser.judge(context, sizing.device_tables(changed, changed.start))
    print(f"start with one MB finger: met {verdict.met}, stage {verdict.stage}, reason {verdict.reason}")
    assert verdict.stage == "design"

    # Search with the module's context, whose rows and tables do not depend on MB
    searching = copy.copy(context)
    searching.specification = changed
    with pytest.raises(SizeError, match="none of the 1 trials meets every point"):
        optimiser.search(searching, report=print)


# Flatten a choice that TOML may have read as nested tables
def flat_choice(table, prefix=""):
    found = {}
    for key, value in table.items():
        if isinstance(value, dict):
            found.update(flat_choice(value, f"{prefix}{key}."))
        else:
            found[f"{prefix}{key}"] = value
    return found


# Check a sizing file's groups and choice
def check_sizing_file(path, specification):
    data = tomllib.loads(path.read_text())
    tables = data["device"]
    named = sorted(tuple(sorted(group.devices)) for group in specification.groups.values())
    assert named == sorted(tuple(sorted(group)) for group in MATCHED_GROUPS)
    for group in MATCHED_GROUPS:
        fingers = [tables[device]["fingers"] for device in group]
        units = {(tables[device]["finger_width_um"], tables[device]["length_um"]) for device in group}
        print(f"{', '.join(group)}: fingers {fingers}, unit fingers {sorted(units)}")
        for device, count in zip(group, fingers):
            assert isinstance(count, int) and count >= 2 and count % 2 == 0, f"{device} has {count} fingers"
        assert len(units) == 1, f"{', '.join(group)} do not share one unit finger"
    choice = flat_choice(data["sizing"]["choice"])
    print(f"choice: {choice}")
    assert set(choice) == set(sizing.variables(specification))
    assert sizing.device_tables(specification, choice) == tables


def test_committed_sizing_file_has_even_matched_groups(specification):
    data = tomllib.loads(SIZING.read_text())
    if "sizing" not in data:
        pytest.skip(f"{SIZING} has no [sizing] table yet: the search's result is not committed")
    check_sizing_file(SIZING, specification)


def test_sizing_file_check_holds_on_a_written_file(tmp_path, specification, start_tables):
    record = {"trial": 0, "area": sizing.area(start_tables), "choice": specification.start, "predicted": {}}
    text = sizing.sizing_text(specification, start_tables, record)
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    check_sizing_file(path, specification)

    # Break one copy's fingers and check again
    old = "[device.M2]\nkind = \"sg13_hv_nmos\"\nfingers = 2\n"
    assert old in text
    path.write_text(text.replace(old, old.replace("fingers = 2", "fingers = 3")))
    with pytest.raises(AssertionError):
        check_sizing_file(path, specification)


# Write a copy of the drawn table with one entry changed
def heavier_table(path, pair, femtofarads):
    text = (ROOT / "designs" / "ldo" / "parasitics_drawn.toml").read_text()
    text, count = re.subn(rf'^"{pair}" = [0-9.]+$', f'"{pair}" = {femtofarads:.3f}', text, flags=re.M)
    assert count == 1, f"the drawn table has no entry {pair}"
    path.write_text(text)
    return path


def test_check_refuses_the_sizing_with_a_heavy_output_node(tmp_path):
    # Put 2 pF from EO to VSS, which no margin survives
    table = heavier_table(tmp_path / "heavy.toml", "EO VSS", 2000.0)
    with pytest.raises(SizeError, match=r"misses \d+ findings on the model with .*heavy.toml, the first pm"):
        optimiser.check(SPECIFICATION, drawn_path=table, report=print)


def test_check_refuses_a_missing_table(tmp_path):
    with pytest.raises(SizeError, match="no parasitic table"):
        optimiser.check(SPECIFICATION, drawn_path=tmp_path / "none.toml", report=print)


def test_check_refuses_a_garbled_table(tmp_path):
    table = tmp_path / "garbled.toml"
    table.write_text((ROOT / "designs" / "ldo" / "parasitics_drawn.toml").read_text().replace('"EO N1" =', '"EO" ='))
    with pytest.raises(SizeError, match="is not two nets split by one space"):
        optimiser.check(SPECIFICATION, drawn_path=table, report=print)


# The committed sizing misses the pm row on the model with its drawn table,
# listed as nitsize:misses:sizing_drawn
@pytest.mark.xfail(strict=True, raises=SizeError, reason="nitsize:misses:sizing_drawn")
def test_committed_sizing_meets_every_point_with_its_drawn_table():
    optimiser.check(SPECIFICATION, report=print)


def test_rounds_refuse_a_specification_without_a_search_table(tmp_path):
    from nitsize import rounds
    path = changed_copy(SPECIFICATION, tmp_path / "specification.toml", line_of(SPECIFICATION, "parasitics"),
                        '\nparasitics = "none"\n')
    with pytest.raises(SizeError, match='sizing.parasitics is "none"'):
        rounds.size_in_rounds(path)
