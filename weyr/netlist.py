from pathlib import Path

import jinja2

from . import ROOT, WeyrError, relative
from .point import load

BENCHES = ("noise", "offset")
OP_TOLERANCE = 0.005


def _number(value):
    return f"{value:.6g}"


def _device(entry, m=None):
    count = entry["m"] if m is None else m
    # mult scales the kit's mismatch to the parallel fingers, which m alone does not
    return f"{entry['model']} w={_number(entry['w'])} l={_number(entry['l'])} m={count} mult={count}"


def environment():
    env = jinja2.Environment(
        loader=jinja2.PackageLoader("weyr", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    env.filters["device"] = _device
    return env


def pair_dummies(point):
    layout = point["layout"]["pair"]
    return 2 * layout["rows"] * layout["dummies"]


def render(point):
    """Return {relative path: text} for the OTA netlist and its testbenches."""
    kit = point["kit"]
    env = environment()
    values = {
        "source": relative(point["source"]),
        "bias": point["bias"],
        "ota": point["ota"],
        "pair_dummies": pair_dummies(point),
        "tolerance": OP_TOLERANCE,
        "chop": 1,
        "swing": 0,
    }
    try:
        files = {f"netlist/ota.spice": env.get_template(f"{kit}/ota.spice.j2").render(values)}
        for bench in BENCHES:
            files[f"benches/{bench}.sp"] = env.get_template(f"{kit}/{bench}.sp.j2").render(values)
    except jinja2.TemplateNotFound as missing:
        raise WeyrError(f"no template {missing} for kit {kit}") from None
    return files


def write(kit, point_path=None, build=None):
    point_path = Path(point_path or ROOT / "design" / kit / "point.toml")
    build = Path(build or ROOT / "build" / kit)
    point = load(point_path, kit)
    written = []
    for name, text in render(point).items():
        path = build / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written
