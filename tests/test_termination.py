# ------------------------------------------------------------------------------
# test_termination.py    Known answers for the termination bench
# ------------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import shared
from benches import termination as bench
from measure.waveforms import MeasureError
from model import calibration
from stimulus import words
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

FALLBACK, SEPARATION, _ = bench.loop_design()
WAIT = 2
TOP = CODES - 1


def monotonic(trip):
    return (np.arange(CODES) < trip).astype(int)


def deciding(trip_straight, trip_swapped):
    """Comparator outputs of a search pair whose trip codes are given."""
    return lambda entry: int(entry.code < (trip_swapped if entry.swap else trip_straight)) ^ entry.swap


def path_reads(trip_straight, trip_swapped, fallback=FALLBACK):
    """Every read of both searches along the paths of their trip codes, each after the code held before it."""
    reads, held = [], (fallback, 0)
    for swap, trip in ((0, trip_straight), (1, trip_swapped)):
        for code in shared.search_path(trip, CODES):
            reads.append(bench.Entry(code, swap, *held))
            held = (code, swap)
    return reads


def test_loop_design_reads_the_loop(tmp_path):
    rtl = copy_rtl(tmp_path)
    set_parameter(rtl / "term_cal.sv", "SETTLE_CYCLES", "9")
    set_parameter(rtl / "term_cal.sv", "FALLBACK", "12")
    set_parameter(rtl / "term_cal.sv", "SEPARATION_LIMIT", "5")
    fallback, separation, wait = bench.loop_design(rtl)
    assert (fallback, separation, wait.cycles) == (12, 5, 6)


def test_predicted_decision_follows_the_sweep():
    error = 0.1 - 0.008 * np.arange(CODES)
    crossing = bench.crossing_code(error)
    for code in range(CODES):
        assert bench.predicted_decision(error, bench.Entry(code, 0, 0, 0)) == int(code < crossing)
        assert bench.predicted_decision(error, bench.Entry(code, 1, 0, 1)) == int(code >= crossing)


def test_calibration_walk_reads_exactly_the_search_paths():
    for trip_straight in range(CODES + 1):
        for trip_swapped in (0, 1, 9, 24, TOP, CODES):
            reads, trips = bench.calibration_walk(deciding(trip_straight, trip_swapped), FALLBACK)
            assert reads == path_reads(trip_straight, trip_swapped)
            assert trips == (trip_straight, trip_swapped)


def test_calibration_walk_holds_the_codes_that_previous_code_names():
    for trip in range(1, CODES):
        reads, _ = bench.calibration_walk(deciding(trip, trip), FALLBACK)
        last = next(entry for entry in reads if entry.swap == 1).previous
        for entry in reads:
            if entry.code == TOP and entry.previous == TOP - 1:
                continue
            assert entry.previous == shared.previous_code(entry.code, entry.swap, FALLBACK, last, CODES)
            assert entry.previous_swap == (entry.swap if entry.code else 0)


def test_calibration_walk_reads_the_top_code_again_as_the_last_probe():
    reads, trips = bench.calibration_walk(deciding(TOP, CODES), FALLBACK)
    straight = [entry for entry in reads if entry.swap == 0]
    assert straight[1] == bench.Entry(TOP, 0, 0, 0) and straight[-1] == bench.Entry(TOP, 0, TOP - 1, 0)
    assert trips == (TOP, CODES)


def test_calibration_walk_follows_the_answer_after_the_code_held():
    # the replica has not come down from code 0 by the time code 31 is decided
    def decide(entry):
        return int(entry.code < 24 or (entry.code == TOP and entry.previous == 0)) ^ entry.swap

    reads, trips = bench.calibration_walk(decide, FALLBACK)
    assert trips == (CODES, CODES)
    assert reads == [bench.Entry(0, 0, FALLBACK, 0), bench.Entry(TOP, 0, 0, 0),
                     bench.Entry(0, 1, TOP, 0), bench.Entry(TOP, 1, 0, 1)]


@pytest.mark.parametrize("trips, planned", [((24, 24), (24, False)), ((21, 22), (21, False)), ((25, 24), (24, False)),
                                            ((0, 3), (FALLBACK, True)), ((30, CODES), (FALLBACK, True)),
                                            ((20, 20 - SEPARATION), (20 - (SEPARATION + 1) // 2, False)),
                                            ((20, 19 - SEPARATION), (FALLBACK, True))])
def test_calibrated_code(trips, planned):
    assert bench.calibrated_code(trips, FALLBACK, SEPARATION) == planned


def tracking_reads(codes):
    return [bench.Entry(code, swap, code, 0) for code in codes for swap in (0, 1)]


def test_tracking_walk_steps_down_to_the_crossing_and_stops_on_a_code_visited():
    reads, visited = bench.tracking_walk(deciding(20, 20), 24)
    assert visited == [24, 23, 22, 21, 20, 19]
    assert reads == tracking_reads(visited)


def test_tracking_walk_holds_where_the_two_decisions_disagree():
    reads, visited = bench.tracking_walk(deciding(20, 21), 17)
    assert visited == [17, 18, 19, 20]
    assert reads == tracking_reads(visited)
    assert bench.tracking_walk(deciding(CODES, CODES), TOP) == (tracking_reads([TOP]), [TOP])
    assert bench.tracking_walk(deciding(0, 0), 0) == (tracking_reads([0]), [0])


def test_logic_reads_track_only_after_a_good_calibration():
    decide_at = {105.0: deciding(24, 24), -40.0: deciding(21, 21)}.get
    reads = bench.logic_reads(decide_at, (105.0, -40.0), FALLBACK, SEPARATION)
    assert (reads.trips, reads.code, reads.failed) == ((24, 24), 24, False)
    assert reads.visited == [24, 23, 22, 21, 20]
    assert bench.logic_reads(decide_at, (105.0,), FALLBACK, SEPARATION).tracking == ()
    failed = bench.logic_reads({105.0: deciding(CODES, CODES)}.get, (105.0, -40.0), FALLBACK, SEPARATION)
    assert (failed.code, failed.failed, failed.tracking) == (FALLBACK, True, ())


def test_table_columns_hold_the_reads_and_mark_the_rest():
    reads, _ = bench.calibration_walk(deciding(11, 12), FALLBACK)
    found = {entry: deciding(11, 12)(entry) for entry in reads}
    straight, swapped = bench.table_columns(found, reads)
    for swap, column in ((0, straight), (1, swapped)):
        read = {entry.code for entry in reads if entry.swap == swap}
        for code in range(CODES):
            wanted = deciding(11, 12)(bench.Entry(code, swap, 0, 0)) if code in read else bench.UNFILLED
            assert column[code] == wanted


def test_top_code_read_twice():
    reads, _ = bench.calibration_walk(deciding(TOP, CODES), FALLBACK)
    found = {entry: deciding(TOP, CODES)(entry) for entry in reads}
    assert bench.table_columns(found, reads)[0][TOP] == 0
    found[bench.Entry(TOP, 0, TOP - 1, 0)] = 1
    with pytest.raises(bench.TerminationBenchError, match="one table cannot hold"):
        bench.table_columns(found, reads)


# ------------------------------------------------------------------------------
# Decisions in rounds
# ------------------------------------------------------------------------------

TEMPERATURES = (105.0, -40.0)


def sweeps_crossing_at(crossings):
    return {temp_c: SimpleNamespace(error_v=0.008 * (crossing - np.arange(CODES)) - 0.004)
            for temp_c, crossing in crossings.items()}


def rounds(true_crossings, predicted_crossings, round_limit=bench.ROUND_LIMIT):
    """fill_decisions on decisions of given crossings and predictions of others, and the pairs each deck got."""
    sweeps = sweeps_crossing_at(predicted_crossings)
    decks = []

    def reads_of(found):
        reads = bench.logic_reads(bench.predicted_or_found(found, sweeps), TEMPERATURES, FALLBACK, SEPARATION)
        return bench.read_pairs(reads, TEMPERATURES)

    def simulate(deck_index, missing):
        assert deck_index == len(decks)
        decks.append(list(missing))
        return {(temp_c, entry): deciding(true_crossings[temp_c], true_crossings[temp_c])(entry)
                for temp_c, entry in missing}

    found = bench.fill_decisions(reads_of, simulate, round_limit)
    return found, decks, sweeps


def test_sweeps_of_the_rounds_cross_where_asked():
    sweeps = sweeps_crossing_at({105.0: 24, -40.0: 21})
    assert [bench.crossing_code(sweeps[temp_c].error_v) for temp_c in TEMPERATURES] == [24, 21]


def test_a_good_prediction_takes_one_deck_of_the_reads_alone():
    found, decks, _ = rounds({105.0: 24, -40.0: 21}, {105.0: 24, -40.0: 21})
    calibration = path_reads(24, 24)
    tracking = tracking_reads([24, 23, 22, 21, 20])
    assert decks == [[(105.0, entry) for entry in calibration] + [(-40.0, entry) for entry in tracking]]
    assert len(found) == len(calibration) + len(tracking) == 24


def test_a_wrong_prediction_asks_for_what_the_logic_reads_next():
    found, decks, sweeps = rounds({105.0: 19, -40.0: 21}, {105.0: 24, -40.0: 21})
    assert len(decks) >= 2
    first = {read for read in decks[0]}
    assert all(read not in first for deck in decks[1:] for read in deck)
    final = bench.logic_reads(bench.predicted_or_found(found, sweeps), TEMPERATURES, FALLBACK, SEPARATION)
    assert final.calibration == path_reads(19, 19) and final.visited == [19, 20, 21]
    assert set(bench.read_pairs(final, TEMPERATURES)) <= set(found)


def test_the_round_limit_fails():
    with pytest.raises(bench.TerminationBenchError, match="after 1 decision decks"):
        rounds({105.0: 19, -40.0: 21}, {105.0: 24, -40.0: 21}, round_limit=1)


def test_a_deck_that_leaves_out_a_decision_fails():
    def reads_of(found):
        return [(105.0, bench.Entry(0, 0, FALLBACK, 0))]

    with pytest.raises(bench.TerminationBenchError, match="no decision"):
        bench.fill_decisions(reads_of, lambda deck_index, missing: {}, bench.ROUND_LIMIT)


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


def test_entry_runs_group_the_temperatures_and_number_on():
    reads = [(105.0, bench.Entry(0, 0, FALLBACK, 0)), (-40.0, bench.Entry(20, 0, 20, 0)),
             (105.0, bench.Entry(31, 0, 0, 0))]
    runs = bench.entry_runs(reads, 14, WAIT)
    assert [(run.name, run.temp_c, run.entry) for run in runs] == [
        ("entry_105_14", 105.0, reads[0][1]), ("entry_105_15", 105.0, reads[2][1]), ("entry_m40_16", -40.0, reads[1][1])]
    assert all(run.clock_on and run.stop_s == pytest.approx(bench.entry_stop(WAIT)) for run in runs)


def test_settle_runs_step_the_range_end_and_the_first_probe_without_a_clock():
    runs = bench.settle_runs(105.0)
    assert [(run.entry.previous, run.entry.code, run.temp_c) for run in runs] == [(0, 31, 105.0), (31, 16, 105.0)]
    assert [run.name for run in runs] == ["settle_105_rise", "settle_105_fall"]
    assert not any(run.clock_on for run in runs)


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
    runs = bench.entry_runs([(-40.0, bench.Entry(0, 0, FALLBACK, 0))], 0, WAIT) + bench.settle_runs(-40.0)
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


def model_decider(table):
    return lambda entry: int((table.swapped if entry.swap else table.straight)[entry.code])


def walked_tables(cold, hot, decide=None):
    """Both tables with only the entries that the walks read, and the walks."""
    decide_at = {-40.0: decide or model_decider(cold), 105.0: model_decider(hot)}.get
    reads = bench.logic_reads(decide_at, (-40.0, 105.0), FALLBACK, SEPARATION)
    tables = []
    for table, temp_c, entries in ((cold, -40.0, reads.calibration), (hot, 105.0, reads.tracking)):
        straight, swapped = bench.table_columns({entry: decide_at(temp_c)(entry) for entry in entries}, entries)
        tables.append(replace(table, straight=straight, swapped=swapped))
    return tables, reads


def test_logic_agrees_with_the_walks_on_tables_of_their_reads_alone(tmp_path):
    cold = calibration.table("termination", "tt", -40.0, offset_v=0.003)
    hot = calibration.table("termination", "tt", 105.0, offset_v=0.003)
    (cold_read, hot_read), reads = walked_tables(cold, hot)
    assert np.count_nonzero(cold_read.straight != bench.UNFILLED) < CODES // 2
    logic = bench.run_logic(tmp_path, cold_read, hot_read)
    assert logic["trip_straight"] == reads.trips[0]
    bench.check_walks(logic, reads)
    assert logic == bench.run_logic(tmp_path, cold, hot)


@pytest.mark.parametrize("table_name", ["calibrate", "track"])
def test_logic_fails_on_reading_an_entry_not_simulated(tmp_path, table_name):
    cold = calibration.table("termination", "tt", -40.0)
    hot = calibration.table("termination", "tt", 105.0)
    (cold_read, hot_read), reads = walked_tables(cold, hot)
    entry = reads.calibration[5] if table_name == "calibrate" else reads.tracking[-1]
    table = cold_read if table_name == "calibrate" else hot_read
    column = (table.swapped if entry.swap else table.straight).copy()
    column[entry.code] = bench.UNFILLED
    table = replace(table, **{"swapped" if entry.swap else "straight": column})
    tables = (table, hot_read) if table_name == "calibrate" else (cold_read, table)
    with pytest.raises(words.WordsError, match=f"unfilled termination entry at code {entry.code}, swap {entry.swap}"):
        bench.run_logic(tmp_path, *tables)


def test_check_walks_stops_a_logic_that_ends_elsewhere():
    reads = bench.Reads([], (24, 24), 24, False, [], [24, 23, 22, 21, 20])
    logic = {"trip_straight": 24, "trip_swapped": 24, "term_code": 24, "term_fail": 0, "term_code_tracked": 20}
    bench.check_walks(logic, reads)
    for name, value in (("trip_swapped", 25), ("term_code", 23), ("term_fail", 1), ("term_code_tracked", 19)):
        with pytest.raises(bench.TerminationBenchError, match=name):
            bench.check_walks(logic | {name: value}, reads)


def test_logic_fails_a_search_that_reads_an_unsettled_top_code(tmp_path):
    cold = calibration.table("termination", "ss", 105.0)

    def decide(entry):
        return int(model_decider(cold)(entry) or (entry.code == CODES - 1 and entry.previous == 0 and not entry.swap))

    (table, track), reads = walked_tables(cold, cold, decide)
    assert reads.failed and reads.tracking == ()
    assert np.all(track.straight == bench.UNFILLED) and np.all(track.swapped == bench.UNFILLED)
    logic = bench.run_logic(tmp_path, table, track)
    assert logic["trip_straight"] == reads.trips[0] == CODES
    assert logic["term_fail"] == 1 and logic["term_code"] == logic["term_code_tracked"] == FALLBACK
