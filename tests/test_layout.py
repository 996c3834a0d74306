import re

import pytest

from weyr import WeyrError
from weyr.cli import main
from weyr.layout import PAIR, PAIR_DEVICES, _entry, _pair_entry, _places, build, pair_order, read_netlist
from weyr.netlist import write
from weyr.point import load

from conftest import CASES, require_tool

OTA_PORTS = ["inp", "inn", "outp", "outn", "cmfb", "chop", "chopb", "vbcm", "ibias", "vdd", "vss"]
SWAP = {"A": "B", "B": "A", "D": "D"}


@pytest.fixture
def point_path():
    return CASES / "point_replica_bias.toml"


@pytest.fixture
def devices(tmp_path, point_path):
    write("sky130", point_path, tmp_path)
    return read_netlist(tmp_path / "netlist" / "ota.spice")[1]


def centroid(order, side):
    places = [(x, y) for y, row in enumerate(order) for x, finger in enumerate(row) if finger == side]
    return sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places)


@pytest.mark.parametrize("rows, fingers, dummies", [(2, 8, 1), (4, 16, 2), (1, 4, 1), (3, 12, 0)])
def test_pair_is_common_centroid(rows, fingers, dummies):
    order = pair_order(rows, fingers, dummies)
    assert len(order) == rows
    for row in order:
        assert row[:dummies] == ["D"] * dummies and row[len(row) - dummies:] == ["D"] * dummies
        core = row[dummies:len(row) - dummies]
        assert "D" not in core and core.count("A") == core.count("B") == fingers // rows
        assert {"".join(core[k:k + 4]) for k in range(0, len(core), 4)} <= {"ABBA", "BAAB"}
    assert order[0][dummies:dummies + 4] == list("ABBA")
    for upper, lower in zip(order, order[1:]):
        assert lower == [SWAP[finger] for finger in upper]
    assert centroid(order, "A") == pytest.approx(centroid(order, "B"))


def test_pair_order_refuses_odd_rows():
    with pytest.raises(WeyrError, match="ABBA"):
        pair_order(2, 6, 1)


def test_pair_is_drawn_in_that_order(point_path, devices):
    point = load(point_path, "sky130")
    a, b, dummy = (devices[name] for name in PAIR_DEVICES)
    layout = point["layout"]["pair"]
    order = pair_order(layout["rows"], a.m, layout["dummies"])
    entry = _pair_entry(point, devices)
    assert len(entry.units) == len(order)
    for unit, row in zip(entry.units, order):
        array, *ends = unit.pieces
        core = [finger for finger in row if finger != "D"]
        assert array.top == [a.g if finger == "A" else None for finger in core]
        assert array.bottom == [b.g if finger == "B" else None for finger in core]
        assert (array.mos.w, array.mos.l, array.mos.kind) == (a.w, a.l, "p")
        assert sum(piece.mos.nf for piece in ends) == row.count("D")
        assert all(set(piece.strips) | set(piece.top) == {dummy.d} for piece in ends)


def test_floorplan_places_every_device_once(point_path, devices):
    _, places, _ = _places(load(point_path, "sky130"), devices, {})
    names = [entry.name for place in places for column in place.island.columns for tier in column
             for entry in tier]
    placed = [name for entry in names for name in (PAIR_DEVICES if entry == PAIR else (entry,))]
    assert sorted(placed) == sorted(devices)


def test_odd_tall_device_takes_two_rows(devices):
    load_device = devices["xl1"]
    assert load_device.m % 2
    entry = _entry("xl1", devices, tall=True)
    assert [unit.pieces[0].mos.nf for unit in entry.units] == [load_device.m // 2 + 1, load_device.m // 2]
    assert entry.pitch == entry.units[0].mos.dy


def test_layout_labels_every_port(tmp_path, point_path):
    """Needs Magic and the kit: a missing one fails the test."""
    require_tool("magic")
    write("sky130", point_path, tmp_path)
    paths = build("sky130", point_path, tmp_path)
    mag = tmp_path / "layout" / "ota.mag"
    assert mag in paths and (tmp_path / "layout" / "ota.tcl") in paths
    text = mag.read_text()
    labels = re.findall(r"^flabel (\S+) (?:-?\d+ ){4}.* (\S+)\nport (\d+) ", text, re.M)
    assert sorted((int(index), name) for _, name, index in labels) == list(enumerate(OTA_PORTS, 1))
    assert all(layer.startswith("metal") for layer, _, _ in labels)
    for path in paths[2:]:
        assert re.search(rf"^use {path.stem} ", text, re.M)


def test_missing_netlist_is_refused(tmp_path, point_path):
    with pytest.raises(WeyrError, match=r"no netlist; run 'weyr netlist sky130' first"):
        build("sky130", point_path, tmp_path)


def test_nokit_is_refused(tmp_path, sky130_point, capsys):
    with pytest.raises(WeyrError, match="unknown kit 'nokit'"):
        build("nokit", sky130_point, tmp_path)
    assert main(["layout", "nokit", "--build", str(tmp_path)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_sg13g2_is_not_drawn_yet(tmp_path, capsys):
    with pytest.raises(WeyrError, match="draws only sky130 so far, not sg13g2"):
        build("sg13g2", tmp_path / "point.toml", tmp_path)
    assert main(["layout", "sg13g2", "--build", str(tmp_path)]) == 2
    assert "not sg13g2" in capsys.readouterr().err
