# ------------------------------------------------------------------------------
# test_neighbours.py    Known answers of the eyes over neighbour alignments
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure.eye import measure_eye
from model import neighbours
from model.superpose import FarEndPulses, TAPS
from stimulus import words
from tests.patterns import precode, prbs7

DT = 1e-12
UI = 250e-12
PER_UI = 250
DATA = prbs7(381, 0x01)
CODED = precode(DATA)
WINDOW = (254, 381)
FIRST_EDGE = 2 * PER_UI * DT


def duobinary(coded, height=0.1):
    """Far end of an ideal 1 + z^-1 channel with raised-cosine edges, bit n centred at FIRST_EDGE + n UI."""
    levels = np.concatenate([[0], coded[:-1]]) + coded
    symbols = (levels - 1.0) * height
    length = (len(coded) + 6) * PER_UI
    wave = np.zeros(length)
    start = int(round(FIRST_EDGE / DT)) - PER_UI // 2
    for n, value in enumerate(symbols):
        wave[start + n * PER_UI:start + (n + 1) * PER_UI] = value
    window = np.hanning(PER_UI // 2)
    return np.convolve(wave, window / window.sum(), mode="same")


def measure(time, clock):
    def eye(volts):
        return measure_eye(time, volts, time, clock, CODED, DATA, UI, FIRST_EDGE - UI / 2, 0, WINDOW, 1, 0.5)
    return eye


def bench(victim):
    time = np.arange(len(victim)) * DT
    clock = (np.mod(time - FIRST_EDGE, UI) < UI / 2).astype(float)
    return time, measure(time, clock)


# ------------------------------------------------------------------------------
# Alignments
# ------------------------------------------------------------------------------

def seed_at(data_bits, shift):
    """The logic's PRBS7 seed that starts its data shift bits into data_bits: the first seven bits sent, bit k first."""
    return int(sum(int(bit) << k for k, bit in enumerate(data_bits[shift:shift + 7])))


def test_every_alignment_is_each_shift_in_both_polarities_once():
    assert len(set(neighbours.EVERY_ALIGNMENT)) == 2 * neighbours.PRBS_PERIOD
    assert {alignment.shift for alignment in neighbours.EVERY_ALIGNMENT} == set(range(127))


def test_continued_stream_repeats_the_precoded_period():
    stream = neighbours.continued(CODED[:200], 500)
    assert np.array_equal(stream[:200], CODED[:200])
    assert np.array_equal(stream[127:], stream[:-127])
    with pytest.raises(neighbours.NeighbourError):
        neighbours.continued(np.concatenate([CODED[:200], [1 - CODED[200]]]), 500)


def test_a_shifted_stream_is_the_logic_started_at_that_seed_in_one_polarity(tmp_path):
    victim = words.lane_words(0x01, 24, tmp_path / "victim")
    stream = neighbours.continued(victim.coded_bits, len(victim.coded_bits) + 127)
    polarities = set()
    for shift in (1, 8, 42, 119):
        seed = seed_at(victim.data_bits, shift)
        started = np.asarray(words.lane_words(seed, 8, tmp_path / f"seed_{seed:02x}").coded_bits)
        shifted = stream[shift:shift + len(started)]
        assert np.array_equal(started, shifted) or np.array_equal(started, 1 - shifted)
        polarities.add(bool(np.array_equal(started, shifted)))
    assert polarities == {False, True}


def one_tap_pulses(side="left"):
    """A one-UI pulse through a slow finite tail on the main tap of one aggressor, nothing else.

    The pulse is a one-UI rectangle through a finite response, so its step
    response settles to one flat value whatever the launch phase.
    """
    tail = np.exp(-np.arange(2500) / 400)
    pulse = np.convolve(np.ones(PER_UI), tail / tail.sum())
    quiet = {tap: np.zeros(pulse.size) for tap in TAPS}
    crosstalk = quiet | {"main": pulse}
    return FarEndPulses(DT, UI, quiet, crosstalk if side == "left" else quiet, crosstalk if side == "right" else quiet)


@pytest.mark.parametrize("duty_shift_ui", [0.0, 0.04])
def test_alignment_waves_match_each_shifted_stream_once_settled(duty_shift_ui):
    pulses = one_tap_pulses()
    codes = {"pre": 3, "main": 2, "post": 5}
    length = 381 * PER_UI
    waves = neighbours.alignment_waves(pulses, codes, CODED, "left", length, duty_shift_ui)
    stream = neighbours.continued(CODED, 381 + 127)
    settled = slice(20 * PER_UI, length)
    assert len(waves) == 2 * 127
    for shift in (0, 5, 42, 126):
        alone = neighbours.crosstalk_wave(pulses, codes, stream[shift:shift + 381], "left", length, duty_shift_ui)
        found = waves[neighbours.Alignment(shift, False)]
        assert np.allclose(found[settled], alone[settled], atol=1e-9)
        assert np.allclose(waves[neighbours.Alignment(shift, True)], -found)


# ------------------------------------------------------------------------------
# Screen
# ------------------------------------------------------------------------------

def test_screen_gives_known_heights_and_widths():
    """Straight-sided eyes: 100 mV high and 0.5 UI wide above, 60 mV and 0.3 UI below, centred 0.1 UI late."""
    phases = np.arange(-100, 100) / 100
    levels = np.array([2, 1, 1, 0])
    late = np.abs(phases - 0.1)
    traces = np.stack([0.1 - 0.2 * np.abs(phases), 0.2 * np.abs(phases), -0.2 * late, -0.06 + 0.2 * late])
    found = neighbours.screen_eyes(traces, levels, phases)
    assert found["eye_upper_mv"] == pytest.approx(100)
    assert found["eye_lower_mv"] == pytest.approx(60)
    assert found["eye_upper_ui"] == pytest.approx(0.49, abs=0.011)
    assert found["eye_lower_ui"] == pytest.approx(0.29, abs=0.011)


def test_pair_screen_gives_the_screen_of_each_sum():
    """Every pair in single precision against the screen of each summed trace in double."""
    rng = np.random.default_rng(7)
    phases = np.arange(-100, 100) / 100
    levels = np.array([2, 1, 0, 1, 2, 1, 0, 0, 1, 2, 2, 1])
    shape = np.where(levels[:, None] == 1, 0.2 * np.abs(phases), 0.0)
    base = (levels[:, None] - 1) * (0.1 - 0.15 * np.abs(phases)) + shape - 0.03
    left = rng.normal(0, 0.01, (5, levels.size, phases.size))
    right = rng.normal(0, 0.01, (7, levels.size, phases.size))
    screened = neighbours.screen_pairs(base, left, right, levels, phases)
    for row in range(5):
        found = neighbours.screen_eyes(base + left[row] + right, levels, phases)
        for figure in ("eye_upper_mv", "eye_lower_mv"):
            assert np.allclose(screened[figure][row], found[figure], atol=1e-4)
        for figure in ("eye_upper_ui", "eye_lower_ui"):
            assert np.allclose(screened[figure][row], found[figure], atol=0.0101)


def test_screen_reads_a_closed_eye_as_no_width():
    phases = np.arange(-100, 100) / 100
    traces = np.stack([np.full(200, -0.01), np.zeros(200), np.zeros(200), np.full(200, -0.1)])
    found = neighbours.screen_eyes(traces, np.array([2, 1, 1, 0]), phases)
    assert found["eye_upper_mv"] == pytest.approx(-10)
    assert found["eye_upper_ui"] == 0
    assert found["eye_lower_ui"] > 0.9


# ------------------------------------------------------------------------------
# Worst over the neighbours
# ------------------------------------------------------------------------------

def bump(victim, seed_of_bits, scale):
    """A neighbour whose far end is its own duo-binary signal times scale."""
    return scale * duobinary(precode(prbs7(381, seed_of_bits)))[:len(victim)]


@pytest.mark.parametrize("order", [(0x11, 0x3A), (0x3A, 0x11)])
def test_worst_is_the_strongest_neighbour_in_either_order(order):
    victim = duobinary(CODED)
    time, eye = bench(victim)
    strengths = {0x11: 0.05, 0x3A: 0.2}
    crosstalk = {side: {seed: bump(victim, seed, strengths[seed]) for seed in order} for side in neighbours.SIDES}
    worst, count = neighbours.worst_eyes(time, victim, eye, crosstalk, 0.0, DT, UI)
    assert count == (2 * len(neighbours.SKEWS_UI)) ** 2
    lower = worst["eye_lower_mv"]
    assert (lower.combination.left, lower.combination.right) == (0x3A, 0x3A)
    alone = eye(victim)
    assert lower.value < alone.eye_lower_mv - 10
    for figure, found in worst.items():
        assert found.value == pytest.approx(getattr(found.eye, figure))


def test_quiet_neighbours_leave_the_eyes_alone():
    victim = duobinary(CODED)
    time, eye = bench(victim)
    crosstalk = {side: {0x11: np.zeros(len(victim))} for side in neighbours.SIDES}
    worst, _ = neighbours.worst_eyes(time, victim, eye, crosstalk, 0.0, DT, UI)
    alone = eye(victim)
    assert worst["eye_upper_mv"].value == pytest.approx(alone.eye_upper_mv)
    assert worst["eye_lower_ui"].value == pytest.approx(alone.eye_lower_ui)


def test_a_side_without_neighbours_fails():
    victim = duobinary(CODED)
    time, eye = bench(victim)
    with pytest.raises(neighbours.NeighbourError):
        neighbours.worst_eyes(time, victim, eye, {"left": {0x11: np.zeros(10)}, "right": {}}, 0.0, DT, UI)


def test_truncated_crosstalk_reads_as_zero_past_its_end():
    wave = np.arange(5.0)
    assert list(neighbours.at_grid(wave, np.array([-1e-12, 0.0, 2.5e-12, 9e-12]), 0.0, DT)) == [0, 0, 2.5, 0]


def test_crosstalk_wave_weighs_each_tap_by_its_code():
    pulse = np.zeros(2000)
    pulse[:PER_UI] = 1.0
    quiet = {tap: np.zeros(2000) for tap in TAPS}
    pulses = FarEndPulses(DT, UI, quiet, quiet | {"main": pulse}, quiet)
    bits = np.array([1, 0, 0, 0])
    wave = neighbours.crosstalk_wave(pulses, {"pre": 3, "main": 2, "post": 5}, bits, "left", 1000)
    assert wave[10] == pytest.approx(2 * 0.5)
    assert wave[PER_UI + 10] == pytest.approx(2 * -0.5)
    assert np.all(neighbours.crosstalk_wave(pulses, {"pre": 3, "main": 2, "post": 5}, bits, "right", 1000) == 0)


def test_whole_ui_skews_cover_one_ui_once():
    skews = np.array(neighbours.WHOLE_UI_SKEWS)
    assert len(set(skews)) == 8
    assert skews.max() - skews.min() == pytest.approx(0.875)
    victim = duobinary(CODED)
    time, eye = bench(victim)
    crosstalk = {side: {0x11: bump(victim, 0x11, 0.1)} for side in neighbours.SIDES}
    narrow, narrow_count = neighbours.worst_eyes(time, victim, eye, crosstalk, 0.0, DT, UI)
    wide, wide_count = neighbours.worst_eyes(time, victim, eye, crosstalk, 0.0, DT, UI, neighbours.WHOLE_UI_SKEWS)
    assert (narrow_count, wide_count) == (25, 64)
    assert all(wide[figure].value <= narrow[figure].value + 1e-9 for figure in neighbours.FIGURES)


# ------------------------------------------------------------------------------
# Screen of tap codes
# ------------------------------------------------------------------------------

FEW = tuple(neighbours.Alignment(shift, inverted) for shift in (3, 40, 90) for inverted in (False, True))


def code_screen():
    pulses = one_tap_pulses()
    pulses = FarEndPulses(DT, UI, {tap: 4 * pulses.left["main"] for tap in TAPS} | {"pre": -pulses.left["main"]},
                          pulses.left, pulses.left)
    return neighbours.CodeScreen(pulses, CODED, WINDOW, 400 * PER_UI, 0.0, alignments=FEW)


def test_code_screen_reads_its_checks_on_the_pairs_kept():
    screen = code_screen()
    assert screen.crosstalk["left"].shape[1] == len(FEW) * len(neighbours.SKEWS_UI)
    first, other = (20, 25, 10), (12, 30, 4)
    screen.check(first)
    kept = len(screen.pairs)
    assert 0 < kept <= 4 * neighbours.CHOICE_KEEP
    assert screen.score(first) == pytest.approx(screen.check(first), rel=1e-6)
    screen.check(other)
    assert len(screen.pairs) >= kept
    for codes in (first, other):
        assert screen.score(codes) <= screen.check(codes) + 1e-6 * abs(screen.check(codes))


def test_code_screen_without_alignments_fails():
    pulses = one_tap_pulses()
    with pytest.raises(neighbours.NeighbourError):
        neighbours.CodeScreen(pulses, CODED, WINDOW, 381 * PER_UI, 0.0, alignments=())
