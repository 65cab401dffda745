# ------------------------------------------------------------------------------
# test_margins.py    Known answers for the boundary margin
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import DataLine, MeasureError, boundary_margin
from tests.patterns import prbs7

# ------------------------------------------------------------------------------
# Synthetic boundary
# ------------------------------------------------------------------------------

BIT        = 500e-12           # incoming bit period, one 2 GHz clock period
START      = 2e-9              # first data transition slot
BITS       = 64
WINDOW     = (START + 8 * BIT, START + 56 * BIT)
HIGH       = 1.8
EDGE       = 30e-12
STEP       = 1e-12


def time_axis():
    return np.arange(0, START + (BITS + 4) * BIT, STEP)


def data_line(delay=0.0, name="data", bits=None, fall_delay=0.0):
    """Bits that change at START + k * BIT + delay, falling ones fall_delay later."""
    bits = prbs7(BITS, 0x5A) if bits is None else bits
    corners = [0.0]
    values = [HIGH * bits[0]]
    for k in range(1, BITS):
        centre = START + k * BIT + delay + fall_delay * (bits[k] < bits[k - 1])
        corners += [centre - EDGE / 2, centre + EDGE / 2]
        values += [HIGH * bits[k - 1], HIGH * bits[k]]
    time = time_axis()
    return DataLine(time, np.interp(time, corners, values), HIGH / 2, name)


def clock(offset):
    """2 GHz, 50 % duty, rising at START + k * BIT + offset."""
    edges = START + offset + np.arange(-4, BITS + 4) * BIT
    half = EDGE / 2
    corners = np.column_stack((edges - half, edges + half,
                               edges + BIT / 2 - half, edges + BIT / 2 + half)).ravel()
    values = np.tile([0.0, HIGH, HIGH, 0.0], edges.size)
    time = time_axis()
    return time, np.interp(time, corners, values)


def margin(lines, offset, edge="rising", **changes):
    clock_time, clock_volts = clock(offset)
    arguments = dict(clock_threshold=HIGH / 2, bit_period=BIT, window=WINDOW, edge=edge)
    arguments.update(changes)
    return boundary_margin(lines, clock_time, clock_volts, **arguments)


# ------------------------------------------------------------------------------
# Known offsets
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_bits", [0.5, 0.35])
def test_known_offset(offset_bits):
    result = margin(data_line(), offset_bits * BIT)
    assert result.margin == pytest.approx(offset_bits, abs=1e-6)
    assert result.margin_pct == pytest.approx(100 * offset_bits, abs=1e-4)
    assert result.edges_checked == 48


@pytest.mark.parametrize("offset_bits, side", [(0.3, "setup"), (0.7, "hold")])
def test_worst_side_both_orders(offset_bits, side):
    result = margin(data_line(), offset_bits * BIT)
    assert result.margin == pytest.approx(0.3, abs=1e-6)
    assert result.worst_side == side
    if side == "setup":
        assert result.setup_s == pytest.approx(0.3 * BIT, abs=1e-15)
    else:
        assert result.hold_s == pytest.approx(0.3 * BIT, abs=1e-15)


def test_falling_edge_is_half_a_period_later():
    rising = margin(data_line(), 0.1 * BIT)
    falling = margin(data_line(), 0.1 * BIT, edge="falling")

    # falling edges sit 0.6 bit after the transitions: setup 0.6, hold 0.4
    assert rising.margin == pytest.approx(0.1, abs=1e-6)
    assert falling.margin == pytest.approx(0.4, abs=1e-6)
    assert falling.worst_side == "hold"
    assert rising.worst_side == "setup"
    shift = falling.edge_times[:5] - rising.edge_times[:5]
    assert np.allclose(shift, BIT / 2, atol=1e-15)
    assert falling.setup_times.min() - rising.setup_times.min() == pytest.approx(BIT / 2, abs=1e-15)


@pytest.mark.parametrize("late", ["even", "odd"])
def test_worst_line_both_orders(late):
    bits = prbs7(BITS, 0x5A)
    delays = {"even": 0.0, "odd": 0.0}
    delays[late] = 0.15 * BIT
    lines = [data_line(delays["even"], "even", bits), data_line(delays["odd"], "odd", bits[::-1])]
    result = margin(lines, 0.5 * BIT)
    assert result.margin == pytest.approx(0.35, abs=1e-6)
    assert result.worst_side == "setup"
    assert result.worst_line == late


@pytest.mark.parametrize("late", ["rising", "falling"])
def test_rising_and_falling_data_both_count(late):
    shift = 0.15 * BIT
    line = data_line(shift, fall_delay=-shift) if late == "rising" else data_line(fall_delay=shift)
    result = margin(line, 0.5 * BIT)
    assert result.margin == pytest.approx(0.35, abs=1e-6)
    assert result.worst_side == "setup"


def test_differential_line():
    single = data_line()
    differential = DataLine(single.time, single.volts - (HIGH - single.volts), 0.0, "diff")
    result = margin(differential, 0.35 * BIT)
    assert result.margin == pytest.approx(0.35, abs=1e-6)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_no_transition_fails():
    quiet = data_line(bits=np.ones(BITS, dtype=int))
    with pytest.raises(MeasureError, match="no data transition in the window"):
        margin(quiet, 0.5 * BIT)


def test_no_capture_edge_fails():
    line = data_line()
    flat = np.zeros_like(line.time)
    with pytest.raises(MeasureError, match="no rising clock edge"):
        boundary_margin(line, line.time, flat, HIGH / 2, BIT, WINDOW)


@pytest.mark.parametrize("case", ["nan", "backwards", "short", "period", "edge name"])
def test_bad_inputs_fail(case):
    line = data_line()
    changes = {}
    if case == "nan":
        volts = line.volts.copy()
        volts[3000] = np.nan
        line = DataLine(line.time, volts, line.threshold, line.name)
    elif case == "backwards":
        time = line.time.copy()
        time[[3000, 3001]] = time[[3001, 3000]]
        line = DataLine(time, line.volts, line.threshold, line.name)
    elif case == "short":
        keep = line.time < WINDOW[1] - BIT
        line = DataLine(line.time[keep], line.volts[keep], line.threshold, line.name)
    elif case == "period":
        changes = dict(bit_period=0.0)
    else:
        changes = dict(edge="both")
    with pytest.raises(MeasureError):
        margin(line, 0.5 * BIT, **changes)
