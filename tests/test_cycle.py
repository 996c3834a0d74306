import math
import re
import tomllib
from dataclasses import replace

import numpy as np
import pytest

from weyr import WeyrError, clock, cycle, model
from weyr.kits import kit, model_library
from weyr.netlist import write
from weyr.point import load

from conftest import ROOT, edited_copy, require_tool

KITS = ("sky130", "sg13g2")
PICO = 1e-12
# the design check's swing per side, V: the output must stay inside it in every configuration
SWING = {"sky130": 0.2, "sg13g2": 0.075}


def _point(name):
    return ROOT / "design" / name / "point.toml"


def _row(name, row):
    data = tomllib.loads((ROOT / "signoff" / f"integrator_{name}.toml").read_text())
    return next(entry for entry in data["spec"] if entry["name"] == row)


@pytest.fixture(scope="module")
def plans():
    return {name: cycle.plan(load(_point(name), name)) for name in KITS}


# the sequence

@pytest.mark.parametrize("name", KITS)
def test_sequence_covers_what_the_rows_need(plans, name):
    plan = plans[name]
    point = load(_point(name), name)
    delta = plan.loop.delta
    centred = plan.runs[0]
    assert plan.inputs.size >= 12
    assert len(set(np.round(plan.inputs / delta, 6))) >= 11
    for value in (point["bias"]["full_scale"], -point["bias"]["full_scale"]):
        assert np.isclose(plan.inputs, value, rtol=0, atol=1e-9).any()
    assert (centred.codes > 0).any() and (centred.codes < 0).any()
    assert (np.abs(centred.codes) == 8).any()
    assert plan.exponential.any() and not plan.exponential.all()
    # no linear cycle follows an exponential one, as in a conversion
    first = int(np.argmax(plan.exponential))
    assert plan.exponential[first:].all()
    linear = centred.chop[~plan.exponential]
    assert (linear > 0).any() and (linear < 0).any()
    for run in plan.runs:
        assert np.abs(run.outputs).max() < 2 * SWING[name]


def test_configurations_follow_the_point(plans):
    for name in KITS:
        bias = load(_point(name), name)["bias"]
        runs = {run.configuration.name: run for run in plans[name].runs}
        assert set(runs) == {"centred", "common_mode", "offset"}
        assert runs["offset"].configuration.offset == pytest.approx(0.009)
        # the offset configuration holds its chopper, the others toggle it
        assert (runs["offset"].chop == runs["offset"].chop[0]).all()
        shift = runs["common_mode"].configuration.shift
        if bias["input_cm_tolerance"] > 0:
            assert abs(shift) == pytest.approx(bias["input_cm_tolerance"])
            assert (shift > 0) == (bias["input_cm_toward"] == "up")
        else:
            assert shift == 0


def test_offset_codes_answer_the_offset(plans):
    """The quantizer of the offset configuration sees the held offset build up, so its codes are its own."""
    runs = {run.configuration.name: run for run in plans["sky130"].runs}
    assert not np.array_equal(runs["offset"].codes, runs["centred"].codes)
    assert np.array_equal(runs["common_mode"].codes, runs["centred"].codes)


@pytest.mark.parametrize("name", KITS)
def test_overload_drives_full_scale_against_every_element_low(plans, name):
    plan = plans[name]
    drive = plan.overload
    middle = [True] * 8 + [False] * 8
    assert [entry.configuration.name for entry in cycle.drives(plan)] == ["centred", "common_mode", "offset",
                                                                          "overload"]
    # cycles 1 and 2 of the sequence overload, and cycle 3 resets; all three are linear
    assert not plan.exponential[:3].any()
    assert drive.inputs[:2].tolist() == [load(_point(name), name)["bias"]["full_scale"]] * 2
    assert not drive.elements[:2].any()
    assert drive.inputs[2] == 0 and drive.elements[2].tolist() == middle
    assert drive.reset.tolist() == [False, False, True] + [False] * (plan.inputs.size - 3)
    assert (drive.configuration.shift, drive.configuration.offset) == (0.0, 0.0)


def test_overload_needs_linear_cycles_first(plans):
    plan = plans["sky130"]
    exponential = plan.exponential.copy()
    exponential[2] = True
    with pytest.raises(WeyrError, match="needs 3 linear cycles first"):
        cycle.overload(plan.loop, {"full_scale": 0.7875}, exponential)


def test_capacitors_by_hand():
    point = load(_point("sky130"), "sky130")
    # element 2 x 2 um: 2.0 fF/um2 * 4 um2 + 0.19 fF/um * 8 um = 9.52 fF, behind a bridge of 2 of 17
    assert point["network"]["trim_element_ff"] == pytest.approx(9.52)
    step = 9.52e-15 * 2 / 17
    values = cycle.capacitors(point, 5)
    assert values["cs"] == pytest.approx(16 * 58.32e-15)
    assert values["cia"] == pytest.approx(8 * 58.32e-15 + 5 * step)
    assert values["ck"] == pytest.approx(8 * 58.32e-15 + 8 * step)
    assert values["cp"] == pytest.approx(point["network"]["cp_ff"] * 1e-15)


# the comparison, against three cycles worked by hand

def _hand_plan():
    """Cs 1 pF, Cia and Ck 0.5 pF, 0.1 pF on the summing node and 0.2 pF beyond the chopper, 9 mV of offset:
    a linear cycle, then two exponential cycles with the chopper toggled into the first."""
    loop = replace(model.ideal(model.read("sky130")), cs=1.0 * PICO, cia=0.5 * PICO, ck=0.5 * PICO,
                   cp=0.1 * PICO, cp_ota=0.2 * PICO)
    run = cycle.Run(cycle.Configuration("offset", 0.0, 0.009), np.array([1.0, -1.0, -1.0]), np.array([2, -2, 4]),
                    np.zeros((3, 16), dtype=bool), np.zeros(3))
    # the comparison reads no overload configuration
    return cycle.Plan("sky130", loop, np.array([0.3, -0.2, 0.5]), np.array([False, True, True]), (run,), 5, None)


# the output held after the reset cycle and after each cycle, with the summing nodes' common mode at both phase ends
HELD = [0.0137, 0.098, 0.1763]


def _readings(last):
    return np.array([[HELD[0], 0.0, 0.0], [HELD[1], -0.004, 0.003], [HELD[2], 0.005, -0.002], [last, 0.001, 0.0]])


def test_three_cycles_by_hand():
    # cycle 1, linear: the reset cycle's phi2 left the summing node at the offset, in the first cycle's chopper
    #   state, so only the step moves U: 0.0137 + 1 * (0.3 - 0.225 + 0.009) = 0.0977
    # cycle 2, exponential after a toggle: phi1 leaves 0.098 - 0.018 (1 + 0.1/0.5) = 0.0764, which
    #   only the summing node's 0.1 pF adds to, then 2 * 0.0764 + 2 * (-0.2 + 0.225) + 3 * (-0.009) = 0.1758
    # cycle 3, exponential: 2 * 0.1763 + 2 * (0.5 - 0.45) + 3 * (-0.009) = 0.4256
    plan = _hand_plan()
    result = cycle.compare(plan, plan.runs[0], _readings(0.4256))
    assert result.expected == pytest.approx([0.0977, 0.1758, 0.4256], abs=1e-12)
    # errors in percent of delta = 0.1125 V
    assert result.error_pct == pytest.approx([0.3 / 112.5 * 100, 0.5 / 112.5 * 100, 0.0], abs=1e-9)
    assert result.sum_cm_mv == pytest.approx(5.0)


@pytest.mark.parametrize("error_mv, passes", [(2.24, True), (2.26, False)])
def test_error_just_inside_and_past_the_row(error_mv, passes):
    limit = _row("sky130", "cycle_error")["max"]
    assert limit == 2
    plan = _hand_plan()
    result = cycle.compare(plan, plan.runs[0], _readings(0.4256 + error_mv / 1000))
    assert result.cycle_error_pct == pytest.approx(error_mv / 112.5 * 100, abs=1e-9)
    assert (result.cycle_error_pct <= limit) == passes


def test_first_cycle_starts_from_the_held_output_of_the_reset_cycle():
    plan = _hand_plan()
    readings = _readings(0.4256)
    readings[0, 0] += 0.001
    result = cycle.compare(plan, plan.runs[0], readings)
    assert result.expected[0] == pytest.approx(0.0987, abs=1e-12)


@pytest.mark.parametrize("where", [1, 3])
def test_largest_error_wins_wherever_it_falls(where):
    plan = _hand_plan()
    readings = _readings(0.4256)
    readings[where, 0] -= 0.004
    result = cycle.compare(plan, plan.runs[0], readings)
    assert result.cycle_error_pct == pytest.approx(max(result.error_pct))
    assert result.cycle_error_pct > 3


@pytest.mark.parametrize("cell, value", [((1, 1), -0.03), ((3, 2), 0.03), ((1, 2), 0.031), ((3, 1), -0.031)])
def test_largest_common_mode_either_sign_and_phase(cell, value):
    plan = _hand_plan()
    readings = _readings(0.4256)
    readings[cell] = value
    assert cycle.compare(plan, plan.runs[0], readings).sum_cm_mv == pytest.approx(abs(value) * 1000)


def test_reset_cycle_common_mode_is_not_counted():
    """The reset cycle is not part of the figure, its phi1 tying the summing nodes to vcmi."""
    plan = _hand_plan()
    readings = _readings(0.4256)
    readings[0, 1:] = 0.5
    assert cycle.compare(plan, plan.runs[0], readings).sum_cm_mv == pytest.approx(5.0)


# the testbench's lines

def _lines(plan, values=None):
    lines = []
    for run in plan.runs:
        for index in range(plan.inputs.size + 1):
            u = (values or {}).get((run.configuration.name, index), 0.01 * index)
            lines.append(f"cycle {run.configuration.name} {index} u = {u} cm1 = -0.002 cm2 = 0.003")
    return lines


def test_parse_reads_every_line(plans):
    plan = plans["sky130"]
    text = "\n".join(["Circuit: * cycle", "Note: some ngspice chatter"] + _lines(plan))
    readings = cycle.parse(text, plan)
    assert set(readings) == {"centred", "common_mode", "offset"}
    assert readings["offset"].shape == (plan.inputs.size + 1, 3)
    assert readings["centred"][4, 0] == pytest.approx(0.04)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1], r"printed no line for offset 12"),
    (lambda lines: [line for line in lines if " centred 0 " not in line], r"no line for centred 0"),
    (lambda lines: lines + [lines[3]], r"repeats cycle 3 of centred"),
    (lambda lines: [lines[0].replace("cm1 = ", "cm1 ")] + lines[1:], r"line 1 of the cycle testbench is garbled"),
    (lambda lines: [lines[0].replace("u = 0.0", "u = 0.0x")] + lines[1:], r"holds no number"),
    (lambda lines: [lines[0].replace("u = 0.0", "u = nan")] + lines[1:], r"holds no finite number"),
    (lambda lines: lines + ["cycle centred 13 u = 0 cm1 = 0 cm2 = 0"], r"names no cycle of the plan"),
    (lambda lines: lines + ["cycle settle 1 u = 0 cm1 = 0 cm2 = 0"], r"names no cycle of the plan"),
    (lambda lines: [], r"printed no line for centred 0"),
])
def test_parse_refuses_a_missing_or_garbled_line(plans, edit, message):
    plan = plans["sky130"]
    with pytest.raises(WeyrError, match=message):
        cycle.parse("\n".join(edit(_lines(plan))), plan)


RESET = "reset overload clip = 1.68989 u = -4.2E-04"


def test_parse_reads_the_reset_line(plans):
    plan = plans["sky130"]
    text = "\n".join(["Circuit: * cycle", "clip                =  1.689886e+00"] + _lines(plan) + [RESET])
    reset = cycle.parse_reset(text, plan)
    assert (reset.clip, reset.after) == (pytest.approx(1.68989), pytest.approx(-4.2e-4))
    # the cycle lines are read as before, with the reset line beside them
    assert set(cycle.parse(text, plan)) == {"centred", "common_mode", "offset"}


@pytest.mark.parametrize("lines, message", [
    ([], r"printed no reset line for overload"),
    ([RESET, RESET], r"line 2 of the cycle testbench repeats the reset of overload"),
    ([RESET.replace("u = ", "u ")], r"line 1 of the cycle testbench is garbled"),
    ([RESET.replace("clip = ", "clip =")], r"is garbled"),
    (["reset overload clip = 1.68989"], r"is garbled"),
    ([RESET.replace("1.68989", "1.6x")], r"holds no number"),
    ([RESET.replace("-4.2E-04", "inf")], r"holds no finite number"),
    ([RESET.replace("overload", "centred")], r"names no configuration with a reset"),
])
def test_parse_refuses_a_missing_repeated_or_garbled_reset_line(plans, lines, message):
    plan = plans["sky130"]
    with pytest.raises(WeyrError, match=message):
        cycle.parse_reset("\n".join(lines + _lines(plan)), plan)


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("margin, stands", [(-1e-4, False), (1e-4, True)])
def test_reset_without_an_overload_is_withheld(name, sign, margin, stands):
    supply = kit(name).vdd
    reset = cycle.Reset(clip=sign * (supply / 2 + margin), after=0.0002)
    if stands:
        assert reset.shortfall(kit(name)) is None
    else:
        assert "less than half the" in reset.shortfall(kit(name))
        assert "reset_u_mv is withheld" in reset.shortfall(kit(name))


def test_reset_figures_follow_the_cycle_figures_and_keep_their_sign():
    plan = _hand_plan()
    result = cycle.compare(plan, plan.runs[0], _readings(0.4256))
    lines = cycle.figures([result], cycle.Reset(clip=1.68989, after=-4.2e-4), kit("sky130"))
    assert lines == [f"cycle_error_pct = {result.cycle_error_pct:.6g}", f"sum_cm_mv = {result.sum_cm_mv:.6g}",
                     "reset_u_mv = -0.42", "overload_u_mv = 1689.89"]
    lines = cycle.figures([result], cycle.Reset(clip=-0.2217, after=-4.2e-4), kit("sky130"))
    assert lines == [f"cycle_error_pct = {result.cycle_error_pct:.6g}", f"sum_cm_mv = {result.sum_cm_mv:.6g}",
                     "overload_u_mv = -221.7"]


# the offset source and the deck

def test_offset_source_in_series_with_the_ota_input(tmp_path):
    write("sky130", _point("sky130"), tmp_path)
    text = (tmp_path / "netlist" / "integrator.spice").read_text()
    changed = cycle.offset_netlist(text)
    body = changed.split(".subckt integrator", 1)[1].split(".ends", 1)[0]
    assert "voffset ainp_offset ainp {vos}" in body
    assert re.search(r"^xota ainp_offset ainn outp outn ", body, re.M)
    assert changed.count("ainp_offset") == 2
    # the rest of the netlist is untouched
    assert changed.replace("xota ainp_offset", "xota ainp").replace("voffset ainp_offset ainp {vos}\n", "") == text


@pytest.mark.parametrize("text, count", [
    (".subckt integrator a b\nx1 a b ota\n.ends\n", 0),
    (".subckt integrator a b\nxota ainp ainn ota\nxota ainp ainn ota\n.ends\n", 2),
    (".subckt other a b\nxota ainp ainn ota\n.ends\n", 0),
])
def test_offset_source_needs_one_ota_on_ainp(text, count):
    with pytest.raises(WeyrError, match=f"has {count} OTA instances"):
        cycle.offset_netlist(text)


def test_deck_takes_the_corner_and_the_cells():
    bench = "* title\n.param input_centre={vcmin}\nvx x 0 1\n"
    deck = cycle.deck_text(bench, "/run/header.spice", "cells_offset.spice", False)
    assert deck.splitlines()[:3] == ["* title", ".include /run/header.spice", ".include cells_offset.spice"]
    assert ".param input_centre={vcmin}" in deck
    # signoff sim --at input_centre=V gives the centre in the header, and the deck's own goes
    assert ".param input_centre" not in cycle.deck_text(bench, "/run/header.spice", "cells.spice", True)


def test_bench_drives_each_configuration_its_own_bits(tmp_path, plans):
    write("sky130", _point("sky130"), tmp_path)
    text = (tmp_path / "benches" / "cycle.sp").read_text()
    plan = plans["sky130"]
    assert text.startswith("* ")
    for index, run in enumerate(plan.runs):
        assert f"alterparam configuration={index}" in text
    # the held chopper of the offset configuration and the toggling one of the others
    chop = re.search(r"^vchop chop vss pwl\((.*?)\)$", text, re.M | re.S).group(1)
    assert "{vdd*((configuration == 2))}" in chop
    assert text.count("echo \"cycle ") == len(plan.runs) * (plan.inputs.size + 1)
    assert "alterparam configuration=3" in text
    assert text.count('echo "reset overload clip = $&clip u = $&after"') == 1
    assert "cycle overload" not in text


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cycle")
    write("sky130", _point("sky130"), folder)
    return (folder / "benches" / "cycle.sp").read_text()


def _level(text, source, time, configuration):
    """The level of a pwl source of the deck at a time away from its edges, in the given configuration, with vdd
    at 1 and the input centred on 0."""
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^v{source} {source} vss pwl\((.*?)\)$", joined, re.M).group(1)
    words = re.findall(r"\{[^}]*\}|\S+", body)
    times = [float(word[:-1]) * 1e-9 for word in words[::2]]
    level = words[1::2][max(index for index, at in enumerate(times) if at <= time)]
    names = {"__builtins__": {}, "vdd": 1.0, "configuration": configuration, "input_centre": 0.0, "cmshift": 0.0}
    return eval(level.strip("{}"), names)


def _cycle(text, time, configuration, elements=16):
    """rst, the differential input and the DAC bits at a time."""
    bits = [_level(text, f"dac{element}", time, configuration) for element in range(elements)]
    x = _level(text, "inp", time, configuration) - _level(text, "inn", time, configuration)
    return _level(text, "rst", time, configuration), x, bits


def test_rst_is_high_in_the_phi1_of_each_reset_cycle_only(deck, plans):
    plan = plans["sky130"]
    timing = cycle.schedule(plan)
    for configuration in range(4):
        assert _level(deck, "rst", 0.0, configuration) == 1
        for n in range(plan.inputs.size + 1):
            reset = n == 0 or (configuration == 3 and n == 3)
            phi1 = timing.cycle_start[n] + clock.PHASE / 2
            phi2 = timing.phi2_rise[n] + clock.PHASE / 2
            assert _level(deck, "rst", phi1, configuration) == reset, (configuration, n)
            assert _level(deck, "rstb", phi1, configuration) == (not reset), (configuration, n)
            assert _level(deck, "rst", phi2, configuration) == 0, (configuration, n)
            assert _level(deck, "rstb", phi2, configuration) == 1, (configuration, n)


def test_reset_cycle_integrates_nothing_in_any_configuration(deck, plans):
    timing = cycle.schedule(plans["sky130"])
    for configuration in range(4):
        for time in (0.0, timing.phi2_rise[0] + clock.PHASE / 2):
            rst, x, bits = _cycle(deck, time, configuration)
            assert x == 0 and bits == [1] * 8 + [0] * 8, (configuration, time)


def test_overload_cycles_in_the_deck(deck, plans):
    plan = plans["sky130"]
    timing = cycle.schedule(plan)
    full = load(_point("sky130"), "sky130")["bias"]["full_scale"]
    for n in (1, 2):
        rst, x, bits = _cycle(deck, timing.phi2_rise[n] + clock.PHASE / 2, 3)
        assert (rst, bits) == (0, [0] * 16) and x == pytest.approx(full, abs=1e-6)
    rst, x, bits = _cycle(deck, timing.cycle_start[3] + clock.PHASE / 2, 3)
    assert (rst, x, bits) == (1, 0, [1] * 8 + [0] * 8)


def test_other_configurations_keep_their_sequence(deck, plans):
    plan = plans["sky130"]
    timing = cycle.schedule(plan)
    for configuration, run in enumerate(plan.runs):
        for n in range(1, plan.inputs.size + 1):
            rst, x, bits = _cycle(deck, timing.phi2_rise[n] + clock.PHASE / 2, configuration)
            assert rst == 0 and bits == run.elements[n - 1].astype(int).tolist(), (configuration, n)
            assert x == pytest.approx(plan.inputs[n - 1], abs=1e-6), (configuration, n)


def test_overload_stops_after_its_reset(deck, plans):
    timing = cycle.schedule(plans["sky130"])
    block = deck.split("alterparam configuration=3", 1)[1]
    stop = float(re.search(r"^tran \S+ (\S+)n ", block, re.M).group(1))
    clip = float(re.search(r"^meas tran clip find vd at=(\S+)n$", block, re.M).group(1))
    after = float(re.search(r"^meas tran after find vd at=(\S+)n$", block, re.M).group(1))
    assert stop == pytest.approx(timing.phi2_rise[3] * 1e9, abs=1e-3)
    assert clip == pytest.approx((timing.cycle_start[3] - 1e-9) * 1e9, abs=1e-3)
    assert after == pytest.approx((timing.phi2_rise[3] - 0.2e-9) * 1e9, abs=1e-3)
    # U before the reset is held after the phi2 of cycle 2, and U after it is read once phi1 has fallen
    assert timing.phi2_rise[2] + clock.PHASE + clock.DELAY < clip * 1e-9
    assert timing.cycle_start[3] + clock.PHASE < after * 1e-9
    # the other configurations run the whole sequence
    assert stop < timing.end * 1e9 / 3


def test_reset_cycle_is_read_at_the_end_of_its_phi2(plans):
    timing = cycle.schedule(plans["sky130"])
    times = cycle.read_times(timing)
    assert len(times) == plans["sky130"].inputs.size + 1
    for n, (first, second) in enumerate(times):
        assert first == pytest.approx(timing.cycle_start[n] + clock.PHASE - 1e-9, abs=1e-15)
        assert second == pytest.approx(timing.phi2_rise[n] + clock.PHASE - 1e-9, abs=1e-15)


def test_command_outside_signoff_fails_clearly(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(WeyrError, match="SIGNOFF_DIR is not set"):
        cycle.run("sky130")


def test_command_without_its_bench_fails_clearly(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / name.lower()
        path.write_text("* empty\n") if name != "SIGNOFF_DIR" else path.mkdir()
        monkeypatch.setenv(name, str(path))
    with pytest.raises(WeyrError, match="no testbench; run weyr netlist sky130 first"):
        cycle.run("sky130", bench=tmp_path / "missing.sp")


def _signoff_folder(tmp_path, monkeypatch):
    """The built cells and an empty corner header in a run folder, as signoff would give them."""
    write("sky130", _point("sky130"), tmp_path)
    folder = tmp_path / "run"
    folder.mkdir()
    header = folder / "header.spice"
    cells = folder / "cells.spice"
    cells.write_text("".join((tmp_path / "netlist" / f"{name}.spice").read_text() for name in ("ota", "integrator")))
    for name, path in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", cells)):
        monkeypatch.setenv(name, str(path))
    monkeypatch.delenv("SIGNOFF_INPUT_CENTRE", raising=False)
    return folder, header


@pytest.mark.parametrize("clip, stands", [(0.8999, False), (0.9001, True), (-0.9001, True)])
def test_command_withholds_a_reset_that_followed_no_overload(tmp_path, monkeypatch, capsys, plans, clip, stands):
    """ngspice's output stands in a canned text here, so that only the command's reading of it is tried."""
    folder, header = _signoff_folder(tmp_path, monkeypatch)
    header.write_text("* canned\n")
    text = "\n".join(_lines(plans["sky130"]) + [f"reset overload clip = {clip} u = -0.00042"])
    monkeypatch.setattr(cycle, "run_deck", lambda *args, **kwargs: text)
    results, reset = cycle.run("sky130", bench=tmp_path / "benches" / "cycle.sp")
    captured = capsys.readouterr()
    printed = captured.out.splitlines()
    assert printed == cycle.figures(results, reset, kit("sky130"))
    # the cycle figures stand either way, so that a wiring fault still fails cycle_error
    assert sum(line.startswith("cycle_error_pct = ") for line in printed) == 3
    if stands:
        assert printed[-2:] == ["reset_u_mv = -0.42", f"overload_u_mv = {clip * 1000:g}"]
        assert captured.err == ""
    else:
        assert "reset_u_mv" not in captured.out
        assert "U before the reset is 899.9 mV, less than half the 1.8 V supply" in captured.err
        assert "reset_u_mv is withheld" in (folder / "cycle_table.txt").read_text()
    assert "U before the reset" in (folder / "cycle_table.txt").read_text()


def test_nokit_is_refused():
    with pytest.raises(WeyrError, match="unknown kit 'nokit'"):
        cycle.run("nokit")


def test_point_without_its_direction_fails(tmp_path):
    path = edited_copy(_point("sky130"), tmp_path, 'input_cm_toward = "down"\n', 'input_cm_toward = "sideways"\n')
    with pytest.raises(WeyrError, match=r"input_cm_toward = 'sideways' must be"):
        load(path, "sky130")


# the whole command, at tt on the schematic

def test_command_at_tt_on_the_schematic(tmp_path, monkeypatch, capsys):
    require_tool("ngspice")
    sky130 = kit("sky130")
    folder, header = _signoff_folder(tmp_path, monkeypatch)
    header.write_text(f"* tt\n.lib {model_library(sky130)} tt\n.temp 27\n.param vdd=1.8 iref_scale=1 cload=5e-13\n")
    results, reset = cycle.run("sky130", bench=tmp_path / "benches" / "cycle.sp")
    printed = capsys.readouterr().out.splitlines()
    assert printed == [line for result in results for line in (f"cycle_error_pct = {result.cycle_error_pct:.6g}",
                                                               f"sum_cm_mv = {result.sum_cm_mv:.6g}")] + [
        f"reset_u_mv = {reset.reset_u_mv:.6g}", f"overload_u_mv = {reset.overload_u_mv:.6g}"]
    limit = _row("sky130", "cycle_error")["max"]
    assert all(result.cycle_error_pct < limit for result in results)
    table = (folder / "cycle_table.txt").read_text()
    assert table.count("error %") == 3 and "overload: " in table
    assert all(math.isfinite(result.sum_cm_mv) for result in results)
    assert reset.clip > sky130.vdd / 2
    row = _row("sky130", "cycle_reset_u")
    assert row["min"] <= reset.reset_u_mv <= row["max"]
