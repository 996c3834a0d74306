import pytest

from weyr import ROOT, WeyrError, loop
from weyr.cli import main
from weyr.spice import run_signoff

from conftest import CASES, require_tool

LOOP = CASES / "loop"
CONFIG = ROOT / "signoff" / "integrator_sky130.toml"
TIMEOUT_S = 600


@pytest.fixture
def signoff_folder(tmp_path, monkeypatch):
    """A run folder with a corner header and the OTA netlist, as signoff gives them to its command."""
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(LOOP / "ota.spice"))
    return tmp_path


def _run(monkeypatch, output, integrator=LOOP / "integrator.spice"):
    calls = []
    monkeypatch.setattr(loop, "run_deck", lambda *args, **kwargs: calls.append((args, kwargs)) or output)
    return loop.run("sky130", bench=LOOP / "loop.sp", integrator=integrator), calls


# environment and netlists

@pytest.mark.parametrize("name", loop.ENVIRONMENT)
def test_missing_environment_fails(signoff_folder, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(WeyrError, match=f"{name} is not set; the loop command runs under signoff"):
        _run(monkeypatch, "")


@pytest.mark.parametrize("ota, integrator, message", [
    ("ota_renamed.spice", "integrator.spice", "defines no subcircuit ota"),
    ("ota_with_integrator.spice", "integrator.spice", "also defines the integrator"),
    ("ota.spice", "ota_with_integrator.spice", "defines its own ota"),
    ("ota.spice", "missing.spice", "no schematic of the integrator; run weyr netlist sky130 first"),
])
def test_netlists_are_checked(signoff_folder, monkeypatch, ota, integrator, message):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(LOOP / ota))
    with pytest.raises(WeyrError, match=message):
        _run(monkeypatch, (LOOP / "loop_ok.txt").read_text(), LOOP / integrator)
    assert not (signoff_folder / loop.CELLS).exists()


# the testbench's output

def test_figures_are_printed_in_order(signoff_folder, monkeypatch, capsys):
    figures, calls = _run(monkeypatch, (LOOP / "loop_ok.txt").read_text())
    assert figures == [("cmfb_gap_mv", -1.09722), ("dc_gain_db", 62.09137), ("ugf_hz", 6.211879e7),
                       ("phase_margin_deg", 77.9661), ("gbw_hz", 1.50198e8), ("dc_gain_db", 62.08812),
                       ("phase_margin_deg", 83.2674)]
    assert capsys.readouterr().out.splitlines() == [f"{name} = {value!r}" for name, value in figures]

    # the deck takes the header and the joined cells after its title
    (deck, *_), options = calls[0]
    assert options == {"own_setup": False}
    assert deck.read_text().splitlines()[:3] == [(LOOP / "loop.sp").read_text().splitlines()[0],
                                                 f".include {signoff_folder / 'header.spice'}",
                                                 f".include {loop.CELLS}"]
    cells = (signoff_folder / loop.CELLS).read_text()
    assert cells.index(".subckt ota ") < cells.index(".subckt integrator ")


@pytest.mark.parametrize("old, new", [
    ("6.209137e+01", "6.2091.37e+01"),
    ("77.9661", "nan"),
    ("1.50198E+08", "-inf"),
    ("= 83.2674", "="),
])
def test_unreadable_value_fails(old, new):
    text = (LOOP / "loop_ok.txt").read_text()
    assert old in text
    with pytest.raises(WeyrError, match="holds no finite number"):
        loop.parse(text.replace(old, new), 2)


def test_missing_gain_fails_with_the_op_check(signoff_folder, monkeypatch, capsys):
    output = (LOOP / "loop_op_check.txt").read_text()
    monkeypatch.setattr(loop, "run_deck", lambda *args, **kwargs: output)
    assert main(["loop", "sky130", "--bench", str(LOOP / "loop.sp"),
                 "--integrator", str(LOOP / "integrator.spice")]) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert ("printed 1 dc_gain_db of 2 that it measures: op check: output common mode 0.912 V is not at vcmo"
            in err)


# signoff's command against the integrator's own loop bench, both on the schematic at tt

def _gains(text, bench):
    """The lowest and highest dc_gain_db that signoff sim printed for a bench at tt."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} tt: ")]
    assert len(lines) == 1, text
    values = dict(word.split("=", 1) for word in lines[0].split(": ", 1)[1].split(", "))
    # signoff shows a figure printed several times as its range
    gains = [float(value) for value in values[loop.GAIN].split("..")]
    return gains[0], gains[-1]


def test_command_at_tt_matches_the_loop_bench(tmp_path):
    for tool in ("signoff", "ngspice"):
        require_tool(tool)
    text = CONFIG.read_text()
    config = tmp_path / "loop_rc.toml"
    config.write_text(f'include = "signoff/integrator_sky130.limits.toml"\n\n'
                      f'{text[text.index("[library]"):text.index("[[bench]]")]}'
                      '[[bench]]\nname = "loop_rc"\ncommand = ".venv/bin/python -m weyr.cli loop sky130"\n'
                      'cell = "ota"\n')
    common = ["--schematic", "--corner", "tt", "-j", "1"]
    command = run_signoff("sim", [config, "loop_rc", *common, "--out", tmp_path / "command"], TIMEOUT_S, (0, 1))
    own = run_signoff("sim", [CONFIG, "loop", *common, "--out", tmp_path / "own"], TIMEOUT_S, (0, 1))
    assert _gains(command, "loop_rc") == pytest.approx(_gains(own, "loop"), abs=0.05)
    printed = (tmp_path / "command" / "spec" / "loop_rc" / "tt" / "command.log").read_text()
    assert sum(line.startswith(f"{loop.GAIN} = ") for line in printed.splitlines()) == 2
