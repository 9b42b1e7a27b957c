# ==============================================================================
# test_tone.py  -  tone, gain and THD fits against known signals
# ==============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from tone import fit_harmonics  # noqa: E402
from wrdata import DataError  # noqa: E402


def uneven_time(stop, points=4000, seed=5):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def write(path, time, vin, vout):
    with open(path, "w") as handle:
        for t, a, b in zip(time, vin, vout):
            handle.write(f" {t:.12e} {a:.12e} {t:.12e} {b:.12e}\n")
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "tone.py"), *arguments],
                          capture_output=True, text=True)


def figures(stdout):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in stdout.splitlines()}


def test_amplitude_on_uneven_steps():
    time = uneven_time(3e-3)
    value = 0.37 * np.sin(2 * math.pi * 1e3 * time + 0.4) + 0.6 + 20 * time
    assert fit_harmonics(time, value, 1e3)[0] == pytest.approx(0.37, rel=1e-3)


def test_gain_and_worst_error_in_both_orders(tmp_path):
    time = uneven_time(8e-3, points=16000)
    vin = 2.5e-4 * np.sin(2 * math.pi * 1e3 * time)
    ratio = np.where(time < 4e-3, 100.0, 10 ** (46.7 / 20))
    vout = ratio * vin
    path = write(tmp_path / "gain.txt", time, vin, vout)
    for windows in (["1e-3:3e-3:40", "5e-3:7e-3:46"], ["5e-3:7e-3:46", "1e-3:3e-3:40"]):
        arguments = ["gain", str(path), "--freq", "1000"]
        for window in windows:
            arguments += ["--window", window]
        result = run(*arguments)
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert values["gain_error_db"] == pytest.approx(0.7, abs=0.01)
    assert values["gain_1_db"] == pytest.approx(40.0, abs=0.01)


def test_thd_of_known_harmonics(tmp_path):
    time = uneven_time(5e-3, points=20000)
    fundamental = 0.25 * np.sin(2 * math.pi * 1e3 * time)
    vout = fundamental + 0.0025 * np.sin(2 * math.pi * 3e3 * time) + 0.001 * np.cos(2 * math.pi * 2e3 * time)
    path = write(tmp_path / "thd.txt", time, fundamental, vout)
    result = run("thd", str(path), "--freq", "1000", "--from", "1e-3", "--to", "5e-3")
    assert result.returncode == 0, result.stderr
    expected = 100 * math.hypot(0.0025, 0.001) / 0.25
    assert figures(result.stdout)["thd_pct"] == pytest.approx(expected, rel=0.01)


def test_short_window_fails():
    time = np.linspace(0, 0.5e-3, 200)
    with pytest.raises(DataError):
        fit_harmonics(time, np.sin(2 * math.pi * 1e3 * time), 1e3)


def test_missing_garbled_and_outside_inputs_fail(tmp_path):
    assert run("thd", str(tmp_path / "none.txt"), "--freq", "1000", "--from", "0", "--to", "1e-3").returncode != 0
    bad = tmp_path / "bad.txt"
    bad.write_text(" 0 1 0 2\n 1e-3 nan 1e-3 2\n" * 10)
    assert run("thd", str(bad), "--freq", "1000", "--from", "0", "--to", "1e-3").returncode != 0
    time = uneven_time(2e-3)
    path = write(tmp_path / "ok.txt", time, np.sin(6283 * time), np.sin(6283 * time))
    result = run("gain", str(path), "--freq", "1000", "--window", "1e-3:4e-3:40")
    assert result.returncode != 0
    assert "gain_error_db" not in result.stdout


def test_repeated_time_stamps_keep_the_last_row_and_falling_time_fails(tmp_path):
    time = uneven_time(4e-3)
    clean = write(tmp_path / "clean.txt", time, 1e-3 * np.sin(6283.185 * time), 0.1 * np.sin(6283.185 * time))
    repeated = np.insert(time, 500, [time[500]] * 2)
    doubled = write(tmp_path / "doubled.txt", repeated, 1e-3 * np.sin(6283.185 * repeated),
                    0.1 * np.sin(6283.185 * repeated))
    arguments = ["--freq", "1000", "--window", "1e-3:4e-3:40"]
    first = run("gain", str(clean), *arguments)
    second = run("gain", str(doubled), *arguments)
    assert first.returncode == 0 and second.returncode == 0
    assert first.stdout == second.stdout
    falling = time.copy()
    falling[500], falling[501] = falling[501], falling[500]
    path = write(tmp_path / "falling.txt", falling, np.sin(6283 * falling), np.sin(6283 * falling))
    assert run("gain", str(path), *arguments).returncode != 0


def harmonic_currents(time, cap, resistive, third, second):
    """A capacitor current and a resistive branch beside it, driven by the same sine."""
    angle = 2 * math.pi * 1e3 * time
    capacitor = cap * np.cos(angle)
    branch = resistive * np.sin(angle) + third * np.sin(3 * angle) + second * np.cos(2 * angle) + 2e-12
    return capacitor, branch


def test_harmonic_currents_against_the_capacitor(tmp_path):
    time = uneven_time(10e-3, points=20000)
    capacitor, branch = harmonic_currents(time, 336e-12, 12e-12, 4e-12, 1e-12)
    path = write(tmp_path / "pr.txt", time, capacitor, branch)
    result = run("harmonics", f"lna={path}", "--freq", "1000", "--from", "5e-3", "--to", "10e-3")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["lna_cap_pa"] == pytest.approx(336, rel=1e-3)
    assert values["lna_h1_pct"] == pytest.approx(100 * 12 / 336, rel=1e-3)
    assert values["lna_h2_pct"] == pytest.approx(100 * 1 / 336, rel=1e-2)
    assert values["lna_h3_pct"] == pytest.approx(100 * 4 / 336, rel=1e-3)
    assert values["lna_hd_pct"] == pytest.approx(100 * math.hypot(4, 1) / 336, rel=1e-3)
    assert values["lna_h1_deg"] == pytest.approx(-90, abs=0.5)


def test_harmonic_currents_keep_their_columns_and_sign(tmp_path):
    time = uneven_time(10e-3, points=20000)
    capacitor, branch = harmonic_currents(time, 336e-12, 12e-12, 4e-12, 0)
    swapped = write(tmp_path / "swapped.txt", time, branch, capacitor)
    reversed_branch = write(tmp_path / "reversed.txt", time, capacitor, -branch)
    arguments = ["--freq", "1000", "--from", "5e-3", "--to", "10e-3"]
    values = figures(run("harmonics", f"a={swapped}", f"b={reversed_branch}", *arguments).stdout)
    assert values["a_cap_pa"] == pytest.approx(12, rel=1e-2)
    assert values["b_cap_pa"] == pytest.approx(336, rel=1e-3)
    assert values["b_h1_deg"] == pytest.approx(90, abs=0.5)


def test_harmonic_currents_refuse_bad_input(tmp_path):
    arguments = ["--freq", "1000", "--from", "5e-3", "--to", "10e-3"]
    assert run("harmonics", f"lna={tmp_path / 'none.txt'}", *arguments).returncode != 0
    time = uneven_time(10e-3)
    capacitor, branch = harmonic_currents(time, 336e-12, 12e-12, 4e-12, 0)
    path = write(tmp_path / "pr.txt", time, capacitor, branch)
    assert run("harmonics", str(path), *arguments).returncode != 0
    silent = write(tmp_path / "silent.txt", time, 0 * time, branch)
    result = run("harmonics", f"lna={silent}", *arguments)
    assert result.returncode != 0 and "lna_hd_pct" not in result.stdout
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(path.read_text().replace("e-", "x-", 5))
    assert run("harmonics", f"lna={garbled}", *arguments).returncode != 0
