import math
import re
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from . import ROOT, WeyrError, clock, pick_worst, read_toml
from . import gmid, model, switches
from .kits import is_pmos, kit as find_kit
from .point import STARTUP_DEVICE, SWITCHES, switch_devices
from .spec import conditions, corners, design_limits, row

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
    # the simulation model at each capacitor corner: capacitance per area fF/um2, what it adds to a drawn side um,
    # and capacitance per um of the grown perimeter fF/um
    model: dict

    def modelled(self, side, cap="typical"):
        """Capacitance of a drawn square of the side in um at one capacitor corner, fF, as the kit's model gives it."""
        area, grow, perimeter = self.model[cap]
        grown = side + grow
        return area * grown * grown + perimeter * 4 * grown


# The sizing takes a square at its drawn area: cap_mim_m3_1 at camimc of the kit's r+c corner files, cap_cmim at
# cap_carea of cornerCAP.lib. The model that the simulations use grows every side: cap_mim_m3_1 in the combined
# library by sw_cap_mim_dw with sw_cap_mim_ca per area (continuous/parameters_cap_nom, _high and _low), cap_cmim
# by its perimeter term CJSW. The matching coefficients are those of the kits' mismatch models
# (sky130_fd_pr__cap_mim_m3_1, capacitors_mod_mismatch.lib).
PASSIVES = {
    "sky130": Passives("sky130_fd_pr__cap_mim_m3_1", {"typical": 2.00, "high": 2.231, "low": 1.778}, 2.8, 2.0, 0.19,
                       {"typical": (2.00, 0.15, 0.0), "high": (2.23, 0.245, 0.0), "low": (1.78, 0.055, 0.0)}),
    "sg13g2": Passives("cap_cmim", {"typical": 1.5, "wcs": 1.65, "bcs": 1.35}, 1.0, 1.14, 0.04,
                       {"typical": (1.5, 0.0, 0.04), "wcs": (1.65, 0.0, 0.04), "bcs": (1.35, 0.0, 0.04)}),
}

# threshold mismatch of the kits' models, mV um: vth0 slopes of sky130, delvto_mm of sg13g2_moslv_mismatch.lib
VTH_MATCH = {"nfet_01v8": 3.356, "pfet_01v8": 5.856, "sg13_lv_nmos": 3.9, "sg13_lv_pmos": 2.2}

COMMON_KEYS = {
    "slew_ns": 0.0, "switch_ns": 0.0, "settle_error": 1e-9, "step_v": 0.0, "offset_sigma_mv": 0.0,
    "band_low_hz": 0.0, "band_high_hz": 0.0, "noise_frequency_hz": 0.0, "parasitic_spread_pct": 0.0,
    "trim_bits": 1, "gm_id_max": 0.0, "cs_step": 0.0, "supply_margin_ua": 0.0, "ron_fraction": 0.0, "layout_ns": 0.0,
    "layout_gain_db": 0.0, "reset_residual_mv": 0.0, "reset_fraction": 0.0,
}
KIT_KEYS = {
    "snr_target_db": 0.0, "ibias_ua": 0.0, "cp_extra_ff": 0.0, "cout_extra_ff": 0.0, "cmfb_units_max": 1,
    "tail_finger_multiple": 1, "mim_side_step": 0.0,
}
NEEDED = {
    "pair": ("l", "w", "rows", "vds"), "tail": ("l", "w", "vds"), "reference": ("m",), "bias_source": ("m",),
    "load": ("l", "vds", "gm_ratio"), "pair_cascode": ("l", "w", "gm_id", "vds"),
    "load_cascode": ("l", "w", "gm_id", "vds"), "pair_chopper": ("l", "w"), "load_chopper": ("l", "w"),
    "branch_sink": ("m",), "pcas_diode": ("l",), "ncas_diode": ("l",),
}
# keys of a device that the sizing sets itself
DERIVED = {"load": ("w", "m"), "branch_sink": ("model", "w", "l")}
# given whole on a kit whose OTA has one
STARTUP_KEYS = ("model", "w", "l", "m")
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
        # the sink is built of the load's finger, so only its count is given
        if key == "branch_sink" and "model" not in entry:
            device = {}
        elif entry.get("model") not in kit.models:
            raise WeyrError(f"{where}.{key}: model = {entry.get('model')!r} is not one of {', '.join(kit.models)}")
        else:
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

def at_current(table, device, length, current_w, vds, vsb, width=None):
    """The device at the gate voltage that gives the asked current per um of a finger width um wide."""
    curves = table.curves(device, length, vds, vsb, width=width)
    vgs_axis = table.axes["vgs"]
    currents = curves["id"]
    if not currents[0] < current_w < currents[-1]:
        raise WeyrError(f"{table.path}: {device} at L = {length:g} um cannot carry {current_w * 1e6:.3g} uA/um "
                        f"at VDS = {vds:g} V (range {currents[0] * 1e6:.3g} to {currents[-1] * 1e6:.3g})")
    vgs = brentq(lambda value: table.at(device, length, value, vds, vsb, width=width).id_w - current_w,
                 vgs_axis[0], vgs_axis[-1], xtol=1e-6)
    return table.at(device, length, vgs, vds, vsb, width=width)


def mirrored(table, model_name, length, width, reference_current, count, drain):
    """Current of count fingers of a mirror whose reference finger carries reference_current as a diode.

    The bias sources' drains sit far from the reference's, so channel-length modulation moves their
    current by tens of percent on SG13G2.
    """
    vds = 0.5
    for _ in range(3):
        vds = at_current(table, model_name, length, reference_current / width, vds, 0.0, width).vgs
    return table.at(model_name, length, vds, drain, 0.0, width=width).id_w * width * count


def fingers(width, finger_w, multiple):
    return max(multiple, math.ceil(width / finger_w / multiple - 1e-9) * multiple)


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

    def __init__(self, kit_name, system=None, build=None, limits=None, cmfb_units=1, replica=1, tables=None):
        self.kit = find_kit(kit_name)
        self.given = inputs(kit_name, system)
        self.limits = design_limits(kit_name, system)
        self.loop = model.read(kit_name, system)
        # the corners of the specification and the crossings of the range, which only the rooms look at
        self.conditions = {entry["name"]: entry for entry in conditions(kit_name, system, limits)}
        self.corners = {name: entry for name, entry in self.conditions.items() if entry["corner"]}
        if tables is None:
            loaded = {}
            for entry in self.conditions.values():
                if entry["table"] not in loaded:
                    loaded[entry["table"]] = gmid.load(kit_name, entry["table"], build)
            tables = {name: loaded[entry["table"]] for name, entry in self.conditions.items()}
        self.tables = tables
        self.cmfb_units = cmfb_units
        self.replica = replica
        self.chosen = {}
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
        for name, keys in DERIVED.items():
            for key in keys:
                if key in self.devices[name]:
                    raise WeyrError(f"{where}.{name}: {key} is set by the sizing and cannot be given")
        if self.kit.startup:
            if STARTUP_DEVICE not in self.devices:
                raise WeyrError(f"{where}: device {STARTUP_DEVICE} is missing")
            for key in STARTUP_KEYS:
                if key not in self.devices[STARTUP_DEVICE]:
                    raise WeyrError(f"{where}.{STARTUP_DEVICE}: {key} is missing")
        elif STARTUP_DEVICE in self.devices:
            raise WeyrError(f"{where}.{STARTUP_DEVICE}: the {self.kit.name} OTA has no start-up device")

    def lookup(self, corner, role, current, width, vds=None, vsb=None, finger=None):
        """A device of the role at the current over width um in all, at its own finger width."""
        device = self.devices[role]
        table = self.tables[corner]
        vds = device.get("vds", 0.2) if vds is None else vds
        vsb = device.get("vsb", 0) if vsb is None else vsb
        finger = self.finger(role) if finger is None else finger
        return at_current(table, table_model(self.kit, device["model"]), device["l"], current / width, vds, vsb,
                          finger)

    def settle_target(self):
        """The settling row less the time kept for the integrator's layout."""
        return self.rows["settling"]["max"] - self.given["layout_ns"]

    def finger(self, role):
        if role in self.chosen:
            return self.chosen[role]["w"]
        if "w" not in self.devices[role]:
            raise WeyrError(f"{self.kit.name}: the finger width of the {role} is not chosen yet")
        return self.devices[role]["w"]

    def axis_width(self, model_name, width):
        """The tabulated finger width nearest to width, or width itself where one width stands for all."""
        table = self.tables["tt"]
        name = table_model(self.kit, model_name)
        axis = table.widths[name]
        if table.any_width:
            return _round_width(width)
        return float(min(axis, key=lambda value: (abs(math.log(value / width)), value)))

    # currents

    def currents(self):
        """Branch currents at tt; every load finger carries the current of one finger of the tail's mirror."""
        ibias = self.given["ibias_ua"] * 1e-6
        per_finger = ibias / self.devices["reference"]["m"]
        branch = per_finger * self.devices["bias_source"]["m"]
        source = per_finger * self.replica
        sink = self.devices["branch_sink"]["m"]
        spread = max(corner["iref_scale"] for corner in self.corners.values())
        budget = self.rows["supply_current"]["max"] * 1e-6 / spread - self.given["supply_margin_ua"] * 1e-6

        # ibias, the cascode diode's source and the replica's source from the rail; the sink's branch hangs
        # from the tail, and what is left of the tail splits into whole load fingers on each side
        left = budget - ibias - branch - source
        multiple = self.given["tail_finger_multiple"]
        tail_fingers = int(left / per_finger // multiple * multiple)
        while tail_fingers >= multiple and (tail_fingers - sink) % 2:
            tail_fingers -= multiple
        if tail_fingers - sink < 2:
            raise WeyrError(f"{self.kit.name}: the supply limit leaves no tail current after the bias branches "
                            f"that splits into whole load fingers")
        tail = tail_fingers * per_finger
        self.current = {
            "ibias": ibias, "branch": branch, "source": source, "sink": sink * per_finger, "finger": per_finger,
            "tail": tail, "tail_fingers": tail_fingers, "load_fingers": (tail_fingers - sink) // 2,
            "side": (tail_fingers - sink) / 2 * per_finger, "supply_tt": ibias + branch + source + tail,
            "budget": budget, "spare": budget - (ibias + branch + source + tail),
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
                "cc_units": self.cmfb_units, "cr_units": self.cmfb_units}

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
                              device.get("vds", 0.2), device.get("vsb", 0), width=device["w"])
        return self.fingered(role, current / bias.id_w)

    def switch_resistance(self, role, width, names=None):
        """On-resistance of a chopper switch at every corner, or at the named conditions, from the channel
        conductance at VDS = 0."""
        device = self.devices[role]
        node = device.get("vsb", 0.0)
        values = {}
        for name in names or self.corners:
            corner = self.conditions[name]
            table = self.tables[name]
            # the switch passes a node that many volts from its own rail, and its gate is driven to the other rail
            vgs = corner["vdd"] - node
            bias = table.at(table_model(self.kit, device["model"]), device["l"], vgs, 0.0, node, width=device["w"])
            values[name] = 1.0 / (bias.gds_w * width)
        return values

    def switch_drop(self, role, corner_name, current):
        """Drop over a conducting switch; a switch outside the tables is taken at its sizing target."""
        entry = self.chosen[role]
        if entry["model"] in self.kit.table_devices:
            return self.switch_resistance(role, entry["w"] * entry["m"], [corner_name])[corner_name] * current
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
            gm, beta, load, tau = settling_gm(network, self.settle_target(), self.given["slew_ns"],
                                              self.given["switch_ns"], self.given["settle_error"])
            gm_id = gm / side
            if gm_id > self.given["gm_id_max"]:
                return None, {"gm": gm, "gm_id": gm_id, "beta": beta, "load": load, "tau": tau}
            try:
                bias = table.at_gm_id(name, pair["l"], gm_id, pair["vds"], pair.get("vsb", 0), width=pair["w"])
            except WeyrError:
                return None, {"gm": gm, "gm_id": gm_id, "beta": beta, "load": load, "tau": tau}
            new = self.fingered("pair", side / bias.id_w)
            width = new["w"] * new["m"]
            op = at_current(table, name, pair["l"], side / width, pair["vds"], pair.get("vsb", 0), pair["w"])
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

    def size_diode(self, role, cascode, below, chosen, fingers):
        """The diode that biases a cascode's gate, sized so that the device below the cascode gets its VDS.

        Each of its fingers carries the current of one bias source finger.
        """
        device = self.devices[role]
        entry = chosen[cascode]
        width = entry["w"] * entry["m"]
        gate = self.lookup("tt", cascode, self.current["side"], width).vgs + self.devices[below]["vds"]
        table = self.tables["tt"]
        current = self.branch_current(chosen) / self.devices["bias_source"]["m"]
        # a narrow diode is lengthened until it is at least 1 um wide
        name = table_model(self.kit, device["model"])
        lengths = [device["l"]] + [float(value) for value in table.lengths[name] if value > device["l"]]
        for length in lengths:
            found = table.at(name, length, gate, gate, device.get("vsb", 0), width=device.get("w"))
            width = current / found.id_w
            if width >= DIODE_WIDTH:
                break
        return {"model": device["model"], "w": _round_width(width), "l": length, "m": fingers}

    def size_load(self, chosen):
        """Loads of whole fingers that each carry one tail finger's current, at the gm/ID of the asked gm.

        The finger is the tabulated width nearest to the width that gm/ID asks, so that the CMFB's replica,
        built of the same finger, is looked up where it is drawn.
        """
        side = self.current["side"]
        count = self.current["load_fingers"]
        pair = chosen["pair"]
        width = pair["w"] * pair["m"]
        gm_in = self.lookup("tt", "pair", side, width).gm_w * width
        device = self.devices["load"]
        gm_id = device["gm_ratio"] * gm_in / side
        table = self.tables["tt"]
        name = table_model(self.kit, device["model"])
        finger = float(max(table.widths[name]))
        for _ in range(10):
            bias = table.at_gm_id(name, device["l"], gm_id, device["vds"], device.get("vsb", 0), width=finger)
            new = self.axis_width(device["model"], side / bias.id_w / count)
            if new == finger:
                break
            finger = new
        return {"model": device["model"], "w": finger, "l": device["l"], "m": count}

    def reference_branch(self, chosen, tail_diode):
        """The CMFB's reference: the replica of the load's finger, its source, cascode and level shift, and the
        sink of the tail-side diode's branch, all of whole fingers of devices already chosen."""
        load, tail, diode = chosen["load"], chosen["tail"], chosen[tail_diode]
        sink = self.devices["branch_sink"]["m"]
        per_diode_finger, spare = divmod(diode["m"] * self.replica, sink)
        if spare:
            raise WeyrError(f"{self.kit.name}: the {tail_diode} has {diode['m']} fingers for a sink of {sink}, so "
                            f"{self.replica} replica fingers find no whole number of level fingers")
        # the replica's cascode at the load cascode's current density, so that the two drains sit alike
        cascode = chosen["load_cascode"]
        width = cascode["w"] * self.replica * self.current["finger"] / (self.current["side"] / cascode["m"])
        count = max(1, math.ceil(width / cascode["w"] - 1e-9))
        chosen["cm_source"] = dict(tail, m=self.replica)
        chosen["cm_level"] = dict(diode, m=per_diode_finger)
        chosen["cm_cascode"] = dict(cascode, w=self.axis_width(cascode["model"], width / count), m=count)
        chosen["cm_replica"] = dict(load, m=self.replica)
        chosen["branch_sink"] = dict(load, m=sink)

    def run(self):
        self.currents()
        side = self.current["side"]
        self.chosen = chosen = {}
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
        # each pair that settles changes gamma and the load ratio, and the search starts again from the SNR's Cs
        for _ in range(200):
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
        pmos_pair = roles(chosen["pair"]["model"])["pair_cascode"] == "pcas"
        sides = {"pcas_diode": ("pair_cascode", "pair") if pmos_pair else ("load_cascode", "load"),
                 "ncas_diode": ("load_cascode", "load") if pmos_pair else ("pair_cascode", "pair")}
        # the diode on the pair's side hangs from the tail and carries the sink's fingers
        tail_diode = "pcas_diode" if pmos_pair else "ncas_diode"
        sink = self.devices["branch_sink"]["m"]
        for role, (cascode, below) in sides.items():
            device = self.devices[role]
            fingers = sink if role == tail_diode else self.devices["bias_source"]["m"]
            if "w" in device and "m" in device:
                chosen[role] = {key: device[key] for key in ("model", "w", "l", "m")}
                if role == tail_diode and device["m"] % sink:
                    raise WeyrError(f"{self.given['path']} [size.{self.kit.name}].{role}: m = {device['m']} is "
                                    f"not a whole number of fingers for each of the sink's {sink}")
            else:
                chosen[role] = self.size_diode(role, cascode, below, chosen, fingers)
        self.tail_diode = tail_diode
        self.reference_branch(chosen, tail_diode)
        if self.kit.startup:
            chosen[STARTUP_DEVICE] = {key: self.devices[STARTUP_DEVICE][key] for key in STARTUP_KEYS}
        self.place_common_modes()
        self.reference = self.cm_reference()
        self.startup = self.startup_margin() if self.kit.startup else None
        return self

    # common modes

    def stack(self, corner_name):
        """Node voltages and the room each device needs at one corner or crossing, from the chosen devices."""
        corner = self.conditions[corner_name]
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

        # A diode given whole sets its side's drain-source voltage here, as its gate-source voltage less its
        # cascode's and the chopper's drop; a diode that the sizing sized gives the asked one at tt. The tail-side
        # diode carries the sink's fingers, the other the bias source's
        load_diode = "ncas_diode" if self.tail_diode == "pcas_diode" else "pcas_diode"
        finger = self.current["finger"] * corner["iref_scale"]
        currents = {self.tail_diode: chosen["branch_sink"]["m"] * finger,
                    load_diode: self.current["branch"] * corner["iref_scale"]}

        def drain_source(diode, cascode, chopper, below):
            if not all(key in self.devices[diode] for key in ("w", "m")):
                return self.devices[below]["vds"]
            gate = self.diode_vgs(corner_name, diode, currents[diode], chosen[diode])
            return gate - op(cascode).vgs - drops[chopper]

        pair_vds = drain_source(self.tail_diode, "pair_cascode", "pair_chopper", "pair")
        load_vds = drain_source(load_diode, "load_cascode", "load_chopper", "load")
        return {"vdd": corner["vdd"], "vgs": pair.vgs, "pair_vds": pair_vds, "load_vds": load_vds, "need": need,
                "drops": drops, "pmos_pair": is_pmos(chosen["pair"]["model"])}

    def place_common_modes(self):
        """vcmi and vcmo on a 10 mV grid that leave the most room for each of the three at the worst corner or
        crossing of the range."""
        stacks = {name: self.stack(name) for name in self.conditions}
        vdd = min(stack["vdd"] for stack in stacks.values())
        best = None
        for vcmi_step in range(1, int(vdd * 100)):
            vcmi = vcmi_step / 100
            for vcmo_step in range(1, int(vdd * 100)):
                vcmo = vcmo_step / 100
                least = min(min(self.rooms(stacks[name], vcmi, vcmo).values()) for name in self.conditions)
                if best is None or least > best[0] + 1e-12:
                    best = (least, vcmi, vcmo)
        # a negative room is reported, not refused: weyr margins simulates the stack and is the check
        least, self.vcmi, self.vcmo = best
        self.output_room = least
        self.stacks = stacks
        self.room_table = {name: self.rooms(stacks[name], self.vcmi, self.vcmo) for name in self.conditions}
        tolerance = {name: min(self.room_table[name][key] for key in ("tail", "pair side")) for name in self.conditions}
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

    # the CMFB's reference

    def diode_vgs(self, corner_name, role, current, entry):
        """Gate-source voltage of a diode-connected device of the role carrying current."""
        width = entry["w"] * entry["m"]
        vgs = 0.5
        for _ in range(4):
            vgs = self.lookup(corner_name, role, current, width, vds=vgs, finger=entry["w"]).vgs
        return vgs

    def cm_gap(self, corner_name):
        """vbcm against the gate that the loads need at one corner, both as node voltages.

        The replica's source fingers sit at the tail's drain voltage, so they carry the tail's finger current.
        The replica's drain sits where its cascode copy puts it, which differs from the loads' drain by the
        two cascodes' gate voltages and the load chopper's drop. The sink's fingers share the replica's gate
        at their own drain voltage, and what they take leaves the tail before it splits.
        """
        corner = self.corners[corner_name]
        chosen = self.chosen
        stack = self.stack(corner_name)
        table = self.tables[corner_name]
        tail = chosen["tail"]
        pmos_pair = stack["pmos_pair"]
        tail_node = self.vcmi + stack["vgs"] if pmos_pair else self.vcmi - stack["vgs"]
        tail_vds = corner["vdd"] - tail_node if pmos_pair else tail_node
        finger = mirrored(table, table_model(self.kit, tail["model"]), tail["l"], tail["w"],
                          self.current["finger"] * corner["iref_scale"], 1, tail_vds)

        load, replica, copy = chosen["load"], chosen["cm_replica"], chosen["cm_cascode"]
        cascode = chosen["load_cascode"]
        nominal = (tail["m"] - chosen["branch_sink"]["m"]) / 2 * finger
        cascode_vgs = self.lookup(corner_name, "load_cascode", nominal, cascode["w"] * cascode["m"]).vgs
        copy_vgs = self.lookup(corner_name, "load_cascode", self.replica * finger, copy["w"] * copy["m"],
                               finger=copy["w"]).vgs
        drop = self.switch_drop("load_chopper", corner_name, nominal)
        replica_vds = self.devices["load"]["vds"] + cascode_vgs - copy_vgs + drop
        vbcm = self.lookup(corner_name, "load", self.replica * finger, replica["w"] * replica["m"],
                           vds=replica_vds).vgs

        diode = chosen[self.tail_diode]
        sink_entry = chosen["branch_sink"]
        diode_vgs = self.diode_vgs(corner_name, self.tail_diode, sink_entry["m"] * finger, diode)
        sink_vds = tail_node - diode_vgs if pmos_pair else corner["vdd"] - tail_node - diode_vgs
        sink = table.at(table_model(self.kit, load["model"]), load["l"], vbcm, sink_vds,
                        self.devices["load"].get("vsb", 0), width=load["w"]).id_w * load["w"] * sink_entry["m"]
        side = (tail["m"] * finger - sink) / 2
        needed = self.lookup(corner_name, "load", side, load["w"] * load["m"])
        # as node voltages: an NMOS load's gate rises with its vgs, a PMOS load's falls
        gap = (needed.vgs - vbcm) if not is_pmos(load["model"]) else (vbcm - needed.vgs)
        cgate = 2 * needed.cgg_w * load["w"] * load["m"]
        unit = self.unit.capacitance * self.passives.density[corner["cap"]] / self.passives.density["typical"]
        shared = 2 * (self.cmfb_units + self.cmfb_units) * unit
        return {"finger_ua": finger * 1e6, "vbcm_vgs": vbcm, "needed_vgs": needed.vgs, "gap_mv": gap * 1e3,
                "tail_node": tail_node, "diode_vgs": diode_vgs,
                "replica_vds": replica_vds, "sink_ua": sink * 1e6, "side_ua": side * 1e6, "cgate_pf": cgate * 1e12,
                "shared_pf": shared * 1e12, "divider": shared / (shared + cgate),
                "cc_divider": shared / 2 / (shared / 2 + cgate)}

    def cm_random(self):
        """Three sigma of the random gap at tt, from the kits' threshold mismatch and the finger areas.

        A source finger's threshold moves its current by gm/ID times itself, and the replica turns that into
        a gate voltage by its own gm/ID, so the source's part is scaled by the ratio of the two.
        """
        chosen = self.chosen
        load, tail = chosen["load"], chosen["tail"]
        finger = self.current["finger"]
        source = self.lookup("tt", "tail", finger, tail["w"]).gm_id
        replica = self.lookup("tt", "load", self.replica * finger, load["w"] * self.replica).gm_id
        ratio = source / replica
        per_load = VTH_MATCH[load["model"]] / math.sqrt(load["w"] * load["l"])
        per_tail = VTH_MATCH[tail["model"]] / math.sqrt(tail["w"] * tail["l"])
        terms = {
            "replica": per_load / math.sqrt(self.replica),
            "source": ratio * per_tail / math.sqrt(self.replica),
            "tail": ratio * per_tail / math.sqrt(tail["m"]),
            "loads": per_load / math.sqrt(2 * load["m"]),
        }
        sigma = math.sqrt(sum(value ** 2 for value in terms.values()))
        return {"terms_mv": terms, "ratio": ratio, "sigma_mv": sigma, "three_sigma_mv": 3 * sigma}

    def cm_reference(self):
        """Gap, divider and the output common mode one cycle after reset against the stack's allowance."""
        allowance = {name: min(room["load side"], room["pair side"]) for name, room in self.room_table.items()}
        allowance_corner = min(allowance, key=lambda name: (allowance[name], list(allowance).index(name)))
        random = self.cm_random()
        per_corner = {}
        for name in self.corners:
            gap = self.cm_gap(name)
            factor = 1 / gap["divider"]
            gap["out_cm_mv"] = gap["gap_mv"] * factor
            gap["out_cm_3sigma_mv"] = (abs(gap["gap_mv"]) + random["three_sigma_mv"]) * factor
            per_corner[name] = gap
        worst, out_cm = pick_worst({name: value["out_cm_3sigma_mv"] for name, value in per_corner.items()})
        return {"per_corner": per_corner, "random": random, "worst": worst, "out_cm_mv": out_cm,
                "allowance_mv": allowance[allowance_corner] * 1e3, "allowance_corner": allowance_corner,
                "cmfb_units": self.cmfb_units, "replica": self.replica}

    def startup_margin(self):
        """The start-up device at the biased point of every corner: its gate on the tail-side diode, its source on
        vbcm and its drain on the replica's source, and how far its gate-source voltage lies below its threshold.

        The threshold is read at VSB = 0, which the body effect only raises.
        """
        entry = self.chosen[STARTUP_DEVICE]
        pmos_pair = is_pmos(self.chosen["pair"]["model"])
        pmos_load = is_pmos(self.chosen["load"]["model"])
        result = {}
        for name, gap in self.reference["per_corner"].items():
            vdd = self.corners[name]["vdd"]
            vbcm = vdd - gap["vbcm_vgs"] if pmos_load else gap["vbcm_vgs"]
            gate = gap["tail_node"] - gap["diode_vgs"] if pmos_pair else gap["tail_node"] + gap["diode_vgs"]
            vgs = vbcm - gate if is_pmos(entry["model"]) else gate - vbcm
            drain = abs(gap["tail_node"] - vbcm)
            table = self.tables[name]
            vth = table.at(table_model(self.kit, entry["model"]), entry["l"], 0.0, drain, 0.0, width=entry["w"]).vth
            result[name] = {"gate": gate, "vbcm": vbcm, "vgs": vgs, "vth": abs(vth), "margin_mv": (abs(vth) - vgs) * 1e3}
        worst, least = pick_worst({name: -value["margin_mv"] for name, value in result.items()})
        return {"per_corner": result, "worst": worst, "margin_mv": -least, "floor_mv": self.limits["startup_off_mv"]}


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


def figures(kit_name, ota, bias, network, corner, table, given, tail_drain=True):
    """Predicted gain and GBW of the OTA with the exponential phase's network as its load, and its noise, at one
    corner.

    ota maps the point's device names to model, w, l and m; bias holds ibias_ua, vcmi and vcmo; network holds
    the unit counts, unit_side_um and cp_ff. tail_drain=False leaves each side its share of the tail's fingers at
    the reference's current, as the pair and the switches are sized.
    """
    kit = find_kit(kit_name)
    devices = given["devices"]
    names = roles(ota["pair"]["model"])
    pmos_pair = names["pair_cascode"] == "pcas"
    ibias = bias["ibias_ua"] * 1e-6 * corner["iref_scale"]
    per_finger = ibias / ota["reference"]["m"]
    sink = per_finger * ota["branch_sink"]["m"]
    tail = ota["tail"]
    tail_model = table_model(kit, _bare(kit, tail["model"]))

    def op(role, key, vds=None, current=None, vsb=None):
        entry = ota[key]
        width = entry["w"] * entry["m"]
        device = devices[role]
        vds = device.get("vds", 0.2) if vds is None else vds
        # a node's source-bulk voltage beyond the table's grid is taken at its top: the pair cascode's source lies
        # about 50 mV beyond the SKY130 grid's 0.6 V at ff_cold
        vsb = device.get("vsb", 0) if vsb is None else min(vsb, table.axes["vsb"][-1])
        found = at_current(table, table_model(kit, _bare(kit, entry["model"])), entry["l"],
                           (side if current is None else current) / width, vds, vsb, entry["w"])
        return found, width

    # the tail mirrors the reference at its own drain-source voltage, the supply less the tail node, which sits
    # one source-gate voltage of the pair from vcmi, so each side carries less than its share of the tail's fingers
    side = (per_finger * tail["m"] - sink) / 2
    tail_vds = math.nan
    for _ in range(3 if tail_drain else 0):
        source_gate = op("pair", "pair")[0].vgs
        tail_vds = corner["vdd"] - bias["vcmi"] - source_gate if pmos_pair else bias["vcmi"] - source_gate
        tail_current = mirrored(table, tail_model, tail["l"], tail["w"], per_finger, tail["m"], max(0.05, tail_vds))
        side = (tail_current - sink) / 2

    # the diode on the pair's side carries the sink's fingers, the other one the bias source's
    def diode(role, key, vsb=None):
        current = mirror / ota["bias_source"]["m"] * (ota["branch_sink"]["m"] if key == tail_diode else
                                                      ota["bias_source"]["m"])
        found, _ = op(role, key, 0.6, current, vsb)
        return op(role, key, found.vgs, current, vsb)[0]

    tail_diode = "pcas_diode" if pmos_pair else "ncas_diode"

    # the cascode diodes set the pair's and the loads' drain-source voltages, less the cascodes' own vgs
    pair, pair_w = op("pair", "pair")
    load, load_w = op("load", "load")
    mirror = mirrored(table, tail_model, tail["l"], tail["w"], per_finger, ota["bias_source"]["m"],
                      corner["vdd"] - load.vgs)
    # each chopper drops its channel resistance times the side's current between the cascode and the device
    # below it; a chopper of a device that the tables do not hold is taken in the table of the regular device
    chopper_r = {}
    for role in ("pair_chopper", "load_chopper"):
        entry = ota[names[role]]
        node = devices[role].get("vsb", 0.0)
        found = table.at(table_model(kit, _bare(kit, entry["model"])), entry["l"], corner["vdd"] - node, 0.0, node,
                         width=entry["w"])
        chopper_r[role] = 1.0 / (found.gds_w * entry["w"] * entry["m"])
    lower, lower_w = op("load_cascode", names["load_cascode"])
    load_vds = max(0.05, diode("ncas_diode" if pmos_pair else "pcas_diode",
                               "ncas_diode" if pmos_pair else "pcas_diode").vgs - lower.vgs
                   - side * chopper_r["load_chopper"])
    # the tail-side diode's source sits on the tail node and the pair cascode's on the pair's drain, each with its
    # body on the rail, so both see the source-bulk voltage of their own node
    tail_node = bias["vcmi"] + pair.vgs if pmos_pair else bias["vcmi"] - pair.vgs
    rail_gap = (lambda node: corner["vdd"] - node) if pmos_pair else (lambda node: node)
    drop = side * chopper_r["pair_chopper"]
    pair_vds = devices["pair"]["vds"]
    for _ in range(3):
        cascode_source = tail_node - pair_vds - drop if pmos_pair else tail_node + pair_vds + drop
        upper, upper_w = op("pair_cascode", names["pair_cascode"], vsb=rail_gap(cascode_source))
        pair_vds = max(0.05, diode(tail_diode, tail_diode, rail_gap(tail_node)).vgs - upper.vgs - drop)
    load_drop = side * chopper_r["load_chopper"]
    if pmos_pair:
        upper_vds = tail_node - pair_vds - drop - bias["vcmo"]
        lower_vds = bias["vcmo"] - load_vds - load_drop
    else:
        upper_vds = bias["vcmo"] - tail_node - pair_vds - drop
        lower_vds = corner["vdd"] - load_vds - load_drop - bias["vcmo"]
    cascode_vsb = rail_gap(cascode_source)
    pair, pair_w = op("pair", "pair", pair_vds)
    upper, upper_w = op("pair_cascode", names["pair_cascode"], max(0.05, upper_vds), vsb=cascode_vsb)
    lower, lower_w = op("load_cascode", names["load_cascode"], max(0.05, lower_vds))
    load, load_w = op("load", "load", load_vds)

    def channel(role, key):
        if _bare(kit, ota[key]["model"]) not in kit.table_devices:
            # in series with a cascode's source its few hundred ohms change the gain by well under 1%
            return 0.0
        return chopper_r[role]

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
    cgg = pair.cgg_w * pair_w

    # Above the first pole the outputs are held by their load, the cascode takes the pair's current at its source,
    # 1/(gm + gmb) behind the pair chopper, and the pair's own gds keeps the rest. A chopper of a device that the
    # tables do not hold is taken in the table of the regular device of its type.
    cascode_in = chopper_r["pair_chopper"] + 1 / ((upper.gm_w + upper.gmb_w) * upper_w)
    gm_out = gm_in * ro_in / (ro_in + cascode_in)

    # the load of phi2 in an exponential cycle, with the capacitors as the kit's model gives them at the corner
    passives = PASSIVES[kit.name]
    unit = passives.modelled(network["unit_side_um"], corner["cap"]) * 1e-15
    cp = cgg + network["cp_ff"] * 1e-15
    loaded = Network(cs=network["cs_units"] * unit, cia=network["cia_units"] * unit, ck=network["ck_units"] * unit,
                     cp=cp, cc=(network["cc_units"] + network["cr_units"]) * unit, cload=corner["cload"],
                     cout=cout + given["cout_extra_ff"] * 1e-15)
    beta, cl = loaded.exponential()
    frequency = given["noise_frequency_hz"]
    noise = math.sqrt(2 * (pair.drain_noise(pair_w, frequency) + load.drain_noise(load_w, frequency))) / gm_in
    return {
        "side_ua": side * 1e6, "tail_vds": tail_vds, "gm_ms": gm_in * 1e3, "gm_out_ms": gm_out * 1e3,
        "gm_id": pair.gm_id, "vgs": pair.vgs, "dc_gain_db": 20 * math.log10(gm_in * rout), "rout_mohm": rout / 1e6,
        "gbw_hz": gm_out / (2 * math.pi * cl), "loaded_beta": beta, "loaded_cl_pf": cl * 1e12,
        "unit_model_ff": unit * 1e15, "cout_ff": cout * 1e15, "cgg_ff": cgg * 1e15, "noise_nv": noise * 1e9,
        "gm_load_ratio": load.gm_w * load_w / gm_in,
        "pair_vds": pair_vds, "load_vds": load_vds, "upper_vds": upper_vds, "lower_vds": lower_vds,
    }


def point_devices(kit, point):
    """The devices of a loaded design point with the kit's prefix taken off the models."""
    return {name: dict(entry, model=_bare(kit, entry["model"])) for name, entry in point["ota"].items()}


def predict_figures(kit_name, point, corner_name="tt", system=None, build=None, limits=None):
    """The OTA's DC gain and GBW in phi2 of an exponential cycle that the tables predict for a point at a corner."""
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
        # the sizing's own figures at the nominal branch current, and the prediction at the tail's real one
        figures_at = figures(sizing.kit.name, ota, bias, network, corner, sizing.tables[name], sizing.given, False)
        figures_at["predicted"] = figures(sizing.kit.name, ota, bias, network, corner, sizing.tables[name],
                                          sizing.given)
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
        # each type at its tabulated finger width nearest the pair's; a type that cannot reach the pair's
        # gm/ID is compared at the highest gm/ID it reaches
        finger = sizing.axis_width(name, chosen["w"])
        curve = table.along_vgs(name, pair["l"], pair["vds"], pair.get("vsb", 0), width=finger)
        reached = min(gm_id, max(point.gm_id for point in curve) * (1 - 1e-6))
        bias = table.at_gm_id(name, pair["l"], reached, pair["vds"], pair.get("vsb", 0), width=finger)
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
    kept = sizing.given["layout_gain_db"]
    name, least = least_gain(per_corner)
    if least < gain + kept:
        misses.append(f"predicted gain {least:.2f} dB at {name} below {gain:g} dB and the {kept:g} dB kept for "
                      "the layout")
    settle = sizing.rows["settling"]["max"]
    name, slowest = pick_worst({corner: figures_at["settle_ns"] for corner, figures_at in per_corner.items()})
    if slowest > settle:
        misses.append(f"predicted settling {slowest:.1f} ns at {name} above {settle:g} ns")
    startup = sizing.startup
    if startup and startup["margin_mv"] < startup["floor_mv"]:
        misses.append(f"start-up device {startup['margin_mv']:.0f} mV below its threshold at {startup['worst']}, "
                      f"less than {startup['floor_mv']:g} mV, so it may conduct once the OTA is biased")
    reference = sizing.reference
    if reference["out_cm_mv"] > reference["allowance_mv"]:
        misses.append(f"output common mode one cycle after reset {reference['out_cm_mv']:.0f} mV at "
                      f"{reference['worst']} with three sigma of the reference's random gap, against "
                      f"{allowance_text(reference)}, with up to {sizing.given['cmfb_units_max']} CMFB units")
    return misses


def least_gain(per_corner):
    """The corner with the least predicted gain, at the tail's real current, and that gain."""
    return min(((figures_at["predicted"]["dc_gain_db"], corner) for corner, figures_at in per_corner.items()))[::-1]


def gain_text(sizing, per_corner):
    name, least = least_gain(per_corner)
    return (f"\nThe DC gain must reach the row's {sizing.rows['dc_gain']['min']:g} dB and the "
            f"{sizing.given['layout_gain_db']:g} dB kept for the layout at every corner, and its least is "
            f"{least:.2f} dB at {name}.\n")


def allowance_text(reference):
    if reference["allowance_mv"] <= 0:
        return (f"no allowance (the output sides lack {abs(reference['allowance_mv']):.0f} mV at "
                f"{reference['allowance_corner']})")
    return f"an allowance of {reference['allowance_mv']:.1f} mV ({reference['allowance_corner']})"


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
    order = ("pair", "tail", "reference", "bias_source", "ncas_diode", "pcas_diode", "branch_sink", "cm_source",
             "cm_level", "cm_cascode", "cm_replica", "startup", "pcas", "ncas", "load", "pchop", "nchop")
    for name in order:
        if name not in ota:
            continue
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
    sized = getattr(sizing, "network_switches", None)
    for name, entry in sizing.given["switches"].items():
        entry = sized[name]["entry"] if sized else entry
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


def trim_in_the_model(passives, unit_side, cia_units, elements, bits):
    """Step and range of the built trim with every MIM square as the kit's model gives it at typical.

    An element switched to fb adds C_b C / (C_b + C_array) to Cia, the junctions on the bridge node left out. The
    middle code 2^(bits - 1) sits one step above the middle of the codes, so the range reaches that many steps
    below it and one fewer above, in % of Cia at the middle code.
    """
    element = passives.modelled(elements["side_um"])
    bridge = elements["bridge_elements"] * element
    array = (2 ** bits - 1) * element
    step = bridge * element / (bridge + array)
    middle = 2 ** (bits - 1)
    cia = cia_units * passives.modelled(unit_side) + middle * step
    return {"element_ff": element, "step_ff": step, "step_pct": step / cia * 100, "cia_ff": cia,
            "below_pct": middle * step / cia * 100, "above_pct": (middle - 1) * step / cia * 100}


def trim_reach_text(needed_pct, modelled):
    """Whether the built range reaches the need on both sides of the middle code, in words."""
    reach = min(modelled["below_pct"], modelled["above_pct"])
    if reach < needed_pct:
        side = "above" if modelled["above_pct"] < modelled["below_pct"] else "below"
        return (f"short of the +-{needed_pct:.2f}% needed: {reach:.2f}% {side} the middle code, "
                f"{needed_pct - reach:.2f}% of Cia less")
    return f"covers the +-{needed_pct:.2f}% needed on both sides"


def trim_section(sizing):
    units = sizing.network_units()
    needed = trim(sizing.passives, sizing.unit, units["cia_units"], sizing.given["parasitic_spread_pct"],
                  sizing.given["trim_bits"])
    elements = trim_elements(sizing.passives, units["cia_units"] * sizing.unit.capacitance, needed["range_pct"],
                             sizing.given["trim_bits"])
    return needed, elements


def _unit_text(entry):
    parts = []
    for side in ("n", "p"):
        if side in entry:
            device = entry[side]
            count = f"{device['m']} x " if device["m"] > 1 else ""
            parts.append(f"{side} {count}{device['w']:g}/{device['l']:g}")
    return ", ".join(parts)


def switch_section(sizing):
    sized = getattr(sizing, "network_switches", None)
    if not sized:
        return "\nThe switches of the integrator's network were not measured in this run.\n"
    reset = sizing.reset
    names = list(sizing.corners)
    window = clock.PHASE
    given = sizing.given
    worst, left = pick_worst(reset["residual_mv"])
    rows = []
    for role, entry in sized.items():
        rows.append([role.replace("_", " "), _unit_text(given["switches"][role]), entry["count"],
                     f"{switches.LOAD_NAMES[entry['load']]}, {entry['capacitance'] * 1e15:.0f} fF"]
                    + [f"{entry['per_corner'][name]:.0f}" for name in names]
                    + [f"{entry['tau'] * 1e9:.2f} of {entry['allowed_tau'] * 1e9:.2f} ({entry['corner']})"])
    drop = reset["limits"]["drop"]
    currents = ", ".join(f"{reset['currents'][name] * 1e6:.1f}" for name in names)
    fb = sized["reset_fb"]["per_corner"]
    text = [
        "\n### Network switches\n",
        "Every role of the network is built of copies of the unit that design/system.toml gives, and `weyr size` "
        "takes the fewest copies that meet the role's rule at every corner. The on-resistance is the channel's, "
        "measured by an ngspice operating point of one finger of each device with 1 mV across it at every "
        "voltage that the role passes (build/KIT/switches), and a transmission gate's two devices are taken in "
        "parallel at the same voltage. A role that charges its capacitor in phi1 must reach the settling error "
        f"within the phase ({window * 1e9:.1f} ns), and one in phi2 shares the {given['switch_ns']:g} ns of switch "
        "time in the settling budget with the switches in series with it. The last column gives the time "
        "constant at the corner with the least margin and what the rule allows there.\n\n",
        _table(["Switch", "unit (um)", "copies", "charges"] + [f"R_on {name} (ohm)" for name in names]
               + ["tau of allowed (ns)"], rows),
        "\n### Reset\n",
        f"The reset lasts phi1 of a conversion's first cycle ({window * 1e9:.1f} ns) and must take U from the "
        f"clipped output to within {given['reset_residual_mv']:g} mV. The outputs cannot leave the supply, so "
        "U_clip is taken as the supply at each corner, and the time constant of U may be "
        f"{given['reset_fraction']:g} of window / ln(U_clip / residual). Its model is a half circuit of the "
        "summing node (Cp) and fb (cload, the output drains and Cc) joined by Cia and by Ck behind its switches, "
        "each held by its reset switch, with the OTA's gm driving fb from the summing node in the sense that "
        "opposes the reset, as one chopper state does. The summing-node and fb switches are sized together for "
        "the least width. The fb switches also carry the loads' common-mode current in reset, gm_load times the "
        "gap of vbcm with three sigma of its random part, and their drop must stay within the output allowance "
        "of the CMFB reference. The cmfb switch takes the load gates and both Cc to vbcm within the same time "
        "constant.\n\n",
        _table(("Quantity", "Value"), [
            ("loads' common-mode current in reset per side, " + ", ".join(names), f"{currents} uA"),
            ("drop rule", (f"allowance {sizing.reference['allowance_mv']:.1f} mV, fb switch at most "
                           + ", ".join(f"{drop[name]:.0f}" for name in names) + " ohm") if drop else
             "not applied: the output sides have no allowance left"),
            ("fb switch", ", ".join(f"{fb[name]:.0f}" for name in names) + " ohm"),
            ("U left after the window from U_clip at the model's time constant", f"{left * 1e3:.3g} uV at {worst}"),
        ]),
    ]
    return "".join(text)


def startup_section(sizing):
    startup = sizing.startup
    if not startup:
        return ""
    entry = sizing.chosen[STARTUP_DEVICE]
    return "".join([
        "\n## Start-up\n",
        "vbcm and the tail-side cascode diode's node bias each other through the replica's level shifter and the "
        "diode's sink, so the bias also rests with no current in the tail. The start-up device "
        f"({entry['model']}, {entry['w']:g}/{entry['l']:g} um) joins the replica's source to vbcm with its gate on the diode's node. With the "
        "tail dead that node sits near the supply and the device passes the replica source's current into vbcm. "
        "Once the OTA is biased its gate lies below vbcm and it is off. Node voltages are the sizing's own, and "
        "the threshold is read at VSB = 0, which the body effect only raises. `weyr margins` measures the "
        "same margin at every corner, and the startup testbench ramps the supply.\n\n",
        _table(("Corner", "gate (V)", "vbcm (V)", "vgs (V)", "threshold (V)", "below threshold (mV)"),
               [(name, f"{v['gate']:.3f}", f"{v['vbcm']:.3f}", f"{v['vgs']:.3f}", f"{v['vth']:.3f}",
                 f"{v['margin_mv']:.0f}") for name, v in startup["per_corner"].items()]),
        f"\nThe least margin is {startup['margin_mv']:.0f} mV at {startup['worst']}, against a floor of "
        f"{startup['floor_mv']:g} mV.\n",
    ])


def rooms_section(sizing):
    """The rooms of the stack at every corner and crossing of the range, beyond the saturation floor and the swing."""
    rows = []
    for name, entry in sizing.conditions.items():
        stack, room = sizing.stacks[name], sizing.room_table[name]
        tail_node = sizing.vcmi + stack["vgs"] if stack["pmos_pair"] else sizing.vcmi - stack["vgs"]
        rows.append((name, entry["process"], f"{entry['vdd']:g}", f"{entry['temp']:g}", f"{stack['vgs']:.3f}",
                     f"{tail_node:.3f}", *(f"{room[key] * 1e3:.0f}" for key in ("tail", "pair side", "load side",
                                                                                  "pair", "load"))))
    least = min(((min(room.values()), name) for name, room in sizing.room_table.items()),
                key=lambda item: (item[0], list(sizing.room_table).index(item[1])))
    return "".join([
        "\nvcmi and vcmo are placed for the corners and for the crossings of the lowest and highest supply and "
        "temperature that the corners span with each process of range_processes, which take the passives and "
        "iref_scale of their process's corner. Each room is what is left beyond the saturation floor of "
        f"{sizing.limits['saturation_margin_mv']:g} mV and, for the output sides, the swing of "
        f"+-{sizing.limits['swing_v']:g} V. The pair's and the loads' drain-source voltages are those that their "
        "cascode diodes give where design/system.toml gives the diodes whole, and the asked ones where the sizing "
        "sizes the diodes. `weyr margins` simulates the OTA at the same conditions.\n\n",
        _table(("Condition", "process", "vdd (V)", "temp (C)", "pair vgs (V)", "tail node (V)", "tail (mV)",
                "pair side (mV)", "load side (mV)", "pair (mV)", "load (mV)"), rows),
        f"\nThe least room is {least[0] * 1e3:.0f} mV at {least[1]}.\n",
    ])


def report_text(sizing, per_corner, offset, noise_band, types, misses):
    kit = sizing.kit.name
    unit = sizing.unit
    units = sizing.network_units()
    trim_figures, elements = trim_section(sizing)
    modelled = trim_in_the_model(sizing.passives, sizing.unit.side, units["cia_units"], elements,
                                 sizing.given["trim_bits"])
    shortfall = trim_reach_text(trim_figures["range_pct"], modelled)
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
            ("settling target", f"{sizing.settle_target():g} ns, the row's {sizing.rows['settling']['max']:g} ns "
                                f"less {sizing.given['layout_ns']:g} ns kept for the layout"),
            ("time constant for 0.1% in the time left", f"{settle['tau'] * 1e9:.2f} ns"),
            ("gm needed", f"{settle['gm'] * 1e3:.3f} mS (gm/ID {settle['gm_id']:.1f})"),
            ("gm of the sized pair", f"{settle['gm_reached'] * 1e3:.3f} mS"),
        ]),
        "\n## Currents\n",
        _table(("Quantity", "Value"), [
            ("ibias", f"{sizing.current['ibias'] * 1e6:g} uA"),
            ("tail", f"{sizing.current['tail'] * 1e6:.1f} uA ({sizing.current['tail_fingers']} fingers)"),
            ("each input device", f"{sizing.current['side'] * 1e6:.1f} uA"),
            ("cascode diode's source, replica's source, sink from the tail",
             f"{sizing.current['branch'] * 1e6:g}, {sizing.current['source'] * 1e6:g}, {sizing.current['sink'] * 1e6:g} uA"),
            ("supply at tt, and at the largest iref_scale", f"{sizing.current['supply_tt'] * 1e6:.1f} uA, "
             f"{sizing.current['supply_tt'] * 1e6 * max(c['iref_scale'] for c in sizing.corners.values()):.1f} uA"),
        ]),
        "\n## Predicted figures per corner\n",
        "In the prediction each side carries its share of the tail's current at the tail's own drain-source "
        "voltage, and the pair's gm, DC gain and GBW are taken there. The DC gain and GBW are the OTA's own, from "
        "its gates to its outputs in phi2 of an exponential cycle with the network as its load, as the loop "
        "testbench reads them (weyr predict compares the two at every corner). The GBW is the pair's gm less the "
        "part that its own gds keeps from the cascode's source, over the load: cload, Cc and Cr, the cascodes' "
        "drains, cout_extra_ff and Cia (1 - beta), with beta = Cia / (Cia + Ck + Cs + Cp), every capacitor as the "
        "kit's model gives it at the corner. beta, CL, the settling estimate and the noise are those that the "
        "pair and the switches are sized on: each side at its share of the tail's fingers and the MIM squares at "
        "their drawn area. Devices that the tables do not hold (the low-threshold devices of SKY130) are looked "
        "up in the table of the regular device of their type.\n\n",
        _table(("Corner", "side (uA)", "gm (mS)", "gm/ID", "DC gain (dB)", "GBW (MHz)", "CL of the GBW (pF)", "beta",
                "CL (pF)", "settling (ns)", "noise at 1 MHz (nV/rtHz)"),
               [(name, f"{p['side_ua']:.1f}", f"{p['gm_ms']:.3f}", f"{p['gm_id']:.1f}", f"{p['dc_gain_db']:.1f}",
                 f"{p['gbw_hz'] / 1e6:.1f}", f"{p['loaded_cl_pf']:.3f}", f"{f['beta']:.3f}", f"{f['cl_pf']:.3f}",
                 f"{f['settle_ns']:.1f}", f"{f['noise_nv']:.2f}")
                for name, f in per_corner.items() for p in (f["predicted"],)]),
        gain_text(sizing, per_corner),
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
        "\nThe on-resistance of both choppers at every corner is measured by `weyr margins`.\n",
        switch_section(sizing),
        "\n## CMFB reference\n",
        "vbcm comes from a replica of the load's own finger that carries the load's current density at about the "
        "load's drain voltage, fed by fingers of the tail's mirror whose drains sit at the tail's drain voltage. "
        "After reset cmfbc starts at vbcm, and the CMFB capacitors move the load gates through the divider "
        "(Cc + Cr)/(Cc + Cr + Cgate) in phi2, so the outputs' common mode leaves vcmo by the gap divided by it. "
        "Gaps are node voltages, the needed gate less vbcm, as the loop testbench prints cmfb_gap_mv.\n\n",
        _table(("Quantity", "Value"), [
            ("load", f"{sizing.chosen['load']['m']} fingers of {sizing.chosen['load']['w']:g} / "
                     f"{sizing.chosen['load']['l']:g} um per side, one tail finger's current each"),
            ("replica and its source", f"{sizing.replica} finger(s) of the load and of the tail"),
            ("sink of the tail-side diode's branch", f"{sizing.chosen['branch_sink']['m']} fingers of the load"),
            ("Cc and Cr per side", f"{sizing.cmfb_units} unit(s) each, {sizing.cmfb_units * 2 * unit.capacitance * 1e12:.3f} pF "
                                   "on fb in phi2, counted in the settling load"),
            ("three sigma of the random gap", f"{sizing.reference['random']['three_sigma_mv']:.2f} mV ("
             + ", ".join(f"{name} {value:.2f}" for name, value in sizing.reference["random"]["terms_mv"].items())
             + f" mV per sigma; the source's threshold scaled by the gm/ID ratio {sizing.reference['random']['ratio']:.2f})"),
            ("allowance: least room of the output sides beyond the swing", allowance_text(sizing.reference)),
            ("output common mode one cycle after reset, gap and three sigma", f"{sizing.reference['out_cm_mv']:.1f} mV at "
             f"{sizing.reference['worst']}"),
        ]),
        "\n",
        _table(("Corner", "tail finger (uA)", "vbcm vgs (V)", "needed vgs (V)", "gap (mV)", "replica vds (V)",
                "Cgate (pF)", "Cc/(Cc + Cgate)", "(Cc + Cr)/(Cc + Cr + Cgate)", "out_cm (mV)", "with 3 sigma (mV)"),
               [(name, f"{g['finger_ua']:.2f}", f"{g['vbcm_vgs']:.4f}", f"{g['needed_vgs']:.4f}", f"{g['gap_mv']:.2f}",
                 f"{g['replica_vds']:.3f}", f"{g['cgate_pf']:.3f}", f"{g['cc_divider']:.3f}", f"{g['divider']:.3f}",
                 f"{g['out_cm_mv']:.1f}", f"{g['out_cm_3sigma_mv']:.1f}")
                for name, g in sizing.reference["per_corner"].items()]),
        "\nCMFB units tried, fewest first; the first that keeps within the allowance is taken, or else the fewest. "
        "Each count is sized whole, and the settling load it adds is paid for in Cs:\n\n",
        _table(("Cc = Cr (units)", "replica fingers", "out_cm with 3 sigma (mV)", "allowance (mV)", "MIM unit (fF)",
                "thermal SNR (dB)"),
               [(units, replica, f"{out_cm:.1f}", f"{allowance:.1f}", f"{unit * 1e15:.1f}", f"{snr:.1f}")
                for units, replica, out_cm, allowance, unit, snr in getattr(sizing, "tried", [])]),
        startup_section(sizing),
        "\n## Common modes\n",
        _table(("Quantity", "Value"), [
            ("vcmi", f"{sizing.vcmi:g} V"), ("vcmo", f"{sizing.vcmo:g} V"),
            ("least room of the tail and of both output sides, beyond the swing", f"{sizing.output_room * 1e3:.0f} mV"),
            ("input common-mode tolerance", tolerance_text(sizing.tolerance)),
        ]),
        rooms_section(sizing),
        "\n## Trim of Cia\n",
        f"The trim is a bipolar section of Cia with {trim_figures['codes']} codes. Its range covers three sigma of "
        f"the Ck/Cia ratio of {units['cia_units']} against {units['ck_units']} units "
        f"({trim_figures['sigma_ratio_pct']:.3f}% per sigma from {trim_figures['sigma_unit_pct']:.3f}% per unit) "
        f"and {sizing.given['parasitic_spread_pct']:g}% of Cia for the spread of the parasitics, the trim's own "
        "included.\n\n",
        _table(("Quantity", "Value"), [
            ("range needed", f"+-{trim_figures['range_pct']:.2f}% of Cia"),
            ("step needed for the codes", f"{trim_figures['step_pct']:.3f}% of Cia"),
            ("element", f"{elements['side_um']:g} x {elements['side_um']:g} um, the kit's smallest MIM square, "
                        f"{elements['element_ff']:.2f} fF as the sizing counts it, {modelled['element_ff']:.2f} fF "
                        "in the kit's model"),
            ("array", ", ".join(str(weight) for weight in elements["weights"]) + " elements, each switched "
                      "between fb and vcmo by trim/trimb"),
            ("bridge to the summing node", f"{elements['bridge_elements']} elements in parallel"),
            ("step built, in the kit's model", f"{modelled['step_ff']:.2f} fF, {modelled['step_pct']:.3f}% of Cia "
                                               "at the middle code"),
            ("range built, in the kit's model", f"-{modelled['below_pct']:.2f}% and +{modelled['above_pct']:.2f}% "
                                                "of Cia about the middle code"),
            ("range against the need", shortfall),
        ]),
        "\nThe middle code adds " + f"{elements['middle_ff']:.1f} fF to Cia. A copy of the section held at the middle "
        "code is placed in Ck, so that g_U stays 1 + k at the middle code.\n",
        "\n## Result\n",
        ("Every budget is met.\n" if not misses else "".join(f"- {miss}\n" for miss in misses)),
    ]
    text = "".join(parts)
    return re.sub(r"^(#+ .*)\n(?!\n)", r"\1\n\n", text, flags=re.MULTILINE)


def choose(kit_name, system=None, build=None, limits=None):
    """The sizing with the fewest CMFB units whose output common mode after reset keeps within the allowance.

    The replica takes as many source fingers as the supply leaves beside the tail. Where no count up to
    cmfb_units_max keeps within the allowance, the fewest are kept and the miss is reported, because
    every unit adds to the settling load of every die.
    """
    first = Sizing(kit_name, system, build, limits).run()
    replica = 1 + int(first.current["spare"] / first.current["finger"] + 1e-9)
    tables = first.tables
    tried = []
    for units in range(1, first.given["cmfb_units_max"] + 1):
        sizing = first if (units, replica) == (1, 1) else Sizing(kit_name, system, build, limits, units, replica,
                                                                 tables).run()
        tried.append(sizing)
        if sizing.reference["out_cm_mv"] <= sizing.reference["allowance_mv"]:
            break
    else:
        sizing = tried[0]
    sizing.tried = [(entry.cmfb_units, entry.replica, entry.reference["out_cm_mv"], entry.reference["allowance_mv"],
                     entry.unit.capacitance, entry.snr) for entry in tried]
    return sizing


def series(first, second):
    return first * second / (first + second)


def network_switches(sizing, per_corner, build=None, conductance=None):
    """Every switch role's on-resistance at every corner, each role sized by its rule.

    conductance, {corner: {(role, side, volts): S per finger}}, is measured in ngspice when not given.
    """
    given = sizing.given
    reference = sizing.reference
    units = sizing.network_units()
    _, elements = trim_section(sizing)
    bias = {"vcmi": sizing.vcmi, "vcmo": sizing.vcmo, "vrefp": sizing.loop.vrefp, "vrefn": sizing.loop.vrefn,
            "full_scale": sizing.scale.value}
    load = sizing.chosen["load"]
    width = load["w"] * load["m"]
    allowance = reference["allowance_mv"] * 1e-3
    residual = given["reset_residual_mv"] * 1e-3
    nodes, loads, currents = {}, {}, {}
    reset = {"gm": {}, "limit": {}, "drop": {} if allowance > 0 else None}
    for name, corner in sizing.corners.items():
        gap = reference["per_corner"][name]
        vbcm = corner["vdd"] - gap["vbcm_vgs"] if is_pmos(load["model"]) else gap["vbcm_vgs"]
        nodes[name] = switches.role_nodes(bias, sizing.limits["swing_v"], vbcm)
        cgg = per_corner[name]["cgg_ff"] * 1e-15
        network = sizing.network(sizing.unit.capacitance, name, cgg, per_corner[name]["cout_ff"] * 1e-15)
        unit = network.cs / units["cs_units"]
        scale = per_corner[name]["cap_scale"]
        cc = units["cc_units"] * unit
        # the trim's largest element reaches the summing node through the bridge in series
        element = elements["element_ff"] * 1e-15 * scale
        largest = 2 ** (given["trim_bits"] - 1) * element
        loads[name] = {"unit": unit, "cs": network.cs, "cp_ota": cgg, "ck": network.ck, "cr": units["cr_units"] * unit,
                       "trim": series(largest, elements["bridge_elements"] * element),
                       **switches.reset_loads(network, cc, gap["cgate_pf"] * 1e-12)}
        reset["gm"][name] = per_corner[name]["gm_ms"] * 1e-3
        reset["limit"][name] = given["reset_fraction"] * switches.reset_time(clock.PHASE, residual, corner["vdd"])
        # the loads' current in reset leaves the pair's by gm times the gap, three sigma of it random
        gm = sizing.lookup(name, "load", gap["side_ua"] * 1e-6, width).gm_w * width
        currents[name] = gm * (abs(gap["gap_mv"]) + reference["random"]["three_sigma_mv"]) * 1e-3
        if reset["drop"] is not None:
            reset["drop"][name] = allowance / currents[name]
    if conductance is None:
        folder = Path(build or ROOT / "build") / sizing.kit.name / "switches"
        conductance = switches.measure(sizing.kit, sizing.corners, given["switches"], nodes, folder)
    result = switches.size_switches(given["switches"], sizing.corners, conductance, nodes, loads, reset, given)

    # U left after the window from the clipped output at the model's time constant
    left = {name: corner["vdd"] * math.exp(-clock.PHASE / result["reset_sum"]["taus"][name]) * 1e3
            for name, corner in sizing.corners.items()}
    sizing.network_switches = result
    sizing.reset = {"residual_mv": left, "currents": currents, "loads": loads, "nodes": nodes, "limits": reset}
    return result


def size(kit_name, system=None, build=None, out=None, report=None, conductance=None):
    sizing = choose(kit_name, system, build)
    per_corner = corner_figures(sizing)
    network_switches(sizing, per_corner, build, conductance)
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
