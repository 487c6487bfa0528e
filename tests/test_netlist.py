"""Netlist rendering"""

import re
import shutil
import subprocess
import sys

import pytest

from nitsize import design as design_input
from nitsize import netlist
from tests.conftest import DESIGN, ROOT


def _subcircuits(text):
    return {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def test_every_cell_is_a_subcircuit():
    text = netlist.render(design_input.load(DESIGN))
    assert _subcircuits(text) == set(netlist.LDO_CELLS)


def test_every_device_of_the_table_is_rendered():
    text = netlist.render(design_input.load(DESIGN))
    for name in design_input.LDO_DEVICES:
        assert re.search(rf"^X{name}(_1)?\s", text, re.MULTILINE), f"{name} missing from the netlist"


def test_mp_has_400_times_the_fingers_of_ms():
    text = netlist.render(design_input.load(DESIGN))
    fingers = {name: int(value) for name, value in re.findall(r"^X(MP|MS)\s.*\bng=(\d+)", text, re.MULTILINE)}
    assert fingers["MP"] == 400 * fingers["MS"]


def test_no_own_subcircuit_instance_has_m():
    text = netlist.render(design_input.load(DESIGN))
    own = _subcircuits(text)
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        cells = {field.lower() for field in fields if "=" not in field}
        if cells & own:
            assert not any(field.lower().startswith("m=") for field in fields), line


def test_divider_units_are_equal_segments():
    text = netlist.render(design_input.load(DESIGN))
    r1 = re.findall(r"^XR1_\d+ .* rhigh (w=\S+ l=\S+)", text, re.MULTILINE)
    r2 = re.findall(r"^XR2_\d+ .* rhigh (w=\S+ l=\S+)", text, re.MULTILINE)
    assert len(r2) == 2 * len(r1) and set(r1) == set(r2)


def test_command_fails_cleanly_on_bad_input(tmp_path):
    bad = tmp_path / "design.toml"
    bad.write_text(DESIGN.read_text().replace("fingers = 400", "fingers = -4", 1))
    shutil.copy(DESIGN.parent / "sizing.toml", tmp_path / "sizing.toml")
    output = tmp_path / "out" / "ldo.spice"
    result = subprocess.run([sys.executable, "-m", "nitsize", "netlist", "--design", str(bad), "--output", str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "must be above zero" in result.stderr
    assert not output.exists()


def test_template_needing_a_missing_device_fails(tmp_path):
    # Render a template that names a device the input lacks
    (tmp_path / "ldo_ea.spice.j2").write_text("X{{ d.MQ.kind }}\n")
    design = design_input.load(DESIGN)
    with pytest.raises(design_input.DesignError, match="ldo_ea needs a device the input lacks"):
        netlist.render(design, templates=[tmp_path, netlist.TEMPLATES])
