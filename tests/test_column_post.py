# ---------------------------------------------------------------------------
# test_column_post.py  Tests of the column order and crosstalk figures
# ---------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from tools.column_post import (CHANNELS, crosstalk_pct, full_scale,
                               order_errors, read_channels)

from post_helpers import (CASES, assert_cases_match_generator, assert_failed,
                          change_row, drop_row, figures, load_case_generator,
                          rewrite, run_post, run_post_without_folder)

CASE_FOLDERS = ("column_in_order", "column_crosstalk_negative",
                "column_swapped", "column_adjacent_swap",
                "column_repeated_slot", "column_out_of_range",
                "column_missing_slot", "column_slot_beyond",
                "column_garbled")


def load_generator():
    return vars(load_case_generator("make_column_cases"))


def run_case(name):
    completed = run_post("column_post", CASES / name)
    assert completed.returncode == 0, completed.stderr
    return figures(completed.stdout)


# ---------------------------------------------------------------------------
# Figures on synthetic reads
# ---------------------------------------------------------------------------

def flat_column(scale=0.6, dark_level=1.0):
    dark = np.full(CHANNELS, dark_level)
    pattern = dark - scale
    ramp = dark - scale * (np.arange(CHANNELS) + 1) / CHANNELS
    return dark, pattern, ramp


def test_full_scale_leaves_out_the_dark_channel():
    dark, pattern, _ = flat_column()
    pattern[3] = dark[3]
    pattern[4] = dark[4] - 0.9
    expected = (30 * 0.6 + 0.9) / 31
    assert full_scale(dark, pattern, 3) == pytest.approx(expected, rel=1e-12)


def test_full_scale_rejects_a_column_that_rises():
    dark, pattern, _ = flat_column(scale=-0.6)
    with pytest.raises(ValueError, match="do not fall"):
        full_scale(dark, pattern, 0)


@pytest.mark.parametrize("shift", [+3e-3, -3e-3])
def test_crosstalk_either_sign(shift):
    dark, pattern, _ = flat_column()
    pattern[13] = dark[13] + shift
    assert crosstalk_pct(dark, pattern, 13, 0.6) == pytest.approx(0.5,
                                                                  rel=1e-9)


def test_crosstalk_reads_the_dark_channel_only():
    dark, pattern, _ = flat_column()
    pattern[13] = dark[13] - 6e-3
    pattern[12] = dark[12] + 0.3
    assert crosstalk_pct(dark, pattern, 13, 0.6) == pytest.approx(1.0,
                                                                  rel=1e-9)
    assert crosstalk_pct(dark, pattern, 12, 0.6) == pytest.approx(50.0,
                                                                  rel=1e-9)


def test_in_order_reads_have_no_errors():
    dark, _, ramp = flat_column()
    assert read_channels(dark, ramp, 0.6, 1 / 32).tolist() == \
        list(range(CHANNELS))
    assert order_errors(dark, ramp, 0.6, 1 / 32) == 0


@pytest.mark.parametrize("first, second", [(2, 29), (29, 2), (15, 16)])
def test_two_swapped_slots_give_two(first, second):
    dark, _, ramp = flat_column()
    ramp[[first, second]] = ramp[[second, first]]
    channels = read_channels(dark, ramp, 0.6, 1 / 32)
    assert channels[first] == second and channels[second] == first
    assert order_errors(dark, ramp, 0.6, 1 / 32) == 2


@pytest.mark.parametrize("offset, channel", [(+0.4, 9), (-0.4, 9),
                                             (+0.6, 10), (-0.6, 8)])
def test_read_belongs_to_nearest_level(offset, channel):
    dark, _, ramp = flat_column()
    step = 0.6 / 32
    ramp[9] -= offset * step
    assert read_channels(dark, ramp, 0.6, 1 / 32)[9] == channel
    assert order_errors(dark, ramp, 0.6, 1 / 32) == int(channel != 9)


@pytest.mark.parametrize("slot, fall_steps", [(0, 0.0), (0, 0.45),
                                              (31, 32.6), (31, -3.0)])
def test_read_outside_the_levels_counts(slot, fall_steps):
    dark, _, ramp = flat_column()
    ramp[slot] = dark[slot] - fall_steps * 0.6 / 32
    assert read_channels(dark, ramp, 0.6, 1 / 32)[slot] == -1
    assert order_errors(dark, ramp, 0.6, 1 / 32) == 1


def test_levels_scale_with_full_scale():
    # A full scale off by a factor of two moves every level
    dark, _, ramp = flat_column()
    assert order_errors(dark, ramp, 1.2, 1 / 32) > CHANNELS // 2
    assert order_errors(dark, ramp, 0.3, 1 / 32) > CHANNELS // 2


# ---------------------------------------------------------------------------
# column_post on the generated cases
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["column_in_order",
                                  "column_crosstalk_negative"])
def test_post_in_order_case(name):
    case = load_generator()
    result = run_case(name)
    assert list(result) == ["order_errors", "crosstalk_pct", "full_scale_v",
                            "dark_spread_v"]
    assert result["order_errors"] == 0
    assert result["crosstalk_pct"] == pytest.approx(
        case["expected_crosstalk_pct"](), rel=1e-6)
    assert result["crosstalk_pct"] == pytest.approx(0.5, rel=1e-6)
    assert result["full_scale_v"] == pytest.approx(case["FULL_SCALE"],
                                                   rel=1e-6)
    dark = case["dark_levels"]()
    assert result["dark_spread_v"] == pytest.approx(dark.max() - dark.min(),
                                                    rel=1e-6)


@pytest.mark.parametrize("name, errors", [
    ("column_swapped", 2),
    ("column_adjacent_swap", 2),
    ("column_repeated_slot", 1),
    ("column_out_of_range", 2),
])
def test_post_counts_order_errors(name, errors):
    result = run_case(name)
    assert result["order_errors"] == errors
    assert result["crosstalk_pct"] == pytest.approx(0.5, rel=1e-6)


# ---------------------------------------------------------------------------
# column_post on broken inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["column_missing_slot",
                                  "column_slot_beyond", "column_garbled"])
def test_post_rejects_broken_cases(name):
    assert_failed(run_post("column_post", CASES / name))


READS  = "column_reads.txt"
PARAMS = "column_params.txt"


def swap_rows(first, second):
    def change(text):
        lines = text.splitlines(keepends=True)
        lines[first], lines[second] = lines[second], lines[first]
        return "".join(lines)
    return change


# Line 0 of the reads holds the names, so slot k is on line k + 1
COLUMN_FAULTS = {
    "missing reads":         (READS, None),
    "missing params":        (PARAMS, None),
    "empty reads":           (READS, lambda text: ""),
    "header only":           (READS, lambda text: text.splitlines()[0] + "\n"),
    "missing column":        (READS, rewrite("pattern", "patterm")),
    "nan read":              (READS, change_row(8, lambda f: f[:3] + ["nan"])),
    "short row":             (READS, change_row(20, lambda f: f[:3])),
    "text in table":         (READS, change_row(9, lambda f: ["Error:"] + f)),
    "rows out of order":     (READS, swap_rows(5, 6)),
    "first slot missing":    (READS, drop_row(1)),
    "duplicate slot":        (READS, change_row(4, lambda f: ["2"] + f[1:])),
    "fractional slot":       (READS, change_row(4, lambda f: ["3.5"] + f[1:])),
    "missing dark channel":  (PARAMS, rewrite("dark_channel", "# dark")),
    "missing ramp step":     (PARAMS, rewrite("ramp_step", "# ramp")),
    "dark channel between":  (PARAMS, rewrite("= 13", "= 13.5")),
    "dark channel beyond":   (PARAMS, rewrite("= 13", "= 32")),
    "negative dark channel": (PARAMS, rewrite("= 13", "= -1")),
    "zero ramp step":        (PARAMS, rewrite("3.125000e-02", "0")),
    "ramp past full scale":  (PARAMS, rewrite("3.125000e-02", "0.05")),
    "garbled param":         (PARAMS, rewrite("= 13", "= 13 channel")),
}


@pytest.mark.parametrize("fault", list(COLUMN_FAULTS))
def test_post_rejects(tmp_path, fault):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "column_in_order", folder)
    name, change = COLUMN_FAULTS[fault]
    path = folder / name
    if change is None:
        path.unlink()
    else:
        path.write_text(change(path.read_text()))
    assert_failed(run_post("column_post", folder))


def test_post_rejects_a_pattern_without_light(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "column_in_order", folder)
    lines = (folder / "column_reads.txt").read_text().splitlines()
    rows = [lines[0]]
    for line in lines[1:]:
        slot, dark, _, ramp = line.split()
        rows.append(f" {slot} {dark} {dark} {ramp}")
    (folder / "column_reads.txt").write_text("\n".join(rows) + "\n")
    assert_failed(run_post("column_post", folder))


def test_post_without_signoff_dir():
    assert_failed(run_post_without_folder("column_post"))

def test_cases_match_their_generator(tmp_path):
    assert_cases_match_generator("make_column_cases.py", CASE_FOLDERS,
                                 tmp_path)
