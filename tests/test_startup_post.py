"""Tests of tests/cases/startup_post.py on written logs and sizing files (no simulator)."""

import math
import os
import sys

import pytest

sys.dont_write_bytecode = True
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
sys.path.insert(0, CASES)
import startup_post  # noqa: E402
from bench_post import PostError  # noqa: E402

EXPECTED_UA = 5.0

SIZING = """[design]
variant = "L4_np"

[prediction]
iout_ua_tt = 5.0

[prediction.corner]
tt = { line_pct_per_v = 0.3, iout_ua = 5.0 }
ss_cold_low = { line_pct_per_v = 0.55, iout_ua = 3.382 }
"""


def log(*values, extra=""):
    lines = ["Circuit: * startup", "No. of Data Rows : 1520"]
    lines += [f"anchor_ua = {value}" for value in values]
    lines += ["err_20us_pct = 0.0006", extra]
    return "\n".join(lines) + "\n"


def sizing_file(tmp_path, text=SIZING):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return str(path)


def refused(function, *arguments):
    with pytest.raises(PostError) as caught:
        function(*arguments)
    return str(caught.value)


# anchors

def test_anchors_in_output_order():
    assert startup_post.anchors(log(5.0, 5.1, 4.9, 5.2)) == [5.0, 5.1, 4.9, 5.2]


def test_anchor_line_missing():
    assert "found 3" in refused(startup_post.anchors, log(5.0, 5.1, 4.9))


def test_anchor_line_extra():
    assert "found 5" in refused(startup_post.anchors, log(5.0, 5.1, 4.9, 5.2, 5.0))


def test_no_anchor_lines():
    assert "found 0" in refused(startup_post.anchors, log())


def test_garbled_anchor():
    assert "'5.0x'" in refused(startup_post.anchors, log(5.0, "5.0x", 4.9, 5.2))


def test_anchor_that_is_not_a_number_fails_the_check():
    values = startup_post.anchors(log(5.0, "nan", 4.9, 5.2))
    assert math.isnan(values[1])
    assert "out2" in refused(startup_post.check, values, EXPECTED_UA)


def test_anchor_inside_another_name_is_not_read():
    text = log(5.0, 5.1, 4.9, 5.2, extra="old_anchor_ua = 1.0")
    assert startup_post.anchors(text) == [5.0, 5.1, 4.9, 5.2]


# nominal

def test_nominal_at_tt(tmp_path):
    assert startup_post.nominal(sizing_file(tmp_path), "tt") == 5.0


def test_nominal_at_another_corner(tmp_path):
    assert startup_post.nominal(sizing_file(tmp_path), "ss_cold_low") == 3.382


def test_nominal_of_the_test_sizing():
    assert 4.5 < startup_post.nominal(os.path.join(CASES, "bias_sizing.toml"), "tt") < 5.5


def test_missing_corner(tmp_path):
    assert "'ff_hot_low'" in refused(startup_post.nominal, sizing_file(tmp_path), "ff_hot_low")


def test_corner_without_iout(tmp_path):
    text = SIZING.replace("tt = { line_pct_per_v = 0.3, iout_ua = 5.0 }", "tt = { line_pct_per_v = 0.3 }")
    assert "None" in refused(startup_post.nominal, sizing_file(tmp_path, text), "tt")


def test_no_prediction_table(tmp_path):
    refused(startup_post.nominal, sizing_file(tmp_path, '[design]\nvariant = "L4_np"\n'), "tt")


def test_sizing_not_toml(tmp_path):
    text = SIZING.replace("iout_ua = 5.0 }", "iout_ua = 5.0")
    assert "not TOML" in refused(startup_post.nominal, sizing_file(tmp_path, text), "tt")


def test_sizing_missing(tmp_path):
    assert "cannot read" in refused(startup_post.nominal, str(tmp_path / "none.toml"), "tt")


@pytest.mark.parametrize("text", [
    "[prediction]\ncorner = 5\n",
    "[prediction.corner]\ntt = 5\n",
    "prediction = [1, 2]\n",
])
def test_sizing_of_the_wrong_shape(tmp_path, text):
    refused(startup_post.nominal, sizing_file(tmp_path, text), "tt")


@pytest.mark.parametrize("value", ['"5.0"', "0", "-5.0", "true", "nan"])
def test_iout_not_a_positive_number(tmp_path, value):
    text = SIZING.replace("tt = { line_pct_per_v = 0.3, iout_ua = 5.0 }",
                          f"tt = {{ line_pct_per_v = 0.3, iout_ua = {value} }}")
    assert "not a positive number" in refused(startup_post.nominal, sizing_file(tmp_path, text), "tt")


# check: the window is 0.5 to 2 times the expected current, both ends included

def test_ratios_returned_in_output_order():
    assert startup_post.check([5.0, 6.0, 4.0, 5.0], EXPECTED_UA) == [1.0, 1.2, 0.8, 1.0]


def test_low_edge():
    assert startup_post.check([2.5, 5.0, 5.0, 5.0], EXPECTED_UA)[0] == 0.5
    assert startup_post.check([2.5001, 5.0, 5.0, 5.0], EXPECTED_UA)[0] > 0.5
    assert "out1" in refused(startup_post.check, [2.4999, 5.0, 5.0, 5.0], EXPECTED_UA)


def test_high_edge():
    assert startup_post.check([5.0, 5.0, 5.0, 10.0], EXPECTED_UA)[3] == 2.0
    assert startup_post.check([5.0, 5.0, 5.0, 9.9999], EXPECTED_UA)[3] < 2.0
    assert "out4" in refused(startup_post.check, [5.0, 5.0, 5.0, 10.0001], EXPECTED_UA)


def test_any_output_can_fail():
    for index in range(4):
        values = [5.0] * 4
        values[index] = 12.0
        assert f"out{index + 1} " in refused(startup_post.check, values, EXPECTED_UA)


def test_low_and_high_in_both_orders():
    assert "out1" in refused(startup_post.check, [1.0, 12.0, 5.0, 5.0], EXPECTED_UA)
    assert "out1" in refused(startup_post.check, [12.0, 1.0, 5.0, 5.0], EXPECTED_UA)


def test_negative_anchor():
    assert "out3" in refused(startup_post.check, [5.0, 5.0, -5.0, 5.0], EXPECTED_UA)


def test_no_anchors():
    refused(startup_post.check, [], EXPECTED_UA)


# main, as signoff runs it

@pytest.fixture
def run(tmp_path, monkeypatch):
    folder = tmp_path / "tt"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("TONMIR_SIZING", sizing_file(tmp_path))
    return folder


def test_main_prints_least_then_greatest_in_either_order(run, capsys):
    for values in [(4.0, 6.0, 5.0, 5.0), (6.0, 4.0, 5.0, 5.0)]:
        (run / "run.log").write_text(log(*values))
        assert startup_post.main() == 0
        assert capsys.readouterr().out == "anchor_ratio = 0.8000\nanchor_ratio = 1.2000\n"


def test_main_refuses_an_anchor_outside_the_window(run, capsys):
    (run / "run.log").write_text(log(5.0, 5.0, 2.4, 5.0))
    assert startup_post.main() == 1
    assert "out3" in capsys.readouterr().err


def test_main_without_log(run, capsys):
    assert startup_post.main() == 1
    assert "cannot read" in capsys.readouterr().err


def test_main_at_a_corner_the_sizing_lacks(run, monkeypatch, capsys):
    (run / "run.log").write_text(log(5.0, 5.0, 5.0, 5.0))
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot_low")
    assert startup_post.main() == 1
    assert "ff_hot_low" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_CORNER"])
def test_main_without_environment(run, monkeypatch, capsys, name):
    (run / "run.log").write_text(log(5.0, 5.0, 5.0, 5.0))
    monkeypatch.delenv(name)
    assert startup_post.main() == 1
    assert "must be set" in capsys.readouterr().err
