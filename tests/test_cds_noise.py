# ---------------------------------------------------------------------------
# test_cds_noise.py  Tests of the CDS noise weighting and electrons
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from tools.cds_noise import (CHARGE, cds_weight, enc_electrons, ktc_electrons,
                             ktc_volts, total_electrons,
                             weighted_output_noise)

EULER_GAMMA = 0.5772156649015329
T_CDS = 20e-6
F1, F2 = 1.0, 10e6


def ngspice_grid(points_per_decade=100):
    decades = round(math.log10(F2 / F1))
    return np.logspace(0, decades, decades * points_per_decade + 1)


def cosine_integral(x):
    # Power series below 8, asymptotic series above 30; nothing in between
    # is needed here.
    if x < 8:
        total = EULER_GAMMA + math.log(x)
        term = 1.0
        for k in range(1, 80):
            term *= -x * x / ((2 * k - 1) * (2 * k))
            total += term / (2 * k)
        return total
    if x > 30:
        auxiliary_f = sum((-1) ** k * math.factorial(2 * k) / x ** (2 * k)
                          for k in range(8)) / x
        auxiliary_g = sum((-1) ** k * math.factorial(2 * k + 1) / x ** (2 * k)
                          for k in range(8)) / x ** 2
        return auxiliary_f * math.sin(x) - auxiliary_g * math.cos(x)
    raise ValueError(f"cosine integral not provided at {x}")


def cosine_integral_quadrature(x, points_per_unit=400):
    # Ci(x) = gamma + ln x + integral of (cos t - 1) / t over [0, x], by
    # Simpson's rule on an odd number of points
    count = 2 * math.ceil(x * points_per_unit / 2) + 1
    t = np.linspace(0.0, x, count)
    integrand = np.empty_like(t)
    integrand[0] = 0.0
    integrand[1:] = (np.cos(t[1:]) - 1.0) / t[1:]
    step = t[1] - t[0]
    simpson = step / 3 * (integrand[0] + integrand[-1]
                          + 4 * np.sum(integrand[1:-1:2])
                          + 2 * np.sum(integrand[2:-1:2]))
    return EULER_GAMMA + math.log(x) + simpson


@pytest.mark.parametrize("x", [2 * math.pi * F1 * T_CDS, 1.0, 50.0,
                               2 * math.pi * F2 * T_CDS])
def test_cosine_integral_series_against_quadrature(x):
    assert cosine_integral(x) == pytest.approx(cosine_integral_quadrature(x),
                                               abs=1e-8)


def test_cosine_integral_at_one():
    assert cosine_integral(1.0) == pytest.approx(0.3374039229, abs=1e-9)


# ---------------------------------------------------------------------------
# Weighting
# ---------------------------------------------------------------------------

def test_cds_weight_peaks_and_nulls():
    assert cds_weight(1 / (2 * T_CDS), T_CDS) == pytest.approx(4.0)
    assert cds_weight(3 / (2 * T_CDS), T_CDS) == pytest.approx(4.0)
    assert cds_weight(1 / T_CDS, T_CDS) == pytest.approx(0.0, abs=1e-20)
    assert cds_weight(10.0, T_CDS) == pytest.approx(
        4 * (math.pi * 10.0 * T_CDS) ** 2, rel=1e-6)


@pytest.mark.parametrize("interval", [20e-6, 5e-6])
def test_single_pole_against_closed_form(interval):
    white, pole = 1e-12, 5e3
    f = ngspice_grid()
    psd = white / (1 + (f / pole) ** 2)

    # Closed form to infinity, less the tail above F2 where the weight
    # averages 2 and the spectrum is white * pole^2 / f^2
    infinite = math.pi * pole * white * (1 - math.exp(-2 * math.pi * pole
                                                      * interval))
    expected = infinite - 2 * white * pole ** 2 / F2
    result = weighted_output_noise(f, psd, interval, F1, F2)
    assert result ** 2 == pytest.approx(expected, rel=1e-4)


def test_flicker_against_closed_form():
    coefficient = 1e-10
    f = ngspice_grid()
    x1 = 2 * math.pi * F1 * T_CDS
    x2 = 2 * math.pi * F2 * T_CDS
    expected = 2 * coefficient * (math.log(F2 / F1) - cosine_integral(x2)
                                  + cosine_integral(x1))
    result = weighted_output_noise(f, coefficient / f, T_CDS, F1, F2)
    assert result ** 2 == pytest.approx(expected, rel=1e-4)


def test_coarse_spectrum_is_interpolated_log_log():
    # A power law is exact between log-log points, however coarse
    coefficient = 1e-10
    coarse = ngspice_grid(points_per_decade=2)
    fine = ngspice_grid()
    assert weighted_output_noise(coarse, coefficient / coarse, T_CDS) == \
        pytest.approx(weighted_output_noise(fine, coefficient / fine, T_CDS),
                      rel=1e-6)


def test_spectrum_wider_than_band_is_cut():
    white = 1e-12
    wide = np.logspace(-2, 9, 1101)
    inner = ngspice_grid()
    assert weighted_output_noise(wide, np.full(wide.size, white), T_CDS) == \
        pytest.approx(weighted_output_noise(inner, np.full(inner.size, white),
                                            T_CDS), rel=1e-6)
    # white over the band: 2 * white * (F2 - F1) less the ripple's remainder
    assert weighted_output_noise(inner, np.full(inner.size, white),
                                 T_CDS) ** 2 == \
        pytest.approx(2 * white * (F2 - F1), rel=1e-4)


def test_zeros_in_spectrum_are_accepted():
    f = ngspice_grid()
    psd = np.where(f < 1e3, 0.0, 1e-12)
    result = weighted_output_noise(f, psd, T_CDS)
    assert result ** 2 == pytest.approx(2e-12 * (F2 - 1e3), rel=1e-3)


@pytest.mark.parametrize("case", ["unsorted", "repeated", "negative", "nan",
                                  "low edge", "high edge", "zero frequency",
                                  "length", "interval"])
def test_weighted_noise_rejects(case):
    f = ngspice_grid()
    psd = np.full(f.size, 1e-12)
    interval = T_CDS
    if case == "unsorted":
        f[[10, 11]] = f[[11, 10]]
    elif case == "repeated":
        f[11] = f[10]
    elif case == "negative":
        psd[200] = -1e-15
    elif case == "nan":
        psd[200] = math.nan
    elif case == "low edge":
        f, psd = f[1:], psd[1:]
    elif case == "high edge":
        f, psd = f[:-1], psd[:-1]
    elif case == "zero frequency":
        f[0] = 0.0
    elif case == "length":
        psd = psd[:-1]
    elif case == "interval":
        interval = 0.0
    with pytest.raises(ValueError):
        weighted_output_noise(f, psd, interval, F1, F2)


# ---------------------------------------------------------------------------
# Electrons
# ---------------------------------------------------------------------------

def test_ktc_at_300_kelvin_and_one_picofarad():
    # 64.3 uV as usually quoted, 64.36 uV to four digits
    assert ktc_volts(300.0 - 273.15, 1e-12) == pytest.approx(64.3e-6,
                                                             abs=0.1e-6)
    assert ktc_volts(300.0 - 273.15, 1e-12) == pytest.approx(64.36e-6,
                                                             abs=0.01e-6)


def test_ktc_electrons_known_case():
    # 64.34 uV / 40 * 1 pF / q
    assert ktc_electrons(26.85, 1e-12, 40.0, 1e-12) == pytest.approx(10.04,
                                                                     rel=1e-3)
    assert ktc_electrons(26.85, 1e-12, -40.0, 1e-12) == pytest.approx(10.04,
                                                                      rel=1e-3)
    # four times C1 halves it, twice the node doubles it
    assert ktc_electrons(26.85, 4e-12, 40.0, 2e-12) == pytest.approx(10.04,
                                                                     rel=1e-3)


def test_enc_electrons_known_case():
    # 1 mV rms at 1e14 V/C is 1e-17 C
    assert enc_electrons(1e-3, 1e14) == pytest.approx(1e-17 / CHARGE,
                                                      rel=1e-12)
    assert enc_electrons(1e-3, 1e14) == pytest.approx(62.415, rel=1e-4)


def test_total_is_quadrature():
    assert total_electrons(30.0, 40.0) == pytest.approx(50.0)
    assert total_electrons(40.0, 30.0) == pytest.approx(50.0)


@pytest.mark.parametrize("call", [
    lambda: ktc_volts(-300.0, 1e-12),
    lambda: ktc_volts(27.0, 0.0),
    lambda: ktc_electrons(27.0, 1e-12, 0.0, 1e-12),
    lambda: ktc_electrons(27.0, 1e-12, math.nan, 1e-12),
    lambda: ktc_electrons(27.0, 1e-12, 40.0, -1e-12),
    lambda: enc_electrons(math.nan, 1e14),
    lambda: enc_electrons(-1e-3, 1e14),
    lambda: enc_electrons(1e-3, 0.0),
    lambda: total_electrons(),
    lambda: total_electrons(10.0, math.nan),
])
def test_electrons_reject_bad_inputs(call):
    with pytest.raises(ValueError):
        call()
