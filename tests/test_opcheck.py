# Operating-point check

import math

import pytest

from conftest import ROOT, committed_sizes, composite_spec, need, tables
from ken_sizer import circuit, design, kits, spice
from ken_sizer.sizing import opcheck, residual, stack, steps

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
    return opcheck.run(spec, tmp_path_factory.mktemp("opcheck"))


@pytest.fixture(scope="module")
def amplifier(spec, tmp_path_factory):
    """Operating point and open-loop response of the whole amplifier at tt."""
    need("ngspice")
    corner = opcheck.typical_corner(spec["limits"])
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
    _, figures = hand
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
    corner = opcheck.typical_corner(spec["limits"])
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
    checks, _ = hand
    for step, rule, text, holds in checks:
        print(f"step {step}: {text}")
    assert all(holds for *_, holds in checks)


def test_headroom_at_every_locked_corner(hand, spec):
    _, figures = hand
    names = [corner["name"] for corner in opcheck.corners(spec["limits"])]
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
    checks, _ = opcheck.calculate(SPEC, CORNER, op, 1e6)
    return dict((number, ok) for number, _, _, ok in checks)[step]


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
    _, figures = opcheck.calculate(SPEC, CORNER, OP, 1e6)
    assert figures["idd"] == pytest.approx(1.5e-6 + 2.2e-6 + 15e-6)


def test_missing_tt_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.62\ntemp = 125\n')
    with pytest.raises(opcheck.OpCheckError, match="no tt corner"):
        opcheck.typical_corner(limits)


def test_garbled_limits_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]\nname = ")
    with pytest.raises(opcheck.OpCheckError, match="not a readable"):
        opcheck.corners(limits)


# Composite pairs on SG13G2: the first candidate of the composite search with every stack, with the
# kit's least switches and a one-finger nulling device, which the sizer would otherwise choose
KIT = "sg13g2"




def instances(text):
    """Drain, gate, source and body of each device line of a deck, by instance name."""
    return {words[0]: words[1:5] for words in map(str.split, text.splitlines()) if words and words[0].startswith("x")}


def stacks(well):
    """Drain, gate, source and body of each stack of the op check's deck."""
    pair_body = {"source": None, "vdd": "vdd"}[well]
    return {"m8": ("nb", "nb", "vdd", "vdd"), "m5": ("d5", "nb", "vdd", "vdd"), "m7": ("d7", "nb", "vdd", "vdd"),
            "m1": ("d1", "cm", "s1", pair_body or "s1"), "m1h": ("d1", "cm", "s1h", pair_body or "s1h"),
            "m3": ("g3", "g3", "0", "0"), "m6": ("cm", "g6", "0", "0"),
            "m3t": ("g3t", "g3t", "0", "0"), "m6t": ("d6", "g6t", "0", "0")}


def line(name, d, g, s, b, model, size):
    return f"x{name} {d} {g} {s} {b} {model} w={size['w']:g}u l={size['l']:g}u ng={size['nf']}"


@pytest.mark.parametrize("well", ["source", "vdd"])
def test_deck_holds_each_stack(well):
    spec = composite_spec(KIT, well)
    sizes, module = spec["sizes"], kits.load(KIT)
    text = opcheck.deck(spec, opcheck.typical_corner(spec["limits"]), module)
    found = instances(text)

    # check both devices of each stack and the node between them
    for name, (drain, gate, source, body) in stacks(well).items():
        print(f"{name}: {found.get('x' + name)} under {found.get('x' + name + 'u')}")
        assert found[f"x{name}"] == [f"x_{name}", gate, source, body]
        assert found[f"x{name}u"] == [drain, gate, f"x_{name}", body]
    assert "xmru" not in found and "xmsonu" not in found

    # check the sizes: the halved pair halves its lower device only
    lines = text.splitlines()
    pair_body = "vdd" if well == "vdd" else "s1h"
    assert line("m1h", "x_m1h", "cm", "s1h", pair_body, spec["pair"], dict(sizes["pair"], w=sizes["pair"]["w"] / 2)) in lines
    assert line("m1hu", "d1", "cm", "x_m1h", pair_body, spec["pair"], sizes["pair_upper"]) in lines
    assert line("m6u", "cm", "g6", "x_m6", "0", spec["nmos"], sizes["second_upper"]) in lines
    assert not any(" m=" in each for each in lines if each.startswith("xm"))

    # check the probes of each upper device and the lower device's drop
    for name in ("m1", "m1h", "m3", "m5", "m6", "m7", "m8"):
        model = spec["nmos"] if name in ("m3", "m6") else spec["pmos"]
        for figure, known in (("gm", "gm"), ("gmb", "gmb"), ("vdsat", "vdss"), ("cdg", "cdg"), ("capbd", "cjd"), ("cgdo", "cgdol")):
            assert f"let {name}u_{figure} = @n.x{name}u.n{model}[{known}]" in lines
    assert "let m5_vds = abs(v(vdd) - v(x_m5))" in lines and "let m3_vds = abs(v(x_m3))" in lines


def test_deck_refuses_a_garbled_well():
    spec = composite_spec(KIT, "bulk")
    print("pair well 'bulk'")
    with pytest.raises(opcheck.OpCheckError, match="well is 'bulk'"):
        opcheck.deck(spec, opcheck.typical_corner(spec["limits"]), kits.load(KIT))


# A copy of the deck of the operating-point check at d67f8a8, for the committed sizes at tt, with the kit's root as {PDK_ROOT}
SIGNED_OFF_DECK = ROOT / "tests" / "cases" / "opcheck_sky130_tt.sp"


def test_plain_deck_is_the_signed_off_one(spec):
    module = kits.load("sky130")
    text = opcheck.deck(spec, opcheck.typical_corner(spec["limits"]), module).replace(module.pdk_root(), "{PDK_ROOT}")
    expected = SIGNED_OFF_DECK.read_text()
    print(f"plain deck of {len(text.splitlines())} lines against {SIGNED_OFF_DECK.name}")
    assert text == expected

    # a stacked mirror changes it
    stacked = dict(spec, sizes=dict(spec["sizes"], mirror_upper={"w": 80.0, "l": 2.0, "nf": 16}))
    assert opcheck.deck(stacked, opcheck.typical_corner(spec["limits"]), module).replace(module.pdk_root(), "{PDK_ROOT}") != expected


@pytest.fixture(scope="module")
def stacked_op(tmp_path_factory):
    need("ngspice")
    spec = composite_spec(KIT)
    corner = opcheck.typical_corner(spec["limits"])
    print("running the op check of the composite sizing at tt")
    return spec, corner, opcheck.operating_points(spec, corner, tmp_path_factory.mktemp("stacked"))


def test_mirror_stack_against_the_tables(stacked_op):
    spec, corner, op = stacked_op
    sizes = spec["sizes"]
    index = tables() / "tables" / KIT / "index.json"
    if not index.exists():
        pytest.fail(f"{index} is missing; run make tables before the tests")

    # the mirror diode carries half the tail current, as in the deck
    point = steps.Corner(KIT, {"nmos": spec["nmos"], "pmos": spec["pmos"]}, corner, {}, tables())
    device = steps.devices(point, sizes)
    half = spec["iref"] * (sizes["tail"]["w"] / sizes["tail"]["l"]) / (sizes["bias"]["w"] / sizes["bias"]["l"]) / 2
    expected = stack.Stack(device["mirror"], device["mirror_upper"]).diode(half)
    gm, gds = residual.stacked(op, "m3", "gm"), residual.stacked(op, "m3", "gds")
    print(f"mirror stack: gm {gm * 1e6:.3f} uS against {expected.gm * 1e6:.3f} uS, "
          f"gds {gds * 1e9:.3f} nS against {expected.gds * 1e9:.3f} nS, VGS {op['vgs3']:.4f} V against {expected.vg:.4f} V")
    assert gm == pytest.approx(expected.gm, rel=0.05)
    assert gds == pytest.approx(expected.gds, rel=0.05)

    # the lower device alone would be far off
    print(f"lower device alone: gds {op['m3_gds'] * 1e9:.1f} nS")
    assert op["m3_gds"] > 10 * gds


def test_calculate_counts_each_stack(stacked_op):
    spec, corner, op = stacked_op
    checks, figures = opcheck.calculate(spec, corner, op, spec["slew_rate"])
    for step, rule, text, holds in checks:
        print(f"step {step}: {text}")
    assert figures["gm1"] == residual.stacked(op, "m1", "gm")
    a1 = residual.stacked(op, "m1", "gm") / (residual.stacked(op, "m1", "gds") + residual.stacked(op, "m3", "gds"))
    assert figures["a1_db"] == pytest.approx(20 * math.log10(a1))

    # headroom: the stack's limit in place of VDSsat, and each lower device
    vsd5, limit5, vsd1, limit1 = opcheck.headroom(corner, op)
    print(f"tail {vsd5:.3f} V against {limit5:.3f} V, pair {vsd1:.3f} V against {limit1:.3f} V")
    assert limit1 == pytest.approx(op["m1_vds"] + abs(op["m1u_vdsat"]))
    assert limit5 == pytest.approx(op["m5_vds"] + abs(op["m5u_vdsat"]))
    lower = opcheck.lower_headroom(op)
    print(lower)
    assert set(lower) == set(steps.STACKED)
    assert all(0 < each["vds"] < corner["vdd"] and each["vdsat"] > 0 for each in lower.values())


def printout(spec, module):
    """A printout of every name the composite deck prints."""
    return {name: (0.4 if name == "vgs6_at_i7" else 1e-6) for name in opcheck.printed(spec, module)}


@pytest.mark.parametrize("change, message", [
    ({"vgs6_at_i7": 0.4}, None), ({"m3u_gmb": None}, "printed no m3u_gmb"), ({"m1_vds": None}, "printed no m1_vds"),
    ({"vgs6_at_i7": -3240.0}, "outside the supply"),
])
def test_run_short_of_a_stack_figure_fails(change, message, monkeypatch, tmp_path):
    spec = composite_spec(KIT)
    printed = printout(spec, kits.load(KIT))
    for name, value in change.items():
        if value is None:
            del printed[name]
        else:
            printed[name] = value
    print(f"printout with {change}")
    monkeypatch.setattr(opcheck.spice, "run", lambda *arguments: dict(printed))
    corner = opcheck.typical_corner(spec["limits"])
    if message is None:
        assert opcheck.operating_points(spec, corner, tmp_path) == printed
        return
    with pytest.raises(opcheck.OpCheckError, match=message):
        opcheck.operating_points(spec, corner, tmp_path)


# A made-up operating point with a composite pair: the upper device takes the lower one's gm to 20.035 uS
UPPER_PAIR = {"m1u_gm": 90e-6, "m1u_gmb": 6e-6, "m1u_gds": 3.95e-6, "m1u_cgg": 0.2e-12, "m1u_cdg": -0.02e-12,
              "m1u_vdsat": 0.12, "m1u_cdd": 1e-15, "m1u_capbd": 1e-15, "m1u_cgdo": 1e-15, "m1_vds": 0.1}


@pytest.mark.parametrize("vds, expected", [(0.1, True), (0.6, False)])
def test_step3_against_the_stack_limit(vds, expected):
    op = dict(OP, **dict(UPPER_PAIR, m1_vds=vds))
    checks, figures = opcheck.calculate(SPEC, CORNER, op, 1e6)
    text = dict((number, text) for number, _, text, _ in checks)["3"]
    print(text)
    # VSD1 = 0.486 + 0.9 - 0.7 = 0.686 V against VX1 + 0.12 V
    assert "VX1 + VDSsat1u" in text
    assert holds(op, "3") is expected
    assert figures["gm1"] == pytest.approx(20e-6 * 99.95 / 100 + 90e-6 * 0.05 / 100)


def test_stack_without_its_node_fails():
    op = {key: value for key, value in dict(OP, **UPPER_PAIR).items() if key != "m1_vds"}
    print("composite pair without m1_vds")
    with pytest.raises(opcheck.OpCheckError, match="m1_vds"):
        opcheck.calculate(SPEC, CORNER, op, 1e6)


def test_input_chopper_of_single_nmos_gates_is_refused():
    spec = {"sizes": {"switch_in_n": {"w": 1.0, "l": 0.13, "nf": 1}}, "limits": "signoff/chopamp_sg13g2.limits.toml"}
    with pytest.raises(opcheck.OpCheckError, match="has no switch_in_p") as raised:
        opcheck.run(spec)
    print(f"the operating-point check refuses it: {raised.value}")
