"""Batch ngspice runner

Runs decks in batch ngspice, one folder and one thread a run, and spreads
runs over a pool of threads, as the study, the table sweep and the agreement
check all do:

    jobs = runner.check(jobs, error=TableError)
    text = runner.run_deck(folder, "sweep.sp", deck, kit_root, "tables", error=TableError)
    failed = runner.run_pool(runs, work, jobs, "tables", shown, error=TableError)

Every function that can fail takes the caller's error class, so that a
failure reads as the caller's own (StudyError, TableError). A run of the
pool is any object with a label, a folder and a failure.
"""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from nitsize.config import KIT, ROOT, SPICEINIT

# Lines of an ngspice log that void its run. ngspice exits 0 after most
# errors inside a control block, so the log is searched as well. A failed
# measure alone does not void: the figure it feeds goes missing instead.
VOID_LINE = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|^\s*undefined parameter|no such (command|vector|variable)|could not find include file"
    r"|^\s*too (few|many) parameters for subcircuit",
    re.IGNORECASE,
)

# Figures printed by a bench or its post script, "name = value"
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class RunError(Exception):
    """A run that failed, for callers without an error class of their own."""


# Format one parameter value
def value_text(value):
    """Return a parameter value as it goes into a deck and a folder name."""
    if isinstance(value, float):
        return repr(value)
    return str(value)


# Find the lines that void a log
def void_lines(text):
    return [line.strip() for line in text.splitlines() if VOID_LINE.search(line)]


# Last line of a log, for a failure
def last_words(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1][:200] if lines else "no output"


# Describe an exit status
def exit_text(code):
    return f"was killed by signal {-code}" if code < 0 else f"exited with code {code}"


# Read the figures of a log
def figure_texts(text):
    """Return {name: text} of the 'name = value' lines of a log, the last of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match[1]] = match[2]
    return found


# Parse one figure
def parse_figure(text):
    """Return a figure's value, or None unless it is a finite number."""
    if not NUMBER.fullmatch(text):
        return None
    value = float(text)
    return value if math.isfinite(value) else None


# Environment of ngspice and the post scripts
def run_environment(kit_root, folder):
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_root), OMP_NUM_THREADS="1",
                       SIGNOFF_DIR=str(Path(folder).absolute()))

    # Drop SPICE_USERINIT_DIR, so that ngspice reads the run folder's .spiceinit
    environment.pop("SPICE_USERINIT_DIR", None)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    return environment


# Refuse to run without ngspice
def require_ngspice(error=RunError):
    if not shutil.which("ngspice"):
        raise error("ngspice is not on PATH")


# Check the pool's tools and size
def check(jobs, error=RunError):
    """Return the number of runs at a time, one a processor by default; refuse fewer than one."""
    require_ngspice(error)
    if jobs is None:
        jobs = os.cpu_count() or 1
    if jobs < 1:
        raise error(f"--jobs {jobs}: give one or more")
    return jobs


# Copy the kit's .spiceinit into a run folder
def write_spiceinit(folder, kit_root, caller):
    """Write the kit's .spiceinit, which loads the OSDI models, with two settings added.

    Built with OpenMP, ngspice takes two threads whatever OMP_NUM_THREADS
    says, and a full pool of 8 such runs on 8 cores ran about a hundred
    times slower than one run alone. wrdata writes 8 digits by default, too
    coarse for the settle reader's microvolts; signoff writes 10.
    """
    init = (Path(kit_root) / KIT / SPICEINIT).read_text().rstrip("\n")
    added = f"* added by nitsize {caller}\nset num_threads=1\nset numdgt=10\n"
    (Path(folder) / ".spiceinit").write_text(f"{init}\n\n{added}")


# Run one deck in a folder of its own
def run_deck(folder, deck, text, kit_root, caller, error=RunError):
    """Run `ngspice -b DECK` on text in an emptied folder; return its log, or raise error.

    The log is DECK's stem with .log. A run fails on a non-zero exit and on
    any line of its log that VOID_LINE matches.
    """
    require_ngspice(error)
    folder = Path(folder)

    # Start from an empty folder: a data file left by an earlier run would
    # be read as if this run had written it, or appended to
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / deck).write_text(text)
    write_spiceinit(folder, kit_root, caller)

    # Run ngspice with its stdout line-buffered. Fully buffered, its stdout
    # lands in the log after its stderr, and a message can split a figure's line.
    command = ["ngspice", "-b", deck]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL"] + command
    log_path = folder / f"{Path(deck).stem}.log"
    with open(log_path, "w") as log:
        done = subprocess.run(command, cwd=folder, env=run_environment(kit_root, folder),
                              stdout=log, stderr=subprocess.STDOUT)

    # Fail on the exit status, then on the log's lines
    log_text = log_path.read_text(errors="replace")
    voids = void_lines(log_text)
    if done.returncode != 0:
        raise error(f"{folder}: ngspice {exit_text(done.returncode)}: {(voids or [last_words(log_text)])[0]}")
    if voids:
        raise error(f"{folder}: ngspice: {voids[0]}")
    return log_text


# Run every run through a pool
def run_pool(runs, work, jobs, prefix, shown, error=RunError):
    """Call work(run) for each run, jobs at a time, printing each as it ends; return the failed runs.

    work stores what a run finds on the run itself, and shown(run) gives the
    text printed after a run that passed. A run whose work raises error or
    an OSError keeps the message as its failure, and the others go on.
    Any other exception is a fault of the program and is raised.
    """
    jobs = check(jobs, error)
    total = len(runs)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {pool.submit(work, run): run for run in runs}
        for count, future in enumerate(as_completed(pending), start=1):
            run = pending[future]
            try:
                future.result()
                text = shown(run)
            except error as failure:
                run.failure = str(failure)
            except OSError as failure:
                run.failure = f"{run.folder}: {failure}"
            if run.failure:
                text = f"FAILED, {run.failure}"
            print(f"{prefix}: [{count}/{total}] {run.label}: {text}", flush=True)
    return [run for run in runs if run.failure]
