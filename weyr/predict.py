import math
from pathlib import Path

from . import ROOT, WeyrError, relative
from .kits import kit as find_kit
from .netlist import write
from .point import load
from .spice import signoff_sim

BENCH = "ac"
CORNER = "tt"
FIGURES = ("dc_gain_db", "gbw_hz")
# a miss is |simulated/predicted - 1| > TOLERANCE, the gain taken as a linear voltage ratio
TOLERANCE = 0.2
TIMEOUT_S = 600


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def predicted_figures(kit_name, point):
    from .size import predict_figures
    figures = predict_figures(kit_name, point, corner_name=CORNER)
    for figure in FIGURES:
        if not _finite(figures.get(figure)):
            raise WeyrError(f"the sizing tool predicted no {figure} (got {figures.get(figure)!r})")
    if figures["gbw_hz"] <= 0:
        raise WeyrError(f"the sizing tool predicted gbw_hz = {figures['gbw_hz']!r}, which is not positive")
    return {figure: float(figures[figure]) for figure in FIGURES}


def run_signoff(config, timeout=TIMEOUT_S):
    return signoff_sim([config, BENCH, "--corner", CORNER, "--schematic"], timeout)[1]


def parse(text):
    """The figures from the summary line that signoff sim prints for the bench at the corner."""
    prefix = f"{BENCH} {CORNER}: "
    lines = [line[len(prefix):].strip() for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise WeyrError(f"signoff printed {len(lines)} lines of bench {BENCH} at {CORNER}, expected one")
    values = {}
    for word in lines[0].split(", "):
        name, sign, number = word.partition("=")
        if not sign or not name or " " in name:
            raise WeyrError(f"unreadable result of bench {BENCH}: {prefix}{lines[0]}")
        values[name] = number
    figures = {}
    for figure in FIGURES:
        if figure not in values:
            raise WeyrError(f"bench {BENCH} printed no {figure}: {prefix}{lines[0]}")
        try:
            figures[figure] = float(values[figure])
        except ValueError:
            figures[figure] = math.nan
        if not math.isfinite(figures[figure]):
            raise WeyrError(f"bench {BENCH} printed {figure}={values[figure]}, which is not a number")
    return figures


def ratio(figure, predicted, simulated):
    if figure.endswith("_db"):
        return 10 ** ((simulated - predicted) / 20)
    return simulated / predicted


def compare(predicted, simulated):
    """A table of both figures and the list of misses."""
    lines = [f"{'figure':<12} {'predicted':>12} {'simulated':>12} {'ratio':>8}"]
    misses = []
    for figure in FIGURES:
        value = ratio(figure, predicted[figure], simulated[figure])
        lines.append(f"{figure:<12} {predicted[figure]:>12.5g} {simulated[figure]:>12.5g} {value:>8.3f}")
        if abs(value - 1) > TOLERANCE:
            misses.append(f"{figure} simulated at {value:.3f} of the prediction")
    lines.append("ratio: simulated/predicted, the gain as a linear voltage ratio; "
                 f"a miss lies beyond {TOLERANCE:.0%} either way")
    return "\n".join(lines) + "\n", misses


def predict(kit_name, point_path=None, config=None, build=None):
    kit = find_kit(kit_name)
    point_path = Path(point_path or ROOT / "design" / kit.name / "point.toml")
    config = Path(config or ROOT / "signoff" / f"integrator_{kit.name}.toml").resolve()
    point = load(point_path, kit.name)
    if not point["network"]:
        raise WeyrError(f"{relative(point_path)} has no [network] table, so there is no {BENCH} bench to simulate")
    if not config.is_file():
        raise WeyrError(f"{config}: no signoff configuration")

    predicted = predicted_figures(kit.name, point)

    # the bench must come from the same point as the prediction, so the netlist is written here
    write(kit.name, point_path, build)
    simulated = parse(run_signoff(config))
    return compare(predicted, simulated)
