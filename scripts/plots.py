#!/usr/bin/env python3
# ==============================================================================
# plots.py  -  datasheet plots from the whole run and the model
# ==============================================================================
"""Draw the datasheet's curves.

    plots.py noise RUN_DIR PNG      input-referred noise density at each corner of a noise run
    plots.py gain PARAMETERS PNG    gain against frequency at the four settings (model)
    plots.py cmrr PARAMETERS PNG    CMRR against frequency for one-sigma mismatch (model)

RUN_DIR is the noise bench's folder of a signoff run (build/signoff/frontend/spec/noise), with one
sub-folder per corner holding noise_spectrum.txt and noise_gain.txt. PARAMETERS is the
model_parameters.json that the model bench of the same run wrote.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import frontend, records  # noqa: E402
from model.parameters import ParameterError, load_parameters  # noqa: E402
from noise_report import input_noise, read_pair  # noqa: E402
from wrdata import DataError  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")


def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", linewidth=0.3)
    return fig, axes


def plain_log_axes(axes, xticks, yticks):
    axes.set_xticks(xticks)
    axes.set_yticks(yticks)
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
        axis.set_minor_formatter(matplotlib.ticker.NullFormatter())


def noise(run_dir, png):
    fig, axes = figure("Input-referred noise, 0 dB setting, LNA leaves extracted (whole run)",
                       "frequency (Hz)", "noise density (nV/sqrt(Hz))")
    for corner in CORNERS:
        folder = os.path.join(run_dir, corner)
        freq, spectrum, gain = read_pair(os.path.join(folder, "noise_spectrum.txt"),
                                         os.path.join(folder, "noise_gain.txt"))
        density = np.asarray(spectrum) / np.abs(np.asarray(gain, dtype=complex))
        total = input_noise(freq, spectrum, gain)
        axes.loglog(freq, density * 1e9, label=f"{corner}, {total * 1e6:.2f} uVrms")
    plain_log_axes(axes, [300, 1000, 3000, 7500], [20, 30, 50, 100, 200, 300])
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png)


def gain(parameters, png):
    p = load_parameters(parameters)
    freq = np.logspace(0, 5, 300)
    fig, axes = figure(f"Gain from the electrode source, four settings, model at {p.get('corner', 'tt')}",
                       "frequency (Hz)", "gain (dB)")
    for setting in sorted(frontend.PGA_UNITS):
        magnitude = np.abs(frontend.chain_gain(freq, p, setting))
        axes.semilogx(freq, 20 * np.log10(magnitude), label=f"{setting} dB setting")
    axes.axvspan(300, 7500, color="0.9", zorder=0)
    axes.set_ylim(0, 65)
    axes.legend(fontsize=8, loc="lower center")
    fig.tight_layout()
    fig.savefig(png)


def cmrr(parameters, png):
    p = load_parameters(parameters)
    mismatch = records.kit_mismatch(os.environ.get("PDK_ROOT", "/opt/pdk"))
    sigma_c1, sigma_c2, sigma_pr = records.one_sigma(p, mismatch)
    freq = np.logspace(np.log10(20), np.log10(7500), 200)
    cases = [("C1", dict(c1_error=(sigma_c1, -sigma_c1))),
             ("C2", dict(c2_error=(sigma_c2, -sigma_c2))),
             ("PR", dict(pr_error=(sigma_pr, -sigma_pr))),
             ("all", dict(c1_error=(sigma_c1, -sigma_c1), c2_error=(sigma_c2, -sigma_c2),
                          pr_error=(sigma_pr, -sigma_pr)))]
    fig, axes = figure(f"CMRR for one-sigma network mismatch, model at {p.get('corner', 'tt')}",
                       "frequency (Hz)", "CMRR (dB)")
    for label, case in cases:
        axes.semilogx(freq, frontend.cmrr_db(freq, p, **case), label=label)
    axes.axvline(50, color="0.5", linewidth=0.6)
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png)


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py")
    sub = parser.add_subparsers(dest="kind", required=True)
    one = sub.add_parser("noise")
    one.add_argument("run_dir")
    one.add_argument("png")
    for kind in ("gain", "cmrr"):
        one = sub.add_parser(kind)
        one.add_argument("parameters")
        one.add_argument("png")
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "noise":
            noise(arguments.run_dir, arguments.png)
        elif arguments.kind == "gain":
            gain(arguments.parameters, arguments.png)
        else:
            cmrr(arguments.parameters, arguments.png)
    except (OSError, DataError, ParameterError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
