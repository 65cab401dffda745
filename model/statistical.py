# ------------------------------------------------------------------------------
# statistical.py    Duo-binary eye at a bit error ratio
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.ndimage import convolve1d
from scipy.special import erfcinv

from model.superpose import TAP_SLOT, TAPS, step_response
from model.taps import nominal_sample

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

BIN_V          = 0.1e-3       # voltage grid of the distributions
PHASE_STEP_S   = 1e-12
COARSE_ROWS    = 2            # phases between distributions worked out in full
TAIL_SIGMA     = 8.0          # Gaussian kernels are cut here
EXACT_CURSOR_V = 1e-6         # smaller cursors join the noise as their variance
GUARD_BINS     = 64


@dataclass(frozen=True)
class StatisticalEye:
    """Both eyes at one error ratio, in mV and UI, with the scan behind them."""

    ber: float
    rj_s: float
    noise_v: float
    eye_upper_mv: float
    eye_lower_mv: float
    eye_upper_ui: float
    eye_lower_ui: float
    phases_ui: np.ndarray          # about the nominal instant
    opening_upper_mv: np.ndarray   # at each phase, at the error ratio
    opening_lower_mv: np.ndarray
    bathtub_upper: np.ndarray      # error ratio at each phase, at the best phase's threshold
    bathtub_lower: np.ndarray


def q_of(ber):
    """Gaussian tail factor: P(X > q sigma) = ber."""
    return float(np.sqrt(2) * erfcinv(2 * ber))


# ------------------------------------------------------------------------------
# Pulses of one bit
# ------------------------------------------------------------------------------

def bit_pulses(responses, codes, per_ui, duty_shift_ui, length):
    """Combined pulse of one bit whose main tap launches at an even or an odd edge.

    An even edge opens a bit that lasts 1 + duty_shift_ui UI, because the
    next, odd edge is late by duty_shift_ui; an odd edge opens one that lasts
    1 - duty_shift_ui. The pre and post taps launch at the neighbouring edges,
    so their parity is the other one. Sample per_ui is the main launch.
    """
    shift = duty_shift_ui * per_ui
    index = np.arange(length, dtype=float)
    kinds = []
    for parity in (0, 1):
        pulse = np.zeros(length)
        for tap in TAPS:
            step = step_response(np.asarray(responses[tap], float), per_ui, length)
            launch = per_ui * (1 + TAP_SLOT[tap])
            if (parity + TAP_SLOT[tap]) % 2 == 0:
                start, stop = launch, launch + per_ui + shift
            else:
                start, stop = launch + shift, launch + per_ui
            pulse += codes[tap] * (np.interp(index - start, index, step, left=0.0)
                                   - np.interp(index - stop, index, step, left=0.0))
        kinds.append(pulse)
    return kinds


def cursors_at(pulse, sample, per_ui):
    """Samples of a pulse at sample + j UI for every whole j that falls inside it, and those j."""
    first = -(sample // per_ui)
    last = (len(pulse) - 1 - sample) // per_ui
    offsets = np.arange(first, last + 1)
    return pulse[sample + offsets * per_ui], offsets


# ------------------------------------------------------------------------------
# Distributions
# ------------------------------------------------------------------------------

def shifted_mass(pdf, bins):
    """The distribution moved by a real number of bins, split between the two nearest."""
    whole = int(np.floor(bins))
    part = bins - whole
    return (1 - part) * np.roll(pdf, whole) + part * np.roll(pdf, whole + 1)


def interference(cursors, size):
    """Distribution of sum c_j h_j for independent equiprobable c_j = +-1/2, on the grid, centred.

    Each cursor moves half the mass up and half down by |h_j| / 2, split
    between the two nearest bins so that the mean holds. Only the span that
    holds mass so far is worked on.
    """
    pdf = np.zeros(size)
    middle = size // 2
    pdf[middle] = 1.0
    low, high = middle, middle + 1
    for value in cursors:
        half = 0.5 * abs(value) / BIN_V
        whole = int(half)
        part = half - whole
        new_low, new_high = low - whole - 1, high + whole + 1
        if new_low < 0 or new_high > size:
            raise ValueError("the interference outgrows its grid")
        mass = pdf[low:high]
        out = np.zeros(new_high - new_low)
        up = low + whole - new_low
        down = low - whole - 1 - new_low
        out[up:up + len(mass)] += (1 - part) * mass
        out[up + 1:up + 1 + len(mass)] += part * mass
        out[down:down + len(mass)] += part * mass
        out[down + 1:down + 1 + len(mass)] += (1 - part) * mass
        pdf[new_low:new_high] = 0.5 * out
        low, high = new_low, new_high
    return pdf


def gaussian_kernel(sigma_bins):
    reach = max(1, int(np.ceil(TAIL_SIGMA * sigma_bins)))
    offsets = np.arange(-reach, reach + 1)
    kernel = np.exp(-0.5 * (offsets / sigma_bins) ** 2)
    return kernel / kernel.sum()


def lower_quantile(pdf, ber):
    """Bin below which the mass is ber."""
    cumulative = np.cumsum(pdf, axis=-1)
    return np.argmax(cumulative > ber, axis=-1)


def upper_quantile(pdf, ber):
    """Bin above which the mass is ber."""
    tail = np.cumsum(pdf[..., ::-1], axis=-1)
    return pdf.shape[-1] - 1 - np.argmax(tail > ber, axis=-1)


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

def statistical_eye(pulses, codes, skew_left_ui=0.0, skew_right_ui=0.0, duty_shift_ui=0.0, rj_s=1e-12,
                    noise_v=1e-3, ber=1e-12, aggressors=True, modulation="duobinary"):
    """Upper and lower duo-binary eyes at the error ratio ber, for random precoded bits.

    The sample of bit n at phase t is sum over j of c[n-j] P(t + j UI) with
    c = b - 1/2, plus both aggressors, whose bits are independent of the
    victim's, plus Gaussian noise of noise_v rms. Cursors j = 0 and 1 form
    the duo-binary levels, and every other cursor is interference. Random
    jitter of rj_s rms mixes the distributions of neighbouring phases. Bits
    launched at even and odd edges of the half-rate clock differ when
    duty_shift_ui is not zero, and the sampler sees both equally.

    With modulation "nrz" only cursor 0 is signal, and the one NRZ eye is
    returned as both eyes, which gives the reference of the duo-binary penalty.
    """
    if modulation not in ("duobinary", "nrz"):
        raise ValueError(f"unknown modulation {modulation!r}")
    if not 0 < ber < 0.5:
        raise ValueError(f"error ratio {ber} is outside (0, 0.5)")
    if rj_s < 0 or noise_v < 0:
        raise ValueError("jitter and noise must not be negative")
    per_ui = pulses.samples_per_ui
    dt = pulses.dt
    length = per_ui + max(len(pulses.victim[tap]) for tap in TAPS) + per_ui
    sources = [(pulses.victim, 0.0)]
    if aggressors:
        sources += [(pulses.left, skew_left_ui), (pulses.right, skew_right_ui)]
    kinds = [bit_pulses(responses, codes, per_ui, duty_shift_ui, length) for responses, _ in sources]

    centre = per_ui + nominal_sample(pulses, codes)
    # The scan reaches past the UI by the jitter's tail, so that the jitter
    # mixes the neighbouring UIs into the ends of the eye, and is cut back after.
    step = max(1, int(round(PHASE_STEP_S / dt)))
    spare = int(np.ceil(TAIL_SIGMA * rj_s / (step * dt)))
    offsets = np.arange(-(per_ui // 2) - spare * step, per_ui - per_ui // 2 + spare * step, step)
    inside = slice(spare, len(offsets) - spare)
    phases_ui = offsets[inside] / per_ui

    # distributions are worked out on every COARSE_ROWS-th phase and interpolated between
    worked = offsets[::COARSE_ROWS]
    if worked[-1] != offsets[-1]:
        worked = np.append(worked, offsets[-1])

    # cursors of every phase and parity: the signal pair, and interference
    parities = (0, 1) if duty_shift_ui else (0,)
    signal = np.zeros((2, len(worked), 2))
    spread = []
    for parity in parities:
        rows = []
        for row, offset in enumerate(worked):
            found = []
            for source, (kind, (_, skew)) in enumerate(zip(kinds, sources)):
                sample = centre + offset - int(round(skew * per_ui))
                # cursor j belongs to bit n - j, whose main tap launched at parity + j
                even, where = cursors_at(kind[parity], sample, per_ui)
                odd, _ = cursors_at(kind[1 - parity], sample, per_ui)
                values = np.where(where % 2 == 0, even, odd)
                if source == 0:
                    signal[parity, row] = values[where == 0][0], values[where == 1][0]
                    if modulation == "nrz":
                        signal[parity, row, 1] = 0.0
                        values = values[where != 0]
                    else:
                        values = values[(where != 0) & (where != 1)]
                found.append(values)
            rows.append(np.concatenate(found))
        spread.append(rows)

    # Each cursor widens the interference by up to one bin past its half, so
    # the grid takes a bin per cursor beyond the spread. Small codes with many
    # cursors outgrew it otherwise.
    spread_v = 0.5 * max(np.abs(np.stack(rows)).sum(axis=1).max() for rows in spread)
    cursor_count = max(len(values) for rows in spread for values in rows)
    top = (spread_v + np.abs(signal).max() + TAIL_SIGMA * (noise_v + spread_v / 10)
           + (GUARD_BINS + cursor_count) * BIN_V)
    size = 2 * int(np.ceil(top / BIN_V)) + 1

    levels = {name: np.zeros((len(parities), len(worked), size)) for name in ("two", "one", "zero")}
    for parity in parities:
        for row, values in enumerate(spread[parity]):
            exact = values[np.abs(values) >= EXACT_CURSOR_V]
            rest = values[np.abs(values) < EXACT_CURSOR_V]
            pdf = interference(exact[np.argsort(-np.abs(exact))], size)
            sigma = np.sqrt(noise_v ** 2 + 0.25 * np.sum(rest ** 2)) / BIN_V
            if sigma > 1e-3:
                pdf = np.convolve(pdf, gaussian_kernel(sigma), mode="same")
            first, second = signal[parity, row] / BIN_V
            levels["two"][parity, row] = shifted_mass(pdf, 0.5 * (first + second))
            levels["one"][parity, row] = 0.5 * (shifted_mass(pdf, 0.5 * (first - second))
                                                 + shifted_mass(pdf, 0.5 * (second - first)))
            levels["zero"][parity, row] = shifted_mass(pdf, -0.5 * (first + second))

    # both parities equally, every phase, then random jitter across phases
    position = np.interp(offsets, worked, np.arange(len(worked)))
    below_row = np.minimum(position.astype(int), len(worked) - 2) if len(worked) > 1 else np.zeros(len(offsets), int)
    weight = (position - below_row)[:, None]
    mixed = {}
    for name, pdf in levels.items():
        pdf = pdf.mean(axis=0)
        if len(worked) > 1:
            pdf = (1 - weight) * pdf[below_row] + weight * pdf[below_row + 1]
        if rj_s > 0:
            pdf = convolve1d(pdf, gaussian_kernel(rj_s / (step * dt)), axis=0, mode="nearest")
        mixed[name] = pdf[inside]

    eyes = []
    pairs = (("two", "one"), ("one", "zero")) if modulation == "duobinary" else (("two", "zero"),) * 2
    for high, low in pairs:
        bottom = lower_quantile(mixed[high], ber)
        top_of_low = upper_quantile(mixed[low], ber)
        opening = (bottom - top_of_low) * BIN_V
        best = int(np.argmax(opening))
        threshold = (bottom[best] + top_of_low[best]) // 2
        below = np.cumsum(mixed[high], axis=1)[:, threshold - 1] if threshold > 0 else np.zeros(len(phases_ui))
        above = mixed[low][:, threshold + 1:].sum(axis=1)
        bathtub = np.maximum(below, above)
        closed = (bottom <= threshold) | (top_of_low >= threshold)
        index = np.arange(len(phases_ui))
        first = np.where(closed & (index < best), index, -1).max()
        stop = np.where(closed & (index > best), index, len(phases_ui)).min()
        width = (stop - first - 1) * step / per_ui if opening[best] > 0 else 0.0
        eyes.append((max(float(opening[best]), 0.0) * 1e3, float(width), opening * 1e3, bathtub))

    (upper_mv, upper_ui, upper_scan, upper_tub), (lower_mv, lower_ui, lower_scan, lower_tub) = eyes
    return StatisticalEye(ber, rj_s, noise_v, upper_mv, lower_mv, upper_ui, lower_ui, phases_ui, upper_scan,
                          lower_scan, upper_tub, lower_tub)
