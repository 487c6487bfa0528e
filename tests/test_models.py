"""Loop model against the compensation study

Holds the loop model (nitsize.models.ldo on the gm/ID tables) to the stb and
psrr benches as the study ran them, for every candidate of the chosen
topology and its value variants. The study's figures are in
tests/cases/study_loop/, written by `nitsize study` (see the README there).

At tt, at each load, the model's least phase margin over the ESRs must lie
within 8 degrees of the bench's, and its crossover, at the ESR where the
bench's least sits, within 25 %. Over all corners, loads and ESRs, the
model's least margin must lie within 8 degrees of the bench's least, and its
crossover at the bench's worst point within 25 %. The supply rejection at
100 Hz must lie within 3 dB at tt and at its worst corner. The cases read the
tables in build/tables; a missing table fails them.

A case that misses stays in as a listed miss of signoff/pending (strict
xfail, so that a case that starts to pass fails the run until its row is
removed).
"""

import json
import math
import re

import pytest

from nitsize import config, study
from nitsize import design as design_input
from nitsize.models import ldo
from tests.conftest import ROOT

FIGURES = ROOT / "tests" / "cases" / "study_loop"
TABLES = ROOT / "build" / "tables"
STUDY = ROOT / "designs" / "ldo" / "study.toml"
CONFIG = ROOT / "signoff" / "ldo.toml"
HAND_SIZING = ROOT / "designs" / "ldo" / "hand_sizing.toml"

# Candidates of the chosen topology and its value variants
CANDIDATES = ["chosen", "chosen_mb4", "chosen_mz2", "chosen_mz1", "recovery_cz16", "recovery_cz125", "no_floor",
              "tracking_rz_at_eo", "tracking_no_rz"]
LOADS = [0, 1e-5, 1e-4, 1e-3, 1e-2]
ESRS = [0.01, 0.1, 0.5]

# Agreement with the benches
PM_TOLERANCE_DEG = 8.0
CROSSOVER_TOLERANCE = 0.25
PSRR_TOLERANCE_DB = 3.0

# Listed misses: (candidate, case) and the row of signoff/pending that lists them
MISSES = {}


# Read the study's figures of one candidate
def bench_figures(candidate):
    data = json.loads((FIGURES / f"{candidate}.json").read_text())
    stb = {(run["corner"], run["point"]["iload"], run["point"]["esr"]): run["figures"]
           for run in data["runs"] if run["bench"] == "stb"}
    psrr = {run["corner"]: run["figures"]["psrr_100hz"] for run in data["runs"] if run["bench"] == "psrr"}
    return stb, psrr


@pytest.fixture(scope="module")
def models():
    """Build each candidate's regulators at every corner once, as the cases ask."""
    plan_study = study.load_study(STUDY)
    configuration = config.load_config(CONFIG)
    known = {candidate.name: candidate for candidate in plan_study.candidates}
    built = {}

    def model(name, corner):
        if (name, corner) not in built:
            from nitsize import predict
            data = study.candidate_data(plan_study, known[name])
            design, variant = predict.candidate_design(plan_study, data, known[name])
            built[name, corner] = ldo.regulator_at(design, configuration.corners[corner], TABLES, variant)
        return built[name, corner]
    return model


# Mark a listed miss
def case(candidate, name):
    key = (candidate, name)
    marks = [pytest.mark.xfail(strict=True, reason=f"listed miss {MISSES[key]}")] if key in MISSES else []
    return pytest.param(candidate, name, marks=marks, id=f"{candidate}-{name}")


@pytest.mark.parametrize("candidate, name", [case(candidate, f"tt_{load:g}") for candidate in CANDIDATES
                                             for load in LOADS])
def test_margin_and_crossover_at_tt(models, candidate, name):
    iload = float(name.split("_", 1)[1])
    stb, _ = bench_figures(candidate)
    regulator = models(candidate, "tt")

    # Take the least margin over the ESRs of each
    bench_esr = min(ESRS, key=lambda esr: stb["tt", iload, esr]["pm"])
    model_pm = min(regulator.loop(iload, esr).pm for esr in ESRS)
    bench_pm = stb["tt", iload, bench_esr]["pm"]
    ratio = regulator.loop(iload, bench_esr).crossover_hz / stb["tt", iload, bench_esr]["crossover_hz"]
    print(f"{candidate} tt {iload:g} A: pm {model_pm:.1f} against {bench_pm:.1f} deg, crossover ratio "
          f"{ratio:.3f} at ESR {bench_esr:g}")
    assert abs(model_pm - bench_pm) <= PM_TOLERANCE_DEG
    assert abs(ratio - 1) <= CROSSOVER_TOLERANCE


@pytest.mark.parametrize("candidate, name", [case(candidate, "least") for candidate in CANDIDATES])
def test_least_margin_over_the_corners(models, candidate, name):
    stb, _ = bench_figures(candidate)
    corners = sorted({corner for corner, _, _ in stb})

    # Find each least, and the bench's point
    bench_point = min(stb, key=lambda point: stb[point]["pm"])
    model_least = min((models(candidate, corner).loop(iload, esr).pm, corner, iload, esr)
                      for corner in corners for iload in LOADS for esr in ESRS)
    corner, iload, esr = bench_point
    ratio = models(candidate, corner).loop(iload, esr).crossover_hz / stb[bench_point]["crossover_hz"]
    print(f"{candidate}: least pm {model_least[0]:.1f} deg at {model_least[1:]} against "
          f"{stb[bench_point]['pm']:.1f} deg at {bench_point}, crossover ratio {ratio:.3f} there")
    assert abs(model_least[0] - stb[bench_point]["pm"]) <= PM_TOLERANCE_DEG
    assert abs(ratio - 1) <= CROSSOVER_TOLERANCE


@pytest.mark.parametrize("candidate, name", [case(candidate, "psrr") for candidate in CANDIDATES])
def test_supply_rejection_at_tt_and_its_worst_corner(models, candidate, name):
    _, psrr = bench_figures(candidate)
    worst = min(psrr, key=psrr.get)
    for corner in dict.fromkeys(["tt", worst]):
        model = models(candidate, corner).psrr(1e-3)[100.0]
        print(f"{candidate} {corner}: psrr_100hz {model:.2f} against {psrr[corner]:.2f} dB")
        assert abs(model - psrr[corner]) <= PSRR_TOLERANCE_DB


# Hand calculation at 1 mA, tt, 10 mOhm, from doc/compensation.rst
HAND = {"crossover_hz": 45.5e3, "lag_pole_hz": 686.0, "lag_zero_hz": 16.8e3, "fast_pole_hz": 1.28e6}


def nearest(values, target):
    """Return the magnitude of the root nearest a frequency on a log scale."""
    magnitudes = [abs(value) for value in values if abs(value) > 0]
    return min(magnitudes, key=lambda value: abs(math.log(value / target)))


def test_hand_calculation_at_1ma(models):
    regulator = models("chosen", "tt")
    loop = regulator.loop(1e-3, 0.01)
    poles, zeros = regulator.roots(1e-3, 0.01)
    found = {"crossover_hz": loop.crossover_hz, "lag_pole_hz": nearest(poles, HAND["lag_pole_hz"]),
             "lag_zero_hz": nearest(zeros, HAND["lag_zero_hz"]), "fast_pole_hz": nearest(poles, HAND["fast_pole_hz"])}
    for name, value in found.items():
        print(f"{name}: model {value:.4g}, hand {HAND[name]:.4g}, ratio {value / HAND[name]:.3f}")
    for name, value in found.items():
        assert abs(value / HAND[name] - 1) <= CROSSOVER_TOLERANCE, name

    # Check that no other root sits between half and twice each hand figure
    for name, roots in (("lag_pole_hz", poles), ("lag_zero_hz", zeros)):
        near = [abs(root) for root in roots if 0.5 < abs(root) / HAND[name] < 2]
        assert len(near) == 1, f"{name}: roots {near} near {HAND[name]:g} Hz"


def test_misses_are_listed():
    rows = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    missing = sorted(set(MISSES.values()) - set(rows))
    assert not missing, f"signoff/pending lacks {', '.join(missing)}, which failing model cases need"


def test_model_needs_its_tables(tmp_path):
    configuration = config.load_config(CONFIG)
    design = design_input.load(ROOT / "designs" / "ldo" / "design.toml")
    with pytest.raises(ldo.ModelError, match="no table of sg13_hv_nmos"):
        ldo.regulator_at(design, configuration.corners["tt"], tmp_path)


# Check the crossing of review finding T1, outside the five corners
def test_least_margin_at_the_t1_crossing():
    crossing_config = config.load_config(ROOT / "tests" / "cases" / "study_t1" / "ldo.toml")
    corner = crossing_config.corners["ss_hot_bcs_3v6"]
    data = json.loads((ROOT / "tests" / "cases" / "study_t1" / "chosen.json").read_text())
    stb = {(run["point"]["iload"], run["point"]["esr"]): run["figures"] for run in data["runs"]
           if run["bench"] == "stb"}
    psrr = [run["figures"]["psrr_100hz"] for run in data["runs"] if run["bench"] == "psrr"][0]
    regulator = ldo.regulator_at(design_input.load(ROOT / "designs" / "ldo" / "design.toml", sizing=HAND_SIZING),
                                 corner, TABLES, table_corner="ss_hot")

    # Compare the least margins, the crossover at the bench's worst point and the rejection
    bench_point = min(stb, key=lambda point: stb[point]["pm"])
    model_least = min(regulator.loop(*point).pm for point in stb)
    ratio = regulator.loop(*bench_point).crossover_hz / stb[bench_point]["crossover_hz"]
    rejection = regulator.psrr(1e-3)[100.0]
    print(f"T1 crossing: least pm {model_least:.1f} against {stb[bench_point]['pm']:.1f} deg at {bench_point}, "
          f"crossover ratio {ratio:.3f}, psrr_100hz {rejection:.2f} against {psrr:.2f} dB")
    assert abs(model_least - stb[bench_point]["pm"]) <= PM_TOLERANCE_DEG
    assert abs(ratio - 1) <= CROSSOVER_TOLERANCE
    assert abs(rejection - psrr) <= PSRR_TOLERANCE_DB


# Check that every crossing of the five corners solves
def test_every_crossing_solves_at_1ma():
    configuration = config.load_config(CONFIG)
    design = design_input.load(ROOT / "designs" / "ldo" / "design.toml", sizing=HAND_SIZING)
    crossings = ldo.crossings(configuration.corners.values())
    assert len(crossings) == 5 * 3 * 3 * 2
    margins = {}
    for corner in crossings:
        regulator = ldo.regulator_at(design, corner, TABLES, table_corner=corner.name.split()[0])
        margins[corner.name] = regulator.loop(1e-3, 0.01).pm
    least = min(margins, key=margins.get)
    print(f"{len(margins)} crossings at 1 mA, 10 mOhm: least pm {margins[least]:.1f} deg at {least}")
    assert all(math.isfinite(value) for value in margins.values())


def test_table_of_another_corner_is_refused():
    configuration = config.load_config(CONFIG)
    design = design_input.load(ROOT / "designs" / "ldo" / "design.toml")
    with pytest.raises(ldo.ModelError, match="holds ss at 125"):
        ldo.regulator_at(design, configuration.corners["tt"], TABLES, table_corner="ss_hot")


# Check the candidate table of nitsize model
def test_model_table_has_the_study_rows_and_the_loads_between(tmp_path, capsys):
    from nitsize import predict
    judged = predict.run_model(STUDY, ["chosen"], ["tt"], TABLES, tmp_path)
    table = (tmp_path / "chosen" / "table.txt").read_text()
    print(table)
    assert judged["chosen"]["pm"]["tt"].worst_at == {"iload": 1e-3, "esr": 0.01}
    assert re.search(r"^pm\s+>= 45\s+deg\s+6\d\.\d+$", table, re.MULTILINE), table
    assert re.search(r"^psrr_100hz\s+>= 50\s+dB\s+5\d\.\d+$", table, re.MULTILINE), table
    for load in ("3e-06", "3e-05", "0.0003", "0.002", "0.005"):
        assert re.search(rf"^{re.escape(load)}\s+\d+\.\d$", table, re.MULTILINE), load
    figures = json.loads((tmp_path / "chosen" / "figures.json").read_text())
    assert len(figures["corners"]["tt"]["points"]) == 10 * 3


def test_candidate_that_the_model_does_not_describe_is_refused(tmp_path):
    from nitsize import predict
    with pytest.raises(predict.PredictError, match="start_pairs changes the templates .* gives no model key"):
        predict.run_model(STUDY, ["start_pairs"], ["tt"], TABLES, tmp_path)
    assert not (tmp_path / "start_pairs").exists()


def test_unknown_variant_key_is_refused(tmp_path):
    from nitsize import predict
    study_file = tmp_path / "study.toml"
    study_file.write_text(STUDY.read_text().replace('model = {floor = false}', 'model = {floors = false}'))
    with pytest.raises(predict.PredictError, match="no_floor: model .*floors"):
        predict.run_model(study_file, ["no_floor"], ["tt"], TABLES, tmp_path / "out")


# Check the zero-VSB slice against the full four-axis cubic
@pytest.mark.parametrize("kind", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_zero_vsb_slice_reads_as_the_full_cubic(kind):
    from nitsize.models import devices
    table = devices.load_tables("ss_cold", TABLES)[kind]
    biases = [(0.45, 0.3, 0.05), (1.3, 0.72, 1.1), (8.0, 1.9, 3.5), (2.5, 0.61, 0.2)]
    for length, vgs, vds in biases:
        sliced = table.at(length, vgs, vds, 0.0)
        table._grounded = False
        try:
            full = table.at(length, vgs, vds, 0.0)
        finally:
            table._grounded = True
        worst = max(abs(a / b - 1) for a, b in zip(sliced, full) if b != 0)
        print(f"{kind} L {length} VGS {vgs} VDS {vds}: slice against full cubic {worst:.2e}")
        assert worst < 1e-9
