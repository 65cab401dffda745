# ------------------------------------------------------------------------------
# test_model.py    Known answers of the lane model
# ------------------------------------------------------------------------------

import itertools

import numpy as np
import pytest

from measure.eye import measure_eye
from model import taps
from model.far_end import far_end_pulses
from model.superpose import TAPS, FarEndPulses, combine, shifted, tap_waveforms
from tests.patterns import precode, prbs7

DT = 1e-12
UI = 250e-12
PER_UI = 250
LENGTH = 400 * PER_UI
RECORD = 3000

# main pulse through the 18 dB cable, h-1 to h4 per code step
CABLE_CURSORS = np.array([0.25, 6.90, 4.31, 2.18, 1.35, 0.95]) * 1e-3


def cursors(values, start_ui=0, record=RECORD):
    """A pulse made of flat one-UI steps, the first starting start_ui after time zero."""
    wave = np.zeros(record)
    for index, value in enumerate(values):
        begin = (start_ui + index) * PER_UI
        wave[begin:begin + PER_UI] = value
    return wave


def smooth(wave):
    """The pulse through a one-UI Hann window, so that heights and widths depend on phase."""
    window = np.hanning(PER_UI)
    return np.convolve(wave, window / window.sum())[:len(wave)]


def quiet():
    return {tap: np.zeros(RECORD) for tap in TAPS}


def cable(pre_sign=1, shape=lambda wave: wave):
    """The same pulse per code step on every tap, pre and main adding and post subtracting."""
    pulse = shape(cursors(CABLE_CURSORS))
    return {"pre": pre_sign * pulse, "main": pulse, "post": -pulse}


def crosstalk(scale, delay_ui):
    """Far-end crosstalk of one aggressor, a doublet like the derivative of the cable pulse."""
    pulse = smooth(cursors(CABLE_CURSORS, start_ui=delay_ui))
    doublet = scale * (pulse - shifted(pulse, PER_UI))
    return {"pre": doublet, "main": doublet, "post": -doublet}


DATA = prbs7(381, 0x01)
CODED = precode(DATA)
LEFT = precode(prbs7(381, 0x2B))
RIGHT = precode(prbs7(381, 0x37))
WINDOW = (254, 381)


def eye_of(wave, first_edge):
    time = np.arange(len(wave)) * DT
    clock = (np.mod(time - first_edge, UI) < UI / 2).astype(float)
    return measure_eye(time, wave, time, clock, CODED, DATA, UI, first_edge - UI / 2, 0, WINDOW, 1, 0.5)


def smaller(choice):
    return min(choice.eye_upper_mv, choice.eye_lower_mv)


# ------------------------------------------------------------------------------
# Superposition
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("height", [0.02, 0.05])
def test_ideal_duobinary_pulse_gives_known_eyes(height):
    victim = quiet() | {"main": cursors([height, height])}
    pulses = FarEndPulses(DT, UI, victim, quiet(), quiet())
    wave = combine(tap_waveforms(pulses, CODED, LENGTH), {"pre": 0, "main": 1, "post": 0})
    eye = eye_of(wave, PER_UI / 2 * DT)
    assert eye.bit_errors == 0
    assert eye.eye_upper_mv == pytest.approx(height * 1e3, rel=1e-3)
    assert eye.eye_lower_mv == pytest.approx(height * 1e3, rel=1e-3)


def test_tap_slots_follow_the_retiming():
    """A lone bit reaches pre one UI before main and post one UI after it."""
    step = {"pre": cursors([1.0]), "main": cursors([2.0]), "post": cursors([4.0])}
    pulses = FarEndPulses(DT, UI, step, quiet(), quiet())
    bits = np.zeros(20, int)
    bits[10] = 1
    waves = tap_waveforms(pulses, bits, 20 * PER_UI)
    for tap, slot in (("pre", 9), ("main", 10), ("post", 11)):
        peak = int(np.argmax(waves[tap] - waves[tap].min())) // PER_UI
        assert peak == slot, tap


# ------------------------------------------------------------------------------
# Nominal sampling instant
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("codes", [taps.FULL_SCALE, {"pre": 31, "main": 13, "post": 18}])
def test_centre_takes_the_pre_led_pair(codes):
    """Pre's main cursor lands in UI 0 and main's in UI 1, so the pair starts one UI ahead of main's own."""
    pulses = FarEndPulses(DT, UI, cable(), quiet(), quiet())
    assert taps.nominal_sample(pulses, codes) == PER_UI // 2 - 1
    assert taps.nominal_sample(pulses, {"pre": 0, "main": 1, "post": 0}) == PER_UI + PER_UI // 2 - 1


@pytest.mark.parametrize("shape", [lambda wave: wave, smooth])
def test_centre_moves_one_ui_with_the_pulse(shape):
    codes = {"pre": 31, "main": 13, "post": 18}
    early = FarEndPulses(DT, UI, cable(shape=shape), quiet(), quiet())
    late = FarEndPulses(DT, UI, {tap: shifted(wave, PER_UI) for tap, wave in cable(shape=shape).items()},
                        quiet(), quiet())
    assert taps.nominal_sample(late, codes) - taps.nominal_sample(early, codes) == PER_UI


# ------------------------------------------------------------------------------
# Eyes
# ------------------------------------------------------------------------------

def test_eye_width_is_the_open_run_about_the_best_phase():
    """Upper eye open at phases 10 to 29 (best at 20) and again at 40 to 44; lower eye open at 0 to 9."""
    levels = np.array([0, 1, 2])
    middle = np.full(taps.PHASE_STEPS, 1.5)
    middle[10:30] = 0.0
    middle[20] = -0.2
    middle[40:45] = 0.0
    samples = np.stack([np.full(taps.PHASE_STEPS, -1.0), middle, np.full(taps.PHASE_STEPS, 1.0)], axis=-1)
    (upper, upper_ui), (lower, lower_ui) = taps.eyes(samples, levels)
    assert upper == pytest.approx(1.2)
    assert upper_ui == pytest.approx(20 / taps.PHASE_STEPS)
    assert lower == pytest.approx(2.5)
    assert lower_ui == pytest.approx(10 / taps.PHASE_STEPS)


def test_closed_eye_has_no_width():
    levels = np.array([0, 1, 2])
    samples = np.tile([0.0, 1.0, 0.5], (taps.PHASE_STEPS, 1))
    (upper, upper_ui), (lower, lower_ui) = taps.eyes(samples, levels)
    assert upper == pytest.approx(-0.5)
    assert upper_ui == 0
    assert lower == pytest.approx(1.0)
    assert lower_ui == 1


# ------------------------------------------------------------------------------
# Tap choice
# ------------------------------------------------------------------------------

def test_search_holds_pre_and_covers_main_and_post():
    assert set(taps.CANDIDATES) == {(31, main, post) for main in range(32) for post in range(32)}
    assert len(taps.CANDIDATES) == 1024


@pytest.mark.parametrize("main, post", [(12, 7), (31, 31), (0, 0)])
def test_choice_forms_a_known_pair(main, post):
    """Pre at 31 leaves 1, 1 - r and c in UI 0 to 2 of the main tap.

    Each main step takes r / 5 from UI 0 and adds 4 r / 5 to UI 1, so the pair
    is equal (1 - r / 5) at exactly one main code, and each post step takes c
    from UI 2. With r or c zero, any step of that tap only lowers the eye.
    """
    raise_by, cancel = (0.4 if main else 0.0), (0.4 if post else 0.0)
    main_step = raise_by / main if main else 0.05
    victim = {"pre": cursors([0.0, 1.0 / 31, (1.0 - raise_by) / 31, cancel / 31]),
              "main": cursors([-main_step / 5, 4 * main_step / 5]),
              "post": cursors([0.0, -cancel / post if post else -0.01])}
    pulses = FarEndPulses(DT, UI, victim, quiet(), quiet())
    choice = taps.choose(pulses, CODED, LEFT, RIGHT, WINDOW, LENGTH)
    assert choice.codes == {"pre": 31, "main": main, "post": post}
    assert choice.eye_upper_mv == pytest.approx(1000 * (1 - raise_by / 5), rel=1e-6)
    assert choice.eye_lower_mv == pytest.approx(1000 * (1 - raise_by / 5), rel=1e-6)


@pytest.mark.parametrize("tap", ["main", "post"])
def test_choice_keeps_the_signs_it_is_given(tap):
    """A tap whose pulse has the wrong sign for the pair is left at code 0, never flipped.

    Pre alone leaves 1, 0.9 and 0.1, so even at full scale a wrong-signed tap
    leaves the pair where it is, and the nominal instant with it.
    """
    victim = {"pre": cursors([1.0 / 31, 0.9 / 31, 0.1 / 31]), "main": cursors([0.1 / 12]),
              "post": cursors([-0.1 / 7])}
    victim[tap] = -victim[tap]
    pulses = FarEndPulses(DT, UI, victim, quiet(), quiet())
    assert taps.nominal_sample(pulses, taps.FULL_SCALE) == PER_UI // 2 - 1 - PER_UI
    assert taps.choose(pulses, CODED, LEFT, RIGHT, WINDOW, LENGTH).codes[tap] == 0


def test_choice_on_the_cable_cursors_is_near_least_squares():
    """The least-squares ratios to pre at 31 are main 13 and post 18.

    The search maximises the smaller eye over the window, not the squared
    error. On these cursors its optimum over fractional codes is main 12.75
    and post 17.75, and the smaller eye changes by under 1 % between (13, 17),
    (13, 18) and (14, 18), so one code either way is allowed.
    """
    pulses = FarEndPulses(DT, UI, cable(), quiet(), quiet())
    choice = taps.choose(pulses, CODED, LEFT, RIGHT, WINDOW, LENGTH)
    assert choice.codes["pre"] == 31
    assert abs(choice.codes["main"] - 13) <= 1
    assert abs(choice.codes["post"] - 18) <= 1


def test_old_signs_give_a_smaller_eye():
    """With pre negated, as in an NRZ de-emphasis driver, no main and post codes reach the true-sign eye."""
    aggressors = crosstalk(0.15, 0), crosstalk(0.1, 0)
    true = taps.choose(FarEndPulses(DT, UI, cable(shape=smooth), *aggressors), CODED, LEFT, RIGHT, WINDOW, LENGTH)
    old = taps.choose(FarEndPulses(DT, UI, cable(-1, smooth), *aggressors), CODED, LEFT, RIGHT, WINDOW, LENGTH)
    assert smaller(true) > 0
    assert smaller(old) < smaller(true)


def test_doubled_weights_double_the_height_and_keep_the_width():
    pulses = FarEndPulses(DT, UI, cable(shape=smooth), crosstalk(0.15, 0), crosstalk(0.1, 0))
    single = taps.choose(pulses, CODED, LEFT, RIGHT, WINDOW, LENGTH, candidates=[(31, 13, 18)])
    double = taps.choose(pulses, CODED, LEFT, RIGHT, WINDOW, LENGTH, candidates=[(62, 26, 36)])
    assert 0 < single.eye_upper_ui < 0.98 and 0 < single.eye_lower_ui < 0.98
    assert double.eye_upper_mv == pytest.approx(2 * single.eye_upper_mv, rel=0.01)
    assert double.eye_lower_mv == pytest.approx(2 * single.eye_lower_mv, rel=0.01)
    assert double.eye_upper_ui == single.eye_upper_ui
    assert double.eye_lower_ui == single.eye_lower_ui


def skews_by_brute_force(pulses, codes, left_bits, right_bits):
    """(margin, smaller eye, left skew, right skew) at every skew pair, worst first, from whole waveforms."""
    grid, _ = taps.sample_grid(pulses, WINDOW, LENGTH)
    levels = taps.levels_of(CODED)[np.arange(*WINDOW)]
    victim = combine(tap_waveforms(pulses, CODED, LENGTH), codes)
    found = []
    for left_skew, right_skew in itertools.product(taps.SKEWS_UI, taps.SKEWS_UI):
        left = combine(tap_waveforms(pulses, left_bits, LENGTH, int(round(left_skew * PER_UI)), "left"), codes)
        right = combine(tap_waveforms(pulses, right_bits, LENGTH, int(round(right_skew * PER_UI)), "right"), codes)
        (upper, upper_ui), (lower, lower_ui) = taps.eyes((victim + left + right)[grid], levels)
        margin = round(float(taps.score(upper * 1e3, lower * 1e3, upper_ui, lower_ui)), 6)
        found.append((margin, float(min(upper, lower)) * 1e3, left_skew, right_skew))
    return sorted(found)


@pytest.mark.parametrize("strong", ["left", "right"])
def test_worst_skew_is_the_smallest_eye(strong):
    """A strong and a weak aggressor, each with its own stream, swapped between the two sides."""
    weak = "right" if strong == "left" else "left"
    aggressors = {strong: crosstalk(0.25, 0), weak: crosstalk(0.1, 1)}
    streams = {strong: LEFT, weak: RIGHT}
    pulses = FarEndPulses(DT, UI, cable(shape=smooth), aggressors["left"], aggressors["right"])
    codes = {"pre": 31, "main": 13, "post": 18}
    choice = taps.choose(pulses, CODED, streams["left"], streams["right"], WINDOW, LENGTH,
                         candidates=[tuple(codes.values())])

    worst, runner_up = skews_by_brute_force(pulses, codes, streams["left"], streams["right"])[:2]
    assert worst[:2] < runner_up[:2]
    assert (choice.skew_left_ui, choice.skew_right_ui) == worst[2:]
    assert smaller(choice) == pytest.approx(worst[1], rel=1e-9)
    assert choice.eye_upper_mv != pytest.approx(choice.eye_lower_mv, rel=0.1)
    skew = {"left": choice.skew_left_ui, "right": choice.skew_right_ui}
    assert (skew[strong], skew[weak]) == (0.125, -0.25)


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

def test_far_end_pulses_scale_and_land_on_the_victim():
    launch = {"pre": np.zeros(600), "main": cursors([0.1], record=600), "post": np.zeros(600)}
    double = {tap: 2 * wave for tap, wave in launch.items()}
    single, twice = far_end_pulses(launch, DT, UI), far_end_pulses(double, DT, UI)
    peak = single.victim["main"].max()
    assert peak > 0
    assert twice.victim["main"].max() == pytest.approx(2 * peak, rel=1e-9)
    for side in (single.left, single.right):
        assert np.abs(side["main"]).max() < 0.3 * peak
    assert np.all(single.victim["pre"] == 0)
