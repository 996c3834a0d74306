import sys
from pathlib import Path

import jinja2

from . import ROOT, WeyrError, clock, cycle, relative
from .kits import kit as find_kit
from .point import load

BENCHES = ("noise", "offset", "ac")
OP_TOLERANCE = 0.005
KIT_TITLES = {"sky130": "SKY130", "sg13g2": "SG13G2"}
# the settle row: a 0.4 V differential step, within 0.1% of its value after a phi2 held this long
SETTLE_STEP_V = 0.4
SETTLE_BAND = 0.4e-3
SETTLE_HOLD = 400e-9
TIME_STEP_PS = 20
# the loop testbench: output common mode within 10 mV of vcmo before any figure, gain again at +-0.3 V
LOOP_TOLERANCE = 0.01
LOOP_POINTS = 10
SWING_TARGETS = (0.3, -0.3)
SUPPLY_PERIODS = 8
# longest time step of the settle testbench; 50 ps in its place moved settle_ns by 0.43 ns at ss_hot
SETTLE_MAX_STEP_PS = 500
# longest time step of the cycle testbench, as of the settle testbench
CYCLE_MAX_STEP_PS = 500
# the supply testbench reads a mean current only
SUPPLY_MAX_STEP_PS = 1000
# the startup testbench: supply ramps of 10 ns and 5 us, then 5 us for the bias to reach its operating point,
# judged on the mean supply current of the last microsecond
STARTUP_RAMPS_NS = (("fast", 10), ("slow", 5000))
STARTUP_AFTER_NS = 5000
STARTUP_MEAN_NS = 1000
STARTUP_STEP_NS = 1
STARTUP_MAX_STEP_NS = 10
# the reset switches of the integrator as resistors, about their on-resistance at tt, and a reference current
# source of finite output resistance
STARTUP_RESET_OHMS = {"reset_sum": 300, "reset_fb": 400, "reset_cmfb": 700}
STARTUP_REFERENCE = {"reference_cap": "1p", "reference_res": "20meg"}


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


def _mim(kit, capacitor, count=1):
    side = _number(capacitor["side"])
    if kit == "sg13g2":
        return f"cap_cmim w={side}u l={side}u m={count}"
    # mf scales the kit's mismatch to the parallel units, which m alone does not
    return f"sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mf={count} m={count}"


def _switch(kit, switches, name, role, a, b, on, onb):
    """One switch of the network: its NMOS driven by on, its PMOS by onb."""
    lines = []
    devices = switches[role]
    if "n" in devices:
        lines.append(f"x{name}n {a} {on} {b} vss {_device(devices['n'], kit=kit)}")
    if "p" in devices:
        lines.append(f"x{name}p {a} {onb} {b} vdd {_device(devices['p'], kit=kit)}")
    return "\n".join(lines)


def integrator_ports(network):
    """Ports of the integrator in the order of the plan's port table, buses from the high bit down."""
    def bus(name, width):
        return [f"{name}{bit}" for bit in reversed(range(width))]
    return (["inp", "inn", "outp", "outn", "fbp", "fbn", "vcmi", "vcmo", "vrefp", "vrefn", "ibias",
             "phi1", "phi1b", "phi1d", "phi1db", "phi2", "phi2b", "phi2d", "phi2db", "chop", "chopb"]
            + bus("dac", network["cs_units"]) + bus("dacb", network["cs_units"])
            + ["exp", "expb", "rst", "rstb"]
            + bus("trim", network["trim_bits"]) + bus("trimb", network["trim_bits"]) + ["vdd", "vss"])


def _trim_bits(network, code=None):
    """The trim at a code, by default its middle code, the top bit alone set."""
    bits = network["trim_bits"]
    code = 2 ** (bits - 1) if code is None else code
    return [{"index": bit, "on": bool(code >> bit & 1)} for bit in range(bits)]


def integrator_benches(env, values, point):
    network = point["network"]
    elements = network["cs_units"]
    # the clock, DAC, reset and trim ports, which lie between ibias and the supplies
    controls = integrator_ports(network)[11:-2]
    values = dict(values, controls=controls, trim_bits=_trim_bits(network))
    exponential = {"exp": ("0", "{expcfg*vdd}"), "expb": ("{vdd-expcfg*vdd}", "{vdd}")}
    files = {}

    # settle: one cycle, reset in its phi1 and the step in its held phi2
    cycles = [clock.Cycle(rst=1, exp=1, phi2=SETTLE_HOLD)]
    plan = clock.schedule(cycles, elements)
    edge = plan.phi2_rise[-1]
    ci = network["cia_units"] + network["ck_units"]
    files["settle"] = env.get_template("integrator/settle.sp.j2").render(
        values, sources=clock.sources(plan, exponential), configurations=(("linear", 0), ("exponential", 1)),
        step_linear=_number(SETTLE_STEP_V * ci / network["cs_units"]),
        step_exponential=_number(SETTLE_STEP_V * network["cia_units"] / network["cs_units"]),
        hold_ns=_number(SETTLE_HOLD * 1e9), step_ps=TIME_STEP_PS, max_step_ps=SETTLE_MAX_STEP_PS,
        stop_ns=_number(plan.end * 1e9), edge_ns=_number(edge * 1e9), before_ns=_number((edge - 1e-9) * 1e9),
        final_ns=_number((edge + SETTLE_HOLD - 1e-9) * 1e9), band=SETTLE_BAND)

    # supply: DWA moves a pointer by each code, so every element is used in turn
    cycles = [clock.Cycle(rst=1)]
    pointer = 0
    for number in range(SUPPLY_PERIODS + 1):
        code = elements // 2 + (1 if number % 2 else -1)
        bits = [0] * elements
        for element in range(code):
            bits[(pointer + element) % elements] = 1
        pointer = (pointer + code) % elements
        cycles.append(clock.Cycle(chop=number % 2, dac=tuple(bits)))
    plan = clock.schedule(cycles, elements)
    files["supply"] = env.get_template("integrator/supply.sp.j2").render(
        values, sources=clock.sources(plan), step_ps=TIME_STEP_PS, max_step_ps=SUPPLY_MAX_STEP_PS,
        stop_ns=_number(plan.end * 1e9), from_ns=_number(plan.cycle_start[1] * 1e9),
        to_ns=_number(plan.cycle_start[1 + SUPPLY_PERIODS] * 1e9))

    # loop: phi2 held, DAC at its middle code
    held = [("phi1", "0"), ("phi1b", "{vdd}"), ("phi1d", "0"), ("phi1db", "{vdd}"), ("phi2", "{vdd}"),
            ("phi2b", "0"), ("phi2d", "{vdd}"), ("phi2db", "0"), ("chop", "{vdd}"), ("chopb", "0"),
            ("exp", "{expcfg*vdd}"), ("expb", "{vdd-expcfg*vdd}"), ("rst", "0"), ("rstb", "{vdd}")]
    for element in range(elements):
        on = element < elements // 2
        held += [(f"dac{element}", "{vdd}" if on else "0"), (f"dacb{element}", "0" if on else "{vdd}")]
    files["loop"] = env.get_template("integrator/loop.sp.j2").render(
        values, held=held, floating=[(f"{node}{side}", level) for side in "pn"
                                     for node, level in (("tb", "vcmo"), ("kb", "vcmo"), ("kc", "vcmi"))],
        configurations=(("linear", 0), ("exponential", 1)), swing=SWING_TARGETS,
        points=LOOP_POINTS, loop_tolerance=LOOP_TOLERANCE)

    # cycle: the sequence of the loop model after one reset cycle, read at the end of every phase, and the
    # reset that follows an overload
    sequence = cycle.plan(point)
    plan = cycle.schedule(sequence)
    clip, after, stop = cycle.overload_times(plan)
    files["cycle"] = env.get_template("integrator/cycle.sp.j2").render(
        dict(values, trim_bits=_trim_bits(network, sequence.trim_code)), sources=cycle.sources(sequence, plan),
        cycles=sequence.inputs.size, configurations=[run.configuration for run in sequence.runs],
        overload=sequence.overload.configuration, step_ps=TIME_STEP_PS, max_step_ps=CYCLE_MAX_STEP_PS,
        stop_ns=_number(plan.end * 1e9),
        reads=[(_number(first * 1e9), _number(second * 1e9)) for first, second in cycle.read_times(plan)],
        clip_ns=_number(clip * 1e9), after_ns=_number(after * 1e9), overload_stop_ns=_number(stop * 1e9))
    return files


def startup_bench(env, values):
    configurations = [(name, ramp, ramp + STARTUP_AFTER_NS, ramp + STARTUP_AFTER_NS - STARTUP_MEAN_NS)
                      for name, ramp in STARTUP_RAMPS_NS]
    return env.get_template(f"{values['kit']}/startup.sp.j2").render(
        values, configurations=configurations, step_ns=STARTUP_STEP_NS, max_step_ns=STARTUP_MAX_STEP_NS,
        **STARTUP_RESET_OHMS, **STARTUP_REFERENCE)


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
    env.filters["mim"] = lambda capacitor, count=1: _mim(kit, capacitor, count)
    values = {
        "kit": kit,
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
        if point["switches"]:
            network = point["network"]
            switches = point["switches"]
            env.globals["switch"] = lambda *args: _switch(kit, switches, *args)
            files["netlist/integrator.spice"] = env.get_template("integrator/integrator.spice.j2").render(
                values, kit_title=KIT_TITLES[kit], network=network,
                ports=integrator_ports(network), unit_cap={"side": network["unit_side_um"]},
                trim_cap={"side": network["trim_side_um"]})
            for bench, text in integrator_benches(env, values, point).items():
                files[f"benches/{bench}.sp"] = text
        for bench in BENCHES:
            if bench == "ac" and not point["network"]:
                continue
            files[f"benches/{bench}.sp"] = env.get_template(f"{kit}/{bench}.sp.j2").render(values)
        if find_kit(kit).startup:
            files["benches/startup.sp"] = startup_bench(env, values)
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
