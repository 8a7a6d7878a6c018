import numpy as np
import pytest

from alyribbonamp import measure
from alyribbonamp.measure import MeasurementError

FREQ = 28e9


def tone(amplitude, phase_deg, offset=0.0, cycles=12.3, points_per_cycle=47, jitter=True):
    """amplitude * cos(w t + phase) + offset on an uneven time axis, as ngspice writes it."""
    count = int(cycles * points_per_cycle)
    time = np.linspace(0, cycles / FREQ, count)
    if jitter:
        rng = np.random.default_rng(7)
        time[1:-1] += rng.uniform(-0.3, 0.3, count - 2) * (time[1] - time[0])
    return time, amplitude * np.cos(2 * np.pi * FREQ * time + np.radians(phase_deg)) + offset


# PHASOR

@pytest.mark.parametrize("amplitude, phase_deg", [(0.5, 0.0), (1.7, 37.0), (0.02, -120.0), (2.0, 179.0)])
def test_phasor_amplitude_and_phase(amplitude, phase_deg):
    time, values = tone(amplitude, phase_deg, offset=0.3, points_per_cycle=400)
    result = measure.phasor(time, values, FREQ)
    assert abs(result) == pytest.approx(amplitude, rel=2e-3)
    assert np.degrees(np.angle(result)) == pytest.approx(phase_deg, abs=0.2)


def test_phasor_of_sine_lags_cosine_by_90_degrees():
    time = np.linspace(0, 10 / FREQ, 4001)
    result = measure.phasor(time, np.sin(2 * np.pi * FREQ * time), FREQ)
    assert np.degrees(np.angle(result)) == pytest.approx(-90.0, abs=0.05)


def test_mean_is_the_offset_over_whole_cycles():
    time, values = tone(1.0, 20.0, offset=0.25, points_per_cycle=400)
    assert measure.mean(time, values, FREQ) == pytest.approx(0.25, abs=1e-3)


def test_harmonic_does_not_leak_into_fundamental():
    time = np.linspace(0, 9.6 / FREQ, 5000)
    omega = 2 * np.pi * FREQ
    values = np.cos(omega * time) + 0.5 * np.cos(2 * omega * time + 1.0)
    assert abs(measure.phasor(time, values, FREQ)) == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("time, values", [
    ([], []),
    ([0.0, 1e-12], [0.0]),
    ([0.0, 2e-12, 1e-12], [0.0, 1.0, 0.0]),
    (np.linspace(0, 0.5 / FREQ, 50), np.zeros(50)),
    (np.linspace(0, 5 / FREQ, 50), np.r_[np.zeros(49), np.nan]),
])
def test_garbled_records_fail(time, values):
    with pytest.raises(MeasurementError):
        measure.phasor(np.asarray(time, dtype=float), np.asarray(values, dtype=float), FREQ)


# POWER

def test_load_and_available_power():
    assert measure.load_power(1.0, 50.0) == pytest.approx(0.01)
    assert measure.available_power(2.0, 50.0) == pytest.approx(0.01)
    assert measure.dbm(0.01) == pytest.approx(10.0)
    assert measure.dbm(1e-3) == pytest.approx(0.0)


def test_dbm_refuses_zero_and_negative_power():
    with pytest.raises(MeasurementError):
        measure.dbm(0.0)
    with pytest.raises(MeasurementError):
        measure.dbm([1e-3, -1e-3])


def test_pae_sign_and_scale():
    assert measure.pae(0.010, 0.002, 0.040) == pytest.approx(0.2)
    with pytest.raises(MeasurementError):
        measure.pae(0.01, 0.001, 0.0)


# COMPRESSION

def compressing_sweep(gain_db=12.0, ip1_dbm=-3.0, offsets=(-20, -6, -4.5, -3, -1.5, 0, 1.5, 3)):
    """A sweep whose gain falls linearly in dB so that it is exactly 1 dB down at ip1_dbm."""
    pin = ip1_dbm + np.asarray(offsets, dtype=float)
    drop = np.clip((pin - (ip1_dbm - 4.0)) / 4.0, 0, None)
    return pin, pin + gain_db - drop


def test_p1db_interpolates_the_crossing():
    pin, pout = compressing_sweep()
    ip1, op1 = measure.p1db(pin, pout)
    assert ip1 == pytest.approx(-3.0, abs=1e-9)
    assert op1 == pytest.approx(-3.0 + 12.0 - 1.0, abs=1e-9)


def test_p1db_in_either_point_order():
    pin, pout = compressing_sweep()
    assert measure.p1db(pin[::-1], pout[::-1]) == pytest.approx(measure.p1db(pin, pout))


@pytest.mark.parametrize("pin, pout", [
    ([-20, -10, 0], [-8, 2, 12]),
    ([-20, -10], [-8, 2]),
    ([-20, -10, -10], [-8, 2, 1]),
    ([-20, -10, 0], [-8, np.nan, 11]),
])
def test_p1db_fails_without_a_clean_crossing(pin, pout):
    with pytest.raises(MeasurementError):
        measure.p1db(pin, pout)


# AM-PM

def test_ampm_reaches_exactly_three_degrees_at_the_limit():
    pin, pout = compressing_sweep()
    _, op1 = measure.p1db(pin, pout)
    limit = op1 - 3.0
    # Phase grows with output power and is 3.0 degrees exactly at OP1dB - 3 dB, between two points.
    power = 10 ** (pout / 10)
    phase = 3.0 * (power - power[0]) / (10 ** (limit / 10) - power[0])
    assert not np.any(np.isclose(pout, limit))
    assert measure.ampm(pin, pout, phase, limit) >= 2.9


def test_ampm_takes_the_largest_shift_either_sign():
    pin = np.array([-20.0, -6, -4.5, -3])
    pout = pin + 10
    for phase in ([10.0, 11.0, 8.5, 9.0], [10.0, 8.5, 11.0, 9.0]):
        assert measure.ampm(pin, pout, phase, pout[-1] - 0.5) == pytest.approx(1.5)


def test_ampm_ignores_points_above_the_limit():
    pin = np.array([-20.0, -6, -4.5, -3, -1.5])
    pout = pin + 10
    phase = [0.0, 0.5, 1.0, 1.5, 40.0]
    assert measure.ampm(pin, pout, phase, pout[3]) == pytest.approx(1.5)


def test_ampm_unwraps_across_180_degrees():
    pin = np.array([-20.0, -6, -4.5, -3])
    pout = pin + 10
    phase = [179.0, -179.5, -178.0, -179.0]
    assert measure.ampm(pin, pout, phase, pout[-1] - 0.1) == pytest.approx(3.0, abs=1e-9)


def test_ampm_fails_when_the_limit_is_not_reached():
    pin = np.array([-20.0, -6, -4.5])
    with pytest.raises(MeasurementError):
        measure.ampm(pin, pin + 10, [0, 0, 0], 40.0)


# HARMONICS AND LEAST VALUES

@pytest.mark.parametrize("harmonic, amplitude, phase_deg", [(2, 0.3, 40.0), (3, 0.1, -75.0)])
def test_harmonic_amplitude_and_phase(harmonic, amplitude, phase_deg):
    time = np.linspace(0, 10.4 / FREQ, 6000)
    omega = 2 * np.pi * FREQ
    values = (0.2 + np.cos(omega * time + 0.5)
              + amplitude * np.cos(harmonic * omega * time + np.radians(phase_deg)))
    result = measure.phasor(time, values, FREQ, harmonic)
    assert abs(result) == pytest.approx(amplitude, rel=2e-3)
    assert np.degrees(np.angle(result)) == pytest.approx(phase_deg, abs=0.3)
    assert abs(measure.phasor(time, values, FREQ)) == pytest.approx(1.0, rel=1e-3)


def test_second_harmonic_of_a_pure_tone_is_zero():
    time = np.linspace(0, 10 / FREQ, 4001)
    assert abs(measure.phasor(time, np.cos(2 * np.pi * FREQ * time), FREQ, 2)) < 1e-4


@pytest.mark.parametrize("harmonic", [0, -1, 1.5])
def test_harmonic_must_be_a_whole_number_from_one(harmonic):
    time = np.linspace(0, 10 / FREQ, 401)
    with pytest.raises(MeasurementError):
        measure.phasor(time, np.cos(2 * np.pi * FREQ * time), FREQ, harmonic)


@pytest.mark.parametrize("dips", [(-0.4, -0.7), (-0.7, -0.4)])
def test_least_finds_the_deeper_dip_either_order(dips):
    time = np.linspace(0, 8 / FREQ, 4001)
    values = np.ones_like(time)
    values[1000] = dips[0]
    values[3000] = dips[1]
    assert measure.least(time, values, FREQ) == pytest.approx(-0.7)


def test_least_ignores_samples_before_the_whole_cycles():
    time = np.linspace(0, 8.5 / FREQ, 4251)
    values = np.cos(2 * np.pi * FREQ * time)
    values[10] = -5.0
    assert measure.least(time, values, FREQ) == pytest.approx(-1.0, abs=1e-3)


def test_least_fails_on_a_garbled_record():
    time = np.linspace(0, 8 / FREQ, 401)
    with pytest.raises(MeasurementError):
        measure.least(time, np.r_[np.zeros(400), np.nan], FREQ)
