#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_datasheet_lanes_cases.py  Generates the datasheet_lanes test case
# ---------------------------------------------------------------------------
#
# This script generates the folder datasheet_lanes beside it, the noise
# bench folders of a sign-off run as the datasheet reads them. Rerun it
# after any change here:
#   python3 tests/cases/make_datasheet_lanes_cases.py

import shutil
from pathlib import Path

HERE = Path(__file__).resolve().parent

# ---------------------------------------------------------------------------
# Figures of the synthetic corners
# ---------------------------------------------------------------------------

# Column conversion, gain, noise, input device, kT/C, OTA, leakage and the
# other devices
CSC = {
    "tt_27C_1v80":  (15.0, 40.0, 60.0, 36.0, 5.0, 21.0, 12.0, 40.0),
    "ss_n40C_1v70": (16.0, 42.0, 48.0, 30.0, 6.0, 18.0, 10.0, 30.0),
    "ff_85C_1v90":  (13.0, 37.0, 86.0, 40.0, 4.0, 25.0, 48.0, 50.0),
}
SF = {
    "tt_27C_1v80":  (0.33, 0.72, 1200.0, 150.0, 225.0, 1100.0, 12.5, 400.0),
    "ss_n40C_1v70": (0.35, 0.70, 960.0, 120.0, 200.0, 900.0, 10.5, 300.0),
    "ff_85C_1v90":  (0.30, 0.74, 1720.0, 170.0, 260.0, 1600.0, 49.0, 500.0),
}
CSC_NAMES = ("column_uv_per_e", "csc_gain_ramp", "enc_e", "input_share_e",
             "enc_ktc_e", "ota_share_e", "leakage_share_e", "other_share_e")
SF_NAMES = ("sf_column_uv_per_e", "sf_gain_ramp", "sf_enc_e",
            "sf_input_share_e", "sf_enc_ktc_e", "sf_ota_share_e",
            "sf_leakage_share_e", "sf_other_share_e")


def main():
    case = HERE / "datasheet_lanes"
    if case.exists():
        shutil.rmtree(case)
    for corner in CSC:
        folder = case / "spec" / "noise" / corner
        folder.mkdir(parents=True)
        lines = [f"{name} = {value:g}" for name, value in zip(CSC_NAMES, CSC[corner])]
        lines += [f"{name} = {value:g}" for name, value in zip(SF_NAMES, SF[corner])]
        lines.append(f"noise_saving = {SF[corner][2] / CSC[corner][2]:.6g}")
        (folder / "post.log").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
