import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import WeyrError, clock, pick_worst
from .kits import is_pmos, model_library
from .netlist import _device, environment
from .point import SWITCHES
from .spice import run_deck

PROBE_V = 1e-3
TIMEOUT_S = 120
CURRENT_LINE = re.compile(r"^i\(vd(\d+)\)\s*=\s*(\S+)$")

# what each role charges, the phase it has for that, and how many switches share the time in series
ROLE_LOADS = {
    "sample": ("unit", "phi1", 2),
    "top_cm": ("cs", "phi1", 2),
    "reference": ("unit", "phi2", 2),
    "dac_high": ("unit", "phi2", 2),
    "dac_low": ("unit", "phi2", 2),
    "top_sum": ("cs", "phi2", 1),
    "input_chopper": ("cp_ota", "phi2", 1),
    "ck_sum": ("ck", "phi2", 2),
    "ck_fb": ("ck", "phi2", 2),
    "ck_cm": ("ck", "phi1", 2),
    "ck_out": ("ck", "phi2", 2),
    "cmfb_refresh": ("cr", "phi1", 2),
    "cmfb_share": ("cr", "phi1", 2),
    "trim": ("trim", "phi2", 1),
}
LOAD_NAMES = {"unit": "a Cs unit", "cs": "Cs", "cp_ota": "the pair's gates", "ck": "Ck", "cr": "Cr",
              "trim": "the largest trim element and the bridge in series", "sum": "Ci + Cp",
              "fb": "Ci + CL", "cmfbc": "Cgate + 2 Cc"}


@dataclass(frozen=True)
class Probe:
    role: str
    side: str
    volts: float
    device: str
    gate: str
    body: str

    @property
    def drain(self):
        return f"{self.volts + PROBE_V / 2:.6g}"

    @property
    def source(self):
        return f"{self.volts - PROBE_V / 2:.6g}"


def role_nodes(bias, swing, vbcm):
    """Voltages that a switch of each role passes while it conducts."""
    vcmi, vcmo = bias["vcmi"], bias["vcmo"]
    centre = (bias["vrefp"] + bias["vrefn"]) / 2
    half = bias["full_scale"] / 2
    output = (vcmo - swing, vcmo, vcmo + swing)
    summing = (vcmi,)
    return {
        "sample": (centre - half, centre, centre + half),
        "reference": (bias["vrefn"], bias["vrefp"]),
        "dac_high": (bias["vrefp"],),
        "dac_low": (bias["vrefn"],),
        "top_cm": summing, "top_sum": summing, "input_chopper": summing, "ck_sum": summing, "ck_cm": summing,
        "ck_fb": output, "ck_out": output, "trim": output,
        "cmfb_refresh": (vbcm, vcmo), "cmfb_share": (vbcm,) + output,
        "reset_sum": summing, "reset_fb": (vcmo,), "reset_cmfb": (vbcm,),
    }


def probes(kit, switches, nodes):
    """One finger of every device of every role at each voltage the role passes."""
    found = []
    for role in SWITCHES:
        if role not in switches:
            raise WeyrError(f"{kit.name}: switch {role} is missing")
        if role not in nodes:
            raise WeyrError(f"{kit.name}: no node voltage for switch {role}")
        for side, entry in switches[role].items():
            model = entry["model"] if entry["model"].startswith(kit.prefix) else kit.prefix + entry["model"]
            gate, body = ("vss", "vdd") if is_pmos(model) else ("vdd", "vss")
            for volts in nodes[role]:
                found.append(Probe(role, side, float(volts), _device(dict(entry, model=model), 1, kit.name),
                                   gate, body))
    return found


def parse(text, count):
    """Channel conductance of each probe, S, from the printed currents of its drain source."""
    currents = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip().startswith("i(vd"):
            continue
        match = CURRENT_LINE.match(line.strip())
        if not match:
            raise WeyrError(f"line {number} of the switch testbench is garbled: {line.strip()}")
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise WeyrError(f"line {number} of the switch testbench holds no number: {line.strip()}") from None
        if not math.isfinite(value) or index >= count:
            raise WeyrError(f"line {number} of the switch testbench is out of place: {line.strip()}")
        if index in currents:
            raise WeyrError(f"line {number} of the switch testbench repeats probe {index}")
        currents[index] = value
    missing = [index for index in range(count) if index not in currents]
    if missing:
        raise WeyrError(f"the switch testbench printed no current for {len(missing)} of {count} probes")
    # the drain's source sits above the other side, so the channel's current leaves it
    conductance = [-currents[index] / PROBE_V for index in range(count)]
    bad = [index for index, value in enumerate(conductance) if value <= 0]
    if bad:
        raise WeyrError(f"the switch testbench gave no conducting channel for probe {bad[0]}")
    return conductance


def measure(kit, corners, switches, nodes, folder, jobs=None):
    """Conductance per finger, {corner: {(role, side, volts): S}}, from an ngspice op at every corner."""
    template = environment().get_template("switches.sp.j2")
    models = model_library(kit)
    decks = []
    for name, corner in corners.items():
        found = probes(kit, switches, nodes[name])
        path = Path(folder) / name / "switches.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(template.render(corner=corner, models=models, section=kit.section.format(
            process=corner["process"]), probes=found, probe_mv=f"{PROBE_V * 1e3:g}"))
        decks.append((name, found, path))
    with ThreadPoolExecutor(jobs or os.cpu_count() or 1) as pool:
        outputs = list(pool.map(lambda entry: run_deck(entry[2], kit, TIMEOUT_S), decks))
    result = {}
    for (name, found, path), text in zip(decks, outputs):
        try:
            values = parse(text, len(found))
        except WeyrError as error:
            raise WeyrError(f"{path}: {error}") from None
        result[name] = {(probe.role, probe.side, probe.volts): value for probe, value in zip(found, values)}
    return result


def on_resistance(entry, conductance, role, volts):
    """On-resistance of the role's devices, m fingers each in parallel, at the worst voltage."""
    worst = 0.0
    for value in volts:
        key = None
        try:
            total = 0.0
            for side, device in entry.items():
                key = (role, side, float(value))
                total += conductance[key] * device["m"]
        except KeyError:
            raise WeyrError(f"no conductance measured for {key[0]} {key[1]} at {key[2]:g} V") from None
        worst = max(worst, 1.0 / total)
    return worst


def scaled(entry, count):
    return {side: dict(device, m=device["m"] * count) for side, device in entry.items()}


def reset_loads(network, cc, cgate):
    """Capacitances of the reset, F: Cia, Ck, the summing node's Cp, the fb node's own, the load gates' node."""
    return {"cia": network.cia, "ck": network.ck, "cp": network.cp, "cfb": network.cload + network.cout + cc,
            "sum": network.ci + network.cp, "fb": network.ci + network.cload + network.cout + cc,
            "cmfbc": cgate + 2 * cc}


def reset_tau(loads, r_sum, r_fb, r_ck, gm):
    """Slowest time constant of U in reset, s.

    A half circuit: the summing node on Cp and fb on its own load, joined by Cia and by Ck behind its two
    switches (r_ck), each node held by its reset switch. The OTA drives fb from the summing node in the sense
    that opposes the reset, which is how it stands in one of the chopper's two states.
    """
    cia, ck, cp, cfb = loads["cia"], loads["ck"], loads["cp"], loads["cfb"]
    # nodes: summing node, Ck's plate behind its switches, fb
    capacitance = np.array([[cp + cia, 0.0, -cia], [0.0, ck, -ck], [-cia, -ck, cfb + cia + ck]])
    conductance = np.array([[1 / r_sum + 1 / r_ck, -1 / r_ck, 0.0], [-1 / r_ck, 1 / r_ck, 0.0],
                            [gm, 0.0, 1 / r_fb]])
    rates = np.linalg.eigvals(-np.linalg.solve(capacitance, conductance)).real
    if rates.max() >= 0:
        raise WeyrError("the model of the reset has no decaying mode")
    return -1 / rates.max()


def reset_time(window, residual, clip):
    """Time constant that brings the clipped output down to the residual within the window, s."""
    return window / math.log(clip / residual)


def reset_copies(units, widths, loads, gm, limits, drop=None, most=100):
    """Copies of the summing-node and fb reset units, least width first, that meet the reset at every corner.

    units: {corner: (ohm of a summing-node unit, ohm of an fb unit, ohm of Ck's two switches)};
    limits: {corner: largest time constant, s}; drop: {corner: largest fb ohm}.
    """
    best = None
    for total in range(2, 2 * most):
        for count_sum in range(1, total):
            count_fb = total - count_sum
            width = count_sum * widths[0] + count_fb * widths[1]
            if best is not None and width >= best[0]:
                continue
            fits = True
            for name, (r_sum, r_fb, r_ck) in units.items():
                r_fb /= count_fb
                if (drop and r_fb > drop[name]) or reset_tau(loads[name], r_sum / count_sum, r_fb, r_ck,
                                                             gm[name]) > limits[name]:
                    fits = False
                    break
            if fits:
                best = (width, count_sum, count_fb)
        if best is not None and total * min(widths) > best[0]:
            break
    if best is None:
        raise WeyrError(f"no reset switches of up to {most} units each clear U within the reset window")
    return best[1], best[2]


def allowed_tau(phase, series, given):
    """Time constant that a role may have: phi1 roles settle to the error within the phase, and phi2
    roles share the switch time of the settling budget."""
    if phase == "phi1":
        return clock.PHASE / math.log(1 / given["settle_error"]) / series
    return given["switch_ns"] * 1e-9 / series


def size_switches(units, corners, conductance, nodes, loads, reset, given):
    """Copies of each role's unit that meet its rule at every corner, and its on-resistance at every corner.

    units: each role's unit as design/system.toml gives it.
    loads: {corner: F} under every name of ROLE_LOADS and reset_loads.
    reset: {"gm": {corner: S}, "limit": {corner: s}, "drop": {corner: ohm} or None}; the summing-node and
    fb reset switches are sized together against limit, the cmfb switch alone for its node.
    """
    for role in SWITCHES:
        if role not in units:
            raise WeyrError(f"switch {role} is missing")
    unit = {role: {name: on_resistance(units[role], conductance[name], role, nodes[name][role]) for name in corners}
            for role in SWITCHES}
    counts, taus, limits, rules = {}, {}, {}, {}
    for role in SWITCHES:
        if role in ("reset_sum", "reset_fb"):
            continue
        if role == "reset_cmfb":
            load, limit = "cmfbc", {name: reset["limit"][name] for name in corners}
        else:
            load, phase, series = ROLE_LOADS[role]
            limit = {name: allowed_tau(phase, series, given) for name in corners}
        ratios = [(unit[role][name] * loads[name][load] / limit[name], name) for name in corners]
        most, _ = max(ratios, key=lambda entry: (entry[0], -ratios.index(entry)))
        counts[role] = max(1, math.ceil(most - 1e-9))
        taus[role] = {name: unit[role][name] / counts[role] * loads[name][load] for name in corners}
        limits[role], rules[role] = limit, load

    # the summing-node and fb switches share the reset with Ck's own switches in its path
    ck = {name: unit["ck_sum"][name] / counts["ck_sum"] + unit["ck_fb"][name] / counts["ck_fb"] for name in corners}
    widths = [sum(device["w"] * device["m"] for device in units[role].values()) for role in ("reset_sum", "reset_fb")]
    counts["reset_sum"], counts["reset_fb"] = reset_copies(
        {name: (unit["reset_sum"][name], unit["reset_fb"][name], ck[name]) for name in corners}, widths, loads,
        reset["gm"], reset["limit"], reset.get("drop"))
    together = {name: reset_tau(loads[name], unit["reset_sum"][name] / counts["reset_sum"],
                                unit["reset_fb"][name] / counts["reset_fb"], ck[name], reset["gm"][name])
                for name in corners}
    for role, load in (("reset_sum", "sum"), ("reset_fb", "fb")):
        taus[role], limits[role], rules[role] = together, reset["limit"], load

    result = {}
    for role in SWITCHES:
        count = counts[role]
        per_corner = {name: value / count for name, value in unit[role].items()}
        worst, resistance = pick_worst(per_corner)
        tightest, _ = pick_worst({name: taus[role][name] / limits[role][name] for name in corners})
        result[role] = {"entry": scaled(units[role], count), "count": count, "per_corner": per_corner,
                        "worst": worst, "ron": resistance, "load": rules[role], "taus": taus[role],
                        "capacitance": loads[tightest][rules[role]], "tau": taus[role][tightest],
                        "allowed_tau": limits[role][tightest], "corner": tightest}
    return result
