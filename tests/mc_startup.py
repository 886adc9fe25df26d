#!/usr/bin/env python3
"""Start-up bench under mismatch at five corners, on seeds of our own that no CI run uses (not run in CI)."""

import argparse
import concurrent.futures
import csv
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
CONFIG = "signoff/bias.toml"
SCHEMATIC = os.path.join(ROOT, "build", "bias", "bias.spice")
SIZING = os.path.join(ROOT, "sizing", "bias.toml")
DECK = os.path.join(CASES, "startup.sp")
SIGNOFF_BUILD = os.path.join(ROOT, "build", "signoff", "bias.sim.startup")
SIGNOFF_RUNS = os.path.join(SIGNOFF_BUILD, "spec", "startup")
SIGNOFF_INIT = os.path.join(SIGNOFF_BUILD, "spice", ".spiceinit")
BASE = os.path.join(ROOT, "build", "mc_startup")

sys.dont_write_bytecode = True
sys.path.insert(0, CASES)
import startup_post  # noqa: E402
from bench_post import PostError  # noqa: E402
from spice_run import BenchError, read_figures  # noqa: E402

CORNERS = ["sf_cold_low", "ss_cold_low", "ss_hot_low", "ff_cold_low_rhigh", "tt"]
FIRST_SEED = 3001
SAMPLES = 300
OUTPUTS = startup_post.OUTPUTS
FIGURES = {"err_20us_pct": OUTPUTS, "zero_state_pct": OUTPUTS, "release_margin_pct": 1}

# A run takes about 5 s. Only a hung ngspice reaches this, and it counts as a failed run.
WALL_GUARD_S = 600
SIGNOFF_GUARD_S = 600

# Lines that void a run, as signoff reads them; a failed measure is among them because the
# deck's figures are computed from its measures.
FATAL = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open|"
    r"^\s*too (few|many) parameters for subcircuit|^\s*\.?meas(ure)?\s.*failed!",
    re.I | re.M,
)
SEED_LINE = re.compile(r"^(\.option seed=)\d+", re.M)

# The kit's res_xhigh_po body resistance falls with the voltage across it and turns negative far
# outside the rails, so the DC solver can land on a false solution (the forced-down sweep once
# started from xdut.s2 at 1.3e8 V) and ngspice reports no error. We hold every printed operating
# point to the rails, give or take this much.
RAIL_SLACK_V = 0.1

# A sample that misses a row is run again with its waveforms written out. A node this far outside the
# rails marks the resistor's false solution (seen at 5e6 to 6e7 V), so the miss is a failed run. Good
# samples already take xmsu1.c1_4 to -6 V during the ramp, which is why the bound is not the rails.
FALSE_SOLUTION_V = 100
INCLUDE_CELLS = ".include cells.spice"


class SetupError(Exception):
    pass


class RunError(Exception):
    pass


@dataclass(frozen=True)
class Limits:
    err_max: float
    zero_min: float
    margin_min: float


@dataclass
class Sample:
    corner: str
    seed: int
    figures: dict = field(default_factory=dict)
    ratios: list = field(default_factory=list)
    failure: str = ""
    misses: list = field(default_factory=list)
    trace: str = ""
    seconds: float = 0.0

    @property
    def meets_row4(self):
        return not self.failure and not self.misses


# limits

def spec_rows(path):
    """The [[spec]] and [[corner]] entries of a configuration and of every file it includes."""
    rows, corners = [], []
    pending = [path]
    while pending:
        current = pending.pop()
        with open(current, "rb") as handle:
            data = tomllib.load(handle)
        rows += data.get("spec", [])
        corners += data.get("corner", [])
        include = data.get("include", [])
        pending += [os.path.join(ROOT, name) for name in ([include] if isinstance(include, str) else include)]
    return rows, corners


def limits_of(rows):
    by_name = {row.get("name"): row for row in rows}

    def bound(name, figure, side):
        row = by_name.get(name)
        if row is None:
            raise SetupError(f"no row {name} in {CONFIG} or its includes")
        if row.get("figure") != figure or side not in row:
            raise SetupError(f"row {name} does not hold {figure} with a {side}")
        return float(row[side])

    return Limits(
        err_max=bound("startup_mismatch", "startup.err_20us_pct", "max"),
        zero_min=bound("no_zero_state_mismatch", "startup.zero_state_pct", "min"),
        margin_min=bound("release_margin", "startup.release_margin_pct", "min"),
    )


# run logs

def fatal_line(text):
    match = FATAL.search(text)
    if not match:
        return None
    start = text.rfind("\n", 0, match.start()) + 1
    return text[start:].split("\n", 1)[0].strip()


def rail_fault(text, vdd):
    """The first node of a printed operating point outside the rails, with its transient, or None."""
    for number, part in enumerate(text.split("Reset re-loads circuit"), start=1):
        inside = False
        for line in part.splitlines():
            words = line.split()
            if line.startswith("Node") and words[-1:] == ["Voltage"]:
                inside = True
            elif inside and not words:
                inside = False
            elif inside and len(words) == 2 and "#" not in words[0] and not words[0].startswith("-"):
                try:
                    value = float(words[1])
                except ValueError:
                    return f"{words[0]} reads '{words[1]}' at the start of transient {number}"
                if not -RAIL_SLACK_V <= value <= vdd + RAIL_SLACK_V:
                    return f"{words[0]} at {value:.4g} V at the start of transient {number}, outside the rails"
    return None


def read_log(text, vdd):
    """Every figure of a start-up run; RunError names the first error line, false operating point, or
    missing or garbled figure."""
    line = fatal_line(text)
    if line:
        raise RunError(f"ngspice: {line[:160]}")
    fault = rail_fault(text, vdd)
    if fault:
        raise RunError(fault)

    try:
        anchors = startup_post.anchors(text)
    except PostError as err:
        raise RunError(str(err))
    if not all(math.isfinite(value) for value in anchors):
        raise RunError(f"anchor_ua is {anchors}")

    try:
        figures = read_figures(text, FIGURES, "the run log")
    except BenchError as err:
        raise RunError(str(err))
    figures["anchor_ua"] = anchors
    return figures


def printed_figures(text):
    """Whatever figures a log holds, unparsed ones as nan, to show beside a failed run."""
    figures = {}
    for name in ["anchor_ua", *FIGURES]:
        values = []
        for entry in re.findall(rf"^{name} = (.*)$", text, re.M):
            try:
                values.append(float(entry.strip()))
            except ValueError:
                values.append(math.nan)
        if values:
            figures[name] = values
    return figures


# judging

def row4_misses(figures, limits):
    """Each output that misses row 4. A negative error is a miss too, as signoff reads a lone max."""
    misses = []
    for output, value in enumerate(figures["err_20us_pct"], start=1):
        if not 0 <= value <= limits.err_max:
            misses.append(f"out{output} err_20us_pct {value:.4g} (at most {limits.err_max:g})")
    for output, value in enumerate(figures["zero_state_pct"], start=1):
        if not value >= limits.zero_min:
            misses.append(f"out{output} zero_state_pct {value:.4g} (at least {limits.zero_min:g})")
    return misses


def judge(sample, text, expected, vdd, limits):
    sample.figures = read_log(text, vdd)
    try:
        sample.ratios = startup_post.check(sample.figures["anchor_ua"], expected)
    except PostError as err:
        raise RunError(f"startup_post: {err}")
    sample.misses = row4_misses(sample.figures, limits)


def margin(sample):
    return sample.figures["release_margin_pct"][0]


def lowest_margin(samples):
    """The completed sample with the lowest release margin (lower seed on a tie), or None."""
    done = [sample for sample in samples if not sample.failure]
    if not done:
        return None
    return min(done, key=lambda sample: (margin(sample), sample.seed))


def short_of_margin(samples, limits):
    return [sample for sample in samples if not sample.failure and margin(sample) < limits.margin_min]


def figures_text(sample):
    parts = []
    for name, unit in [("err_20us_pct", "%"), ("zero_state_pct", "%"), ("anchor_ua", "uA"), ("release_margin_pct", "%")]:
        if name in sample.figures:
            parts.append(f"{name} " + "/".join(f"{value:.4g}" for value in sample.figures[name]) + f" {unit}")
    if sample.ratios:
        parts.append("anchor_ratio " + "/".join(f"{value:.4f}" for value in sample.ratios))
    return ", ".join(parts) or "no figures"


# signoff's deck

def with_seed(template, seed):
    text, count = SEED_LINE.subn(rf"\g<1>{seed}", template)
    if count != 1:
        raise SetupError(f"{count} seed lines in the deck")
    return text


def deck_lines(text):
    return [line.strip() for line in text.splitlines() if line.strip() and not line.strip().startswith("*")]


def check_template(text, corner):
    """Holds signoff's run.sp of a sample to the corner, to mismatch and to our start-up deck."""
    lines = text.splitlines()
    includes = [index for index, line in enumerate(lines) if line.strip() == INCLUDE_CELLS]
    if len(includes) != 1:
        raise SetupError(f"{len(includes)} '{INCLUDE_CELLS}' lines in signoff's run.sp at {corner['name']}")
    header = "\n".join(lines[: includes[0] + 1])
    if len(SEED_LINE.findall(header)) != 1 or len(SEED_LINE.findall(text)) != 1:
        raise SetupError(f"signoff's run.sp at {corner['name']} has no single seed line in its header")
    if not re.search(r"^\.param MC_MM_SWITCH=1\s*$", header, re.M):
        raise SetupError(f"signoff's run.sp at {corner['name']} does not switch mismatch on")

    temp = re.search(r"^\.temp (\S+)", header, re.M)
    vdd = re.search(r"^\.param vdd=(\S+)", header, re.M)
    if not temp or not vdd or float(temp[1]) != float(corner["temp"]) or float(vdd[1]) != float(corner["vdd"]):
        raise SetupError(f"signoff's run.sp is not at {corner['name']} ({corner['temp']} C, {corner['vdd']} V)")

    # signoff drops comments and indents and adds its own lines after .endc
    with open(DECK) as handle:
        wanted = deck_lines(handle.read().split("\n", 1)[1])
    body = deck_lines("\n".join(lines[includes[0] + 1:]))
    if ".endc" not in wanted or body[: wanted.index(".endc") + 1] != wanted[: wanted.index(".endc") + 1]:
        raise SetupError(f"signoff's run.sp at {corner['name']} does not hold {os.path.relpath(DECK, ROOT)}")


def copy_signoff_samples(corner):
    """Runs signoff sim on two samples of the corner and keeps its decks, cells and logs."""
    started = time.time()
    command = ["signoff", "sim", CONFIG, "startup", "--corner", corner["name"], "--schematic", "--samples", "2"]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, errors="replace",
                                timeout=SIGNOFF_GUARD_S)
    except FileNotFoundError:
        raise SetupError("signoff not found")
    except subprocess.TimeoutExpired:
        raise SetupError(f"signoff sim at {corner['name']} still running after {SIGNOFF_GUARD_S} s")

    # signoff sim exits non-zero when a row misses, so only its run folders tell us it ran
    target = os.path.join(BASE, corner["name"], "signoff")
    for number in (1, 2):
        source = os.path.join(SIGNOFF_RUNS, f"{corner['name']}_sample_{number}")
        paths = [os.path.join(source, name) for name in ("run.sp", "cells.spice", "run.log")]
        if not all(os.path.isfile(path) and os.path.getmtime(path) >= started - 1 for path in paths):
            tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
            raise SetupError(f"signoff sim at {corner['name']} left no sample {number} ({' / '.join(tail)})")
        os.makedirs(os.path.join(target, f"sample_{number}"))
        for path in paths:
            shutil.copy(path, os.path.join(target, f"sample_{number}"))
    shutil.copy(SIGNOFF_INIT, os.path.join(target, ".spiceinit"))

    def read(*parts):
        with open(os.path.join(target, *parts)) as handle:
            return handle.read()

    template = read("sample_1", "run.sp")
    cells = read("sample_1", "cells.spice")
    if read("sample_2", "cells.spice") != cells or with_seed(read("sample_2", "run.sp"), 1) != template:
        raise SetupError(f"signoff's two samples at {corner['name']} differ in more than the seed")
    check_template(template, corner)
    logs = {1: read("sample_1", "run.log"), 2: read("sample_2", "run.log")}
    return template, cells, read(".spiceinit"), logs


def figure_lines(text):
    return re.findall(rf"^(anchor_ua|{'|'.join(FIGURES)}) = (.*)$", text, re.M)


# ngspice

def simulate(folder, deck, cells, init):
    """Runs one deck in its own folder on one thread; returns the log and the reason it failed, if it did."""
    try:
        os.makedirs(folder)
        for name, text in [("run.sp", deck), ("cells.spice", cells), (".spiceinit", init)]:
            with open(os.path.join(folder, name), "w") as handle:
                handle.write(text)
    except OSError as err:
        return "", f"not written ({err})"

    # stdbuf and one stream keep a message on stderr from landing in the middle of a printed figure
    environment = os.environ | {"SPICE_USERINIT_DIR": folder, "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(
            ["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace", timeout=WALL_GUARD_S,
        )
    except FileNotFoundError:
        return "", "stdbuf or ngspice not found"
    except subprocess.TimeoutExpired:
        return "", f"time-out, stopped after {WALL_GUARD_S} s"
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0 and not fatal_line(result.stdout):
        return result.stdout, f"ngspice exit {result.returncode}"
    return result.stdout, ""


# traced rerun

def traced_deck(deck):
    """The deck with each tran written to trace_N.raw in ASCII, and for each N its transient (the
    deck's analyses, counted by reset) and command."""
    lines = []
    trans = []
    transient = 1
    for line in deck.splitlines():
        lines.append(line)
        command = line.strip()
        if command == ".control":
            lines.append("set filetype=ascii")
        elif command == "reset":
            transient += 1
        elif command.startswith("tran "):
            trans.append((transient, command))
            lines.append(f"write trace_{len(trans)}.raw")
    return "\n".join(lines) + "\n", trans


def largest_excursion(path, vdd):
    """The node furthest outside the rails in an ASCII raw file, as (volts outside, node, value, time)."""
    worst = (-math.inf, "", 0.0, 0.0)
    with open(path) as handle:
        kinds = []
        names = []
        for line in handle:
            if line.startswith("Variables:"):
                for entry in handle:
                    if entry.startswith("Values:"):
                        break
                    _, name, kind = entry.split()[:3]
                    names.append(name)
                    kinds.append(kind)
                break
        if not names:
            raise RunError(f"no variables in {path}")

        index, moment = 0, 0.0
        for line in handle:
            words = line.split()
            if len(words) == 2:
                index, moment = 0, float(words[1])
            elif len(words) == 1:
                index += 1
                if kinds[index] == "voltage":
                    value = float(words[0])
                    excess = max(-value, value - vdd)
                    if not excess <= worst[0]:
                        worst = (excess, names[index], value, moment)
    return worst


def trace_verdict(excursions):
    """Whether the worst excursion is a false solution, and its description; excursions holds
    (transient, command, excursion) of the tran whose waveforms each transient's figures read."""
    transient, command, (excess, node, value, moment) = max(excursions, key=lambda item: item[2][0])
    text = f"{node} at {value:.4g} V at {moment * 1e6:.3g} us of transient {transient} ({command})"
    return not excess < FALSE_SOLUTION_V, text


def trace(sample, folder, deck, cells, init, vdd, text):
    """Reruns a sample that missed a row with its waveforms, and fails it if they hold a false solution."""
    deck, trans = traced_deck(deck)
    traced, failure = simulate(os.path.join(folder, "trace"), deck, cells, init)
    if failure:
        sample.trace = f"traced rerun failed ({failure})"
        return
    if figure_lines(traced) != figure_lines(text):
        sample.trace = "traced rerun did not reproduce the figures"
        return

    # The deck repeats a transient that left the rails, so each transient's figures read the last tran
    # that ran in it. The raw files take about 50 MB a sample, so only the excursions are kept.
    last = {}
    for number, (transient, command) in enumerate(trans, start=1):
        path = os.path.join(folder, "trace", f"trace_{number}.raw")
        if os.path.isfile(path):
            last[transient] = (command, path)
    excursions = []
    try:
        for transient, (command, path) in sorted(last.items()):
            excursions.append((transient, command, largest_excursion(path, vdd)))
    except (OSError, ValueError, IndexError, RunError) as err:
        sample.trace = f"traced rerun unreadable ({err})"
        return
    finally:
        for number in range(1, len(trans) + 1):
            path = os.path.join(folder, "trace", f"trace_{number}.raw")
            if os.path.isfile(path):
                os.remove(path)
    if not excursions:
        sample.trace = "traced rerun wrote no waveforms"
        return
    false, description = trace_verdict(excursions)
    if false:
        sample.failure = f"false solution, {description} (traced rerun)"
    else:
        sample.trace = f"traced rerun holds no false solution, largest excursion {description}"


def run_sample(corner, seed, template, cells, init, expected, vdd, limits):
    sample = Sample(corner, seed)
    started = time.monotonic()
    folder = os.path.join(BASE, corner, f"seed_{seed}")
    deck = with_seed(template, seed)
    text, failure = simulate(folder, deck, cells, init)
    sample.seconds = time.monotonic() - started
    sample.figures = printed_figures(text)
    if failure:
        sample.failure = failure
        return sample
    try:
        judge(sample, text, expected, vdd, limits)
    except RunError as err:
        sample.failure = str(err)
        return sample
    if reasons(sample, limits):
        trace(sample, folder, deck, cells, init, vdd, text)
    return sample


def replay(corner, template, cells, init, logs):
    """Reruns signoff's own samples 1 and 2 here and compares every figure, so our draws are signoff's."""
    for seed, log in logs.items():
        folder = os.path.join(BASE, corner, f"replay_seed_{seed}")
        text, failure = simulate(folder, with_seed(template, seed), cells, init)
        if failure:
            return f"replay of seed {seed} failed ({failure})"
        ours, theirs = figure_lines(text), figure_lines(log)
        if not theirs or ours != theirs:
            return f"replay of seed {seed} differs from signoff's sample {seed}"
    return ""


# design record

def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def subckt_devices(text, name):
    """The non-dummy device lines of one subcircuit."""
    match = re.search(rf"^\.subckt {name}\b.*?\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        return f"no {name}"
    lines = [line.strip() for line in match[1].splitlines() if line.strip() and not line.upper().startswith("XDUM")]
    return "; ".join(lines)


# report

HEADS = ["corner", "seeds", "samples run", "meet row 4", "failed runs", "lowest release margin %", "at seed",
         "under release_margin"]


def corner_line(corner, samples, seeds, limits):
    lowest = lowest_margin(samples)
    return [
        corner,
        f"{seeds[0]} to {seeds[-1]}",
        str(len(samples)),
        str(sum(sample.meets_row4 for sample in samples)),
        str(sum(bool(sample.failure) for sample in samples)),
        f"{margin(lowest):.4g}" if lowest else "-",
        str(lowest.seed) if lowest else "-",
        str(len(short_of_margin(samples, limits))),
    ]


def reasons(sample, limits):
    """Why a sample is listed: its failed run, row 4 misses and a release margin short of its row."""
    found = [f"run failed: {sample.failure}"] if sample.failure else []
    found += sample.misses
    if not sample.failure and margin(sample) < limits.margin_min:
        found.append(f"release_margin_pct {margin(sample):.4g} (at least {limits.margin_min:g})")
    if sample.trace:
        found.append(sample.trace)
    return found


def listed(samples, limits):
    lines = []
    for sample in samples:
        found = reasons(sample, limits)
        if found:
            lines.append(f"{sample.corner} seed {sample.seed}: {'; '.join(found)} [{figures_text(sample)}]")
    return lines


def write_csv(path, samples, limits):
    heads = ["corner", "seed", "result", "detail"]
    for name in ["err_20us_pct", "zero_state_pct", "anchor_ua", "anchor_ratio"]:
        heads += [f"{name}_{output}" for output in range(1, OUTPUTS + 1)]
    heads += ["release_margin_pct", "seconds"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(heads)
        for sample in samples:
            if sample.failure:
                result = "failed"
            elif sample.misses:
                result = "misses row 4"
            elif margin(sample) < limits.margin_min:
                result = "short of release_margin"
            else:
                result = "meets"
            row = [sample.corner, sample.seed, result, "; ".join(reasons(sample, limits))]
            for name in ["err_20us_pct", "zero_state_pct", "anchor_ua"]:
                row += (sample.figures.get(name, []) + [""] * OUTPUTS)[:OUTPUTS]
            row += sample.ratios or [""] * OUTPUTS
            row += sample.figures.get("release_margin_pct", [""])[:1]
            row.append(f"{sample.seconds:.2f}")
            writer.writerow(row)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"samples a corner (default {SAMPLES})")
    parser.add_argument("--first-seed", type=int, default=FIRST_SEED, help=f"first seed (default {FIRST_SEED})")
    options = parser.parse_args()
    if options.jobs < 1 or options.samples < 1:
        parser.error("--jobs and --samples must be 1 or more")
    seeds = list(range(options.first_seed, options.first_seed + options.samples))
    started = time.monotonic()

    # setup
    try:
        rows, corner_entries = spec_rows(os.path.join(ROOT, CONFIG))
        limits = limits_of(rows)

        # signoff draws seeds 1 to N for a row of N samples
        ci_seeds = max((int(row.get("samples", 0)) for row in rows), default=0)
        if seeds[0] <= ci_seeds:
            raise SetupError(f"seeds from {seeds[0]} overlap CI's seeds 1 to {ci_seeds}")

        corners = {entry["name"]: entry for entry in corner_entries}
        missing = [name for name in CORNERS if name not in corners]
        if missing:
            raise SetupError(f"no corner {', '.join(missing)} in {CONFIG}")
        if not os.path.isfile(SCHEMATIC):
            raise SetupError(f"no {os.path.relpath(SCHEMATIC, ROOT)}; run make bias-cell")

        shutil.rmtree(BASE, ignore_errors=True)
        os.makedirs(BASE)

        # The sizing can be rewritten while we run, so every anchor is held to one copy of it.
        sizing = os.path.join(BASE, "sizing.toml")
        shutil.copy(SIZING, sizing)
        expected = {name: startup_post.nominal(sizing, name) for name in CORNERS}

        setups = {}
        for name in CORNERS:
            print(f"mc_startup: signoff sim at {name}", flush=True)
            setups[name] = copy_signoff_samples(corners[name])
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError, PostError, SetupError) as err:
        print(f"mc_startup: cannot start ({err})")
        return 1

    with open(sizing) as handle:
        sizing_text = handle.read()
    with open(DECK) as handle:
        deck_text = handle.read()
    cells = setups[CORNERS[0]][1]
    if any(setup[1] != cells for setup in setups.values()):
        print("mc_startup: signoff's cells differ between corners, so the schematic changed while we set up")
        return 1
    design = (f"cells.spice {digest(cells)} from {os.path.relpath(SCHEMATIC, ROOT)}, "
              f"sizing {digest(sizing_text)}, deck {digest(deck_text)}, MSU2 {subckt_devices(cells, 'bias_msu2')}")
    print(f"mc_startup: {design}")

    # replay of signoff's own seeds
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {name: pool.submit(replay, name, setup[0], setup[1], setup[2], setup[3])
                   for name, setup in setups.items()}
        problems = [f"{name}: {future.result()}" for name, future in futures.items() if future.result()]
    if problems:
        print("mc_startup: our runs do not reproduce signoff's samples, so nothing was judged")
        for problem in problems:
            print(f"  {problem}")
        return 1
    print("mc_startup: seeds 1 and 2 reproduce signoff's samples at every corner")

    # samples
    total = len(CORNERS) * len(seeds)
    print(f"mc_startup: {total} runs, seeds {seeds[0]} to {seeds[-1]} at {', '.join(CORNERS)}, "
          f"{options.jobs} at a time", flush=True)
    samples = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {}
        for seed in seeds:
            for name in CORNERS:
                template, _, init, _ = setups[name]
                job = pool.submit(run_sample, name, seed, template, cells, init, expected[name],
                                  float(corners[name]["vdd"]), limits)
                futures[job] = (name, seed)
        for future in concurrent.futures.as_completed(futures):
            name, seed = futures[future]
            try:
                sample = future.result()
            except Exception as err:
                sample = Sample(name, seed, failure=f"crashed ({err!r})")
            samples.append(sample)
            for line in listed([sample], limits):
                print(f"  {line}", flush=True)
            if len(samples) % 50 == 0 or len(samples) == total:
                print(f"  {len(samples)} of {total} done, {time.monotonic() - started:.0f} s", flush=True)
    samples.sort(key=lambda sample: (CORNERS.index(sample.corner), sample.seed))

    # table
    by_corner = {name: [sample for sample in samples if sample.corner == name] for name in CORNERS}
    table = [corner_line(name, by_corner[name], seeds, limits) for name in CORNERS]
    failures = listed(samples, limits)
    widths = [max(len(line[index]) for line in [HEADS] + table) for index in range(len(HEADS))]
    print()
    for line in [HEADS] + table:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    print()
    print(f"Row 4 on every sample: err_20us_pct at most {limits.err_max:g} % and zero_state_pct at least "
          f"{limits.zero_min:g} % on each output; release_margin at least {limits.margin_min:g} %.")
    print(f"Design: {design}")
    if failures:
        print(f"{len(failures)} samples missed a row or failed to run:")
        for line in failures:
            print(f"  {line}")
    else:
        print("Every sample ran and met row 4 and release_margin.")

    markdown = [
        "# Start-up under mismatch",
        "",
        f"The start-up bench ({os.path.relpath(DECK, ROOT)}) was run on the schematic at {len(CORNERS)} corners, "
        f"{len(seeds)} samples each with seeds {seeds[0]} to {seeds[-1]}, in signoff's header with only the seed "
        f"line changed. Design: {design}.",
        "",
        f"Row 4 holds err_20us_pct at most {limits.err_max:g} % and zero_state_pct at least {limits.zero_min:g} % "
        f"on every output, and release_margin holds release_margin_pct at least {limits.margin_min:g} %.",
        "",
        "| " + " | ".join(HEADS) + " |",
        "|" + "---|" * len(HEADS),
    ]
    markdown += ["| " + " | ".join(line) + " |" for line in table]
    markdown += ["", "## Misses and failed runs", ""]
    markdown += [f"- {line}" for line in failures] or ["None."]
    with open(os.path.join(BASE, "table.md"), "w") as handle:
        handle.write("\n".join(markdown) + "\n")
    write_csv(os.path.join(BASE, "samples.csv"), samples, limits)

    longest = max(samples, key=lambda sample: sample.seconds)
    print(f"\nmc_startup took {time.monotonic() - started:.0f} s, longest run {longest.corner} seed {longest.seed} "
          f"{longest.seconds:.1f} s")
    print(f"table in {os.path.relpath(os.path.join(BASE, 'table.md'), ROOT)}, "
          f"every sample in {os.path.relpath(os.path.join(BASE, 'samples.csv'), ROOT)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
