"""Net capacitance table of the layout guide"""

import pytest

from nitsize import optimiser, sensitivity
from tests.conftest import ROOT
from tests.test_rounds import small_table


def test_net_rows_pick_the_larger_coupling_in_both_orders():
    for first, second in ((2.0, 5.0), (5.0, 2.0)):
        table = small_table("case", {"EO N1": first, "EO ND": second, "EO VSS": 10.0, "EO VIN": 4.0, "RZ_1 VSS": 0.2})
        rows = {row[0]: row for row in sensitivity.net_rows(table)}
        print(f"EO N1 {first} fF, EO ND {second} fF: {rows['EO']}")
        assert rows["EO"][1] == pytest.approx(14.0)
        expected = ("N1", first) if first > second else ("ND", second)
        assert rows["EO"][2] == expected[0] and rows["EO"][3] == pytest.approx(expected[1])
        assert "RZ_1" not in rows and "VSS" not in rows


def test_net_rows_of_a_net_with_no_coupling():
    rows = sensitivity.net_rows(small_table("case", {"Z VSS": 3.0}))
    print(rows)
    assert rows == [("Z", pytest.approx(3.0), "", 0.0)]


def test_signed_drops_the_negative_zero():
    assert [sensitivity.signed(value) for value in (-0.0004, 0.0004, -0.1234, 0.5)] == \
        ["0.000", "0.000", "-0.123", "+0.500"]


def test_run_refuses_a_missing_drawn_table(tmp_path):
    specification = tmp_path / "specification.toml"
    text = (ROOT / "designs" / "ldo" / "specification.toml").read_text()
    specification.write_text(text.replace('drawn = "designs/ldo/parasitics_drawn.toml"',
                                          f'drawn = "{(tmp_path / "none.toml").as_posix()}"'))
    with pytest.raises(optimiser.SizeError, match="no parasitic table"):
        sensitivity.run(specification, tmp_path / "out.rst")
    assert not (tmp_path / "out.rst").exists()
