import math
import re
from pathlib import Path

from . import ROOT, WeyrError
from .cycle import deck_text, environment_path
from .kits import kit as find_kit
from .spice import run_deck

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
GAIN = "dc_gain_db"
MEASURE = re.compile(rf"^\s*\.?meas(?:ure)?\s+ac\s+{GAIN}\s", re.I | re.M)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
OP_CHECK = "op check:"
# SIGNOFF_NETLIST is signoff's own cells.spice in the same folder, so the joined cells get a file of their own
CELLS = "loop_cells.spice"


def subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def joined_cells(ota, integrator):
    """The OTA that signoff gives, then the integrator's schematic, as one netlist."""
    ota_text, integrator_text = ota.read_text(), integrator.read_text()
    given, schematic = subcircuits(ota_text), subcircuits(integrator_text)
    if "ota" not in given:
        raise WeyrError(f"{ota} defines no subcircuit ota; the loop command takes cell = \"ota\"")
    if "integrator" in given:
        raise WeyrError(f"{ota} also defines the integrator, which the command takes from its schematic")
    if "integrator" not in schematic:
        raise WeyrError(f"{integrator} defines no subcircuit integrator")
    if "ota" in schematic:
        raise WeyrError(f"{integrator} defines its own ota, which would stand beside the one that signoff gives")
    return f"{ota_text.rstrip()}\n\n{integrator_text.rstrip()}\n"


def parse(text, measures):
    """Every figure that the testbench printed, in order, as (name, value).

    The deck skips the measures of a configuration whose operating point misses its check, so a gain that is
    missing fails here with the checks that it printed.
    """
    figures = []
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise WeyrError(f"line {number} of the loop testbench holds no finite number: {line.strip()}")
        figures.append((match.group(1), value))
    found = sum(name == GAIN for name, _ in figures)
    if found < measures:
        checks = [line.strip() for line in text.splitlines() if line.strip().startswith(OP_CHECK)]
        raise WeyrError(f"the loop testbench printed {found} {GAIN} of {measures} that it measures"
                        + (": " + "; ".join(checks) if checks else ""))
    return figures


def run(kit_name, bench=None, integrator=None):
    """The loop testbench at one corner as signoff's command, with the OTA that it gives inside the integrator's
    schematic: run ngspice and print the figures."""
    kit = find_kit(kit_name)
    folder, header, ota = (environment_path(name, "the loop command") for name in ENVIRONMENT)
    bench = Path(bench or ROOT / "build" / kit.name / "benches" / "loop.sp")
    integrator = Path(integrator or ROOT / "build" / kit.name / "netlist" / "integrator.spice")
    if not bench.is_file():
        raise WeyrError(f"{bench}: no testbench; run weyr netlist {kit.name} first")
    if not integrator.is_file():
        raise WeyrError(f"{integrator}: no schematic of the integrator; run weyr netlist {kit.name} first")
    text = bench.read_text()
    measures = len(MEASURE.findall(text))
    if not measures:
        raise WeyrError(f"{bench} measures no {GAIN}")

    cells = folder / CELLS
    cells.write_text(joined_cells(ota, integrator))
    deck = folder / "loop.sp"
    deck.write_text(deck_text(text, header, cells.name, False))
    figures = parse(run_deck(deck, kit, None, own_setup=False), measures)
    print("\n".join(f"{name} = {value!r}" for name, value in figures))
    return figures
