"""Kit passives against ngspice

Compares nitsize.models.passives with fresh ngspice runs of the kit's
sub-circuits at the five corners of signoff/ldo.limits.toml. Each corner's
deck holds one segment of every resistor of the design and one more size,
every resistor whole as the project's macro writes it, and every capacitor
with one more size. An op at 10 mV gives the resistances, and an AC run at
1 kHz with the bulk driven gives the end capacitances. Copies of the kit
damaged on purpose check that a wrong kit, corner, parameter or kind fails.
"""

import dataclasses
import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import pytest

from nitsize import design as design_input
from nitsize.design import Capacitor, Resistor
from nitsize.models import passives
from nitsize.models.passives import Passives, PassiveError, series_resistance
from nitsize.netlist import TEMPLATES, um
from tests.conftest import DESIGN, ROOT, changed_copy

LIMITS = ROOT / "signoff" / "ldo.limits.toml"

# Tolerances against ngspice
RESISTANCE_TOLERANCE = 0.005
CAPACITANCE_TOLERANCE = 0.02

# Stimulus of the decks
TEST_VOLTS = 0.01
TEST_HZ = 1e3

# Sizes beyond the design's
EXTRA_RESISTORS = (Resistor("RX", "rhigh", 0.5, 20.0, 1),)
EXTRA_CAPACITORS = (Capacitor("CX", "cap_cmim", 10.0, 10.0),)

# ngspice runs at a time, and the longest a run may take
NGSPICE_JOBS = 2
NGSPICE_SECONDS = 300

# Lines of an ngspice log that void its run
VOID_LINE = re.compile(r"^\s*(error|fatal)\b|could not find|undefined|simulation\(s\) aborted|no such",
                       re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


# Read the five corners of the locked limits
def corners():
    data = tomllib.loads(LIMITS.read_text())
    return [(entry["name"], entry["res"], entry["cap"], float(entry["temp"])) for entry in data["corner"]]


CORNERS = corners()
CORNER_NAMES = [corner[0] for corner in CORNERS]


# Read the design's passives
def design_passives():
    devices = design_input.load(DESIGN).devices.values()
    resistors = [device for device in devices if isinstance(device, Resistor)]
    capacitors = [device for device in devices if isinstance(device, Capacitor)]
    return resistors, capacitors


# Render the project's resistor and capacitor lines
def macros():
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined)
    environment.globals["um"] = um
    return environment.from_string('{% import "macros.j2" as m %}{{ m[kind](*arguments) }}')


def macro_lines(template, kind, *arguments):
    return template.render(kind=kind, arguments=arguments).strip().splitlines()


# Resistors measured one segment at a time and whole
def segments():
    resistors, _ = design_passives()
    return [dataclasses.replace(record, segments=1) for record in resistors] + list(EXTRA_RESISTORS)


def wholes():
    resistors, _ = design_passives()
    return [record for record in resistors if record.segments > 1]


def plates():
    _, capacitors = design_passives()
    return capacitors + list(EXTRA_CAPACITORS)


# Write one corner's deck
def deck_text(corner, models):
    name, res, cap, temperature = corner
    template = macros()
    lines = [f"* passives at {name}", f".lib {models}/cornerRES.lib res_{res}", f".lib {models}/cornerCAP.lib cap_{cap}",
             f".temp {temperature:g}"]
    measured, alternating = [], []

    # Resistors: end a at the test voltage, end b and bulk at 0 V, the bulk driven in AC
    for prefix, records in (("s", segments()), ("w", wholes())):
        for record in records:
            label = f"{prefix}{record.name.lower()}"
            lines += macro_lines(template, "resistor", label, f"{label}_a", f"{label}_b", f"{label}_k", record)
            lines += [f"va_{label} {label}_a 0 dc {TEST_VOLTS} ac 0", f"vb_{label} {label}_b 0 dc 0 ac 0",
                      f"vk_{label} {label}_k 0 dc 0 ac 1"]
            measured.append(f"let r_{label} = -{TEST_VOLTS}/i(va_{label})")
            if prefix == "s":
                alternating += [f"let ea_{label} = imag(i(va_{label}))/(2*pi*{TEST_HZ:g})",
                                f"let eb_{label} = imag(i(vb_{label}))/(2*pi*{TEST_HZ:g})"]

    # Capacitors: top driven in AC, bottom at 0 V
    for record in plates():
        label = f"c{record.name.lower()}"
        lines += macro_lines(template, "capacitor", label, f"{label}_t", f"{label}_b", record)
        lines += [f"vt_{label} {label}_t 0 dc 0 ac 1", f"vb_{label} {label}_b 0 dc 0"]
        alternating.append(f"let c_{label} = imag(i(vb_{label}))/(2*pi*{TEST_HZ:g})")

    # Print every figure on a line of its own
    shown = lambda lets: [f"print {line.split()[1]}" for line in lets]
    lines += [".control", "set numdgt=10", "op", *measured, *shown(measured),
              f"ac lin 1 {TEST_HZ:g} {TEST_HZ:g}", *alternating, *shown(alternating), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Run one corner in its own folder
def run_corner(corner, folder):
    kit = passives.kit_path()
    folder.mkdir(parents=True)
    spiceinit = (kit / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck_text(corner, kit / passives.MODELS))
    environment = dict(os.environ, PDK_ROOT=str(kit.parent), PDK=kit.name, OMP_NUM_THREADS="1")
    environment.pop("SPICE_USERINIT_DIR", None)
    print(f"running ngspice at {corner[0]} in {folder}", flush=True)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=NGSPICE_SECONDS)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    return done.returncode, log


@pytest.fixture(scope="module")
def ngspice_figures(tmp_path_factory):
    """Return each corner's figures printed by ngspice, two runs at a time."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    base = tmp_path_factory.mktemp("passives")
    with ThreadPoolExecutor(NGSPICE_JOBS) as pool:
        runs = {corner[0]: pool.submit(run_corner, corner, base / corner[0]) for corner in CORNERS}
        results = {name: future.result() for name, future in runs.items()}
    figures = {}
    for name, (code, log) in results.items():
        void = VOID_LINE.search(log)
        assert code == 0 and not void, f"ngspice at {name} failed ({code}, {void and void.group(0)}): {log[-800:]}"
        figures[name] = {key: float(value) for key, value in FIGURE.findall(log)}
    return figures


# Compare one figure and report it
def compare(corner, what, model, simulated, tolerance, unit):
    error = model / simulated - 1.0
    print(f"{corner:8s} {what:34s} model {model:.6e} {unit:3s} ngspice {simulated:.6e} {unit:3s} "
          f"{1e6 * error:+8.3f} ppm", flush=True)
    assert abs(error) <= tolerance, f"{corner} {what}: model {model:.6e} {unit}, ngspice {simulated:.6e} {unit}"


def figure(figures, corner, key):
    assert key in figures[corner], f"ngspice at {corner} printed no {key}"
    return figures[corner][key]


@pytest.mark.parametrize("corner", CORNERS, ids=CORNER_NAMES)
def test_segments_match_ngspice(ngspice_figures, corner):
    name, res, cap, temperature = corner
    model = Passives(res, cap, temperature)
    for record in segments():
        label = f"s{record.name.lower()}"
        what = f"{record.name} {record.kind} {um(record.width_um)} x {um(record.length_um)} um"
        ohms, end_farads = model.resistor(record.kind, record.width_um, record.length_um)
        compare(name, what, ohms, figure(ngspice_figures, name, f"r_{label}"), RESISTANCE_TOLERANCE, "ohm")
        for end in ("ea", "eb"):
            simulated = figure(ngspice_figures, name, f"{end}_{label}")
            compare(name, f"{what} end {end[1]}", end_farads, simulated, CAPACITANCE_TOLERANCE, "F")


@pytest.mark.parametrize("corner", CORNERS, ids=CORNER_NAMES)
def test_whole_resistors_match_ngspice(ngspice_figures, corner):
    name, res, cap, temperature = corner
    model = Passives(res, cap, temperature)
    for record in wholes():
        what = f"{record.name} {record.kind} {record.segments} segments"
        simulated = figure(ngspice_figures, name, f"r_w{record.name.lower()}")
        compare(name, what, series_resistance(model, record), simulated, RESISTANCE_TOLERANCE, "ohm")


@pytest.mark.parametrize("corner", CORNERS, ids=CORNER_NAMES)
def test_capacitors_match_ngspice(ngspice_figures, corner):
    name, res, cap, temperature = corner
    model = Passives(res, cap, temperature)
    for record in plates():
        what = f"{record.name} {record.kind} {um(record.width_um)} x {um(record.length_um)} um"
        simulated = figure(ngspice_figures, name, f"c_c{record.name.lower()}")
        compare(name, what, model.capacitor(record.width_um, record.length_um), simulated,
                CAPACITANCE_TOLERANCE, "F")


def test_deck_holds_every_passive():
    text = deck_text(CORNERS[0], Path("models"))
    resistors, capacitors = design_passives()
    names = {record.name for record in resistors + capacitors}
    print(f"deck of {CORNERS[0][0]} holds {', '.join(sorted(names))} and the extra sizes", flush=True)
    assert names >= {"RS", "R1", "RZ", "CZ"}
    for record in resistors:
        assert f"Xs{record.name.lower()} " in text
    segments = design_input.load(DESIGN)["RZ"].segments
    assert "Xsrx " in text and "Xccx " in text
    assert f"Xwrz_{segments} " in text and f"Xwrz_{segments + 1} " not in text


# Copy the kit's files that the reader uses
@pytest.fixture
def kit_copy(tmp_path):
    """Return (PDK root, models folder) of a copy of the kit's passive model files."""
    source = passives.kit_path()
    kit = tmp_path / "root" / passives.KIT
    models = kit / passives.MODELS
    models.mkdir(parents=True)
    for name in ("cornerRES.lib", "resistors_mod.lib", "cornerCAP.lib", "capacitors_mod.lib"):
        shutil.copy(source / passives.MODELS / name, models / name)
    shutil.copytree(source / Path(passives.R3_SOURCE).parent, kit / Path(passives.R3_SOURCE).parent)
    return tmp_path / "root", models


# Expect a PassiveError whose message holds a phrase
def refused(phrase, action):
    with pytest.raises(PassiveError) as caught:
        action()
    print(f"refused: {caught.value}", flush=True)
    assert phrase in str(caught.value)


def test_copy_of_kit_gives_the_same_values(kit_copy):
    root, _ = kit_copy
    copy, kit = Passives("wcs", "bcs", 125, kit_root=root), Passives("wcs", "bcs", 125)
    print(f"copy {copy.resistor('rppd', 2.0, 14.0)}, kit {kit.resistor('rppd', 2.0, 14.0)}", flush=True)
    assert copy.resistor("rppd", 2.0, 14.0) == kit.resistor("rppd", 2.0, 14.0)
    assert copy.capacitor(40.8, 40.8) == kit.capacitor(40.8, 40.8)


def test_unknown_kit_fails():
    refused("nokit", lambda: Passives("typ", "typ", 27, kit="nokit"))


def test_missing_kit_folder_fails(tmp_path):
    refused("no kit", lambda: Passives("typ", "typ", 27, kit_root=tmp_path / "empty"))


def test_kit_without_models_fails(tmp_path):
    (tmp_path / passives.KIT).mkdir()
    refused("missing model folder", lambda: Passives("typ", "typ", 27, kit_root=tmp_path))


def test_unknown_corner_fails():
    refused("'fast'", lambda: Passives("fast", "typ", 27))
    refused("'worst'", lambda: Passives("typ", "worst", 27))


def test_missing_corner_section_fails(kit_copy):
    root, models = kit_copy
    for name, section in (("cornerRES.lib", "res_wcs"), ("cornerCAP.lib", "cap_bcs")):
        text = (models / name).read_text().replace(f".LIB {section}\n", f".LIB {section}_gone\n")
        (models / name).write_text(text)
    Passives("typ", "typ", 27, kit_root=root)
    refused("no section res_wcs", lambda: Passives("wcs", "typ", 27, kit_root=root))
    refused("no section cap_bcs", lambda: Passives("typ", "bcs", 27, kit_root=root))


def test_missing_model_file_fails(kit_copy):
    root, models = kit_copy
    (models / "capacitors_mod.lib").unlink()
    refused("capacitors_mod.lib: missing model file", lambda: Passives("typ", "typ", 27, kit_root=root))


def test_missing_r3_source_fails(kit_copy):
    root, _ = kit_copy
    (root / passives.KIT / passives.R3_SOURCE).unlink()
    model = Passives("typ", "typ", 27, kit_root=root)
    refused("R3_CMC source", lambda: model.resistor("rhigh", 0.5, 55.0))


def test_garbled_corner_parameter_fails(kit_copy):
    root, models = kit_copy
    changed_copy(models / "cornerRES.lib", models / "cornerRES.lib", "rsh_rhigh = 1360", "rsh_rhigh = 13#60")
    refused("rsh_rhigh", lambda: Passives("typ", "typ", 27, kit_root=root))


def test_garbled_capacitor_parameter_fails(kit_copy):
    root, models = kit_copy
    changed_copy(models / "capacitors_mod.lib", models / "capacitors_mod.lib", "CJSW=40E-18", "CJSW=40E-18*(")
    model = Passives("typ", "typ", 27, kit_root=root)
    refused("cjsw", lambda: model.capacitor(40.8, 40.8))


def test_undefined_parameter_fails(kit_copy):
    root, models = kit_copy
    changed_copy(models / "cornerRES.lib", models / "cornerRES.lib", "  .param rsh_rppd  = 260.0\n", "")
    model = Passives("typ", "typ", 27, kit_root=root)
    model.resistor("rhigh", 0.5, 55.0)
    refused("rsh_rppd", lambda: model.resistor("rppd", 2.0, 14.0))


def test_empty_parameter_fails(kit_copy):
    root, models = kit_copy
    changed_copy(models / "resistors_mod.lib", models / "resistors_mod.lib", "+rzspec=80e-6", "+rzspec=")
    refused("rzspec has no value", lambda: Passives("typ", "typ", 27, kit_root=root))


def test_unmodelled_parameter_fails(kit_copy):
    root, models = kit_copy
    changed_copy(models / "resistors_mod.lib", models / "resistors_mod.lib", "+tc1=-2300e-6", "+cja=1e-18\n+tc1=-2300e-6")
    model = Passives("typ", "typ", 27, kit_root=root)
    model.resistor("rppd", 2.0, 14.0)
    refused("cja", lambda: model.resistor("rhigh", 0.5, 55.0))


def test_unknown_kind_fails():
    model = Passives("typ", "typ", 27)
    refused("'rsil'", lambda: model.resistor("rsil", 1.0, 10.0))
    refused("'cap_cmim'", lambda: model.resistor("cap_cmim", 10.0, 10.0))
    refused("'rhigh'", lambda: model.capacitor(10.0, 10.0, kind="rhigh"))
    refused("'cap_rfcmim'", lambda: model.capacitor(10.0, 10.0, kind="cap_rfcmim"))


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, "1", True])
def test_bad_size_fails(value):
    model = Passives("typ", "typ", 27)
    refused("is not a positive number", lambda: model.resistor("rhigh", value, 10.0))
    refused("is not a positive number", lambda: model.resistor("rppd", 1.0, value))
    refused("is not a positive number", lambda: model.capacitor(value, 10.0))


@pytest.mark.parametrize("value", [math.nan, math.inf, "27", None])
def test_bad_temperature_fails(value):
    refused("is not a number", lambda: Passives("typ", "typ", value))


def test_missing_r3_default_fails(kit_copy):
    root, _ = kit_copy
    source = root / passives.KIT / passives.R3_SOURCE
    changed_copy(source, source, "`MPRnb( tc1rc ", "`MPRnb( tc1rcx ")
    model = Passives("typ", "typ", 27, kit_root=root)
    refused("no numeric default of tc1rc", lambda: model.resistor("rhigh", 0.5, 55.0))


def test_spice_numbers_are_read():
    cases = {"55m": 55e-3, "1meg": 1e6, "0.9*1.5E-15": 1.35e-15, ".5u": 0.5e-6, "40E-18": 40e-18, "2.5pF": 2.5e-12,
             "(3>2)*4": 4.0, "2^3": 8.0, "sqrt(4)+1k": 1002.0}
    for text, value in cases.items():
        read = eval(passives.compile_expression(text), passives.NAMESPACE, {})
        print(f"{text} reads {read!r}", flush=True)
        assert read == pytest.approx(value, rel=1e-12)
    for text in ("13#60", "1+", "a[1]", "1 if a else 2", "'x' + 'y'", "open(1)", "a.b"):
        refused("cannot parse", lambda: passives.compile_expression(text))


def test_if_branches_are_followed(tmp_path):
    path = tmp_path / "branches.lib"
    path.write_text("* branches\n.subckt two a b\n.param x=1\n.if (x>2)\nR1 a b r=1\n.elseif (x>0)\n"
                    "R2 a b r=2\n.else\nR3 a b r=3\n.endif\nR4 a b r=4\n.ends two\n"
                    ".model card C (CJ=1e-15\n+ CJSW=2e-18)\n")
    library = passives.read_library(path)
    conditions = {element.name: element.conditions for element in library.subcircuits["two"].elements}
    print(f"conditions {conditions}", flush=True)
    assert conditions == {"r1": (("(x>2)", True),), "r2": (("(x>2)", False), ("(x>0)", True)),
                          "r3": (("(x>2)", False), ("(x>0)", False)), "r4": ()}
    assert library.models["card"].assignments == (("cj", "1e-15"), ("cjsw", "2e-18"))
    for text in (".subckt one a\n.if (1)\nR1 a 0 r=1\n.ends one\n", ".subckt one a\n.else\n.ends one\n",
                 ".subckt one a\nR1 a 0 r=1\n", ".model card C (CJ=1\n"):
        broken = tmp_path / f"broken{len(text)}.lib"
        broken.write_text(text)
        refused(str(broken), lambda: passives.read_library(broken))


def test_series_resistance_adds_segments():
    resistors, capacitors = design_passives()
    model = Passives("typ", "typ", 27)
    for record in resistors:
        ohms, _ = model.resistor(record.kind, record.width_um, record.length_um)
        print(f"{record.name}: {record.segments} x {ohms:.1f} ohm = {series_resistance(model, record):.1f} ohm",
              flush=True)
        assert series_resistance(model, record) == pytest.approx(record.segments * ohms, rel=1e-12)
    refused("not a resistor record", lambda: series_resistance(model, capacitors[0]))
    refused("not a resistor record", lambda: series_resistance(model, dataclasses.replace(resistors[0], segments=0)))
    refused("'rsil'", lambda: series_resistance(model, dataclasses.replace(resistors[0], kind="rsil")))


def test_corners_and_temperature_move_the_values_both_ways():
    typical, worst, best = (Passives(corner, corner, 27) for corner in ("typ", "wcs", "bcs"))
    hot, cold = Passives("typ", "typ", 125), Passives("typ", "typ", -40)
    rows = [(kind, width, length) for kind, width, length in (("rhigh", 0.5, 55.0), ("rppd", 2.0, 14.0))]
    for kind, width, length in rows:
        values = [model.resistor(kind, width, length).ohms for model in (best, typical, worst, cold, hot)]
        print(f"{kind}: bcs {values[0]:.1f}, typ {values[1]:.1f}, wcs {values[2]:.1f}, "
              f"-40 C {values[3]:.1f}, 125 C {values[4]:.1f} ohm", flush=True)
        assert values[0] < values[1] < values[2]
    assert cold.resistor("rhigh", 0.5, 55.0).ohms > hot.resistor("rhigh", 0.5, 55.0).ohms
    assert cold.resistor("rppd", 2.0, 14.0).ohms < hot.resistor("rppd", 2.0, 14.0).ohms
    assert best.capacitor(40.8, 40.8) < typical.capacitor(40.8, 40.8) < worst.capacitor(40.8, 40.8)


def test_repeated_calls_are_cheap():
    model = Passives("typ", "typ", 27)
    model.resistor("rhigh", 0.5, 55.0)
    model.capacitor(40.8, 40.8)
    calls = 20000
    start = time.perf_counter()
    for _ in range(calls // 2):
        model.resistor("rhigh", 0.5, 55.0)
        model.capacitor(40.8, 40.8)
    repeated = (time.perf_counter() - start) / calls
    start = time.perf_counter()
    for index in range(200):
        model.resistor("rhigh", 0.5, 20.0 + 0.01 * index)
    fresh = (time.perf_counter() - start) / 200
    print(f"repeated call {1e6 * repeated:.2f} us, new size {1e6 * fresh:.1f} us", flush=True)
    assert repeated < 20e-6 and fresh < 2e-3
