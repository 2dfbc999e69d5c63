# ----------------------------------------------------------------------------
# crossed_config.py : sign-off configuration at the crossed corners
# ----------------------------------------------------------------------------
import argparse
import sys
import tomllib
from pathlib import Path

BENCHES = ["ac", "testmode", "switch", "powerup", "mirror", "outdc", "noise", "hd3", "headroom"]

# ----------------------------------------------------------------------------
# Crossed corners
# ----------------------------------------------------------------------------
# name, process, resistors, capacitors, vdd, temperature
CORNERS = [
    ("ss_hh_5v_cold", "ss", "high", "high", 5.0, -40),
    ("ss_hh_5v_hot",  "ss", "high", "high", 5.0,  85),
    ("ff_ll_3v_cold", "ff", "low",  "low",  3.0, -40),
    ("ff_ll_3v_hot",  "ff", "low",  "low",  3.0,  85),
    ("ss_ll_3v_cold", "ss", "low",  "low",  3.0, -40),
    ("ss_ll_3v_hot",  "ss", "low",  "low",  3.0,  85),
    ("ff_hh_5v_cold", "ff", "high", "high", 5.0, -40),
    ("ff_hh_3v_hot",  "ff", "high", "high", 3.0,  85),
    ("tt_hh_3v_cold", "tt", "high", "high", 3.0, -40),
    ("tt_ll_5v_hot",  "tt", "low",  "low",  5.0,  85),
    ("sf_hl_3v_hot",  "sf", "high", "low",  3.0,  85),
    ("fs_lh_5v_cold", "fs", "low",  "high", 5.0, -40),
    ("ss_lh_3v_hot",  "ss", "low",  "high", 3.0,  85),
    ("tt_lh_5v_cold", "tt", "low",  "high", 5.0, -40),
    ("ff_lh_5v_cold", "ff", "low",  "high", 5.0, -40),
    ("ss_hl_3v_cold", "ss", "high", "low",  3.0, -40),
    ("tt_hl_3v_hot",  "tt", "high", "low",  3.0,  85),
    ("ff_hl_5v_hot",  "ff", "high", "low",  5.0,  85),
]

# Figures that the table shows and no row judges, printed with no limit
EXTRA_ROWS = [
    {"name": "hd3_cg", "figure": "hd3.hd3_cg_dbc", "unit": "dBc", "about": "HD3 of the common-gate drains, differential",
     "at": {"vdd": 5.0, "lb": [1, 0]}, "stretch": True},
    {"name": "hd3_pair", "figure": "hd3.hd3_pair_dbc", "unit": "dBc", "about": "HD3 of the pair's output drain",
     "at": {"vdd": 5.0, "lb": [1, 0]}, "stretch": True},
    {"name": "headroom_device", "figure": "headroom.headroom_device", "about": "Device with the least margin",
     "at": {"lb": [1, 0]}, "stretch": True},
]

# Keys that tie a row to the locked corners or to mismatch
NARROWING = ("corners", "samples", "statistic", "reason", "out_of_reach")


class ConfigError(Exception):
    pass


def logic_supply(process, vdd):
    """vddl: 1.62 V at 3.0 V and 1.98 V at 5.0 V, 1.8 V for tt at 5.0 V."""
    if vdd == 5.0:
        return 1.8 if process == "tt" else 1.98
    if vdd == 3.0:
        return 1.62
    raise ConfigError(f"no logic supply for vdd = {vdd}")


def corners():
    return [{"name": name, "process": process, "vdd": vdd, "temp": temp, "res": res, "cap": cap,
             "params": {"vddl": logic_supply(process, vdd)}}
            for name, process, res, cap, vdd, temp in CORNERS]


# ----------------------------------------------------------------------------
# Reading the sign-off configuration
# ----------------------------------------------------------------------------
def load(path, root):
    """The configuration with its includes added up, as signoff reads it."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    merged = {}
    include = config.pop("include", None)
    for name in ([include] if isinstance(include, str) else include or []):
        add(merged, load(root / name, root))
    add(merged, config)
    return merged


def add(merged, config):
    for key, value in config.items():
        if isinstance(value, list) and value and isinstance(value[0], dict):
            merged.setdefault(key, []).extend(value)
        elif isinstance(value, dict):
            merged.setdefault(key, {}).update(value)
        elif key in merged and merged[key] != value:
            raise ConfigError(f"'{key}' is set to {merged[key]!r} and to {value!r}")
        else:
            merged[key] = value


def bench_of(row):
    return row["figure"].split(".", 1)[0]


def crossed_rows(rows, benches):
    """Rows of the given benches, without locked corners and mismatch samples.

    A row that only narrows another row's figure to some corners or to
    mismatch samples is dropped where a plain row judges that figure.
    """
    chosen = [row for row in rows if bench_of(row) in benches]
    plain = {row["figure"] for row in chosen if not any(key in row for key in NARROWING)}
    kept = []
    for row in chosen:
        narrowed = any(key in row for key in NARROWING)
        if narrowed and row["figure"] in plain:
            continue
        kept.append({key: value for key, value in row.items() if key not in NARROWING})
    return kept


def crossed(config, benches=BENCHES):
    """The crossed configuration: the library, cells and benches, new corners and rows."""
    missing = [name for name in benches if name not in {bench["name"] for bench in config.get("bench", [])}]
    if missing:
        raise ConfigError(f"no [[bench]] named {', '.join(missing)}")
    rows = crossed_rows(config.get("spec", []) + EXTRA_ROWS, benches)
    names = [row["name"] for row in rows]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise ConfigError(f"rows named twice: {', '.join(doubled)}")
    idle = [name for name in benches if name not in {bench_of(row) for row in rows}]
    if idle:
        raise ConfigError(f"no row runs the bench {', '.join(idle)}")
    result = {key: config[key] for key in ("kind", "kit", "vars", "models", "library", "spice") if key in config}
    result["cell"] = config.get("cell", [])
    result["corner"] = corners()
    result["bench"] = [bench for bench in config["bench"] if bench["name"] in benches]
    result["spec"] = rows
    return result


# ----------------------------------------------------------------------------
# Writing TOML
# ----------------------------------------------------------------------------
def value_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {value_text(item)}" for key, item in value.items()) + "}"
    raise ConfigError(f"no TOML form for {value!r}")


def keys_text(table):
    width = max((len(key) for key in table), default=0)
    return "".join(f"{key.ljust(width)} = {value_text(value)}\n" for key, value in table.items())


def toml_text(config, source):
    lines = ["# " + "-" * 76,
             "# crossed.toml : fanif at the crossed corners, made by make crossed",
             "# " + "-" * 76,
             f"# Written from {source} by fanif_meas.crossed_config; edit that instead.",
             ""]
    text = "\n".join(lines) + "\n"
    scalars = {key: value for key, value in config.items() if not isinstance(value, (dict, list))}
    text += keys_text(scalars)
    for key, value in config.items():
        if isinstance(value, dict):
            text += f"\n[{key}]\n" + keys_text(value)
    for key, value in config.items():
        if isinstance(value, list):
            for table in value:
                text += f"\n[[{key}]]\n" + keys_text(table)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossed-corner configuration.")
    parser.add_argument("source", type=Path, nargs="?", help="sign-off configuration, e.g. signoff/fanif.toml")
    parser.add_argument("output", type=Path, nargs="?")
    parser.add_argument("--root", type=Path, default=Path("."), help="project root")
    parser.add_argument("--names", action="store_true", help="print the corners' names and write nothing")
    args = parser.parse_args(argv)
    if args.names:
        print(" ".join(name for name, *_ in CORNERS))
        return
    if args.source is None or args.output is None:
        parser.error("give the sign-off configuration and the output")
    try:
        config = crossed(load(args.source, args.root))
        text = toml_text(config, args.source.as_posix())
        if tomllib.loads(text) != config:
            raise ConfigError("the written TOML does not read back as the configuration")
    except (ConfigError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossed_config: {error}")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)


if __name__ == "__main__":
    main()
