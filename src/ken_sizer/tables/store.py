# Table files

import hashlib
import json
import os
import tempfile
from pathlib import Path

import numpy as np

from .. import files

AXES = ["length", "vgs", "vds", "vsb"]

# per-um quantities of the gm/ID table and their units
QUANTITIES = {
    "id_w": "A/um", "gm_w": "S/um", "gds_w": "S/um", "gmb_w": "S/um",
    "cgg_w": "F/um", "cgd_w": "F/um", "cgs_w": "F/um", "cdg_w": "F/um", "vth": "V", "vdsat": "V",
}

HEADER_KEYS = ["kind", "kit", "model", "corner", "process", "temperature", "supply", "grid", "model_hash", "generator"]


class TableError(ValueError):
    pass


def model_hash(paths):
    digest = hashlib.sha256()
    for path in paths:
        try:
            digest.update(Path(path).read_bytes())
        except FileNotFoundError:
            raise TableError(f"model file {path} is missing") from None
    return digest.hexdigest()


def grid_shape(header):
    grid = header.get("grid")
    if not isinstance(grid, dict) or not all(isinstance(grid.get(axis), list) and grid[axis] for axis in AXES):
        raise TableError(f"the header's grid must list {', '.join(AXES)}, not {grid!r}")
    return tuple(len(grid[axis]) for axis in AXES)


def check_gmid(header, arrays, where):
    """Accept a gm/ID table only when it fills its grid with finite values and ID rises with VGS."""
    try:
        shape = grid_shape(header)
    except TableError as error:
        raise TableError(f"{where}: {error}") from None
    for axis in AXES:
        if not np.array_equal(np.asarray(arrays.get(axis)), np.asarray(header["grid"][axis], dtype=float)):
            raise TableError(f"{where}: the {axis} axis differs from the header's grid")
    for name in QUANTITIES:
        if name not in arrays:
            raise TableError(f"{where}: no {name}")
        values = arrays[name]
        if values.shape != shape:
            raise TableError(f"{where}: {name} holds {values.size} points, the grid {int(np.prod(shape))} {shape}")
        bad = ~np.isfinite(values)
        if bad.any():
            index = tuple(int(i[0]) for i in np.nonzero(bad))
            raise TableError(f"{where}: {name} is not finite at {_point(header, index)}")
    steps = np.diff(arrays["id_w"], axis=1)
    if (steps <= 0).any():
        index = tuple(int(i[0]) for i in np.nonzero(steps <= 0))
        raise TableError(f"{where}: ID does not rise with VGS at {_point(header, index)}")


def _point(header, index):
    grid = header["grid"]
    return ", ".join(f"{axis} = {grid[axis][i]:g}" for axis, i in zip(AXES, index))


def save(folder, stem, header, arrays):
    """Write stem.npz and stem.json through temporary files, the table first."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=f".{stem}.", suffix=".npz")
    os.close(handle)
    try:
        np.savez(temporary, **arrays)
        os.replace(temporary, folder / f"{stem}.npz")
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
    files.write_json(folder / f"{stem}.json", header)


def remove(folder, stem):
    for suffix in (".npz", ".json"):
        path = Path(folder) / f"{stem}{suffix}"
        if path.exists():
            path.unlink()


def load(folder, stem, kind=None):
    """Read one table and its header; refuse a missing, garbled or partial pair."""
    folder = Path(folder)
    where = folder / stem
    try:
        header = json.loads((folder / f"{stem}.json").read_text())
    except FileNotFoundError:
        raise TableError(f"{where}.json: no such table header; run ken-sizer tables first") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{where}.json: garbled table header: {error}") from None
    if not isinstance(header, dict):
        raise TableError(f"{where}.json: garbled table header: not an object")
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise TableError(f"{where}.json: the header has no {', '.join(missing)}")
    if kind and header["kind"] != kind:
        raise TableError(f"{where}.json: a {header['kind']} table, not a {kind} table")
    try:
        with np.load(folder / f"{stem}.npz") as stored:
            arrays = {name: stored[name] for name in stored.files}
    except FileNotFoundError:
        raise TableError(f"{where}.npz: no such table; run ken-sizer tables first") from None
    except (ValueError, OSError, EOFError) as error:
        raise TableError(f"{where}.npz: not a readable table: {error}") from None
    if header["kind"] == "gmid":
        check_gmid(header, arrays, f"{where}.npz")
    return header, arrays
