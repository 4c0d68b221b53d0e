#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_column_cases.py  Generates the column_ test cases
# ---------------------------------------------------------------------------
#
# This script generates the column_* folders beside it. Rerun it after any
# change here:
#   python3 tests/cases/make_column_cases.py

import shutil
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# ---------------------------------------------------------------------------
# Design values of the synthetic column
# ---------------------------------------------------------------------------

CHANNELS     = 32
DARK_CHANNEL = 13
RAMP_STEP    = 1 / 32       # of full scale, a channel
DARK_LEVEL   = 1.05         # V
DARK_RIPPLE  = 2e-3         # V, channel to channel
FULL_SCALE   = 0.64         # V, mean fall of the bright channels
GAIN_RIPPLE  = 0.004        # V, alternating over the bright channels
BOW          = 0.25         # steps, largest INL of the ramp at mid-scale
CROSSTALK    = 3.2e-3       # V, dark channel shift in the pattern frame

SWAPPED      = (5, 20)
ADJACENT     = (7, 8)
REPEATED     = 10           # slot that reads the slot before it again


# ---------------------------------------------------------------------------
# Synthetic reads
# ---------------------------------------------------------------------------

def dark_levels():
    channel = np.arange(CHANNELS)
    return DARK_LEVEL + DARK_RIPPLE * np.sin(1.7 * channel)


def channel_scales():
    # The ripple sums to zero over the 31 bright channels, so their mean
    # fall is exactly FULL_SCALE.
    scales = np.full(CHANNELS, FULL_SCALE)
    bright = [channel for channel in range(CHANNELS)
              if channel != DARK_CHANNEL]
    for index, channel in enumerate(bright[:-1]):
        scales[channel] += GAIN_RIPPLE * (1 if index % 2 == 0 else -1)
    return scales


def reads(crosstalk=CROSSTALK):
    dark = dark_levels()
    scales = channel_scales()
    pattern = dark - scales
    pattern[DARK_CHANNEL] = dark[DARK_CHANNEL] + crosstalk

    # Levels bow by up to BOW steps at mid-scale and meet the line at both ends
    fraction = (np.arange(CHANNELS) + 1) * RAMP_STEP
    bow = BOW * RAMP_STEP * 4 * fraction * (1 - fraction)
    ramp = dark - scales * (fraction + bow)
    return {"dark": dark, "pattern": pattern, "ramp": ramp}


def expected_crosstalk_pct():
    return CROSSTALK / FULL_SCALE * 100


# ---------------------------------------------------------------------------
# Writers
# ---------------------------------------------------------------------------

def write_reads(folder, columns, slots=None):
    if slots is None:
        slots = np.arange(CHANNELS)
    names = ["slot", "dark", "pattern", "ramp"]
    table = np.column_stack([slots] + [columns[name] for name in names[1:]])
    with open(folder / "column_reads.txt", "w") as stream:
        stream.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in table:
            stream.write("".join(f" {value: .8e}" for value in row) + " \n")


def write_params(folder, dark_channel=DARK_CHANNEL, ramp_step=RAMP_STEP):
    with open(folder / "column_params.txt", "w") as stream:
        stream.write(f"dark_channel = {dark_channel}\n")
        stream.write(f"ramp_step = {ramp_step:.6e}\n")


def fresh_folder(name):
    folder = HERE / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir()
    return folder


def write_case(name, columns, slots=None):
    folder = fresh_folder(name)
    write_reads(folder, columns, slots)
    write_params(folder)
    return folder


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def swap(columns, first, second):
    ramp = columns["ramp"].copy()
    ramp[[first, second]] = ramp[[second, first]]
    return dict(columns, ramp=ramp)


def main():
    write_case("column_in_order", reads())
    write_case("column_crosstalk_negative", reads(-CROSSTALK))
    write_case("column_swapped", swap(reads(), *SWAPPED))
    write_case("column_adjacent_swap", swap(reads(), *ADJACENT))

    repeated = reads()
    repeated["ramp"][REPEATED] = repeated["ramp"][REPEATED - 1]
    write_case("column_repeated_slot", repeated)

    # Slot 0 does not fall at all and slot 31 rises above its dark level
    out_of_range = reads()
    out_of_range["ramp"][0] = out_of_range["dark"][0]
    out_of_range["ramp"][31] = out_of_range["dark"][31] + 0.02
    write_case("column_out_of_range", out_of_range)

    # Slot 31 missing, and slot 31 numbered 32
    missing = {name: values[:-1] for name, values in reads().items()}
    write_case("column_missing_slot", missing, np.arange(CHANNELS - 1))
    write_case("column_slot_beyond", reads(),
               np.append(np.arange(CHANNELS - 1), CHANNELS))

    # ngspice text inside the table
    garbled = write_case("column_garbled", reads())
    lines = (garbled / "column_reads.txt").read_text() \
        .splitlines(keepends=True)
    lines.insert(12, "Error: no such vector sample\n")
    (garbled / "column_reads.txt").write_text("".join(lines))


if __name__ == "__main__":
    main()
