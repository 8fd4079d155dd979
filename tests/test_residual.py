# Residual offset terms

import hashlib
import math

import pytest

from conftest import ROOT, committed_sizes, composite_spec, need, tables
from ken_sizer import design, kits, lookup
from ken_sizer.sizing import opcheck, residual, stack, steps

LIMITS = ROOT / "signoff" / "chopamp_sky130.limits.toml"

# Round operating point: A1 = 250, o1 shift 10 mV, swapped node 50 fF
OP = {
    "m1_gm": 50e-6, "m1_gds": 0.1e-6, "m3_gds": 0.1e-6, "m3_gm": 20e-6, "m5_gm": 40e-6,
    "m6_gm": 100e-6, "m7_gm": 200e-6, "vgs3": 0.8, "vgs3_at_half_i5": 0.80, "vgs6_at_i7": 0.81,
    "m1_cdd": 1e-15, "m1_capbd": 20e-15, "m1_cgdo": 9e-15,
    "m3_cdd": 2e-15, "m3_capbd": 3e-15, "m3_cgdo": 5e-15,
    "mson_cdd": 1e-15, "mson_capbd": 1e-15, "mson_cgdo": 0.5e-15,
    "msop_cdd": 1e-15, "msop_capbd": 1e-15, "msop_cgdo": 0.5e-15,
    "mson_vth": 0.6, "msin_vth": 0.7,
    "msin_qd": -0.2e-15, "msin_qs": -0.2e-15, "msip_qd": -0.05e-15, "msip_qs": -0.05e-15,
    "m1h_gm": 40e-6, "m1h_gds": 0.06e-6, "m1h_cdd": 0.5e-15, "m1h_capbd": 10e-15, "m1h_cgdo": 4.5e-15,
}

# Spreads: o1 sigma 5 mV, unchopped sigma sqrt 2 mV
MISMATCH = {
    "sigma_vgs": {"second": 4e-3, "load": 1e-3, "bias": 2e-3, "tail": 1e-3,
                  "pair": 0.6e-3, "pair_half": 0.9e-3, "mirror": 2e-3},
    "mean_vgs": {},
    "switch_charge": {"switch_in_n": {"mean": 400e-18, "sigma": 30e-18}, "switch_in_p": {"mean": 100e-18, "sigma": 40e-18}},
}
TERMS = {"fchop": 50e3, "vdd": 1.6, "vcm": 0.5, "rbridge": 1e3, "closed_loop_gain": 100, "phase_asymmetry": 0.002}


def test_second_stage_by_hand():
    # A1 = 50u / 0.2u = 250; M8 weighs gm7/gm6 - gm5/(2 gm3) = 2 - 1
    part = residual.second_stage(OP, MISMATCH, TERMS)
    print(f"second stage {part['mean'] * 1e6:.2f} uV, sigma {part['sigma'] * 1e6:.2f} uV")
    # 10 mV / 250 and sqrt(4^2 + (2 x 1)^2 + (1 x 2)^2 + (1 x 1)^2) mV / 250
    assert part["mean"] == pytest.approx(40e-6, rel=1e-9)
    assert part["sigma"] == pytest.approx(20e-6, rel=1e-9)


def test_second_stage_sign_follows_the_shift():
    lower = dict(OP, vgs6_at_i7=0.79)
    part = residual.second_stage(lower, MISMATCH, TERMS)
    print(f"o1 shift -10 mV gives {part['mean'] * 1e6:.2f} uV")
    assert part["mean"] == pytest.approx(-40e-6, rel=1e-9)


def test_switching_by_hand():
    # 2 fchop C dV / gm1 with C = 30 + 10 + 2 (2.5 + 2.5) fF
    part = residual.switching(OP, MISMATCH, TERMS)
    print(f"switching {part['mean'] * 1e6:.3f} uV, sigma {part['sigma'] * 1e6:.3f} uV")
    assert residual.node_capacitance(OP) == pytest.approx(50e-15, rel=1e-9)
    assert part["mean"] == pytest.approx(1.0e-6, rel=1e-9)
    assert part["sigma"] == pytest.approx(0.5e-6, rel=1e-9)


def test_injection_by_hand():
    # inp sees 500 Ohm, inn 10 kOhm in parallel with 99 x 10 kOhm
    plus, minus = residual.input_resistances(TERMS)
    assert (plus, minus) == (pytest.approx(500), pytest.approx(9900))
    part = residual.injection(OP, MISMATCH, TERMS)
    print(f"injection {part['mean'] * 1e9:.2f} nV, sigma {part['sigma'] * 1e9:.3f} nV")
    # 2 fchop (500 - 9900) (0.4 - 0.1) fC / 2 and 2 fchop hypot(500, 9900) sqrt 2 hypot(30, 40) aC / 2
    assert part["mean"] == pytest.approx(-0.141e-6, rel=1e-9)
    assert part["sigma"] == pytest.approx(35.046e-9, rel=1e-4)


def test_injection_sign_follows_the_carrier():
    # a PMOS channel charge above the NMOS one turns the mean over
    heavy = dict(OP, msip_qd=-0.4e-15, msip_qs=-0.4e-15)
    part = residual.injection(heavy, MISMATCH, TERMS)
    print(f"PMOS-heavy injection {part['mean'] * 1e9:.2f} nV")
    assert part["mean"] == pytest.approx(0.188e-6, rel=1e-9)


def test_duty_cycle_by_hand():
    # unchopped sigma sqrt(2 * 0.6^2 + 2 * (0.4 * 2)^2) mV = sqrt 2 mV
    assert residual.unchopped_spread(OP, MISMATCH) == pytest.approx(math.sqrt(2) * 1e-3, rel=1e-9)
    part = residual.duty_cycle(OP, MISMATCH, TERMS)
    print(f"duty cycle sigma {part['sigma'] * 1e6:.3f} uV")
    assert part["mean"] == 0
    assert part["sigma"] == pytest.approx(2.8284e-6, rel=1e-4)


def test_pair_dependent_by_hand():
    # settling 50 fF / 20 uS = 2.5 ns, skew 5 ns * (1.4 - 1.2) / 1.6 = 0.625 ns
    assert residual.settling(OP) == pytest.approx(2.5e-9, rel=1e-9)
    assert residual.skew(OP, TERMS) == pytest.approx(0.625e-9, rel=1e-9)
    part = residual.pair_dependent(OP, MISMATCH, TERMS)
    print(f"pair-dependent sigma {part['sigma'] * 1e9:.1f} nV")
    assert part["mean"] == 0
    # 2 fchop 3.125 ns sqrt 2 mV
    assert part["sigma"] == pytest.approx(0.44194e-6, rel=1e-4)


def test_skew_level_stops_at_the_supply():
    # output chopper's level 0.8 + 1.0 V is past vdd, so it turns off at the start of the edge
    skew = residual.skew(dict(OP, mson_vth=1.0), TERMS)
    print(f"skew {skew * 1e9:.3f} ns")
    assert skew == pytest.approx(5e-9 * (1.6 - 1.2) / 1.6, rel=1e-9)


@pytest.mark.parametrize("parts", [
    [{"mean": 1e-6, "sigma": 3e-6}, {"mean": -4e-6, "sigma": 4e-6}],
    [{"mean": -4e-6, "sigma": 4e-6}, {"mean": 1e-6, "sigma": 3e-6}],
])
def test_combination_in_both_orders(parts):
    band = residual.combine(parts)
    print(band)
    assert band["mean"] == pytest.approx(-3e-6)
    assert band["sigma"] == pytest.approx(5e-6)
    assert band["low"] == pytest.approx(-18e-6)
    assert band["high"] == pytest.approx(12e-6)


@pytest.mark.parametrize("low, high, expected", [
    (-99.9e-6, 99.9e-6, True), (-100.1e-6, 50e-6, False), (-50e-6, 100.1e-6, False), (-100.1e-6, 100.1e-6, False),
])
def test_band_against_the_limits(low, high, expected):
    print(f"{low * 1e6:+.1f} to {high * 1e6:+.1f} uV")
    assert residual.inside({"low": low, "high": high}, (-100e-6, 100e-6)) is expected


def test_offset_limits_from_the_limits_file(tmp_path):
    print(f"offset limits of {LIMITS.name}")
    assert residual.offset_limits(LIMITS) == (pytest.approx(-100e-6), pytest.approx(100e-6))
    other = tmp_path / "limits.toml"
    other.write_text('[[spec]]\nname = "gain"\nmin = 70\n')
    with pytest.raises(residual.ResidualError, match="no offset row"):
        residual.offset_limits(other)


def test_predicted_bands_with_and_without_the_halved_pair():
    spec = {"limits": str(LIMITS), "application": {"closed_loop_gain": 100, "phase_asymmetry": 0.002}}
    corner = {"name": "tt", "vdd": 1.6, "params": {"fchop": 50e3, "vcm_ratio": 0.3125, "rbridge": 1e3}}
    found = residual.predict(spec, corner, OP, MISMATCH)
    built, halved = found["offset"], found["offset_half_pair"]
    print(f"as built {built['low'] * 1e6:+.1f} to {built['high'] * 1e6:+.1f} uV, "
          f"halved {halved['low'] * 1e6:+.1f} to {halved['high'] * 1e6:+.1f} uV")
    assert list(built["terms"]) == residual.TERMS
    assert built["mean"] == pytest.approx(math.fsum(part["mean"] for part in built["terms"].values()))

    # halving reads the half-width device and its own spread
    assert halved["figures"]["a1"] == pytest.approx(40e-6 / 0.16e-6)
    assert halved["figures"]["unchopped_sigma"] == pytest.approx(math.sqrt(2 * 0.9 ** 2 + 2 * (20 / 40 * 2) ** 2) * 1e-3)
    assert built["figures"]["a1"] == pytest.approx(250)


@pytest.mark.parametrize("name", ["m1_gds", "vgs6_at_i7", "msin_qd", "m1h_gm", "mson_capbd"])
def test_missing_operating_point_value_fails(name):
    spec = {"limits": str(LIMITS), "application": {"closed_loop_gain": 100, "phase_asymmetry": 0.002}}
    corner = {"name": "tt", "vdd": 1.6, "params": {"fchop": 50e3, "vcm_ratio": 0.3125, "rbridge": 1e3}}
    short = {key: value for key, value in OP.items() if key != name}
    print(f"operating point without {name}")
    with pytest.raises(residual.ResidualError, match=f"no {name}"):
        residual.predict(spec, corner, short, MISMATCH)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.1", None])
def test_garbled_operating_point_value_fails(value):
    print(f"m3_gm = {value!r}")
    with pytest.raises(residual.ResidualError, match="m3_gm"):
        residual.second_stage(dict(OP, m3_gm=value), MISMATCH, TERMS)


@pytest.mark.parametrize("role, value", [("tail", None), ("second", math.nan), ("pair", 0.0), ("mirror", -1e-3)])
def test_missing_or_garbled_spread_fails(role, value):
    print(f"sigma of {role}: {value!r}")
    roles = dict(MISMATCH["sigma_vgs"])
    if value is None:
        del roles[role]
    else:
        roles[role] = value
    with pytest.raises(residual.ResidualError, match=role):
        residual.combine([residual.FORMS[name](OP, dict(MISMATCH, sigma_vgs=roles), TERMS) for name in residual.TERMS])


def test_missing_switch_charge_fails():
    print("mismatch run without the PMOS switch charge")
    charges = {"switch_in_n": MISMATCH["switch_charge"]["switch_in_n"]}
    with pytest.raises(residual.ResidualError, match="switch_in_p"):
        residual.injection(OP, dict(MISMATCH, switch_charge=charges), TERMS)


def test_garbled_corner_fails():
    print("corner without fchop, application without phase_asymmetry")
    spec = {"application": {"closed_loop_gain": 100, "phase_asymmetry": 0.002}}
    with pytest.raises(residual.ResidualError, match="fchop"):
        residual.conditions(spec, {"vdd": 1.62, "params": {"vcm_ratio": 0.3, "rbridge": 1e3}})
    with pytest.raises(residual.ResidualError, match="phase_asymmetry"):
        residual.conditions({"application": {"closed_loop_gain": 100}}, {"vdd": 1.62, "params": {"fchop": 5e4, "vcm_ratio": 0.3, "rbridge": 1e3}})


# Spreads read from a run's printout
CORNER = {"name": "tt", "vdd": 1.6}


def printout(skip=None):
    printed = {}
    for role in residual.PMOS_ROLES + residual.NMOS_ROLES:
        for copy in range(residual.COPIES):
            printed[f"v({role}_{copy})"] = (0.7 if role in residual.PMOS_ROLES else 0.8) + (1e-3 if copy % 2 else -1e-3)
    for role in residual.SWITCH_ROLES:
        for copy in range(residual.COPIES):
            printed[f"q_{role}_{copy}"] = -400e-18 + (10e-18 if copy % 2 else -10e-18)
    if skip:
        del printed[skip]
    return printed


def test_spreads_from_a_printout():
    found = residual.read_spreads(printout(), CORNER, "a test run")
    expected = 1e-3 * math.sqrt(residual.COPIES / (residual.COPIES - 1))
    print(found["sigma_vgs"])
    assert found["sigma_vgs"]["pair"] == pytest.approx(expected)
    assert found["mean_vgs"]["pair"] == pytest.approx(0.9)
    assert found["mean_vgs"]["mirror"] == pytest.approx(0.8)
    assert found["switch_charge"]["switch_in_n"]["mean"] == pytest.approx(400e-18)
    assert found["switch_charge"]["switch_in_n"]["sigma"] == pytest.approx(10e-18 * math.sqrt(residual.COPIES / (residual.COPIES - 1)))


def test_printout_short_of_a_copy_fails():
    print("printout without v(load_7)")
    with pytest.raises(residual.ResidualError, match=f"{residual.COPIES - 1} of {residual.COPIES} copies of load"):
        residual.read_spreads(printout(skip="v(load_7)"), CORNER, "a test run")


def test_printout_without_spread_fails():
    print("printout of a run without mismatch")
    flat = {name: (0.9 if name.startswith("v(") else -400e-18) for name in printout()}
    with pytest.raises(residual.ResidualError, match="no spread"):
        residual.read_spreads(flat, CORNER, "a test run")


def test_mismatch_deck():
    spec = design.load(ROOT / "designs" / "chopamp.toml", "sky130")
    spec["sizes"] = committed_sizes()
    pair = spec["sizes"]["pair"]
    corner = opcheck.typical_corner(ROOT / spec["limits"])
    text = residual.deck(spec, corner, kits.load("sky130"))
    instances = [line for line in text.splitlines() if line.startswith("x")]
    print(f"{len(instances)} instances")
    assert f".option seed={residual.SEED}" in text
    assert "tt_mm" in text
    assert len(instances) == residual.COPIES * (len(residual.PMOS_ROLES) + len(residual.NMOS_ROLES) + len(residual.SWITCH_ROLES))
    assert not any(" m=" in line for line in instances)
    half = f"W={pair['w'] / 2:g} L={pair['l']:g} nf={pair['nf']}"
    assert sum("xpair_half_" in line and half in line for line in instances) == residual.COPIES


# The one test of this file that runs ngspice
def test_kit_mismatch_run_ngspice(tmp_path):
    need("ngspice")
    spec = design.load(ROOT / "designs" / "chopamp.toml", "sky130")
    spec["sizes"] = committed_sizes()
    corner = opcheck.typical_corner(ROOT / spec["limits"])
    print(f"running {residual.COPIES} copies of each role with the kit's mismatch at tt")
    found = residual.spreads(spec, corner, tmp_path)
    for role, sigma in found["sigma_vgs"].items():
        print(f"{role}: sigma VGS {sigma * 1e3:.3f} mV")
    for role, charge in found["switch_charge"].items():
        print(f"{role}: channel charge {charge['mean'] * 1e18:.0f} aC, sigma {charge['sigma'] * 1e18:.1f} aC")
    assert all(0 < sigma < 20e-3 for sigma in found["sigma_vgs"].values())

    # halving the width raises the spread by about sqrt 2; 100 copies leave about 10 % of error on the ratio
    ratio = found["sigma_vgs"]["pair_half"] / found["sigma_vgs"]["pair"]
    print(f"pair halved against pair: {ratio:.2f}")
    assert 1.1 < ratio < 1.8

    # the mirror's diode mean sits where the tables put it
    mirror, tail, bias = (spec["sizes"][role] for role in ("mirror", "tail", "bias"))
    half = spec["iref"] * (tail["w"] / tail["l"]) / (bias["w"] / bias["l"]) / 2
    expected = lookup.Device("sky130", spec["nmos"], "tt", tables()).diode_vgs(mirror["l"], half / mirror["w"])
    print(f"mirror diode: mean {found['mean_vgs']['mirror']:.4f} V, tables {expected:.4f} V")
    assert found["mean_vgs"]["mirror"] == pytest.approx(expected, abs=0.01)


# The plain SKY130 deck at tt for the committed sizes, as residual.deck at d67f8a8 wrote it, with the kit's root as {PDK_ROOT}
SIGNED_OFF_DECK = "a66ae72b353874f552b841a2145f9d07c1520b549d4c6119fd92cf5c79e5261e"


def test_plain_mismatch_deck_is_the_signed_off_one():
    spec = design.load(ROOT / "designs" / "chopamp.toml", "sky130")
    spec["sizes"] = committed_sizes()
    module = kits.load("sky130")
    text = residual.deck(spec, opcheck.typical_corner(ROOT / spec["limits"]), module).replace(module.pdk_root(), "{PDK_ROOT}")
    found = hashlib.sha256(text.encode()).hexdigest()
    print(f"plain mismatch deck of {len(text.splitlines())} lines: {found}")
    assert found == SIGNED_OFF_DECK


# Composite pairs on SG13G2: the first candidate of the composite search with every stack, with the
# kit's least switches and a one-finger nulling device, which the sizer would otherwise choose
KIT = "sg13g2"




def line(name, d, g, s, b, model, size):
    return f"x{name} {d} {g} {s} {b} {model} w={size['w']:g}u l={size['l']:g}u ng={size['nf']}"


@pytest.mark.parametrize("well", ["source", "vdd"])
def test_mismatch_deck_of_stacks(well):
    spec = composite_spec(KIT, well)
    sizes = spec["sizes"]
    text = residual.deck(spec, opcheck.typical_corner(spec["limits"]), kits.load(KIT))
    lines = text.splitlines()
    instances = [each for each in lines if each.startswith("x")]
    print(f"{len(instances)} instances with the pair's well at {well}")
    roles = residual.PMOS_ROLES + residual.NMOS_ROLES
    assert len(instances) == residual.COPIES * (2 * len(roles) + len(residual.SWITCH_ROLES))
    assert not any(" m=" in each for each in instances)

    # check each copy is a diode-tied stack with its own node, the halved pair halving the lower device only
    present = set(lines)
    for role in roles:
        pmos = role in residual.PMOS_ROLES
        rail = "vdd" if pmos else "0"
        model = spec["pair"] if role.startswith("pair") else spec["pmos" if pmos else "nmos"]
        lower = dict(sizes["pair"], w=sizes["pair"]["w"] / 2) if role == "pair_half" else sizes[role]
        upper = sizes[steps.UPPER["pair" if role == "pair_half" else role]]
        for copy in range(residual.COPIES):
            node = f"{role}_{copy}"
            assert line(node, f"x_{node}", node, rail, rail, model, lower) in present, node
            assert line(f"{node}u", node, node, f"x_{node}", rail, model, upper) in present, node
        print(f"{role}: {residual.COPIES} copies of {lower['w']:g}/{lower['l']:g} under {upper['w']:g}/{upper['l']:g}")


def test_kit_without_channel_charge_fails(tmp_path):
    spec = composite_spec(KIT)
    text = residual.deck(spec, opcheck.typical_corner(spec["limits"]), kits.load(KIT))
    print("SG13G2's PSP models print no channel charge")
    assert "q_switch_in_n_0" not in text
    with pytest.raises(residual.ResidualError, match="no channel charge"):
        residual.spreads(spec, opcheck.typical_corner(spec["limits"]), tmp_path)
    assert not any(tmp_path.iterdir())


# A made-up composite mirror and pair: conductance at each node 100 uS, so the stack's figures come out round
STACKED = dict(OP, **{
    "m3_gm": 20e-6, "m3_gds": 2e-6, "m3u_gm": 90e-6, "m3u_gmb": 6e-6, "m3u_gds": 2e-6,
    "m3u_cdd": 1e-15, "m3u_capbd": 4e-15, "m3u_cgdo": 5e-15,
    "m1u_gm": 90e-6, "m1u_gmb": 9.8e-6, "m1u_gds": 0.1e-6, "m1u_cdd": -1e-15, "m1u_capbd": 30e-15, "m1u_cgdo": 11e-15,
    "m1hu_gm": 80e-6, "m1hu_gmb": 9e-6, "m1hu_gds": 0.2e-6, "m1hu_cdd": -1e-15, "m1hu_capbd": 28e-15, "m1hu_cgdo": 11e-15,
})


def test_stack_figures_by_hand():
    # mirror: gm 20 uS x 98/100 + 90 uS x 2/100, gds 2 uS x 2/100
    gm, gds = residual.stacked(STACKED, "m3", "gm"), residual.stacked(STACKED, "m3", "gds")
    print(f"mirror stack gm {gm * 1e6:.3f} uS, gds {gds * 1e9:.2f} nS")
    assert gm == pytest.approx(21.4e-6, rel=1e-9)
    assert gds == pytest.approx(40e-9, rel=1e-9)

    # pair: gm 50 uS x 99.9/100 + 90 uS x 0.1/100
    assert residual.stacked(STACKED, "m1", "gm") == pytest.approx(50.04e-6, rel=1e-9)
    assert residual.first_stage_gain(STACKED) == pytest.approx(50.04e-6 / (0.1e-6 * 0.1 / 100 + 40e-9), rel=1e-9)

    # a plain role keeps its device's figures
    assert residual.stacked(STACKED, "m6", "gm") == OP["m6_gm"]


def test_stack_drains_set_the_swapped_node():
    # upper devices' drains: (-1 + 30 + 11) + (1 + 4 + 5) fF, and the switches' 2 (2.5 + 2.5) fF
    found = residual.node_capacitance(STACKED)
    print(f"swapped node {found * 1e15:.1f} fF")
    assert found == pytest.approx(60e-15, rel=1e-9)
    assert residual.settling(STACKED) == pytest.approx(60e-15 / 21.4e-6, rel=1e-9)


def test_halved_pair_keeps_its_upper_device():
    changed, _ = residual.halved_pair(STACKED, MISMATCH)
    print({name: changed[name] for name in ("m1_gm", "m1u_gm", "m1u_gds")})
    assert changed["m1_gm"] == STACKED["m1h_gm"]
    assert all(changed[f"m1u_{name}"] == STACKED[f"m1hu_{name}"] for name in ("gm", "gmb", "gds", "cdd", "capbd", "cgdo"))
    short = {key: value for key, value in STACKED.items() if key != "m1hu_gmb"}
    with pytest.raises(residual.ResidualError, match="no m1hu_gmb"):
        residual.halved_pair(short, MISMATCH)


@pytest.mark.parametrize("name, value", [("m3u_gds", None), ("m3u_gmb", math.nan), ("m3_gds", 0.0), ("m3u_capbd", None)])
def test_missing_or_garbled_stack_figure_fails(name, value):
    print(f"{name}: {value!r}")
    op = dict(STACKED)
    if value is None:
        del op[name]
    else:
        op[name] = value
    with pytest.raises(residual.ResidualError, match=name):
        residual.combine([residual.FORMS[term](op, MISMATCH, TERMS) for term in residual.TERMS])
