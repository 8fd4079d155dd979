# Offset study summary checks

import importlib.util
import math
import statistics

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("offset_summary", ROOT / "studies" / "offset_summary.py")
summary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(summary)


def study(folder, corner, offsets, passes):
    for number, vos in enumerate(offsets, 1):
        run = folder / "spec" / "offset" / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        ripple = 2e-3 * (1 + number % 3)
        (run / "run.log").write_text(f"vos = {vos:.10e}\nout_max = {0.5 + ripple / 2:.10e}\nout_min = {0.5 - ripple / 2:.10e}\n")
    for number, value in enumerate(passes, 1):
        run = folder / "spec" / "yield" / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"vos = 0\npass = {value:.10e}\n")


def test_mean_sigma_yield_and_ripple(tmp_path):
    offsets = [1e-6 * number for number in range(50)]
    study(tmp_path, "tt", offsets, [1.0] * 49 + [0.0])
    found = summary.summary(tmp_path, "tt")
    ripples = [2e-3 * (1 + number % 3) for number in range(1, 51)]
    print(f"mean {found['mean'] * 1e6:.2f} uV, sigma {found['sigma'] * 1e6:.3f} uV, yield {found['yield']:.2f}")
    assert found["mean"] == pytest.approx(24.5e-6)
    assert found["sigma"] == pytest.approx(statistics.stdev(offsets))
    assert found["high"] == pytest.approx(24.5e-6 + 3 * statistics.stdev(offsets))
    assert found["yield"] == pytest.approx(0.98)
    assert found["ripple_max"] == pytest.approx(6e-3)
    assert found["ripple_rms"] == pytest.approx(math.sqrt(statistics.fmean([value ** 2 for value in ripples])))


def test_greatest_and_least_output_in_both_orders(tmp_path):
    for name, offsets in (("first", [0.0] * 50), ("second", [0.0] * 50)):
        study(tmp_path / name, "tt", offsets, [1.0] * 50)
    # one sample sits lowest, another highest; swap them between the two folders
    for name, (low, high) in (("first", (3, 40)), ("second", (40, 3))):
        for number, level in ((low, 0.1), (high, 0.9)):
            log = tmp_path / name / "spec" / "offset" / f"tt_sample_{number}" / "run.log"
            log.write_text(f"vos = 0\nout_max = {max(level, 0.5):.6f}\nout_min = {min(level, 0.5):.6f}\n")
        found = summary.summary(tmp_path / name, "tt")
        print(f"{name}: out_min {found['out_min']:g} V, out_max {found['out_max']:g} V")
        assert found["out_min"] == pytest.approx(0.1) and found["out_max"] == pytest.approx(0.9)


def test_a_missing_sample_fails(tmp_path):
    study(tmp_path, "tt", [0.0] * 49, [1.0] * 50)
    with pytest.raises(summary.StudyError, match="49 offset samples at tt, not 50"):
        summary.summary(tmp_path, "tt")


@pytest.mark.parametrize("text, message", [
    ("vos = 1e-6\nvos = 2e-6\nout_max = 1\nout_min = 0\n", "2 lines print vos"),
    ("vos = garbled\nout_max = 1\nout_min = 0\n", "0 lines print vos"),
    ("vos = 1e-6\nout_max = 1\n", "0 lines print out_min"),
])
def test_a_garbled_log_fails(tmp_path, text, message):
    study(tmp_path, "tt", [0.0] * 50, [1.0] * 50)
    (tmp_path / "spec" / "offset" / "tt_sample_7" / "run.log").write_text(text)
    with pytest.raises(summary.StudyError, match=message):
        summary.summary(tmp_path, "tt")


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(summary.StudyError, match="no offset samples"):
        summary.corners(tmp_path)
