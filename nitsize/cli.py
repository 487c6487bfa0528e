"""The nitsize command"""

import argparse
import os
import sys

from nitsize import design as design_input
from nitsize import study as study_driver
from nitsize.layout.kit import LayoutError
from nitsize.config import ConfigError
from nitsize.models.devices import ModelError
from nitsize.optimiser import SizeError
from nitsize.parasitics import ParasiticsError
from nitsize.predict import PredictError
from nitsize.tables import TableError

DEFAULT_DESIGN = "designs/ldo/design.toml"
DEFAULT_STUDY = "designs/ldo/study.toml"
DEFAULT_CONFIG = "signoff/ldo.toml"
DEFAULT_SPECIFICATION = "designs/ldo/specification.toml"


def _netlist(arguments):
    # Render the schematic
    from nitsize import netlist
    path = netlist.write(arguments.design, arguments.output)
    print(f"nitsize netlist: wrote {path}")
    return 0


def _layout(arguments):
    # Draw the cells that have a generator
    from nitsize.layout import cells
    for cell in arguments.cells or cells.GENERATORS:
        path = cells.draw(cell, arguments.design, arguments.output_dir)
        print(f"nitsize layout: wrote {path}")
    return 0


def _study(arguments):
    # Run the compensation study
    study_driver.run_study(arguments.study, arguments.candidate, arguments.corner, arguments.row,
                           arguments.jobs, arguments.output)
    return 0


def _model(arguments):
    # Evaluate the loop model on the study's candidates
    from nitsize import predict
    if arguments.benchmark:
        predict.benchmark(tables=arguments.tables)
        return 0
    predict.run_model(arguments.study, arguments.candidate, arguments.corner, arguments.tables, arguments.output)
    return 0


def _size(arguments):
    # Search the least-area sizing in rounds, once, or judge the committed one
    from nitsize import optimiser, rounds
    if arguments.check:
        optimiser.check(arguments.specification)
    elif arguments.once:
        optimiser.size(arguments.specification, arguments.output_dir)
    else:
        if arguments.output_dir:
            raise optimiser.SizeError("--output-dir goes with --once; the rounds write the committed files")
        rounds.size_in_rounds(arguments.specification)
    return 0


def _tables(arguments):
    # Sweep the gm/ID tables
    from nitsize import tables
    tables.make_tables(arguments.config, arguments.kit, arguments.device, arguments.corner,
                       arguments.grid, arguments.jobs, arguments.output)
    return 0


def _chart(arguments):
    # Draw the gm/ID charts
    from nitsize import chart
    for path in chart.draw_all(arguments.folder, arguments.corner, arguments.output):
        print(f"nitsize chart: wrote {path}")
    return 0


def _reduce(arguments):
    # Reduce the cells' extracted netlists
    from nitsize import reduce
    for cell in arguments.cells:
        reduce.reduce_cell(cell, arguments.netlist, arguments.output, arguments.ratio)
    return 0


def _compare(arguments):
    # Compare the reduced extraction with Magic's full one
    from nitsize import compare
    try:
        rows = compare.compare(arguments.corner, arguments.short, arguments.jobs, arguments.output,
                               reduced=arguments.reduced, block=arguments.block)
    except compare.CompareError as error:
        print(f"nitsize compare: {error}", file=sys.stderr)
        return 2
    return 0 if all(row.met for row in rows) else 1


def _parasitics(arguments):
    # Write the drawn cell's parasitic table
    from nitsize import parasitics
    parasitics.make_table(arguments.netlist, arguments.schematic, arguments.output, arguments.cell)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nitsize", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="render the design input into a SPICE netlist")
    netlist.add_argument("--design", default=DEFAULT_DESIGN)
    netlist.add_argument("--output", default="build/netlist/ldo.spice")
    netlist.set_defaults(run=_netlist)

    layout = commands.add_parser("layout", help="draw the cells with klayout.db")
    layout.add_argument("cells", nargs="*", help="cells to draw (default: every cell with a generator)")
    layout.add_argument("--design", default=DEFAULT_DESIGN)
    layout.add_argument("--output-dir", default="build/gds")
    layout.set_defaults(run=_layout)

    study = commands.add_parser("study", help="run the compensation study's benches on its candidates")
    study.add_argument("--study", default=DEFAULT_STUDY)
    study.add_argument("--candidate", nargs="+", action="extend", metavar="NAME",
                       help="candidates to run (default: every candidate of the study)")
    study.add_argument("--corner", nargs="+", action="extend", metavar="NAME",
                       help="corners to run (default: every corner of the sign-off configuration)")
    study.add_argument("--row", nargs="+", action="extend", metavar="NAME",
                       help="[[spec]] rows to run (default: the study's rows)")
    study.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                       help="runs at a time (default: one a processor)")
    study.add_argument("--output", default="build/study")
    study.set_defaults(run=_study)

    model = commands.add_parser("model", help="evaluate the loop model on the study's candidates")
    model.add_argument("--study", default=DEFAULT_STUDY)
    model.add_argument("--candidate", nargs="+", action="extend", metavar="NAME",
                       help="candidates to model (default: every candidate that the model describes)")
    model.add_argument("--corner", nargs="+", action="extend", metavar="NAME",
                       help="corners to model (default: every corner of the sign-off configuration)")
    model.add_argument("--tables", default="build/tables", help="folder of the gm/ID tables")
    model.add_argument("--output", default="build/model")
    model.add_argument("--benchmark", action="store_true",
                       help="time full evaluations of the design input instead (one core, three repeats)")
    model.set_defaults(run=_model)

    size = commands.add_parser("size", help="search the error amplifier's sizing of least area")
    size.add_argument("--specification", default=DEFAULT_SPECIFICATION, help="sizing specification")
    size.add_argument("--once", action="store_true",
                      help="search once against the committed search table, as the last round did")
    size.add_argument("--output-dir", help="with --once, the folder for the sizing file and crossover table "
                                           "(default: where the specification names them)")
    size.add_argument("--check", action="store_true",
                      help="judge the committed sizing on the model with the committed drawn table")
    size.set_defaults(run=_size)

    tables = commands.add_parser("tables", help="sweep the gm/ID tables of the 3.3 V devices")
    tables.add_argument("--config", default=DEFAULT_CONFIG, help="sign-off configuration with the corners")
    tables.add_argument("--kit", help="kit under $PDK_ROOT (default: the configuration's)")
    tables.add_argument("--device", nargs="+", action="extend", metavar="NAME",
                        help="devices to sweep (default: both)")
    tables.add_argument("--corner", nargs="+", action="extend", metavar="NAME",
                        help="corners to sweep (default: every corner of the configuration)")
    tables.add_argument("--grid", help="TOML grid file (default: the package's grid)")
    tables.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                        help="runs at a time (default: one a processor)")
    tables.add_argument("--output", default="build/tables")
    tables.set_defaults(run=_tables)

    chart = commands.add_parser("chart", help="draw gm/ID against ID/W for each device")
    chart.add_argument("--folder", default="build/tables", help="folder of the tables")
    chart.add_argument("--corner", default="tt")
    chart.add_argument("--output", default="build/tables/charts")
    chart.set_defaults(run=_chart)

    parasitics = commands.add_parser("parasitics", help="tabulate the drawn cell's capacitances and junctions "
                                                        "from its extracted netlist")
    parasitics.add_argument("--cell", default="ldo_ea")
    parasitics.add_argument("--netlist", default="build/extracted/ldo_ea.spice",
                            help="netlist that `signoff extract` writes")
    parasitics.add_argument("--schematic", default="build/netlist/ldo.spice")
    parasitics.add_argument("--output", default="designs/ldo/parasitics_drawn.toml")
    parasitics.set_defaults(run=_parasitics)

    reduce = commands.add_parser("reduce", help="reduce the netlist that `signoff extract` writes for each cell")
    reduce.add_argument("cells", nargs="+")
    reduce.add_argument("--netlist", help="extracted netlist of a single cell (default build/extracted/CELL.spice)")
    reduce.add_argument("--output", help="reduced netlist of a single cell (default build/reduced/CELL.spice)")
    reduce.add_argument("--ratio", type=float, default=None, help="joining ratio, for studies of the rule "
                                                                  "(default the chosen one)")
    reduce.set_defaults(run=_reduce)

    compare = commands.add_parser("compare", help="run the benches with Magic's full netlists of the drawn cells "
                                                  "and with the reduced ones, and hold each figure to its bound")
    compare.add_argument("--corner", default="ss_cold")
    compare.add_argument("--short", action="store_true", help="one dropout sweep and one stb run")
    compare.add_argument("--block", action="store_true", help="the routed block's netlists in place of the "
                                                              "three cells'")
    compare.add_argument("--jobs", type=int, default=2, help="runs at a time in each signoff sim")
    compare.add_argument("--output", help="report (default build/compare/whole/CORNER/comparison.toml)")
    compare.add_argument("--reduced", default=None, help="reduced netlists, with {cell} for the cell's name "
                                                         "(default build/reduced/{cell}.spice)")
    compare.set_defaults(run=_compare)

    arguments = parser.parse_args(argv)
    if arguments.command == "reduce" and len(arguments.cells) > 1 and (arguments.netlist or arguments.output):
        parser.error("--netlist and --output go with a single cell")
    try:
        return arguments.run(arguments)
    except (design_input.DesignError, LayoutError, study_driver.StudyError, TableError, ModelError,
            PredictError, SizeError, ConfigError, ParasiticsError) as error:
        print(f"nitsize {arguments.command}: {error}", file=sys.stderr)
        return 2
