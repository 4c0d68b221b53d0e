#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_datasheet_range_cases.py  Generates the datasheet_range test case
# ---------------------------------------------------------------------------
#
# This script generates the folder datasheet_range beside it, a sign-off
# run's bench folders as the datasheet reads them. Rerun it after any change
# here:
#   python3 tests/cases/make_datasheet_range_cases.py

import shutil
from pathlib import Path

HERE = Path(__file__).resolve().parent

# ---------------------------------------------------------------------------
# Figures of the synthetic corners
# ---------------------------------------------------------------------------

# noise row, detector share, residue, dark e- a cycle, ramp swing and range
# at tint = 20, range at tint = 4
CORNERS = {
    "tt_27C_1v80":  (100.0, 60.0, 3.0, 100.0, 0.90, 54000.0, 50000.0),
    "ss_n40C_1v70": (50.0,  30.0, 4.0, -0.5,  0.80, 48000.0, 42000.0),
    "ff_85C_1v90":  (90.0,  54.0, 2.0, 20.0,  0.85, 45000.0, 40000.0),
}

FRAME = """* frame.spice  Synthetic full scale
.param qfs_e          = 36000
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def main():
    case = HERE / "datasheet_range"
    if case.exists():
        shutil.rmtree(case)
    write(case / "frame.spice", FRAME)
    for corner, (noise, detector, residue, dark, swing, long, short) in CORNERS.items():
        spec = case / "spec"
        write(spec / "noise" / corner / "post.log",
              f"enc_e = {noise}\nenc_weighted_e = {noise}\n")
        write(spec / "noise" / corner / "noise_shares.txt",
              "instance            share_e   flicker_e  fraction\n"
              f"xch.xlane.xcsc.xm1  {noise / 2:10.3f}  {noise / 4:10.3f}   0.25000\n"
              f"xdleak              {detector:10.3f}       0.000   0.36000\n")
        write(spec / "settle" / corner / "settle_levels.txt",
              f"cnode_ff = 720\nktc_e = 340\nresidue_e = {residue}\n"
              f"dark_e_per_cycle = {dark}\n")
        write(spec / "ramp" / corner / "post.log",
              f"swing_v = {swing}\ninl_pct = 1.0\ncnode_ff = 720\nrange_e = {long}\n")
        write(spec / "ramp" / f"{corner}_rated_tint_4" / "post.log",
              f"swing_v = 0.5\ninl_pct = 1.0\ncnode_ff = 720\nrange_e = {short}\n")


if __name__ == "__main__":
    main()
