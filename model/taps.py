# ------------------------------------------------------------------------------
# taps.py    Tap codes and aggressor skew chosen on the deterministic eye
# ------------------------------------------------------------------------------

import itertools
from dataclasses import dataclass

import numpy as np

from model.superpose import TAP_SLOT, TAPS, shifted, tap_waveforms

# ------------------------------------------------------------------------------
# Search space and limits
# ------------------------------------------------------------------------------

# The eye scales with the common factor of the three codes, so a free pre code
# would always end at the top of every range. Pre is held at its top code,
# which sets the launch current, and main and post are searched (DR-17).
PRE_CODE       = 31
MAIN_CODES     = range(0, 32)
POST_CODES     = range(0, 32)
CANDIDATES     = tuple(itertools.product((PRE_CODE,), MAIN_CODES, POST_CODES))
FULL_SCALE     = {"pre": 31, "main": 31, "post": 31}

SKEWS_UI       = (-0.25, -0.125, 0.0, 0.125, 0.25)
PHASE_STEPS    = 50
HEIGHT_GOAL_MV = 30.0
WIDTH_GOAL_UI  = 0.35
CHUNK          = 32


@dataclass(frozen=True)
class Choice:
    codes: dict
    skew_left_ui: float
    skew_right_ui: float
    eye_upper_mv: float
    eye_lower_mv: float
    eye_upper_ui: float
    eye_lower_ui: float
    score: float
    statistical: object = None      # choice on random data, when the codes came from it
    neighbours: dict = None         # worst eyes over the neighbours' alignments at the codes
    neighbour_score: float = None


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------

def levels_of(precoded):
    """Duo-binary level y[n] = b[n] + b[n-1] of each bit, with b[-1] = 0 from reset."""
    precoded = np.asarray(precoded, int)
    return precoded + np.concatenate([[0], precoded[:-1]])


def nominal_sample(pulses, codes):
    """Sample of bit 0's nominal instant, on the grid of tap_waveforms.

    The combined victim pulse is p(t) = sum over taps of code * h_tap(t - slot * UI).
    Bit 0 is taken at the first of its two equal duo-binary cursors, where
    p(t) + p(t + UI) is largest, and at the middle of that span where it is flat.
    """
    per_ui = pulses.samples_per_ui
    lead = per_ui
    size = lead + max(len(pulses.victim[tap]) + TAP_SLOT[tap] * per_ui for tap in TAPS)
    pulse = np.zeros(size)
    for tap in TAPS:
        start = lead + TAP_SLOT[tap] * per_ui
        response = np.asarray(pulses.victim[tap], float)
        pulse[start:start + len(response)] += codes[tap] * response

    pair = pulse[:-per_ui] + pulse[per_ui:]
    top = np.flatnonzero(pair >= pair.max() - 1e-9 * abs(pair.max()))
    return int((top[0] + top[-1]) // 2) - lead


def sample_grid(pulses, window, length, codes=FULL_SCALE):
    """Sample indices [phase, bit] over one UI about each bit's nominal instant, and the phases in UI."""
    per_ui = pulses.samples_per_ui
    centre = nominal_sample(pulses, codes)
    offsets = np.round(np.linspace(-0.5, 0.5, PHASE_STEPS, endpoint=False) * per_ui).astype(int)
    grid = centre + offsets[:, None] + np.arange(*window)[None, :] * per_ui
    if grid.min() < 0 or grid.max() >= length:
        raise ValueError("the synthesised waveform does not cover the window")
    return grid, offsets / per_ui


# ------------------------------------------------------------------------------
# Eyes and margin
# ------------------------------------------------------------------------------

def eyes(samples, levels):
    """Height (V) and width (UI) of the upper and lower eye, from samples [..., phase, bit].

    The opening at a phase is min(v | high level) - max(v | low level). The
    height is the largest opening, and the width is the run of phases about
    it in which the threshold, midway at that best phase, still lies between both.
    """
    phases = np.arange(samples.shape[-2])
    found = []
    for high, low in ((2, 1), (1, 0)):
        top = samples[..., levels == high].min(axis=-1)
        bottom = samples[..., levels == low].max(axis=-1)
        opening = top - bottom
        best = opening.argmax(axis=-1)[..., None]
        height = np.take_along_axis(opening, best, -1)[..., 0]
        threshold = (np.take_along_axis(top, best, -1) + np.take_along_axis(bottom, best, -1)) / 2

        closed = (top <= threshold) | (bottom >= threshold)
        first = np.where(closed & (phases < best), phases, -1).max(axis=-1)
        stop = np.where(closed & (phases > best), phases, len(phases)).min(axis=-1)
        width = np.where(height > 0, (stop - first - 1) / len(phases), 0.0)
        found.append((height, width))
    return found


def score(upper_mv, lower_mv, upper_ui, lower_ui):
    """The smallest margin against the eye limits, each as a ratio to its goal."""
    return np.minimum.reduce([np.asarray(upper_mv) / HEIGHT_GOAL_MV, np.asarray(lower_mv) / HEIGHT_GOAL_MV,
                              np.asarray(upper_ui) / WIDTH_GOAL_UI, np.asarray(lower_ui) / WIDTH_GOAL_UI])


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def choose(pulses, victim_bits, left_bits, right_bits, window, length, candidates=CANDIDATES, duty_shift_ui=0.0):
    """Codes that maximise the worst eye margin over the aggressor skews, and that worst skew.

    A candidate's far end is v = sum over taps of code * (victim + left + right),
    linear in the codes, so each tap's waveforms are sampled once. The tap signs
    are those of the pulses given. The aggressors take the victim's codes and
    share its clock, so its duty error too.
    """
    per_ui = pulses.samples_per_ui
    grid, _ = sample_grid(pulses, window, length)
    levels = levels_of(victim_bits)[np.arange(*window)]

    # samples of each tap
    victim = tap_waveforms(pulses, victim_bits, length, duty_shift_ui=duty_shift_ui)
    base = np.stack([victim[tap][grid] for tap in TAPS])
    left = tap_waveforms(pulses, left_bits, length, source="left", duty_shift_ui=duty_shift_ui)
    right = tap_waveforms(pulses, right_bits, length, source="right", duty_shift_ui=duty_shift_ui)
    skews = list(itertools.product(SKEWS_UI, SKEWS_UI))
    crosstalk = np.stack([np.stack([shifted(left[tap], int(round(left_skew * per_ui)))[grid]
                                    + shifted(right[tap], int(round(right_skew * per_ui)))[grid] for tap in TAPS])
                          for left_skew, right_skew in skews])

    # eyes of every candidate at every skew
    weights = np.asarray(candidates, float)
    found = []
    for start in range(0, len(weights), CHUNK):
        part = weights[start:start + CHUNK]
        samples = np.einsum("ct,tpb->cpb", part, base)[:, None] + np.einsum("ct,stpb->cspb", part, crosstalk)
        (upper, upper_ui), (lower, lower_ui) = eyes(samples, levels)
        found.append(np.stack([upper * 1e3, lower * 1e3, upper_ui, lower_ui]))
    upper_mv, lower_mv, upper_ui, lower_ui = np.concatenate(found, axis=1)

    # The margin is rounded so that the smaller height breaks a tie where the
    # width saturates. lexsort is stable, so the first of equal keys is kept.
    margin = np.round(score(upper_mv, lower_mv, upper_ui, lower_ui), 6)
    smaller = np.minimum(upper_mv, lower_mv)
    worst = np.lexsort((smaller, margin), axis=-1)[:, 0]
    rows = np.arange(len(weights))
    best = int(np.lexsort((-smaller[rows, worst], -margin[rows, worst]))[0])

    at = (best, worst[best])
    return Choice(dict(zip(TAPS, candidates[best])), *skews[worst[best]], float(upper_mv[at]), float(lower_mv[at]),
                  float(upper_ui[at]), float(lower_ui[at]), float(margin[at]))
