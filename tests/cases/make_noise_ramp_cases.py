#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_noise_ramp_cases.py  Generates the noise_ and ramp_ test cases
# ---------------------------------------------------------------------------
#
# This script generates the folders noise_typical, noise_garbled,
# ramp_typical and ramp_garbled beside it. Rerun it after any change here:
#   python3 tests/cases/make_noise_ramp_cases.py

import shutil
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# ---------------------------------------------------------------------------
# Design values of the synthetic channel
# ---------------------------------------------------------------------------

PHOTOCURRENT = 0.5e-9       # A
DARK_CURRENT = 0.05e-9      # A, ramp bench only
STRAY        = 0.15e-9      # A, in both noise ramps, which must cancel
CNODE        = 0.95e-12     # F
CSC_GAIN     = 40.0         # V/V, inverting
CDS_GAIN     = 2.0          # V/V, inverting
V_RESET      = 1.0          # V at the integration node
V_CSC0       = 0.5          # V
V_CM         = 1.2          # V
V_COL0       = 1.0          # V
BUF_GAIN     = 0.85         # V/V

# Source-follower lane of the noise bench
SF_CNODE     = 0.55e-12     # F
SF_GAIN      = 0.7          # V/V
V_SF0        = 0.9          # V
SF_WHITE_PSD = 4.0e-8       # V^2/Hz at its CDS output
SF_POLE      = 2e5          # Hz

NOISE_T0     = 6e-6         # s
NOISE_T1     = 26e-6        # s
CDS_T        = 20e-6        # s
WHITE_PSD    = 1.2e-10      # V^2/Hz at the CDS output
POLE         = 5e3          # Hz
C_CDS        = 2e-12        # F
TEMP_C       = 85.0
FULL_SCALE_E = 36000.0      # e-

RAMP_T0      = 4e-6         # s
RAMP_T1      = 30e-6        # s
RAMP_STEP    = 10e-9        # s
COL_START    = 1.2          # V
COL_SLOPE    = 4e4          # V/s, falling
COL_WINDOW   = 20e-6        # s to reach 1% INL
# Quadratic bend of the column that puts 1% INL exactly at COL_WINDOW, from
# INL = b T^2 / 6 / (a T + b T^2) for v = a t + b t^2 fitted over [0, T]
COL_BEND     = 0.01 * COL_SLOPE / (COL_WINDOW * (1 / 6 - 0.01))   # V/s^2


# The run's deck, with its cells inline as the model bench writes it
DECK = """* run at ff, 1.9 V, 85 C
.include /nokit/models/corners/ff.spice
.subckt cuna_csc in out vdd vss
XM1 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=1 nf=8
.ends cuna_csc
.subckt cuna_sf in out sel vbsf vdd vss
XMF vdd in out vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2
.ends cuna_sf
.subckt cuna_cds in out fb shr shr_n shs shs_n vcm vbota vbcas vdd vss
X5 foldl vcm tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X8 a shs in vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends cuna_cds
.end
"""


# ---------------------------------------------------------------------------
# Writers
# ---------------------------------------------------------------------------

def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in table:
            stream.write("".join(f" {value: .8e}" for value in row) + " \n")


def write_values(path, values):
    with open(path, "w") as stream:
        for name, value in values.items():
            stream.write(f"{name} = {value:.9g}\n")


def fresh_folder(name):
    folder = HERE / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir()
    return folder


# ---------------------------------------------------------------------------
# Noise bench case
# ---------------------------------------------------------------------------

def node_ramp(time, t0, current=PHOTOCURRENT):
    elapsed = np.clip(time - t0, 0.0, None)
    return V_RESET - current / CNODE * elapsed


def make_noise(folder):
    frequency = np.logspace(0, 7, 701)
    onoise = np.sqrt(WHITE_PSD / (1 + (frequency / POLE) ** 2))
    write_wrdata(folder / "noise_psd.txt",
                 {"frequency": frequency, "onoise_spectrum": onoise})

    onoise = np.sqrt(SF_WHITE_PSD / (1 + (frequency / SF_POLE) ** 2))
    write_wrdata(folder / "noise_psd_sf.txt",
                 {"frequency": frequency, "onoise_spectrum": onoise})
    (folder / "run.sp").write_text(DECK)

    time = np.linspace(0.0, 30e-6, 1501)
    for suffix, current in (("", PHOTOCURRENT + STRAY),
                            ("_double", 2 * PHOTOCURRENT + STRAY)):
        v_node = node_ramp(time, NOISE_T0, current)
        v_csc = V_CSC0 - CSC_GAIN * (v_node - V_RESET)
        v_out = V_CM - CDS_GAIN * (v_csc - V_CSC0)
        v_col = V_COL0 + BUF_GAIN * (v_out - V_CM)
        write_wrdata(folder / f"noise_ramp{suffix}.txt",
                     {"time": time, "v_node": v_node, "v_csc": v_csc,
                      "v_out": v_out, "v_col": v_col})

        v_node = V_RESET - current / SF_CNODE * np.clip(time - NOISE_T0,
                                                       0.0, None)
        v_sf = V_SF0 + SF_GAIN * (v_node - V_RESET)
        v_out = V_CM - CDS_GAIN * (v_sf - V_SF0)
        v_col = V_COL0 + BUF_GAIN * (v_out - V_CM)
        write_wrdata(folder / f"noise_ramp{suffix}_sf.txt",
                     {"time": time, "v_node": v_node, "v_sf": v_sf,
                      "v_out": v_out, "v_col": v_col})

    write_values(folder / "noise_params.txt", {
        "photocurrent_a": PHOTOCURRENT,
        "photocurrent_double_a": 2 * PHOTOCURRENT,
        "ramp_t0_s":      NOISE_T0,
        "ramp_t1_s":      NOISE_T1,
        "cds_t_s":        CDS_T,
        "f1_hz":          1.0,
        "f2_hz":          10e6,
        "c_cds_f":        C_CDS,
        "temp_c":         TEMP_C,
        "full_scale_e":   FULL_SCALE_E,
    })


# ---------------------------------------------------------------------------
# Ramp bench case
# ---------------------------------------------------------------------------

def make_ramp(folder):
    count = round(RAMP_T1 / RAMP_STEP) + 1
    time = np.linspace(0.0, RAMP_T1, count)
    elapsed = np.clip(time - RAMP_T0, 0.0, None)
    v_col = COL_START - COL_SLOPE * elapsed - COL_BEND * elapsed ** 2
    write_wrdata(folder / "ramp.txt",
                 {"time": time, "v_col": v_col,
                  "v_node": node_ramp(time, RAMP_T0)})
    write_values(folder / "ramp_params.txt", {
        "ramp_t0_s":      RAMP_T0,
        "ramp_t1_s":      RAMP_T1,
        "photocurrent_a": PHOTOCURRENT,
        "dark_current_a": DARK_CURRENT,
    })


def expected_ramp_swing():
    return COL_SLOPE * COL_WINDOW + COL_BEND * COL_WINDOW ** 2


def expected_ramp_range_e():
    return (PHOTOCURRENT + DARK_CURRENT) * COL_WINDOW / 1.602176634e-19


# ---------------------------------------------------------------------------
# Garbled copies
# ---------------------------------------------------------------------------

def garble_noise(source, folder):
    for path in source.iterdir():
        shutil.copy(path, folder / path.name)
    lines = (folder / "noise_psd.txt").read_text().splitlines(keepends=True)
    lines.insert(300, "Warning: singular matrix: check node xdut.d1\n")
    (folder / "noise_psd.txt").write_text("".join(lines))


def garble_ramp(source, folder):
    for path in source.iterdir():
        shutil.copy(path, folder / path.name)
    lines = (folder / "ramp.txt").read_text().splitlines(keepends=True)
    last = lines[-1].split()
    lines[-1] = " " + "  ".join(last[:2]) + "\n"
    (folder / "ramp.txt").write_text("".join(lines))


def main():
    noise = fresh_folder("noise_typical")
    make_noise(noise)
    garble_noise(noise, fresh_folder("noise_garbled"))

    ramp = fresh_folder("ramp_typical")
    make_ramp(ramp)
    garble_ramp(ramp, fresh_folder("ramp_garbled"))


if __name__ == "__main__":
    main()
