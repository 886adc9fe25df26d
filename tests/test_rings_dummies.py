"""Tests of checks/rings_dummies.py on small drawn cells and on the built ones."""

import json
import random
import subprocess
from pathlib import Path

import pytest

import klayout_runs
from klayout_runs import PYTHON

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "rings_dummies.py"
CASES = ROOT / "tests" / "cases" / "rings"
BUILD = ROOT / "build"


def draw(tmp_path, script, name, *options):
    return klayout_runs.draw(CASES / script, tmp_path, name, *options)


def check(*arguments):
    return klayout_runs.run_check(CHECK, *arguments)


def intent_of(cell):
    return json.loads((cell / f"{cell.name}.intent.json").read_text())


def rewrite_intent(cell, intent):
    (cell / f"{cell.name}.intent.json").write_text(json.dumps(intent))


def pair(tmp_path, name, *options):
    return draw(tmp_path, "mos_rows.py", name, "--group", "pair:1:1:1", *options)


# Guard rings

def test_closed_ring_passes(tmp_path):
    status, output = check(pair(tmp_path, "ring_ok", "--ring"))
    assert status == 0, output
    assert "ring_ok: ok, 1 ring closed, 1 row with their dummies" in output


def test_nested_cell_passes(tmp_path):
    status, output = check(pair(tmp_path, "nested", "--ring", "--nested"))
    assert status == 0, output
    assert "nested: ok, 1 ring closed, 1 row with their dummies" in output


def test_nested_cell_with_gap_fails(tmp_path):
    status, output = check(pair(tmp_path, "nested_cut", "--ring", "--nested", "--gap", "met1:right:5"))
    assert status == 1, output
    assert "is open in met1 near" in output


def test_butted_ring_pieces_pass(tmp_path):
    cell = pair(tmp_path, "ring_butt", "--ring", "--gap", "tap:bottom:0", "--gap", "li1:top:0",
                "--gap", "met1:left:0")
    status, output = check(cell)
    assert status == 0, output


@pytest.mark.parametrize("layer, side", [("tap", "bottom"), ("li1", "top"), ("met1", "left")])
def test_five_nm_gap_fails(tmp_path, layer, side):
    cell = pair(tmp_path, "ring_cut", "--ring", "--gap", f"{layer}:{side}:5")
    status, output = check(cell)
    assert status == 1, output
    assert f"is open in {layer} near" in output
    for other in {"tap", "li1", "met1"} - {layer}:
        assert f"open in {other}" not in output


def test_strips_merged_into_the_ring_pass(tmp_path):
    status, output = check(pair(tmp_path, "merged", "--ring", "--merge-strips"))
    assert status == 0, output
    assert "merged: ok, 1 ring closed" in output


# The top strip splits the ring's hole, and the part above it holds no cells to leak out.
@pytest.mark.parametrize("size, spot", [(5, "(5.252, 5.450)"), (2000, "(6.250, 5.4")])
def test_cut_beyond_a_merged_strip_fails(tmp_path, size, spot):
    cell = pair(tmp_path, "far_cut", "--ring", "--merge-strips", "--gap", f"tap:top:{size}")
    status, output = check(cell)
    assert status == 1, output
    assert f"ring B (ptap) is open in tap near {spot}" in output
    assert "outside its loop" not in output
    assert "open in li1" not in output and "open in met1" not in output


def test_row_outside_the_ring_fails(tmp_path):
    cell = draw(tmp_path, "mos_rows.py", "outside", "--group", "one:1:1:1", "--group", "two:1:1:1",
                "--ring", "--ring-rows", "1")
    status, output = check(cell)
    assert status == 1, output
    assert "ring B (ptap) in tap leaves the cells at" in output
    assert "is open" not in output


def two_rows_one_ringed(tmp_path, name, *options):
    cell = draw(tmp_path, "mos_rows.py", name, "--group", "one:1:1:1", "--group", "two:1:1:1",
                "--ring", "--ring-rows", "1", *options)
    intent = intent_of(cell)
    intent["rings"][0]["area_um"] = [-1.0, -2.5, 11.5, 5.2]
    rewrite_intent(cell, intent)
    return cell


def test_ring_with_an_area_guards_only_its_rows(tmp_path):
    status, output = check(two_rows_one_ringed(tmp_path, "area"))
    assert status == 0, output
    assert "area: ok, 1 ring closed, 2 rows with their dummies" in output


def test_ring_with_an_area_and_a_cut_fails(tmp_path):
    status, output = check(two_rows_one_ringed(tmp_path, "area_cut", "--gap", "met1:right:5"))
    assert status == 1, output
    assert "ring B (ptap) is open in met1 near" in output


def test_ring_area_that_holds_no_cells_fails(tmp_path):
    cell = two_rows_one_ringed(tmp_path, "area_empty")
    intent = intent_of(cell)
    intent["rings"][0]["area_um"] = [40.0, 40.0, 50.0, 50.0]
    rewrite_intent(cell, intent)
    status, output = check(cell)
    assert status == 1, output
    assert "has no cells inside it" in output


@pytest.mark.parametrize("area", [[0, 0, 1], [0, 0, "1", 1], [5, 0, 1, 1], [0, 0, 1, True], "0 0 1 1"])
def test_garbled_ring_area_is_refused(tmp_path, area):
    cell = two_rows_one_ringed(tmp_path, "area_bad")
    intent = intent_of(cell)
    intent["rings"][0]["area_um"] = area
    rewrite_intent(cell, intent)
    status, output = check(cell)
    assert status == 2, output
    assert "area_um" in output


def plates_joined(tmp_path, name, *options):
    cell = draw(tmp_path, "mim.py", name, "--via3", *options)
    code = (
        "import sys\n"
        f"sys.path.insert(0, {str(CHECK.parent)!r})\n"
        "import klayout.db as db\n"
        "import rings_dummies as check\n"
        f"layout, top = check.read_layout({str(cell / (name + '.gds'))!r}, {name!r})\n"
        "cell = check.Cell(layout, top)\n"
        "bottom = cell.net_at('met3', db.Point(200, 200))\n"
        "plate = cell.net_at('met4', db.Point(3000, 3000))\n"
        "assert bottom is not None and plate is not None\n"
        "print('joined' if check.net_key(bottom) == check.net_key(plate) else 'apart')\n"
    )
    result = subprocess.run([PYTHON, "-c", code], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def test_via3_on_capm_keeps_the_plates_apart(tmp_path):
    assert plates_joined(tmp_path, "mim_capm") == "apart"


def test_via3_without_capm_joins_met3_and_met4(tmp_path):
    assert plates_joined(tmp_path, "mim_plain", "--no-capm") == "joined"


def test_ring_asked_but_not_drawn_fails(tmp_path):
    cell = pair(tmp_path, "no_ring")
    intent = intent_of(cell)
    intent["rings"] = [{"kind": "ntap", "net": "B", "guards": "no_ring"}]
    rewrite_intent(cell, intent)
    status, output = check(cell)
    assert status == 1, output
    assert "ring B (ntap) is missing" in output


# Dummies

@pytest.mark.parametrize("side, group", [("left", "pair:1:0:1"), ("right", "pair:1:1:0")])
def test_missing_dummy_fails(tmp_path, side, group):
    cell = draw(tmp_path, "mos_rows.py", "short", "--group", group)
    status, output = check(cell)
    assert status == 1, output
    assert f"group pair row 1: 0 of 1 dummies tied to the bulk at the {side} end" in output
    other = {"left": "right", "right": "left"}[side]
    assert f"the {other} end" not in output


def test_dummy_gate_on_signal_fails(tmp_path):
    status, output = check(pair(tmp_path, "gate_signal", "--fault", "dummy-gate-signal"))
    assert status == 1, output
    assert "at the left end" in output
    assert "on net GA" in output


def test_second_tap_strip_off_the_dummies_passes(tmp_path):
    status, output = check(pair(tmp_path, "strip", "--second-strip"))
    assert status == 0, output
    assert "strip: ok, no rings asked, 1 row with their dummies" in output


def test_dummy_gate_on_a_second_tap_fails(tmp_path):
    status, output = check(pair(tmp_path, "vsub2", "--fault", "dummy-gate-second-strip"))
    assert status == 1, output
    assert ("group pair row 1: 0 of 1 dummies tied to the bulk at the left end (the next place is the gate at "
            "(0.750, 0.500) um in poly on net VSUB2, which reaches a tap but is not the bulk net B)") in output
    assert "the right end" not in output


def test_bulk_name_is_read_from_the_intent(tmp_path):
    cell = pair(tmp_path, "renamed", "--fault", "dummy-gate-second-strip")
    intent = intent_of(cell)
    intent["bulk"] = "VSUB2"
    rewrite_intent(cell, intent)
    status, output = check(cell)
    assert status == 1, output
    assert "0 of 1 dummies tied to the bulk at the right end" in output
    assert "on net B, which reaches a tap but is not the bulk net VSUB2" in output
    assert "the left end" not in output


def test_dummy_with_diffusion_on_one_side_fails(tmp_path):
    status, output = check(pair(tmp_path, "one_side", "--fault", "dummy-one-side"))
    assert status == 1, output
    assert "group pair row 1: dummy at (0.750, 0.500) um has diffusion on one side only" in output


def test_dummy_joining_two_nets_fails(tmp_path):
    status, output = check(pair(tmp_path, "split", "--fault", "dummy-split"))
    assert status == 1, output
    assert "joins nets DA and S in diff" in output


def test_unmatched_row_names_the_place(tmp_path):
    cell = pair(tmp_path, "moved")
    intent = intent_of(cell)
    intent["groups"][0]["rows"][0][4] = "dummy"
    rewrite_intent(cell, intent)
    status, output = check(cell)
    assert status == 1, output
    assert "group pair row 1: no layout row matches it" in output
    assert "place 5 is a dummy in the intent, but the gate at (4.750, 0.500) um" in output


@pytest.mark.parametrize("first, second, short", [("2:2:2", "2:1:2", "second"), ("2:1:2", "2:2:2", "first")])
def test_only_the_short_group_is_named(tmp_path, first, second, short):
    cell = draw(tmp_path, "mos_rows.py", "two", "--group", f"first:{first}", "--group", f"second:{second}")
    status, output = check(cell)
    assert status == 1, output
    long = {"first": "second", "second": "first"}[short]
    assert f"group {short} row 1: 1 of 2 dummies" in output
    assert f"group {long}" not in output


@pytest.mark.parametrize("gap, status", [("3.0", 1), ("3.005", 0)])
def test_rows_split_past_three_um(tmp_path, gap, status):
    cell = draw(tmp_path, "mos_rows.py", "beside", "--group", "one:1:1:1", "--group", "two:1:1:1",
                "--beside", gap)
    result, output = check(cell)
    assert result == status, output


def test_resistor_row_passes(tmp_path):
    status, output = check(draw(tmp_path, "res_row.py", "res_ok"))
    assert status == 0, output
    assert "1 row with their dummies" in output


def test_resistor_dummy_end_on_signal_fails(tmp_path):
    status, output = check(draw(tmp_path, "res_row.py", "res_bad", "--fault", "dummy-end-signal"))
    assert status == 1, output
    assert "group resistor row 1: 1 of 2 dummies tied to the bulk at the right end" in output
    assert "r1" in output


def test_cell_without_rings_or_groups_passes(tmp_path):
    status, output = check(draw(tmp_path, "mim.py", "mim"))
    assert status == 0, output
    assert "mim: ok, no rings or matched groups asked" in output


# Unreadable inputs

def test_missing_gds(tmp_path):
    cell = pair(tmp_path, "gone")
    (cell / "gone.gds").unlink()
    status, output = check(cell)
    assert status == 2, output
    assert "cannot read GDS" in output


def test_garbled_gds(tmp_path):
    cell = pair(tmp_path, "noise")
    (cell / "noise.gds").write_bytes(random.Random(7).randbytes(4096))
    status, output = check(cell)
    assert status == 2, output


def test_truncated_gds(tmp_path):
    cell = pair(tmp_path, "cut")
    gds = cell / "cut.gds"
    gds.write_bytes(gds.read_bytes()[:600])
    status, output = check(cell)
    assert status == 2, output


def test_missing_intent(tmp_path):
    cell = pair(tmp_path, "lost")
    (cell / "lost.intent.json").unlink()
    status, output = check(cell)
    assert status == 2, output


def test_garbled_intent(tmp_path):
    cell = pair(tmp_path, "text")
    (cell / "text.intent.json").write_text('{"cell": "text", "groups": [')
    status, output = check(cell)
    assert status == 2, output
    assert "not JSON" in output


def test_intent_with_unknown_device_label(tmp_path):
    cell = pair(tmp_path, "label")
    intent = intent_of(cell)
    intent["groups"][0]["rows"][0][1] = "Z"
    rewrite_intent(cell, intent)
    status, output = check(cell)
    assert status == 2, output


def test_intent_with_bulk_not_a_name(tmp_path):
    cell = pair(tmp_path, "bulk")
    intent = intent_of(cell)
    intent["bulk"] = 3
    rewrite_intent(cell, intent)
    status, output = check(cell)
    assert status == 2, output
    assert "bulk is not a net name" in output


def test_top_cell_missing(tmp_path):
    cell = pair(tmp_path, "named")
    intent = intent_of(cell)
    intent["cell"] = "other"
    rewrite_intent(cell, intent)
    status, output = check(cell)
    assert status == 2, output
    assert "has no cell other" in output


def test_one_unreadable_cell_fails_the_run(tmp_path):
    good = pair(tmp_path, "good")
    status, output = check(good, tmp_path / "absent")
    assert status == 2, output
    assert "good: ok" in output


def test_gds_and_intent_options(tmp_path):
    cell = pair(tmp_path, "single", "--ring")
    status, output = check("--gds", cell / "single.gds", "--intent", cell / "single.intent.json")
    assert status == 0, output
    assert "single: ok, 1 ring closed" in output


# Built cells

def test_built_cells():
    folders = sorted(folder for folder in BUILD.glob("*")
                     if (folder / f"{folder.name}.intent.json").is_file())
    if not folders:
        pytest.skip("build/ holds no cell with an intent file, run make cells first")
    status, output = check(*folders)
    assert status == 0, output
    assert output.count(": ok") == len(folders), output
