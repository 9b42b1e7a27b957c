# ==============================================================================
# test_noise_report.py  -  noise referral, NEF and group shares
# ==============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from netlist import flatten  # noqa: E402
from noise_report import group_shares, input_noise, noise_efficiency  # noqa: E402
from wrdata import DataError  # noqa: E402


def test_flat_spectrum_through_known_gain():
    freq = np.linspace(300, 7500, 73)
    noise = input_noise(freq, np.full(freq.size, 1e-5), np.full(freq.size, 100 + 0j))
    assert noise == pytest.approx(1e-7 * math.sqrt(7200), rel=1e-9)


def test_falling_gain_weights_the_edges():
    freq = np.linspace(300, 7500, 721)
    gain = 100 / (1 + 1j * freq / 5000)
    expected = math.sqrt(np.trapezoid((1e-5 / np.abs(gain)) ** 2, freq))
    assert input_noise(freq, np.full(freq.size, 1e-5), gain) == pytest.approx(expected, rel=1e-9)


def test_nef_of_the_plan_budget():
    # 3.3 uVrms on 8.1 uA over 300 Hz to 7.5 kHz at 27 C gives about 4.3
    assert noise_efficiency(3.3e-6, 8.1e-6, 27.0, 7200.0) == pytest.approx(4.27, abs=0.02)


DECK = """* deck
xa in out a_cell
xb out 0 b_cell
.subckt a_cell i o
xin o i 0 0 sg13_lv_nmos w=1u l=1u
.ends
.subckt b_cell p q
r1 p q 1k
.ends
.control
op
.endc
.end
"""


def devices_of(tmp_path, text=DECK):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    return flatten(str(path))


def test_groups_split_gate_and_channel_and_keep_order(tmp_path):
    devices = devices_of(tmp_path)
    terms = {
        "onoise_total": 5.0,
        "onoise_total_n.xa.xin.nsg13_lv_nmos": 5.0,
        "onoise_total_n.xa.xin.nsg13_lv_nmos_igig": 3.0,
        "onoise_total_n.xa.xin.nsg13_lv_nmos_flicker": 4.0,
        "onoise_total_r.xb.r1": 2.0,
        "onoise_total_r.xb.r1_thermal": 2.0,
    }
    for groups in ([("gate", "xa:^i$@gate"), ("channel", "xa:^i$@channel")],
                   [("channel", "xa:^i$@channel"), ("gate", "xa:^i$@gate")]):
        shares = group_shares(terms, groups, devices)
        assert shares["gate"] == pytest.approx(3.0)
        assert shares["channel"] == pytest.approx(4.0)
        assert shares["other"] == pytest.approx(2.0)
    whole = group_shares(terms, [("a", "xa:"), ("b", "xb:")], devices)
    assert whole["a"] == pytest.approx(5.0) and whole["b"] == pytest.approx(2.0)
    # the first group takes the device, so a later one with the same rule is left empty
    with pytest.raises(DataError, match="no device in group c"):
        group_shares(terms, [("a", "xa:"), ("b", "xb:"), ("c", "xa:")], devices)


def test_group_that_takes_nothing_fails(tmp_path):
    devices = devices_of(tmp_path)
    terms = {"onoise_total_r.xb.r1": 2.0}
    with pytest.raises(DataError, match="no device in group sources"):
        group_shares(terms, [("sources", "xa:^drive$")], devices)
    with pytest.raises(DataError, match="no device in group gone"):
        group_shares(terms, [("gone", "xgone:")], devices)


def write_case(folder, spectrum_rows=None, op_text="idd_lna = 8.1e-06\n"):
    freq = np.linspace(300, 7500, 11)
    rows = spectrum_rows if spectrum_rows is not None else [f" {f:.6e} 1e-5\n" for f in freq]
    (folder / "s.txt").write_text("".join(rows))
    (folder / "g.txt").write_text("".join(f" {f:.6e} 100 0\n" for f in freq))
    (folder / "t.txt").write_text("onoise_total = 1e-3\nonoise_total_r.x1.r1 = 1e-3\n")
    (folder / "o.txt").write_text(op_text)
    return ["--spectrum", str(folder / "s.txt"), "--gain", str(folder / "g.txt"),
            "--terms", str(folder / "t.txt"), "--op", str(folder / "o.txt"), "--temp", "27"]


def run(arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "noise_report.py"), *arguments],
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    result = run(write_case(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in result.stdout.splitlines()}
    assert figures["vn_in_uvrms"] == pytest.approx(0.1 * math.sqrt(7200), rel=1e-3)
    assert figures["share_other_uvrms"] == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("damage", ["garbled", "missing_current", "missing_file", "short"])
def test_bad_inputs_fail(tmp_path, damage):
    if damage == "garbled":
        arguments = write_case(tmp_path, spectrum_rows=[" 300 1e-5\n", " 400 oops\n", " 500 1e-5\n"])
    elif damage == "missing_current":
        arguments = write_case(tmp_path, op_text="idd_other = 1e-6\n")
    elif damage == "short":
        arguments = write_case(tmp_path, spectrum_rows=[" 300 1e-5\n"])
    else:
        arguments = write_case(tmp_path)
        (tmp_path / "t.txt").unlink()
    result = run(arguments)
    assert result.returncode != 0
    assert "vn_in_uvrms" not in result.stdout


def write_pins(folder, gain=50.0, gain_frequencies=None):
    freq = np.linspace(300, 7500, 11)
    gain_freq = gain_frequencies if gain_frequencies is not None else freq
    (folder / "s2.txt").write_text("".join(f" {f:.6e} 1e-5\n" for f in freq))
    (folder / "g2.txt").write_text("".join(f" {f:.6e} {gain} 0\n" for f in gain_freq))
    return ["--pins-spectrum", str(folder / "s2.txt"), "--pins-gain", str(folder / "g2.txt")]


def test_pins_figure_beside_the_source_figure(tmp_path):
    # half the gain with the pins driven gives twice the input noise, and neither figure moves the other
    result = run(write_case(tmp_path) + write_pins(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in result.stdout.splitlines()}
    assert figures["vn_in_uvrms"] == pytest.approx(0.1 * math.sqrt(7200), rel=1e-3)
    assert figures["vn_pins_uvrms"] == pytest.approx(0.2 * math.sqrt(7200), rel=1e-3)


@pytest.mark.parametrize("damage", ["alone", "frequencies"])
def test_bad_pins_inputs_fail(tmp_path, damage):
    if damage == "alone":
        arguments = write_case(tmp_path) + write_pins(tmp_path)[:2]
    else:
        arguments = write_case(tmp_path) + write_pins(tmp_path, gain_frequencies=np.linspace(300, 7000, 11))
    result = run(arguments)
    assert result.returncode != 0
    assert "vn_pins_uvrms" not in result.stdout
