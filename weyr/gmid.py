import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from . import ROOT, WeyrError
from .kits import kit as find_kit
from .tables import FORMAT, NOISE, QUANTITIES

# interpolated on a log scale, because they vary by decades over the grid
LOG = {"id", "gm", "gds", "gmb", "sth", "sfl"}
# quantities that grow with the finger width, looked up per um of width
EXTENSIVE = {"id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "sth", "sfl"}
META = ("format", "kit", "corner", "process", "temp", "vdd", "library", "section", "devices",
        "width", "any_width", "length", "vsb", "vds", "vgs", "noise_vds", "noise_source")
EDGE = 1e-9


@dataclass(frozen=True)
class Bias:
    """One device at one bias; densities are per um of gate width, at the finger width of the lookup."""
    device: str
    width: float
    length: float
    vgs: float
    vds: float
    vsb: float
    gm_id: float
    id_w: float
    gm_w: float
    gds_w: float
    gmb_w: float
    gain: float
    ft: float
    cgg_w: float
    cgs_w: float
    cgd_w: float
    cdd_w: float
    vth: float
    vdsat: float
    sth_w: float
    sfl_w: float
    ef: float

    def drain_noise(self, width, frequency):
        """Drain current noise density of a device of the given width (um), A^2/Hz."""
        if not math.isfinite(self.sth_w):
            raise WeyrError(f"{self.device}: the table of this lookup holds no noise")
        return (self.sth_w + self.sfl_w / frequency ** self.ef) * width

    def input_noise(self, width, frequency):
        """Input-referred noise voltage of a device of the given width (um), V/rtHz."""
        return math.sqrt(self.drain_noise(width, frequency)) / (self.gm_w * width)


def _position(axis, value, name, where, scale=None):
    """Lower index and weight of a value between two grid points; outside the grid is an error."""
    if not math.isfinite(value):
        raise WeyrError(f"{where}: {name} = {value} is not a number")
    if value < axis[0] - EDGE or value > axis[-1] + EDGE:
        raise WeyrError(f"{where}: {name} = {value:.9g} lies outside the table's grid "
                        f"({axis[0]:g} to {axis[-1]:g})")
    if len(axis) == 1:
        return 0, 0.0
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    low, high = axis[index], axis[index + 1]
    if scale is not None:
        low, high, value = scale(low), scale(high), scale(min(max(value, axis[0]), axis[-1]))
    return index, float(np.clip((value - low) / (high - low), 0.0, 1.0))


def _blend(array, positions, log):
    """Multilinear blend over the leading axes, one position each; the last axis (VGS) is kept whole."""
    block = array
    weights = np.ones(1)
    for axis, (index, weight) in enumerate(positions):
        span = 1 if array.shape[axis] == 1 else 2
        block = np.take(block, range(index, index + span), axis=axis)
        step = np.array([1.0]) if span == 1 else np.array([1.0 - weight, weight])
        weights = np.multiply.outer(weights, step)
    count = len(positions)
    weights = weights.reshape(block.shape[:count])
    block = block.astype(float)
    linear = np.tensordot(weights, block, axes=count)
    if not log:
        return linear
    positive = np.all(block > 0, axis=tuple(range(count)))
    logged = np.exp(np.tensordot(weights, np.log(np.where(block > 0, block, 1.0)), axes=count))
    return np.where(positive, logged, linear)


def _interpolant(vgs, curve, log):
    """A function of VGS through every grid point of a curve."""
    if log and np.all(curve > 0):
        inner = PchipInterpolator(vgs, np.log(curve))
        return lambda value: float(np.exp(inner(value)))
    inner = PchipInterpolator(vgs, curve)
    return lambda value: float(inner(value))


def highest_crossing(gm_id, target):
    """Index k of the highest VGS grid step [k, k + 1] over which gm/ID falls through the target.

    Only the part above the peak counts, because leakage pulls gm/ID down again at the lowest VGS.
    A second plateau (the sky130 pfet) can meet one gm/ID at several gate voltages.
    """
    peak = int(np.argmax(gm_id))
    for index in range(len(gm_id) - 2, peak - 1, -1):
        if gm_id[index] >= target > gm_id[index + 1]:
            return index
    return None


def _axis(values, name, where, positive=False):
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.size == 0 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
        raise WeyrError(f"{where}: axis {name} is not a rising list of numbers")
    if positive and axis[0] <= 0:
        raise WeyrError(f"{where}: axis {name} holds a value that is not positive")
    return axis


class DeviceTable:
    """One device of a table, on its own width and length axes and the table's voltage axes."""

    def __init__(self, path, device, data, axes, any_width=False, noise=True):
        self.path = path
        self.noise = noise
        self.device = device
        self.any_width = any_width
        where = str(path)
        self.axes = dict(axes)
        for name in ("width", "length"):
            key = f"{device}.{name}"
            if key not in data:
                raise WeyrError(f"{where}: lacks {key}")
            self.axes[name] = _axis(data[key], key, where, positive=True)
        if any_width and len(self.axes["width"]) != 1:
            raise WeyrError(f"{where}: {device}.width holds {len(self.axes['width'])} widths, but the table's "
                            "one width stands for every width")

        shape = tuple(len(self.axes[name]) for name in ("width", "length", "vsb", "vds", "vgs"))
        noise_shape = shape[:3] + (len(self.axes["noise_vds"]),) + shape[4:]
        self.arrays = {}
        for quantity in QUANTITIES + (NOISE if noise else ()):
            key = f"{device}.{quantity}"
            if key not in data:
                raise WeyrError(f"{where}: lacks {key}")
            array = np.asarray(data[key])
            wanted = noise_shape if quantity in NOISE else shape
            if array.shape != wanted:
                raise WeyrError(f"{where}: {key} has shape {array.shape}, expected {wanted}")
            if not np.all(np.isfinite(array)):
                raise WeyrError(f"{where}: {key} holds a value that is not a number")
            self.arrays[key] = array

        # at full bias a longer channel carries less current and a wider finger more, so a column out of order shows
        current = self.arrays[f"{device}.id"][:, :, 0, -1, -1]
        if np.any(np.diff(current, axis=1) >= 0):
            raise WeyrError(f"{where}: {device} current does not fall with length at full bias, "
                            "so the length columns are out of order")
        if np.any(np.diff(current, axis=0) <= 0):
            raise WeyrError(f"{where}: {device} current does not grow with width at full bias, "
                            "so the width columns are out of order")

        # every width column per um of its own width
        per_um = (1.0 / self.axes["width"]).astype(np.float32)[:, None, None, None, None]
        self.densities = {key: array * per_um if key.rsplit(".", 1)[1] in EXTENSIVE else array
                          for key, array in self.arrays.items()}

    def _device(self, device):
        if device != self.device:
            raise WeyrError(f"{self.path}: asked the {self.device} columns for {device}")

    def finger_width(self, width):
        """The finger width a lookup stands for, the one width of the axis when none is given."""
        axis = self.axes["width"]
        if width is None:
            if len(axis) > 1:
                raise WeyrError(f"{self.path} ({self.device}): give the finger width; the table holds "
                                f"{self.device} at W = {', '.join(f'{value:g}' for value in axis)} um")
            return float(axis[0])
        if self.any_width and not (math.isfinite(width) and width > 0):
            raise WeyrError(f"{self.path} ({self.device}): W = {width:g} is not a positive number")
        return float(width)

    def _width_position(self, width, where):
        finger = self.finger_width(width)
        # a model that scales with W has one width, and it stands for every width
        if self.any_width:
            return 0, 0.0
        return _position(self.axes["width"], finger, "W", where, scale=lambda value: 1.0 / value)

    # tests/faults/gmid_wrong_length.patch edits the length lookup here, so its context lines must stay as they are
    def curves(self, device, length, vds, vsb=0.0, width=None):
        """Every quantity over the VGS grid at one finger width, length, VDS and VSB, extensive ones per um."""
        self._device(device)
        where = f"{self.path} ({device})"
        at_width = self._width_position(width, where)
        at_length = _position(self.axes["length"], length, "L", where, scale=math.log)
        at_vsb = _position(self.axes["vsb"], vsb, "VSB", where)
        at_vds = _position(self.axes["vds"], vds, "VDS", where)
        at_noise = _position(self.axes["noise_vds"], vds, "VDS", where)
        curves = {}
        for quantity in QUANTITIES + NOISE:
            if quantity in NOISE and not self.noise:
                curves[quantity] = np.full(len(self.axes["vgs"]), np.nan)
                continue
            positions = (at_width, at_length, at_vsb, at_noise if quantity in NOISE else at_vds)
            curves[quantity] = _blend(self.densities[f"{device}.{quantity}"], positions, quantity in LOG)
        return curves


class Table:
    def __init__(self, path, data, kit_name=None, corner_name=None):
        self.path = Path(path)
        where = str(self.path)
        # an older format lacks keys of this one, so the format is read first
        if "format" in data and int(data["format"]) != FORMAT:
            raise WeyrError(f"{where}: table format {int(data['format'])}, expected {FORMAT}; run weyr tables")
        missing = [key for key in META if key not in data]
        if missing:
            raise WeyrError(f"{where}: not a gm/ID table (lacks {', '.join(missing)})")
        self.kit = str(data["kit"])
        self.corner = str(data["corner"])
        if kit_name is not None and self.kit != kit_name:
            raise WeyrError(f"{where}: table of kit {self.kit}, expected {kit_name}")
        if corner_name is not None and self.corner != corner_name:
            raise WeyrError(f"{where}: table of corner {self.corner}, expected {corner_name}")
        self.devices = tuple(str(name) for name in data["devices"])
        any_width = np.asarray(data["any_width"])
        if any_width.dtype != bool or any_width.shape != ():
            raise WeyrError(f"{where}: any_width is not true or false")
        self.any_width = bool(any_width)
        self.temp = float(data["temp"])
        self.vdd = float(data["vdd"])
        self.section = str(data["section"])
        self.library = str(data["library"])
        self.noise_source = str(data["noise_source"])
        # width and length are the grid's common lists; every device is looked up on its own DEVICE.width
        # and DEVICE.length
        self.axes = {name: _axis(data[name], name, where, positive=name in ("width", "length"))
                     for name in ("width", "length", "vsb", "vds", "vgs", "noise_vds")}

        if self.noise_source not in ("analysis", "model", "none"):
            raise WeyrError(f"{where}: noise_source {self.noise_source!r} is not analysis, model or none")
        self.sweeps = {device: DeviceTable(self.path, device, data, self.axes, self.any_width,
                                           self.noise_source != "none")
                       for device in self.devices}
        self.widths = {device: sweep.axes["width"] for device, sweep in self.sweeps.items()}
        self.lengths = {device: sweep.axes["length"] for device, sweep in self.sweeps.items()}
        self.arrays = {key: array for sweep in self.sweeps.values() for key, array in sweep.arrays.items()}

    def _device(self, device):
        if device not in self.devices:
            raise WeyrError(f"{self.path}: no device {device} (the table holds {', '.join(self.devices)})")

    def curves(self, device, length, vds, vsb=0.0, width=None):
        """Every quantity over the VGS grid at one finger width (um), length, VDS and VSB, extensive ones per um."""
        self._device(device)
        return self.sweeps[device].curves(device, length, vds, vsb, width)

    def at(self, device, length, vgs, vds, vsb=0.0, width=None):
        """A device at a given length (um), terminal voltages (magnitudes, V) and finger width (um)."""
        curves = self.curves(device, length, vds, vsb, width)
        _position(self.axes["vgs"], vgs, "VGS", f"{self.path} ({device})")
        return self._at_vgs(device, width, length, vgs, vds, vsb, curves)

    def at_gm_id(self, device, length, gm_id, vds, vsb=0.0, width=None):
        """A device at a given length (um), gm/ID (S/A), VDS, VSB and finger width (um)."""
        curves = self.curves(device, length, vds, vsb, width)
        vgs_axis = self.axes["vgs"]
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(curves["id"] > 0, curves["gm"] / curves["id"], 0.0)
        peak = int(np.argmax(ratio))
        highest, lowest = float(ratio[peak]), float(ratio[-1])
        if not math.isfinite(gm_id) or gm_id > highest + EDGE or gm_id < lowest - EDGE:
            finger = self.sweeps[device].finger_width(width)
            raise WeyrError(f"{self.path}: {device} at W = {finger:g} um, L = {length:g} um, VDS = {vds:g} V, "
                            f"VSB = {vsb:g} V: gm/ID = {gm_id:g} S/A lies outside the table's range "
                            f"({lowest:.4g} to {highest:.4g} S/A)")
        if gm_id >= highest:
            vgs = float(vgs_axis[peak])
        elif gm_id <= lowest:
            vgs = float(vgs_axis[-1])
        else:
            index = highest_crossing(ratio, gm_id)
            gm = _interpolant(vgs_axis, curves["gm"], True)
            current = _interpolant(vgs_axis, curves["id"], True)
            vgs = brentq(lambda value: gm(value) / current(value) - gm_id,
                         vgs_axis[index], vgs_axis[index + 1], xtol=1e-7)
        return self._at_vgs(device, width, length, vgs, vds, vsb, curves)

    def _at_vgs(self, device, width, length, vgs, vds, vsb, curves):
        # a table without noise gives NaN noise, which drain_noise refuses
        values = {quantity: _interpolant(self.axes["vgs"], curve, quantity in LOG)(vgs)
                  if np.all(np.isfinite(curve)) else math.nan for quantity, curve in curves.items()}
        return self._bias(device, width, length, vgs, vds, vsb, values)

    def along_vgs(self, device, length, vds, vsb=0.0, width=None):
        """The device at every VGS point of the grid, at one finger width, length, VDS and VSB."""
        curves = self.curves(device, length, vds, vsb, width)
        return [self._bias(device, width, length, float(vgs), vds, vsb,
                           {quantity: float(curve[index]) for quantity, curve in curves.items()})
                for index, vgs in enumerate(self.axes["vgs"])]

    def _bias(self, device, width, length, vgs, vds, vsb, values):
        gm, current = values["gm"], values["id"]
        return Bias(
            device=device, width=self.sweeps[device].finger_width(width), length=length,
            vgs=vgs, vds=vds, vsb=vsb,
            gm_id=gm / current if current > 0 else 0.0,
            id_w=current, gm_w=gm, gds_w=values["gds"], gmb_w=values["gmb"],
            gain=gm / values["gds"] if values["gds"] > 0 else math.inf,
            ft=gm / (2 * math.pi * values["cgg"]) if values["cgg"] > 0 else 0.0,
            cgg_w=values["cgg"], cgs_w=values["cgs"], cgd_w=values["cgd"], cdd_w=values["cdd"],
            vth=values["vth"], vdsat=values["vdsat"],
            sth_w=values["sth"], sfl_w=values["sfl"], ef=values["ef"],
        )


def table_path(kit_name, corner_name, build=None):
    kit = find_kit(kit_name)
    return Path(build or ROOT / "build") / kit.name / "gmid" / f"{corner_name}.npz"


def load(kit_name, corner_name, build=None, path=None):
    """The table of one kit and corner, as written by weyr tables."""
    kit = find_kit(kit_name)
    path = Path(path or table_path(kit.name, corner_name, build))
    if not path.is_file():
        raise WeyrError(f"{path}: no gm/ID table for {kit.name} at {corner_name}; run weyr tables {kit.name}")
    try:
        with np.load(path, allow_pickle=False) as data:
            contents = {key: data[key] for key in data.files}
    except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
        raise WeyrError(f"{path}: not a gm/ID table ({error})") from None
    try:
        table = Table(path, contents, kit.name, corner_name)
    except (TypeError, ValueError) as error:
        raise WeyrError(f"{path}: not a gm/ID table ({error})") from None
    if table.devices != kit.table_devices:
        raise WeyrError(f"{path}: devices {', '.join(table.devices)}, expected {', '.join(kit.table_devices)}")
    if table.any_width != kit.any_width:
        raise WeyrError(f"{path}: any_width is {table.any_width}, but kit {kit.name} has {kit.any_width}")
    return table
