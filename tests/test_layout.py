# Layout generator tests

import json
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from conftest import copy_sizing
from ken_sizer import kits, layout, sizing
from ken_sizer.circuit import Device
from ken_sizer.layout import block, mim, mos
from ken_sizer.layout.draw import LayoutError

ROOT = Path(__file__).resolve().parents[1]
RULES = layout.rules_of("sky130")


def mosfet(name, kind="nmos", w=4.0, l=0.5, nf=4, pins=None, mult=1):
    pins = pins or {"d": "d", "g": "g", "s": "s", "b": "vss"}
    return Device(name, "test", kind, f"sky130_fd_pr__{kind[0]}fet_01v8", pins, w, l, nf, mult)


def gates(sheet):
    """Drawn gates as boxes in um, left to right: poly over diffusion."""
    drawing, cell = sheet.layout, sheet.cell
    poly = db.Region(cell.begin_shapes_rec(drawing.layer(*RULES.LAYERS["poly"])))
    diff = db.Region(cell.begin_shapes_rec(drawing.layer(*RULES.LAYERS["diff"])))
    boxes = [polygon.bbox().to_dtype(drawing.dbu) for polygon in (poly & diff).each()]
    return sorted(boxes, key=lambda box: box.left)


def group_sheet(kind, body, plans):
    drawing = db.Layout()
    drawing.dbu = 0.001
    return mos.draw_group(drawing, "probe", kind, body, plans, RULES).sheet


def test_mos_fingers_and_dummies():
    device = mosfet("MA", w=4.0, l=0.5, nf=4)
    found = gates(group_sheet("nmos", "vss", mos.single(device, RULES, dummies=1)))
    print(f"MOS: {len(found)} gates, W {found[1].height():g} um, L {found[1].width():g} um")
    assert len(found) == device.nf + 2
    assert all(gate.height() == pytest.approx(device.w / device.nf) for gate in found)
    assert all(gate.width() == pytest.approx(device.l) for gate in found)


def test_dummies_beside_a_drain_stand_apart():
    plans = mos.single(mosfet("MO", w=3.0, l=0.5, nf=3), RULES, dummies=1)
    print("rows:", [[finger.owner or "dummy" for finger in plan.fingers] for plan in plans])
    assert [len(plan.fingers) for plan in plans] == [4, 1]
    assert plans[1].columns == ["s", "s"]
    assert len(gates(group_sheet("nmos", "vss", plans))) == 5


def test_pmos_is_in_a_well_with_its_body_ring():
    device = mosfet("MP", kind="pmos", w=2.0, l=0.15, nf=2, pins={"d": "d", "g": "g", "s": "vdd", "b": "vdd"})
    drawing = db.Layout()
    drawn = mos.draw_group(drawing, "probe", "pmos", "vdd", mos.single(device, RULES), RULES)
    well = db.Region(drawn.sheet.cell.begin_shapes_rec(drawing.layer(*RULES.LAYERS["nwell"])))
    taps = db.Region(drawn.sheet.cell.begin_shapes_rec(drawing.layer(*RULES.LAYERS["tap"])))
    assert (taps - well).is_empty()
    assert [pin.net for pin in drawn.pins].count("vdd") == 3


def test_long_fingers_are_split():
    device = mosfet("ML", w=50.0, l=1.0, nf=1)
    [plan] = mos.single(device, RULES)
    assert len(plan.fingers) == 3
    assert len(plan.fingers) * plan.width == pytest.approx(device.w)


def test_pair_in_common_centroid():
    first = mosfet("M1", "pmos", 50.0, 1.0, 10, {"d": "da", "g": "g1", "s": "tail", "b": "tail"})
    second = mosfet("M2", "pmos", 50.0, 1.0, 10, {"d": "db", "g": "g2", "s": "tail", "b": "tail"})
    plans = mos.shared_source(first, second, "centroid", RULES, dummies=1)
    found = gates(group_sheet("pmos", "tail", plans))
    owners = [finger.owner for plan in plans for finger in plan.fingers]
    print("pair:", " ".join(owner or "dummy" for owner in owners))
    assert len(found) == 22 and owners[0] == owners[-1] == mos.DUMMY
    centres = {name: [box.center().x for box, owner in zip(found, owners) if owner == name] for name in ("M1", "M2")}
    assert len(centres["M1"]) == len(centres["M2"]) == 10
    assert sum(centres["M1"]) / 10 == pytest.approx(sum(centres["M2"]) / 10, abs=1e-3)

    # fingers that share a drain column belong to one device, and no dummy touches a drain
    for plan in plans:
        for index, net in enumerate(plan.columns):
            beside = {plan.fingers[finger].owner for finger in (index - 1, index) if 0 <= finger < len(plan.fingers)}
            assert net == "tail" or len(beside) == 1 and mos.DUMMY not in beside


def test_mirror_interdigitated():
    first = mosfet("M3", w=2.0, l=4.0, nf=2, pins={"d": "da", "g": "gm", "s": "vss", "b": "vss"})
    second = mosfet("M4", w=2.0, l=4.0, nf=2, pins={"d": "db", "g": "gm", "s": "vss", "b": "vss"})
    [plan] = mos.shared_source(first, second, "interdigitated", RULES)
    assert [finger.owner for finger in plan.fingers] == ["M3", "M3", "M4", "M4"]
    assert plan.columns == ["vss", "da", "vss", "db", "vss"]


def test_narrow_finger_is_refused():
    with pytest.raises(LayoutError):
        group_sheet("nmos", "vss", mos.single(mosfet("MN", w=0.6, l=0.15, nf=2), RULES))


@pytest.mark.parametrize("width, length, count", [(10.0, 10.0, 1), (38.0, 38.0, 4), (65.0, 20.0, 3)])
def test_mim_pieces(width, length, count):
    parts = mim.pieces(width, length, RULES)
    drawing = db.Layout()
    drawing.dbu = 0.001
    drawn = mim.draw_mim(drawing, "probe", parts, 2, RULES)
    capm = db.Region(drawn.sheet.cell.begin_shapes_rec(drawing.layer(*RULES.LAYERS["capm"])))
    area = capm.area() * 1e-6
    print(f"MIM {width:g} x {length:g} um: {capm.count()} pieces, {area:.2f} um2")
    assert capm.count() == parts.count == count
    assert area == pytest.approx(width * length, rel=1e-3)
    assert all(max(piece.bbox().width(), piece.bbox().height()) <= RULES.CAPM_MAX_SIDE for piece in capm.each())


@pytest.fixture(scope="module")
def sized(tmp_path_factory, sized_once):
    build = tmp_path_factory.mktemp("sized")
    copy_sizing(sized_once, build)
    return build


def pinned_labels(top, drawing):
    """Port names whose text sits on a pin shape over drawn metal in the top cell, by metal."""
    pinned = {}
    for metal, (number, datatype) in RULES.LABELS.items():
        metal_region = db.Region(top.shapes(drawing.layer(*RULES.LAYERS[metal])))
        pins = db.Region(top.shapes(drawing.layer(*RULES.PINS[metal]))) & metal_region
        for shape in top.shapes(drawing.layer(number, datatype)).each(db.Shapes.STexts):
            spot = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
            if not pins.interacting(spot).is_empty():
                pinned[shape.text.string] = metal
    return pinned


def aspect(box):
    return max(box.width(), box.height()) / min(box.width(), box.height())


def test_write_labels_every_port(sized):
    path = layout.write("sky130", sized)
    read = db.Layout()
    read.read(str(path))
    pinned = pinned_labels(read.top_cell(), read)
    print("pins:", pinned)
    assert sorted(pinned) == sorted(sizing.load("sky130", sized)["ports"])
    assert not list(path.parent.glob(".*"))


def test_block_is_compact(sized):
    drawing, top, _ = layout.build_layout("sky130", sized)
    box = top.dbbox()
    print(f"block: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2, aspect {aspect(box):.2f}")
    assert aspect(box) <= block.MAX_ASPECT
    assert sorted(pinned_labels(top, drawing)) == sorted(sizing.load("sky130", sized)["ports"])

    # no riser or capacitor crosses the pair
    [pair] = [instance.bbox() for instance in top.each_inst() if instance.cell.name.endswith("_pair")]
    above = db.Region(top.begin_shapes_rec(drawing.layer(*RULES.LAYERS["met4"])))
    above += db.Region(top.begin_shapes_rec(drawing.layer(*RULES.LAYERS["capm"])))
    assert (above & db.Region(pair)).is_empty()


@pytest.mark.parametrize("changes", [
    {"C1": {"mult": 1}},
    {"C1": {"mult": 5}},
    {"M1": {"nf": 10, "w": 100.0}, "M2": {"nf": 10, "w": 100.0}, "M7": {"nf": 64, "w": 320.0}},
], ids=["one_mim", "five_mims", "other_fingers"])
def test_other_sizes_stay_compact(sized, changes):
    data = sizing.load("sky130", sized)
    data["devices"] = [replace(device, **changes.get(device.name, {})) for device in data["devices"]]
    drawing = db.Layout()
    drawing.dbu = 0.001
    top, _ = block.draw(drawing, data, RULES)
    box = top.cell.dbbox()
    print(f"{', '.join(changes)}: {box.width():.1f} x {box.height():.1f} um, aspect {aspect(box):.2f}")
    assert aspect(box) <= block.MAX_ASPECT
    assert sorted(pinned_labels(top.cell, drawing)) == sorted(data["ports"])

    # every vertex is on the manufacturing grid
    for name, layer in RULES.LAYERS.items():
        shapes = db.Region(top.cell.begin_shapes_rec(drawing.layer(*layer)))
        assert shapes.grid_check(RULES.GRID, RULES.GRID).is_empty(), name


def test_failed_write_leaves_no_file(tmp_path, monkeypatch, sized_once):
    copy_sizing(sized_once, tmp_path)

    def broken(source, target):
        raise OSError("disk full")

    monkeypatch.setattr(layout.os, "replace", broken)
    with pytest.raises(OSError):
        layout.write("sky130", tmp_path)
    assert not list((tmp_path / "gds" / "sky130").iterdir())


def test_clock_tracks_lowest_with_a_supply_track_above():
    spans = {"da": (10, 80), "ph2b": (5, 90), "g1": (0, 5), "vss": (50, 60), "ph1": (0, 100), "db": (12, 85)}
    tracks = block.pack_tracks(spans, 0, 10, 1)
    level = {track.net: track.y // 10 for track in tracks}
    reach = next(track for track in tracks if track.net == "vss")
    print(f"tracks by level: {sorted(level.items(), key=lambda item: item[1])}, vss from {reach.x0} to {reach.x1}")
    assert {level["ph1"], level["ph2b"]} == {0, 1}
    assert level["vss"] == 2 and (reach.x0, reach.x1) == (0, 100)
    assert min(level[net] for net in ("da", "db", "g1")) == 3
    assert level["g1"] == level["da"] == 3 and level["db"] == 4


def test_tracks_without_clocks_are_packed_as_before():
    spans = {"vss": (50, 60), "da": (10, 80), "db": (0, 5)}
    tracks = block.pack_tracks(spans, 100, 10, 1)
    print([(track.net, track.y, track.x0, track.x1) for track in tracks])
    assert [(track.net, track.y) for track in tracks] == [("db", 100), ("da", 100), ("vss", 110)]
    assert next(track for track in tracks if track.net == "vss").x0 == 50


def test_clocks_with_no_supply_in_the_channel_get_no_shield():
    tracks = block.pack_tracks({"ph1": (0, 50), "out": (10, 20)}, 0, 10, 1)
    print([(track.net, track.y) for track in tracks])
    assert [(track.net, track.y) for track in tracks] == [("ph1", 0), ("out", 10)]


UNMET = "nearest candidates of a search that met no corner set"


def committed_copy(folder, kit, changes=None, drop=()):
    """The kit's committed sizing in a build folder of its own, with some keys changed or dropped."""
    data = json.loads((ROOT / "designs" / kit / "sizing.json").read_text())
    data.update(changes or {})
    for key in drop:
        del data[key]
    (folder / kit).mkdir(parents=True)
    (folder / kit / "sizing.json").write_text(json.dumps(data))
    return data


def test_layout_refuses_the_sg13g2_sizing_without_its_rules(tmp_path):
    data = committed_copy(tmp_path, "sg13g2")
    print(f"SG13G2 committed sizing: met {data['met']}, placed {data['circuit']}")
    assert data["met"] is True
    with pytest.raises(kits.KitError, match="no layout rules for the kit sg13g2") as refused:
        layout.build_layout("sg13g2", tmp_path)
    print(f"refused: {refused.value}")


@pytest.mark.parametrize("met", [True, False])
def test_layout_draws_a_sizing_only_where_it_met(tmp_path, met):
    committed_copy(tmp_path, "sky130", {"met": met})
    if met:
        drawing, top, _ = layout.build_layout("sky130", tmp_path)
        box = top.dbbox()
        print(f"met sizing drawn: {box.width():.1f} x {box.height():.1f} um")
        assert box.area() > 0
        return
    with pytest.raises(LayoutError, match=UNMET) as refused:
        layout.write("sky130", tmp_path)
    print(f"unmet sizing refused: {refused.value}")
    assert not (tmp_path / "gds").exists()


@pytest.mark.parametrize("changes, drop", [({"met": "false"}, ()), ({"met": 0}, ()), ({"met": None}, ()), ({}, ("met",))],
                         ids=["met_as_text", "met_as_zero", "met_null", "no_met"])
def test_layout_refuses_a_sizing_that_does_not_say_it_met(tmp_path, changes, drop):
    committed_copy(tmp_path, "sky130", changes, drop)
    print(f"sizing with {changes or 'no met'}")
    with pytest.raises((LayoutError, sizing.SizingError)):
        drawing, top, _ = layout.build_layout("sky130", tmp_path)
        box = top.dbbox()
        print(f"drawn: {box.width():.1f} x {box.height():.1f} um")
