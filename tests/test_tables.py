"""gm/ID table sweep and lookup

One small sweep of both 3.3 V devices at tt, on the grid of
tests/cases/tables_small_grid.toml, runs once through the command line and
feeds the module: its header and arrays, a physical figure, the lookup on a
grid node, and copies of its tables damaged on purpose. The grid files, the
decks, the sweep readers and the Makefile are checked without ngspice.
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


def test_small_sweep_keeps_both_decks_and_drops_their_data(small_tables):
    runs = sorted((small_tables.folder / "runs").glob("*/l*"))
    print("run folders:", *[run.relative_to(small_tables.folder) for run in runs])
    assert len(runs) == 4
    for run in runs:
        kept = sorted(str(path.relative_to(run)) for path in run.rglob("*") if path.name != ".spiceinit")
        assert kept == ["sweep.log", "sweep.sp", "zero_vds", "zero_vds/zero_vds.log", "zero_vds/zero_vds.sp"], kept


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
    assert set(contents) == ({"header", "length_um", "vsb_v", "vds_v", "vgs_v", "width_um"}
                             | set(tables.QUANTITIES) | set(tables.ZERO_VDS_QUANTITIES))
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


@pytest.mark.parametrize("change, number", [(first_format, 1), (second_format, 2)])
def test_table_of_an_older_format_says_to_build_it_again(small_tables, tmp_path, change, number):
    path = table_copy(small_tables, tmp_path, "sg13_hv_pmos")
    rewrite_table(path, change)
    with pytest.raises(TableError) as caught:
        lookup.load("sg13_hv_pmos", "tt", tmp_path)
    print(caught.value)
    assert str(caught.value) == (f"{path}: format 'nitsize gm/ID table {number}' is not 'nitsize gm/ID table 3'; "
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
    path.write_text(text.replace("zero_vds_widths_um = [0.3, 0.6, 2.0, 5.0]", "zero_vds_widths_um = [0.3, 100]"))
    grid = tables.load_grid(path)
    print(grid)
    assert (grid.vds[-1], grid.vgs_stop, grid.vgs[-1]) == (3.6, 3.6, 3.6)
    assert grid.zero_vds_widths_um == (0.3, 100.0)


def test_default_grid_reaches_the_highest_rail():
    grid = tables.DEFAULT_GRID
    print(f"VDS up to {grid.vds[-1]} V, VGS up to {grid.vgs[-1]} V, zero-VDS widths {grid.zero_vds_widths_um} um")
    assert tables.MAXIMUM_VOLTAGE == 3.6
    assert grid.vds[-3:] == (3.3, 3.45, 3.6)
    assert grid.vgs[-1] == 3.6
    assert grid.zero_vds_widths_um == (0.3, 0.45, 0.6, 1.0, 2.0, 5.0)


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

# Grid of the hand-written sweeps: two sweeps of four points, and one sweep
# of four points at VDS = 0 with two finger widths
TINY_GRID = tables.Grid(width_um=1.0, vgs_step=0.5, vgs_stop=1.5, vds=(0.5, 1.0), vsb=(0.0,),
                        lengths_um={"sg13_hv_nmos": (1.0,), "sg13_hv_pmos": (1.0,)}, zero_vds_widths_um=(0.5, 2.0))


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


# Decks

# Write both decks of one run on the tiny grid
def tiny_decks(device):
    run = tables.Run(tables.DEVICES[device], TT, 1.0, Path("/nowhere"))
    root = Path("/opt/pdk")
    return (tables.deck_text(run, root, TINY_GRID).splitlines(),
            tables.zero_vds_deck_text(run, root, TINY_GRID).splitlines())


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
