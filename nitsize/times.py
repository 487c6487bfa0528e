"""Bench times on the schematic and the extracted cells"""

import resource
import subprocess
import time
from pathlib import Path

from nitsize import compare

# Benches that simulate the block; agreement reads the schematic's device names
BENCHES = ("dc", "iq", "dropout", "psrr", "load_step", "line_step", "stb", "recovery", "settle", "agreement")
SCHEMATIC_ONLY = ("agreement",)
FORMS = ("schematic", "full", "reduced")
OUTPUT = "build/times"


# Write the block's netlist of one form
def netlist_of(form, folder):
    if form == "schematic":
        return compare.SCHEMATIC
    path = Path(folder) / form / "ldo.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(compare.block_netlist(Path(compare.SCHEMATIC).read_text(), compare.FORMS[form]))
    return path.as_posix()


# Run one bench at every corner and time it
def time_bench(bench, netlist, jobs, folder):
    """Return (exit status, CPU seconds, wall seconds, last line printed)."""
    command = ["signoff", "sim", compare.CONFIG, bench, "--schematic", "-D", f"schematic={netlist}",
               "-j", str(jobs), "--out", str(folder)]
    before, started = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    done = subprocess.run(command, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (Path(folder).parent / f"{bench}.txt").write_text(done.stdout + done.stderr)
    lines = (done.stdout + done.stderr).strip().splitlines()
    return done.returncode, cpu, time.monotonic() - started, lines[-1] if lines else ""


# Time every bench on every form
def run(forms=FORMS, benches=BENCHES, jobs=4, output=OUTPUT):
    rows = []
    for form in forms:
        netlist = netlist_of(form, output)
        for bench in benches:
            if form != "schematic" and bench in SCHEMATIC_ONLY:
                print(f"times: {form} {bench}: skipped, the bench reads the schematic's device names", flush=True)
                continue
            status, cpu, wall, last = time_bench(bench, netlist, jobs, Path(output) / form / "runs" / bench)
            rows.append((form, bench, status, cpu, wall))
            print(f"times: {form} {bench}: exit {status}, {cpu:.1f} s of CPU, {wall:.1f} s of wall time on "
                  f"{jobs} cores; {last[:160]}", flush=True)
    lines = ["# Bench times at every corner, `python -m nitsize.times`", "",
             f"jobs = {jobs}", ""]
    for form, bench, status, cpu, wall in rows:
        lines += ["[[run]]", f'netlist = "{form}"', f'bench = "{bench}"', f"status = {status}",
                  f"cpu_s = {cpu:.1f}", f"wall_s = {wall:.1f}", ""]
    report = Path(output) / "times.toml"
    report.write_text("\n".join(lines))
    print(f"times: wrote {report}")
    return rows


if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser(prog="python -m nitsize.times")
    parser.add_argument("--forms", nargs="+", default=list(FORMS), choices=FORMS)
    parser.add_argument("--benches", nargs="+", default=list(BENCHES))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--output", default=OUTPUT)
    arguments = parser.parse_args()
    run(arguments.forms, arguments.benches, arguments.jobs, arguments.output)
