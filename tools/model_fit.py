# ---------------------------------------------------------------------------
# model_fit.py  Channel model parameters from the integration ramp
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from tools.ramp import _check_record, _window, ramp_swing

INL_LIMIT     = 1.0     # percent, the rated swing's own
SETTLE_AFTER  = 0.3e-6  # s after the reset release before the CSC is fitted
CSC_ORDER     = 3
BUFFER_ORDER  = 3


@dataclass(frozen=True)
class Transfers:
    csc_gain: float      # V/V at the reset level
    csc_p2: float        # 1/V
    csc_p3: float        # 1/V^2
    csc_range: float     # V of node drop covered by the fit
    cds_gain: float      # V/V, magnitude of an inverting stage
    cds_dark: float      # V
    buf_dark: float      # V
    buf_p1: float        # V/V
    buf_p2: float
    buf_p3: float
    buf_low: float       # V
    csc_residual: float  # V rms
    buf_residual: float  # V rms


def _weights(t):
    # Each sample stands for its share of time, so that the dense steps
    # around an edge do not pull the fit.
    step = np.diff(t)
    weight = np.zeros_like(t)
    weight[:-1] += step / 2
    weight[1:] += step / 2
    return weight


def _polyfit(x, y, order, weight):
    if np.ptp(x) == 0.0:
        raise ValueError("fit abscissa does not move")
    coefficients = np.polynomial.polynomial.polyfit(x, y, order,
                                                    w=np.sqrt(weight))
    residual = y - np.polynomial.polynomial.polyval(x, coefficients)
    rms = math.sqrt(np.sum(weight * residual ** 2) / np.sum(weight))
    return coefficients, rms


def _level_at(t, v, at):
    if not (t[0] <= at <= t[-1]):
        raise ValueError(f"time {at:.6g} s is outside the record")
    return float(np.interp(at, t, v))


def fit_transfers(time, v_node, v_csc, v_cds, v_col,
                  reset_release_s, clamp_release_s, t0_s, t1_s):
    """CSC, CDS and buffer transfers over the rated swing of a ramp.

    The CSC output is fitted against the node's drop below its level at the
    reset release, the CDS output against the CSC output, and the column
    against the CDS output's departure from its level at the clamp release.
    """
    time, v_node = _check_record(time, v_node)
    for name, values in (("v_csc", v_csc), ("v_cds", v_cds), ("v_col", v_col)):
        _check_record(time, values)
    v_csc = np.asarray(v_csc, dtype=float)
    v_cds = np.asarray(v_cds, dtype=float)
    v_col = np.asarray(v_col, dtype=float)
    if not reset_release_s < clamp_release_s <= t0_s < t1_s:
        raise ValueError("ramp times are out of order: reset release, clamp "
                         "release, window start and end must rise")

    # rated swing of the column
    swing = ramp_swing(time, v_col, t0_s, limit_pct=INL_LIMIT, t_stop=t1_s)
    if swing.direction >= 0:
        raise ValueError("the column rises with signal, it should fall")
    t_end = swing.t_end_s

    # CSC against the node's drop
    node_reset = _level_at(time, v_node, reset_release_s)
    first, stop = _window(time, reset_release_s + SETTLE_AFTER, t_end)
    t_csc = time[first:stop]
    drop = node_reset - v_node[first:stop]
    if np.min(drop) < -1e-3 or drop[-1] <= 0.0:
        raise ValueError("the node does not fall below its reset level")
    csc_coefficients, csc_residual = _polyfit(drop, v_csc[first:stop],
                                              CSC_ORDER, _weights(t_csc))
    csc_gain = float(csc_coefficients[1])
    if csc_gain <= 0.0:
        raise ValueError(f"CSC gain is {csc_gain:.6g}, its output should rise")

    # CDS against the CSC
    first, stop = _window(time, t0_s, t_end)
    t_fit = time[first:stop]
    weight = _weights(t_fit)
    cds_coefficients, _ = _polyfit(v_csc[first:stop], v_cds[first:stop], 1,
                                   weight)
    cds_gain = -float(cds_coefficients[1])
    if cds_gain <= 0.0:
        raise ValueError(f"CDS gain is {-cds_gain:.6g}, the stage should invert")
    csc_at_clamp = _level_at(time, v_csc, clamp_release_s)
    cds_dark = float(cds_coefficients[0] + cds_coefficients[1] * csc_at_clamp)

    # buffer against the CDS output
    departure = v_cds[first:stop] - cds_dark
    buf_coefficients, buf_residual = _polyfit(departure, v_col[first:stop],
                                              BUFFER_ORDER, weight)
    if buf_coefficients[1] <= 0.0:
        raise ValueError("the buffer does not follow its input")

    return Transfers(
        csc_gain=csc_gain,
        csc_p2=float(csc_coefficients[2]),
        csc_p3=float(csc_coefficients[3]),
        csc_range=float(np.max(drop)),
        cds_gain=cds_gain,
        cds_dark=cds_dark,
        buf_dark=float(buf_coefficients[0]),
        buf_p1=float(buf_coefficients[1]),
        buf_p2=float(buf_coefficients[2]),
        buf_p3=float(buf_coefficients[3]),
        buf_low=float(np.min(v_col[first:stop])),
        csc_residual=csc_residual,
        buf_residual=buf_residual,
    )


def csc_gain_estimate(time, v_node, v_csc, reset_release_s, t1_s):
    """CSC gain as a straight line from the reset release to the end of the
    ramp, with no check of its sign. It stands in for the fitted gain where
    the chain is too far off to be fitted."""
    time, v_node = _check_record(time, v_node)
    _check_record(time, v_csc)
    first, stop = _window(time, reset_release_s + SETTLE_AFTER, t1_s)
    drop = -np.asarray(v_node[first:stop])
    if np.ptp(drop) == 0.0:
        raise ValueError("the node does not move")
    coefficients, _ = _polyfit(drop, np.asarray(v_csc[first:stop]), 1,
                               _weights(time[first:stop]))
    return float(coefficients[1])


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

def step_error_pct(transistor, model):
    """Worst difference of the CDS output steps at I and 2I, in percent of
    the transistor step. Each argument holds the column levels of the dark,
    I and 2I frames in that order."""
    if len(transistor) != 3 or len(model) != 3:
        raise ValueError("need the dark, I and 2I levels of both")
    worst = 0.0
    for index in (1, 2):
        step_transistor = transistor[0] - transistor[index]
        step_model = model[0] - model[index]
        if not step_transistor > 0.0:
            raise ValueError(f"transistor step {index} is {step_transistor:.6g} V, "
                             "the column should fall with signal")
        error = abs(step_model - step_transistor) / step_transistor * 100.0
        worst = max(worst, error)
    return worst
