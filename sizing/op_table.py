#!/usr/bin/env python3
"""Operating point of every device of build/bias/bias.spice at tt, as a markdown table for docs/bias.md."""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "bias", "bias.spice")
RUN = os.path.join(ROOT, "build", "bias_op")

# device, instance of one finger in the hierarchy, kit model
DEVICES = [
    ("M1", "xcore.xa1", "nfet"),
    ("M2", "xcore.xb1", "nfet"),
    ("M2c", "xm2c.xm1", "nfet"),
    ("M4", "xpmir.xm1_1", "pfet"),
    ("M3", "xpmir.xm2_1_1", "pfet"),
    ("M5", "xpmir.xm2_2_1", "pfet"),
    ("M6", "xpmir.xm2_3_1", "pfet"),
    ("M4c", "xpmir.xm3_1", "pfet"),
    ("M3c", "xpmir.xm4_1_1", "pfet"),
    ("M5c", "xpmir.xm4_2_1", "pfet"),
    ("M6c", "xpmir.xm4_3_1", "pfet"),
    ("Mpb", "xpmir.xmws1", "pfet"),
    ("Mnb", "xmnb.xm1", "nfet"),
    ("MSU2", "xmsu2.xm1", "nfet"),
    ("sink M1", "xsink.xm1_1", "nfet"),
    ("sink M2", "xsink.xm2_1_1", "nfet"),
    ("sink M3", "xsink.xm3_1", "nfet"),
    ("sink M4", "xsink.xm4_1_1", "nfet"),
    ("sink MWS", "xsink.xmws1", "nfet"),
]
QUANTITIES = ["id", "gm", "vdsat", "vds"]
NETS = ["nbias", "pbias", "vcas", "iref", "vpc"]


def deck():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("op_table: PDK_ROOT is not set")
    if not os.path.isfile(NETLIST):
        sys.exit(f"op_table: {NETLIST} is missing; run make bias-cell")
    lines = [
        "bias operating point at tt",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        f".include {NETLIST}",
        ".temp 27",
        "VDD vdd 0 1.8",
    ]
    for k in range(1, 5):
        lines.append(f"VO{k} out{k} 0 0.9")
    lines += [
        "XDUT vdd 0 out1 out2 out3 out4 bias",
        ".nodeset v(xdut.nbias)=0.6 v(xdut.pbias)=0.7",
        ".control",
        "op",
    ]
    for net in NETS:
        lines.append(f'echo "net_{net} = $&v(xdut.{net})"')
    for index, (_, path, kind) in enumerate(DEVICES):
        for quantity in QUANTITIES:
            lines.append(f"let q = @m.xdut.{path}.msky130_fd_pr__{kind}_01v8[{quantity}]")
            lines.append(f'echo "d{index}_{quantity} = $&q"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    os.makedirs(RUN, exist_ok=True)
    with open(os.path.join(RUN, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    with open(os.path.join(RUN, "op.sp"), "w") as handle:
        handle.write(deck())
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=RUN, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", output, re.M | re.I):
        sys.exit(f"op_table: ngspice failed in {RUN}")

    print("| net | V |")
    print("|---|---|")
    for net in NETS:
        found = re.findall(rf"^net_{net} = (\S+)$", output, re.M)
        if len(found) != 1:
            sys.exit(f"op_table: no voltage of {net}")
        print(f"| {net} | {float(found[0]):.4f} |")
    print()
    print("| device | Id (uA) | gm/Id (1/V) | vdsat (V) | VDS over vdsat |")
    print("|---|---|---|---|---|")
    for index, (name, _, _) in enumerate(DEVICES):
        values = {}
        for quantity in QUANTITIES:
            found = re.findall(rf"^d{index}_{quantity} = (\S+)$", output, re.M)
            if len(found) != 1:
                sys.exit(f"op_table: no {quantity} of {name}")
            values[quantity] = float(found[0])
        if not all(math.isfinite(v) for v in values.values()) or values["id"] == 0:
            sys.exit(f"op_table: {name} has no usable operating point")
        current = abs(values["id"])
        print(
            f"| {name} | {1e6 * current:.3f} (a finger) | {values['gm'] / current:.1f} | "
            f"{abs(values['vdsat']):.3f} | {abs(values['vds']) / abs(values['vdsat']):.2f} |"
        )


if __name__ == "__main__":
    main()
