# Square-law first cut

import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, need, tables
from ken_sizer import design, files, lookup, squarelaw
from ken_sizer.sizing import miller as miller_circuit, steps
from ken_sizer.tables import store

PMOS = "sky130_fd_pr__pfet_01v8"
NMOS = "sky130_fd_pr__nfet_01v8"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A build folder with the project's tables and the sizer's corners.json, as `ken-sizer size` writes it."""
    build = tmp_path_factory.mktemp("squarelaw")
    (build / "tables").symlink_to(tables() / "tables")
    description = ROOT / "designs" / "chopamp.toml"
    print("choosing the Miller sizes from the tables")
    chosen = steps.size(design.load(description, "sky130"), description, miller_circuit, tables(), ROOT)
    files.write_json(build / "sky130" / "corners.json", steps.summary(chosen))
    return build


@pytest.fixture(scope="module")
def cut(built):
    print("running the six steps on the tt tables")
    return squarelaw.first_cut("sky130", built, root=ROOT)


# Steps against hand calculations

def test_step1_miller_floor():
    print("step 1: 0.22 of 10 pF")
    assert squarelaw.miller_floor(10e-12) == pytest.approx(2.2e-12, rel=1e-9)


def test_step2_tail_current():
    print("step 2: 0.5 V/us into 8 pF")
    assert squarelaw.tail_current(0.5e6, 8e-12) == pytest.approx(4e-6, rel=1e-9)


def test_step3_mirror_ratio():
    print("step 3: 4 uA, K' 100 uA/V^2, 0.5 V + 0.9 V - 0.5 V")
    assert squarelaw.mirror_ratio(4e-6, 100e-6, 0.5, 0.9, 0.5) == pytest.approx(0.049383, rel=1e-4)

    # PMOS VT given signed reads the same as its magnitude
    assert squarelaw.mirror_ratio(4e-6, 100e-6, 0.5, -0.9, 0.5) == pytest.approx(0.049383, rel=1e-4)


def test_step4_pair_ratio():
    print("step 4: 1 MHz, 8 pF, K' 60 uA/V^2, 4 uA")
    gm1, s1 = squarelaw.pair_ratio(1e6, 8e-12, 60e-6, 4e-6)
    assert gm1 == pytest.approx(50.2655e-6, rel=1e-4)
    assert s1 == pytest.approx(10.5276, rel=1e-4)


def test_step5_tail_ratio():
    print("step 5: 1.62 V, 0.5 V, 4 uA, beta1 600 uA/V^2, VT1 0.9 V, K'5 55 uA/V^2")
    vsd5, s5 = squarelaw.tail_ratio(1.62, 0.5, 4e-6, 60e-6, 10, 0.9, 55e-6)
    assert vsd5 == pytest.approx(0.138350, rel=1e-4)
    assert s5 == pytest.approx(7.59918, rel=1e-4)


def test_step6_second_stage():
    print("step 6: gm1 50 uS, CL 10 pF, Cc 8 pF, S4 0.05 at 4 uA, S5 7.6")
    second = squarelaw.second_stage(50e-6, 10e-12, 8e-12, 100e-6, 0.05, 4e-6, 100e-6, 7.6)
    assert second["gm6"] == pytest.approx(137.5e-6, rel=1e-4)
    assert second["gm4"] == pytest.approx(4.47214e-6, rel=1e-4)
    assert second["s6"] == pytest.approx(1.53730, rel=1e-4)
    assert second["i6"] == pytest.approx(61.4919e-6, rel=1e-4)
    assert second["s7"] == pytest.approx(116.835, rel=1e-4)


@pytest.mark.parametrize("vt3, fails", [(1.399, False), (1.401, True)])
def test_step3_without_overdrive(vt3, fails):
    print(f"step 3 with VT3 = {vt3} V against vcm + VT1 = 1.4 V")
    if fails:
        with pytest.raises(squarelaw.SquareLawError, match="leaves the mirror no overdrive"):
            squarelaw.mirror_ratio(4e-6, 100e-6, 0.5, 0.9, vt3)
    else:
        assert squarelaw.mirror_ratio(4e-6, 100e-6, 0.5, 0.9, vt3) > 0


@pytest.mark.parametrize("vt1, fails", [(1.019, False), (1.021, True)])
def test_step5_without_headroom(vt1, fails):
    # sqrt(I5 / beta1) is 0.1 V, so the tail's VSD5 runs out at VT1 = 1.02 V
    print(f"step 5 with VT1 = {vt1} V")
    if fails:
        with pytest.raises(squarelaw.SquareLawError, match="leaves the tail no VSD"):
            squarelaw.tail_ratio(1.62, 0.5, 4e-6, 40e-6, 10, vt1, 55e-6)
    else:
        assert squarelaw.tail_ratio(1.62, 0.5, 4e-6, 40e-6, 10, vt1, 55e-6)[0] > 0


# Drawn sizes

@pytest.mark.parametrize("ratio, length, expected", [
    (8.6, 0.75, {"w": 6.45, "l": 0.75, "nf": 2}),
    (1.25, 8.0, {"w": 10.0, "l": 8.0, "nf": 2}),
    (1.25125, 8.0, {"w": 10.005, "l": 8.0, "nf": 3}),
    (0.02, 8.0, {"w": 0.42, "l": 8.0, "nf": 1}),
    (0.06, 8.0, {"w": 0.48, "l": 8.0, "nf": 1}),
])
def test_drawn_sizes(ratio, length, expected):
    found = squarelaw.drawn(ratio, length, 0.42, 5.0)
    print(f"W/L {ratio} at L = {length} um drawn as {found}")
    assert found == expected
    assert found["w"] / found["nf"] <= 5.0 + 1e-9


# Square-law parameters

def synthetic(vt, kp):
    """A table that follows the square law exactly above VT, with a small rising floor below it."""
    grid = {"length": [0.5, 1.0], "vgs": [round(0.01 * step, 2) for step in range(161)], "vds": [0.4, 0.8, 1.2],
            "vsb": [0.0, 0.5]}
    shape = tuple(len(grid[axis]) for axis in store.AXES)
    length = np.asarray(grid["length"])[:, None, None, None]
    vgs = np.asarray(grid["vgs"])[None, :, None, None]
    current = kp / (2 * length) * np.clip(vgs - vt, 0, None) ** 2 + 1e-15 * (1 + vgs)
    arrays = {axis: np.asarray(values, dtype=float) for axis, values in grid.items()}
    arrays.update({name: np.ones(shape) for name in store.QUANTITIES})
    arrays["id_w"] = np.broadcast_to(current, shape).copy()
    arrays["vth"] = np.full(shape, vt)
    header = {"kind": "gmid", "kit": "sky130", "model": "made_up_square_law", "corner": "tt", "grid": grid}
    return lookup.Device.from_arrays(header, arrays)


def test_parameters_of_an_exact_square_law():
    print("fitting a table made from VT = 0.5 V, KP = 100 uA/V^2")
    found = squarelaw.parameters(synthetic(0.5, 100e-6), 1.0)
    print(found)
    assert found["vt"] == pytest.approx(0.5, abs=1e-9)
    assert found["kp"] == pytest.approx(100e-6, rel=1e-6)
    assert found["vgs"] == pytest.approx([0.65, 0.95], abs=1e-9)


@pytest.mark.parametrize("vt, fails", [(1.149, False), (1.151, True)])
def test_parameters_need_the_whole_range(vt, fails):
    print(f"fit with VT = {vt} V on a grid ending at 1.6 V")
    device = synthetic(vt, 100e-6)
    if fails:
        with pytest.raises(squarelaw.SquareLawError, match="does not hold three points"):
            squarelaw.parameters(device, 1.0)
    else:
        assert squarelaw.parameters(device, 1.0)["kp"] == pytest.approx(100e-6, rel=1e-6)


@pytest.mark.parametrize("model, length", [(PMOS, 0.75), (NMOS, 8.0)])
def test_parameters_against_the_table(model, length):
    folder = tables() / "tables" / "sky130"
    header, arrays = store.load(folder, f"{model}_tt", "gmid")
    device = lookup.Device("sky130", model, "tt", tables())
    found = squarelaw.parameters(device, length)

    # read the table at one grid point, VGS = VDS = 0.8 V
    row = list(arrays["length"]).index(length)
    drain = int(np.argmin(abs(arrays["vds"] - 0.8)))
    gate = int(np.argmin(abs(arrays["vgs"] - 0.8)))
    direct = float(arrays["vth"][row, gate, drain, 0])
    print(f"{model} at L = {length} um: VT {found['vt']:.4f} V against {direct:.4f} V in the table")
    assert found["vt"] == pytest.approx(direct, rel=1e-9)

    # KP from the current at one point in the middle of the fit's range
    gate = int(np.argmin(abs(arrays["vgs"] - (direct + 0.3))))
    overdrive = arrays["vgs"][gate] - direct
    point = 2 * length * float(arrays["id_w"][row, gate, drain, 0]) / overdrive ** 2
    print(f"{model} at L = {length} um: KP {found['kp'] * 1e6:.1f} uA/V^2 against {point * 1e6:.1f} uA/V^2 "
          f"at VGS = {arrays['vgs'][gate]:.2f} V")
    assert found["kp"] == pytest.approx(point, rel=0.1)


# Missing and garbled input

def test_missing_table_names_the_file(tmp_path, built):
    build = tmp_path / "build"
    folder = build / "tables" / "sky130"
    folder.mkdir(parents=True)
    (build / "sky130").mkdir()
    (build / "sky130" / "corners.json").write_text((built / "sky130" / "corners.json").read_text())
    for suffix in (".json", ".npz"):
        (folder / f"{PMOS}_tt{suffix}").symlink_to(tables() / "tables" / "sky130" / f"{PMOS}_tt{suffix}")
    with pytest.raises(squarelaw.SquareLawError) as error:
        squarelaw.first_cut("sky130", build, root=ROOT)
    print(error.value)
    assert f"{NMOS}_tt.json" in str(error.value)


@pytest.mark.parametrize("text, message", [
    ('{"sizes": {"pair": ', "garbled table sizing"),
    ('{"sizes": {}, "corners": [{"corner": "ss_hot"}]}', "holds no tt corner"),
    ('{"sizes": {}, "corners": [{"corner": "tt", "cc": 8e-12}]}', "the tt corner has no gb_hz"),
])
def test_garbled_corners_names_the_file(tmp_path, text, message):
    path = tmp_path / "sky130" / "corners.json"
    path.parent.mkdir()
    path.write_text(text)
    with pytest.raises(squarelaw.SquareLawError) as error:
        squarelaw.first_cut("sky130", tmp_path, root=ROOT)
    print(error.value)
    assert str(path) in str(error.value) and message in str(error.value)


def test_missing_corners_names_the_file(tmp_path):
    with pytest.raises(squarelaw.SquareLawError) as error:
        squarelaw.first_cut("sky130", tmp_path, root=ROOT)
    print(error.value)
    assert str(tmp_path / "sky130" / "corners.json") in str(error.value)


def test_wrong_kit_is_refused(tmp_path):
    done = subprocess.run([sys.executable, "-m", "ken_sizer.cli", "square-law", "--kit", "nokit", "--out", "page.md"],
                          cwd=tmp_path, capture_output=True, text=True,
                          env={"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    print(done.stderr.strip())
    assert done.returncode == 2
    assert "set up for sky130 only, not nokit" in done.stderr
    assert not (tmp_path / "page.md").exists()


# The first cut on the tt tables

def test_first_cut_keeps_the_lengths_and_the_fixed_devices(cut):
    for role in squarelaw.ROLES:
        print(f"{role}: {cut['sizes'][role]} against {cut['table_sizes'][role]}")
        assert cut["sizes"][role]["l"] == cut["table_sizes"][role]["l"]
        assert cut["sizes"][role]["w"] / cut["sizes"][role]["nf"] <= 5.0 + 1e-9
    for role in squarelaw.KEPT:
        assert cut["sizes"][role] == cut["table_sizes"][role]


def test_first_cut_chains_the_steps(cut):
    # I5 from the slew rate, gm1 from the table sizing's GB and Cc, and the tail mirrors iref into I5
    table, sizes = cut["table"], cut["sizes"]
    print(f"I5 {cut['prediction']['i5'] * 1e6:.3f} uA, gm1 {cut['gm1'] * 1e6:.2f} uS")
    assert cut["prediction"]["i5"] == pytest.approx(cut["slew_rate"] * table["cc"], rel=1e-12)
    assert cut["gm1"] == pytest.approx(2 * math.pi * table["gb_hz"] * table["cc"], rel=1e-12)
    mirrored = cut["iref"] * squarelaw.ratio_of(sizes["tail"]) / squarelaw.ratio_of(sizes["bias"])
    assert mirrored == pytest.approx(cut["prediction"]["i5"], rel=0.01)


def test_page_names_its_command(cut):
    fake = {key: value for key, value in cut["prediction"].items()}
    fake.update(a1_db=40.0, gain_db=60.0)
    cut = dict(cut, ngspice={"square_law": fake, "table": fake}, folder="build/squarelaw",
               limits_rows={"gain": {"min": 70}, "supply_current": {"max": 60e-6}})
    text = squarelaw.document(cut, "docs/squarelaw_sky130.md")
    lines = text.splitlines()
    print(lines[2])
    assert lines[0].startswith("# ") and lines[1] == ""
    assert lines[2].startswith("Generated by `ken-sizer square-law --kit sky130 --out docs/squarelaw_sky130.md` from ")
    assert "Section 4.1.1" in text and ".txt" not in text


@pytest.mark.ngspice
def test_ngspice_square_law_sizes_at_tt(cut, tmp_path):
    need("ngspice")
    print("running the first-cut deck at tt on the square-law sizes")
    spec = dict(cut["spec"], limits=str(ROOT / cut["spec"]["limits"]))
    figures = squarelaw.check(spec, cut["sizes"], cut["corner"], tmp_path)
    square = cut["prediction"]
    for key in ("cc", "i5", "i7", "gm1", "gb_hz", "gain_db", "pm_deg", "idd", "vsd5", "vdsat5"):
        print(f"{key}: {figures[key]:.4g}" + (f" against {square[key]:.4g} by the square law" if key in square else ""))
    assert (tmp_path / "sky130" / "opcheck" / "tt" / "run.log").exists()
    assert figures["cc"] == pytest.approx(square["cc"], rel=0.02)
    assert figures["i5"] == pytest.approx(square["i5"], rel=0.15)
    assert figures["i7"] == pytest.approx(square["i7"], rel=0.15)
    assert figures["idd"] == pytest.approx(cut["iref"] + figures["i5"] + figures["i7"], rel=1e-6)
    assert all(math.isfinite(figures[key]) for key in ("gain_db", "pm_deg", "gb_hz"))
