# ------------------------------------------------------------------------------
# test_model.py  Channel model, its fits and its bench plumbing
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from tools.frame_timing import frame_timing
from tools.model_bench import model_frames
from tools.model_fit import (csc_gain_estimate, fit_transfers,
                             step_error_pct)
from tools.spice_deck import (DeckError, flatten, run_ngspice,
                              standard_cells, subcircuit_names)

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CHARGE = 1.602176634e-19


# ------------------------------------------------------------------------------
# Synthetic ramp with known transfers
# ------------------------------------------------------------------------------

RELEASE = 4e-6
CLAMP   = 7e-6
T0      = 7.5e-6
T1      = 30e-6
SLOPE   = 400.0      # V/s of node fall
GAIN    = 50.0
CURVE   = -200.0     # 1/V
CDS     = 2.0
BUFFER  = 0.85
FLOOR   = 0.35


def synthetic_ramp(gain=GAIN, cds=CDS, buffer=BUFFER, column_sign=-1, curve=CURVE):
    time = np.linspace(0.0, T1, 3001)
    drop = np.clip(time - RELEASE, 0.0, None) * SLOPE
    v_node = 1.0 - drop
    v_csc = 0.7 + gain * drop + curve * drop ** 2
    csc_clamp = np.interp(CLAMP, time, v_csc)
    v_cds = np.where(time < CLAMP, 1.2, 1.2 - cds * (v_csc - csc_clamp))
    v_col = 1.15 + buffer * (v_cds - 1.2)
    if column_sign < 0:
        v_col = np.maximum(v_col, FLOOR)
    else:
        v_col = 2 * 1.15 - np.maximum(v_col, FLOOR)
    return time, v_node, v_csc, v_cds, v_col


def test_fit_recovers_known_transfers():
    fit = fit_transfers(*synthetic_ramp(), RELEASE, CLAMP, T0, T1)
    assert fit.csc_gain == pytest.approx(GAIN, rel=1e-3)
    assert fit.csc_p2 == pytest.approx(CURVE, rel=1e-2)
    assert fit.cds_gain == pytest.approx(CDS, rel=1e-3)
    assert fit.cds_dark == pytest.approx(1.2, abs=1e-4)
    assert fit.buf_p1 == pytest.approx(BUFFER, rel=1e-3)
    assert fit.buf_dark == pytest.approx(1.15, abs=1e-4)
    assert fit.buf_low >= FLOOR - 1e-9


def test_fit_sees_a_halved_gain():
    fit = fit_transfers(*synthetic_ramp(gain=GAIN / 2), RELEASE, CLAMP, T0, T1)
    assert fit.csc_gain == pytest.approx(GAIN / 2, rel=1e-3)


def test_fit_rejects_a_rising_column():
    with pytest.raises(ValueError, match="rises"):
        fit_transfers(*synthetic_ramp(column_sign=+1), RELEASE, CLAMP, T0, T1)


def test_fit_rejects_a_falling_csc():
    time, v_node, v_csc, v_cds, v_col = synthetic_ramp()
    with pytest.raises(ValueError, match="CSC gain"):
        fit_transfers(time, v_node, 1.4 - v_csc, v_cds, v_col,
                      RELEASE, CLAMP, T0, T1)


def test_fit_rejects_times_out_of_order():
    with pytest.raises(ValueError, match="order"):
        fit_transfers(*synthetic_ramp(), CLAMP, RELEASE, T0, T1)


def test_fit_rejects_a_garbled_record():
    time, v_node, v_csc, v_cds, v_col = synthetic_ramp()
    v_csc = v_csc.copy()
    v_csc[10] = np.nan
    with pytest.raises(ValueError):
        fit_transfers(time, v_node, v_csc, v_cds, v_col, RELEASE, CLAMP, T0, T1)


def test_gain_estimate_keeps_its_sign():
    time, v_node, v_csc, _, _ = synthetic_ramp(gain=3.0, curve=0.0)
    assert csc_gain_estimate(time, v_node, v_csc, RELEASE, 10e-6) == \
        pytest.approx(3.0, rel=0.05)
    flat = np.full_like(v_csc, 0.7)
    assert csc_gain_estimate(time, v_node, flat, RELEASE, 10e-6) == \
        pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Step agreement
# ------------------------------------------------------------------------------

def test_step_error_known_answer():
    transistor = [1.2, 1.0, 0.8]
    model = [1.2, 0.99, 0.8]
    assert step_error_pct(transistor, model) == pytest.approx(5.0)


def test_step_error_takes_the_worst_either_way():
    transistor = [1.2, 1.0, 0.8]
    worse_at_one = [1.2, 0.98, 0.79]
    worse_at_two = [1.2, 0.99, 0.76]
    assert step_error_pct(transistor, worse_at_one) == pytest.approx(10.0)
    assert step_error_pct(transistor, worse_at_two) == pytest.approx(10.0)


def test_step_error_rejects_a_rising_column():
    with pytest.raises(ValueError, match="fall"):
        step_error_pct([1.0, 1.2, 1.4], [1.0, 1.2, 1.4])


def test_step_error_rejects_missing_levels():
    with pytest.raises(ValueError):
        step_error_pct([1.2, 1.0], [1.2, 1.0, 0.8])


# ------------------------------------------------------------------------------
# Model frames in Icarus
# ------------------------------------------------------------------------------

def linear_step(current, tint):
    """Column step of the linear parameter case, from the model's equations."""
    timing = frame_timing()
    charge = current * tint * timing["tclk"]
    return charge / 7e-13 * 50.0 * 2.0 * 0.85


def test_model_steps_follow_the_equations(tmp_path):
    current = 20000 * CHARGE / 20e-6
    levels = model_frames(CASES / "model_params_linear.txt",
                          [0.0, 0.0, current, 2 * current], 20, tmp_path,
                          noise=False)
    assert levels[1] - levels[2] == pytest.approx(linear_step(current, 20), rel=1e-3)
    assert levels[1] - levels[3] == pytest.approx(linear_step(2 * current, 20), rel=1e-3)


def test_model_tint_scales_the_step(tmp_path):
    current = 10000 * CHARGE / 20e-6
    levels = model_frames(CASES / "model_params_linear.txt",
                          [0.0, 0.0, current], 40, tmp_path, noise=False)
    assert levels[1] - levels[2] == pytest.approx(linear_step(current, 40), rel=1e-3)


def test_model_noise_is_seeded(tmp_path):
    currents = [0.0] * 6
    first = model_frames(CASES / "model_params_linear.txt", currents, 20,
                         tmp_path / "a", seed=7)
    again = model_frames(CASES / "model_params_linear.txt", currents, 20,
                         tmp_path / "b", seed=7)
    other = model_frames(CASES / "model_params_linear.txt", currents, 20,
                         tmp_path / "c", seed=8)
    assert first == again
    assert first != other
    quiet = model_frames(CASES / "model_params_linear.txt", currents, 20,
                         tmp_path / "d", noise=False)
    assert max(quiet[1:]) - min(quiet[1:]) < 1e-9


@pytest.mark.parametrize("case", ["model_params_garbled.txt",
                                  "model_params_unknown.txt",
                                  "no_such_parameters.txt"])
def test_model_refuses_bad_parameters(tmp_path, case):
    with pytest.raises(DeckError):
        model_frames(CASES / case, [0.0, 0.0], 20, tmp_path)


# ------------------------------------------------------------------------------
# Decks on the sign-off netlist
# ------------------------------------------------------------------------------

def test_flatten_inlines_and_skips_provided_cells(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "leaf.spice").write_text(
        ".subckt leaf a b\nR1 a b 1k\n.ends leaf\n")
    (tmp_path / "cells" / "top.spice").write_text(
        ".include leaf.spice\n.subckt top a\nX1 a 0 leaf\n.ends top\n")
    (tmp_path / "bench.sp").write_text(
        "title line\n.include cells/top.spice\nX0 n top\n.end\n")
    text = flatten(tmp_path / "bench.sp", {"leaf"})
    assert "title line" not in text
    assert ".subckt top a" in text
    assert ".subckt leaf" not in text
    assert ".end\n" not in text.replace(".ends", "")
    assert subcircuit_names(text) == {"top"}


def test_flatten_fails_on_a_missing_include(tmp_path):
    (tmp_path / "bench.sp").write_text("title\n.include nowhere.spice\n")
    with pytest.raises(DeckError, match="cannot read"):
        flatten(tmp_path / "bench.sp", set())


def test_standard_cells_takes_only_the_named(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt cell_a x\nR1 x 0 1\n.ends\n"
                       ".subckt cell_b x\nR1 x 0 2\n.ends\n")
    text = standard_cells({"cell_b"}, library)
    assert "cell_b" in text and "cell_a" not in text
    with pytest.raises(DeckError, match="no subcircuit"):
        standard_cells({"cell_c"}, library)


def test_run_ngspice_fails_on_an_error(tmp_path):
    good = "good deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    run_ngspice(good, tmp_path / "good")
    bad = "bad deck\nR1 a 0 1k\nX1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(DeckError):
        run_ngspice(bad, tmp_path / "bad")


def _bench_runs(monkeypatch, tmp_path, failing):
    """Stand the block runs in for ngspice: the named run fails, and the ramp
    run leaves a gain of 37.5 behind."""
    import tools.model_bench as model_bench

    def run_bench(name, header, netlist, folder):
        if name == failing:
            raise DeckError(f"{name}/run.sp: Error: incomplete or empty netlist")
        return Path(folder) / name

    monkeypatch.setattr(model_bench, "run_bench", run_bench)
    monkeypatch.setattr(model_bench, "gain_estimate", lambda folder: 37.5)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return model_bench


def test_failed_noise_run_still_reports_the_ramp_gain(monkeypatch, tmp_path, capsys):
    model_bench = _bench_runs(monkeypatch, tmp_path, "noise")
    assert model_bench.main() == 0
    out, err = capsys.readouterr()
    assert out.strip().splitlines() == ["csc_gain = 37.5"]
    assert "no model: noise/run.sp" in err


def test_failed_ramp_run_reports_nothing(monkeypatch, tmp_path, capsys):
    model_bench = _bench_runs(monkeypatch, tmp_path, "ramp")
    assert model_bench.main() == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "ramp/run.sp" in err


# ------------------------------------------------------------------------------
# Long records
# ------------------------------------------------------------------------------

from tools.model_runs import linearity, read_noise  # noqa: E402


def test_linearity_of_a_straight_line_is_zero():
    charges = np.linspace(0.0, 36000.0, 65)
    levels = 1.2 - 2e-5 * charges
    inl, full_scale = linearity(charges, levels)
    assert inl == pytest.approx(0.0, abs=1e-9)
    assert full_scale == pytest.approx(0.72)


def test_linearity_known_bow():
    charges = np.linspace(0.0, 1.0, 101)
    steps = charges + 0.04 * charges * (1 - charges)
    inl, _ = linearity(charges, 1.0 - steps)
    # a bow a c (1 - c) lies at most a/6 from its least-squares line, at the ends
    assert inl == pytest.approx(0.04 / 6 / steps[-1] * 100, rel=0.02)


def test_linearity_rejects_a_rising_column_and_bad_input():
    charges = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError, match="fall"):
        linearity(charges, 1.0 + charges)
    with pytest.raises(ValueError):
        linearity(charges[::-1], 1.0 - charges)
    with pytest.raises(ValueError):
        linearity(charges, (1.0 - charges)[:-1])


def test_read_noise_known_answer():
    generator = np.random.default_rng(3)
    levels = 1.0 + generator.normal(0.0, 1e-3, 20000)
    assert read_noise(levels, 2e-5) == pytest.approx(50.0, rel=0.02)
    assert read_noise(levels, 4e-5) == pytest.approx(25.0, rel=0.02)


def test_read_noise_rejects_short_records_and_bad_gain():
    with pytest.raises(ValueError):
        read_noise([1.0, 1.0, 1.0], 1e-5)
    with pytest.raises(ValueError):
        read_noise(np.ones(20), -1e-5)


# ------------------------------------------------------------------------------
# Column pattern on the model
# ------------------------------------------------------------------------------

from tools.model_runs import column_pattern, column_reads  # noqa: E402
from tools.readers import InputError  # noqa: E402


def test_column_pattern_follows_the_transistor_bench():
    pattern, ramp, step = column_pattern()
    assert len(pattern) == 32 and pattern.count(0.0) == 1
    assert step == pytest.approx(1 / 32)
    assert ramp[0] == pytest.approx(step) and ramp[31] == pytest.approx(1.0)


def test_column_pattern_refuses_a_short_bench(tmp_path):
    deck = tmp_path / "column.sp"
    deck.write_text(".param ramp_step = {1/32}\n")
    with pytest.raises(InputError):
        column_pattern(deck)


def test_column_reads_in_order(tmp_path):
    current = 10000 * CHARGE / 20e-6
    frames = [[0.0] * 32, [current * (k + 1) / 32 for k in range(32)]]
    _, lit = column_reads(CASES / "model_params_linear.txt", frames, 20, tmp_path)
    steps = lit[0] - lit
    assert np.all(np.diff(lit) < 0)
    assert lit[0] - lit[31] == pytest.approx(linear_step(current, 20) * 31 / 32, rel=1e-3)
    assert steps[0] == 0.0
