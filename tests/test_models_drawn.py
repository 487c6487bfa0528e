"""Loop model after extraction

Holds the loop model in its form after extraction (the drawn cell's
parasitic table, the device capacitances at pre_layout = 0 and the drawn
junctions) to the stb bench on the block with signoff's extraction of ldo_ea
in place of its schematic, from the run kept in tests/cases/extracted_loop/
(its README names the run). Checks the junctions' scaling to another size and
the refusal of a table net that the model does not have.
"""

import csv
import dataclasses
import re

import pytest

from nitsize import config, parasitics
from nitsize import design as design_input
from nitsize.models import layout, ldo
from nitsize.models.devices import ModelError
from tests.conftest import CASES, ROOT

RUN = CASES / "extracted_loop"
RUNS = (RUN, CASES / "extracted_loop_shifts")
TABLES = ROOT / "build" / "tables"

# Agreement of the model's margin with the bench's, in deg
PM_TOLERANCE_DEG = 2.0

# The points of the first run that the model must hold: its least margins
# after extraction, at light and at heavy load
REQUIRED = (("ff_cold", 1e-4), ("ss_cold", 1e-2))

# Listed misses: (run, corner, load) and the row of signoff/pending that lists them
MISSES = {}


# Read the bench's margins of a run
def bench_margins(run=RUN):
    found = {}
    with open(run / "stb.csv", newline="") as stream:
        for row in csv.DictReader(stream):
            words = dict(word.split("=") for word in row["where"].split()[1:])
            found[row["where"].split()[0], float(words["iload"]), float(words["esr"])] = float(row["value"])
    return found


@pytest.fixture(scope="module")
def drawn():
    return parasitics.load_table(RUN / "parasitics.toml")


@pytest.fixture(scope="module")
def design():
    return design_input.load(ROOT / "designs" / "ldo" / "design.toml", sizing=RUN / "sizing.toml")


@pytest.fixture(scope="module")
def regulators():
    configuration = config.load_config(ROOT / "signoff" / "ldo.toml")
    built = {}

    def regulator(run, corner):
        if (run, corner) not in built:
            design = design_input.load(ROOT / "designs" / "ldo" / "design.toml", sizing=run / "sizing.toml")
            drawn = parasitics.load_table(run / "parasitics.toml")
            built[run, corner] = ldo.regulator_at(design, configuration.corners[corner], TABLES, drawn=drawn)
        return built[run, corner]
    return regulator


def test_run_holds_the_five_corners_and_the_pm_row_loads():
    for run in RUNS:
        print(f"{run.name}: {len(bench_margins(run))} margins")
        assert len(bench_margins(run)) == 25
    margins = bench_margins()
    assert margins["ff_cold", 1e-4, 0.01] == pytest.approx(34.993)
    assert margins["ss_cold", 1e-2, 0.01] == pytest.approx(43.753)


@pytest.mark.parametrize("run, corner, iload, esr", [(run, *point) for run in RUNS
                                                     for point in sorted(bench_margins(run))])
def test_model_after_extraction_follows_the_bench(regulators, run, corner, iload, esr, request):
    if (run.name, corner, iload) in MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason=MISSES[run.name, corner, iload]))
    bench = bench_margins(run)[corner, iload, esr]
    model = regulators(run, corner).loop(iload, esr).pm
    required = " (required)" if run == RUN and (corner, iload) in REQUIRED else ""
    print(f"{run.name} {corner} {iload:g} A {esr:g} Ohm: model {model:.2f} deg, bench {bench:.2f} deg{required}")
    assert abs(model - bench) <= PM_TOLERANCE_DEG


def test_required_points_are_not_listed_misses():
    assert not {(RUN.name, *point) for point in REQUIRED} & set(MISSES)


def test_junctions_scale_to_another_size(drawn, design):
    found = drawn.devices["MO1"]
    same = layout.junctions(drawn, design["MO1"])
    print(f"MO1 drawn: {found}")
    assert same.drain_area_um2 == found.drain_area_um2 and same.width_um == found.width_um

    # Twice the fingers of the same width take twice the diffusions
    doubled = dataclasses.replace(design["MO1"], fingers=2 * design["MO1"].fingers)
    scaled = layout.junctions(drawn, doubled)
    print(f"MO1 at twice its fingers: {scaled}")
    assert scaled.drain_area_um2 == pytest.approx(2 * found.drain_area_um2)
    assert scaled.drain_perimeter_um == pytest.approx(2 * found.drain_perimeter_um)

    # A wider finger keeps its diffusion length and its ends
    wider = dataclasses.replace(design["MO1"], finger_width_um=2 * design["MO1"].finger_width_um)
    scaled = layout.junctions(drawn, wider)
    length = found.drain_area_um2 / found.width_um
    assert scaled.drain_area_um2 == pytest.approx(length * 2 * found.width_um)
    assert scaled.drain_perimeter_um == pytest.approx(found.drain_perimeter_um + 2 * found.width_um)


def test_a_device_missing_from_the_table_is_refused(drawn, design):
    with pytest.raises(ModelError, match="no device MP"):
        layout.junctions(drawn, design["MP"])


def test_a_table_net_the_model_lacks_is_refused(drawn, design, tmp_path):
    text = (RUN / "parasitics.toml").read_text()
    changed = re.sub(r'^"EO N1" = ', '"EO NX" = ', text, count=1, flags=re.MULTILINE)
    assert changed != text
    path = tmp_path / "parasitics.toml"
    path.write_text(changed)
    configuration = config.load_config(ROOT / "signoff" / "ldo.toml")
    regulator = ldo.regulator_at(design, configuration.corners["tt"], TABLES, drawn=parasitics.load_table(path))
    with pytest.raises(ModelError, match="net NX is not a node of the loop model"):
        regulator.loop(1e-4, 0.01)
