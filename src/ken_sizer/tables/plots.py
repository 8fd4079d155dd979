# Table plots

import itertools
import json
from pathlib import Path

import numpy as np

from . import store
from .gmid import falling_branch

LENGTH = 1.0
REFERENCE_GM_ID = 10.0


def _index(folder):
    path = Path(folder) / "index.json"
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise store.TableError(f"{path}: no tables index; run ken-sizer tables first") from None
    except json.JSONDecodeError as error:
        raise store.TableError(f"{path}: garbled tables index: {error}") from None


def curves(arrays, header):
    """gm/ID, ID/W and gm/gds along VGS at L = 1 um, half the supply and no body bias."""
    length = int(np.argmin(np.abs(arrays["length"] - LENGTH)))
    if abs(arrays["length"][length] - LENGTH) > 1e-9:
        raise store.TableError(f"{header['model']} at {header['corner']}: no table length of {LENGTH:g} um")
    drain = int(np.argmin(np.abs(arrays["vds"] - header["supply"] / 2)))
    current = arrays["id_w"][length, :, drain, 0]
    gm = arrays["gm_w"][length, :, drain, 0]
    gds = arrays["gds_w"][length, :, drain, 0]
    return gm / current, current, gm / gds


def current_at(arrays, header, gm_id=REFERENCE_GM_ID):
    """ID/W at one gm/ID on the top branch, where gm/ID falls with VGS."""
    ratio, current, _ = curves(arrays, header)
    start = falling_branch(ratio)
    branch, values = ratio[start:][::-1], current[start:][::-1]
    if not branch[0] <= gm_id <= branch[-1]:
        raise store.TableError(f"{header['model']} at {header['corner']}: gm/ID {gm_id:g} is off its top branch")
    return float(np.interp(gm_id, branch, values))


def distant_corners(currents):
    """The two corners whose ID/W at the reference gm/ID lie furthest apart, summed over the devices.

    currents maps each corner to {device: ID/W}.
    """
    names = sorted(currents)
    if len(names) < 2:
        raise store.TableError("fewer than two corners to choose from")
    def distance(pair):
        first, second = pair
        return sum(abs(np.log(currents[first][device] / currents[second][device])) for device in currents[first])
    return list(max(itertools.combinations(names, 2), key=distance))


def write(kit, build="build", out="docs"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(build) / "tables" / kit
    index = _index(folder)
    models, corners = index["models"], index["corners"]

    # load both devices at every corner
    tables = {}
    for corner in corners:
        for kind, model in models.items():
            tables[(corner, kind)] = store.load(folder, f"{model}_{corner}", "gmid")
    currents = {corner: {kind: current_at(tables[(corner, kind)][1], tables[(corner, kind)][0]) for kind in models}
                for corner in corners}
    chosen = ["tt"] + [corner for corner in distant_corners(currents) if corner != "tt"]

    # draw gm/ID against ID/W and gm/gds against gm/ID
    figure, axes = plt.subplots(1, 2, figsize=(11, 4.6))
    styles = {"nmos": "-", "pmos": "--"}
    colours = dict(zip(chosen, ["black", "tab:blue", "tab:red"]))
    for corner in chosen:
        for kind, model in models.items():
            header, arrays = tables[(corner, kind)]
            ratio, current, gain = curves(arrays, header)
            label = f"{model} {corner}"

            # draw the top branch only, where gm/ID falls with VGS as the lookup reads it
            start = falling_branch(ratio)
            ratio, current, gain = ratio[start:], current[start:], gain[start:]
            axes[0].semilogx(current * 1e6, ratio, styles[kind], color=colours[corner], label=label)
            axes[1].plot(ratio, gain, styles[kind], color=colours[corner], label=label)
    axes[0].set_xlabel("ID/W (A/m)")
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[1].set_xlabel("gm/ID (1/V)")
    axes[1].set_ylabel("gm/gds")
    axes[1].set_yscale("log")
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=7)
    supply = tables[("tt", "nmos")][0]["supply"]
    figure.suptitle(f"{kit}: L = {LENGTH:g} um, VDS = {supply / 2:g} V, VSB = 0, corners {', '.join(chosen)}", fontsize=10)
    figure.text(0.01, 0.01, f"Generated file: drawn by '{index['generator'].replace(' tables', '')} plot-tables' from "
                f"build/tables/{kit} (model hash {index['model_hash'][:12]}). The two corners beside tt are the "
                f"pair whose ID/W at gm/ID = {REFERENCE_GM_ID:g} lie furthest apart.", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 0.95))
    path = Path(out) / f"tables_{kit}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110, metadata={"Software": None})
    plt.close(figure)
    return path
