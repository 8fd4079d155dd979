# Operating-point check

import math
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kits, spice
from . import charge, residual, steps


class OpCheckError(ValueError):
    pass


WORKERS = 2


def corners(limits_path):
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except FileNotFoundError:
        raise OpCheckError(f"{limits_path}: no limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise OpCheckError(f"{limits_path}: not a readable limits file: {error}") from None
    found = limits.get("corner", [])
    if not any(corner.get("name") == "tt" for corner in found):
        raise OpCheckError(f"{limits_path}: no tt corner")
    return found


def typical_corner(limits_path):
    return next(corner for corner in corners(limits_path) if corner["name"] == "tt")


UPPER = residual.UPPER_SUFFIX

# figures probed on the upper device of a stack, besides its drain capacitances
UPPER_PROBES = ["gm", "gds", "gmb", "cgg", "cdg", "vdsat"]

# figures the lower device of a stack needs for the stack's gm and gds and its own headroom
LOWER_PROBES = ["gm", "gds", "vdsat"]

# device of each role whose headroom the op check reads, with the node at the stack's source
ROLE_DEVICES = {"pair": ("m1", "s1"), "mirror": ("m3", "0"), "bias": ("m8", "vdd"), "tail": ("m5", "vdd"),
                "load": ("m7", "vdd"), "second": ("m6", "0")}

# drain capacitances: intrinsic, junction and overlap
DRAIN = ["cdd", "capbd", "cgdo"]


def _well(sizes):
    try:
        return steps.well(sizes)
    except steps.MillerError as error:
        raise OpCheckError(str(error)) from None


def has_upper(sizes, role):
    return steps.UPPER.get(role) in sizes


def probes(spec, module):
    """Each probed device as (name, model, figures) in the deck's order; a stack's upper device follows its lower one.

    Figures that the kit's models do not print are left out.
    """
    sizes = spec["sizes"]
    nmos, pmos, pair = spec["nmos"], spec["pmos"], spec["pair"]
    devices = [("m1", "pair", pair, ["gm", "gds", "vdsat", "cgg", "cdg"] + DRAIN),
             ("m1h", "pair", pair, ["gm", "gds"] + DRAIN),
             ("m3", "mirror", nmos, ["gm", "gds", "vdsat", "cgg", "cdg"] + DRAIN),
             ("m5", "tail", pmos, ["id", "vdsat", "gm"]), ("m6", "second", nmos, ["gm", "gds", "id", "cgg", "cdg"]),
             ("m7", "load", pmos, ["id", "gds", "gm"]), ("m8", "bias", pmos, ["id"]),
             ("mson", None, nmos, ["vth", "cgg"] + DRAIN), ("msop", None, pmos, ["cgg"] + DRAIN),
             ("msin", None, nmos, ["vth", "qd", "qs"]), ("msip", None, pmos, ["qd", "qs"])]
    found = []
    for name, role, model, figures in devices:
        figures = [figure for figure in figures if residual.vector(module, name, model, figure)]
        if not has_upper(sizes, role):
            found.append((name, model, figures))
            continue
        found.append((name, model, figures + [figure for figure in LOWER_PROBES if figure not in figures]))
        found.append((name + UPPER, model, UPPER_PROBES + DRAIN))
    return found


def lower_drops(spec):
    """Name and expression of the lower device's VDS of each composite role, from its source to the node above it."""
    found = []
    for role, (device, source) in ROLE_DEVICES.items():
        if has_upper(spec["sizes"], role):
            inner = f"v(x_{device})"
            found.append((f"{device}_vds", f"abs({inner})" if source == "0" else f"abs(v({source}) - {inner})"))
    return found


def printed(spec, module):
    """Every name the deck prints."""
    found = [f"{name}_{figure}" for name, _, figures in probes(spec, module) for figure in figures]
    found += [name for name, _ in lower_drops(spec)]
    return found + ["vsg1", "vgs3", "rz", "ron_out", "ron_in", "vgs3_at_half_i5", "vgs6_at_i7", "cc"]


def _capacitor(module, corner, model, size):
    """Lines of the Miller capacitor, with its library where the kit's corner library leaves it out."""
    pieces = size.get("mult", 1)
    if module.NAME in residual.SIGNED_OFF_KITS:
        return [f"xcc ct 0 {model} W={size['w']:g} L={size['l']:g} MF={pieces} m={pieces}"]

    # SG13G2 keeps its capacitors in cornerCAP.lib beside the MOS library that corner_lib loads
    library = os.path.join(os.path.dirname(module.model_library()), "cornerCAP.lib")
    return [f".lib {library} cap_{corner.get('cap', 'typ')}",
            f"xcc ct 0 {model} w={size['w']:g}u l={size['l']:g}u m={pieces}"]


def _balance(module, vdd):
    """The loop that holds M6's drain at the output's level by its gate.

    Clamp it to the supply outside the signed-off kits: with the gate current of PSP it settles on a
    false root, M7's current leaving through the gate with the gate kilovolts below vss.
    """
    if module.NAME in residual.SIGNED_OFF_KITS:
        return "e6t g6t 0 d6 cm 1e4"
    return f"bg6t g6t 0 v = max(0, min({vdd}, 1e4 * (v(d6) - v(cm))))"


def deck(spec, corner, module):
    """One deck that biases each chosen device alone at its operating point.

    A composite role's device is its stack: the lower device under xNAME, the upper one under
    xNAMEu and the node between them x_NAME. Every upper device has its lower one's body.
    """
    sizes, params = spec["sizes"], corner["params"]
    nmos, pmos, pair, mim = spec["nmos"], spec["pmos"], spec["pair"], spec["mim"]
    vdd, vcm, iref = corner["vdd"], corner["vdd"] * params["vcm_ratio"], spec["iref"]
    half = iref * _ratio(sizes["tail"], sizes["bias"]) / 2
    to_vdd = _well(sizes) == "vdd"

    def mos(role, name, d, g, s, b, model, size=None):
        size = size or sizes[role]
        if not has_upper(sizes, role):
            return [residual.instance(module, name, d, g, s, b, model, size)]
        inner = f"x_{name}"
        return [residual.instance(module, name, inner, g, s, b, model, size),
                residual.instance(module, name + UPPER, d, g, inner, b, model, sizes[steps.UPPER[role]])]

    lines = [
        "* first-cut operating points",
        module.corner_lib(corner["process"]),
        f".temp {corner['temp']}",
        f"vdd vdd 0 {vdd}",
        f"vcm cm 0 {vcm}",

        # bias diode and its mirrors
        f"iref nb 0 {iref}",
        *mos("bias", "m8", "nb", "nb", "vdd", "vdd", pmos),
        "e5 t5 0 s1 0 1",
        "vm5 d5 t5 0",
        *mos("tail", "m5", "d5", "nb", "vdd", "vdd", pmos),
        "vm7 d7 cm 0",
        *mos("load", "m7", "d7", "nb", "vdd", "vdd", pmos),

        # pair at half the tail current, drain at the mirror diode; the halved pair halves the lower device only
        f"i1 0 s1 {half}",
        "e1 d1 0 g3 0 1",
        *mos("pair", "m1", "d1", "cm", "s1", "vdd" if to_vdd else "s1", pair),
        f"i1h 0 s1h {half}",
        *mos("pair", "m1h", "d1", "cm", "s1h", "vdd" if to_vdd else "s1h", pair, dict(sizes["pair"], w=sizes["pair"]["w"] / 2)),

        # mirror diode and the second stage at its gate voltage
        f"i3 vdd g3 {half}",
        *mos("mirror", "m3", "g3", "g3", "0", "0", nmos),
        "e6 g6 0 g3 0 1",
        *mos("second", "m6", "cm", "g6", "0", "0", nmos),

        # mirror diode at half the tail current M5 delivers
        "f3 vdd g3t vm5 0.5",
        *mos("mirror", "m3t", "g3t", "g3t", "0", "0", nmos),

        # second stage at the current M7 delivers, drain held at the output's level by its gate
        "f6 vdd d6 vm7 1",
        _balance(module, vdd),
        *mos("second", "m6t", "d6", "g6t", "0", "0", nmos),

        # nulling resistor and a closed output switch, 1 mV across each
        "er rs 0 cm 0 1",
        "vr rs rd 1m",
        *mos("nulling", "mr", "rd", "vdd", "rs", "0", nmos),
        "vso ss sd 1m",
        "eso ss 0 g3 0 1",
        *mos("switch_out_n", "mson", "sd", "vdd", "ss", "0", nmos),
        *mos("switch_out_p", "msop", "sd", "0", "ss", "vdd", pmos),
        "vsi si sj 1m",
        "esi si 0 cm 0 1",
        *mos("switch_in_n", "msin", "sj", "vdd", "si", "0", nmos),
        *mos("switch_in_p", "msip", "sj", "0", "si", "vdd", pmos),

        # Miller capacitor, read at 1 MHz
        *_capacitor(module, corner, mim, sizes["miller"]),
        "vcc ct 0 dc 0 ac 1",
        ".control",
        "op",
    ]
    for device, model, names in probes(spec, module):
        for name in names:
            lines.append(f"let {device}_{name} = {residual.vector(module, device, model, name)}")
            lines.append(f"print {device}_{name}")
    for name, expression in lower_drops(spec):
        lines += [f"let {name} = {expression}", f"print {name}"]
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


def _limit(op, device, number):
    """Saturation limit of a role as (label, V): its VDSsat, or for a stack the node between its devices plus the upper one's VDSsat."""
    if not residual.composite(op, device):
        return f"VDSsat{number}", abs(op[f"{device}_vdsat"])
    try:
        return f"VX{number} + VDSsat{number}u", residual.figure(op, f"{device}_vds") + abs(residual.figure(op, f"{device}{UPPER}_vdsat"))
    except residual.ResidualError as error:
        raise OpCheckError(f"the operating-point run: {error}") from None


def calculate(spec, corner, op, slew_rate):
    """The six steps and the predictions from the operating points; a composite role counts as its stack."""
    params, vdd = corner["params"], corner["vdd"]
    vcm, cload = vdd * params["vcm_ratio"], params["cload"]
    cc = op["cc"]
    i5, i7, iref = abs(op["m5_id"]), abs(op["m7_id"]), spec["iref"]

    # stack figures: gm and gds of both devices, the gate of both, the drain of the upper one
    try:
        gm1, gm3, gm6 = (residual.stacked(op, device, "gm") for device in ("m1", "m3", "m6"))
        gds1, gds3, gds6, gds7 = (residual.stacked(op, device, "gds") for device in ("m1", "m3", "m6", "m7"))
        cgg1, cgg3, cgg6 = (residual.gate_capacitance(op, device) for device in ("m1", "m3", "m6"))
        cdg1, cdg3, cdg6 = (abs(residual.figure(op, f"{residual.drain_device(op, device)}_cdg")) for device in ("m1", "m3", "m6"))
        c_drain = residual.node_capacitance(op)
    except residual.ResidualError as error:
        raise OpCheckError(f"the operating-point run: {error}") from None

    # first stage and second stage gains
    a1 = gm1 / (gds1 + gds3)
    a2 = gm6 / (gds6 + gds7)

    # poles and the zero, C1 counted as cgg6, with the mirror's pole and zero and the switch into o1
    c1 = cgg6
    rz = op["rz"]
    c_gate = 2 * cgg3 + op["mson_cgg"] + op["msop_cgg"]
    mirror = (gm3, c_drain, c_gate, op["ron_out"])
    inputs = (params["rbridge"] / 2 + op["ron_in"], cgg1)
    stage = (gds1 + gds3, gds6 + gds7, 0.0, 0.0, cdg1, cdg3, cdg6)
    gb, p2, phase, ugf = steps.phase_margin(gm1, gm6, c1, cc, cload, rz, mirror, (op["ron_out"], c_drain), inputs, stage)

    # headroom of the pair and the tail against their devices' or stacks' saturation limits
    vsd1, vsd5 = vcm + op["vsg1"] - op["vgs3"], vdd - vcm - op["vsg1"]
    (label1, limit1), (label5, limit5) = _limit(op, "m1", 1), _limit(op, "m5", 5)

    checks = [
        ("1", "Miller capacitor", f"Cc = {cc * 1e12:.3g} pF = {cc / cload:.2f} CL", cc / cload >= 0.22),
        ("2", "tail current from the slew rate", f"SR Cc = {slew_rate * cc * 1e6:.3g} uA, I5 = {i5 * 1e6:.3g} uA", i5 >= slew_rate * cc * 0.95),
        ("3", "mirror from the input common mode", f"VSD1 = vcm + VSG1 - VGS3 = {vsd1:.3f} V, {label1} = {limit1:.3f} V",
         vsd1 > limit1),
        ("4", "pair from gm1 = GB Cc", f"gm1 = {gm1 * 1e6:.3g} uS, GB = {gb / 1e6:.3g} MHz, A1 = {20 * math.log10(a1):.1f} dB", True),
        ("5", "tail from the upper common-mode limit", f"VSD5 = vdd - vcm - VSG1 = {vsd5:.3f} V, {label5} = {limit5:.3f} V",
         vsd5 > limit5),
        ("6", "second stage for the non-dominant pole", f"gm6 = {gm6 * 1e6:.3g} uS against 2.2 gm1 CL/Cc = {2.2 * gm1 * cload / cc * 1e6:.3g} uS, "
         f"Rz = {rz / 1e3:.3g} kOhm against 1/gm6 = {1 / gm6 / 1e3:.3g} kOhm, I6 = {abs(op['m6_id']) * 1e6:.3g} uA, I7 = {i7 * 1e6:.3g} uA",
         gm6 >= 2.2 * gm1 * cload / cc),
    ]
    figures = {
        "cc": cc, "i5": i5, "vsg1": op["vsg1"], "vgs3": op["vgs3"], "gm1": gm1, "gm6": gm6,
        "gb_hz": gb, "ugf_hz": ugf, "p2_hz": p2, "rz": rz, "a1_db": 20 * math.log10(a1), "ron_in": op["ron_in"], "ron_out": op["ron_out"],
        "gain_db": 20 * math.log10(a1 * a2), "pm_deg": phase, "idd": iref + i5 + i7,
    }
    return checks, figures


def operating_points(spec, corner, build):
    module = kits.load(spec["kit"])
    folder = Path(build) / spec["kit"] / "opcheck" / corner["name"]
    op = spice.run(deck(spec, corner, module), module.spiceinit(), folder)
    missing = [name for name in printed(spec, module) if name not in op]
    if missing:
        raise OpCheckError(f"the operating-point run printed no {', '.join(missing)}; see {folder}/run.log")

    # refuse a balance loop that settled outside the supply
    if not 0 < op["vgs6_at_i7"] < corner["vdd"]:
        raise OpCheckError(f"the operating-point run held M6's drain with its gate at {op['vgs6_at_i7']:.4g} V, outside the supply; "
                            f"see {folder}/run.log")
    return op


def headroom(corner, op):
    """Tail and pair headroom at one corner: (VSD5, its VDSsat, VSD1, its VDSsat), a stack's limit in place of VDSsat."""
    vdd = corner["vdd"]
    vcm = vdd * corner["params"]["vcm_ratio"]
    return vdd - vcm - op["vsg1"], _limit(op, "m5", 5)[1], vcm + op["vsg1"] - op["vgs3"], _limit(op, "m1", 1)[1]


def lower_headroom(op):
    """VDS and VDSsat of the lower device of each composite role at one corner."""
    return {role: {"vds": op[f"{device}_vds"], "vdsat": abs(op[f"{device}_vdsat"])}
            for role, (device, _) in ROLE_DEVICES.items() if residual.composite(op, device)}


def run(spec, build="build"):
    # the injection term reads both devices of an input gate
    if "switch_in_p" not in spec["sizes"]:
        raise OpCheckError("the operating-point check takes input switches of transmission gates, and the sizing "
                           "has no switch_in_p")
    every = corners(spec["limits"])
    corner = typical_corner(spec["limits"])

    # measure the input switches' charge by transient where the kit's models print none
    in_models = residual.prints_charge(kits.load(spec["kit"]), spec)

    # share the workers with the mismatch run at tt
    with ThreadPoolExecutor(WORKERS) as pool:
        mismatch = pool.submit(residual.spreads, spec, corner, build, in_models)
        measured = None if in_models else pool.submit(charge.measure, spec, corner, build)
        ops = list(pool.map(lambda each: operating_points(spec, each, build), every))
        try:
            mismatch = mismatch.result()
        except residual.ResidualError as error:
            raise OpCheckError(f"mismatch run: {error}") from None
        if measured:
            try:
                found = measured.result()
            except residual.ResidualError as error:
                raise OpCheckError(f"charge run: {error}") from None
            mismatch.update(switch_charge=found["switch_charge"], charge_runs=found["charge_runs"])

    typical = next(op for each, op in zip(every, ops) if each["name"] == "tt")
    checks, figures = calculate(spec, corner, typical, spec["slew_rate"])
    figures["headroom"] = {}
    for each, op in zip(every, ops):
        room = dict(zip(("vsd5", "vdsat5", "vsd1", "vdsat1"), headroom(each, op)))
        lower = lower_headroom(op)
        if lower:
            room["lower"] = lower
        figures["headroom"][each["name"]] = room

    # predict the offset row as built and with the pair halved
    try:
        figures.update(residual.predict(spec, corner, typical, mismatch))
    except residual.ResidualError as error:
        raise OpCheckError(f"offset prediction: {error}") from None
    figures["mismatch"] = mismatch
    return checks, figures


def report(spec, checks, figures):
    lines = [f"## Operating-point check, {spec['kit']}, tt", "",
             "Generated by `ken-sizer size` from direct ngspice operating points of the chosen devices, after the sizer.", "",
             "| Step | Rule | Figures | Holds |", "|---|---|---|---|"]
    lines += [f"| {step} | {rule} | {text} | {'yes' if holds else 'no'} |" for step, rule, text, holds in checks]
    lines += ["", "| Prediction | Value |", "|---|---|",
              f"| gain_db | {figures['gain_db']:.1f} |", f"| pm_deg | {figures['pm_deg']:.1f} |",
              f"| idd | {figures['idd'] * 1e6:.2f} uA |", ""]
    lines += ["Headroom of the tail and the pair at each locked corner, from direct operating points:", "",
              "| Corner | VSD5 (V) | VDSsat5 (V) | Tail margin (V) | VSD1 (V) | VDSsat1 (V) |", "|---|---|---|---|---|---|"]
    for name, room in figures["headroom"].items():
        lines.append(f"| {name} | {room['vsd5']:.3f} | {room['vdsat5']:.3f} | {room['vsd5'] - room['vdsat5']:+.3f} | {room['vsd1']:.3f} | {room['vdsat1']:.3f} |")

    # lower devices of the composite roles
    stacked = {name: room["lower"] for name, room in figures["headroom"].items() if room.get("lower")}
    if stacked:
        lines += ["", "Where the pair or the tail is a stack, its VDSsat column and its step hold the stack's limit VXn + VDSsatnu: "
                  "the node between its devices, from its source, plus the upper device's VDSsat. The lower device of each stack:", "",
                  "| Corner | Role | VDS (V) | VDSsat (V) | Margin (V) |", "|---|---|---|---|---|"]
        for name, lower in stacked.items():
            lines += [f"| {name} | {role} | {each['vds']:.3f} | {each['vdsat']:.3f} | {each['vds'] - each['vdsat']:+.3f} |"
                      for role, each in lower.items()]
    lines += [""] + residual.report(spec, figures)
    if "charge_runs" in figures["mismatch"]:
        lines += [""] + charge.report(spec, figures["mismatch"])
    return "\n".join(lines) + "\n"
