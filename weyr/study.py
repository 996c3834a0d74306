import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import model

PUBLISHED = {
    "first order": "0%",
    "second order": "23%",
    "fourth order": "57%",
    "exponential alone": "99%",
    "linear-exponential": "not given",
}

CONVERSIONS = 4096
SINE_BIN = 199
SINE_LEVEL_DB = -0.9
DC_POINTS = 2001
GAINS_DB = (40.0, 50.0, 60.0, 70.0, 80.0, math.inf)
LEVELS_DB = (-100.0, -80.0, -60.0, -40.0, -20.0, -10.0, -6.0, -3.0, -0.9, 0.0)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


# weights

def weight_sets(loop):
    sets = dict(model.reference_weights(loop.cycles))
    sets["exponential alone"] = model.weights(replace(loop, exponential_cycles=loop.cycles))
    sets["linear-exponential"] = model.weights(loop)
    return sets


def weights_table(loop):
    rows = []
    for name, w in weight_sets(loop).items():
        osr = model.osr_eff(w)
        rows.append((name, f"{osr:.1f}", f"{100 * (1 - osr / loop.cycles):.1f}%", PUBLISHED[name]))
    header = (f"weights over {loop.cycles} cycles", "OSR_eff", f"reduction from {loop.cycles}", "paper, Fig. 1")
    return table(header, rows)


# full scale and noise

def first_toggle_overload(loop):
    """Smallest DC input (in delta) that overloads with the full-scale offset and a chopper toggling throughout."""
    inputs = model.dc_inputs(loop, loop.full_scale_max)
    base = replace(loop, noise=False, element_sigma=0.0, comparator_offset=0.0, chop_exponential="toggle")
    overloaded = np.zeros(inputs.size, dtype=bool)
    for offset in (loop.full_scale_offset, -loop.full_scale_offset):
        overloaded |= model.convert(replace(base, ota_offset=offset), inputs).overload
    if not overloaded.any():
        return f"none up to {loop.full_scale_max:g}"
    return f"{np.abs(inputs[overloaded]).min() / loop.delta:.3f}"


def full_scale_rows(loops, scales):
    rows = []
    for loop in loops:
        scale = scales[loop.kit]
        rows.append((loop.kit, f"{loop.delta * 1e3:.1f}", f"{scale.steps:g}", f"{scale.value:.4f}",
                     f"{scale.room * 1e3:.1f}", f"{scale.room / loop.delta:.3f}", f"{scale.room_at_max * 1e3:.1f}",
                     first_toggle_overload(loop), f"{loop.g_u:.3f}", f"{scale.g_x:.3f}"))
    limit = f"{loops[0].full_scale_max:g} delta"
    header = ("kit", "delta (mV)", "full scale (delta)", "full scale (V)", "room (mV)", "room (delta)",
              f"room at {limit} (mV)", "first overload, chopper toggling (delta)", "g_U", "g_X")
    return table(header, rows)


def thermal_snr_db(loop, amplitude):
    sampled, ota = model.thermal_noise(loop)
    per_conversion = (sampled + ota) / model.osr_eff(model.weights(loop))
    return 10 * math.log10(amplitude ** 2 / 2 / per_conversion), math.sqrt(per_conversion)


def noise_rows(loops, scales):
    rows = []
    for loop in loops:
        sampled, ota = model.thermal_noise(loop)
        snr, rms = thermal_snr_db(loop, scales[loop.kit].value)
        rows.append((loop.kit, f"{loop.cs * 1e12:.2f}", f"{sampled * 1e9:.2f}", f"{ota * 1e9:.2f}",
                     f"{model.osr_eff(model.weights(loop)):.1f}", f"{rms * 1e6:.2f}", f"{snr:.1f}"))
    header = ("kit", "Cs (pF)", "4kT/Cs (nV^2)", "OTA in phi2 (nV^2)", "OSR_eff", "noise per conversion (uV rms)",
              "SNR at full scale (dB)")
    return table(header, rows)


# conversions

def sine(loop, amplitude, conversions=CONVERSIONS, bin_=SINE_BIN):
    """A coherent sine, one value per cycle, with bin_ periods over the conversions."""
    cycle = np.arange(conversions * loop.cycles).reshape(conversions, loop.cycles)
    return amplitude * np.sin(2 * math.pi * bin_ * cycle / (conversions * loop.cycles))


def sine_frequency(loop, conversions=CONVERSIONS, bin_=SINE_BIN):
    return bin_ * loop.clock_hz / loop.cycles / conversions


def spectrum(output):
    output = np.asarray(output) - np.mean(output)
    return np.abs(np.fft.rfft(output)) ** 2


def sndr_db(output, bin_=SINE_BIN):
    power = spectrum(output)[1:]
    signal = power[bin_ - 1]
    rest = power.sum() - signal
    if signal == 0:
        # an output that does not move at all, as for a sine below one step of a first-order loop
        return -math.inf
    return math.inf if rest == 0 else 10 * math.log10(signal / rest)


@dataclass
class Case:
    name: str
    loop: model.Loop
    sndr: float
    error_mean: float
    error_rms: float
    largest_u: float
    overloads: int
    output: np.ndarray


def run_case(name, loop, scale):
    amplitude = scale.value * 10 ** (SINE_LEVEL_DB / 20)
    wave = model.convert(loop, sine(loop, amplitude))
    inputs = np.linspace(-scale.value, scale.value, DC_POINTS)
    dc = model.convert(loop, inputs)
    error = dc.output - inputs
    largest = max(wave.largest_u.max(), dc.largest_u.max()) / loop.delta
    overloads = int(wave.overload.sum() + dc.overload.sum())
    return Case(name, loop, sndr_db(wave.output), float(error.mean()), float(np.sqrt(np.mean(error ** 2))),
                largest, overloads, wave.output)


def cases(loop, scale):
    """The study's configurations, each adding one error source to the one before, from the ideal loop.

    The decimation weights are always those of an ideal OTA, because the filter cannot know the OTA's gain.
    """
    base = model.ideal(loop)
    mismatch = replace(base, element_sigma=loop.element_sigma)
    noisy = replace(mismatch, noise=True)
    finite = replace(noisy, ota_gain_db=60.0)
    held = replace(finite, ota_offset=loop.full_scale_offset, chop_exponential="hold")
    first_order = replace(base, exponential_cycles=0)
    mismatch_name = f"unit mismatch {loop.element_sigma * 100:.2f}%"
    offset_name = f"mismatch, DWA, noise, 60 dB, {loop.full_scale_offset * 1e3:g} mV offset"
    return [
        run_case("ideal, linear-exponential", base, scale),
        run_case("ideal, first order (no exponential phase)", first_order, scale),
        run_case(f"{mismatch_name}, DWA", mismatch, scale),
        run_case(f"{mismatch_name}, no DWA", replace(mismatch, dwa=False), scale),
        run_case("mismatch, DWA, kT/C and OTA noise", noisy, scale),
        run_case("mismatch, DWA, noise, OTA gain 60 dB", finite, scale),
        run_case(f"{offset_name}, chopper held in exponential phase", held, scale),
        run_case(f"{offset_name}, chopper toggling in exponential phase",
                 replace(held, chop_exponential="toggle"), scale),
    ]


def cases_table(runs):
    rows = [(run.name, f"{run.sndr:.1f}", f"{run.error_mean * 1e6:.2f}", f"{run.error_rms * 1e6:.2f}",
             f"{run.largest_u:.3f}", run.overloads) for run in runs]
    header = ("configuration", "SNDR (dB)", "DC error mean (uV)", "DC error rms (uV)", "largest |U| (delta)",
              "overloaded conversions (sine and DC)")
    return table(header, rows)


def gain_rows(loop, scale):
    """Conversion error against OTA gain, noiseless, with the decimation weights of an ideal OTA."""
    _, noise = thermal_snr_db(loop, scale.value)
    inputs = np.linspace(-scale.value, scale.value, DC_POINTS)
    rows = []
    for gain in GAINS_DB:
        run = model.convert(replace(model.ideal(loop), ota_gain_db=gain), inputs)
        error = run.output - inputs
        line = np.polyval(np.polyfit(inputs, error, 1), inputs)
        rms = math.sqrt(np.mean(error ** 2))
        nonlinear = math.sqrt(np.mean((error - line) ** 2))
        rows.append((f"{gain:g}", f"{rms * 1e6:.2f}", f"{nonlinear * 1e6:.2f}", f"{noise * 1e6:.2f}",
                     "yes" if rms < noise else "no"))
    header = ("OTA gain (dB)", "DC error rms (uV)", "after a straight-line fit (uV)", "thermal noise (uV rms)",
              "error below noise")
    return table(header, rows)


def level_sweep(scale, configurations):
    curves = {}
    for name, variant in configurations:
        values = []
        for level in LEVELS_DB:
            wave = model.convert(variant, sine(variant, scale.value * 10 ** (level / 20)))
            values.append(sndr_db(wave.output))
        curves[name] = values
    return curves


def largest_u_sweep(loop):
    """Largest |U| against DC input up to 8 delta, with the full-scale offset held and toggling."""
    inputs = np.linspace(0.0, 8.0, 1601) * loop.delta
    base = replace(loop, noise=False, element_sigma=0.0, comparator_offset=0.0)
    curves = {"ideal": model.convert(model.ideal(loop), inputs).largest_u}
    for mode in ("hold", "toggle"):
        largest = np.zeros(inputs.size)
        for offset in (loop.full_scale_offset, -loop.full_scale_offset):
            run = model.convert(replace(base, ota_offset=offset, chop_exponential=mode), inputs)
            largest = np.maximum(largest, run.largest_u)
        curves[f"{loop.full_scale_offset * 1e3:g} mV offset, chopper {mode}"] = largest
    return inputs, curves


# plots

def _figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(figsize=(7, 4))


def _save(figure, path):
    import matplotlib.pyplot as plt
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def plot_weights(loop, path):
    figure, axes = _figure()
    for name, w in weight_sets(loop).items():
        axes.semilogy(np.arange(loop.cycles), w / w.max(), label=f"{name} (OSR_eff {model.osr_eff(w):.1f})")
    axes.set_xlabel("cycle")
    axes.set_ylabel("weight, normalised to the largest")
    axes.set_ylim(1e-6, 2)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    _save(figure, path)


def plot_spectrum(loop, run, path):
    power = spectrum(run.output * np.hanning(run.output.size))
    rate = loop.clock_hz / loop.cycles
    frequency = np.arange(power.size) * rate / run.output.size
    figure, axes = _figure()
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / power.max()))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power relative to the tone (dB)")
    axes.set_title(f"{loop.kit}: {run.name}, SNDR {run.sndr:.1f} dB", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    _save(figure, path)


def plot_levels(loop, curves, path):
    figure, axes = _figure()
    for name, values in curves.items():
        shown = [value if math.isfinite(value) else np.nan for value in values]
        axes.plot(LEVELS_DB, shown, marker="o", label=name)
    axes.set_xlabel("input level (dB of full scale)")
    axes.set_ylabel("SQNR or SNDR (dB)")
    axes.set_title(f"{loop.kit}: sine at {sine_frequency(loop):.0f} Hz", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    _save(figure, path)


def plot_largest_u(loop, scale, inputs, curves, path):
    figure, axes = _figure()
    for name, values in curves.items():
        axes.plot(inputs / loop.delta, np.minimum(values / loop.delta, 4.0), label=name)
    axes.axvline(scale.steps, color="k", linestyle="--", linewidth=0.8, label=f"full scale {scale.steps:g} delta")
    axes.set_xlabel("DC input (delta)")
    axes.set_ylabel("largest |U| (delta, clipped at 4)")
    axes.set_title(f"{loop.kit}: delta = {loop.delta * 1e3:.1f} mV", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    _save(figure, path)


def study(loops, build):
    """Every table of the study as Markdown, and the plots written to build."""
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    scales = {loop.kit: model.full_scale(loop) for loop in loops}
    sections = [
        ("Decimation weights", weights_table(loops[0])),
        ("Full scale", full_scale_rows(loops, scales)),
        ("Thermal noise", noise_rows(loops, scales)),
    ]
    paths = [build / "weights.png"]
    plot_weights(loops[0], paths[-1])
    for loop in loops:
        scale = scales[loop.kit]
        runs = cases(loop, scale)
        title = (f"Conversions, {loop.kit}: sine of {SINE_LEVEL_DB:g} dBFS at {sine_frequency(loop):.1f} Hz, "
                 f"{CONVERSIONS} conversions, and {DC_POINTS} DC inputs within full scale")
        sections.append((title, cases_table(runs)))
        sections.append((f"OTA gain, {loop.kit}", gain_rows(loop, scale)))

        paths.append(build / f"spectrum_{loop.kit}.png")
        plot_spectrum(loop, runs[6], paths[-1])
        ideal = model.ideal(loop)
        curves = level_sweep(scale, [
            ("ideal, linear-exponential", ideal),
            ("ideal, first order", replace(ideal, exponential_cycles=0)),
            ("mismatch, DWA, noise, 60 dB", runs[5].loop),
        ])
        paths.append(build / f"sqnr_level_{loop.kit}.png")
        plot_levels(loop, curves, paths[-1])
        inputs, largest = largest_u_sweep(loop)
        paths.append(build / f"largest_u_{loop.kit}.png")
        plot_largest_u(loop, scale, inputs, largest, paths[-1])
    text = "".join(f"## {title}\n\n{body}\n" for title, body in sections)
    return text, scales, paths
