"""Shared test fixtures"""

import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "ldo" / "design.toml"
SIZING = ROOT / "designs" / "ldo" / "sizing.toml"
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def design_copy(tmp_path):
    """Return a writable copy of the LDO's design input, its sizing file copied beside it."""
    path = tmp_path / "design.toml"
    shutil.copy(DESIGN, path)
    shutil.copy(SIZING, tmp_path / SIZING.name)
    return path


# Copy a file with one change
def changed_copy(source, path, old, new):
    """Write source to path with the first old replaced by new; fail if old is absent."""
    text = Path(source).read_text()
    assert old in text, f"{old!r} is not in {source}"
    path.write_text(text.replace(old, new, 1))
    return path
