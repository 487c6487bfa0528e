"""gm/ID lookup against fresh operating points

Each case asks the lookup for the VGS of a wanted gm/ID at a length, VDS and
VSB that all lie between grid nodes, reads ID, gm and gds there, and compares
them with a fresh ngspice operating point of one finger of the table's width
at that bias. The cases read the tables in build/tables, which `make
tables` sweeps; a missing table fails the cases, it does not skip them.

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

from nitsize import lookup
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

# Corners of the cases: model section and temperature
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40)}

# Listed misses: corner, device, length, gm/ID, VDS, VSB
MISS_ROW = "nitsize:misses:lookup_edges"
HARD_CASES = [
    ("tt", "sg13_hv_pmos", 7.0, 5.0, 0.45, 0.06),
    ("ss_cold", "sg13_hv_nmos", 0.65, 24.0, 2.35, 1.35),
]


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


@pytest.mark.xfail(strict=True, reason=f"listed miss {MISS_ROW}")
@pytest.mark.parametrize("corner, device, length_um, wanted, vds, vsb", HARD_CASES)
def test_lookup_hard_case(tables, tmp_path, corner, device, length_um, wanted, vds, vsb):
    compare(tables(device, corner), tmp_path, corner, wanted, length_um, vds, vsb)


def test_hard_cases_are_listed():
    rows = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    assert MISS_ROW in rows, f"signoff/pending lacks {MISS_ROW}, which the failing hard cases need"
