# ------------------------------------------------------------------------------
# superpose.py    Far-end waveform of the lane by superposition
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.signal import fftconvolve

TAPS = ("pre", "main", "post")

# a bit reaches the pre tap one UI before the main tap and the post tap one UI after
TAP_SLOT = {"pre": -1, "main": 0, "post": 1}


@dataclass
class FarEndPulses:
    """Far-end responses of the victim pair to one-UI pulses, on a grid of dt.

    victim[tap] is the victim far end for a pulse on that tap of the victim
    driver at one code step. left[tap] and right[tap] are the victim far end
    for the same pulse launched by the left or right aggressor. Sample 0 of
    each array lies at the launch of the pulse on that tap's own input.
    """

    dt: float
    ui: float
    victim: dict
    left: dict
    right: dict

    @property
    def samples_per_ui(self):
        count = self.ui / self.dt
        if abs(count - round(count)) > 1e-6:
            raise ValueError(f"the grid of {self.dt:g} s does not divide the UI of {self.ui:g} s")
        return int(round(count))


def symbol_train(bits, samples_per_ui, length):
    """+-1/2 impulses, one per UI, so a pulse of height p adds +-p/2 about the middle level."""
    train = np.zeros(length)
    positions = np.arange(len(bits)) * samples_per_ui
    keep = positions < length
    train[positions[keep]] = np.asarray(bits, float)[keep] - 0.5
    return train


def shifted(wave, samples):
    """The waveform delayed by a whole number of samples (advanced when negative), zero filled."""
    if samples == 0:
        return wave
    out = np.zeros_like(wave)
    if samples > 0:
        out[samples:] = wave[:-samples]
    else:
        out[:samples] = wave[-samples:]
    return out


def step_response(pulse, per_ui, length):
    """s(t) = sum over k >= 0 of p(t - k UI), the response to a lasting bit, over length samples."""
    size = -(-max(length, len(pulse)) // per_ui) * per_ui
    wave = np.zeros(size)
    wave[:len(pulse)] = pulse
    return np.cumsum(wave.reshape(-1, per_ui), axis=0).reshape(-1)[:length]


def delayed(wave, samples):
    """The waveform delayed by a fraction of a sample or more, linearly interpolated, zero filled."""
    index = np.arange(len(wave), dtype=float)
    return np.interp(index - samples, index, wave, left=0.0)


def edge_trains(bits, samples_per_ui, length, slot):
    """Symbol changes c[n] - c[n-1] at each launch edge, split by the parity of the edge index n + slot.

    The symbols are +-1/2 and zero before the first bit and after the last, as in symbol_train.
    """
    symbols = np.asarray(bits, float) - 0.5
    changes = np.diff(np.concatenate([[0.0], symbols, [0.0]]))
    trains = []
    for parity in (0, 1):
        train = np.zeros(length)
        index = np.arange(len(changes))
        keep = ((index + slot) % 2 == parity) & (index * samples_per_ui < length)
        train[index[keep] * samples_per_ui] = changes[keep]
        trains.append(train)
    return trains


def tap_waveforms(pulses, bits, length, skew_samples=0, source="victim", duty_shift_ui=0.0):
    """The far-end waveform of each tap at one code step, for one bit stream.

    duty_shift_ui delays every odd launch edge of the half-rate clock, which
    is how a duty error of the 2 GHz clock reaches the line: each tap's
    waveform is then the sum of its step response at every edge, each edge
    at its own time. Returns {tap: array}. A code vector then weights and
    adds them.
    """
    per_ui = pulses.samples_per_ui
    responses = getattr(pulses, source)
    waves = {}
    if duty_shift_ui == 0.0:
        train = symbol_train(bits, per_ui, length)
        for tap in TAPS:
            wave = fftconvolve(train, responses[tap])[:length]
            waves[tap] = shifted(wave, TAP_SLOT[tap] * per_ui + skew_samples)
        return waves

    for tap in TAPS:
        step = step_response(np.asarray(responses[tap], float), per_ui, length)
        even, odd = edge_trains(bits, per_ui, length, TAP_SLOT[tap])
        wave = fftconvolve(even, step)[:length] + delayed(fftconvolve(odd, step)[:length], duty_shift_ui * per_ui)
        waves[tap] = shifted(wave, TAP_SLOT[tap] * per_ui + skew_samples)
    return waves


def combine(waves, codes):
    """Sum of the tap waveforms weighted by their codes."""
    return sum(codes[tap] * waves[tap] for tap in TAPS)
