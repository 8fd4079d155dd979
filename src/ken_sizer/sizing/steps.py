# Miller sizing from the tables

import cmath
import json
import math
import re
import time
import tomllib
from pathlib import Path

from .. import kits, lookup
from . import stack
from ..design import GAIN_RESISTOR
from ..tables import corners as corner_list
from ..tables import mismatch
from ..tables.store import TableError

BOLTZMANN = 1.380649e-23


# margins of the inequalities, beyond the specification's limits
HEADROOM_MARGIN = 0.0       # V, VSD above VDSsat of the pair and the tail
PHASE_MARGIN_RESERVE = 10.0  # deg above the limit, for the switch resistances and extraction
GAIN_RESERVE = 6.0          # dB above the limit
OFFSET_SHARE = 0.6          # share of the offset limit that the second-stage and duty-cycle terms may take
RIPPLE_SHARE = 0.2          # share of the offset limit that the chopping ripple's o1 shift may take

# The second stage is solved along the ripple's triangle at output levels on this grid, V, which candidates
# with the same second stage share.
RIPPLE_STEP = 0.01

# The tables put o1 30.1 mV from the mirror gate at sf and -40 C where the first cut's extracted
# netlist showed 36.8 mV, so each corner's o1 shift is taken 1.3 times as large.
O1_FACTOR = 1.3
SLEW_SHARE = 1.0

# A swapped node must settle within half a chop period to this many time constants.
SETTLE_CONSTANTS = 10

# Hold the noise prediction to 85 % of the limit as a reserve for the extracted netlist, whose noise
# sign-off measured 5 to 6 % above the prediction of the block sized before the flicker slope was read.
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
        self.models = {kind: lookup.Model(kit, models[kind], corner["name"], build) for kind in ("pmos", "nmos")}
        self.pmos = self.models["pmos"].devices[0]
        self.nmos = self.models["nmos"].devices[0]
        self.switches = lookup.Switch(kit, models, corner["name"], build)
        self.vdd = corner["vdd"]
        self.temperature = corner["temp"] + 273.15
        self.conditions = conditions
        self.cap = corner.get("cap", "nominal")
        self.cache = {}


# device kind of each role that the tables size
ROLE_KINDS = {"pair": "pmos", "mirror": "nmos", "bias": "pmos", "tail": "pmos", "load": "pmos", "second": "nmos",
              "nulling": "nmos"}

# roles that can be a composite pair, whose upper device is the role's name with _upper
STACKED = ("pair", "mirror", "bias", "tail", "load", "second")
UPPER = {role: f"{role}_upper" for role in STACKED}

# the pair's well at its sources or at vdd
WELLS = ("source", "vdd")


def well(sizes):
    found = sizes["pair"].get("well", "source")
    if found not in WELLS:
        raise MillerError(f"the pair's well is {found!r}, not one of {', '.join(WELLS)}")
    return found


def devices(point, sizes):
    """Each table-sized role, and each upper device of a composite pair, as a lookup.Sized at the corner."""
    found = {role: lookup.Sized(point.models[kind], role, sizes[role]) for role, kind in ROLE_KINDS.items()}
    for role in STACKED:
        if UPPER[role] in sizes:
            found[UPPER[role]] = lookup.Sized(point.models[ROLE_KINDS[role]], UPPER[role], sizes[UPPER[role]])
    return found


def capacitance(kit_module, pieces, setting):
    return pieces * kit_module.mim_capacitance(kit_module.MILLER_SIDE, kit_module.MILLER_SIDE, setting)


def evaluate(point, sizes, iref, mismatch_headers):
    """Operating point and predictions of one candidate with its switches at one corner, from the tables alone."""
    found = amplifier(point, sizes, iref, mismatch_headers)
    found.update(switched(point, found, sizes))
    return found


def _key(sizes, roles):
    return json.dumps([sizes.get(role) for role in roles], sort_keys=True)


FIRST_ROLES = ("pair", "pair_upper", "mirror", "mirror_upper", "bias", "bias_upper", "tail", "tail_upper")
SECOND_ROLES = ("bias", "bias_upper", "load", "load_upper", "second", "second_upper")


def first_stage(point, sizes, iref):
    """Bias diode, tail and pair at the balance of the first stage, as stack points."""
    key = ("first", _key(sizes, FIRST_ROLES), iref)
    if key not in point.cache:
        try:
            point.cache[key] = _first_stage(point, sizes, iref)
        except (MillerError, TableError) as error:
            point.cache[key] = error
    if isinstance(point.cache[key], Exception):
        raise point.cache[key]
    return point.cache[key]


# the tail node is solved to this, V
NODE_TOLERANCE = 1e-5


def _first_stage(point, sizes, iref):
    vdd, vcm = point.vdd, point.vdd * point.conditions["vcm_ratio"]
    device = devices(point, sizes)
    upper = {role: device.get(UPPER[role]) for role in STACKED}
    tail, mirror = stack.Stack(device["tail"], upper["tail"]), stack.Stack(device["mirror"], upper["mirror"])
    bias = stack.Stack(device["bias"], upper["bias"]).diode(iref)
    to_vdd = well(sizes) == "vdd"

    def pair_at(node):
        return stack.Stack(device["pair"], upper["pair"], vdd - node if to_vdd else 0.0)

    # tail voltage where the pair takes the tail's current at vcm
    def balance(node):
        try:
            half = tail.current(bias.vg, vdd - node).current / 2
            vgs3 = mirror.diode(half).vg
        except stack.StackError:
            # a composite tail or mirror finds no inner node only with too little VSD or current, so the node is too high
            return -math.inf
        if node - vgs3 < pair_at(node).least_drain():
            return math.inf
        try:
            vsg1 = pair_at(node).gate(half, node - vgs3).vg
        except lookup.LookupError:
            # the pair needs more gate or body bias than the grid holds, which only a lower node asks for
            return math.inf
        return vcm + vsg1 - node

    node = stack.root(balance, vcm + 0.05, vdd - tail.least_drain(), tolerance=NODE_TOLERANCE, small=stack.SMALL_VOLTAGE)
    if node is None:
        raise MillerError(f"{point.name}: no tail voltage balances the pair at vcm = {vcm:.3f} V")
    tail_point = tail.current(bias.vg, vdd - node)
    mirror_point = mirror.diode(tail_point.current / 2)
    pair_point = pair_at(node).gate(tail_point.current / 2, node - mirror_point.vg)
    return {"bias": bias, "tail": tail_point, "mirror": mirror_point, "pair": pair_point, "node": node}


def second_stage(point, sizes, bias, vout):
    """Load and driver of the second stage with the output at vout, as stack points."""
    key = ("second", _key(sizes, SECOND_ROLES), bias.vg, vout)
    if key in point.cache:
        return point.cache[key]
    device = devices(point, sizes)
    load = stack.Stack(device["load"], device.get("load_upper")).current(bias.vg, point.vdd - vout)
    second = stack.Stack(device["second"], device.get("second_upper")).gate(load.current, vout)
    point.cache[key] = found = {"load": load, "second": second}
    return found


def amplifier(point, sizes, iref, mismatch_headers, with_ripple=True):
    """Figures of one candidate at one corner that do not depend on the switches.

    The ripple's o1 shift takes a solve of the second stage at each grid level of its triangle, so the
    search leaves it out (with_ripple False) until every other inequality holds, since it only widens
    the offset band.
    """
    vdd = point.vdd
    conditions = point.conditions
    vcm = vdd * conditions["vcm_ratio"]
    vout = vcm
    cload, fchop = conditions["cload"], conditions["fchop"]
    found = {"corner": point.name, "process": point.corner["process"], "temp": point.corner["temp"]}
    device = devices(point, sizes)
    nulling = device["nulling"]

    # bias diode, the tail at the VSD it gets, and the second stage against the load's current
    first = first_stage(point, sizes, iref)
    bias, tail, mirror, pair = (first[role] for role in ("bias", "tail", "mirror", "pair"))
    second = second_stage(point, sizes, bias, vout)
    load, driver = second["load"], second["second"]
    node, vsg8, i5, i7 = first["node"], bias.vg, tail.current, load.current
    vgs3, vsg1, vgs6 = mirror.vg, pair.vg, driver.vg
    vsd1, vsd5 = node - vgs3, vdd - node

    # small-signal figures of each stack
    gm1, gds1, gm3, gds3, gm5 = pair.gm, pair.gds, mirror.gm, mirror.gds, tail.gm
    gm6, gds6, gm7, gds7 = driver.gm, driver.gds, load.gm, load.gds
    cgg6 = driver.cgg
    cgd1, cgd3, cgd6 = pair.cgd, mirror.cgd, driver.cgd
    cdg1, cdg3, cdg6 = pair.cdg, mirror.cdg, driver.cdg
    limit1, limit5 = pair.limit, tail.limit

    def junction(kind, point_, level):
        drain = point_.stack.upper or point_.stack.lower
        return point.switches.drain_capacitance(kind, drain.width, level, drain.finger)

    # nulling device in triode at the output's level; 25 mV is the grid's least VDS
    rz = 0.025 / nulling.total("id_w", vgs=vdd - vout, vds=0.025, vsb=vout)

    # gains, and the Miller capacitor at the corner's cap setting and at both ends
    cc_low = capacitance(point.kit, sizes["miller"]["mult"], "low")
    cc_high = capacitance(point.kit, sizes["miller"]["mult"], "high")
    cc = capacitance(point.kit, sizes["miller"]["mult"], point.cap)
    a1, a2 = gm1 / (gds1 + gds3), gm6 / (gds6 + gds7)
    c1 = cgg6 + abs(cgd1) + abs(cgd3)
    gb = gm1 / (2 * math.pi * cc)

    # noise at fchop with the choppers held, pair and mirror of both sides, upper devices counted
    thermal = 4 * BOLTZMANN * point.temperature
    noise = math.sqrt(2 * pair.noise(thermal, fchop) + 2 * (gm3 / gm1) ** 2 * mirror.noise(thermal, fchop))

    # offsets: the unchopped pair and mirror, and the second stage over A1
    def single(stack_point, kind):
        header = mismatch_headers[kind]
        return stack_point.sigma(lambda part, gm_id: mismatch.sigma_vgs(header, part.width, part.length, gm_id) / math.sqrt(2),
                                 (kind, id(header)))

    unchopped = math.sqrt(2 * single(pair, "pmos") ** 2 + 2 * (gm3 / gm1 * single(mirror, "nmos")) ** 2)
    load_share, tail_share = gm7 / gm6, gm5 / (2 * gm3)
    o1_sigma = math.sqrt(single(driver, "nmos") ** 2
                         + (load_share * single(load, "pmos")) ** 2
                         + ((load_share - tail_share) * single(bias, "pmos")) ** 2
                         + (tail_share * single(tail, "pmos")) ** 2)
    shift = vgs6 - vgs3
    mean = O1_FACTOR * shift / a1
    sigma = math.hypot(o1_sigma / a1, conditions["phase_asymmetry"] * unchopped)

    # chopping ripple at the closed-loop gain: the 3-sigma unchopped offset, integrated over each half period
    gain = conditions["closed_loop_gain"]
    loop = 1 / (2 * math.pi * gb / gain)
    ripple = 2 * gain * 3 * unchopped * math.tanh(1 / (4 * fchop * loop))
    limit6, limit7 = driver.limit, load.limit

    # VDS of the lower device of each composite pair above its VDSsat, printed only, since it may work in triode
    lower_margins = {role: each.lower_vds - each.lower_vdsat for role, each in
                     (("pair", pair), ("mirror", mirror), ("bias", bias), ("tail", tail), ("load", load), ("second", driver))
                     if each.stack.upper is not None}
    pair_level = vgs3 if well(sizes) == "vdd" else vdd - vsd1

    found.update({
        "vsg8": vsg8, "i5": i5, "i7": i7, "vsg1": vsg1, "vgs3": vgs3, "vgs6": vgs6, "vsd1": vsd1, "vsd5": vsd5,
        "vdsat1": limit1, "vdsat5": limit5, "gm1": gm1, "gm3": gm3, "gm6": gm6, "c1": c1, "rz": rz,
        "cc": cc, "cc_low": cc_low, "cc_high": cc_high, "a1_db": 20 * math.log10(a1), "gain_db": 20 * math.log10(a1 * a2),
        "gb_hz": gb, "idd": iref + i5 + i7, "noise_amplifier": noise,
        "o1_shift": shift, "offset_mean": mean, "offset_sigma": sigma,
        "offset_low": mean - 3 * sigma, "offset_high": mean + 3 * sigma, "unchopped_sigma": unchopped,
        "ripple": ripple, "vout": vout, "vdsat6": limit6, "vdsat7": limit7, "a1": a1, "iref": iref,
        "lower_margins": lower_margins,
        "vcm": vcm, "cload": cload, "fchop": fchop, "temperature": point.temperature,
        "cgg1": pair.cgg, "cgg3": mirror.cgg,
        "stage": (gds1 + gds3, gds6 + gds7, abs(cgd6), junction("nmos", driver, vout) + junction("pmos", load, vout),
                  cdg1, cdg3, cdg6),
        "drain_capacitance": abs(cgd1) + abs(cgd3) + junction("pmos", pair, pair_level) + junction("nmos", mirror, vgs3),
        "source_resistance": (conditions["rbridge"] / 2 + GAIN_RESISTOR) * (gain - 1) / gain,
        "bridge_resistance": conditions["rbridge"] / 2,
        "switch_mismatch": {kind: mismatch_headers[kind] for kind in ("nmos", "pmos")},
    })
    if with_ripple:
        add_ripple(point, sizes, found)
    return found


def ripple_shift(point, sizes, bias, vout, ripple):
    """Mean shift of o1 (V) while the output runs a triangle of ripple peak to peak about vout.

    A triangle spends equal time at every level, so the mean is the average of the second stage's
    transfer curve over the triangle's span. The curve is solved at the grid levels from the one at
    or below the trough to the one at or above the crest, taken as straight between them, and
    averaged over the span. Each of those levels must have an operating point, or a MillerError
    names the stack, the corner and the level, so both ends are held with up to one grid step to spare.
    """
    if not ripple > 0:
        return 0.0
    trough, crest = vout - ripple / 2, vout + ripple / 2

    def o1(level, where):
        try:
            return second_stage(point, sizes, bias, level)["second"].vg
        except (lookup.LookupError, TableError) as error:
            raise MillerError(f"{point.name}: the second stage has no operating point at the ripple's {where} "
                              f"of {level:.4g} V: {error}") from None

    first, last = math.floor(trough / RIPPLE_STEP + 1e-9), math.ceil(crest / RIPPLE_STEP - 1e-9)
    levels = [round(step * RIPPLE_STEP, 9) for step in range(first, last + 1)]
    ends = (o1(levels[0], "trough"), o1(levels[-1], "crest"))
    values = [ends[0], *(o1(level, "span") for level in levels[1:-1]), ends[1]]

    # integrate the straight pieces that the triangle covers
    total = 0.0
    for low, high, value_low, value_high in zip(levels, levels[1:], values, values[1:]):
        start, end = max(low, trough), min(high, crest)
        if end <= start:
            continue
        slope = (value_high - value_low) / (high - low)
        middle = value_low + slope * ((start + end) / 2 - low)
        total += middle * (end - start)
    return total / ripple - o1(vout, "middle")


def add_ripple(point, sizes, found):
    """The ripple's o1 shift over A1 as an offset term, added to the end of the band on its own sign."""
    bias = first_stage(point, sizes, found["iref"])["bias"]
    shift = ripple_shift(point, sizes, bias, found["vout"], found["ripple"])
    term = shift / found["a1"]
    found.update({"ripple_shift": shift, "ripple_term": term})
    if term > 0:
        found["offset_high"] += term
    else:
        found["offset_low"] += term


def switched(point, found, sizes):
    """Switch resistances and the figures that they change: noise, phase margin and settling.

    Each swapped node carries one closed and one open switch, counted together as the gate
    capacitance of one closed gate. The drain node also holds the junctions and overlaps of the
    pair and the mirror, from the switch tables, and their intrinsic cgd. The phase margin and the
    noise that the inequalities hold are taken again with every switch's threshold 3 sigma high,
    because a least-size switch at ss and -40 C has little gate drive left.
    """
    switches = point.switches
    inputs = (sizes["switch_in_n"]["w"], sizes["switch_in_p"]["w"] if "switch_in_p" in sizes else None)
    outputs = (sizes["switch_out_n"]["w"], sizes["switch_out_p"]["w"])
    c_switch = switches.capacitance(*outputs, found["vgs3"])
    c_drain = found["drain_capacitance"] + c_switch
    c_gate = 2 * found["cgg3"] + c_switch
    c_input = found["cgg1"] + switches.capacitance(*inputs, found["vcm"])
    common = (found["gm1"], found["gm6"], found["c1"])

    def spread(widths):
        return [0.0 if width is None else 3 * mismatch.switch_sigma_vt(found["switch_mismatch"][kind], width)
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
        _, p2, phase, ugf = phase_margin(*common, found["cc"], found["cload"], found["rz"], *extra, found["stage"])
        phase_low = phase_margin(*common, found["cc_low"], found["cload"], found["rz"], *extra, found["stage"])[2]
        return ron_in, ron_diode, ron_o1, noise, p2, phase, phase_low, ugf

    ron_in, ron_diode, ron_o1, noise, p2, phase, phase_low, ugf = figures((0.0, 0.0), (0.0, 0.0))
    ron_in_3s, ron_diode_3s, _, noise_3s, _, _, phase_low_3s, _ = figures(spread(inputs), spread(outputs))
    return {
        "ron_in": ron_in, "ron_diode": ron_diode, "ron_o1": ron_o1, "noise": noise, "p2_hz": p2,
        "pm_deg": phase, "pm_low_deg": phase_low, "ugf_hz": ugf, "half_period": 1 / (2 * found["fchop"]),
        "ron_in_3sigma": ron_in_3s, "ron_diode_3sigma": ron_diode_3s, "noise_3sigma": noise_3s,
        "pm_low_3sigma_deg": phase_low_3s,
        "settle_input": (found["source_resistance"] + ron_in_3s) * c_input,
        "settle_node": (ron_diode_3s + 1 / found["gm3"]) * (c_drain + c_gate),
    }


def open_loop(frequency, gm1, gm6, c1, cc, cload, rz, mirror=None, switch=None, inputs=None, stage=None):
    """Loop gain at a frequency (Hz), as (magnitude, phase in deg).

    The two stages are solved as nodes o1, the nulling node and out: gm1 into o1 with C1, Cc and
    the nulling resistor from o1 to out, gm6 from o1 into out with CL. stage holds the output
    conductances of both stages, the gate-drain capacitance of M6, the drain capacitance at out
    and the drain transcapacitances cdg of M1, M3 and M6, each left out where stage is None.
    mirror is (gm3, drain capacitance, gate-line capacitance, switch resistance between them) and
    adds the mirror's path; switch is (resistance, drain capacitance) of the switch into o1; inputs
    is (source and switch resistance, gate capacitance) of the driven input. The phase is taken
    against gm1/(s Cc) and summed over the factors, so it is not wrapped.
    """
    g1, g2, c_feed, c_out, cdg1, cdg3, cdg6 = stage or (0.0,) * 7
    s = 2j * math.pi * frequency

    # solve out for o1, then o1 for the current the pair drives into it
    branch = s * cc / (1 + s * cc * rz) + s * c_feed
    gain = (gm6 - s * cdg6 - branch) / (g2 + s * (cload + c_out) + branch)
    output = (gm1 - s * cdg1) * gain / (g1 + s * c1 + branch * (1 + gain))
    phase = -90.0 + math.degrees(cmath.phase(output * s * cc / gm1))
    for factor in _factors(s, mirror, switch, inputs, cdg3):
        output *= factor
        phase += math.degrees(cmath.phase(factor))
    return abs(output), phase


def _factors(s, mirror, switch, inputs, cdg3=0.0):
    # the drain charge of M4 lags its current as that of M1 and M6 does
    if mirror:
        gm3, c_drain, c_gate, resistance = mirror
        path = (gm3 - s * cdg3) / (gm3 + s * (c_drain + c_gate) + s ** 2 * resistance * c_drain * c_gate)
        yield (1 + path) / 2
    for pole in (switch, inputs):
        if pole:
            resistance, capacitance = pole
            yield 1 / (1 + s * resistance * capacitance)


# the crossover is searched from GB / CROSSOVER_SPAN to GB * CROSSOVER_SPAN on a log grid
CROSSOVER_SPAN = 1e3
CROSSOVER_STEPS = 120


def phase_margin(gm1, gm6, c1, cc, cload, rz, mirror=None, switch=None, inputs=None, stage=None):
    """Gain-bandwidth, second pole, phase margin (deg) and unity-gain frequency of the loop (Hz).

    The margin is read where the loop gain falls through one, because a nulling zero below the
    crossover moves it well above gm1/(2 pi Cc). Where the gain passes one more than once the least
    margin is taken.
    """
    gb = gm1 / (2 * math.pi * cc)
    p2 = gm6 * cc / (2 * math.pi * (c1 * cload + cc * (c1 + cload)))
    arguments = (gm1, gm6, c1, cc, cload, rz, mirror, switch, inputs, stage)

    def excess(log_frequency):
        return math.log(open_loop(10 ** log_frequency, *arguments)[0])

    # find each unity crossing on the grid, then close in on it
    low, high = math.log10(gb / CROSSOVER_SPAN), math.log10(gb * CROSSOVER_SPAN)
    grid = [low + (high - low) * step / CROSSOVER_STEPS for step in range(CROSSOVER_STEPS + 1)]
    values = [excess(point) for point in grid]
    if values[0] <= 0 or values[-1] >= 0:
        raise MillerError(f"the loop gain does not fall through one between {10 ** low:.4g} and {10 ** high:.4g} Hz")
    crossings = []
    for left, right, f_left, f_right in zip(grid, grid[1:], values, values[1:]):
        if (f_left > 0) != (f_right > 0):
            sign = 1 if f_left > 0 else -1
            found = _solve(lambda point: sign * excess(point), left, right)
            crossings.append(10 ** found)
    margins = [(180 + open_loop(frequency, *arguments)[1], frequency) for frequency in crossings]
    phase, ugf = min(margins)
    return gb, p2, phase, ugf


def inequalities(figures, sizes, rows, cload, slew_rate):
    """Each step's inequality at one corner as (step, text, margin, unit); a negative margin fails."""
    return amplifier_inequalities(figures, rows, cload, slew_rate) + switch_inequalities(figures, rows)


def amplifier_inequalities(figures, rows, cload, slew_rate):
    """The inequalities that the switches do not change."""
    limit = min(abs(rows["offset"]["min"]), abs(rows["offset"]["max"]))
    offset_limit = limit * OFFSET_SHARE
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
        ("4", f"ripple's o1 shift over A1 within {RIPPLE_SHARE:.0%} of the limit",
         (RIPPLE_SHARE * limit - abs(figures.get("ripple_term", 0.0))) * 1e6, "uV"),
    ]


# inequalities that the first stage (pair, mirror, tail and bias) decides alone
STAGE_RULES = {"VSD1 = vcm + VSG1 - VGS3 >= VDSsat1": "first", "VSD5 = vdd - vcm - VSG1 >= VDSsat5": "first"}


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


def switch_widths(module, kind):
    """(NMOS, PMOS) widths of one chopper's gates in the order they are tried, the least total width first.

    Both devices take the same width, so their overlap charges cancel on complementary clocks, except
    where the kit lets the output gate's PMOS take a multiple of it (OUTPUT_P_RATIOS).
    """
    widths = module.SWITCH_WIDTHS
    ratios = getattr(module, "OUTPUT_P_RATIOS", (1,)) if kind == "out" else (1,)
    found = [(width, width * ratio, ratio) for width in widths for ratio in ratios
             if any(abs(width * ratio - other) <= 1e-9 for other in widths)]
    return [(n, p) for n, p, _ in sorted(found, key=lambda item: (item[0] + item[1], item[2]))]


def choose_switches(module, points, figures, sizes, rows):
    """Least width of each chopper whose inequalities hold at every corner; (sizes, None) or (None, failure).

    Each width is tried first at the corner where the last one failed.
    """
    chosen, order = dict(sizes), list(range(len(points)))
    for kind in ("in", "out"):
        failure = None
        for width_n, width_p in switch_widths(module, kind):
            device_n = {"w": width_n, "l": module.SWITCH_LENGTH, "nf": 1}
            device_p = {"w": width_p, "l": module.SWITCH_LENGTH, "nf": 1}
            trial = dict(chosen, **{f"switch_{kind}_n": device_n, f"switch_{kind}_p": device_p})
            # hold the output switches at their widest while the inputs are chosen, since both set the phase margin
            if kind == "in":
                widest = {"w": module.SWITCH_WIDTHS[-1], "l": module.SWITCH_LENGTH, "nf": 1}
                trial.update(switch_out_n=widest, switch_out_p=widest)
            failure = None
            for place, index in enumerate(order):
                point, found = points[index], figures[index]
                extra = switched(point, found, trial)
                failing = [(step, rule) for step, rule, margin, _ in switch_inequalities(dict(found, **extra), rows)
                           if margin < 0 and rule.startswith(SWITCH_RULES[kind])]
                if failing:
                    shown = f"{width_n:g} um" if width_n == width_p else f"{width_n:g} um (N) and {width_p:g} um (P)"
                    failure = f"step {failing[0][0]}: {failing[0][1]} at {point.name}, {kind}put switches of {shown}"
                    order.insert(0, order.pop(place))
                    break
            if failure is None:
                chosen = trial
                break
        if failure:
            return None, failure
    return chosen, None


def area(sizes):
    """Gate and capacitor area of a candidate, um2, counting both sides of the pair and the mirror and every upper device."""
    doubled = ("pair", "pair_upper", "mirror", "mirror_upper")
    gates = sum((2 if role in doubled else 1) * sizes[role]["w"] * sizes[role]["l"]
                for role in (*STACKED, *UPPER.values()) if role in sizes)
    return gates + sizes["miller"]["w"] * sizes["miller"]["l"] * sizes["miller"]["mult"]


def setting(spec, design_path, build="build", root="."):
    """Rows, conditions, the corners and crossings in the sizer's order, and the mismatch headers of a spec."""
    kit = spec["kit"]
    kits.load(kit)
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
    return rows, conditions, ordered(points), headers


# crossings where a candidate most often fails
FIRST_CORNERS = ("sf_cold", "ss_cold", "fs_hot", "ff_cold")


def ordered(points):
    """Take the crossings first, where a candidate most often fails, keeping the rest in their order."""
    return sorted(points, key=lambda point: point.name not in FIRST_CORNERS)


def size(spec, design_path, circuit, build="build", root="."):
    """The smallest sizing of a circuit whose every inequality holds at every corner and crossing.

    circuit is the module of one circuit, whose candidates() gives its search; they are tried from
    the least area up, so the first that holds everywhere is kept.
    """
    module = kits.load(spec["kit"])
    rows, conditions, points, headers = setting(spec, design_path, build, root)
    cload = conditions["cload"]

    start = time.monotonic()

    # evaluate every candidate at every corner, stopping at its first failure
    best, tried, reasons, nulling, nearest, failed, single = None, 0, {}, {}, None, {}, []
    order, names = list(points), [point.name for point in points]
    for sizes in sorted(circuit.candidates(module), key=area):
        tried += 1

        # size the nulling device once for each second stage and its current
        key = _key(sizes, SECOND_ROLES)
        if key not in nulling:
            nulling[key] = _nulling(points, sizes, spec["iref"], headers)["nulling"]
        sizes = dict(sizes, nulling=nulling[key])
        stages = {"first": _key(sizes, FIRST_ROLES), "second": key}
        figures, failure = [], None
        for point in order:
            # skip a candidate whose first or second stage alone already failed here
            known = [failed[(point.name, stage, stages[stage])] for stage in stages
                     if (point.name, stage, stages[stage]) in failed]
            if known:
                failure = known[0]
                break
            try:
                found = amplifier(point, sizes, spec["iref"], headers, with_ripple=False)
                failing = [(step, rule) for step, rule, margin, _ in amplifier_inequalities(found, rows, cload, spec["slew_rate"])
                           if margin < 0]

                # add the ripple's term where nothing else fails, since it only widens the band
                if not failing:
                    add_ripple(point, sizes, found)
                    failing = [(step, rule) for step, rule, margin, _ in
                               amplifier_inequalities(found, rows, cload, spec["slew_rate"]) if margin < 0]
            except (MillerError, TableError) as error:
                failure = f"no operating point at {point.name}: {NUMBER.sub('x', str(error).split(' = ')[0])}"
                break
            if failing:
                failure = f"step {failing[0][0]}: {failing[0][1]} at {point.name}"
                for step, rule in failing:
                    stage = STAGE_RULES.get(rule)
                    if stage:
                        failed.setdefault((point.name, stage, stages[stage]), f"step {step}: {rule} at {point.name}")
                if len(failing) == 1:
                    single.append(sizes)
                break
            figures.append(found)

        # size the switches of a candidate that holds at every corner, its corners in the sizer's order
        if not failure:
            figures = sorted(figures, key=lambda found: names.index(found["corner"]))
            try:
                switches, failure = choose_switches(module, points, figures, sizes, rows)
            except TableError as error:
                switches, failure = None, f"no switch resistance: {error}"
        if failure:
            # try the corner where this candidate failed first for the next one
            if len(figures) < len(order):
                order.insert(0, order.pop(len(figures)))
            reasons[failure.split(", ")[0]] = reasons.get(failure.split(", ")[0], 0) + 1
            nearest = nearer(nearest, ((len(figures), -area(sizes)), sizes, failure))
            continue
        sizes = switches
        figures = [dict(found, **switched(point, found, sizes)) for point, found in zip(points, figures)]
        best = {"sizes": sizes, "figures": figures, "worst": _worst(figures, sizes, rows, cload, spec["slew_rate"])}
        break
    if best is None:
        summary = "; ".join(f"{key} ({count} candidates)" for key, count in sorted(reasons.items(), key=lambda item: -item[1])[:3])
        message = f"no {circuit.TITLE} sizing of the {tried} candidates meets every corner; most often binding: {summary}"
        alone = refused_once(module, order, single, spec, headers, rows)
        raise MillerError(message, _nearest(alone or nearest, points, spec, headers, rows, cload, tried, start))
    best["tried"] = tried
    best["seconds"] = round(time.monotonic() - start, 1)
    return best


# numbers of an error, left out where failures are counted by their reason
NUMBER = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?")


# roles that a sizing must give before its predictions can be made
SIZED_ROLES = (*ROLE_KINDS, "miller", "switch_in_n", "switch_out_n", "switch_out_p")


def predict(spec, design_path, sizes, iref, build="build", root="."):
    """Every inequality and prediction of a given sizing at every corner and crossing, choosing nothing."""
    missing = [role for role in SIZED_ROLES if role not in sizes]
    if missing:
        raise MillerError(f"the sizing has no {', '.join(missing)}")
    rows, conditions, points, headers = setting(spec, design_path, build, root)
    figures = [evaluate(point, sizes, iref, headers) for point in points]
    return {"sizes": sizes, "figures": figures,
            "worst": _worst(figures, sizes, rows, conditions["cload"], spec["slew_rate"])}


# candidates that failed one inequality at their first failing corner, evaluated again at every corner
SINGLE_TRIES = 2000


def refused_once(module, points, candidates, spec, headers, rows):
    """The first of the candidates, in their order, that one inequality alone refuses over every corner
    and the switches' inequalities, as (rank, sizes, failure), or None after SINGLE_TRIES of them.

    A candidate is dropped at its second failing inequality or at a corner without an operating point,
    so the corners are best given with those where candidates fail most often first.
    """
    cload = points[0].conditions["cload"]
    for sizes in candidates[:SINGLE_TRIES]:
        refusing, figures = {}, []
        for point in points:
            try:
                found = amplifier(point, sizes, spec["iref"], headers)
            except (MillerError, TableError):
                refusing = None
                break
            for step, rule, margin, _ in amplifier_inequalities(found, rows, cload, spec["slew_rate"]):
                if margin < 0 and (rule not in refusing or margin < refusing[rule][1]):
                    refusing[rule] = (f"step {step}: {rule} at {point.name}", margin)
            if len(refusing) > 1:
                break
            figures.append(found)
        if refusing is None or len(refusing) > 1:
            continue
        try:
            switches, failure = choose_switches(module, points, figures, sizes, rows)
        except TableError:
            continue
        if bool(failure) + len(refusing) != 1:
            continue
        failure = failure or next(iter(refusing.values()))[0]
        return (len(points), -area(sizes)), switches or sizes, failure
    return None


def nearer(kept, candidate):
    """The nearer of two failed candidates, each (rank, sizes, failure), the kept one on a tie.

    The rank (corners passed, -area) takes the one that passed more corners before it failed, then
    the one of less area.
    """
    if kept is None or candidate[0] > kept[0]:
        return candidate
    return kept


def _nearest(nearest, points, spec, headers, rows, cload, tried, start):
    """The nearest candidate of a failed search, evaluated at every corner it can be.

    A candidate without switches has them sized as for a candidate that holds, where it has an
    operating point at every corner, so that the switch inequalities it shows are its own; elsewhere
    it takes the least switches. refused_once gives its candidate with switches already sized.
    """
    if nearest is None:
        return None
    _, sizes, failure = nearest
    module = points[0].kit
    least = {"w": module.SWITCH_WIDTHS[0], "l": module.SWITCH_LENGTH, "nf": 1}
    sized = "switch_in_n" in sizes
    sizes = {**{f"switch_{kind}_{device}": least for kind in ("in", "out") for device in ("n", "p")}, **sizes}
    amplifiers = []
    for point in points:
        try:
            amplifiers.append((point, amplifier(point, sizes, spec["iref"], headers)))
        except (MillerError, TableError):
            continue
    if not amplifiers:
        return None
    if not sized and len(amplifiers) == len(points):
        try:
            switches, _ = choose_switches(module, points, [found for _, found in amplifiers], sizes, rows)
        except TableError:
            switches = None
        sizes = switches or sizes
    figures = []
    for point, found in amplifiers:
        try:
            figures.append(dict(found, **switched(point, found, sizes)))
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


# passes of the nulling device's length towards its resistance
NULLING_PASSES = 6


def _nulling(points, sizes, iref, headers):
    """Nulling device of one table finger, its length set for Rz near twice 1/gm6 at tt.

    The triode resistance grows nearly as L, so each pass scales the length by the ratio of the
    target to the resistance found, within the table's lengths, rounded to 10 nm.
    """
    typical = next(point for point in points if point.name == "tt")
    module = typical.kit
    lengths = module.TABLE_LENGTHS
    nulling = {"w": module.FINGER_WIDTH, "l": module.NULLING_LENGTH, "nf": 1}
    for _ in range(NULLING_PASSES):
        try:
            figures = amplifier(typical, dict(sizes, nulling=nulling), iref, headers, with_ripple=False)
        except (MillerError, TableError):
            break
        target = 2 / figures["gm6"]
        length = min(max(round(nulling["l"] * target / figures["rz"], 2), lengths[0]), lengths[-1])
        if length == nulling["l"]:
            break
        nulling = dict(nulling, l=length)
    return dict(sizes, nulling=nulling)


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
    return {"tried": chosen["tried"], "seconds": chosen["seconds"], "binding": chosen.get("binding"),
            "sizes": chosen["sizes"], "worst": chosen["worst"],
            "corners": chosen["figures"]}


def report(spec, chosen, title):
    """Section of predictions.md on one circuit: how its sizing was chosen, then its predictions."""
    lines = [f"## {title[0].upper()}{title[1:]}", "",
             f"It tried {chosen['tried']} candidates in {chosen['seconds']:g} s and kept the one with the least gate and capacitor area whose every "
             "inequality holds at every locked corner and crossing. No ngspice run is part of this choice.", "",
             *([f"No candidate meets every inequality. The sizes below are those of the candidate that passed the most corners "
                f"before it failed ({chosen['binding']}); every failing inequality shows a negative margin.", ""]
               if chosen.get("binding") else [])]
    return "\n".join(lines) + "\n" + predictions(chosen)


PREDICTIONS_HEADING = "### Predictions from the tables"


def predictions(chosen):
    """The sizes, each inequality at its worst corner, and the figures of every corner and crossing.

    `ken-sizer predict` prints exactly this block for any sizing.
    """
    sizes = chosen["sizes"]
    lines = [PREDICTIONS_HEADING, "", "| Role | W (um) | L (um) | Fingers |", "|---|---|---|---|"]
    shown = [name for role in ROLES_SHOWN for name in (role, UPPER.get(role)) if name in sizes]
    lines += [f"| {role} | {sizes[role]['w']:g} | {sizes[role]['l']:g} | {sizes[role].get('nf', 1)} |" for role in shown]
    miller = sizes["miller"]
    lines += [f"| miller | {miller['w']:g} | {miller['l']:g} | {miller['mult']} pieces |", "",
              f"The pair's well is at {'vdd' if well(sizes) == 'vdd' else 'its sources'}. A role_upper is the upper device of "
              "that role's composite pair.", "",
              "Each inequality at its worst corner:", "",
              "| Step | Inequality | Worst corner | Margin |", "|---|---|---|---|"]
    lines += [f"| {item['step']} | {item['rule']} | {item['corner']} | {item['margin']:+.2f} {item['unit']} |"
              for item in chosen["worst"]]
    lines += ["", "Figures of every corner and crossing from the tables. GB is gm1/(2 pi Cc), and the phase margin is read "
              "at the loop's unity-gain frequency (UGF). The o1 shift is VGS6 - VGS3, and the offset band "
              f"counts the second stage over A1, with the shift taken {O1_FACTOR:g} times, the duty-cycle term and the "
              "ripple's term:", "",
              "| Corner | VSD5 (mV) | VDSsat5 (mV) | I5 (uA) | VSD1 (mV) | A1 (dB) | Gain (dB) | GB (MHz) | UGF (MHz) "
              "| PM (deg) | Idd (uA) | Noise (nV/rtHz) | o1 shift (mV) | Offset band (uV) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in sorted(chosen["figures"], key=lambda figures: figures["corner"]):
        lines.append(f"| {item['corner']} | {item['vsd5'] * 1e3:.0f} | {item['vdsat5'] * 1e3:.0f} | {item['i5'] * 1e6:.2f} "
                     f"| {item['vsd1'] * 1e3:.0f} | {item['a1_db']:.1f} | {item['gain_db']:.1f} | {item['gb_hz'] / 1e6:.2f} "
                     f"| {item['ugf_hz'] / 1e6:.2f} | {item['pm_deg']:.1f} | {item['idd'] * 1e6:.1f} | {item['noise'] * 1e9:.1f} "
                     f"| {item['o1_shift'] * 1e3:+.1f} | {item['offset_low'] * 1e6:+.1f} to {item['offset_high'] * 1e6:+.1f} |")
    lines += ["", "Switches and output ripple at every corner and crossing. The input switches pass vcm and the output "
              "switches VGS3 on the mirror's side and VGS6 on the side of o1. The ripple is the peak-to-peak triangle "
              "of the 3-sigma unchopped offset at the closed-loop gain. Its o1 shift is the mean of o1 along that "
              "triangle less o1 at the output's level, from the second stage's transfer curve, and its term is that "
              "shift over A1, added to the end of the band on its own sign:", "",
              "| Corner | Ron in (kOhm) | Ron at VGS3 (kOhm) | Ron at VGS6 (kOhm) | Input settling (ns) | Node settling (ns) "
              "| Noise without switches (nV/rtHz) | Unchopped sigma (uV) | Ripple (mV p-p) | Ripple's o1 shift (mV) "
              "| Ripple's term (uV) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in sorted(chosen["figures"], key=lambda figures: figures["corner"]):
        lines.append(f"| {item['corner']} | {item['ron_in'] / 1e3:.2f} | {item['ron_diode'] / 1e3:.1f} | {item['ron_o1'] / 1e3:.1f} "
                     f"| {item['settle_input'] * 1e9:.1f} | {item['settle_node'] * 1e9:.1f} "
                     f"| {item['noise_amplifier'] * 1e9:.1f} | {item['unchopped_sigma'] * 1e6:.0f} | {item['ripple'] * 1e3:.1f} "
                     f"| {item['ripple_shift'] * 1e3:+.2f} | {item['ripple_term'] * 1e6:+.2f} |")
    return "\n".join(lines) + "\n"
