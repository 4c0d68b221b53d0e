# ---------------------------------------------------------------------------
# test_noise_lanes.py  CSC and SF lanes of the noise bench
# ---------------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

from tools.noise_post import (LaneNoise, channel_noise, dynamic_range,
                              is_sf_device)
from tools.readers import InputError
from tools.subcircuits import deck_text, gated_mosfets, kit_devices, subcircuits

from post_helpers import (CASES, assert_failed, figures, load_case_generator,
                          run_post)
from test_noise_shares import electrons, read_shares, weighted_white

CASE = load_case_generator("make_noise_shares_cases")


def sf_electrons(power):
    conversion = CASE.SF_GAIN * CASE.CDS_GAIN / CASE.SF_CNODE
    return electrons(power) * (CASE.CSC_GAIN * CASE.CDS_GAIN / CASE.CNODE) \
        / conversion


def white(density):
    return density * np.ones_like(CASE.frequencies())


def mosfet(name, density):
    return CASE.mosfet(name, 0.0 * white(1.0), white(density))


def run_case(tmp_path, devices, sf_devices=None, cells=None):
    folder = tmp_path / "run"
    folder.mkdir()
    CASE.write_case(folder, devices, sf_devices)
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    return folder, run_post("noise_post", folder)


def refused(folder, completed):
    assert_failed(completed)
    assert not (folder / "noise_shares.txt").exists()
    assert not (folder / "noise_shares_sf.txt").exists()


# ---------------------------------------------------------------------------
# Groups
# ---------------------------------------------------------------------------

FINGERS = CASE.CELLS.replace(
    "XM1 d1 in s1 s1 sky130_fd_pr__pfet_01v8_lvt w=70 l=1 nf=8\n",
    "X1 d1 in s1 s1 sky130_fd_pr__pfet_01v8_lvt w=35 l=1\n"
    "X2 s1 in d1 s1 sky130_fd_pr__pfet_01v8_lvt w=35 l=1\n")
FINGER = "onoise.m.xch.xlane.xcsc.{}.msky130_fd_pr__pfet_01v8_lvt"
OTA = "onoise.m.xch.xlane.xcds.{}.msky130_fd_pr__nfet_01v8"


def test_input_fingers_ota_and_detector_are_grouped(tmp_path):
    devices = {}
    devices.update(mosfet(FINGER.format("x1"), 3e-7))
    devices.update(mosfet(FINGER.format("x2"), 4e-7))
    devices.update(mosfet(OTA.format("x5"), 1e-7))
    devices.update(mosfet(OTA.format("x7"), 2e-7))
    # The input switch is the CDS stage's, not the OTA's
    devices.update(mosfet(OTA.format("x8"), 6e-7))
    devices.update(CASE.diode(CASE.CSC_DETECTOR, white(2.5e-7)))
    folder, completed = run_case(tmp_path, devices, cells=FINGERS)
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)

    assert result["input_share_e"] == pytest.approx(
        electrons(weighted_white(5e-7)), rel=1e-3)
    assert result["ota_share_e"] == pytest.approx(
        electrons(weighted_white(math.sqrt(5) * 1e-7)), rel=1e-3)
    assert result["leakage_share_e"] == pytest.approx(
        electrons(weighted_white(2.5e-7)), rel=1e-3)
    assert result["channel_noise_e"] == pytest.approx(
        math.sqrt(result["enc_e"] ** 2 - result["leakage_share_e"] ** 2),
        rel=1e-5)
    assert result["noise_top_share_e"] == pytest.approx(
        electrons(weighted_white(6e-7)), rel=1e-3)
    assert result["other_share_e"] == pytest.approx(
        electrons(weighted_white(6e-7)), rel=1e-3)


def test_sf_lane_groups_and_ratio(tmp_path):
    sf_devices = {}
    sf_devices.update(mosfet(CASE.SF_INPUT, 2e-7))
    sf_devices.update(mosfet(CASE.SF_OTA[1], 6e-7))
    sf_devices.update(CASE.diode(CASE.SF_DETECTOR, white(1e-7)))
    folder, completed = run_case(tmp_path, CASE.typical_devices(), sf_devices)
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)

    assert result["sf_input_share_e"] == pytest.approx(
        sf_electrons(weighted_white(2e-7)), rel=1e-3)
    assert result["sf_ota_share_e"] == pytest.approx(
        sf_electrons(weighted_white(6e-7)), rel=1e-3)
    assert result["sf_leakage_share_e"] == pytest.approx(
        sf_electrons(weighted_white(1e-7)), rel=1e-3)
    assert result["sf_other_share_e"] == 0.0
    assert result["noise_saving"] == pytest.approx(
        result["sf_enc_e"] / result["enc_e"], rel=2e-5)

    # Each table holds only its own lane's devices
    csc_rows = [row[0] for row in read_shares(folder)]
    sf_rows = [row[0] for row in read_shares(folder, "noise_shares_sf.txt")]
    assert sf_rows[0] == "xsf.xlane.xcds.x6"
    assert all(is_sf_device(name) for name in sf_rows)
    assert not any(is_sf_device(name) for name in csc_rows)


def test_lanes_with_equal_devices_differ_by_their_conversion(tmp_path):
    # The same output density reads 30 * 0.6 / (0.75 * 0.8) = 30 times more
    # electrons in the SF lane, whose conversion is that much lower
    sf_devices = mosfet(CASE.SF_INPUT, 3e-7)
    folder, completed = run_case(tmp_path, mosfet(CASE.CSC_INPUT, 3e-7),
                                 sf_devices)
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)
    assert result["sf_enc_weighted_e"] / result["enc_weighted_e"] == \
        pytest.approx(30.0, rel=1e-4)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_swapped_device_tables_fail(tmp_path):
    folder, completed = run_case(tmp_path, CASE.typical_devices())
    assert completed.returncode == 0, completed.stderr
    csc = (folder / "noise_devices.txt").read_text()
    sf = (folder / "noise_devices_sf.txt").read_text()
    (folder / "noise_devices.txt").write_text(sf)
    (folder / "noise_devices_sf.txt").write_text(csc)
    refused(folder, run_post("noise_post", folder))


def test_swapped_ramps_fail(tmp_path):
    folder, completed = run_case(tmp_path, CASE.typical_devices())
    assert completed.returncode == 0, completed.stderr
    for suffix in ("", "_double"):
        csc = folder / f"noise_ramp{suffix}.txt"
        sf = folder / f"noise_ramp{suffix}_sf.txt"
        csc_text, sf_text = csc.read_text(), sf.read_text()
        csc.write_text(sf_text.replace("v_sf", "v_csc", 1))
        sf.write_text(csc_text.replace("v_csc", "v_sf", 1))
    refused(folder, run_post("noise_post", folder))


def test_other_lane_device_at_an_output_fails(tmp_path):
    sf_devices = CASE.typical_sf_devices()
    sf_devices.update(mosfet(CASE.CSC_OTA[0], 1e-8))
    folder, completed = run_case(tmp_path, CASE.typical_devices(), sf_devices)
    refused(folder, completed)
    assert "other lane" in completed.stderr


@pytest.mark.parametrize("cells, message", [
    (CASE.CELLS.replace("cuna_sf ", "cuna_sf2 "), "cuna_sf"),
    (CASE.CELLS.replace(".ends cuna_cds", ""), "inside .subckt cuna_cds"),
    (CASE.CELLS.replace("XMF vdd in", "XMF vdd other"), "gives no input"),
    (CASE.CELLS.replace("XM1 d1 in", "XM9 d1 in"), "no noise share"),
])
def test_netlist_faults_fail(tmp_path, cells, message):
    folder, completed = run_case(tmp_path, CASE.typical_devices(),
                                 cells=cells)
    refused(folder, completed)
    assert message in completed.stderr


def test_missing_detector_share_fails(tmp_path):
    folder, completed = run_case(tmp_path, CASE.typical_devices())
    path = folder / "noise_devices_sf.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    keep = [index for index, name in enumerate(names)
            if "xdleak_sf" not in name]
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep)
                              for line in lines) + "\n")
    completed = run_post("noise_post", folder)
    refused(folder, completed)
    assert "detector" in completed.stderr


def test_leakage_above_the_row_fails():
    lane = LaneNoise(enc=40.0, weighted=39.0, ktc=5.0, cnode=7e-13, gain=40.0,
                     cds_gain=2.0, conversion=1e14, column=8e13,
                     top_share=20.0, input_share=20.0, ota_share=10.0,
                     leakage_share=41.0, other_share=5.0)
    with pytest.raises(ValueError, match="does not fit"):
        channel_noise(lane)
    lane = LaneNoise(**{**lane.__dict__, "leakage_share": 24.0})
    assert channel_noise(lane) == pytest.approx(32.0)


def test_sf_garbled_devices_fail(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "shares_typical", folder)
    path = folder / "noise_devices_sf.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[7] = " 1.0 2.0\n"
    path.write_text("".join(lines))
    refused(folder, run_post("noise_post", folder))


# ---------------------------------------------------------------------------
# Netlist reader
# ---------------------------------------------------------------------------

SCHEMATIC = """* deck
.include /nokit/models.spice
.include cells.spice
.end
"""
SCHEMATIC_CELLS = """.subckt cuna_cds in out fb shr shr_n shs shs_n vcm vbota vbcas vdd vss
XOTA vcm sum out vbota vbcas vdd vss cuna_ota
XSIN a shs in vss sky130_fd_pr__nfet_01v8_lvt w=1
+ l=0.35 $ input switch
* clamp
XSCP sum shr_n fb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XC1 a sum sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends cuna_cds
.subckt cuna_ota inp inn out vbota vbcas vdd vss
XM1 foldl inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XM2 foldr inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMT tail vbota vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
.ends cuna_ota
"""


def test_schematic_ota_is_expanded_with_cell_nets(tmp_path):
    (tmp_path / "run.sp").write_text(SCHEMATIC)
    (tmp_path / "cells.spice").write_text(SCHEMATIC_CELLS)
    cells = subcircuits(deck_text(tmp_path / "run.sp"))
    devices = {device.path: device for device in kit_devices(cells, "cuna_cds")}
    assert devices["xota.xm1"].nodes == ("xota.foldl", "vcm", "xota.tail", "vss")
    assert devices["xota.xm2"].nodes[1] == "sum"
    assert devices["xsin"].nodes == ("a", "shs", "in", "vss")
    assert gated_mosfets(cells, "cuna_cds", ("shr", "shr_n", "shs", "shs_n"),
                         exclude=True) == ["xota.xm1", "xota.xm2", "xota.xmt"]
    assert gated_mosfets(cells, "cuna_cds", ("shs",)) == ["xsin"]


def test_reader_refuses_bad_netlists(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        deck_text(tmp_path / "absent.sp")
    cells = subcircuits(SCHEMATIC_CELLS.replace("vdd vss cuna_ota",
                                                "vdd cuna_ota", 1))
    with pytest.raises(InputError, match="ports"):
        kit_devices(cells, "cuna_cds")
    with pytest.raises(InputError, match="no subcircuit"):
        kit_devices(cells, "cuna_csc")
    with pytest.raises(InputError, match="inside"):
        subcircuits(".subckt a x\n.subckt b y\n.ends\n.ends\n")
    with pytest.raises(InputError, match="without"):
        subcircuits(".ends\n")


def test_dynamic_range_is_full_scale_over_the_row():
    lane = LaneNoise(enc=80.0, weighted=79.0, ktc=5.0, cnode=7e-13, gain=40.0,
                     cds_gain=2.0, conversion=1e14, column=8e13,
                     top_share=20.0, input_share=20.0, ota_share=10.0,
                     leakage_share=40.0, other_share=5.0)
    assert dynamic_range(36000.0, lane) == pytest.approx(450.0)
    assert dynamic_range(18000.0, lane) == pytest.approx(225.0)
    with pytest.raises(ValueError, match="full scale"):
        dynamic_range(0.0, lane)
