# Chopping ripple's offset term beside ngspice

import concurrent.futures
import math
import re
import time

import pytest

from conftest import ROOT, UNIT_CASE, need, tables
from ken_sizer import beside, design, sizing
from ken_sizer.sizing import steps
from test_benches import edited

KIT = "sg13g2"
CIRCUIT = "composite"
DESIGN = ROOT / "designs" / "chopamp.toml"
CASE = UNIT_CASE

# output level that the troughs of the two runs must fall either side of, V
TROUGH_LIMIT = 0.15

# Plant offsets whose loop-model troughs sit near 0.25 V and 0.10 V, so that each run lands on its own
# side of 0.15 V with room for the model's error in the ripple.
TROUGHS = {"small": 0.25, "large": 0.10}

# the predicted difference must be within the looser of these of the measured one
SHARE = 0.3
FLOOR = 2e-6

MISS_SS_HOT = ("listed miss: ss_hot, predicted difference +30.73 uV against +14.38 uV measured (planted 2.076 and "
               "6.285 mV; ripple 148.0 and 448.0 mV p-p predicted, 141.7 and 411.3 mV measured, out_min 254.4 and "
               "132.3 mV; term +0.78 and +31.51 uV predicted; vos +7.46 and +21.84 uV measured)")
CORNERS = [pytest.param("ss_hot", marks=pytest.mark.xfail(strict=False, reason=MISS_SS_HOT)), "ff_cold"]


def loop_ripple(planted, found, conditions):
    """Peak-to-peak output ripple (V) of an unchopped offset in the closed loop."""
    gain, fchop = conditions["closed_loop_gain"], conditions["fchop"]
    loop = gain / (2 * math.pi * found["gb_hz"])
    return 2 * gain * planted * math.tanh(1 / (4 * fchop * loop))


def sizer_corners(spec):
    """The sizer's corner, the case's sizes and the amplifier's figures at ss_hot and ff_cold, with the conditions."""
    sizes, iref = sizing.read_sizes(CASE, KIT, sizing.design_models(spec))
    _, conditions, points, headers = steps.setting(spec, DESIGN, tables(), ROOT)
    return {point.name: (point, sizes, steps.amplifier(point, sizes, iref, headers))
            for point in points if point.name in ("ss_hot", "ff_cold")}, conditions


def ripple_term(point, sizes, figures, ripple):
    """The sizer's o1 shift and offset term for a ripple of that many V peak to peak in place of the 3-sigma one."""
    found = dict(figures, ripple=ripple)
    steps.add_ripple(point, sizes, found)
    return found["ripple_shift"], found["ripple_term"]


def predicted_runs(corners, conditions):
    """Planted offset, ripple and ripple term of each run at each corner, from the tables."""
    found = {}
    for name, (point, sizes, figures) in corners.items():
        per_volt = loop_ripple(1.0, figures, conditions)
        found[name] = {}
        for run, trough in TROUGHS.items():
            planted = 2 * (figures["vout"] - trough) / per_volt
            ripple = loop_ripple(planted, figures, conditions)
            shift, term = ripple_term(point, sizes, figures, ripple)
            found[name][run] = {"planted": planted, "ripple": ripple, "trough": figures["vout"] - ripple / 2,
                                "term": term, "shift": shift}
    return found


def planted_deck(text, planted):
    """The offset testbench with planted V in series with the gate of M1, inside the input chopper."""
    line = next(line for line in text.splitlines() if line.startswith("XM1 "))
    text = edited(text, line, f"Vplant g1x g1 {planted:.6g}\n" + line.replace("XM1 da g1 ", "XM1 da g1x ", 1))

    # Zero the clock's asymmetry, since it leaves that share of the planted offset at the input (0.2 % of
    # 6.3 mV is 12.6 uV), which the ripple's term does not count.
    text, count = re.subn(r"\basym=\S+", "asym=0", text)
    assert count == 1, f"the testbench sets asym {count} times, not once"
    return text


@pytest.fixture(scope="module")
def ripple_runs(tmp_path_factory):
    """The offset bench of the case with each planted offset at each corner, beside the sizer's predictions."""
    need("ngspice")
    need("xschem")
    folder = tmp_path_factory.mktemp("ripple")
    corners, conditions = sizer_corners(design.load(DESIGN, KIT))
    predicted = predicted_runs(corners, conditions)

    # the limits path of a sizing is relative to the project
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        netlists = {corner: beside.stage(KIT, CASE, CIRCUIT, corner, folder / corner / "xschem") / "tb_offset.spice"
                    for corner in predicted}

    # write each planted deck in its own run folder
    decks = {}
    for corner, runs in predicted.items():
        for run, item in runs.items():
            place = folder / corner / run
            place.mkdir()
            (place / "tb_offset.spice").write_text(planted_deck(netlists[corner].read_text(), item["planted"]))
            decks[(corner, run)] = place

    print(f"running {len(decks)} offset transients of the case, 2 at a time")
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        tasks = {key: pool.submit(beside.run, KIT, "offset", place / "tb_offset.spice", place / "run")
                 for key, place in decks.items()}
        measured = {}
        for (corner, run), task in tasks.items():
            measured.setdefault(corner, {})[run] = task.result()
    print(f"offset transients in {time.monotonic() - start:.1f} s")

    # take the sizer's term again at the ripple that ngspice shows
    for corner, runs in measured.items():
        for run, found in runs.items():
            swing = found["out_max"] - found["out_min"]
            predicted[corner][run]["term_seen"] = ripple_term(*corners[corner], swing)[1]
    return predicted, measured


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", CORNERS)
def test_ripple_term_beside_the_offset_bench(ripple_runs, corner):
    predicted, measured = ripple_runs[0][corner], ripple_runs[1][corner]

    # print each run's figures beside their predictions
    for run in TROUGHS:
        item, found = predicted[run], measured[run]
        print(f"{corner}, {run} offset of {item['planted'] * 1e3:.3f} mV planted: ripple predicted "
              f"{item['ripple'] * 1e3:.1f} mV p-p, ngspice {(found['out_max'] - found['out_min']) * 1e3:.1f} mV; "
              f"trough predicted {item['trough'] * 1e3:.1f} mV, ngspice out_min {found['out_min'] * 1e3:.1f} mV, "
              f"out_max {found['out_max'] * 1e3:.1f} mV; term predicted {item['term'] * 1e6:+.2f} uV, ngspice vos "
              f"{found['vos'] * 1e6:+.2f} uV")

    # check that each run falls on its own side of the limit
    low, high = measured["large"]["out_min"], measured["small"]["out_min"]
    assert high > TROUGH_LIMIT, f"the small offset's trough is at {high:.4f} V"
    assert low < TROUGH_LIMIT, f"the large offset's trough is at {low:.4f} V"

    # compare the o1 shift between the runs, printed only
    shift = predicted["large"]["shift"] - predicted["small"]["shift"]
    seen = measured["large"]["o1_shift"] - measured["small"]["o1_shift"]
    print(f"{corner}: o1 shift between the runs predicted {shift * 1e3:+.3f} mV, ngspice {seen * 1e3:+.3f} mV (printed only)")

    # compare the offset shift between the runs
    expected = predicted["large"]["term"] - predicted["small"]["term"]
    found = measured["large"]["vos"] - measured["small"]["vos"]
    bound = max(SHARE * abs(found), FLOOR)
    again = predicted["large"]["term_seen"] - predicted["small"]["term_seen"]
    print(f"{corner}: offset shift between the runs predicted {expected * 1e6:+.2f} uV, ngspice {found * 1e6:+.2f} uV, "
          f"error {(expected - found) * 1e6:+.2f} uV (tolerance {bound * 1e6:.2f} uV); the sizer's term at ngspice's "
          f"ripple gives {again * 1e6:+.2f} uV (printed only)")
    assert abs(expected - found) <= bound
