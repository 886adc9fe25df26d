#!/usr/bin/env python3
"""Checks the five bias benches of tests/cases on the schematic of tests/cases/bias_sizing.toml."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

from spice_run import BenchError, ToolError, edit_subckt, generate, read_deck, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SIZING = os.path.join(CASES, "bias_sizing.toml")
POST = os.path.join(CASES, "startup_post.py")
BASE = os.path.join(ROOT, "build", "tests", "bias_bench")

FREQUENCIES = ["1e6", "10e6", "100e6", "200e6"]
FIGURES = {
    "supply": {"line_pct_per_v": 4},
    "compliance": {"dev_pct": 4},
    "startup": {"anchor_ua": 4, "err_20us_pct": 4, "zero_state_pct": 4, "release_margin_pct": 1},
    "current": {"idd_ua": 1, "iout_ua": 4},
    "ripple": {"iout_change_pct": 4, **{f"out1_change_pct_at_{freq}": 1 for freq in FREQUENCIES}},
}

# Our own decks for the hand checks. The op runs get tight tolerances, because the line figure
# rests on a change of 0.4 % and the default ones leave about 0.002 % of noise in each current.
# They carry the benches' hints, because a plain op can land on the res_xhigh_po model's second
# root (with MSU2 at 1.335 by 4 um it ended at pbias -0.68 V with 133 uA in each sink).
HAND_OP = """* hand_op: sink currents and supply current of bias at one supply
VDD vdd 0 {vdd}
VO1 h1 0 0.9
VA1 h1 out1 0
VO2 h2 0 0.9
VA2 h2 out2 0
VO3 h3 0 0.9
VA3 h3 out3 0
VO4 h4 0 0.9
VA4 h4 out4 0
XDUT vdd 0 out1 out2 out3 out4 bias
.nodeset v(xdut.nbias)=0.6 v(xdut.pbias)={vdd - 1.1}
.option reltol=1e-6 abstol=1e-15
.control
op
let iout1 = i(va1)
let iout2 = i(va2)
let iout3 = i(va3)
let iout4 = i(va4)
let idd = -i(vdd)
print iout1 iout2 iout3 iout4 idd
.endc
.end
"""
HAND_OP_FIGURES = {"iout1": 1, "iout2": 1, "iout3": 1, "iout4": 1, "idd": 1}

# The start-up's release found by operating points instead of the ramp: pbias is set by a plain source
# and bisected on x = VDD/2 between VSS (start-up off) and VDD (on). The last two points are
# interpolated. We run it in the default mode, because in HSPICE mode one of these points can stop
# on an overflow in the resistor's model.
HAND_RELEASE = """* hand_release: summed sink current of bias where the start-up's x passes VDD/2, pbias forced
VDD vdd 0 {vdd}
VO1 h1 0 0.9
VA1 h1 out1 0
VO2 h2 0 0.9
VA2 h2 out2 0
VO3 h3 0 0.9
VA3 h3 out3 0
VO4 h4 0 0.9
VA4 h4 out4 0
XDUT vdd 0 out1 out2 out3 out4 bias
VPB xdut.pbias 0 0
.control
op
let half = 0.5 * v(vdd)
set half = $&half
let top = v(vdd)
set high = $&top
set low = 0
if v(xdut.x) > $half
  echo "Error: x is above VDD/2 with pbias at VSS"
end
alter vpb dc = $high
op
if v(xdut.x) < $half
  echo "Error: x is below VDD/2 with pbias at VDD"
end
repeat 20
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter vpb dc = $middle
  op
  if v(xdut.x) > $half
    set high = $middle
  else
    set low = $middle
  end
end
alter vpb dc = $low
op
let below = i(va1) + i(va2) + i(va3) + i(va4)
let xbelow = v(xdut.x)
set below = $&below
set xbelow = $&xbelow
alter vpb dc = $high
op
let above = i(va1) + i(va2) + i(va3) + i(va4)
let release_ua = 1e6 * ($below + (above - $below) * ($half - $xbelow) / (v(xdut.x) - $xbelow))
echo "release_pbias_v = $low"
echo "release_ua = $&release_ua"
.endc
.end
"""

# Hints towards a low state of nbias and pbias. Every op of the start-up deck is taken under a hold,
# so they must not move any figure.
LOW_NODESET = ".nodeset v(xdut.nbias)=0.35 v(xdut.pbias)={vdd - 0.3}\n"

# Hints at the resistor model's second root: where sample 47 of a signoff draw landed, and a harder
# push on the four segments of the test sizing
FALSE_ROOT = os.path.join(CASES, "startup_false_root.sp")
STRONG_PUSH = os.path.join(CASES, "startup_strong_push.sp")

HAND_RIPPLE = """* hand_ripple: out1 of bias under 30 mV peak-to-peak at 1 MHz, written out for the test
VDD vdd 0 sin({vdd} 15m 1meg)
VO1 h1 0 0.9
VA1 h1 out1 0
VO2 h2 0 0.9
VA2 h2 out2 0
VO3 h3 0 0.9
VA3 h3 out3 0
VO4 h4 0 0.9
VA4 h4 out4 0
XDUT vdd 0 out1 out2 out3 out4 bias
.nodeset v(xdut.nbias)=0.6 v(xdut.pbias)={vdd - 1.1}
.control
op
let iout1 = i(va1)
print iout1
tran 20n 8u 4u
wrdata ripple.txt i(va1)
.endc
.end
"""


def main():
    failures = []
    started = time.monotonic()
    shutil.rmtree(BASE, ignore_errors=True)
    os.makedirs(BASE)

    def expect(name, condition, detail):
        print(f"{'ok' if condition else 'FAIL'}  {name}: {detail}")
        if not condition:
            failures.append(name)

    # A case that misses and is listed in docs/bias_benches.md prints MISS and does not fail the run
    def listed_miss(name, condition, detail):
        print(f"{'ok' if condition else 'MISS (listed)'}  {name}: {detail}")

    def attempt(name, deck_text, cell_text, figures, **options):
        folder = os.path.join(BASE, name.replace(" ", "_"))
        try:
            return run_deck(folder, deck_text, cell_text, figures, **options)
        except (BenchError, ToolError) as err:
            expect(name, False, f"did not run ({err})")
            return None

    def refused(name, deck_text, cell_text, figures, reason=""):
        folder = os.path.join(BASE, name.replace(" ", "_"))
        try:
            values = run_deck(folder, deck_text, cell_text, figures)
            expect(name, False, f"gave {values} instead of failing")
        except BenchError as err:
            expect(name, reason in str(err), f"refused ({err})")
        except ToolError as err:
            expect(name, False, f"could not run ({err})")

    def listed(values, digits=4):
        return ", ".join(f"{value:.{digits}g}" for value in values)

    try:
        schematic = generate(os.path.join(BASE, "netlist"), SIZING)
        with open(SIZING, "rb") as handle:
            design = tomllib.load(handle)["design"]
        benches = {name: read_deck(os.path.join(CASES, f"{name}.sp")) for name in FIGURES}
    except (ToolError, OSError, KeyError, tomllib.TOMLDecodeError) as err:
        expect("inputs", False, str(err))
        print(f"bias bench checks failed: {', '.join(failures)}")
        return 1

    # supply current and sink currents
    current = attempt("current", benches["current"], schematic, FIGURES["current"])
    if current:
        iout = current["iout_ua"]
        expect(
            "current sinks",
            all(4.5 <= value <= 5.5 for value in iout),
            f"iout_ua {listed(iout, 6)} (design 5 uA, 4.5 to 5.5 as in sink_current_tt)",
        )

        # every branch that VDD feeds: two core branches, M5 into iref, M6 into ib, the MWS feed
        # of the PMOS mirror and the start-up pull-up
        branches = ["icore_ua", "icore_ua", "iref_ua", "ib_ua", "ipc_ua", "istartup_ua"]
        hand = sum(design[key] for key in branches)
        idd = current["idd_ua"][0]
        expect(
            "current supply",
            abs(idd / hand - 1) < 0.05,
            f"idd_ua {idd:.5g} against {hand:.5g} uA from the design currents (within 5 %)",
        )

    # line regulation against our own operating points at 1.62, 1.8 and 1.98 V
    supply = attempt("supply", benches["supply"], schematic, FIGURES["supply"])
    hand_ops = {}
    for vdd in ["1.62", "1.8", "1.98"]:
        hand_ops[vdd] = attempt(f"hand op {vdd}", HAND_OP, schematic, HAND_OP_FIGURES, vdd=vdd)
    if supply:
        line = supply["line_pct_per_v"]
        expect(
            "supply range",
            all(0.1 <= value <= 3 for value in line),
            f"line_pct_per_v {listed(line, 6)} %/V (0.1 to 3: above 3 fails the row, "
            "below 0.1 the supply would hardly have moved)",
        )
    if supply and all(hand_ops.values()):
        hand = []
        for output in range(1, 5):
            key = f"iout{output}"
            low, nominal, high = (hand_ops[vdd][key][0] for vdd in ["1.62", "1.8", "1.98"])
            hand.append(100 * abs(high - low) / (nominal * 0.36))
        worst = max(abs(bench / own - 1) for bench, own in zip(supply["line_pct_per_v"], hand))
        expect(
            "supply hand",
            worst < 0.01,
            f"line_pct_per_v {listed(supply['line_pct_per_v'], 6)} against {listed(hand, 6)} %/V "
            f"from our own op runs (within 1 %, worst {100 * worst:.3f} %)",
        )
    if current and hand_ops["1.8"]:
        own = [1e6 * hand_ops["1.8"][f"iout{output}"][0] for output in range(1, 5)]
        own_idd = 1e6 * hand_ops["1.8"]["idd"][0]
        worst = max(abs(bench / value - 1) for bench, value in zip(current["iout_ua"], own))
        expect(
            "current hand",
            worst < 1e-4 and abs(current["idd_ua"][0] / own_idd - 1) < 1e-4,
            f"iout_ua and idd_ua within 0.01 % of our own op run ({listed(own, 6)} uA, "
            f"idd {own_idd:.6g} uA)",
        )

    # output compliance, and sink 1 with its cascode gate on out1 instead of vcas
    compliance = attempt("compliance", benches["compliance"], schematic, FIGURES["compliance"])
    if compliance:
        deviation = compliance["dev_pct"]
        expect(
            "compliance range",
            all(0 < value < 0.5 for value in deviation),
            f"dev_pct {listed(deviation)} % (above 0 and below 0.5: wide-swing cascode sinks whose "
            "rails stay saturated at 0.4 V move by about 0.1 %)",
        )

    def gate_on_out1(line):
        if line.startswith("XM4_1_"):
            return [line.replace("out1 ib d2_1", "out1 out1 d2_1")]
        return [line]

    moved_text = edit_subckt(schematic, "bias_sink", gate_on_out1)
    moved_count = moved_text.count("out1 out1 d2_1")
    moved = None
    if moved_count == 0:
        expect("cascode gate on out1", False, "the copy has no cascode finger of sink 1 moved")
    else:
        moved = attempt("cascode gate on out1", benches["compliance"], moved_text, FIGURES["compliance"])
    if moved and compliance:
        deviation = moved["dev_pct"]
        others = [abs(value - base) for value, base in zip(deviation[1:], compliance["dev_pct"][1:])]
        expect(
            "cascode gate on out1",
            deviation[0] > 10 and max(others) < 0.01,
            f"dev_pct {listed(deviation)} % with {moved_count} fingers moved; out1 must pass 10 %, "
            "the others stay within 0.01 % of the schematic",
        )

    # the same two benches in the HSPICE mode that signoff runs ngspice in
    for name in ["supply", "compliance"]:
        base = supply if name == "supply" else compliance
        figure = next(iter(FIGURES[name]))
        hspice = attempt(
            f"{name} hspice mode", benches[name], schematic, FIGURES[name], init=["set ngbehavior=hsa"]
        )
        if hspice and base:
            worst = max(abs(value / reference - 1) for value, reference in zip(hspice[figure], base[figure]))
            expect(
                f"{name} hspice mode",
                worst < 0.01,
                f"{figure} {listed(hspice[figure], 6)} against {listed(base[figure], 6)} (within 1 %)",
            )

    # start-up: anchor of the forced start, supply ramp, release from zero and release margin
    startup = attempt("startup", benches["startup"], schematic, FIGURES["startup"])
    if startup:
        anchor = startup["anchor_ua"]
        error = startup["err_20us_pct"]
        zero = startup["zero_state_pct"]
        expect(
            "startup range",
            all(4.5 <= value <= 5.5 for value in anchor)
            and all(0 <= value < 1 for value in error)
            and all(99 <= value <= 101 for value in zero),
            f"anchor_ua {listed(anchor, 6)} uA (4.5 to 5.5 as in sink_current_tt), err_20us_pct "
            f"{listed(error)} % (below 1: VDD is up at 10 us), zero_state_pct {listed(zero, 6)} % (99 to 101)",
        )
        margin = startup["release_margin_pct"][0]
        expect(
            "startup release range",
            1.2 <= margin <= 50,
            f"release_margin_pct {margin:.4g} % (1.2 to 50, the window the sizing holds the release to: "
            "twice the loop's highest low state, and half its current)",
        )
    if startup and current:
        worst = max(abs(value / op - 1) for value, op in zip(startup["anchor_ua"], current["iout_ua"]))
        expect(
            "startup anchor",
            worst < 1e-3,
            f"anchor_ua against iout_ua {listed(current['iout_ua'], 6)} uA of the current bench's op "
            f"(within 0.1 %, worst {100 * worst:.4f} %)",
        )

    # the release margin again, from operating points with pbias set by a source
    hand_release = attempt("hand release", HAND_RELEASE, schematic, {"release_ua": 1, "release_pbias_v": 1})
    if hand_release and startup:
        own = 100 * hand_release["release_ua"][0] / sum(startup["anchor_ua"])
        ramp = startup["release_margin_pct"][0]
        ratio = ramp / own if own > 0 else math.inf
        expect(
            "startup release hand",
            0.9 <= ratio <= 1.01,
            f"release_margin_pct {ramp:.4g} % against {own:.4g} % of I_final from our own op runs, "
            f"x at VDD/2 with pbias at {hand_release['release_pbias_v'][0]:.4f} V ({ratio:.3f} times; "
            "the ramp lags, so it may read up to 10 % low but not over 1 % high)",
        )

    # signoff's HSPICE mode, and hints that would put an op on a low state
    def apart(values, reference):
        """Worst difference over every output, in % of the anchor and in points of the % figures."""
        worst = 0
        for name in reference:
            for value, base in zip(values[name], reference[name]):
                scale = abs(base) / 100 if name == "anchor_ua" else 1
                worst = max(worst, abs(value - base) / scale if scale else math.inf)
        return worst

    startup_hspice = attempt(
        "startup hspice mode", benches["startup"], schematic, FIGURES["startup"], init=["set ngbehavior=hsa"]
    )
    if startup_hspice and startup:
        worst = apart(startup_hspice, startup)
        expect(
            "startup hspice mode",
            worst < 0.1,
            f"anchor_ua {listed(startup_hspice['anchor_ua'], 6)} uA, release_margin_pct "
            f"{startup_hspice['release_margin_pct'][0]:.6g} %, within 0.1 % (anchor) and 0.1 points (the % "
            f"figures) of the default mode, worst {worst:.2g}",
        )

    def with_hints(hints):
        text = benches["startup"].replace("\n.control\n", "\n" + hints + ".control\n")
        return text if text.count(hints) == 1 else None

    def moved(values, reference):
        """Worst change of the anchor in %, of err_20us_pct and zero_state_pct in points, and of the margin."""
        anchor = max(abs(value / base - 1) * 100 for value, base in zip(values["anchor_ua"], reference["anchor_ua"]))
        points = max(
            abs(value - base)
            for name in ["err_20us_pct", "zero_state_pct"]
            for value, base in zip(values[name], reference[name])
        )
        margin = abs(values["release_margin_pct"][0] - reference["release_margin_pct"][0])
        return anchor, points, margin

    # Hints at the operating point that sample 47 landed on. The anchor settles to about 1e-5 of its
    # value, and the hints move where it starts from, so the tolerances are 0.01 % on the anchor,
    # 0.01 points on the % figures and 0.05 points on the margin. A run on the second root gives an
    # error or a figure off by whole percent.
    try:
        false_root = read_deck(FALSE_ROOT)
    except ToolError as err:
        false_root = None
        expect("startup false root", False, str(err))
    for mode, init, reference in [("", (), startup), (" hspice mode", ["set ngbehavior=hsa"], startup_hspice)]:
        name = f"startup false root{mode}"
        text = with_hints(false_root) if false_root else None
        if false_root and text is None:
            expect(name, False, "the deck has no single .control line to put the hints before")
            continue
        hinted = attempt(name, text, schematic, FIGURES["startup"], init=init) if text else None
        if hinted and reference:
            anchor, points, margin = moved(hinted, reference)
            expect(
                name,
                anchor < 0.01 and points < 0.01 and margin < 0.05,
                f"anchor_ua {listed(hinted['anchor_ua'], 6)} uA, err_20us_pct {listed(hinted['err_20us_pct'])} %, "
                f"zero_state_pct {listed(hinted['zero_state_pct'], 6)} %, release_margin_pct "
                f"{hinted['release_margin_pct'][0]:.6g} % with hints from {os.path.basename(FALSE_ROOT)}; moved by "
                f"{anchor:.2g} % (anchor, 0.01 allowed), {points:.2g} points (0.01) and {margin:.2g} points (margin, 0.05)",
            )

    # A harder push, probed once: in the default mode the operating point of the forced start
    # overflows in the resistor's expression, so the run ends as an error rather than a figure
    try:
        strong = read_deck(STRONG_PUSH)
    except ToolError as err:
        strong = None
        expect("startup strong push", False, str(err))
    text = with_hints(strong) if strong else None
    if strong and text is None:
        expect("startup strong push", False, "the deck has no single .control line to put the hints before")
    elif text:
        folder = os.path.join(BASE, "startup_strong_push")
        try:
            pushed = run_deck(folder, text, schematic, FIGURES["startup"])
            anchor, points, margin = moved(pushed, startup) if startup else (math.inf,) * 3
            listed_miss(
                "startup strong push",
                anchor < 0.01 and points < 0.01 and margin < 0.05,
                f"gave figures moved by {anchor:.2g} %, {points:.2g} and {margin:.2g} points",
            )
        except BenchError as err:
            listed_miss("startup strong push", False, f"ended as an error, with no figure ({err})")
        except ToolError as err:
            expect("startup strong push", False, f"could not run ({err})")

    hinted_text = benches["startup"].replace("\n.control\n", "\n" + LOW_NODESET + ".control\n")
    if hinted_text.count(LOW_NODESET) != 1:
        expect("startup low nodeset", False, "the deck has no single .control line to put the hints before")
    else:
        for mode, init, reference in [("", (), startup), (" hspice mode", ["set ngbehavior=hsa"], startup_hspice)]:
            name = f"startup low nodeset{mode}"
            hinted = attempt(name, hinted_text, schematic, FIGURES["startup"], init=init)
            if hinted and reference:
                worst = apart(hinted, reference)
                expect(
                    name,
                    worst < 0.001,
                    f"anchor_ua {listed(hinted['anchor_ua'], 6)} uA, err_20us_pct {listed(hinted['err_20us_pct'])} %, "
                    f"zero_state_pct {listed(hinted['zero_state_pct'], 6)} %, release_margin_pct "
                    f"{hinted['release_margin_pct'][0]:.6g} %, within 0.001 % (anchor) and 0.001 points (the % "
                    f"figures) of the deck without hints, worst {worst:.2g}",
                )

    # the post script against the sizing's current at tt, and against sizings that put the anchor
    # just outside the window on either side
    def sizing_with_tt_iout(value):
        with open(SIZING) as handle:
            source = handle.read()
        text, count = re.subn(r"^(tt = \{.*\biout_ua = )[^,}\s]+", rf"\g<1>{value}", source, flags=re.M)
        path = os.path.join(BASE, f"sizing_tt_iout_{value}.toml")
        with open(path, "w") as handle:
            handle.write(text)
        with open(path, "rb") as handle:
            written = tomllib.load(handle)["prediction"]["corner"]["tt"]["iout_ua"]
        if count != 1 or written != value:
            raise ValueError(f"{path} gives iout_ua {written} at tt after {count} edits, not {value}")
        return path

    def post(sizing):
        environment = dict(
            os.environ, SIGNOFF_DIR=os.path.join(BASE, "startup"), SIGNOFF_CORNER="tt", TONMIR_SIZING=sizing
        )
        result = subprocess.run(
            [sys.executable, POST], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60
        )
        return result.returncode, " ".join((result.stdout + result.stderr).split())

    if not startup:
        expect("startup post", False, "no run of the startup bench to read")
    else:
        code, output = post(SIZING)
        expect("startup post", code == 0, f"exit {code} with {os.path.basename(SIZING)} ({output})")
        low = min(startup["anchor_ua"])
        high = max(startup["anchor_ua"])
        for name, value in [("startup post above window", round(high / 2.02, 4)),
                            ("startup post below window", round(low / 0.495, 4))]:
            try:
                sizing = sizing_with_tt_iout(value)
            except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as err:
                expect(name, False, f"cannot write the sizing ({err})")
                continue
            code, output = post(sizing)
            expect(name, code != 0 and "window" in output, f"exit {code} with tt iout_ua {value} uA ({output})")

    # the block without its start-up devices, and without the net nbias
    def without_startup(line):
        return [] if re.match(r"Xmsu[1-4]\s", line) else [line]

    bare_text = edit_subckt(schematic, "bias", without_startup)
    dropped = len(schematic.splitlines()) - len(bare_text.splitlines())
    bare = None
    if dropped != 4:
        expect("startup removed", False, f"{dropped} lines dropped from the bias subckt instead of 4")
    else:
        bare = attempt("startup removed", benches["startup"], bare_text, FIGURES["startup"])
    if bare:
        zero = bare["zero_state_pct"]
        error = bare["err_20us_pct"]
        margin = bare["release_margin_pct"][0]
        anchor = bare["anchor_ua"]
        if startup:
            moved = max(abs(value / base - 1) for value, base in zip(anchor, startup["anchor_ua"]))
            detail = f"within {100 * moved:.4f} % of the block with its start-up"
        else:
            moved = math.inf
            detail = "no run with the start-up to compare"
        expect(
            "startup removed",
            all(abs(value) < 1 for value in zero) and all(value > 90 for value in error)
            and margin == 0 and moved < 1e-3,
            f"zero_state_pct {listed(zero)} % (near zero), err_20us_pct {listed(error, 6)} % "
            f"(the ramp leaves the block off), release_margin_pct {margin:g} (0: x never passes), "
            f"anchor_ua {listed(anchor, 6)} uA ({detail}, 0.1 % allowed, so I_final is the running current)",
        )

    renamed_text = re.sub(r"\bnbias\b", "nb", schematic)
    refused(
        "startup without nbias", benches["startup"], renamed_text, FIGURES["startup"],
        reason="not a net of the block",
    )

    # a rail bound that every run crosses: the retry with a 5 ns step crosses it too, so the run fails
    tight_text = benches["startup"].replace("vecmin(v(xdut.nbias)) < -0.3", "vecmin(v(xdut.nbias)) < 10", 1)
    if tight_text == benches["startup"]:
        expect("startup outside the rails", False, "the deck has no rail check on nbias to tighten")
    else:
        refused(
            "startup outside the rails", tight_text, schematic, FIGURES["startup"],
            reason="left the rails twice",
        )

    # The operating-point benches refuse a run whose probed nets leave the rails: a bound that every
    # run crosses must end as an error. (Hints that put s2 at 1.39e8 V do not bring the test sizing's
    # operating point onto the resistor's second root, with or without the clamps, so no case here
    # shows what the clamps shut out; docs/bias_benches.md names the run that does.)
    for name in ["current", "supply", "compliance", "ripple"]:
        tight_text = benches[name].replace("vecmin(v(xdut.nbias)) < -0.3", "vecmin(v(xdut.nbias)) < 10", 1)
        if tight_text == benches[name]:
            expect(f"{name} outside the rails", False, "the deck has no rail check on nbias to tighten")
        else:
            refused(f"{name} outside the rails", tight_text, schematic, FIGURES[name], reason="left the rails")

    # ripple, with our own reading of out1 at 1 MHz
    ripple = attempt("ripple", benches["ripple"], schematic, FIGURES["ripple"])
    if ripple:
        change = ripple["iout_change_pct"]
        per_frequency = [ripple[f"out1_change_pct_at_{freq}"][0] for freq in FREQUENCIES]
        expect(
            "ripple range",
            all(0.01 <= value <= 3 for value in change)
            and math.isclose(change[0], max(per_frequency), rel_tol=1e-5),
            f"iout_change_pct {listed(change)} % (0.01 to 3: 30 mV at the line figure alone gives "
            f"about 0.03 %), out1 at 1, 10, 100, 200 MHz {listed(per_frequency)} %, worst taken",
        )
    own_folder = os.path.join(BASE, "hand_ripple")
    own = attempt("hand ripple", HAND_RIPPLE, schematic, {"iout1": 1})
    if own and ripple:
        try:
            with open(os.path.join(own_folder, "ripple.txt")) as handle:
                samples = [float(line.split()[1]) for line in handle if line.strip()]
        except (OSError, ValueError, IndexError) as err:
            samples = []
            expect("ripple hand", False, f"cannot read {own_folder}/ripple.txt ({err})")
        if samples:
            hand = 100 * (max(samples) - min(samples)) / own["iout1"][0]
            bench = ripple["out1_change_pct_at_1e6"][0]
            expect(
                "ripple hand",
                abs(bench / hand - 1) < 0.02,
                f"out1 at 1 MHz {bench:.5g} % against {hand:.5g} % from {len(samples)} samples of "
                "our own run (within 2 %)",
            )

    # a missing bias and a bias with the wrong ports must fail in every bench
    for name, text in benches.items():
        refused(f"{name} missing bias", text, "", FIGURES[name])
        refused(f"{name} garbled bias", text, ".subckt bias VDD VSS out1\n.ends bias\n", FIGURES[name])

    print(f"bias bench checks took {time.monotonic() - started:.0f} s")
    if failures:
        print(f"bias bench checks failed: {', '.join(failures)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
