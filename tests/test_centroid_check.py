"""Layout check of matched groups

Each case draws a small cell with klayout.db boxes: one Activ island a
finger with GatPoly across it, a contacted Metal1 pad on each diffusion and
on the gate's poly end, a label on the Metal1 text layer over each pad, and
tap rings as frames of Activ with pSD or nSD. Lengths are in database units
of 1 nm.
"""

from types import SimpleNamespace

import klayout.db as db
import pytest

from nitsize.layout import centroid_check
from nitsize.layout.centroid_check import CentroidError

# Finger geometry, in nm
LENGTH = 200         # gate length
DIFFUSION = 500      # diffusion either side of the gate
PITCH = 2000         # finger pitch of a row
WIDTH = 1000         # default finger width
POLY_END = 600       # poly beyond the active top, where the gate pad sits
RING_WIDTH = 360
RING_CLEARANCE = 1500
IMPLANT = 30         # pSD or nSD over a tap

# Two-device group on the substrate rail
PAIR = {"pair": {"devices": {"MA": ("GA", "S", "DA"), "MB": ("GB", "S", "DB")}, "rail": "VSS"}}

# Two groups for the worst offset
TWO = {
    "first": {"devices": {"MA": ("GA", "S", "DA"), "MB": ("GB", "S", "DB")}, "rail": "VSS"},
    "second": {"devices": {"MC": ("GC", "T", "DC"), "MD": ("GD", "T", "DD")}, "rail": "VSS"},
}


def _layer(cell, name):
    layout = cell.layout()
    return layout.layer(*{"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
                          "pSD": (14, 0), "NWell": (31, 0), "Text1": (8, 25)}[name])


def _box(cell, name, left, bottom, right, top):
    cell.shapes(_layer(cell, name)).insert(db.Box(left, bottom, right, top))


# Draw a contacted Metal1 pad with its label
def _pad(cell, x, y, net):
    _box(cell, "Cont", x - 80, y - 80, x + 80, y + 80)
    _box(cell, "Metal1", x - 130, y - 130, x + 130, y + 130)
    if net:
        cell.shapes(_layer(cell, "Text1")).insert(db.Text(net, db.Trans(x, y)))


def finger(cell, x, y, gate, source, drain, width=WIDTH):
    """Draw one finger on its own Activ island from (x, y); return its channel box."""
    _box(cell, "Activ", x, y, x + 2 * DIFFUSION + LENGTH, y + width)
    _box(cell, "GatPoly", x + DIFFUSION, y - 180, x + DIFFUSION + LENGTH, y + width + POLY_END)
    _pad(cell, x + DIFFUSION // 2, y + width // 2, source)
    _pad(cell, x + DIFFUSION + LENGTH // 2, y + width + POLY_END - 200, gate)
    _pad(cell, x + DIFFUSION + LENGTH + DIFFUSION // 2, y + width // 2, drain)
    return db.Box(x + DIFFUSION, y, x + DIFFUSION + LENGTH, y + width)


def row(cell, y, fingers):
    """Draw fingers given as (x, gate, source, drain[, width]); return their extent."""
    for entry in fingers:
        finger(cell, entry[0], y, *entry[1:])
    right = max(entry[0] for entry in fingers) + 2 * DIFFUSION + LENGTH
    top = y + max((entry[4] if len(entry) > 4 else WIDTH) for entry in fingers) + POLY_END
    return min(entry[0] for entry in fingers), y - 180, right, top


def tap_ring(cell, extent, kind="p", gap=0):
    """Draw a tap ring around an extent with a clearance; GAP cuts its top side open."""
    left, bottom, right, top = extent
    left, bottom = left - RING_CLEARANCE, bottom - RING_CLEARANCE
    right, top = right + RING_CLEARANCE, top + RING_CLEARANCE
    middle = (left + right) // 2
    sides = [(left, bottom, right, bottom + RING_WIDTH), (left, bottom, left + RING_WIDTH, top),
             (right - RING_WIDTH, bottom, right, top)]
    if gap:
        sides += [(left, top - RING_WIDTH, middle, top), (middle + gap, top - RING_WIDTH, right, top)]
    else:
        sides.append((left, top - RING_WIDTH, right, top))
    implant = "pSD" if kind == "p" else "nSD"
    for side in sides:
        _box(cell, "Activ", *side)
        _box(cell, implant, side[0] - IMPLANT, side[1] - IMPLANT, side[2] + IMPLANT, side[3] + IMPLANT)
    return left, bottom, right, top


def dummy(x, rail="VSS"):
    return (x, rail, rail, rail)


def abba(x, shift=0):
    """Return a dummied ABBA row of MA and MB from x, the last MA moved right by SHIFT."""
    return [dummy(x), (x + PITCH, "GA", "S", "DA"), (x + 2 * PITCH, "GB", "S", "DB"),
            (x + 3 * PITCH, "GB", "DB", "S"), (x + 4 * PITCH + shift, "GA", "DA", "S"), dummy(x + 5 * PITCH)]


# Layouts of the cases. A klayout.db Cell holds no reference to its Layout.
_LAYOUTS = []


def new_cell(name="ldo_ea"):
    layout = db.Layout()
    layout.dbu = 0.001
    _LAYOUTS.append(layout)
    return layout.create_cell(name)


def write(cell, path):
    cell.layout().write(str(path))
    return path


def run(cell, tmp_path, groups, top="ldo_ea"):
    results, figures = centroid_check.check(write(cell, tmp_path / "case.gds"), top, groups)
    return {result.name: result for result in results}, figures


# 1. Centroid by hand
def test_centroid_by_hand(tmp_path):
    """ABBA row, fingers at x = 0, 2000, 4000, 6000 nm, bottoms at y = 0.

    Each channel is 200 nm long and starts 500 nm into its island, so its
    centre sits at x + 600, y = W / 2.
      A: W 1000 at x 600 and W 3000 at x 6600, areas 200 000 and 600 000
         x = (200 000 * 600 + 600 000 * 6600) / 800 000 = 5100
         y = (200 000 * 500 + 600 000 * 1500) / 800 000 = 1250
      B: W 2000 at x 2600 and 4600, equal areas 400 000
         x = (2600 + 4600) / 2 = 3600, y = 1000
    Offset: max(|5100 - 3600|, |1250 - 1000|) = 1500 dbu.
    """
    cell = new_cell()
    row(cell, 0, [(0, "GA", "S", "DA", 1000), (2000, "GB", "S", "DB", 2000), (4000, "GB", "DB", "S", 2000),
                  (6000, "GA", "DA", "S", 3000)])
    results, figures = run(cell, tmp_path, PAIR)
    pair = results["pair"]
    print("centroids", {device: tuple(float(value) for value in point) for device, point in pair.centroids.items()},
          "offset", float(pair.offset))
    assert pair.centroids["MA"] == (5100, 1250)
    assert pair.centroids["MB"] == (3600, 1000)
    assert sum(finger.area for finger in pair.fingers["MA"]) == 800_000
    assert pair.offset == 1500
    assert figures["centroid_offset_dbu"] == 1500


# 2. Offset limit
@pytest.mark.parametrize("shift, offset, past", [(0, 0, False), (2, 1, False), (3, 1.5, True), (4, 2, True)])
def test_offset_limit(tmp_path, shift, offset, past):
    cell = new_cell()
    tap_ring(cell, row(cell, 0, abba(0, shift)))
    _, figures = run(cell, tmp_path, PAIR)
    print(f"last MA moved {shift} dbu: offset {figures['centroid_offset_dbu']} dbu, limit "
          f"{centroid_check.OFFSET_LIMIT_DBU}, past {centroid_check.past_limits(figures)}")
    assert figures["centroid_offset_dbu"] == offset
    assert (figures["centroid_offset_dbu"] > centroid_check.OFFSET_LIMIT_DBU) == past
    assert centroid_check.past_limits(figures) == (["centroid_offset_dbu"] if past else [])


# 3. Worst group
@pytest.mark.parametrize("offsets", [(3, 7), (7, 3)])
@pytest.mark.parametrize("second_first", [False, True])
def test_worst_group_is_reported(tmp_path, offsets, second_first):
    cell = new_cell()
    names = {"GA": "GC", "GB": "GD", "DA": "DC", "DB": "DD", "S": "T"}
    second = [(x, *(names.get(net, net) for net in nets)) for x, *nets in abba(0, 2 * offsets[1])]
    drawings = [(0, abba(0, 2 * offsets[0])), (8000, second)]
    if second_first:
        drawings.reverse()
    extents = [row(cell, y, fingers) for y, fingers in drawings]
    tap_ring(cell, (min(e[0] for e in extents), min(e[1] for e in extents), max(e[2] for e in extents),
                    max(e[3] for e in extents)))
    results, figures = run(cell, tmp_path, TWO)
    print(f"offsets drawn {offsets}, second drawn first {second_first}: "
          f"first {results['first'].offset}, second {results['second'].offset}, "
          f"worst {figures['centroid_offset_dbu']}")
    assert (results["first"].offset, results["second"].offset) == offsets
    assert figures["centroid_offset_dbu"] == 7


# 4. Dummies at the row ends
@pytest.mark.parametrize("case, lacking", [("both", 0), ("no right", 1), ("no left", 1), ("wrong rail", 1),
                                           ("diffusion off the rail", 1)])
def test_dummies(tmp_path, case, lacking):
    fingers = abba(0)
    if case == "no right":
        fingers = fingers[:-1]
    elif case == "no left":
        fingers = fingers[1:]
    elif case == "wrong rail":
        fingers[-1] = dummy(fingers[-1][0], "VIN")
    elif case == "diffusion off the rail":
        fingers[-1] = (fingers[-1][0], "VSS", "S", "VSS")
    # Leave the ring out where the end finger is no dummy, which a ring refuses
    cell = new_cell()
    extent = row(cell, 0, fingers)
    if case in ("both", "no right", "no left"):
        tap_ring(cell, extent)
    results, figures = run(cell, tmp_path, PAIR)
    print(f"dummies {case}: {len(results['pair'].dummies)} found, groups without dummies "
          f"{figures['groups_without_dummies']}")
    assert figures["groups_without_dummies"] == lacking


def test_dummies_per_row(tmp_path):
    # A group in two rows lacks dummies when one row lacks one
    cell = new_cell()
    upper = abba(0)[:-1]
    extents = [row(cell, 0, abba(0)), row(cell, 4000, upper)]
    tap_ring(cell, (extents[0][0], extents[0][1], extents[0][2], extents[1][3]))
    _, figures = run(cell, tmp_path, PAIR)
    print("two rows, upper without its right dummy: groups without dummies", figures["groups_without_dummies"])
    assert figures["groups_without_dummies"] == 1


# 5. Closed rings
@pytest.mark.parametrize("gap, closed", [(0, True), (1, False), (500, False)])
def test_ring_gap(tmp_path, gap, closed):
    cell = new_cell()
    tap_ring(cell, row(cell, 0, abba(0)), gap=gap)
    results, figures = run(cell, tmp_path, PAIR)
    print(f"ring gap {gap} dbu: closed {results['pair'].ring is not None}, groups without ring "
          f"{figures['groups_without_ring']}")
    assert (results["pair"].ring is not None) == closed
    assert figures["groups_without_ring"] == (0 if closed else 1)


def test_ring_must_hold_the_dummies(tmp_path):
    # The ring runs between the last MA and a dummy drawn further out
    cell = new_cell()
    fingers = abba(0)
    fingers[-1] = dummy(fingers[-1][0] + 4000)
    extent = row(cell, 0, fingers[:-1])
    finger(cell, fingers[-1][0], 0, *fingers[-1][1:])
    tap_ring(cell, extent)
    results, figures = run(cell, tmp_path, PAIR)
    print("dummy outside the ring: dummies", len(results["pair"].dummies), "groups without ring",
          figures["groups_without_ring"])
    assert figures["groups_without_dummies"] == 0
    assert figures["groups_without_ring"] == 1


# Draw a pMOS row in an n-well
def _pmos_row(cell, kind):
    fingers = [(x, gate, source, drain) for x, gate, source, drain in abba(0)]
    fingers[0], fingers[-1] = dummy(fingers[0][0], "VIN"), dummy(fingers[-1][0], "VIN")
    extent = row(cell, 0, fingers)
    _box(cell, "pSD", extent[0] - IMPLANT, 0 - IMPLANT, extent[2] + IMPLANT, WIDTH + IMPLANT)
    left, bottom, right, top = tap_ring(cell, extent, kind)
    _box(cell, "NWell", left - 500, bottom - 500, right + 500, top + 500)


@pytest.mark.parametrize("kind, closed", [("n", True), ("p", False)])
def test_pmos_ring(tmp_path, kind, closed):
    cell = new_cell()
    _pmos_row(cell, kind)
    groups = {"pair": {**PAIR["pair"], "rail": "VIN"}}
    results, figures = run(cell, tmp_path, groups)
    print(f"pMOS group in a {kind}+ ring: kind {results['pair'].kind}, closed {results['pair'].ring is not None}, "
          f"dummies lacking {figures['groups_without_dummies']}")
    assert results["pair"].kind == "pmos"
    assert figures["groups_without_dummies"] == 0
    assert figures["groups_without_ring"] == (0 if closed else 1)


# 6. Inputs that must fail
def test_missing_gds_fails(tmp_path, capsys):
    with pytest.raises(CentroidError, match="no such GDS file"):
        centroid_check.check(tmp_path / "absent.gds")
    assert centroid_check.main([str(tmp_path / "absent.gds")]) == 1
    error = capsys.readouterr().err
    print("missing GDS:", error.strip())
    assert "absent.gds" in error


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a stream file\n")
    with pytest.raises(CentroidError, match="cannot be read as GDS"):
        centroid_check.check(path)
    assert centroid_check.main([str(path)]) == 1
    print("garbled GDS:", capsys.readouterr().err.strip())


def test_truncated_gds_fails(tmp_path, capsys):
    cell = new_cell()
    tap_ring(cell, row(cell, 0, abba(0)))
    whole = write(cell, tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(CentroidError, match="cannot be read as GDS"):
        centroid_check.check(path, "ldo_ea", PAIR)
    assert centroid_check.main([str(path)]) == 1
    print("truncated GDS:", capsys.readouterr().err.strip())


def test_missing_top_cell_fails(tmp_path, capsys):
    cell = new_cell("nokit_other")
    tap_ring(cell, row(cell, 0, abba(0)))
    path = write(cell, tmp_path / "other.gds")
    with pytest.raises(CentroidError, match="no cell 'ldo_ea'.*nokit_other"):
        centroid_check.check(path, "ldo_ea", PAIR)
    assert centroid_check.main([str(path), "--top", "ldo_ea"]) == 1
    print("GDS without the top cell:", capsys.readouterr().err.strip())


def test_absent_device_fails_with_group_name(tmp_path):
    cell = new_cell()
    fingers = [entry for entry in abba(0) if entry[1] != "GB"]
    tap_ring(cell, row(cell, 0, fingers))
    with pytest.raises(CentroidError, match="group pair: no finger matches MB") as error:
        run(cell, tmp_path, PAIR)
    print("absent device:", error.value)


def test_stray_finger_in_ring_fails(tmp_path):
    # MB's drain left unlabelled matches no device and is no dummy
    cell = new_cell()
    fingers = abba(0)
    fingers[2] = (fingers[2][0], "GB", "S", None)
    tap_ring(cell, row(cell, 0, fingers))
    with pytest.raises(CentroidError, match="group pair: finger at .* matches no device") as error:
        run(cell, tmp_path, PAIR)
    print("stray finger:", error.value)


def test_end_finger_off_the_rail_in_ring_fails(tmp_path):
    # A row end tied to S on one side is neither device nor dummy
    cell = new_cell()
    fingers = abba(0)
    fingers[-1] = (fingers[-1][0], "VSS", "S", "VSS")
    tap_ring(cell, row(cell, 0, fingers))
    with pytest.raises(CentroidError, match=r"group pair: finger at .*\(gate VSS, diffusions S VSS\)") as error:
        run(cell, tmp_path, PAIR)
    print("end finger off the rail in the ring:", error.value)


def test_stray_finger_outside_ring_is_left_alone(tmp_path):
    cell = new_cell()
    tap_ring(cell, row(cell, 0, abba(0)))
    finger(cell, 30000, 0, "X", "Y", "Z")
    results, figures = run(cell, tmp_path, PAIR)
    print("stray finger outside the ring: figures", figures)
    assert figures["groups_without_ring"] == 0


def test_short_between_labels_fails(tmp_path):
    cell = new_cell()
    tap_ring(cell, row(cell, 0, abba(0)))
    cell.shapes(_layer(cell, "Text1")).insert(db.Text("DB", db.Trans(2000 + DIFFUSION // 2, WIDTH // 2)))
    with pytest.raises(CentroidError, match="short on one net") as error:
        run(cell, tmp_path, PAIR)
    print("two labels on one net:", error.value)


# 7. The command on a synthetic error amplifier
def _draw_amplifier(cell, skip=(), shifts=None):
    """Draw every group of the LDO's error amplifier in rows of its own ring, dummies at the ends."""
    groups = centroid_check.GROUPS
    orders = {
        "pair": ["M1", "M2", "M2", "M1"],
        "sink": ["MND", "MNO", "MNO", "MND"],
        "tail": ["MBD", "MT", "MT", "MBD"],
        "loads": ["ML1", "ML2", "MO1", "MO2", "MF", "MF", "MO2", "MO1", "ML2", "ML1"],
    }
    for number, (name, order) in enumerate(orders.items()):
        if name in skip:
            continue
        rail, devices = groups[name]["rail"], groups[name]["devices"]
        fingers = [dummy(0, rail)]
        for place, device in enumerate(order, start=1):
            gate, source, drain = devices[device]
            fingers.append((place * PITCH, gate, source, drain))

        # Move the last finger of the group's second device
        shift = (shifts or {}).get(name, 0)
        last = max(place for place, entry in enumerate(fingers) if entry[1:] == fingers[2][1:])
        fingers[last] = (fingers[last][0] + shift, *fingers[last][1:])
        fingers.append(dummy((len(order) + 1) * PITCH, rail))
        y = number * 8000
        extent = row(cell, y, fingers)
        if name == "loads":
            _box(cell, "pSD", extent[0] - IMPLANT, y - IMPLANT, extent[2] + IMPLANT, y + WIDTH + IMPLANT)
            left, bottom, right, top = tap_ring(cell, extent, "n")
            _box(cell, "NWell", left - 500, bottom - 500, right + 500, top + 500)
        else:
            tap_ring(cell, extent, "p")


def test_groups_of_the_amplifier():
    groups = centroid_check.GROUPS
    print({name: entry["devices"] for name, entry in groups.items()})
    assert groups["pair"]["devices"] == {"M1": ("VFB", "TAIL", "N1"), "M2": ("VREF", "TAIL", "N2")}
    assert groups["tail"]["devices"]["MBD"] == ("IBIAS", "VSS", "IBIAS")
    assert groups["loads"]["devices"]["MF"] == ("N1", "VIN", "PG")
    assert [groups[name]["rail"] for name in ("pair", "loads", "sink", "tail")] == ["VSS", "VIN", "VSS", "VSS"]


def test_main_prints_the_figures(tmp_path, capsys):
    cell = new_cell()
    _draw_amplifier(cell)
    path = write(cell, tmp_path / "ldo_ea.gds")
    assert centroid_check.main([str(path), "--top", "ldo_ea"]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert len(lines) == len(centroid_check.GROUPS) + 3
    assert lines[-3:] == ["centroid_offset_dbu = 0", "groups_without_dummies = 0", "groups_without_ring = 0"]
    assert not any("=" in line for line in lines[:-3])


def test_main_prints_a_half_unit(tmp_path, capsys):
    # MT's second finger moved 3 dbu puts the tail group 1.5 dbu apart
    cell = new_cell()
    _draw_amplifier(cell, shifts={"tail": 3})
    path = write(cell, tmp_path / "ldo_ea.gds")
    assert centroid_check.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert "centroid_offset_dbu = 1.5" in lines
    assert any(line.startswith("tail:") and "offset 1.5 dbu" in line for line in lines)


def test_main_fails_on_a_broken_amplifier(tmp_path, capsys):
    # The amplifier without its loads row lacks ML1 and the others
    cell = new_cell()
    _draw_amplifier(cell, skip=("loads",))
    path = write(cell, tmp_path / "ldo_ea.gds")
    assert centroid_check.main([str(path)]) == 1
    error = capsys.readouterr().err
    print("amplifier without its loads:", error.strip())
    assert "group loads" in error


# Netlists whose fingers the drawing must hold
SCHEMATIC = """* cell
.subckt ldo_ea VIN VSS
XM1 a b c VSS sg13_hv_nmos w=2u l=1u ng=2
XMB a b c VIN sg13_hv_pmos w=20u l=0.45u ng=2 m=2
.ends ldo_ea
"""


def test_netlist_fingers_count_ng_and_m(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC)
    counts = centroid_check.netlist_fingers(path, "ldo_ea")
    print(f"schematic fingers: {counts}")
    assert counts == {"nmos": 2, "pmos": 4}


@pytest.mark.parametrize("text, message", [
    (SCHEMATIC.replace("ldo_ea", "other"), "no subcircuit ldo_ea"),
    (SCHEMATIC.replace("ng=2\n", "ng=two\n", 1), "unreadable ng or m"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(centroid_check.CentroidError, match=message) as caught:
        centroid_check.netlist_fingers(path, "ldo_ea")
    print(caught.value)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(centroid_check.CentroidError, match="cannot be read"):
        centroid_check.netlist_fingers(tmp_path / "absent.spice", "ldo_ea")


@pytest.mark.parametrize("nmos, pmos, holds", [(12, 33, True), (20, 37, True), (13, 33, False), (20, 36, False)])
def test_drawing_must_hold_the_netlists_fingers(nmos, pmos, holds):
    # Twenty nMOS fingers with eight dummies and 37 pMOS with four, as the error amplifier's drawing has
    drawn = [SimpleNamespace(kind="nmos")] * 20 + [SimpleNamespace(kind="pmos")] * 37
    results = [SimpleNamespace(kind="nmos", dummies=[None] * 8), SimpleNamespace(kind="pmos", dummies=[None] * 4)]
    print(f"netlist {nmos} nmos, {pmos} pmos against 20 and 37 drawn: holds {holds}")
    if holds:
        centroid_check.match_netlist(results, drawn, {"nmos": nmos, "pmos": pmos}, "cells.spice")
    else:
        with pytest.raises(centroid_check.CentroidError, match="is not the circuit of this netlist"):
            centroid_check.match_netlist(results, drawn, {"nmos": nmos, "pmos": pmos}, "cells.spice")
