"""Layout of the error amplifier"""

import klayout.db as db
import pytest

from nitsize import design as design_input
from nitsize.layout import centroid_check, error_amplifier, kit, picture
from nitsize.layout.kit import LayoutError
from tests.conftest import DESIGN

# Routed metals that must stay clear of CZ
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Draw ldo_ea from the committed sizing once and write its GDS."""
    top = error_amplifier.draw(design_input.load(DESIGN))
    path = tmp_path_factory.mktemp("ldo_ea") / "ldo_ea.gds"
    kit.write(top, error_amplifier.PORTS, path)
    return top, path


def test_ports_are_labelled_on_metal(drawn):
    top, _ = drawn
    found = kit.check_ports(top, error_amplifier.PORTS)
    print(f"labels: {found}")

    # Expect the resistor string's links labelled with their schematic nets besides the ports
    links = {f"RZ_{index}" for index in range(1, design_input.load(DESIGN)["RZ"].segments)}
    assert set(found) == set(error_amplifier.PORTS) | links
    assert {found[link] for link in links} == {"Metal1"}


def test_groups_pass_the_layout_check(drawn):
    _, path = drawn
    _, figures = centroid_check.check(path, "ldo_ea")
    print(f"layout check of the drawn cell: {figures}")
    assert not centroid_check.past_limits(figures)
    assert figures["centroid_offset_dbu"] <= centroid_check.OFFSET_LIMIT_DBU
    assert figures["groups_without_dummies"] == 0
    assert figures["groups_without_ring"] == 0


def test_nothing_is_routed_under_the_capacitor(drawn):
    top, _ = drawn
    layout = top.layout()
    mim = db.Region(top.begin_shapes_rec(layout.layer(36, 0)))
    assert not mim.is_empty(), "no MIM drawn"
    footprint = mim.sized(kit.um(error_amplifier.PLATE_OVER_MIM))
    for metal in METALS:
        under = db.Region(top.begin_shapes_rec(kit.layer(layout, metal))) & footprint
        print(f"{metal} under CZ: {under.area()} nm2")
        assert under.is_empty()


def test_picture_is_written_and_a_missing_gds_fails(drawn, tmp_path):
    _, path = drawn
    written = picture.render(path, tmp_path / "ldo_ea.png", width=400)
    print(f"picture: {written}, {written.stat().st_size} bytes")
    assert written.stat().st_size > 1000
    with pytest.raises(LayoutError, match="no such GDS file"):
        picture.render(tmp_path / "absent.gds", tmp_path / "absent.png")
