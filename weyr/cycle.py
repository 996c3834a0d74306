import math
import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import ROOT, WeyrError, clock, model
from .kits import kit as find_kit
from .point import load
from .spice import run_deck

# inputs after the reset cycle in units of delta, with "full" the kit's full scale. Both signs of full scale pass
# through the linear cycles, so that the two kits, whose full scales differ by delta/4, enter the exponential
# cycles alike and both reach code 8 in the last one.
SEQUENCE = (
    (3.1, False), (-5.3, False), (-2.4, False), (1.0, False), ("-full", False), ("full", False),
    (-3.4, False), (-2.1, False), (-0.1, False), (-1.7, True), (3.2, True), ("full", True),
)
# a trim code away from the middle one, so that the trim section's wiring shows in every step
TRIM_CODE = 5
OFFSET_V = 0.009
# the output is read 1 ns before each phase ends
READ_BEFORE = 1e-9
LINE = re.compile(r"^cycle (\S+) (\S+) u = (\S+) cm1 = (\S+) cm2 = (\S+)\s*$")
# The overload configuration drives full scale against every DAC element low through the first two cycles of the
# sequence, then resets in the third. U is read 1 ns before rst rises and 0.2 ns before phi2 rises after it.
OVERLOADED = 2
CLIP_BEFORE = 1e-9
RESET_BEFORE = 0.2e-9
RESET_LINE = re.compile(r"^reset (\S+) clip = (\S+) u = (\S+)\s*$")


@dataclass(frozen=True)
class Configuration:
    name: str
    # input common mode above (vrefp + vrefn)/2, and the source in series with the OTA's input inp, V
    shift: float
    offset: float
    # a chopper that toggles in every linear cycle, or one held in its first state
    chopping: bool = True


@dataclass
class Run:
    """One configuration's pass of the loop model over the sequence: chopper states, codes, DAC elements, outputs."""
    configuration: Configuration
    chop: np.ndarray
    codes: np.ndarray
    elements: np.ndarray
    outputs: np.ndarray


@dataclass
class Drive:
    """What one configuration applies in every cycle of the sequence: chopper state, DAC elements, input and rst."""
    configuration: Configuration
    chop: np.ndarray
    elements: np.ndarray
    inputs: np.ndarray
    reset: np.ndarray


@dataclass
class Plan:
    kit: str
    loop: model.Loop
    inputs: np.ndarray
    exponential: np.ndarray
    runs: tuple
    trim_code: int
    overload: Drive


def trim_step(point):
    """Capacitance that one code of the trim adds to Cia, F: an element behind the bridge, the whole array loading it."""
    network = point["network"]
    bridge = network["trim_bridge"]
    return network["trim_element_ff"] * 1e-15 * bridge / (bridge + 2 ** network["trim_bits"] - 1)


def capacitors(point, trim_code):
    """Cs, Cia and Ck per side at the trim code, F, with Ck's copy of the trim at the middle code."""
    network = point["network"]
    unit = network["unit_ff"] * 1e-15
    step = trim_step(point)
    middle = 2 ** (network["trim_bits"] - 1)
    return {"cs": network["cs_units"] * unit, "cia": network["cia_units"] * unit + trim_code * step,
            "ck": network["ck_units"] * unit + middle * step, "cp": network["cp_ff"] * 1e-15,
            "cp_ota": network["cp_ota_ff"] * 1e-15}


def plan(point, system=None):
    """The sequence, its codes and elements from the loop model, and the configurations of the testbench."""
    kit = point["kit"]
    bias = point["bias"]
    network = point["network"]
    if not 0 <= TRIM_CODE < 2 ** network["trim_bits"]:
        raise WeyrError(f"trim code {TRIM_CODE} does not fit {network['trim_bits']} bits")
    loop = model.ideal(model.read(kit, system))
    if network["cs_units"] != loop.elements:
        raise WeyrError(f"{network['cs_units']} DAC units for a quantizer of {loop.levels} levels")
    loop = replace(loop, vrefp=bias["vrefp"], vrefn=bias["vrefn"], **capacitors(point, TRIM_CODE))
    full = bias["full_scale"] / loop.delta
    inputs = np.array([{"full": full, "-full": -full}[value] if isinstance(value, str) else value
                       for value, _ in SEQUENCE]) * loop.delta
    exponential = np.array([phase for _, phase in SEQUENCE])

    # The input common mode moves by the tolerance toward the least room, and a stack with none stays centred.
    # The offset configuration holds its chopper, so that each step carries the offset at the gain of its phase;
    # a toggle's step would also depend on the summing node's own capacitance, which the point only estimates.
    tolerance = bias["input_cm_tolerance"]
    shift = (tolerance if bias["input_cm_toward"] == "up" else -tolerance) if tolerance > 0 else 0.0
    configurations = (Configuration("centred", 0.0, 0.0),
                      Configuration("common_mode", shift, 0.0),
                      Configuration("offset", 0.0, OFFSET_V, chopping=False))
    runs = []
    for configuration in configurations:
        variant = replace(loop, ota_offset=configuration.offset, chopping=configuration.chopping)
        chop = model.chopper(variant, exponential)
        # the quantizer answers the offset as the converter's would, so the codes are the configuration's own
        trace = model.run(variant, inputs[:, None], exponential, chop, keep_elements=True)
        if trace.overload.any():
            raise WeyrError(f"{kit}: the cycle sequence overloads the quantizer in configuration {configuration.name}")
        runs.append(Run(configuration, chop, trace.codes[:, 0], trace.elements[:, 0], trace.outputs[:, 0]))
    return Plan(kit, loop, inputs, exponential, tuple(runs), TRIM_CODE, overload(loop, bias, exponential))


def middle(elements):
    """The DAC's middle code, the lower half of the elements high."""
    return np.arange(elements) < elements // 2


def overload(loop, bias, exponential):
    """The overload configuration: full scale against every element low until U clips, then a reset with X = 0 and
    the middle code. The loop model would refuse the overload, so it is not run."""
    if exponential[:OVERLOADED + 1].any():
        raise WeyrError(f"{loop.kit}: the overload configuration needs {OVERLOADED + 1} linear cycles first")
    size = exponential.size
    elements = np.tile(middle(loop.elements), (size, 1))
    elements[:OVERLOADED] = False
    inputs = np.zeros(size)
    inputs[:OVERLOADED] = bias["full_scale"]
    reset = np.zeros(size, dtype=bool)
    reset[OVERLOADED] = True
    configuration = Configuration("overload", 0.0, 0.0)
    chop = model.chopper(replace(loop, chopping=configuration.chopping), exponential)
    return Drive(configuration, chop, elements, inputs, reset)


def drives(sequence):
    """Every configuration of the testbench in the order of its parameter configuration, the overload last."""
    quiet = np.zeros(sequence.inputs.size, dtype=bool)
    return [Drive(run.configuration, run.chop, run.elements, sequence.inputs, quiet) for run in sequence.runs] + [
        sequence.overload]


def schedule(sequence):
    """Clock of the testbench: one reset cycle, then the sequence. rst, chop and the DAC bits come from
    bit_sources."""
    cycles = [clock.Cycle(rst=1)] + [clock.Cycle(exp=int(phase)) for phase in sequence.exponential]
    return clock.schedule(cycles, sequence.runs[0].elements.shape[1])


def sources(sequence, timing):
    """Every source that the sequence drives: phases, exp, the reset, chopper and DAC bits of each configuration,
    and the inputs."""
    controls = clock.Schedule({name: points for name, points in timing.levels.items()
                               if not name.startswith(("dac", "chop", "rst"))})
    return "\n".join((clock.sources(controls), bit_sources(sequence, timing), input_sources(sequence, timing)))


def _selected(bits):
    """The configurations whose bit is set, as a sum of tests of the deck's parameter configuration."""
    return " + ".join(f"(configuration == {index})" for index, bit in enumerate(bits) if bit)


def bit_sources(sequence, timing):
    """Sources of rst, chop and the DAC bits and of their complements, which may differ from one configuration to
    the next.

    Every configuration resets in the phi1 of the first cycle and the overload configuration again later, rst rising
    and falling with phi1 as in clock.schedule. chop high is chopper state +1, and the reset cycle takes the state
    of the first cycle and the middle code. The deck's parameter configuration selects the bits: where every
    configuration agrees a bit is 0 or vdd, elsewhere an expression of the parameter.
    """
    configurations = drives(sequence)
    cycles = range(1, sequence.inputs.size + 1)
    low = [False] * len(configurations)
    changes = {"rst": [(0.0, [True] * len(configurations)), (timing.cycle_start[0] + clock.PHASE, low)]}
    for n in cycles:
        start = timing.cycle_start[n]
        changes["rst"] += [(start, [bool(drive.reset[n - 1]) for drive in configurations]),
                           (start + clock.PHASE, low)]
    changes["chop"] = [(0.0, [drive.chop[0] > 0 for drive in configurations])] + [
        (timing.cycle_start[n] + clock.SETUP, [drive.chop[n - 1] > 0 for drive in configurations]) for n in cycles]
    centre = middle(sequence.loop.elements)
    for element in range(sequence.loop.elements):
        changes[f"dac{element}"] = [(0.0, [bool(centre[element])] * len(configurations))] + [
            (timing.cycle_start[n] + clock.SETUP, [bool(drive.elements[n - 1, element]) for drive in configurations])
            for n in cycles]
    lines = []
    for signal, steps in changes.items():
        for name, inverted in ((signal, False), (clock.complement(signal), True)):
            points, values = [], []
            for time, bits in steps:
                bits = [bit != inverted for bit in bits]
                if all(bits):
                    value = "{vdd}"
                elif not any(bits):
                    value = "0"
                else:
                    value = f"{{vdd*({_selected(bits)})}}"
                if value not in values:
                    values.append(value)
                if not points:
                    points.append((0.0, values.index(value)))
                else:
                    clock.change(points, time, values.index(value))
            lines.append(f"v{name} {name} vss {clock.pwl(points, values)}")
    return "\n".join(lines)


def _input_level(values):
    """One side of the input in one cycle, with a term for each value where the configurations differ."""
    if all(value == values[0] for value in values):
        terms = [(values[0], "")]
    else:
        terms = [(value, f"*({_selected([other == value for other in values])})") for value in dict.fromkeys(values)]
    text = "".join(f" {'-' if value < 0 else '+'} {abs(value):.6g}{factor}" for value, factor in terms if value)
    return f"{{input_centre + cmshift{text}}}"


def input_sources(sequence, timing):
    """Sources of inp and inn: each input is applied when its cycle's levels change, in phi1, and the reset cycle
    takes the centre."""
    configurations = drives(sequence)
    levels = [(0.0, 0)]
    for n in range(sequence.inputs.size):
        clock.change(levels, timing.cycle_start[n + 1] + clock.SETUP, n + 1)
    lines = []
    for name, sign in (("inp", 1), ("inn", -1)):
        sides = [_input_level([0.0] * len(configurations))]
        for n in range(sequence.inputs.size):
            sides.append(_input_level([float(drive.inputs[n]) * sign / 2 for drive in configurations]))
        lines.append(f"v{name} {name} vss {clock.pwl(levels, sides)}")
    return "\n".join(lines)


def read_times(timing):
    """Times at which the output and the summing nodes are read in every cycle, the reset cycle too: ends of phi1
    and phi2."""
    return [(start + clock.PHASE - READ_BEFORE, rise + clock.PHASE - READ_BEFORE)
            for start, rise in zip(timing.cycle_start, timing.phi2_rise)]


def overload_times(timing):
    """Times of the overload configuration: U before the reset and after it, and the end of its transient."""
    number = OVERLOADED + 1
    rise = timing.phi2_rise[number]
    return timing.cycle_start[number] - CLIP_BEFORE, rise - RESET_BEFORE, rise


# the testbench's output

def _matches(text, start, pattern):
    """Number, text and match of every line that begins with start; such a line that the pattern misses is an error."""
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(start):
            continue
        match = pattern.match(line)
        if not match:
            raise WeyrError(f"line {number} of the cycle testbench is garbled: {line.strip()}")
        yield number, line, match


def parse(text, sequence):
    """Output and summing-node common mode of every configuration and cycle, from the lines of the testbench."""
    cycles = sequence.inputs.size + 1
    names = [run.configuration.name for run in sequence.runs]
    found = {}
    for number, line, match in _matches(text, "cycle", LINE):
        name, index, *values = match.groups()
        if name not in names or not index.isdigit() or int(index) >= cycles:
            raise WeyrError(f"line {number} of the cycle testbench names no cycle of the plan: {line.strip()}")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise WeyrError(f"line {number} of the cycle testbench holds no number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise WeyrError(f"line {number} of the cycle testbench holds no finite number: {line.strip()}")
        if (name, int(index)) in found:
            raise WeyrError(f"line {number} of the cycle testbench repeats cycle {index} of {name}")
        found[(name, int(index))] = numbers
    missing = [f"{name} {index}" for name in names for index in range(cycles) if (name, index) not in found]
    if missing:
        raise WeyrError(f"the cycle testbench printed no line for {', '.join(missing[:4])}"
                        + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return {name: np.array([found[(name, index)] for index in range(cycles)]) for name in names}


@dataclass
class Reset:
    """U of the overload configuration 1 ns before its reset and just before the phi2 that follows it, V."""
    clip: float
    after: float

    def shortfall(self, kit):
        """Why the reset followed no overload and its figure would prove nothing, or None.

        U may clip either way, as a network wired the wrong way drives it to the other rail.
        """
        if abs(self.clip) < kit.vdd / 2:
            return (f"{kit.name}: U before the reset is {self.clip * 1e3:.4g} mV, less than half the {kit.vdd:g} V "
                    "supply, so the overload configuration did not overload and reset_u_mv is withheld")
        return None

    @property
    def reset_u_mv(self):
        return self.after * 1e3

    @property
    def overload_u_mv(self):
        return self.clip * 1e3


def parse_reset(text, sequence):
    """U before and after the overload configuration's reset, V, from the one reset line of the testbench."""
    name = sequence.overload.configuration.name
    found = []
    for number, line, match in _matches(text, "reset", RESET_LINE):
        if match.group(1) != name:
            raise WeyrError(f"line {number} of the cycle testbench names no configuration with a reset: "
                            f"{line.strip()}")
        try:
            numbers = [float(value) for value in match.groups()[1:]]
        except ValueError:
            raise WeyrError(f"line {number} of the cycle testbench holds no number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise WeyrError(f"line {number} of the cycle testbench holds no finite number: {line.strip()}")
        if found:
            raise WeyrError(f"line {number} of the cycle testbench repeats the reset of {name}")
        found = numbers
    if not found:
        raise WeyrError(f"the cycle testbench printed no reset line for {name}")
    return Reset(*found)


@dataclass
class Result:
    name: str
    chop: np.ndarray
    codes: np.ndarray
    expected: np.ndarray
    measured: np.ndarray
    error_pct: np.ndarray
    sum_cm: np.ndarray

    @property
    def cycle_error_pct(self):
        return float(np.max(self.error_pct))

    @property
    def sum_cm_mv(self):
        return float(np.max(np.abs(self.sum_cm))) * 1e3


def compare(sequence, run, readings):
    """Each output change against one cycle of the loop model from the output that the last phi2 held.

    readings holds a row per cycle, the reset cycle first: output at the end of phi2, and the summing
    nodes' common mode less vcmi at the end of phi1 and of phi2. The reset cycle's phi2 is linear and
    takes the first cycle's chopper state, so the first cycle starts with the offset at that state.
    """
    loop = sequence.loop
    offset = run.configuration.offset
    held = readings[:, 0]
    expected = np.empty(sequence.inputs.size)
    for n in range(sequence.inputs.size):
        before = (sequence.exponential[n - 1], run.chop[n - 1] * offset) if n else (False, run.chop[0] * offset)
        toggled = n > 0 and run.chop[n] != run.chop[n - 1]
        expected[n] = model.step(loop, held[n], before[0], before[1], sequence.inputs[n],
                                 run.codes[n] * loop.delta, sequence.exponential[n], run.chop[n] * offset,
                                 toggled)[0]
    measured = held[1:]
    error = np.abs(measured - expected) / loop.delta * 100
    return Result(run.configuration.name, run.chop, run.codes, expected, measured, error, readings[1:, 1:].ravel())


def report(sequence, results, reset):
    """A table of every cycle: what the model expects and what the testbench gave; then U around the reset after
    an overload."""
    lines = [f"cycle testbench of the {sequence.kit} integrator, delta {sequence.loop.delta * 1e3:.4g} mV"]
    for result in results:
        lines.append(f"\n{result.name}: cycle_error_pct {result.cycle_error_pct:.4g}, sum_cm_mv {result.sum_cm_mv:.4g}")
        lines.append(f"{'cycle':>5} {'phase':>5} {'chop':>4} {'X/delta':>8} {'D':>3} {'expected U':>12} "
                     f"{'U':>12} {'error %':>8}")
        for n in range(sequence.inputs.size):
            lines.append(f"{n + 1:>5} {'exp' if sequence.exponential[n] else 'lin':>5} {int(result.chop[n]):>4} "
                         f"{sequence.inputs[n] / sequence.loop.delta:>8.3f} {result.codes[n]:>3} "
                         f"{result.expected[n]:>12.6g} {result.measured[n]:>12.6g} {result.error_pct[n]:>8.3f}")
    name = sequence.overload.configuration.name
    full = sequence.overload.inputs[0] / sequence.loop.delta
    lines.append(f"\n{name}: X/delta {full:.3f} and D -{sequence.loop.elements // 2} in cycles 1 to {OVERLOADED}, "
                 f"reset in the phi1 of cycle {OVERLOADED + 1}")
    lines.append(f"U before the reset {reset.overload_u_mv:.6g} mV, after it {reset.reset_u_mv:.6g} mV")
    if reset.shortfall(find_kit(sequence.kit)):
        lines.append(reset.shortfall(find_kit(sequence.kit)))
    return "\n".join(lines) + "\n"


def figures(results, reset, kit):
    """The lines that signoff reads: each configuration's two figures, then U after and before the reset.

    A reset that followed no overload prints no reset_u_mv, so that its row fails for want of a value while
    the other figures still stand.
    """
    lines = []
    for result in results:
        lines += [f"cycle_error_pct = {result.cycle_error_pct:.6g}", f"sum_cm_mv = {result.sum_cm_mv:.6g}"]
    if reset.shortfall(kit) is None:
        lines.append(f"reset_u_mv = {reset.reset_u_mv:.6g}")
    return lines + [f"overload_u_mv = {reset.overload_u_mv:.6g}"]


# the offset configuration

def offset_netlist(text, parameter="vos"):
    """The cells with a source of value {parameter} in series with the OTA's input inp, inside the integrator."""
    lines = text.splitlines()
    inside, found = False, 0
    result = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            inside = words[1] == "integrator"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == "xota" and len(words) > 1 and words[1] == "ainp":
            result.append(f"voffset ainp_offset ainp {{{parameter}}}")
            line = " ".join(["xota", "ainp_offset"] + words[2:])
            found += 1
        result.append(line)
    if found != 1:
        raise WeyrError(f"the integrator in the netlist has {found} OTA instances xota on ainp, expected one")
    return "\n".join(result) + "\n"


def deck_text(bench, header, cells, centre_given):
    """The testbench as signoff runs it: the title, the corner's header, the cells, then the bench."""
    title, _, body = bench.partition("\n")
    if centre_given:
        body = "\n".join(line for line in body.splitlines() if not line.startswith(".param input_centre=")) + "\n"
    return f"{title}\n.include {header}\n.include {cells}\n{body}"


def environment_path(name, runner="the cycle testbench"):
    value = os.environ.get(name)
    if not value:
        raise WeyrError(f"{name} is not set; {runner} runs under signoff")
    path = Path(value)
    if not path.exists():
        raise WeyrError(f"{name} = {value} does not exist")
    return path


def run(kit_name, point_path=None, bench=None):
    """The cycle testbench at one corner as signoff's command: run ngspice, compare, print the figures."""
    kit = find_kit(kit_name)
    point = load(point_path or ROOT / "design" / kit.name / "point.toml", kit.name)
    if not point["network"]:
        raise WeyrError(f"the design point of {kit.name} has no [network] table")
    sequence = plan(point)
    folder = environment_path("SIGNOFF_DIR")
    header = environment_path("SIGNOFF_HEADER")
    cells = environment_path("SIGNOFF_NETLIST")
    bench = Path(bench or ROOT / "build" / kit.name / "benches" / "cycle.sp")
    if not bench.is_file():
        raise WeyrError(f"{bench}: no testbench; run weyr netlist {kit.name} first")
    offset_cells = folder / "cells_offset.spice"
    offset_cells.write_text(offset_netlist(cells.read_text()))
    deck = folder / "cycle.sp"
    deck.write_text(deck_text(bench.read_text(), header, offset_cells.name, "SIGNOFF_INPUT_CENTRE" in os.environ))
    out = run_deck(deck, kit, None, own_setup=False)
    readings = parse(out, sequence)
    reset = parse_reset(out, sequence)
    results = [compare(sequence, entry, readings[entry.configuration.name]) for entry in sequence.runs]
    (folder / "cycle_table.txt").write_text(report(sequence, results, reset))
    print("\n".join(figures(results, reset, kit)))
    if reset.shortfall(kit):
        print(f"weyr: {reset.shortfall(kit)}", file=sys.stderr)
    return results, reset
