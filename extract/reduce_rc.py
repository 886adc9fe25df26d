#!/usr/bin/env python3
"""Reduces Magic's RC extraction of a block to the resistors that carry its voltage drops."""

import argparse
import heapq
import math
import sys
from collections import defaultdict

# Resistors up to this always stay. Above it, a resistor goes where the kept ones join its ends
# through at most SHARE of its value, so the resistance between them moves by at most that share.
KEEP_OHM = 1e3
SHARE = 0.01
SHORT_OHM = 0.0


class NetlistError(Exception):
    pass


def parse(text):
    """Lines of the subcircuit, split into resistors, capacitors and everything else, with the pins."""
    head, body, tail = [], [], []
    pins = None
    resistors, capacitors = [], []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            (head if pins is None else body).append(raw)
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if pins is not None:
                raise NetlistError(f"line {number}: a second .subckt")
            pins = set(words[2:])
            head.append(raw)
        elif keyword == ".ends":
            if pins is None:
                raise NetlistError(f"line {number}: .ends before .subckt")
            tail.append(raw)
        elif pins is None or tail:
            raise NetlistError(f"line {number}: an element outside the subcircuit")
        elif keyword[0] == "r":
            resistors.append((words[0], words[1], words[2], value(words, number)))
        elif keyword[0] == "c":
            capacitors.append((words[0], words[1], words[2], value(words, number)))
        elif keyword[0] == "x":
            body.append(raw)
        elif line.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        else:
            raise NetlistError(f"line {number}: an element this reduction does not know: {words[0]}")
    if pins is None or not tail:
        raise NetlistError("no complete .subckt")
    return head, body, tail, pins, resistors, capacitors


def value(words, number):
    if len(words) != 4:
        raise NetlistError(f"line {number}: {words[0]} needs two nodes and a value")
    try:
        result = float(words[3])
    except ValueError:
        raise NetlistError(f"line {number}: {words[0]} has no numeric value ({words[3]})")
    if not math.isfinite(result) or result <= 0:
        raise NetlistError(f"line {number}: {words[0]} has the value {words[3]}")
    return result


def device_nodes(body):
    nodes = set()
    for raw in body:
        words = raw.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        # nodes run up to the model, the word before the first parameter
        params = [i for i, word in enumerate(words) if "=" in word]
        model = params[0] - 1 if params else len(words) - 1
        nodes.update(words[1:model])
    return nodes


def shortest(adjacent, start, goal, limit):
    """Resistance of the least-resistance path from start to goal, or None if it is over limit."""
    best = {start: 0.0}
    heap = [(0.0, start)]
    while heap:
        distance, node = heapq.heappop(heap)
        if node == goal:
            return distance
        if distance > best.get(node, math.inf):
            continue
        for other, ohm in adjacent[node]:
            reach = distance + ohm
            if reach <= limit and reach < best.get(other, math.inf):
                best[other] = reach
                heapq.heappush(heap, (reach, other))
    return None


class Forest:
    def __init__(self):
        self.parent = {}

    def root(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        ra, rb = self.root(a), self.root(b)
        if ra == rb:
            return False
        self.parent[ra] = rb
        return True


def reduce(resistors, capacitors, fixed, pins, keep_ohm=KEEP_OHM, share=SHARE, short_ohm=SHORT_OHM):
    """Returns the resistors and capacitors left, as (a, b, value) lists.

    Every resistor of the least-resistance spanning forest stays, so no node is cut off, and so does
    every resistor up to keep_ohm. Any other resistor goes where a path of the kept ones joins its
    two ends with at most `share` of its value, so that dropping it moves their resistance by at
    most that share. Then each node that only joins two resistors, and is neither a pin nor a
    device terminal, is taken out and its two resistors become one, its capacitors moving to the
    neighbour across the smaller resistor. Parallel resistors are combined last.
    """
    # resistors under short_ohm join their ends into one node, named after a pin where there is one
    # A group's resistance is the sum of the resistors inside it, which no path within can exceed.
    joined = Forest()
    inside = defaultdict(float)
    for _, a, b, ohm in sorted(resistors, key=lambda r: r[3]):
        if ohm >= short_ohm:
            break
        ra, rb = joined.root(a), joined.root(b)
        if ra == rb:
            continue
        if inside[ra] + inside[rb] + ohm <= short_ohm:
            joined.join(ra, rb)
            inside[joined.root(ra)] = inside[ra] + inside[rb] + ohm
    members = defaultdict(list)
    for node in list(joined.parent):
        members[joined.root(node)].append(node)
    rename = {}
    for group in members.values():
        name = min(group, key=lambda n: (n not in pins, len(n), n))
        for node in group:
            rename[node] = name
    resistors = [(label, rename.get(a, a), rename.get(b, b), ohm) for label, a, b, ohm in resistors]
    capacitors = [(label, rename.get(a, a), rename.get(b, b), farad) for label, a, b, farad in capacitors]
    fixed = {rename.get(node, node) for node in fixed}

    forest = Forest()
    kept, spare = [], []
    for a, b, ohm in sorted(((a, b, ohm) for _, a, b, ohm in resistors), key=lambda r: r[2]):
        if a == b:
            continue
        if forest.join(a, b) or ohm <= keep_ohm:
            kept.append([a, b, ohm])
        else:
            spare.append([a, b, ohm])

    # a path can be no longer than all the kept resistance of its tree
    adjacent = defaultdict(list)
    tree_ohm = defaultdict(float)
    for a, b, ohm in kept:
        adjacent[a].append((b, ohm))
        adjacent[b].append((a, ohm))
        tree_ohm[forest.root(a)] += ohm
    for a, b, ohm in spare:
        limit = share * ohm
        if tree_ohm[forest.root(a)] > limit and shortest(adjacent, a, b, limit) is None:
            kept.append([a, b, ohm])
            adjacent[a].append((b, ohm))
            adjacent[b].append((a, ohm))
            tree_ohm[forest.root(a)] += ohm

    edges = {}
    links = defaultdict(set)
    for index, (a, b, ohm) in enumerate(kept):
        edges[index] = [a, b, ohm]
        links[a].add(index)
        links[b].add(index)
    caps = [[a, b, farad] for _, a, b, farad in capacitors]
    caps_at = defaultdict(set)
    for index, (a, b, _) in enumerate(caps):
        caps_at[a].add(index)
        caps_at[b].add(index)

    queue = [node for node in links if len(links[node]) == 2 and node not in fixed]
    while queue:
        node = queue.pop()
        if node in fixed or len(links.get(node, ())) != 2:
            continue
        first, second = sorted(links[node])
        ends = []
        for index in (first, second):
            a, b, ohm = edges[index]
            ends.append((b if a == node else a, ohm))
        (left, left_ohm), (right, right_ohm) = ends
        if left == right or left == node or right == node:
            continue
        for index in (first, second):
            other = edges[index][0] if edges[index][1] == node else edges[index][1]
            links[other].discard(index)
            del edges[index]
        del links[node]
        edges[first] = [left, right, left_ohm + right_ohm]
        links[left].add(first)
        links[right].add(first)
        target = left if left_ohm <= right_ohm else right
        for index in caps_at.pop(node, set()):
            cap = caps[index]
            cap[0 if cap[0] == node else 1] = target
            caps_at[target].add(index)
        for end in (left, right):
            if len(links[end]) == 2 and end not in fixed:
                queue.append(end)

    # parallel resistors become one
    merged = {}
    for a, b, ohm in edges.values():
        key = (a, b) if a <= b else (b, a)
        merged[key] = 1.0 / (1.0 / merged[key] + 1.0 / ohm) if key in merged else ohm
    left_caps = [cap for cap in caps if cap[0] != cap[1]]
    return [[a, b, ohm] for (a, b), ohm in merged.items()], left_caps, rename


def rename_nodes(line, rename):
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return line
    out = [words[0]]
    params = False
    for word in words[1:]:
        params = params or "=" in word
        out.append(word if params else rename.get(word, word))
    return " ".join(out)


def total_capacitance(capacitors):
    return sum(cap[-1] for cap in capacitors)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Magic's flat RC netlist of the block")
    parser.add_argument("out", help="the reduced netlist")
    parser.add_argument("--keep-ohm", type=float, default=KEEP_OHM)
    parser.add_argument("--share", type=float, default=SHARE)
    parser.add_argument("--short-ohm", type=float, default=SHORT_OHM)
    args = parser.parse_args()

    try:
        with open(args.netlist) as handle:
            text = handle.read()
    except OSError as err:
        sys.exit(f"reduce_rc: cannot read {args.netlist}: {err.strerror}")
    try:
        head, body, tail, pins, resistors, capacitors = parse(text)
    except NetlistError as err:
        sys.exit(f"reduce_rc: {args.netlist}: {err}")
    if not body:
        sys.exit(f"reduce_rc: {args.netlist} holds no devices")

    fixed = pins | device_nodes(body)
    kept, caps, rename = reduce(resistors, capacitors, fixed, pins, args.keep_ohm, args.share, args.short_ohm)
    body = [rename_nodes(line, rename) for line in body]
    before = total_capacitance(capacitors)
    after = total_capacitance(caps)
    lines = head + [f"* reduced by extract/reduce_rc.py from {args.netlist}: {len(resistors)} resistors to "
                    f"{len(kept)}, {before * 1e15:.1f} fF of capacitance to {after * 1e15:.1f} fF"]
    lines += body
    lines += [f"Rr{index} {a} {b} {ohm:.6g}" for index, (a, b, ohm) in enumerate(kept)]
    lines += [f"Cr{index} {a} {b} {farad:.6g}" for index, (a, b, farad) in enumerate(caps)]
    lines += tail
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"reduce_rc: {len(resistors)} resistors to {len(kept)}, {len(capacitors)} capacitors to {len(caps)}, "
          f"{before * 1e15:.1f} fF to {after * 1e15:.1f} fF")


if __name__ == "__main__":
    main()
