#!/usr/bin/env python3
# ==============================================================================
# records.py  -  model record of noise, CMRR and PR corner
# ==============================================================================
"""Write the model record in Markdown from parameter files of the model bench.

    python3 -m model.records --command "make model-records" CORNER=PARAMETERS.json ...

The first corner given is the one that the noise density, CMRR and PR corner sections use.
The mismatch of the pseudoresistor devices and followers and of cap_cmim is read from the
kit's mismatch libraries under $PDK_ROOT.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

from model import frontend
from model.parameters import ParameterError, load_parameters

SAMPLES = 2000
FREQUENCIES = (50, 100, 300, 500, 1000, 2000, 5000, 7500)
PR_AREA_UM2 = 0.15 * 20
FOLLOWER_AREA_UM2 = 0.3 * 8


def kit_mismatch(pdk_root):
    """Pelgrom threshold coefficients (V um) and the cap_cmim area coefficient."""
    models = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    values = {}
    with open(os.path.join(models, "sg13g2_moslv_mismatch.lib")) as handle:
        text = handle.read()
    for kind in ("nmos", "pmos"):
        match = re.search(rf"sg13g2_lv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise ParameterError(f"no delvto mismatch for {kind} in the kit")
        values[kind] = float(match.group(1))
    with open(os.path.join(models, "capacitors_mod_mismatch.lib")) as handle:
        match = re.search(r"cap_carea_mm='agauss\(1,\s*([0-9.eE+-]+)", handle.read())
    if not match:
        raise ParameterError("no cap_cmim mismatch in the kit")
    values["cap"] = float(match.group(1))
    return values


def pr_vsg_sigma(mismatch):
    """Vsg spread of one PR device: its own threshold, its follower's and its sink's."""
    pr = mismatch["pmos"] / math.sqrt(PR_AREA_UM2)
    follower = mismatch["nmos"] / math.sqrt(FOLLOWER_AREA_UM2)
    return math.sqrt(pr**2 + 2 * follower**2)


def one_sigma(p, mismatch):
    """One-sigma relative spreads of C1, C2 and the LNA pseudoresistor."""
    sigma_cap_c1 = mismatch["cap"] / math.sqrt(p["lna"]["c1"] / 1.5e-15 / 6) / math.sqrt(6)
    sigma_cap_c2 = mismatch["cap"] / math.sqrt(p["lna"]["c2"] / 1.5e-15)
    slope = frontend.SLOPE_FACTOR["pmos"]
    sigma_pr = pr_vsg_sigma(mismatch) / (slope * frontend.thermal_voltage(p["temp_c"])) / 2
    return sigma_cap_c1, sigma_cap_c2, sigma_pr


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def record(corners, command, mismatch):
    name, p = corners[0]
    out = ["# Model record", ""]
    out.append(f"Every figure below comes from the Python model (model/frontend.py), written by `{command}`. "
               "Its parameters come from the model bench (`signoff sim signoff/frontend.toml model`), which "
               "takes them from the operating point of the chain with the LNA core extracted, and "
               "measures the capacitors alone, at each corner.")
    out.append("")

    # noise at every setting
    out += ["## 1 Noise at every gain setting", ""]
    out.append("The table gives the noise integrated over 300 Hz to 7.5 kHz and referred to the electrode "
               "source, in uVrms, with the model's gain at 1 kHz.")
    out.append("")
    rows = []
    for corner, parameters in corners:
        for setting in sorted(frontend.PGA_UNITS):
            noise, _ = frontend.band_noise(parameters, setting)
            gain = abs(frontend.chain_gain(np.array([1e3]), parameters, setting)[0])
            rows.append([corner, f"{setting} dB", f"{20 * math.log10(gain):.2f}", f"{noise * 1e6:.2f}"])
    out += [table(["corner", "setting", "gain (dB)", "noise (uVrms)"], rows), ""]

    # poles
    out += ["## 2 Poles", ""]
    out.append("The table gives the pseudoresistor corners (4 UT / I_F with C2 or Cf) and the closed-loop "
               "upper corners (the loop's unity-gain frequency from gm and the Miller capacitor), in Hz. The PGA's feedback factor is the same at every setting, because the disabled units stay on the summing node.")
    out.append("")
    rows = []
    for corner, parameters in corners:
        lna, pga = parameters["lna"], parameters["pga"]
        rows.append([corner, f"{frontend.pr_corner(lna['r_pr'], lna['c2']):.1f}",
                     f"{frontend.pr_corner(pga['r_pr'], pga['cf']):.1f}"]
                    + [f"{value:.0f}" for value in frontend.upper_corners(parameters, 0)]
                    + [f"{frontend.upper_corners(parameters, 18)[1]:.0f}"])
    out += [table(["corner", "LNA PR", "PGA PR", "LNA upper", "PGA upper, 0 dB", "PGA upper, 18 dB"], rows), ""]

    # density
    out += ["## 3 Noise density", ""]
    out.append(f"The table gives the input-referred density at {name}, 0 dB setting, in nV/sqrt(Hz), "
               "by group and in total.")
    out.append("")
    freq = np.array([f for f in FREQUENCIES if f >= frontend.BAND[0]], dtype=float)
    terms = frontend.noise_terms(freq, p, 0)
    names = list(terms)
    rows = []
    for index, f in enumerate(freq):
        total = sum(terms[key][index] for key in names)
        rows.append([f"{f:g}"] + [f"{math.sqrt(terms[key][index]) * 1e9:.1f}" for key in names]
                    + [f"{math.sqrt(total) * 1e9:.1f}"])
    out += [table(["Hz"] + names + ["total"], rows), ""]

    # CMRR
    sigma_cap_c1, sigma_cap_c2, sigma_pr = one_sigma(p, mismatch)
    sigma_vsg = pr_vsg_sigma(mismatch)
    slope = frontend.SLOPE_FACTOR["pmos"]
    out += ["## 4 CMRR against frequency", ""]
    out.append(f"The LNA converts common mode into differential signal through the mismatch of C1, C2 and the "
               f"pseudoresistors; the amplifier's own rejection is taken as complete. The table gives the CMRR at "
               f"{name} for one-sigma deviations of opposite sign on the two sides: C1 {sigma_cap_c1 * 100:.2f} %, "
               f"C2 {sigma_cap_c2 * 100:.2f} % and PR resistance {sigma_pr * 100:.1f} %, each alone and together. "
               "The capacitor spread is the kit's 1 % over the square root of the area (about 1.5 fF/um2), the "
               "PR spread that of four devices whose Vsg moves with their own threshold and with their "
               "follower's and sink's.")
    out.append("")
    cases = [("C1", dict(c1_error=(sigma_cap_c1, -sigma_cap_c1))),
             ("C2", dict(c2_error=(sigma_cap_c2, -sigma_cap_c2))),
             ("PR", dict(pr_error=(sigma_pr, -sigma_pr))),
             ("all", dict(c1_error=(sigma_cap_c1, -sigma_cap_c1), c2_error=(sigma_cap_c2, -sigma_cap_c2),
                          pr_error=(sigma_pr, -sigma_pr)))]
    freq = np.array(FREQUENCIES, dtype=float)
    rows = []
    for index, f in enumerate(freq):
        rows.append([f"{f:g}"] + [f"{frontend.cmrr_db(freq, p, **case)[index]:.1f}" for _, case in cases])
    out += [table(["Hz"] + [label for label, _ in cases], rows), ""]

    # PR corner
    out += ["## 5 Pseudoresistor corner over mismatch", ""]
    out.append(f"Each PR device conducts the replica's forward current at zero bias, so the LNA's PR is "
               f"4 UT / I_F. The table gives the LNA's PR corner with C2 over {SAMPLES} samples (seed 1) "
               f"at each corner, with a Vsg spread of {sigma_vsg * 1e3:.2f} mV a device.")
    out.append("")
    rows = []
    for corner, parameters in corners:
        lna = parameters["lna"]
        nominal = frontend.pr_corner(lna["r_pr"], lna["c2"])
        spread = frontend.pr_corner_spread(lna["i_forward"], lna["c2"], parameters["temp_c"], sigma_vsg, slope, SAMPLES)
        low, median, high = np.percentile(spread, [0.135, 50, 99.865])
        rows.append([corner, f"{lna['i_forward'] * 1e12:.1f}", f"{nominal:.1f}", f"{median:.1f}",
                     f"{low:.1f} to {high:.1f}"])
    out += [table(["corner", "I_F (pA)", "nominal (Hz)", "median (Hz)", "+-3 sigma (Hz)"], rows), ""]
    return "\n".join(out)


def main(argv):
    parser = argparse.ArgumentParser(prog="records.py")
    parser.add_argument("--command", required=True)
    parser.add_argument("corners", nargs="+", help="CORNER=PARAMETERS.json")
    arguments = parser.parse_args(argv)
    try:
        corners = []
        for item in arguments.corners:
            corner, equals, path = item.partition("=")
            if not equals:
                raise ParameterError(f"not CORNER=FILE: {item}")
            corners.append((corner, load_parameters(path)))
        if "PDK_ROOT" not in os.environ:
            raise ParameterError("PDK_ROOT is not set")
        text = record(corners, arguments.command, kit_mismatch(os.environ["PDK_ROOT"]))
    except (ParameterError, OSError, ValueError) as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
