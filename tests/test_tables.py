"""gm/ID table sweep and lookup

One small sweep of both 3.3 V devices at tt, on the grid of
tests/cases/tables_small_grid.toml, runs once through the command line and
feeds the module: its header and arrays, a physical figure, the lookup on a
grid node, the capacitances at pre_layout=0 and the junction curves, and
copies of its tables damaged on purpose. The grid files, the decks, the
sweep readers and the Makefile are checked without ngspice.
"""

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from nitsize import config, lookup, tables
from nitsize.tables import TableError
from tests.conftest import CASES, ROOT, changed_copy

SMALL_GRID = CASES / "tables_small_grid.toml"
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
POLARITIES = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
TT = config.Corner("tt", "tt", "typ", "typ", 3.3, 27)


@dataclass
class Sweep:
    folder: Path
    returncode: int
    stdout: str
    stderr: str


# Run the nitsize command from the project root
def nitsize(*arguments):
    command = [sys.executable, "-m", "nitsize", *map(str, arguments)]
    print("running", " ".join(command[1:]), flush=True)
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


# Write the small grid with one change
def grid_copy(tmp_path, old, new):
    return changed_copy(SMALL_GRID, tmp_path / "grid.toml", old, new)


# Read the small grid file as plain TOML
def small_grid_data():
    return tomllib.loads(SMALL_GRID.read_text())


@pytest.fixture(scope="module")
def small_tables(tmp_path_factory):
    """Sweep both devices at tt on the small grid, once for the module."""
    folder = tmp_path_factory.mktemp("tables")
    print(f"\nsweeping the small grid at tt into {folder}", flush=True)
    done = nitsize("tables", "--corner", "tt", "--grid", SMALL_GRID.relative_to(ROOT),
                   "--output", folder, "--jobs", 2)
    print(done.stdout, done.stderr, flush=True)
    return Sweep(folder, done.returncode, done.stdout, done.stderr)


# Copy one small table into a folder of its own
def table_copy(small_tables, tmp_path, device, name=None):
    path = tmp_path / f"{name or device}_tt.npz"
    shutil.copy(small_tables.folder / f"{device}_tt.npz", path)
    return path


# Open the small nMOS table
@pytest.fixture(scope="module")
def nmos(small_tables):
    return lookup.load("sg13_hv_nmos", "tt", small_tables.folder)


# Small sweep through the command line

def test_small_sweep_exits_0_and_reports_progress(small_tables):
    assert small_tables.returncode == 0, small_tables.stderr
    lines = small_tables.stdout.splitlines()

    # Check the plan lines and one progress line a run
    assert lines[0] == "tables: 4 runs of 8 sweeps each, 2 at a time", lines
    assert lines[1] == ("tables: each run also sweeps VGS at VDS = 0 for each of its 2 VSB values, "
                        "at 4 finger widths in a deck of its own"), lines
    assert lines[2] == ("tables: each run also sweeps the capacitances at pre_layout=0 for each of its 3 VSB and "
                        "4 VDS values, and the least length's run the drain junction at 34 reverse voltages"), lines
    progress = [re.fullmatch(r"tables: \[(\d)/4\] (sg13_hv_[np]mos tt L = [\d.]+ um): \d+\.\d s", line)
                for line in lines if line.startswith("tables: [")]
    assert all(progress), lines
    assert [match.group(1) for match in progress] == ["1", "2", "3", "4"], lines
    assert {match.group(2) for match in progress} == {
        "sg13_hv_nmos tt L = 0.45 um", "sg13_hv_nmos tt L = 2 um",
        "sg13_hv_pmos tt L = 0.4 um", "sg13_hv_pmos tt L = 2 um"}

    # Check both files and the closing lines
    for device in DEVICES:
        path = small_tables.folder / f"{device}_tt.npz"
        assert path.is_file()
        assert f"tables: wrote {path}" in lines
    assert re.fullmatch(r"tables: 2 tables in \d+\.\d s", lines[-1]), lines
    assert sorted(path.name for path in small_tables.folder.glob("*.npz")) == [f"{device}_tt.npz"
                                                                               for device in DEVICES]


def test_small_sweep_keeps_every_deck_and_drops_their_data(small_tables):
    runs = sorted((small_tables.folder / "runs").glob("*/l*"))
    print("run folders:", *[run.relative_to(small_tables.folder) for run in runs])
    assert len(runs) == 4
    for run in runs:
        kept = sorted(str(path.relative_to(run)) for path in run.rglob("*") if path.name != ".spiceinit")
        decks = ["layout", "layout/layout.log", "layout/layout.sp", "sweep.log", "sweep.sp", "zero_vds",
                 "zero_vds/zero_vds.log", "zero_vds/zero_vds.sp"]

        # Check that only the least length's run sweeps the junction
        if run.name in ("l0.45", "l0.4"):
            decks = sorted(decks + ["junction", "junction/junction.log", "junction/junction.sp"])
        assert kept == decks, (run, kept)


@pytest.mark.parametrize("device", DEVICES)
def test_header_names_device_corner_models_and_grid(small_tables, device):
    with np.load(small_tables.folder / f"{device}_tt.npz") as stored:
        header = json.loads(str(stored["header"]))
    print({key: value for key, value in header.items() if key != "model_files"})

    # Check the names
    assert header["format"] == tables.FORMAT
    assert (header["device"], header["polarity"], header["corner"]) == (device, POLARITIES[device], "tt")
    assert (header["process"], header["temperature_c"], header["kit"]) == ("tt", 27, "ihp-sg13g2")
    assert header["axes"] == ["length_um", "vsb_v", "vds_v", "vgs_v"]
    assert header["units"] == tables.QUANTITIES
    assert header["layout_axes"] == ["length_um", "layout_vsb_v", "layout_vds_v", "layout_vgs_v"]
    assert header["layout_units"] == {"layout_cgg_w": "F/um", "layout_cgs_w": "F/um", "layout_cgd_w": "F/um"}
    assert header["junction_axes"] == ["junction_v"]
    assert header["junction_units"] == {"junction_bottom": "F/um2", "junction_sti": "F/um", "junction_gate": "F/um"}
    assert header["junction_rule"]["gate_edge_trim_um"] == {"sg13_hv_nmos": 0.06, "sg13_hv_pmos": 0.0}[device]
    assert header["junction_rule"]["length_um"] == small_grid_data()["lengths_um"][device][0]

    # Check every model file against its fingerprint
    kit = Path(os.environ.get("PDK_ROOT") or tables.DEFAULT_PDK_ROOT).absolute() / tables.KIT
    assert [entry["path"] for entry in header["model_files"]] == [str(kit / name) for name in tables.MODEL_FILES]
    for entry in header["model_files"]:
        assert re.fullmatch(r"[0-9a-f]{64}", entry["sha256"]), entry
        assert entry["sha256"] == hashlib.sha256(Path(entry["path"]).read_bytes()).hexdigest(), entry["path"]

    # Check the grid against the grid file
    grid = small_grid_data()
    assert header["width_um"] == grid["width_um"]
    assert header["grid"] == {
        "length_um": grid["lengths_um"][device],
        "vsb_v": grid["vsb"],
        "vds_v": grid["vds"],
        "vgs_v": {"start": 0.0, "stop": grid["vgs_stop"], "step": grid["vgs_step"]},
        "width_um": grid["zero_vds_widths_um"],
        "layout_vsb_v": grid["layout_vsb"],
        "layout_vds_v": grid["layout_vds"],
        "layout_vgs_v": {"start": 0.0, "stop": grid["vgs_stop"], "step": grid["layout_vgs_step"]},
        "junction_v": {"start": 0.0, "stop": grid["junction_stop"], "step": grid["junction_step"]},
    }


@pytest.mark.parametrize("device", DEVICES)
def test_arrays_have_the_grid_shape_and_positive_current(small_tables, device):
    grid = small_grid_data()
    vgs = np.arange(round(grid["vgs_stop"] / grid["vgs_step"]) + 1) * grid["vgs_step"]
    shape = (len(grid["lengths_um"][device]), len(grid["vsb"]), len(grid["vds"]), len(vgs))
    with np.load(small_tables.folder / f"{device}_tt.npz") as stored:
        contents = {name: stored[name] for name in stored.files}

    # Check the axes
    assert list(contents["length_um"]) == grid["lengths_um"][device]
    assert list(contents["vsb_v"]) == grid["vsb"]
    assert list(contents["vds_v"]) == grid["vds"]
    assert np.allclose(contents["vgs_v"], vgs, rtol=0, atol=1e-9)

    # Check the quantities
    assert set(contents) == ({"header", "length_um", "vsb_v", "vds_v", "vgs_v", "width_um", "layout_vsb_v",
                              "layout_vds_v", "layout_vgs_v", "junction_v"}
                             | set(tables.QUANTITIES) | set(tables.ZERO_VDS_QUANTITIES)
                             | set(tables.LAYOUT_QUANTITIES) | set(tables.JUNCTION_QUANTITIES))
    for name in tables.QUANTITIES:
        assert contents[name].shape == shape, name
        assert contents[name].dtype == np.float32, name
        assert np.all(np.isfinite(contents[name])), name
    assert np.all(contents["id_w"] > 0)
    assert np.all(contents["cgg_w"] > 0)


@pytest.mark.parametrize("device", DEVICES)
def test_peak_gm_id_and_strong_inversion_are_physical(small_tables, device):
    with np.load(small_tables.folder / f"{device}_tt.npz") as stored:
        vgs, id_w, gm_w = stored["vgs_v"], stored["id_w"].astype(float), stored["gm_w"].astype(float)

    # Check the peak of gm/ID, near the weak-inversion limit of 1/(n UT)
    peak = np.max(gm_w / id_w, axis=-1)
    print(f"{device} peak gm/ID at tt: {peak.min():.1f} to {peak.max():.1f} 1/V")
    assert np.all((20 < peak) & (peak < 40)), peak

    # Check that ID/W rises with VGS above 1 V at every length, VSB and VDS
    strong = id_w[..., vgs >= 1.0]
    assert np.all(np.diff(strong, axis=-1) > 0)

    # Check the current at VGS = 0 against the current at full gate drive
    assert np.all(id_w[..., -1] / id_w[..., 0] > 1e6)


@pytest.mark.parametrize("device", DEVICES)
def test_zero_vds_conductance_has_its_own_axes_and_is_positive(small_tables, device):
    grid = small_grid_data()
    vgs_count = round(grid["vgs_stop"] / grid["vgs_step"]) + 1
    with np.load(small_tables.folder / f"{device}_tt.npz") as stored:
        header = json.loads(str(stored["header"]))
        widths = stored["width_um"]
        conductance = stored["gds0_w"]
        lowest_vds = stored["gds_w"][:, :, 0, :]
    print(f"{device} gds0_w at tt: {conductance.min():.3g} to {conductance.max():.3g} S/um")

    # Check the header's axes and unit, and the width axis
    assert header["zero_vds_axes"] == ["width_um", "length_um", "vsb_v", "vgs_v"]
    assert header["zero_vds_units"] == {"gds0_w": "S/um"}
    assert list(widths) == grid["zero_vds_widths_um"]

    # Check the shape, the type and the values
    assert conductance.shape == (len(grid["zero_vds_widths_um"]), len(grid["lengths_um"][device]),
                                 len(grid["vsb"]), vgs_count)
    assert conductance.dtype == np.float32
    assert np.all(np.isfinite(conductance))
    assert np.all(conductance > 0)

    # Check that the conductance at VDS = 0 exceeds gds at the lowest VDS
    # node, on the finger of the main grid's width
    same_width = grid["zero_vds_widths_um"].index(grid["width_um"])
    assert np.all(conductance[same_width] > lowest_vds)

    # Report the narrowest finger against the widest at full gate drive
    ratio = conductance[0, :, :, -1] / conductance[-1, :, :, -1]
    print(f"{device} gds0_w of W = {widths[0]:g} um over W = {widths[-1]:g} um at VGS = {grid['vgs_stop']} V: "
          f"{ratio.min():.3f} to {ratio.max():.3f}")


@pytest.mark.parametrize("device", DEVICES)
def test_layout_capacitances_have_their_own_axes_and_lie_below_the_estimate(small_tables, device):
    grid = small_grid_data()
    with np.load(small_tables.folder / f"{device}_tt.npz") as stored:
        contents = {name: stored[name] for name in stored.files}
    vgs = np.arange(round(grid["vgs_stop"] / grid["layout_vgs_step"]) + 1) * grid["layout_vgs_step"]
    shape = (len(grid["lengths_um"][device]), len(grid["layout_vsb"]), len(grid["layout_vds"]), len(vgs))

    # Check the axes, the shape, the type and the values
    assert list(contents["layout_vsb_v"]) == grid["layout_vsb"]
    assert list(contents["layout_vds_v"]) == grid["layout_vds"]
    assert np.allclose(contents["layout_vgs_v"], vgs, rtol=0, atol=1e-9)
    for name in tables.LAYOUT_QUANTITIES:
        assert contents[name].shape == shape, name
        assert contents[name].dtype == np.float32, name
        assert np.all(np.isfinite(contents[name])) and np.all(contents[name] > 0), name

    # Compare on the nodes that both grids share: pre_layout=0 drops the
    # kit's estimate of overlap and fringe, so every capacitance falls
    vsb = [grid["vsb"].index(value) for value in grid["layout_vsb"] if value in grid["vsb"]]
    layout_vsb = [grid["layout_vsb"].index(grid["vsb"][index]) for index in vsb]
    vds = [grid["vds"].index(value) for value in grid["layout_vds"] if value in grid["vds"]]
    layout_vds = [grid["layout_vds"].index(grid["vds"][index]) for index in vds]
    main_vgs = [int(np.argmin(np.abs(contents["vgs_v"] - value))) for value in vgs]
    assert len(vsb) == 2 and len(vds) == 2
    for name in ("cgg_w", "cgs_w", "cgd_w"):
        main = contents[name][:, vsb][:, :, vds][..., main_vgs]
        layout = contents[f"layout_{name}"][:, layout_vsb][:, :, layout_vds]
        ratio = layout / main
        print(f"{device} {name} at pre_layout=0 over pre_layout=1: {ratio.min():.3f} to {ratio.max():.3f}")
        assert np.all(ratio < 1), name


@pytest.mark.parametrize("device", DEVICES)
def test_junction_curves_fall_with_reverse_voltage(small_tables, device):
    grid = small_grid_data()
    with np.load(small_tables.folder / f"{device}_tt.npz") as stored:
        voltages = stored["junction_v"]
        curves = {name: stored[name] for name in tables.JUNCTION_QUANTITIES}
    count = round(grid["junction_stop"] / grid["junction_step"]) + 1
    assert np.allclose(voltages, np.arange(count) * grid["junction_step"], rtol=0, atol=1e-9)
    for name, curve in curves.items():
        print(f"{device} {name}: {curve[0]:.4g} at 0 V, {curve[-1]:.4g} at {voltages[-1]:g} V")
        assert curve.shape == (count,) and curve.dtype == np.float32, name
        assert np.all(np.diff(curve) < 0), name

    # Check the bottom area's order, near 1 fF/um2 at 0 V
    assert 0.5e-15 < curves["junction_bottom"][0] < 1.5e-15


def test_nmos_carries_more_current_than_pmos(small_tables):
    currents = {}
    for device in DEVICES:
        with np.load(small_tables.folder / f"{device}_tt.npz") as stored:
            currents[device] = stored["id_w"][-1, 0, -1, -1]
    print(f"ID/W at L = 2 um, VGS = VDS = 3.3 V: {currents}")
    assert currents["sg13_hv_nmos"] > 1.5 * currents["sg13_hv_pmos"]


# Lookup on the small tables

@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("length, vsb, vds, vgs", [
    (0, 0, 0, 20),
    (1, 1, 1, 12),
    (0, 1, 3, 66),
    (1, 0, 2, 30),
])
def test_query_on_a_grid_node_returns_the_stored_value(small_tables, device, length, vsb, vds, vgs):
    table = lookup.load(device, "tt", small_tables.folder)
    with np.load(small_tables.folder / f"{device}_tt.npz") as stored:
        bias = {"length_um": float(stored["length_um"][length]), "vsb": float(stored["vsb_v"][vsb]),
                "vds": float(stored["vds_v"][vds])}
        at_vgs = float(stored["vgs_v"][vgs])
        node = {name: float(stored[name][length, vsb, vds, vgs]) for name in tables.QUANTITIES}
    print(f"{device} at {bias}, VGS = {at_vgs:g} V")

    # Check each quantity and two ratios
    values = table.quantities(bias["length_um"], bias["vds"], bias["vsb"], at_vgs)
    for name in tables.QUANTITIES:
        assert values[name] == pytest.approx(node[name], rel=1e-4), name
    assert table.look_up("ID_W", vgs=at_vgs, **bias) == pytest.approx(node["id_w"], rel=1e-4)
    assert table.look_up("GM_ID", vgs=at_vgs, **bias) == pytest.approx(node["gm_w"] / node["id_w"], rel=1e-4)


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("width, length, vsb, vgs", [(0, 0, 0, 0), (1, 1, 1, 14), (2, 0, 1, 66), (3, 1, 0, 30)])
def test_channel_conductance_on_a_grid_node_returns_the_stored_value(small_tables, device, width, length, vsb,
                                                                       vgs):
    table = lookup.load(device, "tt", small_tables.folder)
    with np.load(small_tables.folder / f"{device}_tt.npz") as stored:
        bias = {"finger_width_um": float(stored["width_um"][width]), "length_um": float(stored["length_um"][length]),
                "vsb": float(stored["vsb_v"][vsb]), "vgs": float(stored["vgs_v"][vgs])}
        node = float(stored["gds0_w"][width, length, vsb, vgs])
    print(f"{device} gds0_w at {bias}: {node:.4g} S/um")
    assert table.channel_conductance(**bias) == pytest.approx(node, rel=1e-4)


@pytest.mark.parametrize("query, message", [
    ({"finger_width_um": 0.29}, r"W = 0.29 um is outside the table's 0.3 to 5 um"),
    ({"finger_width_um": 5.1}, r"W = 5.1 um is outside the table's 0.3 to 5 um"),
    ({"length_um": 0.3}, r"L = 0.3 um is outside the table's 0.45 to 2 um"),
    ({"vsb": 1.1}, r"VSB = 1.1 V is outside the table's 0 to 1 V"),
    ({"vgs": -0.01}, r"VGS = -0.01 V is outside the table's 0 to 3.3 V"),
    ({"vgs": 3.31}, r"VGS = 3.31 V is outside the table's 0 to 3.3 V"),
])
def test_channel_conductance_outside_the_grid_is_refused(nmos, small_tables, query, message):
    bias = {"length_um": 1.0, "vsb": 0.0, "vgs": 1.0, "finger_width_um": 0.6} | query
    with pytest.raises(TableError) as caught:
        nmos.channel_conductance(**bias)
    print(caught.value)
    path = small_tables.folder / "sg13_hv_nmos_tt.npz"
    assert re.fullmatch(rf"{message} \({re.escape(str(path))}\); the table is never extrapolated",
                        str(caught.value)), caught.value


@pytest.mark.parametrize("width", [0.3, 5.0])
def test_channel_conductance_at_the_edge_widths_is_answered(nmos, width):
    conductance = nmos.channel_conductance(1.0, 0.0, 1.0, width)
    print(f"sg13_hv_nmos gds0_w at W = {width:g} um, L = 1 um, VGS = 1 V: {conductance:.4g} S/um")
    assert conductance > 0


def test_channel_conductance_needs_the_finger_width(nmos):
    with pytest.raises(TypeError):
        nmos.channel_conductance(1.0, 0.0, 1.0)


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("length, vsb, vds, vgs", [(0, 0, 0, 0), (1, 2, 1, 12), (0, 1, 3, 33), (1, 0, 2, 7)])
def test_layout_capacitances_on_a_grid_node_return_the_stored_values(small_tables, device, length, vsb, vds, vgs):
    table = lookup.load(device, "tt", small_tables.folder)
    with np.load(small_tables.folder / f"{device}_tt.npz") as stored:
        bias = {"length_um": float(stored["length_um"][length]), "vsb": float(stored["layout_vsb_v"][vsb]),
                "vds": float(stored["layout_vds_v"][vds]), "vgs": float(stored["layout_vgs_v"][vgs])}
        node = {name: float(stored[f"layout_{name}"][length, vsb, vds, vgs]) for name in ("cgg_w", "cgs_w", "cgd_w")}
    values = table.layout_capacitances(**bias)
    print(f"{device} at pre_layout=0, {bias}: {values}")
    assert values == pytest.approx(node, rel=1e-5)


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("index", [0, 5, 33])
def test_junction_capacitance_on_a_grid_node_returns_the_stored_values(small_tables, device, index):
    table = lookup.load(device, "tt", small_tables.folder)
    with np.load(small_tables.folder / f"{device}_tt.npz") as stored:
        voltage = float(stored["junction_v"][index])
        node = tuple(float(stored[name][index]) for name in tables.JUNCTION_QUANTITIES)
    print(f"{device} junction at {voltage:g} V: {node}")
    assert table.junction_capacitance(voltage) == pytest.approx(node, rel=1e-5)


@pytest.mark.parametrize("voltage", [-0.1, -0.05, -1e-9])
def test_slightly_forward_biased_junction_reads_at_zero(nmos, voltage):
    print(f"junction at {voltage:g} V: {nmos.junction_capacitance(voltage)}")
    assert nmos.junction_capacitance(voltage) == nmos.junction_capacitance(0.0)


@pytest.mark.parametrize("query, message", [
    ({"vds": -0.01}, r"VDS = -0.01 V is outside the table's 0 to 3.3 V"),
    ({"vds": 3.31}, r"VDS = 3.31 V is outside the table's 0 to 3.3 V"),
    ({"vsb": 1.01}, r"VSB = 1.01 V is outside the table's 0 to 1 V"),
    ({"vsb": -0.01}, r"VSB = -0.01 V is outside the table's 0 to 1 V"),
    ({"length_um": 0.44}, r"L = 0.44 um is outside the table's 0.45 to 2 um"),
    ({"length_um": 2.01}, r"L = 2.01 um is outside the table's 0.45 to 2 um"),
    ({"vgs": -0.01}, r"VGS = -0.01 V is outside the table's 0 to 3.3 V"),
    ({"vgs": 3.31}, r"VGS = 3.31 V is outside the table's 0 to 3.3 V"),
])
def test_layout_capacitances_outside_the_grid_are_refused(nmos, small_tables, query, message):
    bias = {"length_um": 1.0, "vds": 1.0, "vsb": 0.0, "vgs": 1.0} | query
    with pytest.raises(TableError) as caught:
        nmos.layout_capacitances(**bias)
    print(caught.value)
    path = small_tables.folder / "sg13_hv_nmos_tt.npz"
    assert re.fullmatch(rf"{message} \({re.escape(str(path))}\); the table is never extrapolated",
                        str(caught.value)), caught.value


@pytest.mark.parametrize("voltage", [3.31, -0.11])
def test_junction_voltage_outside_the_axis_is_refused(nmos, small_tables, voltage):
    with pytest.raises(TableError) as caught:
        nmos.junction_capacitance(voltage)
    print(caught.value)
    path = small_tables.folder / "sg13_hv_nmos_tt.npz"
    assert str(caught.value) == (f"reverse voltage = {voltage:g} V is outside the table's 0 to 3.3 V ({path}); "
                                 f"the table is never extrapolated")


@pytest.mark.parametrize("device, trim", [("sg13_hv_nmos", 0.06), ("sg13_hv_pmos", 0.0)])
@pytest.mark.parametrize("area, perimeter, width, fingers", [(0.867, 5.78, 2.55, 1), (3.4, 20.68, 10.0, 1),
                                                             (1.0, 12.0, 5.0, 2)])
def test_junction_follows_the_geometry_rule(small_tables, device, trim, area, perimeter, width, fingers):
    table = lookup.load(device, "tt", small_tables.folder)
    bottom, sti, gate = table.junction_capacitance(1.2)
    gate_edge = width - fingers * trim
    expected = bottom * area + sti * (perimeter - gate_edge) + gate * gate_edge
    found = lookup.junction(table, area, perimeter, width, 1.2, fingers=fingers)
    print(f"{device} side of {area} um2, {perimeter} um, W = {width} um, {fingers} fingers at 1.2 V: {found:.4g} F")
    assert found == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("perimeter, sti_edge", [(2.49, 0.0), (2.48, 0.0), (2.50, 0.01)])
def test_junction_sti_edge_stops_at_zero(nmos, perimeter, sti_edge):
    bottom, sti, gate = nmos.junction_capacitance(0.5)
    expected = bottom * 0.867 + sti * sti_edge + gate * 2.49
    found = lookup.junction(nmos, 0.867, perimeter, 2.55, 0.5)
    print(f"pd = {perimeter} um on W = 2.55 um: {found:.6g} F")
    assert found == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("arguments, message", [
    ((-0.1, 5.78, 2.55, 0.5), r"area = -0.1 um2 and perimeter = 5.78 um must not be negative"),
    ((0.867, -1.0, 2.55, 0.5), r"area = 0.867 um2 and perimeter = -1 um must not be negative"),
    ((0.867, 5.78, 0.06, 0.5), r"W = 0.06 um must exceed its fingers' gate-edge trim of 0.06 um"),
    ((0.867, 5.78, float("nan"), 0.5), r"W = nan is not finite"),
    ((0.867, "5.78", 2.55, 0.5), r"perimeter = '5.78' is not a number"),
    ((0.867, 5.78, 2.55, 3.31), r"reverse voltage = 3.31 V is outside the table's 0 to 3.3 V"),
])
def test_junction_refuses_a_garbled_side(nmos, arguments, message):
    with pytest.raises(TableError) as caught:
        lookup.junction(nmos, *arguments)
    print(caught.value)
    assert re.match(message, str(caught.value)), caught.value


@pytest.mark.parametrize("fingers", [0, 1.5, True])
def test_junction_needs_a_whole_finger_count(nmos, fingers):
    with pytest.raises(TableError) as caught:
        lookup.junction(nmos, 0.867, 5.78, 2.55, 0.5, fingers=fingers)
    print(caught.value)
    assert str(caught.value) == f"fingers = {fingers!r} is not a whole number of 1 or more"


def test_gm_id_of_a_node_gives_back_its_vgs(nmos, small_tables):
    with np.load(small_tables.folder / "sg13_hv_nmos_tt.npz") as stored:
        at_vgs = float(stored["vgs_v"][16])
        gm_id = float(stored["gm_w"][1, 0, 2, 16] / stored["id_w"][1, 0, 2, 16])
    print(f"gm/ID = {gm_id:.3f} 1/V at VGS = {at_vgs:g} V")
    assert nmos.vgs(gm_id, 2.0, 1.5, 0.0) == pytest.approx(at_vgs, abs=1e-4)
    assert nmos.look_up("VGS", length_um=2.0, vds=1.5, gm_id=gm_id) == pytest.approx(at_vgs, abs=1e-4)


# Damaged and missing tables

def test_missing_table_names_the_path_and_says_to_build_it(tmp_path):
    path = tmp_path / "sg13_hv_nmos_tt.npz"
    with pytest.raises(TableError) as caught:
        lookup.load("sg13_hv_nmos", "tt", tmp_path)
    print(caught.value)
    assert str(path) in str(caught.value)
    assert "no table of sg13_hv_nmos" in str(caught.value)
    assert "build it with `make tables`" in str(caught.value)


def test_truncated_table_names_the_file(small_tables, tmp_path):
    path = table_copy(small_tables, tmp_path, "sg13_hv_nmos")
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(TableError) as caught:
        lookup.load("sg13_hv_nmos", "tt", tmp_path)
    print(caught.value)
    assert str(caught.value).startswith(f"{path}: not a readable table, perhaps truncated")
    assert "build it again" in str(caught.value)


def test_table_of_the_other_polarity_names_both(small_tables, tmp_path):
    path = table_copy(small_tables, tmp_path, "sg13_hv_pmos", name="sg13_hv_nmos")
    with pytest.raises(TableError) as caught:
        lookup.load("sg13_hv_nmos", "tt", tmp_path)
    print(caught.value)
    assert str(caught.value) == (f"{path}: holds sg13_hv_pmos, p-channel, "
                                 f"but sg13_hv_nmos is n-channel")


def test_table_of_another_corner_names_both(small_tables, tmp_path):
    path = tmp_path / "sg13_hv_nmos_ss_cold.npz"
    shutil.copy(small_tables.folder / "sg13_hv_nmos_tt.npz", path)
    with pytest.raises(TableError) as caught:
        lookup.load("sg13_hv_nmos", "ss_cold", tmp_path)
    print(caught.value)
    assert str(caught.value) == f"{path}: holds corner tt, not ss_cold"


# Rewrite a table copy with its header and arrays changed
def rewrite_table(path, change):
    with np.load(path) as stored:
        contents = {name: stored[name] for name in stored.files}
    header = json.loads(str(contents["header"]))
    change(header, contents)
    contents["header"] = np.array(json.dumps(header))
    with open(path, "wb") as stream:
        np.savez(stream, **contents)


# Turn a table into one of the first format, without the conductance at VDS = 0
def first_format(header, contents):
    header["format"] = "nitsize gm/ID table 1"
    del header["zero_vds_axes"], header["zero_vds_units"], contents["gds0_w"], contents["width_um"]


# Turn a table into one of the second format, its conductance at VDS = 0 at one width
def second_format(header, contents):
    header["format"] = "nitsize gm/ID table 2"
    header["zero_vds_axes"] = ["length_um", "vsb_v", "vgs_v"]
    contents["gds0_w"] = contents["gds0_w"][-1]
    del contents["width_um"]


# Turn a table into one of the third format, without the capacitances at pre_layout=0 and the junction
def third_format(header, contents):
    header["format"] = "nitsize gm/ID table 3"
    for key in ("layout_axes", "layout_units", "junction_axes", "junction_units", "junction_rule"):
        del header[key]
    for name in (list(tables.LAYOUT_QUANTITIES) + list(tables.JUNCTION_QUANTITIES)
                 + ["layout_vsb_v", "layout_vds_v", "layout_vgs_v", "junction_v"]):
        del contents[name]


@pytest.mark.parametrize("change, number", [(first_format, 1), (second_format, 2), (third_format, 3)])
def test_table_of_an_older_format_says_to_build_it_again(small_tables, tmp_path, change, number):
    path = table_copy(small_tables, tmp_path, "sg13_hv_pmos")
    rewrite_table(path, change)
    with pytest.raises(TableError) as caught:
        lookup.load("sg13_hv_pmos", "tt", tmp_path)
    print(caught.value)
    assert str(caught.value) == (f"{path}: format 'nitsize gm/ID table {number}' is not 'nitsize gm/ID table 4'; "
                                 f"build it again with `make tables`")


# Damage the conductance at VDS = 0 at one point
def damage_at(value):
    def change(header, contents):
        contents["gds0_w"][2, 1, 0, 3] = value
    return change


# Replace the width axis
def widths_of(values):
    def change(header, contents):
        contents["width_um"] = np.array(values)
    return change


@pytest.mark.parametrize("change, message", [
    pytest.param(damage_at(0.0), "gds0_w is not positive throughout", id="zero"),
    pytest.param(damage_at(-1e-18), "gds0_w is not positive throughout", id="negative"),
    pytest.param(damage_at(np.nan), "gds0_w holds a value that is not finite", id="nan"),
    pytest.param(lambda header, contents: contents.update(gds0_w=contents["gds0_w"][:, :, :, :-1]),
                 r"gds0_w has shape \(4, 2, 2, 66\), the grid at VDS = 0 \(4, 2, 2, 67\)", id="short"),
    pytest.param(lambda header, contents: contents.update(gds0_w=contents["gds0_w"][:-1]),
                 r"gds0_w has shape \(3, 2, 2, 67\), the grid at VDS = 0 \(4, 2, 2, 67\)", id="one-width-short"),
    pytest.param(lambda header, contents: contents.pop("gds0_w"), "lacks gds0_w", id="missing"),
    pytest.param(lambda header, contents: contents.pop("width_um"), "lacks width_um", id="no-widths"),
    pytest.param(widths_of([0.3, 2.0, 0.6, 5.0]), "axis width_um does not increase strictly", id="widths-unsorted"),
    pytest.param(widths_of([0.0, 0.6, 2.0, 5.0]), "axis width_um is not positive throughout", id="width-zero"),
    pytest.param(widths_of([[0.3, 0.6], [2.0, 5.0]]), "axis width_um does not increase strictly",
                 id="widths-garbled"),
    pytest.param(lambda header, contents: header.update(zero_vds_axes=["length_um", "width_um", "vsb_v", "vgs_v"]),
                 r"zero_vds_axes \['length_um', 'width_um', 'vsb_v', 'vgs_v'\] are not", id="axes"),
    pytest.param(lambda header, contents: header.update(zero_vds_axes=["length_um", "vsb_v", "vgs_v"]),
                 r"zero_vds_axes \['length_um', 'vsb_v', 'vgs_v'\] are not", id="axes-without-width"),
    pytest.param(lambda header, contents: header.pop("zero_vds_axes"), "header lacks zero_vds_axes",
                 id="no-axes"),
])
def test_damaged_zero_vds_conductance_fails_to_load(small_tables, tmp_path, change, message):
    path = table_copy(small_tables, tmp_path, "sg13_hv_pmos")
    rewrite_table(path, change)
    with pytest.raises(TableError) as caught:
        lookup.load("sg13_hv_pmos", "tt", tmp_path)
    print(caught.value)
    assert re.match(rf"{re.escape(str(path))}: {message}", str(caught.value)), caught.value


# Damage one array of a table at one point
def damage(name, index, value):
    def change(header, contents):
        contents[name][index] = value
    return change


# Replace one array of a table
def replace(name, values):
    def change(header, contents):
        contents[name] = np.array(values)
    return change


# Write a table copy with its header text replaced
def rewrite_header(path, text):
    with np.load(path) as stored:
        contents = {name: stored[name] for name in stored.files}
    contents["header"] = np.array(text)
    with open(path, "wb") as stream:
        np.savez(stream, **contents)


@pytest.mark.parametrize("change, message", [
    pytest.param(damage("layout_cgg_w", (1, 2, 3, 4), 0.0), "layout_cgg_w is not positive throughout", id="zero"),
    pytest.param(damage("layout_cgd_w", (0, 0, 0, 0), -1e-18), "layout_cgd_w is not positive throughout",
                 id="negative"),
    pytest.param(damage("layout_cgs_w", (1, 1, 1, 1), np.nan), "layout_cgs_w holds a value that is not finite",
                 id="nan"),
    pytest.param(damage("layout_cgg_w", (1, 1, 1, 1), np.inf), "layout_cgg_w holds a value that is not finite",
                 id="infinite"),
    pytest.param(lambda header, contents: contents.update(layout_cgg_w=contents["layout_cgg_w"][..., :-1]),
                 r"layout_cgg_w has shape \(2, 3, 4, 33\), its grid \(2, 3, 4, 34\)", id="short"),
    pytest.param(lambda header, contents: contents.update(layout_cgd_w=contents["layout_cgd_w"][:, :-1]),
                 r"layout_cgd_w has shape \(2, 2, 4, 34\), its grid \(2, 3, 4, 34\)", id="one-vsb-short"),
    pytest.param(lambda header, contents: contents.pop("layout_cgs_w"), "lacks layout_cgs_w", id="missing"),
    pytest.param(lambda header, contents: contents.pop("layout_vds_v"), "lacks layout_vds_v", id="no-vds"),
    pytest.param(replace("layout_vds_v", [0.0, 1.0, 0.1, 3.3]), "axis layout_vds_v does not increase strictly",
                 id="vds-unsorted"),
    pytest.param(replace("layout_vsb_v", [[0.0, 0.5, 1.0]]), "axis layout_vsb_v does not increase strictly",
                 id="vsb-garbled"),
    pytest.param(damage("junction_sti", 3, 0.0), "junction_sti is not positive throughout", id="junction-zero"),
    pytest.param(damage("junction_gate", 0, np.nan), "junction_gate holds a value that is not finite",
                 id="junction-nan"),
    pytest.param(lambda header, contents: contents.update(junction_bottom=contents["junction_bottom"][:-1]),
                 r"junction_bottom has shape \(33,\), its grid \(34,\)", id="junction-short"),
    pytest.param(lambda header, contents: contents.pop("junction_gate"), "lacks junction_gate",
                 id="junction-missing"),
    pytest.param(lambda header, contents: contents.update(junction_v=contents["junction_v"] + 0.1),
                 "axis junction_v starts at 0.1 V, not at 0 V", id="junction-offset"),
    pytest.param(lambda header, contents: contents.update(junction_v=contents["junction_v"][::-1]),
                 "axis junction_v does not increase strictly", id="junction-reversed"),
    pytest.param(lambda header, contents: header.update(layout_axes=["length_um", "vsb_v", "vds_v", "vgs_v"]),
                 r"layout_axes \['length_um', 'vsb_v', 'vds_v', 'vgs_v'\] are not", id="layout-axes"),
    pytest.param(lambda header, contents: header.update(junction_axes=["voltage"]),
                 r"junction_axes \['voltage'\] are not \['junction_v'\]", id="junction-axes"),
    pytest.param(lambda header, contents: header.pop("junction_rule"), "header lacks junction_rule",
                 id="no-rule"),
    pytest.param(lambda header, contents: header.update(junction_rule={"gate_edge_trim_um": -0.01}),
                 "junction_rule gives no gate_edge_trim_um of 0 um or more", id="negative-trim"),
    pytest.param(lambda header, contents: header.update(junction_rule={"gate_edge_trim_um": 0.3}),
                 "junction_rule gives no gate_edge_trim_um of 0 um or more, below the least finger of 0.3 um",
                 id="trim-at-least-finger"),
    pytest.param(lambda header, contents: header.update(junction_rule={"gate_edge_trim_um": "0.06"}),
                 "junction_rule gives no gate_edge_trim_um", id="garbled-trim"),
    pytest.param(lambda header, contents: header.update(junction_rule="0.06"),
                 "junction_rule gives no gate_edge_trim_um", id="garbled-rule"),
])
def test_damaged_layout_or_junction_arrays_fail_to_load(small_tables, tmp_path, change, message):
    path = table_copy(small_tables, tmp_path, "sg13_hv_nmos")
    rewrite_table(path, change)
    with pytest.raises(TableError) as caught:
        lookup.load("sg13_hv_nmos", "tt", tmp_path)
    print(caught.value)
    assert re.match(rf"{re.escape(str(path))}: {message}", str(caught.value)), caught.value


@pytest.mark.parametrize("text, message", [
    ('{"format": "nitsize gm/ID table 4", "device": ', "header is not JSON"),
    ('["nitsize gm/ID table 4"]', "header is not a JSON object"),
])
def test_garbled_header_fails_to_load(small_tables, tmp_path, text, message):
    path = table_copy(small_tables, tmp_path, "sg13_hv_nmos")
    rewrite_header(path, text)
    with pytest.raises(TableError) as caught:
        lookup.load("sg13_hv_nmos", "tt", tmp_path)
    print(caught.value)
    assert str(caught.value).startswith(f"{path}: {message}"), caught.value


def test_least_positive_layout_capacitance_and_least_trim_load(small_tables, tmp_path):
    path = table_copy(small_tables, tmp_path, "sg13_hv_nmos")

    def change(header, contents):
        contents["layout_cgd_w"][1, 0, 0, 0] = 1e-30
        header["junction_rule"]["gate_edge_trim_um"] = 0.0
    rewrite_table(path, change)
    table = lookup.load("sg13_hv_nmos", "tt", tmp_path)
    with np.load(path) as stored:
        length = float(stored["length_um"][1])
    print(f"cgd_w at pre_layout=0, L = {length:g} um and the grid's origin: "
          f"{table.layout_capacitances(length, 0.0, 0.0, 0.0)['cgd_w']:.3g} F/um")
    assert table.layout_capacitances(length, 0.0, 0.0, 0.0)["cgd_w"] == pytest.approx(1e-30, rel=1e-5)
    assert table.junction_trim_um == 0.0


def test_least_positive_zero_vds_conductance_loads(small_tables, tmp_path):
    path = table_copy(small_tables, tmp_path, "sg13_hv_pmos")
    rewrite_table(path, damage_at(1e-30))
    table = lookup.load("sg13_hv_pmos", "tt", tmp_path)
    with np.load(path) as stored:
        bias = {"finger_width_um": float(stored["width_um"][2]), "length_um": float(stored["length_um"][1]),
                "vsb": 0.0, "vgs": float(stored["vgs_v"][3])}
    print(f"gds0_w at {bias}: {table.channel_conductance(**bias):.3g} S/um")
    assert table.channel_conductance(**bias) == pytest.approx(1e-30, abs=1e-18)


# Queries outside the grid

@pytest.mark.parametrize("query, message", [
    ({"length_um": 0.3}, r"L = 0.3 um is outside the table's 0.45 to 2 um"),
    ({"length_um": 2.5}, r"L = 2.5 um is outside the table's 0.45 to 2 um"),
    ({"vds": 3.4}, r"VDS = 3.4 V is outside the table's 0.1 to 3.3 V"),
    ({"vds": 0.05}, r"VDS = 0.05 V is outside the table's 0.1 to 3.3 V"),
    ({"vsb": -0.1}, r"VSB = -0.1 V is outside the table's 0 to 1 V"),
    ({"vgs": 3.4}, r"VGS = 3.4 V is outside the table's 0 to 3.3 V"),
    ({"vgs": -0.05}, r"VGS = -0.05 V is outside the table's 0 to 3.3 V"),
])
def test_query_outside_the_grid_is_never_extrapolated(nmos, small_tables, query, message):
    bias = {"length_um": 1.0, "vds": 1.0, "vsb": 0.0, "vgs": 1.0} | query
    with pytest.raises(TableError) as caught:
        nmos.look_up("GM_ID", **bias)
    print(caught.value)
    path = small_tables.folder / "sg13_hv_nmos_tt.npz"
    assert re.fullmatch(rf"{message} \({re.escape(str(path))}\); the table is never extrapolated",
                        str(caught.value)), caught.value


@pytest.mark.parametrize("gm_id", [45.0, 0.05])
def test_gm_id_beyond_the_curve_is_refused(nmos, gm_id):
    with pytest.raises(TableError) as caught:
        nmos.look_up("ID_W", length_um=2.0, vds=1.0, gm_id=gm_id)
    print(caught.value)
    assert re.fullmatch(rf"gm/ID = {gm_id:g} 1/V is outside the [\d.]+ to [\d.]+ 1/V that sg13_hv_nmos reaches "
                        r"at tt, L = 2 um, VDS = 1 V, VSB = 0 V", str(caught.value)), caught.value


# Wrong kit, grid, device and corner on the command line

def test_unknown_kit_exits_2_and_writes_no_table(tmp_path):
    output = tmp_path / "out"
    done = nitsize("tables", "--kit", "nokit", "--corner", "tt", "--grid", SMALL_GRID, "--output", output)
    print(done.stderr)
    assert done.returncode == 2
    assert done.stderr.startswith("nitsize tables: no kit 'nokit' under ")
    assert "set PDK_ROOT to the folder that holds ihp-sg13g2" in done.stderr
    assert not list(tmp_path.rglob("*.npz"))


@pytest.mark.parametrize("old, new, message", [
    ("vds = [0.1, 0.5, 1.5, 3.3]", "vds = [0.1, 1.5, 0.5, 3.3]", "vds must increase strictly"),
    ("vds = [0.1, 0.5, 1.5, 3.3]", "vds = [0.1, 0.5, 0.5, 3.3]", "vds must increase strictly"),
    ("vds = [0.1, 0.5, 1.5, 3.3]", 'vds = "0.1"', "vds must be a list of numbers"),
    ("vds = [0.1, 0.5, 1.5, 3.3]", "vds = [0.1, 0.5, 1.5, 3.61]", "vds must lie within 0.001 to 3.6"),
    ("vsb = [0.0, 1.0]", "vsb = [-0.5, 1.0]", "vsb must lie within 0 to 3.6"),
    ("vsb = [0.0, 1.0]\n", "", "missing grid keys vsb"),
    ("vsb = [0.0, 1.0]\n", "vsb = [0.0, 1.0]\nvgs_start = 0.0\n", "unknown grid keys vgs_start"),
    ("vsb = [0.0, 1.0]\n", "vbs = [0.0, 1.0]\n", "grid keys vbs unknown, vsb missing"),
    ("vds = [0.1, 0.5, 1.5, 3.3]", "vds = [0.1, 0.5, 1.5, 3.3", "not valid TOML"),
    ("vgs_step = 0.05", "vgs_step = 0.07", "vgs_stop must be three or more whole vgs_step from 0 V"),
    ("vgs_stop = 3.3", "vgs_stop = 5.0", "vgs_stop must be 3.6 V or less"),
    ("vgs_stop = 3.3", "vgs_stop = 3.65", "vgs_stop must be 3.6 V or less"),
    ("zero_vds_widths_um = [0.3, 0.6, 2.0, 5.0]\n", "", "missing grid keys zero_vds_widths_um"),
    ("zero_vds_widths_um = [0.3, 0.6, 2.0, 5.0]", "zero_vds_widths_um = [0.29, 0.6, 2.0, 5.0]",
     "zero_vds_widths_um must lie within 0.3 to 100"),
    ("zero_vds_widths_um = [0.3, 0.6, 2.0, 5.0]", "zero_vds_widths_um = [0.3, 0.6, 2.0, 100.5]",
     "zero_vds_widths_um must lie within 0.3 to 100"),
    ("zero_vds_widths_um = [0.3, 0.6, 2.0, 5.0]", "zero_vds_widths_um = [5.0]",
     "zero_vds_widths_um must give two or more widths"),
    ("zero_vds_widths_um = [0.3, 0.6, 2.0, 5.0]", "zero_vds_widths_um = [0.6, 0.3, 2.0, 5.0]",
     "zero_vds_widths_um must increase strictly"),
    ("zero_vds_widths_um = [0.3, 0.6, 2.0, 5.0]", "zero_vds_widths_um = []",
     "zero_vds_widths_um must be a list of numbers"),
    ("width_um = 5.0", "width_um = 0", "width_um = 0 must be a positive number"),
    ("sg13_hv_nmos = [0.45, 2.0]", "sg13_hv_nmos = [0.3, 2.0]",
     "lengths_um.sg13_hv_nmos must lie within 0.45 to 100"),
    ("sg13_hv_pmos = [0.40, 2.0]\n", "",
     r"\[lengths_um\] must give a list for each of sg13_hv_nmos, sg13_hv_pmos"),
    ("layout_vds = [0.0, 0.1, 1.0, 3.3]", "layout_vds = [-0.01, 0.1, 1.0, 3.3]",
     "layout_vds must lie within 0 to 3.6"),
    ("layout_vds = [0.0, 0.1, 1.0, 3.3]", "layout_vds = [0.0, 0.1, 1.0, 3.61]",
     "layout_vds must lie within 0 to 3.6"),
    ("layout_vds = [0.0, 0.1, 1.0, 3.3]", "layout_vds = [0.0, 1.0, 0.1, 3.3]", "layout_vds must increase strictly"),
    ("layout_vsb = [0.0, 0.5, 1.0]", "layout_vsb = [0.0, 0.5, 0.5]", "layout_vsb must increase strictly"),
    ("layout_vsb = [0.0, 0.5, 1.0]", 'layout_vsb = ["0", 0.5]', "layout_vsb must be a list of numbers"),
    ("layout_vsb = [0.0, 0.5, 1.0]\n", "", "missing grid keys layout_vsb"),
    ("layout_vgs_step = 0.1", "layout_vgs_step = 0.07",
     "vgs_stop must be three or more whole layout_vgs_step from 0 V"),
    ("layout_vgs_step = 0.1", "layout_vgs_step = 1.2",
     "vgs_stop must be three or more whole layout_vgs_step from 0 V"),
    ("layout_vgs_step = 0.1", "layout_vgs_step = -0.1", "layout_vgs_step = -0.1 must be a positive number"),
    ("junction_stop = 3.3", "junction_stop = 3.65", "junction_stop must be 3.6 V or less"),
    ("junction_stop = 3.3", "junction_stop = 0", "junction_stop = 0 must be a positive number"),
    ("junction_step = 0.1", "junction_step = 0.25",
     "junction_stop must be three or more whole junction_step from 0 V"),
    ("junction_step = 0.1", "junction_step = true", "junction_step = True must be a positive number"),
    ("junction_step = 0.1\n", "", "missing grid keys junction_step"),
])
def test_garbled_grid_fails_and_writes_no_table(tmp_path, old, new, message):
    path = grid_copy(tmp_path, old, new)
    output = tmp_path / "out"
    done = nitsize("tables", "--corner", "tt", "--grid", path, "--output", output, "--jobs", 2)
    print(done.stderr)
    assert done.returncode == 2
    assert re.match(rf"nitsize tables: {re.escape(str(path))}: {message}", done.stderr), done.stderr
    assert not list(tmp_path.rglob("*.npz"))


def test_grid_at_its_limits_loads(tmp_path):
    path = grid_copy(tmp_path, "vds = [0.1, 0.5, 1.5, 3.3]", "vds = [0.1, 0.5, 1.5, 3.6]")
    text = path.read_text().replace("vgs_stop = 3.3", "vgs_stop = 3.6")
    text = text.replace("layout_vds = [0.0, 0.1, 1.0, 3.3]", "layout_vds = [0.0, 3.6]")
    text = text.replace("layout_vgs_step = 0.1", "layout_vgs_step = 1.2")
    text = text.replace("junction_stop = 3.3", "junction_stop = 3.6").replace("junction_step = 0.1",
                                                                              "junction_step = 1.2")
    path.write_text(text.replace("zero_vds_widths_um = [0.3, 0.6, 2.0, 5.0]", "zero_vds_widths_um = [0.3, 100]"))
    grid = tables.load_grid(path)
    print(grid)
    assert (grid.vds[-1], grid.vgs_stop, grid.vgs[-1]) == (3.6, 3.6, 3.6)
    assert grid.zero_vds_widths_um == (0.3, 100.0)
    assert grid.layout_vds == (0.0, 3.6)
    assert list(grid.layout_vgs) == [0.0, 1.2, 2.4, 3.6]
    assert list(grid.junction_v) == [0.0, 1.2, 2.4, 3.6]


def test_default_grid_reaches_the_highest_rail():
    grid = tables.DEFAULT_GRID
    print(f"VDS up to {grid.vds[-1]} V, VGS up to {grid.vgs[-1]} V, zero-VDS widths {grid.zero_vds_widths_um} um")
    assert tables.MAXIMUM_VOLTAGE == 3.6
    assert grid.vds[-3:] == (3.3, 3.45, 3.6)
    assert grid.vgs[-1] == 3.6
    assert grid.zero_vds_widths_um == (0.3, 0.45, 0.6, 1.0, 2.0, 5.0)

    # Check the grid at pre_layout=0 and the junction's axis
    print(f"pre_layout=0: VSB {grid.layout_vsb} V, VDS {grid.layout_vds} V, VGS step {grid.layout_vgs_step} V; "
          f"junction to {grid.junction_stop} V in steps of {grid.junction_step} V")
    assert (grid.layout_vds[0], grid.layout_vds[-1]) == (0.0, 3.6)
    assert (grid.layout_vsb[0], grid.layout_vsb[-1]) == (0.0, 1.5)
    assert set(grid.vsb) <= set(grid.layout_vsb)
    assert grid.layout_vgs[-1] == 3.6 and len(grid.layout_vgs) == 181
    assert grid.junction_v[-1] == 3.6 and len(grid.junction_v) == 73


def test_missing_grid_file_is_named(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(TableError) as caught:
        tables.load_grid(path)
    print(caught.value)
    assert str(caught.value) == f"{path}: no such grid file"


@pytest.mark.parametrize("arguments, message", [
    (["--device", "sg13_lv_nmos"], "no device sg13_lv_nmos; known: sg13_hv_nmos, sg13_hv_pmos"),
    (["--corner", "tt_hot"], "no corner tt_hot; known: tt, ss_cold, ss_hot, ff_cold, ff_hot"),
])
def test_unknown_device_or_corner_on_the_command_line_fails(tmp_path, arguments, message):
    done = nitsize("tables", *arguments, "--grid", SMALL_GRID, "--output", tmp_path / "out")
    print(done.stderr)
    assert done.returncode == 2
    assert done.stderr == f"nitsize tables: {message}\n"
    assert not list(tmp_path.rglob("*.npz"))


@pytest.mark.parametrize("text, message", [
    (None, "no such sign-off configuration"),
    ("kit = \"ihp-sg13g2\"\n[[corner]\n", "not valid TOML"),
    ("kit = \"ihp-sg13g2\"\n", "no \\[\\[corner\\]\\] tables, here or in its include"),
])
def test_missing_or_garbled_configuration_is_a_table_error(tmp_path, text, message):
    path = tmp_path / "signoff.toml"
    if text is not None:
        path.write_text(text)
    done = nitsize("tables", "--config", path, "--grid", SMALL_GRID, "--output", tmp_path / "out")
    print(done.stderr)
    assert done.returncode == 2
    assert re.match(rf"nitsize tables: {re.escape(str(path))}: {message}", done.stderr), done.stderr
    assert not list(tmp_path.rglob("*.npz"))


@pytest.mark.parametrize("jobs", [0, -1])
def test_jobs_below_one_are_refused(tmp_path, jobs):
    done = nitsize("tables", "--corner", "tt", "--grid", SMALL_GRID, "--output", tmp_path / "out", "--jobs", jobs)
    print(done.stderr)
    assert done.returncode == 2
    assert done.stderr == f"nitsize tables: --jobs {jobs}: give one or more\n"
    assert not list(tmp_path.rglob("*.npz"))


def test_unknown_device_or_corner_in_the_lookup_fails(small_tables):
    with pytest.raises(TableError) as caught:
        lookup.load("sg13_lv_nmos", "tt", small_tables.folder)
    print(caught.value)
    assert str(caught.value) == "no device sg13_lv_nmos; known: sg13_hv_nmos, sg13_hv_pmos"

    # Check that an unknown corner names the file it looked for
    with pytest.raises(TableError) as caught:
        lookup.load("sg13_hv_nmos", "tt_hot", small_tables.folder)
    print(caught.value)
    assert str(caught.value).startswith(f"{small_tables.folder / 'sg13_hv_nmos_tt_hot.npz'}: no table")


# Garbled sweep output

# Grid of the hand-written sweeps: two sweeps of four points, one sweep of
# four points at VDS = 0 with two finger widths, two sweeps of four points at
# pre_layout=0 and one junction sweep of four voltages
TINY_GRID = tables.Grid(width_um=1.0, vgs_step=0.5, vgs_stop=1.5, vds=(0.5, 1.0), vsb=(0.0,),
                        lengths_um={"sg13_hv_nmos": (1.0,), "sg13_hv_pmos": (1.0,)}, zero_vds_widths_um=(0.5, 2.0),
                        layout_vds=(0.0, 1.0), layout_vsb=(0.0,), layout_vgs_step=0.5, junction_step=0.5,
                        junction_stop=1.5)


# Write sweep.txt as wrdata does, a header above each sweep
def sweep_lines(device, current_sign=None):
    sign = tables.DEVICES[device].sign
    current_sign = -sign if current_sign is None else current_sign
    names = ["v-sweep", "i(vd)"] + [f"@n.xm.n{device}[{name}]" for name in tables.OPERATING_POINT]
    lines = []
    for _ in range(len(TINY_GRID.vsb) * len(TINY_GRID.vds)):
        lines.append(" " + " ".join(f"{name:<17}" for name in names))
        for vgs in TINY_GRID.vgs:
            values = [sign * vgs, current_sign * 1e-6 * (1 + vgs)] + [1e-6] * 3 + [1e-15] * 5 + [0.6, 0.2]
            lines.append(" " + " ".join(f"{value: .10e}" for value in values) + " ")
    return lines


# Build a run of one device in tmp_path
def hand_run(tmp_path, device, lines):
    (tmp_path / "sweep.txt").write_text("\n".join(lines) + "\n")
    return tables.Run(tables.DEVICES[device], TT, 1.0, tmp_path)


# Write zero_vds.txt as wrdata does, a header above each sweep. The
# conductance per micrometre of the second width is twice the first's.
def zero_vds_lines(device, conductance=1e-6):
    sign = tables.DEVICES[device].sign
    names = [f"@n.xw{index}.n{device}[gds]" for index in (1, 2)]
    lines = []
    for _ in TINY_GRID.vsb:
        lines.append(f" {'v-sweep':<17} " + " ".join(names))
        for vgs in TINY_GRID.vgs:
            values = [sign * vgs] + [factor * width * conductance * (1 + vgs)
                                     for factor, width in zip((1, 2), TINY_GRID.zero_vds_widths_um)]
            lines.append(" " + " ".join(f"{value: .10e}" for value in values) + " ")
    return lines


# Build a run of one device whose zero_vds/zero_vds.txt holds lines, or none
def zero_vds_run(tmp_path, device, lines):
    if lines is not None:
        (tmp_path / tables.ZERO_VDS_FOLDER).mkdir()
        (tmp_path / tables.ZERO_VDS_FOLDER / tables.ZERO_VDS_FILE).write_text("\n".join(lines) + "\n")
    return tables.Run(tables.DEVICES[device], TT, 1.0, tmp_path)


# Path of the hand-written zero_vds.txt
def zero_vds_path(tmp_path):
    return tmp_path / tables.ZERO_VDS_FOLDER / tables.ZERO_VDS_FILE


@pytest.mark.parametrize("device", DEVICES)
def test_read_zero_vds_reads_a_clean_file(tmp_path, device):
    data = tables.read_zero_vds(zero_vds_run(tmp_path, device, zero_vds_lines(device)), TINY_GRID)
    assert set(data) == set(tables.ZERO_VDS_QUANTITIES)
    assert data["gds0_w"].shape == (2, 1, 4)
    assert np.allclose(data["gds0_w"][0, 0], 1e-6 * (1 + TINY_GRID.vgs))
    assert np.allclose(data["gds0_w"][1, 0], 2e-6 * (1 + TINY_GRID.vgs))


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda lines: None, ": missing; ngspice wrote no sweep", id="missing"),
    pytest.param(lambda lines: lines[:-1], ": 3 points, 4 expected; a sweep stopped short", id="truncated"),
    pytest.param(lambda lines: [], ": 0 points, 4 expected; a sweep stopped short", id="empty"),
    pytest.param(lambda lines: lines + [lines[-1]], ": 5 points, 4 expected; more than the grid holds", id="long"),
    pytest.param(lambda lines: lines[:2] + [lines[2] + " 1e-6"] + lines[3:],
                 ":3: 4 columns, 3 expected", id="extra-column"),
    pytest.param(lambda lines: lines[:2] + [" ".join(lines[2].split()[:2])] + lines[3:],
                 ":3: 2 columns, 3 expected", id="one-width-short"),
    pytest.param(lambda lines: [lines[0].replace("xw1.nsg13_hv_nmos[gds]", "xw1.nsg13_hv_nmos[gm]")] + lines[1:],
                 r":1: columns v-sweep @n.xw1.nsg13_hv_nmos\[gm\] @n.xw2.nsg13_hv_nmos\[gds\] are not",
                 id="wrong-header"),
    pytest.param(lambda lines: [" v-sweep @n.xw2.nsg13_hv_nmos[gds] @n.xw1.nsg13_hv_nmos[gds]"] + lines[1:],
                 r":1: columns v-sweep @n.xw2.nsg13_hv_nmos\[gds\] @n.xw1.nsg13_hv_nmos\[gds\] are not",
                 id="widths-swapped"),
    pytest.param(lambda lines: lines[:3] + [" 1.0 nan? 1e-6"], r":4: not a line of numbers: 1.0 nan\? 1e-6",
                 id="garbled"),
    pytest.param(lambda lines: lines[:4] + [" 1.5 2.5e-06 inf"], ": holds a value that is not finite", id="infinite"),
    pytest.param(lambda lines: lines[:4] + [" 1.4 2.5e-06 1e-05"], ": the VGS column does not follow the grid",
                 id="vgs-column"),
])
def test_read_zero_vds_fails_on_a_damaged_file(tmp_path, change, message):
    run = zero_vds_run(tmp_path, "sg13_hv_nmos", change(zero_vds_lines("sg13_hv_nmos")))
    with pytest.raises(TableError) as caught:
        tables.read_zero_vds(run, TINY_GRID)
    print(caught.value)
    assert re.match(rf"{re.escape(str(zero_vds_path(tmp_path)))}{message}", str(caught.value)), caught.value


@pytest.mark.parametrize("column, width", [(1, 0.5), (2, 2.0)])
@pytest.mark.parametrize("conductance, passes", [(1e-30, True), (0.0, False), (-1e-30, False)])
def test_read_zero_vds_needs_a_positive_conductance(tmp_path, conductance, passes, column, width):
    lines = zero_vds_lines("sg13_hv_pmos")
    words = lines[1].split()
    words[column] = f"{conductance: .10e}"
    lines[1] = " " + " ".join(words)
    run = zero_vds_run(tmp_path, "sg13_hv_pmos", lines)
    if passes:
        assert tables.read_zero_vds(run, TINY_GRID)["gds0_w"][column - 1, 0, 0] == pytest.approx(conductance / width)
        return
    with pytest.raises(TableError) as caught:
        tables.read_zero_vds(run, TINY_GRID)
    print(caught.value)
    assert str(caught.value) == (f"{zero_vds_path(tmp_path)}: gds at VDS = 0 is not positive throughout "
                                 f"(least {conductance:.3g} S, at W = {width:g} um)")


# Write layout.txt as wrdata does, a header above each sweep. Each point
# holds cgg, cgs, cgd, cgsol and cgdol, with a negative intrinsic cgd.
def layout_lines(device, drain_overlap=5e-16):
    sign = tables.DEVICES[device].sign
    names = ["v-sweep"] + [f"@n.xm.n{device}[{name}]" for name in tables.LAYOUT_OPERATING_POINT]
    lines = []
    for _ in range(len(TINY_GRID.layout_vsb) * len(TINY_GRID.layout_vds)):
        lines.append(" " + " ".join(f"{name:<17}" for name in names))
        for vgs in TINY_GRID.layout_vgs:
            values = [sign * vgs, 3e-15, 1e-15, -2e-16, 5e-16, drain_overlap]
            lines.append(" " + " ".join(f"{value: .10e}" for value in values) + " ")
    return lines


# Build a run of one device whose layout/layout.txt holds lines, or none
def layout_run(tmp_path, device, lines):
    if lines is not None:
        (tmp_path / tables.LAYOUT_FOLDER).mkdir()
        (tmp_path / tables.LAYOUT_FOLDER / tables.LAYOUT_FILE).write_text("\n".join(lines) + "\n")
    return tables.Run(tables.DEVICES[device], TT, 1.0, tmp_path)


# Junction curves per unit of the hand-written sweep: bottom, STI and gate
def unit_junction(voltage):
    return np.array([8e-16, 2.4e-17, 1.3e-17]) / (1 + voltage / 0.7) ** 0.3


# Write junction.txt as wrdata does: each instance's three components by the rule
def junction_lines(device, factors=(1.0, 1.0, 1.0)):
    chosen = tables.DEVICES[device]
    names = ["v-sweep"] + [f"@n.{instance}.n{device}[{name}]" for instance in ("xj1", "xj2")
                           for name in tables.JUNCTION_OPERATING_POINT]
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    for voltage in TINY_GRID.junction_v:
        values = [chosen.sign * voltage]
        for index, drawn in enumerate(tables.JUNCTION_INSTANCES):
            sti, gate = tables.junction_lengths(drawn["w"], drawn["pd"], chosen.gate_edge_trim_um)
            parts = unit_junction(voltage) * np.array([drawn["ad"], sti, gate])
            values += list(parts * (np.array(factors) if index == 1 else 1.0))
        lines.append(" " + " ".join(f"{value: .10e}" for value in values) + " ")
    return lines


# Build a run of one device whose junction/junction.txt holds lines, or none
def junction_run(tmp_path, device, lines):
    if lines is not None:
        (tmp_path / tables.JUNCTION_FOLDER).mkdir()
        (tmp_path / tables.JUNCTION_FOLDER / tables.JUNCTION_FILE).write_text("\n".join(lines) + "\n")
    return tables.Run(tables.DEVICES[device], TT, 1.0, tmp_path, junction=True)


@pytest.mark.parametrize("device", DEVICES)
def test_read_layout_adds_the_overlaps(tmp_path, device):
    data = tables.read_layout(layout_run(tmp_path, device, layout_lines(device)), TINY_GRID)
    assert set(data) == set(tables.LAYOUT_QUANTITIES)
    assert data["layout_cgg_w"].shape == (1, 2, 4)
    assert np.allclose(data["layout_cgg_w"], 4e-15)
    assert np.allclose(data["layout_cgs_w"], 1.5e-15)
    assert np.allclose(data["layout_cgd_w"], 3e-16)


# Path of the hand-written layout.txt
def layout_path(tmp_path):
    return tmp_path / tables.LAYOUT_FOLDER / tables.LAYOUT_FILE


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda lines: None, ": missing; ngspice wrote no sweep", id="missing"),
    pytest.param(lambda lines: lines[:-1], ": 7 points, 8 expected; a sweep stopped short", id="truncated"),
    pytest.param(lambda lines: lines + [lines[-1]], ": 9 points, 8 expected; more than the grid holds", id="long"),
    pytest.param(lambda lines: lines[:2] + [" ".join(lines[2].split()[:4])] + lines[3:], ":3: 4 columns, 6 expected",
                 id="short-row"),
    pytest.param(lambda lines: [lines[0].replace("[cgdol]", "[cgsol]")] + lines[1:],
                 r":1: columns v-sweep .*\[cgsol\] .*\[cgsol\] are not", id="wrong-header"),
    pytest.param(lambda lines: lines[:3] + [" 1.0 3e-15 garbled"] + lines[4:], ":4: not a line of numbers",
                 id="garbled"),
    pytest.param(lambda lines: lines[:4] + [lines[4].replace("3.0000000000e-15", "inf")] + lines[5:],
                 ": holds a value that is not finite", id="infinite"),
    pytest.param(lambda lines: lines[:2] + [lines[2].replace("5.0000000000e-01", "4.0000000000e-01", 1)] + lines[3:],
                 ": the VGS column does not follow the grid", id="vgs-column"),
])
def test_read_layout_fails_on_a_damaged_file(tmp_path, change, message):
    run = layout_run(tmp_path, "sg13_hv_nmos", change(layout_lines("sg13_hv_nmos")))
    with pytest.raises(TableError) as caught:
        tables.read_layout(run, TINY_GRID)
    print(caught.value)
    assert re.match(rf"{re.escape(str(layout_path(tmp_path)))}{message}", str(caught.value)), caught.value


@pytest.mark.parametrize("drain_overlap, passes", [(2.0001e-16, True), (2e-16, False), (1e-16, False)])
def test_read_layout_needs_a_positive_sum(tmp_path, drain_overlap, passes):
    run = layout_run(tmp_path, "sg13_hv_pmos", layout_lines("sg13_hv_pmos", drain_overlap))
    if passes:
        assert np.all(tables.read_layout(run, TINY_GRID)["layout_cgd_w"] > 0)
        return
    with pytest.raises(TableError) as caught:
        tables.read_layout(run, TINY_GRID)
    print(caught.value)
    assert re.fullmatch(rf"{re.escape(str(layout_path(tmp_path)))}: layout_cgd_w is not positive throughout "
                        r"\(least -?[\d.e+-]+ F/um, at VSB = 0 V, VDS = 0 V, VGS = 0 V\)", str(caught.value))


@pytest.mark.parametrize("device", DEVICES)
def test_read_junction_divides_by_the_first_geometry(tmp_path, device):
    data = tables.read_junction(junction_run(tmp_path, device, junction_lines(device)), TINY_GRID)
    assert set(data) == set(tables.JUNCTION_QUANTITIES)
    expected = np.array([unit_junction(voltage) for voltage in TINY_GRID.junction_v])
    for index, name in enumerate(tables.JUNCTION_QUANTITIES):
        assert data[name].shape == (4,)
        assert np.allclose(data[name], expected[:, index], rtol=1e-9), name


# Path of the hand-written junction.txt
def junction_path(tmp_path):
    return tmp_path / tables.JUNCTION_FOLDER / tables.JUNCTION_FILE


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda lines: None, ": missing; ngspice wrote no sweep", id="missing"),
    pytest.param(lambda lines: lines[:-1], ": 3 points, 4 expected; a sweep stopped short", id="truncated"),
    pytest.param(lambda lines: lines[:2] + [" ".join(lines[2].split()[:6])] + lines[3:], ":3: 6 columns, 7 expected",
                 id="short-row"),
    pytest.param(lambda lines: [lines[0].replace("xj2", "xj3")] + lines[1:], r":1: columns .*xj3.* are not",
                 id="wrong-header"),
    pytest.param(lambda lines: lines[:1] + [lines[1].replace("0.0000000000e+00", "1.0000000000e-01", 1)] + lines[2:],
                 ": the drain voltage column does not follow the grid", id="voltage-column"),
    pytest.param(lambda lines: lines[:2] + [" " + " ".join(lines[2].split()[:3] + ["0.0"] + lines[2].split()[4:])]
                 + lines[3:], ": a junction capacitance is not positive throughout", id="zero"),
    pytest.param(lambda lines: lines[:2] + [" " + " ".join(lines[2].split()[:3] + ["nan"] + lines[2].split()[4:])]
                 + lines[3:], ": holds a value that is not finite", id="nan"),
])
def test_read_junction_fails_on_a_damaged_file(tmp_path, change, message):
    run = junction_run(tmp_path, "sg13_hv_nmos", change(junction_lines("sg13_hv_nmos")))
    with pytest.raises(TableError) as caught:
        tables.read_junction(run, TINY_GRID)
    print(caught.value)
    assert re.match(rf"{re.escape(str(junction_path(tmp_path)))}{message}", str(caught.value)), caught.value


@pytest.mark.parametrize("factors, passes", [
    ((1.0009, 1.0, 1.0), True), ((1.0, 0.9991, 1.0), True),
    ((1.0, 1.0011, 1.0), False), ((1.0, 1.0, 0.9989), False),
])
def test_read_junction_checks_the_rule_on_its_second_instance(tmp_path, factors, passes):
    run = junction_run(tmp_path, "sg13_hv_nmos", junction_lines("sg13_hv_nmos", factors))
    if passes:
        assert set(tables.read_junction(run, TINY_GRID)) == set(tables.JUNCTION_QUANTITIES)
        return
    with pytest.raises(TableError) as caught:
        tables.read_junction(run, TINY_GRID)
    print(caught.value)
    part = tables.JUNCTION_OPERATING_POINT[int(np.argmax(np.abs(np.array(factors) - 1)))]
    assert re.fullmatch(rf"{re.escape(str(junction_path(tmp_path)))}: {part} of xj2 is [+-]0.11 % off the junction "
                        r"rule at [\d.]+ V; has the kit's wot or swjuncap changed\?", str(caught.value)), caught.value


def test_junction_rule_trims_the_gate_edge_by_twice_the_kit_wot():
    text = (Path(os.environ.get("PDK_ROOT") or tables.DEFAULT_PDK_ROOT) / tables.KIT
            / "libs.tech/ngspice/models/sg13g2_moshv_parm.lib").read_text()
    for name, device in tables.DEVICES.items():
        model = text.split(f".model sg13g2_{name.removeprefix('sg13_')}_psp ")[1]
        wot = float(re.search(r"\bwot\s*=\s*([-+\d.e]+)", model).group(1))
        print(f"{name}: wot = {wot:g} m, gate-edge trim {device.gate_edge_trim_um:g} um")
        assert device.gate_edge_trim_um == pytest.approx(2 * wot * 1e6, abs=1e-12)
    assert tables.junction_lengths(2.55, 5.78, 0.06) == pytest.approx((3.29, 2.49))
    assert tables.junction_lengths(2.55, 2.0, 0.06) == (0.0, pytest.approx(2.49))
    assert tables.junction_lengths(5.0, 12.0, 0.06, fingers=2) == pytest.approx((7.12, 4.88))


# Decks

# Write both decks of one run on the tiny grid
def tiny_decks(device):
    run = tables.Run(tables.DEVICES[device], TT, 1.0, Path("/nowhere"))
    root = Path("/opt/pdk")
    return (tables.deck_text(run, root, TINY_GRID).splitlines(),
            tables.zero_vds_deck_text(run, root, TINY_GRID).splitlines())


@pytest.mark.parametrize("device", DEVICES)
def test_layout_deck_sweeps_one_finger_at_pre_layout_0(device):
    run = tables.Run(tables.DEVICES[device], TT, 1.0, Path("/nowhere"))
    deck = tables.layout_deck_text(run, Path("/opt/pdk"), TINY_GRID).splitlines()
    print("\n".join(deck))
    sign = tables.DEVICES[device].sign

    # Check the finger, its sources and the models
    assert [line for line in deck if line.startswith("X")] == [f"XM d g 0 b {device} w=1u l=1u ng=1 pre_layout=0"]
    assert [line.split()[0] for line in deck if line.startswith("V")] == ["VG", "VD", "VB"]
    assert deck[1] == ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt"

    # Check one sweep a layout VSB and VDS, in the device's sense
    sweeps = [line for line in deck if line.startswith("dc ")]
    writes = [line for line in deck if line.startswith("wrdata ")]
    assert sweeps == [f"dc vg 0 {sign * 1.5!r} {sign * 0.5!r}"] * 2
    assert [line for line in deck if line.startswith("alter vd")] == [f"alter vd dc = {sign * 0.0!r}",
                                                                      f"alter vd dc = {sign * 1.0!r}"]
    assert writes == [f"wrdata layout.txt " + " ".join(f"@n.xm.n{device}[{name}]"
                                                       for name in ("cgg", "cgs", "cgd", "cgsol", "cgdol"))] * 2
    assert deck[-4:] == ["echo sweep done", "quit", ".endc", ".end"]


@pytest.mark.parametrize("device", DEVICES)
def test_junction_deck_biases_two_drains_in_reverse(device):
    run = tables.Run(tables.DEVICES[device], TT, 0.45, Path("/nowhere"), junction=True)
    deck = tables.junction_deck_text(run, Path("/opt/pdk"), TINY_GRID).splitlines()
    print("\n".join(deck))
    sign = tables.DEVICES[device].sign

    # Check the two instances, gate, source and bulk at ground
    assert [line for line in deck if line.startswith("X")] == [
        f"XJ1 d 0 0 0 {device} w=5u l=0.45u ng=1 ad=1.7p pd=10.68u as=1.7p ps=10.68u pre_layout=0",
        f"XJ2 d 0 0 0 {device} w=1u l=0.45u ng=1 ad=0.6p pd=4.2u as=0.6p ps=4.2u pre_layout=0",
    ]
    assert [line for line in deck if line.startswith("V")] == ["VD d 0 0"]

    # Check the one sweep, the nMOS's drain above the bulk and the pMOS's below
    assert [line for line in deck if line.startswith("dc ")] == [f"dc vd 0 {sign * 1.5!r} {sign * 0.5!r}"]
    names = [f"@n.{instance}.n{device}[{name}]" for instance in ("xj1", "xj2")
             for name in ("cjdbot", "cjdsti", "cjdgat")]
    assert [line for line in deck if line.startswith("wrdata ")] == ["wrdata junction.txt " + " ".join(names)]
    assert deck[-4:] == ["echo sweep done", "quit", ".endc", ".end"]


@pytest.mark.parametrize("device", DEVICES)
def test_zero_vds_deck_has_one_finger_a_width_with_its_drain_at_its_source(device):
    main, zero_vds = tiny_decks(device)
    print("\n".join(zero_vds))

    # Check the instances, sharing the gate and bulk sources
    assert [line for line in zero_vds if line.startswith("X")] == [
        f"XW1 0 g 0 b {device} w=0.5u l=1u ng=1",
        f"XW2 0 g 0 b {device} w=2u l=1u ng=1",
    ]
    assert [line.split()[0] for line in zero_vds if line.startswith("V")] == ["VG", "VB"]

    # Check one sweep a VSB, each written with both widths
    sweeps = [line for line in zero_vds if line.startswith("dc ")]
    writes = [line for line in zero_vds if line.startswith("wrdata ")]
    assert len(sweeps) == len(writes) == len(TINY_GRID.vsb)
    assert writes[0] == f"wrdata zero_vds.txt @n.xw1.n{device}[gds] @n.xw2.n{device}[gds]"
    assert zero_vds[-4:] == ["echo sweep done", "quit", ".endc", ".end"]

    # Check that the main deck sweeps the main grid only
    assert len([line for line in main if line.startswith("dc ")]) == len(TINY_GRID.vsb) * len(TINY_GRID.vds)
    assert not any("zero_vds" in line or line.startswith("XW") for line in main)


@pytest.mark.parametrize("device", DEVICES)
def test_read_sweeps_reads_a_clean_file(tmp_path, device):
    data = tables.read_sweeps(hand_run(tmp_path, device, sweep_lines(device)), TINY_GRID)
    assert set(data) == set(tables.QUANTITIES)
    assert data["id_w"].shape == (1, 2, 4)
    assert np.allclose(data["id_w"][0, 0], 1e-6 * (1 + TINY_GRID.vgs))
    assert np.allclose(data["cgg_w"], 3e-15)


@pytest.mark.parametrize("change, line, message", [
    pytest.param(lambda lines: lines[:3] + ["Error: no such vector"] + lines[4:], 4,
                 "not a line of numbers: Error: no such vector", id="words"),
    pytest.param(lambda lines: lines[:7] + [" 1.5 -2.5e-06 nan?"] + lines[8:], 8,
                 "not a line of numbers: 1.5 -2.5e-06 nan?", id="garbled-number"),
    pytest.param(lambda lines: lines[:2] + [" ".join(lines[2].split()[:5])] + lines[3:], 3,
                 "5 columns, 12 expected", id="short-row"),
    pytest.param(lambda lines: lines[:5] + [lines[5].replace("[gm]", "[gmbs]")] + lines[6:], 6,
                 r"columns v-sweep i\(vd\) .*\[gmbs\] .* are not v-sweep i\(vd\) .*\[gm\] ", id="wrong-header"),
    pytest.param(lambda lines: [lines[0].replace("v-sweep", "v(g)")] + lines[1:], 1,
                 r"not a line of numbers: v\(g\) ", id="unnamed-header"),
])
def test_read_sweeps_names_the_file_and_line(tmp_path, change, line, message):
    run = hand_run(tmp_path, "sg13_hv_nmos", change(sweep_lines("sg13_hv_nmos")))
    with pytest.raises(TableError) as caught:
        tables.read_sweeps(run, TINY_GRID)
    print(caught.value)
    assert re.match(rf"{re.escape(str(tmp_path / 'sweep.txt'))}:{line}: {message}", str(caught.value)), caught.value


def test_read_sweeps_names_the_file_of_a_short_sweep(tmp_path):
    run = hand_run(tmp_path, "sg13_hv_nmos", sweep_lines("sg13_hv_nmos")[:-2])
    with pytest.raises(TableError) as caught:
        tables.read_sweeps(run, TINY_GRID)
    print(caught.value)
    assert str(caught.value) == f"{tmp_path / 'sweep.txt'}: 6 points, 8 expected; a sweep stopped short"


def test_read_sweeps_names_a_swapped_polarity(tmp_path):
    run = hand_run(tmp_path, "sg13_hv_pmos", sweep_lines("sg13_hv_pmos", current_sign=-1))
    with pytest.raises(TableError) as caught:
        tables.read_sweeps(run, TINY_GRID)
    print(caught.value)
    assert str(caught.value) == (f"{tmp_path / 'sweep.txt'}: drain current not positive in the p-channel sense; "
                                 f"was the device's polarity swapped?")


# Makefile

def test_makefile_table_models_name_every_model_file():
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")

    # Check where KIT_NGSPICE points
    kit = re.search(r"^KIT_NGSPICE\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    assert kit and kit.group(1) == "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice", kit

    # Check the names against MODEL_FILES
    models = re.search(r"^TABLE_MODELS\s*=\s*\$\(addprefix \$\(KIT_NGSPICE\)/,\s*([^)]*)\)\s*$", text, re.MULTILINE)
    assert models, "the Makefile has no TABLE_MODELS = $(addprefix $(KIT_NGSPICE)/, ...)"
    named = {f"libs.tech/ngspice/{name}" for name in models.group(1).split()}
    print(sorted(named))
    assert named == set(tables.MODEL_FILES), (sorted(set(tables.MODEL_FILES) - named),
                                              sorted(named - set(tables.MODEL_FILES)))

    # Check that the tables depend on them
    assert "$(TABLE_MODELS)" in text.split("$(TABLES) &:")[1].splitlines()[0]


def test_makefile_tables_depend_on_the_sweep_code_only():
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    prerequisites = text.split("$(TABLES) &:")[1].splitlines()[0].split()
    print(prerequisites)
    code = {name for name in prerequisites if name.startswith("nitsize/")}
    assert code == {"nitsize/tables.py", "nitsize/runner.py", "nitsize/config.py"}

    # Check that the sweep code imports no other module of the package
    for name in sorted(code):
        source = (ROOT / name).read_text()
        imported = set(re.findall(r"^from nitsize(?:\.(\w+))? import ([\w, ]+)$", source, re.MULTILINE))
        modules = {module or word.strip() for module, words in imported for word in words.split(",")}
        modules |= set(re.findall(r"^import nitsize\.(\w+)", source, re.MULTILINE))
        print(name, "imports", sorted(modules))
        assert {f"nitsize/{module}.py" for module in modules} <= code, name


# Charts of the small tables

def test_chart_draws_one_png_per_device(small_tables, tmp_path):
    from nitsize import chart
    paths = chart.draw_all(small_tables.folder, "tt", tmp_path)
    print("drew", *paths)
    assert [path.name for path in paths] == [f"{device}_tt.png" for device in DEVICES]
    for path in paths:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
