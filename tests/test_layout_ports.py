"""Port labels of the layout generators"""

import pytest

from nitsize.layout import kit


def _cell_with_strap():
    layout = kit.new_layout()
    cell = layout.create_cell("nokit_port_case")
    kit.box(cell, "Metal2", 0, 0, 2, 1)
    return cell


def test_labelled_port_is_written(tmp_path):
    cell = _cell_with_strap()
    kit.label(cell, "Metal2", "VIN", 1, 0.5)
    path = kit.write(cell, ["VIN"], tmp_path / "case.gds")
    assert path.is_file()


def test_missing_port_label_is_refused(tmp_path):
    cell = _cell_with_strap()
    kit.label(cell, "Metal2", "VIN", 1, 0.5)
    with pytest.raises(kit.LayoutError, match="not labelled on metal in the top cell: VOUT"):
        kit.write(cell, ["VIN", "VOUT"], tmp_path / "case.gds")
    assert not (tmp_path / "case.gds").exists()


def test_label_just_off_its_metal_is_refused(tmp_path):
    cell = _cell_with_strap()
    kit.label(cell, "Metal2", "VIN", 2.002, 0.5)
    with pytest.raises(kit.LayoutError, match="VIN"):
        kit.write(cell, ["VIN"], tmp_path / "case.gds")


def test_label_on_another_metal_is_refused(tmp_path):
    cell = _cell_with_strap()
    kit.label(cell, "Metal1", "VIN", 1, 0.5)
    with pytest.raises(kit.LayoutError, match="VIN"):
        kit.write(cell, ["VIN"], tmp_path / "case.gds")
