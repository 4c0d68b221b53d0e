# ---------------------------------------------------------------------------
# column_post.py  Column read order and crosstalk
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from tools.readers import (InputError, format_column, post_main,
                           read_values, read_wrdata)

CHANNELS   = 32
COLUMNS    = ("slot", "dark", "pattern", "ramp")
PARAMETERS = ("dark_channel", "ramp_step")


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def read_slots(path):
    """Reads of the dark, pattern and ramp frames, indexed by slot.

    Every slot from 0 to CHANNELS - 1 must appear exactly once, in order.
    """
    table = read_wrdata(path, COLUMNS)
    slots = table["slot"]
    expected = np.arange(CHANNELS)
    if len(slots) != CHANNELS or not np.array_equal(slots, expected):
        raise InputError(f"{path}: slots {format_column(slots)}, expected "
                         f"0 to {CHANNELS - 1} once each")
    return {name: table[name] for name in COLUMNS[1:]}


def read_parameters(path):
    params = read_values(path, PARAMETERS)
    dark = params["dark_channel"]
    if dark != int(dark) or not 0 <= dark < CHANNELS:
        raise InputError(f"{path}: dark_channel {dark:g} is not a channel")
    step = params["ramp_step"]
    if not 0 < step <= 1 / CHANNELS:
        raise InputError(f"{path}: ramp_step {step:g} does not fit "
                         f"{CHANNELS} levels into full scale")
    return int(dark), step


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def full_scale(dark, pattern, dark_channel):
    """Mean fall of the bright channels from the dark frame to the pattern."""
    bright = np.arange(CHANNELS) != dark_channel
    scale = float(np.mean(dark[bright] - pattern[bright]))
    if not scale > 0:
        raise ValueError(f"the bright channels do not fall from the dark "
                         f"frame (mean step {scale:.6g} V)")
    return scale


def crosstalk_pct(dark, pattern, dark_channel, scale):
    """Shift of the dark channel between the fully dark frame and the
    pattern frame, in percent of the column full scale, either sign."""
    shift = pattern[dark_channel] - dark[dark_channel]
    return abs(shift) / scale * 100


def read_channels(dark, ramp, scale, step):
    """Channel that each slot's ramp read belongs to, or -1 for none.

    Channel k is lit at (k + 1) steps of full scale. A read belongs to the
    channel whose level is nearest to its fall from the dark frame, and to
    none when that fall lies over half a step outside the levels.
    """
    level = (dark - ramp) / scale / step - 1
    channel = np.rint(level).astype(int)
    inside = (channel >= 0) & (channel < CHANNELS)
    return np.where(inside, channel, -1)


def order_errors(dark, ramp, scale, step):
    channels = read_channels(dark, ramp, scale, step)
    return int(np.count_nonzero(channels != np.arange(CHANNELS)))


def measure(folder):
    folder = Path(folder)
    dark_channel, step = read_parameters(folder / "column_params.txt")
    reads = read_slots(folder / "column_reads.txt")
    dark, pattern, ramp = reads["dark"], reads["pattern"], reads["ramp"]

    scale = full_scale(dark, pattern, dark_channel)
    return [
        ("order_errors",  order_errors(dark, ramp, scale, step)),
        ("crosstalk_pct", crosstalk_pct(dark, pattern, dark_channel, scale)),
        ("full_scale_v",  scale),
        ("dark_spread_v", float(np.ptp(dark))),
    ]


def main():
    return post_main("column_post", measure)


if __name__ == "__main__":
    sys.exit(main())
