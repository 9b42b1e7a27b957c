# ==============================================================================
# frontend.py  -  gain, poles, CMRR and noise of the front end
# ==============================================================================
"""Small-signal model of the LNA and the PGA, one function per effect.

Every figure is differential and referred to the electrode source, as the noise bench
refers the transistors' .noise. Device groups are dictionaries of summed operating-point
values (gm, ids, gds, sfl, ig, area) that scripts of the model bench take from ngspice.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# slope factors of the sg13_lv devices, long channel (sEKV Design in IHP SG13G2, parameter set)
SLOPE_FACTOR = {"nmos": 1.22, "pmos": 1.23}

# PGA units switched in at each setting, besides the always-on unit
PGA_UNITS = {0: 0, 6: 1, 12: 3, 18: 7}
PGA_UNITS_TOTAL = 7

BAND = (300.0, 7500.0)


# ------------------------------------------------------------------------------
# Device noise
# ------------------------------------------------------------------------------

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def inversion_charge(gm, ids, slope, temp_c):
    """Normalized inversion charge at the source, from gm n UT / ID = 1 / (1 + q)."""
    if gm <= 0 or ids <= 0:
        raise ValueError("gm and ids must be positive")
    return max(abs(ids) / (gm * slope * thermal_voltage(temp_c)) - 1.0, 0.0)


def thermal_excess(charge):
    """Excess noise factor in saturation: 1/2 in weak and 2/3 in strong inversion."""
    return (0.5 + 2.0 * charge / 3.0) / (1.0 + charge)


def channel_thermal(gm, ids, kind, temp_c):
    """Drain current white noise 4 k T n gamma gm, in A^2/Hz."""
    slope = SLOPE_FACTOR[kind]
    gamma = thermal_excess(inversion_charge(gm, ids, slope, temp_c))
    return 4 * BOLTZMANN * (temp_c + 273.15) * slope * gamma * gm


def flicker_coefficient(sfl, gm, area):
    """Input-referred flicker coefficient K (V^2 m^2) from the drain flicker density at 1 Hz."""
    if gm <= 0 or area <= 0:
        raise ValueError("gm and area must be positive")
    return sfl * area / gm**2


def flicker_current(coefficient, gm, area, freq):
    """Drain current flicker density gm^2 K / (W L f), in A^2/Hz."""
    return gm**2 * coefficient / (area * np.asarray(freq, dtype=float))


def shot(current):
    return 2 * CHARGE * abs(current)


def drain_noise(group, freq, temp_c):
    """Channel thermal and flicker noise of a device group, in A^2/Hz."""
    white = channel_thermal(group["gm"], group["ids"], group["kind"], temp_c)
    coefficient = flicker_coefficient(group["sfl"], group["gm"], group["area"])
    return white + flicker_current(coefficient, group["gm"], group["area"], freq)


# ------------------------------------------------------------------------------
# Pseudoresistors
# ------------------------------------------------------------------------------

def pr_resistance(forward_current, temp_c, devices=4):
    """Small-signal resistance at zero bias: each weak-inversion device gives UT / I_F."""
    if forward_current <= 0:
        raise ValueError("forward current must be positive")
    return devices * thermal_voltage(temp_c) / forward_current


def pr_noise(resistance, temp_c):
    """Current noise 4 k T / R, the sum 2 q (I_F + I_R) of every device at zero bias."""
    return 4 * BOLTZMANN * (temp_c + 273.15) / resistance


def pr_corner(resistance, capacitance):
    return 1.0 / (2 * math.pi * resistance * capacitance)


def pr_corner_spread(forward_current, capacitance, temp_c, sigma_vsg, slope, samples, seed=1):
    """PR corner over mismatch: each of the four devices' Vsg moves by its own draw."""
    rng = np.random.default_rng(seed)
    shifts = rng.normal(0.0, sigma_vsg, size=(samples, 4))
    currents = forward_current * np.exp(shifts / (slope * thermal_voltage(temp_c)))
    resistance = np.sum(thermal_voltage(temp_c) / currents, axis=1)
    return 1.0 / (2 * math.pi * resistance * capacitance)


# ------------------------------------------------------------------------------
# Amplifiers
# ------------------------------------------------------------------------------

def open_loop_gain(freq, dc_gain, gm, compensation):
    """Miller amplifier with unity gain at gm / (2 pi Cc) and a DC gain of dc_gain."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    return dc_gain / (1 + s * dc_gain * compensation / gm)


def second_stage_referral(freq, gm1, gds1, gm2, compensation):
    """|v_in / i_out|^2 for a noise current at a Miller amplifier's output node."""
    jwc = 2j * math.pi * np.asarray(freq, dtype=float) * compensation
    return np.abs((gds1 + jwc) / (gm1 * (gm2 - jwc))) ** 2


def closed_loop_corner(gm, compensation, feedback, load_capacitances):
    """Upper -3 dB corner: the loop's unity-gain frequency beta gm / (2 pi Cc)."""
    beta = feedback / (feedback + sum(load_capacitances))
    return beta * gm / (2 * math.pi * compensation)


def electrode_admittance(freq, electrode):
    w = 2 * math.pi * np.asarray(freq, dtype=float)
    impedance = electrode["rs"] + 1 / (1 / electrode["rct"] + 1j * w * electrode["cdl"])
    return 1 / impedance


def lna_half(freq, p, c1=None, c2=None, r_pr=None):
    """LNA half circuit: output per source volt, per gate-node ampere and per input-noise volt."""
    freq = np.asarray(freq, dtype=float)
    lna = p["lna"]
    w = 2 * math.pi * freq
    c1 = lna["c1"] if c1 is None else c1
    c2 = lna["c2"] if c2 is None else c2
    r_pr = lna["r_pr"] if r_pr is None else r_pr
    y_e = electrode_admittance(freq, p["electrode"])
    y_w = 1j * w * lna["c_pin"]
    y_1 = 1j * w * c1
    y_2 = 1j * w * c2 + 1 / r_pr
    y_g = 1j * w * lna["c_gate"]
    gain = open_loop_gain(freq, lna["dc_gain"], lna["gm1"], lna["cc"])

    # nodes: pin, gate, output
    matrix = np.zeros((freq.size, 3, 3), dtype=complex)
    matrix[:, 0, 0] = y_e + y_w + y_1
    matrix[:, 0, 1] = -y_1
    matrix[:, 1, 0] = -y_1
    matrix[:, 1, 1] = y_1 + y_g + y_2
    matrix[:, 1, 2] = -y_2
    matrix[:, 2, 1] = gain
    matrix[:, 2, 2] = 1
    drive = np.zeros((freq.size, 3, 3), dtype=complex)
    drive[:, 0, 0] = y_e
    drive[:, 1, 1] = 1
    drive[:, 2, 2] = -gain
    out = np.linalg.solve(matrix, drive)[:, 2, :]
    return {"source": out[:, 0], "current": out[:, 1], "voltage": out[:, 2]}


def pga_half(freq, p, setting):
    """PGA half circuit: output per LNA-output volt, per summing-node ampere and per noise volt."""
    if setting not in PGA_UNITS:
        raise ValueError(f"no PGA setting {setting} dB")
    freq = np.asarray(freq, dtype=float)
    pga = p["pga"]
    w = 2 * math.pi * freq
    on = 1 + PGA_UNITS[setting]
    off = PGA_UNITS_TOTAL - PGA_UNITS[setting]
    y_in = 1j * w * on * pga["cu"]
    y_p = 1j * w * (off * pga["cu"] + pga["c_sum"])
    y_f = 1j * w * pga["cf"] + 1 / pga["r_pr"]
    gain = open_loop_gain(freq, pga["dc_gain"], pga["gm1"], pga["cc"])

    # nodes: summing node, output
    matrix = np.zeros((freq.size, 2, 2), dtype=complex)
    matrix[:, 0, 0] = y_in + y_p + y_f
    matrix[:, 0, 1] = -y_f
    matrix[:, 1, 0] = gain
    matrix[:, 1, 1] = 1
    drive = np.zeros((freq.size, 2, 3), dtype=complex)
    drive[:, 0, 0] = y_in
    drive[:, 0, 1] = 1
    drive[:, 1, 2] = -gain
    out = np.linalg.solve(matrix, drive)[:, 1, :]
    return {"input": out[:, 0], "current": out[:, 1], "voltage": out[:, 2]}


def chain_gain(freq, p, setting=0):
    """Differential gain from the electrode source to the PGA output."""
    return lna_half(freq, p)["source"] * pga_half(freq, p, setting)["input"]


def upper_corners(p, setting=0):
    """Closed-loop upper corners of the LNA and the PGA, in Hz."""
    lna, pga = p["lna"], p["pga"]
    on = (1 + PGA_UNITS[setting]) * pga["cu"]
    off = (PGA_UNITS_TOTAL - PGA_UNITS[setting]) * pga["cu"] + pga["c_sum"]
    return (closed_loop_corner(lna["gm1"], lna["cc"], lna["c2"], [lna["c1"], lna["c_gate"]]),
            closed_loop_corner(pga["gm1"], pga["cc"], pga["cf"], [on, off]))


def ideal_gain_db(p, setting=0):
    """Gain set by the capacitor ratios alone."""
    lna = p["lna"]["c1"] / p["lna"]["c2"]
    pga = (1 + PGA_UNITS[setting]) * p["pga"]["cu"] / p["pga"]["cf"]
    return 20 * math.log10(lna * pga)


# ------------------------------------------------------------------------------
# Common mode to differential
# ------------------------------------------------------------------------------

def gate_common_mode(freq, p, c1, c2, r_pr):
    """Gate voltage per common-mode source volt; the output loop holds both outputs still."""
    freq = np.asarray(freq, dtype=float)
    lna = p["lna"]
    w = 2 * math.pi * freq
    y_e = electrode_admittance(freq, p["electrode"])
    y_w = 1j * w * lna["c_pin"]
    y_1 = 1j * w * c1
    y_2 = 1j * w * c2 + 1 / r_pr
    y_g = 1j * w * lna["c_gate"]
    pin = y_e / (y_e + y_w + y_1 * (y_2 + y_g) / (y_1 + y_2 + y_g))
    return pin * y_1 / (y_1 + y_2 + y_g)


def cmrr_db(freq, p, c1_error=(0.0, 0.0), c2_error=(0.0, 0.0), pr_error=(0.0, 0.0)):
    """LNA CMRR from the two sides' network mismatch.

    Each error is a relative deviation of side p and side n. A common-mode input moves
    both gates through their own C1 : C2 || PR : Cgate dividers, and the difference of
    the two gates is amplified like the amplifier's own input voltage. The amplifier and
    its output loop are taken as matched.
    """
    lna = p["lna"]
    nominal = lna_half(freq, p)
    gates = [gate_common_mode(freq, p, lna["c1"] * (1 + c1_error[index]), lna["c2"] * (1 + c2_error[index]),
                              lna["r_pr"] * (1 + pr_error[index])) for index in range(2)]
    conversion = nominal["voltage"] * (gates[0] - gates[1])
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(nominal["source"]) / np.abs(conversion))


# ------------------------------------------------------------------------------
# Noise, referred to the electrode source
# ------------------------------------------------------------------------------

def amplifier_noise(freq, sides, temp_c):
    """Differential input noise of an amplifier, in V^2/Hz.

    Each side lists the device groups whose drain noise lands on its first-stage output,
    the input transconductance, and the second stage referred through the Miller capacitor.
    """
    total = np.zeros(np.asarray(freq).size)
    for side in sides:
        current = sum(drain_noise(group, freq, temp_c) for group in side["first"])
        total = total + current / side["gm1"] ** 2
        if side.get("second"):
            current = sum(drain_noise(group, freq, temp_c) for group in side["second"])
            total = total + current * second_stage_referral(freq, side["gm1"], side["gds1"],
                                                            side["gm2"], side["cc"])
    return total


def node_noise(freq, injectors, temp_c):
    """Current noise injected at a high-impedance node, in A^2/Hz, summed over both sides."""
    total = np.zeros(np.asarray(freq).size)
    for item in injectors:
        if item["noise"] == "gate":
            total = total + shot(item["ig"])
        elif item["noise"] == "drain":
            total = total + drain_noise(item, freq, temp_c) + shot(item.get("ig", 0.0))
        elif item["noise"] == "pr":
            total = total + pr_noise(item["r"], temp_c)
        else:
            raise ValueError(f"unknown noise kind {item['noise']!r}")
    return total


def noise_terms(freq, p, setting=0):
    """Input-referred density of each group, V^2/Hz at the electrode source."""
    freq = np.asarray(freq, dtype=float)
    temp = p["temp_c"]
    lna = lna_half(freq, p)
    pga = pga_half(freq, p, setting)
    source = lna["source"]
    chain = source * pga["input"]
    ratio_v = np.abs(lna["voltage"] / source) ** 2
    ratio_i = np.abs(lna["current"] / source) ** 2
    terms = {}
    terms["lna_input"] = ratio_v * amplifier_noise(freq, p["lna"]["amplifier"], temp)
    for name, injectors in p["lna"]["gate_node"].items():
        terms["lna_" + name] = ratio_i * node_noise(freq, injectors, temp)
    terms["pga_input"] = np.abs(pga["voltage"] / chain) ** 2 * amplifier_noise(freq, p["pga"]["amplifier"], temp)
    for name, injectors in p["pga"]["sum_node"].items():
        terms["pga_" + name] = np.abs(pga["current"] / chain) ** 2 * node_noise(freq, injectors, temp)
    return terms


def integrate(freq, density):
    """Root of the trapezoidal integral of a density."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must rise over at least two points")
    return math.sqrt(float(np.sum((density[1:] + density[:-1]) * np.diff(freq)) / 2))


def band_noise(p, setting=0, points=361):
    """Integrated input noise over the band, V rms, and each group's share."""
    freq = np.linspace(BAND[0], BAND[1], points)
    terms = noise_terms(freq, p, setting)
    total = sum(terms.values())
    return integrate(freq, total), {name: integrate(freq, value) for name, value in terms.items()}
