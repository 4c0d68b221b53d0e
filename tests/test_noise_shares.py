# ---------------------------------------------------------------------------
# test_noise_shares.py  Tests of the device noise shares
# ---------------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

from tools.cds_noise import CHARGE
from tools.noise_shares import (Share, check_sum, instance_name,
                                instance_spectra, write_table)
from tools.readers import InputError, read_wrdata

from post_helpers import (CASES, assert_cases_match_generator, assert_failed,
                          figures, load_case_generator)
from post_helpers import run_post as run_module
EULER_GAMMA = 0.5772156649015329
F1, F2 = 1.0, 10e6

POST_FIGURES = ["enc_e", "enc_weighted_e", "enc_ktc_e", "cnode_ff",
                "csc_gain_ramp", "cds_gain_ramp", "conversion_uv_per_e",
                "noise_top_share_e", "column_uv_per_e", "input_share_e",
                "ota_share_e", "leakage_share_e", "other_share_e",
                "channel_noise_e", "dynamic_range",
                "sf_enc_e", "sf_enc_weighted_e", "sf_enc_ktc_e", "sf_cnode_ff",
                "sf_gain_ramp", "sf_cds_gain_ramp", "sf_conversion_uv_per_e",
                "sf_noise_top_share_e", "sf_column_uv_per_e",
                "sf_input_share_e", "sf_ota_share_e", "sf_leakage_share_e",
                "sf_other_share_e", "noise_saving"]
# Devices that the case writes with no noise, for the groups
SILENT = ["xch.xlane.xcds.x5", "xch.xlane.xcds.x6", "xch.xlane.xcds.x7",
          "xdleak"]


def load_generator():
    return load_case_generator("make_noise_shares_cases")


CASE = load_generator()


def run_post(folder):
    return run_module("noise_post", folder)


def read_shares(folder, table="noise_shares.txt"):
    lines = (folder / table).read_text().splitlines()
    assert lines[0].split() == ["instance", "share_e", "flicker_e",
                                "fraction"]
    rows = []
    for line in lines[1:]:
        instance, share, flicker, fraction = line.split()
        rows.append((instance, float(share),
                     math.nan if flicker == "-" else float(flicker),
                     float(fraction)))
    return rows


def assert_refused(completed, folder):
    assert_failed(completed)
    assert not (folder / "noise_shares.txt").exists()
    assert not (folder / "noise_shares_sf.txt").exists()


def copy_case(tmp_path, name="shares_typical"):
    folder = tmp_path / "run"
    shutil.copytree(CASES / name, folder)
    return folder


# ---------------------------------------------------------------------------
# Closed forms of the weighted power, 4 sin^2(pi f T) over [F1, F2]
# ---------------------------------------------------------------------------

def weighted_white(density):
    interval = CASE.CDS_T
    return density ** 2 * (2 * (F2 - F1)
                           - (math.sin(2 * math.pi * F2 * interval)
                              - math.sin(2 * math.pi * F1 * interval))
                           / (math.pi * interval))


def weighted_flicker(density_at_1hz):
    # 2 K (ln(F2 / F1) - Ci(x2) + Ci(x1)) with the small-argument series of
    # Ci at x1 near 1e-4 and its asymptotic series at x2 near 1e3
    x1 = 2 * math.pi * F1 * CASE.CDS_T
    x2 = 2 * math.pi * F2 * CASE.CDS_T
    ci1 = EULER_GAMMA + math.log(x1) - x1 ** 2 / 4
    ci2 = math.sin(x2) / x2 - math.cos(x2) / x2 ** 2
    return 2 * density_at_1hz ** 2 * (math.log(F2 / F1) - ci2 + ci1)


def electrons(power):
    conversion = CASE.CSC_GAIN * CASE.CDS_GAIN / CASE.CNODE
    return math.sqrt(power) / conversion / CHARGE


# ---------------------------------------------------------------------------
# Reader and names
# ---------------------------------------------------------------------------

def test_wrdata_keeps_one_of_equal_copies(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text(" frequency frequency onoise_rrst\n"
                    " 1.0 1.0 2.0e-9\n 10.0 10.0 1.0e-9\n")
    columns = read_wrdata(path)
    assert list(columns) == ["frequency", "onoise_rrst"]
    assert columns["frequency"].tolist() == [1.0, 10.0]


def test_wrdata_refuses_unequal_copies(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text(" frequency frequency onoise_rrst\n"
                    " 1.0 1.0 2.0e-9\n 10.0 10.5 1.0e-9\n")
    with pytest.raises(InputError, match="repeated column frequency"):
        read_wrdata(path)


@pytest.mark.parametrize("column, instance", [
    ("onoise.m.xch.xcsc.xm3.msky130_fd_pr__nfet_01v8", "xch.xcsc.xm3"),
    ("onoise.m.xch.xisel1.x0.msky130_fd_pr__pfet_01v8_hvt",
     "xch.xisel1.x0"),
    ("onoise_r.xch.xbias.xra.rbody", "xch.xbias.xra"),
    ("onoise_r.xch.xbias.xra.rhead", "xch.xbias.xra"),
    ("onoise_d.xdleak.dsky130_fd_pr__diode_pw2nd_05v5_nvt", "xdleak"),
    ("onoise_rrst", "rrst"),
])
def test_instance_name(column, instance):
    assert instance_name(column) == instance


@pytest.mark.parametrize("column", ["onoise_spectrum", "inoise_spectrum",
                                    "frequency"])
def test_instance_name_refuses_other_columns(column):
    with pytest.raises(ValueError):
        instance_name(column)


def test_instance_spectra_group_and_flicker():
    f = np.array([1.0, 10.0, 100.0])
    columns = {
        "frequency":                        f,
        "onoise_r.xch.xra.rbody":           np.array([3e-9, 3e-9, 3e-9]),
        "onoise_r.xch.xra.rbody_1overf":    np.array([0.0, 0.0, 0.0]),
        "onoise_r.xch.xra.rbody_thermal":   np.array([3e-9, 3e-9, 3e-9]),
        "onoise_r.xch.xra.rhead":           np.array([4e-9, 4e-9, 4e-9]),
        "onoise_r.xch.xra.rhead_1overf":    np.array([4e-9, 4e-9, 4e-9]),
        "onoise_r.xch.xra.rhead_thermal":   np.array([0.0, 0.0, 0.0]),
        "onoise_rload":                     np.array([1e-9, 2e-9, 3e-9]),
        "onoise_spectrum":                  np.array([1.0, 1.0, 1.0]),
    }
    spectra = instance_spectra(columns)
    assert sorted(spectra) == ["rload", "xch.xra"]
    total, flicker = spectra["xch.xra"]
    assert total.tolist() == pytest.approx([25e-18] * 3)
    assert flicker.tolist() == pytest.approx([16e-18] * 3)
    total, flicker = spectra["rload"]
    assert total.tolist() == pytest.approx([1e-18, 4e-18, 9e-18])
    assert flicker is None


def test_table_marks_a_missing_flicker_source(tmp_path):
    path = tmp_path / "noise_shares.txt"
    write_table(path, [Share("xch.xra", 4.0, 2.0),
                       Share("rload", 3.0, math.nan)], 5.0)
    lines = path.read_text().splitlines()
    assert lines[1].split() == ["xch.xra", "4.000", "2.000", "0.64000"]
    assert lines[2].split() == ["rload", "3.000", "-", "0.36000"]


# ---------------------------------------------------------------------------
# Shares of the typical case
# ---------------------------------------------------------------------------

def test_typical_shares(tmp_path):
    folder = copy_case(tmp_path)
    completed = run_post(folder)
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)
    assert list(result) == POST_FIGURES

    resistor = weighted_white(CASE.BODY_WHITE) + weighted_white(
        CASE.HEAD_WHITE)
    flicker = weighted_flicker(CASE.LOAD_FLICKER)
    load = flicker + weighted_white(CASE.LOAD_WHITE)

    rows = read_shares(folder)
    assert [row[0] for row in rows] == ["xch.xlane.xcsc.xm1",
                                        "xch.xlane.xcsc.xrg", *SILENT]
    assert all(row[1] == 0.0 for row in rows[2:])
    (_, load_e, flicker_e, load_fraction), \
        (_, resistor_e, resistor_flicker_e, resistor_fraction) = rows[:2]
    assert load_e == pytest.approx(electrons(load), rel=2e-3)
    assert flicker_e == pytest.approx(electrons(flicker), rel=1e-3)
    assert resistor_e == pytest.approx(electrons(resistor), rel=1e-3)
    assert resistor_flicker_e == 0.0
    assert result["noise_top_share_e"] == pytest.approx(load_e, rel=1e-5)

    total = result["enc_weighted_e"]
    assert total == pytest.approx(electrons(load + resistor), rel=2e-3)
    assert load_fraction == pytest.approx(load / (load + resistor), abs=2e-3)
    assert resistor_fraction == pytest.approx(resistor / (load + resistor),
                                              abs=2e-3)


@pytest.mark.parametrize("big, small", [("xch.xa", "xch.xb"),
                                        ("xch.xb", "xch.xa")])
@pytest.mark.parametrize("big_first", [True, False])
def test_largest_first(tmp_path, big, small, big_first):
    f = CASE.frequencies()
    white = np.ones_like(f)
    big_columns = CASE.resistor(f"onoise_r.{big}", 2e-7 * white,
                                1e-7 * white)
    small_columns = CASE.resistor(f"onoise_r.{small}", 1.5e-7 * white,
                                  0.5e-7 * white)
    devices = {}
    for columns in ((big_columns, small_columns) if big_first
                    else (small_columns, big_columns)):
        devices.update(columns)
    folder = tmp_path / "run"
    folder.mkdir()
    CASE.write_case(folder, devices)

    completed = run_post(folder)
    assert completed.returncode == 0, completed.stderr
    rows = read_shares(folder)
    assert [row[0] for row in rows[:2]] == [big, small]
    big_e = electrons(weighted_white(2e-7) + weighted_white(1e-7))
    assert rows[0][1] == pytest.approx(big_e, rel=1e-3)
    assert figures(completed.stdout)["noise_top_share_e"] == \
        pytest.approx(big_e, rel=1e-3)


# ---------------------------------------------------------------------------
# Sum of the shares
# ---------------------------------------------------------------------------

def scale_psd(folder, factor):
    path = folder / "noise_psd.txt"
    lines = path.read_text().splitlines()
    rows = [lines[0]]
    for line in lines[1:]:
        frequency, density = (float(field) for field in line.split())
        rows.append(f" {frequency: .10e}  {density * factor: .10e}")
    path.write_text("\n".join(rows) + "\n")


def test_total_within_tolerance_passes(tmp_path):
    folder = copy_case(tmp_path)
    scale_psd(folder, 1.01)
    completed = run_post(folder)
    assert completed.returncode == 0, completed.stderr


@pytest.mark.parametrize("factor", [1.1, 0.9, math.sqrt(2)])
def test_total_that_does_not_add_up_fails(tmp_path, factor):
    folder = copy_case(tmp_path)
    scale_psd(folder, factor)
    completed = run_post(folder)
    assert_refused(completed, folder)
    assert "add to" in completed.stderr


@pytest.mark.parametrize("share_power, accepted", [(0.98, True),
                                                   (1.02, True),
                                                   (0.95, False),
                                                   (1.05, False)])
def test_check_sum_tolerance(share_power, accepted):
    shares = [Share("xa", math.sqrt(0.7 * share_power), 0.0),
              Share("xb", math.sqrt(0.3 * share_power), 0.0)]
    if accepted:
        assert check_sum(shares, 1.0) == pytest.approx(share_power - 1)
    else:
        with pytest.raises(ValueError, match="add to"):
            check_sum(shares, 1.0)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def without_devices(text):
    lines = text.splitlines()
    names = lines[0].split()
    keep = [index for index, name in enumerate(names)
            if not name.startswith("onoise") or name == "onoise_spectrum"]
    rows = [" ".join(line.split()[index] for index in keep)
            for line in lines]
    return "\n".join(rows) + "\n"


def drop_column(column):
    def change(text):
        lines = text.splitlines()
        index = lines[0].split().index(column)
        rows = []
        for line in lines:
            fields = line.split()
            del fields[index]
            rows.append(" ".join(fields))
        return "\n".join(rows) + "\n"
    return change


def rename_column(old, new):
    def change(text):
        lines = text.splitlines()
        names = [new if name == old else name for name in lines[0].split()]
        return "\n".join([" ".join(names)] + lines[1:]) + "\n"
    return change


def second_frequency_shifted(text):
    lines = text.splitlines()
    fields = lines[5].split()
    fields[1] = f"{float(fields[1]) * 1.01:.10e}"
    lines[5] = " ".join(fields)
    return "\n".join(lines) + "\n"


def insert_line(number, line):
    def change(text):
        lines = text.splitlines()
        lines.insert(number, line)
        return "\n".join(lines) + "\n"
    return change


MOSFET = CASE.MOSFET

DEVICE_FAULTS = {
    "missing file":        None,
    "no device columns":   without_devices,
    "empty file":          lambda text: "",
    "unequal frequencies": second_frequency_shifted,
    "no flicker source":   drop_column(f"{MOSFET}.1overf"),
    "sources do not add":  drop_column(f"{MOSFET}.id"),
    "no frequency":        rename_column("frequency", "freq"),
    "text in a row":       insert_line(9, "Warning: singular matrix: "
                                          "check node xch.xcds.sum"),
}


@pytest.mark.parametrize("fault", list(DEVICE_FAULTS))
def test_device_faults_fail(tmp_path, fault):
    folder = copy_case(tmp_path)
    path = folder / "noise_devices.txt"
    change = DEVICE_FAULTS[fault]
    if change is None:
        path.unlink()
    else:
        path.write_text(change(path.read_text()))
    assert_refused(run_post(folder), folder)


def test_garbled_case_fails(tmp_path):
    folder = copy_case(tmp_path, "shares_garbled")
    completed = run_post(folder)
    assert_refused(completed, folder)
    assert "fields" in completed.stderr


def test_failed_run_leaves_no_stale_table(tmp_path):
    folder = copy_case(tmp_path)
    assert run_post(folder).returncode == 0
    (folder / "noise_devices.txt").unlink()
    assert_refused(run_post(folder), folder)


def test_cases_match_their_generator(tmp_path):
    assert_cases_match_generator("make_noise_shares_cases.py",
                                 ("shares_typical", "shares_garbled"),
                                 tmp_path)
