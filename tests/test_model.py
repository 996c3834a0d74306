import math
from dataclasses import replace
from fractions import Fraction

import numpy as np
import pytest

from weyr import WeyrError, model
from weyr.model import (COMMON, KIT_DEFAULTS, State, chopper, convert, dc_inputs, dwa, full_scale, ideal,
                        integrate, osr_eff, overloads, read, reference_weights, sample, thermal_noise, weights)

from conftest import CASES, ROOT

KITS = ("sky130", "sg13g2")
PICO = 1e-12


@pytest.fixture(scope="module")
def scales():
    return {kit: full_scale(read(kit)) for kit in KITS}


def power_sum(power, count):
    """Sum of j**power for j = 1..count, by Faulhaber's formula with B1 = +1/2."""
    bernoulli = [Fraction(1)]
    for m in range(1, power + 1):
        bernoulli.append(1 - sum(math.comb(m, j) * bernoulli[j] / (m - j + 1) for j in range(m)))
    terms = (math.comb(power + 1, j) * bernoulli[j] * count ** (power + 1 - j) for j in range(power + 1))
    return sum(terms) / (power + 1)


# decimation weights

def test_osr_eff_against_plan():
    loop = read("sky130")
    assert osr_eff(reference_weights(256)["first order"]) == pytest.approx(256, abs=0.1)
    assert osr_eff(weights(replace(loop, exponential_cycles=256))) == pytest.approx(3.0, abs=0.1)
    assert osr_eff(weights(loop)) == pytest.approx(248.7, abs=0.1)


def test_osr_eff_of_higher_orders():
    n = 256
    reference = reference_weights(n)
    assert osr_eff(reference["second order"]) == pytest.approx(3 * n * (n + 1) / (2 * (2 * n + 1)), abs=1e-9)

    # w(j) = j(j+1)(j+2)/6 for j = 1..N
    s = {p: power_sum(p, n) for p in range(1, 7)}
    total = (s[3] + 3 * s[2] + 2 * s[1]) / 6
    squares = (s[6] + 6 * s[5] + 13 * s[4] + 12 * s[3] + 4 * s[2]) / 36
    assert osr_eff(reference["fourth order"]) == pytest.approx(float(total ** 2 / squares), abs=1e-9)


def test_weights_follow_capacitor_ratios():
    loop = read("sky130")
    assert np.allclose(weights(replace(loop, cs=1.05 * loop.cs)), weights(loop), rtol=1e-12, atol=0)

    larger = replace(loop, ck=1.05 * loop.ck)
    g_u = (larger.cia + larger.ck) / larger.cia
    expected = np.ones(loop.cycles)
    expected[loop.linear_cycles:] = g_u ** -np.arange(loop.exponential_cycles, dtype=float)
    assert g_u == pytest.approx(2.05)
    assert np.allclose(weights(larger), expected, rtol=1e-12, atol=0)
    assert not np.allclose(weights(larger), weights(loop), rtol=1e-3, atol=0)


# ideal conversion

def test_ideal_error_is_last_residue(scales):
    loop = ideal(read("sky130"))
    inputs = np.linspace(-1, 1, 2001) * scales["sky130"].value
    result = convert(loop, inputs)
    error = inputs - result.output
    assert np.sqrt(np.mean(error ** 2)) < 1e-6

    g_u = (loop.cia + loop.ck) / loop.cia
    first = loop.cs / (loop.cia + loop.ck) * g_u ** loop.exponential_cycles
    assert np.allclose(error, result.residue / (first * weights(loop).sum()), rtol=0, atol=1e-12)


def test_weights_one_power_short_fail():
    loop = ideal(read("sky130"))
    inputs = np.linspace(-7, 7, 2001) * loop.delta
    short = np.ones(loop.cycles)
    short[loop.linear_cycles:] = loop.g_u ** -(np.arange(loop.exponential_cycles) + 1.0)
    error = inputs - convert(loop, inputs, decimation=short).output
    assert np.sqrt(np.mean(error ** 2)) > 1e-6


def test_overload_threshold():
    # one cycle from reset, so the quantizer sees the input alone
    loop = replace(ideal(read("sky130")), cycles=1, exponential_cycles=0)
    edge = 8.5 * loop.delta
    result = convert(loop, np.array([edge * (1 + 1e-6), edge * (1 - 1e-6), -edge * (1 + 1e-6), -edge * (1 - 1e-6)]))
    assert list(result.overload) == [True, False, True, False]


def test_ideal_overload_edge():
    loop = ideal(read("sky130"))
    # the exponential phase brings |U| up to delta on some trajectories only, so a single
    # input just past 7.5 delta need not overload, while a fine grid of them must
    above = np.linspace(7.5, 7.51, 1001)[1:] * loop.delta
    inside = np.linspace(7.49, 7.5, 1000) * loop.delta
    for sign in (1, -1):
        assert convert(loop, sign * above).overload.any()
        assert not convert(loop, sign * inside).overload.any()


# one cycle of the charge equations

@pytest.fixture
def network():
    loop = replace(read("sky130"), cs=1.3 * PICO, cia=0.7 * PICO, ck=0.5 * PICO, cp=0.3 * PICO, cp_ota=0.0)
    return ideal(loop)


def held(loop, u, offset):
    """Output u held by a linear phi2 with the offset at the summing node."""
    return model.held(loop, u, False, offset)


def cycle(loop, state, x, dac, exponential, offset, toggled=False):
    sampled = sample(loop, state, np.array([x]), exponential, offset, toggled)
    after_sample = float(state.out[0])
    integrate(loop, state, sampled, dac, exponential, offset)
    return after_sample, float(state.out[0])


def test_exponential_cycle_by_hand(network):
    # U' = (1.2 * 0.2 + 1.3 * (0.15 - 0.1125) + 1.8 * 0.01) / 0.7
    state = held(network, 0.2, 0.01)
    after_sample, out = cycle(network, state, 0.15, 0.1125, True, 0.01)
    assert after_sample == pytest.approx(0.2, abs=1e-12)
    assert out == pytest.approx(0.4382142857, abs=1e-9)


def test_exponential_cycle_with_chopper_toggle(network):
    # phi1: 0.2 - 0.02 * (1 + 0.3 / 0.7)
    # phi2: (1.2 * 0.1714285714 + 1.3 * 0.0375 - 1.8 * 0.01) / 0.7
    state = held(network, 0.2, 0.01)
    after_sample, out = cycle(network, state, 0.15, 0.1125, True, -0.01, toggled=True)
    assert after_sample == pytest.approx(0.1714285714, abs=1e-9)
    assert out == pytest.approx(0.3378061224, abs=1e-9)


@pytest.mark.parametrize("toggled, after", [(True, 0.1714285714), (False, 0.16)])
def test_capacitance_beyond_the_chopper_travels_with_it(network, toggled, after):
    """0.4 pF at the OTA's inputs: a toggle hands each summing node the other input's charge, so only the summing
    node's 0.3 pF adds to the step; with no toggle the same 0.4 pF would add as much as Cp does."""
    # toggled: as with cp_ota = 0, 0.2 - 0.02 * (1 + 0.3 / 0.7)
    # not toggled, the offset still flips: 0.2 - 0.02 * (0.7 + 0.3 + 0.4) / 0.7
    loop = replace(network, cp_ota=0.4 * PICO)
    state = held(loop, 0.2, 0.01)
    after_sample, _ = cycle(loop, state, 0.15, 0.1125, True, -0.01, toggled=toggled)
    assert after_sample == pytest.approx(after, abs=1e-9)


def test_step_starts_from_the_held_output(network):
    """model.step is one cycle from the state that held() gives, either phase before it."""
    loop = replace(network, cp_ota=0.4 * PICO)
    for before in (False, True):
        state = model.held(loop, 0.2, before, 0.01)
        sampled = sample(loop, state, np.array([0.15]), True, -0.01, True)
        integrate(loop, state, sampled, 0.1125, True, -0.01)
        assert model.step(loop, 0.2, before, 0.01, 0.15, 0.1125, True, -0.01, True)[0] == pytest.approx(state.out[0])
    # after an exponential phi2 Ck's fb side sat at vcmo, which a following linear cycle sees
    linear_after = [model.step(loop, 0.2, before, 0.0, 0.0, 0.0, False, 0.0, False)[0] for before in (False, True)]
    assert linear_after == pytest.approx([0.2, 0.2 * 0.7 / 1.2], abs=1e-12)


def test_linear_cycle_by_hand(network):
    # U' = 0.2 + 1.3 / 1.2 * (0.0375 + 0.01)
    state = held(network, 0.2, 0.01)
    after_sample, out = cycle(network, state, 0.15, 0.1125, False, 0.01)
    assert after_sample == pytest.approx(0.2, abs=1e-12)
    assert out == pytest.approx(0.2514583333, abs=1e-9)


# full scale

@pytest.mark.parametrize("kit", KITS)
def test_full_scale_holds_offsets(kit, scales):
    loop = read(kit)
    scale = scales[kit]
    assert scale.delta == pytest.approx(loop.delta)
    assert scale.value == pytest.approx(scale.steps * loop.delta)
    assert not overloads(loop, scale.steps, 0.009, loop.delta / 4)
    assert overloads(loop, scale.steps + 0.25, 0.009, loop.delta / 4)


def test_full_scale_per_kit(scales):
    assert scales["sky130"].steps == 7.0
    assert scales["sky130"].room == pytest.approx(0.0304, abs=1e-4)
    assert scales["sg13g2"].steps < 7.0


@pytest.mark.parametrize("kit", KITS)
def test_full_scale_room_is_worst_sign(kit, scales):
    loop = read(kit)
    scale = scales[kit]
    base = replace(loop, noise=False, element_sigma=0.0, comparator_offset=0.0)
    inputs = dc_inputs(loop, scale.steps)
    top = 8.5 * loop.delta
    rooms = [top - convert(replace(base, ota_offset=offset), inputs).largest_y.max() for offset in (0.009, -0.009)]
    assert scale.room == pytest.approx(min(rooms), abs=1e-12)


@pytest.mark.parametrize("worse", [1, -1])
def test_full_scale_keeps_smaller_room(monkeypatch, worse):
    # the two offset signs give mirrored runs and equal rooms, so one sign's peak is
    # raised here to tell the smaller room from the larger, in either order
    loop = replace(read("sky130"), cycles=32)
    plain = full_scale(loop)

    def raised(run, inputs, decimation=None):
        result = convert(run, inputs, decimation)
        if run.ota_offset * worse > 0:
            result.largest_y = result.largest_y + 0.001
        return result

    monkeypatch.setattr(model, "convert", raised)
    assert full_scale(loop).room == pytest.approx(plain.room - 0.001, abs=1e-12)


# thermal noise

def test_thermal_noise_by_hand():
    kt = 1.380649e-23 * 358.15
    sampled = 4 * kt / 1.6e-12
    ota = 2 * kt * 0.667 * (1 + 0.5) / (0.45 * 1.5e-12) / (1.6e-12 / 1.6e-12) ** 2
    assert sampled == pytest.approx(1.2362e-8, rel=1e-3)
    assert ota == pytest.approx(1.4658e-8, rel=1e-3)

    loop = read("sky130")
    computed = thermal_noise(loop)
    assert computed[0] == pytest.approx(sampled, rel=0.05)
    assert computed[1] == pytest.approx(ota, rel=0.05)

    noisy = replace(ideal(loop), noise=True, seed=7)
    output = convert(noisy, np.zeros(20000)).output
    assert np.var(output) == pytest.approx((sampled + ota) / osr_eff(weights(loop)), rel=0.05)


def test_conversion_offset_by_hand():
    # a held 9 mV offset. The first cycle from reset adds s (1 + (Cp + Cp_ota)/Ci + Cs/Ci), because the summing
    # node and the OTA's inputs both move from 0 to s; each of the 245 toggles after it adds 2 s_n (1 + Cp/Ci) +
    # Cs/Ci s_n, where only the summing node's Cp counts, and they sum to -s (2 (1 + Cp/Ci) + Cs/Ci). The linear
    # phase so leaves s ((Cp_ota - Cp)/Ci - 1) on U, and each exponential cycle adds 3 s' with s' = -s.
    loop = replace(ideal(read("sky130")), ota_offset=0.009)
    offset = -(1024 * (1 - (0.3 - 0.15) / 1.6) + 3 * 1023) * 0.009
    scale = 1.0 * 1024 * 247.998046875
    inputs = np.linspace(-6, 6, 201) * loop.delta
    result = convert(loop, inputs)
    assert np.allclose(result.output - inputs, (offset - result.residue) / scale, rtol=0, atol=1e-12)
    assert np.mean(result.output - inputs) == pytest.approx(-141.7e-6, abs=1e-6)


# design parameters

@pytest.mark.parametrize("name, message", [
    ("not_toml.toml", "not valid TOML"),
    ("unknown_common.toml", "[model]: unknown key clock_rate"),
    ("unknown_kit.toml", "[model.sky130]: unknown key vref"),
    ("string_number.toml", "[model.sky130]: cs = '1.6p' is not a number"),
    ("boolean_number.toml", "ota_gain_db = True is not a number"),
    ("even_levels.toml", "levels = 16 must be odd"),
    ("vrefp_below_vrefn.toml", "vrefp = 0.4 must lie above vrefn = 0.45"),
    ("exponential_above_cycles.toml", "exponential_cycles = 300 exceeds cycles = 256"),
    ("chop_mode.toml", "chop_exponential = 'always'"),
    ("model_not_table.toml", "model must be a table"),
    ("kit_not_table.toml", "model.sky130 must be a table"),
])
def test_garbled_system_file(name, message):
    path = CASES / "model" / name
    with pytest.raises(WeyrError) as caught:
        read("sky130", path)
    assert str(path) in str(caught.value)
    assert message in str(caught.value)


def test_missing_system_file(tmp_path):
    path = tmp_path / "system.toml"
    with pytest.raises(WeyrError, match="no design parameters") as caught:
        read("sky130", path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("kit, delta", [("sky130", 0.1125), ("sg13g2", 0.075)])
def test_committed_and_empty_files(kit, delta):
    committed = read(kit)
    assert committed.kit == kit
    assert committed.delta == pytest.approx(delta)
    assert read(kit, ROOT / "design" / "system.toml") == committed

    empty = read(kit, CASES / "model" / "empty.toml")
    for key, value in COMMON.items():
        assert getattr(empty, key) == value, key
    defaults = KIT_DEFAULTS[kit]
    for key in ("vrefp", "vrefn", "cs", "cp", "element_sigma"):
        assert getattr(empty, key) == defaults[key], key
    assert empty.ci == pytest.approx(defaults["ci"])
    assert empty.cia == pytest.approx(empty.ck)
    assert empty.delta == pytest.approx(delta)


# dwa and chopper

def test_dwa_by_hand():
    counts = [3, 5, 10, 16, 0, 7]
    selected = [
        [0, 1, 2],
        [3, 4, 5, 6, 7],
        [8, 9, 10, 11, 12, 13, 14, 15, 0, 1],
        list(range(16)),
        [],
        [2, 3, 4, 5, 6, 7, 8],
    ]
    pointers = [3, 8, 2, 2, 2, 9]

    pointer = np.array([0])
    for count, elements, after in zip(counts, selected, pointers):
        mask, pointer = dwa(pointer, np.array([count]), 16)
        assert sorted(np.flatnonzero(mask[0])) == sorted(elements)
        assert pointer.tolist() == [after]


def test_dwa_two_conversions():
    counts = [3, 5, 10, 16, 0, 7]
    selected = [
        ([0, 1, 2], [13, 14, 15]),
        ([3, 4, 5, 6, 7], [0, 1, 2, 3, 4]),
        ([8, 9, 10, 11, 12, 13, 14, 15, 0, 1], [5, 6, 7, 8, 9, 10, 11, 12, 13, 14]),
        (list(range(16)), list(range(16))),
        ([], []),
        ([2, 3, 4, 5, 6, 7, 8], [15, 0, 1, 2, 3, 4, 5]),
    ]
    pointers = [(3, 0), (8, 5), (2, 15), (2, 15), (2, 15), (9, 6)]

    pointer = np.array([0, 13])
    for count, elements, after in zip(counts, selected, pointers):
        mask, pointer = dwa(pointer, np.array([count, count]), 16)
        for row, expected in zip(mask, elements):
            assert sorted(np.flatnonzero(row)) == sorted(expected)
        assert tuple(pointer.tolist()) == after


def test_chopper_states():
    loop = read("sky130")
    linear = loop.linear_cycles
    toggling = (-1.0) ** np.arange(loop.cycles)

    states = chopper(loop)
    assert np.array_equal(states[:linear], toggling[:linear])
    assert np.all(states[linear:] == toggling[linear - 1])

    assert np.array_equal(chopper(replace(loop, chop_exponential="toggle")), toggling)
    assert np.array_equal(chopper(replace(loop, chopping=False)), np.ones(loop.cycles))


# input shapes

@pytest.mark.parametrize("shape", [(), (3, 255), (256, 3), (3, 256, 1)])
def test_convert_refuses_wrong_shape(shape):
    with pytest.raises(WeyrError, match="do not give 256 cycles"):
        convert(ideal(read("sky130")), np.zeros(shape))


def test_convert_takes_samples_per_cycle():
    loop = ideal(read("sky130"))
    inputs = np.array([-0.3, 0.1, 0.52])
    dc = convert(loop, inputs)
    sampled = convert(loop, np.repeat(inputs[:, None], loop.cycles, axis=1))
    assert np.array_equal(dc.codes, sampled.codes)
    assert np.array_equal(dc.output, sampled.output)


def test_model_command_refuses_bad_input(tmp_path, capsys):
    from weyr.cli import main
    assert main(["model", "nokit", "--build", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err
    missing = tmp_path / "system.toml"
    assert main(["model", "sky130", "--system", str(missing), "--build", str(tmp_path)]) == 2
    assert str(missing) in capsys.readouterr().err
