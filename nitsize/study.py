"""Compensation study driver

Runs the sign-off benches of chosen rows on a few candidates of the design
input, on the schematic, and reports the worst figure of each row at each
corner. A candidate is the design input with some keys set, some devices
dropped and some added, as the study file lists them:

    python -m nitsize study [--study designs/ldo/study.toml] [--candidate NAME ...]
        [--corner NAME ...] [--row NAME ...] [--jobs N] [--output build/study]

The corners, rows and benches come from the sign-off configuration that the
study names, but nothing here signs off. Runs are nominal: the samples and
statistic of Monte Carlo rows are not used. Each run has a folder of its own
under OUTPUT/CANDIDATE/BENCH/ with its deck, logs and data, and each
candidate gets its netlist, figures.json and table.txt in OUTPUT/CANDIDATE/.
A failed run is a finding: its cells read 'void', the table lists it with
its reason, and the study exits non-zero once every table is written.
Paths in the study file and in the configuration are relative to the
project's root.
"""

import contextlib
import copy
import itertools
import json
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from nitsize import design as design_input
from nitsize import netlist, runner
from nitsize.config import (KIT, MODELS, NAME, ROOT, Bench, Config, ConfigError, Corner, load_config, load_row,
                            names_of, pdk_root, read_toml, refuse_unknown, text_of)
from nitsize.runner import value_text

# Keys that a study file may hold
TOP_KEYS = {"study", "candidate"}
STUDY_KEYS = {"config", "design", "sizing", "rows"}
CANDIDATE_KEYS = {"name", "about", "templates", "sizing", "set", "drop", "add", "model"}

# Bench lines that take in a file of the project
INCLUDE_LINE = re.compile(r"""^\s*\.include\s+(["']?)\$ROOT/(\S+?)\1\s*$""", re.IGNORECASE)

# Rows whose table also tells where the worst sits
POINT_ROWS = ("pm",)


class StudyError(Exception):
    """A study that cannot be planned, or runs that failed."""


# Give the configuration readers' errors the study's class
@contextlib.contextmanager
def study_errors():
    try:
        yield
    except ConfigError as error:
        raise StudyError(str(error)) from None


@dataclass
class Candidate:
    name: str
    about: str
    templates: str
    settings: list
    drop: list
    add: dict
    model: dict = None
    text: str = ""
    sizing: Path = None


@dataclass
class Study:
    path: Path
    config: Path
    design: Path
    rows: list
    candidates: list
    sizing: Path = None


@dataclass
class Run:
    """One ngspice run, shared by every row that needs it."""

    candidate: str
    bench: Bench
    corner: Corner
    parameters: tuple
    shown: tuple
    folder: Path
    needs: list = field(default_factory=list)
    deck: str = ""
    figures: dict = None
    failure: str = None

    @property
    def label(self):
        return " ".join([self.candidate, self.bench.name, self.corner.name, point_text(self.shown)]).strip()


@dataclass
class Cell:
    """Worst figure of one row at one corner, with where it sits.

    A void cell has a failed run among its points and holds no figure.
    """

    least: float = None
    least_at: dict = None
    greatest: float = None
    greatest_at: dict = None
    worst: float = None
    worst_at: dict = None
    breaks: bool = False
    void: bool = False


@dataclass
class Plan:
    study: Study
    config: Config
    candidates: list
    rows: list
    corners: list
    runs: list
    cells: dict
    output: Path


# Format a grid point
def point_text(pairs):
    """Return 'key=value ...' of a point."""
    items = pairs.items() if isinstance(pairs, dict) else pairs
    return " ".join(f"{key}={value_text(value)}" for key, value in items)


# Show a path of the project from its root
def shown_path(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# Read the study file
def load_study(path):
    """Return the Study of a study file, checked key by key."""
    path = Path(path)
    data = read_toml(path, "study file")
    refuse_unknown(path, "the file", data, TOP_KEYS)

    # Check the [study] table
    header = data.get("study")
    if not isinstance(header, dict):
        raise StudyError(f"{path}: no [study] table")
    refuse_unknown(path, "study", header, STUDY_KEYS)
    config = ROOT / text_of(path, "study", header, "config")
    design = ROOT / text_of(path, "study", header, "design")
    sizing = ROOT / header["sizing"] if "sizing" in header else None
    if "sizing" in header:
        text_of(path, "study", header, "sizing")
    rows = names_of(path, "study", header, "rows")
    if not rows:
        raise StudyError(f"{path}: study.rows names no row")

    # Check each candidate
    tables = data.get("candidate")
    if not isinstance(tables, list) or not tables:
        raise StudyError(f"{path}: no [[candidate]] tables")
    candidates = [load_candidate(path, index, table) for index, table in enumerate(tables, start=1)]
    names = [candidate.name for candidate in candidates]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise StudyError(f"{path}: candidate names used twice: {', '.join(twice)}")
    return Study(path, config, design, rows, candidates, sizing)


# Read one [[candidate]] table
def load_candidate(path, index, table):
    if not isinstance(table, dict):
        raise StudyError(f"{path}: candidate {index} is not a table")
    name = text_of(path, f"candidate {index}", table, "name")
    if not NAME.fullmatch(name):
        raise StudyError(f"{path}: candidate name {name!r} must be letters, digits and _ . + -")
    where = f"candidate {name}"
    refuse_unknown(path, where, table, CANDIDATE_KEYS)
    about = table.get("about", "")
    if not isinstance(about, str):
        raise StudyError(f"{path}: {where}.about must be a string")
    templates = text_of(path, where, table, "templates", "templates")

    # Flatten set, written as "DEVICE.key" = value or DEVICE = {key = value}
    settings = []
    overrides = table.get("set", {})
    if not isinstance(overrides, dict):
        raise StudyError(f"{path}: {where}.set must be a table of \"DEVICE.key\" = value")
    for key, value in overrides.items():
        pairs = [(key, value)]
        if isinstance(value, dict):
            pairs = [(f"{key}.{inner}", item) for inner, item in value.items()]
        for dotted, item in pairs:
            device, _, name_of_key = dotted.partition(".")
            if not device or not name_of_key or "." in name_of_key:
                raise StudyError(f"{path}: {where}.set key {dotted!r} must read DEVICE.key")
            if isinstance(item, (dict, list)):
                raise StudyError(f"{path}: {where}.set {dotted!r} must be a single value")
            settings.append((device, name_of_key, item))

    # Check the devices to drop and to add
    drop = names_of(path, where, table, "drop")
    add = table.get("add", {})
    if not isinstance(add, dict) or not all(isinstance(device, dict) for device in add.values()):
        raise StudyError(f"{path}: {where}.add must hold one [candidate.add.DEVICE] table a device")

    # Keep the loop model's description of a changed topology; the study runs no model
    model = table.get("model")
    if model is not None and not isinstance(model, dict):
        raise StudyError(f"{path}: {where}.model must be a table of the loop model's variant keys")
    sizing = ROOT / text_of(path, where, table, "sizing") if "sizing" in table else None
    return Candidate(name, about, templates, settings, drop, add, model, sizing=sizing)


# Pick what the command line names
def choose(study, config, candidates=None, corners=None, rows=None):
    """Return the chosen candidates, Rows and Corners; refuse unknown names."""
    known = {candidate.name: candidate for candidate in study.candidates}
    for name in candidates or []:
        if name not in known:
            raise StudyError(f"{study.path}: no candidate {name}; known: {', '.join(known)}")
    for name in corners or []:
        if name not in config.corners:
            raise StudyError(f"{config.path}: no corner {name}; known: {', '.join(config.corners)}")
    for name in list(study.rows) + list(rows or []):
        if name not in config.rows:
            raise StudyError(f"{config.path}: no [[spec]] row {name}, here or in its include")

    # Keep the order of the command line, each name once
    chosen_candidates = [known[name] for name in dict.fromkeys(candidates or known)]
    chosen_corners = [config.corners[name] for name in config.corners if not corners or name in corners]
    chosen_rows = [load_row(config, name) for name in dict.fromkeys(rows or study.rows)]
    return chosen_candidates, chosen_rows, chosen_corners


# Read the design input as plain data
def read_design(path, sizing=None):
    """Return the design input's data with a sizing file's devices, the one it names unless given."""
    try:
        return design_input.read(path, sizing)
    except design_input.DesignError as error:
        raise StudyError(str(error)) from None


# Read the design data of one candidate
def candidate_data(study, candidate):
    """Return the design data a candidate changes: with its own sizing file, else the study's."""
    return read_design(study.design, candidate.sizing or study.sizing)


# Change the design input as a candidate says
def apply(data, candidate, path):
    """Return a copy of design data with the candidate's drop, add and set applied."""
    data = copy.deepcopy(data)
    devices = data.get("device")
    if not isinstance(devices, dict):
        raise StudyError(f"{path}: no [device.*] tables for candidate {candidate.name} to change")

    # Drop, then add, then set
    for name in candidate.drop:
        if name not in devices:
            raise StudyError(f"candidate {candidate.name}: drop names {name}, which {path} does not hold")
        del devices[name]
    for name, table in candidate.add.items():
        if name in devices:
            raise StudyError(f"candidate {candidate.name}: add.{name} is already in {path}; drop it or set its keys")
        devices[name] = copy.deepcopy(table)
    for device, key, value in candidate.settings:
        if device not in devices:
            raise StudyError(f"candidate {candidate.name}: set {device}.{key} names no device of {path}")
        if not isinstance(devices[device], dict) or key not in devices[device]:
            raise StudyError(f"candidate {candidate.name}: set {device}.{key}: {device} has no key {key} in {path}")
        devices[device][key] = value
    return data


# Describe a candidate's changes
def changes_text(candidate):
    parts = [f"set {device}.{key} = {value!r}" for device, key, value in candidate.settings]
    if candidate.drop:
        parts.append(f"drop {', '.join(candidate.drop)}")
    if candidate.add:
        parts.append(f"add {', '.join(candidate.add)}")
    return "; ".join(parts) or "none"


# Render a candidate's netlist
def render(study, data, candidate):
    """Return the netlist text of a candidate, checked by the design reader."""
    changed = apply(data, candidate, study.design)

    # Check through the reader, naming the candidate
    try:
        design = design_input.check(changed, shown_path(study.design))
    except design_input.DesignError as error:
        raise design_input.DesignError(f"candidate {candidate.name}: {error}") from None

    # Render through the candidate's templates, then the project's
    templates = ROOT / candidate.templates
    if not templates.is_dir():
        raise StudyError(f"candidate {candidate.name}: no templates folder {templates}")
    try:
        text = netlist.render(design, templates=[templates, netlist.TEMPLATES])
    except design_input.DesignError as error:
        raise design_input.DesignError(f"candidate {candidate.name}: {error}") from None
    except jinja2.TemplateError as error:
        raise StudyError(f"candidate {candidate.name}: templates {templates}: "
                         f"{type(error).__name__}: {error}") from None
    header = [f"* study candidate {candidate.name}: {candidate.about}".rstrip(": "),
              f"* changes to {shown_path(study.design)}: {changes_text(candidate)}"]
    return "\n".join(header) + "\n" + text


# Read a bench deck with its includes written out
def bench_text(bench):
    """Return a bench's deck, each .include $ROOT/PATH line replaced by the file."""
    if bench.deck is None:
        raise StudyError(f"bench {bench.name} runs a command, not a deck; the study runs decks only")
    if not bench.deck.is_file():
        raise StudyError(f"bench {bench.name}: no deck {bench.deck}")
    lines = []
    for line in bench.deck.read_text().splitlines():
        found = INCLUDE_LINE.match(line)
        if found:
            included = ROOT / found[2]
            if not included.is_file():
                raise StudyError(f"bench {bench.name}: {bench.deck} includes {included}, which is missing")
            line = included.read_text().rstrip("\n")
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


# Assemble one run's deck
def deck_text(run, netlist_path, kit_root, bench):
    """Return run.sp: title, models of the corner, temperature, parameters, netlist and bench."""
    corner = run.corner
    models = kit_root / KIT / MODELS
    lines = [
        f"* study run: {run.candidate}, {run.bench.name} at {corner.name}, {point_text(run.parameters)}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".temp {value_text(corner.temp)}",
        ".param " + " ".join(f"{key}={value_text(value)}" for key, value in run.parameters),
        f".include {netlist_path.absolute()}",
    ]
    return "\n".join(lines) + "\n" + bench


# Plan the runs
@study_errors()
def plan(study_path, candidates=None, corners=None, rows=None, output="build/study"):
    """Check everything and return the Plan of a study; nothing is written or run."""
    study = load_study(study_path)
    config = load_config(study.config)
    chosen_candidates, chosen_rows, chosen_corners = choose(study, config, candidates, corners, rows)
    output = Path(output)

    # Render each chosen candidate
    for candidate in chosen_candidates:
        candidate.text = render(study, candidate_data(study, candidate), candidate)

    # Read the benches in use
    kit_root = pdk_root()
    benches = {row.bench: bench_text(config.benches[row.bench]) for row in chosen_rows}

    # Lay out every point of every row, sharing equal runs
    runs, cells, folders = {}, {}, {}
    for candidate in chosen_candidates:
        for row in chosen_rows:
            bench = config.benches[row.bench]
            for corner in chosen_corners:
                if row.corners is not None and corner.name not in row.corners:
                    continue
                points = cells.setdefault((candidate.name, row.name, corner.name), [])
                for values in itertools.product(*(values for _, values in row.at)):
                    shown = tuple(zip(row.keys, values))
                    run = share_run(runs, folders, output / candidate.name, bench, corner, shown)
                    if row.figure not in run.needs:
                        run.needs.append(row.figure)
                    points.append((dict(shown), run))

    # Assemble each run's deck
    for run in runs.values():
        netlist_path = output / run.candidate / "ldo.spice"
        run.deck = deck_text(run, netlist_path, kit_root, benches[run.bench.name])
    return Plan(study, config, chosen_candidates, chosen_rows, chosen_corners, list(runs.values()), cells, output)


# Find or make the run of one point
def share_run(runs, folders, candidate_folder, bench, corner, shown):
    """Return the run of a bench at a corner and point, made once for every row that needs it.

    The parameters are the point's, with vdd first: the row's own vdd, or
    else the corner's. Runs with the same bench, corner and parameters are one.
    """
    parameters = dict(shown)
    vdd = parameters.pop("vdd", corner.vdd)
    parameters = (("vdd", vdd),) + tuple(parameters.items())
    key = (candidate_folder.name, bench.name, corner.name, tuple(sorted(parameters)))
    if key in runs:
        return runs[key]

    # Name the folder by the corner and the row's own parameters
    name = "_".join([corner.name] + [f"{parameter}_{value_text(value)}" for parameter, value in shown])
    folder = candidate_folder / bench.name / re.sub(r"[^\w.+-]", "_", name)
    if folder in folders:
        raise StudyError(f"two runs would share the folder {folder}: {folders[folder]} and {point_text(parameters)}")
    folders[folder] = point_text(parameters)
    runs[key] = Run(candidate_folder.name, bench, corner, parameters, shown, folder)
    return runs[key]


# Run one deck and its post script
def simulate(run, kit_root):
    """Run a deck in its folder, then its post script; store the figures or raise StudyError."""
    folder = run.folder
    text = runner.run_deck(folder, "run.sp", run.deck, kit_root, "study", error=StudyError)

    # Run the post script
    if run.bench.post:
        with open(folder / "post.log", "w") as log:
            done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", run.bench.post], cwd=folder,
                                  env=runner.run_environment(kit_root, folder), stdout=log,
                                  stderr=subprocess.STDOUT)
        post = (folder / "post.log").read_text(errors="replace")
        if done.returncode != 0:
            raise StudyError(f"{folder}: post script '{run.bench.post}' {runner.exit_text(done.returncode)}: "
                             f"{runner.last_words(post)}")
        text += "\n" + post

    # Read the figures, the post's last
    texts = runner.figure_texts(text)
    for name in run.needs:
        if name not in texts:
            raise StudyError(f"{folder}: prints no {name}")
        if runner.parse_figure(texts[name]) is None:
            raise StudyError(f"{folder}: {name} = {texts[name]!r} is not a finite number")
    figures = {name: runner.parse_figure(value) for name, value in texts.items()}
    run.figures = {name: value for name, value in figures.items() if value is not None}


# Show the figures of a run that passed
def figures_shown(run):
    return ", ".join(f"{name} = {run.figures[name]:.5g}" for name in run.needs)


# Run every run through a pool
@study_errors()
def execute(plan, jobs=None):
    """Run the plan's runs, jobs at a time, printing each as it ends; return the failures."""
    kit_root = pdk_root()
    jobs = runner.check(jobs, error=StudyError)

    # Write each candidate's netlist, clearing its old results
    for candidate in plan.candidates:
        folder = plan.output / candidate.name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ldo.spice").write_text(candidate.text)
        for name in ("figures.json", "table.txt"):
            (folder / name).unlink(missing_ok=True)

    # Run the pool and report each run as it ends
    return runner.run_pool(plan.runs, lambda run: simulate(run, kit_root), jobs, "study", figures_shown,
                           error=StudyError)


# Judge a value against a row's limits
def breaks(row, value):
    """Return True where a value lies outside the row's limits; a value at a limit passes."""
    return (row.minimum is not None and value < row.minimum) or (row.maximum is not None and value > row.maximum)


# Find the worst of a row's values
def worst(row, values):
    """Return the Cell of (point, value) pairs: least, greatest and worst, each with its point.

    The worst is the least for a row with only a min, the greatest for one
    with only a max, and for one with both the value farthest outside or
    nearest to either limit. A row without limits has no worst. Of equal
    values the first counts.
    """
    least_at, least = min(values, key=lambda pair: pair[1])
    greatest_at, greatest = max(values, key=lambda pair: pair[1])
    if row.minimum is not None and row.maximum is not None:
        worst_at, value = min(values, key=lambda pair: min(pair[1] - row.minimum, row.maximum - pair[1]))
    elif row.minimum is not None:
        worst_at, value = least_at, least
    elif row.maximum is not None:
        worst_at, value = greatest_at, greatest
    else:
        worst_at, value = None, None
    return Cell(least, least_at, greatest, greatest_at, value, worst_at,
                value is not None and breaks(row, value))


# Gather the cells of one candidate
def judge(plan, candidate):
    """Return {row name: {corner name: Cell}} of a candidate, a void Cell where a run failed."""
    table = {}
    for row in plan.rows:
        table[row.name] = {}
        for corner in plan.corners:
            points = plan.cells.get((candidate.name, row.name, corner.name))
            if not points:
                continue

            # Void the cell if any of its runs failed
            if any(run.failure for _, run in points):
                table[row.name][corner.name] = Cell(void=True)
                continue
            values = [(point, run.figures[row.figure]) for point, run in points]
            table[row.name][corner.name] = worst(row, values)
    return table


# Format one cell
def cell_text(row, cell):
    if cell is None:
        return "-"
    if cell.void:
        return "void"
    one_sided = (row.minimum is None) != (row.maximum is None)
    if one_sided or cell.least == cell.greatest:
        text = f"{cell.worst if one_sided else cell.least:.5g}"
    else:
        text = f"{cell.least:.5g}..{cell.greatest:.5g}"
    return text + ("!" if cell.breaks else "")


# Format a row's limit
def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g}..{row.maximum:g}"
    if row.minimum is not None:
        return f">= {row.minimum:g}"
    if row.maximum is not None:
        return f"<= {row.maximum:g}"
    return "none"


# Lay out columns
def columns(lines):
    widths = [max(len(line[index]) for line in lines) for index in range(len(lines[0]))]
    return ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines]


# Lay out one line a row, one column a corner
def row_lines(rows, corners, judged):
    """Return the lines of the rows' cells at each corner, with each row's limit and unit."""
    grid = [["row", "limit", "unit"] + [corner.name for corner in corners]]
    for row in rows:
        cells = judged[row.name]
        grid.append([row.name, limit_text(row), row.unit]
                    + [cell_text(row, cells.get(corner.name)) for corner in corners])
    return columns(grid)


# Write the table of one candidate
def table_text(plan, candidate, judged):
    """Return the plain table of a candidate: one line a row, one column a corner."""
    lines = [
        f"study {candidate.name}" + (f": {candidate.about}" if candidate.about else ""),
        f"changes to {shown_path(plan.study.design)}: {changes_text(candidate)}",
        "Worst figure of each row over its grid at each corner, on the schematic. '!' breaks the",
        "row's limit, '-' the row does not run at that corner, a..b the least and the greatest,",
        "'void' a run of the cell failed, listed below.",
        "Runs are nominal: the samples and statistic of Monte Carlo rows are not used.",
        "",
    ]
    lines += row_lines(plan.rows, plan.corners, judged)

    # Tell where the worst sits
    for row in plan.rows:
        if row.name in POINT_ROWS and row.at:
            lines += ["", f"worst {row.name} at"]
            places = [[f"  {corner}", "void" if cell.void else point_text(cell.worst_at)]
                      for corner, cell in judged[row.name].items()]
            lines += columns(places) if places else []

    # List the failed runs with their reasons
    failures = [run for run in plan.runs if run.candidate == candidate.name and run.failure]
    if failures:
        lines += ["", f"failed runs, {len(failures)}"] + [f"  {run.failure}" for run in failures]
    return "\n".join(lines) + "\n"


# Write the figures of one candidate
def write_figures(plan, candidate, judged, path):
    runs = [run for run in plan.runs if run.candidate == candidate.name]
    data = {
        "candidate": candidate.name,
        "about": candidate.about,
        "changes": changes_text(candidate),
        "runs": [{"bench": run.bench.name, "corner": run.corner.name, "point": dict(run.parameters),
                  "folder": str(run.folder), "figures": run.figures, "failure": run.failure}
                 for run in runs],
        "rows": {row.name: {"figure": f"{row.bench}.{row.figure}", "min": row.minimum, "max": row.maximum,
                            "unit": row.unit,
                            "corners": {corner: vars(cell) for corner, cell in judged[row.name].items()}}
                 for row in plan.rows},
    }
    path.write_text(json.dumps(data, indent=2) + "\n")


# Compare the candidates
def summary_text(plan):
    """Return one line a candidate, the worst of each row over every corner, or void."""
    grid = [["candidate"] + [row.name for row in plan.rows]]
    for candidate in plan.candidates:
        line = [candidate.name]
        for row in plan.rows:
            points = [(point, run) for corner in plan.corners
                      for point, run in plan.cells.get((candidate.name, row.name, corner.name), [])]
            if any(run.failure for _, run in points):
                line.append("void")
                continue
            values = [(point, run.figures[row.figure]) for point, run in points]
            line.append(cell_text(row, worst(row, values)) if values else "-")
        grid.append(line)
    return "\n".join(["comparison, worst over every corner", ""] + columns(grid)) + "\n"


# Run a whole study
def run_study(study_path, candidates=None, corners=None, rows=None, jobs=None, output="build/study"):
    """Plan, run and report a study; return {candidate: {row: {corner: Cell}}}.

    Raises StudyError before anything runs on a fault of the study, and on
    failed runs once every table is written, listing each.
    """
    jobs = runner.check(jobs, error=StudyError)
    plan_of_study = plan(study_path, candidates, corners, rows, output)
    names = ", ".join(candidate.name for candidate in plan_of_study.candidates)
    print(f"study: {len(plan_of_study.runs)} runs of {names} into {plan_of_study.output}", flush=True)
    failures = execute(plan_of_study, jobs)

    # Write and print every candidate's table, failed runs as void cells
    failed = {run.candidate for run in failures}
    results = {}
    for candidate in plan_of_study.candidates:
        judged = judge(plan_of_study, candidate)
        folder = plan_of_study.output / candidate.name
        write_figures(plan_of_study, candidate, judged, folder / "figures.json")
        text = table_text(plan_of_study, candidate, judged)
        (folder / "table.txt").write_text(text)
        print("\n" + text, end="", flush=True)
        results[candidate.name] = judged
    if len(plan_of_study.candidates) > 1:
        print("\n" + summary_text(plan_of_study), end="", flush=True)

    # List every failed run
    if failures:
        listing = "\n".join(f"  {run.failure}" for run in failures)
        raise StudyError(f"{len(failures)} of {len(plan_of_study.runs)} runs failed, "
                         f"void cells in {', '.join(sorted(failed))}:\n{listing}")
    return results
