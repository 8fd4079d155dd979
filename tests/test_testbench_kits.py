# Testbenches on both kits

import json
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT, copy_sizing, need
from ken_sizer import kits, schematic
from test_schematic import BENCHES, _instance, _statements, _subcircuit, corner_blocks

KITS = ("sky130", "sg13g2")
DESCRIPTION = ROOT / "designs" / "chopamp.toml"
CONDITIONS = ("cload", "fchop", "vcm_ratio", "rbridge")

# dates and times a netlister might stamp
STAMPS = [r"\b(19|20)\d\d[-/]\d\d[-/]\d\d\b", r"\b\d\d:\d\d:\d\d\b",
          r"\b(Mon|Tue|Wed|Thu|Fri|Sat|Sun) (Jan|Feb|Mar|Apr|May|Jun|Jul|Aug|Sep|Oct|Nov|Dec)\b"]


def limits_path(kit):
    return ROOT / "signoff" / f"chopamp_{kit}.limits.toml"


def limits_corners(kit):
    return tomllib.loads(limits_path(kit).read_text())["corner"]


CORNERS = [(kit, corner["name"]) for kit in KITS for corner in limits_corners(kit)]


def sizing_source(request, kit):
    """The session's SKY130 sizing folder; SG13G2 takes the committed view instead."""
    return request.getfixturevalue("sized_once") if kit == "sky130" else None


def place_sizing(kit, build, source, limits=None):
    """Put the kit's sizing under build, its limits path made absolute or set to limits."""
    if kit == "sky130":
        copy_sizing(source, build)
    else:
        (build / kit).mkdir(parents=True)
        shutil.copy(ROOT / "designs" / kit / "sizing.json", build / kit / "sizing.json")
    path = build / kit / "sizing.json"
    data = json.loads(path.read_text())
    data["limits"] = str(limits or ROOT / data["limits"])
    path.write_text(json.dumps(data, indent=2) + "\n")
    return data


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """Views of a kit written at a corner, once per kit and corner for the module."""
    need("xschem")
    written = {}

    def write(kit, corner, source):
        if (kit, corner) not in written:
            build = tmp_path_factory.mktemp(f"{kit}_{corner}")
            place_sizing(kit, build, source)
            print(f"writing the {kit} views at {corner} under {build}")
            schematic.write(kit, build, corner=corner)
            written[kit, corner] = build
        return written[kit, corner]

    return write


def _heading(corner):
    settings = "".join(f", {key} {corner[key]}" for key in ("res", "cap") if key in corner)
    return f"* corner: {corner['name']}, process {corner['process']}, {corner['temp']:g} C{settings}"


def _kit_models(kit, corner, lines, root):
    """The model lines that the kit's corner must hold, written out here apart from the kit's code."""
    process = corner["process"]
    if kit == "sg13g2":
        ngspice = f"{root}/ihp-sg13g2/libs.tech/ngspice"
        osdi = f"pre_osdi {ngspice}/osdi/psp103.osdi"
        assert osdi in lines
        assert lines.index(".control") < lines.index(osdi) < lines.index(".endc")
        assert f".lib {ngspice}/models/cornerMOSlv.lib mos_{process}" in lines
        assert f".lib {ngspice}/models/cornerCAP.lib cap_{corner.get('cap', 'typ')}" in lines
        return

    combined = f"{root}/sky130A/libs.tech/combined"
    if "res" not in corner and "cap" not in corner:
        assert lines[:-1] == [f".lib {combined}/sky130.lib.spice {process}"]
        return
    res, cap = corner["res"], corner["cap"]
    includes = [line.split()[1] for line in lines if line.startswith(".include ")]
    for part in (f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
                 f"continuous/parameters_cap_{cap}.spice", "continuous/models_fet.spice", f"corners/{process}.spice",
                 f"rescap/res_{res}__cap_{cap}.spice"):
        assert f"{combined}/{part}" in includes, part
    assert not [path for path in includes if "_nom" in path or "typical" in path]
    assert not [line for line in lines if line.startswith(".lib")]


@pytest.mark.parametrize("kit,name", CORNERS)
def test_testbenches_at_every_corner(request, benches, kit, name):
    build = benches(kit, name, sizing_source(request, kit))
    module = kits.load(kit)
    corner = next(corner for corner in limits_corners(kit) if corner["name"] == name)
    root = module.pdk_root()
    expected = module.corner_lines(corner, root) + [f".temp {corner['temp']:g}"]
    iref = tomllib.loads(DESCRIPTION.read_text())[kit]["iref"]
    print(f"{kit} {name}: {len(expected)} lines in the corner block, vdd {corner['vdd']} V, {corner['temp']} C, "
          f"iref {iref} A")
    _kit_models(kit, corner, expected, root)

    for bench in BENCHES:
        text = (build / "xschem" / kit / f"{bench}.spice").read_text()
        statements = _statements(text)

        # check the one corner block against the kit's lines
        blocks = corner_blocks(text)
        print(f"  {bench}: {[heading for heading, _ in blocks]}")
        assert blocks == [(_heading(corner), expected)]
        assert "$env" not in text
        for line in expected:
            words = line.split()
            if words[0] in (".lib", ".include", "pre_osdi"):
                assert Path(words[1]).is_file(), line
        assert [line for line in statements if line.lower().startswith(".temp")] == [expected[-1]]
        assert sum(line.lower().startswith((".lib", ".include")) for line in statements) == \
            sum(line.startswith((".lib", ".include")) for line in expected)

        # check the corner's supply and conditions
        found = [line.split()[1:] for line in statements if line.startswith(".param vdd=")]
        assert len(found) == 1, found
        values = {key: float(value) for key, value in (word.split("=", 1) for word in found[0])}
        print(f"    .param {values}")
        assert sorted(values) == sorted(("vdd",) + CONDITIONS)
        assert values["vdd"] == pytest.approx(corner["vdd"], rel=1e-12)
        for key in CONDITIONS:
            assert values[key] == pytest.approx(corner["params"][key], rel=1e-12), key

        # check the description's reference current
        sources = [line.split() for line in statements if line.split()[0].lower() == "iref"]
        assert len(sources) == 1 and sources[0][1:3] == ["ibias", "vss"]
        assert float(sources[0][3]) == pytest.approx(iref, rel=1e-12)
        assert [line.split()[-1] for line in statements if line.lower().startswith("xdut ")] == ["chopamp"]


@pytest.mark.parametrize("kit", KITS)
def test_unknown_corner_fails(request, tmp_path, kit):
    place_sizing(kit, tmp_path, sizing_source(request, kit))
    with pytest.raises(schematic.SchematicError) as error:
        schematic.write(kit, tmp_path, corner="nokit_hot")
    print(error.value)
    assert "nokit_hot" in str(error.value)
    assert not (tmp_path / "xschem").exists()


def _edited_limits(kit, folder, name, key, value):
    """The kit's limits file with one setting of a corner changed, or taken out where value is None."""
    corners = {corner["name"]: corner for corner in limits_corners(kit)}
    old = f'{key} = "{corners[name][key]}"\n'
    text = limits_path(kit).read_text()
    start = text.index(f'name = "{name}"\n')
    position = text.index(old, start)
    new = "" if value is None else f'{key} = "{value}"\n'
    path = folder / f"edited_{kit}.limits.toml"
    path.write_text(text[:position] + new + text[position + len(old):])

    # check that the edit reached that corner alone
    edited = {corner["name"]: corner for corner in tomllib.loads(path.read_text())["corner"]}
    assert edited[name].get(key) == value
    assert {other: corner for other, corner in edited.items() if other != name} == \
        {other: corner for other, corner in corners.items() if other != name}
    return path


SETTINGS = [
    ("sky130", "ss_hot", "cap", "nokit"), ("sky130", "ss_hot", "cap", "wcs"), ("sky130", "ff_cold", "res", "typ"),
    ("sky130", "ss_hot", "cap", None), ("sky130", "tt", "process", "nokit"),
    ("sg13g2", "ss_hot", "cap", "nokit"), ("sg13g2", "ss_hot", "cap", "high"), ("sg13g2", "ff_cold", "res", "low"),
    ("sg13g2", "tt", "process", "nokit"),
]


@pytest.mark.parametrize("kit,name,key,value", SETTINGS)
def test_corner_setting_not_of_the_kit_fails(request, tmp_path, kit, name, key, value):
    limits = _edited_limits(kit, tmp_path, name, key, value)
    place_sizing(kit, tmp_path, sizing_source(request, kit), limits)
    with pytest.raises(schematic.SchematicError) as error:
        schematic.write(kit, tmp_path, corner=name)
    print(f"{kit} {name} with {key} {value}: {error.value}")
    assert name in str(error.value)
    if value is not None:
        assert value in str(error.value)
    assert not (tmp_path / "xschem").exists()


def _garbled(kit, text):
    """Limits files that the testbenches can't take, by case."""
    first = text.index("[[corner]]")
    tt = text[first:text.index("[[corner]]", first + 1)]
    return {
        "not_toml": text.replace("[[corner]]", "[[corner]", 1),
        "no_corner": text.replace("[[corner]]", "[[nocorner]]"),
        "no_vdd": text.replace(tt, re.sub(r"\nvdd = [^\n]*", "", tt), 1),
        "no_rbridge": text.replace(tt, tt.replace(", rbridge = 1e3", ""), 1),
        "no_params": text.replace(tt, re.sub(r"\nparams = [^\n]*", "", tt), 1),
        "vdd_text": text.replace(tt, re.sub(r"\nvdd = ([^\n]*)", r'\nvdd = "\1"', tt), 1),
        "corner_number": "corner = 3\n" + text[text.index("[[spec]]"):],
        "tt_twice_lower_first": text.replace(tt, re.sub(r"\nvdd = [^\n]*", "\nvdd = 0.9", tt) + tt, 1),
        "tt_twice_lower_second": text.replace(tt, tt + re.sub(r"\nvdd = [^\n]*", "\nvdd = 0.9", tt), 1),
    }


GARBLED = ["missing", "not_toml", "no_corner", "no_vdd", "no_rbridge", "no_params", "vdd_text", "corner_number",
           "tt_twice_lower_first", "tt_twice_lower_second"]


@pytest.mark.parametrize("case", GARBLED)
@pytest.mark.parametrize("kit", KITS)
def test_missing_or_garbled_limits_fail(request, tmp_path, kit, case):
    limits = tmp_path / f"{case}.limits.toml"
    if case != "missing":
        text = _garbled(kit, limits_path(kit).read_text())[case]
        assert text != limits_path(kit).read_text()
        limits.write_text(text)
    place_sizing(kit, tmp_path, sizing_source(request, kit), limits)
    print(f"{kit}: writing the testbenches with the limits file {case}")
    with pytest.raises(schematic.SchematicError) as error:
        schematic.write(kit, tmp_path)
    print(error.value)
    assert str(limits) in str(error.value)
    assert not (tmp_path / "xschem").exists()


def test_sg13g2_testbenches_netlist_with_xschem(benches):
    build = benches("sg13g2", "tt", None)
    folder = build / "xschem" / "sg13g2"
    data = json.loads((build / "sg13g2" / "sizing.json").read_text())
    for bench in BENCHES:
        assert (folder / f"{bench}.sch").is_file(), bench
        statements = _statements((folder / f"{bench}.spice").read_text())
        duts = [line.split() for line in statements if line.lower().startswith("xdut ")]
        ports, body = _subcircuit("\n".join(statements), "chopamp")
        print(f"{bench}: {' '.join(duts[0]) if duts else 'no xdut'}, chopamp of {len(body)} devices")
        assert len(duts) == 1
        assert duts[0][1:-1] == ports == data["ports"]
        assert duts[0][-1] == "chopamp"
        assert sorted(_instance(line)[0][1:] for line in body) == sorted(device["name"] for device in data["devices"])


def _chosen_devices(data, circuit):
    if data["circuit"] == circuit:
        return data["devices"]
    return data["circuits"][circuit]["devices"]


@pytest.mark.parametrize("kit,view", [("sky130", "opamp_composite"), ("sg13g2", "opamp_composite"),
                                      ("sg13g2", "chopamp")])
def test_composite_pairs_drawn_on_their_lower_device(request, benches, kit, view):
    build = benches(kit, "tt", sizing_source(request, kit))
    data = json.loads((build / kit / "sizing.json").read_text())
    _, body = _subcircuit((build / "xschem" / kit / f"{view}.spice").read_text(), view)
    devices = {}
    for line in body:
        name, nets, model, _ = _instance(line)
        devices[name[1:]] = (nets, model)
    uppers = sorted(name for name in devices if name.endswith("U") and name[:-1] in devices)
    sized = sorted(device["name"] for device in _chosen_devices(data, "composite") if device["role"].endswith("_upper"))
    print(f"{kit} {view}: upper devices {uppers}, in the sizing {sized}")
    assert uppers == sized
    assert uppers

    # match each upper device's gate and source with its lower device
    pins = [net for nets, model in devices.values() for net in nets]
    for name in uppers:
        (drain, gate, source, body_net), model = devices[name]
        (lower_drain, lower_gate, lower_source, _), lower_model = devices[name[:-1]]
        print(f"  {name}: d {drain} g {gate} s {source} b {body_net}; {name[:-1]}: d {lower_drain} g {lower_gate} "
              f"s {lower_source}")
        assert model == lower_model, name
        assert gate == lower_gate, name
        assert source == lower_drain, name
        assert pins.count(lower_drain) == 2, name
        assert drain not in (lower_drain, lower_source), name


@pytest.mark.parametrize("kit", KITS)
def test_two_runs_write_identical_files(request, benches, kit):
    build = benches(kit, "tt", sizing_source(request, kit))
    folder = build / "xschem" / kit
    first = {path.name: path.read_bytes() for path in sorted(folder.iterdir())}
    schematic.write(kit, build)
    second = {path.name: path.read_bytes() for path in sorted(folder.iterdir())}
    print(f"{kit}: {len(first)} files written twice, {sum(len(text) for text in first.values())} bytes")
    assert sorted(first) == sorted(second)
    assert {name.rsplit(".", 1)[1] for name in first} == {"sch", "sym", "spice"}
    for name in first:
        assert first[name] == second[name], name

    # look for dates
    for name, text in first.items():
        for stamp in STAMPS:
            found = re.search(stamp, text.decode())
            assert found is None, f"{name}: {found.group(0)}"
