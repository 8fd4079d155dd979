# Predictions of sizings the sizer did not make

import json
import math
import re
import shutil
from pathlib import Path

import pytest

from conftest import ROOT, need, tables, without_corner
from ken_sizer import cli, design, kits, schematic, sizing
from ken_sizer.sizing import miller as miller_circuit, steps
from ken_sizer.tables import ngspice

KIT = "sky130"
DESIGN = ROOT / "designs" / "chopamp.toml"
CASE = ROOT / "tests" / "cases" / "sky130_rz8_sizing.json"
FLAT = ROOT / "tests" / "cases" / "sky130_rz8_flat_sizing.json"

# The flat case is a listed miss: its loop gain flattens just below one above the zero, so the
# crossover moves far with a small error of the gain there (ngspice 79.2 deg at 3.80 MHz).
CASES = [pytest.param(CASE, id="zero at 0.6 GB"), pytest.param(FLAT, id="gain flat near one")]
FLAT_MISS = "listed miss: margin 8.1 deg low, crossover 14.6 % high against ngspice at tt"
COMMITTED = ROOT / "designs" / KIT / "sizing.json"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
UNSET = -1e29
PHASE_TOLERANCE = 3.0


def predict(path, out, kit=KIT):
    """Exit status of ken-sizer predict on a sizing file, writing its block to out."""
    return cli.main(["--build", str(tables()), "predict", str(path), "--kit", kit, "--design", str(DESIGN),
                     "--out", str(out)])


@pytest.fixture(scope="module", params=CASES)
def case(request):
    return request.param


@pytest.fixture(scope="module")
def case_figures(case):
    spec = design.load(DESIGN, KIT)
    sizes, iref = sizing.read_sizes(case, KIT)
    found = steps.predict(spec, DESIGN, sizes, iref, tables(), ROOT)
    return next(item for item in found["figures"] if item["corner"] == "tt"), sizes


@pytest.fixture(scope="module")
def case_bench(case, tmp_path_factory):
    """The ac bench of ngspice on the case sizing's schematic at tt."""
    need("ngspice")
    need("xschem")
    module = kits.load(KIT)
    build = tmp_path_factory.mktemp("case_rz8")
    (build / KIT).mkdir()
    shutil.copy(case, build / KIT / "sizing.json")
    print("writing the case sizing's schematics")
    schematic.write(KIT, build)
    _, corner = steps._limits(ROOT / design.load(DESIGN, KIT)["limits"])
    text = without_corner((build / "xschem" / KIT / "tb_ac.spice").read_text())
    text, count = re.subn(r"(?m)^print gain_db pm_deg$", "print gain_db ugf_hz pm_deg", text)
    assert count == 1, "the ac bench has no print line of gain_db and pm_deg"
    deck = f"* ac bench of the case sizing at tt\n{module.corner_lib('tt')}\n.temp {corner['temp']:g}\n{text}"
    print("running the ac bench of the case sizing at tt")
    log = ngspice.run(build / "ac", deck, module.spiceinit())
    return {name.lower(): float(value) for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", log)}


def test_case_puts_the_zero_below_the_crossover(case_figures):
    figures, _ = case_figures
    zero = 1 / (2 * math.pi * figures["cc"] * (figures["rz"] - 1 / figures["gm6"]))
    print(f"case at tt: Rz = {figures['rz'] * figures['gm6']:.2f}/gm6, zero {zero / 1e6:.3f} MHz, "
          f"GB {figures['gb_hz'] / 1e6:.3f} MHz, UGF {figures['ugf_hz'] / 1e6:.3f} MHz")
    assert 7 <= figures["rz"] * figures["gm6"] <= 9
    assert 0 < zero < figures["ugf_hz"] and figures["gb_hz"] < figures["ugf_hz"]


def test_case_phase_margin_against_ngspice(request, case, case_figures, case_bench):
    if case == FLAT:
        request.applymarker(pytest.mark.xfail(strict=False, reason=FLAT_MISS))
    figures, sizes = case_figures
    for name in ("pm_deg", "ugf_hz", "gain_db"):
        assert name in case_bench and case_bench[name] > UNSET, f"the ac bench measured no {name}"
    measured = case_bench["pm_deg"]

    # read the old way, at gm1/(2 pi Cc), on the same loop
    point = next(point for point in steps.setting(design.load(DESIGN, KIT), DESIGN, tables(), ROOT)[2]
                 if point.name == "tt")
    switches = point.switches
    outputs = (sizes["switch_out_n"]["w"], sizes["switch_out_p"]["w"])
    inputs = (sizes["switch_in_n"]["w"], sizes["switch_in_p"]["w"])
    c_switch = switches.capacitance(*outputs, figures["vgs3"])
    c_drain = figures["drain_capacitance"] + c_switch
    mirror = (figures["gm3"], c_drain, 2 * figures["cgg3"] + c_switch, figures["ron_diode"])
    loop = (figures["gm1"], figures["gm6"], figures["c1"], figures["cc"], figures["cload"], figures["rz"], mirror,
            (figures["ron_o1"], c_drain),
            (figures["bridge_resistance"] + figures["ron_in"], figures["cgg1"] + switches.capacitance(*inputs, figures["vcm"])),
            figures["stage"])
    old = 180 + steps.open_loop(figures["gb_hz"], *loop)[1]
    assert steps.phase_margin(*loop)[2] == pytest.approx(figures["pm_deg"], abs=1e-9)

    error, old_error = figures["pm_deg"] - measured, old - measured
    print(f"case at tt: phase margin at the crossover {figures['pm_deg']:.2f} deg, read at GB {old:.2f} deg, "
          f"ngspice {measured:.2f} deg; error {error:+.2f} deg against {old_error:+.2f} deg the old way")
    print(f"case at tt: UGF {figures['ugf_hz'] / 1e6:.3f} MHz against ngspice {case_bench['ugf_hz'] / 1e6:.3f} MHz "
          f"({figures['ugf_hz'] / case_bench['ugf_hz'] - 1:+.1%}), gain {figures['gain_db']:.2f} dB against "
          f"{case_bench['gain_db']:.2f} dB")
    assert abs(error) <= PHASE_TOLERANCE
    assert abs(old_error) > PHASE_TOLERANCE


def test_predict_on_the_committed_sizing_repeats_the_sizer(sized_once, tmp_path):
    out = tmp_path / "predictions.md"
    assert predict(COMMITTED, out) == 0
    written = (Path(sized_once) / KIT / "predictions.md").read_text()
    start = written.index(steps.PREDICTIONS_HEADING)
    end = written.index("\n## ", start + 1)
    block = written[start:end].rstrip("\n") + "\n"
    print(f"predict wrote {len(out.read_text())} characters, the sizer's block holds {len(block)}")
    assert out.read_text() == block


def edited_case(tmp_path, change):
    data = json.loads(CASE.read_text())
    change(data)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data) if isinstance(data, (dict, list)) else data)
    return path


def drop_nulling(data):
    data["devices"] = [device for device in data["devices"] if device["role"] != "nulling"]


def narrow_nulling(data):
    for device in data["devices"]:
        if device["role"] == "nulling":
            device.update(w=2.04, l=2.0, nf=1)


def long_mirror(data):
    for device in data["devices"]:
        if device["role"] == "mirror":
            device["l"] = 9.0


def garble_width(data):
    data["devices"][0]["w"] = "wide"


def nmos_pair(data):
    for device in data["devices"]:
        if device["name"] == "M2":
            device.update(kind="nmos", model="sky130_fd_pr__nfet_01v8")


def uneven_pair(data):
    for device in data["devices"]:
        if device["name"] == "M2":
            device["w"] = device["w"] / 2


@pytest.mark.parametrize("change, kit, message", [
    (drop_nulling, KIT, "no device of the role nulling"),
    (narrow_nulling, KIT, "the nulling (2.04/2 um, 1 finger): a finger of 2.04 um is outside the finger range"),
    (long_mirror, KIT, "the mirror (10/9 um, 2 fingers): L = 9 um is outside the table lengths"),
    (garble_width, KIT, "has w = 'wide', not a positive size"),
    (nmos_pair, KIT, "M2 (pair) is a sky130_fd_pr__nfet_01v8 nmos; the design description takes a sky130_fd_pr__pfet_01v8 pmos"),
    (uneven_pair, KIT, "M2 (pair) is {'w': 160.0, 'l': 0.75, 'nf': 64}, another size than the first device of its role"),
    (lambda data: None, "nokit", "nokit"),
], ids=["missing device", "finger outside every table", "length outside the grid", "garbled width", "model of another kind",
        "pair of two sizes", "kit nokit"])
def test_bad_sizing_fails_and_writes_nothing(tmp_path, capsys, change, kit, message):
    out = tmp_path / "out.md"
    status = predict(edited_case(tmp_path, change), out, kit)
    error = capsys.readouterr().err
    print(f"exit {status}: {error.strip()}")
    assert status == 2
    assert message in error
    assert not out.exists()


def test_garbled_file_fails_and_writes_nothing(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text(CASE.read_text()[:-200])
    out = tmp_path / "out.md"
    status = predict(path, out)
    error = capsys.readouterr().err
    print(f"exit {status}: {error.strip()}")
    assert status == 2 and "not a readable sizing" in error
    assert not out.exists()


@pytest.mark.parametrize("role, size, message", [
    ("pair", {"w": 0.0, "l": 0.75, "nf": 1}, "pair has w = 0.0, not a positive size in um"),
    ("pair", {"w": 320.0, "l": "long", "nf": 64}, "pair has l = 'long', not a positive size in um"),
    ("pair", {"w": 320.0, "l": 0.75, "nf": 0}, "pair has nf = 0, not a whole number of at least 1"),
    ("pair", {"w": 320.0, "l": 0.75, "nf": True}, "pair has nf = True, not a whole number of at least 1"),
    ("miller", {"w": 38.0, "l": 38.0, "mult": 0}, "miller has mult = 0, not a whole number of at least 1"),
    ("mirror", None, "mirror has no size"),
], ids=["zero width", "garbled length", "no finger", "finger count true", "no capacitor piece", "no size"])
def test_check_size_refuses(role, size, message):
    with pytest.raises(design.DesignError, match=re.escape(message)):
        design.check_size(role, size, "case")


def test_check_size_takes_the_least_sizes():
    design.check_size("pair", {"w": 1e-3, "l": 1e-3, "nf": 1}, "case")
    design.check_size("miller", {"w": 1e-3, "l": 1e-3, "mult": 1}, "case")
    design.check_size("nulling", {"w": 5.0, "l": 5.04}, "case")
