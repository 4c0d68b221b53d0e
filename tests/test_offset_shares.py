# ---------------------------------------------------------------------------
# test_offset_shares.py  Tests of the offset shares of each device
# ---------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys

import pytest

from tools.offset_shares import (Device, channel_devices,
                                 check_against_samples, offset_shares,
                                 pooled_sigmas, read_probe, read_probes,
                                 read_sigmas, shares_deck, sigma_deck,
                                 sigma_interval, sizes, total_v)
from tools.readers import InputError

from post_helpers import CASES, REPOSITORY

SMALL = CASES / "offset_small"


def run_report(folder, *extra):
    return subprocess.run(
        [sys.executable, "-m", "tools.offset_shares", "report",
         str(folder / "channel.spice"), str(folder / "sigma"),
         str(folder / "steps"), *extra],
        cwd=REPOSITORY, capture_output=True, text=True, timeout=120)


def copy_small(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(SMALL, folder)
    return folder


def mosfet(path, sigma_size=("2", "1")):
    return Device(path, "stage", "vt", "sky130_fd_pr__nfet_01v8",
                  (("w", sigma_size[0]), ("l", sigma_size[1])))


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def test_small_channel_devices():
    devices, logic = channel_devices(SMALL / "channel.spice")
    assert [device.path for device in devices] == \
        ["xch.xst.xmf", "xch.xst.xrl", "xch.xst.xcl"]
    assert [device.kind for device in devices] == \
        ["vt", "resistor", "capacitor"]
    assert devices[0].size == (("w", "2.8"), ("l", "0.5"), ("nf", "2"))
    assert devices[1].size == (("w", "0.35"), ("l", "20"))
    assert logic == ["xch.xinv"]


def test_every_channel_block_is_covered():
    devices, _ = channel_devices(REPOSITORY / "cells" / "cuna_channel.spice")
    blocks = {device.block for device in devices}
    assert blocks == {"cuna_bias", "cuna_follow", "cuna_hold", "cuna_reset",
                      "cuna_csc", "cuna_cds", "cuna_ota", "cuna_buf"}
    paths = [device.path for device in devices]
    assert len(paths) == len(set(paths))
    assert "xch.xlane.xcds.xota.xm1" in paths
    assert "xch.xbias.xfcasp.xm2" in paths


@pytest.mark.parametrize("old, new, reason", [
    ("l=0.5  nf=2", "l=0.5  nf=2  m=2", "multiplier"),
    ("sky130_fd_pr__nfet_03v3_nvt", "nokit_nfet_03v3", "unknown"),
    ("w=10  l=10", "w=10", "no l"),
    ("w=10  l=10", "w=ten  l=10", "not a number"),
    (".ends stage", "", "inside"),
])
def test_bad_netlist_fails(tmp_path, old, new, reason):
    folder = copy_small(tmp_path)
    path = folder / "stage.spice"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(InputError, match=reason):
        channel_devices(folder / "channel.spice")


def test_missing_include_fails(tmp_path):
    folder = copy_small(tmp_path)
    (folder / "stage.spice").unlink()
    with pytest.raises(InputError, match="not found"):
        channel_devices(folder / "channel.spice")


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_sigma_deck_copies_each_size():
    devices, _ = channel_devices(SMALL / "channel.spice")
    deck = sigma_deck(devices, {"vt": 3, "resistor": 5, "capacitor": 2})
    assert deck.count("sky130_fd_pr__nfet_03v3_nvt w=2.8 l=0.5 nf=2") == 3
    assert deck.count("sky130_fd_pr__res_high_po w=0.35 l=20") == 5
    assert deck.count("sky130_fd_pr__cap_mim_m3_1 w=10 l=10") == 2
    assert "@m.xs0c2.msky130_fd_pr__nfet_03v3_nvt[delvto]" in deck
    assert "@r.xs1c4.rbody[resistance] + @r.xs1c4.rhead[resistance]" in deck
    assert 'echo "size 2 sigma $&sigma"' in deck


def test_shares_deck_steps_one_device_a_probe():
    devices, _ = channel_devices(SMALL / "channel.spice")
    bench = "title\nXCH in out vdd 0 cuna_channel\n.tran 1n 1u\n.control\n" \
            "run\n.endc\n.end\n"
    deck = shares_deck(devices, bench)
    assert ".csparam probe = {probe}" in deck
    assert "if probe = 1\n  let old0 = " \
           "@m.xch.xst.xmf.msky130_fd_pr__nfet_03v3_nvt[delvto]" in deck
    assert "= old0 + 0.002\n" in deck
    assert "alter @r.xch.xst.xrl.rhead[resistance] = old1 * 1.002" in deck
    assert "if probe = 3\n  let old0 = @c.xch.xst.xcl.c1[capacitance]" in deck
    assert "if probe = 4" not in deck


def test_shares_deck_needs_a_control_block():
    devices, _ = channel_devices(SMALL / "channel.spice")
    with pytest.raises(InputError, match="control"):
        shares_deck(devices, "title\nXCH in out vdd 0 cuna_channel\n.end\n")


# ---------------------------------------------------------------------------
# Shares
# ---------------------------------------------------------------------------

def test_shares_known_answer():
    devices, _ = channel_devices(SMALL / "channel.spice")
    shares = offset_shares(devices, [5e-3, 4e-3, 1e-3], 1.0,
                           [0.9982, 1.0004, 1.0])
    assert [share.device.path for share in shares] == \
        ["xch.xst.xmf", "xch.xst.xrl", "xch.xst.xcl"]
    assert shares[0].sensitivity == pytest.approx(-0.9, rel=1e-6)
    assert shares[0].share_v == pytest.approx(4.5e-3, rel=1e-6)
    assert shares[1].sensitivity == pytest.approx(0.2, rel=1e-6)
    assert shares[1].share_v == pytest.approx(0.8e-3, rel=1e-6)
    assert shares[2].share_v == 0.0
    assert total_v(shares) == pytest.approx(math.hypot(4.5e-3, 0.8e-3))


@pytest.mark.parametrize("levels, first", [
    ([0.999, 1.002], "xch.xb"),
    ([0.996, 1.001], "xch.xa"),
])
def test_largest_share_first_in_either_order(levels, first):
    devices = [mosfet("xch.xa"), mosfet("xch.xb")]
    shares = offset_shares(devices, [1e-3], 1.0, levels)
    assert shares[0].device.path == first
    assert shares[0].share_v > shares[1].share_v


def test_shares_refuse_a_missing_level():
    devices = [mosfet("xch.xa"), mosfet("xch.xb")]
    with pytest.raises(ValueError, match="stepped levels"):
        offset_shares(devices, [1e-3], 1.0, [0.999])


def test_sizes_group_equal_devices():
    devices = [mosfet("xch.xa"), mosfet("xch.xb"), mosfet("xch.xc", ("4", "1"))]
    assert list(sizes(devices).values()) == [0, 1]


def test_pooled_sigma_is_rms():
    assert pooled_sigmas([[3.0, 1.0], [4.0, 1.0]]) == \
        pytest.approx([math.sqrt(12.5), 1.0])
    with pytest.raises(ValueError):
        pooled_sigmas([[3.0], [4.0, 1.0]])


# ---------------------------------------------------------------------------
# Sample check
# ---------------------------------------------------------------------------

def test_sigma_interval_for_twenty_samples():
    low, high = sigma_interval(20)
    assert low == pytest.approx(math.sqrt(8.907 / 19), abs=3e-3)
    assert high == pytest.approx(math.sqrt(32.852 / 19), abs=3e-3)


@pytest.mark.parametrize("sample, inside", [
    (5.0, True), (3.0, False), (7.0, False), (2.5, False), (10.0, False)])
def test_check_against_samples(sample, inside):
    ratio, result = check_against_samples(5.0, sample, 20)
    assert ratio == pytest.approx(sample / 5.0)
    assert result is inside


def test_check_refuses_a_zero_sigma():
    with pytest.raises(ValueError):
        check_against_samples(5.0, 0.0, 20)


# ---------------------------------------------------------------------------
# Logs and the report
# ---------------------------------------------------------------------------

def test_report_known_answer():
    completed = run_report(SMALL, "4.6", "20")
    assert completed.returncode == 0, completed.stderr
    assert "offset_shares_mv = 4.571" in completed.stdout
    rows = [line.split() for line in completed.stdout.splitlines()
            if line.startswith("xch.")]
    assert [row[0] for row in rows] == \
        ["xch.xst.xmf", "xch.xst.xrl", "xch.xst.xcl"]
    assert rows[0][-2:] == ["4.500", "0.9694"]


def test_report_fails_outside_the_sample_interval():
    completed = run_report(SMALL, "9.2", "20")
    assert completed.returncode == 1
    assert "outside" in completed.stderr


def test_report_fails_on_a_missing_probe(tmp_path):
    folder = copy_small(tmp_path)
    shutil.rmtree(folder / "steps" / "probe_2")
    completed = run_report(folder)
    assert completed.returncode == 1
    assert "no run of probe 2" in completed.stderr
    assert "offset_shares_mv" not in completed.stdout


def test_report_fails_on_a_missing_sigma(tmp_path):
    folder = copy_small(tmp_path)
    path = folder / "sigma" / "sample_2" / "run.log"
    path.write_text(path.read_text().replace("size 1 sigma 0.004\n", ""))
    completed = run_report(folder)
    assert completed.returncode == 1
    assert "no sigma for size 1" in completed.stderr


def test_probe_log_garbled(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("vdark               =  nan\nprobe = 1.000000e+00\n")
    with pytest.raises(InputError):
        read_probe(path)
    path.write_text("vdark = 1.0\n")
    with pytest.raises(InputError, match="one of each"):
        read_probe(path)


def test_probe_run_twice(tmp_path):
    for name in ("one", "two"):
        (tmp_path / name).write_text("vdark = 1.0\nprobe = 0\n")
    with pytest.raises(InputError, match="twice"):
        read_probes([tmp_path / "one", tmp_path / "two"], 0)


def test_sigma_log_garbled(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("size 0 sigma 0.005\nsize 1 sigma abc\n")
    with pytest.raises(InputError):
        read_sigmas(path, 2)
    path.write_text("size 0 sigma 0.005\nsize 0 sigma 0.004\n")
    with pytest.raises(InputError, match="twice"):
        read_sigmas(path, 1)
    path.write_text("size 0 sigma 0\n")
    with pytest.raises(InputError, match="above 0"):
        read_sigmas(path, 1)


def test_sigma_log_missing(tmp_path):
    with pytest.raises(InputError, match="not found"):
        read_sigmas(tmp_path / "run.log", 1)
