# Datasheet from a sign-off values table

import pytest

from conftest import ROOT
from ken_sizer import report

LIMITS = ROOT / "signoff" / "chopamp_sky130.limits.toml"
PREDICTIONS = {
    "gain_db": 88.7, "pm_deg": 83.1, "idd": 32.85e-6,
    "offset": {"mean": 26.1e-6, "sigma": 7.8e-6, "low": 2.7e-6, "high": 49.5e-6},
    "offset_half_pair": {"mean": 23.6e-6, "sigma": 7.3e-6, "low": 1.7e-6, "high": 45.5e-6},
}


def table(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_figures_land_in_their_corners(tmp_path):
    values = report.read_values(table(tmp_path, "row,where,value,unit,netlist\n"
                                      "gain,ss_hot,78.5,dB,layout\ngain,tt,88.4,dB,layout\n"
                                      "supply_current,tt,3.3e-05,A,layout\nphase_margin,tt,70.0,deg,schematic\n"))
    text = report.datasheet("sky130", LIMITS, values, PREDICTIONS, "a test run")
    gain = next(line for line in text.splitlines() if line.startswith("| gain |"))
    print(gain)
    assert gain.split(" | ")[3:5] == ["88.4", "78.5"]
    current = next(line for line in text.splitlines() if line.startswith("| supply_current |"))
    assert "| 33.00 |" in current and "at most 60.00" in current
    margin = next(line for line in text.splitlines() if line.startswith("| phase_margin |"))
    assert "70.0" not in margin.split(" | ")[3], "a schematic figure was shown as the layout's"


def test_schematic_against_extracted(tmp_path):
    layout = report.read_values(table(tmp_path, "row,where,value,unit,netlist\nphase_margin,tt,78.0,deg,layout\n"))
    plain = report.read_values(table(tmp_path, "row,where,value,unit,netlist\nphase_margin,tt,81.0,deg,schematic\n"))
    text = report.datasheet("sky130", LIMITS, layout, PREDICTIONS, "a test run", plain)
    line = next(line for line in text.splitlines() if line.startswith("| phase_margin | 81"))
    print(line)
    assert line.endswith("| -3 deg |")


def test_conditions_name_the_clock_edges_and_the_common_mode(tmp_path):
    values = report.read_values(table(tmp_path, "row,where,value,unit,netlist\ngain,tt,88.4,dB,layout\n"))
    text = report.datasheet("sky130", LIMITS, values, PREDICTIONS, "a test run")
    head = text.split("| Row |")[0]
    print(head)
    assert "with 5 ns edges at ph1 and ph2" in head
    assert "standard-cell buffer, raise the offset and move the rejection figures" in head
    assert "input common mode of 0.3 vdd, and the rejection bench moves it by 20 mV either way" in head
    assert "the offset row fails at sf_cold" in head
    other = report.datasheet("sg13g2", ROOT / "signoff" / "chopamp_sg13g2.limits.toml", values, PREDICTIONS, "a test run")
    head = other.split("| Row |")[0]
    assert "with 5 ns edges" in head and "0.3 vdd" in head
    assert "standard-cell" not in head and "sf_cold" not in head, "a SKY130 finding was written on another kit's page"


def test_missing_table_fails(tmp_path):
    with pytest.raises(report.ReportError, match="no values"):
        report.read_values(tmp_path / "values.csv")


def test_garbled_table_fails(tmp_path):
    with pytest.raises(report.ReportError, match="not a sign-off values table"):
        report.read_values(table(tmp_path, "gain;tt;88\n"))
    with pytest.raises(report.ReportError, match="not a number"):
        report.read_values(table(tmp_path, "row,where,value,unit,netlist\ngain,tt,eighty,dB,layout\n"))


def test_layout_figure_shown_once(tmp_path):
    values = report.read_values(table(tmp_path, "row,where,value,unit,netlist\narea,the bounding box of chopamp,11241.3,um2,layout\n"))
    text = report.datasheet("sky130", LIMITS, values, PREDICTIONS, "a test run")
    line = next(line for line in text.splitlines() if line.startswith("| area"))
    print(line)
    assert "| 11241 | same |" in line and "at most 20000" in line


def test_offset_predictions_beside_the_measured_row(tmp_path):
    values = report.read_values(table(tmp_path, "row,where,value,unit,netlist\n"
                                      "offset,\"tt, 3sigma of 50 samples\",4.4e-05,V,layout\n"
                                      "offset,\"tt, 3sigma of 50 samples\",-1.4e-05,V,layout\n"))
    fault = {"low": -20e-6, "high": 34e-6}
    text = report.datasheet("sky130", LIMITS, values, PREDICTIONS, "a test run", fault=fault)
    row = next(line for line in text.splitlines() if line.startswith("| offset |"))
    print(row)
    assert row.split(" | ")[3:5] == ["-14.0 to 44.0 (3sigma of 50 samples)", "not run"]
    assert row.endswith("| 2.7 to 49.5 |")
    built = next(line for line in text.splitlines() if line.startswith("| as built |"))
    halved = next(line for line in text.splitlines() if line.startswith("| input pair's width halved"))
    print(built)
    print(halved)
    assert built == "| as built | 26.1 | 7.8 | 2.7 to 49.5 | -14.0 to 44.0 |"
    assert halved.endswith("| 23.6 | 7.3 | 1.7 to 45.5 | -20.0 to 34.0 |")


def sample_runs(folder, values):
    for index, value in enumerate(values, 1):
        run = folder / f"tt_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"out_mean = 0.48\nvos = {value}\nidd = 3.3e-05\n")
    return folder


@pytest.mark.parametrize("values", [[10e-6, 20e-6, 30e-6], [30e-6, 10e-6, 20e-6]], ids=["rising", "falling"])
def test_fault_band_from_sample_runs(tmp_path, values):
    # mean 20 uV and sample sigma 10 uV, so the band is -10 uV to 50 uV in either order
    band = report.sample_band(sample_runs(tmp_path / "offset", values))
    print(band)
    assert band["samples"] == 3
    assert band["mean"] == pytest.approx(20e-6) and band["sigma"] == pytest.approx(10e-6)
    assert (band["low"], band["high"]) == (pytest.approx(-10e-6), pytest.approx(50e-6))


@pytest.mark.parametrize("values, message", [
    ([], "0 sample runs"), ([10e-6], "1 sample runs"), ([10e-6, "nan"], "not finite"), ([10e-6, "12u"], "not a number"),
    ([10e-6, "11e-6\nvos = 12e-6"], "2 lines"),
])
def test_fault_band_refuses_missing_or_garbled_runs(tmp_path, values, message):
    folder = sample_runs(tmp_path / "offset", values)
    with pytest.raises(report.ReportError, match=message):
        report.sample_band(folder)


@pytest.mark.parametrize("case, change", [
    ("offset", None), ("offset_half_pair", None), ("offset", {"high": float("nan")}), ("offset_half_pair", {"sigma": "7.3"}),
])
def test_missing_or_garbled_offset_prediction_fails(tmp_path, case, change):
    print(f"{case}: {'missing' if change is None else change}")
    predictions = dict(PREDICTIONS)
    if change is None:
        del predictions[case]
    else:
        predictions[case] = dict(predictions[case], **change)
    values = report.read_values(table(tmp_path, "row,where,value,unit,netlist\ngain,tt,88.4,dB,layout\n"))
    with pytest.raises(report.ReportError, match=f"{case} band"):
        report.datasheet("sky130", LIMITS, values, predictions, "a test run")
