import re
import subprocess

import pytest

from weyr import netlist
from weyr.netlist import environment, write

from conftest import ROOT, require_tool, run_bench_at_tt


def _figures(out, name):
    return [float(line.split("=")[1]) for line in out.splitlines() if re.match(rf"{name}\s+=", line)]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sky130")
    write("sky130", ROOT / "design" / "sky130" / "point.toml", folder)
    return folder


def test_supply_and_references_ramp_from_zero(built):
    text = (built / "benches" / "startup.sp").read_text()
    for line in ("vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})", "vvcmi vcmi vss dc {vcmi} pwl(0 0 {ramp} {vcmi})",
                 "vvcmo vcmo vss dc {vcmo} pwl(0 0 {ramp} {vcmo})"):
        assert line in text
    assert ".ic" not in text and "uic" not in text and ".nodeset" not in text


def test_each_ramp_is_judged_its_time_after_the_ramp(built):
    text = (built / "benches" / "startup.sp").read_text()
    after, mean = netlist.STARTUP_AFTER_NS, netlist.STARTUP_MEAN_NS
    for _, ramp in netlist.STARTUP_RAMPS_NS:
        assert f"alterparam ramp={ramp}n" in text
        assert f"tran 1n {ramp + after}n " in text
        assert f"from={ramp + after - mean}n to={ramp + after}n" in text
    assert len(re.findall(r"^echo \"bias_pct = ", text, re.M)) == len(netlist.STARTUP_RAMPS_NS)


def test_sg13g2_has_no_startup_bench(tmp_path):
    write("sg13g2", ROOT / "design" / "sg13g2" / "point.toml", tmp_path)
    assert not (tmp_path / "benches" / "startup.sp").exists()


def test_the_schematic_comes_up_after_both_ramps(built):
    figures = _figures(run_bench_at_tt(built, "startup", built / "netlist" / "ota.spice"), "bias_pct")
    assert len(figures) == len(netlist.STARTUP_RAMPS_NS)
    assert all(99 < value < 101 for value in figures)


def test_the_schematic_without_its_startup_device_stays_dead(built, tmp_path):
    text = (built / "netlist" / "ota.spice").read_text()
    assert "\nxbsu " in text
    dead = tmp_path / "ota.spice"
    dead.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xbsu ")) + "\n")
    figures = _figures(run_bench_at_tt(built, "startup", dead), "bias_pct")
    assert len(figures) == len(netlist.STARTUP_RAMPS_NS)
    assert all(value < 10 for value in figures)


# the measure on made-up supply currents

def _measure(folder, waveform, op_ua="200"):
    """bias_pct of a supply that delivers the pwl current waveform (uA), the operating point's current op_ua."""
    require_tool("ngspice")
    snippet = environment().get_template("sky130/startup_measure.j2").render(from_ns=4000, stop_ns=5000)
    setting = f'set op_ua = "{op_ua}"\n' if op_ua is not None else ""
    deck = folder / "measure.sp"
    deck.write_text(f"* measure\nvdd vdd 0 1\niload vdd 0 pwl({waveform})\n.control\n{setting}"
                    f"tran 1n 5000n 0 10n\n{snippet}.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    return result.stdout + result.stderr


@pytest.mark.parametrize("current_ua, expected", [(197.9, 98.95), (198.1, 99.05), (201.9, 100.95), (202.1, 101.05)])
def test_percent_of_the_operating_point_just_past_each_limit(tmp_path, current_ua, expected):
    out = _measure(tmp_path, f"0 {current_ua}u 5000n {current_ua}u")
    assert _figures(out, "bias_pct") == pytest.approx([expected], abs=1e-3)


def test_only_the_last_microsecond_counts(tmp_path):
    """A dead start until 3.99 us, then the full current: the window from 4 us sees only the biased part."""
    out = _measure(tmp_path, "0 12u 3990n 12u 4000n 200u 5000n 200u")
    assert _figures(out, "bias_pct") == pytest.approx([100.0], abs=0.05)


def test_a_dead_supply_reads_low(tmp_path):
    out = _measure(tmp_path, "0 12u 5000n 12u")
    assert _figures(out, "bias_pct") == pytest.approx([6.0], abs=1e-3)


@pytest.mark.parametrize("op_ua", [None, "garbled"])
def test_missing_or_garbled_operating_point_prints_no_figure(tmp_path, op_ua):
    out = _measure(tmp_path, "0 200u 5000n 200u", op_ua)
    assert not [line for line in out.splitlines() if re.match(r"bias_pct\s+=\s+[-+0-9.]", line)]
