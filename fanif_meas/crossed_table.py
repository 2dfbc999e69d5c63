# ----------------------------------------------------------------------------
# crossed_table.py : crossed-corner results into the design notes
# ----------------------------------------------------------------------------
import argparse
import csv
import itertools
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


class TableError(Exception):
    pass


@dataclass
class Column:
    heading: str
    rows: list
    labels: list = field(default_factory=list)
    worse: str = "high"          # for rows with no bound
    companion: str = ""          # take the value where this row is worst
    integer: bool = False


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
    Column("Output above vss",  ["outdc_low"]),
    Column("Output below vdd",  ["outdc_high"]),
    Column("HD3",               ["hd3_cg", "hd3_pair", "hd3"],  ["CG", "pair", "out"]),
    Column("Headroom",          ["headroom"]),
    Column("Device",            ["headroom_device"],            companion="headroom", integer=True),
]


# ----------------------------------------------------------------------------
# Values files
# ----------------------------------------------------------------------------
def where_key(where):
    """('tt', (('lb', 1.0),)) from 'tt lb=1'."""
    words = where.split()
    if not words:
        raise TableError("an empty where")
    points = []
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise TableError(f"unreadable point '{word}' in '{where}'")
        points.append((name, number(value, where)))
    return words[0], tuple(sorted(points))


def number(text, context):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"'{text}' is no number in '{context}'") from None
    if not math.isfinite(value):
        raise TableError(f"'{text}' is not finite in '{context}'")
    return value


def read_values(path):
    """{row: {where key: value}} from a values.csv that signoff sim leaves."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise TableError(f"{path}: the first line is not the header row,where,value")
    values = {}
    for number_of_line, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(lines[0]):
            raise TableError(f"{path}:{number_of_line}: {len(line)} fields, not {len(lines[0])}")
        row, where, value = line[:3]
        try:
            key = where_key(where)
            measured = number(value, f"{path}:{number_of_line}")
        except TableError as error:
            raise TableError(f"{path}:{number_of_line}: {error}") from None
        if key in values.setdefault(row, {}):
            raise TableError(f"{path}:{number_of_line}: {row} at {where} is given twice")
        values[row][key] = measured
    return values


# ----------------------------------------------------------------------------
# Rows and worst values
# ----------------------------------------------------------------------------
def points(row, corner):
    """Where keys that a row runs at one corner, one for each combination of its at values."""
    at = row.get("at", {})
    names = sorted(at)
    choices = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    return [(corner, tuple(zip(names, (float(value) for value in combination))))
            for combination in itertools.product(*choices)]


def margin(row, value):
    """How far a value lies inside its row's bounds; negative outside."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def worst(row, measured, worse="high"):
    """(value, key) of the worst of {key: value}: least margin, or greatest or least with no bound."""
    if not measured:
        raise TableError(f"no value for {row['name']}")
    items = sorted(measured.items())
    if "min" in row or "max" in row:
        key, value = min(items, key=lambda item: margin(row, item[1]))
    elif worse == "high":
        key, value = max(items, key=lambda item: item[1])
    elif worse == "low":
        key, value = min(items, key=lambda item: item[1])
    else:
        raise TableError(f"no direction '{worse}'")
    return value, key


def misses(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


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
    bounds = [(label, bound_text(rows[name])) for label, name in
              itertools.zip_longest(column.labels, column.rows, fillvalue="")]
    given = [(label, bound) for label, bound in bounds if bound]
    if given and len({bound for _, bound in given}) == 1 and len(given) == len(bounds):
        text += ", " + given[0][1]
    else:
        text += "".join(f", {label} {bound}" for label, bound in given)
    return text


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
def part(column, name, corner, rows, values, ran):
    """Text of one row's value at one corner, and whether it is missing."""
    row = rows[name]
    bench = row["figure"].split(".", 1)[0]
    if bench not in ran:
        return NOT_RUN, False
    if bench not in values:
        return MISSING, True
    measured = values[bench].get(name, {})
    expected = points(row, corner)
    if column.companion:
        leader = rows[column.companion]
        led = values[bench].get(column.companion, {})
        if any(key not in led for key in points(leader, corner)):
            return MISSING, True
        _, key = worst(leader, {key: led[key] for key in points(leader, corner)})
        if key not in measured:
            return MISSING, True
        return f"{measured[key]:.0f}" if column.integer else f"{measured[key]:.4g}", False
    if any(key not in measured for key in expected):
        return MISSING, True
    value, _ = worst(row, {key: measured[key] for key in expected}, column.worse)
    text = f"{value:.0f}" if column.integer else f"{value:.4g}"
    return (f"**{text}**" if misses(row, value) else text), False


def table(columns, corners, rows, values, ran):
    """list-table lines, and the (corner, row) pairs that are missing."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    lines += [f"     - {heading(column, rows)}" for column in columns]
    missing = []
    for corner in corners:
        lines.append(f"   * - {corner}")
        for column in columns:
            texts = []
            for name in column.rows:
                text, absent = part(column, name, corner, rows, values, ran)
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
def section(config, values, ran, chosen, command, revision):
    """The generated text between the markers, and the missing (corner, row) pairs."""
    rows = {row["name"]: row for row in config["spec"]}
    for column in SIGNAL + LEVELS:
        for name in column.rows + ([column.companion] if column.companion else []):
            if name not in rows:
                raise TableError(f"the configuration has no row {name}")
    corners = [corner for corner in config["corner"] if corner["name"] in chosen]
    names = [corner["name"] for corner in corners]
    signal, missing_signal = table(SIGNAL, names, rows, values, ran)
    levels, missing_levels = table(LEVELS, names, rows, values, ran)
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
        paragraph("The signal figures are given below. A value in bold misses its row's limit, a figure "
                  f"that its run did not give reads {MISSING}, and a bench left out of the run reads "
                  f"{NOT_RUN}. Where a row runs more than once at a corner (each band, or 3.0 and 5.0 V), "
                  "the cell gives the worst of those runs."),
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


def collect(runs, benches):
    """{bench: values} for each bench that ran, and the errors of those that can't be read."""
    values, errors = {}, []
    for bench in benches:
        try:
            values[bench] = read_values(Path(runs) / bench / "spec" / "values.csv")
        except TableError as error:
            errors.append(str(error))
    return values, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossed-corner table into the design notes.")
    parser.add_argument("config", type=Path, help="the crossed configuration")
    parser.add_argument("runs", type=Path, help="folder that holds one --out folder for each bench")
    parser.add_argument("notes", type=Path)
    parser.add_argument("--benches", required=True, help="benches that ran, with spaces or commas between them")
    parser.add_argument("--corners", default="", help="corners that ran; all of the configuration's when empty")
    parser.add_argument("--command", required=True)
    parser.add_argument("--revision", type=Path, required=True, help="file holding the hash and clean or changed")
    args = parser.parse_args(argv)
    try:
        with open(args.config, "rb") as handle:
            config = tomllib.load(handle)
        known = [corner["name"] for corner in config["corner"]]
        chosen = args.corners.replace(",", " ").split() or known
        unknown = [name for name in chosen if name not in known]
        if unknown:
            raise TableError(f"no corner {', '.join(unknown)} in {args.config}")
        ran = args.benches.replace(",", " ").split()
        values, errors = collect(args.runs, ran)
        generated, missing = section(config, values, ran, chosen, args.command, read_revision(args.revision))
        args.notes.write_text(replace_section(args.notes.read_text(), generated))
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossed_table: {error}")
    for error in errors:
        print(f"crossed_table: {error}", file=sys.stderr)
    for corner, name in missing:
        print(f"crossed_table: {name} is missing at {corner}", file=sys.stderr)
    print(f"crossed_table: wrote {len(chosen)} corners into {args.notes}, {len(missing)} values missing")
    if errors or missing:
        sys.exit(1)


if __name__ == "__main__":
    main()
