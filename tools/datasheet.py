#!/usr/bin/env python3
"""Writes docs/datasheet.md and its figures from a signoff run of the bias block and signoff sim runs of its curves."""

import argparse
import hashlib
import json
import math
import os
import re
import shlex
import statistics
import subprocess
import sys
import tempfile
import textwrap
from dataclasses import dataclass
from datetime import datetime, timezone

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import run_values  # noqa: E402

CONFIG = "signoff/bias.toml"
PLOT_CONFIG = "signoff/datasheet.toml"
RUN = "build/signoff/bias"
OUTPUT = "docs/datasheet.md"
SIM_FOLDER = "build/datasheet"
COMMAND = "make datasheet"

NETLISTS = {"layout": "the extracted layout", "schematic": "the schematic"}
TYPICAL = "tt"
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
WHERE = re.compile(
    r"(?P<corner>[A-Za-z0-9_]+)(?P<at>(?: [A-Za-z_][A-Za-z0-9_]*=\S+)*)"
    r"(?:(?P<sample> sample [0-9]+)|, (?P<statistic>[a-z0-9/]+) of (?P<count>[0-9]+) samples)?"
)
BOUNDING_BOX = re.compile(r"the bounding box of (?P<cell>\S+)")
STRETCH_NOTE = re.compile(r"stretch row (?P<name>\S+), (?P<status>met|missed|measured):")

# Curves
SINKS = 4
SAMPLES = 200
COMPLIANCE_V = (0.4, 1.4)
OUTPUT_SWEEP_V = (0.0, 1.8)
SUPPLY_SWEEP_V = (1.4, 2.0)
NOMINAL_VDD = 1.8
HOLD_V = 0.9
SWEEP_TOLERANCE_V = 0.001
SETTLE_BAND = 0.01
KNEE_BAND = 0.01
STARTUP_READ_US = 20.0
TEMPERATURE_STEP = 10
MIN_POINTS = 20
SAME_STATISTIC = 1e-6
WIDTH_IN, DPI = 8.0, 100


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    corner: str
    value: float
    sample: bool


@dataclass
class Run:
    folder: str
    values: dict
    netlist: str
    report: dict
    statuses: dict
    date: str
    command: str


def relative(path):
    path = os.path.abspath(path)
    inside = os.path.relpath(path, ROOT)
    return path if inside.startswith("..") else inside


def under_root(path):
    return path if os.path.isabs(path) else os.path.join(ROOT, path)


# configuration

def load_toml(path):
    try:
        return run_values.load_toml(path)
    except run_values.TableError as error:
        raise DatasheetError(str(error)) from None


def load_config(path):
    """The configuration with its included files: rows in order, corners, goals, cells and benches."""
    own = load_toml(path)
    includes = own.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if not includes or not all(isinstance(include, str) for include in includes):
        raise DatasheetError(f"{relative(path)}: no include of the specification")

    rows, corners, goals = [], [], []
    for source, data in [(include, load_toml(under_root(include))) for include in includes] + [(relative(path), own)]:
        for spec in data.get("spec", []):
            if not isinstance(spec.get("name"), str) or not isinstance(spec.get("figure"), str):
                raise DatasheetError(f"{source}: a [[spec]] without a name or figure")
            rows.append({**spec, "source": source, "own": data is own})
        corners += data.get("corner", [])
        goals += data.get("goal", [])

    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{relative(path)}: a row is named twice")
    if not corners or not any(corner.get("name") == TYPICAL for corner in corners):
        raise DatasheetError(f"{relative(path)}: no [[corner]] named {TYPICAL}")
    return {"path": relative(path), "name": own.get("name", os.path.splitext(os.path.basename(path))[0]),
            "includes": includes, "rows": rows, "corners": corners, "goals": goals, "cell": own.get("cell", []),
            "library": own.get("library"), "bench": own.get("bench", [])}


# run

def parse_where(where, corners, cells):
    """(corner, sample) of a where of values.csv; corner is None for a figure of the layout."""
    if (match := BOUNDING_BOX.fullmatch(where)) and match["cell"] in cells:
        return None, False
    match = WHERE.fullmatch(where)
    if not match or match["corner"] not in corners:
        raise DatasheetError(f"where {where!r} names no corner of the configuration")
    return match["corner"], bool(match["sample"])


def read_values(path, config):
    """{row: [Value]} of values.csv, and the netlist that they were measured on."""
    rows = {row["name"]: row for row in config["rows"]}
    corners = {corner["name"] for corner in config["corners"]}
    cells = {cell.get("name") for cell in config["cell"]}
    found, netlists = {}, set()
    try:
        records = run_values.value_records(path)
    except run_values.TableError as error:
        raise DatasheetError(str(error)) from None
    for at, name, where, value, unit, netlist in records:
        if name not in rows:
            raise DatasheetError(f"{at}: row {name!r} is no row of {config['path']}, so the run is another configuration's")
        if unit != rows[name].get("unit", ""):
            raise DatasheetError(f"{at}: unit {unit!r}, where row {name} is in {rows[name].get('unit', '')!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{at}: netlist {netlist!r} is neither {' nor '.join(NETLISTS)}")
        try:
            corner, sample = parse_where(where, corners, cells)
        except DatasheetError as error:
            raise DatasheetError(f"{at}: {error}") from None
        found.setdefault(name, []).append(Value(name, where, corner, value, sample))
        netlists.add(netlist)
    if len(netlists) > 1:
        raise DatasheetError(f"{relative(path)}: values on {' and '.join(sorted(netlists))} in one run")
    return found, next(iter(netlists), None)


def read_report(path):
    try:
        with open(path, encoding="utf-8") as stream:
            report = json.load(stream)
    except OSError as error:
        raise DatasheetError(f"{relative(path)}: {error.strerror}") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{relative(path)}: not JSON ({error})") from None

    spec = report.get("checks", {}).get("spec") if isinstance(report, dict) and isinstance(report.get("checks"), dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{relative(path)}: no checks.spec.items")
    for item in spec["items"]:
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
            raise DatasheetError(f"{relative(path)}: an item of checks.spec without a name, status or text")
    if not isinstance(spec.get("notes", []), list) or not all(isinstance(note, str) for note in spec.get("notes", [])):
        raise DatasheetError(f"{relative(path)}: checks.spec.notes is not a list of text")
    for key, kind in [("name", str), ("verdict", str), ("figures", dict), ("inputs", dict)]:
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{relative(path)}: no {key}")
    if report["verdict"] not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"{relative(path)}: verdict {report['verdict']}, so the run was not complete")
    return report


def statuses(report, rows):
    """{row: status} from the items of checks.spec, and for stretch rows from its notes."""
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    notes = {}
    for note in report["checks"]["spec"].get("notes", []):
        if match := STRETCH_NOTE.match(note):
            notes[match["name"]] = match["status"]
    found = {}
    for row in rows:
        name = row["name"]
        if name in items:
            item = items[name]
            if item["status"] == "pass":
                found[name] = "met"
            elif item["status"] == "fail":
                found[name] = "missed, open item" if item.get("pending") else "missed"
            else:
                found[name] = item["status"]
        elif name in notes:
            found[name] = f"{notes[name]} (stretch)"
    return found


def read_run(folder, config):
    values, netlist = read_values(os.path.join(folder, "spec", "values.csv"), config)
    report_path = os.path.join(folder, "report.json")
    report = read_report(report_path)
    if report["name"] != config["name"]:
        raise DatasheetError(f"{relative(report_path)} is a run of {report['name']}, not of {config['name']}")
    found = statuses(report, config["rows"])

    for row in config["rows"]:
        name = row["name"]
        if name not in values and name not in found:
            raise DatasheetError(f"the run in {relative(folder)} lacks row {name} (no values and no item)")
        if name not in values:
            raise DatasheetError(f"the run in {relative(folder)} has no value of row {name} ({found[name]})")
        if name not in found:
            raise DatasheetError(f"the run in {relative(folder)} has values but no item of row {name}")
    for goal in config["goals"]:
        figure = report["figures"].get(goal.get("figure"))
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
            raise DatasheetError(f"{relative(report_path)}: no figure {goal.get('figure')}")

    # report.json holds no date, so the run is dated by when signoff wrote it
    written = datetime.fromtimestamp(os.path.getmtime(report_path), timezone.utc)
    return Run(folder, values, netlist, report, found, written.strftime("%Y-%m-%d"), f"signoff run {config['path']}")


# table

def formatted(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    if abs(value) >= 0.001:
        return f"{value:#.4g}"
    return f"{value:.3g}"


def summary(values):
    """Least, typical and greatest figure of a row. Typical are the tt values without mismatch samples,
    or every value of a row whose figures hold at all corners (the area)."""
    numbers = [value.value for value in values]
    typical = [value.value for value in values if value.corner == TYPICAL and not value.sample]
    if all(value.corner is None for value in values):
        typical = numbers
    return min(numbers), typical, max(numbers)


def typical_text(typical):
    if not typical:
        return ""
    low, high = formatted(min(typical)), formatted(max(typical))
    return low if low == high else f"{low} to {high}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


def cell_text(text):
    return text.replace("|", "\\|").replace("{vdd}", "VDD")


def corners_text(row, config):
    if row["figure"].partition(".")[0] in {cell.get("name") for cell in config["cell"]}:
        return "the layout"
    listed = row.get("corners")
    text = ", ".join(listed) if listed else f"all {len(config['corners'])}"
    if "samples" in row:
        text += f", {row['samples']} Monte Carlo samples each"
    if row.get("at"):
        text += " at " + ", ".join(f"{key} = {value}" for key, value in row["at"].items())
    return text


def statistic_text(row):
    statistic = row.get("statistic")
    if statistic is None:
        return "every value"
    return {"3sigma": "mean -/+ 3 sigma", "sigma/mean": "sigma over mean"}.get(statistic, statistic)


def specification_lines(config, run):
    lines = ["| row | limit | min | typ | max | unit | status |", "|---|---|---|---|---|---|---|"]
    for row in config["rows"]:
        least, typical, greatest = summary(run.values[row["name"]])
        lines.append(f"| {row['name']} | {limit_text(row)} | {formatted(least)} | {typical_text(typical)} "
                     f"| {formatted(greatest)} | {row.get('unit', '')} | {run.statuses[row['name']]} |")
    return lines


def condition_lines(config):
    lines = ["| row | from | judged at | statistic | measured as |", "|---|---|---|---|---|"]
    for row in config["rows"]:
        origin = "our own" if row["own"] else "specification"
        if row.get("stretch"):
            origin += ", stretch"
        lines.append(f"| {row['name']} | {origin} | {corners_text(row, config)} | {statistic_text(row)} "
                     f"| {cell_text(row.get('about', row['figure']))} |")
    return lines


def goal_lines(config, run):
    lines = ["| goal | value | computed as |", "|---|---|---|"]
    for goal in config["goals"]:
        value = run.report["figures"][goal["figure"]]
        lines.append(f"| {goal['figure']} | {formatted(value)} | `{goal.get('value', '')}` |")
    return lines


def corner_lines(corners):
    lines = ["| corner | process | VDD (V) | temperature (C) | res and cap |", "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} "
                     f"| {corner.get('res', 'typical')} |")
    return lines


def ranges(corners):
    supplies = [float(corner["vdd"]) for corner in corners]
    temperatures = [float(corner["temp"]) for corner in corners]
    processes = [process for process in PROCESSES if any(corner["process"] == process for corner in corners)]
    levels = {corner.get("res", "typical") for corner in corners}
    passives = [level for level in ("typical", "high", "low") if level in levels] + sorted(levels - {"typical", "high", "low"})
    return (min(supplies), max(supplies)), (min(temperatures), max(temperatures)), processes, passives


# curves: data

def read_curve(path, names):
    """{name: [values]} of a data file that a deck wrote with wrdata, time first."""
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"{relative(path)}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise DatasheetError(f"{relative(path)}: {error}") from None
    expected = ["time"] + names
    if not lines or lines[0].split() != expected:
        raise DatasheetError(f"{relative(path)}:1: the header is not {' '.join(expected)}")
    columns = {name: [] for name in expected}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(expected):
            raise DatasheetError(f"{relative(path)}:{number}: {len(fields)} columns where {len(expected)} are expected")
        for name, text in zip(expected, fields):
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{relative(path)}:{number}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{relative(path)}:{number}: {text} is not finite")
            columns[name].append(value)
    if len(columns["time"]) < MIN_POINTS:
        raise DatasheetError(f"{relative(path)}: {len(columns['time'])} points, fewer than {MIN_POINTS}")
    if any(later <= earlier for earlier, later in zip(columns["time"], columns["time"][1:])):
        raise DatasheetError(f"{relative(path)}: time does not rise")
    return columns


def rising_part(curve, name, low, high):
    """The curve from the last minimum of name on, which must sweep from low to high."""
    swept = curve[name]
    start = max(index for index, value in enumerate(swept) if value == min(swept))
    part = {key: values[start:] for key, values in curve.items()}
    if part[name][0] > low + SWEEP_TOLERANCE_V or part[name][-1] < high - SWEEP_TOLERANCE_V:
        raise DatasheetError(f"{name} rises from {part[name][0]:g} to {part[name][-1]:g}, not from {low:g} to {high:g}")
    if any(later < earlier for earlier, later in zip(part[name], part[name][1:])):
        raise DatasheetError(f"{name} falls again after its last minimum")
    return part


def interpolate(xs, ys, x):
    for index in range(1, len(xs)):
        if xs[index - 1] <= x <= xs[index]:
            if xs[index] == xs[index - 1]:
                return ys[index]
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    raise DatasheetError(f"{x:g} lies outside the curve's {xs[0]:g} to {xs[-1]:g}")


def settle_time(times, currents, band=SETTLE_BAND):
    """The time from which the current stays within band of its last value."""
    final = currents[-1]
    if not final > 0:
        raise DatasheetError(f"the current ends at {final:g}, so it never started")
    outside = [index for index, current in enumerate(currents) if abs(current - final) > band * final]
    if not outside:
        return times[0]
    return times[outside[-1] + 1]


def knee_voltage(voltages, currents, band=KNEE_BAND):
    """The lowest output voltage from which the current stays within band of its value at HOLD_V."""
    held = interpolate(voltages, currents, HOLD_V)
    low = [voltage for voltage, current in zip(voltages, currents) if voltage < HOLD_V and abs(current - held) > band * held]
    if not low:
        return voltages[0]
    return min(voltage for voltage in voltages if voltage > max(low))


def greatest(figures):
    """The key of the greatest value of {key: value}."""
    if not figures:
        raise DatasheetError("nothing to pick from")
    return max(figures, key=lambda key: figures[key])


def least(figures):
    if not figures:
        raise DatasheetError("nothing to pick from")
    return min(figures, key=lambda key: figures[key])


def corner_figures(values):
    """{corner: greatest value} of the values without mismatch samples."""
    found = {}
    for value in values:
        if value.corner is not None and not value.sample:
            found[value.corner] = max(found.get(value.corner, -math.inf), value.value)
    return found


def current_extremes(config, run):
    """The corners of the highest and the lowest sink current, from the row that reads it at every corner."""
    rows = [row for row in config["rows"] if row["figure"] == "current.iout_ua" and "corners" not in row and "samples" not in row]
    if not rows:
        raise DatasheetError(f"{config['path']}: no row reads current.iout_ua at every corner")
    found = corner_figures(run.values[rows[0]["name"]])
    lowest = {}
    for value in run.values[rows[0]["name"]]:
        if value.corner is not None and not value.sample:
            lowest[value.corner] = min(lowest.get(value.corner, math.inf), value.value)
    return greatest(found), least(lowest)


def worst_mismatch_corner(config, run):
    """The corner of the greatest sigma of any sink."""
    found = {}
    for row in config["rows"]:
        if row.get("statistic") != "sigma":
            continue
        for value in run.values[row["name"]]:
            found[value.corner] = max(found.get(value.corner, -math.inf), value.value)
    if not found:
        raise DatasheetError(f"{config['path']}: no row gives a sigma")
    return greatest(found)


def temperatures(corners):
    low, high = ranges(corners)[1]
    steps = int((high - low) // TEMPERATURE_STEP)
    found = [low + step * TEMPERATURE_STEP for step in range(steps + 1)]
    if found[-1] < high:
        found.append(high)
    return found


# curves: runs

def check_run_inputs(run):
    """The run must have simulated the files that the curves simulate now."""
    for path, digest in sorted(run.report["inputs"].items()):

        # fault patches reach no figure of the datasheet
        if path.startswith("tests/faults/"):
            continue
        try:
            with open(under_root(path), "rb") as stream:
                now = hashlib.sha256(stream.read()).hexdigest()
        except OSError as error:
            raise DatasheetError(f"{path}, an input of the run in {relative(run.folder)}: {error.strerror}") from None
        if now != digest:
            raise DatasheetError(f"{path} changed since the run in {relative(run.folder)}; run signoff again or rebuild what it ran")


def check_plot_config(config, plots):
    if plots["cell"] != config["cell"] or plots["library"] != config["library"]:
        raise DatasheetError(f"{plots['path']} names the cell otherwise than {config['path']}")
    own = {bench.get("name"): bench for bench in config["bench"]}
    for bench in plots["bench"]:
        if bench.get("name") in own and bench != own[bench["name"]]:
            raise DatasheetError(f"bench {bench['name']} of {plots['path']} differs from that of {config['path']}")


class Simulator:
    def __init__(self, plots, jobs):
        self.plots = plots
        self.config = plots["path"]
        self.jobs = jobs
        self.date = datetime.now(timezone.utc).strftime("%Y-%m-%d")

    def run(self, name, benches, corners, samples=None, at=None):
        """Runs signoff sim into build/datasheet/NAME; returns the folder and the command as shown."""
        folder = os.path.join(SIM_FOLDER, name)
        os.makedirs(os.path.join(ROOT, SIM_FOLDER), exist_ok=True)
        command = ["signoff", "sim", self.config, *benches, "--corner", ",".join(corners)]
        if samples is not None:
            command += ["--samples", str(samples)]
        if at:
            command += ["--at", at]
        if self.jobs:
            command += ["-j", str(self.jobs)]
        shown = shlex.join(command)
        command += ["--out", folder]
        print(f"datasheet: {shown}", flush=True)
        try:
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        except OSError as error:
            raise DatasheetError(f"cannot start signoff ({error.strerror})") from None

        # signoff empties its folder and refuses files of others there, so the log lies beside it
        with open(os.path.join(ROOT, folder + ".log"), "w") as stream:
            stream.write(result.stdout + result.stderr)
        if result.returncode != 0:
            tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
            raise DatasheetError(f"{shown} failed with exit {result.returncode}: {' / '.join(tail)}")
        return os.path.join(ROOT, folder), shown


def curve_of(folder, bench, corner, names):
    return read_curve(os.path.join(folder, "spec", bench, corner, f"{bench}.txt"), names)


def sample_ratios(folder, corner, samples):
    """{sink: [ratio]} from the command.log of every Monte Carlo run of the mismatch bench."""
    runs = os.path.join(folder, "spec", "mismatch")
    pattern = re.compile(rf"{re.escape(corner)}_sample_([0-9]+)")
    try:
        found = sorted(int(match[1]) for name in os.listdir(runs) if (match := pattern.fullmatch(name)))
    except OSError as error:
        raise DatasheetError(f"{relative(runs)}: {error.strerror}") from None
    if found != list(range(1, samples + 1)):
        raise DatasheetError(f"{relative(runs)} holds {len(found)} runs at {corner}, where {samples} are expected")

    ratios = {sink: [] for sink in range(1, SINKS + 1)}
    for sample in found:
        path = os.path.join(runs, f"{corner}_sample_{sample}", "command.log")
        try:
            with open(path, encoding="utf-8", errors="replace") as stream:
                text = stream.read()
        except OSError as error:
            raise DatasheetError(f"{relative(path)}: {error.strerror}") from None
        for sink in ratios:
            lines = re.findall(rf"^ratio{sink}_pct = (\S+)\s*$", text, re.M)
            try:
                value = float(lines[0]) if len(lines) == 1 else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise DatasheetError(f"{relative(path)}: ratio{sink}_pct is not printed once as a number")
            ratios[sink].append(value)
    return ratios


def mismatch_statistics(config, folder, corner, samples):
    """{sink: (mean, sigma)} as signoff gave them in the sim run's values.csv."""
    values, _ = read_values(os.path.join(folder, "spec", "values.csv"), config)
    where = {"mean": f"{corner}, mean of {samples} samples", "sigma": f"{corner}, sigma of {samples} samples"}
    found = {}
    for sink in range(1, SINKS + 1):
        picked = {}
        for statistic in where:
            rows = [row for row in config["rows"]
                    if row["figure"] == f"mismatch.ratio{sink}_pct" and row.get("statistic") == statistic]
            lines = [value.value for row in rows for value in values.get(row["name"], []) if value.where == where[statistic]]
            if len(set(lines)) != 1:
                raise DatasheetError(f"the sim run gives {len(lines)} {statistic} figures of sink {sink} at {where[statistic]!r}")
            picked[statistic] = lines[0]
        found[sink] = (picked["mean"], picked["sigma"])
    return found


def check_statistics(ratios, found):
    for sink, (mean, sigma) in found.items():
        if (abs(statistics.fmean(ratios[sink]) - mean) > SAME_STATISTIC * abs(mean)
                or abs(statistics.stdev(ratios[sink]) - sigma) > SAME_STATISTIC * abs(sigma)):
            raise DatasheetError(f"the samples of sink {sink} do not give signoff's mean {mean:g} and sigma {sigma:g}")


def temperature_curves(config, folder, corners, steps):
    """{corner: {temp: (sink current, supply current)}} from the sim run's values.csv."""
    values, _ = read_values(os.path.join(folder, "spec", "values.csv"), config)
    figures = {}
    for key, name in [("sink", "current.iout_ua"), ("supply", "current.idd_ua")]:
        rows = [row for row in config["rows"] if row["figure"] == name and "samples" not in row]
        if not rows:
            raise DatasheetError(f"{config['path']}: no row reads {name}")
        for value in values.get(rows[0]["name"], []):
            match = re.fullmatch(r"(\S+) temp=(\S+)", value.where)
            if not match:
                raise DatasheetError(f"where {value.where!r} of the temperature sweep names no temperature")
            figures.setdefault((key, match[1], float(match[2])), []).append(value.value)

    curves = {}
    for corner in corners:
        for temp in steps:
            points = [figures.get((key, corner, float(temp))) for key in ("sink", "supply")]
            if not all(points):
                raise DatasheetError(f"the temperature sweep has no current at {corner}, {temp:g} C")
            curves.setdefault(corner, {})[temp] = (statistics.fmean(points[0]), statistics.fmean(points[1]))
    return curves


# curves: pictures

def pyplot():
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error:
        raise DatasheetError(f"matplotlib is missing ({error}); run the script with /usr/bin/python3") from None
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 8})
    return plt


def save(plt, picture, footer, path):
    lines = textwrap.wrap(footer, width=165, break_long_words=True, break_on_hyphens=False)
    height = picture.get_size_inches()[1]
    picture.text(0.01, 0.04 / height, "\n".join(lines), fontsize=6.5, color="0.35", ha="left", va="bottom")
    picture.tight_layout(rect=(0, (0.08 + 0.11 * len(lines)) / height, 1, 1))
    picture.savefig(path, dpi=DPI, format="png")
    plt.close(picture)


def corner_label(corner_name, corners):
    corner = next(entry for entry in corners if entry["name"] == corner_name)
    passives = f", R and C {corner['res']}" if "res" in corner else ""
    return f"{corner_name} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C{passives})"


class Figures:
    """Each picture goes to a temporary file beside its final name until the datasheet is complete."""

    def __init__(self, folder):
        self.folder = folder
        self.pending = []

    def path(self, name):
        os.makedirs(self.folder, exist_ok=True)
        handle, temporary = tempfile.mkstemp(prefix=f".{name}.", suffix=".png", dir=self.folder)
        os.close(handle)
        self.pending.append((temporary, os.path.join(self.folder, f"{name}.png")))
        return temporary

    def commit(self):
        for temporary, final in self.pending:
            os.chmod(temporary, 0o644)
            os.replace(temporary, final)
        self.pending = []

    def discard(self):
        for temporary, _ in self.pending:
            if os.path.exists(temporary):
                os.remove(temporary)
        self.pending = []


def output_plot(plt, sim, config, run, pictures):
    highest, lowest = current_extremes(config, run)
    corners = [TYPICAL] + [corner for corner in (highest, lowest) if corner != TYPICAL]
    folder, shown = sim.run("output_curve", ["output_curve"], corners)

    picture, axes = plt.subplots(figsize=(WIDTH_IN, 4.6))
    axes.axvspan(*COMPLIANCE_V, color="tab:green", alpha=0.08, label=f"compliance, {COMPLIANCE_V[0]:g} to {COMPLIANCE_V[1]:g} V")
    knees = {}
    for corner in corners:
        curve = rising_part(curve_of(folder, "output_curve", corner, ["vout", "iout_ua"]), "vout", *OUTPUT_SWEEP_V)
        knees[corner] = knee_voltage(curve["vout"], curve["iout_ua"])
        axes.plot(curve["vout"], curve["iout_ua"], label=corner_label(corner, config["corners"]))
    axes.set_xlim(*OUTPUT_SWEEP_V)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("out1 (V)")
    axes.set_ylabel("out1 current (uA)")
    axes.set_title("Sink current of out1 against its voltage, out2 to out4 at 0.9 V")
    axes.legend(loc="lower right")
    save(plt, picture, f"tools/datasheet.py, from {shown} ({sim.date})", pictures.path("datasheet_output"))

    knee_text = listed([f"{knees[corner]:.2f} V at {corner}" for corner in corners])
    return (
        "![Sink current against output voltage](figures/datasheet_output.png)",
        f"The output out1 is swept from 0 to 1.8 V at 5 mV/us while out2 to out4 stay at 0.9 V, at tt and at the "
        f"corners of the highest ({highest}) and the lowest ({lowest}) sink current of the run above. It stays within "
        f"{100 * KNEE_BAND:g} % of its current at 0.9 V down to {knee_text}. "
        f"From `{shown}` on {sim.date}, deck tests/cases/output_curve.sp.",
    )


def supply_plot(plt, sim, config, run, pictures):
    highest, lowest = current_extremes(config, run)
    corners = [TYPICAL] + [corner for corner in (highest, lowest) if corner != TYPICAL]
    folder, shown = sim.run("supply_curve", ["supply_curve"], corners)
    names = ["supply", "idd_ua"] + [f"iout{sink}_ua" for sink in range(1, SINKS + 1)]
    supply_range = ranges(config["corners"])[0]

    picture, (left, right) = plt.subplots(1, 2, figsize=(WIDTH_IN, 3.8))
    changes = {}
    for corner in corners:
        curve = rising_part(curve_of(folder, "supply_curve", corner, names), "supply", *SUPPLY_SWEEP_V)
        nominal = interpolate(curve["supply"], curve["iout1_ua"], NOMINAL_VDD)
        change = [100 * (current - nominal) / nominal for current in curve["iout1_ua"]]
        ends = [interpolate(curve["supply"], curve["iout1_ua"], vdd) for vdd in supply_range]
        changes[corner] = 100 * (ends[1] - ends[0]) / nominal
        left.plot(curve["supply"], change, label=f"{corner}, {nominal:.3f} uA at {NOMINAL_VDD:g} V")
        right.plot(curve["supply"], curve["idd_ua"], label=corner)
    for axes in (left, right):
        axes.axvspan(*supply_range, color="tab:green", alpha=0.08)
        axes.set_xlim(*SUPPLY_SWEEP_V)
        axes.set_xlabel("VDD (V)")
    left.set_ylabel(f"out1 current, change from {NOMINAL_VDD:g} V (%)")
    right.set_ylabel("current into VDD (uA)")
    left.set_title("Sink current")
    right.set_title("Supply current")
    left.legend(loc="lower right")
    right.legend(loc="center right")
    save(plt, picture, f"tools/datasheet.py, from {shown} ({sim.date})", pictures.path("datasheet_supply"))

    change_text = listed([f"{changes[corner]:.2f} % at {corner}" for corner in corners])
    return (
        "![Sink and supply current against VDD](figures/datasheet_supply.png)",
        f"VDD is ramped from {SUPPLY_SWEEP_V[0]:g} to {SUPPLY_SWEEP_V[1]:g} V at 5 mV/us with every output at 0.9 V. "
        f"The shaded band is the supply range of the corners, {supply_range[0]:g} to {supply_range[1]:g} V, over which "
        f"out1 changes by {change_text}. "
        f"From `{shown}` on {sim.date}, deck tests/cases/supply_curve.sp.",
    )


def startup_plot(plt, sim, config, run, pictures):
    corners = [corner["name"] for corner in config["corners"]]
    folder, shown = sim.run("startup_curve", ["startup_curve"], corners)
    names = ["supply"] + [f"iout{sink}_ua" for sink in range(1, SINKS + 1)]
    curves, settled = {}, {}
    for corner in corners:
        curves[corner] = curve_of(folder, "startup_curve", corner, names)
        times = curves[corner]["time"]
        settled[corner] = max(settle_time(times, curves[corner][f"iout{sink}_ua"]) for sink in range(1, SINKS + 1))
    slowest = greatest(settled)
    shown_corners = [slowest] + ([TYPICAL] if slowest != TYPICAL else [])

    picture, (top, bottom) = plt.subplots(2, 1, figsize=(WIDTH_IN, 5.2), sharex=True, height_ratios=(1, 2))
    for corner, style in zip(shown_corners, ("-", "--")):
        microseconds = [1e6 * time for time in curves[corner]["time"]]
        top.plot(microseconds, curves[corner]["supply"], style, label=corner_label(corner, config["corners"]))
        for sink in range(1, SINKS + 1):
            bottom.plot(microseconds, curves[corner][f"iout{sink}_ua"], style, color=f"C{shown_corners.index(corner)}",
                        label=f"{corner}, out1 to out4" if sink == 1 else None)
    for axes in (top, bottom):
        axes.axvline(STARTUP_READ_US, color="tab:red", linewidth=1)
    bottom.annotate(f"{STARTUP_READ_US:g} us, read by row startup", (STARTUP_READ_US, 0.5), xycoords=("data", "axes fraction"),
                    xytext=(4, 0), textcoords="offset points", color="tab:red", fontsize=8)
    top.set_ylabel("VDD (V)")
    bottom.set_ylabel("sink current (uA)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(0, 1e6 * curves[slowest]["time"][-1])

    # uic starts the outputs at 0 V, and the first steps charge them to 0.9 V through the ammeters
    finals = [curves[corner][f"iout{sink}_ua"][-1] for corner in shown_corners for sink in range(1, SINKS + 1)]
    peak = max(max(curves[corner][f"iout{sink}_ua"]) for corner in shown_corners for sink in range(1, SINKS + 1))
    bottom.set_ylim(-0.05 * max(finals), 1.25 * max(finals))
    top.set_title(f"Start-up from every node at 0 V, VDD ramped in 10 us, at the slowest corner ({slowest})")
    top.legend(loc="lower right")
    bottom.legend(loc="lower right")
    save(plt, picture, f"tools/datasheet.py, from {shown} ({sim.date})", pictures.path("datasheet_startup"))

    return (
        "![Start-up transient](figures/datasheet_startup.png)",
        f"VDD is ramped from 0 to the corner's supply in 10 us with every node at 0 V, as in the start-up bench, and "
        f"the run continues to {1e6 * curves[slowest]['time'][-1]:g} us. The slowest of the {len(corners)} corners is "
        f"the one whose sinks come last within {100 * SETTLE_BAND:g} % of their final current: {slowest}, at "
        f"{1e6 * settled[slowest]:.1f} us (tt at {1e6 * settled[TYPICAL]:.1f} us). The current axis stops at 1.25 "
        f"times the final current, and the first steps, which charge the outputs from 0 to 0.9 V, reach {peak:.1f} uA. "
        f"From `{shown}` on {sim.date}, deck tests/cases/startup_curve.sp.",
    )


def mismatch_plot(plt, sim, config, run, pictures, samples):
    corner = worst_mismatch_corner(config, run)
    folder, shown = sim.run("mismatch", ["mismatch"], [corner], samples=samples)
    ratios = sample_ratios(folder, corner, samples)
    found = mismatch_statistics(sim.plots, folder, corner, samples)
    check_statistics(ratios, found)

    picture, grid = plt.subplots(2, 2, figsize=(WIDTH_IN, 5.6), sharex=True, sharey=True)
    span = max(5.5 * sigma for _, sigma in found.values())
    centre = statistics.fmean(mean for mean, _ in found.values())
    for sink, axes in zip(found, grid.flat):
        mean, sigma = found[sink]
        axes.hist(ratios[sink], bins=[centre - span + step * span / 20 for step in range(41)], color="tab:blue", alpha=0.75)
        axes.axvline(mean, color="black", linewidth=1.2, label=f"mean {mean:.2f} %")
        for edge in (mean - 5 * sigma, mean + 5 * sigma):
            axes.axvline(edge, color="tab:red", linestyle="--", linewidth=1)
        axes.plot([], [], color="tab:red", linestyle="--", label=f"mean -/+ 5 sigma, sigma {sigma:.3f} %")
        axes.set_title(f"out{sink}", fontsize=9)
        axes.set_xlim(centre - span, centre + span)
        axes.legend(loc="upper left", fontsize=7)
    for axes in grid[1]:
        axes.set_xlabel("sink to reference current (% of the design ratio)")
    for axes in grid[:, 0]:
        axes.set_ylabel("samples")
    picture.suptitle(f"Sink-to-reference ratio, {samples} Monte Carlo samples at {corner}", fontsize=10)
    save(plt, picture, f"tools/datasheet.py, from {shown} ({sim.date})", pictures.path("datasheet_mismatch"))

    lowest = min(found, key=lambda sink: found[sink][0] - 5 * found[sink][1])
    worst = max(found, key=lambda sink: found[sink][1])
    return (
        "![Histogram of the sink-to-reference ratio](figures/datasheet_mismatch.png)",
        f"The histograms show each sink's current over its share of the reference current, in % of the design ratio, "
        f"at {corner}, the corner of the largest sigma in the run above. On these {samples} samples the largest sigma is {found[worst][1]:.3f} % "
        f"(out{worst}) and the lowest mean less 5 sigma {found[lowest][0] - 5 * found[lowest][1]:.2f} % (out{lowest}). "
        f"The mean and sigma are signoff's own from that run. "
        f"From `{shown}` on {sim.date}, bench tests/cases/mismatch.py.",
    )


def temperature_plot(plt, sim, config, run, pictures):
    corners = [f"process_{process}" for process in ranges(config["corners"])[2]]
    steps = temperatures(config["corners"])
    at = "temp=" + ",".join(f"{temp:g}" for temp in steps)
    folder, shown = sim.run("temperature", ["current"], corners, at=at)
    curves = temperature_curves(sim.plots, folder, corners, steps)

    picture, (left, right) = plt.subplots(1, 2, figsize=(WIDTH_IN, 3.8))
    for corner in corners:
        process = corner.removeprefix("process_")
        left.plot(steps, [curves[corner][temp][0] for temp in steps], marker=".", label=process)
        right.plot(steps, [curves[corner][temp][1] for temp in steps], marker=".", label=process)
    left.set_ylabel("sink current, mean of out1 to out4 (uA)")
    right.set_ylabel("current into VDD (uA)")
    for axes in (left, right):
        axes.set_xlabel("temperature (C)")
        axes.legend(loc="upper left", title="process")
    left.set_title("Sink current")
    right.set_title("Supply current")
    save(plt, picture, f"tools/datasheet.py, from {shown} ({sim.date})", pictures.path("datasheet_temperature"))

    typical = f"process_{TYPICAL}"
    return (
        "![Sink and supply current over temperature](figures/datasheet_temperature.png)",
        f"The current bench runs at the five processes with VDD at {NOMINAL_VDD:g} V and typical passives (the corners "
        f"process_tt to process_fs of {sim.config}), from {steps[0]:g} to {steps[-1]:g} C. At tt the sinks carry "
        f"{curves[typical][steps[0]][0]:.3f} uA at {steps[0]:g} C and {curves[typical][steps[-1]][0]:.3f} uA at "
        f"{steps[-1]:g} C. R is held flat over temperature here (Operating conditions), so the rise shown is that of "
        f"the transistors alone: the loop holds gm constant, not the current, and the current rises as the mobility "
        f"falls. "
        f"From `{shown}` on {sim.date}, deck tests/cases/current.sp.",
    )


# document

INTRODUCTION = (
    "The bias block is a constant-gm beta-multiplier reference (K = 4) that feeds four 5 uA wide-swing cascode "
    "current sinks in SKY130. Its core runs at 2.5 uA a branch and holds gm of M1 at 1 / R, so the output current "
    "follows the resistor and the temperature but hardly the supply. A start-up branch pulls the loop out of its "
    "zero-current state when VDD comes up, and a 1 pF MIM array decouples pbias to VDD. The design is described in "
    "docs/bias.md and its testbenches in docs/bias_benches.md."
)

PORTS = """\
| port | kind | function | range |
|---|---|---|---|
| VDD | supply | supply of the reference and the mirrors | {supply} |
| VSS | ground | ground and substrate, returns the sink currents | 0 V |
| out1 to out4 | current sinks | each sinks 5 uA into the block | compliance {low:g} to {high:g} V |"""


def listed(parts):
    return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]


def paragraph(text):
    return textwrap.fill(text, width=105, break_long_words=False, break_on_hyphens=False)


def document(config, run, curves, sim_note):
    supply, temperature, processes, passives = ranges(config["corners"])
    nominal = next(corner["vdd"] for corner in config["corners"] if corner["name"] == TYPICAL)
    extracted = next((cell.get("extracted") for cell in config["cell"] if cell.get("extracted")), "")
    digest = run.report["inputs"].get(extracted, "")
    source = f"`{run.command}` of {run.date} (verdict {run.report['verdict']}, {relative(run.folder)})"
    missed = [row["name"] for row in config["rows"] if run.statuses[row["name"]].startswith("missed") and not row.get("stretch")]
    netlist = NETLISTS[run.netlist] + (f" ({extracted}, sha256 {digest[:12]})" if digest else "")

    lines = [
        "# Bias block datasheet",
        "",
        paragraph(f"Generated by `{COMMAND}` (tools/datasheet.py). The tables are read from spec/values.csv and "
                  f"report.json of the sign-off run {source}, and each curve from the `signoff sim` run named under it. "
                  "Change the script and run it again rather than editing this file."),
        "",
        paragraph(INTRODUCTION),
        "",
        "## Ports",
        "",
        PORTS.format(supply=f"{supply[0]:g} to {supply[1]:g} V ({nominal:g} V typical)", low=COMPLIANCE_V[0],
                     high=COMPLIANCE_V[1]),
        "",
        "## Operating conditions",
        "",
        paragraph(f"The rows are judged at the locked corners of {config['includes'][0]}, which span the processes "
                  f"{', '.join(processes)}, VDD from {supply[0]:g} to {supply[1]:g} V and temperatures from "
                  f"{temperature[0]:g} to {temperature[1]:g} C, with the resistor and capacitor models "
                  f"{', '.join(passives[:-1])} or {passives[-1]} (res and cap move together). The Monte Carlo rows draw "
                  "mismatch at the corners that they name. ngspice applies no temperature coefficient to the body of "
                  "res_xhigh_po (docs/passives.md, rbeta, Hand value), so R is flat over temperature in every figure "
                  "here, and on silicon the hot and cold currents also move with the resistor."),
        "",
        *corner_lines(config["corners"]),
        "",
        "## Specification",
        "",
        paragraph(f"Generated from the run {source}, on {netlist}. Min and max are taken over every corner and "
                  "Monte Carlo figure of the row, typ is the figure at tt without mismatch samples, and the status is "
                  "signoff's."),
        "",
        *specification_lines(config, run),
        "",
    ]
    if missed:
        lines += [paragraph(f"Binding rows missed in that run: {', '.join(missed)}. signoff/pending gives the reason."), ""]
    lines += ["### Conditions of the rows", "", *condition_lines(config), ""]
    if config["goals"]:
        lines += ["### Goals", "", f"Computed by signoff in the same run ({run.date}).", "", *goal_lines(config, run), ""]

    lines += ["## Curves", ""]
    if curves is None:
        lines += [sim_note, ""]
    for title, (image, text) in curves or []:
        lines += [f"### {title}", "", image, "", paragraph(text), ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def write_atomically(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=".datasheet.", suffix=".md", dir=folder)
    with os.fdopen(handle, "w", encoding="utf-8") as stream:
        stream.write(text)
    os.chmod(temporary, 0o644)
    return temporary


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the bias block's datasheet from a signoff run and its curves.")
    parser.add_argument("--run", default=RUN, help=f"folder of the signoff run (default {RUN})")
    parser.add_argument("--config", default=CONFIG, help=f"configuration of that run (default {CONFIG})")
    parser.add_argument("--plots", default=PLOT_CONFIG, help=f"configuration of the curves (default {PLOT_CONFIG})")
    parser.add_argument("--output", default=OUTPUT, help=f"the datasheet (default {OUTPUT}); figures go to figures/ beside it")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"Monte Carlo samples of the histogram (default {SAMPLES})")
    parser.add_argument("--jobs", type=int, help="cores for signoff sim")
    parser.add_argument("--no-plots", action="store_true", help=argparse.SUPPRESS)
    options = parser.parse_args(argv)

    pictures = Figures(os.path.join(os.path.dirname(os.path.abspath(options.output)), "figures"))
    temporary = None
    try:
        config = load_config(under_root(options.config))
        run = read_run(os.path.abspath(options.run), config)

        curves, note = None, "The curves were left out of this run of the script (--no-plots)."
        if not options.no_plots:
            if options.samples < 2:
                raise DatasheetError("the histogram needs at least 2 samples")
            plots = load_config(under_root(options.plots))
            check_plot_config(config, plots)
            check_run_inputs(run)
            plt = pyplot()
            sim = Simulator(plots, options.jobs)
            curves = [
                ("Output current against output voltage", output_plot(plt, sim, config, run, pictures)),
                ("Output and supply current against VDD", supply_plot(plt, sim, config, run, pictures)),
                ("Start-up", startup_plot(plt, sim, config, run, pictures)),
                ("Mismatch", mismatch_plot(plt, sim, config, run, pictures, options.samples)),
                ("Temperature", temperature_plot(plt, sim, config, run, pictures)),
            ]

        temporary = write_atomically(options.output, document(config, run, curves, note))
        pictures.commit()
        os.replace(temporary, options.output)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    finally:
        pictures.discard()
        if temporary and os.path.exists(temporary):
            os.remove(temporary)
    print(f"datasheet: wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
