import math

import numpy as np
import pytest

from dewal import available_power_dbm, emf_amplitude, fit_single_tone, fundamental

FREQUENCY = 4e9


def intercept_amplitude(iip3_dbm):
    return float(emf_amplitude(iip3_dbm))


def cubic_for(linear, iip3_dbm, angle_deg):
    """a3 with |a1/a3| = (3/4) A_IP3^2, turned by angle_deg from a1."""
    magnitude = abs(linear) / (0.75 * intercept_amplitude(iip3_dbm) ** 2)
    return magnitude * linear / abs(linear) * np.exp(1j * np.radians(angle_deg))


def sweep(linear, cubic, power_dbm, seed=7, spread=1e-4):
    amplitude = emf_amplitude(power_dbm)
    rng = np.random.default_rng(seed)
    count = len(power_dbm)
    scatter = spread * abs(linear) * (rng.standard_normal(count) + 1j * rng.standard_normal(count))
    return amplitude * (linear + 0.75 * cubic * amplitude**2 + scatter)


# POWER AND AMPLITUDE
def test_available_power_of_one_volt_emf():
    # 1 V peak behind 50 ohm delivers 1/(8*50) W = 2.5 mW into a matched load.
    assert available_power_dbm(1.0) == pytest.approx(10 * math.log10(2.5), abs=1e-12)
    assert emf_amplitude(available_power_dbm(0.3)) == pytest.approx(0.3)


# FUNDAMENTAL
def test_fundamental_of_known_sine():
    time = np.arange(0, 40 * 64) / (64 * FREQUENCY)
    voltage = 0.6 + 0.25 * np.cos(2 * np.pi * FREQUENCY * time + np.radians(40)) \
        + 0.05 * np.cos(3 * 2 * np.pi * FREQUENCY * time)
    tone = fundamental(time, voltage, FREQUENCY)
    assert abs(tone) == pytest.approx(0.25, rel=1e-9)
    assert math.degrees(np.angle(tone)) == pytest.approx(40.0, abs=1e-6)


def test_fundamental_of_sine_is_shifted_90_degrees():
    time = np.arange(0, 10 * 50) / (50 * FREQUENCY)
    tone = fundamental(time, 0.1 * np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY)
    assert tone == pytest.approx(-0.1j, abs=1e-12)


def test_fundamental_on_uneven_steps():
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate(([0.0, 3e-9], rng.uniform(0, 3e-9, 6000))))
    voltage = 0.2 * np.cos(2 * np.pi * FREQUENCY * time - np.radians(120))
    tone = fundamental(time, voltage, FREQUENCY, start=1e-9, periods=6)
    assert abs(tone) == pytest.approx(0.2, rel=1e-3)
    assert math.degrees(np.angle(tone)) == pytest.approx(-120.0, abs=0.1)


def test_window_outside_record_fails():
    time = np.linspace(0, 1e-9, 500)
    with pytest.raises(ValueError, match="outside the record"):
        fundamental(time, np.cos(2 * np.pi * FREQUENCY * time), FREQUENCY, start=0.5e-9, periods=4)


def test_garbled_transient_fails():
    time = np.linspace(0, 1e-9, 500)
    voltage = np.cos(2 * np.pi * FREQUENCY * time)
    with pytest.raises(ValueError, match="not strictly increasing"):
        fundamental(time[::-1], voltage, FREQUENCY)
    voltage[10] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        fundamental(time, voltage, FREQUENCY)


# DESCRIBING FUNCTION FIT
POWERS = np.arange(-40.0, -14.0, 1.0)


@pytest.mark.parametrize("angle_deg", [90, -90, 180])
def test_iip3_recovered(angle_deg):
    linear = 3.2 * np.exp(1j * np.radians(-35))
    fit = fit_single_tone(POWERS, sweep(linear, cubic_for(linear, -10, angle_deg), POWERS))
    assert fit.iip3_dbm == pytest.approx(-10.0, abs=0.2)
    assert fit.linear == pytest.approx(linear, rel=1e-3)
    assert fit.points == len(POWERS)


def test_quadrature_term_barely_moves_magnitude():
    # The reason for a complex fit: at -20 dBm the gain moves 0.04 dB for an IIP3 of -10 dBm.
    linear = 3.2
    tone = sweep(linear, cubic_for(linear, -10, 90), np.array([-20.0]), spread=0)[0]
    change_db = 20 * math.log10(abs(tone) / (linear * float(emf_amplitude(-20.0))))
    assert change_db == pytest.approx(10 * math.log10(1.01), abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_fit_does_not_depend_on_step_order(reverse):
    linear = 2.0
    powers = POWERS[::-1] if reverse else POWERS
    fit = fit_single_tone(powers, sweep(linear, cubic_for(linear, -8, 180), powers))
    assert fit.iip3_dbm == pytest.approx(-8.0, abs=0.2)


def test_compression_point_of_in_phase_cubic():
    # For a compressive in-phase cubic, P1dB lies 9.64 dB below the IIP3.
    linear = 2.0
    powers = np.arange(-40.0, -5.0, 0.25)
    tones = sweep(linear, cubic_for(linear, -5, 180), powers, spread=0)
    fit = fit_single_tone(powers, tones, fit_below_dbm=-25)
    assert fit.iip3_dbm == pytest.approx(-5.0, abs=0.01)
    assert fit.compression_dbm == pytest.approx(-5.0 + 10 * math.log10(1 - 10 ** (-1 / 20)), abs=0.02)


def test_no_compression_where_sweep_stops_short():
    linear = 2.0
    fit = fit_single_tone(POWERS, sweep(linear, cubic_for(linear, -5, 180), POWERS))
    assert fit.compression_dbm is None


def test_expanding_tone_has_no_compression():
    linear = 2.0
    powers = np.arange(-40.0, -5.0, 0.5)
    fit = fit_single_tone(powers, sweep(linear, cubic_for(linear, -10, 90), powers))
    assert fit.compression_dbm is None


def test_waveform_through_cubic_gives_intercept():
    linear, iip3_dbm = 4.0, -12.0
    cubic = -abs(cubic_for(linear, iip3_dbm, 0))
    time = np.arange(0, 20 * 40) / (40 * FREQUENCY)
    tones = []
    for power in POWERS:
        drive = float(emf_amplitude(power)) * np.cos(2 * np.pi * FREQUENCY * time)
        tones.append(fundamental(time, linear * drive + cubic * drive**3, FREQUENCY))
    fit = fit_single_tone(POWERS, tones)
    assert fit.iip3_dbm == pytest.approx(iip3_dbm, abs=0.01)
    assert fit.residual < 1e-9


def test_too_few_steps_fail():
    with pytest.raises(ValueError, match="at least 3"):
        fit_single_tone([-30.0, -20.0], [0.01, 0.1])
    with pytest.raises(ValueError, match="non-finite"):
        fit_single_tone([-30.0, -25.0, -20.0], [0.01, np.nan, 0.1])
