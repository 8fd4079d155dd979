# Unit-built SG13G2 case beside ngspice

import json
import math
import re
import shutil
import time
import tomllib

import pytest

from conftest import ROOT, UNIT_CASE, UNIT_GENERATOR, need, tables, unit_generator
from ken_sizer import beside, cli, schematic, sizing

KIT = "sg13g2"
CIRCUIT = "composite"
DESIGN = ROOT / "designs" / "chopamp.toml"
CASE, GENERATOR = UNIT_CASE, UNIT_GENERATOR
LIMITS = ROOT / "signoff" / "chopamp_sg13g2.limits.toml"
CORNERS = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]

# figures held to their tolerance at every locked corner, and the one only printed
HELD = {"gain_db": ("ac", "gain_db"), "pm_deg": ("ac", "pm_deg"), "idd": ("op", "idd"), "noise": ("noise", "vn_fchop")}
PRINTED = {"ugf_hz": ("ac", "ugf_hz")}
UNITS = {"gain_db": (1, "dB"), "pm_deg": (1, "deg"), "idd": (1e6, "uA"), "noise": (1e9, "nV/rtHz"), "ugf_hz": (1e-6, "MHz")}


def predict_status(path, capsys):
    """Exit status and error output of ken-sizer predict on a sizing file."""
    status = cli.main(["--build", str(tables()), "predict", str(path), "--kit", KIT, "--design", str(DESIGN)])
    return status, capsys.readouterr().err


@pytest.fixture(scope="module")
def beside_case(tmp_path_factory):
    """ngspice's figures of the case at every locked corner, and the sizer's predictions of it."""
    need("ngspice")
    need("xschem")
    folder = tmp_path_factory.mktemp("case_sg13g2")
    source = folder / "build" / KIT / "sizing.json"
    source.parent.mkdir(parents=True)
    shutil.copy(CASE, source)

    # the limits path of a sizing is relative to the project
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        print(f"running the ac, noise and op benches of the case at {', '.join(CORNERS)}")
        start = time.monotonic()
        found = beside.measure(KIT, source, folder / "beside", jobs=2, circuits=[CIRCUIT], corners=CORNERS,
                               benches=("ac", "noise", "op"), samples=0)
        print(f"benches of the case at {len(CORNERS)} corners in {time.monotonic() - start:.1f} s")
        predicted = beside.predictions(KIT, source, CIRCUIT, DESIGN, tables())
    return found[CIRCUIT]["corners"], predicted


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", CORNERS)
def test_case_predictions_within_tolerance(beside_case, corner):
    measured, predicted = beside_case[0][corner], beside_case[1][corner]
    error = beside.errors(predicted, measured)

    # print each figure beside its prediction
    for key, (bench, figure) in {**HELD, **PRINTED}.items():
        scale, unit = UNITS[key]
        share = "" if key in ("gain_db", "pm_deg") else " share"
        bar = f"tolerance {beside.TOLERANCES[key]:g}{share}" if key in HELD else "printed only"
        print(f"{KIT} case at {corner}: {key} predicted {predicted[key] * scale:.4g} {unit}, ngspice "
              f"{measured[bench][figure] * scale:.4g} {unit}, error {error[key]:+.4g}{share} ({bar})")
    assert all(math.isfinite(value) for value in error.values())
    outside = beside.misses({key: error[key] for key in HELD})
    assert outside == [], f"outside tolerance at {corner}: " + ", ".join(f"{key} {error[key]:+.4g}" for key in outside)


def test_case_draws_no_input_pmos(tmp_path, monkeypatch):
    need("xschem")
    case = json.loads(CASE.read_text())
    (tmp_path / KIT).mkdir()
    shutil.copy(CASE, tmp_path / KIT / "sizing.json")
    monkeypatch.chdir(ROOT)
    print("writing the case's schematics at tt")
    schematic.write(KIT, tmp_path)
    netlist = (tmp_path / "xschem" / KIT / "chopamp.spice").read_text()
    lines = {line.split()[0]: line.split() for line in netlist.splitlines() if line.startswith("X")}

    # compare each instance of the block with its device in the case
    assert sorted(lines) == sorted(f"X{device['name']}" for device in case["devices"])
    for device in case["devices"]:
        order = ("top", "bottom") if device["kind"] == "mim" else ("d", "g", "s", "b")
        words = lines[f"X{device['name']}"]
        assert words[1:len(order) + 1] == [device["pins"][pin] for pin in order], words
        assert words[len(order) + 1] == device["model"], words

    # count the gates of each chopper by kind
    kinds = {chopper: sorted(lines[name][5] for name in lines if name.startswith(f"XM{chopper}"))
             for chopper in ("SI", "SO")}
    print(f"input chopper gates: {kinds['SI']}; output chopper gates: {kinds['SO']}")
    assert kinds["SI"] == ["sg13_lv_nmos"] * 4
    assert kinds["SO"] == ["sg13_lv_nmos"] * 4 + ["sg13_lv_pmos"] * 4


def test_case_predicts_through_the_cli(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    status, error = predict_status(CASE, capsys)
    print(f"ken-sizer predict on the case exits with {status}")
    assert status == 0, error


def test_case_matches_its_generator(tmp_path, monkeypatch):
    """The committed case is exactly what its generator writes."""
    generator = unit_generator()

    # The generator writes beside its own file, so it is pointed into tmp_path.
    monkeypatch.setattr(generator, "__file__", str(tmp_path / GENERATOR.name))
    generator.main()
    written = json.loads((tmp_path / CASE.name).read_text())
    committed = json.loads(CASE.read_text())

    # compare the devices one by one, then the rest of the file
    names = [device["name"] for device in committed["devices"]]
    print(f"comparing the {len(names)} devices of the case with the generator's")
    assert [device["name"] for device in written["devices"]] == names
    for made, kept in zip(written["devices"], committed["devices"]):
        assert made == kept, f"{kept['name']} differs from the generator's"
    assert written == committed
    assert (tmp_path / CASE.name).read_text() == CASE.read_text()


def device(data, name):
    return next(each for each in data["devices"] if each["name"] == name)


def without_role(role):
    def change(data):
        data["devices"] = [each for each in data["devices"] if each["role"] != role]
    return change


def renamed_role(old, new):
    def change(data):
        for each in data["devices"]:
            if each["role"] == old:
                each["role"] = new
    return change


# each variant of the case with the message that must name its fault
FAULTS = [
    pytest.param(None, "not a readable sizing", id="cut short"),
    pytest.param(lambda data: data.pop("iref"), "iref must be a current in A between 0 and 1 mA, not None", id="no iref"),
    pytest.param(lambda data: device(data, "M3").pop("w"), "M3: mirror has w = None", id="M3 without w"),
    pytest.param(without_role("switch_out_p"), "no device of the role switch_out_p", id="no switch_out_p"),
    pytest.param(lambda data: device(data, "M1").update(w="sixty"), "M1: pair has w = 'sixty'", id="garbled w"),
    pytest.param(lambda data: device(data, "M6U").update(nf=4.5), "M6U: second_upper has nf = 4.5", id="garbled nf"),
    pytest.param(lambda data: data.update(iref="3 uA"), "iref must be a current in A between 0 and 1 mA, not '3 uA'",
                 id="garbled iref"),
    pytest.param(lambda data: device(data, "M1").update(model="sg13_lv_nmos"), "M1 (pair) is a sg13_lv_nmos pmos",
                 id="garbled model"),
    pytest.param(lambda data: data.update(kit="sky130"), "a sizing of the kit 'sky130', not sg13g2", id="garbled kit"),
    pytest.param(renamed_role("mirror_upper", "mirror_uper"), "M3U has the role 'mirror_uper', which the amplifier "
                 "does not take", id="misspelt upper role"),
]


def faulty_case(tmp_path, change):
    """A copy of the case in tmp_path with one fault; None cuts the text short."""
    text = CASE.read_text()
    if change is None:
        text = text[:len(text) // 2]
    else:
        data = json.loads(text)
        change(data)
        text = json.dumps(data, indent=2)
    path = tmp_path / "faulty_sizing.json"
    path.write_text(text)
    return path


@pytest.mark.parametrize("change, message", FAULTS)
def test_faulty_case_fails_in_predict(tmp_path, monkeypatch, change, message):
    path = faulty_case(tmp_path, change)
    monkeypatch.chdir(ROOT)
    with pytest.raises(sizing.SizingError, match=re.escape(message)) as raised:
        sizing.predict(path, DESIGN, KIT, tables())
    print(f"predict refuses the case: {raised.value}")


@pytest.mark.parametrize("change, message", FAULTS)
def test_faulty_case_fails_in_the_cli(tmp_path, monkeypatch, capsys, change, message):
    path = faulty_case(tmp_path, change)
    monkeypatch.chdir(ROOT)
    status, error = predict_status(path, capsys)
    print(f"ken-sizer predict exits with {status}: {error.strip()}")
    assert status == 2
    assert message in error
