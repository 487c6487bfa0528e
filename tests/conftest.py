"""Shared test fixtures"""

import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "ldo" / "design.toml"
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def design_copy(tmp_path):
    """Return a writable copy of the LDO's design input."""
    path = tmp_path / "design.toml"
    shutil.copy(DESIGN, path)
    return path
