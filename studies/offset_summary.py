# Offset study summary

"""Print the tables of an offset and yield study from the run logs of `signoff sim`.

usage: offset_summary.py FOLDER [CORNERS.json]

FOLDER is the --out folder of the study. CORNERS.json, the sizer's corners.json, adds its
3-sigma ripple beside three times the rms ripple of the samples, since the peak-to-peak ripple
of a sample is proportional to the magnitude of its unchopped offset.
"""

import json
import math
import re
import statistics
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SAMPLES = 50


class StudyError(ValueError):
    pass


def printed(log, names):
    """The values that a run log prints as 'name = value', each exactly once."""
    text = log.read_text()
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name} = ({NUMBER})\s*$", text)
        if len(values) != 1:
            raise StudyError(f"{log}: {len(values)} lines print {name}, not one")
        found[name] = float(values[0])
    return found


def corner_runs(folder, bench, corner):
    logs = sorted((Path(folder) / "spec" / bench).glob(f"{corner}_sample_*/run.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(logs) != SAMPLES:
        raise StudyError(f"{folder}: {len(logs)} {bench} samples at {corner}, not {SAMPLES}")
    return logs


def corners(folder):
    names = {path.name.rsplit("_sample_", 1)[0] for path in (Path(folder) / "spec" / "offset").glob("*_sample_*")}
    if not names:
        raise StudyError(f"{folder}: no offset samples")
    return sorted(names)


def summary(folder, corner):
    offsets = [printed(log, ("vos", "out_max", "out_min")) for log in corner_runs(folder, "offset", corner)]
    yields = [printed(log, ("pass",))["pass"] for log in corner_runs(folder, "yield", corner)]
    vos = [item["vos"] for item in offsets]
    ripple = [item["out_max"] - item["out_min"] for item in offsets]
    mean, sigma = statistics.fmean(vos), statistics.stdev(vos)
    return {"corner": corner, "mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma,
            "yield": statistics.fmean(yields), "ripple_mean": statistics.fmean(ripple), "ripple_max": max(ripple),
            "ripple_rms": math.sqrt(statistics.fmean([value ** 2 for value in ripple])), "out_min": min(item["out_min"] for item in offsets),
            "out_max": max(item["out_max"] for item in offsets)}


def main(arguments):
    if len(arguments) not in (1, 2):
        raise StudyError("usage: offset_summary.py FOLDER [CORNERS.json]")
    folder = Path(arguments[0])
    predicted = {}
    if len(arguments) == 2:
        sizing = json.loads(Path(arguments[1]).read_text())
        predicted = {item["corner"]: item for item in sizing["corners"]}
    rows = [summary(folder, corner) for corner in corners(folder)]

    print("| Corner | Mean (uV) | Sigma (uV) | 3-sigma least (uV) | 3-sigma greatest (uV) | Yield | Inside the limits |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        inside = -100e-6 <= row["low"] and row["high"] <= 100e-6
        print(f"| {row['corner']} | {row['mean'] * 1e6:.1f} | {row['sigma'] * 1e6:.1f} | {row['low'] * 1e6:.1f} "
              f"| {row['high'] * 1e6:.1f} | {row['yield']:.2f} | {'yes' if inside else 'no'} |")
    print()
    print("| Corner | Mean ripple (mV p-p) | Greatest ripple (mV p-p) | 3 times the rms ripple (mV p-p) "
          "| Sizer's 3-sigma ripple (mV p-p) | Least out_min (V) | Greatest out_max (V) |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        sizer = predicted.get(row["corner"], {}).get("ripple")
        shown = f"{sizer * 1e3:.1f}" if sizer is not None and math.isfinite(sizer) else "not sized there"
        print(f"| {row['corner']} | {row['ripple_mean'] * 1e3:.1f} | {row['ripple_max'] * 1e3:.1f} "
              f"| {3 * row['ripple_rms'] * 1e3:.1f} | {shown} "
              f"| {row['out_min']:.3f} | {row['out_max']:.3f} |")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (StudyError, OSError, json.JSONDecodeError, KeyError) as error:
        sys.exit(f"offset_summary: {error}")
