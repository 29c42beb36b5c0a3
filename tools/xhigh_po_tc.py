#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# xhigh_po_tc.py    res_xhigh_po with its body TC restored
# ----------------------------------------------------------------------------
"""Write xhigh_po_tc, the kit's res_xhigh_po with its model card's body TC.

The kit writes the res_xhigh_po body as a voltage-dependent expression, and
ngspice does not apply a model's tc1 and tc2 to such a resistor, so the kit's
device is flat in temperature. The copy keeps the kit's body expression and
multiplies it by 1 + s tc1 (T - tnom) + tc2 (T - tnom)^2 through temper, with
tc1, tc2 and tnom read from the same model card. The scale s is the global
parameter xhigh_tc1_scale, defined here as 1; a deck that sets it again after
the include runs the device with tc1 scaled, for the spread of the card's fit.
The output is a build file and is never committed.
"""

import argparse
import re
import sys
from pathlib import Path

KIT_NAME = "sky130_fd_pr__res_xhigh_po"
NEW_NAME = "xhigh_po_tc"
TC1_SCALE = "xhigh_tc1_scale"
WIDTHS = ["0p35", "0p69", "1p41", "2p85", "5p73"]


def kit_block(models):
    text = Path(models).read_text()
    match = re.search(rf"^\.subckt\s+{KIT_NAME}\s.*?^\.ends\s+{KIT_NAME}\s*$",
                      text, re.M | re.S)
    if not match:
        raise SystemExit(f"xhigh_po_tc: no subcircuit {KIT_NAME} in {models}")
    return match.group(0)


def body_tc(block):
    match = re.search(r"^\.model\s+resbody\s+r\s+tc1\s*=\s*(\{[^}]*\}|\S+)\s+tc2\s*=\s*(\S+)"
                      r"\s+tnom\s*=\s*(\S+)", block, re.M)
    if not match:
        raise SystemExit("xhigh_po_tc: the resbody model card has no tc1, tc2 and tnom")
    return [value.strip("{}") for value in match.groups()]


def restored(block):
    tc1, tc2, tnom = body_tc(block)
    lines = block.splitlines()

    # Body resistor with the TC factor
    start = next((n for n, line in enumerate(lines) if line.startswith("rbody ")), None)
    if start is None:
        raise SystemExit("xhigh_po_tc: no rbody line in the kit's subcircuit")
    end = start
    while end + 1 < len(lines) and lines[end + 1].startswith("+"):
        end += 1
    body = " ".join(line.lstrip("+ ") if n else line for n, line in enumerate(lines[start:end + 1]))
    head, expression = body.split("r = {", 1)
    if not expression.rstrip().endswith("}"):
        raise SystemExit("xhigh_po_tc: the rbody expression is not closed")
    expression = expression.rstrip()[:-1]
    factor = f"(1+({tc1})*{TC1_SCALE}*(temper-{tnom})+({tc2})*(temper-{tnom})**2)"
    lines[start:end + 1] = [f"{head}r = {{({expression})*{factor}}}"]

    # The model card TC is now in the expression, so it must not apply twice
    text = "\n".join(lines)
    text = re.sub(r"^(\.model\s+resbody\s+r\s+).*$", r"\1tc1 = 0 tc2 = 0 tnom = " + tnom,
                  text, flags=re.M)
    return re.sub(rf"^(\.(subckt|ends)\s+){KIT_NAME}\b", rf"\g<1>{NEW_NAME}", text, flags=re.M)


def wrappers():
    out = []
    for width in WIDTHS:
        value = width.replace("p", ".")
        out += [f".subckt {NEW_NAME}_{width} r0 r1 sub mult=1 l=1",
                f"x0 r0 r1 sub {NEW_NAME} l=l w={value} mult=mult",
                f".ends {NEW_NAME}_{width}"]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--pdk-root", required=True)
    args = parser.parse_args()

    models = Path(args.pdk_root) / "sky130A/libs.tech/combined/continuous/models_resistors.spice"
    block = kit_block(models)
    text = "\n".join([
        f"* {NEW_NAME}: {KIT_NAME} from {models}",
        "* with the resbody tc1 and tc2 applied through temper; written by tools/xhigh_po_tc.py",
        f".param {TC1_SCALE} = 1",
        restored(block),
        wrappers(),
        ""])
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
