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


def range_processes(kit_name, system=None):
    """The processes that [KIT] range_processes of design/system.toml crosses with the corners' supplies and
    temperatures; none where the kit sets none."""
    kit = find_kit(kit_name)
    path = Path(system or ROOT / "design" / "system.toml")
    table = read_toml(path, "no design limits").get(kit.name)
    if not isinstance(table, dict):
        raise WeyrError(f"{path}: table [{kit.name}] is missing")
    processes = table.get("range_processes", [])
    if not isinstance(processes, list) or not all(isinstance(name, str) and name for name in processes):
        raise WeyrError(f"{path} [{kit.name}]: range_processes = {processes!r} is not a list of process names")
    if len(set(processes)) != len(processes):
        raise WeyrError(f"{path} [{kit.name}]: range_processes = {processes!r} names a process twice")
    return processes


def conditions(kit_name, system=None, limits=None):
    """The corners of the specification, then every crossing of the lowest and highest supply and temperature
    that they span with each process of range_processes, as plain dicts.

    A crossing takes the passives, iref_scale and cload of the one corner of its process, and is left out where
    that corner is itself the crossing. Each dict names the gm/ID table that serves it: a corner its own, and a
    crossing that of a corner of its process and temperature at the highest supply, or else range_PROCESS_cold or
    range_PROCESS_hot, which weyr tables sweeps up to the highest supply (tables()).
    """
    found = [dict(corner, table=corner["name"], corner=True) for corner in corners(kit_name, limits)]
    processes = range_processes(kit_name, system)
    if not processes:
        return found
    supplies = (min(c["vdd"] for c in found), max(c["vdd"] for c in found))
    temperatures = (min(c["temp"] for c in found), max(c["temp"] for c in found))
    crossings = []
    for process in processes:
        own = [c for c in found if c["process"] == process]
        if len(own) != 1:
            raise WeyrError(f"range_processes of {kit_name}: {len(own)} corners of process {process}, where the "
                            "crossings take the passives and iref_scale of exactly one")
        own = own[0]
        for vdd, supply in zip(supplies, ("low", "high")):
            for temp, heat in zip(temperatures, ("cold", "hot")):
                if any(c["process"] == process and c["vdd"] == vdd and c["temp"] == temp for c in found):
                    continue
                table = next((c["name"] for c in found
                              if (c["process"], c["temp"], c["vdd"]) == (process, temp, supplies[1])),
                             f"range_{process}_{heat}")
                crossings.append(dict(own, name=f"{process}_{supply}_{heat}", vdd=vdd, temp=temp, table=table,
                                      corner=False))
    return found + crossings


def tables(kit_name, system=None, limits=None):
    """The gm/ID tables that the conditions need, as corners to sweep: each corner, and each crossing's own table
    at the highest supply, so that its sweep covers every supply of the range, without noise."""
    every = conditions(kit_name, system, limits)
    top = max(c["vdd"] for c in every)
    found = [c for c in every if c["corner"]]
    for condition in every:
        if condition["table"] not in {c["name"] for c in found}:
            found.append(dict(condition, name=condition["table"], vdd=top, noise=False))
    return found
