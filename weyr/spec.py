from pathlib import Path

from . import ROOT, WeyrError, read_toml
from .kits import kit as find_kit


def corners(kit_name, limits=None):
    """The corners of the locked specification of a kit, as plain dicts."""
    kit = find_kit(kit_name)
    path = Path(limits or ROOT / kit.limits)
    data = read_toml(path, f"no specification for kit {kit.name}")
    found = []
    for entry in data.get("corner", []):
        try:
            params = entry.get("params", {})
            found.append({
                "name": str(entry["name"]),
                "process": str(entry["process"]),
                "vdd": float(entry["vdd"]),
                "temp": float(entry["temp"]),
                "cap": str(entry.get("cap", "typical")),
                "iref_scale": float(params["iref_scale"]),
                "cload": float(params["cload"]),
            })
        except (KeyError, TypeError, ValueError) as error:
            raise WeyrError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from None
    if not found:
        raise WeyrError(f"{path}: no [[corner]] entries")
    return found


def row(kit_name, name, limits=None):
    """One row of the locked specification of a kit: its figure and bounds."""
    kit = find_kit(kit_name)
    path = Path(limits or ROOT / kit.limits)
    data = read_toml(path, f"no specification for kit {kit.name}")
    for entry in data.get("spec", []):
        if entry.get("name") == name:
            bounds = {key: float(entry[key]) for key in ("min", "max") if key in entry}
            if not bounds:
                raise WeyrError(f"{path}: row {name} has no bound")
            return {"name": name, "figure": str(entry.get("figure", "")), **bounds}
    raise WeyrError(f"{path}: no row {name}")


def design_limits(kit_name, path=None):
    """Margins and budgets of design/system.toml for one kit."""
    kit = find_kit(kit_name)
    path = Path(path or ROOT / "design" / "system.toml")
    data = read_toml(path, "no design limits")
    table = data.get(kit_name)
    if not isinstance(table, dict):
        raise WeyrError(f"{path}: table [{kit_name}] is missing")
    limits = {}
    keys = ("saturation_margin_mv", "swing_v", "pchop_ron_max", "nchop_ron_max")
    for key in keys + (("startup_off_mv",) if kit.startup else ()):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise WeyrError(f"{path} [{kit_name}]: {key} = {value!r} is not a positive number")
        limits[key] = float(value)
    return limits
