# ---------------------------------------------------------------------------
# dip_post.py  Frame errors after a supply dip
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from tools.readers import (InputError, format_column, post_main,
                           read_values, read_wrdata)

COLUMNS      = ("frame", "dark", "end_s", "dip_v", "reference_v")
PARAMETERS   = ("vdd_back_s", "tolerance_v")
DARK_FRAMES  = 4            # the start-up figure compares the first and fourth
FRAMES_AFTER = 2            # the first frame after the dip and a later one

# The levels are printed to about 10 nV, but their difference in floating
# point can land a few 1e-16 V either side of the printed one. A difference
# within 1 pV of the tolerance is taken as at the tolerance, so that a frame
# printed exactly at it is not counted as bad.
ROUNDING_V = 1e-12


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def read_frames(path):
    """Columns of the frame table. Frames run from 1 in order, dark is 0 or
    1, the Read ends strictly increase, and at least four frames are dark."""
    table = read_wrdata(path, COLUMNS)

    frames = table["frame"]
    if not np.array_equal(frames, np.arange(1, len(frames) + 1)):
        raise InputError(f"{path}: frames {format_column(frames)}, expected "
                         f"1 to {len(frames)} in order")

    dark = table["dark"]
    neither = (dark != 0) & (dark != 1)
    if np.any(neither):
        index = int(np.argmax(neither))
        raise InputError(f"{path}: dark is {dark[index]:g} in frame "
                         f"{index + 1}, not 0 or 1")

    end_s = table["end_s"]
    stalled = np.diff(end_s) <= 0
    if np.any(stalled):
        index = int(np.argmax(stalled)) + 1
        raise InputError(f"{path}: frame {index + 1} ends at "
                         f"{end_s[index]:.6g} s, not after frame {index} at "
                         f"{end_s[index - 1]:.6g} s")

    count = int(np.count_nonzero(dark == 1))
    if count < DARK_FRAMES:
        raise InputError(f"{path}: {count} dark frames, at least "
                         f"{DARK_FRAMES} needed")
    return table


def read_parameters(path):
    params = read_values(path, PARAMETERS)
    tolerance = params["tolerance_v"]
    if not tolerance > 0:
        raise InputError(f"{path}: tolerance_v {tolerance:g} is not above 0")
    return params["vdd_back_s"], tolerance


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def begins_after_vdd(end_s, vdd_back_s):
    """True for each frame that begins once vdd is back.

    A frame begins when the Read of the frame before it ends, so frame 1
    is never counted and a frame whose predecessor ends exactly at
    vdd_back_s is.
    """
    end_s = np.asarray(end_s, dtype=float)
    after = np.zeros(len(end_s), dtype=bool)
    after[1:] = end_s[:-1] >= vdd_back_s
    return after


def frame_errors_mv(dip_v, reference_v):
    return np.abs(np.asarray(dip_v) - np.asarray(reference_v)) * 1e3


def bad_frames(dip_v, reference_v, after, tolerance_v):
    """Frames after the dip that read further than tolerance_v from the
    reference channel."""
    error = np.abs(np.asarray(dip_v) - np.asarray(reference_v))
    bad = np.asarray(after) & (error > tolerance_v + ROUNDING_V)
    return int(np.count_nonzero(bad))


def recovery_errors_mv(dip_v, reference_v, after):
    """Error of the first frame after the dip, and the largest error of the
    frames after that one, in mV."""
    after = np.asarray(after)
    errors = frame_errors_mv(dip_v, reference_v)[after]
    if len(errors) < FRAMES_AFTER:
        raise ValueError(f"{len(errors)} of {len(after)} frames begin after "
                         f"vdd is back, at least {FRAMES_AFTER} needed")
    return float(errors[0]), float(np.max(errors[1:]))


def first_frame_mv(dark, reference_v):
    """Distance of the first dark frame from the fourth, in mV."""
    levels = np.asarray(reference_v)[np.asarray(dark) == 1]
    if len(levels) < DARK_FRAMES:
        raise ValueError(f"{len(levels)} dark frames, at least "
                         f"{DARK_FRAMES} needed")
    return float(abs(levels[0] - levels[DARK_FRAMES - 1]) * 1e3)


def measure(folder):
    folder = Path(folder)
    vdd_back_s, tolerance_v = read_parameters(folder / "dip_params.txt")
    table = read_frames(folder / "dip_reads.txt")
    end_s, dip_v, reference_v = (table["end_s"], table["dip_v"],
                                 table["reference_v"])

    if not vdd_back_s > end_s[0]:
        raise ValueError(f"vdd is back at {vdd_back_s:.6g} s, not after "
                         f"frame 1 ends at {end_s[0]:.6g} s")
    after = begins_after_vdd(end_s, vdd_back_s)
    first_error, later_error = recovery_errors_mv(dip_v, reference_v, after)

    return [
        ("bad_frames",     bad_frames(dip_v, reference_v, after,
                                      tolerance_v)),
        ("frames_after",   int(np.count_nonzero(after))),
        ("first_error_mv", first_error),
        ("later_error_mv", later_error),
        ("first_frame_mv", first_frame_mv(table["dark"], reference_v)),
    ]


def main():
    return post_main("dip_post", measure)


if __name__ == "__main__":
    sys.exit(main())
