import math

import numpy as np

from .constants import BOLTZMANN, T0
from .readers import InputError, read_columns, require_increasing, vector_column

MIN_BAND_POINTS = 11
SPOT_FREQUENCY = 4e9  # Hz

# F can reach exactly 1 only for a noiseless amplifier, and wrdata rounds inoise to nine digits.
FACTOR_TOLERANCE = 1e-6


def read_noise(path):
    names, table = read_columns(path, "frequency")
    column = vector_column(path, names, table, "inoise_spectrum")
    frequency = table[:, 0]
    inoise = table[:, column]

    require_increasing(frequency, f"{path}: frequency")
    if np.any(inoise < 0):
        raise InputError(f"{path}: negative inoise_spectrum")
    return frequency, inoise


def spot_factor(inoise, rs):
    return inoise**2 / (4 * BOLTZMANN * T0 * rs)


def pulse_spectrum(f, f_peak):
    sigma = 1 / (math.sqrt(2) * math.pi * f_peak)
    return f**2 * np.exp(-2 * math.pi**2 * sigma**2 * f**2)


def band_points(f, values, f_lo, f_hi):
    if not f_lo < f_hi:
        raise InputError(f"band edge f_lo {f_lo:g} Hz is not below f_hi {f_hi:g} Hz")
    if f[0] > f_lo or f[-1] < f_hi:
        raise InputError(f"data from {f[0]:g} to {f[-1]:g} Hz does not cover the band {f_lo:g} to {f_hi:g} Hz")
    inside = np.count_nonzero((f >= f_lo) & (f <= f_hi))
    if inside < MIN_BAND_POINTS:
        raise InputError(f"{inside} points inside the band, at least {MIN_BAND_POINTS} needed")

    # Edges are interpolated so the integral spans exactly f_lo to f_hi.
    band = np.concatenate(([f_lo], f[(f > f_lo) & (f < f_hi)], [f_hi]))
    return band, np.interp(band, f, values)


def pulse_weighted_factor(f, F, f_peak, f_lo, f_hi):
    f = np.asarray(f, dtype=float)
    F = np.asarray(F, dtype=float)
    if f.shape != F.shape:
        raise InputError(f"{f.size} frequencies against {F.size} noise factors")
    require_increasing(f, "frequency")
    if not f_peak > 0:
        raise InputError(f"pulse peak {f_peak:g} Hz is not positive")
    if not (np.all(np.isfinite(F)) and np.all(F > 0)):
        raise InputError("noise factor must be finite and positive")

    band, factor = band_points(f, F, f_lo, f_hi)
    energy = pulse_spectrum(band, f_peak) ** 2
    return np.trapezoid(energy, band) / np.trapezoid(energy / factor, band)


def noise_figures(f, inoise, rs=50.0, f_peak=4e9, f_lo=3.1e9, f_hi=5e9):
    if not rs > 0:
        raise InputError(f"source resistance {rs:g} ohm is not positive")
    F = spot_factor(inoise, rs)
    if np.any(F < 1 - FACTOR_TOLERANCE):
        index = int(np.argmin(F))
        raise InputError(f"noise factor {F[index]:.6g} below 1 at {f[index]:g} Hz, so rs or the source temperature is wrong")
    if not f[0] <= SPOT_FREQUENCY <= f[-1]:
        raise InputError(f"data does not reach {SPOT_FREQUENCY:g} Hz")

    _, factor = band_points(f, F, f_lo, f_hi)
    return {
        "fp_db": 10 * math.log10(pulse_weighted_factor(f, F, f_peak, f_lo, f_hi)),
        "nf_4g_db": 10 * math.log10(np.interp(SPOT_FREQUENCY, f, F)),
        "nf_min_db": 10 * math.log10(factor.min()),
        "nf_max_db": 10 * math.log10(factor.max()),
    }
