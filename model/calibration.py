# ------------------------------------------------------------------------------
# calibration.py    Comparator decision tables of both calibration loops
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Corners and temperature
# ------------------------------------------------------------------------------

CORNERS       = ("tt", "ss", "ff")
TEMPERATURES  = (-40.0, 105.0)
NOMINAL_C     = 27.0

# res_high_po sheet resistance against its 325 ohm/sq nominal
SHEET_FACTOR  = {"tt": 1.0, "ss": 370.0 / 325.0, "ff": 277.0 / 325.0}
BODY_TC_PER_K = 5.4e-4

# ------------------------------------------------------------------------------
# Termination, replica and reference
# ------------------------------------------------------------------------------

TERM_CODES    = 32
CODE0_OHM     = 67.0              # schematic driver bench, tt, 27 C
TOP_CODE_OHM  = 37.4
TARGET_OHM    = 50.0
REFERENCE_A   = 100e-6
REPLICA_RATIO = 85                # one step near 50 ohm above 8 mV (DR-5)
WINDOW_OHM    = (45.0, 55.0)
REPLICA_TAU_NS = 3.7              # 4.25 kohm and 0.7 pF at the slow end

# ------------------------------------------------------------------------------
# Duty-cycle corrector and detector
# ------------------------------------------------------------------------------

DUTY_CODES    = 256
DUTY_MID_CODE = 128
STEP_PCT      = {"tt": 0.1435, "ss": 0.1726, "ff": 0.1198}
DETECTOR_V    = 8e-3              # per 1 % of duty
RESIDUAL_PCT  = 1.5

# At ss and 55 % input the transistor loop finds code 90 at -40 C and 97 at
# 105 C, so the duty before correction falls by 7 steps over the range.
DRIFT_PCT_PER_K = -7 * 0.1726 / 145.0

# The detector settles a full-range step to a quarter code in 123.5 ns at ss
# and 105 C, which one pole does with this time constant.
DETECTOR_SETTLE_NS = 123.5
DETECTOR_TAU_NS    = DETECTOR_SETTLE_NS / math.log(4 * (DUTY_CODES - 1))

# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

OFFSET_SIGMA_V = 5e-3
DECISION_NS    = 3.5              # clock edge to a settled decision

# ------------------------------------------------------------------------------
# Table file
# ------------------------------------------------------------------------------

LOOPS         = ("termination", "corrector")
STUCK         = (None, "high", "low")
OFFSET_LIMIT  = 0.2               # V, beyond which an offset is taken as garbled
HEADER_WORDS  = 5
MILLI         = 1000


class CalibrationError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    """Decision table of one loop at one point, as written for the logic bench.

    straight and swapped are the comparator's own outputs at every code, values
    the pad resistance (ohm) or the corrected duty (%), true_code the smallest
    code at which the error is at or below zero (the code count when none is),
    and window the range that a found code must give.
    """

    loop: str
    corner: str
    temp_c: float
    offset_v: float
    stuck: object
    error_v: np.ndarray
    straight: np.ndarray
    swapped: np.ndarray
    values: np.ndarray
    true_code: int
    window: tuple

    @property
    def codes(self):
        return len(self.values)

    @property
    def reachable(self):
        """A working comparator and a target inside the range, away from both ends."""
        return self.stuck is None and 0 < self.true_code < self.codes


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

def check_point(corner, temp_c):
    if corner not in CORNERS:
        raise CalibrationError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    if isinstance(temp_c, bool) or not isinstance(temp_c, (int, float)) or not math.isfinite(temp_c):
        raise CalibrationError(f"temperature {temp_c!r} is not a number")
    low, high = TEMPERATURES
    if not low <= temp_c <= high:
        raise CalibrationError(f"temperature {temp_c} C is outside {low:g} to {high:g} C")


def check_number(name, value, limit=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CalibrationError(f"{name} {value!r} is not a number")
    if limit is not None and abs(value) > limit:
        raise CalibrationError(f"{name} {value} is beyond +-{limit}")


# ------------------------------------------------------------------------------
# Termination
# ------------------------------------------------------------------------------

def termination_ohm(corner, temp_c, scale=1.0):
    """Pad resistance per side at every thermometer code.

    The legs add conductance, so G(k) = G0 + k g between the two end values,
    and the whole resistance follows the sheet corner and the body's
    temperature coefficient. scale stands for a lot beyond the corners.
    """
    check_point(corner, temp_c)
    check_number("resistance scale", scale)
    if scale <= 0:
        raise CalibrationError(f"resistance scale {scale} is not positive")

    start = 1.0 / CODE0_OHM
    step = (1.0 / TOP_CODE_OHM - start) / (TERM_CODES - 1)
    nominal = 1.0 / (start + step * np.arange(TERM_CODES))
    return nominal * SHEET_FACTOR[corner] * (1.0 + BODY_TC_PER_K * (temp_c - NOMINAL_C)) * scale


def termination_error_v(resistance_ohm, ratio=REPLICA_RATIO):
    """Comparator input: the reference current into K times the pad leg against K times 50 ohm."""
    return REFERENCE_A * ratio * (np.asarray(resistance_ohm, float) - TARGET_OHM)


# ------------------------------------------------------------------------------
# Duty-cycle corrector
# ------------------------------------------------------------------------------

def corrected_duty_pct(corner, input_error_pct=0.0, buffer_error_pct=0.0, temp_c=NOMINAL_C):
    check_point(corner, temp_c)
    check_number("input duty error", input_error_pct, 10.0)
    check_number("buffer duty error", buffer_error_pct, 10.0)
    codes = np.arange(DUTY_CODES)
    drift = DRIFT_PCT_PER_K * (temp_c - NOMINAL_C)
    return 50.0 + input_error_pct + buffer_error_pct + drift + (codes - DUTY_MID_CODE) * STEP_PCT[corner]


def duty_error_v(duty_pct):
    """Detector output, positive while the duty is low so that a 1 asks for a higher code."""
    return -DETECTOR_V * (np.asarray(duty_pct, float) - 50.0)


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

def decisions(error_v, offset_v=0.0, stuck=None):
    """Straight and swapped outputs of the comparator itself, before the loop inverts the latter."""
    check_number("comparator offset", offset_v, OFFSET_LIMIT)
    if stuck not in STUCK:
        raise CalibrationError(f"stuck must be 'high', 'low' or None, got {stuck!r}")
    error_v = np.asarray(error_v, float)
    if stuck is not None:
        level = np.full(error_v.shape, 1 if stuck == "high" else 0, dtype=int)
        return level, level.copy()
    straight = (error_v + offset_v > 0).astype(int)
    swapped = (-error_v + offset_v > 0).astype(int)
    return straight, swapped


def true_code(error_v):
    below = np.flatnonzero(np.asarray(error_v, float) <= 0)
    return int(below[0]) if below.size else len(error_v)


def trip_codes(straight, swapped):
    """Smallest code whose decision reads 0, straight and then swapped after inversion."""
    straight_zero = np.flatnonzero(np.asarray(straight) == 0)
    swapped_zero = np.flatnonzero(np.asarray(swapped) == 1)
    count = len(straight)
    return (int(straight_zero[0]) if straight_zero.size else count,
            int(swapped_zero[0]) if swapped_zero.size else count)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def table(loop, corner, temp_c, offset_v=0.0, stuck=None, input_error_pct=0.0,
          buffer_error_pct=0.0, scale=1.0, ratio=REPLICA_RATIO):
    check_point(corner, temp_c)
    if loop == "termination":
        values = termination_ohm(corner, temp_c, scale)
        error = termination_error_v(values, ratio)
        window = WINDOW_OHM
    elif loop == "corrector":
        values = corrected_duty_pct(corner, input_error_pct, buffer_error_pct, temp_c)
        error = duty_error_v(values)
        window = (50.0 - RESIDUAL_PCT, 50.0 + RESIDUAL_PCT)
    else:
        raise CalibrationError(f"unknown loop {loop!r}, expected one of {', '.join(LOOPS)}")

    straight, swapped = decisions(error, offset_v, stuck)
    return Table(loop=loop, corner=corner, temp_c=float(temp_c), offset_v=float(offset_v), stuck=stuck,
                 error_v=error, straight=straight, swapped=swapped, values=values,
                 true_code=true_code(error), window=window)


def milli(value):
    scaled = int(round(value * MILLI))
    if not 0 <= scaled < 1 << 32:
        raise CalibrationError(f"{value} does not fit a 32-bit table word")
    return scaled


def table_text(result):
    """Text for $readmemh: five header words, then straight, swapped and value at every code.

    Values and window ends are in thousandths of an ohm or of a percent.
    """
    unit = "ohm" if result.loop == "termination" else "%"
    stuck = f"stuck {result.stuck}" if result.stuck else "working"
    low, high = result.window
    lines = [f"// {result.loop} decisions at {result.corner}, {result.temp_c:g} C, "
             f"offset {result.offset_v * 1e3:+.2f} mV, comparator {stuck}",
             "// codes, true code, reachable, window low, window high",
             f"{result.codes:x} {result.true_code:x} {int(result.reachable):x} "
             f"{milli(low):x} {milli(high):x}",
             f"// straight, swapped, {unit} / 1000"]
    for code in range(result.codes):
        value = float(result.values[code])
        lines.append(f"{result.straight[code]:x} {result.swapped[code]:x} {milli(value):x}"
                     f"    // code {code}, {value:.3f} {unit}")
    return "\n".join(lines) + "\n"


def write_table(path, loop, corner, temp_c, **options):
    result = table(loop, corner, temp_c, **options)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(table_text(result))
    return result


# ------------------------------------------------------------------------------
# Comparator input for the clocked model of the logic bench
# ------------------------------------------------------------------------------

def settle_tau_ns(loop):
    if loop not in LOOPS:
        raise CalibrationError(f"unknown loop {loop!r}, expected one of {', '.join(LOOPS)}")
    return REPLICA_TAU_NS if loop == "termination" else DETECTOR_TAU_NS


def word(value):
    """A signed value as one 32-bit word of $readmemh."""
    scaled = int(round(value))
    if not -(1 << 31) <= scaled < 1 << 31:
        raise CalibrationError(f"{value} does not fit a signed 32-bit word")
    return scaled & 0xFFFFFFFF


def input_text(result):
    """Text for $readmemh: the comparator's settled input at every code and swap state.

    The header holds the code count, the settling time constant in ps, the
    stuck level (0 working, 1 high, 2 low) and the offset in uV. Each code
    then gives the straight and swapped input in uV, on which the comparator
    decides 1 when the input is above zero.
    """
    stuck = {None: 0, "high": 1, "low": 2}[result.stuck]
    straight = (np.asarray(result.error_v) + result.offset_v) * 1e6
    swapped = (-np.asarray(result.error_v) + result.offset_v) * 1e6
    lines = [f"// {result.loop} comparator input at {result.corner}, {result.temp_c:g} C",
             "// codes, time constant ps, stuck, offset uV",
             f"{result.codes:x} {word(settle_tau_ns(result.loop) * 1e3):x} {stuck:x} "
             f"{word(result.offset_v * 1e6):x}",
             "// straight uV, swapped uV"]
    for code in range(result.codes):
        lines.append(f"{word(straight[code]):x} {word(swapped[code]):x}    // code {code}")
    return "\n".join(lines) + "\n"


def write_input(path, result):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(input_text(result))


# ------------------------------------------------------------------------------
# Dead band of tracking
# ------------------------------------------------------------------------------

def mean_code(result):
    """Both trip codes and the mean that the loop loads, flags aside."""
    straight, swapped = trip_codes(result.straight, result.swapped)
    return straight, swapped, (straight + swapped) // 2


GRID_V = 1e-5
TIE_V  = 2e-6


def largest_offset_v(loop, corner, temp_c, limit, sign=1.0, resolution_v=1e-7, **options):
    """Largest offset of one sign that calibrates at this point without a flag.

    The trip codes part monotonically as the offset grows, so a bisection
    finds the edge.
    """
    def accepted(offset):
        result = table(loop, corner, temp_c, offset_v=sign * offset, **options)
        straight, swapped, _ = mean_code(result)
        return 0 < straight < result.codes and 0 < swapped < result.codes and abs(straight - swapped) <= limit

    low, high = 0.0, OFFSET_LIMIT
    if not accepted(low):
        raise CalibrationError(f"no offset calibrates the {loop} at {corner}, {temp_c:g} C")
    while high - low > resolution_v:
        middle = (low + high) / 2
        if accepted(middle):
            low = middle
        else:
            high = middle

    # Whole steps of the grid, and clear of a tie at any code, so that the
    # comparator input written in whole uV decides as the table does.
    error = table(loop, corner, temp_c, **options).error_v
    offset = math.floor(low / GRID_V) * GRID_V
    while np.min(np.abs(np.concatenate([error + offset, error - offset]))) < TIE_V:
        offset -= GRID_V
    return sign * offset


def tracked_code(result, code, rest=False):
    """Code at which tracking comes to rest on a table, starting from code.

    Tracking steps while the straight and the inverted swapped decision agree.
    A step down is refused right after a step up, as the logic's rest does.
    """
    last_up = rest
    for _ in range(4 * result.codes):
        up = result.straight[code] == 1 and result.swapped[code] == 0
        down = result.straight[code] == 0 and result.swapped[code] == 1
        if up and code < result.codes - 1:
            code += 1
            last_up = True
        elif down and code > 0 and not last_up:
            code -= 1
        else:
            return code
    raise CalibrationError("tracking did not come to rest")


def dead_band(loop, corner, limit, sign=1.0, **options):
    """Tracking from one temperature end's table to the other's at the largest accepted offset.

    Returns the offset, the calibrated code at each end, the code where
    tracking rests at the other end, and the residual there (ohm from 50, or
    % of duty from 50), for both directions.
    """
    cold, hot = TEMPERATURES
    rows = []
    for first, second in ((cold, hot), (hot, cold)):
        offset = largest_offset_v(loop, corner, first, limit, sign, **options)
        start = table(loop, corner, first, offset_v=offset, **options)
        end = table(loop, corner, second, offset_v=offset, **options)
        calibrated = mean_code(start)[2]
        resting = tracked_code(end, calibrated, rest=True)
        target = TARGET_OHM if loop == "termination" else 50.0
        rows.append({"from_c": first, "to_c": second, "offset_v": offset, "calibrated": calibrated,
                     "resting": resting, "true_code": end.true_code,
                     "residual": float(end.values[resting] - target)})
    return rows
