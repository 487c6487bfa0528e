"""Concurrent layout builds"""

import subprocess
import sys

from tests.conftest import DESIGN, ROOT

BUILDS = 6


def test_concurrent_builds_all_write(tmp_path):
    # Start six builds at once, as planted faults do
    print(f"starting {BUILDS} layout builds at once")
    runs = []
    for index in range(BUILDS):
        output = tmp_path / f"build{index}"
        command = [sys.executable, "-m", "nitsize", "layout", "ldo_divider",
                   "--design", str(DESIGN), "--output-dir", str(output)]
        runs.append((output, subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                              stderr=subprocess.STDOUT, text=True)))

    # Check every one wrote its cell
    for output, run in runs:
        log = run.communicate(timeout=300)[0]
        assert run.returncode == 0, log
        assert (output / "ldo_divider.gds").is_file(), log
