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
    devices = circuit.chopamp(spec["sizes"], design_models(spec))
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


def design_models(spec):
    """Device models of the amplifier by kind, with the pair's and the capacitor's, from a loaded description."""
    return {"nmos": spec["nmos"], "pmos": spec["pmos"], "pair": spec["pair"], "mim": spec["mim"]}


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


def read_sizes(path, kit, models=None):
    """Role sizes and reference current of a sizing file in the sizer's format, refusing a garbled one.

    Every device of a role must have that role's size, and where models (kind to model, with pair and
    mim, as the design description gives them) is given, each device must be of the kind and model
    that the amplifier takes for its role.
    """
    path = Path(path)
    data = _read(path, kit, "no such sizing file")
    devices = data["devices"]
    sizes = {}
    for number, device in enumerate(devices, 1):
        if not isinstance(device, dict) or not isinstance(device.get("role"), str):
            raise SizingError(f"{path}: device {number} has no role")
        role, name = device["role"], device.get("name", number)
        count = "mult" if role == "miller" else "nf"
        size = {key: device.get(key) for key in ("w", "l", count)}
        try:
            design.check_size(role, size, f"{path}: {name}")
        except design.DesignError as error:
            raise SizingError(str(error)) from None
        if sizes.setdefault(role, size) != size:
            raise SizingError(f"{path}: {name} ({role}) is {size}, another size than the first device of its role, "
                              f"{sizes[role]}")
    iref = data.get("iref")
    if not isinstance(iref, (int, float)) or not 0 < iref < 1e-3:
        raise SizingError(f"{path}: iref must be a current in A between 0 and 1 mA, not {iref!r}")
    missing = [role for role in design.ROLES if role not in sizes]
    if missing:
        raise SizingError(f"{path}: no device of the role {', '.join(missing)}")
    if models is not None:
        expected = {device.role: (device.kind, device.model) for device in circuit.chopamp(sizes, models)}
        for number, device in enumerate(devices, 1):
            found = (device.get("kind"), device.get("model"))
            if expected.get(device["role"], found) != found:
                raise SizingError(f"{path}: {device.get('name', number)} ({device['role']}) is a {found[1]} "
                                  f"{found[0]}; the design description takes a {expected[device['role']][1]} "
                                  f"{expected[device['role']][0]} for it")
    return sizes, iref


def predict(path, description, kit, build="build", tables=None):
    """The predictions block of predictions.md for a sizing file, at every corner and crossing."""
    spec = design.load(description, kit)
    sizes, iref = read_sizes(path, kit, design_models(spec))
    try:
        found = miller.predict(spec, description, sizes, iref, tables or build)
    except (miller.MillerError, TableError) as error:
        raise SizingError(f"{path}: {error}") from None
    return miller.predictions(found)


class NoSizing(SizingError):
    """The sizer found no candidate that meets every corner; only the nearest one's predictions are written."""
