# Tables at another finger width

import json
import re
import time
import types

import pytest

from conftest import ROOT, need

from ken_sizer import cli, kits, lookup
from ken_sizer.tables import corners, ngspice, step, store, width

DESIGN = ROOT / "designs" / "chopamp.toml"
KIT = "sky130"
FINGER = 1.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# a point between grid lines of VGS, VDS and VSB near threshold, at a tabled length
OFF_GRID = (0.7137, 0.3371, 0.1337)
LENGTH = 1.0
PRINTED = {"id": "id_w", "gm": "gm_w", "gds": "gds_w", "cgg": "cgg_w"}


def snapshot(folder):
    """Every file of a kit's main tables with its bytes, leaving out the finger folders."""
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*"))
            if path.is_file() and not path.relative_to(folder).parts[0].startswith("finger_")}


def plant_main_tables(build):
    """Stand-in main tables of the kit, which a finger run must leave as they are."""
    main = build / "tables" / KIT
    main.mkdir(parents=True)
    (main / "index.json").write_text('{"kit": "sky130", "tables": ["sky130_fd_pr__nfet_01v8_tt"]}\n')
    (main / "sky130_fd_pr__nfet_01v8_tt.json").write_text('{"kind": "gmid"}\n')
    return main


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    need("ngspice")
    build = tmp_path_factory.mktemp("finger")
    main = plant_main_tables(build)
    before = snapshot(main)
    print(f"building the {FINGER:g} um finger tables of {KIT} at tt")
    start = time.monotonic()
    folder = step.build_finger(KIT, FINGER, DESIGN, build, corners=["tt"], root=ROOT)
    seconds = time.monotonic() - start
    print(f"built the {FINGER:g} um finger tables of {KIT} at tt in {seconds:.1f} s")
    return types.SimpleNamespace(build=build, main=main, before=before, folder=folder, seconds=seconds)


# the built finger tables

def test_headers_carry_the_finger(built):
    models = corners.devices(DESIGN, KIT)
    for kind, model in models.items():
        for stem in (f"{model}_tt", f"{model}_tt_noise"):
            header = json.loads((built.folder / f"{stem}.json").read_text())
            low, high = header["finger_range_um"]
            print(f"{stem}: finger {header['finger_width_um']:g} um, range {low:g} to {high:g} um")
            assert header["finger_width_um"] == FINGER
            assert low <= FINGER <= high
            for length, (short, long) in header["finger_range_by_length_um"].items():
                assert short <= FINGER <= long, f"L = {length} um: range {short:g} to {long:g} um"


def test_stems_and_index(built):
    models = corners.devices(DESIGN, KIT)
    assert built.folder == built.build / "tables" / KIT / "finger_1um"
    stems = sorted(f"{model}_tt{suffix}" for model in models.values() for suffix in ("", "_noise"))
    expected = {"index.json"} | {f"{stem}{ending}" for stem in stems for ending in (".json", ".npz")}
    assert {path.name for path in built.folder.iterdir()} == expected
    index = json.loads((built.folder / "index.json").read_text())
    assert index["tables"] == stems and index["corners"] == ["tt"] and index["finger_width_um"] == FINGER
    assert index["fingers"]["nmos"]["finger_width_um"] == FINGER
    assert not (built.build / "tables" / ".sky130.finger_1um.new").exists()
    runs = built.build / "tables" / "runs" / KIT / "finger_1um"
    assert {path.name for path in runs.iterdir()} == {"width_tt", "gmid_tt", "noise_tt"}
    for stem in stems:
        store.load(built.folder, stem, "noise" if stem.endswith("_noise") else "gmid")
    print(f"{len(stems)} tables and their index in {built.folder}, runs in {runs}")


def test_main_tables_untouched(built):
    assert snapshot(built.main) == built.before
    print("the main tables of the build are as they were before the finger run")


def test_ladder_holds_the_finger_and_its_neighbours():
    module = kits.load(KIT)
    for kind in ("nmos", "pmos"):
        ladder = width.widths(module, kind, FINGER)
        assert {0.8, 0.9, 1.0, 1.1, 1.2} <= set(ladder)
        assert min(ladder) == module.MIN_W[kind]
    print(f"the width ladder holds {FINGER:g} um and 0.8, 0.9, 1.1 and 1.2 times it")


def test_table_point_against_direct_op(built, tmp_path):
    module = kits.load(KIT)
    models = corners.devices(DESIGN, KIT)
    corner = next(corner for corner in corners.corners(DESIGN, KIT, ROOT) if corner["name"] == "tt")
    vgs, vds, vsb = OFF_GRID

    # one device of each kind at the point, each on its own sources
    lines = [f"* direct operating point, {KIT} tt, {FINGER:g} um finger", module.corner_lib(corner["process"]),
             f".temp {corner['temp']:g}"]
    prints = []
    for kind, model in models.items():
        sign = 1 if kind == "nmos" else -1
        device = kind[0]
        lines += [f"vg{device} g{device} 0 {sign * vgs:g}", f"vd{device} d{device} 0 {sign * vds:g}",
                  f"vb{device} b{device} 0 {-sign * vsb:g}",
                  module.instance(device, f"d{device}", f"g{device}", "0", f"b{device}", model, FINGER, LENGTH)]
        prints += [module.op_vector(device, model, quantity) for quantity in PRINTED]
    lines += [".control", "op"] + [f"print {vector}" for vector in prints] + [".endc", ".end"]
    text = ngspice.run(tmp_path, "\n".join(lines) + "\n", module.spiceinit())

    # compare each printed value with the table
    for kind, model in models.items():
        header, arrays = store.load(built.folder, f"{model}_tt", "gmid")
        device = lookup.Device.from_arrays(header, arrays)
        for quantity, stored in PRINTED.items():
            vector = re.escape(module.op_vector(kind[0], model, quantity).lower())
            match = re.search(rf"(?mi)^{vector}\s*=\s*({NUMBER})", text)
            assert match, f"the direct operating point printed no {quantity} of {kind}"
            measured = abs(float(match.group(1)))
            table = device.at(stored, LENGTH, vgs=vgs, vds=vds, vsb=vsb) * FINGER
            error = table / measured - 1
            print(f"{kind} VGS {vgs:g} V: {quantity} table {table:.4e}, direct {measured:.4e}, error {error:+.2%}")
            assert abs(error) <= 0.02, f"{quantity} of the {FINGER:g} um table is {error:+.2%} off the direct point"


# refusals before any run

@pytest.fixture
def no_run(monkeypatch):
    def refused(folder, *args, **kwargs):
        raise AssertionError(f"ngspice was started in {folder}")
    monkeypatch.setattr(ngspice, "run", refused)


@pytest.mark.parametrize("kit, finger, message", [
    ("sg13g2", 10.5, "a finger of 10.5 um is outside the models' range 0.15 to 10 um"),
    ("sky130", 0, "finger width 0 must be a number above 0 um"),
    ("sky130", -1.0, "finger width -1.0 must be a number above 0 um"),
    ("sky130", "wide", "finger width 'wide' is not a number"),
    ("sky130", 0.3, "a finger of 0.3 um is below the kit's least width 0.42 um"),
    ("sky130", 5.0, "5 um is the kit's own finger width, which the main tables hold"),
    ("sg13g2", "2", "2 um is the kit's own finger width, which the main tables hold"),
])
def test_bad_finger_fails_before_any_run(tmp_path, no_run, kit, finger, message):
    with pytest.raises(store.TableError, match=re.escape(message)):
        step.build_finger(kit, finger, DESIGN, tmp_path, root=ROOT)
    assert not (tmp_path / "tables").exists()
    print(f"a finger of {finger!r} um on {kit} is refused: {message}")


def test_unknown_corner_fails_before_any_run(tmp_path, no_run):
    known = ", ".join(corner["name"] for corner in corners.corners(DESIGN, KIT, ROOT))
    with pytest.raises(store.TableError, match=re.escape(f"unknown corner 'nocorner'; known corners: {known}")):
        step.build_finger(KIT, FINGER, DESIGN, tmp_path, corners=["tt", "nocorner"], root=ROOT)
    assert not (tmp_path / "tables").exists()
    print("an unknown corner is refused with the known ones named")


def test_unknown_kit_fails(tmp_path, no_run):
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        step.build_finger("nokit", FINGER, DESIGN, tmp_path, root=ROOT)
    print("an unknown kit is refused by name")


@pytest.mark.parametrize("arguments, message", [
    (["--kit", KIT, "--finger", "5"], "the kit's own finger width"),
    (["--kit", KIT, "--finger", "-2"], "must be a number above 0 um"),
    (["--kit", KIT, "--corner", "tt"], "give --finger with it"),
    (["--kit", "nokit", "--finger", "1"], "unknown kit 'nokit'"),
])
def test_command_exits_with_status_2(tmp_path, capsys, no_run, arguments, message):
    status = cli.main(["--build", str(tmp_path), "tables", *arguments])
    error = capsys.readouterr().err
    assert status == 2 and message in error, error
    print(f"ken-sizer tables {' '.join(arguments)}: status 2, {error.strip()}")


# a failed finger run

def test_failed_run_leaves_no_finger_folder(tmp_path, monkeypatch):
    need("ngspice")
    main = plant_main_tables(tmp_path)
    old = main / "finger_1um"
    old.mkdir()
    (old / "index.json").write_text("{}\n")
    before = snapshot(main)
    deck = width.deck

    def broken(*args, **kwargs):
        return deck(*args, **kwargs).replace(".control", "xbad d g 0 0 no_such_model w=1 l=1\n.control")

    monkeypatch.setattr(width, "deck", broken)
    with pytest.raises(store.TableError, match=r"ngspice failed in .*finger_1um/width_tt"):
        step.build_finger(KIT, FINGER, DESIGN, tmp_path, corners=["tt"], root=ROOT)
    assert not old.exists() and not (tmp_path / "tables" / ".sky130.finger_1um.new").exists()
    assert snapshot(main) == before
    assert (tmp_path / "tables" / "runs" / KIT / "finger_1um" / "width_tt" / "run.log").exists()
    print("a failed finger run leaves no finger folder, the main tables as they were, and its run log")


# lookups that take the finger table

def test_lookup_takes_the_finger_table(built):
    from conftest import tables
    models = corners.devices(DESIGN, KIT)
    for kind, model in models.items():
        main = lookup.Device(KIT, model, "tt", tables())
        finger = lookup.Device(KIT, model, "tt", folder=built.folder)
        low, high = finger.finger_range()
        family = lookup.Model.from_devices([main, finger])
        size = {"w": 4 * high, "l": LENGTH, "nf": 4}
        one = lookup.Sized(family, "pair", size)
        five = lookup.Sized(family, "pair", {"w": 20.0, "l": LENGTH, "nf": 4})
        assert one.device is finger and five.device is main
        bias = {"vgs": 0.9, "vds": 0.6}
        ratio = one.total("id_w", **bias) / size["w"] / (five.total("id_w", **bias) / 20.0)
        print(f"{model}: a {high:g} um finger reads the {FINGER:g} um table, {ratio:.3f} times the current per um "
              f"of a 5 um finger at VGS 0.9 V")
        past = high * 1.001
        with pytest.raises(lookup.LookupError, match=f"a finger of {past:g} um is outside the finger range"):
            lookup.Sized(family, "pair", {"w": 4 * past, "l": LENGTH, "nf": 4})
        with pytest.raises(lookup.LookupError, match=f"a finger of {FINGER:g} um is outside the finger range"):
            lookup.Sized(lookup.Model.from_devices([main]), "pair", size)
