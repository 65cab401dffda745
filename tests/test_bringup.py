# ------------------------------------------------------------------------------
# test_bringup.py    Register dump of the bring-up and the lane's codes
# ------------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from benches import bringup, termination
from benches.lane_deck import Codes, code_sources
from model import calibration
from stimulus import words

CASES = Path(__file__).parent / "cases"
GOOD  = Codes(31, 22, 23, 24, 161)


def dump_lines(name):
    return (CASES / name).read_text().splitlines()


def deck_text(codes):
    return "\n".join(code_sources(SimpleNamespace(codes=codes))) + "\n"


# ------------------------------------------------------------------------------
# Canned dumps
# ------------------------------------------------------------------------------

def test_a_good_dump_gives_its_codes_and_passes():
    dump = bringup.parse_dump(dump_lines("bringup_good.log"))
    assert bringup.check_dump(dump, (31, 22, 23)) == GOOD
    assert dump.trips == {"term": (24, 24), "duty": (161, 161)}
    bringup.check_deck(deck_text(GOOD), dump)


def test_a_dump_with_a_fail_flag_stops_the_lane():
    dump = bringup.parse_dump(dump_lines("bringup_term_fail.log"))
    with pytest.raises(bringup.BringupError, match="term_fail"):
        bringup.check_dump(dump)


@pytest.mark.parametrize("changed", [{"term": 25}, {"term": 23}, {"dcc": 160}, {"dcc": 162}, {"main": 23},
                                     {"post": 22}, {"pre": 30}])
def test_a_deck_whose_code_differs_from_the_dump_stops_the_lane(changed):
    dump = bringup.parse_dump(dump_lines("bringup_good.log"))
    codes = Codes(**(vars(GOOD) | changed))
    with pytest.raises(bringup.BringupError, match="registers hold"):
        bringup.check_deck(deck_text(codes), dump)


def test_taps_that_read_back_otherwise_than_written_stop():
    dump = bringup.parse_dump(dump_lines("bringup_good.log"))
    with pytest.raises(bringup.BringupError, match="TAPS"):
        bringup.check_dump(dump, (31, 23, 22))


def test_pins_that_differ_from_the_registers_stop():
    lines = [line.replace("pins = 31 22 23 24 161", "pins = 31 22 23 24 160") for line in dump_lines("bringup_good.log")]
    with pytest.raises(bringup.BringupError, match="pins"):
        bringup.check_dump(bringup.parse_dump(lines))


def test_a_dump_outside_data_stops():
    lines = [line.replace("STATUS = 0000000c", "STATUS = 0000000b") for line in dump_lines("bringup_good.log")]
    with pytest.raises(bringup.BringupError, match="not in DATA"):
        bringup.check_dump(bringup.parse_dump(lines))


@pytest.mark.parametrize("edit", ["drop_register", "drop_end", "garble", "repeat", "duty_without_prior"])
def test_a_short_or_garbled_dump_fails(edit):
    lines = dump_lines("bringup_good.log")
    if edit == "drop_register":
        lines = [line for line in lines if not line.startswith("register DCC")]
    elif edit == "drop_end":
        lines = lines[:-1]
    elif edit == "garble":
        lines.insert(3, "trace = term x 1 0 1")
    elif edit == "repeat":
        lines.insert(-1, "register TERM = 00000018")
    else:
        lines.insert(0, "trace = duty 0 128 0 1")
    with pytest.raises(bringup.BringupError):
        bringup.parse_dump(lines)


# ------------------------------------------------------------------------------
# Codes read back from a deck
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("codes", [GOOD, Codes(0, 31, 1, 0, 0), Codes(16, 1, 31, 31, 255), Codes(1, 2, 4, 8, 128)])
def test_deck_codes_reads_back_what_the_sources_drive(codes):
    assert bringup.deck_codes(deck_text(codes)) == codes


def test_a_deck_without_a_code_pin_or_with_a_broken_thermometer_fails():
    text = deck_text(GOOD)
    with pytest.raises(bringup.BringupError, match="main3"):
        bringup.deck_codes("\n".join(line for line in text.splitlines() if not line.startswith("rcode_main3 ")))
    broken = text.replace("rcode_term30 code_low term30", "rcode_term30 code_high term30")
    with pytest.raises(bringup.BringupError, match="thermometer"):
        bringup.deck_codes(broken)


# ------------------------------------------------------------------------------
# The testbench on the model's tables
# ------------------------------------------------------------------------------

class EveryEntry:
    """A full table, simulated from every code before."""

    def has(self, code, swap, previous=None):
        return True


def term_reads(term):
    """The termination searches on a model table, and the table with their reads alone."""
    fallback = termination.loop_design()[0]
    reads, trips = termination.calibration_walk(
        lambda entry: int((term.swapped if entry.swap else term.straight)[entry.code]), fallback)
    found = {entry: int((term.swapped if entry.swap else term.straight)[entry.code]) for entry in reads}
    straight, swapped = termination.table_columns(found, reads)
    return reads, trips, replace(term, straight=straight, swapped=swapped)


def model_tables(term_stuck=None, term_text=None):
    term = calibration.table("termination", "ss", 105, stuck=term_stuck)
    duty = calibration.table("corrector", "ss", 105, input_error_pct=3.0)
    _, trips, _ = term_reads(term)
    return SimpleNamespace(term_text=term_text or calibration.table_text(term),
                           duty_text=calibration.table_text(duty), duty_table=EveryEntry(), term_trip=trips[0]), term, duty


def test_bringup_on_model_tables_finds_both_codes_and_writes_the_taps(tmp_path):
    found, term, duty = model_tables()
    dump = bringup.run_logic(tmp_path, found, (31, 20, 27))
    codes = bringup.check_dump(dump, (31, 20, 27))
    assert abs(codes.term - term.true_code) <= 1
    assert abs(codes.dcc - duty.true_code) <= 1
    assert (codes.pre, codes.main, codes.post) == (31, 20, 27)
    steps = bringup.trace_arrays(dump, "term")
    assert steps["step"].tolist() == list(range(len(steps["step"])))
    assert set(steps["swap"].tolist()) == {0, 1}
    assert len(bringup.trace_arrays(dump, "duty")["code"]) > 8


def test_bringup_reads_only_the_termination_entries_of_the_walk(tmp_path):
    _, term, _ = model_tables()
    reads, _, partial = term_reads(term)
    found, _, _ = model_tables(term_text=termination.table_text(partial))
    dump = bringup.run_logic(tmp_path, found)
    steps = bringup.trace_arrays(dump, "term")
    assert list(zip(steps["code"], steps["swap"])) == [(entry.code, entry.swap) for entry in reads]
    assert dump.codes == bringup.run_logic(tmp_path, model_tables()[0]).codes


def test_bringup_fails_on_reading_a_termination_entry_not_simulated(tmp_path):
    _, term, _ = model_tables()
    reads, _, partial = term_reads(term)
    straight = partial.straight.copy()
    straight[reads[-1 - len([entry for entry in reads if entry.swap])].code] = termination.UNFILLED
    found, _, _ = model_tables(term_text=termination.table_text(replace(partial, straight=straight)))
    with pytest.raises(words.WordsError, match="unfilled termination entry"):
        bringup.run_logic(tmp_path, found)


def test_bringup_with_a_stuck_termination_comparator_stops(tmp_path):
    found, _, _ = model_tables(term_stuck="high")
    dump = bringup.run_logic(tmp_path, found)
    with pytest.raises(bringup.BringupError, match="term_fail"):
        bringup.check_dump(dump)


# ------------------------------------------------------------------------------
# The driver bench at the logic's termination code
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("term", [24, 9])
def test_the_driver_bench_runs_its_operating_points_at_the_logics_termination_code(term):
    from benches import driver

    corner = {"vdd": 1.71, "header": Path("header.spice"), "netlist": Path("cells.spice"), "folder": Path("."),
              "corner": "ss", "temp": 105.0}
    text = driver.deck(corner, Codes(31, 22, 23, term, 128), True)
    selects = [line.split("=", 1)[1].strip() for line in text.splitlines() if line.startswith("alter vselect dc")]
    # steady state and the operating points after it at the code, the pad low level at the 55 ohm code
    assert selects == [str(term), "$&term_code_55", str(term)]
