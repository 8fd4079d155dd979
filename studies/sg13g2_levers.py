#!/usr/bin/env python3
# SG13G2 composite-cascode levers

import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from ken_sizer import design, kits, lookup  # noqa: E402
from ken_sizer.sizing import composite, stack, steps  # noqa: E402

DESIGN = ROOT / "designs" / "chopamp.toml"
KIT = "sg13g2"
HOT = ("ss_hot", "tt_hot", "ff_hot", "sf_hot", "fs_hot")

# each attempt changes the composite search of the kit, or the reference current
ATTEMPTS = [
    ("larger capacitor and mirror units of more fingers, to cut the ripple and the mirror's VDSsat",
     {"miller_pieces": [8, 12], "mirror_fingers": [2, 4], "mirror_lengths": [8.0],
      "mirror_uppers": [(32, 4.0), (64, 4.0), (64, 8.0)], "bias_units": [], "pair_uppers": []}, None),
    ("composite bias, tail and load alone, with the longest and widest pairs, for the gain without a composite M6",
     {"pair_lengths": [4.0, 8.0], "pair_fingers": [128, 256], "mirror_lengths": [8.0], "mirror_uppers": [],
      "bias_units": [(1, 32, 0.5), (1, 64, 0.5), (1, 64, 1.0)], "pair_uppers": []}, None),
    ("half the reference current, to cut gm1 and with it the ripple",
     {"mirror_uppers": [(32, 4.0), (64, 4.0)], "bias_units": [], "pair_uppers": []}, 1.5e-6),
]


def run(search, iref):
    """The composite search with a changed space; the sizing or the nearest candidate, and the time."""
    module = kits.load(KIT)
    spec = design.load(DESIGN, KIT)
    if iref:
        spec["iref"] = iref
    kept = getattr(module, "COMPOSITE_SEARCH", {})
    module.COMPOSITE_SEARCH = dict(kept, **search)
    start = time.monotonic()
    try:
        found = steps.size(spec, DESIGN, composite, ROOT / "build", ROOT)
        error = None
    except steps.MillerError as refused:
        found, error = refused.nearest, refused
    finally:
        module.COMPOSITE_SEARCH = kept
    return found, error, time.monotonic() - start


# inequalities whose best least margin over an attempt's candidates is printed, each taken alone
SHOWN = ("gain >= limit + 6 dB", "3-sigma ripple and offset at the closed-loop gain inside the output swing",
         "VSD5 = vdd - vcm - VSG1 >= VDSsat5", "residual offset band within 60% of the limit",
         "lower device of the mirror stack: VDS >= VDSsat", "lower device of the second stack: VDS >= VDSsat",
         "lower device of the tail stack: VDS >= VDSsat")


def best_alone(spec, search, iref):
    """Greatest least-over-corners margin of each shown inequality over the attempt's candidates, with its corner."""
    module = kits.load(KIT)
    rows, conditions, points, headers = steps.setting(spec, DESIGN, ROOT / "build", ROOT)
    kept = getattr(module, "COMPOSITE_SEARCH", {})
    module.COMPOSITE_SEARCH = dict(kept, **search)
    try:
        candidates = list(composite.candidates(module))
    finally:
        module.COMPOSITE_SEARCH = kept
    best = {}
    for sizes in candidates:
        sizes = dict(sizes, nulling={"w": module.FINGER_WIDTH, "l": module.NULLING_LENGTH, "nf": 1})
        least = {}
        try:
            for point in points:
                found = steps.amplifier(point, sizes, iref or spec["iref"], headers)
                for _, rule, margin, unit in steps.amplifier_inequalities(found, rows, conditions["cload"], spec["slew_rate"]):
                    if rule in SHOWN and (rule not in least or margin < least[rule][0]):
                        least[rule] = (margin, unit, point.name)
        except (steps.MillerError, lookup.LookupError):
            continue
        for rule, value in least.items():
            if rule not in best or value[0] > best[rule][0]:
                best[rule] = value
    return {rule: (round(margin, 2), unit, corner) for rule, (margin, unit, corner) in best.items()}


def headroom(spec, sizes):
    """Least of VDSsat of the lower plus that of the upper device of M6 at the hot corners, at the bench's output."""
    rows, conditions, points, headers = steps.setting(spec, DESIGN, ROOT / "build", ROOT)
    least = None
    for point in points:
        if point.name not in HOT or "second_upper" not in sizes:
            continue
        first = steps.first_stage(point, sizes, spec["iref"])
        second = steps.second_stage(point, sizes, first["bias"], point.vdd * conditions["vcm_ratio"])["second"]
        total = second.lower_vdsat + second.upper_vdsat
        least = total if least is None or total < least else least
    return least


def knee(points, vout, current=18e-6, copies=6):
    """M6 built from each mirror unit of a grid at the hot corners: the lower device's margin and the stack's limit."""
    rows = []
    for fingers in (1, 2, 4, 8):
        for length in (4.0, 8.0):
            for factor in (16, 32, 64):
                for upper_length in (2.0, 4.0):
                    worst_margin, worst_limit = None, None
                    for point in points:
                        if point.name not in HOT:
                            continue
                        model = point.models["nmos"]
                        lower = lookup.Sized(model, "second", {"w": 2.0 * fingers * copies, "l": length, "nf": fingers * copies})
                        upper = lookup.Sized(model, "second_upper", {"w": 2.0 * fingers * copies * factor, "l": upper_length,
                                                                     "nf": fingers * copies * factor})
                        try:
                            found = stack.Stack(lower, upper).gate(current, vout)
                            margin, limit = found.lower_vds - found.lower_vdsat, found.limit
                        except lookup.LookupError:
                            margin, limit = float("-inf"), float("inf")
                        worst_margin = margin if worst_margin is None else min(worst_margin, margin)
                        worst_limit = limit if worst_limit is None else max(worst_limit, limit)
                    rows.append((fingers, length, factor, upper_length, worst_margin, worst_limit))
    return rows


def main():
    spec = design.load(DESIGN, KIT)
    rows, conditions, points, headers = steps.setting(spec, DESIGN, ROOT / "build", ROOT)
    vout = points[0].vdd * conditions["vcm_ratio"]
    print(f"SG13G2 output held at {vout:.3f} V by the benches")

    # scan M6 of six mirror units at 18 uA over the hot corners
    print("| Lower fingers | Lower L (um) | Upper fingers per lower | Upper L (um) | Least lower VDS - VDSsat (mV) "
          "| Greatest node + upper VDSsat (mV) |")
    print("|---|---|---|---|---|---|")
    for fingers, length, factor, upper_length, margin, limit in knee(points, vout):
        print(f"| {fingers} | {length:g} | {factor} | {upper_length:g} | {margin * 1e3:+.1f} | {limit * 1e3:.1f} |")
    results = []
    for title, search, iref in ATTEMPTS:
        print(f"attempt: {title}")
        found, error, seconds = run(search, iref)
        line = {"attempt": title, "seconds": round(seconds, 1), "sized": error is None}
        if error is not None:
            line["refused"] = str(error)
        if found:
            worst = {item["rule"]: (round(item["margin"], 2), item["unit"], item["corner"]) for item in found["worst"]}
            line["binding"] = found.get("binding")
            line["failing"] = {rule: margin for rule, margin in worst.items() if margin[0] < 0}
            line["sizes"] = {role: size for role, size in found["sizes"].items() if not role.startswith(("switch", "inverter"))}
            try:
                vdsat_sum = headroom(dict(spec, iref=iref or spec["iref"]), found["sizes"])
            except (steps.MillerError, stack.StackError) as refused:
                vdsat_sum = f"not evaluated: {refused}"
            line["m6_vdsat_sum_hot"] = vdsat_sum
        line["best_alone"] = best_alone(spec, search, iref)
        print(json.dumps(line, indent=1))
        results.append(line)
    return results


if __name__ == "__main__":
    main()
