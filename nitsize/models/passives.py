"""Kit passives at a corner"""

import ast
import math
import os
import re
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

# Kit files, below $PDK_ROOT
DEFAULT_PDK_ROOT = "/opt/pdk"
KIT = "ihp-sg13g2"
MODELS = "libs.tech/ngspice/models"
R3_SOURCE = "libs.tech/verilog-a/r3_cmc/r3_cmc.va"
R3_MACROS = "libs.tech/verilog-a/r3_cmc/r3_cmc_macros.include"
RESISTOR_CORNERS = "cornerRES.lib"
CAPACITOR_CORNERS = "cornerCAP.lib"

# Devices and corners that the reader covers
RESISTOR_KINDS = ("rhigh", "rppd")
CAPACITOR_KINDS = ("cap_cmim",)
CORNERS = ("typ", "bcs", "wcs")

# Nominal temperature of ngspice (option tnom) for a capacitor model without TNOM
SIMULATOR_TNOM_C = 27.0

# R3_CMC parameters of the low-field evaluation, defaults read from the kit's source
R3_PARAMETERS = ("shrink", "scale", "w", "l", "wd", "c1", "c2", "a1", "p1", "a2", "p2", "trise", "xw", "nwxw", "wexw",
                 "fdrw", "fdxwinf", "xl", "xlw", "rsh", "rc", "rcw", "tnom", "tminclip", "tmaxclip", "tc1", "tc2",
                 "tc1l", "tc2l", "tc1w", "tc2w", "tc1wl", "tc2wl", "tc1rc", "tc2rc", "ca", "cp")

# R3_CMC parameters whose effects the low-field evaluation leaves out; each must be zero
UNMODELLED = ("cja", "cjp", "isa", "isp", "sw_mman", "nsig_rsh", "nsig_w", "nsig_l")

# SPICE numbers and their scale suffixes
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|mil|[tgkmunpfa])?[a-z]*")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# Assignments name=value; a comparison such as a>=b is not one
ASSIGNMENT = re.compile(r"(?<![<>=!])\b([a-z_]\w*)\s*=(?!=)")

# Functions and constants that an expression may use
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "log10": math.log10,
             "abs": abs, "min": min, "max": max, "pow": math.pow, "pi": math.pi}

# Globals of every evaluation, without Python's built-ins
NAMESPACE = {"__builtins__": {}, **FUNCTIONS}

# Characters that an expression may hold, once its numbers are written out
STRAY = re.compile(r"[^\w\s.+\-*/()<>=!,]")

# Syntax that an expression may use
ALLOWED_NODES = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Compare, ast.BoolOp, ast.Call, ast.Name, ast.Load,
                 ast.Constant, ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd, ast.Not,
                 ast.Gt, ast.GtE, ast.Lt, ast.LtE, ast.Eq, ast.NotEq, ast.And, ast.Or)

# Model cards: .model name type parameters
MODEL_CARD = re.compile(r"^\.model\s+(\S+)\s+(\w+)(.*)$", re.IGNORECASE)

# R3_CMC parameter declarations: `MPRcc( name, default, ...
DECLARATION = re.compile(r"^`(?:MP|IP)\w+\(\s*(\w+)\s*,\s*([^,]+?)\s*,", re.MULTILINE)
SIMPARAM = re.compile(r'^`define\s+(\w+)\s+\$simparam\(\s*"\w+"\s*,\s*([^)\s]+)\s*\)', re.MULTILINE)


class PassiveError(Exception):
    """A kit, corner, model parameter or device kind that the reader cannot evaluate."""


class Segment(NamedTuple):
    """One resistor segment: its resistance and the capacitance of each end to the bulk."""
    ohms: float
    end_farads: float


class Statement(NamedTuple):
    """One logical line of a model file, continuations joined."""
    path: Path
    line: int
    text: str


class Element(NamedTuple):
    """A device line: name, nodes and model, and its assignments in order."""
    statement: Statement
    name: str
    positional: tuple
    assignments: tuple
    conditions: tuple


class Subcircuit(NamedTuple):
    statement: Statement
    name: str
    ports: tuple
    parameters: tuple
    elements: tuple
    models: dict


class Model(NamedTuple):
    statement: Statement
    name: str
    kind: str
    assignments: tuple


class Section(NamedTuple):
    statement: Statement
    name: str
    parameters: tuple
    includes: tuple


class Library(NamedTuple):
    path: Path
    parameters: tuple
    sections: dict
    subcircuits: dict
    models: dict


# Read a model file as logical lines
def statements(path):
    """Return the Statements of a SPICE file, comments dropped and continuations joined."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PassiveError(f"{path}: cannot be read ({error})") from None
    result = []
    for number, raw in enumerate(lines, 1):
        text = raw.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not result:
                raise PassiveError(f"{path}:{number}: continuation line without a statement")
            previous = result[-1]
            result[-1] = previous._replace(text=previous.text + " " + stripped[1:].strip())
            continue
        result.append(Statement(Path(path), number, stripped))
    return result


# Split the assignments of a line from its leading words
def split_assignments(statement, text):
    """Return the words before the first name=value and the (name, expression) pairs, names in lower case."""
    matches = list(ASSIGNMENT.finditer(text.lower()))
    head = text[:matches[0].start()] if matches else text
    pairs = []
    for index, match in enumerate(matches):
        end = matches[index + 1].start() if index + 1 < len(matches) else len(text)
        expression = text[match.end():end].strip()
        if not expression:
            raise PassiveError(f"{where(statement)}: {match.group(1)} has no value")
        pairs.append((match.group(1), expression))
    return head.split(), tuple(pairs)


# Name a statement's place in messages
def where(statement):
    return f"{statement.path}:{statement.line}"


# Parse one library file
@lru_cache(maxsize=None)
def read_library(path):
    """Return the Library of a SPICE file: its .lib sections, sub-circuits and top-level models."""
    path = Path(path)
    if not path.is_file():
        raise PassiveError(f"{path}: missing model file")
    parameters, sections, subcircuits, models = [], {}, {}, {}
    section = subcircuit = None
    branches = []
    for statement in statements(path):
        words = statement.text.split()
        keyword = words[0].lower()

        # Open and close .lib sections
        if keyword == ".lib" and len(words) == 2 and section is None:
            section = {"statement": statement, "name": words[1].lower(), "parameters": [], "includes": []}
        elif keyword == ".endl":
            if section is None:
                raise PassiveError(f"{where(statement)}: .endl without .lib")
            sections[section["name"]] = Section(**{key: tuple(value) if isinstance(value, list) else value
                                                   for key, value in section.items()})
            section = None

        # Open and close sub-circuits
        elif keyword == ".subckt":
            if subcircuit is not None or len(words) < 2:
                raise PassiveError(f"{where(statement)}: unexpected .subckt")
            ports, assignments = split_assignments(statement, " ".join(words[2:]))
            subcircuit = {"statement": statement, "name": words[1].lower(),
                          "ports": tuple(port.lower() for port in ports if port.lower() != "params:"),
                          "parameters": [(statement, name, expression) for name, expression in assignments],
                          "elements": [], "models": {}}
        elif keyword == ".ends":
            if subcircuit is None:
                raise PassiveError(f"{where(statement)}: .ends without .subckt")
            if branches:
                raise PassiveError(f"{where(statement)}: .if without .endif")
            subcircuits[subcircuit["name"]] = Subcircuit(**{key: tuple(value) if isinstance(value, list) else value
                                                            for key, value in subcircuit.items()})
            subcircuit = None

        # Record parameters, includes and models where they stand
        elif keyword == ".param":
            _, assignments = split_assignments(statement, statement.text[len(words[0]):])
            if not assignments:
                raise PassiveError(f"{where(statement)}: .param without an assignment")
            owner = subcircuit if subcircuit is not None else section
            (owner["parameters"] if owner is not None else parameters).extend(
                (statement, name, expression) for name, expression in assignments)
        elif keyword in (".include", ".inc"):
            if section is not None:
                section["includes"].append((statement, words[1].strip("'\"")))
        elif keyword == ".model":
            model = read_model(statement)
            (subcircuit["models"] if subcircuit is not None else models)[model.name] = model

        # Follow .if branches inside a sub-circuit
        elif keyword in (".if", ".elseif", ".else", ".endif"):
            branches = branch(statement, keyword, branches)

        # Keep device lines of sub-circuits
        elif subcircuit is not None and not keyword.startswith("."):
            head, assignments = split_assignments(statement, statement.text)
            if not head:
                raise PassiveError(f"{where(statement)}: device line without a name")
            conditions = branch_conditions(branches)
            subcircuit["elements"].append(Element(statement, head[0].lower(),
                                                  tuple(word.lower() for word in head[1:]), assignments, conditions))
        elif section is not None and keyword == ".lib":
            raise PassiveError(f"{where(statement)}: nested .lib in section {section['name']}")
    if section is not None or subcircuit is not None:
        raise PassiveError(f"{path}: file ends inside a .lib section or .subckt")
    return Library(path, tuple(parameters), sections, subcircuits, models)


# Read a .model card, its parameters bare or in parentheses
def read_model(statement):
    match = MODEL_CARD.match(statement.text)
    if not match:
        raise PassiveError(f"{where(statement)}: .model needs a name and a type")
    rest = match.group(3).strip()
    if rest.startswith("("):
        if not rest.endswith(")"):
            raise PassiveError(f"{where(statement)}: .model opens a parenthesis that it does not close")
        rest = rest[1:-1]
    words, assignments = split_assignments(statement, rest)
    if words:
        raise PassiveError(f"{where(statement)}: cannot parse {' '.join(words)!r} in .model")
    return Model(statement, match.group(1).lower(), match.group(2).lower(), assignments)


# Track the conditions of .if, .elseif and .else
def branch(statement, keyword, branches):
    """Return the stack of open .if chains after one statement.

    Each chain is (earlier, current): the conditions of the chain's earlier
    branches, which must be false, and the current branch's condition, or
    None after .else.
    """
    condition = statement.text[len(keyword):].strip()
    if keyword == ".if":
        return branches + [((), condition)]
    if not branches:
        raise PassiveError(f"{where(statement)}: {keyword} without .if")
    if keyword == ".endif":
        return branches[:-1]
    earlier, current = branches[-1]
    if current is None:
        raise PassiveError(f"{where(statement)}: {keyword} after .else")
    earlier = earlier + (current,)
    return branches[:-1] + [(earlier, condition if keyword == ".elseif" else None)]


# List the conditions under which a line stands, each (expression, wanted)
def branch_conditions(branches):
    conditions = []
    for earlier, current in branches:
        conditions.extend((expression, False) for expression in earlier)
        if current is not None:
            conditions.append((current, True))
    return tuple(conditions)


# Compile one SPICE expression
@lru_cache(maxsize=None)
def compile_expression(text):
    """Return the code object of a SPICE expression, or raise PassiveError."""
    source = text.strip().strip("{}'\"").strip().lower()
    source = source.replace("&&", " and ").replace("||", " or ").replace("^", "**")
    source = re.sub(r"!(?!=)", " not ", source)

    # Write SPICE numbers out in full
    def number(match):
        value = float(match.group(1) + (match.group(2) or ""))
        return repr(value * SUFFIXES.get(match.group(3) or "", 1.0))
    source = NUMBER.sub(number, source)
    stray = STRAY.search(source)
    if stray:
        raise PassiveError(f"cannot parse {text!r}: {stray.group(0)!r} is not SPICE syntax")
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise PassiveError(f"cannot parse {text!r}") from None
    for node in ast.walk(tree):
        if not isinstance(node, ALLOWED_NODES):
            raise PassiveError(f"cannot parse {text!r}: {type(node).__name__} is not SPICE syntax")
        if isinstance(node, ast.Constant) and not isinstance(node.value, (int, float)):
            raise PassiveError(f"cannot parse {text!r}: {node.value!r} is not a number")
        if isinstance(node, ast.Call) and not (isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS):
            raise PassiveError(f"cannot parse {text!r}: unknown function")
    return compile(tree, "<spice>", "eval")


# Evaluate one expression in a scope of parameters
def evaluate(statement, name, text, scope):
    """Return the float value of a parameter's expression, or raise PassiveError naming the parameter."""
    try:
        code = compile_expression(text)
    except PassiveError as error:
        raise PassiveError(f"{where(statement)}: {name}: {error}") from None
    try:
        value = eval(code, NAMESPACE, scope)
    except NameError as error:
        raise PassiveError(f"{where(statement)}: {name} = {text}: {error}") from None
    except (ArithmeticError, TypeError, ValueError) as error:
        raise PassiveError(f"{where(statement)}: {name} = {text} cannot be evaluated ({error})") from None
    value = float(value)
    if not math.isfinite(value):
        raise PassiveError(f"{where(statement)}: {name} = {text} is not finite")
    return value


# Evaluate the parameters of a corner's section
@lru_cache(maxsize=None)
def corner_section(path, prefix, corner):
    """Return the parameters of section PREFIX_CORNER of a corner file and the Libraries it includes."""
    if corner not in CORNERS:
        raise PassiveError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    library = read_library(path)
    name = f"{prefix}_{corner}"
    if name not in library.sections:
        raise PassiveError(f"{path}: no section {name}")
    section = library.sections[name]
    scope = {}
    for statement, parameter, expression in section.parameters:
        scope[parameter] = evaluate(statement, parameter, expression, scope)
    includes = tuple(read_library(Path(path).parent / include) for _, include in section.includes)
    if not includes:
        raise PassiveError(f"{path}: section {name} includes no model file")

    # Add the included files' own global parameters
    for included in includes:
        for statement, parameter, expression in included.parameters:
            scope[parameter] = evaluate(statement, parameter, expression, scope)
    return scope, includes


# Read the defaults of R3_CMC from the kit's source
@lru_cache(maxsize=None)
def r3_defaults(kit):
    """Return the numeric defaults of R3_CMC's model and instance parameters, names in lower case."""
    source, macros = Path(kit) / R3_SOURCE, Path(kit) / R3_MACROS
    try:
        text, macro_text = source.read_text(), macros.read_text()
    except OSError as error:
        raise PassiveError(f"cannot read the kit's R3_CMC source ({error})") from None
    simulator = {name: value for name, value in SIMPARAM.findall(macro_text)}
    defaults = {}
    for name, value in DECLARATION.findall(text):
        value = simulator.get(value.lstrip("`"), value)
        try:
            defaults[name.lower()] = float(value)
        except ValueError:
            continue
    missing = [name for name in R3_PARAMETERS + UNMODELLED if name not in defaults]
    if missing:
        raise PassiveError(f"{source}: no numeric default of {', '.join(missing)}")
    return defaults


# Find the kit's model folder
def kit_path(kit_root=None, kit=KIT):
    """Return $PDK_ROOT/KIT (or KIT_ROOT/KIT), checked for its ngspice models."""
    root = Path(kit_root or os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT).absolute()
    path = root / kit
    if not path.is_dir():
        raise PassiveError(f"no kit {kit!r} under {root}; set PDK_ROOT to the folder that holds {KIT}")
    if not (path / MODELS).is_dir():
        raise PassiveError(f"{path / MODELS}: missing model folder")
    return path


# Check one size in um
def size(what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PassiveError(f"{what} {value!r} um is not a positive number")
    return float(value)


# Clip as R3_CMC's CLIPL0p1 and CLIPB1p0 macros do
def clip_lower(value, lower):
    return lower + 0.1 * math.exp(10.0 * (value - lower) - 1.0) if value < lower + 0.1 else value


def clip_both(value, lower, upper):
    if value < lower + 1.0:
        return lower + math.exp(value - lower - 1.0)
    if value > upper - 1.0:
        return upper - math.exp(upper - value - 1.0)
    return value


class Passives:
    """The kit's resistors and capacitors at one resistor corner, capacitor corner and temperature."""

    def __init__(self, corner_res, corner_cap, temperature_c, kit_root=None, kit=KIT):
        if isinstance(temperature_c, bool) or not isinstance(temperature_c, (int, float)) \
                or not math.isfinite(temperature_c):
            raise PassiveError(f"temperature {temperature_c!r} C is not a number")
        self.corner_res, self.corner_cap, self.temperature_c = corner_res, corner_cap, float(temperature_c)
        self.kit = kit_path(kit_root, kit)
        models = self.kit / MODELS
        self.resistor_scope, self.resistor_libraries = corner_section(models / RESISTOR_CORNERS, "res", corner_res)
        self.capacitor_scope, self.capacitor_libraries = corner_section(models / CAPACITOR_CORNERS, "cap", corner_cap)
        self._segments, self._plates = {}, {}

    def __repr__(self):
        return f"Passives({self.corner_res!r}, {self.corner_cap!r}, {self.temperature_c!r}, kit={str(self.kit)!r})"

    # One resistor segment
    def resistor(self, kind, width_um, length_um, postsim=False):
        """Return the Segment (ohms, end_farads) of one segment of rhigh or rppd, drawn width_um by length_um.

        With postsim, the segment is the one of an extracted netlist, whose
        kit model leaves to the extraction the capacitance and contact
        resistance that it would otherwise estimate.
        """
        key = (kind, width_um, length_um, postsim)
        if key not in self._segments:
            if kind not in RESISTOR_KINDS:
                raise PassiveError(f"resistor kind {kind!r} is not one of {', '.join(RESISTOR_KINDS)}")
            instance = {"w": size("width", width_um) * 1e-6, "l": size("length", length_um) * 1e-6, "b": 0.0}
            if postsim:
                instance["postsim"] = 1.0
            self._segments[key] = self._segment(kind, instance)
        return self._segments[key]

    # One capacitor plate
    def capacitor(self, width_um, length_um, kind="cap_cmim"):
        """Return the capacitance in F of cap_cmim, drawn width_um by length_um."""
        key = (kind, width_um, length_um)
        if key not in self._plates:
            if kind not in CAPACITOR_KINDS:
                raise PassiveError(f"capacitor kind {kind!r} is not one of {', '.join(CAPACITOR_KINDS)}")
            instance = {"w": size("width", width_um) * 1e-6, "l": size("length", length_um) * 1e-6}
            self._plates[key] = self._plate(kind, instance)
        return self._plates[key]

    # Evaluate a resistor sub-circuit's R3_CMC instance
    def _segment(self, kind, instance):
        subcircuit, scope = self._expand(kind, instance, self.resistor_libraries, self.resistor_scope)
        element, model = self._device(subcircuit, scope, self.resistor_libraries, "r3_cmc")
        values = dict(r3_defaults(self.kit))
        values.update(self._values(element.statement, element.assignments, scope))
        values.update(self._values(model.statement, model.assignments, scope))
        unmodelled = [name for name in UNMODELLED if values.get(name, 0.0) != 0.0]
        if unmodelled:
            raise PassiveError(f"{where(model.statement)}: {model.name} sets {', '.join(unmodelled)}, "
                               f"which the low-field evaluation leaves out")
        return r3_low_field(values, self.temperature_c, f"{kind} ({where(model.statement)})")

    # Evaluate a capacitor sub-circuit's capacitor
    def _plate(self, kind, instance):
        subcircuit, scope = self._expand(kind, instance, self.capacitor_libraries, self.capacitor_scope)
        element, model = self._device(subcircuit, scope, self.capacitor_libraries, "c")
        values = self._values(element.statement, element.assignments, scope)
        card = self._values(model.statement, model.assignments, scope)
        return ngspice_capacitor(values, card, self.temperature_c, f"{kind} ({where(model.statement)})")

    # Evaluate a sub-circuit's parameters for one instance
    def _expand(self, kind, instance, libraries, globals_):
        found = [library.subcircuits[kind] for library in libraries if kind in library.subcircuits]
        if not found:
            raise PassiveError(f"no sub-circuit {kind} in {', '.join(str(library.path) for library in libraries)}")
        subcircuit = found[-1]
        declared = {name for _, name, _ in subcircuit.parameters}
        unknown = sorted(set(instance) - declared)
        if unknown:
            raise PassiveError(f"{where(subcircuit.statement)}: {kind} has no parameter {', '.join(unknown)}")
        scope = dict(globals_)
        for statement, name, expression in subcircuit.parameters:
            if name in instance:
                scope[name] = instance[name]
            else:
                scope[name] = evaluate(statement, name, expression, scope)
        return subcircuit, scope

    # Find the one active device of a model type in a sub-circuit
    def _device(self, subcircuit, scope, libraries, model_kind):
        models = {}
        for library in libraries:
            models.update(library.models)
        models.update(subcircuit.models)
        found = []
        for element in subcircuit.elements:
            active = all((evaluate(element.statement, "condition", condition, scope) != 0.0) == wanted
                         for condition, wanted in element.conditions)
            names = [word for word in element.positional if word in models]
            if active and names and models[names[-1]].kind == model_kind:
                found.append((element, models[names[-1]]))
        if len(found) != 1:
            raise PassiveError(f"{where(subcircuit.statement)}: {subcircuit.name} holds {len(found)} active "
                               f"{model_kind} devices, expected one")
        return found[0]

    # Evaluate assignments in a scope
    def _values(self, statement, assignments, scope):
        return {name: evaluate(statement, name, expression, scope) for name, expression in assignments}


# R3_CMC in the low-field limit
def r3_low_field(values, temperature_c, what):
    """Return the Segment of an R3_CMC instance from its model and instance values, at zero body bias.

    Follows the kit's r3_cmc.va: initializeInstance for the effective sizes
    and end resistances, evaluateStatic for the temperature factors.
    """
    # Convert the instance's sizes to um
    length_factor = (1.0 - 0.01 * values["shrink"]) * values["scale"] * 1.0e6
    area_factor = length_factor * length_factor
    width = values["w"] * length_factor
    length = values["l"] * length_factor
    contacts = (values["c1"] > 0) + (values["c2"] > 0)

    # Effective width and length
    denominator = 1.0 - values["wexw"] * values["wd"] * length_factor / (length * width)
    weff = (width + values["xw"] + values["nwxw"] / width
            + values["fdxwinf"] * (1.0 - math.exp(-width / values["fdrw"]))) / denominator
    leff = length + 0.5 * contacts * (values["xl"] + values["xlw"] / width)
    if weff <= 0.0 or leff <= 0.0:
        raise PassiveError(f"{what}: effective width {weff:.4g} um or length {leff:.4g} um is not above zero")

    # Body and end resistances at the reference temperature
    body = values["rsh"] * leff / weff
    ends = 0.0
    if values["rc"] > 0.0:
        for contact in (values["c1"], values["c2"]):
            ends += (values["rc"] + values["rcw"] / width) / contact if contact > 0 else 0.0

    # Temperature factors of body and ends
    device_c = clip_both(temperature_c + values["trise"], values["tminclip"], values["tmaxclip"])
    rise = device_c - values["tnom"]
    tc1 = values["tc1"] + values["tc1w"] / weff + 0.5 * contacts * (values["tc1l"] + values["tc1wl"] / weff) / leff
    tc2 = values["tc2"] + values["tc2w"] / weff + 0.5 * contacts * (values["tc2l"] + values["tc2wl"] / weff) / leff

    # Keep both factors above 0.01, as the model's code does
    body_factor = clip_lower(1.0 + rise * (tc1 + rise * tc2), 0.01)
    end_factor = clip_lower(1.0 + rise * (values["tc1rc"] + rise * values["tc2rc"]), 0.01)

    # End capacitances, fixed dielectric only
    ends_farads = [values["ca"] * values[area] * area_factor + values["cp"] * values[perimeter] * length_factor
                   for area, perimeter in (("a1", "p1"), ("a2", "p2"))]
    if not math.isclose(ends_farads[0], ends_farads[1], rel_tol=1e-9, abs_tol=1e-24):
        raise PassiveError(f"{what}: the two ends differ ({ends_farads[0]:.4g} F, {ends_farads[1]:.4g} F)")
    multiplier = values.get("m", 1.0)
    return Segment((body * body_factor + ends * end_factor) / multiplier, ends_farads[0] * multiplier)


# The ngspice semiconductor capacitor
def ngspice_capacitor(values, card, temperature_c, what):
    """Return the capacitance of an ngspice C instance with a model card, as ngspice's captemp.c gives it."""
    if "c" in values or "cap" in card:
        plate = values.get("c", card.get("cap"))
    else:
        if "w" not in values or "l" not in values:
            raise PassiveError(f"{what}: the capacitor needs w and l")
        width = values["w"] - card.get("narrow", 0.0)
        length = values["l"] - card.get("short", 0.0)
        if "cj" not in card:
            raise PassiveError(f"{what}: the model card has no cj")
        plate = card["cj"] * width * length + card.get("cjsw", 0.0) * 2.0 * (length + width)
    rise = temperature_c - card.get("tnom", SIMULATOR_TNOM_C)
    tc1, tc2 = values.get("tc1", card.get("tc1", 0.0)), values.get("tc2", card.get("tc2", 0.0))
    return plate * (1.0 + tc1 * rise + tc2 * rise * rise) * values.get("scale", 1.0) * values.get("m", 1.0)


# Whole resistance of a design's resistor
def series_resistance(passives, record):
    """Return the resistance in ohms of a design's Resistor record, its equal segments in series."""
    segments = getattr(record, "segments", None)
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise PassiveError(f"{getattr(record, 'name', record)!r} is not a resistor record with segments")
    ohms, _ = passives.resistor(record.kind, record.width_um, record.length_um)
    return segments * ohms
