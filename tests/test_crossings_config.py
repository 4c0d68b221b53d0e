# ------------------------------------------------------------------------------
# test_crossings_config.py  Corner-crossing configuration generator
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from tools.crossings_config import CROSSINGS, crossings_config, main

ROOT = Path(__file__).resolve().parents[1]

CHANNEL = """
include = "signoff/cuna.limits.toml"

[library]
cells = ["cuna_csc", "cuna_bias"]
schematic = "cells/{cell}.spice"

[[bench]]
name = "csc"
deck = "benches/csc.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"
post = "python3 -m tools.noise_post"

[[spec]]
name = "short_tint_ratio"
figure = "short.ratio_error_pct"
max = 2
"""


def write(tmp_path, text):
    path = tmp_path / "channel.toml"
    path.write_text(text)
    return path


def test_crossings_keep_benches_and_drop_rows(tmp_path):
    generated = tomllib.loads(crossings_config(write(tmp_path, CHANNEL)))
    assert [corner["name"] for corner in generated["corner"]] == \
        [corner["name"] for corner in CROSSINGS]
    assert [bench["name"] for bench in generated["bench"]] == ["csc", "noise"]
    assert generated["bench"][1]["post"] == "python3 -m tools.noise_post"
    assert generated["library"]["cells"] == ["cuna_csc", "cuna_bias"]
    assert "spec" not in generated and "include" not in generated


def test_crossings_leave_the_locked_corners_out():
    locked = tomllib.loads((ROOT / "signoff" / "cuna.limits.toml").read_text())
    locked_names = {corner["name"] for corner in locked["corner"]}
    crossing_names = {corner["name"] for corner in CROSSINGS}
    assert not locked_names & crossing_names
    fast_low = [corner for corner in CROSSINGS
                if corner["process"] == "ff" and corner["vdd"] == 1.7]
    slow_low_passives = [corner for corner in CROSSINGS
                         if corner["process"] == "ss" and corner["res"] == "low"]
    assert fast_low and slow_low_passives


def test_channel_without_benches_fails(tmp_path):
    path = write(tmp_path, '[library]\ncells = ["cuna_csc"]\n')
    with pytest.raises(ValueError):
        crossings_config(path)


def test_missing_or_garbled_channel_fails(tmp_path):
    output = tmp_path / "out.toml"
    assert main(["crossings_config.py", str(tmp_path / "absent.toml"), str(output)]) == 1
    garbled = write(tmp_path, "[library\ncells = 3\n")
    assert main(["crossings_config.py", str(garbled), str(output)]) == 1
    assert not output.exists()
