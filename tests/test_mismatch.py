# Mismatch tables

import json
import math
import time

import numpy as np
import pytest

from conftest import ROOT, need
from ken_sizer import kits
from ken_sizer.tables import corners, mismatch, ngspice, raw, store
from ken_sizer.tables.store import TableError

DESIGN = ROOT / "designs" / "chopamp.toml"
KITS = ["sky130", "sg13g2"]
TOLERANCE = 0.15

# reference pairs at a third geometry, with their own seed and currents near gm/ID 10 on both kits
REFERENCE_W, REFERENCE_L = 4.0, 1.0
REFERENCE_SEED = 7
CURRENTS = {"nmos": 20e-6, "pmos": 5e-6}


def _setting(kit):
    module = kits.load(kit)
    models = corners.devices(DESIGN, kit)
    typical = next(corner for corner in corners.corners(DESIGN, kit, ROOT) if corner["name"] == "tt")
    return module, models, typical


def _run_deck(kit, folder):
    module, models, typical = _setting(kit)
    start = time.monotonic()
    ngspice.run(folder, mismatch.deck(module, models, typical), module.spiceinit())
    seconds = time.monotonic() - start
    found = mismatch.collect(folder, module, models, typical)
    print(f"{kit}: mismatch deck ran in {seconds:.1f} s on one core")
    for _, header, _ in found:
        print(f"{kit}: {header['model']} A_VT {header['a_vt_mv_um']:.3f} mV um, "
              f"A_beta {header['a_beta_pct_um']:.3f} % um")
    return found


@pytest.fixture(scope="module", params=KITS)
def tables(request, tmp_path_factory):
    need("ngspice")
    kit = request.param
    folder = tmp_path_factory.mktemp(f"mismatch_{kit}")
    print(f"{kit}: running the mismatch deck")
    found = _run_deck(kit, folder / "run")
    for stem, header, arrays in found:
        store.save(folder / "tables", stem, header, arrays)
    return kit, folder, found


def _reference_deck(module, models, corner):
    """Diode-connected pairs at the third geometry, each device fed by its own current source."""
    lines = [f"* reference pairs at {REFERENCE_W:g}/{REFERENCE_L:g}", f".option seed={REFERENCE_SEED}",
             module.mismatch_lib(), f".temp {corner['temp']:g}", f"vdd vdd 0 {corner['vdd']:g}"]
    saves = []
    for kind in mismatch.DEVICES:
        for pair in range(mismatch.PAIRS):
            for side in "ab":
                node = f"{kind[0]}{pair}{side}"
                if kind == "nmos":
                    lines += [module.instance(node, node, node, "0", "0", models[kind], REFERENCE_W, REFERENCE_L),
                              f"i{node} vdd {node} {CURRENTS[kind]:g}"]
                else:
                    lines += [module.instance(node, node, node, "vdd", "vdd", models[kind], REFERENCE_W, REFERENCE_L),
                              f"i{node} {node} 0 {CURRENTS[kind]:g}"]
                saves += [f"v({node})"] + [module.op_vector(node, models[kind], q) for q in ("vth", "id", "gm")]
    lines += [".control", "set filetype=binary"]
    lines += ngspice.save_lines(saves)
    lines += ["op", "write reference.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _node(plot, node):
    if f"v({node})" not in plot:
        raise AssertionError(f"reference.raw has no voltage of {node}")
    return plot[f"v({node})"][0]


@pytest.fixture(scope="module")
def reference(tables, tmp_path_factory):
    kit = tables[0]
    module, models, typical = _setting(kit)
    run = tmp_path_factory.mktemp(f"reference_{kit}")
    print(f"{kit}: {mismatch.PAIRS} reference pairs of each device at W = {REFERENCE_W:g} um, "
          f"L = {REFERENCE_L:g} um, seed {REFERENCE_SEED}")
    ngspice.run(run, _reference_deck(module, models, typical), module.spiceinit())
    return raw.read(run / "reference.raw")[0]


@pytest.mark.parametrize("kind", mismatch.DEVICES)
def test_a_vt_against_separate_monte_carlo(tables, reference, kind):
    kit, folder, found = tables
    module, models, typical = _setting(kit)
    header = next(header for _, header, _ in found if header["device"] == kind)
    assert [REFERENCE_W, REFERENCE_L] not in header["grid"]["geometries"]

    # gather the differences of each pair
    vgs, vth, gm_id = [], [], []
    for pair in range(mismatch.PAIRS):
        sides = []
        for side in "ab":
            node = f"{kind[0]}{pair}{side}"
            voltage = _node(reference, node)
            gate = voltage if kind == "nmos" else typical["vdd"] - voltage
            values = {q: abs(reference[module.op_vector(node, models[kind], q).lower()][0])
                      for q in ("vth", "id", "gm")}
            sides.append((gate, values))
        vgs.append(sides[0][0] - sides[1][0])
        vth.append(sides[0][1]["vth"] - sides[1][1]["vth"])
        gm_id += [values["gm"] / values["id"] for _, values in sides]
    spread_vgs, spread_vth = np.std(vgs, ddof=1), np.std(vth, ddof=1)

    # compare with the table
    predicted_vgs = mismatch.sigma_vgs(header, REFERENCE_W, REFERENCE_L, float(np.mean(gm_id)))
    predicted_vth = header["a_vt_mv_um"] * 1e-3 / math.sqrt(REFERENCE_W * REFERENCE_L)
    print(f"{kit} {kind}: gm/ID {np.mean(gm_id):.1f}, sigma dVGS {spread_vgs * 1e3:.3f} mV against "
          f"{predicted_vgs * 1e3:.3f} mV ({spread_vgs / predicted_vgs - 1:+.1%}), sigma dVT {spread_vth * 1e3:.3f} mV "
          f"against {predicted_vth * 1e3:.3f} mV ({spread_vth / predicted_vth - 1:+.1%})")
    assert abs(spread_vgs / predicted_vgs - 1) <= TOLERANCE
    assert abs(spread_vth / predicted_vth - 1) <= TOLERANCE


def test_same_seed_repeats(tables, tmp_path_factory):
    kit, folder, found = tables
    print(f"{kit}: running the mismatch deck a second time with seed {mismatch.SEED}")
    again = _run_deck(kit, tmp_path_factory.mktemp(f"repeat_{kit}") / "run")
    for (stem, header, arrays), (other_stem, other_header, other_arrays) in zip(found, again):
        assert stem == other_stem
        assert header["a_vt_mv_um"] == other_header["a_vt_mv_um"]
        assert header["a_beta_pct_um"] == other_header["a_beta_pct_um"]
        assert np.array_equal(arrays["vth"], other_arrays["vth"])


def test_distinct_draws_per_instance(tables):
    kit, folder, found = tables
    for _, header, arrays in found:
        print(f"{kit}: {header['model']} has {np.unique(arrays['vth']).size} distinct thresholds "
              f"among {arrays['vth'].size} devices")
        assert np.unique(arrays["vth"]).size == arrays["vth"].size
        for entry in header["sigmas"]:
            assert entry["sigma_vt_mv"] > 0


def test_table_reads_back(tables):
    kit, folder, found = tables
    for stem, header, arrays in found:
        loaded, stored = mismatch.load(folder / "tables", header["model"])
        assert loaded["kind"] == "mismatch" and loaded["corner"] == "tt" and loaded["process"] == "tt"
        assert loaded["grid"] == {"geometries": [list(g) for g in mismatch.GEOMETRIES], "pairs": 200}
        assert loaded["seed"] == mismatch.SEED and loaded["run"].endswith("run")
        assert np.array_equal(stored["dvt"], arrays["dvt"])


# failing runs and files

def _write_ascii_raw(path, plot):
    names = [name for name in plot if name != "name"]
    lines = ["Title: edited", "Date: none", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", "0"] + [f"\t{float(plot[name][0])!r}" for name in names]
    path.write_text("\n".join(lines) + "\n")


def _edited_run(tables, tmp_path, edit):
    kit, folder, found = tables
    module, models, typical = _setting(kit)
    plot = raw.read(found[0][1]["run"] + "/mismatch.raw")[0]
    edit(plot, module, models)
    run = tmp_path / "run"
    run.mkdir()
    _write_ascii_raw(run / "mismatch.raw", plot)
    return run, module, models, typical


def test_run_with_a_pair_missing_fails(tables, tmp_path):
    def drop(plot, module, models):
        del plot[module.op_vector("n1_199b", models["nmos"], "vth").lower()]
    run, module, models, typical = _edited_run(tables, tmp_path, drop)
    with pytest.raises(TableError, match=r"(?s)run.*not finite at pair 199 of W = 10 um, L = 4 um; 199 of 200"):
        mismatch.collect(run, module, models, typical)


def test_run_with_a_nan_fails(tables, tmp_path):
    def spoil(plot, module, models):
        plot[module.op_vector("p0_3a", models["pmos"], "id").lower()][0] = float("nan")
    run, module, models, typical = _edited_run(tables, tmp_path, spoil)
    with pytest.raises(TableError, match=r"run.*id is not finite at pair 3 of W = 2 um"):
        mismatch.collect(run, module, models, typical)


def test_run_with_one_draw_for_two_instances_fails(tables, tmp_path):
    def repeat(plot, module, models):
        first = module.op_vector("n0_0a", models["nmos"], "vth").lower()
        plot[module.op_vector("n0_5b", models["nmos"], "vth").lower()][0] = plot[first][0]
    run, module, models, typical = _edited_run(tables, tmp_path, repeat)
    with pytest.raises(TableError, match=r"run.*399 distinct thresholds among 400 devices at W = 2 um"):
        mismatch.collect(run, module, models, typical)


def test_run_without_raw_file_fails(tmp_path):
    module, models, typical = _setting("sg13g2")
    with pytest.raises(TableError, match=f"no mismatch.raw in {tmp_path}"):
        mismatch.collect(tmp_path, module, models, typical)


def test_deck_with_an_error_fails_naming_the_folder(tmp_path):
    need("ngspice")
    module, models, typical = _setting("sg13g2")
    broken = mismatch.deck(module, {"nmos": "nokit_nmos", "pmos": models["pmos"]}, typical)
    print("running a deck with an unknown device model")
    with pytest.raises(TableError, match=f"ngspice failed in {tmp_path / 'run'}"):
        ngspice.run(tmp_path / "run", broken, module.spiceinit())


def test_deck_refuses_a_corner_other_than_tt():
    module, models, typical = _setting("sky130")
    with pytest.raises(TableError, match="drawn at tt, not at corner 'ss_hot'"):
        mismatch.deck(module, models, dict(typical, name="ss_hot", process="ss"))


def _saved(tables, tmp_path, edit_header=None, edit_arrays=None):
    kit, folder, found = tables
    stem, header, arrays = found[0]
    header, arrays = json.loads(json.dumps(header)), dict(arrays)
    if edit_header:
        edit_header(header)
    if edit_arrays:
        edit_arrays(arrays)
    store.save(tmp_path, stem, header, arrays)
    return header["model"]


def test_file_with_a_pair_missing_fails(tables, tmp_path):
    def drop(arrays):
        arrays["dvt"] = arrays["dvt"][:, :-1]
    model = _saved(tables, tmp_path, edit_arrays=drop)
    with pytest.raises(TableError, match=r"dvt has shape \(2, 199\), the grid needs \(2, 200\)"):
        mismatch.load(tmp_path, model)


def test_file_with_a_nan_fails(tables, tmp_path):
    def spoil(arrays):
        arrays["dbeta"] = arrays["dbeta"].copy()
        arrays["dbeta"][1, 42] = np.nan
    model = _saved(tables, tmp_path, edit_arrays=spoil)
    with pytest.raises(TableError, match="dbeta is not finite at pair 42 of W = 10 um, L = 4 um"):
        mismatch.load(tmp_path, model)


def test_file_with_a_garbled_header_fails(tables, tmp_path):
    model = _saved(tables, tmp_path)
    (tmp_path / f"{model}_mismatch.json").write_text('{"kind": "mismatch", "kit": ')
    with pytest.raises(TableError, match="garbled table header"):
        mismatch.load(tmp_path, model)


@pytest.mark.parametrize("key, value, message", [
    ("a_vt_mv_um", "five", "header a_vt_mv_um is 'five', not a positive number"),
    ("a_vt_mv_um", 0.0, "header a_vt_mv_um is 0.0, not a positive number"),
    ("a_beta_pct_um", -0.1, "header a_beta_pct_um is -0.1, not a non-negative number"),
    ("grid", {"geometries": [[2.0, 0.5]], "pairs": 200}, "the width of the pairs differs"),
    ("grid", {"pairs": 200}, "no list of \\[w, l\\] geometries"),
    ("kind", "noise", "a noise table, not a mismatch table"),
    ("switch_sigma_vt_mv", 0.0, "header switch_sigma_vt_mv is 0.0, not a positive number"),
    ("switch_geometry", [0.42], "header switch_geometry is \\[0.42\\], not \\[w, l\\] in um"),
])
def test_file_with_a_wrong_header_value_fails(tables, tmp_path, key, value, message):
    model = _saved(tables, tmp_path, edit_header=lambda header: header.update({key: value}))
    with pytest.raises(TableError, match=message):
        mismatch.load(tmp_path, model)


def test_file_without_seed_fails(tables, tmp_path):
    model = _saved(tables, tmp_path, edit_header=lambda header: header.pop("seed"))
    with pytest.raises(TableError, match="the header has no seed"):
        mismatch.load(tmp_path, model)


# predicted gate-voltage spread

HEADER = {"model": "example", "a_vt_mv_um": 5.0, "a_beta_pct_um": 1.0}


def test_sigma_vgs_by_hand():
    # check 2.5 mV of dVT and 0.5 % of dbeta/beta at 4 um2, the latter 1 mV at gm/ID 5
    assert mismatch.sigma_vgs(HEADER, 4.0, 1.0, 5.0) == pytest.approx(math.sqrt(2.5e-3 ** 2 + 1e-3 ** 2), rel=1e-12)
    assert mismatch.sigma_vgs(dict(HEADER, a_beta_pct_um=0.0), 4.0, 1.0, 5.0) == pytest.approx(2.5e-3, rel=1e-12)


@pytest.mark.parametrize("w, l, gm_id, name", [(0.0, 1.0, 10.0, "w"), (1.0, -1.0, 10.0, "l"),
                                               (1.0, 1.0, float("nan"), "gm_id"), (1.0, 1.0, "10", "gm_id")])
def test_sigma_vgs_refuses_bad_arguments(w, l, gm_id, name):
    with pytest.raises(TableError, match=f"sigma_vgs: {name} is"):
        mismatch.sigma_vgs(HEADER, w, l, gm_id)


def test_sigma_vgs_refuses_a_header_without_a_vt():
    with pytest.raises(TableError, match="mismatch table of example: header a_vt_mv_um is None"):
        mismatch.sigma_vgs({"model": "example", "a_beta_pct_um": 1.0}, 4.0, 1.0, 10.0)


def test_switch_sigma_by_hand_and_refusals():
    header = {"model": "m", "switch_sigma_vt_mv": 50.0, "switch_geometry": [0.42, 0.15]}
    found = mismatch.switch_sigma_vt(header, 1.68)
    print(f"switch sigma at 1.68 um: {found * 1e3:.2f} mV, by hand 25.00 mV")
    assert found == pytest.approx(25e-3, rel=1e-12)
    for width in (0.0, -1.0, float("nan")):
        with pytest.raises(TableError, match="width is"):
            mismatch.switch_sigma_vt(header, width)
    with pytest.raises(TableError, match="switch_sigma_vt_mv is None"):
        mismatch.switch_sigma_vt({"model": "m", "switch_geometry": [0.42, 0.15]}, 1.0)
    with pytest.raises(TableError, match="switch_geometry is"):
        mismatch.switch_sigma_vt({"model": "m", "switch_sigma_vt_mv": 50.0, "switch_geometry": [0.42]}, 1.0)


def test_switch_sigma_from_its_own_pairs(tables):
    # the least switch is drawn apart from the Pelgrom fit, which reads the SKY130 nfet 2.7 times low there
    kit, _, found = tables
    module = kits.load(kit)
    for _, header, _ in found:
        width, length = header["switch_geometry"]
        line = header["a_vt_mv_um"] / math.sqrt(width * length)
        print(f"{kit}: {header['model']} least switch {width:g}/{length:g} um: sigma VT {header['switch_sigma_vt_mv']:.1f} mV, "
              f"Pelgrom line {line:.1f} mV")
        assert [width, length] == [module.SWITCH_WIDTHS[0], module.SWITCH_LENGTH]
        assert 5 < header["switch_sigma_vt_mv"] < 200
