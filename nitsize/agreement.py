"""Operating-point agreement check

Holds the DC state that the loop model (nitsize.models.ldo) predicts from the
gm/ID tables to one ngspice operating point of the schematic, at one corner
and load. Sign-off runs it as the command of the bench agreement, once for
each corner and load of the rows agreement_gm, agreement_rout, agreement_mz
and agreement_bias, from the project's root:

    .venv/bin/python -m nitsize.agreement

It reads SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP,
SIGNOFF_ILOAD, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR. The deck
goes into SIGNOFF_DIR/op/ with the stb bench's sources and VSENSE on VOUT,
runs one op and writes op.txt, a line "NAME QUANTITY VALUE" for each
transistor's ids, gm and gds and for each node voltage. It prints one line
a device and the worst relative error of four figures, in percent:

    gm_error_pct    gm of every transistor that carries current
    rout_error_pct  EO's output resistance, 1 / (gds of MO1 + gds of MNO)
    mz_error_pct    MZ's channel conductance at zero drain voltage
    bias_error_pct  the currents of MT, M1, M2, MB and MF

On the schematic each transistor is found by its instance path. On an
extracted block, whose ldo holds every device flat under names of
signoff's, a transistor is every device of its kind whose terminals sit on
the schematic device's nets, drain and source in either order, and its
currents and conductances are the sums of their magnitudes.

Every error is taken against the simulated value. Anything that cannot be
compared (a crash, a void line, a missing or garbled op.txt, a missing
device, a value that is not finite, a model that cannot solve) prints one
line on stderr and no figure, and exits 1.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from nitsize import config, parasitics, runner
from nitsize import design as design_input
from nitsize.config import ROOT, ConfigError
from nitsize.design import DesignError
from nitsize.models import ldo
from nitsize.models.devices import ModelError
from nitsize.tables import TableError

DEFAULT_CONFIG = "signoff/ldo.toml"
DEFAULT_DESIGN = "designs/ldo/design.toml"
DEFAULT_TABLES = "build/tables"
DEFAULT_SCHEMATIC = "build/netlist/ldo.spice"
BLOCK = "ldo"

# Kit devices that an extracted block holds flat; an instance of anything
# else marks the schematic's hierarchy
KIT_DEVICES = tuple(parasitics.TERMINALS)

# Run folder below SIGNOFF_DIR, which the runner empties before each run
RUN_FOLDER = "op"
DECK = "op.sp"
OPERATING_POINT = "op.txt"

# Bench values, as the stb bench sets them
REFERENCE_V = 1.2
BIAS_A = 200e-9
OUTPUT_CAPACITANCE = "1u"
ESR = "10m"

# Transistors of ldo_ea in the template's order, then MP: the instance path
# of each below Xdut, as tests/cases/hand_loop_op.sp reads them
TRANSISTORS = {name: f"xdut.xea.x{name.lower()}"
               for name in ("MBD", "MT", "M1", "M2", "ML1", "ML2", "MO1", "MO2", "MND", "MNO", "MB", "MF", "MZ")}
TRANSISTORS["MP"] = "xdut.xpass.xmp"

# MZ sits at zero drain voltage and carries no DC current, so its gm is zero
# on both sides and only its channel conductance is compared
CARRYING = tuple(name for name in TRANSISTORS if name != "MZ")
OUTPUT_BRANCH = ("MO1", "MNO")
BIAS_DEVICES = ("MT", "M1", "M2", "MB", "MF")

# Nodes printed for the reader, by the model's name and the deck's
NODES = {"VIN": "vin", "VOUT": "vout", "VFB": "xdut.vfb", "TAIL": "xdut.xea.tail", "N1": "xdut.xea.n1",
         "N2": "xdut.xea.n2", "ND": "xdut.xea.nd", "EO": "xdut.xea.eo", "PG": "xdut.pg", "Z": "xdut.xea.z"}

# Quantities of a transistor, and a node's voltage
DEVICE_QUANTITIES = ("ids", "gm", "gds")
VOLTAGE = "v"

# Simulated VIN must be the run's supply within this, in V
SUPPLY_TOLERANCE_V = 1e-6

# Environment that sign-off sets for a command
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_ILOAD",
               "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")

# Figures in the order printed, with the quantity's unit of the device lines
FIGURES = {"gm": ("gm_error_pct", "S"), "rout": ("rout_error_pct", "Ohm"), "mz": ("mz_error_pct", "S"),
           "bias": ("bias_error_pct", "A")}


class AgreementError(Exception):
    """A run whose model and operating point cannot be compared."""


@dataclass(frozen=True)
class Comparison:
    """One device's predicted and simulated value and their relative error."""

    device: str
    predicted: float
    simulated: float
    error_pct: float


@dataclass(frozen=True)
class Run:
    """What sign-off hands a run: the corner, supply, temperature, load and files."""

    corner: str
    process: str
    vdd: float
    temp: float
    iload: float
    header: Path
    netlist: Path
    folder: Path


# Check one value
def finite(value, what):
    """Return value as a float, or raise AgreementError unless it is a finite number."""
    if isinstance(value, bool):
        raise AgreementError(f"{what} = {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise AgreementError(f"{what} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise AgreementError(f"{what} = {value!r} is not finite")
    return number


# Find one relative error
def relative_error_pct(predicted, simulated, what):
    """Return |predicted - simulated| / |simulated| in percent; refuse a zero or non-finite value."""
    predicted = finite(predicted, f"predicted {what}")
    simulated = finite(simulated, f"simulated {what}")
    if simulated == 0:
        raise AgreementError(f"simulated {what} is zero, so no relative error can be taken")
    return 100 * abs(predicted - simulated) / abs(simulated)


# Compare every device of one figure
def compare(pairs, what):
    """Return a Comparison for each (device, predicted, simulated) of pairs, in their order."""
    comparisons = [Comparison(device, finite(predicted, f"predicted {what} of {device}"),
                              finite(simulated, f"simulated {what} of {device}"),
                              relative_error_pct(predicted, simulated, f"{what} of {device}"))
                   for device, predicted, simulated in pairs]
    if not comparisons:
        raise AgreementError(f"no device to compare for {what}")
    return comparisons


# Pick the worst device of one figure
def worst(comparisons):
    """Return the Comparison of the greatest error, the first of equals."""
    if not comparisons:
        raise AgreementError("no comparison to pick the worst of")
    return max(comparisons, key=lambda comparison: comparison.error_pct)


# Read the operating-point file
def read_operating_point(path):
    """Return {(name, quantity): value} of an op.txt, every line checked."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise AgreementError(f"{path}: no operating-point file; ngspice did not write it") from None
    except (OSError, UnicodeDecodeError) as error:
        raise AgreementError(f"{path}: cannot be read ({type(error).__name__})") from None
    return parse_operating_point(text, path)


# Parse the operating-point lines
def parse_operating_point(text, path="op.txt"):
    """Return {(name, quantity): value} of the lines "NAME QUANTITY VALUE"; refuse any other line."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        # Check the line's shape and names
        if len(fields) != 3:
            raise AgreementError(f"{path}: line {number}: {line.strip()!r} is not NAME QUANTITY VALUE")
        name, quantity, value = fields
        known = (name in TRANSISTORS and quantity in DEVICE_QUANTITIES) or (name in NODES and quantity == VOLTAGE)
        if not known:
            raise AgreementError(f"{path}: line {number}: {name} {quantity} is no transistor's ids, gm or gds "
                                 f"and no node's v")
        if (name, quantity) in values:
            raise AgreementError(f"{path}: line {number}: {name} {quantity} is given twice")

        # Parse the value
        parsed = runner.parse_figure(value)
        if parsed is None:
            raise AgreementError(f"{path}: line {number}: {name} {quantity} = {value!r} is not a finite number")
        values[(name, quantity)] = parsed
    if not values:
        raise AgreementError(f"{path}: empty")
    return values


# Take one value of an operating point
def value_of(values, name, quantity, side):
    """Return values[(name, quantity)], or raise AgreementError naming what is missing."""
    if (name, quantity) not in values:
        raise AgreementError(f"the {side} operating point has no {quantity} of {name}")
    return finite(values[(name, quantity)], f"{side} {quantity} of {name}")


# Pair one quantity of several devices
def paired(predicted, simulated, names, quantity):
    """Return (name, predicted, simulated) of a quantity of each device, as magnitudes.

    Magnitudes are compared, since ngspice gives a pMOS's ids with its sign.
    """
    return [(name, abs(value_of(predicted, name, quantity, "predicted")),
             abs(value_of(simulated, name, quantity, "simulated"))) for name in names]


# Turn the output branch's conductances into EO's resistance
def output_resistance(values, side):
    conductance = sum(abs(value_of(values, name, "gds", side)) for name in OUTPUT_BRANCH)
    if not conductance > 0:
        raise AgreementError(f"the {side} gds of {' and '.join(OUTPUT_BRANCH)} add up to {conductance:g} S")
    return 1 / conductance


# Compare the four figures
def figures(predicted, simulated):
    """Return {figure key: [Comparison]} of the predicted and simulated operating points.

    Both are {(name, quantity): value} of ids, gm and gds.
    """
    branch = " and ".join(OUTPUT_BRANCH)
    return {
        "gm": compare(paired(predicted, simulated, CARRYING, "gm"), "gm"),
        "rout": compare([(branch, output_resistance(predicted, "predicted"),
                          output_resistance(simulated, "simulated"))], "output resistance at EO"),
        "mz": compare(paired(predicted, simulated, ["MZ"], "gds"), "channel conductance"),
        "bias": compare(paired(predicted, simulated, BIAS_DEVICES, "ids"), "current"),
    }


# Compare the output branch's parts
def branch_parts(predicted, simulated):
    """Return the Comparisons of the gds of MO1 and MNO, which show where a miss of rout comes from."""
    return compare(paired(predicted, simulated, OUTPUT_BRANCH, "gds"), "gds")


# Write one device's line
def device_line(label, comparison, unit):
    return (f"{label:5} {comparison.device:12} predicted {comparison.predicted:<11.5g} {unit:3} "
            f"simulated {comparison.simulated:<11.5g} {unit:3} error {comparison.error_pct:.3f} %")


# Write the report
def report_lines(compared, nodes=(), parts=()):
    """Return the device lines, the node lines, the worst of each figure, then the figures.

    parts are the Comparisons of the output branch's gds, listed under rout.
    Only the last lines have the form "name = number", so that sign-off reads
    the four figures and nothing else.
    """
    lines = []
    for key, comparisons in compared.items():
        unit = FIGURES[key][1]
        lines += [device_line(key, comparison, unit) for comparison in comparisons]
        if key == "rout":
            lines += [device_line("gds", comparison, "S") for comparison in parts]
    for node, predicted, simulated in nodes:
        lines.append(f"node  {node:12} predicted {predicted:<11.5f} V   simulated {simulated:<11.5f} V   "
                     f"difference {1e3 * (predicted - simulated):+.2f} mV")
    for key, comparisons in compared.items():
        found = worst(comparisons)
        lines.append(f"worst {key}: {found.device}, {found.error_pct:.3f} %")
    for key, comparisons in compared.items():
        lines.append(f"{FIGURES[key][0]} = {worst(comparisons).error_pct:.3f}")
    return lines


# Read the run's environment
def read_run(environment):
    """Return the Run that sign-off's environment describes, every value checked."""
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise AgreementError(f"{', '.join(missing)} not set; run as a sign-off command")
    header = Path(environment["SIGNOFF_HEADER"])
    netlist = Path(environment["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise AgreementError(f"{path}: no such file")
    iload = finite(environment["SIGNOFF_ILOAD"], "SIGNOFF_ILOAD")
    if iload < 0:
        raise AgreementError(f"SIGNOFF_ILOAD = {iload:g} A is negative")
    return Run(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"],
               finite(environment["SIGNOFF_VDD"], "SIGNOFF_VDD"), finite(environment["SIGNOFF_TEMP"], "SIGNOFF_TEMP"),
               iload, header.absolute(), netlist.absolute(), Path(environment["SIGNOFF_DIR"]).absolute())


# Read one corner of the configuration
def load_corner(path, name):
    """Return the Corner NAME of a sign-off configuration and its include."""
    corners = config.load_config(path).corners
    if name not in corners:
        raise AgreementError(f"{path}: no corner {name}; known: {', '.join(corners)}")
    return corners[name]


# Check the run against its corner
def check_corner(run, corner):
    """Refuse a run whose process or temperature differs from the corner's, which the tables hold."""
    if run.process != corner.process:
        raise AgreementError(f"SIGNOFF_PROCESS = {run.process}, but corner {corner.name} is process "
                             f"{corner.process}")
    if run.temp != corner.temp:
        raise AgreementError(f"SIGNOFF_TEMP = {run.temp:g} C, but the tables of corner {corner.name} are at "
                             f"{corner.temp:g} C")


# Predict the operating point
def predict(design, corner, vdd, iload, tables):
    """Return the model's {(name, quantity): value}, node voltages included, at a load."""
    regulator = ldo.regulator_at(design, corner, tables, vin=vdd)
    state = regulator.state(iload)

    # Take each transistor's point, and ldo_ea's currents from the amplifier's solution
    values = {}
    for name in TRANSISTORS:
        if name not in state.points:
            raise AgreementError(f"the model predicts no operating point of {name}")
        point = state.points[name]
        current = state.amplifier.currents.get(name, point.id)
        for quantity, value in (("ids", current), ("gm", point.gm), ("gds", point.gds)):
            values[(name, quantity)] = finite(value, f"predicted {quantity} of {name}")

    # Take the node voltages
    nodes = dict(state.amplifier.nodes, VOUT=state.vout, PG=state.pg, VIN=vdd)
    for name in NODES:
        if name not in nodes:
            raise AgreementError(f"the model predicts no voltage of {name}")
        values[(name, VOLTAGE)] = finite(nodes[name], f"predicted voltage of {name}")
    return values


# Read a netlist's subcircuits
def subcircuits(text):
    """Return {name: (ports, [fields of each element line])}, names lower-case, continuations joined."""
    lines = []
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and lines:
            lines[-1] += [word for word in [words[0][1:]] + words[1:] if word]
            continue
        lines.append(words)
    found, current = {}, None
    for words in lines:
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = words[1].lower()
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif current is not None and head[0] in "xmrc":
            found[current][1].append(words)
    return found


# Split an instance line into its name, nodes and model
def instance(words):
    positional = [word for word in words if "=" not in word]
    return positional[0].lower(), positional[1:-1], positional[-1].lower()


# Name the net of an extracted node
def net_of(node):
    return node.split("__", 1)[0].lower()


# Find the transistors and nodes of the run's netlist
def locate(netlist_text, schematic_text, design, schematic_path=DEFAULT_SCHEMATIC):
    """Return ({transistor: [instance path]}, {node: deck node}) for the deck.

    Only a flat block needs the schematic's text. A transistor or node that
    the netlist does not hold raises AgreementError.
    """
    netlist = subcircuits(netlist_text)
    if BLOCK not in netlist:
        raise AgreementError(f"the netlist has no .subckt {BLOCK}")
    ports, elements = netlist[BLOCK]
    models = {instance(words)[2] for words in elements if words[0][0] in "xX"}
    if models - set(KIT_DEVICES):
        return {name: [path] for name, path in TRANSISTORS.items()}, dict(NODES)

    # Take each flat device's kind and nets
    if schematic_text is None:
        raise AgreementError(f"{schematic_path}: no such schematic, which a flat {BLOCK} needs to name its devices")
    flat = []
    for words in elements:
        if words[0][0] in "xX":
            name, nodes, model = instance(words)
            flat.append((name, model, [net_of(node) for node in nodes], nodes))
    schematic = subcircuits(schematic_text)

    # Find each transistor by its kind and nets
    devices = {}
    for name, path in TRANSISTORS.items():
        kind = design[name].kind
        wanted = schematic_nets(schematic, path)
        found = [f"xdut.{device}" for device, model, nets, _ in flat
                 if model == kind and len(nets) == 4 and _same_terminals(nets, wanted)]
        if not found:
            raise AgreementError(f"no {kind} of the extracted {BLOCK} sits on the nets of {name} "
                                 f"({' '.join(wanted)})")
        devices[name] = found

    # Find a node of each net
    every = sorted({node for *_, nodes in flat for node in nodes} | set(ports))
    nodes = {}
    for name, node in NODES.items():
        if not node.startswith("xdut."):
            nodes[name] = node
            continue
        target = "_".join(node.split(".")[1:]).lower()
        pieces = [piece for piece in every if net_of(piece) == target]
        if not pieces:
            raise AgreementError(f"the extracted {BLOCK} has no net {target} for the node {name}")
        exact = [piece for piece in pieces if piece.lower() == target]
        nodes[name] = f"xdut.{(exact or pieces)[0]}"
    return devices, nodes


# Match a device's nets, drain and source in either order
def _same_terminals(nets, wanted):
    drain, gate, source, bulk = nets
    return gate == wanted[1] and bulk == wanted[3] and sorted((drain, source)) == sorted((wanted[0], wanted[2]))


# Name a schematic transistor's nets as the flat block names them
def schematic_nets(schematic, path):
    """Return the drain, gate, source and bulk nets of the device at path below Xdut, flattened.

    A net inside a cell instance Xa becomes xa_net, and a port of the cell the
    net that the instance connects to it, as signoff flattens the block.
    """
    parts = path.split(".")[1:]
    if BLOCK not in schematic:
        raise AgreementError(f"the schematic has no .subckt {BLOCK}")
    cell, mapping, prefix = BLOCK, {}, ""
    for depth, part in enumerate(parts):
        _, elements = schematic[cell]
        line = next((words for words in elements if words[0].lower() == part), None)
        if line is None:
            raise AgreementError(f"the schematic's {cell} has no instance {part}")
        name, nodes, model = instance(line)
        nets = [mapping.get(node.lower(), f"{prefix}{node.lower()}") for node in nodes]
        if depth == len(parts) - 1:
            if len(nets) != 4:
                raise AgreementError(f"{part} of the schematic's {cell} has {len(nets)} terminals, not 4")
            return nets
        if model not in schematic:
            raise AgreementError(f"the schematic has no .subckt {model} for {part}")
        inner_ports = schematic[model][0]
        mapping = {port.lower(): net for port, net in zip(inner_ports, nets)}
        prefix, cell = f"{prefix}{name}_", model
    raise AgreementError(f"no device at {path}")


# Write the operating-point deck
def deck_text(run, design, devices=None, nodes=None):
    """Return the deck: header, netlist, the stb bench's sources, one op, and op.txt.

    devices and nodes, from locate, default to the schematic's paths.
    """
    devices = devices or {name: [path] for name, path in TRANSISTORS.items()}
    nodes = nodes or NODES
    lines = [
        f"* agreement check: operating point of ldo at {run.corner}, {run.iload!r} A",
        f".include {run.header}",
        f".include {run.netlist}",
        "",
        "* supply, reference and bias pin",
        "Vin vin 0 {vdd}",
        f"Vref vref 0 {REFERENCE_V!r}",
        f"Ibias vin ibias {BIAS_A!r}",
        "",
        "* regulator with its sense port on the output",
        "Xdut vin vout vout vref ibias 0 ldo",
        "",
        "* output capacitor, ESR and load",
        f"Cout vout nesr {OUTPUT_CAPACITANCE}",
        f"Resr nesr 0 {ESR}",
        f"Iload vout 0 {run.iload!r}",
        "",
        ".control",
        "op",
    ]

    # Write each transistor's quantities, then the node voltages. The first
    # echo starts op.txt and the others append to it.
    redirect = ">"
    for name, paths in devices.items():
        kind = design[name].kind
        for quantity in DEVICE_QUANTITIES:
            vector = f"{quantity}_{name.lower()}"
            if len(paths) == 1:
                lines.append(f"let {vector} = @n.{paths[0]}.n{kind}[{quantity}]")
            else:
                terms = " + ".join(f"abs(@n.{path}.n{kind}[{quantity}])" for path in paths)
                lines.append(f"let {vector} = {terms}")
            lines.append(f'echo "{name} {quantity} $&{vector}" {redirect} {OPERATING_POINT}')
            redirect = ">>"
    for name, node in nodes.items():
        vector = f"v_{name.lower()}"
        lines.append(f"let {vector} = v({node})")
        lines.append(f'echo "{name} {VOLTAGE} $&{vector}" >> {OPERATING_POINT}')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Simulate the operating point
def simulate(run, design, kit_root, schematic=None):
    """Run the deck in run.folder/op through the package's runner; return op.txt's values."""
    folder = run.folder / RUN_FOLDER
    schematic = Path(schematic or ROOT / DEFAULT_SCHEMATIC)
    try:
        netlist_text = run.netlist.read_text()
        schematic_text = schematic.read_text() if schematic.is_file() else None
    except OSError as error:
        raise AgreementError(f"cannot read the netlists: {error}") from None
    devices, nodes = locate(netlist_text, schematic_text, design, schematic)
    runner.run_deck(folder, DECK, deck_text(run, design, devices, nodes), kit_root, "agreement",
                    error=AgreementError)
    values = read_operating_point(folder / OPERATING_POINT)

    # Check that the deck ran at the run's supply
    vin = value_of(values, "VIN", VOLTAGE, "simulated")
    if abs(vin - run.vdd) > SUPPLY_TOLERANCE_V:
        raise AgreementError(f"VIN is {vin:g} V in the deck but SIGNOFF_VDD is {run.vdd:g} V; "
                             f"the header sets another vdd")
    return values


# Compare one run
def agree(environment, config_path=DEFAULT_CONFIG, design_path=DEFAULT_DESIGN, tables=DEFAULT_TABLES):
    """Return the report lines of one run, or raise on anything that cannot be compared."""
    run = read_run(environment)
    corner = load_corner(ROOT / config_path, run.corner)
    check_corner(run, corner)
    design = design_input.load(ROOT / design_path)

    # Predict first, since a model that cannot solve needs no simulation
    predicted = predict(design, corner, run.vdd, run.iload, ROOT / tables)
    simulated = simulate(run, design, config.pdk_root())
    compared = figures(predicted, simulated)
    nodes = [(name, predicted[(name, VOLTAGE)], value_of(simulated, name, VOLTAGE, "simulated")) for name in NODES]
    return report_lines(compared, nodes, branch_parts(predicted, simulated))


# Run from the command line
def main(argv=None, environment=None):
    """Print the device lines and the four figures of one run, or one line on stderr and exit 1."""
    parser = argparse.ArgumentParser(prog="python -m nitsize.agreement", description=__doc__.splitlines()[0])
    parser.add_argument("--config", default=DEFAULT_CONFIG, help="sign-off configuration with the corners")
    parser.add_argument("--design", default=DEFAULT_DESIGN, help="design input")
    parser.add_argument("--tables", default=DEFAULT_TABLES, help="folder of the gm/ID tables")
    arguments = parser.parse_args(argv)

    # Compare, printing nothing until every check has passed
    try:
        lines = agree(os.environ if environment is None else environment, arguments.config, arguments.design,
                      arguments.tables)
    except (AgreementError, ModelError, TableError, ConfigError, DesignError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
