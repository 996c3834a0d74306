import math
import re
import subprocess

import pytest

from weyr import WeyrError, clock, switches
from weyr.kits import kit as find_kit
from weyr.point import SWITCHES
from weyr.size import Network

from conftest import require_tool

SKY130 = find_kit("sky130")
GIVEN = {"settle_error": 1e-3, "switch_ns": 1.0}
BIAS = {"vcmi": 0.54, "vcmo": 0.77, "vrefp": 1.35, "vrefn": 0.45, "full_scale": 0.7875}
TG = {"n": {"model": "nfet_01v8_lvt", "w": 2.0, "l": 0.15, "m": 1},
      "p": {"model": "pfet_01v8_lvt", "w": 4.0, "l": 0.35, "m": 1}}


class Uniform(dict):
    """Every finger at one conductance, whatever the role, side or voltage."""
    def __init__(self, siemens):
        super().__init__()
        self.siemens = siemens

    def __missing__(self, key):
        return self.siemens


def _units():
    return {role: {"n": dict(TG["n"])} for role in SWITCHES}


def _loads(scale=1.0):
    names = set(switches.LOAD_NAMES)
    return {name: 1e-12 * scale for name in names}


def _all_loads():
    """Every role's load at 1 pF, with the reset model's own capacitances beside them."""
    reset = switches.reset_loads(Network(cs=1.86e-12, cia=0.93e-12, ck=0.93e-12, cp=0.45e-12, cc=0.13e-12,
                                         cload=0.5e-12, cout=0.1e-12), 0.065e-12, 1.1e-12)
    return dict(_loads(), cia=reset["cia"], cp=reset["cp"], cfb=reset["cfb"], cmfbc=reset["cmfbc"])


def _nodes():
    return switches.role_nodes(BIAS, 0.2, 0.6)


# reset rules against a hand calculation

def _reset_loads():
    # Ci 1.86 pF in two halves, Cp 0.45 pF, fb's own 0.5 + 0.1 + 0.065 pF
    network = Network(cs=1.86e-12, cia=0.93e-12, ck=0.93e-12, cp=0.45e-12, cc=0.13e-12, cload=0.5e-12, cout=0.1e-12)
    return switches.reset_loads(network, 0.065e-12, 1.1e-12)


def test_reset_loads_by_hand():
    loads = _reset_loads()
    assert loads["sum"] == pytest.approx(2.31e-12)
    assert loads["fb"] == pytest.approx(2.525e-12)
    assert loads["cfb"] == pytest.approx(0.665e-12)
    assert loads["cmfbc"] == pytest.approx(1.23e-12)


def test_reset_time_by_hand():
    # 46.8 ns / ln(1.98 V / 1 mV) = 6.165 ns; a whole period in its place would give 12.86 ns
    assert switches.reset_time(clock.PHASE, 1e-3, 1.98) == pytest.approx(6.1653e-9, rel=1e-4)


def test_reset_of_the_summing_switch_alone_is_r_times_ci_plus_cp():
    # fb and Ck's switches shorted, no gain: tau = 1 kohm x (Ci + Cp) = 2.31 ns; without Cp it would be 1.86 ns
    assert switches.reset_tau(_reset_loads(), 1000.0, 1e-6, 1e-6, 0.0) == pytest.approx(2.31e-9, rel=1e-4)


@pytest.mark.parametrize("gm, tau_ns", [(0.0, 4.739), (1.2e-3, 7.646)])
def test_reset_with_the_ota_by_hand(gm, tau_ns):
    # Ck's switches shorted, so two nodes: det(lambda C + G) = 0 gives
    # lambda^2 (a b - c^2) + lambda (a gf + b gs + c gm) + gs gf = 0 with a = Ci + Cp, b = Ci + Cfb, c = Ci
    loads = _reset_loads()
    a, b, c = loads["sum"], loads["fb"], loads["cia"] + loads["ck"]
    gs, gf = 1 / 1000.0, 1 / 1200.0
    square, linear, constant = a * b - c * c, a * gf + b * gs + c * gm, gs * gf
    slow = (-linear + math.sqrt(linear ** 2 - 4 * square * constant)) / (2 * square)
    assert -1 / slow == pytest.approx(tau_ns * 1e-9, rel=1e-3)
    assert switches.reset_tau(loads, 1000.0, 1200.0, 1e-6, gm) == pytest.approx(tau_ns * 1e-9, rel=1e-3)


def test_ck_behind_its_switches_slows_the_reset():
    loads = _reset_loads()
    assert switches.reset_tau(loads, 1000.0, 1200.0, 800.0, 1.2e-3) > switches.reset_tau(loads, 1000.0, 1200.0, 1e-6,
                                                                                        1.2e-3)


def test_reset_model_without_a_decaying_mode_fails():
    with pytest.raises(WeyrError, match="no decaying mode"):
        switches.reset_tau(_reset_loads(), 1000.0, 1200.0, 1e-6, -5e-3)


def _pair_units(corners, r_sum=2000.0, r_fb=3000.0):
    return {name: (r_sum, r_fb, 1e-6) for name in corners}


@pytest.mark.parametrize("shift, inside", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_reset_copies_just_inside_and_past_the_limit(shift, inside):
    loads = {"x": _reset_loads()}
    tau = switches.reset_tau(loads["x"], 1000.0, 1500.0, 1e-6, 1e-3)
    counts = switches.reset_copies(_pair_units(["x"]), (2.0, 6.0), loads, {"x": 1e-3}, {"x": tau * shift})
    assert (counts == (2, 2)) == inside
    if not inside:
        assert switches.reset_tau(loads["x"], 2000.0 / counts[0], 3000.0 / counts[1], 1e-6, 1e-3) <= tau * shift


def test_reset_copies_take_the_least_width():
    loads = {"x": _reset_loads()}
    counts = switches.reset_copies(_pair_units(["x"]), (2.0, 6.0), loads, {"x": 1e-3}, {"x": 4e-9})
    width = 2.0 * counts[0] + 6.0 * counts[1]
    for count_sum in range(1, 20):
        for count_fb in range(1, 20):
            if 2.0 * count_sum + 6.0 * count_fb < width:
                assert switches.reset_tau(loads["x"], 2000.0 / count_sum, 3000.0 / count_fb, 1e-6, 1e-3) > 4e-9


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_reset_copies_meet_the_slower_corner_in_either_order(order):
    loads = {name: _reset_loads() for name in order}
    units = {"a": (500.0, 500.0, 1e-6), "b": (4000.0, 6000.0, 1e-6)}
    counts = switches.reset_copies({name: units[name] for name in order}, (2.0, 6.0), loads,
                                   {name: 1e-3 for name in order}, {name: 4e-9 for name in order})
    assert switches.reset_tau(loads["b"], 4000.0 / counts[0], 6000.0 / counts[1], 1e-6, 1e-3) <= 4e-9
    assert counts != (1, 1)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_drop_rule_binds_at_its_own_corner_in_either_order(order):
    loads = {name: _reset_loads() for name in order}
    drop = {"a": 400.0, "b": 5000.0}
    counts = switches.reset_copies({name: (1000.0, 1000.0, 1e-6) for name in order}, (2.0, 6.0), loads,
                                   {name: 0.0 for name in order}, {name: 1.0 for name in order},
                                   {name: drop[name] for name in order})
    assert counts[1] == 3


def test_reset_out_of_reach_fails():
    loads = {"x": _reset_loads()}
    with pytest.raises(WeyrError, match="no reset switches"):
        switches.reset_copies(_pair_units(["x"]), (2.0, 6.0), loads, {"x": 1e-3}, {"x": 1e-12}, most=5)


# every role, worst corner either order

def _reset(names, limit=1.0, gm=0.0):
    return {"gm": {name: gm for name in names}, "limit": {name: limit for name in names}, "drop": None}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_corner_wherever_it_stands(order):
    corners = {name: {} for name in order}
    conductance = {"a": Uniform(1 / 500.0), "b": Uniform(1 / 3000.0)}
    loads = {name: _all_loads() for name in order}
    result = switches.size_switches(_units(), corners, conductance, {name: _nodes() for name in order}, loads,
                                    _reset(order), GIVEN)
    entry = result["top_cm"]
    # top_cm charges Cs in phi1: 3000 ohm x 1 pF = 3 ns within 3.39 ns at b, one copy
    assert (entry["count"], entry["worst"], entry["corner"]) == (1, "b", "b")
    assert entry["per_corner"] == {"a": pytest.approx(500.0), "b": pytest.approx(3000.0)}
    assert entry["tau"] == pytest.approx(3e-9)
    # ck_fb shares 1 ns with ck_sum in phi2: 3000 ohm x 1 pF needs six copies at b
    assert result["ck_fb"]["count"] == 6 and result["ck_fb"]["corner"] == "b"


@pytest.mark.parametrize("ohm, copies", [(499.0, 1), (501.0, 2)])
def test_phi2_role_shares_the_switch_time(ohm, copies):
    # ck_fb is one of two switches in series in phi2: 0.5 ns on 1 pF allows 500 ohm, top_sum alone 1000 ohm
    loads = {"x": _all_loads()}
    result = switches.size_switches(_units(), {"x": {}}, {"x": Uniform(1 / ohm)}, {"x": _nodes()}, loads,
                                    _reset(["x"]), GIVEN)
    assert result["ck_fb"]["count"] == copies
    assert result["top_sum"]["count"] == 1


@pytest.mark.parametrize("ohm, copies", [(3386.0, 1), (3388.0, 2)])
def test_phi1_role_settles_within_the_phase(ohm, copies):
    # top_cm shares 46.8 ns / ln(1000) = 6.775 ns with the sample switch: 3387 ohm on 1 pF
    loads = {"x": _all_loads()}
    result = switches.size_switches(_units(), {"x": {}}, {"x": Uniform(1 / ohm)}, {"x": _nodes()}, loads,
                                    _reset(["x"]), GIVEN)
    assert result["top_cm"]["count"] == copies


@pytest.mark.parametrize("ohm, copies", [(1625.0, 1), (1627.0, 2)])
def test_cmfb_reset_within_the_reset_time_constant(ohm, copies):
    loads = {"x": _all_loads()}
    # 1.23 pF within 2 ns allows 1626 ohm
    result = switches.size_switches(_units(), {"x": {}}, {"x": Uniform(1 / ohm)}, {"x": _nodes()}, loads,
                                    _reset(["x"], limit=2e-9), GIVEN)
    assert result["reset_cmfb"]["count"] == copies


def test_transmission_gate_devices_in_parallel_at_the_worst_voltage():
    conductance = {("sample", "n", 0.5): 1e-3, ("sample", "p", 0.5): 1e-3,
                   ("sample", "n", 1.3): 1e-5, ("sample", "p", 1.3): 4e-4}
    entry = {"n": dict(TG["n"], m=2), "p": dict(TG["p"])}
    # 0.5 V: 3 mS; 1.3 V: 0.42 mS, the worst
    assert switches.on_resistance(entry, conductance, "sample", (0.5, 1.3)) == pytest.approx(1 / 4.2e-4)
    assert switches.on_resistance(entry, conductance, "sample", (1.3, 0.5)) == pytest.approx(1 / 4.2e-4)


# missing and garbled input

def test_role_missing_from_the_units_fails():
    units = _units()
    del units["reset_fb"]
    with pytest.raises(WeyrError, match="reset_fb is missing"):
        switches.size_switches(units, {"x": {}}, {"x": Uniform(1e-3)}, {"x": _nodes()}, {"x": _loads()},
                               _reset(["x"]), GIVEN)
    with pytest.raises(WeyrError, match="reset_fb is missing"):
        switches.probes(SKY130, units, _nodes())


def test_voltage_never_measured_fails():
    with pytest.raises(WeyrError, match="no conductance measured for sample n at 0.5 V"):
        switches.on_resistance({"n": TG["n"]}, {}, "sample", (0.5,))


def _output(count, edit=None):
    lines = ["Circuit: * on-resistance", "Doing analysis at TEMP = 27.000000"]
    lines += [f"i(vd{index}) = -{(index + 1) * 1e-6:e}" for index in range(count)]
    return "\n".join(edit(lines) if edit else lines)


def test_parse_reads_every_probe():
    assert switches.parse(_output(3), 3) == pytest.approx([1e-3, 2e-3, 3e-3])


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1], "no current for 1 of 3"),
    (lambda lines: lines + ["i(vd1) = -1e-6"], "repeats probe 1"),
    (lambda lines: lines[:2] + ["i(vd0) = nan"] + lines[3:], "out of place"),
    (lambda lines: lines[:2] + ["i(vd0) = -1e-6 extra"] + lines[3:], "garbled"),
    (lambda lines: lines[:2] + ["i(vd0) = lots"] + lines[3:], "no number"),
    (lambda lines: lines + ["i(vd7) = -1e-6"], "out of place"),
    (lambda lines: lines[:2] + ["i(vd0) = 1e-6"] + lines[3:], "no conducting channel"),
])
def test_parse_refuses_a_missing_or_garbled_line(edit, message):
    with pytest.raises(WeyrError, match=message):
        switches.parse(_output(3, edit), 3)


# the measured on-resistance against a second simulation: the switch discharging a capacitor

def test_on_resistance_against_a_discharge(tmp_path):
    require_tool("ngspice")
    from weyr.spec import corners
    corner = next(entry for entry in corners("sky130") if entry["name"] == "tt")
    nodes = {"tt": _nodes()}
    unit = {role: {"n": dict(TG["n"])} for role in SWITCHES}
    measured = switches.measure(SKY130, {"tt": corner}, unit, nodes, tmp_path / "switches", jobs=1)
    resistance = switches.on_resistance(unit["reset_sum"], measured["tt"], "reset_sum", nodes["tt"]["reset_sum"])

    probe = switches.probes(SKY130, unit, nodes["tt"])[0]
    deck = tmp_path / "discharge.sp"
    deck.write_text("\n".join([
        "* a switch finger discharging 1 pF from 5 mV above vcmi",
        f".lib {switches.model_library(SKY130)} tt",
        ".temp 27",
        f"vdd vdd 0 {corner['vdd']}",
        "vss vss 0 0",
        f"vnode s 0 {BIAS['vcmi']}",
        "c1 d 0 1p",
        f"x1 d vdd s vss {probe.device}",
        f".ic v(d)={BIAS['vcmi'] + 0.005}",
        ".control",
        "set num_threads=1",
        "tran 1p 20n uic",
        f"meas tran first when v(d)={BIAS['vcmi'] + 0.004} fall=1",
        f"meas tran second when v(d)={BIAS['vcmi'] + 0.004 * math.exp(-1)} fall=1",
        "let fall = second - first",
        "print fall",
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.search(r"^fall\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert found, result.stdout + result.stderr
    # read from 4 mV on, past the step at the start of a uic run; the junctions add a few fF to the 1 pF
    assert float(found.group(1)) == pytest.approx(resistance * 1e-12, rel=0.1)
