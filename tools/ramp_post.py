# ---------------------------------------------------------------------------
# ramp_post.py  Ramp bench swing, INL and node capacitance
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

from tools.ramp import cnode_from_ramp, ramp_swing
from tools.readers import post_main, read_values, read_wrdata

PARAMETERS   = ("ramp_t0_s", "ramp_t1_s", "photocurrent_a", "dark_current_a")
ELECTRON     = 1.602176634e-19
INL_LIMIT    = 1.0      # percent
NODE_FIT_END = 0.25     # fraction of the swing window
NODE_SIGN    = -1


def measure(folder):
    folder = Path(folder)
    params = read_values(folder / "ramp_params.txt", PARAMETERS)
    ramp = read_wrdata(folder / "ramp.txt", ("time", "v_col", "v_node"))
    t0 = params["ramp_t0_s"]
    time = ramp["time"]

    swing = ramp_swing(time, ramp["v_col"], t0, limit_pct=INL_LIMIT,
                       t_stop=params["ramp_t1_s"])

    # The node is fitted over the start of the window only, where the CSC
    # is nearest its reset operating point and its input capacitance.
    fit_end = t0 + NODE_FIT_END * (swing.t_end_s - t0)
    cnode = cnode_from_ramp(time, ramp["v_node"], params["photocurrent_a"],
                            t0, fit_end, expected_sign=NODE_SIGN)

    # Photo and dark charge that the node takes over the window
    charge = (params["photocurrent_a"] + params["dark_current_a"]) * (swing.t_end_s - t0)

    return [
        ("swing_v",  swing.swing_v),
        ("inl_pct",  swing.inl_pct),
        ("cnode_ff", cnode * 1e15),
        ("range_e",  charge / ELECTRON),
    ]


def main():
    return post_main("ramp_post", measure)


if __name__ == "__main__":
    sys.exit(main())
