"""Placement patterns of matched groups

Orders the fingers of a matched group in rows so that every device of the
group shares one centroid, with a dummy finger at both ends of each row.
The error amplifier's layout draws its groups from these patterns: the input
pair in two rows (two-dimensional common centroid), the mirrors in one or two
rows. The patterns hold device names and DUMMY only; the generator turns a
slot into a drawn finger, and the layout check later finds each finger's
device from the drawn connectivity, never from these lists.
"""

from nitsize.layout.kit import LayoutError

DUMMY = "dummy"


# Spread the devices of one half row
def interleave(counts):
    """Return a list holding each device counts[device] times, spread as evenly as possible.

    Each slot goes to the device furthest behind its share of the slots
    filled so far, ties to the device named first, so the order is fixed by
    the counts alone.
    """
    total = sum(counts.values())
    names = list(counts)
    order, placed = [], {name: 0 for name in counts}
    for slot in range(1, total + 1):
        name = max(names, key=lambda device: (counts[device] * slot / total - placed[device], -names.index(device)))
        order.append(name)
        placed[name] += 1
    return order


# Check the finger counts of a group
def _check_counts(counts, parts):
    if not counts:
        raise LayoutError("a group needs at least one device")
    for name, count in counts.items():
        if not isinstance(count, int) or count < 2 or count % parts:
            raise LayoutError(f"{name} has {count} fingers; a common centroid needs a whole multiple of {parts}, "
                              f"at least two")


# Order a group in rows
def rows(counts, row_count=1):
    """Return the rows of a group, each a list of slots, dummies at both ends.

    One row is a palindrome: each device's fingers split in half, the left
    half interleaved and the right half its mirror. Two rows put half of
    each device's fingers in each, the second row the first reversed, which
    is the two-dimensional common centroid of the input pair (A B over B A).
    Every device then has its centroid at the group's centre.
    """
    if row_count not in (1, 2):
        raise LayoutError(f"a group is drawn in one or two rows, not {row_count}")
    if row_count == 1:
        _check_counts(counts, 2)
        half = interleave({name: count // 2 for name, count in counts.items()})
        return [[DUMMY] + half + half[::-1] + [DUMMY]]
    _check_counts(counts, 2)
    first = interleave({name: count // 2 for name, count in counts.items()})
    return [[DUMMY] + first + [DUMMY], [DUMMY] + first[::-1] + [DUMMY]]


# Find each device's centroid in slots
def centroids(pattern):
    """Return {device: (column, row)} mean slot of each device, dummies left out, for checks."""
    found = {}
    for row, slots in enumerate(pattern):
        for column, name in enumerate(slots):
            if name != DUMMY:
                found.setdefault(name, []).append((column, row))
    return {name: (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))
            for name, places in found.items()}
