# First-cut sizing

import json
from pathlib import Path

from . import circuit, design, files, firstcut, kits


class SizingError(ValueError):
    pass


def size(description, kit, build="build"):
    spec = design.load(description, kit)
    module = kits.load(kit)
    models = {"nmos": spec["nmos"], "pmos": spec["pmos"], "pair": spec["pair"], "mim": spec["mim"]}
    devices = circuit.chopamp(spec["first_cut"], models)
    sizing = {
        "generator": "ken-sizer size (first-cut sizes of the design description)",
        "cell": spec["cell"],
        "kit": kit,
        "signoff_kit": module.SIGNOFF_KIT,
        "ports": circuit.PORTS,
        "iref": spec["iref"],
        "application": spec["application"],
        "limits": spec["limits"],
        "devices": [device.as_dict() for device in devices],
    }
    # run the first-cut operating points and the offset prediction before anything is written
    steps, figures = firstcut.run(spec, build)

    target = Path(build) / kit / "sizing.json"
    files.write_json(target, sizing)
    files.write_json(Path(build) / kit / "predictions.json", figures)
    files.write_text(Path(build) / kit / "predictions.md", firstcut.report(spec, steps, figures))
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
