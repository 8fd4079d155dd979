# Input switch charge by transient

import json
import math
import re

import pytest

from conftest import ROOT, UNIT_CASE, committed_sizes, need
from ken_sizer import design, kits, sizing, spice
from ken_sizer.sizing import charge, opcheck, residual

DESCRIPTION = ROOT / "designs" / "chopamp.toml"
CASE = UNIT_CASE

# agreement of the measured charge with qd + qs of the operating point, as a share
AGREEMENT = 0.2


def loaded(kit, sizes):
    spec = design.load(DESCRIPTION, kit)
    spec["limits"] = str(ROOT / spec["limits"])
    spec["sizes"] = sizes
    return spec


def case_sizes(pmos=False):
    """Role sizes of the unit-built SG13G2 case, whose input gates are single NMOS; with pmos, a PMOS of the NMOS's size added."""
    sizes = sizing.role_sizes(json.loads(CASE.read_text())["devices"])
    if pmos:
        sizes["switch_in_p"] = dict(sizes["switch_in_n"])
    return sizes


def atto(value):
    return f"{value * 1e18:.2f} aC"


@pytest.fixture(scope="module")
def sky130(tmp_path_factory):
    """Nominal charge of both input switches of the committed SKY130 sizing at tt, and their operating points."""
    need("ngspice")
    spec = loaded("sky130", committed_sizes())
    corner = opcheck.typical_corner(spec["limits"])
    folder = tmp_path_factory.mktemp("charge_sky130")
    print("running the charge transient and the operating points of the SKY130 sizing at tt")
    measured = charge.transient(spec, corner, kits.load("sky130"), 1, False, folder / "charge")
    return measured, opcheck.operating_points(spec, corner, folder)


@pytest.mark.ngspice
@pytest.mark.parametrize("role, device, carrier", [("switch_in_n", "msin", -1), ("switch_in_p", "msip", 1)])
def test_sky130_charge_against_qd_qs(sky130, role, device, carrier):
    measured, op = sky130
    found = measured[role]
    moved, overlap, channel = found["moved"][0], found["overlap"][0], found["charge"][0]
    printed = op[f"{device}_qd"] + op[f"{device}_qs"]
    share = abs(channel) / abs(printed) - 1
    print(f"{role}: moved {atto(moved)} less overlap {atto(overlap)} gives {atto(channel)}; qd + qs {atto(printed)}; "
          f"magnitudes differ by {share:+.3%} against {AGREEMENT:.0%}")
    assert abs(share) <= AGREEMENT

    # The transient gives the carriers' sign; BSIM4 prints a PMOS's qd and qs with the NMOS's sign.
    print(f"{role}: measured sign {math.copysign(1, channel):+.0f} against the carriers' {carrier:+d}")
    assert math.copysign(1, channel) == carrier


@pytest.mark.ngspice
@pytest.mark.parametrize("pmos", [False, True], ids=["nmos_gate", "transmission_gate"])
def test_sg13g2_charge_nominal_and_over_mismatch(tmp_path, pmos):
    need("ngspice")
    spec = loaded("sg13g2", case_sizes(pmos))
    corner = opcheck.typical_corner(spec["limits"])
    print(f"measuring the SG13G2 case's input switches, {'with' if pmos else 'without'} a PMOS, nominal and over "
          f"{residual.COPIES} mismatch copies")
    found = charge.measure(spec, corner, tmp_path)
    roles = ["switch_in_n", "switch_in_p"] if pmos else ["switch_in_n"]
    print(f"roles measured: {list(found['switch_charge'])} against {roles}")
    assert list(found["switch_charge"]) == roles
    for role, figures in found["switch_charge"].items():
        print(f"{role}: nominal {atto(figures['nominal'])} beside an overlap charge of {atto(figures['overlap'])}, "
              f"mean {atto(figures['mean'])}, sigma {atto(figures['sigma'])} against more than 0")
        assert all(math.isfinite(value) for value in figures.values())
        assert figures["sigma"] > 0 and figures["nominal"] > 0
    assert found["copies"] == residual.COPIES and found["seed"] == residual.SEED


@pytest.mark.ngspice
def test_sg13g2_op_check_takes_the_measured_charge(tmp_path):
    need("ngspice")
    spec = loaded("sg13g2", case_sizes(pmos=True))
    print("running the operating-point check of the SG13G2 case with a PMOS of the NMOS's size in each input gate")
    checks, figures = opcheck.run(spec, tmp_path)
    charges = figures["mismatch"]["switch_charge"]
    term = figures["offset"]["terms"]["injection"]
    for role, found in charges.items():
        print(f"{role}: nominal {atto(found['nominal'])}, sigma {atto(found['sigma'])}")
    print(f"injection term {term['mean'] * 1e6:+.4f} uV, sigma {term['sigma'] * 1e6:.4f} uV")
    assert sorted(charges) == ["switch_in_n", "switch_in_p"]
    assert math.isfinite(term["mean"]) and term["sigma"] > 0

    # the mean follows the two nominal charges as injection weighs them
    terms = residual.conditions(spec, opcheck.typical_corner(spec["limits"]))
    plus, minus = residual.input_resistances(terms)
    expected = 2 * terms["fchop"] * (plus - minus) * (charges["switch_in_n"]["nominal"] - charges["switch_in_p"]["nominal"]) / 2
    print(f"injection mean {term['mean'] * 1e6:+.4f} uV against {expected * 1e6:+.4f} uV from the nominal charges")
    assert term["mean"] == pytest.approx(expected, rel=1e-9)
    text = opcheck.report(spec, checks, figures)
    assert "less the charge that the gate's overlap capacitance couples" in text
    assert "of the input switches' channel charge, over" not in text


# Refusals of a run, on SG13G2's single NMOS gate of the case
@pytest.fixture(scope="module")
def case():
    spec = loaded("sg13g2", case_sizes())
    return spec, opcheck.typical_corner(spec["limits"]), kits.load("sg13g2")


def shortened(text, stop):
    """A deck whose transient stops at stop, in s."""
    changed, count = re.subn(r"(?m)^tran (\S+) \S+ ", lambda match: f"tran {match.group(1)} {stop:g} ", text)
    assert count == 1, f"the deck holds {count} transients, not one"
    return changed


@pytest.mark.ngspice
def test_transient_ending_before_the_edge_fails(case, tmp_path):
    need("ngspice")
    spec, corner, module = case
    stop = charge.EDGE_END - charge.CLOCK_EDGE / 2
    printed = spice.run(shortened(charge.deck(spec, corner, module, 1, False), stop), module.spiceinit(), tmp_path)
    print(f"transient stops at {printed['stop_time'] * 1e9:.3g} ns against the edge's end at {charge.EDGE_END * 1e9:.3g} ns")
    with pytest.raises(residual.ResidualError, match="before the clock edge ends") as raised:
        charge.read(printed, ["switch_in_n"], 1, tmp_path)
    print(f"refused: {raised.value}")


@pytest.mark.ngspice
def test_print_without_one_copy_fails(case, tmp_path):
    need("ngspice")
    spec, corner, module = case
    text = charge.deck(spec, corner, module, residual.COPIES, True)
    missing = "moved_switch_in_n_37"
    planted = re.sub(rf" {missing}(?= |$)", "", text, flags=re.M)
    assert planted != text
    printed = spice.run(planted, module.spiceinit(), tmp_path)
    print(f"mismatch run printed {sum(name.startswith('moved_') for name in printed)} moved charges of {residual.COPIES}")
    with pytest.raises(residual.ResidualError, match=f"printed no {missing}") as raised:
        charge.read(printed, ["switch_in_n"], residual.COPIES, tmp_path)
    print(f"refused: {raised.value}")


# Printouts made up around the limits of read
def printout(stop):
    found = {"stop_time": stop}
    for role in ("switch_in_n", "switch_in_p"):
        found[f"moved_{role}_0"] = -900e-18
        found[f"overlap_{role}_0"] = -600e-18
    return found


@pytest.mark.parametrize("stop, holds", [(charge.EDGE_END, True), (charge.EDGE_END - 1e-12, False)])
def test_stop_at_the_edge_limit(stop, holds):
    roles = ["switch_in_n", "switch_in_p"]
    print(f"stop at {stop * 1e9:.4f} ns against the edge's end at {charge.EDGE_END * 1e9:.4f} ns")
    if holds:
        found = charge.read(printout(stop), roles, 1, "a test run")
        print(f"switch_in_n charge {atto(found['switch_in_n']['charge'][0])} against {atto(-300e-18)}")
        assert found["switch_in_n"]["charge"][0] == pytest.approx(-300e-18)
    else:
        with pytest.raises(residual.ResidualError, match="before the clock edge ends"):
            charge.read(printout(stop), roles, 1, "a test run")


@pytest.mark.parametrize("name, value", [("stop_time", None), ("overlap_switch_in_p_0", None),
                                         ("moved_switch_in_n_0", math.nan), ("stop_time", math.inf)])
def test_missing_or_garbled_printout_fails(name, value):
    found = printout(charge.EDGE_END + charge.AFTER)
    if value is None:
        del found[name]
    else:
        found[name] = value
    print(f"printout with {name} = {value!r}")
    with pytest.raises(residual.ResidualError, match="stop time" if name == "stop_time" else name):
        charge.read(found, ["switch_in_n", "switch_in_p"], 1, "a test run")


def test_draws_without_spread_fail():
    nominal = {"switch_in_n": {"moved": [-900e-18], "overlap": [-600e-18], "charge": [-300e-18]}}
    drawn = {"switch_in_n": {"moved": [-900e-18] * 3, "overlap": [-600e-18] * 3, "charge": [-300e-18] * 3}}
    print("three draws of one charge")
    with pytest.raises(residual.ResidualError, match="no spread for switch_in_n"):
        charge.summary(nominal, drawn, "a test run")


def test_sizing_without_an_nmos_switch_fails(case):
    spec, corner, module = case
    sizes = {role: size for role, size in spec["sizes"].items() if role != "switch_in_n"}
    print("sizing without switch_in_n")
    with pytest.raises(residual.ResidualError, match="no switch_in_n"):
        charge.deck(dict(spec, sizes=sizes), corner, module, 1, False)
