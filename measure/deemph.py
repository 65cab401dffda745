# ------------------------------------------------------------------------------
# deemph.py    Post-tap de-emphasis from a pad waveform
# ------------------------------------------------------------------------------
"""De-emphasis of the three-tap driver at its pads.

The pre and main taps add and the post tap subtracts, so on a run of ones the
pads step through pre - main + post, pre + main + post and pre + main - post.
The transition level is the level of the UI in which the main tap changes.
The steady level is that of the last UI of the run before the pre tap leaves
it, where all three taps agree. Only runs of at least MIN_RUN bits that start
and end inside the sequence count.

Runs of ones and runs of zeros are averaged apart, and the result is

    20 log10((T1 - T0) / (S1 - S0))

with T and S the mean transition and steady levels of each polarity, so a
differential offset at the pads cancels.
"""

from dataclasses import dataclass

import numpy as np

from measure.waveforms import MeasureError, check_finite_scalar, check_waveform

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

MIN_RUN        = 4
WINDOW_UI      = (0.7, 0.9)      # part of each UI that is averaged
WINDOW_POINTS  = 41


@dataclass(frozen=True)
class Deemphasis:
    """De-emphasis and the levels it came from, in dB and V."""

    deemph_db: float
    transition_high_v: float
    transition_low_v: float
    steady_high_v: float
    steady_low_v: float
    runs_high: int
    runs_low: int


def qualifying_runs(bits):
    """(first UI, length, bit) of every run of at least MIN_RUN bits with a change at both ends."""
    runs = []
    start = 0
    for index in range(1, len(bits) + 1):
        if index == len(bits) or bits[index] != bits[start]:
            length = index - start
            if start > 0 and index < len(bits) and length >= MIN_RUN:
                runs.append((start, length, int(bits[start])))
            start = index
    return runs


def _check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError("bits must be a non-empty sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be 0 or 1")
    return bits.astype(int)


def measure_deemphasis(time, volts, bits, ui, first_bit_time, window_ui=WINDOW_UI):
    """De-emphasis of a sampled differential pad waveform.

    bits is the main tap's bit sequence and bit k occupies the UI that starts
    at first_bit_time + k * ui. The level of a UI is the mean over window_ui of
    it. The waveform must cover every UI of the sequence, and it must hold at
    least one qualifying run of each polarity, or MeasureError is raised.
    """
    time, volts = check_waveform(time, volts, "pad waveform")
    bits = _check_bits(bits)
    ui = check_finite_scalar(ui, "ui")
    first_bit_time = check_finite_scalar(first_bit_time, "first_bit_time")
    if ui <= 0:
        raise MeasureError(f"ui must be positive, not {ui}")
    begin, end = window_ui
    if not 0 <= begin < end <= 1:
        raise MeasureError(f"window {window_ui} is not inside one UI")

    last = first_bit_time + bits.size * ui
    if time[0] > first_bit_time or time[-1] < last:
        raise MeasureError(f"the waveform ({time[0]:.4e} to {time[-1]:.4e} s) does not cover the "
                           f"{bits.size} bits from {first_bit_time:.4e} to {last:.4e} s")

    offsets = np.linspace(begin, end, WINDOW_POINTS) * ui

    def level(slot):
        return float(np.mean(np.interp(first_bit_time + slot * ui + offsets, time, volts)))

    transition = {0: [], 1: []}
    steady = {0: [], 1: []}
    for start, length, bit in qualifying_runs(bits):
        transition[bit].append(level(start))
        steady[bit].append(level(start + length - 2))
    for bit in (0, 1):
        if not transition[bit]:
            raise MeasureError(f"no run of {MIN_RUN} or more {bit}s with a change at both ends")

    high = np.mean(transition[1]) - np.mean(transition[0])
    low = np.mean(steady[1]) - np.mean(steady[0])
    if high <= 0 or low <= 0:
        raise MeasureError(f"the runs of ones do not sit above the runs of zeros "
                           f"(transition {high:.4g} V, steady {low:.4g} V)")
    return Deemphasis(deemph_db=float(20 * np.log10(high / low)),
                      transition_high_v=float(np.mean(transition[1])),
                      transition_low_v=float(np.mean(transition[0])),
                      steady_high_v=float(np.mean(steady[1])), steady_low_v=float(np.mean(steady[0])),
                      runs_high=len(transition[1]), runs_low=len(transition[0]))
