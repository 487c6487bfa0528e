"""Area optimiser of the error amplifier"""

import math
import time
import warnings
from dataclasses import dataclass
from pathlib import Path

from nitsize import config, parasitics, sizing
from nitsize import design as design_input
from nitsize.models import devices, figures, ldo, symmetrical_ota
from nitsize.models.devices import ModelError
from nitsize.models.passives import Passives, PassiveError
from nitsize.predict import BETWEEN_LOADS

# Rows that the constraints hold, by name
ROWS = ("pm", "psrr_100hz", "undershoot", "settle", "iq", "vout_min", "vout_max", "dropout")

# Passive corners that the crossings take, the extremes only
PASSIVE_EXTREMES = ("bcs", "wcs")

# Size of a shortfall that counts as one unit of violation, by check
SCALES = {"pm": 1.0, "psrr": 1.0, "settle": 1.0, "undershoot": 10.0, "iq": 0.1, "saturation": 0.01,
          "vout": 1.0, "solve": 1.0, "design": 1.0}

# Violation of a point that the model cannot solve
UNSOLVED = 10.0

# Screening points: a few of each figure from the first trial, and at most
# this many in all as full judgements add the points where they fail
SCREEN_EACH = 3
SCREEN_POINTS = 48

# Names and units of the winner's figures in the sizing file
FIGURE_NAMES = {"psrr": "psrr_100hz"}
FIGURE_UNITS = {"pm": "deg", "psrr_100hz": "db", "settle": "pct", "undershoot": "mv", "iq": "ua",
                "saturation_dc": "v", "saturation_dropout": "v", "vout_low": "mv", "vout_high": "mv"}

# Crossover table of the settle bench: the lowest over the corners is
# divided by the model's allowed error
CROSSOVER_ERROR = 1.25


class SizeError(Exception):
    """A search that cannot start or finds no feasible sizing, or a sizing that misses a point."""


@dataclass(frozen=True)
class Point:
    """One point at which a sizing is judged: a check at a crossing, load and ESR."""

    check: str
    crossing: int
    iload: float = 0.0
    esr: float = 0.01


@dataclass
class Finding:
    """The figure of one point against its limit."""

    point: Point
    name: str
    value: float
    limit: float
    sense: str
    where: str

    @property
    def shortfall(self):
        return (self.limit - self.value) if self.sense == "min" else (self.value - self.limit)

    @property
    def met(self):
        return self.shortfall <= 0


@dataclass
class Verdict:
    """The judgement of one sizing: met or not, its violation and every finding made."""

    met: bool
    violation: float
    findings: list
    failed: Finding = None
    reason: str = ""
    stage: str = ""


# Keep the least area of two
def least(first, second):
    """Return the (area, payload) of least area of two; the first on a tie, and a None loses."""
    if second is None:
        return first
    if first is None or second[0] < first[0]:
        return second
    return first


# Read a row's one value of a parameter
def single(row, key):
    values = dict(row.at).get(key, ())
    if len(values) != 1:
        raise SizeError(f"row {row.name} must give one value of {key}, not {values}")
    return values[0]


class Context:
    """Everything a search needs once: the specification, its rows, crossings, passives and tables."""

    def __init__(self, specification, drawn=None):
        self.specification = specification
        self.drawn = drawn
        try:
            self.configuration = config.load_config(specification.config)
            self.rows = {name: config.load_row(self.configuration, name) for name in ROWS}
        except (config.ConfigError, KeyError) as error:
            raise SizeError(f"{specification.config}: {error}") from None
        try:
            self.design_data = self._design_data(specification.design)
        except design_input.DesignError as error:
            raise SizeError(str(error)) from None
        self.corners = list(self.configuration.corners.values())
        self.crossings = self._crossings()
        self.table_corners = [crossing.name.split()[0] for crossing in self.crossings]
        try:
            self.mismatch = figures.mismatch_coefficients()
            self.passives = [Passives(crossing.res, crossing.cap, crossing.temp) for crossing in self.crossings]
            for corner in self.corners:
                devices.load_tables(corner.name, specification.tables)
        except (ModelError, PassiveError, config.ConfigError) as error:
            raise SizeError(str(error)) from None
        self.pm_loads = sorted(set(dict(self.rows["pm"].at)["iload"]) | set(BETWEEN_LOADS))
        self.pm_esrs = dict(self.rows["pm"].at)["esr"]
        self.settle_loads = dict(self.rows["settle"].at)["iload"]
        self.dc_loads = dict(self.rows["pm"].at)["iload"]
        self.points = self._points()
        self.loads = tuple(sorted({point.iload for point in self.points if point.check != "dropout"}))

    # Copy this context with another parasitic table
    def with_drawn(self, drawn):
        copied = object.__new__(Context)
        copied.__dict__.update(self.__dict__)
        copied.drawn = drawn
        return copied

    # Read the design input without its sizing file
    @staticmethod
    def _design_data(path):
        data = design_input._read_toml(path, "design input")
        if isinstance(data.get("design"), dict):
            data["design"].pop("sizing", None)
        return data

    # List the five corners and every crossing of extremes
    def _crossings(self):
        found, seen = [], set()
        for corner in self.corners + ldo.crossings(self.corners, PASSIVE_EXTREMES):
            key = (corner.name.split()[0], corner.res, corner.cap, corner.vdd)
            if key not in seen:
                seen.add(key)
                found.append(corner)
        return found

    # List every point in the order a full judgement takes them
    def _points(self):
        points = []
        crossings = range(len(self.crossings))
        points += [Point("dc", index, iload) for index in crossings for iload in self.dc_loads]
        points += [Point("dropout", index, figures.STEP_TO_A)
                   for index, crossing in enumerate(self.crossings) if crossing.vdd == min(ldo.RAILS)]
        points += [Point("pm", index, iload, esr) for index in crossings for iload in self.pm_loads
                   for esr in self.pm_esrs]
        points += [Point("psrr", index, single(self.rows["psrr_100hz"], "iload")) for index in crossings]
        points += [Point("undershoot", index, figures.STEP_TO_A, esr) for index in crossings
                   for esr in dict(self.rows["undershoot"].at)["esr"]]
        points += [Point("settle", index, iload, single(self.rows["settle"], "esr")) for index in crossings
                   for iload in self.settle_loads]
        return points


class Judge:
    """One sizing on the loop model: its regulators at every crossing and its findings point by point."""

    def __init__(self, context, tables):
        self.context = context
        data = {key: (dict(value) if isinstance(value, dict) else value)
                for key, value in context.design_data.items()}
        data["device"] = {**context.design_data["device"], **tables}
        self.design = design_input.check(data, context.specification.design)
        self.variant = symmetrical_ota.Variant()
        self._shared = {}
        self._regulators = {}
        self._sigmas = {}
        self._spreads = {}
        self._crossovers = None

    # Build the regulator of a crossing, at its rail or at a given supply
    def regulator(self, index, vin=None):
        key = (index, vin)
        if key not in self._regulators:
            crossing = self.context.crossings[index]
            tables = devices.load_tables(self.context.table_corners[index], self.context.specification.tables)
            shared = self._shared.setdefault((self.context.table_corners[index], crossing.res,
                                              crossing.vdd if vin is None else vin), {})
            loads = self.context.loads if vin is None else ()
            self._regulators[key] = ldo.Regulator(self.design, crossing, tables, self.context.passives[index],
                                                  self.variant, vin, shared, drawn=self.context.drawn, loads=loads)
        return self._regulators[key]

    # Find the input offset's sigma at a crossing, from its 1 mA state
    def offset_sigma(self, index):
        if index not in self._sigmas:
            state = self.regulator(index).state(1e-3)
            self._sigmas[index] = figures.offset_sigma(state.points, self.context.mismatch)
        return self._sigmas[index]

    # Find the margin's spread under the threshold shifts at one point
    def spread(self, point):
        """Return (spread in deg, {device: largest change in deg}) of the margin at a pm point, kept."""
        key = (point.crossing, point.iload, point.esr)
        if key not in self._spreads:
            mismatch = self.context.specification.mismatch
            self._spreads[key] = figures.margin_spread(self.regulator(point.crossing), point.iload, point.esr,
                                                       mismatch["devices"], mismatch["sigmas"], self.context.mismatch)
        return self._spreads[key]

    # Solve the shifted states of a crossing's loads in one batch
    def prepare_shifts(self, crossing, iloads):
        mismatch = self.context.specification.mismatch
        volts = figures.shift_volts(self.design, mismatch["devices"], mismatch["sigmas"], self.context.mismatch)
        self.regulator(crossing).solve_shifted(iloads, figures.shift_variants(volts))

    # Judge the margin under the threshold shifts
    def shifted(self, finding):
        """Return the pm Finding of a nominal one with the spread at its point taken off."""
        spread, _ = self.spread(finding.point)
        return Finding(finding.point, "pm", finding.value - spread, finding.limit, "min",
                       f"{finding.where}, {spread:.2f} deg under shifts")

    # Find the settle bench's crossover at each load
    def crossovers(self):
        """Return {load: crossover in Hz} of the settle bench: the lowest over the corners, divided by 1.25."""
        if self._crossovers is None:
            esr = single(self.context.rows["settle"], "esr")
            corners = range(len(self.context.corners))
            self._crossovers = {iload: min(self.regulator(index).loop(iload, esr).crossover_hz for index in corners)
                                / CROSSOVER_ERROR for iload in self.context.settle_loads}
        return self._crossovers

    # Judge one point
    def findings(self, point):
        """Return the Findings of one point, each a figure against its limit."""
        judge_check = CHECKS.get(point.check)
        if judge_check is None:
            raise SizeError(f"unknown check {point.check}")
        crossing = self.context.crossings[point.crossing]
        return judge_check(self, point, crossing, f"{crossing.name}, {point.iload:g} A")

    # Judge the output window, iq and saturation at one load
    def _dc(self, point, crossing, where):
        guard, limit, rows = self.context.specification.guard, self.context.specification.limit, self.context.rows
        regulator = self.regulator(point.crossing)
        state = regulator.state(point.iload)
        divider = (regulator.resistor("R1")[0] + regulator.resistor("R2")[0]) / regulator.resistor("R2")[0]
        spread = limit["offset_sigmas"] * self.offset_sigma(point.crossing) * divider
        found = [Finding(point, "vout_low", 1e3 * (state.vout - spread), 1e3 * rows["vout_min"].minimum
                         + guard["vout_mv"], "min", where),
                 Finding(point, "vout_high", 1e3 * (state.vout + spread), 1e3 * rows["vout_max"].maximum
                         - guard["vout_mv"], "max", where)]
        if point.iload == 0:
            iq = 1e6 * figures.quiescent_current(state, self.design.ibias_a)
            found.append(Finding(point, "iq", iq, rows["iq"].maximum - guard["iq_ua"], "max", where))
        if crossing.vdd == max(ldo.RAILS):
            margin, device = figures.saturation_margin(state, near_no_load=point.iload < 1e-4)
            found.append(Finding(point, "saturation", margin, limit["saturation_v"], "min", f"{where}, {device}"))
        return found

    # Judge saturation at the dropout point
    def _dropout(self, point, crossing, where):
        nominal = self.regulator(point.crossing).state(point.iload).vout
        supply = round(nominal + 1e-3 * self.context.rows["dropout"].maximum, 3)
        state = self.regulator(point.crossing, vin=supply).state(point.iload)
        margin, device = figures.saturation_margin(state)
        return [Finding(point, "saturation", margin, self.context.specification.limit["saturation_v"], "min",
                        f"{crossing.name.split()[0]} res_{crossing.res}, VIN {supply:g} V, 10 mA, {device}")]

    # Judge the phase margin
    def _pm(self, point, crossing, where):
        loop = self.regulator(point.crossing).loop(point.iload, point.esr)
        limit = self.context.rows["pm"].minimum + self.context.specification.guard["pm_deg"]
        return [Finding(point, "pm", loop.pm, limit, "min", f"{where}, {point.esr:g} Ohm")]

    # Judge the supply rejection
    def _psrr(self, point, crossing, where):
        rejection = self.regulator(point.crossing).psrr(point.iload)[100.0]
        limit = self.context.rows["psrr_100hz"].minimum + self.context.specification.guard["psrr_100hz_db"]
        return [Finding(point, "psrr", rejection, limit, "min", where)]

    # Judge the undershoot estimate
    def _undershoot(self, point, crossing, where):
        value = 1e3 * figures.undershoot_estimate(self.regulator(point.crossing), point.esr, ldo.OUTPUT_CAPACITANCE)
        limit = self.context.rows["undershoot"].maximum - self.context.specification.guard["undershoot_mv"]
        return [Finding(point, "undershoot", value, limit, "max", f"{crossing.name}, {point.esr:g} Ohm")]

    # Judge the settling tail
    def _settle(self, point, crossing, where):
        crossover = self.crossovers()[point.iload]
        value = figures.settle_share(self.regulator(point.crossing), point.iload, point.esr, crossover, 1e-6)
        limit = self.context.rows["settle"].maximum - self.context.specification.guard["settle_pct"]
        return [Finding(point, "settle", value, limit, "max", where)]


# Judge each check of a point
CHECKS = {"dc": Judge._dc, "dropout": Judge._dropout, "pm": Judge._pm, "psrr": Judge._psrr,
          "undershoot": Judge._undershoot, "settle": Judge._settle}


# Judge a sizing at its screening points, then at the rest
def judge(context, tables, screen=(), stop=True, shift_screen=None, shifts=True):
    """Return the Verdict of device tables, judged at the screening points, then at every other point.

    Every screening point is judged, and a sizing that misses any of them
    is refused there with the shortfalls of all of them, which gives the
    sampler the same measure of violation for every trial. The other points
    follow in the context's order, and with stop the judgement ends at the
    first of them that fails. A sizing that meets every point is then
    judged under the threshold shifts (judge_shifts), unless shifts is
    False.
    """
    try:
        judging = Judge(context, tables)
    except design_input.DesignError as error:
        refused = Finding(Point("design", -1), "design", 0.0, 1.0, "min", str(error))
        return Verdict(False, UNSOLVED, [], refused, str(error), "design")

    # Judge the screening points all
    findings = []
    for point in screen:
        try:
            findings += judging.findings(point)
        except ModelError as error:
            failed = Finding(point, "solve", 0.0, 1.0, "min", str(error))
            return Verdict(False, UNSOLVED + violation(findings), findings, failed, str(error), "screen")
    missed = [finding for finding in findings if not finding.met]
    if missed:
        return Verdict(False, violation(findings), findings, missed[0], reason_text(missed[0]), "screen")

    # Judge the rest up to the first failure
    chosen = set(screen)
    for point in context.points:
        if point in chosen:
            continue
        try:
            found = judging.findings(point)
        except ModelError as error:
            failed = Finding(point, "solve", 0.0, 1.0, "min", str(error))
            return Verdict(False, UNSOLVED, findings, failed, str(error), "full")
        findings += found
        missed = [finding for finding in found if not finding.met]
        if missed and stop:
            return Verdict(False, violation(found), findings, missed[0], reason_text(missed[0]), "full")
    missed = [finding for finding in findings if not finding.met]
    if missed:
        return Verdict(False, violation(findings), findings, missed[0], reason_text(missed[0]), "full")
    if not shifts:
        return Verdict(True, 0.0, findings, stage="full")
    return judge_shifts(context, judging, findings, stop, shift_screen)


# Judge the margin under the threshold shifts
def judge_shifts(context, judging, findings, stop=True, shift_screen=None):
    """Return the Verdict of a sizing that meets every point nominally, with the shifts' spread taken off.

    The shifts cost a DC solve each, so they are taken only at the margin's
    points that lie within reach of their bound: first the points of
    shift_screen, where earlier sizings failed, then the others from the
    least margin up, until a margin lies further above its bound than the
    greater of the specification's reach and the largest spread found.
    Without stop, every margin point is judged. A point that fails joins
    shift_screen.
    """
    reach = context.specification.mismatch["reach_deg"]
    margins = {finding.point: index for index, finding in enumerate(findings) if finding.name == "pm"}
    screened = [point for point in (shift_screen or ()) if point in margins]
    rest = sorted((point for point in margins if point not in screened),
                  key=lambda point: (findings[margins[point]].shortfall * -1, margins[point]))
    prepared = set()
    for number, point in enumerate(screened + rest):
        nominal = findings[margins[point]]
        if stop and number >= len(screened) and -nominal.shortfall >= reach:
            break
        try:
            if point.crossing not in prepared:
                prepared.add(point.crossing)
                judging.prepare_shifts(point.crossing, sorted({other.iload for other in margins
                                                               if other.crossing == point.crossing
                                                               and -findings[margins[other]].shortfall < reach}))
            shifted = judging.shifted(nominal)
        except ModelError as error:
            failed = Finding(point, "solve", 0.0, 1.0, "min", f"under shifts: {error}")
            return Verdict(False, UNSOLVED, findings, failed, str(error), "shift")
        reach = max(reach, judging.spread(point)[0])
        findings[margins[point]] = shifted
        if not shifted.met:
            if shift_screen is not None and point not in shift_screen:
                shift_screen.append(point)
            if stop:
                return Verdict(False, violation([shifted]), findings, shifted, reason_text(shifted), "shift")
    missed = [finding for finding in findings if not finding.met]
    if missed:
        return Verdict(False, violation(missed), findings, missed[0], reason_text(missed[0]), "shift")
    return Verdict(True, 0.0, findings, stage="shift")


# Describe a failing finding
def reason_text(finding):
    return f"{finding.name} {finding.value:.4g} against {finding.limit:.4g} at {finding.where}"


# Add up the shortfalls found
def violation(findings):
    """Return the sum of the shortfalls of the findings missed, each over its check's scale."""
    total = sum(finding.shortfall / SCALES.get(finding.name, SCALES["vout"])
                for finding in findings if not finding.met)
    return total if math.isfinite(total) else UNSOLVED


# Choose the first screening points
def first_screen(context, tables):
    """Return the points nearest their limits of a sizing judged at every point, a few of each figure.

    The points are taken figure by figure in name order, each figure's
    nearest to its limit first, so the screen is fixed by the sizing alone.
    """
    verdict = judge(context, tables, stop=False, shifts=False)
    by_name = {}
    for finding in verdict.findings:
        by_name.setdefault(finding.name, []).append(finding)
    screen = []
    for name in sorted(by_name):
        ranked = sorted(by_name[name], key=lambda finding: -finding.shortfall)
        for finding in [finding for finding in ranked if finding.point not in screen][:SCREEN_EACH]:
            screen.append(finding.point)
    return screen


# Ask the trial for every variable
def suggest(trial, specification):
    """Return {variable: value} of a trial, each variable over its range in the specification."""
    choice = {}
    for group in specification.groups.values():
        choice[f"{group.name}.density"] = trial.suggest_float(f"{group.name}.density", *group.density, log=True)
        index = trial.suggest_int(f"{group.name}.length_index", 0, len(group.lengths) - 1)
        choice[f"{group.name}.length"] = group.lengths[index]
        for device, (low, high) in group.ratio.items():
            choice[f"{group.name}.{device}"] = trial.suggest_int(f"{group.name}.{device}", low, high)
    singles = specification.singles
    choice["MB.fingers"] = trial.suggest_int("MB.fingers", *singles["MB"]["fingers"])
    for key, name in (("finger_widths_um", "finger_width"), ("lengths_um", "length")):
        values = singles["MZ"][key]
        choice[f"MZ.{name}"] = values[trial.suggest_int(f"MZ.{name}_index", 0, len(values) - 1)]
    choice["RZ.segments"] = trial.suggest_int("RZ.segments", *singles["RZ"]["segments"])
    low, high = singles["CZ"]["side_um"]
    choice["CZ.side"] = trial.suggest_float("CZ.side", low, high, step=sizing.SIDE_GRID_UM)
    return choice


# Turn a choice into the trial's parameters
def parameters(specification, choice):
    """Return optuna's parameters of a choice: list variables as their index, the rest as they are."""
    found = {}
    for name, shape in sizing.variables(specification).items():
        if shape[0] == "list":
            found[f"{name}_index"] = list(shape[1]).index(choice[name])
        else:
            found[name] = choice[name]
    return found


# Run the search
def search(context, report=print):
    """Return (trial number, device tables, area, counts) of the least-area sizing that meets every point."""
    import optuna
    specification = context.specification
    optuna.logging.set_verbosity(optuna.logging.WARNING)

    # Use the multivariate sampler, which optuna still calls experimental
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
        sampler = optuna.samplers.TPESampler(seed=specification.seed, n_startup_trials=specification.startup_trials,
                                             multivariate=True)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    best, failures = None, {}
    counts = {"judged": 0, "skipped": 0, "refused": 0, "screened out": 0, "missed": 0, "missed under shifts": 0,
              "met": 0}
    started = time.process_time()

    # Screen at the start's points nearest their limits
    screen, shift_screen = [], []
    if specification.start:
        screen = first_screen(context, sizing.device_tables(specification, specification.start))
        report(f"size: {len(screen)} screening points from the start's nearest to their limits")

    # Judge one trial
    def objective(trial):
        nonlocal best
        choice = suggest(trial, specification)
        tables = sizing.device_tables(specification, choice)
        area = sizing.area(tables)["total"]
        if best is not None and area >= best[0]:
            counts["skipped"] += 1
            raise optuna.TrialPruned()
        counts["judged"] += 1
        verdict = judge(context, tables, screen, shift_screen=shift_screen)
        trial.set_constraint("violation", verdict.violation)
        if verdict.met:
            counts["met"] += 1
            best = least(best, (area, (trial.number, tables, choice)))
            report(f"size: trial {trial.number}: {area:.1f} um2 meets every point, the least so far")
            return area
        counts[{"screen": "screened out", "design": "refused", "shift": "missed under shifts"}.get(verdict.stage,
                                                                                                  "missed")] += 1
        failures[verdict.failed.name] = failures.get(verdict.failed.name, 0) + 1
        if verdict.stage == "full" and len(screen) < SCREEN_POINTS:
            screen.append(verdict.failed.point)
            report(f"size: trial {trial.number} passed the screen and missed {verdict.reason}; screening there too")
        return area

    # Start from the specification's first choice, then run the trials, one thread
    if specification.start:
        study.enqueue_trial(parameters(specification, specification.start))
    for number in range(specification.trials):
        study.optimize(objective, n_trials=1, n_jobs=1)
        if (number + 1) % 25 == 0:
            least_text = f"{best[0]:.1f} um2 at trial {best[1][0]}" if best else "none met yet"
            report(f"size: {number + 1} of {specification.trials} trials: " +
                   ", ".join(f"{count} {name}" for name, count in counts.items()) +
                   f"; least {least_text}; {time.process_time() - started:.0f} s of CPU")
            report("size: failing figures " + ", ".join(f"{name} {count}" for name, count in sorted(failures.items())))
    if best is None:
        raise SizeError(f"{specification.path}: none of the {specification.trials} trials meets every point; "
                        f"the figures that failed: " + ", ".join(f"{name} in {count} trial{'' if count == 1 else 's'}"
                                                                  for name, count in sorted(failures.items())))
    area, (number, tables, choice) = best
    return number, tables, choice, area, counts


# Gather the winner's predicted figures
def predicted(context, tables):
    """Return {figure: value} of the winner, and the settle bench's crossovers.

    Each figure is the worst over every point, and again over the five
    corners of the sign-off configuration alone, which signoff judges, with
    where it sits and its limit with the guard band. The margin is taken
    under the threshold shifts at every point, and a winner that then
    misses a point beyond the search's reach is refused.
    """
    judging = Judge(context, tables)
    worst = {}
    five = len(context.corners)
    for crossing in range(len(context.crossings)):
        judging.prepare_shifts(crossing, context.pm_loads)
    for point in context.points:
        for finding in judging.findings(point):
            if finding.name == "pm":
                finding = judging.shifted(finding)
                if not finding.met:
                    raise SizeError(f"the winner misses {reason_text(finding)}, a point that the search left "
                                    f"beyond its reach; raise mismatch.reach_deg of {context.specification.path}")
            name = FIGURE_NAMES.get(finding.name, finding.name)
            keys = [f"{name}_{point.check}" if finding.name == "saturation" else name]
            if point.crossing < five:
                keys.append(keys[0] + "_corners")
            for key in keys:
                if key not in worst or finding.shortfall > worst[key].shortfall:
                    worst[key] = finding
    found = {}
    for key in sorted(worst):
        finding = worst[key]
        base = key.removesuffix("_corners")
        unit = FIGURE_UNITS[base]
        found[f"{base}_{unit}" + ("_corners" if key.endswith("_corners") else "")] = round(finding.value, 4 if
                                                                                              unit == "v" else 2)
        found[f"{key}_at"] = finding.where
        found[f"{key}_limit"] = round(finding.limit, 4)
    found["offset_sigma_mv"] = round(1e3 * max(judging.offset_sigma(index) for index in range(len(context.crossings))),
                                     3)

    # Record the largest spread under the shifts and its parts
    largest = max((point for point in context.points if point.check == "pm"), key=lambda point: judging.spread(point)[0])
    spread, changes = judging.spread(largest)
    crossing = context.crossings[largest.crossing]
    found["pm_spread_deg"] = round(spread, 2)
    found["pm_spread_at"] = f"{crossing.name}, {largest.iload:g} A, {largest.esr:g} Ohm"
    for name, change in changes.items():
        found[f"pm_spread_{name}_deg"] = round(change, 2)
    return found, judging.crossovers()


# Write the settle bench's crossover table
def crossover_text(specification, crossovers):
    """Return the include file of the settle bench: its crossover at each load, as a .param line."""
    loads = sorted(crossovers)
    terms = [f"iload < {value_text(loads[index + 1] / 2, round_down=False)} ? {value_text(crossovers[loads[index]])}"
             for index in range(len(loads) - 1)]
    expression = " : ".join(terms + [value_text(crossovers[loads[-1]])])
    lines = [
        "* settle bench: crossover of each load",
        "*",
        "* Generated by `python -m nitsize size` (nitsize/optimiser.py) from",
        f"* {specification.path.as_posix()}; do not edit, run the command again.",
        "* Each value is the loop model's lowest crossover over the five corners at",
        f"* 10 mOhm, divided by {CROSSOVER_ERROR:g}, the model's allowed error, and rounded down",
        "* to three figures. A lower crossover leaves fewer periods in the window.",
        f".param crossover = {{{expression}}}",
    ]
    return "\n".join(lines) + "\n"


# Write a number as SPICE reads it
def value_text(value, round_down=True):
    """Return a positive number to three figures, rounded down unless round_down is False."""
    if value <= 0 or not math.isfinite(value):
        raise SizeError(f"{value} is not a positive crossover or load")
    if not round_down:
        return f"{value:.3g}"
    exponent = math.floor(math.log10(value))
    rounded = math.floor(value / 10 ** (exponent - 2) * (1 + 1e-12)) * 10 ** (exponent - 2)
    return f"{rounded:.3g}"


# Write the winner's sizing file and crossover table
def winner_texts(context, number, tables, choice):
    """Return {committed path: text} of the sizing file and the settle bench's crossover table of a winner."""
    specification = context.specification
    figures_found, crossovers = predicted(context, tables)
    record = {"trial": number, "area": {key: round(value, 2) for key, value in sizing.area(tables).items()},
              "choice": choice, "predicted": figures_found}
    return {specification.output: sizing.sizing_text(specification, tables, record),
            specification.settle_crossovers: crossover_text(specification, crossovers)}


# Read a sizing specification
def specification_of(path):
    try:
        return sizing.load_specification(path)
    except sizing.SizingError as error:
        raise SizeError(str(error)) from None


# Read a parasitic table for the model
def parasitic_table(path):
    try:
        return parasitics.load_table(path)
    except parasitics.ParasiticsError as error:
        raise SizeError(str(error)) from None


# Search once against the committed search table
def size(specification_path, output_dir=None, report=print):
    """Run the search against the specification's search table and write the sizing file and crossover table.

    The files go where the specification names them, or into output_dir,
    and are written only once the search has succeeded.
    """
    specification = specification_of(specification_path)
    started_wall, started_cpu = time.monotonic(), time.process_time()
    drawn = parasitic_table(specification.parasitics) if specification.parasitics else None
    context = Context(specification, drawn)
    report(f"size: {len(context.crossings)} crossings, {len(context.points)} points a sizing, "
           f"{specification.trials} trials, seed {specification.seed}, "
           f"{f'parasitics of {specification.parasitics}' if drawn else 'on the schematic form of the model'}")
    number, tables, choice, area, counts = search(context, report)
    texts = winner_texts(context, number, tables, choice)

    # Write both files only now that the search has succeeded
    written = []
    for path, text in texts.items():
        target = Path(output_dir) / path.name if output_dir else path
        parasitics.write_text(target, text)
        written.append(target)
        report(f"size: wrote {target}")
    wall, cpu = time.monotonic() - started_wall, time.process_time() - started_cpu
    report(f"size: trial {number} wins with {area:.1f} um2; {specification.trials} trials in {wall:.0f} s, "
           f"{cpu:.0f} s of CPU, {specification.trials / cpu:.2f} trials a CPU second")
    return written


# Read the sized devices of a sizing file
def committed_tables(specification, sizing_path=None):
    """Return {device: TOML table} of the devices that the search sizes, from the sizing file."""
    try:
        tables = design_input.read(specification.design, sizing_path or specification.output)["device"]
    except design_input.DesignError as error:
        raise SizeError(str(error)) from None
    return {name: tables[name] for name in specification.sized_devices}


# Judge the committed sizing with its drawn table
def check(specification_path, sizing_path=None, drawn_path=None, report=print):
    """Judge the committed sizing on the model with the drawn parasitic table at every point, under the shifts.

    Return the Verdict; raise SizeError when any point misses.
    """
    specification = specification_of(specification_path)
    sizing_path = Path(sizing_path or specification.output)
    drawn_path = Path(drawn_path or specification.drawn)
    sized = committed_tables(specification, sizing_path)
    context = Context(specification, parasitic_table(drawn_path))
    verdict = judge(context, sized, stop=False)
    points = len(context.points)
    if not verdict.met:
        missed = [finding for finding in verdict.findings if not finding.met]
        raise SizeError(f"{sizing_path} misses {len(missed)} findings on the model with {drawn_path}, the first "
                        f"{reason_text(missed[0] if missed else verdict.failed)}")
    least_margin = min((finding for finding in verdict.findings if finding.name == "pm"), key=lambda item: item.value)
    report(f"size: {sizing_path} meets all {points} points on the model with {drawn_path}; least margin under the "
           f"shifts {least_margin.value:.2f} deg against {least_margin.limit:.2f} at {least_margin.where}")
    return verdict
