# ------------------------------------------------------------------------------
# budget.py    Eye budget of the slice from its block simulations
# ------------------------------------------------------------------------------

import resource
import sys

import numpy as np

from benches import codes as operating
from benches.corner import environment, report
from channel import LANE_DELAY
from model import budget
from model.superpose import TAPS


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def rounded(values, digits):
    return {name: round(float(value), digits) for name, value in values.items()}


def measure():
    corner = environment()
    start = cpu_seconds()
    chosen = operating.choose(corner)
    blocks, codes = chosen.blocks, chosen.choice.codes
    skews = (chosen.choice.skew_left_ui, chosen.choice.skew_right_ui)
    shift = blocks.duty_shift_ui

    # PRBS7 eyes on the lane's own bits
    sequence = {aggressors: budget.sequence_eye(chosen.pulses, codes, chosen.coded, chosen.data, chosen.compared,
                                                chosen.length, skews, shift, aggressors)
                for aggressors in (True, False)}
    eye = sequence[True]

    # estimates at the error ratio, at the codes chosen on them
    found = chosen.choice.statistical
    alone = found.eye
    both = budget.estimate(chosen.pulses, codes, skews, shift)
    loss_pct = budget.crosstalk_loss_pct(alone, both)

    # the cable lengthened to 24 dB
    longer = budget.far_end(blocks, "24db", LANE_DELAY)
    stretch = budget.statistical_codes(longer, shift)
    stretch_both = budget.estimate(longer, stretch.codes, skews, shift)

    np.savez_compressed(corner["folder"] / "budget_scan.npz",
                        sequence_phases_ui=eye.phases_ui, sequence_upper_mv=eye.upper.opening_mv,
                        sequence_lower_mv=eye.lower.opening_mv, phases_ui=alone.phases_ui,
                        opening_upper_mv=alone.opening_upper_mv, opening_lower_mv=alone.opening_lower_mv,
                        bathtub_upper=alone.bathtub_upper, bathtub_lower=alone.bathtub_lower,
                        aggressor_bathtub_upper=both.bathtub_upper, aggressor_bathtub_lower=both.bathtub_lower,
                        ber=alone.ber, lane_codes=[codes[tap] for tap in TAPS],
                        ber_codes=[codes[tap] for tap in TAPS])

    figures = {"source": "model", "block_source": blocks.source, "bits_simulated": len(chosen.data),
               "bits_compared": eye.bits_compared, "ber_target": budget.TARGET_BER,
               "rj_ps": budget.RJ_S * 1e12, "noise_mv": budget.NOISE_V * 1e3}
    figures |= operating.figures(chosen)
    figures["db_penalty_db"] = round(budget.penalty_db(), 4)
    figures |= rounded({"eye_upper_mv": eye.eye_upper_mv, "eye_lower_mv": eye.eye_lower_mv}, 2)
    figures |= rounded({"eye_upper_ui": eye.eye_upper_ui, "eye_lower_ui": eye.eye_lower_ui}, 4)
    figures["model_bit_errors"] = eye.bit_errors
    figures |= rounded({"quiet_eye_upper_mv": sequence[False].eye_upper_mv,
                        "quiet_eye_lower_mv": sequence[False].eye_lower_mv}, 2)
    figures["ber_lane_codes_eye_mv"] = round(min(alone.eye_upper_mv, alone.eye_lower_mv), 2)
    figures |= rounded({"ber_quiet_eye_mv": min(alone.eye_upper_mv, alone.eye_lower_mv),
                        "ber_eye_mv": min(both.eye_upper_mv, both.eye_lower_mv)}, 2)
    figures |= rounded({"ber_quiet_eye_ui": min(alone.eye_upper_ui, alone.eye_lower_ui),
                        "ber_eye_ui": min(both.eye_upper_ui, both.eye_lower_ui)}, 4)
    figures["ber_score"] = round(found.score, 4)
    figures["xtalk_loss_pct"] = round(loss_pct, 2)
    figures |= {f"code_24db_{tap}": stretch.codes[tap] for tap in TAPS}
    figures |= {"code_24db_pre_searched": int(stretch.pre_searched)}
    figures |= {f"code_24db_{tap}_at_range_end": int(tap in stretch.range_end) for tap in TAPS}
    figures["eye_24db_mv"] = round(min(stretch.eye.eye_upper_mv, stretch.eye.eye_lower_mv), 2)
    figures["eye_24db_ui"] = round(min(stretch.eye.eye_upper_ui, stretch.eye.eye_lower_ui), 4)
    figures["eye_24db_aggressors_mv"] = round(min(stretch_both.eye_upper_mv, stretch_both.eye_lower_mv), 2)
    figures["cpu_seconds"] = round(cpu_seconds() - start, 1)
    return figures


if __name__ == "__main__":
    sys.exit(report("budget", measure, (OSError, ValueError, RuntimeError)))
