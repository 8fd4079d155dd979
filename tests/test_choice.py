# Choice between the circuits

import copy
import json

import pytest

from conftest import ROOT
from ken_sizer import design, sizing
from ken_sizer.sizing import choice, steps

ROWS = {"gain": {"min": 70.0}, "phase_margin": {"min": 55.0}, "supply_current": {"max": 60e-6},
        "noise": {"max": 60e-9}, "offset": {"min": -100e-6, "max": 100e-6}}


def corner(name, gain=82.0, pm=70.0, idd=40e-6, noise=45e-9, low=-10e-6, high=30e-6, sigma=6e-6):
    return {"corner": name, "gain_db": gain, "pm_deg": pm, "idd": idd, "noise": noise,
            "offset_low": low, "offset_high": high, "offset_sigma": sigma}


def margins_of(least_units, row="gain"):
    """Margins whose least is least_units, on one row, the others well above."""
    found = {name: (50.0, "tt") for name in choice.ROWS}
    found[row] = (least_units, "ss_hot")
    return found


# margins in tolerance units by hand

def test_each_row_in_its_tolerance_units():
    found = choice.corner_margins(corner("tt"), ROWS)
    print(found)
    assert found["gain"] == pytest.approx((82 - 70) / 3)
    assert found["phase_margin"] == pytest.approx((70 - 55) / 5)
    assert found["supply_current"] == pytest.approx((60 - 40) / (0.05 * 40))
    assert found["noise"] == pytest.approx((60 - 45) / (0.15 * 45))
    assert found["offset"] == pytest.approx((100 - 30) / (0.3 * 6))


def test_offset_takes_the_nearer_edge():
    low_side = choice.corner_margins(corner("tt", low=-95e-6, high=10e-6), ROWS)["offset"]
    high_side = choice.corner_margins(corner("tt", low=-10e-6, high=95e-6), ROWS)["offset"]
    print(low_side, high_side)
    assert low_side == pytest.approx(5 / 1.8) and high_side == pytest.approx(5 / 1.8)


def test_least_corner_of_each_row_in_both_orders():
    cold, hot = corner("ff_cold", gain=90.0, noise=40e-9), corner("ss_hot", gain=74.0, noise=50e-9)
    for order in ([cold, hot], [hot, cold]):
        found = choice.margins(order, ROWS)
        print(found)
        assert found["gain"] == (pytest.approx(4 / 3), "ss_hot")
        assert found["noise"][1] == "ss_hot"


def test_a_failing_row_gives_a_negative_margin():
    found = choice.margins([corner("tt"), corner("sf_hot", gain=69.0)], ROWS)
    assert found["gain"] == (pytest.approx(-1 / 3), "sf_hot")
    assert choice.least(found) == (pytest.approx(-1 / 3), "gain", "sf_hot")


def test_missing_or_garbled_figures_fail():
    for name, value in (("gain_db", None), ("noise", float("nan")), ("idd", "40u"), ("offset_sigma", True)):
        figures = corner("tt")
        figures[name] = value
        with pytest.raises(choice.ChoiceError):
            choice.corner_margins(figures, ROWS)
    with pytest.raises(choice.ChoiceError, match="positive"):
        choice.corner_margins(corner("tt", sigma=0.0), ROWS)
    with pytest.raises(choice.ChoiceError, match="no max of the noise row"):
        choice.corner_margins(corner("tt"), dict(ROWS, noise={}))
    with pytest.raises(choice.ChoiceError, match="no corner"):
        choice.margins([], ROWS)


# the recommendation

def test_larger_least_margin_is_recommended_in_both_orders():
    small, large = margins_of(1.2), margins_of(2.4, "noise")
    assert choice.recommend({"miller": small, "composite": large}) == "composite"
    assert choice.recommend({"miller": large, "composite": small}) == "miller"
    assert choice.recommend({"composite": large, "miller": small}) == "composite"


def test_a_tie_keeps_the_first_circuit():
    assert choice.recommend({"miller": margins_of(2.0), "composite": margins_of(2.0, "offset")}) == "miller"
    assert choice.recommend({"composite": margins_of(2.0), "miller": margins_of(2.0, "offset")}) == "composite"


def test_a_circuit_that_fails_a_row_on_one_kit_only():
    # on one kit the composite misses the gain row; on the other it leads
    first_kit = {"miller": margins_of(1.5, "noise"), "composite": margins_of(-0.4)}
    second_kit = {"miller": margins_of(1.5, "noise"), "composite": margins_of(3.0)}
    assert choice.recommend(first_kit) == "miller"
    assert choice.recommend(second_kit) == "composite"
    assert choice.trail("miller", first_kit) == 0.0
    assert choice.trail("composite", first_kit) == pytest.approx(1.9)


def test_a_circuit_without_sizing_is_never_recommended():
    assert choice.recommend({"miller": None, "composite": margins_of(-2.0)}) == "composite"
    with pytest.raises(choice.ChoiceError, match="no variant"):
        choice.recommend({"miller": None, "composite": None})
    with pytest.raises(choice.ChoiceError, match="has no sizing"):
        choice.check("miller", {"miller": None, "composite": margins_of(2.0)})


def test_trailing_by_just_more_than_one_unit_fails():
    variants = {"miller": margins_of(1.0), "composite": margins_of(2.0 + 1e-6, "noise")}
    with pytest.raises(choice.ChoiceError, match="trails composite by 1.00"):
        choice.check("miller", variants)


def test_trailing_by_just_less_than_one_unit_passes():
    variants = {"miller": margins_of(1.0), "composite": margins_of(2.0 - 1e-6, "noise")}
    assert choice.check("miller", variants) == pytest.approx(1.0, abs=1e-5)
    assert choice.check("composite", variants) == 0.0


# the sizer with the recorded choice

class Stop(Exception):
    pass


def sized_result(gain):
    figures = [corner("tt", gain=gain, pm=80.0, noise=20e-9), corner("ss_hot", gain=gain + 2, pm=80.0, noise=20e-9)]
    return {"sizes": {}, "figures": figures, "worst": [], "tried": 1, "seconds": 0.0}


@pytest.fixture()
def recorded(monkeypatch, tmp_path):
    """The sizer with each circuit's search replaced by fixed figures, stopping after the choice."""
    results = {}
    monkeypatch.setattr(sizing, "_size_each", lambda spec, description, tables: copy.deepcopy(results))
    monkeypatch.setattr(steps, "report", lambda spec, chosen, title: f"## {title}\n")

    def stop(*arguments):
        raise Stop()
    monkeypatch.setattr(design, "check_sizes", stop)
    return results


def test_sizer_fails_where_the_recorded_circuit_trails_by_more_than_one_unit(recorded, tmp_path):
    # miller's least is the gain at tt; 3.0001 dB more gain is just over one unit of 3 dB
    recorded.update(miller=sized_result(76.0), composite=sized_result(79.0003))
    with pytest.raises(sizing.SizingError, match="trails composite") as refused:
        sizing.size(ROOT / "designs" / "chopamp.toml", "sky130", tmp_path)
    print(refused.value)
    assert not (tmp_path / "sky130" / "sizing.json").exists()
    assert "Recommended: the composite-cascode op-amp" in (tmp_path / "sky130" / "predictions.md").read_text()


def test_sizer_goes_on_where_the_recorded_circuit_trails_by_less(recorded, tmp_path):
    recorded.update(miller=sized_result(76.0), composite=sized_result(78.9997))
    with pytest.raises(Stop):
        sizing.size(ROOT / "designs" / "chopamp.toml", "sky130", tmp_path)
    text = (tmp_path / "sky130" / "predictions.md").read_text()
    print(text)
    assert "trailing by 1.00 units" in text


def test_description_names_a_known_circuit(tmp_path):
    text = (ROOT / "designs" / "chopamp.toml").read_text()
    assert 'circuit = "miller"' in text
    for wrong in ('circuit = "folded"', ""):
        path = tmp_path / "design.toml"
        path.write_text(text.replace('circuit = "miller"', wrong))
        with pytest.raises(design.DesignError, match="circuit must name"):
            design.load(path, "sky130")


def test_the_kits_record_their_circuits():
    for kit in ("sky130", "sg13g2"):
        chosen = design.load(ROOT / "designs" / "chopamp.toml", kit)["circuit"]
        print(kit, chosen)
        assert chosen in sizing.CIRCUITS
    assert json.dumps(sorted(sizing.CIRCUITS)) == json.dumps(sorted(design.CIRCUITS))


def test_sizer_refuses_garbled_figures(recorded, tmp_path):
    broken = sized_result(76.0)
    broken["figures"][1]["noise"] = float("nan")
    recorded.update(miller=broken, composite=sized_result(78.0))
    with pytest.raises(sizing.SizingError, match="no choice between the circuits: ss_hot: noise is nan"):
        sizing.size(ROOT / "designs" / "chopamp.toml", "sky130", tmp_path)
    assert not (tmp_path / "sky130" / "sizing.json").exists()
