# Predictions beside ngspice, unit checks

import json
import math
import re
import shutil

import pytest

from conftest import ROOT, need, tables
from ken_sizer import beside, kits, spice

CASES = ROOT / "tests" / "cases"
BENCH = CASES / "beside_bench.spice"
DESIGN = ROOT / "designs" / "chopamp.toml"
SG13G2_VIEW = ROOT / "designs" / "sg13g2" / "sizing.json"
SG13G2_LIMITS = ROOT / "signoff" / "chopamp_sg13g2.limits.toml"
OTHER_CORNER = ["* corner: ss_hot, process ss, 125 C", ".lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice ss",
                ".temp 125", "* corner end"]

# each figure with its ngspice bench and name, and a value just inside and just outside its tolerance
FIGURES = {"gain_db": ("ac", "gain_db"), "ugf_hz": ("ac", "ugf_hz"), "pm_deg": ("ac", "pm_deg"),
           "noise": ("noise", "vn_fchop"), "idd": ("op", "idd")}
EDGES = {"gain_db": (2.99, 3.01), "ugf_hz": (0.149, 0.151), "pm_deg": (4.99, 5.01), "noise": (0.149, 0.151),
         "idd": (0.049, 0.051)}

# a NaN error compares false with its tolerance, so misses() passes it

# held offset bench: its choppers stay in phase 1 and an operating point replaces the transient
CONTROL = re.compile(r"(?ms)^\.control\n.*?^\.endc$")
HELD_CONTROL = ".control\nop\nlet held_shift = v(xdut.o1) - v(xdut.gm)\nprint held_shift\n.endc"
HELD_SHARE = 0.05
PREDICTED_SHARE = 0.15


def hand_figures():
    predicted = {"gain_db": 80.0, "ugf_hz": 1.1e6, "pm_deg": 60.0, "noise": 45e-9, "idd": 30e-6}
    measured = {"ac": {"gain_db": 82.0, "ugf_hz": 1.0e6, "pm_deg": 63.0}, "noise": {"vn_fchop": 50e-9},
                "op": {"idd": 25e-6}}
    return predicted, measured


def test_errors_are_the_prediction_less_ngspice():
    predicted, measured = hand_figures()
    found = beside.errors(predicted, measured)
    print(f"errors of the hand figures: {found}")
    assert found["gain_db"] == pytest.approx(-2.0)
    assert found["pm_deg"] == pytest.approx(-3.0)
    assert found["ugf_hz"] == pytest.approx(0.1)
    assert found["noise"] == pytest.approx(-0.1)
    assert found["idd"] == pytest.approx(0.2)
    assert set(found) == set(FIGURES)


@pytest.mark.parametrize("value", [0.0, -1.0])
@pytest.mark.parametrize("key", ["ugf_hz", "noise", "idd"])
def test_errors_refuse_an_ngspice_figure_that_is_not_positive(key, value):
    predicted, measured = hand_figures()
    bench, name = FIGURES[key]
    measured[bench][name] *= value
    print(f"{key}: ngspice gives {measured[bench][name]:g}")
    with pytest.raises(beside.BesideError, match=key):
        beside.errors(predicted, measured)


def test_errors_refuse_a_missing_bench():
    predicted, measured = hand_figures()
    del measured["noise"]
    with pytest.raises(beside.BesideError, match="no figure"):
        beside.errors(predicted, measured)


@pytest.mark.parametrize("side", ["prediction", "ngspice"])
def test_a_figure_that_is_not_a_number_never_passes(side):
    predicted, measured = hand_figures()
    if side == "prediction":
        predicted["noise"] = math.nan
    else:
        measured["noise"]["vn_fchop"] = math.nan
    with pytest.raises(beside.BesideError, match="not a finite pair") as error:
        beside.errors(predicted, measured)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("key", list(EDGES))
def test_misses_at_each_tolerance(key, sign):
    inside, outside = (sign * value for value in EDGES[key])
    others = {other: 0.0 for other in EDGES if other != key}
    print(f"{key}: {inside:+g} against tolerance {beside.TOLERANCES[key]:g}, then {outside:+g}")
    assert beside.misses({**others, key: inside}) == []
    assert beside.misses({**others, key: outside}) == [key]


def test_misses_list_every_figure_outside():
    found = {"gain_db": -3.5, "ugf_hz": 0.1, "pm_deg": 5.9, "noise": -0.2, "idd": 0.0}
    print(f"errors {found}: misses {beside.misses(found)}")
    assert beside.misses(found) == ["gain_db", "pm_deg", "noise"]


def test_deck_adds_lines_before_the_end_of_the_control_block():
    text = BENCH.read_text()
    found = beside.deck(text, ["print ugf_hz", "let o1_shift = 1"])
    expected = text.replace("print gain_db\n.endc\n", "print gain_db\nprint ugf_hz\nlet o1_shift = 1\n.endc\n")
    print(found)
    assert expected != text
    assert found == expected


def test_deck_replaces_the_corner_block():
    text = BENCH.read_text()
    found = beside.deck(text, corner=OTHER_CORNER)
    block = re.search(r"(?ms)^\* corner: .*?^\* corner end$", text).group()
    print(found)
    assert found == text.replace(block, "\n".join(OTHER_CORNER))
    assert " tt\n" not in found and ".temp 27" not in found


def test_deck_adds_lines_and_replaces_the_corner_together():
    text = BENCH.read_text()
    found = beside.deck(text, ["print ugf_hz"], OTHER_CORNER)
    assert found == beside.deck(beside.deck(text, corner=OTHER_CORNER), ["print ugf_hz"])
    assert found.index("print ugf_hz") < found.index(".endc") < found.index("* corner: ss_hot")


def test_deck_leaves_a_bench_alone_with_nothing_to_change():
    text = BENCH.read_text()
    assert beside.deck(text) == text


@pytest.mark.parametrize("change", ["no corner block", "two corner blocks"])
def test_deck_refuses_a_bench_without_one_corner_block(change):
    text = BENCH.read_text()
    block = re.search(r"(?ms)^\* corner: .*?^\* corner end$", text).group()
    text = text.replace(block, "") if change == "no corner block" else text.replace(block, block + "\n" + block)
    print(f"bench with {change}")
    with pytest.raises(beside.BesideError, match="corner block"):
        beside.deck(text, corner=OTHER_CORNER)


@pytest.mark.parametrize("change", ["no control block", "no print", "no end of the control block",
                                    "two control blocks that print"])
def test_deck_refuses_a_bench_without_a_control_block_that_prints(change):
    text = BENCH.read_text()
    if change == "no control block":
        text = re.sub(r"(?ms)^\.control\n.*?^\.endc\n", "", text)
    elif change == "no print":
        text = text.replace("print gain_db\n", "")
    elif change == "two control blocks that print":
        block = re.search(r"(?ms)^\.control\n.*?^\.endc\n", text).group()
        text = text.replace(block, block + block)
    else:
        text = text.replace(".endc\n", "")
    print(f"bench with {change}")
    with pytest.raises(beside.BesideError, match="control block"):
        beside.deck(text, ["print ugf_hz"])


def test_placed_keeps_the_placed_circuit_and_places_the_other():
    data = json.loads(SG13G2_VIEW.read_text())
    placed = data["circuit"]
    other = next(name for name in ("miller", "composite") if name != placed)
    print(f"sg13g2 view: {placed} placed, {other} beside it with {len(data['circuits'][other]['devices'])} devices")
    assert beside.placed(data, placed) is data
    found = beside.placed(data, other)
    assert found["circuit"] == other and found["devices"] == data["circuits"][other]["devices"]
    assert data["circuit"] == placed and found["devices"] != data["devices"]


def test_placed_refuses_an_unknown_circuit():
    data = json.loads(SG13G2_VIEW.read_text())
    with pytest.raises(beside.BesideError, match="unknown circuit"):
        beside.placed(data, "folded")


@pytest.mark.parametrize("change", ["no devices", "empty devices", "no circuits"])
def test_placed_refuses_a_circuit_without_devices(change):
    data = json.loads(SG13G2_VIEW.read_text())
    other = next(name for name in ("miller", "composite") if name != data["circuit"])
    if change == "no devices":
        del data["circuits"][other]["devices"]
    elif change == "empty devices":
        data["circuits"][other]["devices"] = []
    else:
        del data["circuits"]
    print(f"sg13g2 view with {change} for the {other} circuit")
    with pytest.raises(beside.BesideError, match="holds no devices"):
        beside.placed(data, other)


def test_limits_corners_reads_the_corners():
    corners = beside.limits_corners({"limits": str(SG13G2_LIMITS)})
    names = [corner["name"] for corner in corners]
    print(f"corners of {SG13G2_LIMITS.name}: {names}")
    assert "tt" in names and len(names) == len(set(names)) > 1


@pytest.mark.parametrize("name, message", [("no_such_limits.toml", "no readable limits file"),
                                           ("beside_limits_garbled.toml", "no readable limits file"),
                                           ("beside_limits_empty.toml", "no corner"),
                                           ("beside_limits_no_corner.toml", "no corner")])
def test_limits_corners_refuses_a_missing_garbled_or_empty_file(name, message):
    print(f"limits file {name}")
    with pytest.raises(beside.BesideError, match=message):
        beside.limits_corners({"limits": str(CASES / name)})


@pytest.mark.parametrize("text", ['corner = "tt"\n', '[[corner]]\nprocess = "tt"\n'], ids=["not tables", "unnamed"])
def test_limits_corners_refuses_corners_that_are_not_named_tables(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    print(f"limits file holding {text.strip()!r}")
    with pytest.raises(beside.BesideError, match="named tables"):
        beside.limits_corners({"limits": str(path)})


def fake_spice(values, decks):
    def run(deck, init, folder=None):
        decks.append(deck)
        return dict(values)
    return run


def test_run_returns_the_bench_figures(monkeypatch, tmp_path):
    decks = []
    printed = {"gain_db": 65.46, "ugf_hz": 2.25e6, "pm_deg": 60.33, "phase_ugf": -119.67}
    monkeypatch.setattr(spice, "run", fake_spice(printed, decks))
    found = beside.run("sg13g2", "ac", BENCH, tmp_path)
    print(f"ac figures: {found}")
    assert found == {"gain_db": 65.46, "ugf_hz": 2.25e6, "pm_deg": 60.33}
    assert "print gain_db\nprint ugf_hz\n.endc\n" in decks[0]


@pytest.mark.parametrize("printed", [{}, {"gain_db": 65.46, "pm_deg": 60.33, "phase_ugf": -119.67}],
                         ids=["no figure", "no ugf"])
def test_run_refuses_a_bench_that_printed_no_figure(monkeypatch, tmp_path, printed):
    monkeypatch.setattr(spice, "run", fake_spice(printed, []))
    print(f"ngspice printed {printed}")
    with pytest.raises(beside.BesideError, match="printed no"):
        beside.run("sg13g2", "ac", BENCH, tmp_path)


@pytest.mark.parametrize("value", [1e30, -1e30, 1e29, -1e29, math.inf, math.nan])
def test_run_refuses_a_measure_that_failed(monkeypatch, tmp_path, value):
    monkeypatch.setattr(spice, "run", fake_spice({"gain_db": 65.46, "ugf_hz": 2.25e6, "pm_deg": value}, []))
    print(f"pm_deg printed as {value:g}")
    with pytest.raises(beside.BesideError, match="measured no pm_deg"):
        beside.run("sg13g2", "ac", BENCH, tmp_path)


@pytest.mark.parametrize("value", [9.9e28, -9.9e28])
def test_run_keeps_a_large_figure_below_the_start_value(monkeypatch, tmp_path, value):
    monkeypatch.setattr(spice, "run", fake_spice({"idd": value}, []))
    found = beside.run("sg13g2", "op", BENCH, tmp_path)
    print(f"idd printed as {value:g}: {found}")
    assert found == {"idd": value}


def sample(seed, vos, out_min, out_max):
    return {"seed": seed, "vos": vos, "out_min": out_min, "out_max": out_max}


# the sample of largest offset has neither the largest swing nor, in one case, the greatest offset
RIPPLE_CASES = {
    "negative largest": ([sample(1, 12e-6, 0.320, 0.340), sample(2, -31e-6, 0.310, 0.350),
                          sample(3, 25e-6, 0.300, 0.360)], 2),
    "positive largest": ([sample(1, 40e-6, 0.315, 0.345), sample(2, -20e-6, 0.300, 0.350)], 1),
}


@pytest.mark.parametrize("order", ["as listed", "reversed"])
@pytest.mark.parametrize("case", list(RIPPLE_CASES))
def test_ripple_lines_take_the_sample_of_largest_offset(case, order):
    samples, seed = RIPPLE_CASES[case]
    samples = samples if order == "as listed" else samples[::-1]
    worst = next(item for item in samples if item["seed"] == seed)
    predicted = {"tt": {"vout": 0.33, "ripple": 0.004, "vdsat6": 0.1, "vdsat7": 0.12}}
    lines = beside._ripple_lines(predicted, samples, 1.08)
    print(lines[0])
    assert lines[0].startswith(f"The sample of largest offset is seed {seed}, with {worst['vos'] * 1e6:+.1f} uV.")
    assert f"{(worst['out_max'] - worst['out_min']) * 1e3:.1f} mV peak to peak" in lines[0]
    assert f"margin {(worst['out_min'] - 0.1) * 1e3:+.1f} |" in "\n".join(lines)


def test_ripple_lines_refuse_no_samples():
    predicted = {"tt": {"vout": 0.33, "ripple": 0.004, "vdsat6": 0.1, "vdsat7": 0.12}}
    with pytest.raises(ValueError):
        beside._ripple_lines(predicted, [], 1.08)



# the page of two corners, the first at another supply than tt
PAGE_LIMITS = """
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.0
temp = 125

[[corner]]
name = "tt"
process = "tt"
vdd = 1.08
temp = 27
"""


def page(tmp_path, met):
    limits = tmp_path / "limits.toml"
    limits.write_text(PAGE_LIMITS)
    data = {"kit": "sg13g2", "circuit": "miller", "limits": str(limits), "circuits": {"miller": {}}}
    if met is not None:
        data["met"] = met
    predicted, measured = hand_figures()
    item = dict(predicted, o1_shift=3e-3, offset_mean=20e-6, offset_low=0.0, offset_high=40e-6,
                vout=0.324, ripple=0.05, vdsat6=0.2, vdsat7=0.3)
    offset = {"vos": 20e-6, "out_min": 0.30, "out_max": 0.35, "o1_shift": 3e-3}
    corners = {name: dict(measured, offset=offset) for name in ("ss_hot", "tt")}
    found = {"miller": {"corners": corners, "samples": [dict(offset, seed=1)]}}
    return beside.document("sg13g2", data, found, {"miller": {"ss_hot": item, "tt": item}}, "sizing.json", 2)


@pytest.mark.parametrize("met, status", [(True, "The chosen circuit meets every corner"),
                                         (False, "Neither circuit meets"), (None, "Neither circuit meets")])
def test_page_says_whether_the_sizing_met_its_corners(tmp_path, met, status):
    text = page(tmp_path, met)
    print(f"met {met}: {status}")
    assert status in text


def test_page_takes_the_m7_limit_at_the_supply_of_tt(tmp_path):
    text = page(tmp_path, True)

    # vdd of tt less VDSsat7, and its margin over the greatest output
    row = next(line for line in text.splitlines() if line.startswith("| Saturation limit of the M7 stack"))
    print(row)
    assert row == "| Saturation limit of the M7 stack, vdd less its VDSsat (mV) | 780.0 | margin +430.0 |"


@pytest.mark.ngspice
def test_o1_shift_beside_a_held_operating_point(tmp_path, monkeypatch):
    need("ngspice")
    need("xschem")
    kit, name = "sg13g2", "miller"
    source = tmp_path / "build" / kit / "sizing.json"
    source.parent.mkdir(parents=True)
    shutil.copy(SG13G2_VIEW, source)
    monkeypatch.chdir(ROOT)

    # run the offset bench with no mismatch
    print(f"running the offset bench of the {kit} {name} circuit at tt")
    xschem = beside.stage(kit, source, name, "tt", tmp_path / "xschem")
    netlist = xschem / "tb_offset.spice"
    chopped = beside.run(kit, "offset", netlist, tmp_path / "offset")["o1_shift"]

    # hold the choppers in phase 1 and take the operating point
    text, held_params = re.subn(r"(?m)^(\.param .*\bhold=)0\b", r"\g<1>1", netlist.read_text())
    text, blocks = CONTROL.subn(HELD_CONTROL, text, count=1)
    assert held_params == 1 and blocks == 1 and "\ntran " not in text
    print("running the held operating point of the same bench")
    held = spice.run(text, beside.init(kits.load(kit)), tmp_path / "held")["held_shift"]

    # compare both with the sizer's o1 shift
    predicted = beside.predictions(kit, source, name, DESIGN, tables())["tt"]["o1_shift"]
    print(f"o1 shift: chopped mean {chopped * 1e3:+.4f} mV, held operating point {held * 1e3:+.4f} mV "
          f"({chopped / held - 1:+.2%}), sizer {predicted * 1e3:+.4f} mV ({predicted / chopped - 1:+.2%})")
    assert abs(chopped / held - 1) <= HELD_SHARE
    assert abs(predicted / chopped - 1) <= PREDICTED_SHARE


# Crossings as corner tables

DESIGN = ROOT / "designs" / "chopamp.toml"


def test_crossings_take_the_conditions_of_tt():
    data = {"limits": str(SG13G2_LIMITS), "kit": "sg13g2"}
    found = beside.crossing_corners(data, DESIGN)
    typical = next(corner for corner in beside.limits_corners(data) if corner["name"] == "tt")
    print("crossings: " + ", ".join(f"{corner['name']} ({corner['process']}, {corner['temp']:g} C)" for corner in found))
    assert [corner["name"] for corner in found] == ["tt_cold", "tt_hot", "ss_cold", "ff_hot", "sf_cold", "sf_hot",
                                                    "fs_cold", "fs_hot"]
    for corner in found:
        assert corner["params"] == typical["params"] and corner["vdd"] == typical["vdd"]
        assert corner["temp"] == {"cold": -40, "hot": 125}[corner["name"].split("_")[1]]


def test_crossing_corner_gives_its_model_lines():
    from ken_sizer import schematic
    data = {"limits": str(SG13G2_LIMITS), "kit": "sg13g2"}
    corner = next(corner for corner in beside.crossing_corners(data, DESIGN) if corner["name"] == "sf_hot")
    found, lines = schematic.bench_corner(data, kits.load("sg13g2"), corner)
    print(f"sf_hot lines: {lines[-3:]}")
    assert found is corner
    assert any(line.endswith("cornerMOSlv.lib mos_sf") for line in lines)


def test_crossings_refuse_a_garbled_description(tmp_path):
    path = tmp_path / "chopamp.toml"
    path.write_text(DESIGN.read_text().replace('crossings = ["tt_cold"', 'crossings = ["tt_lukewarm"'))
    with pytest.raises(beside.BesideError, match="tt_lukewarm"):
        beside.crossing_corners({"limits": str(SG13G2_LIMITS), "kit": "sg13g2"}, path)
