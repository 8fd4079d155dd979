# Tables step

import shutil
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from functools import partial
from pathlib import Path

from .. import __version__, files, kits
from . import corners as corner_list
from . import gmid, mismatch, ngspice, noise, store, switch, width

WORKERS = 2
GENERATOR = f"ken-sizer {__version__} tables"


def _base(kit, model, kind, corner, model_hash, run):
    return {"kind": kind, "kit": kit, "model": model, "corner": corner["name"], "process": corner["process"],
            "temperature": corner["temp"], "supply": corner["vdd"], "model_hash": model_hash,
            "generator": GENERATOR, "run": str(run)}


def _gmid_job(kit, models, corner, run, staging, fingers, model_hash):
    module = kits.load(kit)
    ngspice.run(run, gmid.deck(module, models, corner), module.spiceinit())
    axes, found = gmid.collect(run, module, models, corner)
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


def _table_job(kind, kit, models, corner, run, staging, fingers, model_hash):
    """A noise, switch or mismatch run, its tables labelled with the step's generator and finger range."""
    source = {"noise": noise, "switch": switch, "mismatch": mismatch}[kind]
    module = kits.load(kit)
    ngspice.run(run, source.deck(module, models, corner), module.spiceinit())
    stems = []
    for stem, header, arrays in source.collect(Path(run), module, models, corner):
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
    for path in (staging, runs):
        if path.exists():
            shutil.rmtree(path)
    staging.mkdir(parents=True)
    start = time.monotonic()

    try:
        # find the finger range first, because every gm/ID header carries it
        typical = next(corner for corner in found if corner["name"] == "tt")
        run = runs / "width_tt"
        ngspice.run(run, width.deck(module, models, typical), module.spiceinit())
        fingers = width.collect(run, module, models, typical)
        for kind, result in fingers.items():
            print(f"tables {kit}: {models[kind]} finger {result['finger_width_um']:g} um, "
                  f"range {result['finger_range_um'][0]:g} to {result['finger_range_um'][1]:g} um "
                  f"within {result['tolerance']:.0%}", flush=True)
        fingers = {kind: {key: result[key] for key in ("finger_width_um", "finger_range_um", "finger_range_by_length_um")}
                   for kind, result in fingers.items()}

        # spread the runs over a pool of fixed size
        tasks = []
        for kind in kinds:
            if kind == "mismatch":
                tasks.append((kind, typical))
            else:
                tasks += [(kind, corner) for corner in found]
        stems, times = [], {}
        with ProcessPoolExecutor(max_workers=workers) as pool:
            futures = {}
            for kind, corner in tasks:
                name = kind if kind == "mismatch" else f"{kind}_{corner['name']}"
                future = pool.submit(_timed, JOBS[kind], kit, models, corner, str(runs / name), str(staging), fingers,
                                     model_hash)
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
                print(f"tables {kit}: {corner} {kind} done in {seconds:.1f} s ({len(written)} tables)", flush=True)
    except BaseException:
        shutil.rmtree(staging, ignore_errors=True)
        shutil.rmtree(folder, ignore_errors=True)
        raise

    elapsed = time.monotonic() - start
    index = {"kit": kit, "generator": GENERATOR, "model_hash": model_hash, "workers": workers,
             "corners": [corner["name"] for corner in found], "models": models, "tables": sorted(stems),
             "seconds": round(elapsed, 1), "run_seconds": times, "fingers": fingers}
    files.write_json(staging / "index.json", index)
    if folder.exists():
        shutil.rmtree(folder)
    staging.rename(folder)
    print(f"tables {kit}: {len(stems)} tables of {len(found)} corners in {elapsed:.1f} s on {workers} workers", flush=True)
    return folder


def _timed(job, *args):
    start = time.monotonic()
    written = job(*args)
    return written, time.monotonic() - start
