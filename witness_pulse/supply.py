import math

import numpy as np
from scipy import optimize

from .constants import BOLTZMANN, T0
from .pulse import noise_figures, pulse_weighted_factor, spot_factor
from .readers import InputError, named_columns

BAND_COLUMNS = ["inoise", "signal", "supply"]
CURVE_COLUMNS = ["supply_db", "supply_deg"]
FP_RISE_DB = 0.1


def read_band(path):
    """Input noise, signal gain and supply transfer in band, as the supply bench writes them."""
    frequency, (inoise, signal, supply) = named_columns(path, BAND_COLUMNS)
    for name, values in zip(BAND_COLUMNS, (inoise, signal, supply)):
        if not np.all(values > 0):
            raise InputError(f"{path}: {name} must be positive")
    return frequency, inoise, signal, supply


def read_curve(path):
    """Supply to output transfer in dB and degrees over frequency."""
    frequency, (level, phase) = named_columns(path, CURVE_COLUMNS)
    if frequency[0] <= 0:
        raise InputError(f"{path}: frequency must be positive")
    return frequency, level, phase


def allowed_density(f, F, supply_over_signal, rs=50.0, rise_db=FP_RISE_DB, f_peak=4e9, f_lo=3.1e9, f_hi=5e9):
    """Flat supply noise density (V/rtHz) that raises the pulse-weighted F by rise_db.

    supply_over_signal is the supply transfer over the gain from the source's
    open-circuit voltage, so a density e on vdd adds e^2 (supply/signal)^2 to
    the input noise, uncorrelated with the amplifier's own.
    """
    F = np.asarray(F, dtype=float)
    ratio = np.asarray(supply_over_signal, dtype=float)
    if not rise_db > 0:
        raise InputError(f"F_p rise {rise_db:g} dB is not positive")
    if not (np.all(np.isfinite(ratio)) and np.all(ratio > 0)):
        raise InputError("supply over signal transfer must be finite and positive")

    # added factor per unit density squared
    per_density = ratio**2 / (4 * BOLTZMANN * T0 * rs)
    base = pulse_weighted_factor(f, F, f_peak, f_lo, f_hi)
    target = base * 10 ** (rise_db / 10)

    def excess(density_squared):
        return pulse_weighted_factor(f, F + density_squared * per_density, f_peak, f_lo, f_hi) - target

    # Every spot F raised by exactly rise_db brackets the answer.
    needed = F * (10 ** (rise_db / 10) - 1) / per_density
    low, high = needed.min(), needed.max()
    if high - low <= 1e-12 * high:
        return math.sqrt(high)
    return math.sqrt(optimize.brentq(excess, low, high, xtol=1e-30, rtol=1e-12))


def supply_figures(f, inoise, signal, supply, rs=50.0, rise_db=FP_RISE_DB, f_peak=4e9, f_lo=3.1e9, f_hi=5e9):
    f = np.asarray(f, dtype=float)
    figures = noise_figures(f, inoise, rs, f_peak, f_lo, f_hi)
    density = allowed_density(f, spot_factor(inoise, rs), supply / signal, rs, rise_db, f_peak, f_lo, f_hi)
    inside = (f >= f_lo) & (f <= f_hi)
    return {
        "fp_db": figures["fp_db"],
        "supply_band_max_db": 20 * math.log10(supply[inside].max()),
        "supply_input_max_db": 20 * math.log10((supply / signal)[inside].max()),
        "supply_noise_nv": density * 1e9,
    }


def transfer_at(frequency, level, points):
    """The curve's level at each point, interpolated in log frequency."""
    points = np.asarray(points, dtype=float)
    if points.min() < frequency[0] * (1 - 1e-9) or points.max() > frequency[-1] * (1 + 1e-9):
        raise InputError(f"curve spans {frequency[0]:g} to {frequency[-1]:g} Hz, asked for {points.min():g} to {points.max():g} Hz")
    return np.interp(np.log10(points), np.log10(frequency), level)
