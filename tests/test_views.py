# Build folder and committed views

import filecmp
import hashlib
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, link_tables, need


def tracked(root):
    """The project's files: those git tracks, and new ones that it does not ignore."""
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=root,
                            capture_output=True, text=True, check=True).stdout.split()
    return sorted({name for name in listed if (root / name).is_file()})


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


def ken_sizer(folder, *words, status=0):
    """Run ken-sizer in the copy; status is the exit status it must give."""
    done = subprocess.run([sys.executable, "-m", "ken_sizer.cli", *words], cwd=folder, capture_output=True, text=True,
                          env={"PYTHONPATH": str(folder / "src"), "PATH": "/usr/local/bin:/usr/bin:/bin",
                               "HOME": str(folder), "PDK_ROOT": _pdk()})
    print(done.stdout + done.stderr)
    assert done.returncode == status, done.stderr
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

    compare_views(copy, "sky130")


def compare_views(copy, kit):
    """The kit's built sizing, schematics and symbols equal the committed ones, before and after make views."""
    built = copy / "build"
    names = sorted(path.name for path in (built / "xschem" / kit).iterdir() if path.suffix in (".sch", ".sym"))
    committed = sorted(path.name for path in (copy / "xschem" / kit).iterdir() if path.suffix in (".sch", ".sym"))
    print(f"{kit}: built {', '.join(names)}")
    assert names == committed
    assert {"chopamp.sch", "chopamp.sym", "opamp_miller.sch", "opamp_composite.sch"} <= set(names)
    pairs = [(built / kit / "sizing.json", Path("designs") / kit / "sizing.json")]
    pairs += [(built / "xschem" / kit / name, Path("xschem") / kit / name) for name in names]
    for path, view in pairs:
        assert filecmp.cmp(path, copy / view, shallow=False), f"{view} differs from the built one"

    # copy the built views over the committed ones
    print(f"make views KIT={kit}")
    subprocess.run(["make", "views", f"KIT={kit}"], cwd=copy, check=True, capture_output=True)
    for path, view in pairs:
        assert filecmp.cmp(path, copy / view, shallow=False), view


def test_sg13g2_views(copy):
    before = digests(copy)
    print("sizing and drawing SG13G2 in a copy of the project")
    ken_sizer(copy, "size", "designs/chopamp.toml", "--kit", "sg13g2")
    data = json.loads((copy / "build" / "sg13g2" / "sizing.json").read_text())
    print(f"met {data['met']}, circuit {data['circuit']}")
    assert data["met"] is True
    ken_sizer(copy, "schematic", "--kit", "sg13g2")
    after = digests(copy)
    assert after == before, f"the build changed {sorted(set(after.items()) ^ set(before.items()))[:4]}"
    compare_views(copy, "sg13g2")
