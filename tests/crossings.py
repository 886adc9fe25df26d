#!/usr/bin/env python3
"""Runs the bias block's current, supply, compliance and start-up benches at every crossing of the specification's ranges."""

import argparse
import concurrent.futures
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
SCHEMATIC = os.path.join(ROOT, "build", "bias", "bias.spice")
LIMITS = os.path.join(ROOT, "signoff", "bias.limits.toml")
OWN_ROWS = os.path.join(ROOT, "signoff", "bias.toml")
CASES = os.path.join(ROOT, "tests", "cases")
BASE = os.path.join(ROOT, "build", "crossings")

sys.path.insert(0, CASES)
import startup_post  # noqa: E402
from bench_post import PostError  # noqa: E402

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
FIGURES = {
    "current": {"idd_ua": 1, "iout_ua": 4},
    "supply": {"line_pct_per_v": 4},
    "compliance": {"dev_pct": 4},
    "startup": {"err_20us_pct": 4, "zero_state_pct": 4, "anchor_ua": 4, "release_margin_pct": 1},
}
DESIGN_CURRENT_UA = 5.0

# Design rule for the start-up threshold, in % of I_final. The rule and the floor of our own row
# release_margin are reported at every crossing but fail none, because the row is a Monte Carlo row at the
# start-up corners and the rule is not a row at all.
RELEASE_MARGIN_CEILING_PCT = 50.0

# A run that takes this long has hung; it counts as a failed run, never as a pass
HANG_GUARD_S = 1800

# Lines that void a run. The gmin stepping warning is left out on purpose, because ngspice falls back
# to true gmin stepping after it and the operating point is still good.
FATAL = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|"
    r"^\s*undefined parameter|unable to open|too (few|many) parameters for subcircuit|"
    r"is not a valid .* line, ignored|failed!",
    re.I | re.M,
)


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    temp_name: str
    passives: str


@dataclass(frozen=True)
class Run:
    bench: str
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


@dataclass
class Outcome:
    values: dict = field(default_factory=dict)
    error: str = ""
    seconds: float = 0.0


class SetupError(Exception):
    pass


def number(value):
    return f"{value:g}"


def load_limits():
    with open(LIMITS, "rb") as handle:
        lock = tomllib.load(handle)
    corners = lock.get("corner", [])
    if not corners:
        raise SetupError(f"no [[corner]] in {LIMITS}")

    # ranges of the lock's corners
    supplies = sorted({float(corner["vdd"]) for corner in corners})
    temperatures = sorted({float(corner["temp"]) for corner in corners})
    passives = sorted({corner["res"] for corner in corners if "res" in corner})
    for corner in corners:
        if corner.get("res") != corner.get("cap"):
            raise SetupError(f"corner {corner['name']} does not pair res and cap")
    processes = [process for process in PROCESSES if any(corner["process"] == process for corner in corners)]

    # The rows on our four benches. Monte Carlo rows need samples, and a row held to named corners
    # (sink_current_tt in signoff/bias.toml, at tt and 27 C only) has no meaning at a crossing, so
    # neither kind is judged here. Stretch rows are judged and printed but gate nothing.
    rows = []
    stretch = []
    for row in lock.get("spec", []):
        bench = row.get("figure", "").split(".")[0]
        if bench not in FIGURES or "samples" in row or "corners" in row:
            continue
        if row.get("stretch"):
            if "min" in row or "max" in row:
                stretch.append(row)
            continue
        if "min" not in row and "max" not in row:
            raise SetupError(f"row {row['name']} has no limit")
        rows.append(row)
    if not rows:
        raise SetupError(f"no row of {LIMITS} reads the current, supply, compliance or startup bench")

    # a row's at = {vdd = ...} fixes the supply of its bench at every corner
    fixed = {}
    for row in rows + stretch:
        bench = row["figure"].split(".")[0]
        at = row.get("at", {})
        if set(at) - {"vdd"}:
            raise SetupError(f"row {row['name']} sweeps {', '.join(sorted(set(at) - {'vdd'}))}, which is not handled")
        if "vdd" not in at:
            continue
        vdd = at["vdd"]
        if isinstance(vdd, list):
            if len(vdd) != 1:
                raise SetupError(f"row {row['name']} asks for several supplies")
            vdd = vdd[0]
        if fixed.get(bench, float(vdd)) != float(vdd):
            raise SetupError(f"the rows of bench {bench} ask for different supplies")
        fixed[bench] = float(vdd)

    return processes, (supplies[0], supplies[-1]), (temperatures[0], temperatures[-1]), passives, rows, stretch, fixed


def release_floor():
    """The floor of our own row release_margin in signoff/bias.toml, in % of I_final."""
    with open(OWN_ROWS, "rb") as handle:
        own = tomllib.load(handle)
    found = [row for row in own.get("spec", []) if row.get("name") == "release_margin"]
    if len(found) != 1 or found[0].get("figure") != "startup.release_margin_pct" or "min" not in found[0]:
        raise SetupError(f"no row release_margin with a min on startup.release_margin_pct in {OWN_ROWS}")
    return float(found[0]["min"])


def crossings_of(processes, supplies, temperatures, passives):
    result = []
    for process in processes:
        for temp, temp_word in zip(temperatures, ["cold", "hot"]):
            for vdd, vdd_word in zip(supplies, ["low", "high"]):
                for level in passives:
                    name = f"{process}_{temp_word}_{vdd_word}_r{level}"
                    result.append(Crossing(name, process, vdd, temp, temp_word, level))
    return result


def runs_of(crossing, fixed):
    """The run of each bench that a crossing is judged on."""
    runs = {}
    for bench in FIGURES:
        # Signoff judges a row with at = {vdd = 1.8} at that supply with each corner's process,
        # temperature and passives, so we do the same at each crossing. The low and high supply
        # crossings then share the one run.
        if bench in fixed:
            vdd = fixed[bench]
            name = f"{crossing.process}_{crossing.temp_name}_r{crossing.passives}_vdd_{number(vdd)}"
        else:
            vdd = crossing.vdd
            name = crossing.name
        runs[bench] = Run(bench, name, crossing.process, vdd, crossing.temp, crossing.passives)
    return runs


def header(run, pdk):
    """Model cards for a process and passives corner, the temperature and the vdd parameter.

    We write the header the way signoff writes it for a sky130 corner: the cards of the kit's
    combined library for the process, with the res and cap files of the passives corner in place
    of the nominal ones, which the library itself pairs with tt only.
    """
    combined = os.path.join(pdk, "sky130A", "libs.tech", "combined")
    level = run.passives
    files = [
        f"continuous/parameters_fet_{run.process}.spice",
        f"continuous/parameters_res_{level}.spice",
        f"continuous/parameters_cap_{level}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{run.process}.spice",
        f"corners/{run.process}/specialized_cells.spice",
        f"rescap/res_{level}__cap_{level}.spice",
        f"rescap/res_{level}__cap_{level}__lin.spice",
    ]
    paths = [os.path.join(combined, name) for name in files]
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise SetupError(f"missing model file {missing[0]}")

    lines = [f".param {name}={value}" for name, value in [
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1),
    ]]
    lines += [f".include {path}" for path in paths]
    lines += [".option seed=1", f".temp {number(run.temp)}", f".param vdd={number(run.vdd)}"]
    return "\n".join(lines) + "\n"


# ngspice settings of a signoff run on sky130, HSPICE mode included
SPICEINIT = "\n".join([
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]) + "\n"


def simulate(run, deck, cells, pdk):
    folder = os.path.join(BASE, run.bench, run.name)
    started = time.monotonic()
    try:
        os.makedirs(folder)
        title, body = deck.split("\n", 1)
        with open(os.path.join(folder, "cells.spice"), "w") as handle:
            handle.write(cells)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(f"{title}\n{header(run, pdk)}.include cells.spice\n{body}")
    except (OSError, SetupError) as err:
        return Outcome(error=f"not written ({err})")

    environment = os.environ | {"SPICE_USERINIT_DIR": folder, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    try:
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
            errors="replace", timeout=HANG_GUARD_S,
        )
    except FileNotFoundError:
        return Outcome(error="ngspice not found")
    except subprocess.TimeoutExpired:
        return Outcome(error=f"hung, stopped after {HANG_GUARD_S} s", seconds=time.monotonic() - started)
    seconds = time.monotonic() - started
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)

    fatal = FATAL.search(log)
    if fatal:
        line = log[log.rfind("\n", 0, fatal.start()) + 1:].split("\n", 1)[0].strip()
        return Outcome(error=f"stopped ({line[:160]})", seconds=seconds)
    if result.returncode != 0:
        return Outcome(error=f"ngspice exit {result.returncode}", seconds=seconds)

    # every figure line must be there, each with one finite number
    values = {}
    for name, count in FIGURES[run.bench].items():
        found = re.findall(rf"^{name} = (.*)$", log, re.M)
        if len(found) != count:
            return Outcome(error=f"{len(found)} {name} lines instead of {count}", seconds=seconds)
        try:
            parsed = [float(text.strip()) for text in found]
        except ValueError:
            return Outcome(error=f"unparsed {name} in {found}", seconds=seconds)
        if not all(math.isfinite(value) for value in parsed):
            return Outcome(error=f"{name} is {found}", seconds=seconds)
        values[name] = parsed
    return Outcome(values=values, seconds=seconds)


def hold_anchor(startup_run, startup, current_run, current):
    """Holds the forced start's currents to the sink current of the current run at the same corner.

    Returns the four ratios and an empty error, or no ratios and the reason the start-up run failed.
    """
    corner = (startup_run.process, startup_run.vdd, startup_run.temp, startup_run.passives)
    if (current_run.process, current_run.vdd, current_run.temp, current_run.passives) != corner:
        return [], "anchor not checked, the current bench ran at another corner"
    if current.error:
        return [], "anchor not checked, the current run failed"
    anchors = startup.values.get("anchor_ua")
    sinks = current.values.get("iout_ua")
    if not anchors or not sinks:
        return [], "anchor not checked, anchor_ua or iout_ua is missing"

    # A crossing has no mismatch, so the four sinks agree and one reference serves them all, as the
    # sizing's single prediction does under signoff.
    reference = sum(sinks) / len(sinks)
    if not reference > 0:
        return [], f"anchor not checked, the sinks carry {reference:g} uA"
    try:
        return startup_post.check(anchors, reference), ""
    except PostError as err:
        return [], f"anchor outside the window: {err}"


def excess(row, value):
    """How far a value lies past the row's limit, in its unit: positive is a miss."""
    low, high = row.get("min"), row.get("max")
    return max(
        low - value if low is not None else -math.inf,
        value - high if high is not None else -math.inf,
    )


def judge(row, values):
    """The worst value of a row's figure and whether it misses the limit."""
    worst = max(values, key=lambda value: excess(row, value))
    # signoff's rule: a lone max is not met by a negative figure
    negative = "min" not in row and min(values) < 0
    return worst, excess(row, worst) > 0 or negative


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    return ", ".join(parts) + f" {row.get('unit', '')}".rstrip()


def self_test():
    """Cases of the anchor window around a 5 uA crossing, each just inside or just past an edge."""
    startup_run = Run("startup", "tt_cold_low_rhigh", "tt", 1.62, -40.0, "high")
    current_run = Run("current", "tt_cold_low_rhigh", "tt", 1.62, -40.0, "high")
    other_run = Run("current", "tt_cold_high_rhigh", "tt", 1.98, -40.0, "high")
    sinks = Outcome(values={"idd_ua": [11.0], "iout_ua": [5.0] * 4})
    low, high = startup_post.WINDOW

    def anchored(*values):
        return Outcome(values={"anchor_ua": list(values)})

    cases = [
        ("on the reference", anchored(5.0, 5.0, 5.0, 5.0), current_run, sinks, True),
        ("on the low edge", anchored(5.0 * low, 5.0, 5.0, 5.0), current_run, sinks, True),
        ("on the high edge", anchored(5.0, 5.0, 5.0, 5.0 * high), current_run, sinks, True),
        ("just under the low edge", anchored(5.0, 5.0 * low * 0.999, 5.0, 5.0), current_run, sinks, False),
        ("just over the high edge", anchored(5.0, 5.0, 5.0 * high * 1.001, 5.0), current_run, sinks, False),
        ("no anchor", Outcome(values={}), current_run, sinks, False),
        ("current run failed", anchored(5.0, 5.0, 5.0, 5.0), current_run, Outcome(error="ngspice exit 1"), False),
        ("no sink current", anchored(5.0, 5.0, 5.0, 5.0), current_run, Outcome(values={"iout_ua": [0.0] * 4}), False),
        ("current at another supply", anchored(5.0, 5.0, 5.0, 5.0), other_run, sinks, False),
    ]
    wrong = 0
    for title, startup, run, current, passes in cases:
        found, error = hold_anchor(startup_run, startup, run, current)
        if passes != (not error) or passes != bool(found):
            wrong += 1
            print(f"self-test: {title}: {'refused' if error else 'passed'} ({error or found})")
    if wrong:
        print(f"crossings self-test: {wrong} of {len(cases)} cases wrong")
        return 1
    print(f"crossings self-test: {len(cases)} cases right")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    parser.add_argument("--self-test", action="store_true", help="test the anchor window and stop, no ngspice")
    options = parser.parse_args()
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")
    if options.self_test:
        return self_test()

    started = time.monotonic()
    try:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise SetupError("PDK_ROOT is not set")
        if not os.path.isfile(SCHEMATIC):
            raise SetupError(f"no {SCHEMATIC}; run make bias-cell")
        with open(SCHEMATIC) as handle:
            cells = handle.read()
        decks = {}
        for bench in FIGURES:
            with open(os.path.join(CASES, f"{bench}.sp")) as handle:
                decks[bench] = handle.read()
        processes, supplies, temperatures, passives, rows, stretch, fixed = load_limits()
        floor = release_floor()
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError, SetupError) as err:
        print(f"crossings: cannot start ({err})")
        return 1

    crossings = crossings_of(processes, supplies, temperatures, passives)
    plan = {crossing.name: runs_of(crossing, fixed) for crossing in crossings}
    runs = sorted({run for runs in plan.values() for run in runs.values()}, key=lambda run: (run.bench, run.name))

    shutil.rmtree(BASE, ignore_errors=True)
    os.makedirs(BASE)
    print(f"crossings: {len(crossings)} crossings, {len(runs)} runs, {options.jobs} at a time")
    for bench, vdd in sorted(fixed.items()):
        print(f"  {bench} runs at VDD {number(vdd)} V at every crossing, as its row fixes")

    # run pool
    outcomes = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {pool.submit(simulate, run, decks[run.bench], cells, pdk): run for run in runs}
        for future in concurrent.futures.as_completed(futures):
            run = futures[future]
            try:
                outcomes[run] = future.result()
            except Exception as err:
                outcomes[run] = Outcome(error=f"crashed ({err!r})")
            state = outcomes[run].error or "done"
            print(f"  {run.bench}/{run.name}: {state} ({outcomes[run].seconds:.1f} s)", flush=True)

    # anchor window
    ratios = {}
    for crossing in crossings:
        startup_run, current_run = plan[crossing.name]["startup"], plan[crossing.name]["current"]
        startup = outcomes[startup_run]
        if startup.error:
            continue
        ratios[crossing.name], error = hold_anchor(startup_run, startup, current_run, outcomes[current_run])
        if error:
            startup.error = error
            print(f"  startup/{startup_run.name}: {error}")

    # judge each crossing
    table = []
    misses = []
    stretch_misses = []
    for crossing in crossings:
        figures = {}
        failed = []
        for bench, run in plan[crossing.name].items():
            outcome = outcomes[run]
            if outcome.error:
                failed.append(f"{bench} failed: {outcome.error}")
            for name, values in outcome.values.items():
                figures[f"{bench}.{name}"] = values

        worst = {}
        missed = []
        for row in rows:
            values = figures.get(row["figure"])
            if values is None:
                if not failed:
                    failed.append(f"no {row['figure']} for {row['name']}")
                continue
            worst[row["figure"]], row_missed = judge(row, values)
            if row_missed:
                missed.append(row["name"])
                misses.append((crossing.name, row, worst[row["figure"]]))
        misses.extend((crossing.name, None, reason) for reason in failed)

        stretch_missed = []
        for row in stretch:
            values = figures.get(row["figure"])
            if values is not None and judge(row, values)[1]:
                stretch_missed.append(row["name"])
                stretch_misses.append((crossing.name, row, judge(row, values)[0]))

        # the sink furthest from its design current, and the anchor furthest from its reference
        sinks = figures.get("current.iout_ua")
        if sinks:
            worst["current.iout_ua"] = max(sinks, key=lambda value: abs(value - DESIGN_CURRENT_UA))
        if ratios.get(crossing.name):
            worst["anchor"] = max(ratios[crossing.name], key=lambda ratio: abs(math.log(ratio)))
        if "startup.release_margin_pct" in figures:
            worst["release"] = figures["startup.release_margin_pct"][0]

        line = [crossing.name]
        for figure in ["current.idd_ua", "current.iout_ua", "supply.line_pct_per_v", "compliance.dev_pct",
                       "startup.err_20us_pct", "startup.zero_state_pct", "anchor", "release"]:
            line.append(f"{worst[figure]:.5g}" if figure in worst else "-")
        line.append(", ".join(missed + failed) or "none")
        line.append(", ".join(stretch_missed) or "none")
        table.append(line)

    # table
    heads = ["crossing", "idd_ua", "iout_ua", "line %/V", "compliance %", "startup %", "zero state %", "anchor ratio",
             "release %", "missed", "stretch missed"]
    widths = [max(len(line[index]) for line in [heads] + table) for index in range(len(heads))]
    print()
    for line in [heads] + table:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())

    markdown = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    markdown += ["| " + " | ".join(cell.replace("|", "\\|") for cell in line) + " |" for line in table]
    with open(os.path.join(BASE, "table.md"), "w") as handle:
        handle.write("\n".join(markdown) + "\n")

    # worst of each row over all crossings
    print()
    for row in rows:
        bench, name = row["figure"].split(".")
        found = [
            (judge(row, outcomes[plan[crossing.name][bench]].values[name])[0], crossing.name)
            for crossing in crossings
            if name in outcomes[plan[crossing.name][bench]].values
        ]
        if not found:
            print(f"{row['name']}: no figure ({limit_text(row)})")
            continue
        worst, where = max(found, key=lambda pair: excess(row, pair[0]))
        print(f"{row['name']}: worst {worst:.5g} {row.get('unit', '')} at {where} ({limit_text(row)})")

    all_ratios = [(ratio, name) for name, found in ratios.items() for ratio in found]
    if all_ratios:
        low, high = min(all_ratios), max(all_ratios)
        print(f"anchor: ratio {low[0]:.5g} at {low[1]} to {high[0]:.5g} at {high[1]} "
              f"(window {startup_post.WINDOW[0]:g} to {startup_post.WINDOW[1]:g})")
    else:
        print("anchor: no ratio")

    margins = [
        (outcomes[plan[crossing.name]["startup"]].values["release_margin_pct"][0], crossing.name)
        for crossing in crossings
        if "release_margin_pct" in outcomes[plan[crossing.name]["startup"]].values
    ]
    if margins:
        low, high = min(margins), max(margins)
        print(f"release margin: lowest {low[0]:.5g} % at {low[1]}, highest {high[0]:.5g} % at {high[1]} "
              f"(floor {number(floor)} %, ceiling {number(RELEASE_MARGIN_CEILING_PCT)} %)")
        for margin, name in margins:
            # the deck prints 0 when the sense node never crossed VDD/2 in the sweep
            if margin == 0:
                print(f"release margin at {name}: the start-up never turned on in the forced-down sweep")
            elif margin < floor:
                print(f"release margin at {name}: {margin:.5g} %, under the {number(floor)} % floor")
            if margin > RELEASE_MARGIN_CEILING_PCT:
                print(f"release margin at {name}: {margin:.5g} %, over the {number(RELEASE_MARGIN_CEILING_PCT)} % ceiling")
    else:
        print("release margin: no figure")

    for name, row, worst in stretch_misses:
        print(f"stretch {row['name']} at {name}: {worst:.5g} {row.get('unit', '')} ({limit_text(row)}, gates nothing)")

    elapsed = time.monotonic() - started
    longest = max(outcomes.items(), key=lambda item: item[1].seconds)
    print(f"\ncrossings took {elapsed:.0f} s, longest run {longest[0].bench}/{longest[0].name} {longest[1].seconds:.1f} s")
    print(f"table in {os.path.relpath(os.path.join(BASE, 'table.md'), ROOT)}")
    if misses:
        print(f"crossings: {len(misses)} misses or failed runs")
        for name, row, detail in misses:
            if row is None:
                print(f"  {name}: {detail}")
            else:
                print(f"  {name}: {row['name']} {detail:.5g} {row.get('unit', '')} ({limit_text(row)})")
        return 1
    print("crossings: every crossing meets every row")
    return 0


if __name__ == "__main__":
    sys.exit(main())
