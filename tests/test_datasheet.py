"""Tests of tools/datasheet.py on the small hand-made run in tests/cases/datasheet, without ngspice."""

import importlib.util
import json
import os
import shutil
import subprocess
import sys

import pytest

TESTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TESTS)
SCRIPT = os.path.join(ROOT, "tools", "datasheet.py")
FIXTURES = os.path.join(TESTS, "cases", "datasheet")
CONFIG = "tests/cases/datasheet/bias.toml"

specification = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(os.path.join(FIXTURES, "values.csv"), folder / "spec" / "values.csv")
    shutil.copy(os.path.join(FIXTURES, "report.json"), folder / "report.json")
    return folder


def write(run, output):
    return subprocess.run(
        [sys.executable, SCRIPT, "--no-plots", "--run", str(run), "--config", CONFIG, "--output", str(output)],
        capture_output=True, text=True, cwd=ROOT,
    )


def table(text):
    """{row: [limit, min, typ, max, unit, status]} of the specification table."""
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 7 and cells[0] not in ("row", "---"):
            rows[cells[0]] = cells[1:]
    return rows


def refused(run, tmp_path, reason):
    output = tmp_path / "datasheet.md"
    output.write_text("the datasheet before\n")
    result = write(run, output)
    assert result.returncode != 0, result.stdout
    assert reason in result.stderr
    assert output.read_text() == "the datasheet before\n"
    assert [name for name in os.listdir(tmp_path) if name.startswith(".datasheet")] == []


def edit_values(run, old, new):
    path = run / "spec" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def edit_report(run, change):
    path = run / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


# the table

def test_hand_made_run(run, tmp_path):
    result = write(run, tmp_path / "datasheet.md")
    assert result.returncode == 0, result.stderr
    rows = table((tmp_path / "datasheet.md").read_text())
    assert rows["line_regulation"] == ["at most 3", "0.2900", "0.3500 to 0.3600", "0.4500", "%/V", "met"]
    assert rows["supply_current"] == ["at most 35", "7.900", "11.70", "18.60", "uA", "met"]
    assert rows["corner_spread"] == ["3.75 to 6.25", "3.420", "5.030 to 5.040", "8.000", "uA", "missed (stretch)"]
    assert rows["sink_current_tt"] == ["4.5 to 5.5", "5.030", "5.030 to 5.040", "5.040", "uA", "met"]
    assert rows["mismatch_out1"] == ["at most 1.5", "0.4800", "0.4800", "0.6100", "%", "met"]
    assert rows["startup_mismatch"][1:4] == ["5e-06", "", "0.00017"]
    assert rows["area"] == ["at most 15000", "27708", "27708", "27708", "um2", "missed, open item"]
    assert rows["ratio_mean_out1"][-1] == "met (stretch)"
    assert "| ratio_5sigma_out1 | 96.94 |" in (tmp_path / "datasheet.md").read_text()


@pytest.mark.parametrize("pairs", [
    [("tt", 0.35), ("tt", 0.36), ("ff_hot", 0.29), ("ss_cold", 0.45)],
    [("ss_cold", 0.45), ("ff_hot", 0.29), ("tt", 0.36), ("tt", 0.35)],
])
def test_least_typical_greatest_in_either_order(pairs):
    found = [datasheet.Value("row", corner, corner, value, False) for corner, value in pairs]
    least, typical, greatest = datasheet.summary(found)
    assert (least, greatest) == (0.29, 0.45)
    assert sorted(typical) == [0.35, 0.36]


def test_samples_at_tt_are_not_typical():
    found = [datasheet.Value("row", "tt sample 1", "tt", 2.0, True), datasheet.Value("row", "tt", "tt", 1.0, False)]
    assert datasheet.summary(found) == (1.0, [1.0], 2.0)


# values.csv

def test_missing_values(run, tmp_path):
    os.remove(run / "spec" / "values.csv")
    refused(run, tmp_path, "values.csv")


@pytest.mark.parametrize("old, new, reason", [
    ("line_regulation,ss_cold vdd=1.8,0.45,", "line_regulation,ss_cold vdd=1.8,0.4.5,", "is not a number"),
    ("supply_current,tt,11.7,", "supply_current,tt,nan,", "is not finite"),
    ("row,where,value,unit,netlist", "row,where,value,unit", "the header is not"),
    ("row,where,value,unit,netlist", "where,row,value,unit,netlist", "the header is not"),
    ("supply_current,tt,11.7,uA,layout", "supply_current,tt,11.7,uA", "4 fields"),
    ("supply_current,tt,11.7,uA,", "supply_current,tt,11.7,mA,", "unit 'mA'"),
    ("supply_current,tt,11.7,", "supply_current,typical,11.7,", "names no corner"),
    ("supply_current,tt,11.7,", "supply_curent,tt,11.7,", "is no row of"),
    ("supply_current,tt,11.7,uA,layout", "supply_current,tt,11.7,uA,both", "netlist 'both'"),
    ("area,the bounding box of bias,", "area,the bounding box of pair,", "names no corner"),
])
def test_garbled_values(run, tmp_path, old, new, reason):
    edit_values(run, old, new)
    refused(run, tmp_path, reason)


def test_values_of_two_netlists(run, tmp_path):
    edit_values(run, "supply_current,tt,11.7,uA,layout", "supply_current,tt,11.7,uA,schematic")
    refused(run, tmp_path, "values on layout and schematic")


# report.json

def test_missing_report(run, tmp_path):
    os.remove(run / "report.json")
    refused(run, tmp_path, "report.json")


def test_report_not_json(run, tmp_path):
    (run / "report.json").write_text('{"name": "bias", "checks": ')
    refused(run, tmp_path, "not JSON")


@pytest.mark.parametrize("change, reason", [
    (lambda report: report["checks"].pop("spec"), "no checks.spec.items"),
    (lambda report: report["checks"]["spec"].update(items={}), "no checks.spec.items"),
    (lambda report: report["checks"]["spec"]["items"][0].pop("status"), "without a name, status or text"),
    (lambda report: report.update(verdict="PARTIAL"), "not complete"),
    (lambda report: report.update(name="prims"), "is a run of prims"),
    (lambda report: report.pop("figures"), "no figures"),
    (lambda report: report["figures"].pop("ratio_5sigma_out1"), "no figure ratio_5sigma_out1"),
])
def test_garbled_report(run, tmp_path, change, reason):
    edit_report(run, change)
    refused(run, tmp_path, reason)


def drop_item(name):
    def change(report):
        report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"] if item["name"] != name]
    return change


def test_row_missing_from_the_run(run, tmp_path):
    path = run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("supply_current,")))
    edit_report(run, drop_item("supply_current"))
    refused(run, tmp_path, "lacks row supply_current (no values and no item)")


def test_row_without_item(run, tmp_path):
    edit_report(run, drop_item("supply_current"))
    refused(run, tmp_path, "values but no item of row supply_current")


def test_stretch_row_without_note(run, tmp_path):
    edit_report(run, lambda report: report["checks"]["spec"].update(notes=[]))
    refused(run, tmp_path, "values but no item of row corner_spread")


def test_row_without_values(run, tmp_path):
    path = run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("area,")))
    refused(run, tmp_path, "no value of row area")


# picks over corners

def values_of(pairs):
    return [datasheet.Value("row", corner, corner, value, False) for corner, value in pairs]


@pytest.mark.parametrize("pairs", [
    [("tt", 5.0), ("ss_cold", 3.4), ("ff_hot", 8.0)],
    [("ff_hot", 8.0), ("ss_cold", 3.4), ("tt", 5.0)],
])
def test_current_extremes_in_either_order(pairs):
    config = datasheet.load_config(os.path.join(ROOT, CONFIG))
    run = datasheet.Run("", {"corner_spread": values_of(pairs)}, "layout", {}, {}, "", "")
    assert datasheet.current_extremes(config, run) == ("ff_hot", "ss_cold")


@pytest.mark.parametrize("first, second", [(0.61, 0.48), (0.48, 0.61)])
def test_worst_mismatch_corner_in_either_order(first, second):
    config = datasheet.load_config(os.path.join(ROOT, CONFIG))
    run = datasheet.Run("", {"mismatch_out1": values_of([("tt", first), ("ss_cold", second)])}, "layout", {}, {}, "", "")
    assert datasheet.worst_mismatch_corner(config, run) == ("tt" if first > second else "ss_cold")


@pytest.mark.parametrize("figures", [{"tt": 10.0e-6, "ss_cold": 11.3e-6}, {"ss_cold": 11.3e-6, "tt": 10.0e-6}])
def test_slowest_in_either_order(figures):
    assert datasheet.greatest(figures) == "ss_cold"
    assert datasheet.least(figures) == "tt"


def test_nothing_to_pick():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.greatest({})


# curves

TIMES = [float(step) for step in range(6)]


def test_settle_time_at_the_band():
    inside = [0.0, 2.0, 4.0, 5.0 * (1 + datasheet.SETTLE_BAND) * 0.9999, 5.0, 5.0]
    past = [0.0, 2.0, 4.0, 5.0 * (1 + datasheet.SETTLE_BAND) * 1.0001, 5.0, 5.0]
    assert datasheet.settle_time(TIMES, inside) == 3.0
    assert datasheet.settle_time(TIMES, past) == 4.0


def test_settle_time_of_a_block_that_never_started():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.settle_time(TIMES, [0.0] * 6)


def test_knee_at_the_band():
    voltages = [0.0, 0.1, 0.2, 0.3, 0.9, 1.8]
    inside = [0.0, 3.0, 5.0 * (1 - datasheet.KNEE_BAND) * 1.0001, 5.0, 5.0, 5.01]
    past = [0.0, 3.0, 5.0 * (1 - datasheet.KNEE_BAND) * 0.9999, 5.0, 5.0, 5.01]
    assert datasheet.knee_voltage(voltages, inside) == 0.2
    assert datasheet.knee_voltage(voltages, past) == 0.3


def curve(swept):
    return {"time": [float(index) for index in range(len(swept))], "vout": swept, "iout_ua": [5.0] * len(swept)}


def test_rising_part_from_the_last_minimum():
    part = datasheet.rising_part(curve([0.9, 0.4, 0.0, 0.0, 0.9, 1.8]), "vout", 0.0, 1.8)
    assert part["vout"] == [0.0, 0.9, 1.8]
    assert part["time"] == [3.0, 4.0, 5.0]


@pytest.mark.parametrize("swept", [
    [0.9, 0.0, 0.9, 1.8 - 2 * datasheet.SWEEP_TOLERANCE_V],
    [0.9, 2 * datasheet.SWEEP_TOLERANCE_V, 0.9, 1.8],
    [0.9, 0.0, 1.8, 1.2, 1.8],
])
def test_rising_part_that_misses_the_range(swept):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rising_part(curve(swept), "vout", 0.0, 1.8)


def test_rising_part_within_the_tolerance():
    part = datasheet.rising_part(curve([0.9, 0.5 * datasheet.SWEEP_TOLERANCE_V, 0.9, 1.8 - 0.5 * datasheet.SWEEP_TOLERANCE_V]),
                                 "vout", 0.0, 1.8)
    assert len(part["vout"]) == 3


def write_curve(path, header, rows):
    path.write_text("\n".join([header] + [" ".join(f"{value:.6e}" for value in row) for row in rows]) + "\n")


def good_rows(points=datasheet.MIN_POINTS):
    return [(1e-6 * index, 0.01 * index, 5.0) for index in range(points)]


def test_read_curve(tmp_path):
    write_curve(tmp_path / "curve.txt", " time  vout  iout_ua ", good_rows())
    found = datasheet.read_curve(tmp_path / "curve.txt", ["vout", "iout_ua"])
    assert len(found["vout"]) == datasheet.MIN_POINTS and found["iout_ua"][-1] == 5.0


@pytest.mark.parametrize("header, rows, reason", [
    ("time vout", good_rows(), "the header is not"),
    ("time vout iout_ua", good_rows(datasheet.MIN_POINTS - 1), "fewer than"),
    ("time vout iout_ua", good_rows()[:5] + [(1e-5, 0.1)] + good_rows()[6:], "2 columns"),
    ("time vout iout_ua", [good_rows()[1]] + good_rows(), "time does not rise"),
])
def test_garbled_curve(tmp_path, header, rows, reason):
    write_curve(tmp_path / "curve.txt", header, rows)
    with pytest.raises(datasheet.DatasheetError, match=reason):
        datasheet.read_curve(tmp_path / "curve.txt", ["vout", "iout_ua"])


def test_curve_with_a_word(tmp_path):
    (tmp_path / "curve.txt").write_text("time vout iout_ua\n" + "0 0 5\n" * 3 + "1e-6 nan 5\n")
    with pytest.raises(datasheet.DatasheetError, match="not finite"):
        datasheet.read_curve(tmp_path / "curve.txt", ["vout", "iout_ua"])


def test_missing_curve(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_curve(tmp_path / "curve.txt", ["vout", "iout_ua"])


# Monte Carlo samples

def write_samples(folder, corner, ratios, text=None):
    for sample, values in enumerate(ratios, 1):
        run = folder / "spec" / "mismatch" / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        lines = "".join(f"ratio{sink}_pct = {value}\n" for sink, value in enumerate(values, 1))
        (run / "command.log").write_text(text if text is not None and sample == 2 else f"iref_ua = 5.0\n{lines}")


SAMPLE_RATIOS = [(100.0, 99.0, 101.0, 100.5), (101.0, 100.0, 100.0, 99.5), (99.5, 100.5, 99.0, 100.0)]


def test_sample_ratios(tmp_path):
    write_samples(tmp_path, "ss_cold", SAMPLE_RATIOS)
    ratios = datasheet.sample_ratios(tmp_path, "ss_cold", 3)
    assert ratios[1] == [100.0, 101.0, 99.5] and ratios[4] == [100.5, 99.5, 100.0]


def test_lost_sample(tmp_path):
    write_samples(tmp_path, "ss_cold", SAMPLE_RATIOS)
    with pytest.raises(datasheet.DatasheetError, match="where 4 are expected"):
        datasheet.sample_ratios(tmp_path, "ss_cold", 4)


@pytest.mark.parametrize("text", ["mismatch: no sweep reached the operating point\n",
                                  "ratio1_pct = 100\nratio1_pct = 100\nratio2_pct = 100\nratio3_pct = 100\nratio4_pct = 100\n",
                                  "ratio1_pct = x\nratio2_pct = 100\nratio3_pct = 100\nratio4_pct = 100\n"])
def test_garbled_sample(tmp_path, text):
    write_samples(tmp_path, "ss_cold", SAMPLE_RATIOS, text)
    with pytest.raises(datasheet.DatasheetError, match="not printed once as a number"):
        datasheet.sample_ratios(tmp_path, "ss_cold", 3)


def test_statistics_against_signoff():
    ratios = {1: [100.0, 101.0, 99.5]}
    datasheet.check_statistics(ratios, {1: (100.16666666666667, 0.7637626158259734)})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.check_statistics(ratios, {1: (100.16666666666667, 0.6236095644623235)})


# temperature sweep

def test_temperature_sweep_with_a_hole(tmp_path):
    config = datasheet.load_config(os.path.join(ROOT, CONFIG))
    lines = ["row,where,value,unit,netlist"]
    for temp in (-40.0, 110.0):
        lines += [f"supply_current,tt temp={temp},11.7,uA,layout", f"corner_spread,tt temp={temp},5.0,uA,layout"]
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    found = datasheet.temperature_curves(config, tmp_path, ["tt"], [-40, 110])
    assert found["tt"][110] == (5.0, 11.7)
    with pytest.raises(datasheet.DatasheetError, match="no current at tt, 35 C"):
        datasheet.temperature_curves(config, tmp_path, ["tt"], [-40, 35, 110])


def test_temperatures_reach_the_hottest_corner():
    config = datasheet.load_config(os.path.join(ROOT, CONFIG))
    steps = datasheet.temperatures(config["corners"])
    assert steps[0] == -40 and steps[-1] == 110 and len(steps) == 16


@pytest.mark.parametrize("share, holds", [(0.5, True), (2.0, False)])
def test_statistics_at_the_tolerance(share, holds):
    ratios = {1: [100.0, 101.0, 99.5]}
    mean = 100.16666666666667 * (1 + share * datasheet.SAME_STATISTIC)
    if holds:
        datasheet.check_statistics(ratios, {1: (mean, 0.7637626158259734)})
    else:
        with pytest.raises(datasheet.DatasheetError):
            datasheet.check_statistics(ratios, {1: (mean, 0.7637626158259734)})


# the run's inputs and the configuration of the curves

def run_with_inputs(inputs):
    return datasheet.Run("", {}, "layout", {"inputs": inputs}, {}, "", "")


def test_inputs_of_the_run(tmp_path):
    netlist = tmp_path / "bias_merged.spice"
    netlist.write_text(".subckt bias\n.ends\n")
    digest = datasheet.hashlib.sha256(netlist.read_bytes()).hexdigest()
    datasheet.check_run_inputs(run_with_inputs({str(netlist): digest, "tests/faults/gone.patch": "0" * 64}))
    netlist.write_text(".subckt bias vdd\n.ends\n")
    with pytest.raises(datasheet.DatasheetError, match="changed since the run"):
        datasheet.check_run_inputs(run_with_inputs({str(netlist): digest}))
    with pytest.raises(datasheet.DatasheetError, match="an input of the run"):
        datasheet.check_run_inputs(run_with_inputs({str(tmp_path / "gone.spice"): digest}))


def test_committed_configurations_agree():
    config = datasheet.load_config(os.path.join(ROOT, datasheet.CONFIG))
    plots = datasheet.load_config(os.path.join(ROOT, datasheet.PLOT_CONFIG))
    datasheet.check_plot_config(config, plots)
    assert [f"process_{process}" for process in datasheet.PROCESSES] == [
        corner["name"] for corner in plots["corners"] if corner["name"].startswith("process_")]


def test_configurations_that_differ():
    config = datasheet.load_config(os.path.join(ROOT, datasheet.CONFIG))
    plots = datasheet.load_config(os.path.join(ROOT, datasheet.PLOT_CONFIG))
    renamed = {**plots, "cell": [{**plots["cell"][0], "extracted": "build/extracted/bias.spice"}]}
    with pytest.raises(datasheet.DatasheetError, match="names the cell otherwise"):
        datasheet.check_plot_config(config, renamed)
    bench = [{**entry, "minutes": 2} if entry["name"] == "current" else entry for entry in plots["bench"]]
    with pytest.raises(datasheet.DatasheetError, match="bench current"):
        datasheet.check_plot_config(config, {**plots, "bench": bench})
