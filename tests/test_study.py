"""Compensation study driver

The pure cases hold the worst-figure rules to hand-made values. The ngspice
cases run the tiny benches of tests/cases/study_*.sp through the real
ngspice, with the kit's model lines, under the configuration in
tests/cases/study_config.toml. The study of the real design is run by hand,
not here: it takes minutes.
"""

import json
import re

import pytest

from nitsize import cli, config
from nitsize import design as design_input
from nitsize import study
from tests.conftest import CASES, DESIGN, changed_copy

STUDY = CASES / "study_echo.toml"

# Rows of the pure cases
PM = config.Row("pm", "stb", "pm", minimum=45, unit="deg")
UNDERSHOOT = config.Row("undershoot", "load_step", "undershoot", maximum=150, unit="mV")
VOUT = config.Row("vout_min", "dc", "vout_min", minimum=1.764, maximum=1.836, unit="V")


# Pair values with points
def points(values, key="iload"):
    return [({key: index}, value) for index, value in enumerate(values)]


# Write a study file with one change
def study_copy(tmp_path, old, new):
    return changed_copy(STUDY, tmp_path / "study.toml", old, new)


# Run a study quietly into tmp_path
def run(tmp_path, path=STUDY, **choices):
    print(f"study {path.name}: {choices}")
    return study.run_study(path, jobs=2, output=tmp_path / "out", **choices)


@pytest.mark.parametrize("values, index", [([50, 20], 1), ([20, 50], 0)])
def test_worst_pm_is_the_least_in_either_order(values, index):
    cell = study.worst(PM, points(values))
    assert (cell.worst, cell.worst_at) == (20, {"iload": index})
    assert cell.breaks


@pytest.mark.parametrize("values, index", [([40, 160], 1), ([160, 40], 0)])
def test_worst_undershoot_is_the_greatest_in_either_order(values, index):
    cell = study.worst(UNDERSHOOT, points(values))
    assert (cell.worst, cell.worst_at) == (160, {"iload": index})
    assert cell.breaks


@pytest.mark.parametrize("values, worst, index", [
    ([1.7912, 1.7998, 1.8300], 1.8300, 2),
    ([1.8300, 1.7998, 1.7680], 1.7680, 2),
    ([1.7660, 1.8300], 1.7660, 0),
])
def test_two_sided_row_keeps_both_ends_and_the_nearest_limit(values, worst, index):
    cell = study.worst(VOUT, points(values, "vdd"))
    assert (cell.least, cell.greatest) == (min(values), max(values))
    assert (cell.worst, cell.worst_at) == (worst, {"vdd": index})
    assert not cell.breaks
    assert study.cell_text(VOUT, cell) == f"{min(values):.5g}..{max(values):.5g}"


@pytest.mark.parametrize("row, value, broken", [
    (PM, 44.999, True), (PM, 45.001, False), (PM, 45, False),
    (UNDERSHOOT, 150.001, True), (UNDERSHOOT, 149.999, False),
    (VOUT, 1.7639, True), (VOUT, 1.7641, False), (VOUT, 1.8361, True), (VOUT, 1.8359, False),
])
def test_value_just_past_a_limit_breaks_it(row, value, broken):
    cell = study.worst(row, points([value]))
    assert cell.breaks is broken
    assert study.cell_text(row, cell).endswith("!") is broken


def test_echo_study_reads_worst_and_shares_runs(tmp_path, capsys):
    results = run(tmp_path, rows=["pm", "pm_mc", "supply"])
    printed = capsys.readouterr().out
    print(printed)

    # Check the worst pm and where it sits
    for corner in ("tt", "ss_cold"):
        cell = results["plain"]["pm"][corner]
        assert (cell.worst, cell.worst_at) == (20, {"level": 20, "vdd": 3.3})
    assert set(results["plain"]["pm_mc"]) == {"tt"}

    # Check the rail: the corner's vdd, breaking the row at ss_cold
    assert results["plain"]["supply"]["tt"].worst == pytest.approx(3.3)
    assert results["plain"]["supply"]["ss_cold"].breaks

    # Check that pm_mc shares the runs of pm, and the table's marks
    out = tmp_path / "out"
    assert len(list((out / "plain" / "echo").iterdir())) == 12 + 2
    table = (out / "plain" / "table.txt").read_text()
    assert re.search(r"^pm\s+>= 45\s+deg\s+20!\s+20!$", table, re.MULTILINE), table
    assert re.search(r"^pm_mc\s+>= 45\s+deg\s+20!\s+-$", table, re.MULTILINE), table
    assert re.search(r"^supply\s+3.1..3.5\s+V\s+3.3\s+3!$", table, re.MULTILINE), table
    assert re.search(r"^\s+tt\s+level=20 vdd=3.3$", table, re.MULTILINE), table
    assert "Monte Carlo" in printed

    # Check the deck, the figures and the candidate's changes
    deck = (out / "plain" / "echo" / "ss_cold_level_20_vdd_3.6" / "run.sp").read_text()
    assert "cornerMOShv.lib mos_ss\n" in deck and "cornerRES.lib res_wcs\n" in deck
    assert ".temp -40\n.param vdd=3.6 level=20\n" in deck
    figures = json.loads((out / "plain" / "figures.json").read_text())
    assert len(figures["runs"]) == 14
    assert figures["rows"]["pm"]["corners"]["tt"]["worst_at"] == {"level": 20, "vdd": 3.3}
    netlist = (out / "longer" / "ldo.spice").read_text()
    assert "XRZ_12 " in netlist and "XCZ EO Z cap_cmim w=30u" in netlist


@pytest.mark.parametrize("row, reason", [
    ("missing", "prints no gain"),
    ("garbled", "pm = 'abc' is not a finite number"),
    ("nan", "pm = 'nan' is not a finite number"),
    ("void", r"ngspice: Error: .*nosuch"),
    ("quit", "ngspice exited with code 3"),
    ("crash", "ngspice exited with code 1: Error: unknown subckt"),
    ("post", r"post script 'python3 -m nitsize.loopgain' exited with code 1: loopgain: .*no such file"),
])
def test_failed_run_fails_the_study(tmp_path, row, reason):
    with pytest.raises(study.StudyError) as caught:
        run(tmp_path, candidates=["plain"], corners=["tt"], rows=[row])
    print(caught.value)
    assert re.search(rf"1 of 1 runs failed.*\n.*out/plain/\w+/tt[\w.]*: {reason}", str(caught.value)), caught.value

    # Check the void cell and the listed reason
    table = (tmp_path / "out" / "plain" / "table.txt").read_text()
    assert re.search(rf"^{row}\s.*\svoid$", table, re.MULTILINE), table
    assert re.search(rf"^failed runs, 1\n  .*: {reason}", table, re.MULTILINE), table


def test_failed_run_exits_2_after_the_others(tmp_path, capsys):
    arguments = ["study", "--study", str(STUDY), "--candidate", "plain", "--row", "pm", "crash",
                 "--jobs", "2", "--output", str(tmp_path / "out")]
    assert cli.main(arguments) == 2
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert captured.out.count("pm = ") == 12
    assert "nitsize study: 2 of 14 runs failed" in captured.err
    assert captured.err.count("unknown subckt") == 2

    # Check that the table and figures are written, the crash row void
    table = (tmp_path / "out" / "plain" / "table.txt").read_text()
    assert re.search(r"^pm\s+>= 45\s+deg\s+20!\s+20!$", table, re.MULTILINE), table
    assert re.search(r"^crash\s+>= 45\s+void\s+void$", table, re.MULTILINE), table
    figures = json.loads((tmp_path / "out" / "plain" / "figures.json").read_text())
    assert figures["rows"]["crash"]["corners"]["tt"]["void"]
    assert sum(run["failure"] is not None for run in figures["runs"]) == 2


@pytest.mark.parametrize("old, new, message", [
    ("[study]", "colour = 1\n[study]", "the file has unknown keys colour"),
    ('rows = ["pm", "supply"]', 'rows = ["pm", "supply"]\nrow = "pm"', "study has unknown keys row"),
    ('name = "plain"', 'name = "plain"\nsets = {}', "candidate plain has unknown keys sets"),
    ('"RZ.segments" = 12', '"RZ9.segments" = 12', "set RZ9.segments names no device"),
    ('"RZ.segments" = 12', '"RZ.fingers" = 12', "RZ has no key fingers"),
    ('"RZ.segments" = 12', '"RZ" = 12', "set key 'RZ' must read DEVICE.key"),
    ('design = "designs/ldo/design.toml"', 'design = "designs/ldo/absent.toml"', "absent.toml: no such design input"),
    ('rows = ["pm", "supply"]', 'rows = ["pm", "psrr"]', "no \\[\\[spec\\]\\] row psrr"),
])
def test_bad_study_file_fails_before_running(tmp_path, old, new, message):
    with pytest.raises(study.StudyError, match=message):
        study.plan(study_copy(tmp_path, old, new), output=tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("choices, message", [
    ({"candidates": ["shorter"]}, "no candidate shorter"),
    ({"corners": ["ff_hot"]}, "no corner ff_hot"),
    ({"rows": ["dropout"]}, "no \\[\\[spec\\]\\] row dropout"),
])
def test_unknown_name_on_the_command_line_fails(tmp_path, choices, message):
    with pytest.raises(study.StudyError, match=message):
        study.plan(STUDY, output=tmp_path / "out", **choices)


def test_missing_study_file_fails(tmp_path):
    with pytest.raises(study.StudyError, match="absent.toml: no such study file"):
        study.plan(tmp_path / "absent.toml")
    assert cli.main(["study", "--study", str(tmp_path / "absent.toml")]) == 2


def test_dropped_device_gets_the_readers_error(tmp_path):
    path = study_copy(tmp_path, 'name = "plain"', 'name = "plain"\ndrop = ["MB"]')
    with pytest.raises(design_input.DesignError, match="candidate plain: .*missing devices MB"):
        study.plan(path, output=tmp_path / "out")


def test_check_gives_the_messages_of_load():
    data = design_input.read(DESIGN)
    assert design_input.check(data, DESIGN) == design_input.load(DESIGN)
    del data["device"]["MB"]
    with pytest.raises(design_input.DesignError, match="missing devices MB"):
        design_input.check(data, DESIGN)


def test_real_study_plans_shared_runs():
    plan = study.plan(study.ROOT / "designs" / "ldo" / "study.toml", candidates=["chosen"])
    benches = [run.bench.name for run in plan.runs]
    print({name: benches.count(name) for name in dict.fromkeys(benches)})
    assert benches.count("stb") == 5 * 15
    assert benches.count("dc") == 5 * 2
    assert {tuple(run.needs) for run in plan.runs if run.bench.name == "dc"} == {("vout_min", "vout_max")}
