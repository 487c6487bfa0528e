"""Loop model's candidate table"""

import itertools
import json
import time
from pathlib import Path

from nitsize import config, study
from nitsize import design as design_input
from nitsize.models import figures as model_figures
from nitsize.models import ldo, symmetrical_ota
from nitsize.models.devices import ModelError

# Rows the model predicts, and the figure of each
FIGURES = {"stb.pm": "pm", "psrr.psrr_100hz": "psrr_100hz", "psrr.psrr_1khz": "psrr_1khz"}

# Loads between the pm row's points, held by the optimiser
BETWEEN_LOADS = (3e-6, 3e-5, 3e-4, 2e-3, 5e-3)


class PredictError(Exception):
    """A candidate that the model does not describe, or a model that cannot solve."""


# Read a candidate's design and topology
def candidate_design(plan_study, data, candidate):
    """Return (Design, Variant) of a study candidate, or raise PredictError."""
    if candidate.model is None and candidate.templates != "templates":
        raise PredictError(f"candidate {candidate.name} changes the templates ({candidate.templates}) "
                           f"and gives no model key, so the loop model does not describe it")
    try:
        variant = symmetrical_ota.Variant(**(candidate.model or {}))
    except (TypeError, ModelError) as error:
        raise PredictError(f"candidate {candidate.name}: model {candidate.model}: {error}") from None
    changed = study.apply(data, candidate, plan_study.design)
    try:
        design = design_input.check(changed, study.shown_path(plan_study.design))
    except design_input.DesignError as error:
        raise PredictError(f"candidate {candidate.name}: {error}") from None
    return design, variant


# Evaluate one row at one corner
def row_values(regulator, row):
    """Return [(point, value)] of a row at every point of its grid."""
    values = []
    for point in itertools.product(*(values for _, values in row.at)):
        shown = dict(zip(row.keys, point))
        unknown = set(shown) - {"iload", "esr"}
        if unknown:
            raise PredictError(f"row {row.name}: the model takes iload and esr, not {', '.join(sorted(unknown))}")
        if row.bench == "stb":
            loop = regulator.loop(shown["iload"], shown["esr"])
            values.append((shown, loop.pm))
        else:
            rejection = regulator.psrr(shown.get("iload", 1e-3), shown.get("esr", 0.01))
            values.append((shown, rejection[100.0 if row.figure == "psrr_100hz" else 1000.0]))
    return values


# Evaluate every point of one candidate at one corner
def corner_figures(regulator, pm_row):
    """Return the loop figures at every load and ESR of the pm row and the loads between."""
    loads = sorted(set(dict(pm_row.at)["iload"]) | set(BETWEEN_LOADS))
    regulator.prepare(loads)
    points = []
    for iload in loads:
        for esr in dict(pm_row.at)["esr"]:
            loop = regulator.loop(iload, esr)
            points.append({"iload": iload, "esr": esr, "pm": loop.pm, "crossover_hz": loop.crossover_hz,
                           "loop_gain_db": loop.loop_gain_db})
    rejection = regulator.psrr()
    return {"points": points, "psrr_100hz": rejection[100.0], "psrr_1khz": rejection[1000.0]}


# Model one candidate
def predict(plan_study, configuration, data, candidate, rows, corners, tables):
    """Return ({row: {corner: Cell}}, figures) of one candidate."""
    design, variant = candidate_design(plan_study, data, candidate)
    judged = {row.name: {} for row in rows}
    figures = {}
    pm_row = config.load_row(configuration, "pm")
    for corner in corners:
        try:
            regulator = ldo.regulator_at(design, corner, tables, variant)
            for row in rows:
                if row.corners is None or corner.name in row.corners:
                    judged[row.name][corner.name] = study.worst(row, row_values(regulator, row))
            figures[corner.name] = corner_figures(regulator, pm_row)
        except ModelError as error:
            raise PredictError(f"candidate {candidate.name} at {corner.name}: {error}") from None
    return judged, figures


# Write the plain table of one candidate
def table_text(plan_study, candidate, rows, corners, judged, figures):
    lines = [
        f"model {candidate.name}" + (f": {candidate.about}" if candidate.about else ""),
        f"changes to {study.shown_path(plan_study.design)}: {study.changes_text(candidate)}",
        "Worst figure of each row over its grid at each corner, from the loop model and the gm/ID",
        "tables. '!' breaks the row's limit, '-' the row does not run at that corner.",
        "",
    ]
    lines += study.row_lines(rows, corners, judged)

    # Tell where the worst margin sits
    if "pm" in judged:
        lines += ["", "worst pm at"]
        lines += study.columns([[f"  {corner}", study.point_text(cell.worst_at)]
                                for corner, cell in judged["pm"].items()])

    # List the least margin at every load, the loads between included
    loads = sorted({point["iload"] for values in figures.values() for point in values["points"]})
    grid = [["iload"] + [corner.name for corner in corners]]
    for iload in loads:
        grid.append([f"{iload:g}"] + [
            f"{min(point['pm'] for point in figures[corner.name]['points'] if point['iload'] == iload):.1f}"
            for corner in corners])
    lines += ["", "least pm over the ESRs at each load, deg"] + study.columns(grid)
    return "\n".join(lines) + "\n"


# Model the chosen candidates
def run_model(study_path, candidates=None, corners=None, tables="build/tables", output="build/model"):
    """Model the candidates that the model describes and write their tables; return the judged cells."""
    try:
        plan_study = study.load_study(study_path)
        configuration = config.load_config(plan_study.config)
    except config.ConfigError as error:
        raise PredictError(str(error)) from None
    rows = [name for name, (_, entry) in configuration.rows.items() if entry.get("figure") in FIGURES]
    chosen_candidates, chosen_rows, chosen_corners = study.choose(plan_study, configuration, candidates,
                                                                 corners, rows)

    # Keep the candidates that the model describes, unless named
    if not candidates:
        chosen_candidates = [candidate for candidate in chosen_candidates
                             if candidate.model is not None or candidate.templates == "templates"]
    results = {}
    for candidate in chosen_candidates:
        started = time.monotonic()
        data = study.candidate_data(plan_study, candidate)
        judged, figures = predict(plan_study, configuration, data, candidate, chosen_rows, chosen_corners,
                                  tables)
        folder = Path(output) / candidate.name
        folder.mkdir(parents=True, exist_ok=True)
        text = table_text(plan_study, candidate, chosen_rows, chosen_corners, judged, figures)
        (folder / "table.txt").write_text(text)
        (folder / "figures.json").write_text(json.dumps(
            {"candidate": candidate.name, "generator": "python -m nitsize model (nitsize/predict.py)",
             "corners": figures,
             "rows": {name: {corner: vars(cell) for corner, cell in cells.items()} for name, cells in judged.items()}},
            indent=2) + "\n")
        print(f"\n{text}model: {candidate.name} in {time.monotonic() - started:.1f} s", flush=True)
        results[candidate.name] = judged
    return results


# Take the shifts at the points within reach of the margin's bound
def shifted_figures(regulator, figures, mismatch, bound, coefficients):
    """Return [(iload, esr, spread)] of the margin points within reach, as the optimiser takes them.

    The points are taken from the least margin up, until a margin lies
    further above bound than the greater of the reach and the largest
    spread found.
    """
    reach = mismatch["reach_deg"]
    spreads = []
    near = {point["iload"] for point in figures["points"] if point["pm"] - bound < reach}
    volts = model_figures.shift_volts(regulator.design, mismatch["devices"], mismatch["sigmas"], coefficients)
    regulator.solve_shifted(sorted(near), model_figures.shift_variants(volts))
    for point in sorted(figures["points"], key=lambda point: point["pm"]):
        if point["pm"] - bound >= reach:
            break
        spread, _ = model_figures.margin_spread(regulator, point["iload"], point["esr"], mismatch["devices"],
                                                mismatch["sigmas"], coefficients)
        reach = max(reach, spread)
        spreads.append((point["iload"], point["esr"], spread))
    return spreads


# Time one full evaluation
def benchmark(design_path="designs/ldo/design.toml", config_path="signoff/ldo.toml", tables="build/tables",
              repeats=3, specification_path="designs/ldo/specification.toml"):
    """Return the CPU seconds of each of repeats full evaluations of a design, printing each.

    A full evaluation solves every corner at every load and ESR of the pm
    row and the loads between, and the supply rejection at each corner.
    Each is timed twice, alone and with the threshold shifts of the sizing
    specification's [mismatch] table at the points within its reach. The
    tables are loaded once before the first, so only the model is timed.
    """
    from nitsize import sizing
    configuration = config.load_config(config_path)
    design = design_input.load(design_path)
    pm_row = config.load_row(configuration, "pm")
    specification = sizing.load_specification(specification_path)
    bound = pm_row.minimum + specification.guard["pm_deg"]
    coefficients = model_figures.mismatch_coefficients()
    for corner in configuration.corners.values():
        ldo.regulator_at(design, corner, tables)

    # Evaluate from scratch each time
    seconds = []
    for repeat in range(1, repeats + 1):
        for shifted in (False, True):
            started = time.process_time()
            count = 0
            for corner in configuration.corners.values():
                regulator = ldo.regulator_at(design, corner, tables)
                figures = corner_figures(regulator, pm_row)
                if shifted:
                    count += len(shifted_figures(regulator, figures, specification.mismatch, bound, coefficients))
            seconds.append(time.process_time() - started)
            shown = f", with the shifts at {count} points" if shifted else ""
            print(f"model: full evaluation {repeat} of {repeats}{shown}: {seconds[-1]:.2f} s of CPU", flush=True)
    return seconds
