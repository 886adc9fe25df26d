"""Tests of checks/poly_contacts.py (licon.15) on small cells drawn by tests/cases/npc/boxes.py."""

from pathlib import Path

import pytest

import klayout_runs

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "poly_contacts.py"
BOXES = ROOT / "tests" / "cases" / "npc" / "boxes.py"

# A 0.19 x 2.0 um slot in a 0.35 um poly strip, as in a res_xhigh_po terminal
POLY = (0.0, 0.0, 0.35, 6.0)
SLOT = (0.08, 0.08, 0.27, 2.08)


def box(layer, x1, y1, x2, y2):
    return f"{layer}:{x1:.3f},{y1:.3f},{x2:.3f},{y2:.3f}"


def around(inner, left, bottom, right, top):
    """NPC around `inner`, by the given margins in um."""
    x1, y1, x2, y2 = inner
    return box("npc", x1 - left, y1 - bottom, x2 + right, y2 + top)


def draw(tmp_path, name, *boxes):
    return klayout_runs.draw(BOXES, tmp_path, name, *boxes)


def check(*arguments):
    return klayout_runs.run_check(CHECK, *arguments)


def test_exactly_the_rule_passes(tmp_path):
    cell = draw(tmp_path, "exact", box("poly", *POLY), box("licon", *SLOT), around(SLOT, 0.1, 0.1, 0.1, 0.1))
    status, output = check(cell)
    assert status == 0, output
    assert "exact: ok, NPC encloses the one contact on poly by 0.1 um or more" in output


@pytest.mark.parametrize("side", range(4))
def test_one_nm_short_on_any_side_fails(tmp_path, side):
    margins = [0.1] * 4
    margins[side] = 0.099
    cell = draw(tmp_path, f"short{side}", box("poly", *POLY), box("licon", *SLOT), around(SLOT, *margins))
    status, output = check(cell)
    assert status == 1, output
    assert f"short{side}: licon.15: NPC encloses 1 of 1 contact on poly by less than 0.1 um, at (0.175, 1.080)" in output


def two_slots(tmp_path, name, bottom_margin, top_margin):
    """A strip with a slot at each end, NPC drawn around each slot apart."""
    top_slot = (0.08, 3.92, 0.27, 5.92)
    return draw(tmp_path, name, box("poly", *POLY), box("licon", *SLOT), box("licon", *top_slot),
                around(SLOT, *[bottom_margin] * 4), around(top_slot, *[top_margin] * 4))


def test_short_slot_is_named_in_either_order(tmp_path):
    status, output = check(two_slots(tmp_path, "low_short", 0.095, 0.175))
    assert status == 1, output
    assert "low_short: licon.15: NPC encloses 1 of 2 contacts on poly by less than 0.1 um, at (0.175, 1.080)" in output
    status, output = check(two_slots(tmp_path, "high_short", 0.175, 0.095))
    assert status == 1, output
    assert "high_short: licon.15: NPC encloses 1 of 2 contacts on poly by less than 0.1 um, at (0.175, 4.920)" in output


def test_resistor_terminal_slot_flush_or_inset(tmp_path):
    # NPC grown 0.095 um round the poly: a slot flush with the poly end is enclosed by 0.095 um;
    # 0.08 um in from the end, where src/prim/res.rs draws both slots, by 0.175 um.
    npc = around(POLY, 0.095, 0.095, 0.095, 0.095)
    flush = draw(tmp_path, "flush", box("poly", *POLY), npc, box("licon", *SLOT), box("licon", 0.08, 4.0, 0.27, 6.0))
    status, output = check(flush)
    assert status == 1, output
    assert "flush: licon.15: NPC encloses 1 of 2 contacts on poly by less than 0.1 um, at (0.175, 5.000)" in output
    inset = draw(tmp_path, "inset", box("poly", *POLY), npc, box("licon", *SLOT), box("licon", 0.08, 3.92, 0.27, 5.92))
    status, output = check(inset)
    assert status == 0, output
    assert "inset: ok, NPC encloses each of 2 contacts on poly by 0.1 um or more" in output


def test_contact_without_npc_fails(tmp_path):
    status, output = check(draw(tmp_path, "bare", box("poly", *POLY), box("licon", *SLOT)))
    assert status == 1, output
    assert "bare: licon.15: NPC encloses 1 of 1 contact on poly" in output


def test_contact_partly_out_of_npc_fails(tmp_path):
    cell = draw(tmp_path, "half", box("poly", *POLY), box("licon", *SLOT), box("npc", -0.1, -0.1, 0.45, 1.0))
    status, output = check(cell)
    assert status == 1, output
    assert "half: licon.15: NPC encloses 1 of 1 contact on poly" in output


def test_places_past_three_are_counted(tmp_path):
    boxes = [box("poly", 0.0, 0.0, 4.0, 6.0)]
    boxes += [box("licon", 0.3 + 0.8 * k, 1.0, 0.47 + 0.8 * k, 1.17) for k in range(5)]
    status, output = check(draw(tmp_path, "five", *boxes))
    assert status == 1, output
    assert ("five: licon.15: NPC encloses 5 of 5 contacts on poly by less than 0.1 um, "
            "at (0.385, 1.085), (1.185, 1.085), (1.985, 1.085) and 2 more") in output


def test_contact_on_diffusion_is_not_a_poly_contact(tmp_path):
    status, output = check(draw(tmp_path, "diffonly", box("diff", 0.0, 0.0, 1.0, 1.0), box("licon", 0.2, 0.2, 0.37, 0.37)))
    assert status == 0, output
    assert "diffonly: ok, no contacts on poly" in output


def test_each_cell_gets_its_line_and_the_worst_status(tmp_path):
    good = draw(tmp_path, "good", box("poly", *POLY), box("licon", *SLOT), around(SLOT, 0.1, 0.1, 0.1, 0.1))
    bad = draw(tmp_path, "bad", box("poly", *POLY), box("licon", *SLOT))
    for order in ((good, bad), (bad, good)):
        status, output = check(*order)
        assert status == 1, output
        assert "good: ok" in output and "bad: licon.15" in output, output
    status, output = check(good, tmp_path / "absent")
    assert status == 2, output


def test_missing_file_fails(tmp_path):
    status, output = check(tmp_path / "absent")
    assert status == 2, output
    assert "absent: cannot read GDS" in output


def test_garbled_file_fails(tmp_path):
    folder = tmp_path / "text"
    folder.mkdir()
    (folder / "text.gds").write_text("not a layout\n")
    status, output = check(folder)
    assert status == 2, output
    assert "is not a GDS file" in output


def test_cut_short_file_fails(tmp_path):
    cell = draw(tmp_path, "cut", box("poly", *POLY), box("licon", *SLOT), around(SLOT, 0.1, 0.1, 0.1, 0.1))
    gds = cell / "cut.gds"
    gds.write_bytes(gds.read_bytes()[:60])
    status, output = check(cell)
    assert status == 2, output
    assert "cannot read GDS" in output


def test_wrong_top_cell_fails(tmp_path):
    cell = draw(tmp_path, "named", box("poly", *POLY), box("licon", *SLOT))
    renamed = tmp_path / "other"
    cell.rename(renamed)
    (renamed / "named.gds").rename(renamed / "other.gds")
    status, output = check(renamed)
    assert status == 2, output
    assert "has no cell other" in output


def test_no_folder_is_refused():
    status, output = check()
    assert status == 2, output
