#!/usr/bin/env python3
"""startup bench: the forced start's I_final against the corner's current without mismatch."""

import os
import re
import sys
import tomllib

from bench_post import ROOT, PostError, run_log

OUTPUTS = 4
WINDOW = (0.5, 2.0)


def anchors(text):
    """The four anchor_ua values that the deck printed, in output order."""
    found = re.findall(r"^anchor_ua = (.*)$", text, re.M)
    if len(found) != OUTPUTS:
        raise PostError(f"expected {OUTPUTS} anchor_ua lines, found {len(found)}")
    values = []
    for entry in found:
        try:
            values.append(float(entry.strip()))
        except ValueError:
            raise PostError(f"unparsed anchor_ua value '{entry.strip()}'")
    return values


def nominal(sizing_path, corner):
    """The sink current that the sizing predicts at the corner, without mismatch."""
    try:
        with open(sizing_path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as err:
        raise PostError(f"cannot read {sizing_path} ({err.strerror})")
    except tomllib.TOMLDecodeError as err:
        raise PostError(f"{sizing_path} is not TOML ({err})")
    prediction = data.get("prediction")
    table = prediction.get("corner") if isinstance(prediction, dict) else None
    entry = table.get(corner) if isinstance(table, dict) else None
    if not isinstance(entry, dict):
        raise PostError(f"{sizing_path} predicts no sink current at corner {corner!r}")
    value = entry.get("iout_ua")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise PostError(f"{sizing_path} gives iout_ua {value!r} at {corner}, not a positive number")
    return float(value)


def check(values, expected):
    """Refuses an anchor outside WINDOW times the expected current; returns the ratios."""
    if not values:
        raise PostError("no anchor_ua values to check")
    ratios = [value / expected for value in values]
    for index, ratio in enumerate(ratios, start=1):
        if not WINDOW[0] <= ratio <= WINDOW[1]:
            raise PostError(
                f"out{index} settled at {values[index - 1]:.4g} uA after the forced start, {ratio:.3g} times "
                f"the {expected:.4g} uA expected without mismatch (window {WINDOW[0]:g} to {WINDOW[1]:g})"
            )
    return ratios


def main():
    try:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not os.environ.get("SIGNOFF_DIR") or not corner:
            raise PostError("SIGNOFF_DIR and SIGNOFF_CORNER must be set")
        _, text = run_log()
        sizing = os.environ.get("TONMIR_SIZING") or os.path.join(ROOT, "sizing", "bias.toml")
        ratios = check(anchors(text), nominal(sizing, corner))
    except PostError as err:
        print(f"startup_post: {err}", file=sys.stderr)
        return 1
    print(f"anchor_ratio = {min(ratios):.4f}")
    print(f"anchor_ratio = {max(ratios):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
