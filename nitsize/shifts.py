"""Threshold shift study"""

import argparse
import json
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from nitsize import design as design_input
from nitsize.models import figures
from nitsize.models.devices import ModelError

# Transistors of the error amplifier and the pass devices, by cell
CELLS = {"ldo_ea": ("MBD", "MT", "M1", "M2", "ML1", "ML2", "MO1", "MO2", "MND", "MNO", "MB", "MF", "MZ"),
         "ldo_pass": ("MP", "MS")}

# Points of the study: the locked Monte Carlo point of the pm row and the
# pm row's worst heavy and light loads on the schematic
POINTS = (("ff_cold", 1e-4, 0.01), ("ss_cold", 1e-2, 0.01), ("ff_cold", 1e-5, 0.01), ("ff_hot", 1e-2, 0.01))

# Spread of a shift, in sigmas of the device's threshold
SIGMAS = 3.0

# Figure line of signoff sim
PM_LINE = re.compile(r"^stb (\S+) .*: pm=([-+0-9.eE]+),")


class ShiftError(Exception):
    """A shift that cannot be written or a run that gives no margin."""


@dataclass
class Run:
    """One stb run: a device shifted at one point, or none."""

    device: str
    shift: float
    corner: str
    iload: float
    esr: float
    folder: Path
    pm: float = None
    failure: str = ""
    log: list = field(default_factory=list)

    @property
    def label(self):
        name = self.device or "nominal"
        return f"{name} {1e3 * self.shift:+.1f} mV at {self.corner}, {self.iload:g} A, {self.esr:g} Ohm"


# Put a source in series with one device's gate
def shifted_netlist(text, cell, device, volts):
    """Return a netlist with the gate of device (in subckt cell) fed through a source of volts.

    The gate sees its net raised by volts, as a threshold lowered by volts
    would act for an nMOS, or raised for a pMOS.
    """
    lines, inside, done = [], False, False
    instance = re.compile(rf"^X{re.escape(device)}\s+(\S+)\s+(\S+)\s+(.*)$", re.IGNORECASE)
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        match = instance.match(line) if inside else None
        if match:
            if done:
                raise ShiftError(f"{device} is written twice in {cell}")
            drain, gate, rest = match.groups()
            node = f"{device}_SHIFTED_GATE"
            lines.append(f"X{device} {drain} {node} {rest}")
            lines.append(f"V{device}_SHIFT {node} {gate} dc {volts!r}")
            done = True
            continue
        lines.append(line)
    if not done:
        raise ShiftError(f"no instance X{device} in subckt {cell}")
    return "\n".join(lines) + "\n"


# Run the stb bench on one netlist at one point
def run_stb(run, config, netlist):
    """Run `signoff sim` for one point on netlist and store its margin on run."""
    command = ["signoff", "sim", config, "stb", "--schematic", "-j", "1", "-D", f"schematic={netlist}",
               "--corner", run.corner, "--at", f"iload={run.iload!r}", "--at", f"esr={run.esr!r}",
               "--out", str(run.folder / "signoff")]
    done = subprocess.run(command, capture_output=True, text=True)
    margins = [float(match[2]) for match in map(PM_LINE.match, done.stdout.splitlines()) if match]
    if len(margins) != 1:
        raise ShiftError(f"{run.label}: signoff sim printed {len(margins)} margins "
                         f"(exit {done.returncode}): {(done.stdout + done.stderr).strip()[-300:]}")
    run.pm = margins[0]


# Plan the runs of every device both ways at every point
def plan(design, netlist_text, output, points=POINTS, devices=None, sigmas=SIGMAS):
    """Return the runs and write each shifted netlist under output."""
    coefficients = figures.mismatch_coefficients()
    runs = []
    output = Path(output)
    nominal = output / "nominal" / "ldo.spice"
    nominal.parent.mkdir(parents=True, exist_ok=True)
    nominal.write_text(netlist_text)
    for corner, iload, esr in points:
        runs.append(Run("", 0.0, corner, iload, esr, output / "nominal" / f"{corner}_{iload:g}_{esr:g}"))
    for cell, names in CELLS.items():
        for name in names:
            if devices and name not in devices:
                continue
            spread = sigmas * figures.threshold_sigma(design[name], coefficients)
            for sign, word in ((1, "raised"), (-1, "lowered")):
                folder = output / f"{name}_{word}"
                folder.mkdir(parents=True, exist_ok=True)
                (folder / "ldo.spice").write_text(shifted_netlist(netlist_text, cell, name, sign * spread))
                for corner, iload, esr in points:
                    runs.append(Run(name, sign * spread, corner, iload, esr, folder / f"{corner}_{iload:g}_{esr:g}"))
    return runs


# Run the study
def study(design_path="designs/ldo/design.toml", netlist="build/netlist/ldo.spice", config="signoff/ldo.toml",
          output="build/shifts", jobs=4, devices=None):
    """Run every shifted netlist's stb at the study's points; write and return the results."""
    design = design_input.load(design_path)
    text = Path(netlist).read_text()
    runs = plan(design, text, output, devices=devices)
    print(f"shifts: {len(runs)} stb runs, {jobs} at a time", flush=True)
    started = time.monotonic()

    # Run each through signoff sim
    def work(run):
        netlist_path = (run.folder.parent / "ldo.spice").as_posix()
        try:
            run_stb(run, config, netlist_path)
        except ShiftError as error:
            run.failure = str(error)
        return run

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for count, run in enumerate(pool.map(work, runs), start=1):
            shown = f"FAILED, {run.failure}" if run.failure else f"pm {run.pm:.2f} deg"
            print(f"shifts: [{count}/{len(runs)}] {run.label}: {shown}", flush=True)

    # Write the margins and each shift's change
    nominal = {(run.corner, run.iload, run.esr): run.pm for run in runs if not run.device}
    rows = [{"device": run.device, "shift_v": run.shift, "corner": run.corner, "iload": run.iload, "esr": run.esr,
             "pm": run.pm, "change": (None if run.pm is None or not run.device
                                      or nominal.get((run.corner, run.iload, run.esr)) is None
                                      else run.pm - nominal[run.corner, run.iload, run.esr]),
             "failure": run.failure} for run in runs]
    path = Path(output) / "shifts.json"
    path.write_text(json.dumps({"design": design_path, "netlist": netlist, "sigmas": SIGMAS, "runs": rows},
                               indent=1) + "\n")
    print(f"shifts: wrote {path} in {time.monotonic() - started:.0f} s", flush=True)
    failed = [run for run in runs if run.failure]
    if failed:
        raise ShiftError(f"{len(failed)} runs failed, the first: {failed[0].failure}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nitsize.shifts",
                                     description="shift each transistor's gate by three sigmas and run stb")
    parser.add_argument("--design", default="designs/ldo/design.toml")
    parser.add_argument("--netlist", default="build/netlist/ldo.spice")
    parser.add_argument("--output", default="build/shifts")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--device", action="append", help="only these devices")
    arguments = parser.parse_args(argv)
    try:
        study(arguments.design, arguments.netlist, output=arguments.output, jobs=arguments.jobs,
              devices=arguments.device)
    except (ShiftError, ModelError, design_input.DesignError, OSError) as error:
        print(f"shifts: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
