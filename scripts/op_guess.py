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
the run with a non-zero exit, so no figure is printed from it. The loop benches (EQUILIBRIUM) copy
only the register's nodes and solve the rest from the guessed levels, so that a loop is measured
at its equilibrium even where a wrong sense would latch it in the transient.

A net inside a sub-instance of a leaf (a pseudoresistor's middle node in lna_network) is named
PATH.XINST.NET in the schematic and PATH.XINST_NET in the extraction. Each include takes the name
of the view that every configuration running its bench simulates; where the configurations differ
(lna_loops, which the loop amplifiers' configurations run with the network as a schematic), those
nets are left out.

guess_<name>.inc holds the nodeset parameters with their starting values, which only serve the
operating point with rst_n low at time zero. They are made at each corner of the locked limits
from the operating point with rst_n low, followed by a DC sweep of rst_n up to vdd, and the deck
picks them by the corner's supply.

The recovery benches run three copies of the front end (xfe_a, xfe_b and the frontend_split
xfe_c) from time zero to the end without a second operating point. guess_recovery.inc starts each
copy from the operating point with rst_n and the gain pins low itself, the first point of the
sweep, and xfe_c's second register from the state of its first. reach_recovery.inc saves the
state nets of every copy, reads them at the first point from the time that the bench sets in the
variable reach_time, and applies the same check to each copy.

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
        "lna_network", "pga_ota", "pga_cmfb", "pga_switch", "gain_ctrl", "por"]

# node prefix of each bench's netlist, longest first
NAMING = {
    "top": [("xfe.", "xfe.")],
    "blocks": [("xfe.xbias.", "xbias."), ("xfe.xlna.", "xlna."), ("xfe.xpga.", "xpga."), ("xfe.", "")],
    "lna_loops": [("xfe.xbias.", "xbias."), ("xfe.xlna.xota.", "xota."), ("xfe.xlna.xcm1.", "xcm1."), ("xfe.xlna.xcmfb.", "xcmfb."),
                  ("xfe.xlna.xservo.", "xservo."), ("xfe.xlna.xnet.", "xnet."), ("xfe.xlna.", ""),
                  ("xfe.xpga.", "xpga."), ("xfe.", "")],
    "pga_loops": [("xfe.xbias.", "xbias."), ("xfe.xlna.", "xlna."), ("xfe.xpga.xota.", "xota."),
                  ("xfe.xpga.xcmfb.", "xcmfb."), ("xfe.xpga.xnet.", "xpnet."), ("xfe.xpga.", ""),
                  ("xfe.", "")],
}
# Benches that measure loops at their equilibrium: the operating point starts from the guessed
# levels and takes only the register's state from the reset transient, because a loop of the wrong
# sense latches in that transient, while its equilibrium still lies at the guessed levels.
EQUILIBRIUM = {"lna_loops", "pga_loops"}
REGISTER = re.compile(r"^(en[0-9]|settle_i|xctrl\.)")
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

# Copies of the frontend level in the benches that start at rst_n low. Each copy lists pairs of a
# frontend net and a net of its own that starts at that net's value: with both settle pins low,
# the second register of frontend_split (xlate) is in the state of xctrl.
COPIES = {
    "recovery": {
        "xfe_a.": [],
        "xfe_b.": [],
        "xfe_c.": [("xctrl.", "xlate."), ("settle_i", "settle_p"), ("settle_i_b", "settle_p_b"),
                   ("en1", "spare1"), ("en1_b", "spare1_b"), ("en2", "spare2"), ("en2_b", "spare2_b"),
                   ("en3", "spare3"), ("en3_b", "spare3_b")],
    },
}
# the PGA's settle of a frontend_split copy, which the state check also reads
SPLIT_SETTLE = {"xfe_c.": "settle_p"}

CORNER_TEST = "{vdd < 1.14 ? %s : vdd < 1.26 ? %s : %s}"

# state check: LNA gates and outputs within WINDOW_MV of VG_REF, MARGIN_MV across each input
# device and tail (pairs of STATE_NETS keys, None for ground)
WINDOW_MV = 50
MARGIN_MV = 100
MARGINS = [("s1p", "ns"), ("s1n", "ns"), ("ps", "s1p"), ("ps", "s1n"), ("ns", None), ("vdd", "ps")]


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


def config_views():
    """Each configuration in signoff/ and runs/ as (decks of its benches, leaves it draws). A
    configuration that includes another takes the other's benches and drawn leaves too."""
    def read(path):
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        decks = {bench["deck"] for bench in data.get("bench", []) if "deck" in bench}
        leaves = {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
        library = data.get("library", {})
        if library.get("layout"):
            leaves |= set(library.get("cells", []))
        include = data.get("include", "")
        if include and not include.endswith(".limits.toml"):
            more_decks, more_leaves = read(os.path.join(ROOT, include))
            decks |= more_decks
            leaves |= more_leaves
        return decks, leaves
    views = []
    for folder in ("signoff", "runs"):
        for name in sorted(os.listdir(os.path.join(ROOT, folder))):
            if name.endswith(".toml") and not name.endswith(".limits.toml"):
                views.append(read(os.path.join(ROOT, folder, name)))
    return views


def bench_views(bench, views):
    """Drawn leaves of every configuration that runs a deck including guess_<bench>.inc."""
    decks = set()
    folder = os.path.join(ROOT, "benches")
    for name in sorted(os.listdir(folder)):
        if name.endswith(".sp"):
            with open(os.path.join(folder, name)) as handle:
                if f"benches/guess_{bench}.inc" in handle.read():
                    decks.add(f"benches/{name}")
    return [leaves for bench_decks, leaves in views if bench_decks & decks]


def instances(cell, level="frontend", path="xfe"):
    """Paths of a cell's instances below the frontend level of the deck (xfe)."""
    if level == cell:
        return [path]
    found = []
    with open(os.path.join(ROOT, "cells", f"{level}.spice")) as handle:
        text = handle.read()
    body = re.search(rf"(?ims)^\.subckt {level}\b.*?$(.*?)^\.ends", text)
    for line in (body.group(1) if body else "").replace("\n+", " ").splitlines():
        words = [word for word in line.split(";")[0].split() if "=" not in word]
        if words and words[0].lower().startswith("x"):
            child = words[-1]
            if child == cell or os.path.isfile(os.path.join(ROOT, "cells", f"{child}.spice")) and child not in LEAF:
                found += instances(cell, child, f"{path}.{words[0].lower()}")
    return found


def inside_leaves(views):
    """Instance path of every leaf that some configuration draws, by leaf."""
    leaves = set().union(*(drawn for _, drawn in views)) if views else set()
    return {cell: instances(cell) for cell in sorted(leaves) if cell in LEAF}


def extracted_names(points, paths, leaves):
    """Node values under the names of one view. A net inside a sub-instance of a leaf is
    PATH.XINST.NET in its schematic and PATH.XINST_NET in its extraction. Every configuration
    that runs the bench draws the leaves in the first set of leaves (those nets take the
    extraction's name) and draws none of those outside the second (they keep the schematic's);
    a leaf drawn in some of them only has its inner nets left out, since no one name serves."""
    all_drawn, any_drawn = leaves
    out = {}
    for node, value in points.items():
        for cell, cell_paths in paths.items():
            path = next((path for path in cell_paths if node.startswith(path + ".x")), None)
            rest = node[len(path) + 1:] if path else ""
            if path and "." in rest:
                if cell in all_drawn:
                    node = path + "." + rest.replace(".", "_")
                elif cell in any_drawn:
                    node = None
                break
        if node is not None:
            out[node] = value
    return out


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
    """Node voltages of the released circuit and of the circuit held in reset, or None."""
    points = run_deck(deck(corner), corner, folder)
    if points is None:
        points = run_deck(settle_deck(corner), corner, folder)
        if points:
            # The gate servo's hold node still moves at the end of the transient, and
            # Newton finishes it from there.
            polished = run_deck(polish_deck(corner, points[0]), corner, folder)
            if polished:
                points = (polished[0], points[1])
    return points


def run_deck(text, corner, folder):
    """Last and first point of a deck's run, or None when it failed."""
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
    try:
        points = [{name: value for name, value in point_values(raw, index).items() if not SKIP.search(name)}
                  for index in (-1, 0)]
    except RawError:
        return None
    os.remove(raw)
    return tuple(points) if all(points) else None


class RawError(Exception):
    pass


def point_values(path, index):
    """Node voltages at one point (0 first, -1 last) of an ASCII rawfile."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}")
    names, start, body = [], None, None
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = number + 1
        elif line.startswith("Values:"):
            body = lines[number + 1:]
            break
        elif start is not None:
            fields = line.split()
            if len(fields) < 2:
                raise RawError(f"{path}: garbled variable line {line!r}")
            names.append(fields[1].lower())
    if not names or body is None:
        raise RawError(f"{path}: no variables or no values")
    tokens = " ".join(body).split()
    width = len(names) + 1
    if not tokens or len(tokens) % width:
        raise RawError(f"{path}: {len(tokens)} values do not make whole points of {width}")
    point = tokens[index * width:][:width]
    values = {}
    for name, value in zip(names, point[1:]):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            try:
                values[match.group(1)] = float(value)
            except ValueError:
                raise RawError(f"{path}: {name} is not a number: {value!r}")
    return values


def rename(node, naming, bench):
    if node in RENAMED.get(bench, {}):
        return RENAMED[bench][node]
    for old, new in naming:
        if node.startswith(old):
            return new + node[len(old):]
    return None


def copy_targets(node, copies):
    """Names of a frontend-level node in every copy, with the nets that a copy takes from it."""
    if not node.startswith("xfe."):
        return []
    net = node[len("xfe."):]
    targets = []
    for prefix, taken in copies.items():
        targets.append(prefix + net)
        for old, new in taken:
            if net == old or (old.endswith(".") and net.startswith(old)):
                targets.append(prefix + new + net[len(old):])
    return targets


def corner_values(table, node):
    typical = table["tt"]
    return [table[name].get(node, typical[node]) for name in ("slow_cold", "tt", "fast_hot")]


def guess(nodes):
    """Parameter of each node's starting value by corner, and a nodeset for each of its names."""
    lines = [f".param op_{index:04d}=" + CORNER_TEST % tuple(f"{value:.4f}" for value in values)
             for index, (_, values) in enumerate(nodes)]
    lines += [f".nodeset v({target})={{op_{index:04d}}}"
              for index, (targets, _) in enumerate(nodes) for target in targets]
    return "\n".join(lines) + "\n"


def write(folder, name, title, body):
    rule = "=" * 78
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(f"* {rule}\n* {name}  -  {title}\n* {rule}\n"
                     "* Written by scripts/op_guess.py; edit that script, not this file.\n")
        handle.write(body)


def main(argv):
    parser = argparse.ArgumentParser(prog="op_guess.py")
    parser.add_argument("--out", default=os.path.join(ROOT, "benches"))
    arguments = parser.parse_args(argv)
    table = {}
    with tempfile.TemporaryDirectory() as folder:
        for corner in corners():
            points = solve(corner, folder)
            print(f"{corner['name']}: {'converged' if points else 'did not converge, typical values used'}")
            table[corner["name"]] = points
    if not table.get("tt"):
        print("op_guess.py: the typical operating point did not converge", file=sys.stderr)
        return 1
    pick = {name: table.get(name) or table["tt"] for name in ("slow_cold", "tt", "fast_hot")}
    released = {name: points[0] for name, points in pick.items()}
    reset = {name: points[1] for name, points in pick.items()}
    title = "operating-point start, slow_cold : tt : fast_hot by vdd"
    views = config_views()
    paths = inside_leaves(views)

    def named(points, bench):
        drawn = bench_views(bench, views)
        leaves = (set.intersection(*drawn) if drawn else set(), set().union(*drawn) if drawn else set())
        return {name: extracted_names(values, paths, leaves) for name, values in points.items()}

    # single front end, started released
    for bench, naming in NAMING.items():
        nodes = []
        view = named(released, bench)
        for node in sorted(view["tt"]):
            if bench != "top" and TOP_ONLY.search(node):
                continue
            target = rename(node, naming, bench)
            if target is not None:
                nodes.append(([target], corner_values(view, node)))
        write(arguments.out, f"guess_{bench}.inc", title, guess(nodes))
        write(arguments.out, f"reach_{bench}.inc", "operating point reached from reset, and its state",
              reach(nodes, naming, bench))

    # copies of the front end, started in reset
    for bench, copies in COPIES.items():
        view = named(reset, bench)
        nodes = [(copy_targets(node, copies), corner_values(view, node))
                 for node in sorted(view["tt"]) if copy_targets(node, copies)]
        write(arguments.out, f"guess_{bench}.inc", title, guess(nodes))
        write(arguments.out, f"reach_{bench}.inc", "state of each copy after reset, before the figures",
              reach_copies(copies))
    return 0


def state_terms(level):
    """Expressions of the register code, the gate and output offsets and each margin, from a
    function that gives the expression of one state net's level (key "vdd" for the supply)."""
    code = " + ".join(f"({level(key)} gt op_half)" for key in ("en1", "en2", "en3"))
    offsets = {name: f"1000 * (({level(plus)} + {level(minus)}) / 2 - {level('vg_ref')})"
               for name, plus, minus in (("gate", "gate_p", "gate_n"), ("out", "out_p", "out_n"))}
    margins = [f"{level(high)} - {level(low)}" if low else level(high) for high, low in MARGINS]
    return code, offsets, margins


def reach(nodes, naming, bench):
    """Control block: last transient point to nodesets, operating point, state check."""
    lines = [".control"]
    if bench in EQUILIBRIUM:
        lines.append("* register state from the last point of the reset transient, the rest as guessed")
    else:
        lines.append("* last point of the reset transient")
    for index, ([target], _) in enumerate(nodes):
        if bench in EQUILIBRIUM and not REGISTER.search(target):
            continue
        lines.append(f"let op_value = v({target})[length(v({target})) - 1]")
        lines.append(f"alterparam op_{index:04d} = $&op_value")
    net = {key: rename(node, naming, bench) for key, node in STATE_NETS.items()}
    net["vdd"] = "vdd"
    code, offsets, margins = state_terms(lambda key: f"v({net[key]})")
    lines += ["reset", "set op_ok = 0", "op", "", "* state that the figures rely on",
              "* A failed operating point leaves these vectors undefined, every test below then fails,",
              "* and op_ok stays 0.",
              "let op_half = v(vdd) / 2",
              f"let op_code = {code}",
              f"let op_settle = v({net['settle']}) gt op_half",
              f"let op_gate_offset_mv = {offsets['gate']}",
              f"let op_out_offset_mv = {offsets['out']}"]
    lines.append(f"let op_margin_mv = 1000 * ({margins[0]})")
    for margin in margins[1:]:
        lines += [f"let op_value = 1000 * ({margin})", "if op_value lt op_margin_mv", "  let op_margin_mv = op_value", "end"]
    lines += ['echo "op_code = $&op_code"', 'echo "op_settle = $&op_settle"',
              'echo "op_gate_offset_mv = $&op_gate_offset_mv"', 'echo "op_out_offset_mv = $&op_out_offset_mv"',
              'echo "op_margin_mv = $&op_margin_mv"',
              "let op_points = length(v(vdd))",
              "if (op_points eq 1) and (op_code eq $expect_code) and (op_settle eq 0) and "
              f"(abs(op_gate_offset_mv) le {WINDOW_MV}) and (abs(op_out_offset_mv) le {WINDOW_MV}) and "
              f"(op_margin_mv ge {MARGIN_MV})",
              "  set op_ok = 1", "end",
              "if $op_ok eq 0",
              '  echo "op_state: not the operating point expected after reset with code $expect_code"',
              "  quit 1", "end", ".endc", ""]
    return "\n".join(lines)


def copy_nets(prefix):
    """State nets of one copy, by the keys of STATE_NETS, and the PGA's settle of a split copy."""
    nets = {key: prefix + node[len("xfe."):] for key, node in STATE_NETS.items()}
    if prefix in SPLIT_SETTLE:
        nets["settle_pga"] = prefix + SPLIT_SETTLE[prefix]
    return nets


def reach_copies(copies):
    """Saves of every copy's state nets, and a control block that checks them at reach_time."""
    lines = [".save v(vdd)"]
    lines += [".save " + " ".join(f"v({net})" for net in copy_nets(prefix).values()) for prefix in copies]
    lines += [".control", "* state of each copy at the first point from reach_time, which the figures rely on",
              "* The levels are read as plain vectors and printed as text, not as figures, because",
              "* the summary line of a run in signoff's log holds only its first 30 figures, and the",
              "* record without mismatch reads the bench's own figures from there. A copy counts only",
              "* when all its tests pass. A level that cannot be read leaves its vector undefined,",
              "* and every test on it is then false.",
              "let op_good = 0",
              "let op_late = time ge $reach_time",
              "let op_at = floor(length(time) - mean(op_late) * length(time) + 0.5)",
              "let op_vdd = v(vdd)[op_at]",
              "let op_half = op_vdd / 2"]
    for prefix in copies:
        tag = "op_" + prefix.rstrip(".").split("_")[-1]
        nets = copy_nets(prefix)
        code, offsets, margins = state_terms(lambda key: "op_vdd" if key == "vdd" else f"{tag}_{key}_v")
        lines += ["", f"* {prefix.rstrip('.')}"]
        lines += [f"let {tag}_{key}_v = v({net})[op_at]" for key, net in nets.items()]
        settles = " + ".join(f"({tag}_{key}_v gt op_half)" for key in ("settle", "settle_pga") if key in nets)
        lines += [f"let {tag}_code = {code}",
                  f"let {tag}_settle = {settles}",
                  f"let {tag}_gate_offset_mv = {offsets['gate']}",
                  f"let {tag}_out_offset_mv = {offsets['out']}"]
        lines += [f"let {tag}_margin_{index} = 1000 * ({margin})" for index, margin in enumerate(margins)]
        lines.append(f"let {tag}_margin_mv = {tag}_margin_0")
        for index in range(1, len(margins)):
            lines += [f"if {tag}_margin_{index} lt {tag}_margin_mv", f"  let {tag}_margin_mv = {tag}_margin_{index}", "end"]
        lines.append(f'echo "{prefix.rstrip(".")} state: code $&{tag}_code, settle $&{tag}_settle, '
                     f'gate offset $&{tag}_gate_offset_mv mV, output offset $&{tag}_out_offset_mv mV, '
                     f'margin $&{tag}_margin_mv mV"')
        # Every margin is tested on its own, so that one whose nets were not read fails. An
        # index past the run is clamped to its last point, so it is tested too.
        tests = ["(op_at lt length(time))", f"({tag}_code eq $expect_code)", f"({tag}_settle eq 0)",
                 f"(abs({tag}_gate_offset_mv) le {WINDOW_MV})", f"(abs({tag}_out_offset_mv) le {WINDOW_MV})"]
        tests += [f"({tag}_margin_{index} ge {MARGIN_MV})" for index in range(len(margins))]
        lines += ["if " + " and ".join(tests), "  let op_good = op_good + 1", "end"]
    lines += ["", f"if op_good lt {len(copies)}",
              '  echo "op_state: a copy is not in the state expected after reset with code $expect_code"',
              "  quit 1", "end", ".endc", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
