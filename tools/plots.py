# ---------------------------------------------------------------------------
# plots.py  Datasheet curves from the sign-off run folders
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from tools.ramp import ramp_swing  # noqa: E402
from tools.readers import InputError, read_values, read_wrdata  # noqa: E402

CORNERS = ("tt_27C_1v80", "ss_n40C_1v70", "ff_85C_1v90")
SIZE    = (6.4, 3.6)
DPI     = 90
SHARES  = 8


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

def ramp_plot(runs, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner in CORNERS:
        folder = runs / "ramp" / corner
        params = read_values(folder / "ramp_params.txt", ("ramp_t0_s", "ramp_t1_s"))
        ramp = read_wrdata(folder / "ramp.txt", ("time", "v_col"))
        t0 = params["ramp_t0_s"]
        swing = ramp_swing(ramp["time"], ramp["v_col"], t0, t_stop=params["ramp_t1_s"])
        inside = (ramp["time"] >= t0) & (ramp["time"] <= swing.t_end_s)
        time, column = ramp["time"][inside], ramp["v_col"][inside]
        line = np.polyval(np.polyfit(time, column, 1), time)
        top.plot(ramp["time"] * 1e6, ramp["v_col"], label=corner)
        bottom.plot(time * 1e6, (column - line) / swing.swing_v * 100, label=corner)
    top.set_ylabel("column (V)")
    top.legend(fontsize=7)
    bottom.set_ylabel("INL (% of swing)")
    bottom.set_xlabel("time (us)")
    save(figure, path)


def noise_plot(runs, corner, path):
    folder = runs / "noise" / corner
    spectrum = read_wrdata(folder / "noise_psd.txt", ("frequency", "onoise_spectrum"))
    params = read_values(folder / "noise_params.txt", ("cds_t_s",))
    frequency = spectrum["frequency"]
    weight = 4 * np.sin(np.pi * frequency * params["cds_t_s"]) ** 2
    shares = _shares(folder / "noise_shares.txt")

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    left.loglog(frequency, spectrum["onoise_spectrum"], label="CDS output")
    left.loglog(frequency, spectrum["onoise_spectrum"] * np.sqrt(weight),
                label="weighted, 4 sin²(πfT)")
    left.set_ylim(bottom=1e-9)
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("V/√Hz")
    left.legend(fontsize=7)
    names = [name for name, _ in shares][::-1]
    values = [value for _, value in shares][::-1]
    right.barh(range(len(values)), values)
    right.set_yticks(range(len(values)), names, fontsize=6)
    right.set_xlabel("weighted share (e- rms)")
    figure.suptitle(f"Noise at {corner}", fontsize=9)
    save(figure, path)


def _shares(path):
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split()[:2] != ["instance", "share_e"]:
        raise InputError(f"{path}: not a share table")
    shares = []
    for line in lines[1:SHARES + 1]:
        fields = line.split()
        shares.append((fields[0].replace("xch.xlane.", "").replace("xch.", ""),
                       float(fields[1])))
    return shares


def frame_plot(runs, path):
    wave = read_wrdata(runs / "frame" / "tt_27C_1v80" / "frame_wave.txt")
    time = wave["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(time, wave["v(col)"], label="column")
    top.plot(time, wave["v(xch.xlane.cds)"], label="CDS output")
    top.plot(time, wave["v(xch.xlane.csc)"], label="CSC output")
    top.set_ylabel("V")
    top.legend(fontsize=7)
    for offset, name in enumerate(("v(seq_shr)", "v(seq_shs)", "v(seq_sel)")):
        bottom.plot(time, wave[name] / max(wave[name]) * 0.8 + 1.1 * offset,
                    label=name[6:-1])
    bottom.set_yticks([])
    bottom.legend(fontsize=7, loc="upper right")
    bottom.set_xlabel("time (us)")
    save(figure, path)


def loop_plot(runs, path):
    figure, axes = plt.subplots(2, 2, figsize=(8.0, 4.8), sharex="col")
    for column, (bench, cases) in enumerate((("ota", ("clamp", "integrate, top",
                                                      "integrate, bottom", "hold")),
                                             ("replica", ("reset", "open", "fast")))):
        for index, case in enumerate(cases):
            loop = read_wrdata(runs / bench / "tt_27C_1v80" / f"loop{index}",
                               ("frequency", "tmag", "tph"))
            axes[0][column].semilogx(loop["frequency"], 20 * np.log10(loop["tmag"]), label=case)
            axes[1][column].semilogx(loop["frequency"], loop["tph"], label=case)
        axes[0][column].set_title("CDS OTA loop" if bench == "ota" else "Replica loop",
                                  fontsize=9)
        axes[0][column].axhline(0, color="grey", linewidth=0.5)
        axes[0][column].legend(fontsize=6)
        axes[1][column].set_xlabel("frequency (Hz)")
    axes[0][0].set_ylabel("gain (dB)")
    axes[1][0].set_ylabel("phase (deg)")
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves")
    parser.add_argument("--runs", default="build/signoff/cuna/spec")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    runs, out = Path(arguments.runs), Path(arguments.out)
    try:
        ramp_plot(runs, out / "plot_ramp.png")
        noise_plot(runs, "ff_85C_1v90", out / "plot_noise.png")
        frame_plot(runs, out / "plot_frame.png")
        loop_plot(runs, out / "plot_loops.png")
    except (ValueError, OSError, KeyError, IndexError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
