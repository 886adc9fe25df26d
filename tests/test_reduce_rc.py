"""Tests of extract/reduce_rc.py on small netlists written here."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "extract" / "reduce_rc.py"
sys.path.insert(0, str(SCRIPT.parent))
import reduce_rc  # noqa: E402

DEVICE = "X0 d g s VSS sky130_fd_pr__nfet_01v8 w=2 l=1"


def netlist(*elements, devices=(DEVICE,)):
    return "\n".join(["* test", ".subckt top d g s VSS", *devices, *elements, ".ends", ""])


def run(tmp_path, text, *options):
    source = tmp_path / "in.spice"
    source.write_text(text)
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(out), *options],
                            capture_output=True, text=True, timeout=60)
    return result, out


def elements(path, letter):
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] == letter:
            found.append((words[1], words[2], float(words[3])))
    return found


def test_series_chain_becomes_one_resistor(tmp_path):
    result, out = run(tmp_path, netlist("R1 d n1 10", "R2 n1 n2 20", "R3 n2 s 30"))
    assert result.returncode == 0, result.stderr
    assert elements(out, "R") == [("d", "s", 60.0)] or elements(out, "R") == [("s", "d", 60.0)]


def test_parallel_resistors_combine(tmp_path):
    result, out = run(tmp_path, netlist("R1 d s 100", "R2 d s 100"))
    assert result.returncode == 0, result.stderr
    assert [round(r[2], 6) for r in elements(out, "R")] == [50.0]


def test_a_device_terminal_is_never_taken_out(tmp_path):
    result, out = run(tmp_path, netlist("R1 g d 10", "R2 d s 10"))
    assert result.returncode == 0, result.stderr
    assert sorted(r[2] for r in elements(out, "R")) == [10.0, 10.0]


def test_large_resistor_beside_a_cheap_path_goes(tmp_path):
    # 1 MOhm beside 20 Ohm of metal: the path is far under 1 % of it
    result, out = run(tmp_path, netlist("R1 d n1 10", "R2 n1 s 10", "R3 d s 1e6", "C1 n1 VSS 1e-15"))
    assert result.returncode == 0, result.stderr
    assert [r[2] for r in elements(out, "R")] == [20.0]


def test_large_resistor_just_over_a_hundred_times_the_path_goes_and_just_under_stays(tmp_path):
    over = netlist("R1 d s 10", "R2 d s 1001", devices=(DEVICE,))
    result, out = run(tmp_path, over)
    assert result.returncode == 0, result.stderr
    assert [r[2] for r in elements(out, "R")] == [10.0]
    # 999 Ohm is under KEEP_OHM and always stays, so the share rule is tried with a lower bar
    under = netlist("R1 d s 10", "R2 d s 999")
    result, out = run(tmp_path, under, "--keep-ohm", "1")
    assert result.returncode == 0, result.stderr
    assert [round(r[2], 3) for r in elements(out, "R")] == [round(1 / (1 / 10 + 1 / 999), 3)]


def test_the_only_path_stays_however_large(tmp_path):
    result, out = run(tmp_path, netlist("R1 d s 1e12"))
    assert result.returncode == 0, result.stderr
    assert [r[2] for r in elements(out, "R")] == [1e12]


def test_capacitance_is_kept_whole(tmp_path):
    text = netlist("R1 d n1 5", "R2 n1 s 50", "C1 n1 VSS 2e-15", "C2 d g 1e-15", "C3 n1 g 3e-15")
    result, out = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    caps = elements(out, "C")
    assert sum(c[2] for c in caps) == pytest.approx(6e-15)
    assert all("n1" not in c[:2] for c in caps)
    # n1's capacitors move to d, across the smaller of its two resistors
    assert ("d", "VSS", 2e-15) in caps


def test_joined_groups_stay_within_their_bound(tmp_path):
    # three 0.4 Ohm pieces in a row: a 1 Ohm bound joins two of them, never all three
    text = netlist("R1 d n1 0.4", "R2 n1 n2 0.4", "R3 n2 n3 0.4", "R4 n3 s 100")
    result, out = run(tmp_path, text, "--short-ohm", "1")
    assert result.returncode == 0, result.stderr
    total = sum(r[2] for r in elements(out, "R"))
    assert total == pytest.approx(100.4)


@pytest.mark.parametrize("text, says", [
    (netlist("R1 d s"), "two nodes and a value"),
    (netlist("R1 d s ten"), "no numeric value"),
    (netlist("R1 d s -5"), "has the value"),
    (netlist("L1 d s 1n"), "does not know"),
    ("R1 d s 10\n", "outside the subcircuit"),
    (netlist("R1 d s 10").replace(".ends", ""), "no complete .subckt"),
    (netlist("R1 d s 10", devices=()), "holds no devices"),
])
def test_garbled_netlists_are_refused(tmp_path, text, says):
    result, out = run(tmp_path, text)
    assert result.returncode != 0
    assert says in result.stderr
    assert not out.exists()


def test_missing_netlist_is_refused(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_device_nodes_skip_the_model_and_parameters():
    nodes = reduce_rc.device_nodes(["X1 a b c d sky130_fd_pr__pfet_01v8 w=2 l=4", "X2 p q sky130_fd_pr__cap_mim_m3_1 l=11 w=11"])
    assert nodes == {"a", "b", "c", "d", "p", "q"}
