# Build folder and committed views

import filecmp
import hashlib
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, link_tables, need


def tracked(root):
    listed = subprocess.run(["git", "ls-files"], cwd=root, capture_output=True, text=True, check=True).stdout.split()
    return [name for name in listed if (root / name).is_file()]


def digests(folder):
    return {str(path.relative_to(folder)): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in folder.rglob("*") if path.is_file() and "build" not in path.relative_to(folder).parts
            and "__pycache__" not in path.parts}


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    need("ngspice")
    need("xschem")
    folder = tmp_path_factory.mktemp("project")
    for name in tracked(ROOT):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, folder / name)
    link_tables(folder)
    return folder


def ken_sizer(folder, *words):
    done = subprocess.run([sys.executable, "-m", "ken_sizer.cli", *words], cwd=folder, capture_output=True, text=True,
                          env={"PYTHONPATH": str(folder / "src"), "PATH": "/usr/local/bin:/usr/bin:/bin",
                               "HOME": str(folder), "PDK_ROOT": _pdk()})
    print(done.stdout + done.stderr)
    assert done.returncode == 0, done.stderr
    return done


def _pdk():
    import os
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def test_build_writes_only_under_build_and_views_copies(copy):
    before = digests(copy)
    print("building sizing, schematics and layout in a copy of the project")
    ken_sizer(copy, "size", "designs/chopamp.toml", "--kit", "sky130")
    ken_sizer(copy, "schematic", "--kit", "sky130")
    ken_sizer(copy, "layout", "--kit", "sky130")
    assert (copy / "build" / "gds" / "sky130" / "chopamp.gds").stat().st_size > 0
    after = digests(copy)
    assert after == before, f"the build changed {sorted(set(after.items()) ^ set(before.items()))[:4]}"

    # copy the built views over the committed ones
    print("make views")
    subprocess.run(["make", "views"], cwd=copy, check=True, capture_output=True)
    built = copy / "build"
    assert filecmp.cmp(built / "sky130" / "sizing.json", copy / "designs" / "sky130" / "sizing.json", shallow=False)
    schematics = sorted(path.name for path in (built / "xschem" / "sky130").iterdir() if path.suffix in (".sch", ".sym"))
    assert schematics
    for name in schematics:
        assert filecmp.cmp(built / "xschem" / "sky130" / name, copy / "xschem" / "sky130" / name, shallow=False), name
