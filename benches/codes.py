# ------------------------------------------------------------------------------
# codes.py    Operating tap codes chosen by the model at a corner
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from benches import driver_pulse
from benches.lane_deck import UI, Codes
from channel import LANE_DELAY
from model import taps as tap_search
from model.far_end import far_end_pulses
from model.superpose import TAPS
from stimulus import words

# ------------------------------------------------------------------------------
# Bit budget of the lane
# ------------------------------------------------------------------------------

# The compared window follows the pipeline latency, the cable delay and two
# whole PRBS7 periods, after which the model shows the start-up tail gone
# (DR-8). PRBS7 is odd, so each period swaps the bits between the even and
# odd half-rate paths.
PRBS_PERIOD    = 127
COMPARED_BITS  = 127
WARM_UP_BITS   = 2 * PRBS_PERIOD
TAIL_S         = 40e-9          # synthesised record past the last bit

# ------------------------------------------------------------------------------
# Codes outside the tap search
# ------------------------------------------------------------------------------

# The termination and corrector codes stay at their tt values until their
# loops are built.
FULL_SCALE = tap_search.FULL_SCALE
TERM_CODE  = 15
DCC_CODE   = 64


@dataclass
class Operating:
    """The model's choice at one corner, with what it was chosen on."""

    codes: Codes
    choice: object
    coded: dict                 # precoded bits of the victim and both aggressors
    data: np.ndarray            # victim data bits
    words: list                 # victim 16-bit words
    previous: tuple
    compared: tuple
    length: int


def lane_bits():
    """Word count and windows: the period before the compared one, and the compared one."""
    sent = WARM_UP_BITS + COMPARED_BITS
    word_count = -(-sent // 16)
    return word_count, (WARM_UP_BITS - PRBS_PERIOD, WARM_UP_BITS), (WARM_UP_BITS, WARM_UP_BITS + COMPARED_BITS)


def unit_launch(pulses):
    """Launch pulses at one code step, sample 0 at the middle of the launch edge."""
    lead = int(round(-pulses.time_s[0] / 1e-12))
    return {tap: pulses.pulse_v[tap][lead:] / FULL_SCALE[tap] for tap in TAPS}


def choose(corner):
    """Driver pulses at full scale through the cable, and the codes the model takes on the lane's own bits."""
    folder, header, netlist, vdd = corner["folder"], corner["header"], corner["netlist"], corner["vdd"]
    word_count, previous, compared = lane_bits()
    bit_count = 16 * word_count
    streams = {name: words.lane_words(seed, word_count, folder / f"words_{name}")
               for name, seed in (("victim", words.SEED_VICTIM), ("left", words.SEED_AGGRESSOR_LEFT),
                                  ("right", words.SEED_AGGRESSOR_RIGHT))}
    coded = {name: np.asarray(stream.coded_bits[:bit_count]) for name, stream in streams.items()}
    length = bit_count * int(round(UI / 1e-12)) + int(round(TAIL_S / 1e-12))

    full = driver_pulse.simulate(header, netlist, folder / "pulse_full", FULL_SCALE["pre"], FULL_SCALE["main"],
                                 FULL_SCALE["post"], TERM_CODE, vdd)
    unit = far_end_pulses(unit_launch(full), 1e-12, UI, LANE_DELAY)
    choice = tap_search.choose(unit, coded["victim"], coded["left"], coded["right"], compared, length)
    codes = Codes(choice.codes["pre"], choice.codes["main"], choice.codes["post"], TERM_CODE, DCC_CODE)
    return Operating(codes, choice, coded, np.asarray(streams["victim"].data_bits[:bit_count]),
                     streams["victim"].words[:word_count], previous, compared, length)


def figures(operating):
    """What every bench that uses the codes prints of them."""
    choice = operating.choice
    return {"code_pre": operating.codes.pre, "code_main": operating.codes.main, "code_post": operating.codes.post,
            "code_term": operating.codes.term, "aggressor_skew_left_ui": choice.skew_left_ui,
            "aggressor_skew_right_ui": choice.skew_right_ui,
            "chosen_model_eye_upper_mv": round(float(choice.eye_upper_mv), 2),
            "chosen_model_eye_lower_mv": round(float(choice.eye_lower_mv), 2),
            "chosen_model_eye_upper_ui": round(float(choice.eye_upper_ui), 4),
            "chosen_model_eye_lower_ui": round(float(choice.eye_lower_ui), 4)}


def operating_codes(corner):
    """Codes and their figures at the corner, for benches other than the lane."""
    operating = choose(corner)
    return operating.codes, figures(operating)
