#!/usr/bin/env python3
"""Merges the parallel MOS fingers of a flat extracted netlist into one kit instance each.

Magic's extraction gives every finger its own instance of the kit's subcircuit, and ngspice expands each
instance with all of the model's bins, so loading the block's 314 fingers costs about 2 s of every run.
Fingers of one model, W and L between the same four nets (drain and source in either order) become one
instance with m = mult = the count. m multiplies the device in ngspice; the kit divides each instance's
threshold mismatch by sqrt(l w mult), so one draw for the merged instance has the spread of the mean of
the fingers' draws. The drain and source areas and perimeters are the fingers' means, taken after each
finger is turned to the group's order, so m times them gives the fingers' sum. Every other line is kept
as it is, the capacitances too.

    merge_parallel.py build/extracted/bias.spice build/bias/bias_merged.spice
"""

import argparse
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
SIDES = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
AVERAGED = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text, where):
    try:
        result = float(text)
    except ValueError:
        raise NetlistError(f"{where}: '{text}' is not a number") from None
    if result != result or result in (float("inf"), float("-inf")):
        raise NetlistError(f"{where}: '{text}' is not a finite number")
    return result


def parse_mos(words, where):
    """(name, d, g, s, b, model, {param: text}) of a kit MOS instance."""
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6:
        raise NetlistError(f"{where}: a kit transistor needs four nets and a model, found '{' '.join(words)}'")
    params = {}
    for word in words[len(positional):]:
        if "=" not in word:
            raise NetlistError(f"{where}: a net after the parameters in '{' '.join(words)}'")
        key, _, text = word.partition("=")
        key = key.lower()
        if not text or key in params:
            raise NetlistError(f"{where}: parameter '{word}' is empty or repeated")
        params[key] = text
    for key in ("m", "mult", "nf"):
        if key in params and number(params[key], where) != 1:
            raise NetlistError(f"{where}: {key}={params[key]}; only single fingers are merged")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: the transistor has no {key}")
        if not number(params[key], where) > 0:
            raise NetlistError(f"{where}: {key}={params[key]} is not positive")
    name, d, g, s, b, model = positional
    return name, d, g, s, b, model, params


def merge(text):
    """The merged netlist and (fingers, instances)."""
    lines = text.splitlines()
    for number_, raw in enumerate(lines, 1):
        if raw.strip().startswith("+"):
            raise NetlistError(f"line {number_}: continuation lines are not read")
    out, groups, order = [], {}, []
    inside, ended, fingers = False, False, 0
    for number_, raw in enumerate(lines, 1):
        where = f"line {number_}"
        line = raw.strip()
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if inside or ended:
                raise NetlistError(f"{where}: a second .subckt; the netlist must be one flat cell")
            inside = True
        elif keyword == ".ends":
            if not inside:
                raise NetlistError(f"{where}: .ends before .subckt")
            inside, ended = False, True
            for key in order:
                out.append(merged_line(groups[key]))
        elif keyword.startswith("x") and len(words) > 1 and any(MOS.fullmatch(word) for word in words):
            if not inside:
                raise NetlistError(f"{where}: a transistor outside the subcircuit")
            name, d, g, s, b, model, params = parse_mos(words, where)
            # the group's order of drain and source is its first finger's
            key = (model.lower(), g, b, frozenset((d, s)), number(params["w"], where), number(params["l"], where),
                   tuple(sorted((k, v) for k, v in params.items() if k not in AVERAGED + ("w", "l", "m", "mult"))))
            if key not in groups:
                groups[key] = {"name": name, "d": d, "g": g, "s": s, "b": b, "model": model, "params": params, "sums": {}, "count": 0}
                order.append(key)
            group = groups[key]
            turned = d != group["d"]
            for side in AVERAGED:
                own = SIDES[side] if turned else side
                present = own in params
                if group["count"] and present != (side in group["sums"]):
                    raise NetlistError(f"{where}: {name} and the first finger of its group, {group['name']}, differ in having {own}")
                if present:
                    group["sums"][side] = group["sums"].get(side, 0.0) + number(params[own], where)
            group["count"] += 1
            fingers += 1
            continue
        elif words and not inside and not line.startswith("*"):
            raise NetlistError(f"{where}: '{words[0]}' outside the subcircuit")
        out.append(raw)
    if not ended:
        raise NetlistError("no complete .subckt")
    if not fingers:
        raise NetlistError("no kit transistor in the netlist")
    header = f"* generated by extract/merge_parallel.py: {fingers} fingers merged into {len(order)} instances"
    return "\n".join([header] + out) + "\n", (fingers, len(order))


def merged_line(group):
    count = group["count"]
    params = dict(group["params"])
    for side, total in group["sums"].items():
        params[side] = f"{total / count:.6g}"
    params.pop("m", None)
    params.pop("mult", None)
    words = [group["name"], group["d"], group["g"], group["s"], group["b"], group["model"]]
    words += [f"{key}={value}" for key, value in params.items()]
    words += [f"mult={count}", f"m={count}"]
    return " ".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="flat netlist of one cell, as signoff extract writes it")
    parser.add_argument("out", help="the merged netlist")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as err:
        print(f"merge_parallel: cannot read {args.netlist}: {err}", file=sys.stderr)
        return 1
    try:
        merged, (fingers, instances) = merge(text)
    except NetlistError as err:
        print(f"merge_parallel: {args.netlist}: {err}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(merged)
    print(f"merge_parallel: {fingers} fingers into {instances} instances, {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
