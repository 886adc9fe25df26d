#!/usr/bin/env python3
"""Typical res_xhigh_po and cap_mim_m3_1 values, read from the sky130 models that ngspice loads at tt."""

import math
import os
import re
import sys
from collections import namedtuple

COMBINED = "sky130A/libs.tech/combined"
REFERENCE = "sky130A/libs.ref/sky130_fd_pr/spice"
LEGACY = "sky130A/libs.tech/ngspice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

Value = namedtuple("Value", "name value path line")


class KitError(Exception):
    """A kit file or value is missing or does not read as expected."""


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise KitError("PDK_ROOT is not set")
    return pdk


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as err:
        raise KitError(f"cannot read {path} ({err.strerror})")


def strip_comment(text):
    return text.split(";", 1)[0].strip()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise KitError(f"unparsed number '{text}' at {where}")
    if not math.isfinite(value):
        raise KitError(f"{text} at {where}")
    return value


def where(path, line):
    return f"{path}:{line}"


# tt section of the combined library

def tt_section(pdk):
    path = os.path.join(pdk, COMBINED, "sky130.lib.spice")
    lines = read_lines(path)
    start = end = None
    for index, text in enumerate(lines, 1):
        if re.match(r"^\.lib\s+tt\s*$", text, re.I):
            start = index
        elif start and re.match(r"^\.endl\s+tt\s*$", text, re.I):
            end = index
            break
    if not (start and end):
        raise KitError(f"no .lib tt section in {path}")

    params = {}
    includes = []
    for index in range(start, end - 1):
        text = strip_comment(lines[index])
        found = re.match(rf"^\.param\s+(\w+)\s*=\s*({NUMBER})$", text, re.I)
        if found:
            params[found.group(1).lower()] = number(found.group(2), where(path, index + 1))
        found = re.match(r"^\.include\s+\"?([^\"\s]+)\"?$", text, re.I)
        if found:
            includes.append(os.path.normpath(os.path.join(os.path.dirname(path), found.group(1))))
    for name in ["corner_factor", "mc_pr_switch", "mc_mm_switch"]:
        if name not in params:
            raise KitError(f"the tt section of {path} sets no {name}")

    # The statistical terms are dropped below, which holds only with both switches off.
    if params["mc_pr_switch"] != 0 or params["mc_mm_switch"] != 0:
        raise KitError(f"the tt section of {path} switches on process or mismatch variation")
    return {"path": path, "lines": (start, end), "params": params, "includes": includes}


def includes_of(path):
    found = []
    for text in read_lines(path):
        match = re.match(r"^\.include\s+\"?([^\"\s]+)\"?", strip_comment(text), re.I)
        if match:
            found.append(os.path.normpath(os.path.join(os.path.dirname(path), match.group(1))))
    return found


def require_included(path, includes, by):
    if os.path.normpath(path) not in includes:
        raise KitError(f"{path} is not included by {by}, so its values are not the ones ngspice uses")


# parameters

def corner_param(path, name, tt):
    """A .param of the corner files: {typical + corner_factor * shift}, then a term off at tt."""
    hits = []
    for index, text in enumerate(read_lines(path), 1):
        found = re.match(rf"^\.param\s+{name}\s*=\s*(.*)$", text.strip(), re.I)
        if found:
            hits.append((index, found.group(1).strip()))
    if len(hits) != 1:
        raise KitError(f"expected one .param {name} in {path}, found {len(hits)}")
    index, expression = hits[0]
    found = re.match(rf"^\{{({NUMBER})\+corner_factor\*({NUMBER})\}}\s*(.*)$", expression.replace(" ", ""))
    if not found:
        raise KitError(f"unparsed {name} '{expression}' at {where(path, index)}")
    rest = found.group(3)
    if rest and not rest.lower().startswith("+process_mc_factor*mc_pr_switch*"):
        raise KitError(f"unexpected term '{rest}' in {name} at {where(path, index)}")
    typical = number(found.group(1), where(path, index))
    shift = number(found.group(2), where(path, index))
    return Value(name, typical + tt["params"]["corner_factor"] * shift, path, index)


def plain_param(path, name):
    """A plain number in a .param block, such as '+ camimc = 2.00e-15 ; unit'."""
    hits = []
    for index, text in enumerate(read_lines(path), 1):
        found = re.match(rf"^(?:\+|\.param)\s*{name}\s*=\s*(.*)$", strip_comment(text), re.I)
        if found:
            hits.append((index, found.group(1).strip()))
    if len(hits) != 1:
        raise KitError(f"expected one {name} in {path}, found {len(hits)}")
    index, text = hits[0]
    return Value(name, number(text, where(path, index)), path, index)


def subckt(path, name):
    """Parameters (name to expression and line) and instance lines of one .subckt."""
    lines = read_lines(path)
    start = None
    for index, text in enumerate(lines, 1):
        if re.match(rf"^\.subckt\s+{name}\s", text, re.I):
            if start:
                raise KitError(f"{name} is defined twice in {path}")
            start = index
    if not start:
        raise KitError(f"no .subckt {name} in {path}")

    params = {}
    instances = []
    for index in range(start, len(lines)):
        text = strip_comment(lines[index])
        if re.match(r"^\.ends\b", text, re.I):
            return {"path": path, "params": params, "instances": instances}
        if re.match(r"^(\+|\.param\b)", text, re.I):
            body = re.sub(r"^(\+|\.param)", "", text, flags=re.I)
            for key, expression in re.findall(r"(\w+)\s*=\s*(\{[^{}]*\}|\S+)", body):
                key = key.lower()
                if key in params:
                    raise KitError(f"{key} is set twice in {name} in {path}")
                params[key] = (expression.replace(" ", ""), index + 1)
        elif text and not text.startswith("*") and not text.startswith("."):
            instances.append((text, index + 1))
    raise KitError(f".subckt {name} in {path} has no .ends")


def formula(block, key, pattern, subckt_name):
    """Matches one model expression against the shape that the hand formula assumes."""
    if key not in block["params"]:
        raise KitError(f"{subckt_name} in {block['path']} sets no {key}")
    expression, line = block["params"][key]
    found = re.match(pattern, expression, re.I)
    if not found:
        raise KitError(
            f"{key} = {expression} at {where(block['path'], line)} is not the formula that the hand "
            "value assumes; the hand formula must be worked again"
        )
    return found, line


# res_xhigh_po

def resistor_values(pdk=None):
    pdk = pdk or kit_root()
    tt = tt_section(pdk)
    continuous = os.path.join(pdk, COMBINED, "continuous")
    resistor_parameters = os.path.join(continuous, "parameters_res_nom.spice")
    fet_parameters = os.path.join(continuous, "parameters_fet_tt.spice")
    models = os.path.join(continuous, "models_resistors.spice")
    rescap = os.path.join(pdk, COMBINED, "rescap", "res_typical__cap_typical.spice")
    wrappers = os.path.join(pdk, COMBINED, "rescap", "sky130_fd_pr__model__res.model.spice")
    for path in [resistor_parameters, fet_parameters, models, rescap]:
        require_included(path, tt["includes"], f"the tt section of {tt['path']}")
    require_included(wrappers, includes_of(rescap), rescap)

    values = {
        "sheet": corner_param(resistor_parameters, "sw_sky130_fd_pr__res_xhigh_po_rs", tt),
        "head_scale": corner_param(resistor_parameters, "sw_poly_head_res", tt),
        "polycd": corner_param(fet_parameters, "sw_polycd", tt),
    }

    # model shape, each constant with its line
    name = "sky130_fd_pr__res_xhigh_po"
    block = subckt(models, name)
    n = f"({NUMBER})"
    found, line = formula(block, "leff", rf"^\{{l-{n}\}}$", name)
    values["length_offset"] = Value("leff = l - dl", float(found.group(1)), models, line)
    found, line = formula(block, "weff", rf"^\{{w-{n}\+2\*sw_polycd\}}$", name)
    values["width_offset"] = Value("weff = w - dw + 2 polycd", float(found.group(1)), models, line)
    found, line = formula(block, "rhead0", rf"^\{{{n}/\(weff-{n}\*max\({n}-w,0\)\+{n}\)\}}$", name)
    values["head"] = Value("rhead0 numerator (ohm um)", float(found.group(1)), models, line)
    values["crowding"] = Value("crowding slope", float(found.group(2)), models, line)
    values["crowding_width"] = Value("crowding below width (um)", float(found.group(3)), models, line)
    values["head_width"] = Value("rhead0 width offset (um)", float(found.group(4)), models, line)
    found, line = formula(
        block, "rbody0",
        rf"^\{{sw_sky130_fd_pr__res_xhigh_po_rs\*leff/\(weff-{n}\*max\({n}-w,0\)\)\}}$", name,
    )
    if (float(found.group(1)), float(found.group(2))) != (values["crowding"].value, values["crowding_width"].value):
        raise KitError(f"rbody0 and rhead0 at {where(models, line)} use different crowding terms")
    formula(block, "rhead", r"^\{rhead0\*sw_poly_head_res\*\(1\+[^{}]*mc_mm_switch[^{}]*\)\}$", name)
    formula(block, "rbody", r"^\{rbody0\*\(1\+[^{}]*mc_mm_switch[^{}]*\)\}$", name)

    # one body between the heads
    heads = [line for text, line in block["instances"]
             if re.match(r"^r\w*\s+\S+\s+\S+\s+reshead\s+r\s*=\s*\{rhead\}$", text, re.I)]
    bodies = [line for text, line in block["instances"]
              if re.match(r"^r\w*\s+\S+\s+\S+\s+resbody\s+r\s*=\s*\{rbody\*", text, re.I)]
    if len(bodies) != 1 or not heads:
        raise KitError(f"{name} in {models} has {len(bodies)} bodies and {len(heads)} heads, not one and some")
    values["ends"] = Value("rhead instances", len(heads), models, heads[0])

    # kit widths from the fixed-width wrappers
    widths = {}
    lines = read_lines(wrappers)
    for index, text in enumerate(lines, 1):
        found = re.match(rf"^x\w*\s+\S+\s+\S+\s+\S+\s+{name}\s+l=l\s+w=({NUMBER})\b", text.strip(), re.I)
        header = re.match(rf"^\.subckt\s+({name}_\w+)\s", lines[index - 2].strip(), re.I) if index > 1 else None
        if found and header:
            widths[header.group(1).lower()] = Value(header.group(1), float(found.group(1)), wrappers, index)
    if not widths:
        raise KitError(f"no {name}_<width> wrappers in {wrappers}")
    values["widths"] = widths
    return values


def effective_width(values, width):
    crowding = values["crowding"].value * max(values["crowding_width"].value - width, 0)
    return width - values["width_offset"].value + 2 * values["polycd"].value - crowding


def head_ohm(values, width):
    return values["head_scale"].value * values["head"].value / (
        effective_width(values, width) + values["head_width"].value
    )


def segment_ohm(values, width, length):
    """One kit resistor at tt and the models' 25 C, at small bias (no voltage terms)."""
    body = values["sheet"].value * (length - values["length_offset"].value) / effective_width(values, width)
    return body + values["ends"].value * head_ohm(values, width)


def width_model(values, width):
    for model, entry in values["widths"].items():
        if abs(entry.value - width) < 1e-6:
            return model
    raise KitError(f"{width} um is not a kit width of res_xhigh_po ({kit_widths(values)} um)")


def kit_widths(values):
    return ", ".join(f"{entry.value:g}" for entry in sorted(values["widths"].values(), key=lambda e: e.value))


# older library

def legacy_resistor_values(pdk=None):
    """rsheet and rcon of the __base model, which only the older ngspice library loads."""
    pdk = pdk or kit_root()
    base = os.path.join(pdk, REFERENCE, "sky130_fd_pr__res_xhigh_po__base.model.spice")
    typical = os.path.join(pdk, LEGACY, "r+c", "res_typical__cap_typical__lin.spice")
    name = "sky130_fd_pr__res_xhigh_po__base"
    block = subckt(base, name)
    n = f"({NUMBER})"
    found, line = formula(block, "rsheet", rf"^{n}$", name)
    sheet = Value("rsheet", float(found.group(1)), base, line)
    found, line = formula(block, "rcon", rf"^\{{{n}/\(w\*w\){n}/w{n}\}}$", name)
    contact = [Value(f"rcon term {order}", float(found.group(index)), base, line)
               for index, order in [(1, "1/w^2"), (2, "1/w"), (3, "const")]]
    formula(block, "rbody", r"^\{\(l\*rsheet\+rbody_var\)\*\(1\+res_match\)/w\}$", name)
    variation = plain_param(typical, "sky130_fd_pr__res_high_po__var_mult")
    if variation.value != 0:
        raise KitError(f"{variation.name} is not 0 at {where(typical, variation.line)}")
    return {"sheet": sheet, "contact": contact, "variation": variation}


def legacy_segment_ohm(values, width, length):
    a, b, c = (term.value for term in values["contact"])
    return values["sheet"].value * length / width + a / width ** 2 + b / width + c


# cap_mim_m3_1

def capacitor_values(pdk=None):
    pdk = pdk or kit_root()
    tt = tt_section(pdk)
    lin = os.path.join(pdk, COMBINED, "rescap", "res_typical__cap_typical__lin.spice")
    cap_parameters = os.path.join(pdk, COMBINED, "continuous", "parameters_cap_nom.spice")
    models = os.path.join(pdk, COMBINED, "continuous", "models_capacitors.spice")
    for path in [lin, cap_parameters, models]:
        require_included(path, tt["includes"], f"the tt section of {tt['path']}")

    values = {
        "area": plain_param(lin, "camimc"),
        "perimeter": plain_param(lin, "cpmimc"),
        "model_area": corner_param(cap_parameters, "sw_cap_mim_ca", tt),
        "model_edge": corner_param(cap_parameters, "sw_cap_mim_dw", tt),
    }

    # the model ngspice runs: area only, on sides grown by dw
    name = "sky130_fd_pr__cap_mim_m3_1"
    block = subckt(models, name)
    formula(block, "wc", r"^\{w\+sw_cap_mim_dw\*1e6\}$", name)
    formula(block, "lc", r"^\{l\+sw_cap_mim_dw\*1e6\}$", name)
    formula(block, "carea", r"^\{sw_cap_mim_ca\*wc\*lc\*\(1\+[^{}]*mc_mm_switch[^{}]*\)\}$", name)
    plates = [line for text, line in block["instances"] if re.match(r"^c\w*\s+\S+\s+\S+\s+c\s*=\s*\{carea\}$", text, re.I)]
    if len(plates) != 1:
        raise KitError(f"{name} in {models} has {len(plates)} capacitors on carea, not one")
    values["plates"] = Value("carea instance", 1, models, plates[0])
    return values


def unit_hand_ff(values, width, length):
    farad = values["area"].value * width * length + 2 * values["perimeter"].value * (width + length)
    return farad * 1e15


def unit_model_ff(values, width, length):
    grow = values["model_edge"].value * 1e6
    return values["model_area"].value * (width + grow) * (length + grow) * 1e15


# command

def show(value, pdk, unit=""):
    path = os.path.relpath(value.path, pdk)
    print(f"  {value.name:40} {value.value:<12g} {unit:10} {path}:{value.line}")


def main():
    try:
        pdk = kit_root()
        resistor = resistor_values(pdk)
        capacitor = capacitor_values(pdk)
        legacy = legacy_resistor_values(pdk)
        tt = tt_section(pdk)
    except KitError as err:
        print(f"kit_passives: {err}", file=sys.stderr)
        return 1

    print(f"PDK_ROOT {pdk}, .lib tt at {os.path.relpath(tt['path'], pdk)} lines {tt['lines'][0]}-{tt['lines'][1]}")
    print("\nres_xhigh_po, as ngspice runs it at tt")
    show(resistor["sheet"], pdk, "ohm/sq")
    show(resistor["head_scale"], pdk)
    show(resistor["polycd"], pdk)
    show(resistor["length_offset"], pdk, "um")
    show(resistor["width_offset"], pdk, "um")
    for key in ["crowding", "crowding_width", "head", "head_width"]:
        show(resistor[key], pdk)
    show(resistor["ends"], pdk)
    print(f"  R = rs (L - {resistor['length_offset'].value:g}) / weff' + {resistor['ends'].value} x "
          f"{resistor['head_scale'].value:g} x {resistor['head'].value:g} / (weff' + {resistor['head_width'].value:g})")
    print(f"  weff' = W - {resistor['width_offset'].value:g} + 2 x {resistor['polycd'].value:g} - "
          f"{resistor['crowding'].value:g} max({resistor['crowding_width'].value:g} - W, 0)")
    print(f"\n  {'model':32} {'W um':>6} {'weff um':>8} {'head ohm':>9} {'ohm/sq':>8}")
    for model, entry in sorted(resistor["widths"].items(), key=lambda item: item[1].value):
        width = entry.value
        effective = effective_width(resistor, width)
        per_square = resistor["sheet"].value * width / effective
        print(f"  {model:32} {width:6.2f} {effective:8.4f} {head_ohm(resistor, width):9.2f} {per_square:8.1f}")

    print("\nres_xhigh_po __base model of the older library (for comparison, not loaded by the combined .lib tt)")
    show(legacy["sheet"], pdk, "ohm/sq")
    for term in legacy["contact"]:
        show(term, pdk, "ohm")
    show(legacy["variation"], pdk)
    print("  R = rsheet L / W + rcon(W), rcon once for both ends")

    print("\ncap_mim_m3_1")
    show(capacitor["area"], pdk, "F/um2")
    show(capacitor["perimeter"], pdk, "F/um")
    show(capacitor["model_area"], pdk, "F/um2")
    show(capacitor["model_edge"], pdk, "m")
    show(capacitor["plates"], pdk)
    print("  hand:   C = camimc W L + 2 cpmimc (W + L)")
    print("  ngspice: C = sw_cap_mim_ca (W + dw) (L + dw)")
    for side in [5, 11, 20]:
        hand = unit_hand_ff(capacitor, side, side)
        model = unit_model_ff(capacitor, side, side)
        print(f"  {side} um x {side} um: hand {hand:.2f} fF, model {model:.2f} fF ({100 * (model / hand - 1):+.2f} %)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
