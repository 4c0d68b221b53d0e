# ---------------------------------------------------------------------------
# test_ramp.py  Tests of the integration ramp measurements
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from tools.ramp import (cnode_from_ramp, node_capacitance, ramp_swing,
                        slope_fit)


def bent_ramp(direction, slope, bend, t0, t_end, step):
    time = np.arange(0.0, t_end + step / 2, step)
    elapsed = np.clip(time - t0, 0.0, None)
    return time, 1.0 + direction * (slope * elapsed + bend * elapsed ** 2)


def window_at_inl(slope, bend, limit_pct):
    # v = a t + b t^2 fitted over [0, T] deviates most at the ends, by
    # b T^2 / 6, so INL = b T^2 / 6 / (a T + b T^2)
    fraction = limit_pct / 100
    return fraction * slope / (bend * (1 / 6 - fraction))


# ---------------------------------------------------------------------------
# Node capacitance
# ---------------------------------------------------------------------------

def test_node_capacitance_falling_and_rising():
    assert node_capacitance(1e-9, 10e-6, -10e-3) == pytest.approx(1e-12,
                                                                  rel=1e-12)
    assert node_capacitance(2e-9, 10e-6, 40e-3) == pytest.approx(0.5e-12,
                                                                 rel=1e-12)
    assert node_capacitance(1e-9, 10e-6, -10e-3, expected_sign=-1) == \
        pytest.approx(1e-12, rel=1e-12)
    assert node_capacitance(1e-9, 10e-6, 10e-3, expected_sign=+1) == \
        pytest.approx(1e-12, rel=1e-12)


def test_node_capacitance_rejects_wrong_sign():
    with pytest.raises(ValueError, match="fall"):
        node_capacitance(1e-9, 10e-6, 10e-3, expected_sign=-1)
    with pytest.raises(ValueError, match="rise"):
        node_capacitance(1e-9, 10e-6, -10e-3, expected_sign=+1)


@pytest.mark.parametrize("current, duration, delta_v", [
    (1e-9, 10e-6, 0.0),
    (1e-9, 10e-6, math.nan),
    (1e-9, 10e-6, math.inf),
    (1e-9, 0.0, -10e-3),
    (1e-9, -10e-6, -10e-3),
    (1e-9, math.nan, -10e-3),
    (0.0, 10e-6, -10e-3),
    (-1e-9, 10e-6, -10e-3),
    (math.inf, 10e-6, -10e-3),
])
def test_node_capacitance_rejects_bad_inputs(current, duration, delta_v):
    with pytest.raises(ValueError):
        node_capacitance(current, duration, delta_v)


# ---------------------------------------------------------------------------
# Slope fit
# ---------------------------------------------------------------------------

def test_slope_fit_takes_only_its_window():
    time = np.linspace(0.0, 20e-6, 2001)
    value = np.where(time < 5e-6, 1.0, 1.0 - 1e3 * (time - 5e-6))
    slope, intercept = slope_fit(time, value, 5e-6, 20e-6)
    assert slope == pytest.approx(-1e3, rel=1e-9)
    assert intercept == pytest.approx(1.005, rel=1e-9)


def test_slope_fit_rejects_reversed_and_short_windows():
    time = np.linspace(0.0, 20e-6, 2001)
    value = 1.0 - 1e3 * time
    with pytest.raises(ValueError):
        slope_fit(time, value, 15e-6, 5e-6)
    with pytest.raises(ValueError, match="points"):
        slope_fit(time, value, 5e-6, 5.05e-6)
    with pytest.raises(ValueError, match="outside"):
        slope_fit(time, value, 5e-6, 25e-6)


def test_cnode_from_ramp_falling_and_rising():
    time = np.linspace(0.0, 20e-6, 401)
    falling = 1.0 - 0.5e-9 / 0.95e-12 * time
    rising = 0.2 + 2e-9 / 0.5e-12 * time
    assert cnode_from_ramp(time, falling, 0.5e-9, 2e-6, 18e-6,
                           expected_sign=-1) == pytest.approx(0.95e-12,
                                                              rel=1e-9)
    assert cnode_from_ramp(time, rising, 2e-9, 2e-6, 18e-6) == \
        pytest.approx(0.5e-12, rel=1e-9)
    with pytest.raises(ValueError, match="fall"):
        cnode_from_ramp(time, rising, 2e-9, 2e-6, 18e-6, expected_sign=-1)


# ---------------------------------------------------------------------------
# Swing at an INL limit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("direction", [-1, +1])
@pytest.mark.parametrize("limit_pct", [1.0, 0.5])
def test_ramp_swing_quadratic_bend(direction, limit_pct):
    slope, bend, t0 = 4e4, 1.2e8, 3e-6
    time, value = bent_ramp(direction, slope, bend, t0, 40e-6, 10e-9)
    window = window_at_inl(slope, bend, limit_pct)
    expected = slope * window + bend * window ** 2

    result = ramp_swing(time, value, t0, limit_pct=limit_pct)
    assert result.swing_v == pytest.approx(expected, rel=1e-3)
    assert result.t_end_s - t0 == pytest.approx(window, rel=1e-3)
    assert result.inl_pct == pytest.approx(limit_pct, rel=2e-3)
    assert result.inl_pct <= limit_pct
    assert result.direction == direction


def test_ramp_swing_uneven_steps():
    # Dense steps over the first half must not pull the fit toward it
    slope, bend, t0 = 4e4, 1.2e8, 0.0
    time = np.concatenate([np.linspace(0.0, 10e-6, 4001)[:-1],
                           np.linspace(10e-6, 40e-6, 601)])
    value = 1.0 - slope * time - bend * time ** 2
    window = window_at_inl(slope, bend, 1.0)
    result = ramp_swing(time, value, t0)
    assert result.swing_v == pytest.approx(slope * window + bend * window ** 2,
                                           rel=3e-3)


def test_ramp_swing_stops_at_t_stop():
    slope, bend, t0 = 4e4, 1.2e8, 3e-6
    time, value = bent_ramp(-1, slope, bend, t0, 40e-6, 10e-9)
    result = ramp_swing(time, value, t0, t_stop=13e-6)
    assert result.t_end_s == pytest.approx(13e-6)
    assert result.swing_v == pytest.approx(slope * 10e-6 + bend * 1e-10,
                                           rel=1e-9)


def test_ramp_swing_larger_window_first():
    # Falls by 0.8 V, then recovers by 0.2 V, so later windows span less
    time = np.linspace(0.0, 20e-6, 2001)
    value = np.where(time < 10e-6, 1.0 - 8e4 * time,
                     0.2 + 2e4 * (time - 10e-6))
    result = ramp_swing(time, value, 0.0)
    assert result.swing_v == pytest.approx(0.8, rel=1e-9)
    assert result.t_end_s == pytest.approx(10e-6)
    assert result.direction == -1


def test_ramp_swing_larger_window_second():
    # A 2 mV glitch at 1 us spoils the short windows but not the long ones
    time = np.linspace(0.0, 20e-6, 2001)
    value = 1.0 - 4e4 * time
    value[100] += 2e-3
    result = ramp_swing(time, value, 0.0)
    assert result.swing_v == pytest.approx(0.8, rel=1e-9)
    assert result.t_end_s == pytest.approx(20e-6)
    assert result.inl_pct < 1.0


@pytest.mark.parametrize("case", ["empty", "reversed time", "repeated time",
                                  "nan", "few points", "flat", "t0 outside",
                                  "length"])
def test_ramp_swing_rejects(case):
    time = np.linspace(0.0, 20e-6, 201)
    value = 1.0 - 4e4 * time
    t0 = 0.0
    if case == "empty":
        time, value = np.array([]), np.array([])
    elif case == "reversed time":
        time = time[::-1].copy()
    elif case == "repeated time":
        time[50] = time[49]
    elif case == "nan":
        value[120] = math.nan
    elif case == "few points":
        t0 = time[-5]
    elif case == "flat":
        value = np.full_like(time, 0.7)
    elif case == "t0 outside":
        t0 = -1e-6
    elif case == "length":
        value = value[:-1]
    with pytest.raises(ValueError):
        ramp_swing(time, value, t0)


def test_ramp_swing_rejects_noise_without_ramp():
    generator = np.random.default_rng(7)
    time = np.linspace(0.0, 20e-6, 201)
    value = 1.0 + 1e-6 * generator.standard_normal(time.size)
    with pytest.raises(ValueError, match="INL"):
        ramp_swing(time, value, 0.0)
