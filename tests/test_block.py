"""Layout of the whole regulator"""

import math

import pytest

from nitsize import design as design_input
from nitsize.layout import block, kit, router
from tests.conftest import ROOT

DESIGN = ROOT / "designs" / "ldo" / "design.toml"


@pytest.fixture(scope="module")
def drawn():
    print("block: draw ldo")
    return block.draw_with_routes(design_input.load(DESIGN))


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    top, _ = drawn
    labels = kit.check_ports(top, block.PORTS)
    assert labels["VIN"] == "Metal2" and labels["VOUT"] == "Metal2"


def test_inner_nets_are_routed_and_no_route_carries_the_load(drawn):
    _, routes = drawn
    assert set(routes) == {"PG", "VFB", "VIN", "VSS"}
    for net, route in routes.items():
        print(f"block: {net} {route.length_um} um, {route.vias} vias")
        assert route.length_um > 0
    assert "VOUT" not in routes


def test_pg_and_vfb_keep_a_free_track_from_the_output_bus(drawn):
    top, routes = drawn
    layout = top.layout()
    vout = next(shape for shape in top.shapes(layout.layer(*kit.TEXT_LAYERS["Metal2"])).each()
                if shape.is_text() and shape.text_string == "VOUT").text_trans.disp
    for net in ("PG", "VFB"):
        nearest = min(math.hypot(max(box.left - vout.x, 0, vout.x - box.right),
                                 max(box.bottom - vout.y, 0, vout.y - box.top)) for _, box in routes[net].shapes)
        print(f"block: {net} comes {nearest / 1000:.2f} um from the VOUT label")
        assert nearest / 1000 > router.PITCH + max(router.SPACE.values())


def test_cell_without_a_needed_label_is_refused():
    layout = kit.new_layout()
    cells = {name: layout.create_cell(name) for name in block.GENERATORS}
    top = layout.create_cell("nokit_block_case")
    with pytest.raises(kit.LayoutError, match="has no label for"):
        block._place(top, cells)
