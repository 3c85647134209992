# ----------------------------------------------------------------------------
# failure.py
# Read failure probability from offset and noise
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy.special import log_ndtr, ndtri

from snapsense.model.bitline import first_reach

TARGET = 1e-9


def q_function(x):
    """Upper tail of the standard normal."""
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def log10_q(x):
    """log10 Q(x), finite far into the tail."""
    return float(log_ndtr(-np.asarray(x, float)) / math.log(10.0))


def sigma_total(sigma_offset, sigma_noise):
    return math.hypot(sigma_offset, sigma_noise)


def failure_probability(differential, sigma_offset, sigma_noise):
    """P = Q(dV / sqrt(sigma_os^2 + sigma_n^2))."""
    return q_function(differential / sigma_total(sigma_offset, sigma_noise))


def required_differential(sigma_offset, sigma_noise, target=TARGET):
    return -float(ndtri(target)) * sigma_total(sigma_offset, sigma_noise)


def shortest_delay(time, differential, sigma_offset, sigma_noise, target=TARGET):
    """First time at which P falls under target; None if it never does."""
    return first_reach(time, differential, required_differential(sigma_offset, sigma_noise, target))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def integrated_noise(frequency, density, window):
    """Input noise sigma of an integrator open for window seconds.

    density is the input-referred noise in V/sqrt(Hz). The window weights it
    by sinc^2(pi f T), whose noise bandwidth is 1/(2T).
    """
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("noise frequencies must rise")
    weight = np.sinc(frequency * window) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * weight, frequency)))


# ----------------------------------------------------------------------------
# Offset from a parallel search
# ----------------------------------------------------------------------------

def sample_sigma(values):
    values = np.asarray(values, float)
    if len(values) < 2:
        raise ValueError("sigma needs two samples")
    return float(np.std(values, ddof=1))
