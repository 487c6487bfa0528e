"""Settle reader

Reads the settle bench's wrdata file and prints how much of the first
excursion of VOUT and of PG is left at the end of the window, in percent.

The bench writes `wrdata settle.dat v(vout) v(pg) v(load)`: each row holds
time and value for each vector, six columns, where v(load) equals the load
current in A. The load steps up once and back to its start value. A signal's
share is its largest distance from its start level over the tail of the
window, the last 20 % of the time from the step back to the end, over its
largest distance from the start level between the step up and the step back.

Runs as a sign-off post script with a plain python3, so it uses the standard
library only:

    python3 -m nitsize.settle [FILE] [--floor-uv N]

FILE defaults to $SIGNOFF_DIR/settle.dat.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# Columns of a row: time and value of v(vout), v(pg) and v(load)
COLUMNS = 6
LEAST_ROWS = 20

# Share of the time from the step back to the end that is the tail
TAIL = 0.2

# Load within 1 % of its step counts as at its start value
LOAD_TOLERANCE = 0.01

DEFAULT_FLOOR_UV = 20.0


class SettleError(Exception):
    """A settle file that cannot be judged."""


@dataclass
class Trace:
    """Time and the three signals of one run."""

    time: list
    vout: list
    pg: list
    load: list


@dataclass
class Edges:
    """Row indices of the load's steps."""

    rise: int
    up: int
    back: int


@dataclass
class Share:
    """First excursion of a signal and the share of it left in the tail."""

    excursion: float
    left: float


# Read the wrdata file
def read(path):
    """Return the trace of a wrdata file, checked row by row."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SettleError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SettleError(f"{path}: cannot be read ({type(error).__name__})") from None

    # Parse the rows, skipping blank lines
    numbers = []
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if fields:
            numbers.append(number)
            rows.append(parse_row(path, number, fields))
    if not rows:
        raise SettleError(f"{path}: empty")
    if len(rows) < LEAST_ROWS:
        raise SettleError(f"{path}: {len(rows)} rows, fewer than {LEAST_ROWS}")

    # Check that time rises strictly
    for index in range(1, len(rows)):
        if rows[index][0] <= rows[index - 1][0]:
            raise SettleError(f"{path}: line {numbers[index]}: time {rows[index][0]:g} s does not rise")

    return Trace(
        time=[row[0] for row in rows],
        vout=[row[1] for row in rows],
        pg=[row[3] for row in rows],
        load=[row[5] for row in rows],
    )


# Parse one row
def parse_row(path, number, fields):
    """Return the six numbers of a row of a wrdata file."""
    if len(fields) != COLUMNS:
        raise SettleError(f"{path}: line {number}: {len(fields)} fields, not {COLUMNS}")

    # Convert each field
    values = []
    for field in fields:
        try:
            value = float(field)
        except ValueError:
            raise SettleError(f"{path}: line {number}: {field!r} is not a number") from None
        if not math.isfinite(value):
            raise SettleError(f"{path}: line {number}: {field} is not a finite number")
        values.append(value)

    # Check the three time columns
    if not values[0] == values[2] == values[4]:
        raise SettleError(f"{path}: line {number}: the three time columns differ")
    return values


# Find the load's steps
def edges(load):
    """Return the rows where the load begins to rise, steps up and steps back."""
    start = load[0]
    step = max(abs(value - start) for value in load)
    if step == 0:
        raise SettleError("the load never steps")
    half = step / 2

    # Find the step up, then the step back after it
    up = next(index for index, value in enumerate(load) if abs(value - start) > half)
    back = next((index for index in range(up + 1, len(load)) if abs(load[index] - start) <= half), None)
    if back is None:
        raise SettleError("the load steps up but never returns")

    # Check that the load ends at its start value
    if abs(load[-1] - start) > LOAD_TOLERANCE * step:
        away = 100 * abs(load[-1] - start) / step
        raise SettleError(f"the load ends {away:.2f} % of its step away from its start value")

    # Walk back to the last row still at the start value
    rise = up - 1
    while rise > 0 and abs(load[rise] - start) > LOAD_TOLERANCE * step:
        rise -= 1
    return Edges(rise=rise, up=up, back=back)


# Find the first row of the tail
def tail_start(time, back):
    """Return the first row of the last 20 % of the time from the step back to the end."""
    begin = time[back] + (1 - TAIL) * (time[-1] - time[back])
    return next(index for index in range(back, len(time)) if time[index] >= begin)


# Measure one signal's share
def share(signal, found, tail, name):
    """Return a signal's first excursion and the share of it left from the tail on."""
    level = signal[found.rise]
    excursion = max(abs(value - level) for value in signal[found.up:found.back])
    if excursion == 0:
        raise SettleError(f"the first excursion of {name} is zero")
    left = max(abs(value - level) for value in signal[tail:])
    return Share(excursion=excursion, left=left / excursion)


# Measure a whole file
def measure(path, floor_uv=DEFAULT_FLOOR_UV):
    """Return the settle figures of a wrdata file, by name."""
    trace = read(path)
    found = edges(trace.load)
    tail = tail_start(trace.time, found.back)

    # Check VOUT against the floor before PG
    vout = share(trace.vout, found, tail, "VOUT")
    if vout.excursion < floor_uv * 1e-6:
        raise SettleError(
            f"the first excursion of VOUT, {vout.excursion * 1e6:.3f} uV, is below the floor of {floor_uv:g} uV"
        )
    pg = share(trace.pg, found, tail, "PG")

    return {
        "left_pct": 100 * max(vout.left, pg.left),
        "vout_left_pct": 100 * vout.left,
        "pg_left_pct": 100 * pg.left,
        "vout_excursion_mv": 1e3 * vout.excursion,
        "pg_excursion_mv": 1e3 * pg.excursion,
    }


# Format the figures
def lines(figures):
    """Return the figures as 'name = number' lines."""
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


# Read a floor in uV
def floor(text):
    """Return a floor in uV from the command line, finite and not negative."""
    value = float(text)
    if not math.isfinite(value) or value < 0:
        raise ValueError(text)
    return value


# Run from the command line
def main(argv=None):
    """Print the settle figures of one run, or one line on stderr and exit 1."""
    parser = argparse.ArgumentParser(prog="python3 -m nitsize.settle", description=__doc__.splitlines()[0])
    parser.add_argument("file", nargs="?", help="wrdata file, default $SIGNOFF_DIR/settle.dat")
    parser.add_argument(
        "--floor-uv",
        type=floor,
        default=DEFAULT_FLOOR_UV,
        help=f"least first excursion of VOUT in uV (default {DEFAULT_FLOOR_UV:g})",
    )
    arguments = parser.parse_args(argv)

    # Find the file
    path = arguments.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("settle: no file given and $SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        path = Path(folder) / "settle.dat"

    # Measure, printing nothing until every check has passed
    try:
        figures = measure(path, arguments.floor_uv)
    except SettleError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(figures)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
