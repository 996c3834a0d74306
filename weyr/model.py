import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import ROOT, WeyrError, read_toml
from .kits import kit as find_kit

BOLTZMANN = 1.380649e-23

COMMON = {
    "cycles": 256,
    "exponential_cycles": 10,
    "k": 1.0,
    "levels": 17,
    "clock_hz": 10.24e6,
    "ota_gain_db": 60.0,
    "ota_offset": 0.0,
    "comparator_offset": 0.0,
    "chopping": True,
    "chop_exponential": "hold",
    "dwa": True,
    "noise": True,
    "temperature_c": 85.0,
    "gamma": 0.667,
    "load_ratio": 0.5,
    "beta": 0.45,
    "cl": 1.5e-12,
    "seed": 1,
    "full_scale_offset": 0.009,
    "full_scale_room": 0.25,
    "full_scale_step": 0.25,
    "full_scale_max": 7.0,
}

# element_sigma is one unit of Cs (Cs/16) in the kit's MIM mismatch model:
# 2.8 %um at 2 fF/um2 on cap_mim_m3_1, 1 %um at 1.5 fF/um2 on cap_cmim.
# cp sits on the summing node; cp_ota (the input pair's gates) sits beyond the input chopper, which carries its
# charge across when it toggles
KIT_DEFAULTS = {
    "sky130": {"vrefp": 1.35, "vrefn": 0.45, "cs": 1.6e-12, "ci": 1.6e-12, "cp": 0.15e-12, "cp_ota": 0.3e-12,
               "element_sigma": 0.0040},
    "sg13g2": {"vrefp": 0.9, "vrefn": 0.3, "cs": 1.8e-12, "ci": 1.8e-12, "cp": 0.15e-12, "cp_ota": 0.3e-12,
               "element_sigma": 0.0012},
}


@dataclass(frozen=True)
class Loop:
    """Parameters of the converter loop for one kit; voltages are differential, capacitors per side."""
    kit: str
    cycles: int
    exponential_cycles: int
    k: float
    levels: int
    clock_hz: float
    vrefp: float
    vrefn: float
    cs: float
    cia: float
    ck: float
    cp: float
    cp_ota: float
    element_sigma: float
    ota_gain_db: float
    ota_offset: float
    comparator_offset: float
    chopping: bool
    chop_exponential: str
    dwa: bool
    noise: bool
    temperature_c: float
    gamma: float
    load_ratio: float
    beta: float
    cl: float
    seed: int
    full_scale_offset: float
    full_scale_room: float
    full_scale_step: float
    full_scale_max: float

    @property
    def linear_cycles(self):
        return self.cycles - self.exponential_cycles

    @property
    def elements(self):
        return self.levels - 1

    @property
    def delta(self):
        return 2 * (self.vrefp - self.vrefn) / self.elements

    @property
    def ci(self):
        return self.cia + self.ck

    @property
    def g_u(self):
        return (self.cia + self.ck) / self.cia

    @property
    def g_x(self):
        return self.cs / self.cia

    @property
    def inverse_gain(self):
        return 0.0 if math.isinf(self.ota_gain_db) else 10 ** (-self.ota_gain_db / 20)


def _number(where, key, value, low=None, strict=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise WeyrError(f"{where(key)}: {key} = {value!r} is not a number")
    if low is not None and (value < low or (strict and value == low)):
        bound = "above" if strict else "at least"
        raise WeyrError(f"{where(key)}: {key} = {value!r} must be {bound} {low}")
    return float(value)


def _integer(where, key, value, low):
    if isinstance(value, bool) or not isinstance(value, int) or value < low:
        raise WeyrError(f"{where(key)}: {key} = {value!r} must be a whole number of at least {low}")
    return value


def _flag(where, key, value):
    if not isinstance(value, bool):
        raise WeyrError(f"{where(key)}: {key} = {value!r} must be true or false")
    return value


def read(kit_name, path=None):
    """The loop of one kit from the [model] tables of design/system.toml, over the embedded defaults."""
    kit = find_kit(kit_name)
    path = Path(path or ROOT / "design" / "system.toml")
    data = read_toml(path, "no design parameters")
    model = data.get("model", {})
    if not isinstance(model, dict):
        raise WeyrError(f"{path}: model must be a table")
    values = dict(COMMON) | KIT_DEFAULTS[kit.name]
    source = {}
    for name, table in [("model", {key: value for key, value in model.items() if key not in KIT_DEFAULTS}),
                        (f"model.{kit.name}", model.get(kit.name, {}))]:
        if not isinstance(table, dict):
            raise WeyrError(f"{path}: {name} must be a table")
        for key, value in table.items():
            if key not in values:
                raise WeyrError(f"{path} [{name}]: unknown key {key}")
            values[key] = value
            source[key] = name

    def where(key):
        return f"{path} [{source.get(key, 'model')}]"

    v = values
    cycles = _integer(where, "cycles", v["cycles"], 2)
    exponential = _integer(where, "exponential_cycles", v["exponential_cycles"], 0)
    if exponential > cycles:
        raise WeyrError(f"{where('exponential_cycles')}: exponential_cycles = {exponential} exceeds cycles = {cycles}")
    levels = _integer(where, "levels", v["levels"], 3)
    if levels % 2 == 0:
        raise WeyrError(f"{where('levels')}: levels = {levels} must be odd, so that zero is a level")
    k = _number(where, "k", v["k"], 0, strict=True)
    vrefp = _number(where, "vrefp", v["vrefp"])
    vrefn = _number(where, "vrefn", v["vrefn"])
    if vrefp <= vrefn:
        raise WeyrError(f"{where('vrefp')}: vrefp = {vrefp} must lie above vrefn = {vrefn}")
    ci = _number(where, "ci", v["ci"], 0, strict=True)
    mode = v["chop_exponential"]
    if mode not in ("hold", "toggle"):
        raise WeyrError(f"{where('chop_exponential')}: chop_exponential = {mode!r} must be \"hold\" or \"toggle\"")
    gain = _number(where, "ota_gain_db", v["ota_gain_db"], 0, strict=True)
    return Loop(
        kit=kit.name,
        cycles=cycles,
        exponential_cycles=exponential,
        k=k,
        levels=levels,
        clock_hz=_number(where, "clock_hz", v["clock_hz"], 0, strict=True),
        vrefp=vrefp,
        vrefn=vrefn,
        cs=_number(where, "cs", v["cs"], 0, strict=True),
        cia=ci / (1 + k),
        ck=k * ci / (1 + k),
        cp=_number(where, "cp", v["cp"], 0),
        cp_ota=_number(where, "cp_ota", v["cp_ota"], 0),
        element_sigma=_number(where, "element_sigma", v["element_sigma"], 0),
        ota_gain_db=gain,
        ota_offset=_number(where, "ota_offset", v["ota_offset"]),
        comparator_offset=_number(where, "comparator_offset", v["comparator_offset"]),
        chopping=_flag(where, "chopping", v["chopping"]),
        chop_exponential=mode,
        dwa=_flag(where, "dwa", v["dwa"]),
        noise=_flag(where, "noise", v["noise"]),
        temperature_c=_number(where, "temperature_c", v["temperature_c"], -273.15, strict=True),
        gamma=_number(where, "gamma", v["gamma"], 0, strict=True),
        load_ratio=_number(where, "load_ratio", v["load_ratio"], 0),
        beta=_number(where, "beta", v["beta"], 0, strict=True),
        cl=_number(where, "cl", v["cl"], 0, strict=True),
        seed=_integer(where, "seed", v["seed"], 0),
        full_scale_offset=_number(where, "full_scale_offset", v["full_scale_offset"], 0),
        full_scale_room=_number(where, "full_scale_room", v["full_scale_room"], 0),
        full_scale_step=_number(where, "full_scale_step", v["full_scale_step"], 0, strict=True),
        full_scale_max=_number(where, "full_scale_max", v["full_scale_max"], 0, strict=True),
    )


def ideal(loop):
    """The same loop with every error source removed: no noise, mismatch, offsets, and an OTA of infinite gain."""
    return replace(loop, element_sigma=0.0, ota_gain_db=math.inf, ota_offset=0.0, comparator_offset=0.0, noise=False)


def thermal_noise(loop):
    """Input-referred differential noise sampled per cycle, V^2: (kT/C of both phases, OTA noise sampled in phi2)."""
    kt = BOLTZMANN * (loop.temperature_c + 273.15)
    sampled = 4 * kt / loop.cs
    # output-referred OTA noise, referred to the input through Cs/Ci of a linear cycle
    ota = 2 * kt * loop.gamma * (1 + loop.load_ratio) / (loop.beta * loop.cl) / (loop.cs / loop.ci) ** 2
    return sampled, ota


# charge equations

@dataclass
class State:
    """Charge on the summing-side plates of Cia, Ck and Cp, on the OTA's inputs, and the output, after a phase.

    The OTA's inputs lie beyond the input chopper, and their charge is written as the summing side sees it.
    """
    cia: np.ndarray
    ck: np.ndarray
    cp: np.ndarray
    ota: np.ndarray
    out: np.ndarray


def reset(size):
    zero = np.zeros(size)
    return State(zero.copy(), zero.copy(), zero.copy(), zero.copy(), zero.copy())


def held(loop, outputs, exponential, offset):
    """The state that a phi2 leaves with its output at outputs and the summing node at the offset, OTA ideal."""
    outputs = np.atleast_1d(np.asarray(outputs, dtype=float))
    summing = np.full(outputs.shape, float(offset))
    # an exponential phi2 leaves Ck's fb side at vcmo
    ck = loop.ck * summing if exponential else loop.ck * (summing - outputs)
    return State(loop.cia * (summing - outputs), ck, loop.cp * summing, loop.cp_ota * summing, outputs.copy())


def _settle(charge, to_output, to_fixed, fixed_charge, offset, inverse_gain):
    """Summing node and output of an OTA of finite gain with a floating summing node.

    Charge at the summing node: (to_output + to_fixed) * vs - to_output * vo = charge + fixed_charge,
    and the OTA sets vo = (offset - vs) / inverse_gain.
    """
    total = to_output + to_fixed
    out = (total * offset - charge - fixed_charge) / (to_output + inverse_gain * total)
    return offset - inverse_gain * out, out


def sample(loop, state, x, exponential, offset, toggled=False):
    """phi1: Cs samples x against vcmi; in an exponential cycle Ck leaves the summing node and samples the output.

    A toggle of the input chopper hands each summing node the OTA input that the other one had.
    """
    ota = -state.ota if toggled else state.ota
    held = state.cia + state.cp + ota + (0.0 if exponential else state.ck)
    to_output = loop.cia + (0.0 if exponential else loop.ck)
    summing, out = _settle(held, to_output, loop.cp + loop.cp_ota, 0.0, offset, loop.inverse_gain)
    state.cia = loop.cia * (summing - out)
    state.cp = loop.cp * summing
    state.ota = loop.cp_ota * summing
    state.ck = loop.ck * ((0.0 - out) if exponential else (summing - out))
    state.out = out
    return -loop.cs * x


def integrate(loop, state, sampled, dac, exponential, offset):
    """phi2: Cs switches to the DAC; in an exponential cycle Ck joins the summing node with its fb side at vcmo."""
    held = state.cia + state.ck + state.cp + state.ota + sampled
    parasitic = loop.cp + loop.cp_ota
    if exponential:
        summing, out = _settle(held, loop.cia, loop.cs + loop.ck + parasitic, loop.cs * dac, offset, loop.inverse_gain)
        state.ck = loop.ck * summing
    else:
        summing, out = _settle(held, loop.ci, loop.cs + parasitic, loop.cs * dac, offset, loop.inverse_gain)
        state.ck = loop.ck * (summing - out)
    state.cia = loop.cia * (summing - out)
    state.cp = loop.cp * summing
    state.ota = loop.cp_ota * summing
    state.out = out


def phases(loop):
    """Whether each cycle of a conversion is exponential."""
    return np.arange(loop.cycles) >= loop.linear_cycles


def step(loop, output, after_exponential, offset_before, x, dac, exponential, offset, toggled):
    """Output of one cycle that starts from the output held by the last phi2, of either phase."""
    state = held(loop, output, after_exponential, offset_before)
    sampled = sample(loop, state, np.asarray(x, dtype=float), exponential, offset, toggled)
    integrate(loop, state, sampled, dac, exponential, offset)
    return state.out


def chopper(loop, exponential=None):
    """Chopper state of every cycle: toggles each linear cycle, then holds (or keeps toggling) through the exponential phase."""
    exponential = phases(loop) if exponential is None else np.asarray(exponential, dtype=bool)
    states = np.ones(exponential.size)
    if not loop.chopping:
        return states
    for n in range(1, exponential.size):
        hold = exponential[n] and loop.chop_exponential == "hold"
        states[n] = states[n - 1] if hold else -states[n - 1]
    return states


def recursion(loop):
    """(g, h) of every cycle, U[n+1] = g U[n] + h (X - D), read from the charge equations with an ideal OTA."""
    network = replace(loop, ota_gain_db=math.inf)
    coefficients = []
    for exponential in (False, True):
        state = reset(2)
        # an output of 1 held by a linear phi2, and one of 0
        state.cia = np.array([-network.cia, 0.0])
        state.ck = np.array([-network.ck, 0.0])
        state.out = np.array([1.0, 0.0])
        sampled = sample(network, state, np.array([0.0, 1.0]), exponential, 0.0)
        integrate(network, state, sampled, 0.0, exponential, 0.0)
        coefficients.append((float(state.out[0]), float(state.out[1])))
    return [coefficients[n >= loop.linear_cycles] for n in range(loop.cycles)]


def weights(loop):
    """Decimation weights of every cycle, normalised to the first cycle's weight."""
    steps = recursion(loop)
    raw = np.empty(loop.cycles)
    after = 1.0
    for n in range(loop.cycles - 1, -1, -1):
        g, h = steps[n]
        raw[n] = h * after
        after *= g
    return raw / raw[0]


def osr_eff(w):
    w = np.asarray(w, dtype=float)
    return float(w.sum() ** 2 / (w ** 2).sum())


def reference_weights(cycles):
    """Weights of the incremental loops that the paper compares, over the same number of cycles."""
    index = np.arange(cycles, dtype=float)
    left = cycles - index
    return {
        "first order": np.ones(cycles),
        "second order": left,
        "fourth order": left * (left + 1) * (left + 2) / 6,
    }


# quantizer and DAC

def dwa(pointer, count, elements):
    """Elements selected by data-weighted averaging: count elements from the pointer on, wrapping; and the next pointer."""
    offsets = (np.arange(elements)[None, :] - np.asarray(pointer)[:, None]) % elements
    return offsets < np.asarray(count)[:, None], (pointer + count) % elements


def unit_errors(loop):
    """Relative error of every DAC unit, mean removed, so that the units sum to Cs."""
    if loop.element_sigma == 0:
        return np.zeros(loop.elements)
    errors = np.random.default_rng(loop.seed).normal(0.0, loop.element_sigma, loop.elements)
    return errors - errors.mean()


def quantize(loop, y):
    """Code of the quantizer, clipped to its levels."""
    top = loop.elements // 2
    return np.clip(np.floor(y / loop.delta + 0.5), -top, top).astype(int)


@dataclass
class Trace:
    """Every cycle of a run from reset: codes, DWA elements and the output held by each phi2."""
    codes: np.ndarray
    elements: np.ndarray | None
    outputs: np.ndarray
    largest_u: np.ndarray
    largest_y: np.ndarray
    overload: np.ndarray


def run(loop, inputs, exponential, chop, keep_elements=False):
    """Cycles from reset over inputs of shape (cycles, size), with the phase and chopper state of each cycle given."""
    inputs = np.asarray(inputs, dtype=float)
    exponential = np.asarray(exponential, dtype=bool)
    chop = np.asarray(chop, dtype=float)
    if inputs.ndim != 2 or not inputs.shape[0] == exponential.size == chop.size:
        raise WeyrError(f"inputs of shape {inputs.shape} do not match {exponential.size} phases "
                        f"and {chop.size} chopper states")
    cycles, size = inputs.shape
    delta, top = loop.delta, loop.elements // 2
    errors = unit_errors(loop)
    rng = np.random.default_rng(loop.seed + 1)
    sigma = math.sqrt(sum(thermal_noise(loop))) if loop.noise else 0.0

    state = reset(size)
    pointer = np.zeros(size, dtype=int)
    codes = np.empty((cycles, size), dtype=int)
    elements = np.empty((cycles, size, loop.elements), dtype=bool) if keep_elements else None
    outputs = np.empty((cycles, size))
    largest_u = np.zeros(size)
    largest_y = np.zeros(size)
    overload = np.zeros(size, dtype=bool)
    for n in range(cycles):
        offset = chop[n] * loop.ota_offset
        x = inputs[n]

        # the quantizer adds the output held by the last phi2 to the input sample, so it does not see a chopper toggle
        y = state.out + x - loop.comparator_offset
        largest_y = np.maximum(largest_y, np.abs(y))
        overload |= np.abs(y) > (top + 0.5) * delta
        code = quantize(loop, y)
        codes[n] = code
        if errors.any() or keep_elements:
            count = code + top
            if loop.dwa:
                selected, pointer = dwa(pointer, count, loop.elements)
            else:
                selected = np.arange(loop.elements)[None, :] < count[:, None]
            if keep_elements:
                elements[n] = selected
        if errors.any():
            units = (1 + errors)[None, :] * np.where(selected, 1.0, -1.0)
            dac = units.sum(axis=1) * delta / 2
        else:
            dac = code * delta

        noisy = x + rng.normal(0.0, sigma, size) if sigma else x
        toggled = n > 0 and chop[n] != chop[n - 1]
        sampled = sample(loop, state, noisy, exponential[n], offset, toggled)
        largest_u = np.maximum(largest_u, np.abs(state.out))
        integrate(loop, state, sampled, dac, exponential[n], offset)
        largest_u = np.maximum(largest_u, np.abs(state.out))
        outputs[n] = state.out
    return Trace(codes, elements, outputs, largest_u, largest_y, overload)


@dataclass
class Conversions:
    codes: np.ndarray
    output: np.ndarray
    largest_u: np.ndarray
    largest_y: np.ndarray
    overload: np.ndarray
    residue: np.ndarray


def convert(loop, inputs, decimation=None):
    """Conversions from reset; inputs are one DC value per conversion or one value per conversion and cycle."""
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim == 2 and inputs.shape[1] == loop.cycles:
        per_cycle = np.ascontiguousarray(inputs.T)
    elif inputs.ndim == 1:
        per_cycle = np.broadcast_to(inputs, (loop.cycles, inputs.size))
    else:
        raise WeyrError(f"inputs of shape {inputs.shape} do not give {loop.cycles} cycles per conversion")
    exponential = phases(loop)
    trace = run(loop, per_cycle, exponential, chopper(loop, exponential))
    w = weights(loop) if decimation is None else np.asarray(decimation, dtype=float)
    output = loop.delta * (w @ trace.codes) / w.sum()
    return Conversions(trace.codes.T, output, trace.largest_u, trace.largest_y, trace.overload,
                       trace.outputs[-1].copy())


# full scale

def dc_inputs(loop, limit, step=0.0005):
    """DC inputs within +-limit (in delta) in steps of step * delta."""
    count = int(round(limit / step))
    return np.linspace(-count * step, count * step, 2 * count + 1) * loop.delta


@dataclass(frozen=True)
class FullScale:
    kit: str
    delta: float
    steps: float
    value: float
    room: float
    room_at_max: float
    g_x: float


def overloads(loop, limit, offset, comparator):
    """Whether any DC input within +-limit (in delta) overloads the quantizer, for either sign of both offsets."""
    inputs = dc_inputs(loop, limit)
    base = replace(loop, noise=False, element_sigma=0.0)
    for ota in (offset, -offset):
        for shift in (comparator, -comparator):
            if convert(replace(base, ota_offset=ota, comparator_offset=shift), inputs).overload.any():
                return True
    return False


def full_scale(loop):
    """Largest input in full_scale_step of delta, up to full_scale_max, that leaves full_scale_room of comparator room
    with the OTA offset full_scale_offset held over the exponential phase."""
    delta = loop.delta
    base = replace(loop, noise=False, element_sigma=0.0, comparator_offset=0.0)
    inputs = dc_inputs(loop, loop.full_scale_max)
    top = (loop.elements // 2 + 0.5) * delta
    overloaded = np.zeros(inputs.size, dtype=bool)
    largest_y = np.zeros(inputs.size)
    for ota in (loop.full_scale_offset, -loop.full_scale_offset):
        plain = convert(replace(base, ota_offset=ota), inputs)
        largest_y = np.maximum(largest_y, plain.largest_y)
        for shift in (loop.full_scale_room, -loop.full_scale_room):
            overloaded |= convert(replace(base, ota_offset=ota, comparator_offset=shift * delta), inputs).overload

    room_at_max = top - largest_y.max()
    steps = math.floor(loop.full_scale_max / loop.full_scale_step + 1e-9)
    for step in range(steps, 0, -1):
        limit = step * loop.full_scale_step
        inside = np.abs(inputs) <= limit * delta * (1 + 1e-12)
        if not overloaded[inside].any():
            return FullScale(loop.kit, delta, limit, limit * delta, top - largest_y[inside].max(), room_at_max,
                             loop.g_x)
    raise WeyrError(f"{loop.kit}: no full scale of at least {loop.full_scale_step} delta leaves "
                    f"{loop.full_scale_room} delta of comparator room with {loop.full_scale_offset * 1e3:g} mV of OTA offset")
