"""Design input reader

Reads designs/NAME/design.toml and checks it against the device table of the
architecture. Every problem is reported with the file, the device and the key,
and nothing is written when one is found.
"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class DesignError(Exception):
    """A design input that is missing, garbled or breaks a stated ratio."""


MOS_KINDS = ("sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_KINDS = ("rhigh", "rppd")
CAPACITOR_KINDS = ("cap_cmim",)

# Device table of the LDO: name and the kinds it may take
LDO_DEVICES = {
    "MP": ("sg13_hv_pmos",),
    "MS": ("sg13_hv_pmos",),
    "RS": ("rppd",),
    "MB": ("sg13_hv_pmos",),
    "MF": ("sg13_hv_pmos",),
    "M1": ("sg13_hv_nmos",),
    "M2": ("sg13_hv_nmos",),
    "MT": ("sg13_hv_nmos",),
    "MBD": ("sg13_hv_nmos",),
    "ML1": ("sg13_hv_pmos",),
    "ML2": ("sg13_hv_pmos",),
    "MO1": ("sg13_hv_pmos",),
    "MO2": ("sg13_hv_pmos",),
    "MND": ("sg13_hv_nmos",),
    "MNO": ("sg13_hv_nmos",),
    "R1": ("rhigh",),
    "R2": ("rhigh",),
    "MZ": ("sg13_hv_pmos",),
    "RZ": RESISTOR_KINDS,
    "CZ": CAPACITOR_KINDS,
}

# Devices that only the compensation study's candidates use
STUDY_DEVICES = {
    "RZ1": RESISTOR_KINDS,
    "CZ1": CAPACITOR_KINDS,
    "RZ2": RESISTOR_KINDS,
    "CZ2": CAPACITOR_KINDS,
    "MA": ("sg13_hv_pmos",),
    "RA": ("rppd",),
}

# Devices that a sizing file holds: the error amplifier's
SIZED_DEVICES = ("MB", "MF", "M1", "M2", "MT", "MBD", "ML1", "ML2", "MO1", "MO2", "MND", "MNO", "MZ", "RZ", "CZ")

# Smallest drawn sizes of the kit's generators, in um
MINIMUM_LENGTH_UM = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.40, "rhigh": 0.96, "rppd": 0.50}
MINIMUM_WIDTH_UM = {"sg13_hv_nmos": 0.30, "sg13_hv_pmos": 0.30, "rhigh": 0.50, "rppd": 0.50}
MINIMUM_PLATE_UM = 1.14

# Sense ratio of MP to MS, set by finger count
SENSE_RATIO = 400


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str
    fingers: int
    finger_width_um: float
    length_um: float

    @property
    def width_um(self):
        return self.fingers * self.finger_width_um


@dataclass(frozen=True)
class Resistor:
    name: str
    kind: str
    width_um: float
    length_um: float
    segments: int


@dataclass(frozen=True)
class Capacitor:
    name: str
    kind: str
    width_um: float
    length_um: float


@dataclass(frozen=True)
class Design:
    name: str
    path: Path
    vref_v: float
    ibias_a: float
    devices: dict

    def __getitem__(self, name):
        return self.devices[name]


def _number(path, where, table, key, kind):
    # Read one positive number of the wanted type
    if key not in table:
        raise DesignError(f"{path}: {where} has no '{key}'")
    value = table[key]
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise DesignError(f"{path}: {where}.{key} = {value!r} is not a whole number")
    else:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(f"{path}: {where}.{key} = {value!r} is not a number")
        value = float(value)
        if not math.isfinite(value):
            raise DesignError(f"{path}: {where}.{key} = {value!r} is not finite")
    if value <= 0:
        raise DesignError(f"{path}: {where}.{key} = {value!r} must be above zero")
    return value


def _device(path, name, table, kinds):
    # Build one device record and check its sizes
    where = f"device.{name}"
    if not isinstance(table, dict):
        raise DesignError(f"{path}: {where} is not a table")
    kind = table.get("kind")
    if kind not in kinds:
        raise DesignError(f"{path}: {where}.kind = {kind!r}, expected one of {', '.join(kinds)}")
    if kind in MOS_KINDS:
        allowed = {"kind", "fingers", "finger_width_um", "length_um"}
        device = Mos(name, kind,
                     _number(path, where, table, "fingers", int),
                     _number(path, where, table, "finger_width_um", float),
                     _number(path, where, table, "length_um", float))
        width, length = device.finger_width_um, device.length_um
    elif kind in RESISTOR_KINDS:
        allowed = {"kind", "width_um", "length_um", "segments"}
        device = Resistor(name, kind,
                          _number(path, where, table, "width_um", float),
                          _number(path, where, table, "length_um", float),
                          _number(path, where, table, "segments", int))
        width, length = device.width_um, device.length_um
    else:
        allowed = {"kind", "width_um", "length_um"}
        device = Capacitor(name, kind,
                           _number(path, where, table, "width_um", float),
                           _number(path, where, table, "length_um", float))
        for key in ("width_um", "length_um"):
            if table[key] < MINIMUM_PLATE_UM:
                raise DesignError(f"{path}: {where}.{key} = {table[key]} is below the kit's {MINIMUM_PLATE_UM} um")
        width = length = None
    unknown = sorted(set(table) - allowed)
    if unknown:
        raise DesignError(f"{path}: {where} has unknown keys {', '.join(unknown)}")
    if width is not None:
        if width < MINIMUM_WIDTH_UM[kind] - 1e-9:
            raise DesignError(f"{path}: {where} width {width} um is below the kit's {MINIMUM_WIDTH_UM[kind]} um")
        if length < MINIMUM_LENGTH_UM[kind] - 1e-9:
            raise DesignError(f"{path}: {where} length {length} um is below the kit's {MINIMUM_LENGTH_UM[kind]} um")
    return device


def _same_finger(path, unit, copy, ratio):
    # Check a mirror drawn as repeated unit fingers
    if (copy.finger_width_um, copy.length_um) != (unit.finger_width_um, unit.length_um):
        raise DesignError(f"{path}: {copy.name} must repeat the unit finger of {unit.name} "
                          f"({unit.finger_width_um} um by {unit.length_um} um)")
    if copy.fingers != ratio * unit.fingers:
        raise DesignError(f"{path}: {copy.name} has {copy.fingers} fingers, "
                          f"expected {ratio} x {unit.fingers} of {unit.name}")


def _check_ratios(path, devices):
    # Keep the ratios that the architecture fixes
    _same_finger(path, devices["MS"], devices["MP"], SENSE_RATIO)
    for unit, copy in (("ML1", "MO1"), ("ML2", "MO2")):
        _same_finger(path, devices[unit], devices[copy], 4)

    # Let the floor be any whole multiple of ML1
    unit, floor = devices["ML1"], devices["MF"]
    _same_finger(path, unit, floor, max(1, round(floor.fingers / unit.fingers)))
    for unit, copy in (("ML1", "ML2"), ("MBD", "MT"), ("MND", "MNO"), ("M1", "M2")):
        _same_finger(path, devices[unit], devices[copy], 1)
    r1, r2 = devices["R1"], devices["R2"]
    if (r1.width_um, r1.length_um) != (r2.width_um, r2.length_um) or r2.segments != 2 * r1.segments:
        raise DesignError(f"{path}: R2 must be two units equal to R1 (same segment size, twice the segments)")
    if devices["MB"].width_um < 20.0:
        raise DesignError(f"{path}: MB is {devices['MB'].width_um} um wide, the architecture asks 20 um or more")


# Read one TOML file
def _read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such {what}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None
    return data


# Read a design input with its sizing file
def read(path, sizing=None):
    """Return the TOML data of a design input with the device tables of its sizing file added.

    The sizing file is the one that design.sizing names, relative to the
    design input's folder, or sizing if given. It may hold only the error
    amplifier's devices, and none that the design input holds itself.
    """
    path = Path(path)
    data = _read_toml(path, "design input")
    header = data.get("design")
    named = header.get("sizing") if isinstance(header, dict) else None
    if sizing is None and named is None:
        return data
    if sizing is None and not isinstance(named, str):
        raise DesignError(f"{path}: design.sizing = {named!r} is not a path")
    sizing_path = Path(sizing) if sizing is not None else path.parent / named
    sized = _read_toml(sizing_path, "sizing file")
    tables = sized.get("device") if isinstance(sized, dict) else None
    if not isinstance(tables, dict) or not tables:
        raise DesignError(f"{sizing_path}: no [device.*] tables")
    outside = sorted(set(tables) - set(SIZED_DEVICES))
    if outside:
        raise DesignError(f"{sizing_path}: sizes {', '.join(outside)}, which the design input keeps")
    devices = data.setdefault("device", {})
    if not isinstance(devices, dict):
        raise DesignError(f"{path}: device is not a table")
    twice = sorted(set(tables) & set(devices))
    if twice:
        raise DesignError(f"{path} and {sizing_path} both size {', '.join(twice)}")
    devices.update(tables)
    return data


def load(path, sizing=None):
    """Read and check a design input with its sizing file; raise DesignError on any fault."""
    return check(read(path, sizing), path)


def check(data, path):
    """Check the TOML data of a design input read from path; raise DesignError on any fault."""
    path = Path(path)
    if not isinstance(data, dict):
        raise DesignError(f"{path}: not a TOML table")
    header = data.get("design")
    if not isinstance(header, dict):
        raise DesignError(f"{path}: no [design] table")
    name = header.get("name")
    if not isinstance(name, str) or not name:
        raise DesignError(f"{path}: design.name is missing")
    vref = _number(path, "design", header, "vref_v", float)
    ibias = _number(path, "design", header, "ibias_a", float)

    tables = data.get("device")
    if not isinstance(tables, dict):
        raise DesignError(f"{path}: no [device.*] tables")
    missing = [name for name in LDO_DEVICES if name not in tables]
    if missing:
        raise DesignError(f"{path}: missing devices {', '.join(missing)}")
    known = LDO_DEVICES | STUDY_DEVICES
    extra = sorted(set(tables) - set(known))
    if extra:
        raise DesignError(f"{path}: devices not in the device table: {', '.join(extra)}")

    devices = {name: _device(path, name, tables[name], known[name]) for name in known if name in tables}
    _check_ratios(path, devices)
    return Design(name, path, vref, ibias, devices)
