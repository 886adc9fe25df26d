#!/usr/bin/env python3
"""Generation time of the README's cells and a 64-finger pair, beside one nfet_01v8 from the kit's Magic generator."""

import os
import re
import shlex
import shutil
import statistics
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TONMIR = os.path.join(ROOT, "target", "release", "tonmir")
README = os.path.join(ROOT, "README.md")
REPEATS = 10
PIN = ["taskset", "-c", "0"]

# 32 A and 32 B units of two fingers each
PAIR_64 = ["pair", "--dev", "nfet_01v8", "--w", "2", "--l", "1", "--fingers", "64",
           "--pattern", "ABBA" * 16, "--dummies", "1", "--out", "build/pair_n64"]

# Magic renames Tcl's clock command to orig_clock. We call gencell_makecell
# rather than gencell because under -dnull there is no window, and gencell then
# draws the device but cannot place it, leaving the top cell empty.
MAGIC_SCRIPT = """\
set start [orig_clock microseconds]
set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 2 l 1 nf 4]
set stop [orig_clock microseconds]
writeall force $cell
puts "generated $cell [expr {$stop - $start}]"
quit -noprompt
"""


class BenchError(Exception):
    pass


def readme_commands():
    """Every line of a fenced block that starts with "tonmir ", in README order."""
    commands = []
    fenced = False
    with open(README) as handle:
        for number, line in enumerate(handle, 1):
            if line.startswith("```"):
                fenced = not fenced
            elif fenced and line.startswith("tonmir "):
                words = shlex.split(line)[1:]
                # the commands run in a scratch folder, so input files are named from the root
                for index, word in enumerate(words[:-1]):
                    if word == "--sizing":
                        words[index + 1] = os.path.join(ROOT, words[index + 1])
                if "--out" not in words[:-1]:
                    raise BenchError(f"README.md line {number} has no --out: {line.strip()}")
                commands.append(words)
    if fenced:
        raise BenchError("README.md ends inside a fenced block")
    if not commands:
        raise BenchError("README.md has no tonmir command in a fenced block")
    return commands


def run(command, folder):
    return subprocess.run(PIN + command, cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def check_views(words, folder):
    out = words[words.index("--out") + 1]
    cell = os.path.basename(os.path.normpath(out))
    for suffix in (".gds", ".lef", ".spice", ".intent.json"):
        view = os.path.join(folder, out, cell + suffix)
        if not os.path.isfile(view) or os.path.getsize(view) == 0:
            raise BenchError(f"tonmir {shlex.join(words)} left no {cell}{suffix}")


def time_tonmir(commands, folder):
    """Seconds spent in the tonmir processes, one process a command."""
    os.makedirs(folder)
    elapsed = 0.0
    for words in commands:
        start = time.perf_counter()
        result = run([TONMIR] + words, folder)
        elapsed += time.perf_counter() - start
        if result.returncode != 0:
            raise BenchError(f"tonmir {shlex.join(words)} exited with {result.returncode}:\n"
                             f"{result.stdout}{result.stderr}")
    for words in commands:
        check_views(words, folder)
    return elapsed


def check_nfet(mag):
    """The generated cell must hold nmos, ndiff and poly paint."""
    if not os.path.isfile(mag):
        raise BenchError(f"Magic wrote no {mag}")
    layers = {}
    layer = None
    with open(mag) as handle:
        for line in handle:
            heading = re.match(r"<< (\S+) >>", line)
            if heading:
                layer = heading.group(1)
            elif line.startswith("rect ") and layer:
                layers[layer] = layers.get(layer, 0) + 1
    missing = [name for name in ("nmos", "ndiff", "poly") if not layers.get(name)]
    if missing:
        raise BenchError(f"{mag} has no {', '.join(missing)} paint")


def time_magic(rcfile, folder):
    """Seconds for the whole Magic process and for the generator call inside it."""
    os.makedirs(folder)
    script = os.path.join(folder, "generate.tcl")
    with open(script, "w") as handle:
        handle.write(MAGIC_SCRIPT)

    start = time.perf_counter()
    result = run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script], folder)
    process = time.perf_counter() - start

    # Magic exits with 0 even when the script stops on a Tcl error, so the
    # last line the script prints is the only sign that it ran to the end.
    output = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
    found = re.search(r"^generated (\S+) (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not found:
        raise BenchError(f"Magic exited with {result.returncode} before the generator call ended:\n{output}")
    check_nfet(os.path.join(folder, found.group(1) + ".mag"))
    return process, int(found.group(2)) * 1e-6


def milliseconds(seconds):
    return f"{seconds * 1e3:.1f} ms"


def main():
    # Kit and tools
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    rcfile = os.path.join(pdk, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    for path in (TONMIR, rcfile):
        if not os.path.isfile(path):
            raise BenchError(f"{path} is missing")
    for tool in ("taskset", "magic"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    commands = readme_commands()

    # Timed runs
    run_folder = tempfile.mkdtemp(prefix="tonmir-bench-")
    readme_times, pair_times, magic_times, generator_times = [], [], [], []
    try:
        for repeat in range(1, REPEATS + 1):
            readme_times.append(time_tonmir(commands, os.path.join(run_folder, f"readme{repeat:02}")))
            pair_times.append(time_tonmir([PAIR_64], os.path.join(run_folder, f"pair64_{repeat:02}")))
            process, generator = time_magic(rcfile, os.path.join(run_folder, f"magic{repeat:02}"))
            magic_times.append(process)
            generator_times.append(generator)
    except BenchError as error:
        raise BenchError(f"{error}\n(outputs kept in {run_folder})")
    shutil.rmtree(run_folder)

    # Report
    readme = statistics.median(readme_times)
    per_cell = readme / len(commands)
    magic = statistics.median(magic_times)
    generator = statistics.median(generator_times)
    cells = ", ".join(os.path.basename(words[words.index("--out") + 1]) for words in commands)

    print(f"Median of {REPEATS} runs each, every process pinned to core 0 of {len(os.sched_getaffinity(0))}.")
    print(f"README cells: {cells}")
    print()
    print("| measurement | median |")
    print("|---|---|")
    print(f"| tonmir, the README's {len(commands)} cells | {milliseconds(readme)} |")
    print(f"| tonmir, one README cell on average | {milliseconds(per_cell)} |")
    print(f"| tonmir, pair of 64 fingers a device | {milliseconds(statistics.median(pair_times))} |")
    print(f"| Magic, whole process (start-up, technology, one nfet_01v8) | {milliseconds(magic)} |")
    print(f"| Magic, generator call alone | {milliseconds(generator)} |")
    print()
    print("| ratio | value |")
    print("|---|---|")
    print(f"| Magic process over tonmir's README set | {magic / readme:.1f} |")
    print(f"| Magic generator call over tonmir's README set | {generator / readme:.2f} |")
    print(f"| Magic process over one tonmir cell | {magic / per_cell:.1f} |")
    print(f"| Magic generator call over one tonmir cell | {generator / per_cell:.2f} |")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bench/generation.py: {error}", file=sys.stderr)
        sys.exit(1)
