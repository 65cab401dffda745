# ------------------------------------------------------------------------------
# codes.py    Operating tap codes chosen by the model at a corner
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from benches import block_figures, bringup
from benches.lane_deck import UI
from channel import LANE_DELAY
from model import budget, neighbours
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


@dataclass
class Operating:
    """The codes the logic holds after bring-up at one corner, with what they were chosen on."""

    codes: object               # read back from the logic's registers
    dump: object                # the register dump at the end of bring-up
    sweep: object               # pad resistance at every termination code
    choice: object
    blocks: object              # block figures the model took
    pulses: object              # far-end responses to one code step of each tap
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


def choose(corner):
    """Bring-up at the corner: both loops on transistor tables, then the model's taps written to TAPS.

    The logic calibrates the termination and the corrector on the decisions
    of the corner's own comparators, the driver and the clock are simulated
    at the codes it found, the model chooses the taps on those figures, and
    the logic is brought up again with TAPS written. Every code comes from
    the second run's register dump.
    """
    folder = corner["folder"]
    word_count, previous, compared = lane_bits()
    bit_count = 16 * word_count
    streams = {name: words.lane_words(seed, word_count, folder / f"words_{name}")
               for name, seed in (("victim", words.SEED_VICTIM), ("left", words.SEED_AGGRESSOR_LEFT),
                                  ("right", words.SEED_AGGRESSOR_RIGHT))}
    coded = {name: np.asarray(stream.coded_bits[:bit_count]) for name, stream in streams.items()}
    data = np.asarray(streams["victim"].data_bits[:bit_count])
    length = bit_count * int(round(UI / 1e-12)) + int(round(TAIL_S / 1e-12))

    # loops on the corner's own tables
    tables = bringup.tables(corner)
    logic_folder = folder / "bringup"
    logic_folder.mkdir(parents=True, exist_ok=True)
    calibrated = bringup.run_logic(logic_folder, tables)
    bringup.check_dump(calibrated)
    found = calibrated.codes

    # taps on the block figures at those codes
    blocks, _ = block_figures.measure(corner, found.term, found.dcc)
    pulses = budget.far_end(blocks, delay=LANE_DELAY)
    choice = budget.choose_codes(pulses, coded, data, compared, length, blocks.duty_shift_ui)
    taps = tuple(int(choice.codes[tap]) for tap in ("pre", "main", "post"))
    dump = bringup.run_logic(logic_folder, tables, taps)
    codes = bringup.check_dump(dump, taps)
    if (codes.term, codes.dcc) != (found.term, found.dcc):
        raise bringup.BringupError(f"the second bring-up found term {codes.term} and dcc {codes.dcc}, "
                                   f"the first {found.term} and {found.dcc}")
    return Operating(codes, dump, tables.sweep, choice, blocks, pulses, coded, data,
                     streams["victim"].words[:word_count], previous, compared, length)


def figures(operating):
    """What every bench that uses the codes prints of them."""
    choice = operating.choice
    found = choice.statistical
    return {**bringup.figures(operating.dump, operating.sweep),
            "code_pre_searched": int(found.pre_searched),
            **{f"code_{tap}_at_range_end": int(tap in found.range_end) for tap in TAPS},
            "aggressor_skew_left_ui": choice.skew_left_ui, "aggressor_skew_right_ui": choice.skew_right_ui,
            **operating.blocks.figures(),
            "chosen_model_eye_upper_mv": round(float(choice.eye_upper_mv), 2),
            "chosen_model_eye_lower_mv": round(float(choice.eye_lower_mv), 2),
            "chosen_model_eye_upper_ui": round(float(choice.eye_upper_ui), 4),
            "chosen_model_eye_lower_ui": round(float(choice.eye_lower_ui), 4),
            "chosen_random_score": round(found.score, 4),
            "chosen_neighbour_score": round(choice.neighbour_score, 4),
            **{f"chosen_model_neighbour_{name}": round(choice.neighbours[name].value, 4)
               for name in neighbours.FIGURES}}


def operating_codes(corner):
    """Codes and their figures at the corner, for benches other than the lane."""
    operating = choose(corner)
    return operating.codes, figures(operating)
