#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_noise_shares_cases.py  Generates the shares_ test cases
# ---------------------------------------------------------------------------
#
# This script generates the folders shares_typical and shares_garbled beside
# it. Rerun it after any change here:
#   python3 tests/cases/make_noise_shares_cases.py

import shutil
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# ---------------------------------------------------------------------------
# Design values of the synthetic channel
# ---------------------------------------------------------------------------

PHOTOCURRENT = 0.2e-9       # A
CNODE        = 0.8e-12      # F
CSC_GAIN     = 30.0         # V/V, inverting
CDS_GAIN     = 2.0          # V/V, inverting
BUF_GAIN     = 0.85         # V/V
V_RESET      = 1.0          # V at the integration node
V_CSC0       = 0.6          # V
V_CM         = 1.2          # V
V_COL0       = 1.0          # V

# Source-follower lane
SF_CNODE     = 0.6e-12      # F
SF_GAIN      = 0.75         # V/V
V_SF0        = 0.8          # V

RAMP_T0      = 2e-6         # s
RAMP_T1      = 21e-6        # s
CDS_T        = 20e-6        # s
C_CDS        = 2e-12        # F
TEMP_C       = 27.0
FULL_SCALE_E = 36000.0      # e-

# Output densities in V/sqrt(Hz)
BODY_WHITE   = 1.2e-7       # resistor body, thermal
HEAD_WHITE   = 0.6e-7       # resistor head, thermal
LOAD_FLICKER = 3.0e-4       # MOSFET 1/f at 1 Hz
LOAD_WHITE   = 0.8e-7       # MOSFET drain current, thermal

# SF lane densities
SF_WHITE     = 2.0e-7       # follower, thermal
SF_OTA_WHITE = 3.0e-7       # OTA input device, thermal

RESISTOR     = "onoise_r.xch.xlane.xcsc.xrg"
MOSFET       = "onoise.m.xch.xlane.xcsc.xm1.msky130_fd_pr__pfet_01v8_lvt"
MOSFET_PARTS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd",
                "rbps", "rbsb", "rd", "rg", "rs")

# Devices that every lane's groups need, by lane: input device, CDS OTA
# and detector. Those a case leaves out are written with no noise.
OTA_DEVICES  = ("x5", "x6", "x7")
CSC_INPUT    = "onoise.m.xch.xlane.xcsc.xm1.msky130_fd_pr__pfet_01v8_lvt"
CSC_OTA      = tuple(f"onoise.m.xch.xlane.xcds.{name}.msky130_fd_pr__nfet_01v8"
                     for name in OTA_DEVICES)
CSC_DETECTOR = "onoise_d.xdleak.dsky130_fd_pr__diode_pw2nd_05v5_nvt"
SF_INPUT     = "onoise.m.xsf.xlane.xsf.xmf.msky130_fd_pr__nfet_03v3_nvt"
SF_OTA       = tuple(f"onoise.m.xsf.xlane.xcds.{name}.msky130_fd_pr__nfet_01v8"
                     for name in OTA_DEVICES)
SF_DETECTOR  = "onoise_d.xdleak_sf.dsky130_fd_pr__diode_pw2nd_05v5_nvt"

# The run's deck and its cells, as sign-off writes them. cuna_cds is flat,
# as extracted, so its OTA is told from its switches by their gates.
DECK = """* run at tt, 1.8 V, 27 C
.include /nokit/models/corners/tt.spice
.include cells.spice
.subckt cuna_sf_lane det sel vdd vss
XSF det sfo sel vbsf vdd vss cuna_sf
XCDS sfo cds cds shr shr_n sel sel_n vcm vbota vbcas vdd vss cuna_cds
.ends cuna_sf_lane
XDLEAK 0 det sky130_fd_pr__diode_pw2nd_05v5_nvt area=100 perim=40
.end
"""
CELLS = """.subckt cuna_csc in out vcasp vbn vclp shr_n vdd vss
XM1 d1 in s1 s1 sky130_fd_pr__pfet_01v8_lvt w=70 l=1 nf=8
XM2 out vcasp d1 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8
XM3 out vbn s3 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=8
XRG out vss vss sky130_fd_pr__res_high_po w=0.35 l=470
.ends cuna_csc
.subckt cuna_sf in out sel vbsf vdd vss
XMF vdd in src vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2
XMS src sel out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ nf=1
XMK out vbsf vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 $ sink
.ends cuna_sf
.subckt cuna_cds in out fb shr shr_n shs shs_n vcm vbota vbcas vdd vss
X5 foldl vcm tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X6 foldr sum tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X7 tail vbota vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
X8 a shs in vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X9 a shs_n in vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X10 sum shr fb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X11 a sum sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
.ends cuna_cds
"""


# ---------------------------------------------------------------------------
# Writers
# ---------------------------------------------------------------------------

def frequencies():
    return np.logspace(0, 7, 36)


def write_table(path, names, columns):
    table = np.column_stack(columns)
    with open(path, "w") as stream:
        stream.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        for row in table:
            stream.write("".join(f" {value: .10e}" for value in row) + " \n")


def resistor(name, body, head):
    """Columns of a kit resistor with white body and head densities."""
    columns = {}
    for element, density in (("rbody", body), ("rhead", head)):
        base = f"{name}.{element}"
        columns[base] = density
        columns[f"{base}_1overf"] = np.zeros_like(density)
        columns[f"{base}_thermal"] = density
    return columns


def mosfet(name, flicker, white):
    """Columns of a kit MOSFET with 1/f and drain thermal densities."""
    columns = {name: np.sqrt(flicker ** 2 + white ** 2)}
    for part in MOSFET_PARTS:
        columns[f"{name}.{part}"] = {"1overf": flicker,
                                     "id": white}.get(part,
                                                      np.zeros_like(white))
    return columns


def diode(name, density):
    """Columns of a kit diode with a shot-noise density."""
    return {name: density, f"{name}_1overf": np.zeros_like(density),
            f"{name}_id": density, f"{name}_rs": np.zeros_like(density)}


def typical_devices():
    f = frequencies()
    white = np.ones_like(f)
    devices = resistor(RESISTOR, BODY_WHITE * white, HEAD_WHITE * white)
    devices.update(mosfet(MOSFET, LOAD_FLICKER / np.sqrt(f),
                          LOAD_WHITE * white))
    return devices


def typical_sf_devices():
    f = frequencies()
    white = np.ones_like(f)
    devices = mosfet(SF_INPUT, 0.0 * white, SF_WHITE * white)
    devices.update(mosfet(SF_OTA[0], 0.0 * white, SF_OTA_WHITE * white))
    return devices


def with_required(devices, required):
    f = frequencies()
    silent = np.zeros_like(f)
    devices = dict(devices)
    for name in required:
        if name not in devices:
            devices.update(diode(name, silent) if name.startswith("onoise_d")
                           else mosfet(name, silent, silent))
    return devices


def write_noise(folder, suffix, devices, gain):
    # "wrdata ... all" writes the scale and the frequency vector
    f = frequencies()
    totals = [name for name in devices
              if f"{name}_thermal" in devices or f"{name}.1overf" in devices
              or f"{name}_id" in devices]
    onoise = np.sqrt(sum(devices[name] ** 2 for name in totals))
    names = ["frequency", "frequency", "inoise_spectrum"]
    names += list(devices) + ["onoise_spectrum"]
    columns = [f, f, onoise / gain] + list(devices.values()) + [onoise]
    write_table(folder / f"noise_devices{suffix}.txt", names, columns)
    write_table(folder / f"noise_psd{suffix}.txt",
                ["frequency", "onoise_spectrum"], [f, onoise])


def write_case(folder, devices, sf_devices=None):
    """Writes a run folder of both lanes whose spectra are the sums of
    their devices. The SF lane takes its typical devices unless given."""
    if sf_devices is None:
        sf_devices = typical_sf_devices()
    write_noise(folder, "",
                with_required(devices, (CSC_INPUT, *CSC_OTA, CSC_DETECTOR)),
                CSC_GAIN * CDS_GAIN)
    write_noise(folder, "_sf",
                with_required(sf_devices, (SF_INPUT, *SF_OTA, SF_DETECTOR)),
                SF_GAIN * CDS_GAIN)
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(CELLS)

    time = np.linspace(0.0, 22e-6, 23)
    elapsed = np.clip(time - 1e-6, 0.0, None)
    for suffix, current in (("", PHOTOCURRENT), ("_double", 2 * PHOTOCURRENT)):
        v_node = V_RESET - current / CNODE * elapsed
        v_csc = V_CSC0 - CSC_GAIN * (v_node - V_RESET)
        v_out = V_CM - CDS_GAIN * (v_csc - V_CSC0)
        v_col = V_COL0 + BUF_GAIN * (v_out - V_CM)
        write_table(folder / f"noise_ramp{suffix}.txt",
                    ["time", "v_node", "v_csc", "v_out", "v_col"],
                    [time, v_node, v_csc, v_out, v_col])

        v_node = V_RESET - current / SF_CNODE * elapsed
        v_sf = V_SF0 + SF_GAIN * (v_node - V_RESET)
        v_out = V_CM - CDS_GAIN * (v_sf - V_SF0)
        v_col = V_COL0 + BUF_GAIN * (v_out - V_CM)
        write_table(folder / f"noise_ramp{suffix}_sf.txt",
                    ["time", "v_node", "v_sf", "v_out", "v_col"],
                    [time, v_node, v_sf, v_out, v_col])

    with open(folder / "noise_params.txt", "w") as stream:
        for name, value in (("photocurrent_a", PHOTOCURRENT),
                            ("photocurrent_double_a", 2 * PHOTOCURRENT),
                            ("ramp_t0_s",      RAMP_T0),
                            ("ramp_t1_s",      RAMP_T1),
                            ("cds_t_s",        CDS_T),
                            ("f1_hz",          1.0),
                            ("f2_hz",          10e6),
                            ("c_cds_f",        C_CDS),
                            ("temp_c",         TEMP_C),
                            ("full_scale_e",   FULL_SCALE_E)):
            stream.write(f"{name} = {value:.9g}\n")


def fresh_folder(name):
    folder = HERE / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir()
    return folder


# ---------------------------------------------------------------------------
# Garbled copy
# ---------------------------------------------------------------------------

def garble(source, folder):
    for path in source.iterdir():
        shutil.copy(path, folder / path.name)
    path = folder / "noise_devices.txt"
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[20].split()
    lines[20] = " " + "  ".join(fields[:len(fields) // 2]) + "\n"
    path.write_text("".join(lines))


def main():
    typical = fresh_folder("shares_typical")
    write_case(typical, typical_devices())
    garble(typical, fresh_folder("shares_garbled"))


if __name__ == "__main__":
    main()
