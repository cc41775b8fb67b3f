"""Yelta's error and noise model: gain, bandwidth, offset and noise from block figures."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# the kit's mismatch, over the square root of the gate or resistor area
AVT_NMOS_MV_UM = 3.9
AVT_PMOS_MV_UM = 2.2
BETA_NMOS_PCT_UM = 0.5
BETA_PMOS_PCT_UM = 0.33
RSH_PCT_UM = 1.5

# the channel as the specification states it
NOMINAL_GAIN = 10.0
GAIN_TOLERANCE = 0.01
BRIDGE_SPAN_V = 0.02
FULL_SCALE_V = NOMINAL_GAIN * BRIDGE_SPAN_V

# the benches feed REF through 50 ohm, so the divider's current lifts REF with OUT
REF_SOURCE_OHM = 50.0

# the large-signal loop is solved by bisection on O1
BISECTION_STEPS = 80


class ModelError(ValueError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# gain

def open_loop_gain(a1, a2):
    return a1 * a2


def closed_loop_gain(gm_a, gm_b, ratio, aol):
    """G = (gmA/gmB) (1 + R2/R1) / (1 + (1 + R2/R1)/Aol)."""
    noise_gain = 1 + ratio
    return (gm_a / gm_b) * noise_gain / (1 + noise_gain / aol)


def channel_gain(gm_a, gm_b, ratio, aol, divider_ohm):
    """OUT against the bridge, with REF lifted by the divider current through its source."""
    return closed_loop_gain(gm_a, gm_b, ratio, aol) * (1 + REF_SOURCE_OHM / divider_ohm)


def agreement_pct(model, channel):
    return 100 * abs(model - channel) / channel


# bandwidth and loop

def thermal_resistance(density, temp_c):
    """The resistance whose thermal noise is this density (V/rtHz)."""
    return density ** 2 / (4 * BOLTZMANN * (temp_c + 273.15))


def feedback_factor(frequency, ratio, divider_ohm, switch_ohm, gate_farad):
    """beta(f): the divider's R1 || R2 and TG_N into pair B's gate capacitance."""
    r1 = divider_ohm / (1 + ratio)
    source = r1 * ratio / (1 + ratio) + switch_ohm
    return 1 / (1 + ratio) / (1 + 2j * math.pi * np.asarray(frequency) * source * gate_farad)


def closed_loop_response(gm_a, gm_b, aol_f, beta_f):
    """G(f) = (gmA/gmB) Aol(f) / (1 + Aol(f) beta(f))."""
    return (gm_a / gm_b) * aol_f / (1 + aol_f * beta_f)


def loop_gain(aol_f, beta_f):
    return aol_f * beta_f


# offset

def systematic_offset(current_into_o1, gm_a):
    """Input offset that nulls the DDA's current into O1 where stage 2 puts OUT at REF.

    A rising bridge input pulls current out of O1, so OUT - REF = G (vin + vos) gives
    vos = -i / gmA.
    """
    return -current_into_o1 / gm_a


def threshold_sigma(avt_mv_um, area_um2):
    return 1e-3 * avt_mv_um / math.sqrt(area_um2)


def factor_sigma(pct_um, area_um2):
    return 1e-2 * pct_um / math.sqrt(area_um2)


def offset_sigma(pair_a, pair_b, loads, stage2, gm_a, gm_b, gm_load, current_a, current_b, a1):
    """Input-referred sigma of the random offset; the arguments' areas are gate areas in um2.

    Every current error at O1 or D1 is referred to pair A's input by gmA: a pair-B device's
    threshold by gmB, a load's by its own gm, a current factor by the device's current. Stage 2
    is referred by A1: MP5's threshold moves the O1 level that puts OUT at REF.
    """
    variance = 0.0
    for area in pair_a:
        variance += threshold_sigma(AVT_NMOS_MV_UM, area) ** 2
        variance += (current_a / 2 * factor_sigma(BETA_NMOS_PCT_UM, area) / gm_a) ** 2
    for area in pair_b:
        variance += (gm_b / gm_a * threshold_sigma(AVT_NMOS_MV_UM, area)) ** 2
        variance += (current_b / 2 * factor_sigma(BETA_NMOS_PCT_UM, area) / gm_a) ** 2
    load_current = (current_a + current_b) / 2
    for area in loads:
        variance += (gm_load / gm_a * threshold_sigma(AVT_PMOS_MV_UM, area)) ** 2
        variance += (load_current * factor_sigma(BETA_PMOS_PCT_UM, area) / gm_a) ** 2
    for area in stage2:
        variance += (threshold_sigma(AVT_PMOS_MV_UM, area) / a1) ** 2
    return math.sqrt(variance)


def outside_ppm(mean, sigma, low, high):
    """Parts per million of a normal distribution outside low to high."""
    if sigma <= 0:
        raise ModelError(f"sigma {sigma} is not positive")
    below = 0.5 * math.erfc((mean - low) / (sigma * math.sqrt(2)))
    above = 0.5 * math.erfc((high - mean) / (sigma * math.sqrt(2)))
    return 1e6 * (below + above)


# gain spread

def tail_ratio_sigma(tail_area, gm_sensitivity):
    """Relative sigma of gmA/gmB from the two tails' threshold and current-factor mismatch.

    A tail's series stacks count as one device of their whole gate area. gm_sensitivity is
    d ln(gm)/d V(NB), measured, so the threshold term needs no inversion level; the current
    factor enters as in weak inversion, where gm follows the tail current.
    """
    one_tail = math.hypot(gm_sensitivity * threshold_sigma(AVT_NMOS_MV_UM, tail_area),
                          factor_sigma(BETA_NMOS_PCT_UM, tail_area))
    return math.sqrt(2) * one_tail


def divider_ratio_sigma(r1_units, r2_units):
    """Relative sigma of R2/R1; each unit is (length, area), resistance in proportion to length."""
    def relative(units):
        total = sum(length for length, _ in units)
        return math.sqrt(sum((length / total * factor_sigma(RSH_PCT_UM, area)) ** 2
                             for length, area in units))
    return math.hypot(relative(r1_units), relative(r2_units))


def gain_sigma(gm_a, gm_b, ratio, aol, divider_ohm, sigma_gm_ratio, sigma_ratio):
    """sigma(G) through the model's sensitivities to ln(gmA/gmB) and ln(R2/R1)."""
    step = 1e-4

    def gain(scale_gm, scale_ratio):
        return channel_gain(gm_a * scale_gm, gm_b, ratio * scale_ratio, aol, divider_ohm)

    per_gm = (gain(math.exp(step), 1) - gain(math.exp(-step), 1)) / (2 * step)
    per_ratio = (gain(1, math.exp(step)) - gain(1, math.exp(-step))) / (2 * step)
    return math.hypot(per_gm * sigma_gm_ratio, per_ratio * sigma_ratio)


# noise

def input_noise(core, divider, switch, gm_a, gm_b):
    """The core's input noise with the divider's R1 || R2 and TG_N, both at pair B's gate."""
    return math.sqrt(core ** 2 + (gm_b / gm_a) ** 2 * (divider ** 2 + switch ** 2))


# large signal: the two pairs' tanh, the DDA's output conductance and stage 2's curve

def slope_factor(tail_current, gm, temp_c):
    """n of a weak-inversion pair: gm = I_tail / (2 n UT)."""
    return tail_current / (2 * gm * thermal_voltage(temp_c))


def pair_current(v, tail_current, n, temp_c, common_mode_slope=0.0, common_mode=0.0):
    """Differential output current of a pair: I_tail (1 + lambda vcm) tanh(v / (2 n UT))."""
    return (tail_current * (1 + common_mode_slope * common_mode)
            * np.tanh(v / (2 * n * thermal_voltage(temp_c))))


def transfer(vin, figures, stage2_o1, stage2_out, temp_c):
    """OUT - REF against the bridge input, solved for O1 point by point.

    The DDA's current into O1 is -iA(vin) + iB(vfb) + i_sys - g_o1 (O1 - O1_ref) with
    vfb = (OUT - REF)/(1 + R2/R1); stage 2 maps O1 to OUT by its measured curve. The current falls
    as O1 rises, so bisection over the measured curve finds the one root.
    """
    f = figures
    o1_axis = np.asarray(stage2_o1, dtype=float)
    out_axis = np.asarray(stage2_out, dtype=float)
    if np.any(np.diff(o1_axis) <= 0):
        raise ModelError("stage 2's curve is not sorted in O1")
    g_o1 = f["gm_b"] / f["a1"]
    noise_gain = 1 + f["ratio"]
    vin = np.asarray(vin, dtype=float)
    i_a = pair_current(vin, f["current_a"], f["n_a"], temp_c)

    def current(o1):
        out = np.interp(o1, o1_axis, out_axis)
        vfb = out / noise_gain
        i_b = pair_current(vfb, f["current_b"], f["n_b"], temp_c, f["lambda_b"], vfb / 2)
        return -i_a + i_b + f["i_sys"] - g_o1 * (o1 - f["o1_ref"])

    low = np.full(vin.shape, o1_axis[0])
    high = np.full(vin.shape, o1_axis[-1])
    if np.any(current(low) < 0) or np.any(current(high) > 0):
        raise ModelError("the loop's solution lies outside stage 2's measured curve")
    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        above = current(middle) > 0
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return np.interp(0.5 * (low + high), o1_axis, out_axis)


def line_deviation(vin, out):
    """Worst deviation of OUT - REF from its least-squares line."""
    slope, intercept = np.polyfit(vin, out, 1)
    return float(np.max(np.abs(out - (slope * vin + intercept))))


def chord_gain(vin, out):
    return float((out[-1] - out[0]) / (vin[-1] - vin[0]))


def worst_error(vin, out, gain=NOMINAL_GAIN):
    """Worst |OUT - REF - 10 vin|, as the transfer bench reads it."""
    return float(np.max(np.abs(out - gain * vin)))
