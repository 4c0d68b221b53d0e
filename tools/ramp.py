# ---------------------------------------------------------------------------
# ramp.py  Integration ramp: node capacitance, slope and swing
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

MIN_POINTS = 10


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"{name} must be finite and positive, got {value}")
    return value


def _check_sign(name, value, expected_sign):
    if expected_sign is None:
        return
    if expected_sign not in (-1, 1):
        raise ValueError(f"expected sign must be -1, +1 or None, "
                         f"got {expected_sign}")
    if math.copysign(1.0, value) != expected_sign:
        direction = "fall" if expected_sign < 0 else "rise"
        raise ValueError(f"{name} = {value:.6g} but it should {direction}")


def _check_record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if t.size == 0:
        raise ValueError("empty record")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("record holds NaN or infinite values")
    if np.any(np.diff(t) <= 0.0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _window(t, t0, t1):
    if not (math.isfinite(t0) and math.isfinite(t1)) or t1 <= t0:
        raise ValueError(f"window [{t0:.6g}, {t1:.6g}] is empty or invalid")
    # Times are printed to nine digits, so a sample within a part in 1e9 of
    # the record length from an edge counts as on the edge.
    slack = 1e-9 * (t[-1] - t[0])
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise ValueError(f"window [{t0:.6g}, {t1:.6g}] s is outside the "
                         f"record [{t[0]:.6g}, {t[-1]:.6g}] s")
    inside = np.flatnonzero((t >= t0 - slack) & (t <= t1 + slack))
    if inside.size < MIN_POINTS:
        raise ValueError(f"window [{t0:.6g}, {t1:.6g}] s holds {inside.size} "
                         f"points, at least {MIN_POINTS} are needed")
    return inside[0], inside[-1] + 1


# ---------------------------------------------------------------------------
# Line fit
# ---------------------------------------------------------------------------

def _line_fit(t, v):
    # Each sample is weighted by the time it stands for, so that the dense
    # time steps ngspice takes around an edge do not pull the line.
    step = np.diff(t)
    weight = np.zeros_like(t)
    weight[:-1] += step / 2
    weight[1:] += step / 2

    t_mean = np.sum(weight * t) / np.sum(weight)
    v_mean = np.sum(weight * v) / np.sum(weight)
    slope = (np.sum(weight * (t - t_mean) * (v - v_mean))
             / np.sum(weight * (t - t_mean) ** 2))
    intercept = v_mean - slope * t_mean
    return slope, intercept


def slope_fit(t, v, t0, t1):
    """Least-squares slope (V/s) and intercept (V) of v over [t0, t1]."""
    t, v = _check_record(t, v)
    first, stop = _window(t, float(t0), float(t1))
    return _line_fit(t[first:stop], v[first:stop])


# ---------------------------------------------------------------------------
# Node capacitance
# ---------------------------------------------------------------------------

def node_capacitance(current_a, duration_s, delta_v, expected_sign=None):
    """C = I t / |dV| for a ramp of delta_v volts in duration_s seconds.

    expected_sign is -1 for a falling node, +1 for a rising one, or None.
    """
    current_a = _positive("current", current_a)
    duration_s = _positive("duration", duration_s)
    delta_v = float(delta_v)
    if not math.isfinite(delta_v) or delta_v == 0.0:
        raise ValueError(f"voltage step must be finite and non-zero, "
                         f"got {delta_v}")
    _check_sign("voltage step", delta_v, expected_sign)
    return current_a * duration_s / abs(delta_v)


def cnode_from_ramp(t, v, current_a, t0, t1, expected_sign=None):
    """C = I / |dv/dt| with the slope fitted over [t0, t1]."""
    current_a = _positive("current", current_a)
    slope, _ = slope_fit(t, v, t0, t1)
    if slope == 0.0:
        raise ValueError("ramp slope is zero")
    _check_sign("ramp slope", slope, expected_sign)
    return current_a / abs(slope)


# ---------------------------------------------------------------------------
# Swing at an INL limit
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class RampSwing:
    swing_v: float
    inl_pct: float
    t_end_s: float
    direction: int


def ramp_swing(t, v, t0, limit_pct=1.0, t_stop=None):
    """Largest |v(t_end) - v(t0)| whose window [t0, t_end] keeps INL in limit.

    INL is the largest deviation from the weighted least-squares line of v
    against t over the window, in percent of the window's span.
    """
    t, v = _check_record(t, v)
    limit_pct = _positive("INL limit", limit_pct)
    t0 = float(t0)
    t_stop = t[-1] if t_stop is None else float(t_stop)
    first, stop = _window(t, t0, t_stop)
    t = t[first:stop]
    v = v[first:stop]

    excursion = v - v[0]
    if not np.any(excursion != 0.0):
        raise ValueError("ramp never moves from its start value")

    best = None
    for end in range(MIN_POINTS - 1, t.size):
        span = abs(excursion[end])
        if span == 0.0 or (best is not None and span <= best.swing_v):
            continue
        slope, intercept = _line_fit(t[:end + 1], v[:end + 1])
        deviation = np.max(np.abs(v[:end + 1] - (slope * t[:end + 1]
                                                  + intercept)))
        inl_pct = 100.0 * deviation / span
        if inl_pct <= limit_pct:
            best = RampSwing(swing_v=span, inl_pct=inl_pct,
                             t_end_s=t[end],
                             direction=int(np.sign(excursion[end])))

    if best is None:
        raise ValueError(f"no window of at least {MIN_POINTS} points from "
                         f"t0 = {t0:.6g} s keeps INL within {limit_pct}%")
    return best
