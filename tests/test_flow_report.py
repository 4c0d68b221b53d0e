# ---------------------------------------------------------------------------
# test_flow_report.py  Tests of the stock-flow sign-off figures
# ---------------------------------------------------------------------------
#
# tests/cases/flow_clean    the 1 MHz run's reports: empty DRC and antenna
#                           reports, slow corner first
# tests/cases/flow_dirty    3 DRC violations, 2 antenna-violating nets,
#                           fast corner first, negative slacks
# tests/cases/flow_garbled  one garbled file of each kind

import shutil
import subprocess
import sys

import pytest

from tools.flow_report import (ReportError, count_antenna, count_drc,
                               figures, read_sta, route_log_counts)

from post_helpers import CASES, REPOSITORY, assert_failed

FILES = {"drc": "5_route_drc.rpt", "antenna": "drt_antennas.log",
         "sta": "sta.log", "route-log": "5_2_route.log"}

KNOWN = {
    "flow_clean": (0, 797.8392, 0.1151),
    "flow_dirty": (5, -0.3120, -0.0420),
}


def copy_case(tmp_path, name):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def run(folder, with_log=True):
    command = [sys.executable, "-m", "tools.flow_report"]
    for option, file in FILES.items():
        if option == "route-log" and not with_log:
            continue
        command += [f"--{option}", str(folder / file)]
    return subprocess.run(command, cwd=REPOSITORY, capture_output=True,
                          text=True, timeout=60)


def parse(stdout):
    lines = stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "violations", "setup_slack_ns", "hold_slack_ns"]
    values = [line.split(" = ")[1] for line in lines]
    return int(values[0]), float(values[1]), float(values[2])


def swap_corners(text):
    """The same STA output with its two corner sections in the other order."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.startswith("corner = ")]
    assert len(starts) == 2
    first = lines[:starts[0] + 3]
    second = lines[starts[0] + 3:starts[1] + 3]
    return "\n".join(second + first + lines[starts[1] + 3:]) + "\n"


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(KNOWN))
def test_known_answer(tmp_path, name):
    completed = run(copy_case(tmp_path, name))
    assert completed.returncode == 0, completed.stderr
    assert completed.stderr == ""
    assert parse(completed.stdout) == pytest.approx(KNOWN[name], abs=1e-9)


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_known_answer_without_route_log(tmp_path, name):
    completed = run(copy_case(tmp_path, name), with_log=False)
    assert completed.returncode == 0, completed.stderr
    assert parse(completed.stdout) == pytest.approx(KNOWN[name], abs=1e-9)


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_worst_corner_in_either_order(tmp_path, name):
    folder = copy_case(tmp_path, name)
    sta = folder / FILES["sta"]
    original = sta.read_text()
    swapped = swap_corners(original)
    assert swapped != original
    sta.write_text(swapped)
    completed = run(folder)
    assert completed.returncode == 0, completed.stderr
    assert parse(completed.stdout) == pytest.approx(KNOWN[name], abs=1e-9)


def test_worst_setup_and_hold_come_from_different_corners():
    # The clean case's worst setup is at slow and its worst hold at fast;
    # the dirty case has them the other way round, and lists fast first.
    clean = read_sta((CASES / "flow_clean" / "sta.log").read_text())
    assert clean == {"slow": (797.8392, 0.4324), "fast": (799.0419, 0.1151)}
    dirty = read_sta((CASES / "flow_dirty" / "sta.log").read_text())
    assert dirty == {"fast": (1.2045, -0.0420), "slow": (-0.3120, 0.2210)}


def test_counts_of_each_report():
    assert count_drc((CASES / "flow_dirty" / FILES["drc"]).read_text()) == 3
    assert count_antenna(
        (CASES / "flow_dirty" / FILES["antenna"]).read_text()) == 2
    assert route_log_counts(
        (CASES / "flow_dirty" / FILES["route-log"]).read_text()) == (3, 2)
    assert count_drc("") == 0
    assert count_antenna("\n") == 0


# ---------------------------------------------------------------------------
# Missing and garbled input fails, with no figure printed
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("key", sorted(FILES))
def test_missing_file_fails(tmp_path, key):
    folder = copy_case(tmp_path, "flow_clean")
    (folder / FILES[key]).unlink()
    assert_failed(run(folder))


@pytest.mark.parametrize("key", sorted(FILES))
def test_garbled_file_fails(tmp_path, key):
    folder = copy_case(tmp_path, "flow_clean")
    shutil.copy(CASES / "flow_garbled" / FILES[key], folder / FILES[key])
    assert_failed(run(folder))


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_missing_corner_fails(tmp_path, corner):
    folder = copy_case(tmp_path, "flow_clean")
    sta = folder / FILES["sta"]
    lines = sta.read_text().splitlines()
    start = lines.index(f"corner = {corner}")
    del lines[start:start + 3]
    sta.write_text("\n".join(lines) + "\n")
    assert_failed(run(folder))


@pytest.mark.parametrize("edit", [
    ("hold_slack_ns = 0.1151\n", ""),                        # cut short
    ("hold_slack_ns = 0.1151", "hold_slack_ns = inf"),       # not finite
    ("hold_slack_ns = 0.1151", "hold_slack_ns = INF"),
    ("setup_slack_ns = 799.0419", "setup_slack_ns = nan"),
    ("corner = fast", "corner = typical"),                   # unknown corner
    ("corner = fast", "corner = slow"),                      # corner twice
    ("corner = fast\nsetup_slack_ns = 799.0419\nhold_slack_ns = 0.1151",
     "corner = fast\nhold_slack_ns = 0.1151\nsetup_slack_ns = 799.0419"),
    ("corner = fast\n", ""),                                 # figure outside
])
def test_garbled_sta_fails(tmp_path, edit):
    folder = copy_case(tmp_path, "flow_clean")
    sta = folder / FILES["sta"]
    text = sta.read_text()
    assert edit[0] in text
    sta.write_text(text.replace(edit[0], edit[1], 1))
    assert_failed(run(folder))


@pytest.mark.parametrize("edit", [
    ("on Layer met2\n", "\n"),                               # bbox cut
    ("\tbbox = (10.2050, 25.1200) - (10.4950, 25.2150) on Layer met1\n", ""),
    ("violation type: Metal Spacing\n", ""),                 # no header
    ("violation type: Short", "violation type:"),
    ("(40.3900, 40.9550)", "(40.3900, 4x.9550)"),
])
def test_garbled_drc_fails(tmp_path, edit):
    folder = copy_case(tmp_path, "flow_dirty")
    drc = folder / FILES["drc"]
    text = drc.read_text()
    assert edit[0] in text
    drc.write_text(text.replace(edit[0], edit[1], 1))
    assert_failed(run(folder, with_log=False))


@pytest.mark.parametrize("edit", [
    ("Net: rst_n", "Nett: rst_n"),
    ("      Partial area ratio:  412.50\n", "      Partial area ratio:  4l2.50\n"),
    ("    Layer: met2\n      Partial area ratio:  412.50\n"
     "      Required ratio:  400.00 (Side area) (VIOLATED)\n", "    Layer: met2\n"),
    ("  Pin:   hold24/A (sky130_fd_sc_hd__dlygate4sd3_1)\n    Layer: met2\n",
     "  Pin:   hold24/A (sky130_fd_sc_hd__dlygate4sd3_1)\n"),
])
def test_garbled_antenna_fails(tmp_path, edit):
    folder = copy_case(tmp_path, "flow_dirty")
    antenna = folder / FILES["antenna"]
    text = antenna.read_text()
    assert edit[0] in text
    antenna.write_text(text.replace(edit[0], edit[1], 1))
    assert_failed(run(folder, with_log=False))


def test_antenna_net_counts_once_and_needs_a_violation(tmp_path):
    folder = copy_case(tmp_path, "flow_dirty")
    antenna = folder / FILES["antenna"]
    text = antenna.read_text()
    head, rst_n = text.split("Net: rst_n")
    # rst_n has two violated pins and counts as one net
    assert rst_n.count("(VIOLATED)") == 2
    assert count_antenna(text) == 2
    # one violated pin left: still a violating net
    once = rst_n.replace(" (VIOLATED)", "", 1)
    assert count_antenna(head + "Net: rst_n" + once) == 2
    # none left: the checker lists violating nets alone, so this is garbled
    antenna.write_text(head + "Net: rst_n" + rst_n.replace(" (VIOLATED)", ""))
    assert_failed(run(folder, with_log=False))


@pytest.mark.parametrize("report, text", [
    ("drc", ""),                                   # truncated to nothing
    ("antenna", ""),
    ("drc", "violation type: Short\n\tsrcs: net:a\n"
            "\tbbox = (1.0, 1.0) - (2.0, 2.0) on Layer met1\n"),
])
def test_report_disagreeing_with_route_log_fails(tmp_path, report, text):
    folder = copy_case(tmp_path, "flow_dirty")
    (folder / FILES[report]).write_text(text)
    assert_failed(run(folder))


def test_function_raises_on_garbled_input():
    with pytest.raises(ReportError):
        figures(CASES / "flow_garbled" / FILES["drc"],
                CASES / "flow_clean" / FILES["antenna"],
                CASES / "flow_clean" / FILES["sta"])
