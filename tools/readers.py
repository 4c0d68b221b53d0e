# ---------------------------------------------------------------------------
# readers.py  Readers for ngspice wrdata and parameter files
# ---------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class InputError(ValueError):
    pass


def _read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise InputError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read ({error})") from None


# ---------------------------------------------------------------------------
# wrdata tables
# ---------------------------------------------------------------------------

def read_wrdata(path, names=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array, restricted to names when given.
    """
    lines = _read_text(path).splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise InputError(f"{path}: empty file")

    header = lines[0].split()
    if not header:
        raise InputError(f"{path}: blank header line")
    for name in header:
        if _is_number(name):
            raise InputError(f"{path}: header holds a number ({name}), "
                             "wr_vecnames not set")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise InputError(f"{path}:{number}: blank line inside the data "
                             "(more than one sweep)")
        if len(fields) != len(header):
            raise InputError(f"{path}:{number}: {len(fields)} fields, "
                             f"header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}:{number}: not a number: "
                             f"{line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}:{number}: non-finite value: "
                             f"{line.strip()!r}")
        rows.append(values)
    if not rows:
        raise InputError(f"{path}: no data rows")

    table = np.array(rows, dtype=float)

    # A complex vector, or a file written without wr_singlescale, repeats a
    # name with other data, so such a column is refused rather than guessed.
    # Equal copies are kept once, because "wrdata ... all" of a noise plot
    # writes the frequency scale and the frequency vector side by side.
    columns = {}
    unequal = []
    for index, name in enumerate(header):
        if name not in columns:
            columns[name] = table[:, index]
        elif not np.array_equal(columns[name], table[:, index]) \
                and name not in unequal:
            unequal.append(name)
    if unequal:
        raise InputError(f"{path}: repeated column "
                         f"{', '.join(sorted(unequal))} with unequal copies "
                         "(complex data or no wr_singlescale)")
    if names is None:
        return columns

    missing = [name for name in names if name not in columns]
    if missing:
        raise InputError(f"{path}: missing column {', '.join(missing)} "
                         f"(found {', '.join(columns)})")
    return {name: columns[name] for name in names}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def format_column(values):
    """The first eight values of a column and its length, for a message."""
    shown = ", ".join(f"{value:g}" for value in values[:8])
    return shown + (", ..." if len(values) > 8 else "") + \
        f" ({len(values)} rows)"


# ---------------------------------------------------------------------------
# name = value files
# ---------------------------------------------------------------------------

_ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_values(path, names=None):
    """Read one "name = value" a line; blank lines and # comments are skipped.

    Returns a dict of name to float, and checks that every one of names is
    present when names is given.
    """
    values = {}
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _ASSIGNMENT.match(line)
        if not match:
            raise InputError(f"{path}:{number}: garbled line {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{path}:{number}: not a number: {text!r}") \
                from None
        if not math.isfinite(value):
            raise InputError(f"{path}:{number}: non-finite value for {name}")
        if name in values:
            raise InputError(f"{path}:{number}: duplicate name {name}")
        values[name] = value
    if not values:
        raise InputError(f"{path}: no values")

    if names is not None:
        missing = [name for name in names if name not in values]
        if missing:
            raise InputError(f"{path}: missing {', '.join(missing)}")
    return values


def post_main(label, measure):
    """Run a post script: measure the run folder in SIGNOFF_DIR and print its figures."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{label}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(folder)
    except ValueError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
