import math

import numpy as np
import pytest

from weyr import WeyrError
from weyr.mc500 import netlist_kind, read_samples, report, statistics


def _logs(folder, values):
    for number, value in enumerate(values, 1):
        run = folder / "offset" / f"tt_sample_{number}"
        run.mkdir(parents=True)
        text = "Circuit: * offset\n" if value is None else f"Circuit: * offset\noffset_mv = {value}\n"
        (run / "run.log").write_text(text)
    return folder


def test_samples_in_order(tmp_path):
    values = read_samples(_logs(tmp_path, [1.5, -0.25, 3]), samples=3)
    assert values.tolist() == [1.5, -0.25, 3.0]


@pytest.mark.parametrize("values, samples, message", [
    ([1.0, 2.0], 3, "no log of sample 3"),
    ([1.0, None, 2.0], 3, "sample 2 printed 0 values of offset_mv, 0 of them finite"),
    ([1.0, "x2", 2.0], 3, "offset_mv is not a number"),
    ([1.0, "nan", 2.0], 3, "sample 2 printed 1 values of offset_mv, 0 of them finite"),
    ([1.0, 2.0, 3.0, 4.0], 3, "more samples than the 3 asked for"),
])
def test_missing_or_garbled_sample_fails(tmp_path, values, samples, message):
    with pytest.raises(WeyrError, match=message):
        read_samples(_logs(tmp_path, values), samples=samples)


def test_two_values_in_one_sample_fail(tmp_path):
    folder = _logs(tmp_path, [1.0, 2.0])
    log = folder / "offset" / "tt_sample_2" / "run.log"
    log.write_text(log.read_text() + "offset_mv = 2.5\n")
    with pytest.raises(WeyrError, match="sample 2 printed 2 values of offset_mv, 2 of them finite"):
        read_samples(folder, samples=2)


def test_unreadable_line_fails(tmp_path):
    folder = _logs(tmp_path, [1.0])
    (folder / "offset" / "tt_sample_1" / "run.log").write_text("offset_mv: 1.0\n")
    with pytest.raises(WeyrError, match="unreadable line"):
        read_samples(folder, samples=1)


def test_statistics_by_hand():
    # mean 4, sigma about the mean with n - 1: sqrt((9 + 4 + 1 + 36) / 3) = 4.0825
    for values in ([1.0, 2.0, 3.0, 10.0], [10.0, 3.0, 2.0, 1.0]):
        stats = statistics("sky130", values, (-9.0, 9.0))
        assert stats.mean == pytest.approx(4.0)
        assert stats.sigma == pytest.approx(math.sqrt(50 / 3))
        assert stats.lower == pytest.approx(4.0 - 3 * math.sqrt(50 / 3))
        assert stats.upper == pytest.approx(4.0 + 3 * math.sqrt(50 / 3))
        assert (stats.low, stats.high, stats.outside) == (1.0, 10.0, 1)


@pytest.mark.parametrize("value, outside", [(8.999, 0), (9.001, 1), (-8.999, 0), (-9.001, 1), (9.0, 0)])
def test_outside_just_inside_and_past_the_limit(value, outside):
    assert statistics("sg13g2", [0.0, value, 1.0], (-9.0, 9.0)).outside == outside


def test_too_few_samples_give_no_sigma():
    with pytest.raises(WeyrError, match="1 samples give no sigma"):
        statistics("sky130", [1.0], (-9.0, 9.0))


def test_netlist_from_the_last_line():
    text = "offset tt mismatch: offset_mv=-0.6..2.5\nNot a sign-off. Extracted netlists; runs in build/x/spec\n"
    assert netlist_kind(text) == "Extracted netlists"
    with pytest.raises(WeyrError, match="did not say which netlists"):
        netlist_kind("offset tt mismatch: offset_mv=-0.6..2.5\n")
    with pytest.raises(WeyrError, match="no output"):
        netlist_kind("")


def test_report_holds_every_kit(tmp_path):
    values = np.array([0.5, -0.5, 1.0])
    runs = [(statistics(name, values, (-9.0, 9.0)), "Schematic of ota", f"signoff sim {name}",
             tmp_path / f"{name}.png", 12.0, statistics(name, values[:2], (-9.0, 9.0))) for name in ("sky130", "sg13g2")]
    text = report(runs, "2026-12-20")
    assert text.startswith("# Offset over 500 samples")
    assert "2026-12-20" in text
    for name in ("sky130", "sg13g2"):
        assert f"| {name} | Schematic of ota | 3 | 0.333 |" in text
        assert f"`signoff sim {name}`" in text
        # seeds 1 and 2: mean 0, sigma 0.7071
        assert f"| {name} | -2.1213 | 2.1213 |" in text
