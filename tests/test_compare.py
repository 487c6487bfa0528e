"""Tests of the comparison with Magic's full netlist"""

from pathlib import Path

import pytest

from nitsize import compare

COMMITTED = Path(__file__).parent / "cases" / "extraction_comparison" / "ss_cold.toml"

# A full netlist's reading of each figure, in the bench's unit
READINGS = {"dropout": 154.8, "pm": 43.1, "psrr_100hz": 56.3, "undershoot": 9.73, "left_pct": 2.78,
            "vout_min": 1.8008, "vout_max": 1.8018, "iq": 2.462}


# Offset a reading by a share of its figure's bound, above or below
def offset(figure, share, sign):
    kind, bound, _ = compare.BOUNDS[figure]
    full = READINGS[figure]
    step = bound * share if kind == "absolute" else abs(full) * bound / 100 * share
    return compare.Row("bench", "tt", "", figure, full, full + sign * step)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("figure", sorted(compare.BOUNDS))
def test_figure_just_inside_its_bound_is_met(figure, sign):
    print(f"compare: {figure} at 0.99 of its bound, sign {sign}")
    assert offset(figure, 0.99, sign).met


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("figure", sorted(compare.BOUNDS))
def test_figure_just_past_its_bound_is_missed(figure, sign):
    print(f"compare: {figure} at 1.01 of its bound, sign {sign}")
    assert not offset(figure, 1.01, sign).met


def test_relative_figure_on_a_zero_reading_fails():
    print("compare: iq of zero on the full netlist")
    with pytest.raises(compare.CompareError, match="reads zero"):
        compare.Row("iq", "tt", "", "iq", 0.0, 1.0).met


def test_figures_are_read_from_signoff_sim():
    print("compare: read a dropout and an stb line")
    text = ("dropout tt: vin_drop=1.9, vout_rail=1.8008, dropout=89.026\n"
            "stb tt esr=0.01 iload=0.01: pm=57.25, crossover_hz=2.6e+05, loop_gain_db=96.4\n"
            "row pm, met on the schematic: 57.25 deg (at least 45) at tt\n")
    found = compare.read_figures(text, ("dropout", "stb"))
    assert found == {("dropout", "tt", "", "dropout"): 89.026, ("stb", "tt", "esr=0.01 iload=0.01", "pm"): 57.25}


def test_run_that_prints_no_figure_fails():
    print("compare: a void stb run")
    text = ("dropout tt: vin_drop=1.9, vout_rail=1.8008, dropout=89.026\n"
            "stb tt esr=0.01 iload=0.01: the post of bench stb exited with 1: loop gain is -135 dB\n")
    with pytest.raises(compare.CompareError, match="printed no figures"):
        compare.read_figures(text, ("dropout", "stb"))


def test_bench_without_a_compared_figure_fails():
    print("compare: nothing from stb")
    with pytest.raises(compare.CompareError, match="no compared figure of stb"):
        compare.read_figures("dropout tt: dropout=89.026\n", ("dropout", "stb"))


def test_garbled_figure_fails():
    print("compare: a figure that is no number")
    with pytest.raises(compare.CompareError, match="printed no figures"):
        compare.read_figures("dropout tt: dropout=abc\n", ("dropout",))


def test_unequal_figure_sets_fail():
    print("compare: a figure on one netlist only")
    full = {("dropout", "tt", "", "dropout"): 89.0, ("stb", "tt", "", "pm"): 57.0}
    reduced = {("dropout", "tt", "", "dropout"): 89.0}
    with pytest.raises(compare.CompareError, match="different figures"):
        compare.pair(full, reduced)
    with pytest.raises(compare.CompareError, match="different figures"):
        compare.pair(reduced, full)


def test_missing_cell_netlist_fails(tmp_path):
    print("compare: no reduced netlist")
    with pytest.raises(compare.CompareError, match="no such netlist of ldo_pass"):
        compare.block_netlist(".subckt ldo_pass A\n.ends\n", str(tmp_path / "{cell}.spice"), ("ldo_pass",))


def test_report_reads_back(tmp_path):
    print("compare: write and read a report")
    rows = [offset("dropout", 0.5, 1), offset("pm", 1.5, -1)]
    path = tmp_path / "comparison.toml"
    path.write_text(compare.report_text(rows, "tt", {"full": (10.0, 5.0)}, "nitsize compare"))
    again = compare.load_report(path)
    assert [(row.figure, row.met) for row in again] == [("dropout", True), ("pm", False)]


@pytest.mark.parametrize("text, message", [("corner = \"tt\"\n", "no rows"),
                                           ("corner = \"tt\"\n[[row]]\nbench = \"stb\"\n", "lacks or garbles"),
                                           ("corner = \n", "cannot be read")])
def test_garbled_report_fails(tmp_path, text, message):
    print(f"compare: garbled report, {message}")
    path = tmp_path / "comparison.toml"
    path.write_text(text)
    with pytest.raises(compare.CompareError, match=message):
        compare.load_report(path)


@pytest.mark.parametrize("name", ["ss_cold.toml", "ss_cold_block.toml"])
def test_committed_comparison_holds_its_bounds(name):
    path = COMMITTED.parent / name
    print(f"compare: judge {path}")
    rows = compare.load_report(path)
    assert {row.bench for row in rows} == set(compare.BENCHES)
    missed = [f"{row.label}: {row.difference:.3g} {row.unit}" for row in rows if not row.met]
    assert not missed, missed
