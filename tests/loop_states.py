#!/usr/bin/python3
"""States of the bias block's loop with its start-up held off: equilibria, transfer curve and stall current."""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/bias.toml"
BENCH = "startup"
BASE = os.path.join(ROOT, "build", "loop_states")

PROBES = ["nbias", "pbias", "vpc", "vcas", "d2", "s2", "iref", "x"]
RAIL_MARGIN_V = 0.1
SWEEP_START_V = -0.05
SWEEP_STEP_V = 0.001
MIN_RUN = 2

# Every transient holds pbias through a switch until RELEASE_S and then lets the loop run alone
RELEASE_S = 1e-6
NORMAL_STOP_S = 40e-6
NORMAL_DRIFT_WINDOW_S = 5e-6
NORMAL_DRIFT_MAX = 1e-3
STALL_WINDOWS_US = (10, 20)
REACHED = 0.9
BISECTION_STEPS = 12
CONFIRM_OFFSET_V = 0.002
CONFIRM_US = 20
NORMAL_BAND = 0.1

# The sweep needs abstol well under the pA currents near the zero state
OPTIONS = ".option reltol=1e-5 abstol=1e-15"

# Direct Newton iteration can settle a held run's initial solution on a non-physical state (s2 a few volts
# below VSS, pbias then falling to -0.58 V). Held runs go straight to gmin stepping, and the rail check
# still refuses any run that leaves the rails.
HELD_OPTIONS = OPTIONS + " noopiter"

# A run that takes this long has hung; it counts as a failed run
HANG_GUARD_S = 3600

FATAL = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|"
    r"^\s*undefined parameter|unable to open|too (few|many) parameters for subcircuit|"
    r"is not a valid .* line, ignored|failed!",
    re.I | re.M,
)


class SetupError(Exception):
    pass


class RunError(Exception):
    pass


class SweepError(Exception):
    pass


@dataclass
class Crossing:
    left: int
    right: int
    volts: float
    rising: bool

    @property
    def stable(self):
        # Once released, pbias is charged by i(vp). A crossing is stable where i(vp) falls as pbias rises.
        return not self.rising


@dataclass
class Held:
    volts: float
    held_a: float
    final_a: float


# header

def signoff_run(corner, folder):
    """Runs signoff's startup bench at the corner, so that its run folders hold the header we need."""
    out = os.path.join(folder, "signoff")
    os.makedirs(folder, exist_ok=True)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--schematic", "--samples", "2",
               "-j", "1", "--out", os.path.relpath(out, ROOT)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, errors="replace",
                                timeout=HANG_GUARD_S)
    except FileNotFoundError:
        raise SetupError("signoff not found")
    except subprocess.TimeoutExpired:
        raise SetupError(f"signoff sim hung, stopped after {HANG_GUARD_S} s")
    with open(os.path.join(folder, "signoff.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)

    # The bench's own verdict does not matter here, so its exit status is not read. Only its run folders are.
    return out, " ".join(command)


def signoff_header(out, corner):
    """Header (through `.include cells.spice`), cells and .spiceinit of signoff's first sample at the corner."""
    sample = os.path.join(out, "spec", BENCH, f"{corner}_sample_1")
    paths = [os.path.join(sample, "run.sp"), os.path.join(sample, "cells.spice"), os.path.join(out, "spice", ".spiceinit")]
    texts = []
    for path in paths:
        try:
            with open(path) as handle:
                texts.append(handle.read())
        except OSError as err:
            raise SetupError(f"cannot read {os.path.relpath(path, ROOT)} ({err.strerror}); see signoff.log")
    deck, cells, init = texts

    lines = deck.splitlines()
    if ".include cells.spice" not in [line.strip() for line in lines]:
        raise SetupError(f"no '.include cells.spice' in {os.path.relpath(paths[0], ROOT)}")
    end = [line.strip() for line in lines].index(".include cells.spice")
    if not re.search(r"^\s*set ngbehavior=hsa\s*$", init, re.M):
        raise SetupError("signoff's .spiceinit does not set ngbehavior=hsa")
    if not re.search(r"^\s*set num_threads=1\s*$", init, re.M):
        init = init.rstrip("\n") + "\nset num_threads=1\n"
    return "\n".join(lines[:end + 1]) + "\n", cells, init


def header_for(header, sample):
    """The header of one die: signoff's seed line set to the sample, or mismatch off for sample 0."""
    lines = header.splitlines()
    seeds = [index for index, line in enumerate(lines) if re.fullmatch(r"\.option seed=\d+\s*", line)]
    switches = [index for index, line in enumerate(lines) if re.fullmatch(r"\.param MC_MM_SWITCH=\d+\s*", line)]
    if len(seeds) != 1 or len(switches) != 1:
        raise SetupError(f"expected one seed line and one MC_MM_SWITCH line in the header, "
                         f"found {len(seeds)} and {len(switches)}")
    if sample == 0:
        lines[switches[0]] = ".param MC_MM_SWITCH=0"
    else:
        if lines[switches[0]].split("=")[1].strip() != "1":
            raise SetupError("signoff's sample header has mismatch off")
        lines[seeds[0]] = f".option seed={sample}"
    return "\n".join(lines) + "\n"


def supply_of(header):
    found = re.findall(r"^\.param vdd=([0-9.eE+-]+)\s*$", header, re.M)
    if len(found) != 1:
        raise SetupError("expected one '.param vdd=' line in the header")
    return float(found[0])


def msu2_lines(cells):
    found = re.search(r"^\.subckt bias_msu2\b.*?^\.ends", cells, re.M | re.S | re.I)
    return found.group(0).splitlines() if found else []


# simulator

class Simulator:
    def __init__(self, header, cells, init):
        self.header = header
        self.cells = cells
        self.init = init

    def run(self, folder, body):
        """Runs the header and body on one thread in its own folder; returns the log."""
        os.makedirs(folder, exist_ok=True)
        for name, text in [("run.sp", self.header + body), ("cells.spice", self.cells), (".spiceinit", self.init)]:
            with open(os.path.join(folder, name), "w") as handle:
                handle.write(text)
        environment = os.environ | {"SPICE_USERINIT_DIR": folder, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                                    text=True, errors="replace", timeout=HANG_GUARD_S)
        except FileNotFoundError:
            raise RunError("ngspice not found")
        except subprocess.TimeoutExpired:
            raise RunError(f"ngspice hung in {os.path.relpath(folder, ROOT)}, stopped after {HANG_GUARD_S} s")
        log = result.stdout + result.stderr
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(log)

        where = os.path.relpath(folder, ROOT)
        fatal = FATAL.search(log)
        if fatal:
            line = log[log.rfind("\n", 0, fatal.start()) + 1:].split("\n", 1)[0].strip()
            raise RunError(f"ngspice stopped in {where} ({line[:160]})")
        if result.returncode != 0:
            raise RunError(f"ngspice exit {result.returncode} in {where}")
        if not re.search(r"^ngbehavior = hsa$", log, re.M):
            raise RunError(f"{where} did not run in HSPICE mode, so signoff's .spiceinit was not read")
        return log


def figures(log, names, where):
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise RunError(f"expected one {name} line in {where}, found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise RunError(f"unparsed {name} '{found[0]}' in {where}")
        if not math.isfinite(values[name]):
            raise RunError(f"{name} is {found[0]} in {where}")
    return values


# decks

TESTBENCH = """
VDD vdd 0 {vdd}
VO1 h1 0 0.9
VA1 h1 out1 0
VO2 h2 0 0.9
VA2 h2 out2 0
VO3 h3 0 0.9
VA3 h3 out3 0
VO4 h4 0 0.9
VA4 h4 out4 0
XDUT vdd 0 out1 out2 out3 out4 bias

* start-up held off
VX xdut.x 0 0
"""


def sweep_points(vdd):
    count = round((vdd - SWEEP_START_V) / SWEEP_STEP_V) + 1
    return [SWEEP_START_V + index * SWEEP_STEP_V for index in range(count)]


def sweep_deck(vdd):
    vectors = " ".join(["i(vp)", "i(va1)"] + [f"v(xdut.{node})" for node in PROBES])
    return TESTBENCH + f"""
* the loop broken at pbias
VP xdut.pbias 0 0

{OPTIONS}
.control
echo "ngbehavior = $ngbehavior"
set wr_singlescale
set wr_vecnames
dc vp {SWEEP_START_V:g} {vdd:g} {SWEEP_STEP_V:g}
wrdata sweep.txt {vectors}
.endc
.end
"""


def held_deck(volts, stop_s, drift_at_s=None):
    """pbias held at volts until RELEASE_S, then the loop alone until stop_s."""
    lines = [
        "let last = length(time) - 1",
        "let held_a = i(va1)[0]",
        "let final_a = i(va1)[last]",
        "let final_pbias_v = v(xdut.pbias)[last]",
        "print held_a final_a final_pbias_v",
    ]
    for node in PROBES:
        lines.append(f"let low_{node}_v = vecmin(v(xdut.{node}))")
        lines.append(f"let high_{node}_v = vecmax(v(xdut.{node}))")
        lines.append(f"print low_{node}_v high_{node}_v")
    if drift_at_s is not None:
        lines.append(f"meas tran earlier find i(va1) at={drift_at_s:g}")
        lines.append("let earlier_a = earlier")
        lines.append("print earlier_a")
    control = "\n".join(lines)
    return TESTBENCH + f"""
* pbias held, then released
VHELD held 0 {volts:.6f}
VGATE gate 0 pwl(0 1 {RELEASE_S - 10e-9:g} 1 {RELEASE_S:g} 0)
SHOLD xdut.pbias held gate 0 swhold
.model swhold sw vt=0.5 vh=0 ron=1 roff=1e15

{HELD_OPTIONS}
.control
echo "ngbehavior = $ngbehavior"
tran 50n {stop_s:g}
{control}
.endc
.end
"""


# sweep file

def read_sweep(path, expected):
    """Columns of the sweep file by name, refused unless it holds exactly the expected sweep points."""
    names = ["v-sweep", "i(vp)", "i(va1)"] + [f"v(xdut.{node})" for node in PROBES]
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise SweepError(f"cannot read {path} ({err.strerror})")
    if not lines or lines[0].split() != names:
        raise SweepError(f"{path} does not start with the columns {' '.join(names)}")

    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SweepError(f"line {number} of {path} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"line {number} of {path} is not numbers")
        for name, value in zip(names, values):
            columns[name].append(value)

    volts = columns["v-sweep"]
    if len(volts) != len(expected):
        raise SweepError(f"{path} has {len(volts)} points, the sweep has {len(expected)}")
    for value, target in zip(volts, expected):
        if abs(value - target) > SWEEP_STEP_V / 100:
            raise SweepError(f"{path} has a point at {value:g} V where the sweep has {target:g} V")
    return columns


# rail filter

def outside_rails(voltages, vdd, margin=RAIL_MARGIN_V):
    """The probed nodes of one point that lie more than margin outside VSS and VDD, or are not numbers."""
    return [(node, value) for node, value in voltages.items()
            if not math.isfinite(value) or value < -margin or value > vdd + margin]


# crossings

def find_crossings(volts, values, min_run=MIN_RUN):
    """Sign changes of values along volts that persist over min_run points on each side.

    Returns the crossings, with left and right as indices into the input, and the indices of the points
    whose sign lasted fewer than min_run points, which no crossing uses.
    """
    order = sorted((index for index in range(len(volts)) if values[index] != 0), key=lambda index: volts[index])

    runs = []
    for index in order:
        sign = values[index] > 0
        if runs and runs[-1][0] == sign:
            runs[-1][1].append(index)
        else:
            runs.append([sign, [index]])

    flips = [index for sign, members in runs if len(members) < min_run for index in members]
    merged = []
    for sign, members in runs:
        if len(members) < min_run:
            continue
        if merged and merged[-1][0] == sign:
            merged[-1][1].extend(members)
        else:
            merged.append([sign, list(members)])

    crossings = []
    for (sign, before), (_, after) in zip(merged, merged[1:]):
        left, right = before[-1], after[0]
        share = values[left] / (values[left] - values[right])
        crossings.append(Crossing(left, right, volts[left] + share * (volts[right] - volts[left]), not sign))
    return crossings, sorted(flips, key=lambda index: volts[index])


def at_crossing(crossing, volts, values):
    """values interpolated to the crossing's voltage."""
    left, right = crossing.left, crossing.right
    if volts[right] == volts[left]:
        return values[left]
    share = (crossing.volts - volts[left]) / (volts[right] - volts[left])
    return values[left] + share * (values[right] - values[left])


# runs

def held_run(simulator, folder, volts, stop_s, vdd, drift_at_s=None):
    log = simulator.run(folder, held_deck(volts, stop_s, drift_at_s))
    where = os.path.relpath(folder, ROOT)
    names = ["held_a", "final_a", "final_pbias_v"] + [f"{side}_{node}_v" for node in PROBES for side in ("low", "high")]
    if drift_at_s is not None:
        names.append("earlier_a")
    values = figures(log, names, where)
    for node in PROBES:
        bad = outside_rails({"low": values[f"low_{node}_v"], "high": values[f"high_{node}_v"]}, vdd)
        if bad:
            raise RunError(f"{node} reached {bad[0][1]:.4g} V in {where}, so the solver failed there")
    return values


def normal_run(simulator, folder, vdd):
    values = held_run(simulator, folder, 0.0, NORMAL_STOP_S, vdd, NORMAL_STOP_S - NORMAL_DRIFT_WINDOW_S)
    final = values["final_a"]
    if not final > 0:
        raise RunError(f"out1 ends at {final:.4g} A after the forced start")
    drift = abs(final - values["earlier_a"]) / final
    if drift > NORMAL_DRIFT_MAX:
        raise RunError(f"the forced start has not settled by {NORMAL_STOP_S * 1e6:g} us "
                       f"(out1 moved by {100 * drift:.3g} % in its last {NORMAL_DRIFT_WINDOW_S * 1e6:g} us)")
    return final, values["final_pbias_v"], drift


def stall_search(simulator, folder, normal_a, normal_pbias, vdd, window_us):
    """Bisection on the held pbias between the normal state, which reaches, and VDD, which stalls."""
    stop = RELEASE_S + window_us * 1e-6
    steps = []

    def trial(volts):
        values = held_run(simulator, os.path.join(folder, f"step_{len(steps):02d}"), volts, stop, vdd)
        held = Held(volts, values["held_a"], values["final_a"])
        steps.append(held)
        return held.final_a >= REACHED * normal_a

    low, high = normal_pbias, vdd
    if not trial(low):
        raise RunError(f"held at its normal pbias ({low:.4f} V), the loop is below {100 * REACHED:g} % "
                       f"after {window_us} us")
    if trial(high):
        return None, None, steps
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        if trial(middle):
            low = middle
        else:
            high = middle
    starts = next(step for step in steps if step.volts == low)
    stalls = next(step for step in steps if step.volts == high)
    return starts, stalls, steps


def confirm(simulator, folder, volts, vdd):
    """Closed-loop transients released just below and just above an equilibrium."""
    stop = RELEASE_S + CONFIRM_US * 1e-6
    result = []
    for side, offset in [("below", -CONFIRM_OFFSET_V), ("above", CONFIRM_OFFSET_V)]:
        values = held_run(simulator, os.path.join(folder, side), volts + offset, stop, vdd)
        result.append((side, Held(volts + offset, values["held_a"], values["final_a"])))
    return result


def verdict(equilibrium_a, starts):
    """Whether both released starts move towards the equilibrium's current, away from it, or neither."""
    def distance(current):
        return abs(math.log(max(current, 1e-18) / max(equilibrium_a, 1e-18)))

    towards = [distance(held.final_a) < distance(held.held_a) for _, held in starts]
    if all(towards):
        return "returns from both sides"
    if not any(towards):
        return "leaves on both sides"
    return "returns on one side only"


# report

def percent(current, normal):
    return 100 * current / normal


def write_transfer(path, columns, kept, failures, normal):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["forced_pbias_v", "forcing_a", "out1_a", "out1_pct", "forcing_per_out1", "kept", "failure"]
                        + [f"{node}_v" for node in PROBES])
        for index, volts in enumerate(columns["v-sweep"]):
            forcing, out = columns["i(vp)"][index], columns["i(va1)"][index]
            ratio = forcing / abs(out) if out != 0 else math.nan
            failure = " ".join(f"{node}={value:.4g}" for node, value in failures.get(index, []))
            writer.writerow([f"{volts:.4f}", f"{forcing:.6e}", f"{out:.6e}", f"{percent(out, normal):.6g}",
                             f"{ratio:.6g}", int(index in kept), failure]
                            + [f"{columns[f'v(xdut.{node})'][index]:.6g}" for node in PROBES])


def plot_transfer(path, columns, kept, equilibria, normal, title):
    """A small PNG of the transfer curve; returns why there is none, or an empty string."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return "no PNG, matplotlib is not installed (Debian's python3-matplotlib)"

    volts = [columns["v-sweep"][index] for index in kept]
    out = [max(percent(columns["i(va1)"][index], normal), 1e-9) for index in kept]
    ratio = [columns["i(vp)"][index] / abs(columns["i(va1)"][index]) if columns["i(va1)"][index] else 0.0
             for index in kept]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=100)
    upper.semilogy(volts, out, lw=1)
    upper.set_ylabel("out1, % of normal")
    upper.set_title(title, fontsize=10)
    lower.plot(volts, ratio, lw=1)
    lower.axhline(0, color="gray", lw=0.5)
    lower.set_ylim(-2.5, 2.5)
    lower.set_ylabel("i(vp) / i(out1)")
    lower.set_xlabel("pbias forced, V")
    for crossing, current in equilibria:
        colour = "green" if crossing.stable else "red"
        upper.plot([crossing.volts], [max(percent(current, normal), 1e-9)], "o", color=colour)
        lower.plot([crossing.volts], [0], "o", color=colour)
    for axis in (upper, lower):
        axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return ""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, help="a corner of signoff/bias.limits.toml, e.g. sf_cold_low")
    parser.add_argument("--sample", type=int, default=0, help="signoff's Monte Carlo sample (its seed); 0 is the die without mismatch")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    options = parser.parse_args()
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")
    if options.sample < 0:
        parser.error("--sample must be 0 or more")
    if not re.fullmatch(r"[a-z0-9_]+", options.corner):
        parser.error("--corner is a name such as sf_cold_low")

    name = f"{options.corner}_sample{options.sample}"
    folder = os.path.join(BASE, name)
    die = f"{options.corner}, sample {options.sample}" if options.sample else f"{options.corner}, without mismatch"
    lines = [f"# Loop states at {die}", ""]

    # header from signoff
    shutil.rmtree(folder, ignore_errors=True)
    try:
        out, command = signoff_run(options.corner, folder)
        header, cells, init = signoff_header(out, options.corner)
        header = header_for(header, options.sample)
        vdd = supply_of(header)
    except (OSError, SetupError) as err:
        print(f"loop_states {name}: cannot start ({err})")
        return 1
    simulator = Simulator(header, cells, init)
    points = sweep_points(vdd)
    lines += [f"Header from `{command}`, {os.path.relpath(out, ROOT)}/spec/{BENCH}/{options.corner}_sample_1, "
              f"with " + (f"`.option seed={options.sample}`." if options.sample else "`.param MC_MM_SWITCH=0`."),
              f"VDD is {vdd:g} V. Start-up MSU2 in the netlist used:", "", "```", *msu2_lines(cells), "```", ""]

    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        sweep_future = pool.submit(simulator.run, os.path.join(folder, "sweep"), sweep_deck(vdd))

        # normal current
        try:
            normal, normal_pbias, drift = pool.submit(normal_run, simulator, os.path.join(folder, "normal"), vdd).result()
        except RunError as err:
            print(f"loop_states {name}: no normal current ({err})")
            sweep_future.cancel()
            return 1
        print(f"{name}: normal current {normal * 1e6:.4g} uA at pbias {normal_pbias:.4f} V", flush=True)

        stall_futures = {window: pool.submit(stall_search, simulator, os.path.join(folder, f"stall_{window}us"),
                                             normal, normal_pbias, vdd, window)
                         for window in STALL_WINDOWS_US}

        # equilibria
        columns = None
        try:
            sweep_future.result()
            columns = read_sweep(os.path.join(folder, "sweep", "sweep.txt"), points)
        except (RunError, SweepError) as err:
            failed.append(f"sweep: {err}")
        equilibria, confirmations, flips = [], {}, []
        if columns is not None:
            # In HSPICE mode ngspice accepts an odd DC point with s2 near 1e8 V. Such points are dropped and listed.
            failures = {}
            for index in range(len(points)):
                bad = outside_rails({node: columns[f"v(xdut.{node})"][index] for node in PROBES}, vdd)
                if bad:
                    failures[index] = bad
            kept = [index for index in range(len(points)) if index not in failures]
            volts = [columns["v-sweep"][index] for index in kept]
            forcing = [columns["i(vp)"][index] for index in kept]
            output = [columns["i(va1)"][index] for index in kept]
            crossings, flip_positions = find_crossings(volts, forcing)
            flips = [volts[position] for position in flip_positions]
            equilibria = [(crossing, at_crossing(crossing, volts, output)) for crossing in crossings]

            normal_index = None
            close = [(abs(current / normal - 1), number) for number, (_, current) in enumerate(equilibria)
                     if abs(current / normal - 1) <= NORMAL_BAND]
            if close:
                normal_index = min(close)[1]
            else:
                failed.append(f"sweep: no equilibrium lies within {100 * NORMAL_BAND:g} % of the normal current, "
                              f"so the sweep and the closed loop disagree")
            for number, (crossing, current) in enumerate(equilibria):
                if number != normal_index:
                    confirmations[number] = pool.submit(confirm, simulator, os.path.join(folder, f"confirm_{number + 1}"),
                                                        crossing.volts, vdd)

            write_transfer(os.path.join(folder, "transfer.csv"), columns, set(kept), failures, normal)
            note = plot_transfer(os.path.join(folder, "transfer.png"), columns, kept, equilibria, normal, f"loop at {die}")

        stalls = {}
        for window, future in stall_futures.items():
            try:
                stalls[window] = future.result()
            except RunError as err:
                failed.append(f"stall {window} us: {err}")
        confirmed = {}
        for number, future in confirmations.items():
            try:
                confirmed[number] = future.result()
            except RunError as err:
                failed.append(f"confirmation of equilibrium {number + 1}: {err}")

    # summary
    lines += ["## Normal current", "",
              f"Out1 settles at {normal * 1e6:.4g} uA (pbias {normal_pbias:.4f} V) after a start with pbias held at VSS "
              f"until {RELEASE_S * 1e6:g} us, and moves by {100 * drift:.2g} % in the last "
              f"{NORMAL_DRIFT_WINDOW_S * 1e6:g} us of {NORMAL_STOP_S * 1e6:g} us. Every percentage below is of this current.", ""]

    lines += ["## Equilibria", ""]
    if columns is None:
        lines += ["The sweep did not run, so no equilibrium is known.", ""]
    else:
        lines += [f"pbias was forced from {SWEEP_START_V:g} V to {vdd:g} V in {SWEEP_STEP_V * 1e3:g} mV steps "
                  f"({len(points)} points). {len(failures)} points were dropped because a probed node lay more than "
                  f"{RAIL_MARGIN_V:g} V outside the rails.", ""]
        if failures:
            lines += ["| pbias (V) | nodes outside the rails |", "|---|---|"]
            lines += [f"| {columns['v-sweep'][index]:.3f} | " + ", ".join(f"{node} at {value:.3g} V" for node, value in bad) + " |"
                      for index, bad in failures.items()]
            lines.append("")
        if flips:
            lines += [f"{len(flips)} kept points changed the sign of the forcing current for fewer than {MIN_RUN} points "
                      f"and were not used as crossings (pbias " + ", ".join(f"{value:.3f}" for value in flips) + " V).", ""]
        lines += ["| pbias (V) | out1 (uA) | out1 (% of normal) | stable | closed loop from +-"
                  f"{CONFIRM_OFFSET_V * 1e3:g} mV, {CONFIRM_US} us after release |", "|---|---|---|---|---|"]
        for number, (crossing, current) in enumerate(equilibria):
            if number in confirmed:
                starts = confirmed[number]
                check = verdict(current, starts) + " (" + ", ".join(
                    f"{side}: {percent(held.held_a, normal):.3g} % to {percent(held.final_a, normal):.3g} %"
                    for side, held in starts) + ")"
            elif number in confirmations:
                check = "did not run"
            else:
                check = "the normal state"
            lines.append(f"| {crossing.volts:.4f} | {current * 1e6:.4g} | {percent(current, normal):.4g} | "
                         f"{'yes' if crossing.stable else 'no'} | {check} |")
        lines.append("")
        lines += [f"The transfer curve is in transfer.csv (every point, the dropped ones marked)"
                  + (f" and transfer.png." if not note else f". {note}."), ""]

    lines += ["## Stall current", "",
              f"pbias is held and released at {RELEASE_S * 1e6:g} us. The stall current is the highest held out1 current "
              f"from which the loop alone does not reach {100 * REACHED:g} % of the normal current in the time given "
              f"({BISECTION_STEPS} bisection steps between the normal pbias and VDD).", "",
              "| within | stall current (% of normal) | pbias (V) | starts from (% of normal) | pbias (V) |", "|---|---|---|---|---|"]
    for window in STALL_WINDOWS_US:
        if window not in stalls:
            lines.append(f"| {window} us | did not run | | | |")
            continue
        starts, stalls_at, _ = stalls[window]
        if stalls_at is None:
            lines.append(f"| {window} us | none, the loop starts even from pbias at VDD | | | |")
            continue
        lines.append(f"| {window} us | {percent(stalls_at.held_a, normal):.3g} | {stalls_at.volts:.4f} | "
                     f"{percent(starts.held_a, normal):.3g} | {starts.volts:.4f} |")
    lines.append("")
    if failed:
        lines += ["## Runs that failed", ""] + [f"- {entry}" for entry in failed] + [""]

    text = "\n".join(lines)
    with open(os.path.join(folder, "summary.md"), "w") as handle:
        handle.write(text)
    print(text)
    print(f"summary in {os.path.relpath(os.path.join(folder, 'summary.md'), ROOT)}")
    if failed:
        print(f"loop_states {name}: {len(failed)} parts did not run")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
