import os
import subprocess
from pathlib import Path

import pytest

from weyr import WeyrError
from weyr.margins import classify, evaluate, on_resistance, parse_values, switch_is_on
from weyr.spice import Device, read_subckt

from conftest import CASES, require_tool

LIMITS = {"saturation_margin_mv": 25, "swing_v": 0.2, "pchop_ron_max": 400, "nchop_ron_max": 250, "startup_off_mv": 200}
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


def device(name, d, g, s, b, model=NFET):
    return Device(name, d, g, s, b, model, {})


def values(entries):
    """Device quantities; a switch named xcN is wired from net xcN_d to net xcN_s and drops 10 mV."""
    table = {}
    for name, vds, vdsat, ron in entries:
        table.update({(name, "vds"): vds, (name, "vdsat"): vdsat, (name, "vgs"): 1.5,
                      (name, "vth"): 0.5, (name, "id"): 0.01 / ron,
                      (name + "_d", "v"): 0.26, (name + "_s", "v"): 0.25})
    return table


def switch(name, gate, model=NFET):
    return device(name, name + "_d", gate, name + "_s", "vss", model)


def test_dummies_are_left_out_and_switches_found():
    devices = [device("xl1", "d2a", "cmfb", "vss", "vss"), device("xpd", "tail", "tail", "tail", "tail"),
               device("xc2a", "s2a", "chop", "d2a", "vss"), device("xc1a", "d1p", "chopb", "s1a", "vdd", PFET)]
    amplifying, switches, startup = classify(devices)
    assert [d.name for d in amplifying] == ["xl1"]
    assert [d.name for d in switches] == ["xc2a", "xc1a"]
    assert startup == []


def test_startup_device_is_judged_apart():
    devices = [device("xl1", "d2a", "cmfb", "vss", "vss"), device("xbsu", "vtr", "vbpc", "vbcm", "vss")]
    amplifying, switches, startup = classify(devices)
    assert [d.name for d in amplifying] == ["xl1"] and switches == []
    assert [d.name for d in startup] == ["xbsu"]

def test_switch_state_follows_type_and_gate():
    nmos = device("xc2a", "a", "chop", "b", "vss")
    pmos = device("xc1a", "a", "chopb", "b", "vdd", PFET)
    assert switch_is_on(nmos, 1) and not switch_is_on(nmos, 0)
    assert switch_is_on(pmos, 1) and not switch_is_on(pmos, 0)


@pytest.mark.parametrize("margin_mv, passes", [(24.9, False), (25.1, True)])
def test_margin_just_past_the_floor(margin_mv, passes):
    amplifying = [device("xl1", "d", "g", "vss", "vss")]
    run = ("tt", 1, values([("xl1", 0.3, 0.3 - margin_mv / 1000, 1e5)]))
    least, _, _, misses = evaluate([run], amplifying, [], LIMITS)
    assert least[1] == "xl1"
    assert (misses == []) == passes


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margin_is_picked_in_either_order(order):
    amplifying = [device("xl1", "d", "g", "vss", "vss"), device("xl2", "d", "g", "vss", "vss")]
    runs = [("tt", 1, values([("xl1", 0.30, 0.20, 1e5), ("xl2", 0.30, 0.24, 1e5)])),
            ("ss_hot", 1, values([("xl1", 0.30, 0.23, 1e5), ("xl2", 0.30, 0.21, 1e5)]))]
    runs = [runs[i] for i in order]
    least, _, _, _ = evaluate(runs, amplifying, [], LIMITS)
    assert least[1:] == ("xl2", "tt")
    assert least[0] == pytest.approx(0.06)


@pytest.mark.parametrize("ron, passes", [(250.5, False), (249.5, True)])
def test_switch_resistance_just_past_its_budget(ron, passes):
    switches = [switch("xc2a", "chop")]
    amplifying = [device("xl1", "d", "g", "vss", "vss")]
    run = ("ss_hot", 1, values([("xc2a", 0.0, 0.0, ron), ("xl1", 0.3, 0.1, 1e5)]))
    _, worst, _, misses = evaluate([run], amplifying, switches, LIMITS)
    assert worst["nchop"][1] == "xc2a"
    assert (misses == []) == passes


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_resistance_is_picked_in_either_order(order):
    switches = [switch("xc1a", "chopb", PFET), switch("xc1b", "chopb", PFET)]
    amplifying = [device("xl1", "d", "g", "vss", "vss")]
    runs = [("tt", 1, values([("xc1a", 0, 0, 150), ("xc1b", 0, 0, 160), ("xl1", 0.3, 0.1, 1e5)])),
            ("ss_hot", 1, values([("xc1a", 0, 0, 210), ("xc1b", 0, 0, 205), ("xl1", 0.3, 0.1, 1e5)]))]
    runs = [runs[i] for i in order]
    _, worst, _, _ = evaluate(runs, amplifying, switches, LIMITS)
    assert worst["pchop"][1:3] == ("xc1a", "ss_hot")
    assert worst["pchop"][0] == pytest.approx(210)


def test_off_switches_are_not_judged():
    switches = [switch("xc2c", "chopb")]
    amplifying = [device("xl1", "d", "g", "vss", "vss")]
    run = ("tt", 1, values([("xc2c", 0, 0, 1e12), ("xl1", 0.3, 0.1, 1e5)]))
    _, worst, _, misses = evaluate([run], amplifying, switches, LIMITS)
    assert "nchop" not in worst
    assert misses == ["no nchop switch was on in any run"]


STARTUP = device("xbsu", "vtr", "vbpc", "vbcm", "vss")
LOAD = device("xl1", "d", "g", "vss", "vss")


def _startup_values(vgs, vth):
    table = values([("xl1", 0.3, 0.1, 1e5)])
    table.update({("xbsu", "vds"): 0.7, ("xbsu", "vdsat"): 0.05, ("xbsu", "vgs"): vgs, ("xbsu", "vth"): vth,
                  ("xbsu", "id"): 1e-15})
    return table


@pytest.mark.parametrize("margin_mv, passes", [(199.9, False), (200.1, True)])
def test_startup_just_past_its_floor(margin_mv, passes):
    run = ("ff_cold", 1, _startup_values(0.8 - margin_mv / 1000, 0.8))
    _, _, off, misses = evaluate([run], [LOAD], [], LIMITS, [STARTUP])
    assert off[1:] == ("xbsu", "ff_cold")
    assert off[0] == pytest.approx(margin_mv / 1000)
    assert (misses == []) == passes


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_startup_margin_is_picked_in_either_order(order):
    runs = [("tt", 1, _startup_values(-0.17, 0.83)), ("ff_cold", 1, _startup_values(-0.07, 0.80))]
    runs = [runs[i] for i in order]
    _, _, off, _ = evaluate(runs, [LOAD], [], LIMITS, [STARTUP])
    assert off[1:] == ("xbsu", "ff_cold")
    assert off[0] == pytest.approx(0.87)


@pytest.mark.parametrize("kit_name, vgs, vth", [("sky130", 0.1, -0.5), ("sg13g2", -0.1, 0.5)])
def test_pmos_startup_follows_each_model_sign(kit_name, vgs, vth):
    """A PMOS gate 0.1 V above its source with a 0.5 V threshold, in BSIM4's signs and in PSP's."""
    pmos = device("xbsu", "vtr", "vbnc", "vbcm", "vdd", PFET)
    _, _, off, _ = evaluate([("tt", 1, _startup_values(vgs, vth))], [LOAD], [], LIMITS, [pmos], kit_name)
    assert off[0] == pytest.approx(0.6)


def test_startup_without_its_values_fails():
    good = "\n".join(f"@m.xdut.xbsu.m{NFET}[{q}] = 1.0e-01" for q in ("vds", "vdsat", "vgs", "vth", "id"))
    assert parse_values(good, [STARTUP])[("xbsu", "vth")] == pytest.approx(0.1)
    with pytest.raises(WeyrError, match="no vth for xbsu"):
        parse_values(good.replace("[vth]", "[vthx]"), [STARTUP])


def test_netlist_without_startup_device_is_refused(tmp_path):
    """The margins check of sky130 needs the start-up device; the case netlist predates it."""
    from weyr.margins import check
    netlist = tmp_path / "netlist"
    netlist.mkdir()
    (netlist / "ota.spice").write_text((CASES / "ota_loads_off.spice").read_text())
    with pytest.raises(WeyrError, match="has no start-up device xbsu"):
        check("sky130", build=tmp_path)


def test_no_runs_is_an_error():
    with pytest.raises(WeyrError, match="no operating point"):
        evaluate([], [], [], LIMITS)


def test_missing_and_garbled_values_fail():
    devices = [device("xl1", "d2a", "cmfb", "vss", "vss")]
    good = "\n".join(f"@m.xdut.xl1.m{NFET}[{q}] = 1.0e-01" for q in ("vds", "vdsat", "vgs", "vth", "id"))
    assert parse_values(good, devices)[("xl1", "vds")] == pytest.approx(0.1)
    with pytest.raises(WeyrError, match="no id for xl1"):
        parse_values(good.rsplit("\n", 1)[0], devices)
    with pytest.raises(WeyrError, match="no voltage of net d2a at switch xl1"):
        parse_values(good, devices, devices)
    with pytest.raises(WeyrError, match="unreadable value"):
        parse_values(good.replace("1.0e-01", "1.0e-0.1", 1), devices)
    with pytest.raises(WeyrError, match="unreadable value"):
        parse_values(good.replace("1.0e-01", "nan", 1), devices)


def test_netlist_reader_fails_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(WeyrError, match="no netlist; run weyr netlist first"):
        read_subckt(tmp_path / "ota.spice", "ota")
    with pytest.raises(WeyrError, match="unreadable parameter 'w=abc'"):
        read_subckt(CASES / "ota_garbled.spice", "ota")
    with pytest.raises(WeyrError, match="no subcircuit named other"):
        read_subckt(CASES / "ota_garbled.spice", "other")


def test_device_quantities_against_a_second_measurement(tmp_path):
    """vds against the node voltages, vdsat against vgs - vth, and the on-resistance from the
    operating point against the small-signal impedance of an AC run."""
    require_tool("ngspice")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = tmp_path / "device.sp"
    deck.write_text(f"""* one load device in saturation and one switch carrying a branch current
.lib {models} tt
vd d 0 0.45
vs s 0 0.05
vg g 0 1.0
xload d g s 0 {NFET} w=8 l=3 m=4 mult=4
vsw a 0 0.25
isw 0 b dc 90u ac 1
vsg sg 0 1.8
xsw b sg a 0 {NFET} w=10 l=0.15 m=1 mult=1
.control
op
print @m.xload.m{NFET}[vds] @m.xload.m{NFET}[vdsat] @m.xload.m{NFET}[vgs] @m.xload.m{NFET}[vth]
print @m.xsw.m{NFET}[id] v(b) v(a)
ac lin 1 1k 1k
print abs(v(b))
.endc
.end
""")
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
    got = {}
    for line in out.splitlines():
        name, sign, value = line.partition(" = ")
        if sign and name.startswith(("@", "v(", "abs(")):
            got[name.strip()] = float(value.split(",")[0])
    vds = got[f"@m.xload.m{NFET}[vds]"]
    vdsat = got[f"@m.xload.m{NFET}[vdsat]"]
    overdrive = got[f"@m.xload.m{NFET}[vgs]"] - got[f"@m.xload.m{NFET}[vth]"]
    assert vds == pytest.approx(0.40, abs=0.002)
    assert 0.6 * overdrive < vdsat < 1.4 * overdrive

    switch = Device("xsw", "b", "sg", "a", "0", NFET, {})
    table = {("xsw", "id"): got[f"@m.xsw.m{NFET}[id]"], ("b", "v"): got["v(b)"], ("a", "v"): got["v(a)"]}
    assert on_resistance(switch, table) == pytest.approx(got["abs(v(b))"], rel=0.05)


def test_design_limits_missing_or_garbled(tmp_path):
    from weyr.spec import design_limits
    with pytest.raises(WeyrError, match="no design limits"):
        design_limits("sky130", tmp_path / "system.toml")
    garbled = tmp_path / "system.toml"
    garbled.write_text('[sky130]\nsaturation_margin_mv = "25"\nswing_v = 0.2\npchop_ron_max = 400\nnchop_ron_max = 250\n')
    with pytest.raises(WeyrError, match="saturation_margin_mv = '25' is not a positive number"):
        design_limits("sky130", garbled)
    garbled.write_text("[sky130]\nsaturation_margin_mv = 25\nswing_v = 0.2\npchop_ron_max = 400\nnchop_ron_max = 250\n")
    with pytest.raises(WeyrError, match="startup_off_mv = None is not a positive number"):
        design_limits("sky130", garbled)
    garbled.write_text("[sky130\n")
    with pytest.raises(WeyrError, match="not valid TOML"):
        design_limits("sky130", garbled)
    with pytest.raises(WeyrError, match="unknown kit 'nokit'"):
        design_limits("nokit", garbled)


def test_corners_missing_or_garbled(tmp_path):
    from weyr.spec import corners
    assert [c["name"] for c in corners("sky130")] == ["tt", "ss_hot", "ff_cold", "sf", "fs"]
    with pytest.raises(WeyrError, match="no specification for kit sky130"):
        corners("sky130", tmp_path / "limits.toml")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nparams = {cload = 5e-13}\n')
    with pytest.raises(WeyrError, match="corner tt lacks 'iref_scale'"):
        corners("sky130", limits)
    limits.write_text('kind = "analog"\n')
    with pytest.raises(WeyrError, match="no \\[\\[corner\\]\\] entries"):
        corners("sky130", limits)
