"""Sizing specification and sizing file"""

import dataclasses
import math
import numbers
from dataclasses import dataclass, field
from pathlib import Path

from nitsize import config
from nitsize import design as design_input

SPECIFICATION_KEYS = {"sizing", "guard", "limit", "mismatch", "group", "device", "start"}
SIZING_KEYS = {"design", "config", "output", "settle_crossovers", "seed", "trials", "startup_trials", "tables",
               "parasitics", "drawn", "rounds"}
GUARD_KEYS = {"pm_deg", "psrr_100hz_db", "settle_pct", "undershoot_mv", "vout_mv", "iq_ua"}
LIMIT_KEYS = {"saturation_v", "offset_sigmas"}
MISMATCH_KEYS = {"devices", "sigmas", "reach_deg"}
GROUP_KEYS = {"unit", "copies", "ratio", "unit_current_a", "density_a_per_um", "lengths_um", "finger_width_um"}

# Devices that the search sizes alone, and the keys each takes
SINGLE_DEVICES = {
    "MB": {"kind", "fingers", "finger_width_um", "length_um"},
    "MZ": {"kind", "finger_widths_um", "lengths_um"},
    "RZ": {"kind", "width_um", "length_um", "segments"},
    "CZ": {"kind", "side_um"},
}

# Search table of a search on the schematic's form of the model
NO_TABLE = "none"

# Grids of drawn sizes: finger widths and capacitor sides
FINGER_GRID_UM = 0.05
SIDE_GRID_UM = 0.1


class SizingError(Exception):
    """A sizing specification or sizing file that is missing, garbled or inconsistent."""


@dataclass(frozen=True)
class Group:
    """A matched group: the unit device, its copies and the ranges of its variables."""

    name: str
    unit: str
    copies: dict
    ratio: dict
    unit_current_a: float
    density: tuple
    lengths: tuple
    finger_width: tuple

    @property
    def devices(self):
        return (self.unit, *self.copies, *self.ratio)


@dataclass(frozen=True)
class Specification:
    """What the search varies and asks, read from a sizing specification."""

    path: Path
    design: Path
    config: Path
    output: Path
    settle_crossovers: Path
    tables: Path
    parasitics: Path    # None where the search runs on the schematic's form
    drawn: Path
    rounds: int
    seed: int
    trials: int
    startup_trials: int
    guard: dict
    limit: dict
    mismatch: dict
    groups: dict
    singles: dict = field(default_factory=dict)
    start: dict = field(default_factory=dict)

    @property
    def sized_devices(self):
        names = [name for group in self.groups.values() for name in group.devices]
        return tuple(names + list(self.singles))


# Read a list of numbers, each above zero
def _numbers(path, where, value, count=None, whole=False):
    kind = int if whole else (int, float)
    if (not isinstance(value, list) or not value or (count and len(value) != count)
            or not all(isinstance(item, kind) and not isinstance(item, bool) and math.isfinite(item) and item > 0
                       for item in value)):
        shape = f"a list of {count}" if count else "a list of"
        raise SizingError(f"{path}: {where} = {value!r} is not {shape} {'whole ' if whole else ''}numbers above zero")
    return tuple(value) if whole else tuple(float(item) for item in value)


# Read a range [low, high]
def _range(path, where, value, whole=False):
    low, high = _numbers(path, where, value, 2, whole)
    if not low < high:
        raise SizingError(f"{path}: {where} = {value!r} does not rise")
    return low, high


# Read one number of zero or more, or above zero
def _number(path, where, table, key, whole=False, positive=False):
    if key not in table:
        raise SizingError(f"{path}: {where} has no '{key}'")
    value = table[key]
    kind = int if whole else (int, float)
    if (isinstance(value, bool) or not isinstance(value, kind) or not math.isfinite(value) or value < 0
            or (positive and value == 0)):
        bound = "above zero" if positive else "of zero or more"
        raise SizingError(f"{path}: {where}.{key} = {value!r} is not a {'whole ' if whole else ''}number {bound}")
    return value


# Refuse keys that the reader does not know
def _refuse_unknown(path, where, table, allowed):
    if not isinstance(table, dict):
        raise SizingError(f"{path}: {where} is not a table")
    unknown = sorted(set(table) - allowed)
    if unknown:
        raise SizingError(f"{path}: {where} has unknown keys {', '.join(unknown)}")


# Read one matched group
def _group(path, name, table):
    where = f"group.{name}"
    _refuse_unknown(path, where, table, GROUP_KEYS)
    unit = table.get("unit")
    if unit not in design_input.LDO_DEVICES:
        raise SizingError(f"{path}: {where}.unit = {unit!r} is not a device of the LDO")
    copies, ratio = table.get("copies", {}), table.get("ratio", {})
    for key, entries, whole_range in (("copies", copies, False), ("ratio", ratio, True)):
        if not isinstance(entries, dict):
            raise SizingError(f"{path}: {where}.{key} is not a table")
        for device, value in entries.items():
            if device not in design_input.LDO_DEVICES:
                raise SizingError(f"{path}: {where}.{key} names {device!r}, not a device of the LDO")
            if whole_range:
                _range(path, f"{where}.ratio.{device}", value, whole=True)
            elif isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise SizingError(f"{path}: {where}.copies.{device} = {value!r} is not a whole ratio of 1 or more")
    lengths = _numbers(path, f"{where}.lengths_um", table.get("lengths_um"))
    if list(lengths) != sorted(set(lengths)):
        raise SizingError(f"{path}: {where}.lengths_um must rise without repeats")
    return Group(name, unit, dict(copies), {device: tuple(value) for device, value in ratio.items()},
                 _number(path, where, table, "unit_current_a", positive=True),
                 _range(path, f"{where}.density_a_per_um", table.get("density_a_per_um")), lengths,
                 _range(path, f"{where}.finger_width_um", table.get("finger_width_um")))


# Read one device that the search sizes alone
def _single(path, name, table):
    where = f"device.{name}"
    _refuse_unknown(path, where, table, SINGLE_DEVICES[name])
    kinds = design_input.LDO_DEVICES[name]
    if table.get("kind") not in kinds:
        raise SizingError(f"{path}: {where}.kind = {table.get('kind')!r}, expected one of {', '.join(kinds)}")
    entry = {"kind": table["kind"]}
    if name == "MB":
        entry.update(fingers=_range(path, f"{where}.fingers", table.get("fingers"), whole=True),
                     finger_width_um=_number(path, where, table, "finger_width_um", positive=True),
                     length_um=_number(path, where, table, "length_um", positive=True))
    elif name == "MZ":
        entry.update(finger_widths_um=_numbers(path, f"{where}.finger_widths_um", table.get("finger_widths_um")),
                     lengths_um=_numbers(path, f"{where}.lengths_um", table.get("lengths_um")))
    elif name == "RZ":
        entry.update(width_um=_number(path, where, table, "width_um", positive=True),
                     length_um=_number(path, where, table, "length_um", positive=True),
                     segments=_range(path, f"{where}.segments", table.get("segments"), whole=True))
    else:
        entry.update(side_um=_range(path, f"{where}.side_um", table.get("side_um")))
    return entry


# Read the threshold shifts of the margin
def _mismatch(path, table):
    """Return {devices, sigmas, reach_deg} of the [mismatch] table: whose gates shift, by how many sigmas."""
    if table is None:
        raise SizingError(f"{path}: no [mismatch] table")
    _refuse_unknown(path, "mismatch", table, MISMATCH_KEYS)
    names = table.get("devices")
    transistors = [name for name, kinds in design_input.LDO_DEVICES.items() if set(kinds) <= set(design_input.MOS_KINDS)]
    if (not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names)
            or len(set(names)) != len(names)):
        raise SizingError(f"{path}: mismatch.devices = {names!r} is not a list of distinct device names")
    unknown = [name for name in names if name not in transistors]
    if unknown:
        raise SizingError(f"{path}: mismatch.devices names {', '.join(unknown)}, which are not the LDO's transistors")
    return {"devices": tuple(names), "sigmas": float(_number(path, "mismatch", table, "sigmas", positive=True)),
            "reach_deg": float(_number(path, "mismatch", table, "reach_deg", positive=True))}


# Read the sizing specification
def load_specification(path):
    """Return the Specification of a sizing specification file; raise SizingError on any fault."""
    path = Path(path)
    try:
        data = config.read_toml(path, "sizing specification")
    except config.ConfigError as error:
        raise SizingError(str(error)) from None
    _refuse_unknown(path, "the file", data, SPECIFICATION_KEYS)
    header = data.get("sizing")
    if not isinstance(header, dict):
        raise SizingError(f"{path}: no [sizing] table")
    _refuse_unknown(path, "sizing", header, SIZING_KEYS)
    paths = {}
    for key in ("design", "config", "output", "settle_crossovers", "tables", "parasitics", "drawn"):
        value = header.get(key)
        if not isinstance(value, str) or not value:
            raise SizingError(f"{path}: sizing.{key} is not a path")
        paths[key] = None if key == "parasitics" and value == NO_TABLE else Path(value)
    seed = _number(path, "sizing", header, "seed", whole=True)
    trials = _number(path, "sizing", header, "trials", whole=True)
    startup = _number(path, "sizing", header, "startup_trials", whole=True)
    rounds = _number(path, "sizing", header, "rounds", whole=True, positive=True)
    if not 1 <= startup <= trials:
        raise SizingError(f"{path}: sizing.startup_trials = {startup} must lie between 1 and the {trials} trials")

    # Read the guard bands and the limits of the sizing's own
    guard, limit = data.get("guard", {}), data.get("limit", {})
    _refuse_unknown(path, "guard", guard, GUARD_KEYS)
    _refuse_unknown(path, "limit", limit, LIMIT_KEYS)
    guard = {key: float(_number(path, "guard", guard, key)) for key in sorted(GUARD_KEYS)}
    limit = {key: float(_number(path, "limit", limit, key)) for key in sorted(LIMIT_KEYS)}
    mismatch = _mismatch(path, data.get("mismatch"))

    # Read the groups and the single devices
    groups = data.get("group")
    if not isinstance(groups, dict) or not groups:
        raise SizingError(f"{path}: no [group.*] tables")
    groups = {name: _group(path, name, table) for name, table in groups.items()}
    singles = data.get("device", {})
    if not isinstance(singles, dict) or set(singles) != set(SINGLE_DEVICES):
        raise SizingError(f"{path}: the [device.*] tables must be exactly {', '.join(SINGLE_DEVICES)}")
    singles = {name: _single(path, name, singles[name]) for name in SINGLE_DEVICES}
    specification = Specification(path, paths["design"], paths["config"], paths["output"],
                                  paths["settle_crossovers"], paths["tables"], paths["parasitics"], paths["drawn"],
                                  rounds, seed, trials, startup, guard, limit,
                                  mismatch, groups, singles)
    names = specification.sized_devices
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SizingError(f"{path}: devices sized twice: {', '.join(repeated)}")
    unsized = [name for name in design_input.SIZED_DEVICES if name not in names]
    if unsized or set(names) - set(design_input.SIZED_DEVICES):
        raise SizingError(f"{path}: the groups and devices must size exactly {', '.join(design_input.SIZED_DEVICES)}; "
                          f"unsized {', '.join(unsized) or 'none'}, outside "
                          f"{', '.join(sorted(set(names) - set(design_input.SIZED_DEVICES))) or 'none'}")
    start = data.get("start", {})
    if not isinstance(start, dict):
        raise SizingError(f"{path}: start is not a table")
    return dataclasses.replace(specification, start=_start(path, specification, start))


# List every variable with its allowed values or range
def variables(specification):
    """Return {variable: ("range", low, high) or ("list", values) or ("whole", low, high)}."""
    found = {}
    for group in specification.groups.values():
        found[f"{group.name}.density"] = ("range", *group.density)
        found[f"{group.name}.length"] = ("list", group.lengths)
        for device, (low, high) in group.ratio.items():
            found[f"{group.name}.{device}"] = ("whole", low, high)
    singles = specification.singles
    found["MB.fingers"] = ("whole", *singles["MB"]["fingers"])
    found["MZ.finger_width"] = ("list", singles["MZ"]["finger_widths_um"])
    found["MZ.length"] = ("list", singles["MZ"]["lengths_um"])
    found["RZ.segments"] = ("whole", *singles["RZ"]["segments"])
    found["CZ.side"] = ("range", *singles["CZ"]["side_um"])
    return found


# Read the first trial's choice
def _start(path, specification, start):
    """Return the start choice checked against every variable's values, or {} when none is given."""
    if not start:
        return {}
    known = variables(specification)
    missing, unknown = sorted(set(known) - set(start)), sorted(set(start) - set(known))
    if missing or unknown:
        raise SizingError(f"{path}: start must give every variable once; missing {', '.join(missing) or 'none'}, "
                          f"unknown {', '.join(unknown) or 'none'}")
    for name, value in start.items():
        shape = known[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(f"{path}: start.{name} = {value!r} is not a number")
        if shape[0] == "list" and value not in shape[1]:
            raise SizingError(f"{path}: start.{name} = {value} is not one of {list(shape[1])}")
        if shape[0] == "whole" and (not isinstance(value, int) or not shape[1] <= value <= shape[2]):
            raise SizingError(f"{path}: start.{name} = {value} is not a whole number from {shape[1]} to {shape[2]}")
        if shape[0] == "range" and not shape[1] <= value <= shape[2]:
            raise SizingError(f"{path}: start.{name} = {value} lies outside {shape[1]} to {shape[2]}")
    return dict(start)


# Round a group's width into unit fingers
def unit_fingers(width_um, finger_width):
    """Return (fingers, finger width) of a unit device: the least even count, at least two, within the limits.

    The finger width is snapped to the drawing grid and held inside the
    group's limits, so the drawn width may differ a little from the asked.
    """
    narrowest, widest = finger_width
    fingers = 2
    while width_um / fingers > widest + 1e-9:
        fingers += 2
    width = round(width_um / fingers / FINGER_GRID_UM) * FINGER_GRID_UM
    width = min(max(width, narrowest), widest)
    return fingers, round(width, 4)


# Turn a choice of the variables into device tables
def device_tables(specification, choice):
    """Return {device: TOML table} of every sized device for a choice {variable: value}.

    The variables are named GROUP.density, GROUP.length and GROUP.DEVICE
    (the ratio of a device whose ratio the search chooses), and MB.fingers,
    MZ.finger_width, MZ.length, RZ.segments and CZ.side.
    """
    tables = {}
    for group in specification.groups.values():
        width = group.unit_current_a / choice[f"{group.name}.density"]
        fingers, finger_width = unit_fingers(width, group.finger_width)
        length = choice[f"{group.name}.length"]
        ratios = {group.unit: 1, **group.copies,
                  **{device: choice[f"{group.name}.{device}"] for device in group.ratio}}
        for device, ratio in ratios.items():
            tables[device] = {"kind": design_input.LDO_DEVICES[device][0], "fingers": ratio * fingers,
                              "finger_width_um": finger_width, "length_um": length}
    mb, mz, rz, cz = (specification.singles[name] for name in ("MB", "MZ", "RZ", "CZ"))
    tables["MB"] = {"kind": mb["kind"], "fingers": choice["MB.fingers"], "finger_width_um": mb["finger_width_um"],
                    "length_um": mb["length_um"]}
    tables["MZ"] = {"kind": mz["kind"], "fingers": 1, "finger_width_um": choice["MZ.finger_width"],
                    "length_um": choice["MZ.length"]}
    tables["RZ"] = {"kind": rz["kind"], "width_um": rz["width_um"], "length_um": rz["length_um"],
                    "segments": choice["RZ.segments"]}
    side = round(round(choice["CZ.side"] / SIDE_GRID_UM) * SIDE_GRID_UM, 4)
    tables["CZ"] = {"kind": cz["kind"], "width_um": side, "length_um": side}
    return tables


# Find the error amplifier's area
def area(tables):
    """Return {transistors, resistor, capacitor, total} in um2 of sized device tables.

    Transistors count W x L, the resistor its segments' drawn width times
    length, the capacitor its plate.
    """
    parts = {"transistors": 0.0, "resistor": 0.0, "capacitor": 0.0}
    for table in tables.values():
        if table["kind"] in design_input.MOS_KINDS:
            parts["transistors"] += table["fingers"] * table["finger_width_um"] * table["length_um"]
        elif table["kind"] in design_input.RESISTOR_KINDS:
            parts["resistor"] += table["segments"] * table["width_um"] * table["length_um"]
        else:
            parts["capacitor"] += table["width_um"] * table["length_um"]
    parts["total"] = sum(parts.values())
    return parts


# Write a number as TOML without float noise
def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, numbers.Integral):
        return str(int(value))
    if isinstance(value, numbers.Real):
        text = f"{float(value):.6g}"
        return text if any(mark in text for mark in ".en") else text + ".0"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise SizingError(f"cannot write {value!r} to TOML")


# Write an inline table
def inline(table):
    return "{" + ", ".join(f"{key} = {toml_value(value)}" for key, value in table.items()) + "}"


# Write the sizing file's text
def sizing_text(specification, tables, record):
    """Return the text of the sizing file: its header, the search's record and the device tables.

    record holds the search's figures: the winning trial, its area, its
    choice of the variables and its predicted figures.
    """
    lines = [
        "# LDO error amplifier sizing",
        "#",
        "# Generated by `python -m nitsize size` (nitsize/optimiser.py) from",
        f"# {specification.path.as_posix()}; do not edit, run the command again.",
        "# The design input names this file and keeps every size that the search",
        "# does not choose. The predicted figures are the loop model's worst over",
        "# the crossings of the tables' corners, passive extremes and rails, and",
        "# those marked _corners its worst over the five corners alone.",
        "",
        "[sizing]",
        f"specification = {toml_value(specification.path.as_posix())}",
        f"seed = {specification.seed}",
        f"trials = {specification.trials}",
        f"startup_trials = {specification.startup_trials}",
        f"parasitics = {toml_value(specification.parasitics.as_posix() if specification.parasitics else NO_TABLE)}",
        f"winner = {record['trial']}",
        f"guard = {inline(specification.guard)}",
        f"mismatch = {inline(specification.mismatch)}",
        f"area_um2 = {inline(record['area'])}",
        "",
        "[sizing.choice]",
    ]
    for name, value in record["choice"].items():
        exact = repr(float(value)) if isinstance(value, float) else toml_value(value)
        lines.append(f"{toml_value(name)} = {exact}")
    lines += ["", "[sizing.predicted]"]
    for name, value in record["predicted"].items():
        lines.append(f"{name} = {toml_value(value)}")
    for name, table in tables.items():
        lines += ["", f"[device.{name}]"] + [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"
