# ---------------------------------------------------------------------------
# noise_post.py  Noise bench figures in electrons, CSC and SF lanes
# ---------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from tools.cds_noise import (CHARGE, enc_electrons, ktc_electrons,
                             total_electrons, weighted_output_noise)
from tools.noise_shares import check_sum, device_shares, write_table
from tools.ramp import node_capacitance, slope_fit
from tools.readers import InputError, post_main, read_values, read_wrdata
from tools.subcircuits import deck_text, gated_mosfets, subcircuits

PARAMETERS = ("photocurrent_a", "photocurrent_double_a", "ramp_t0_s",
              "ramp_t1_s", "cds_t_s", "f1_hz", "f2_hz", "c_cds_f", "temp_c",
              "full_scale_e")
DECK       = "run.sp"

# The CDS stage's switches; its other MOSFETs are the OTA's
SWITCH_PORTS = ("shr", "shr_n", "shs", "shs_n")

# Power that the other lane's devices may put at a lane's output, against
# the lane's own. The lanes share only ideal sources, so it is zero.
FOREIGN_TOLERANCE = 1e-6


# ---------------------------------------------------------------------------
# Lanes
# ---------------------------------------------------------------------------

def is_sf_device(instance):
    """Devices of the SF lane: its channel and the bench parts named _sf."""
    return instance.startswith("xsf.") or instance.endswith("_sf")


@dataclass(frozen=True)
class Lane:
    label: str
    sf: bool
    stage: str              # ramp column of the input cell's output
    signs: tuple            # node, stage, CDS output and column slopes
    ramps: tuple
    psd: str
    devices: str
    table: str
    cell: str               # input cell and its instance path
    cell_path: str
    cds_path: str
    detector: str

    def owns(self, instance):
        return is_sf_device(instance) == self.sf


# The CSC output rises as the node falls, and the CDS inverts; the follower
# falls with the node, so its CDS output and column rise
CSC = Lane(label="CSC", sf=False, stage="v_csc", signs=(-1, +1, -1, -1),
           ramps=("noise_ramp.txt", "noise_ramp_double.txt"),
           psd="noise_psd.txt", devices="noise_devices.txt",
           table="noise_shares.txt", cell="cuna_csc",
           cell_path="xch.xlane.xcsc", cds_path="xch.xlane.xcds",
           detector="xdleak")
SF  = Lane(label="SF", sf=True, stage="v_sf", signs=(-1, -1, +1, +1),
           ramps=("noise_ramp_sf.txt", "noise_ramp_double_sf.txt"),
           psd="noise_psd_sf.txt", devices="noise_devices_sf.txt",
           table="noise_shares_sf.txt", cell="cuna_sf",
           cell_path="xsf.xlane.xsf", cds_path="xsf.xlane.xcds",
           detector="xdleak_sf")
LANES = (CSC, SF)


@dataclass(frozen=True)
class LaneNoise:
    enc: float
    weighted: float
    ktc: float
    cnode: float
    gain: float
    cds_gain: float
    conversion: float       # V/C at the CDS output
    column: float           # V/C at the column
    top_share: float
    input_share: float
    ota_share: float
    leakage_share: float
    other_share: float


# ---------------------------------------------------------------------------
# Ramps
# ---------------------------------------------------------------------------

def _direction(sign):
    return "fall" if sign < 0 else "rise"


def _follows(slope, expected_sign):
    return slope != 0.0 and (slope > 0) == (expected_sign > 0)


def _slope(time, values, t0, t1, name, expected_sign):
    slope, _ = slope_fit(time, values, t0, t1)
    if not _follows(slope, expected_sign):
        raise ValueError(f"{name} slope is {slope:.6g} V/s, "
                         f"but it should {_direction(expected_sign)}")
    return slope


def _check_step(name, slope, expected_sign):
    if not _follows(slope, expected_sign):
        raise ValueError(f"{name} slope grows by {slope:.6g} V/s with the "
                         f"second ramp, but it should "
                         f"{_direction(expected_sign)} faster")


def ramp_steps(folder, lane, t0, t1):
    """Slopes that the second ramp's extra photocurrent alone adds, so that
    a current flowing in both ramps cancels."""
    columns = ("v_node", lane.stage, "v_out", "v_col")
    slopes = []
    for name in lane.ramps:
        ramp = read_wrdata(Path(folder) / name, ("time", *columns))
        slopes.append([_slope(ramp["time"], ramp[column], t0, t1,
                              f"{lane.label} {column}", sign)
                       for column, sign in zip(columns, lane.signs)])
    steps = [double - single for single, double in zip(*slopes)]
    for column, step, sign in zip(columns, steps, lane.signs):
        _check_step(f"{lane.label} {column}", step, sign)
    return steps


# ---------------------------------------------------------------------------
# Share groups
# ---------------------------------------------------------------------------

def _group(lane, name, instances, by_instance):
    if not instances:
        raise InputError(f"{lane.label} lane: the netlist gives no {name}")
    missing = [instance for instance in instances
               if instance not in by_instance]
    if missing:
        raise InputError(f"{lane.label} lane: no noise share for the {name} "
                         f"{', '.join(missing[:4])}")
    return math.sqrt(sum(by_instance[instance] ** 2
                         for instance in instances))


def share_groups(lane, shares, cells):
    """Input device, CDS OTA, detector leakage and the lane's other
    devices, in e-."""
    by_instance = {share.instance: share.electrons for share in shares}
    if lane.cell not in cells:
        raise InputError(f"netlist has no subcircuit {lane.cell}")
    input_port = cells[lane.cell].ports[0]
    inputs = [f"{lane.cell_path}.{path}"
              for path in gated_mosfets(cells, lane.cell, (input_port,))]
    ota = [f"{lane.cds_path}.{path}"
           for path in gated_mosfets(cells, "cuna_cds", SWITCH_PORTS,
                                     exclude=True)]
    grouped = set(inputs) | set(ota) | {lane.detector}
    other = math.sqrt(sum(share.electrons ** 2 for share in shares
                          if share.instance not in grouped))
    return (_group(lane, "input device", inputs, by_instance),
            _group(lane, "CDS OTA", ota, by_instance),
            _group(lane, "detector", [lane.detector], by_instance),
            other)


def own_shares(lane, shares):
    own = [share for share in shares if lane.owns(share.instance)]
    if not own:
        raise InputError(f"{lane.label} lane: no device of its own in "
                         f"{lane.devices}")
    own_power = sum(share.electrons ** 2 for share in own)
    foreign_power = sum(share.electrons ** 2 for share in shares
                        if not lane.owns(share.instance))
    if foreign_power > FOREIGN_TOLERANCE * own_power:
        raise ValueError(f"{lane.label} lane: the other lane's devices put "
                         f"{math.sqrt(foreign_power):.4g} e- at its output")
    return own


# ---------------------------------------------------------------------------
# One lane
# ---------------------------------------------------------------------------

def measure_lane(folder, lane, params, cells):
    folder = Path(folder)
    t0 = params["ramp_t0_s"]
    t1 = params["ramp_t1_s"]
    node_slope, stage_slope, out_slope, column_slope = \
        ramp_steps(folder, lane, t0, t1)
    current = params["photocurrent_double_a"] - params["photocurrent_a"]
    if current <= 0.0:
        raise ValueError(f"the second ramp's photocurrent is not larger "
                         f"({params['photocurrent_double_a']:.6g} A)")

    # gains and node capacitance
    duration = t1 - t0
    node_sign, _, out_sign, column_sign = lane.signs
    cnode = node_capacitance(current, duration, node_slope * duration,
                             expected_sign=node_sign)
    gain = abs(stage_slope / node_slope)
    cds_gain = abs(out_slope / stage_slope)
    conversion = 1.0 / node_capacitance(current, duration,
                                        out_slope * duration,
                                        expected_sign=out_sign)
    column = 1.0 / node_capacitance(current, duration,
                                    column_slope * duration,
                                    expected_sign=column_sign)

    # weighted noise and kT/C
    spectrum = read_wrdata(folder / lane.psd, ("frequency", "onoise_spectrum"))
    vrms = weighted_output_noise(spectrum["frequency"],
                                 spectrum["onoise_spectrum"] ** 2,
                                 params["cds_t_s"],
                                 params["f1_hz"], params["f2_hz"])
    weighted = enc_electrons(vrms, conversion)
    ktc = ktc_electrons(params["temp_c"], params["c_cds_f"], gain, cnode)

    # device shares of the weighted noise, the lane's own devices only
    shares = own_shares(lane, device_shares(folder / lane.devices,
                                            params["cds_t_s"],
                                            params["f1_hz"], params["f2_hz"],
                                            conversion))
    check_sum(shares, weighted)
    input_share, ota_share, leakage_share, other_share = \
        share_groups(lane, shares, cells)

    result = LaneNoise(enc=total_electrons(weighted, ktc), weighted=weighted,
                       ktc=ktc, cnode=cnode, gain=gain, cds_gain=cds_gain,
                       conversion=conversion, column=column,
                       top_share=shares[0].electrons, input_share=input_share,
                       ota_share=ota_share, leakage_share=leakage_share,
                       other_share=other_share)
    return result, shares


def dynamic_range(full_scale_e, lane_noise):
    """Full-scale charge over the lane's noise row."""
    if not math.isfinite(full_scale_e) or full_scale_e <= 0.0:
        raise ValueError(f"full scale must be positive, got {full_scale_e}")
    return full_scale_e / lane_noise.enc


def channel_noise(lane_noise):
    """The noise row less the bench detector's leakage, in quadrature."""
    enc, leakage = lane_noise.enc, lane_noise.leakage_share
    if not 0.0 <= leakage <= enc:
        raise ValueError(f"detector share {leakage:.6g} e- does not fit in "
                         f"the noise row's {enc:.6g} e-")
    return math.sqrt(enc ** 2 - leakage ** 2)


def lane_figures(lane_noise, prefix, gain_name):
    """A lane's printed figures; the CSC lane's names carry no prefix."""
    uv_per_e = CHARGE * 1e6
    return [
        (f"{prefix}enc_e",               lane_noise.enc),
        (f"{prefix}enc_weighted_e",      lane_noise.weighted),
        (f"{prefix}enc_ktc_e",           lane_noise.ktc),
        (f"{prefix}cnode_ff",            lane_noise.cnode * 1e15),
        (gain_name,                      lane_noise.gain),
        (f"{prefix}cds_gain_ramp",       lane_noise.cds_gain),
        (f"{prefix}conversion_uv_per_e", lane_noise.conversion * uv_per_e),
        (f"{prefix}noise_top_share_e",   lane_noise.top_share),
        (f"{prefix}column_uv_per_e",     lane_noise.column * uv_per_e),
        (f"{prefix}input_share_e",       lane_noise.input_share),
        (f"{prefix}ota_share_e",         lane_noise.ota_share),
        (f"{prefix}leakage_share_e",     lane_noise.leakage_share),
        (f"{prefix}other_share_e",       lane_noise.other_share),
    ]


# ---------------------------------------------------------------------------
# Both lanes
# ---------------------------------------------------------------------------

def measure(folder):
    folder = Path(folder)
    for lane in LANES:
        (folder / lane.table).unlink(missing_ok=True)
    params = read_values(folder / "noise_params.txt", PARAMETERS)
    cells = subcircuits(deck_text(folder / DECK), folder / DECK)

    results = {}
    tables = {}
    for lane in LANES:
        results[lane.label], tables[lane] = measure_lane(folder, lane,
                                                         params, cells)
    csc, sf = results["CSC"], results["SF"]
    channel = channel_noise(csc)
    for lane, shares in tables.items():
        write_table(folder / lane.table, shares, results[lane.label].weighted)

    return (lane_figures(csc, "", "csc_gain_ramp")
            + [("channel_noise_e", channel),
               ("dynamic_range", dynamic_range(params["full_scale_e"], csc))]
            + lane_figures(sf, "sf_", "sf_gain_ramp")
            + [("noise_saving", sf.enc / csc.enc)])


def main():
    return post_main("noise_post", measure)


if __name__ == "__main__":
    sys.exit(main())
