#!/usr/bin/env python3
# ==============================================================================
# runs_report.py  -  records of the runs kept outside CI
# ==============================================================================
"""Write a Markdown record of runs made by `signoff sim` outside CI.

    runs_report.py values  --title T --command C BENCH=SIMFOLDER:LOG ...
    runs_report.py samples --title T --command C --figure NAME ... CORNER=RUNFOLDER[:HEADING] ...

values: for each bench, the figures of values.csv in SIMFOLDER/spec, one column per corner,
followed by the verdict lines that signoff printed into LOG.
samples: for each corner, the figures named by --figure in the run.log of every sample folder
RUNFOLDER/<corner>_sample_<n>, with their least and greatest values; a sample without a figure is
listed with the last line of its log.
"""

import argparse
import csv
import math
import os
import re
import sys

from wrdata import DataError

ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_values(path):
    """Rows of values.csv as {row: {where: value}}, keeping the order of first appearance."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DataError(f"{path}: not a values table")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DataError(f"{path}:{number}: not a number: {record['value']!r}")
            table.setdefault(record["row"], {})[record["where"]] = value
    return table


def verdicts(path):
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    with open(path) as handle:
        return [line.rstrip() for line in handle if line.startswith("row ")]


def read_figures(path, names):
    """Named figures echoed into a run log; None for a name that the run never printed."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    found = dict.fromkeys(names)
    last = ""
    with open(path) as handle:
        for line in handle:
            if line.strip():
                last = line.strip()
            match = ASSIGNMENT.match(line)
            if match and match.group(1) in found:
                try:
                    value = float(match.group(2))
                except ValueError:
                    raise DataError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}")
                if math.isfinite(value):
                    found[match.group(1)] = value
    return found, last


def spread(values):
    """Least and greatest of the values that exist, or None when there are none."""
    present = [value for value in values if value is not None]
    if not present:
        return None
    return min(present), max(present)


def sample_folders(folder, corner):
    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)$")
    if not os.path.isdir(folder):
        raise DataError(f"{folder}: no such folder")
    found = []
    for name in os.listdir(folder):
        match = pattern.match(name)
        if match:
            found.append((int(match.group(1)), os.path.join(folder, name)))
    if not found:
        raise DataError(f"{folder}: no samples of {corner}")
    return sorted(found)


def values_report(title, command, benches):
    lines = [f"# {title}", "", f"Made by `{command}`; the figures are signoff's, from the schematic.", ""]
    for bench, sim, log in benches:
        table = read_values(os.path.join(sim, "spec", "values.csv"))
        corners = []
        for row in table.values():
            corners += [where for where in row if where not in corners]
        lines += [f"## {bench}", ""]
        if table:
            lines += ["The figures of each row at each corner are:", "",
                      "| Row | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
            for name, row in table.items():
                cells = [f"{row[where]:.4g}" if where in row else "no value" for where in corners]
                lines.append(f"| {name} | " + " | ".join(cells) + " |")
            lines.append("")
        else:
            lines += ["No run of this bench gave a figure.", ""]
        lines += ["Signoff printed:", "", "```"] + verdicts(log) + ["```", ""]
    return "\n".join(lines)


def samples_report(title, command, names, corners):
    lines = [f"# {title}", "", f"Made by `{command}`; the figures are from the schematic.", ""]
    for corner, place in corners:
        folder, _, heading = place.partition(":")
        samples = sample_folders(folder, corner)
        figures, misses = [], []
        for number, path in samples:
            found, last = read_figures(os.path.join(path, "run.log"), names)
            figures.append((number, found))
            if any(value is None for value in found.values()):
                misses.append((number, last))
        lines += [f"## {heading or corner}", "", f"{len(samples)} samples. The spread of each figure is:", "",
                  "| Figure | Samples with a value | Least | Greatest |", "|---|---|---|---|"]
        for name in names:
            values = [found[name] for _, found in figures]
            bounds = spread(values)
            count = sum(value is not None for value in values)
            least, greatest = (f"{bounds[0]:.4g}", f"{bounds[1]:.4g}") if bounds else ("none", "none")
            lines.append(f"| {name} | {count} | {least} | {greatest} |")
        lines += ["", "Each sample's figures are:", "",
                  "| Sample | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
        for number, found in figures:
            cells = [f"{found[name]:.4g}" if found[name] is not None else "no value" for name in names]
            lines.append(f"| {number} | " + " | ".join(cells) + " |")
        lines.append("")
        if misses:
            lines += ["Samples without every figure, with the last line of their log:", ""]
            lines += [f"- sample {number}: `{last}`" for number, last in misses]
            lines.append("")
    return "\n".join(lines)


def pairs(items, separator):
    result = []
    for item in items:
        key, equals, value = item.partition("=")
        if not equals or not key or not value:
            raise DataError(f"bad argument {item!r}")
        result.append((key, value) if separator is None else (key, *value.split(separator, 1)))
        if separator is not None and len(result[-1]) != 3:
            raise DataError(f"bad argument {item!r}")
    return result


def main(argv):
    parser = argparse.ArgumentParser(prog="runs_report.py")
    parser.add_argument("kind", choices=["values", "samples"])
    parser.add_argument("--title", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--figure", action="append", default=[])
    parser.add_argument("items", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "values":
            text = values_report(arguments.title, arguments.command, pairs(arguments.items, ":"))
        else:
            if not arguments.figure:
                raise DataError("no --figure given")
            text = samples_report(arguments.title, arguments.command, arguments.figure,
                                  pairs(arguments.items, None))
    except DataError as error:
        print(f"runs_report.py: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
