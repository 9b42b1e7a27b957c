# ==============================================================================
# test_pm.py  -  phase margin script against known loops
# ==============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from pm import phase_margin  # noqa: E402
from wrdata import DataError  # noqa: E402


def two_pole(gain, pole1, pole2, sign=1.0):
    freq = np.logspace(-1, 8, 901)
    loop = sign * gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))
    # exact crossing from |L|^2 = 1, a quadratic in f^2
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1**2 + 1 / pole2**2, 1 - gain**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))
    return freq, loop, expected, crossing


def write(path, freq, loop):
    with open(path, "w") as handle:
        for f, value in zip(freq, loop):
            handle.write(f" {f:.10e} {value.real:.10e} {value.imag:.10e}\n")
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "pm.py"), *arguments],
                          capture_output=True, text=True)


@pytest.mark.parametrize("pole2, expected_range", [(1e4, (45, 60)), (1e5, (80, 90))])
def test_known_two_pole_loop(pole2, expected_range):
    freq, loop, expected, crossing = two_pole(1000.0, 10.0, pole2)
    margin, found = phase_margin(freq, loop)
    assert expected_range[0] < expected < expected_range[1]
    assert margin == pytest.approx(expected, abs=0.3)
    assert found == pytest.approx(crossing, rel=0.02)


def test_swapped_sign_fails_the_limit():
    freq, loop, expected, _ = two_pole(1000.0, 10.0, 1e5, sign=-1.0)
    margin, _ = phase_margin(freq, loop)
    assert margin < 0


def test_worst_of_several_files_in_both_orders(tmp_path):
    low = write(tmp_path / "low.txt", *two_pole(1000.0, 10.0, 1e4)[:2])
    high = write(tmp_path / "high.txt", *two_pole(1000.0, 10.0, 1e6)[:2])
    expected = two_pole(1000.0, 10.0, 1e4)[2]
    for files in (f"{low},{high}", f"{high},{low}"):
        result = run(f"pm_deg={files}")
        assert result.returncode == 0, result.stderr
        value = float(result.stdout.strip().splitlines()[-1].split("=")[1])
        assert value == pytest.approx(expected, abs=0.3)


def test_missing_file_fails(tmp_path):
    result = run(f"pm_deg={tmp_path / 'none.txt'}")
    assert result.returncode != 0
    assert "pm_deg =" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(" 1.0 2.0 3.0\n 2.0 x 3.0\n")
    assert run(f"pm_deg={path}").returncode != 0
    path.write_text(" 1.0 2.0\n 2.0 3.0\n")
    assert run(f"pm_deg={path}").returncode != 0


def test_sweep_without_crossing_fails():
    freq = np.logspace(0, 3, 50)
    loop = 1000 / (1 + 1j * freq / 1e4)
    with pytest.raises(DataError):
        phase_margin(freq, loop)
    with pytest.raises(DataError):
        phase_margin(freq, loop / 1e6)
