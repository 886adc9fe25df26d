"""Tests of tests/mismatch_table.py on small hand-made runs."""

import inspect
import os
import subprocess
import sys
import tomllib
import types
from dataclasses import asdict, dataclass

import pytest

TESTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TESTS)
SCRIPT = os.path.join(TESTS, "mismatch_table.py")
sys.path.insert(0, TESTS)
import mismatch_table  # noqa: E402

HEADER = "row,where,value,unit,netlist"
SINKS = (1, 2, 3, 4)
SEED = 40637
SIGMA, BAND = 1.2, 4.0
TARGETS = types.SimpleNamespace(sigma_cold_pct=SIGMA, band_cold_pct=BAND)

with open(os.path.join(ROOT, "signoff", "bias.limits.toml"), "rb") as limits:
    CORNERS = next(spec["corners"] for spec in tomllib.load(limits)["spec"] if spec["name"] == "mismatch_out1")


@pytest.fixture(autouse=True)
def repository_signoff(monkeypatch):
    monkeypatch.delenv("TONMIR_SIGNOFF_DIR", raising=False)


def write_run(folder, figures=None, samples=3, counted=None, header=HEADER, extra=(), drop=(), logs=None):
    """A run folder as signoff sim writes it, every sink at mean 100.2 % and sigma 0.9 % unless figures
    gives {(corner, sink): (mean, sigma)}. drop leaves out (row, corner) lines, and logs replaces the
    command.log of (corner, sample) with its text, or leaves it out for None."""
    figures, logs = figures or {}, logs or {}
    counted = counted or samples

    def where(corner, statistic):
        return f'"{corner}, {statistic} of {counted} samples"'

    lines = [header, *extra]
    for kind, statistic in mismatch_table.STATISTIC.items():
        for sink in SINKS:
            for corner in CORNERS:
                if (f"{kind}_out{sink}", corner) in drop:
                    continue
                mean, sigma = figures.get((corner, sink), (100.2, 0.9))
                values = {"mismatch": [sigma], "ratio_band": [mean - 3 * sigma, mean + 3 * sigma], "ratio_mean": [mean]}[kind]
                lines += [f"{kind}_out{sink},{where(corner, statistic)},{value!r},%,schematic" for value in values]
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")

    runs = folder / "spec" / "mismatch"
    runs.mkdir()
    for corner in CORNERS:
        for number in range(1, samples + 1):
            run = runs / f"{corner}_sample_{SEED * 10000 + number}"
            run.mkdir()
            printed = "iref_ua = 4.78\n" + "".join(f"ratio{sink}_pct = {100 + sink / 10:.6f}\n" for sink in SINKS)
            text = logs.get((corner, number), printed)
            if text is not None:
                (run / "command.log").write_text(text)
    return folder


def run(folder, capsys, targets=TARGETS):
    status = mismatch_table.main([str(folder)], targets=targets)
    out, err = capsys.readouterr()
    return status, out, err


def passes(folder, capsys):
    status, out, err = run(folder, capsys)
    assert status == 0, err
    assert (folder / "mismatch_table.md").read_text() == out
    return out


def misses(folder, capsys):
    status, out, err = run(folder, capsys)
    assert status == 1
    assert err == ""
    assert (folder / "mismatch_table.md").read_text() == out
    return out


def fails(folder, capsys, *words, targets=TARGETS):
    status, out, err = run(folder, capsys, targets)
    assert status == 1
    assert out == ""
    assert not (folder / "mismatch_table.md").exists()
    for word in words:
        assert word in err


def cells(text, corner, sink=None):
    """A sink's line of the first table, or the corner's line of the second."""
    for line in text.splitlines():
        found = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if found[0] == corner and (found[1] == str(sink) if sink else len(found) == 4):
            return found
    raise AssertionError(f"no line of {corner} sink {sink}")


# clean runs

def test_clean_run(tmp_path, capsys):
    text = passes(write_run(tmp_path), capsys)
    for corner in CORNERS:
        for sink in SINKS:
            assert cells(text, corner, sink)[2:] == ["3", "0.9000", "100.2000", "2.9000", "95.7000", "met"]
        assert cells(text, corner)[1] == "0.9000"
    assert [text.index(f"| {corner} | 1 |") for corner in CORNERS] == sorted(text.index(f"| {corner} | 1 |") for corner in CORNERS)
    assert text.rstrip().endswith("at every corner, and no run was lost.")


def test_mean_sigma_of_the_four_sinks(tmp_path, capsys):
    figures = {(CORNERS[-1], sink): (100.0, sigma) for sink, sigma in zip(SINKS, (0.8, 0.9, 1.0, 1.1))}
    text = passes(write_run(tmp_path, figures), capsys)
    assert cells(text, CORNERS[-1])[1:3] == ["0.9500", "1.1000 (sink 4)"]


@pytest.mark.parametrize("worst", [1, 4])
def test_worst_sink_in_either_order(tmp_path, capsys, worst):
    other = 5 - worst
    corner = "ss_cold_low"
    figures = {(corner, worst): (100.5, 1.1), (corner, other): (100.1, 1.0)}
    text = passes(write_run(tmp_path, figures), capsys)
    assert cells(text, corner)[2:] == [f"1.1000 (sink {worst})", f"3.8000 (sink {worst})"]


# targets

@pytest.mark.parametrize("factor, met", [(0.9999, True), (1.0001, False)])
def test_sigma_at_the_target(tmp_path, capsys, factor, met):
    folder = write_run(tmp_path, {("ff_cold_low_rhigh", 2): (100.0, SIGMA * factor)})
    if met:
        assert cells(passes(folder, capsys), "ff_cold_low_rhigh", 2)[-1] == "met"
        return
    text = misses(folder, capsys)
    assert cells(text, "ff_cold_low_rhigh", 2)[-1] == "missed"
    assert "- ff_cold_low_rhigh sink 2 missed sigma 1.2001 % (target 1.2 %)" in text
    assert "Every sink met" not in text


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("offset, met", [(0.9999, True), (1.0001, False)])
def test_band_at_the_target(tmp_path, capsys, side, offset, met):
    folder = write_run(tmp_path, {("tt", 3): (100 + side * offset, 1.0)})
    if met:
        assert cells(passes(folder, capsys), "tt", 3)[-1] == "met"
        return
    text = misses(folder, capsys)
    assert cells(text, "tt", 3)[5:] == ["4.0001", f"{100 + side * offset - 5:.4f}", "missed"]
    assert "- tt sink 3 missed |mean - 100| + 3 sigma 4.0001 % (target 4 %)" in text


def test_every_miss_is_listed(tmp_path, capsys):
    figures = {("tt", 1): (100.0, 1.3), ("ff_cold_high", 4): (98.0, 1.0), ("ff_cold_high", 2): (100.0, 1.21)}
    text = misses(write_run(tmp_path, figures), capsys)
    notes = [line for line in text.splitlines() if line.startswith("- ")]
    assert notes == [
        "- tt sink 1 missed sigma 1.3000 % (target 1.2 %)",
        "- ff_cold_high sink 2 missed sigma 1.2100 % (target 1.2 %)",
        "- ff_cold_high sink 4 missed |mean - 100| + 3 sigma 5.0000 % (target 4 %)",
    ]


def test_targets_from_size_bias_need_band_cold_pct():
    targets = mismatch_table.read_targets()
    assert inspect.getfile(type(targets)) == os.path.join(ROOT, "sizing", "size_bias.py")
    for name in ("sigma_cold_pct", "band_cold_pct"):
        assert isinstance(asdict(targets)[name], float)


def test_command_line_with_size_bias_targets(tmp_path):
    folder = write_run(tmp_path)
    env = {name: value for name, value in os.environ.items() if name != "TONMIR_SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True, env=env)
    assert result.returncode == 0, result.stderr
    assert (folder / "mismatch_table.md").read_text() == result.stdout
    assert "Every sink met sigma 1.2 % and |mean - 100| + 3 sigma 4 % at every corner" in result.stdout


def test_target_missing_from_size_bias(tmp_path, capsys, monkeypatch):
    @dataclass(frozen=True)
    class Targets:
        sigma_cold_pct: float = 1.2

    monkeypatch.setitem(sys.modules, "size_bias", types.SimpleNamespace(Targets=Targets))
    fails(write_run(tmp_path), capsys, "Targets has no band_cold_pct", targets=None)


# broken runs

def test_missing_run_folder(tmp_path, capsys):
    fails(tmp_path / "absent", capsys, "absent")


def test_missing_values(tmp_path, capsys):
    folder = write_run(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    fails(folder, capsys, "values.csv")


def test_wrong_header(tmp_path, capsys):
    fails(write_run(tmp_path, header="row,where,value,unit"), capsys, "values.csv:1")


@pytest.mark.parametrize("line", [
    'mismatch_out1,"tt, sigma of 3 samples",0.9,%',
    'mismatch_out1,"tt, sigma of 3 samples",0.9O,%,schematic',
    'mismatch_out1,"tt, sigma of 3 samples",nan,%,schematic',
    'mismatch_out1,"tt sigma of 3 samples",0.9,%,schematic',
    'mismatch_out1,"tt, mean of 3 samples",0.9,%,schematic',
    'ratio_band_out2,"tt, 3sigma of three samples",97.5,%,schematic',
    'mismatch_out1,"ss_hot_low, sigma of 3 samples",0.9,%,schematic',
    'mismatch_out5,"tt, sigma of 3 samples",0.9,%,schematic',
])
def test_bad_line(tmp_path, capsys, line):
    fails(write_run(tmp_path, extra=[line]), capsys, "values.csv:2")


def test_two_sample_counts(tmp_path, capsys):
    line = 'mismatch_out1,"tt, sigma of 4 samples",0.9,%,schematic'
    fails(write_run(tmp_path, extra=[line]), capsys, "mismatch_out1 at tt counts 3 samples here and 4 before")


def test_line_twice(tmp_path, capsys):
    line = f'ratio_mean_out4,"tt, mean of 3 samples",{100.2!r},%,schematic'
    fails(write_run(tmp_path, extra=[line]), capsys, "2 lines of ratio_mean_out4 at tt, where 1 are expected")


@pytest.mark.parametrize("drop, words", [
    ({("mismatch_out3", "ss_cold_low")}, ["0 lines of mismatch_out3 at ss_cold_low"]),
    ({("ratio_mean_out1", "tt")}, ["0 lines of ratio_mean_out1 at tt"]),
    ({(f"{kind}_out{sink}", "fs_cold_low") for kind in mismatch_table.STATISTIC for sink in SINKS}, ["fs_cold_low"]),
])
def test_missing_sink_or_corner(tmp_path, capsys, drop, words):
    fails(write_run(tmp_path, drop=drop), capsys, *words)


def test_band_of_another_run(tmp_path, capsys):
    folder = write_run(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace(repr(100.2 + 3 * 0.9), repr(100.2 + 3 * 0.9 + 0.01), 1))
    fails(folder, capsys, "ratio_band_out1 at tt is not the mean less and plus 3 sigma")


@pytest.mark.parametrize("log, reason", [
    ("mismatch: no sweep reached the operating point (20 mV steps: ngspice exited with 1)\n",
     "mismatch: no sweep reached the operating point"),
    ("ratio1_pct = 99.1\nratio2_pct = 99.2\nratio3_pct = 99.3\n", "ratio4_pct is not printed once as a number"),
    ("ratio1_pct = 99.1\nratio2_pct = 99.2\nratio3_pct = 99.3\nratio4_pct = nan\n", "ratio4_pct is not printed once"),
    (None, "no command.log"),
])
def test_lost_run(tmp_path, capsys, log, reason):
    # signoff writes no Monte Carlo line at all once a run is lost
    every_line = {(f"{kind}_out{sink}", corner) for kind in mismatch_table.STATISTIC for sink in SINKS for corner in CORNERS}
    folder = write_run(tmp_path, drop=every_line, logs={("ff_cold_high", 2): log})
    fails(folder, capsys, "1 lost runs", f"ff_cold_high sample {SEED * 10000 + 2} ({reason}")


def test_sample_count_against_run_folders(tmp_path, capsys):
    fails(write_run(tmp_path, counted=4), capsys, "signoff counted 4 samples", "holds 3 run folders")


def test_run_folders_at_another_corner(tmp_path, capsys):
    folder = write_run(tmp_path)
    runs = folder / "spec" / "mismatch"
    (runs / "ss_hot_low_sample_1").mkdir()
    (runs / "ss_hot_low_sample_1" / "command.log").write_text((runs / f"tt_sample_{SEED * 10000 + 1}" / "command.log").read_text())
    fails(folder, capsys, "ss_hot_low, which no Monte Carlo row names")


def test_no_run_folders(tmp_path, capsys):
    folder = write_run(tmp_path)
    for run in (folder / "spec" / "mismatch").iterdir():
        (run / "command.log").unlink()
        run.rmdir()
    fails(folder, capsys, "signoff counted 3 samples", "holds 0 run folders")
