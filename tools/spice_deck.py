# ---------------------------------------------------------------------------
# spice_deck.py  Bench decks rebuilt on the sign-off header and netlist
# ---------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT  = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS    = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
CELL_REFERENCE = re.compile(r"\b(sky130_fd_sc_hd__\w+)\b")
ERROR_LINE = re.compile(r"^\s*(Error|ERROR)\b|\b(Error|ERROR):")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class DeckError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Netlist contents
# ---------------------------------------------------------------------------

def subcircuit_names(text):
    return {match.group(1).lower()
            for match in (SUBCKT.match(line) for line in text.splitlines())
            if match}


def standard_cells(names, library):
    """The kit's standard-cell subcircuits of the given names, as text."""
    wanted = {name.lower() for name in names}
    if not wanted:
        return ""
    try:
        lines = Path(library).read_text().splitlines()
    except OSError as error:
        raise DeckError(f"{library}: cannot read ({error})") from None

    kept, found, inside = [], set(), False
    for line in lines:
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in wanted:
            inside = True
            found.add(match.group(1).lower())
        if inside:
            kept.append(line)
            if ENDS.match(line):
                inside = False
    missing = sorted(wanted - found)
    if missing:
        raise DeckError(f"{library}: no subcircuit {', '.join(missing)}")
    return "\n".join(kept) + "\n"


# ---------------------------------------------------------------------------
# Deck flattening
# ---------------------------------------------------------------------------

def flatten(path, provided, root=ROOT, _depth=0):
    """Deck text with its includes inlined, less the files that define a
    subcircuit already provided by the sign-off netlist. The title line of
    the top deck is dropped."""
    path = Path(path)
    if _depth > 8:
        raise DeckError(f"{path}: includes nest too deep")
    try:
        text = path.read_text()
    except OSError as error:
        raise DeckError(f"{path}: cannot read ({error})") from None

    lines = text.splitlines()
    if _depth == 0:
        lines = lines[1:]

    defined = subcircuit_names(text)
    if defined and defined <= provided:
        return ""

    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            target = match.group(1).strip("\"'")
            target = target.replace("$ROOT", str(root))
            out.append(flatten(path.parent / target, provided, root, _depth + 1))
            continue
        if re.match(r"^\s*\.end\s*$", line, re.IGNORECASE):
            continue
        out.append(line.replace("$ROOT", str(root)))
    return "\n".join(out) + "\n"


def build_deck(bench, header, netlist, library, title, root=ROOT):
    """A runnable deck: title, sign-off header and netlist, the standard
    cells that the bench uses, then the bench itself."""
    header_text = _read(header)
    netlist_text = _read(netlist)
    provided = subcircuit_names(netlist_text)
    if not provided:
        raise DeckError(f"{netlist}: no subcircuit")

    body = flatten(bench, provided, root)
    used = set(CELL_REFERENCE.findall(body))
    cells = standard_cells(used, library) if used else ""
    return (f"{title}\n{header_text}\n{netlist_text}\n{cells}\n{body}\n.end\n")


def _read(path):
    try:
        return Path(path).read_text()
    except (OSError, TypeError) as error:
        raise DeckError(f"{path}: cannot read ({error})") from None


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_ngspice(deck_text, folder, limit_s=3600):
    """Run a deck in its own folder. Fails on a non-zero exit or an error
    line in the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "run.sp"
    deck.write_text(deck_text)
    log = folder / "run.log"
    try:
        result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)],
                                cwd=folder, stdout=subprocess.DEVNULL,
                                stderr=subprocess.STDOUT, timeout=limit_s)
    except FileNotFoundError:
        raise DeckError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise DeckError(f"{deck}: ngspice ran past {limit_s} s") from None
    text = log.read_text(errors="replace") if log.exists() else ""
    errors = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise DeckError(f"{deck}: {detail}")
    return text


def signoff_inputs():
    """Header and netlist that the sign-off run hands to a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not header or not netlist or not folder:
        raise DeckError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    return Path(header), Path(netlist), Path(folder)


def cell_library():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
