# ==============================================================================
# netlist.py  -  flattened devices of a deck, found by their nets
# ==============================================================================
"""Flatten a SPICE deck into its devices, each with its nets as seen from every level above.

An extracted leaf numbers its devices afresh but keeps the schematic's net names, a net of a
sub-instance becoming INSTANCE_NET (x1/n becomes x1_n). Nets below a level are named that way
here too, so that a rule on nets picks the same devices in a schematic and in an extracted leaf.

A rule is LEVEL:REGEX. It takes the devices under the instance path LEVEL that have a terminal
on a net, named as inside LEVEL, that REGEX finds; an empty REGEX takes every device under LEVEL.
"""

import os
import re

from wrdata import DataError, resolve

# element letters and the number of nets each has
ELEMENT_NETS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 4, "g": 4, "f": 2, "h": 2, "q": 3, "m": 4}
# kit libraries hold models, never the project's levels
KIT_FOLDERS = ("/libs.tech/", "/libs.ref/")


class Device:
    def __init__(self, path, nets):
        self.path = path
        self.nets = nets

    def nets_in(self, level):
        """Names of the device's nets inside the instance at level ("" for the deck)."""
        return self.nets.get(level, ())


def logical_lines(path, seen=None):
    """Lines of a deck and of the files it .includes, continuations joined, comments dropped."""
    seen = set() if seen is None else seen
    path = resolve(path)
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    seen.add(os.path.realpath(path))
    lines = []
    with open(path) as handle:
        raw = handle.read().splitlines()
    for number, text in enumerate(raw):
        text = text.split(";")[0].rstrip()
        if number == 0 or not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
            continue
        fields = text.split()
        if fields[0].lower() == ".include" and len(fields) > 1:
            target = fields[1].strip("'\"")
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            if any(folder in target for folder in KIT_FOLDERS) or os.path.realpath(target) in seen:
                continue
            lines.extend(logical_lines(target, seen))
            continue
        lines.append(text)
    return lines


def parse(lines):
    """Subcircuits by name (ports, element lines) and the deck's own element lines."""
    subcircuits, top, current, control = {}, [], None, False
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".subckt":
            if len(fields) < 2 or current is not None:
                raise DataError(f"subcircuit without a name or inside another: {line[:60]}")
            current = (fields[1].lower(), [field for field in fields[2:] if "=" not in field], [])
        elif keyword == ".ends":
            if current is None:
                raise DataError(".ends without .subckt")
            subcircuits[current[0]] = current[1:]
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            current[2].append(fields)
        else:
            top.append(fields)
    if current is not None:
        raise DataError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def element_nets(fields):
    """Nets of one element line and the subcircuit it calls (None for a primitive)."""
    letter = fields[0][0].lower()
    if letter == "x":
        nodes = [field for field in fields[1:] if "=" not in field]
        if not nodes:
            raise DataError(f"instance without a subcircuit: {' '.join(fields)[:60]}")
        return nodes[:-1], nodes[-1].lower()
    count = ELEMENT_NETS.get(letter, 0)
    return fields[1:1 + count], None


def flatten(deck):
    """Every device of a deck, a kit subcircuit or primitive element, with its nets by level."""
    subcircuits, top = parse(logical_lines(deck))
    devices = []

    def expand(elements, level, names, depth):
        if depth > 20:
            raise DataError(f"subcircuits nested past 20 levels at {level}")
        for fields in elements:
            nets, called = element_nets(fields)
            name = fields[0].lower()
            path = f"{level}.{name}" if level else name
            seen = [names(net) for net in nets]
            if called in subcircuits:
                ports, body = subcircuits[called]
                if len(ports) != len(nets):
                    raise DataError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {called}")
                outer = dict(zip(ports, seen))
                expand(body, path, lambda net, outer=outer, path=path: inner_names(net, outer, path), depth + 1)
            elif nets:
                devices.append(Device(path, merge(seen)))

    def inner_names(net, outer, path):
        if net in outer:
            return {**outer[net], path: net}
        names, parts = {path: net}, path.split(".")
        for cut in range(len(parts)):
            level = ".".join(parts[:cut])
            names[level] = "_".join(parts[cut:] + [net])
        return names

    expand(top, "", lambda net: {"": net}, 0)
    if not devices:
        raise DataError(f"{deck}: no device")
    return devices


def merge(seen):
    nets = {}
    for names in seen:
        for level, name in names.items():
            nets.setdefault(level, []).append(name)
    return {level: tuple(names) for level, names in nets.items()}


def select(devices, rule):
    """Devices that a rule LEVEL:REGEX takes."""
    level, colon, pattern = rule.partition(":")
    if not colon or not level:
        raise DataError(f"rule {rule!r} is not LEVEL:REGEX")
    try:
        regex = re.compile(pattern)
    except re.error as error:
        raise DataError(f"rule {rule!r}: {error}")
    prefix = level.lower() + "."
    return [device for device in devices if device.path.startswith(prefix)
            and (not pattern or any(regex.search(net) for net in device.nets_in(level.lower())))]


def owner(index, name):
    """The device of an index by path that a simulator name (n.PATH.inner, r.PATH) belongs to."""
    parts = name.lower().split(".")[1:]
    for cut in range(len(parts), 0, -1):
        device = index.get(".".join(parts[:cut]))
        if device is not None:
            return device
    return None
