# Ripple's o1 shift as an offset term

import pytest

from conftest import ROOT, tables, unit_generator
from ken_sizer import design
from ken_sizer.sizing import steps

KIT = "sg13g2"
DESIGN = ROOT / "designs" / "chopamp.toml"
RULE = "ripple's o1 shift over A1 within 20% of the limit"

# triangles at ss_hot, V peak to peak, and a hand average over this many levels
TRIANGLES = (0.3, 0.4, 0.5)
LEVELS = 201


def case_sizes():
    return dict(unit_generator().sizes(), nulling={"w": 2.0, "l": 4.0, "nf": 1})


@pytest.fixture(scope="module")
def hot():
    spec = design.load(DESIGN, KIT)
    rows, conditions, points, headers = steps.setting(spec, DESIGN, tables(), ROOT)
    point = next(point for point in points if point.name == "ss_hot")
    sizes = case_sizes()
    bias = steps.first_stage(point, sizes, spec["iref"])["bias"]
    return {"point": point, "sizes": sizes, "bias": bias, "vout": point.vdd * conditions["vcm_ratio"], "rows": rows,
            "spec": spec, "headers": headers}


def hand_shift(hot, ripple):
    """Mean o1 over evenly spaced levels of the triangle less o1 at the middle, solved level by level."""
    def o1(level):
        return steps.second_stage(hot["point"], hot["sizes"], hot["bias"], level)["second"].vg
    levels = [hot["vout"] - ripple / 2 + ripple * step / (LEVELS - 1) for step in range(LEVELS)]
    values = [o1(level) for level in levels]
    mean = (sum(values) - (values[0] + values[-1]) / 2) / (LEVELS - 1)
    return mean - o1(hot["vout"])


@pytest.mark.parametrize("ripple", TRIANGLES)
def test_shift_against_a_dense_average(hot, ripple):
    found = steps.ripple_shift(hot["point"], hot["sizes"], hot["bias"], hot["vout"], ripple)
    expected = hand_shift(hot, ripple)
    print(f"ss_hot, {ripple * 1e3:.0f} mV triangle: o1 shift {found * 1e3:.3f} mV, by {LEVELS} levels {expected * 1e3:.3f} mV")
    assert found == pytest.approx(expected, rel=0.02, abs=5e-6)


def test_shift_rises_with_the_triangle(hot):
    shifts = [steps.ripple_shift(hot["point"], hot["sizes"], hot["bias"], hot["vout"], ripple) for ripple in TRIANGLES]
    print("ss_hot o1 shifts " + ", ".join(f"{shift * 1e3:.2f} mV" for shift in shifts))
    assert 0 < shifts[0] < shifts[1] < shifts[2]
    assert steps.ripple_shift(hot["point"], hot["sizes"], hot["bias"], hot["vout"], 0.0) == 0.0


# a triangle about the benches' output whose trough leaves the tables, and one about a higher level whose crest does
@pytest.mark.parametrize("level, ripple, where, stack", [(None, 0.62, "trough", "second"), (0.95, 0.3, "crest", "load")])
def test_triangle_off_the_tables_names_the_stack_and_corner(hot, level, ripple, where, stack):
    with pytest.raises(steps.MillerError) as raised:
        steps.ripple_shift(hot["point"], hot["sizes"], hot["bias"], level or hot["vout"], ripple)
    message = str(raised.value)
    print(f"a {ripple * 1e3:.0f} mV triangle: {message}")
    assert message.startswith("ss_hot: ") and f"ripple's {where}" in message and f"the {stack} stack" in message


# The term in the band and its own inequality

def band(term):
    return {"offset_low": -10e-6, "offset_high": 30e-6, "ripple_term": term}


@pytest.mark.parametrize("term, passes", [(19.9e-6, True), (20.1e-6, False), (-19.9e-6, True), (-20.1e-6, False)])
def test_share_of_the_limit_just_inside_and_past(hot, term, passes):
    figures = steps.amplifier(hot["point"], hot["sizes"], hot["spec"]["iref"], hot["headers"], with_ripple=False)
    figures["ripple_term"] = term
    margin = next(margin for _, rule, margin, _ in steps.amplifier_inequalities(figures, hot["rows"], 10e-12, 0.5e6)
                  if rule == RULE)
    print(f"term {term * 1e6:+.1f} uV: margin {margin:+.2f} uV")
    assert (margin >= 0) == passes


@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
def test_term_widens_the_band_on_its_own_sign(hot, sign, monkeypatch):
    figures = steps.amplifier(hot["point"], hot["sizes"], hot["spec"]["iref"], hot["headers"], with_ripple=False)
    low, high = figures["offset_low"], figures["offset_high"]
    monkeypatch.setattr(steps, "ripple_shift", lambda *arguments: sign * 1e-3)
    steps.add_ripple(hot["point"], hot["sizes"], figures)
    term = sign * 1e-3 / figures["a1"]
    print(f"term {term * 1e6:+.2f} uV: band {low * 1e6:+.2f} to {high * 1e6:+.2f} uV becomes "
          f"{figures['offset_low'] * 1e6:+.2f} to {figures['offset_high'] * 1e6:+.2f} uV")
    assert figures["ripple_term"] == pytest.approx(term)
    if sign > 0:
        assert (figures["offset_low"], figures["offset_high"]) == (low, pytest.approx(high + term))
    else:
        assert (figures["offset_low"], figures["offset_high"]) == (pytest.approx(low + term), high)


def test_search_figures_hold_the_term(hot):
    figures = steps.amplifier(hot["point"], hot["sizes"], hot["spec"]["iref"], hot["headers"])
    without = steps.amplifier(hot["point"], hot["sizes"], hot["spec"]["iref"], hot["headers"], with_ripple=False)
    print(f"ss_hot: ripple {figures['ripple'] * 1e3:.1f} mV, term {figures['ripple_term'] * 1e6:+.3f} uV")
    assert "ripple_term" in figures and "ripple_term" not in without
    assert figures["offset_high"] - without["offset_high"] + figures["offset_low"] - without["offset_low"] == \
        pytest.approx(figures["ripple_term"])
