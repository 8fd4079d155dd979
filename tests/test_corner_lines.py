# Model lines of the kits' corners

import os
import re
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT, need
from ken_sizer import kits, spice

PLACEHOLDER = "$env(PDK_ROOT)"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SKY130_LIBRARY = Path(PDK_ROOT) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
SG13G2_MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
LIB = re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.I)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
PRE_OSDI = re.compile(r"^pre_osdi\s+(\S+)\s*$", re.I)

# side of the square capacitor of the corner run, um
MIM_SIDE = 10.0


def limits_corners(kit):
    path = ROOT / "signoff" / f"chopamp_{kit}.limits.toml"
    corners = tomllib.loads(path.read_text())["corner"]
    assert corners, f"{path} has no corner"
    return corners


def expanded_root(lines):
    return [line.replace(PLACEHOLDER, PDK_ROOT) for line in lines]


def section(path, name):
    """The cards of one section of a model library, as its file writes them between .lib NAME and .endl."""
    text = Path(path).read_text()
    found = re.search(rf"(?ims)^\.lib[ \t]+{re.escape(name)}[ \t]*$(.*?)^\.endl\b", text)
    assert found, f"{path} has no section {name}"
    return [line.strip() for line in found.group(1).splitlines() if line.strip() and not line.strip().startswith("*")]


def bare(path):
    return path.strip("\"'")


def expanded(lines):
    """Model lines with each .lib call written out as its section's cards, every file found on the disk.

    Paths inside a section are taken from the folder of its file, as ngspice takes them.
    """
    found = []
    for line in lines:
        lib, include = LIB.match(line), INCLUDE.match(line)
        if lib:
            path = Path(bare(lib[1]))
            assert path.is_file(), f"'{line}' names no file"
            for card in section(path, lib[2]):
                inner_lib, inner_include = LIB.match(card), INCLUDE.match(card)
                if inner_lib:
                    card = f".lib {path.parent / bare(inner_lib[1])} {inner_lib[2]}"
                elif inner_include:
                    card = f".include {path.parent / bare(inner_include[1])}"
                found += expanded([card])
        elif include:
            path = os.path.normpath(bare(include[1]))
            assert os.path.isfile(path), f"'{line}' names no file"
            found.append(f".include {path}")
        else:
            found.append(line)
    return found


def libraries(lines):
    """Section of each model library that the lines call, by file."""
    found = {}
    for line in lines:
        lib = LIB.match(line)
        if lib:
            assert lib[1] not in found, f"{lib[1]} is called twice"
            found[lib[1]] = lib[2]
    return found


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_every_limits_corner_names_files_of_the_kit(kit):
    module = kits.load(kit)
    for corner in limits_corners(kit):
        lines = module.corner_lines(corner, PLACEHOLDER)

        # check every path is under the testbench's root
        paths = [word for line in lines for word in line.split()[1:] if "/" in word]
        assert paths and all(path.startswith(PLACEHOLDER + "/") for path in paths), lines

        # find every library, section, included file and compiled model
        real = expanded_root(lines)
        for line in real:
            osdi = PRE_OSDI.match(line)
            if osdi:
                assert os.path.isfile(osdi[1]), f"'{line}' names no file"
        cards = expanded(real)
        print(f"{kit} {corner['name']}: {len(lines)} lines, {len(cards)} cards with the sections written out, "
              f"libraries {libraries(real) or 'none'}")
        assert any(INCLUDE.match(card) for card in cards)


@pytest.mark.parametrize("corner", limits_corners("sky130"), ids=lambda corner: corner["name"])
def test_sky130_corner_takes_its_process_section(corner):
    lines = expanded_root(kits.load("sky130").corner_lines(corner, PLACEHOLDER))
    process, res, cap = corner["process"], corner.get("res"), corner.get("cap")
    if res is None and cap is None:
        print(f"{corner['name']}: {lines}")
        assert lines == [f".lib {SKY130_LIBRARY} {process}"]
        return

    # swap the corner's resistor and capacitor files into the process section
    folder = SKY130_LIBRARY.parent
    expected = []
    for card in section(SKY130_LIBRARY, process):
        card = (card.replace("parameters_res_nom", f"parameters_res_{res}")
                .replace("parameters_cap_nom", f"parameters_cap_{cap}")
                .replace("res_typical__cap_typical", f"res_{res}__cap_{cap}"))
        include = INCLUDE.match(card)
        expected.append(f".include {folder / include[1]}" if include else card)
    print(f"{corner['name']}: {len(lines)} cards of the section {process}, res {res}, cap {cap}")
    assert lines == expected
    for name in (f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
                 f"continuous/parameters_cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}.spice",
                 f"rescap/res_{res}__cap_{cap}__lin.spice"):
        assert f".include {folder / name}" in lines, name
        assert (folder / name).is_file(), name
    assert not [line for line in lines if "_nom" in line or "typical" in line]


@pytest.mark.parametrize("res, cap", [("high", "low"), ("low", "high")])
def test_sky130_unequal_res_and_cap_take_their_own_files(res, cap):
    corner = {"name": "split", "process": "ss", "res": res, "cap": cap}
    lines = expanded_root(kits.load("sky130").corner_lines(corner, PLACEHOLDER))
    folder = SKY130_LIBRARY.parent
    print(f"res {res}, cap {cap}: {[line.split('/')[-1] for line in lines if 'res_' in line or 'cap_' in line]}")
    for name in (f"parameters_res_{res}", f"parameters_cap_{cap}", f"res_{res}__cap_{cap}.spice",
                 f"res_{res}__cap_{cap}__lin.spice"):
        assert any(name in line for line in lines), name
    assert f".include {folder / 'continuous' / 'parameters_fet_ss.spice'}" in lines
    expanded(lines)


def test_sky130_typical_res_and_cap_written_out_are_the_nominal_corner():
    module = kits.load("sky130")
    written = module.corner_lines({"name": "tt_typ", "process": "tt", "res": "typ", "cap": "typ"}, PLACEHOLDER)
    print(f"res and cap typ: {written}")
    assert written == module.corner_lines({"name": "tt", "process": "tt"}, PLACEHOLDER)


@pytest.mark.parametrize("corner", limits_corners("sg13g2"), ids=lambda corner: corner["name"])
def test_sg13g2_corner_takes_its_sections(corner):
    lines = expanded_root(kits.load("sg13g2").corner_lines(corner, PLACEHOLDER))
    called = libraries(lines)
    print(f"{corner['name']}: {called}")
    assert called == {str(SG13G2_MODELS / "cornerMOSlv.lib"): f"mos_{corner['process']}",
                      str(SG13G2_MODELS / "cornerCAP.lib"): f"cap_{corner.get('cap', 'typ')}",
                      str(SG13G2_MODELS / "cornerRES.lib"): f"res_{corner.get('res', 'typ')}"}
    osdi = [PRE_OSDI.match(line)[1] for line in lines if PRE_OSDI.match(line)]
    assert [Path(path).name for path in osdi] == ["psp103.osdi", "psp103_nqs.osdi"]

    # load the compiled models ahead of the libraries
    assert lines.index(".control") < lines.index(".endc") < min(lines.index(line) for line in lines if LIB.match(line))


def test_mismatch_sections_at_tt():
    tt = {"name": "tt", "process": "tt"}
    sky130 = expanded_root(kits.load("sky130").corner_lines(tt, PLACEHOLDER, mismatch=True))
    sg13g2 = expanded_root(kits.load("sg13g2").corner_lines(tt, PLACEHOLDER, mismatch=True))
    print(f"sky130: {sky130}")
    print(f"sg13g2: {libraries(sg13g2)}")
    assert sky130 == [f".lib {SKY130_LIBRARY} tt_mm"]
    assert libraries(sg13g2) == {str(SG13G2_MODELS / "cornerMOSlv.lib"): "mos_tt_mismatch",
                                 str(SG13G2_MODELS / "cornerCAP.lib"): "cap_typ_mismatch",
                                 str(SG13G2_MODELS / "cornerRES.lib"): "res_typ_mismatch"}
    for lines in (sky130, sg13g2):
        expanded(lines)


@pytest.mark.parametrize("kit, corner, message", [
    ("sky130", {"name": "ss_hot", "process": "ss"}, "tt only"),
    ("sky130", {"name": "ff", "process": "ff"}, "tt only"),
    ("sky130", {"name": "tt_rc", "process": "tt", "res": "high", "cap": "high"}, "tt only"),
    ("sg13g2", {"name": "ss_hot", "process": "ss"}, "tt only"),
    ("sg13g2", {"name": "fs", "process": "fs"}, "tt only"),
    ("sg13g2", {"name": "tt_cap", "process": "tt", "cap": "wcs"}, "tt only"),
    ("sg13g2", {"name": "tt_res", "process": "tt", "res": "bcs"}, "tt only"),
])
def test_mismatch_off_tt_fails(kit, corner, message):
    with pytest.raises(ValueError, match=message) as refused:
        kits.load(kit).corner_lines(corner, PLACEHOLDER, mismatch=True)
    print(f"{kit} {corner}: {refused.value}")


@pytest.mark.parametrize("kit, corner, message", [
    ("sky130", {"name": "nokit", "process": "nokit"}, "no process section 'nokit'"),
    ("sky130", {"name": "nokit", "process": "TT"}, "no process section 'TT'"),
    ("sky130", {"name": "nokit", "process": "tt", "res": "nokit", "cap": "high"}, "res and cap"),
    ("sky130", {"name": "nokit", "process": "tt", "res": "low", "cap": "nokit"}, "res and cap"),
    ("sky130", {"name": "nokit", "process": "tt", "res": "wcs", "cap": "wcs"}, "res and cap"),
    ("sky130", {"name": "nokit", "process": "ss", "res": "high"}, "res and cap"),
    ("sky130", {"name": "nokit", "process": "ss", "cap": "low"}, "res and cap"),
    ("sg13g2", {"name": "nokit", "process": "nokit"}, "no process section 'nokit'"),
    ("sg13g2", {"name": "nokit", "process": "tt", "cap": "nokit"}, "cap must be one of"),
    ("sg13g2", {"name": "nokit", "process": "tt", "res": "nokit"}, "res must be one of"),
    ("sg13g2", {"name": "nokit", "process": "ss", "cap": "high"}, "cap must be one of"),
    ("sg13g2", {"name": "nokit", "process": "ss", "res": "low"}, "res must be one of"),
])
def test_unknown_setting_fails(kit, corner, message):
    with pytest.raises(ValueError, match=re.escape(message)) as refused:
        kits.load(kit).corner_lines(corner, PLACEHOLDER)
    print(f"{kit} {corner}: {refused.value}")


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_missing_process_fails(kit):
    with pytest.raises((KeyError, ValueError), match="process") as refused:
        kits.load(kit).corner_lines({"name": "nokit", "vdd": 1.62, "temp": 27}, PLACEHOLDER)
    print(f"{kit}: a corner with no process is refused: {refused.type.__name__} {refused.value}")


def carea(name):
    """Capacitance per area of a section of the kit's cornerCAP.lib, F/um2, as its .param line writes it."""
    cards = section(SG13G2_MODELS / "cornerCAP.lib", name)
    [value] = [re.fullmatch(r"\.param\s+cap_carea\s*=\s*(\S+)", card, re.I)[1] for card in cards
               if re.match(r"\.param\s+cap_carea\b", card, re.I)]
    product = 1.0
    for factor in value.split("*"):
        product *= float(factor)
    return product


def test_sg13g2_cap_corners_move_a_mim_the_way_the_kit_names_them(tmp_path):
    need("ngspice")
    module = kits.load("sg13g2")
    found = {}
    for cap in ("bcs", "wcs"):
        corner = {"name": f"cap_{cap}", "process": "tt", "cap": cap}
        deck = "\n".join([f"* one MIM capacitor at cap_{cap}", *module.corner_lines(corner, module.pdk_root()),
                          f"Xc top 0 cap_cmim w={MIM_SIDE:g}u l={MIM_SIDE:g}u", "Vin top 0 dc 0 ac 1",
                          ".control", "ac lin 1 1meg 1meg", "let cmim = -imag(i(vin))/(2*pi*1e6)", "print cmim",
                          ".endc", ".end", ""])
        found[cap] = spice.run(deck, ["set ng_nomodcheck", "set num_threads=1"], tmp_path / cap)["cmim"]

    # read the larger corner from the kit's own figures
    area = {cap: carea(f"cap_{cap}") for cap in ("typ", "bcs", "wcs")}
    print(f"cornerCAP.lib carea: typ {area['typ']:.4g}, bcs {area['bcs']:.4g}, wcs {area['wcs']:.4g} F/um2")
    print(f"{MIM_SIDE:g} x {MIM_SIDE:g} um cap_cmim: bcs {found['bcs'] * 1e15:.2f} fF, wcs {found['wcs'] * 1e15:.2f} fF")
    assert area["wcs"] > area["typ"] > area["bcs"]
    assert found["wcs"] > found["bcs"]

    # Each is within 5 % of its area term, so the run read its own corner's section.
    for cap, value in found.items():
        assert value == pytest.approx(area[cap] * MIM_SIDE ** 2, rel=0.05), cap
