#!/usr/bin/env python3
"""mismatch bench: each sink of the bias block over the reference current of the PMOS fingers on iref."""

import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CELL = "bias"
REFERENCE_NET = "iref"
SOURCE_NET = "xdut.s2"
RAIL_MARGIN_V = 0.3
PORTS = {"vdd": "vdd", "vss": "0", "out1": "out1", "out2": "out2", "out3": "out3", "out4": "out4"}
OUTPUTS = 4
HOLD_V = 0.9
WIDTH_TOLERANCE = 0.01
MAX_DEPTH = 20
SWEEP_STEPS_MV = [20, 10, 50]

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BenchError(Exception):
    pass


class Attempt(Exception):
    """One sweep that did not reach the operating point."""


@dataclass
class Finger:
    kind: str
    drain: str
    source: str
    width_um: float
    multiplier: int
    probe: str
    name: str


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# netlist reading

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r";|\s\$", line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise BenchError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line).lower() for line in lines]


def read_netlist(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as err:
        raise BenchError(f"cannot read the netlist {path} ({err.strerror})")
    except UnicodeDecodeError:
        raise BenchError(f"the netlist {path} is not text")

    subckts = {}
    models = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"nested .subckt {tokens[1:2]} inside {current} in {path}")
            if len(tokens) < 2:
                raise BenchError(f"a .subckt line without a name in {path}")
            current = tokens[1]
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            subckts[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(f".ends without .subckt in {path}")
            current = None
        elif keyword == ".model":
            if len(tokens) < 3:
                raise BenchError(f"unparsed line '{line}' in {path}")
            models[tokens[1]] = tokens[2]
        elif current is not None:
            subckts[current][1].append(tokens)
    if current is not None:
        raise BenchError(f".subckt {current} has no .ends in {path}")
    return subckts, models


def split_element(tokens):
    positional = [token for token in tokens if "=" not in token]
    params = dict(token.split("=", 1) for token in tokens if "=" in token)
    return positional, params


def kind_of(model, models):
    model_type = models.get(model, "")
    if model_type.startswith("pmos") or "pfet" in model or model.startswith("pshort"):
        return "p"
    if model_type.startswith("nmos") or "nfet" in model or model.startswith("nshort"):
        return "n"
    return None


def width_of(params, where):
    if "w" not in params:
        raise BenchError(f"{where} has no W")
    try:
        width = number(params["w"])
        multiplier = number(params.get("m", "1"))
    except ValueError as err:
        raise BenchError(f"{where} has W or m '{err}', not a number")

    # the kit scales W to micrometres; a value in metres comes from a netlist without that scale
    if width < 1e-3:
        width *= 1e6
    if width <= 0 or multiplier <= 0 or multiplier != int(multiplier):
        raise BenchError(f"{where} has W {width} um and m {multiplier}")
    return width, int(multiplier)


def transistors(subckts, models):
    if CELL not in subckts:
        raise BenchError(f"no .subckt {CELL} in the netlist")
    found = []

    def walk(cell, path, nets, depth):
        if depth > MAX_DEPTH:
            raise BenchError(f"the hierarchy under {CELL} is deeper than {MAX_DEPTH} (a loop?)")
        ports, body = subckts[cell]

        def net(local):
            if local in nets:
                return nets[local]
            if local == "0" or not path:
                return local
            return "/".join(path) + "/" + local

        for tokens in body:
            name = tokens[0]
            where = f"{'.'.join(path + [name])} in {cell}"
            if name.startswith("."):
                if name == ".param":
                    continue
                raise BenchError(f"unparsed line '{' '.join(tokens)}' in {cell}")
            positional, params = split_element(tokens)

            if name.startswith("x"):
                if len(positional) < 2:
                    raise BenchError(f"unparsed instance '{' '.join(tokens)}' in {cell}")
                child, nodes = positional[-1], positional[1:-1]
                if child in subckts:
                    child_ports = subckts[child][0]
                    if len(nodes) != len(child_ports):
                        raise BenchError(
                            f"{where} has {len(nodes)} nodes, {child} has {len(child_ports)} ports"
                        )
                    walk(child, path + [name], dict(zip(child_ports, map(net, nodes))), depth + 1)
                    continue
                if not child.startswith("sky130_fd_pr__"):
                    raise BenchError(f"{where} is an instance of {child}, which is neither in the netlist nor the kit")
                kind = kind_of(child, models)
                if kind is None:
                    continue

                # the kit wraps each transistor in a subcircuit around one BSIM device, m<subcircuit>
                probe = "@m." + ".".join(["xdut"] + path + [name, "m" + child]) + "[id]"
            elif name.startswith("m"):
                if len(positional) < 6:
                    raise BenchError(f"unparsed transistor '{' '.join(tokens)}' in {cell}")
                child, nodes = positional[5], positional[1:5]
                kind = kind_of(child, models)
                if kind is None:
                    raise BenchError(f"{where} uses model {child}, which is neither NMOS nor PMOS")
                probe = "@m." + ".".join(["xdut"] + path + [name]) + "[id]"
            else:
                continue

            if len(nodes) < 4:
                raise BenchError(f"{where} has {len(nodes)} nodes, a transistor has 4")
            width, multiplier = width_of(params, where)
            found.append(Finger(kind, net(nodes[0]), net(nodes[2]), width, multiplier, probe, where))

    ports = subckts[CELL][0]
    walk(CELL, [], {port: port for port in ports}, 0)
    return found


def on_reference(net):
    return net == REFERENCE_NET or net.startswith(REFERENCE_NET + "__")


def reference_fingers(fingers):
    """PMOS fingers with one diffusion on iref, and how many NMOS ones were left out."""
    reference = []
    nmos = 0
    for finger in fingers:

        # extraction lists the two diffusions in either order, and a dummy has both on one net
        if on_reference(finger.drain) == on_reference(finger.source):
            continue
        if finger.kind == "p":
            reference.append(finger)
        else:
            nmos += 1
    return reference, nmos


# sizing

def device_width(devices, name, path):
    device = devices.get(name)
    if not isinstance(device, dict):
        raise BenchError(f"{path} has no [device.{name}] or [sink.{name}]")
    width, fingers = device.get("w_um"), device.get("fingers")
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not width > 0:
        raise BenchError(f"{path} gives {name} w_um {width!r}, not a positive number")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise BenchError(f"{path} gives {name} fingers {fingers!r}, not a positive whole number")
    return width * fingers


def sizing():
    path = os.environ.get("TONMIR_BIAS_SIZING") or os.path.join(ROOT, "sizing", "bias.toml")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as err:
        raise BenchError(f"cannot read the sizing {path} ({err.strerror})")
    except tomllib.TOMLDecodeError as err:
        raise BenchError(f"the sizing {path} is not TOML ({err})")
    devices = data.get("device", {})
    sink = data.get("sink", {})

    # with cascodes, the drain on iref is M5c's
    reference = "M5c" if "M5c" in devices else "M5"
    width = device_width(devices, reference, path)
    ratio = device_width(sink, "M2", path) / device_width(sink, "M1", path)
    design_ua = data.get("design", {}).get("iref_ua")
    if isinstance(design_ua, bool) or not isinstance(design_ua, (int, float)) or not design_ua > 0:
        raise BenchError(f"{path} gives [design] iref_ua {design_ua!r}, not a positive number")
    return reference, width, ratio, design_ua


# simulation

def environment():
    values = {}
    for key in ["HEADER", "NETLIST", "DIR", "VDD"]:
        value = os.environ.get(f"SIGNOFF_{key}")
        if not value:
            raise BenchError(f"SIGNOFF_{key} is not set")
        values[key] = value
    for key in ["HEADER", "NETLIST"]:
        values[key] = os.path.abspath(values[key])
    if not os.path.isfile(values["HEADER"]):
        raise BenchError(f"no header at {values['HEADER']}")
    if not os.path.isdir(values["DIR"]):
        raise BenchError(f"no run folder at {values['DIR']}")
    try:
        values["VDD"] = number(values["VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is '{values['VDD']}', not a number")
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    if not seed.isdigit():
        raise BenchError(f"SIGNOFF_SEED is '{seed}', not a whole number")
    values["SEED"] = int(seed)
    return values


def sweep_deck(env, ports, reference, step_mv):
    nodes = " ".join(PORTS[port] for port in ports)
    points = max(1, round(env["VDD"] * 1000 / step_mv))
    probes = [finger.probe for finger in reference]
    currents = [f"i(va{output})" for output in range(1, OUTPUTS + 1)]
    lines = [
        f"* {CELL} mismatch: sinks held at {HOLD_V} V, reference from {len(reference)} fingers on {REFERENCE_NET}",
        f".include {env['HEADER']}",
        f".include {env['NETLIST']}",
        f"VDD vdd 0 {env['VDD']}",
        f"VHOLD hold 0 {HOLD_V}",
    ]
    lines += [f"VA{output} hold out{output} 0" for output in range(1, OUTPUTS + 1)]
    # A dc point on the res_xhigh_po model's second root puts M2's source near 1e8 V (3 of 1500 dice
    # at seed 40637). The clamps shut that root out and carry about 1e-14 A at the running state.
    lines += [f"XDUT {nodes} {CELL}", f"DHIGH {SOURCE_NET} vdd clamp", f"DLOW 0 {SOURCE_NET} clamp", ".model clamp d is=1e-14"]
    lines += [".control", "save v(vdd) " + f"v({SOURCE_NET}) " + " ".join(probes + currents)]
    lines += [f"dc VDD 0 {env['VDD']!r} {env['VDD'] / points!r}", "let last = length(v(vdd)) - 1", "let supply = v(vdd)"]
    lines += [f"let finger{index} = {probe}" for index, probe in enumerate(probes, 1)]
    lines += [f"let sink{output} = {current}" for output, current in enumerate(currents, 1)]
    lines += [f"let source = v({SOURCE_NET})", "print supply[last]", "print source[last]"]
    lines += [f"print finger{index}[last]" for index in range(1, len(probes) + 1)]
    lines += [f"print sink{output}[last]" for output in range(1, OUTPUTS + 1)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(env, name, text, names):
    folder = env["DIR"]
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    # Signoff's own decks run with ngbehavior=hsa, in which a dc sweep solves every point from
    # scratch. We leave it out, so that each point of the sweep starts from the last.
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            f"set rndseed={env['SEED']}\n"
        )

    # the timeout only guards against a hung simulator; it fails the run like any other error
    log = os.path.join(folder, f"{name}.log")
    try:
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=1200
        )
    except FileNotFoundError as err:
        raise BenchError(f"ngspice not found ({err})")
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice timed out in {folder}")
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise Attempt(f"ngspice exited with {result.returncode}, see {log}")
    if re.search(r"^\s*error|aborted|not available|transient op", output, re.M | re.I):
        raise Attempt(f"ngspice reported an error, see {log}")

    printed = {}
    for key, value in re.findall(r"^(\S+) = (\S+)\s*$", output, re.M):
        printed.setdefault(key.lower(), []).append(value)
    values = {}
    for key in names:
        found = printed.get(key, [])
        if len(found) != 1:
            raise Attempt(f"expected one value of {key} in {log}, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise Attempt(f"unparsed value '{found[0]}' of {key} in {log}")
        if not math.isfinite(value):
            raise Attempt(f"{key} is {found[0]} in {log}")
        values[key] = value
    return values


def operating_point(env, ports, reference, design_ua, design_ratio):
    """The reference and sink currents at full VDD, reached by sweeping VDD up from 0 V."""
    names = ["supply[last]", "source[last]"] + [f"finger{index}[last]" for index in range(1, len(reference) + 1)]
    names += [f"sink{output}[last]" for output in range(1, OUTPUTS + 1)]
    misses = []
    for step_mv in SWEEP_STEPS_MV:
        try:
            values = simulate(env, f"mismatch_{step_mv}mv", sweep_deck(env, ports, reference, step_mv), names)
            if abs(values["supply[last]"] - env["VDD"]) > 1e-6:
                raise Attempt(f"the sweep ended at {values['supply[last]']} V, not {env['VDD']} V")
            if not -RAIL_MARGIN_V < values["source[last]"] < env["VDD"] + RAIL_MARGIN_V:
                raise Attempt(f"M2's source is at {values['source[last]']:.4g} V, outside the rails")

            # ngspice gives id of a conducting PMOS as positive, whichever diffusion it lists first
            reference_a = sum(values[f"finger{index}[last]"] for index in range(1, len(reference) + 1))
            currents = [values[f"sink{output}[last]"] for output in range(1, OUTPUTS + 1)]
            # The corners alone move the loop's current from 0.67 to 1.6 times its design value, and a
            # faulty sink may sit at half the reference, while the false solutions lie a decade away.
            if not design_ua / 3 < reference_a * 1e6 < 3 * design_ua:
                raise Attempt(
                    f"the reference is at {reference_a * 1e6:.4g} uA, outside a third to three times the design {design_ua:g} uA"
                )
            for output, current in enumerate(currents, 1):
                share = current / (reference_a * design_ratio)
                if not 0.2 < share < 5:
                    raise Attempt(f"sink {output} is at {share:.3g} times its share of the reference, outside 0.2 to 5")
            return reference_a, currents, step_mv
        except Attempt as miss:
            misses.append(f"{step_mv} mV steps: {miss}")
    raise BenchError("no sweep reached the operating point (" + "; ".join(misses) + ")")


def main():
    try:
        env = environment()
        reference_name, expected_um, design_ratio, design_ua = sizing()
        subckts, models = read_netlist(env["NETLIST"])
        fingers = transistors(subckts, models)

        ports = subckts[CELL][0]
        if sorted(ports) != sorted(PORTS):
            raise BenchError(f".subckt {CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")

        reference, nmos = reference_fingers(fingers)
        if not reference:
            raise BenchError(
                f"no PMOS finger has a diffusion on {REFERENCE_NET} ({nmos} NMOS left out), "
                f"so there is no reference current"
            )
        found_um = sum(finger.width_um * finger.multiplier for finger in reference)
        if abs(found_um - expected_um) > WIDTH_TOLERANCE * expected_um:
            raise BenchError(
                f"the PMOS fingers on {REFERENCE_NET} are {found_um:g} um wide in all, but "
                f"{reference_name} is {expected_um:g} um in the sizing ({len(reference)} fingers: "
                f"{', '.join(finger.name for finger in reference)})"
            )

        # An op from all nodes at zero lands on other solutions of the block on some samples. So we
        # sweep VDD up from 0 V, each point starting from the last. Where the zero-current branch
        # ends, ngspice falls back to gmin stepping, which can overflow in the kit's resistor model,
        # and another step size moves that search elsewhere.
        reference_a, currents, step_mv = operating_point(env, ports, reference, design_ua, design_ratio)
    except BenchError as err:
        print(f"mismatch: {err}", file=sys.stderr)
        return 1

    print(f"iref_ua = {reference_a * 1e6:.6f}")
    print(f"iref_fingers = {sum(finger.multiplier for finger in reference)}")
    print(f"sweep_step_mv = {step_mv}")
    for output, current in enumerate(currents, 1):
        print(f"ratio{output}_pct = {100 * current / (reference_a * design_ratio):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
