#!/usr/bin/env python3
# ==============================================================================
# register_nodesets.py  -  writes the gain register nodeset includes
# ==============================================================================
"""Write benches/code{0,3}.inc and benches/code{0,3}_blocks.inc.

Operating-point benches hold the register at a code by nodeset on every latch node of both
flops (sg13g2_dfrbpq_1, load low, gain1:0 at the code). Gmin stepping drops nodesets, and a
partial set leaves Newton without a start that converges, so the register would come up in
either state.
"""

import os

HIGH, LOW = "{vdd}", "0"

# latch nodes of sg13g2_dfrbpq_1 with CLK low, RESET_B high and D equal to Q
STATE = {
    0: dict(net5=LOW, net1=HIGH, net2=HIGH, net3=LOW, net11=LOW, net12=LOW, db=HIGH,
            net6=HIGH, net4=LOW, net7=HIGH, net8=LOW, net9=LOW, net10=LOW),
    1: dict(net5=HIGH, net1=LOW, net2=LOW, net3=HIGH, net11=LOW, net12=LOW, db=LOW,
            net6=LOW, net4=HIGH, net7=LOW, net8=LOW, net9=LOW, net10=LOW),
}
CLOCK = dict(clkneg=HIGH, clkpos=LOW)


def nodeset(prefix, code):
    lines = []
    for bit, flop in enumerate(("xq0", "xq1")):
        level = (code >> bit) & 1
        nodes = dict(STATE[level], **CLOCK)
        lines.append(" ".join(f"v({prefix}.{flop}.{name})={value}" for name, value in nodes.items()))
    q = [HIGH if (code >> bit) & 1 else LOW for bit in range(2)]
    lines.append(f"v({prefix}.q0)={q[0]} v({prefix}.q1)={q[1]}")
    return ".nodeset " + "\n+        ".join(lines) + "\n"


def main():
    here = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")
    for suffix, prefix in (("", "xfe.xctrl"), ("_blocks", "xctrl")):
        for code, gain in ((0, "0 dB"), (3, "18 dB")):
            name = f"code{code}{suffix}.inc"
            banner = "=" * 78
            text = (f"* {banner}\n* {name}  -  gain register held at {gain}, instance {prefix}\n* {banner}\n"
                    f"* Written by scripts/register_nodesets.py; edit that script, not this file.\n"
                    + nodeset(prefix, code))
            with open(os.path.join(here, name), "w") as handle:
                handle.write(text)


if __name__ == "__main__":
    main()
