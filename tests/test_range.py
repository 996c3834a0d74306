import subprocess

import numpy as np
import pytest

from weyr import WeyrError
from weyr import gmid
from weyr.spec import conditions, range_processes, tables
from weyr.spice import Device

from conftest import ROOT, SKY130_MODELS, edited_copy, require_tool

SYSTEM = ROOT / "design" / "system.toml"
PROCESSES = 'range_processes = ["tt", "ss", "ff"]'


def by_name(kit_name, system=SYSTEM, limits=None):
    return {entry["name"]: entry for entry in conditions(kit_name, system, limits)}


def test_crossings_of_the_corners_span():
    every = by_name("sky130")
    crossings = [entry for entry in every.values() if not entry["corner"]]
    assert [entry["name"] for entry in every.values() if entry["corner"]] == ["tt", "ss_hot", "ff_cold", "sf", "fs"]
    # ss_hot and ff_cold are crossings themselves, so each of the three processes adds four less those two
    assert len(crossings) == 10
    assert {(entry["vdd"], entry["temp"]) for entry in crossings} == {(1.62, -40), (1.62, 85), (1.98, -40), (1.98, 85)}
    low_cold = every["ss_low_cold"]
    assert (low_cold["process"], low_cold["vdd"], low_cold["temp"]) == ("ss", 1.62, -40)
    assert (low_cold["iref_scale"], low_cold["cap"]) == (0.9, "high")
    assert (every["ff_low_hot"]["iref_scale"], every["ff_low_hot"]["cap"]) == (1.1, "low")
    assert every["tt_low_cold"]["iref_scale"] == 1.0


def test_crossing_tables_reuse_a_corner_only_at_the_highest_supply():
    every = by_name("sky130")
    # ff_cold is swept to 1.98 V, ss_hot only to 1.62 V
    assert every["ff_low_cold"]["table"] == "ff_cold"
    assert every["ss_high_hot"]["table"] == "range_ss_hot"
    assert every["tt_low_cold"]["table"] == every["tt_high_cold"]["table"] == "range_tt_cold"
    built = {entry["name"]: entry for entry in tables("sky130")}
    assert sorted(name for name, entry in built.items() if not entry["corner"]) == [
        "range_ff_hot", "range_ss_cold", "range_ss_hot", "range_tt_cold", "range_tt_hot"]
    for name in ("range_ss_hot", "range_tt_cold"):
        assert built[name]["vdd"] == 1.98 and built[name]["noise"] is False
    assert all(entry.get("noise", True) for entry in built.values() if entry["corner"])


def test_kit_without_processes_has_its_corners_only():
    assert range_processes("sg13g2") == []
    assert [entry["name"] for entry in conditions("sg13g2")] == ["tt", "ss_hot", "ff_cold", "sf", "fs"]


@pytest.mark.parametrize("value, message", [
    ('"tt"', "is not a list of process names"),
    ('["tt", 3]', "is not a list of process names"),
    ('["tt", "tt"]', "names a process twice"),
])
def test_garbled_processes_fail(tmp_path, value, message):
    system = edited_copy(SYSTEM, tmp_path, PROCESSES, f"range_processes = {value}")
    with pytest.raises(WeyrError, match=message):
        conditions("sky130", system)


def test_process_without_one_corner_fails(tmp_path):
    system = edited_copy(SYSTEM, tmp_path, PROCESSES, 'range_processes = ["tt", "sf", "snf"]')
    with pytest.raises(WeyrError, match="0 corners of process snf"):
        conditions("sky130", system)
    limits = tmp_path / "limits.toml"
    limits.write_text((ROOT / "signoff" / "integrator_sky130.limits.toml").read_text().replace(
        'name = "fs"\nprocess = "fs"', 'name = "fs"\nprocess = "tt"'))
    with pytest.raises(WeyrError, match="2 corners of process tt"):
        conditions("sky130", SYSTEM, limits)


@pytest.fixture(scope="module")
def sky130_sizing():
    from weyr.size import Sizing
    return Sizing("sky130").run()


def noiseless(contents):
    data = {key: value for key, value in contents.items() if key.rsplit(".", 1)[-1] not in ("sth", "sfl", "ef")}
    data["noise_source"] = np.array("none")
    return data


@pytest.fixture(scope="module")
def contents():
    with np.load(gmid.table_path("sky130", "tt")) as data:
        return {key: data[key] for key in data.files}


def test_table_without_noise_looks_up_and_refuses_noise(contents, tmp_path):
    path = tmp_path / "tt.npz"
    np.savez(path, **noiseless(contents))
    table = gmid.load("sky130", "tt", path=path)
    found = table.at("nfet_01v8", 1.0, 0.8, 0.4, 0.0, width=1.26)
    full = gmid.load("sky130", "tt").at("nfet_01v8", 1.0, 0.8, 0.4, 0.0, width=1.26)
    assert found.id_w == full.id_w and found.vdsat == full.vdsat
    assert np.isnan(found.sth_w)
    with pytest.raises(WeyrError, match="holds no noise"):
        found.input_noise(10.0, 1e6)


def test_table_with_an_unknown_noise_source_fails(contents, tmp_path):
    data = dict(contents, noise_source=np.array("guessed"))
    path = tmp_path / "tt.npz"
    np.savez(path, **data)
    with pytest.raises(WeyrError, match="noise_source 'guessed' is not analysis, model or none"):
        gmid.load("sky130", "tt", path=path)


def test_table_that_claims_noise_but_holds_none_fails(contents, tmp_path):
    data = dict(noiseless(contents), noise_source=np.array("analysis"))
    path = tmp_path / "tt.npz"
    np.savez(path, **data)
    with pytest.raises(WeyrError, match="lacks nfet_01v8.sth"):
        gmid.load("sky130", "tt", path=path)


def test_deck_without_noise_has_no_noise_analyses():
    from weyr.kits import kit
    from weyr.tables import render
    corner = dict(by_name("sky130")["ss_low_cold"], name="range_ss_cold", vdd=1.98)
    assert "noise v(out)" in render(kit("sky130"), corner)
    assert "noise v(out)" not in render(kit("sky130"), corner, noise=False)


def test_rooms_are_reported_at_every_condition(sky130_sizing):
    sizing = sky130_sizing
    assert set(sizing.room_table) == set(sizing.conditions)
    least = min(min(room.values()) for room in sizing.room_table.values())
    assert least == pytest.approx(sizing.output_room)


def test_given_diode_sets_the_drain_source_voltage(sky130_sizing):
    """The pair's drain-source voltage at a condition is the pcas diode's gate-source voltage less the pair
    cascode's and the chopper's drop, each looked up on its own."""
    sizing = sky130_sizing
    stack = sizing.stack("ss_low_cold")
    corner = sizing.conditions["ss_low_cold"]
    finger = sizing.current["finger"] * corner["iref_scale"]
    diode = sizing.diode_vgs("ss_low_cold", "pcas_diode", sizing.chosen["branch_sink"]["m"] * finger,
                             sizing.chosen["pcas_diode"])
    side = sizing.current["side"] * corner["iref_scale"]
    cascode = sizing.chosen["pair_cascode"]
    vgs = sizing.lookup("ss_low_cold", "pair_cascode", side, cascode["w"] * cascode["m"]).vgs
    assert stack["pair_vds"] == pytest.approx(diode - vgs - stack["drops"]["pair_chopper"])
    # the diode's node moves with temperature unlike the cascode's, so the two ends of the range differ
    assert abs(sizing.stack("ff_low_hot")["pair_vds"] - stack["pair_vds"]) > 0.01


def test_margins_deck_sweeps_to_the_swing_and_checks_it():
    from weyr.kits import kit
    from weyr.margins import OUTPUTS
    from weyr.netlist import OP_TOLERANCE, environment
    template = environment().get_template("sky130/margins.sp.j2")
    corner = by_name("sky130")["ss_low_cold"]
    bias = {"vcmi": 0.4, "vcmo": 0.65, "ibias_ua": 8.0}
    common = dict(corner=corner, models="models", netlist="ota.spice", section="ss", outputs=OUTPUTS["sky130"],
                  bias=bias, devices=[], source="point.toml", nets=["s1a"], tolerance=OP_TOLERANCE)
    swung = template.render(chop=0, swing=-0.2, **common)
    assert "dc vswp 0 0.2 0.05" in swung
    assert "swing=0\n" in swung and "if abs(diff_out - 0.4)" in swung
    assert "let node = v(xdut.s1a)[last]" in swung
    still = template.render(chop=1, swing=0.0, **common)
    assert "\nop\n" in still and "dc vswp" not in still and "[last]" not in still


def test_margins_sweep_against_an_op_at_the_same_swing(tmp_path):
    """The device values that the margins deck prints after its sweep, against a plain op of the fixture with the
    same swing at tt, where that op converges."""
    require_tool("ngspice")
    from weyr.margins import OUTPUTS
    from weyr.netlist import OP_TOLERANCE, environment
    from weyr.point import load
    point = load(ROOT / "design" / "sky130" / "point.toml", "sky130")
    netlist = ROOT / "build" / "sky130" / "netlist" / "ota.spice"
    model = "sky130_fd_pr__nfet_01v8"

    swung = environment().get_template("sky130/margins.sp.j2").render(
        corner=by_name("sky130")["tt"], chop=1, swing=0.2, models=SKY130_MODELS, netlist=netlist, section="tt",
        outputs=OUTPUTS["sky130"], bias=point["bias"], devices=[Device("xnc1", "outn", "vbnc", "s2a", "vss", model, {})], source="point.toml", nets=["s2a"],
        tolerance=OP_TOLERANCE)
    plain = swung.replace("swing=0\n", "swing=0.2\n").replace("let last = length(v(inp)) - 1\n", "")
    plain = plain.replace(plain[plain.index("dc vswp"):plain.index("\n", plain.index("dc vswp"))], "op")
    plain = plain.replace("[last]", "")
    got = []
    for name, text in (("swept", swung), ("plain", plain)):
        (tmp_path / f"{name}.sp").write_text(text)
        out = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
        assert "op check" not in out, name
        lines = dict(line.split(" = ") for line in out.splitlines() if line.startswith(("@m.", "v(xdut.")))
        got.append((float(lines[f"@m.xdut.xnc1.m{model}[vds]"]), float(lines["v(xdut.s2a)"])))
    # the cascode's drain is an output, so a value from an earlier point of the sweep would be 0.1 V off
    assert got[0][0] == pytest.approx(got[1][0], abs=1e-3)
    assert got[0][1] == pytest.approx(got[1][1], abs=1e-3)


@pytest.mark.parametrize("order", [("tt", "ss_low_cold"), ("ss_low_cold", "tt")])
def test_report_names_the_least_room_in_either_order(order):
    from types import SimpleNamespace
    from weyr.size import rooms_section
    rooms = {"tt": {"tail": 0.050, "pair side": 0.030, "load side": 0.040, "pair": 0.020, "load": 0.060},
             "ss_low_cold": {"tail": 0.004, "pair side": 0.200, "load side": 0.090, "pair": 0.010, "load": 0.030}}
    every = by_name("sky130")
    sizing = SimpleNamespace(
        conditions={name: every[name] for name in order}, room_table={name: rooms[name] for name in order},
        stacks={name: {"vgs": 1.0, "pmos_pair": True} for name in order}, vcmi=0.38,
        limits={"saturation_margin_mv": 25, "swing_v": 0.2})
    assert "The least room is 4 mV at ss_low_cold." in rooms_section(sizing)
