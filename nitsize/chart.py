"""gm/ID charts

Draws the customary gm/ID against ID/W chart of each device from its table,
one curve a length, at VDS = CHART_VDS and VSB = 0:

    python -m nitsize chart [--folder build/tables] [--corner tt] [--output build/tables/charts]

Each curve runs from the peak of gm/ID up to VGS = 3.3 V, the branch that
the lookup inverts, so that leakage at VGS near 0 stays off the chart.
"""

from pathlib import Path

import numpy as np

from nitsize import lookup
from nitsize.tables import DEVICES

# Bias of the charts
CHART_VDS = 1.6
CHART_VSB = 0.0

# Lengths drawn, each the nearest table length at or above it
CHART_LENGTHS_UM = (0.0, 1.0, 2.0, 5.0, 10.0)


# Pick the table lengths to draw
def chosen_lengths(table):
    lengths = table.grid["length_um"]
    picked = []
    for wanted in CHART_LENGTHS_UM:
        above = lengths[lengths >= wanted - 1e-9]
        if len(above) and above[0] not in picked:
            picked.append(float(above[0]))
    return picked


# Draw one device's chart
def draw(table, path):
    """Write gm/ID against ID/W of one table to a PNG file."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.8), dpi=100)
    for length in chosen_lengths(table):
        curves = table.curve(length, CHART_VDS, CHART_VSB)
        drain = table.backward("id_w", curves["id_w"])
        ratio = table.backward("gm_w", curves["gm_w"]) / drain
        floor = int(np.argmin(drain))
        start = floor + int(np.argmax(ratio[floor:]))
        axes.semilogy(ratio[start:], drain[start:], label=f"L = {length:g} um")

    # Label the axes
    header = table.header
    axes.set_xlabel("gm/ID (1/V)")
    axes.set_ylabel("ID/W (A/um)")
    axes.set_title(f"{header['device']} at {header['corner']}, VDS = {CHART_VDS:g} V, VSB = {CHART_VSB:g} V")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
    return path


# Draw every device's chart at one corner
def draw_all(folder="build/tables", corner="tt", output="build/tables/charts"):
    """Draw a chart of each device at a corner; return the paths written."""
    paths = []
    for device in DEVICES:
        table = lookup.load(device, corner, folder)
        paths.append(draw(table, Path(output) / f"{device}_{corner}.png"))
    return paths
