# ------------------------------------------------------------------------------
# test_duty.py    Known answers for the clock duty measurement
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure.duty import duty_cycle_pct
from measure.waveforms import MeasureError

# ------------------------------------------------------------------------------
# 2 GHz clock with linear edges
# ------------------------------------------------------------------------------

PERIOD    = 500e-12
EDGE      = 30e-12
SWING     = 0.2            # each side of zero
FIRST     = 100e-12        # first rising crossing
SETTLE    = 50e-12
PERIODS   = 8


def clock(duties, step=1e-12, seed=3):
    """One period for each duty (in percent), sampled on a slightly uneven grid."""
    corners, levels = [0.0], [-SWING]
    for index, duty in enumerate(duties):
        rise = FIRST + index * PERIOD
        fall = rise + duty / 100 * PERIOD
        corners += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        levels += [-SWING, SWING, SWING, -SWING]
    stop = FIRST + len(duties) * PERIOD
    grid = np.arange(0.0, stop, step)
    jitter = np.random.default_rng(seed).uniform(-0.3, 0.3, grid.size) * step
    jitter[0] = 0.0
    time = grid + jitter
    return time, np.interp(time, corners, levels)


def steady(duty, count=PERIODS + 2):
    return clock([duty] * count)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_52_percent_reads_52():
    assert duty_cycle_pct(*steady(52.0), PERIOD, SETTLE, PERIODS) == pytest.approx(52.0, abs=0.01)


def test_inverted_clock_reads_the_complement():
    time, volts = steady(52.0)
    assert duty_cycle_pct(time, -volts, PERIOD, SETTLE, PERIODS) == pytest.approx(48.0, abs=0.01)


def test_46_percent_reads_46():
    assert duty_cycle_pct(*steady(46.0), PERIOD, SETTLE, PERIODS) == pytest.approx(46.0, abs=0.01)


def test_periods_are_averaged():
    time, volts = clock([50.0, 54.0] * 5)
    assert duty_cycle_pct(time, volts, PERIOD, SETTLE, PERIODS) == pytest.approx(52.0, abs=0.01)


def test_periods_before_settle_are_left_out():
    time, volts = clock([40.0] * 3 + [52.0] * (PERIODS + 1))
    settle = FIRST + 3 * PERIOD - 10e-12
    assert duty_cycle_pct(time, volts, PERIOD, settle, PERIODS) == pytest.approx(52.0, abs=0.01)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_truncated_clock_fails():
    time, volts = steady(52.0)
    keep = time < FIRST + (PERIODS - 2) * PERIOD
    with pytest.raises(MeasureError, match="periods"):
        duty_cycle_pct(time[keep], volts[keep], PERIOD, SETTLE, PERIODS)


def test_missing_edges_fail():
    time, volts = steady(52.0)
    stuck = (time > FIRST + 2.3 * PERIOD) & (time < FIRST + 3.3 * PERIOD)
    with pytest.raises(MeasureError, match="missing or extra"):
        duty_cycle_pct(time, np.where(stuck, SWING, volts), PERIOD, SETTLE, PERIODS)


def test_glitch_fails():
    time, volts = steady(52.0)
    glitch = (time > FIRST + 2.7 * PERIOD) & (time < FIRST + 2.72 * PERIOD)
    with pytest.raises(MeasureError):
        duty_cycle_pct(time, np.where(glitch, SWING, volts), PERIOD, SETTLE, PERIODS)


def test_flat_waveform_fails():
    time, _ = steady(52.0)
    with pytest.raises(MeasureError):
        duty_cycle_pct(time, np.full(time.size, SWING), PERIOD, SETTLE, PERIODS)


@pytest.mark.parametrize("garble", ["nan", "time_back", "lengths", "two_dimensional"])
def test_garbled_waveform_fails(garble):
    time, volts = steady(52.0)
    time, volts = time.copy(), volts.copy()
    if garble == "nan":
        volts[1200] = np.nan
    elif garble == "time_back":
        time[1200], time[1201] = time[1201], time[1200]
    elif garble == "lengths":
        volts = volts[:-1]
    else:
        volts = np.column_stack([volts, volts])
        time = np.column_stack([time, time])
    with pytest.raises(MeasureError):
        duty_cycle_pct(time, volts, PERIOD, SETTLE, PERIODS)


@pytest.mark.parametrize("period, settle, periods", [(0.0, SETTLE, PERIODS), (PERIOD, -1e-9, PERIODS),
                                                     (PERIOD, SETTLE, 0), (PERIOD, SETTLE, 2.5),
                                                     (np.nan, SETTLE, PERIODS)])
def test_bad_settings_fail(period, settle, periods):
    with pytest.raises(MeasureError):
        duty_cycle_pct(*steady(52.0), period, settle, periods)
