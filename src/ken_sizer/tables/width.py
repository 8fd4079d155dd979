# Finger width range

import math
from pathlib import Path

import numpy as np

from . import ngspice
from .gmid import DEVICES, VGS_STEP, falling_branch
from .store import TableError

TOLERANCE = 0.02
LADDER = [0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 10.0, 12.0, 15.0, 20.0, 30.0, 40.0]
GM_ID = [5.0, 10.0, 15.0, 20.0]


def check_finger(kit_module, value):
    """A finger width in um that a finger table can be extracted at, or a TableError."""
    kit = kit_module.NAME
    try:
        finger = float(value)
    except (TypeError, ValueError):
        raise TableError(f"{kit}: finger width {value!r} is not a number") from None
    if not math.isfinite(finger) or finger <= 0:
        raise TableError(f"{kit}: finger width {value!r} must be a number above 0 um")
    least = max(kit_module.MIN_W.values())
    if finger < least:
        raise TableError(f"{kit}: a finger of {finger:g} um is below the kit's least width {least:g} um")
    span = getattr(kit_module, "MODEL_FINGER_RANGE", None)
    if span and not span[0] <= finger <= span[1]:
        raise TableError(f"{kit}: a finger of {finger:g} um is outside the models' range {span[0]:g} to {span[1]:g} um")
    if math.isclose(finger, kit_module.FINGER_WIDTH, rel_tol=0, abs_tol=1e-9):
        raise TableError(f"{kit}: {finger:g} um is the kit's own finger width, which the main tables hold; "
                         f"give another width")
    return finger


def widths(kit_module, kind, finger=None):
    finger = kit_module.FINGER_WIDTH if finger is None else finger
    least = kit_module.MIN_W[kind]

    # drop near widths below the drawn minimum, which only a finger close to it has
    near = [w for w in (round(finger * factor, 3) for factor in (0.8, 0.9, 1.1, 1.2)) if w >= least]
    ladder = sorted(set([least, finger] + near + [w for w in LADDER if w >= least]))
    return [float(w) for w in ladder]


def lengths(kit_module):
    table = kit_module.TABLE_LENGTHS
    return [float(x) for x in sorted({table[0], 0.5, 1.0, 2.0, table[-1]})]


def deck(kit_module, models, corner, finger=None):
    """One finger of each width on shared sources at half the supply, VGS swept."""
    lines = [f"* finger widths, {kit_module.NAME} {corner['name']}", kit_module.corner_lib(corner["process"]),
             f".temp {corner['temp']:g}", "vgn gn 0 0", f"vdn dn 0 {corner['vdd'] / 2:g}",
             "egp gp 0 gn 0 -1", "edp dp 0 dn 0 -1"]
    saves = []
    for kind in DEVICES:
        drain, gate = ("dn", "gn") if kind == "nmos" else ("dp", "gp")
        for i, length in enumerate(lengths(kit_module)):
            for j, width in enumerate(widths(kit_module, kind, finger)):
                name = f"{kind[0]}{i}w{j}"
                lines.append(kit_module.instance(name, drain, gate, "0", "0", models[kind], width, length))
                saves += [kit_module.op_vector(name, models[kind], quantity) for quantity in ("id", "gm")]
    lines += [".control", "set filetype=binary", *ngspice.save_lines(saves),
              f"dc vgn 0 {corner['vdd'] + VGS_STEP / 10:g} {VGS_STEP:g}", "write width.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _current_at(gm_id, current, targets):
    """ID at each gm/ID target on the top branch, where gm/ID falls steadily with VGS; NaN elsewhere."""
    start = falling_branch(gm_id)
    branch, values = gm_id[start:][::-1], current[start:][::-1]
    inside = (targets >= branch[0]) & (targets <= branch[-1])
    found = np.full(len(targets), np.nan)
    found[inside] = np.interp(targets[inside], branch, values)
    return found


def spread(width_list, currents, reference):
    """Greatest relative difference of ID/W at equal gm/ID from the reference width, per width."""
    base = currents[reference] / width_list[reference]
    return [float(np.nanmax(np.abs(currents[j] / width_list[j] / base - 1))) if np.isfinite(currents[j] / base).any()
            else np.inf for j in range(len(width_list))]


def finger_range(width_list, deviation, reference):
    """Contiguous widths around the reference whose deviation stays inside the tolerance."""
    low = high = reference
    while high + 1 < len(width_list) and deviation[high + 1] <= TOLERANCE:
        high += 1
    while low > 0 and deviation[low - 1] <= TOLERANCE:
        low -= 1
    return [width_list[low], width_list[high]]


def collect(folder, kit_module, models, corner, finger=None):
    finger = kit_module.FINGER_WIDTH if finger is None else finger
    folder = Path(folder)
    plot = ngspice.plots(folder, "width.raw")[0]
    targets = np.array(GM_ID)
    found = {}
    for kind in DEVICES:
        width_list = widths(kit_module, kind, finger)
        reference = width_list.index(finger)
        worst = np.zeros(len(width_list))
        by_length = {}
        for i, length in enumerate(lengths(kit_module)):
            currents = []
            for j, width in enumerate(width_list):
                vectors = [kit_module.op_vector(f"{kind[0]}{i}w{j}", models[kind], q).lower() for q in ("id", "gm")]
                if any(vector not in plot for vector in vectors):
                    raise TableError(f"{folder}: width.raw has no {vectors[0]}")
                current, gm = np.abs(plot[vectors[0]]), np.abs(plot[vectors[1]])
                with np.errstate(divide="ignore", invalid="ignore"):
                    ratio = np.where(current > 0, gm / current, 0.0)
                currents.append(_current_at(ratio, current, targets))
            if not np.isfinite(currents[reference]).any():
                raise TableError(f"{folder}: {models[kind]} at L = {length:g} um reaches none of gm/ID {GM_ID}")
            deviation = spread(width_list, currents, reference)
            by_length[f"{length:g}"] = finger_range(width_list, deviation, reference)
            worst = np.maximum(worst, deviation)
        found[kind] = {"finger_width_um": finger,
                       "finger_range_um": finger_range(width_list, list(worst), reference),
                       "finger_range_by_length_um": by_length,
                       "widths_um": width_list, "deviation": [round(float(x), 5) for x in worst],
                       "lengths_um": lengths(kit_module), "gm_id": GM_ID, "tolerance": TOLERANCE}
    return found
