import math
import os
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ROOT, WeyrError
from .kits import is_pmos, kit as find_kit, model_library
from .netlist import environment
from .spec import tables as table_corners
from .spice import run_deck

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
NOISE = ("sth", "sfl", "ef")
NOISE_FREQUENCY = 1e6
OP_NAME = re.compile(r"@\w\.(xd(\d+)w(\d+)l(\d+))\.\w+\[(\w+)\]")
TIMEOUT_S = 3600
FORMAT = 3

# operating-point outputs of each kit's model, and how the table quantities follow from them
OP_VARS = {
    "sky130": ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd",
               "cgso", "cgdo", "cgbo", "capbd"),
    "sg13g2": ("ids", "gm", "gds", "gmb", "vth", "vdss", "cgg", "cgs", "cgd", "cdd",
               "cgsol", "cgdol", "cjd", "sid", "sfl"),
}


def _sky130_quantities(op):
    # BSIM4 reports the intrinsic capacitances as derivatives of the gate charge, so cgs and cgd
    # carry a minus sign, and leaves the overlap and junction parts out
    return {
        "id": np.abs(op["id"]), "gm": op["gm"], "gds": op["gds"], "gmb": op["gmbs"],
        "cgg": op["cgg"] + op["cgso"] + op["cgdo"] + op["cgbo"],
        "cgs": op["cgso"] - op["cgs"],
        "cgd": op["cgdo"] - op["cgd"],
        "cdd": op["cdd"] + op["cgdo"] + op["capbd"],
        "vth": np.abs(op["vth"]), "vdsat": np.abs(op["vdsat"]),
    }


def _sg13g2_quantities(op):
    # PSP's flicker noise falls as 1/f^EF, and the kit's models leave EF at its default of 1
    return {
        "id": np.abs(op["ids"]), "gm": op["gm"], "gds": op["gds"], "gmb": op["gmb"],
        "cgg": op["cgg"] + op["cgsol"] + op["cgdol"],
        "cgs": op["cgs"] + op["cgsol"],
        "cgd": op["cgd"] + op["cgdol"],
        "cdd": op["cdd"] + op["cgdol"] + op["cjd"],
        "vth": np.abs(op["vth"]), "vdsat": np.abs(op["vdss"]),
        "sth": op["sid"], "sfl": op["sfl"], "ef": np.ones_like(op["sfl"]),
    }


COMBINE = {"sky130": _sky130_quantities, "sg13g2": _sg13g2_quantities}


def steps(top, step):
    """Grid points from 0 in equal steps up to the last one that does not pass top."""
    count = int(math.floor(top / step + 1e-9))
    return np.round(np.arange(count + 1) * step, 6)


def noise_points(vds, stride):
    """Indices of the VDS points that get a noise analysis: every stride-th and the last."""
    picked = list(range(0, len(vds), stride))
    if picked[-1] != len(vds) - 1:
        picked.append(len(vds) - 1)
    return picked


def instance(device, width, length):
    return f"xd{device}w{width}l{length}"


def _device_axes(kit, name, own, axis_of):
    unknown = sorted(set(own) - set(kit.table_devices))
    if unknown:
        raise WeyrError(f"grid {name} for {', '.join(unknown)}, which kit {kit.name} does not tabulate")
    axes = []
    for device in kit.table_devices:
        values = np.asarray(axis_of(device), dtype=float)
        if values.ndim != 1 or values.size == 0 or not np.all(values > 0) or np.any(np.diff(values) <= 0):
            raise WeyrError(f"grid {name} of {device} are not a rising list of positive numbers")
        axes.append(tuple(float(value) for value in values))
    return axes


def device_lengths(kit, grid):
    """The length axis of every table device of a kit, in the order of the kit's devices."""
    return _device_axes(kit, "lengths", grid.device_lengths, grid.lengths_of)


def device_widths(kit, grid):
    """The finger width axis of every table device of a kit, in the order of the kit's devices."""
    axes = _device_axes(kit, "widths", grid.device_widths, grid.widths_of)
    if kit.any_width:
        wide = [device for device, widths in zip(kit.table_devices, axes) if len(widths) > 1]
        if wide:
            raise WeyrError(f"grid widths of {', '.join(wide)}: the {kit.name} models scale with W, "
                            "so the table holds one width per device")
    return axes


def columns(kit, grid):
    """Every (device, width, length) index of the deck, in the order of the instances."""
    widths, lengths = device_widths(kit, grid), device_lengths(kit, grid)
    return [(device, width, length) for device in range(len(kit.table_devices))
            for width in range(len(widths[device])) for length in range(len(lengths[device]))]


def op_path(kit, device, width, length, var):
    model = kit.table_devices[device]
    if kit.name == "sky130":
        return f"@m.{instance(device, width, length)}.m{kit.prefix}{model}[{var}]"
    return f"@n.{instance(device, width, length)}.n{model}[{var}]"


def noise_names(kit, device, width, length):
    """Noise vectors of one device: its whole drain noise and its flicker part."""
    model = kit.table_devices[device]
    total = f"onoise.m.{instance(device, width, length)}.m{kit.prefix}{model}"
    return total, total + ".1overf"


def _words(values):
    return " ".join(f"{value:g}" for value in values)


def render(kit, corner, grid=None, noise=True):
    """The ngspice deck that sweeps every table device of a kit at one corner, with its noise analyses unless
    noise is false."""
    grid = grid or kit.grid
    widths, lengths = device_widths(kit, grid), device_lengths(kit, grid)
    placed = columns(kit, grid)
    vgs = steps(corner["vdd"], grid.vgs_step)
    vds = steps(corner["vdd"], grid.vds_step)
    instances = [{"name": instance(device, width, length), "model": kit.table_devices[device],
                  "width": f"{widths[device][width]:g}", "length": f"{lengths[device][length]:g}",
                  "pmos": is_pmos(kit.table_devices[device])}
                 for device, width, length in placed]
    names = [op_path(kit, device, width, length, var)
             for device, width, length in placed for var in OP_VARS[kit.name]]
    names.append("v(dn)")
    saves = [" ".join(names[start:start + 8]) for start in range(0, len(names), 8)]
    template = environment().get_template(f"{kit.name}/gmid.sp.j2")
    return template.render(
        devices=kit.table_devices, corner=corner, grid=grid, instances=instances,
        library=model_library(kit), section=kit.section.format(process=corner["process"]),
        saves=saves, grid_vsb=_words(grid.vsb), vgs_max=f"{vgs[-1]:g}", vds_max=f"{vds[-1]:g}",
        vgs_points=_words(vgs), noise_vds=_words(vds[noise_points(vds, grid.noise_stride)]) if noise else "",
        noise_frequency=f"{NOISE_FREQUENCY:g}",
        noise_vectors=" ".join(name for place in placed for name in noise_names(kit, *place))
        if kit.noise == "analysis" else "",
    )


def _read_raw(path, names=None):
    from spicelib import RawRead

    if not path.is_file():
        raise WeyrError(f"{path}: ngspice wrote no raw file")
    try:
        raw = RawRead(str(path), traces_to_read=names or "*", verbose=False)
    except Exception as error:
        raise WeyrError(f"{path}: spicelib cannot read it ({error})") from None
    if not raw.plots:
        raise WeyrError(f"{path}: no plot in the raw file")
    return raw.plots


def read_sweeps(kit, grid, folder, vgs, vds):
    """Op outputs of every device from the DC sweeps, as arrays over (W, L, VSB, VDS, VGS)."""
    widths, lengths = device_widths(kit, grid), device_lengths(kit, grid)
    placed = columns(kit, grid)
    plots = _read_raw(folder / "dc.raw")
    if len(plots) != len(grid.vsb):
        raise WeyrError(f"{folder / 'dc.raw'}: {len(plots)} sweeps for {len(grid.vsb)} VSB values")
    devices = len(kit.table_devices)
    op = [{var: np.empty((len(widths[device]), len(lengths[device]), len(grid.vsb), len(vds), len(vgs)))
           for var in OP_VARS[kit.name]}
          for device in range(devices)]
    for index, plot in enumerate(plots):
        axis = np.asarray(plot.get_axis(), dtype=float)
        if axis.size != len(vgs) * len(vds):
            raise WeyrError(f"{folder / 'dc.raw'}: sweep {index} has {axis.size} points, "
                            f"expected {len(vgs)} x {len(vds)}")
        if not np.allclose(axis.reshape(len(vds), len(vgs)), vgs[None, :], atol=1e-6):
            raise WeyrError(f"{folder / 'dc.raw'}: sweep {index} is not on the VGS grid")
        found = set()
        for name in plot.get_trace_names():
            if name.lower() == "v(dn)":
                drain = np.asarray(plot.get_trace(name).get_wave(), dtype=float).reshape(len(vds), len(vgs))
                if not np.allclose(drain, vds[:, None], atol=1e-6):
                    raise WeyrError(f"{folder / 'dc.raw'}: sweep {index} is not on the VDS grid")
                found.add("v(dn)")
                continue
            match = OP_NAME.search(name)
            if not match:
                continue
            _, device, width, length, var = match.groups()
            device, width, length = int(device), int(width), int(length)
            if (device >= devices or width >= len(widths[device]) or length >= len(lengths[device])
                    or var not in op[device]):
                raise WeyrError(f"{folder / 'dc.raw'}: unexpected vector {name}")
            wave = np.asarray(plot.get_trace(name).get_wave(), dtype=float)
            if not np.all(np.isfinite(wave)):
                raise WeyrError(f"{folder / 'dc.raw'}: {name} holds a value that is not a number")
            op[device][var][width, length, index] = wave.reshape(len(vds), len(vgs))
            found.add((device, width, length, var))
        missing = [op_path(kit, *place, var) for place in placed
                   for var in OP_VARS[kit.name] if (*place, var) not in found]
        if "v(dn)" not in found:
            missing.append("v(dn)")
        if missing:
            raise WeyrError(f"{folder / 'dc.raw'}: sweep {index} lacks {', '.join(missing[:4])}"
                            + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return op


def read_noise(kit, grid, folder, vgs, noise_vds):
    """White and flicker drain noise of every device from the noise analyses of the deck."""
    widths, lengths = device_widths(kit, grid), device_lengths(kit, grid)
    names = {place: noise_names(kit, *place) for place in columns(kit, grid)}
    plots = _read_raw(folder / "noise.raw", [name for pair in names.values() for name in pair])
    expected = len(grid.vsb) * len(noise_vds) * len(vgs)
    if len(plots) != expected:
        raise WeyrError(f"{folder / 'noise.raw'}: {len(plots)} noise analyses, expected {expected}")
    result = [{key: np.empty((len(widths[device]), len(lengths[device]), len(grid.vsb), len(noise_vds), len(vgs)))
               for key in NOISE}
              for device in range(len(kit.table_devices))]
    for number, plot in enumerate(plots):
        vsb_index, rest = divmod(number, len(noise_vds) * len(vgs))
        vds_index, vgs_index = divmod(rest, len(vgs))
        frequency = np.asarray(plot.get_axis(), dtype=float)
        if frequency.size != 2 or not np.allclose(frequency, [1.0, NOISE_FREQUENCY]):
            raise WeyrError(f"{folder / 'noise.raw'}: analysis {number} is not at 1 Hz and {NOISE_FREQUENCY:g} Hz")
        for (device, width, length), (total_name, flicker_name) in names.items():
            try:
                total = np.asarray(plot.get_trace(total_name).get_wave(), dtype=float) ** 2
                flicker = np.asarray(plot.get_trace(flicker_name).get_wave(), dtype=float) ** 2
            except IndexError:
                raise WeyrError(f"{folder / 'noise.raw'}: analysis {number} lacks {total_name}") from None
            if not (np.all(np.isfinite(total)) and np.all(np.isfinite(flicker))):
                raise WeyrError(f"{folder / 'noise.raw'}: analysis {number} holds a value that is not a number")
            where = (width, length, vsb_index, vds_index, vgs_index)
            result[device]["sth"][where] = max(total[1] - flicker[1], 0.0)
            result[device]["sfl"][where] = flicker[0]
            # a flicker part of zero has no slope, and any exponent gives the same zero
            ratio = flicker[0] / flicker[1] if flicker[1] > 0 else 0.0
            result[device]["ef"][where] = math.log10(ratio) / math.log10(NOISE_FREQUENCY) if ratio > 0 else 1.0
    return result


def build_one(kit, corner, folder, grid=None):
    """Sweep one kit at one corner and write its table; returns the table's path."""
    grid = grid or kit.grid
    run = folder / "run" / corner["name"]
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    deck = run / "gmid.sp"
    # a crossing's table serves the rooms, which read no noise, and noise is most of a table's run
    source = kit.noise if corner.get("noise", True) else "none"
    deck.write_text(render(kit, corner, grid, source == "analysis"))
    started = time.monotonic()
    run_deck(deck, kit, TIMEOUT_S)

    vgs = steps(corner["vdd"], grid.vgs_step)
    vds = steps(corner["vdd"], grid.vds_step)
    op = read_sweeps(kit, grid, run, vgs, vds)
    if source == "analysis":
        picked = noise_points(vds, grid.noise_stride)
        noise = read_noise(kit, grid, run, vgs, vds[picked])
        noise_vds = vds[picked]
    else:
        noise, noise_vds = None, vds

    arrays = {}
    widths, lengths = device_widths(kit, grid), device_lengths(kit, grid)
    for index, device in enumerate(kit.table_devices):
        values = COMBINE[kit.name](op[index])
        if noise is not None:
            values.update(noise[index])
        for key in QUANTITIES + (NOISE if source != "none" else ()):
            arrays[f"{device}.{key}"] = values[key].astype(np.float32)
        arrays[f"{device}.width"] = np.array(widths[index])
        arrays[f"{device}.length"] = np.array(lengths[index])
    path = folder / f"{corner['name']}.npz"
    np.savez(
        path,
        format=FORMAT, kit=kit.name, corner=corner["name"], process=corner["process"],
        temp=corner["temp"], vdd=corner["vdd"], library=f"{kit.pdk}/{kit.library}",
        section=kit.section.format(process=corner["process"]), devices=np.array(kit.table_devices),
        width=np.array(grid.widths), any_width=kit.any_width, length=np.array(grid.lengths),
        vsb=np.array(grid.vsb), vds=vds, vgs=vgs, noise_vds=noise_vds, noise_source=source,
        seconds=time.monotonic() - started, **arrays,
    )
    for raw in run.glob("*.raw"):
        raw.unlink()
    return path


def build(kit_names, build=None, jobs=None, grid=None, corner_names=None):
    """Tables of every corner of each kit and of the crossings of its range, the runs shared over the cores,
    longest first."""
    work = []
    for name in kit_names:
        kit = find_kit(name)
        if not kit.table_devices:
            raise WeyrError(f"kit {kit.name} has no table devices")
        folder = Path(build or ROOT / "build") / kit.name / "gmid"
        folder.mkdir(parents=True, exist_ok=True)
        for corner in table_corners(kit.name):
            if corner_names is None or corner["name"] in corner_names:
                work.append((kit, corner, folder))
    if not work:
        raise WeyrError("no corner to build")
    work.sort(key=lambda entry: entry[0].noise != "analysis")
    with ThreadPoolExecutor(jobs or len(os.sched_getaffinity(0))) as pool:
        futures = [pool.submit(build_one, kit, corner, folder, grid) for kit, corner, folder in work]
        return [future.result() for future in futures]
