# ==============================================================================
# test_model.py  -  model equations, parameter file and bench helpers
# ==============================================================================
import copy
import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import frontend  # noqa: E402
from model.bench import BenchError, pick, spice_number, wire_capacitance  # noqa: E402
from model.parameters import ParameterError, load_parameters, save_parameters  # noqa: E402
from model.records import kit_mismatch  # noqa: E402

TEMP = 27.0


def approx(value, rel=1e-6, abs=0.0):
    """pytest.approx without its absolute floor, which would pass any density below 1e-12."""
    return pytest.approx(value, rel=rel, abs=abs)


KT = frontend.BOLTZMANN * 300.15
UT = frontend.thermal_voltage(TEMP)


def weak_group(ids, kind="nmos", sfl=0.0, area=1e-12):
    gm = ids / (frontend.SLOPE_FACTOR[kind] * UT)
    return {"kind": kind, "ids": ids, "gm": gm, "gds": gm / 100, "sfl": sfl, "area": area, "ig": 0.0}


def ideal(c1=100e-12, c2=1e-12):
    """Ideal network: stiff source, no parasitics, huge gain, PRs and PGA noise negligible."""
    quiet = weak_group(1e-30)
    device = weak_group(1e-6)
    side = {"first": [device], "second": [], "gm1": device["gm"], "gds1": 1e-9, "gm2": 1.0, "cc": 1e-12}
    pga_side = {"first": [quiet], "second": [], "gm1": 1.0, "gds1": 1e-9, "gm2": 1.0, "cc": 1e-12}
    return {
        "temp_c": TEMP,
        "electrode": {"rs": 1e-3, "cdl": 1.0, "rct": 1e15},
        "lna": {"c1": c1, "c2": c2, "cc": 1e-12, "c_pin": 1e-30, "c_gate": 1e-30, "gm1": 1.0,
                "dc_gain": 1e9, "i_forward": 1e-12, "r_pr": 1e30,
                "amplifier": [copy.deepcopy(side), copy.deepcopy(side)],
                "gate_node": {"pr": [{"noise": "pr", "r": 1e30}]}},
        "pga": {"cu": 1e-12, "cf": 1e-12, "cc": 1e-12, "c_sum": 1e-30, "gm1": 1.0, "dc_gain": 1e9,
                "i_forward": 1e-12, "r_pr": 1e30, "amplifier": [pga_side, copy.deepcopy(pga_side)],
                "sum_node": {"pr": [{"noise": "pr", "r": 1e30}]}},
    }


# ------------------------------------------------------------------------------
# Device noise
# ------------------------------------------------------------------------------

def test_thermal_voltage():
    assert UT == approx(0.025865, rel=1e-4)


def test_inversion_charge_weak_and_moderate():
    ids, n = 1e-6, frontend.SLOPE_FACTOR["nmos"]
    assert frontend.inversion_charge(ids / (n * UT), ids, n, TEMP) == approx(0.0, abs=1e-12)
    assert frontend.inversion_charge(ids / (2 * n * UT), ids, n, TEMP) == approx(1.0)
    with pytest.raises(ValueError):
        frontend.inversion_charge(0.0, ids, n, TEMP)


def test_thermal_excess_limits():
    assert frontend.thermal_excess(0.0) == approx(0.5)
    assert frontend.thermal_excess(1.0) == approx((0.5 + 2 / 3) / 2)
    assert frontend.thermal_excess(1e9) == approx(2 / 3, rel=1e-6)


def test_channel_thermal_is_shot_noise_in_weak_inversion():
    group = weak_group(2e-9, "pmos")
    assert frontend.channel_thermal(group["gm"], group["ids"], "pmos", TEMP) == approx(frontend.shot(2e-9))


def test_shot_noise():
    assert frontend.shot(1e-12) == approx(3.2044e-31, rel=1e-4)
    assert frontend.shot(-1e-12) == frontend.shot(1e-12)


def test_flicker_round_trip_and_slope():
    coefficient = frontend.flicker_coefficient(4e-20, 2e-4, 140e-12)
    assert coefficient == approx(4e-20 * 140e-12 / 4e-8)
    assert frontend.flicker_current(coefficient, 2e-4, 140e-12, 1.0) == approx(4e-20)
    assert frontend.flicker_current(coefficient, 2e-4, 140e-12, 10.0) == approx(4e-21)
    # twice the area at the same coefficient halves the input-referred flicker
    assert frontend.flicker_current(coefficient, 2e-4, 280e-12, 1.0) == approx(2e-20)


def test_drain_noise_adds_flicker_to_white():
    group = weak_group(1e-6, sfl=1e-18)
    white = frontend.shot(1e-6)
    assert frontend.drain_noise(group, np.array([1.0, 1e3]), TEMP) == approx([white + 1e-18, white + 1e-21])


# ------------------------------------------------------------------------------
# Pseudoresistors
# ------------------------------------------------------------------------------

def test_pr_resistance_and_noise():
    resistance = frontend.pr_resistance(10e-12, TEMP)
    assert resistance == approx(4 * UT / 10e-12)
    assert frontend.pr_resistance(10e-12, TEMP, devices=2) == approx(resistance / 2)
    assert frontend.pr_noise(resistance, TEMP) == approx(4 * KT / resistance)
    # four devices at zero bias, each 2 q (I_F + I_R) through a quarter of the voltage
    assert frontend.pr_noise(resistance, TEMP) == approx(4 * (4 * frontend.CHARGE * 10e-12) / 16)
    with pytest.raises(ValueError):
        frontend.pr_resistance(0.0, TEMP)


def test_pr_corner():
    assert frontend.pr_corner(1e9, 1e-12) == approx(159.155, rel=1e-5)


def test_pr_corner_spread():
    nominal = frontend.pr_corner(frontend.pr_resistance(10e-12, TEMP), 428e-15)
    flat = frontend.pr_corner_spread(10e-12, 428e-15, TEMP, 0.0, 1.23, 50)
    assert flat == approx(np.full(50, nominal))
    spread = frontend.pr_corner_spread(10e-12, 428e-15, TEMP, 4e-3, 1.23, 4000)
    assert np.median(spread) == approx(nominal, rel=0.03)
    # sigma of the mean of four lognormal conductances, about (4 mV / n UT) / 2
    assert np.std(spread) / nominal == approx(4e-3 / (1.23 * UT) / 2, rel=0.15)


# ------------------------------------------------------------------------------
# Amplifiers and gain
# ------------------------------------------------------------------------------

def test_open_loop_gain():
    gain = frontend.open_loop_gain(np.array([1e-6, 1e6]), 1e5, 2 * math.pi * 1e-6, 1e-12)
    assert abs(gain[0]) == approx(1e5, rel=1e-3)
    assert abs(gain[1]) == approx(1.0, rel=1e-3)


def test_closed_loop_corner():
    corner = frontend.closed_loop_corner(2e-4, 14e-12, 1e-12, [99e-12])
    assert corner == approx(0.01 * 2e-4 / (2 * math.pi * 14e-12))


def test_upper_corners():
    p = ideal()
    lna, pga = frontend.upper_corners(p, 18)
    assert lna == approx(1e-12 / 101e-12 / (2 * math.pi * 1e-12))
    assert pga == approx(1 / 9 / (2 * math.pi * 1e-12), rel=1e-6)
    assert frontend.upper_corners(p, 0)[1] == approx(pga)


def test_second_stage_referral():
    value = frontend.second_stage_referral(np.array([1e3]), 1e-4, 0.0, 1e-5, 1e-12)
    jwc = 2 * math.pi * 1e3 * 1e-12
    assert value[0] == approx(jwc**2 / (1e-4**2 * (1e-10 + jwc**2)), rel=1e-6)


def test_lna_half_ideal():
    p = ideal()
    half = frontend.lna_half(np.array([1e3]), p)
    assert half["source"][0].real == approx(-100.0, rel=1e-4)
    assert abs(half["current"][0]) == approx(1 / (2 * math.pi * 1e3 * 1e-12), rel=1e-4)
    assert half["voltage"][0].real == approx(-101.0, rel=1e-4)


def test_pga_half_settings():
    p = ideal()
    freq = np.array([1e3])
    assert frontend.pga_half(freq, p, 0)["input"][0].real == approx(-1.0, rel=1e-4)
    assert frontend.pga_half(freq, p, 18)["input"][0].real == approx(-8.0, rel=1e-4)
    # the seven disabled units stay on the summing node at 0 dB
    assert abs(frontend.pga_half(freq, p, 0)["voltage"][0]) == approx(9.0, rel=1e-4)
    with pytest.raises(ValueError):
        frontend.pga_half(freq, p, 3)


def test_gains():
    p = ideal()
    assert frontend.ideal_gain_db(p, 0) == approx(40.0)
    assert frontend.ideal_gain_db(p, 18) == approx(40 + 20 * math.log10(8))
    assert frontend.chain_gain(np.array([1e3]), p, 6)[0].real == approx(200.0, rel=1e-4)


# ------------------------------------------------------------------------------
# Common mode
# ------------------------------------------------------------------------------

def test_cmrr_from_c2_mismatch():
    p = ideal()
    freq = np.array([1e3])
    expected = 20 * math.log10(101e-12 / 0.02e-12)
    assert frontend.cmrr_db(freq, p, c2_error=(0.01, -0.01))[0] == approx(expected, abs=0.05)
    assert frontend.cmrr_db(freq, p, c2_error=(-0.01, 0.01))[0] == approx(expected, abs=0.05)
    assert frontend.cmrr_db(freq, p, c2_error=(0.02, -0.02))[0] == approx(expected - 6.02, abs=0.05)
    assert frontend.cmrr_db(freq, p, c2_error=(0.01, 0.01))[0] > 200


def test_cmrr_falls_toward_the_pr_corner():
    p = ideal()
    p["lna"]["r_pr"] = 1e10
    freq = np.array([50.0, 1e3])
    cmrr = frontend.cmrr_db(freq, p, pr_error=(0.05, -0.05))
    assert cmrr[0] < cmrr[1] - 20


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_integrate():
    assert frontend.integrate([0, 50, 100], [1, 1, 1]) == approx(10.0)
    with pytest.raises(ValueError):
        frontend.integrate([100, 50, 0], [1, 1, 1])


def test_amplifier_noise_sides_in_both_orders():
    small, large = weak_group(1e-6), weak_group(4e-6)
    sides = [{"first": [small], "gm1": 1e-4}, {"first": [large], "gm1": 1e-4}]
    expected = (frontend.shot(1e-6) + frontend.shot(4e-6)) / 1e-8
    assert frontend.amplifier_noise(np.array([1e3]), sides, TEMP)[0] == approx(expected)
    assert frontend.amplifier_noise(np.array([1e3]), sides[::-1], TEMP)[0] == approx(expected)


def test_node_noise_kinds():
    items = [{"noise": "gate", "ig": 10e-12}, {"noise": "pr", "r": 1e10}]
    expected = frontend.shot(10e-12) + 4 * KT / 1e10
    assert frontend.node_noise(np.array([1e3]), items, TEMP)[0] == approx(expected)
    with pytest.raises(ValueError):
        frontend.node_noise(np.array([1e3]), [{"noise": "junction"}], TEMP)


def test_noise_terms_referral():
    p = ideal()
    p["lna"]["gate_node"] = {"gate": [{"noise": "gate", "ig": 20e-12}, {"noise": "gate", "ig": 5e-12}]}
    freq = np.array([1e3])
    terms = frontend.noise_terms(freq, p)
    current = (frontend.shot(20e-12) + frontend.shot(5e-12)) / (2 * math.pi * 1e3 * 100e-12) ** 2
    assert terms["lna_gate"][0] == approx(current, rel=1e-3)
    voltage = 2 * frontend.shot(1e-6) / (1e-6 / (1.22 * UT)) ** 2 * (101 / 100) ** 2
    assert terms["lna_input"][0] == approx(voltage, rel=1e-3)


def test_band_noise_white():
    p = ideal()
    total, shares = frontend.band_noise(p, 0)
    density = 2 * frontend.shot(1e-6) / (1e-6 / (1.22 * UT)) ** 2 * (101 / 100) ** 2
    assert total == approx(math.sqrt(density * 7200), rel=1e-3)
    assert shares["lna_input"] == approx(total, rel=1e-3)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "p.json"
    save_parameters(path, ideal())
    assert load_parameters(path)["lna"]["c1"] == approx(100e-12)


def test_parameters_missing_file(tmp_path):
    with pytest.raises(ParameterError):
        load_parameters(tmp_path / "none.json")


def test_parameters_garbled(tmp_path):
    path = tmp_path / "p.json"
    path.write_text('{"temp_c": 27, "lna": {"c1": ')
    with pytest.raises(ParameterError):
        load_parameters(path)


@pytest.mark.parametrize("block,key,value", [
    ("lna", "c2", None), ("pga", "r_pr", float("nan")), ("lna", "gm1", -1.0), ("electrode", "cdl", "300p")])
def test_parameters_bad_value(tmp_path, block, key, value):
    parameters = ideal()
    if value is None:
        del parameters[block][key]
    else:
        parameters[block][key] = value
    path = tmp_path / "p.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(ParameterError):
        load_parameters(path)


def test_parameters_bad_group(tmp_path):
    parameters = ideal()
    del parameters["lna"]["amplifier"][1]["first"][0]["sfl"]
    path = tmp_path / "p.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(ParameterError):
        load_parameters(path)


# ------------------------------------------------------------------------------
# Bench and record helpers
# ------------------------------------------------------------------------------

def test_spice_number():
    assert spice_number("428f") == approx(428e-15)
    assert spice_number("100meg") == approx(1e8)
    assert spice_number("2.25p") == approx(2.25e-12)
    with pytest.raises(BenchError):
        spice_number("4x7")


def test_pick_takes_drain_and_source_either_way():
    devices = [{"name": "x1", "d": "ps", "g": "inp", "s": "s1n", "kind": "pmos"},
               {"name": "x2", "d": "s1n", "g": "inp", "s": "ps", "kind": "pmos"},
               {"name": "x3", "d": "s1n", "g": "inp", "s": "ns", "kind": "nmos"}]
    assert [d["name"] for d in pick(devices, "pmos", g="inp", kind="pmos", ds=("s1n", "ps"))] == ["x1", "x2"]
    with pytest.raises(BenchError):
        pick(devices, "pmos", 1, g="inp", kind="pmos")
    with pytest.raises(BenchError):
        pick(devices, "none", g="inn")


def test_wire_capacitance_counts_the_sibling_twice():
    elements = [["C1", "inp", "vss", "10f"], ["C2", "inn", "inp", "2f"], ["C3", "inn", "vss", "7f"]]
    assert wire_capacitance(elements, "inp", "inn") == approx(14e-15)


def test_kit_mismatch_missing(tmp_path):
    with pytest.raises(OSError):
        kit_mismatch(str(tmp_path))
