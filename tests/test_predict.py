import json
import math
import os
import re
import shutil
import subprocess
import sys
import types

import pytest

from weyr import ROOT, WeyrError
from weyr.cli import main
from weyr.kits import kit
from weyr.netlist import write
from weyr.point import load
from weyr.predict import FIGURES, compare, parse, predict, run, simulate
from weyr.spice import run_deck, run_signoff

from conftest import CASES, edited_copy, require_tool

POINT = CASES / "predict" / "point.toml"
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
CLOAD = 5e-13
PAIR = "@m.xdut.xp1.msky130_fd_pr__pfet_01v8"
CASCODES = ("@m.xdut.xpc1.msky130_fd_pr__pfet_01v8_lvt", "@m.xdut.xnc1.msky130_fd_pr__nfet_01v8")


def _fake_size(monkeypatch, figures):
    module = types.ModuleType("weyr.size")
    # one set of figures for every corner, or one set for each
    pick = (lambda corner: figures[corner]) if "tt" in figures else (lambda corner: figures)
    module.predict_figures = lambda kit_name, point, corner_name="tt": dict(pick(corner_name))
    module.PASSIVES = {}
    monkeypatch.setitem(sys.modules, "weyr.size", module)


def _point_with(tmp_path, old, new):
    return edited_copy(POINT, tmp_path, old, new)


# design point

def test_network_is_read():
    network = load(POINT, "sky130")["network"]
    assert network == {"unit_ff": 100.0, "unit_side_um": 7.0, "cs_units": 16, "cia_units": 8, "ck_units": 8,
                       "cc_units": 2, "cr_units": 2, "trim_bits": 4, "trim_bridge": 2, "trim_side_um": 2.0,
                       "trim_element_ff": 9.52, "cp_ff": 150.0, "cp_ota_ff": 280.0}


def test_network_is_optional(tmp_path):
    text = POINT.read_text()
    path = tmp_path / "point.toml"
    path.write_text(text[:text.index("[network]")])
    assert load(path, "sky130")["network"] is None


@pytest.mark.parametrize("old, new, message", [
    ("ck_units = 8\n", "", r"\[network\]: ck_units is missing"),
    ("cia_units = 8", "cia_units = 7.5", r"\[network\]: cia_units = 7.5 is not a whole number"),
    ("unit_ff = 100", "unit_ff = \"100f\"", r"\[network\]: unit_ff = '100f' is not a number"),
    ("cs_units = 16", "cs_units = 0", r"\[network\]: cs_units = 0 must be at least 1"),
])
def test_bad_network_fails_clearly(tmp_path, old, new, message):
    with pytest.raises(WeyrError, match=message):
        load(_point_with(tmp_path, old, new), "sky130")


# ac testbench

def test_ac_bench_builds_the_network(tmp_path):
    write("sky130", POINT, tmp_path)
    lines = (tmp_path / "benches" / "ac.sp").read_text().splitlines()
    assert ".param cs=1.6e-12 cia=8e-13 ck=8e-13" in lines
    # chopper held high, so inp takes outn as the DC feedback does
    assert "efbp fbp vss outn vss 1" in lines
    assert {"ciap inp outn {cia}", "cian inn outp {cia}", "ckp inp acg {ck}", "ckn inn acg {ck}",
            "csp inp srcp {cs}", "csn inn srcn {cs}"} <= set(lines)
    assert lines[lines.index(".control") + 1] == "set num_threads=1"


def without_network(folder):
    text = POINT.read_text()
    path = folder / "point_without_network.toml"
    path.write_text(text[:text.index("[network]")])
    return path


def test_no_ac_bench_without_network(tmp_path, capsys):
    written = write("sky130", without_network(tmp_path), tmp_path)
    assert sorted(path.name for path in written) == ["noise.sp", "offset.sp", "ota.spice", "startup.sp"]
    assert not (tmp_path / "benches" / "ac.sp").exists()
    assert "no ac bench" in capsys.readouterr().err


def test_gbw_against_a_hand_calculation(tmp_path):
    """gm / (2 pi (cload + C_out + Cia)) at tt against the gain-bandwidth product that the testbench reads."""
    require_tool("ngspice")
    write("sky130", POINT, tmp_path)
    bench = (tmp_path / "benches" / "ac.sp").read_text()
    probes = [f"{PAIR}[gm]"] + [f"{device}[{quantity}]" for device in CASCODES for quantity in ("cdd", "capbd", "cgdo")]
    bench = bench.replace("  ac dec", "  print " + " ".join(probes) + "\n  ac dec", 1)
    header = (f"* ac at tt\n.lib {MODELS} tt\n.temp 27\n"
              f".param vdd=1.8 iref_scale=1 cload={CLOAD}\n.include {tmp_path / 'netlist' / 'ota.spice'}\n")
    deck = tmp_path / "ac_run.sp"
    deck.write_text(header + bench.split("\n", 1)[1])
    out = run_deck(deck, kit("sky130"), 300)

    values = {}
    for line in out.splitlines():
        name, _, number = (word.strip() for word in line.partition("="))
        if name in probes or name in ("dc_gain_db", "gbw_hz"):
            values[name] = float(number)
    gm = values[f"{PAIR}[gm]"]
    c_own = sum(values[probe] for probe in probes[1:])
    network = load(POINT, "sky130")["network"]
    cia = network["cia_units"] * network["unit_ff"] * 1e-15
    total = CLOAD + c_own + cia
    hand = gm / (2 * math.pi * total)
    assert 0 < c_own < 0.1 * CLOAD
    assert 0.85 < values["gbw_hz"] / hand < 1.15, f"gbw {values['gbw_hz']:.4g} Hz, hand {hand:.4g} Hz"
    assert 50 < values["dc_gain_db"] < 70


# signoff output

CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")


def _loop_output(name):
    return (CASES / "predict" / f"loop_{name}.txt").read_text()


def test_parse_reads_both_figures_at_every_corner():
    found = parse(_loop_output("ok"), CORNERS)
    assert list(found) == list(CORNERS)
    assert found["tt"] == {"exp_dc_gain_db": 61.502, "exp_gbw_hz": 1.6994e8}
    assert found["ss_hot"] == {"exp_dc_gain_db": 59.64, "exp_gbw_hz": 1.2544e8}


@pytest.mark.parametrize("case, message", [
    ("no_gbw", "printed no exp_gbw_hz at ss_hot"),
    ("gain_none", "exp_dc_gain_db=none at tt, which is not a number"),
    ("gain_range", r"exp_dc_gain_db=61.502..62.091 at tt, which is not a number"),
    ("garbled_line", "unreadable result"),
    ("no_corner", "printed 0 lines of bench loop at fs"),
])
def test_parse_fails_on_missing_or_garbled_output(case, message):
    with pytest.raises(WeyrError, match=message):
        parse(_loop_output(case), CORNERS)


def test_parse_fails_on_two_result_lines():
    text = _loop_output("ok")
    with pytest.raises(WeyrError, match="printed 2 lines"):
        parse(text + text, CORNERS)


@pytest.mark.parametrize("returned, message", [
    (subprocess.CompletedProcess([], 1, "loop tt: ngspice error; see run.log\n", ""), r"failed \(exit 1\)"),
    (subprocess.TimeoutExpired("signoff", 600), "took longer than"),
    (FileNotFoundError(), "not on PATH"),
])
def test_failing_signoff_run_fails(monkeypatch, returned, message):
    def run(*args, **kwargs):
        if isinstance(returned, Exception):
            raise returned
        return returned
    monkeypatch.setattr("weyr.spice.subprocess.run", run)
    with pytest.raises(WeyrError, match=message):
        run_signoff("sim", [ROOT / "signoff" / "integrator_sky130.toml", "loop"])


# comparison

PREDICTED = {"exp_dc_gain_db": 60.0, "exp_gbw_hz": 2.0e8}


def _simulated(figure, value):
    simulated = dict(PREDICTED)
    if figure == "exp_dc_gain_db":
        simulated[figure] += 20 * math.log10(value)
    else:
        simulated[figure] *= value
    return simulated


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("value, misses", [(1.19, False), (1.21, True), (0.81, False), (0.79, True)])
def test_comparison_just_inside_and_outside(figure, value, misses):
    report, found = compare({"tt": PREDICTED}, {"tt": _simulated(figure, value)})
    assert f"{value:.3f}" in report
    assert [miss.split()[0] for miss in found] == ([figure] if misses else [])


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_a_miss_at_one_corner_is_named_in_either_order(order):
    simulated = {"tt": dict(PREDICTED), "ss_hot": _simulated("exp_gbw_hz", 0.7)}
    _, found = compare({name: PREDICTED for name in order}, simulated)
    assert found == ["exp_gbw_hz at ss_hot simulated at 0.700 of the prediction"]


def test_gain_is_compared_as_a_voltage_ratio():
    # 1.6 dB is 1.202 in voltage and would pass if the dB values were compared
    _, found = compare({"tt": PREDICTED}, {"tt": dict(PREDICTED, exp_dc_gain_db=61.6)})
    assert found and found[0].startswith("exp_dc_gain_db")


def test_both_misses_are_listed():
    _, found = compare({"tt": PREDICTED}, {"tt": {"exp_dc_gain_db": 50.0, "exp_gbw_hz": 4.0e8}})
    assert [miss.split()[0] for miss in found] == ["exp_dc_gain_db", "exp_gbw_hz"]


def test_a_corner_without_simulated_figures_fails():
    with pytest.raises(WeyrError, match="no simulated figures at ss_hot"):
        compare({"tt": PREDICTED, "ss_hot": PREDICTED}, {"tt": PREDICTED})


# weyr predict

def test_predict_needs_the_network(tmp_path, monkeypatch):
    _fake_size(monkeypatch, {"dc_gain_db": 60.0, "gbw_hz": 2e8})
    with pytest.raises(WeyrError, match=r"has no \[network\] table"):
        predict("sky130", without_network(tmp_path), tmp_path / "predict")


def test_predict_refuses_an_unknown_corner(tmp_path, monkeypatch):
    _fake_size(monkeypatch, {"dc_gain_db": 60.0, "gbw_hz": 2e8})
    with pytest.raises(WeyrError, match="sky130 has no corner nocorner"):
        predict("sky130", POINT, tmp_path / "predict", ["tt", "nocorner"])


@pytest.mark.parametrize("figures, message", [
    ({"dc_gain_db": 60.0}, "predicted no gbw_hz at tt"),
    ({"dc_gain_db": math.nan, "gbw_hz": 2e8}, "predicted no dc_gain_db at tt"),
    ({"dc_gain_db": 60.0, "gbw_hz": -2e8}, "not positive"),
])
def test_predict_fails_on_a_bad_prediction(tmp_path, monkeypatch, figures, message):
    _fake_size(monkeypatch, figures)
    with pytest.raises(WeyrError, match=message):
        predict("sky130", POINT, tmp_path / "predict", ["tt"])


def test_predict_refuses_nokit(tmp_path):
    with pytest.raises(WeyrError, match="unknown kit 'nokit'"):
        predict("nokit", POINT, tmp_path / "predict")


def _fake_run(monkeypatch, figures):
    _fake_size(monkeypatch, figures)
    monkeypatch.setattr("weyr.predict.write", lambda *args: [])
    monkeypatch.setattr("weyr.predict.extracted_ota",
                        lambda kit, folder, limits: (folder / "ota.spice", "RC-extracted"))
    monkeypatch.setattr("weyr.predict.simulate", lambda *args: _loop_output("ok"))


def test_cli_exits_non_zero_on_a_miss(monkeypatch, capsys, tmp_path):
    _fake_run(monkeypatch, {"dc_gain_db": 61.5, "gbw_hz": 2.2e8})
    assert main(["predict", "sky130", "--point", str(POINT), "--build", str(tmp_path / "p"), "--corner", "tt"]) == 2
    out, err = capsys.readouterr()
    assert "0.772" in out and "RC-extracted" in out
    assert "prediction missed by more than 20%: exp_gbw_hz at tt simulated at 0.772 of the prediction" in err


def test_cli_passes_within_the_tolerance(monkeypatch, capsys, tmp_path):
    simulated = parse(_loop_output("ok"), CORNERS)
    _fake_run(monkeypatch, {corner: {"dc_gain_db": figures["exp_dc_gain_db"] + 1.5,
                                     "gbw_hz": figures["exp_gbw_hz"] * 1.15} for corner, figures in simulated.items()})
    assert main(["predict", "sky130", "--point", str(POINT), "--build", str(tmp_path / "p")]) == 0
    out, err = capsys.readouterr()
    assert "missed" not in err
    assert all(f"\n{corner} " in out for corner in CORNERS)


# planted fault

def test_fault_patch_applies_to_gmid(tmp_path):
    require_tool("patch")
    patch = ROOT / "tests" / "faults" / "gmid_wrong_length.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    (tmp_path / "weyr").mkdir()
    shutil.copy(ROOT / "weyr" / "gmid.py", tmp_path / "weyr" / "gmid.py")
    result = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("checking file weyr/gmid.py")
    assert "fuzz" not in result.stdout


# the check on the committed point, and the wrong-length fault against the same simulation

@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    for tool in ("signoff", "ngspice", "magic"):
        require_tool(tool)
    folder = tmp_path_factory.mktemp("predict") / "sky130"
    return run("sky130", ROOT / "design" / "sky130" / "point.toml", folder, jobs=os.cpu_count())


def test_prediction_holds_at_every_corner_with_the_extracted_ota(committed):
    predicted, simulated, view = committed
    assert view == "RC-extracted"
    assert list(simulated) == list(CORNERS)
    report, misses = compare(predicted, simulated)
    assert not misses, report


def test_prediction_holds_at_every_corner_on_sg13g2(tmp_path):
    """SG13G2 has no layout in this release, so its OTA is signed off, and simulated here, as its schematic."""
    for tool in ("signoff", "ngspice"):
        require_tool(tool)
    predicted, simulated, view = run("sg13g2", ROOT / "design" / "sg13g2" / "point.toml", tmp_path / "sg13g2",
                                     jobs=os.cpu_count())
    assert view == "schematic"
    assert list(simulated) == list(CORNERS)
    report, misses = compare(predicted, simulated)
    assert not misses, report


def test_gm_id_table_read_at_the_wrong_length_fails_the_check(committed, tmp_path):
    """The sizing's own code patched by the fault, in a copy that reads the built tables, against the same runs."""
    require_tool("patch")
    _, simulated, _ = committed
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "weyr", copy / "weyr", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "design", copy / "design")
    (copy / "signoff").mkdir()
    for path in (ROOT / "signoff").glob("*.limits.toml"):
        shutil.copy(path, copy / "signoff" / path.name)
    (copy / "build").symlink_to(ROOT / "build")
    patch = ROOT / "tests" / "faults" / "gmid_wrong_length.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    point = "load('design/sky130/point.toml', 'sky130')"
    script = ("import json; from weyr.point import load; from weyr.predict import predicted_figures; "
              f"print(json.dumps(predicted_figures('sky130', {point}, {list(CORNERS)})))")
    result = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(copy)), timeout=600)
    assert result.returncode == 0, result.stderr
    _, misses = compare(json.loads(result.stdout), simulated)
    assert misses


# the loop testbench's GBW against a second simulation

GATE_PROBE = """.control
set num_threads=1
alterparam expcfg=1
alterparam target=0
reset
op
ac dec 10 1 100meg
let a = v(outp,outn)/v(xdut.ginp,xdut.ginn)
meas ac probe_dc_gain_db find vdb(a) at=10
meas ac probe_gain find vm(a) at=10e6
let probe_gbw_hz = probe_gain*10e6
echo "probe_gbw_hz = $&probe_gbw_hz"
.endc

.end
"""


def _config_for(folder, integrator, deck):
    path = folder / f"{deck.stem}.toml"
    path.write_text(
        'include = "signoff/integrator_sky130.limits.toml"\n\n'
        f'[library]\ncells = ["ota", "integrator"]\nschematic = "{folder}/netlist/{{cell}}.spice"\n\n'
        '[[cell]]\nname = "ota"\nports = "inp inn outp outn cmfb chop chopb vbcm ibias vdd vss"\n\n'
        f'[[cell]]\nname = "integrator"\nports = "{" ".join(_integrator_ports(folder))}"\n'
        f'schematic = "{integrator}"\n\n'
        f'[[bench]]\nname = "{deck.stem}"\ndeck = "{deck}"\ncell = "integrator"\n')
    return path


def _integrator_ports(folder):
    text = (folder / "netlist" / "integrator.spice").read_text()
    return re.search(r"^\.subckt integrator (.*)$", text, re.M).group(1).split()


def _values(text, bench):
    line = next(line for line in text.splitlines() if line.startswith(f"{bench} tt: "))
    return dict(word.split("=", 1) for word in line.split(": ", 1)[1].split(", "))


def test_loop_gbw_against_the_gain_driven_at_the_gates(tmp_path):
    """The loop testbench's exponential figures against a copy of it whose ac drive sits in series with the OTA's
    gates, with the outputs on fb as in phi2, at tt on the schematic."""
    for tool in ("signoff", "ngspice"):
        require_tool(tool)
    write("sky130", ROOT / "design" / "sky130" / "point.toml", tmp_path)
    netlist = (tmp_path / "netlist" / "integrator.spice").read_text()
    assert netlist.count("\nxota ainp ainn ") == 1
    probed = tmp_path / "integrator_probed.spice"
    probed.write_text(netlist.replace("\nxota ainp ainn ", "\nvgp ginp ainp dc 0 ac 0.5\nvgn ginn ainn dc 0 ac 0.5 180"
                                      "\nxota ginp ginn ", 1))
    loop = (tmp_path / "benches" / "loop.sp").read_text()
    gates = tmp_path / "benches" / "gates.sp"
    gates.write_text(loop[:loop.index(".control")] + GATE_PROBE)

    plain = _values(run_signoff("sim", [_config_for(tmp_path, tmp_path / "netlist" / "integrator.spice",
                                                    tmp_path / "benches" / "loop.sp"),
                                        "loop", "--schematic", "--corner", "tt", "--out", tmp_path / "loop_run"],
                                       600, (0, 1)), "loop")
    probe = _values(run_signoff("sim", [_config_for(tmp_path, probed, gates), "gates", "--schematic",
                                        "--corner", "tt", "--out", tmp_path / "gates_run"], 600, (0, 1)), "gates")
    assert float(probe["probe_gbw_hz"]) == pytest.approx(float(plain["exp_gbw_hz"]), rel=0.05)
    assert float(probe["probe_dc_gain_db"]) == pytest.approx(float(plain["exp_dc_gain_db"]), abs=0.1)
    # the ratio of outputs to summing nodes in the probe's voltage run, which leaves Cia's current out, lies far above
    assert float(plain["exp_gbw_hz"]) < 0.7 * 3.75e8


@pytest.mark.parametrize("text, message", [
    ('[[cell]]\nname = "ota"\nports = "a b"\n', "gives no ports of the integrator"),
    ('[[cell]\nname = "integrator"\n', "not valid TOML"),
    (None, "no signoff configuration"),
])
def test_loop_configuration_needs_the_integrators_ports(tmp_path, monkeypatch, text, message):
    (tmp_path / "signoff").mkdir()
    if text is not None:
        (tmp_path / "signoff" / "integrator_sky130.toml").write_text(text)
    monkeypatch.setattr("weyr.predict.ROOT", tmp_path)
    monkeypatch.setattr("weyr.predict.run_signoff", lambda *args, **kwargs: pytest.fail("signoff ran"))
    with pytest.raises(WeyrError, match=message):
        simulate(kit("sky130"), tmp_path, tmp_path / "ota.spice", tmp_path / "limits.toml", ["tt"], 1)
