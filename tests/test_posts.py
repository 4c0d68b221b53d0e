# ---------------------------------------------------------------------------
# test_posts.py  Tests of the readers and the post scripts
# ---------------------------------------------------------------------------

import math
import shutil

import pytest

from tools.cds_noise import BOLTZMANN, CHARGE, ZERO_C
from tools.readers import InputError, read_values, read_wrdata

from post_helpers import (CASES, assert_cases_match_generator, assert_failed,
                          figures, load_case_generator, run_post,
                          run_post_without_folder)

# Copied from the layout of an ngspice 45 wrdata file of a .noise run
NGSPICE_NOISE = (
    " frequency       onoise_spectrum\n"
    " 1.00000000e+00  4.07137153e-09 \n"
    " 1.58489319e+00  4.07137153e-09 \n"
    " 2.51188643e+00  4.07137153e-09 \n"
)
# and of an .ac run, where a complex vector takes two columns of one name
NGSPICE_AC = (
    " frequency       v(out)          v(out)         \n"
    " 1.00000000e+00  1.00000000e+00 -6.28318531e-06 \n"
)


def load_generator():
    return vars(load_case_generator("make_noise_ramp_cases"))


# ---------------------------------------------------------------------------
# wrdata reader
# ---------------------------------------------------------------------------

def test_wrdata_reads_ngspice_layout(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(NGSPICE_NOISE)
    columns = read_wrdata(path)
    assert list(columns) == ["frequency", "onoise_spectrum"]
    assert columns["frequency"][1] == pytest.approx(1.58489319)
    assert columns["onoise_spectrum"][2] == pytest.approx(4.07137153e-09)


def test_wrdata_selects_named_columns(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" time v_node v_out\n 0 1.0 1.2\n 1e-9 0.9 1.1\n")
    columns = read_wrdata(path, ("time", "v_out"))
    assert list(columns) == ["time", "v_out"]
    assert columns["v_out"].tolist() == [1.2, 1.1]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" frequency onoise_spectrum\n", "no data"),
    (NGSPICE_AC, "repeated"),
    (" 1.0 2.0\n 2.0 3.0\n", "wr_vecnames"),
    (NGSPICE_NOISE + " 3.98e+00\n", "fields"),
    (NGSPICE_NOISE + " 3.98e+00 4.0e-09 5.0e-09\n", "fields"),
    (NGSPICE_NOISE + " 3.98e+00 nan\n", "non-finite"),
    (NGSPICE_NOISE + " 3.98e+00 -inf\n", "non-finite"),
    (NGSPICE_NOISE + " Warning: trouble\n", "not a number"),
    (NGSPICE_NOISE + "\n 3.98e+00  4.0e-09\n", "blank line"),
])
def test_wrdata_rejects(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(InputError, match=message):
        read_wrdata(path)


def test_wrdata_rejects_missing_file_and_column(tmp_path):
    with pytest.raises(InputError, match="not found"):
        read_wrdata(tmp_path / "absent.txt")
    path = tmp_path / "noise.txt"
    path.write_text(NGSPICE_NOISE)
    with pytest.raises(InputError, match="missing column inoise_spectrum"):
        read_wrdata(path, ("frequency", "inoise_spectrum"))


# ---------------------------------------------------------------------------
# name = value reader
# ---------------------------------------------------------------------------

def test_values_read(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# ramp\nphotocurrent_a = 1e-9\n\n  temp_c=-40\n"
                    "cds_t_s = 2.0E-05\n")
    assert read_values(path, ("temp_c",)) == {
        "photocurrent_a": 1e-9, "temp_c": -40.0, "cds_t_s": 20e-6}


@pytest.mark.parametrize("text, message", [
    ("", "no values"),
    ("photocurrent_a = 1e-9\nphotocurrent_a = 2e-9\n", "duplicate"),
    ("photocurrent_a = 1n\n", "not a number"),
    ("photocurrent_a = nan\n", "non-finite"),
    ("photocurrent_a 1e-9\n", "garbled"),
    ("photocurrent_a = 1e-9 A\n", "garbled"),
    ("photocurrent_a = \n", "garbled"),
    ("temp_c = 27\n", "missing photocurrent_a"),
])
def test_values_reject(tmp_path, text, message):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(InputError, match=message):
        read_values(path, ("photocurrent_a",))


def test_values_reject_missing_file(tmp_path):
    with pytest.raises(InputError, match="not found"):
        read_values(tmp_path / "absent.txt")


# ---------------------------------------------------------------------------
# noise_post
# ---------------------------------------------------------------------------

LANE_DEVICES = {
    "": ("onoise.m.xch.xlane.xcsc.xm1.msky130_fd_pr__pfet_01v8_lvt",
         "onoise.m.xch.xlane.xcds.x5.msky130_fd_pr__nfet_01v8",
         "onoise_d.xdleak.dsky130_fd_pr__diode_pw2nd_05v5_nvt"),
    "_sf": ("onoise.m.xsf.xlane.xsf.xmf.msky130_fd_pr__nfet_03v3_nvt",
            "onoise.m.xsf.xlane.xcds.x5.msky130_fd_pr__nfet_01v8",
            "onoise_d.xdleak_sf.dsky130_fd_pr__diode_pw2nd_05v5_nvt"),
}


def add_devices(folder):
    # Each lane's input device carries its whole output spectrum, and its
    # OTA device and detector are silent
    for suffix, (device, ota, detector) in LANE_DEVICES.items():
        spectrum = read_wrdata(folder / f"noise_psd{suffix}.txt")
        onoise = spectrum["onoise_spectrum"]
        silent = 0.0 * onoise
        names = ["frequency", "frequency", device, f"{device}.1overf",
                 f"{device}.id", ota, f"{ota}.1overf", f"{ota}.id",
                 detector, f"{detector}_id", "onoise_spectrum"]
        columns = [spectrum["frequency"], spectrum["frequency"], onoise,
                   silent, onoise, silent, silent, silent, silent, silent,
                   onoise]
        lines = [" " + " ".join(names)]
        lines += [" " + " ".join(f"{value:.10e}" for value in row)
                  for row in zip(*columns)]
        (folder / f"noise_devices{suffix}.txt").write_text(
            "\n".join(lines) + "\n")


def weighted_pole(white, pole, interval):
    """Weighted power of a white density behind one pole, 1 Hz to 10 MHz."""
    return (math.pi * pole * white
            * (1 - math.exp(-2 * math.pi * pole * interval))
            - 2 * white * pole ** 2 / 10e6)


def typical_noise_figures(tmp_path):
    """Figures of the noise post on the typical case, devices added."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "noise_typical", folder)
    add_devices(folder)
    completed = run_post("noise_post", folder)
    assert completed.returncode == 0, completed.stderr
    return figures(completed.stdout)


def test_noise_post_typical_case(tmp_path):
    case = load_generator()
    result = typical_noise_figures(tmp_path)
    assert list(result)[:8] == ["enc_e", "enc_weighted_e", "enc_ktc_e",
                                "cnode_ff", "csc_gain_ramp", "cds_gain_ramp",
                                "conversion_uv_per_e", "noise_top_share_e"]

    cnode = case["CNODE"]
    csc_gain = case["CSC_GAIN"]
    conversion = csc_gain * case["CDS_GAIN"] / cnode
    interval = case["CDS_T"]
    power = weighted_pole(case["WHITE_PSD"], case["POLE"], interval)
    weighted = math.sqrt(power) / conversion / CHARGE
    ktc = (math.sqrt(BOLTZMANN * (case["TEMP_C"] + ZERO_C) / case["C_CDS"])
           / csc_gain * cnode / CHARGE)

    assert result["cnode_ff"] == pytest.approx(950.0, rel=1e-5)
    assert result["csc_gain_ramp"] == pytest.approx(40.0, rel=1e-5)
    assert result["cds_gain_ramp"] == pytest.approx(2.0, rel=1e-5)
    assert result["conversion_uv_per_e"] == pytest.approx(
        conversion * CHARGE * 1e6, rel=1e-5)
    assert result["enc_weighted_e"] == pytest.approx(weighted, rel=1e-4)
    assert result["enc_ktc_e"] == pytest.approx(ktc, rel=1e-5)
    assert result["enc_e"] == pytest.approx(math.hypot(weighted, ktc),
                                            rel=1e-4)
    assert result["noise_top_share_e"] == pytest.approx(weighted, rel=1e-4)
    assert result["column_uv_per_e"] == pytest.approx(
        conversion * case["BUF_GAIN"] * CHARGE * 1e6, rel=1e-5)
    assert result["input_share_e"] == pytest.approx(weighted, rel=1e-4)
    assert result["ota_share_e"] == 0.0
    assert result["leakage_share_e"] == 0.0
    assert result["channel_noise_e"] == pytest.approx(result["enc_e"])
    assert result["dynamic_range"] == pytest.approx(
        case["FULL_SCALE_E"] / result["enc_e"], rel=1e-6)


def test_noise_post_source_follower_lane(tmp_path):
    case = load_generator()
    result = typical_noise_figures(tmp_path)

    cnode, gain = case["SF_CNODE"], case["SF_GAIN"]
    conversion = gain * case["CDS_GAIN"] / cnode
    power = weighted_pole(case["SF_WHITE_PSD"], case["SF_POLE"],
                          case["CDS_T"])
    weighted = math.sqrt(power) / conversion / CHARGE
    ktc = (math.sqrt(BOLTZMANN * (case["TEMP_C"] + ZERO_C) / case["C_CDS"])
           / gain * cnode / CHARGE)
    assert result["sf_cnode_ff"] == pytest.approx(550.0, rel=1e-5)
    assert result["sf_gain_ramp"] == pytest.approx(0.7, rel=1e-5)
    assert result["sf_cds_gain_ramp"] == pytest.approx(2.0, rel=1e-5)
    assert result["sf_conversion_uv_per_e"] == pytest.approx(
        conversion * CHARGE * 1e6, rel=1e-5)
    assert result["sf_column_uv_per_e"] == pytest.approx(
        conversion * case["BUF_GAIN"] * CHARGE * 1e6, rel=1e-5)
    assert result["sf_enc_weighted_e"] == pytest.approx(weighted, rel=1e-4)
    assert result["sf_enc_ktc_e"] == pytest.approx(ktc, rel=1e-5)
    assert result["sf_enc_e"] == pytest.approx(math.hypot(weighted, ktc),
                                               rel=1e-4)
    assert result["sf_input_share_e"] == pytest.approx(weighted, rel=1e-4)
    assert result["noise_saving"] == pytest.approx(
        result["sf_enc_e"] / result["enc_e"], rel=2e-5)
    assert result["noise_saving"] > 1.0


def test_noise_post_garbled_case():
    assert_failed(run_post("noise_post", CASES / "noise_garbled"))


def rewrite(path, change):
    path.write_text(change(path.read_text()))


def replace_line(number, text):
    def change(content):
        lines = content.splitlines(keepends=True)
        lines[number] = text
        return "".join(lines)
    return change


NOISE_FAULTS = {
    "missing psd":       ("noise_psd.txt", None),
    "missing sf psd":    ("noise_psd_sf.txt", None),
    "missing sf ramp":   ("noise_ramp_sf.txt", None),
    "missing sf double ramp": ("noise_ramp_double_sf.txt", None),
    "missing deck":      ("run.sp", None),
    "deck without cds":  ("run.sp",
                          lambda text: text.replace("cuna_cds", "cuna_cds2")),
    "missing sf column": ("noise_ramp_sf.txt",
                          lambda text: text.replace("v_sf", "v_csc", 1)),
    "missing col column": ("noise_ramp.txt",
                           lambda text: text.replace("v_col", "v_cds", 1)),
    "sf lane with csc signs": ("noise_ramp_sf.txt",
                               lambda text: text.replace("v_out", "v_tmp", 1)
                                                .replace("v_node", "v_out", 1)
                                                .replace("v_tmp", "v_node", 1)),
    "garbled sf psd":    ("noise_psd_sf.txt",
                          replace_line(40, " 2.5e+00 4e-4 1e-4\n")),
    "missing ramp":      ("noise_ramp.txt", None),
    "missing double ramp": ("noise_ramp_double.txt", None),
    "ramps swapped":     ("noise_params.txt",
                          lambda text: text.replace("photocurrent_double_a = 1e-09",
                                                    "photocurrent_double_a = 2.5e-10")),
    "missing params":    ("noise_params.txt", None),
    "empty psd":         ("noise_psd.txt", lambda text: ""),
    "missing column":    ("noise_ramp.txt",
                          lambda text: text.replace("v_csc", "v_cs2", 1)),
    "nan in psd":        ("noise_psd.txt",
                          replace_line(40, " 2.5e+00 nan\n")),
    "text in ramp":      ("noise_ramp.txt",
                          replace_line(700, "Note: timestep too small\n")),
    "missing parameter": ("noise_params.txt",
                          lambda text: text.replace("c_cds_f", "# c_cds_f")),
    "missing full scale": ("noise_params.txt",
                           lambda text: text.replace("full_scale_e", "# full_scale_e")),
    "negative full scale": ("noise_params.txt",
                            lambda text: text.replace("full_scale_e = 36000",
                                                      "full_scale_e = -36000")),
    "garbled parameter": ("noise_params.txt",
                          lambda text: text.replace("temp_c = 85",
                                                    "temp_c = 85C")),
    "narrow band":       ("noise_params.txt",
                          lambda text: text.replace("f2_hz = 10000000",
                                                    "f2_hz = 20000000")),
    "swapped columns":   ("noise_ramp.txt",
                          lambda text: text.replace("v_node", "v_temp", 1)
                                           .replace("v_csc", "v_node", 1)
                                           .replace("v_temp", "v_csc", 1)),
    "flat node":         ("noise_params.txt",
                          lambda text: text.replace("ramp_t0_s = 6e-06",
                                                    "ramp_t0_s = 1e-06")
                                           .replace("ramp_t1_s = 2.6e-05",
                                                    "ramp_t1_s = 5e-06")),
}


@pytest.mark.parametrize("fault", list(NOISE_FAULTS))
def test_noise_post_rejects(tmp_path, fault):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "noise_typical", folder)
    add_devices(folder)
    name, change = NOISE_FAULTS[fault]
    if change is None:
        (folder / name).unlink()
    else:
        rewrite(folder / name, change)
    assert_failed(run_post("noise_post", folder))


def test_noise_post_without_signoff_dir():
    assert_failed(run_post_without_folder("noise_post"))

# ---------------------------------------------------------------------------
# ramp_post
# ---------------------------------------------------------------------------

def test_ramp_post_typical_case():
    case = load_generator()
    completed = run_post("ramp_post", CASES / "ramp_typical")
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)
    assert list(result) == ["swing_v", "inl_pct", "cnode_ff", "range_e"]
    assert result["swing_v"] == pytest.approx(case["expected_ramp_swing"](),
                                              rel=1e-3)
    assert result["inl_pct"] <= 1.0
    assert result["inl_pct"] == pytest.approx(1.0, rel=2e-3)
    assert result["cnode_ff"] == pytest.approx(950.0, rel=1e-5)
    assert result["range_e"] == pytest.approx(case["expected_ramp_range_e"](),
                                              rel=2e-3)


def test_ramp_post_garbled_case():
    assert_failed(run_post("ramp_post", CASES / "ramp_garbled"))


RAMP_FAULTS = {
    "missing ramp":      ("ramp.txt", None),
    "missing params":    ("ramp_params.txt", None),
    "empty ramp":        ("ramp.txt", lambda text: ""),
    "missing column":    ("ramp.txt",
                          lambda text: text.replace("v_col", "v_out", 1)),
    "nan in ramp":       ("ramp.txt",
                          replace_line(1500, " 1.4990e-05 nan 0.99\n")),
    "text in ramp":      ("ramp.txt",
                          replace_line(1500, "doAnalyses: TRAN: aborted\n")),
    "missing parameter": ("ramp_params.txt",
                          lambda text: text.replace("photocurrent_a = 5e-10",
                                                    "")),
    "missing dark current": ("ramp_params.txt",
                             lambda text: text.replace("dark_current_a", "dark_a")),
    "duplicate parameter": ("ramp_params.txt",
                            lambda text: text + "ramp_t0_s = 5e-06\n"),
    "start after end":   ("ramp_params.txt",
                          lambda text: text.replace("ramp_t0_s = 4e-06",
                                                    "ramp_t0_s = 3.1e-05")),
}


@pytest.mark.parametrize("fault", list(RAMP_FAULTS))
def test_ramp_post_rejects(tmp_path, fault):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "ramp_typical", folder)
    name, change = RAMP_FAULTS[fault]
    if change is None:
        (folder / name).unlink()
    else:
        rewrite(folder / name, change)
    assert_failed(run_post("ramp_post", folder))


def test_cases_match_their_generator(tmp_path):
    assert_cases_match_generator("make_noise_ramp_cases.py",
                                 ("noise_typical", "noise_garbled",
                                  "ramp_typical", "ramp_garbled"), tmp_path)
