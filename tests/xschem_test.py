#!/usr/bin/env python3
"""Netlists xschem/bias_tb.sch with xschem and runs it at tt on build/bias/bias.spice."""

import math
import os
import re
import shutil
import subprocess
import sys

from spice_run import BenchError, ToolError, model_library, run_ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "xschem", "bias_tb.sch")
RCFILE = os.path.join(ROOT, "xschem", "xschemrc")
BLOCK = os.path.join(ROOT, "build", "bias", "bias.spice")
BASE = os.path.join(ROOT, "build", "tests", "xschem")

# testbench net on each port of bias
NETS = {"VDD": "VDD", "VSS": "0", "out1": "out1", "out2": "out2", "out3": "out3", "out4": "out4"}

# every figure in uA, inclusive
WINDOWS = {
    "idd_ua": (5, 35),
    "iout1_ua": (4.5, 5.5),
    "iout2_ua": (4.5, 5.5),
    "iout3_ua": (4.5, 5.5),
    "iout4_ua": (4.5, 5.5),
}

# Only a hung tool reaches these, and a hung tool is a failure, never a pass.
XSCHEM_HANG_S = 120
NGSPICE_HANG_S = 600


class CheckError(Exception):
    """The netlist or the run is wrong, as a bad symbol, testbench or block should make it."""




# inputs

def block_ports():
    try:
        with open(BLOCK) as handle:
            text = handle.read()
    except OSError as err:
        raise ToolError(f"cannot read {BLOCK} ({err.strerror}); make bias-layout writes it")
    found = re.findall(r"^\.subckt\s+bias\s+(.*)$", text, re.M | re.I)
    if len(found) != 1:
        raise ToolError(f"expected one .subckt bias in {BLOCK}, found {len(found)}")
    ports = found[0].split()
    if sorted(ports) != sorted(NETS):
        raise ToolError(f"bias has ports {ports} in {BLOCK}, the testbench wires {sorted(NETS)}")
    return ports


# netlist

def netlist(folder, schematic=SCHEMATIC, rcfile=RCFILE, search_path=None):
    """Runs xschem without a display on the testbench; returns the netlist's text."""
    xschem = shutil.which("xschem", path=search_path)
    if not xschem:
        raise ToolError("xschem is not on PATH")

    # xschem writes its user folder under HOME and its undo files under XSCHEM_TMP_DIR, and Tcl
    # its temporary files under TMPDIR, so all three are pointed into the folder.
    home = os.path.join(folder, "home")
    scratch = os.path.join(folder, "tmp")
    output = os.path.join(folder, "netlist")
    for path in (home, scratch, output):
        os.makedirs(path, exist_ok=True)
    environment = dict(os.environ, HOME=home, TMPDIR=scratch)
    if search_path is not None:
        environment["PATH"] = search_path
    command = [
        xschem, "-x", "-q", "-n", "-s", "-r",
        "--preinit", f"set XSCHEM_TMP_DIR {{{scratch}}}",
        "--rcfile", rcfile, "-o", output, schematic,
    ]
    try:
        result = subprocess.run(
            command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
            capture_output=True, text=True, timeout=XSCHEM_HANG_S,
        )
    except subprocess.TimeoutExpired:
        raise ToolError(f"xschem timed out in {folder}")
    messages = result.stdout + result.stderr
    with open(os.path.join(folder, "xschem.txt"), "w") as handle:
        handle.write(messages)
    path = os.path.join(output, "bias_tb.spice")
    if result.returncode != 0 or not os.path.isfile(path):
        raise ToolError(f"xschem wrote no netlist (exit {result.returncode}), see {folder}/xschem.txt")
    trouble = re.search(r"^.*(error|not found|missing).*$", messages, re.M | re.I)
    if trouble:
        raise CheckError(f"xschem reported '{trouble.group(0).strip()}'")
    with open(path) as handle:
        return handle.read()


def check_netlist(text, ports):
    """Exactly one bias on the testbench nets in port order and without m=, the kit and the block included."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    instances = []
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0][0] not in "xX":
            continue
        nodes = [token for token in tokens[1:] if "=" not in token]
        if nodes and nodes[-1].lower() == "bias":
            instances.append((tokens[0], nodes[:-1], [token for token in tokens[1:] if "=" in token]))
    if len(instances) != 1:
        raise CheckError(f"{len(instances)} instances of bias in the netlist, expected exactly one")
    name, nets, parameters = instances[0]
    multiplier = [parameter for parameter in parameters if parameter.split("=")[0].lower() == "m"]
    if multiplier:
        raise CheckError(f"{name} carries {multiplier[0]}")
    expected = [NETS[port] for port in ports]
    if nets != expected:
        raise CheckError(
            f"{name} is on {' '.join(nets)}, expected {' '.join(expected)} for ports {' '.join(ports)}"
        )

    # bias must come from build/bias/bias.spice alone
    own = [line for line in lines if re.match(r"\s*\.subckt\s+bias\b", line, re.I)]
    if own:
        raise CheckError(f"the netlist defines bias itself ({own[0].strip()})")
    library = f".lib {model_library()} tt"
    models = [line.strip() for line in lines if re.match(r"\s*\.lib\b", line, re.I)]
    if models != [library]:
        raise CheckError(f"the netlist's .lib lines are {models}, expected [{library!r}]")
    includes = [line.split(None, 1)[1] for line in lines if re.match(r"\s*\.include\s", line, re.I)]
    if [os.path.realpath(path) for path in includes] != [os.path.realpath(BLOCK)]:
        raise CheckError(f"the netlist includes {includes}, expected only {BLOCK}")


# simulation

def simulate(folder, text):
    """Runs the netlist in ngspice on one thread in folder; returns its output."""
    # ngspice can print an error in the middle of a line and still exit with 0, and a good run
    # prints no warning, so both are refused
    try:
        return run_ngspice(folder, text, timeout=NGSPICE_HANG_S, error_line=r"^.*\b(error|warning)\b.*$")
    except BenchError as err:
        raise CheckError(str(err)) from None


def read_figures(output):
    values = {}
    for name, (low, high) in WINDOWS.items():
        found = re.findall(rf"^{re.escape(name)} = (.*)$", output, re.M)
        if len(found) != 1:
            raise CheckError(f"expected one {name} line, found {len(found)}")
        try:
            value = float(found[0].strip())
        except ValueError:
            raise CheckError(f"unparsed {name} value '{found[0].strip()}'")
        if not math.isfinite(value) or not low <= value <= high:
            raise CheckError(f"{name} = {value:g} is outside {low:g} to {high:g}")
        values[name] = value
    return values


# refusal cases

EMPTY_BIAS = ".subckt bias VDD VSS out1 out2 out3 out4\n.ends"


def instance_line(text):
    return next(line for line in text.splitlines() if re.match(r"x\S*\s.*\sbias\s*$", line, re.I))


def swap(line, first, second):
    tokens = line.split()
    a, b = tokens.index(first), tokens.index(second)
    tokens[a], tokens[b] = tokens[b], tokens[a]
    return " ".join(tokens)


def without(text, pattern):
    return "\n".join(line for line in text.splitlines() if not re.match(pattern, line, re.I)) + "\n"


def edited_copy(folder, file_name, old, new):
    """Copies the symbol, testbench and rcfile into folder with one edit; returns the testbench and rcfile."""
    os.makedirs(folder, exist_ok=True)
    for name in ("bias.sym", "bias_tb.sch", "xschemrc"):
        with open(os.path.join(ROOT, "xschem", name)) as handle:
            text = handle.read()
        if name == file_name:
            if old not in text:
                raise ToolError(f"no '{old}' in xschem/{name} to edit")
            text = text.replace(old, new)
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    return os.path.join(folder, "bias_tb.sch"), os.path.join(folder, "xschemrc")


SOURCE_CASES = [
    ("symbol pins swapped", "bias.sym", "@@out1 @@out2", "@@out2 @@out1", "expected VDD 0 out1"),
    ("symbol with m=2", "bias.sym", "@symname\"", "@symname m=2\"", "carries m=2"),
    ("symbol without its netlist", "bias.sym", "spice_sym_def=", "spice_sym_unused=", "defines bias itself"),
    ("symbol not found", "bias_tb.sch", "C {bias.sym}", "C {bias_other.sym}", "Symbol not found"),
]


def netlist_cases(text):
    line = instance_line(text)
    return [
        ("instance removed", text.replace(line + "\n", ""), "0 instances of bias"),
        ("instance doubled", text.replace(line, f"{line}\nx2 {line.split(None, 1)[1]}"), "2 instances"),
        ("outputs swapped", text.replace(line, swap(line, "out1", "out2")), "expected VDD 0 out1"),
        ("supplies swapped", text.replace(line, swap(line, "VDD", "0")), "expected VDD 0 out1"),
        ("m=2 on the instance", text.replace(line, line + " m=2"), "carries m=2"),
        ("empty bias in the netlist", text.replace("\n.end", f"\n{EMPTY_BIAS}\n.end"), "defines bias"),
        ("models left out", without(text, r"\s*\.lib\s"), ".lib lines are []"),
        ("block left out", without(text, r"\s*\.include\s"), "includes []"),
    ]


def log_cases(output):
    def edit(name, change):
        return re.sub(rf"^{name} = .*$", change, output, flags=re.M)

    doubled = re.search(r"^iout2_ua = .*$", output, re.M).group(0)
    return [
        ("idd line missing", edit("idd_ua", ""), "expected one idd_ua line, found 0"),
        ("iout3 line missing", edit("iout3_ua", ""), "expected one iout3_ua line, found 0"),
        ("iout2 line doubled", output.replace(doubled, f"{doubled}\n{doubled}"), "one iout2_ua line, found 2"),
        ("iout1 below its window", edit("iout1_ua", "iout1_ua = 4.49"), "outside 4.5 to 5.5"),
        ("iout4 above its window", edit("iout4_ua", "iout4_ua = 5.51"), "outside 4.5 to 5.5"),
        ("idd below its window", edit("idd_ua", "idd_ua = 4.9"), "outside 5 to 35"),
        ("idd above its window", edit("idd_ua", "idd_ua = 35.1"), "outside 5 to 35"),
        ("iout2 not a number", edit("iout2_ua", "iout2_ua = nan"), "iout2_ua = nan is outside"),
        ("iout3 unparsed", edit("iout3_ua", "iout3_ua = 5.0 uA"), "unparsed iout3_ua"),
    ]


def main():
    failures = []
    shutil.rmtree(BASE, ignore_errors=True)
    os.makedirs(BASE)

    def expect(name, condition, detail):
        print(f"{'ok' if condition else 'FAIL'}  {name}: {detail}")
        if not condition:
            failures.append(name)

    def refused(name, action, reason, kind=CheckError):
        try:
            result = action()
            expect(name, False, f"passed ({result}) instead of failing")
        except kind as err:
            expect(name, reason in str(err), f"refused ({err})")
        except (CheckError, ToolError) as err:
            expect(name, False, f"failed for another reason ({err})")

    # the testbench as a designer would netlist and run it
    ports = checked = complete = None
    try:
        ports = block_ports()
        text = netlist(os.path.join(BASE, "xschem"))
        check_netlist(text, ports)
        checked = text
        expect("netlist", True, f"{instance_line(text)} (ports {' '.join(ports)})")
        output = simulate(os.path.join(BASE, "run"), text)
        values = read_figures(output)
        complete = output
        for name, value in values.items():
            low, high = WINDOWS[name]
            expect(name, True, f"{value:g} uA ({low:g} to {high:g})")
    except (CheckError, ToolError) as err:
        expect("testbench", False, str(err))

    # refusals of the tool, the symbol and the testbench
    nowhere = os.path.join(BASE, "no_xschem")
    refused("xschem missing", lambda: netlist(nowhere, search_path=nowhere), "not on PATH", ToolError)
    if ports is None:
        expect("source cases", False, "not run, there are no ports of bias to check against")
    else:
        for name, file_name, old, new, reason in SOURCE_CASES:
            folder = os.path.join(BASE, re.sub(r"\W+", "_", name))

            def source_case():
                schematic, rcfile = edited_copy(os.path.join(folder, "xschem"), file_name, old, new)
                check_netlist(netlist(folder, schematic, rcfile), ports)

            refused(name, source_case, reason)

    # refusals of copies of the netlist
    if checked is None:
        expect("netlist cases", False, "not run, there is no good netlist to copy")
    else:
        for name, changed, reason in netlist_cases(checked):
            refused(name, lambda changed=changed: check_netlist(changed, ports), reason)
        unknown = without(checked, r"\s*\.include\s")
        no_block = os.path.join(BASE, "no_block")
        refused("ngspice without the block", lambda: simulate(no_block, unknown), "unknown subckt")
        renamed = re.sub(r"^x1 ", "xother ", checked, flags=re.M)
        refused("instance renamed", lambda: simulate(os.path.join(BASE, "renamed"), renamed), "x1.nbias")
        tight = checked.replace(" gt 2.1 ", " gt 0.5 ")
        refused("rail check", lambda: simulate(os.path.join(BASE, "rails"), tight), "left the rails")

    # refusals of copies of the log
    if complete is None:
        expect("log cases", False, "not run, there is no complete ngspice output")
    else:
        for name, changed, reason in log_cases(complete):
            refused(name, lambda changed=changed: read_figures(changed), reason)

    if failures:
        print(f"xschem checks failed: {', '.join(failures)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
