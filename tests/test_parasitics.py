"""Parasitic table of a drawn cell"""

import re

import pytest

from nitsize import cli, parasitics
from nitsize.parasitics import ParasiticsError
from tests.conftest import CASES, ROOT, changed_copy

FOLDER = CASES / "parasitics"
HAND = FOLDER / "hand.spice"
SCHEMATIC = FOLDER / "schematic.spice"
COMMITTED = ROOT / "designs" / "ldo" / "parasitics_drawn.toml"
FEMTO = 1e-15


# Write a case's table and read it back
def table_of(tmp_path, netlist=HAND):
    path = parasitics.make_table(netlist, SCHEMATIC, tmp_path / "table.toml", cell="tiny")
    return parasitics.load_table(path)


# Number the line of a file that starts with some text
def line_of(path, text):
    lines = path.read_text().splitlines()
    return next(number for number, line in enumerate(lines, 1) if line.startswith(text))


def test_hand_sums(tmp_path):
    table = table_of(tmp_path)
    print(f"capacitances: {table.capacitances}")
    assert table.capacitances == pytest.approx({("A", "B"): 2.5 * FEMTO, ("G", "VSS"): 3.0 * FEMTO,
                                                ("G", "VIN"): 1.5 * FEMTO, ("B", "VIN"): 0.001 * FEMTO})
    assert table.total_farads == pytest.approx(10.201 * FEMTO)
    assert table.counts == {"capacitors": 9, "dummies": 1, "floating_nets": 1, "matched_devices": 6,
                            "same_net_capacitors": 1}
    assert table.capacitance("vin", "b") == table.capacitance("B", "VIN") > 0


def test_coupling_in_both_orders_adds_into_one_entry(tmp_path):
    netlist = changed_copy(HAND, tmp_path / "orders.spice", "C3 body A 2f\nC4 body B 2f\n", "")
    table = table_of(tmp_path, netlist)
    pairs = [pair for pair in table.capacitances if set(pair) == {"A", "B"}]
    print(f"A and B: {pairs}, {table.capacitance('A', 'B') / FEMTO:.3f} fF")
    assert pairs == [("A", "B")]
    assert table.capacitance("B", "A") == pytest.approx(1.5 * FEMTO)


def test_same_net_capacitor_is_dropped(tmp_path):
    table = table_of(tmp_path)
    assert table.same_net_farads == pytest.approx(0.2 * FEMTO)
    assert not [pair for pair in table.capacitances if pair[0] == pair[1]]


def test_floating_piece_is_reduced_in_series(tmp_path):
    netlist = changed_copy(HAND, tmp_path / "floating.spice", "C0 a__p1 b 1f\nC1 B a__p2 0.5f\n", "")
    table = table_of(tmp_path, netlist)
    print(f"A B through the body: {table.capacitance('A', 'B') / FEMTO:.3f} fF")
    assert table.capacitance("A", "B") == pytest.approx(1.0 * FEMTO)
    assert table.floating_farads == pytest.approx(4.0 * FEMTO)
    assert "BODY" not in {net for pair in table.capacitances for net in pair}


def test_floating_pair_that_touches_no_net_adds_nothing(tmp_path):
    netlist = changed_copy(HAND, tmp_path / "island.spice", "C8 VIN a 0.00049f\n",
                           "C8 VIN a 0.00049f\nC9 north south 1f\n")
    table = table_of(tmp_path, netlist)
    print(f"floating: {table.floating_farads / FEMTO:.3f} fF on {table.counts['floating_nets']} nets")
    assert table.counts["floating_nets"] == 3
    assert table.floating_farads == pytest.approx(5.0 * FEMTO)
    assert table.capacitance("A", "B") == pytest.approx(2.5 * FEMTO)


def test_swapped_finger_adds_to_its_drain(tmp_path):
    table = table_of(tmp_path)
    first = table.devices["M1"]
    print(f"M1: {first}")
    assert (first.fingers, first.width_um) == (2, pytest.approx(2.0))
    assert (first.drain_area_um2, first.drain_perimeter_um) == (pytest.approx(1.5), pytest.approx(7.0))
    assert (first.source_area_um2, first.source_perimeter_um) == (pytest.approx(5.0), pytest.approx(14.0))
    assert table.devices["M2"].drain_area_um2 == pytest.approx(0.25)


def test_finger_just_off_a_rail_is_no_dummy(tmp_path):
    netlist = changed_copy(HAND, tmp_path / "gate.spice", "X3 VSS__p1 VSS__p1", "X3 VSS__p1 g__p1")
    with pytest.raises(ParasiticsError, match=rf"gate.spice:{line_of(netlist, 'X3 ')}: X3, .* matches no device"):
        table_of(tmp_path, netlist)
    assert not (tmp_path / "table.toml").exists()


@pytest.mark.parametrize("old, new, net", [
    ("X2 b g__p2", "X2 nx__p1 g__p2", "NX"),
    ("Rfloat0 body 0 1e15", "Rw9 body body__p2 1", "BODY"),
])
def test_unknown_net_is_named(tmp_path, old, new, net):
    netlist = changed_copy(HAND, tmp_path / "unknown.spice", old, new)
    with pytest.raises(ParasiticsError, match=rf"net {net} of the extraction is not in the schematic's tiny"):
        table_of(tmp_path, netlist)


@pytest.mark.parametrize("old, new, message", [
    ("+ l=1u pre_layout=0", "+ l=1.1u pre_layout=0", r"hand.spice:{X2}: X2, a sg13_hv_pmos .* matches no device"),
    ("X5 B r_1__x VSS rhigh l=10u", "X5 B r_1__x VSS rhigh l=11u", r"hand.spice:{X5}: X5, a rhigh"),
    ("X1 VSS__p3", "* X1 VSS__p3", r"M1 of the schematic has 1 of its 2 fingers"),
])
def test_unmatched_device_is_named(tmp_path, old, new, message):
    netlist = changed_copy(HAND, tmp_path / "hand.spice", old, new)
    message = message.format(X2=line_of(HAND, "X2 "), X5=line_of(HAND, "X5 "))
    with pytest.raises(ParasiticsError, match=message):
        table_of(tmp_path, netlist)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="no such extracted netlist"):
        table_of(tmp_path, tmp_path / "absent.spice")
    with pytest.raises(ParasiticsError, match="no such schematic"):
        parasitics.make_table(HAND, tmp_path / "absent.spice", tmp_path / "table.toml", cell="tiny")
    assert not (tmp_path / "table.toml").exists()


@pytest.mark.parametrize("new, message", [
    ("C6 VIN g__p2", "C6 has too few fields"),
    ("C6 VIN g__p2 1.5x", "'1.5x' is not a number"),
    (".param C6=1.5f", "cannot read"),
])
def test_garbled_line_fails(tmp_path, new, message):
    netlist = changed_copy(HAND, tmp_path / "garbled.spice", "C6 VIN g__p2 1.5e-15", new)
    with pytest.raises(ParasiticsError, match=rf"garbled.spice:{line_of(HAND, 'C6 ')}: .*{re.escape(message)}"):
        table_of(tmp_path, netlist)
    assert not (tmp_path / "table.toml").exists()


def test_two_runs_write_the_same_bytes(tmp_path):
    first = parasitics.make_table(HAND, SCHEMATIC, tmp_path / "first.toml", cell="tiny")
    second = parasitics.make_table(HAND, SCHEMATIC, tmp_path / "second.toml", cell="tiny")
    text = first.read_text()
    print(text.splitlines()[2])
    assert first.read_bytes() == second.read_bytes()
    assert text.startswith("# tiny parasitics as drawn\n")
    assert "`python -m nitsize parasitics` (nitsize/parasitics.py)" in text
    assert "do not edit, run the command again" in text
    assert str(ROOT) not in text


@pytest.mark.parametrize("old, new, message", [
    ('"A B" = 2.500', '"A B" = ', "not valid TOML"),
    ("[device.M1]\n", "[device.M1]\ncolour = 1\n", "unknown key colour in \\[device.M1\\]"),
    ("[parasitics]\n", "[parasitics]\ncolour = 1\n", "unknown key colour in \\[parasitics\\]"),
    ('"A B" = 2.500', '"A B" = -2.500', "below zero"),
    ('"A B" = 2.500', '"A B" = inf', "not finite"),
    ('"A B" = 2.500', '"A B" = nan', "not finite"),
    ('"A B" = 2.500', '"A A" = 2.500', "pairs A with itself"),
    ("fingers = 2", "fingers = 2.5", "not a whole number"),
])
def test_load_table_refuses_a_garbled_table(tmp_path, old, new, message):
    written = parasitics.make_table(HAND, SCHEMATIC, tmp_path / "table.toml", cell="tiny")
    garbled = changed_copy(written, tmp_path / "garbled.toml", old, new)
    with pytest.raises(ParasiticsError, match=f"{re.escape(str(garbled))}: .*{message}"):
        parasitics.load_table(garbled)


def test_load_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(ParasiticsError, match=f"{re.escape(str(tmp_path / 'absent.toml'))}: no parasitic table"):
        parasitics.load_table(tmp_path / "absent.toml")


def test_command_fails_with_one_line(tmp_path, capsys):
    status = cli.main(["parasitics", "--netlist", str(tmp_path / "absent.spice"), "--output",
                       str(tmp_path / "table.toml")])
    error = capsys.readouterr().err
    print(f"stderr: {error}")
    assert status == 2
    assert error.startswith("nitsize parasitics: ") and error.count("\n") == 1
    assert not (tmp_path / "table.toml").exists()


def test_committed_table_reads_back():
    table = parasitics.load_table(COMMITTED)
    print(f"{COMMITTED.name}: {len(table.capacitances)} pairs, {len(table.devices)} transistors, "
          f"{table.total_farads / FEMTO:.3f} fF read")
    assert table.cell == "ldo_ea"
    assert table.devices["MO1"].fingers == 8
    assert table.capacitance("EO", "VSS") > 0
