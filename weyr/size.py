import math
import re
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from . import ROOT, WeyrError, read_toml
from . import gmid, model
from .kits import is_pmos, kit as find_kit
from .point import SWITCHES, switch_devices
from .spec import corners, design_limits, row

BOLTZMANN = 1.380649e-23
DIODE_WIDTH = 1.0


@dataclass(frozen=True)
class Passives:
    mim: str
    # MIM capacitance per area at each of the kit's capacitor corners, fF/um2
    density: dict
    # Pelgrom coefficient of the MIM capacitance, % um
    match: float
    # smallest drawn side, um, and the capacitance per um of perimeter, fF/um
    min_side: float
    perimeter: float


# cap_mim_m3_1: camimc of the kit's r+c corner files; cap_cmim: cap_carea of cornerCAP.lib.
# The matching coefficients are those of the kits' mismatch models (sky130_fd_pr__cap_mim_m3_1,
# capacitors_mod_mismatch.lib).
PASSIVES = {
    "sky130": Passives("sky130_fd_pr__cap_mim_m3_1", {"typical": 2.00, "high": 2.231, "low": 1.778}, 2.8, 2.0, 0.19),
    "sg13g2": Passives("cap_cmim", {"typical": 1.5, "wcs": 1.65, "bcs": 1.35}, 1.0, 1.14, 0.04),
}

# threshold mismatch of the kits' models, mV um: vth0 slopes of sky130, delvto_mm of sg13g2_moslv_mismatch.lib
VTH_MATCH = {"nfet_01v8": 3.356, "pfet_01v8": 5.856, "sg13_lv_nmos": 3.9, "sg13_lv_pmos": 2.2}

COMMON_KEYS = {
    "slew_ns": 0.0, "switch_ns": 0.0, "settle_error": 1e-9, "step_v": 0.0, "offset_sigma_mv": 0.0,
    "band_low_hz": 0.0, "band_high_hz": 0.0, "noise_frequency_hz": 0.0, "parasitic_spread_pct": 0.0,
    "trim_bits": 1, "gm_id_max": 0.0, "cs_step": 0.0, "supply_margin_ua": 0.0, "ron_fraction": 0.0,
}
KIT_KEYS = {
    "snr_target_db": 0.0, "ibias_ua": 0.0, "cp_extra_ff": 0.0, "cout_extra_ff": 0.0, "cmfb_units": 1,
    "tail_finger_multiple": 1, "mim_side_step": 0.0,
}
NEEDED = {
    "pair": ("l", "w", "rows", "vds"), "tail": ("l", "w", "vds"), "reference": ("m",), "bias_source": ("m",),
    "load": ("l", "w", "vds", "gm_ratio"), "pair_cascode": ("l", "w", "gm_id", "vds"),
    "load_cascode": ("l", "w", "gm_id", "vds"), "pair_chopper": ("l", "w"), "load_chopper": ("l", "w"),
    "cm_replica": (), "pcas_diode": ("l",), "ncas_diode": ("l",),
}
DEVICE_KEYS = ("model", "l", "w", "vds", "vsb", "gm_id", "gm_ratio", "m", "rows", "dummies")


def _positive(where, key, value, integer=False):
    kind = int if integer else (int, float)
    if isinstance(value, bool) or not isinstance(value, kind) or not math.isfinite(value) or value <= 0:
        raise WeyrError(f"{where}: {key} = {value!r} must be a positive {'whole number' if integer else 'number'}")
    return value if integer else float(value)


def inputs(kit_name, path=None):
    """The sizing's targets and choices for one kit, from [size] and [size.KIT] of design/system.toml."""
    kit = find_kit(kit_name)
    path = Path(path or ROOT / "design" / "system.toml")
    data = read_toml(path, "no design parameters")
    size = data.get("size")
    if not isinstance(size, dict):
        raise WeyrError(f"{path}: table [size] is missing")
    table = size.get(kit.name)
    if not isinstance(table, dict):
        raise WeyrError(f"{path}: table [size.{kit.name}] is missing")
    values = {}
    for key, sample in COMMON_KEYS.items():
        if key not in size:
            raise WeyrError(f"{path} [size]: {key} is missing")
        values[key] = _positive(f"{path} [size]", key, size[key], isinstance(sample, int))
    for key in size:
        if key not in COMMON_KEYS and not isinstance(size[key], dict):
            raise WeyrError(f"{path} [size]: unknown key {key}")
    where = f"{path} [size.{kit.name}]"
    for key, sample in KIT_KEYS.items():
        if key not in table:
            raise WeyrError(f"{where}: {key} is missing")
        values[key] = _positive(where, key, table[key], isinstance(sample, int))
    # the network's switches are chosen whole and copied into the point
    switch_table = table.get("switch")
    if not isinstance(switch_table, dict):
        raise WeyrError(f"{where}: table switch is missing")
    for name in switch_table:
        if name not in SWITCHES:
            raise WeyrError(f"{where}.switch: unknown switch {name}")
    for name in SWITCHES:
        switch_devices(f"{where}.switch.{name}", kit, switch_table.get(name))
    values["switches"] = {name: switch_table[name] for name in SWITCHES}
    devices = {}
    for key, entry in table.items():
        if key in KIT_KEYS or key == "switch":
            continue
        if not isinstance(entry, dict):
            raise WeyrError(f"{where}: unknown key {key}")
        for name in entry:
            if name not in DEVICE_KEYS:
                raise WeyrError(f"{where}.{key}: unknown key {name}")
        if entry.get("model") not in kit.models:
            raise WeyrError(f"{where}.{key}: model = {entry.get('model')!r} is not one of {', '.join(kit.models)}")
        device = {"model": entry["model"]}
        for name in DEVICE_KEYS[1:]:
            if name in entry:
                integer = name in ("m", "rows", "dummies")
                if name in ("vsb", "dummies") and entry[name] == 0:
                    device[name] = 0
                else:
                    device[name] = _positive(f"{where}.{key}", name, entry[name], integer)
        devices[key] = device
    values["devices"] = devices
    values["path"] = path
    return values


# capacitors

def kt(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15)


def noise_per_cycle(cs, ci, beta, cl, gamma, load_ratio, temperature_c):
    """Input-referred differential noise sampled per cycle, V^2: kT/C of both phases and the OTA noise in phi2."""
    thermal = kt(temperature_c)
    return 4 * thermal / cs + 2 * thermal * gamma * (1 + load_ratio) / (beta * cl) / (cs / ci) ** 2


def snr_db(full_scale, osr, noise):
    return 10 * math.log10(full_scale ** 2 / 2 / (noise / osr))


@dataclass(frozen=True)
class Network:
    """Capacitors per side at one corner, F."""
    cs: float
    cia: float
    ck: float
    cp: float
    # the CMFB's capacitors on fb in phi2, where Cr is shared with Cc
    cc: float
    cload: float
    cout: float

    @property
    def ci(self):
        return self.cia + self.ck

    def linear(self):
        """Feedback factor and load of phi2 in a linear cycle."""
        beta = self.ci / (self.ci + self.cs + self.cp)
        return beta, self.cload + self.cc + self.cout + self.ci * (1 - beta)

    def exponential(self):
        """Feedback factor and load of phi2 in an exponential cycle, where Cia alone integrates."""
        beta = self.cia / (self.cia + self.ck + self.cs + self.cp)
        return beta, self.cload + self.cc + self.cout + self.cia * (1 - beta)


def settling_gm(network, settle_ns, slew_ns, switch_ns, error):
    """gm that settles the exponential phi2 to the error in the time left after slewing and switch RC."""
    beta, load = network.exponential()
    tau = (settle_ns - slew_ns - switch_ns) * 1e-9 / math.log(1 / error)
    if tau <= 0:
        raise WeyrError(f"no time is left for linear settling: {settle_ns} ns less {slew_ns} + {switch_ns} ns")
    return load / (beta * tau), beta, load, tau


@dataclass(frozen=True)
class Unit:
    side: float
    capacitance: float


def unit_capacitor(cs, units, density, step):
    """A square MIM unit, its side rounded up to the step, so that units of it give at least cs."""
    area = cs / units / (density * 1e-15)
    side = math.ceil(math.sqrt(area) / step - 1e-9) * step
    return Unit(round(side, 4), density * 1e-15 * side * side)


def trim(passives, unit, cia_units, spread_pct, bits):
    """Range and step of the bipolar trim of Cia, in % of Cia, from the spread of g_U."""
    # g_U = 1 + Ck/Cia; the ratio of two arrays of cia_units units spreads by sqrt(2/cia_units) of one unit
    sigma_unit = passives.match / math.sqrt(unit.side * unit.side)
    sigma_ratio = sigma_unit * math.sqrt(2 / cia_units)
    span = 3 * sigma_ratio + spread_pct
    steps = 2 ** bits - 1
    return {"sigma_unit_pct": sigma_unit, "sigma_ratio_pct": sigma_ratio, "range_pct": span,
            "step_pct": 2 * span / steps, "codes": 2 ** bits}


def trim_elements(passives, cia, range_pct, bits):
    """The trim built from the kit's smallest MIM square: a binary array behind a bridge of whole elements.

    An element switched to fb adds C_b C/(C_b + C_array) to Cia, where the whole array loads the bridge,
    so the smallest bridge whose codes span the range sets the step.
    """
    side = passives.min_side
    element = passives.density["typical"] * side * side + passives.perimeter * 4 * side
    array = 2 ** bits - 1
    for bridge in range(1, 200):
        step = element * bridge / (bridge + array)
        if step * array / 2 >= range_pct / 100 * cia * 1e15:
            break
    else:
        raise WeyrError(f"no bridge of up to 200 elements spans +-{range_pct:.2f}% of Cia")
    return {"element_ff": element, "side_um": side, "weights": [2 ** bit for bit in range(bits)],
            "bridge_elements": bridge, "step_ff": step, "step_pct": step / (cia * 1e15) * 100,
            "span_pct": step * array / 2 / (cia * 1e15) * 100, "middle_ff": step * array / 2}


# devices

def at_current(table, device, length, current_w, vds, vsb):
    """The device at the gate voltage that gives the asked current per um."""
    curves = table.curves(device, length, vds, vsb)
    vgs_axis = table.axes["vgs"]
    currents = curves["id"] / table.width
    if not currents[0] < current_w < currents[-1]:
        raise WeyrError(f"{table.path}: {device} at L = {length:g} um cannot carry {current_w * 1e6:.3g} uA/um "
                        f"at VDS = {vds:g} V (range {currents[0] * 1e6:.3g} to {currents[-1] * 1e6:.3g})")
    vgs = brentq(lambda value: table.at(device, length, value, vds, vsb).id_w - current_w,
                 vgs_axis[0], vgs_axis[-1], xtol=1e-6)
    return table.at(device, length, vgs, vds, vsb)


def mirrored(table, model_name, length, width, reference_current, count, drain):
    """Current of count fingers of a mirror whose reference finger carries reference_current as a diode.

    The bias sources' drains sit far from the reference's, so channel-length modulation moves their
    current by tens of percent on SG13G2.
    """
    vds = 0.5
    for _ in range(3):
        vds = at_current(table, model_name, length, reference_current / width, vds, 0.0).vgs
    return table.at(model_name, length, vds, drain, 0.0).id_w * width * count


def fingers(width, finger_w, multiple):
    return max(multiple, math.ceil(width / finger_w / multiple - 1e-9) * multiple)


def pick_worst(values):
    """The largest value and its key, of a mapping; the first key wins a tie."""
    if not values:
        raise WeyrError("nothing to pick the worst of")
    key = max(values, key=lambda name: (values[name], -list(values).index(name)))
    return key, values[key]


# roles of the OTA's devices and the point's names for them, by the type of the input pair

def roles(pair_model):
    pmos_pair = is_pmos(pair_model)
    return {
        "pair_cascode": "pcas" if pmos_pair else "ncas",
        "load_cascode": "ncas" if pmos_pair else "pcas",
        "pair_chopper": "pchop" if pmos_pair else "nchop",
        "load_chopper": "nchop" if pmos_pair else "pchop",
    }


def table_model(kit, model_name):
    """The tabulated device that stands for a model: the model itself, or the regular device of its type."""
    if model_name in kit.table_devices:
        return model_name
    return next(name for name in kit.table_devices if is_pmos(name) == is_pmos(model_name))


def _round_width(width):
    return max(0.42, math.ceil(width * 100 - 1e-6) / 100)


class Sizing:
    """The sizing of one kit, step by step; every figure it reports is kept on the object."""

    def __init__(self, kit_name, system=None, build=None, limits=None):
        self.kit = find_kit(kit_name)
        self.given = inputs(kit_name, system)
        self.limits = design_limits(kit_name, system)
        self.loop = model.read(kit_name, system)
        self.corners = {corner["name"]: corner for corner in corners(kit_name, limits)}
        self.tables = {name: gmid.load(kit_name, name, build) for name in self.corners}
        self.worst = next(name for name, corner in self.corners.items() if corner["process"] == "ss")
        self.passives = PASSIVES[self.kit.name]
        self.rows = {name: row(kit_name, name, limits) for name in
                     ("supply_current", "settling", "input_noise", "offset", "dc_gain")}
        self.devices = self.given["devices"]
        for name, keys in NEEDED.items():
            where = f"{self.given['path']} [size.{self.kit.name}]"
            if name not in self.devices:
                raise WeyrError(f"{where}: device {name} is missing")
            for key in keys:
                if key not in self.devices[name]:
                    raise WeyrError(f"{where}.{name}: {key} is missing")

    def lookup(self, corner, role, current, width, vds=None, vsb=None):
        device = self.devices[role]
        table = self.tables[corner]
        vds = device.get("vds", 0.2) if vds is None else vds
        vsb = device.get("vsb", 0) if vsb is None else vsb
        return at_current(table, table_model(self.kit, device["model"]), device["l"], current / width, vds, vsb)

    # currents

    def currents(self):
        ibias = self.given["ibias_ua"] * 1e-6
        per_finger = ibias / self.devices["reference"]["m"]
        branch = per_finger * self.devices["bias_source"]["m"]
        spread = max(corner["iref_scale"] for corner in self.corners.values())
        budget = self.rows["supply_current"]["max"] * 1e-6 / spread - self.given["supply_margin_ua"] * 1e-6
        # ibias, two bias sources from the rail; the third branch hangs from the tail
        left = budget - ibias - 2 * branch
        multiple = self.given["tail_finger_multiple"]
        tail_fingers = int(left / per_finger // multiple * multiple)
        if tail_fingers < multiple:
            raise WeyrError(f"{self.kit.name}: the supply limit leaves no tail current after the bias branches")
        tail = tail_fingers * per_finger
        self.current = {
            "ibias": ibias, "branch": branch, "tail": tail, "tail_fingers": tail_fingers,
            "side": (tail - branch) / 2, "supply_tt": ibias + 2 * branch + tail, "budget": budget,
        }
        return self.current

    # capacitors

    def network(self, cs_units_f, corner, cp_device, cout_device):
        scale = self.passives.density[self.corners[corner]["cap"]] / self.passives.density["typical"]
        unit = cs_units_f * scale
        k = self.loop.k
        units = self.network_units()
        cs = units["cs_units"] * unit
        ci = (units["cia_units"] + units["ck_units"]) * unit
        return Network(cs=cs, cia=ci / (1 + k), ck=k * ci / (1 + k), cp=cp_device + self.given["cp_extra_ff"] * 1e-15,
                       cc=(units["cc_units"] + units["cr_units"]) * unit, cload=self.corners[corner]["cload"],
                       cout=cout_device + self.given["cout_extra_ff"] * 1e-15)

    def network_units(self):
        elements = self.loop.elements
        k = self.loop.k
        cia = elements / (1 + k)
        if abs(cia - round(cia)) > 1e-9 or abs(k * cia - round(k * cia)) > 1e-9:
            raise WeyrError(f"{self.kit.name}: k = {k:g} does not split {elements} units of Ci into whole units")
        return {"cs_units": elements, "cia_units": int(round(cia)), "ck_units": int(round(k * cia)),
                "cc_units": self.given["cmfb_units"], "cr_units": self.given["cmfb_units"]}

    # devices

    def fingered(self, role, width):
        device = self.devices[role]
        multiple = 2 * device["rows"] if role == "pair" else 1
        count = fingers(width, device["w"], multiple)
        return {"model": device["model"], "w": device["w"], "l": device["l"], "m": count}

    def by_gm_id(self, corner, role, current, gm_id):
        device = self.devices[role]
        table = self.tables[corner]
        bias = table.at_gm_id(table_model(self.kit, device["model"]), device["l"], gm_id,
                              device.get("vds", 0.2), device.get("vsb", 0))
        return self.fingered(role, current / bias.id_w)

    def switch_resistance(self, role, width):
        """On-resistance of a chopper switch at every corner, from the channel conductance at VDS = 0."""
        device = self.devices[role]
        node = device.get("vsb", 0.0)
        values = {}
        for name, corner in self.corners.items():
            table = self.tables[name]
            # the switch passes a node that many volts from its own rail, and its gate is driven to the other rail
            vgs = corner["vdd"] - node
            bias = table.at(table_model(self.kit, device["model"]), device["l"], vgs, 0.0, node)
            values[name] = 1.0 / (bias.gds_w * width)
        return values

    def switch_drop(self, role, corner_name, current):
        """Drop over a conducting switch; a switch outside the tables is taken at its sizing target."""
        entry = self.chosen[role]
        if entry["model"] in self.kit.table_devices:
            return self.switch_resistance(role, entry["w"] * entry["m"])[corner_name] * current
        return self.switches[role]["budget"] * current

    def size_switch(self, role, budget):
        device = self.devices[role]
        width = device["w"]
        for _ in range(200):
            worst, resistance = pick_worst(self.switch_resistance(role, width))
            if resistance <= budget:
                break
            width += device["w"]
        else:
            raise WeyrError(f"{self.kit.name}: the {role} cannot reach {budget:.0f} ohm")
        return self.fingered(role, width), worst, resistance

    def output_capacitance(self, corner, chosen):
        side = self.current["side"] * self.corners[corner]["iref_scale"]
        total = 0.0
        for role in ("pair_cascode", "load_cascode"):
            entry = chosen[role]
            width = entry["w"] * entry["m"]
            total += self.lookup(corner, role, side, width).cdd_w * width
        return total

    def size_pair(self, unit_f, chosen):
        """Fingers of the pair that settle the exponential phase at the worst corner; None when out of reach."""
        worst = self.worst
        side = self.current["side"] * self.corners[worst]["iref_scale"]
        pair = self.devices["pair"]
        table = self.tables[worst]
        name = table_model(self.kit, pair["model"])
        cout = self.output_capacitance(worst, chosen)
        cp, entry = 0.0, None
        for _ in range(40):
            network = self.network(unit_f, worst, cp, cout)
            gm, beta, load, tau = settling_gm(network, self.rows["settling"]["max"], self.given["slew_ns"],
                                              self.given["switch_ns"], self.given["settle_error"])
            gm_id = gm / side
            if gm_id > self.given["gm_id_max"]:
                return None, {"gm": gm, "gm_id": gm_id, "beta": beta, "load": load, "tau": tau}
            try:
                bias = table.at_gm_id(name, pair["l"], gm_id, pair["vds"], pair.get("vsb", 0))
            except WeyrError:
                return None, {"gm": gm, "gm_id": gm_id, "beta": beta, "load": load, "tau": tau}
            new = self.fingered("pair", side / bias.id_w)
            width = new["w"] * new["m"]
            op = at_current(table, name, pair["l"], side / width, pair["vds"], pair.get("vsb", 0))
            cp = op.cgg_w * width
            if entry == new:
                break
            entry = new
        return entry, {"gm": gm, "gm_id": gm_id, "beta": beta, "load": load, "tau": tau, "gm_reached": op.gm_w * width,
                       "cp": network.cp, "cout": network.cout, "network": network}

    def noise_terms(self, unit_f, chosen):
        """kT/C and sampled OTA noise per cycle at 85 C with typical capacitors, from the chosen devices."""
        worst = self.worst
        side = self.current["side"] * self.corners[worst]["iref_scale"]
        pair = chosen["pair"]
        width = pair["w"] * pair["m"]
        op = self.lookup(worst, "pair", side, width)
        gamma = op.sth_w / (4 * kt(self.tables[worst].temp) * op.gm_w)
        load = chosen["load"]
        load_width = load["w"] * load["m"]
        load_op = self.lookup(worst, "load", side, load_width)
        ratio = load_op.gm_w * load_width / (op.gm_w * width)
        network = self.network(unit_f, "tt", op.cgg_w * width, self.output_capacitance("tt", chosen))
        beta, cl = network.linear()
        noise = noise_per_cycle(network.cs, network.ci, beta, cl, gamma, ratio, self.loop.temperature_c)
        sampled = 4 * kt(self.loop.temperature_c) / network.cs
        return {"gamma": gamma, "ratio": ratio, "beta": beta, "cl": cl, "total": noise, "sampled": sampled,
                "ota": noise - sampled, "network": network}

    def branch_current(self, chosen):
        """Current of one bias source at tt, with its drain one load gate voltage from the far rail."""
        tail = self.devices["tail"]
        table = self.tables["tt"]
        load = chosen["load"]
        gate = self.lookup("tt", "load", self.current["side"], load["w"] * load["m"]).vgs
        per_finger = self.current["ibias"] / self.devices["reference"]["m"]
        return mirrored(table, table_model(self.kit, tail["model"]), tail["l"], tail["w"], per_finger,
                        self.devices["bias_source"]["m"], self.corners["tt"]["vdd"] - gate)

    def size_diode(self, role, cascode, below, chosen):
        """The diode that biases a cascode's gate, sized so that the device below the cascode gets its VDS."""
        device = self.devices[role]
        entry = chosen[cascode]
        width = entry["w"] * entry["m"]
        gate = self.lookup("tt", cascode, self.current["side"], width).vgs + self.devices[below]["vds"]
        table = self.tables["tt"]
        current = self.branch_current(chosen)
        # the tables are drawn at 5 um of width, so a narrow diode is lengthened until it is at least 1 um wide
        name = table_model(self.kit, device["model"])
        lengths = [device["l"]] + [float(value) for value in table.lengths[name] if value > device["l"]]
        for length in lengths:
            found = table.at(name, length, gate, gate, device.get("vsb", 0))
            width = current / found.id_w
            if width >= DIODE_WIDTH:
                break
        return {"model": device["model"], "w": _round_width(width), "l": length, "m": 1}

    def size_load(self, chosen):
        side = self.current["side"]
        pair = chosen["pair"]
        width = pair["w"] * pair["m"]
        gm_in = self.lookup("tt", "pair", side, width).gm_w * width
        gm_load = self.devices["load"]["gm_ratio"] * gm_in
        return self.by_gm_id("tt", "load", side, gm_load / side)

    def run(self):
        self.currents()
        side = self.current["side"]
        chosen = {}
        for role in ("pair_cascode", "load_cascode"):
            chosen[role] = self.by_gm_id("tt", role, side, self.devices[role]["gm_id"])
        self.switches = {}
        for role in ("pair_chopper", "load_chopper"):
            kind = "pchop" if roles(self.devices["pair"]["model"])[role] == "pchop" else "nchop"
            budget = self.limits[f"{kind}_ron_max"] * self.given["ron_fraction"]
            device = self.devices[role]
            if device["model"] not in self.kit.table_devices:
                # a switch's resistance follows its threshold, so no other device's table can stand in
                if "m" not in device:
                    raise WeyrError(f"{self.given['path']} [size.{self.kit.name}]: {role} of {device['model']}, "
                                    "which the tables do not hold, needs its fingers m")
                chosen[role] = {key: device[key] for key in ("model", "w", "l", "m")}
                self.switches[role] = {"kind": kind, "corner": "-", "ron": math.nan, "budget": budget}
                continue
            chosen[role], worst, resistance = self.size_switch(role, budget)
            self.switches[role] = {"kind": kind, "corner": worst, "ron": resistance, "budget": budget,
                                   "per_corner": self.switch_resistance(role, chosen[role]["w"] * chosen[role]["m"])}

        # Cs from the SNR target, lowered while the pair cannot settle the exponential phase
        units = self.network_units()
        density = self.passives.density["typical"]
        step = self.given["mim_side_step"]
        scale = model.full_scale(self.loop)
        osr = model.osr_eff(model.weights(self.loop))
        self.scale, self.osr = scale, osr
        gamma, ratio = self.loop.gamma, self.devices["load"]["gm_ratio"]
        cp, cout = self.given["cp_extra_ff"] * 1e-15, self.given["cout_extra_ff"] * 1e-15
        lowered, unit, settle = 0, None, None
        for _ in range(60):
            def shortfall(cs):
                network = Network(cs, cs / (1 + self.loop.k), self.loop.k * cs / (1 + self.loop.k), cp,
                                  cs * (units["cc_units"] + units["cr_units"]) / units["cs_units"],
                                  self.corners["tt"]["cload"], cout)
                beta, cl = network.linear()
                noise = noise_per_cycle(cs, network.ci, beta, cl, gamma, ratio, self.loop.temperature_c)
                return snr_db(scale.value, osr, noise) - self.given["snr_target_db"]
            if shortfall(1e-10) < 0:
                raise WeyrError(f"{self.kit.name}: no Cs up to 100 pF reaches {self.given['snr_target_db']:g} dB")
            needed = brentq(shortfall, 1e-15, 1e-10, xtol=1e-17)
            trial = unit_capacitor(needed * (1 - self.given["cs_step"]) ** lowered, units["cs_units"], density, step)
            pair, settle = self.size_pair(trial.capacitance, chosen)
            if pair is None:
                lowered += 1
                continue
            chosen["pair"] = pair
            chosen["load"] = self.size_load(chosen)
            terms = self.noise_terms(trial.capacitance, chosen)
            gamma, ratio = terms["gamma"], terms["ratio"]
            cp, cout = terms["network"].cp, terms["network"].cout
            if unit == trial:
                break
            unit = trial
        else:
            raise WeyrError(f"{self.kit.name}: the sizing did not settle on a Cs")
        if settle is None or "gm_reached" not in settle:
            raise WeyrError(f"{self.kit.name}: the pair cannot settle the exponential phase at any Cs tried")
        self.unit, self.settle, self.noise, self.lowered = unit, settle, terms, lowered
        self.snr = snr_db(scale.value, osr, terms["total"])
        self.snr_needed_cs = needed

        # bias branches
        tail = self.devices["tail"]
        chosen["tail"] = {"model": tail["model"], "w": tail["w"], "l": tail["l"], "m": self.current["tail_fingers"]}
        for role in ("reference", "bias_source"):
            chosen[role] = {"model": tail["model"], "w": tail["w"], "l": tail["l"], "m": self.devices[role]["m"]}
        load = chosen["load"]
        replica = load["w"] * load["m"] * self.current["branch"] / side
        chosen["cm_replica"] = {"model": load["model"], "w": _round_width(replica), "l": load["l"], "m": 1}
        pmos_pair = roles(chosen["pair"]["model"])["pair_cascode"] == "pcas"
        sides = {"pcas_diode": ("pair_cascode", "pair") if pmos_pair else ("load_cascode", "load"),
                 "ncas_diode": ("load_cascode", "load") if pmos_pair else ("pair_cascode", "pair")}
        for role, (cascode, below) in sides.items():
            device = self.devices[role]
            if "w" in device and "m" in device:
                # a diode given whole is kept, because the tables, drawn 5 um wide, misjudge a narrow one
                chosen[role] = {key: device[key] for key in ("model", "w", "l", "m")}
            else:
                chosen[role] = self.size_diode(role, cascode, below, chosen)
        self.chosen = chosen
        self.place_common_modes()
        return self

    # common modes

    def stack(self, corner_name):
        """Node voltages and the room each device needs at one corner, from the chosen devices."""
        corner = self.corners[corner_name]
        side = self.current["side"] * corner["iref_scale"]
        margin = self.limits["saturation_margin_mv"] / 1000
        chosen = self.chosen

        def op(role, current=side):
            entry = chosen[role]
            width = entry["w"] * entry["m"]
            return self.lookup(corner_name, role, current, width)

        pair = op("pair")
        tail = op("tail", self.current["tail"] * corner["iref_scale"])
        drops = {role: self.switch_drop(role, corner_name, side) for role in ("pair_chopper", "load_chopper")}
        need = {role: op(role).vdsat + margin for role in ("pair_cascode", "load_cascode", "load", "pair")}
        need["tail"] = tail.vdsat + margin
        # the drain-source voltages that the cascode diodes are meant to set; the tables, drawn 5 um wide,
        # misjudge the narrow diodes by tens of millivolts, so weyr margins simulates the result
        return {"vdd": corner["vdd"], "vgs": pair.vgs, "pair_vds": self.devices["pair"]["vds"],
                "load_vds": self.devices["load"]["vds"], "need": need, "drops": drops,
                "pmos_pair": is_pmos(chosen["pair"]["model"])}

    def place_common_modes(self):
        """vcmi and vcmo on a 10 mV grid that leave the most room at the worst corner for each of the three."""
        stacks = {name: self.stack(name) for name in self.corners}
        vdd = min(stack["vdd"] for stack in stacks.values())
        best = None
        for vcmi_step in range(1, int(vdd * 100)):
            vcmi = vcmi_step / 100
            for vcmo_step in range(1, int(vdd * 100)):
                vcmo = vcmo_step / 100
                least = min(min(self.rooms(stacks[name], vcmi, vcmo).values()) for name in self.corners)
                if best is None or least > best[0] + 1e-12:
                    best = (least, vcmi, vcmo)
        # a negative room is reported, not refused: weyr margins simulates the stack and is the check
        least, self.vcmi, self.vcmo = best
        self.output_room = least
        tolerance = {name: min(self.rooms(stacks[name], self.vcmi, self.vcmo)[key] for key in ("tail", "pair side"))
                     for name in self.corners}
        worst = min(tolerance, key=lambda name: (tolerance[name], list(tolerance).index(name)))
        rooms = self.rooms(stacks[worst], self.vcmi, self.vcmo)
        side = "tail" if rooms["tail"] <= rooms["pair side"] else "pair side"
        self.tolerance = {"corner": worst, "volts": tolerance[worst], "per_corner": tolerance, "side": side,
                          "toward": input_toward(side, stacks[worst]["pmos_pair"])}

    def rooms(self, s, vcmi, vcmo):
        need, drops = s["need"], s["drops"]
        swing = self.limits["swing_v"]
        fixed = {"pair": s["pair_vds"] - need["pair"], "load": s["load_vds"] - need["load"]}
        if s["pmos_pair"]:
            tail_node = vcmi + s["vgs"]
            top = tail_node - s["pair_vds"] - drops["pair_chopper"] - need["pair_cascode"]
            bottom = s["load_vds"] + drops["load_chopper"] + need["load_cascode"]
            return {"tail": s["vdd"] - tail_node - need["tail"], "pair side": top - vcmo - swing,
                    "load side": vcmo - swing - bottom, **fixed}
        tail_node = vcmi - s["vgs"]
        bottom = tail_node + s["pair_vds"] + drops["pair_chopper"] + need["pair_cascode"]
        top = s["vdd"] - s["load_vds"] - drops["load_chopper"] - need["load_cascode"]
        return {"tail": tail_node - need["tail"], "pair side": vcmo - swing - bottom, "load side": top - vcmo - swing,
                **fixed}

def input_toward(side, pmos_pair):
    """The input common-mode shift that uses the room of the tail or of the pair's side.

    The summing nodes move against the input's common mode, and the tail node follows them: a PMOS pair's
    tail loses room as they rise, an NMOS pair's as they fall, and the pair's side the other way.
    """
    if side not in ("tail", "pair side"):
        raise WeyrError(f"no input common-mode room is named {side!r}")
    return "down" if (side == "tail") == pmos_pair else "up"


def _bare(kit, model_name):
    return model_name.removeprefix(kit.prefix)


def figures(kit_name, ota, bias, network, corner, table, given):
    """Predicted gain, GBW of the ac testbench, noise and settling of the OTA at one corner.

    ota maps the point's device names to model, w, l and m; bias holds ibias_ua, vcmi and vcmo; network holds
    the unit counts and unit_ff.
    """
    kit = find_kit(kit_name)
    devices = given["devices"]
    names = roles(ota["pair"]["model"])
    pmos_pair = names["pair_cascode"] == "pcas"
    ibias = bias["ibias_ua"] * 1e-6 * corner["iref_scale"]
    per_finger = ibias / ota["reference"]["m"]
    branch = per_finger * ota["bias_source"]["m"]
    side = (per_finger * ota["tail"]["m"] - branch) / 2

    def op(role, key, vds=None, current=side):
        entry = ota[key]
        width = entry["w"] * entry["m"]
        device = devices[role]
        vds = device.get("vds", 0.2) if vds is None else vds
        found = at_current(table, table_model(kit, _bare(kit, entry["model"])), entry["l"], current / width,
                           vds, device.get("vsb", 0))
        return found, width

    def diode(role, key):
        found, _ = op(role, key, 0.6, mirror)
        return op(role, key, found.vgs, mirror)[0]

    # the cascode diodes set the pair's and the loads' drain-source voltages, less the cascodes' own vgs
    pair, pair_w = op("pair", "pair")
    load, load_w = op("load", "load")
    tail = ota["tail"]
    mirror = mirrored(table, table_model(kit, _bare(kit, tail["model"])), tail["l"], tail["w"], per_finger,
                      ota["bias_source"]["m"], corner["vdd"] - load.vgs)
    upper, upper_w = op("pair_cascode", names["pair_cascode"])
    lower, lower_w = op("load_cascode", names["load_cascode"])
    pair_vds = max(0.05, diode("pcas_diode" if pmos_pair else "ncas_diode",
                               "pcas_diode" if pmos_pair else "ncas_diode").vgs - upper.vgs)
    load_vds = max(0.05, diode("ncas_diode" if pmos_pair else "pcas_diode",
                               "ncas_diode" if pmos_pair else "pcas_diode").vgs - lower.vgs)
    if pmos_pair:
        tail_node = bias["vcmi"] + pair.vgs
        upper_vds = tail_node - pair_vds - bias["vcmo"]
        lower_vds = bias["vcmo"] - load_vds
    else:
        tail_node = bias["vcmi"] - pair.vgs
        upper_vds = bias["vcmo"] - tail_node - pair_vds
        lower_vds = corner["vdd"] - load_vds - bias["vcmo"]
    pair, pair_w = op("pair", "pair", pair_vds)
    upper, upper_w = op("pair_cascode", names["pair_cascode"], max(0.05, upper_vds))
    lower, lower_w = op("load_cascode", names["load_cascode"], max(0.05, lower_vds))
    load, load_w = op("load", "load", load_vds)

    def channel(role, key):
        entry = ota[key]
        model_name = _bare(kit, entry["model"])
        if model_name not in kit.table_devices:
            # in series with a cascode's source its few hundred ohms change the gain by well under 1%
            return 0.0
        node = devices[role].get("vsb", 0.0)
        found = table.at(model_name, entry["l"], corner["vdd"] - node, 0.0, node)
        return 1.0 / (found.gds_w * entry["w"] * entry["m"])

    gm_in = pair.gm_w * pair_w
    ro_in = 1 / (pair.gds_w * pair_w)
    ro_up = 1 / (upper.gds_w * upper_w)
    ro_load = 1 / (load.gds_w * load_w)
    ro_low = 1 / (lower.gds_w * lower_w)
    up = ro_up + (ro_in + channel("pair_chopper", names["pair_chopper"])) * (1 + (upper.gm_w + upper.gmb_w) * upper_w * ro_up)
    down = ro_low + (ro_load + channel("load_chopper", names["load_chopper"])) * (
        1 + (lower.gm_w + lower.gmb_w) * lower_w * ro_low)
    rout = up * down / (up + down)
    cout = upper.cdd_w * upper_w + lower.cdd_w * lower_w
    unit = network["unit_ff"] * 1e-15
    cia = network["cia_units"] * unit
    frequency = given["noise_frequency_hz"]
    noise = math.sqrt(2 * (pair.drain_noise(pair_w, frequency) + load.drain_noise(load_w, frequency))) / gm_in
    return {
        "side_ua": side * 1e6, "gm_ms": gm_in * 1e3, "gm_id": pair.gm_id, "vgs": pair.vgs,
        "dc_gain_db": 20 * math.log10(gm_in * rout), "rout_mohm": rout / 1e6,
        "gbw_hz": gm_in / (2 * math.pi * (corner["cload"] + cout + cia)), "cout_ff": cout * 1e15,
        "cgg_ff": pair.cgg_w * pair_w * 1e15, "noise_nv": noise * 1e9, "gm_load_ratio": load.gm_w * load_w / gm_in,
        "pair_vds": pair_vds, "load_vds": load_vds, "upper_vds": upper_vds, "lower_vds": lower_vds,
    }


def point_devices(kit, point):
    """The devices of a loaded design point with the kit's prefix taken off the models."""
    return {name: dict(entry, model=_bare(kit, entry["model"])) for name, entry in point["ota"].items()}


def predict_figures(kit_name, point, corner_name="tt", system=None, build=None, limits=None):
    """Gain and GBW of the ac testbench that the tables predict for a design point."""
    kit = find_kit(kit_name)
    given = inputs(kit_name, system)
    corner = next((c for c in corners(kit_name, limits) if c["name"] == corner_name), None)
    if corner is None:
        raise WeyrError(f"{kit.name}: no corner {corner_name}")
    if not point.get("network"):
        raise WeyrError(f"{point.get('source', kit.name)}: the design point has no [network] table")
    table = gmid.load(kit_name, corner_name, build)
    result = figures(kit_name, point_devices(kit, point), point["bias"], point["network"], corner, table, given)
    return {"dc_gain_db": result["dc_gain_db"], "gbw_hz": result["gbw_hz"]}


def _ota(sizing):
    names = roles(sizing.chosen["pair"]["model"])
    ota = {}
    for role, entry in sizing.chosen.items():
        ota[names.get(role, role)] = entry
    return ota


def network_table(sizing):
    units = sizing.network_units()
    extra = sizing.given["cp_extra_ff"]
    return dict(units, unit_ff=round(sizing.unit.capacitance * 1e15, 3), unit_side_um=sizing.unit.side,
                cp_ff=round(extra, 1), cp_ota_ff=round(sizing.noise["network"].cp * 1e15 - extra, 1))


def corner_figures(sizing):
    ota = _ota(sizing)
    network = network_table(sizing)
    result = {}
    for name, corner in sizing.corners.items():
        bias = {"ibias_ua": sizing.given["ibias_ua"], "vcmi": sizing.vcmi, "vcmo": sizing.vcmo}
        figures_at = figures(sizing.kit.name, ota, bias, network, corner, sizing.tables[name], sizing.given)
        scale = sizing.passives.density[corner["cap"]] / sizing.passives.density["typical"]
        net = sizing.network(sizing.unit.capacitance, name, figures_at["cgg_ff"] * 1e-15, figures_at["cout_ff"] * 1e-15)
        beta, load = net.exponential()
        tau = load / (beta * figures_at["gm_ms"] * 1e-3)
        figures_at["beta"] = beta
        figures_at["cl_pf"] = load * 1e12
        figures_at["settle_ns"] = sizing.given["slew_ns"] + sizing.given["switch_ns"] + tau * math.log(
            1 / sizing.given["settle_error"]) * 1e9
        figures_at["cap_scale"] = scale
        result[name] = figures_at
    return result


def offset_sigma(sizing):
    """Input-referred offset sigma of the pair and the loads, from the kits' threshold mismatch."""
    pair, load = sizing.chosen["pair"], sizing.chosen["load"]
    terms = {}
    for role, entry in (("pair", pair), ("load", load)):
        area = entry["w"] * entry["l"] * entry["m"]
        terms[role] = VTH_MATCH[entry["model"]] / math.sqrt(area)
    ratio = sizing.noise["ratio"]
    device = math.hypot(terms["pair"], terms["load"] * ratio)
    return {"pair_mv": terms["pair"], "load_mv": terms["load"], "ratio": ratio, "sigma_mv": math.sqrt(2) * device}


def load_noise(sizing):
    """In-band noise of the two loads referred to the input, uV rms, without and with the load chopper."""
    low, high = sizing.given["band_low_hz"], sizing.given["band_high_hz"]
    side = sizing.current["side"]
    pair, load = sizing.chosen["pair"], sizing.chosen["load"]
    pair_w, load_w = pair["w"] * pair["m"], load["w"] * load["m"]
    gm_in = sizing.lookup("tt", "pair", side, pair_w).gm_w * pair_w
    op = sizing.lookup("tt", "load", side, load_w)
    white = op.sth_w * load_w * (high - low)
    if abs(op.ef - 1) < 1e-6:
        flicker = op.sfl_w * load_w * math.log(high / low)
    else:
        flicker = op.sfl_w * load_w * (high ** (1 - op.ef) - low ** (1 - op.ef)) / (1 - op.ef)
    # the chopper at the load drains moves the flicker part to odd multiples of the chopping frequency
    return {"unchopped_uv": math.sqrt(2 * (white + flicker)) / gm_in * 1e6,
            "chopped_uv": math.sqrt(2 * white) / gm_in * 1e6}


def pair_types(sizing):
    """Input-referred noise at the noise frequency of a pair of each type at the chosen L, current and gm/ID."""
    side = sizing.current["side"]
    pair = sizing.devices["pair"]
    table = sizing.tables["tt"]
    chosen = sizing.chosen["pair"]
    width = chosen["w"] * chosen["m"]
    gm_id = sizing.lookup("tt", "pair", side, width).gm_id
    frequency = sizing.given["noise_frequency_hz"]
    result = {}
    for name in sizing.kit.table_devices:
        # a type that cannot reach the pair's gm/ID is compared at the highest gm/ID it reaches
        curve = table.along_vgs(name, pair["l"], pair["vds"], pair.get("vsb", 0))
        reached = min(gm_id, max(point.gm_id for point in curve) * (1 - 1e-6))
        bias = table.at_gm_id(name, pair["l"], reached, pair["vds"], pair.get("vsb", 0))
        device_w = side / bias.id_w
        result[name] = {"gm_id": reached, "width": device_w,
                        "noise_nv": math.sqrt(2) * bias.input_noise(device_w, frequency) * 1e9}
    return gm_id, result


def checks(sizing, per_corner, offset):
    """Misses of the budgets that the specification and design/system.toml set."""
    misses = []
    supply = sizing.current["supply_tt"] * max(c["iref_scale"] for c in sizing.corners.values())
    if supply > sizing.rows["supply_current"]["max"] * 1e-6:
        misses.append(f"supply current {supply * 1e6:.1f} uA above {sizing.rows['supply_current']['max']:g} uA")
    limit = sizing.rows["input_noise"]["max"]
    name, worst = pick_worst({corner: figures_at["noise_nv"] for corner, figures_at in per_corner.items()})
    if worst > limit:
        misses.append(f"input noise {worst:.2f} nV/rtHz at {name} above {limit:g} nV/rtHz")
    if offset["sigma_mv"] > sizing.given["offset_sigma_mv"]:
        misses.append(f"offset sigma {offset['sigma_mv']:.2f} mV above {sizing.given['offset_sigma_mv']:g} mV")
    gain = sizing.rows["dc_gain"]["min"]
    name, least = min(((figures_at["dc_gain_db"], corner) for corner, figures_at in per_corner.items()))[::-1]
    if least < gain:
        misses.append(f"predicted gain {least:.1f} dB at {name} below {gain:g} dB")
    settle = sizing.rows["settling"]["max"]
    name, slowest = pick_worst({corner: figures_at["settle_ns"] for corner, figures_at in per_corner.items()})
    if slowest > settle:
        misses.append(f"predicted settling {slowest:.1f} ns at {name} above {settle:g} ns")
    return misses


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        return f"{value:.6g}" if "e" in f"{value:.6g}" or "." in f"{value:.6g}" else f"{value:.1f}"
    return str(value)


def point_text(sizing):
    ota = _ota(sizing)
    lines = [
        f"# {sizing.kit.name} design point of the OTA and its capacitors, written by weyr size from",
        "# design/system.toml and the gm/ID tables. Change design/system.toml and run weyr size, never this file.",
        f'kit = "{sizing.kit.name}"',
        "",
        "[bias]",
        f"ibias_ua = {_value(sizing.given['ibias_ua'])}",
        f"vcmi = {_value(sizing.vcmi)}",
        f"vcmo = {_value(sizing.vcmo)}",
        f"vrefp = {_value(sizing.loop.vrefp)}",
        f"vrefn = {_value(sizing.loop.vrefn)}",
        "# differential peak of the input, and how far its common mode may leave (vrefp + vrefn)/2, negative where",
        "# the stack has no room; input_cm_toward is the shift that meets the least room",
        f"full_scale = {_value(round(sizing.scale.value, 6))}",
        f"input_cm_tolerance = {_value(round(sizing.tolerance['volts'], 4))}",
        f'input_cm_toward = "{sizing.tolerance["toward"]}"',
        "",
        "# w and l in um per finger, m fingers in parallel",
    ]
    order = ("pair", "tail", "reference", "bias_source", "cm_replica", "ncas_diode", "pcas_diode", "pcas", "ncas",
             "load", "pchop", "nchop")
    for name in order:
        entry = ota[name]
        lines += [f"[ota.{name}]", f'model = "{entry["model"]}"', f"w = {_value(float(entry['w']))}",
                  f"l = {_value(float(entry['l']))}", f"m = {entry['m']}", ""]
    pair = sizing.devices["pair"]
    lines += ["[layout.pair]", f"rows = {pair['rows']}", f"dummies = {pair.get('dummies', 1)}", ""]
    lines += ["# MIM units of one size: Cs, Cia and Ck per side, and the CMFB's Cc and Cr. cp_ff is counted on the",
              "# summing node and cp_ota_ff (the pair's gates) beyond the input chopper, as the sizing takes them", "[network]"]
    for key, value in network_table(sizing).items():
        lines.append(f"{key} = {_value(value)}")
    _, elements = trim_section(sizing)
    lines += ["# trim of Cia: a binary array of the smallest MIM square behind a bridge of whole elements",
              f"trim_bits = {sizing.given['trim_bits']}", f"trim_bridge = {elements['bridge_elements']}",
              f"trim_side_um = {_value(elements['side_um'])}", f"trim_element_ff = {_value(round(elements['element_ff'], 3))}", ""]
    lines += ["# switches of the network: an NMOS n, a PMOS p, or both as a transmission gate"]
    for name, entry in sizing.given["switches"].items():
        lines.append(f"[switch.{name}]")
        for side in ("n", "p"):
            if side in entry:
                device = entry[side]
                lines.append(f'{side} = {{model = "{device["model"]}", w = {_value(float(device["w"]))}, '
                             f'l = {_value(float(device["l"]))}, m = {device["m"]}}}')
        lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n"


def tolerance_text(tolerance):
    volts, corner = tolerance["volts"], tolerance["corner"]
    if volts <= 0:
        return f"none: the {tolerance['side']} lacks {abs(volts) * 1e3:.0f} mV at {corner}"
    return (f"+-{volts * 1e3:.0f} mV, set at {corner} by the {tolerance['side']} "
            f"(the input common mode moving {tolerance['toward']})")


def _table(header, rows):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in row_) + " |" for row_ in rows]
    return "\n".join(text) + "\n"


def trim_section(sizing):
    units = sizing.network_units()
    needed = trim(sizing.passives, sizing.unit, units["cia_units"], sizing.given["parasitic_spread_pct"],
                  sizing.given["trim_bits"])
    elements = trim_elements(sizing.passives, units["cia_units"] * sizing.unit.capacitance, needed["range_pct"],
                             sizing.given["trim_bits"])
    return needed, elements


def report_text(sizing, per_corner, offset, noise_band, types, misses):
    kit = sizing.kit.name
    unit = sizing.unit
    units = sizing.network_units()
    trim_figures, elements = trim_section(sizing)
    settle = sizing.settle
    noise = sizing.noise
    parts = [
        f"# Sizing of the {kit} integrator\n",
        "This report is generated by `weyr size` from design/system.toml, the loop model and the gm/ID tables, "
        "together with design/" + kit + "/point.toml. It is rewritten on every run and is not edited by hand.\n\n",
        "## Capacitors\n",
        _table(("Quantity", "Value"), [
            ("full scale from the loop model", f"{sizing.scale.value:.4f} V ({sizing.scale.steps:g} delta)"),
            ("OSR_eff from the loop model's weights", f"{sizing.osr:.1f}"),
            ("SNR target at full scale, 85 C", f"{sizing.given['snr_target_db']:g} dB"),
            ("Cs that the target asks for", f"{sizing.snr_needed_cs * 1e12:.3f} pF"),
            ("times lowered by the settling budget", f"{sizing.lowered}"),
            ("MIM unit", f"{unit.side:g} x {unit.side:g} um, {unit.capacitance * 1e15:.1f} fF ({sizing.passives.mim})"),
            ("Cs, Cia, Ck per side", f"{units['cs_units']}, {units['cia_units']}, {units['ck_units']} units: "
                                     f"{units['cs_units'] * unit.capacitance * 1e12:.3f}, "
                                     f"{units['cia_units'] * unit.capacitance * 1e12:.3f}, "
                                     f"{units['ck_units'] * unit.capacitance * 1e12:.3f} pF"),
            ("Cc, Cr of the CMFB", f"{units['cc_units']}, {units['cr_units']} units"),
            ("kT/C noise per cycle, 4kT/Cs", f"{noise['sampled'] * 1e9:.2f} nV^2"),
            ("OTA noise sampled in phi2", f"{noise['ota'] * 1e9:.2f} nV^2 (gamma {noise['gamma']:.2f}, "
                                          f"gm_load/gm_in {noise['ratio']:.2f}, beta {noise['beta']:.3f}, "
                                          f"CL {noise['cl'] * 1e12:.2f} pF)"),
            ("thermal SNR at full scale", f"{sizing.snr:.1f} dB"),
        ]),
        "\n## Settling at " + sizing.worst + "\n",
        _table(("Quantity", "Value"), [
            ("capacitors scaled by", f"{sizing.passives.density[sizing.corners[sizing.worst]['cap']] / sizing.passives.density['typical']:.3f}"),
            ("Cp: pair Cgg and the summing node's switches and wiring", f"{settle['cp'] * 1e12:.3f} pF"),
            ("feedback factor of the exponential phase", f"{settle['beta']:.3f}"),
            ("load of the exponential phase", f"{settle['load'] * 1e12:.3f} pF"),
            ("time constant for 0.1% in the time left", f"{settle['tau'] * 1e9:.2f} ns"),
            ("gm needed", f"{settle['gm'] * 1e3:.3f} mS (gm/ID {settle['gm_id']:.1f})"),
            ("gm of the sized pair", f"{settle['gm_reached'] * 1e3:.3f} mS"),
        ]),
        "\n## Currents\n",
        _table(("Quantity", "Value"), [
            ("ibias", f"{sizing.current['ibias'] * 1e6:g} uA"),
            ("tail", f"{sizing.current['tail'] * 1e6:.1f} uA ({sizing.current['tail_fingers']} fingers)"),
            ("each input device", f"{sizing.current['side'] * 1e6:.1f} uA"),
            ("supply at tt, and at the largest iref_scale", f"{sizing.current['supply_tt'] * 1e6:.1f} uA, "
             f"{sizing.current['supply_tt'] * 1e6 * max(c['iref_scale'] for c in sizing.corners.values()):.1f} uA"),
        ]),
        "\n## Predicted figures per corner\n",
        "The gain and GBW are those of the ac testbench (the OTA loaded by cload and the exponential phase's network). "
        "Devices that the tables do not hold (the low-threshold devices of SKY130) are looked up in the table of "
        "the regular device of their type.\n\n",
        _table(("Corner", "gm (mS)", "gm/ID", "DC gain (dB)", "GBW (MHz)", "beta", "CL (pF)", "settling (ns)",
                "noise at 1 MHz (nV/rtHz)"),
               [(name, f"{f['gm_ms']:.3f}", f"{f['gm_id']:.1f}", f"{f['dc_gain_db']:.1f}", f"{f['gbw_hz'] / 1e6:.1f}",
                 f"{f['beta']:.3f}", f"{f['cl_pf']:.3f}", f"{f['settle_ns']:.1f}", f"{f['noise_nv']:.2f}")
                for name, f in per_corner.items()]),
        "\n## Offset and noise\n",
        _table(("Quantity", "Value"), [
            ("threshold sigma of one input device", f"{offset['pair_mv']:.2f} mV"),
            ("threshold sigma of one load, referred by gm_load/gm_in", f"{offset['load_mv']:.2f} mV x {offset['ratio']:.2f}"),
            ("input-referred offset sigma", f"{offset['sigma_mv']:.2f} mV (target {sizing.given['offset_sigma_mv']:g} mV)"),
            ("in-band noise of the loads without the load chopper", f"{noise_band['unchopped_uv']:.2f} uV rms"),
            ("in-band noise of the loads with the load chopper", f"{noise_band['chopped_uv']:.2f} uV rms"),
        ]),
        "\n## Input pair\n",
        f"Every tabulated device at L = {sizing.devices['pair']['l']:g} um, the pair's current and its gm/ID of "
        f"{types[0]:.1f} at tt:\n\n",
        _table(("Device", "gm/ID", "width (um)", "input noise at 1 MHz (nV/rtHz)"),
               [(name, f"{v['gm_id']:.1f}", f"{v['width']:.0f}", f"{v['noise_nv']:.2f}") for name, v in types[1].items()]),
        "\n## Switches\n",
        _table(("Switch", "worst corner", "on-resistance (ohm)", "sizing target (ohm)"),
               [(role.replace("_", " "), v["corner"], "not in the tables" if math.isnan(v["ron"]) else f"{v['ron']:.0f}",
                 f"{v['budget']:.0f}") for role, v in sizing.switches.items()]),
        "\nThe on-resistance of both choppers at every corner is measured by `weyr margins`. The switches of the "
        "integrator's network are chosen in design/system.toml and copied into the design point; their "
        "on-resistance is not reported yet.\n",
        "\n## Common modes\n",
        _table(("Quantity", "Value"), [
            ("vcmi", f"{sizing.vcmi:g} V"), ("vcmo", f"{sizing.vcmo:g} V"),
            ("least room of the tail and of both output sides, beyond the swing", f"{sizing.output_room * 1e3:.0f} mV"),
            ("input common-mode tolerance", tolerance_text(sizing.tolerance)),
        ]),
        "\n## Trim of Cia\n",
        f"The trim is a bipolar section of Cia with {trim_figures['codes']} codes. Its range covers three sigma of "
        f"the Ck/Cia ratio of {units['cia_units']} against {units['ck_units']} units "
        f"({trim_figures['sigma_ratio_pct']:.3f}% per sigma from {trim_figures['sigma_unit_pct']:.3f}% per unit) "
        f"and {sizing.given['parasitic_spread_pct']:g}% of Cia for the spread of the parasitics, the trim's own "
        "included.\n\n",
        _table(("Quantity", "Value"), [
            ("range needed", f"+-{trim_figures['range_pct']:.2f}% of Cia"),
            ("step needed for the codes", f"{trim_figures['step_pct']:.3f}% of Cia"),
            ("element", f"{elements['side_um']:g} x {elements['side_um']:g} um, {elements['element_ff']:.2f} fF, "
                        "the kit's smallest MIM square"),
            ("array", ", ".join(str(weight) for weight in elements["weights"]) + " elements, each switched "
                      "between fb and vcmo by trim/trimb"),
            ("bridge to the summing node", f"{elements['bridge_elements']} elements in parallel"),
            ("step built", f"{elements['step_ff']:.2f} fF, {elements['step_pct']:.3f}% of Cia"),
            ("range built", f"+-{elements['span_pct']:.2f}% of Cia about the middle code"),
        ]),
        "\nThe middle code adds " + f"{elements['middle_ff']:.1f} fF to Cia. A copy of the section held at the middle "
        "code is placed in Ck, so that g_U stays 1 + k at the middle code.\n",
        "\n## Result\n",
        ("Every budget is met.\n" if not misses else "".join(f"- {miss}\n" for miss in misses)),
    ]
    text = "".join(parts)
    return re.sub(r"^(#+ .*)\n(?!\n)", r"\1\n\n", text, flags=re.MULTILINE)


def size(kit_name, system=None, build=None, out=None, report=None):
    sizing = Sizing(kit_name, system, build).run()
    per_corner = corner_figures(sizing)
    offset = offset_sigma(sizing)
    noise_band = load_noise(sizing)
    types = pair_types(sizing)
    misses = checks(sizing, per_corner, offset)
    out = Path(out or ROOT / "design" / sizing.kit.name / "point.toml")
    report = Path(report or ROOT / "doc" / f"sizing_{sizing.kit.name}.md")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(point_text(sizing))
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(sizing, per_corner, offset, noise_band, types, misses))
    return sizing, [out, report], misses
