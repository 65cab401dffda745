# ------------------------------------------------------------------------------
# test_calibration.py    Known answers for the calibration decision tables
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import calibration as cal

POINTS = [(corner, temp) for corner in cal.CORNERS for temp in (-40.0, 27.0, 105.0)]


def read_words(path):
    """Words of a table file as $readmemh takes them, comments dropped."""
    found = []
    for text in path.read_text().splitlines():
        found += [int(word, 16) for word in text.split("//")[0].split()]
    return found


# ------------------------------------------------------------------------------
# Termination
# ------------------------------------------------------------------------------

def test_range_ends_at_tt():
    resistance = cal.termination_ohm("tt", 27.0)
    assert len(resistance) == 32
    assert resistance[0] == pytest.approx(67.0, abs=1e-9)
    assert resistance[31] == pytest.approx(37.4, abs=1e-9)


def test_range_ends_at_ss_hot():
    resistance = cal.termination_ohm("ss", 105.0)
    assert resistance[0] == pytest.approx(79.49, abs=0.01)
    assert resistance[31] == pytest.approx(44.37, abs=0.01)
    # the driver bench prints 79.1 and 44.0 there
    assert resistance[0] == pytest.approx(79.1, abs=0.5)
    assert resistance[31] == pytest.approx(44.0, abs=0.5)


def test_range_ends_at_ff_cold():
    resistance = cal.termination_ohm("ff", -40.0)
    assert resistance[0] == pytest.approx(55.04, abs=0.01)
    assert resistance[31] == pytest.approx(30.72, abs=0.01)


def test_body_rises_by_its_coefficient():
    hot, cold = cal.termination_ohm("tt", 105.0), cal.termination_ohm("tt", -40.0)
    nominal = cal.termination_ohm("tt", 27.0)
    assert (hot - cold) / nominal == pytest.approx(np.full(32, 0.0783), abs=2e-4)


def test_legs_add_conductance_evenly():
    conductance = 1.0 / cal.termination_ohm("ss", 27.0)
    assert np.allclose(np.diff(conductance), np.diff(conductance)[0])
    assert np.diff(conductance)[0] > 0


def test_replica_step_near_50_ohm():
    resistance = cal.termination_ohm("tt", 27.0)
    error = cal.termination_error_v(resistance)
    code = cal.true_code(error)
    assert code == 14
    step = error[code - 1] - error[code]
    assert 8.0e-3 < step < 8.5e-3
    # a replica of half the ratio halves the step
    half = cal.termination_error_v(resistance, ratio=42.5)
    assert half[code - 1] - half[code] == pytest.approx(step / 2, rel=1e-9)


def test_replica_signal_sign_and_scale():
    # 100 uA into 85 x 60 ohm against 85 x 50 ohm
    assert cal.termination_error_v([60.0, 40.0]) == pytest.approx([0.085, -0.085], abs=1e-12)
    straight, swapped = cal.decisions(cal.termination_error_v([60.0, 40.0]))
    assert list(straight) == [1, 0]
    assert list(swapped) == [0, 1]


# ------------------------------------------------------------------------------
# Corrector
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, step", [("tt", 0.1435), ("ss", 0.1726), ("ff", 0.1198)])
def test_corrector_step(corner, step):
    duty = cal.corrected_duty_pct(corner)
    assert len(duty) == 256
    assert (duty[255] - duty[0]) / 255 == pytest.approx(step, abs=1e-9)
    assert duty[128] == pytest.approx(50.0, abs=1e-9)


def test_detector_sign_and_scale():
    # 8 mV per 1 % of duty, positive while the duty is low
    assert cal.duty_error_v([49.0, 51.5]) == pytest.approx([0.008, -0.012], abs=1e-12)


def test_input_and_buffer_errors_move_the_true_code():
    low = cal.table("corrector", "tt", 27.0, input_error_pct=-5.0, buffer_error_pct=0.5)
    high = cal.table("corrector", "tt", 27.0, input_error_pct=5.0, buffer_error_pct=0.5)
    assert low.true_code == 160
    assert high.true_code == 90
    assert low.values[160] >= 50.0 > low.values[159]


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, temp", POINTS)
@pytest.mark.parametrize("offset", [0.0, 0.02, -0.02])
def test_tables_are_monotonic(corner, temp, offset):
    for loop in cal.LOOPS:
        result = cal.table(loop, corner, temp, offset_v=offset)
        assert np.all(np.diff(result.straight) <= 0)
        assert np.all(np.diff(result.swapped) >= 0)
        assert np.all(np.diff(result.error_v) < 0)


@pytest.mark.parametrize("corner, temp", POINTS)
def test_true_code_is_the_first_at_or_below_target(corner, temp):
    result = cal.table("termination", corner, temp)
    code = result.true_code
    assert 0 < code < 32
    assert result.values[code] <= 50.0 < result.values[code - 1]
    assert result.reachable


@pytest.mark.parametrize("loop, step_v", [("termination", 7.57e-3), ("corrector", 8e-3 * 0.1435)])
@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_offset_moves_trip_codes_apart(loop, step_v, offset):
    clean = cal.table(loop, "tt", 27.0)
    straight_trip, swapped_trip = cal.trip_codes(clean.straight, clean.swapped)
    assert abs(straight_trip - clean.true_code) <= 1 and abs(swapped_trip - clean.true_code) <= 1

    moved = cal.table(loop, "tt", 27.0, offset_v=offset)
    straight_moved, swapped_moved = cal.trip_codes(moved.straight, moved.swapped)
    codes = offset / step_v
    # a positive offset holds the straight decision high for longer
    assert straight_moved - straight_trip == pytest.approx(codes, abs=1.0)
    assert swapped_moved - swapped_trip == pytest.approx(-codes, abs=1.0)
    assert math.copysign(1, straight_moved - straight_trip) == math.copysign(1, offset)


@pytest.mark.parametrize("level, expected", [("high", 1), ("low", 0)])
def test_stuck_comparator(level, expected):
    result = cal.table("termination", "tt", 27.0, stuck=level)
    assert set(result.straight) == set(result.swapped) == {expected}
    assert not result.reachable
    assert result.true_code == 14


def test_range_beyond_reach():
    high = cal.table("termination", "ss", 105.0, scale=1.2)
    assert high.values.min() > 50.0 and high.true_code == 32 and not high.reachable
    low = cal.table("termination", "ff", -40.0, scale=0.85)
    assert low.values.max() <= 50.0 and low.true_code == 0 and not low.reachable


def test_table_file(tmp_path):
    path = tmp_path / "term.mem"
    result = cal.write_table(path, "termination", "ss", 105.0, offset_v=0.005)
    found = read_words(path)
    assert len(found) == cal.HEADER_WORDS + 3 * 32
    assert found[:5] == [32, result.true_code, 1, 45000, 55000]
    rows = np.array(found[5:]).reshape(32, 3)
    assert list(rows[:, 0]) == list(result.straight)
    assert list(rows[:, 1]) == list(result.swapped)
    assert rows[0, 2] == round(result.values[0] * 1000)
    assert rows[0, 2] == pytest.approx(79490, abs=10)


def test_corrector_table_file(tmp_path):
    path = tmp_path / "duty.mem"
    cal.write_table(path, "corrector", "tt", 27.0, stuck="low")
    found = read_words(path)
    assert len(found) == cal.HEADER_WORDS + 3 * 256
    assert found[:5] == [256, 128, 0, 48500, 51500]
    assert found[5 + 3 * 255 + 2] == round((50 + 127 * 0.1435) * 1000)


# ------------------------------------------------------------------------------
# Garbled arguments
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, options", [
    (("termination", "nokit", 27.0), {}),
    (("termination", "tt", 106.0), {}),
    (("termination", "tt", -41.0), {}),
    (("termination", "tt", float("nan")), {}),
    (("termination", "tt", "27"), {}),
    (("bias", "tt", 27.0), {}),
    (("corrector", "nokit", 27.0), {}),
    (("termination", "tt", 27.0), {"offset_v": float("inf")}),
    (("termination", "tt", 27.0), {"offset_v": 20.0}),
    (("termination", "tt", 27.0), {"stuck": "sideways"}),
    (("termination", "tt", 27.0), {"scale": 0.0}),
    (("corrector", "tt", 27.0), {"input_error_pct": 45.0}),
])
def test_garbled_arguments_fail(arguments, options):
    with pytest.raises(cal.CalibrationError):
        cal.table(*arguments, **options)


def test_garbled_arguments_write_no_file(tmp_path):
    path = tmp_path / "term.mem"
    with pytest.raises(cal.CalibrationError):
        cal.write_table(path, "termination", "nokit", 27.0)
    assert not path.exists()


# ------------------------------------------------------------------------------
# Clocked comparator inputs and tracking
# ------------------------------------------------------------------------------

def test_detector_pole_settles_a_full_step_in_its_time():
    remaining = (cal.DUTY_CODES - 1) * math.exp(-cal.DETECTOR_SETTLE_NS / cal.DETECTOR_TAU_NS)
    assert remaining == pytest.approx(0.25, rel=1e-9)
    assert cal.settle_tau_ns("termination") == 3.7


def test_duty_drifts_seven_steps_over_temperature_at_ss():
    cold = cal.table("corrector", "ss", -40.0, input_error_pct=5.0)
    hot = cal.table("corrector", "ss", 105.0, input_error_pct=5.0)
    assert hot.true_code - cold.true_code == 7


@pytest.mark.parametrize("loop", cal.LOOPS)
@pytest.mark.parametrize("offset", [0.0, 0.012, -0.012])
def test_input_words_give_the_table_decisions(tmp_path, loop, offset):
    result = cal.table(loop, "ss", 105.0, offset_v=offset)
    path = tmp_path / "table.input"
    cal.write_input(path, result)
    found = read_words(path)
    codes = result.codes
    assert found[:4] == [codes, round(cal.settle_tau_ns(loop) * 1e3), 0, cal.word(offset * 1e6)]
    signed = [value - (1 << 32) if value >= 1 << 31 else value for value in found[4:]]
    assert len(signed) == 2 * codes
    assert [int(value > 0) for value in signed[0::2]] == list(result.straight)
    assert [int(value > 0) for value in signed[1::2]] == list(result.swapped)


def test_stuck_comparator_input_header(tmp_path):
    path = tmp_path / "table.input"
    cal.write_input(path, cal.table("termination", "tt", 27.0, stuck="low"))
    assert read_words(path)[2] == 2


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_tracking_at_the_largest_accepted_offset_holds_both_rows(sign):
    for corner in cal.CORNERS:
        for row in cal.dead_band("termination", corner, 7, sign):
            assert abs(row["offset_v"]) > 3 * cal.OFFSET_SIGMA_V
            assert cal.WINDOW_OHM[0] <= 50.0 + row["residual"] <= cal.WINDOW_OHM[1]
        for row in cal.dead_band("corrector", corner, 47, sign, input_error_pct=5.0):
            assert abs(row["offset_v"]) > 3 * cal.OFFSET_SIGMA_V
            assert abs(row["residual"]) <= cal.RESIDUAL_PCT


def test_tracking_rests_at_the_first_code_past_the_crossing():
    result = cal.table("termination", "tt", 27.0)
    assert cal.tracked_code(result, result.true_code, rest=True) == result.true_code
    assert cal.tracked_code(result, result.true_code - 3) == result.true_code
