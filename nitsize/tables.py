"""gm/ID table sweep"""

import hashlib
import json
import math
import os
import subprocess
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nitsize import runner
from nitsize.config import DEFAULT_PDK_ROOT, KIT, MODELS, NAME, ConfigError, Corner, load_config
from nitsize.runner import value_text

# Format of a table file, checked by the lookup
FORMAT = "nitsize gm/ID table 4"

# Every kit file that a sweep reads. The Makefile's TABLE_MODELS names the
# same files, so that a table is swept again when one of them changes.
MODEL_FILES = (
    "libs.tech/ngspice/.spiceinit",
    "libs.tech/ngspice/models/cornerMOShv.lib",
    "libs.tech/ngspice/models/sg13g2_moshv_mod.lib",
    "libs.tech/ngspice/models/sg13g2_moshv_parm.lib",
    "libs.tech/ngspice/models/sg13g2_svaricaphv_mod.lib",
    "libs.tech/ngspice/osdi/psp103.osdi",
    "libs.tech/ngspice/osdi/psp103_nqs.osdi",
    "libs.tech/ngspice/osdi/r3_cmc.osdi",
    "libs.tech/ngspice/osdi/mosvar.osdi",
)

# Quantities of a table, per micrometre of width where the unit says so
QUANTITIES = {
    "id_w": "A/um",
    "gm_w": "S/um",
    "gds_w": "S/um",
    "gmb_w": "S/um",
    "cgg_w": "F/um",
    "cgs_w": "F/um",
    "cgd_w": "F/um",
    "vth": "V",
    "vdsat": "V",
}

# Quantities at VDS = 0, over finger width, length, VSB and VGS. The main
# grid starts at VDS = 0.05 V, where ID/VDS in weak inversion reads less
# than half the conductance at zero, and at zero the drain current is
# leakage, which the lookup's gm/ID form cannot divide by. The 5 um finger
# of the main grid reads a 0.6 um finger's conductance per micrometre up to
# 37 % low, so the conductance is swept at several finger widths.
ZERO_VDS_QUANTITIES = {"gds0_w": "S/um"}
ZERO_VDS_AXES = ["width_um", "length_um", "vsb_v", "vgs_v"]

# Gate capacitances at pre_layout=0, over length, VSB, VDS and VGS on the
# layout grid. The kit's default pre_layout=1 adds an estimate of the layout's
# fringe and overlap capacitance (dlq, lov and cfrw of
# sg13g2_moshv_parm.lib), which an extracted device, at pre_layout=0, gets
# from the extraction instead. Currents and conductances do not depend on
# pre_layout, so only the capacitances are swept again.
LAYOUT_QUANTITIES = {"layout_cgg_w": "F/um", "layout_cgs_w": "F/um", "layout_cgd_w": "F/um"}
LAYOUT_AXES = ["length_um", "layout_vsb_v", "layout_vds_v", "layout_vgs_v"]

# Drain junction capacitance per unit of drawn geometry, over reverse voltage
JUNCTION_QUANTITIES = {"junction_bottom": "F/um2", "junction_sti": "F/um", "junction_gate": "F/um"}
JUNCTION_AXES = ["junction_v"]

# Files that the sweeps write, each later deck's in a subfolder of the run
# folder, since each deck's run empties its own folder
SWEEP_FILE = "sweep.txt"
ZERO_VDS_FOLDER = "zero_vds"
ZERO_VDS_FILE = "zero_vds.txt"
LAYOUT_FOLDER = "layout"
LAYOUT_FILE = "layout.txt"
JUNCTION_FOLDER = "junction"
JUNCTION_FILE = "junction.txt"

# Operating-point values that a sweep writes, after its drain current
OPERATING_POINT = ("gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgsol", "cgdol", "vth", "vdss")
LAYOUT_OPERATING_POINT = ("cgg", "cgs", "cgd", "cgsol", "cgdol")
JUNCTION_OPERATING_POINT = ("cjdbot", "cjdsti", "cjdgat")

# Tolerances of the sweep, tighter than ngspice's defaults so that a
# leakage current of 10 pA is still resolved
SOLVER_OPTIONS = "reltol=1e-5 abstol=1e-16 vntol=1e-9"

# Lines of a grid file
GRID_KEYS = {"width_um", "vgs_step", "vgs_stop", "vds", "vsb", "lengths_um", "zero_vds_widths_um",
             "layout_vds", "layout_vsb", "layout_vgs_step", "junction_step", "junction_stop"}


class TableError(Exception):
    """A table that cannot be swept, written or read."""


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    minimum_length_um: float
    minimum_width_um: float
    gate_edge_trim_um: float

    @property
    def sign(self):
        return 1 if self.polarity == "n" else -1


# Devices of the kit that the tables cover, with the least length and
# finger width that the kit's generators draw (nmosHV_minW and pmosHV_minW
# of sg13g2_tech.json), and the gate-edge trim of the junction rule below
DEVICES = {
    "sg13_hv_nmos": Device("sg13_hv_nmos", "n", 0.45, 0.30, 0.06),
    "sg13_hv_pmos": Device("sg13_hv_pmos", "p", 0.40, 0.30, 0.0),
}

# Junction geometry rule. With the kit's swjuncap = 3 and swjunexp = 0, PSP
# turns an instance's drain (or source) geometry of ng fingers into
#
#     bottom area      AB = ad
#     gate-edge length LG = w - ng * trim, with trim = 2 * wot
#     STI-edge length  LS = max(pd - LG, 0)
#
# and its junction capacitance into cjbot(V) AB + cjsti(V) LS + cjgat(V) LG.
# The trim is 2 * wot of sg13g2_moshv_parm.lib, 0.06 um for the nMOS
# (wot = 3e-08) and 0 for the pMOS. Probes at tt of fingers of w = 0.3,
# 2.55, 5 and 10 um, of pd at and below w and of ng = 2 gave each component
# per unit of this geometry equal to five digits. The simpler LS = pd - w and
# LG = w gave the nMOS's STI and gate edges of a 0.3 um finger 7 % more and
# 18 % less capacitance per micrometre than those of a 2.55 um finger.
#
# Drawn geometry of the junction deck's two instances, w and pd in um and ad
# in um2. The first gives the curves, and the second checks the rule.
JUNCTION_INSTANCES = (
    {"w": 5.0, "ad": 1.7, "pd": 10.68},
    {"w": 1.0, "ad": 0.6, "pd": 4.2},
)

# Agreement of the second junction instance with the rule
RULE_TOLERANCE = 1e-3

# Least reverse voltage that the lookup reads at 0 V, a slightly
# forward-biased junction
FORWARD_LIMIT = -0.1

# Widest finger of a grid, in micrometres
MAXIMUM_WIDTH_UM = 100.0


@dataclass(frozen=True)
class Grid:
    """Sweep grid; voltages are magnitudes in volts, lengths in micrometres."""

    width_um: float
    vgs_step: float
    vgs_stop: float
    vds: tuple
    vsb: tuple
    lengths_um: dict
    zero_vds_widths_um: tuple
    layout_vds: tuple
    layout_vsb: tuple
    layout_vgs_step: float
    junction_step: float
    junction_stop: float

    @property
    def vgs(self):
        return steps(self.vgs_stop, self.vgs_step)

    @property
    def layout_vgs(self):
        return steps(self.vgs_stop, self.layout_vgs_step)

    @property
    def junction_v(self):
        return steps(self.junction_stop, self.junction_step)

    def as_header(self, device):
        return {"length_um": list(self.lengths_um[device]), "vsb_v": list(self.vsb),
                "vds_v": list(self.vds), "vgs_v": {"start": 0.0, "stop": self.vgs_stop, "step": self.vgs_step},
                "width_um": list(self.zero_vds_widths_um),
                "layout_vsb_v": list(self.layout_vsb), "layout_vds_v": list(self.layout_vds),
                "layout_vgs_v": {"start": 0.0, "stop": self.vgs_stop, "step": self.layout_vgs_step},
                "junction_v": {"start": 0.0, "stop": self.junction_stop, "step": self.junction_step}}


# Lay out an axis from 0 V in whole steps
def steps(stop, step):
    count = round(stop / step) + 1
    return np.round(np.arange(count) * step, 9)


# Default grid. It is denser than the eight lengths and four VSB values first
# planned. Near threshold, a cubic through VSB nodes 0.25 V apart still
# missed the drain current by 3 % at 27 C (7 % at -40 C), one through lengths
# 0.45 um and 0.6 um by 4.7 %, and one through VDS nodes 50 mV apart missed
# gds in weak inversion by 10 %, where it falls as exp(-VDS/UT). The
# zero-VDS widths run from the kit's least finger of 0.3 um to the main
# grid's 5 um.
#
# The layout grid's VSB nodes are the main grid's with one more at 62.5 mV,
# where the body effect moves the threshold fastest. Near threshold, a cubic
# through VSB nodes 0.25 V apart missed cgg by up to 11 % (pMOS at ss_cold),
# one through the main grid's nodes by 2.1 %, and one through these by
# 1.3 %. The VDS nodes are 50 mV apart or closer up to 0.3 V, where cgd of a
# device in weak inversion falls as exp(-VDS/UT) onto its overlap, and spread
# out above. Through ten VDS nodes the cubic missed cgg by up to 8.4 % at
# 3 V, through these by 1.2 %. cgd of a long device still misses 2 % near
# its saturation knee, where it falls by up to two decades within 0.5 V.
# doc/tables.rst gives the figures.
DEFAULT_GRID = Grid(
    width_um=5.0,
    vgs_step=0.01,
    vgs_stop=3.6,
    vds=(0.05, 0.075, 0.1, 0.125, 0.15, 0.175, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0,
         1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.5, 2.8, 3.0, 3.3, 3.45, 3.6),
    vsb=tuple(0.125 * step for step in range(13)),
    lengths_um={
        "sg13_hv_nmos": (0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 1.0, 1.3, 2.0, 3.0, 5.0, 10.0),
        "sg13_hv_pmos": (0.40, 0.45, 0.5, 0.6, 0.7, 0.8, 1.0, 1.3, 2.0, 3.0, 5.0, 10.0),
    },
    zero_vds_widths_um=(0.3, 0.45, 0.6, 1.0, 2.0, 5.0),
    layout_vds=(0.0, 0.025, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.65, 0.8, 1.0, 1.25, 1.5, 1.9, 2.4,
                3.0, 3.6),
    layout_vsb=(0.0, 0.0625) + tuple(0.125 * step for step in range(1, 13)),
    layout_vgs_step=0.02,
    junction_step=0.05,
    junction_stop=3.6,
)

# Largest magnitude of any terminal voltage. It is the highest rail of the
# specification's corners, 3.6 V at ff_cold and ff_hot. That lies above the
# devices' 3.3 V rating, but the devices see it at those corners.
MAXIMUM_VOLTAGE = 3.6


@dataclass
class Run:
    """One ngspice run: one device at one corner and one length."""

    device: Device
    corner: Corner
    length_um: float
    folder: Path
    junction: bool = False
    seconds: float = 0.0
    data: dict = None
    failure: str = None

    @property
    def label(self):
        return f"{self.device.name} {self.corner.name} L = {self.length_um:g} um"


# Read a list of increasing numbers
def increasing(path, key, value, low, high):
    if (not isinstance(value, list) or not value
            or not all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in value)):
        raise TableError(f"{path}: {key} must be a list of numbers")
    if any(not math.isfinite(item) for item in value) or list(value) != sorted(set(value)):
        raise TableError(f"{path}: {key} must increase strictly")
    if value[0] < low or value[-1] > high:
        raise TableError(f"{path}: {key} must lie within {low:g} to {high:g}")
    return tuple(float(item) for item in value)


# Read a grid file
def load_grid(path):
    """Return the Grid of a TOML grid file, checked key by key."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such grid file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not valid TOML ({error})") from None
    unknown = sorted(set(data) - GRID_KEYS)
    missing = sorted(GRID_KEYS - set(data))
    if unknown and missing:
        raise TableError(f"{path}: grid keys {', '.join(unknown)} unknown, {', '.join(missing)} missing")
    if unknown:
        raise TableError(f"{path}: unknown grid keys {', '.join(unknown)}")
    if missing:
        raise TableError(f"{path}: missing grid keys {', '.join(missing)}")

    # Check the scalars
    for key in ("width_um", "vgs_step", "vgs_stop", "layout_vgs_step", "junction_step", "junction_stop"):
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise TableError(f"{path}: {key} = {value!r} must be a positive number")
    for key in ("vgs_stop", "junction_stop"):
        if data[key] > MAXIMUM_VOLTAGE:
            raise TableError(f"{path}: {key} must be {MAXIMUM_VOLTAGE} V or less")
    for stop, step in (("vgs_stop", "vgs_step"), ("vgs_stop", "layout_vgs_step"), ("junction_stop", "junction_step")):
        count = data[stop] / data[step]
        if abs(count - round(count)) > 1e-6 or round(count) < 3:
            raise TableError(f"{path}: {stop} must be three or more whole {step} from 0 V")

    # Check the lists
    lengths = data["lengths_um"]
    if not isinstance(lengths, dict) or set(lengths) != set(DEVICES):
        raise TableError(f"{path}: [lengths_um] must give a list for each of {', '.join(DEVICES)}")
    least_width = max(device.minimum_width_um for device in DEVICES.values())
    widths = increasing(path, "zero_vds_widths_um", data["zero_vds_widths_um"], least_width, MAXIMUM_WIDTH_UM)
    if len(widths) < 2:
        raise TableError(f"{path}: zero_vds_widths_um must give two or more widths")
    return Grid(
        width_um=float(data["width_um"]),
        vgs_step=float(data["vgs_step"]),
        vgs_stop=float(data["vgs_stop"]),
        vds=increasing(path, "vds", data["vds"], 1e-3, MAXIMUM_VOLTAGE),
        vsb=increasing(path, "vsb", data["vsb"], 0.0, MAXIMUM_VOLTAGE),
        lengths_um={name: increasing(path, f"lengths_um.{name}", lengths[name],
                                     DEVICES[name].minimum_length_um, 100.0) for name in DEVICES},
        zero_vds_widths_um=widths,
        layout_vds=increasing(path, "layout_vds", data["layout_vds"], 0.0, MAXIMUM_VOLTAGE),
        layout_vsb=increasing(path, "layout_vsb", data["layout_vsb"], 0.0, MAXIMUM_VOLTAGE),
        layout_vgs_step=float(data["layout_vgs_step"]),
        junction_step=float(data["junction_step"]),
        junction_stop=float(data["junction_stop"]),
    )


# Find the kit
def kit_root(kit):
    """Return $PDK_ROOT/KIT, checked for every model file a sweep reads."""
    root = Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT).absolute()
    if not NAME.fullmatch(kit) or not (root / kit).is_dir():
        raise TableError(f"no kit {kit!r} under {root}; set PDK_ROOT to the folder that holds {KIT}")
    if kit != KIT:
        raise TableError(f"kit {kit} is not {KIT}, whose devices {', '.join(DEVICES)} the tables cover")
    missing = [name for name in MODEL_FILES if not (root / kit / name).is_file()]
    if missing:
        raise TableError(f"{root / kit}: missing {', '.join(missing)}")
    return root


# Read the kit that a configuration names
def config_kit(configuration):
    """Return the one kit of a sign-off configuration, here or in its include."""
    kits = configuration.kits
    if len(kits) != 1 or not isinstance(kits[0], str):
        raise TableError(f"{configuration.path}: names {len(kits)} kits; a configuration names one")
    return kits[0]


# Fingerprint a model file
def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# Start a deck
def deck_lines(run, root, title):
    """Return the first lines of a deck: its title, the corner's models, the temperature and the options."""
    return [
        f"* nitsize tables: {run.device.name} at {run.corner.name}, L = {run.length_um:g} um, {title}",
        f".lib {root / KIT / MODELS}/cornerMOShv.lib mos_{run.corner.process}",
        f".temp {value_text(run.corner.temp)}",
        f".option {SOLVER_OPTIONS}",
    ]


# Name the operating-point vector of one instance
def vector(instance, device, name):
    return f"@n.{instance}.n{device.name}[{name}]"


# Write one run's main deck
def deck_text(run, root, grid):
    """Return sweep.sp: models of the corner, the device, and one DC sweep of VGS a VSB and VDS."""
    vectors = " ".join(["i(vd)"] + [vector("xm", run.device, name) for name in OPERATING_POINT])
    return swept_deck(run, root, f"W = {grid.width_um:g} um, one finger", grid.width_um, "", vectors, grid.vsb,
                      grid.vds, grid.vgs_stop, grid.vgs_step, SWEEP_FILE)


# Write a deck of one finger swept over VGS at each VSB and VDS
def swept_deck(run, root, title, width_um, parameters, vectors, vsbs, vdss, vgs_stop, vgs_step, output):
    """Return a deck of one finger, with parameters added to its line, and one DC sweep of VGS a VSB and VDS."""
    device = run.device
    sign = device.sign
    lines = deck_lines(run, root, title) + [
        "VG g 0 0",
        "VD d 0 0",
        "VB b 0 0",
        f"XM d g 0 b {device.name} w={width_um:g}u l={run.length_um:g}u ng=1{parameters}",
    ] + control_lines(vectors)

    # Sweep VGS at each VSB and VDS, in the device's own sense
    stop = value_text(sign * vgs_stop)
    step = value_text(sign * vgs_step)
    for vsb in vsbs:
        for vds in vdss:
            lines += [
                f"* VSB = {vsb:g} V, VDS = {vds:g} V",
                f"alter vb dc = {value_text(-sign * vsb)}",
                f"alter vd dc = {value_text(sign * vds)}",
                f"dc vg 0 {stop} {step}",
                f"wrdata {output} {vectors}",
                "destroy all",
            ]
    lines += ["echo sweep done", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Open a control block that appends the saved vectors of every sweep
def control_lines(vectors):
    return [".control", f"save {vectors}", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]


# Name the instances of the zero-VDS deck, one a finger width
def zero_vds_instances(grid):
    return [f"xw{index}" for index in range(1, len(grid.zero_vds_widths_um) + 1)]


# Write one run's zero-VDS deck
def zero_vds_deck_text(run, root, grid):
    """Return zero_vds.sp: one finger of each zero-VDS width, drain tied to source, one DC sweep of VGS a VSB.

    The instances share the gate and bulk sources. Each drain sits on the
    source's node, so VDS is exactly 0 and no drain source is needed.
    """
    device = run.device
    sign = device.sign
    instances = zero_vds_instances(grid)
    vectors = " ".join(vector(instance, device, "gds") for instance in instances)
    widths = ", ".join(f"{width:g}" for width in grid.zero_vds_widths_um)
    lines = deck_lines(run, root, f"VDS = 0, one finger each of W = {widths} um") + [
        "VG g 0 0",
        "VB b 0 0",
    ]
    lines += [f"{instance.upper()} 0 g 0 b {device.name} w={width:g}u l={run.length_um:g}u ng=1"
              for instance, width in zip(instances, grid.zero_vds_widths_um)]
    lines += control_lines(vectors)

    # Sweep VGS at each VSB, in the device's own sense
    stop = value_text(sign * grid.vgs_stop)
    step = value_text(sign * grid.vgs_step)
    for vsb in grid.vsb:
        lines += [
            f"* VSB = {vsb:g} V, VDS = 0",
            f"alter vb dc = {value_text(-sign * vsb)}",
            f"dc vg 0 {stop} {step}",
            f"wrdata {ZERO_VDS_FILE} {vectors}",
            "destroy all",
        ]
    lines += ["echo sweep done", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Write one run's layout deck
def layout_deck_text(run, root, grid):
    """Return layout.sp: the main deck's finger at pre_layout=0, one DC sweep of VGS a layout VSB and VDS."""
    vectors = " ".join(vector("xm", run.device, name) for name in LAYOUT_OPERATING_POINT)
    return swept_deck(run, root, f"W = {grid.width_um:g} um, one finger, pre_layout=0", grid.width_um,
                      " pre_layout=0", vectors, grid.layout_vsb, grid.layout_vds, grid.vgs_stop,
                      grid.layout_vgs_step, LAYOUT_FILE)


# Name the instances of the junction deck
def junction_instances():
    return [f"xj{index}" for index in range(1, len(JUNCTION_INSTANCES) + 1)]


# Apply the junction rule to one side of a device
def junction_lengths(width_um, perimeter_um, trim_um, fingers=1):
    """Return (LS, LG) in um, the STI-edge and gate-edge lengths of one side, by the rule above."""
    gate = width_um - fingers * trim_um
    return max(perimeter_um - gate, 0.0), gate


# Write one run's junction deck
def junction_deck_text(run, root, grid):
    """Return junction.sp: two off instances of drawn geometry at pre_layout=0, one DC sweep of the drain.

    Gate, source and bulk sit at 0 V, so only the drain junctions are
    biased, in reverse: the nMOS's drain above the bulk, the pMOS's below.
    The source geometry is given too, because the kit's subcircuit takes the
    drawn geometry only when as is given and computes its own otherwise.
    """
    device = run.device
    sign = device.sign
    instances = junction_instances()
    vectors = " ".join(vector(instance, device, name) for instance in instances for name in JUNCTION_OPERATING_POINT)
    lines = deck_lines(run, root, "drain junctions at pre_layout=0, gate, source and bulk at 0 V") + ["VD d 0 0"]
    for instance, geometry in zip(instances, JUNCTION_INSTANCES):
        sides = f"ad={geometry['ad']:g}p pd={geometry['pd']:g}u as={geometry['ad']:g}p ps={geometry['pd']:g}u"
        lines.append(f"{instance.upper()} d 0 0 0 {device.name} w={geometry['w']:g}u l={run.length_um:g}u ng=1 "
                     f"{sides} pre_layout=0")
    lines += control_lines(vectors) + [
        f"dc vd 0 {value_text(sign * grid.junction_stop)} {value_text(sign * grid.junction_step)}",
        f"wrdata {JUNCTION_FILE} {vectors}",
        "echo sweep done", "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


# Read one file that wrdata wrote
def read_wrdata(path, names, count):
    """Return the rows of a wrdata file with the columns names, count of them, or raise TableError.

    Each sweep repeats the header line, which must name the columns exactly.
    """
    if not path.is_file():
        raise TableError(f"{path}: missing; ngspice wrote no sweep")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == "v-sweep":
            if [word.lower() for word in words] != names:
                raise TableError(f"{path}:{number}: columns {' '.join(words)} are not {' '.join(names)}")
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise TableError(f"{path}:{number}: not a line of numbers: {line.strip()[:80]}") from None
        if len(words) != len(names):
            raise TableError(f"{path}:{number}: {len(words)} columns, {len(names)} expected")
    if len(rows) < count:
        raise TableError(f"{path}: {len(rows)} points, {count} expected; a sweep stopped short")
    if len(rows) > count:
        raise TableError(f"{path}: {len(rows)} points, {count} expected; more than the grid holds")
    return np.array(rows)


# Read one run's sweeps
def read_sweeps(run, grid):
    """Return {quantity: array (VSB, VDS, VGS)} from sweep.txt, or raise TableError."""
    path = run.folder / SWEEP_FILE
    vgs = grid.vgs
    names = ["v-sweep", "i(vd)"] + [vector("xm", run.device, name) for name in OPERATING_POINT]
    rows = read_wrdata(path, names, len(grid.vsb) * len(grid.vds) * len(vgs))

    # Shape the sweeps and check their VGS column
    data = rows.reshape(len(grid.vsb), len(grid.vds), len(vgs), len(names))
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: holds a value that is not finite")
    if np.max(np.abs(run.device.sign * data[..., 0] - vgs)) > 1e-6:
        raise TableError(f"{path}: the VGS column does not follow the grid")
    columns = {name: data[..., index + 2] for index, name in enumerate(OPERATING_POINT)}

    # Turn the terminal current into a magnitude
    drain = -run.device.sign * data[..., 1]
    if not np.all(drain > 0):
        raise TableError(f"{path}: drain current not positive in the {run.device.polarity}-channel sense; "
                         f"was the device's polarity swapped?")
    width = grid.width_um
    return {
        "id_w": drain / width,
        "gm_w": columns["gm"] / width,
        "gds_w": columns["gds"] / width,
        "gmb_w": columns["gmb"] / width,
        "cgg_w": (columns["cgg"] + columns["cgsol"] + columns["cgdol"]) / width,
        "cgs_w": (columns["cgs"] + columns["cgsol"]) / width,
        "cgd_w": (columns["cgd"] + columns["cgdol"]) / width,
        "vth": columns["vth"],
        "vdsat": columns["vdss"],
    }


# Read one run's sweeps at VDS = 0
def read_zero_vds(run, grid):
    """Return {"gds0_w": array (width, VSB, VGS)} from zero_vds/zero_vds.txt, or raise TableError."""
    path = run.folder / ZERO_VDS_FOLDER / ZERO_VDS_FILE
    vgs = grid.vgs
    widths = np.array(grid.zero_vds_widths_um)
    names = ["v-sweep"] + [vector(instance, run.device, "gds") for instance in zero_vds_instances(grid)]
    rows = read_wrdata(path, names, len(grid.vsb) * len(vgs))

    # Shape the sweeps and check their VGS column
    data = rows.reshape(len(grid.vsb), len(vgs), len(names))
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: holds a value that is not finite")
    if np.max(np.abs(run.device.sign * data[..., 0] - vgs)) > 1e-6:
        raise TableError(f"{path}: the VGS column does not follow the grid")

    # Check the conductance, leakage-level but positive at VGS = 0
    conductance = np.moveaxis(data[..., 1:], -1, 0)
    if not np.all(conductance > 0):
        least = np.unravel_index(np.argmin(conductance), conductance.shape)
        raise TableError(f"{path}: gds at VDS = 0 is not positive throughout "
                         f"(least {conductance[least]:.3g} S, at W = {widths[least[0]]:g} um)")
    return {"gds0_w": conductance / widths[:, None, None]}


# Read one run's sweeps at pre_layout=0
def read_layout(run, grid):
    """Return {quantity: array (VSB, VDS, VGS)} of LAYOUT_QUANTITIES from layout/layout.txt, or raise TableError."""
    path = run.folder / LAYOUT_FOLDER / LAYOUT_FILE
    vsb, vds, vgs = np.array(grid.layout_vsb), np.array(grid.layout_vds), grid.layout_vgs
    names = ["v-sweep"] + [vector("xm", run.device, name) for name in LAYOUT_OPERATING_POINT]
    rows = read_wrdata(path, names, len(vsb) * len(vds) * len(vgs))

    # Shape the sweeps and check their VGS column
    data = rows.reshape(len(vsb), len(vds), len(vgs), len(names))
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: holds a value that is not finite")
    if np.max(np.abs(run.device.sign * data[..., 0] - vgs)) > 1e-6:
        raise TableError(f"{path}: the VGS column does not follow the grid")
    columns = {name: data[..., index + 1] for index, name in enumerate(LAYOUT_OPERATING_POINT)}

    # Add the overlaps, as the main deck does
    width = grid.width_um
    values = {
        "layout_cgg_w": (columns["cgg"] + columns["cgsol"] + columns["cgdol"]) / width,
        "layout_cgs_w": (columns["cgs"] + columns["cgsol"]) / width,
        "layout_cgd_w": (columns["cgd"] + columns["cgdol"]) / width,
    }

    # Check each sum, whose intrinsic part can be negative
    for name, value in values.items():
        if not np.all(value > 0):
            least = np.unravel_index(np.argmin(value), value.shape)
            raise TableError(f"{path}: {name} is not positive throughout (least {value[least]:.3g} F/um, at "
                             f"VSB = {vsb[least[0]]:g} V, VDS = {vds[least[1]]:g} V, VGS = {vgs[least[2]]:g} V)")
    return values


# Read one run's drain junctions
def read_junction(run, grid):
    """Return {quantity: curve over reverse voltage} of JUNCTION_QUANTITIES from junction/junction.txt.

    The first instance gives the curves per unit of its geometry by the rule
    above, and the second, of other geometry, must follow them within
    RULE_TOLERANCE, or TableError is raised.
    """
    path = run.folder / JUNCTION_FOLDER / JUNCTION_FILE
    voltages = grid.junction_v
    instances = junction_instances()
    names = ["v-sweep"] + [vector(instance, run.device, name)
                           for instance in instances for name in JUNCTION_OPERATING_POINT]
    data = read_wrdata(path, names, len(voltages))

    # Check the values and the voltage column
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: holds a value that is not finite")
    if np.max(np.abs(run.device.sign * data[:, 0] - voltages)) > 1e-6:
        raise TableError(f"{path}: the drain voltage column does not follow the grid")
    components = data[:, 1:].reshape(len(voltages), len(instances), len(JUNCTION_OPERATING_POINT))
    if not np.all(components > 0):
        raise TableError(f"{path}: a junction capacitance is not positive throughout")

    # Divide by the first instance's geometry
    geometry = []
    for drawn in JUNCTION_INSTANCES:
        sti, gate = junction_lengths(drawn["w"], drawn["pd"], run.device.gate_edge_trim_um)
        geometry.append(np.array([drawn["ad"], sti, gate]))
    per_unit = components[:, 0, :] / geometry[0]

    # Check the rule on the second instance
    error = components[:, 1, :] / (per_unit * geometry[1]) - 1
    worst = np.unravel_index(np.argmax(np.abs(error)), error.shape)
    if abs(error[worst]) > RULE_TOLERANCE:
        raise TableError(f"{path}: {JUNCTION_OPERATING_POINT[worst[1]]} of {instances[1]} is "
                         f"{100 * error[worst]:+.3g} % off the junction rule at {voltages[worst[0]]:g} V; "
                         f"has the kit's wot or swjuncap changed?")
    return {name: per_unit[:, index] for index, name in enumerate(JUNCTION_QUANTITIES)}


# Sweep one device at one corner and one length
def sweep(run, root, grid):
    """Run the run's decks, the main one in the run's folder and each other one in its subfolder.

    Store their quantities on the run, or raise TableError. The main deck
    runs first, since its run empties the run's folder with the subfolders.
    The junction deck runs only in a run whose junction flag is set.
    """
    started = time.monotonic()
    decks = [(run.folder, "sweep.sp", deck_text(run, root, grid), SWEEP_FILE, read_sweeps),
             (run.folder / ZERO_VDS_FOLDER, "zero_vds.sp", zero_vds_deck_text(run, root, grid), ZERO_VDS_FILE,
              read_zero_vds),
             (run.folder / LAYOUT_FOLDER, "layout.sp", layout_deck_text(run, root, grid), LAYOUT_FILE, read_layout)]
    if run.junction:
        decks.append((run.folder / JUNCTION_FOLDER, "junction.sp", junction_deck_text(run, root, grid),
                      JUNCTION_FILE, read_junction))
    for folder, name, text, _, _ in decks:
        log = runner.run_deck(folder, name, text, root, "tables", error=TableError)
        if "sweep done" not in log:
            raise TableError(f"{folder}: ngspice stopped before the last sweep: {runner.last_words(log)}")

    # Read the sweeps, then drop their text, which is large
    data = {}
    for folder, _, _, output, reader in decks:
        data |= reader(run, grid)
        (folder / output).unlink()
    run.seconds = time.monotonic() - started
    run.data = data


# Name the ngspice that sweeps
def ngspice_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    lines = [line.strip("* ").strip() for line in done.stdout.splitlines() if "ngspice" in line.lower()]
    return lines[0] if lines else "unknown"


# Write one table
def write_table(path, device, corner, runs, root, grid, version):
    """Stack the runs of one device and corner by length and write the table file."""
    header = {
        "format": FORMAT,
        "generator": "nitsize tables (nitsize/tables.py)",
        "device": device.name,
        "polarity": device.polarity,
        "corner": corner.name,
        "process": corner.process,
        "temperature_c": corner.temp,
        "kit": KIT,
        "model_files": [{"path": str(root / KIT / name), "sha256": digest(root / KIT / name)}
                        for name in MODEL_FILES],
        "ngspice": version,
        "width_um": grid.width_um,
        "fingers": 1,
        "axes": ["length_um", "vsb_v", "vds_v", "vgs_v"],
        "grid": grid.as_header(device.name),
        "units": QUANTITIES,
        "zero_vds_axes": ZERO_VDS_AXES,
        "zero_vds_units": ZERO_VDS_QUANTITIES,
        "layout_axes": LAYOUT_AXES,
        "layout_units": LAYOUT_QUANTITIES,
        "junction_axes": JUNCTION_AXES,
        "junction_units": JUNCTION_QUANTITIES,
        "junction_rule": {"gate_edge_trim_um": device.gate_edge_trim_um,
                          "text": "AB = ad, LG = w - fingers * gate_edge_trim_um, LS = max(pd - LG, 0)",
                          "length_um": grid.lengths_um[device.name][0]},
        "sense": "voltages and currents are magnitudes; vth and vdsat as the model reports them; "
                 "layout_ quantities at pre_layout=0; junction_v is the reverse voltage",
    }
    arrays = {
        "length_um": np.array(grid.lengths_um[device.name]),
        "vsb_v": np.array(grid.vsb),
        "vds_v": np.array(grid.vds),
        "vgs_v": grid.vgs,
    }
    for name in QUANTITIES:
        arrays[name] = np.stack([run.data[name] for run in runs]).astype(np.float32)

    # Stack the zero-VDS quantities by length behind their width axis
    arrays["width_um"] = np.array(grid.zero_vds_widths_um)
    for name in ZERO_VDS_QUANTITIES:
        arrays[name] = np.stack([run.data[name] for run in runs], axis=1).astype(np.float32)

    # Stack the capacitances at pre_layout=0 by length
    arrays["layout_vsb_v"] = np.array(grid.layout_vsb)
    arrays["layout_vds_v"] = np.array(grid.layout_vds)
    arrays["layout_vgs_v"] = grid.layout_vgs
    for name in LAYOUT_QUANTITIES:
        arrays[name] = np.stack([run.data[name] for run in runs]).astype(np.float32)

    # Take the junction curves from the one run that swept them
    junction_runs = [run for run in runs if run.junction]
    if len(junction_runs) != 1:
        raise TableError(f"{path}: {len(junction_runs)} runs swept the junction; one is expected")
    arrays["junction_v"] = grid.junction_v
    for name in JUNCTION_QUANTITIES:
        arrays[name] = junction_runs[0].data[name].astype(np.float32)

    # Write beside the target, then rename, so that no reader sees half a file
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as stream:
        np.savez(stream, header=np.array(json.dumps(header, indent=1)), **arrays)
    os.replace(partial, path)


# Plan the runs
def plan(devices, corners, grid, output):
    runs = []
    for device in devices:
        for corner in corners:
            lengths = grid.lengths_um[device.name]
            for length in lengths:
                folder = output / "runs" / f"{device.name}_{corner.name}" / f"l{length:g}"
                runs.append(Run(device, corner, length, folder, junction=length == lengths[0]))
    return runs


# Choose devices and corners by name
def choose(names, known, what):
    if not names:
        return list(known.values())
    unknown = [name for name in names if name not in known]
    if unknown:
        raise TableError(f"no {what} {', '.join(unknown)}; known: {', '.join(known)}")
    return [known[name] for name in known if name in names]


# Sweep every table
def make_tables(config="signoff/ldo.toml", kit=None, devices=None, corners=None, grid_path=None,
                jobs=None, output="build/tables"):
    """Sweep the chosen devices at the chosen corners and write their tables; return the paths."""
    try:
        configuration = load_config(config)
    except ConfigError as error:
        raise TableError(str(error)) from None
    root = kit_root(kit or config_kit(configuration))
    chosen_devices = choose(devices, DEVICES, "device")
    chosen_corners = choose(corners, configuration.corners, "corner")
    grid = load_grid(grid_path) if grid_path else DEFAULT_GRID
    jobs = runner.check(jobs, error=TableError)
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    version = ngspice_version()

    # Run the pool and report each run as it ends
    runs = plan(chosen_devices, chosen_corners, grid, output)
    started = time.monotonic()
    print(f"tables: {len(runs)} runs of {len(grid.vsb) * len(grid.vds)} sweeps each, {jobs} at a time",
          flush=True)
    print(f"tables: each run also sweeps VGS at VDS = 0 for each of its {len(grid.vsb)} VSB values, "
          f"at {len(grid.zero_vds_widths_um)} finger widths in a deck of its own", flush=True)
    print(f"tables: each run also sweeps the capacitances at pre_layout=0 for each of its {len(grid.layout_vsb)} "
          f"VSB and {len(grid.layout_vds)} VDS values, and the least length's run the drain junction at "
          f"{len(grid.junction_v)} reverse voltages", flush=True)
    runner.run_pool(runs, lambda run: sweep(run, root, grid), jobs, "tables", lambda run: f"{run.seconds:.1f} s",
                    error=TableError)

    # Write the tables whose runs all passed
    written, failed = [], []
    for device in chosen_devices:
        for corner in chosen_corners:
            own = [run for run in runs if run.device is device and run.corner is corner]
            path = output / f"{device.name}_{corner.name}.npz"
            if any(run.failure for run in own):
                failed.append(path.name)
                continue
            write_table(path, device, corner, own, root, grid, version)
            written.append(path)
            print(f"tables: wrote {path}", flush=True)
    print(f"tables: {len(written)} tables in {time.monotonic() - started:.1f} s", flush=True)
    if failed:
        raise TableError(f"{len(failed)} tables not written, for failed runs: {', '.join(failed)}")
    return written
