# ----------------------------------------------------------------------------
# test_seq_bench.py : sequencer bench parsing, verdicts and part decks
# ----------------------------------------------------------------------------
import math
import threading
import time

import pytest

from conftest import CASES
from fanif_meas import seq_bench
from fanif_meas.seq_bench import (LSB, Part, check, dc_level, decode, out_dc, read_card, read_vcd, write_card,
                                  write_run)
from fanif_meas.waves import MeasurementError

CARD = CASES / "seq_model.spice"

# A short record of the wrapper's outputs as d_cosim writes it (times in ps):
# steps 0 to 6 end in pass, low, high, rail, pass, low and high, and done
# rises at 2096 us.
EVENTS = [
    (1000, {"d_sel": 1}),
    (200000, {"d_busy": 1, "d_stim": 1}),
    (2000000, {"d_test": 1}),
    (50000000, {"d_p0": 1}),
    (60000000, {"d_test": 0, "d_sel": 0}),
    (100000000, {"d_c2": 1}),
    (800000000, {"d_c5": 1}),
    (1600000000, {"d_c7": 1, "d_c6": 1}),
    (1700000000, {"d_test": 0, "d_stim": 0, "d_sel": 1}),
    (1708990000, {"d_p4": 1}),
    (1710000000, {"d_gain": 1, "d_stim": 1}),
    (1720000000, {"d_test": 1}),
    (2090000000, {"d_c10": 1}),
    (2095990000, {"d_c13": 1}),
    (2096000000, {"d_busy": 0, "d_done": 1, "d_gain": 0, "d_test": 0, "d_stim": 0}),
]

# One printable identifier a node
IDENTIFIERS = {node: chr(33 + index) for index, node in enumerate(seq_bench.NODES)}


def vcd_text():
    lines = ["$timescale 1 ps $end"]
    lines += [f"$var wire 1 {code} {node} $end" for node, code in IDENTIFIERS.items()]
    lines += ["$enddefinitions $end", "$dumpvars", *(f"0{code}" for code in IDENTIFIERS.values()), "$end"]
    for stamp, changes in EVENTS:
        lines.append(f"#{stamp}")
        lines += [f"{value}{IDENTIFIERS[node]}" for node, value in changes.items()]
    return "\n".join(lines) + "\n"


@pytest.fixture
def vcd(tmp_path):
    path = tmp_path / "outputs.vcd"
    path.write_text(vcd_text())
    return path


# ----------------------------------------------------------------------------
# Output vector
# ----------------------------------------------------------------------------
def test_known_vector(vcd):
    values, changes = read_vcd(vcd)
    found = decode(values)
    assert found["codes"] == (0, 1, 2, 3, 0, 1, 2)
    assert found["passes"] == (1, 0, 0, 0, 1, 0, 0)
    assert (found["pass"], found["done"], found["busy"]) == (0, 1, 0)
    rises = [time for time, value in changes["d_done"] if value == "1"]
    assert rises == [pytest.approx(2096e-6, rel=1e-12)]
    assert [value for _, value in changes["d_sel"]] == ["0", "1", "0", "1"]
    assert changes["d_gain"] == [(0.0, "0"), (pytest.approx(1710e-6, rel=1e-12), "1"),
                                 (pytest.approx(2096e-6, rel=1e-12), "0")]


def test_vector_order():
    # The wrapper's highest bit is sel_lb and its lowest step_code[0].
    assert len(seq_bench.NODES) == len(seq_bench.OUTPUTS) == 28
    assert seq_bench.OUTPUTS[:7] == ("sel_lb", "test_en", "gain_hi", "stim_en", "busy", "done", "pass")
    assert dict(zip(seq_bench.OUTPUTS, seq_bench.NODES))["gain_hi"] == "d_gain"
    assert (seq_bench.OUTPUTS[7], seq_bench.OUTPUTS[13]) == ("step_pass6", "step_pass0")
    assert (seq_bench.OUTPUTS[14], seq_bench.OUTPUTS[-1]) == ("step_code13", "step_code0")


def garble(tmp_path, old, new):
    text = vcd_text()
    assert old in text
    path = tmp_path / "garbled.vcd"
    path.write_text(text.replace(old, new, 1))
    return path


def test_unknown_bit_at_the_end(tmp_path):
    values, _ = read_vcd(garble(tmp_path, "#2096000000\n", f"#2096000000\nx{IDENTIFIERS['d_c13']}\n"))
    with pytest.raises(MeasurementError):
        decode(values)


@pytest.mark.parametrize("old, new", [
    (f"$var wire 1 {IDENTIFIERS['d_c12']} d_c12 $end\n", ""),  # a node missing
    ("#800000000\n", "#800000000\nq0\n"),        # an unknown word
    ("#800000000\n", "#8e8\n"),                  # an unreadable time
    ("$timescale 1 ps $end", "$timescale 1 parsec $end"),
    ("$timescale 1 ps $end", "$timescale 1 ps"),
])
def test_garbled_file(tmp_path, old, new):
    with pytest.raises(MeasurementError):
        read_vcd(garble(tmp_path, old, new))


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_vcd(tmp_path / "outputs.vcd")


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------
def found(codes, passes=None, overall=None):
    passes = passes or tuple(int(code == 0) for code in codes)
    return {"codes": codes, "passes": passes, "pass": int(all(passes)) if overall is None else overall}


def test_right_verdicts():
    assert check(found((0, 0, 2, 2, 0, 0, 0)), (0, 0, 2, 2, 0, 0, 0)) == 0
    assert check(found((0, 0, 0, 0, 0, 0, 0)), (0, 0, 0, 0, 0, 0, 0)) == 0
    assert check(found((3, 3, 3, 3, 3, 3, 3)), (3, 3, 3, 3, 3, 3, 3)) == 0
    assert check(found((0, 0, 0, 0, 0, 1, 1)), (0, 0, 0, 0, 0, 1, 1)) == 0


def test_each_wrong_step_counts_once():
    assert check(found((0, 0, 0, 2, 0, 0, 0)), (0, 0, 2, 2, 0, 0, 0)) == 1
    assert check(found((0, 0, 2, 0, 0, 0, 0)), (0, 0, 2, 2, 0, 0, 0)) == 1
    # A high-band step that measured the low band passes a dead high band,
    # and the overall pass bit is then wrong too.
    assert check(found((0, 0, 0, 0, 0, 0, 0)), (0, 1, 0, 0, 0, 0, 0)) == 2
    # A low verdict where a high one was due, in either order
    assert check(found((0, 0, 1, 2, 0, 0, 0)), (0, 0, 2, 2, 0, 0, 0)) == 1
    assert check(found((0, 0, 0, 0, 0, 0, 1)), (0, 0, 0, 0, 0, 0, 2)) == 1
    assert check(found((0, 0, 0, 0, 0, 0, 2)), (0, 0, 0, 0, 0, 0, 1)) == 1
    # A stuck gain setting that only the ratio check catches
    assert check(found((0, 0, 0, 0, 0, 0, 0)), (2, 0, 0, 0, 0, 0, 1)) == 3


def test_pass_bits_must_agree_with_codes():
    assert check(found((0, 0, 0, 0, 0, 0, 0), passes=(1, 1, 0, 1, 1, 1, 1), overall=0), (0,) * 7) == 2
    assert check(found((0, 1, 0, 0, 0, 0, 0), overall=1), (0, 1, 0, 0, 0, 0, 0)) == 1
    assert check(found((0, 0, 0, 0, 0, 0, 0), passes=(1, 1, 1, 1, 1, 1, 0), overall=0), (0,) * 7) == 2


@pytest.mark.parametrize("codes, passes", [
    ((0, 0, 0, 0, 0), None),                    # a record of five steps
    ((0, 0, 0, 0, 0, 0, 0), (1, 1, 1, 1, 1)),
])
def test_verdicts_of_the_wrong_length(codes, passes):
    with pytest.raises(MeasurementError):
        check(found(codes, passes), (0,) * 7)


# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------
def test_dc_placement():
    # 3.03037 V is 647.77 LSB above 0.5 V, so the nearest edge is code 648.
    assert dc_level(3.03037, "fit") == 3.03037
    assert dc_level(3.03037, "edge") == pytest.approx(0.5 + 648 * LSB, abs=1e-12)
    assert dc_level(3.03037, "middle") == pytest.approx(0.5 + 648.5 * LSB, abs=1e-12)
    # 3.0320 V is 648.19 LSB above, so it rounds down to the same edge
    assert dc_level(3.0320, "edge") == pytest.approx(0.5 + 648 * LSB, abs=1e-12)
    assert dc_level(3.03037, "0.45") == 0.45


def test_isolation_parts():
    _, _, fitted = read_card(CARD)
    plan = {part.name: part for part in seq_bench.parts(fitted | {"gain_hb": 5.0})}
    assert plan["iso30_edge"].overrides["iso_lb"] == pytest.approx(0.031623, rel=1e-4)
    assert plan["iso50_mid"].overrides["iso_hb"] == pytest.approx(0.0031623, rel=1e-4)
    assert plan["hb_dead"].overrides["gain_hb"] == pytest.approx(5e-3)
    assert {plan[name].dc for name in ("iso30_edge", "iso30_mid", "iso50_edge", "iso50_mid")} == {"edge", "middle"}


def test_test_step_of_the_card():
    # 20 log10(9.9300612 / 5.0929658) = 5.800 dB of gain, 20 log10(0.010224 / 0.010387904) = -0.138 dB
    # of injector, and at 20 MHz the 20 dB poles take 0.028 dB against the 14 dB poles' 0.021 dB
    _, _, parameters = read_card(CARD)
    assert seq_bench.test_step_db(parameters) == pytest.approx(5.800 - 0.138 - 0.007, abs=0.002)
    assert seq_bench.test_step_db(parameters | {"kinj20_lb": parameters["kinj_lb"]}) == pytest.approx(5.793, abs=0.002)


def test_stuck_settings_move_both_bands():
    _, _, fitted = read_card(CARD)
    stuck14, stuck20 = seq_bench.stuck_at(fitted, ""), seq_bench.stuck_at(fitted, "20")
    assert stuck14["gain20_lb"] == fitted["gain_lb"] and stuck14["gain20_hb"] == fitted["gain_hb"]
    assert stuck14["kinj20_lb"] == fitted["kinj_lb"] and stuck14["fp1_20_hb"] == fitted["fp1_hb"]
    assert stuck20["gain_lb"] == fitted["gain20_lb"] and stuck20["gain_hb"] == fitted["gain20_hb"]
    assert stuck20["kinj_hb"] == fitted["kinj20_hb"] and stuck20["fp2_lb"] == fitted["fp2_20_lb"]
    assert len(stuck14) == len(stuck20) == 8


def test_gain_setting_parts():
    _, _, fitted = read_card(CARD)
    plan = {part.name: part for part in seq_bench.parts(fitted)}
    assert plan["stuck14"].expected == (0, 0, 0, 0, 0, 1, 1)
    assert plan["stuck20"].expected == (2, 2, 0, 0, 0, 0, 1)
    least, greatest = seq_bench.step_window()
    names = ("step_low_out", "step_low_in", "step_high_in", "step_high_out")
    steps = [seq_bench.test_step_db(fitted | plan[name].overrides) for name in names]
    assert steps == pytest.approx([least - 0.2, least + 0.2, greatest - 0.2, greatest + 0.2], abs=1e-9)
    # Only the ratio check may fail, low below the window and high above it
    assert [plan[name].expected for name in names] == [(0, 0, 0, 0, 0, 0, 1), (0,) * 7, (0,) * 7, (0, 0, 0, 0, 0, 0, 2)]
    assert all(len(part.expected) == seq_bench.STEPS for part in plan.values())
    assert len(plan) == 14


def test_good_part_alone():
    _, _, fitted = read_card(CARD)
    plan = seq_bench.parts(fitted)
    assert [part.name for part in seq_bench.chosen(plan, "0.0")] == ["good"]
    assert seq_bench.chosen(plan, "") == plan == seq_bench.chosen(plan, "1")
    with pytest.raises(MeasurementError, match="bad_parts"):
        seq_bench.chosen(plan, "good")


def test_step_window_of_the_sequencer():
    least, greatest = seq_bench.step_window()
    assert 4.5 < least < 6.0 < greatest < 7.0


def test_card_round_trip(tmp_path):
    name, module, parameters = read_card(CARD)
    assert (name, module) == ("fanif_fit", "fanif")
    assert parameters["gain_lb"] == 5.0929658
    assert parameters["tau_sw"] == 7.1474683e-08
    assert len(parameters) == 22
    write_card(tmp_path / "copy.spice", "other", module, parameters | {"iso_lb": 0.5})
    assert read_card(tmp_path / "copy.spice") == ("other", "fanif", parameters | {"iso_lb": 0.5})


@pytest.mark.parametrize("text", [
    "+ gain_lb = 5.09\n",                                          # no card
    ".model a fanif\n+ gain_lb = 5\n.model b fanif\n+ gain_lb = 4\n",  # two cards
    ".model a fanif\n+ gain_lb = five\n",
    ".model a fanif\n+ gain_lb = nan\n",
    ".model a fanif\n+ gain_lb 5\n",
])
def test_garbled_card(tmp_path, text):
    (tmp_path / "card.spice").write_text(text)
    with pytest.raises(MeasurementError):
        read_card(tmp_path / "card.spice")


def test_part_deck(tmp_path):
    part = Part("stuck", (0, 0, 2, 2, 0, 0, 0), {"iso_lb": 0.25}, "middle", sel_stuck=True)
    level = write_run(tmp_path / "run", part, CARD, tmp_path / "fanif.osdi", tmp_path / "seq.so", 5.0, 1.8)
    assert level == pytest.approx(0.5 + 648.5 * LSB)
    deck = (tmp_path / "run" / "seq_bench.sp").read_text()
    assert "@" not in deck
    assert "rsel   vddl    sel_lb  50" in deck
    assert "out_high=1.8 " in deck
    assert "rgh    gh_s    gain_hi  50" in deck
    assert "actrl  [d_sel d_test d_gain] [sel_s test_s gh_s] to_vddl" in deck
    assert "vgh" not in deck
    _, _, parameters = read_card(tmp_path / "run" / "part.spice")
    assert parameters["iso_lb"] == 0.25
    assert parameters["iso_hb"] == 0.00071789329
    assert parameters["gain20_lb"] == 9.9300612
    assert parameters["gain20_hb"] == 9.9301021
    assert parameters["gain_lb"] == 5.0929658
    assert parameters["vout_dc"] == pytest.approx(level)
    assert f".options seed={seq_bench.SEED}\n" in deck
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_part_deck_with_a_20db_override(tmp_path):
    part = Part("stuck", (0, 0, 0, 0, 0, 1, 1), {"gain20_lb": 5.0929658})
    write_run(tmp_path / "run", part, CARD, tmp_path / "fanif.osdi", tmp_path / "seq.so", 5.0, 1.8)
    _, _, parameters = read_card(tmp_path / "run" / "part.spice")
    assert parameters["gain20_lb"] == parameters["gain_lb"] == 5.0929658
    assert parameters["gain20_hb"] == 9.9301021


def test_unknown_override(tmp_path):
    part = Part("bad", (0,) * 7, {"gain_mb": 1.0})
    with pytest.raises(MeasurementError):
        write_run(tmp_path / "run", part, CARD, tmp_path / "fanif.osdi", tmp_path / "seq.so", 5.0, 1.8)


def test_output_dc_line(tmp_path):
    log = tmp_path / "seq_bench.log"
    log.write_text("Note: x\nout_dc = 3.031250e+00\n")
    assert out_dc(log) == 3.03125
    for text in ("Note: x\n", "out_dc = 3.0\nout_dc = 3.1\n", "out_dc = 3.o\n"):
        log.write_text(text)
        with pytest.raises(MeasurementError):
            out_dc(log)


def test_workers_follow_the_processors(tmp_path, monkeypatch):
    plan = [Part(name, (0,) * 7) for name in ("first", "second", "third")]
    lock, running, most = threading.Lock(), [0], [0]

    def fake(folder, deck):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.2)
        with lock:
            running[0] -= 1

    monkeypatch.setattr(seq_bench, "simulate", fake)
    monkeypatch.setattr(seq_bench.os, "sched_getaffinity", lambda pid: {0, 1})
    seq_bench.run_parts(tmp_path, plan)
    assert most[0] == 2


def test_parts_run_side_by_side(tmp_path, monkeypatch):
    plan = [Part(name, (0,) * 7) for name in ("first", "second", "third")]
    meeting = threading.Barrier(3, timeout=10)
    ran = []

    def fake(folder, deck):
        meeting.wait()
        ran.append((folder.name, deck))

    monkeypatch.setattr(seq_bench, "simulate", fake)
    seq_bench.run_parts(tmp_path, plan, workers=3)
    assert sorted(ran) == [("first", "seq_bench"), ("second", "seq_bench"), ("third", "seq_bench")]


def test_a_failed_part_fails_the_bench(tmp_path, monkeypatch):
    plan = [Part(name, (0,) * 7) for name in ("good", "broken")]

    def fake(folder, deck):
        if folder.name == "broken":
            raise MeasurementError("ngspice exit 1")

    monkeypatch.setattr(seq_bench, "simulate", fake)
    with pytest.raises(MeasurementError):
        seq_bench.run_parts(tmp_path, plan, workers=2)
