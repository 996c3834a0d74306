import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SKY130_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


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


def without_table(source, folder, table):
    """A copy of a TOML file in folder with one table left out, up to the next table's header."""
    text = source.read_text()
    start = text.index(f"[{table}]")
    end = text.index("\n[", start) + 1
    path = folder / source.name
    path.write_text(text[:start] + text[end:])
    return path


def run_bench_at_tt(folder, bench, netlist):
    """A SKY130 testbench that weyr netlist wrote into folder, run at tt with the OTA netlist given."""
    require_tool("ngspice")
    deck = folder / f"{bench}_run.sp"
    header = (f"* {bench} at tt\n.lib {SKY130_MODELS} tt\n.temp 27\n"
              f".param vdd=1.8 iref_scale=1 cload=5e-13\n.include {netlist}\n")
    deck.write_text(header + (folder / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1])
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    return result.stdout
