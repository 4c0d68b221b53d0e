# ---------------------------------------------------------------------------
# test_dip_post.py  Tests of the supply dip recovery figures
# ---------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from tools.dip_post import (bad_frames, begins_after_vdd, first_frame_mv,
                            frame_errors_mv, read_frames, recovery_errors_mv)
from tools.readers import InputError, read_wrdata

from post_helpers import (CASES, assert_cases_match_generator, assert_failed,
                          change_row, drop_row, figures, load_case_generator,
                          rewrite, run_post, run_post_without_folder)

CASE_FOLDERS = ("dip_recovers", "dip_late_worst", "dip_startup_below",
                "dip_at_tolerance", "dip_above_tolerance",
                "dip_back_at_frame_end", "dip_back_after_frame_end",
                "dip_back_in_frame_one", "dip_back_too_late", "dip_garbled")
FIGURES = ["bad_frames", "frames_after", "first_error_mv", "later_error_mv",
           "first_frame_mv"]

READS  = "dip_reads.txt"
PARAMS = "dip_params.txt"


def load_generator():
    return vars(load_case_generator("make_dip_cases"))


def run_case(folder):
    completed = run_post("dip_post", folder)
    assert completed.returncode == 0, completed.stderr
    return figures(completed.stdout)


def copy_case(tmp_path, name="dip_recovers"):
    folder = tmp_path / "run"
    shutil.copytree(CASES / name, folder)
    return folder


def rewrite_back(folder, value):
    path = folder / PARAMS
    text = path.read_text()
    assert "vdd_back_s = 1.58500000e-04" in text
    path.write_text(text.replace("1.58500000e-04", value))


# ---------------------------------------------------------------------------
# Frames after the dip
# ---------------------------------------------------------------------------

ENDS = np.array([10.0, 20.0, 30.0, 40.0, 50.0, 60.0])


@pytest.mark.parametrize("vdd_back, first", [
    (15.0, 2), (19.999, 2), (20.0, 2), (20.001, 3),
    (40.0, 4), (40.5, 5), (50.0, 5), (60.0, None),
])
def test_frame_begins_when_the_one_before_ends(vdd_back, first):
    after = begins_after_vdd(ENDS, vdd_back)
    expected = np.zeros(len(ENDS), dtype=bool)
    if first is not None:
        expected[first:] = True
    assert after.tolist() == expected.tolist()


def test_frame_one_never_begins_after_vdd():
    assert begins_after_vdd(ENDS, -1.0).tolist() == [False] + [True] * 5


# ---------------------------------------------------------------------------
# Bad frames
# ---------------------------------------------------------------------------

def test_bad_frames_only_after_vdd():
    reference = np.full(6, 0.61)
    dip = reference + np.array([0.0, -0.08, 0.002, 0.0, -0.002, 0.0])
    after = np.array([False, False, True, True, True, True])
    assert bad_frames(dip, reference, after, 1e-3) == 2
    assert bad_frames(dip, reference, np.ones(6, dtype=bool), 1e-3) == 3
    assert bad_frames(dip, reference, after, 2.5e-3) == 0


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("excess, bad", [(0.0, 0), (1e-8, 1), (1e-10, 1),
                                         (-1e-8, 0)])
def test_bad_frame_is_beyond_the_tolerance(sign, excess, bad):
    # Binary fractions, so the difference is exactly the tolerance
    tolerance = 2.0 ** -10
    reference = np.array([0.5, 0.5, 0.5])
    dip = reference + sign * np.array([0.0, 0.0, tolerance + excess])
    after = np.array([False, True, True])
    assert bad_frames(dip, reference, after, tolerance) == bad


@pytest.mark.parametrize("reference, dip", [
    ("6.10000000e-01", "6.11000000e-01"),
    ("6.10000000e-01", "6.09000000e-01"),
    ("1.05000000e+00", "1.05100000e+00"),
    ("1.05000000e+00", "1.04900000e+00"),
])
def test_printed_levels_at_the_tolerance(reference, dip):
    reference = np.full(2, float(reference))
    dip = np.full(2, float(dip))
    after = np.array([False, True])
    assert bad_frames(dip, reference, after, 1e-3) == 0

    # One step of the printed levels further out
    further = dip + np.sign(dip - reference) * 1e-8
    assert bad_frames(further, reference, after, 1e-3) == 1


def test_rounding_of_a_printed_difference():
    # 0.611 - 0.61 is above 1e-3 in floating point, which the count must absorb
    assert abs(float("6.11000000e-01") - float("6.10000000e-01")) > 1e-3


# ---------------------------------------------------------------------------
# Errors of the frames after the dip
# ---------------------------------------------------------------------------

def test_frame_errors_are_in_millivolts_either_sign():
    errors = frame_errors_mv([1.0525, 0.6075], [1.05, 0.61])
    assert errors == pytest.approx([2.5, 2.5], rel=1e-9)


@pytest.mark.parametrize("later_mv, worst", [
    ((0.7, 0.2, 0.1), 0.7),
    ((0.1, 0.2, 0.7), 0.7),
    ((-0.7, 0.2, 0.1), 0.7),
    ((0.1, 0.2, -0.7), 0.7),
    ((0.3, -0.5), 0.5),
    ((-0.5, 0.3), 0.5),
])
def test_later_error_is_the_worst_after_the_first(later_mv, worst):
    errors_mv = np.array((-60.0, 0.4) + later_mv)
    reference = np.full(len(errors_mv), 1.05)
    dip = reference + errors_mv * 1e-3
    after = np.arange(len(errors_mv)) >= 1
    first, later = recovery_errors_mv(dip, reference, after)
    assert first == pytest.approx(0.4, rel=1e-6)
    assert later == pytest.approx(worst, rel=1e-6)


@pytest.mark.parametrize("first_mv", [+2.0, -2.0, 0.05])
def test_first_error_is_the_first_frame_after_vdd(first_mv):
    errors_mv = np.array([0.0, -60.0, -20.0, first_mv, 0.3, -0.1])
    reference = np.full(6, 0.61)
    dip = reference + errors_mv * 1e-3
    after = begins_after_vdd(ENDS, 30.0)
    first, later = recovery_errors_mv(dip, reference, after)
    assert first == pytest.approx(abs(first_mv), rel=1e-6)
    assert later == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("count", [0, 1])
def test_recovery_needs_two_frames(count):
    after = np.zeros(6, dtype=bool)
    after[6 - count:] = True
    with pytest.raises(ValueError, match=f"{count} of 6 frames"):
        recovery_errors_mv(np.ones(6), np.ones(6), after)


# ---------------------------------------------------------------------------
# First frame after start-up
# ---------------------------------------------------------------------------

DARK = np.array([1, 0, 1, 0, 1, 0, 1, 0, 1, 0])


@pytest.mark.parametrize("first_offset_mv", [+0.25, -0.25])
def test_first_frame_against_the_fourth_dark_frame(first_offset_mv):
    # Every dark frame holds a different level, so a wrong pick shows
    reference = np.array([1.05, 0.61, 1.0503, 0.6101, 1.0502, 0.6102,
                          1.05, 0.6103, 1.0504, 0.6104])
    reference[0] = reference[6] + first_offset_mv * 1e-3
    assert first_frame_mv(DARK, reference) == pytest.approx(0.25, rel=1e-6)


def test_first_frame_reads_dark_frames_only():
    reference = np.array([1.0502, 0.5, 1.05, 0.6, 1.05, 0.7, 1.05])
    dark = np.array([1, 0, 1, 0, 1, 0, 1])
    assert first_frame_mv(dark, reference) == pytest.approx(0.2, rel=1e-6)
    dark = np.array([1, 1, 1, 1, 0, 0, 0])
    assert first_frame_mv(dark, reference) == pytest.approx(450.2, rel=1e-6)


def test_first_frame_needs_four_dark_frames():
    with pytest.raises(ValueError, match="3 dark frames"):
        first_frame_mv([1, 0, 1, 0, 1, 0], np.ones(6))


# ---------------------------------------------------------------------------
# dip_post on the generated cases
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, expected", [
    ("dip_recovers",             (1, 7, 2.6, 0.8)),
    ("dip_startup_below",        (1, 7, 2.6, 0.8)),
    ("dip_late_worst",           (0, 7, 0.4, 0.9)),
    ("dip_at_tolerance",         (0, 7, 0.6, 1.0)),
    ("dip_above_tolerance",      (2, 7, 0.6, 1.00001)),
    ("dip_back_at_frame_end",    (1, 7, 2.6, 0.8)),
    ("dip_back_after_frame_end", (0, 6, 0.8, 0.35)),
])
def test_post_case(name, expected):
    result = run_case(CASES / name)
    assert list(result) == FIGURES
    bad, after, first, later = expected
    assert result["bad_frames"] == bad
    assert result["frames_after"] == after
    assert result["first_error_mv"] == pytest.approx(first, rel=1e-5)
    assert result["later_error_mv"] == pytest.approx(later, rel=1e-6)
    assert result["first_frame_mv"] == pytest.approx(0.23, rel=1e-5)


def test_post_cases_agree_with_their_generator():
    case = load_generator()
    assert case["expected_first_frame_mv"]() == pytest.approx(0.23)
    ends = case["read_ends"]()
    reads = read_wrdata(CASES / "dip_back_at_frame_end" / READS)
    assert reads["end_s"][4] == float(case["seconds"](ends[4]))
    assert reads["frame"].tolist() == list(range(1, 13))


def test_post_reads_integer_frame_numbers(tmp_path):
    folder = copy_case(tmp_path)
    lines = (folder / READS).read_text().splitlines()
    rows = [lines[0]]
    for number, line in enumerate(lines[1:], start=1):
        rows.append(f" {number} " + " ".join(line.split()[1:]))
    (folder / READS).write_text("\n".join(rows) + "\n")
    assert run_case(folder)["first_error_mv"] == pytest.approx(2.6, rel=1e-5)


def test_post_accepts_any_frame_count(tmp_path):
    # Seven frames hold the four dark frames, and frames 6 and 7 follow vdd
    folder = copy_case(tmp_path)
    lines = (folder / READS).read_text().splitlines(keepends=True)
    (folder / READS).write_text("".join(lines[:8]))
    result = run_case(folder)
    assert result["frames_after"] == 2
    assert result["first_error_mv"] == pytest.approx(2.6, rel=1e-5)
    assert result["later_error_mv"] == pytest.approx(0.8, rel=1e-5)
    assert result["first_frame_mv"] == pytest.approx(0.23, rel=1e-5)


def test_post_accepts_two_frames_after(tmp_path):
    folder = copy_case(tmp_path)
    rewrite_back(folder, "3.34500000e-04")
    result = run_case(folder)
    assert result["frames_after"] == 2
    assert result["first_error_mv"] == pytest.approx(0.02, rel=1e-4)
    assert result["later_error_mv"] == pytest.approx(0.01, rel=1e-4)
    assert result["bad_frames"] == 0


# ---------------------------------------------------------------------------
# dip_post on broken inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, reason", [
    ("dip_back_in_frame_one", "not after frame 1 ends"),
    ("dip_back_too_late",     "1 of 12 frames begin"),
    ("dip_garbled",           "not a number"),
])
def test_post_rejects_broken_cases(name, reason):
    completed = run_post("dip_post", CASES / name)
    assert_failed(completed)
    assert reason in completed.stderr


def change_field(number, column, value):
    def change(text):
        lines = text.splitlines(keepends=True)
        fields = lines[number].split()
        fields[column] = value
        lines[number] = " " + " ".join(fields) + "\n"
        return "".join(lines)
    return change


def insert_line(number, line):
    def change(text):
        lines = text.splitlines(keepends=True)
        lines.insert(number, line)
        return "".join(lines)
    return change


def several(*changes):
    def change(text):
        for step in changes:
            text = step(text)
        return text
    return change


# Line 0 of the reads holds the names, so frame k is on line k. The columns
# are frame, dark, end_s, dip_v and reference_v.
DIP_FAULTS = {
    "missing reads":          (READS, None, "not found"),
    "missing params":         (PARAMS, None, "not found"),
    "empty reads":            (READS, lambda text: "", "empty"),
    "empty params":           (PARAMS, lambda text: "", "no values"),
    "header only":            (READS, lambda text: text.splitlines()[0]
                               + "\n", "no data rows"),
    "no names":               (READS, lambda text: "".join(
                               text.splitlines(keepends=True)[1:]),
                               "wr_vecnames"),
    "missing frame column":   (READS, rewrite("frame", "frames"),
                               "missing column frame"),
    "missing dark column":    (READS, rewrite("dark", "lit"),
                               "missing column dark"),
    "missing end column":     (READS, rewrite("end_s", "end"),
                               "missing column end_s"),
    "missing dip column":     (READS, rewrite("dip_v", "dipped"),
                               "missing column dip_v"),
    "missing reference":      (READS, rewrite("reference_v", "steady_v"),
                               "missing column reference_v"),
    "nan read":               (READS, change_field(7, 3, "nan"),
                               "non-finite"),
    "short row":              (READS, change_row(9, lambda f: f[:4]),
                               "fields"),
    "long row":               (READS, change_row(9, lambda f: f + ["1.0"]),
                               "fields"),
    "text in table":          (READS, change_row(3, lambda f: ["Error:"]
                                                 + f[1:]), "not a number"),
    "blank line in table":    (READS, insert_line(6, "\n"), "blank line"),
    "warning in table":       (READS, insert_line(6, "Warning: vector "
                                                  "truncated\n"), "fields"),
    "frames from zero":       (READS, several(
                               *(change_field(k, 0, str(k - 1))
                                 for k in range(1, 13))), "expected 1 to"),
    "frame missing":          (READS, drop_row(6), "expected 1 to"),
    "first frame missing":    (READS, drop_row(1), "expected 1 to"),
    "duplicate frame":        (READS, change_field(4, 0, "3"),
                               "expected 1 to"),
    "frames swapped":         (READS, several(change_field(4, 0, "5"),
                                              change_field(5, 0, "4")),
                               "expected 1 to"),
    "fractional frame":       (READS, change_field(4, 0, "4.5"),
                               "expected 1 to"),
    "frame beyond":           (READS, change_field(12, 0, "13"),
                               "expected 1 to"),
    "dark of two":            (READS, change_field(3, 1, "2"), "not 0 or 1"),
    "dark of a half":         (READS, change_field(4, 1, "0.5"),
                               "not 0 or 1"),
    "negative dark":          (READS, change_field(5, 1, "-1"),
                               "not 0 or 1"),
    "end repeated":           (READS, change_field(8, 2, "2.41500000e-04"),
                               "not after frame 7"),
    "end goes back":          (READS, change_field(8, 2, "2.40000000e-04"),
                               "not after frame 7"),
    "first end after second": (READS, change_field(1, 2, "9.00000000e-05"),
                               "not after frame 1"),
    "three dark frames":      (READS, several(change_field(7, 1, "0"),
                                              change_field(9, 1, "0"),
                                              change_field(11, 1, "0")),
                               "3 dark frames"),
    "missing vdd back":       (PARAMS, rewrite("vdd_back_s", "# vdd_back_s"),
                               "missing vdd_back_s"),
    "missing tolerance":      (PARAMS, rewrite("tolerance_v", "# tol"),
                               "missing tolerance_v"),
    "zero tolerance":         (PARAMS, rewrite("1.00000000e-03", "0"),
                               "not above 0"),
    "negative tolerance":     (PARAMS, rewrite("1.00000000e-03", "-1e-3"),
                               "not above 0"),
    "garbled param":          (PARAMS, rewrite("= 1.00000000e-03",
                                               "= 1 mV"), "garbled"),
    "param without value":    (PARAMS, rewrite("= 1.00000000e-03", "="),
                               "garbled"),
    "vdd back twice":         (PARAMS, lambda text: text
                               + "vdd_back_s = 2e-4\n", "duplicate"),
    "vdd back before frame 1": (PARAMS, rewrite("1.58500000e-04",
                                                "3.00000000e-05"),
                                "not after frame 1 ends"),
    "vdd back at frame 1":    (PARAMS, rewrite("1.58500000e-04",
                                               "5.55000000e-05"),
                               "not after frame 1 ends"),
    "one frame after":        (PARAMS, rewrite("1.58500000e-04",
                                               "3.65500000e-04"),
                               "1 of 12 frames begin"),
    "vdd back after the run": (PARAMS, rewrite("1.58500000e-04", "1e-3"),
                               "0 of 12 frames begin"),
}


@pytest.mark.parametrize("fault", list(DIP_FAULTS))
def test_post_rejects(tmp_path, fault):
    folder = copy_case(tmp_path)
    name, change, reason = DIP_FAULTS[fault]
    path = folder / name
    if change is None:
        path.unlink()
    else:
        path.write_text(change(path.read_text()))
    completed = run_post("dip_post", folder)
    assert_failed(completed)
    assert reason in completed.stderr


def test_post_rejects_a_table_of_six_alternating_frames(tmp_path):
    folder = copy_case(tmp_path)
    lines = (folder / READS).read_text().splitlines(keepends=True)
    (folder / READS).write_text("".join(lines[:7]))
    completed = run_post("dip_post", folder)
    assert_failed(completed)
    assert "3 dark frames" in completed.stderr


def test_reader_names_the_fault(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / READS
    path.write_text(change_field(3, 1, "2")(path.read_text()))
    with pytest.raises(InputError, match="frame 3"):
        read_frames(path)


def test_post_without_signoff_dir():
    assert_failed(run_post_without_folder("dip_post"))

def test_cases_match_their_generator(tmp_path):
    assert_cases_match_generator("make_dip_cases.py", CASE_FOLDERS, tmp_path)
