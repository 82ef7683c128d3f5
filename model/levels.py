import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
REFERENCE_CURRENT = 1e-11  # string devices are fitted about 10 pA


def thermal_voltage(temp_c):
    """U_T = k T / q."""
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def device_vgs(current, v_ref, slope):
    """Vgs(I) = V_ref + S ln(I / I_ref), a diode-connected device in weak inversion with S = n U_T."""
    return v_ref + slope * np.log(np.asarray(current) / REFERENCE_CURRENT)


def string_voltage(current, devices):
    """V_string(I) = sum of Vgs_i(I) over the string's devices, the mirror diode included."""
    return sum(device_vgs(current, v_ref, slope) for v_ref, slope in devices)


def string_current(vin, devices):
    """I(V_IN), the inverse of string_voltage: I_ref exp((V_IN - sum V_ref) / sum S)."""
    v_ref = sum(v for v, _ in devices)
    slope = sum(s for _, s in devices)
    return REFERENCE_CURRENT * np.exp((np.asarray(vin) - v_ref) / slope)


def fire_level(trip_current, gain, devices, iterations=20):
    """V_fire = sum of Vgs_i(I_T / a).

    trip_current is I_T as a function of VIN, since the latch sits on VIN, so the level is
    found by fixed-point iteration from the trip current at 1 V.
    """
    level = string_voltage(trip_current(1.0) / gain, devices)
    for _ in range(iterations):
        level = string_voltage(trip_current(level) / gain, devices)
    return float(level)


def fire_spread(devices, gain, trip_current, spread, draws, seed):
    """V_fire over a Monte Carlo of the block parameters: each device's V_ref, ln a and ln I_T
    drawn from normal spreads (sigma in that order), with a seeded generator."""
    rng = np.random.default_rng(seed)
    drawn = np.empty(draws)
    for k in range(draws):
        shift = rng.normal(0, spread)
        moved = [(v + dv, s) for (v, s), dv in zip(devices, shift[:len(devices)])]
        scale = np.exp(shift[len(devices) + 1])
        drawn[k] = fire_level(lambda vin: trip_current(vin) * scale, gain * np.exp(shift[len(devices)]), moved, 4)
    return drawn


def release_level(fire, ratio, slope, delay):
    """V_rel = r V_fire - |dV_IN/dt| t_d, the sampled level less the comparator's overshoot."""
    return fire * ratio - slope * delay


def release_below_fire_pct(fire, release):
    """100 (V_fire - V_rel) / V_fire."""
    return 100 * (fire - release) / fire


def idle_current(vin, devices, gain, leak, latch_current, comparator_current):
    """I_q(V_IN) = (1 + a) I_string(V_IN) + I_leak + I_latch + I_comparator."""
    return (1 + gain) * string_current(vin, devices) + leak + latch_current + comparator_current


def threshold_noise(frequency, density, low, high):
    """sigma_V = sqrt of the integral of v_n(f)^2 from f_low to f_high, VIN-referred."""
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no noise points between {low:g} and {high:g} Hz")
    return float(np.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])))


def bandwidth(frequency, gain):
    """f_-3dB of the decision node: the first frequency where |gain| falls below its low-frequency value over sqrt 2."""
    below = np.nonzero(gain < gain[0] / np.sqrt(2))[0]
    if not len(below):
        raise ValueError("the decision node's gain does not fall within the swept band")
    return float(frequency[below[0]])


def charge_time(storage, harvest, low, high, idle):
    """t = integral of C dV / (I_harvest - I_q(V)) from V_low to V_high."""
    volts = np.linspace(low, high, 2001)
    net = harvest - idle(volts)
    if np.any(net <= 0):
        raise ValueError("the idle current reaches the harvest current below the fire level")
    return float(np.trapezoid(storage / net, volts))


def fires_to_fill(storage, second_stage, fire, release, level):
    """Fires until V_OUT reaches level. Each fire moves C1 (V_fire - V_rel) into C2, and once
    (C1 V_fire + C2 V_OUT) / (C1 + C2) stays above V_rel the gate holds closed and V_OUT
    settles at that shared level."""
    vout = 0.0
    for count in range(1, 1000):
        shared = (storage * fire + second_stage * vout) / (storage + second_stage)
        if shared >= release:
            return count, shared
        vout += storage * (fire - release) / second_stage
        if vout >= level:
            return count, vout
    raise ValueError("the second stage does not fill within 1000 fires")


def solve_level(function, low, high):
    """The VIN between low and high where function(VIN) is zero."""
    return brentq(function, low, high)
