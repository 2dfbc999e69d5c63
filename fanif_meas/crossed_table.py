# ----------------------------------------------------------------------------
# crossed_table.py : crossed-corner results into the design notes
# ----------------------------------------------------------------------------
import argparse
import csv
import math
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

START = ".. crossed-table-start"
END = ".. crossed-table-end"
MISSING = "missing"
NOT_RUN = "not run"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class TableError(Exception):
    pass


@dataclass
class Column:
    heading: str
    rows: list
    labels: list = field(default_factory=list)
    companion: str = ""          # the value at the point where this row is worst
    integer: bool = False


@dataclass
class Verdict:
    limit: str
    worst: float
    where: str
    status: str


# ----------------------------------------------------------------------------
# Table columns
# ----------------------------------------------------------------------------
SIGNAL = [
    Column("Gain",              ["gain_lb", "gain_hb"],         ["lb", "hb"]),
    Column("Flatness",          ["flat_lb", "flat_hb"],         ["lb", "hb"]),
    Column("Rejection",         ["rej_lb", "rej_hb"],           ["lb", "hb"]),
    Column("Noise",             ["noise_lb", "noise_hb"],       ["lb", "hb"]),
    Column("Test-mode error",   ["testmode_lb", "testmode_hb"], ["lb", "hb"]),
    Column("Band difference",   ["testmode_diff"]),
    Column("Off pair Vgs",      ["offpair_lb", "offpair_hb"],   ["lb", "hb"]),
    Column("Switch gain error", ["function_corners"]),
    Column("Switch-over",       ["switch_settle"]),
]

LEVELS = [
    Column("Power-up",          ["powerup"]),
    Column("Mirror ratio",      ["mirror_lb", "mirror_hb"],     ["lb", "hb"]),
    Column("Bias margin",       ["bias_margin"]),
    Column("Output above vss",  ["outdc_low"]),
    Column("Output below vdd",  ["outdc_high"]),
    Column("HD3",               ["hd3_cg", "hd3_pair", "hd3"],  ["CG", "pair", "out"]),
    Column("Headroom",          ["headroom"]),
    Column("Device",            ["headroom_device"],            companion="headroom", integer=True),
]


# ----------------------------------------------------------------------------
# Files that signoff sim leaves
# ----------------------------------------------------------------------------
def number(text, context):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"'{text}' is no number in {context}") from None
    if not math.isfinite(value):
        raise TableError(f"'{text}' is not finite in {context}")
    return value


def read_values(path):
    """{row: {where: value}} from a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise TableError(f"{path}: the first line is not the header row,where,value")
    values = {}
    for count, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(lines[0]) or not line[1].strip():
            raise TableError(f"{path}:{count}: unreadable line")
        row, where, value = line[:3]
        if where in values.setdefault(row, {}):
            raise TableError(f"{path}:{count}: {row} at {where} is given twice")
        values[row][where] = number(value, f"{path}:{count}")
    return values


def read_verdicts(path):
    """{row description: Verdict} from a table.md, whose status is signoff's own."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER:
        raise TableError(f"{path}: the first line is not the table header {' | '.join(TABLE_HEADER)}")
    verdicts = {}
    for count, line in enumerate(cells[2:], start=3):
        if len(line) != len(TABLE_HEADER) or not line[0] or not line[7]:
            raise TableError(f"{path}:{count}: unreadable line")
        about, limit, worst, _, where, _, _, status = line
        if about in verdicts:
            raise TableError(f"{path}:{count}: the row '{about}' is given twice")
        verdicts[about] = Verdict(limit, number(worst, f"{path}:{count}"), where, status)
    return verdicts


class Runs:
    """The files of one bench at one corner, read once, with the errors of those that can't be."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.read = {}
        self.errors = []

    def get(self, bench, corner, name, reader):
        key = (bench, corner, name)
        if key not in self.read:
            try:
                self.read[key] = reader(self.folder / bench / corner / "spec" / name)
            except TableError as error:
                self.read[key] = None
                self.errors.append(str(error))
        return self.read[key]


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
def formatted(value, integer):
    return f"{value:.0f}" if integer else f"{value:.4g}"


def part(column, name, corner, rows, runs, ran):
    """Text of one row's worst value at one corner, in bold where signoff calls it missed, and whether it is
    missing."""
    row = rows[name]
    bench = row["figure"].split(".", 1)[0]
    if bench not in ran:
        return NOT_RUN, False
    verdicts = runs.get(bench, corner, "table.md", read_verdicts)
    if column.companion:
        leader = (verdicts or {}).get(rows[column.companion]["about"])
        values = runs.get(bench, corner, "values.csv", read_values)
        if leader is None or values is None or leader.where not in values.get(name, {}):
            return MISSING, True
        return formatted(values[name][leader.where], column.integer), False
    verdict = (verdicts or {}).get(row["about"])
    if verdict is None:
        return MISSING, True
    text = formatted(verdict.worst, column.integer)
    return (f"**{text}**" if verdict.status.startswith("missed") else text), False


def bound_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return ""


def heading(column, rows):
    """Column heading with its unit, the parts' labels and their limits."""
    first = rows[column.rows[0]]
    text = column.heading + (f" ({first['unit']})" if first.get("unit") else "")
    if column.labels:
        text += ", " + " / ".join(column.labels)
    bounds = [(label, bound_text(rows[name])) for label, name in zip(column.labels or [""], column.rows)]
    given = [(label, bound) for label, bound in bounds if bound]
    if given and len({bound for _, bound in given}) == 1 and len(given) == len(column.rows):
        text += ", " + given[0][1]
    else:
        text += "".join(f", {label} {bound}" for label, bound in given)
    return text


def table(columns, corners, rows, runs, ran):
    """list-table lines, and the (corner, row) pairs that are missing."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    lines += [f"     - {heading(column, rows)}" for column in columns]
    missing = []
    for corner in corners:
        lines.append(f"   * - {corner}")
        for column in columns:
            texts = []
            for name in column.rows:
                text, absent = part(column, name, corner, rows, runs, ran)
                texts.append(text)
                if absent:
                    missing.append((corner, name))
            if all(text == NOT_RUN for text in texts):
                texts = [NOT_RUN]
            lines.append("     - " + " / ".join(texts))
    return lines, missing


def corner_table(corners):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Devices", "     - Resistors", "     - Capacitors",
             "     - vdd (V)", "     - Temperature (C)", "     - vddl (V)"]
    for corner in corners:
        lines += [f"   * - {corner['name']}", f"     - {corner['process']}", f"     - {corner['res']}",
                  f"     - {corner['cap']}", f"     - {corner['vdd']:.1f}", f"     - {corner['temp']:g}",
                  f"     - {corner['params']['vddl']:g}"]
    return lines


# ----------------------------------------------------------------------------
# Notes
# ----------------------------------------------------------------------------
def section(config, runs, ran, chosen, command, revision):
    """The generated text between the markers, and the missing (corner, row) pairs."""
    rows = {row["name"]: row for row in config["spec"]}
    for column in SIGNAL + LEVELS:
        for name in column.rows + ([column.companion] if column.companion else []):
            if name not in rows or not rows[name].get("about"):
                raise TableError(f"the configuration has no described row {name}")
    abouts = [row["about"] for row in rows.values() if row["figure"].split(".", 1)[0] in ran]
    doubled = sorted({about for about in abouts if abouts.count(about) > 1})
    if doubled:
        raise TableError(f"rows share the description '{doubled[0]}'")
    corners = [corner for corner in config["corner"] if corner["name"] in chosen]
    names = [corner["name"] for corner in corners]
    signal, missing_signal = table(SIGNAL, names, rows, runs, ran)
    levels, missing_levels = table(LEVELS, names, rows, runs, ran)
    hash_, state = revision
    changes = "with no uncommitted changes" if state == "clean" else "with uncommitted changes"
    supply = rows["hd3"].get("at", {}).get("vdd")
    text = [
        paragraph(f"``make crossed`` wrote this part, run as ``{command}`` on revision {hash_} {changes}. "
                  "Each bench ran at each corner below without mismatch, with the selector extracted "
                  "and the other leaves on their schematics."),
        "",
        "The corners are the following.",
        "",
        *corner_table(corners),
        "",
        paragraph("The signal figures are given below. Each cell is the worst value that signoff reported for "
                  "that row at that corner (over both bands, or over 3.0 and 5.0 V where the row runs more than "
                  "once), in bold where signoff reported the row missed. A figure that its run did not give "
                  f"reads {MISSING}, and a bench left out of the run reads {NOT_RUN}."),
        "",
        *signal,
        "",
        paragraph("The levels and margins are given below."
                  + (f" HD3 is taken at {supply:.1f} V." if supply else "")
                  + " The device is the number of the least margin in the headroom bench's device list."),
        "",
        *levels,
    ]
    return "\n".join(text) + "\n", missing_signal + missing_levels


def paragraph(text):
    return textwrap.fill(text, width=78, break_long_words=False, break_on_hyphens=False)


def replace_section(notes, generated):
    """The notes with the text between the two markers replaced."""
    lines = notes.splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if line.rstrip() == START]
    ends = [index for index, line in enumerate(lines) if line.rstrip() == END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise TableError(f"the notes need one '{START}' line followed by one '{END}' line")
    return "".join(lines[:starts[0] + 1]) + "\n" + generated + "\n" + "".join(lines[ends[0]:])


def read_revision(path):
    words = Path(path).read_text().split()
    if len(words) != 2 or words[1] not in ("clean", "changed"):
        raise TableError(f"{path}: expected a hash and clean or changed")
    return words[0], words[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossed-corner table into the design notes.")
    parser.add_argument("config", type=Path, help="the crossed configuration")
    parser.add_argument("runs", type=Path, help="folder that holds BENCH/CORNER for each signoff sim run")
    parser.add_argument("notes", type=Path)
    parser.add_argument("--benches", required=True, help="benches that ran, with spaces between them")
    parser.add_argument("--corners", default="", help="corners that ran; all of the configuration's when empty")
    parser.add_argument("--command", required=True)
    parser.add_argument("--revision", type=Path, required=True, help="file holding the hash and clean or changed")
    args = parser.parse_args(argv)
    runs = Runs(args.runs)
    try:
        with open(args.config, "rb") as handle:
            config = tomllib.load(handle)
        known = [corner["name"] for corner in config["corner"]]
        chosen = args.corners.split() or known
        unknown = [name for name in chosen if name not in known]
        if unknown:
            raise TableError(f"no corner {', '.join(unknown)} in {args.config}")
        generated, missing = section(config, runs, args.benches.split(), chosen, args.command,
                                     read_revision(args.revision))
        args.notes.write_text(replace_section(args.notes.read_text(), generated))
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossed_table: {error}")
    for error in runs.errors:
        print(f"crossed_table: {error}", file=sys.stderr)
    for corner, name in missing:
        print(f"crossed_table: {name} is missing at {corner}", file=sys.stderr)
    print(f"crossed_table: wrote {len(chosen)} corners into {args.notes}, {len(missing)} values missing")
    if runs.errors or missing:
        sys.exit(1)


if __name__ == "__main__":
    main()
