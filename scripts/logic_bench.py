#!/usr/bin/env python3
# ==============================================================================
# logic_bench.py  -  gain register proof and Icarus benches
# ==============================================================================
"""Checks the gain register RTL against its cell netlist and its reference model.

    logic_bench.py [--out DIR]

Prints failures (bench mismatches on the RTL and on the cell netlist, plus one for an
equivalence proof that is not reached) and reset_unknowns. Exits non-zero when a tool is
missing, a compile fails or a run ends without its summary.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from cell_netlist import NetlistError, convert, kit_models

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "gain_ctrl.sv"
CELL = ROOT / "cells" / "gain_ctrl.spice"
BENCH = ROOT / "tb" / "gain_ctrl_tb.sv"
RESET_BENCH = ROOT / "tb" / "gain_ctrl_reset_tb.sv"
TOOLS = ("iverilog", "vvp", "yosys")
TIMEOUT_S = 600


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def read_count(text, name):
    """The one integer printed as 'name = N' in text."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name}' is not a count: {values[0]}")
    return int(values[0])


def read_proof(log):
    """proven, mismatch or undecided, from the log of Yosys' temporal induction."""
    if "Induction step proven: SUCCESS!" in log:
        return "proven"
    if re.search(r"model found for base case: FAIL!", log):
        return "mismatch"
    if re.search(r"Reached maximum number of time steps|induction.*FAIL", log, re.I):
        return "undecided"
    raise BenchError("the Yosys log holds no result of the proof")


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

def run(command, cwd, log):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} did not finish in {TIMEOUT_S} s") from error
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}\n{tail}")
    return result.stdout


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    library = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    paths = {
        "spice": library / "spice" / "sg13g2_stdcell.spice",
        "verilog": library / "verilog" / "sg13g2_stdcell.v",
        "udp": library / "verilog" / "sg13g2_udp.v",
        "liberty": library / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
    }
    for path in paths.values():
        if not path.is_file():
            raise BenchError(f"kit file {path} is missing")
    return paths


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def write_netlist(kit, work):
    """The cell netlist as Verilog, and the kit's models of the cells that it uses."""
    netlist, cells = convert(CELL.read_text(), "gain_ctrl", kit["spice"].read_text(), kit["verilog"].read_text())
    (work / "gain_ctrl_cells.v").write_text(netlist)
    # Only the cells in use are passed to Icarus, because it rejects the ifnone paths of
    # other models in the library.
    (work / "kit_cells.v").write_text(kit_models(kit["verilog"].read_text(), cells))
    return work / "gain_ctrl_cells.v", work / "kit_cells.v"


def prove(kit, netlist, work):
    # The cell functions come from the kit's Liberty. clk2fflogic samples load and rst_n as
    # data, so clock edges and the asynchronous reset are compared too.
    script = f"""
read_liberty -ignore_miss_func {kit['liberty']}
read_verilog {netlist}
rename gain_ctrl gate
read_verilog -sv {RTL}
rename gain_ctrl gold
proc
flatten gold gate
clk2fflogic
opt_clean
miter -equiv -flatten -make_outputs gold gate miter
hierarchy -check -top miter
opt -fast
sat -tempinduct -prove trigger 0 -set-init-zero -maxsteps 8 -show-inputs -show-outputs miter
"""
    (work / "equiv.ys").write_text(script)
    log = run(["yosys", "-q", "-l", "equiv.log", "equiv.ys"], work, work / "equiv.out")
    return read_proof((work / "equiv.log").read_text() + log)


def simulate(name, sources, bench, top, work, specify):
    binary = work / f"{name}_{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary)]
    if specify:
        command.append("-gspecify")
    run(command + [str(bench)] + [str(source) for source in sources], work, work / f"{name}_{top}.compile.log")
    return run(["vvp", "-n", str(binary)], work, work / f"{name}_{top}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    args = parser.parse_args(argv)
    work = Path(args.out).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"not on PATH: {', '.join(missing)}")
        kit = kit_paths()
        netlist, models = write_netlist(kit, work)

        # equivalence of RTL and cells
        proof = prove(kit, netlist, work)
        print(f"equivalence of rtl/gain_ctrl.sv and cells/gain_ctrl.spice: {proof}")
        failures = 0 if proof == "proven" else 1

        # benches on both views
        unknowns = 0
        designs = {"rtl": ([RTL], False), "cells": ([netlist, models, kit["udp"]], True)}
        for name, (sources, specify) in designs.items():
            output = simulate(name, sources, BENCH, "gain_ctrl_tb", work, specify)
            for line in output.splitlines():
                if line.startswith(("FAIL", "     (")):
                    print(f"{name}: {line}")
            bench_failures = read_count(output, "failures")
            checks = read_count(output, "checks")
            if checks == 0:
                raise BenchError(f"{name}: the bench made no checks")
            print(f"{name}: {bench_failures} failures in {checks} checks")
            failures += bench_failures

            output = simulate(name, sources, RESET_BENCH, "gain_ctrl_reset_tb", work, specify)
            for line in output.splitlines():
                if line.startswith("UNKNOWN"):
                    print(f"{name}: {line}")
            unknowns += read_count(output, "reset_unknowns")
    except (BenchError, NetlistError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
