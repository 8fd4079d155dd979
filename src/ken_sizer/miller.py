# Miller sizing from the tables

import cmath
import itertools
import json
import math
import time
import tomllib
from pathlib import Path

from . import kits, lookup
from .design import GAIN_RESISTOR
from .tables import corners as corner_list
from .tables import mismatch
from .tables.store import TableError

BOLTZMANN = 1.380649e-23

# search space; widths are whole fingers of the kit's table finger
PAIR_LENGTHS = [0.5, 0.75, 1.0, 1.5]
PAIR_FINGERS = [16, 32, 48, 64]
MIRROR_LENGTHS = [4.0, 8.0]
MIRROR_FINGERS = [1, 2]
BIAS_FINGERS = 4
BIAS_LENGTH = 2.0
TAIL_RATIOS = [2, 3]
LOAD_RATIOS = [6, 8]
MILLER_PIECES = [2, 3, 4]

# margins of the inequalities, beyond the specification's limits
HEADROOM_MARGIN = 0.0       # V, VSD above VDSsat of the pair and the tail
PHASE_MARGIN_RESERVE = 10.0  # deg above the limit, for the switch resistances and extraction
GAIN_RESERVE = 6.0          # dB above the limit
OFFSET_SHARE = 0.6          # share of the offset limit that the second-stage and duty-cycle terms may take

# The tables put o1 30.1 mV from the mirror gate at sf and -40 C where the first cut's extracted
# netlist showed 36.8 mV, so each corner's o1 shift is taken 1.3 times as large.
O1_FACTOR = 1.3
SLEW_SHARE = 1.0

# A swapped node must settle within half a chop period to this many time constants.
SETTLE_CONSTANTS = 10

# The noise tables hold B at 1 kHz, and SKY130's NMOS flicker falls only as 1/f^0.84, so the mirror's
# flicker at fchop is under-read; the noise prediction must stay below 85 % of the limit.
NOISE_SHARE = 0.85
POLE_FACTOR = 2.2


class MillerError(ValueError):
    """No sizing; nearest holds the candidate that passed the most corners, with its figures, where one did."""

    def __init__(self, message, nearest=None):
        super().__init__(message)
        self.nearest = nearest


def _limits(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise MillerError(f"{path}: no readable limits file: {error}") from None
    rows = {row.get("name"): row for row in data.get("spec", [])}
    for name in ("gain", "phase_margin", "supply_current", "noise", "offset"):
        if name not in rows:
            raise MillerError(f"{path}: no {name} row")
    typical = next((corner for corner in data.get("corner", []) if corner.get("name") == "tt"), None)
    if typical is None:
        raise MillerError(f"{path}: no tt corner")
    return rows, typical


def _solve(function, low, high, count=60):
    """Root of a function that falls from positive at low to negative at high."""
    f_low, f_high = function(low), function(high)
    if f_low < 0 or f_high > 0:
        return None
    for _ in range(count):
        middle = (low + high) / 2
        if function(middle) > 0:
            low = middle
        else:
            high = middle
        if high - low < 1e-5:
            break
    return (low + high) / 2


class Corner:
    """The tables of both devices at one corner, with the conditions of the specification."""

    def __init__(self, kit, models, corner, conditions, build):
        self.name = corner["name"]
        self.corner = corner
        self.kit = kits.load(kit)
        self.pmos = lookup.Device(kit, models["pmos"], corner["name"], build)
        self.nmos = lookup.Device(kit, models["nmos"], corner["name"], build)
        self.switches = lookup.Switch(kit, models, corner["name"], build)
        self.vdd = corner["vdd"]
        self.temperature = corner["temp"] + 273.15
        self.conditions = conditions
        self.cap = corner.get("cap", "nominal")


def capacitance(kit_module, pieces, setting):
    return pieces * kit_module.mim_capacitance(kit_module.MILLER_SIDE, kit_module.MILLER_SIDE, setting)


def evaluate(point, sizes, iref, mismatch_headers):
    """Operating point and predictions of one candidate with its switches at one corner, from the tables alone."""
    found = amplifier(point, sizes, iref, mismatch_headers)
    found.update(switched(point, found, sizes))
    return found


def amplifier(point, sizes, iref, mismatch_headers):
    """Figures of one candidate at one corner that do not depend on the switches."""
    p, n, vdd = point.pmos, point.nmos, point.vdd
    conditions = point.conditions
    vcm = vdd * conditions["vcm_ratio"]
    vout = vcm
    cload, fchop = conditions["cload"], conditions["fchop"]
    width = {role: size["w"] for role, size in sizes.items()}
    length = {role: size["l"] for role, size in sizes.items()}
    found = {"corner": point.name, "process": point.corner["process"], "temp": point.corner["temp"]}

    # bias diode and the tail at the VSD it gets
    vsg8 = p.diode_vgs(length["bias"], iref / width["bias"])

    def tail_current(node):
        return p.at("id_w", length["tail"], vgs=vsg8, vds=vdd - node) * width["tail"]

    def balance(node):
        half = tail_current(node) / 2
        vgs3 = n.diode_vgs(length["mirror"], half / width["mirror"])
        if node - vgs3 < 0.025:
            return 1.0
        vsg1 = p.vgs_at_current(length["pair"], half / width["pair"], node - vgs3)
        return vcm + vsg1 - node

    node = _solve(balance, vcm + 0.05, vdd - 0.025)
    if node is None:
        raise MillerError(f"{point.name}: no tail voltage balances the pair at vcm = {vcm:.3f} V")
    i5 = tail_current(node)
    vgs3 = n.diode_vgs(length["mirror"], i5 / 2 / width["mirror"])
    vsd1, vsd5 = node - vgs3, vdd - node
    vsg1 = node - vcm

    # second stage against the load's current
    i7 = p.at("id_w", length["load"], vgs=vsg8, vds=vdd - vout) * width["load"]
    vgs6 = n.vgs_at_current(length["second"], i7 / width["second"], vout)

    # small-signal figures
    gm1 = p.at("gm_w", length["pair"], vgs=vsg1, vds=vsd1) * width["pair"]
    gds1 = p.at("gds_w", length["pair"], vgs=vsg1, vds=vsd1) * width["pair"]
    gm3 = n.at("gm_w", length["mirror"], vgs=vgs3, vds=vgs3) * width["mirror"]
    gds3 = n.at("gds_w", length["mirror"], vgs=vgs3, vds=vgs3) * width["mirror"]
    gm5 = p.at("gm_w", length["tail"], vgs=vsg8, vds=vsd5) * width["tail"]
    gm6 = n.at("gm_w", length["second"], vgs=vgs6, vds=vout) * width["second"]
    gds6 = n.at("gds_w", length["second"], vgs=vgs6, vds=vout) * width["second"]
    gm7 = p.at("gm_w", length["load"], vgs=vsg8, vds=vdd - vout) * width["load"]
    gds7 = p.at("gds_w", length["load"], vgs=vsg8, vds=vdd - vout) * width["load"]
    cgg6 = n.at("cgg_w", length["second"], vgs=vgs6, vds=vout) * width["second"]
    cgd1 = p.at("cgd_w", length["pair"], vgs=vsg1, vds=vsd1) * width["pair"]
    cgd3 = n.at("cgd_w", length["mirror"], vgs=vgs3, vds=vgs3) * width["mirror"]
    vdsat1 = p.at("vdsat", length["pair"], vgs=vsg1, vds=vsd1)
    vdsat5 = p.at("vdsat", length["tail"], vgs=vsg8, vds=vsd5)

    # nulling device in triode at the output's level; 25 mV is the grid's least VDS
    on = n.at("id_w", length["nulling"], vgs=vdd - vout, vds=0.025, vsb=vout) * width["nulling"]
    rz = 0.025 / on

    # gains, and the Miller capacitor at the corner's cap setting and at both ends
    cc_low = capacitance(point.kit, sizes["miller"]["mult"], "low")
    cc_high = capacitance(point.kit, sizes["miller"]["mult"], "high")
    cc = capacitance(point.kit, sizes["miller"]["mult"], point.cap)
    a1, a2 = gm1 / (gds1 + gds3), gm6 / (gds6 + gds7)
    c1 = cgg6 + abs(cgd1) + abs(cgd3)
    gb = gm1 / (2 * math.pi * cc)

    # noise at fchop with the choppers held, pair and mirror of both sides
    gm_id1, gm_id3 = gm1 / (i5 / 2), gm3 / (i5 / 2)
    thermal = 4 * BOLTZMANN * point.temperature
    pair_density = thermal * p.at("gamma", length["pair"], gm_id=gm_id1) / gm1 \
        + p.at("flicker", length["pair"], gm_id=gm_id1) / (fchop * width["pair"] * length["pair"])
    mirror_density = thermal * n.at("gamma", length["mirror"], gm_id=gm_id3) / gm3 \
        + n.at("flicker", length["mirror"], gm_id=gm_id3) / (fchop * width["mirror"] * length["mirror"])
    noise = math.sqrt(2 * pair_density + 2 * (gm3 / gm1) ** 2 * mirror_density)

    # offsets: the unchopped pair and mirror, and the second stage over A1
    def single(header, role, gm_id):
        return mismatch.sigma_vgs(header, width[role], length[role], gm_id) / math.sqrt(2)

    gm8 = p.at("gm_w", length["bias"], vgs=vsg8, vds=vsg8) * width["bias"]
    gm_id5, gm_id6, gm_id7, gm_id8 = gm5 / i5, gm6 / i7, gm7 / i7, gm8 / iref
    unchopped = math.sqrt(2 * single(mismatch_headers["pmos"], "pair", gm_id1) ** 2
                          + 2 * (gm3 / gm1 * single(mismatch_headers["nmos"], "mirror", gm_id3)) ** 2)
    load_share, tail_share = gm7 / gm6, gm5 / (2 * gm3)
    o1_sigma = math.sqrt(single(mismatch_headers["nmos"], "second", gm_id6) ** 2
                         + (load_share * single(mismatch_headers["pmos"], "load", gm_id7)) ** 2
                         + ((load_share - tail_share) * single(mismatch_headers["pmos"], "bias", gm_id8)) ** 2
                         + (tail_share * single(mismatch_headers["pmos"], "tail", gm_id5)) ** 2)
    shift = vgs6 - vgs3
    mean = O1_FACTOR * shift / a1
    sigma = math.hypot(o1_sigma / a1, conditions["phase_asymmetry"] * unchopped)

    # chopping ripple at the closed-loop gain: the 3-sigma unchopped offset, integrated over each half period
    gain = conditions["closed_loop_gain"]
    loop = 1 / (2 * math.pi * gb / gain)
    ripple = 2 * gain * 3 * unchopped * math.tanh(1 / (4 * fchop * loop))
    vdsat6 = n.at("vdsat", length["second"], vgs=vgs6, vds=vout)
    vdsat7 = p.at("vdsat", length["load"], vgs=vsg8, vds=vdd - vout)
    drift = gain * max(abs(mean - 3 * sigma), abs(mean + 3 * sigma))
    swing = min(vout - drift - ripple / 2 - vdsat6, vdd - vdsat7 - (vout + drift + ripple / 2))

    found.update({
        "vsg8": vsg8, "i5": i5, "i7": i7, "vsg1": vsg1, "vgs3": vgs3, "vgs6": vgs6, "vsd1": vsd1, "vsd5": vsd5,
        "vdsat1": vdsat1, "vdsat5": vdsat5, "gm1": gm1, "gm3": gm3, "gm6": gm6, "c1": c1, "rz": rz,
        "cc": cc, "cc_low": cc_low, "cc_high": cc_high, "a1_db": 20 * math.log10(a1), "gain_db": 20 * math.log10(a1 * a2),
        "gb_hz": gb, "idd": iref + i5 + i7, "noise_amplifier": noise,
        "o1_shift": shift, "offset_mean": mean, "offset_sigma": sigma,
        "offset_low": mean - 3 * sigma, "offset_high": mean + 3 * sigma, "unchopped_sigma": unchopped,
        "ripple": ripple, "vout": vout, "swing_margin": swing, "vdsat6": vdsat6, "vdsat7": vdsat7,
        "vcm": vcm, "cload": cload, "fchop": fchop, "temperature": point.temperature,
        "cgg1": p.at("cgg_w", length["pair"], vgs=vsg1, vds=vsd1) * width["pair"],
        "cgg3": n.at("cgg_w", length["mirror"], vgs=vgs3, vds=vgs3) * width["mirror"],
        "drain_capacitance": abs(cgd1) + abs(cgd3) + point.switches.drain_capacitance("pmos", width["pair"], vdd - vsd1)
        + point.switches.drain_capacitance("nmos", width["mirror"], vgs3),
        "source_resistance": (conditions["rbridge"] / 2 + GAIN_RESISTOR) * (gain - 1) / gain,
        "bridge_resistance": conditions["rbridge"] / 2,
        "switch_mismatch": {kind: mismatch_headers[kind] for kind in ("nmos", "pmos")},
    })
    return found


def switched(point, found, sizes):
    """Switch resistances and the figures that they change: noise, phase margin and settling.

    Each swapped node carries one closed and one open switch, counted together as the gate
    capacitance of one closed gate. The drain node also holds the junctions and overlaps of the
    pair and the mirror, from the switch tables, and their intrinsic cgd. The phase margin and the
    noise that the inequalities hold are taken again with every switch's threshold 3 sigma high,
    because a least-size switch at ss and -40 C has little gate drive left.
    """
    switches = point.switches
    inputs = (sizes["switch_in_n"]["w"], sizes["switch_in_p"]["w"])
    outputs = (sizes["switch_out_n"]["w"], sizes["switch_out_p"]["w"])
    c_switch = switches.capacitance(*outputs, found["vgs3"])
    c_drain = found["drain_capacitance"] + c_switch
    c_gate = 2 * found["cgg3"] + c_switch
    c_input = found["cgg1"] + switches.capacitance(*inputs, found["vcm"])
    common = (found["gm1"], found["gm6"], found["c1"])

    def spread(widths):
        return [3 * mismatch.switch_sigma_vt(found["switch_mismatch"][kind], width)
                for kind, width in zip(("nmos", "pmos"), widths)]

    def figures(shift_in, shift_out):
        ron_in = switches.resistance(*inputs, found["vcm"], *shift_in)
        ron_diode = switches.resistance(*outputs, found["vgs3"], *shift_out)
        ron_o1 = switches.resistance(*outputs, found["vgs6"], *shift_out)

        # the two closed input switches add their thermal noise at the pair's gates
        noise = math.sqrt(found["noise_amplifier"] ** 2 + 2 * 4 * BOLTZMANN * found["temperature"] * ron_in)

        # phase margin with the input pole, the mirror's pole and zero, and the pole of the switch into o1
        extra = ((found["gm3"], c_drain, c_gate, ron_diode), (ron_o1, c_drain),
                 (found["bridge_resistance"] + ron_in, c_input))
        _, p2, phase = phase_margin(*common, found["cc"], found["cload"], found["rz"], *extra)
        phase_low = phase_margin(*common, found["cc_low"], found["cload"], found["rz"], *extra)[2]
        return ron_in, ron_diode, ron_o1, noise, p2, phase, phase_low

    ron_in, ron_diode, ron_o1, noise, p2, phase, phase_low = figures((0.0, 0.0), (0.0, 0.0))
    ron_in_3s, ron_diode_3s, _, noise_3s, _, _, phase_low_3s = figures(spread(inputs), spread(outputs))
    return {
        "ron_in": ron_in, "ron_diode": ron_diode, "ron_o1": ron_o1, "noise": noise, "p2_hz": p2,
        "pm_deg": phase, "pm_low_deg": phase_low, "half_period": 1 / (2 * found["fchop"]),
        "ron_in_3sigma": ron_in_3s, "ron_diode_3sigma": ron_diode_3s, "noise_3sigma": noise_3s,
        "pm_low_3sigma_deg": phase_low_3s,
        "settle_input": (found["source_resistance"] + ron_in_3s) * c_input,
        "settle_node": (ron_diode_3s + 1 / found["gm3"]) * (c_drain + c_gate),
    }


def phase_margin(gm1, gm6, c1, cc, cload, rz, mirror=None, switch=None, inputs=None):
    """Gain-bandwidth, second pole and phase margin with the nulling resistor's zero and pole (Hz, Hz, deg).

    mirror is (gm3, drain capacitance, gate-line capacitance, switch resistance between them) and adds the
    mirror's pole and zero; switch is (resistance, drain capacitance) of the switch into o1 and adds its pole;
    inputs is (source and switch resistance, gate capacitance) of the driven input and adds its pole.
    """
    gb = gm1 / (2 * math.pi * cc)
    p2 = gm6 * cc / (2 * math.pi * (c1 * cload + cc * (c1 + cload)))
    resistance = 1 / gm6 - rz
    zero = 1 / (2 * math.pi * cc * resistance) if abs(resistance) > 1e-12 else math.inf
    p3 = 1 / (2 * math.pi * rz * c1)
    phase = 90 - math.degrees(math.atan(gb / p2)) - math.degrees(math.atan(gb / p3))
    phase += math.degrees(math.atan(gb / abs(zero))) * (1 if zero < 0 else -1)
    omega = 2j * math.pi * gb
    if mirror:
        gm3, c_drain, c_gate, resistance = mirror
        path = gm3 / (gm3 + omega * (c_drain + c_gate) + omega ** 2 * resistance * c_drain * c_gate)
        phase += math.degrees(cmath.phase((1 + path) / 2))
    for pole in (switch, inputs):
        if pole:
            resistance, capacitance = pole
            phase -= math.degrees(math.atan(abs(omega) * resistance * capacitance))
    return gb, p2, phase


def inequalities(figures, sizes, rows, cload, slew_rate):
    """Each step's inequality at one corner as (step, text, margin, unit); a negative margin fails."""
    return amplifier_inequalities(figures, rows, cload, slew_rate) + switch_inequalities(figures, rows)


def amplifier_inequalities(figures, rows, cload, slew_rate):
    """The inequalities that the switches do not change."""
    offset_limit = min(abs(rows["offset"]["min"]), abs(rows["offset"]["max"])) * OFFSET_SHARE
    return [
        ("1", "Cc at the low cap setting >= 0.22 CL", (figures["cc_low"] - 0.22 * cload) * 1e12, "pF"),
        ("2", "I5 >= SR Cc at the high cap setting", (figures["i5"] - SLEW_SHARE * slew_rate * figures["cc_high"]) * 1e6, "uA"),
        ("3", "VSD1 = vcm + VSG1 - VGS3 >= VDSsat1", (figures["vsd1"] - figures["vdsat1"] - HEADROOM_MARGIN) * 1e3, "mV"),
        ("4", f"residual offset band within {OFFSET_SHARE:.0%} of the limit",
         (offset_limit - max(abs(figures["offset_low"]), abs(figures["offset_high"]))) * 1e6, "uV"),
        ("5", "VSD5 = vdd - vcm - VSG1 >= VDSsat5", (figures["vsd5"] - figures["vdsat5"] - HEADROOM_MARGIN) * 1e3, "mV"),
        ("6", f"gm6 >= {POLE_FACTOR} gm1 CL/Cc at the low cap setting",
         (figures["gm6"] - POLE_FACTOR * figures["gm1"] * cload / figures["cc_low"]) * 1e6, "uS"),
        ("6", f"gain >= limit + {GAIN_RESERVE:g} dB", figures["gain_db"] - rows["gain"]["min"] - GAIN_RESERVE, "dB"),
        ("6", "supply current <= limit", (rows["supply_current"]["max"] - figures["idd"]) * 1e6, "uA"),
        ("out", "3-sigma ripple and offset at the closed-loop gain inside the output swing", figures["swing_margin"] * 1e3, "mV"),
    ]


# inequalities that each kind of switch changes, by the start of their text
SWITCH_RULES = {"in": ("noise at fchop", "phase margin", "input node settles"),
                "out": ("phase margin", "swapped node settles")}


def switch_inequalities(figures, rows):
    """The inequalities that the switches change."""
    half = figures["half_period"]
    return [
        ("4", f"noise at fchop <= {NOISE_SHARE:.0%} of the limit, input switches counted 3 sigma slow",
         (NOISE_SHARE * rows["noise"]["max"] - figures["noise_3sigma"]) * 1e9, "nV/rtHz"),
        ("6", f"phase margin at the low cap setting, switches 3 sigma slow, >= limit + {PHASE_MARGIN_RESERVE:g} deg",
         figures["pm_low_3sigma_deg"] - rows["phase_margin"]["min"] - PHASE_MARGIN_RESERVE, "deg"),
        ("sw", f"input node settles: {SETTLE_CONSTANTS} (Rs + Ron) Cin <= T/2",
         (half - SETTLE_CONSTANTS * figures["settle_input"]) * 1e9, "ns"),
        ("sw", f"swapped node settles: {SETTLE_CONSTANTS} (Ron + 1/gm3) C <= T/2",
         (half - SETTLE_CONSTANTS * figures["settle_node"]) * 1e9, "ns"),
    ]


def choose_switches(module, points, figures, sizes, rows):
    """Least width of each chopper whose inequalities hold at every corner; (sizes, None) or (None, failure).

    Both devices of a gate take the same width, so their overlap charges cancel on complementary clocks.
    """
    chosen = dict(sizes)
    for kind in ("in", "out"):
        failure = None
        for width in module.SWITCH_WIDTHS:
            device = {"w": width, "l": module.SWITCH_LENGTH, "nf": 1}
            trial = dict(chosen, **{f"switch_{kind}_n": device, f"switch_{kind}_p": device})
            # hold the output switches at their widest while the inputs are chosen, since both set the phase margin
            if kind == "in":
                widest = {"w": module.SWITCH_WIDTHS[-1], "l": module.SWITCH_LENGTH, "nf": 1}
                trial.update(switch_out_n=widest, switch_out_p=widest)
            failure = None
            for point, found in zip(points, figures):
                extra = switched(point, found, trial)
                failing = [(step, rule) for step, rule, margin, _ in switch_inequalities(dict(found, **extra), rows)
                           if margin < 0 and rule.startswith(SWITCH_RULES[kind])]
                if failing:
                    failure = f"step {failing[0][0]}: {failing[0][1]} at {point.name}, {kind}put switches of {width:g} um"
                    break
            if failure is None:
                chosen = trial
                break
        if failure:
            return None, failure
    return chosen, None


def candidates(kit_module):
    finger = kit_module.FINGER_WIDTH
    space = {"pair_lengths": PAIR_LENGTHS, "pair_fingers": PAIR_FINGERS, "mirror_lengths": MIRROR_LENGTHS,
             "mirror_fingers": MIRROR_FINGERS, "tail_ratios": TAIL_RATIOS, "load_ratios": LOAD_RATIOS,
             "miller_pieces": MILLER_PIECES}
    space.update(getattr(kit_module, "SEARCH", {}))
    for pair_l, pair_nf, mirror_l, mirror_nf, tail, load, pieces in itertools.product(
            space["pair_lengths"], space["pair_fingers"], space["mirror_lengths"], space["mirror_fingers"],
            space["tail_ratios"], space["load_ratios"], space["miller_pieces"]):

        # balance: VGS6 = VGS3 when (W/L)6 / (W/L)3 = I7 / (I5 / 2) at equal lengths
        second = mirror_nf * 2 * load / tail
        if second != int(second):
            continue
        sizes = {
            "pair": {"w": pair_nf * finger, "l": pair_l, "nf": pair_nf},
            "mirror": {"w": mirror_nf * finger, "l": mirror_l, "nf": mirror_nf},
            "bias": {"w": BIAS_FINGERS * finger, "l": BIAS_LENGTH, "nf": BIAS_FINGERS},
            "tail": {"w": tail * BIAS_FINGERS * finger, "l": BIAS_LENGTH, "nf": tail * BIAS_FINGERS},
            "load": {"w": load * BIAS_FINGERS * finger, "l": BIAS_LENGTH, "nf": load * BIAS_FINGERS},
            "second": {"w": int(second) * finger, "l": mirror_l, "nf": int(second)},
            "miller": {"w": kit_module.MILLER_SIDE, "l": kit_module.MILLER_SIDE, "mult": pieces},
        }
        sizes.update(kit_module.FIXED_SIZES)
        yield sizes


def area(sizes):
    gates = sum(2 * sizes[role]["w"] * sizes[role]["l"] for role in ("pair", "mirror"))
    gates += sum(sizes[role]["w"] * sizes[role]["l"] for role in ("bias", "tail", "load", "second"))
    return gates + sizes["miller"]["w"] * sizes["miller"]["l"] * sizes["miller"]["mult"]


def size(spec, design_path, build="build", root="."):
    """The smallest Miller sizing whose every inequality holds at every corner and crossing."""
    kit = spec["kit"]
    module = kits.load(kit)
    rows, typical = _limits(Path(root) / spec["limits"])
    models = {"nmos": spec["nmos"], "pmos": spec["pmos"]}
    conditions = dict(typical["params"], phase_asymmetry=spec["application"]["phase_asymmetry"],
                      closed_loop_gain=spec["application"]["closed_loop_gain"])
    try:
        every = corner_list.corners(design_path, kit, root)
        points = [Corner(kit, models, corner, conditions, build) for corner in every]
    except TableError as error:
        raise MillerError(str(error)) from None
    headers = {kind: _mismatch_header(build, kit, models[kind]) for kind in models}
    cload = conditions["cload"]

    start = time.monotonic()

    # take the crossings first, where a candidate most often fails, and stop at its first failure
    points.sort(key=lambda point: point.name not in ("sf_cold", "ss_cold", "fs_hot", "ff_cold"))

    # evaluate every candidate at every corner; the worst corner of each inequality decides
    best, tried, reasons, nulling, nearest = None, 0, {}, {}, None
    for sizes in candidates(module):
        tried += 1
        if best is not None and area(sizes) >= area(best["sizes"]):
            continue

        # size the nulling device once for each second stage and its current
        key = json.dumps([sizes[role] for role in ("second", "load", "bias")])
        if key not in nulling:
            nulling[key] = _nulling(points, sizes, spec["iref"], headers)["nulling"]
        sizes = dict(sizes, nulling=nulling[key])
        figures, failure = [], None
        for point in points:
            try:
                found = amplifier(point, sizes, spec["iref"], headers)
            except (MillerError, TableError) as error:
                failure = f"no operating point at {point.name}: {str(error).split(' = ')[0]}"
                break
            failing = [(step, rule) for step, rule, margin, _ in amplifier_inequalities(found, rows, cload, spec["slew_rate"])
                       if margin < 0]
            if failing:
                failure = f"step {failing[0][0]}: {failing[0][1]} at {point.name}"
                break
            figures.append(found)

        # size the switches of a candidate that holds at every corner
        if not failure:
            try:
                switches, failure = choose_switches(module, points, figures, sizes, rows)
            except TableError as error:
                switches, failure = None, f"no switch resistance: {error}"
        if failure:
            reasons[failure.split(", ")[0]] = reasons.get(failure.split(", ")[0], 0) + 1
            rank = (len(figures), -area(sizes))
            if nearest is None or rank > nearest[0]:
                nearest = (rank, sizes, failure)
            continue
        sizes = switches
        figures = [dict(found, **switched(point, found, sizes)) for point, found in zip(points, figures)]
        best = {"sizes": sizes, "figures": figures, "worst": _worst(figures, sizes, rows, cload, spec["slew_rate"])}
    if best is None:
        summary = "; ".join(f"{key} ({count} candidates)" for key, count in sorted(reasons.items(), key=lambda item: -item[1])[:3])
        message = f"no Miller sizing of the {tried} candidates meets every corner; most often binding: {summary}"
        raise MillerError(message, _nearest(nearest, points, spec, headers, rows, cload, tried, start))
    best["tried"] = tried
    best["seconds"] = round(time.monotonic() - start, 1)
    return best


def _nearest(nearest, points, spec, headers, rows, cload, tried, start):
    """The candidate that passed the most corners before it failed, evaluated at every corner it can be."""
    if nearest is None:
        return None
    _, sizes, failure = nearest
    module = points[0].kit
    least = {"w": module.SWITCH_WIDTHS[0], "l": module.SWITCH_LENGTH, "nf": 1}
    sizes = {**{f"switch_{kind}_{device}": least for kind in ("in", "out") for device in ("n", "p")}, **sizes}
    figures = []
    for point in points:
        try:
            figures.append(evaluate(point, sizes, spec["iref"], headers))
        except (MillerError, TableError):
            continue
    if not figures:
        return None
    return {"sizes": sizes, "figures": figures, "worst": _worst(figures, sizes, rows, cload, spec["slew_rate"]),
            "tried": tried, "seconds": round(time.monotonic() - start, 1), "binding": failure}


def _worst(figures, sizes, rows, cload, slew_rate):
    table = {}
    for corner_figures in figures:
        for step, rule, margin, unit in inequalities(corner_figures, sizes, rows, cload, slew_rate):
            key = (step, rule)
            if key not in table or margin < table[key]["margin"]:
                table[key] = {"step": step, "rule": rule, "margin": margin, "unit": unit, "corner": corner_figures["corner"]}
    return list(table.values())


def _nulling(points, sizes, iref, headers):
    """Nulling device sized for Rz near twice 1/gm6 at tt, one finger at the kit's nulling length."""
    typical = next(point for point in points if point.name == "tt")
    module = typical.kit
    trial = dict(sizes, nulling={"w": module.FINGER_WIDTH, "l": module.NULLING_LENGTH, "nf": 1})
    try:
        figures = amplifier(typical, trial, iref, headers)
    except (MillerError, TableError):
        return trial
    target = 2 / figures["gm6"]
    width = module.FINGER_WIDTH * figures["rz"] / target
    width = max(module.MIN_W["nmos"], round(width, 2))
    return dict(sizes, nulling={"w": width, "l": module.NULLING_LENGTH, "nf": 1})


def _mismatch_header(build, kit, model):
    path = Path(build) / "tables" / kit / f"{model}_mismatch.json"
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise MillerError(f"{path}: no mismatch table; run ken-sizer tables --kit {kit} first") from None
    except json.JSONDecodeError as error:
        raise MillerError(f"{path}: garbled mismatch table: {error}") from None


ROLES_SHOWN = ["pair", "mirror", "bias", "tail", "load", "second", "nulling", "switch_in_n", "switch_in_p",
               "switch_out_n", "switch_out_p"]


def summary(chosen):
    return {"tried": chosen["tried"], "seconds": chosen["seconds"], "sizes": chosen["sizes"], "worst": chosen["worst"],
            "corners": chosen["figures"]}


def report(spec, chosen):
    """Lines of predictions.md: the sizes, each step's worst corner, and the figures of every corner."""
    sizes = chosen["sizes"]
    lines = [f"# Sizing of the chopped Miller amplifier, {spec['kit']}", "",
             f"Generated by `ken-sizer size` from the gm/ID, noise and mismatch tables of build/tables/{spec['kit']}. "
             f"It tried {chosen['tried']} candidates in {chosen['seconds']:g} s and kept the one with the least gate and capacitor area whose every "
             "inequality holds at every locked corner and crossing. No ngspice run is part of this choice.", "",
             *([f"No candidate meets every inequality. The sizes below are those of the candidate that passed the most corners "
                f"before it failed ({chosen['binding']}); every failing inequality shows a negative margin.", ""]
               if chosen.get("binding") else []),
             "| Role | W (um) | L (um) | Fingers |", "|---|---|---|---|"]
    lines += [f"| {role} | {sizes[role]['w']:g} | {sizes[role]['l']:g} | {sizes[role].get('nf', 1)} |" for role in ROLES_SHOWN]
    miller = sizes["miller"]
    lines += [f"| miller | {miller['w']:g} | {miller['l']:g} | {miller['mult']} pieces |", "",
              "Each inequality at its worst corner:", "",
              "| Step | Inequality | Worst corner | Margin |", "|---|---|---|---|"]
    lines += [f"| {item['step']} | {item['rule']} | {item['corner']} | {item['margin']:+.2f} {item['unit']} |"
              for item in chosen["worst"]]
    lines += ["", "Figures of every corner and crossing from the tables (o1 shift is VGS6 - VGS3; the offset band "
              f"counts the second stage over A1, with the shift taken {O1_FACTOR:g} times, and the duty-cycle term):", "",
              "| Corner | VSD5 (mV) | VDSsat5 (mV) | I5 (uA) | VSD1 (mV) | A1 (dB) | Gain (dB) | GB (MHz) | PM (deg) "
              "| Idd (uA) | Noise (nV/rtHz) | o1 shift (mV) | Offset band (uV) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in sorted(chosen["figures"], key=lambda figures: figures["corner"]):
        lines.append(f"| {item['corner']} | {item['vsd5'] * 1e3:.0f} | {item['vdsat5'] * 1e3:.0f} | {item['i5'] * 1e6:.2f} "
                     f"| {item['vsd1'] * 1e3:.0f} | {item['a1_db']:.1f} | {item['gain_db']:.1f} | {item['gb_hz'] / 1e6:.2f} "
                     f"| {item['pm_deg']:.1f} | {item['idd'] * 1e6:.1f} | {item['noise'] * 1e9:.1f} "
                     f"| {item['o1_shift'] * 1e3:+.1f} | {item['offset_low'] * 1e6:+.1f} to {item['offset_high'] * 1e6:+.1f} |")
    lines += ["", "Switches and output ripple at every corner and crossing. The input switches pass vcm and the output "
              "switches VGS3 on the mirror's side and VGS6 on the side of o1. The ripple is the peak-to-peak triangle "
              "of the 3-sigma unchopped offset at the closed-loop gain, and the swing margin is what is left between "
              "it, with the offset band at that gain, and VDSsat of M6 and M7:", "",
              "| Corner | Ron in (kOhm) | Ron at VGS3 (kOhm) | Ron at VGS6 (kOhm) | Input settling (ns) | Node settling (ns) "
              "| Noise without switches (nV/rtHz) | Unchopped sigma (uV) | Ripple (mV p-p) | Swing margin (mV) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for item in sorted(chosen["figures"], key=lambda figures: figures["corner"]):
        lines.append(f"| {item['corner']} | {item['ron_in'] / 1e3:.2f} | {item['ron_diode'] / 1e3:.1f} | {item['ron_o1'] / 1e3:.1f} "
                     f"| {item['settle_input'] * 1e9:.1f} | {item['settle_node'] * 1e9:.1f} "
                     f"| {item['noise_amplifier'] * 1e9:.1f} | {item['unchopped_sigma'] * 1e6:.0f} | {item['ripple'] * 1e3:.1f} "
                     f"| {item['swing_margin'] * 1e3:.0f} |")
    return "\n".join(lines) + "\n"
