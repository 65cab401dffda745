# ------------------------------------------------------------------------------
# test_termination.py    Known answers for the termination bench
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from benches import termination as bench
from measure.waveforms import MeasureError
from model import calibration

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
# Decisions from the transient
# ------------------------------------------------------------------------------

def transient(decided, swap_inverted=False, levels=None, end_early=False):
    """Waveforms as the decision deck writes them: q holds each slot's decision until the next edge."""
    slots = bench.slots()
    edges, reads = bench.decision_times()
    time = np.arange(0.0, bench.stop_time(), 20e-12)
    if end_early:
        time = time[time < reads[-1] - 1e-9]
    slot = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(slots) - 1)
    changed = np.searchsorted(edges + bench.CHANGE_S, time, side="right")
    setting = np.clip(changed, 0, len(slots) - 1)
    select = np.array([slots[index][0] for index in setting], float)
    swap = VDD * np.array([slots[index][1] ^ swap_inverted for index in setting], float)
    q_levels = np.asarray(decided, float) if levels is None else np.asarray(levels, float)
    q = VDD * q_levels[slot]
    q[time < edges[0]] = 0.0
    return time, q, swap, select


def test_decisions_known_table():
    true_straight = (np.arange(CODES) < 14).astype(int)
    true_swapped = (np.arange(CODES) >= 13).astype(int)
    decided = [true_straight[code] if swap == 0 else true_swapped[code] for code, swap in bench.slots()]
    edges, reads = bench.decision_times()
    straight, swapped, unsettled = bench.sample_decisions(*transient(decided), VDD, edges, reads, bench.slots())
    assert list(straight) == list(true_straight)
    assert list(swapped) == list(true_swapped)
    assert unsettled == 0
    assert calibration.trip_codes(straight, swapped) == (14, 13)


def test_decisions_reject_a_swap_of_the_wrong_sense():
    decided = [1] * len(bench.slots())
    edges, reads = bench.decision_times()
    with pytest.raises(MeasureError, match="swap"):
        bench.sample_decisions(*transient(decided, swap_inverted=True), VDD, edges, reads, bench.slots())


def test_decisions_count_unsettled_outputs():
    levels = np.ones(len(bench.slots()))
    levels[[3, 40]] = 0.5
    edges, reads = bench.decision_times()
    _, _, unsettled = bench.sample_decisions(*transient(None, levels=levels), VDD, edges, reads, bench.slots())
    assert unsettled == 2


def test_decisions_reject_a_short_transient():
    edges, reads = bench.decision_times()
    with pytest.raises(MeasureError, match="ends"):
        bench.sample_decisions(*transient([0] * len(bench.slots()), end_early=True), VDD, edges, reads,
                               bench.slots())


def test_slots_cover_both_states_and_times_leave_room():
    slots = bench.slots()
    assert sorted(slots) == [(code, swap) for code in range(CODES) for swap in (0, 1)]
    assert [code for code, _ in slots[:CODES]] == list(range(CODES))
    assert [code for code, _ in slots[CODES:]] == list(range(CODES - 1, -1, -1))
    edges, reads = bench.decision_times()
    assert np.allclose(np.diff(edges), bench.CLOCK_S)
    assert np.all(reads < np.append(edges[1:], np.inf)) and reads[-1] < bench.stop_time()
    times = [float(word) for word in bench.pwl([0, 1, 1, 2], 1e-10)[4:-1].split()[0::2]]
    assert times == sorted(times)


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
    pads, decisions = (bench.deck(corner, (-40.0, 105.0), pads=pads).split(".control")[0].splitlines()[1:]
                       for pads in (True, False))
    shared = next(index for index, line in enumerate(pads) if line.startswith("xreplica")) + 1
    assert pads[:shared] == decisions[:shared]
    assert not any("comparator" in line for line in pads)
    assert not any("tx_driver" in line for line in decisions)
    assert any(line.startswith("xdriver") for line in pads[shared:])
    assert any(line.startswith("xcomparator cmpn cmpp") for line in decisions[shared:])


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
