#!/usr/bin/env python3
# ==============================================================================
# tone.py  -  tone amplitude, gain and THD from a transient
# ==============================================================================
"""Least-squares fits of a tone and its harmonics to ngspice wrdata output.

    tone.py gain FILE --freq F --window T0:T1:NOMINAL_DB ...   prints gain_CODE_db and gain_error_db
    tone.py thd  FILE --freq F --from T0 --to T1               prints thd_pct
    tone.py harmonics NAME=FILE ... --freq F --from T0 --to T1  prints NAME_cap_pa, NAME_hK_pct, NAME_hd_pct

FILE holds wrdata of two vectors, the input and the output: time, v_in, time, v_out. For
harmonics the two vectors are currents, a capacitor's and that of the element across it; each
harmonic of the second is given as a percentage of the first's fundamental.
The fit works on the simulator's uneven time steps, so no resampling is needed.
"""

import argparse
import cmath
import math
import sys

import numpy as np

from wrdata import DataError, read_columns


def fit_phasors(time, value, freq, harmonics=1):
    """Harmonics 1..N of freq as complex amplitudes (angle from sine), with an offset and a slope taken out."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 8 * harmonics + 8:
        raise DataError(f"{time.size} points are too few for {harmonics} harmonics")
    span = time[-1] - time[0]
    if span * freq < 0.999:
        raise DataError(f"window of {span:.3g} s holds less than one period of {freq:g} Hz")
    columns = [np.ones_like(time), time - time.mean()]
    for order in range(1, harmonics + 1):
        angle = 2 * math.pi * order * freq * time
        columns += [np.sin(angle), np.cos(angle)]
    basis = np.column_stack(columns)
    # trapezoid weights, so dense steps at edges do not dominate the fit
    weight = np.empty_like(time)
    weight[1:-1] = (time[2:] - time[:-2]) / 2
    weight[0] = (time[1] - time[0]) / 2
    weight[-1] = (time[-1] - time[-2]) / 2
    root = np.sqrt(weight)
    solution, *_ = np.linalg.lstsq(basis * root[:, None], value * root, rcond=None)
    return [complex(solution[2 * k], solution[2 * k + 1]) for k in range(1, harmonics + 1)]


def fit_harmonics(time, value, freq, harmonics=1):
    """Amplitudes of harmonics 1..N of freq."""
    return [abs(phasor) for phasor in fit_phasors(time, value, freq, harmonics)]


def load_pair(path):
    rows = read_columns(path, 4, min_rows=16)
    data = np.array([row[:4] for row in rows])
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise DataError(f"{path}: time is not rising")
    # Steps below wrdata's printed resolution (a few at a breakpoint) repeat a time
    # stamp; the last row of each repeat is kept.
    data = data[np.append(step > 0, True)]
    return data[:, 0], data[:, 1], data[:, 3]


def select(time, start, stop):
    mask = (time >= start) & (time <= stop)
    if not mask.any() or start < time[0] or stop > time[-1] or stop <= start:
        raise DataError(f"window {start:g}:{stop:g} s lies outside the run {time[0]:g}:{time[-1]:g} s")
    return mask


def gain(arguments):
    time, vin, vout = load_pair(arguments.file)
    worst = 0.0
    for code, window in enumerate(arguments.window):
        try:
            start, stop, nominal = (float(part) for part in window.split(":"))
        except ValueError:
            raise DataError(f"bad window {window!r}, expected T0:T1:NOMINAL_DB")
        mask = select(time, start, stop)
        amplitude_in = fit_harmonics(time[mask], vin[mask], arguments.freq)[0]
        amplitude_out = fit_harmonics(time[mask], vout[mask], arguments.freq)[0]
        if amplitude_in <= 0 or amplitude_out <= 0:
            raise DataError(f"no tone in window {window}")
        measured = 20 * math.log10(amplitude_out / amplitude_in)
        print(f"gain_{code}_db = {measured:.3f}")
        worst = max(worst, abs(measured - nominal))
    print(f"gain_error_db = {worst:.3f}")


def thd(arguments):
    time, _, vout = load_pair(arguments.file)
    mask = select(time, arguments.start, arguments.stop)
    amplitudes = fit_harmonics(time[mask], vout[mask], arguments.freq, harmonics=arguments.harmonics)
    if amplitudes[0] <= 0:
        raise DataError("no fundamental")
    distortion = math.sqrt(sum(a * a for a in amplitudes[1:])) / amplitudes[0]
    print(f"fundamental_mv = {amplitudes[0] * 1e3:.4g}")
    print(f"thd_pct = {100 * distortion:.4g}")


def harmonics(arguments):
    for pair in arguments.pairs:
        name, separator, path = pair.partition("=")
        if not separator or not name.isidentifier() or not path:
            raise DataError(f"bad pair {pair!r}, expected NAME=FILE")
        time, reference, current = load_pair(path)
        mask = select(time, arguments.start, arguments.stop)
        capacitor = fit_phasors(time[mask], reference[mask], arguments.freq)[0]
        fundamental = abs(capacitor)
        if fundamental <= 0:
            raise DataError(f"{path}: no capacitor current")
        phasors = fit_phasors(time[mask], current[mask], arguments.freq, harmonics=arguments.harmonics)
        amplitudes = [abs(phasor) for phasor in phasors]
        # a resistive element lags its capacitor by 90 degrees
        phase = math.degrees(cmath.phase(phasors[0] / capacitor)) if amplitudes[0] > 0 else 0.0
        print(f"{name}_cap_pa = {fundamental * 1e12:.4g}")
        print(f"{name}_h1_deg = {phase:.1f}")
        for order, amplitude in enumerate(amplitudes, 1):
            print(f"{name}_h{order}_pct = {100 * amplitude / fundamental:.4g}")
        distortion = math.sqrt(sum(a * a for a in amplitudes[1:])) / fundamental
        print(f"{name}_hd_pct = {100 * distortion:.4g}")


def main(argv):
    parser = argparse.ArgumentParser(prog="tone.py")
    sub = parser.add_subparsers(dest="command", required=True)
    parser_gain = sub.add_parser("gain")
    parser_gain.add_argument("file")
    parser_gain.add_argument("--freq", type=float, required=True)
    parser_gain.add_argument("--window", action="append", required=True)
    parser_thd = sub.add_parser("thd")
    parser_thd.add_argument("file")
    parser_thd.add_argument("--freq", type=float, required=True)
    parser_thd.add_argument("--from", dest="start", type=float, required=True)
    parser_thd.add_argument("--to", dest="stop", type=float, required=True)
    parser_thd.add_argument("--harmonics", type=int, default=9)
    parser_harmonics = sub.add_parser("harmonics")
    parser_harmonics.add_argument("pairs", nargs="+", metavar="NAME=FILE")
    parser_harmonics.add_argument("--freq", type=float, required=True)
    parser_harmonics.add_argument("--from", dest="start", type=float, required=True)
    parser_harmonics.add_argument("--to", dest="stop", type=float, required=True)
    parser_harmonics.add_argument("--harmonics", type=int, default=5)
    arguments = parser.parse_args(argv)
    commands = {"gain": gain, "thd": thd, "harmonics": harmonics}
    try:
        commands[arguments.command](arguments)
    except DataError as error:
        print(f"tone.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
