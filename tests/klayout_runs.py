"""Runs of the project's KLayout checks and of the scripts that draw their test cells, with $PYTHON_EXE."""

import os
import subprocess

PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def draw(script, out, name, *options):
    """Runs a drawing script that writes OUT/NAME, and returns that folder."""
    subprocess.run([PYTHON, str(script), str(out), name, *map(str, options)],
                   check=True, capture_output=True, text=True, timeout=60)
    return out / name


def run_check(check, *arguments):
    """Exit status and printed text of a check run on the given arguments."""
    result = subprocess.run([PYTHON, str(check), *map(str, arguments)],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr
