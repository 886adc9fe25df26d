#!/usr/bin/env python3
"""Table of a start-up Monte Carlo run of signoff sim (make mc-startup), for docs/bias.md."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field

from run_values import TableError, load_toml, value_lines

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ERR, ZERO, MARGIN = "startup_mismatch", "no_zero_state_mismatch", "release_margin"
WHERE = re.compile(r"([A-Za-z0-9_]+)(?: sample ([0-9]+))?")
SAMPLE_FOLDER = re.compile(r"([A-Za-z0-9_]+)_sample_([0-9]+)")


@dataclass(frozen=True)
class Limits:
    err_max: float
    zero_min: float
    margin_min: float


@dataclass
class Sample:
    corner: str
    id: str
    folder: str
    values: dict = field(default_factory=dict)
    lost: str = ""


# limits

def read_limit(path, name, key):
    for spec in load_toml(path).get("spec", []):
        if spec.get("name") == name:
            value = spec.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TableError(f"{path}: row {name} has no number for {key}")
            return float(value)
    raise TableError(f"{path}: no [[spec]] row named {name}")


def read_limits(signoff_dir):
    limits_file = os.path.join(signoff_dir, "bias.limits.toml")
    config_file = os.path.join(signoff_dir, "bias.toml")
    return Limits(
        err_max=read_limit(limits_file, ERR, "max"),
        zero_min=read_limit(limits_file, ZERO, "min"),
        margin_min=read_limit(config_file, MARGIN, "min"),
    )


# values.csv

def read_values(path):
    """Monte Carlo lines as (file:line, row, corner, sample id, value), after every line is checked."""
    found = []
    for at, row, where, value in value_lines(path):
        match = WHERE.fullmatch(where)
        if not match:
            raise TableError(f"{at}: where {where!r} is neither <corner> nor <corner> sample <id>")
        corner, sample_id = match.groups()
        if sample_id is not None:
            found.append((at, row, corner, sample_id, value))
    return found


# run folders

def read_samples(runs):
    try:
        names = sorted(os.listdir(runs))
    except OSError as error:
        raise TableError(f"{runs}: {error.strerror}, so there are no Monte Carlo runs") from None
    samples = {}
    for name in names:
        match = SAMPLE_FOLDER.fullmatch(name)
        if match and os.path.isdir(os.path.join(runs, name)):
            samples[match.groups()] = Sample(*match.groups(), os.path.join(runs, name))
    if not samples:
        raise TableError(f"{runs}: no Monte Carlo runs (no <corner>_sample_<id> folder)")
    return samples


def lost_reason(folder):
    try:
        with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as stream:
            for line in stream:
                if line.startswith("Error:"):
                    return line.strip()
    except FileNotFoundError:
        return "no run.log"
    return "no figure and no Error line in run.log"


# judgement

def number(value):
    return f"{value:.6g}"


def misses(sample, limits):
    if sample.lost:
        return []
    found = []
    worst = max(sample.values[ERR])
    if worst > limits.err_max:
        found.append(f"start-up {number(worst)} % (max {limits.err_max:g} %)")
    lowest = min(sample.values[ZERO])
    if lowest < limits.zero_min:
        found.append(f"zero state {number(lowest)} % (min {limits.zero_min:g} %)")
    margin = min(sample.values[MARGIN])
    if margin < limits.margin_min:
        found.append(f"release margin {number(margin)} % (min {limits.margin_min:g} %)")
    return found


def extreme(samples, row, pick):
    if not samples:
        return "none"
    chosen = pick(samples, key=lambda sample: pick(sample.values[row]))
    return f"{number(pick(chosen.values[row]))} ({chosen.id})"


def table(run_folder, signoff_dir):
    if not os.path.isdir(run_folder):
        raise TableError(f"{run_folder}: no such folder")
    limits = read_limits(signoff_dir)
    values = read_values(os.path.join(run_folder, "spec", "values.csv"))
    runs = os.path.join(run_folder, "spec", "startup")
    samples = read_samples(runs)

    for at, row, corner, sample_id, value in values:
        sample = samples.get((corner, sample_id))
        if sample is None:
            raise TableError(f"{at}: {corner} sample {sample_id} has no run folder in {runs}")
        sample.values.setdefault(row, []).append(value)
    for sample in samples.values():
        if any(row not in sample.values for row in (ERR, ZERO, MARGIN)):
            sample.lost = lost_reason(sample.folder)

    corners = {}
    for sample in sorted(samples.values(), key=lambda sample: (sample.corner, int(sample.id))):
        corners.setdefault(sample.corner, []).append(sample)

    lines = [
        "| corner | samples | met row 4 and release margin | lost runs | worst start-up (%) | lowest zero state (%) | lowest release margin (%) |",
        "|---|---|---|---|---|---|---|",
    ]
    notes = []
    for corner, group in corners.items():
        kept = [sample for sample in group if not sample.lost]
        lost = [sample.id for sample in group if sample.lost]
        met = [sample for sample in kept if not misses(sample, limits)]
        lost_text = f"{len(lost)} ({', '.join(lost)})" if lost else "0"
        lines.append(
            f"| {corner} | {len(group)} | {len(met)} | {lost_text} | {extreme(kept, ERR, max)} "
            f"| {extreme(kept, ZERO, min)} | {extreme(kept, MARGIN, min)} |"
        )
        for sample in group:
            if sample.lost:
                notes.append(f"- {corner} sample {sample.id} gave no figure ({sample.lost})")
            elif missed := misses(sample, limits):
                notes.append(f"- {corner} sample {sample.id} missed {', '.join(missed)}")

    lines.append("")
    lines += notes or ["Every sample met row 4 and the release margin, and no run was lost."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(
        description="Print the Markdown table of a start-up Monte Carlo run and write it to RUN_FOLDER/startup_table.md.",
        epilog="The limits are read from bias.limits.toml and bias.toml in $TONMIR_SIGNOFF_DIR "
        "(default: the repository's signoff/ folder).",
    )
    parser.add_argument("run_folder", metavar="RUN_FOLDER", help="the --out folder of signoff sim (spec/values.csv, spec/startup/)")
    args = parser.parse_args()
    signoff_dir = os.environ.get("TONMIR_SIGNOFF_DIR") or os.path.join(ROOT, "signoff")

    try:
        text = table(args.run_folder, signoff_dir)
        with open(os.path.join(args.run_folder, "startup_table.md"), "w") as stream:
            stream.write(text)
    except (TableError, OSError) as error:
        print(f"startup_table.py: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
