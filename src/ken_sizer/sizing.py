# Sizing

import json
from pathlib import Path

from . import circuit, design, files, firstcut, kits, miller
from .tables.store import TableError


class SizingError(ValueError):
    pass


def size(description, kit, build="build", tables=None):
    """Size the block from the tables under tables (default build), then check it with ngspice."""
    spec = design.load(description, kit)
    module = kits.load(kit)
    try:
        chosen = miller.size(spec, description, tables or build)
    except miller.MillerError as error:
        # print the nearest candidate's figures, so the binding inequality can be read at every corner
        if error.nearest:
            files.write_text(Path(build) / kit / "predictions.md", miller.report(spec, error.nearest))
        raise NoSizing(f"{error}; no sizing written") from None
    spec["sizes"] = chosen["sizes"]
    design.check_sizes(spec["sizes"], "the sizer's output")
    models = {"nmos": spec["nmos"], "pmos": spec["pmos"], "pair": spec["pair"], "mim": spec["mim"]}
    devices = circuit.chopamp(spec["sizes"], models)
    sizing = {
        "generator": "ken-sizer size (Miller sizing from the tables, six steps at every corner and crossing)",
        "cell": spec["cell"],
        "kit": kit,
        "signoff_kit": module.SIGNOFF_KIT,
        "ports": circuit.PORTS,
        "iref": spec["iref"],
        "application": spec["application"],
        "limits": spec["limits"],
        "devices": [device.as_dict() for device in devices],
    }
    # check the chosen sizes at direct operating points and predict the offset before anything is written
    steps, figures = firstcut.run(spec, build)

    target = Path(build) / kit / "sizing.json"
    files.write_json(target, sizing)
    files.write_json(Path(build) / kit / "predictions.json", figures)
    files.write_json(Path(build) / kit / "corners.json", miller.summary(chosen))
    files.write_text(Path(build) / kit / "predictions.md", miller.report(spec, chosen) + "\n" + firstcut.report(spec, steps, figures))
    return target


def _read(path, kit, missing):
    """A sizing file of the kit as read, with its device list; missing says what to do where there is none."""
    kits.load(kit)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: {missing}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not a readable sizing: {error}") from None
    if not isinstance(data, dict):
        raise SizingError(f"{path}: not a sizing; it holds no devices")
    if data.get("kit") != kit:
        raise SizingError(f"{path}: a sizing of the kit {data.get('kit')!r}, not {kit}")
    if not isinstance(data.get("devices"), list) or not data["devices"]:
        raise SizingError(f"{path}: no device list")
    return data


def load(kit, build="build"):
    path = Path(build) / kit / "sizing.json"
    data = _read(path, kit, f"no sizing; run 'ken-sizer size designs/chopamp.toml --kit {kit}' first")
    data["devices"] = [circuit.Device.from_dict(device) for device in data["devices"]]
    return data


def role_sizes(devices):
    """Size of each role, {w, l, nf} in um (the Miller capacitor: w, l and mult), from a device list."""
    found = {}
    for device in devices:
        device = device if isinstance(device, dict) else device.as_dict()
        if device["role"] in found:
            continue
        size = {"w": device["w"], "l": device["l"]}
        size.update({"mult": device["mult"]} if device["kind"] == "mim" else {"nf": device["nf"]})
        found[device["role"]] = size
    return found


def read_sizes(path, kit):
    """Role sizes and reference current of a sizing file in the sizer's format, refusing a garbled one."""
    path = Path(path)
    data = _read(path, kit, "no such sizing file")
    devices = data["devices"]
    for number, device in enumerate(devices, 1):
        if not isinstance(device, dict) or not isinstance(device.get("role"), str):
            raise SizingError(f"{path}: device {number} has no role")
        count = "mult" if device.get("kind") == "mim" else "nf"
        for key in ("w", "l"):
            value = device.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
                raise SizingError(f"{path}: {device.get('name', number)} ({device['role']}) has {key} = {value!r}, "
                                  "not a positive size in um")
        if not isinstance(device.get(count), int) or isinstance(device.get(count), bool) or device[count] < 1:
            raise SizingError(f"{path}: {device.get('name', number)} ({device['role']}) has {count} = "
                              f"{device.get(count)!r}, not a whole number of at least 1")
    iref = data.get("iref")
    if not isinstance(iref, (int, float)) or not 0 < iref < 1e-3:
        raise SizingError(f"{path}: iref must be a current in A between 0 and 1 mA, not {iref!r}")
    sizes = role_sizes(devices)
    missing = [role for role in design.ROLES if role not in sizes]
    if missing:
        raise SizingError(f"{path}: no device of the role {', '.join(missing)}")
    return sizes, iref


def predict(path, description, kit, build="build", tables=None):
    """The predictions block of predictions.md for a sizing file, at every corner and crossing."""
    spec = design.load(description, kit)
    sizes, iref = read_sizes(path, kit)
    try:
        found = miller.predict(spec, description, sizes, iref, tables or build)
    except (miller.MillerError, TableError) as error:
        raise SizingError(f"{path}: {error}") from None
    return miller.predictions(found)


class NoSizing(SizingError):
    """The sizer found no candidate that meets every corner; only the nearest one's predictions are written."""
