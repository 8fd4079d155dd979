# Testbench measurements against known answers

import math
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, need, without_corner
from ken_sizer import schematic, spice

KIT = "sky130"
LIMITS = ROOT / "signoff" / "chopamp_sky130.limits.toml"
BOLTZMANN = 1.380649e-23
INPUT_SOURCE = "Vin inp bp dc 0 ac 1"

# behavioural two-pole amplifier with a known offset
TWO_POLE = (ROOT / "tests" / "cases" / "two_pole_chopamp.spice").read_text()
TWO_POLE_GAIN_DB = 80.0


def two_pole_margin():
    """Phase margin of the behavioural model, found by bisection on its magnitude."""
    low, high = 1.0, 1e9
    for _ in range(200):
        frequency = math.sqrt(low * high)
        magnitude = 1e4 / math.hypot(1, frequency / 100) / math.hypot(1, frequency / 1.6e6)
        low, high = (frequency, high) if magnitude > 1 else (low, frequency)
    return 180 - math.degrees(math.atan(frequency / 100)) - math.degrees(math.atan(frequency / 1.6e6))


def edited(text, old, new):
    assert old in text, f"the deck has no {old!r} to replace"
    return text.replace(old, new)


class Bench:
    """Runs a deck, or an edited copy of one, through signoff sim on the schematic at tt."""

    def __init__(self, build, folder):
        need("signoff")
        self.netlists = build / "xschem" / KIT
        self.folder = folder
        (folder / "signoff").mkdir(parents=True)
        shutil.copy(LIMITS, folder / "signoff" / LIMITS.name)
        self.runs = 0

    def deck(self, bench):
        # sign-off loads the corner's models itself, as in make benches
        return without_corner((self.netlists / f"tb_{bench}.spice").read_text())

    def block(self):
        return (self.netlists / "chopamp.spice").read_text()

    def run(self, bench, deck=None, block=None, samples=0, extra=()):
        """Figures printed at tt, or {sample: figures} with samples."""
        self.runs += 1
        case = self.folder / f"case{self.runs}"
        case.mkdir()
        (case / "deck.spice").write_text(deck or self.deck(bench))
        (case / "chopamp.spice").write_text(block or self.block())
        benches = [bench, *extra]
        for name in extra:
            (case / f"{name}.spice").write_text(self.deck(name))
        decks = {bench: case / "deck.spice", **{name: case / f"{name}.spice" for name in extra}}
        entries = "".join(f'\n[[bench]]\nname = "{name}"\ndeck = "{path}"\n' for name, path in decks.items())
        config = case / "case.toml"
        config.write_text(f'include = "signoff/{LIMITS.name}"\nname = "case{self.runs}"\n[vars]\ntop = "chopamp"\n'
                          f'[[cell]]\nname = "chopamp"\nlayout = ""\nschematic = "{case / "chopamp.spice"}"\n'
                          f'ports = "inp inn out ibias ph1 ph2 vdd vss"\n{entries}')
        out = case / "out"
        print(f"signoff sim {bench} at tt, {samples} samples, case {self.runs}")
        done = subprocess.run(["signoff", "sim", str(config), *benches, "--corner", "tt", "--schematic",
                               "--samples", str(samples), "-j", "2", "--out", str(out)],
                              cwd=self.folder, capture_output=True, text=True, timeout=900)
        if done.returncode != 0:
            pytest.fail(f"signoff sim failed:\n{done.stdout}\n{done.stderr}")
        if samples:
            return {name: {index: read(out / "spec" / name / f"tt_sample_{index}" / "run.log")
                           for index in range(1, samples + 1)} for name in benches}
        return read(out / "spec" / bench / "tt" / "run.log")


def read(log):
    assert log.is_file(), f"no run log {log}"
    text = log.read_text()
    assert not re.search(r"(?mi)^\s*error\b", text), f"{log} holds an error"
    return {name.lower(): float(value) for name, value in spice.PRINTED.findall(text)}


@pytest.fixture(scope="module")
def bench(drawn_once, tmp_path_factory):
    return Bench(drawn_once, tmp_path_factory.mktemp("benches"))


@pytest.fixture(scope="module")
def plain(bench):
    """Figures of the unedited offset and noise decks."""
    return {"offset": bench.run("offset"), "noise": bench.run("noise")}


def test_offset_reads_back_a_known_input(bench, plain):
    base = plain["offset"]["vos"]
    for planted in (50e-6, -50e-6):
        deck = edited(bench.deck("offset"), INPUT_SOURCE, f"Vin inp bp dc {planted:g} ac 1")
        found = bench.run("offset", deck)["vos"]
        print(f"{planted * 1e6:+.0f} uV in series with inp: vos {found * 1e6:+.2f} uV against {base * 1e6:+.2f} uV")
        assert found - base == pytest.approx(planted, abs=2.5e-6)


def test_pair_offset_is_removed_running_and_seen_held(bench, plain):
    # Put -5 mV in series with the gate of M1, inside the input chopper.
    block = bench.block()
    line = next(line for line in block.splitlines() if line.startswith("XM1 "))
    planted = edited(block, line, "Vplant g1x g1 -5m\n" + line.replace("XM1 da g1 ", "XM1 da g1x ", 1))
    running = bench.run("offset", block=planted)["vos"]
    print(f"-5 mV at M1's gate, choppers running: vos {running * 1e6:+.2f} uV against {plain['offset']['vos'] * 1e6:+.2f} uV")
    assert abs(running - plain["offset"]["vos"]) < 50e-6

    # Hold the phases with the loop closed; M1 takes inn in phase 1, so the offset reads +5 mV.
    held_deck = edited(bench.deck("offset"), ".param hold=0 open=0", ".param hold=1 open=0")
    held = bench.run("offset", held_deck)["vos"]
    seen = bench.run("offset", held_deck, block=planted)["vos"]
    print(f"choppers held: vos {seen * 1e3:+.3f} mV with the -5 mV, {held * 1e3:+.3f} mV without")
    assert seen - held == pytest.approx(5e-3, rel=0.1)


def test_noise_adds_a_series_resistor(bench, plain):
    resistance = 10e3
    deck = edited(bench.deck("noise"), INPUT_SOURCE, f"Vin inp rs dc 0 ac 1\nRs rs bp {resistance:g}")
    found = bench.run("noise", deck)["vn_fchop"]
    base = plain["noise"]["vn_fchop"]
    added = math.sqrt(found ** 2 - base ** 2)
    expected = math.sqrt(4 * BOLTZMANN * (27 + 273.15) * resistance)
    print(f"noise {found * 1e9:.2f} nV/rtHz with {resistance:g} Ohm, {base * 1e9:.2f} without; "
          f"added {added * 1e9:.2f} against 4kTR {expected * 1e9:.2f}")
    assert added == pytest.approx(expected, rel=0.05)


def test_rejection_reads_back_a_coupled_share(bench):
    base = bench.run("rejection")
    share = 1e-3

    # couple a known share of the supply step, then of the common-mode step, into inp
    couplings = {"psr": f"Ein inp bp vol='{share:g}*(v(vdd)-1.62)'",
                 "cmr": f"Ein inp bp vol='{share:g}*(v(bridge)/2-0.486)'"}
    for figure, source in couplings.items():
        found = bench.run("rejection", edited(bench.deck("rejection"), INPUT_SOURCE, source))
        print(f"{figure}: {found[figure]:+.4e} with a share of {share:g} coupled, {base[figure]:+.4e} without")
        assert found[figure] - base[figure] == pytest.approx(share, rel=0.05)
    assert base["psrr_db"] == pytest.approx(-20 * math.log10(abs(base["psr"])), abs=0.01)
    assert base["cmrr_db"] == pytest.approx(-20 * math.log10(abs(base["cmr"])), abs=0.01)


def test_two_pole_model_through_the_ac_and_offset_benches(bench):
    ac = bench.run("ac", block=TWO_POLE)
    margin = two_pole_margin()
    print(f"two-pole model: gain {ac['gain_db']:.2f} dB, phase margin {ac['pm_deg']:.2f} deg against {margin:.2f} deg")
    assert ac["gain_db"] == pytest.approx(TWO_POLE_GAIN_DB, abs=0.1)
    assert ac["pm_deg"] == pytest.approx(margin, abs=0.5)

    # The closed loop at a gain of 100 keeps 1 % of the model's 37 uV in its finite gain.
    offset = bench.run("offset", block=TWO_POLE)
    print(f"two-pole model: vos {offset['vos'] * 1e6:.2f} uV against 37 uV planted")
    assert offset["vos"] == pytest.approx(37e-6 / (1 + 100 / 1e4), rel=0.02)


def test_yield_sample_has_the_offset_samples_mismatch(bench, plain):
    both = bench.run("offset", samples=2, extra=["yield"])
    for index in (1, 2):
        offset, sample = both["offset"][index]["vos"], both["yield"][index]["vos"]
        print(f"sample {index}: vos {offset * 1e6:+.3f} uV in the offset run, {sample * 1e6:+.3f} uV in the yield run, "
              f"{plain['offset']['vos'] * 1e6:+.3f} uV with no mismatch")
        assert sample == pytest.approx(offset, abs=0.05e-6)
        assert both["yield"][index]["pass"] in (0.0, 1.0)
    assert abs(both["offset"][1]["vos"] - both["offset"][2]["vos"]) > 1e-6, "the samples show no mismatch"


# yield judge on made-up figures, with no circuit behind them

INSIDE = {"gain_db": 70.01, "pm_deg": 55.01, "vn_fchop": 59.9e-9, "idd": 59.9e-6, "vos": 99.9e-6}
PAST = {"gain_db": 69.99, "pm_deg": 54.99, "vn_fchop": 60.1e-9, "idd": 60.1e-6, "vos": 100.1e-6}


def judge(figures, tmp_path, lines=()):
    rows = schematic.binding_rows(LIMITS)
    control = ["op", *lines] + [f"let {name} = {value}" for name, value in figures.items()]
    for analysis in ("ac", "noise", "tran"):
        control += schematic.judge_lines(rows, analysis)
    control += ["let pass = $ok_ac and $ok_noise and $ok_tran", "print pass"]
    deck = "* yield judge\nv1 a 0 dc 0 ac 1\nr1 a 0 1\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    need("ngspice")
    folder = tmp_path / f"judge{len(list(tmp_path.iterdir()))}"
    folder.mkdir()
    (folder / "judge.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "judge.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    printed = dict(spice.PRINTED.findall(done.stdout))
    if "pass" not in printed:
        raise spice.SpiceError(f"the judge printed no pass:\n{done.stdout}{done.stderr}")
    return float(printed["pass"])


def test_yield_judge_inside_every_limit(tmp_path):
    assert judge(INSIDE, tmp_path) == 1


@pytest.mark.parametrize("figure", sorted(PAST))
def test_yield_judge_just_past_each_limit(tmp_path, figure):
    print(f"{figure} at {PAST[figure]:g}, the rest inside")
    assert judge({**INSIDE, figure: PAST[figure]}, tmp_path) == 0


@pytest.mark.parametrize("value, expected", [(-99.9e-6, 1), (-100.1e-6, 0), (100.1e-6, 0), (99.9e-6, 1)])
def test_yield_judge_offset_both_signs(tmp_path, value, expected):
    assert judge({**INSIDE, "vos": value}, tmp_path) == expected


def test_yield_judge_failed_measurement(tmp_path):
    # The deck's own lines: a 0 dB crossing that never comes leaves the phase margin at its start value.
    figures = {name: value for name, value in INSIDE.items() if name != "pm_deg"}
    lines = ["ac lin 2 1 10", "let phase_ugf = -1e30", "meas ac phase_ugf find v(a) at=-1e30",
             "let pm_deg = 180 + phase_ugf"]
    assert judge(figures, tmp_path, lines) == 0


def test_yield_judge_infinite_and_undefined_figures(tmp_path):
    # An infinite noise figure fails; a figure with no value at all stops ngspice, which voids the run.
    assert judge({**INSIDE, "vn_fchop": "1e308*10"}, tmp_path) == 0
    with pytest.raises(spice.SpiceError):
        judge({name: value for name, value in INSIDE.items() if name != "idd"}, tmp_path)


def test_yield_rows_from_the_limits_file(tmp_path):
    rows = schematic.binding_rows(LIMITS)
    print(rows)
    assert [name for name, _, _ in rows] == ["gain", "phase_margin", "supply_current", "noise", "offset"]
    assert dict((name, bounds) for name, _, bounds in rows)["offset"] == {"min": -100e-6, "max": 100e-6}


@pytest.mark.parametrize("text, message", [
    (None, "no limits file"),
    ("[[spec]\nname = ", "not a readable limits file"),
    ('[[spec]]\nname = "slew"\nfigure = "tran.slew"\nmin = 1\n', "measures no 'tran.slew'"),
    ('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = "70"\n', "no numeric min or max"),
    ('[[spec]]\nname = "psrr"\nfigure = "rejection.psrr_db"\nmin = 80\nstretch = true\n', "no binding row"),
])
def test_yield_rows_refuse_bad_limits(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.binding_rows(path)
