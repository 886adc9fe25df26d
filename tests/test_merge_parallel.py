"""Tests of extract/merge_parallel.py on small netlists written here."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "extract" / "merge_parallel.py"
N = "sky130_fd_pr__nfet_01v8"
P = "sky130_fd_pr__pfet_01v8"


def netlist(*lines):
    return "\n".join(["* test", ".subckt top d g s VSS VDD", *lines, ".ends top", ""])


def run(tmp_path, text):
    source = tmp_path / "in.spice"
    source.write_text(text)
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(out)], capture_output=True, text=True, timeout=60)
    return result, out


def devices(path):
    """{name: (nets, {param: value})} of the transistors in a written netlist."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and any(word.startswith("sky130_fd_pr__") and "fet" in word for word in words):
            params = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[0]] = (words[1:5], {key: float(value) for key, value in params.items()})
    return found


def test_parallel_fingers_become_one_instance_with_m_and_mult(tmp_path):
    result, out = run(tmp_path, netlist(
        f"X0 d g s VSS {N} ad=0.2 pd=2.2 as=0.4 ps=4.4 w=2 l=4",
        f"X1 d g s VSS {N} ad=0.6 pd=6.6 as=0.8 ps=8.8 w=2 l=4",
        f"X2 d g s VSS {N} ad=0.1 pd=1.1 as=0.3 ps=3.3 w=2 l=4",
    ))
    assert result.returncode == 0, result.stderr
    found = devices(out)
    assert list(found) == ["X0"]
    nets, params = found["X0"]
    assert nets == ["d", "g", "s", "VSS"]
    assert params["m"] == 3 and params["mult"] == 3
    assert params["w"] == 2 and params["l"] == 4
    # the means, so that m times them is the fingers' sum
    assert params["ad"] == pytest.approx(0.3) and params["as"] == pytest.approx(0.5)
    assert params["pd"] == pytest.approx(3.3) and params["ps"] == pytest.approx(5.5)
    assert "3 fingers merged into 1 instances" in out.read_text().splitlines()[0]


def test_a_finger_turned_round_brings_its_drain_side_to_the_drain(tmp_path):
    # X1 has drain and source the other way round: on net d lie X0's ad (0.1) and X1's as (0.9),
    # on net s X0's as (0.3) and X1's ad (0.5), whichever finger comes first
    for order in ((0, 1), (1, 0)):
        lines = [f"X0 d g s VSS {N} ad=0.1 pd=1 as=0.3 ps=3 w=2 l=1", f"X1 s g d VSS {N} ad=0.5 pd=5 as=0.9 ps=9 w=2 l=1"]
        result, out = run(tmp_path, netlist(*(lines[i] for i in order)))
        assert result.returncode == 0, result.stderr
        (name, (nets, params)), = devices(out).items()
        on_d, on_s = (params["ad"], params["as"]) if nets[0] == "d" else (params["as"], params["ad"])
        assert nets[0] == ("d" if order == (0, 1) else "s")
        assert on_d == pytest.approx(0.5) and on_s == pytest.approx(0.4)
        assert params["pd"] + params["ps"] == pytest.approx(9)
        assert params["m"] == 2


def test_unequal_fingers_stay_apart(tmp_path):
    result, out = run(tmp_path, netlist(
        f"X0 d g s VSS {N} w=2 l=4",
        f"X1 d g s VSS {N} w=2 l=8",
        f"X2 d g s VSS {N} w=1 l=4",
        f"X3 d s s VSS {N} w=2 l=4",
        f"X4 d g s VDD {N} w=2 l=4",
        f"X5 d g s VSS {P} w=2 l=4",
        f"X6 d g VSS VSS {N} w=2 l=4",
        f"X7 d g s VSS {N} w=2 l=4 sa=0.3",
    ))
    assert result.returncode == 0, result.stderr
    found = devices(out)
    assert sorted(found) == sorted(f"X{i}" for i in range(8))
    assert all(params["m"] == 1 for _, params in found.values())


def test_other_lines_are_kept_as_they_are(tmp_path):
    lines = ["Cw0 d VSS 1.5e-15", "Cw1 g s 2e-16", "X9 VSS s VSS sky130_fd_pr__res_xhigh_po_1p41 l=15.58",
             "X8 g VDD sky130_fd_pr__cap_mim_m3_1 l=11 w=11"]
    result, out = run(tmp_path, netlist(f"X0 d g s VSS {N} w=2 l=4", *lines, f"X1 d g s VSS {N} w=2 l=4"))
    assert result.returncode == 0, result.stderr
    text = out.read_text().splitlines()
    for line in lines:
        assert line in text
    assert text[-1] == ".ends top"


def test_one_finger_gets_m_one(tmp_path):
    result, out = run(tmp_path, netlist(f"X0 d g s VSS {N} ad=0.2 as=0.2 pd=1 ps=1 w=2 l=4"))
    assert result.returncode == 0, result.stderr
    (_, params), = devices(out).values()
    assert params["m"] == 1 and params["mult"] == 1 and params["ad"] == pytest.approx(0.2)


@pytest.mark.parametrize("text, says", [
    ("", "no complete .subckt"),
    (netlist("Cw0 d VSS 1e-15"), "no kit transistor"),
    (netlist(f"X0 d g s VSS {N} w=two l=4"), "not a number"),
    (netlist(f"X0 d g s VSS {N} w=2 l=nan"), "not a finite number"),
    (netlist(f"X0 d g s VSS {N} w=2"), "has no l"),
    (netlist(f"X0 d g s VSS {N} w=0 l=4"), "not positive"),
    (netlist(f"X0 d g s {N} w=2 l=4"), "four nets and a model"),
    (netlist(f"X0 d g s VSS {N} w=2 l=4 m=2"), "only single fingers"),
    (netlist(f"X0 d g s VSS {N} w=2 l=4 mult=4"), "only single fingers"),
    (netlist(f"X0 d g s VSS {N} w=2", "+ l=4"), "continuation"),
    (netlist(f"X0 d g s VSS {N} ad=0.1 w=2 l=4", f"X1 d g s VSS {N} w=2 l=4"), "differ in having"),
    (netlist(f"X0 d g s VSS {N} w=2 l=4") + netlist(f"X1 d g s VSS {N} w=2 l=4"), "a second .subckt"),
    (f"X0 d g s VSS {N} w=2 l=4\n" + netlist(f"X1 d g s VSS {N} w=2 l=4"), "outside the subcircuit"),
    ("* test\n.subckt top d g s VSS\nX0 d g s VSS " + N + " w=2 l=4\n", "no complete .subckt"),
])
def test_a_garbled_netlist_is_refused(tmp_path, text, says):
    result, out = run(tmp_path, text)
    assert result.returncode != 0
    assert says in result.stderr
    assert not out.exists()


def test_a_missing_netlist_is_refused(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (tmp_path / "out.spice").exists()
