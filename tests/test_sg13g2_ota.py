"""The SG13G2 OTA: netlist, benches and design checks on the provisional point in tests/cases/sg13g2."""

import re

import pytest

from weyr import WeyrError
from weyr.kits import is_pmos, kit, model_library
from weyr.margins import check, evaluate, parse_values, switch_is_on
from weyr.netlist import environment, write
from weyr.point import load
from weyr.spice import Device, read_subckt, run_deck

from conftest import CASES, ROOT, edited_copy, require_tool

SG13G2 = CASES / "sg13g2"
POINT = SG13G2 / "point.toml"
OTA_PORTS = ["inp", "inn", "outp", "outn", "cmfb", "chop", "chopb", "vbcm", "ibias", "vdd", "vss"]
LIMITS = {"saturation_margin_mv": 25, "swing_v": 0.1, "pchop_ron_max": 150, "nchop_ron_max": 150}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sg13g2")
    write("sg13g2", POINT, folder)
    return folder


@pytest.fixture(scope="module")
def devices(built):
    ports, found = read_subckt(built / "netlist" / "ota.spice", "ota")
    assert ports == OTA_PORTS
    return {device.name: device for device in found}


def test_netlist_has_the_ota_ports_in_order(built):
    text = (built / "netlist" / "ota.spice").read_text()
    assert ".subckt ota " + " ".join(OTA_PORTS) in text
    ports, _ = read_subckt(built / "netlist" / "ota.spice", "ota")
    assert ports == OTA_PORTS


def test_topology_is_the_mirror_of_sky130(devices):
    by = devices
    nmos = {name for name, device in by.items() if device.model == "sg13_lv_nmos"}
    pmos = {name for name, device in by.items() if device.model == "sg13_lv_pmos"}
    assert nmos | pmos == set(by)
    # NMOS pair on the tail, body at vss; NMOS tail and reference on ibias
    assert (by["xp1"].nets, by["xp2"].nets) == (("d1p", "inp", "tail", "vss"), ("d1n", "inn", "tail", "vss"))
    assert by["xref"].nets == ("ibias", "ibias", "vss", "vss") and by["xtail"].nets == ("tail", "ibias", "vss", "vss")
    assert by["xpd"].nets == ("tail", "tail", "tail", "vss")
    # bias: the NMOS diode of the pair-side cascodes hangs from vbnc to the tail node
    assert by["xbnc"].nets == ("vbnc", "vbnc", "tail", "vss")
    assert by["xbsk"].nets == ("vbnc", "vbcm", "vdd", "vdd")
    assert by["xbpc"].nets == ("vbpc", "vbpc", "vdd", "vdd") and by["xbsp"].nets == ("vbpc", "ibias", "vss", "vss")
    # the CMFB's replica: a load finger under a PMOS cascode copy, fed by a tail finger held at the tail's voltage
    assert by["xbcm"].nets == ("vru", "vbcm", "vdd", "vdd") and by["xbcc"].nets == ("vbcm", "vbpc", "vru", "vdd")
    assert by["xbsm"].nets == ("vtr", "ibias", "vss", "vss") and by["xbtl"].nets == ("vbcm", "vbnc", "vtr", "vss")
    # cascodes and PMOS loads on cmfb
    assert {by["xnc1"].gate, by["xnc2"].gate} == {"vbnc"} and {by["xpc1"].gate, by["xpc2"].gate} == {"vbpc"}
    assert by["xl1"].nets == ("d2a", "cmfb", "vdd", "vdd") and by["xl2"].nets == ("d2b", "cmfb", "vdd", "vdd")
    assert {"xp1", "xp2", "xtail", "xref", "xnc1", "xnc2", "xbnc", "xbsp", "xbsm", "xbtl"} <= nmos
    assert {"xl1", "xl2", "xpc1", "xpc2", "xbpc", "xbcm", "xbsk"} <= pmos
    # NMOS chopper at the pair drains, PMOS chopper at the load drains
    pair_chopper = {name for name, d in by.items() if d.gate in ("chop", "chopb") and {"d1p", "d1n"} & set(d.nets)}
    load_chopper = {name for name, d in by.items() if d.gate in ("chop", "chopb") and {"d2a", "d2b"} & set(d.nets)}
    assert pair_chopper == {"xc1a", "xc1b", "xc1c", "xc1d"} and pair_chopper <= nmos
    assert load_chopper == {"xc2a", "xc2b", "xc2c", "xc2d"} and load_chopper <= pmos
    assert [by[name].gate for name in ("xc1a", "xc1b", "xc1c", "xc1d")] == ["chop", "chop", "chopb", "chopb"]
    assert [by[name].gate for name in ("xc2a", "xc2b", "xc2c", "xc2d")] == ["chopb", "chopb", "chop", "chop"]


@pytest.mark.parametrize("chop, pair_side, load_side", [
    (1, {("d1p", "s1a"), ("d1n", "s1b")}, {("s2a", "d2a"), ("s2b", "d2b")}),
    (0, {("d1p", "s1b"), ("d1n", "s1a")}, {("s2a", "d2b"), ("s2b", "d2a")}),
])
def test_both_choppers_are_straight_when_chop_is_high(devices, chop, pair_side, load_side):
    conducting = {(d.drain, d.source) for d in devices.values()
                  if d.gate in ("chop", "chopb") and switch_is_on(d, chop)}
    assert conducting == pair_side | load_side


def test_device_lines_take_metres_and_m_alone(devices):
    point = load(POINT, "sg13g2")
    for name, key in (("xp1", "pair"), ("xl1", "load"), ("xc1a", "nchop"), ("xtail", "tail")):
        entry, params = point["ota"][key], devices[name].params
        assert params["w"] == pytest.approx(entry["w"] * 1e-6) and params["l"] == pytest.approx(entry["l"] * 1e-6)
        assert params["m"] == entry["m"] and params["ng"] == 1
    # the kit's subcircuit scales its mismatch by m itself and has no parameter mult
    assert all("mult" not in device.params for device in devices.values())
    assert devices["xpd"].params["m"] == 4


def test_layout_table_is_optional_only_for_a_kit_without_drawn_layout(tmp_path, sky130_point):
    assert load(POINT, "sg13g2")["layout"]["pair"] == {"rows": 1, "dummies": 2}
    given = tmp_path / "given.toml"
    given.write_text(POINT.read_text() + "\n[layout.pair]\nrows = 2\ndummies = 1\n")
    assert load(given, "sg13g2")["layout"]["pair"] == {"rows": 2, "dummies": 1}
    odd = tmp_path / "odd.toml"
    odd.write_text(re.sub(r"(\[ota.pair\][^\[]*)m = 8", r"\1m = 7", POINT.read_text()))
    with pytest.raises(WeyrError, match="7 fingers per side do not fill 1 rows"):
        load(odd, "sg13g2")
    sky130 = tmp_path / "sky130.toml"
    sky130.write_text(sky130_point.read_text().split("[layout.pair]")[0])
    with pytest.raises(WeyrError, match=r"table \[layout\] is missing"):
        load(sky130, "sky130")


def _run(folder, name, bench_text, netlist):
    """A bench at tt, with the header that signoff sim would give it."""
    sg13g2 = kit("sg13g2")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    header = (f"* {name} at tt\n.lib {model_library(sg13g2)} mos_tt\n.temp 27\n"
              f".param vdd=1.2 iref_scale=1 cload=5e-13\n.include {netlist}\n")
    deck.write_text(header + bench_text.split("\n", 1)[1])
    return run_deck(deck, sg13g2, 120)


def _figure(out, name):
    found = [line.split(" = ")[1] for line in out.splitlines() if line.startswith(f"{name} = ")]
    return float(found[0]) if found else None


@pytest.mark.parametrize("bench, figure, bound", [("noise", "noise_nv", 15.0), ("offset", "offset_mv", 9.0)])
def test_bench_prints_its_figure_after_the_op_check(built, bench, figure, bound):
    """The bounds are the specification's: 15 nV/rtHz at 1 MHz and 9 mV."""
    require_tool("ngspice")
    text = (built / "benches" / f"{bench}.sp").read_text()
    out = _run(built / "run" / bench, bench, text, built / "netlist" / "ota.spice")
    assert "op check" not in out
    value = _figure(out, figure)
    assert value is not None and abs(value) < bound


@pytest.mark.parametrize("bench, figure", [("noise", "noise_nv"), ("offset", "offset_mv")])
def test_bench_withholds_its_figure_when_the_loads_are_off(built, bench, figure):
    require_tool("ngspice")
    text = (built / "benches" / f"{bench}.sp").read_text()
    out = _run(built / "run_off" / bench, bench, text, SG13G2 / "ota_loads_off.spice")
    assert "op check: output common mode" in out
    assert _figure(out, figure) is None


@pytest.mark.parametrize("chop", [1, 0])
def test_both_loops_of_the_fixture_feed_back_negatively(built, chop):
    """Loop gains at 1 kHz on the noise bench: the differential one from the inputs through the OTA to the
    feedback sources, with the DC path open at AC, and the common-mode one around the servo, broken by a
    source in series with its output. Both must be negative in each chopper state."""
    require_tool("ngspice")
    point = load(POINT, "sg13g2")
    text = environment().get_template("sg13g2/noise.sp.j2").render(
        source="test", bias=point["bias"], tolerance=0.005, chop=chop, swing=0)
    assert f"efbp fbp vss {'outn' if chop else 'outp'} vss 1" in text
    assert "ecm cmfb vss" in text
    circuit = text.split(".control")[0].replace("ecm cmfb vss", "ecm cmfbx vss")
    circuit += "vinj cmfbx cmfb dc 0 ac 0\n"
    control = """.control
op
ac lin 1 1e3 1e3
let loop_diff = real((v(fbp) - v(fbn))/(v(inp) - v(inn)))
print loop_diff
alter vin acmag = 0
alter vinj acmag = 1
ac lin 1 1e3 1e3
let loop_cm = real(v(cmfbx)/v(cmfb))
print loop_cm
.endc
.end
"""
    out = _run(built / "loops" / str(chop), "loops", circuit + control, built / "netlist" / "ota.spice")
    assert _figure(out, "loop_diff") < -10
    assert _figure(out, "loop_cm") < -10


def _switch(name, gate, model):
    return Device(name, name + "_d", gate, name + "_s", "vss", model, {})


def _values(entries):
    table = {}
    for name, ron in entries:
        table.update({(name, "vds"): 0.0, (name, "vdsat"): 0.0, (name, "vgs"): 1.0, (name, "vth"): 0.4,
                      (name, "id"): 0.01 / ron, (name + "_d", "v"): 0.26, (name + "_s", "v"): 0.25})
    return table


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("pmos, nmos", [
    ("sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8"),
    ("sg13_lv_pmos", "sg13_lv_nmos"),
])
def test_pmos_and_nmos_are_told_apart_on_both_kits(order, pmos, nmos):
    assert is_pmos(pmos) and not is_pmos(nmos)
    switches = [_switch("xp", "chopb", pmos), _switch("xn", "chop", nmos)]
    switches = [switches[i] for i in order]
    assert all(switch_is_on(device, 1) and not switch_is_on(device, 0) for device in switches)
    amplifying = [Device("xl1", "d", "g", "s", "b", nmos, {})]
    table = _values([("xp", 140.0), ("xn", 160.0)])
    table.update({("xl1", "vds"): 0.3, ("xl1", "vdsat"): 0.1, ("xl1", "vgs"): 0.5, ("xl1", "vth"): 0.3,
                  ("xl1", "id"): 1e-5})
    _, worst, _, misses = evaluate([("tt", 1, table)], amplifying, switches, LIMITS)
    assert worst["pchop"][:2] == (pytest.approx(140.0), "xp")
    assert worst["nchop"][:2] == (pytest.approx(160.0), "xn")
    assert misses == ["on-resistance 160 ohm of xn at tt is above 150 ohm"]


def test_psp_outputs_are_read_as_the_quantities():
    device = Device("xl1", "d2a", "cmfb", "vdd", "vdd", "sg13_lv_pmos", {})
    outputs = {"vds": "1.7e-01", "vdss": "1.3e-01", "vgs": "4.1e-01", "vth": "3.5e-01", "ids": "9.2e-05"}
    text = "\n".join(f"@n.xdut.xl1.nsg13_lv_pmos[{name}] = {value}" for name, value in outputs.items())
    values = parse_values(text, [device])
    assert values[("xl1", "vdsat")] == pytest.approx(0.13) and values[("xl1", "id")] == pytest.approx(9.2e-5)
    with pytest.raises(WeyrError, match="no id for xl1"):
        parse_values(text.rsplit("\n", 1)[0], [device])


@pytest.mark.parametrize("floor, passes", [(17.6, True), (18.6, False)])
def test_margins_just_inside_and_just_past_the_floor(tmp_path, floor, passes):
    """The provisional point holds 18.1 mV at its worst (xnc1 at ss_hot) with the outputs at vcmo +-0.1 V."""
    require_tool("ngspice")
    system = edited_copy(SG13G2 / "system.toml", tmp_path, "saturation_margin_mv = 25", f"saturation_margin_mv = {floor}")
    write("sg13g2", SG13G2 / "point.toml", tmp_path)
    report, misses = check("sg13g2", SG13G2 / "point.toml", tmp_path, system, jobs=2)
    # five corners, two chopper states, outputs at vcmo and vcmo +-0.1 V
    assert len([line for line in report.splitlines() if re.match(r"\w+ chop [01] swing ", line)]) == 30
    assert (misses == []) == passes
    if not passes:
        assert len(misses) == 1 and re.match(r"saturation margin 18\.1 mV of xnc1 at ss_hot", misses[0])
    assert (tmp_path / "margins.txt").read_text() == report


def test_design_limits_of_sg13g2():
    from weyr.spec import design_limits
    limits = design_limits("sg13g2", ROOT / "design" / "system.toml")
    assert limits["saturation_margin_mv"] == 25 and limits["swing_v"] == 0.075
