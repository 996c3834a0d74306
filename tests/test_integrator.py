import math
import re
import shutil
import subprocess
import tomllib

import jinja2
import numpy as np
import pytest

from weyr import WeyrError, clock, netlist
from weyr.kits import kit, model_library
from weyr.netlist import environment, render, write
from weyr.point import SWITCHES, load
from weyr.spice import run_deck

from conftest import ROOT, edited_copy, require_tool, without_table

# the plan's port table, buses from the high bit down
PORTS = (["inp", "inn", "outp", "outn", "fbp", "fbn", "vcmi", "vcmo", "vrefp", "vrefn", "ibias",
          "phi1", "phi1b", "phi1d", "phi1db", "phi2", "phi2b", "phi2d", "phi2db", "chop", "chopb"]
         + [f"dac{bit}" for bit in range(15, -1, -1)] + [f"dacb{bit}" for bit in range(15, -1, -1)]
         + ["exp", "expb", "rst", "rstb"]
         + [f"trim{bit}" for bit in range(3, -1, -1)] + [f"trimb{bit}" for bit in range(3, -1, -1)]
         + ["vdd", "vss"])
KITS = ("sky130", "sg13g2")
MIM = {"sky130": "sky130_fd_pr__cap_mim_m3_1", "sg13g2": "cap_cmim"}


def _point(name):
    return ROOT / "design" / name / "point.toml"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folders = {}
    for name in KITS:
        folder = tmp_path_factory.mktemp(name)
        write(name, _point(name), folder)
        folders[name] = folder
    return folders


def _instances(path):
    """Instance lines of the integrator subcircuit: name, nets and the model or subcircuit."""
    text = path.read_text()
    body = text.split(".subckt integrator", 1)[1].split(".ends", 1)[0]
    lines = [line.split() for line in body.splitlines()[1:] if line.strip() and not line.startswith("*")]
    return lines


@pytest.mark.parametrize("name", KITS)
def test_integrator_has_the_plan_ports_in_order(built, name):
    text = (built[name] / "netlist" / "integrator.spice").read_text()
    header = re.search(r"^\.subckt integrator (.*)$", text, re.M)
    assert header.group(1).split() == PORTS


@pytest.mark.parametrize("name", KITS)
def test_integrator_holds_only_kit_devices(built, name):
    """Every element is a MOS of the kit, a MIM unit of the kit or the OTA: nothing ideal."""
    models = {kit(name).prefix + model for model in kit(name).models}
    for words in _instances(built[name] / "netlist" / "integrator.spice"):
        assert words[0].startswith("x"), words
        named = [word for word in words if word in models or word in (MIM[name], "ota")]
        assert len(named) == 1, words


@pytest.mark.parametrize("name", KITS)
def test_named_nets_for_the_servos(built, name):
    nets = {net for words in _instances(built[name] / "netlist" / "integrator.spice") for net in words[1:]}
    assert {"sump", "sumn", "cmfbc", "vbcm", "tbp", "tbn", "kbp", "kbn", "kcp", "kcn"} <= nets


@pytest.mark.parametrize("name", KITS)
def test_capacitor_units_follow_the_point(built, name):
    point = load(_point(name), name)
    network = point["network"]
    counts = {}
    for words in _instances(built[name] / "netlist" / "integrator.spice"):
        if MIM[name] in words:
            m = int(next(word for word in words if word.startswith("m="))[2:])
            counts[words[0][:3]] = counts.get(words[0][:3], 0) + m
    assert counts["xcs"] == 2 * network["cs_units"]
    assert counts["xci"] == 2 * network["cia_units"]
    assert counts["xck"] == 2 * network["ck_units"]
    assert counts["xcc"] == 2 * network["cc_units"]
    assert counts["xcr"] == 2 * network["cr_units"]
    assert counts["xtb"] == counts["xkb"] == 2 * network["trim_bridge"]
    assert counts["xta"] == counts["xka"] == 2 * (2 ** network["trim_bits"] - 1)


@pytest.mark.parametrize("old, new, message", [
    ("cia_units = 8\n", "", r"\[network\]: cia_units is missing"),
    ("trim_bridge", "trim_bridges", r"\[network\]: trim_bridge is missing"),
    ("[switch.top_sum]", "[switch.top_summing]", r"\[switch\]: unknown switch top_summing"),
    ("vrefn = 0.45\n", "", r"\[bias\]: vrefn is missing"),
    ("full_scale = 0.7875\n", "", r"\[bias\]: full_scale is missing"),
    ("input_cm_tolerance = ", "input_cm_tolerances = ", r"\[bias\]: input_cm_tolerance is missing"),
    ("cp_ota_ff = ", "cp_ota_fF = ", r"\[network\]: cp_ota_ff is missing"),
    ("trim_element_ff = 9.52\n", "trim_element_ff = -9.52\n", r"\[network\]: trim_element_ff = -9.52 must be positive"),
])
def test_point_with_an_entry_missing_fails_clearly(tmp_path, old, new, message):
    with pytest.raises(WeyrError, match=message):
        load(edited_copy(_point("sky130"), tmp_path, old, new), "sky130")


def test_point_with_a_switch_missing_fails_clearly(tmp_path):
    with pytest.raises(WeyrError, match=r"\[switch.ck_out\]: table is missing"):
        load(without_table(_point("sky130"), tmp_path, "switch.ck_out"), "sky130")


def test_switch_of_the_wrong_type_fails(tmp_path):
    path = edited_copy(_point("sky130"), tmp_path, 'dac_low]\nn = {model = "nfet_01v8_lvt", w = 2.0, l = 0.15',
                       'dac_low]\nn = {model = "pfet_01v8_lvt", w = 2.0, l = 0.35')
    with pytest.raises(WeyrError, match=r"\[switch.dac_low\]: n = pfet_01v8_lvt is of the other type"):
        load(path, "sky130")


def test_every_switch_is_in_the_point():
    for name in KITS:
        assert set(load(_point(name), name)["switches"]) == set(SWITCHES)


def test_nokit_is_refused(tmp_path):
    with pytest.raises(WeyrError, match="unknown kit 'nokit'"):
        write("nokit", _point("sky130"), tmp_path)


# clocking

def test_phases_never_overlap_and_the_delayed_phases_fall_late():
    plan = clock.schedule([clock.Cycle(rst=1), clock.Cycle(exp=1, chop=0), clock.Cycle(phi2=400e-9)], 16)

    def high(name):
        points = plan.levels[name]
        spans = []
        for (time, level), (next_time, next_level) in zip(points, points[1:]):
            if level == 0 and next_level == 1:
                start = next_time
            if level == 1 and next_level == 0:
                spans.append((start, next_time))
        return spans

    phi1, phi1d, phi2, phi2d = high("phi1"), high("phi1d"), high("phi2"), high("phi2d")
    assert len(phi1) == len(phi2) == 3
    for (a_start, a_end), (b_start, b_end) in zip(phi1d, phi2):
        assert b_start - a_end >= clock.GAP - 1e-15
    for (a_end, b_end) in zip(phi1, phi1d):
        assert b_end[1] - a_end[1] == pytest.approx(clock.DELAY)
    for (start, end), following in zip(phi2d, phi1[1:]):
        assert following[0] - end >= clock.GAP - 1e-15
    assert phi2[2][1] - phi2[2][0] == pytest.approx(400e-9)
    assert phi2[0][0] == pytest.approx(plan.phi2_rise[0] + clock.EDGE)
    assert plan.cycle_start[1] - plan.cycle_start[0] == pytest.approx(clock.PERIOD)


def test_levels_change_only_in_phi1():
    plan = clock.schedule([clock.Cycle(rst=1), clock.Cycle(exp=1, chop=0, dac=(1,) * 16)], 16)
    start = plan.cycle_start[1]
    for name in ("exp", "chop", "dac15"):
        edges = [time for time, _ in plan.levels[name][1:]]
        assert edges and all(start < time < start + clock.PHASE for time in edges), name


def _edges(points):
    """(time, level) where a signal starts to change, and the level it goes to."""
    return [(time, after) for (time, before), (_, after) in zip(points, points[1:]) if before != after]


def _level(points, times):
    return np.interp(times, [time for time, _ in points], [level for _, level in points])


RESETS = [clock.Cycle(rst=1), clock.Cycle(exp=1, chop=0), clock.Cycle(rst=1, phi2=400e-9), clock.Cycle()]


def test_reset_rises_and_falls_with_phi1_of_its_cycles():
    plan = clock.schedule(RESETS, 16)
    start = plan.cycle_start
    # high from t = 0, so that the operating point is the reset state
    assert plan.levels["rst"][0] == (0.0, 1)
    assert _edges(plan.levels["rst"]) == [(start[0] + clock.PHASE, 0), (start[2], 1), (start[2] + clock.PHASE, 0)]
    assert set(_edges(plan.levels["rst"])) <= set(_edges(plan.levels["phi1"]))


def test_reset_is_low_whenever_phi2_is_high():
    plan = clock.schedule(RESETS, 16)
    times = np.linspace(0.0, plan.end, 200001)
    phi2 = _level(plan.levels["phi2"], times)
    rst = _level(plan.levels["rst"], times)
    assert (phi2 > 0).sum() > times.size / 3
    assert not ((phi2 > 0) & (rst > 0)).any()
    # and high through the phi1 of each reset cycle
    phi1 = _level(plan.levels["phi1"], times)
    for number, cycle in enumerate(RESETS):
        inside = (phi1 == 1) & (times >= plan.cycle_start[number]) & (times < plan.phi2_rise[number])
        assert inside.any()
        assert (rst[inside] == cycle.rst).all(), number


def test_complements_and_their_levels():
    plan = clock.schedule([clock.Cycle(exp=1)], 16)
    text = clock.sources(plan, {"exp": ("0", "{expcfg*vdd}"), "expb": ("{vdd-expcfg*vdd}", "{vdd}")})
    assert "vdacb3 dacb3 vss" in text and "vdac3b" not in text
    assert "vexp exp vss pwl(0n {expcfg*vdd})" in text
    assert "vexpb expb vss pwl(0n {vdd-expcfg*vdd})" in text


@pytest.mark.parametrize("cycles, message", [
    ([], "at least one cycle"),
    ([clock.Cycle(dac=(1,) * 15)], "15 DAC bits for 16 elements"),
])
def test_bad_schedule_fails(cycles, message):
    with pytest.raises(WeyrError, match=message):
        clock.schedule(cycles, 16)


# the loop testbench's op check

def _run_loop(folder, bench_text):
    sky130 = kit("sky130")
    deck = folder / "loop_run.sp"
    netlists = "".join(f".include {folder / 'netlist' / name}.spice\n" for name in ("ota", "integrator"))
    header = (f"* loop at tt\n.lib {model_library(sky130)} tt\n.temp 27\n"
              f".param vdd=1.8 iref_scale=1 cload=5e-13\n{netlists}")
    deck.write_text(header + bench_text.split("\n", 1)[1])
    return run_deck(deck, sky130, 600)


def _figures(out, name):
    return [float(line.split("=")[1]) for line in out.splitlines()
            if re.match(rf"{name}\s+=", line)]


def test_loop_prints_every_figure_after_its_op_check(built):
    require_tool("ngspice")
    out = _run_loop(built["sky130"], (built["sky130"] / "benches" / "loop.sp").read_text())
    assert "op check" not in out
    for name, count in (("dc_gain_db", 2), ("phase_margin_deg", 2), ("cm_phase_margin_deg", 2),
                        ("swing_gain_db", 2), ("gbw_hz", 2), ("cmfb_gap_mv", 2), ("exp_dc_gain_db", 1),
                        ("exp_gbw_hz", 1)):
        assert len(_figures(out, name)) == count, name
    # the exponential configuration comes second, and the linear one's heavier load gives it the lower GBW
    linear, exponential = _figures(out, "gbw_hz")
    assert _figures(out, "exp_gbw_hz") == [exponential] and linear < exponential
    assert all(60 < value < 80 for value in _figures(out, "dc_gain_db"))
    assert all(0 < value < 180 for value in _figures(out, "phase_margin_deg"))
    assert all(0 < abs(value) < 100 for value in _figures(out, "cmfb_gap_mv"))


def test_loop_withholds_its_figures_without_the_cmfb_servo(built):
    """A copy of the testbench whose servo on cmfbc is removed: the output common mode is undefined."""
    require_tool("ngspice")
    text = (built["sky130"] / "benches" / "loop.sp").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith(("ecm ", "lcm ")))
    assert cut != text
    out = _run_loop(built["sky130"], cut)
    assert "op check: output common mode" in out
    for name in ("dc_gain_db", "phase_margin_deg", "cm_phase_margin_deg", "swing_gain_db", "gbw_hz", "cmfb_gap_mv",
                 "exp_dc_gain_db", "exp_gbw_hz"):
        assert not _figures(out, name), name


# the testbenches' own measurements, on made-up inputs

def _control(folder, name, lines):
    """A deck with no circuit but a 0 V source, so that the control lines alone run."""
    require_tool("ngspice")
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\nvnone none 0 0\nrnone none 0 1\n.control\nop\n{lines}\n.endc\n.end\n")
    return run_deck(deck, kit("sky130"), 60)


@pytest.mark.parametrize("phase, margin", [
    (-106.6, 73.4), (-60.0, 120.0), (-200.0, -20.0), (-300.0, -120.0), (-90.0, 90.0), (-270.0, -90.0),
])
def test_phase_margin_in_every_quadrant(tmp_path, phase, margin):
    real, imaginary = math.cos(math.radians(phase)), math.sin(math.radians(phase))
    if abs(real) < 1e-12:
        real = 0.0
    snippet = environment().get_template("integrator/phase_margin.j2").render()
    out = _control(tmp_path, "margin", f"let loop_re = {real!r}\nlet loop_im = {imaginary!r}\n{snippet}\n"
                                        "echo \"margin = $&margin\"")
    assert _figures(out, "margin")[0] == pytest.approx(margin, abs=1e-3)


def _settle_run(folder, nodes):
    """The measures of the settle testbench on made-up pwl sources of outp, outn and vcmo, edge at 100 ns."""
    snippet = environment().get_template("integrator/settle_measure.j2").render(
        final_ns=499, edge_ns=100, band=0.0004)
    deck = folder / "settle.sp"
    require_tool("ngspice")
    sources = "".join(f"v{node} {node} 0 pwl({waveform})\nr{node} {node} 0 1k\n" for node, waveform in nodes.items())
    deck.write_text(f"* settle\n{sources}.control\n"
                    f"tran 0.1n 500n 0 0.1n\nlet vd = v(outp) - v(outn)\n{snippet}\n.endc\n.end\n")
    return run_deck(deck, kit("sky130"), 60)


def _settle(folder, waveform):
    """settle_ns of a made-up differential output, outn and vcmo at 0 V."""
    out = _settle_run(folder, {"outp": waveform, "outn": "0 0 500n 0", "vcmo": "0 0 500n 0"})
    return _figures(out, "settle_ns")


@pytest.mark.parametrize("last_out_ns, expected", [(39.9, 39.9), (40.1, 40.1)])
def test_settle_time_is_the_last_sample_outside_the_band(tmp_path, last_out_ns, expected):
    """A step to 0.4 V that stays 0.5 mV short until last_out_ns after the edge, then sits at 0.4 V."""
    edge, late = 100, 100 + last_out_ns
    waveform = f"0 0 {edge}n 0 {edge + 1}n 0.3995 {late}n 0.3995 {late + 0.1}n 0.4 500n 0.4"
    assert _settle(tmp_path, waveform)[0] == pytest.approx(expected, abs=0.11)


def test_settle_time_counts_a_late_excursion(tmp_path):
    """Inside the band from 20 ns after the edge, but out again from 60 to 61 ns: the later time counts."""
    waveform = "0 0 100n 0 101n 0.3995 120n 0.3995 120.1n 0.4 160n 0.4 160.1n 0.401 161n 0.401 161.1n 0.4 500n 0.4"
    assert _settle(tmp_path, waveform)[0] == pytest.approx(61.0, abs=0.11)


@pytest.mark.parametrize("shift_mv, passes", [(9, True), (11, False)])
def test_loop_op_check_just_inside_and_past_its_tolerance(built, shift_mv, passes):
    """The op check's vcmo moved by shift_mv in a copy; the ac runs are cut so that only the checks run."""
    require_tool("ngspice")
    vcmo = load(_point("sky130"), "sky130")["bias"]["vcmo"]
    text = (built["sky130"] / "benches" / "loop.sp").read_text()
    check = f"abs(cm_out - {vcmo}) > 0.01"
    assert check in text
    text = text.replace(check, f"abs(cm_out - {vcmo + shift_mv / 1000:.4f}) > 0.01")
    text = text.replace("if op_ok > 0", "if op_ok > 1")
    out = _run_loop(built["sky130"], text)
    assert ("op check: output common mode" not in out) == passes


# the outputs' common mode and the CMFB's gap

def _pwl_edges(text, source):
    """(time in ns, level) of a pwl source of a deck, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    words = re.search(rf"^{source} \S+ \S+ pwl\((.*?)\)", joined, re.M).group(1).split()
    return [(float(time[:-1]), level) for time, level in zip(words[::2], words[1::2])]


@pytest.mark.parametrize("name", KITS)
def test_loop_prints_the_cmfb_gap_once_its_op_check_passes(built, name):
    text = (built[name] / "benches" / "loop.sp").read_text()
    gap = "let cmfb_gap_mv = (v(xdut.cmfbc) - v(xdut.vbcm))*1000"
    assert text.count(gap) == 2
    for block in text.split("if op_ok > 0")[1:3]:
        assert block.index(gap) < block.index('echo "cmfb_gap_mv = $&cmfb_gap_mv"') < block.index("ac dec")


@pytest.mark.parametrize("name", KITS)
def test_settle_reads_the_output_common_mode_just_before_phi2_falls(built, name):
    text = (built[name] / "benches" / "settle.sp").read_text()
    assert text.count("let vc = (v(outp) + v(outn))/2 - v(vcmo)") == 2
    assert text.count('echo "out_cm_mv = $&out_cm_mv"') == 2
    edges = _pwl_edges(text, "vphi2")
    fall = [time for (time, level), (_, after) in zip(edges, edges[1:]) if level == "{vdd}" and after == "0"][-1]
    reads = re.findall(r"meas tran out_cm find vc at=(\S+)n", text)
    assert reads == re.findall(r"meas tran final find vd at=(\S+)n", text)
    assert [float(at) for at in reads] == [pytest.approx(fall - 1, abs=1e-3)] * 2


def _transitions(text, source):
    """(time in ns, level) where a pwl source of a deck starts to change, and the level it goes to."""
    return _edges(_pwl_edges(text, source))


@pytest.mark.parametrize("name", KITS)
def test_settle_resets_in_the_phi1_of_its_one_cycle(built, name):
    text = (built[name] / "benches" / "settle.sp").read_text()
    phi1, phi2 = _transitions(text, "vphi1"), _transitions(text, "vphi2")
    assert [level for _, level in phi1] == ["{vdd}", "0"]
    assert [level for _, level in phi2] == ["{vdd}", "0"]
    assert phi2[1][0] - phi2[0][0] == pytest.approx(netlist.SETTLE_HOLD * 1e9, abs=1e-3)
    assert _pwl_edges(text, "vrst")[0] == (0.0, "{vdd}")
    assert _transitions(text, "vrst") == [(phi1[1][0], "0")]
    assert _transitions(text, "vrstb") == [(phi1[1][0], "{vdd}")]
    # U after the reset, 1 ns before the step's phi2 rises
    reads = re.findall(r"meas tran reset_u find vd at=(\S+)n", text)
    assert [float(at) for at in reads] == [pytest.approx(phi2[0][0] - 1, abs=1e-3)] * 2
    assert text.count('echo "reset_u_mv = $&reset_u_mv"') == 2
    assert text.count('echo "settle_ns = $&settle_ns"') == 2


@pytest.mark.parametrize("name", KITS)
def test_supply_averages_the_periods_after_its_reset_cycle(built, name):
    text = (built[name] / "benches" / "supply.sp").read_text()
    starts = [time for time, level in _transitions(text, "vphi1") if level == "{vdd}"]
    assert len(starts) == 1 + netlist.SUPPLY_PERIODS + 1
    first_fall = next(time for time, level in _transitions(text, "vphi1") if level == "0")
    assert _transitions(text, "vrst") == [(first_fall, "0")]
    window = re.search(r"avg i\(vdd\) from=(\S+)n to=(\S+)n", text).groups()
    assert [float(at) for at in window] == [pytest.approx(starts[1], abs=1e-3),
                                            pytest.approx(starts[1 + netlist.SUPPLY_PERIODS], abs=1e-3)]
    assert float(window[1]) - float(window[0]) == pytest.approx(netlist.SUPPLY_PERIODS * clock.PERIOD * 1e9,
                                                                abs=1e-3)


@pytest.mark.parametrize("shift_mv", [-16.1, -15.9, 15.9, 16.1])
def test_output_common_mode_is_read_at_the_held_instant(tmp_path, shift_mv):
    """0.4 V differential about vcmo, the common mode 0.1 V low before the read and 50 mV high after it."""
    shift = shift_mv / 1000
    waves = {}
    for node, centre in (("outp", 0.97), ("outn", 0.57)):
        waves[node] = (f"0 {centre - 0.1} 490n {centre - 0.1} 491n {centre + shift} 499.5n {centre + shift} "
                       f"499.6n {centre + 0.05} 500n {centre + 0.05}")
    out = _settle_run(tmp_path, dict(waves, vcmo="0 0.77 500n 0.77"))
    [value] = _figures(out, "out_cm_mv")
    assert value == pytest.approx(shift_mv, abs=0.01)


def test_output_common_mode_without_vcmo_voids_the_run(tmp_path):
    """ngspice still echoes the name, with no value after it, so the error in the log is what fails the run."""
    waveform = "0 0 100n 0 101n 0.4 500n 0.4"
    with pytest.raises(WeyrError, match="ngspice failed"):
        _settle_run(tmp_path, {"outp": waveform, "outn": "0 0 500n 0"})
    assert not re.search(r"^out_cm_mv *= *\S", (tmp_path / "run.out").read_text(), re.M)


@pytest.mark.parametrize("name", KITS)
def test_out_cm_is_printed_without_a_row_yet(built, name):
    """The locked pending list has no row to carry out_cm while the integrator has no layout."""
    config = tomllib.loads((ROOT / "signoff" / f"integrator_{name}.toml").read_text())
    assert "out_cm" not in [spec["name"] for spec in config["spec"]]
    assert "cmfb_refresh_swap" not in [fault["name"] for fault in config.get("fault", [])]
    assert 'echo "out_cm_mv = ' in (built[name] / "benches" / "settle.sp").read_text()


def _refresh_references(path):
    """The nets that the CMFB refresh switches join to Cr's gate side (xrt) and fb side (xrb)."""
    nets = {"xrt": set(), "xrb": set()}
    for words in _instances(path):
        if words[0][:3] in nets:
            nets[words[0][:3]].add(words[3])
    return nets


def test_cmfb_refresh_swap_fault_swaps_the_references(built, tmp_path, monkeypatch):
    require_tool("patch")
    # not a [[fault]] entry yet, for want of its out_cm row
    patch = ROOT / "tests" / "faults" / "cmfb_refresh_swap.patch"
    assert patch.read_text().startswith("deliberate test bug")

    shutil.copytree(ROOT / "weyr" / "templates", tmp_path / "weyr" / "templates")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    original = netlist.environment

    def patched():
        env = original()
        env.loader = jinja2.FileSystemLoader(tmp_path / "weyr" / "templates")
        return env

    monkeypatch.setattr(netlist, "environment", patched)
    text = render(load(_point("sky130"), "sky130"))["netlist/integrator.spice"]
    (tmp_path / "integrator.spice").write_text(text)
    clean = _refresh_references(built["sky130"] / "netlist" / "integrator.spice")
    swapped = _refresh_references(tmp_path / "integrator.spice")
    assert clean == {"xrt": {"vbcm"}, "xrb": {"vcmo"}}
    assert swapped == {"xrt": {"vcmo"}, "xrb": {"vbcm"}}
