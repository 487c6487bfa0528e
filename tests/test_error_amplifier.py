"""Layout of the error amplifier"""

import shutil

import klayout.db as db
import pytest

from nitsize import design as design_input
from nitsize.layout import centroid_check, error_amplifier, groups, kit, picture, router
from nitsize.layout.kit import LayoutError
from tests.conftest import DESIGN, SIZING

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


# Floorplan and routing of EO

def _sized_design(tmp_path, changes):
    """Write the design input beside a copy of its sizing with {(device, key): value} changed."""
    text = SIZING.read_text()
    for (device, key), value in changes.items():
        table = text.index(f"[device.{device}]\n")
        end = text.find("\n[", table + 1)
        end = len(text) if end < 0 else end
        start = text.index(f"\n{key} = ", table, end) + 1
        stop = text.index("\n", start)
        text = text[:start] + f"{key} = {value}" + text[stop:]
    (tmp_path / SIZING.name).write_text(text)
    shutil.copy(DESIGN, tmp_path / "design.toml")
    return tmp_path / "design.toml"


def _recorded(monkeypatch):
    # Record every route of the router as (net, pins, Route), in order
    routes = []
    route = router.Router.route

    def recording(self, net, pins):
        drawn = route(self, net, pins)
        routes.append((net, pins, drawn))
        return drawn
    monkeypatch.setattr(router.Router, "route", recording)
    return routes


def _region(boxes, name):
    return db.Region([box if isinstance(box, db.Box) else db.Box(*(kit.um(value) for value in box))
                      for layer, box in boxes if layer == name]).merged()


def test_eo_is_routed_first_and_kept_apart_from_n1_and_n2(monkeypatch):
    routes = _recorded(monkeypatch)
    error_amplifier.draw(design_input.load(DESIGN))
    order = [net for net, _, _ in routes]
    print(f"route order: {', '.join(order)}")
    print("lengths: " + ", ".join(f"{net} {route.length_um} um" for net, _, route in routes))
    assert order[0] == "EO"

    # Measure EO's routes against N1's and N2's routes and pins, metal by metal
    eo = [shape for net, _, route in routes if net == "EO" for shape in route.shapes]
    others = [item for net, pins, route in routes if net in ("N1", "N2") for item in list(route.shapes) + pins]
    for name in METALS:
        limit = router.PITCH + router.SPACE[name]
        mine, theirs = _region(eo, name), _region(others, name)
        gaps = [pair.distance() / 1000 for pair in mine.separation_check(theirs, kit.um(2.0)).each()]
        close = mine.separation_check(theirs, kit.um(limit)).count()
        print(f"{name}: EO nearest to N1 or N2 {min(gaps, default=None)} um, {close} places nearer than "
              f"{limit:.2f} um")
        assert close == 0


@pytest.mark.parametrize("case, changes", [
    ("least", {("CZ", "width_um"): 20.0, ("CZ", "length_um"): 20.0, ("RZ", "segments"): 6, ("MB", "fingers"): 2}),
    ("greatest", {("CZ", "width_um"): 50.0, ("CZ", "length_um"): 50.0, ("RZ", "segments"): 24,
                  ("MB", "fingers"): 6, ("ML1", "finger_width_um"): 5.0, ("ML2", "finger_width_um"): 5.0,
                  ("MO1", "finger_width_um"): 5.0, ("MO2", "finger_width_um"): 5.0,
                  ("MF", "finger_width_um"): 5.0}),
    ("odd string", {("RZ", "segments"): 7}),
])
def test_sizings_at_the_search_bounds_are_drawn(tmp_path, case, changes):
    design = design_input.load(_sized_design(tmp_path, changes))
    print(f"{case}: CZ {design['CZ'].width_um} um, RZ {design['RZ'].segments} segments, MB "
          f"{design['MB'].fingers} fingers, loads at {design['ML1'].finger_width_um} um fingers")
    top = error_amplifier.draw(design)
    path = kit.write(top, error_amplifier.PORTS, tmp_path / "ldo_ea.gds")
    _, figures = centroid_check.check(path, "ldo_ea")
    box = top.dbbox()
    print(f"{case}: drawn {box.width():.1f} by {box.height():.1f} um, layout check {figures}")
    assert not centroid_check.past_limits(figures)

    # Keep every routed metal off the capacitor
    layout = top.layout()
    footprint = db.Region(top.begin_shapes_rec(layout.layer(36, 0))).sized(kit.um(error_amplifier.PLATE_OVER_MIM))
    for metal in METALS:
        assert (db.Region(top.begin_shapes_rec(kit.layer(layout, metal))) & footprint).is_empty()


def test_quiet_nets_run_last_behind_a_rail_track():
    order = groups._track_nets(["VIN", "N1", "EO", "N2", "PG"], "VIN", quiet=("EO",))
    print(f"track order: {order}")
    assert order == ["VIN", "N1", "N2", "PG", groups.SHIELD, "EO"]
    # A row without a quiet net gets no shield
    assert groups._track_nets(["VIN", "N1", "N2"], "VIN", quiet=("EO",)) == ["VIN", "N1", "N2"]


def test_eo_tracks_in_the_groups_neighbour_only_the_rail(drawn):
    # Read each group's Metal2 track labels and their heights
    layout = drawn[0].layout()
    for name, rail in (("ldo_ea_loads", "VIN"), ("ldo_ea_sink", "VSS")):
        cell = layout.cell(name)
        number, datatype = kit.TEXT_LAYERS["Metal2"]
        labels = [(shape.text.string, round(shape.text.y * layout.dbu, 3))
                  for shape in cell.shapes(layout.layer(number, datatype)).each() if shape.is_text()]
        assert any(net == "EO" for net, _ in labels), f"{name} has no EO track"
        for net, y in labels:
            if net != "EO":
                continue

            # Take the tracks one pitch away or nearer
            neighbours = {other for other, height in labels
                          if other != "EO" and abs(height - y) <= groups.TRACK_PITCH + 1e-6}
            print(f"{name}: EO at {y} um, neighbours {sorted(neighbours)}")
            assert neighbours <= {rail}
