import pytest

from weyr import WeyrError
from weyr.netlist import render, write
from weyr.point import load
from weyr.spice import read_subckt

from conftest import CASES, require_tool, run_bench_at_tt

OTA_PORTS = ["inp", "inn", "outp", "outn", "cmfb", "chop", "chopb", "vbcm", "ibias", "vdd", "vss"]


@pytest.fixture
def built(tmp_path, sky130_point):
    write("sky130", sky130_point, tmp_path)
    return tmp_path


def test_ota_ports_and_topology(built):
    ports, devices = read_subckt(built / "netlist" / "ota.spice", "ota")
    assert ports == OTA_PORTS
    by_name = {device.name: device for device in devices}
    assert "pfet" in by_name["xp1"].model and by_name["xp1"].source == "tail"
    assert by_name["xtail"].gate == "ibias"
    assert {by_name["xl1"].gate, by_name["xl2"].gate} == {"cmfb"}
    pair_chopper = {d.name for d in devices if d.gate in ("chop", "chopb") and {"d1p", "d1n"} & set(d.nets)}
    load_chopper = {d.name for d in devices if d.gate in ("chop", "chopb") and {"d2a", "d2b"} & set(d.nets)}
    assert len(pair_chopper) == 4 and len(load_chopper) == 4
    assert all("pfet" in by_name[name].model for name in pair_chopper)
    assert all("nfet" in by_name[name].model for name in load_chopper)


def test_startup_device_joins_the_replica_source_to_vbcm(built):
    _, devices = read_subckt(built / "netlist" / "ota.spice", "ota")
    by_name = {device.name: device for device in devices}
    startup = by_name["xbsu"]
    assert (startup.drain, startup.gate, startup.source, startup.body) == ("vtr", "vbpc", "vbcm", "vss")
    assert "nfet" in startup.model
    assert by_name["xbsm"].drain == "vtr" and by_name["xbtl"].source == "vtr" and by_name["xbpc"].gate == "vbpc"


def test_mismatch_follows_the_finger_count(built):
    _, devices = read_subckt(built / "netlist" / "ota.spice", "ota")
    for device in devices:
        assert device.params["mult"] == device.params["m"]


def test_nokit_is_refused(tmp_path, sky130_point):
    with pytest.raises(WeyrError, match="unknown kit 'nokit'"):
        write("nokit", sky130_point, tmp_path)


def test_sg13g2_has_no_point_yet(tmp_path):
    with pytest.raises(WeyrError, match="no design point"):
        write("sg13g2", tmp_path / "point.toml", tmp_path)


@pytest.mark.parametrize("bench, figure", [("offset", "offset_mv"), ("noise", "noise_nv")])
def test_bench_prints_after_the_op_check(built, bench, figure):
    require_tool("ngspice")
    out = run_bench_at_tt(built, bench, built / "netlist" / "ota.spice")
    assert "op check" not in out
    assert any(line.startswith(f"{figure} = ") for line in out.splitlines())


@pytest.mark.parametrize("bench, figure", [("offset", "offset_mv"), ("noise", "noise_nv")])
def test_bench_withholds_its_figure_when_the_op_is_wrong(built, bench, figure):
    """The loads' gates are tied to vss in this case, so the outputs leave vcmo."""
    require_tool("ngspice")
    out = run_bench_at_tt(built, bench, CASES / "ota_loads_off.spice")
    assert "op check: output common mode" in out
    assert not any(line.startswith(f"{figure} = ") for line in out.splitlines())


@pytest.mark.parametrize("shift_mv, passes", [(4, True), (6, False)])
def test_op_check_tolerance_just_inside_and_outside(built, sky130_point, shift_mv, passes):
    """The check's expected output common mode is moved by 4 mV and by 6 mV against a 5 mV tolerance."""
    require_tool("ngspice")
    vcmo = load(sky130_point, "sky130")["bias"]["vcmo"]
    bench = built / "benches" / "offset.sp"
    text = bench.read_text()
    check = f"abs(cm_out - {vcmo})"
    assert check in text
    bench.write_text(text.replace(check, f"abs(cm_out - {vcmo + shift_mv / 1000:.3f})"))
    out = run_bench_at_tt(built, "offset", built / "netlist" / "ota.spice")
    assert ("op check: output common mode" not in out) == passes
    assert any(line.startswith("offset_mv = ") for line in out.splitlines()) == passes
