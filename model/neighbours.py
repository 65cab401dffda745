# ------------------------------------------------------------------------------
# neighbours.py    Eyes over the neighbours' data alignments and skews
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from model import taps as tap_search
from model.superpose import TAPS, tap_waveforms
from model.taps import FULL_SCALE, SKEWS_UI, levels_of

# ------------------------------------------------------------------------------
# Alignments and search
# ------------------------------------------------------------------------------

PRBS_PERIOD    = 127

# Skews over a whole UI, for neighbours on another clock phase than the
# victim's. A skew of -0.5 UI is +0.5 UI on data one bit earlier.
WHOLE_UI_SKEWS = tuple(step * 0.125 for step in range(-3, 5))

SIDES          = ("left", "right")
SCREEN_STEPS   = 100           # phases a UI of the screen, over -1 to +1 UI
CHOICE_STEPS   = 50            # the same for the tap choice's screen
CHOICE_KEEP    = 8             # pairs of each figure the choice's screen keeps from a check
PREFILTER      = 40            # options a side and figure, worst alone, that the choice's screen pairs
SEARCH_UI      = 0.5           # best phases stay this close to the edge
PAIR_BLOCK     = 20            # phases a block of the pair screen's bit pruning
EXACT_KEEP     = 3             # screened combinations measured exactly, per figure
FIGURES        = ("eye_upper_mv", "eye_lower_mv", "eye_upper_ui", "eye_lower_ui")
EYES           = ((2, 1), (1, 0))  # levels above and below the upper eye, then the lower


class NeighbourError(ValueError):
    pass


@dataclass(frozen=True, order=True)
class Alignment:
    """A neighbour's precoded data against the victim's: shift bits ahead, and inverted or not."""

    shift: int
    inverted: bool


# Every alignment of the neighbours' data. The precoded PRBS7 repeats every
# 127 bits, and a precoder started from its other state sends the inverse,
# so each is a shift of 0 to 126 bits of the victim's sequence, as sent or
# inverted.
EVERY_ALIGNMENT = tuple(Alignment(shift, inverted) for inverted in (False, True) for shift in range(PRBS_PERIOD))


@dataclass(frozen=True)
class Combination:
    left: object
    left_skew_ui: float
    right: object
    right_skew_ui: float


@dataclass(frozen=True)
class Worst:
    """The smallest value of one eye figure over every combination, and where it lies."""

    figure: str
    value: float
    combination: Combination
    eye: object


# ------------------------------------------------------------------------------
# Neighbours' data
# ------------------------------------------------------------------------------

def continued(coded, count):
    """The victim's precoded bits continued to count bits.

    PRBS7 holds 64 ones in every 127 bits, an even count, so the precoded
    bit b[n] = d[n] xor b[n-1] repeats b[n-127].
    """
    bits = np.asarray(coded, int)
    if bits.size <= PRBS_PERIOD or np.any(bits[PRBS_PERIOD:] != bits[:-PRBS_PERIOD]):
        raise NeighbourError("the bits are no precoded PRBS7: they do not repeat every 127 bits")
    stream = np.empty(max(count, bits.size), int)
    stream[:bits.size] = bits
    for index in range(bits.size, count):
        stream[index] = stream[index - PRBS_PERIOD]
    return stream[:count]


def alignment_streams(pulses, coded, side, length, duty_shift_ui=0.0):
    """Each tap's victim far end at one code step from one neighbour sending one long stream, by launch parity.

    The cable is linear, so one stream serves every alignment: the victim's
    precoded bits continued for another period, whose far end at a shift of
    s bits is read s UI on (`placement`). Before its bit 0, each neighbour
    has then sent the bits that precede it in that stream. A duty error
    rides the launch edges by the parity of the neighbour's own bits, so an
    odd shift is then read from the stream started one bit on. Returns
    {parity: {tap: wave}}, each wave over length plus a period less one bit.
    """
    per_ui = pulses.samples_per_ui
    count = len(coded) + PRBS_PERIOD - 1
    stream = continued(coded, count + 1)
    longer = length + (PRBS_PERIOD - 1) * per_ui
    parities = (0, 1) if duty_shift_ui else (0,)
    return {parity: tap_waveforms(pulses, stream[parity:parity + count], longer, 0, side, duty_shift_ui)
            for parity in parities}


def placement(alignment, streams, per_ui):
    """The stream an alignment is read from, its first sample there, and its sign.

    Symbols are +-1/2 about the middle level, so the inverse data give the
    negative waveform.
    """
    parity = alignment.shift % len(streams)
    return streams[parity], (alignment.shift - parity) * per_ui, -1.0 if alignment.inverted else 1.0


def alignment_waves(pulses, codes, coded, side, length, duty_shift_ui=0.0, alignments=EVERY_ALIGNMENT):
    """Victim far end from one neighbour at each alignment, skew 0, sample 0 at the victim's launch of bit 0."""
    streams = alignment_streams(pulses, coded, side, length, duty_shift_ui)
    combined = {parity: {"far": sum(codes[tap] * waves[tap] for tap in TAPS)} for parity, waves in streams.items()}
    waves = {}
    for alignment in alignments:
        stream, first, sign = placement(alignment, combined, pulses.samples_per_ui)
        wave = stream["far"][first:first + length]
        waves[alignment] = -wave if sign < 0 else wave
    return waves


def crosstalk_wave(pulses, codes, bits, side, length, duty_shift_ui=0.0):
    """Victim far end from one neighbour at skew 0, sample 0 at the victim's launch of bit 0."""
    waves = tap_waveforms(pulses, bits, length, 0, side, duty_shift_ui)
    return sum(codes[tap] * waves[tap] for tap in TAPS)


# ------------------------------------------------------------------------------
# Screen on a phase grid
# ------------------------------------------------------------------------------

def phase_grid(steps):
    """Phases of a screen in UI, over -1 to +1 UI."""
    return np.arange(-steps, steps) / steps


def eye_figures(tops, bottoms, phases):
    """Heights (V) and widths (UI) of both eyes from their bounding levels [..., phase].

    tops and bottoms hold, for the upper eye then the lower, the lowest
    sample of the level above the eye and the highest of the level below.
    Each eye is taken at its best phase within SEARCH_UI of the edge, with
    its threshold midway there, and its width is the run of grid phases
    about that phase in which the threshold clears both levels.
    """
    search = np.abs(phases) <= SEARCH_UI
    step = phases[1] - phases[0]
    index = np.arange(phases.size)
    found = []
    for top, bottom in zip(tops, bottoms):
        opening = np.where(search, top - bottom, -np.inf)
        best = opening.argmax(axis=-1)[..., None]
        height = np.take_along_axis(opening, best, -1)[..., 0]
        threshold = (np.take_along_axis(top, best, -1) + np.take_along_axis(bottom, best, -1)) / 2
        closed = (top <= threshold) | (bottom >= threshold)
        first = np.where(closed & (index < best), index, -1).max(axis=-1)
        stop = np.where(closed & (index > best), index, phases.size).min(axis=-1)
        width = np.where(height > 0, (stop - first - 1) * step, 0.0)
        found.append((height, width))
    (upper, upper_ui), (lower, lower_ui) = found
    return {"eye_upper_mv": upper * 1e3, "eye_lower_mv": lower * 1e3, "eye_upper_ui": upper_ui,
            "eye_lower_ui": lower_ui}


def screen_eyes(traces, levels, phases):
    """Heights (V) and widths (UI) of both eyes from traces [..., bit, phase]."""
    tops = [traces[..., levels == high, :].min(axis=-2) for high, _ in EYES]
    bottoms = [traces[..., levels == low, :].max(axis=-2) for _, low in EYES]
    return eye_figures(tops, bottoms, phases)


def screen_pairs(base, left, right, levels, phases):
    """Screened eyes of every pair of a left and a right option, {figure: [left, right]}.

    base is the victim [bit, phase] and left and right the options'
    crosstalk [option, bit, phase]. With one left option added, a bit can
    hold the lowest sample of a level at a phase only if, pushed down by the
    right options' lowest crosstalk there, it falls at or below the lowest
    of the level's bits pushed up by their highest, and the mirror holds for
    the highest sample. Over each block of PAIR_BLOCK phases only such bits
    are summed with every right option, in single precision, so each bound
    is the one over all bits.
    """
    low, high = right.min(axis=0), right.max(axis=0)
    groups = {level: np.flatnonzero(levels == level) for level in (0, 1, 2)}
    blocks = [slice(start, min(start + PAIR_BLOCK, phases.size)) for start in range(0, phases.size, PAIR_BLOCK)]
    by_block = [np.ascontiguousarray(np.swapaxes(right[:, :, block], 0, 1), dtype=np.float32) for block in blocks]

    def bound(victim, bits, lowest):
        own = victim[bits]
        if lowest:
            useful = own + low[bits] <= (own + high[bits]).min(axis=0)
        else:
            useful = own + high[bits] >= (own + low[bits]).max(axis=0)
        extreme = np.empty((len(right), phases.size), np.float32)
        for block, slabs in zip(blocks, by_block):
            chosen = bits[useful[:, block].any(axis=1)]
            summed = slabs[chosen]
            summed += victim[chosen, block][:, None, :]
            (np.minimum if lowest else np.maximum).reduce(summed, axis=0, out=extreme[:, block])
        return extreme

    screened = {figure: np.empty((len(left), len(right))) for figure in FIGURES}
    for row, option in enumerate(left):
        victim = base + option
        found = eye_figures([bound(victim, groups[high], True) for high, _ in EYES],
                            [bound(victim, groups[low], False) for _, low in EYES], phases)
        for figure in FIGURES:
            screened[figure][row] = found[figure]
    return screened


def at_grid(wave, times, start, dt):
    """Values of a uniformly sampled wave at the given times, zero outside it."""
    return np.interp(times, start + np.arange(len(wave)) * dt, wave, left=0.0, right=0.0)


# ------------------------------------------------------------------------------
# Worst over the neighbours
# ------------------------------------------------------------------------------

def worst_eyes(time, victim, measure, crosstalk, start, dt, ui, skews=SKEWS_UI):
    """The smallest of each eye figure over every pair of neighbour options.

    victim is the victim's far end alone on the axis time, and measure(volts)
    returns the project's eye measurement of a waveform on that axis.
    crosstalk[side][alignment] is the victim far end from that neighbour at
    skew 0, sampled every dt from start. An option is an alignment and one
    of skews on each side. Every pair is screened on a phase grid, and the
    EXACT_KEEP worst of each figure are measured exactly.
    """
    alone = measure(victim)
    edges, levels = alone.edge_times, alone.levels
    phases = phase_grid(SCREEN_STEPS)
    times = edges[:, None] + phases[None, :] * ui
    base = np.interp(times, time, victim)

    options = {side: [(key, skew) for key in crosstalk[side] for skew in skews] for side in SIDES}
    if not options["left"] or not options["right"]:
        raise NeighbourError("a side has no neighbour data")
    traces = {side: np.stack([at_grid(crosstalk[side][key], times - skew * ui, start, dt)
                              for key, skew in options[side]]) for side in SIDES}
    screened = screen_pairs(base, traces["left"], traces["right"], levels, phases)

    def combination(row, column):
        (left, left_skew), (right, right_skew) = options["left"][row], options["right"][column]
        return Combination(left, left_skew, right, right_skew)

    candidates = {figure: [combination(*pair) for pair in worst_pairs(screened[figure], EXACT_KEEP)]
                  for figure in FIGURES}
    count = len(options["left"]) * len(options["right"])
    return measure_worst(time, victim, measure, crosstalk, start, dt, ui, candidates), count


def worst_pairs(screened, keep):
    """The (left, right) indices of the keep smallest screened values, smallest first."""
    order = np.argsort(screened, axis=None, kind="stable")[:keep]
    return [tuple(int(index) for index in np.unravel_index(flat, screened.shape)) for flat in order]


def measure_worst(time, victim, measure, crosstalk, start, dt, ui, candidates):
    """The smallest of each eye figure over its candidates {figure: [Combination]}, each measured exactly."""
    def volts(chosen):
        return (victim + at_grid(crosstalk["left"][chosen.left], time - chosen.left_skew_ui * ui, start, dt)
                + at_grid(crosstalk["right"][chosen.right], time - chosen.right_skew_ui * ui, start, dt))

    measured = {}
    worst = {}
    for figure in FIGURES:
        for chosen in candidates[figure]:
            if chosen not in measured:
                measured[chosen] = measure(volts(chosen))
            value = getattr(measured[chosen], figure)
            if figure not in worst or value < worst[figure].value:
                worst[figure] = Worst(figure, float(value), chosen, measured[chosen])
    return worst


# ------------------------------------------------------------------------------
# Screen of tap codes
# ------------------------------------------------------------------------------

class CodeScreen:
    """Worst screened eyes over the neighbours' alignments and skews, for any tap codes, on the model's far end.

    The far end is linear in the codes, and the neighbours take the victim's
    codes, so each tap's samples are taken once, about the full-scale centre
    on CHOICE_STEPS phases a UI. `check` screens the pairs of the options
    that are worst alone at one code vector and keeps the worst pairs.
    `score` screens only the pairs kept so far: for codes not checked it
    can read high, and for codes checked it reads no higher than the check.
    """

    def __init__(self, pulses, victim_bits, window, length, duty_shift_ui, skews=SKEWS_UI,
                 alignments=EVERY_ALIGNMENT):
        if not alignments:
            raise NeighbourError("no neighbour alignment to screen the codes with")
        per_ui = pulses.samples_per_ui
        offsets = np.round(phase_grid(CHOICE_STEPS) * per_ui).astype(int)
        self.phases = offsets / per_ui
        grid = (tap_search.nominal_sample(pulses, FULL_SCALE) + np.arange(*window)[:, None] * per_ui
                + offsets[None, :])
        shifts = [int(round(skew * per_ui)) for skew in skews]
        if grid.min() - max(shifts) < 0 or grid.max() - min(shifts) >= length:
            raise NeighbourError("the synthesised waveform does not cover the window at every skew")
        self.levels = levels_of(victim_bits)[np.arange(*window)]

        victim = tap_waveforms(pulses, victim_bits, length, duty_shift_ui=duty_shift_ui)
        self.victim = np.stack([victim[tap][grid] for tap in TAPS])
        self.options = [(alignment, skew) for alignment in alignments for skew in skews]
        self.crosstalk = {}
        for side in SIDES:
            streams = alignment_streams(pulses, victim_bits, side, length, duty_shift_ui)
            options = []
            for alignment in alignments:
                stream, first, sign = placement(alignment, streams, per_ui)
                options += [sign * np.stack([stream[tap][grid + first - shift] for tap in TAPS]) for shift in shifts]
            self.crosstalk[side] = np.stack(options, axis=1).astype(np.float32)
        self.pairs = []
        self.hard = []
        self.traces = {}
        self.checked = {}
        self.worst = {}

    def check(self, codes):
        """The score of the worst screened eyes over the pairs of options that are worst alone.

        Each side's options are screened with the victim alone, the union of
        the PREFILTER worst of each figure on each side is screened in pairs,
        and the CHOICE_KEEP worst pairs of each figure are kept.
        """
        key = tuple(int(code) for code in codes)
        if key not in self.checked:
            victim, left, right = self._weighted(codes)
            chosen = {}
            for side, options in (("left", left), ("right", right)):
                alone = screen_eyes(victim + options, self.levels, self.phases)
                worst = [np.argsort(alone[figure], kind="stable")[:PREFILTER] for figure in FIGURES]
                chosen[side] = np.unique(np.concatenate(worst))
            screened = screen_pairs(victim, left[chosen["left"]], right[chosen["right"]], self.levels, self.phases)
            self.hard = []
            self.worst[key] = {}
            for figure in FIGURES:
                self.worst[key][figure] = []
                for rank, (row, column) in enumerate(worst_pairs(screened[figure], CHOICE_KEEP)):
                    pair = (int(chosen["left"][row]), int(chosen["right"][column]))
                    if rank == 0 and pair not in self.hard:
                        self.hard.append(pair)
                    if pair not in self.pairs:
                        self.pairs.append(pair)
                    if rank < EXACT_KEEP:
                        (left, left_skew), (right, right_skew) = self.options[pair[0]], self.options[pair[1]]
                        self.worst[key][figure].append(Combination(left, left_skew, right, right_skew))
            self.traces = {"hard": self._pair_traces(self.hard), "kept": self._pair_traces(self.pairs)}
            self.checked[key] = float(tap_search.score(*(screened[figure].min() for figure in FIGURES)))
        return self.checked[key]

    def combinations(self, codes):
        """The EXACT_KEEP worst combinations of each figure that the check of these codes found."""
        self.check(codes)
        return self.worst[tuple(int(code) for code in codes)]

    def score(self, codes, bound=None):
        """The score of the worst screened eyes over the pairs kept so far.

        With a bound, the pairs worst at the last codes checked are tried
        first, and their score is returned when it is no more than the bound:
        the score over every kept pair can only be lower.
        """
        if not self.pairs:
            return self.check(codes)
        names = ("hard", "kept") if bound is not None else ("kept",)
        for name in names:
            traces = self.traces[name]
            found = screen_eyes(codes[0] * traces[0] + codes[1] * traces[1] + codes[2] * traces[2], self.levels,
                                self.phases)
            found = float(tap_search.score(*(found[figure].min() for figure in FIGURES)))
            if bound is not None and found <= bound:
                break
        return found

    def _pair_traces(self, pairs):
        rows, columns = (np.array(side) for side in zip(*pairs))
        return np.ascontiguousarray(self.victim[:, None] + self.crosstalk["left"][:, rows]
                                    + self.crosstalk["right"][:, columns])

    def _weighted(self, codes):
        weights = np.asarray(codes, np.float32)
        return (np.tensordot(np.asarray(codes, float), self.victim, 1),
                np.tensordot(weights, self.crosstalk["left"], 1), np.tensordot(weights, self.crosstalk["right"], 1))
