"""Tests of tests/release_check.py on hand-made logs and pending lists."""

import os
import subprocess
import sys

TESTS = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(TESTS, "release_check.py")
PASS = "PASS  faults       12 of 12 items passed, 40 s\nSIGNOFF PASS bias: 6 passed\n"
OPEN = "SIGNOFF OPEN bias (not signed off): 5 passed; open: spec\n"
ROWS = (
    "bias:spec:area                          missed: 27708 um2 against at most 15000 um2\n"
    "trim:*                                  the trimmed reference is not built yet\n"
)


def check(tmp_path, log, pending):
    """Runs the script on a log and a pending list; None leaves that file out."""
    if log is not None:
        (tmp_path / "log.txt").write_text(log)
    if pending is not None:
        (tmp_path / "pending").write_text(pending)
    return subprocess.run(
        [sys.executable, SCRIPT, str(tmp_path / "log.txt"), str(tmp_path / "pending")], capture_output=True, text=True
    )


def test_rows_stop_the_release(tmp_path):
    result = check(tmp_path, PASS, ROWS)
    assert result.returncode == 1
    assert "holds 2 open rows" in result.stdout
    assert "  bias:spec:area " in result.stdout and "  trim:* " in result.stdout
    assert "No release is cut while any row" in result.stdout


def test_empty_list_and_pass_cut_a_release(tmp_path):
    result = check(tmp_path, PASS, "")
    assert result.returncode == 0, result.stdout
    assert "Release check passed." in result.stdout


def test_comments_and_blank_lines_are_no_rows(tmp_path):
    result = check(tmp_path, PASS, "# met rows are removed\n\n   \n")
    assert result.returncode == 0, result.stdout


def test_missing_pending_fails(tmp_path):
    result = check(tmp_path, PASS, None)
    assert result.returncode == 1
    assert "can't be read" in result.stdout


def test_open_verdict_fails_with_an_empty_list(tmp_path):
    result = check(tmp_path, OPEN, "")
    assert result.returncode == 1
    assert "SIGNOFF OPEN" in result.stdout


def test_pass_not_on_the_last_line_fails(tmp_path):
    result = check(tmp_path, PASS + "Traceback (most recent call last):\n", "")
    assert result.returncode == 1


def test_missing_or_empty_log_fails(tmp_path):
    assert check(tmp_path, None, "").returncode == 1
    assert check(tmp_path, "\n", "").returncode == 1
