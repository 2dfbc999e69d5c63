# ----------------------------------------------------------------------------
# test_datasheet_tables.py : datasheet tables from a run's values
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "datasheet_tables.py"
spec = importlib.util.spec_from_file_location("datasheet_tables", SCRIPT)
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

ROWS = {"gain_lb": {"min": 12.0, "max": 16.0, "unit": "dB"},
        "gain_hb": {"min": 12.0, "max": 16.0, "unit": "dB"},
        "hd3": {"max": -50.0, "unit": "dBc", "stretch": True}}


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def body(lines):
    return [line.split() for line in lines[3:-1]]


def test_min_typ_max_over_rows_and_corners(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "CHARACTERISTICS", [("Gain", "50 MHz", ["gain_lb", "gain_hb"])])
    found = tables.values(values_file(tmp_path, [
        "gain_lb,tt,14.01,dB,schematic", "gain_lb,ss_cold,14.60,dB,schematic",
        "gain_hb,tt,14.02,dB,schematic", "gain_hb,ff_hot,13.18,dB,schematic"]))
    assert body(tables.characteristics(found, ROWS)) == [
        ["Gain", "50", "MHz", "13.18", "14.01", "14.6", "dB", "12", "to", "16"]]


def test_extremes_in_either_order(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "CHARACTERISTICS", [("Gain", "", ["gain_lb"])])
    forward = tables.values(values_file(tmp_path, ["gain_lb,tt,13.0,dB,s", "gain_lb,ff_hot,15.0,dB,s"]))
    backward = tables.values(values_file(tmp_path, ["gain_lb,ff_hot,15.0,dB,s", "gain_lb,tt,13.0,dB,s"]))
    assert body(tables.characteristics(forward, ROWS)) == body(tables.characteristics(backward, ROWS))
    assert body(tables.characteristics(forward, ROWS))[0][1:4] == ["13", "13", "15"]


def test_by_corner_gives_a_range_where_a_corner_has_two_values(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "BY_CORNER", ["hd3"])
    found = tables.values(values_file(tmp_path, [
        "hd3,tt lb=1 vdd=5.0,-36.15,dBc,s", "hd3,tt lb=0 vdd=5.0,-36.10,dBc,s",
        "hd3,ss_cold lb=1 vdd=5.0,-33.76,dBc,s"]))
    line = tables.by_corner(found, ROWS)[3]
    assert "-36.15 to -36.1" in line and "-33.76" in line and "-50 at most (stretch)" in line


def test_limit_text():
    assert tables.limit_text({"min": 5.7, "max": 6.3}) == "5.7 to 6.3"
    assert tables.limit_text({"min": 40.0}) == "40 at least"
    assert tables.limit_text({"max": 200.0, "stretch": True}) == "200 at most (stretch)"


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        tables.values(tmp_path / "none.csv")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(SystemExit):
        tables.values(values_file(tmp_path, ["gain_lb,tt,fourteen,dB,s"]))


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,corner\ngain_lb,tt\n")
    with pytest.raises(SystemExit):
        tables.values(path)


def test_row_missing_from_the_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "CHARACTERISTICS", [("Gain", "", ["gain_lb", "gain_hb"])])
    found = tables.values(values_file(tmp_path, ["gain_lb,tt,14.0,dB,s"]))
    with pytest.raises(SystemExit):
        tables.characteristics(found, ROWS)


def test_configuration_limits_include_the_locked_rows():
    rows = tables.limits()
    assert rows["gain_lb"]["min"] == 12.0 and rows["gain_lb"]["max"] == 16.0


def test_model_table_merges_equal_bands_and_keeps_unequal_ones(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("gain_lb = 5.11003\ngain_hb = 5.11005\nkinj_lb = 0.0104\nkinj_hb = 0.0102\nnoise: none\n")
    figures = tables.printed(log)
    logs = {corner: figures for corner in tables.CORNERS}
    lines = tables.model_table(logs, [("gain", ["gain_lb", "gain_hb"]), ("kinj", ["kinj_lb", "kinj_hb"])], "Parameter")
    assert lines[3].split()[1:] == ["5.11"] * 5
    assert lines[4].split()[1:4] == ["0.0104", "/", "0.0102"]


def test_model_table_fails_on_a_missing_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("gain_lb = 5.1\n")
    logs = {corner: tables.printed(log) for corner in tables.CORNERS}
    with pytest.raises(SystemExit):
        tables.model_table(logs, [("gain", ["gain_lb", "gain_hb"])], "Parameter")


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        tables.printed(tmp_path / "command.log")


def test_write_gives_one_file_a_table(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "CHARACTERISTICS", [("Gain", "50 MHz", ["gain_lb"])])
    monkeypatch.setattr(tables, "BY_CORNER", ["gain_lb"])
    monkeypatch.setattr(tables, "MODEL_PARAMETERS", [("gain", ["gain_lb"])])
    monkeypatch.setattr(tables, "MODEL_AGREEMENT", [("gain", ["gain_err_db"])])
    run = tmp_path / "spec"
    run.mkdir()
    values_file(run, [f"gain_lb,{corner},14.0,dB,s" for corner in tables.CORNERS]
                + [f"outdc_{side},{corner} lb=1 sample {sample},{level},V,s" for corner in tables.CORNERS
                   for sample, level in ((1, 1.0), (2, 1.2)) for side in ("low", "high")])
    for corner in tables.CORNERS:
        (run / "model" / corner).mkdir(parents=True)
        (run / "model" / corner / "command.log").write_text("gain_lb = 5.1\ngain_err_db = 0.01\n")
    tables.write(run / "values.csv", tmp_path / "tables", "run X")
    written = sorted(path.name for path in (tmp_path / "tables").iterdir())
    assert written == ["characteristics.rst", "gain20.rst", "model_agreement.rst", "model_parameters.rst",
                       "output_dc.rst"]
    text = (tmp_path / "tables" / "gain20.rst").read_text()
    assert "generated by scripts/datasheet_tables.py" in text and "from run X" in text


def test_output_dc_spread(tmp_path):
    found = tables.values(values_file(tmp_path, [
        f"outdc_{side},{corner} lb={band} sample 1,{level},V,s" for corner in tables.CORNERS
        for band, level in ((1, 1.0), (0, 1.2)) for side in ("low", "high")]))
    corners = {corner: {"vdd": 3.0} for corner in tables.CORNERS}
    line = tables.output_dc(found, corners)[3].split()
    # mean 1.1 V, sample sigma of 1.0 and 1.2 V is 141.4 mV
    assert line == ["tt,", "3.0", "V", "1.100", "141.4", "1.000", "1.200", "1.00", "to", "1.20"]


def test_output_dc_needs_samples(tmp_path):
    found = tables.values(values_file(tmp_path, ["outdc_low,tt lb=1 sample 1,1.0,V,s"]))
    with pytest.raises(SystemExit):
        tables.output_dc(found, {corner: {"vdd": 3.0} for corner in tables.CORNERS})


def test_typical_is_blank_for_mismatch_samples(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "CHARACTERISTICS", [("Gain", "", ["gain_lb"])])
    found = tables.values(values_file(tmp_path, ["gain_lb,tt sample 1,13.9,dB,s", "gain_lb,tt sample 2,14.1,dB,s"]))
    assert body(tables.characteristics(found, ROWS))[0][1:4] == ["13.9", "14.1", "dB"]
