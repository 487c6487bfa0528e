"""Design input checks"""

import re

import pytest

from nitsize import design as design_input
from tests.conftest import CASES, DESIGN


def test_design_loads_every_device():
    design = design_input.load(DESIGN)
    assert set(design.devices) == set(design_input.LDO_DEVICES)


def test_sense_ratio_is_400_by_fingers():
    design = design_input.load(DESIGN)
    assert design["MP"].fingers == 400 * design["MS"].fingers
    assert design["MP"].finger_width_um == design["MS"].finger_width_um
    assert design["MP"].length_um == design["MS"].length_um


def test_missing_device_fails(design_copy):
    sizing = design_copy.parent / "sizing.toml"
    text = sizing.read_text()
    text = re.sub(r"\[device\.MB\]\n(.+\n)+?\n", "", text)
    sizing.write_text(text)
    with pytest.raises(design_input.DesignError, match="missing devices MB"):
        design_input.load(design_copy)


@pytest.mark.parametrize("old, new, message", [
    ('finger_width_um = 10.0\nlength_um = 0.45\n\n[device.MS]', 'finger_width_um = "ten"\nlength_um = 0.45\n\n[device.MS]',
     "finger_width_um = 'ten' is not a number"),
    ("fingers = 400", "fingers = 400.5", "not a whole number"),
    ("fingers = 400", "fingers = 0", "must be above zero"),
    ('kind = "rppd"', 'kind = "nokit_rppd"', "device.RS.kind"),
])
def test_garbled_value_fails(design_copy, old, new, message):
    design_copy.write_text(design_copy.read_text().replace(old, new, 1))
    with pytest.raises(design_input.DesignError, match=message):
        design_input.load(design_copy)


def test_garbled_toml_fails():
    with pytest.raises(design_input.DesignError, match="not valid TOML"):
        design_input.load(CASES / "garbled_design.toml")


def test_missing_file_fails(tmp_path):
    with pytest.raises(design_input.DesignError, match="no such design input"):
        design_input.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("fingers", [399, 401])
def test_sense_ratio_just_off_fails(design_copy, fingers):
    design_copy.write_text(design_copy.read_text().replace("fingers = 400", f"fingers = {fingers}", 1))
    with pytest.raises(design_input.DesignError, match="expected 400 x 1 of MS"):
        design_input.load(design_copy)


def test_length_just_below_kit_minimum_fails(design_copy):
    sizing = design_copy.parent / "sizing.toml"
    text = sizing.read_text()
    unit = re.search(r"\[device\.MBD\]\n(?:.+\n)*?length_um = (\S+)\n", text)
    assert unit, "MBD has no length in the sizing file"
    text = text.replace(unit.group(0), unit.group(0).replace(f"length_um = {unit.group(1)}", "length_um = 0.449"))
    sizing.write_text(text)
    with pytest.raises(design_input.DesignError, match="below the kit's 0.45 um"):
        design_input.load(design_copy)


def test_unequal_divider_units_fail(design_copy):
    design_copy.write_text(design_copy.read_text().replace("segments = 16", "segments = 15"))
    with pytest.raises(design_input.DesignError, match="R2 must be two units"):
        design_input.load(design_copy)
