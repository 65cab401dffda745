# ------------------------------------------------------------------------------
# budget.py    Eyes of the slice from its block figures
# ------------------------------------------------------------------------------

import itertools
from dataclasses import dataclass, replace

import numpy as np

from channel import LANE_DELAY, UI
from measure.eye import measure_eye
from model import neighbours, taps as tap_search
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

# ------------------------------------------------------------------------------
# Screen of the tap codes
# ------------------------------------------------------------------------------

PRE_CODES       = range(0, 32)
RANGE_ENDS      = (0, 31)
SCREEN_STEP_S   = 12e-12
SCREEN_REACH_UI = 0.6          # phases either side of the full-scale centre
SCREEN_KEEP     = (2, 3)       # candidates judged on the exact distribution, pre held and searched
NEIGHBOUR_KEEP  = 3            # candidates of the choice with the neighbours judged on the exact random-data eye
SCREEN_CHUNK    = 1024
CURSORS         = 240          # cursors of each phase, 60 ns of the 64 ns record
PRECURSORS      = 4
TAIL_BLOCKS     = ((16, 32), (32, 64), (64, 128), (128, 236))
NEWTON_STEPS    = 3


def far_end(blocks, variant="18db", delay=LANE_DELAY):
    """Far-end responses to one code step of each tap, with the driver's own output impedance."""
    return far_end_pulses(blocks.launch, blocks.dt, UI, delay, variant, output=blocks.output)


def choose_codes(pulses, coded, data, window, length, duty_shift_ui, alignments=neighbours.EVERY_ALIGNMENT):
    """Tap codes on the smaller of two scores, and the worst skew of the lane's own neighbours at them.

    One score is that of the eye at TARGET_BER of random data without
    aggressors, the other that of the PRBS7 eye at the worst of the
    neighbours' data alignments and skews. Candidates are taken in the order
    of the random-data screen until that screen falls to the best smaller
    score found. Each candidate's neighbours' eyes are screened on the pairs
    of options found worst so far, the candidates kept are checked on the
    pairs of the options worst alone at their own codes, and the walk is
    taken again while a check adds a pair. The best NEIGHBOUR_KEEP are
    judged on the exact random-data eye, and the neighbours' eyes at the
    codes kept are measured as the lane's are, at the worst pairs of their
    check.
    """
    candidates, random_scores, pre_searched = ranked_codes(pulses)
    screen = neighbours.CodeScreen(pulses, coded["victim"], window, length, duty_shift_ui, alignments=alignments)
    screen.check(candidates[0])
    while True:
        kept = []
        for candidate, random_score in zip(candidates, random_scores):
            bound = kept[-1][0] if len(kept) == NEIGHBOUR_KEEP else None
            if bound is not None and random_score <= bound:
                break
            neighbour_score = screen.score(candidate, bound)
            kept.append((min(float(random_score), neighbour_score), neighbour_score,
                         tuple(int(code) for code in candidate)))
            kept = sorted(kept, key=lambda item: -item[0])[:NEIGHBOUR_KEEP]
        pairs = len(screen.pairs)
        for *_, candidate in kept:
            screen.check(candidate)
        if len(screen.pairs) == pairs:
            break
    checked = [min(screen.check(candidate), neighbour_score) for _, neighbour_score, candidate in kept]

    # random-data eye exact, neighbours' eyes as checked
    found = judged(pulses, [candidate for *_, candidate in kept], duty_shift_ui, pre_searched, checked)
    codes = found.codes
    worst = neighbour_eye(pulses, codes, coded, data, window, length, duty_shift_ui, alignments,
                          screened=screen.combinations(tuple(codes[tap] for tap in TAPS)))
    neighbour_score = float(tap_search.score(*(worst[figure].value for figure in neighbours.FIGURES)))
    held = tap_search.choose(pulses, coded["victim"], coded["left"], coded["right"], window, length,
                             candidates=[tuple(codes[tap] for tap in TAPS)], duty_shift_ui=duty_shift_ui)
    return replace(held, statistical=found, neighbours=worst, neighbour_score=neighbour_score)


# ------------------------------------------------------------------------------
# Deterministic eye on a finite sequence
# ------------------------------------------------------------------------------

def victim_far_end(pulses, codes, bits, length, duty_shift_ui):
    """The victim's far end alone, its time axis and the ideal sampling clock of the model."""
    victim = tap_waveforms(pulses, bits, length, duty_shift_ui=duty_shift_ui)
    far = sum(codes[tap] * victim[tap] for tap in TAPS)
    time = np.arange(length) * pulses.dt
    first_edge = tap_search.nominal_sample(pulses, codes) * pulses.dt
    clock = (np.mod(time - first_edge, UI) < UI / 2).astype(float)
    return far, time, clock, first_edge


def neighbour_eye(pulses, codes, coded, data, window, length, duty_shift_ui, alignments=neighbours.EVERY_ALIGNMENT,
                  skews=tap_search.SKEWS_UI, screened=None):
    """Both PRBS7 eyes at the worst of the neighbours' data alignments and skews, measured as the lane's are.

    The neighbours take the victim's codes and share its clock, so its duty
    error too. Every pair is screened, or with screened, {figure:
    [Combination]}, only those combinations are measured. Returns the worst
    of each figure.
    """
    far, time, clock, first_edge = victim_far_end(pulses, codes, coded["victim"], length, duty_shift_ui)

    def measure(volts):
        return measure_eye(time, volts, time, clock, coded["victim"], data, UI, first_edge - UI / 2, 0, window, 1, 0.5)

    if screened is not None:
        alignments = {getattr(chosen, side) for found in screened.values() for chosen in found
                      for side in neighbours.SIDES}
    crosstalk = {side: neighbours.alignment_waves(pulses, codes, coded["victim"], side, length, duty_shift_ui,
                                                  alignments) for side in neighbours.SIDES}
    if screened is not None:
        return neighbours.measure_worst(time, far, measure, crosstalk, 0.0, pulses.dt, UI, screened)
    return neighbours.worst_eyes(time, far, measure, crosstalk, 0.0, pulses.dt, UI, skews)[0]


def sequence_eye(pulses, codes, coded, data, window, length, skews, duty_shift_ui, aggressors=True):
    """Both eyes of the compared window, measured as the lane's far end is, with an ideal sampling clock.

    coded holds the precoded bits of the victim and both aggressors, skews
    the aggressors' delays in UI. The clock's rising edges sit at each bit's
    nominal instant, so the eye centres are reported against them.
    """
    per_ui = pulses.samples_per_ui
    far, time, clock, first_edge = victim_far_end(pulses, codes, coded["victim"], length, duty_shift_ui)
    if aggressors:
        for side, skew in zip(("left", "right"), skews):
            waves = tap_waveforms(pulses, coded[side], length, int(round(skew * per_ui)), side, duty_shift_ui)
            far = far + sum(codes[tap] * waves[tap] for tap in TAPS)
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


# ------------------------------------------------------------------------------
# Tap codes for random data
# ------------------------------------------------------------------------------

def screen_cursors(pulses):
    """Cursors of each tap's unit pulse at the screen's phases about the full-scale centre.

    Returns the signal pair [tap, phase, 2], the near cursors [tap, phase,
    cursor], the Gram matrix of each tail block [block, phase, tap, tap] and
    the phase step in UI.
    """
    per_ui = pulses.samples_per_ui
    step = int(round(SCREEN_STEP_S / pulses.dt))
    reach = int(round(SCREEN_REACH_UI * per_ui))
    lead = (PRECURSORS + 1) * per_ui
    centre = lead + per_ui + tap_search.nominal_sample(pulses, tap_search.FULL_SCALE)
    record = max(len(pulses.victim[tap]) for tap in TAPS)
    length = max(2 * per_ui + record, centre + reach + CURSORS * per_ui)
    kept = np.arange(-PRECURSORS, CURSORS - PRECURSORS)
    rows = []
    for tap in TAPS:
        # zeros ahead of the launch and past the record, so that every phase has all its cursors
        unit = bit_pulses(pulses.victim, {other: int(other == tap) for other in TAPS}, per_ui, 0.0, length)[0]
        unit = np.concatenate([np.zeros(lead), unit])
        phases = []
        for offset in range(-reach, reach + 1, step):
            values, where = cursors_at(unit, centre + offset, per_ui)
            phases.append(values[np.isin(where, kept)])
        rows.append(np.stack(phases))
    cursors = np.stack(rows)

    signal = cursors[..., (kept == 0) | (kept == 1)]
    near = cursors[..., (kept < TAIL_BLOCKS[0][0]) & (kept != 0) & (kept != 1)]
    grams = []
    for first, stop in TAIL_BLOCKS:
        block = cursors[..., (kept >= first) & (kept < stop)]
        grams.append(np.einsum("tpj,spj->pts", block, block))
    return signal, near, np.stack(grams), step / per_ui


def tail_bound(sizes, counts):
    """Level that the interference and noise exceed with a chance of at most TARGET_BER.

    sizes holds the magnitudes of half-cursors [..., cursor], each standing
    for counts of equal ones. This is the Chernoff bound, the least over t of
    (K(t) + ln(1 / TARGET_BER)) / t with K the log moment generating
    function, found by Newton steps on t from the Gaussian optimum.
    """
    log_ratio = -np.log(TARGET_BER)
    rate = np.sqrt(2 * log_ratio / (sizes ** 2 @ counts + NOISE_V ** 2))
    for step in range(NEWTON_STEPS + 1):
        scaled = rate[..., None] * sizes
        decay = np.exp(-2 * scaled)
        value = (scaled + np.log1p(decay) - np.log(2)) @ counts + (rate * NOISE_V) ** 2 / 2
        if step == NEWTON_STEPS:
            return (value + log_ratio) / rate
        slope = (1 - decay) / (1 + decay)
        first = (sizes * slope) @ counts + rate * NOISE_V ** 2
        second = (sizes ** 2 * (1 - slope ** 2)) @ counts + NOISE_V ** 2
        rate = np.clip(rate - (rate * first - value - log_ratio) / (rate * second), rate / 4, rate * 4)


def screen(cursors, candidates):
    """Estimated height (mV), width (UI) and score of each candidate's eye at TARGET_BER, no aggressors.

    Both level distributions are bounded by the Chernoff bound of the
    interference and noise, without random jitter or duty error. Height and
    width follow the statistical eye's rules: the largest opening, and the
    span about it in which the threshold, midway at that phase, clears both
    levels, with its ends interpolated between phases.
    """
    signal, near_cursors, grams, step_ui = cursors
    blocks = np.array([stop - first for first, stop in TAIL_BLOCKS], float)
    counts = np.concatenate([np.ones(near_cursors.shape[-1]), blocks])
    weights = np.asarray(candidates, float)
    found = []
    for start in range(0, len(weights), SCREEN_CHUNK):
        part = weights[start:start + SCREEN_CHUNK]
        first, second = part @ signal[..., 0], part @ signal[..., 1]
        near = 0.5 * np.abs(np.einsum("nt,tpj->npj", part, near_cursors))
        tail = 0.5 * np.sqrt(np.einsum("nbps,ns->npb", np.einsum("nt,bpts->nbps", part, grams), part) / blocks)
        bound = tail_bound(np.concatenate([near, tail], axis=-1), counts)
        bottom = (first + second) / 2 - bound
        top = np.abs(first - second) / 2 + bound
        opening = bottom - top

        rows = np.arange(len(part))
        best = opening.argmax(axis=1)
        height = opening[rows, best]
        threshold = (bottom[rows, best] + top[rows, best]) / 2
        clearance = np.minimum(bottom - threshold[:, None], threshold[:, None] - top)
        phases = np.arange(opening.shape[1])
        closed = clearance <= 0
        before = np.where(closed & (phases < best[:, None]), phases, -1).max(axis=1)
        after = np.where(closed & (phases > best[:, None]), phases, len(phases)).min(axis=1)

        def reach(shut, open_phase):
            inside = (shut >= 0) & (shut < len(phases))
            shut, open_phase = np.clip(shut, 0, len(phases) - 1), np.clip(open_phase, 0, len(phases) - 1)
            drop = clearance[rows, open_phase] - clearance[rows, shut]
            falling = inside & (drop > 0)
            return np.where(falling, clearance[rows, open_phase] / np.where(falling, drop, 1.0), 0.5)

        span = (after - 1 + reach(after, after - 1)) - (before + 1 - reach(before, before + 1))
        width = np.where(height > 0, span * step_ui, 0.0)
        found.append((height * 1e3, width))
    height_mv, width_ui = (np.concatenate(values) for values in zip(*found))
    return height_mv, width_ui, tap_search.score(height_mv, height_mv, width_ui, width_ui)


@dataclass(frozen=True)
class RandomChoice:
    """Codes of a choice with the statistical eye of random data at them, and that eye's score."""

    codes: dict
    eye: object
    score: float
    pre_searched: bool
    range_end: tuple        # taps whose code is 0 or 31, pre only when it was searched


def random_eye(pulses, codes, duty_shift_ui):
    """Statistical eye at TARGET_BER without aggressors, and its score on the tap search's measure."""
    eye = statistical_eye(pulses, codes, duty_shift_ui=duty_shift_ui, rj_s=RJ_S, noise_v=NOISE_V, ber=TARGET_BER,
                          aggressors=False)
    return eye, float(tap_search.score(eye.eye_upper_mv, eye.eye_lower_mv, eye.eye_upper_ui, eye.eye_lower_ui))


def ranked_codes(pulses):
    """Every candidate of the random-data screen, best first, its screened score, and whether pre was searched.

    Main and post are screened with pre at its top code, because the eye
    scales with the common factor of the codes. When the best of that screen
    has main or post at a range end, the scaling no longer holds, and the
    screen is taken over every pre code as well. The score is rounded so
    that the smaller height breaks a tie.
    """
    cursors = screen_cursors(pulses)

    def ranked(candidates):
        height, _, margin = screen(cursors, candidates)
        order = np.lexsort((-height, -np.round(margin, 6)))
        return candidates[order], margin[order]

    held, scores = ranked(np.array(list(itertools.product((tap_search.PRE_CODE,), tap_search.MAIN_CODES,
                                                          tap_search.POST_CODES))))
    if held[0][1] in RANGE_ENDS or held[0][2] in RANGE_ENDS:
        every, scores = ranked(np.array(list(itertools.product(PRE_CODES, tap_search.MAIN_CODES,
                                                               tap_search.POST_CODES))))
        return every, scores, True
    return held, scores, False


def statistical_codes(pulses, duty_shift_ui):
    """Tap codes for the best eye at TARGET_BER without aggressors, on the tap search's score.

    The screen ranks every candidate on the estimated score, the best few
    are judged on the exact distribution, and the best judged is kept.
    """
    candidates, _, pre_searched = ranked_codes(pulses)
    return judged(pulses, candidates[:SCREEN_KEEP[int(pre_searched)]], duty_shift_ui, pre_searched)


def judged(pulses, finalists, duty_shift_ui, pre_searched, ceilings=None):
    """The finalist with the best exact random-data score, each score capped by its ceiling.

    The score is rounded so that the smaller height breaks a tie, and the
    first of equal keys is kept.
    """
    best = None
    for index, candidate in enumerate(finalists):
        codes = dict(zip(TAPS, (int(code) for code in candidate)))
        eye, found = random_eye(pulses, codes, duty_shift_ui)
        ceiling = np.inf if ceilings is None else ceilings[index]
        key = (round(min(found, ceiling), 6), min(eye.eye_upper_mv, eye.eye_lower_mv))
        if best is None or key > best[0]:
            best = (key, codes, eye, found)

    _, codes, eye, found = best
    ends = tuple(tap for tap in TAPS if codes[tap] in RANGE_ENDS and (tap != "pre" or pre_searched))
    return RandomChoice(codes, eye, found, pre_searched, ends)
