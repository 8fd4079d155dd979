# Sizing runs of both kits

import json
import re

import pytest

from conftest import ROOT, need, tables
from ken_sizer import design, kits, schematic, sizing

DESIGN = ROOT / "designs" / "chopamp.toml"
BINDING = r"(step \w+: .*|no operating point) at \w+"
UNMET_NOTE = "nearest candidate of a search that met no corner set"


# The SG13G2 limits copy asks this gain, dB, which no candidate of either circuit reaches, so the search fails.
UNMET_GAIN = 110


def unmet_description(folder):
    """A design description whose SG13G2 limits file is a copy with the gain row raised to UNMET_GAIN."""
    limits = ROOT / "signoff" / "chopamp_sg13g2.limits.toml"
    text, count = re.subn(r'(?m)^(name = "gain"\nfigure = "ac.gain_db"\n)min = 70$', rf"\g<1>min = {UNMET_GAIN}",
                          limits.read_text())
    assert count == 1, "the limits file holds no gain row of 70 dB"
    (folder / "limits.toml").write_text(text)
    described = DESIGN.read_text().replace('limits = "signoff/chopamp_sg13g2.limits.toml"',
                                           f'limits = "{folder / "limits.toml"}"')
    (folder / "chopamp.toml").write_text(described)
    return folder / "chopamp.toml"


# a narrower search of each circuit, so that the runs that fail stay short
NARROW = {"SEARCH": {"pair_lengths": [1.0], "pair_fingers": [32], "miller_pieces": [5]},
          "COMPOSITE_SEARCH": {"pair_lengths": [2.0], "pair_fingers": [30], "miller_pieces": [5], "load_ratios": [9]}}


@pytest.fixture(scope="module")
def unmet_twice(tmp_path_factory):
    """Two sizing runs of SG13G2 against limits no candidate meets, each in its own build folder, with each refusal."""
    module = kits.load("sg13g2")
    runs = []
    with pytest.MonkeyPatch.context() as patch:
        for name, narrow in NARROW.items():
            patch.setattr(module, name, dict(getattr(module, name), **narrow))
        for run in range(2):
            build = tmp_path_factory.mktemp(f"unmet_{run}")
            print(f"sizing SG13G2 against a gain of {UNMET_GAIN} dB on a narrower search, both circuits, run {run + 1}")
            with pytest.raises(sizing.NoSizing) as refused:
                sizing.size(unmet_description(build), "sg13g2", build, tables=tables())
            runs.append((build / "sg13g2", str(refused.value)))
    return runs


@pytest.fixture(scope="module")
def sg13g2_sized(tmp_path_factory):
    """One sizing run of SG13G2 at 1.08 V, with the operating-point check of the chosen circuit."""
    need("ngspice")
    build = tmp_path_factory.mktemp("sg13g2")
    print("sizing SG13G2 at 1.08 V from its tables, both circuits")
    sizing.size(DESIGN, "sg13g2", build, tables=tables())
    return build / "sg13g2"


def test_unmet_sizing_names_each_circuits_binding_inequality(unmet_twice):
    folder, message = unmet_twice[0]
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


def test_unmet_sizing_holds_each_circuits_nearest_candidate(unmet_twice):
    folder, message = unmet_twice[0]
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


def test_sg13g2_sizing_is_the_committed_one(sg13g2_sized):
    committed = json.loads((ROOT / "designs" / "sg13g2" / "sizing.json").read_text())
    built = json.loads((sg13g2_sized / "sizing.json").read_text())
    assert built["met"] is True and built["circuit"] == built["recommended"] == "composite"
    for key in ("met", "circuit", "recommended", "circuits", "devices"):
        assert built[key] == committed[key], key
        print(f"{key}: the run gives the committed one's")


def test_sg13g2_keeps_the_nearest_candidate_of_the_circuit_without_sizing(sg13g2_sized):
    built = json.loads((sg13g2_sized / "sizing.json").read_text())
    miller, composite = built["circuits"]["miller"], built["circuits"]["composite"]
    record = json.loads((sg13g2_sized / "corners_miller.json").read_text())
    print(f"miller: binding {miller['binding']}, {len(miller['devices'])} devices; composite margins "
          + ", ".join(f"{row} {entry['units']:+.2f}" for row, entry in composite["margins"].items()))
    assert re.fullmatch(BINDING, miller["binding"]) and "margins" not in miller
    assert sizing.role_sizes(miller["devices"]) == placed_sizes(record["sizes"])
    assert "binding" not in composite and "devices" not in composite


def draw(kit, folder, data):
    """Schematics of a sizing, drawn in a folder of its own."""
    need("xschem")
    data = dict(data, limits=str(ROOT / data["limits"]) if not data["limits"].startswith("/") else data["limits"])
    (folder / kit).mkdir()
    (folder / kit / "sizing.json").write_text(json.dumps(data))
    print(f"drawing a {kit} sizing, met: {data['met']}")
    return data, schematic.write(kit, folder)


def committed(kit):
    return json.loads((ROOT / "designs" / kit / "sizing.json").read_text())


def test_schematics_of_an_unmet_sizing_carry_the_note(tmp_path, unmet_twice):
    data, _ = draw("sg13g2", tmp_path, json.loads((unmet_twice[0][0] / "sizing.json").read_text()))
    assert data["met"] is False

    # find the binding on the block and each amplifier
    folder = tmp_path / "xschem" / "sg13g2"
    drawn = {"chopamp.sch": data["circuit"], **{f"opamp_{name}.sch": name for name in sizing.CIRCUITS}}
    for view, name in drawn.items():
        note = f"{UNMET_NOTE}; binding: {data['circuits'][name]['binding']}"
        print(f"{view}: {note}")
        assert f"T {{{note}}}" in (folder / view).read_text()


def test_schematics_of_a_met_sizing_note_only_the_circuit_without_sizing(tmp_path):
    data, _ = draw("sg13g2", tmp_path, committed("sg13g2"))
    assert data["met"] is True
    folder = tmp_path / "xschem" / "sg13g2"
    note = f"{UNMET_NOTE}; binding: {data['circuits']['miller']['binding']}"
    print(f"opamp_miller.sch: {note}")
    assert f"T {{{note}}}" in (folder / "opamp_miller.sch").read_text()
    for view in ("chopamp.sch", "opamp_composite.sch"):
        assert UNMET_NOTE not in (folder / view).read_text(), view


def test_schematics_of_a_met_sizing_carry_no_note(tmp_path):
    data, written = draw("sky130", tmp_path, committed("sky130"))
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


def test_two_unmet_runs_are_identical(unmet_twice):
    (first, first_message), (second, second_message) = unmet_twice
    assert first_message.replace(str(first), "FOLDER") == second_message.replace(str(second), "FOLDER")
    for name in sizing.CIRCUITS:
        one, other = (json.loads((folder / f"corners_{name}.json").read_text()) for folder in (first, second))
        assert without_times(one) == without_times(other), name
        print(f"{name}: both runs kept the same nearest candidate, {one['tried']} candidates each")
    pattern = re.compile(r"in [\d.]+ s")
    texts = [pattern.sub("", (folder / "predictions.md").read_text()) for folder in (first, second)]
    assert texts[0] == texts[1]
    one, other = (json.loads((folder / "sizing.json").read_text()) for folder in (first, second))
    one["limits"] = other["limits"] = "LIMITS"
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
