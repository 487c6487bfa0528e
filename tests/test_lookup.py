"""gm/ID lookup against fresh operating points

Each case asks the lookup for the VGS of a wanted gm/ID at a length, VDS and
VSB that all lie between grid nodes, reads ID, gm and gds there, and compares
them with a fresh ngspice operating point of one finger of the table's width
at that bias. The cases read the tables in build/tables, which `make
tables` sweeps; a missing table fails the cases, it does not skip them.

One more case lies above the devices' 3.3 V rating, at VDS = 3.5 V, which
the buffer MB's source-drain voltage reaches on the 3.6 V rail: a pMOS of
the least length but one, L = 0.45 um, in strong inversion.

The channel conductance at VDS = 0 is compared at the bias of MZ, the pMOS
of the error amplifier's lag pair that works as a resistor without DC
current: L = 1.5 um, VSB of 0 and 0.35 V, and VGS from weak inversion up to
about 0.2 V above threshold, at tt and ss_cold. Only gds is compared, since
the drain current at VDS = 0 is leakage. It is compared on one finger of
MZ's own width of 0.6 um, a node of the zero-VDS widths, and of 0.8 um,
between nodes.

The gate capacitances at pre_layout=0, as a drawn and extracted device has
them, are compared at a few biases of both devices whose every coordinate
lies between the nodes of the layout grid: in weak and strong inversion, near
the saturation voltage and at MZ's VDS = 0. Only cgg and cgd are compared.
The junction rule is compared on two drawn geometries of each device, at
reverse voltages on and between the nodes of the junction axis.

Two harder cases sit where the grid is known to be too coarse for 2 %: gds
at the edge of saturation in strong inversion, and a short nMOS at -40 C,
whose threshold bends with length. They fail, and stay in as listed misses
of signoff/pending (strict xfail, so that a case that starts to pass fails
the run until its row is removed).
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nitsize import lookup, runner
from nitsize.tables import TableError
from tests.conftest import ROOT

TABLES = ROOT / "build" / "tables"
KIT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2"

# Agreement of ID, gm and gds with the fresh operating point
TOLERANCE = 0.02

# Bias between grid nodes: VDS between 1.0 V and 1.2 V, VSB between 0.25 V
# and 0.375 V, lengths between 1.3 um and 2 um and between 5 um and 10 um
VDS = 1.15
VSB = 0.35
LENGTHS_UM = (1.6, 7.0)

# Weak, moderate and strong inversion
REGIONS = {"weak": 24.0, "moderate": 14.0, "strong": 5.0}

CASES = [(device, length, region) for device in ("sg13_hv_nmos", "sg13_hv_pmos")
         for length in LENGTHS_UM for region in REGIONS]

# Bias above the devices' rating: VDS between the nodes 3.45 V and 3.6 V,
# VSB between nodes, and the strong-inversion gm/ID
HIGH_VDS = 3.5
HIGH_VDS_DEVICE = "sg13_hv_pmos"
HIGH_VDS_LENGTH_UM = 0.45

# Corners of the cases: model section and temperature
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40)}

# Listed misses: corner, device, length, gm/ID, VDS, VSB
MISS_ROW = "nitsize:misses:lookup_edges"
HARD_CASES = [
    ("tt", "sg13_hv_pmos", 7.0, 5.0, 0.45, 0.06),
    ("ss_cold", "sg13_hv_nmos", 0.65, 24.0, 2.35, 1.35),
]

# Bias of MZ: one finger of 0.6 um, L between the nodes 1.3 um and 2 um,
# drain at the source, and VGS between nodes from weak inversion up to
# about 0.2 V above threshold. The finger widths are MZ's, a node, and one
# between the nodes 0.6 um and 1 um.
MZ_WIDTH_UM = 0.6
BETWEEN_WIDTH_UM = 0.8
MZ_LENGTH_UM = 1.5
MZ_VSB = (0.0, 0.35)
MZ_VGS = (0.555, 0.705, 0.905)
MZ_CASES = [(corner, width, vsb, vgs) for corner in CORNERS for width in (MZ_WIDTH_UM, BETWEEN_WIDTH_UM)
            for vsb in MZ_VSB for vgs in MZ_VGS]


# Agreement of the gate capacitances at pre_layout=0 and of the junction
LAYOUT_TOLERANCE = 0.02
JUNCTION_TOLERANCE = 0.01

# Biases of the capacitances at pre_layout=0: corner, device, L, VDS, VSB and
# VGS, each off the layout grid's nodes but for a VDS or VSB of 0. Weak and
# strong inversion at the bias of the other cases, strong inversion just
# above the saturation voltage, weak inversion at VDS below 0.2 V, a long
# nMOS in weak inversion like the sink's, and MZ at VDS = 0. cgd of a device
# longer than about 1.6 um misses 2 % near its saturation knee, which
# doc/tables.rst describes; the one case there is LAYOUT_HARD_CASES'.
LAYOUT_CASES = [
    ("tt", "sg13_hv_nmos", 1.6, 1.15, 0.35, 0.61),
    ("tt", "sg13_hv_nmos", 1.6, 1.15, 0.35, 1.23),
    ("tt", "sg13_hv_nmos", 0.65, 0.45, 0.0, 1.23),
    ("tt", "sg13_hv_nmos", 1.6, 0.175, 0.0, 0.57),
    ("tt", "sg13_hv_nmos", 8.0, 1.15, 0.0, 0.61),
    ("tt", "sg13_hv_pmos", 1.6, 1.15, 0.35, 0.63),
    ("tt", "sg13_hv_pmos", 1.6, 1.15, 0.35, 1.23),
    ("tt", "sg13_hv_pmos", 0.47, 0.45, 0.0, 1.23),
    ("tt", "sg13_hv_pmos", 1.5, 0.0, 0.35, 0.705),
    ("ss_cold", "sg13_hv_nmos", 1.6, 1.15, 0.35, 0.79),
    ("ss_cold", "sg13_hv_pmos", 1.5, 0.0, 0.0, 0.905),
]

# A case that misses: cgd of a long nMOS in weak inversion near its
# saturation knee, the listed miss LAYOUT_MISS_ROW
LAYOUT_HARD_CASES = [
    ("tt", "sg13_hv_nmos", 7.0, 0.175, 0.0, 0.57),
]
LAYOUT_MISS_ROW = "nitsize:misses:layout_cgd"

# Drawn geometries of one side, w, ad and pd, and the reverse voltages of
# the junction rule's cases: two nodes and one voltage between nodes
JUNCTION_GEOMETRIES = [(2.55, 0.867, 5.78), (10.0, 3.4, 20.68)]
JUNCTION_VOLTAGES = (0.5, 2.5, 1.234)
JUNCTION_CASES = [(device, geometry, voltage) for device in ("sg13_hv_nmos", "sg13_hv_pmos")
                  for geometry in JUNCTION_GEOMETRIES for voltage in JUNCTION_VOLTAGES]


# Run one operating point
def fresh_operating_point(folder, device, length_um, width_um, vgs, vds, vsb, corner="tt"):
    """Return (ID, gm, gds) of one finger at a corner, magnitudes."""
    process, temperature = CORNERS[corner]
    sign = 1 if device.endswith("nmos") else -1
    folder.mkdir(parents=True, exist_ok=True)
    init = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\nset numdgt=10\n")
    instance = f"@n.xm.n{device}"
    (folder / "op.sp").write_text("\n".join([
        f"* fresh operating point of {device}",
        f".lib {KIT}/libs.tech/ngspice/models/cornerMOShv.lib mos_{process}",
        f".temp {temperature}",
        f"VG g 0 {sign * vgs:.12g}",
        f"VD d 0 {sign * vds:.12g}",
        f"VB b 0 {-sign * vsb:.12g}",
        f"XM d g 0 b {device} w={width_um:g}u l={length_um:g}u ng=1",
        ".control",
        "op",
        f"print i(vd) {instance}[gm] {instance}[gds]",
        ".endc",
        ".end",
    ]) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), OMP_NUM_THREADS="1")
    environment.pop("SPICE_USERINIT_DIR", None)
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(re.findall(r"^\s*(\S+)\s*=\s*(\S+)\s*$", done.stdout, re.MULTILINE))
    names = ["i(vd)", f"{instance}[gm]", f"{instance}[gds]"]
    assert all(name in values for name in names), f"ngspice printed no {names}: {done.stdout[-400:]}"
    return -sign * float(values[names[0]]), float(values[names[1]]), float(values[names[2]])


# Run one operating point at VDS = 0
def fresh_channel_conductance(folder, device, length_um, width_um, vgs, vsb, corner):
    """Return gds of one finger at VDS = 0 at a corner."""
    process, temperature = CORNERS[corner]
    sign = 1 if device.endswith("nmos") else -1
    name = f"@n.xm.n{device}[gds]"
    deck = "\n".join([
        f"* fresh channel conductance of {device} at VDS = 0",
        f".lib {KIT}/libs.tech/ngspice/models/cornerMOShv.lib mos_{process}",
        f".temp {temperature}",
        f"VG g 0 {sign * vgs:.12g}",
        "VD d 0 0",
        f"VB b 0 {-sign * vsb:.12g}",
        f"XM d g 0 b {device} w={width_um:g}u l={length_um:g}u ng=1",
        ".control",
        "op",
        f"print {name}",
        ".endc",
        ".end",
    ]) + "\n"
    log = runner.run_deck(folder, "op.sp", deck, KIT.parent, "test_lookup")
    values = dict(re.findall(r"^\s*(\S+)\s*=\s*(\S+)\s*$", log, re.MULTILINE))
    assert name in values, f"ngspice printed no {name}: {log[-400:]}"
    return float(values[name])


# Run one operating point at pre_layout=0
def fresh_capacitances(folder, device, length_um, width_um, vgs, vds, vsb, corner):
    """Return {"cgg_w", "cgd_w"} of one finger at pre_layout=0, each with its overlap, per um of width."""
    process, temperature = CORNERS[corner]
    sign = 1 if device.endswith("nmos") else -1
    names = {name: f"@n.xm.n{device}[{name}]" for name in ("cgg", "cgd", "cgsol", "cgdol")}
    deck = "\n".join([
        f"* fresh capacitances of {device} at pre_layout=0",
        f".lib {KIT}/libs.tech/ngspice/models/cornerMOShv.lib mos_{process}",
        f".temp {temperature}",
        f"VG g 0 {sign * vgs:.12g}",
        f"VD d 0 {sign * vds:.12g}",
        f"VB b 0 {-sign * vsb:.12g}",
        f"XM d g 0 b {device} w={width_um:g}u l={length_um:g}u ng=1 pre_layout=0",
        ".control",
        "op",
        "print " + " ".join(names.values()),
        ".endc",
        ".end",
    ]) + "\n"
    log = runner.run_deck(folder, "op.sp", deck, KIT.parent, "test_lookup")
    values = dict(re.findall(r"^\s*(\S+)\s*=\s*(\S+)\s*$", log, re.MULTILINE))
    assert all(name in values for name in names.values()), f"ngspice printed no {list(names.values())}: {log[-400:]}"
    value = {name: float(values[vector]) for name, vector in names.items()}
    return {"cgg_w": (value["cgg"] + value["cgsol"] + value["cgdol"]) / width_um,
            "cgd_w": (value["cgd"] + value["cgdol"]) / width_um}


# Run one drain junction in reverse bias
def fresh_junction(folder, device, width_um, area_um2, perimeter_um, voltage, corner="tt"):
    """Return the drain junction capacitance cjd of one off instance of drawn geometry, in F."""
    process, temperature = CORNERS[corner]
    sign = 1 if device.endswith("nmos") else -1
    name = f"@n.xm.n{device}[cjd]"
    deck = "\n".join([
        f"* fresh drain junction of {device}",
        f".lib {KIT}/libs.tech/ngspice/models/cornerMOShv.lib mos_{process}",
        f".temp {temperature}",
        f"VD d 0 {sign * voltage:.12g}",
        f"XM d 0 0 0 {device} w={width_um:g}u l=1u ng=1 ad={area_um2:g}p pd={perimeter_um:g}u "
        f"as={area_um2:g}p ps={perimeter_um:g}u pre_layout=0",
        ".control",
        "op",
        f"print {name}",
        ".endc",
        ".end",
    ]) + "\n"
    log = runner.run_deck(folder, "op.sp", deck, KIT.parent, "test_lookup")
    values = dict(re.findall(r"^\s*(\S+)\s*=\s*(\S+)\s*$", log, re.MULTILINE))
    assert name in values, f"ngspice printed no {name}: {log[-400:]}"
    return float(values[name])


@pytest.fixture(scope="module")
def tables():
    """Load each table once, as the cases ask for it."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    loaded = {}

    def table(device, corner):
        if (device, corner) not in loaded:
            loaded[device, corner] = lookup.load(device, corner, TABLES)
        return loaded[device, corner]
    return table


# Compare one bias with ngspice
def compare(table, folder, corner, wanted, length_um, vds, vsb):
    """Check the lookup at a wanted gm/ID against a fresh operating point."""
    device = table.device.name

    # Find the bias and check it lies off the VGS nodes
    vgs = table.vgs(wanted, length_um, vds, vsb)
    nodes = table.grid["vgs_v"]
    assert np.min(np.abs(nodes - vgs)) > 1e-4, f"VGS {vgs} lies on a node"
    assert table.look_up("GM_ID", length_um=length_um, vds=vds, vsb=vsb, vgs=vgs) == pytest.approx(wanted, rel=1e-6)

    # Run ngspice and compare
    width = table.header["width_um"]
    drain, gm, gds = fresh_operating_point(folder, device, length_um, width, vgs, vds, vsb, corner)
    predicted = {name: table.look_up(name, length_um=length_um, vds=vds, vsb=vsb, vgs=vgs) * width
                 for name in ("ID_W", "GM_W", "GDS_W")}
    errors = {"ID": predicted["ID_W"] / drain - 1, "gm": predicted["GM_W"] / gm - 1,
              "gds": predicted["GDS_W"] / gds - 1}
    print(f"{device} at {corner}, L = {length_um} um, gm/ID = {wanted}, VDS = {vds} V, VSB = {vsb} V, "
          f"VGS = {vgs:.4f} V: " + ", ".join(f"{name} {100 * error:+.3f} %" for name, error in errors.items()))
    for name, error in errors.items():
        assert abs(error) <= TOLERANCE, f"{name} off by {100 * error:.2f} %"


@pytest.mark.parametrize("device, length_um, region", CASES)
def test_lookup_matches_fresh_operating_point(tables, tmp_path, device, length_um, region):
    compare(tables(device, "tt"), tmp_path, "tt", REGIONS[region], length_um, VDS, VSB)


def test_lookup_matches_fresh_operating_point_above_the_rating(tables, tmp_path):
    table = tables(HIGH_VDS_DEVICE, "tt")
    for axis, value in (("vds_v", HIGH_VDS), ("vsb_v", VSB)):
        assert np.min(np.abs(table.grid[axis] - value)) > 1e-4, f"{axis} {value} lies on a node"
    assert table.grid["vds_v"][-1] > HIGH_VDS
    compare(table, tmp_path, "tt", REGIONS["strong"], HIGH_VDS_LENGTH_UM, HIGH_VDS, VSB)


@pytest.mark.xfail(strict=True, reason=f"listed miss {MISS_ROW}")
@pytest.mark.parametrize("corner, device, length_um, wanted, vds, vsb", HARD_CASES)
def test_lookup_hard_case(tables, tmp_path, corner, device, length_um, wanted, vds, vsb):
    compare(tables(device, corner), tmp_path, corner, wanted, length_um, vds, vsb)


@pytest.mark.parametrize("corner, width, vsb, vgs", MZ_CASES)
def test_channel_conductance_matches_fresh_point_at_mz_bias(tables, tmp_path, corner, width, vsb, vgs):
    table = tables("sg13_hv_pmos", corner)

    # Check that L and VGS lie off their nodes, and the width on or off its node
    for axis, value in (("length_um", MZ_LENGTH_UM), ("vgs_v", vgs)):
        assert np.min(np.abs(table.grid[axis] - value)) > 1e-4, f"{axis} {value} lies on a node"
    on_node = np.min(np.abs(table.grid["width_um"] - width)) < 1e-9
    assert on_node == (width == MZ_WIDTH_UM), f"width {width} um is {'' if on_node else 'not '}a node"

    # Run ngspice on one finger of that width and compare
    predicted = table.channel_conductance(MZ_LENGTH_UM, vsb, vgs, width)
    fresh = fresh_channel_conductance(tmp_path, "sg13_hv_pmos", MZ_LENGTH_UM, width, vgs, vsb, corner)
    error = predicted * width / fresh - 1
    print(f"sg13_hv_pmos at {corner}, W = {width:g} um ({'a node' if on_node else 'between nodes'}), "
          f"L = {MZ_LENGTH_UM} um, VDS = 0, VSB = {vsb} V, VGS = {vgs} V: "
          f"gds0 {predicted:.4g} S/um, {100 * error:+.3f} % off the fresh point")
    assert abs(error) <= TOLERANCE, f"gds at VDS = 0 off by {100 * error:.2f} %"


def test_hard_cases_are_listed():
    rows = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    for row in (MISS_ROW, LAYOUT_MISS_ROW):
        assert row in rows, f"signoff/pending lacks {row}, which failing hard cases need"


@pytest.mark.parametrize("corner, device, length_um, vds, vsb, vgs",
                         LAYOUT_CASES + [pytest.param(*case, marks=pytest.mark.xfail(
                             strict=True, reason=f"listed miss {LAYOUT_MISS_ROW}")) for case in LAYOUT_HARD_CASES])
def test_layout_capacitances_match_fresh_point_at_pre_layout_0(tables, tmp_path, corner, device, length_um, vds, vsb,
                                                                vgs):
    table = tables(device, corner)

    # Check that each coordinate lies off its nodes, but for a VDS or VSB of 0
    for axis, value in (("length_um", length_um), ("vsb_v", vsb), ("vds_v", vds), ("vgs_v", vgs)):
        on_node = np.min(np.abs(table.layout_grid[axis] - value)) < 1e-9
        assert on_node == (axis in ("vds_v", "vsb_v") and value == 0.0), (axis, value)

    # Run ngspice on one finger of the table's width and compare
    width = table.header["width_um"]
    predicted = table.layout_capacitances(length_um, vds, vsb, vgs)
    fresh = fresh_capacitances(tmp_path, device, length_um, width, vgs, vds, vsb, corner)
    errors = {name: predicted[name] / fresh[name] - 1 for name in fresh}
    print(f"{device} at {corner}, pre_layout=0, L = {length_um} um, VDS = {vds} V, VSB = {vsb} V, VGS = {vgs} V: "
          + ", ".join(f"{name} {fresh[name]:.4g} F/um, {100 * error:+.3f} %" for name, error in errors.items()))
    for name, error in errors.items():
        assert abs(error) <= LAYOUT_TOLERANCE, f"{name} off by {100 * error:.2f} %"


@pytest.mark.parametrize("device, geometry, voltage", JUNCTION_CASES)
def test_junction_rule_matches_fresh_point(tables, tmp_path, device, geometry, voltage):
    table = tables(device, "tt")
    width, area, perimeter = geometry
    on_node = np.min(np.abs(table.grid["junction_v"] - voltage)) < 1e-9
    assert on_node == (voltage != 1.234), f"{voltage} V is {'' if on_node else 'not '}a node"

    # Run ngspice on one off instance of that geometry and compare
    predicted = lookup.junction(table, area, perimeter, width, voltage)
    fresh = fresh_junction(tmp_path, device, width, area, perimeter, voltage)
    error = predicted / fresh - 1
    print(f"{device} at tt, W = {width} um, ad = {area} um2, pd = {perimeter} um, {voltage} V reverse: "
          f"cjd {fresh:.4g} F, {100 * error:+.4f} %")
    assert abs(error) <= JUNCTION_TOLERANCE, f"cjd off by {100 * error:.3f} %"


def test_junction_voltage_outside_the_axis_is_refused(tables):
    table = tables("sg13_hv_nmos", "tt")
    top = float(table.grid["junction_v"][-1])
    with pytest.raises(TableError) as caught:
        lookup.junction(table, 0.867, 5.78, 2.55, top + 0.01)
    print(caught.value)
    assert str(caught.value).startswith(f"reverse voltage = {top + 0.01:g} V is outside the table's 0 to {top:g} V")
    assert lookup.junction(table, 0.867, 5.78, 2.55, top) > 0
