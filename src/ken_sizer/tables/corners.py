# Corners of the tables

import tomllib
from pathlib import Path

from .. import kits
from .store import TableError

TEMPERATURES = {"cold": -40, "hot": 125}
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]


def _read(path, what):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TableError(f"{path}: no such {what}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not a readable {what}: {error}") from None


def devices(design_path, kit):
    """Models of the kit's section of the design description, by device kind."""
    design = _read(design_path, "design description")
    section = design.get(kit)
    if not isinstance(section, dict):
        raise TableError(f"{design_path}: no section [{kit}] for the kit {kit}")
    found = {}
    for kind in ("nmos", "pmos"):
        if not isinstance(section.get(kind), str):
            raise TableError(f"{design_path}: [{kit}] names no {kind} model")
        found[kind] = section[kind]
    return found


def corners(design_path, kit, root="."):
    """The locked corners of the kit's limits file, then the crossings of the design description."""
    design = _read(design_path, "design description")
    section = design.get(kit)
    if not isinstance(section, dict) or not isinstance(section.get("limits"), str):
        raise TableError(f"{design_path}: [{kit}] names no limits file")
    limits = _read(Path(root) / section["limits"], "limits file")
    expected = kits.load(kit).SIGNOFF_KIT
    if limits.get("kit") != expected:
        raise TableError(f"{section['limits']}: a limits file of kit {limits.get('kit')!r}, not {expected}")
    found = []
    for corner in limits.get("corner", []):
        try:
            found.append({"name": corner["name"], "process": corner["process"], "temp": float(corner["temp"]),
                          "vdd": float(corner["vdd"]), "cap": corner.get("cap", "nominal")})
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{section['limits']}: a corner without name, process, temp and vdd: {corner!r}") from None
    if not found:
        raise TableError(f"{section['limits']}: no corner")
    supply = min(corner["vdd"] for corner in found)
    names = {corner["name"] for corner in found}
    for name in design.get("crossings", []):
        process, _, end = str(name).partition("_")
        if process not in PROCESSES or end not in TEMPERATURES:
            raise TableError(f"{design_path}: crossing {name!r} is not a process ({', '.join(PROCESSES)}) "
                             f"and an end (cold or hot)")
        if name in names:
            continue
        if any(c["process"] == process and c["temp"] == TEMPERATURES[end] for c in found):
            raise TableError(f"{design_path}: crossing {name} repeats a locked corner")
        found.append({"name": name, "process": process, "temp": float(TEMPERATURES[end]), "vdd": supply, "cap": "nominal"})
        names.add(name)
    return found
