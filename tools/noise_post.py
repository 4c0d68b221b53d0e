# ---------------------------------------------------------------------------
# noise_post.py  Noise bench figures in electrons
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

from tools.cds_noise import (CHARGE, enc_electrons, ktc_electrons,
                             total_electrons, weighted_output_noise)
from tools.noise_shares import check_sum, device_shares, write_table
from tools.ramp import node_capacitance, slope_fit
from tools.readers import post_main, read_values, read_wrdata

PARAMETERS = ("photocurrent_a", "photocurrent_double_a", "ramp_t0_s",
              "ramp_t1_s", "cds_t_s", "f1_hz", "f2_hz", "c_cds_f", "temp_c")
RAMPS      = ("noise_ramp.txt", "noise_ramp_double.txt")

# The node falls, the CSC output rises and the CDS output falls
NODE_SIGN = -1
CSC_SIGN  = +1
OUT_SIGN  = -1


def _slope(time, values, t0, t1, name, expected_sign):
    slope, _ = slope_fit(time, values, t0, t1)
    if slope == 0.0 or (slope > 0) != (expected_sign > 0):
        direction = "fall" if expected_sign < 0 else "rise"
        raise ValueError(f"{name} slope is {slope:.6g} V/s, "
                         f"but it should {direction}")
    return slope


def _check_step(name, slope, expected_sign):
    if slope == 0.0 or (slope > 0) != (expected_sign > 0):
        direction = "fall" if expected_sign < 0 else "rise"
        raise ValueError(f"{name} slope grows by {slope:.6g} V/s with the "
                         f"second ramp, but it should {direction} faster")


def measure(folder):
    folder = Path(folder)
    table = folder / "noise_shares.txt"
    table.unlink(missing_ok=True)
    params = read_values(folder / "noise_params.txt", PARAMETERS)
    spectrum = read_wrdata(folder / "noise_psd.txt",
                           ("frequency", "onoise_spectrum"))
    ramps = [read_wrdata(folder / name, ("time", "v_node", "v_csc", "v_out"))
             for name in RAMPS]

    # Slopes of both ramps. Their differences belong to the extra
    # photocurrent alone, so a current that flows in both cancels.
    t0 = params["ramp_t0_s"]
    t1 = params["ramp_t1_s"]
    slopes = []
    for ramp in ramps:
        time = ramp["time"]
        slopes.append((_slope(time, ramp["v_node"], t0, t1, "v_node", NODE_SIGN),
                       _slope(time, ramp["v_csc"], t0, t1, "v_csc", CSC_SIGN),
                       _slope(time, ramp["v_out"], t0, t1, "v_out", OUT_SIGN)))
    node_slope, csc_slope, out_slope = (double - single for single, double
                                        in zip(*slopes))
    current = params["photocurrent_double_a"] - params["photocurrent_a"]
    if current <= 0.0:
        raise ValueError(f"the second ramp's photocurrent is not larger "
                         f"({params['photocurrent_double_a']:.6g} A)")
    _check_step("v_node", node_slope, NODE_SIGN)
    _check_step("v_csc", csc_slope, CSC_SIGN)
    _check_step("v_out", out_slope, OUT_SIGN)

    # gains and node capacitance
    duration = t1 - t0
    cnode = node_capacitance(current, duration, node_slope * duration,
                             expected_sign=NODE_SIGN)
    csc_gain = abs(csc_slope / node_slope)
    cds_gain = abs(out_slope / csc_slope)
    conversion = 1.0 / node_capacitance(current, duration,
                                        out_slope * duration,
                                        expected_sign=OUT_SIGN)

    # weighted noise and kT/C
    vrms = weighted_output_noise(spectrum["frequency"],
                                 spectrum["onoise_spectrum"] ** 2,
                                 params["cds_t_s"],
                                 params["f1_hz"], params["f2_hz"])
    weighted = enc_electrons(vrms, conversion)
    ktc = ktc_electrons(params["temp_c"], params["c_cds_f"], csc_gain, cnode)

    # device shares of the weighted noise
    shares = device_shares(folder / "noise_devices.txt", params["cds_t_s"],
                           params["f1_hz"], params["f2_hz"], conversion)
    check_sum(shares, weighted)
    write_table(table, shares, weighted)

    return [
        ("enc_e",               total_electrons(weighted, ktc)),
        ("enc_weighted_e",      weighted),
        ("enc_ktc_e",           ktc),
        ("cnode_ff",            cnode * 1e15),
        ("csc_gain_ramp",       csc_gain),
        ("cds_gain_ramp",       cds_gain),
        ("conversion_uv_per_e", conversion * CHARGE * 1e6),
        ("noise_top_share_e",   shares[0].electrons),
    ]


def main():
    return post_main("noise_post", measure)


if __name__ == "__main__":
    sys.exit(main())
