# Sizing

import json
from pathlib import Path

from . import circuit, design, files, firstcut, kits, miller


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


def load(kit, build="build"):
    kits.load(kit)
    path = Path(build) / kit / "sizing.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no sizing; run 'ken-sizer size designs/chopamp.toml --kit {kit}' first") from None
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not a readable sizing: {error}") from None
    if data.get("kit") != kit or "devices" not in data:
        raise SizingError(f"{path}: not a sizing of the kit {kit}")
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


class NoSizing(SizingError):
    """The sizer found no candidate that meets every corner; only the nearest one's predictions are written."""
