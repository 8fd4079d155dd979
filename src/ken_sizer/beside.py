# Predictions beside ngspice on each circuit's schematic

import concurrent.futures
import datetime
import json
import math
import re
import subprocess
import tomllib
from pathlib import Path

from . import design, files, kits, schematic, sizing, spice
from .sizing import steps
from .tables import corners as table_corners
from .tables.store import TableError

BENCHES = ("ac", "noise", "op", "offset")

# mismatch samples of the offset bench at tt, seeds from SEED up
SEED = 1
SAMPLES = 5

# tolerances of the predictions at tt: dB, share, deg, share, share
TOLERANCES = {"gain_db": 3.0, "ugf_hz": 0.15, "pm_deg": 5.0, "noise": 0.15, "idd": 0.05}
NAMES = {"gain_db": "the gain", "ugf_hz": "the unity-gain frequency", "pm_deg": "the phase margin",
         "noise": "the noise", "idd": "the supply current"}

# figures read from each bench, and lines added to its control block to print them
FIGURES = {"ac": ("gain_db", "ugf_hz", "pm_deg"), "noise": ("vn_fchop",), "op": ("idd",),
           "offset": ("vos", "out_max", "out_min", "o1_shift")}
EXTRA = {
    "ac": ["print ugf_hz"],
    "offset": ["meas tran o1_mean avg v(xdut.o1) from=$&window_start to=$&window_stop",
               "meas tran gm_mean avg v(xdut.gm) from=$&window_start to=$&window_stop",
               "let o1_shift = o1_mean - gm_mean", "print o1_shift"],
}
CORNER_BLOCK = re.compile(r"(?ms)^\* corner: .*?^\* corner end$")
CONTROL_BLOCK = re.compile(r"(?ms)^\.control\n(.*?\n)\.endc$")


class BesideError(ValueError):
    pass


def placed(data, name):
    """A sizing as read from its file, with the devices of one of its circuits between the choppers."""
    if name not in sizing.CIRCUITS:
        raise BesideError(f"unknown circuit {name!r}; the circuits are {', '.join(sizing.CIRCUITS)}")
    if name == data.get("circuit"):
        return data
    devices = ((data.get("circuits") or {}).get(name) or {}).get("devices")
    if not devices:
        raise BesideError(f"the sizing of {data.get('kit')} holds no devices of the {sizing.CIRCUITS[name].TITLE}")
    return dict(data, circuit=name, devices=devices)


def stage(kit, source, name, corner, folder):
    """Write the schematics and testbenches of one circuit at one corner under folder; their xschem folder."""
    try:
        data = json.loads(Path(source).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BesideError(f"{source}: no readable sizing: {error}") from None
    build = Path(folder) / "build"
    files.write_json(build / kit / "sizing.json", placed(data, name))
    schematic.write(kit, build, corner)
    return build / "xschem" / kit


def deck(text, extra=(), corner=None):
    """A testbench netlist with lines added before the end of its control block, and another corner block."""
    if corner is not None:
        text, count = CORNER_BLOCK.subn(lambda _: "\n".join(corner), text)
        if count != 1:
            raise BesideError(f"the testbench holds {count} corner blocks, not one")
    if extra:
        blocks = [block for block in CONTROL_BLOCK.finditer(text) if re.search(r"(?m)^print ", block.group(1))]
        if len(blocks) != 1:
            raise BesideError(f"the testbench has {len(blocks)} control blocks that print figures, not one")
        end = blocks[0].end(1)
        text = text[:end] + "\n".join(extra) + "\n" + text[end:]
    return text


def init(module):
    # the testbench's corner block loads the kit's OSDI models itself
    return [line for line in module.spiceinit() if not line.startswith("osdi")]


def run(kit, bench, netlist, folder, corner=None):
    """Run one testbench netlist in its own folder; the bench's figures by name."""
    module = kits.load(kit)
    text = deck(Path(netlist).read_text(), EXTRA.get(bench, ()), corner)
    values = spice.run(text, init(module), folder)
    missing = [name for name in FIGURES[bench] if name not in values]
    if missing:
        raise BesideError(f"{bench} bench in {folder} printed no {', '.join(missing)}")
    found = {name: values[name] for name in FIGURES[bench]}
    for name, value in found.items():
        # a measure that failed keeps its start value of +-1e30
        if not math.isfinite(value) or abs(value) >= 1e29:
            raise BesideError(f"{bench} bench in {folder} measured no {name} ({value:g})")
    return found


def mismatch_corner(module, corner, seed):
    """Corner block of one mismatch sample at the typical corner."""
    return ([f"{schematic.CORNER_START}{corner['name']}, mismatch sample of seed {seed}"]
            + module.corner_lines(corner, module.pdk_root(), mismatch=True)
            + [f".option seed={seed}", f".temp {corner['temp']:g}", schematic.CORNER_END])


def limits_corners(data):
    path = Path(data["limits"])
    try:
        corners = tomllib.loads(path.read_text()).get("corner", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BesideError(f"{path}: no readable limits file: {error}") from None
    if not corners:
        raise BesideError(f"{path}: no corner")
    if not isinstance(corners, list) or not all(isinstance(corner, dict) and corner.get("name") for corner in corners):
        raise BesideError(f"{path}: the corners are not a list of named tables")
    return corners


def crossing_corners(data, description):
    """The design description's crossings as corner tables, at the least supply and with the conditions of tt."""
    every = limits_corners(data)
    typical = next((corner for corner in every if corner.get("name") == "tt"), None)
    if typical is None:
        raise BesideError(f"{data['limits']}: no tt corner for the conditions of the crossings")
    try:
        found = table_corners.corners(description, data["kit"])
    except TableError as error:
        raise BesideError(str(error)) from None
    names = {corner["name"] for corner in every}
    return [{"name": corner["name"], "process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
             "params": dict(typical["params"])} for corner in found if corner["name"] not in names]


def _corner_task(kit, source, name, corner, folder, benches):
    xschem = stage(kit, source, name, corner, folder / "xschem")
    return {bench: run(kit, bench, xschem / f"tb_{bench}.spice", folder / bench) for bench in benches}


def _sample_task(kit, source, name, corner, folder, seed):
    module = kits.load(kit)
    xschem = stage(kit, source, name, corner["name"], folder / "xschem")
    return run(kit, "offset", xschem / "tb_offset.spice", folder / "offset", mismatch_corner(module, corner, seed))


def measure(kit, source, folder, jobs=2, circuits=None, corners=None, benches=BENCHES, samples=SAMPLES, crossings=()):
    """ngspice figures of each circuit at each locked corner and each crossing corner table given, and the offset
    bench on mismatch samples at tt."""
    data = json.loads(Path(source).read_text())
    every = limits_corners(data)
    names = (corners or [corner["name"] for corner in every]) + list(crossings)
    typical = next((corner for corner in every if corner.get("name") == "tt"), None)
    if samples and typical is None:
        raise BesideError(f"{data['limits']}: no tt corner for the mismatch samples")
    circuits = circuits or schematic.drawn_circuits(data)
    folder = Path(folder)
    found = {name: {"corners": {}, "samples": []} for name in circuits}
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        tasks = {}
        for name in circuits:
            for corner in names:
                label = corner["name"] if isinstance(corner, dict) else corner
                task = pool.submit(_corner_task, kit, source, name, corner, folder / name / label, benches)
                tasks[task] = (name, label)
            for index in range(samples):
                seed = SEED + index
                task = pool.submit(_sample_task, kit, source, name, typical, folder / name / f"seed{seed}", seed)
                tasks[task] = (name, seed)
        for task in concurrent.futures.as_completed(tasks):
            name, key = tasks[task]
            result = task.result()
            if isinstance(key, int):
                found[name]["samples"].append(dict(result, seed=key))
                print(f"{kit} {name}: mismatch sample of seed {key}: vos {result['vos'] * 1e6:+.1f} uV")
            else:
                found[name]["corners"][key] = result
                print(f"{kit} {name} at {key}: " + ", ".join(f"{bench} done" for bench in result))
    for name in circuits:
        found[name]["samples"].sort(key=lambda sample: sample["seed"])
    return found


def predictions(kit, source, name, description, tables):
    """The sizer's figures of one circuit of a sizing file at every corner and crossing, by corner."""
    spec = design.load(description, kit)
    sizes, iref = sizing.read_sizes(source, kit, sizing.design_models(spec), name)
    try:
        found = steps.predict(spec, description, sizes, iref, tables)
    except steps.MillerError as error:
        raise BesideError(f"{source}: {error}") from None
    return {item["corner"]: item for item in found["figures"]}


def errors(predicted, measured):
    """Error of each prediction against ngspice: dB and deg as differences, the rest as shares."""
    try:
        pairs = {"gain_db": (predicted["gain_db"], measured["ac"]["gain_db"]),
                 "ugf_hz": (predicted["ugf_hz"], measured["ac"]["ugf_hz"]),
                 "pm_deg": (predicted["pm_deg"], measured["ac"]["pm_deg"]),
                 "noise": (predicted["noise"], measured["noise"]["vn_fchop"]),
                 "idd": (predicted["idd"], measured["op"]["idd"])}
    except KeyError as error:
        raise BesideError(f"no figure {error} to set beside its prediction") from None
    found = {}
    for key, (value, reference) in pairs.items():
        # a NaN would compare false against every tolerance and pass
        if not (math.isfinite(value) and math.isfinite(reference)):
            raise BesideError(f"{key}: predicted {value:g} against ngspice {reference:g}, not a finite pair")
        if key in ("gain_db", "pm_deg"):
            found[key] = value - reference
        else:
            if reference <= 0:
                raise BesideError(f"ngspice gives {key} = {reference:g}, not a positive figure")
            found[key] = value / reference - 1
    return found


def misses(found):
    """The figures whose error is outside its tolerance."""
    return [key for key, error in found.items() if abs(error) > TOLERANCES[key]]


def _commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def _ripple_lines(predicted, samples, vdd):
    """DR-20: the sample of largest offset beside the sizer's ripple and the M6 and M7 stacks' limits."""
    worst = max(samples, key=lambda sample: abs(sample["vos"]))
    tt = predicted["tt"]
    swing = worst["out_max"] - worst["out_min"]
    lines = [f"The sample of largest offset is seed {worst['seed']}, with {worst['vos'] * 1e6:+.1f} uV. Its output swings "
             f"from {worst['out_min'] * 1e3:.1f} to {worst['out_max'] * 1e3:.1f} mV, {swing * 1e3:.1f} mV peak to peak. "
             "The sizer's figures at tt are beside it:", "",
             "| Figure | Sizer at tt | Sample of largest offset |", "|---|---|---|",
             f"| Output, mean (mV) | {tt['vout'] * 1e3:.1f} | {(worst['out_max'] + worst['out_min']) / 2 * 1e3:.1f} |",
             f"| Ripple, peak to peak (mV) | {tt['ripple'] * 1e3:.1f} (3 sigma) | {swing * 1e3:.1f} |",
             f"| Least output (mV) | {(tt['vout'] - tt['ripple'] / 2) * 1e3:.1f} | {worst['out_min'] * 1e3:.1f} |",
             f"| Saturation limit of the M6 stack (mV) | {tt['vdsat6'] * 1e3:.1f} | margin {(worst['out_min'] - tt['vdsat6']) * 1e3:+.1f} |",
             f"| Greatest output (mV) | {(tt['vout'] + tt['ripple'] / 2) * 1e3:.1f} | {worst['out_max'] * 1e3:.1f} |",
             f"| Saturation limit of the M7 stack, vdd less its VDSsat (mV) | {(vdd - tt['vdsat7']) * 1e3:.1f} | "
             f"margin {(vdd - tt['vdsat7'] - worst['out_max']) * 1e3:+.1f} |", ""]
    return lines


def document(kit, data, found, predicted, source, jobs, samples=SAMPLES, crossings=()):
    """The page of predictions beside ngspice for a kit."""
    options = (f" --samples {samples}" if samples != SAMPLES else "") + (" --crossings" if crossings else "")
    run = (f"`ken-sizer beside --kit {kit} --out docs/sizing_{kit}.md --jobs {jobs}{options}` at {_commit()}, "
           f"{datetime.date.today().isoformat()}")
    every = {corner["name"]: corner for corner in [*limits_corners(data), *crossings]}
    where = ("every locked corner of the limits file and at the crossings of the design description" if crossings
             else "every locked corner of the limits file")
    status = ("The chosen circuit meets every corner and crossing." if data.get("met") is True else
              "Neither circuit meets every corner and crossing, so each is drawn at the nearest candidate of its search.")
    lines = [f"# Predictions beside ngspice, {kit}", "",
             f"Each circuit of the sizing that `ken-sizer size` writes ({source}, committed as designs/{kit}/sizing.json) "
             "is drawn as a chopped block on its own schematic and run in ngspice with the project's testbenches, at "
             f"{where} with no mismatch, and at tt on {samples} mismatch samples. "
             f"{status} This page is generated by the run {run}, and every figure on it comes from that run. "
             "The predictions are the sizer's figures of the same sizing from the tables "
             "(`ken-sizer predict`). These runs are plain ngspice on the schematic, not sign-off.", "",
             "The error is the prediction less ngspice, in dB and deg, or as a share of the ngspice figure. At tt the "
             "tolerances are 3 dB of gain, 15 % of unity-gain frequency, 5 deg of phase margin, 15 % of noise and 5 % of "
             "current.", ""]
    for name, result in found.items():
        title = sizing.CIRCUITS[name].TITLE
        entry = (data.get("circuits") or {}).get(name) or {}
        placed_note = " It is the circuit placed between the choppers." if name == data.get("circuit") else ""
        lines += [f"## {title[0].upper()}{title[1:]}", ""]
        if entry.get("binding"):
            lines += [f"Nearest candidate; its search fails {entry['binding']}.{placed_note}", ""]
        elif placed_note:
            lines += [placed_note.strip(), ""]

        # open-loop figures
        lines += ["| Corner | Gain (dB) | ngspice | Error (dB) | UGF (MHz) | ngspice | Error | PM (deg) | ngspice | "
                  "Error (deg) | Noise (nV/rtHz) | ngspice | Error | Idd (uA) | ngspice | Error |",
                  "|---|" + "---|" * 15]
        for corner, measured in ((corner, result["corners"][corner]) for corner in every if corner in result["corners"]):
            item, error = predicted[name][corner], errors(predicted[name][corner], measured)
            lines.append(
                f"| {corner} | {item['gain_db']:.1f} | {measured['ac']['gain_db']:.1f} | {error['gain_db']:+.1f} "
                f"| {item['ugf_hz'] / 1e6:.3f} | {measured['ac']['ugf_hz'] / 1e6:.3f} | {error['ugf_hz']:+.1%} "
                f"| {item['pm_deg']:.1f} | {measured['ac']['pm_deg']:.1f} | {error['pm_deg']:+.1f} "
                f"| {item['noise'] * 1e9:.1f} | {measured['noise']['vn_fchop'] * 1e9:.1f} | {error['noise']:+.1%} "
                f"| {item['idd'] * 1e6:.2f} | {measured['op']['idd'] * 1e6:.2f} | {error['idd']:+.1%} |")
        tt = result["corners"].get("tt")
        if tt:
            outside = misses(errors(predicted[name]["tt"], tt))
            named = " and ".join(NAMES[key] for key in outside)
            lines += ["", "At tt every figure is within its tolerance." if not outside else
                      f"At tt {named} {'is' if len(outside) == 1 else 'are'} outside the tolerance."]

        # offset with no mismatch, DR-21
        lines += ["", "The offset bench with no mismatch, beside the sizer's o1 shift (VGS6 - VGS3) and its offset with no "
                  "mismatch (the shift over A1, taken 1.3 times). The measured shift is the mean of o1 less the mean of "
                  "the mirror's gate over the bench's window.", "",
                  "| Corner | o1 shift (mV) | ngspice | Offset (uV) | ngspice | Output (mV) |", "|---|---|---|---|---|---|"]
        for corner in every:
            if corner not in result["corners"]:
                continue
            item, offset = predicted[name][corner], result["corners"][corner]["offset"]
            lines.append(f"| {corner} | {item['o1_shift'] * 1e3:+.2f} | {offset['o1_shift'] * 1e3:+.2f} "
                         f"| {item['offset_mean'] * 1e6:+.1f} | {offset['vos'] * 1e6:+.1f} "
                         f"| {offset['out_min'] * 1e3:.1f} to {offset['out_max'] * 1e3:.1f} |")

        # mismatch samples at tt
        if result["samples"]:
            item = predicted[name]["tt"]
            lines += ["", f"The offset bench at tt on {len(result['samples'])} mismatch samples, seeds {SEED} to "
                      f"{SEED + len(result['samples']) - 1}. The sizer's 3-sigma band at tt is "
                      f"{item['offset_low'] * 1e6:+.1f} to {item['offset_high'] * 1e6:+.1f} uV.", "",
                      "| Seed | Offset (uV) | Output (mV) | Peak to peak (mV) |", "|---|---|---|---|"]
            for sample in result["samples"]:
                lines.append(f"| {sample['seed']} | {sample['vos'] * 1e6:+.1f} | {sample['out_min'] * 1e3:.1f} to "
                             f"{sample['out_max'] * 1e3:.1f} | {(sample['out_max'] - sample['out_min']) * 1e3:.1f} |")
            lines += [""] + _ripple_lines(predicted[name], result["samples"], every["tt"]["vdd"])
        lines.append("")
    return "\n".join(lines)


def write(kit, out, description="designs/chopamp.toml", build="build", jobs=2, samples=SAMPLES, crossings=False):
    source = Path(build) / kit / "sizing.json"
    try:
        data = json.loads(source.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BesideError(f"{source}: no readable sizing; run 'ken-sizer size' first ({error})") from None
    extra = crossing_corners(data, description) if crossings else []
    found = measure(kit, source, Path(build) / "beside" / kit, jobs, samples=samples, crossings=extra)
    predicted = {name: predictions(kit, source, name, description, build) for name in found}
    files.write_text(out, document(kit, data, found, predicted, source, jobs, samples, extra))
    files.write_json(Path(build) / "beside" / kit / "figures.json", found)
    return Path(out)
