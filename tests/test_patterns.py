"""Placement patterns of the matched groups"""

import pytest

from nitsize import design as design_input
from nitsize.layout import patterns
from nitsize.layout.kit import LayoutError
from tests.conftest import DESIGN

# Groups of the error amplifier and the rows each is drawn in
GROUPS = {
    "pair": (("M1", "M2"), 2),
    "loads": (("ML1", "ML2", "MO1", "MO2", "MF"), 2),
    "sink": (("MND", "MNO"), 1),
    "tail": (("MBD", "MT"), 1),
}


# Check one pattern's centroids and ends
def assert_common_centroid(pattern, counts):
    found = patterns.centroids(pattern)
    print(f"  centroids {found}")
    assert set(found) == set(counts)
    assert len(set(found.values())) == 1
    for row in pattern:
        assert row[0] == row[-1] == patterns.DUMMY
    for name, count in counts.items():
        assert sum(row.count(name) for row in pattern) == count


@pytest.mark.parametrize("group", GROUPS)
def test_committed_sizing_groups_share_a_centroid(group):
    design = design_input.load(DESIGN)
    names, row_count = GROUPS[group]
    counts = {name: design[name].fingers for name in names}
    pattern = patterns.rows(counts, row_count)
    print(f"{group} in {row_count} rows:")
    for row in pattern:
        print("  " + " ".join(row))
    assert_common_centroid(pattern, counts)


def test_pair_is_two_dimensional():
    pattern = patterns.rows({"M1": 2, "M2": 2}, 2)
    print(pattern)
    assert pattern == [["dummy", "M1", "M2", "dummy"], ["dummy", "M2", "M1", "dummy"]]


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_unequal_counts_in_both_orders(order):
    counts = {order[0]: 6 if order[0] == "A" else 2, order[1]: 6 if order[1] == "A" else 2}
    pattern = patterns.rows(counts, 1)
    print(f"{counts}: {' '.join(pattern[0])}")
    assert_common_centroid(pattern, counts)


def test_interleave_spreads_and_repeats():
    order = patterns.interleave({"A": 4, "B": 2})
    print(order)
    assert order == patterns.interleave({"A": 4, "B": 2})
    assert order.count("A") == 4 and order.count("B") == 2
    assert "B B" not in " ".join(order)


@pytest.mark.parametrize("counts, row_count, message", [
    ({"A": 3, "B": 2}, 1, "A has 3 fingers"),
    ({"A": 1, "B": 2}, 2, "A has 1 fingers"),
    ({"A": 2}, 3, "one or two rows"),
    ({}, 1, "at least one device"),
])
def test_counts_that_cannot_share_a_centroid_fail(counts, row_count, message):
    with pytest.raises(LayoutError, match=message) as caught:
        patterns.rows(counts, row_count)
    print(f"{counts} in {row_count} rows: {caught.value}")
