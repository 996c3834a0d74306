from dataclasses import dataclass, field

from . import WeyrError

PERIOD = 1 / 10.24e6
PHASE = 46.8e-9
# the delayed phases fall this long after their main phases, and no two phases overlap within the gap
DELAY = 0.5e-9
GAP = 1.0e-9
EDGE = 0.1e-9
# exp, chop and the DAC bits change this long after phi1 rises
SETUP = 2e-9
START = 1e-9


@dataclass(frozen=True)
class Cycle:
    # rst = 1 resets through this cycle's phi1 only, on phi1's own edges, and its phi2 integrates as any other
    rst: int = 0
    exp: int = 0
    chop: int = 1
    dac: tuple = (1,) * 8 + (0,) * 8
    phi2: float = PHASE


@dataclass
class Schedule:
    """Edges of every control signal over a list of cycles, and the time each phi2 rises."""
    levels: dict = field(default_factory=dict)
    phi2_rise: list = field(default_factory=list)
    cycle_start: list = field(default_factory=list)
    end: float = 0.0


def change(points, time, level):
    if points[-1][1] != level:
        points.append((time, points[-1][1]))
        points.append((time + EDGE, level))


def schedule(cycles, elements):
    if not cycles:
        raise WeyrError("a clock schedule needs at least one cycle")
    for number, cycle in enumerate(cycles):
        if len(cycle.dac) != elements:
            raise WeyrError(f"cycle {number}: {len(cycle.dac)} DAC bits for {elements} elements")
    first = cycles[0]
    result = Schedule()
    levels = {name: [(0.0, 0)] for name in ("phi1", "phi1d", "phi2", "phi2d")}
    levels.update(rst=[(0.0, first.rst)], exp=[(0.0, first.exp)], chop=[(0.0, first.chop)])
    for element in range(elements):
        levels[f"dac{element}"] = [(0.0, first.dac[element])]

    start = START
    for cycle in cycles:
        result.cycle_start.append(start)
        change(levels["phi1"], start, 1)
        change(levels["phi1d"], start, 1)
        change(levels["rst"], start, cycle.rst)
        for name in ("exp", "chop"):
            change(levels[name], start + SETUP, getattr(cycle, name))
        for element in range(elements):
            change(levels[f"dac{element}"], start + SETUP, cycle.dac[element])
        change(levels["phi1"], start + PHASE, 0)
        change(levels["rst"], start + PHASE, 0)
        change(levels["phi1d"], start + PHASE + DELAY, 0)
        rise = start + PHASE + DELAY + GAP
        result.phi2_rise.append(rise)
        change(levels["phi2"], rise, 1)
        change(levels["phi2d"], rise, 1)
        change(levels["phi2"], rise + cycle.phi2, 0)
        change(levels["phi2d"], rise + cycle.phi2 + DELAY, 0)
        start = max(start + PERIOD, rise + cycle.phi2 + DELAY + GAP)
    result.levels = levels
    result.end = start
    return result


def _seconds(value):
    return f"{value * 1e9:.3f}".rstrip("0").rstrip(".") + "n"


def complement(name):
    """dac3 has dacb3, every other signal its name and b."""
    if name.startswith("dac"):
        return "dacb" + name[3:]
    return name + "b"


def pwl(points, values=("0", "{vdd}"), inverted=False):
    words = []
    for time, level in points:
        words += [_seconds(time), values[1 - level if inverted else level]]
    lines, line = [], "pwl("
    for word in words:
        if len(line) > 90:
            lines.append(line)
            line = "+"
        line += ("" if line.endswith("(") else " ") + word
    lines.append(line + ")")
    return "\n".join(lines)


def sources(plan, values=None):
    """Sources of every control signal and its complement; values maps a signal to its (low, high) levels."""
    values = values or {}
    text = []
    for name, points in plan.levels.items():
        other = complement(name)
        text.append(f"v{name} {name} vss {pwl(points, values.get(name, ('0', '{vdd}')))}")
        text.append(f"v{other} {other} vss {pwl(points, values.get(other, ('0', '{vdd}')), inverted=True)}")
    return "\n".join(text)
