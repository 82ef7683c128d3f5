import math
from pathlib import Path

import numpy as np
import pytest

from model import fit, levels

CASES = Path(__file__).resolve().parent / "cases"
UT = levels.thermal_voltage(27)


def ideal_diodes(count, saturation, factor):
    """(V_ref, S) of count exponential diodes I = I_s exp(V / (n U_T))."""
    slope = factor * UT
    return [(slope * math.log(levels.REFERENCE_CURRENT / saturation), slope)] * count


# STRING AND FIRE LEVEL
def test_string_of_ideal_diodes_has_the_closed_form():
    devices = ideal_diodes(3, 1e-16, 1.3)
    current = 12e-12
    assert levels.string_voltage(current, devices) == pytest.approx(3 * 1.3 * UT * math.log(current / 1e-16), abs=1e-12)
    assert levels.string_current(levels.string_voltage(current, devices), devices) == pytest.approx(current, rel=1e-12)


def test_fire_level_is_the_string_at_the_trip_current_over_the_gain():
    devices = ideal_diodes(4, 1e-16, 1.3)
    fire = levels.fire_level(lambda vin: 60e-12, 4.0, devices)
    assert fire == pytest.approx(4 * 1.3 * UT * math.log(15e-12 / 1e-16), abs=1e-12)


def test_fire_level_follows_a_trip_current_that_rises_with_vin():
    devices = ideal_diodes(3, 1e-16, 1.3)
    trip = lambda vin: 60e-12 * math.exp(0.2 * vin)
    fire = levels.fire_level(trip, 4.0, devices)
    assert fire == pytest.approx(levels.string_voltage(trip(fire) / 4.0, devices), abs=1e-9)
    assert fire > levels.fire_level(lambda vin: 60e-12, 4.0, devices)


def test_device_fit_recovers_an_exponential_diode():
    currents = np.array([1e-12, 3e-12, 1e-11, 3e-11, 1e-10])
    vgs = 0.31 + 0.042 * np.log(currents / levels.REFERENCE_CURRENT)
    assert fit.device_fit(currents, vgs) == pytest.approx((0.31, 0.042), abs=1e-12)


def test_device_fit_refuses_a_falling_vgs():
    currents = np.array([1e-12, 1e-11, 1e-10])
    with pytest.raises(fit.ModelInputError, match="falls"):
        fit.device_fit(currents, [0.5, 0.4, 0.3])


# RELEASE, NOISE AND BURST
def test_release_is_the_ratio_less_the_overshoot():
    assert levels.release_level(1.1, 0.88, 8e3, 0.5e-6) == pytest.approx(0.968 - 0.004, abs=1e-12)
    assert levels.release_below_fire_pct(1.1, 0.968) == pytest.approx(12.0, abs=1e-9)


def test_white_noise_integrates_to_density_times_root_band():
    frequency = np.logspace(-3, 4, 701)
    density = np.full_like(frequency, 2e-15)
    assert levels.threshold_noise(frequency, density, 1.0, 100.0) == pytest.approx(2e-15 * math.sqrt(99.0), rel=1e-3)


def test_single_pole_bandwidth():
    frequency = np.logspace(-3, 4, 701)
    gain = 3.0 / np.sqrt(1 + (frequency / 25.0) ** 2)
    assert levels.bandwidth(frequency, gain) == pytest.approx(25.0, rel=0.03)


def test_flat_gain_has_no_bandwidth():
    frequency = np.logspace(-3, 4, 71)
    with pytest.raises(ValueError, match="does not fall"):
        levels.bandwidth(frequency, np.ones_like(frequency))


def test_charge_time_with_a_constant_idle_current():
    time = levels.charge_time(2.2e-6, 1e-9, 0.968, 1.1, lambda vin: np.full_like(vin, 1e-10))
    assert time == pytest.approx(2.2e-6 * 0.132 / 0.9e-9, rel=1e-9)


def test_idle_current_above_the_harvest_never_fires():
    with pytest.raises(ValueError, match="idle current"):
        levels.charge_time(2.2e-6, 1e-9, 0.0, 1.1, lambda vin: np.full_like(vin, 2e-9))


def test_three_fires_fill_the_second_stage():
    # Each fire moves 2.2 uF x 0.132 V, 0.415 V on 0.7 uF; the third shares above the release level.
    count, vout = levels.fires_to_fill(2.2e-6, 0.7e-6, 1.1, 0.968, 0.968)
    assert count == 3
    assert vout == pytest.approx((2.2 * 1.1 + 0.7 * 2 * 2.2 * 0.132 / 0.7) / 2.9, rel=1e-9)


# MONTE CARLO
def test_monte_carlo_is_fixed_by_its_seed():
    devices = ideal_diodes(3, 1e-16, 1.3)
    spread = [0.005, 0.005, 0.005, 0.14, 0.35]
    first = levels.fire_spread(devices, 4.0, lambda vin: 60e-12, spread, 200, 7)
    again = levels.fire_spread(devices, 4.0, lambda vin: 60e-12, spread, 200, 7)
    other = levels.fire_spread(devices, 4.0, lambda vin: 60e-12, spread, 200, 8)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_monte_carlo_spread_of_the_trip_current_alone():
    # Only ln I_T moves, so V_fire moves by sum(S) times its sigma.
    devices = ideal_diodes(3, 1e-16, 1.3)
    drawn = levels.fire_spread(devices, 4.0, lambda vin: 60e-12, [0, 0, 0, 0, 0.3], 4000, 1)
    assert drawn.std() == pytest.approx(3 * 1.3 * UT * 0.3, rel=0.05)


# FIT INPUTS
def test_temperature_interpolation_is_exact_for_a_quadratic():
    values = {t: 0.5 - 2e-3 * t + 1e-5 * t * t for t in (0, 27, 70)}
    assert fit.over_temperature(values, 50) == pytest.approx(0.5 - 0.1 + 0.025, abs=1e-12)


def test_interpolation_carries_on_along_the_end_segments():
    assert fit.interpolate(0.5, [1.0, 2.0, 3.0], [10.0, 20.0, 40.0]) == pytest.approx(5.0)
    assert fit.interpolate(3.5, [1.0, 2.0, 3.0], [10.0, 20.0, 40.0]) == pytest.approx(50.0)


def test_garbled_string_record_fails():
    text = (CASES / "model_string_garbled.log").read_text()
    with pytest.raises(fit.ModelInputError, match="8 fields, not 9"):
        fit.records(text, "string", 9)


def test_nan_trip_record_fails():
    text = (CASES / "model_trip_nan.log").read_text()
    with pytest.raises(fit.ModelInputError, match="not numeric|not finite"):
        fit.records(text, "trip", 5)


def test_missing_records_fail():
    with pytest.raises(fit.ModelInputError, match="no ramp records"):
        fit.records("ramp_1 = 3\n", "ramp", 3)


def test_missing_bench_figure_fails():
    with pytest.raises(fit.ModelInputError, match="printed no sampler_ratio"):
        fit.figures("cmp_release_delay_us = 0.5\n", ["sampler_ratio"])


def test_ngspice_error_fails():
    with pytest.raises(fit.ModelInputError, match="trip run"):
        fit.check_log("Error: measure  tswap failed\n", "trip run")
