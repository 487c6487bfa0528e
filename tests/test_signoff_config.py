"""Sign-off configuration"""

import tomllib

from tests.conftest import ROOT


def test_every_drawn_cell_sets_rc_parasitics():
    config = tomllib.loads((ROOT / "signoff" / "ldo.toml").read_text())
    library = config.get("library", {})
    drawn = [cell for cell in config["cell"] if cell.get("layout", library.get("layout", ""))]
    assert drawn, "no drawn cell in signoff/ldo.toml"
    for cell in drawn:
        assert cell.get("parasitics") == "rc", f"{cell['name']} does not set parasitics = \"rc\""


def test_cells_and_ea_variable():
    config = tomllib.loads((ROOT / "signoff" / "ldo.toml").read_text())
    assert config["include"] == "signoff/ldo.limits.toml"
    assert config["vars"]["ea"] == "ldo_ea"
    assert [cell["name"] for cell in config["cell"]] == ["ldo", "ldo_ea", "ldo_pass", "ldo_divider"]


def test_every_drawn_cell_is_simulated_from_its_reduced_netlist():
    print("config: extracted of each drawn cell")
    config = tomllib.loads((ROOT / "signoff" / "ldo.toml").read_text())
    assert config["vars"]["reduced"] == "build/reduced/{cell}.spice"
    drawn = [cell for cell in config["cell"] if cell.get("layout")]
    assert [cell["name"] for cell in drawn] == ["ldo", "ldo_ea", "ldo_pass", "ldo_divider"]
    for cell in drawn:
        assert cell.get("extracted") == "$reduced", f"{cell['name']} is not simulated from its reduced netlist"

    # Check that make writes the same files
    makefile = (ROOT / "Makefile").read_text()
    assert "build/reduced/%.spice: build/extracted/%.spice" in makefile
    assert "signoff extract signoff/ldo.toml $* -D reduced=" in makefile
