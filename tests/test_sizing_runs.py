# Sizing runs of both kits

import json
import re

import pytest

from conftest import ROOT, need, tables
from ken_sizer import design, schematic, sizing

DESIGN = ROOT / "designs" / "chopamp.toml"
BINDING = r"(step \w+: .*|no operating point) at \w+"
UNMET_NOTE = "nearest candidate of a search that met no corner set"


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
    path = folder / "sizing.json"
    assert re.search(rf"no circuit meets every corner on sg13g2 \(two-stage Miller op-amp: {BINDING}; "
                     rf"composite-cascode op-amp: {BINDING}\); the nearest candidates are written to "
                     rf"{re.escape(str(path))}, marked unmet$", message)
    written = (folder / "predictions.md").read_text()
    assert written.count("No candidate meets every inequality") == 2
    assert "| sf |" in written and "| sf_cold |" in written

    # print every corner's switch resistances for both circuits
    for section in written.split("\n## ")[1:]:
        table = section[section.index("| Corner | Ron in"):].split("\n\n")[0].splitlines()
        assert len([line for line in table if line.startswith("| ") and not line.startswith("| Corner")]) == 13


def test_sg13g2_unmet_sizing_holds_each_circuits_nearest_candidate(sg13g2_twice):
    folder, message = sg13g2_twice[0]
    written = json.loads((folder / "sizing.json").read_text())
    print(f"sizing.json: met {written['met']}, recommended {written['recommended']}, placed {written['circuit']}")
    assert written["met"] is False and written["recommended"] is None
    assert written["kit"] == "sg13g2"
    assert written["circuit"] == design.load(DESIGN, "sg13g2")["circuit"]
    assert list(written["circuits"]) == list(sizing.CIRCUITS)

    # compare each circuit's binding and devices with its search's record
    for name, circuit in sizing.CIRCUITS.items():
        entry = written["circuits"][name]
        record = json.loads((folder / f"corners_{name}.json").read_text())
        devices = written["devices"] if name == written["circuit"] else entry["devices"]
        print(f"{name}: binding {entry['binding']}, {len(devices)} devices")
        assert entry["title"] == circuit.TITLE
        assert re.fullmatch(BINDING, entry["binding"])
        assert entry["binding"] == record["binding"]
        assert f"{circuit.TITLE}: {entry['binding']}" in message
        assert sizing.role_sizes(devices) == placed_sizes(record["sizes"])
    assert "devices" not in written["circuits"][written["circuit"]]

    # load the sizing as any other
    loaded = sizing.load("sg13g2", folder.parent)
    assert [device.as_dict() for device in loaded["devices"]] == written["devices"]


def test_sg13g2_unmet_sizing_is_the_committed_one(sg13g2_twice):
    committed = json.loads((ROOT / "designs" / "sg13g2" / "sizing.json").read_text())
    built = json.loads((sg13g2_twice[0][0] / "sizing.json").read_text())
    for key in ("met", "circuit", "recommended", "circuits", "devices"):
        assert built[key] == committed[key], key
        print(f"{key}: the run gives the committed one's")


def draw_committed(kit, folder):
    """Schematics of a kit's committed sizing, drawn in a folder of its own."""
    need("xschem")
    data = json.loads((ROOT / "designs" / kit / "sizing.json").read_text())
    data["limits"] = str(ROOT / data["limits"])
    (folder / kit).mkdir()
    (folder / kit / "sizing.json").write_text(json.dumps(data))
    print(f"drawing the committed {kit} sizing, met: {data['met']}")
    return data, schematic.write(kit, folder)


def test_schematics_of_the_unmet_sizing_carry_the_note(tmp_path):
    data, _ = draw_committed("sg13g2", tmp_path)
    assert data["met"] is False

    # find the binding on the block and each amplifier
    folder = tmp_path / "xschem" / "sg13g2"
    drawn = {"chopamp.sch": data["circuit"], **{f"opamp_{name}.sch": name for name in sizing.CIRCUITS}}
    for view, name in drawn.items():
        note = f"{UNMET_NOTE}; binding: {data['circuits'][name]['binding']}"
        print(f"{view}: {note}")
        assert f"T {{{note}}}" in (folder / view).read_text()


def test_schematics_of_a_met_sizing_carry_no_note(tmp_path):
    data, written = draw_committed("sky130", tmp_path)
    assert data["met"] is True
    views = [path for path in written if path.suffix == ".sch"]
    print(f"{len(views)} views, none with the note")
    assert any(path.name == "chopamp.sch" for path in views)
    for path in views:
        assert UNMET_NOTE not in path.read_text(), path.name


def placed_sizes(sizes):
    """Role sizes as a device list gives them back, which names the pair's well only where it is at vdd."""
    return {role: {key: value for key, value in size.items() if (key, value) != ("well", "source")}
            for role, size in sizes.items()}


def without_times(summary):
    return {key: value for key, value in summary.items() if key != "seconds"}


def test_two_sg13g2_runs_are_identical(sg13g2_twice):
    (first, first_message), (second, second_message) = sg13g2_twice
    assert first_message.replace(str(first), "FOLDER") == second_message.replace(str(second), "FOLDER")
    for name in sizing.CIRCUITS:
        one, other = (json.loads((folder / f"corners_{name}.json").read_text()) for folder in (first, second))
        assert without_times(one) == without_times(other), name
        print(f"{name}: both runs kept the same nearest candidate, {one['tried']} candidates each")
    pattern = re.compile(r"in [\d.]+ s")
    texts = [pattern.sub("", (folder / "predictions.md").read_text()) for folder in (first, second)]
    assert texts[0] == texts[1]
    one, other = (json.loads((folder / "sizing.json").read_text()) for folder in (first, second))
    assert one == other
    print("both runs wrote the same unmet sizing")


def test_two_sky130_runs_are_identical(sized_once):
    """The session's sizing of both circuits beside the committed one, which an earlier run of the sizer wrote."""
    committed = json.loads((ROOT / "designs" / "sky130" / "sizing.json").read_text())
    built = json.loads((sized_once / "sky130" / "sizing.json").read_text())
    assert built["met"] is True
    for key in ("met", "circuit", "recommended", "circuits", "devices"):
        assert built[key] == committed[key], key
    for name, entry in built["circuits"].items():
        print(f"{name}: both runs gave the same margins{' and devices' if 'devices' in entry else ''}")
