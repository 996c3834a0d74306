import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def sky130_point():
    return ROOT / "design" / "sky130" / "point.toml"


def require_tool(name):
    """A test that needs a tool fails when the tool is missing, never skips."""
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH")


def edited_copy(source, folder, old, new):
    """A copy of a project file in folder with one piece of its text replaced; the piece must be there."""
    text = source.read_text()
    assert old in text
    path = folder / source.name
    path.write_text(text.replace(old, new))
    return path
