#!/usr/bin/env python3
# ==============================================================================
# noise_report.py  -  input-referred noise, NEF and group shares
# ==============================================================================
"""Refer the chain's output noise to its input and split it by device group.

    noise_report.py --spectrum S --gain G --terms T --op O [--temp C]
                    [--netlist N --group NAME=LEVEL:REGEX[@gate|@channel] ...]
                    [--pins-spectrum S2 --pins-gain G2]

S: wrdata of onoise_spectrum (frequency, V/sqrt(Hz)), with the electrodes in place.
G: wrdata of the complex gain from the electrode source to the output on the same frequencies.
S2, G2: the same with the input pins driven from a low impedance, printed as vn_pins_uvrms.
T: 'print all' of the noise2 plot (onoise_total_<device>[_<source>] = V rms).
O: 'print' of idd_lna (A), the current that the NEF is taken on.
N: the deck that ran, whose devices the groups are drawn from (scripts/netlist.py).
Group shares are each group's integrated output noise over the gain at the point nearest 1 kHz.
A group is a rule LEVEL:REGEX on the devices' nets (netlist.select); '@gate' after it keeps only a
device's gate-current sources, '@channel' only the others. A group that takes nothing fails.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

from netlist import flatten, owner, select
from wrdata import DataError, read_columns, resolve

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
GATE_SOURCES = ("igig", "igs", "igd")


def read_assignments(path):
    path = resolve(path)
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            try:
                if not equals:
                    raise ValueError
                number_value = float(value)
            except ValueError:
                raise DataError(f"{path}:{number}: not 'name = number': {line.strip()[:60]}")
            if not math.isfinite(number_value):
                raise DataError(f"{path}:{number}: value not finite")
            # the models list some sources twice, once empty; keep the larger
            key = name.strip()
            values[key] = max(values.get(key, 0.0), number_value)
    if not values:
        raise DataError(f"{path}: empty")
    return values


def input_noise(freq, output_density, gain):
    freq = np.asarray(freq, dtype=float)
    if freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise DataError("frequency must rise over at least three points")
    magnitude = np.abs(np.asarray(gain, dtype=complex))
    if np.any(magnitude <= 0):
        raise DataError("gain is zero somewhere")
    density = (np.asarray(output_density, dtype=float) / magnitude) ** 2
    return math.sqrt(float(np.sum((density[1:] + density[:-1]) * np.diff(freq)) / 2))


def noise_efficiency(noise_rms, current, temperature_c, bandwidth):
    if current <= 0 or bandwidth <= 0:
        raise DataError("current and bandwidth must be positive")
    kelvin = temperature_c + 273.15
    thermal_voltage = BOLTZMANN * kelvin / CHARGE
    return noise_rms * math.sqrt(2 * current / (math.pi * thermal_voltage * 4 * BOLTZMANN * kelvin * bandwidth))


def device_terms(terms):
    """Split onoise_total_<device>_<source> into {device: {source: rms}}; '' is the device's total."""
    prefix = "onoise_total_"
    names = {name[len(prefix):] for name in terms if name.startswith(prefix)}
    devices = {}
    for name in names:
        device, source = name, ""
        cuts = [index for index, char in enumerate(name) if char == "_"]
        for cut in reversed(cuts):
            if name[:cut] in names:
                device, source = name[:cut], name[cut + 1:]
                break
        devices.setdefault(device, {})[source] = terms[prefix + name]
    return devices


def group_shares(terms, groups, devices):
    """Each device's gate-current and channel parts go to the first group that takes them.

    A group is LEVEL:REGEX of netlist.select, optionally followed by @gate or @channel. Every
    group must take some part of some device, or the split is refused."""
    index = {device.path: device for device in devices}
    rules = []
    for name, pattern in groups:
        rule, part = pattern, ""
        if pattern.endswith(("@gate", "@channel")):
            rule, _, part = pattern.rpartition("@")
        rules.append((name, part, {id(device) for device in select(devices, rule)}))
    shares = {name: 0.0 for name, _ in groups}
    shares["other"] = 0.0
    taken = {name: 0 for name, _ in groups}
    for device_name, sources in device_terms(terms).items():
        device = owner(index, device_name)
        whole = sources.get("", 0.0) ** 2
        gate = sum(value**2 for source, value in sources.items() if source.split("_")[0] in GATE_SOURCES)
        parts = {"gate": min(gate, whole), "channel": max(whole - gate, 0.0)}
        for part, value in parts.items():
            claim = "other"
            for name, wanted, members in rules:
                if device is not None and wanted in ("", part) and id(device) in members:
                    claim = name
                    taken[name] += 1
                    break
            shares[claim] += value
    empty = [name for name, count in taken.items() if count == 0]
    if empty:
        raise DataError(f"no device in group {', '.join(empty)}")
    return {name: math.sqrt(value) for name, value in shares.items()}


def read_pair(spectrum_path, gain_path):
    """Frequencies, output noise density and complex gain from two wrdata files."""
    spectrum = read_columns(spectrum_path, 2, min_rows=3)
    gain_rows = read_columns(gain_path, 3, min_rows=3)
    if len(spectrum) != len(gain_rows) or any(
            abs(a[0] - b[0]) > 1e-6 * a[0] for a, b in zip(spectrum, gain_rows)):
        raise DataError("spectrum and gain are not on the same frequencies")
    return ([row[0] for row in spectrum], [row[1] for row in spectrum],
            [complex(row[1], row[2]) for row in gain_rows])


def main(argv):
    parser = argparse.ArgumentParser(prog="noise_report.py")
    parser.add_argument("--spectrum", required=True)
    parser.add_argument("--gain", required=True)
    parser.add_argument("--terms", required=True)
    parser.add_argument("--op", required=True)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--netlist")
    parser.add_argument("--group", action="append", default=[])
    parser.add_argument("--pins-spectrum")
    parser.add_argument("--pins-gain")
    arguments = parser.parse_args(argv)
    try:
        temperature = arguments.temp
        if temperature is None:
            if "SIGNOFF_TEMP" not in os.environ:
                raise DataError("no temperature: give --temp or SIGNOFF_TEMP")
            temperature = float(os.environ["SIGNOFF_TEMP"])
        freq, spectrum, gain = read_pair(arguments.spectrum, arguments.gain)
        noise = input_noise(freq, spectrum, gain)
        pins = None
        if (arguments.pins_spectrum is None) != (arguments.pins_gain is None):
            raise DataError("--pins-spectrum and --pins-gain go together")
        if arguments.pins_spectrum is not None:
            pins = input_noise(*read_pair(arguments.pins_spectrum, arguments.pins_gain))
        current = read_assignments(arguments.op).get("idd_lna")
        if current is None:
            raise DataError("idd_lna missing from the operating point file")
        nef = noise_efficiency(noise, current, temperature, freq[-1] - freq[0])
        groups = []
        for group in arguments.group:
            name, equals, pattern = group.partition("=")
            if not equals or not name or not pattern:
                raise DataError(f"bad group {group!r}")
            groups.append((name, pattern))
        if groups and not arguments.netlist:
            raise DataError("--group needs --netlist")
        devices = flatten(arguments.netlist) if groups else []
        terms = read_assignments(arguments.terms)
        midband = abs(gain[int(np.argmin(np.abs(np.log(np.asarray(freq) / 1e3))))])
        shares = group_shares(terms, groups, devices)
    except DataError as error:
        print(f"noise_report.py: {error}", file=sys.stderr)
        return 1
    print(f"vn_in_uvrms = {noise * 1e6:.4g}")
    print(f"nef = {nef:.4g}")
    if pins is not None:
        print(f"vn_pins_uvrms = {pins * 1e6:.4g}")
    for name, value in shares.items():
        print(f"share_{name}_uvrms = {value / midband * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
