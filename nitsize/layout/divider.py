"""Layout of the divider cell (placeholder)"""

from nitsize.layout.kit import LayoutError


def draw(design):
    raise LayoutError("divider: generator not written yet")
