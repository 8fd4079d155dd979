# Bad input to the command

import subprocess
import sys

import pytest

from conftest import ROOT


def ken_sizer(*words, cwd):
    return subprocess.run([sys.executable, "-m", "ken_sizer.cli", *words], cwd=cwd, capture_output=True, text=True,
                          env={"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/local/bin:/usr/bin:/bin"})


def written(folder):
    return sorted(str(path.relative_to(folder)) for path in (folder / "build").rglob("*") if path.is_file()) if (folder / "build").exists() else []


def test_garbled_design_description(tmp_path):
    (tmp_path / "bad.toml").write_text("[sky130\niref = ")
    done = ken_sizer("size", "bad.toml", "--kit", "sky130", cwd=tmp_path)
    print(done.stderr.strip())
    assert done.returncode != 0
    assert "not a readable design description" in done.stderr
    assert written(tmp_path) == []


def refused(tmp_path, old, new, message):
    """Size a copy of the design description with one edit; it must fail with the message and write nothing."""
    text = (ROOT / "designs" / "chopamp.toml").read_text()
    assert old in text
    (tmp_path / "edited.toml").write_text(text.replace(old, new))
    done = ken_sizer("size", "edited.toml", "--kit", "sky130", cwd=tmp_path)
    print(done.stderr.strip())
    assert done.returncode != 0 and message in done.stderr
    assert written(tmp_path) == []


def test_design_description_without_a_device(tmp_path):
    refused(tmp_path, 'mim = "sky130_fd_pr__cap_mim_m3_1"', "", "[sky130] has no mim")


def test_design_description_with_sizes(tmp_path):
    refused(tmp_path, "[sg13g2]", "[sky130.first_cut]\npair = { w = 160.0, l = 1.0, nf = 16 }\n\n[sg13g2]",
            "holds device sizes")


def test_unknown_kit(tmp_path):
    steps = [("size", str(ROOT / "designs" / "chopamp.toml")), ("schematic",), ("layout",), ("report",),
             ("tables", "--design", str(ROOT / "designs" / "chopamp.toml"))]
    for step in steps:
        done = ken_sizer(*step, "--kit", "nokit", cwd=tmp_path)
        print(step[0], done.stderr.strip())
        assert done.returncode != 0
        assert "unknown kit 'nokit'" in done.stderr
    assert written(tmp_path) == []


def test_missing_sizing(tmp_path):
    for step in ("schematic", "layout"):
        done = ken_sizer(step, "--kit", "sky130", cwd=tmp_path)
        print(step, done.stderr.strip())
        assert done.returncode != 0
        assert "no sizing" in done.stderr
    assert written(tmp_path) == []


def test_garbled_sizing(tmp_path):
    (tmp_path / "build" / "sky130").mkdir(parents=True)
    (tmp_path / "build" / "sky130" / "sizing.json").write_text('{"kit": "sky130", "devices": [')
    for step in ("schematic", "layout"):
        done = ken_sizer(step, "--kit", "sky130", cwd=tmp_path)
        print(step, done.stderr.strip())
        assert done.returncode != 0 and "not a readable sizing" in done.stderr
    assert written(tmp_path) == ["build/sky130/sizing.json"]


def test_clock_gap_above_its_range(tmp_path):
    refused(tmp_path, "clock_gap = 100e-9", "clock_gap = 201e-9", "clock_gap must lie inside")


def test_clock_gap_below_its_range(tmp_path):
    refused(tmp_path, "clock_gap = 100e-9", "clock_gap = 49e-9", "clock_gap must lie inside")


def test_design_description_without_application(tmp_path):
    refused(tmp_path, "[application]", "[unused]", "no [application]")


def test_garbled_clock_gap_range(tmp_path):
    refused(tmp_path, "clock_gap_range = [50e-9, 200e-9]", 'clock_gap_range = "wide"', "clock_gap_range must be [least, greatest]")


BENCH_CLOCK = "bench_clock = { gap = 50e-9, asymmetry = 0.002 }"


@pytest.mark.parametrize("new, message", [
    ("bench_clock = { gap = 49e-9, asymmetry = 0.002 }", "gap must lie inside clock_gap_range"),
    ("bench_clock = { gap = 201e-9, asymmetry = 0.002 }", "gap must lie inside clock_gap_range"),
    ("bench_clock = { gap = 50e-9, asymmetry = 0.0021 }", "asymmetry must not exceed phase_asymmetry"),
    ("bench_clock = { gap = 50e-9, asymmetry = -0.0021 }", "asymmetry must not exceed phase_asymmetry"),
    ('bench_clock = { gap = "short", asymmetry = 0.002 }', "bench_clock must hold a gap"),
    ("", "bench_clock must hold a gap"),
])
def test_bench_clock_outside_the_description(tmp_path, new, message):
    refused(tmp_path, BENCH_CLOCK, new, message)
