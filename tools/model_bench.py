# ---------------------------------------------------------------------------
# model_bench.py  Channel model from block runs, against transistors
# ---------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

from tools.frame_timing import frame_timing
from tools.model_fit import csc_gain_estimate, fit_transfers, step_error_pct
from tools.noise_post import measure as noise_measure
from tools.ramp import cnode_from_ramp
from tools.readers import InputError, read_values, read_wrdata
from tools.spice_deck import (ROOT, DeckError, build_deck, cell_library,
                              run_ngspice, signoff_inputs)

NODE_FIT_SHARE = 0.25   # of the rated swing window, as the ramp bench fits it
LEAK_AREA      = 100    # um^2, the bench detector's diode
LEAK_PERIM     = 40     # um

MODEL_SOURCES = ("rtl/cuna_seq.sv", "model/cuna_channel.sv",
                 "model/cuna_frames_bench.sv")
FRAME_LINE = re.compile(r"^frame (\d+) col ([-+0-9.eE]+)$")

PARAMETER_ORDER = ("cnode_f", "ileak_a", "csc_gain", "csc_p2", "csc_p3",
                   "csc_range", "cds_gain", "cds_dark", "buf_dark", "buf_p1",
                   "buf_p2", "buf_p3", "buf_low", "noise_e")


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

def run_bench(name, header, netlist, folder):
    deck = build_deck(ROOT / "benches" / f"{name}.sp", header, netlist,
                      cell_library(), f"CUNA model bench, {name} run")
    run_ngspice(deck, folder / name)
    return folder / name


def detector_leakage(header, level_v, folder):
    """Reverse current of the bench detector's diode at the reset level."""
    deck = (f"CUNA model bench, detector leakage\n"
            f".include {header}\n"
            f"VNODE node 0 {level_v:.6f}\n"
            f"XDLEAK 0 node sky130_fd_pr__diode_pw2nd_05v5_nvt "
            f"area={LEAK_AREA} perim={LEAK_PERIM}\n"
            f".control\nop\nlet leak = -i(vnode)\n"
            f"echo \"leak_a = $&leak\" > leak.txt\n.endc\n.end\n")
    run_ngspice(deck, folder / "leak")
    leak = read_values(folder / "leak" / "leak.txt", ("leak_a",))["leak_a"]
    if leak < 0.0:
        raise ValueError(f"detector leakage is {leak:.6g} A, it should flow out of the node")
    return leak


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def model_parameters(ramp_folder, noise_folder, leak_of):
    values = read_values(ramp_folder / "ramp_params.txt",
                         ("ramp_t0_s", "ramp_t1_s", "photocurrent_a",
                          "reset_release_s", "clamp_release_s"))
    blocks = read_wrdata(ramp_folder / "ramp_blocks.txt",
                         ("time", "v_node", "v_csc", "v_cds", "v_col"))
    time = blocks["time"]
    transfers = fit_transfers(time, blocks["v_node"], blocks["v_csc"],
                              blocks["v_cds"], blocks["v_col"],
                              values["reset_release_s"],
                              values["clamp_release_s"],
                              values["ramp_t0_s"], values["ramp_t1_s"])

    # Node capacitance over the start of the window, with the leakage
    # that flows beside the photocurrent
    node_reset = float(blocks["v_node"][time <= values["reset_release_s"]][-1])
    leakage = leak_of(node_reset)
    t0 = values["ramp_t0_s"]
    fit_end = t0 + NODE_FIT_SHARE * (values["ramp_t1_s"] - t0)
    cnode = cnode_from_ramp(time, blocks["v_node"],
                            values["photocurrent_a"] + leakage, t0, fit_end,
                            expected_sign=-1)

    noise = dict(noise_measure(noise_folder))

    parameters = {
        "cnode_f":   cnode,
        "ileak_a":   leakage,
        "csc_gain":  transfers.csc_gain,
        "csc_p2":    transfers.csc_p2,
        "csc_p3":    transfers.csc_p3,
        "csc_range": transfers.csc_range,
        "cds_gain":  transfers.cds_gain,
        "cds_dark":  transfers.cds_dark,
        "buf_dark":  transfers.buf_dark,
        "buf_p1":    transfers.buf_p1,
        "buf_p2":    transfers.buf_p2,
        "buf_p3":    transfers.buf_p3,
        "buf_low":   transfers.buf_low,
        "noise_e":   noise["enc_e"],
    }
    return parameters, transfers


def write_parameters(path, parameters):
    lines = [f"{name} {parameters[name]:.9e}" for name in PARAMETER_ORDER]
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Model frames
# ---------------------------------------------------------------------------

def model_frames(parameter_file, currents, tint, folder, seed=1, noise=True):
    """Column level at the end of each Read, one frame a photocurrent."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    timing = frame_timing()
    currents_file = folder / "currents.txt"
    currents_file.write_text("".join(f"{current:.9e}\n" for current in currents))
    program = folder / "frames.vvp"

    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(program),
                        *[str(ROOT / source) for source in MODEL_SOURCES]],
                       check=True, capture_output=True, text=True)
        result = subprocess.run(
            ["vvp", "-n", str(program),
             f"+params={parameter_file}", f"+currents={currents_file}",
             f"+tint={int(tint)}", f"+seed={int(seed)}",
             f"+tclk_ns={timing['tclk'] * 1e9:.6f}",
             f"+first_edge_ns={timing['tfirst_edge'] * 1e9:.6f}",
             *([] if noise else ["+noiseless"])],
            check=True, capture_output=True, text=True, timeout=3600)
    except FileNotFoundError as error:
        raise DeckError(f"Icarus is not installed ({error})") from None
    except subprocess.CalledProcessError as error:
        raise DeckError(f"model run failed: {error.stderr or error.stdout}") from None

    if "ERROR" in result.stdout or "ERROR" in result.stderr:
        raise DeckError("model run reported an error: "
                        + (result.stderr or result.stdout).strip().splitlines()[0])

    levels = {}
    for line in result.stdout.splitlines():
        match = FRAME_LINE.match(line.strip())
        if match:
            levels[int(match.group(1))] = float(match.group(2))
    missing = [frame for frame in range(len(currents)) if frame not in levels]
    if missing:
        raise DeckError(f"model run printed no level for frames {missing}")
    return [levels[frame] for frame in range(len(currents))]


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

class ChainError(ValueError):
    """The ramp run ran, but a later run failed or the blocks could not be
    fitted. The CSC gain is still reported, so that its row is judged on a
    value, and the rows of the other figures fail as not measured."""

    def __init__(self, message, gain):
        super().__init__(message)
        self.gain = gain


def gain_estimate(ramp_folder):
    values = read_values(ramp_folder / "ramp_params.txt",
                         ("ramp_t1_s", "reset_release_s"))
    blocks = read_wrdata(ramp_folder / "ramp_blocks.txt",
                         ("time", "v_node", "v_csc"))
    return csc_gain_estimate(blocks["time"], blocks["v_node"], blocks["v_csc"],
                             values["reset_release_s"], values["ramp_t1_s"])


def measure():
    header, netlist, folder = signoff_inputs()

    ramp_folder = run_bench("ramp", header, netlist, folder)

    # The CSC gain comes from the ramp run alone, so a later run that fails
    # (DeckError is a ValueError) or a fit that fails still leaves it judged
    try:
        noise_folder = run_bench("noise", header, netlist, folder)
        parameters, transfers = model_parameters(
            ramp_folder, noise_folder,
            lambda level: detector_leakage(header, level, folder))
    except (ValueError, InputError) as error:
        raise ChainError(str(error), gain_estimate(ramp_folder)) from None
    parameter_file = folder / "model_params.txt"
    write_parameters(parameter_file, parameters)

    frame_folder = run_bench("frame", header, netlist, folder)

    # Transistors and model at 0, I and 2I, after one dark warm-up frame.
    # Transistor transients are silent, so the model runs without its noise.
    frame = read_values(frame_folder / "frame_levels.txt",
                        ("tint_cycles", "photocurrent_a", "v_dark", "v_one",
                         "v_two"))
    current = frame["photocurrent_a"]
    levels = model_frames(parameter_file, [0.0, 0.0, current, 2.0 * current],
                          frame["tint_cycles"], folder / "model", noise=False)
    transistor = [frame["v_dark"], frame["v_one"], frame["v_two"]]
    error = step_error_pct(transistor, levels[1:])

    return [
        ("error_pct",    error),
        ("csc_gain",     transfers.csc_gain),
        ("cnode_ff",     parameters["cnode_f"] * 1e15),
        ("noise_e",      parameters["noise_e"]),
        ("cds_gain",     transfers.cds_gain),
        ("buffer_gain",  transfers.buf_p1),
        ("leakage_fa",   parameters["ileak_a"] * 1e15),
    ]


def main():
    try:
        figures = measure()
    except ChainError as error:
        # The rows of the figures left out fail as not measured
        print(f"model_bench: no model: {error}", file=sys.stderr)
        print(f"csc_gain = {error.gain:.6g}")
        return 0
    except (ValueError, DeckError, InputError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
