# ---------------------------------------------------------------------------
# flow_report.py  Sign-off figures of the sequencer's stock-flow run
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")


class ReportError(ValueError):
    pass


def _read(path, what):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise ReportError(f"{what} {path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{what} {path}: cannot read ({error})") from None


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: not a finite number: {text!r}")
    return value


# ---------------------------------------------------------------------------
# Detailed-route DRC report
# ---------------------------------------------------------------------------

# A clean route and a clean antenna check both leave an empty report, so an
# empty file is read as clean only where the route log's last totals agree.

DRC_TYPE = re.compile(r"^violation type:\s*(\S.*?)\s*$")
DRC_SRCS = re.compile(r"^\s+srcs:")
DRC_BBOX = re.compile(r"^\s+bbox\s*=\s*\(\s*(-?[\d.]+)\s*,\s*(-?[\d.]+)\s*\)"
                      r"\s*-\s*\(\s*(-?[\d.]+)\s*,\s*(-?[\d.]+)\s*\)"
                      r"\s+on Layer\s+\S+\s*$")
DRC_OTHER = re.compile(r"^\s+\w[\w ]*:")


def count_drc(text, name="DRC report"):
    """Number of violations in a detailed_route -output_drc report."""
    count = 0
    block = None          # line number of the open block's header
    has_bbox = False
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{name}:{number}"
        if not line.strip():
            continue
        if DRC_TYPE.match(line):
            if block is not None and not has_bbox:
                raise ReportError(f"{name}:{block}: violation without a bbox")
            block, has_bbox = number, False
            count += 1
        elif block is None:
            raise ReportError(f"{where}: not a violation block: {line.strip()!r}")
        elif line.lstrip().startswith("bbox"):
            match = DRC_BBOX.match(line)
            if not match:
                raise ReportError(f"{where}: garbled bbox: {line.strip()!r}")
            for value in match.groups():
                _number(value, where)
            has_bbox = True
        elif DRC_SRCS.match(line) or DRC_OTHER.match(line):
            pass
        else:
            raise ReportError(f"{where}: not understood: {line.strip()!r}")
    if block is not None and not has_bbox:
        raise ReportError(f"{name}:{block}: violation without a bbox")
    return count


# ---------------------------------------------------------------------------
# Antenna report
# ---------------------------------------------------------------------------

ANT_NET = re.compile(r"^Net:\s+(\S+)\s*$")
ANT_PIN = re.compile(r"^\s+Pin:\s+(\S+)")
ANT_LAYER = re.compile(r"^\s+Layer:\s+(\S+)\s*$")
ANT_RATIO = re.compile(r"^\s+([A-Za-z][A-Za-z ]*?) ratio:\s+(\S+)(.*)$")


def count_antenna(text, name="antenna report"):
    """Number of violating nets in a check_antennas -report_file report.

    Every net listed must have a pin, every pin a layer, every layer a ratio,
    and every net at least one ratio marked (VIOLATED), as the checker lists
    violating nets alone.
    """
    nets = []             # [name, line, pins, violated]
    pin = layer = None    # [line, children]

    def close_layer():
        if layer is not None and not layer[1]:
            raise ReportError(f"{name}:{layer[0]}: layer without a ratio")

    def close_pin():
        close_layer()
        if pin is not None and not pin[1]:
            raise ReportError(f"{name}:{pin[0]}: pin without a layer")

    def close_net():
        close_pin()
        if nets:
            net = nets[-1]
            if not net[2]:
                raise ReportError(f"{name}:{net[1]}: net {net[0]} without a pin")
            if not net[3]:
                raise ReportError(f"{name}:{net[1]}: net {net[0]} listed "
                                  "without a violation")

    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{name}:{number}"
        if not line.strip():
            continue
        if match := ANT_NET.match(line):
            close_net()
            nets.append([match.group(1), number, 0, False])
            pin = layer = None
        elif not nets:
            raise ReportError(f"{where}: not a net block: {line.strip()!r}")
        elif ANT_PIN.match(line):
            close_pin()
            nets[-1][2] += 1
            pin, layer = [number, 0], None
        elif ANT_LAYER.match(line):
            if pin is None:
                raise ReportError(f"{where}: layer outside a pin")
            close_layer()
            pin[1] += 1
            layer = [number, 0]
        elif match := ANT_RATIO.match(line):
            if layer is None:
                raise ReportError(f"{where}: ratio outside a layer")
            _number(match.group(2), where)
            layer[1] += 1
            if "VIOLATED" in match.group(3):
                nets[-1][3] = True
        else:
            raise ReportError(f"{where}: not understood: {line.strip()!r}")
    close_net()
    return len(nets)


# ---------------------------------------------------------------------------
# Route log
# ---------------------------------------------------------------------------

LOG_DRC = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
LOG_ANT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def route_log_counts(text, name="route log"):
    """(DRC violations, antenna-violating nets) from the last such lines."""
    drc = LOG_DRC.findall(text)
    antenna = LOG_ANT.findall(text)
    if not drc:
        raise ReportError(f"{name}: no 'Number of violations' line")
    if not antenna:
        raise ReportError(f"{name}: no 'Found N net violations' line")
    return int(drc[-1]), int(antenna[-1])


# ---------------------------------------------------------------------------
# STA output
# ---------------------------------------------------------------------------

STA_CORNER = re.compile(r"^corner = (\S+)\s*$")
STA_FIGURE = re.compile(r"^(setup_slack_ns|hold_slack_ns) = (\S+)\s*$")


def read_sta(text, name="STA output"):
    """{corner: (setup, hold)} for the slow and the fast corner."""
    lines = text.splitlines()
    found = {}
    consumed = set()
    for number, line in enumerate(lines, start=1):
        match = STA_CORNER.match(line)
        if not match:
            if STA_FIGURE.match(line) and number not in consumed:
                raise ReportError(f"{name}:{number}: figure outside a corner section")
            continue
        corner = match.group(1)
        if corner not in CORNERS:
            raise ReportError(f"{name}:{number}: unknown corner {corner!r}")
        if corner in found:
            raise ReportError(f"{name}:{number}: corner {corner} twice")
        values = {}
        for offset, key in enumerate(("setup_slack_ns", "hold_slack_ns"), start=1):
            index = number + offset
            if index > len(lines):
                raise ReportError(f"{name}: corner {corner} section cut short")
            figure = STA_FIGURE.match(lines[index - 1])
            if not figure or figure.group(1) != key:
                raise ReportError(f"{name}:{index}: expected {key} of corner "
                                  f"{corner}, found {lines[index - 1].strip()!r}")
            values[key] = _number(figure.group(2), f"{name}:{index}")
            consumed.add(index)
        found[corner] = (values["setup_slack_ns"], values["hold_slack_ns"])
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ReportError(f"{name}: no section for corner {', '.join(missing)}")
    return found


# ---------------------------------------------------------------------------

def figures(drc_path, antenna_path, sta_path, route_log_path=None):
    drc = count_drc(_read(drc_path, "DRC report"), str(drc_path))
    antenna = count_antenna(_read(antenna_path, "antenna report"),
                            str(antenna_path))
    if route_log_path is not None:
        log_drc, log_antenna = route_log_counts(
            _read(route_log_path, "route log"), str(route_log_path))
        if log_drc != drc:
            raise ReportError(f"{drc_path}: {drc} violations, but the route "
                              f"log ends with {log_drc}")
        if log_antenna != antenna:
            raise ReportError(f"{antenna_path}: {antenna} violating nets, but "
                              f"the route log ends with {log_antenna}")
    corners = read_sta(_read(sta_path, "STA output"), str(sta_path))
    setup = min(values[0] for values in corners.values())
    hold = min(values[1] for values in corners.values())
    return drc + antenna, setup, hold


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="flow_report", description="Sign-off figures of the sequencer's stock-flow run")
    parser.add_argument("--drc", required=True)
    parser.add_argument("--antenna", required=True)
    parser.add_argument("--sta", required=True)
    parser.add_argument("--route-log")
    args = parser.parse_args(argv)
    try:
        violations, setup, hold = figures(args.drc, args.antenna, args.sta,
                                          args.route_log)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
