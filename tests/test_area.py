"""Tests of sizing/area.py on edited copies of tests/cases/bias_sizing.toml."""

import math
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))

import area  # noqa: E402
import size_bias  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "bias_sizing.toml")


def edit(text, section, key, value):
    """The text with key of [section] set to value. The key must already be there."""
    lines = text.splitlines()
    start = lines.index(f"[{section}]")
    for number in range(start + 1, len(lines)):
        if lines[number].startswith("["):
            break
        if lines[number].split("=")[0].strip() == key:
            lines[number] = f"{key} = {value}"
            return "\n".join(lines) + "\n"
    raise AssertionError(f"[{section}] has no {key}")


def sizing(tmp_path, changes=()):
    """The test case as size_bias writes it, with changes as (section, key, value)."""
    with open(CASE) as handle:
        lines = handle.read().splitlines()
    # load_design wants the marker line that size_bias writes, and the case has a line of its own
    text = "\n".join([size_bias.GENERATED] + lines[1:]) + "\n"
    for section, key, value in changes:
        text = edit(text, section, key, value)
    path = tmp_path / "bias.toml"
    path.write_text(text)
    return str(path)


def rows(path):
    return {row.name: row for row in area.estimate(path)}


def test_groups_by_hand(tmp_path):
    changes = [("sink.M1", "w_um", 3), ("sink.M1", "l_um", 2), ("sink.M1", "fingers", 6),
               ("sink.M2", "w_um", 3), ("sink.M2", "l_um", 2), ("sink.M2", "fingers", 6)]
    table = rows(sizing(tmp_path, changes))

    # one reference rail and four output rails of 6 x 3 um / 2 um
    assert table["sink rails"].gate_um2 == pytest.approx(5 * 6 * 3 * 2, rel=1e-12)
    assert table["sink rails"].layout_um2 == pytest.approx((math.sqrt(2.5 * 180) + 2 * 1.5) ** 2, rel=1e-12)

    # MSU1 is a chain of five 0.42 um / 20 um devices
    assert table["start-up, PMOS"].gate_um2 == pytest.approx(0.42 * 20 * 5, rel=1e-12)

    # R is 1.41 um x 15.58 um with a dummy each side, C is four 11 um units
    resistor = (15.58 + 2 * 2.2 + 2 * 1.5) * (3 * 1.41 + 2 * 0.48 + 2 * 1.5)
    assert table["resistor"].layout_um2 == pytest.approx(resistor, rel=1e-12)
    assert table["MIM capacitor"].layout_um2 == pytest.approx(4 * 13 ** 2, rel=1e-12)


def test_rings_and_totals_add_up(tmp_path):
    table = rows(sizing(tmp_path))
    nmos = sum(table[name].layout_um2 for name in ("NMOS core", "core cascode", "cascode bias, NMOS",
                                                   "start-up, NMOS", "sink rails", "sink cascodes", "MWS"))
    assert table["guard ring, NMOS"].layout_um2 == pytest.approx((math.sqrt(nmos) + 4) ** 2 - nmos, rel=1e-12)

    parts = [row for name, row in table.items() if not name.startswith("total")]
    assert table["total"].layout_um2 == pytest.approx(sum(row.layout_um2 for row in parts), rel=1e-12)
    assert table["total"].gate_um2 == pytest.approx(sum(row.gate_um2 or 0 for row in parts), rel=1e-12)
    assert table["total, 15 % routing"].layout_um2 == pytest.approx(1.15 * table["total"].layout_um2, rel=1e-12)


def test_doubled_rail_fingers(tmp_path):
    before = rows(sizing(tmp_path))
    (tmp_path / "doubled").mkdir()
    after = rows(sizing(tmp_path / "doubled", [("sink.M1", "fingers", 24), ("sink.M2", "fingers", 24)]))

    assert after["sink rails"].gate_um2 == 2 * before["sink rails"].gate_um2
    assert after["total"].gate_um2 == pytest.approx(
        before["total"].gate_um2 + before["sink rails"].gate_um2, rel=1e-12)
    assert after["total"].layout_um2 > before["total"].layout_um2
    assert after["NMOS core"] == before["NMOS core"]


def test_committed_sizing(capsys):
    assert area.main([]) == 0
    out = capsys.readouterr().out
    assert out.startswith("| group |")
    assert "| total, 15 % routing |" in out


def bad_files(tmp_path):
    good = sizing(tmp_path)
    with open(good) as handle:
        text = handle.read()
    files = {"missing": str(tmp_path / "absent.toml"), "case as is": CASE}
    for name, body in {
        "garbled": size_bias.GENERATED + "\n[device.M1\nw_um = \n",
        "no marker": text.split("\n", 1)[1],
        "no capacitor": text.split("[capacitor.C]")[0],
        "stray device": text + '\n[device.M7]\ndev = "nfet_01v8"\nw_um = 1\nl_um = 1\nfingers = 1\n',
    }.items():
        path = tmp_path / (name.replace(" ", "_") + ".toml")
        path.write_text(body)
        files[name] = str(path)
    return files


@pytest.mark.parametrize("name", ["missing", "garbled", "no marker", "case as is", "no capacitor", "stray device"])
def test_bad_file_fails(tmp_path, capsys, name):
    path = bad_files(tmp_path)[name]
    with pytest.raises(size_bias.SizingError, match=re.escape(os.path.basename(path))):
        area.estimate(path)
    assert area.main([path]) != 0
    assert path in capsys.readouterr().err
