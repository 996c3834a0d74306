import os
from dataclasses import dataclass, field
from pathlib import Path

from . import WeyrError


@dataclass(frozen=True)
class Grid:
    """Bias grid of the gm/ID tables; voltages are magnitudes, so one grid serves both device types."""
    widths: tuple
    lengths: tuple
    vgs_step: float
    vds_step: float
    vsb: tuple
    # every Nth VDS point and the last one get a noise analysis, where the noise is not a model output
    noise_stride: int = 1
    # lengths of a device whose model bins do not cover the common list; a dict has no hash, so the
    # kits stay hashable only with this field left out of theirs
    device_lengths: dict = field(default_factory=dict, hash=False)
    # finger widths of a device that the design draws, in place of the common list
    device_widths: dict = field(default_factory=dict, hash=False)

    def lengths_of(self, device):
        return tuple(self.device_lengths.get(device, self.lengths))

    def widths_of(self, device):
        return tuple(self.device_widths.get(device, self.widths))


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    prefix: str
    models: tuple
    vdd: float
    limits: str
    library: str = ""
    section: str = "{process}"
    table_devices: tuple = ()
    grid: Grid = None
    # "analysis": ngspice noise analyses; "model": the model's own noise outputs in the DC sweep
    noise: str = "analysis"
    spiceinit: str = ""
    # models that are not binned in W and scale with it physically, so one width stands for every width
    any_width: bool = False
    # the OTA's bias has a start-up device (ota.startup) and a power-up testbench
    startup: bool = False


KITS = {
    "sky130": Kit(
        name="sky130",
        pdk="sky130A",
        prefix="sky130_fd_pr__",
        models=("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"),
        vdd=1.8,
        limits="signoff/integrator_sky130.limits.toml",
        library="libs.tech/combined/sky130.lib.spice",
        table_devices=("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"),
        grid=Grid(
            widths=(5.0,),
            lengths=(0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0),
            vgs_step=0.025,
            vds_step=0.05,
            vsb=(0.0, 0.2, 0.4, 0.6),
            noise_stride=9,
            # the kit has no pfet_01v8_lvt model bin below 0.35 um, and ngspice stops on a length without one
            device_lengths={"pfet_01v8_lvt": (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)},
            # the models are binned in W, so every finger width the design draws gets its own column
            device_widths={"nfet_01v8": (0.55, 1.26, 10.0), "pfet_01v8": (8.0, 10.0), "pfet_01v8_lvt": (1.3, 10.0)},
        ),
        startup=True,
    ),
    "sg13g2": Kit(
        name="sg13g2",
        pdk="ihp-sg13g2",
        prefix="",
        models=("sg13_lv_nmos", "sg13_lv_pmos"),
        vdd=1.2,
        limits="signoff/integrator_sg13g2.limits.toml",
        library="libs.tech/ngspice/models/cornerMOSlv.lib",
        section="mos_{process}",
        table_devices=("sg13_lv_nmos", "sg13_lv_pmos"),
        grid=Grid(
            widths=(5.0,),
            lengths=(0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0),
            vgs_step=0.025,
            vds_step=0.05,
            vsb=(0.0, 0.15, 0.3, 0.45),
        ),
        noise="model",
        spiceinit="libs.tech/ngspice/.spiceinit",
        any_width=True,
    ),
}


def is_pmos(model):
    """A PMOS model of either kit: sky130_fd_pr__pfet_* or sg13_lv_pmos."""
    name = model.lower()
    return "pfet" in name or "pmos" in name


def kit(name):
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise WeyrError(f"unknown kit '{name}' (known kits: {known})") from None


def kit_file(kit, relative):
    """A file of the kit under PDK_ROOT; a missing one is an error."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WeyrError("PDK_ROOT is not set")
    path = Path(root) / kit.pdk / relative
    if not path.is_file():
        raise WeyrError(f"{path}: missing from the {kit.name} kit (is PDK_ROOT right?)")
    return path


def model_library(kit):
    return kit_file(kit, kit.library)
