# ---------------------------------------------------------------------------
# noise_shares.py  CDS-weighted noise shares of each device
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

import numpy as np

from tools.cds_noise import enc_electrons, weighted_output_noise
from tools.readers import InputError, read_wrdata

SUM_TOLERANCE  = 0.03       # shares against the weighted total, in power
PART_TOLERANCE = 1e-3       # components against their device total, in power

# Suffixes that ngspice appends to a device total for each of its sources
PARTS   = ("1overf", "thermal", "id", "igb", "igd", "igs", "rbdb", "rbpb",
           "rbpd", "rbps", "rbsb", "rd", "rg", "rs")
FLICKER = "1overf"

_DEVICE = re.compile(r"^onoise[._](?P<device>.+)$")
_SPECTRA = ("onoise_spectrum", "inoise_spectrum")


@dataclass(frozen=True)
class Share:
    instance: str
    electrons: float
    flicker_electrons: float        # NaN where the instance has no 1/f source


# ---------------------------------------------------------------------------
# Column names
# ---------------------------------------------------------------------------

def _component(name, columns):
    # MOSFET sources follow a dot, resistor and diode sources an underscore
    for separator in (".", "_"):
        head, found, part = name.rpartition(separator)
        if found and part in PARTS and head in columns:
            return head, part
    return None


def instance_name(column):
    """Deck instance of a device total, e.g. xch.xcsc.xm3 or rrst."""
    match = _DEVICE.match(column)
    if not match or column in _SPECTRA:
        raise ValueError(f"{column} is not a device noise column")
    device = match.group("device")

    # A device inside subcircuits is named type.path.element by ngspice
    fields = device.split(".")
    if len(fields) < 3:
        return device
    return ".".join(fields[1:-1])


# ---------------------------------------------------------------------------
# Spectra by instance
# ---------------------------------------------------------------------------

def instance_spectra(columns, where="noise table"):
    """Power spectra (V^2/Hz) of each instance and of its 1/f sources.

    Returns a dict of instance to (total, flicker), where flicker is None
    when none of the instance's devices has a 1/f source.
    """
    totals = []
    parts = {}
    for name in columns:
        if not _DEVICE.match(name) or name in _SPECTRA:
            continue
        component = _component(name, columns)
        if component is None:
            totals.append(name)
        else:
            head, part = component
            parts.setdefault(head, {})[part] = columns[name]
    if not totals:
        raise InputError(f"{where}: no device noise columns")

    spectra = {}
    for name in sorted(totals):
        density = columns[name]
        if np.any(density < 0.0):
            raise InputError(f"{where}: {name} holds a negative density")
        power = density ** 2
        sources = parts.get(name, {})

        # sources against the total
        if sources:
            source_power = sum(values ** 2 for values in sources.values())
            floor = 1e-9 * power.max()
            if np.any(np.abs(source_power - power)
                      > PART_TOLERANCE * power + floor):
                raise InputError(f"{where}: the sources of {name} do not "
                                 "add up to its total")
        if name.startswith("onoise.m.") and FLICKER not in sources:
            raise InputError(f"{where}: MOSFET {name} has no {FLICKER} "
                             "source")

        instance = instance_name(name)
        total, flicker = spectra.get(instance, (0.0, None))
        if FLICKER in sources:
            flicker = (0.0 if flicker is None else flicker) \
                + sources[FLICKER] ** 2
        spectra[instance] = (total + power, flicker)
    return spectra


# ---------------------------------------------------------------------------
# Shares in electrons
# ---------------------------------------------------------------------------

def device_shares(path, interval, f1, f2, conversion_v_per_c):
    """Weighted shares of each instance in electrons, largest first."""
    columns = read_wrdata(path)
    if "frequency" not in columns:
        raise InputError(f"{path}: no frequency column")
    frequency = columns["frequency"]

    shares = []
    for instance, (power, flicker) in instance_spectra(columns,
                                                       path).items():
        vrms = weighted_output_noise(frequency, power, interval, f1, f2)
        flicker_electrons = math.nan
        if flicker is not None:
            flicker_vrms = weighted_output_noise(frequency, flicker,
                                                 interval, f1, f2)
            flicker_electrons = enc_electrons(flicker_vrms,
                                              conversion_v_per_c)
        shares.append(Share(instance,
                            enc_electrons(vrms, conversion_v_per_c),
                            flicker_electrons))
    shares.sort(key=lambda share: (-share.electrons, share.instance))
    return shares


def check_sum(shares, total_electrons):
    """Fail unless the shares add in power to the weighted total."""
    if not shares:
        raise ValueError("no noise shares")
    total_power = float(total_electrons) ** 2
    if not math.isfinite(total_power) or total_power <= 0.0:
        raise ValueError(f"weighted total must be positive, "
                         f"got {total_electrons}")
    share_power = sum(share.electrons ** 2 for share in shares)
    error = share_power / total_power - 1.0
    if not abs(error) <= SUM_TOLERANCE:
        raise ValueError(f"device shares add to {math.sqrt(share_power):.4g}"
                         f" e- in power, the weighted total is "
                         f"{total_electrons:.4g} e- ({100 * error:+.2f}% "
                         f"in power, {100 * SUM_TOLERANCE:.0f}% allowed)")
    return error


def write_table(path, shares, total_electrons):
    """Plain table of the shares, largest first."""
    width = max(len("instance"), *(len(share.instance) for share in shares))
    lines = [f"{'instance':<{width}}  {'share_e':>10}  {'flicker_e':>10}"
             f"  {'fraction':>8}"]
    for share in shares:
        flicker = "-" if math.isnan(share.flicker_electrons) \
            else f"{share.flicker_electrons:10.3f}"
        fraction = (share.electrons / total_electrons) ** 2
        lines.append(f"{share.instance:<{width}}  {share.electrons:10.3f}  "
                     f"{flicker:>10}  {fraction:8.5f}")
    try:
        with open(path, "w") as stream:
            stream.write("\n".join(lines) + "\n")
    except OSError as error:
        raise InputError(f"{path}: cannot write ({error})") from None
