# Noise tables

import shutil
import time

import numpy as np
import pytest

from conftest import ROOT, need
from ken_sizer import design, kits, lookup, spice
from ken_sizer.sizing import opcheck
from ken_sizer.tables import corners, ngspice, noise
from ken_sizer.tables.gmid import falling_branch
from ken_sizer.tables.store import TableError

DESIGN = ROOT / "designs" / "chopamp.toml"
BOLTZMANN = 1.380649e-23

# reference devices at tt: (kit, kind, width, length, |VGS|)
# The gamma devices sit at long table lengths in weak inversion, where flicker adds at most about
# 1.5 % at 1 MHz. The flicker devices take another width and a length between two table lengths.
GAMMA_DEVICES = [("sky130", "nmos", 5.0, 8.0, 0.51), ("sky130", "pmos", 5.0, 6.0, 0.75),
                 ("sg13g2", "nmos", 2.0, 6.0, 0.225), ("sg13g2", "pmos", 2.0, 6.0, 0.365)]
FLICKER_DEVICES = [("sky130", "nmos", 3.0, 1.2, 0.70), ("sky130", "pmos", 3.0, 1.2, 1.12),
                   ("sg13g2", "nmos", 3.0, 1.2, 0.35), ("sg13g2", "pmos", 3.0, 1.2, 0.46)]
GAMMA_TOLERANCE = 0.03
FLICKER_TOLERANCE = 0.10


def typical(kit_name):
    return next(corner for corner in corners.corners(DESIGN, kit_name, ROOT) if corner["name"] == "tt")


def each_kit():
    """Name, module, device models and tt corner of each kit, for a fixture that runs one deck per kit."""
    for kit_name in ("sky130", "sg13g2"):
        yield kit_name, kits.load(kit_name), corners.devices(DESIGN, kit_name), typical(kit_name)


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    """The tt noise tables of both kits, from one deck each, with the wall time of each run."""
    need("ngspice")
    found = {}
    for kit_name, kit, models, corner in each_kit():
        folder = tmp_path_factory.mktemp(f"noise_{kit_name}")
        print(f"running the {kit_name} noise deck at tt", flush=True)
        start = time.monotonic()
        ngspice.run(folder, noise.deck(kit, models, corner), kit.spiceinit())
        seconds = time.monotonic() - start
        print(f"{kit_name} noise deck ran in {seconds:.1f} s", flush=True)
        found[kit_name] = {header["device"]: (header, arrays)
                           for stem, header, arrays in noise.collect(folder, kit, models, corner)}
        found[kit_name]["folder"] = folder
    return found


@pytest.fixture(scope="module")
def references(tmp_path_factory):
    """Drain noise at 1 kHz and 1 MHz, gm and ID of the reference devices, one small deck per kit."""
    need("ngspice")
    found = {}
    for kit_name, kit, models, corner in each_kit():
        devices = [device for device in GAMMA_DEVICES + FLICKER_DEVICES if device[0] == kit_name]
        lines = [f"* noise references, {kit_name} tt", kit.corner_lib("tt"), f".temp {corner['temp']:g}"]
        for number, (_, kind, width, length, bias) in enumerate(devices):
            name = f"r{number}"
            if kind == "nmos":
                lines += [f"vg{name} g{name} 0 {bias} ac 1", f"vd{name} d{name} 0 {corner['vdd'] / 2:g}"]
            else:
                lines += [f"vg{name} 0 g{name} {bias} ac 1", f"vd{name} 0 d{name} {corner['vdd'] / 2:g}"]
            lines += [kit.instance(name, f"d{name}", f"g{name}", "0", "0", models[kind], width, length),
                      f"h{name} o{name} 0 vd{name} 1"]
        lines += [".control", "op"]
        for number, (_, kind, *_) in enumerate(devices):
            name = f"r{number}"
            lines += [f"let gm{name} = {kit.op_vector(name, models[kind], 'gm')}",
                      f"let id{name} = abs({kit.op_vector(name, models[kind], 'id')})", f"print gm{name} id{name}"]
        for number in range(len(devices)):
            name = f"r{number}"
            lines += [f"noise v(o{name}) vg{name} dec 3 1k 1meg", "setplot previous",
                      f"let low{name} = onoise_spectrum[0]^2", f"let high{name} = onoise_spectrum[9]^2",
                      f"print low{name} high{name}"]
        lines += [".endc", ".end", ""]
        print(f"running the {kit_name} reference devices", flush=True)
        values = spice.run("\n".join(lines), kit.spiceinit(), tmp_path_factory.mktemp(f"reference_{kit_name}"))
        for number, device in enumerate(devices):
            found[device] = {key: values[f"{key}r{number}"] for key in ("gm", "id", "low", "high")}
    return found


# Gamma and flicker against single devices

@pytest.mark.parametrize("device", GAMMA_DEVICES, ids=lambda device: f"{device[0]}-{device[1]}")
def test_gamma_matches_hand_calculation(tables, references, device):
    kit_name, kind, width, length, bias = device
    header, arrays = tables[kit_name][kind]
    reference = references[device]
    gm_id = reference["gm"] / reference["id"]
    hand = reference["high"] / (4 * BOLTZMANN * (header["temperature"] + 273.15) * reference["gm"])
    table = lookup.noise_value(header, arrays, "gamma", length, gm_id)
    print(f"{kit_name} {kind} L = {length:g} um, gm/ID = {gm_id:.2f} S/A: gamma {hand:.4f} by hand, "
          f"{table:.4f} from the table")
    assert abs(table - hand) <= GAMMA_TOLERANCE * hand


@pytest.mark.parametrize("device", FLICKER_DEVICES, ids=lambda device: f"{device[0]}-{device[1]}")
def test_flicker_predicts_another_size(tables, references, device):
    kit_name, kind, width, length, bias = device
    header, arrays = tables[kit_name][kind]
    reference = references[device]
    gm = reference["gm"]
    gm_id = gm / reference["id"]
    frequency = header["frequencies"]["flicker_stored"]
    thermal = 4 * BOLTZMANN * (header["temperature"] + 273.15) * lookup.noise_value(header, arrays, "gamma", length, gm_id) / gm
    predicted = lookup.noise_value(header, arrays, "flicker", length, gm_id) / (frequency * width * length) + thermal
    simulated = reference["low"] / gm ** 2
    print(f"{kit_name} {kind} W = {width:g} um, L = {length:g} um, gm/ID = {gm_id:.2f} S/A: S_vg(1 kHz) "
          f"{simulated:.4g} V^2/Hz simulated, {predicted:.4g} V^2/Hz from the table")
    assert abs(predicted - simulated) <= FLICKER_TOLERANCE * simulated


# Table contents

def test_tables_span_the_gm_id_range(tables):
    for kit_name in ("sky130", "sg13g2"):
        for kind in ("nmos", "pmos"):
            header, arrays = tables[kit_name][kind]
            print(f"{header['model']}: gm/ID {arrays['gm_id'][:, -1].max():.2f} to {arrays['gm_id'][:, 0].min():.2f} "
                  f"S/A at every length")
            assert header["kind"] == "noise" and header["grid"]["bias"] == noise.bias_points(kits.load(kit_name))[0]
            assert arrays["gm_id"][:, 0].min() > 22 and arrays["gm_id"][:, -1].max() < 5
            assert (np.diff(arrays["vgs"], axis=1) > 0).all()


# White level and flicker split

def spectrum(white, flicker_at_1k, slope, excess=0.0):
    frequency = np.array(noise.FREQUENCIES)
    return frequency, white + flicker_at_1k * (1e3 / frequency) ** slope + excess * (frequency / 1e9) ** 2


def test_white_level_found_under_strong_flicker():
    frequency, density = spectrum(1e-24, 1e-19, 0.84)
    white, flicker, _ = noise.white_and_flicker(frequency, density, "case")
    print(f"white {white:.6g} A^2/Hz, flicker at 1 kHz {flicker[1000.0]:.6g} A^2/Hz")
    assert white == pytest.approx(1e-24, rel=1e-6)
    assert flicker[1000.0] == pytest.approx(1e-19, rel=1e-9)


def test_white_level_ignores_excess_at_high_frequency():
    frequency, density = spectrum(1e-24, 1e-23, 1.0, excess=1e-22)
    white, _, _ = noise.white_and_flicker(frequency, density, "case")
    assert white == pytest.approx(1e-24, rel=1e-3)


def test_fitted_slope_matches_the_spectrum():
    for slope in (0.84, 1.15):
        frequency, density = spectrum(1e-24, 1e-20, slope)
        _, _, fitted = noise.white_and_flicker(frequency, density, "case")
        print(f"spectrum built at 1/f^{slope:g}, fitted 1/f^{fitted:.6f}")
        assert fitted == pytest.approx(slope, rel=1e-9)


def test_flicker_slope_far_from_one_fails():
    for slope in (0.6, 1.4):
        frequency, density = spectrum(1e-24, 1e-20, slope)
        with pytest.raises(TableError, match=r"case: flicker noise falls as 1/f\^"):
            noise.white_and_flicker(frequency, density, "case")


def test_flicker_slope_just_inside_passes():
    for slope in (0.72, 1.28):
        frequency, density = spectrum(1e-24, 1e-20, slope)
        noise.white_and_flicker(frequency, density, "case")


def test_missing_flicker_fails():
    frequency = np.array(noise.FREQUENCIES)
    density = np.full(len(frequency), 1e-24)
    density[:3] = [1.2e-24, 0.9e-24, 1.1e-24]
    with pytest.raises(TableError, match="case: no flicker noise above the white level"):
        noise.white_and_flicker(frequency, density, "case")


def test_flicker_up_to_the_top_frequency_fails():
    frequency, density = spectrum(1e-30, 1e-18, 1.0)
    with pytest.raises(TableError, match="case: flicker noise still exceeds 50% of the density at 1e\\+10 Hz"):
        noise.white_and_flicker(frequency, density, "case")


# Failed and garbled runs

def test_error_in_run_names_the_folder(tmp_path, monkeypatch):
    need("ngspice")
    kit = kits.load("sg13g2")
    monkeypatch.setattr(noise, "GM_ID_LOW", 0.3)
    folder = tmp_path / "noise_tt"
    print("running a noise deck whose bias range can't be reached")
    with pytest.raises(TableError) as error:
        ngspice.run(folder, noise.deck(kit, corners.devices(DESIGN, "sg13g2"), typical("sg13g2")), kit.spiceinit())
    print(error.value)
    assert str(folder) in str(error.value)
    assert "sg13_lv_nmos at L = 0.13 um does not fall to gm/ID 0.3 S/A" in str(error.value)


def test_missing_raw_file_names_the_folder(tmp_path):
    kit = kits.load("sg13g2")
    with pytest.raises(TableError, match=f"ngspice wrote no noise.raw in {tmp_path}"):
        noise.collect(tmp_path, kit, corners.devices(DESIGN, "sg13g2"), typical("sg13g2"))


def test_run_stopped_early_fails(tables, tmp_path):
    folder = tables["sg13g2"]["folder"]
    data = (folder / "noise.raw").read_bytes()
    (tmp_path / "noise.raw").write_bytes(data[:data.rfind(b"Title:")])
    kit = kits.load("sg13g2")
    expected = 1 + noise.bias_points(kit)[0] * (1 + 2 * len(kit.TABLE_LENGTHS))
    with pytest.raises(TableError, match=f"{tmp_path}: {expected - 1} plots in noise.raw, .* need {expected}; the run stopped early"):
        noise.collect(tmp_path, kit, corners.devices(DESIGN, "sg13g2"), typical("sg13g2"))


def test_cut_raw_file_fails(tables, tmp_path):
    folder = tables["sg13g2"]["folder"]
    data = (folder / "noise.raw").read_bytes()
    (tmp_path / "noise.raw").write_bytes(data[:len(data) - 100])
    kit = kits.load("sg13g2")
    with pytest.raises(TableError, match=f"fewer than its .* points \\(run in {tmp_path}\\)"):
        noise.collect(tmp_path, kit, corners.devices(DESIGN, "sg13g2"), typical("sg13g2"))


def test_missing_bias_point_fails(tables):
    header, arrays = tables["sky130"]["nmos"]
    broken = {**arrays, "gamma": arrays["gamma"][:, 1:]}
    with pytest.raises(TableError, match=r"here: gamma holds 78 points, the grid 91 \(13, 7\)"):
        noise.check(header, broken, "here")


def test_missing_flicker_slope_fails(tables):
    header, arrays = tables["sky130"]["nmos"]
    broken = {name: values for name, values in arrays.items() if name != "flicker_slope"}
    with pytest.raises(TableError, match="here: no flicker_slope"):
        noise.check(header, broken, "here")


def test_not_a_number_fails(tables):
    header, arrays = tables["sky130"]["pmos"]
    flicker = arrays["flicker"].copy()
    flicker[4, 2] = np.nan
    with pytest.raises(TableError, match="here: flicker is not finite and positive at L = 0.5 um, bias point 3"):
        noise.check(header, {**arrays, "flicker": flicker}, "here")


def test_rising_gm_id_fails(tables):
    header, arrays = tables["sg13g2"]["nmos"]
    gm_id = arrays["gm_id"].copy()
    gm_id[0, 3] = gm_id[0, 2] + 0.1
    with pytest.raises(TableError, match="here: gm/ID does not fall from bias point 3 to 4 at L = 0.13 um"):
        noise.check(header, {**arrays, "gm_id": gm_id}, "here")


# Lookups

def synthetic(tops):
    """A table linear in length and gm/ID, with the given top gm/ID at each of three lengths."""
    lengths = np.array([0.5, 1.0, 2.0])
    gm_id = np.array([np.linspace(top, 5.0, 4) for top in tops])
    header = {"model": "model", "corner": "tt", "grid": {"length": lengths.tolist(), "bias": 4}}
    arrays = {"length": lengths, "gm_id": gm_id, "vgs": np.tile([0.3, 0.4, 0.5, 0.6], (3, 1)),
              "id_w": np.ones((3, 4)), "gamma": 0.5 + 0.01 * gm_id + 0.05 / lengths[:, None],
              "flicker": 1e-10 * (1 + 0.02 * gm_id) * (1 + 1 / lengths[:, None])}
    return header, arrays


def test_lookup_interpolates():
    header, arrays = synthetic([20.0, 20.0, 20.0])
    # lengths are weighed in 1/L, in which the synthetic table is a straight line
    assert lookup.noise_value(header, arrays, "gamma", 0.75, 12.0) == pytest.approx(0.5 + 0.12 + 0.05 / 0.75)
    assert lookup.noise_value(header, arrays, "flicker", 1.5, 8.0) == pytest.approx(1e-10 * 1.16 * (1 + 1 / 1.5))
    assert lookup.noise_value(header, arrays, "gamma", 2.0, 20.0) == pytest.approx(0.5 + 0.2 + 0.025)
    assert lookup.noise_value(header, arrays, "gamma", 0.5, 5.0) == pytest.approx(0.5 + 0.05 + 0.1)


def test_lookup_past_length_edges_fails():
    header, arrays = synthetic([20.0, 20.0, 20.0])
    with pytest.raises(TableError, match="gamma of model at tt: length = 0.499 um is below the noise table's lowest 0.5 um"):
        lookup.noise_value(header, arrays, "gamma", 0.499, 10.0)
    with pytest.raises(TableError, match="flicker of model at tt: length = 2.001 um is above the noise table's highest 2 um"):
        lookup.noise_value(header, arrays, "flicker", 2.001, 10.0)


def test_lookup_past_gm_id_edges_fails():
    header, arrays = synthetic([20.0, 20.0, 20.0])
    with pytest.raises(TableError, match="gamma of model at tt: gm_id = 20.01 S/A is above the noise table's greatest 20 S/A"):
        lookup.noise_value(header, arrays, "gamma", 0.75, 20.01)
    with pytest.raises(TableError, match="flicker of model at tt: gm_id = 4.99 S/A is below the noise table's least 5 S/A"):
        lookup.noise_value(header, arrays, "flicker", 0.75, 4.99)


def test_lookup_takes_the_lower_top_of_two_lengths():
    for tops, short in (([20.0, 18.0, 20.0], "1"), ([18.0, 20.0, 18.0], "0.5")):
        header, arrays = synthetic(tops)
        lookup.noise_value(header, arrays, "gamma", 0.75, 18.0)
        with pytest.raises(TableError, match=f"gm_id = 19 S/A is above the noise table's greatest 18 S/A "
                                             f"at length = {short} um"):
            lookup.noise_value(header, arrays, "gamma", 0.75, 19.0)


def test_lookup_on_real_table_edges(tables):
    header, arrays = tables["sg13g2"]["pmos"]
    lengths = arrays["length"]
    lookup.noise_value(header, arrays, "gamma", lengths[0], 10.0)
    lookup.noise_value(header, arrays, "flicker", lengths[-1], 10.0)
    with pytest.raises(TableError, match="length = 0.1299 um is below the noise table's lowest 0.13 um"):
        lookup.noise_value(header, arrays, "gamma", 0.1299, 10.0)
    with pytest.raises(TableError, match="length = 8.001 um is above the noise table's highest 8 um"):
        lookup.noise_value(header, arrays, "flicker", 8.001, 10.0)
    top = arrays["gm_id"][0, 0]
    with pytest.raises(TableError, match=f"gamma of sg13_lv_pmos at tt: gm_id = {top + 0.01:g} S/A is above the noise table.s greatest"):
        lookup.noise_value(header, arrays, "gamma", lengths[0], top + 0.01)
    bottom = arrays["gm_id"][0, -1]
    with pytest.raises(TableError, match=f"flicker of sg13_lv_pmos at tt: gm_id = {bottom - 0.01:g} S/A is below the noise table.s least"):
        lookup.noise_value(header, arrays, "flicker", lengths[0], bottom - 0.01)


# Table against one device across the SKY130 PMOS hump

HUMP_LENGTH = 1.0
HUMP_TOLERANCE = 0.10
HUMP_STEP = 0.001


def single_pmos_noise(kit_name, header, goal, folder):
    """VSG, gm, ID and drain noise spectrum of one table finger biased at a gm/ID on the top branch."""
    kit = kits.load(kit_name)
    model = header["model"]
    gm, current = (kit.op_vector("r", model, quantity) for quantity in ("gm", "id"))
    lines = [f"* {model} near gm/ID {goal:g} S/A", kit.corner_lib(header["process"]),
             f".temp {header['temperature']:g}", "vgr 0 gr 0 ac 1", f"vdr 0 dr {header['vds']:g}",
             kit.instance("r", "dr", "gr", "0", "0", model, kit.FINGER_WIDTH, HUMP_LENGTH), "hr or 0 vdr 1"]

    # sweep VSG finely
    sweep = lines + [".control", "set filetype=binary", f"save v(gr) {gm} {current}",
                     f"dc vgr 0 {header['supply'] + HUMP_STEP / 10:g} {HUMP_STEP:g}",
                     "let vsg = -v(gr)", f"let gmid = {gm} / abs({current})",
                     "write sweep.raw vsg gmid", ".endc", ".end", ""]
    print(f"sweeping {model} at L = {HUMP_LENGTH:g} um in {HUMP_STEP * 1e3:g} mV steps", flush=True)
    ngspice.run(folder / "sweep", "\n".join(sweep), kit.spiceinit())
    curve = ngspice.plots(folder / "sweep", "sweep.raw")[0]
    vsg, gm_id = (np.asarray(curve[name], dtype=float) for name in ("v(vsg)", "gmid"))

    # find the goal on the top branch
    start = falling_branch(gm_id)
    branch, branch_vsg = gm_id[start:], vsg[start:]
    print(f"top branch from VSG {branch_vsg[0]:.3f} V at gm/ID {branch[0]:.2f} S/A "
          f"to {branch_vsg[-1]:.3f} V at {branch[-1]:.2f} S/A", flush=True)
    if branch[-1] <= goal <= branch[0]:
        bias = float(np.interp(goal, branch[::-1], branch_vsg[::-1]))
    else:
        nearest = 0 if goal > branch[0] else -1
        bias = float(branch_vsg[nearest])
        print(f"the top branch does not reach gm/ID {goal:g} S/A, so the device sits at its nearest "
              f"{branch[nearest]:.2f} S/A", flush=True)

    # take the noise spectrum at that VSG
    spectrum = lines + [".control", "set filetype=binary", f"alter vgr dc = {bias:.6f}", "op",
                        f"let gm = {gm}", f"let id = abs({current})", "write noise.raw gm id", "set appendwrite",
                        f"noise v(or) vgr {noise.SWEEP}", "setplot previous", "let s = onoise_spectrum^2",
                        "write noise.raw s", ".endc", ".end", ""]
    print(f"running the noise analysis at VSG {bias:.4f} V", flush=True)
    ngspice.run(folder / "noise", "\n".join(spectrum), kit.spiceinit())
    plots = ngspice.plots(folder / "noise", "noise.raw")
    if len(plots) != 2 or not {"gm", "id"} <= plots[0].keys() or not {"frequency", "s"} <= plots[1].keys():
        raise TableError(f"{folder / 'noise'}: noise.raw does not hold gm, id and the spectrum s")
    frequency = np.real(np.asarray(plots[1]["frequency"]))
    density = np.real(np.asarray(plots[1]["s"]))
    if len(frequency) != len(noise.FREQUENCIES) or not np.allclose(frequency, noise.FREQUENCIES, rtol=1e-6):
        raise TableError(f"{folder / 'noise'}: the spectrum does not hold the {len(noise.FREQUENCIES)} frequencies "
                         f"{noise.FREQUENCIES[0]:g} to {noise.FREQUENCIES[-1]:g} Hz")
    return bias, float(plots[0]["gm"][0]), float(plots[0]["id"][0]), frequency, density


HUMP_MISS = ("at gm/ID 18 S/A (VSG 0.862 V) the table is 23.8 % off in gamma (0.638 against 0.515) and 21.2 % "
             "off in B (2.24e-10 against 2.84e-10 V^2 um^2), as its points at 19.9 and 16.8 S/A straddle the hump")


@pytest.mark.parametrize("goal", [pytest.param(18.0, marks=pytest.mark.xfail(strict=False, reason=HUMP_MISS)), 12.0],
                         ids=lambda goal: f"gm_id_{goal:g}")
def test_noise_near_the_pmos_hump(tables, tmp_path, goal):
    header, arrays = tables["sky130"]["pmos"]
    width = kits.load("sky130").FINGER_WIDTH
    bias, gm, current, frequency, density = single_pmos_noise("sky130", header, goal, tmp_path)
    gm_id = gm / current

    # split the spectrum as the table does
    where = f"{header['model']} L = {HUMP_LENGTH:g} um, VSG = {bias:.4f} V"
    white, part, _ = noise.white_and_flicker(frequency, density, where)
    temperature = header["temperature"] + noise.KELVIN
    run_gamma = white / (4 * BOLTZMANN * temperature * gm)
    run_flicker = part[noise.FLICKER_STORED] / gm ** 2 * noise.FLICKER_STORED * width * HUMP_LENGTH

    # compare with the table at the run's gm/ID
    table_gamma = lookup.noise_value(header, arrays, "gamma", HUMP_LENGTH, gm_id)
    table_flicker = lookup.noise_value(header, arrays, "flicker", HUMP_LENGTH, gm_id)
    gamma_error = abs(table_gamma - run_gamma) / run_gamma
    flicker_error = abs(table_flicker - run_flicker) / run_flicker
    print(f"{where}, gm/ID = {gm_id:.3f} S/A: gamma {run_gamma:.4f} run, {table_gamma:.4f} table "
          f"({gamma_error:.1%} off); B {run_flicker:.4g} run, {table_flicker:.4g} table V^2 um^2 "
          f"({flicker_error:.1%} off)", flush=True)
    assert gamma_error <= HUMP_TOLERANCE and flicker_error <= HUMP_TOLERANCE, \
        f"gamma {gamma_error:.1%} and B {flicker_error:.1%} off at gm/ID {gm_id:.2f} S/A, limit {HUMP_TOLERANCE:.0%}"


# Flicker at the chopping frequency against one device of each kind

CHOP_FINGERS = 3
CHOP_LENGTH = 2.5
CHOP_GM_ID = 12.0
CHOP_TOLERANCE = 0.10
CHOP_DEVICES = [(kit_name, kind) for kit_name in ("sky130", "sg13g2") for kind in ("nmos", "pmos")]


def chopping_frequency(kit_name):
    limits = design.load(DESIGN, kit_name)["limits"]
    return opcheck.typical_corner(ROOT / limits)["params"]["fchop"]


def built_device(kit_name, kind):
    index = ROOT / "build" / "tables" / kit_name / "index.json"
    if not index.exists():
        pytest.fail(f"{index} is missing; run make tables before the tests")
    return lookup.Device(kit_name, corners.devices(DESIGN, kit_name)[kind], "tt", ROOT / "build")


@pytest.fixture(scope="module")
def chopped(tmp_path_factory):
    """gm, ID and drain noise at fchop of one multi-finger device per kind, one deck per kit."""
    need("ngspice")
    found = {}
    for kit_name, kit, models, corner in each_kit():
        fchop = chopping_frequency(kit_name)
        width = CHOP_FINGERS * kit.FINGER_WIDTH
        drain = corner["vdd"] / 2
        lines = [f"* flicker at fchop, {kit_name} tt", kit.corner_lib("tt"), f".temp {corner['temp']:g}"]

        # bias each device at the table's VGS for the chosen gm/ID
        for kind in ("nmos", "pmos"):
            name = kind[0]
            bias = built_device(kit_name, kind).at("vgs", CHOP_LENGTH, gm_id=CHOP_GM_ID, vds=drain)
            if kind == "nmos":
                lines += [f"vg{name} g{name} 0 {bias:.6f} ac 1", f"vd{name} d{name} 0 {drain:g}"]
            else:
                lines += [f"vg{name} 0 g{name} {bias:.6f} ac 1", f"vd{name} 0 d{name} {drain:g}"]
            lines += [kit.instance(name, f"d{name}", f"g{name}", "0", "0", models[kind], width, CHOP_LENGTH,
                                   nf=CHOP_FINGERS), f"h{name} o{name} 0 vd{name} 1"]

        # read the operating point, then the drain noise at fchop alone
        lines += [".control", "op"]
        for kind in ("nmos", "pmos"):
            name = kind[0]
            lines += [f"let gm{name} = {kit.op_vector(name, models[kind], 'gm')}",
                      f"let id{name} = abs({kit.op_vector(name, models[kind], 'id')})", f"print gm{name} id{name}"]
        # A noise run of a single point leaves its spectrum as the current plot, so no setplot is needed.
        for kind in ("nmos", "pmos"):
            name = kind[0]
            lines += [f"noise v(o{name}) vg{name} lin 1 {fchop:g} {fchop:g}",
                      f"let drain{name} = onoise_spectrum^2", f"print drain{name}"]
        lines += [".endc", ".end", ""]

        print(f"running the {kit_name} devices at fchop = {fchop:g} Hz", flush=True)
        start = time.monotonic()
        values = spice.run("\n".join(lines), kit.spiceinit(), tmp_path_factory.mktemp(f"chopped_{kit_name}"))
        print(f"{kit_name} fchop deck ran in {time.monotonic() - start:.2f} s", flush=True)
        for kind in ("nmos", "pmos"):
            name = kind[0]
            found[kit_name, kind] = {"fchop": fchop, "width": width,
                                     **{key: values[f"{key}{name}"] for key in ("gm", "id", "drain")}}
    return found


@pytest.mark.parametrize("device", CHOP_DEVICES, ids=lambda device: f"{device[0]}-{device[1]}")
def test_flicker_at_fchop_predicts_another_size(chopped, device):
    kit_name, kind = device
    reference = chopped[device]
    fchop, width, gm = reference["fchop"], reference["width"], reference["gm"]
    gm_id = gm / reference["id"]
    table = built_device(kit_name, kind)
    header, _ = table.noise()

    # predict S_vg from the built tables, with B carried to fchop and held at 1 kHz
    temperature = header["temperature"] + noise.KELVIN
    thermal = 4 * BOLTZMANN * temperature * table.at("gamma", CHOP_LENGTH, gm_id=gm_id) / gm
    area = fchop * width * CHOP_LENGTH
    predicted = thermal + table.at("flicker", CHOP_LENGTH, gm_id=gm_id, frequency=fchop) / area
    held = thermal + table.at("flicker", CHOP_LENGTH, gm_id=gm_id) / area
    simulated = reference["drain"] / gm ** 2
    error, held_error = predicted / simulated - 1, held / simulated - 1
    slope = table.at("flicker_slope", CHOP_LENGTH, gm_id=gm_id)
    print(f"{kit_name} {kind} W = {width:g} um in {CHOP_FINGERS} fingers, L = {CHOP_LENGTH:g} um, "
          f"gm/ID = {gm_id:.2f} S/A, 1/f^{slope:.3f}: S_vg({fchop:g} Hz) {simulated:.4g} V^2/Hz ngspice, "
          f"{predicted:.4g} from the tables ({error:+.1%}), {held:.4g} with B held at 1 kHz ({held_error:+.1%})")
    assert abs(error) <= CHOP_TOLERANCE, \
        f"{kit_name} {kind}: S_vg at fchop {error:+.1%} off ngspice, limit {CHOP_TOLERANCE:.0%}"
