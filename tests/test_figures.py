"""Figures beyond the loop gain

Holds nitsize.models.figures to the kit's mismatch file, to hand figures of
made-up operating points, to direct stepping of its recurrence and, on the
real loop model of the hand sizing at ss_cold, to the sign-off benches'
settle and undershoot figures. The model cases read the tables in
build/tables; a missing table fails them.
"""

import math
import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from nitsize import config
from nitsize import design as design_input
from nitsize.models import figures, ldo
from nitsize.models.devices import ModelError, Point
from tests.conftest import ROOT

KIT_MODELS = ("ihp-sg13g2", "libs.tech", "ngspice", "models")
PMOS_FACTUO = ".param sg13g2_hv_pmos_factuo_mm  = 0.004\n"

# Sign-off figures of the hand sizing at ss_cold, from
# build/signoff/ldo/spec/settle/ss_cold_esr_0.01_iload_1e-05/post.log and
# build/signoff/ldo/spec/load_step/ss_cold_esr_0.5/run.log
BENCH_SETTLE_PCT = 6.99577
BENCH_UNDERSHOOT_V = 4.817e-3

# Devices of the offset and the kinds they take
NMOS = ("M1", "M2", "MND", "MNO")
PMOS = ("ML1", "ML2", "MO1", "MO2")


# Build one made-up operating point
def point(name, gm=1e-6, id=1e-7, width_um=1e6, length_um=1e6, vds=1.0, vdsat=0.1):
    kind = "sg13_hv_nmos" if name in NMOS or name in ("MT", "MBD") else "sg13_hv_pmos"
    return Point(name, kind, width_um, length_um, vgs=0.8, vds=vds, vsb=0.0, id=id, gm=gm, gds=1e-9, gmb=1e-7,
                 cgg=1e-15, cgs=1e-15, cgd=1e-16, vth=0.7, vdsat=vdsat)


# Write a copy of the kit's mismatch file under a made-up kit root
def mismatch_copy(tmp_path, old, new):
    source = config.pdk_root().joinpath(*KIT_MODELS, figures.MISMATCH_FILE)
    text = source.read_text()
    assert old in text, f"{old!r} is not in {source}"
    folder = tmp_path.joinpath(*KIT_MODELS)
    folder.mkdir(parents=True)
    (folder / figures.MISMATCH_FILE).write_text(text.replace(old, new, 1))
    return tmp_path


def test_mismatch_coefficients_of_the_kit():
    found = figures.mismatch_coefficients()
    print(f"kit coefficients {found}")
    assert found["sg13_hv_nmos"] == figures.Mismatch(0.007, 0.005)
    assert found["sg13_hv_pmos"] == figures.Mismatch(0.0045, 0.004)


def test_mismatch_file_missing_fails(tmp_path):
    tmp_path.joinpath(*KIT_MODELS).mkdir(parents=True)
    print(f"read the mismatch file under {tmp_path}")
    with pytest.raises(ModelError, match="cannot be read"):
        figures.mismatch_coefficients(tmp_path)


def test_mismatch_file_without_pmos_factuo_fails(tmp_path):
    root = mismatch_copy(tmp_path, PMOS_FACTUO, "")
    print(f"read a copy without {PMOS_FACTUO.strip()!r}")
    with pytest.raises(ModelError, match="no delvto_mm and factuo_mm of sg13_hv_pmos"):
        figures.mismatch_coefficients(root)


def test_mismatch_file_copy_unchanged_reads_the_kit(tmp_path):
    root = mismatch_copy(tmp_path, PMOS_FACTUO, PMOS_FACTUO)
    print(f"read an unchanged copy under {root}")
    assert figures.mismatch_coefficients(root) == figures.mismatch_coefficients()


def test_mismatch_file_with_garbled_number_fails_as_model_error(tmp_path):
    root = mismatch_copy(tmp_path, PMOS_FACTUO, PMOS_FACTUO.replace("0.004", "0.00.4"))
    print("read a copy with pmos factuo_mm = 0.00.4")
    with pytest.raises(ModelError):
        figures.mismatch_coefficients(root)


# Build points where only the named devices have areas that count
def offset_points(counted, **changes):
    points = {name: point(name) for name in NMOS + PMOS}
    for name, values in counted.items():
        points[name] = point(name, **values)
    for name, values in changes.items():
        points[name] = point(name, **{**counted.get(name, {}), **values})
    return points


def test_offset_sigma_of_the_pair_by_hand():
    coefficients = figures.mismatch_coefficients()
    pair = {"gm": 1e-6, "id": 1e-7, "width_um": 10.0, "length_um": 2.0}
    points = offset_points({"M1": pair, "M2": pair})

    # Count by hand: sqrt(2) x (threshold, factor term) in power
    nmos = coefficients["sg13_hv_nmos"]
    root_area = math.sqrt(10.0 * 2.0)
    threshold = nmos.threshold / root_area
    factor = 1e-7 * nmos.factor / root_area / 1e-6
    expected = math.sqrt(2) * math.hypot(threshold, factor)
    found = figures.offset_sigma(points, coefficients)
    print(f"pair only: sigma {found * 1e3:.6f} mV, by hand {expected * 1e3:.6f} mV "
          f"(threshold {threshold * 1e3:.4f} mV, factor {factor * 1e3:.4f} mV)")
    assert found == pytest.approx(expected, rel=1e-9)


def test_offset_sigma_of_the_output_mirrors_halves_with_twice_the_ratio():
    coefficients = figures.mismatch_coefficients()
    pmos = coefficients["sg13_hv_pmos"]
    output = {"gm": 4e-6, "id": 4e-7, "width_um": 8.0, "length_um": 1.0}
    points = offset_points({"M1": {"gm": 1e-6}, "MO1": output, "MO2": output})

    # Count by hand: MO1 and MO2 referred through ratio 4 and the pair's gm
    root_area = math.sqrt(8.0 * 1.0)
    referred = math.hypot(4e-6 * pmos.threshold / root_area, 4e-7 * pmos.factor / root_area) / (4 * 1e-6)
    expected = math.sqrt(2) * referred
    found = figures.offset_sigma(points, coefficients)
    print(f"ratio 4: sigma {found * 1e3:.6f} mV, by hand {expected * 1e3:.6f} mV")
    assert found == pytest.approx(expected, rel=1e-6)

    # Double the ratio by halving the currents of ML1 and ML2
    doubled = offset_points({"M1": {"gm": 1e-6}, "MO1": output, "MO2": output},
                            ML1={"id": 0.5e-7}, ML2={"id": 0.5e-7})
    halved = figures.offset_sigma(doubled, coefficients)
    print(f"ratio 8: sigma {halved * 1e3:.6f} mV, half of ratio 4 is {found / 2 * 1e3:.6f} mV")
    assert halved == pytest.approx(found / 2, rel=1e-6)


# Build a state of made-up points with margins VDS - VDSAT
def margin_state(margins):
    return SimpleNamespace(points={name: point(name, vds=0.1 + margin, vdsat=0.1) for name, margin in margins.items()})


@pytest.mark.parametrize("margins, least", [
    ({"M1": 0.40, "MO1": 0.12}, (0.12, "MO1")),
    ({"M1": 0.12, "MO1": 0.40}, (0.12, "M1")),
    ({"MT": 0.30, "MB": -0.05, "MNO": 0.02}, (-0.05, "MB")),
    ({"MT": -0.05, "MB": 0.30, "MNO": 0.02}, (-0.05, "MT")),
])
def test_saturation_margin_is_the_least(margins, least):
    found = figures.saturation_margin(margin_state(margins))
    print(f"margins {margins}: least {found}, expected {least}")
    assert found[1] == least[1]
    assert found[0] == pytest.approx(least[0], abs=1e-12)


def test_saturation_margin_skips_the_pass_devices():
    state = margin_state({"M1": 0.3, "MP": -0.5, "MS": -0.4})
    found = figures.saturation_margin(state)
    print(f"MP and MS in triode, M1 at 0.3 V: least {found}")
    assert found[1] == "M1"


def test_saturation_margin_near_no_load_skips_mf():
    state = margin_state({"M1": 0.3, "MF": 0.01, "MB": 0.2})
    full, light = figures.saturation_margin(state), figures.saturation_margin(state, near_no_load=True)
    print(f"MF at 0.01 V: least {full} at load, {light} near no load")
    assert full[1] == "MF"
    assert light[1] == "MB"
    assert light[0] == pytest.approx(0.2)


@pytest.mark.parametrize("names", [(), ("MP", "MS")])
def test_saturation_margin_without_an_error_amplifier_device_fails(names):
    print(f"state of {names or 'no devices'}")
    with pytest.raises(ModelError, match="no device of the error amplifier"):
        figures.saturation_margin(margin_state({name: 0.3 for name in names}))


def test_saturation_margin_near_no_load_of_mf_alone_fails():
    print("state of MF alone, near no load")
    with pytest.raises(ModelError, match="no device of the error amplifier"):
        figures.saturation_margin(margin_state({"MF": 0.3}), near_no_load=True)


@pytest.mark.parametrize("floor", [True, False])
def test_quiescent_current_by_hand(floor):
    currents = {"MBD": 2e-7, "MT": 2.1e-7, "M1": 1e-7, "ML1": 1e-7, "MO1": 4.3e-7, "MO2": 3.9e-7, "MNO": 4.3e-7}
    if floor:
        currents["MF"] = 4.05e-7
    state = SimpleNamespace(amplifier=SimpleNamespace(currents=currents), sense_current=2.5e-8,
                            points={"MP": SimpleNamespace(id=9.8e-6)})

    # Count by hand: bias pin, tail, both outputs, floor, sense and pass
    expected = 2e-7 + 2.1e-7 + 4.3e-7 + 3.9e-7 + (4.05e-7 if floor else 0.0) + 2.5e-8 + 9.8e-6
    found = figures.quiescent_current(state, 2e-7)
    print(f"floor {floor}: iq {found * 1e6:.4f} uA, by hand {expected * 1e6:.4f} uA")
    assert found == pytest.approx(expected, rel=1e-12)


# Step x[n + 1] = P x[n] + d u[n] directly
def stepped(propagate, drive, inputs, picked):
    state = np.zeros(len(drive))
    rows = [[0.0] for _ in picked]
    for value in inputs:
        state = propagate @ state + drive * value
        for row, index in zip(rows, picked):
            row.append(state[index])
    return np.array(rows)


# Compare two traces relative to their largest value
def relative_error(found, expected):
    return np.max(np.abs(np.array(found) - expected)) / np.max(np.abs(expected))


def test_recurrence_by_modes_agrees_with_stepping():
    generator = np.random.default_rng(7)
    propagate = generator.normal(size=(4, 4))
    propagate *= 0.95 / max(abs(np.linalg.eigvals(propagate)))
    drive = generator.normal(size=4)
    inputs = generator.normal(size=400)
    picked = [0, 2]
    condition = np.linalg.cond(np.linalg.eig(propagate)[1])
    found = figures._recurrence(propagate, drive, inputs, picked)
    expected = stepped(propagate, drive, inputs, picked)
    error = relative_error(found, expected)
    print(f"random 4x4, eigenvalues {np.round(np.linalg.eigvals(propagate), 3)}, basis condition {condition:.3g}, "
          f"error {error:.3g}")
    assert condition < figures.MODE_CONDITION
    assert np.array(found).shape == (2, len(inputs) + 1)
    assert error < 1e-9


def test_recurrence_of_a_jordan_block_steps_directly(monkeypatch):
    propagate = np.array([[0.5, 1.0], [0.0, 0.5]])
    drive = np.array([0.3, 1.0])
    inputs = np.sin(np.arange(300) / 7.0)
    condition = np.linalg.cond(np.linalg.eig(propagate)[1])

    # Refuse the mode filters, so that only direct stepping can answer
    def refuse(*arguments, **keywords):
        raise AssertionError("the mode basis of a Jordan block was used")

    monkeypatch.setattr(figures.scipy.signal, "lfilter", refuse)
    found = figures._recurrence(propagate, drive, inputs, [0, 1])
    expected = stepped(propagate, drive, inputs, [0, 1])
    error = relative_error(found, expected)
    print(f"Jordan block, basis condition {condition:.3g}, error {error:.3g}")
    assert condition >= figures.MODE_CONDITION
    assert error < 1e-9


@pytest.fixture(scope="module")
def regulator():
    design = design_input.load(ROOT / "designs" / "ldo" / "design.toml",
                               sizing=ROOT / "designs" / "ldo" / "hand_sizing.toml")
    corner = config.load_config(ROOT / "signoff" / "ldo.toml").corners["ss_cold"]
    return ldo.regulator_at(design, corner, ROOT / "build" / "tables")


def test_settle_share_against_the_bench(regulator):
    found = figures.settle_share(regulator, 1e-5, 0.01, 6300, 5e-6)
    ratio = found / BENCH_SETTLE_PCT
    print(f"ss_cold, 10 uA, ESR 0.01: model {found:.4f} %, bench {BENCH_SETTLE_PCT} %, ratio {ratio:.3f}")
    assert 1.0 <= ratio <= 1.6


def test_settle_share_does_not_follow_the_step(regulator):
    small, large = (figures.settle_share(regulator, 1e-5, 0.01, 6300, step) for step in (1e-6, 5e-6))
    print(f"ss_cold, 10 uA: step 1 uA {small:.9f} %, step 5 uA {large:.9f} %")
    assert small == pytest.approx(large, rel=1e-6)


def test_undershoot_estimate_against_the_bench(regulator):
    found = figures.undershoot_estimate(regulator, 0.5, 1e-6)
    ratio = found / BENCH_UNDERSHOOT_V
    print(f"ss_cold, ESR 0.5, 1 uF: estimate {found * 1e3:.3f} mV, bench {BENCH_UNDERSHOOT_V * 1e3} mV, "
          f"ratio {ratio:.3f}")
    assert 1.0 <= ratio <= 3.0


def test_undershoot_estimate_by_hand(regulator):
    crossover = regulator.loop(figures.STEP_TO_A, 0.5).crossover_hz
    step = figures.STEP_TO_A - figures.STEP_FROM_A

    # Count by hand: ESR drop and the charge of half the edge and one time constant
    expected = step * 0.5 + step * (0.5e-6 + 1 / (2 * math.pi * crossover)) / 2e-6
    found = figures.undershoot_estimate(regulator, 0.5, 2e-6)
    print(f"ss_cold, ESR 0.5, 2 uF, crossover {crossover:.4g} Hz: estimate {found * 1e3:.4f} mV, "
          f"by hand {expected * 1e3:.4f} mV")
    assert found == pytest.approx(expected, rel=1e-12)
