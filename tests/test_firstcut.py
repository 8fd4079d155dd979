# First-cut hand figures

import math

import pytest

from conftest import ROOT, committed_sizes, need
from ken_sizer import circuit, design, firstcut, kits, spice

DESCRIPTION = ROOT / "designs" / "chopamp.toml"


@pytest.fixture(scope="module")
def spec():
    data = design.load(DESCRIPTION, "sky130")
    data["limits"] = str(ROOT / data["limits"])
    data["sizes"] = committed_sizes()
    return data


@pytest.fixture(scope="module")
def hand(spec, tmp_path_factory):
    need("ngspice")
    print("running the first-cut operating points at every locked corner")
    return firstcut.run(spec, tmp_path_factory.mktemp("firstcut"))


@pytest.fixture(scope="module")
def amplifier(spec, tmp_path_factory):
    """Operating point and open-loop response of the whole amplifier at tt."""
    need("ngspice")
    corner = firstcut.typical_corner(spec["limits"])
    models = {key: spec[key] for key in ("nmos", "pmos", "pair", "mim")}
    devices = circuit.chopamp(spec["sizes"], models)
    vdd, params = corner["vdd"], corner["params"]
    pmos = spec["pmos"]
    deck = "\n".join([
        "* amplifier at tt",
        kits.load("sky130").corner_lib("tt"),
        circuit.spice_subckt("chopamp", circuit.PORTS, devices),
        f"vdd vdd 0 {vdd}", "vss vss 0 0", f"iref ibias vss {spec['iref']}",
        f"vph1 ph1 0 {vdd}", "vph2 ph2 0 0",
        f"vcm cm 0 {vdd * params['vcm_ratio']}", "vin inp cm dc 0 ac 1",
        "rf out inn 1g", "cf inn cm 1", f"cl out 0 {params['cload']}",
        "xdut inp inn out ibias ph1 ph2 vdd vss chopamp",
        ".control", "op",
        f"let gm1 = @m.xdut.xm1.m{pmos}[gm]", f"let i5 = @m.xdut.xm5.m{pmos}[id]",
        "let vsg1 = v(xdut.tail) - v(xdut.g1)", "let idd = -i(vdd)", "print gm1 i5 vsg1 idd",
        "let o1 = v(xdut.o1)", "let gate3 = v(xdut.gm)", "let output = v(out)", "print o1 gate3 output",
        "ac dec 40 0.1 100meg", "meas ac ugf_hz when vdb(out)=0", "meas ac gain_db find vdb(out) at=1",
        "let phase = 180/pi*cph(v(out))", "meas ac phase_ugf find phase when vdb(out)=0",
        ".endc", ".end", ""])
    print("running the amplifier at tt")
    return spice.run(deck, kits.load("sky130").spiceinit(), tmp_path_factory.mktemp("amplifier"))


def close(hand_value, simulated, tolerance):
    return abs(hand_value - simulated) <= tolerance * abs(simulated)


def test_hand_figures_against_amplifier(hand, amplifier):
    steps, figures = hand
    print(f"gm1 {figures['gm1']:.3e} against {amplifier['gm1']:.3e}")
    assert close(figures["gm1"], amplifier["gm1"], 0.15)
    print(f"I5 {figures['i5']:.3e} against {abs(amplifier['i5']):.3e}")
    assert close(figures["i5"], abs(amplifier["i5"]), 0.15)
    print(f"VSG1 {figures['vsg1']:.3f} against {amplifier['vsg1']:.3f}")
    assert close(figures["vsg1"], amplifier["vsg1"], 0.05)

    # Cc seen by the amplifier, from its own gm1 and unity-gain frequency
    seen = amplifier["gm1"] / (2 * math.pi * amplifier["ugf_hz"])
    print(f"Cc {figures['cc']:.3e} against {seen:.3e} from the unity-gain frequency")
    assert close(figures["cc"], seen, 0.25)


def test_predictions_against_amplifier(hand, amplifier):
    _, figures = hand
    margin = 180 + amplifier["phase_ugf"]
    print(f"gain {figures['gain_db']:.1f} dB against {amplifier['gain_db']:.1f} dB")
    assert abs(figures["gain_db"] - amplifier["gain_db"]) < 3
    print(f"phase margin {figures['pm_deg']:.1f} deg against {margin:.1f} deg")
    assert abs(figures["pm_deg"] - margin) < 8
    print(f"supply current {figures['idd']:.3e} A against {amplifier['idd']:.3e} A")
    assert close(figures["idd"], amplifier["idd"], 0.1)


def test_balance_of_the_second_stage_against_amplifier(hand, amplifier, spec):
    # with phase 1 held, o1 balances M6 against M7 and the mirror gate carries half the tail current
    _, figures = hand
    shown = figures["offset"]["figures"]
    corner = firstcut.typical_corner(spec["limits"])
    vcm = corner["vdd"] * corner["params"]["vcm_ratio"]
    print(f"output {amplifier['output']:.4f} V against the common mode {vcm:.4f} V")
    assert abs(amplifier["output"] - vcm) < 5e-3
    measured = amplifier["o1"] - amplifier["gate3"]
    print(f"o1 shift {shown['o1_shift'] * 1e3:.2f} mV against {measured * 1e3:.2f} mV in the amplifier")
    assert abs(shown["o1_shift"] - measured) < 1e-3


def test_offset_predictions(hand):
    _, figures = hand
    for case in ("offset", "offset_half_pair"):
        band = figures[case]
        for name, part in band["terms"].items():
            print(f"{case} {name}: {part['mean'] * 1e6:+.2f} uV, sigma {part['sigma'] * 1e6:.2f} uV")
        print(f"{case}: {band['low'] * 1e6:+.1f} to {band['high'] * 1e6:+.1f} uV")
        assert list(band["terms"]) == ["second_stage", "switching", "injection", "duty_cycle", "pair_dependent"]
        assert band["sigma"] > 0 and band["low"] < band["mean"] < band["high"]

    # halving the pair raises the unchopped spread and leaves A1 about where it was
    built, halved = figures["offset"]["figures"], figures["offset_half_pair"]["figures"]
    assert halved["unchopped_sigma"] > built["unchopped_sigma"]
    assert abs(math.log10(halved["a1"] / built["a1"])) < 0.1
    assert figures["mismatch"]["seed"] == 1 and figures["mismatch"]["copies"] == 100


def test_every_step_holds_at_tt(hand):
    steps, _ = hand
    for step, rule, text, holds in steps:
        print(f"step {step}: {text}")
    assert all(holds for *_, holds in steps)


def test_headroom_at_every_locked_corner(hand, spec):
    _, figures = hand
    names = [corner["name"] for corner in firstcut.corners(spec["limits"])]
    assert list(figures["headroom"]) == names
    for name, room in figures["headroom"].items():
        print(f"{name}: tail margin {room['vsd5'] - room['vdsat5']:+.3f} V")
        assert room["vsd5"] > room["vdsat5"] and room["vsd1"] > room["vdsat1"]


# Limits of the steps, from a made-up operating point
OP = {"cc": 2.2e-12, "m1_gm": 20e-6, "m1_gds": 50e-9, "m1_vdsat": 0.05, "m3_gds": 50e-9, "m5_id": -2.2e-6,
      "m5_vdsat": 0.1, "m6_gm": 200e-6, "m6_gds": 1e-6, "m6_id": 15e-6, "m6_cgg": 0.3e-12, "m7_id": -15e-6,
      "m7_gds": 1e-6, "vsg1": 0.9, "vgs3": 0.7, "rz": 20e3, "ron_in": 2e3, "ron_out": 8e3,
      "m3_gm": 10e-6, "m3_cgg": 0.2e-12, "m1_cgg": 0.5e-12, "mson_cgg": 1e-15, "msop_cgg": 1e-15,
      "m1_cdg": -0.1e-12, "m3_cdg": -0.05e-12, "m6_cdg": -0.1e-12,
      **{f"{device}_{name}": 1e-15 for device in ("m1", "m3", "mson", "msop") for name in ("cdd", "capbd", "cgdo")}}
CORNER = {"name": "tt", "vdd": 1.62, "temp": 27, "params": {"cload": 10e-12, "vcm_ratio": 0.3, "rbridge": 1e3}}
SPEC = {"iref": 1.5e-6}


def holds(op, step):
    steps, _ = firstcut.calculate(SPEC, CORNER, op, 1e6)
    return dict((number, ok) for number, _, _, ok in steps)[step]


@pytest.mark.parametrize("ratio, expected", [(0.221, True), (0.219, False)])
def test_step1_limit(ratio, expected):
    op = dict(OP, cc=ratio * 10e-12)
    assert holds(op, "1") is expected


@pytest.mark.parametrize("vsg1, expected", [(1.62 - 0.486 - 0.101, True), (1.62 - 0.486 - 0.099, False)])
def test_step5_limit(vsg1, expected):
    assert holds(dict(OP, vsg1=vsg1), "5") is expected


@pytest.mark.parametrize("gm6, expected", [(2.2 * 20e-6 * 10 / 2.2 * 1.01, True), (2.2 * 20e-6 * 10 / 2.2 * 0.99, False)])
def test_step6_limit(gm6, expected):
    assert holds(dict(OP, m6_gm=gm6), "6") is expected


def test_predicted_current_adds_the_branches():
    _, figures = firstcut.calculate(SPEC, CORNER, OP, 1e6)
    assert figures["idd"] == pytest.approx(1.5e-6 + 2.2e-6 + 15e-6)


def test_missing_tt_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.62\ntemp = 125\n')
    with pytest.raises(firstcut.FirstCutError, match="no tt corner"):
        firstcut.typical_corner(limits)


def test_garbled_limits_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]\nname = ")
    with pytest.raises(firstcut.FirstCutError, match="not a readable"):
        firstcut.corners(limits)
