# gm/ID tables against ngspice

import json
import math
import re
import shutil
import types
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, need, without_corner

from ken_sizer import kits, lookup, sizing
from ken_sizer.tables import corners, gmid, ngspice, plots, raw, step, store, width

DESIGN = ROOT / "designs" / "chopamp.toml"
KITS = ["sky130", "sg13g2"]
CHECKED = ["tt", "sf_cold"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def corner_of(kit, name):
    return next(corner for corner in corners.corners(DESIGN, kit, ROOT) if corner["name"] == name)


def build_gmid(kit, name, folder):
    module = kits.load(kit)
    models = corners.devices(DESIGN, kit)
    corner = corner_of(kit, name)
    ngspice.run(folder, gmid.deck(module, models, corner), module.spiceinit())
    axes, found = gmid.collect(folder, module, models, corner)
    devices = {}
    for kind, arrays in found.items():
        header = {"kind": "gmid", "kit": kit, "model": models[kind], "corner": name, "grid": axes}
        devices[kind] = lookup.Device.from_arrays(header, arrays)
    print(f"built the gm/ID tables of {kit} at {name}")
    return devices


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    need("ngspice")
    jobs = [(kit, name) for kit in KITS for name in CHECKED]
    folder = tmp_path_factory.mktemp("tables")
    with ThreadPoolExecutor(max_workers=2) as pool:
        built = pool.map(lambda job: build_gmid(*job, folder / f"{job[0]}_{job[1]}"), jobs)
        return dict(zip(jobs, built))


# points between grid lines of VGS, VDS and VSB: near threshold, and in strong inversion near the knee
OFF_GRID = {"sky130": [(0.7137, 0.3371, 0.1337), (1.0637, 0.1837, 0.3737)],
            "sg13g2": [(0.5637, 0.3371, 0.1337), (0.7637, 0.1837, 0.3137)]}
PRINTED = ("id", "gm", "gds", "cgg")


def direct_ops(kit, name, folder):
    """Both devices at every off-grid point, each biased alone by its own sources, in one run."""
    module = kits.load(kit)
    models = corners.devices(DESIGN, kit)
    corner = corner_of(kit, name)
    lines = [f"* direct operating points, {kit} {name}", module.corner_lib(corner["process"]),
             f".temp {corner['temp']:g}"]
    prints = []
    for kind, model in models.items():
        sign = 1 if kind == "nmos" else -1
        for point, (vgs, vds, vsb) in enumerate(OFF_GRID[kit]):
            device = f"{kind[0]}{point}"
            lines += [f"vg{device} g{device} 0 {sign * vgs:g}", f"vd{device} d{device} 0 {sign * vds:g}",
                      f"vb{device} b{device} 0 {-sign * vsb:g}",
                      module.instance(device, f"d{device}", f"g{device}", "0", f"b{device}", model,
                                      module.FINGER_WIDTH, 1.0)]
            prints += [module.op_vector(device, model, quantity) for quantity in PRINTED]
    lines += [".control", "op"] + [f"print {vector}" for vector in prints] + [".endc", ".end"]
    text = ngspice.run(folder, "\n".join(lines) + "\n", module.spiceinit())
    values = {}
    for kind, model in models.items():
        for point in range(len(OFF_GRID[kit])):
            for quantity in PRINTED:
                vector = re.escape(module.op_vector(f"{kind[0]}{point}", model, quantity).lower())
                match = re.search(rf"(?mi)^{vector}\s*=\s*({NUMBER})", text)
                assert match, f"the direct operating point printed no {quantity} of {kind} point {point}"
                values[(kind, point, quantity)] = abs(float(match.group(1)))
    print(f"ran the direct operating points of {kit} at {name}")
    return values


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    need("ngspice")
    jobs = [(kit, name) for kit in KITS for name in CHECKED]
    folder = tmp_path_factory.mktemp("direct")
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(jobs, pool.map(lambda job: direct_ops(*job, folder / f"{job[0]}_{job[1]}"), jobs)))


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("name", CHECKED)
@pytest.mark.parametrize("point", [0, 1])
def test_table_point_against_direct_op(tables, direct, kit, kind, name, point):
    vgs, vds, vsb = OFF_GRID[kit][point]
    device = tables[(kit, name)][kind]
    module = kits.load(kit)
    for quantity, stored in zip(PRINTED, ("id_w", "gm_w", "gds_w", "cgg_w")):
        table = device.at(stored, 1.0, vgs=vgs, vds=vds, vsb=vsb) * module.FINGER_WIDTH
        measured = direct[(kit, name)][(kind, point, quantity)]
        error = table / measured - 1
        print(f"{kit} {kind} {name} VGS {vgs:g} V: {quantity} table {table:.4e}, direct {measured:.4e}, error {error:+.2%}")
        assert abs(error) <= 0.02, f"{quantity} of the table is {error:+.2%} off the direct operating point"


# the block at sf and -40 C


def solve(function, low, high, count=60):
    """Bisection of a function that changes sign between low and high."""
    f_low = function(low)
    assert f_low * function(high) < 0, "no sign change between the ends"
    for _ in range(count):
        middle = (low + high) / 2
        f_middle = function(middle)
        if f_low * f_middle <= 0:
            high = middle
        else:
            low, f_low = middle, f_middle
    return (low + high) / 2


def headroom_from_tables(nmos, pmos, vdd, vcm, iref, block):
    """Tail VSD and pair VSG of the block from the tables, with the tail current at the VSD it gets.

    block maps the roles bias, tail, pair and mirror to (W, L) in um.
    """
    def current(device, size, vgs, vds):
        return device.at("id_w", size[1], vgs=vgs, vds=vds) * size[0]

    bias_vsg = solve(lambda v: current(pmos, block["bias"], v, v) - iref, 0.3, vdd)

    def mismatch_of_tail(tail_node):
        tail_current = current(pmos, block["tail"], bias_vsg, vdd - tail_node)
        half = tail_current / 2
        mirror_vgs = solve(lambda v: current(nmos, block["mirror"], v, v) - half, 0.2, vdd)
        pair_vsg = solve(lambda v: current(pmos, block["pair"], v, tail_node - mirror_vgs) - half, 0.2, vdd)
        return vcm + pair_vsg - tail_node

    tail_node = solve(mismatch_of_tail, vcm + 0.5, vdd - 0.025)
    return vdd - tail_node, tail_node - vcm


def test_block_headroom_at_sf_cold(tables, drawn_once, tmp_path):
    corner = corner_of("sky130", "sf_cold")
    vdd, vcm, iref = corner["vdd"], 0.3 * corner["vdd"], 3e-6
    drawn = json.loads((Path(drawn_once) / "sky130" / "sizing.json").read_text())["devices"]
    block = {role: (size["w"], size["l"]) for role, size in sizing.role_sizes(drawn).items()}
    tail_vsd, pair_vsg = headroom_from_tables(tables[("sky130", "sf_cold")]["nmos"],
                                              tables[("sky130", "sf_cold")]["pmos"], vdd, vcm, iref, block)

    # operating point of the block on its schematic, phases held, loop closed
    bench = without_corner((Path(drawn_once) / "xschem" / "sky130" / "tb_op.spice").read_text())
    bench = re.sub(r"(?s)\.control.*?\.endc", ".control\nop\nprint v(xdut.tail) v(xdut.g1) v(vdd)\n.endc", bench)
    bench = bench.replace(".param hold=0", ".param hold=1")
    module = kits.load("sky130")
    deck = "* block operating point at sf and -40 C\n" + module.corner_lib("sf") + "\n.temp -40\n" + bench
    text = ngspice.run(tmp_path, deck, module.spiceinit())
    printed = {name.lower(): float(value) for name, value in re.findall(rf"(?m)^(v\([\w.]+\))\s*=\s*({NUMBER})", text)}
    assert {"v(xdut.tail)", "v(xdut.g1)", "v(vdd)"} <= set(printed), f"the block run printed {sorted(printed)}"
    block_vsd = printed["v(vdd)"] - printed["v(xdut.tail)"]
    block_vsg = printed["v(xdut.tail)"] - printed["v(xdut.g1)"]
    print(f"sf -40 C: tail VSD {tail_vsd * 1e3:.1f} mV from the tables, {block_vsd * 1e3:.1f} mV on the schematic")
    print(f"sf -40 C: pair VSG {pair_vsg * 1e3:.1f} mV from the tables, {block_vsg * 1e3:.1f} mV on the schematic")
    assert abs(tail_vsd - block_vsd) <= 0.010
    assert abs(pair_vsg - block_vsg) <= 0.010


# finger range

def test_finger_range_stops_just_past_the_tolerance():
    widths = [1.0, 2.0, 4.0, 5.0, 6.0, 8.0]
    assert width.finger_range(widths, [0.03, 0.02, 0.019, 0.0, 0.0201, 0.0], 3) == [2.0, 5.0]
    assert width.finger_range(widths, [0.0, 0.0201, 0.01, 0.0, 0.02, 0.03], 3) == [4.0, 6.0]
    print("the finger range keeps 2.0 % and stops at 2.01 %, on both sides")


def test_finger_spread_takes_the_worst_target():
    widths = [2.0, 4.0]
    currents = [np.array([2.0, 4.0]), np.array([4.0 * 1.01, 8.0 * 0.97])]
    assert width.spread(widths, currents, 0)[1] == pytest.approx(0.03)
    currents = [np.array([2.0, 4.0]), np.array([4.0 * 0.97, 8.0 * 1.01])]
    assert width.spread(widths, currents, 0)[1] == pytest.approx(0.03)
    print("the spread is the worst gm/ID target in either order")


def test_falling_branch_skips_the_hump():
    hump = np.array([25.0, 20.0, 14.0, 15.0, 15.2, 13.0, 9.0, 5.0])
    assert gmid.falling_branch(hump) == 4
    assert gmid.falling_branch(np.array([25.0, 20.0, 10.0])) == 0
    print("the gm/ID branch starts after the last rise")


# bad input

def test_unknown_kit_fails():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        step.build("nokit", DESIGN, "unused", root=ROOT)
    print("an unknown kit is refused by name")


def fake_kit(kit, **changes):
    module = kits.load(kit)
    copy = types.SimpleNamespace(**{name: getattr(module, name) for name in dir(module) if not name.startswith("__")})
    for name, value in changes.items():
        setattr(copy, name, value)
    return copy


@pytest.mark.parametrize("lengths, edge", [([0.1, 1.0], "0.1 um"), ([1.0, 9.0], "9 um")])
def test_length_outside_the_kit_fails(lengths, edge):
    module = fake_kit("sky130", TABLE_LENGTHS=lengths)
    with pytest.raises(store.TableError, match=f"length {edge} is outside"):
        gmid.grid(module, 1.62)
    print(f"table lengths {lengths} are refused")


def table_pair(tmp_path):
    axes = {"length": [1.0, 2.0], "vgs": [0.0, 0.5, 1.0], "vds": [0.1, 0.5], "vsb": [0.0]}
    shape = (2, 3, 2, 1)
    arrays = {axis: np.array(values) for axis, values in axes.items()}
    rising = np.broadcast_to(np.array([1e-9, 1e-6, 1e-5])[None, :, None, None], shape).copy()
    for name in store.QUANTITIES:
        arrays[name] = rising.copy() if name == "id_w" else np.full(shape, 1e-3)
    header = {key: "x" for key in store.HEADER_KEYS}
    header.update({"kind": "gmid", "grid": axes})
    return header, arrays


def test_saved_table_reads_back(tmp_path):
    header, arrays = table_pair(tmp_path)
    store.save(tmp_path, "t", header, arrays)
    loaded, back = store.load(tmp_path, "t", "gmid")
    assert np.array_equal(back["id_w"], arrays["id_w"])
    print("a table reads back as written")


@pytest.mark.parametrize("fault, message", [
    ("nan", "gm_w is not finite at length = 2, vgs = 0.5"),
    ("falling", "ID does not rise with VGS at length = 1, vgs = 0.5"),
    ("short", "id_w holds 11 points, the grid 12"),
    ("grid", "the header's grid must list"),
])
def test_bad_table_fails(tmp_path, fault, message):
    header, arrays = table_pair(tmp_path)
    if fault == "nan":
        arrays["gm_w"][1, 1, 0, 0] = np.nan
    if fault == "falling":
        arrays["id_w"][0, 2, 1, 0] = 1e-7
    if fault == "short":
        arrays["id_w"] = arrays["id_w"].reshape(-1)[:-1]
    if fault == "grid":
        header["grid"] = {"length": [1.0]}
    with pytest.raises(store.TableError, match=re.escape(message)):
        store.check_gmid(header, arrays, "case")
    print(f"a table with {fault} is refused: {message}")


def test_garbled_header_fails(tmp_path):
    header, arrays = table_pair(tmp_path)
    store.save(tmp_path, "t", header, arrays)
    (tmp_path / "t.json").write_text('{"kind": "gmid", "kit": ')
    with pytest.raises(store.TableError, match="garbled table header"):
        store.load(tmp_path, "t", "gmid")
    print("a garbled header is refused")


def test_ngspice_error_fails_naming_the_folder(tmp_path):
    need("ngspice")
    module = kits.load("sg13g2")
    deck = "* broken deck\nx1 d g 0 0 no_such_model w=1u l=1u\nvd d 0 1\nvg g 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(store.TableError, match=re.escape(str(tmp_path))):
        ngspice.run(tmp_path, deck, module.spiceinit())
    print("an ngspice run that prints an error fails with its folder named")


def test_cut_off_raw_fails(tmp_path):
    need("ngspice")
    module = kits.load("sg13g2")
    models = corners.devices(DESIGN, "sg13g2")
    corner = corner_of("sg13g2", "tt")
    ngspice.run(tmp_path, gmid.deck(module, models, corner), module.spiceinit())
    data = (tmp_path / "gmid.raw").read_bytes()

    # keep the first sweeps only, as a run that stopped early leaves them
    starts = [match.start() for match in re.finditer(rb"Title:", data)]
    (tmp_path / "gmid.raw").write_bytes(data[:starts[5]])
    needs = len(gmid.vds_axis(corner["vdd"], gmid.vds_steps(module))) * len(module.TABLE_VSB)
    with pytest.raises(store.TableError, match=f"5 sweeps in gmid.raw, the grid needs {needs}; the run stopped early"):
        gmid.collect(tmp_path, module, models, corner)

    # cut the last sweep in half
    (tmp_path / "gmid.raw").write_bytes(data[:starts[5] - 1000])
    with pytest.raises(store.TableError, match="fewer than its 109 points"):
        gmid.collect(tmp_path, module, models, corner)
    print("a raw file cut short or cut off is refused")


def test_failed_run_leaves_no_table(tmp_path, monkeypatch):
    need("ngspice")
    build = tmp_path / "build"
    kept = build / "tables" / "sg13g2"
    kept.mkdir(parents=True)
    (kept / "old.json").write_text("{}")
    listed = corners.corners(DESIGN, "sg13g2", ROOT)[:2]
    monkeypatch.setattr(corners, "corners", lambda *args: listed)
    deck = gmid.deck

    def broken(module, models, corner):
        text = deck(module, models, corner)
        return text.replace(".control", "xbad d g 0 0 no_such_model w=1u l=1u\n.control") if corner["name"] == "ss_hot" else text

    monkeypatch.setattr(gmid, "deck", broken)
    with pytest.raises(store.TableError, match=r"ngspice failed in .*gmid_ss_hot"):
        step.build("sg13g2", DESIGN, build, kinds=("gmid",), root=ROOT)
    assert not kept.exists() and not (build / "tables" / ".sg13g2.new").exists()
    assert (build / "tables" / "runs" / "sg13g2" / "gmid_ss_hot" / "run.log").exists()
    print("a failed run leaves no table of the kit, and its folder stays for reading")


# corners

def write_design(folder, crossings, kit="sky130", limits_kit="sky130"):
    limits = folder / "limits.toml"
    limits.write_text(f'kit = "{limits_kit}"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.62\ntemp = 27\n'
                      f'[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.7\ntemp = 125\n')
    design = folder / "design.toml"
    listed = ", ".join(f'"{name}"' for name in crossings)
    design.write_text(f'crossings = [{listed}]\n[{kit}]\nlimits = "limits.toml"\nnmos = "n"\npmos = "p"\n')
    return design


def test_crossings_follow_the_locked_corners(tmp_path):
    design = write_design(tmp_path, ["sf_cold", "ff_hot"])
    found = corners.corners(design, "sky130", tmp_path)
    assert [corner["name"] for corner in found] == ["tt", "ss_hot", "sf_cold", "ff_hot"]
    assert found[2] == {"name": "sf_cold", "process": "sf", "temp": -40.0, "vdd": 1.62, "cap": "nominal"}
    print("crossings come after the locked corners, at the least supply of the limits file")


@pytest.mark.parametrize("crossings, message", [
    (["sf_warm"], "crossing 'sf_warm' is not a process"),
    (["xx_cold"], "crossing 'xx_cold' is not a process"),
    (["ss_hot_again"], "is not a process"),
])
def test_bad_crossing_fails(tmp_path, crossings, message):
    design = write_design(tmp_path, crossings)
    with pytest.raises(store.TableError, match=re.escape(message)):
        corners.corners(design, "sky130", tmp_path)
    print(f"crossings {crossings} are refused")


def test_limits_of_another_kit_fail(tmp_path):
    design = write_design(tmp_path, [], limits_kit="ihp-sg13g2")
    with pytest.raises(store.TableError, match="a limits file of kit 'ihp-sg13g2', not sky130"):
        corners.corners(design, "sky130", tmp_path)
    print("a limits file of the other kit is refused")


def test_missing_section_fails(tmp_path):
    design = write_design(tmp_path, [], kit="sky130")
    with pytest.raises(store.TableError, match=r"no section \[sg13g2\]"):
        corners.devices(design, "sg13g2")
    print("a design description without the kit's section is refused")


# plots

def test_distant_corners_in_both_orders():
    near = {"tt": {"nmos": 1.0, "pmos": 1.0}, "ss_cold": {"nmos": 0.5, "pmos": 0.6}, "ff_hot": {"nmos": 1.9, "pmos": 1.7}}
    assert sorted(plots.distant_corners(near)) == ["ff_hot", "ss_cold"]
    swapped = {"tt": {"nmos": 1.0, "pmos": 1.0}, "ss_cold": {"nmos": 1.9, "pmos": 1.7}, "ff_hot": {"nmos": 0.5, "pmos": 0.6}}
    assert sorted(plots.distant_corners(swapped)) == ["ff_hot", "ss_cold"]
    with pytest.raises(store.TableError, match="fewer than two corners"):
        plots.distant_corners({"tt": {"nmos": 1.0}})
    print("the two most distant corners are found whichever way round")


def test_plot_needs_an_index(tmp_path):
    with pytest.raises(store.TableError, match="no tables index"):
        plots.write("sky130", tmp_path, tmp_path)
    (tmp_path / "tables" / "sky130").mkdir(parents=True)
    (tmp_path / "tables" / "sky130" / "index.json").write_text("{")
    with pytest.raises(store.TableError, match="garbled tables index"):
        plots.write("sky130", tmp_path, tmp_path)
    print("a plot without a readable index is refused")


# VDS grids of both kits

def test_vds_grid_of_each_kit():
    sky130 = gmid.grid(kits.load("sky130"), 1.62)["vds"]
    sg13g2 = gmid.grid(kits.load("sg13g2"), 1.08)["vds"]
    print(f"sky130 VDS points {sky130[:3]} ..., sg13g2 {sg13g2[:11]} ...")
    assert sky130[:17] == [round(0.025 * step, 6) for step in range(1, 17)] + [0.5]
    assert sky130[-1] == 1.62 and len(sky130) == 29
    assert sg13g2[:10] == [round(0.005 * step, 6) for step in range(1, 11)]
    assert sg13g2[10:24] == [round(0.05 + 0.025 * step, 6) for step in range(1, 15)]
    assert sg13g2[24:] == [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.08]
