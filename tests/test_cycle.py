import math
import re
import tomllib
from dataclasses import replace

import numpy as np
import pytest

from weyr import WeyrError, cycle, model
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
    return cycle.Plan("sky130", loop, np.array([0.3, -0.2, 0.5]), np.array([False, True, True]), (run,), 5)


# the output held after reset and after each cycle, with the summing nodes' common mode at both phase ends
HELD = [0.002, 0.098, 0.1763]


def _readings(last):
    return np.array([[HELD[0], 0.0, 0.0], [HELD[1], -0.004, 0.003], [HELD[2], 0.005, -0.002], [last, 0.001, 0.0]])


def test_three_cycles_by_hand():
    # cycle 1, linear: U = 0.002 + 0.009 (1 + 0.3/1) + 1 * (0.3 - 0.225 + 0.009) = 0.0977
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
    """The reset ties the summing nodes to vcmi, so its cycle is not part of the figure."""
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


def test_nokit_is_refused():
    with pytest.raises(WeyrError, match="unknown kit 'nokit'"):
        cycle.run("nokit")


def test_point_without_its_direction_fails(tmp_path):
    path = edited_copy(_point("sky130"), tmp_path, 'input_cm_toward = "up"\n', 'input_cm_toward = "sideways"\n')
    with pytest.raises(WeyrError, match=r"input_cm_toward = 'sideways' must be"):
        load(path, "sky130")


# the whole command, at tt on the schematic

def test_command_at_tt_on_the_schematic(tmp_path, monkeypatch, capsys):
    require_tool("ngspice")
    sky130 = kit("sky130")
    write("sky130", _point("sky130"), tmp_path)
    folder = tmp_path / "run"
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(f"* tt\n.lib {model_library(sky130)} tt\n.temp 27\n.param vdd=1.8 iref_scale=1 cload=5e-13\n")
    cells = folder / "cells.spice"
    cells.write_text("".join((tmp_path / "netlist" / f"{name}.spice").read_text() for name in ("ota", "integrator")))
    for name, path in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", cells)):
        monkeypatch.setenv(name, str(path))
    monkeypatch.delenv("SIGNOFF_INPUT_CENTRE", raising=False)
    results = cycle.run("sky130", bench=tmp_path / "benches" / "cycle.sp")
    printed = capsys.readouterr().out.splitlines()
    assert printed == [line for result in results for line in (f"cycle_error_pct = {result.cycle_error_pct:.6g}",
                                                               f"sum_cm_mv = {result.sum_cm_mv:.6g}")]
    limit = _row("sky130", "cycle_error")["max"]
    assert all(result.cycle_error_pct < limit for result in results)
    assert (folder / "cycle_table.txt").read_text().count("error %") == 3
    assert all(math.isfinite(result.sum_cm_mv) for result in results)
