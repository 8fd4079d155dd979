# Composite-cascode inequalities by hand

import math

import pytest

from conftest import ROOT, tables
from ken_sizer import design, kits, lookup
from ken_sizer.sizing import stack, steps
from ken_sizer.tables import mismatch

KIT = "sg13g2"
DESIGN = ROOT / "designs" / "chopamp.toml"
FINGER = 2.0


def unit(fingers, length):
    return {"w": fingers * FINGER, "l": length, "nf": fingers}


def sizing(second_length=8.0):
    """A composite sizing: mirror units of 2/8 um under 128/4 um, M6 six units, the pair's well at vdd.

    second_length other than 8 um gives M6 lower devices of another length, so its composite pairs
    have another ratio than the mirror's.
    """
    sizes = {
        "pair": dict(unit(64, 2.0), well="vdd"),
        "mirror": unit(1, 8.0), "mirror_upper": unit(64, 4.0),
        "second": unit(6, second_length), "second_upper": unit(384, 4.0),
        "bias": unit(4, 2.0), "tail": unit(8, 2.0), "load": unit(24, 2.0),
        "nulling": unit(1, 2.0),
        "miller": {"w": 30.0, "l": 30.0, "mult": 8},
    }
    switch = {"w": 1.0, "l": 0.13, "nf": 1}
    sizes.update({f"switch_{side}_{kind}": switch for side in ("in", "out") for kind in ("n", "p")})
    sizes.update(kits.load(KIT).FIXED_SIZES)
    return sizes


@pytest.fixture(scope="module")
def typical():
    spec = design.load(DESIGN, KIT)
    rows, conditions, points, headers = steps.setting(spec, DESIGN, tables(), ROOT)
    point = next(point for point in points if point.name == "tt")
    return {"spec": spec, "rows": rows, "point": point, "headers": headers, "vdd": point.vdd,
            "vout": point.vdd * conditions["vcm_ratio"], "conditions": conditions}


def figures(typical, sizes):
    return steps.amplifier(typical["point"], sizes, typical["spec"]["iref"], typical["headers"])


def device(typical, kind, size):
    return lookup.Sized(typical["point"].models[kind], "hand", size)


def bisect(function, low, high, count=80):
    """Root of a falling function by plain halving, as a hand calculation would find it."""
    for _ in range(count):
        middle = (low + high) / 2
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def stack_current(lower, upper, vg, vd):
    """Current of a composite NMOS stack and its inner node, solved by halving on the node."""
    def excess(vx):
        if vg - vx <= 0.0:
            return -1.0
        return math.log(upper.total("id_w", vgs=vg - vx, vds=vd - vx, vsb=vx)
                        / lower.total("id_w", vgs=vg, vds=vx))
    vx = bisect(excess, stack.least_vds(lower), min(vd - stack.least_vds(upper), 0.6))
    return lower.total("id_w", vgs=vg, vds=vx), vx


def stack_gate(lower, upper, current, drain=None):
    """Gate of a stack carrying a current, with its drain at drain or tied to the gate."""
    def excess(vg):
        return current - stack_current(lower, upper, vg, vg if drain is None else drain)[0]
    return bisect(excess, 0.2, 0.9)


# the o1 shift behind the output chopper, DR-21

def o1_shift_by_hand(typical, sizes, found):
    nmos = "nmos"
    mirror = device(typical, nmos, sizes["mirror"]), device(typical, nmos, sizes["mirror_upper"])
    second = device(typical, nmos, sizes["second"]), device(typical, nmos, sizes["second_upper"])
    gate3 = stack_gate(*mirror, found["i5"] / 2)
    gate6 = stack_gate(*second, found["i7"], drain=typical["vout"])
    return gate6 - gate3


@pytest.mark.parametrize("length, least, greatest", [(8.0, -5e-3, 5e-3), (4.0, -200e-3, -20e-3)],
                         ids=["M6 of mirror units", "M6 of another ratio"])
def test_o1_shift_against_hand_calculation(typical, length, least, greatest):
    sizes = sizing(length)
    found = figures(typical, sizes)
    hand = o1_shift_by_hand(typical, sizes, found)
    print(f"o1 shift with M6 lower devices of L = {length:g} um: sizer {found['o1_shift'] * 1e3:+.2f} mV, "
          f"hand {hand * 1e3:+.2f} mV, offset band {found['offset_low'] * 1e6:+.1f} to {found['offset_high'] * 1e6:+.1f} uV")
    assert found["o1_shift"] == pytest.approx(hand, abs=0.3e-3)
    assert least <= found["o1_shift"] <= greatest


def test_units_keep_the_offset_band_small(typical):
    built, other = figures(typical, sizing(8.0)), figures(typical, sizing(4.0))
    print(f"mean offset: units {built['offset_mean'] * 1e6:.1f} uV, another ratio {other['offset_mean'] * 1e6:.1f} uV")
    assert abs(other["offset_mean"]) > 5 * abs(built["offset_mean"])


def mirror_point(typical, sizes, found):
    """The mirror's two devices, its gate and its inner node at half the tail current, by hand."""
    lower, upper = device(typical, "nmos", sizes["mirror"]), device(typical, "nmos", sizes["mirror_upper"])
    gate = stack_gate(lower, upper, found["i5"] / 2)
    _, node = stack_current(lower, upper, gate, gate)
    return lower, upper, gate, node


# the lower device of each composite pair

def test_lower_device_margin_against_hand_calculation(typical):
    sizes = sizing()
    found = figures(typical, sizes)
    lower, upper, gate, node = mirror_point(typical, sizes, found)
    margin = node - lower.at("vdsat", vgs=gate, vds=node)
    print(f"mirror: node {node * 1e3:.1f} mV, margin by hand {margin * 1e3:+.2f} mV, "
          f"sizer {found['lower_margins']['mirror'] * 1e3:+.2f} mV")
    assert found["lower_margins"]["mirror"] == pytest.approx(margin, abs=0.5e-3)

    # the lower device may work in triode (DR-22), so its margin is printed and holds no inequality
    rules = [rule for _, rule, _, _ in steps.amplifier_inequalities(found, typical["rows"], 10e-12, 0.5e6)]
    assert not any("lower device" in rule for rule in rules)


def test_first_stage_gain_against_hand_calculation(typical):
    sizes = sizing()
    found = figures(typical, sizes)
    lower, upper, gate, node = mirror_point(typical, sizes, found)
    at_lower, at_upper = dict(vgs=gate, vds=node), dict(vgs=gate - node, vds=gate - node, vsb=node)
    gds_lower, gds_upper = lower.total("gds_w", **at_lower), upper.total("gds_w", **at_upper)
    gm_upper, gmb_upper = upper.total("gm_w", **at_upper), upper.total("gmb_w", **at_upper)

    # output resistance of the composite mirror, rds1 + rds2 + (gm2 + gmb2) rds1 rds2
    resistance = 1 / gds_lower + 1 / gds_upper + (gm_upper + gmb_upper) / (gds_lower * gds_upper)
    pair = device(typical, "pmos", sizes["pair"])
    body = typical["vdd"] - (typical["vout"] + found["vsg1"])
    gds_pair = pair.total("gds_w", vgs=found["vsg1"], vds=found["vsd1"], vsb=body)
    gain = found["gm1"] / (gds_pair + 1 / resistance)
    print(f"A1: hand {20 * math.log10(gain):.2f} dB, sizer {found['a1_db']:.2f} dB")
    assert found["a1_db"] == pytest.approx(20 * math.log10(gain), abs=0.1)


# the ripple and the M6 limit, DR-20

def test_ripple_against_hand_calculation(typical):
    sizes = sizing()
    found = figures(typical, sizes)
    conditions, vout = typical["conditions"], typical["vout"]
    headers = typical["headers"]

    # unchopped offset of the plain pair and the composite mirror, each device by Pelgrom
    pair = mismatch.sigma_vgs(headers["pmos"], sizes["pair"]["w"], sizes["pair"]["l"], found["gm1"] / (found["i5"] / 2)) / math.sqrt(2)
    *mirror, gate, node = mirror_point(typical, sizes, found)
    at_lower, at_upper = dict(vgs=gate, vds=node), dict(vgs=gate - node, vds=gate - node, vsb=node)
    gm_lower, gds_lower = mirror[0].total("gm_w", **at_lower), mirror[0].total("gds_w", **at_lower)
    gm_upper, gds_upper, gmb_upper = (mirror[1].total(name, **at_upper) for name in ("gm_w", "gds_w", "gmb_w"))
    total = gds_lower + gm_upper + gmb_upper + gds_upper
    from_lower, from_upper = gm_lower * (gm_upper + gmb_upper + gds_upper) / total, gm_upper * gds_lower / total
    gm3 = from_lower + from_upper
    half = found["i5"] / 2
    spread = [mismatch.sigma_vgs(headers["nmos"], part.width, part.length, gm / half) / math.sqrt(2)
              for part, gm in zip(mirror, (gm_lower, gm_upper))]
    mirror_sigma = math.hypot(from_lower / gm3 * spread[0], from_upper / gm3 * spread[1])
    unchopped = math.sqrt(2 * pair ** 2 + 2 * (gm3 / found["gm1"] * mirror_sigma) ** 2)

    # triangle of the 3-sigma offset at the closed-loop gain, taken by the loop's bandwidth
    gain, fchop = conditions["closed_loop_gain"], conditions["fchop"]
    bandwidth = found["gm1"] / (2 * math.pi * found["cc"]) / gain
    ripple = 2 * gain * 3 * unchopped * math.tanh(2 * math.pi * bandwidth / (4 * fchop))
    print(f"unchopped sigma: hand {unchopped * 1e6:.1f} uV, sizer {found['unchopped_sigma'] * 1e6:.1f} uV; "
          f"ripple: hand {ripple * 1e3:.1f} mV, sizer {found['ripple'] * 1e3:.1f} mV")
    assert found["unchopped_sigma"] == pytest.approx(unchopped, rel=0.01)
    assert found["ripple"] == pytest.approx(ripple, rel=0.01)

    # the M6 stack's saturation limit is its node plus the upper device's VDSsat
    second = device(typical, "nmos", sizes["second"]), device(typical, "nmos", sizes["second_upper"])
    gate6 = stack_gate(*second, found["i7"], drain=vout)
    _, node6 = stack_current(*second, gate6, vout)
    limit = node6 + second[1].at("vdsat", vgs=gate6 - node6, vds=vout - node6, vsb=node6)
    print(f"M6 stack's saturation limit: hand {limit * 1e3:.1f} mV, sizer {found['vdsat6'] * 1e3:.1f} mV")
    assert found["vdsat6"] == pytest.approx(limit, abs=1e-3)
