#!/usr/bin/env python3
"""The bias block at every crossing of the specification's ranges: signoff/crossings.toml and the table of its run."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field

TESTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TESTS)
CASES = os.path.join(TESTS, "cases")
CONFIG = os.path.join(ROOT, "signoff", "crossings.toml")
RUN = os.path.join(ROOT, "build", "crossings")
WRITE_COMMAND = "python3 tests/crossings.py --write-config"

sys.path.insert(0, TESTS)
sys.path.insert(0, CASES)
import startup_post  # noqa: E402
from bench_post import PostError  # noqa: E402
from run_values import TableError, load_toml, value_lines  # noqa: E402

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
BENCHES = ["current", "supply", "compliance", "startup"]
PREFIX = "x_"

# lines that each deck prints in one run
PRINTED = {
    "current": {"idd_ua": 1, "iout_ua": 4},
    "supply": {"line_pct_per_v": 4},
    "compliance": {"dev_pct": 4},
    "startup": {"anchor_ua": 4, "release_margin_pct": 1, "err_20us_pct": 4, "zero_state_pct": 4},
}

# Design rule for the start-up threshold, in % of I_final. It is reported with the floor of our own row
# release_margin and gates nothing, because that row is a Monte Carlo row at the start-up corners.
RELEASE_CEILING_PCT = 50.0


class SetupError(Exception):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float
    high: float
    unit: str
    at: tuple
    stretch: bool


@dataclass
class Result:
    crossing: Crossing
    worst: dict = field(default_factory=dict)
    missed: list = field(default_factory=list)
    stretch_missed: list = field(default_factory=list)
    failed: list = field(default_factory=list)
    ratios: list = field(default_factory=list)
    anchor_miss: str = ""
    margin: float = None


# specification

def signoff_dir():
    return os.environ.get("TONMIR_SIGNOFF_DIR") or os.path.join(ROOT, "signoff")


def lock_and_own():
    folder = signoff_dir()
    return load_toml(os.path.join(folder, "bias.limits.toml")), load_toml(os.path.join(folder, "bias.toml"))


def crossings_of(lock):
    corners = lock.get("corner", [])
    if not corners:
        raise SetupError("the limits hold no [[corner]]")
    for corner in corners:
        if corner.get("res") != corner.get("cap"):
            raise SetupError(f"corner {corner['name']} does not pair res and cap")

    supplies = sorted({float(corner["vdd"]) for corner in corners})
    temperatures = sorted({float(corner["temp"]) for corner in corners})
    passives = sorted({corner["res"] for corner in corners if "res" in corner})
    processes = [process for process in PROCESSES if any(corner["process"] == process for corner in corners)]
    if len(supplies) < 2 or len(temperatures) < 2 or not passives:
        raise SetupError("the locked corners span no range of supply, temperature or passives")

    found = []
    for process in processes:
        for temp, temp_word in [(temperatures[0], "cold"), (temperatures[-1], "hot")]:
            for vdd, vdd_word in [(supplies[0], "low"), (supplies[-1], "high")]:
                for level in passives:
                    name = f"{PREFIX}{process}_{temp_word}_{vdd_word}_r{level}"
                    found.append(Crossing(name, process, vdd, temp, level))

    locked = {corner["name"] for corner in corners}
    clashes = sorted(locked & {crossing.name for crossing in found})
    if clashes:
        raise SetupError(f"crossing names clash with locked corners: {', '.join(clashes)}")
    return found


def number(value):
    return f"{value:g}"


def rows_of(lock):
    """The binding rows on the four benches, and the stretch rows with a limit.

    Monte Carlo rows need samples and a row held to named corners means nothing at a crossing, so
    neither kind is judged.
    """
    binding, stretch = [], []
    for spec in lock.get("spec", []):
        bench, _, figure = spec.get("figure", "").partition(".")
        if bench not in BENCHES or "samples" in spec or "corners" in spec:
            continue
        if figure not in PRINTED[bench]:
            raise SetupError(f"row {spec['name']} reads {spec['figure']}, which the {bench} deck does not print")
        if "min" not in spec and "max" not in spec:
            if spec.get("stretch"):
                continue
            raise SetupError(f"row {spec['name']} has no limit")
        at = spec.get("at", {})
        if set(at) - {"vdd"} or isinstance(at.get("vdd"), list):
            raise SetupError(f"row {spec['name']} sweeps {at}, which is not handled")
        row = Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"), spec.get("unit", ""),
                  tuple(at.items()), bool(spec.get("stretch")))
        (stretch if row.stretch else binding).append(row)
    if not binding:
        raise SetupError("no binding row reads the current, supply, compliance or startup bench")

    # one run of each bench serves every row on it
    conditions = {}
    for row in binding + stretch:
        if conditions.setdefault(row.bench, row.at) != row.at:
            raise SetupError(f"the rows of bench {row.bench} ask for different conditions")
    return binding, stretch


def release_floor(own):
    found = [spec for spec in own.get("spec", []) if spec.get("name") == "release_margin"]
    if len(found) != 1 or found[0].get("figure") != "startup.release_margin_pct" or "min" not in found[0]:
        raise SetupError("signoff/bias.toml has no row release_margin with a min on startup.release_margin_pct")
    return float(found[0]["min"])


# configuration

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise SetupError(f"cannot write {value!r} as TOML")


def table_lines(header, entry):
    lines = [header]
    for key, value in entry.items():
        if isinstance(value, dict):
            raise SetupError(f"cannot copy the nested table {key} of {header}")
        lines.append(f"{key} = {toml_value(value)}")
    return lines


def config_text(lock, own):
    """The text of signoff/crossings.toml."""
    crossings = crossings_of(lock)
    benches = {entry.get("name"): entry for entry in own.get("bench", [])}
    missing = [name for name in BENCHES if name not in benches]
    if missing:
        raise SetupError(f"signoff/bias.toml defines no bench {', '.join(missing)}")
    if "library" not in own or not own.get("cell"):
        raise SetupError("signoff/bias.toml has no [library] or [[cell]]")

    lines = [
        f"# Generated by `{WRITE_COMMAND}` from signoff/bias.limits.toml and",
        "# signoff/bias.toml. Do not edit it, but write it again with that command.",
        "# The bias block at every crossing of the specification's ranges, for make crossings",
        'include = "signoff/bias.limits.toml"',
        "",
    ]
    lines += table_lines("[library]", own["library"])
    lines += ["", "# The block as signoff/bias.toml names it"]
    for cell in own["cell"]:
        lines += table_lines("[[cell]]", cell) + [""]

    lines += [
        "# The benches of signoff/bias.toml. The start-up bench has no post script here, because that",
        "# script needs the sizing's prediction at a locked corner; tests/crossings.py holds its anchor",
        "# to the current bench at the same crossing instead.",
    ]
    for name in BENCHES:
        entry = {key: value for key, value in benches[name].items() if key != "post"}
        lines += table_lines("[[bench]]", entry) + [""]

    supplies = sorted({crossing.vdd for crossing in crossings})
    temperatures = sorted({crossing.temp for crossing in crossings})
    processes = dict.fromkeys(crossing.process for crossing in crossings)
    lines.append(
        f"# {len(crossings)} crossings: {', '.join(processes)} at {' and '.join(map(number, supplies))} V, "
        f"{' and '.join(map(number, temperatures))} C, res and cap both high or both low"
    )
    for crossing in crossings:
        # the lock's own values, so that 1.62 stays a float and -40 an integer
        vdd = next(corner["vdd"] for corner in lock["corner"] if float(corner["vdd"]) == crossing.vdd)
        temp = next(corner["temp"] for corner in lock["corner"] if float(corner["temp"]) == crossing.temp)
        entry = {"name": crossing.name, "process": crossing.process, "vdd": vdd, "temp": temp,
                 "res": crossing.passives, "cap": crossing.passives}
        lines += table_lines("[[corner]]", entry) + [""]
    return "\n".join(lines).rstrip("\n") + "\n"


def write_config(path):
    text = config_text(*lock_and_own())
    with open(path, "w") as handle:
        handle.write(text)
    print(f"crossings: wrote {path}")
    return 0


def check_config(path):
    text = config_text(*lock_and_own())
    try:
        with open(path) as handle:
            committed = handle.read()
    except OSError as err:
        print(f"crossings: cannot read {path} ({err.strerror}); run {WRITE_COMMAND}")
        return 1
    if committed == text:
        print(f"crossings: {path} is up to date")
        return 0
    old, new = committed.splitlines(), text.splitlines()
    line = next((index for index, (a, b) in enumerate(zip(old, new)) if a != b), min(len(old), len(new)))
    print(f"crossings: {path} differs from the generator's output at line {line + 1}; run {WRITE_COMMAND}")
    return 1


# run folders

def suffixes(row):
    """The where of values.csv and the run folder's name, past the corner's name.

    signoff runs a row with at = {vdd = 1.8} at that supply with each corner's process, temperature and
    passives, so the supply and compliance runs of the low and high supply crossings are the same.
    """
    where = "".join(f" {key}={value}" for key, value in row.at)
    folder = "".join(f"_{key}_{value}" for key, value in row.at)
    return where, folder


def printed_lines(folder, bench):
    """Every figure line that a run's deck printed, as {name: [values]}, or raises TableError."""
    path = os.path.join(folder, "run.log")
    if not os.path.isdir(folder):
        raise TableError(f"no run folder {folder}")
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as err:
        raise TableError(f"{path}: {err.strerror}") from None

    found = {}
    for name, count in PRINTED[bench].items():
        lines = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(lines) != count:
            raise TableError(f"{path}: {len(lines)} {name} lines where the deck prints {count}")
        values = []
        for line in lines:
            try:
                value = float(line.strip())
            except ValueError:
                raise TableError(f"{path}: unparsed {name} line {line.strip()!r}") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: {name} is {line.strip()}")
            values.append(value)
        found[name] = values
    return found


def same(values, printed):
    """Whether values.csv holds exactly the values that the deck printed, repeats aside."""
    def close(a, b):
        return math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-15)
    return all(any(close(a, b) for b in printed) for a in values) and all(any(close(a, b) for a in values) for b in printed)


# judgement

def excess(row, value):
    """How far a value lies past the row's limit, in its unit; positive is a miss."""
    return max(
        row.low - value if row.low is not None else -math.inf,
        value - row.high if row.high is not None else -math.inf,
    )


def judge(row, values):
    """The worst value and whether it misses; a lone max is not met by a negative value."""
    worst = max(values, key=lambda value: excess(row, value))
    return worst, excess(row, worst) > 0 or (row.low is None and min(values) < 0)


def hold_anchor(anchors, sinks):
    """The forced start's currents against the mean sink current of the current bench at the same crossing.

    A crossing has no mismatch, so the four sinks agree and their mean serves each of them, as the sizing's
    one prediction does under signoff. Returns the ratios, or raises PostError.
    """
    reference = sum(sinks) / len(sinks) if sinks else 0.0
    if not reference > 0:
        raise PostError(f"the sinks of the current bench carry {reference:g} uA")
    return startup_post.check(anchors, reference)


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f"at least {number(row.low)}")
    if row.high is not None:
        parts.append(f"at most {number(row.high)}")
    return ", ".join(parts) + f" {row.unit}".rstrip()


def judge_run(run, crossings, binding, stretch):
    values = {}
    for _, row, where, value in value_lines(os.path.join(run, "spec", "values.csv")):
        values.setdefault((row, where), []).append(value)

    # values.csv must hold nothing of our rows outside the crossings, or it is another run
    rows = binding + stretch
    wanted = {(row.name, crossing.name + suffixes(row)[0]) for row in rows for crossing in crossings}
    names = {row.name for row in rows}
    stray = sorted(key for key in values if key[0] in names and key not in wanted)
    if stray:
        raise TableError(f"{run}: values.csv holds {stray[0][0]} at {stray[0][1]!r}, which is no crossing")

    results = []
    for crossing in crossings:
        result = Result(crossing)

        # figure lines of each run
        printed = {}
        for bench in BENCHES:
            on_bench = [row for row in rows if row.bench == bench]
            folder = os.path.join(run, "spec", bench, crossing.name + (suffixes(on_bench[0])[1] if on_bench else ""))
            try:
                printed[bench] = printed_lines(folder, bench)
            except TableError as err:
                result.failed.append(str(err))

        # rows, on the values that signoff judged
        for row in rows:
            where = crossing.name + suffixes(row)[0]
            found = values.get((row.name, where))
            if not found:
                result.failed.append(f"{row.name}: signoff gave no value at {where}")
                continue
            if row.bench in printed and not same(found, printed[row.bench][row.figure]):
                result.failed.append(f"{row.name}: values.csv and the run's {row.figure} lines disagree at {where}")
                continue
            result.worst[row.name], missed = judge(row, found)
            if missed:
                (result.stretch_missed if row.stretch else result.missed).append(row.name)

        # anchor and release margin
        if "startup" in printed and "current" in printed:
            try:
                result.ratios = hold_anchor(printed["startup"]["anchor_ua"], printed["current"]["iout_ua"])
            except PostError as err:
                result.anchor_miss = str(err)
                result.missed.append("anchor")
        if "startup" in printed:
            result.margin = printed["startup"]["release_margin_pct"][0]
        results.append(result)
    return results


# table

def cell(value):
    return "-" if value is None else f"{value:.6g}"


def off_one(ratio):
    return abs(math.log(ratio))


def crossing_lines(results, rows):
    heads = ["crossing", *(f"{row.name} ({row.unit})" for row in rows), "anchor ratio", "release margin (%)",
             "missed", "stretch missed"]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for result in results:
        ratio = max(result.ratios, key=off_one) if result.ratios else None
        missed = result.missed + ["no value"] * bool(result.failed)
        line = [result.crossing.name, *(cell(result.worst.get(row.name)) for row in rows), cell(ratio),
                cell(result.margin), ", ".join(missed) or "none", ", ".join(result.stretch_missed) or "none"]
        lines.append("| " + " | ".join(line) + " |")
    return lines


def summary_lines(results, rows, floor):
    """The worst of each row over the crossings, and how many crossings meet it."""
    total = len(results)
    lines = ["| row | limit | worst | crossing | met | missed | no value |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        judged = [(result.worst[row.name], result.crossing.name) for result in results if row.name in result.worst]
        missed = sum(row.name in result.missed + result.stretch_missed for result in results)
        if judged:
            worst, where = max(judged, key=lambda pair: excess(row, pair[0]))
            figure = f"{worst:.6g} {row.unit}"
        else:
            figure, where = "-", "-"
        lines.append(f"| {row.name}{' (stretch)' * row.stretch} | {limit_text(row)} | {figure} | {where} "
                     f"| {len(judged) - missed} of {total} | {missed} | {total - len(judged)} |")

    low, high = startup_post.WINDOW
    held = [(ratio, result.crossing.name) for result in results for ratio in result.ratios]
    met = sum(bool(result.ratios) for result in results)
    missed = sum(bool(result.anchor_miss) for result in results)
    worst, where = max(held, key=lambda pair: off_one(pair[0])) if held else (None, "-")
    lines.append(f"| anchor ratio | {number(low)} to {number(high)} | {cell(worst)} | {where} | {met} of {total} "
                 f"| {missed} | {total - met - missed} |")

    margins = [(result.margin, result.crossing.name) for result in results if result.margin is not None]
    for title, limit, pick, inside in [
        ("release margin, lowest", f"at least {number(floor)} %", min, lambda margin: margin >= floor),
        ("release margin, highest", f"at most {number(RELEASE_CEILING_PCT)} %", max,
         lambda margin: margin <= RELEASE_CEILING_PCT),
    ]:
        worst, where = pick(margins) if margins else (None, "-")
        met = sum(inside(margin) for margin, _ in margins)
        lines.append(f"| {title} (reported) | {limit} | {cell(worst)}{' %' * bool(margins)} | {where} "
                     f"| {met} of {total} | {len(margins) - met} | {total - len(margins)} |")
    return lines


def miss_lines(results, rows, floor):
    notes = []
    for result in results:
        name = result.crossing.name
        for row in rows:
            if row.name in result.missed + result.stretch_missed:
                gate = ", stretch, gates nothing" if row.stretch else ""
                notes.append(f"- {name}: {row.name} {result.worst[row.name]:.6g} {row.unit} ({limit_text(row)}{gate})")
        if result.anchor_miss:
            notes.append(f"- {name}: anchor {result.anchor_miss}")
        notes += [f"- {name}: {reason}" for reason in result.failed]
        if result.margin is None:
            continue
        if result.margin == 0:
            # the deck prints 0 when x never crossed VDD/2 in the forced-down sweep
            notes.append(f"- {name}: the start-up never turned on in the forced-down sweep (reported)")
        elif result.margin < floor:
            notes.append(f"- {name}: release margin {result.margin:.6g} %, under the {number(floor)} % floor (reported)")
        elif result.margin > RELEASE_CEILING_PCT:
            notes.append(f"- {name}: release margin {result.margin:.6g} %, over the "
                         f"{number(RELEASE_CEILING_PCT)} % ceiling (reported)")
    return notes


def table(run):
    lock, own = lock_and_own()
    crossings = crossings_of(lock)
    binding, stretch = rows_of(lock)
    floor = release_floor(own)
    results = judge_run(run, crossings, binding, stretch)

    rows = binding + stretch
    summary = summary_lines(results, rows, floor)
    notes = miss_lines(results, rows, floor) or ["No crossing missed a row, and every run gave its values."]
    with open(os.path.join(run, "table.md"), "w") as handle:
        handle.write("\n".join(crossing_lines(results, rows) + [""] + summary + [""] + notes) + "\n")
    print("\n".join(summary + [""] + notes))
    print(f"\nfull table in {os.path.join(run, 'table.md')}")

    failing = [result for result in results if result.missed or result.failed]
    if failing:
        print(f"crossings: {len(failing)} of {len(results)} crossings miss a row or lack a value")
        return 1
    print(f"crossings: every one of the {len(results)} crossings meets every row")
    return 0


# self-test

def self_test():
    """Cases of the anchor window around a 5 uA crossing, each just inside or just past an edge."""
    low, high = startup_post.WINDOW
    sinks = [5.0] * 4
    cases = [
        ("on the reference", [5.0] * 4, sinks, True),
        ("on the low edge", [5.0 * low, 5.0, 5.0, 5.0], sinks, True),
        ("on the high edge", [5.0, 5.0, 5.0, 5.0 * high], sinks, True),
        ("just under the low edge", [5.0, 5.0 * low * 0.999, 5.0, 5.0], sinks, False),
        ("just over the high edge", [5.0, 5.0, 5.0 * high * 1.001, 5.0], sinks, False),
        ("no anchor", [], sinks, False),
        ("no sink current", [5.0] * 4, [0.0] * 4, False),
        ("no sinks", [5.0] * 4, [], False),
    ]
    wrong = 0
    for title, anchors, currents, passes in cases:
        try:
            hold_anchor(anchors, currents)
            held = True
        except PostError:
            held = False
        if held != passes:
            wrong += 1
            print(f"self-test: {title}: {'held' if held else 'refused'}")
    if wrong:
        print(f"crossings self-test: {wrong} of {len(cases)} cases wrong")
        return 1
    print(f"crossings self-test: {len(cases)} cases right")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=RUN, help="the --out folder of the signoff sim run (default build/crossings)")
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--write-config", action="store_true", help="write the configuration from the limits")
    modes.add_argument("--check-config", action="store_true", help="exit 1 if the configuration differs from what is written")
    modes.add_argument("--corners", action="store_true", help="print the crossings' corner names with commas between them")
    modes.add_argument("--self-test", action="store_true", help="test the anchor window and stop")
    parser.add_argument("--config", default=CONFIG, help="the configuration to write or check (default signoff/crossings.toml)")
    options = parser.parse_args()

    try:
        if options.self_test:
            return self_test()
        if options.write_config:
            return write_config(options.config)
        if options.check_config:
            return check_config(options.config)
        if options.corners:
            print(",".join(crossing.name for crossing in crossings_of(lock_and_own()[0])))
            return 0
        return table(options.run)
    except (SetupError, TableError, OSError) as err:
        print(f"crossings: {err}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
