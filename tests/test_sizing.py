"""Sizing specification and device tables

Holds nitsize.sizing to the real specification (designs/ldo/specification.toml),
to copies of it with one fault each, to hand-counted fingers and areas, and
to the design reader, which must take the device tables of the start choice
merged into the design input.
"""

import math

import pytest

from nitsize import design as design_input
from nitsize import sizing
from tests.conftest import DESIGN, ROOT, changed_copy

SPECIFICATION = ROOT / "designs" / "ldo" / "specification.toml"
CASE = ROOT / "tests" / "cases" / "sizing" / "specification.toml"
HAND_SIZING = ROOT / "designs" / "ldo" / "hand_sizing.toml"

# A choice other than the start: odd MB fingers, a pair of four fingers, a
# sink unit exactly at twice its widest finger and a CZ side off the grid
OTHER_CHOICE = {
    "pair.density": 3e-9,
    "pair.length": 0.8,
    "loads.density": 1.3e-8,
    "loads.length": 2.5,
    "loads.MF": 6,
    "sink.density": 4e-8,
    "sink.length": 3.0,
    "tail.density": 2.5e-8,
    "tail.length": 6.0,
    "MB.fingers": 5,
    "MZ.finger_width": 1.5,
    "MZ.length": 3.0,
    "RZ.segments": 27,
    "CZ.side": 23.46,
}


@pytest.fixture(scope="module")
def specification():
    return sizing.load_specification(SPECIFICATION)


# Copy the specification with one change and load it
def load_changed(tmp_path, old, new):
    path = changed_copy(CASE, tmp_path / "specification.toml", old, new)
    return sizing.load_specification(path)


def test_real_specification_starts_inside_every_range(specification):
    found = sizing.variables(specification)
    assert set(found) == set(specification.start)
    for name, shape in found.items():
        value = specification.start[name]
        print(f"{name}: start {value} against {shape}")
        if shape[0] == "list":
            assert value in shape[1]
        elif shape[0] == "whole":
            assert isinstance(value, int) and shape[1] <= value <= shape[2]
        else:
            assert shape[1] <= value <= shape[2]


def test_search_table_none_reads_as_the_schematic_form(tmp_path):
    path = changed_copy(CASE, tmp_path / "specification.toml", 'parasitics = "designs/ldo/parasitics_search.toml"',
                        'parasitics = "none"')
    specification = sizing.load_specification(path)
    print(f"parasitics = none reads as {specification.parasitics!r}")
    assert specification.parasitics is None


def test_missing_specification_fails(tmp_path):
    path = tmp_path / "nothing.toml"
    print(f"load {path}")
    with pytest.raises(sizing.SizingError, match="no such sizing specification"):
        sizing.load_specification(path)


# Faults of one text change each, with the message each must give
FAULTS = {
    "invalid TOML": ("seed = 1\n", "seed = = 1\n", "not valid TOML"),
    "unknown key at top level": ("[sizing]\n", "colour = \"red\"\n\n[sizing]\n", "the file has unknown keys colour"),
    "unknown key in sizing": ("seed = 1\n", "seed = 1\nseeds = 2\n", "sizing has unknown keys seeds"),
    "unknown key in a group": ("unit = \"M1\"\n", "unit = \"M1\"\nunits = 2\n", "group.pair has unknown keys units"),
    "density range falls": ("density_a_per_um = [2e-9, 1e-7]", "density_a_per_um = [1e-7, 1e-8]",
                            r"group.pair.density_a_per_um = \[1e-07, 1e-08\] does not rise"),
    "ratio range not whole": ("MF = [2, 6]", "MF = [2, 6.5]", "group.loads.ratio.MF .* whole numbers"),
    "startup trials above trials": ("startup_trials = 40", "startup_trials = 301",
                                    "startup_trials = 301 must lie between 1 and the 300 trials"),
    "start just past its range": ('"CZ.side" = 40.8', '"CZ.side" = 60.1', "start.CZ.side = 60.1 lies outside"),
    "start not in its list": ('"pair.length" = 2.0', '"pair.length" = 2.2', "start.pair.length = 2.2 is not one of"),
    "start whole just past": ('"loads.MF" = 4', '"loads.MF" = 7', "start.loads.MF = 7 is not a whole number"),
    "start missing a variable": ('"RZ.segments" = 13\n', "", "missing RZ.segments, unknown none"),
    "no mismatch table": ("[mismatch]\n", "[mismatched]\n", "the file has unknown keys mismatched"),
    "mismatch of a resistor": ('devices = ["MZ", "MBD", "MT", "ML1"]', 'devices = ["MZ", "RZ"]',
                               "mismatch.devices names RZ, which are not the LDO's transistors"),
    "mismatch of a device twice": ('devices = ["MZ", "MBD", "MT", "ML1"]', 'devices = ["MZ", "MZ"]',
                                   "not a list of distinct device names"),
    "mismatch of no sigmas": ("sigmas = 3.0", "sigmas = 0.0", "mismatch.sigmas = 0.0 is not a number above zero"),
    "mismatch reach not a number": ("reach_deg = 15.0", 'reach_deg = "far"', "mismatch.reach_deg = 'far'"),
    "unknown key in mismatch": ("sigmas = 3.0", "sigmas = 3.0\nsigma = 3.0", "mismatch has unknown keys sigma"),
    "no search table": ('parasitics = "designs/ldo/parasitics_search.toml"\n', "", "sizing.parasitics is not a path"),
    "drawn table not a path": ('drawn = "designs/ldo/parasitics_drawn.toml"', "drawn = 3",
                               "sizing.drawn is not a path"),
    "no rounds": ("rounds = 4", "rounds = 0", "sizing.rounds = 0 is not a whole number above zero"),
    "rounds not whole": ("rounds = 4", "rounds = 2.5", "sizing.rounds = 2.5 is not a whole number"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_garbled_specification_fails(tmp_path, fault):
    old, new, message = FAULTS[fault]
    print(f"{fault}: {old.strip()!r} -> {new.strip()!r}, expect {message!r}")
    with pytest.raises(sizing.SizingError, match=message) as caught:
        load_changed(tmp_path, old, new)
    print(f"  {caught.value}")


# Limits that are met exactly, which must load
EDGES = {
    "start at the end of its range": ('"CZ.side" = 40.8', '"CZ.side" = 60.0', "CZ.side", 60.0),
    "startup trials equal to trials": ("startup_trials = 40", "startup_trials = 300", None, None),
}


@pytest.mark.parametrize("edge", EDGES)
def test_limit_met_exactly_loads(tmp_path, edge):
    old, new, variable, value = EDGES[edge]
    print(f"{edge}: {old!r} -> {new!r} must load")
    loaded = load_changed(tmp_path, old, new)
    if variable:
        assert loaded.start[variable] == value
    else:
        assert loaded.startup_trials == loaded.trials == 300


# Cases of unit_fingers: width, limits, fingers and finger width expected
FINGERS = {
    "two fingers suffice": (7.0, (1.0, 5.0), 2, 3.5),
    "four fingers, not three": (12.0, (1.0, 5.0), 4, 3.0),
    "three widest rounds up to four": (15.0, (1.0, 5.0), 4, 3.75),
    "exactly twice the widest": (10.0, (1.0, 5.0), 2, 5.0),
    "just above twice the widest": (10.01, (1.0, 5.0), 4, 2.5),
    "snapped down to the grid": (7.33, (1.0, 5.0), 2, 3.65),
    "snapped up to the grid": (7.38, (1.0, 5.0), 2, 3.7),
    "clamped to the narrowest": (1.2, (1.0, 5.0), 2, 1.0),
}


@pytest.mark.parametrize("case", FINGERS)
def test_unit_fingers(case):
    width, limits, fingers, finger_width = FINGERS[case]
    found = sizing.unit_fingers(width, limits)
    print(f"{case}: {width} um in {limits} gives {found}, expected ({fingers}, {finger_width})")
    assert found[0] == fingers
    assert found[1] == pytest.approx(finger_width, abs=1e-9)


@pytest.mark.parametrize("name", ["start", "other"])
def test_device_tables_keep_the_groups_matched(specification, name):
    choice = specification.start if name == "start" else OTHER_CHOICE
    tables = sizing.device_tables(specification, choice)
    assert set(tables) == set(design_input.SIZED_DEVICES)

    # Check every group: even unit fingers, repeated fingers, ratios
    for group in specification.groups.values():
        unit = tables[group.unit]
        print(f"{name} {group.name}: unit {group.unit} {unit}")
        assert unit["fingers"] >= 2 and unit["fingers"] % 2 == 0
        assert unit["length_um"] == choice[f"{group.name}.length"]
        ratios = {**group.copies, **{device: choice[f"{group.name}.{device}"] for device in group.ratio}}
        for device in group.devices:
            table = tables[device]
            assert table["kind"] == design_input.LDO_DEVICES[device][0]
            assert (table["finger_width_um"], table["length_um"]) == (unit["finger_width_um"], unit["length_um"])
            assert table["fingers"] % 2 == 0
            assert table["fingers"] == ratios.get(device, 1) * unit["fingers"]
    print(f"{name}: MO1 {tables['MO1']['fingers']}, MF {tables['MF']['fingers']}, ML1 {tables['ML1']['fingers']}")
    assert tables["MO1"]["fingers"] == 4 * tables["ML1"]["fingers"]
    assert tables["MF"]["fingers"] == choice["loads.MF"] * tables["ML1"]["fingers"]

    # Check the devices sized alone
    side = round(choice["CZ.side"], 1)
    print(f"{name}: MB {tables['MB']}, MZ {tables['MZ']}, RZ {tables['RZ']}, CZ {tables['CZ']}")
    assert tables["MB"] == {"kind": "sg13_hv_pmos", "fingers": choice["MB.fingers"], "finger_width_um": 10.0,
                            "length_um": 0.45}
    assert tables["MZ"] == {"kind": "sg13_hv_pmos", "fingers": 1, "finger_width_um": choice["MZ.finger_width"],
                            "length_um": choice["MZ.length"]}
    assert tables["RZ"] == {"kind": "rhigh", "width_um": 0.5, "length_um": 55.0, "segments": choice["RZ.segments"]}
    assert tables["CZ"] == {"kind": "cap_cmim", "width_um": side, "length_um": side}


def test_device_tables_of_hand_counted_choices(specification):
    found_tables = {"start": sizing.device_tables(specification, specification.start),
                    "other": sizing.device_tables(specification, OTHER_CHOICE)}
    start, other = found_tables["start"], found_tables["other"]

    # Check the widths counted by hand: 100 nA at 3e-9 A/um is 33.3 um,
    # four fingers of 8.35 um; 400 nA at 4e-8 A/um is 10 um, two of 5 um
    expected = {
        ("start", "M1"): (2, 5.0), ("start", "ML1"): (2, 2.0), ("start", "MND"): (2, 2.0), ("start", "MBD"): (2, 1.0),
        ("other", "M1"): (4, 8.35), ("other", "ML1"): (2, 3.85), ("other", "MND"): (2, 5.0), ("other", "MBD"): (2, 4.0),
    }
    for (name, device), (fingers, width) in expected.items():
        table = found_tables[name][device]
        found = (table["fingers"], table["finger_width_um"])
        print(f"{name} {device}: {found}, expected {(fingers, width)}")
        assert found[0] == fingers
        assert found[1] == pytest.approx(width, abs=1e-9)
    print(f"CZ sides: start {start['CZ']['width_um']}, other {other['CZ']['width_um']}")
    assert start["CZ"]["width_um"] == 40.8
    assert other["CZ"]["width_um"] == 23.5


def test_area_by_hand():
    tables = {
        "M1": {"kind": "sg13_hv_nmos", "fingers": 2, "finger_width_um": 3.0, "length_um": 0.5},
        "ML1": {"kind": "sg13_hv_pmos", "fingers": 4, "finger_width_um": 1.5, "length_um": 2.0},
        "RZ": {"kind": "rhigh", "width_um": 0.5, "length_um": 10.0, "segments": 3},
        "CZ": {"kind": "cap_cmim", "width_um": 20.0, "length_um": 30.0},
    }

    # Count by hand: 2 x 3 x 0.5 + 4 x 1.5 x 2, 3 x 0.5 x 10, 20 x 30
    expected = {"transistors": 3.0 + 12.0, "resistor": 15.0, "capacitor": 600.0, "total": 630.0}
    found = sizing.area(tables)
    print(f"area {found}, expected {expected}")
    assert found == pytest.approx(expected)


@pytest.mark.parametrize("name", ["start", "other"])
def test_device_tables_pass_the_design_check(specification, name):
    choice = specification.start if name == "start" else OTHER_CHOICE
    data = design_input.read(DESIGN, sizing=HAND_SIZING)
    tables = sizing.device_tables(specification, choice)
    replaced = sorted(set(tables) & set(data["device"]))
    print(f"{name}: replace {', '.join(replaced)} in the design input")
    assert replaced == sorted(design_input.SIZED_DEVICES)
    data["device"].update(tables)
    checked = design_input.check(data, DESIGN)
    for device, table in tables.items():
        if "fingers" in table:
            assert checked[device].fingers == table["fingers"]
    print(f"{name}: MO1 {checked['MO1'].width_um} um, MF {checked['MF'].width_um} um, "
          f"MB {checked['MB'].width_um} um")


def test_sizing_text_reads_back_through_the_design_input(specification, tmp_path):
    tables = sizing.device_tables(specification, specification.start)
    record = {"trial": 0, "area": sizing.area(tables), "choice": dict(specification.start),
              "predicted": {"pm_deg": 51.25, "iq_ua": 12.28}}
    path = tmp_path / "sizing.toml"
    path.write_text(sizing.sizing_text(specification, tables, record))

    # Read the file back as the design input reads its sizing file
    design = design_input.load(DESIGN, sizing=path)
    for device, table in tables.items():
        print(f"{device}: written {table}")
        for key, value in table.items():
            found = getattr(design[device], key)
            assert found == (pytest.approx(value) if isinstance(value, float) else value)


@pytest.mark.parametrize("value, text", [(2, "2"), (2.0, "2.0"), (1e-7, "1e-07"), (40.8, "40.8"), (True, "true"),
                                         ("a\"b", '"a\\"b"'), (("MZ", "MT"), '["MZ", "MT"]'), ([1, 2.5], "[1, 2.5]")])
def test_toml_value(value, text):
    print(f"{value!r} -> {sizing.toml_value(value)!r}, expected {text!r}")
    assert sizing.toml_value(value) == text


def test_toml_value_refuses_a_table():
    with pytest.raises(sizing.SizingError, match="cannot write"):
        sizing.toml_value({"a": 1})
    assert math.isclose(float(sizing.toml_value(1 / 3)), 1 / 3, rel_tol=1e-5)
