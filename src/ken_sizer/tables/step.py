# Tables step

import shutil
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from functools import partial
from pathlib import Path

from .. import __version__, files, kits
from . import corners as corner_list
from . import gmid, mismatch, ngspice, noise, store, switch, width
from .store import TableError

WORKERS = 2
FINGER_KINDS = ("gmid", "noise")
GENERATOR = f"ken-sizer {__version__} tables"


def _base(kit, model, kind, corner, model_hash, run):
    return {"kind": kind, "kit": kit, "model": model, "corner": corner["name"], "process": corner["process"],
            "temperature": corner["temp"], "supply": corner["vdd"], "model_hash": model_hash,
            "generator": GENERATOR, "run": str(run)}


def _sized(finger):
    # Pass the finger only for a finger table, so the main tables call the decks as before.
    return {} if finger is None else {"finger": finger}


def _gmid_job(kit, models, corner, run, staging, fingers, model_hash, finger=None):
    module = kits.load(kit)
    ngspice.run(run, gmid.deck(module, models, corner, **_sized(finger)), module.spiceinit())
    axes, found = gmid.collect(run, module, models, corner, **_sized(finger))
    stems = []
    for kind, arrays in found.items():
        header = _base(kit, models[kind], "gmid", corner, model_hash, run)
        header.update({"device": kind, "grid": axes, "quantities": store.QUANTITIES,
                       "points": int(arrays["id_w"].size), **fingers[kind]})
        stem = f"{models[kind]}_{corner['name']}"
        store.save(staging, stem, header, arrays)
        stems.append(stem)

    # keep the run folder small; the raw file holds every sweep
    (Path(run) / "gmid.raw").unlink()
    return stems


def _table_job(kind, kit, models, corner, run, staging, fingers, model_hash, finger=None):
    """A noise, switch or mismatch run, its tables labelled with the step's generator and finger range."""
    source = {"noise": noise, "switch": switch, "mismatch": mismatch}[kind]
    module = kits.load(kit)
    ngspice.run(run, source.deck(module, models, corner, **_sized(finger)), module.spiceinit())
    stems = []
    for stem, header, arrays in source.collect(Path(run), module, models, corner, **_sized(finger)):
        header.update({"generator": GENERATOR, "model_hash": model_hash, "run": str(run)})
        if kind == "noise":
            header.update(fingers[header["device"]])
        store.save(staging, stem, header, arrays)
        stems.append(stem)
    return stems


JOBS = {"gmid": _gmid_job, "noise": partial(_table_job, "noise"), "switch": partial(_table_job, "switch"),
        "mismatch": partial(_table_job, "mismatch")}


def build(kit, design="designs/chopamp.toml", build_root="build", workers=WORKERS,
          kinds=("gmid", "noise", "switch", "mismatch"),
          root="."):
    """Extract every table of one kit; on any failure no table of the kit is left behind."""
    module = kits.load(kit)
    models = corner_list.devices(design, kit)
    found = corner_list.corners(design, kit, root)
    model_hash = store.model_hash(module.model_files())
    folder = Path(build_root) / "tables" / kit
    staging = Path(build_root) / "tables" / f".{kit}.new"
    runs = Path(build_root) / "tables" / "runs" / kit
    typical = next(corner for corner in found if corner["name"] == "tt")
    tasks = []
    for kind in kinds:
        if kind == "mismatch":
            tasks.append((kind, typical))
        else:
            tasks += [(kind, corner) for corner in found]
    index = {"kit": kit, "generator": GENERATOR, "model_hash": model_hash, "workers": workers,
             "corners": [corner["name"] for corner in found], "models": models}
    return _extract(kit, kit, module, models, typical, tasks, (folder, staging, runs), model_hash, workers, index)


def finger_folder(finger):
    return f"finger_{finger:g}um"


def build_finger(kit, finger, design="designs/chopamp.toml", build_root="build", workers=WORKERS, corners=None,
                 root="."):
    """Extract the gm/ID and noise tables of one kit at another finger width (um) into their own folder.

    A failure removes this finger's folder alone and never touches the main tables of the kit.
    """
    module = kits.load(kit)
    finger = width.check_finger(module, finger)
    models = corner_list.devices(design, kit)
    found = corner_list.corners(design, kit, root)
    chosen = _chosen_corners(found, corners)
    model_hash = store.model_hash(module.model_files())
    name = finger_folder(finger)
    folder = Path(build_root) / "tables" / kit / name
    staging = Path(build_root) / "tables" / f".{kit}.{name}.new"
    runs = Path(build_root) / "tables" / "runs" / kit / name
    typical = next(corner for corner in found if corner["name"] == "tt")
    tasks = [(kind, corner) for kind in FINGER_KINDS for corner in chosen]
    index = {"kit": kit, "generator": GENERATOR, "model_hash": model_hash, "workers": workers,
             "finger_width_um": finger, "kinds": list(FINGER_KINDS),
             "corners": [corner["name"] for corner in chosen], "models": models}
    return _extract(kit, f"{kit} finger {finger:g} um", module, models, typical, tasks, (folder, staging, runs),
                    model_hash, workers, index, finger)


def _extract(kit, label, module, models, typical, tasks, places, model_hash, workers, index, finger=None):
    """Run the finger range at tt and then the tasks, and put the tables in place; on any failure leave none."""
    folder, staging, runs = places
    _clear(staging, runs)
    start = time.monotonic()
    try:
        # find the finger range first, because every header carries it
        fingers = _finger_range(kit, label, module, models, typical, runs / "width_tt", finger)

        # spread the runs over a pool of fixed size
        stems, times = _run_pool(kit, label, models, tasks, runs, staging, fingers, model_hash, workers, finger)
    except BaseException:
        shutil.rmtree(staging, ignore_errors=True)
        shutil.rmtree(folder, ignore_errors=True)
        raise

    elapsed = time.monotonic() - start
    index = dict(index, tables=sorted(stems), seconds=round(elapsed, 1), run_seconds=times, fingers=fingers)
    files.write_json(staging / "index.json", index)
    folder.parent.mkdir(parents=True, exist_ok=True)
    if folder.exists():
        shutil.rmtree(folder)
    staging.rename(folder)
    print(f"tables {label}: {len(stems)} tables of {len(index['corners'])} corners in {elapsed:.1f} s on {workers} workers",
          flush=True)
    return folder


def _chosen_corners(found, names):
    """The corners of the design's list that names picks, in the list's order; all of them without names."""
    if not names:
        return found
    known = [corner["name"] for corner in found]
    unknown = [name for name in names if name not in known]
    if unknown:
        raise TableError(f"unknown corner {', '.join(map(repr, unknown))}; known corners: {', '.join(known)}")
    return [corner for corner in found if corner["name"] in names]


def _finger_range(kit, label, module, models, typical, run, finger=None):
    """Range of finger widths around the tabled finger, by device kind, as the headers carry it."""
    ngspice.run(run, width.deck(module, models, typical, **_sized(finger)), module.spiceinit())
    fingers = width.collect(run, module, models, typical, **_sized(finger))
    for kind, result in fingers.items():
        print(f"tables {label}: {models[kind]} finger {result['finger_width_um']:g} um, "
              f"range {result['finger_range_um'][0]:g} to {result['finger_range_um'][1]:g} um "
              f"within {result['tolerance']:.0%}", flush=True)
    return {kind: {key: result[key] for key in ("finger_width_um", "finger_range_um", "finger_range_by_length_um")}
            for kind, result in fingers.items()}


def _run_pool(kit, label, models, tasks, runs, staging, fingers, model_hash, workers, finger=None):
    """Every (kind, corner) task in its own run folder on a pool of fixed size; the stems and seconds."""
    stems, times = [], {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for kind, corner in tasks:
            name = kind if kind == "mismatch" else f"{kind}_{corner['name']}"
            future = pool.submit(_timed, JOBS[kind], kit, models, corner, str(runs / name), str(staging), fingers,
                                 model_hash, finger)
            futures[future] = (kind, corner["name"])
        for future in as_completed(futures):
            kind, corner = futures[future]
            try:
                written, seconds = future.result()
            except BaseException:
                for other in futures:
                    other.cancel()
                raise
            stems += written
            times[f"{kind} {corner}"] = round(seconds, 1)
            print(f"tables {label}: {corner} {kind} done in {seconds:.1f} s ({len(written)} tables)", flush=True)
    return stems, times


def _clear(staging, runs):
    """Start a step with an empty staging folder and no run folders of an earlier step."""
    for path in (staging, runs):
        if path.exists():
            shutil.rmtree(path)
    staging.mkdir(parents=True)


def _timed(job, *args):
    start = time.monotonic()
    written = job(*args)
    return written, time.monotonic() - start
