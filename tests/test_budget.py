# ------------------------------------------------------------------------------
# test_budget.py    Known answers of the statistical eye and the budget
# ------------------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import bringup, codes as operating
from channel import cable
from channel.response import far_end_transfer, source_reflection
from model import budget, neighbours
from model import taps as tap_search
from model.blocks import BlockError, BlockFigures
from model.statistical import BIN_V, q_of, statistical_eye
from model.superpose import TAPS, FarEndPulses, tap_waveforms
from tests.patterns import precode, prbs7

DT = 1e-12
UI = 250e-12
PER_UI = 250
DATA = prbs7(381, 0x01)
CODED = precode(DATA)
WINDOW = (254, 381)
LENGTH = 400 * PER_UI
MAIN_ONLY = {"pre": 0, "main": 1, "post": 0}


def duobinary(height, edge_s=20e-12):
    """Ideal 1 + z^-1 pulse of two equal cursors with linear edges, no channel."""
    return budget.ideal_pulses([height, height], edge_s)


def quiet_coded():
    return {"victim": CODED, "left": np.zeros_like(CODED), "right": np.zeros_like(CODED)}


def blocks(**change):
    launch = {tap: np.full(300, 1e-3) for tap in TAPS}
    figures = dict(source="schematic", dt=DT, launch=launch, edge_s=40e-12, output_ohm=98.0, output_f=0.3e-12,
                   duty_pct=50.2) | change
    return BlockFigures(**figures)


# ------------------------------------------------------------------------------
# Penalty and ideal eyes
# ------------------------------------------------------------------------------

def test_duobinary_penalty_is_6_02_db():
    assert budget.penalty_db() == pytest.approx(20 * np.log10(2), abs=0.005)


def test_nrz_eye_is_the_whole_swing():
    """A factor of 2 in the level arithmetic shows here: NRZ opens to its swing, duo-binary to half of it."""
    nrz = statistical_eye(budget.ideal_pulses([0.1]), MAIN_ONLY, rj_s=0, noise_v=0, aggressors=False,
                          modulation="nrz")
    pair = statistical_eye(duobinary(0.05), MAIN_ONLY, rj_s=0, noise_v=0, aggressors=False)
    assert nrz.eye_upper_mv == pytest.approx(100.0, abs=0.2)
    assert pair.eye_upper_mv == pytest.approx(50.0, abs=0.2)
    assert pair.eye_lower_mv == pytest.approx(50.0, abs=0.2)


@pytest.mark.parametrize("height", [0.03, 0.05])
def test_statistical_eye_without_noise_equals_the_sequence_eye(height):
    pulses = duobinary(height, edge_s=60e-12)
    found = statistical_eye(pulses, MAIN_ONLY, rj_s=0, noise_v=0, aggressors=False)
    sequence = budget.sequence_eye(pulses, MAIN_ONLY, quiet_coded(), DATA, WINDOW, LENGTH, (0, 0), 0.0,
                                   aggressors=False)
    assert found.eye_upper_mv == pytest.approx(sequence.eye_upper_mv, abs=BIN_V * 1e3)
    assert found.eye_lower_mv == pytest.approx(sequence.eye_lower_mv, abs=BIN_V * 1e3)
    assert found.eye_upper_ui == pytest.approx(sequence.eye_upper_ui, abs=0.01)
    assert found.eye_lower_ui == pytest.approx(sequence.eye_lower_ui, abs=0.01)


@pytest.mark.parametrize("noise_v", [1e-3, 2e-3])
def test_noise_closes_the_eye_by_twice_its_tail(noise_v):
    found = statistical_eye(duobinary(0.05), MAIN_ONLY, rj_s=0, noise_v=noise_v, aggressors=False)
    expected = 50.0 - 2 * q_of(1e-12) * noise_v * 1e3
    assert found.eye_upper_mv == pytest.approx(expected, abs=0.2)
    assert found.eye_lower_mv == pytest.approx(expected, abs=0.2)


def test_doubled_noise_closes_the_eye_twice_as_far():
    single = statistical_eye(duobinary(0.05), MAIN_ONLY, rj_s=0, noise_v=1e-3, aggressors=False)
    double = statistical_eye(duobinary(0.05), MAIN_ONLY, rj_s=0, noise_v=2e-3, aggressors=False)
    assert 50.0 - double.eye_upper_mv == pytest.approx(2 * (50.0 - single.eye_upper_mv), abs=0.3)


def test_random_jitter_narrows_the_eye_by_twice_its_tail():
    still = statistical_eye(duobinary(0.05, edge_s=2e-12), MAIN_ONLY, rj_s=0, noise_v=0, aggressors=False)
    shaken = statistical_eye(duobinary(0.05, edge_s=2e-12), MAIN_ONLY, rj_s=1e-12, noise_v=0, aggressors=False)
    expected = 2 * q_of(1e-12) * 1e-12 / UI
    assert still.eye_upper_ui - shaken.eye_upper_ui == pytest.approx(expected, abs=2 / PER_UI)


@pytest.mark.parametrize("duty", [0.515, 0.485])
def test_duty_error_takes_its_shift_from_the_width(duty):
    """Alternate edges move by 2 * duty - 1 UI either way, and the shared eye loses that much."""
    shift = 1 - 2 * duty
    still = statistical_eye(duobinary(0.05, edge_s=2e-12), MAIN_ONLY, rj_s=0, noise_v=0, aggressors=False)
    skewed = statistical_eye(duobinary(0.05, edge_s=2e-12), MAIN_ONLY, duty_shift_ui=shift, rj_s=0, noise_v=0,
                             aggressors=False)
    assert still.eye_upper_ui - skewed.eye_upper_ui == pytest.approx(abs(shift), abs=2 / PER_UI)
    sequence = budget.sequence_eye(duobinary(0.05, edge_s=2e-12), MAIN_ONLY, quiet_coded(), DATA, WINDOW, LENGTH,
                                   (0, 0), shift, aggressors=False)
    assert sequence.eye_upper_ui == pytest.approx(skewed.eye_upper_ui, abs=0.01)


def test_odd_edges_move_by_the_duty_shift():
    """Alternate bits launch rising edges at odd edges only, so the rising crossings move and the falling stay."""
    pulses = budget.ideal_pulses([0.1], edge_s=2e-12)
    bits = np.tile([0, 1], 20)
    plain = tap_waveforms(pulses, bits, 40 * PER_UI)["main"]
    moved = tap_waveforms(pulses, bits, 40 * PER_UI, duty_shift_ui=0.04)["main"]

    def crossings(wave, rising):
        above = wave >= 0
        return np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])

    assert np.abs(crossings(moved, True) - crossings(plain, True) - 10).max() <= 1
    assert np.abs(crossings(moved, False) - crossings(plain, False)).max() <= 1
    assert len(crossings(plain, True)) == 20


# ------------------------------------------------------------------------------
# Output impedance
# ------------------------------------------------------------------------------

def test_matched_output_changes_nothing():
    f = np.linspace(1e7, 4e9, 50)
    s = cable.s_parameters(f)
    assert np.allclose(source_reflection(f, 100.0, 0.0), 0.0)
    plain = far_end_transfer(f, s)
    matched = far_end_transfer(f, s, source=source_reflection(f, 100.0, 0.0))
    assert np.allclose(plain, matched, rtol=1e-9, atol=1e-12)


def test_output_reflection_acts_on_returned_waves_only():
    """Into a matched far end the wave that comes back is the line's own reflection, which is small in band."""
    f = np.linspace(0.5e9, 4e9, 50)
    s = cable.s_parameters(f)
    plain = far_end_transfer(f, s, load="matched")
    open_source = far_end_transfer(f, s, load="matched", source=source_reflection(f, 1e6, 0.0))
    assert np.abs(open_source - plain).max() < 0.05 * np.abs(plain).max()
    assert np.abs(open_source - plain).max() > 0


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def test_block_figures_give_the_duty_shift_with_its_sign():
    assert blocks(duty_pct=51.5).duty_shift_ui == pytest.approx(-0.03)
    assert blocks(duty_pct=48.5).duty_shift_ui == pytest.approx(0.03)


@pytest.mark.parametrize("change", [
    {"launch": {"pre": np.ones(300), "main": np.ones(300)}},
    {"launch": {tap: np.full(300, np.nan) for tap in TAPS}},
    {"launch": {tap: np.zeros(300) for tap in TAPS}},
    {"edge_s": None},
    {"edge_s": 40.0},
    {"output_ohm": float("nan")},
    {"output_f": -1e-15},
    {"duty_pct": 0.502},
    {"source": "guess"},
])
def test_missing_or_garbled_block_figure_fails(change):
    with pytest.raises(BlockError):
        blocks(**change)


def test_block_figures_feed_the_far_end():
    pulses = budget.far_end(blocks())
    assert isinstance(pulses, FarEndPulses)
    assert np.abs(pulses.victim["main"]).max() > np.abs(pulses.left["main"]).max() > 0


def test_crosstalk_loss_takes_the_smaller_eyes():
    class Eyes:
        def __init__(self, upper, lower):
            self.eye_upper_mv, self.eye_lower_mv = upper, lower

    assert budget.crosstalk_loss_pct(Eyes(60.0, 50.0), Eyes(45.0, 40.0)) == pytest.approx(20.0)
    assert budget.crosstalk_loss_pct(Eyes(50.0, 60.0), Eyes(40.0, 45.0)) == pytest.approx(20.0)
    assert budget.crosstalk_loss_pct(Eyes(0.0, 0.0), Eyes(0.0, 0.0)) == 100.0


# ------------------------------------------------------------------------------
# Tap codes for random data
# ------------------------------------------------------------------------------

COARSE_DT = 5e-12
COARSE_PER_UI = 50
RECORD_UI = 8
CHERNOFF = np.sqrt(2 * np.log(1 / budget.TARGET_BER)) * budget.NOISE_V * 1e3


def flat_pulses(pre, main, post):
    """Victim pulses of flat one-UI cursors in mV per code step, on a 5 ps grid, without aggressors.

    Each tap's pulse starts at its own launch, so the main tap's first cursor
    lands in the UI of pre's second, and post's first in the UI of pre's third.
    """
    def wave(values):
        samples = np.zeros(RECORD_UI * COARSE_PER_UI)
        for index, value in enumerate(values):
            samples[index * COARSE_PER_UI:(index + 1) * COARSE_PER_UI] = value * 1e-3
        return samples

    quiet = {tap: np.zeros(RECORD_UI * COARSE_PER_UI) for tap in TAPS}
    return FarEndPulses(COARSE_DT, UI, {"pre": wave(pre), "main": wave(main), "post": wave(post)}, quiet, quiet)


# Pre gives 4 P, -2.2 P and P in UI 1 to 3, main -0.8 M and 3.2 M in UI 1
# and 2, post -2 Q in UI 3. With pre at 31 the pair needs main 48, so main
# ends at 31 and post stays inside its range. The pair is equal at 55.2 mV
# with pre 20 and main 31, post 10 clears UI 3, and pre 19 or 21 leaves the
# pair at 51.2 or 53.0 mV.
PRE_SEARCHED = ([0, 4.0, -2.2, 1.0], [-0.8, 3.2], [0, -2.0])

# Pre 1.69, -0.31 and 1.0 mV, main -0.62 and 2.48 mV and post -1.55 mV make
# the pair equal at 40.0 mV with pre 31, main 20 and post 20, both inside
# their ranges.
PRE_HELD = ([0, 1.69, -0.31, 1.0], [-0.62, 2.48], [0, -1.55])


def driver_pulses():
    """One-UI launches in the driver's tap ratios (pre 22, main 10.6, post -13 mV a code) through the 18 dB cable."""
    time = np.arange(80) * COARSE_DT
    edge = 30e-12
    pulse = np.clip((time + edge / 2) / edge, 0, 1) - np.clip((time - UI + edge / 2) / edge, 0, 1)
    launch = {"pre": 22e-3 * pulse, "main": 10.6e-3 * pulse, "post": -13e-3 * pulse}
    return budget.far_end(blocks(dt=COARSE_DT, launch=launch))


def test_screen_without_interference_takes_the_gaussian_bound():
    cursors = budget.screen_cursors(flat_pulses(*PRE_SEARCHED))
    height, width, score = budget.screen(cursors, [(20, 31, 10)])
    assert height[0] == pytest.approx(55.2 - 2 * CHERNOFF, abs=0.01)
    assert width[0] > 0.5
    assert score[0] == pytest.approx(height[0] / tap_search.HEIGHT_GOAL_MV)


def test_screen_takes_a_lone_cursor_at_its_worst():
    """Post at 0 leaves 20 mV in UI 3, whose half counts whole against 1e-12, and the noise's bound with ln 2 less."""
    cursors = budget.screen_cursors(flat_pulses(*PRE_SEARCHED))
    height, _, _ = budget.screen(cursors, [(20, 31, 0)])
    noise = np.sqrt(2 * (np.log(1 / budget.TARGET_BER) - np.log(2))) * budget.NOISE_V * 1e3
    assert height[0] == pytest.approx(55.2 - 20.0 - 2 * noise, abs=0.05)


def test_main_at_its_range_end_opens_the_pre_search():
    found = budget.statistical_codes(flat_pulses(*PRE_SEARCHED), 0.0)
    assert found.codes == {"pre": 20, "main": 31, "post": 10}
    assert found.pre_searched
    assert found.range_end == ("main",)
    expected = 55.2 - 2 * q_of(budget.TARGET_BER) * budget.NOISE_V * 1e3
    assert found.eye.eye_upper_mv == pytest.approx(expected, abs=0.2)
    assert found.eye.eye_lower_mv == pytest.approx(expected, abs=0.2)
    assert found.score == pytest.approx(min(found.eye.eye_upper_mv, found.eye.eye_lower_mv) / 30.0)


def test_codes_inside_their_ranges_hold_pre():
    found = budget.statistical_codes(flat_pulses(*PRE_HELD), 0.0)
    assert found.codes == {"pre": 31, "main": 20, "post": 20}
    assert not found.pre_searched
    assert found.range_end == ()
    expected = 40.0 - 2 * q_of(budget.TARGET_BER) * budget.NOISE_V * 1e3
    assert found.eye.eye_upper_mv == pytest.approx(expected, abs=0.2)


def test_random_data_codes_beat_the_top_post_row():
    """With post clipped at 31 the eye no longer scales with the codes, and a lower pre wins on the same score."""
    pulses = driver_pulses()
    found = budget.statistical_codes(pulses, 0.0)
    assert found.codes["post"] == 31 and found.pre_searched and found.codes["pre"] < 31
    assert found.score == budget.random_eye(pulses, found.codes, 0.0)[1]
    row = [budget.random_eye(pulses, {"pre": 31, "main": main, "post": 31}, 0.0)[1] for main in range(32)]
    assert found.score > max(row)


def test_small_codes_on_a_long_record_fit_the_grid():
    """A single main step leaves hundreds of cursors, each widening the distribution by a bin past its half."""
    eye, _ = budget.random_eye(driver_pulses(), {"pre": 0, "main": 1, "post": 0}, 0.0)
    assert eye.eye_upper_mv == 0.0 and eye.eye_lower_mv == 0.0


def test_codes_at_a_range_end_are_printed_per_tap():
    found = budget.RandomChoice({"pre": 20, "main": 31, "post": 20}, None, 1.2, True, ("main",))
    worst = {name: SimpleNamespace(value=1.0) for name in neighbours.FIGURES}
    choice = tap_search.Choice(found.codes, 0.0, 0.0, 60.0, 60.0, 0.5, 0.5, 1.4, statistical=found, neighbours=worst,
                               neighbour_score=1.1)
    dump = bringup.parse_dump((Path(__file__).parent / "cases" / "bringup_good.log").read_text().splitlines())
    sweep = SimpleNamespace(r_p=np.full(32, 50.0), r_n=np.full(32, 50.0))
    figures = operating.figures(SimpleNamespace(codes=dump.codes, dump=dump, sweep=sweep, choice=choice,
                                                blocks=blocks()))
    assert [figures[f"code_{tap}_at_range_end"] for tap in TAPS] == [0, 1, 0]
    assert figures["code_pre_searched"] == 1
    assert figures["chosen_neighbour_score"] == 1.1


# ------------------------------------------------------------------------------
# Tap codes with the neighbours
# ------------------------------------------------------------------------------

COARSE_LENGTH = 400 * COARSE_PER_UI
# A few alignments keep the tests short; the lane screens every one
ALIGNMENTS = tuple(neighbours.Alignment(shift, inverted) for shift in (0, 37, 64, 101) for inverted in (False, True))


def coded_with():
    return {"victim": CODED, "left": precode(prbs7(381, 0x2B)), "right": precode(prbs7(381, 0x37))}


def neighbour_score(pulses, codes):
    worst = budget.neighbour_eye(pulses, codes, coded_with(), DATA, WINDOW, COARSE_LENGTH, 0.0, ALIGNMENTS)
    return float(tap_search.score(*(worst[name].value for name in neighbours.FIGURES)))


def test_quiet_neighbours_leave_the_random_data_choice():
    pulses = driver_pulses()
    quiet = {tap: np.zeros_like(pulses.left[tap]) for tap in TAPS}
    alone = FarEndPulses(pulses.dt, UI, pulses.victim, quiet, quiet)
    choice = budget.choose_codes(alone, coded_with(), DATA, WINDOW, COARSE_LENGTH, 0.0, ALIGNMENTS)
    assert choice.codes == budget.statistical_codes(alone, 0.0).codes
    assert choice.neighbour_score > choice.statistical.score


def test_strong_neighbours_move_the_codes_to_the_better_smaller_score():
    """Crosstalk three times the cable's: the choice trades random-data score for the neighbours' eye."""
    pulses = driver_pulses()
    strong = {side: {tap: 3 * getattr(pulses, side)[tap] for tap in TAPS} for side in ("left", "right")}
    pulses = FarEndPulses(pulses.dt, UI, pulses.victim, strong["left"], strong["right"])
    random_choice = budget.statistical_codes(pulses, 0.0)
    choice = budget.choose_codes(pulses, coded_with(), DATA, WINDOW, COARSE_LENGTH, 0.0, ALIGNMENTS)
    assert choice.codes != random_choice.codes
    before = min(random_choice.score, neighbour_score(pulses, random_choice.codes))
    after = min(choice.statistical.score, choice.neighbour_score)
    assert after > before
    assert choice.neighbour_score == pytest.approx(neighbour_score(pulses, choice.codes))
    assert choice.statistical.score == budget.random_eye(pulses, choice.codes, 0.0)[1]


def test_choice_on_data_that_are_no_precoded_prbs7_fails():
    pulses = driver_pulses()
    coded = coded_with() | {"victim": np.concatenate([CODED[:200], 1 - CODED[200:]])}
    with pytest.raises(neighbours.NeighbourError):
        budget.choose_codes(pulses, coded, DATA, WINDOW, COARSE_LENGTH, 0.0, ALIGNMENTS)
