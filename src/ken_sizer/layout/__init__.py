# Layout step

import os
import tempfile
from pathlib import Path

import klayout.db as db

from .. import kits, sizing
from . import block
from .draw import LayoutError, Rules

KITS = {"sky130": "sky130"}


def rules_of(kit):
    kits.load(kit)
    if kit not in KITS:
        raise kits.KitError(f"no layout rules for the kit {kit}")
    import importlib
    return Rules(importlib.import_module(f"ken_sizer.layout.{KITS[kit]}"))


def build_layout(kit, build="build"):
    """The block's layout in memory: (layout, top cell, notes)."""
    data = sizing.load(kit, build)
    if data.get("met") is not True:
        raise LayoutError(f"the sizing of {kit} holds the nearest candidates of a search that met no corner set, or "
                          "does not say that it met them; it is drawn as schematics only")
    layout = db.Layout()
    layout.dbu = 0.001
    top, notes = block.draw(layout, data, rules_of(kit))
    return layout, top.cell, notes


def write(kit, build="build"):
    layout, top, notes = build_layout(kit, build)
    for note in notes:
        print(f"note: {note}")
    target = Path(build) / "gds" / kit / f"{top.name}.gds"
    target.parent.mkdir(parents=True, exist_ok=True)

    # write beside the target and rename, so no half-written file is left
    handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=f".{target.name}.", suffix=".gds")
    os.close(handle)
    try:
        layout.write(temporary)
        os.replace(temporary, target)
    except BaseException:
        os.unlink(temporary)
        raise
    return target
