"""Operating-point agreement check

The comparison, the choice of the worst device and the reading of op.txt
are checked on hand-made operating points, without ngspice: a figure just
past the rows' 15 % and one just inside, unequal errors in both orders, and
a missing, garbled, incomplete or non-finite input, each of which must fail.
Two runs through ngspice check that a crash and a missing device fail, and
one whole run at tt and 1 mA goes through the command's main function with a
header and netlist written here as sign-off writes them. The whole run reads
the tables in build/tables; a missing table fails it.
"""

import re
import tomllib

import pytest

from nitsize import agreement, cli, config, runner
from nitsize import design as design_input
from nitsize.agreement import AgreementError
from tests.conftest import DESIGN, ROOT

# Rows of the check and their figures
ROWS = {"agreement_gm": "gm", "agreement_rout": "rout", "agreement_mz": "mz", "agreement_bias": "bias"}

# A schematic's operating point at tt, 1 mA, rounded: (ids, gm, gds) in A and S
POINT = {
    "MBD": (2.0e-7, 2.93e-6, 9.64e-9), "MT": (1.99e-7, 2.91e-6, 1.09e-8), "M1": (1.01e-7, 2.89e-6, 7.60e-9),
    "M2": (9.76e-8, 2.79e-6, 7.32e-9), "ML1": (1.01e-7, 1.95e-6, 2.35e-9), "ML2": (9.76e-8, 1.89e-6, 2.28e-9),
    "MO1": (4.10e-7, 7.89e-6, 7.57e-9), "MO2": (4.04e-7, 7.80e-6, 6.54e-9), "MND": (4.04e-7, 3.57e-6, 7.51e-9),
    "MNO": (4.10e-7, 3.61e-6, 3.69e-9), "MB": (2.53e-6, 4.79e-5, 2.18e-7), "MF": (4.06e-7, 7.81e-6, 9.38e-9),
    "MZ": (1.2e-14, 1.8e-13, 6.78e-7), "MP": (1.0e-3, 1.60e-2, 7.60e-5),
}
VOLTAGES = {"VIN": 3.3, "VOUT": 1.802, "VFB": 1.2013, "TAIL": 0.5379, "N1": 2.6653, "N2": 2.6672, "ND": 0.7604,
            "EO": 2.0635, "PG": 2.6595, "Z": 3.3}

# Kit's model sections at tt, as sign-off's header.spice gives them
TT_HEADER = """* tt iload=0.001
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.include {models}/sg13g2_bondpad.lib
.option seed=1
.temp 27
.param vdd=3.3
.param iload=0.001
"""


# Build a simulated operating point
def simulated_point():
    values = {}
    for name, (ids, gm, gds) in POINT.items():
        values.update({(name, "ids"): ids, (name, "gm"): gm, (name, "gds"): gds})
    values.update({(name, "v"): voltage for name, voltage in VOLTAGES.items()})
    return values


# Build a predicted point off the simulated one by given factors
def predicted_point(factors=None):
    """Return the simulated point with {(name, quantity): factor} applied, 1 % off everywhere else."""
    values = {key: value * 1.01 for key, value in simulated_point().items()}
    for key, factor in (factors or {}).items():
        values[key] = simulated_point()[key] * factor
    return values


# Write the point as op.txt lines
def operating_point_text(values):
    return "".join(f"{name} {quantity} {value:.6g}\n" for (name, quantity), value in values.items())


# Read the figures from the report
def printed_figures(lines):
    texts = runner.figure_texts("\n".join(lines))
    return {name: runner.parse_figure(text) for name, text in texts.items()}


# Read a row's limit from the configuration
def row_limit(name):
    data = tomllib.loads((ROOT / "signoff" / "ldo.toml").read_text())
    (row,) = [row for row in data["spec"] if row["name"] == name]
    return row["max"]


# A factor that puts the error of a figure at a given percentage
def factors_for(figure, error_pct):
    factor = 1 + error_pct / 100
    if figure == "gm":
        return {("MB", "gm"): factor}
    if figure == "rout":
        # Scale both conductances, so that the resistance moves by the factor
        return {("MO1", "gds"): 1 / factor, ("MNO", "gds"): 1 / factor}
    if figure == "mz":
        return {("MZ", "gds"): factor}
    return {("MT", "ids"): factor}


@pytest.mark.parametrize("row", ROWS)
@pytest.mark.parametrize("error_pct, misses", [(15.01, True), (14.99, False)])
def test_figure_just_past_and_just_inside_the_row(row, error_pct, misses):
    figure = ROWS[row]
    limit = row_limit(row)
    compared = agreement.figures(predicted_point(factors_for(figure, error_pct)), simulated_point())
    lines = agreement.report_lines(compared)
    printed = printed_figures(lines)
    name = agreement.FIGURES[figure][0]
    print(f"{row}: error {error_pct} % printed as {name} = {printed[name]}, row max {limit}")

    # Check the printed figure against the row, and the other figures at 1 %
    assert printed[name] == pytest.approx(error_pct, abs=2e-3)
    assert (printed[name] > limit) == misses
    for other, value in printed.items():
        if other != name:
            assert value == pytest.approx(1.0, abs=0.02), other
    assert set(printed) == {name for name, _ in agreement.FIGURES.values()}


@pytest.mark.parametrize("figure, devices, quantity", [("gm", ("M1", "MB"), "gm"), ("bias", ("MT", "MF"), "ids")])
@pytest.mark.parametrize("order", ["first worse", "second worse"])
def test_worst_device_is_named_in_both_orders(figure, devices, quantity, order):
    first, second = (9.0, 5.0) if order == "first worse" else (5.0, 9.0)
    factors = {(devices[0], quantity): 1 + first / 100, (devices[1], quantity): 1 - second / 100}
    compared = agreement.figures(predicted_point(factors), simulated_point())
    expected = devices[0] if first > second else devices[1]
    found = agreement.worst(compared[figure])
    lines = agreement.report_lines(compared)
    print(f"{figure}, {devices[0]} {first} % and {devices[1]} {second} %: worst {found.device}, "
          f"{found.error_pct:.3f} %")

    # Check the pick, the worst line and the figure
    assert found.device == expected
    assert found.error_pct == pytest.approx(9.0, abs=1e-6)
    assert f"worst {figure}: {expected}, 9.000 %" in lines
    assert printed_figures(lines)[agreement.FIGURES[figure][0]] == pytest.approx(9.0)


def test_worst_keeps_the_first_of_equal_errors():
    comparisons = agreement.compare([("M1", 1.05, 1.0), ("M2", 0.95, 1.0)], "gm")
    print(comparisons)
    assert agreement.worst(comparisons).device == "M1"


def test_every_device_has_a_line_with_both_values_and_no_figure_form():
    predicted, simulated = predicted_point(), simulated_point()
    compared = agreement.figures(predicted, simulated)
    lines = agreement.report_lines(compared, [("EO", 2.06, 2.0635)], agreement.branch_parts(predicted, simulated))
    print("\n".join(lines))

    # Check one line a device, a part of rout and a node, none of them read as a figure
    device_lines = [line for line in lines if "predicted" in line]
    assert len(device_lines) == len(agreement.CARRYING) + 1 + 2 + 1 + len(agreement.BIAS_DEVICES) + 1
    assert all("=" not in line for line in device_lines)
    assert any(re.match(r"gm +MP +predicted 0\.01616 +S +simulated 0\.016 +S +error 1\.000 %$", line)
               for line in lines)
    assert any(re.match(r"rout +MO1 and MNO +predicted", line) for line in lines)
    assert any(re.match(r"gds +MNO +predicted 3\.7269e-09 +S +simulated 3\.69e-09 +S", line) for line in lines)
    assert set(runner.figure_texts("\n".join(lines))) == {name for name, _ in agreement.FIGURES.values()}


def test_parse_reads_what_the_deck_writes():
    values = agreement.parse_operating_point(operating_point_text(simulated_point()))
    print(f"{len(values)} values read")
    assert values == pytest.approx(simulated_point(), rel=1e-5)


def test_missing_operating_point_file_fails(tmp_path):
    with pytest.raises(AgreementError) as caught:
        agreement.read_operating_point(tmp_path / "op.txt")
    print(caught.value)
    assert "no operating-point file" in str(caught.value)


@pytest.mark.parametrize("line, message", [
    ("M1 gm 2.89e-06x", "is not a finite number"),
    ("M1 gm", "is not NAME QUANTITY VALUE"),
    ("M1 gm 2.89e-06 S", "is not NAME QUANTITY VALUE"),
    ("M9 gm 2.89e-06", "no transistor's"),
    ("EO gm 2.06", "no transistor's"),
    ("M1 ids 1.01e-07", "given twice"),
])
def test_garbled_line_fails(line, message):
    text = "".join(f"{line}\n" if written.startswith("M1 gm ") else written
                   for written in operating_point_text(simulated_point()).splitlines(keepends=True))
    with pytest.raises(AgreementError) as caught:
        agreement.parse_operating_point(text)
    print(caught.value)
    assert message in str(caught.value)


def test_empty_operating_point_file_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("\n")
    with pytest.raises(AgreementError, match="empty"):
        agreement.read_operating_point(path)


@pytest.mark.parametrize("name, quantity", [("MF", "ids"), ("MZ", "gds"), ("MNO", "gds"), ("MP", "gm")])
def test_missing_device_in_the_operating_point_fails(name, quantity):
    simulated = simulated_point()
    del simulated[(name, quantity)]
    with pytest.raises(AgreementError) as caught:
        agreement.figures(predicted_point(), simulated)
    print(caught.value)
    assert str(caught.value) == f"the simulated operating point has no {quantity} of {name}"


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_non_finite_simulated_value_fails(text):
    simulated = simulated_point()
    del simulated[("MB", "gm")]
    with pytest.raises(AgreementError) as caught:
        agreement.parse_operating_point(operating_point_text(simulated) + f"MB gm {text}\n")
    print(caught.value)
    assert f"MB gm = '{text}' is not a finite number" in str(caught.value)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_non_finite_predicted_value_fails(value):
    predicted = predicted_point()
    predicted[("M2", "gm")] = value
    with pytest.raises(AgreementError) as caught:
        agreement.figures(predicted, simulated_point())
    print(caught.value)
    assert "predicted gm of M2" in str(caught.value)


def test_zero_simulated_value_fails():
    simulated = simulated_point()
    simulated[("MZ", "gds")] = 0.0
    with pytest.raises(AgreementError) as caught:
        agreement.figures(predicted_point(), simulated)
    print(caught.value)
    assert "simulated channel conductance of MZ is zero" in str(caught.value)


def test_missing_environment_fails_with_one_line_and_no_figure(capsys):
    assert agreement.main([], environment={"SIGNOFF_CORNER": "tt"}) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    assert captured.err.count("\n") == 1 and "SIGNOFF_VDD" in captured.err


def test_run_at_another_temperature_than_the_corner_fails():
    corner = agreement.load_corner(ROOT / "signoff" / "ldo.toml", "tt")
    run = agreement.Run("tt", "tt", 3.3, 85.0, 1e-3, None, None, None)
    with pytest.raises(AgreementError) as caught:
        agreement.check_corner(run, corner)
    print(caught.value)
    assert "27 C" in str(caught.value)


# Write the run folder that sign-off would hand the command
@pytest.fixture
def run_folder(tmp_path):
    kit_root = config.pdk_root()
    header = tmp_path / "header.spice"
    header.write_text(TT_HEADER.format(models=kit_root / config.KIT / config.MODELS))
    netlist = tmp_path / "cells.spice"
    assert cli.main(["netlist", "--output", str(netlist)]) == 0
    return tmp_path, header, netlist


# Build a run of the run folder
def folder_run(run_folder, netlist=None):
    folder, header, cells = run_folder
    return agreement.Run("tt", "tt", 3.3, 27.0, 1e-3, header, netlist or cells, folder)


def test_netlist_without_the_block_fails(run_folder):
    folder, _, _ = run_folder
    empty = folder / "empty.spice"
    empty.write_text("* no cells\n")
    with pytest.raises(AgreementError) as caught:
        agreement.simulate(folder_run(run_folder, empty), design_input.load(DESIGN), config.pdk_root())
    print(caught.value)
    assert "no .subckt ldo" in str(caught.value)


def test_ngspice_crash_fails(run_folder):
    folder, _, _ = run_folder
    hollow = folder / "hollow.spice"
    hollow.write_text(".subckt ldo VIN VOUT VSENSE VREF IBIAS VSS\nXea VIN VFB VREF IBIAS PG VSS ldo_ea\n"
                      "Xpass VIN VOUT PG VSS ldo_pass\n.ends ldo\n")
    with pytest.raises(AgreementError) as caught:
        agreement.simulate(folder_run(run_folder, hollow), design_input.load(DESIGN), config.pdk_root())
    print(caught.value)
    assert "ngspice" in str(caught.value)


def test_device_missing_from_the_netlist_fails(run_folder):
    folder, _, cells = run_folder
    lines = cells.read_text().splitlines(keepends=True)
    without = folder / "without_mf.spice"
    without.write_text("".join(line for line in lines if not line.startswith("XMF ")))
    with pytest.raises(AgreementError) as caught:
        agreement.simulate(folder_run(run_folder, without), design_input.load(DESIGN), config.pdk_root())
    print(caught.value)
    assert "xmf" in str(caught.value).lower()


def test_whole_run_at_tt_and_1_ma_prints_all_four_figures(run_folder, capsys):
    folder, header, netlist = run_folder
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
                   "SIGNOFF_ILOAD": "0.001", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(folder)}
    code = agreement.main([], environment=environment)
    captured = capsys.readouterr()
    print(captured.out)
    print(captured.err)
    assert code == 0, captured.err

    # Check the four figures, each finite and not negative, and the op file
    figures = runner.figure_texts(captured.out)
    assert set(figures) == {name for name, _ in agreement.FIGURES.values()}
    for name, text in figures.items():
        value = runner.parse_figure(text)
        assert value is not None and value >= 0, f"{name} = {text}"
    assert (folder / agreement.RUN_FOLDER / agreement.OPERATING_POINT).is_file()
    assert "worst gm: " in captured.out


# Write a flat block as an extraction names it, from the schematic's nets
def flat_block(schematic_text, design, split="MO1", swapped="MP", left_out=None):
    tables = agreement.subcircuits(schematic_text)
    lines = [".subckt ldo VIN VOUT VSENSE VREF IBIAS VSS"]
    for index, (name, path) in enumerate(agreement.TRANSISTORS.items()):
        if name == left_out:
            continue
        drain, gate, source, bulk = agreement.schematic_nets(tables, path)
        if name == swapped:
            drain, source = source, drain
        copies = 2 if name == split else 1
        for copy in range(copies):
            lines.append(f"X{index}_{copy} {drain}__t{copy} {gate} {source} {bulk} {design[name].kind} w=1u l=1u")
    lines.append(".ends ldo")
    return "\n".join(lines) + "\n"


def test_devices_of_a_flat_block_are_found_by_their_nets(run_folder):
    _, _, netlist = run_folder
    design = design_input.load(DESIGN)
    schematic = netlist.read_text()
    devices, nodes = agreement.locate(flat_block(schematic, design), schematic, design)
    print(devices)
    assert len(devices["MO1"]) == 2
    assert devices["MP"] == [f"xdut.x{list(agreement.TRANSISTORS).index('MP')}_0"]
    assert all(len(paths) == 1 for name, paths in devices.items() if name != "MO1")
    assert nodes["EO"].startswith("xdut.xea_eo") and nodes["PG"] == "xdut.pg"

    # Sum the split device's magnitudes in the deck
    run = agreement.Run("tt", "tt", 3.3, 27.0, 1e-3, netlist, netlist, netlist.parent)
    text = agreement.deck_text(run, design, devices, nodes)
    assert "let gm_mo1 = abs(@n.xdut.x6_0.nsg13_hv_pmos[gm]) + abs(@n.xdut.x6_1.nsg13_hv_pmos[gm])" in text


def test_schematic_keeps_its_instance_paths(run_folder):
    _, _, netlist = run_folder
    design = design_input.load(DESIGN)
    schematic = netlist.read_text()
    devices, nodes = agreement.locate(schematic, schematic, design)
    assert devices == {name: [path] for name, path in agreement.TRANSISTORS.items()}
    assert nodes == agreement.NODES


def test_flat_block_without_a_device_fails(run_folder):
    _, _, netlist = run_folder
    design = design_input.load(DESIGN)
    schematic = netlist.read_text()
    with pytest.raises(AgreementError) as caught:
        agreement.locate(flat_block(schematic, design, left_out="MF"), schematic, design)
    print(caught.value)
    assert "nets of MF" in str(caught.value)


def test_flat_block_without_the_schematic_fails(run_folder):
    _, _, netlist = run_folder
    design = design_input.load(DESIGN)
    with pytest.raises(AgreementError) as caught:
        agreement.locate(flat_block(netlist.read_text(), design), None, design, "absent.spice")
    print(caught.value)
    assert "absent.spice: no such schematic" in str(caught.value)
