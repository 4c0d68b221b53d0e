# ---------------------------------------------------------------------------
# subcircuits.py  Kit devices of a cell in a run's netlist
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from tools.readers import InputError

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT  = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
ENDS    = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
MOSFET  = re.compile(r"^sky130_fd_pr__[np]fet_")
MAX_DEPTH = 16


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    elements: tuple         # (instance, nodes, model) of every X line


@dataclass(frozen=True)
class Device:
    path: str               # instance path below the cell, e.g. xota.xm1
    model: str
    nodes: tuple            # in the cell's own net names


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def deck_text(path):
    """A deck with the includes that lie beside it inlined. Includes by an
    absolute path are the kit's models and are left out."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read ({error})") from None
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        target = Path(match.group(1).strip("\"'"))
        if target.is_absolute():
            continue
        out.append(deck_text(path.parent / target))
    return "\n".join(out)


def _logical_lines(text):
    # Continuations are joined and comments dropped
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _element(line, where):
    fields = line.lower().split()
    positional = [field for field in fields if "=" not in field]
    if len(positional) < 3:
        raise InputError(f"{where}: unreadable instance {line!r}")
    return positional[0], tuple(positional[1:-1]), positional[-1]


def subcircuits(text, where="netlist"):
    """Every subcircuit of a netlist by lower-case name."""
    found = {}
    current = None
    for line in _logical_lines(text):
        match = SUBCKT.match(line)
        if match:
            if current is not None:
                raise InputError(f"{where}: .subckt {match.group(1)} inside "
                                 f".subckt {current[0]}")
            ports = tuple(field for field in match.group(2).lower().split()
                          if "=" not in field)
            current = (match.group(1).lower(), ports, [])
            continue
        if ENDS.match(line):
            if current is None:
                raise InputError(f"{where}: .ends without .subckt")
            name, ports, elements = current
            found[name] = Subcircuit(name, ports, tuple(elements))
            current = None
            continue
        if current is not None and line[0] in "xX":
            current[2].append(_element(line, where))
    if current is not None:
        raise InputError(f"{where}: .subckt {current[0]} has no .ends")
    return found


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def kit_devices(cells, cell, _prefix="", _nets=None, _depth=0):
    """Kit devices of a cell, with subcircuits of the netlist expanded and
    every node named as the cell sees it (inner nets as path.net)."""
    if cell not in cells:
        raise InputError(f"netlist has no subcircuit {cell}")
    if _depth > MAX_DEPTH:
        raise InputError(f"{cell}: subcircuits nest too deep")
    subcircuit = cells[cell]
    nets = _nets if _nets is not None else {port: port
                                            for port in subcircuit.ports}

    def net(node):
        return nets.get(node, f"{_prefix}{node}")

    devices = []
    for instance, nodes, model in subcircuit.elements:
        mapped = tuple(net(node) for node in nodes)
        if model in cells:
            inner = cells[model]
            if len(inner.ports) != len(nodes):
                raise InputError(f"{cell}: {instance} has {len(nodes)} nodes, "
                                 f"{model} has {len(inner.ports)} ports")
            devices += kit_devices(cells, model, f"{_prefix}{instance}.",
                                   dict(zip(inner.ports, mapped)), _depth + 1)
        else:
            devices.append(Device(f"{_prefix}{instance}", model, mapped))
    return devices


def gated_mosfets(cells, cell, gates, exclude=False):
    """Paths of the cell's MOSFETs whose gate is one of gates, or none of
    them with exclude."""
    gates = {gate.lower() for gate in gates}
    return [device.path for device in kit_devices(cells, cell)
            if MOSFET.match(device.model) and len(device.nodes) == 4
            and (device.nodes[1] in gates) != exclude]
