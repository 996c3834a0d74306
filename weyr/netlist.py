import sys
from pathlib import Path

import jinja2

from . import ROOT, WeyrError, relative
from .point import load

BENCHES = ("noise", "offset", "ac")
OP_TOLERANCE = 0.005


def _number(value):
    return f"{value:.6g}"


def _device(entry, m=None, kit="sky130"):
    count = entry["m"] if m is None else m
    if kit == "sg13g2":
        # the kit's subcircuit takes w and l in metres, passes m on as mult and scales its own mismatch
        # by 1/sqrt(m w l); it has no parameter mult
        return f"{entry['model']} w={_number(entry['w'])}u l={_number(entry['l'])}u ng=1 m={count}"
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


def network_values(point):
    """Capacitors of the integrating network per side, in farads."""
    network = point["network"]
    unit = network["unit_ff"] * 1e-15
    return {name: _number(network[f"{name}_units"] * unit) for name in ("cs", "cia", "ck", "cc", "cr")}


def render(point):
    """Return {relative path: text} for the OTA netlist and its testbenches."""
    kit = point["kit"]
    env = environment()
    env.filters["device"] = lambda entry, m=None: _device(entry, m, kit)
    values = {
        "source": relative(point["source"]),
        "bias": point["bias"],
        "ota": point["ota"],
        "pair_dummies": pair_dummies(point),
        "tolerance": OP_TOLERANCE,
        "chop": 1,
        "swing": 0,
        "network": network_values(point) if point["network"] else None,
    }
    try:
        files = {f"netlist/ota.spice": env.get_template(f"{kit}/ota.spice.j2").render(values)}
        for bench in BENCHES:
            if bench == "ac" and not point["network"]:
                continue
            files[f"benches/{bench}.sp"] = env.get_template(f"{kit}/{bench}.sp.j2").render(values)
    except jinja2.TemplateNotFound as missing:
        raise WeyrError(f"no template {missing} for kit {kit}") from None
    return files


def write(kit, point_path=None, build=None):
    point_path = Path(point_path or ROOT / "design" / kit / "point.toml")
    build = Path(build or ROOT / "build" / kit)
    point = load(point_path, kit)
    if not point["network"]:
        print(f"weyr: no ac bench, as {relative(point_path)} has no [network] table", file=sys.stderr)
    written = []
    for name, text in render(point).items():
        path = build / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written
