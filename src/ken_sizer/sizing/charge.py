# Input switch charge

import math
import statistics
from pathlib import Path

from .. import kits, spice
from ..design import CLOCK_EDGE
from . import residual

# held nodes on both sides of a switch, F, and their bleed to the common mode, ohm
HOLD = 1e-12
BLEED = 1e8

# time before and after the clock edge, and the transient's steps, s
SETTLE = 1e-9
EDGE_END = SETTLE + CLOCK_EDGE
AFTER = 2e-9
STEP = 10e-12
LARGEST_STEP = 20e-12

# gate sweep for the overlap charge, V
SWEEP_STEP = 0.01

# gate and body of each kind; the PMOS takes the complementary clock
TERMINALS = {"nmos": ("clock", "0"), "pmos": ("clock_bar", "vdd")}


def switches(spec):
    """Devices of the input gate: the NMOS, and the PMOS where the gate has one."""
    if "switch_in_n" not in spec["sizes"]:
        raise residual.ResidualError("the sizing has no switch_in_n")
    return [role for role in residual.SWITCH_ROLES if role in spec["sizes"]]


def deck(spec, corner, module, copies, mismatch):
    """One transient of each input switch between two held nodes at the common mode, its gate turned off over one edge.

    The charge moved into both nodes, less the charge that the gate's overlap capacitance couples
    over the same swing, compares with qd + qs, because BSIM4's qd and qs on SKY130 hold the
    intrinsic charge alone, with no overlap or junction charge. The bleed resistors set the held
    nodes at the operating point only and pass a negligible share of the charge over the transient.
    """
    sizes = spec["sizes"]
    vdd = corner["vdd"]
    vcm = vdd * corner["params"]["vcm_ratio"]
    models = {"nmos": spec["nmos"], "pmos": spec["pmos"]}
    roles = switches(spec)
    names = {role: [f"{role}_{copy}" for copy in range(copies)] for role in roles}

    # models, supply, common mode and clocks
    lines = ["* input switch charge over one clock edge"]
    if mismatch:
        lines += [f".option seed={residual.SEED}", module.corner_lib(corner["process"] + "_mm")]
    else:
        lines.append(module.corner_lib(corner["process"]))

    # Tighten reltol from 1e-3, so that the moved charge holds to about 0.01 aC: it is the difference of
    # two near charges, and at 1e-3 it moves by 0.4 aC with the time steps, against an SG13G2 PMOS charge below 1 aC.
    lines += [
        ".option reltol=1e-5",
        f".temp {corner['temp']}",
        f"vdd vdd 0 {vdd}",
        f"vcm cm 0 {vcm}",
        f"vclock clock 0 pwl(0 {vdd} {SETTLE:g} {vdd} {EDGE_END:g} 0)",
        "eclock clock_bar 0 vdd clock 1",
    ]

    # one switch per copy, each side held
    for role in roles:
        kind = residual.SWITCH_ROLES[role]
        gate, body = TERMINALS[kind]
        for name in names[role]:
            lines.append(residual.instance(module, name, f"d_{name}", gate, f"s_{name}", body, models[kind], sizes[role]))
            for side in ("d", "s"):
                lines += [f"c{side}_{name} {side}_{name} 0 {HOLD:g}", f"r{side}_{name} {side}_{name} cm {BLEED:g}"]

    # save the held nodes and the overlap capacitances
    lines += [".control", "set numdgt=10"]
    overlaps = {}
    for role in roles:
        model = models[residual.SWITCH_ROLES[role]]
        for name in names[role]:
            overlaps[name] = [residual.vector(module, name, model, figure) for figure in ("cgdo", "cgso")]
            lines.append(f"save v(d_{name}) v(s_{name}) {' '.join(overlaps[name])}")

    # charge moved into both held nodes over the edge
    lines += [f"tran {STEP:g} {EDGE_END + AFTER:g} 0 {LARGEST_STEP:g}",
              "let final = length(time) - 1", "let stop_time = time[final]", "print stop_time"]
    for role in roles:
        for name in names[role]:
            lines.append(f"let moved_{name} = {HOLD:g} * (v(d_{name})[final] - v(d_{name})[0] + v(s_{name})[final] - v(s_{name})[0])")
        lines.append("print " + " ".join(f"moved_{name}" for name in names[role]))

    # Sweep the clock down and integrate each copy's overlap capacitance along it; the PMOS gate
    # rises as the clock falls, so its integral is negated.
    lines.append(f"dc vclock {vdd} 0 -{SWEEP_STEP:g}")
    for role in roles:
        sign = "-" if residual.SWITCH_ROLES[role] == "pmos" else ""
        for name in names[role]:
            lines += [f"let coupled = integ({' + '.join(overlaps[name])})",
                      f"let overlap_{name} = {sign}coupled[length(coupled) - 1]"]
        lines.append("print " + " ".join(f"overlap_{name}" for name in names[role]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(printed, roles, copies, folder):
    """Moved charge, overlap charge and channel charge of each copy of each role, C, signed as the carriers."""
    stop = printed.get("stop_time")
    if stop is None or not math.isfinite(stop):
        raise residual.ResidualError(f"the charge run in {folder} printed no stop time of its transient")
    if stop < EDGE_END:
        raise residual.ResidualError(f"the transient in {folder} ends at {stop * 1e9:.3g} ns, before the clock edge "
                                     f"ends at {EDGE_END * 1e9:.3g} ns")
    found = {}
    for role in roles:
        found[role] = {"moved": [], "overlap": [], "charge": []}
        for copy in range(copies):
            for part in ("moved", "overlap"):
                name = f"{part}_{role}_{copy}"
                value = printed.get(name)
                if value is None or not math.isfinite(value):
                    raise residual.ResidualError(f"the charge run in {folder} printed no {name}")
                found[role][part].append(value)
            found[role]["charge"].append(found[role]["moved"][-1] - found[role]["overlap"][-1])
    return found


def transient(spec, corner, module, copies, mismatch, folder):
    """Run the deck in a folder of its own and read its copies."""
    roles = switches(spec)
    printed = spice.run(deck(spec, corner, module, copies, mismatch), module.spiceinit(), folder)
    return read(printed, roles, copies, folder)


def summary(nominal, drawn, folder):
    """Mean and sigma over the draws and the nominal magnitude of each role's channel charge, as injection reads them."""
    found = {}
    for role, copies in drawn.items():
        sigma = statistics.stdev(copies["charge"])
        if not sigma > 0:
            raise residual.ResidualError(f"the charge run in {folder} shows no spread for {role}; is the kit's mismatch switched on?")
        found[role] = {"mean": abs(statistics.fmean(copies["charge"])), "sigma": sigma,
                       "nominal": abs(nominal[role]["charge"][0]), "overlap": abs(nominal[role]["overlap"][0])}
    return found


def measure(spec, corner, build="build"):
    """Channel charge of each input switch at the corner: nominal from one run, over the kit's mismatch from another."""
    module = kits.load(spec["kit"])
    folder = Path(build) / spec["kit"] / "opcheck" / "charge"
    nominal = transient(spec, corner, module, 1, False, folder / "nominal")
    drawn = transient(spec, corner, module, residual.COPIES, True, folder / "mismatch")
    return {"charge_runs": {"nominal": str(folder / "nominal"), "mismatch": str(folder / "mismatch")}, "seed": residual.SEED,
            "copies": residual.COPIES, "corner": corner["name"], "switch_charge": summary(nominal, drawn, folder / "mismatch")}


def report(spec, measured):
    """Lines of predictions.md for the input switches' charge measured by transient, from measure's figures."""
    atto = 1e18
    lines = [f"The input switches' channel charge is measured by transient, since the {spec['kit']} device models "
             f"print none. Each switch sits between two held nodes of {HOLD * 1e12:g} pF at the common mode, and its "
             f"gate turns off over one {CLOCK_EDGE * 1e9:g} ns clock edge. The charge moved into both nodes, less the "
             "charge that the gate's overlap capacitance couples over the same swing, is taken in place of qd + qs. "
             f"The nominal charge comes from {measured['charge_runs']['nominal']}, and the spread from {measured['copies']} copies "
             f"with the kit's mismatch models at {measured['corner']}, seed {measured['seed']} ({measured['charge_runs']['mismatch']}).", "",
             "| Role | W / L (um) | Nominal (aC) | Overlap (aC) | Mean (aC) | Sigma (aC) |", "|---|---|---|---|---|---|"]
    for role, charge in measured["switch_charge"].items():
        size = spec["sizes"][role]
        lines.append(f"| {role} | {size['w']:g} / {size['l']:g} | {charge['nominal'] * atto:.1f} | "
                     f"{charge['overlap'] * atto:.1f} | {charge['mean'] * atto:.1f} | {charge['sigma'] * atto:.2f} |")
    return lines
