#!/usr/bin/env python3
"""Table of a mismatch Monte Carlo run of signoff sim (make mc), for docs/bias.md."""

import argparse
import math
import os
import re
import statistics
import sys

from run_values import TableError, load_toml, value_lines

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SINKS = (1, 2, 3, 4)
STATISTIC = {"mismatch": "sigma", "ratio_band": "3sigma", "ratio_mean": "mean"}
LINES = {"mismatch": 1, "ratio_band": 2, "ratio_mean": 1}
ROW = re.compile(r"(mismatch|ratio_band|ratio_mean)_out([0-9]+)")
WHERE = re.compile(r"([A-Za-z0-9_]+), ([0-9a-z]+) of ([0-9]+) samples")
SAMPLE_FOLDER = re.compile(r"([A-Za-z0-9_]+)_sample_([0-9]+)")
FIGURE = re.compile(r"^ratio([0-9]+)_pct = (\S+)\s*$", re.M)
SAME_PCT = 1e-6


# targets and corners

def read_targets():
    sys.path.insert(0, os.path.join(ROOT, "sizing"))
    try:
        from size_bias import Targets
    except (ImportError, SyntaxError) as error:
        raise TableError(f"sizing/size_bias.py: {error}") from None
    targets = Targets()
    for name in ("sigma_cold_pct", "band_cold_pct"):
        if not hasattr(targets, name):
            raise TableError(f"sizing/size_bias.py: Targets has no {name}, and the table is judged by it")
    return targets


def read_corners(signoff_dir):
    """{(kind, sink): corners} of the twelve Monte Carlo rows."""
    path = os.path.join(signoff_dir, "bias.limits.toml")
    rows = {spec.get("name"): spec for spec in load_toml(path).get("spec", [])}
    corners = {}
    for kind in STATISTIC:
        for sink in SINKS:
            listed = rows.get(f"{kind}_out{sink}", {}).get("corners")
            if not listed or not all(isinstance(corner, str) for corner in listed):
                raise TableError(f"{path}: no [[spec]] row {kind}_out{sink} with its corners")
            corners[kind, sink] = listed
    return corners


# values.csv

def read_values(path, corners):
    """{(kind, sink, corner): [samples, values]} of the Monte Carlo rows, after every line is checked."""
    found = {}
    for at, row, where, value in value_lines(path):
        if not (row_match := ROW.fullmatch(row)):
            continue
        kind, sink = row_match[1], int(row_match[2])
        where_match = WHERE.fullmatch(where)
        if not where_match or where_match[2] != STATISTIC[kind]:
            raise TableError(f"{at}: where {where!r} is not '<corner>, {STATISTIC[kind]} of <N> samples'")
        corner, samples = where_match[1], int(where_match[3])
        if corner not in corners.get((kind, sink), []):
            raise TableError(f"{at}: {row} at {corner} is none of the Monte Carlo rows and corners")
        entry = found.setdefault((kind, sink, corner), [samples, []])
        if samples != entry[0]:
            raise TableError(f"{at}: {row} at {corner} counts {samples} samples here and {entry[0]} before")
        entry[1].append(value)

    for (kind, sink), listed in corners.items():
        for corner in listed:
            count = len(found.get((kind, sink, corner), [0, []])[1])
            if count != LINES[kind]:
                raise TableError(f"{path}: {count} lines of {kind}_out{sink} at {corner}, where {LINES[kind]} are expected")
    return found


# run folders

def finite(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def lost_reason(folder):
    """Why a run folder lacks its four ratios, or "" when it has them."""
    try:
        with open(os.path.join(folder, "command.log"), encoding="utf-8", errors="replace") as stream:
            text = stream.read()
    except FileNotFoundError:
        return "no command.log"
    printed = {}
    for sink, value in FIGURE.findall(text):
        printed.setdefault(int(sink), []).append(value)
    for sink in SINKS:
        values = printed.get(sink, [])
        if len(values) != 1 or not finite(values[0]):
            error = next((line.strip() for line in text.splitlines() if line.startswith("mismatch:")), "")
            return error or f"ratio{sink}_pct is not printed once as a number"
    return ""


def read_runs(runs):
    """{corner: sample count}, after every run folder is checked for its figures."""
    try:
        names = sorted(os.listdir(runs))
    except OSError as error:
        raise TableError(f"{runs}: {error.strerror}, so there are no Monte Carlo runs") from None
    counts, lost = {}, []
    for name in names:
        match = SAMPLE_FOLDER.fullmatch(name)
        if not match or not os.path.isdir(os.path.join(runs, name)):
            continue
        counts[match[1]] = counts.get(match[1], 0) + 1
        if reason := lost_reason(os.path.join(runs, name)):
            lost.append(f"{match[1]} sample {match[2]} ({reason})")

    # signoff drops a Monte Carlo row whole when one of its runs fails, so a lost run shows up
    # here as a folder without figures and never as a short sample count in values.csv.
    if lost:
        more = f" and {len(lost) - 10} more" if len(lost) > 10 else ""
        raise TableError(f"{runs}: {len(lost)} lost runs: {'; '.join(lost[:10])}{more}")
    return counts


# judgement

def number(value):
    return f"{value:.4f}"


def table(run_folder, signoff_dir, targets):
    """The Markdown table, and whether every sink met both targets at every corner."""
    if not os.path.isdir(run_folder):
        raise TableError(f"{run_folder}: no such folder")
    corners = read_corners(signoff_dir)
    runs = os.path.join(run_folder, "spec", "mismatch")
    counts = read_runs(runs)
    values_path = os.path.join(run_folder, "spec", "values.csv")
    found = read_values(values_path, corners)
    order = list(dict.fromkeys(corner for listed in corners.values() for corner in listed))
    if stray := sorted(set(counts) - set(order)):
        raise TableError(f"{runs}: run folders at {', '.join(stray)}, which no Monte Carlo row names")

    lines = [
        r"| corner | sink | samples | sigma (%) | mean (%) | \|mean - 100\| + 3 sigma (%) | mean - 5 sigma (%) | targets |",
        "|---|---|---|---|---|---|---|---|",
    ]
    summary = [
        r"| corner | mean sigma of the four sinks (%) | worst sigma (%) | worst \|mean - 100\| + 3 sigma (%) |",
        "|---|---|---|---|",
    ]
    notes = []
    for corner in order:
        counted = sorted({found[key][0] for key in found if key[2] == corner})
        if counted != [counts.get(corner, 0)]:
            raise TableError(f"{corner}: signoff counted {' and '.join(map(str, counted))} samples, "
                             f"and {runs} holds {counts.get(corner, 0)} run folders")

        sigmas, bands = {}, {}
        for sink in SINKS:
            sigma = found["mismatch", sink, corner][1][0]
            mean = found["ratio_mean", sink, corner][1][0]
            low, high = sorted(found["ratio_band", sink, corner][1])
            if abs(low - (mean - 3 * sigma)) > SAME_PCT or abs(high - (mean + 3 * sigma)) > SAME_PCT:
                raise TableError(f"{values_path}: ratio_band_out{sink} at {corner} is not the mean less and "
                                 f"plus 3 sigma of ratio_mean_out{sink} and mismatch_out{sink}")
            sigmas[sink] = sigma
            bands[sink] = max(high - 100, 100 - low)

            missed = []
            if sigma > targets.sigma_cold_pct:
                missed.append(f"sigma {number(sigma)} % (target {targets.sigma_cold_pct:g} %)")
            if bands[sink] > targets.band_cold_pct:
                missed.append(f"|mean - 100| + 3 sigma {number(bands[sink])} % (target {targets.band_cold_pct:g} %)")
            if missed:
                notes.append(f"- {corner} sink {sink} missed {', '.join(missed)}")
            lines.append(f"| {corner} | {sink} | {counted[0]} | {number(sigma)} | {number(mean)} | {number(bands[sink])} "
                         f"| {number(mean - 5 * sigma)} | {'missed' if missed else 'met'} |")

        worst_sigma = max(SINKS, key=lambda sink: sigmas[sink])
        worst_band = max(SINKS, key=lambda sink: bands[sink])
        summary.append(f"| {corner} | {number(statistics.fmean(sigmas.values()))} "
                       f"| {number(sigmas[worst_sigma])} (sink {worst_sigma}) | {number(bands[worst_band])} (sink {worst_band}) |")

    lines += ["", *summary, ""]
    lines += notes or [f"Every sink met sigma {targets.sigma_cold_pct:g} % and |mean - 100| + 3 sigma "
                       f"{targets.band_cold_pct:g} % at every corner, and no run was lost."]
    return "\n".join(lines) + "\n", not notes


def main(argv=None, targets=None):
    parser = argparse.ArgumentParser(
        description="Print the Markdown table of a mismatch Monte Carlo run and write it to RUN_FOLDER/mismatch_table.md.",
        epilog="The targets are the sizing's own (Targets in sizing/size_bias.py), and the corners are those of the "
        "mismatch rows in bias.limits.toml in $TONMIR_SIGNOFF_DIR (default: the repository's signoff/ folder). "
        "The exit status is 1 when a sink misses a target at any corner.",
    )
    parser.add_argument("run_folder", metavar="RUN_FOLDER", help="the --out folder of signoff sim (spec/values.csv, spec/mismatch/)")
    args = parser.parse_args(argv)
    signoff_dir = os.environ.get("TONMIR_SIGNOFF_DIR") or os.path.join(ROOT, "signoff")

    try:
        text, met = table(args.run_folder, signoff_dir, targets or read_targets())
        with open(os.path.join(args.run_folder, "mismatch_table.md"), "w") as stream:
            stream.write(text)
    except (TableError, OSError) as error:
        print(f"mismatch_table.py: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
