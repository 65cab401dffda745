# ------------------------------------------------------------------------------
# test_deemph.py    Known answers for the de-emphasis measurement
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError, measure_deemphasis

# ------------------------------------------------------------------------------
# Ideal taps into 25 ohm per side
# ------------------------------------------------------------------------------

UI       = 250e-12
STEP     = 1e-12
START    = 0.5e-9            # main tap's bit 0 begins here
RAMP     = 40e-12
LOAD     = 25.0
TAPS_MA  = (14.0, 6.0, 8.0)  # pre, main, post
KNOWN_DB = 20 * np.log10(28 / 12)

RUNS = [0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 1]


def pad_wave(bits, taps_ma=TAPS_MA, post_sign=-1, start=START):
    """Differential pad voltage: pre carries bit k+1, main bit k, post bit k-1, linear edges."""
    symbols = 2 * np.asarray(bits, dtype=float) - 1
    ahead = np.concatenate((symbols[1:], symbols[-1:]))
    behind = np.concatenate((symbols[:1], symbols[:-1]))
    pre, main, post = (value * 1e-3 for value in taps_ma)
    levels = LOAD * (pre * ahead + main * symbols + post_sign * post * behind)
    edges = start + np.arange(1, len(bits)) * UI
    time = np.arange(0, start + (len(bits) + 1) * UI, STEP)
    volts = levels[0] + np.clip((time[:, None] - edges) / RAMP + 0.5, 0, 1) @ np.diff(levels)
    return time, volts


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_taps_read_the_known_value():
    result = measure_deemphasis(*pad_wave(RUNS), RUNS, UI, START)
    assert result.deemph_db == pytest.approx(7.36, abs=0.02)
    assert result.transition_high_v == pytest.approx(0.7, abs=1e-6)
    assert result.steady_low_v == pytest.approx(-0.3, abs=1e-6)
    assert (result.runs_high, result.runs_low) == (2, 2)


def test_post_sign_wrong_is_caught():
    result = measure_deemphasis(*pad_wave(RUNS, post_sign=1), RUNS, UI, START)
    assert result.deemph_db == pytest.approx(-KNOWN_DB, abs=0.02)


def test_doubled_post_current_is_caught():
    result = measure_deemphasis(*pad_wave(RUNS, taps_ma=(14.0, 6.0, 16.0)), RUNS, UI, START)
    assert result.deemph_db == pytest.approx(20 * np.log10(36 / 4), abs=0.02)


def test_offset_cancels_between_polarities():
    time, volts = pad_wave(RUNS)
    result = measure_deemphasis(time, volts + 0.05, RUNS, UI, START)
    assert result.deemph_db == pytest.approx(KNOWN_DB, abs=0.02)


def test_unequal_polarities_are_averaged():
    time, nominal = pad_wave(RUNS)
    _, stronger = pad_wave(RUNS, taps_ma=(14.0, 6.0, 10.0))
    expected = 20 * np.log10((0.7 + 0.75) / (0.3 + 0.25))
    for ones, zeros in ((nominal, stronger), (stronger, nominal)):
        mixed = np.where(ones > 0, ones, zeros)
        assert measure_deemphasis(time, mixed, RUNS, UI, START).deemph_db == pytest.approx(expected, abs=0.01)


def test_bit_time_one_ui_off_is_caught():
    time, volts = pad_wave(RUNS)
    early = measure_deemphasis(time, volts, RUNS, UI, START - UI)
    assert early.deemph_db == pytest.approx(20 * np.log10(16 / 12), abs=0.02)
    with pytest.raises(MeasureError):
        measure_deemphasis(time, volts, RUNS[:-1], UI, START + UI)


# ------------------------------------------------------------------------------
# Runs that do not count
# ------------------------------------------------------------------------------

def test_runs_shorter_than_four_are_ignored():
    bits = RUNS[:-1] + [1, 1, 1, 0, 0, 0, 1, 1, 0, 1]
    time, volts = pad_wave(bits)
    short = time >= START + (len(RUNS) - 1) * UI
    spoiled = np.where(short, 3 * volts, volts)
    result = measure_deemphasis(time, spoiled, bits, UI, START)
    assert result.deemph_db == pytest.approx(KNOWN_DB, abs=0.02)
    assert (result.runs_high, result.runs_low) == (2, 2)


def test_only_short_runs_fail():
    bits = [0, 1, 1, 1, 0, 0, 0, 1, 1, 0, 0, 0, 1]
    with pytest.raises(MeasureError):
        measure_deemphasis(*pad_wave(bits), bits, UI, START)


def test_one_polarity_alone_fails():
    bits = [0, 0, 1, 1, 1, 1, 1, 0, 1]
    with pytest.raises(MeasureError):
        measure_deemphasis(*pad_wave(bits), bits, UI, START)


def test_runs_at_the_ends_do_not_count():
    bits = [1, 1, 1, 1, 1, 0, 0, 0, 0, 0]
    with pytest.raises(MeasureError):
        measure_deemphasis(*pad_wave(bits), bits, UI, START)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_waveform_too_short_for_a_run_fails():
    time, volts = pad_wave(RUNS)
    keep = time < START + 8 * UI
    with pytest.raises(MeasureError):
        measure_deemphasis(time[keep], volts[keep], RUNS, UI, START)


def test_empty_input_fails():
    with pytest.raises(MeasureError):
        measure_deemphasis([], [], RUNS, UI, START)
    time, volts = pad_wave(RUNS)
    with pytest.raises(MeasureError):
        measure_deemphasis(time, volts, [], UI, START)


@pytest.mark.parametrize("spoil", ["nan", "length", "order", "bits", "ui", "start"])
def test_garbled_input_fails(spoil):
    time, volts = pad_wave(RUNS)
    bits, ui, start = list(RUNS), UI, START
    if spoil == "nan":
        volts[len(volts) // 2] = np.nan
    elif spoil == "length":
        volts = volts[:-1]
    elif spoil == "order":
        time = time[::-1]
    elif spoil == "bits":
        bits[3] = 2
    elif spoil == "ui":
        ui = -UI
    else:
        start = "soon"
    with pytest.raises(MeasureError):
        measure_deemphasis(time, volts, bits, ui, start)


def test_inverted_pads_fail():
    time, volts = pad_wave(RUNS)
    with pytest.raises(MeasureError):
        measure_deemphasis(time, -volts, RUNS, UI, START)
