"""ngspice runs and netlist edits shared by the bench tests."""

import math
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TONMIR = os.path.join(ROOT, "target", "release", "tonmir")
ERROR_LINE = r"^\s*error.*$"


class BenchError(Exception):
    """The run failed, as a bad cell should make it."""


class ToolError(Exception):
    """The run could not be made at all, which never counts as a refusal or a pass."""


# netlists

def generate(folder, sizing):
    """The bias netlist that tonmir writes into folder from the sizing file."""
    if not os.path.isfile(TONMIR):
        raise ToolError(f"no {TONMIR}; build it with cargo build --release")
    result = subprocess.run(
        [TONMIR, "bias", "--sizing", sizing, "--out", folder], capture_output=True, text=True
    )
    path = os.path.join(folder, "bias.spice")
    if result.returncode != 0 or not os.path.isfile(path):
        raise ToolError(f"tonmir bias failed: {result.stderr.strip()}")
    with open(path) as handle:
        return handle.read()


def edit_subckt(text, subckt, change):
    """Applies change to every line inside .subckt subckt; change returns a list of lines."""
    lines = []
    inside = False
    for line in text.splitlines():
        tokens = line.split()
        if tokens[:2] == [".subckt", subckt]:
            inside = True
        elif inside and tokens[:1] == [".ends"]:
            inside = False
        elif inside:
            lines.extend(change(line))
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def read_deck(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as err:
        raise ToolError(f"cannot read {path} ({err.strerror})")


# simulator

def model_library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ToolError("PDK_ROOT is not set")
    library = os.path.join(pdk, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(library):
        raise ToolError(f"no model library at {library}")
    return library


def run_ngspice(folder, deck_text, init=(), timeout=300, error_line=ERROR_LINE):
    """Runs deck_text on one thread in folder, leaving run.sp and run.log there; returns the output."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck_text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(["set num_threads=1", *init]) + "\n")

    # The timeout only guards against a hung simulator, so a timeout is a tool failure.
    try:
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout
        )
    except FileNotFoundError as err:
        raise ToolError(f"ngspice not found ({err})")
    except subprocess.TimeoutExpired:
        raise ToolError(f"ngspice timed out in {folder}")
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(output)
    error = re.search(error_line, output, re.M | re.I)
    if result.returncode != 0 or error:
        detail = error.group(0).strip() if error else f"exit {result.returncode}"
        raise BenchError(f"ngspice failed in {folder} ({detail})")
    return output


def read_figures(text, figures, where):
    """Each figure's values, where figures maps a name to the number of lines it must print."""
    values = {}
    for name, count in figures.items():
        found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
        if len(found) != count:
            raise BenchError(f"expected {count} {name} line(s) in {where}, found {len(found)}")
        parsed = []
        for value in found:
            try:
                number = float(value.strip())
            except ValueError:
                raise BenchError(f"unparsed {name} value '{value.strip()}' in {where}")
            if not math.isfinite(number):
                raise BenchError(f"{name} is {value.strip()} in {where}")
            parsed.append(number)
        values[name] = parsed
    return values


def run_deck(folder, deck_text, cell_text, figures, vdd="1.8", init=(), timeout=300):
    """Runs a bench deck on cell_text at tt and 27 C as signoff would, and returns each figure's values."""
    title, body = deck_text.split("\n", 1)
    header = f".lib {model_library()} tt\n.temp 27\n.param vdd={vdd}\n"
    output = run_ngspice(folder, title + "\n" + header + cell_text + body, init, timeout)
    return read_figures(output, figures, folder)
