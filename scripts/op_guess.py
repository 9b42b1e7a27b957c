#!/usr/bin/env python3
# ==============================================================================
# op_guess.py  -  writes the operating-point nodesets of the benches
# ==============================================================================
"""Write benches/guess_<name>.inc, a .nodeset for every analog node of the front end.

Direct Newton fails on the whole front end from a cold start, and gmin stepping, which
ngspice tries next, drops every nodeset, so the gain register comes up in either state.
A start near the solution lets Newton converge directly and keeps the register code of
benches/code*.inc. The guess starts from the operating point with rst_n low, where the
register and the LNA gates are defined without any nodeset, and follows a DC sweep of
rst_n up to vdd, each point starting from the last, so it ends at the released
operating point with the register cleared. It is made at each corner of the locked
limits, and the deck picks the value by the corner's supply.

    op_guess.py [--out benches]

A corner whose sweep fails is settled instead by a 0.6 s transient from reset, with the
register cleared and the slow gate loop given several time constants. A corner where both fail is left out, and its
nodesets take the typical values; the script says so and exits 0 only if the typical
corner converged.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import tomllib

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
LEAF = ["bias", "pseudores", "settle_switch", "lna_ota", "lna_cmfb_stage1", "lna_cmfb_out", "lna_gate_servo",
        "pga_ota", "pga_cmfb", "pga_switch", "gain_ctrl", "por"]

# node prefix of each bench's netlist, longest first
NAMING = {
    "top": [("xfe.", "xfe.")],
    "blocks": [("xfe.xbias.", "xbias."), ("xfe.xlna.", "xlna."), ("xfe.xpga.", "xpga."), ("xfe.", "")],
    "lna_loops": [("xfe.xbias.", "xbias."), ("xfe.xlna.xota.", "xota."), ("xfe.xlna.xcm1.", "xcm1."), ("xfe.xlna.xcmfb.", "xcmfb."),
                  ("xfe.xlna.xservo.", "xservo."), ("xfe.xlna.xnet.", "xnet."), ("xfe.xlna.", ""),
                  ("xfe.xpga.", "xpga."), ("xfe.", "")],
    "pga_loops": [("xfe.xbias.", "xbias."), ("xfe.xlna.", "xlna."), ("xfe.xpga.xota.", "xota."),
                  ("xfe.xpga.xcmfb.", "xcmfb."), ("xfe.xpga.xnet.", "xnet."), ("xfe.xpga.", ""),
                  ("xfe.", "")],
}
# top-level nets of a level that a bench splits and renames
RENAMED = {"lna_loops": {"xfe.lna_p": "lna_p", "xfe.lna_n": "lna_n"},
           "pga_loops": {"xfe.lna_p": "lna_p", "xfe.lna_n": "lna_n"}}
# digital and pin nets: the register is set by code*.inc, pins by the bench
SKIP = re.compile(r"xctrl|\.en[0-9]|settle|#branch|\.[0-9]+$|\.dt$|^(vdd|in_|out_|src_|rst_n|load|gain)")
# the power-on reset sits in frontend only; the block benches wire gain_ctrl to the pins
TOP_ONLY = re.compile(r"^xfe\.(xpor\.|rst_i$)")

CORNER_TEST = "{vdd < 1.14 ? %s : vdd < 1.26 ? %s : %s}"


def corners():
    with open(os.path.join(ROOT, "signoff", "frontend.limits.toml"), "rb") as handle:
        return tomllib.load(handle)["corner"]


def header(corner):
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    process = corner["process"]
    passive = {"wcs": "wcs", "bcs": "bcs"}.get(corner.get("res", ""), "typ")
    return "\n".join([
        f"* operating point with rst_n low at {corner['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".lib {models}/cornerHBT.lib hbt_{passive}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        ".option reltol=1e-4 itl1=1000",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ])


def deck(corner):
    stdcells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                            "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    lines = [header(corner), f".include {stdcells}"]
    lines += [f".include {ROOT}/cells/{cell}.spice" for cell in LEAF + ["lna", "pga", "frontend"]]
    lines += [f".include {ROOT}/benches/fixture.spice", """
vdd    vdd    0 {vdd}
vrst   rst_n  0 0
vsettle settle 0 0
vload  load   0 0
vgain0 gain0  0 0
vgain1 gain1  0 0
vsrc_p src_p  0 50m
xel_p src_p in_p electrode
xel_n 0     in_n electrode
xfe vdd 0 in_p in_n out_p out_n gain0 gain1 load rst_n settle frontend
cload_p out_p 0 2p
cload_n out_n 0 2p
.control
set num_threads=1
set filetype=ascii
dc vrst 0 VDD STEP
write dump.raw
.endc
.end
"""]
    return "\n".join(lines).replace("VDD STEP", f"{corner['vdd']} {corner['vdd'] / 12:.6g}")


def settle_deck(corner):
    """The same circuit released from reset in a transient, for a corner whose sweep fails."""
    vdd = corner["vdd"]
    text = deck(corner).replace("vrst   rst_n  0 0", f"vrst   rst_n  0 pwl(0 0 20u 0 20.002u {vdd})")
    sweep = f"dc vrst 0 {vdd} {vdd / 12:.6g}"
    return text.replace(sweep, "tran 10u 0.6 0 1m")


def solve(corner, folder):
    values = run_deck(deck(corner), corner, folder)
    if values is None:
        values = run_deck(settle_deck(corner), corner, folder)
    return values


def run_deck(text, corner, folder):
    path = os.path.join(folder, f"{corner['name']}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    raw = os.path.join(folder, "dump.raw")
    if os.path.exists(raw):
        # a failed run must not leave the previous run's values to be read
        os.remove(raw)
    init = os.path.join(folder, ".spiceinit")
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(init, "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
        for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            handle.write(f"osdi {osdi}/{model}\n")
    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=600)
    text = run.stdout + run.stderr
    if run.returncode or re.search(r"stepping failed|Transient op|could not|rror", text) or not os.path.exists(raw):
        return None
    values = {name: value for name, value in last_point(raw).items() if not SKIP.search(name)}
    os.remove(raw)
    return values or None


def last_point(path):
    """Node voltages at the last point of an ASCII rawfile."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    names, start = [], None
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = index + 1
        elif line.startswith("Values:"):
            body = lines[index + 1:]
            break
        elif start is not None:
            fields = line.split()
            names.append(fields[1].lower())
    else:
        return {}
    tokens = " ".join(body).split()
    width = len(names) + 1
    point = tokens[-width:]
    values = {}
    for name, value in zip(names, point[1:]):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            values[match.group(1)] = float(value)
    return values


def rename(node, naming, bench):
    if node in RENAMED.get(bench, {}):
        return RENAMED[bench][node]
    for old, new in naming:
        if node.startswith(old):
            return new + node[len(old):]
    return None


def main(argv):
    parser = argparse.ArgumentParser(prog="op_guess.py")
    parser.add_argument("--out", default=os.path.join(ROOT, "benches"))
    arguments = parser.parse_args(argv)
    table = {}
    with tempfile.TemporaryDirectory() as folder:
        for corner in corners():
            values = solve(corner, folder)
            print(f"{corner['name']}: {'converged' if values else 'did not converge, typical values used'}")
            table[corner["name"]] = values
    if not table.get("tt"):
        print("op_guess.py: the typical operating point did not converge", file=sys.stderr)
        return 1
    typical = table["tt"]
    pick = {name: table.get(name) or typical for name in ("slow_cold", "tt", "fast_hot")}
    for bench, naming in NAMING.items():
        lines = []
        for node in sorted(typical):
            if bench != "top" and TOP_ONLY.search(node):
                continue
            target = rename(node, naming, bench)
            if target is None:
                continue
            values = [pick[name].get(node, typical[node]) for name in ("slow_cold", "tt", "fast_hot")]
            lines.append(f".nodeset v({target})=" + CORNER_TEST % tuple(f"{value:.4f}" for value in values))
        name = f"guess_{bench}.inc"
        rule = "=" * 78
        with open(os.path.join(arguments.out, name), "w") as handle:
            handle.write(f"* {rule}\n* {name}  -  operating-point guess, slow_cold : tt : fast_hot by vdd\n* {rule}\n"
                         "* Written by scripts/op_guess.py; edit that script, not this file.\n")
            handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
