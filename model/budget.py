# ------------------------------------------------------------------------------
# budget.py    Eyes of the slice from its block figures
# ------------------------------------------------------------------------------

import itertools

import numpy as np

from channel import LANE_DELAY, UI
from measure.eye import measure_eye
from model import taps as tap_search
from model.far_end import far_end_pulses
from model.statistical import bit_pulses, cursors_at, q_of, statistical_eye
from model.superpose import TAPS, FarEndPulses, tap_waveforms

# ------------------------------------------------------------------------------
# Assumptions of the estimates
# ------------------------------------------------------------------------------

RJ_S          = 1e-12
NOISE_V       = 1e-3
TARGET_BER    = 1e-12
IDEAL_SWING   = 0.1            # V, peak swing of the ideal pulses of the penalty check
IDEAL_EDGE_S  = 20e-12
SCREEN_STEP_S = 10e-12         # phase step of the screen of the estimate's codes
SCREEN_KEEP   = 4
CURSORS       = 240            # cursors of each phase that the screen keeps, 60 ns of the 64 ns record
PRECURSORS    = 4


def far_end(blocks, variant="18db", delay=LANE_DELAY):
    """Far-end responses to one code step of each tap, with the driver's own output impedance."""
    return far_end_pulses(blocks.launch, blocks.dt, UI, delay, variant, output=blocks.output)


def choose_codes(pulses, coded, window, length, duty_shift_ui):
    """The tap codes and worst aggressor skew on the lane's own bits."""
    return tap_search.choose(pulses, coded["victim"], coded["left"], coded["right"], window, length,
                             duty_shift_ui=duty_shift_ui)


# ------------------------------------------------------------------------------
# Deterministic eye on a finite sequence
# ------------------------------------------------------------------------------

def sequence_eye(pulses, codes, coded, data, window, length, skews, duty_shift_ui, aggressors=True):
    """Both eyes of the compared window, measured as the lane's far end is, with an ideal sampling clock.

    coded holds the precoded bits of the victim and both aggressors, skews
    the aggressors' delays in UI. The clock's rising edges sit at each bit's
    nominal instant, so the eye centres are reported against them.
    """
    per_ui = pulses.samples_per_ui
    victim = tap_waveforms(pulses, coded["victim"], length, duty_shift_ui=duty_shift_ui)
    far = sum(codes[tap] * victim[tap] for tap in TAPS)
    if aggressors:
        for side, skew in zip(("left", "right"), skews):
            waves = tap_waveforms(pulses, coded[side], length, int(round(skew * per_ui)), side, duty_shift_ui)
            far = far + sum(codes[tap] * waves[tap] for tap in TAPS)
    time = np.arange(length) * pulses.dt
    first_edge = tap_search.nominal_sample(pulses, codes) * pulses.dt
    clock = (np.mod(time - first_edge, UI) < UI / 2).astype(float)
    return measure_eye(time, far, time, clock, coded["victim"], data, UI, first_edge - UI / 2, 0, window, 1, 0.5)


# ------------------------------------------------------------------------------
# Duo-binary penalty against NRZ
# ------------------------------------------------------------------------------

def ideal_pulses(heights, edge_s=IDEAL_EDGE_S, dt=1e-12):
    """One-UI pulses with linear edges, one per cursor height, on the main tap, no channel."""
    per_ui = int(round(UI / dt))
    edge = max(1, int(round(edge_s / dt)))
    size = (len(heights) + 4) * per_ui
    main = np.zeros(size)
    for index, height in enumerate(heights):
        rise = np.clip((np.arange(size) - index * per_ui + edge / 2) / edge, 0, 1)
        fall = np.clip((np.arange(size) - (index + 1) * per_ui + edge / 2) / edge, 0, 1)
        main += height * (rise - fall)
    quiet = {tap: np.zeros(size) for tap in TAPS}
    return FarEndPulses(dt, UI, quiet | {"main": main}, quiet, quiet)


def penalty_db():
    """Duo-binary's eye-height penalty against NRZ at equal peak swing, on ideal pulses without noise.

    The NRZ pulse is one cursor of the full swing, the duo-binary pulse two
    equal cursors of half of it, so both reach the same peak.
    """
    codes = {"pre": 0, "main": 1, "post": 0}
    nrz = statistical_eye(ideal_pulses([IDEAL_SWING]), codes, rj_s=0.0, noise_v=0.0, aggressors=False,
                          modulation="nrz")
    duobinary = statistical_eye(ideal_pulses([IDEAL_SWING / 2, IDEAL_SWING / 2]), codes, rj_s=0.0, noise_v=0.0,
                                aggressors=False)
    smaller = min(duobinary.eye_upper_mv, duobinary.eye_lower_mv)
    if smaller <= 0 or nrz.eye_upper_mv <= 0:
        raise ValueError("an ideal eye is closed")
    return 20 * np.log10(nrz.eye_upper_mv / smaller)


# ------------------------------------------------------------------------------
# Estimates at the error ratio
# ------------------------------------------------------------------------------

def estimate(pulses, codes, skews, duty_shift_ui, aggressors=True):
    """Statistical eyes at TARGET_BER with RJ_S of random jitter and NOISE_V of noise."""
    return statistical_eye(pulses, codes, skews[0], skews[1], duty_shift_ui, RJ_S, NOISE_V, TARGET_BER, aggressors)


def crosstalk_loss_pct(alone, both):
    """Loss of the smaller eye height at the error ratio from both aggressors, against none.

    An eye already closed without aggressors has nothing left to lose, and reads 100 %.
    """
    quiet = min(alone.eye_upper_mv, alone.eye_lower_mv)
    if quiet <= 0:
        return 100.0
    return (quiet - min(both.eye_upper_mv, both.eye_lower_mv)) / quiet * 100


def statistical_codes(pulses, duty_shift_ui):
    """Main and post codes for the best eye at TARGET_BER without aggressors, pre at its top code.

    Every pair is screened on min(h0, h1) - 2 Q sigma, with the interference
    taken as Gaussian, over phases within one UI of the full-scale centre.
    The best few are then judged on the exact distribution, by the same
    margin as the tap search.
    """
    per_ui = pulses.samples_per_ui
    length = per_ui + max(len(pulses.victim[tap]) for tap in TAPS) + per_ui
    centre = per_ui + tap_search.nominal_sample(pulses, tap_search.FULL_SCALE)
    step = int(round(SCREEN_STEP_S / pulses.dt))
    kept = np.arange(-PRECURSORS, CURSORS - PRECURSORS)
    rows = []
    for tap in TAPS:
        unit = bit_pulses(pulses.victim, {other: int(other == tap) for other in TAPS}, per_ui, 0.0, length)[0]
        phases = []
        for offset in range(-per_ui, per_ui + 1, step):
            values, where = cursors_at(unit, centre + offset, per_ui)
            if where[0] > kept[0] or where[-1] < kept[-1]:
                raise ValueError("the pulse record is too short for the screen's cursors")
            phases.append(values[np.isin(where, kept)])
        rows.append(np.stack(phases))
    cursors = np.stack(rows)
    signal = slice(PRECURSORS, PRECURSORS + 2)

    candidates = np.array([(tap_search.PRE_CODE, main, post) for main, post in
                           itertools.product(tap_search.MAIN_CODES, tap_search.POST_CODES)], float)
    combined = np.einsum("ct,tpj->cpj", candidates, cursors)
    pair = combined[..., signal].min(axis=-1)
    rest = np.sum(combined ** 2, axis=-1) - np.sum(combined[..., signal] ** 2, axis=-1)
    screened = (pair - 2 * q_of(TARGET_BER) * np.sqrt(0.25 * rest + NOISE_V ** 2)).max(axis=-1)

    best = None
    for index in np.argsort(-screened)[:SCREEN_KEEP]:
        codes = {tap: int(value) for tap, value in zip(TAPS, candidates[index])}
        eye = statistical_eye(pulses, codes, duty_shift_ui=duty_shift_ui, rj_s=RJ_S, noise_v=NOISE_V,
                              ber=TARGET_BER, aggressors=False)
        margin = float(tap_search.score(eye.eye_upper_mv, eye.eye_lower_mv, eye.eye_upper_ui, eye.eye_lower_ui))
        key = (round(margin, 6), min(eye.eye_upper_mv, eye.eye_lower_mv))
        if best is None or key > best[0]:
            best = (key, codes, eye)
    return best[1], best[2]
