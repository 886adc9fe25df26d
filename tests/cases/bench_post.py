"""What the post scripts of the passive benches share: the deck's figure and the cell's intent."""

import json
import math
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


class PostError(Exception):
    pass


def run_log():
    """The path and text of $SIGNOFF_DIR/run.log."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    log = os.path.join(folder, "run.log")
    try:
        with open(log) as handle:
            return log, handle.read()
    except OSError as err:
        raise PostError(f"cannot read {log} ({err.strerror})")


def figure(name):
    """The one positive value that the deck printed as `name = value` in $SIGNOFF_DIR/run.log."""
    log, text = run_log()
    found = re.findall(rf"^{name} = (.*)$", text, re.M)
    if len(found) != 1:
        raise PostError(f"expected one {name} line in {log}, found {len(found)}")
    try:
        value = float(found[0].strip())
    except ValueError:
        raise PostError(f"unparsed {name} value '{found[0].strip()}' in {log}")
    if not math.isfinite(value) or value <= 0:
        raise PostError(f"{name} is {found[0].strip()} in {log}")
    return value


def intent(cell, kind, device):
    """The cell's intent file ($TONMIR_INTENT or build/CELL/CELL.intent.json), checked to be this cell."""
    path = os.environ.get("TONMIR_INTENT") or os.path.join(ROOT, "build", cell, f"{cell}.intent.json")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as err:
        raise PostError(f"cannot read {path} ({err.strerror})")
    except ValueError as err:
        raise PostError(f"{path} is not JSON ({err})")
    if not isinstance(data, dict):
        raise PostError(f"{path} holds no object")
    for key, value in {"cell": cell, "kind": kind, "device": device}.items():
        if data.get(key) != value:
            raise PostError(f"{path} gives {key} {data.get(key)!r}, not {value!r}")
    return path, data


def positive(path, data, key):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise PostError(f"{path} gives {key} {value!r}, not a positive number")
    return value


def whole(path, data, key):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise PostError(f"{path} gives {key} {value!r}, not a positive whole number")
    return value
