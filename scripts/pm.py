#!/usr/bin/env python3
# ==============================================================================
# pm.py  -  phase margin from a broken-loop AC sweep
# ==============================================================================
"""Print 'NAME = degrees' for each NAME=FILE[,FILE...] argument.

Each FILE holds ngspice wrdata output of the complex loop gain L = -v(return)/v(inject):
frequency, real, imaginary.  A negative-feedback loop has L(0) large and positive.
With several files, the worst margin of them is printed.
"""

import math
import sys

import numpy as np

from wrdata import DataError, read_columns


def phase_margin(freq, loop):
    """Worst margin over every unity crossing, and the frequency of that crossing."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or np.any(freq <= 0):
        raise DataError("frequency must be positive and rising")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1.0:
        raise DataError(f"|L| is {magnitude[0]:.3g} at the first point: no loop gain to cross")
    if magnitude[-1] >= 1.0:
        raise DataError(f"|L| is {magnitude[-1]:.3g} at the last point: sweep ends before the crossing")

    # phase unwrapped from its value at the first point
    phase = np.degrees(np.unwrap(np.angle(loop)))
    start = math.degrees(math.atan2(loop[0].imag, loop[0].real))
    phase += start - phase[0]

    worst = None
    log_mag = np.log10(magnitude)
    log_freq = np.log10(freq)
    for index in np.nonzero((log_mag[:-1] >= 0.0) & (log_mag[1:] < 0.0))[0]:
        share = log_mag[index] / (log_mag[index] - log_mag[index + 1])
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        crossing_freq = 10 ** (log_freq[index] + share * (log_freq[index + 1] - log_freq[index]))
        margin = 180.0 - abs(crossing_phase)
        if abs(start) > 90.0:
            # positive feedback at low frequency: count the margin from the wrong side
            margin = -(180.0 - abs((crossing_phase - 180.0 + 180.0) % 360.0 - 180.0))
        if worst is None or margin < worst[0]:
            worst = (margin, crossing_freq)
    return worst


def load_loop(path):
    rows = read_columns(path, 3, min_rows=5)
    freq = [row[0] for row in rows]
    loop = [complex(row[1], row[2]) for row in rows]
    return freq, loop


def main(arguments):
    if not arguments:
        print("usage: pm.py NAME=FILE[,FILE...] ...", file=sys.stderr)
        return 2
    for argument in arguments:
        name, _, files = argument.partition("=")
        if not name or not files:
            print(f"pm.py: bad argument {argument!r}", file=sys.stderr)
            return 2
        results = []
        for path in files.split(","):
            try:
                margin, crossing = phase_margin(*load_loop(path))
            except DataError as error:
                print(f"pm.py: {name}: {error}", file=sys.stderr)
                return 1
            stem = path.rsplit("/", 1)[-1].split(".")[0]
            print(f"ugf_{stem}_hz = {crossing:.4g}")
            results.append(margin)
        print(f"{name} = {min(results):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
