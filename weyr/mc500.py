import math
import os
import re
import time
from dataclasses import dataclass
from datetime import date
from pathlib import Path

import numpy as np

from . import ROOT, WeyrError, relative
from .kits import kit as find_kit
from .spec import row
from .spice import signoff_sim

SAMPLES = 500
# the offset row of the specification takes the first samples of the same seeds
ROW_SAMPLES = 40
BENCH = "offset"
FIGURE = "offset_mv"
CORNER = "tt"
LINE = re.compile(rf"^{FIGURE}\s*=\s*(\S+)\s*$")


@dataclass
class Statistics:
    kit: str
    count: int
    mean: float
    sigma: float
    low: float
    high: float
    outside: int
    limit: tuple

    @property
    def lower(self):
        return self.mean - 3 * self.sigma

    @property
    def upper(self):
        return self.mean + 3 * self.sigma


def simulate(config, out, samples=SAMPLES, jobs=None):
    """signoff sim of the offset testbench with fixed-seed mismatch samples at the typical corner."""
    arguments = [config, BENCH, "--corner", CORNER, "--samples", samples, "--out", out]
    command, text = signoff_sim(arguments + (["-j", jobs] if jobs else []))
    return command, netlist_kind(text)


def netlist_kind(text):
    """The netlists that signoff sim says it simulated, from its last line."""
    lines = text.strip().splitlines()
    match = re.match(r"^Not a sign-off\. ([^;]+);", lines[-1]) if lines else None
    if not match:
        raise WeyrError(f"signoff sim did not say which netlists it simulated: {lines[-1] if lines else 'no output'}")
    return match.group(1)


def read_samples(folder, samples=SAMPLES):
    """The offset of every sample, from the log of each run that signoff sim leaves in folder/offset/tt_sample_N."""
    values = []
    for number in range(1, samples + 1):
        log = Path(folder) / BENCH / f"{CORNER}_sample_{number}" / "run.log"
        if not log.is_file():
            raise WeyrError(f"{log}: no log of sample {number}")
        found = []
        for line in log.read_text().splitlines():
            if line.startswith(FIGURE):
                match = LINE.match(line)
                if not match:
                    raise WeyrError(f"{log}: unreadable line {line.strip()!r}")
                try:
                    found.append(float(match.group(1)))
                except ValueError:
                    raise WeyrError(f"{log}: {FIGURE} is not a number in {line.strip()!r}") from None
        finite = [value for value in found if math.isfinite(value)]
        if len(found) != 1 or len(finite) != 1:
            raise WeyrError(f"{log}: sample {number} printed {len(found)} values of {FIGURE}, {len(finite)} of them "
                            "finite, where one finite value belongs")
        values.append(found[0])
    extra = Path(folder) / BENCH / f"{CORNER}_sample_{samples + 1}"
    if extra.exists():
        raise WeyrError(f"{extra}: more samples than the {samples} asked for")
    return np.array(values)


def statistics(kit_name, values, limit):
    """Mean, sigma about the mean (as the offset row takes it), mean +- 3 sigma and the samples outside the limit."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise WeyrError(f"{kit_name}: {values.size} samples give no sigma")
    low, high = limit
    outside = int(np.count_nonzero((values < low) | (values > high)))
    return Statistics(kit_name, values.size, float(values.mean()), float(values.std(ddof=1)),
                      float(values.min()), float(values.max()), outside, (low, high))


def histogram(values, stats, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4))
    axes.hist(values, bins=40, color="0.6", edgecolor="0.2")
    for value, style in ((stats.limit[0], "r-"), (stats.limit[1], "r-"), (stats.lower, "b--"), (stats.upper, "b--")):
        axes.axvline(value, color=style[0], linestyle=style[1:])
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"{stats.kit} OTA offset, {stats.count} samples at {CORNER}: limit (red), mean +- 3 sigma (blue)")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def report(runs, day):
    """doc/offset_mc500.md from each kit's statistics, command, run time and histogram."""
    low, high = runs[0][0].limit
    lines = [
        "# Offset over 500 samples",
        "",
        f"The offset testbench of the OTA was run with {SAMPLES} mismatch samples of fixed seeds (1 to {SAMPLES}) "
        f"at {CORNER} on each kit by `make mc500`, on {day}. The offset row of the specification judges mean +- 3 "
        f"sigma of 40 samples against {low:g} to {high:g} mV. These runs show how that figure spreads and how many single samples "
        "fall outside the limit. Sigma is taken about the mean with n - 1, as the row takes it. This file is written "
        "by `weyr mc500` and is not edited by hand.",
        "",
        "| Kit | Netlist | Samples | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) "
        f"| Least (mV) | Greatest (mV) | Outside {low:g} to {high:g} mV | Histogram |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for stats, netlist, _, picture, _, _ in runs:
        lines.append(f"| {stats.kit} | {netlist} | {stats.count} | {stats.mean:.3f} | {stats.sigma:.3f} | "
                     f"{stats.lower:.3f} | {stats.upper:.3f} | {stats.low:.3f} | {stats.high:.3f} | "
                     f"{stats.outside} | {relative(picture)} |")
    lines += ["", f"The offset row takes seeds 1 to {ROW_SAMPLES}, the first samples of these runs, which give:", "",
              "| Kit | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) |", "|---|---|---|"]
    for stats, _, _, _, _, first in runs:
        lines.append(f"| {stats.kit} | {first.lower:.4f} | {first.upper:.4f} |")
    lines += ["", f"| Kit | Command | Wall time on {len(os.sched_getaffinity(0))} cores |", "|---|---|---|"]
    for stats, _, command, _, seconds, _ in runs:
        lines.append(f"| {stats.kit} | `{command}` | {seconds:.0f} s |")
    return "\n".join(lines) + "\n"



def run(kit_names, build=None, doc=None, jobs=None):
    build = Path(build or ROOT / "build")
    runs = []
    for name in kit_names:
        kit = find_kit(name)
        offset = row(kit.name, "offset")
        limit = (offset.get("min", -math.inf), offset.get("max", math.inf))
        out = build / kit.name / "mc500"
        started = time.monotonic()
        command, netlist = simulate(f"signoff/integrator_{kit.name}.toml", relative(out), jobs=jobs)
        seconds = time.monotonic() - started
        values = read_samples(out / "spec")
        stats = statistics(kit.name, values, limit)
        picture = out / "offset_histogram.png"
        histogram(values, stats, picture)
        runs.append((stats, netlist, command, picture, seconds, statistics(kit.name, values[:ROW_SAMPLES], limit)))
    path = Path(doc or ROOT / "doc" / "offset_mc500.md")
    path.write_text(report(runs, date.today().isoformat()))
    return runs, path
