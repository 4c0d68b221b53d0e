# ---------------------------------------------------------------------------
# offset_shares.py  Dark-level offset shares of each channel device
# ---------------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from tools.readers import InputError, _read_text

TOP_CELL     = "cuna_channel"
TOP_INSTANCE = "xch"
COPIES       = {"vt": 40, "resistor": 200, "capacitor": 200}
STEP_VT      = 2e-3         # threshold step of a MOSFET, V
STEP_RELATIVE = 2e-3        # relative step of a resistor or capacitor
CONFIDENCE_Z = 1.96         # two-sided 95% interval of a sample sigma

# Kit devices by the mismatch that the kit gives them
MOSFET    = re.compile(r"^sky130_fd_pr__[np]fet_")
RESISTOR  = re.compile(r"^sky130_fd_pr__res_\w+_po$")
CAPACITOR = re.compile(r"^sky130_fd_pr__cap_mim_m[34]_[12]$")
LOGIC     = re.compile(r"^sky130_fd_sc_")

_PARAMETER = re.compile(r"^(\w+)=(\S+)$")


@dataclass(frozen=True)
class Device:
    path: str                   # e.g. xch.xlane.xcsc.xm1
    block: str                  # subcircuit that holds it
    kind: str                   # vt, resistor or capacitor
    model: str
    size: tuple                 # (name, value) pairs that set its mismatch

    def size_text(self):
        return " ".join(f"{name}={value}" for name, value in self.size)

    def elements(self):
        """ngspice names of the kit's elements that carry its mismatch."""
        if self.kind == "vt":
            return [f"@m.{self.path}.m{self.model}[delvto]"]
        if self.kind == "resistor":
            return [f"@r.{self.path}.rbody[resistance]",
                    f"@r.{self.path}.rhead[resistance]"]
        return [f"@c.{self.path}.c1[capacitance]"]


@dataclass(frozen=True)
class Share:
    device: Device
    sigma: float                # V of threshold, or relative
    sensitivity: float          # V at the column a V or a unit step
    share_v: float


# ---------------------------------------------------------------------------
# Channel netlist
# ---------------------------------------------------------------------------

def _logical_lines(path, seen):
    path = Path(path)
    if path.resolve() in seen:
        raise InputError(f"{path}: included twice")
    seen.add(path.resolve())
    lines = []
    for line in _read_text(path).splitlines():
        line = line.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise InputError(f"{path}: continuation before any line")
            lines[-1] += " " + stripped[1:]
            continue
        words = stripped.split()
        if words[0].lower() == ".include":
            if len(words) != 2:
                raise InputError(f"{path}: garbled include {stripped!r}")
            lines.extend(_logical_lines(path.parent / words[1].strip("'\""),
                                        seen))
            continue
        lines.append(stripped)
    return lines


def read_subcircuits(path):
    """Subcircuits of a netlist and its includes, name to (ports, lines)."""
    subcircuits = {}
    current = None
    for line in _logical_lines(path, set()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise InputError(f"{path}: .subckt {words[1]} inside "
                                 f"{current}")
            if len(words) < 2:
                raise InputError(f"{path}: .subckt without a name")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise InputError(f"{path}: .ends outside a subcircuit")
            current = None
        elif current is not None:
            subcircuits[current][1].append(line)
    if current is not None:
        raise InputError(f"{path}: subcircuit {current} has no .ends")
    return subcircuits


def _instance(line, where):
    words = line.split()
    parameters = {}
    positional = []
    for word in words[1:]:
        match = _PARAMETER.match(word)
        if match:
            parameters[match.group(1).lower()] = match.group(2)
        elif parameters:
            raise InputError(f"{where}: node after a parameter in {line!r}")
        else:
            positional.append(word.lower())
    if len(positional) < 2:
        raise InputError(f"{where}: instance without nodes in {line!r}")
    return words[0].lower(), positional[-1], parameters


def _size(kind, parameters, where):
    size = []
    for name in ("w", "l", "nf"):
        if name not in parameters:
            if name == "nf":
                continue
            raise InputError(f"{where}: no {name}")
        try:
            value = float(parameters[name])
        except ValueError:
            raise InputError(f"{where}: {name}={parameters[name]} is not a "
                             "number") from None
        if not value > 0:
            raise InputError(f"{where}: {name}={parameters[name]} is not "
                             "above 0")
        size.append((name, parameters[name]))
    if "m" in parameters or "mult" in parameters:
        raise InputError(f"{where}: multiplier on a kit device")
    return tuple(size)


def channel_devices(path, top=TOP_CELL, instance=TOP_INSTANCE):
    """Kit devices with a mismatch model under one top instance, in netlist
    order, and the logic cells that are left out."""
    subcircuits = read_subcircuits(path)
    if top not in subcircuits:
        raise InputError(f"{path}: no subcircuit {top}")
    devices = []
    logic = []

    def walk(cell, prefix):
        for line in subcircuits[cell][1]:
            if line[0].lower() != "x":
                continue
            name, model, parameters = _instance(line, f"{path}: {cell}")
            where = f"{path}: {cell}.{name}"
            if model in subcircuits:
                walk(model, f"{prefix}.{name}")
            elif LOGIC.match(model):
                logic.append(f"{prefix}.{name}")
            elif MOSFET.match(model):
                devices.append(Device(f"{prefix}.{name}", cell, "vt", model,
                                      _size("vt", parameters, where)))
            elif RESISTOR.match(model):
                devices.append(Device(f"{prefix}.{name}", cell, "resistor",
                                      model,
                                      _size("resistor", parameters, where)))
            elif CAPACITOR.match(model):
                devices.append(Device(f"{prefix}.{name}", cell, "capacitor",
                                      model,
                                      _size("capacitor", parameters, where)))
            else:
                raise InputError(f"{where}: unknown device {model}")

    walk(top, instance)
    if not devices:
        raise InputError(f"{path}: no kit devices under {top}")
    return devices, logic


def sizes(devices):
    """Distinct (model, size) pairs, in order of first use."""
    seen = {}
    for device in devices:
        seen.setdefault((device.model, device.size), len(seen))
    return seen


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

BANNER = "* " + "-" * 78


def sigma_deck(devices, copies=COPIES):
    """Lone copies of every size, whose spread gives each size's sigma.

    The copies keep the fingers, because the kit picks a MOSFET's model bin
    by the width of one finger. MOSFET copies are few, because every copy
    holds its own set of the kit's binned models, about 0.45 MB each."""
    lines = ["CUNA mismatch sigma of each device size in the channel",
             BANNER,
             "* offset_sigma.sp  Kit mismatch of lone copies, one size a group",
             BANNER, ""]
    ports = {"vt": "0 0 0 0", "resistor": "0 0 0", "capacitor": "0 0"}
    kinds = {(device.model, device.size): device for device in devices}
    groups = sizes(devices)
    for (model, size), index in groups.items():
        device = kinds[(model, size)]
        for copy in range(copies[device.kind]):
            lines.append(f"XS{index}C{copy} {ports[device.kind]} {model} "
                         f"{device.size_text()}")
    lines += ["", ".control", "op"]
    for (model, size), index in groups.items():
        device = kinds[(model, size)]
        count = copies[device.kind]
        lines.append(f"let spread = vector({count})")
        for copy in range(count):
            copy_device = Device(f"xs{index}c{copy}", "", device.kind,
                                 model, size)
            value = " + ".join(copy_device.elements())
            lines.append(f"let spread[{copy}] = {value}")
        lines.append("let centre = mean(spread)")
        lines.append(f"let sigma = sqrt(mean((spread - centre)^2)"
                     f"*{count}/{count - 1})")
        if device.kind != "vt":
            lines.append("let sigma = sigma / centre")
        lines.append(f'echo "size {index} sigma $&sigma"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def step_of(device):
    return STEP_VT if device.kind == "vt" else STEP_RELATIVE


def shares_deck(devices, bench_text):
    """The offset bench with one device stepped, chosen by .param probe.

    Probe 0 is the nominal channel, probe k steps device k (from 1)."""
    head, found, _ = bench_text.partition("\n.control")
    if not found or "\nXCH " not in head:
        raise InputError("offset bench has no .control block or no XCH")
    lines = [head.rstrip(), "",
             ".param probe = 0",
             ".csparam probe = {probe}", "",
             ".control",
             "save col seq_sel"]
    for number, device in enumerate(devices, start=1):
        lines.append(f"if probe = {number}")
        for index, element in enumerate(device.elements()):
            if device.kind == "vt":
                lines.append(f"  let old{index} = {element}")
                lines.append(f"  alter {element} = old{index} + "
                             f"{step_of(device):g}")
            else:
                lines.append(f"  let old{index} = {element}")
                lines.append(f"  alter {element} = old{index} * "
                             f"{1 + step_of(device):.6g}")
        lines.append("end")
    lines += ["run", "",
              "* Second dark frame, 100 ns before the end of its Read",
              "meas tran tread2 when v(seq_sel)=0.85 fall=2",
              "let tsample = tread2 - 100n",
              "meas tran vdark find v(col) at=$&tsample",
              "print probe",
              ".endc", ".end", ""]
    return "\n".join(lines)


def write_device_table(path, devices):
    lines = ["probe  path  block  kind  model  size"]
    for number, device in enumerate(devices, start=1):
        lines.append(f"{number}  {device.path}  {device.block}  "
                     f"{device.kind}  {device.model}  {device.size_text()}")
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Run logs
# ---------------------------------------------------------------------------

_SIZE_LINE  = re.compile(r"^size (\d+) sigma (\S+)\s*$", re.MULTILINE)
_VDARK_LINE = re.compile(r"^vdark\s*=\s*(\S+)", re.MULTILINE)
_PROBE_LINE = re.compile(r"^probe\s*=\s*(\S+)", re.MULTILINE)


def read_sigmas(path, count):
    """Sigma of each of count sizes from the sigma deck's log."""
    text = _read_text(path)
    sigmas = {}
    for match in _SIZE_LINE.finditer(text):
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise InputError(f"{path}: size {index} sigma is "
                             f"{match.group(2)!r}") from None
        if not (math.isfinite(value) and value > 0):
            raise InputError(f"{path}: size {index} sigma {value:g} is not "
                             "above 0")
        if index in sigmas:
            raise InputError(f"{path}: size {index} given twice")
        sigmas[index] = value
    missing = [index for index in range(count) if index not in sigmas]
    if missing:
        raise InputError(f"{path}: no sigma for size "
                         f"{', '.join(map(str, missing))}")
    extra = sorted(set(sigmas) - set(range(count)))
    if extra:
        raise InputError(f"{path}: sizes {extra} are not in the deck")
    return [sigmas[index] for index in range(count)]


def pooled_sigmas(runs):
    """Root-mean-square of each size's sigma over runs of equal copies."""
    if not runs:
        raise ValueError("no sigma runs")
    counts = {len(run) for run in runs}
    if len(counts) != 1:
        raise ValueError(f"sigma runs hold {sorted(counts)} sizes")
    return [math.sqrt(sum(run[index] ** 2 for run in runs) / len(runs))
            for index in range(len(runs[0]))]


def read_probe(path):
    """(probe, vdark) of one run log of the shares deck."""
    text = _read_text(path)
    probes = _PROBE_LINE.findall(text)
    levels = _VDARK_LINE.findall(text)
    if len(probes) != 1 or len(levels) != 1:
        raise InputError(f"{path}: {len(probes)} probe and {len(levels)} "
                         "vdark lines, one of each expected")
    try:
        probe = float(probes[0])
        vdark = float(levels[0])
    except ValueError:
        raise InputError(f"{path}: garbled probe or vdark line") from None
    if probe != int(probe) or probe < 0 or not math.isfinite(vdark):
        raise InputError(f"{path}: probe {probes[0]} or vdark {levels[0]} "
                         "out of range")
    return int(probe), vdark


def read_probes(paths, count):
    """vdark of the nominal channel and of each of count stepped devices."""
    levels = {}
    for path in paths:
        probe, vdark = read_probe(path)
        if probe in levels:
            raise InputError(f"{path}: probe {probe} run twice")
        levels[probe] = vdark
    missing = [probe for probe in range(count + 1) if probe not in levels]
    if missing:
        raise InputError(f"no run of probe {', '.join(map(str, missing))}")
    extra = sorted(set(levels) - set(range(count + 1)))
    if extra:
        raise InputError(f"probes {extra} are not in the deck")
    return levels[0], [levels[probe] for probe in range(1, count + 1)]


# ---------------------------------------------------------------------------
# Shares
# ---------------------------------------------------------------------------

def offset_shares(devices, size_sigmas, nominal_v, stepped_v):
    """Share of each device in V at the column, largest first."""
    if len(stepped_v) != len(devices):
        raise ValueError(f"{len(stepped_v)} stepped levels for "
                         f"{len(devices)} devices")
    groups = sizes(devices)
    if len(size_sigmas) != len(groups):
        raise ValueError(f"{len(size_sigmas)} sigmas for {len(groups)} "
                         "sizes")
    shares = []
    for device, level in zip(devices, stepped_v):
        sigma = size_sigmas[groups[(device.model, device.size)]]
        if not (math.isfinite(sigma) and sigma > 0):
            raise ValueError(f"{device.path}: sigma {sigma} is not above 0")
        sensitivity = (level - nominal_v) / step_of(device)
        shares.append(Share(device, sigma, sensitivity,
                            abs(sensitivity) * sigma))
    shares.sort(key=lambda share: (-share.share_v, share.device.path))
    return shares


def total_v(shares):
    if not shares:
        raise ValueError("no offset shares")
    return math.sqrt(sum(share.share_v ** 2 for share in shares))


def block_totals(shares):
    """Root-sum-square of the shares of each block, largest first."""
    power = {}
    for share in shares:
        power[share.device.block] = power.get(share.device.block, 0.0) \
            + share.share_v ** 2
    return sorted(((block, math.sqrt(value)) for block, value in
                   power.items()), key=lambda item: (-item[1], item[0]))


def sigma_interval(samples, z=CONFIDENCE_Z):
    """Bounds on a sample sigma over the true sigma, from the chi-square
    quantiles of samples - 1 degrees (Wilson-Hilferty)."""
    if samples < 3:
        raise ValueError(f"{samples} samples, at least 3 needed")
    degrees = samples - 1
    spread = math.sqrt(2 / (9 * degrees))

    def quantile(score):
        return degrees * (1 - 2 / (9 * degrees) + score * spread) ** 3

    return (math.sqrt(quantile(-z) / degrees),
            math.sqrt(quantile(z) / degrees))


def check_against_samples(total, sample_sigma, samples):
    """Ratio of the sample sigma to the shares' total, and whether the shares'
    total lies inside the sample sigma's 95% interval."""
    if not (math.isfinite(sample_sigma) and sample_sigma > 0):
        raise ValueError(f"sample sigma {sample_sigma} is not above 0")
    if not (math.isfinite(total) and total > 0):
        raise ValueError(f"shares' total {total} is not above 0")
    low, high = sigma_interval(samples)
    ratio = sample_sigma / total
    return ratio, low <= ratio <= high


def format_table(shares, limit=None):
    total = total_v(shares)
    width = max(len("device"), *(len(share.device.path) for share in shares))
    lines = [f"{'device':<{width}}  {'block':<12}  {'kind':<9}  "
             f"{'sigma':>9}  {'sensitivity':>11}  {'share_mv':>8}  "
             f"{'fraction':>8}"]
    for share in shares[:limit]:
        sigma = f"{share.sigma * 1e3:7.3f}mV" if share.device.kind == "vt" \
            else f"{share.sigma * 1e2:7.4f}%"
        lines.append(f"{share.device.path:<{width}}  "
                     f"{share.device.block:<12}  {share.device.kind:<9}  "
                     f"{sigma:>9}  {share.sensitivity:11.4g}  "
                     f"{share.share_v * 1e3:8.3f}  "
                     f"{(share.share_v / total) ** 2:8.4f}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

def _decks(channel, bench, folder):
    devices, logic = channel_devices(channel)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # The decks sit two levels below the root, so the bench's paths move
    text = _read_text(bench)
    text = text.replace("../cells/", "../../cells/")
    text = text.replace(".include common/", ".include ../../benches/common/")
    (folder / "offset_sigma.sp").write_text(sigma_deck(devices))
    (folder / "offset_steps.sp").write_text(shares_deck(devices, text))
    write_device_table(folder / "devices.txt", devices)
    print(f"{len(devices)} devices in {len(sizes(devices))} sizes, "
          f"{len(logic)} logic cells left out: {' '.join(logic)}")
    print(f"probe=" + ",".join(str(probe)
                                for probe in range(len(devices) + 1)))


def _report(channel, sigma_folder, step_folder, sample_sigma_mv, samples):
    devices, _ = channel_devices(channel)
    sigma_logs = sorted(Path(sigma_folder).glob("*/run.log"))
    if not sigma_logs:
        raise InputError(f"{sigma_folder}: no run logs")
    sigmas = pooled_sigmas([read_sigmas(path, len(sizes(devices)))
                            for path in sigma_logs])
    logs = sorted(Path(step_folder).glob("*/run.log"))
    if not logs:
        raise InputError(f"{step_folder}: no run logs")
    nominal, stepped = read_probes(logs, len(devices))
    shares = offset_shares(devices, sigmas, nominal, stepped)
    total = total_v(shares)

    print(f"nominal dark level {nominal * 1e3:.3f} mV, "
          f"{len(devices)} devices")
    print(format_table(shares))
    print()
    print("block totals (mV)")
    for block, value in block_totals(shares):
        print(f"  {block:<12} {value * 1e3:8.3f}")
    print(f"offset_shares_mv = {total * 1e3:.4g}")
    if sample_sigma_mv is not None:
        ratio, inside = check_against_samples(total * 1e3, sample_sigma_mv,
                                              samples)
        low, high = sigma_interval(samples)
        print(f"sample sigma {sample_sigma_mv:.4g} mV over {samples} "
              f"samples is {ratio:.3f} of the shares' total (95% interval "
              f"{low:.3f} to {high:.3f})")
        if not inside:
            print("offset_shares: the shares' total lies outside the "
                  "sample sigma's interval", file=sys.stderr)
            return 1
    return 0


USAGE = """usage:
  python3 -m tools.offset_shares decks CHANNEL BENCH FOLDER
  python3 -m tools.offset_shares report CHANNEL SIGMA_FOLDER STEP_FOLDER [SIGMA_MV SAMPLES]"""


def main(argv):
    try:
        if len(argv) == 4 and argv[0] == "decks":
            _decks(*argv[1:])
            return 0
        if len(argv) in (4, 6) and argv[0] == "report":
            sample_sigma = float(argv[4]) if len(argv) == 6 else None
            samples = int(argv[5]) if len(argv) == 6 else 0
            return _report(*argv[1:4], sample_sigma, samples)
    except (ValueError, OSError) as error:
        print(f"offset_shares: {error}", file=sys.stderr)
        return 1
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
