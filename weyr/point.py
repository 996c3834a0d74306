import math
from pathlib import Path

from . import WeyrError, read_toml
from .kits import is_pmos, kit as find_kit

OTA_DEVICES = (
    "pair", "tail", "reference", "bias_source", "ncas_diode", "pcas_diode", "branch_sink",
    "cm_source", "cm_level", "cm_cascode", "cm_replica", "pcas", "ncas", "load", "pchop", "nchop",
)
# on the kits whose OTA bias has a start-up device (Kit.startup)
STARTUP_DEVICE = "startup"

# shortest drawn length of each model, um
MIN_LENGTH = {
    "nfet_01v8": 0.15, "pfet_01v8": 0.15,
    "nfet_01v8_lvt": 0.15, "pfet_01v8_lvt": 0.35,
    "sg13_lv_nmos": 0.13, "sg13_lv_pmos": 0.13,
}
MIN_WIDTH = 0.42
# kits whose layout weyr draws (weyr.layout.DRAWN_KITS) need [layout.pair]; on the others the pair is
# taken as one ABBA row with two dummies at each end, four in all, unless the point gives [layout.pair]
LAID_OUT = ("sky130",)
DEFAULT_PAIR_ROWS = 1
DEFAULT_PAIR_DUMMIES = 2
NETWORK_UNITS = ("cs_units", "cia_units", "ck_units", "cc_units", "cr_units")
TRIM_KEYS = ("trim_bits", "trim_bridge")
# switches of the integrator's network, by what they join
SWITCHES = (
    "sample", "reference", "dac_high", "dac_low", "top_cm", "top_sum", "input_chopper",
    "ck_sum", "ck_cm", "ck_fb", "ck_out", "reset_sum", "reset_fb", "reset_cmfb",
    "cmfb_refresh", "cmfb_share", "trim",
)


def _number(where, table, key, positive=True):
    if key not in table:
        raise WeyrError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WeyrError(f"{where}: {key} = {value!r} is not a number")
    if positive and value <= 0:
        raise WeyrError(f"{where}: {key} = {value!r} must be positive")
    return float(value)


def _count(where, table, key, least=1):
    if key not in table:
        raise WeyrError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise WeyrError(f"{where}: {key} = {value!r} is not a whole number")
    if value < least:
        raise WeyrError(f"{where}: {key} = {value} must be at least {least}")
    return value


def _table(where, data, key):
    value = data.get(key)
    if not isinstance(value, dict):
        raise WeyrError(f"{where}: table [{key}] is missing")
    return value


def _device(where, kit, entry):
    model = entry.get("model")
    if model not in kit.models:
        raise WeyrError(f"{where}: model = {model!r} is not one of {', '.join(kit.models)}")
    w = _number(where, entry, "w")
    l = _number(where, entry, "l")
    m = _count(where, entry, "m")
    if w < MIN_WIDTH:
        raise WeyrError(f"{where}: w = {w} is below the drawn minimum of {MIN_WIDTH} um")
    if l < MIN_LENGTH[model]:
        raise WeyrError(f"{where}: l = {l} is below the minimum of {MIN_LENGTH[model]} um for {model}")
    return {"model": kit.prefix + model, "w": w, "l": l, "m": m}


def switch_devices(where, kit, entry):
    """A switch: its NMOS n, its PMOS p, or both as a transmission gate."""
    if not isinstance(entry, dict):
        raise WeyrError(f"{where}: table is missing")
    for key in entry:
        if key not in ("n", "p"):
            raise WeyrError(f"{where}: unknown key {key}, expected n and p")
    if not entry:
        raise WeyrError(f"{where}: neither n nor p is given")
    devices = {}
    for side, table in entry.items():
        if not isinstance(table, dict):
            raise WeyrError(f"{where}: {side} is not a table of model, w, l and m")
        device = _device(f"{where} {side}", kit, table)
        if is_pmos(device["model"]) != (side == "p"):
            raise WeyrError(f"{where}: {side} = {table['model']} is of the other type")
        devices[side] = device
    return devices


def load(path, kit_name):
    kit = find_kit(kit_name)
    path = Path(path)
    data = read_toml(path, f"no design point (expected for kit {kit.name})")

    if data.get("kit") != kit.name:
        raise WeyrError(f"{path}: kit = {data.get('kit')!r}, expected {kit.name!r}")

    bias_table = _table(path, data, "bias")
    bias = {
        key: _number(f"{path} [bias]", bias_table, key)
        for key in ("ibias_ua", "vcmi", "vcmo")
    }
    for key in ("vcmi", "vcmo"):
        if bias[key] >= kit.vdd:
            raise WeyrError(f"{path} [bias]: {key} = {bias[key]} is not below vdd ({kit.vdd} V)")

    ota_table = _table(path, data, "ota")
    devices = {}
    names = OTA_DEVICES + ((STARTUP_DEVICE,) if kit.startup else ())
    if not kit.startup and STARTUP_DEVICE in ota_table:
        raise WeyrError(f"{path} [ota.{STARTUP_DEVICE}]: the {kit.name} OTA has no start-up device")
    for name in names:
        where = f"{path} [ota.{name}]"
        if not isinstance(ota_table.get(name), dict):
            raise WeyrError(f"{where}: table is missing")
        devices[name] = _device(where, kit, ota_table[name])

    if kit.name in LAID_OUT or "layout" in data:
        layout_table = _table(path, data, "layout")
        pair_layout = _table(f"{path} [layout]", layout_table, "pair")
        rows = _count(f"{path} [layout.pair]", pair_layout, "rows")
        dummies = _count(f"{path} [layout.pair]", pair_layout, "dummies")
    else:
        rows, dummies = DEFAULT_PAIR_ROWS, DEFAULT_PAIR_DUMMIES
    fingers = devices["pair"]["m"]
    if fingers % rows or (fingers // rows) % 2:
        raise WeyrError(
            f"{path} [layout.pair]: {fingers} fingers per side do not fill {rows} rows "
            "with an even count of each side per row (ABBA)"
        )

    # integrator capacitors in MIM units, optional until weyr size writes them
    network = None
    if "network" in data:
        network_table = _table(path, data, "network")
        where = f"{path} [network]"
        network = {key: _number(where, network_table, key)
                   for key in ("unit_ff", "unit_side_um", "trim_side_um", "trim_element_ff", "cp_ff", "cp_ota_ff")}
        for key in NETWORK_UNITS + TRIM_KEYS:
            network[key] = _count(where, network_table, key)

    # the references of the DAC and the input's range, which the network's testbenches need
    if network:
        for key in ("vrefp", "vrefn", "full_scale"):
            bias[key] = _number(f"{path} [bias]", bias_table, key)
        bias["input_cm_tolerance"] = _number(f"{path} [bias]", bias_table, "input_cm_tolerance", positive=False)
        toward = bias_table.get("input_cm_toward")
        if toward not in ("up", "down"):
            raise WeyrError(f"{path} [bias]: input_cm_toward = {toward!r} must be \"up\" or \"down\"")
        bias["input_cm_toward"] = toward
        if not 0 < bias["vrefn"] < bias["vrefp"] < kit.vdd:
            raise WeyrError(f"{path} [bias]: vrefn = {bias['vrefn']} and vrefp = {bias['vrefp']} do not lie in "
                            f"order between 0 and vdd ({kit.vdd} V)")

    # switches of the network, which come with it
    switches = None
    if network or "switch" in data:
        if network is None:
            raise WeyrError(f"{path}: [switch] is given without [network]")
        switch_table = _table(path, data, "switch")
        for key in switch_table:
            if key not in SWITCHES:
                raise WeyrError(f"{path} [switch]: unknown switch {key}")
        switches = {name: switch_devices(f"{path} [switch.{name}]", kit, switch_table.get(name)) for name in SWITCHES}

    return {
        "kit": kit.name,
        "bias": bias,
        "ota": devices,
        "layout": {"pair": {"rows": rows, "dummies": dummies}},
        "network": network,
        "switches": switches,
        "source": str(path),
    }
