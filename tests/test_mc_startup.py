#!/usr/bin/env python3
"""Tests of the log reading and judging in tests/mc_startup.py, on written logs (no simulator)."""

import os
import sys
import tempfile
import traceback

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mc_startup  # noqa: E402
from mc_startup import Limits, RunError, Sample  # noqa: E402

LIMITS = Limits(err_max=10.0, zero_min=90.0, margin_min=1.2)
EXPECTED_UA = 4.0
VDD = 1.62


def solution(s2="4.61e-02"):
    return [
        "Initial Transient Solution", "--------------------------", "",
        "Node                                   Voltage", "----                                   -------",
        "vdd                                       1.62", f"xdut.s2                            {s2}",
        "xdut.pbias                            0.415991", "vdd#branch                        -9.96312e-05", "",
    ]


def log(anchors=(4.0, 4.01, 3.99, 4.02), errors=(0.04, 0.05, 0.04, 0.03), zeros=(100, 100, 99.9, 100),
        margin="17.15", extra="", sweep_s2="5.4e-11"):
    lines = ["Circuit: * run at sf, 1.62 v, -40 c", *solution(), "No. of Data Rows : 1520"]
    lines += [f"anchor_ua = {value}" for value in anchors]
    lines += ["Reset re-loads circuit * run at sf, 1.62 v, -40 c"]
    lines += [f"err_20us_pct = {value}" for value in errors]
    lines += ["Reset re-loads circuit * run at sf, 1.62 v, -40 c", *solution()]
    lines += [f"zero_state_pct = {value}" for value in zeros]
    lines += ["Reset re-loads circuit * run at sf, 1.62 v, -40 c", *solution(sweep_s2)]
    lines += ["margin              =  1.715e+01", f"release_margin_pct = {margin}", extra]
    return "\n".join(lines) + "\n"


def read(text):
    return mc_startup.read_log(text, VDD)


def raises(function, *arguments):
    try:
        function(*arguments)
    except RunError as err:
        return str(err)
    raise AssertionError(f"{function.__name__} accepted {arguments!r}")


def judged(text):
    sample = Sample("sf_cold_low", 3001)
    mc_startup.judge(sample, text, EXPECTED_UA, VDD, LIMITS)
    return sample


def done(seed, margin):
    return Sample("sf_cold_low", seed, figures={"release_margin_pct": [margin]})


# reading a run log

def test_good_log_reads_every_figure():
    figures = read(log())
    assert figures["anchor_ua"] == [4.0, 4.01, 3.99, 4.02]
    assert figures["err_20us_pct"] == [0.04, 0.05, 0.04, 0.03]
    assert figures["zero_state_pct"] == [100, 100, 99.9, 100]
    assert figures["release_margin_pct"] == [17.15]


def test_garbled_figure_fails():
    assert "unparsed err_20us_pct" in raises(read, log(errors=(0.04, "0.0x5", 0.04, 0.03)))
    assert "release_margin_pct is nan" in raises(read, log(margin="nan"))
    assert "unparsed anchor_ua" in raises(read, log(anchors=(4.0, "", 3.99, 4.02)))


def test_missing_figure_fails():
    assert "found 3" in raises(read, log(zeros=(100, 100, 100)))
    assert "found 0" in raises(read, log(margin="17.15").replace("release_margin_pct", "release"))
    assert "anchor_ua" in raises(read, log(anchors=(4.0, 4.01, 3.99)))


def test_error_line_fails():
    text = log(extra="Error: the forced start has not settled by 30 us")
    assert "forced start" in raises(read, text)
    assert "Timestep too small" in raises(read, log(extra="doAnalyses: TRAN:  Timestep too small"))
    assert "failed!" in raises(read, log(extra="meas tran margin find ratio when v(x)=0.81 failed!"))


def test_operating_point_outside_rails_fails():
    assert "xdut.s2 at 1.306e+08 V at the start of transient 4" in raises(read, log(sweep_s2="1.30550e+08"))
    assert "transient 4" in raises(read, log(sweep_s2="-0.2"))
    assert "xdut.s2 at nan V" in raises(read, log(sweep_s2="nan"))
    assert "reads '1.2.3'" in raises(read, log(sweep_s2="1.2.3"))
    assert read(log(sweep_s2="-0.05"))["release_margin_pct"] == [17.15]


def test_anchor_outside_window_fails():
    assert "startup_post" in raises(judged, log(anchors=(4.0, 4.01, 1.9, 4.02)))
    assert judged(log(anchors=(2.0, 8.0, 4.0, 4.0))).meets_row4


# row 4

def test_error_just_past_limit_misses():
    sample = judged(log(errors=(0.04, 10.001, 0.04, 0.03)))
    assert not sample.meets_row4
    assert sample.misses == ["out2 err_20us_pct 10 (at most 10)"]
    assert judged(log(errors=(0.04, 10.0, 0.04, 0.03))).meets_row4


def test_zero_state_just_under_limit_misses():
    sample = judged(log(zeros=(100, 100, 100, 89.999)))
    assert not sample.meets_row4
    assert sample.misses == ["out4 zero_state_pct 90 (at least 90)"]
    assert judged(log(zeros=(100, 100, 100, 90.0))).meets_row4


def test_negative_error_misses():
    assert not judged(log(errors=(0.04, -0.01, 0.04, 0.03))).meets_row4


# release margin

def test_lowest_margin_in_either_order():
    assert mc_startup.lowest_margin([done(3001, 5.0), done(3002, 2.0)]).seed == 3002
    assert mc_startup.lowest_margin([done(3002, 2.0), done(3001, 5.0)]).seed == 3002
    assert mc_startup.lowest_margin([done(3001, 2.0), done(3002, 5.0)]).seed == 3001
    assert mc_startup.lowest_margin([done(3002, 5.0), done(3001, 2.0)]).seed == 3001


def test_lowest_margin_leaves_out_failed_runs():
    failed = Sample("sf_cold_low", 3003, failure="time-out, stopped after 600 s")
    assert mc_startup.lowest_margin([done(3001, 5.0), failed]).seed == 3001
    assert mc_startup.lowest_margin([failed]) is None


def test_failed_run_is_listed():
    failed = Sample("sf_cold_low", 3003, failure="ngspice exit 1")
    lines = mc_startup.listed([done(3001, 5.0), failed, done(3002, 1.1)], LIMITS)
    assert len(lines) == 2
    assert lines[0].startswith("sf_cold_low seed 3003: run failed: ngspice exit 1")
    assert lines[1].startswith("sf_cold_low seed 3002: release_margin_pct 1.1")


def test_failed_run_keeps_its_figures():
    text = log(errors=(0.04, "garbled", 0.04, 0.03), sweep_s2="1.3e8")
    failed = Sample("sf_cold_low", 3004, failure=raises(read, text), figures=mc_startup.printed_figures(text))
    line = mc_startup.listed([failed], LIMITS)[0]
    assert "outside the rails" in line
    assert "err_20us_pct 0.04/nan/0.04/0.03 %" in line
    assert "release_margin_pct 17.15 %" in line


# traced rerun

RAW = """Title: * run at tt, 1.8 v, 27 c
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
	0	time	time
	1	v(vdd)	voltage
	2	v(xdut.s2)	voltage
	3	i(va1)	current
Values:
 0	0.000000000000000e+00
	1.800000000000000e+00
	4.600000000000000e-02
	-5.000000000000000e+03
 1	2.000000000000000e-05
	1.800000000000000e+00
	{s2}
	5.000000000000000e-06
"""


def excursion(tmp, s2):
    path = os.path.join(tmp, "trace_1.raw")
    with open(path, "w") as handle:
        handle.write(RAW.format(s2=s2))
    return mc_startup.largest_excursion(path, 1.8)


def test_traced_deck_writes_each_tran():
    deck = ("* run\n.include cells.spice\n.control\ntran 20n 30u\nif outside\n  tran 20n 30u 0 5n\nend\n"
            "reset\ntran 50n 20u uic\n.endc\n.end\n")
    traced, trans = mc_startup.traced_deck(deck)
    assert trans == [(1, "tran 20n 30u"), (1, "tran 20n 30u 0 5n"), (2, "tran 50n 20u uic")]
    assert traced.splitlines()[3:12] == [
        "set filetype=ascii", "tran 20n 30u", "write trace_1.raw", "if outside", "  tran 20n 30u 0 5n",
        "write trace_2.raw", "end", "reset", "tran 50n 20u uic",
    ]
    assert traced.splitlines()[12] == "write trace_3.raw"


def test_largest_excursion_reads_voltages_only():
    with tempfile.TemporaryDirectory() as tmp:
        excess, node, value, moment = excursion(tmp, "6.24e+07")
        assert (node, value, moment) == ("v(xdut.s2)", 6.24e7, 2e-5)
        assert excess == 6.24e7 - 1.8
        assert excursion(tmp, "-5.1")[1:3] == ("v(xdut.s2)", -5.1)
        assert excursion(tmp, "0.05")[1] == "v(vdd)"


def test_false_solution_only_far_outside_the_rails():
    far = [(2, "tran 50n 20u uic", (5.1, "v(xdut.xmsu1.c1_4)", -5.1, 6.9e-6)),
           (4, "tran 1u 310u", (6.24e7, "v(xdut.s2)", 6.24e7, 3.1e-4))]
    false, text = mc_startup.trace_verdict(far)
    assert false and text == "v(xdut.s2) at 6.24e+07 V at 310 us of transient 4 (tran 1u 310u)"
    near = [(2, "tran 50n 20u uic", (5.9, "v(xdut.xmsu1.c1_4)", -5.9, 8e-6)), (4, "tran 1u 310u", (0.0, "v(vdd)", 1.8, 0.0))]
    false, text = mc_startup.trace_verdict(near)
    assert not false and "transient 2" in text


# seeds

def test_only_the_seed_line_changes():
    template = "* run at tt\n.param MC_MM_SWITCH=1\n.option seed=1 \n.temp 27\n.include cells.spice\n.end\n"
    assert mc_startup.with_seed(template, 3001) == template.replace("seed=1 ", "seed=3001 ")


def main():
    tests = [value for name, value in sorted(globals().items()) if name.startswith("test_") and callable(value)]
    failed = 0
    for test in tests:
        try:
            test()
        except Exception:
            failed += 1
            print(f"FAIL {test.__name__}")
            traceback.print_exc()
    print(f"test_mc_startup: {len(tests) - failed} of {len(tests)} passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
