# ------------------------------------------------------------------------------
# logic.py    Logic bring-up on model tables, and the reset test
# ------------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from benches import shared
from benches.corner import CornerError, report
from model import calibration
from stimulus import words

RTL_DIR       = words.RTL_DIR
LOGIC_SOURCES = shared.LOGIC_SOURCES
BENCH_TOP     = "logic_tb"
RESET_TOP     = "logic_reset_tb"
CASE_FILE     = "cases.txt"

NOMINAL_C       = calibration.NOMINAL_C
DEFAULT_TIMEOUT = 64
SHORT_TIMEOUT   = 3         # below any search, so both loops time out
OFFSET_V        = 0.020
THREE_SIGMA_V   = 3 * calibration.OFFSET_SIGMA_V
HIGH_LOT        = 1.2       # R(31) at ss, 105 C goes above 50 ohm
BEYOND_PCT      = 10.0      # input and buffer error each, 20 % in all, past the corrector's 18.4 % at tt
TRACK_INPUT_PCT = 5.0       # 55 % input, as in the duty temperature case
NEAR_PROBE_PCT  = -0.5      # crossing 3.5 codes above code 128, the probe right after code 255
OVERRIDE_KINDS  = ("override_start", "override_term", "override_duty")
LOOP_FILES      = {"termination": "term_cal.sv", "corrector": "dcc_loop.sv"}
LIMIT_PATTERN   = re.compile(r"parameter\s+int\s+SEPARATION_LIMIT\s*=\s*(\d+)")

FIGURE = re.compile(r"([a-z_][a-z0-9_]*) = (-?\d+)")

# figures of a case that tracks at equal trip codes
TOGGLE_STEPS  = ("term_steps", "dcc_steps")
TOGGLE_CODES  = ("term_lowest_code", "dcc_lowest_code", "term_highest_code", "dcc_highest_code")
TOGGLE_VALUES = ("term_worst_milliohm", "dcc_worst_residual_milli_pct")


class LogicBenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    kind: str
    name: str
    term: dict
    duty: dict
    second: dict = None
    timeout: int = DEFAULT_TIMEOUT
    timeout_expected: bool = False


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def temperature_label(temp_c):
    return f"m{-temp_c:g}" if temp_c < 0 else f"{temp_c:g}"


def point_name(corner, temp_c):
    return f"{corner}_{temperature_label(temp_c)}"


def term(corner="tt", temp_c=NOMINAL_C, **options):
    return {"loop": "termination", "corner": corner, "temp_c": temp_c} | options


def duty(corner="tt", temp_c=NOMINAL_C, **options):
    return {"loop": "corrector", "corner": corner, "temp_c": temp_c} | options


def separation_limits(rtl_dir=RTL_DIR):
    """Separation limit of each loop, as the RTL sets it."""
    limits = {}
    for loop, name in LOOP_FILES.items():
        path = Path(rtl_dir) / name
        if not path.is_file():
            raise LogicBenchError(f"missing source {path}")
        found = LIMIT_PATTERN.findall(path.read_text())
        if len(found) != 1:
            raise LogicBenchError(f"{name} gives {len(found)} separation limits, not one")
        limits[loop] = int(found[0])
    return limits


def tracking_offsets(limits):
    """Largest offset of each sign that calibrates at the cold end of the tracking cases."""
    cold = calibration.TEMPERATURES[0]
    return {(loop, sign): calibration.largest_offset_v(loop, "ss", cold, limits[loop], sign,
                                                       **({} if loop == "termination"
                                                          else {"input_error_pct": TRACK_INPUT_PCT}))
            for loop in calibration.LOOPS for sign in (1.0, -1.0)}


def cases(limits=None):
    limits = separation_limits() if limits is None else limits
    offsets = tracking_offsets(limits)
    cold, hot = calibration.TEMPERATURES
    listed = [Case("cal", point_name(corner, temp), term(corner, temp), duty(corner))
              for corner in calibration.CORNERS for temp in calibration.TEMPERATURES]

    # comparator offsets
    listed += [
        Case("cal", "offset_plus_20mv", term(offset_v=OFFSET_V), duty(offset_v=OFFSET_V)),
        Case("cal", "offset_minus_20mv", term(offset_v=-OFFSET_V), duty(offset_v=-OFFSET_V)),
        Case("cal", "three_sigma", term(offset_v=THREE_SIGMA_V), duty(offset_v=THREE_SIGMA_V)),
    ]

    # calibrations that cannot succeed, each followed by one that can
    listed += [
        Case("cal", "stuck_high", term(stuck="high"), duty(stuck="high")),
        Case("cal", "duty_45", term(), duty(input_error_pct=-5.0, buffer_error_pct=0.5, offset_v=OFFSET_V)),
        Case("cal", "stuck_low", term(stuck="low"), duty(stuck="low")),
        Case("cal", "duty_55", term(), duty(input_error_pct=5.0, buffer_error_pct=0.5, offset_v=OFFSET_V)),
        Case("cal", "range_high", term("ss", 105.0, scale=HIGH_LOT), duty("ss")),
        Case("track", "track_ss", term("ss", -40.0), duty("ss"), second=term("ss", 105.0)),
        Case("cal", "timeout", term(), duty(), timeout=SHORT_TIMEOUT, timeout_expected=True),
        Case("cal", "duty_beyond_range", term(), duty(input_error_pct=BEYOND_PCT, buffer_error_pct=BEYOND_PCT)),
        Case("cal", "duty_after_full_step", term(), duty(input_error_pct=NEAR_PROBE_PCT)),
    ]

    # Override written with the start, and held over one decision of each
    # search, at ss, 27 C and 55 % input, where a clean run gives TERM 21 and
    # DCC 100. Every search that it meets must fail.
    listed += [Case(kind, name, term("ss"), duty("ss", input_error_pct=TRACK_INPUT_PCT))
               for kind, name in zip(OVERRIDE_KINDS, ("override_at_start", "override_in_term_search",
                                                      "override_in_duty_search"))]

    # mode changes
    listed += [
        Case("override", "override_held", term(), duty()),
        Case("restart", "restart_sweep", term(), duty()),
        Case("steady", "equal_trips", term(), duty()),
        Case("toggle", "equal_trips_long", term("ss"), duty("ss", input_error_pct=TRACK_INPUT_PCT)),
    ]

    # tracking from one temperature end to the other at the largest accepted offset
    for sign, label in ((1.0, "plus"), (-1.0, "minus")):
        offset = offsets[("termination", sign)]
        listed.append(Case("track_term", f"track_term_{label}", term("ss", cold, offset_v=offset), duty("ss"),
                           second=term("ss", hot, offset_v=offset)))
    for sign, label in ((1.0, "plus"), (-1.0, "minus")):
        offset = offsets[("corrector", sign)]
        listed.append(Case("track_duty", f"track_duty_{label}", term("ss"),
                           duty("ss", temp_c=cold, input_error_pct=TRACK_INPUT_PCT, offset_v=offset),
                           second=duty("ss", temp_c=hot, input_error_pct=TRACK_INPUT_PCT, offset_v=offset)))

    # checker, override and a restart in data mode
    listed.append(Case("data", "data_mode", term(), duty(), second=duty(input_error_pct=5.0)))
    return listed


def corner_names():
    return [point_name(corner, temp) for corner in calibration.CORNERS for temp in calibration.TEMPERATURES]


def write_cases(folder, listed):
    """Tables of every case and the case file that logic_tb reads, in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for case in listed:
        files = []
        for role, options in (("term", case.term), ("duty", case.duty), ("second", case.second)):
            if options is None:
                files.append("-")
                continue
            file_name = f"{case.name}_{role}.mem"
            result = calibration.write_table(folder / file_name, **options)
            calibration.write_input(folder / f"{case.name}_{role}.input", result)
            files.append(file_name)
        lines.append(f"{case.kind} {case.name} {case.timeout} {int(case.timeout_expected)} {' '.join(files)}")
    path = folder / CASE_FILE
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Output of the testbenches
# ------------------------------------------------------------------------------

def figure_lines(lines, top, allowed):
    """name = value lines before the end line, each name once and every name allowed.

    The testbenches print a line for each failed check, which goes to the
    misses, and end with PASS or FAIL. Returns the figures, whether the end
    line said PASS, and the misses.
    """
    if not lines or lines[-1] not in (f"{top}: PASS", f"{top}: FAIL"):
        raise LogicBenchError(f"{top} did not end with its pass or fail line:\n" + "\n".join(lines))
    figures = {}
    misses = []
    for text in lines[:-1]:
        if text.startswith("check failed: "):
            misses.append(text)
            continue
        match = FIGURE.fullmatch(text)
        if match is None or not allowed(match.group(1)):
            raise LogicBenchError(f"unparsed line from {top}: {text!r}")
        if match.group(1) in figures:
            raise LogicBenchError(f"{top} printed {match.group(1)} twice")
        figures[match.group(1)] = int(match.group(2))
    return figures, lines[-1].endswith("PASS"), misses


def parse_bench(lines, names):
    """Counts of logic_tb, the codes it found in each named case, and the failed checks."""
    codes = {f"{loop}_code_{name}" for name in names for loop in ("term", "dcc")}
    codes |= {f"misses_{name}" for name in names}
    tracked = {f"tracked_code_{name}" for name in names}
    toggled = {f"{figure}_{name}" for name in names for figure in TOGGLE_STEPS + TOGGLE_CODES + TOGGLE_VALUES}
    counts = ("cases", "failures", "checks", "cal_fail_flagged", "decoded_errors_first_bit",
              "decoded_errors_other_bits")
    figures, passed, misses = figure_lines(lines, BENCH_TOP,
                                           lambda name: name in counts or name in codes or name in tracked
                                           or name in toggled)

    missing = [name for name in counts if name not in figures] + sorted(codes - set(figures))
    if missing:
        raise LogicBenchError(f"{BENCH_TOP} did not print {', '.join(missing)}")
    if figures["cases"] != len(names):
        raise LogicBenchError(f"{BENCH_TOP} ran {figures['cases']} cases of {len(names)}")
    if passed != (figures["failures"] == 0) or len(misses) != figures["failures"]:
        raise LogicBenchError(f"{BENCH_TOP} ended with {lines[-1]!r} with failures = {figures['failures']} "
                              f"and {len(misses)} failed checks listed")
    if passed and figures["checks"] < 1:
        raise LogicBenchError(f"{BENCH_TOP} passed with checks = {figures['checks']}")
    term_limit, duty_limit = calibration.TERM_CODES, calibration.DUTY_CODES
    for name in codes | (tracked & set(figures)):
        limit = term_limit if name.startswith("term") else duty_limit
        if name.startswith("misses_"):
            if not 0 <= figures[name] <= figures["failures"]:
                raise LogicBenchError(f"{name} = {figures[name]} is not a count of the failures")
        elif not 0 <= figures[name] < limit:
            raise LogicBenchError(f"{name} = {figures[name]} is not a code")
    for name in toggled & set(figures):
        if name.startswith(TOGGLE_STEPS) and figures[name] < 0:
            raise LogicBenchError(f"{name} = {figures[name]} is not a count")
        if name.startswith(TOGGLE_CODES) and not 0 <= figures[name] < (term_limit if name.startswith("term")
                                                                        else duty_limit):
            raise LogicBenchError(f"{name} = {figures[name]} is not a code")
    return figures, misses


def parse_reset(lines):
    counts = ("reset_unknown_outputs", "reset_value_mismatches")
    figures, passed, misses = figure_lines(lines, RESET_TOP,
                                           lambda name: name in counts or name == "reset_register_bits")
    missing = [name for name in counts if name not in figures]
    if missing:
        raise LogicBenchError(f"{RESET_TOP} did not print {', '.join(missing)}")
    if misses or passed != (figures["reset_unknown_outputs"] == 0 and figures["reset_value_mismatches"] == 0):
        raise LogicBenchError(f"{RESET_TOP} ended with {lines[-1]!r} against its counts")
    return figures


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def sources(rtl_dir, bench):
    rtl_dir = Path(rtl_dir)
    listed = [rtl_dir / name for name in LOGIC_SOURCES] + [rtl_dir / "bench" / f"{bench}.sv"]
    missing = [str(path) for path in listed if not path.is_file()]
    if missing:
        raise LogicBenchError(f"missing source {', '.join(missing)}")
    return listed


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def dead_band_figures(limits):
    """Largest accepted offset and the worst residual that tracking leaves, from the model at every corner."""
    figures = {}
    for loop, prefix in (("termination", "term"), ("corrector", "duty")):
        options = {} if loop == "termination" else {"input_error_pct": TRACK_INPUT_PCT}
        rows = [row for corner in calibration.CORNERS for sign in (1.0, -1.0)
                for row in calibration.dead_band(loop, corner, limits[loop], sign, **options)]
        figures[f"{prefix}_separation_limit_codes"] = limits[loop]
        figures[f"{prefix}_largest_offset_uv"] = round(max(abs(row["offset_v"]) for row in rows) * 1e6)
        unit = "milliohm" if loop == "termination" else "milli_pct"
        figures[f"{prefix}_tracked_residual_{unit}"] = round(max(abs(row["residual"]) for row in rows) * 1e3)
    return figures


def run(folder, rtl_dir=RTL_DIR, listed=None):
    """Write the tables, run both testbenches in folder and return the figures."""
    start = cpu_seconds()
    limits = separation_limits(rtl_dir)
    listed = cases(limits) if listed is None else listed
    names = [case.name for case in listed]
    if len(set(names)) != len(names):
        raise LogicBenchError("two cases share a name")

    folder = Path(folder).resolve()
    case_file = write_cases(folder, listed)
    bench, misses = parse_bench(words.run_icarus(BENCH_TOP, sources(rtl_dir, BENCH_TOP), folder,
                                                 [f"+cases={case_file.name}"]), names)
    reset = parse_reset(words.run_icarus(RESET_TOP, sources(rtl_dir, RESET_TOP), folder))

    # each failed check is named where the sign-off log keeps it
    for text in misses:
        print(f"logic: {text}", file=sys.stderr)

    figures = {"source": "rtl"}
    figures |= {name: bench[name] for name in ("cases", "failures", "checks", "cal_fail_flagged",
                                               "decoded_errors_first_bit", "decoded_errors_other_bits")}
    figures |= reset
    for name in names:
        figures[f"term_code_{name}"] = bench[f"term_code_{name}"]
        figures[f"dcc_code_{name}"] = bench[f"dcc_code_{name}"]
        figures[f"misses_{name}"] = bench[f"misses_{name}"]
        for figure in ("tracked_code",) + TOGGLE_STEPS + TOGGLE_CODES + TOGGLE_VALUES:
            if f"{figure}_{name}" in bench:
                figures[f"{figure}_{name}"] = bench[f"{figure}_{name}"]
    figures |= dead_band_figures(limits)
    figures["cpu_seconds"] = round(cpu_seconds() - start, 1)
    return figures


def measure():
    if "SIGNOFF_DIR" not in os.environ:
        raise CornerError("'SIGNOFF_DIR' is not set; run the bench through signoff sim or signoff run")
    return run(Path(os.environ["SIGNOFF_DIR"]))


if __name__ == "__main__":
    sys.exit(report("logic", measure, (OSError, ValueError, RuntimeError, subprocess.SubprocessError)))
