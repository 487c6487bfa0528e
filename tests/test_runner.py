"""Batch ngspice runner

The cases run tiny resistor decks through the real ngspice with the kit's
.spiceinit: a clean run, a run voided by a line of its log, a crash, a pool
in which one run fails while the others go on, and the refusals of a pool
without ngspice or with fewer than one job. The log readers are checked on
hand-written lines.
"""

import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from nitsize import config, runner
from nitsize.runner import RunError

# A deck that prints one figure
GOOD_DECK = """* runner test: a divider that prints its middle
V1 top 0 2
R1 top mid 1k
R2 mid 0 1k
.control
op
echo "middle = $&v(mid)"
.endc
.end
"""

# A deck whose control block fails, after which ngspice still exits 0
VOID_DECK = """* runner test: an error in the control block
V1 top 0 1
R1 top 0 1k
.control
op
let other = nosuch
echo "middle = 1"
.endc
.end
"""

# A deck that names no subcircuit, on which ngspice exits 1
CRASH_DECK = """* runner test: an unknown subcircuit
X1 top 0 nosubckt
V1 top 0 1
.end
"""


class OwnError(Exception):
    """The error class of a caller."""


@dataclass
class Job:
    label: str
    folder: Path
    deck: str
    failure: str = None
    log: str = None


@pytest.fixture(scope="module")
def kit_root():
    return config.pdk_root()


# Run one job's deck, the work of a pool
def work(job, kit_root):
    job.log = runner.run_deck(job.folder, "run.sp", job.deck, kit_root, "test", error=OwnError)


# Run decks through a pool and return the jobs and the printed lines
def pool(tmp_path, capsys, kit_root, decks, jobs):
    runs = [Job(f"deck {index}", tmp_path / f"deck_{index}", deck) for index, deck in enumerate(decks)]
    failed = runner.run_pool(runs, lambda job: work(job, kit_root), jobs, "runner",
                             lambda job: runner.figure_texts(job.log)["middle"], error=OwnError)
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    return runs, failed, lines


def test_clean_deck_returns_its_log_and_writes_one_thread(tmp_path, kit_root):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stale.txt").write_text("left by an earlier run\n")
    log = runner.run_deck(folder, "run.sp", GOOD_DECK, kit_root, "test")
    print(log)

    # Check the figure, the log file and the emptied folder
    assert runner.parse_figure(runner.figure_texts(log)["middle"]) == pytest.approx(1.0)
    assert (folder / "run.log").read_text() == log
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "run.log", "run.sp"]

    # Check the settings added to the kit's .spiceinit
    init = (folder / ".spiceinit").read_text()
    assert init.startswith((kit_root / config.KIT / config.SPICEINIT).read_text().rstrip("\n"))
    assert init.endswith("\n\n* added by nitsize test\nset num_threads=1\nset numdgt=10\n")


def test_void_line_fails_a_run_that_exits_0(tmp_path, kit_root):
    folder = tmp_path / "run"
    with pytest.raises(OwnError) as caught:
        runner.run_deck(folder, "run.sp", VOID_DECK, kit_root, "test", error=OwnError)
    print(caught.value)
    assert re.fullmatch(rf"{re.escape(str(folder))}: ngspice: Error: .*nosuch.*", str(caught.value)), caught.value
    assert "middle = 1" in (folder / "run.log").read_text()


def test_crash_fails_with_the_exit_code_and_the_error_line(tmp_path, kit_root):
    folder = tmp_path / "run"
    with pytest.raises(RunError) as caught:
        runner.run_deck(folder, "run.sp", CRASH_DECK, kit_root, "test")
    print(caught.value)
    assert re.match(rf"{re.escape(str(folder))}: ngspice exited with code 1: .*nosubckt", str(caught.value)), \
        caught.value


@pytest.mark.parametrize("jobs", [1, 2])
def test_failed_run_is_reported_and_the_others_still_run(tmp_path, capsys, kit_root, jobs):
    runs, failed, lines = pool(tmp_path, capsys, kit_root, [CRASH_DECK, GOOD_DECK, VOID_DECK, GOOD_DECK], jobs)

    # Check the failures, first and third, each with its reason
    assert failed == [runs[0], runs[2]]
    assert re.match(rf"{re.escape(str(runs[0].folder))}: ngspice exited with code 1", runs[0].failure)
    assert re.match(rf"{re.escape(str(runs[2].folder))}: ngspice: Error: ", runs[2].failure)

    # Check that the runs after the crash ran and passed
    assert runs[1].failure is None and runs[3].failure is None
    assert runner.figure_texts(runs[3].log)["middle"].startswith("1")

    # Check one line a run, counted in the order they ended
    assert [re.match(r"runner: \[(\d)/4\] ", line)[1] for line in lines] == ["1", "2", "3", "4"], lines
    assert sorted(line.split("] ", 1)[1] for line in lines) == [
        f"deck 0: FAILED, {runs[0].failure}", "deck 1: 1", f"deck 2: FAILED, {runs[2].failure}", "deck 3: 1"]


def test_other_exception_of_the_work_is_raised(tmp_path, capsys):
    def broken(job):
        raise ValueError("a fault of the program")

    runs = [Job("deck 0", tmp_path / "deck_0", GOOD_DECK)]
    with pytest.raises(ValueError, match="a fault of the program"):
        runner.run_pool(runs, broken, 1, "runner", str, error=OwnError)


def test_missing_folder_is_a_failure_of_that_run(tmp_path, capsys):
    def unreadable(job):
        (job.folder / "absent.txt").read_text()

    runs = [Job("deck 0", tmp_path / "deck_0", GOOD_DECK)]
    failed = runner.run_pool(runs, unreadable, 1, "runner", str, error=OwnError)
    print(capsys.readouterr().out)
    assert failed == runs
    assert runs[0].failure.startswith(f"{runs[0].folder}: [Errno 2] No such file or directory")


@pytest.mark.parametrize("jobs", [0, -1])
def test_jobs_below_one_are_refused(tmp_path, jobs):
    with pytest.raises(OwnError) as caught:
        runner.check(jobs, error=OwnError)
    print(caught.value)
    assert str(caught.value) == f"--jobs {jobs}: give one or more"

    # Check that a pool refuses before it runs anything
    runs = [Job("deck 0", tmp_path / "deck_0", GOOD_DECK)]
    with pytest.raises(RunError, match=f"--jobs {jobs}: give one or more"):
        runner.run_pool(runs, lambda job: job.folder.mkdir(), jobs, "runner", str)
    assert not runs[0].folder.exists()


def test_one_job_and_the_default_are_taken(monkeypatch):
    assert runner.check(1) == 1
    monkeypatch.setattr(runner.os, "cpu_count", lambda: 3)
    assert runner.check(None) == 3


def test_missing_ngspice_fails_with_a_clear_message(tmp_path, monkeypatch, kit_root):
    monkeypatch.setenv("PATH", "")

    # Check the pool's check, a single run and a pool
    with pytest.raises(OwnError) as caught:
        runner.check(2, error=OwnError)
    print(caught.value)
    assert str(caught.value) == "ngspice is not on PATH"
    with pytest.raises(RunError, match="^ngspice is not on PATH$"):
        runner.run_deck(tmp_path / "run", "run.sp", GOOD_DECK, kit_root, "test")
    assert not (tmp_path / "run").exists()
    runs = [Job("deck 0", tmp_path / "deck_0", GOOD_DECK)]
    with pytest.raises(OwnError, match="^ngspice is not on PATH$"):
        runner.run_pool(runs, lambda job: work(job, kit_root), 1, "runner", str, error=OwnError)
    assert runs[0].failure is None and not runs[0].folder.exists()


@pytest.mark.parametrize("line, voids", [
    ("Error: no such vector nosuch", True),
    ("  error: unknown subckt", True),
    ("Fatal error in the model", True),
    ("doAnalyses: TRAN:  Timestep too small", True),
    ("simulation(s) aborted", True),
    ("Could not find include file nosuch.inc", True),
    ("error = 0.003", False),
    ("errors of the fit are small", False),
    ("middle = 1", False),
])
def test_void_lines_pick_errors_but_not_figures(line, voids):
    text = f"Circuit: test\n{line}\nDone\n"
    assert runner.void_lines(text) == ([line.strip()] if voids else [])


@pytest.mark.parametrize("text, value", [
    ("1.5", 1.5), ("-2e-3", -0.002), (".5", 0.5), ("nan", None), ("inf", None), ("1.5 V", None), ("abc", None),
])
def test_parse_figure_takes_finite_numbers_only(text, value):
    assert runner.parse_figure(text) == value


def test_last_words_and_exit_text():
    assert runner.last_words("first\nlast line\n\n") == "last line"
    assert runner.last_words("") == "no output"
    assert runner.exit_text(3) == "exited with code 3"
    assert runner.exit_text(-9) == "was killed by signal 9"
