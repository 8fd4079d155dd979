# Composite-cascode search on SG13G2

import json

import pytest

from conftest import ROOT, tables, unit_generator
from ken_sizer import design, kits
from ken_sizer.sizing import composite, steps

KIT = "sg13g2"
DESIGN = ROOT / "designs" / "chopamp.toml"


def case_sizes():
    """Sizes of the unit-built case, from its generator."""
    return unit_generator().sizes()


AMPLIFIER_ROLES = ("pair", "mirror", "mirror_upper", "bias", "bias_upper", "tail", "tail_upper", "load", "load_upper",
                   "second", "second_upper", "miller")


# The target region

def test_search_holds_the_unit_built_case():
    case = case_sizes()
    wanted = json.dumps({role: case[role] for role in AMPLIFIER_ROLES}, sort_keys=True)
    count, found = 0, False
    for candidate in composite.candidates(kits.load(KIT)):
        count += 1
        if json.dumps({role: candidate.get(role) for role in AMPLIFIER_ROLES}, sort_keys=True) == wanted:
            found = True
    print(f"{count} composite candidates on {KIT}; the unit-built case is {'one of them' if found else 'missing'}")
    assert found


# The nearer of two failed candidates

def candidate(corners, area, name):
    return ((corners, -area), {"name": name}, f"fails {name}")


# two candidates of each pair, the nearer one first, by more corners passed and by less area on equal corners
PAIRS = {"more corners": (candidate(5, 900.0, "kept"), candidate(4, 100.0, "dropped")),
         "less area": (candidate(5, 100.0, "kept"), candidate(5, 100.5, "dropped"))}


@pytest.mark.parametrize("swapped", [False, True], ids=["nearer first", "nearer second"])
@pytest.mark.parametrize("pair", PAIRS)
def test_nearer_keeps_the_better_in_both_orders(pair, swapped):
    first, second = PAIRS[pair][::-1] if swapped else PAIRS[pair]
    kept = steps.nearer(steps.nearer(None, first), second)
    print(f"{pair}, {first[1]['name']} then {second[1]['name']}: keeps {kept[1]['name']}")
    assert kept[1]["name"] == "kept"


def test_nearer_keeps_the_first_on_a_tie():
    first, second = candidate(5, 100.0, "first"), candidate(5, 100.0, "second")
    assert steps.nearer(steps.nearer(None, first), second)[1]["name"] == "first"


# Switch widths in their order

def test_output_switches_may_take_a_pmos_twice_as_wide():
    module = kits.load(KIT)
    outputs, inputs = steps.switch_widths(module, "out"), steps.switch_widths(module, "in")
    print(f"{KIT} output gates {outputs[:5]} ..., input gates {inputs[:3]} ...")
    assert (2.0, 4.0) in outputs and (0.15, 0.3) in outputs
    assert all(n == p for n, p in inputs)
    totals = [n + p for n, p in outputs]
    assert totals == sorted(totals)

    # an equal gate comes before a doubled one of the same total width
    assert outputs.index((1.5, 1.5)) < outputs.index((1.0, 2.0))


def test_sky130_switches_keep_equal_widths():
    module = kits.load("sky130")
    for kind in ("in", "out"):
        widths = steps.switch_widths(module, kind)
        assert all(n == p for n, p in widths)
        assert [n for n, _ in widths] == sorted(module.SWITCH_WIDTHS)


# Candidates refused by one inequality alone

# a supply-current limit just under the case's 39.1 uA refuses it by that row alone
TIGHT_CURRENT = 38e-6


@pytest.fixture(scope="module")
def setting():
    spec = design.load(DESIGN, KIT)
    rows, conditions, points, headers = steps.setting(spec, DESIGN, tables(), ROOT)
    case = dict(case_sizes(), nulling={"w": 2.0, "l": 4.0, "nf": 1})
    least = {"w": 0.15, "l": 0.13, "nf": 1}
    case.update({f"switch_{kind}_{side}": least for kind in ("in", "out") for side in "np"})
    # four capacitor pieces leave the 2.2 GB rule and the phase margin short
    four = dict(case, miller=dict(case["miller"], mult=4))
    tight = dict(rows, supply_current=dict(rows["supply_current"], max=TIGHT_CURRENT))
    return {"spec": spec, "rows": rows, "tight": tight, "points": points, "headers": headers, "case": case, "four": four}


def refused(setting, candidates, rows="rows"):
    return steps.refused_once(kits.load(KIT), setting["points"], candidates, setting["spec"], setting["headers"],
                              setting[rows])


def test_case_is_refused_by_the_supply_current_alone(setting):
    found = refused(setting, [setting["case"]], "tight")
    print(f"the case under a {TIGHT_CURRENT * 1e6:g} uA limit: {found and found[2]}")
    assert found is not None and "supply current <= limit" in found[2]
    assert found[1]["switch_out_n"]["w"] >= 0.15


@pytest.mark.parametrize("order", [("four", "case"), ("case", "four")])
def test_refused_once_keeps_the_first_with_one_refusal_in_both_orders(setting, order):
    found = refused(setting, [setting[name] for name in order], "tight")
    print(f"{' then '.join(order)}: keeps the candidate of {found[1]['miller']['mult']} pieces, {found[2]}")
    assert found[1]["miller"]["mult"] == 8


def test_two_refusals_leave_no_candidate(setting):
    assert refused(setting, [setting["four"]]) is None
    print("four pieces are refused by the 2.2 GB rule and the phase margin, so no candidate is kept")


def test_a_candidate_that_meets_every_inequality_is_not_refused_once(setting):
    assert refused(setting, [setting["case"]]) is None
    print("the case meets every inequality, so it is not a candidate refused by one")
