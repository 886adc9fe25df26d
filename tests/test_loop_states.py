"""Tests of the crossing finder, rail filter, sweep reader and header edits of tests/loop_states.py."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_states  # noqa: E402

VDD = 1.62


def crossings_of(volts, values):
    found, flips = loop_states.find_crossings(volts, values)
    return [(round(crossing.volts, 6), crossing.stable) for crossing in found], flips


# crossing finder

def test_single_point_glitch_is_dropped():
    volts = [0.1 * index for index in range(8)]
    values = [3, 2, 1, 1, -5e8, 1, 2, 3]
    assert crossings_of(volts, values) == ([], [4])


def test_glitch_next_to_a_real_crossing_leaves_one_crossing():
    volts = [0.1 * index for index in range(8)]
    values = [3, 2, 1, -1, 1, -1, -2, -3]
    found, flips = crossings_of(volts, values)
    assert flips == [3, 4]
    assert len(found) == 1 and found[0][1]
    assert 0.2 < found[0][0] < 0.5


def test_real_pair_of_crossings_is_kept():
    volts = [0.1 * index for index in range(8)]
    values = [2, 1, -1, -2, -2, -1, 1, 2]
    assert crossings_of(volts, values) == ([(0.15, True), (0.55, False)], [])


def test_pair_two_points_wide_is_kept():
    volts = [0.1 * index for index in range(6)]
    values = [1, 1, -1, -1, 1, 1]
    found, flips = crossings_of(volts, values)
    assert [stable for _, stable in found] == [True, False]
    assert flips == []


def test_falling_crossing_with_unequal_values():
    found, _ = crossings_of([0.0, 0.1, 0.2, 0.3], [4.0, 3.0, -1.0, -2.0])
    assert found == [(0.175, True)]


def test_rising_crossing_with_unequal_values():
    found, _ = crossings_of([0.0, 0.1, 0.2, 0.3], [-4.0, -1.0, 3.0, 5.0])
    assert found == [(0.125, False)]


def test_descending_sweep_gives_the_same_crossings():
    volts = [0.0, 0.1, 0.2, 0.3]
    values = [4.0, 3.0, -1.0, -2.0]
    assert crossings_of(volts[::-1], values[::-1])[0] == [(0.175, True)]


def test_crossing_indices_and_interpolated_current():
    volts = [0.3, 0.2, 0.1, 0.0]
    values = [-2.0, -1.0, 3.0, 4.0]
    output = [1.0, 2.0, 6.0, 8.0]
    found, _ = loop_states.find_crossings(volts, values)
    assert (found[0].left, found[0].right) == (2, 1)
    assert loop_states.at_crossing(found[0], volts, output) == pytest.approx(2.0 + 4.0 * 0.25)


def test_exact_zero_is_passed_over():
    found, flips = crossings_of([0.0, 0.1, 0.2, 0.3, 0.4], [2.0, 1.0, 0.0, -1.0, -2.0])
    assert found == [(0.2, True)] and flips == []


def test_no_sign_change_no_crossing():
    assert crossings_of([0.0, 0.1, 0.2], [-1.0, -2.0, -3.0]) == ([], [])


# rail filter

def test_rail_filter_drops_solver_failures():
    point = {"nbias": 0.5, "pbias": 0.7, "s2": 1.7e8, "x": 0.0}
    assert loop_states.outside_rails(point, VDD) == [("s2", 1.7e8)]


def test_rail_filter_keeps_nodes_within_the_margin():
    point = {"nbias": -0.09, "pbias": VDD + 0.09, "vpc": 0.0, "x": VDD}
    assert loop_states.outside_rails(point, VDD) == []


def test_rail_filter_drops_below_vss_and_above_vdd():
    point = {"pbias": -0.58, "vcas": VDD + 0.2, "iref": 0.4}
    assert loop_states.outside_rails(point, VDD) == [("pbias", -0.58), ("vcas", VDD + 0.2)]


def test_rail_filter_drops_nan():
    bad = loop_states.outside_rails({"d2": math.nan}, VDD)
    assert len(bad) == 1 and bad[0][0] == "d2"


# sweep file

def sweep_text(points, rows=None):
    names = ["v-sweep", "i(vp)", "i(va1)"] + [f"v(xdut.{node})" for node in loop_states.PROBES]
    lines = [" " + "  ".join(names)]
    for volts in (points if rows is None else rows):
        lines.append(" ".join(f"{value: .10e}" for value in [volts, 1e-9, 4e-6] + [0.5] * len(loop_states.PROBES)))
    return "\n".join(lines) + "\n"


def test_sweep_file_is_read(tmp_path):
    points = loop_states.sweep_points(0.01)
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text(points))
    columns = loop_states.read_sweep(str(path), points)
    assert len(columns["i(vp)"]) == len(points) == 61
    assert columns["v(xdut.s2)"][3] == 0.5


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(loop_states.SweepError, match="cannot read"):
        loop_states.read_sweep(str(tmp_path / "sweep.txt"), loop_states.sweep_points(0.01))


def test_garbled_sweep_file_fails(tmp_path):
    points = loop_states.sweep_points(0.01)
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text(points).replace("4.0000000000e-06", "4.0000000000e-0#", 1))
    with pytest.raises(loop_states.SweepError, match="not numbers"):
        loop_states.read_sweep(str(path), points)


def test_short_row_fails(tmp_path):
    points = loop_states.sweep_points(0.01)
    path = tmp_path / "sweep.txt"
    lines = sweep_text(points).splitlines()
    lines[2] = lines[2].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(loop_states.SweepError, match="fields"):
        loop_states.read_sweep(str(path), points)


def test_truncated_sweep_fails(tmp_path):
    points = loop_states.sweep_points(0.01)
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text(points, points[:-2]))
    with pytest.raises(loop_states.SweepError, match="has 59 points, the sweep has 61"):
        loop_states.read_sweep(str(path), points)


def test_wrong_sweep_points_fail(tmp_path):
    points = loop_states.sweep_points(0.01)
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text(points, [value + 0.0005 for value in points]))
    with pytest.raises(loop_states.SweepError, match="where the sweep has"):
        loop_states.read_sweep(str(path), points)


def test_wrong_columns_fail(tmp_path):
    points = loop_states.sweep_points(0.01)
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text(points).replace("i(va1)", "i(va2)", 1))
    with pytest.raises(loop_states.SweepError, match="columns"):
        loop_states.read_sweep(str(path), points)


def test_empty_sweep_file_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("")
    with pytest.raises(loop_states.SweepError):
        loop_states.read_sweep(str(path), loop_states.sweep_points(0.01))


# header

HEADER = """* run at sf, 1.62 V, -40 C
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed=1 
.temp -40
.param vdd=1.62
.include cells.spice
"""


def test_sample_header_changes_only_the_seed():
    edited = loop_states.header_for(HEADER, 39).splitlines()
    original = HEADER.splitlines()
    changed = [index for index in range(len(original)) if edited[index] != original[index]]
    assert changed == [3] and edited[3] == ".option seed=39"


def test_sample_zero_turns_mismatch_off():
    edited = loop_states.header_for(HEADER, 0)
    assert ".param MC_MM_SWITCH=0" in edited.splitlines()
    assert ".param MC_MM_SWITCH=1" not in edited.splitlines()


def test_header_without_seed_line_fails():
    with pytest.raises(loop_states.SetupError):
        loop_states.header_for(HEADER.replace(".option seed=1 \n", ""), 39)


def test_supply_is_read_from_the_header():
    assert loop_states.supply_of(HEADER) == 1.62


# confirmation verdict

def starts(*pairs):
    return [(side, loop_states.Held(0.0, held, final)) for side, (held, final) in zip(["below", "above"], pairs)]


def test_verdict_returns_from_both_sides():
    assert loop_states.verdict(1e-7, starts((2e-7, 1.2e-7), (0.5e-7, 0.9e-7))) == "returns from both sides"


def test_verdict_leaves_on_both_sides():
    assert loop_states.verdict(1e-7, starts((2e-7, 4e-6), (0.5e-7, 1e-9))) == "leaves on both sides"


def test_verdict_returns_on_one_side():
    assert loop_states.verdict(1e-7, starts((2e-7, 4e-6), (0.5e-7, 0.9e-7))) == "returns on one side only"
