# Datasheet

import csv
import json
import math
import re
import statistics
import subprocess
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from . import design, files, kits
from .schematic import COMMON_STEP

PREDICTED = {"gain": ("gain_db", 1, "{:.1f}"), "phase_margin": ("pm_deg", 1, "{:.1f}"), "supply_current": ("idd", 1e6, "{:.2f} uA")}
OFFSET_CASES = [("offset", "as built"), ("offset_half_pair", "input pair's width halved (planted fault)")]
# how the figures move away from the benches' clock edges and common mode, on the kits where it was measured
CAVEATS = {"sky130": {
    "edge": "Faster edges, such as those of a standard-cell buffer, raise the offset and move the rejection figures.",
    "common_mode": "With the common mode raised further, the offset row fails at sf_cold, where the tail device has little VSD."}}


class ReportError(ValueError):
    pass


def read_values(path):
    """{netlist: {row: {where: [values]}}} of a sign-off values table.

    A row over mismatch samples gives two values at one place, the least and the
    greatest of its band.
    """
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{path}: no values of a sign-off run; run signoff first")
    found = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if table.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(table.fieldnames):
            raise ReportError(f"{path}: not a sign-off values table (columns {table.fieldnames})")
        for line, entry in enumerate(table, 2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}:{line}: the value {entry['value']!r} is not a number") from None
            found.setdefault(entry["netlist"], {}).setdefault(entry["row"], {}).setdefault(entry["where"], []).append(value)
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row, row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row, row['max'])}")
    return " and ".join(parts)


SCALES = {"A": (1e6, "uA", "{:.2f}"), "V": (1e6, "uV", "{:.1f}"), "V/rtHz": (1e9, "nV/rtHz", "{:.1f}"), "um2": (1, "um2", "{:.0f}")}


def number(row, value):
    factor, _, form = SCALES.get(row.get("unit", ""), (1, "", "{:.4g}"))
    return form.format(value * factor)


def scaled(row, value):
    return f"{number(row, value)} {unit_text(row)}".strip()


def unit_text(row):
    return SCALES.get(row.get("unit", ""), (1, row.get("unit", ""), ""))[1]


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


FAULT = "half_input_area"
PRINTED_VOS = re.compile(r"^vos = (\S+)$", re.M)


def sample_band(folder, corner="tt"):
    """Mean, sigma and 3-sigma band of vos over the sample runs of an offset bench folder."""
    folder = Path(folder)
    logs = sorted(folder.glob(f"{corner}_sample_*/run.log"))
    if len(logs) < 2:
        raise ReportError(f"{folder}: {len(logs)} sample runs at {corner}; a band needs at least 2")
    found = []
    for log in logs:
        printed = PRINTED_VOS.findall(log.read_text(errors="replace"))
        if len(printed) != 1:
            raise ReportError(f"{log}: {len(printed)} lines 'vos = number', not one")
        try:
            value = float(printed[0])
        except ValueError:
            raise ReportError(f"{log}: vos = {printed[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{log}: vos = {printed[0]!r} is not finite")
        found.append(value)
    mean, sigma = statistics.mean(found), statistics.stdev(found)
    return {"samples": len(found), "mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma}


def offset_bands(predictions):
    """{case: band} of the predicted offset row, each with a finite mean, sigma, low and high."""
    found = {}
    for key, _ in OFFSET_CASES:
        band = predictions.get(key)
        if not isinstance(band, dict):
            raise ReportError(f"the predictions hold no {key} band; run ken-sizer size again")
        for name in ("mean", "sigma", "low", "high"):
            value = band.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ReportError(f"the predicted {key} band has {name} = {value!r}, not a finite number")
        found[key] = band
    return found


def at_corner(measured, corner):
    """Values measured at a corner, whether the place is the corner alone or the corner and a statistic."""
    return [value for where, values in measured.items() if where.split(",")[0].strip() == corner for value in values]


def figure_text(row, values):
    if len(values) == 1:
        return number(row, values[0])
    return f"{number(row, min(values))} to {number(row, max(values))}"


def cell(row, measured, corner):
    values = at_corner(measured, corner)
    if not values:
        return "not run"
    text = figure_text(row, values)
    if "samples" in row:
        text += f" ({row.get('statistic', 'every sample')} of {row['samples']} samples)"
    return text


SIZER_ROWS = {"gain": ("gain_db", 1.0, "dB"), "phase_margin": ("pm_deg", 1.0, "deg"),
              "supply_current": ("idd", 1e6, "uA"), "noise": ("noise", 1e9, "nV/rtHz")}


def table_corner(corner, figures):
    """The sizer's figures of a sign-off corner: the table corner of its process and temperature.

    A corner with the low cap setting takes the phase margin at that setting.
    """
    for item in figures:
        if item.get("process") == corner["process"] and item.get("temp") == corner["temp"]:
            found = dict(item)
            if corner.get("cap") == "low":
                found["pm_deg"] = item["pm_low_deg"]
            return found
    return None


def sizer_lines(limits, config_corners, layout, sizer):
    """Each sizer prediction beside the sign-off figure at every corner, with its error."""
    lines = ["", "Predictions of the sizer from the tables (build/sky130/predictions.md) beside sign-off, at every corner "
             "of the run. Each cell gives the prediction, the sign-off figure and the error of the prediction.", "",
             "| Row | " + " | ".join(corner["name"] for corner in config_corners) + " |",
             "|---|" + "---|" * len(config_corners)]
    for row in limits["spec"]:
        if row["name"] not in SIZER_ROWS:
            continue
        key, factor, unit = SIZER_ROWS[row["name"]]
        cells = []
        for corner in config_corners:
            measured = at_corner(layout.get(row["name"], {}), corner["name"])
            predicted = table_corner(corner, sizer)
            if len(measured) != 1 or predicted is None:
                cells.append("not run")
                continue
            guess, seen = predicted[key] * factor, measured[0] * factor
            error = f"{guess - seen:+.1f} {unit}" if unit in ("dB", "deg") else f"{guess / seen - 1:+.0%}"
            cells.append(f"{guess:.1f} / {seen:.1f} ({error})")
        lines.append(f"| {row['name']} ({unit}) | " + " | ".join(cells) + " |")
    return lines


def datasheet(kit, limits_path, values, predictions, run_name, schematic=None, fault=None, config_corners=None,
              sizer=None):
    limits = tomllib.loads(Path(limits_path).read_text())
    bands = offset_bands(predictions)
    config_corners = config_corners or limits["corner"]
    corners = [corner["name"] for corner in config_corners]
    layout = values.get("layout", {})
    caveats = CAVEATS.get(kit, {})
    typical = next(corner for corner in limits["corner"] if corner["name"] == "tt")
    conditions = [f"Every figure below was measured by sign-off on the netlist extracted from the layout, at the minimum "
                  f"supply, with {design.CLOCK_EDGE * 1e9:g} ns edges at ph1 and ph2.", caveats.get("edge"),
                  f"The rows are specified at an input common mode of {typical['params']['vcm_ratio']:g} vdd, and the "
                  f"rejection bench moves it by {COMMON_STEP * 1e3:g} mV either way.", caveats.get("common_mode")]
    lines = [f"# Datasheet of the {kit.upper() if kit == 'sky130' else kit} chopped amplifier", "",
             " ".join(sentence for sentence in conditions if sentence), "",
             "The last column is the prediction at tt of the sizing step's operating-point check.", "",
             f"Run: {run_name}.", "",
             "| Row | Limit | Unit | " + " | ".join(corners) + " | Predicted (tt) |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    for row in limits["spec"]:
        measured = layout.get(row["name"], {})
        cells = [cell(row, measured, corner) for corner in corners]
        # show a figure of the layout itself, such as its area, once
        if measured and all(text == "not run" for text in cells):
            cells = [figure_text(row, next(iter(measured.values())))] + ["same"] * (len(corners) - 1)
        predicted = ""
        if row["name"] in PREDICTED:
            key, factor, form = PREDICTED[row["name"]]
            predicted = form.format(predictions[key] * factor).split()[0]
        if row["name"] == "offset":
            predicted = f"{number(row, bands['offset']['low'])} to {number(row, bands['offset']['high'])}"
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {row['name']}{stretch} | {limit_text(row)} | {unit_text(row)} | " + " | ".join(cells) + f" | {predicted} |")
    lines += ["", "The rows over mismatch samples run at tt in sign-off. docs/offset_corners_sky130.md holds the offset "
              "and yield rows with 50 samples at the other locked corners and the crossing corners, from a study outside CI."]
    if sizer:
        lines += sizer_lines(limits, config_corners, layout, sizer)
    offset = next((row for row in limits["spec"] if row["name"] == "offset"), {"unit": "V"})
    measured = {"offset": at_corner(layout.get("offset", {}), "tt"), "offset_half_pair": []}
    if fault:
        measured["offset_half_pair"] = [fault["low"], fault["high"]]
    lines += ["", "Predicted 3-sigma band of the offset row at tt, from the five residual terms of the sizing step, "
              "beside the band that sign-off measured. The halved pair is measured by sign-off's fault run "
              f"({FAULT}, 50 samples on the rebuilt block).", "",
              "| Case | Predicted mean (uV) | Predicted sigma (uV) | Predicted band (uV) | Measured band (uV) |",
              "|---|---|---|---|---|"]
    for key, title in OFFSET_CASES:
        band = bands[key]
        seen = figure_text(offset, measured[key]) if measured[key] else "not run"
        lines.append(f"| {title} | {number(offset, band['mean'])} | {number(offset, band['sigma'])} | "
                     f"{number(offset, band['low'])} to {number(offset, band['high'])} | {seen} |")
    if schematic:
        lines += ["", "Schematic against extracted netlist at tt:", "", "| Row | Schematic | Extracted | Difference |", "|---|---|---|---|"]
        plain = schematic.get("schematic", {})
        for row in limits["spec"]:
            before, after = at_corner(plain.get(row["name"], {}), "tt"), at_corner(layout.get(row["name"], {}), "tt")
            if len(before) == 1 and len(after) == 1:
                before, after = before[0], after[0]
                lines.append(f"| {row['name']} | {scaled(row, before)} | {scaled(row, after)} | {scaled(row, after - before)} |")
    lines.append("")
    return "\n".join(lines)


def write(kit, build="build", docs="docs", run=None, schematic_run=None):
    kits.load(kit)
    run = Path(run or Path(build) / "signoff" / f"chopamp_{kit}")
    values = read_values(run / "spec" / "values.csv")
    try:
        predictions = json.loads((Path(build) / kit / "predictions.json").read_text())
    except FileNotFoundError:
        raise ReportError(f"{build}/{kit}/predictions.json: no predictions; run ken-sizer size first") from None
    schematic = read_values(Path(schematic_run) / "spec" / "values.csv") if schematic_run else None
    verdict = "verdict not read"
    report_file = run / "report.json"
    if report_file.exists():
        verdict = "SIGNOFF " + json.loads(report_file.read_text()).get("verdict", verdict)
        stamp = datetime.fromtimestamp(report_file.stat().st_mtime, timezone.utc)
    else:
        stamp = datetime.fromtimestamp((run / "spec" / "values.csv").stat().st_mtime, timezone.utc)
    run_name = f"`signoff run signoff/chopamp_{kit}.toml` of {stamp:%Y-%m-%d %H:%M} UTC at commit {commit()}, {verdict}"
    sizing_limits = json.loads((Path(build) / kit / "sizing.json").read_text())["limits"]
    target = Path(docs) / f"datasheet_{kit}.md"
    fault = sample_band(run / "faults" / FAULT / "run" / "spec" / "offset")
    config = tomllib.loads(Path(f"signoff/chopamp_{kit}.toml").read_text()) if Path(f"signoff/chopamp_{kit}.toml").exists() else {}
    config_corners = tomllib.loads(Path(sizing_limits).read_text())["corner"] + config.get("corner", [])
    sizer_file = Path(build) / kit / "corners.json"
    sizer = json.loads(sizer_file.read_text())["corners"] if sizer_file.exists() else None
    files.write_text(target, datasheet(kit, sizing_limits, values, predictions, run_name, schematic, fault,
                                       config_corners, sizer))
    return target
