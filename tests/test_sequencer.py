# ------------------------------------------------------------------------------
# test_sequencer.py  Sequencer frame timing in ngspice co-simulation
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tools.frame_timing import FRAME, frame_timing

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "seq_cosim.sp"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

RUN_LIMIT_S = 600
TOLERANCE_S = 20e-9
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")
INCLUDE = re.compile(r"^(\.inc(?:lude)?\s+)\$ROOT/(\S+)\s*$", re.IGNORECASE)

def expected_lengths(tint, timing):
    clock = timing["tclk"]
    cycles = {name: int(timing[f"{name}_cycles"])
              for name in ("startup", "reset", "settle", "hold", "read")}
    frame = cycles["reset"] + cycles["settle"] + tint + cycles["hold"] + cycles["read"]
    return {
        "fast_delay": timing["tfirst_edge"] - 8e-6,
        "fast_len":   cycles["startup"] * clock,
        "read_rst":   0.0,
        "reset_len":  cycles["reset"] * clock,
        "settle_len": cycles["settle"] * clock,
        "cds_len":    tint * clock,
        "hold_len":   cycles["hold"] * clock,
        "read_len":   cycles["read"] * clock,
        "addr_step":  clock,
        "addr0_len":  clock,
        "frame_len":  frame * clock,
    }


TIMING = frame_timing()
EXPECTED_TINT_20 = expected_lengths(20, TIMING)
EXPECTED_TINT_2 = expected_lengths(4, TIMING)


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def vvp():
    for tool in ("make", "iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    build = subprocess.run(
        ["make", "-f", "mk/rtl.mk", "build/rtl/cuna_seq.vvp"],
        cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    path = ROOT / "build" / "rtl" / "cuna_seq.vvp"
    assert path.is_file()
    return path


def stage(source, folder):
    """Copy a deck into folder with $ROOT resolved, staging its project includes."""
    lines = []
    for line in source.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            included = stage(ROOT / match.group(2), folder)
            line = match.group(1) + str(included)
        lines.append(line.replace("$ROOT", "root"))
    target = folder / source.name
    target.write_text("\n".join(lines) + "\n")
    return target


def run_case(folder, tint=None):
    for path in (MODELS, CELLS):
        assert path.is_file(), f"missing PDK file {path}"

    # ngspice lowers the case of sim_args, so the project is reached through
    # a lower-case link in the run folder.
    (folder / "root").symlink_to(ROOT, target_is_directory=True)
    case = stage(CASE, folder)
    body = case.read_text().splitlines()[1:]
    case.write_text("\n".join(body) + "\n")

    wrapper = [
        "Sequencer co-simulation test",
        f".lib {MODELS} tt",
        f".include {CELLS}",
        ".param vdd=1.8",
        f".include {case}",
    ]
    if tint is not None:
        wrapper.append(f".param tint={tint}")
    wrapper.append(".end")
    deck = folder / "run.sp"
    deck.write_text("\n".join(wrapper) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder,
        capture_output=True, text=True, timeout=RUN_LIMIT_S)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    assert result.returncode == 0, log[-4000:]
    assert "Unable to open input file" not in log, log[-4000:]
    assert "mismatched XSPICE/co-simulator" not in log, log[-4000:]

    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log


def check(figures, expected):
    assert figures.get("idle_max") is not None, "idle_max missing"
    assert abs(figures["idle_max"]) < 0.01, "an output was high before rst_n rose"
    for name, value in expected.items():
        assert name in figures, f"{name} missing"
        assert abs(figures[name] - value) < TOLERANCE_S, f"{name} = {figures[name]}, expected {value}"


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def test_frame_at_default_tint(vvp, tmp_path):
    figures, _ = run_case(tmp_path)
    check(figures, EXPECTED_TINT_20)


def test_short_tint_raised_to_floor(vvp, tmp_path):
    figures, _ = run_case(tmp_path, tint=2)
    check(figures, EXPECTED_TINT_2)


def test_frame_timing_read_from_bench_file():
    assert TIMING["tclk"] == pytest.approx(1e-6)
    assert EXPECTED_TINT_20["frame_len"] == pytest.approx(
        (TIMING["reset_cycles"] + TIMING["settle_cycles"] + 20
         + TIMING["hold_cycles"] + TIMING["read_cycles"]) * 1e-6)


def test_frame_timing_missing_entry_fails(tmp_path):
    broken = tmp_path / "frame.spice"
    broken.write_text(FRAME.read_text().replace(".param settle_cycles", "* settle"))
    with pytest.raises(ValueError):
        frame_timing(broken)


def test_check_rejects_swapped_lengths():
    swapped = dict(EXPECTED_TINT_20, idle_max=0.0, cds_len=40e-6)
    with pytest.raises(AssertionError):
        check(swapped, EXPECTED_TINT_20)
    missing = {name: value for name, value in EXPECTED_TINT_20.items() if name != "hold_len"}
    missing["idle_max"] = 0.0
    with pytest.raises(AssertionError):
        check(missing, EXPECTED_TINT_20)
