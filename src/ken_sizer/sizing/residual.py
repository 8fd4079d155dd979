# Residual chopped offset

import math
import statistics
import tomllib
from pathlib import Path

from .. import kits, spice
from ..design import CLOCK_EDGE, GAIN_RESISTOR
from . import stack, steps

SEED = 1
COPIES = 100

PMOS_ROLES = ["pair", "pair_half", "bias", "tail", "load"]
NMOS_ROLES = ["mirror", "second"]
SWITCH_ROLES = {"switch_in_n": "nmos", "switch_in_p": "pmos"}

TERMS = ["second_stage", "switching", "injection", "duty_cycle", "pair_dependent"]
TITLES = {"second_stage": "second stage", "switching": "output-chopper switching", "injection": "input-chopper injection",
          "duty_cycle": "duty cycle", "pair_dependent": "pair-dependent"}


class ResidualError(ValueError):
    pass


# The op check names a composite role's upper device as its lower one with this suffix (xm6 and xm6u,
# printing m6_gm and m6u_gm), and the node between them x_ before the lower one's name (x_m6).
UPPER_SUFFIX = "u"

# names in each kit's device models of the figures that its tables do not read; PSP prints no channel charge
MODEL_NAMES = {"sky130": {"cdd": "cdd", "capbd": "capbd", "cgdo": "cgdo", "cgso": "cgso", "qd": "qd", "qs": "qs"},
               "sg13g2": {"cdd": "cdd", "capbd": "cjd", "cgdo": "cgdol", "cgso": "cgsol"}}

# kits whose decks keep the form of the SKY130 block's signed-off runs, byte for byte
SIGNED_OFF_KITS = ("sky130",)


def instance(module, name, d, g, s, b, model, size):
    """One device line of a deck in the kit's form; sizes in um."""
    if module.NAME in SIGNED_OFF_KITS:
        return f"x{name} {d} {g} {s} {b} {model} W={size['w']:g} L={size['l']:g} nf={size.get('nf', 1)}"
    return module.instance(name, d, g, s, b, model, size["w"], size["l"], size.get("nf", 1))


def vector(module, name, model, quantity):
    """The ngspice vector of one figure of a device in the kit's models, or None where they print no such figure."""
    known = module.OP_NAMES.get(quantity) or MODEL_NAMES.get(module.NAME, {}).get(quantity)
    if known is None:
        return None

    # take the kit's path to the device, since its op_vector only names the figures of the tables
    path = module.op_vector(name, model, "gm")
    return f"{path[:path.rindex('[')]}[{known}]"


def figure(table, name, source="the operating point"):
    if name not in table:
        raise ResidualError(f"{source} has no {name}")
    value = table[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ResidualError(f"{source} gives {name} = {value!r}, not a finite number")
    return float(value)


def positive(table, name, source="the operating point"):
    value = figure(table, name, source)
    if value <= 0:
        raise ResidualError(f"{source} gives {name} = {value!r}, not a positive number")
    return value


def spread(mismatch, role):
    if not isinstance(mismatch.get("sigma_vgs"), dict):
        raise ResidualError("the mismatch run has no sigma_vgs")
    return positive(mismatch["sigma_vgs"], role, "the mismatch run")


def sizes(spec):
    first = spec["sizes"]
    found = {role: first[role] for role in PMOS_ROLES + NMOS_ROLES + list(SWITCH_ROLES) if role != "pair_half"}
    found["pair_half"] = dict(first["pair"], w=first["pair"]["w"] / 2)
    return found


def uppers(spec):
    """Upper device of each composite role; the halved pair keeps the pair's, as the planted fault halves the role pair only."""
    first = spec["sizes"]
    found = {role: first[steps.UPPER[role]] for role in PMOS_ROLES + NMOS_ROLES
             if role in steps.UPPER and steps.UPPER[role] in first}
    if "pair" in found:
        found["pair_half"] = found["pair"]
    return found


def _ratio(one, other):
    return (one["w"] / one["l"]) / (other["w"] / other["l"])


def deck(spec, corner, module, switches=True):
    """Copies of each role, every copy drawing its own mismatch from the kit; a composite role's copies are whole stacks.

    With switches false the closed input switches are left out.
    """
    first, every, upper = spec["sizes"], sizes(spec), uppers(spec)
    vdd, vcm, iref = corner["vdd"], corner["vdd"] * corner["params"]["vcm_ratio"], spec["iref"]
    tail = iref * _ratio(first["tail"], first["bias"])
    load = iref * _ratio(first["load"], first["bias"])
    currents = {"pair": tail / 2, "pair_half": tail / 2, "mirror": tail / 2, "bias": iref, "tail": tail,
                "load": load, "second": load}
    models = {"pair": spec["pair"], "pair_half": spec["pair"], "nmos": spec["nmos"], "pmos": spec["pmos"]}

    # The kit's own mismatch section sets MC_MM_SWITCH=1; a .param ahead of the plain
    # corner section is overridden by that section's own MC_MM_SWITCH=0.
    lines = [
        "* residual offset, mismatch of each role",
        f".option seed={SEED}",
        module.corner_lib(corner["process"] + "_mm"),
        f".temp {corner['temp']}",
        f"vdd vdd 0 {vdd}",
        f"vcm cm 0 {vcm}",
    ]

    # diode-tied copies at the chosen currents
    for role in PMOS_ROLES + NMOS_ROLES:
        model = models.get(role, spec["pmos"] if role in PMOS_ROLES else spec["nmos"])
        rail = "vdd" if role in PMOS_ROLES else "0"
        for copy in range(COPIES):
            node = f"{role}_{copy}"
            if role in upper:
                # Every upper device takes its lower one's body; a copy's source is at the rail, so the pair's well is there either way.
                inner = f"x_{node}"
                lines += [instance(module, node, inner, node, rail, rail, model, every[role]),
                          instance(module, node + UPPER_SUFFIX, node, node, inner, rail, model, upper[role])]
            else:
                lines.append(instance(module, node, node, node, rail, rail, model, every[role]))
            lines.append(f"i{node} {node} 0 {currents[role]}" if role in PMOS_ROLES else f"i{node} vdd {node} {currents[role]}")

    # closed input switches at the common mode
    closed = SWITCH_ROLES if switches else {}
    for role, kind in closed.items():
        gate, body = ("vdd", "0") if kind == "nmos" else ("0", "vdd")
        for copy in range(COPIES):
            lines.append(instance(module, f"{role}_{copy}", "cm", gate, "cm", body, models[kind], every[role]))

    lines += [".control", "set numdgt=10", "op"]
    for role in PMOS_ROLES + NMOS_ROLES:
        lines.append("print " + " ".join(f"v({role}_{copy})" for copy in range(COPIES)))
    for role, kind in closed.items():
        names = []
        for copy in range(COPIES):
            drain, source = (vector(module, f"{role}_{copy}", models[kind], name) for name in ("qd", "qs"))
            if drain and source:
                lines.append(f"let q_{role}_{copy} = {drain} + {source}")
                names.append(f"q_{role}_{copy}")
        if names:
            lines.append("print " + " ".join(names))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def prints_charge(module, spec):
    """Whether the kit's device models print the channel charge qd and qs."""
    return vector(module, "switch", spec["nmos"], "qd") is not None


def spreads(spec, corner, build="build", charges=True):
    """Sigma of VGS of each role and of the input switches' channel charge, from one run.

    With charges false the switches are left out, for a kit whose switch charge charge.measure takes by transient.
    """
    module = kits.load(spec["kit"])
    folder = Path(build) / spec["kit"] / "opcheck" / "mismatch"

    # refuse a kit without channel charges before the run, as the injection term needs them
    if charges and not prints_charge(module, spec):
        raise ResidualError(f"the {spec['kit']} device models print no channel charge; the injection term can't be "
                            "predicted from this run")
    printed = spice.run(deck(spec, corner, module, charges), module.spiceinit(), folder)
    return read_spreads(printed, corner, folder, list(SWITCH_ROLES) if charges else [])


def read_spreads(printed, corner, folder, switches=tuple(SWITCH_ROLES)):
    vdd = corner["vdd"]
    found = {"run": str(folder), "seed": SEED, "copies": COPIES, "corner": corner["name"],
             "sigma_vgs": {}, "mean_vgs": {}, "switch_charge": {}}

    # gather the copies of each role
    for role in PMOS_ROLES + NMOS_ROLES + list(switches):
        if role in SWITCH_ROLES:
            names = [f"q_{role}_{copy}" for copy in range(COPIES)]
        else:
            names = [f"v({role}_{copy})" for copy in range(COPIES)]
        values = [printed[name] for name in names if name in printed and math.isfinite(printed[name])]
        if len(values) != COPIES:
            raise ResidualError(f"the mismatch run in {folder} gave {len(values)} of {COPIES} copies of {role}")
        if role in SWITCH_ROLES:
            found["switch_charge"][role] = {"mean": abs(statistics.fmean(values)), "sigma": statistics.stdev(values)}
            continue
        if role in PMOS_ROLES:
            values = [vdd - value for value in values]
        found["sigma_vgs"][role] = statistics.stdev(values)
        found["mean_vgs"][role] = statistics.fmean(values)

    # refuse a run without mismatch
    flat = [role for role, sigma in found["sigma_vgs"].items() if sigma <= 0]
    flat += [role for role, charge in found["switch_charge"].items() if charge["sigma"] <= 0]
    if flat:
        raise ResidualError(f"the mismatch run in {folder} shows no spread for {', '.join(flat)}; is the kit's mismatch switched on?")
    return found


def conditions(spec, corner):
    params = corner["params"]
    application = spec["application"]
    vdd = positive(corner, "vdd", "the corner")
    return {
        "fchop": positive(params, "fchop", "the corner"),
        "vdd": vdd,
        "vcm": vdd * positive(params, "vcm_ratio", "the corner"),
        "rbridge": positive(params, "rbridge", "the corner"),
        "closed_loop_gain": positive(application, "closed_loop_gain", "[application]"),
        "phase_asymmetry": positive(application, "phase_asymmetry", "[application]"),
    }


def composite(op, device):
    """Whether the op check gave a device of the operating point an upper device."""
    return f"{device}{UPPER_SUFFIX}_gm" in op


def stacked(op, device, name):
    """gm or gds of a role's device in the operating point; where the role is composite, of its stack from both devices."""
    if not composite(op, device):
        return positive(op, f"{device}_{name}")
    upper = device + UPPER_SUFFIX
    gm, gds, _ = stack.small_signal(positive(op, f"{device}_gm"), positive(op, f"{device}_gds"),
                                    positive(op, f"{upper}_gm"), abs(figure(op, f"{upper}_gmb")), positive(op, f"{upper}_gds"))
    return {"gm": gm, "gds": gds}[name]


def drain_device(op, device):
    """The device whose drain is a role's drain: the upper one of a stack."""
    return device + UPPER_SUFFIX if composite(op, device) else device


def gate_capacitance(op, device):
    """cgg of a role's gate, both devices of a stack counted."""
    found = positive(op, f"{device}_cgg")
    if composite(op, device):
        found += positive(op, f"{device}{UPPER_SUFFIX}_cgg")
    return found


def first_stage_gain(op):
    return stacked(op, "m1", "gm") / (stacked(op, "m1", "gds") + stacked(op, "m3", "gds"))


def balance_shift(op):
    """o1 above the mirror gate that balances M6 against M7's current."""
    return figure(op, "vgs6_at_i7") - positive(op, "vgs3_at_half_i5")


def o1_spread(op, mismatch):
    """Sigma of the o1 shift from M6, M7 and the bias mirror.

    M8 moves I7 and I5 in the same direction, so its two paths subtract.
    """
    load = stacked(op, "m7", "gm") / stacked(op, "m6", "gm")
    tail = stacked(op, "m5", "gm") / (2 * stacked(op, "m3", "gm"))
    return math.sqrt(spread(mismatch, "second") ** 2 + (load * spread(mismatch, "load")) ** 2
                     + ((load - tail) * spread(mismatch, "bias")) ** 2 + (tail * spread(mismatch, "tail")) ** 2)


def drain_capacitance(op, device):
    """Intrinsic, junction and overlap capacitance of a drain.

    BSIM4's intrinsic cdd of a wide upper device in weak inversion comes out slightly negative, so
    only the junction and the overlap need be positive.
    """
    return figure(op, f"{device}_cdd") + positive(op, f"{device}_capbd") + positive(op, f"{device}_cgdo")


def node_capacitance(op):
    """Capacitance of one swapped drain node: pair drain, mirror drain and two output switches."""
    switches = drain_capacitance(op, "mson") + drain_capacitance(op, "msop")
    return drain_capacitance(op, drain_device(op, "m1")) + drain_capacitance(op, drain_device(op, "m3")) + 2 * switches


def unchopped_spread(op, mismatch):
    """Sigma of the pair and mirror offset before chopping, at the input."""
    mirror = stacked(op, "m3", "gm") / stacked(op, "m1", "gm") * spread(mismatch, "mirror")
    return math.sqrt(2 * spread(mismatch, "pair") ** 2 + 2 * mirror ** 2)


def input_resistances(terms):
    """Source resistance at inp and at inn in the closed-loop testbench."""
    arm = terms["rbridge"] / 2
    gain = terms["closed_loop_gain"]
    branch = arm + GAIN_RESISTOR
    return arm, branch * (gain - 1) / gain


def second_stage(op, mismatch, terms):
    gain = first_stage_gain(op)
    return {"mean": balance_shift(op) / gain, "sigma": o1_spread(op, mismatch) / gain}


def switching(op, mismatch, terms):
    scale = 2 * terms["fchop"] * node_capacitance(op) / stacked(op, "m1", "gm")
    return {"mean": scale * balance_shift(op), "sigma": scale * o1_spread(op, mismatch)}


def channel_charge(op, charges, role, device):
    """Magnitude of one input switch's channel charge: the nominal one measured by transient where the check took it, else qd + qs."""
    measured = charges.get(role, {})
    if "nominal" in measured:
        return positive(measured, "nominal", f"the charge run's {role} charge")
    return abs(figure(op, f"{device}_qd") + figure(op, f"{device}_qs"))


def injection(op, mismatch, terms):
    """Charge left on the pair gates at each edge, drained through unequal source resistances.

    Half of each switch's channel charge is taken to reach the pin at an edge. The
    NMOS and PMOS charges are of opposite carriers, so they subtract in the mean and
    add in power in the spread; the two switches of one pin differ by sqrt 2 of one.
    """
    charges = mismatch.get("switch_charge", {})
    nmos = channel_charge(op, charges, "switch_in_n", "msin")
    pmos = channel_charge(op, charges, "switch_in_p", "msip")
    spread_n = positive(charges.get("switch_in_n", {}), "sigma", "the mismatch run's switch_in_n charge")
    spread_p = positive(charges.get("switch_in_p", {}), "sigma", "the mismatch run's switch_in_p charge")
    edge = (nmos - pmos) / 2
    difference = math.sqrt(2) * math.hypot(spread_n, spread_p) / 2
    plus, minus = input_resistances(terms)
    rate = 2 * terms["fchop"]
    return {"mean": rate * (plus - minus) * edge, "sigma": rate * math.hypot(plus, minus) * difference}


def duty_cycle(op, mismatch, terms):
    return {"mean": 0.0, "sigma": terms["phase_asymmetry"] * unchopped_spread(op, mismatch)}


def settling(op):
    return node_capacitance(op) / stacked(op, "m3", "gm")


def skew(op, terms):
    """Time between the turn-off of the output and the input chopper on one clock edge.

    The NMOS of each chopper turns off as its gate falls through the passed node
    plus its threshold; the PMOS devices have no drive at these nodes.
    """
    vdd = terms["vdd"]
    output_level = min(positive(op, "vgs3") + positive(op, "mson_vth"), vdd)
    input_level = min(terms["vcm"] + positive(op, "msin_vth"), vdd)
    return CLOCK_EDGE * abs(output_level - input_level) / vdd


def pair_dependent(op, mismatch, terms):
    window = settling(op) + skew(op, terms)
    return {"mean": 0.0, "sigma": 2 * terms["fchop"] * window * unchopped_spread(op, mismatch)}


FORMS = {"second_stage": second_stage, "switching": switching, "injection": injection,
         "duty_cycle": duty_cycle, "pair_dependent": pair_dependent}


def combine(parts):
    mean = math.fsum(part["mean"] for part in parts)
    sigma = math.sqrt(math.fsum(part["sigma"] ** 2 for part in parts))
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma}


def offset_limits(limits_path):
    try:
        rows = tomllib.loads(Path(limits_path).read_text()).get("spec", [])
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise ResidualError(f"{limits_path}: no readable limits file: {error}") from None
    row = next((row for row in rows if row.get("name") == "offset"), None)
    if row is None:
        raise ResidualError(f"{limits_path}: no offset row")
    return figure(row, "min", f"{limits_path}: the offset row"), figure(row, "max", f"{limits_path}: the offset row")


def inside(band, limits):
    least, greatest = limits
    return least <= band["low"] and band["high"] <= greatest


def halved_pair(op, mismatch):
    """The operating point and spreads with the input pair's width halved at the same length.

    A composite pair's lower device is halved under the same upper device, whose figures move with the node between them.
    """
    changed = dict(op)
    for name in ("gm", "gds", "cdd", "capbd", "cgdo"):
        changed[f"m1_{name}"] = figure(op, f"m1h_{name}")
    if composite(op, "m1"):
        for name in ("gm", "gmb", "gds", "cdd", "capbd", "cgdo"):
            changed[f"m1{UPPER_SUFFIX}_{name}"] = figure(op, f"m1h{UPPER_SUFFIX}_{name}")
    roles = dict(mismatch["sigma_vgs"], pair=spread(mismatch, "pair_half"))
    return changed, dict(mismatch, sigma_vgs=roles)


def band(op, mismatch, terms, limits):
    parts = {name: FORMS[name](op, mismatch, terms) for name in TERMS}
    plus, minus = input_resistances(terms)
    result = combine(list(parts.values()))
    result["inside"] = inside(result, limits)
    result["terms"] = parts
    result["figures"] = {
        "a1": first_stage_gain(op), "o1_shift": balance_shift(op), "o1_sigma": o1_spread(op, mismatch),
        "node_capacitance": node_capacitance(op), "settling": settling(op), "skew": skew(op, terms),
        "unchopped_sigma": unchopped_spread(op, mismatch), "r_inp": plus, "r_inn": minus,
    }
    return result


def predict(spec, corner, op, mismatch):
    """Predicted 3-sigma band of the offset row as built and with the pair halved."""
    terms = conditions(spec, corner)
    limits = offset_limits(spec["limits"])
    for role in PMOS_ROLES + NMOS_ROLES:
        spread(mismatch, role)
    built = band(op, mismatch, terms, limits)
    halved = band(*halved_pair(op, mismatch), terms, limits)
    return {"offset": built, "offset_half_pair": halved}


def report(spec, figures):
    """Lines of predictions.md for the offset row."""
    built, halved, mismatch = figures["offset"], figures["offset_half_pair"], figures["mismatch"]
    least, greatest = offset_limits(spec["limits"])
    micro = 1e6
    lines = ["## Residual offset at tt", "",
             f"The offset row asks for the 3-sigma band of the chopped input-referred offset to lie within "
             f"{least * micro:.0f} uV to {greatest * micro:.0f} uV. The prediction sums the systematic parts of five "
             "terms as the mean and the random parts in power as sigma. The second column set halves the input pair's "
             "width at the same length, the planted fault of the offset row.", "",
             "| Term | Mean (uV) | Sigma (uV) | Mean, pair halved (uV) | Sigma, pair halved (uV) |", "|---|---|---|---|---|"]
    for name in TERMS:
        one, other = built["terms"][name], halved["terms"][name]
        lines.append(f"| {TITLES[name]} | {one['mean'] * micro:+.2f} | {one['sigma'] * micro:.2f} | "
                     f"{other['mean'] * micro:+.2f} | {other['sigma'] * micro:.2f} |")
    lines.append(f"| total | {built['mean'] * micro:+.2f} | {built['sigma'] * micro:.2f} | "
                 f"{halved['mean'] * micro:+.2f} | {halved['sigma'] * micro:.2f} |")
    lines += ["", "| Case | 3-sigma band (uV) | Inside the limits |", "|---|---|---|",
              f"| as built | {built['low'] * micro:+.1f} to {built['high'] * micro:+.1f} | {'yes' if built['inside'] else 'no'} |",
              f"| pair halved | {halved['low'] * micro:+.1f} to {halved['high'] * micro:+.1f} | {'yes' if halved['inside'] else 'no'} |"]

    # figures behind the terms
    shown = built["figures"]
    lines += ["", "| Figure | As built | Pair halved |", "|---|---|---|"]
    rows = [("A1 (dB)", "a1", lambda value: f"{20 * math.log10(value):.1f}"),
            ("o1 shift VGS6(I7) - VGS3 (mV)", "o1_shift", lambda value: f"{value * 1e3:+.2f}"),
            ("sigma of the o1 shift (mV)", "o1_sigma", lambda value: f"{value * 1e3:.2f}"),
            ("swapped node capacitance (fF)", "node_capacitance", lambda value: f"{value * 1e15:.1f}"),
            ("settling C/gm3 (ns)", "settling", lambda value: f"{value * 1e9:.2f}"),
            ("chopper skew (ns)", "skew", lambda value: f"{value * 1e9:.2f}"),
            ("unchopped sigma (uV)", "unchopped_sigma", lambda value: f"{value * micro:.0f}"),
            ("source resistance at inp (kOhm)", "r_inp", lambda value: f"{value / 1e3:.2f}"),
            ("source resistance at inn (kOhm)", "r_inn", lambda value: f"{value / 1e3:.2f}")]
    for title, key, form in rows:
        lines.append(f"| {title} | {form(shown[key])} | {form(halved['figures'][key])} |")

    # spreads of the mismatch run
    every, upper = sizes(spec), uppers(spec)
    measured = "charge_runs" in mismatch
    subjects = "Sigma of VGS of each role" if measured else "Sigma of VGS of each role, and of the input switches' channel charge,"
    lines += ["", f"{subjects} over {mismatch['copies']} copies "
              f"in one ngspice run with the kit's mismatch models at {mismatch['corner']}, seed {mismatch['seed']} "
              f"({mismatch['run']}):", "",
              "| Role | W / L (um) | Mean VGS (V) | Sigma |", "|---|---|---|---|"]
    for role, sigma in mismatch["sigma_vgs"].items():
        shape = f"{every[role]['w']:g} / {every[role]['l']:g}"
        if role in upper:
            shape += f" under {upper[role]['w']:g} / {upper[role]['l']:g}"
        lines.append(f"| {role} | {shape} | {mismatch['mean_vgs'][role]:.4f} | {sigma * 1e3:.3f} mV |")
    if not measured:
        for role, charge in mismatch["switch_charge"].items():
            lines.append(f"| {role} | {every[role]['w']:g} / {every[role]['l']:g} | | {charge['sigma'] * 1e18:.1f} aC of {charge['mean'] * 1e18:.0f} aC |")

    # assumptions a reader can't see in the figures
    lines += ["", f"The chopper skew is the time between the NMOS turn-off of the output chopper (VGS3 plus its threshold, "
              f"or vdd if that is higher) and of the input chopper (vcm plus its threshold) on a {CLOCK_EDGE * 1e9:g} ns "
              "clock edge of the testbench. The PMOS switches have almost no drive at these nodes, so the NMOS devices "
              "set the edges. The settling and skew windows are counted in full at every edge, which bounds the "
              "pair-dependent term from above, since equal windows in both phases cancel. The duty-cycle term takes the "
              "greatest phase asymmetry of the design description. Half of each input switch's channel charge is taken "
              f"to leave at an edge, and inn sees Rg = {GAIN_RESISTOR / 1e3:g} kOhm of the testbench in series with its "
              "bridge arms."]
    return lines
