"""Tests of the reduced extraction"""

from pathlib import Path

import pytest

from nitsize import reduce
from nitsize.parasitics import ParasiticsError

CASES = Path(__file__).parent / "cases" / "reduction"


# Reduce one case into a temporary folder
def reduced(case, tmp_path, ratio=reduce.JOIN_RATIO):
    output = tmp_path / f"{case}.spice"
    report = reduce.reduce_cell("cell", CASES / f"{case}.spice", output, ratio)
    lines = output.read_text().splitlines()
    devices = [line.split() for line in lines if line.startswith("X")]
    resistors = [line.split() for line in lines if line.startswith("Rw")]
    capacitors = [line.split() for line in lines if line.startswith("Cw")]
    return report, devices, resistors, capacitors


def parameters(device):
    return dict(word.split("=") for word in device if "=" in word)


def test_chain_of_three_resistors_becomes_their_sum(tmp_path):
    print("reduce: chain of 1, 2 and 3 ohm")
    report, devices, resistors, _ = reduced("chain", tmp_path)
    assert len(devices) == 1
    assert len(resistors) == 1
    assert float(resistors[0][3]) == pytest.approx(6.0)
    assert "A" in resistors[0][1:3] and devices[0][1] in resistors[0][1:3]
    assert (report.before.resistors, report.after.resistors) == (3, 1)


def test_equal_fingers_behind_equal_resistors_merge_behind_the_parallel_value(tmp_path):
    print("reduce: two equal fingers behind 2 ohm each")
    report, devices, resistors, capacitors = reduced("equal_fingers", tmp_path)
    assert len(devices) == 1
    values = parameters(devices[0])
    assert values["m"] == "2" and values["w"] == "1u" and values["ad"] == "1p"
    assert len(resistors) == 1
    assert float(resistors[0][3]) == pytest.approx(1.0)

    # Keep both fingers' capacitance on the merged node
    assert len(capacitors) == 1
    assert float(capacitors[0][3]) == pytest.approx(3e-15)
    assert report.after.farads == pytest.approx(3e-15)
    assert report.dropped_farads == 0.0


def test_fingers_of_unequal_length_stay_apart(tmp_path):
    print("reduce: fingers of 1 um and 2 um")
    _, devices, resistors, _ = reduced("unequal_lengths", tmp_path)
    assert len(devices) == 2
    assert sorted(parameters(device)["l"] for device in devices) == ["1u", "2u"]
    assert all("m" not in parameters(device) for device in devices)


@pytest.mark.parametrize("case, count", [("fingers_inside", 1), ("fingers_outside", 2)])
def test_fingers_join_only_within_the_ratio_of_their_potential(tmp_path, case, count):
    print(f"reduce: {case}, 4 % and 6 % apart against a ratio of 5 %")
    _, devices, resistors, _ = reduced(case, tmp_path)
    assert len(devices) == count
    if count == 1:
        assert len(resistors) == 1
        assert float(resistors[0][3]) == pytest.approx(1 / (1 / 2 + 1 / 2.08), rel=1e-5)


@pytest.mark.parametrize("case, neighbour", [("capacitor_near_first", "A"), ("capacitor_near_second", "A__t1")])
def test_inner_capacitor_moves_across_the_smaller_resistor(tmp_path, case, neighbour):
    print(f"reduce: {case}")
    _, _, resistors, capacitors = reduced(case, tmp_path)
    assert len(resistors) == 1 and float(resistors[0][3]) == pytest.approx(6.0)
    assert len(capacitors) == 1
    assert neighbour in capacitors[0][1:3] and "VSS" in capacitors[0][1:3]


def test_resistor_between_two_named_nets_is_an_error(tmp_path):
    print("reduce: a wire resistor from A to B")
    with pytest.raises(reduce.ReduceError, match=r"would join the nets A and B"):
        reduced("named_nets", tmp_path)
    assert not (tmp_path / "named_nets.spice").exists()


def test_missing_netlist_fails(tmp_path):
    print("reduce: no such file")
    with pytest.raises(ParasiticsError, match="no such extracted netlist"):
        reduce.reduce_cell("cell", tmp_path / "absent.spice", tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


def test_garbled_line_fails(tmp_path):
    print("reduce: a Q line")
    with pytest.raises(ParasiticsError, match="cannot read"):
        reduced("garbled", tmp_path)
    assert not (tmp_path / "garbled.spice").exists()


def test_written_netlist_reads_back(tmp_path):
    print("reduce: reduce the reduced netlist again")
    reduced("equal_fingers", tmp_path)
    again = reduce.reduce_cell("cell", tmp_path / "equal_fingers.spice", tmp_path / "again.spice")
    assert (again.before.devices, again.after.devices) == (1, 1)
    assert again.after.farads == pytest.approx(3e-15)


def test_fingers_on_a_net_without_a_port_merge_behind_their_equal_resistors(tmp_path):
    print("reduce: two fingers reach X2's gate through 3 ohm each, on a net without a port")
    _, devices, resistors, _ = reduced("portless_net", tmp_path)
    assert len(devices) == 2
    merged = next(device for device in devices if parameters(device).get("m") == "2")
    private = next(node for node in merged[1:5] if node.startswith("N__"))
    gate = next(device for device in devices if device is not merged)[2]
    assert len(resistors) == 1
    assert set(resistors[0][1:3]) == {private, gate}
    assert float(resistors[0][3]) == pytest.approx(1.5)
