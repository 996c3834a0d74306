import copy
import math
import re
import subprocess

import pytest

from weyr import WeyrError
from weyr.point import OTA_DEVICES, SWITCHES, load
from weyr.size import (PASSIVES, Network, Sizing, at_current, checks, corner_figures, gain_text, input_toward, inputs,
                       load_noise, network_switches, noise_per_cycle, offset_sigma, pick_worst, point_text,
                       predict_figures, settling_gm, snr_db, switch_section, tolerance_text, trim, trim_elements,
                       trim_in_the_model, trim_reach_text, unit_capacitor)

from conftest import CASES, ROOT, SKY130_MODELS, edited_copy, require_tool

SYSTEM = CASES / "size" / "system.toml"
LOW_SUPPLY = CASES / "size" / "limits_low_supply.toml"


@pytest.fixture(scope="module")
def sizing():
    return Sizing("sky130").run()


@pytest.fixture(scope="module")
def per_corner(sizing):
    return corner_figures(sizing)


@pytest.fixture(scope="module")
def offset(sizing):
    return offset_sigma(sizing)


@pytest.fixture(scope="module")
def quiet(sizing):
    """The sizing with its output common mode after reset just inside the allowance, so that other misses stand alone."""
    moved = copy.copy(sizing)
    moved.reference = dict(sizing.reference, out_cm_mv=sizing.reference["allowance_mv"] * 0.999)
    return moved


def _system_with(tmp_path, old, new):
    return edited_copy(SYSTEM, tmp_path, old, new)


# noise budget

@pytest.mark.parametrize("cs, ci, noise", [
    # 4kT/Cs = 12.362 nV^2, OTA in phi2 = 14.659 nV^2 at Cs = Ci
    (1.6e-12, 1.6e-12, 27.021e-9),
    # Cs below Ci: kT/C of 16.483 nV^2 and the OTA term times (1.6/1.2)^2
    (1.2e-12, 1.6e-12, 42.543e-9),
])
def test_noise_per_cycle_by_hand(cs, ci, noise):
    assert noise_per_cycle(cs, ci, 0.45, 1.5e-12, 0.667, 0.5, 85.0) == pytest.approx(noise, rel=0.02)


def test_snr_by_hand():
    noise = noise_per_cycle(1.6e-12, 1.6e-12, 0.45, 1.5e-12, 0.667, 0.5, 85.0)
    # 0.7875^2 / 2 against 27.021 nV^2 / 248.7; a 2% error in the power is 0.086 dB
    assert snr_db(0.7875, 248.7, noise) == pytest.approx(94.555, abs=0.08)


def test_needed_cs_meets_the_target(sizing):
    cs = sizing.snr_needed_cs
    k = sizing.loop.k
    terms = sizing.noise
    units = sizing.network_units()
    network = Network(cs, cs / (1 + k), k * cs / (1 + k), terms["network"].cp,
                      cs * (units["cc_units"] + units["cr_units"]) / units["cs_units"], sizing.corners["tt"]["cload"],
                      terms["network"].cout)
    beta, cl = network.linear()
    noise = noise_per_cycle(cs, network.ci, beta, cl, terms["gamma"], terms["ratio"], sizing.loop.temperature_c)
    assert snr_db(sizing.scale.value, sizing.osr, noise) == pytest.approx(sizing.given["snr_target_db"], abs=1e-3)


# settling

NETWORK = Network(cs=1.2e-12, cia=0.5e-12, ck=0.9e-12, cp=0.3e-12, cc=0.15e-12, cload=0.5e-12, cout=0.1e-12)


def test_exponential_network_by_hand():
    beta, cl = NETWORK.exponential()
    # 0.5 / (0.5 + 0.9 + 1.2 + 0.3), and 0.5 + 0.15 + 0.1 + 0.5 (1 - beta)
    assert beta == pytest.approx(0.17241, rel=1e-4)
    assert cl == pytest.approx(1.16379e-12, rel=1e-4)


def test_linear_network_by_hand():
    beta, cl = NETWORK.linear()
    # 1.4 / (1.4 + 1.2 + 0.3), and 0.75 + 1.4 (1 - beta)
    assert beta == pytest.approx(0.48276, rel=1e-4)
    assert cl == pytest.approx(1.47414e-12, rel=1e-4)


def test_settling_gm_by_hand():
    gm, beta, cl, tau = settling_gm(NETWORK, 40, 2, 1, 1e-3)
    assert tau == pytest.approx(5.3563e-9, rel=1e-4)
    # CL / (beta tau) with Cia alone integrating
    assert gm == pytest.approx(1.2602e-3, rel=0.02)
    # the same with Ci = Cia + Ck in place of Cia: beta 0.36842, CL 1.63421 pF
    assert abs(0.82813e-3 / gm - 1) > 0.02


def test_no_time_left_for_settling():
    with pytest.raises(WeyrError, match="no time is left"):
        settling_gm(NETWORK, 3, 2, 1, 1e-3)


# corners

@pytest.mark.parametrize("corner, scale", [("tt", 1.0), ("ss_hot", 2.231 / 2.00), ("ff_cold", 1.778 / 2.00)])
def test_network_scales_with_the_mim_corner(sizing, corner, scale):
    unit = 100e-15
    units = sizing.network_units()
    network = sizing.network(unit, corner, 0.0, 0.0)
    assert network.cs == pytest.approx(units["cs_units"] * unit * scale, rel=1e-9)
    assert network.cia == pytest.approx(units["cia_units"] * unit * scale, rel=1e-9)
    assert network.ck == pytest.approx(units["ck_units"] * unit * scale, rel=1e-9)
    assert network.cc == pytest.approx(units["cc_units"] * unit * scale, rel=1e-9)
    # wiring and switch parasitics are not MIM
    assert network.cp == pytest.approx(sizing.given["cp_extra_ff"] * 1e-15, rel=1e-9)
    assert network.cout == pytest.approx(sizing.given["cout_extra_ff"] * 1e-15, rel=1e-9)


@pytest.mark.parametrize("corner, cload", [("tt", 5e-13), ("ss_hot", 7e-13), ("ff_cold", 3e-13), ("sf", 4e-13),
                                           ("fs", 6e-13)])
def test_network_takes_the_corner_load(corner, cload):
    sizing = Sizing("sky130", limits=CASES / "size" / "limits_cload.toml")
    assert sizing.network(100e-15, corner, 0.0, 0.0).cload == cload


# budgets

@pytest.mark.parametrize("key, limit, word", [
    ("settle_ns", 40.0, "settling"),
    ("noise_nv", 15.0, "input noise"),
])
@pytest.mark.parametrize("corner", ["ss_hot", "sf"])
def test_figure_above_its_limit_is_a_miss(quiet, per_corner, offset, key, limit, word, corner):
    moved = copy.deepcopy(per_corner)
    moved[corner][key] = limit * 1.001
    misses = checks(quiet, moved, offset)
    assert len(misses) == 1 and word in misses[0] and corner in misses[0]
    moved[corner][key] = limit * 0.999
    assert checks(quiet, moved, offset) == []


@pytest.mark.parametrize("corner", ["ss_hot", "sf"])
def test_gain_below_its_limit_and_layout_allowance_is_a_miss(quiet, per_corner, offset, corner):
    floor = quiet.rows["dc_gain"]["min"] + quiet.given["layout_gain_db"]
    assert floor == pytest.approx(60.8)
    moved = copy.deepcopy(per_corner)
    for name in moved:
        moved[name]["predicted"]["dc_gain_db"] = floor + 1
    moved[corner]["predicted"]["dc_gain_db"] = floor - 0.01
    misses = checks(quiet, moved, offset)
    assert len(misses) == 1 and "gain" in misses[0] and corner in misses[0]
    moved[corner]["predicted"]["dc_gain_db"] = floor + 0.01
    assert checks(quiet, moved, offset) == []


def test_gain_text_names_the_least_corner_in_either_order(quiet, per_corner):
    moved = copy.deepcopy(per_corner)
    for low, high in (("ss_hot", "sf"), ("sf", "ss_hot")):
        for name in moved:
            moved[name]["predicted"]["dc_gain_db"] = 63.0
        moved[low]["predicted"]["dc_gain_db"] = 61.0
        moved[high]["predicted"]["dc_gain_db"] = 61.5
        assert "61.00 dB at " + low in gain_text(quiet, moved)


def test_offset_above_its_limit_is_a_miss(quiet, per_corner, offset):
    misses = checks(quiet, per_corner, dict(offset, sigma_mv=2.41))
    assert len(misses) == 1 and "offset" in misses[0]
    assert checks(quiet, per_corner, dict(offset, sigma_mv=2.39)) == []


def test_supply_above_its_limit_is_a_miss(quiet, per_corner, offset):
    # the check takes the tt supply at the largest iref_scale
    limit = quiet.rows["supply_current"]["max"] * 1e-6 / max(c["iref_scale"] for c in quiet.corners.values())
    moved = copy.copy(quiet)
    moved.current = dict(quiet.current, supply_tt=limit * 1.001)
    misses = checks(moved, per_corner, offset)
    assert len(misses) == 1 and "supply" in misses[0]
    moved.current = dict(quiet.current, supply_tt=limit * 0.999)
    assert checks(moved, per_corner, offset) == []


@pytest.mark.parametrize("factor, missed", [(1.001, True), (0.999, False)])
def test_output_common_mode_beyond_the_allowance_is_a_miss(quiet, per_corner, offset, factor, missed):
    moved = copy.copy(quiet)
    moved.reference = dict(quiet.reference, out_cm_mv=quiet.reference["allowance_mv"] * factor)
    misses = checks(moved, per_corner, offset)
    assert len(misses) == int(missed)
    assert not missed or "output common mode one cycle after reset" in misses[0]


@pytest.mark.parametrize("margin_mv, missed", [(199.9, True), (200.1, False)])
def test_startup_near_its_threshold_is_a_miss(quiet, per_corner, offset, margin_mv, missed):
    moved = copy.copy(quiet)
    moved.startup = dict(quiet.startup, margin_mv=margin_mv, worst="ff_cold")
    misses = checks(moved, per_corner, offset)
    assert len(misses) == int(missed)
    assert not missed or ("start-up device" in misses[0] and "ff_cold" in misses[0])


def test_startup_margin_by_hand(sizing):
    """Gate on the pcas diode's node (tail node less the diode's vgs), source on vbcm, against the table's
    threshold at VSB = 0, at every corner."""
    entry = sizing.chosen["startup"]
    for name, gap in sizing.reference["per_corner"].items():
        vgs = gap["tail_node"] - gap["diode_vgs"] - gap["vbcm_vgs"]
        table = sizing.tables[name]
        vth = table.at(entry["model"], entry["l"], 0.0, gap["tail_node"] - gap["vbcm_vgs"], 0.0, width=entry["w"]).vth
        figures = sizing.startup["per_corner"][name]
        assert figures["vgs"] == pytest.approx(vgs, abs=1e-9)
        assert figures["margin_mv"] == pytest.approx((vth - vgs) * 1e3, abs=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_startup_margin_is_picked_in_either_order(sizing, order):
    """ss_hot and ff_cold moved to 301 and 300 mV below the threshold through the diode's vgs, which the gate
    follows one for one, with the two corners in either order."""
    base = sizing.startup["per_corner"]
    per_corner = {name: dict(gap) for name, gap in sizing.reference["per_corner"].items()}
    for name, target in (("ss_hot", 301.0), ("ff_cold", 300.0)):
        per_corner[name]["diode_vgs"] += (target - base[name]["margin_mv"]) / 1e3
    pair = [("ss_hot", "ff_cold")[i] for i in order]
    names = pair + [name for name in per_corner if name not in pair]
    moved = copy.copy(sizing)
    moved.reference = dict(sizing.reference, per_corner={name: per_corner[name] for name in names})
    result = moved.startup_margin()
    assert result["worst"] == "ff_cold"
    assert result["margin_mv"] == pytest.approx(300.0, abs=1e-6)


def test_startup_device_is_written_into_the_point(sizing, tmp_path):
    path = tmp_path / "point.toml"
    path.write_text(point_text(sizing))
    assert load(path, "sky130")["ota"]["startup"] == {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": 5.0, "l": 0.5, "m": 1}


def test_missing_startup_device_fails(tmp_path):
    path = _system_with(tmp_path, 'startup = {model = "nfet_01v8_lvt", w = 5.0, l = 0.5, m = 1}\n', "")
    with pytest.raises(WeyrError, match=r"\[size.sky130\]: device startup is missing"):
        Sizing("sky130", system=path)
    path = _system_with(tmp_path, 'startup = {model = "nfet_01v8_lvt", w = 5.0, l = 0.5, m = 1}',
                        'startup = {model = "nfet_01v8_lvt", w = 5.0, l = 0.5}')
    with pytest.raises(WeyrError, match=r"\[size.sky130\].startup: m is missing"):
        Sizing("sky130", system=path)


def test_startup_device_on_sg13g2_is_refused(tmp_path):
    path = edited_copy(ROOT / "design" / "system.toml", tmp_path, "[size.sg13g2.switch]",
                       'startup = {model = "sg13_lv_pmos", w = 5.0, l = 0.13, m = 1}\n\n[size.sg13g2.switch]')
    with pytest.raises(WeyrError, match="the sg13g2 OTA has no start-up device"):
        Sizing("sg13g2", system=path)


def test_supply_without_tail_current_fails():
    # 45 uA / 1.1 less 10 uA of margin leaves 14.9 uA after ibias and two branches, under 4 fingers of 4 uA
    with pytest.raises(WeyrError, match="no tail current"):
        Sizing("sky130", system=SYSTEM, limits=LOW_SUPPLY).currents()


def test_supply_just_inside_gives_four_tail_fingers(tmp_path):
    # 47 uA leaves 16.7 uA, so one group of 4 fingers
    text = LOW_SUPPLY.read_text()
    assert "max = 45\n" in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace("max = 45\n", "max = 47\n"))
    current = Sizing("sky130", system=SYSTEM, limits=path).currents()
    assert current["tail_fingers"] == 4
    assert current["tail"] == pytest.approx(16e-6)


# worst picks

@pytest.mark.parametrize("values, worst", [
    ({"a": 1, "b": 2}, ("b", 2)),
    ({"b": 2, "a": 1}, ("b", 2)),
    ({"a": 2, "b": 2}, ("a", 2)),
    ({"b": 2, "a": 2}, ("b", 2)),
])
def test_pick_worst(values, worst):
    assert pick_worst(values) == worst


def test_pick_worst_of_nothing_fails():
    with pytest.raises(WeyrError):
        pick_worst({})


@pytest.mark.parametrize("one_finger, worst", [
    ({"tt": 100.0, "ss_hot": 300.0}, "ss_hot"),
    ({"ss_hot": 300.0, "tt": 100.0}, "ss_hot"),
    ({"tt": 300.0, "ss_hot": 100.0}, "tt"),
    ({"ss_hot": 100.0, "tt": 300.0}, "tt"),
])
def test_switch_is_sized_at_its_worst_corner(sizing, monkeypatch, one_finger, worst):
    finger = sizing.devices["load_chopper"]["w"]
    monkeypatch.setattr(sizing, "switch_resistance",
                        lambda role, width: {name: value * finger / width for name, value in one_finger.items()})
    # one finger gives 300 ohm and two give 150 ohm against 175 ohm
    entry, corner, resistance = sizing.size_switch("load_chopper", 175.0)
    assert (corner, resistance) == (worst, pytest.approx(150.0))
    assert (entry["w"], entry["m"]) == (finger, 2)


def test_switch_out_of_reach_fails(sizing, monkeypatch):
    monkeypatch.setattr(sizing, "switch_resistance", lambda role, width: {"tt": 100.0, "ss_hot": 300.0})
    with pytest.raises(WeyrError, match="cannot reach 175 ohm"):
        sizing.size_switch("load_chopper", 175.0)


# design parameters

def test_case_parameters_load():
    given = inputs("sky130", SYSTEM)
    assert given["slew_ns"] == 2.0
    assert given["devices"]["pair"]["rows"] == 4


@pytest.mark.parametrize("old, new, message", [
    ("[size", "[sizing", ": table [size] is missing"),
    ("[size.sky130", "[size.other", ": table [size.sky130] is missing"),
    ("slew_ns = 2.0\n", "", " [size]: slew_ns is missing"),
    ("slew_ns = 2.0\n", "slew_ns = 2.0\nslow_ns = 2.0\n", " [size]: unknown key slow_ns"),
    ("switch_ns = 1.0", "switch_ns = -1.0", " [size]: switch_ns = -1.0 must be"),
    ("trim_bits = 4", "trim_bits = 4.5", " [size]: trim_bits = 4.5 must be"),
    ("cmfb_units_max = 2\n", "", " [size.sky130]: cmfb_units_max is missing"),
    ("ibias_ua = 8.0", "ibias_ua = -8.0", " [size.sky130]: ibias_ua = -8.0 must be"),
    ('load = {model = "nfet_01v8"', 'load = {model = "nokit_fet"', " [size.sky130].load: model = 'nokit_fet'"),
    ('tail = {model = "pfet_01v8",', 'tail = {model = "pfet_01v8", width = 8.0,', " [size.sky130].tail: unknown key width"),
    ("branch_sink = {m = 2}", 'branch_sink = "nfet_01v8"', " [size.sky130]: unknown key branch_sink"),
    ("l = 3.0, vds = 0.3", "l = -3.0, vds = 0.3", " [size.sky130].load: l = -3.0 must be"),
    ("layout_gain_db = 0.8\n", "", " [size]: layout_gain_db is missing"),
    ("layout_gain_db = 0.8", 'layout_gain_db = "0.8"', " [size]: layout_gain_db = '0.8' must be"),
], ids=["no_size", "no_kit", "no_common_key", "unknown_common_key", "negative_common", "fractional_bits",
        "no_kit_key", "negative_kit", "nokit_model", "unknown_device_key", "device_not_table", "negative_length",
        "no_layout_gain", "garbled_layout_gain"])
def test_garbled_parameters_fail(tmp_path, old, new, message):
    path = _system_with(tmp_path, old, new)
    with pytest.raises(WeyrError) as error:
        inputs("sky130", path)
    assert str(error.value).startswith(str(path) + message)


def test_missing_parameters_fail(tmp_path):
    path = tmp_path / "system.toml"
    with pytest.raises(WeyrError, match="system.toml"):
        inputs("sky130", path)
    path.write_text("[size\nslew_ns = 2.0\n")
    with pytest.raises(WeyrError, match="not valid TOML"):
        inputs("sky130", path)


def test_missing_device_fails(tmp_path):
    path = _system_with(tmp_path, 'pair = {model = "pfet_01v8"', 'spare = {model = "pfet_01v8"')
    with pytest.raises(WeyrError) as error:
        Sizing("sky130", system=path)
    assert str(path) in str(error.value) and "device pair is missing" in str(error.value)


@pytest.mark.parametrize("old, new, key", [
    ('reference = {model = "pfet_01v8", m = 2}', 'reference = {model = "pfet_01v8"}', "m"),
    ("l = 0.75, w = 10.0, gm_id = 12.0, vds = 0.3, vsb = 0.45", "w = 10.0, gm_id = 12.0, vds = 0.3, vsb = 0.45", "l"),
], ids=["reference_without_m", "pair_cascode_without_l"])
def test_device_without_a_needed_key_fails(tmp_path, old, new, key):
    path = _system_with(tmp_path, old, new)
    with pytest.raises(WeyrError) as error:
        Sizing("sky130", system=path).run()
    assert str(path) in str(error.value) and f" {key} " in str(error.value)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(WeyrError, match="no gm/ID table"):
        Sizing("sky130", build=tmp_path)


# capacitors

def test_unit_side_is_rounded_up():
    # 1.5 pF / 16 at 2 fF/um2 is 46.875 um2, a side of 6.847 um
    unit = unit_capacitor(1.5e-12, 16, 2.0, 0.05)
    assert unit.side == pytest.approx(6.85)
    assert unit.capacitance == pytest.approx(2e-15 * 6.85 ** 2)
    assert 16 * unit.capacitance >= 1.5e-12
    assert 16 * 2e-15 * (unit.side - 0.05) ** 2 < 1.5e-12


def test_unit_side_on_the_step_is_kept():
    assert unit_capacitor(16 * 2e-15 * 36.0, 16, 2.0, 0.05).side == pytest.approx(6.0)


def test_trim_by_hand():
    figures = trim(PASSIVES["sky130"], unit_capacitor(1.5e-12, 16, 2.0, 0.05), 8, 1.0, 4)
    # 2.8 %um / 6.85 um, times sqrt(2/8); range 3 sigma + 1%, 15 steps across both signs
    assert figures["sigma_unit_pct"] == pytest.approx(0.40876, rel=1e-4)
    assert figures["sigma_ratio_pct"] == pytest.approx(0.20438, rel=1e-4)
    assert figures["range_pct"] == pytest.approx(1.61314, rel=1e-4)
    assert figures["step_pct"] == pytest.approx(0.21509, rel=1e-4)
    assert figures["codes"] == 16


# full run

def test_point_text_loads(sizing, tmp_path):
    path = tmp_path / "point.toml"
    path.write_text(point_text(sizing))
    point = load(path, "sky130")
    assert set(point["ota"]) == set(OTA_DEVICES) | {"startup"}
    assert point["network"]["cs_units"] == 16
    assert point["network"]["unit_ff"] * 1e-15 == pytest.approx(sizing.unit.capacitance, rel=1e-6)


def test_settling_at_ss_hot_meets_the_row(sizing, per_corner):
    assert sizing.worst == "ss_hot"
    assert per_corner["ss_hot"]["settle_ns"] <= sizing.rows["settling"]["max"]


def test_prediction_of_the_point_matches_the_sizing(sizing, per_corner, tmp_path):
    path = tmp_path / "point.toml"
    path.write_text(point_text(sizing))
    predicted = predict_figures("sky130", load(path, "sky130"), "tt")
    assert predicted["dc_gain_db"] == pytest.approx(per_corner["tt"]["predicted"]["dc_gain_db"], rel=1e-9)
    assert predicted["gbw_hz"] == pytest.approx(per_corner["tt"]["predicted"]["gbw_hz"], rel=1e-9)


def test_runs_repeat(sizing):
    assert point_text(Sizing("sky130").run()) == point_text(sizing)


# load noise and input common mode

def test_load_noise_by_hand(sizing):
    side = sizing.current["side"]
    pair, load = sizing.chosen["pair"], sizing.chosen["load"]
    pair_w, load_w = pair["w"] * pair["m"], load["w"] * load["m"]
    gm_in = sizing.lookup("tt", "pair", side, pair_w).gm_w * pair_w
    op = sizing.lookup("tt", "load", side, load_w)
    # two loads over 1 Hz to 20 kHz: the white part over the band, the flicker part as the integral of f^-ef
    white = 2 * op.sth_w * load_w * (20e3 - 1.0)
    flicker = 2 * op.sfl_w * load_w * (20e3 ** (1 - op.ef) - 1.0) / (1 - op.ef)
    assert abs(op.ef - 1) > 1e-3
    noise = load_noise(sizing)
    assert noise["unchopped_uv"] == pytest.approx(math.sqrt(white + flicker) / gm_in * 1e6, rel=0.02)
    assert noise["chopped_uv"] == pytest.approx(math.sqrt(white) / gm_in * 1e6, rel=0.02)
    assert noise["chopped_uv"] < noise["unchopped_uv"]


def test_input_tolerance_is_the_least_room(sizing):
    rooms = {}
    for name in sizing.conditions:
        room = sizing.rooms(sizing.stack(name), sizing.vcmi, sizing.vcmo)
        rooms[name] = min(room["tail"], room["pair side"])
    worst = min(rooms, key=rooms.get)
    assert sizing.tolerance["corner"] == worst
    assert sizing.tolerance["volts"] == pytest.approx(rooms[worst], abs=1e-12)


def test_trim_elements_by_hand():
    # a 2 x 2 um square: 2 fF/um2 * 4 um2 + 0.19 fF/um * 8 um; bridge b gives a step of 9.52 b / (b + 15) fF
    element = 2.0 * 4 + 0.19 * 8
    cia = 566e-15
    two = element * 2 / 17 * 7.5 / 566 * 100
    elements = trim_elements(PASSIVES["sky130"], cia, two * 0.999, 4)
    assert elements["element_ff"] == pytest.approx(element, rel=1e-9)
    assert elements["bridge_elements"] == 2
    assert elements["step_ff"] == pytest.approx(element * 2 / 17, rel=1e-9)
    assert trim_elements(PASSIVES["sky130"], cia, two * 1.001, 4)["bridge_elements"] == 3
    assert elements["weights"] == [1, 2, 4, 8]


@pytest.mark.parametrize("side, pmos_pair, toward", [
    ("tail", True, "down"), ("pair side", True, "up"), ("tail", False, "up"), ("pair side", False, "down"),
])
def test_input_direction_toward_the_least_room(side, pmos_pair, toward):
    """The summing nodes move against the input's common mode; a PMOS tail loses room as they rise."""
    assert input_toward(side, pmos_pair) == toward


def test_input_direction_of_an_unknown_room_fails():
    with pytest.raises(WeyrError, match="no input common-mode room is named 'load side'"):
        input_toward("load side", True)


@pytest.mark.parametrize("volts, text", [
    (0.0241, "+-24 mV, set at ss_hot by the pair side (the input common mode moving up)"),
    (-0.0233, "none: the pair side lacks 23 mV at ss_hot"),
    (0.0, "none: the pair side lacks 0 mV at ss_hot"),
])
def test_tolerance_text_says_when_there_is_none(volts, text):
    assert tolerance_text({"volts": volts, "corner": "ss_hot", "side": "pair side", "toward": "up"}) == text


def test_committed_point_states_the_direction_of_its_tolerance(sizing):
    rooms = sizing.rooms(sizing.stack(sizing.tolerance["corner"]), sizing.vcmi, sizing.vcmo)
    side = min(("tail", "pair side"), key=lambda key: rooms[key])
    assert sizing.tolerance["side"] == side
    assert sizing.tolerance["volts"] == pytest.approx(rooms[side], abs=1e-12)


# CMFB reference

def test_load_fingers_carry_one_tail_finger_each(sizing):
    current = sizing.current
    load = sizing.chosen["load"]
    assert load["m"] * current["finger"] == pytest.approx(current["side"], rel=1e-12)
    assert 2 * load["m"] + sizing.chosen["branch_sink"]["m"] == sizing.chosen["tail"]["m"]
    assert load["w"] in sizing.tables["tt"].widths[load["model"]]
    for role in ("cm_replica", "branch_sink"):
        assert (sizing.chosen[role]["w"], sizing.chosen[role]["l"]) == (load["w"], load["l"])
    assert sizing.chosen["cm_source"]["w"] == sizing.chosen["tail"]["w"]


@pytest.mark.parametrize("old, new, message", [
    ('load = {model = "nfet_01v8", l = 3.0,', 'load = {model = "nfet_01v8", w = 8.0, l = 3.0,',
     "load: w is set by the sizing and cannot be given"),
    ("branch_sink = {m = 2}", 'branch_sink = {m = 2, model = "nfet_01v8"}',
     "branch_sink: model is set by the sizing and cannot be given"),
])
def test_derived_keys_cannot_be_given(tmp_path, old, new, message):
    with pytest.raises(WeyrError, match=message):
        Sizing("sky130", system=_system_with(tmp_path, old, new))


def test_tail_diode_without_a_finger_for_each_sink_finger_fails(tmp_path):
    path = _system_with(tmp_path, "w = 1.3, l = 1.3, m = 2,", "w = 1.3, l = 1.3, m = 3,")
    with pytest.raises(WeyrError, match="pcas_diode: m = 3 is not a whole number of fingers"):
        Sizing("sky130", system=path).run()


def test_odd_sink_leaves_no_whole_load_fingers(tmp_path):
    # with tail fingers in fours, a sink of one finger always leaves an odd count to split in two
    path = _system_with(tmp_path, "branch_sink = {m = 2}", "branch_sink = {m = 1}")
    with pytest.raises(WeyrError, match="splits into whole load fingers"):
        Sizing("sky130", system=path).currents()


def test_gap_and_divider_by_hand(sizing):
    """At tt the needed gate and vbcm come straight from the table; the divider from the units and Cgate."""
    table = sizing.tables["tt"]
    load, tail = sizing.chosen["load"], sizing.chosen["tail"]
    gap = sizing.cm_gap("tt")
    finger = gap["finger_ua"] * 1e-6
    # the replica's finger at one tail finger's current and its own drain voltage
    vbcm = at_current(table, "nfet_01v8", load["l"], finger / load["w"], gap["replica_vds"], 0, load["w"]).vgs
    side = (tail["m"] * finger - gap["sink_ua"] * 1e-6) / 2
    needed = at_current(table, "nfet_01v8", load["l"], side / (load["w"] * load["m"]), sizing.devices["load"]["vds"],
                        0, load["w"])
    assert gap["vbcm_vgs"] == pytest.approx(vbcm, abs=1e-6)
    assert gap["gap_mv"] == pytest.approx((needed.vgs - vbcm) * 1e3, abs=1e-3)
    # one unit of Cc and one of Cr on each side of cmfbc, against the gates of both loads
    shared = 4 * sizing.unit.capacitance
    cgate = 2 * needed.cgg_w * load["w"] * load["m"]
    assert gap["divider"] == pytest.approx(shared / (shared + cgate), rel=1e-6)
    assert gap["cc_divider"] == pytest.approx(shared / 2 / (shared / 2 + cgate), rel=1e-6)
    assert 0.1 < gap["divider"] < 0.5


def test_random_gap_by_hand(sizing):
    random = sizing.cm_random()
    load, tail = sizing.chosen["load"], sizing.chosen["tail"]
    # 3.356 and 5.856 mV um over the root of one finger's area, the source's scaled by the gm/ID ratio
    per_load = 3.356 / math.sqrt(load["w"] * load["l"])
    per_tail = 5.856 / math.sqrt(tail["w"] * tail["l"]) * random["ratio"]
    sigma = math.sqrt(per_load ** 2 + per_tail ** 2 + per_tail ** 2 / tail["m"] + per_load ** 2 / (2 * load["m"]))
    assert random["three_sigma_mv"] == pytest.approx(3 * sigma, rel=1e-9)
    assert 1.0 < random["ratio"] < 4.0


@pytest.mark.parametrize("out_cm, taken", [
    ((30.0, 12.0), 2), ((12.0, 30.0), 1), ((30.0, 25.0), 1), ((25.0, 30.0), 1), ((17.0, 16.0), 2),
])
def test_fewest_cmfb_units_within_the_allowance(monkeypatch, out_cm, taken):
    """The first count within 16.9 mV is taken, the fewest where none is."""
    import weyr.size as size

    def fake_run(self):
        self.current = {"spare": 0.0, "finger": 4e-6}
        self.reference = {"out_cm_mv": out_cm[self.cmfb_units - 1], "allowance_mv": 16.9}
        self.unit, self.snr = size.Unit(5.4, 58e-15), 90.0
        return self

    monkeypatch.setattr(size.Sizing, "run", fake_run)
    chosen = size.choose("sky130", system=SYSTEM)
    assert chosen.cmfb_units == taken
    assert [entry[0] for entry in chosen.tried] == list(range(1, len(chosen.tried) + 1))


# network switches of the sized point, with every finger at one conductance

class Uniform(dict):
    """Every finger at one conductance, whatever the role, side or voltage."""
    def __missing__(self, key):
        return 1 / 4000.0


def test_reset_of_the_sized_point_by_hand(sizing, per_corner):
    moved = copy.copy(sizing)
    result = network_switches(moved, per_corner, conductance={name: Uniform() for name in sizing.corners})
    corner = sizing.corners["ss_hot"]
    figures_at = per_corner["ss_hot"]
    network = sizing.network(sizing.unit.capacitance, "ss_hot", figures_at["cgg_ff"] * 1e-15,
                             figures_at["cout_ff"] * 1e-15)
    # 0.7 of 46.8 ns / ln(1.62 V / 1 mV) at ss_hot
    limit = 0.7 * 46.8e-9 / math.log(corner["vdd"] / 1e-3)
    assert moved.reset["limits"]["limit"]["ss_hot"] == pytest.approx(limit)
    assert moved.reset["loads"]["ss_hot"]["sum"] == pytest.approx(network.ci + network.cp)
    assert moved.reset["limits"]["gm"]["ss_hot"] == pytest.approx(figures_at["gm_ms"] * 1e-3)
    for role in ("reset_sum", "reset_fb", "reset_cmfb"):
        entry = result[role]
        assert entry["tau"] <= entry["allowed_tau"]
        assert entry["per_corner"]["ss_hot"] == pytest.approx(4000.0 / sum(
            device["m"] for device in entry["entry"].values()))
    text = switch_section(moved)
    for role in SWITCHES:
        assert f"| {role.replace('_', ' ')} |" in text


@pytest.mark.parametrize("section, cap", [("tt", "typical"), ("hh", "high"), ("ll", "low")])
def test_modelled_mim_against_ngspice(tmp_path, section, cap):
    """The SKY130 MIM squares that the prediction counts against the kit's own model at 1 MHz."""
    require_tool("ngspice")
    deck = tmp_path / "mim.sp"
    deck.write_text(
        f"* MIM squares at {cap}\n.lib {SKY130_MODELS} {section}\n"
        "va a 0 dc 0 ac 1\nxa a 0 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 mf=1 m=1\n"
        "vb b 0 dc 0 ac 1\nxb b 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1\n"
        ".control\nset num_threads=1\nac lin 1 1e6 1e6\n"
        "let ca = -imag(i(va))/(2*pi*1e6)\nlet cb = -imag(i(vb))/(2*pi*1e6)\nprint ca cb\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = dict(re.findall(r"^(c[ab]) = (\S+)$", result.stdout, re.M))
    assert set(values) == {"ca", "cb"}, result.stdout + result.stderr
    passives = PASSIVES["sky130"]
    assert float(values["ca"]) * 1e15 == pytest.approx(passives.modelled(5.3, cap), rel=2e-3)
    assert float(values["cb"]) * 1e15 == pytest.approx(passives.modelled(2.0, cap), rel=2e-3)
    # the drawn area alone lies 2 to 9% under the model, ten times the tolerance above or more
    assert abs(passives.density[cap] * 5.3 ** 2 / passives.modelled(5.3, cap) - 1) > 0.02


@pytest.mark.parametrize("code", [0, 8, 15])
def test_trim_in_the_model_against_ngspice(tmp_path, code):
    """The bridge and the binary array of kit MIM squares, each tap tied to fb or to ground by the code, against
    the step and range that the report gives in the kit's model, at tt and 1 MHz."""
    require_tool("ngspice")
    elements = {"side_um": 2.0, "bridge_elements": 2}
    figures = trim_in_the_model(PASSIVES["sky130"], 5.3, 8, elements, 4)
    mim = "sky130_fd_pr__cap_mim_m3_1 w=2 l=2"
    lines = [f"* trim at code {code}", f".lib {SKY130_MODELS} tt", "vs sum 0 dc 0 ac 1", "vf fb 0 dc 0",
             f"xb sum tb {mim} mf=2 m=2"]
    for bit in range(4):
        tap = "fb" if code >> bit & 1 else "0"
        lines.append(f"xa{bit} tb {tap} {mim} mf={2 ** bit} m={2 ** bit}")
    lines += [".control", "set num_threads=1", "ac lin 1 1e6 1e6", "let c = imag(i(vf))/(2*pi*1e6)", "print c",
              ".endc", ".end", ""]
    deck = tmp_path / "trim.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.search(r"^c = (\S+)$", result.stdout, re.M)
    assert found, result.stdout + result.stderr
    assert abs(float(found.group(1))) * 1e15 == pytest.approx(code * figures["step_ff"], rel=2e-3, abs=1e-3)
    # the range about code 8 in % of Cia there: eight steps below, seven above
    assert figures["below_pct"] == pytest.approx(8 * figures["step_pct"])
    assert figures["above_pct"] == pytest.approx(7 * figures["step_pct"])


@pytest.mark.parametrize("below, above, side", [(1.80, 1.57, "above"), (1.57, 1.80, "below")])
def test_trim_range_short_on_either_side(below, above, side):
    text = trim_reach_text(1.79, {"below_pct": below, "above_pct": above})
    assert text == f"short of the +-1.79% needed: 1.57% {side} the middle code, 0.22% of Cia less"


def test_trim_range_just_inside_and_just_short():
    assert trim_reach_text(1.79, {"below_pct": 1.80, "above_pct": 1.791}).startswith("covers")
    assert trim_reach_text(1.79, {"below_pct": 1.80, "above_pct": 1.789}).startswith("short")
