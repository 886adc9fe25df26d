"""Tests of tests/startup_table.py on small hand-made runs."""

import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

TESTS = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(TESTS, "startup_table.py")
SIGNOFF = os.path.join(os.path.dirname(TESTS), "signoff")
HEADER = "row,where,value,unit,netlist"


def limit(file, name, key):
    with open(os.path.join(SIGNOFF, file), "rb") as stream:
        return next(spec[key] for spec in tomllib.load(stream)["spec"] if spec["name"] == name)


ERR_MAX = limit("bias.limits.toml", "startup_mismatch", "max")
ZERO_MIN = limit("bias.limits.toml", "no_zero_state_mismatch", "min")
MARGIN_MIN = limit("bias.toml", "release_margin", "min")


def sample(corner, number, err=ERR_MAX / 10, zero=ZERO_MIN + 5, margin=MARGIN_MIN * 4, log="run done\n"):
    return corner, number, err, zero, margin, log


def write_run(folder, samples, extra=(), header=HEADER):
    """A run folder as signoff sim writes it; a figure of None is left out of values.csv."""
    runs = folder / "spec" / "startup"
    runs.mkdir(parents=True)
    (runs / "tt").mkdir()
    lines = [header, *extra, "startup,tt,0.001,%,schematic", "release_margin,tt,0.01,%,schematic"]
    for corner, number, err, zero, margin, log in samples:
        where = f"{corner} sample {number}"
        run = runs / f"{corner}_sample_{number}"
        run.mkdir()
        if log is not None:
            (run / "run.log").write_text(log)
        if err is not None:
            lines += [f"startup_mismatch,{where},{value!r},%,schematic" for value in (err / 2, err, err / 4, err / 3)]
        if zero is not None:
            lines += [f"no_zero_state_mismatch,{where},{value!r},%,schematic" for value in (zero, 100.0)]
        if margin is not None:
            lines.append(f"release_margin,{where},{margin!r},%,schematic")
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def run(folder, signoff_dir=None):
    env = {name: value for name, value in os.environ.items() if name != "TONMIR_SIGNOFF_DIR"}
    if signoff_dir:
        env["TONMIR_SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True, env=env)


def passes(folder):
    result = run(folder)
    assert result.returncode == 0, result.stderr
    assert (folder / "startup_table.md").read_text() == result.stdout
    return result.stdout


def cells(text, corner):
    line = next(line for line in text.splitlines() if line.startswith(f"| {corner} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def figure(cell):
    value, sample_id = re.fullmatch(r"(\S+) \((\d+)\)", cell).groups()
    return float(value), int(sample_id)


def fails(folder, *words, signoff_dir=None):
    result = run(folder, signoff_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    for word in words:
        assert word in result.stderr


# clean runs

def test_clean_two_corners(tmp_path):
    text = passes(write_run(tmp_path, [sample("ss_cold_low", 1), sample("ss_cold_low", 2), sample("tt", 1), sample("tt", 2)]))
    assert cells(text, "ss_cold_low")[:4] == ["ss_cold_low", "2", "2", "0"]
    assert cells(text, "tt")[:4] == ["tt", "2", "2", "0"]
    assert text.index("| ss_cold_low |") < text.index("| tt |")
    assert text.rstrip().endswith("Every sample met row 4 and the release margin, and no run was lost.")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_and_lowest_in_both_orders(tmp_path, reverse):
    errs = [ERR_MAX * 0.1, ERR_MAX * 0.2, ERR_MAX * 0.3]
    zeros = [ZERO_MIN + 3, ZERO_MIN + 2, ZERO_MIN + 1]
    margins = [MARGIN_MIN * 4, MARGIN_MIN * 3, MARGIN_MIN * 2]
    if reverse:
        errs, zeros, margins = errs[::-1], zeros[::-1], margins[::-1]
    text = passes(write_run(tmp_path, [sample("ss_hot_low", number + 1, errs[number], zeros[number], margins[number]) for number in range(3)]))
    row = cells(text, "ss_hot_low")
    extreme = 1 if reverse else 3
    assert figure(row[4]) == (pytest.approx(ERR_MAX * 0.3, rel=1e-5), extreme)
    assert figure(row[5]) == (pytest.approx(ZERO_MIN + 1, rel=1e-5), extreme)
    assert figure(row[6]) == (pytest.approx(MARGIN_MIN * 2, rel=1e-5), extreme)


# limits

MISSES = {
    "err": ("start-up", 4, ERR_MAX * 1.0001),
    "zero": ("zero state", 5, ZERO_MIN * 0.9999),
    "margin": ("release margin", 6, MARGIN_MIN * 0.9999),
}


@pytest.mark.parametrize("which", MISSES)
@pytest.mark.parametrize("bad_number", [1, 3])
def test_sample_past_a_limit(tmp_path, which, bad_number):
    name, column, value = MISSES[which]
    samples = [sample("sf_cold_low", number) for number in (1, 2, 3)]
    samples[bad_number - 1] = sample("sf_cold_low", bad_number, **{which: value})
    text = passes(write_run(tmp_path, samples))
    row = cells(text, "sf_cold_low")
    assert row[1:4] == ["3", "2", "0"]
    assert figure(row[column]) == (pytest.approx(value, rel=1e-5), bad_number)
    assert f"- sf_cold_low sample {bad_number} missed {name} " in text
    assert "Every sample met" not in text


def test_sample_at_every_limit_meets(tmp_path):
    text = passes(write_run(tmp_path, [sample("ss_cold_low", 7, ERR_MAX, ZERO_MIN, MARGIN_MIN)]))
    assert cells(text, "ss_cold_low")[1:4] == ["1", "1", "0"]
    assert "Every sample met" in text


# lost runs

@pytest.mark.parametrize("log, reason", [
    ("ngspice started\nError: the forced start left the rails twice\nError: later\n", "Error: the forced start left the rails twice"),
    ("ngspice started\nerror is not at the start: Error: none\n", "no figure and no Error line in run.log"),
    (None, "no run.log"),
])
def test_lost_run(tmp_path, log, reason):
    samples = [sample("ss_cold_low", 1), sample("ss_cold_low", 2, zero=None, margin=None, log=log), sample("ss_cold_low", 3)]
    text = passes(write_run(tmp_path, samples))
    assert cells(text, "ss_cold_low")[1:4] == ["3", "2", "1 (2)"]
    assert f"- ss_cold_low sample 2 gave no figure ({reason})" in text


def test_every_run_lost(tmp_path):
    text = passes(write_run(tmp_path, [sample("tt", 4, None, None, None, log=None)]))
    assert cells(text, "tt") == ["tt", "1", "0", "1 (4)", "none", "none", "none"]


# broken runs

def test_missing_run_folder(tmp_path):
    fails(tmp_path / "absent", "absent")


def test_missing_values(tmp_path):
    folder = write_run(tmp_path, [sample("tt", 1)])
    (folder / "spec" / "values.csv").unlink()
    fails(folder, "values.csv")


def test_garbled_header(tmp_path):
    fails(write_run(tmp_path, [sample("tt", 1)], header="row,where,value,unit"), "values.csv:1")


@pytest.mark.parametrize("line", [
    "startup_mismatch,tt sample 1,0.1,%",
    "startup_mismatch,tt sample 1,low,%,schematic",
    "startup_mismatch,tt sample 1,inf,%,schematic",
    "startup_mismatch,tt run 1,0.1,%,schematic",
    "startup_mismatch,tt sample 9,0.1,%,schematic",
])
def test_bad_line(tmp_path, line):
    fails(write_run(tmp_path, [sample("tt", 1)], extra=[line]), "values.csv:2")


def test_no_monte_carlo_runs(tmp_path):
    fails(write_run(tmp_path, []), "no Monte Carlo runs")


@pytest.mark.parametrize("file, pattern, new, words", [
    ("bias.toml", r'(?m)^name = "release_margin"$', 'name = "release_margin_old"', ["bias.toml", "release_margin"]),
    ("bias.limits.toml", r"(?m)^max = .*\n", "", ["bias.limits.toml", "startup_mismatch", "max"]),
])
def test_missing_limit(tmp_path, file, pattern, new, words):
    signoff_dir = tmp_path / "signoff"
    shutil.copytree(SIGNOFF, signoff_dir)
    text, count = re.subn(pattern, new, (signoff_dir / file).read_text())
    assert count
    (signoff_dir / file).write_text(text)
    fails(write_run(tmp_path / "run", [sample("tt", 1)]), *words, signoff_dir=signoff_dir)


def test_missing_limits_file(tmp_path):
    signoff_dir = tmp_path / "signoff"
    signoff_dir.mkdir()
    shutil.copy(os.path.join(SIGNOFF, "bias.toml"), signoff_dir)
    fails(write_run(tmp_path / "run", [sample("tt", 1)]), "bias.limits.toml", signoff_dir=signoff_dir)
