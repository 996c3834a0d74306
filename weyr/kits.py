from dataclasses import dataclass

from . import WeyrError


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    prefix: str
    models: tuple
    vdd: float
    limits: str


KITS = {
    "sky130": Kit(
        name="sky130",
        pdk="sky130A",
        prefix="sky130_fd_pr__",
        models=("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"),
        vdd=1.8,
        limits="signoff/integrator_sky130.limits.toml",
    ),
    "sg13g2": Kit(
        name="sg13g2",
        pdk="ihp-sg13g2",
        prefix="",
        models=("sg13_lv_nmos", "sg13_lv_pmos"),
        vdd=1.2,
        limits="signoff/integrator_sg13g2.limits.toml",
    ),
}


def kit(name):
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise WeyrError(f"unknown kit '{name}' (known kits: {known})") from None
