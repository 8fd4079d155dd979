# Mismatch tables

import math
from pathlib import Path

import numpy as np

from .. import __version__
from . import ngspice, store
from .gmid import DEVICES
from .store import TableError

PAIRS = 200
SEED = 20

# pair geometries (W, L) in um, one finger each; 10 um is the widest SG13G2 finger
GEOMETRIES = [(2.0, 0.5), (10.0, 4.0)]

QUANTITIES = ("vth", "id", "gm")

HEADER_KEYS = ["kind", "kit", "model", "device", "corner", "process", "temperature", "supply", "grid", "seed",
               "a_vt_mv_um", "a_beta_pct_um", "sigmas", "switch_sigma_vt_mv", "switch_geometry", "model_hash",
               "generator", "run"]


def switch_geometry(kit_module):
    """The least switch of the kit; the SKY130 nfet spreads 2.7 times wider there than its Pelgrom line."""
    return float(kit_module.SWITCH_WIDTHS[0]), float(kit_module.SWITCH_LENGTH)


def stem(model):
    return f"{model}_mismatch"


def _name(kind, geometry, pair, side):
    return f"{kind[0]}{geometry}_{pair}{side}"


def _typical(corner):
    if corner.get("process") != "tt":
        raise TableError(f"the mismatch tables are drawn at tt, not at corner {corner.get('name')!r}")
    return corner


def deck(kit_module, models, corner):
    """Every pair of every geometry at VGS = VDS = supply on shared sources, one operating point."""
    _typical(corner)
    supply = corner["vdd"]

    # Seed through .option: set rndseed in .spiceinit does not repeat the kit's agauss draws in ngspice 45.
    lines = [f"* mismatch pairs, {kit_module.NAME} {corner['name']}", f".option seed={SEED}", kit_module.mismatch_lib(),
             f".temp {corner['temp']:g}", f"vgn gn 0 {supply:g}", f"vdn dn 0 {supply:g}", f"vsp sp 0 {supply:g}"]

    # place both devices of every pair
    saves = []
    for kind in DEVICES:
        drain, gate, source = ("dn", "gn", "0") if kind == "nmos" else ("0", "0", "sp")
        for geometry, (width, length) in enumerate(GEOMETRIES):
            for pair in range(PAIRS):
                for side in "ab":
                    name = _name(kind, geometry, pair, side)
                    lines.append(kit_module.instance(name, drain, gate, source, source, models[kind], width, length))
                    saves += [kit_module.op_vector(name, models[kind], quantity) for quantity in QUANTITIES]

    # pairs of the least switch, for the spread of its threshold alone; placed last so that the draws
    # of the pairs above stay as they were
    width, length = switch_geometry(kit_module)
    for kind in DEVICES:
        drain, gate, source = ("dn", "gn", "0") if kind == "nmos" else ("0", "0", "sp")
        for pair in range(PAIRS):
            for side in "ab":
                name = _name(kind, "s", pair, side)
                lines.append(kit_module.instance(name, drain, gate, source, source, models[kind], width, length))
                saves.append(kit_module.op_vector(name, models[kind], "vth"))

    # save the operating points of every device
    lines += [".control", "set filetype=binary"]
    lines += ngspice.save_lines(saves)
    lines += ["op", "write mismatch.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read_plot(folder):
    plots = ngspice.plots(folder, "mismatch.raw")
    if len(plots) != 1:
        raise TableError(f"{folder}: mismatch.raw holds {len(plots)} plots, not the one operating point")
    return plots[0]


def _where(width, length):
    return f"W = {width:g} um, L = {length:g} um"


def collect(folder, kit_module, models, corner):
    """One table per device from the run's operating point: samples of every pair, A_VT and A_beta."""
    _typical(corner)
    folder = Path(folder)
    plot = _read_plot(folder)
    found = []
    for kind in DEVICES:
        model = models[kind]
        shape = (len(GEOMETRIES), PAIRS, 2)
        values = {quantity: np.full(shape, np.nan) for quantity in QUANTITIES}

        # gather every device of every pair
        for geometry in range(len(GEOMETRIES)):
            for pair in range(PAIRS):
                for index, side in enumerate("ab"):
                    for quantity in QUANTITIES:
                        vector = kit_module.op_vector(_name(kind, geometry, pair, side), model, quantity).lower()
                        if vector in plot and len(plot[vector]) == 1:
                            values[quantity][geometry, pair, index] = plot[vector][0]

        # take magnitudes, as the kits report PMOS quantities with either sign
        arrays = {"width": np.array([w for w, _ in GEOMETRIES]), "length": np.array([l for _, l in GEOMETRIES]),
                  **{quantity: np.abs(values[quantity]) for quantity in QUANTITIES}}
        arrays.update(_differences(arrays))
        header = {"kind": "mismatch", "kit": kit_module.NAME, "model": model, "device": kind, "corner": corner["name"],
                  "process": corner["process"], "temperature": corner["temp"], "supply": corner["vdd"],
                  "grid": {"geometries": [[w, l] for w, l in GEOMETRIES], "pairs": PAIRS},
                  "bias": {"vgs": corner["vdd"], "vds": corner["vdd"]}, "seed": SEED,
                  "model_hash": store.model_hash(kit_module.model_files()),
                  "generator": f"ken-sizer {__version__} tables", "run": str(folder)}
        where = f"{folder} ({model})"

        # spread of one switch's threshold from its pairs' differences
        thresholds = []
        for pair in range(PAIRS):
            vectors = [kit_module.op_vector(_name(kind, "s", pair, side), model, "vth").lower() for side in "ab"]
            if not all(vector in plot and len(plot[vector]) == 1 and np.isfinite(plot[vector][0]) for vector in vectors):
                raise TableError(f"{where}: switch pair {pair} has no threshold")
            thresholds.append(abs(plot[vectors[0]][0]) - abs(plot[vectors[1]][0]))
        header["switch_geometry"] = list(switch_geometry(kit_module))
        header["switch_sigma_vt_mv"] = float(np.std(thresholds, ddof=1)) / math.sqrt(2) * 1e3
        _samples(header, arrays, where)
        _distinct(arrays, where)
        header.update(_fit(arrays))
        check(header, arrays, where)
        found.append((stem(model), header, arrays))
    return found


def _differences(arrays):
    """dVT and dbeta/beta of each pair, a minus b."""
    vth, current, gm = arrays["vth"], arrays["id"], arrays["gm"]
    dvt = vth[..., 0] - vth[..., 1]

    # Take ID and gm/ID as the means of the pair, so the second-order terms of the two devices cancel.
    mean_current = current.mean(axis=-1)
    gm_id = (gm / current).mean(axis=-1)
    dbeta = (current[..., 0] - current[..., 1]) / mean_current + gm_id * dvt
    return {"dvt": dvt, "dbeta": dbeta, "gm_id": gm_id}


def _distinct(arrays, where):
    """Refuse a run in which the kit drew one value for several instances."""
    for geometry, (width, length) in enumerate(zip(arrays["width"], arrays["length"])):
        thresholds = arrays["vth"][geometry].ravel()
        count = np.unique(thresholds).size
        if count != thresholds.size:
            raise TableError(f"{where}: {count} distinct thresholds among {thresholds.size} devices at "
                             f"{_where(width, length)}; the kit drew one mismatch value for several instances")


def _fit(arrays):
    """Pelgrom coefficients per geometry, and pooled over the geometries."""
    sigmas, vt_squares, beta_squares = [], [], []
    for geometry, (width, length) in enumerate(zip(arrays["width"], arrays["length"])):
        area = math.sqrt(width * length)
        sigma_vt = float(np.std(arrays["dvt"][geometry], ddof=1))
        sigma_beta = float(np.std(arrays["dbeta"][geometry], ddof=1))
        sigmas.append({"w": float(width), "l": float(length), "sigma_vt_mv": sigma_vt * 1e3,
                       "sigma_beta_pct": sigma_beta * 100, "a_vt_mv_um": sigma_vt * 1e3 * area,
                       "a_beta_pct_um": sigma_beta * 100 * area, "gm_id": float(arrays["gm_id"][geometry].mean()),
                       "correlation": float(np.corrcoef(arrays["dvt"][geometry], arrays["dbeta"][geometry])[0, 1])})
        vt_squares.append((sigma_vt * 1e3 * area) ** 2)
        beta_squares.append((sigma_beta * 100 * area) ** 2)

    # pool over equal pair counts
    return {"a_vt_mv_um": math.sqrt(sum(vt_squares) / len(vt_squares)),
            "a_beta_pct_um": math.sqrt(sum(beta_squares) / len(beta_squares)), "sigmas": sigmas}


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _number(header, key, where, positive=True):
    value = header.get(key)
    if not _is_number(value) or value < 0 or (positive and value == 0):
        sign = "positive" if positive else "non-negative"
        raise TableError(f"{where}: header {key} is {value!r}, not a {sign} number")
    return float(value)


def _geometries(header, where):
    grid = header.get("grid")
    geometries = grid.get("geometries") if isinstance(grid, dict) else None
    pairs = grid.get("pairs") if isinstance(grid, dict) else None
    if not isinstance(geometries, list) or not geometries or not all(
            isinstance(item, list) and len(item) == 2 and all(_is_number(x) and x > 0 for x in item)
            for item in geometries):
        raise TableError(f"{where}: header grid has no list of [w, l] geometries in um")
    if isinstance(pairs, bool) or not isinstance(pairs, int) or pairs < 2:
        raise TableError(f"{where}: header grid pairs is {pairs!r}, not a count of at least 2")
    return geometries, pairs


def _samples(header, arrays, where):
    """Every sample of every pair present and finite, on the header's geometries."""
    geometries, pairs = _geometries(header, where)
    for axis, column in (("width", 0), ("length", 1)):
        stored = arrays.get(axis)
        if stored is None or np.shape(stored) != (len(geometries),) or \
                not np.allclose(stored, [item[column] for item in geometries]):
            raise TableError(f"{where}: the {axis} of the pairs differs from the header's geometries")

    for name, tail in (("vth", (2,)), ("id", (2,)), ("gm", (2,)), ("dvt", ()), ("dbeta", ()), ("gm_id", ())):
        if name not in arrays:
            raise TableError(f"{where}: no {name}")
        values = np.asarray(arrays[name], dtype=float)
        expected = (len(geometries), pairs) + tail
        if values.shape != expected:
            raise TableError(f"{where}: {name} has shape {values.shape}, the grid needs {expected} "
                             f"({pairs} pairs at each of {len(geometries)} geometries)")
        for geometry, (width, length) in enumerate(geometries):
            bad = ~np.isfinite(values[geometry])
            if bad.any():
                pair = int(np.nonzero(bad)[0][0])
                whole = pairs - int(bad.reshape(pairs, -1).any(axis=1).sum())
                raise TableError(f"{where}: {name} is not finite at pair {pair} of {_where(width, length)}; "
                                 f"{whole} of {pairs} pairs are whole")


def check(header, arrays, where):
    """Accept a mismatch table only when its header is whole and every pair of every geometry is present and finite."""
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise TableError(f"{where}: the header has no {', '.join(missing)}")
    if header["kind"] != "mismatch":
        raise TableError(f"{where}: a {header['kind']} table, not a mismatch table")
    _samples(header, arrays, where)
    _number(header, "a_vt_mv_um", where)
    _number(header, "a_beta_pct_um", where, positive=False)
    _number(header, "switch_sigma_vt_mv", where)
    _switch_width(header, where)
    if not isinstance(header["sigmas"], list) or len(header["sigmas"]) != len(header["grid"]["geometries"]):
        raise TableError(f"{where}: header sigmas does not hold one entry per geometry")


def load(folder, model):
    """Read one mismatch table and refuse a partial or garbled one."""
    header, arrays = store.load(folder, stem(model), "mismatch")
    check(header, arrays, f"{Path(folder) / stem(model)}")
    return header, arrays


def sigma_vgs(header, w, l, gm_id):
    """Sigma of the gate-voltage difference of a pair at W, L in um and gm/ID in S/A, in V."""
    for name, value in (("w", w), ("l", l), ("gm_id", gm_id)):
        if not _is_number(value) or value <= 0:
            raise TableError(f"sigma_vgs: {name} is {value!r}, not a positive number")
    where = f"mismatch table of {header.get('model', 'an unnamed model')}"
    a_vt = _number(header, "a_vt_mv_um", where) * 1e-3
    a_beta = _number(header, "a_beta_pct_um", where, positive=False) * 1e-2
    area = math.sqrt(w * l)
    return math.sqrt((a_vt / area) ** 2 + (a_beta / area / gm_id) ** 2)


def switch_sigma_vt(header, width):
    """Sigma of one switch's threshold at width um and the kit's switch length, in V."""
    if not _is_number(width) or width <= 0:
        raise TableError(f"switch_sigma_vt: width is {width!r}, not a positive number")
    where = f"mismatch table of {header.get('model', 'an unnamed model')}"
    sigma = _number(header, "switch_sigma_vt_mv", where) * 1e-3
    return sigma * math.sqrt(_switch_width(header, where) / width)


def _switch_width(header, where):
    geometry = header.get("switch_geometry")
    if not isinstance(geometry, list) or len(geometry) != 2 or not all(_is_number(x) and x > 0 for x in geometry):
        raise TableError(f"{where}: header switch_geometry is {geometry!r}, not [w, l] in um")
    return geometry[0]
