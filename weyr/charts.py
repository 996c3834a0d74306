import numpy as np
from matplotlib.figure import Figure

from . import gmid

LENGTHS = 5
# gm/ID stops moving deep in weak inversion, where those points would only stack decades of
# current, fT and noise at the right edge of every panel
CURRENT_FLOOR = 1e-12
NOISE_WIDTH = 1.0
NOISE_FREQUENCY = 1e6


def _panel(axes, curves, value, label):
    for length, biases in curves.items():
        axes.plot([bias.gm_id for bias in biases], [value(bias) for bias in biases], label=f"L = {length:g} µm")
    axes.set_yscale("log", nonpositive="mask")
    axes.set_xlabel("gm/ID (S/A)")
    axes.set_ylabel(label)
    axes.grid(True, which="both", alpha=0.3)


def chart(table, device, width, lengths, vds, vsb, path):
    curves = {}
    for length in lengths:
        biases = table.along_vgs(device, length, vds, vsb, width)
        curves[length] = [bias for bias in biases if bias.gm_id > 0 and bias.id_w >= CURRENT_FLOOR]

    figure = Figure(figsize=(10, 8), dpi=100, layout="constrained")
    grid = figure.subplots(2, 2)
    _panel(grid[0, 0], curves, lambda bias: bias.id_w, "ID/W (A/µm)")
    _panel(grid[0, 1], curves, lambda bias: bias.gain, "gm/gds")
    _panel(grid[1, 0], curves, lambda bias: bias.ft, "fT (Hz)")
    _panel(grid[1, 1], curves, lambda bias: bias.input_noise(NOISE_WIDTH, NOISE_FREQUENCY),
           f"input noise at {NOISE_FREQUENCY / 1e6:g} MHz, W = {NOISE_WIDTH:g} µm (V/√Hz)")
    title = (f"{table.kit} {device}, W = {width:g} µm per finger, corner {table.corner}, "
             f"VDS = {vds:g} V, VSB = {vsb:g} V")
    figure.suptitle(title)
    handles, labels = grid[0, 0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="outside lower center", ncols=len(lengths))
    figure.savefig(path, metadata={"Title": title})


def draw(kit_name, build=None, corner="tt"):
    """Design charts of every table device of a kit; returns the paths of the PNG files."""
    table = gmid.load(kit_name, corner, build)
    folder = table.path.parent

    paths = []
    for device in table.devices:
        # the widest finger of the device, and about five lengths of its own axis, always the shortest and the longest
        width = float(table.widths[device][-1])
        axis = table.lengths[device]
        picks = np.unique(np.round(np.linspace(0, len(axis) - 1, min(LENGTHS, len(axis)))).astype(int))
        lengths = [float(axis[index]) for index in picks]
        path = folder / f"{corner}_{device}.png"
        chart(table, device, width, lengths, table.vdd / 2, 0.0, path)
        paths.append(path)
    return paths
