# gm/ID tables

from pathlib import Path

import numpy as np

from . import ngspice
from .store import QUANTITIES, TableError, check_gmid

VGS_STEP = 0.01
# VDS in (step, top) runs from 0 V, then every COARSE_VDS to the supply; a kit may give finer runs (TABLE_VDS_STEPS)
VDS_STEPS = ((0.025, 0.4),)
COARSE_VDS = 0.1
DEVICES = ("nmos", "pmos")


def falling_branch(gm_id):
    """First index of the last run over which gm/ID falls with every VGS step.

    Short SKY130 PMOS devices show a second gm/ID hump between 0.4 V and 0.7 V, so the global
    peak does not start a monotonic branch.
    """
    rising = np.nonzero(np.diff(gm_id) >= 0)[0]
    return int(rising[-1]) + 1 if len(rising) else 0


def vgs_axis(supply):
    count = int(round(supply / VGS_STEP)) + 1
    return np.round(np.arange(count) * VGS_STEP, 6)


def vds_steps(kit_module):
    return tuple(tuple(run) for run in getattr(kit_module, "TABLE_VDS_STEPS", VDS_STEPS))


def vds_axis(supply, steps=VDS_STEPS):
    fine, start = [], 0.0
    for step, top in steps:
        fine += [start + step * index for index in range(1, int(round((top - start) / step)) + 1)]
        start = top
    coarse = []
    value = start + COARSE_VDS
    while value < supply - 1e-6:
        coarse.append(value)
        value += COARSE_VDS
    return np.round(np.array(fine + coarse + [supply]), 6)


def grid(kit_module, supply):
    for length in kit_module.TABLE_LENGTHS:
        if not kit_module.MIN_L <= length <= kit_module.MAX_L:
            raise TableError(f"{kit_module.NAME}: table length {length:g} um is outside the kit's range "
                             f"{kit_module.MIN_L:g} to {kit_module.MAX_L:g} um")
    return {"length": [float(x) for x in kit_module.TABLE_LENGTHS], "vgs": vgs_axis(supply).tolist(),
            "vds": vds_axis(supply, vds_steps(kit_module)).tolist(), "vsb": [float(x) for x in kit_module.TABLE_VSB]}


def _name(kind, index):
    return f"{kind[0]}{index}"


def deck(kit_module, models, corner, finger=None):
    """One deck per corner: every device at every table length on shared gate, drain and body sources.

    The PMOS terminals follow the NMOS ones through unity-gain sources of the opposite sign, so one
    sweep gives both devices at the same magnitudes of VGS, VDS and VSB.
    """
    axes = grid(kit_module, corner["vdd"])
    width = kit_module.FINGER_WIDTH if finger is None else finger
    lines = [f"* gm/ID tables, {kit_module.NAME} {corner['name']}", kit_module.corner_lib(corner["process"]),
             f".temp {corner['temp']:g}", "vgn gn 0 0", "vdn dn 0 0", "vbn bn 0 0",
             "egp gp 0 gn 0 -1", "edp dp 0 dn 0 -1", "ebp bp 0 bn 0 -1"]
    saves = []
    for kind in DEVICES:
        drain, gate, bulk = ("dn", "gn", "bn") if kind == "nmos" else ("dp", "gp", "bp")
        for index, length in enumerate(axes["length"]):
            name = _name(kind, index)
            lines.append(kit_module.instance(name, drain, gate, "0", bulk, models[kind], width, length))
            saves += [kit_module.op_vector(name, models[kind], quantity) for quantity in kit_module.OP_NAMES]

    # sweep VGS at each VDS and VSB, one plot each
    lines += [".control", "set filetype=binary", "set appendwrite", *ngspice.save_lines(saves),
              "foreach body " + " ".join(f"{-value:g}" for value in axes["vsb"]),
              "alter vbn dc = $body",
              "foreach drain " + " ".join(f"{value:g}" for value in axes["vds"]),
              "alter vdn dc = $drain",
              f"dc vgn 0 {corner['vdd'] + VGS_STEP / 10:g} {VGS_STEP:g}",
              "write gmid.raw", "end", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def collect(folder, kit_module, models, corner, finger=None):
    """Tables of both devices from the run's raw file, each checked against its grid."""
    axes = grid(kit_module, corner["vdd"])
    shape = tuple(len(axes[axis]) for axis in ("length", "vgs", "vds", "vsb"))
    folder = Path(folder)
    plots = ngspice.plots(folder, "gmid.raw")
    expected = shape[2] * shape[3]
    if len(plots) < expected:
        raise TableError(f"{folder}: {len(plots)} sweeps in gmid.raw, the grid needs {expected}; the run stopped early")
    if len(plots) > expected:
        raise TableError(f"{folder}: {len(plots)} sweeps in gmid.raw, more than the grid's {expected}")

    width = kit_module.FINGER_WIDTH if finger is None else finger
    found = {}
    for kind in DEVICES:
        arrays = {axis: np.array(axes[axis], dtype=float) for axis in ("length", "vgs", "vds", "vsb")}
        for quantity in QUANTITIES:
            arrays[quantity] = np.full(shape, np.nan)
        for number, plot in enumerate(plots):
            body, drain = divmod(number, shape[2])
            sweep = plot.get("v(v-sweep)")
            if sweep is None or len(sweep) != shape[1] or not np.allclose(sweep, arrays["vgs"], atol=1e-6):
                raise TableError(f"{folder}: sweep {number + 1} of gmid.raw does not hold the grid's "
                                 f"{shape[1]} VGS points")
            for index in range(shape[0]):
                for quantity, stored in zip(kit_module.OP_NAMES, QUANTITIES):
                    vector = kit_module.op_vector(_name(kind, index), models[kind], quantity).lower()
                    if vector not in plot:
                        raise TableError(f"{folder}: gmid.raw has no {vector}")
                    values = np.asarray(plot[vector], dtype=float)

                    # the kits report the PMOS current, threshold and saturation voltage with either sign
                    if quantity in ("id", "vth", "vdsat"):
                        values = np.abs(values)
                    if stored.endswith("_w"):
                        values = values / width
                    arrays[stored][index, :, drain, body] = values
        found[kind] = arrays
        check_gmid({"grid": axes}, arrays, f"{folder} ({models[kind]})")
    return axes, found
