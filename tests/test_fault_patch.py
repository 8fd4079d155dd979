# Planted half-area fault

import json
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, link_tables, need

PATCH = ROOT / "tests" / "faults" / "half_input_area.patch"
COPIED = ["src", "designs", "signoff", "tests/faults", "pyproject.toml", "Makefile"]


def test_patch_says_what_it_is():
    first = PATCH.read_text().splitlines()[0]
    print(first)
    assert "deliberate test bug" in first.lower()


@pytest.fixture(scope="module")
def faulted(tmp_path_factory):
    """Build folder of a copy of the project with the patch applied, sized once."""
    need("patch")
    need("ngspice")
    copy = tmp_path_factory.mktemp("faulted")
    for name in COPIED:
        source, target = ROOT / name, copy / name
        if source.is_dir():
            shutil.copytree(source, target, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
        else:
            shutil.copy2(source, target)
    link_tables(copy)

    # apply without fuzz or offset, trying it first
    for extra in (["--dry-run"], []):
        print(f"patch -p1 {' '.join(extra)}")
        done = subprocess.run(["patch", "-p1", "--fuzz=0", "--batch", *extra, "-i", str(PATCH)],
                              cwd=copy, capture_output=True, text=True)
        print(done.stdout.strip())
        assert done.returncode == 0, done.stdout + done.stderr
        assert "Hunk" not in done.stdout, "the patch needs fuzz or an offset: " + done.stdout

    # run the copy's own sizer
    environment = dict(os.environ, PYTHONPATH=str(copy / "src"))
    found = subprocess.run([sys.executable, "-c", "import ken_sizer; print(ken_sizer.__file__)"],
                           cwd=copy, env=environment, capture_output=True, text=True)
    assert found.stdout.strip().startswith(str(copy / "src")), found.stdout + found.stderr
    print("sizing the patched copy")
    done = subprocess.run([sys.executable, "-m", "ken_sizer.cli", "--build", "build", "size", "designs/chopamp.toml", "--kit", "sky130"],
                          cwd=copy, env=environment, capture_output=True, text=True)
    print(done.stdout.strip())
    assert done.returncode == 0, done.stdout + done.stderr
    return copy / "build"


def read(build, name):
    return json.loads((build / "sky130" / name).read_text())


def test_only_the_pair_width_is_halved(faulted, sized_once):
    clean, faulted = read(sized_once, "sizing.json"), read(faulted, "sizing.json")
    assert set(faulted) == set(clean)
    for key in clean:
        if key != "devices":
            assert faulted[key] == clean[key], f"{key} differs"

    # compare device by device
    assert [device["name"] for device in faulted["devices"]] == [device["name"] for device in clean["devices"]]
    changed = []
    for before, after in zip(clean["devices"], faulted["devices"]):
        if before == after:
            continue
        changed.append(before["name"])
        print(f"{before['name']}: w {before['w']} -> {after['w']}, nf {after['nf']}")
        assert {key for key in before if before[key] != after[key]} == {"w"}
        assert after["w"] * 2 == before["w"]
    assert changed == ["M1", "M2"]


def test_predictions_come_before_the_halving(faulted, sized_once):
    clean, patched = read(sized_once, "predictions.json"), read(faulted, "predictions.json")

    # the mismatch run sits in each build's own folder
    clean["mismatch"].pop("run")
    patched["mismatch"].pop("run")
    print(f"offset band {patched['offset']['low'] * 1e6:+.1f} to {patched['offset']['high'] * 1e6:+.1f} uV in both builds")
    assert patched == clean
