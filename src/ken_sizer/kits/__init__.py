# Kit modules

import importlib

KITS = {"sky130": "sky130", "sg13g2": "sg13g2"}


class KitError(ValueError):
    pass


def load(name):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}'; known kits: {', '.join(sorted(KITS))}")
    return importlib.import_module(f"ken_sizer.kits.{KITS[name]}")
