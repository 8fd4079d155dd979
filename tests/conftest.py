# Shared test set-up

import os
import shutil
import sys
import time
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


# polls of a worker that waits for another worker's sizing, half a second apart
SIZING_POLLS = 1200


@pytest.fixture(scope="session")
def sized_once(tmp_path_factory, request):
    """One sizing run for the whole test run, shared by the pytest workers; tests only read it or copy it.

    The first worker to take the lock sizes, and the others wait for its mark of success or failure.
    """
    from ken_sizer import sizing
    need("ngspice")
    worker = getattr(request.config, "workerinput", None)
    shared = tmp_path_factory.getbasetemp().parent if worker else tmp_path_factory.getbasetemp()
    build, lock = shared / "sized_once", shared / "sized_once.lock"
    try:
        os.close(os.open(lock, os.O_CREAT | os.O_EXCL))
    except FileExistsError:
        print("waiting for another worker's sizing of the session")
        for _ in range(SIZING_POLLS):
            if (build / "failed").exists():
                pytest.fail(f"the session's sizing failed in another worker: {(build / 'failed').read_text()}")
            if (build / "done").exists():
                return build
            time.sleep(0.5)
        pytest.fail(f"no sizing of the session after {SIZING_POLLS} polls of {build}")
    print("sizing the design once for the session")
    build.mkdir()
    try:
        sizing.size(ROOT / "designs" / "chopamp.toml", "sky130", build, tables=tables())
    except BaseException as error:
        (build / "failed").write_text(repr(error))
        raise
    (build / "done").write_text("sized\n")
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


# the unit-built SG13G2 case and the script that writes it
UNIT_CASE = ROOT / "tests" / "cases" / "sg13g2_unit_sizing.json"
UNIT_GENERATOR = ROOT / "tests" / "cases" / "make_sg13g2_unit.py"


def unit_generator():
    """The case's generator as a module, loaded from its file."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_sg13g2_unit", UNIT_GENERATOR)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator


def without_corner(text):
    """A testbench netlist without its corner block, for a deck that loads its own models and temperature."""
    from ken_sizer import beside
    stripped, count = beside.CORNER_BLOCK.subn("", text)
    assert count == 1, f"the testbench holds {count} corner blocks, not one"
    return stripped
