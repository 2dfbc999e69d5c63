# ----------------------------------------------------------------------------
# test_crossed.py : crossed-corner configuration and table
# ----------------------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest

from fanif_meas import crossed_config, crossed_table
from fanif_meas.crossed_config import ConfigError
from fanif_meas.crossed_table import MISSING, NOT_RUN, TableError

ROOT = Path(__file__).resolve().parents[1]

ROWS = {
    "gain_lb": {"name": "gain_lb", "figure": "ac.gain_lb_db", "min": 12.0, "max": 16.0, "unit": "dB",
                "about": "Gain at 50 MHz, low band"},
    "headroom": {"name": "headroom", "figure": "headroom.headroom_v", "min": 0.1, "unit": "V",
                 "about": "Least margin", "at": {"lb": [1, 0]}},
    "headroom_device": {"name": "headroom_device", "figure": "headroom.headroom_device",
                        "about": "Device with the least margin", "at": {"lb": [1, 0]}, "stretch": True},
    "hd3_cg": {"name": "hd3_cg", "figure": "hd3.hd3_cg_dbc", "unit": "dBc", "about": "HD3 of the CG drains",
               "at": {"vdd": 5.0, "lb": [1, 0]}, "stretch": True},
}

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_csv(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def write_verdicts(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


# ----------------------------------------------------------------------------
# Files that signoff sim leaves
# ----------------------------------------------------------------------------
def test_values_known_answer(tmp_path):
    path = write_csv(tmp_path / "values.csv", [
        "gain_lb,tt,13.95,dB,schematic",
        "headroom,ss_ll_3v_hot lb=1,-0.1288,V,schematic",
        "hd3_cg,tt vdd=5 lb=0,-55.8,dBc,schematic",
    ])
    values = crossed_table.read_values(path)
    assert values["gain_lb"] == {"tt": 13.95}
    assert values["headroom"] == {"ss_ll_3v_hot lb=1": -0.1288}
    assert values["hd3_cg"] == {"tt vdd=5 lb=0": -55.8}


@pytest.mark.parametrize("lines", [
    ["gain_lb,tt,13.9x,dB,schematic"],
    ["gain_lb,tt,nan,dB,schematic"],
    ["gain_lb,tt,13.9"],
    ["gain_lb,,13.9,dB,schematic"],
    ["gain_lb,tt,13.9,dB,schematic", "gain_lb,tt,14.1,dB,schematic"],
])
def test_garbled_values_fail(tmp_path, lines):
    with pytest.raises(TableError):
        crossed_table.read_values(write_csv(tmp_path / "values.csv", lines))


def test_missing_or_headless_values_fail(tmp_path):
    with pytest.raises(TableError, match="no such file"):
        crossed_table.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("gain_lb,tt,13.9,dB,schematic\n")
    with pytest.raises(TableError, match="header"):
        crossed_table.read_values(tmp_path / "values.csv")


def test_verdicts_known_answer(tmp_path):
    path = write_verdicts(tmp_path / "table.md", [
        "| Least margin | at least 0.1 | 0.05 | V | ss lb=0 | 0.05 | 0.3 | missed on the schematic |",
        "| Gain at 50 MHz, low band | at least 12, at most 16 | 13.9 | dB | ss | 13.9 | 13.9 | met on the schematic |",
    ])
    verdicts = crossed_table.read_verdicts(path)
    assert verdicts["Least margin"].worst == 0.05 and verdicts["Least margin"].where == "ss lb=0"
    assert verdicts["Least margin"].status.startswith("missed")
    assert verdicts["Gain at 50 MHz, low band"].worst == 13.9


@pytest.mark.parametrize("text", [
    "",
    "| Row | Worst |\n|---|---|\n| Least margin | 0.05 |\n",
    HEADER + "| Least margin | at least 0.1 | small | V | ss | 0.05 | 0.3 | met |\n",
    HEADER + "| Least margin | at least 0.1 | 0.05 | V | ss | 0.05 | 0.3 |\n",
    HEADER + "| Least margin | at least 0.1 | 0.05 | V | ss | 0.05 | 0.3 | met |\n" * 2,
])
def test_garbled_verdicts_fail(tmp_path, text):
    (tmp_path / "table.md").write_text(text)
    with pytest.raises(TableError):
        crossed_table.read_verdicts(tmp_path / "table.md")
    with pytest.raises(TableError, match="no such file"):
        crossed_table.read_verdicts(tmp_path / "absent.md")


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
def headroom_run(folder, first_band_worse):
    worst, where = (0.05, "ss lb=1") if first_band_worse else (0.05, "ss lb=0")
    write_verdicts(folder / "headroom" / "ss" / "spec" / "table.md", [
        f"| Least margin | at least 0.1 | {worst} | V | {where} | 0.05 | 0.3 | missed on the schematic |",
        "| Device with the least margin | (no limit) | 7 | | ss lb=1 | 4 | 7 | printed (stretch) |",
    ])
    write_csv(folder / "headroom" / "ss" / "spec" / "values.csv", [
        f"headroom,ss lb=1,{0.05 if first_band_worse else 0.3},V,schematic",
        f"headroom,ss lb=0,{0.3 if first_band_worse else 0.05},V,schematic",
        "headroom_device,ss lb=1,7,,schematic",
        "headroom_device,ss lb=0,4,,schematic",
    ])


@pytest.mark.parametrize("first_band_worse, device", [(True, "7"), (False, "4")])
def test_device_follows_the_worst_band(tmp_path, first_band_worse, device):
    headroom_run(tmp_path, first_band_worse)
    runs = crossed_table.Runs(tmp_path)
    headroom = next(column for column in crossed_table.LEVELS if column.rows == ["headroom"])
    companion = next(column for column in crossed_table.LEVELS if column.companion)
    assert crossed_table.part(headroom, "headroom", "ss", ROWS, runs, ["headroom"]) == ("**0.05**", False)
    assert crossed_table.part(companion, "headroom_device", "ss", ROWS, runs, ["headroom"]) == (device, False)


def test_met_row_is_plain(tmp_path):
    write_verdicts(tmp_path / "ac" / "ss" / "spec" / "table.md", [
        "| Gain at 50 MHz, low band | at least 12, at most 16 | 13.94 | dB | ss | 13.94 | 13.94 | met on the schematic |",
    ])
    column = crossed_table.Column("Gain", ["gain_lb"])
    assert crossed_table.part(column, "gain_lb", "ss", ROWS, crossed_table.Runs(tmp_path), ["ac"]) == ("13.94", False)


def test_missing_run_row_and_bench_not_run(tmp_path):
    column = crossed_table.Column("Headroom", ["headroom"])
    runs = crossed_table.Runs(tmp_path)
    assert crossed_table.part(column, "headroom", "ss", ROWS, runs, ["headroom"]) == (MISSING, True)
    assert runs.errors
    write_verdicts(tmp_path / "headroom" / "tt" / "spec" / "table.md", [])
    assert crossed_table.part(column, "headroom", "tt", ROWS, runs, ["headroom"]) == (MISSING, True)
    assert crossed_table.part(column, "headroom", "ss", ROWS, runs, ["ac"]) == (NOT_RUN, False)


def test_heading_gives_unit_labels_and_limits():
    rows = dict(ROWS, hd3={"name": "hd3", "figure": "hd3.hd3_dbc", "max": -50.0, "unit": "dBc"},
                hd3_pair={"name": "hd3_pair", "figure": "hd3.hd3_pair_dbc", "unit": "dBc"},
                gain_hb=dict(ROWS["gain_lb"], name="gain_hb"))
    gain = crossed_table.Column("Gain", ["gain_lb", "gain_hb"], ["lb", "hb"])
    hd3 = crossed_table.Column("HD3", ["hd3_cg", "hd3_pair", "hd3"], ["CG", "pair", "out"])
    assert crossed_table.heading(gain, rows) == "Gain (dB), lb / hb, 12 to 16"
    assert crossed_table.heading(hd3, rows) == "HD3 (dBc), CG / pair / out, out at most -50"


# ----------------------------------------------------------------------------
# Notes
# ----------------------------------------------------------------------------
NOTES = "Heading\n=======\n\n.. crossed-table-start\nold\n.. crossed-table-end\n"


def test_section_replaced_between_markers():
    text = crossed_table.replace_section(NOTES, "new\n")
    assert text == "Heading\n=======\n\n.. crossed-table-start\n\nnew\n\n.. crossed-table-end\n"
    assert crossed_table.replace_section(text, "newer\n").count("newer") == 1


@pytest.mark.parametrize("notes", [
    "no markers\n",
    ".. crossed-table-end\n.. crossed-table-start\n",
    NOTES + NOTES,
])
def test_bad_markers_fail(notes):
    with pytest.raises(TableError):
        crossed_table.replace_section(notes, "new\n")


# ----------------------------------------------------------------------------
# Whole sweep
# ----------------------------------------------------------------------------
def sweep(tmp_path, drop=None, garble=None):
    """A configuration from the real one, runs of two benches at two corners, and the notes."""
    config = crossed_config.crossed(crossed_config.load(ROOT / "signoff/fanif.toml", ROOT))
    path = tmp_path / "crossed.toml"
    path.write_text(crossed_config.toml_text(config, "signoff/fanif.toml"))
    corners = ["ss_ll_3v_hot", "tt_lh_5v_cold"]
    for bench in ("mirror", "headroom"):
        for corner in corners:
            lines, values = [], []
            for row in config["spec"]:
                if row["figure"].startswith(bench + ".") and (row["name"], corner) != drop:
                    where = corner + (" lb=1" if "lb" in row.get("at", {}) else "")
                    value = 4 if row["name"] == "headroom_device" else 10
                    lines.append(f"| {row['about']} | - | {value} | | {where} | {value} | {value} | met |")
                    values.append(f"{row['name']},{where},{value},,schematic")
            folder = tmp_path / bench / corner / "spec"
            write_verdicts(folder / "table.md", lines)
            write_csv(folder / "values.csv", values)
    if garble:
        (tmp_path / garble / "tt_lh_5v_cold" / "spec" / "table.md").write_text("| Row |\n|---|\n| x |\n")
    (tmp_path / "revision").write_text("6a6f1b7 clean\n")
    notes = tmp_path / "notes.rst"
    notes.write_text(NOTES)
    argv = [str(path), str(tmp_path), str(notes), "--benches", "mirror headroom",
            "--corners", " ".join(corners), "--command", "make crossed", "--revision", str(tmp_path / "revision")]
    return argv, notes


def test_sweep_writes_the_table(tmp_path):
    argv, notes = sweep(tmp_path)
    crossed_table.main(argv)
    text = notes.read_text()
    assert "revision 6a6f1b7 with no uncommitted changes" in " ".join(text.split())
    assert "   * - ss_ll_3v_hot" in text and "   * - tt_lh_5v_cold" in text
    assert "     - 10 / 10" in text and "     - 4" in text
    assert f"- {MISSING}" not in text and f"/ {MISSING}" not in text
    assert "ff_hl_5v_hot" not in text


def test_sweep_with_a_missing_value_fails_after_writing(tmp_path):
    argv, notes = sweep(tmp_path, drop=("headroom", "tt_lh_5v_cold"))
    with pytest.raises(SystemExit) as stop:
        crossed_table.main(argv)
    assert stop.value.code == 1
    table = notes.read_text().split("   * - tt_lh_5v_cold")[-1]
    assert f"     - {MISSING}" in table


def test_sweep_with_a_garbled_file_fails_after_writing(tmp_path):
    argv, notes = sweep(tmp_path, garble="mirror")
    with pytest.raises(SystemExit) as stop:
        crossed_table.main(argv)
    assert stop.value.code == 1
    assert f"     - {MISSING} / {MISSING}" in notes.read_text()


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
def test_logic_supply():
    assert crossed_config.logic_supply("tt", 5.0) == 1.8
    assert crossed_config.logic_supply("ff", 5.0) == 1.98
    assert crossed_config.logic_supply("tt", 3.0) == 1.62
    with pytest.raises(ConfigError):
        crossed_config.logic_supply("tt", 4.0)


def test_eighteen_corners():
    corners = {corner["name"]: corner for corner in crossed_config.corners()}
    assert len(corners) == 18
    assert sum(corner["res"] != corner["cap"] for corner in corners.values()) == 8
    assert corners["tt_ll_5v_hot"] == {"name": "tt_ll_5v_hot", "process": "tt", "vdd": 5.0, "temp": 85,
                                       "res": "low", "cap": "low", "params": {"vddl": 1.8}}
    assert corners["sf_hl_3v_hot"]["res"] == "high" and corners["sf_hl_3v_hot"]["cap"] == "low"
    assert corners["fs_lh_5v_cold"]["params"] == {"vddl": 1.98}


def test_narrowed_rows_dropped_or_widened():
    rows = [
        {"name": "gain_lb", "figure": "ac.gain_lb_db", "min": 12.0},
        {"name": "gain_mc", "figure": "ac.gain_lb_db", "min": 12.0, "samples": 20, "corners": ["tt"]},
        {"name": "outdc_low", "figure": "outdc.out_dc_v", "min": 0.9, "samples": 20,
         "corners": ["tt"], "reason": "r", "at": {"lb": [1, 0]}},
        {"name": "swing", "figure": "swing.p1db_vpp", "min": 0.8},
    ]
    kept = crossed_config.crossed_rows(rows, ["ac", "outdc"])
    assert [row["name"] for row in kept] == ["gain_lb", "outdc_low"]
    assert kept[1] == {"name": "outdc_low", "figure": "outdc.out_dc_v", "min": 0.9, "at": {"lb": [1, 0]}}


def test_includes_add_up(tmp_path):
    (tmp_path / "limits.toml").write_text('kind = "models"\n[[spec]]\nname = "a"\nfigure = "ac.x"\nmax = 1\n')
    (tmp_path / "main.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "b"\nfigure = "ac.y"\nmax = 2\n')
    config = crossed_config.load(tmp_path / "main.toml", tmp_path)
    assert [row["name"] for row in config["spec"]] == ["a", "b"] and config["kind"] == "models"
    (tmp_path / "main.toml").write_text('include = "limits.toml"\nkind = "analog"\n')
    with pytest.raises(ConfigError):
        crossed_config.load(tmp_path / "main.toml", tmp_path)


def test_real_configuration_round_trip():
    config = crossed_config.crossed(crossed_config.load(ROOT / "signoff/fanif.toml", ROOT))
    assert "include" not in config and "fault" not in config and "goal" not in config
    assert {corner["name"] for corner in config["corner"]} == {row[0] for row in crossed_config.CORNERS}
    assert sorted(bench["name"] for bench in config["bench"]) == sorted(crossed_config.BENCHES)
    assert not any(key in row for row in config["spec"] for key in crossed_config.NARROWING)
    assert tomllib.loads(crossed_config.toml_text(config, "signoff/fanif.toml")) == config
    names = {row["name"] for row in config["spec"]}
    for column in crossed_table.SIGNAL + crossed_table.LEVELS:
        assert set(column.rows) <= names


def test_unknown_bench_fails():
    config = crossed_config.load(ROOT / "signoff/fanif.toml", ROOT)
    with pytest.raises(ConfigError, match=r"no \[\[bench\]\] named nonesuch"):
        crossed_config.crossed(config, ["ac", "nonesuch"])
