import re
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from weyr import WeyrError
from weyr.gmid import highest_crossing, load
from weyr.kits import Grid, kit, model_library
from weyr.spec import corners
from weyr.spice import run_deck
from weyr.tables import FORMAT, build_one, noise_points, read_noise, read_sweeps, render, steps

from conftest import CASES, ROOT, require_tool

# pfet_01v8_lvt on widths and lengths of its own, the lengths beginning and ending past the common ones
GRID = Grid(widths=(5.0,), lengths=(0.35, 0.5, 1.0), vgs_step=0.05, vds_step=0.3, vsb=(0.0, 0.3), noise_stride=2,
            device_lengths={"pfet_01v8_lvt": (0.4, 0.75, 1.5)}, device_widths={"pfet_01v8_lvt": (1.3, 10.0)})
GRIDS = {"sky130": GRID, "sg13g2": replace(GRID, device_lengths={}, device_widths={})}

# grid points of each device at a finger width, by index on the device's own length axis
POINTS = {
    "sky130": [("pfet_01v8", 5.0, 1, 1.1, 1.2, 0.3), ("nfet_01v8", 5.0, 2, 0.8, 0.6, 0.3),
               ("pfet_01v8_lvt", 1.3, 1, 0.65, 0.6, 0.3), ("pfet_01v8_lvt", 10.0, 1, 0.65, 0.6, 0.3),
               ("nfet_01v8_lvt", 5.0, 1, 0.6, 0.6, 0.3)],
    "sg13g2": [("sg13_lv_pmos", 5.0, 1, 0.6, 0.6, 0.3), ("sg13_lv_nmos", 5.0, 2, 0.5, 0.6, 0.3)],
}


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    require_tool("ngspice")
    folder = tmp_path_factory.mktemp("gmid")
    built = {}
    for name in ("sky130", "sg13g2"):
        typical = next(corner for corner in corners(name) if corner["name"] == "tt")
        path = build_one(kit(name), typical, folder / name, GRIDS[name])
        built[name] = load(name, "tt", path=path)
    return built


def direct_deck(kit_name, device, width, length, vgs, vds, vsb):
    """One device at one bias: op outputs, gate current in ac and drain noise, written apart from the product's deck."""
    pmos = "pfet" in device or "pmos" in device
    sign = -1 if pmos else 1
    lib = model_library(kit(kit_name))
    if kit_name == "sky130":
        line = f"xm d g 0 b sky130_fd_pr__{device} w={width} l={length}"
        path = f"@m.xm.msky130_fd_pr__{device}"
        section = "tt"
        current = "id"
    else:
        line = f"xm d g 0 b {device} w={width}u l={length}u"
        path = f"@n.xm.n{device}"
        section = "mos_tt"
        current = "ids"
    return f"""* direct operating point of {device}
.lib {lib} {section}
.temp 27
vg g 0 {sign * vgs} ac 1
vd d 0 {sign * vds}
vb b 0 {-sign * vsb}
{line}
hsense out 0 vd 1
.control
op
print {path}[gm]
print {path}[gds]
print {path}[vth]
print {path}[{current}]
ac lin 1 1e6 1e6
let cgg_ac = -imag(i(vg))/(2*pi*1e6)
let gm_ac = abs(real(i(vd)))
print cgg_ac gm_ac
noise v(out) vg lin 1 1e6 1e6
print onoise_spectrum
.endc
.end
"""


def simulate(kit_name, text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "direct.sp"
    deck.write_text(text)
    run_deck(deck, kit(kit_name), 600)
    values = {}
    for line in (folder / "run.out").read_text().splitlines():
        match = re.match(r"^\s*(\S+?)(?:\[(\w+)\])?\s*=\s*(\S+)$", line)
        if match:
            values[match.group(2) or match.group(1)] = float(match.group(3))
    values["noise"] = values["onoise_spectrum"] ** 2
    values["id"] = abs(values["ids"] if kit_name == "sg13g2" else values["id"])
    return values


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_table_point_matches_a_direct_operating_point(tables, kit_name, tmp_path):
    table = tables[kit_name]
    thresholds = {}
    for device, width, length_index, vgs, vds, vsb in POINTS[kit_name]:
        length = GRIDS[kit_name].lengths_of(device)[length_index]
        point = table.at(device, length, vgs, vds, vsb, width=width)
        direct = simulate(kit_name, direct_deck(kit_name, device, width, length, vgs, vds, vsb),
                          tmp_path / f"{device}_{width:g}")
        assert point.id_w * width == pytest.approx(direct["id"], rel=0.01)
        assert point.gm_w * width == pytest.approx(direct["gm"], rel=0.01)
        assert point.gds_w * width == pytest.approx(direct["gds"], rel=0.01)
        assert point.vth == pytest.approx(direct["vth"], abs=1e-3)
        assert point.cgg_w * width == pytest.approx(direct["cgg_ac"], rel=0.01)
        # the series resistance of the sky130 devices keeps the terminal gm about 1% under the model's own
        assert point.gm_w * width == pytest.approx(direct["gm_ac"], rel=0.02)
        assert point.drain_noise(width, 1e6) == pytest.approx(direct["noise"], rel=0.02)
        thresholds[device, width] = (point.vth, direct["vth"])
    # the bins in W put the two pfet_01v8_lvt thresholds tens of mV apart, so a lookup that ignored the width fails
    if kit_name == "sky130":
        (narrow, narrow_direct), (wide, wide_direct) = (thresholds["pfet_01v8_lvt", width] for width in (1.3, 10.0))
        assert abs(narrow_direct - wide_direct) > 0.03
        assert narrow - wide == pytest.approx(narrow_direct - wide_direct, abs=1e-3)


def test_lookup_between_widths_is_linear_in_inverse_width(tables):
    table = tables["sky130"]
    middle = 2 / (1 / 1.3 + 1 / 10.0)
    ends = [table.at("pfet_01v8_lvt", 0.75, 0.9, 0.9, width=width) for width in (1.3, 10.0)]
    point = table.at("pfet_01v8_lvt", 0.75, 0.9, 0.9, width=middle)
    assert point.vth == pytest.approx((ends[0].vth + ends[1].vth) / 2, abs=1e-6)
    assert point.id_w == pytest.approx(np.sqrt(ends[0].id_w * ends[1].id_w), rel=1e-5)
    assert point.width == middle


def test_lookup_between_vgs_points_follows_the_device(tables, tmp_path):
    table = tables["sky130"]
    point = table.at("pfet_01v8", 0.5, 0.925, 1.2, 0.0)
    direct = simulate("sky130", direct_deck("sky130", "pfet_01v8", 5.0, 0.5, 0.925, 1.2, 0.0), tmp_path)
    assert point.gm_w * 5.0 == pytest.approx(direct["gm"], rel=0.02)


@pytest.mark.parametrize("kit_name, device", [("sky130", "nfet_01v8"), ("sky130", "pfet_01v8_lvt"),
                                              ("sg13g2", "sg13_lv_nmos")])
def test_length_column_against_its_neighbour(tables, kit_name, device):
    table = tables[kit_name]
    current = table.arrays[f"{device}.id"]
    vgs, vds = table.axes["vgs"][-5], table.axes["vds"][-2]
    for column, width in enumerate(GRIDS[kit_name].widths_of(device)):
        for index, length in enumerate(GRIDS[kit_name].lengths_of(device)):
            looked_up = table.at(device, length, vgs, vds, 0.0, width=width).id_w * width
            assert looked_up == pytest.approx(float(current[column, index, 0, -2, -5]), rel=1e-6)
    # neighbours differ well beyond the lookup's error, so a column read from the wrong length shows
    column = current[:, :, 0, -2, -5]
    assert np.all(column[:, :-1] > 1.2 * column[:, 1:])


def test_every_device_keeps_its_own_axes(tables, contents):
    table = tables["sky130"]
    for device in table.devices:
        assert list(contents[f"{device}.width"]) == list(GRID.widths_of(device))
        assert list(contents[f"{device}.length"]) == list(GRID.lengths_of(device))
        assert list(table.widths[device]) == list(GRID.widths_of(device))
        assert list(table.lengths[device]) == list(GRID.lengths_of(device))
        assert contents[f"{device}.id"].shape[:2] == (len(table.widths[device]), len(table.lengths[device]))
    assert list(table.widths["pfet_01v8_lvt"]) == [1.3, 10.0]
    assert list(table.widths["nfet_01v8"]) == [5.0]
    assert list(table.lengths["pfet_01v8_lvt"]) == [0.4, 0.75, 1.5]
    assert list(table.lengths["nfet_01v8_lvt"]) == list(GRID.lengths)
    assert list(table.axes["length"]) == list(GRID.lengths)


@pytest.mark.parametrize("edge, step", [(1.3, -1e-6), (10.0, 1e-6)])
def test_width_just_outside_the_axis_fails_and_just_inside_does_not(tables, edge, step):
    table = tables["sky130"]
    with pytest.raises(WeyrError, match=rf"\(pfet_01v8_lvt\): W = {edge + step:.9g} lies outside "
                                        r"the table's grid \(1.3 to 10\)"):
        table.at("pfet_01v8_lvt", 0.75, 0.9, 0.9, width=edge + step)
    assert table.at("pfet_01v8_lvt", 0.75, 0.9, 0.9, width=edge - step).id_w > 0


def test_lookup_without_a_width_needs_a_single_width(tables):
    table = tables["sky130"]
    with pytest.raises(WeyrError, match=r"\(pfet_01v8_lvt\): give the finger width; .* W = 1.3, 10 um"):
        table.at("pfet_01v8_lvt", 0.75, 0.9, 0.9)
    with pytest.raises(WeyrError, match="give the finger width"):
        table.along_vgs("pfet_01v8_lvt", 0.75, 0.9)
    assert table.at("nfet_01v8_lvt", 0.5, 0.9, 0.9).id_w == table.at("nfet_01v8_lvt", 0.5, 0.9, 0.9, width=5.0).id_w
    # a single sky130 width stands for no other width, because the models are binned in W
    with pytest.raises(WeyrError, match=r"\(nfet_01v8_lvt\): W = 2 lies outside the table's grid \(5 to 5\)"):
        table.at("nfet_01v8_lvt", 0.5, 0.9, 0.9, width=2.0)


def test_sg13g2_width_stands_for_every_width(tables):
    table = tables["sg13g2"]
    assert table.any_width and not tables["sky130"].any_width
    for device in table.devices:
        looked_up = [table.at_gm_id(device, 0.5, 12.0, 0.6, width=width) for width in (None, 0.5, 20.0)]
        assert looked_up[0].id_w == looked_up[1].id_w == looked_up[2].id_w
        assert looked_up[0].gm_w == looked_up[1].gm_w == looked_up[2].gm_w
        assert [point.width for point in looked_up] == [5.0, 0.5, 20.0]
        with pytest.raises(WeyrError, match="W = -1 is not a positive number"):
            table.at(device, 0.5, 0.6, 0.6, width=-1.0)


@pytest.mark.parametrize("length, lvt_inside, regular_inside", [
    (0.4 - 1e-6, False, True),
    (0.4 + 1e-6, True, True),
    (1.0 + 1e-6, True, False),
    (1.5 - 1e-6, True, False),
    (1.5 + 1e-6, False, False),
])
def test_lookup_uses_the_device_length_axis(tables, length, lvt_inside, regular_inside):
    table = tables["sky130"]
    for device, inside in (("pfet_01v8_lvt", lvt_inside), ("pfet_01v8", regular_inside)):
        if inside:
            assert table.at(device, length, 0.9, 0.9, width=GRID.widths_of(device)[0]).id_w > 0
        else:
            with pytest.raises(WeyrError, match=rf"\({device}\): L = .* outside the table's grid"):
                table.at(device, length, 0.9, 0.9, width=GRID.widths_of(device)[0])


def test_deck_places_every_device_at_its_own_widths_and_lengths():
    sky130 = kit("sky130")
    typical = next(corner for corner in corners("sky130") if corner["name"] == "tt")
    lines = render(sky130, typical).splitlines()
    placed = [re.match(r"^xd(\d+)w(\d+)l(\d+) .* sky130_fd_pr__(\w+) w=(\S+) l=(\S+)$", line).groups()
              for line in lines if line.startswith("xd")]
    wanted = [(str(number), str(column), str(index), device, f"{width:g}", f"{length:g}")
              for number, device in enumerate(sky130.table_devices)
              for column, width in enumerate(sky130.grid.widths_of(device))
              for index, length in enumerate(sky130.grid.lengths_of(device))]
    assert placed == wanted
    assert {(device, width) for *_, device, width, _ in placed} == {
        ("nfet_01v8", "0.55"), ("nfet_01v8", "1.26"), ("nfet_01v8", "10"), ("pfet_01v8", "8"), ("pfet_01v8", "10"),
        ("pfet_01v8_lvt", "1.3"), ("pfet_01v8_lvt", "10"), ("nfet_01v8_lvt", "5")}
    assert min(float(length) for *_, device, _, length in placed if device == "pfet_01v8_lvt") == 0.35
    assert max(float(length) for *_, length in placed) == 8.0
    control = lines[lines.index(".control") + 1:]
    assert next(line for line in control if not line.startswith("*")) == "set num_threads=1"


@pytest.mark.parametrize("field, axes, message", [
    ("device_lengths", {"pfet_01v8_lvts": (0.5,)},
     "grid lengths for pfet_01v8_lvts, which kit sky130 does not tabulate"),
    ("device_lengths", {"pfet_01v8_lvt": (0.75, 0.5)}, "grid lengths of pfet_01v8_lvt are not a rising list"),
    ("device_lengths", {"nfet_01v8_lvt": ()}, "grid lengths of nfet_01v8_lvt are not a rising list"),
    ("device_lengths", {"nfet_01v8_lvt": (0.0, 0.5)},
     "grid lengths of nfet_01v8_lvt are not a rising list of positive numbers"),
    ("device_widths", {"nfet_01v8_lvts": (5.0,)},
     "grid widths for nfet_01v8_lvts, which kit sky130 does not tabulate"),
    ("device_widths", {"nfet_01v8": (10.0, 0.55)}, "grid widths of nfet_01v8 are not a rising list"),
    ("device_widths", {"pfet_01v8": ()}, "grid widths of pfet_01v8 are not a rising list"),
    ("device_widths", {"pfet_01v8": (-1.0, 8.0)},
     "grid widths of pfet_01v8 are not a rising list of positive numbers"),
])
def test_wrong_device_axes_fail_before_ngspice_runs(tmp_path, field, axes, message):
    typical = next(corner for corner in corners("sky130") if corner["name"] == "tt")
    with pytest.raises(WeyrError, match=message):
        build_one(kit("sky130"), typical, tmp_path, replace(GRID, **{field: axes}))
    assert not (tmp_path / "run" / "tt" / "gmid.sp").exists()


def test_two_widths_on_a_kit_that_scales_with_width_fail(tmp_path):
    typical = next(corner for corner in corners("sg13g2") if corner["name"] == "tt")
    grid = replace(GRIDS["sg13g2"], device_widths={"sg13_lv_nmos": (1.0, 5.0)})
    with pytest.raises(WeyrError, match="grid widths of sg13_lv_nmos: the sg13g2 models scale with W"):
        build_one(kit("sg13g2"), typical, tmp_path, grid)
    assert not (tmp_path / "run" / "tt" / "gmid.sp").exists()


def test_every_width_and_length_of_the_kit_finds_a_model_bin(tmp_path):
    require_tool("ngspice")
    sky130 = kit("sky130")
    typical = next(corner for corner in corners("sky130") if corner["name"] == "tt")
    coarse = replace(sky130.grid, vgs_step=0.9, vds_step=0.9, vsb=(0.0,), noise_stride=2)
    table = load("sky130", "tt", path=build_one(sky130, typical, tmp_path, coarse))
    for device in sky130.table_devices:
        assert list(table.widths[device]) == list(sky130.grid.widths_of(device))
        assert list(table.lengths[device]) == list(sky130.grid.lengths_of(device))


def test_length_without_a_model_bin_fails(tmp_path):
    require_tool("ngspice")
    typical = next(corner for corner in corners("sky130") if corner["name"] == "tt")
    coarse = Grid(widths=(5.0,), lengths=(0.5,), vgs_step=0.3, vds_step=0.6, vsb=(0.0,), noise_stride=4)
    # the shortest pfet_01v8_lvt bin begins at 0.35 um
    shortest = build_one(kit("sky130"), typical, tmp_path / "inside",
                         replace(coarse, device_lengths={"pfet_01v8_lvt": (0.35,)}))
    assert list(load("sky130", "tt", path=shortest).lengths["pfet_01v8_lvt"]) == [0.35]
    with pytest.raises(WeyrError, match="ngspice failed"):
        build_one(kit("sky130"), typical, tmp_path / "outside", replace(coarse, device_lengths={"pfet_01v8_lvt": (0.34,)}))


def rewrite(contents, path, **changes):
    np.savez(path, **{**contents, **changes})
    return path


@pytest.fixture
def contents(tables):
    with np.load(tables["sky130"].path) as data:
        return {key: data[key] for key in data.files}


def test_swapped_length_columns_are_refused(contents, tmp_path):
    for device in kit("sky130").table_devices:
        swapped = {}
        for key, value in contents.items():
            if key.startswith(device + ".") and value.ndim == 5:
                value = value.copy()
                value[:, [0, 1]] = value[:, [1, 0]]
                swapped[key] = value
        path = rewrite(contents, tmp_path / "tt.npz", **swapped)
        with pytest.raises(WeyrError, match="length columns are out of order"):
            load("sky130", "tt", path=path)


def test_wrong_width_axis_fails(contents, tmp_path):
    key = "pfet_01v8_lvt.width"
    axis = contents[key]
    swapped = {name: value[[1, 0]].copy() for name, value in contents.items()
               if name.startswith("pfet_01v8_lvt.") and value.ndim == 5}
    cases = [
        ({key: axis[::-1].copy()}, f"axis {key} is not a rising list"),
        ({key: np.array([0.0, 10.0])}, f"axis {key} holds a value that is not positive"),
        ({key: np.append(axis, 20.0)}, r"pfet_01v8_lvt.id has shape \(2, .*expected \(3, "),
        ({key: axis[:1].copy()}, r"pfet_01v8_lvt.id has shape \(2, .*expected \(1, "),
        ({key: np.array(["1.3", "x"])}, "not a gm/ID table"),
        (swapped, "width columns are out of order"),
        ({"any_width": np.array(True)}, "pfet_01v8_lvt.width holds 2 widths"),
        ({"any_width": np.array("no")}, "any_width is not true or false"),
    ]
    for change, message in cases:
        with pytest.raises(WeyrError, match=message):
            load("sky130", "tt", path=rewrite(contents, tmp_path / "tt.npz", **change))
    np.savez(tmp_path / "short.npz", **{name: value for name, value in contents.items() if name != key})
    with pytest.raises(WeyrError, match=f"lacks {key}"):
        load("sky130", "tt", path=tmp_path / "short.npz")


def test_missing_table_fails(tmp_path):
    with pytest.raises(WeyrError, match="no gm/ID table for sky130 at tt; run weyr tables sky130"):
        load("sky130", "tt", build=tmp_path)


def test_garbled_table_fails():
    with pytest.raises(WeyrError, match="not a gm/ID table"):
        load("sky130", "tt", path=CASES / "gmid_garbled.npz")


@pytest.mark.parametrize("old", [1, 2])
def test_table_of_an_old_format_fails(old):
    # written by weyr tables at format 1 (one length axis) and 2 (one width and a length axis per device)
    with np.load(CASES / f"gmid_format{old}.npz") as data:
        assert int(data["format"]) == old and "pfet_01v8.width" not in data.files
        assert ("pfet_01v8.length" in data.files) == (old == 2)
    assert FORMAT == 3
    with pytest.raises(WeyrError, match=f"table format {old}, expected 3; run weyr tables"):
        load("sky130", "tt", path=CASES / f"gmid_format{old}.npz")


@pytest.mark.parametrize("device", ["pfet_01v8_lvt", "nfet_01v8_lvt"])
def test_wrong_lvt_length_axis_fails(contents, tmp_path, device):
    key = f"{device}.length"
    axis = contents[key]
    cases = [
        ({key: axis[::-1].copy()}, f"axis {key} is not a rising list"),
        ({key: axis[[1, 0, 2]].copy()}, f"axis {key} is not a rising list"),
        ({key: np.append(axis, 2 * axis[-1])}, rf"{device}.id has shape \(\d, 3, .*expected \(\d, 4, "),
        ({key: axis[:-1].copy()}, rf"{device}.id has shape \(\d, 3, .*expected \(\d, 2, "),
        ({key: np.array(["0.5", "x", "1"])}, "not a gm/ID table"),
    ]
    for change, message in cases:
        with pytest.raises(WeyrError, match=message):
            load("sky130", "tt", path=rewrite(contents, tmp_path / "tt.npz", **change))
    data = {name: value for name, value in contents.items() if name != key}
    np.savez(tmp_path / "short.npz", **data)
    with pytest.raises(WeyrError, match=f"lacks {key}"):
        load("sky130", "tt", path=tmp_path / "short.npz")


def test_wrong_kit_fails():
    with pytest.raises(WeyrError, match="unknown kit 'nokit'"):
        load("nokit", "tt")
    result = subprocess.run([sys.executable, "-m", "weyr.cli", "tables", "nokit"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "unknown kit 'nokit'" in result.stderr


@pytest.mark.parametrize("change, message", [
    ({"format": 99}, "table format 99"),
    ({"format": np.array("one")}, "not a gm/ID table"),
    ({"kit": "sg13g2"}, "table of kit sg13g2, expected sky130"),
    ({"corner": "ss_hot"}, "table of corner ss_hot, expected tt"),
    ({"vgs": np.array([0.0, 0.1, 0.05])}, "axis vgs is not a rising list"),
])
def test_table_with_a_wrong_field_fails(contents, tmp_path, change, message):
    path = rewrite(contents, tmp_path / "tt.npz", **change)
    with pytest.raises(WeyrError, match=message):
        load("sky130", "tt", path=path)


def test_table_whose_widths_do_not_follow_the_kit_fails(tables, tmp_path):
    with np.load(tables["sg13g2"].path) as data:
        contents = {key: data[key] for key in data.files}
    path = rewrite(contents, tmp_path / "tt.npz", any_width=np.array(False))
    with pytest.raises(WeyrError, match="any_width is False, but kit sg13g2 has True"):
        load("sg13g2", "tt", path=path)


def test_table_with_a_hole_fails(contents, tmp_path):
    key = "pfet_01v8.gm"
    damaged = contents[key].copy()
    damaged[0, 1, 0, 2, 3] = np.nan
    with pytest.raises(WeyrError, match="pfet_01v8.gm holds a value that is not a number"):
        load("sky130", "tt", path=rewrite(contents, tmp_path / "tt.npz", **{key: damaged}))
    data = {key: value for key, value in contents.items() if key != "nfet_01v8.cdd"}
    np.savez(tmp_path / "short.npz", **data)
    with pytest.raises(WeyrError, match="lacks nfet_01v8.cdd"):
        load("sky130", "tt", path=tmp_path / "short.npz")


EDGES = [
    ("length", 0.35, -1e-6, "L ="),
    ("length", 1.0, 1e-6, "L ="),
    ("vds", 0.0, -1e-6, "VDS ="),
    ("vds", 1.8, 1e-6, "VDS ="),
    ("vsb", 0.0, -1e-6, "VSB ="),
    ("vsb", 0.3, 1e-6, "VSB ="),
    ("vgs", 1.8, 1e-6, "VGS ="),
]


@pytest.mark.parametrize("name, edge, step, message", EDGES)
def test_lookup_just_outside_the_grid_fails_and_just_inside_does_not(tables, name, edge, step, message):
    table = tables["sky130"]
    bias = {"length": 0.5, "vgs": 0.9, "vds": 0.9, "vsb": 0.0, "width": 5.0}
    bias[name] = edge + step
    with pytest.raises(WeyrError, match=f"{message} .* outside the table's grid"):
        table.at("nfet_01v8", **bias)
    bias[name] = edge - step
    table.at("nfet_01v8", **bias)


def test_gm_id_just_outside_its_range_fails_and_just_inside_does_not(tables):
    table = tables["sky130"]
    curves = table.curves("nfet_01v8", 0.5, 0.9, 0.0)
    ratio = curves["gm"] / curves["id"]
    highest, lowest = ratio.max(), ratio[-1]
    for outside, inside in ((highest * 1.0001, highest * 0.9999), (lowest * 0.9999, lowest * 1.0001)):
        with pytest.raises(WeyrError, match="gm/ID = .* lies outside the table's range"):
            table.at_gm_id("nfet_01v8", 0.5, outside, 0.9)
        assert table.at_gm_id("nfet_01v8", 0.5, inside, 0.9).gm_id == pytest.approx(inside, rel=0.005)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("gm_id", [6.0, 12.0, 18.0])
def test_gm_id_lookup_returns_the_asked_gm_id(tables, kit_name, gm_id):
    table = tables[kit_name]
    for device in table.devices:
        for width in table.widths[device]:
            point = table.at_gm_id(device, 0.7, gm_id, 0.6, 0.1, width=width)
            assert point.gm_id == pytest.approx(gm_id, rel=0.005)
            assert point.id_w > 0 and point.gain > 1 and point.ft > 0 and point.input_noise(10, 1e6) > 0


def test_unknown_device_fails(tables):
    with pytest.raises(WeyrError, match="no device nfet_g5v0d10v5"):
        tables["sky130"].at("nfet_g5v0d10v5", 0.5, 0.9, 0.9)


@pytest.mark.parametrize("curve, target, index", [
    ([30.0, 25.0, 20.0, 10.0], 22.0, 1),
    ([10.0, 30.0, 25.0, 20.0], 22.0, 2),
    ([30.0, 20.0, 25.0, 15.0, 10.0], 22.0, 2),
    ([30.0, 25.0, 15.0, 20.0, 10.0], 22.0, 1),
    ([10.0, 30.0, 25.0, 20.0], 12.0, None),
])
def test_highest_crossing_takes_the_highest_gate_voltage(curve, target, index):
    assert highest_crossing(np.array(curve), target) == index


def test_gm_id_on_a_humped_curve_is_met_at_the_highest_gate_voltage(tables):
    table = tables["sky130"]
    point = table.at_gm_id("pfet_01v8", 1.0, 20.0, 0.9)
    points = table.along_vgs("pfet_01v8", 1.0, 0.9)
    above = [bias.gm_id for bias in points if bias.vgs > point.vgs + 0.05]
    assert point.gm_id == pytest.approx(20.0, rel=0.005)
    assert max(above) < 20.0


def test_grid_steps_stop_at_the_supply():
    assert list(steps(1.62, 0.025))[-1] == pytest.approx(1.6)
    assert list(steps(1.8, 0.05))[-1] == pytest.approx(1.8)
    assert noise_points(steps(1.8, 0.05), 9) == [0, 9, 18, 27, 36]
    assert noise_points(steps(1.6, 0.05), 9) == [0, 9, 18, 27, 32]


def test_missing_or_garbled_raw_file_fails(tmp_path):
    sky130 = kit("sky130")
    vgs, vds = steps(1.8, 0.3), steps(1.8, 0.6)
    with pytest.raises(WeyrError, match="ngspice wrote no raw file"):
        read_sweeps(sky130, GRID, tmp_path, vgs, vds)
    (tmp_path / "noise.raw").write_text("Title: not a raw file\n")
    with pytest.raises(WeyrError, match="noise.raw"):
        read_noise(sky130, GRID, tmp_path, vgs, vds)


def test_kit_outside_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(WeyrError, match="missing from the sky130 kit"):
        model_library(kit("sky130"))
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(WeyrError, match="PDK_ROOT is not set"):
        model_library(kit("sg13g2"))


def test_ngspice_error_or_absence_fails(tmp_path, monkeypatch):
    require_tool("ngspice")
    deck = tmp_path / "broken.sp"
    deck.write_text("* a deck that names no model\nxm d g 0 0 nomodel w=1 l=1\nvd d 0 1\nvg g 0 1\n.op\n.end\n")
    with pytest.raises(WeyrError, match="ngspice failed"):
        run_deck(deck, kit("sky130"), 600)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(WeyrError, match="ngspice is not on PATH"):
        run_deck(deck, kit("sky130"), 600)
