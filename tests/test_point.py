import re

import pytest

from weyr import WeyrError
from weyr.kits import kit
from weyr.point import load

from conftest import CASES, without_table


def test_design_point_loads(sky130_point):
    point = load(sky130_point, "sky130")
    assert point["ota"]["pair"]["model"] == "sky130_fd_pr__pfet_01v8"
    assert point["layout"]["pair"] == {"rows": 4, "dummies": 1}


def test_unknown_kit_is_refused(sky130_point):
    with pytest.raises(WeyrError, match="unknown kit 'nokit'"):
        kit("nokit")
    with pytest.raises(WeyrError, match="unknown kit 'nokit'"):
        load(sky130_point, "nokit")


def test_point_of_another_kit_is_refused(sky130_point):
    with pytest.raises(WeyrError, match="kit = 'sky130', expected 'sg13g2'"):
        load(sky130_point, "sg13g2")


@pytest.mark.parametrize("case, message", [
    ("point_missing_width.toml", r"\[ota.pair\]: w is missing"),
    ("point_garbled_length.toml", r"\[ota.load\]: l = 'three' is not a number"),
    ("point_not_toml.toml", r"not valid TOML"),
    ("point_missing_device.toml", r"\[ota.tail\]: table is missing"),
    ("point_wrong_model.toml", r"\[ota.pair\]: model = 'pfet_g5v0d10v5' is not one of"),
    ("point_fractional_fingers.toml", r"\[ota.pcas\]: m = 8.5 is not a whole number"),
    ("point_short_lvt.toml", r"l = 0.3 is below the minimum of 0.35 um for pfet_01v8_lvt"),
    ("point_vcmo_above_vdd.toml", r"vcmo = 1.9 is not below vdd"),
    ("point_pair_rows.toml", r"8 fingers per side do not fill 3 rows"),
])
def test_bad_point_fails_clearly(case, message):
    with pytest.raises(WeyrError, match=message):
        load(CASES / case, "sky130")


def test_startup_device_belongs_to_sky130(tmp_path, sky130_point):
    with pytest.raises(WeyrError, match=r"\[ota.startup\]: table is missing"):
        load(without_table(sky130_point, tmp_path, "ota.startup"), "sky130")
    sg13g2 = (CASES / "sg13g2" / "point.toml").read_text()
    extra = tmp_path / "sg13g2.toml"
    extra.write_text(sg13g2 + '\n[ota.startup]\nmodel = "sg13_lv_pmos"\nw = 5.0\nl = 0.13\nm = 1\n')
    with pytest.raises(WeyrError, match="the sg13g2 OTA has no start-up device"):
        load(extra, "sg13g2")


def test_missing_point_fails_clearly(tmp_path):
    with pytest.raises(WeyrError, match="no design point"):
        load(tmp_path / "point.toml", "sky130")
