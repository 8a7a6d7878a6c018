"""Memoryless AM-AM/AM-PM model of the amplifier at 28 GHz, fitted to a single-tone drive sweep.

Envelopes are in sqrt(W): a tone of complex amplitude x carries |x|^2/2 into 50 ohm, so the input
is the source's available power and the output the power in the load. A memoryless amplifier maps
the input envelope x to

    y = A(|x|) exp(j Phi(|x|)) x / |x|

AM-AM is Rapp's form, with the small-signal gain G, the output saturation amplitude A_s and the
smoothness p:

    A(r) = G r / (1 + (G r / A_s)^(2p))^(1/(2p))

AM-PM is a Saleh-type phase on the normalised drive u = G r / A_s, with the small-signal phase
phi_0 and the two shape terms alpha (deg) and beta:

    Phi(r) = phi_0 + alpha u^2 / (1 + beta u^2)

The gain is compressed by 1 dB where u^(2p) = 10^(p/10) - 1, which gives OP1dB in closed form.
"""

import numpy as np
from scipy import optimize

TONE_SPACING = 100e6
SAMPLES = 1024


class ModelError(ValueError):
    pass


def _watts(dbm):
    return 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10)


def amplitude(dbm):
    """Envelope amplitude in sqrt(W) of a tone of the given power."""
    return np.sqrt(2 * _watts(dbm))


def power_dbm(envelope):
    envelope = np.abs(np.asarray(envelope, dtype=complex))
    if np.any(envelope <= 0):
        raise ModelError("a tone must have a positive amplitude to be given in dBm")
    return 10 * np.log10(envelope ** 2 / 2 / 1e-3)


# RAPP AND SALEH

class RappSaleh:
    """Rapp AM-AM with a Saleh-type AM-PM; gain_db, osat_dbm, smoothness, phase_deg, alpha_deg, beta."""

    names = ("gain_db", "osat_dbm", "smoothness", "phase_deg", "alpha_deg", "beta")

    def __init__(self, gain_db, osat_dbm, smoothness, phase_deg=0.0, alpha_deg=0.0, beta=0.0):
        if not smoothness > 0:
            raise ModelError("the Rapp smoothness must be positive")
        if beta < 0:
            raise ModelError("the AM-PM beta must not be negative")
        self.gain_db = float(gain_db)
        self.osat_dbm = float(osat_dbm)
        self.smoothness = float(smoothness)
        self.phase_deg = float(phase_deg)
        self.alpha_deg = float(alpha_deg)
        self.beta = float(beta)

    def parameters(self):
        return {name: getattr(self, name) for name in self.names}

    def drive(self, r):
        """Normalised drive u = G r / A_s."""
        return 10 ** (self.gain_db / 20) * np.abs(r) / amplitude(self.osat_dbm)

    def am_am(self, r):
        u = self.drive(r)
        p = self.smoothness
        return amplitude(self.osat_dbm) * u / (1 + u ** (2 * p)) ** (1 / (2 * p))

    def am_pm(self, r):
        u2 = self.drive(r) ** 2
        return self.phase_deg + self.alpha_deg * u2 / (1 + self.beta * u2)

    def __call__(self, x):
        x = np.asarray(x, dtype=complex)
        r = np.abs(x)
        direction = np.exp(1j * np.angle(x))
        return self.am_am(r) * np.exp(1j * np.radians(self.am_pm(r))) * direction

    def op1db_dbm(self):
        p = self.smoothness
        u = (10 ** (p / 10) - 1) ** (1 / (2 * p))
        return float(power_dbm(amplitude(self.osat_dbm) * u * 10 ** (-1 / 20)))


# CUBIC

class Cubic:
    """Complex odd cubic y = a1 x + a3 x |x|^2, with a1 and a3 in sqrt(W) units."""

    def __init__(self, a1, a3):
        self.a1 = complex(a1)
        self.a3 = complex(a3)
        if self.a1 == 0:
            raise ModelError("the linear term must not be zero")

    def __call__(self, x):
        x = np.asarray(x, dtype=complex)
        return self.a1 * x + self.a3 * x * np.abs(x) ** 2

    @property
    def gain_db(self):
        return 20 * np.log10(abs(self.a1))

    def imd3_closed_form(self, tone):
        """IMD3 in dBc for two input tones of amplitude tone each.

        With x = A (exp(j w1 t) + exp(j w2 t)), x |x|^2 holds 3 A^3 at each tone and A^3 at
        2 w1 - w2 and 2 w2 - w1, so the wanted tone is a1 A + 3 a3 A^3 and the product a3 A^3.
        """
        tone = float(tone)
        return float(20 * np.log10(abs(self.a3 * tone ** 2) / abs(self.a1 + 3 * self.a3 * tone ** 2)))


# SINGLE TONE

def sweep(model, pin_dbm):
    """Output power (dBm) and phase (deg) of the model against input power."""
    out = model(amplitude(pin_dbm))
    return power_dbm(out), np.degrees(np.angle(out))


# TWO TONE

def two_tone_envelope(tone, samples=SAMPLES):
    """Two tones of amplitude tone at -df/2 and +df/2, over one period 2/df in units of 1/df."""
    time = np.arange(samples) * 2.0 / samples
    return time, 2 * tone * np.cos(np.pi * time)


def tone_levels(envelope):
    """Wanted tones and third-order products of a sampled two-tone output over one period 2/df.

    Bins 1 and -1 hold the wanted tones at +df/2 and -df/2, bins 3 and -3 the products at +3 df/2
    and -3 df/2. The amplitudes come back in the envelope's units, lower side first.
    """
    envelope = np.asarray(envelope, dtype=complex)
    if envelope.ndim != 1 or envelope.size < 16:
        raise ModelError("the two-tone envelope needs at least 16 samples")
    if not np.all(np.isfinite(envelope)):
        raise ModelError("the two-tone envelope holds a value that is not finite")
    spectrum = np.fft.fft(envelope) / envelope.size
    return {"wanted": (abs(spectrum[-1]), abs(spectrum[1])), "imd3": (abs(spectrum[-3]), abs(spectrum[3]))}


def imd3_dbc(envelope):
    """The worse side's third-order product against the wanted tone on the same side."""
    levels = tone_levels(envelope)
    if min(levels["wanted"]) <= 0:
        raise ModelError("a wanted tone is missing from the two-tone output")
    worst = max(product / wanted for product, wanted in zip(levels["imd3"], levels["wanted"]))
    if worst <= 0:
        return float("-inf")
    return float(20 * np.log10(worst))


def two_tone(model, tone):
    _, envelope = two_tone_envelope(tone)
    return model(envelope)


def tone_for_output(model, out_dbm):
    """Input amplitude of each tone that gives out_dbm in each wanted output tone."""
    target = float(amplitude(out_dbm))

    def shortfall(log_tone):
        levels = tone_levels(two_tone(model, np.exp(log_tone)))
        return np.log(min(levels["wanted"]) / target)

    low = np.log(target / 10 ** (model.gain_db / 20)) - 2.0
    high = low
    for _ in range(40):
        if shortfall(high) > 0:
            break
        high += 0.5
    else:
        raise ModelError(f"the model cannot deliver {out_dbm} dBm a tone")
    if shortfall(low) >= 0:
        raise ModelError("the two-tone search did not start below its target")
    return float(np.exp(optimize.brentq(shortfall, low, high, xtol=1e-10)))


def imd3_at_output(model, out_dbm=0.0):
    tone = tone_for_output(model, out_dbm)
    return imd3_dbc(two_tone(model, tone)), tone


# FIT

def _checked(pin_dbm, pout_dbm, phase_deg):
    arrays = [np.asarray(a, dtype=float) for a in (pin_dbm, pout_dbm, phase_deg)]
    if arrays[0].ndim != 1 or arrays[0].size < 5:
        raise ModelError("the fit needs at least five sweep points")
    if any(a.shape != arrays[0].shape for a in arrays):
        raise ModelError("the sweep's columns differ in length")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ModelError("the sweep holds a value that is not finite")
    order = np.argsort(arrays[0])
    pin, pout, phase = (a[order] for a in arrays)
    if np.any(np.diff(pin) <= 0):
        raise ModelError("two sweep points share an input power")
    phase = np.degrees(np.unwrap(np.radians(phase)))
    return pin, pout, phase


def fit(pin_dbm, pout_dbm, phase_deg):
    """Rapp and Saleh-type parameters from a drive sweep, and the rms residuals in dB and deg.

    AM-AM and AM-PM are fitted one after the other: the gain in dB with G, A_s and p, then the phase
    with phi_0, alpha and beta on the drive that the AM-AM fit gives.
    """
    pin, pout, phase = _checked(pin_dbm, pout_dbm, phase_deg)
    gain = pout - pin
    if gain[0] - gain[-1] < 1.0:
        raise ModelError("the sweep compresses by less than 1 dB, so saturation is not seen")

    def gain_residual(theta):
        trial = RappSaleh(theta[0], theta[1], np.exp(theta[2]))
        return power_dbm(trial.am_am(amplitude(pin))) - pout

    start = (gain[0], pout[-1] + 2.0, 0.0)
    amam = optimize.least_squares(gain_residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    if not amam.success:
        raise ModelError(f"the AM-AM fit failed: {amam.message}")
    gain_db, osat_dbm, smoothness = amam.x[0], amam.x[1], float(np.exp(amam.x[2]))

    shape = RappSaleh(gain_db, osat_dbm, smoothness)
    u2 = shape.drive(amplitude(pin)) ** 2

    def phase_residual(theta):
        return theta[0] + theta[1] * u2 / (1 + theta[2] ** 2 * u2) - phase

    ampm = optimize.least_squares(phase_residual, (phase[0], phase[-1] - phase[0], 0.5), method="lm",
                                  xtol=1e-12, ftol=1e-12)
    if not ampm.success:
        raise ModelError(f"the AM-PM fit failed: {ampm.message}")
    phase_deg, alpha_deg, root_beta = ampm.x
    fitted = RappSaleh(gain_db, osat_dbm, smoothness, phase_deg, alpha_deg, root_beta ** 2)
    model_pout, model_phase = sweep(fitted, pin)
    wrapped = (model_phase - phase + 180) % 360 - 180
    return fitted, {
        "fit_rms_db": float(np.sqrt(np.mean((model_pout - pout) ** 2))),
        "fit_rms_deg": float(np.sqrt(np.mean(wrapped ** 2))),
    }


# FIGURES

def figures(drive, s21, out_dbm=0.0):
    """The model's figures against the transistors' S21 (complex, at 28 GHz) from one drive sweep."""
    s21 = complex(s21)
    if not np.isfinite(s21) or s21 == 0:
        raise ModelError("S21 must be finite and not zero")
    fitted, residuals = fit(drive["pin_dbm"], drive["pout_dbm"], drive["phase_deg"])
    imd3, tone = imd3_at_output(fitted, out_dbm)
    s21_db = 20 * np.log10(abs(s21))
    phase_err = (fitted.phase_deg - np.degrees(np.angle(s21)) + 180) % 360 - 180
    found = {
        "gain_err_db": abs(fitted.gain_db - s21_db),
        "imd3_dbc": imd3,
        "model_gain_db": fitted.gain_db,
        "model_op1db_dbm": fitted.op1db_dbm(),
        "s21_db": s21_db,
        "phase_err_deg": phase_err,
        "two_tone_pin_dbm": float(power_dbm(tone)),
        "two_tone_headroom_db": float(np.max(drive["pin_dbm"]) - power_dbm(2 * tone)),
    }
    found.update({f"model_{name}": value for name, value in fitted.parameters().items()})
    found.update(residuals)
    return found
