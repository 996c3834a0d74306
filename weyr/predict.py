"""weyr predict: the sizing's predicted gain and GBW of the OTA against the loop testbench at every corner.

The loop testbench holds the integrator in phi2 of an exponential cycle and prints the OTA's own gain from its
gates to its outputs with the network as its load (exp_dc_gain_db, and exp_gbw_hz, |A| f at 10 MHz). The OTA in it
is the one that is signed off: on a kit that weyr layout draws, the RC extraction of its layout by `signoff extract`,
and elsewhere its schematic.
"""

import math
import shutil
from pathlib import Path

from . import ROOT, WeyrError, read_toml, relative
from .kits import kit as find_kit
from .netlist import write
from .point import load
from .spec import corners as spec_corners
from .spice import run_signoff

BENCH = "loop"
CELL = "ota"
FIGURES = ("exp_dc_gain_db", "exp_gbw_hz")
# the sizing's names of the two figures
PREDICTED = {"exp_dc_gain_db": "dc_gain_db", "exp_gbw_hz": "gbw_hz"}
# a miss is |simulated/predicted - 1| > TOLERANCE, the gain taken as a linear voltage ratio
TOLERANCE = 0.2
TIMEOUT_S = 3600
EXTRACT_TIMEOUT_S = 900
OTA_PORTS = "inp inn outp outn cmfb chop chopb vbcm ibias vdd vss"


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def predicted_figures(kit_name, point, corner_names):
    """The sizing's gain and GBW of the OTA loaded by the exponential phase's network, at each corner."""
    from .size import predict_figures
    result = {}
    for corner in corner_names:
        figures = predict_figures(kit_name, point, corner_name=corner)
        for figure in FIGURES:
            value = figures.get(PREDICTED[figure])
            if not _finite(value):
                raise WeyrError(f"the sizing tool predicted no {PREDICTED[figure]} at {corner} (got {value!r})")
        if figures["gbw_hz"] <= 0:
            raise WeyrError(f"the sizing tool predicted gbw_hz = {figures['gbw_hz']!r} at {corner}, "
                            "which is not positive")
        result[corner] = {figure: float(figures[PREDICTED[figure]]) for figure in FIGURES}
    return result


def parse(text, corner_names):
    """The two figures at each corner, from the summary lines that signoff sim prints for the loop bench."""
    found = {}
    for corner in corner_names:
        prefix = f"{BENCH} {corner}: "
        lines = [line[len(prefix):].strip() for line in text.splitlines() if line.startswith(prefix)]
        if len(lines) != 1:
            raise WeyrError(f"signoff printed {len(lines)} lines of bench {BENCH} at {corner}, expected one")
        values = {}
        for word in lines[0].split(", "):
            name, sign, number = word.partition("=")
            if not sign or not name or " " in name:
                raise WeyrError(f"unreadable result of bench {BENCH}: {prefix}{lines[0]}")
            values[name] = number
        figures = {}
        for figure in FIGURES:
            if figure not in values:
                raise WeyrError(f"bench {BENCH} printed no {figure} at {corner}: {prefix}{lines[0]}")
            # a figure printed twice shows as a range, which the exponential configuration alone must not give
            try:
                figures[figure] = float(values[figure])
            except ValueError:
                figures[figure] = math.nan
            if not math.isfinite(figures[figure]):
                raise WeyrError(f"bench {BENCH} printed {figure}={values[figure]} at {corner}, which is not a number")
        found[corner] = figures
    return found


def ratio(figure, predicted, simulated):
    if figure.endswith("_db"):
        return 10 ** ((simulated - predicted) / 20)
    return simulated / predicted


def compare(predicted, simulated):
    """A table of both figures at every corner and the list of misses."""
    lines = [f"{'corner':<10} {'figure':<16} {'predicted':>12} {'simulated':>12} {'ratio':>8}"]
    misses = []
    for corner, figures in predicted.items():
        if corner not in simulated:
            raise WeyrError(f"no simulated figures at {corner}")
        for figure in FIGURES:
            value = ratio(figure, figures[figure], simulated[corner][figure])
            lines.append(f"{corner:<10} {figure:<16} {figures[figure]:>12.5g} {simulated[corner][figure]:>12.5g} "
                         f"{value:>8.3f}")
            if abs(value - 1) > TOLERANCE:
                misses.append(f"{figure} at {corner} simulated at {value:.3f} of the prediction")
    lines.append("ratio: simulated/predicted, the gain as a linear voltage ratio; "
                 f"a miss lies beyond {TOLERANCE:.0%} either way")
    return "\n".join(lines) + "\n", misses


def _config(path, limits, text):
    path.write_text(f'# written by weyr predict\ninclude = "{relative(limits)}"\n\n{text}')
    return path


def extracted_ota(kit, folder, limits):
    """The RC extraction of the OTA's layout in folder, by signoff extract; the OTA's schematic on a kit not drawn."""
    from .layout import DRAWN_KITS, build as draw
    schematic = folder / "netlist" / f"{CELL}.spice"
    if kit.name not in DRAWN_KITS:
        return schematic, "schematic"
    draw(kit.name, folder / "point.toml", folder)
    config = _config(folder / "extract.toml", limits,
                     f'[library]\ncells = ["{CELL}"]\nlayout = "{relative(folder)}/layout/{{cell}}.mag"\n'
                     f'schematic = "{relative(folder)}/netlist/{{cell}}.spice"\n\n'
                     f'[[cell]]\nname = "{CELL}"\nports = "{OTA_PORTS}"\nparasitics = "rc"\n')
    written = ROOT / "build" / "extracted" / f"{CELL}.spice"
    written.unlink(missing_ok=True)
    run_signoff("extract", [config, CELL], EXTRACT_TIMEOUT_S)
    if not written.is_file():
        raise WeyrError(f"signoff extract wrote no {relative(written)}")
    text = written.read_text()
    if not any(line.startswith(("R", "r")) for line in text.splitlines()):
        raise WeyrError(f"{relative(written)} holds no resistor, so it is not an RC extraction")
    target = folder / f"{CELL}_rc.spice"
    shutil.copyfile(written, target)
    return target, "RC-extracted"


def simulate(kit, folder, ota_netlist, limits, corner_names, jobs):
    """The loop bench at the corners with the given OTA netlist in the integrator: signoff sim's output."""
    cell = ROOT / "signoff" / f"integrator_{kit.name}.toml"
    ports = next((entry.get("ports") for entry in read_toml(cell, "no signoff configuration").get("cell", [])
                  if entry.get("name") == "integrator"), None)
    if not ports:
        raise WeyrError(f"{relative(cell)} gives no ports of the integrator")
    config = _config(folder / "loop.toml", limits,
                     f'[library]\ncells = ["{CELL}", "integrator"]\n'
                     f'schematic = "{relative(folder)}/netlist/{{cell}}.spice"\n\n'
                     f'[[cell]]\nname = "{CELL}"\nports = "{OTA_PORTS}"\nschematic = "{relative(ota_netlist)}"\n\n'
                     f'[[cell]]\nname = "integrator"\nports = "{ports}"\n\n'
                     f'[[bench]]\nname = "{BENCH}"\ndeck = "{relative(folder)}/benches/{BENCH}.sp"\n'
                     f'cell = "integrator"\n')
    arguments = [config, BENCH, "--schematic", "--corner", ",".join(corner_names), "--out", folder / "sim"]
    if jobs:
        arguments += ["-j", str(jobs)]
    # signoff sim exits 1 when a row of the bench is missed, which leaves the figures printed; a run that printed
    # none fails in parse
    return run_signoff("sim", arguments, TIMEOUT_S, allowed=(0, 1))


def predict(kit_name, point_path=None, build=None, corner_names=None, jobs=None):
    """The report of both figures at each corner and the list of misses."""
    predicted, simulated, view = run(kit_name, point_path, build, corner_names, jobs)
    report, misses = compare(predicted, simulated)
    return f"OTA: {view}, in the {BENCH} testbench's exponential configuration\n" + report, misses


def run(kit_name, point_path=None, build=None, corner_names=None, jobs=None):
    """The predicted and the simulated figures at each corner, and the view of the OTA that was simulated."""
    kit = find_kit(kit_name)
    point_path = Path(point_path or ROOT / "design" / kit.name / "point.toml")
    folder = Path(build or ROOT / "build" / kit.name / "predict").resolve()
    limits = ROOT / "signoff" / f"integrator_{kit.name}.limits.toml"
    point = load(point_path, kit.name)
    if not point["network"]:
        raise WeyrError(f"{relative(point_path)} has no [network] table, so there is no {BENCH} bench to simulate")
    known = [corner["name"] for corner in spec_corners(kit.name)]
    corner_names = list(corner_names or known)
    for corner in corner_names:
        if corner not in known:
            raise WeyrError(f"{kit.name} has no corner {corner}; its corners are {', '.join(known)}")

    predicted = predicted_figures(kit.name, point, corner_names)

    # the bench, the netlists and the layout all come from the point of the prediction, in a folder of their own
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(point_path, folder / "point.toml")
    write(kit.name, folder / "point.toml", folder)
    ota_netlist, view = extracted_ota(kit, folder, limits)
    simulated = parse(simulate(kit, folder, ota_netlist, limits, corner_names, jobs), corner_names)
    return predicted, simulated, view
