# ------------------------------------------------------------------------------
# test_model.py    Known answers of the lane model
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure.eye import measure_eye
from model import taps
from model.far_end import far_end_pulses
from model.superpose import TAPS, FarEndPulses, combine, tap_waveforms
from tests.patterns import precode, prbs7

DT = 1e-12
UI = 250e-12
PER_UI = 250
LENGTH = 400 * PER_UI
RECORD = 2000


def cursors(values, start_ui=0, record=RECORD):
    """A pulse made of flat one-UI steps, the first starting start_ui after time zero."""
    wave = np.zeros(record)
    for index, value in enumerate(values):
        begin = (start_ui + index) * PER_UI
        wave[begin:begin + PER_UI] = value
    return wave


def quiet():
    return {tap: np.zeros(RECORD) for tap in TAPS}


DATA = prbs7(381, 0x01)
CODED = precode(DATA)
LEFT = precode(prbs7(381, 0x2B))
RIGHT = precode(prbs7(381, 0x37))
WINDOW = (254, 381)


def eye_of(wave, first_edge):
    time = np.arange(len(wave)) * DT
    clock = (np.mod(time - first_edge, UI) < UI / 2).astype(float)
    return measure_eye(time, wave, time, clock, CODED, DATA, UI, first_edge - UI / 2, 0, WINDOW, 1, 0.5)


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
# Tap choice
# ------------------------------------------------------------------------------

def test_choice_cancels_a_known_tail():
    """Main leaves a third cursor of 0.4 at code 31; ten post steps of -1.24 cancel it exactly."""
    victim = {"pre": np.zeros(RECORD), "main": cursors([1.0 / 31, 1.0 / 31, 0.4 / 31]),
              "post": cursors([-1.24 / 31], start_ui=1)}
    pulses = FarEndPulses(DT, UI, victim, quiet(), quiet())
    choice = taps.choose(pulses, CODED, LEFT, RIGHT, WINDOW, LENGTH)
    assert choice.codes == {"pre": 0, "main": 31, "post": 10}
    assert choice.eye_upper_mv == pytest.approx(1000, rel=0.02)


def test_choice_refuses_a_tap_of_the_wrong_sign():
    victim = {"pre": np.zeros(RECORD), "main": cursors([1.0 / 31, 1.0 / 31, 0.4 / 31]),
              "post": cursors([+1.24 / 31], start_ui=1)}
    pulses = FarEndPulses(DT, UI, victim, quiet(), quiet())
    assert taps.choose(pulses, CODED, LEFT, RIGHT, WINDOW, LENGTH).codes["post"] == 0


@pytest.mark.parametrize("strong", ["left", "right"])
def test_worst_skew_is_the_smallest_eye(strong):
    """With one aggressor much stronger, its skew decides the eye, in either order."""
    victim = quiet() | {"main": cursors([1.0 / 31, 1.0 / 31])}
    crosstalk = quiet() | {"main": cursors([0.0, 0.3 / 31, -0.3 / 31])}
    aggressors = {"left": quiet(), "right": quiet()} | {strong: crosstalk}
    pulses = FarEndPulses(DT, UI, victim, aggressors["left"], aggressors["right"])
    choice = taps.choose(pulses, CODED, LEFT, RIGHT, WINDOW, LENGTH)

    grid, _ = taps.sample_grid(pulses, WINDOW, LENGTH)
    levels = taps.levels_of(CODED)[np.arange(*WINDOW)]
    base = combine(tap_waveforms(pulses, CODED, LENGTH), choice.codes)
    worst = None
    for skew in taps.SKEWS_UI:
        other = tap_waveforms(pulses, LEFT if strong == "left" else RIGHT, LENGTH, int(round(skew * PER_UI)), strong)
        (upper, _), (lower, _) = taps._eyes((base + combine(other, choice.codes))[grid][None], levels)
        smaller = min(upper[0], lower[0])
        worst = smaller if worst is None else min(worst, smaller)
    assert min(choice.eye_upper_mv, choice.eye_lower_mv) == pytest.approx(worst * 1e3, rel=1e-6)
    assert choice.eye_upper_mv < 1000 and choice.eye_lower_mv < 1000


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
