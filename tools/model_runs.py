# ---------------------------------------------------------------------------
# model_runs.py  Long records on the channel model
# ---------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tools.frame_timing import FRAME, frame_timing, read_params
from tools.column_post import (CHANNELS, crosstalk_pct, full_scale,
                                order_errors)
from tools.model_bench import model_frames
from tools.readers import InputError
from tools.spice_deck import ROOT, DeckError

CHARGE = 1.602176634e-19
TINT   = 20          # cycles, the noise row's 20 us CDS interval
STEPS  = 64
NOISE_FRAMES     = 2000
NOISE_TOLERANCE  = 0.05   # relative, about three standard errors at 2000 frames
INL_LIMIT_PCT    = 1.0


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def linearity(charges_e, levels):
    """INL of the column steps against charge, in percent of the full-scale
    step, and the full-scale step in volts. The first level is the dark one."""
    charges_e = np.asarray(charges_e, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if charges_e.size != levels.size or charges_e.size < 3:
        raise ValueError("need one level for each charge, three at least")
    if charges_e[0] != 0.0 or np.any(np.diff(charges_e) <= 0.0):
        raise ValueError("charges must start dark and rise")
    steps = levels[0] - levels
    full_scale = steps[-1]
    if not full_scale > 0.0:
        raise ValueError(f"full-scale step is {full_scale:.6g} V, the column should fall")
    slope, intercept = np.polyfit(charges_e, steps, 1)
    deviation = steps - (slope * charges_e + intercept)
    return float(np.max(np.abs(deviation)) / full_scale * 100.0), float(full_scale)


def read_noise(levels, gain_v_per_e):
    """rms of the dark column levels, referred to the node in electrons."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 10:
        raise ValueError("need ten frames at least")
    if not gain_v_per_e > 0.0:
        raise ValueError("conversion gain must be positive")
    return float(np.std(levels, ddof=1) / gain_v_per_e)


# ---------------------------------------------------------------------------
# Column pattern
# ---------------------------------------------------------------------------

COLUMN_BENCH = ROOT / "benches" / "column.sp"
COLUMN_SOURCES = ("rtl/cuna_seq.sv", "model/cuna_channel.sv",
                  "model/cuna_column_bench.sv")
DETECTOR = re.compile(r"^IPH(\d+)\s+det\d+\s+0\s+pwl\(0 0 \{tpattern\} 0 "
                      r"\{tpattern \+ 10n\} (\S+) \{tramp\} \S+ \{tramp \+ 10n\} "
                      r"\{?(\d+)\*ramp_step\*ifs\}?\)\s*$")
STEP = re.compile(r"^\.param\s+ramp_step\s*=\s*\{1/(\d+)\}\s*$")
SLOT_LINE = re.compile(r"^frame (\d+) slot (\d+) addr (\d+) out ([-+0-9.eE]+)$")


def column_pattern(path=COLUMN_BENCH):
    """Pattern and ramp shares of full scale for each channel, and the ramp
    step, as the transistor column bench lights its detectors."""
    pattern, ramp, step = {}, {}, None
    for line in Path(path).read_text().splitlines():
        match = DETECTOR.match(line.strip())
        if match:
            channel = int(match.group(1))
            level = match.group(2)
            if level not in ("{ifs}", "0"):
                raise InputError(f"{path}: channel {channel} has pattern level {level}")
            pattern[channel] = 1.0 if level == "{ifs}" else 0.0
            ramp[channel] = int(match.group(3))
        match = STEP.match(line.strip())
        if match:
            step = 1.0 / int(match.group(1))
    if sorted(pattern) != list(range(CHANNELS)) or step is None:
        raise InputError(f"{path}: no full pattern of {CHANNELS} detectors and a ramp step")
    return ([pattern[k] for k in range(CHANNELS)],
            [ramp[k] * step for k in range(CHANNELS)], step)


def column_reads(parameter_file, frames, tint, folder):
    """Column output in each Read slot of each frame, as lists by frame."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    timing = frame_timing()
    pattern_file = folder / "pattern.txt"
    pattern_file.write_text("".join(f"{current:.9e}\n"
                                    for frame in frames for current in frame))
    program = folder / "column.vvp"
    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(program),
                        *[str(ROOT / source) for source in COLUMN_SOURCES]],
                       check=True, capture_output=True, text=True)
        result = subprocess.run(
            ["vvp", "-n", str(program), f"+params={parameter_file}",
             f"+pattern={pattern_file}", f"+tint={int(tint)}", "+noiseless",
             f"+tclk_ns={timing['tclk'] * 1e9:.6f}",
             f"+first_edge_ns={timing['tfirst_edge'] * 1e9:.6f}"],
            check=True, capture_output=True, text=True, timeout=3600)
    except FileNotFoundError as error:
        raise DeckError(f"Icarus is not installed ({error})") from None
    except subprocess.CalledProcessError as error:
        raise DeckError(f"column model failed: {error.stderr or error.stdout}") from None
    if "ERROR" in result.stdout or "ERROR" in result.stderr:
        raise DeckError("column model reported an error")

    reads = [[None] * CHANNELS for _ in frames]
    for line in result.stdout.splitlines():
        match = SLOT_LINE.match(line.strip())
        if match:
            frame, slot, address = (int(match.group(index)) for index in (1, 2, 3))
            if address != slot:
                raise DeckError(f"frame {frame}: slot {slot} read address {address}")
            reads[frame][slot] = float(match.group(4))
    if any(value is None for frame in reads for value in frame):
        raise DeckError("column model left a slot unread")
    return [np.array(frame) for frame in reads]


def run_column(parameter_file, folder):
    pattern, ramp, step = column_pattern()
    tint = read_params(FRAME, ("column_tint",))["column_tint"]
    current = full_scale_current(tint)
    frames = [[0.0] * CHANNELS, [0.0] * CHANNELS,
              [share * current for share in pattern],
              [share * current for share in ramp]]
    _, dark, lit, ramp_reads = column_reads(parameter_file, frames, tint, folder)
    dark_channel = pattern.index(0.0)
    scale = full_scale(dark, lit, dark_channel)
    return (order_errors(dark, ramp_reads, scale, step),
            crosstalk_pct(dark, lit, dark_channel, scale), scale)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def full_scale_e():
    return read_params(FRAME, ("qfs_e",))["qfs_e"]


def full_scale_current(tint):
    return full_scale_e() * CHARGE / (tint * frame_timing()["tclk"])


def run_linearity(parameter_file, folder):
    current = full_scale_current(TINT)
    fractions = np.linspace(0.0, 1.0, STEPS + 1)
    levels = model_frames(parameter_file, [0.0, *(fractions * current)], TINT,
                          folder, noise=False)
    charges = fractions * full_scale_e()
    return linearity(charges, levels[1:])


def run_noise(parameter_file, folder, expected_e):
    # Conversion gain from two noiseless frames at a tenth of full scale
    current = full_scale_current(TINT) / 10
    quiet = model_frames(parameter_file, [0.0, 0.0, current], TINT,
                         Path(folder) / "gain", noise=False)
    gain = (quiet[1] - quiet[2]) / (full_scale_e() / 10)
    levels = model_frames(parameter_file, [0.0] * (NOISE_FRAMES + 1), TINT,
                          Path(folder) / "record", seed=11)
    measured = read_noise(levels[1:], gain)
    return measured, abs(measured / expected_e - 1.0)


def parameter_value(parameter_file, name):
    for line in Path(parameter_file).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == name:
            return float(fields[1])
    raise InputError(f"{parameter_file}: no {name}")


def corner_parameters(folder, corner):
    path = Path(folder) / corner / "spec" / "model" / corner / "model_params.txt"
    if not path.exists():
        raise InputError(f"{path}: not found, run the model bench at {corner} first")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records on the channel model")
    parser.add_argument("record", choices=("linearity", "noise", "column"))
    parser.add_argument("folder", help="model bench runs, one folder a corner")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args(argv)

    failed = False
    try:
        for corner in arguments.corners:
            parameters = corner_parameters(arguments.folder, corner)
            work = Path(arguments.folder) / corner / arguments.record
            if arguments.record == "linearity":
                inl, full_scale = run_linearity(parameters, work)
                verdict = "met" if inl <= INL_LIMIT_PCT else "missed"
                failed |= verdict == "missed"
                print(f"{corner}: {STEPS} steps to full scale, INL {inl:.3f}% "
                      f"of a {full_scale:.4f} V full-scale step, {verdict} "
                      f"(at most {INL_LIMIT_PCT}%)")
            elif arguments.record == "column":
                errors, crosstalk, scale = run_column(parameters, work)
                verdict = "met" if errors == 0 and crosstalk <= 1.0 else "missed"
                failed |= verdict == "missed"
                print(f"{corner}: 32 channels, {errors} read out of order, dark "
                      f"channel {crosstalk:.3f}% of a {scale:.4f} V full scale "
                      f"off its dark level, {verdict} (0 and at most 1%)")
            else:
                expected = parameter_value(parameters, "noise_e")
                measured, error = run_noise(parameters, work, expected)
                verdict = "met" if error <= NOISE_TOLERANCE else "missed"
                failed |= verdict == "missed"
                print(f"{corner}: {NOISE_FRAMES} dark frames, {measured:.2f} e- rms "
                      f"against {expected:.2f} e- from .noise, {error * 100:.1f}% "
                      f"apart, {verdict} (within {NOISE_TOLERANCE * 100:.0f}%)")
    except (ValueError, InputError, DeckError) as error:
        print(f"model_runs: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
