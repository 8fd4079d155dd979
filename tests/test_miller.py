# Miller sizer checks

import itertools
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, need, tables, without_corner
from ken_sizer import design, kits, sizing
from ken_sizer.sizing import miller as miller_circuit, steps
from ken_sizer.tables import corners, mismatch, ngspice

KIT = "sky130"
DESIGN = ROOT / "designs" / "chopamp.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
UNSET = -1e29


def edited(text, pattern, new):
    changed, count = re.subn(pattern, new, text)
    assert count, f"the text has no {pattern!r} to replace"
    return changed


@pytest.fixture(scope="module")
def spec():
    return design.load(DESIGN, KIT)


@pytest.fixture(scope="module")
def chosen(spec):
    print("choosing the Miller sizes from the tables")
    return steps.size(spec, DESIGN, miller_circuit, tables(), ROOT)


@pytest.fixture(scope="module")
def typical(spec, chosen):
    """The chosen sizes evaluated at tt, with the conditions of the limits file."""
    rows, corner = steps._limits(ROOT / spec["limits"])
    params = corner["params"]
    conditions = dict(params, phase_asymmetry=spec["application"]["phase_asymmetry"],
                      closed_loop_gain=spec["application"]["closed_loop_gain"])
    point = steps.Corner(KIT, {"nmos": spec["nmos"], "pmos": spec["pmos"]},
                          {"name": "tt", "process": "tt", "temp": corner["temp"], "vdd": corner["vdd"]},
                          conditions, tables())
    headers = {kind: steps._mismatch_header(tables(), KIT, spec[kind]) for kind in ("nmos", "pmos")}
    figures = steps.evaluate(point, chosen["sizes"], spec["iref"], headers)
    searched = next(item for item in chosen["figures"] if item["corner"] == "tt")
    assert figures == searched, "evaluate at tt differs from the figures the search kept"
    return {"point": point, "figures": figures, "rows": rows, "sizes": chosen["sizes"], "iref": spec["iref"],
            "slew_rate": spec["slew_rate"], "vdd": corner["vdd"], "vcm": params["vcm_ratio"] * corner["vdd"],
            "cload": params["cload"], "fchop": params["fchop"], "rbridge": params["rbridge"],
            "gain": spec["application"]["closed_loop_gain"]}


def margin(typical, step, start):
    """Margin of the one inequality of a step whose text begins with start."""
    found = [item for item in steps.inequalities(typical["figures"], typical["sizes"], typical["rows"],
                                                  typical["cload"], typical["slew_rate"])
             if item[0] == step and item[1].startswith(start)]
    assert len(found) == 1, f"step {step} has {len(found)} inequalities beginning {start!r}"
    return found[0][2]


def show(what, hand, sized, unit, scale=1.0):
    print(f"{what}: hand {hand * scale:.6g} {unit}, sizer {sized * scale:.6g} {unit}")


# check the six steps at tt by hand

def test_step1_miller_capacitor(typical):
    figures, sizes = typical["figures"], typical["sizes"]
    module = kits.load(KIT)
    area, grow = module.MIM_SETTINGS["low"]
    miller_size = sizes["miller"]
    hand = miller_size["mult"] * area * (miller_size["w"] + grow) * (miller_size["l"] + grow)
    floor = 0.22 * typical["cload"]
    show("step 1 Cc at the low setting", hand, figures["cc_low"], "pF", 1e12)
    show("step 1 margin over 0.22 CL", hand - floor, margin(typical, "1", "Cc") * 1e-12, "pF", 1e12)
    assert figures["cc_low"] == pytest.approx(hand, rel=1e-9)

    # tt takes the nominal setting for its gain-bandwidth and phase margin
    area, grow = module.MIM_SETTINGS["nominal"]
    nominal = miller_size["mult"] * area * (miller_size["w"] + grow) * (miller_size["l"] + grow)
    show("step 1 Cc at the nominal setting", nominal, figures["cc"], "pF", 1e12)
    assert figures["cc"] == pytest.approx(nominal, rel=1e-9)
    assert margin(typical, "1", "Cc") == pytest.approx((hand - floor) * 1e12, rel=1e-9)
    assert hand >= floor


def test_step2_tail_current(typical):
    figures, sizes = typical["figures"], typical["sizes"]
    tail, bias = sizes["tail"], sizes["bias"]
    hand = typical["iref"] * (tail["w"] / tail["l"]) / (bias["w"] / bias["l"])
    show("step 2 I5", hand, figures["i5"], "uA", 1e6)
    assert figures["i5"] == pytest.approx(hand, rel=0.10)

    # try slew rates just inside and just past what I5 allows
    edge = figures["i5"] / figures["cc_high"]
    for rate, sign in ((edge * (1 - 1e-6), 1), (edge * (1 + 1e-6), -1)):
        found = steps.inequalities(figures, typical["sizes"], typical["rows"], typical["cload"], rate)
        step2 = next(item for item in found if item[0] == "2")
        print(f"step 2 at {rate:.6g} V/s: margin {step2[2]:+.3g} uA")
        assert math.copysign(1, step2[2]) == sign


def test_step3_pair_headroom(typical):
    figures, sizes, point = typical["figures"], typical["sizes"], typical["point"]
    pair, mirror = sizes["pair"], sizes["mirror"]
    hand = typical["vcm"] + figures["vsg1"] - figures["vgs3"]
    vdsat1 = point.pmos.at("vdsat", pair["l"], vgs=figures["vsg1"], vds=figures["vsd1"])
    show("step 3 VSD1", hand, figures["vsd1"], "mV", 1e3)
    show("step 3 VDSsat1", vdsat1, figures["vdsat1"], "mV", 1e3)
    assert figures["vsd1"] == pytest.approx(hand, abs=1e-6)
    assert figures["vdsat1"] == pytest.approx(vdsat1, rel=1e-6)

    # check that the pair and the mirror diode carry half of I5
    half = figures["i5"] / 2
    pair_current = point.pmos.at("id_w", pair["l"], vgs=figures["vsg1"], vds=figures["vsd1"]) * pair["w"]
    mirror_current = point.nmos.at("id_w", mirror["l"], vgs=figures["vgs3"], vds=figures["vgs3"]) * mirror["w"]
    show("step 3 pair current", half, pair_current, "uA", 1e6)
    show("step 3 mirror current", half, mirror_current, "uA", 1e6)
    assert pair_current == pytest.approx(half, rel=0.01)
    assert mirror_current == pytest.approx(half, rel=0.01)
    assert margin(typical, "3", "VSD1") == pytest.approx((hand - vdsat1) * 1e3, abs=1e-3)


def test_step4_bandwidth_and_first_gain(typical):
    figures, sizes, point = typical["figures"], typical["sizes"], typical["point"]
    pair, mirror = sizes["pair"], sizes["mirror"]
    gm1 = point.pmos.at("gm_w", pair["l"], vgs=figures["vsg1"], vds=figures["vsd1"]) * pair["w"]
    gds1 = point.pmos.at("gds_w", pair["l"], vgs=figures["vsg1"], vds=figures["vsd1"]) * pair["w"]
    gds3 = point.nmos.at("gds_w", mirror["l"], vgs=figures["vgs3"], vds=figures["vgs3"]) * mirror["w"]
    bandwidth = gm1 / (2 * math.pi * figures["cc"])
    first_gain = 20 * math.log10(gm1 / (gds1 + gds3))
    show("step 4 gm1", gm1, figures["gm1"], "uS", 1e6)
    show("step 4 GB", bandwidth, figures["gb_hz"], "MHz", 1e-6)
    show("step 4 A1", first_gain, figures["a1_db"], "dB")
    assert figures["gm1"] == pytest.approx(gm1, rel=1e-6)
    assert figures["gb_hz"] == pytest.approx(bandwidth, rel=1e-6)
    assert figures["a1_db"] == pytest.approx(first_gain, abs=0.01)


def test_step5_tail_headroom(typical):
    figures, sizes, point = typical["figures"], typical["sizes"], typical["point"]
    hand = typical["vdd"] - typical["vcm"] - figures["vsg1"]
    vdsat5 = point.pmos.at("vdsat", sizes["tail"]["l"], vgs=figures["vsg8"], vds=figures["vsd5"])
    show("step 5 VSD5", hand, figures["vsd5"], "mV", 1e3)
    show("step 5 VDSsat5", vdsat5, figures["vdsat5"], "mV", 1e3)
    assert figures["vsd5"] == pytest.approx(hand, abs=1e-6)
    assert figures["vdsat5"] == pytest.approx(vdsat5, rel=1e-6)
    assert margin(typical, "5", "VSD5") == pytest.approx((hand - vdsat5) * 1e3, abs=1e-3)


def test_step6_second_stage_and_phase_margin(typical):
    figures = typical["figures"]
    gm1, gm6, c1, rz, cc, cload = (figures["gm1"], figures["gm6"], figures["c1"], figures["rz"], figures["cc"],
                                   typical["cload"])
    floor = 2.2 * gm1 * cload / figures["cc_low"]
    show("step 6 gm6 floor 2.2 gm1 CL/Cc", floor, figures["gm6"], "uS", 1e6)
    assert figures["gm6"] >= floor
    assert margin(typical, "6", "gm6") == pytest.approx((figures["gm6"] - floor) * 1e6, rel=1e-6)

    # place the poles and the zero
    bandwidth = gm1 / (2 * math.pi * cc)
    second_pole = gm6 * cc / (2 * math.pi * (c1 * cload + cc * (c1 + cload)))
    zero = 1 / (2 * math.pi * cc * (rz - 1 / gm6))
    third_pole = 1 / (2 * math.pi * rz * c1)
    print(f"step 6 p2 {second_pole / 1e6:.4g} MHz, zero {zero / 1e6:+.4g} MHz (positive is left half plane), "
          f"p3 {third_pole / 1e6:.4g} MHz")

    # the mirror's pole and zero through the closed output switch, the switch into o1 and the driven gate
    switches, sizes = typical["point"].switches, typical["sizes"]
    outputs = (sizes["switch_out_n"]["w"], sizes["switch_out_p"]["w"])
    c_switch = switches.capacitance(*outputs, figures["vgs3"])
    c_drain = figures["drain_capacitance"] + c_switch
    c_gate = 2 * figures["cgg3"] + c_switch
    r_diode, r_o1 = switches.resistance(*outputs, figures["vgs3"]), switches.resistance(*outputs, figures["vgs6"])
    inputs = (sizes["switch_in_n"]["w"], sizes["switch_in_p"]["w"])
    r_input = typical["rbridge"] / 2 + switches.resistance(*inputs, typical["vcm"])
    c_input = figures["cgg1"] + switches.capacitance(*inputs, typical["vcm"])

    # read the stage's conductances and transcapacitances from the tables
    point, vdd = typical["point"], typical["vdd"]
    pair, mirror_size, second, load = (sizes[role] for role in ("pair", "mirror", "second", "load"))
    at1 = dict(vgs=figures["vsg1"], vds=figures["vsd1"])
    at3 = dict(vgs=figures["vgs3"], vds=figures["vgs3"])
    at6 = dict(vgs=figures["vgs6"], vds=figures["vout"])
    at7 = dict(vgs=figures["vsg8"], vds=vdd - figures["vout"])
    g1 = (point.pmos.at("gds_w", pair["l"], **at1) * pair["w"]
          + point.nmos.at("gds_w", mirror_size["l"], **at3) * mirror_size["w"])
    g2 = point.nmos.at("gds_w", second["l"], **at6) * second["w"] + point.pmos.at("gds_w", load["l"], **at7) * load["w"]
    cgd6 = abs(point.nmos.at("cgd_w", second["l"], **at6)) * second["w"]
    cdg1 = abs(point.pmos.at("cdg_w", pair["l"], **at1)) * pair["w"]
    cdg3 = abs(point.nmos.at("cdg_w", mirror_size["l"], **at3)) * mirror_size["w"]
    cdg6 = abs(point.nmos.at("cdg_w", second["l"], **at6)) * second["w"]
    c_out = (switches.drain_capacitance("nmos", second["w"], figures["vout"])
             + switches.drain_capacitance("pmos", load["w"], figures["vout"]))
    print(f"step 6 stage: g1 {g1 * 1e9:.1f} nS, g2 {g2 * 1e9:.1f} nS, cgd6 {cgd6 * 1e15:.1f} fF, out {c_out * 1e15:.0f} fF, "
          f"cdg of M1, M3, M6 {cdg1 * 1e15:.0f}, {cdg3 * 1e15:.0f}, {cdg6 * 1e15:.0f} fF")

    # solve o1, the nulling node and out by nodal analysis
    def loop(frequency):
        omega = 2 * math.pi * frequency
        s = 1j * omega
        mirror_path = (figures["gm3"] - s * cdg3) / (figures["gm3"] + s * (c_drain + c_gate)
                                                     + s ** 2 * r_diode * c_drain * c_gate)
        drive = ((gm1 - s * cdg1) * (1 + mirror_path) / 2 / (1 + s * r_o1 * c_drain) / (1 + s * r_input * c_input))
        nodes = np.array([[g1 + s * (c1 + cc + cgd6), -s * cc, -s * cgd6],
                          [-s * cc, s * cc + 1 / rz, -1 / rz],
                          [gm6 - s * cdg6 - s * cgd6, -1 / rz, g2 + s * (cload + c_out + cgd6) + 1 / rz]])
        gain = -np.linalg.solve(nodes, np.array([drive, 0, 0]))[2]
        return abs(gain), gain

    # find the crossover on a fine grid, then read the margin there, unwrapping from 1 kHz
    grid = np.logspace(3, math.log10(bandwidth * 30), 20001)
    gains = np.array([loop(frequency)[1] for frequency in grid])
    index = int(np.argmax(np.abs(gains) < 1))
    crossover = float(np.exp(np.interp(0.0, [-math.log(abs(gains[index - 1])), -math.log(abs(gains[index]))],
                                       [math.log(grid[index - 1]), math.log(grid[index])])))
    phase = 180 + math.degrees(np.unwrap(np.angle(np.append(gains[:index], loop(crossover)[1])))[-1])
    print(f"step 6 crossover {crossover / 1e6:.4g} MHz, GB {bandwidth / 1e6:.4g} MHz")
    show("step 6 p2", second_pole, figures["p2_hz"], "MHz", 1e-6)
    show("step 6 unity-gain frequency", crossover, figures["ugf_hz"], "MHz", 1e-6)
    show("step 6 phase margin", phase, figures["pm_deg"], "deg")
    assert figures["p2_hz"] == pytest.approx(second_pole, rel=1e-6)
    assert figures["ugf_hz"] == pytest.approx(crossover, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(phase, abs=0.1)


def test_mirror_pole_alone_against_its_single_pole_form():
    # with no switch resistance the mirror is one pole at gm3 / C and a zero at twice it
    gm3, c_drain, c_gate = 30e-6, 100e-15, 400e-15
    pole = gm3 / (2 * math.pi * (c_drain + c_gate))
    arguments = (50e-6, 200e-6, 1e-12, 8e-12, 10e-12, 8e3)
    frequency = steps.phase_margin(*arguments)[0]
    base = steps.open_loop(frequency, *arguments)
    added = steps.open_loop(frequency, *arguments, (gm3, c_drain, c_gate, 0.0))
    hand = -math.degrees(math.atan(frequency / pole)) + math.degrees(math.atan(frequency / (2 * pole)))
    gain = math.hypot(1, frequency / (2 * pole)) / math.hypot(1, frequency / pole)
    print(f"mirror pole {pole / 1e6:.3f} MHz at GB {frequency / 1e6:.3f} MHz: {added[1] - base[1]:+.3f} deg, "
          f"hand {hand:+.3f} deg; gain {added[0] / base[0]:.4f}, hand {gain:.4f}")
    assert added[1] - base[1] == pytest.approx(hand, abs=1e-6)
    assert added[0] / base[0] == pytest.approx(gain, rel=1e-9)


def test_crossover_above_gb_when_the_zero_is_below_it():
    # a nulling resistor of 8/gm6 puts the zero below GB, so the loop crosses one above GB
    gm1, gm6, c1, cc, cload = 50e-6, 200e-6, 0.5e-12, 8e-12, 10e-12
    plain = steps.phase_margin(gm1, gm6, c1, cc, cload, 1 / gm6)
    nulled = steps.phase_margin(gm1, gm6, c1, cc, cload, 8 / gm6)
    print(f"Rz = 1/gm6: GB {plain[0] / 1e6:.3f} MHz, UGF {plain[3] / 1e6:.3f} MHz, PM {plain[2]:.2f} deg; "
          f"Rz = 8/gm6: UGF {nulled[3] / 1e6:.3f} MHz, PM {nulled[2]:.2f} deg")
    assert plain[3] < plain[0] < nulled[3]
    for rz, (_, _, phase, ugf) in ((1 / gm6, plain), (8 / gm6, nulled)):
        magnitude, angle = steps.open_loop(ugf, gm1, gm6, c1, cc, cload, rz)
        assert magnitude == pytest.approx(1.0, rel=1e-4)
        assert phase == pytest.approx(180 + angle, abs=1e-9)


def test_loop_that_does_not_cross_in_the_span_fails(monkeypatch):
    # with Rz = 1/gm6 the crossover lies below GB, outside a span of 0.1 % around it
    monkeypatch.setattr(steps, "CROSSOVER_SPAN", 1.001)
    with pytest.raises(steps.MillerError, match="does not fall through one"):
        steps.phase_margin(50e-6, 200e-6, 0.5e-12, 8e-12, 10e-12, 1 / 200e-6)
    print("a loop that does not cross one inside the span is refused")


def test_input_switch_noise_and_ripple_by_hand(typical):
    figures, sizes = typical["figures"], typical["sizes"]
    switches = typical["point"].switches
    ron = switches.resistance(sizes["switch_in_n"]["w"], sizes["switch_in_p"]["w"], typical["vcm"])
    hand = math.sqrt(figures["noise_amplifier"] ** 2 + 2 * 4 * steps.BOLTZMANN * 300.15 * ron)
    show("input switch Ron", ron, figures["ron_in"], "kOhm", 1e-3)
    show("noise with the input switches", hand, figures["noise"], "nV/rtHz", 1e9)
    assert figures["ron_in"] == pytest.approx(ron, rel=1e-9)
    assert figures["noise"] == pytest.approx(hand, rel=1e-6)

    # read the 3-sigma switch with its threshold raised by three of its own sigma
    headers = {kind: steps._mismatch_header(tables(), KIT, design.load(DESIGN, KIT)[kind]) for kind in ("nmos", "pmos")}
    shifts = [3 * mismatch.switch_sigma_vt(headers[kind], sizes[f"switch_in_{kind[0]}"]["w"]) for kind in ("nmos", "pmos")]
    slow = switches.resistance(sizes["switch_in_n"]["w"], sizes["switch_in_p"]["w"], typical["vcm"], *shifts)
    show("input switch Ron, 3 sigma slow", slow, figures["ron_in_3sigma"], "kOhm", 1e-3)
    assert figures["ron_in_3sigma"] == pytest.approx(slow, rel=1e-9) and slow > ron
    hand = math.sqrt(figures["noise_amplifier"] ** 2 + 2 * 4 * steps.BOLTZMANN * 300.15 * slow)
    assert figures["noise_3sigma"] == pytest.approx(hand, rel=1e-6)

    # triangle of the 3-sigma unchopped offset through the closed loop
    gain, fchop = typical["gain"], typical["fchop"]
    tau = gain / (2 * math.pi * figures["gb_hz"])
    ripple = 2 * gain * 3 * figures["unchopped_sigma"] * math.tanh(1 / (4 * fchop * tau))
    show("ripple peak to peak", ripple, figures["ripple"], "mV", 1e3)
    assert figures["ripple"] == pytest.approx(ripple, rel=1e-9)


class Stub:
    """Switches whose resistance at every node is set per NMOS width, for the choice of widths."""

    def __init__(self, resistances):
        self.resistances = resistances

    def resistance(self, width_n, width_p, node, shift_n=0.0, shift_p=0.0):
        return self.resistances[width_n]

    def capacitance(self, width_n, width_p, node):
        return 1e-15 * width_n


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_least_switch_width_that_holds(typical, order, monkeypatch):
    module = kits.load(KIT)
    widths = module.SWITCH_WIDTHS

    # take the gate capacitance away, so that the noise alone sets the input switches
    found, limit = dict(typical["figures"], cgg1=1e-18), typical["rows"]["noise"]["max"] * steps.NOISE_SHARE

    # the noise limit leaves room for a resistance between those of the second and third widths
    room = limit ** 2 - found["noise_amplifier"] ** 2
    allowed = room / (2 * 4 * steps.BOLTZMANN * found["temperature"])
    values = [allowed * 4, allowed * 1.05, allowed * 0.95, allowed * 0.5] + [allowed * 0.1] * (len(widths) - 4)
    if order == "falling":
        values = [allowed * 0.95, allowed * 1.05] + [allowed * 0.1] * (len(widths) - 2)
    point = typical["point"]
    monkeypatch.setattr(point, "switches", Stub(dict(zip(widths, values))))
    chosen, failure = steps.choose_switches(module, [point], [found], typical["sizes"], typical["rows"])
    expected = widths[2] if order == "rising" else widths[0]
    print(f"{order}: chose {chosen and chosen['switch_in_n']['w']} um, failure {failure}")
    assert failure is None and chosen["switch_in_n"]["w"] == expected and chosen["switch_in_p"]["w"] == expected


def test_no_switch_width_holds_names_rule_and_corner(typical, monkeypatch):
    module = kits.load(KIT)
    point = typical["point"]
    monkeypatch.setattr(point, "switches", Stub(dict.fromkeys(module.SWITCH_WIDTHS, 1e9)))
    chosen, failure = steps.choose_switches(module, [point], [typical["figures"]], typical["sizes"], typical["rows"])
    print(f"no width: {failure}")
    assert chosen is None
    assert failure.startswith("step 4: noise at fchop") and " at tt, input switches of " in failure


# pick the worst corner, miss a target

def test_worst_corner_in_both_orders(typical):
    base = typical["figures"]
    first = dict(base, corner="first", vsd1=base["vsd1"] - 0.1, pm_low_3sigma_deg=base["pm_low_3sigma_deg"] + 5)
    second = dict(base, corner="second", vsd1=base["vsd1"] + 0.1, pm_low_3sigma_deg=base["pm_low_3sigma_deg"] - 5)
    for order in ([first, second], [second, first]):
        worst = steps._worst(order, typical["sizes"], typical["rows"], typical["cload"], typical["slew_rate"])
        headroom = next(item for item in worst if item["step"] == "3")
        phase = next(item for item in worst if item["rule"].startswith("phase margin"))
        print(f"order {[item['corner'] for item in order]}: step 3 worst at {headroom['corner']}, "
              f"phase margin worst at {phase['corner']}")
        assert headroom["corner"] == "first"
        assert headroom["margin"] == pytest.approx((first["vsd1"] - first["vdsat1"]) * 1e3)
        assert phase["corner"] == "second"
        assert phase["margin"] == pytest.approx(second["pm_low_3sigma_deg"] - typical["rows"]["phase_margin"]["min"]
                                                - steps.PHASE_MARGIN_RESERVE)


def placed_sizes(sizes):
    """Role sizes as a device list gives them back, which names the pair's well only where it is at vdd."""
    return {role: {key: value for key, value in size.items() if (key, value) != ("well", "source")}
            for role, size in sizes.items()}


@pytest.fixture
def unmet(tmp_path):
    """The design description with a slew rate that needs milliamperes of tail current."""
    text = DESIGN.read_text()
    text = edited(text, r"(?m)^slew_rate = \S+", "slew_rate = 1e9")
    text = edited(text, r'(?m)^limits = "([^"]+)"', lambda match: f'limits = "{ROOT / match.group(1)}"')
    path = tmp_path / "chopamp.toml"
    path.write_text(text)
    return path


def test_unmet_slew_rate_fails_naming_step_and_corner(unmet, tmp_path, monkeypatch):
    spec = design.load(unmet, KIT)
    assert spec["slew_rate"] == 1e9

    # keep each circuit's own error, because sizing.size hands them on as one SizingError
    raised = []
    search = steps.size

    def kept(*arguments, **options):
        try:
            return search(*arguments, **options)
        except Exception as error:
            raised.append(error)
            raise

    # try the smallest candidates of each circuit only, since every one misses step 2 at its first corner
    listed = {name: list(itertools.islice(circuit.candidates(kits.load(KIT)), 40))
              for name, circuit in sizing.CIRCUITS.items()}
    for name, circuit in sizing.CIRCUITS.items():
        monkeypatch.setattr(circuit, "candidates", lambda module, *search, name=name: iter(listed[name]))
    monkeypatch.setattr(steps, "size", kept)
    build = tmp_path / "build"
    with pytest.raises(sizing.NoSizing, match="no circuit meets every corner") as refused:
        sizing.size(unmet, KIT, build, tables=tables())
    print(f"sizing.size refused: {refused.value}")
    assert len(raised) == 2 and all(isinstance(error, steps.MillerError) for error in raised), f"steps.size raised {raised!r}"
    names = "|".join(corner["name"] for corner in corners.corners(unmet, KIT))
    for circuit, error in zip(sizing.CIRCUITS.values(), raised):
        assert re.search(rf"step 2: I5 >= SR Cc at the high cap setting at ({names})\b", str(error)), \
            f"the sizer's error names no step 2 corner: {error}"
        assert re.search(rf"{circuit.TITLE}: step 2: I5 >= SR Cc at the high cap setting at ({names})\b",
                         str(refused.value)), f"the refusal names no binding step of the {circuit.TITLE}"
    assert not (build / KIT / "corners.json").exists()
    text = (build / KIT / "predictions.md").read_text()
    assert "## Two-stage Miller op-amp" in text and "## Composite-cascode op-amp" in text

    # read the nearest candidates, marked unmet
    path = build / KIT / "sizing.json"
    assert str(refused.value).endswith(f"; the nearest candidates are written to {path}, marked unmet")
    written = json.loads(path.read_text())
    print(f"{path.name}: met {written['met']}, recommended {written['recommended']}, placed {written['circuit']}")
    assert written["met"] is False and written["recommended"] is None
    assert written["circuit"] == spec["circuit"]
    assert list(written["circuits"]) == list(sizing.CIRCUITS)
    for (name, circuit), error in zip(sizing.CIRCUITS.items(), raised):
        entry = written["circuits"][name]
        devices = written["devices"] if name == written["circuit"] else entry["devices"]
        print(f"{name}: binding {entry['binding']}, {len(devices)} devices")
        assert entry["title"] == circuit.TITLE
        assert entry["binding"] == error.nearest["binding"]
        assert sizing.role_sizes(devices) == placed_sizes(error.nearest["sizes"])
    assert "devices" not in written["circuits"][written["circuit"]]


@pytest.mark.parametrize("fault, message", [
    ("missing", "no readable limits file"),
    ("garbled", "no readable limits file"),
    ("no gain row", "no gain row"),
    ("no tt corner", "no tt corner"),
])
def test_bad_limits_file_fails(spec, tmp_path, fault, message):
    path = tmp_path / "limits.toml"
    text = (ROOT / spec["limits"]).read_text()
    if fault == "garbled":
        path.write_text(text + "\n[[corner]\n")
    if fault == "no gain row":
        path.write_text(edited(text, r'(?m)^name = "gain"$', 'name = "dc_gain"'))
    if fault == "no tt corner":
        path.write_text(edited(text, r'(?m)^name = "tt"$', 'name = "typical"'))
    with pytest.raises(steps.MillerError, match=re.escape(message)):
        steps._limits(path)
    print(f"a limits file with {fault} is refused: {message}")


# compare the predictions with ngspice

@pytest.fixture(scope="module")
def simulated(drawn_once, spec, tmp_path_factory):
    """Figures that the ac and noise benches print at tt."""
    need("ngspice")
    module = kits.load(KIT)
    _, corner = steps._limits(ROOT / spec["limits"])
    folder = tmp_path_factory.mktemp("miller_benches")

    def run(bench):
        text = without_corner((Path(drawn_once) / "xschem" / KIT / f"tb_{bench}.spice").read_text())

        # print the unity-gain frequency, which the ac bench only measures
        if bench == "ac":
            text = edited(text, r"(?m)^print gain_db pm_deg$", "print gain_db ugf_hz pm_deg")
        deck = f"* {bench} bench at tt\n{module.corner_lib('tt')}\n.temp {corner['temp']:g}\n{text}"
        print(f"running the {bench} bench at tt")
        log = ngspice.run(folder / bench, deck, module.spiceinit())
        return {name.lower(): float(value) for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", log)}

    with ThreadPoolExecutor(max_workers=2) as pool:
        ac, noise = pool.map(run, ["ac", "noise"])
    return {**ac, **noise}


@pytest.fixture(scope="module")
def predicted(sized_once):
    summary = json.loads((Path(sized_once) / KIT / "corners.json").read_text())
    return next(item for item in summary["corners"] if item["corner"] == "tt")


# (prediction, bench figure, unit, scale, tolerance, relative)
COMPARISONS = {
    "gain": ("gain_db", "gain_db", "dB", 1.0, 3.0, False),
    "unity-gain frequency": ("ugf_hz", "ugf_hz", "MHz", 1e-6, 0.15, True),
    "phase margin": ("pm_deg", "pm_deg", "deg", 1.0, 5.0, False),
    "noise at fchop": ("noise", "vn_fchop", "nV/rtHz", 1e9, 0.15, True),
}


@pytest.mark.parametrize("figure", [
    "gain",
    "unity-gain frequency",
    "phase margin",
    "noise at fchop",
])
def test_prediction_against_ngspice(simulated, predicted, figure):
    key, measured_key, unit, scale, tolerance, relative = COMPARISONS[figure]
    assert measured_key in simulated, f"the bench printed no {measured_key}; it printed {sorted(simulated)}"
    measured = simulated[measured_key]
    assert measured > UNSET, f"the bench measured no {measured_key}"
    prediction = predicted[key]
    error = prediction / measured - 1 if relative else prediction - measured
    shown = f"{error:+.1%}" if relative else f"{error:+.2f} {unit}"
    print(f"{figure} at tt: sizer {prediction * scale:.4g} {unit}, ngspice {measured * scale:.4g} {unit}, error {shown}")
    assert abs(error) <= tolerance


def test_offset_sigma_against_ngspice(predicted, sized_once):
    # the operating-point check draws 100 copies of each role with the kit's mismatch models at tt
    checked = json.loads((Path(sized_once) / KIT / "predictions.json").read_text())["offset"]
    simulated = checked["figures"]["unchopped_sigma"]
    error = predicted["unchopped_sigma"] / simulated - 1
    print(f"unchopped offset sigma at tt: sizer {predicted['unchopped_sigma'] * 1e6:.0f} uV, "
          f"ngspice copies {simulated * 1e6:.0f} uV, error {error:+.1%}")
    assert abs(error) <= 0.30

    # the sizer's residual sigma holds the second stage over A1 and the duty-cycle term
    terms = checked["terms"]
    simulated = math.hypot(terms["second_stage"]["sigma"], terms["duty_cycle"]["sigma"])
    error = predicted["offset_sigma"] / simulated - 1
    print(f"residual offset sigma at tt: sizer {predicted['offset_sigma'] * 1e6:.2f} uV, "
          f"ngspice copies {simulated * 1e6:.2f} uV, error {error:+.1%}")
    assert abs(error) <= 0.30


def test_switch_resistance_against_ngspice(predicted, sized_once):
    # the operating-point check holds 1 mV across each closed gate at vcm and at VGS3
    checked = json.loads((Path(sized_once) / KIT / "predictions.json").read_text())
    for name, simulated in (("ron_in", "ron_in"), ("ron_diode", "ron_out")):
        error = predicted[name] / checked[simulated] - 1
        print(f"{name} at tt: sizer {predicted[name] / 1e3:.3f} kOhm, ngspice {checked[simulated] / 1e3:.3f} kOhm, "
              f"error {error:+.1%}")
        assert abs(error) <= 0.05


PLANTED = 2e-3


def test_ripple_against_ngspice(drawn_once, predicted, spec, tmp_path):
    """A step planted in series with one gate of the pair, inside the input chopper, at the closed-loop gain."""
    need("ngspice")
    module = kits.load(KIT)
    _, corner = steps._limits(ROOT / spec["limits"])
    text = without_corner((Path(drawn_once) / "xschem" / KIT / "tb_offset.spice").read_text())
    text = edited(text, r"(?m)^XM1 da g1 tail tail", f"Vplant g1p g1 {PLANTED:g}\nXM1 da g1p tail tail")
    deck = f"* offset bench at tt with a planted offset\n{module.corner_lib('tt')}\n.temp {corner['temp']:g}\n{text}"
    print(f"running the offset bench at tt with {PLANTED * 1e3:g} mV planted")
    log = ngspice.run(tmp_path / "ripple", deck, module.spiceinit())
    printed = {name: float(value) for name, value in re.findall(rf"(?m)^(out_max|out_min) = ({NUMBER})\s*$", log)}
    assert set(printed) == {"out_max", "out_min"}, f"the bench printed {printed}"
    measured = printed["out_max"] - printed["out_min"]

    # scale the sizer's 3-sigma ripple to the planted step
    hand = predicted["ripple"] * PLANTED / (3 * predicted["unchopped_sigma"])
    error = hand / measured - 1
    print(f"ripple at tt: sizer {hand * 1e3:.1f} mV p-p, ngspice {measured * 1e3:.1f} mV p-p, error {error:+.1%}")
    assert abs(error) <= 0.20


# repeat the sizing, refuse drawn sizes

def test_two_runs_give_identical_sizes(chosen, sized_once):
    # compare with the session's sizing, whose own steps.size run is kept in corners.json
    earlier = json.loads((Path(sized_once) / KIT / "corners.json").read_text())
    assert chosen["sizes"] == earlier["sizes"]
    assert chosen["worst"] == earlier["worst"]
    print(f"both runs chose the same sizes of {len(chosen['sizes'])} roles and the same worst corners")


@pytest.mark.parametrize("section", ["first_cut", "sizes"])
def test_description_with_sizes_is_refused(tmp_path, section):
    text = edited(DESIGN.read_text(), r"(?m)^\[sg13g2\]$",
                  f"[sky130.{section}]\npair = {{ w = 160.0, l = 1.0, nf = 16 }}\n\n[sg13g2]")
    path = tmp_path / "chopamp.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match=re.escape("holds device sizes; the sizer chooses them from the tables")):
        design.load(path, KIT)
    print(f"a description with [sky130.{section}] is refused")


def test_size_command_exits_3_when_nothing_meets(monkeypatch):
    from ken_sizer import cli

    def refuse(*arguments, **options):
        raise sizing.NoSizing("no Miller sizing of the 1 candidates meets every corner; no sizing written")

    def fail(*arguments, **options):
        raise sizing.SizingError("build/sky130/sizing.json: not a readable sizing")

    for stand_in, status in ((refuse, cli.NO_SIZING), (fail, 2)):
        monkeypatch.setattr(sizing, "size", stand_in)
        found = cli.main(["size", str(DESIGN), "--kit", KIT])
        print(f"{stand_in.__name__}: exit status {found}")
        assert found == status
