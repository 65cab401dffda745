# ------------------------------------------------------------------------------
# test_termination.py    Known answers for the termination bench
# ------------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from benches import shared
from benches import termination as bench
from measure.waveforms import MeasureError
from model import calibration
from tests.rtl_checks import copy_rtl, set_parameter

CODES = bench.CODES
VDD = 1.8


# ------------------------------------------------------------------------------
# Pad sweep
# ------------------------------------------------------------------------------

def sweep_columns(r_p, r_n, step_v=bench.PIN_STEP_V, error=None):
    """Columns as the pad deck writes them: every code at the lower pin voltage, then the higher."""
    low = VDD - bench.PIN_V - step_v / 2
    volts = np.repeat([low, low + step_v], CODES)
    r_p, r_n = np.tile(r_p, 2), np.tile(r_n, 2)
    current_p, current_n = (VDD - volts) / r_p, (VDD - volts) / r_n
    error = np.linspace(0.1, -0.1, CODES) if error is None else np.asarray(error)
    return (np.tile(np.arange(CODES, dtype=float), 2), current_p + current_n, current_n,
            np.tile(error, 2), np.tile(VDD - 0.5 + 0 * error, 2))


def test_pad_sweep_known_resistance():
    r_p = np.linspace(66.0, 37.0, CODES)
    r_n = r_p + 1.5
    sweep = bench.pad_sweep(*sweep_columns(r_p, r_n))
    assert sweep.r_p == pytest.approx(r_p, rel=1e-9)
    assert sweep.r_n == pytest.approx(r_n, rel=1e-9)
    assert sweep.error_v == pytest.approx(np.linspace(0.1, -0.1, CODES))


def test_pad_sweep_step_sets_the_scale():
    r_p = np.full(CODES, 50.0)
    columns = sweep_columns(r_p, r_p, step_v=2 * bench.PIN_STEP_V)
    assert bench.pad_sweep(*columns).r_p == pytest.approx(np.full(CODES, 25.0))
    assert bench.pad_sweep(*columns, step_v=2 * bench.PIN_STEP_V).r_p == pytest.approx(r_p)


def test_pad_sweep_sides_are_not_swapped():
    r_p, r_n = np.full(CODES, 45.0), np.full(CODES, 55.0)
    select, both, current_n, error, common = sweep_columns(r_p, r_n)
    sweep = bench.pad_sweep(select, both, current_n, error, common)
    assert sweep.r_p[0] == pytest.approx(45.0) and sweep.r_n[0] == pytest.approx(55.0)
    with pytest.raises(MeasureError):
        bench.pad_sweep(select, current_n, both, error, common)


def test_pad_sweep_rejects_reversed_pin_voltages():
    select, both, current_n, error, common = sweep_columns(np.full(CODES, 50.0), np.full(CODES, 50.0))
    flipped = [np.concatenate([column[CODES:], column[:CODES]]) for column in (both, current_n)]
    with pytest.raises(MeasureError, match="does not fall"):
        bench.pad_sweep(select, *flipped, error, common)


@pytest.mark.parametrize("garble", ["short", "nan", "order"])
def test_pad_sweep_rejects_garbled_columns(garble):
    columns = [column.copy() for column in sweep_columns(np.full(CODES, 50.0), np.full(CODES, 50.0))]
    if garble == "short":
        columns = [column[:-1] for column in columns]
    elif garble == "nan":
        columns[1][5] = np.nan
    else:
        columns[0] = np.repeat(np.arange(CODES, dtype=float), 2)
    with pytest.raises(MeasureError):
        bench.pad_sweep(*columns)


# ------------------------------------------------------------------------------
# Crossing and step
# ------------------------------------------------------------------------------

def test_crossing_code():
    assert bench.crossing_code([0.02, 0.01, 0.0, -0.01]) == 2
    assert bench.crossing_code([0.02, 0.01, 0.001, -0.01]) == 3
    assert bench.crossing_code([0.02, 0.01]) == 2
    assert bench.crossing_code([-0.02, -0.03]) == 0


def test_step_known_answer():
    error = 0.1 - 0.0085 * np.arange(CODES)
    assert bench.step_mv(error) == pytest.approx(8.5)


@pytest.mark.parametrize("smaller", ["crossing", "before", "after"])
def test_step_takes_the_smallest_near_the_crossing(smaller):
    steps = np.full(CODES - 1, 0.009)
    crossing = 15                                   # error at code 15 is the first at or below zero
    index = {"crossing": crossing - 1, "before": crossing - 2, "after": crossing}[smaller]
    steps[index] = 0.007
    steps[3] = 0.004                                # far from the crossing, left out
    error = np.concatenate([[0.0], -np.cumsum(steps)])
    error -= error[crossing] + 0.001
    assert bench.crossing_code(error) == crossing
    assert bench.step_mv(error) == pytest.approx(7.0)


def test_step_rejects_an_input_that_does_not_fall():
    error = 0.1 - 0.008 * np.arange(CODES)
    error[20] = error[19] + 0.001
    with pytest.raises(MeasureError):
        bench.step_mv(error)
    with pytest.raises(MeasureError):
        bench.step_mv(-error)


# ------------------------------------------------------------------------------
# Entries and searches
# ------------------------------------------------------------------------------

FALLBACK = bench.loop_design()[0]
WAIT = 2


def search_reads(decided_straight, decided_swapped, fallback=FALLBACK):
    """(code, swap, previous, previous swap) of every decision that both searches read."""
    reads, held = [], (fallback, 0)
    for swap, decided in ((0, decided_straight), (1, decided_swapped)):
        trip, _ = bench.search_end(decided)
        for code in shared.search_path(trip, CODES) if trip < CODES or decided[CODES - 1] else []:
            reads.append((code, swap) + held)
            held = (code, swap)
    return reads


def monotonic(trip):
    return (np.arange(CODES) < trip).astype(int)


def test_loop_design_reads_the_loop(tmp_path):
    rtl = copy_rtl(tmp_path)
    set_parameter(rtl / "term_cal.sv", "SETTLE_CYCLES", "9")
    set_parameter(rtl / "term_cal.sv", "FALLBACK", "12")
    fallback, wait = bench.loop_design(rtl)
    assert (fallback, wait.cycles) == (12, 6)


def test_search_end_follows_the_search_path():
    for trip in range(CODES + 1):
        assert bench.search_end(monotonic(trip)) == (trip, shared.search_path(trip, CODES)[-1])


def test_calibration_entries_hold_every_read_of_both_searches():
    entries = set(bench.calibration_entries(FALLBACK))
    for trip_straight in range(CODES + 1):
        for trip_swapped in (0, 9, 24, CODES):
            for read in search_reads(monotonic(trip_straight), monotonic(trip_swapped)):
                assert bench.Entry(*read) in entries, read
    assert len(entries) == 2 * CODES + 1 + len(shared.last_codes(CODES))


def test_tracking_entries_change_only_the_swap():
    entries = bench.tracking_entries()
    assert sorted((entry.code, entry.swap) for entry in entries) == [(code, swap) for code in range(CODES)
                                                                     for swap in (0, 1)]
    assert all(entry.previous == entry.code and entry.previous_swap == 0 for entry in entries)


def found_from(straight_of, swapped_of, entries):
    """Decisions of every entry, each a function of the entry."""
    return {entry: (straight_of if entry.swap == 0 else swapped_of)(entry) for entry in entries}


def test_calibration_bits_take_each_decision_after_its_own_previous_code():
    crossing = 24

    # The replica has not come down from code 0 by the time code 31 is decided.
    def straight_of(entry):
        return int(entry.code < crossing or (entry.code == CODES - 1 and entry.previous == 0))

    # nor has it risen from the top code by the time code 0 is decided
    def swapped_of(entry):
        return int(entry.code >= crossing or (entry.code == 0 and entry.previous == CODES - 1))

    found = found_from(straight_of, swapped_of, bench.calibration_entries(FALLBACK))
    straight, swapped, trip = bench.calibration_bits(found, FALLBACK)
    assert trip == CODES and straight[CODES - 1] == 1
    assert swapped[0] == 1
    assert found[bench.Entry(0, 1, 1, 0)] == 0
    assert list(swapped[1:]) == list((np.arange(1, CODES) >= crossing).astype(int))


def test_swapped_start_after_the_end_of_the_straight_search():
    found = found_from(lambda entry: int(entry.code < 11), lambda entry: int(entry.code >= 11 or entry.previous == 11),
                       bench.calibration_entries(FALLBACK))
    straight, swapped, trip = bench.calibration_bits(found, FALLBACK)
    assert (trip, shared.search_path(trip, CODES)[-1]) == (11, 11)
    assert swapped[0] == 1


def test_top_code_read_twice():
    def straight_of(entry):
        return int(entry.code < CODES - 1 or entry.previous == CODES - 2)

    entries = bench.calibration_entries(FALLBACK)
    found = found_from(lambda entry: int(entry.code < CODES - 1), lambda entry: 1, entries)
    assert bench.calibration_bits(found, FALLBACK)[2] == CODES - 1
    with pytest.raises(bench.TerminationBenchError, match="one table cannot hold"):
        bench.calibration_bits(found_from(straight_of, lambda entry: 1, entries), FALLBACK)


def test_tracking_bits():
    found = found_from(lambda entry: int(entry.code < 7), lambda entry: int(entry.code >= 6), bench.tracking_entries())
    straight, swapped = bench.tracking_bits(found)
    assert list(straight) == list(monotonic(7)) and list(swapped) == list(1 - monotonic(6))


# ------------------------------------------------------------------------------
# Decision runs
# ------------------------------------------------------------------------------

def entry_run(entry, level=1.0, end_early=False, swap_inverted=False, wait=WAIT):
    """Waveforms as the decision deck writes them for one entry."""
    stop = bench.entry_stop(wait)
    time = np.arange(0.0, stop, 20e-12)
    if end_early:
        time = time[time < bench.read_time(wait) - 1e-9]
    change = bench.FIRST_EDGE_S + bench.CHANGE_S
    after = time >= change
    select = np.where(after, entry.code, entry.previous).astype(float)
    swap_after = entry.swap ^ swap_inverted
    swap = VDD * np.where(after, swap_after, entry.previous_swap).astype(float)
    q = np.where(time >= bench.FIRST_EDGE_S + (wait - 1) * bench.CLOCK_S + 1e-9, VDD * level, 0.0)
    return time, q, swap, select


def test_entry_decision_is_read_before_the_synchroniser_samples():
    entry = bench.Entry(31, 0, 0, 0)
    assert bench.read_time(WAIT) == pytest.approx(bench.FIRST_EDGE_S + WAIT * bench.CLOCK_S - bench.READ_BEFORE_S)
    assert bench.entry_decision(*entry_run(entry), VDD, entry, bench.read_time(WAIT)) == (1, True)
    assert bench.entry_decision(*entry_run(entry, level=0.0), VDD, entry, bench.read_time(WAIT)) == (0, True)
    assert bench.entry_decision(*entry_run(entry, level=0.5), VDD, entry, bench.read_time(WAIT))[1] is False


def test_entry_decision_rejects_the_wrong_change_or_a_short_run():
    entry = bench.Entry(16, 1, 31, 1)
    with pytest.raises(MeasureError, match="went from"):
        bench.entry_decision(*entry_run(entry, swap_inverted=True), VDD, entry, bench.read_time(WAIT))
    with pytest.raises(MeasureError, match="went from"):
        bench.entry_decision(*entry_run(entry), VDD, bench.Entry(16, 1, 0, 1), bench.read_time(WAIT))
    with pytest.raises(MeasureError, match="ends"):
        bench.entry_decision(*entry_run(entry, end_early=True), VDD, entry, bench.read_time(WAIT))


def test_plan_runs_calibration_and_settling_at_the_first_temperature():
    runs = bench.decision_plan((105.0, -40.0), FALLBACK, WAIT)
    names = [run.name for run in runs]
    assert len(names) == len(set(names))
    hot = [run for run in runs if run.temp_c == 105.0 and run.clock_on]
    cold = [run for run in runs if run.temp_c == -40.0]
    assert {run.entry for run in hot} == set(bench.calibration_entries(FALLBACK))
    assert {run.entry for run in cold} == set(bench.tracking_entries())
    settling = [run for run in runs if not run.clock_on]
    assert [(run.entry.previous, run.entry.code, run.temp_c) for run in settling] == [(0, 31, 105.0), (31, 16, 105.0)]
    assert all(run.stop_s == pytest.approx(bench.entry_stop(WAIT)) for run in hot + cold)


# ------------------------------------------------------------------------------
# Replica settling
# ------------------------------------------------------------------------------

def test_settle_time_known_exponential():
    tau, start, final, band = 3.5e-9, 1.5e-9, -0.12, 4e-3
    time = np.arange(0.0, start + 80e-9, 10e-12)
    error = np.where(time < start, 0.14, final + (0.14 - final) * np.exp(-(time - start) / tau))
    settle = bench.settle_time(time, error, start, band)
    assert settle == pytest.approx(tau * np.log((0.14 - final) / band), abs=20e-12)
    assert bench.settle_time(time, -error, start, band) == pytest.approx(settle, abs=1e-15)


def test_settle_time_fails_when_the_run_ends_unsettled():
    time = np.arange(0.0, 20e-9, 10e-12)
    error = 0.1 * np.exp(-time / 20e-9)
    with pytest.raises(MeasureError, match="not settled"):
        bench.settle_time(time, error, 0.0, 1e-3)
    with pytest.raises(MeasureError, match="shorter"):
        bench.settle_time(time[:100], error[:100], 0.0, 1e-3)
    with pytest.raises(MeasureError, match="band"):
        bench.settle_time(time, error, 0.0, 0.0)


def test_half_step_takes_the_smaller_step_beside_the_code():
    error = 0.1 - 0.009 * np.arange(CODES)
    error[17:] -= 0.002
    assert bench.half_step_v(error, 16) == pytest.approx(0.0045)
    assert bench.half_step_v(error, 17) == pytest.approx(0.0045)
    assert bench.half_step_v(error, CODES - 1) == pytest.approx(0.0045)
    error[16] = error[15]
    with pytest.raises(MeasureError):
        bench.half_step_v(error, 16)


# ------------------------------------------------------------------------------
# Same devices in both decks
# ------------------------------------------------------------------------------

def test_same_devices():
    error = np.array([0.155, -0.141])
    bench.same_devices(error, error + 5e-6)
    with pytest.raises(MeasureError, match="same devices"):
        bench.same_devices(error, error + [0.0, 1e-3])
    with pytest.raises(MeasureError, match="same devices"):
        bench.same_devices(error + [1e-3, 0.0], error)
    with pytest.raises(MeasureError):
        bench.same_devices(error, error[:1])


def test_replica_check_needs_both_codes():
    values = {"replica_pads_m40_0": 0.15, "replica_pads_m40_31": -0.14, "replica_m40_0": 0.15}
    assert bench.replica_check(values, -40.0, True) == [0.15, -0.14]
    with pytest.raises(MeasureError, match="replica_m40_31"):
        bench.replica_check(values, -40.0, False)


def test_decks_share_everything_up_to_the_replica(tmp_path):
    corner = {"vdd": VDD, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    temperatures = (-40.0, 105.0)
    runs = bench.decision_plan(temperatures, FALLBACK, WAIT)
    pads, decisions = (text.split(".control")[0].splitlines()[1:]
                       for text in (bench.deck(corner, temperatures), bench.decision_deck(corner, temperatures, runs)))
    shared_end = next(index for index, line in enumerate(pads) if line.startswith("xreplica")) + 1
    assert pads[:shared_end] == decisions[:shared_end]
    assert not any("comparator" in line for line in pads)
    assert not any("tx_driver" in line for line in decisions)
    assert any(line.startswith("xdriver") for line in pads[shared_end:])
    assert any(line.startswith("xcomparator cmpn cmpp") for line in decisions[shared_end:])


def test_decision_deck_runs_each_entry_from_its_previous_code(tmp_path):
    corner = {"vdd": VDD, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    runs = [bench.Run("entry_105_0", 105.0, bench.Entry(16, 1, 31, 0), True, bench.entry_stop(WAIT), 1e-9)]
    control = bench.decision_deck(corner, (105.0,), runs).split(".control")[1].splitlines()
    tran = next(index for index, line in enumerate(control) if line.startswith("tran"))
    assert control[tran - 5:tran] == ["alter vselect dc = 31", "alter vjump dc = -15", "alter vswap_from dc = 0.0000",
                                      f"alter vswap_to dc = {VDD:.4f}", "alter vclock_on dc = 1"]


# ------------------------------------------------------------------------------
# Temperatures and table
# ------------------------------------------------------------------------------

def test_other_temperature():
    assert bench.other_temperature(-40.0) == 105.0
    assert bench.other_temperature(105.0) == -40.0
    assert bench.other_temperature(27.0) == 105.0
    with pytest.raises(bench.TerminationBenchError):
        bench.other_temperature(125.0)


def test_table_holds_the_decisions_and_mean_resistance():
    r_p, r_n = np.linspace(66.0, 37.0, CODES), np.linspace(67.0, 38.0, CODES)
    sweep = bench.pad_sweep(*sweep_columns(r_p, r_n, error=0.1 - 0.008 * np.arange(CODES)))
    straight = (np.arange(CODES) < 13).astype(int)
    swapped = (np.arange(CODES) >= 12).astype(int)
    table = bench.decision_table("tt", -40.0, sweep, straight, swapped)
    words = []
    for text in calibration.table_text(table).splitlines():
        words += [int(word, 16) for word in text.split("//")[0].split()]
    assert words[:3] == [CODES, 13, 1]
    assert words[5 + 3 * 12:5 + 3 * 13] == [1, 1, round(1000 * (r_p[12] + r_n[12]) / 2)]
    assert words[5 + 3 * 13:5 + 3 * 14] == [0, 1, round(1000 * (r_p[13] + r_n[13]) / 2)]


# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

def logic_lines(**changes):
    figures = {"term_code": 14, "term_fail": 0, "trip_straight": 15, "trip_swapped": 14, "term_code_tracked": 17}
    end = changes.pop("end", "termination_tb: DONE")
    figures |= changes
    return [f"{name} = {value}" for name, value in figures.items() if value is not None] + [end]


def test_parse_logic():
    assert bench.parse_logic(logic_lines())["term_code_tracked"] == 17


@pytest.mark.parametrize("changes", [{"end": "termination_tb: FAIL"}, {"term_code": None}, {"term_code": 32},
                                     {"trip_swapped": 33}, {"term_fail": 2}, {"cases": 3}])
def test_parse_logic_rejects(changes):
    with pytest.raises(bench.TerminationBenchError):
        bench.parse_logic(logic_lines(**changes))


def test_parse_logic_rejects_a_repeated_or_garbled_line():
    lines = logic_lines()
    with pytest.raises(bench.TerminationBenchError, match="twice"):
        bench.parse_logic(lines[:1] + lines)
    with pytest.raises(bench.TerminationBenchError, match="unparsed"):
        bench.parse_logic(["term_code = x"] + lines[1:])


def test_logic_calibrates_and_tracks_on_model_tables(tmp_path):
    cold = calibration.table("termination", "tt", -40.0, offset_v=0.003)
    hot = calibration.table("termination", "tt", 105.0, offset_v=0.003)
    found = bench.run_logic(tmp_path, cold, hot)
    assert (found["trip_straight"], found["trip_swapped"]) == calibration.trip_codes(cold.straight, cold.swapped)
    assert found["term_code"] == sum(calibration.trip_codes(cold.straight, cold.swapped)) // 2
    assert abs(found["term_code"] - cold.true_code) <= 1
    assert abs(found["term_code_tracked"] - hot.true_code) <= 1
    assert found["term_code_tracked"] > found["term_code"]
    assert found["term_fail"] == 0


def test_logic_flags_a_stuck_comparator(tmp_path):
    stuck = calibration.table("termination", "tt", -40.0, stuck="low")
    found = bench.run_logic(tmp_path, stuck, stuck)
    assert found["term_fail"] == 1
    assert found["term_code"] == found["term_code_tracked"] == 15


def test_logic_needs_its_sources(tmp_path):
    table = calibration.table("termination", "tt", -40.0)
    with pytest.raises(bench.TerminationBenchError, match="missing source"):
        bench.run_logic(tmp_path, table, table, rtl_dir=Path(tmp_path) / "nowhere")


def test_logic_trip_agrees_with_the_planned_search(tmp_path):
    cold = calibration.table("termination", "tt", -40.0)
    hot = calibration.table("termination", "tt", 105.0)
    found = found_from(lambda entry: cold.straight[entry.code], lambda entry: cold.swapped[entry.code],
                       bench.calibration_entries(FALLBACK))
    straight, swapped, trip = bench.calibration_bits(found, FALLBACK)
    logic = bench.run_logic(tmp_path, replace(cold, straight=straight, swapped=swapped), hot)
    assert logic["trip_straight"] == trip


def test_logic_fails_a_search_that_reads_an_unsettled_top_code(tmp_path):
    cold = calibration.table("termination", "ss", 105.0)
    found = found_from(lambda entry: int(cold.straight[entry.code] or (entry.code == CODES - 1 and entry.previous == 0)),
                       lambda entry: cold.swapped[entry.code], bench.calibration_entries(FALLBACK))
    straight, swapped, trip = bench.calibration_bits(found, FALLBACK)
    table = replace(cold, straight=straight, swapped=swapped)
    logic = bench.run_logic(tmp_path, table, table)
    assert logic["trip_straight"] == trip == CODES
    assert logic["term_fail"] == 1 and logic["term_code"] == FALLBACK
