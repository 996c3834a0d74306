import math
import os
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
from weyr.predict import FIGURES, compare, parse, predict, run_signoff
from weyr.spice import run_deck

from conftest import CASES, edited_copy, require_tool

POINT = CASES / "predict" / "point.toml"
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
CLOAD = 5e-13
PAIR = "@m.xdut.xp1.msky130_fd_pr__pfet_01v8"
CASCODES = ("@m.xdut.xpc1.msky130_fd_pr__pfet_01v8_lvt", "@m.xdut.xnc1.msky130_fd_pr__nfet_01v8")


def _signoff_output(name):
    return (CASES / "predict" / f"signoff_{name}.txt").read_text()


def _fake_size(monkeypatch, figures):
    module = types.ModuleType("weyr.size")
    module.predict_figures = lambda kit_name, point, corner_name="tt": dict(figures)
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
        if name in probes or name in FIGURES:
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

def test_parse_reads_both_figures():
    assert parse(_signoff_output("ok")) == {"dc_gain_db": 57.396, "gbw_hz": 2.7371e8}


@pytest.mark.parametrize("case, message", [
    ("no_gbw", "printed no gbw_hz"),
    ("gain_none", "dc_gain_db=none, which is not a number"),
    ("garbled_number", r"gbw_hz=2.7371e\+0.8, which is not a number"),
    ("garbled_line", "unreadable result"),
    ("no_figures", "unreadable result"),
    ("no_line", "printed 0 lines of bench ac at tt"),
])
def test_parse_fails_on_missing_or_garbled_output(case, message):
    with pytest.raises(WeyrError, match=message):
        parse(_signoff_output(case))


def test_parse_fails_on_two_result_lines():
    text = _signoff_output("ok")
    with pytest.raises(WeyrError, match="printed 2 lines"):
        parse(text + text)


@pytest.mark.parametrize("returned, message", [
    (subprocess.CompletedProcess([], 1, "ac tt: ngspice error; see run.log\n", ""), r"failed \(exit 1\)"),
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
        run_signoff(ROOT / "signoff" / "integrator_sky130.toml")


# comparison

PREDICTED = {"dc_gain_db": 60.0, "gbw_hz": 2.0e8}


def _simulated(figure, ratio):
    simulated = dict(PREDICTED)
    if figure == "dc_gain_db":
        simulated[figure] += 20 * math.log10(ratio)
    else:
        simulated[figure] *= ratio
    return simulated


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("ratio, misses", [(1.19, False), (1.21, True), (0.81, False), (0.79, True)])
def test_comparison_just_inside_and_outside(figure, ratio, misses):
    report, found = compare(PREDICTED, _simulated(figure, ratio))
    assert f"{ratio:.3f}" in report
    assert [miss.split()[0] for miss in found] == ([figure] if misses else [])


def test_gain_is_compared_as_a_voltage_ratio():
    # 1.6 dB is 1.202 in voltage and would pass if the dB values were compared
    _, found = compare(PREDICTED, dict(PREDICTED, dc_gain_db=61.6))
    assert found and found[0].startswith("dc_gain_db")


def test_both_misses_are_listed():
    _, found = compare(PREDICTED, {"dc_gain_db": 50.0, "gbw_hz": 4.0e8})
    assert [miss.split()[0] for miss in found] == ["dc_gain_db", "gbw_hz"]


# weyr predict

def test_predict_needs_the_network(tmp_path, monkeypatch):
    _fake_size(monkeypatch, PREDICTED)
    with pytest.raises(WeyrError, match=r"has no \[network\] table"):
        predict("sky130", without_network(tmp_path), build=tmp_path)


def test_predict_needs_the_configuration(tmp_path, monkeypatch):
    _fake_size(monkeypatch, PREDICTED)
    with pytest.raises(WeyrError, match="no signoff configuration"):
        predict("sky130", POINT, tmp_path / "integrator_sky130.toml", tmp_path)


@pytest.mark.parametrize("figures, message", [
    ({"dc_gain_db": 60.0}, "predicted no gbw_hz"),
    ({"dc_gain_db": math.nan, "gbw_hz": 2e8}, "predicted no dc_gain_db"),
    ({"dc_gain_db": 60.0, "gbw_hz": -2e8}, "not positive"),
])
def test_predict_fails_on_a_bad_prediction(tmp_path, monkeypatch, figures, message):
    _fake_size(monkeypatch, figures)
    with pytest.raises(WeyrError, match=message):
        predict("sky130", POINT, build=tmp_path)


def test_predict_refuses_nokit(tmp_path):
    with pytest.raises(WeyrError, match="unknown kit 'nokit'"):
        predict("nokit", POINT, build=tmp_path)


def test_cli_exits_non_zero_on_a_miss(monkeypatch, capsys):
    _fake_size(monkeypatch, {"dc_gain_db": 57.396, "gbw_hz": 2.0e8})
    monkeypatch.setattr("weyr.predict.write", lambda *args: [])
    monkeypatch.setattr("weyr.predict.run_signoff", lambda config: _signoff_output("ok"))
    assert main(["predict", "sky130", "--point", str(POINT)]) == 2
    out, err = capsys.readouterr()
    assert "1.369" in out
    assert "prediction missed by more than 20%: gbw_hz simulated at 1.369 of the prediction" in err


def test_cli_passes_within_the_tolerance(monkeypatch, capsys):
    _fake_size(monkeypatch, {"dc_gain_db": 57.0, "gbw_hz": 2.5e8})
    monkeypatch.setattr("weyr.predict.write", lambda *args: [])
    monkeypatch.setattr("weyr.predict.run_signoff", lambda config: _signoff_output("ok"))
    assert main(["predict", "sky130", "--point", str(POINT)]) == 0
    assert "missed" not in capsys.readouterr().err


def test_predict_runs_signoff_on_the_ac_bench(tmp_path, monkeypatch):
    """One real signoff sim of the ac bench, on a configuration that reads the bench from tmp_path."""
    require_tool("signoff")
    require_tool("ngspice")
    _fake_size(monkeypatch, {"dc_gain_db": 40.0, "gbw_hz": 1.0e8})
    config = tmp_path / "predict_test.toml"
    config.write_text(
        'include = "signoff/integrator_sky130.limits.toml"\n\n'
        f'[library]\ncells = ["ota"]\nschematic = "{tmp_path}/netlist/{{cell}}.spice"\n\n'
        '[[cell]]\nname = "ota"\nports = "inp inn outp outn cmfb chop chopb vbcm ibias vdd vss"\n\n'
        f'[[bench]]\nname = "ac"\ndeck = "{tmp_path}/benches/ac.sp"\ncell = "ota"\n'
    )
    report, misses = predict("sky130", POINT, config, tmp_path)
    gain, gbw = (line.split() for line in report.splitlines()[1:3])
    assert gain[0] == "dc_gain_db" and 50 < float(gain[2]) < 70
    assert gbw[0] == "gbw_hz" and 1e8 < float(gbw[2]) < 1e9
    assert math.isclose(float(gbw[3]), float(gbw[2]) / 1e8, rel_tol=1e-3)
    assert [miss.split()[0] for miss in misses] == ["dc_gain_db", "gbw_hz"]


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
