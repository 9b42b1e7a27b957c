#!/usr/bin/env python3
# ==============================================================================
# op_guess.py  -  writes the operating-point nodesets of the benches
# ==============================================================================
"""Write benches/guess_<name>.inc and benches/reach_<name>.inc for the operating-point benches.

Every operating point that a bench judges is the one that the circuit reaches from reset. A bench
holds rst_n low at time zero, releases it, pulses load with the gain pins at its code, and runs a
short transient. reach_<name>.inc, included after that transient, copies the last point of every
node into a parameter, re-reads the circuit with those parameters as nodesets, solves the
operating point from there, and checks its state: the register code that the bench sets in the
variable expect_code, settle released, the LNA gates and outputs within 50 mV of VG_REF, and at
least 100 mV of drain-source voltage on the LNA input devices and both tails. A wrong state stops
the run with a non-zero exit, so no figure is printed from it.

guess_<name>.inc holds the nodeset parameters with their starting values, which only serve the
operating point with rst_n low at time zero. They are made at each corner of the locked limits
from the operating point with rst_n low, followed by a DC sweep of rst_n up to vdd, and the deck
picks them by the corner's supply.

    op_guess.py [--out benches]

A corner whose sweep fails is settled instead by a 0.6 s transient from reset, whose last point
starts an operating point of the released circuit. A corner where
both fail takes the typical values; the script says so and exits 0 only if the typical corner
converged.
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
# pin nets, which the bench sets
SKIP = re.compile(r"#branch|\.[0-9]+$|\.dt$|^(vdd|in_|out_|src_|rst_n|load|gain|settle$)")

# nets of the frontend level that the state check reads
STATE_NETS = {"en1": "xfe.en1", "en2": "xfe.en2", "en3": "xfe.en3", "settle": "xfe.settle_i",
              "gate_p": "xfe.xlna.gate_p", "gate_n": "xfe.xlna.gate_n", "vg_ref": "xfe.vg_ref",
              "out_p": "xfe.lna_p", "out_n": "xfe.lna_n", "s1p": "xfe.xlna.s1p", "s1n": "xfe.xlna.s1n",
              "ns": "xfe.xlna.xota.ns", "ps": "xfe.xlna.xota.ps"}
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
        ".option reltol=1e-4 itl1=1000 rshunt=1e15",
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


def polish_deck(corner, values):
    """The released circuit at DC, started from the end of the settling transient."""
    vdd = corner["vdd"]
    text = deck(corner).replace("vrst   rst_n  0 0", f"vrst   rst_n  0 {vdd}")
    text = text.replace("itl1=1000", "itl1=100000")
    start = [f".nodeset v({node})={value:.5f}" for node, value in sorted(values.items()) if node.startswith("xfe.")]
    text = text.replace("xfe vdd 0", "\n".join(start) + "\nxfe vdd 0")
    return text.replace(f"dc vrst 0 {vdd} {vdd / 12:.6g}", "op")


def solve(corner, folder):
    values = run_deck(deck(corner), corner, folder)
    if values is None:
        values = run_deck(settle_deck(corner), corner, folder)
        if values:
            # The gate servo's hold node still moves at the end of the transient, and
            # Newton finishes it from there.
            values = run_deck(polish_deck(corner, values), corner, folder) or values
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
    rule = "=" * 78
    for bench, naming in NAMING.items():
        nodes = []
        for node in sorted(typical):
            if bench != "top" and TOP_ONLY.search(node):
                continue
            target = rename(node, naming, bench)
            if target is not None:
                values = [pick[name].get(node, typical[node]) for name in ("slow_cold", "tt", "fast_hot")]
                nodes.append((target, values))
        guess = [f".param op_{index:04d}=" + CORNER_TEST % tuple(f"{value:.4f}" for value in values)
                 for index, (_, values) in enumerate(nodes)]
        guess += [f".nodeset v({target})={{op_{index:04d}}}" for index, (target, _) in enumerate(nodes)]
        name = f"guess_{bench}.inc"
        with open(os.path.join(arguments.out, name), "w") as handle:
            handle.write(f"* {rule}\n* {name}  -  operating-point start, slow_cold : tt : fast_hot by vdd\n* {rule}\n"
                         "* Written by scripts/op_guess.py; edit that script, not this file.\n")
            handle.write("\n".join(guess) + "\n")
        name = f"reach_{bench}.inc"
        with open(os.path.join(arguments.out, name), "w") as handle:
            handle.write(f"* {rule}\n* {name}  -  operating point reached from reset, and its state\n* {rule}\n"
                         "* Written by scripts/op_guess.py; edit that script, not this file.\n")
            handle.write(reach(nodes, naming, bench))
    return 0


def reach(nodes, naming, bench):
    """Control block: last transient point to nodesets, operating point, state check."""
    lines = [".control", "* last point of the reset transient"]
    for index, (target, _) in enumerate(nodes):
        lines.append(f"let op_value = v({target})[length(v({target})) - 1]")
        lines.append(f"alterparam op_{index:04d} = $&op_value")
    net = {key: rename(node, naming, bench) for key, node in STATE_NETS.items()}
    lines += ["reset", "set op_ok = 0", "op", "", "* state that the figures rely on",
              "* A failed operating point leaves these vectors undefined, every test below then fails,",
              "* and op_ok stays 0.",
              "let op_half = v(vdd) / 2",
              f"let op_code = (v({net['en1']}) gt op_half) + (v({net['en2']}) gt op_half) + (v({net['en3']}) gt op_half)",
              f"let op_settle = v({net['settle']}) gt op_half",
              f"let op_gate_offset_mv = 1000 * ((v({net['gate_p']}) + v({net['gate_n']})) / 2 - v({net['vg_ref']}))",
              f"let op_out_offset_mv = 1000 * ((v({net['out_p']}) + v({net['out_n']})) / 2 - v({net['vg_ref']}))"]
    margins = [f"v({net['s1p']}) - v({net['ns']})", f"v({net['s1n']}) - v({net['ns']})",
               f"v({net['ps']}) - v({net['s1p']})", f"v({net['ps']}) - v({net['s1n']})",
               f"v({net['ns']})", f"v(vdd) - v({net['ps']})"]
    lines.append(f"let op_margin_mv = 1000 * ({margins[0]})")
    for margin in margins[1:]:
        lines += [f"let op_value = 1000 * ({margin})", "if op_value lt op_margin_mv", "  let op_margin_mv = op_value", "end"]
    lines += ['echo "op_code = $&op_code"', 'echo "op_settle = $&op_settle"',
              'echo "op_gate_offset_mv = $&op_gate_offset_mv"', 'echo "op_out_offset_mv = $&op_out_offset_mv"',
              'echo "op_margin_mv = $&op_margin_mv"',
              "let op_points = length(v(vdd))",
              "if (op_points eq 1) and (op_code eq $expect_code) and (op_settle eq 0) and "
              "(abs(op_gate_offset_mv) le 50) and (abs(op_out_offset_mv) le 50) and (op_margin_mv ge 100)",
              "  set op_ok = 1", "end",
              "if $op_ok eq 0",
              '  echo "op_state: not the operating point expected after reset with code $expect_code"',
              "  quit 1", "end", ".endc", ""]
    return "\n".join(lines)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
