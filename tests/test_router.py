"""Grid router on Metal1 to Metal4"""

import klayout.db as db
import pytest

from nitsize.layout import kit
from nitsize.layout.router import (AREA, CUTS, METALS, PITCH, SPACE, VIA, VIA_IN_METAL, VIA_SPACE, WIDE_SPACE,
                                   WIDTH, RouteError, Router)


def _cell():
    layout = kit.new_layout()
    return layout.create_cell("nokit_router_case")


def _pin(cell, layer, box):
    # Draw a pin's metal and return it as the router takes it
    kit.box(cell, layer, *box)
    return layer, box


def _region(cell, name):
    return db.Region(cell.begin_shapes_rec(kit.layer(cell.layout(), name))).merged()


def _routed(route, name):
    return db.Region([box for layer, box in route.shapes if layer == name]).merged()


def _box_region(layer_boxes, name):
    boxes = [db.Box(*(kit.um(value) for value in box)) for layer, box in layer_boxes if layer == name]
    return db.Region(boxes)


def _net_ids(cell, probes):
    """Return the extracted net of each (layer, x, y) probe, joining metals through the vias."""
    layout = cell.layout()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extractor.make_layer(kit.layer(layout, name), name)
              for name in METALS + tuple(CUTS.values())}
    for lower, cut in CUTS.items():
        upper = METALS[METALS.index(lower) + 1]
        extractor.connect(layers[lower])
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    extractor.connect(layers[METALS[-1]])
    extractor.extract_netlist()
    found = []
    for name, x, y in probes:
        net = extractor.probe_net(layers[name], db.DPoint(x, y))
        assert net is not None, f"no metal on {name} at ({x}, {y})"
        found.append(net.cluster_id)
    return found


def _rule_errors(cell):
    """Return {rule: count} of width, space, area, via size, via space and enclosure errors."""
    errors = {}
    for name in METALS:
        metal = _region(cell, name)
        errors[f"{name} width"] = metal.width_check(kit.um(WIDTH[name])).count()
        errors[f"{name} space"] = metal.space_check(kit.um(SPACE[name])).count()
        errors[f"{name} area"] = metal.with_area(0, round(AREA[name] * 1e6), False).count()
    for lower, cut in CUTS.items():
        vias = _region(cell, cut)
        size = kit.um(VIA)
        errors[f"{cut} size"] = sum(1 for polygon in vias.each()
                                    if not polygon.is_box() or polygon.bbox().width() != size
                                    or polygon.bbox().height() != size)
        errors[f"{cut} space"] = vias.space_check(kit.um(VIA_SPACE)).count()
        for name in (lower, METALS[METALS.index(lower) + 1]):
            metal = _region(cell, name)
            errors[f"{name} over {cut}"] = metal.enclosing_check(vias, kit.um(VIA_IN_METAL)).count()
            errors[f"{cut} off {name}"] = (vias - metal).count()
    return {rule: count for rule, count in errors.items() if count}


def test_two_far_metal1_pins_are_joined():
    cell = _cell()
    left = _pin(cell, "Metal1", (1.0, 1.0, 1.29, 3.0))
    right = _pin(cell, "Metal1", (25.0, 14.0, 25.29, 16.0))
    probes = [("Metal1", 1.145, 2.0), ("Metal1", 25.145, 15.0)]
    before = _net_ids(cell, probes)
    print(f"before routing the pins are on nets {before}")
    assert before[0] != before[1]

    router = Router(cell, (0, 0, 30, 20))
    router.add_obstacles_from_cell()
    route = router.route("VOUT", [left, right])
    after = _net_ids(cell, probes)
    print(f"after routing VOUT ({route.length_um} um, {route.vias} vias) the pins are on nets {after}")
    assert after[0] == after[1]
    assert route.length_um >= 24.0 + 11.0
    assert route.vias >= 2
    errors = _rule_errors(cell)
    print(f"rule errors: {errors}")
    assert errors == {}


@pytest.mark.parametrize("gap, straight", [(0.24, True), (0.239, False)])
def test_blockage_beside_the_track_keeps_the_wide_space(gap, straight):
    # A Metal2 track at y = 5 um has its wire's top at 5.1 um
    cell = _cell()
    pins = [_pin(cell, "Metal2", (1.0, 4.9, 2.0, 5.1)), _pin(cell, "Metal2", (18.0, 4.9, 19.0, 5.1))]
    blockage = (5.0, 5.1 + gap, 15.0, 9.0)
    router = Router(cell, (0, 0, 20, 12))
    router.add_obstacles_from_cell()
    router.block("Metal2", blockage)
    route = router.route("VFB", pins)
    routed, blocked = _routed(route, "Metal2"), _box_region([("Metal2", blockage)], "Metal2")
    near = routed.separation_check(blocked, kit.um(WIDE_SPACE["Metal2"])).count()
    print(f"blockage {gap} um above the track: route {route.length_um} um with {route.vias} vias, "
          f"{near} places nearer than {WIDE_SPACE['Metal2']} um, overlap {not (routed & blocked).is_empty()}")
    assert not routed.is_empty()
    assert (routed & blocked).is_empty()
    assert near == 0
    assert (route.length_um == 16.0 and route.vias == 0) == straight


def test_wall_across_the_path_is_detoured():
    cell = _cell()
    pins = [_pin(cell, "Metal2", (1.0, 4.9, 2.0, 5.1)), _pin(cell, "Metal2", (18.0, 4.9, 19.0, 5.1))]
    wall = (9.0, 0.0, 11.0, 8.0)
    router = Router(cell, (0, 0, 20, 12))
    router.add_obstacles_from_cell()
    for name in METALS:
        router.block(name, wall)
    route = router.route("VFB", pins)
    print(f"wall on every metal: route {route.length_um} um with {route.vias} vias against 16 um straight")
    assert route.length_um >= 16.0 + 2 * (8.0 - 5.0)
    for name in METALS:
        routed, blocked = _routed(route, name), _box_region([(name, wall)], name)
        near = routed.separation_check(blocked, kit.um(WIDE_SPACE[name])).count()
        print(f"{name}: {routed.count()} routed shapes, {near} nearer than {WIDE_SPACE[name]} um to the wall")
        assert (routed & blocked).is_empty()
        assert near == 0
    assert not _routed(route, "Metal2").is_empty()
    ids, errors = _net_ids(cell, [("Metal2", 1.5, 5.0), ("Metal2", 18.5, 5.0)]), _rule_errors(cell)
    print(f"pins on nets {ids}, rule errors {errors}")
    assert ids[0] == ids[1]
    assert errors == {}


def _walled_case():
    # Return a router with a Metal1 pin walled in on every metal, and the pins
    cell = _cell()
    inside = _pin(cell, "Metal1", (5.0, 5.0, 5.29, 5.6))
    outside = _pin(cell, "Metal1", (15.0, 5.0, 15.29, 5.6))
    ring = [(3.5, 3.5, 7.0, 3.9), (3.5, 6.7, 7.0, 7.1), (3.5, 3.9, 3.9, 6.7), (6.6, 3.9, 7.0, 6.7)]
    for box in ring:
        kit.box(cell, "Metal1", *box)
    for name in METALS[1:]:
        kit.box(cell, name, 3.5, 3.5, 7.0, 7.1)
    router = Router(cell, (0, 0, 20, 12))
    router.add_obstacles_from_cell()
    return router, inside, outside


@pytest.mark.parametrize("walled_first", [False, True])
def test_walled_pin_fails_with_the_net_and_pin(walled_first):
    router, inside, outside = _walled_case()
    pins = [inside, outside] if walled_first else [outside, inside]
    with pytest.raises(RouteError) as failure:
        router.route("VBIAS", pins)
    print(f"walled pin listed {'first' if walled_first else 'second'}: {failure.value}")
    assert failure.value.net == "VBIAS"
    assert "net VBIAS" in str(failure.value)
    assert "(Metal1 (5.0, 5.0, 5.29, 5.6))" in str(failure.value)
    assert "no free path" in str(failure.value)


def _wall_case(limit):
    # Return a router whose net must climb over a wall on every metal, and its pins
    cell = _cell()
    pins = [_pin(cell, "Metal2", (1.0, 4.9, 2.0, 5.1)), _pin(cell, "Metal2", (18.0, 4.9, 19.0, 5.1))]
    for name in METALS:
        kit.box(cell, name, 9.0, 0.0, 11.0, 8.0)
    router = Router(cell, (0, 0, 20, 12), max_expansions=limit)
    router.add_obstacles_from_cell()
    return router, pins


def test_search_stops_at_its_expansion_bound():
    router, pins = _wall_case(200_000)
    needed = router.route("VFB", pins).expanded
    print(f"the route expands {needed} grid points")
    router, pins = _wall_case(needed)
    assert router.route("VFB", pins).expanded == needed
    print(f"bound {needed}: routed")
    router, pins = _wall_case(needed - 1)
    with pytest.raises(RouteError, match=f"net VFB, pin 2 .*gave up after {needed - 1} expanded grid points"):
        router.route("VFB", pins)
    print(f"bound {needed - 1}: refused")


def test_two_nets_keep_the_space_rule():
    # Squeeze both nets through a channel two tracks wide on every metal
    cell = _cell()
    first = [_pin(cell, "Metal1", (1.0, 9.0, 1.29, 10.0)), _pin(cell, "Metal1", (28.0, 9.0, 28.29, 10.0))]
    second = [_pin(cell, "Metal1", (1.0, 11.0, 1.29, 12.0)), _pin(cell, "Metal1", (28.0, 11.0, 28.29, 12.0))]
    router = Router(cell, (0, 0, 30, 20))
    router.add_obstacles_from_cell()
    for name in METALS:
        router.block(name, (4.0, 0.0, 26.0, 9.6))
        router.block(name, (4.0, 10.9, 26.0, 20.0))
    routes = [router.route("INP", first), router.route("INN", second)]
    for route in routes:
        print(f"{route.net}: {route.length_um} um, {route.vias} vias, {route.expanded} expanded points")

    # Compare the nets' metal, pins included, layer by layer
    for name in METALS:
        nets = [(_routed(route, name) + _box_region(pins, name)).merged()
                for route, pins in zip(routes, (first, second))]
        close = nets[0].separation_check(nets[1], kit.um(SPACE[name])).count()
        narrow = [net.width_check(kit.um(WIDTH[name])).count() for net in nets]
        gaps = [pair.distance() / 1000 for pair in nets[0].separation_check(nets[1], kit.um(1.0)).each()]
        print(f"{name}: {[net.count() for net in nets]} polygons, nearest {min(gaps, default=None)} um, "
              f"{close} closer than {SPACE[name]} um, {narrow} narrower than {WIDTH[name]} um, "
              f"overlap {not (nets[0] & nets[1]).is_empty()}")
        assert (nets[0] & nets[1]).is_empty()
        assert close == 0
        assert narrow == [0, 0]
    assert all(route.shapes for route in routes)

    # Check the rules over the whole cell and the nets' connectivity
    errors = _rule_errors(cell)
    ids = _net_ids(cell, [("Metal1", 1.145, 9.5), ("Metal1", 28.145, 9.5),
                          ("Metal1", 1.145, 11.5), ("Metal1", 28.145, 11.5)])
    print(f"rule errors {errors}, extracted nets {ids}")
    assert errors == {}
    assert ids[0] == ids[1] and ids[2] == ids[3] and ids[0] != ids[2]

    # Plant a Metal2 box 0.20 um from a wire, which the checks must find
    wire = _routed(routes[1], "Metal2").bbox()
    left, top = wire.left / 1000, wire.top / 1000
    kit.box(cell, "Metal2", left, top + 0.20, left + 1.0, top + 0.60)
    planted = _rule_errors(cell)
    print(f"with a box 0.20 um from INN on Metal2: {planted}")
    assert planted.get("Metal2 space", 0) >= 1


def _shapes_of_a_case(order, apart=None):
    # Route one case in a fresh layout, with a spacing class if given, and return its shapes as (layer, corners)
    cell = _cell()
    origin = _pin(cell, "Metal2", (1.0, 1.0, 2.0, 1.2))
    near = _pin(cell, "Metal2", (8.0, 6.0, 9.0, 6.2))
    far = _pin(cell, "Metal1", (17.0, 12.0, 17.29, 13.0))
    other = [_pin(cell, "Metal1", (5.0, 12.0, 5.29, 13.0)), _pin(cell, "Metal3", (12.0, 1.0, 12.3, 2.0))]
    router = Router(cell, (0, 0, 20, 15))
    router.add_obstacles_from_cell()
    if apart is not None:
        router.keep_apart(*apart)
    pins = [origin, near, far] if order == "near first" else [origin, far, near]
    routes = [router.route("VOUT", pins), router.route("VSS", other)]
    return [(layer, box.left, box.bottom, box.right, box.top)
            for route in routes for layer, box in route.shapes]


def test_routing_is_deterministic():
    once, again = _shapes_of_a_case("near first"), _shapes_of_a_case("near first")
    print(f"same case twice: {len(once)} and {len(again)} shapes, equal {once == again}")
    assert once and once == again
    swapped = _shapes_of_a_case("far first")
    print(f"near and far pin listed in the other order: equal {swapped == once}")
    assert swapped == once


def test_pins_off_the_area_and_unknown_layers_are_refused():
    cell = _cell()
    inside = _pin(cell, "Metal2", (1.0, 4.9, 2.0, 5.1))
    router = Router(cell, (0, 0, 20, 12))

    # Compare a pin just inside the area's edge with one just outside
    route = router.route("EDGE", [inside, ("Metal2", (19.45, 7.9, 21.0, 8.1))])
    print(f"pin reaching 0.55 um into the area: routed, {route.length_um} um")
    with pytest.raises(RouteError, match=r"net OFF, pin 2 \(Metal2 \(20.0, 2.0, 21.0, 2.2\)\): lies outside"):
        router.route("OFF", [inside, ("Metal2", (20.0, 2.0, 21.0, 2.2))])
    print("pin touching the area's edge from outside: refused")

    # Refuse unknown and unrouted layers by name
    for name in ("nolayer", "Metal5", "Via1"):
        with pytest.raises(RouteError, match=f"net BAD, pin 2: unknown layer '{name}'"):
            router.route("BAD", [inside, (name, (5.0, 5.0, 6.0, 6.0))])
        print(f"pin on {name}: refused")
    with pytest.raises(kit.LayoutError, match="block names unknown layer 'nolayer'"):
        router.block("nolayer", (1, 1, 2, 2))
    with pytest.raises(kit.LayoutError, match="unknown routing layer 'nolayer'"):
        Router(cell, (0, 0, 20, 12), layers=("Metal1", "nolayer"))
    with pytest.raises(kit.LayoutError, match="not consecutive"):
        Router(cell, (0, 0, 20, 12), layers=("Metal1", "Metal3"))
    print("block and router on unknown or skipped layers: refused")

    # Refuse garbled boxes and a pitch below the rules or off the grid
    with pytest.raises(kit.LayoutError, match="not four numbers"):
        router.route("BAD", [("Metal2", (1.0, 2.0, 3.0))])
    with pytest.raises(kit.LayoutError, match="empty or inverted"):
        router.route("BAD", [("Metal2", (3.0, 2.0, 1.0, 4.0))])
    with pytest.raises(kit.LayoutError, match="pitch 0.495 um is below 0.500 um"):
        Router(cell, (0, 0, 20, 12), pitch_um=0.495)
    with pytest.raises(kit.LayoutError, match="not a multiple of the 0.005 um grid"):
        Router(cell, (0, 0, 20, 12), pitch_um=0.502)
    Router(cell, (0, 0, 20, 12), pitch_um=0.5)
    print("garbled boxes, pitch 0.495 um and 0.502 um: refused, pitch 0.5 um taken")


def test_kit_device_columns_are_obstacles_and_pins():
    cell = _cell()
    device = kit.device(cell.layout(), "nmos", w="4u", l="0.5u", ng="4")
    kit.place(cell, device, 0, 0)
    strap = _pin(cell, "Metal2", (-3.0, 5.0, 7.0, 5.5))
    drain = _pin(cell, "Metal3", (8.0, -4.0, 8.5, 4.0))
    router = Router(cell, (-4, -5, 10, 7))
    count = router.add_obstacles_from_cell()
    print(f"{count} obstacle shapes, the device's columns among them")
    assert count >= 5 + 2

    # Join source columns 1 and 3 to the strap and drain column 2 to the pad
    routes = [router.route("S", [("Metal1", (0.07, 0, 0.23, 1.0)), ("Metal1", (1.83, 0, 1.99, 1.0)), strap]),
              router.route("D", [("Metal1", (0.95, 0, 1.11, 1.0)), drain])]
    ids = _net_ids(cell, [("Metal1", 0.15, 0.5), ("Metal1", 1.91, 0.5), ("Metal2", 0.0, 5.25),
                          ("Metal1", 1.03, 0.5), ("Metal3", 8.25, 0.0)])
    errors = _rule_errors(cell)
    print(f"S {routes[0].length_um} um, D {routes[1].length_um} um, nets {ids}, rule errors {errors}")
    assert ids[0] == ids[1] == ids[2] and ids[3] == ids[4] and ids[0] != ids[3]
    assert errors == {}

    # Refuse column 4, which lies between two grid columns
    with pytest.raises(RouteError, match=r"net X, pin 1 .*no free grid point overlaps the pin's metal"):
        router.route("X", [("Metal1", (2.71, 0, 2.87, 1.0)), drain])
    print("column between grid lines: refused")


# Spacing class

def _metal(route, pins, name):
    # Return a net's routed metal and pins on one layer, merged
    return (_routed(route, name) + _box_region(pins, name)).merged()


def _nearest(first, second):
    # Return the least distance in um between two regions, or None beyond 2 um
    gaps = [pair.distance() / 1000 for pair in first.separation_check(second, kit.um(2.0)).each()]
    return min(gaps, default=None)


def _channel_case(tracks):
    # Return a router with a channel of TRACKS tracks on Metal2 alone, and two nets' pins
    # The lower block keeps y = 10.0 um as the first track, the upper one
    # leaves TRACKS tracks of 0.5 um above it. The other metals are closed
    # across the channel, since the class keeps nets apart on one metal only.
    cell = _cell()
    first = [_pin(cell, "Metal1", (1.0, 9.0, 1.29, 10.0)), _pin(cell, "Metal1", (28.0, 9.0, 28.29, 10.0))]
    second = [_pin(cell, "Metal1", (1.0, 11.0, 1.29, 12.0)), _pin(cell, "Metal1", (28.0, 11.0, 28.29, 12.0))]
    upper = 10.0 + 0.5 * (tracks - 1) + 0.4
    router = Router(cell, (0, 0, 30, 20))
    router.add_obstacles_from_cell()
    for name in METALS:
        router.block(name, (4.0, 0.0, 26.0, 9.6))
        router.block(name, (4.0, upper, 26.0, 20.0))
        if name != "Metal2":
            router.block(name, (4.0, 9.6, 26.0, upper))
    return router, cell, {"INP": first, "INN": second}


@pytest.mark.parametrize("order", [("INP", "INN"), ("INN", "INP")])
def test_nets_kept_apart_leave_a_free_track(order):
    router, cell, pins = _channel_case(3)
    router.keep_apart("INP", "INN")
    routes = {net: router.route(net, pins[net]) for net in order}
    print(f"three tracks, {order[0]} first: " +
          ", ".join(f"{net} {route.length_um} um" for net, route in routes.items()))

    # Measure the nets' metal layer by layer against one pitch plus the space
    for name in METALS:
        nets = [_metal(routes[net], pins[net], name) for net in ("INP", "INN")]
        limit = PITCH + SPACE[name]
        close = nets[0].separation_check(nets[1], kit.um(limit)).count()
        print(f"{name}: nearest {_nearest(*nets)} um, {close} places nearer than {limit:.2f} um")
        assert close == 0
    errors = _rule_errors(cell)
    print(f"rule errors {errors}")
    assert errors == {}


def test_nets_outside_the_class_take_adjacent_tracks():
    router, cell, pins = _channel_case(2)
    routes = {net: router.route(net, pins[net]) for net in ("INP", "INN")}
    nets = [_metal(routes[net], pins[net], "Metal2") for net in ("INP", "INN")]
    nearest = _nearest(*nets)
    print(f"two tracks without the class: Metal2 nearest {nearest} um")
    assert nearest is not None and nearest < PITCH + SPACE["Metal2"]
    assert nets[0].separation_check(nets[1], kit.um(SPACE["Metal2"])).count() == 0
    assert _rule_errors(cell) == {}


@pytest.mark.parametrize("order", [("INP", "INN"), ("INN", "INP")])
def test_class_that_closes_the_only_path_names_both_nets(order):
    router, _, pins = _channel_case(2)
    router.keep_apart(("INP",), ("INN",))
    first, second = order
    router.route(first, pins[first])
    with pytest.raises(RouteError) as failure:
        router.route(second, pins[second])
    print(f"two tracks, {first} first: {failure.value}")
    assert failure.value.net == second
    assert failure.value.apart == (first,)
    assert f"net {second}" in str(failure.value)
    assert f"free track from {first}" in str(failure.value)


@pytest.mark.parametrize("gap, straight", [(0.71, True), (0.709, False)])
@pytest.mark.parametrize("sets", [("EO", "N1"), ("N1", "EO")])
def test_declared_pin_of_the_other_set_is_kept_off(gap, straight, sets):
    # A Metal2 track at y = 5 um has its wire's top at 5.1 um, and the limit is 0.50 + 0.21 um
    cell = _cell()
    pins = [_pin(cell, "Metal2", (1.0, 4.9, 2.0, 5.1)), _pin(cell, "Metal2", (18.0, 4.9, 19.0, 5.1))]
    other = _pin(cell, "Metal2", (5.0, 5.1 + gap, 15.0, 9.0))
    router = Router(cell, (0, 0, 20, 12))
    router.add_obstacles_from_cell()
    router.keep_apart(*sets)
    router.add_pins("N1", [other])
    route = router.route("EO", pins)
    routed, kept = _routed(route, "Metal2"), _box_region([other], "Metal2")
    print(f"N1's pin {gap} um above the track, class {sets}: EO {route.length_um} um with {route.vias} vias, "
          f"Metal2 nearest {_nearest(routed, kept)} um")
    assert routed.separation_check(kept, kit.um(PITCH + SPACE["Metal2"])).count() == 0
    assert (route.length_um == 16.0 and route.vias == 0) == straight


def test_undeclared_pin_is_not_kept_off():
    # The router knows a net's pins only from add_pins or its route
    cell = _cell()
    pins = [_pin(cell, "Metal2", (1.0, 4.9, 2.0, 5.1)), _pin(cell, "Metal2", (18.0, 4.9, 19.0, 5.1))]
    _pin(cell, "Metal2", (5.0, 5.5, 15.0, 9.0))
    router = Router(cell, (0, 0, 20, 12))
    router.add_obstacles_from_cell()
    router.keep_apart("EO", "N1")
    route = router.route("EO", pins)
    print(f"N1's pin 0.4 um above the track, not declared: EO {route.length_um} um with {route.vias} vias")
    assert route.length_um == 16.0 and route.vias == 0


def test_class_of_absent_nets_changes_nothing():
    once = _shapes_of_a_case("near first")
    shapes = _shapes_of_a_case("near first", apart=(("VOUT", "VSS"), ("NONET",)))
    print(f"class against a net that never comes: {len(shapes)} shapes, equal to the case without {shapes == once}")
    assert shapes == once


def test_class_aside_a_walled_pin_fails_as_without():
    router, inside, outside = _walled_case()
    router.add_pins("VSS", [("Metal1", (15.0, 9.0, 15.29, 10.0))])
    router.keep_apart("VBIAS", "VSS")
    with pytest.raises(RouteError) as failure:
        router.route("VBIAS", [outside, inside])
    print(f"walled pin with a class against VSS: {failure.value}")
    assert "no free path" in str(failure.value)
    assert "spacing class" not in str(failure.value)
    assert failure.value.apart == ()


def test_garbled_classes_are_refused():
    router = Router(_cell(), (0, 0, 20, 12))
    for first, second, message in [((), ("N1",), "two sets of net names"),
                                   (("EO", ""), ("N1",), "two sets of net names"),
                                   (("EO", None), ("N1",), "two sets of net names"),
                                   (("EO", "N2"), ("N1", "N2"), "names N2 in both sets")]:
        with pytest.raises(kit.LayoutError, match=message):
            router.keep_apart(first, second)
        print(f"keep_apart({first!r}, {second!r}): refused")
    with pytest.raises(RouteError, match="net N1, pin 1: unknown layer 'nolayer'"):
        router.add_pins("N1", [("nolayer", (1.0, 1.0, 2.0, 2.0))])
    with pytest.raises(RouteError, match="net N1: no pins given"):
        router.add_pins("N1", [])
    print("add_pins with an unknown layer and with no pins: refused")
