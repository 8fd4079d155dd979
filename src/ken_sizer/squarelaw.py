# Square-law first cut

import json
import math
import tomllib
from pathlib import Path

from . import design, files, kits, lookup
from .sizing import opcheck
from .tables.store import TableError

KITS = ("sky130",)
CORNER = "tt"

# strong-inversion fit of KP, VGS points from VT + 0.15 V to VT + 0.45 V in saturation
FIT_VDS = 0.8
FIT_OVERDRIVE = (0.15, 0.45)

CAP_FACTOR = 0.22
POLE_FACTOR = 2.2
GRID = 0.005

ROLES = {"pair": ("pmos", "M1, M2"), "mirror": ("nmos", "M3, M4"), "tail": ("pmos", "M5"),
         "second": ("nmos", "M6"), "load": ("pmos", "M7"), "bias": ("pmos", "M8")}
KEPT = ("nulling", "miller", "switch_in_n", "switch_in_p", "switch_out_n", "switch_out_p", "inverter_n", "inverter_p")
FIGURES = ("gb_hz", "cc", "i5", "i7", "gm1", "gm6", "vsg1", "vgs3", "vsd1", "vsd5", "vdsat1", "vdsat5",
           "a1_db", "gain_db", "pm_deg", "idd")


class SquareLawError(ValueError):
    pass


# Square-law parameters

def parameters(device, length, vds=FIT_VDS):
    """VT from the table's vth column and KP = mu Cox fitted to ID = KP/2 (W/L) (VGS - VT)^2 at one length."""
    vt = device.at("vth", length, vgs=vds, vds=vds)
    vgs = device.axes["vgs"]
    current = device.column("id_w", length, vds)
    overdrive = vgs - vt
    inside = (overdrive >= FIT_OVERDRIVE[0] - 1e-9) & (overdrive <= FIT_OVERDRIVE[1] + 1e-9)
    if vgs[-1] < vt + FIT_OVERDRIVE[1] - 1e-9 or inside.sum() < 3:
        raise SquareLawError(f"{device.name}: the VGS grid, {vgs[0]:g} to {vgs[-1]:g} V, does not hold three points "
                             f"from VT + {FIT_OVERDRIVE[0]:g} V to VT + {FIT_OVERDRIVE[1]:g} V at length = {length:g} um "
                             f"(VT = {vt:.3f} V)")

    # fit KP by least squares in the current, VT held
    shape = overdrive[inside] ** 2 / (2 * length)
    kp = float(shape @ current[inside] / (shape @ shape))
    return {"vt": vt, "kp": kp, "length": length, "vds": vds,
            "vgs": [float(vgs[inside][0]), float(vgs[inside][-1])], "points": int(inside.sum())}


def devices(kit, models, build):
    """The tt gm/ID tables of both device kinds; a missing or garbled table fails naming its file."""
    try:
        return {kind: lookup.Device(kit, models[kind], CORNER, build) for kind in ("nmos", "pmos")}
    except TableError as error:
        raise SquareLawError(str(error)) from None


# The six steps, PMOS input pair and NMOS mirror

def miller_floor(cload):
    """Step 1, (4.1.1): the least Miller capacitor for about 60 deg with the second pole at 2.2 GB."""
    return CAP_FACTOR * cload


def tail_current(slew_rate, cc):
    """Step 2, (4.1.2): I5 = SR Cc."""
    return slew_rate * cc


def mirror_ratio(i5, kp3, vcm, vt1, vt3, vss=0.0):
    """Step 3, (4.1.3) for a PMOS pair: S3 = I5 / (K'3 (Vin(min) - VSS + |VT1| - VT3)^2).

    The NMOS mirror sets the pair's drain, so the lower input common mode bounds it here. The
    reference writes the same rule for an NMOS pair against the upper one.
    """
    overdrive = vcm - vss + abs(vt1) - vt3
    if overdrive <= 0:
        raise SquareLawError(f"step 3: vcm + |VT1| - VT3 = {overdrive:.3f} V leaves the mirror no overdrive")
    return i5 / (kp3 * overdrive ** 2)


def pair_ratio(gb_hz, cc, kp1, i5):
    """Step 4, (4.1.4) and (4.1.5): gm1 = GB Cc with GB in rad/s, S1 = gm1^2 / (K'1 I5)."""
    gm1 = 2 * math.pi * gb_hz * cc
    return gm1, gm1 ** 2 / (kp1 * i5)


def tail_ratio(vdd, vcm, i5, kp1, s1, vt1, kp5):
    """Step 5, (4.1.6) and (4.1.7) for a PMOS pair: VSD5(sat) = VDD - Vin(max) - sqrt(I5/beta1) - |VT1|, S5 = 2 I5 / (K'5 VSD5^2)."""
    vsd5 = vdd - vcm - math.sqrt(i5 / (kp1 * s1)) - abs(vt1)
    if vsd5 <= 0:
        raise SquareLawError(f"step 5: VDD - vcm - sqrt(I5/beta1) - |VT1| = {vsd5:.3f} V leaves the tail no VSD")
    return vsd5, 2 * i5 / (kp5 * vsd5 ** 2)


def second_stage(gm1, cload, cc, kp4, s4, i5, kp6, s5):
    """Step 6, (4.1.9) to (4.1.12): gm6, S6 against the mirror, I6 and the load's S7."""
    gm6 = POLE_FACTOR * gm1 * cload / cc
    gm4 = math.sqrt(kp4 * s4 * i5)
    s6 = s4 * gm6 / gm4
    i6 = gm6 ** 2 / (2 * kp6 * s6)
    return {"gm6": gm6, "gm4": gm4, "s6": s6, "i6": i6, "s7": s5 * i6 / i5}


# Drawn sizes

def drawn(ratio, length, least, finger):
    """W/L drawn at a length: fingers no wider than the table's finger, each on the grid and at least the least width."""
    width = ratio * length
    count = max(1, math.ceil(width / finger - 1e-9))
    each = max(least, round(width / count / GRID) * GRID)
    return {"w": round(each * count, 3), "l": length, "nf": count}


def ratio_of(size):
    return size["w"] / size["l"]


# Targets of the table sizing

def table_sizing(build, kit):
    """Sizes and tt figures of the table sizing from build/KIT/corners.json."""
    path = Path(build) / kit / "corners.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SquareLawError(f"{path}: no table sizing; run ken-sizer size designs/chopamp.toml --kit {kit} first") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SquareLawError(f"{path}: garbled table sizing: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("sizes"), dict) or not isinstance(data.get("corners"), list):
        raise SquareLawError(f"{path}: garbled table sizing: no sizes or corners list")
    typical = next((item for item in data["corners"] if isinstance(item, dict) and item.get("corner") == CORNER), None)
    if typical is None:
        raise SquareLawError(f"{path}: the table sizing holds no {CORNER} corner")
    missing = [name for name in FIGURES if not isinstance(typical.get(name), (int, float))]
    if missing:
        raise SquareLawError(f"{path}: the {CORNER} corner has no {', '.join(missing)}")
    sizes = data["sizes"]
    try:
        design.check_sizes(sizes, str(path))
    except design.DesignError as error:
        raise SquareLawError(str(error)) from None
    return sizes, typical


def conditions(spec, root):
    """Supply, input common mode and load of the tt corner of the limits file."""
    path = Path(root) / spec["limits"]
    try:
        corner = opcheck.typical_corner(path)
    except opcheck.OpCheckError as error:
        raise SquareLawError(str(error)) from None
    params = corner.get("params", {})
    for name in ("cload", "vcm_ratio"):
        if not isinstance(params.get(name), (int, float)):
            raise SquareLawError(f"{path}: the tt corner has no {name}")
    return corner


# First cut

def first_cut(kit="sky130", build="build", description="designs/chopamp.toml", root="."):
    """The six steps at tt from square-law parameters of the tt tables, on the table sizing's lengths and targets."""
    if kit not in KITS:
        raise SquareLawError(f"the square-law first cut is set up for {', '.join(KITS)} only, not {kit}")
    module = kits.load(kit)
    spec = design.load(Path(root) / description, kit)
    corner = conditions(spec, root)
    table_sizes, table = table_sizing(build, kit)
    tables = devices(kit, {"nmos": spec["nmos"], "pmos": spec["pmos"]}, build)
    vdd, params = corner["vdd"], corner["params"]
    vcm, cload, iref, slew = vdd * params["vcm_ratio"], params["cload"], spec["iref"], spec["slew_rate"]
    length = {role: table_sizes[role]["l"] for role in ROLES}
    fitted = {role: dict(parameters(tables[kind], length[role]), kind=kind) for role, (kind, _) in ROLES.items()}
    finger = module.FINGER_WIDTH

    def draw(role, ratio):
        return drawn(ratio, length[role], module.MIN_W[ROLES[role][0]], finger)

    # steps 1 and 2: Miller capacitor and tail current
    cc, gb_hz = table["cc"], table["gb_hz"]
    floor = miller_floor(cload)
    i5 = tail_current(slew, cc)

    # step 3: mirror from the input common mode
    vt1, vt3 = fitted["pair"]["vt"], fitted["mirror"]["vt"]
    s3 = mirror_ratio(i5, fitted["mirror"]["kp"], vcm, vt1, vt3)
    mirror = draw("mirror", s3)

    # step 4: pair from gm1 = GB Cc
    gm1, s1 = pair_ratio(gb_hz, cc, fitted["pair"]["kp"], i5)
    pair = draw("pair", s1)

    # step 5: tail from the upper common-mode limit, and the bias diode that mirrors iref into it
    vsd5, s5 = tail_ratio(vdd, vcm, i5, fitted["pair"]["kp"], ratio_of(pair), vt1, fitted["tail"]["kp"])
    tail = draw("tail", s5)
    bias = draw("bias", ratio_of(tail) * iref / i5)

    # step 6: second stage for the non-dominant pole, and its load
    second = second_stage(gm1, cload, cc, fitted["mirror"]["kp"], ratio_of(mirror), i5, fitted["second"]["kp"], ratio_of(tail))
    stage = draw("second", second["s6"])
    load = draw("load", second["s7"])

    sizes = {"pair": pair, "mirror": mirror, "bias": bias, "tail": tail, "load": load, "second": stage}
    sizes.update({role: table_sizes[role] for role in KEPT})
    rules = {"s1": s1, "s3": s3, "s5": s5, "s6": second["s6"], "s7": second["s7"], "s8": ratio_of(tail) * iref / i5}
    widened = [role for role in ROLES if rules[RULE_OF[role]] * length[role] < module.MIN_W[ROLES[role][0]]]

    # square-law figures of the drawn sizes
    vsg1 = abs(vt1) + math.sqrt(i5 / (fitted["pair"]["kp"] * ratio_of(pair)))
    vgs3 = vt3 + math.sqrt(i5 / (fitted["mirror"]["kp"] * ratio_of(mirror)))
    gm1_drawn = math.sqrt(fitted["pair"]["kp"] * ratio_of(pair) * i5)
    gm6_drawn = math.sqrt(2 * fitted["second"]["kp"] * ratio_of(stage) * second["i6"])
    gb_drawn = gm1_drawn / (2 * math.pi * cc)
    p2 = gm6_drawn / (2 * math.pi * cload)
    prediction = {
        "cc": cc, "i5": i5, "i7": second["i6"], "gm1": gm1_drawn, "gm6": gm6_drawn, "gb_hz": gb_drawn,
        "pm_deg": 90 - math.degrees(math.atan(gb_drawn / p2)), "idd": iref + i5 + second["i6"],
        "vsg1": vsg1, "vgs3": vgs3, "vsd1": vcm + vsg1 - vgs3, "vdsat1": vsg1 - abs(vt1),
        "vsd5": vdd - vcm - vsg1, "vdsat5": math.sqrt(2 * i5 / (fitted["tail"]["kp"] * ratio_of(tail))),
        "gm_id1": gm1_drawn / (i5 / 2), "vdsat6": math.sqrt(2 * second["i6"] / (fitted["second"]["kp"] * ratio_of(stage))),
    }

    # pair width the tables need for the square law's gm/ID at step 2's current
    try:
        at = {"gm_id": prediction["gm_id1"], "vds": prediction["vsd1"]}
        needed = {"w": i5 / 2 / tables["pmos"].at("id_w", length["pair"], **at),
                  "vsg": tables["pmos"].at("vgs", length["pair"], **at)}
    except lookup.LookupError:
        needed = None
    return {"kit": kit, "spec": spec, "corner": corner, "vcm": vcm, "cload": cload, "iref": iref, "slew_rate": slew,
            "parameters": fitted, "floor": floor, "gm1": gm1, "vsd5": vsd5, "second": second, "rules": rules,
            "sizes": sizes, "widened": widened, "needed": needed, "prediction": prediction, "table_sizes": table_sizes,
            "table": table, "model_hash": tables["nmos"].header["model_hash"]}


# ngspice check

def check(spec, sizes, corner, folder):
    """Operating points of one sizing at one corner by the first-cut deck, and the figures calculated from them."""
    spec = dict(spec, sizes=sizes)
    try:
        design.check_sizes(sizes, f"the sizing checked in {folder}")
    except design.DesignError as error:
        raise SquareLawError(str(error)) from None
    op = opcheck.operating_points(spec, corner, folder)
    _, figures = opcheck.calculate(spec, corner, op, spec["slew_rate"])
    figures.update(zip(("vsd5", "vdsat5", "vsd1", "vdsat1"), opcheck.headroom(corner, op)))
    figures["i7"] = abs(op["m7_id"])
    figures["gm_id1"] = figures["gm1"] / (figures["i5"] / 2)
    return figures


def run(kit="sky130", build="build", description="designs/chopamp.toml", root="."):
    """The first cut and the ngspice check of both sizings, each in its own folder under build/squarelaw."""
    cut = first_cut(kit, build, description, root)
    spec = dict(cut["spec"], limits=str(Path(root) / cut["spec"]["limits"]))
    folder = Path(build) / "squarelaw"
    cut["ngspice"] = {
        "square_law": check(spec, cut["sizes"], cut["corner"], folder / "square_law"),
        "table": check(spec, cut["table_sizes"], cut["corner"], folder / "table"),
    }
    cut["folder"] = str(folder)
    return cut


# Document

def _ratio(value):
    return f"{value:.3g}"


def _drawn(size):
    return f"W/L = {_ratio(ratio_of(size))}, W = {size['w']:g} um at L = {size['l']:g} um"


def _size(size):
    return f"{size['w']:g} / {size['l']:g} ({size['nf']})"


def command(kit, out, build="build"):
    folder = f" --build {build}" if str(build) != "build" else ""
    return f"ken-sizer{folder} square-law --kit {kit} --out {out}"


def document(cut, out, build="build"):
    """Text of docs/sizing_KIT.md from a first cut with its ngspice checks and limits."""
    kit, spec, corner = cut["kit"], cut["spec"], cut["corner"]
    fit, rules, second = cut["parameters"], cut["rules"], cut["second"]
    sizes, table_sizes = cut["sizes"], cut["table_sizes"]
    table = dict(cut["table"], gm_id1=cut["table"]["gm1"] / (cut["table"]["i5"] / 2))
    square, simulated, reference = cut["prediction"], cut["ngspice"]["square_law"], cut["ngspice"]["table"]
    module = kits.load(kit)
    lines = [
        f"# Square-law first cut of the Miller amplifier, {kit}", "",
        f"Generated by `{command(kit, out, build)}` from the {CORNER} gm/ID tables in {build}/tables/{kit} (model hash "
        f"{cut['model_hash'][:12]}), the table sizing in {build}/{kit}/corners.json, designs/chopamp.toml and "
        f"{spec['limits']}.", "",
        "The amplifier is sized here a second time by the six steps of \"Low Power Low Voltage Amplifier for Removal "
        "of Offset and Noise\" (Section 4.1.1) in their square-law form, and the result is set beside the sizing that "
        "`ken-sizer size` chose from the tables. You can read it as a measure of how far a square-law first cut lands "
        "on this kit. Only the tt corner is covered.", "",
        "## Targets and lengths", "",
        f"Both sizings share the targets at tt ({corner['temp']:g} C, vdd = {corner['vdd']:g} V). The load is "
        f"CL = {cut['cload'] * 1e12:g} pF, the input common mode {cut['vcm']:.3f} V ({corner['params']['vcm_ratio']:g} vdd), "
        f"the slew rate {cut['slew_rate'] / 1e6:g} V/us and the reference current {cut['iref'] * 1e6:g} uA. The Miller "
        f"capacitor Cc = {table['cc'] * 1e12:.2f} pF and the gain-bandwidth GB = {table['gb_hz'] / 1e6:.3f} MHz are those "
        "of the table sizing at tt. Every device keeps the length of its role in the table sizing, so only the widths "
        "differ. The nulling device, the Miller capacitor, the switches and the phase inverters are the table sizing's "
        "own.", "",
        "The input pair is a PMOS pair on an NMOS mirror, so steps 3 and 5 take the PMOS-input form of (4.1.3) and "
        "(4.1.6). The mirror then bounds the lower input common mode and the tail the upper one, and the single common "
        "mode of the specification stands for both Vin(min) and Vin(max). The bias diode M8 carries iref and is drawn "
        "at S8 = S5 iref / I5, so that the tail mirrors I5. Device names follow the reference's equations, in which M6 "
        "is the second-stage NMOS and M7 its PMOS load. S is W/L and K' is KP.", "",
        "## Square-law parameters", "",
        f"VT is the table's vth at VGS = VDS = {FIT_VDS:g} V and VSB = 0. KP = mu Cox is the least-squares fit of "
        f"ID = KP/2 (W/L) (VGS - VT)^2 to the table's current at VDS = {FIT_VDS:g} V over the VGS points from "
        f"VT + {FIT_OVERDRIVE[0]:g} V to VT + {FIT_OVERDRIVE[1]:g} V, with VT held. Each role is fitted at its own "
        "length, and PMOS values are magnitudes.", "",
        "| Role | Devices | L (um) | VT (V) | KP (uA/V^2) | VGS of the fit (V) |", "|---|---|---|---|---|---|",
    ]
    for role, (kind, names) in ROLES.items():
        item = fit[role]
        lines.append(f"| {role} | {names}, {kind} | {item['length']:g} | {item['vt']:.3f} | {item['kp'] * 1e6:.1f} "
                     f"| {item['vgs'][0]:.2f} to {item['vgs'][1]:.2f} |")

    # the six steps
    lines += [
        "", "## The six steps", "",
        f"Each ratio is drawn on the kit's {GRID * 1e3:g} nm grid in fingers of at most {module.FINGER_WIDTH:g} um, as "
        "the table sizing draws its devices, and the later steps use the drawn ratio.", "",
        "| Step | Rule | Square-law result | Table-driven result |", "|---|---|---|---|",
        f"| 1 | Cc > 0.22 CL (4.1.1) | Cc = {table['cc'] * 1e12:.2f} pF against 0.22 CL = {cut['floor'] * 1e12:.2f} pF "
        f"| Cc = {table['cc'] * 1e12:.2f} pF |",
        f"| 2 | I5 = SR Cc (4.1.2) | I5 = {square['i5'] * 1e6:.2f} uA | I5 = {table['i5'] * 1e6:.2f} uA |",
        f"| 3 | S3 = I5 / (K'3 (vcm + VT1 - VT3)^2) (4.1.3) | vcm + VT1 - VT3 = "
        f"{cut['vcm'] + fit['pair']['vt'] - fit['mirror']['vt']:.3f} V, S3 = {_ratio(rules['s3'])}, drawn "
        f"{_drawn(sizes['mirror'])} | {_drawn(table_sizes['mirror'])} |",
        f"| 4 | gm1 = 2 pi GB Cc, S1 = gm1^2 / (K'1 I5) (4.1.4, 4.1.5) | gm1 = {cut['gm1'] * 1e6:.1f} uS, "
        f"S1 = {_ratio(rules['s1'])}, drawn {_drawn(sizes['pair'])} | gm1 = {table['gm1'] * 1e6:.1f} uS, "
        f"{_drawn(table_sizes['pair'])} |",
        f"| 5 | VSD5 = vdd - vcm - sqrt(I5 / (K'1 S1)) - VT1, S5 = 2 I5 / (K'5 VSD5^2) (4.1.6, 4.1.7) "
        f"| VSD5 = {cut['vsd5'] * 1e3:.0f} mV, S5 = {_ratio(rules['s5'])}, drawn {_drawn(sizes['tail'])} "
        f"| VSD5 = {table['vsd5'] * 1e3:.0f} mV, {_drawn(table_sizes['tail'])} |",
        f"| 5 | S8 = S5 iref / I5 | S8 = {_ratio(rules['s8'])}, drawn {_drawn(sizes['bias'])} "
        f"| {_drawn(table_sizes['bias'])} |",
        f"| 6 | gm6 = 2.2 gm1 CL / Cc (4.1.9) | gm6 = {second['gm6'] * 1e6:.1f} uS | gm6 = {table['gm6'] * 1e6:.1f} uS |",
        f"| 6 | S6 = S4 gm6 / gm4 (4.1.10) | gm4 = {second['gm4'] * 1e6:.2f} uS, S6 = {_ratio(rules['s6'])}, drawn "
        f"{_drawn(sizes['second'])} | {_drawn(table_sizes['second'])} |",
        f"| 6 | I6 = gm6^2 / (2 K'6 S6) (4.1.11) | I6 = {second['i6'] * 1e6:.2f} uA | I7 = {table['i7'] * 1e6:.2f} uA |",
        f"| 6 | S7 = S5 I6 / I5 (4.1.12) | S7 = {_ratio(rules['s7'])}, drawn {_drawn(sizes['load'])} "
        f"| {_drawn(table_sizes['load'])} |",
    ]
    for role in cut["widened"]:
        lines += ["", f"The rule's width of the {role} ({rules[RULE_OF[role]] * sizes[role]['l']:.3g} um at "
                      f"L = {sizes[role]['l']:g} um) is below the kit's least width, so {module.MIN_W[ROLES[role][0]]:g} um "
                      "is drawn and the later steps use that ratio."]

    # sizes side by side
    lines += ["", "## Sizes", "", "The sizes are W / L in um with the finger count in parentheses.", "",
              "| Devices | Role | Square law | Table-driven |", "|---|---|---|---|"]
    for role, (_, names) in ROLES.items():
        lines.append(f"| {names} | {role} | {_size(sizes[role])} | {_size(table_sizes[role])} |")

    # figures at tt
    def row(name, key, scale, digits, unit, predicted=True):
        cells = [f"{square[key] * scale:.{digits}f}" if predicted else "not predicted",
                 f"{simulated[key] * scale:.{digits}f}", f"{table[key] * scale:.{digits}f}",
                 f"{reference[key] * scale:.{digits}f}"]
        return f"| {name} ({unit}) | " + " | ".join(cells) + " |"

    lines += [
        "", "## Figures at tt", "",
        "The square-law column applies the square-law equations to the drawn sizes. Both ngspice columns come from the "
        "operating-point deck of `ken-sizer size`, which biases each device alone at its point in the amplifier, run "
        f"once at tt on each sizing in {cut['folder']}/square_law and {cut['folder']}/table. Gain and phase margin in "
        "those columns are calculated from the operating points, as `ken-sizer size` does. The table-driven prediction "
        "is the tt row of corners.json. The square law's load current is its I6. The square-law form holds no output "
        "conductance, so it predicts no gain, and its phase margin counts the second pole alone. No ac, noise or transient run of the whole amplifier and no "
        "corner other than tt was run for this page.", "",
        "| Figure | Square law | ngspice, square-law sizes | Table-driven prediction | ngspice, table-driven sizes |",
        "|---|---|---|---|---|",
        row("Cc", "cc", 1e12, 2, "pF"),
        row("I5", "i5", 1e6, 2, "uA"),
        row("Load current I7", "i7", 1e6, 2, "uA"),
        row("gm1", "gm1", 1e6, 1, "uS"),
        row("gm/ID of the pair", "gm_id1", 1, 1, "S/A"),
        row("gm6", "gm6", 1e6, 1, "uS"),
        row("GB", "gb_hz", 1e-6, 3, "MHz"),
        row("Phase margin", "pm_deg", 1, 1, "deg"),
        row("First-stage gain", "a1_db", 1, 1, "dB", predicted=False),
        row("Gain", "gain_db", 1, 1, "dB", predicted=False),
        row("Supply current", "idd", 1e6, 1, "uA"),
        row("VSG1", "vsg1", 1e3, 0, "mV"),
        row("VGS3", "vgs3", 1e3, 0, "mV"),
        row("VSD1", "vsd1", 1e3, 0, "mV"),
        row("VDSsat1", "vdsat1", 1e3, 0, "mV"),
        row("VSD5", "vsd5", 1e3, 0, "mV"),
        row("VDSsat5", "vdsat5", 1e3, 0, "mV"),
        "", "## Where the square-law first cut lands", "",
    ]
    lines += landing(cut, table)
    return "\n".join(lines)


RULE_OF = {"pair": "s1", "mirror": "s3", "tail": "s5", "second": "s6", "load": "s7", "bias": "s8"}


def landing(cut, table):
    """Paragraphs comparing the square-law figures with ngspice, worded from the figures."""
    square, simulated, reference = cut["prediction"], cut["ngspice"]["square_law"], cut["ngspice"]["table"]
    rows, fit = cut["limits_rows"], cut["parameters"]
    vt1 = fit["pair"]["vt"]
    paragraphs = []

    # pair and gain-bandwidth
    side = "below" if simulated["vsg1"] < vt1 else "above"
    if cut["needed"]:
        depth = vt1 - cut["needed"]["vsg"]
        needed = (f" The tables reach {square['gm_id1']:.1f} S/A at VSG = {cut['needed']['vsg'] * 1e3:.0f} mV, "
                  f"{abs(depth) * 1e3:.0f} mV {'below' if depth > 0 else 'above'} VT, where the pair would have to be "
                  f"about {cut['needed']['w']:.0f} um wide.")
    else:
        needed = f" That is beyond the greatest gm/ID of the table at L = {fit['pair']['length']:g} um."
    paragraphs.append(
        f"Step 4 asks for gm1 = {square['gm1'] * 1e6:.1f} uS from "
        f"{square['i5'] / 2 * 1e6:.2f} uA per side, a gm/ID of {square['gm_id1']:.1f} S/A, which the square law "
        f"reaches at an overdrive of {2 / square['gm_id1'] * 1e3:.0f} mV.{needed} In ngspice the drawn pair sits at "
        f"VSG1 = {simulated['vsg1'] * 1e3:.0f} mV, {abs(simulated['vsg1'] - vt1) * 1e3:.0f} mV {side} VT, at "
        f"{simulated['gm_id1']:.1f} S/A. gm1 then comes out at {simulated['gm1'] / square['gm1']:.0%} of the square "
        f"law's, and GB at {simulated['gb_hz'] / 1e6:.3f} MHz against the target {table['gb_hz'] / 1e6:.3f} MHz. "
        f"The table sizing meets the target with a pair {ratio_of(cut['table_sizes']['pair']) / ratio_of(cut['sizes']['pair']):.0f} "
        f"times as wide at {table['i5'] / square['i5']:.2f} times the tail current, at {reference['gm_id1']:.1f} S/A.")

    # headroom of the tail and the pair
    def saturated(figures):
        return figures["vsd5"] > figures["vdsat5"] and figures["vsd1"] > figures["vdsat1"]

    state = "both stay in saturation" if saturated(simulated) else "do not both stay in saturation"
    paragraphs.append(
        f"Step 5 shares out the supply from the square-law VSG1 = VT1 + sqrt(I5 / (K'1 S1)) = {square['vsg1'] * 1e3:.0f} mV. "
        f"With the input at {cut['vcm'] * 1e3:.0f} mV this leaves the tail VSD5 = {cut['vsd5'] * 1e3:.0f} mV, so S5 comes "
        f"out at {_ratio(cut['rules']['s5'])} against {_ratio(ratio_of(cut['table_sizes']['tail']))} in the table sizing, "
        f"and S7 and S8 follow it. Step 3 sets the pair at the edge of saturation, which gives the mirror an overdrive of "
        f"{cut['vcm'] + vt1 - fit['mirror']['vt']:.3f} V, so S3 comes out at {_ratio(cut['rules']['s3'])} against "
        f"{_ratio(ratio_of(cut['table_sizes']['mirror']))}. In ngspice the square-law "
        f"sizes give VSD5 = {simulated['vsd5'] * 1e3:.0f} mV against VDSsat5 = {simulated['vdsat5'] * 1e3:.0f} mV and "
        f"VSD1 = {simulated['vsd1'] * 1e3:.0f} mV against VDSsat1 = {simulated['vdsat1'] * 1e3:.0f} mV, so tail and "
        f"pair {state} at tt. "
        f"The table-driven sizes give {reference['vsd5'] * 1e3:.0f} against {reference['vdsat5'] * 1e3:.0f} mV and "
        f"{reference['vsd1'] * 1e3:.0f} against {reference['vdsat1'] * 1e3:.0f} mV.")

    # second stage, gain and supply current
    vdsat6, vcm = square["vdsat6"], cut["vcm"]
    region = (f"more than the {vcm * 1e3:.0f} mV its drain has at the output's common mode. M6 is therefore in triode "
              "by the square law's own measure" if vdsat6 > vcm else
              f"{(vcm - vdsat6) * 1e3:.0f} mV below the {vcm * 1e3:.0f} mV its drain has at the output's common mode")
    gain_limit, current_limit = rows["gain"]["min"], rows["supply_current"]["max"]
    second_gain, reference_second = simulated["gain_db"] - simulated["a1_db"], reference["gain_db"] - reference["a1_db"]
    paragraphs.append(
        f"Step 6 mirrors VGS4 onto M6, so M6 takes the mirror's overdrive of {vdsat6 * 1e3:.0f} mV, {region}. "
        f"ngspice gives the second stage {second_gain:.1f} dB against {reference_second:.1f} dB in the table sizing, "
        f"and the whole amplifier {simulated['gain_db']:.1f} dB against the limit of {gain_limit:g} dB. "
        f"gm6 = {square['gm6'] * 1e6:.0f} uS costs I6 = {square['i7'] * 1e6:.1f} uA, against "
        f"{table['i7'] * 1e6:.1f} uA in the table sizing, and the supply current is {simulated['idd'] * 1e6:.1f} uA "
        f"in ngspice against the limit of {current_limit * 1e6:g} uA. The phase margin is {simulated['pm_deg']:.1f} deg "
        f"on the square-law sizes and {reference['pm_deg']:.1f} deg on the table-driven ones.")
    return [line for paragraph in paragraphs for line in (paragraph, "")]


def write(kit="sky130", build="build", out=None, description="designs/chopamp.toml", root="."):
    """Run the first cut and both ngspice checks at tt, then write the page."""
    out = out or f"docs/sizing_{kit}.md"
    cut = run(kit, build, description, root)
    cut["limits_rows"] = limit_rows(Path(root) / cut["spec"]["limits"])
    text = document(cut, out, build)
    target = Path(out) if Path(out).is_absolute() else Path(root) / out
    files.write_text(target, text)
    return target, cut


def limit_rows(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise SquareLawError(f"{path}: no readable limits file: {error}") from None
    rows = {row.get("name"): row for row in data.get("spec", [])}
    for name, key in (("gain", "min"), ("supply_current", "max")):
        if not isinstance(rows.get(name, {}).get(key), (int, float)):
            raise SquareLawError(f"{path}: no {name} row with a {key}")
    return rows
