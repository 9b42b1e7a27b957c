#!/usr/bin/env python3
# ==============================================================================
# bench.py  -  model bench: block parameters, model noise, transistor noise
# ==============================================================================
"""Command bench of the model, run by signoff at one corner from the project's root.

    python3 -m model.bench

Simulates the chain through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (operating point reached
from reset, then the transistors' .noise referred to the electrode source), and the
capacitors alone. Writes model_parameters.json in $SIGNOFF_DIR, runs the model on it and
prints noise_error_db, the model's integrated noise against the transistors'.
"""

import json
import math
import os
import re
import subprocess
import sys

import numpy as np

from model import frontend
from model.parameters import ParameterError, load_parameters, save_parameters

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from netlist import flatten  # noqa: E402
from noise_report import group_shares, input_noise, read_assignments, read_pair  # noqa: E402
from wrdata import DataError  # noqa: E402

MOS_VALUES = ("ids", "gm", "gds", "sfl", "cgg", "igs", "igd", "igb")
SUFFIX = {"k": 1e3, "meg": 1e6, "g": 1e9, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# transistor groups, as the noise bench draws them
TRANSISTOR_GROUPS = [
    ("lna_gate", "xlna.xota:@gate"), ("lna_input", "xlna.xota:@channel"),
    ("lna_servo", "xlna.xservo:^drive_[pn]$"), ("lna_pr", "xlna.xnet:^xr[pn]_"),
    ("pga_gate", "xpga.xota:^in[pn]$@gate"), ("pga_input", "xpga.xota:"),
    ("pga_pr", "xpga.xnet:^xrf[pn]_"), ("lna_other", "xlna:"), ("pga_other", "xpga:"),
]


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[kgmunpf])?", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def subcircuit(text, name):
    """Element lines of one subcircuit, continuation lines joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        raw = raw.split(";")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    inside, elements = False, []
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside = True
        elif fields[0].lower() == ".ends" and inside:
            return elements
        elif inside:
            elements.append(fields)
    raise BenchError(f"no complete subcircuit {name}")


def instance(fields):
    """Name, nodes, model and parameters of an X line."""
    params = dict(field.lower().split("=", 1) for field in fields if "=" in field)
    plain = [field for field in fields if "=" not in field]
    return plain[0].lower(), plain[1:-1], plain[-1], params


def mos_list(elements):
    devices = []
    for fields in elements:
        if fields[0][0] not in "Xx":
            continue
        name, nodes, model, params = instance(fields)
        if model in ("sg13_lv_nmos", "sg13_lv_pmos") and len(nodes) == 4:
            area = spice_number(params["w"]) * spice_number(params["l"])
            devices.append({"name": name, "d": nodes[0], "g": nodes[1], "s": nodes[2],
                            "kind": model[-4:], "area": area, "ng": int(params.get("ng", "1"))})
    return devices


def capacitors(elements, plus, minus):
    """Sizes of the cap_cmim instances between two nodes, either way round."""
    sizes = []
    for fields in elements:
        if fields[0][0] not in "Xx":
            continue
        name, nodes, model, params = instance(fields)
        if model == "cap_cmim" and set(nodes) == {plus, minus}:
            sizes.append((params["w"], params["l"]))
    if not sizes:
        raise BenchError(f"no cap_cmim between {plus} and {minus}")
    return sizes


def wire_capacitance(elements, node, sibling):
    """Plain capacitors on a node; one to its differential sibling counts twice."""
    total = 0.0
    for fields in elements:
        if fields[0][0] in "Cc" and node in fields[1:3]:
            other = fields[2] if fields[1] == node else fields[1]
            total += spice_number(fields[3]) * (2 if other == sibling else 1)
    return total


def pick(devices, what, count=None, **nodes):
    """Devices matching the given terminals; drain and source may be swapped in a layout."""
    found = []
    for device in devices:
        ok = True
        for terminal, wanted in nodes.items():
            if terminal == "ds":
                ok &= set(wanted) == {device["d"], device["s"]}
            elif terminal == "either":
                ok &= wanted in (device["d"], device["s"])
            elif terminal == "kind":
                ok &= device["kind"] == wanted
            else:
                ok &= device[terminal] == wanted
        if ok:
            found.append(device)
    if not found or (count is not None and len(found) != count):
        raise BenchError(f"{what}: found {len(found)} devices")
    return found


# ------------------------------------------------------------------------------
# Device groups of the chain
# ------------------------------------------------------------------------------

def chain_groups(netlist, pga_level):
    """Device groups by their connections, each a list of (instance path, device)."""
    core = subcircuit(netlist, "lna_ota")
    core_mos = mos_list(core)
    servo = mos_list(subcircuit(netlist, "lna_gate_servo"))
    pga_ota = subcircuit(netlist, "pga_ota")
    pga_mos = mos_list(pga_ota)
    bias = mos_list(subcircuit(netlist, "bias"))
    groups = {}

    def add(key, path, devices):
        groups[key] = [(f"{path}.{device['name']}", device) for device in devices]

    # LNA core: side p is the side of inp, s1n and outp
    for side, gate, first, out in (("p", "inp", "s1n", "outp"), ("n", "inn", "s1p", "outn")):
        add(f"lna_in_nmos_{side}", "xlna.xota", pick(core_mos, "LNA NMOS input", g=gate, kind="nmos", ds=(first, "ns")))
        add(f"lna_in_pmos_{side}", "xlna.xota", pick(core_mos, "LNA PMOS input", g=gate, kind="pmos", ds=(first, "ps")))
        add(f"lna_driver_{side}", "xlna.xota", pick(core_mos, "LNA driver", g=first, kind="pmos", ds=(out, "t2")))
        add(f"lna_load_{side}", "xlna.xota", pick(core_mos, "LNA load", g="cmo", kind="nmos", ds=(out, "vss")))

    # servo at the LNA gates, and the PGA input side
    for side in ("p", "n"):
        # a drawn servo may have the sink's and source's drain on either terminal
        add(f"servo_sink_{side}", "xlna.xservo", pick(servo, "servo sink", 1, either=f"drive_{side}", kind="nmos"))
        add(f"servo_source_{side}", "xlna.xservo", pick(servo, "servo source", 1, either=f"drive_{side}", kind="pmos"))
        add(f"servo_sense_{side}", "xlna.xservo", pick(servo, "servo sense", 1, g=f"sense_{side}"))
    for side, gate, first, out in (("p", "inp", "d1p", "outp"), ("n", "inn", "d1n", "outn")):
        add(f"pga_in_{side}", "xpga.xota", pick(pga_mos, "PGA input", 1, g=gate, kind="nmos"))
        add(f"pga_load_{side}", "xpga.xota", pick(pga_mos, "PGA load", 2, d=first, kind="pmos"))
        add(f"pga_driver_{side}", "xpga.xota", pick(pga_mos, "PGA driver", 1, g=first, d=out))
        add(f"pga_sink_{side}", "xpga.xota", pick(pga_mos, "PGA sink", 1, g="cmc", d=out))

    # PR replicas: source followers from the trickle line with the drain on vss
    add("replica_lna", "xbias", pick(bias, "LNA PR replica", 1, g="prl", d="vss"))
    add("replica_pga", "xbias", pick(bias, "PGA PR replica", 1, g="prg", d="vss"))

    lna_net = subcircuit(netlist, "lna_network")
    pga_net = subcircuit(pga_level, "pga_network")
    caps = {
        "lna_c1": capacitors(lna_net, "gate_p", "in_p"),
        "lna_c2": capacitors(lna_net, "gate_p", "out_n"),
        "lna_cc": capacitors(core, "zp", "outp"),
        "pga_cu": capacitors(pga_net, "sum_p", "in_p"),
        "pga_cf": capacitors(pga_net, "sum_p", "out_n"),
        "pga_cc": capacitors(pga_ota, "d1p", "outp"),
    }
    wires = {
        "lna_gate": wire_capacitance(core, "inp", "inn"),
        "lna_pin": wire_capacitance(lna_net, "in_p", "in_n"),
        "pga_sum": wire_capacitance(pga_net, "sum_p", "sum_n"),
    }
    # The drawn LNA network brings its plate loads with its extraction, and its
    # schematic has none, so only the PGA summing node must carry a load here.
    if wires["pga_sum"] <= 0:
        raise BenchError("no wire load on the PGA summing node")
    return groups, caps, wires


def probe_lines(groups):
    """ngspice lines that print every operating-point value the groups need."""
    lines, names, index = [], {}, 0
    for key, members in groups.items():
        for path, device in members:
            for value in MOS_VALUES:
                vector = f"op_{index:04d}"
                lines.append(f"let {vector} = @n.{path}.nsg13_lv_{device['kind']}[{value}]")
                names[vector] = (path, value)
                index += 1
    for start in range(0, len(names), 40):
        chunk = list(names)[start:start + 40]
        redirect = ">" if start == 0 else ">>"
        lines.append(f"print {' '.join(chunk)} {redirect} chain_op.txt")
    return lines, names


def passive_deck(header, netlist, sizes):
    lines = ["* capacitors alone at the corner", f".include {header}", f".include {netlist}"]
    for index, (w, l) in enumerate(sizes):
        lines += [f"xc{index} a{index} 0 cap_cmim w={w} l={l}", f"v{index} a{index} 0 dc 0 ac 1"]
    lines += [".control", "ac lin 1 1k 1k"]
    for index in range(len(sizes)):
        lines.append(f"let cap_{index} = imag(-i(v{index})) / (2 * pi * 1e3)")
    lines.append("print " + " ".join(f"cap_{index}" for index in range(len(sizes))) + " > caps.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(directory, deck_name, text):
    path = os.path.join(directory, deck_name)
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(directory, deck_name.replace(".sp", ".log"))
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"ngspice failed on {deck_name} (exit {status}), see {log}")


# ------------------------------------------------------------------------------
# Parameters from the simulations
# ------------------------------------------------------------------------------

def summed(members, values, kind=None):
    """One group from its fingers: currents, gm, noise densities and areas add."""
    total = {name: 0.0 for name in ("ids", "gm", "gds", "sfl", "cgg", "ig", "igd", "area")}
    for path, device in members:
        op = values[path]
        total["ids"] += abs(op["ids"])
        total["gm"] += op["gm"]
        total["gds"] += op["gds"]
        total["sfl"] += op["sfl"]
        total["cgg"] += op["cgg"]
        total["ig"] += abs(op["igs"]) + abs(op["igd"]) + abs(op["igb"])
        total["igd"] += abs(op["igd"])
        total["area"] += device["area"]
    total["kind"] = kind or members[0][1]["kind"]
    return total


def build_parameters(groups, caps, cap_values, wires, values, environment):
    temp = float(environment["SIGNOFF_TEMP"])
    group = {key: summed(members, values) for key, members in groups.items()}

    def cap(key):
        return sum(cap_values[size] for size in caps[key])

    def replica_current(key):
        (path, device), = groups[key]
        return abs(values[path]["ids"]) / device["ng"]

    lna_amp, pga_amp, gate_node, sum_node = [], [], {"gate": [], "servo": [], "pr": []}, {"gate": [], "pr": []}
    r_lna = frontend.pr_resistance(replica_current("replica_lna"), temp)
    r_pga = frontend.pr_resistance(replica_current("replica_pga"), temp)
    for side in ("p", "n"):
        first = [group[f"lna_in_nmos_{side}"], group[f"lna_in_pmos_{side}"]]
        second = [group[f"lna_driver_{side}"], group[f"lna_load_{side}"]]
        lna_amp.append({"first": first, "second": second, "gm1": sum(g["gm"] for g in first),
                        "gds1": sum(g["gds"] for g in first), "gm2": second[0]["gm"], "cc": cap("lna_cc")})
        gate_node["gate"] += [{"noise": "gate", "ig": g["ig"]} for g in first]
        gate_node["gate"].append({"noise": "gate", "ig": group[f"servo_sense_{side}"]["ig"]})
        for key in (f"servo_sink_{side}", f"servo_source_{side}"):
            gate_node["servo"].append(dict(group[key], noise="drain", ig=group[key]["igd"]))
        gate_node["pr"].append({"noise": "pr", "r": r_lna})

        load = group[f"pga_load_{side}"]
        pga_in = group[f"pga_in_{side}"]
        pga_first = [pga_in, load]
        # diode and cross-coupled halves: their gm cancel, their noise adds
        load_members = groups[f"pga_load_{side}"]
        diode = [values[path]["gm"] for path, device in load_members if device["g"] == device["d"]]
        cross = [values[path]["gm"] for path, device in load_members if device["g"] != device["d"]]
        if len(diode) != 1 or len(cross) != 1:
            raise BenchError("PGA load is not one diode and one cross-coupled half")
        gds1 = pga_in["gds"] + load["gds"] + max(diode[0] - cross[0], 0.0)
        pga_amp.append({"first": pga_first, "second": [group[f"pga_driver_{side}"], group[f"pga_sink_{side}"]],
                        "gm1": pga_in["gm"], "gds1": gds1, "gm2": group[f"pga_driver_{side}"]["gm"],
                        "cc": cap("pga_cc")})
        sum_node["gate"].append({"noise": "gate", "ig": pga_in["ig"]})
        sum_node["pr"].append({"noise": "pr", "r": r_pga})

    def dc_gain(amp):
        side = amp[0]
        gds2 = sum(g["gds"] for g in side["second"])
        return (side["gm1"] / side["gds1"]) * (side["gm2"] / gds2)

    lna_gate_c = (group["lna_in_nmos_p"]["cgg"] + group["lna_in_pmos_p"]["cgg"]
                  + group["servo_sense_p"]["cgg"] + wires["lna_gate"])
    return {
        "corner": environment["SIGNOFF_CORNER"],
        "temp_c": temp,
        "vdd": float(environment["SIGNOFF_VDD"]),
        "electrode": electrode_values(),
        "lna": {"c1": cap("lna_c1"), "c2": cap("lna_c2"), "cc": cap("lna_cc"), "c_pin": wires["lna_pin"],
                "c_gate": lna_gate_c, "gm1": lna_amp[0]["gm1"], "dc_gain": dc_gain(lna_amp),
                "i_forward": replica_current("replica_lna"), "r_pr": r_lna,
                "amplifier": lna_amp, "gate_node": gate_node},
        "pga": {"cu": cap("pga_cu") / len(caps["pga_cu"]), "cf": cap("pga_cf"), "cc": cap("pga_cc"),
                "c_sum": group["pga_in_p"]["cgg"] + wires["pga_sum"], "gm1": pga_amp[0]["gm1"],
                "dc_gain": dc_gain(pga_amp), "i_forward": replica_current("replica_pga"), "r_pr": r_pga,
                "amplifier": pga_amp, "sum_node": sum_node},
    }


def electrode_values():
    """Rs, Cdl and Rct of the quiet electrode that the noise bench uses."""
    with open(os.path.join(ROOT, "benches", "fixture.spice")) as handle:
        elements = subcircuit(handle.read(), "electrode_quiet")
    values = {fields[0].lower(): spice_number(fields[3]) for fields in elements}
    try:
        return {"rs": values["rs"], "cdl": values["cdl"], "rct": values["rct"]}
    except KeyError as error:
        raise BenchError(f"electrode_quiet has no {error.args[0]}")


def read_probes(path, names):
    values = read_assignments(path)
    result = {}
    for vector, (device, value) in names.items():
        if vector not in values:
            raise BenchError(f"{device}[{value}] missing from {os.path.basename(path)}")
        result.setdefault(device, {})[value] = values[vector]
    return result


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        environment = {key: os.environ[key] for key in
                       ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP",
                        "SIGNOFF_VDD", "SIGNOFF_CORNER")}
    except KeyError as error:
        print(f"model bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    directory = environment["SIGNOFF_DIR"]
    try:
        with open(environment["SIGNOFF_NETLIST"]) as handle:
            netlist = handle.read()
        with open(os.path.join(ROOT, "cells", "pga.spice")) as handle:
            pga_level = handle.read()
        groups, caps, wires = chain_groups(netlist, pga_level)

        # capacitors at the corner
        sizes = sorted({size for key in caps for size in caps[key]})
        run_ngspice(directory, "caps.sp", passive_deck(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], sizes))
        measured = read_assignments(os.path.join(directory, "caps.txt"))
        cap_values = {size: measured[f"cap_{index}"] for index, size in enumerate(sizes)}

        # chain: operating point and transistor noise
        lines, names = probe_lines(groups)
        with open(os.path.join(ROOT, "model", "chain.sp")) as handle:
            deck = handle.read()
        deck = (deck.replace("@HEADER@", environment["SIGNOFF_HEADER"])
                .replace("@NETLIST@", environment["SIGNOFF_NETLIST"])
                .replace("@PROBES@", "\n".join(lines)))
        deck = re.sub(r"(\.include )(cells|benches)/", lambda m: m.group(1) + ROOT + "/" + m.group(2) + "/", deck)
        run_ngspice(directory, "chain.sp", deck)
        values = read_probes(os.path.join(directory, "chain_op.txt"), names)

        parameters = build_parameters(groups, caps, cap_values, wires, values, environment)
        path = os.path.join(directory, "model_parameters.json")
        save_parameters(path, parameters)
        parameters = load_parameters(path)

        freq, spectrum, gain = read_pair(os.path.join(directory, "chain_spectrum.txt"),
                                         os.path.join(directory, "chain_gain.txt"))
        transistors = input_noise(freq, spectrum, gain)
        midband = abs(gain[int(np.argmin(np.abs(np.log(np.asarray(freq) / 1e3))))])
        shares = group_shares(read_assignments(os.path.join(directory, "chain_terms.txt")), TRANSISTOR_GROUPS,
                              flatten(os.path.join(directory, "chain.sp")))
    except (OSError, BenchError, DataError, ParameterError, ValueError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    model_noise, model_shares = frontend.band_noise(parameters, 0, points=len(freq))
    error_db = 20 * math.log10(model_noise / transistors)
    model_gain = abs(frontend.chain_gain(np.array([1e3]), parameters, 0)[0])
    print(f"noise_error_db = {abs(error_db):.4g}")
    print(f"noise_ratio_db = {error_db:.4g}")
    print(f"model_noise_uvrms = {model_noise * 1e6:.4g}")
    print(f"transistor_noise_uvrms = {transistors * 1e6:.4g}")
    print(f"model_gain_db = {20 * math.log10(model_gain):.4g}")
    print(f"transistor_gain_db = {20 * math.log10(midband):.4g}")
    print(f"lna_pr_corner_hz = {frontend.pr_corner(parameters['lna']['r_pr'], parameters['lna']['c2']):.4g}")
    print(f"pga_pr_corner_hz = {frontend.pr_corner(parameters['pga']['r_pr'], parameters['pga']['cf']):.4g}")
    lna_upper, pga_upper = frontend.upper_corners(parameters, 0)
    print(f"lna_upper_corner_hz = {lna_upper:.4g}")
    print(f"pga_upper_corner_hz = {pga_upper:.4g}")
    for name, value in model_shares.items():
        print(f"model_{name}_uvrms = {value * 1e6:.4g}")
    for name, value in shares.items():
        print(f"transistor_{name}_uvrms = {value / midband * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
