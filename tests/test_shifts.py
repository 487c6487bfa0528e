"""Threshold shifts of the margin

Holds the threshold shift study's netlist writer and Pelgrom deviation to
hand figures, the margin's spread and the reach of the shifts to stand-in
regulators with hand-made margins, and the loop model's shifted margins to
the stb bench's in tests/cases/threshold_shifts/ (its README names the run).
"""

import json
import math
from types import SimpleNamespace

import pytest

from nitsize import config, predict, shifts
from nitsize import design as design_input
from nitsize.models import figures, ldo
from nitsize.optimiser import Finding, Point, judge_shifts
from tests.conftest import CASES, ROOT

STUDY = CASES / "threshold_shifts"
TABLES = ROOT / "build" / "tables"

# Agreement of the model's margin with the bench's, in deg
PM_TOLERANCE_DEG = 2.0

NETLIST = """* two cells
.subckt ldo_pass VIN VOUT PG VSS
XMS PG PG SN VIN sg13_hv_pmos w=10u l=0.45u ng=1
.ends ldo_pass
.subckt ldo_ea VIN VFB VREF IBIAS PG VSS
XMZ Z PG ZR VIN sg13_hv_pmos w=0.3u l=2u ng=1
XMB VSS EO PG PG sg13_hv_pmos w=20u l=0.45u ng=2
.ends ldo_ea
"""


class StandIn:
    """A regulator whose margins are given: nominal, and {(device, sign): margin} when shifted."""

    def __init__(self, design, margins, shifts_=None, log=None):
        self.design = design
        self.margins = margins
        self.shifts = shifts_ or {}
        self.log = [] if log is None else log

    def loop(self, iload, esr):
        if not self.shifts:
            return SimpleNamespace(pm=self.margins[iload]["nominal"])
        (name, volts), = self.shifts.items()
        return SimpleNamespace(pm=self.margins[iload][name, 1 if volts > 0 else -1])

    def shifted(self, shifts_):
        return StandIn(self.design, self.margins, shifts_, self.log)

    def solve_shifted(self, iloads, variants):
        self.log.append(tuple(iloads))


# Build a design of two transistors of known area
def two_devices():
    return {"MZ": design_input.Mos("MZ", "sg13_hv_pmos", 1, 0.3, 2.0),
            "MT": design_input.Mos("MT", "sg13_hv_nmos", 2, 3.9, 0.5)}


def test_threshold_sigma_follows_pelgrom():
    coefficients = figures.mismatch_coefficients()
    devices = two_devices()
    mz = figures.threshold_sigma(devices["MZ"], coefficients)
    mt = figures.threshold_sigma(devices["MT"], coefficients)
    print(f"MZ 0.3 x 2 um: {1e3 * mz:.4f} mV, MT 7.8 x 0.5 um: {1e3 * mt:.4f} mV")
    assert mz == pytest.approx(4.5e-3 / math.sqrt(0.6), rel=1e-12)
    assert mt == pytest.approx(7.0e-3 / math.sqrt(3.9), rel=1e-12)
    assert 3 * mz == pytest.approx(17.43e-3, abs=0.01e-3)


def test_shifted_netlist_puts_a_source_in_series_with_one_gate():
    text = shifts.shifted_netlist(NETLIST, "ldo_ea", "MZ", 0.0174)
    print(text)
    assert "XMZ Z MZ_SHIFTED_GATE ZR VIN sg13_hv_pmos w=0.3u l=2u ng=1" in text
    assert "VMZ_SHIFT MZ_SHIFTED_GATE PG dc 0.0174" in text
    assert "XMB VSS EO PG PG" in text and "XMS PG PG SN VIN" in text
    lowered = shifts.shifted_netlist(NETLIST, "ldo_pass", "MS", -0.0064)
    assert "XMS PG MS_SHIFTED_GATE SN VIN" in lowered and "VMS_SHIFT MS_SHIFTED_GATE PG dc -0.0064" in lowered


def test_shifted_netlist_refuses_a_device_it_does_not_find():
    with pytest.raises(shifts.ShiftError, match="no instance XMS in subckt ldo_ea"):
        shifts.shifted_netlist(NETLIST, "ldo_ea", "MS", 0.01)
    with pytest.raises(shifts.ShiftError, match="MB is written twice"):
        shifts.shifted_netlist(NETLIST.replace("XMB VSS", "XMB VSS EO PG PG x\nXMB VSS"), "ldo_ea", "MB", 0.01)


@pytest.mark.parametrize("raised, lowered", [(40.0, 58.0), (60.0, 42.0)])
def test_spread_takes_the_larger_change_of_each_device(raised, lowered):
    margins = {1e-4: {"nominal": 50.0, ("MZ", 1): raised, ("MZ", -1): lowered, ("MT", 1): 51.0, ("MT", -1): 47.0}}
    regulator = StandIn(two_devices(), margins)
    spread, changes = figures.margin_spread(regulator, 1e-4, 0.01, ["MZ", "MT"], 3.0,
                                            figures.mismatch_coefficients())
    print(f"raised {raised}, lowered {lowered}: spread {spread:.4f} deg, parts {changes}")
    assert changes == {"MZ": pytest.approx(10.0), "MT": pytest.approx(3.0)}
    assert spread == pytest.approx(math.sqrt(109.0))
    assert regulator.log == [(1e-4,)]


# Judge hand-made margins under the shifts with stand-in spreads
def judge_margins(margins, spreads, reach, shift_screen=None, stop=True):
    points = [Point("pm", 0, iload, 0.01) for iload in margins]
    findings = [Finding(point, "pm", value, 46.8, "min", f"{point.iload:g} A") for point, value in
                zip(points, margins.values())]
    evaluated = []

    def spread(point):
        evaluated.append(point.iload)
        return spreads[point.iload], {}

    def shifted(finding):
        value, _ = spread(finding.point)
        return Finding(finding.point, "pm", finding.value - value, finding.limit, "min", finding.where)

    judging = SimpleNamespace(spread=spread, shifted=shifted, prepare_shifts=lambda crossing, iloads: None)
    context = SimpleNamespace(specification=SimpleNamespace(mismatch={"reach_deg": reach}))
    verdict = judge_shifts(context, judging, findings, stop, shift_screen)
    return verdict, sorted(set(evaluated))


def test_shifts_reach_the_points_within_reach_of_the_bound():
    margins = {1e-5: 47.5, 1e-4: 52.0, 1e-3: 70.0}
    verdict, evaluated = judge_margins(margins, {1e-5: 0.5, 1e-4: 4.0, 1e-3: 30.0}, reach=10.0)
    print(f"met {verdict.met}, evaluated at {evaluated}")
    assert verdict.met and evaluated == [1e-5, 1e-4]

    # A screened point's spread larger than the reach widens it
    margins, spreads = {1e-5: 47.5, 1e-4: 60.0, 1e-3: 80.0}, {1e-5: 0.5, 1e-4: 1.0, 1e-3: 20.0}
    verdict, evaluated = judge_margins(margins, spreads, reach=5.0)
    assert verdict.met and evaluated == [1e-5]
    verdict, evaluated = judge_margins(margins, spreads, reach=5.0, shift_screen=[Point("pm", 0, 1e-3, 0.01)])
    print(f"reach 5 widened to 20 deg by the screened point: evaluated at {evaluated}")
    assert verdict.met and evaluated == [1e-5, 1e-4, 1e-3]

    # Without stop every point is judged
    verdict, evaluated = judge_margins(margins, spreads, reach=5.0, stop=False)
    assert evaluated == [1e-5, 1e-4, 1e-3]


def test_a_point_just_past_its_bound_under_the_shifts_fails_and_joins_the_screen():
    screen = []
    verdict, _ = judge_margins({1e-5: 50.0, 1e-4: 52.0}, {1e-5: 3.2 + 1e-6, 1e-4: 1.0}, reach=10.0,
                               shift_screen=screen)
    print(f"met {verdict.met}, stage {verdict.stage}, reason {verdict.reason}, screen {screen}")
    assert not verdict.met and verdict.stage == "shift"
    assert verdict.failed.shortfall == pytest.approx(1e-6, abs=1e-9)
    assert [point.iload for point in screen] == [1e-5]
    verdict, _ = judge_margins({1e-5: 50.0, 1e-4: 52.0}, {1e-5: 3.2 - 1e-6, 1e-4: 1.0}, reach=10.0)
    assert verdict.met


def test_screened_points_are_judged_first_even_beyond_reach():
    screen = [Point("pm", 0, 1e-3, 0.01)]
    verdict, evaluated = judge_margins({1e-5: 47.5, 1e-3: 80.0}, {1e-5: 0.5, 1e-3: 40.0}, reach=5.0,
                                       shift_screen=screen)
    print(f"met {verdict.met}, evaluated at {evaluated}")
    assert not verdict.met and verdict.failed.point.iload == 1e-3
    assert evaluated == [1e-3]


def test_benchmark_takes_the_same_reach():
    margins = {iload: {"nominal": value, ("MZ", 1): value - spread, ("MZ", -1): value}
               for iload, value, spread in ((1e-5, 47.5, 0.5), (1e-4, 52.0, 4.0), (1e-3, 70.0, 30.0))}
    regulator = StandIn({"MZ": two_devices()["MZ"]}, margins)
    found = {"points": [{"iload": iload, "esr": 0.01, "pm": values["nominal"]} for iload, values in margins.items()]}
    taken = predict.shifted_figures(regulator, found, {"devices": ("MZ",), "sigmas": 3.0, "reach_deg": 10.0}, 46.8,
                                    figures.mismatch_coefficients())
    print(f"taken {taken}, batches {regulator.log}")
    assert [(iload, round(spread, 6)) for iload, _, spread in taken] == [(1e-5, 0.5), (1e-4, 4.0)]
    assert regulator.log[0] == (1e-5, 1e-4)


@pytest.fixture(scope="module")
def study():
    return json.loads((STUDY / "shifts.json").read_text())


@pytest.fixture(scope="module")
def regulators():
    configuration = config.load_config(ROOT / "signoff" / "ldo.toml")
    design = design_input.load(ROOT / "designs" / "ldo" / "design.toml", sizing=STUDY / "sizing.toml")
    built = {}

    def regulator(corner):
        if corner not in built:
            built[corner] = ldo.regulator_at(design, configuration.corners[corner], TABLES)
        return built[corner]
    return regulator


def test_study_holds_every_device_both_ways(study):
    runs = study["runs"]
    devices = {run["device"] for run in runs if run["device"]}
    assert devices == set(shifts.CELLS["ldo_ea"]) | set(shifts.CELLS["ldo_pass"])
    assert all(not run["failure"] and run["pm"] is not None for run in runs)
    assert len(runs) == (2 * len(devices) + 1) * len(shifts.POINTS)


def test_model_follows_the_bench_under_every_shift(study, regulators):
    worst = (0.0, None)
    for run in study["runs"]:
        regulator = regulators(run["corner"])
        if run["device"]:
            regulator = regulator.shifted({run["device"]: run["shift_v"]})
        value = regulator.loop(run["iload"], run["esr"]).pm
        error = value - run["pm"]
        if abs(error) > abs(worst[0]):
            worst = (error, run)
        if run["device"] == "MZ" and run["corner"] == "ff_cold" and run["iload"] == 1e-4:
            print(f"MZ {1e3 * run['shift_v']:+.1f} mV at ff_cold, 100 uA: model {value:.2f} deg, "
                  f"bench {run['pm']:.2f} deg")
        assert abs(error) <= PM_TOLERANCE_DEG, f"{run}: model {value:.2f} deg"
    print(f"largest error {worst[0]:+.2f} deg at {worst[1]['device'] or 'nominal'} {worst[1]['corner']} "
          f"{worst[1]['iload']:g} A")


def test_a_batch_of_loads_solves_as_each_load_alone(regulators):
    loads = (0.0, 1e-5, 1e-4, 1e-3, 1e-2)
    batch = regulators("ff_cold")
    batch.prepare(loads)
    configuration = config.load_config(ROOT / "signoff" / "ldo.toml")
    design = design_input.load(ROOT / "designs" / "ldo" / "design.toml", sizing=STUDY / "sizing.toml")
    for iload in loads:
        alone = ldo.regulator_at(design, configuration.corners["ff_cold"], TABLES)
        together, single = batch.state(iload), alone.state(iload)
        margins = batch.loop(iload, 0.01).pm, alone.loop(iload, 0.01).pm
        print(f"{iload:g} A: VOUT {together.vout:.7f} and {single.vout:.7f} V, pm {margins[0]:.5f} and "
              f"{margins[1]:.5f} deg")
        assert together.vout == pytest.approx(single.vout, abs=2e-5)
        assert margins[0] == pytest.approx(margins[1], abs=0.01)
