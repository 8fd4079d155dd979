# First-cut hand calculation

import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kits, miller, residual, spice


class FirstCutError(ValueError):
    pass


WORKERS = 2


def corners(limits_path):
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except FileNotFoundError:
        raise FirstCutError(f"{limits_path}: no limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise FirstCutError(f"{limits_path}: not a readable limits file: {error}") from None
    found = limits.get("corner", [])
    if not any(corner.get("name") == "tt" for corner in found):
        raise FirstCutError(f"{limits_path}: no tt corner")
    return found


def typical_corner(limits_path):
    return next(corner for corner in corners(limits_path) if corner["name"] == "tt")


def _mos(name, d, g, s, b, model, size):
    return f"x{name} {d} {g} {s} {b} {model} W={size['w']:g} L={size['l']:g} nf={size.get('nf', 1)}"


def deck(spec, corner, module):
    """One deck that biases each chosen device alone at its first-cut point."""
    sizes, params = spec["sizes"], corner["params"]
    nmos, pmos, pair, mim = spec["nmos"], spec["pmos"], spec["pair"], spec["mim"]
    vdd, vcm, iref = corner["vdd"], corner["vdd"] * params["vcm_ratio"], spec["iref"]
    half = iref * _ratio(sizes["tail"], sizes["bias"]) / 2
    lines = [
        "* first-cut operating points",
        module.corner_lib(corner["process"]),
        f".temp {corner['temp']}",
        f"vdd vdd 0 {vdd}",
        f"vcm cm 0 {vcm}",

        # bias diode and its mirrors
        f"iref nb 0 {iref}",
        _mos("m8", "nb", "nb", "vdd", "vdd", pmos, sizes["bias"]),
        "e5 t5 0 s1 0 1",
        "vm5 d5 t5 0",
        _mos("m5", "d5", "nb", "vdd", "vdd", pmos, sizes["tail"]),
        "vm7 d7 cm 0",
        _mos("m7", "d7", "nb", "vdd", "vdd", pmos, sizes["load"]),

        # pair at half the tail current, drain at the mirror diode
        f"i1 0 s1 {half}",
        "e1 d1 0 g3 0 1",
        _mos("m1", "d1", "cm", "s1", "s1", pair, sizes["pair"]),
        f"i1h 0 s1h {half}",
        _mos("m1h", "d1", "cm", "s1h", "s1h", pair, dict(sizes["pair"], w=sizes["pair"]["w"] / 2)),

        # mirror diode and the second stage at its gate voltage
        f"i3 vdd g3 {half}",
        _mos("m3", "g3", "g3", "0", "0", nmos, sizes["mirror"]),
        "e6 g6 0 g3 0 1",
        _mos("m6", "cm", "g6", "0", "0", nmos, sizes["second"]),

        # mirror diode at half the tail current M5 delivers
        "f3 vdd g3t vm5 0.5",
        _mos("m3t", "g3t", "g3t", "0", "0", nmos, sizes["mirror"]),

        # second stage at the current M7 delivers, drain held at the output's level by its gate
        "f6 vdd d6 vm7 1",
        "e6t g6t 0 d6 cm 1e4",
        _mos("m6t", "d6", "g6t", "0", "0", nmos, sizes["second"]),

        # nulling resistor and a closed output switch, 1 mV across each
        "er rs 0 cm 0 1",
        "vr rs rd 1m",
        _mos("mr", "rd", "vdd", "rs", "0", nmos, sizes["nulling"]),
        "vso ss sd 1m",
        "eso ss 0 g3 0 1",
        _mos("mson", "sd", "vdd", "ss", "0", nmos, sizes["switch_out_n"]),
        _mos("msop", "sd", "0", "ss", "vdd", pmos, sizes["switch_out_p"]),
        "vsi si sj 1m",
        "esi si 0 cm 0 1",
        _mos("msin", "sj", "vdd", "si", "0", nmos, sizes["switch_in_n"]),
        _mos("msip", "sj", "0", "si", "vdd", pmos, sizes["switch_in_p"]),

        # Miller capacitor, read at 1 MHz
        f"xcc ct 0 {mim} W={sizes['miller']['w']:g} L={sizes['miller']['l']:g} MF={sizes['miller'].get('mult', 1)} m={sizes['miller'].get('mult', 1)}",
        "vcc ct 0 dc 0 ac 1",
        ".control",
        "op",
    ]
    drain = ["cdd", "capbd", "cgdo"]
    probes = {"m1": (pair, ["gm", "gds", "vdsat", "cgg", "cdg"] + drain), "m1h": (pair, ["gm", "gds"] + drain),
              "m3": (nmos, ["gm", "gds", "vdsat", "cgg", "cdg"] + drain),
              "m5": (pmos, ["id", "vdsat", "gm"]), "m6": (nmos, ["gm", "gds", "id", "cgg", "cdg"]),
              "m7": (pmos, ["id", "gds", "gm"]), "m8": (pmos, ["id"]),
              "mson": (nmos, ["vth", "cgg"] + drain), "msop": (pmos, ["cgg"] + drain),
              "msin": (nmos, ["vth", "qd", "qs"]), "msip": (pmos, ["qd", "qs"])}
    for device, (model, names) in probes.items():
        for name in names:
            lines.append(f"let {device}_{name} = @m.x{device}.m{model}[{name}]")
            lines.append(f"print {device}_{name}")
    lines += [
        "let vsg1 = v(s1) - v(cm)",
        "let vgs3 = v(g3)",
        "let rz = 1m / abs(i(vr))",
        "let ron_out = 1m / abs(i(vso))",
        "let ron_in = 1m / abs(i(vsi))",
        "let vgs3_at_half_i5 = v(g3t)",
        "let vgs6_at_i7 = v(g6t)",
        "print vsg1 vgs3 rz ron_out ron_in vgs3_at_half_i5 vgs6_at_i7",
        "ac lin 1 1e6 1e6",
        "let cc = mag(i(vcc)) / (2 * pi * 1e6)",
        "print cc",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _ratio(one, other):
    return (one["w"] / one["l"]) / (other["w"] / other["l"])


def calculate(spec, corner, op, slew_rate):
    """The six steps and the predictions from the operating points."""
    params, vdd = corner["params"], corner["vdd"]
    vcm, cload = vdd * params["vcm_ratio"], params["cload"]
    cc, gm1, gm6 = op["cc"], op["m1_gm"], op["m6_gm"]
    i5, i7, iref = abs(op["m5_id"]), abs(op["m7_id"]), spec["iref"]

    # first stage and second stage gains
    a1 = gm1 / (op["m1_gds"] + op["m3_gds"])
    a2 = gm6 / (op["m6_gds"] + op["m7_gds"])

    # poles and the zero, C1 counted as cgg6, with the mirror's pole and zero and the switch into o1
    c1 = op["m6_cgg"]
    rz = op["rz"]
    c_drain = residual.node_capacitance(op)
    c_gate = 2 * op["m3_cgg"] + op["mson_cgg"] + op["msop_cgg"]
    mirror = (op["m3_gm"], c_drain, c_gate, op["ron_out"])
    inputs = (params["rbridge"] / 2 + op["ron_in"], op["m1_cgg"])
    stage = (op["m1_gds"] + op["m3_gds"], op["m6_gds"] + op["m7_gds"], 0.0, 0.0,
             abs(op["m1_cdg"]), abs(op["m3_cdg"]), abs(op["m6_cdg"]))
    gb, p2, phase, ugf = miller.phase_margin(gm1, gm6, c1, cc, cload, rz, mirror, (op["ron_out"], c_drain), inputs, stage)

    steps = [
        ("1", "Miller capacitor", f"Cc = {cc * 1e12:.3g} pF = {cc / cload:.2f} CL", cc / cload >= 0.22),
        ("2", "tail current from the slew rate", f"SR Cc = {slew_rate * cc * 1e6:.3g} uA, I5 = {i5 * 1e6:.3g} uA", i5 >= slew_rate * cc * 0.95),
        ("3", "mirror from the input common mode", f"VSD1 = vcm + VSG1 - VGS3 = {vcm + op['vsg1'] - op['vgs3']:.3f} V, VDSsat1 = {abs(op['m1_vdsat']):.3f} V",
         vcm + op["vsg1"] - op["vgs3"] > abs(op["m1_vdsat"])),
        ("4", "pair from gm1 = GB Cc", f"gm1 = {gm1 * 1e6:.3g} uS, GB = {gb / 1e6:.3g} MHz, A1 = {20 * math.log10(a1):.1f} dB", True),
        ("5", "tail from the upper common-mode limit", f"VSD5 = vdd - vcm - VSG1 = {vdd - vcm - op['vsg1']:.3f} V, VDSsat5 = {abs(op['m5_vdsat']):.3f} V",
         vdd - vcm - op["vsg1"] > abs(op["m5_vdsat"])),
        ("6", "second stage for the non-dominant pole", f"gm6 = {gm6 * 1e6:.3g} uS against 2.2 gm1 CL/Cc = {2.2 * gm1 * cload / cc * 1e6:.3g} uS, "
         f"Rz = {rz / 1e3:.3g} kOhm against 1/gm6 = {1 / gm6 / 1e3:.3g} kOhm, I6 = {abs(op['m6_id']) * 1e6:.3g} uA, I7 = {i7 * 1e6:.3g} uA",
         gm6 >= 2.2 * gm1 * cload / cc),
    ]
    figures = {
        "cc": cc, "i5": i5, "vsg1": op["vsg1"], "vgs3": op["vgs3"], "gm1": gm1, "gm6": gm6,
        "gb_hz": gb, "ugf_hz": ugf, "p2_hz": p2, "rz": rz, "a1_db": 20 * math.log10(a1), "ron_in": op["ron_in"], "ron_out": op["ron_out"],
        "gain_db": 20 * math.log10(a1 * a2), "pm_deg": phase, "idd": iref + i5 + i7,
    }
    return steps, figures


def operating_points(spec, corner, build):
    module = kits.load(spec["kit"])
    folder = Path(build) / spec["kit"] / "firstcut" / corner["name"]
    op = spice.run(deck(spec, corner, module), module.spiceinit(), folder)
    missing = [name for name in ("cc", "m1_gm", "m5_vdsat", "m6_gm", "vsg1", "vgs3", "rz") if name not in op]
    if missing:
        raise FirstCutError(f"the first-cut run printed no {', '.join(missing)}; see {folder}/run.log")
    return op


def headroom(corner, op):
    """Tail and pair headroom at one corner: (VSD5, its VDSsat, VSD1, its VDSsat)."""
    vdd = corner["vdd"]
    vcm = vdd * corner["params"]["vcm_ratio"]
    return vdd - vcm - op["vsg1"], abs(op["m5_vdsat"]), vcm + op["vsg1"] - op["vgs3"], abs(op["m1_vdsat"])


def run(spec, build="build"):
    every = corners(spec["limits"])
    corner = typical_corner(spec["limits"])

    # share the workers with the mismatch run at tt
    with ThreadPoolExecutor(WORKERS) as pool:
        mismatch = pool.submit(residual.spreads, spec, corner, build)
        ops = list(pool.map(lambda each: operating_points(spec, each, build), every))
        mismatch = mismatch.result()

    typical = next(op for each, op in zip(every, ops) if each["name"] == "tt")
    steps, figures = calculate(spec, corner, typical, spec["slew_rate"])
    figures["headroom"] = {each["name"]: dict(zip(("vsd5", "vdsat5", "vsd1", "vdsat1"), headroom(each, op)))
                           for each, op in zip(every, ops)}

    # predict the offset row as built and with the pair halved
    try:
        figures.update(residual.predict(spec, corner, typical, mismatch))
    except residual.ResidualError as error:
        raise FirstCutError(f"offset prediction: {error}") from None
    figures["mismatch"] = mismatch
    return steps, figures


def report(spec, steps, figures):
    lines = [f"## Operating-point check, {spec['kit']}, tt", "",
             "Generated by `ken-sizer size` from direct ngspice operating points of the chosen devices, after the sizer.", "",
             "| Step | Rule | Figures | Holds |", "|---|---|---|---|"]
    lines += [f"| {step} | {rule} | {text} | {'yes' if holds else 'no'} |" for step, rule, text, holds in steps]
    lines += ["", "| Prediction | Value |", "|---|---|",
              f"| gain_db | {figures['gain_db']:.1f} |", f"| pm_deg | {figures['pm_deg']:.1f} |",
              f"| idd | {figures['idd'] * 1e6:.2f} uA |", ""]
    lines += ["Headroom of the tail and the pair at each locked corner, from direct operating points:", "",
              "| Corner | VSD5 (V) | VDSsat5 (V) | Tail margin (V) | VSD1 (V) | VDSsat1 (V) |", "|---|---|---|---|---|---|"]
    for name, room in figures["headroom"].items():
        lines.append(f"| {name} | {room['vsd5']:.3f} | {room['vdsat5']:.3f} | {room['vsd5'] - room['vdsat5']:+.3f} | {room['vsd1']:.3f} | {room['vdsat1']:.3f} |")
    lines += [""] + residual.report(spec, figures)
    return "\n".join(lines) + "\n"
