"""Sign-off configuration readers

Reads the sign-off configuration (signoff/ldo.toml and its include) into
benches, corners, [[spec]] rows and kits, and finds the kit below
$PDK_ROOT. The study, the table sweep and the agreement check read the
configuration through these functions, which raise ConfigError; each caller
gives the message its own error class. Paths in the configuration are
relative to the project's root.
"""

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Kit files, below $PDK_ROOT
DEFAULT_PDK_ROOT = "/opt/pdk"
KIT = "ihp-sg13g2"
MODELS = "libs.tech/ngspice/models"
SPICEINIT = "libs.tech/ngspice/.spiceinit"

# Names that become folder and file names
NAME = re.compile(r"[A-Za-z0-9_][\w.+-]*")


class ConfigError(Exception):
    """A configuration, TOML file or kit that cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Bench:
    """One [[bench]]: a deck with its post script, or a command that signoff runs in place of a deck."""

    name: str
    deck: Path
    post: str
    command: str = ""


@dataclass(frozen=True)
class Row:
    """One [[spec]] row; at holds (parameter, values) pairs in the row's order."""

    name: str
    bench: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    at: tuple = ()
    corners: tuple = None

    @property
    def keys(self):
        return tuple(key for key, _ in self.at)


@dataclass
class Config:
    path: Path
    benches: dict
    corners: dict
    rows: dict
    kits: tuple = ()


# Read one TOML file
def read_toml(path, what):
    """Return the data of a TOML file, or raise ConfigError naming it."""
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: no such {what}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConfigError(f"{path}: not valid TOML ({error})") from None


# Refuse keys a table may not hold
def refuse_unknown(path, where, table, allowed):
    unknown = sorted(set(table) - set(allowed))
    if unknown:
        raise ConfigError(f"{path}: {where} has unknown keys {', '.join(unknown)}; "
                          f"allowed: {', '.join(sorted(allowed))}")


# Read one string
def text_of(path, where, table, key, default=None):
    if key not in table and default is None:
        raise ConfigError(f"{path}: {where} has no '{key}'")
    value = table.get(key, default)
    if not isinstance(value, str) or not value:
        raise ConfigError(f"{path}: {where}.{key} = {value!r} is not a string")
    return value


# Read one number
def number_of(path, where, table, key, default=None):
    if key not in table and default is None:
        raise ConfigError(f"{path}: {where} has no '{key}'")
    value = table.get(key, default)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ConfigError(f"{path}: {where}.{key} = {value!r} is not a number")
    return value


# Read a list of names
def names_of(path, where, table, key):
    value = table.get(key, [])
    if not isinstance(value, list) or not all(isinstance(name, str) and name for name in value):
        raise ConfigError(f"{path}: {where}.{key} must be a list of names")
    if len(set(value)) != len(value):
        raise ConfigError(f"{path}: {where}.{key} names something twice")
    return value


# Read the sign-off configuration and its include
def load_config(path):
    """Return the benches, corners, raw [[spec]] rows and kits of a sign-off configuration."""
    path = Path(path)
    data = read_toml(path, "sign-off configuration")
    include = data.get("include", [])
    includes = [include] if isinstance(include, str) else include
    if not isinstance(includes, list) or not all(isinstance(name, str) for name in includes):
        raise ConfigError(f"{path}: include must be a path or a list of paths")
    files = [(path, data)] + [(ROOT / name, read_toml(ROOT / name, f"include of {path}")) for name in includes]

    # Gather the tables of every file
    benches, corners, rows, kits = {}, {}, {}, []
    for origin, table in files:
        if "kit" in table and table["kit"] not in kits:
            kits.append(table["kit"])
        for entry in table.get("bench", []):
            bench = load_bench(origin, entry)
            if bench.name in benches:
                raise ConfigError(f"{origin}: bench {bench.name} is defined twice")
            benches[bench.name] = bench
        for entry in table.get("corner", []):
            corner = load_corner(origin, entry)
            if corner.name in corners:
                raise ConfigError(f"{origin}: corner {corner.name} is defined twice")
            corners[corner.name] = corner
        for entry in table.get("spec", []):
            name = text_of(origin, "a [[spec]] row", entry, "name")
            if name in rows:
                raise ConfigError(f"{origin}: row {name} is defined twice")
            rows[name] = (origin, entry)
    if not corners:
        raise ConfigError(f"{path}: no [[corner]] tables, here or in its include")
    return Config(path, benches, corners, rows, tuple(kits))


# Read one [[bench]]
def load_bench(path, entry):
    if not isinstance(entry, dict):
        raise ConfigError(f"{path}: a [[bench]] is not a table")
    name = text_of(path, "a [[bench]]", entry, "name")
    if "command" in entry:
        return Bench(name, None, "", text_of(path, f"bench {name}", entry, "command"))
    deck = ROOT / text_of(path, f"bench {name}", entry, "deck")
    post = entry.get("post", "")
    if not isinstance(post, str):
        raise ConfigError(f"{path}: bench {name}.post must be a command line")
    return Bench(name, deck, post)


# Read one [[corner]]
def load_corner(path, entry):
    if not isinstance(entry, dict):
        raise ConfigError(f"{path}: a [[corner]] is not a table")
    name = text_of(path, "a [[corner]]", entry, "name")
    where = f"corner {name}"
    if not NAME.fullmatch(name):
        raise ConfigError(f"{path}: corner name {name!r} must be letters, digits and _ . + -")
    return Corner(name,
                  text_of(path, where, entry, "process"),
                  text_of(path, where, entry, "res", "typ"),
                  text_of(path, where, entry, "cap", "typ"),
                  number_of(path, where, entry, "vdd"),
                  number_of(path, where, entry, "temp"))


# Read one chosen [[spec]] row
def load_row(config, name):
    """Return the Row of a [[spec]] row of the configuration."""
    path, entry = config.rows[name]
    where = f"row {name}"

    # Split the figure into bench and name
    figure = entry.get("figure")
    bench, _, figure_name = figure.partition(".") if isinstance(figure, str) else ("", "", "")
    if bench not in config.benches or not re.fullmatch(r"\w+", figure_name):
        raise ConfigError(f"{path}: {where}: figure {figure!r} is not BENCH.NAME of a [[bench]] "
                          f"({', '.join(config.benches)})")

    # Read the limits
    limits = [number_of(path, where, entry, key) if key in entry else None for key in ("min", "max")]
    unit = str(entry.get("unit", ""))

    # Read the grid, each value a scalar or a list
    at = entry.get("at", {})
    if not isinstance(at, dict):
        raise ConfigError(f"{path}: {where}.at must be a table")
    grid = []
    for key, values in at.items():
        values = values if isinstance(values, list) else [values]
        if not re.fullmatch(r"[A-Za-z]\w*", key) or not values or not all(
                isinstance(value, (int, float, str)) and not isinstance(value, bool) for value in values):
            raise ConfigError(f"{path}: {where}.at.{key} = {at[key]!r} is not a parameter with values")
        grid.append((key, tuple(values)))

    # Keep the row's own corners
    corners = None
    if "corners" in entry:
        corners = tuple(names_of(path, where, entry, "corners"))
        unknown = [corner for corner in corners if corner not in config.corners]
        if unknown:
            raise ConfigError(f"{path}: {where}.corners names unknown corners {', '.join(unknown)}")
    return Row(name, bench, figure_name, limits[0], limits[1], unit, tuple(grid), corners)


# Find the kit
def pdk_root():
    """Return $PDK_ROOT as an absolute path, with the kit's .spiceinit checked."""
    root = Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT).absolute()
    if not (root / KIT / SPICEINIT).is_file():
        raise ConfigError(f"{root / KIT / SPICEINIT}: missing; set PDK_ROOT to the kit's parent folder")
    return root
