# ------------------------------------------------------------------------------
# termination.py    Termination calibration on the replica, comparator and logic
# ------------------------------------------------------------------------------

import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.corner import environment, report
from benches import shared
from benches.shared import CODE_BITS
from measure.waveforms import MeasureError, read_wrdata
from model import calibration
from stimulus import words

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

REFERENCE_A    = 100e-6
REFERENCE_OHM  = calibration.REPLICA_RATIO * calibration.TARGET_OHM   # the precision part off the chip
CODES          = calibration.TERM_CODES
TEMPERATURES   = calibration.TEMPERATURES
PIN_V          = 0.45            # pads pinned this far below vdd, about the operating common mode
PIN_STEP_V     = 0.02
CLOCK_S        = 4e-9            # logic clock, 250 MHz
CLOCK_EDGE_S   = 100e-12
CLOCK_OHM      = 100.0
FIRST_EDGE_S   = 1e-9            # deciding edge of slot 0, later slots one clock period each
CHANGE_S       = 0.5e-9          # code or swap change after the edge before, as the logic's flip-flops give it
READ_S         = 3.8e-9          # q read after its deciding edge, before the next
LINE_RAMP_S    = 200e-12         # select ramp, each thermometer line moves in a fifth of it
SWAP_RAMP_S    = 100e-12
MAX_STEP_S     = 1e-9
STEP_WINDOW    = 1               # codes either side of the crossing step
SAME_DEVICES_V = 20e-6            # largest difference of the replica between the two decks
BIAS_LINE_V    = 1.1             # about what bias_gen gives
CHECK_RELTOL   = 1e-6            # for that comparison
RELTOL         = 1e-3            # ngspice's default
SETTLED        = (0.1, 0.9)      # share of vdd that q must be beyond to count as settled

RTL_DIR        = words.RTL_DIR
LOGIC_SOURCES  = shared.LOGIC_SOURCES
BENCH_TOP      = "termination_tb"
LOGIC_NAMES    = ("term_code", "term_fail", "trip_straight", "trip_swapped", "term_code_tracked")


class TerminationBenchError(RuntimeError):
    pass


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def other_temperature(temp_c):
    """The end of the temperature range farther from temp_c, where the loop tracks to."""
    low, high = TEMPERATURES
    if not low <= temp_c <= high:
        raise TerminationBenchError(f"temperature {temp_c} C is outside {low:g} to {high:g} C")
    return high if temp_c - low < high - temp_c else low


def label(temp_c):
    return f"m{-temp_c:g}" if temp_c < 0 else f"{temp_c:g}"


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def slots():
    """Code and swap state of each slot: codes rising with the inputs straight, then falling swapped.

    Each slot lasts one clock period, so a code settles for less than the
    logic allows. The two passes run in opposite directions, so what is left
    of each step leans one way in the straight pass and the other way in the
    swapped one, and cancels in the mean of the trip codes.
    """
    return [(code, 0) for code in range(CODES)] + [(code, 1) for code in range(CODES - 1, -1, -1)]


def decision_times(count=None):
    """Deciding clock edge of each slot, and the time its q is read."""
    count = len(slots()) if count is None else count
    edges = FIRST_EDGE_S + np.arange(count) * CLOCK_S
    return edges, edges + READ_S


def pwl(levels, ramp):
    """PWL text of a level per slot, each change ramped from just after the edge before its own."""
    edges, _ = decision_times(len(levels))
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = edges[index - 1] + CHANGE_S
            points += [(start, levels[index - 1]), (start + ramp, levels[index])]
    return "PWL(" + " ".join(f"{time:.5e} {value:.5f}" for time, value in points) + ")"


def stop_time():
    _, reads = decision_times()
    return reads[-1] + CLOCK_S / 20


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(corner, temperatures, pads):
    """The pad deck sweeps the pads and the replica in DC, the decision deck runs the comparator.

    Both decks start alike, up to and with the replica and the reference,
    and then add their own block: the driver and its pads, or the
    comparator. Mismatch is drawn instance by instance in deck order, so
    the replica has the same devices in both, which the bench checks. The
    driver would double the cost of the transient, and the comparator's
    latch needs gmin stepping at every DC point at -40 C.
    """
    vdd = corner["vdd"]
    terms = " ".join(f"term{leg}" for leg in range(30, -1, -1))
    taps = " ".join(f"{tap}{bit}" for tap in ("pre", "main", "post") for bit in range(4, -1, -1))
    codes = [code for code, _ in slots()]
    swaps = [swap * vdd for _, swap in slots()]

    lines = [f"* termination bench, {'pads' if pads else 'decisions'}",
             f".include {corner['header'].resolve()}",
             f".include {corner['netlist'].resolve()}",
             "",
             f"vdd vdd 0 {vdd}",
             "",
             "* thermometer code from one select voltage, swept in DC and stepped in the transient",
             f"vselect term_select 0 dc 0 {pwl(codes, LINE_RAMP_S)}",
             *(f"bterm{leg} term{leg} 0 v = {vdd} * min(max((v(term_select) - {leg + 0.5}) * 5 + 0.5, 0), 1)"
               for leg in range(30, -1, -1)),
             "",
             "* replica against the precision reference part, which is ideal",
             f"iref vdd iref {REFERENCE_A}",
             f"rreference vdd reference_pin {REFERENCE_OHM}",
             "xreference_pad reference_pin rref vdd 0 tx_pad",
             f"xreplica {terms} rref iref cmpp cmpn vdd 0 term_replica",
             ""]
    if pads:
        # The tails are off, so the driver's bias line only needs a level.
        # bias_gen is left out, because its loop needs gmin stepping at every
        # DC point at -40 C.
        lines += ["* driver with its tails off, and the pads pinned at the operating common mode",
                  f"vbias vbn_drv 0 {BIAS_LINE_V}",
                  *(f"v{pin} {pin} 0 0" for pin in taps.split()),
                  f"xdriver vdd vdd vdd vdd vdd vdd {taps} {terms} vbn_drv corep coren vdd 0 tx_driver",
                  "xpadp padp corep vdd 0 tx_pad",
                  "xpadn padn coren vdd 0 tx_pad",
                  f"vpinp padp 0 {vdd - PIN_V}",
                  "vpinn padn padp 0",
                  ""]
    else:
        lines += ["* comparator: a 1 when the replica lies above the reference, which asks for a higher code",
                  f"vclock clock_source 0 PULSE(0 {vdd} {FIRST_EDGE_S - CLOCK_EDGE_S / 2:.4e} {CLOCK_EDGE_S:.1e} "
                  f"{CLOCK_EDGE_S:.1e} {CLOCK_S / 2 - CLOCK_EDGE_S:.4e} {CLOCK_S:.1e})",
                  f"rclock clock_source clock {CLOCK_OHM}",
                  f"vswap swap 0 dc 0 {pwl(swaps, SWAP_RAMP_S)}",
                  "xcomparator cmpn cmpp swap clock q vdd 0 comparator",
                  ""]

    low, high = vdd - PIN_V - PIN_STEP_V / 2, vdd - PIN_V + PIN_STEP_V / 2
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if pads:
        control.append("save v(term_select) i(vpinp) i(vpinn) v(cmpn) v(cmpp)")
    else:
        control.append("save v(term_select) v(cmpn) v(cmpp) v(q) v(swap)")

    # The replica first, to a tight tolerance, at both ends of the code range
    # in both decks. No DC analysis follows a transient, which would read
    # wrong currents without a reset.
    control.append(f"option reltol = {CHECK_RELTOL:.0e}")
    for temp_c in temperatures:
        control.append(f"option temp = {temp_c:g}")
        for code in (0, CODES - 1):
            control += [f"alter vselect dc = {code}",
                        "op",
                        "let error = v(cmpn) - v(cmpp)",
                        f"echo replica_{'pads_' if pads else ''}{label(temp_c)}_{code} = $&error"]
    control += ["alter vselect dc = 0", f"option reltol = {RELTOL:.0e}", ""]

    for temp_c in temperatures:
        name = label(temp_c)
        control.append(f"option temp = {temp_c:g}")
        if pads:
            control += [f"dc vselect 0 {CODES - 1} 1 vpinp {low:.4f} {high:.4f} {PIN_STEP_V}",
                        "let error = v(cmpn) - v(cmpp)",
                        "let select = v(term_select)",
                        "let common = v(cmpp)",
                        f"wrdata sweep_{name}.txt select i(vpinp) i(vpinn) error common"]
        else:
            control += [f"tran 10p {stop_time():.5e} 0 {MAX_STEP_S:.0e}",
                        "let error = v(cmpn) - v(cmpp)",
                        f"wrdata decisions_{name}.txt v(q) v(swap) v(term_select) error"]
        control.append("")
    control += ["echo termination_bench_done", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


_ERROR = re.compile(r"^\s*(error|.*\berror:)|simulation\(s\) aborted|timestep too small|\bfailed\b", re.I | re.M)
_LINE = re.compile(r"^(replica_\w+) = (\S+)$", re.M)


def run_deck(folder, name, text, outputs):
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    for stale in outputs:
        (folder / stale).unlink(missing_ok=True)
    deck_path.write_text(text)
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = log_path.read_text(errors="replace")
    bad = [found.group(0).strip() for found in _ERROR.finditer(log_text)]
    if done.returncode != 0 or bad:
        raise TerminationBenchError(f"ngspice failed ({done.returncode}) on {deck_path}: " + "; ".join(bad[:5]))
    if "termination_bench_done" not in log_text:
        raise TerminationBenchError(f"ngspice stopped before the end of the control block; see {log_path}")
    values = {}
    for name, value in _LINE.findall(log_text):
        if name in values:
            raise TerminationBenchError(f"{name} is printed twice in {log_path}")
        values[name] = float(value)
    return values


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sweep:
    """Pad resistance of each side and comparator input at every code, from the DC sweep."""

    r_p: np.ndarray
    r_n: np.ndarray
    error_v: np.ndarray       # v(cmpn) - v(cmpp): positive while the replica lies above the reference
    common_v: np.ndarray      # v(cmpp)


def pad_sweep(select, current_both, current_n, error, common, step_v=PIN_STEP_V):
    """Resistances from the pin currents at two pin voltages, every code at the lower one first.

    vpinp carries the current of both pads, vpinn that of the n pad alone.
    """
    columns = [np.asarray(column, float) for column in (select, current_both, current_n, error, common)]
    if any(column.shape != (2 * CODES,) for column in columns):
        raise MeasureError(f"the sweep must hold {2 * CODES} rows of every column")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise MeasureError("the sweep holds a value that is not finite")
    select, current_both, current_n, error, common = (column.reshape(2, CODES) for column in columns)
    if not np.allclose(select, np.arange(CODES)[None, :], atol=1e-6):
        raise MeasureError(f"the sweep rows are not codes 0 to {CODES - 1} at one pin voltage, then at the other")
    current_p = current_both - current_n
    resistance = []
    for current in (current_p, current_n):
        drop = current[0] - current[1]
        if np.any(drop <= 0):
            raise MeasureError("a pad current does not fall as the pin voltage rises")
        resistance.append(step_v / drop)
    return Sweep(r_p=resistance[0], r_n=resistance[1], error_v=error.mean(axis=0), common_v=common.mean(axis=0))


def crossing_code(error_v):
    """First code at which the replica lies at or below the reference, the code count if none does."""
    below = np.flatnonzero(np.asarray(error_v, float) <= 0)
    return int(below[0]) if below.size else len(error_v)


def step_mv(error_v, window=STEP_WINDOW):
    """Smallest change of the comparator input between neighbouring codes around the crossing.

    The error must fall with every code, because each leg lowers the replica.
    """
    error_v = np.asarray(error_v, float)
    steps = error_v[:-1] - error_v[1:]
    if np.any(steps <= 0):
        raise MeasureError(f"the comparator input does not fall with every code (code {int(np.argmin(steps))})")
    crossing = min(max(crossing_code(error_v), 1), len(error_v) - 1)
    first, last = max(crossing - 1 - window, 0), min(crossing - 1 + window, len(steps) - 1)
    return float(np.min(steps[first:last + 1])) * 1e3


def sample_decisions(time, q, swap, select, vdd, edges, reads, expected):
    """Comparator output at each read time, checked against the slot it belongs to.

    expected holds the code and swap state of each slot, which the select and
    swap sources must show at the deciding edge. Returns the straight and
    swapped outputs at every code and the count of outputs not yet settled.
    """
    time, q, swap, select = (np.asarray(column, float) for column in (time, q, swap, select))
    if len({column.shape for column in (time, q, swap, select)}) != 1 or time.ndim != 1 or time.size < 2:
        raise MeasureError("the transient columns differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the transient time does not increase")
    if reads[-1] > time[-1] or edges[0] < time[0]:
        raise MeasureError(f"the transient ends at {time[-1]:.3e} s, before the last read at {reads[-1]:.3e} s")
    codes = np.array([code for code, _ in expected])
    swaps = np.array([state for _, state in expected])
    seen_codes = np.interp(edges, time, select)
    seen_swaps = np.interp(edges, time, swap) / vdd
    if np.any(np.abs(seen_codes - codes) > 1e-3) or np.any(np.abs(seen_swaps - swaps) > 1e-3):
        raise MeasureError("the code or swap state at a deciding edge is not that of its slot")

    level = np.interp(reads, time, q) / vdd
    unsettled = int(np.sum((level > SETTLED[0]) & (level < SETTLED[1])))
    decided = (level > 0.5).astype(int)
    straight = np.zeros(CODES, int)
    swapped = np.zeros(CODES, int)
    straight[codes[swaps == 0]] = decided[swaps == 0]
    swapped[codes[swaps == 1]] = decided[swaps == 1]
    if sorted(codes[swaps == 0]) != list(range(CODES)) or sorted(codes[swaps == 1]) != list(range(CODES)):
        raise MeasureError("the slots do not cover every code in both swap states")
    return straight, swapped, unsettled


def decision_table(corner_name, temp_c, sweep, straight, swapped):
    """The decisions in the logic's table format, with the mean pad resistance as the value."""
    values = (sweep.r_p + sweep.r_n) / 2
    true_code = crossing_code(sweep.error_v)
    return calibration.Table(loop="termination", corner=corner_name, temp_c=float(temp_c), offset_v=0.0,
                             stuck=None, error_v=sweep.error_v, straight=np.asarray(straight, int),
                             swapped=np.asarray(swapped, int), values=values, true_code=true_code,
                             window=calibration.WINDOW_OHM)


def same_devices(pad_error_v, decision_error_v, limit_v=SAME_DEVICES_V):
    """Both decks must give the same comparator input at the same codes.

    Mismatch moves it by a millivolt or more and the solver by microvolts, so
    a larger difference means that the decks drew other devices.
    """
    pad_error_v, decision_error_v = (np.asarray(error, float) for error in (pad_error_v, decision_error_v))
    if pad_error_v.shape != decision_error_v.shape or pad_error_v.size == 0:
        raise MeasureError("the replica checks of the two decks do not pair up")
    worst = float(np.max(np.abs(pad_error_v - decision_error_v)))
    if not worst <= limit_v:
        raise MeasureError(f"the two decks differ by {worst * 1e6:.3f} uV at the comparator, "
                           "so they did not draw the same devices")


def replica_check(values, temp_c, pads):
    names = [f"replica_{'pads_' if pads else ''}{label(temp_c)}_{code}" for code in (0, CODES - 1)]
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"the run printed no {', '.join(missing)}")
    return [values[name] for name in names]


# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

def parse_logic(lines):
    """name = value lines of termination_tb, each name once, then its end line."""
    if not lines or lines[-1] != f"{BENCH_TOP}: DONE":
        raise TerminationBenchError(f"{BENCH_TOP} did not end with its end line:\n" + "\n".join(lines))
    found = {}
    for text in lines[:-1]:
        match = re.fullmatch(r"([a-z_]+) = (\d+)", text)
        if match is None or match.group(1) not in LOGIC_NAMES:
            raise TerminationBenchError(f"unparsed line from {BENCH_TOP}: {text!r}")
        if match.group(1) in found:
            raise TerminationBenchError(f"{BENCH_TOP} printed {match.group(1)} twice")
        found[match.group(1)] = int(match.group(2))
    missing = [name for name in LOGIC_NAMES if name not in found]
    if missing:
        raise TerminationBenchError(f"{BENCH_TOP} did not print {', '.join(missing)}")
    for name in ("term_code", "term_code_tracked"):
        if not 0 <= found[name] < CODES:
            raise TerminationBenchError(f"{name} = {found[name]} is not a code")
    for name in ("trip_straight", "trip_swapped"):
        if not 0 <= found[name] <= CODES:
            raise TerminationBenchError(f"{name} = {found[name]} is not a trip code")
    if found["term_fail"] not in (0, 1):
        raise TerminationBenchError(f"term_fail = {found['term_fail']} is not a flag")
    return found


def table_text(result):
    """The logic's table of a transistor decision run, titled as such.

    The model's title line would claim a comparator offset of zero.
    """
    body = calibration.table_text(result).split("\n", 1)[1]
    return f"// termination decisions at {result.corner}, {result.temp_c:g} C, transistor comparator\n" + body


def run_logic(folder, calibrate, track, rtl_dir=RTL_DIR):
    """Calibrate cotbin_logic on one table and let it track to the other."""
    rtl_dir = Path(rtl_dir)
    sources = [rtl_dir / name for name in LOGIC_SOURCES] + [rtl_dir / "bench" / f"{BENCH_TOP}.sv"]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise TerminationBenchError(f"missing source {', '.join(missing)}")
    files = []
    for name, result in (("calibrate", calibrate), ("track", track)):
        path = folder / f"table_{name}.mem"
        path.write_text(table_text(result))
        files.append(f"+{name}={path.name}")
    return parse_logic(words.run_icarus(BENCH_TOP, sources, folder, files, {"CODE_BITS": CODE_BITS}))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_point(folder, corner, temp_c, pad_values, decision_values):
    name = label(temp_c)
    same_devices(replica_check(pad_values, temp_c, True), replica_check(decision_values, temp_c, False))
    table = read_wrdata(folder / f"sweep_{name}.txt")
    sweep = pad_sweep(table["select"], table["i(vpinp)"], table["i(vpinn)"], table["error"], table["common"])
    table = read_wrdata(folder / f"decisions_{name}.txt")
    edges, reads = decision_times()
    straight, swapped, unsettled = sample_decisions(table["time"], table["v(q)"], table["v(swap)"],
                                                    table["v(term_select)"], corner["vdd"], edges, reads, slots())
    return sweep, decision_table(corner["corner"], temp_c, sweep, straight, swapped), unsettled


def measure():
    start = cpu_seconds()
    corner = environment()
    folder = corner["folder"]
    temperatures = (corner["temp"], other_temperature(corner["temp"]))
    names = [label(temp_c) for temp_c in temperatures]
    pad_values = run_deck(folder, "termination_pads", deck(corner, temperatures, pads=True),
                          [f"sweep_{name}.txt" for name in names])
    decision_values = run_deck(folder, "termination_decisions", deck(corner, temperatures, pads=False),
                               [f"decisions_{name}.txt" for name in names])

    sweep, table, unsettled = read_point(folder, corner, temperatures[0], pad_values, decision_values)
    sweep_tracked, table_tracked, unsettled_tracked = read_point(folder, corner, temperatures[1], pad_values,
                                                                 decision_values)
    logic = run_logic(folder, table, table_tracked)

    code, tracked = logic["term_code"], logic["term_code_tracked"]
    crossing = crossing_code(sweep.error_v)
    nearest = int(np.argmin(np.abs((sweep.r_p + sweep.r_n) / 2 - calibration.TARGET_OHM)))
    return {"source": "schematic",
            "temp_c": corner["temp"],
            "r_p_ohm": round(float(sweep.r_p[code]), 3),
            "r_n_ohm": round(float(sweep.r_n[code]), 3),
            "cal_failed": logic["term_fail"],
            "term_code": code,
            "trip_straight": logic["trip_straight"],
            "trip_swapped": logic["trip_swapped"],
            "step_mv": round(min(step_mv(sweep.error_v), step_mv(sweep_tracked.error_v)), 3),
            "replica_code": crossing,
            "pad_code_50": nearest,
            "replica_drop_v": round(corner["vdd"] - float(sweep.common_v[min(crossing, CODES - 1)]), 4),
            "decisions_unsettled": unsettled + unsettled_tracked,
            "temp_tracked_c": temperatures[1],
            "r_p_tracked_ohm": round(float(sweep_tracked.r_p[tracked]), 3),
            "r_n_tracked_ohm": round(float(sweep_tracked.r_n[tracked]), 3),
            "term_code_tracked": tracked,
            "cpu_seconds": round(cpu_seconds() - start, 1)}


if __name__ == "__main__":
    sys.exit(report("termination", measure, (TerminationBenchError, MeasureError, calibration.CalibrationError,
                                             words.WordsError, OSError, ValueError, RuntimeError,
                                             subprocess.SubprocessError)))
