#!/usr/bin/env python3
"""Reads each cell's LEF into OpenROAD and Magic after the kit's technology LEF, and fails on any complaint."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "lef")
WORK = os.path.join(ROOT, "build", "tests", "lef_readers")
TIMEOUT = 120


class ReaderError(Exception):
    pass


def pdk_file(*parts):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ReaderError("PDK_ROOT is not set")
    path = os.path.join(pdk, "sky130A", *parts)
    if not os.path.isfile(path):
        raise ReaderError(f"{path} is missing")
    return path


def port_count(spice, cell):
    """Ports on the cell's .subckt line, continuation lines included."""
    if not os.path.isfile(spice):
        raise ReaderError(f"{spice} is missing")
    with open(spice) as handle:
        text = handle.read()
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return len(words) - 2
    raise ReaderError(f"{spice} has no .subckt {cell}")


def run(command, folder):
    try:
        result = subprocess.run(
            command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL
        )
    except FileNotFoundError:
        raise ReaderError(f"{command[0]} is not on PATH")
    except subprocess.TimeoutExpired:
        raise ReaderError(f"{command[0]} ran past {TIMEOUT} s")
    return result.returncode, result.stdout + result.stderr


def openroad_pins(cell, lef, folder):
    """The master's pin count as OpenROAD reads it; any ODB warning or error is a failure."""
    script = os.path.join(folder, "openroad.tcl")
    with open(script, "w") as handle:
        handle.write(
            f"read_lef {{{pdk_file('libs.ref', 'sky130_fd_sc_hd', 'techlef', 'sky130_fd_sc_hd__nom.tlef')}}}\n"
            f"read_lef {{{lef}}}\n"
            "foreach lib [[ord::get_db] getLibs] {\n"
            "  foreach master [$lib getMasters] {\n"
            '    puts "MASTER [$master getName] [llength [$master getMTerms]]"\n'
            "  }\n"
            "}\n"
        )
    code, output = run(["openroad", "-no_init", "-exit", script], folder)
    with open(os.path.join(folder, "openroad.out"), "w") as handle:
        handle.write(output)
    complaints = [
        line for line in output.splitlines() if re.search(r"\[(WARNING|ERROR) |^Error|LEFPARS", line)
    ]
    if complaints:
        raise ReaderError("OpenROAD: " + complaints[0].strip())
    if code != 0:
        raise ReaderError(f"OpenROAD exited with {code}")
    masters = dict(re.findall(r"^MASTER (\S+) (\d+)$", output, re.M))
    if cell not in masters:
        raise ReaderError(f"OpenROAD has no master {cell} (read {', '.join(masters) or 'none'})")
    return int(masters[cell])


def magic_pins(cell, lef, folder):
    """The cell's port count as Magic's lef read makes it; any message of the LEF reader is a failure."""
    rcfile = pdk_file("libs.tech", "magic", "sky130A.magicrc")
    script = os.path.join(folder, "magic.tcl")
    with open(script, "w") as handle:
        handle.write(
            f"lef read {{{lef}}}\n"
            f'if {{[cellname list exists {cell}] == 0}} {{puts "NOCELL"; quit -noprompt}}\n'
            f"load {cell}\n"
            "box 0 0 0 0\n"
            'puts "PORTS [port last]"\n'
            "quit -noprompt\n"
        )
    code, output = run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script], folder)
    with open(os.path.join(folder, "magic.out"), "w") as handle:
        handle.write(output)
    complaints = [line for line in output.splitlines() if re.match(r"LEF read, Line|Error|.*\berror\b", line)]
    if complaints:
        raise ReaderError("Magic: " + complaints[0].strip())
    if "NOCELL" in output:
        raise ReaderError(f"Magic has no cell {cell}")
    if code != 0 or not re.search(r"^LEF read: Processed \d+ lines", output, re.M):
        raise ReaderError("Magic did not finish reading the LEF")
    found = re.findall(r"^PORTS (\d+)$", output, re.M)
    if len(found) != 1:
        raise ReaderError("Magic gave no port count")
    return int(found[0])


def problems(cell, lef, spice, folder):
    """What each reader finds wrong with the LEF; an empty list passes."""
    lef = os.path.abspath(lef)
    if not os.path.isfile(lef):
        return [f"{lef} is missing"]
    try:
        ports = port_count(spice, cell)
    except ReaderError as err:
        return [str(err)]
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    found = []
    for reader, pins_of in [("OpenROAD", openroad_pins), ("Magic", magic_pins)]:
        try:
            pins = pins_of(cell, lef, folder)
            if pins != ports:
                found.append(f"{reader} reads {pins} pins, the subcircuit has {ports} ports")
        except ReaderError as err:
            found.append(str(err))
    return found


def bad_cases(good_text):
    """LEF variants that must be refused, each from the good two-pin cell, with the number of
    complaints expected (one from each reader, or one for a file that is not there)."""
    pin_b = good_text.index("    PIN B")
    end_b = good_text.index("    END B\n") + len("    END B\n")
    return [
        ("MACRO line ending in a semicolon", good_text.replace("MACRO tiny\n", "MACRO tiny ;\n"), 2),
        ("garbled LEF", good_text[:pin_b] + "    PIN B\n            LAYER met1\n                RECT 1.5 0.1 ;\n", 2),
        ("missing LEF", None, 1),
        ("one pin of two", good_text[:pin_b] + good_text[end_b:], 2),
        ("macro of another name", good_text.replace(" tiny", " tinier"), 2),
    ]


def main(cells):
    passed, failed = 0, 0

    def expect(name, condition, detail):
        nonlocal passed, failed
        print(f"{'ok' if condition else 'FAIL'}  {name}: {detail}")
        if condition:
            passed += 1
        else:
            failed += 1

    shutil.rmtree(WORK, ignore_errors=True)
    good_lef = os.path.join(CASES, "tiny.lef")
    spice = os.path.join(CASES, "tiny.spice")

    # the checker passes a good cell and refuses each bad one in both readers
    found = problems("tiny", good_lef, spice, os.path.join(WORK, "good"))
    expect("good two-pin cell", not found, "; ".join(found) or "read by both")
    with open(good_lef) as handle:
        good_text = handle.read()
    for index, (name, text, expected) in enumerate(bad_cases(good_text)):
        folder = os.path.join(WORK, f"bad{index}")
        os.makedirs(folder, exist_ok=True)
        lef = os.path.join(folder, "tiny.lef")
        if text is not None:
            with open(lef, "w") as handle:
                handle.write(text)
        found = problems("tiny", lef, spice, os.path.join(folder, "run"))
        expect(name, len(found) == expected, "; ".join(found) or "was accepted")

    # every cell that CI builds
    if not cells:
        expect("cells", False, "no cell folders were given")
    for path in cells:
        cell = os.path.basename(os.path.normpath(path))
        found = problems(cell, os.path.join(path, f"{cell}.lef"), os.path.join(path, f"{cell}.spice"),
                         os.path.join(WORK, "cells", cell))
        expect(cell, not found, "; ".join(found) or "every port a pin in OpenROAD and Magic")

    print(f"lef_readers: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
