"""ngspice runs and the SPICE text of a sized design, one kit device a finger, for the sizing's own checks."""

import math
import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# a guard against a hung simulator only; a run that hits it has failed
RUN_GUARD_S = 600


class RunError(Exception):
    pass


def kit_library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RunError("PDK_ROOT is not set")
    library = os.path.join(pdk, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(library):
        raise RunError(f"no model library at {library}")
    return library


def fingers(name, device, drain, gate, source, bulk):
    """One instance a finger; a finger of several series segments is a chain from source to drain."""
    model = f"sky130_fd_pr__{device.dev}"
    lines = []
    for k in range(1, device.fingers + 1):
        nodes = [source] + [f"{name}_{k}_{j}" for j in range(1, device.series)] + [drain]
        for j in range(device.series):
            label = f"{k}" if device.series == 1 else f"{k}_{j + 1}"
            lines.append(f"X{name}_{label} {nodes[j + 1]} {gate} {nodes[j]} {bulk} {model} W={device.w:g} L={device.l:g}")
    return lines


def core_lines(design, resistor_low="0"):
    """M1, M2, M2c, R and the PMOS pair M3/M4 with their cascodes; vcas (and vpc) come from outside."""
    d = design.devices
    lines = fingers("M1", d["M1"], "nbias", "nbias", "0", "0")
    lines += fingers("M2", d["M2"], "d2", "nbias", "s2", "0")
    if design.cascodes == "plain":
        lines.append("Vshort pbias d2 0")
    else:
        lines += fingers("M2c", d["M2c"], "pbias", "vcas", "d2", "0")
    lines.append(f"XR s2 {resistor_low} 0 sky130_fd_pr__res_xhigh_po w={design.r_width:g} l={design.r_length:g}")
    if design.cascodes == "np":
        lines += fingers("M3", d["M3"], "p3", "pbias", "vdd", "vdd")
        lines += fingers("M3c", d["M3c"], "nbias", "vpc", "p3", "vdd")
        lines += fingers("M4", d["M4"], "p4", "pbias", "vdd", "vdd")
        lines += fingers("M4c", d["M4c"], "pbias", "vpc", "p4", "vdd")
    else:
        lines += fingers("M3", d["M3"], "nbias", "pbias", "vdd", "vdd")
        lines += fingers("M4", d["M4"], "pbias", "pbias", "vdd", "vdd")
    return lines


def block_lines(design):
    """The whole block with its outputs on out1 to out4."""
    d, s = design.devices, design.sink
    lines = core_lines(design)
    if design.cascodes == "np":
        lines += fingers("M5", d["M5"], "p5", "pbias", "vdd", "vdd")
        lines += fingers("M5c", d["M5c"], "iref", "vpc", "p5", "vdd")
        lines += fingers("M6", d["M6"], "p6", "pbias", "vdd", "vdd")
        lines += fingers("M6c", d["M6c"], "vcas", "vpc", "p6", "vdd")
        lines += fingers("Mpb", d["Mpb"], "vpc", "vpc", "vdd", "vdd")
        lines += fingers("Mnb", d["Mnb"], "vpc", "nbias", "0", "0")
        lines += fingers("MSU4", d["MSU4"], "vpc", "x", "0", "0")
    else:
        lines += fingers("M5", d["M5"], "iref", "pbias", "vdd", "vdd")
        lines += fingers("M6", d["M6"], "vcas", "pbias", "vdd", "vdd")
    lines += fingers("MSU1", d["MSU1"], "x", "0", "vdd", "vdd")
    lines += fingers("MSU2", d["MSU2"], "x", "nbias", "0", "0")
    lines += fingers("MSU3", d["MSU3"], "pbias", "x", "0", "0")
    lines += fingers("SM1", s["M1"], "dr0", "iref", "0", "0")
    lines += fingers("SM3", s["M3"], "iref", "vcas", "dr0", "0")
    lines += fingers("SMWS", s["MWS"], "vcas", "vcas", "0", "0")
    for k in range(1, 5):
        lines += fingers(f"SM2_{k}", s["M2"], f"dr{k}", "iref", "0", "0")
        lines += fingers(f"SM4_{k}", s["M4"], f"out{k}", "vcas", f"dr{k}", "0")
    return lines


def run(folder, deck):
    """Runs one deck in a fresh folder with one thread and returns ngspice's output."""
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    # ng_nomodcheck as in signoff's runs: MSU1's model bin has a negative Pclm at -40 C, which the
    # model check would stop on
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=RUN_GUARD_S
        )
    except FileNotFoundError as err:
        raise RunError(f"ngspice not found ({err})")
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice did not finish in {folder}")
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.M | re.I):
        raise RunError(f"ngspice failed in {folder}, see run.log")
    return output


def figures(output, names):
    """Each `name = number` line that a deck printed, exactly once each, as floats."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.M)
        if len(found) != 1:
            raise RunError(f"expected one '{name} =' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise RunError(f"unparsed {name} value '{found[0]}'")
        if not math.isfinite(value):
            raise RunError(f"{name} is {found[0]}")
        values[name] = value
    return values
