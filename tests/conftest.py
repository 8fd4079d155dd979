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


@pytest.fixture(scope="session")
def sized_once(tmp_path_factory):
    """One sizing run for the session; tests copy it into their own build folders."""
    from ken_sizer import sizing
    need("ngspice")
    build = tmp_path_factory.mktemp("sized")
    print("sizing the design once for the session")
    sizing.size(ROOT / "designs" / "chopamp.toml", "sky130", build)
    return build


def copy_sizing(source, build):
    from ken_sizer import sizing
    shutil.copytree(Path(source) / "sky130", Path(build) / "sky130", dirs_exist_ok=True,
                    ignore=shutil.ignore_patterns("firstcut"))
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
