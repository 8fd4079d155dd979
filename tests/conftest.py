# Shared test set-up

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))


@pytest.fixture(scope="session")
def root():
    return ROOT


def need(tool):
    if not shutil.which(tool):
        pytest.fail(f"{tool} is not on PATH; the test can't run without it")


def tables():
    """The build folder that holds the project's tables; the sizer reads them from there."""
    index = ROOT / "build" / "tables" / "sky130" / "index.json"
    if not index.exists():
        pytest.fail(f"{index} is missing; run make tables before the tests")
    return ROOT / "build"


def committed_sizes():
    """Size of each role in the committed sizing view."""
    import json
    from ken_sizer import sizing
    return sizing.role_sizes(json.loads((ROOT / "designs" / "sky130" / "sizing.json").read_text())["devices"])


def link_tables(copy):
    """Give a copy of the project the project's tables, so that its sizer can run."""
    (copy / "build").mkdir(exist_ok=True)
    (copy / "build" / "tables").symlink_to(tables() / "tables")


@pytest.fixture(scope="session")
def sized_once(tmp_path_factory):
    """One sizing run for the session; tests copy it into their own build folders."""
    from ken_sizer import sizing
    need("ngspice")
    build = tmp_path_factory.mktemp("sized")
    print("sizing the design once for the session")
    sizing.size(ROOT / "designs" / "chopamp.toml", "sky130", build, tables=tables())
    return build


def copy_sizing(source, build):
    from ken_sizer import sizing
    shutil.copytree(Path(source) / "sky130", Path(build) / "sky130", dirs_exist_ok=True,
                    ignore=shutil.ignore_patterns("opcheck"))
    return sizing.load("sky130", build)


@pytest.fixture(scope="session")
def drawn_once(tmp_path_factory, sized_once):
    """One set of schematics and testbench netlists for the session, from the session's sizing."""
    from ken_sizer import schematic
    need("xschem")
    build = tmp_path_factory.mktemp("drawn")
    copy_sizing(sized_once, build)
    print("writing the schematics and testbenches once for the session")
    schematic.write("sky130", build)
    return build


def composite_spec(kit, well="source"):
    """A loaded description of the kit with the first composite candidate that stacks every role, and least switches."""
    from ken_sizer import design, kits
    from ken_sizer.sizing import composite, steps
    module = kits.load(kit)
    data = design.load(ROOT / "designs" / "chopamp.toml", kit)
    data["limits"] = str(ROOT / data["limits"])
    sizes = next(found for found in composite.candidates(module) if all(steps.UPPER[role] in found for role in steps.STACKED))
    sizes["pair"]["well"] = well
    least = {"w": module.SWITCH_WIDTHS[0], "l": module.SWITCH_LENGTH, "nf": 1}
    sizes.update({f"switch_{kind}_{side}": dict(least) for kind in ("in", "out") for side in "np"})
    sizes["nulling"] = {"w": module.FINGER_WIDTH, "l": module.NULLING_LENGTH, "nf": 1}
    data["sizes"] = sizes
    return data
