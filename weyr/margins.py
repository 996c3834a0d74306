import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from . import ROOT, WeyrError, relative
from .kits import is_pmos, kit as find_kit, model_library
from .netlist import OP_TOLERANCE, environment
from .point import load
from .spec import conditions, design_limits
from .spice import read_subckt, run_deck

QUANTITIES = ("vds", "vdsat", "vgs", "vth", "id")
# the model's operating-point outputs for QUANTITIES, in that order: BSIM4 (sky130) and PSP (sg13g2);
# PSP gives vds, vgs, vth and ids of a PMOS device as positive numbers
OUTPUTS = {
    "sky130": ("vds", "vdsat", "vgs", "vth", "id"),
    "sg13g2": ("vds", "vdss", "vgs", "vth", "ids"),
}
QUANTITY = {output: quantity for outputs in OUTPUTS.values() for output, quantity in zip(outputs, QUANTITIES)}
SWITCH_GATES = ("chop", "chopb")
# the start-up device of the bias (weyr/templates/sky130/ota.spice.j2), which must be off at the operating point
STARTUP = "xbsu"
# sky130's models hold an M device (@m...m<model>), sg13g2's an OSDI device named N<model>
VALUE_LINE = re.compile(r"^@[mn]\.xdut\.(\w+)\.[mn](\w+)\[(\w+)\] = (\S+)$")
NODE_LINE = re.compile(r"^v\(xdut\.(\w+)\) = (\S+)$")
TIMEOUT_S = 300


def classify(devices):
    """Split the OTA's devices into amplifying devices, chopper switches and the start-up device; dummies, whose
    drain, gate and source share one net, are left out whatever their body."""
    amplifying, switches, startup = [], [], []
    for device in devices:
        if len({device.drain, device.gate, device.source}) == 1:
            continue
        if device.name == STARTUP:
            startup.append(device)
        else:
            (switches if device.gate in SWITCH_GATES else amplifying).append(device)
    return amplifying, switches, startup


def off_margin(device, values, kit_name):
    """How far the gate-source voltage lies below the threshold; BSIM4 (sky130) gives a PMOS negative vgs and
    vth, PSP (sg13g2) positive ones."""
    vgs, vth = values[(device.name, "vgs")], values[(device.name, "vth")]
    if is_pmos(device.model) and kit_name == "sky130":
        return vgs - vth
    return vth - vgs


def switch_is_on(device, chop):
    """A PMOS switch conducts with its gate low, an NMOS switch with its gate high."""
    gate_high = (device.gate == "chop") == bool(chop)
    return gate_high != is_pmos(device.model)


def parse_values(text, devices, switches=()):
    """Read the printed device quantities and switch terminal voltages; a missing or unreadable value is an error."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line.strip())
        node = NODE_LINE.match(line.strip())
        if match:
            name, _, output, number = match.groups()
            quantity = QUANTITY.get(output, output)
        elif node:
            (name, number), quantity = node.groups(), "v"
        else:
            continue
        try:
            value = float(number)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise WeyrError(f"unreadable value in ngspice output: {line.strip()}")
        values[(name, quantity)] = value
    for device in devices:
        for quantity in QUANTITIES:
            if (device.name, quantity) not in values:
                raise WeyrError(f"ngspice printed no {quantity} for {device.name}")
    for device in switches:
        for net in (device.drain, device.source):
            if (net, "v") not in values:
                raise WeyrError(f"ngspice printed no voltage of net {net} at switch {device.name}")
    return values


def on_resistance(device, values):
    """Terminal drop over drain current at the operating point, so the contact and diffusion resistance count."""
    current = abs(values[(device.name, "id")])
    drop = abs(values[(device.drain, "v")] - values[(device.source, "v")])
    return float("inf") if current == 0 else drop / current


def evaluate(runs, amplifying, switches, limits, startup=(), kit_name="sky130"):
    """Smallest saturation margin, largest switch resistance and smallest off margin of the start-up device
    over every run, and the misses.

    runs: list of (label, chop, values) with values keyed by (device, quantity).
    """
    if not runs:
        raise WeyrError("no operating point to judge")
    least = None
    ron = {}
    off = None
    for label, chop, values in runs:
        for device in startup:
            margin = off_margin(device, values, kit_name)
            if off is None or margin < off[0]:
                off = (margin, device.name, label)
        for device in amplifying:
            margin = abs(values[(device.name, "vds")]) - abs(values[(device.name, "vdsat")])
            if least is None or margin < least[0]:
                least = (margin, device.name, label)
        for device in switches:
            if not switch_is_on(device, chop):
                continue
            resistance = on_resistance(device, values)
            overdrive = abs(values[(device.name, "vgs")]) - abs(values[(device.name, "vth")])
            kind = "pchop" if is_pmos(device.model) else "nchop"
            if kind not in ron or resistance > ron[kind][0]:
                ron[kind] = (resistance, device.name, label, overdrive)
    misses = []
    floor = limits["saturation_margin_mv"] / 1000
    if least[0] < floor:
        misses.append(f"saturation margin {least[0]*1000:.1f} mV of {least[1]} at {least[2]} is below {floor*1000:g} mV")
    for kind in ("pchop", "nchop"):
        if kind not in ron:
            if any(is_pmos(d.model) == (kind == "pchop") for d in switches):
                misses.append(f"no {kind} switch was on in any run")
            continue
        resistance, name, label, _ = ron[kind]
        budget = limits[f"{kind}_ron_max"]
        if resistance > budget:
            misses.append(f"on-resistance {resistance:.0f} ohm of {name} at {label} is above {budget:g} ohm")
    if off is not None:
        floor = limits["startup_off_mv"] / 1000
        if off[0] < floor:
            misses.append(f"start-up device {off[1]} only {off[0]*1000:.1f} mV below its threshold at {off[2]}, "
                          f"floor {floor*1000:g} mV")
    return least, ron, off, misses


def _run(deck, kit):
    stdout = run_deck(deck, kit, TIMEOUT_S)
    failed = [line for line in stdout.splitlines() if line.startswith("op check:")]
    if failed:
        raise WeyrError(f"{deck}: {'; '.join(failed)}")
    return stdout


def check(kit_name, point_path=None, build=None, limits_path=None, jobs=None):
    kit = find_kit(kit_name)
    point_path = Path(point_path or ROOT / "design" / kit.name / "point.toml")
    build = Path(build or ROOT / "build" / kit.name)
    point = load(point_path, kit.name)
    limits = design_limits(kit.name, limits_path)
    netlist = build / "netlist" / "ota.spice"
    _, devices = read_subckt(netlist, "ota")
    amplifying, switches, startup = classify(devices)
    if kit.startup and not startup:
        raise WeyrError(f"{netlist}: the ota has no start-up device {STARTUP}")
    models = model_library(kit)

    try:
        template = environment().get_template(f"{kit.name}/margins.sp.j2")
    except jinja2.TemplateNotFound as missing:
        raise WeyrError(f"no template {missing} for kit {kit.name}") from None
    decks = []
    for corner in conditions(kit.name, limits_path):
        for chop in (1, 0):
            for swing in (0.0, limits["swing_v"], -limits["swing_v"]):
                label = f"{corner['name']} chop {chop} swing {swing:+g} V"
                folder = build / "margins" / f"{corner['name']}_chop{chop}_swing{swing:+g}"
                folder.mkdir(parents=True, exist_ok=True)
                deck = folder / "margins.sp"
                deck.write_text(template.render(
                    corner=corner, chop=chop, swing=swing, models=models, netlist=netlist.resolve(),
                    section=kit.section.format(process=corner["process"]), outputs=OUTPUTS[kit.name],
                    bias=point["bias"], devices=amplifying + switches + startup, source=relative(point_path),
                    nets=sorted({net for device in switches for net in (device.drain, device.source)}),
                    tolerance=OP_TOLERANCE,
                ))
                decks.append((label, chop, deck))

    with ThreadPoolExecutor(jobs or os.cpu_count() or 1) as pool:
        outputs = list(pool.map(lambda entry: _run(entry[2], kit), decks))
    runs = [
        (label, chop, parse_values(text, amplifying + switches + startup, switches))
        for (label, chop, _), text in zip(decks, outputs)
    ]
    least, ron, off, misses = evaluate(runs, amplifying, switches, limits, startup, kit.name)
    report = report_text(runs, amplifying, switches, least, ron, off, misses, limits)
    (build / "margins.txt").write_text(report)
    return report, misses


def report_text(runs, amplifying, switches, least, ron, off, misses, limits):
    lines = [f"{'run':32} {'least margin':>15} {'pchop ron':>10} {'nchop ron':>10}"]
    for label, chop, values in runs:
        margin, name = min(
            (abs(values[(d.name, "vds")]) - abs(values[(d.name, "vdsat")]), d.name) for d in amplifying
        )
        resistance = {"pchop": 0.0, "nchop": 0.0}
        for device in switches:
            if switch_is_on(device, chop):
                kind = "pchop" if is_pmos(device.model) else "nchop"
                resistance[kind] = max(resistance[kind], on_resistance(device, values))
        lines.append(f"{label:32} {margin*1000:6.1f} mV {name:>5} {resistance['pchop']:6.0f} ohm "
                     f"{resistance['nchop']:6.0f} ohm")
    lines.append("")
    lines.append(f"smallest saturation margin: {least[0]*1000:.1f} mV ({least[1]}, {least[2]}), "
                 f"floor {limits['saturation_margin_mv']:g} mV")
    for kind, (resistance, name, label, overdrive) in sorted(ron.items()):
        lines.append(f"largest {kind} on-resistance: {resistance:.0f} ohm ({name}, {label}, overdrive "
                     f"{overdrive*1000:.0f} mV), budget {limits[kind + '_ron_max']:g} ohm")
    if off is not None:
        lines.append(f"start-up device below its threshold by at least {off[0]*1000:.1f} mV ({off[1]}, {off[2]}), "
                     f"floor {limits['startup_off_mv']:g} mV")
    lines.append("result: " + ("; ".join(misses) if misses else "every margin and budget is met"))
    return "\n".join(lines) + "\n"
