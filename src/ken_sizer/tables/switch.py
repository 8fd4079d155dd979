# Switch tables

from pathlib import Path

import numpy as np

from . import ngspice
from .gmid import DEVICES
from .store import TableError

NODE_STEP = 0.02
DRAIN_STEP = 0.002
AC_FREQUENCY = 1e6
DRAIN_FINGERS = 2
QUANTITIES = {"g_on": "S", "cgg": "F", "c_drain_w": "F/um"}


def node_axis(supply):
    count = int(round(supply / NODE_STEP)) + 1
    return np.round(np.arange(count) * NODE_STEP, 6)


def grid(kit_module, supply):
    return {"width": [float(w) for w in kit_module.SWITCH_WIDTHS], "node": node_axis(supply).tolist(),
            "length": float(kit_module.SWITCH_LENGTH)}


def _name(kind, index):
    return f"s{kind[0]}{index}"


def deck(kit_module, models, corner):
    """Closed switches of every width with the source on one swept node and the drain 2 mV above it.

    The NMOS gate sits at the supply with its body at ground, the PMOS gate at ground with its
    body at the supply, as in the choppers. The current at 2 mV is taken rather than gds at VDS = 0,
    which reads 7 % low against it on SKY130.
    """
    axes = grid(kit_module, corner["vdd"])
    lines = [f"* switch tables, {kit_module.NAME} {corner['name']}", kit_module.corner_lib(corner["process"]),
             f".temp {corner['temp']:g}", "vnode node 0 0", f"vhigh high 0 {corner['vdd']:g}",
             f"vstep step 0 {DRAIN_STEP:g}", "edrain drain node step 0 1"]
    saves = []
    for kind in DEVICES:
        gate, bulk = ("high", "0") if kind == "nmos" else ("0", "high")
        for index, width in enumerate(axes["width"]):
            name = _name(kind, index)
            lines.append(kit_module.instance(name, "drain", gate, "node", bulk, models[kind], width, axes["length"]))
            saves += [kit_module.op_vector(name, models[kind], quantity) for quantity in ("id", "cgg")]

    # an open device of two fingers per kind, its drain on the node, for the drain capacitance per um
    width = DRAIN_FINGERS * kit_module.FINGER_WIDTH
    length = float(kit_module.TABLE_LENGTHS[len(kit_module.TABLE_LENGTHS) // 2])
    lines += ["vcn cn node 0 ac 1", kit_module.instance("cn", "cn", "0", "0", "0", models["nmos"], width, length, DRAIN_FINGERS),
              "vcp cp node 0 ac 1",
              kit_module.instance("cp", "cp", "high", "high", "high", models["pmos"], width, length, DRAIN_FINGERS)]
    lines += [".control", "set filetype=binary", *ngspice.save_lines(saves),
              f"dc vnode 0 {corner['vdd'] + NODE_STEP / 10:g} {NODE_STEP:g}", "write switch.raw",
              "set appendwrite", "save i(vcn) i(vcp)",
              "foreach level " + " ".join(f"{value:g}" for value in axes["node"]),
              "alter vnode dc = $level", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", "write drain.raw", "end",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check(header, arrays, where):
    """Accept a switch table that fills its grid with finite values whose conductance never goes negative."""
    axes = header.get("grid")
    if not isinstance(axes, dict) or not axes.get("width") or not axes.get("node"):
        raise TableError(f"{where}: the header's grid must list width and node, not {axes!r}")
    shape = (len(axes["width"]), len(axes["node"]))
    for axis in ("width", "node"):
        if not np.array_equal(np.asarray(arrays.get(axis)), np.asarray(axes[axis], dtype=float)):
            raise TableError(f"{where}: the {axis} axis differs from the header's grid")
    for quantity in QUANTITIES:
        values = arrays.get(quantity)
        if values is None:
            raise TableError(f"{where}: no {quantity}")
        expected = shape[1:] if quantity == "c_drain_w" else shape
        if values.shape != expected:
            raise TableError(f"{where}: {quantity} holds {values.size} points, the grid {int(np.prod(expected))} {expected}")
        bad = ~np.isfinite(values)
        if bad.any():
            index = [int(i[0]) for i in np.nonzero(bad)]
            place = f"node {axes['node'][index[-1]]:g} V"
            if values.ndim == 2:
                place = f"width {axes['width'][index[0]]:g} um, {place}"
            raise TableError(f"{where}: {quantity} is not finite at {place}")
    if not (arrays["cgg"] > 0).all():
        width, node = (int(i[0]) for i in np.nonzero(~(arrays["cgg"] > 0)))
        raise TableError(f"{where}: cgg is not positive at width {axes['width'][width]:g} um, node {axes['node'][node]:g} V")
    if not (arrays["c_drain_w"] > 0).all():
        node = int(np.nonzero(~(arrays["c_drain_w"] > 0))[0][0])
        raise TableError(f"{where}: c_drain_w is not positive at node {axes['node'][node]:g} V")
    if (arrays["g_on"] < 0).any():
        width, node = (int(i[0]) for i in np.nonzero(arrays["g_on"] < 0))
        raise TableError(f"{where}: g_on is negative at width {axes['width'][width]:g} um, node {axes['node'][node]:g} V")


def collect(folder, kit_module, models, corner):
    """(stem, header, arrays) of each device from the run's raw file."""
    axes = grid(kit_module, corner["vdd"])
    folder = Path(folder)
    plots = ngspice.plots(folder, "switch.raw")
    if len(plots) != 1:
        raise TableError(f"{folder}: {len(plots)} sweeps in switch.raw, the deck writes one")
    plot = plots[0]
    drains = ngspice.plots(folder, "drain.raw")
    if len(drains) != len(axes["node"]):
        raise TableError(f"{folder}: {len(drains)} ac runs in drain.raw, the grid needs {len(axes['node'])}")
    sweep = plot.get("v(v-sweep)")
    if sweep is None or len(sweep) != len(axes["node"]) or not np.allclose(sweep, axes["node"], atol=1e-6):
        raise TableError(f"{folder}: switch.raw does not hold the grid's {len(axes['node'])} node voltages")

    found = []
    for kind in DEVICES:
        arrays = {"width": np.array(axes["width"]), "node": np.array(axes["node"])}
        for quantity, name, scale in (("g_on", "id", 1 / DRAIN_STEP), ("cgg", "cgg", 1.0)):
            rows = []
            for index in range(len(axes["width"])):
                vector = kit_module.op_vector(_name(kind, index), models[kind], name).lower()
                if vector not in plot:
                    raise TableError(f"{folder}: switch.raw has no {vector}")
                rows.append(np.abs(np.asarray(plot[vector], dtype=float)) * scale)
            arrays[quantity] = np.array(rows)
        source = f"i(vc{kind[0]})"
        currents = [drain.get(source, drain.get(f"vc{kind[0]}#branch")) for drain in drains]
        if any(current is None for current in currents):
            raise TableError(f"{folder}: drain.raw has no {source}")
        width = DRAIN_FINGERS * kit_module.FINGER_WIDTH
        arrays["c_drain_w"] = np.array([abs(np.imag(np.asarray(current)[0])) for current in currents]) \
            / (2 * np.pi * AC_FREQUENCY * width)
        header = {"kind": "switch", "kit": kit_module.NAME, "model": models[kind], "device": kind,
                  "corner": corner["name"], "process": corner["process"], "temperature": corner["temp"],
                  "supply": corner["vdd"], "grid": axes, "quantities": QUANTITIES}
        check(header, arrays, f"{folder} ({models[kind]})")
        found.append((f"{models[kind]}_{corner['name']}_switch", header, arrays))
    return found
