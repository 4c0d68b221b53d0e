# ---------------------------------------------------------------------------
# cds_noise.py  CDS-weighted noise and kT/C in electrons
# ---------------------------------------------------------------------------

import math

import numpy as np

BOLTZMANN = 1.380649e-23        # J/K
CHARGE    = 1.602176634e-19     # C
ZERO_C    = 273.15              # K

POINTS_PER_PERIOD = 128
POINTS_PER_DECADE = 200
MAX_GRID_POINTS   = 20_000_000


# ---------------------------------------------------------------------------
# CDS weighting
# ---------------------------------------------------------------------------

def cds_weight(f, T):
    """Power transfer 4 sin^2(pi f T) of a CDS with interval T."""
    return 4.0 * np.sin(np.pi * np.asarray(f, dtype=float) * T) ** 2


def _check_spectrum(f, psd):
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or psd.ndim != 1 or f.size != psd.size:
        raise ValueError("frequency and spectrum must be 1-D arrays "
                         "of equal length")
    if f.size < 2:
        raise ValueError("spectrum needs at least two points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))):
        raise ValueError("spectrum holds NaN or infinite values")
    if np.any(f <= 0.0):
        raise ValueError("frequencies must be positive")
    if np.any(np.diff(f) <= 0.0):
        raise ValueError("frequencies are unsorted or repeated")
    if np.any(psd < 0.0):
        raise ValueError("spectrum holds negative values")
    return f, psd


def _interpolate_loglog(f, psd, grid):
    # Power law between points where both ends are positive, else linear,
    # because a zero in the spectrum has no logarithm.
    index = np.clip(np.searchsorted(f, grid, side="right") - 1, 0, f.size - 2)
    f_low, f_high = f[index], f[index + 1]
    s_low, s_high = psd[index], psd[index + 1]

    positive = (s_low > 0.0) & (s_high > 0.0)
    fraction = np.log(grid / f_low) / np.log(f_high / f_low)
    ratio = np.where(positive, s_high, 1.0) / np.where(positive, s_low, 1.0)
    power_law = s_low * ratio ** fraction
    linear = s_low + (s_high - s_low) * (grid - f_low) / (f_high - f_low)
    return np.where(positive, power_law, linear)


def weighted_output_noise(f, psd_v2_per_hz, T, f1=1.0, f2=10e6):
    """rms volts of a spectrum (V^2/Hz) weighted by 4 sin^2(pi f T).

    The spectrum is interpolated log-log onto a grid that resolves both its
    own decades and the weight's ripple of period 1/T in frequency.
    """
    f, psd = _check_spectrum(f, psd_v2_per_hz)
    T = float(T)
    f1 = float(f1)
    f2 = float(f2)
    if not math.isfinite(T) or T <= 0.0:
        raise ValueError(f"CDS interval must be positive, got {T}")
    if not (math.isfinite(f1) and math.isfinite(f2)) or not 0.0 < f1 < f2:
        raise ValueError(f"band [{f1}, {f2}] Hz is invalid")

    # ngspice prints six decimals, so the band edges get a small allowance
    tolerance = 1e-6
    if f[0] > f1 * (1 + tolerance) or f[-1] < f2 * (1 - tolerance):
        raise ValueError(f"spectrum [{f[0]:.6g}, {f[-1]:.6g}] Hz does not "
                         f"cover the band [{f1:.6g}, {f2:.6g}] Hz")
    f = f.copy()
    f[0] = min(f[0], f1)
    f[-1] = max(f[-1], f2)

    # integration grid
    linear_count = math.ceil((f2 - f1) * T * POINTS_PER_PERIOD) + 1
    log_count = math.ceil(math.log10(f2 / f1) * POINTS_PER_DECADE) + 1
    if linear_count + log_count > MAX_GRID_POINTS:
        raise ValueError(f"band x interval too large: {linear_count} points")
    inside = f[(f > f1) & (f < f2)]
    grid = np.unique(np.concatenate([np.linspace(f1, f2, linear_count),
                                     np.geomspace(f1, f2, log_count),
                                     inside]))

    integrand = _interpolate_loglog(f, psd, grid) * cds_weight(grid, T)
    power = np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(grid))
    return math.sqrt(power)


# ---------------------------------------------------------------------------
# Electrons
# ---------------------------------------------------------------------------

def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"{name} must be finite and positive, got {value}")
    return value


def ktc_volts(temp_c, c_farad):
    """sqrt(k T / C) in volts rms."""
    kelvin = _positive("absolute temperature", float(temp_c) + ZERO_C)
    return math.sqrt(BOLTZMANN * kelvin / _positive("capacitance", c_farad))


def ktc_electrons(temp_c, c_farad, gain, cnode_farad):
    """CDS kT/C referred to the integration node through gain, in electrons."""
    gain = _positive("gain", abs(float(gain)))
    cnode_farad = _positive("node capacitance", cnode_farad)
    return ktc_volts(temp_c, c_farad) / gain * cnode_farad / CHARGE


def enc_electrons(vrms_out, conversion_gain_v_per_c):
    """Output rms volts referred to the node by the ramp's dVout/dQ."""
    vrms_out = float(vrms_out)
    if not math.isfinite(vrms_out) or vrms_out < 0.0:
        raise ValueError(f"rms voltage must be finite and non-negative, "
                         f"got {vrms_out}")
    conversion = _positive("conversion gain", abs(float(conversion_gain_v_per_c)))
    return vrms_out / conversion / CHARGE


def total_electrons(*terms):
    """Quadrature sum of uncorrelated noise terms."""
    if not terms:
        raise ValueError("no noise terms")
    for term in terms:
        if not math.isfinite(term) or term < 0.0:
            raise ValueError(f"noise term must be finite and non-negative, "
                             f"got {term}")
    return math.sqrt(sum(term ** 2 for term in terms))
