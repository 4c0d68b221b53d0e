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
V_RESET      = 1.0          # V at the integration node
V_CSC0       = 0.6          # V
V_CM         = 1.2          # V

RAMP_T0      = 2e-6         # s
RAMP_T1      = 21e-6        # s
CDS_T        = 20e-6        # s
C_CDS        = 2e-12        # F
TEMP_C       = 27.0

# Output densities in V/sqrt(Hz)
BODY_WHITE   = 1.2e-7       # resistor body, thermal
HEAD_WHITE   = 0.6e-7       # resistor head, thermal
LOAD_FLICKER = 3.0e-4       # MOSFET 1/f at 1 Hz
LOAD_WHITE   = 0.8e-7       # MOSFET drain current, thermal

RESISTOR     = "onoise_r.xch.xcsc.xrg"
MOSFET       = "onoise.m.xch.xcsc.xm3.msky130_fd_pr__nfet_01v8"
MOSFET_PARTS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd",
                "rbps", "rbsb", "rd", "rg", "rs")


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


def typical_devices():
    f = frequencies()
    white = np.ones_like(f)
    devices = resistor(RESISTOR, BODY_WHITE * white, HEAD_WHITE * white)
    devices.update(mosfet(MOSFET, LOAD_FLICKER / np.sqrt(f),
                          LOAD_WHITE * white))
    return devices


def write_case(folder, devices):
    """Writes a run folder whose spectra are the sum of devices."""
    f = frequencies()
    totals = [name for name in devices
              if f"{name}_thermal" in devices or f"{name}.1overf" in devices]
    onoise = np.sqrt(sum(devices[name] ** 2 for name in totals))
    inoise = onoise / (CSC_GAIN * CDS_GAIN)

    # "wrdata ... all" writes the scale and the frequency vector
    names = ["frequency", "frequency", "inoise_spectrum"]
    names += list(devices) + ["onoise_spectrum"]
    columns = [f, f, inoise] + list(devices.values()) + [onoise]
    write_table(folder / "noise_devices.txt", names, columns)
    write_table(folder / "noise_psd.txt", ["frequency", "onoise_spectrum"],
                [f, onoise])

    time = np.linspace(0.0, 22e-6, 23)
    elapsed = np.clip(time - 1e-6, 0.0, None)
    for name, current in (("noise_ramp.txt", PHOTOCURRENT),
                          ("noise_ramp_double.txt", 2 * PHOTOCURRENT)):
        v_node = V_RESET - current / CNODE * elapsed
        v_csc = V_CSC0 - CSC_GAIN * (v_node - V_RESET)
        v_out = V_CM - CDS_GAIN * (v_csc - V_CSC0)
        write_table(folder / name,
                    ["time", "v_node", "v_csc", "v_out"],
                    [time, v_node, v_csc, v_out])

    with open(folder / "noise_params.txt", "w") as stream:
        for name, value in (("photocurrent_a", PHOTOCURRENT),
                            ("photocurrent_double_a", 2 * PHOTOCURRENT),
                            ("ramp_t0_s",      RAMP_T0),
                            ("ramp_t1_s",      RAMP_T1),
                            ("cds_t_s",        CDS_T),
                            ("f1_hz",          1.0),
                            ("f2_hz",          10e6),
                            ("c_cds_f",        C_CDS),
                            ("temp_c",         TEMP_C)):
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
