#!/usr/bin/env python3
# ==============================================================================
# cell_netlist.py  -  standard-cell SPICE subcircuit to structural Verilog
# ==============================================================================
"""Writes a SPICE subcircuit built from the kit's standard cells as a Verilog netlist.

    cell_netlist.py SPICE SUBCKT --cells KIT_SPICE --verilog KIT_VERILOG [-o OUT]

Pin order comes from the kit's SPICE library and pin direction from its Verilog models.
Each cell's VDD and VSS must reach the subcircuit's own supply ports, which the Verilog drops.
"""

import argparse
import re
import sys

SUPPLY_PINS = {"VDD", "VSS"}


class NetlistError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with comments removed and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subckts(text):
    """Map of subcircuit name (lower case) to (ports, instance lines)."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt in {current}")
            if len(tokens) < 2:
                raise NetlistError(".subckt without a name")
            current = tokens[1].lower()
            ports = [token for token in tokens[2:] if "=" not in token]
            subckts[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None:
            subckts[current][1].append(tokens)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return subckts


def read_directions(text):
    """Map of kit cell name to its set of output pins, from the Verilog models."""
    directions = {}
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S):
        name, body = match.group(1), match.group(3)
        outputs = set()
        for declaration in re.finditer(r"\boutput\s+([^;]+);", body):
            outputs.update(part.strip() for part in declaration.group(1).split(","))
        directions[name.lower()] = outputs
    return directions


def convert(spice_text, subckt, cells_text, verilog_text):
    """Verilog text of SUBCKT, and the list of kit cells that it uses."""
    subckts = read_subckts(spice_text)
    if subckt.lower() not in subckts:
        raise NetlistError(f"subcircuit {subckt} not found")
    ports, instances = subckts[subckt.lower()]
    cells = read_subckts(cells_text)
    outputs_of = read_directions(verilog_text)

    supplies = [port for port in ports if port.lower() in ("vdd", "vss")]
    if len(supplies) != 2:
        raise NetlistError(f"{subckt} must have the ports vdd and vss")
    supply_net = {"VDD": supplies[0] if supplies[0].lower() == "vdd" else supplies[1],
                  "VSS": supplies[0] if supplies[0].lower() == "vss" else supplies[1]}
    signals = [port for port in ports if port not in supplies]

    driven = {}
    used = {}
    lines = []
    nets = set()
    for tokens in instances:
        name = tokens[0]
        if not name.lower().startswith("x"):
            raise NetlistError(f"{name}: only kit cells may stand in a logic netlist")
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) < 2:
            raise NetlistError(f"{name}: no cell name")
        cell = positional[-1].lower()
        connections = positional[:-1]
        if cell not in cells:
            raise NetlistError(f"{name}: {cell} is not a kit cell")
        if cell not in outputs_of:
            raise NetlistError(f"{name}: {cell} has no Verilog model")
        pins = cells[cell][0]
        if len(pins) != len(connections):
            raise NetlistError(f"{name}: {len(connections)} nets for the {len(pins)} pins of {cell}")
        used[cell] = True

        bindings = []
        for pin, net in zip(pins, connections):
            if pin in SUPPLY_PINS:
                if net != supply_net[pin]:
                    raise NetlistError(f"{name}: {pin} is on {net}, not {supply_net[pin]}")
                continue
            if net in supplies:
                raise NetlistError(f"{name}: signal pin {pin} is tied to the supply {net}")
            if pin in outputs_of[cell]:
                if net in driven:
                    raise NetlistError(f"{net} is driven by both {driven[net]} and {name}")
                driven[net] = name
            nets.add(net)
            bindings.append(f".{pin}({net})")
        lines.append(f"  {cell} {name} ({', '.join(bindings)});")

    outputs = [port for port in signals if port in driven]
    inputs = [port for port in signals if port not in driven]
    for net in sorted(nets - set(signals)):
        if net not in driven:
            raise NetlistError(f"internal net {net} has no driver")
    floating = [port for port in inputs if port not in nets]
    if floating:
        raise NetlistError(f"ports not connected to any cell: {', '.join(floating)}")

    wires = sorted(nets - set(signals))
    text = [f"module {subckt} ("]
    declarations = [f"  input  wire {port}" for port in inputs] + [f"  output wire {port}" for port in outputs]
    text.append(",\n".join(declarations))
    text.append(");")
    if wires:
        text.append("")
        text.append("  wire " + ", ".join(wires) + ";")
    text.append("")
    text.extend(lines)
    text.append("")
    text.append("endmodule")
    return "\n".join(text) + "\n", sorted(used)


def kit_models(verilog_text, cells):
    """The kit's Verilog models of the given cells alone, with the library's timescale."""
    timescale = re.search(r"^`timescale\s+\S+\s*/\s*\S+", verilog_text, re.M)
    parts = [timescale.group(0)] if timescale else []
    for cell in cells:
        match = re.search(r"^module\s+%s\b.*?^endmodule\b" % re.escape(cell), verilog_text, re.S | re.M)
        if not match:
            raise NetlistError(f"{cell} has no Verilog model")
        parts.append("`celldefine\n" + match.group(0) + "\n`endcelldefine")
    return "\n\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("spice")
    parser.add_argument("subckt")
    parser.add_argument("--cells", required=True, help="the kit's standard-cell SPICE library")
    parser.add_argument("--verilog", required=True, help="the kit's standard-cell Verilog models")
    parser.add_argument("-o", "--output")
    args = parser.parse_args(argv)
    try:
        with open(args.spice) as handle:
            spice_text = handle.read()
        with open(args.cells) as handle:
            cells_text = handle.read()
        with open(args.verilog) as handle:
            verilog_text = handle.read()
        text, _ = convert(spice_text, args.subckt, cells_text, verilog_text)
    except (OSError, NetlistError) as error:
        print(f"cell_netlist: {error}", file=sys.stderr)
        return 1
    if args.output:
        with open(args.output, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
