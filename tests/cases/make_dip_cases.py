#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_dip_cases.py  Generates the dip_ test cases
# ---------------------------------------------------------------------------
#
# This script generates the dip_* folders beside it. Rerun it after any
# change here:
#   python3 tests/cases/make_dip_cases.py

import shutil
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# ---------------------------------------------------------------------------
# Design values of the synthetic channels
# ---------------------------------------------------------------------------

FRAMES      = 12
FIRST_END   = 55.5e-6       # s, end of the first Read
FRAME_TIME  = 31e-6         # s
VDD_BACK    = 158.5e-6      # s, in frame 5
TOLERANCE   = 1e-3          # V
DARK_LEVEL  = 1.05          # V
LIT_LEVEL   = 0.61          # V
LSB         = 1e-8          # V, every level is a whole number of these

# Reference settling after start-up, in mV, over the dark and the lit frames
DARK_TAIL   = (0.24, 0.09, 0.03, 0.01, 0.004, 0.0)
LIT_TAIL    = (0.12, 0.03, 0.0, 0.0, 0.0, 0.0)

# Dipped channel minus reference, in mV, frame by frame. The dip falls in
# frames 4 and 5, and frame 6 is the first to begin after vdd is back.
RECOVERS    = (0, 0, 0, -85, -40, 2.6, -0.8, 0.35, -0.15, 0.06, -0.02, 0.01)
LATE_WORST  = (0, 0, 0, -85, -40, 0.4, 0.1, -0.2, 0.3, 0.5, -0.6, -0.9)
AT_LIMIT    = (0, 0, 0, -85, -40, 0.6, -0.3, 1.0, 0.2, -1.0, 0.1, 0.05)
ABOVE_LIMIT = (0, 0, 0, -85, -40, 0.6, -0.3, 1.00001, 0.2, -1.00001, 0.1,
               0.05)


# ---------------------------------------------------------------------------
# Synthetic reads
# ---------------------------------------------------------------------------

def frame_numbers():
    return np.arange(1, FRAMES + 1)


def dark_flags():
    return (frame_numbers() % 2).astype(float)


def read_ends():
    return np.round(FIRST_END + FRAME_TIME * np.arange(FRAMES), 12)


def reference_levels(tail_sign=1):
    dark = dark_flags() == 1
    levels = np.empty(FRAMES)
    levels[dark] = DARK_LEVEL + tail_sign * np.array(DARK_TAIL) * 1e-3
    levels[~dark] = LIT_LEVEL + tail_sign * np.array(LIT_TAIL) * 1e-3
    return np.round(levels / LSB) * LSB


def dip_levels(errors_mv, reference):
    return np.round((reference + np.array(errors_mv) * 1e-3) / LSB) * LSB


def expected_first_frame_mv():
    return abs(DARK_TAIL[0] - DARK_TAIL[3])


# ---------------------------------------------------------------------------
# Writers
# ---------------------------------------------------------------------------

def seconds(value):
    return f"{value:.8e}"


def write_reads(folder, columns):
    names = ["frame", "dark", "end_s", "dip_v", "reference_v"]
    table = np.column_stack([columns[name] for name in names])
    with open(folder / "dip_reads.txt", "w") as stream:
        stream.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in table:
            stream.write("".join(f" {value: .8e}" for value in row) + " \n")


def write_params(folder, vdd_back=VDD_BACK):
    with open(folder / "dip_params.txt", "w") as stream:
        stream.write("# Written by make_dip_cases.py, rerun it rather than "
                     "editing this file\n")
        stream.write(f"vdd_back_s = {seconds(vdd_back)}\n")
        stream.write(f"tolerance_v = {TOLERANCE:.8e}\n")


def fresh_folder(name):
    folder = HERE / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir()
    return folder


def columns(errors_mv=RECOVERS, tail_sign=1):
    reference = reference_levels(tail_sign)
    return {"frame": frame_numbers(), "dark": dark_flags(),
            "end_s": read_ends(), "dip_v": dip_levels(errors_mv, reference),
            "reference_v": reference}


def write_case(name, reads, vdd_back=VDD_BACK):
    folder = fresh_folder(name)
    write_reads(folder, reads)
    write_params(folder, vdd_back)
    return folder


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def main():
    ends = read_ends()

    write_case("dip_recovers", columns())
    write_case("dip_late_worst", columns(LATE_WORST))
    write_case("dip_startup_below", columns(tail_sign=-1))
    write_case("dip_at_tolerance", columns(AT_LIMIT))
    write_case("dip_above_tolerance", columns(ABOVE_LIMIT))

    # vdd back exactly as frame 5 ends, and 1 ns later
    write_case("dip_back_at_frame_end", columns(), ends[4])
    write_case("dip_back_after_frame_end", columns(), ends[4] + 1e-9)

    # vdd back as frame 1 ends, and too late for two frames to follow
    write_case("dip_back_in_frame_one", columns(), ends[0])
    write_case("dip_back_too_late", columns(), ends[-2])

    # ngspice text inside the table
    garbled = write_case("dip_garbled", columns())
    lines = (garbled / "dip_reads.txt").read_text() \
        .splitlines(keepends=True)
    lines.insert(7, "Error: no such vector sample\n")
    (garbled / "dip_reads.txt").write_text("".join(lines))


if __name__ == "__main__":
    main()
