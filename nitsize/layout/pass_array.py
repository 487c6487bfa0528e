"""Layout of the pass_array cell (placeholder)"""

from nitsize.layout.kit import LayoutError


def draw(design):
    raise LayoutError("pass_array: generator not written yet")
