# Sizing runs of both kits

import json
import re

import pytest

from conftest import ROOT, tables
from ken_sizer import sizing

DESIGN = ROOT / "designs" / "chopamp.toml"
BINDING = r"(step \w+: .*|no operating point) at \w+"


@pytest.fixture(scope="module")
def sg13g2_twice(tmp_path_factory):
    """Two sizing runs of SG13G2, each in its own build folder, with the refusal of each."""
    runs = []
    for run in range(2):
        build = tmp_path_factory.mktemp(f"sg13g2_{run}")
        print(f"sizing SG13G2 at 1.08 V from its tables, both circuits, run {run + 1}")
        with pytest.raises(sizing.NoSizing) as refused:
            sizing.size(DESIGN, "sg13g2", build, tables=tables())
        runs.append((build / "sg13g2", str(refused.value)))
    return runs


def test_sg13g2_names_each_circuits_binding_inequality(sg13g2_twice):
    folder, message = sg13g2_twice[0]
    print(message)
    assert re.search(rf"no circuit meets every corner on sg13g2 \(two-stage Miller op-amp: {BINDING}; "
                     rf"composite-cascode op-amp: {BINDING}\); no sizing written", message)
    written = (folder / "predictions.md").read_text()
    assert written.count("No candidate meets every inequality") == 2
    assert "| sf |" in written and "| sf_cold |" in written
    assert not (folder / "sizing.json").exists()

    # print every corner's switch resistances for both circuits
    for section in written.split("\n## ")[1:]:
        table = section[section.index("| Corner | Ron in"):].split("\n\n")[0].splitlines()
        assert len([line for line in table if line.startswith("| ") and not line.startswith("| Corner")]) == 13


def without_times(summary):
    return {key: value for key, value in summary.items() if key != "seconds"}


def test_two_sg13g2_runs_are_identical(sg13g2_twice):
    (first, first_message), (second, second_message) = sg13g2_twice
    assert first_message == second_message
    for name in sizing.CIRCUITS:
        one, other = (json.loads((folder / f"corners_{name}.json").read_text()) for folder in (first, second))
        assert without_times(one) == without_times(other), name
        print(f"{name}: both runs kept the same nearest candidate, {one['tried']} candidates each")
    pattern = re.compile(r"in [\d.]+ s")
    texts = [pattern.sub("", (folder / "predictions.md").read_text()) for folder in (first, second)]
    assert texts[0] == texts[1]


def test_two_sky130_runs_are_identical(sized_once):
    """The session's sizing of both circuits beside the committed one, which an earlier run of the sizer wrote."""
    committed = json.loads((ROOT / "designs" / "sky130" / "sizing.json").read_text())
    built = json.loads((sized_once / "sky130" / "sizing.json").read_text())
    for key in ("circuit", "recommended", "circuits", "devices"):
        assert built[key] == committed[key], key
    for name, entry in built["circuits"].items():
        print(f"{name}: both runs gave the same margins{' and devices' if 'devices' in entry else ''}")
