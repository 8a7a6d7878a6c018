"""Large-signal measurements on single-tone transient records."""

import numpy as np


class MeasurementError(ValueError):
    pass


# RECORDS

def whole_cycles(time, freq):
    """Start and stop of the last whole number of cycles in a record."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise MeasurementError("the time axis is empty or not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the time axis does not increase")
    if not freq > 0:
        raise MeasurementError("the frequency must be positive")
    cycles = np.floor((time[-1] - time[0]) * freq + 1e-9)
    if cycles < 1:
        raise MeasurementError("the record holds less than one whole cycle")
    return time[-1] - cycles / freq, time[-1]


def _window(time, values, start, stop):
    # Cut at exactly start and stop so that the integral covers whole cycles.
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise MeasurementError("time and values differ in length")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the record holds a value that is not finite")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], values[inside], [edges[1]])))


def _integral(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def _order(harmonic):
    if isinstance(harmonic, bool) or int(harmonic) != harmonic or harmonic < 1:
        raise MeasurementError(f"harmonic {harmonic} is not a whole number from 1 up")
    return int(harmonic)


def phasor(time, values, freq, harmonic=1):
    """Complex amplitude A of a harmonic, values ~ Re(A exp(j n w t)), over whole cycles of freq."""
    start, stop = whole_cycles(time, freq)
    t, v = _window(time, values, start, stop)
    freq = _order(harmonic) * freq
    omega = 2 * np.pi * freq
    span = stop - start
    real = _integral(t, v * np.cos(omega * t)) * 2 / span
    imag = -_integral(t, v * np.sin(omega * t)) * 2 / span
    return complex(real, imag)


def mean(time, values, freq):
    """Average over the same whole cycles as the phasor."""
    start, stop = whole_cycles(time, freq)
    t, v = _window(time, values, start, stop)
    return _integral(t, v) / (stop - start)


def least(time, values, freq):
    """Smallest value over the same whole cycles as the phasor."""
    start, stop = whole_cycles(time, freq)
    _, v = _window(time, values, start, stop)
    return float(np.min(v))


# POWER

def dbm(watts):
    watts = np.asarray(watts, dtype=float)
    if np.any(watts <= 0):
        raise MeasurementError("power must be positive to be given in dBm")
    return 10 * np.log10(watts / 1e-3)


def load_power(amplitude, resistance=50.0):
    """Power of a sinusoid of peak amplitude across a resistive load."""
    return abs(amplitude) ** 2 / (2 * resistance)


def available_power(source_amplitude, resistance=50.0):
    """Available power of a source of open-circuit peak amplitude and its resistance."""
    return abs(source_amplitude) ** 2 / (8 * resistance)


def pae(pout, pin, pdc):
    if pdc <= 0:
        raise MeasurementError("the DC power must be positive")
    return (pout - pin) / pdc


# COMPRESSION

def _sorted_sweep(pin_dbm, *columns):
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    if pin_dbm.size < 3:
        raise MeasurementError("a sweep needs at least three points")
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if any(a.shape != pin_dbm.shape for a in arrays):
        raise MeasurementError("the sweep's columns differ in length")
    if not all(np.all(np.isfinite(a)) for a in (pin_dbm, *arrays)):
        raise MeasurementError("the sweep holds a value that is not finite")
    order = np.argsort(pin_dbm)
    if np.any(np.diff(pin_dbm[order]) <= 0):
        raise MeasurementError("two sweep points share an input power")
    return (pin_dbm[order], *(a[order] for a in arrays))


def p1db(pin_dbm, pout_dbm):
    """Input and output power at 1 dB gain compression; the lowest point sets the small-signal gain."""
    pin_dbm, pout_dbm = _sorted_sweep(pin_dbm, pout_dbm)
    gain = pout_dbm - pin_dbm
    drop = gain[0] - gain
    above = np.nonzero(drop >= 1.0)[0]
    if above.size == 0:
        raise MeasurementError("the sweep never compresses by 1 dB")
    high = above[0]
    if high == 0:
        raise MeasurementError("the sweep is compressed at its first point")
    low = high - 1
    share = (1.0 - drop[low]) / (drop[high] - drop[low])
    ip1 = pin_dbm[low] + share * (pin_dbm[high] - pin_dbm[low])
    op1 = pout_dbm[low] + share * (pout_dbm[high] - pout_dbm[low])
    return float(ip1), float(op1)


def unwrap_deg(phase_deg):
    return np.degrees(np.unwrap(np.radians(np.asarray(phase_deg, dtype=float))))


def ampm(pin_dbm, pout_dbm, phase_deg, limit_dbm):
    """Largest phase shift from the lowest point, over points up to limit_dbm of output power.

    The phase is interpolated at exactly limit_dbm and that value counts too.
    """
    pin_dbm, pout_dbm, phase_deg = _sorted_sweep(pin_dbm, pout_dbm, phase_deg)
    phase = unwrap_deg(phase_deg)
    shift = phase - phase[0]
    if pout_dbm[0] > limit_dbm:
        raise MeasurementError("the reference point already lies above the power limit")
    shifts = list(np.abs(shift[pout_dbm <= limit_dbm]))
    beyond = np.nonzero(pout_dbm > limit_dbm)[0]
    if beyond.size == 0:
        raise MeasurementError("the sweep does not reach the power limit")
    high = beyond[0]
    low = high - 1
    share = (limit_dbm - pout_dbm[low]) / (pout_dbm[high] - pout_dbm[low])
    shifts.append(abs(shift[low] + share * (shift[high] - shift[low])))
    return float(max(shifts))
