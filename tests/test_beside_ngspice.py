# Predictions beside ngspice at tt on both kits

import math
import shutil

import pytest

from conftest import ROOT, need, tables
from ken_sizer import beside

DESIGN = ROOT / "designs" / "chopamp.toml"
FIGURES = {"gain_db": ("ac", "gain_db"), "ugf_hz": ("ac", "ugf_hz"), "pm_deg": ("ac", "pm_deg"),
           "noise": ("noise", "vn_fchop"), "idd": ("op", "idd")}
CASES = [pytest.param("sky130", "miller", id="sky130-miller"),
         pytest.param("sky130", "composite", id="sky130-composite"),
         pytest.param("sg13g2", "miller", id="sg13g2-miller"),
         pytest.param("sg13g2", "composite", id="sg13g2-composite")]


def source_of(request, kit, tmp_path):
    """The session's sizing on SKY130, and a copy of the committed view on SG13G2."""
    if kit == "sky130":
        return request.getfixturevalue("sized_once") / kit / "sizing.json"
    source = tmp_path / "build" / kit / "sizing.json"
    source.parent.mkdir(parents=True)
    shutil.copy(ROOT / "designs" / kit / "sizing.json", source)
    return source


@pytest.mark.ngspice
@pytest.mark.parametrize("kit, name", CASES)
def test_predictions_within_tolerance_at_tt(request, tmp_path, monkeypatch, kit, name):
    need("ngspice")
    need("xschem")
    source = source_of(request, kit, tmp_path)

    # the limits path of a sizing is relative to the project
    monkeypatch.chdir(ROOT)
    print(f"running the ac, noise and op benches of the {kit} {name} circuit at tt")
    found = beside.measure(kit, source, tmp_path / "beside", jobs=1, circuits=[name], corners=["tt"],
                           benches=("ac", "noise", "op"), samples=0)
    measured = found[name]["corners"]["tt"]
    predicted = beside.predictions(kit, source, name, DESIGN, tables())["tt"]
    error = beside.errors(predicted, measured)

    # print each figure beside its prediction
    for key, (bench, figure) in FIGURES.items():
        print(f"{kit} {name} at tt: {key} predicted {predicted[key]:.5g}, ngspice {measured[bench][figure]:.5g}, "
              f"error {error[key]:+.4g} (tolerance {beside.TOLERANCES[key]:g})")
    assert all(math.isfinite(value) for value in error.values())
    assert beside.misses(error) == []
