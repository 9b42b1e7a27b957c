#!/usr/bin/env python3
# ==============================================================================
# runs_report.py  -  records of the runs kept outside CI
# ==============================================================================
"""Write a Markdown record of runs made by `signoff sim` outside CI.

    runs_report.py values  --title T --command C BENCH=LOG:FIGURE,FIGURE ...
    runs_report.py samples --title T --command C --figure NAME ... CORNER=RUNFOLDER[:HEADING] ...

--intro FILE puts a Markdown text between the title and the tables, and --views TEXT replaces the
sentence that says which blocks were simulated extracted.

values: for each bench, the named figures that `signoff sim` printed into LOG, one column per
corner, the corners that gave none with their reason, and signoff's verdict lines.
samples: for each corner, the figures named by --figure in the run.log of every sample folder
RUNFOLDER/<corner>_sample_<n>, with their least and greatest values; a sample without a figure is
listed with the last line of its log.
"""

import argparse
import math
import os
import re
import sys

from wrdata import DataError

ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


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


LEFT_OUT = re.compile(r" and \d+ more$")
RUN_FOLDER = re.compile(r"; runs in (\S+)$")


def bench_lines(path, bench, names=()):
    """Figures and failures that `signoff sim` printed for each corner of one bench.

    signoff's line for a corner counts the figures past its first thirty ('and 98 more'). Those
    of `names` are then read from the corner's run.log, in the folder that signoff names after it.
    """
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    figures, failures, waiting = {}, {}, []
    head = re.compile(rf"^{re.escape(bench)} (\S+(?: \S+=\S+)?): (.*)$")
    with open(path) as handle:
        for line in handle:
            folder = RUN_FOLDER.search(line.rstrip())
            if folder:
                for corner in waiting:
                    run_log = os.path.join(folder.group(1), bench, corner, "run.log")
                    found, _ = read_figures(run_log, names)
                    figures[corner].update((name, value) for name, value in found.items() if value is not None)
                waiting = []
            match = head.match(line.rstrip())
            if not match:
                continue
            corner, text = match.groups()
            pairs = re.findall(r"([A-Za-z_][A-Za-z0-9_]*)=([^,\s]+)", text)
            if pairs and not text.startswith("ngspice:"):
                values = {}
                for name, value in pairs:
                    try:
                        values[name] = float(value.split("..")[0])
                    except ValueError:
                        raise DataError(f"{path}: {bench} {corner}: {name} is not a number: {value!r}")
                figures[corner] = values
                if LEFT_OUT.search(text):
                    waiting.append(corner)
            else:
                failures[corner] = text
    if waiting:
        raise DataError(f"{path}: {bench} {', '.join(waiting)}: figures left out and no run folder named")
    if not figures and not failures:
        raise DataError(f"{path}: no line of bench {bench}")
    return figures, failures


def run_state(text):
    """The op_ figures and the last line of the run log that a failure names, if it is there."""
    match = re.search(r"see (\S+run\.log)", text)
    if not match or not os.path.isfile(match.group(1)):
        return ""
    state, last = [], ""
    with open(match.group(1)) as handle:
        for line in handle:
            if line.strip():
                last = line.strip()
            found = ASSIGNMENT.match(line)
            if found and found.group(1).startswith("op_"):
                state.append(f"{found.group(1)} = {found.group(2)}")
    return "; " + ", ".join(state + [f"last line `{last}`"])


VIEWS = "The LNA core is extracted and the other blocks are schematic."


def introduction(path):
    if path is None:
        return []
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read().strip()
    if not text:
        raise DataError(f"{path}: empty")
    return text.splitlines() + [""]


def values_report(title, command, benches, intro=None, views=VIEWS):
    lines = [f"# {title}", ""] + introduction(intro)
    lines += [f"Made by `{command}`, which runs `signoff sim` on each bench at every corner of",
              f"its configuration. {views}", ""]
    for bench, log, names in benches:
        figures, failures = bench_lines(log, bench, names)
        corners = list(figures) + [corner for corner in failures if corner not in figures]
        lines += [f"## {bench}", "", "The figures at each corner are:", "",
                  "| Figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
        for name in names:
            cells = [f"{figures[corner][name]:.4g}" if name in figures.get(corner, {}) else "no value"
                     for corner in corners]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        lines.append("")
        if failures:
            lines += ["Corners without figures, as signoff reported them, with the state that the run",
                      "printed before it stopped:", ""]
            lines += [f"- {corner}: `{text}`{run_state(text)}" for corner, text in failures.items()]
            lines.append("")
        judged = verdicts(log)
        if judged:
            lines += ["Signoff's verdicts:", "", "```"] + judged + ["```", ""]
        else:
            lines += ["No row of the configuration judges these figures.", ""]
    return "\n".join(lines)


def samples_report(title, command, names, corners, intro=None, views=VIEWS):
    lines = [f"# {title}", ""] + introduction(intro) + [f"Made by `{command}`. {views}", ""]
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
    parser.add_argument("--intro")
    parser.add_argument("--views", default=VIEWS)
    parser.add_argument("items", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "values":
            benches = [(bench, log, names.split(",")) for bench, log, names in pairs(arguments.items, ":")]
            text = values_report(arguments.title, arguments.command, benches, arguments.intro, arguments.views)
        else:
            if not arguments.figure:
                raise DataError("no --figure given")
            text = samples_report(arguments.title, arguments.command, arguments.figure,
                                  pairs(arguments.items, None), arguments.intro, arguments.views)
    except DataError as error:
        print(f"runs_report.py: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
