# ---------------------------------------------------------------------------
# datasheet.py  Datasheet and README tables from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import csv
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from tools.frame_timing import read_params
from tools.readers import InputError, read_values as read_figures

ROOT    = Path(__file__).resolve().parents[1]
CORNERS = ("tt_27C_1v80", "ss_n40C_1v70", "ff_85C_1v90")
SHORT   = {"tt_27C_1v80": "tt", "ss_n40C_1v70": "ss", "ff_85C_1v90": "ff"}
VIEWS   = {"layout": "extracted", "schematic": "schematic", "configured": "configured"}
# Cells left on their schematics once every channel block is drawn: the
# source-follower reference lane, and the OTA and follower copies that the
# column's line followers and the follower bench instantiate on their own
REFERENCE_CELLS = {"cuna_ota", "cuna_follow", "cuna_sf"}
SCHEMATIC_PARTS = {"column": "line followers", "follow": "follower under test",
                   "noise.sf_enc_e": "SF lane", "noise.noise_saving": "SF lane"}
TABLE_HEADER = ("Row", "Limit", "Worst", "Unit", "Where", "Least",
                "Greatest", "Status")
WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?P<setting>(?: [a-z_][a-z0-9_]*=[-+0-9.eE]+)*)"
                   r"(?: sample (?P<sample>\d+)|, (?P<statistic>.+))?$")


@dataclass
class Row:
    name: str
    about: str
    figure: str
    unit: str = ""
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    values: dict = field(default_factory=dict)    # corner -> list of values
    notes: dict = field(default_factory=dict)     # corner -> sample note
    settings: dict = field(default_factory=dict)  # corner -> setting of each value
    views: set = field(default_factory=set)
    status: str = "not measured"
    mixed: bool = False
    drawn: bool = False

    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"≥ {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"≤ {self.maximum:g}")
        return " and ".join(parts)

    def worst_of(self, values):
        # The worst value is the one nearest to failing its limit. A row
        # with no limit, printed for comparison, gives its largest value.
        if self.minimum is None:
            return max(values)
        if self.maximum is None:
            return min(values)
        centre = (self.minimum + self.maximum) / 2
        return max(values, key=lambda value: abs(value - centre))

    def margin(self, value):
        """Distance of a figure inside its limit, in percent of a non-zero bound
        and in the row's unit where the bound is zero; negative when missed."""
        if value is None or (self.minimum is None and self.maximum is None):
            return None, ""
        distances = []
        if self.minimum is not None:
            distances.append((value - self.minimum, self.minimum))
        if self.maximum is not None:
            distances.append((self.maximum - value, self.maximum))
        distance, bound = min(distances)
        if bound == 0:
            return distance, self.unit
        return distance / abs(bound) * 100, "%"

    def worst(self):
        pairs = [(self.worst_of(values), corner)
                 for corner, values in self.values.items()]
        if not pairs:
            return None, None
        value = self.worst_of([value for value, _ in pairs])
        corner = next(corner for candidate, corner in pairs if candidate == value)
        return value, corner


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def load_rows(config):
    """Rows of a configuration and its included limits, in order."""
    config = Path(config)
    rows = []
    listed, drawn = set(), set()
    for path in _config_chain(config):
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        listed |= set(data.get("library", {}).get("cells", []))
        drawn |= {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
        for spec in data.get("spec", []):
            rows.append(Row(name=spec["name"], about=spec.get("about", spec["name"]),
                            figure=spec["figure"], unit=spec.get("unit", ""),
                            minimum=spec.get("min"), maximum=spec.get("max"),
                            stretch=spec.get("stretch", False)))
    if not rows:
        raise InputError(f"{config}: no [[spec]] row")
    # In a configuration with drawn cells, a run that is not all layout
    # simulates those cells extracted and the rest from schematics. Once
    # only the reference cells are left, the channel itself is extracted.
    for row in rows:
        row.drawn = bool(drawn) and listed - drawn <= REFERENCE_CELLS
        row.mixed = bool(drawn) and not row.drawn
    return rows


def drawn_cells(config):
    """Cells that the channel's configuration simulates from their layouts,
    each signed off by a configuration of its own name."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    cells = [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    if not cells:
        raise InputError(f"{config}: no drawn cell")
    return cells


def _config_chain(config):
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{config}: cannot read ({error})") from None
    included = data.get("include")
    chain = [ROOT / included] if included else []
    return chain + [config]


def read_values(path, rows):
    by_name = {row.name: row for row in rows}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error})") from None
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise InputError(f"{path}: unexpected header {header}")
    for number, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            raise InputError(f"{path}:{number}: {len(fields)} fields, 5 expected")
        name, where, value, _, netlist = fields
        if name not in by_name:
            raise InputError(f"{path}:{number}: unknown row {name}")
        match = WHERE.match(where)
        if not match or match.group("corner") not in CORNERS:
            raise InputError(f"{path}:{number}: unreadable place {where!r}")
        try:
            number_value = float(value)
        except ValueError:
            raise InputError(f"{path}:{number}: not a number: {value!r}") from None
        row = by_name[name]
        corner = match.group("corner")
        row.values.setdefault(corner, []).append(number_value)
        row.settings.setdefault(corner, []).append(match.group("setting").strip())
        if match.group("sample"):
            row.notes[corner] = f"{len(row.values[corner])} samples"
        elif match.group("statistic"):
            row.notes[corner] = match.group("statistic")
        if netlist not in VIEWS:
            raise InputError(f"{path}:{number}: unknown netlist {netlist!r}")
        row.views.add(VIEWS[netlist])


def read_status(path, rows):
    by_about = {row.about: row for row in rows}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error})") from None
    if not lines or _cells(lines[0]) != list(TABLE_HEADER):
        raise InputError(f"{path}: not a sign-off table")
    for number, line in enumerate(lines[2:], start=3):
        cells = _cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise InputError(f"{path}:{number}: {len(cells)} cells")
        row = by_about.get(cells[0])
        if row is None:
            raise InputError(f"{path}:{number}: row {cells[0]!r} is not in the configuration")
        row.status = cells[-1]


def _cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    # A bar inside a cell is escaped (\|x - vref0\|)
    return [cell.strip().replace("\\|", "|")
            for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def view_of(row):
    family = row.figure.split(".")[0]
    if family == "model":
        return "model" if row.figure == "model.error_pct" else "extracted, for the model"
    if family.startswith("seq_"):
        return "flow" if family == "seq_flow" else "RTL"
    if row.drawn and row.views == {"schematic"}:
        part = SCHEMATIC_PARTS.get(row.figure, SCHEMATIC_PARTS.get(family))
        return f"extracted, {part} from schematic" if part else "extracted"
    views = {"mixed" if row.mixed and view == "schematic" else view
             for view in row.views}
    return " and ".join(sorted(views)) or "none"


def load_run(config, folder):
    rows = load_rows(config)
    folder = Path(folder)
    read_values(folder / "values.csv", rows)
    read_status(folder / "table.md", rows)
    return rows


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}" if value is not None else "not measured"


def corner_cell(row, corner):
    values = row.values.get(corner)
    if not values:
        return "·"
    worst = row.worst_of(values)
    # A row run at several settings names the setting of its worst value
    note = row.notes.get(corner) or row.settings[corner][values.index(worst)]
    text = number(worst)
    return f"{text} ({note})" if note else text


def electrical_table(rows):
    lines = ["| Row | Limit | tt | ss | ff | Unit | View | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = f"{row.name} (stretch)" if row.stretch else row.name
        cells = [name, row.limit(), *[corner_cell(row, corner) for corner in CORNERS],
                 row.unit, view_of(row), row.status]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def margin_cell(row, value):
    distance, unit = row.margin(value)
    if distance is None:
        return "·"
    return f"{distance:.3g} {unit}".strip()


def results_table(rows):
    lines = ["| Row | Limit | Worst | Where | Unit | Margin | View | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        value, corner = row.worst()
        where = SHORT.get(corner, "·") if corner else "·"
        name = f"{row.name} (stretch)" if row.stretch else row.name
        cells = [name, row.limit(), number(value), where, row.unit,
                 margin_cell(row, value), view_of(row), row.status]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Documents
# ---------------------------------------------------------------------------

def replace_block(text, name, body, source):
    begin = f"<!-- generated: {name} -->"
    end = f"<!-- end of generated: {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise InputError(f"{source}: needs one '{begin}' and one '{end}'")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body}\n{end}{tail}"


RECORDS = {"linearity": "Linearity, 64 steps to full scale",
           "noise":     "Noise, 2000 dark frames",
           "column":    "Column pattern"}


def records_table(folder):
    """Results of the long model records, one line a corner each."""
    lines = ["| Record | Corner | Result |", "|---|---|---|"]
    for record, title in RECORDS.items():
        path = Path(folder) / f"{record}.txt"
        try:
            text = path.read_text()
        except OSError as error:
            raise InputError(f"{path}: cannot read ({error})") from None
        entries = [line for line in text.splitlines() if line.strip()]
        if not entries:
            raise InputError(f"{path}: empty record")
        for line in entries:
            corner, _, result = line.partition(": ")
            if corner not in CORNERS or not result:
                raise InputError(f"{path}: unreadable line {line!r}")
            lines.append(f"| {title} | {corner} | {result} |")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Noise split and full scale
# ---------------------------------------------------------------------------

FRAME      = ROOT / "benches" / "common" / "frame.spice"
RATED_TINT = 4
TINT_MAX   = 255        # the sequencer's 8-bit phase counter
DETECTOR   = "xdleak"


def detector_share(path):
    """Weighted share in e- of the bench detector's leakage diode."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error})") from None
    if not lines or lines[0].split()[:2] != ["instance", "share_e"]:
        raise InputError(f"{path}: not a noise share table")
    found = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 4:
            raise InputError(f"{path}:{number}: unreadable line {line!r}")
        if fields[0] == DETECTOR:
            try:
                found.append(float(fields[1]))
            except ValueError:
                raise InputError(f"{path}:{number}: not a number: {fields[1]!r}") from None
    if len(found) != 1:
        raise InputError(f"{path}: {len(found)} lines for {DETECTOR}, one is needed")
    return found[0]


def _rated_folder(ramp, corner):
    matches = sorted(ramp.glob(f"{corner}_rated_tint_{RATED_TINT}*"))
    if len(matches) != 1:
        raise InputError(f"{ramp}: {len(matches)} runs at rated_tint = {RATED_TINT} "
                         f"for {corner}, one is needed")
    return matches[0]


@dataclass
class CornerRange:
    corner: str
    noise_e: float
    channel_e: float
    detector_e: float
    residue_e: float
    range_short_e: float
    range_long_e: float
    step_v: float
    dark_e: float
    longest_tint: int
    dynamic_range: float


def corner_ranges(spec, frame=FRAME):
    """Noise split and full-scale figures of each corner from a run's bench folders."""
    spec = Path(spec)
    full_scale = read_params(frame, ("qfs_e",))["qfs_e"]
    ranges = []
    for corner in CORNERS:
        noise = read_figures(spec / "noise" / corner / "post.log", ("enc_e",))["enc_e"]
        detector = detector_share(spec / "noise" / corner / "noise_shares.txt")
        if not 0 <= detector <= noise:
            raise InputError(f"{corner}: detector share {detector:g} e- does not fit "
                             f"in the noise row's {noise:g} e-")
        settle = read_figures(spec / "settle" / corner / "settle_levels.txt",
                              ("residue_e", "dark_e_per_cycle"))
        long = read_figures(spec / "ramp" / corner / "post.log", ("swing_v", "range_e"))
        short = read_figures(_rated_folder(spec / "ramp", corner) / "post.log", ("range_e",))
        if long["range_e"] <= 0 or long["swing_v"] <= 0:
            raise InputError(f"{corner}: ramp range or swing is not positive")

        # Dark charge is taken on in every cycle of the CDS interval, so the
        # longest tint leaves full scale for the signal within the range
        dark = settle["dark_e_per_cycle"]
        if dark > 0:
            longest = int(min(TINT_MAX, (long["range_e"] - full_scale) // dark))
        else:
            longest = TINT_MAX

        ranges.append(CornerRange(
            corner=corner,
            noise_e=noise,
            channel_e=(noise ** 2 - detector ** 2) ** 0.5,
            detector_e=detector,
            residue_e=settle["residue_e"],
            range_short_e=short["range_e"],
            range_long_e=long["range_e"],
            step_v=full_scale * long["swing_v"] / long["range_e"],
            dark_e=dark,
            longest_tint=max(longest, 0),
            dynamic_range=full_scale / noise,
        ))
    return ranges


def noise_table(ranges):
    lines = ["| Corner | Noise row (e-) | Channel alone (e-) | Detector leakage (e-) "
             "| Reset kT/C left by Settle (e-) |",
             "|---|---|---|---|---|"]
    for entry in ranges:
        lines.append(f"| {entry.corner} | {entry.noise_e:.1f} | {entry.channel_e:.1f} "
                     f"| {entry.detector_e:.1f} | {entry.residue_e:.1f} |")
    return "\n".join(lines)


def range_table(ranges):
    lines = [f"| Corner | Range at tint = {RATED_TINT} (e-) | Range at tint = 20 (e-) "
             "| Full-scale step at the column (V) | Dark charge (e- per cycle) "
             "| Longest tint | Dynamic range |",
             "|---|---|---|---|---|---|---|"]
    for entry in ranges:
        lines.append(f"| {entry.corner} | {entry.range_short_e:,.0f} | {entry.range_long_e:,.0f} "
                     f"| {entry.step_v:.3f} | {entry.dark_e:.1f} | {entry.longest_tint} "
                     f"| {entry.dynamic_range:.0f} |")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# CSC against the source-follower lane
# ---------------------------------------------------------------------------

LANE_FIGURES = {
    "CSC": ("column_uv_per_e", "csc_gain_ramp", "enc_e", "input_share_e",
            "enc_ktc_e", "ota_share_e", "leakage_share_e", "other_share_e"),
    "SF":  ("sf_column_uv_per_e", "sf_gain_ramp", "sf_enc_e",
            "sf_input_share_e", "sf_enc_ktc_e", "sf_ota_share_e",
            "sf_leakage_share_e", "sf_other_share_e"),
}
RATIO_TOLERANCE = 1e-4     # noise_saving against the two noise figures


@dataclass
class LaneEntry:
    corner: str
    lane: str
    column_uv_per_e: float
    gain: float
    noise_e: float
    input_e: float
    ktc_e: float
    ota_e: float
    leakage_e: float
    other_e: float
    ratio: float


def lane_entries(spec):
    """Both lanes of the noise bench at each corner, from its post logs."""
    spec = Path(spec)
    names = [name for lane in LANE_FIGURES.values() for name in lane]
    entries = []
    for corner in CORNERS:
        path = spec / "noise" / corner / "post.log"
        figures = read_figures(path, (*names, "noise_saving"))
        ratio = figures["noise_saving"]
        expected = figures["sf_enc_e"] / figures["enc_e"]
        if not abs(ratio / expected - 1) <= RATIO_TOLERANCE:
            raise InputError(f"{path}: noise_saving {ratio:g} is not the SF "
                             f"lane's noise over the CSC lane's ({expected:g})")
        for lane, lane_names in LANE_FIGURES.items():
            values = [figures[name] for name in lane_names]
            if not all(value > 0 for value in values[:3]):
                raise InputError(f"{path}: {lane} lane's conversion, gain or "
                                 "noise is not positive")
            entries.append(LaneEntry(corner, lane, *values, ratio=ratio))
    return entries


def lane_table(entries):
    lines = ["| Corner | Lane | Conversion at the column (uV/e-) | Gain of the input cell "
             "| Noise (e-) | Input device (e-) | Column kT/C over gain (e-) "
             "| CDS OTA (e-) | Detector leakage (e-) | Other devices (e-) | SF over CSC |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        ratio = f"{entry.ratio:.1f}" if entry.lane == "SF" else "·"
        lines.append(f"| {entry.corner} | {entry.lane} | {entry.column_uv_per_e:.3f} "
                     f"| {entry.gain:.3g} | {entry.noise_e:.1f} | {entry.input_e:.1f} "
                     f"| {entry.ktc_e:.1f} | {entry.ota_e:.1f} | {entry.leakage_e:.1f} "
                     f"| {entry.other_e:.1f} | {ratio} |")
    return "\n".join(lines)


def stamp(run, source="the values.csv and table.md"):
    return f"Generated by tools/datasheet.py from {source} of {run}."


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet and README tables")
    parser.add_argument("--run", required=True, help="the sign-off run, in words")
    parser.add_argument("--signoff", default="build/signoff",
                        help="folder of the sign-off runs")
    parser.add_argument("--records", help="folder of the long model records")
    parser.add_argument("--records-run", help="the model records' run, in words")
    parser.add_argument("documents", nargs="+", help="files with generated blocks")
    arguments = parser.parse_args(argv)

    try:
        folder = Path(arguments.signoff)
        blocks = {}
        main_rows = load_run(ROOT / "signoff" / "cuna.toml", folder / "cuna" / "spec")
        main_rows += load_run(ROOT / "signoff" / "cuna_column.toml",
                              folder / "cuna_column" / "spec")
        blocks["electrical"] = stamp(arguments.run) + "\n\n" + electrical_table(main_rows)
        blocks["results"] = stamp(arguments.run) + "\n\n" + results_table(main_rows)
        drawn = []
        for cell in drawn_cells(ROOT / "signoff" / "cuna.toml"):
            drawn += load_run(ROOT / "signoff" / f"{cell}.toml", folder / cell / "spec")
        blocks["drawn"] = stamp(arguments.run) + "\n\n" + electrical_table(drawn)
        ranges = corner_ranges(folder / "cuna" / "spec")
        benches = "the noise, settle and ramp bench folders"
        blocks["noise"] = stamp(arguments.run, benches) + "\n\n" + noise_table(ranges)
        blocks["range"] = stamp(arguments.run, benches) + "\n\n" + range_table(ranges)
        lanes = lane_entries(folder / "cuna" / "spec")
        blocks["lanes"] = (stamp(arguments.run, "the noise bench folders") + "\n\n"
                           + lane_table(lanes))
        if arguments.records:
            blocks["records"] = (f"Generated by tools/datasheet.py from the records "
                                 f"of {arguments.records_run or arguments.run}.\n\n"
                                 + records_table(arguments.records))

        for document in arguments.documents:
            path = Path(document)
            text = path.read_text()
            for name, body in blocks.items():
                if f"<!-- generated: {name} -->" in text:
                    text = replace_block(text, name, body, path)
            path.write_text(text)
    except (InputError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
