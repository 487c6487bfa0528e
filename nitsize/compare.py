"""Reduced extraction against Magic's full netlist"""

import re
import resource
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from nitsize import rounds
from nitsize.optimiser import SizeError

CONFIG = "signoff/ldo.toml"
SCHEMATIC = "build/netlist/ldo.spice"
CELLS = ("ldo_pass", "ldo_divider", "ldo_ea")
BLOCK = ("ldo",)
FORMS = {"full": "build/extracted/{cell}.spice", "reduced": "build/reduced/{cell}.spice"}
OUTPUT = "build/compare"

# Bound of each compared figure: how the difference is taken, its bound and unit
BOUNDS = {
    "dropout": ("absolute", 1.0, "mV"),
    "pm": ("absolute", 0.5, "deg"),
    "psrr_100hz": ("absolute", 0.5, "dB"),
    "undershoot": ("relative", 2.0, "%"),
    "left_pct": ("absolute", 0.5, "points"),
    "vout_min": ("absolute", 0.5e-3, "V"),
    "vout_max": ("absolute", 0.5e-3, "V"),
    "iq": ("relative", 1.0, "%"),
}

# Benches of the whole comparison, and the short one's runs
BENCHES = ("dc", "iq", "dropout", "stb", "psrr", "load_step", "settle")
SHORT = (("dropout", ()), ("stb", ("iload=0.01", "esr=0.01")))

# A figure line of `signoff sim`: bench, corner, point and figures
FIGURE_LINE = re.compile(r"^(\w+) (\w+)((?: [\w.]+=\S+?)*)( mismatch)?: (.+)$")
FIGURE = re.compile(r"^(\w+)=([-+0-9.eE]+)$")


class CompareError(Exception):
    """A comparison that cannot run or read its runs."""


@dataclass(frozen=True)
class Row:
    """One figure in both netlists."""
    bench: str
    corner: str
    point: str
    figure: str
    full: float
    reduced: float

    @property
    def difference(self):
        kind, _, _ = BOUNDS[self.figure]
        if kind == "relative":
            if self.full == 0:
                raise CompareError(f"{self.label}: the full netlist reads zero, so no relative difference")
            return abs(self.reduced - self.full) / abs(self.full) * 100
        return abs(self.reduced - self.full)

    @property
    def bound(self):
        return BOUNDS[self.figure][1]

    @property
    def unit(self):
        return BOUNDS[self.figure][2]

    @property
    def met(self):
        return self.difference <= self.bound

    @property
    def label(self):
        return " ".join(part for part in (self.bench, self.corner, self.point, self.figure) if part)


# Put the cells' netlists of one form in the block's schematic
def block_netlist(schematic_text, pattern, cells=CELLS):
    text = schematic_text
    for cell in cells:
        path = Path(pattern.format(cell=cell))
        if not path.is_file():
            raise CompareError(f"{path}: no such netlist of {cell}; run make reduced")
        try:
            text = rounds.extracted_block(text, path.read_text(), cell)
        except SizeError as error:
            raise CompareError(f"{path}: {error}") from None
    return text


# Read the figures that `signoff sim` printed
def read_figures(text, benches):
    """Return {(bench, corner, point, figure): value} of the compared figures.

    A run that printed a message in place of its figures is an error, and so
    is a bench without one compared figure. Mismatch lines are skipped.
    """
    found, failed = {}, []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match[1] not in benches or match[4]:
            continue
        parts = [FIGURE.match(part.strip()) for part in match[5].split(", ")]
        if not all(parts):
            failed.append(line)
            continue
        for part in parts:
            if part[1] in BOUNDS:
                found[(match[1], match[2], match[3].strip(), part[1])] = float(part[2])
    if failed:
        raise CompareError(f"{len(failed)} run{'s' if len(failed) > 1 else ''} printed no figures: {failed[0][:300]}")
    missing = [bench for bench in benches if not any(key[0] == bench for key in found)]
    if missing:
        raise CompareError(f"signoff sim printed no compared figure of {', '.join(missing)}")
    return found


# Run the benches on one form
def run_form(netlist, runs, corner, jobs, folder):
    """Return (text printed, CPU seconds, wall seconds) of every run on netlist."""
    printed, started, before = [], time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    for benches, points in runs:
        command = ["signoff", "sim", CONFIG, *benches, "--schematic", "--samples", "0", "-D", f"schematic={netlist}",
                   "--corner", corner, "-j", str(jobs), "--out", str(folder / "_".join(benches))]
        for point in points:
            command += ["--at", point]
        print(f"compare: {' '.join(command)}", flush=True)
        try:
            done = subprocess.run(command, capture_output=True, text=True)
        except OSError as error:
            raise CompareError(f"cannot run signoff: {error}") from None
        if done.returncode not in (0, 1):
            raise CompareError(f"signoff sim exited {done.returncode}: {(done.stdout + done.stderr).strip()[-400:]}")
        printed.append(done.stdout)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return "\n".join(printed), cpu, time.monotonic() - started


# Pair the figures of both forms
def pair(full, reduced):
    if set(full) != set(reduced):
        lost = sorted(" ".join(key) for key in set(full) ^ set(reduced))
        raise CompareError(f"the two netlists printed different figures: {'; '.join(lost[:4])}")
    return [Row(*key, full[key], reduced[key]) for key in sorted(full)]


# Write the report
def report_text(rows, corner, times, command):
    lines = [f"# Comparison of the reduced extraction with Magic's full netlist at {corner}",
             f"# Generated by `{command}`; do not edit.", "",
             f'corner = "{corner}"', f"rows = {len(rows)}", f"missed = {sum(not row.met for row in rows)}", ""]
    for form, (cpu, wall) in times.items():
        lines += ["[[time]]", f'netlist = "{form}"', f"cpu_s = {cpu:.1f}", f"wall_s = {wall:.1f}", ""]
    for row in rows:
        lines += ["[[row]]", f'bench = "{row.bench}"', f'point = "{row.point}"', f'figure = "{row.figure}"',
                  f"full = {row.full!r}", f"reduced = {row.reduced!r}", f"difference = {row.difference:.6g}",
                  f"bound = {row.bound!r}", f'unit = "{row.unit}"', f"met = {'true' if row.met else 'false'}", ""]
    return "\n".join(lines)


# Read a written report and judge its rows again
def load_report(path):
    import tomllib
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CompareError(f"{path}: cannot be read ({error})") from None
    rows = []
    for entry in data.get("row", []):
        try:
            if entry["figure"] not in BOUNDS:
                raise CompareError(f"{path}: {entry['figure']} has no bound")
            rows.append(Row(entry["bench"], data["corner"], entry["point"], entry["figure"],
                            float(entry["full"]), float(entry["reduced"])))
        except (KeyError, TypeError, ValueError) as error:
            raise CompareError(f"{path}: a row lacks or garbles {error}") from None
    if not rows:
        raise CompareError(f"{path}: no rows")
    return rows


# Run the comparison
def compare(corner="ss_cold", short=False, jobs=2, output=None, schematic=SCHEMATIC, reduced=None, block=False):
    """Compare the three cells' netlists in the block's schematic, or with block the routed block's."""
    forms = FORMS | ({"reduced": reduced} if reduced else {})
    cells = BLOCK if block else CELLS
    folder = Path(OUTPUT) / ("short" if short else "whole") / ("block" if block else "cells") / corner
    folder.mkdir(parents=True, exist_ok=True)
    try:
        schematic_text = Path(schematic).read_text()
    except OSError as error:
        raise CompareError(f"cannot read the schematic: {error}") from None
    runs = [((bench,), points) for bench, points in SHORT] if short else [(BENCHES, ())]
    benches = tuple(bench for names, _ in runs for bench in names)
    figures, times = {}, {}
    for form, pattern in forms.items():
        netlist = folder / form / "ldo.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(block_netlist(schematic_text, pattern, cells))
        text, cpu, wall = run_form(netlist.as_posix(), runs, corner, jobs, folder / form)
        (folder / form / "printed.txt").write_text(text)
        figures[form] = read_figures(text, benches)
        times[form] = (cpu, wall)
        print(f"compare: {form}: {len(figures[form])} figures, {cpu:.1f} s of CPU, {wall:.1f} s of wall time",
              flush=True)
    rows = pair(figures["full"], figures["reduced"])
    command = f"nitsize compare --corner {corner}" + (" --short" if short else "") + (" --block" if block else "") + \
        (f" --reduced {reduced}" if reduced else "") + (f" --output {output}" if output else "")
    output = Path(output) if output else folder / "comparison.toml"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(report_text(rows, corner, times, command))
    for row in rows:
        state = "met" if row.met else "MISSED"
        print(f"compare: {row.label}: full {row.full:g}, reduced {row.reduced:g}, difference "
              f"{row.difference:.3g} {row.unit} (bound {row.bound:g}) {state}")
    missed = [row for row in rows if not row.met]
    print(f"compare: {len(rows) - len(missed)} of {len(rows)} figures within their bounds; wrote {output}")
    return rows

