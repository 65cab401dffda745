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
CLOCK_S        = shared.CLOCK_PERIOD_NS * 1e-9
CLOCK_EDGE_S   = 100e-12
CLOCK_OHM      = 100.0
FIRST_EDGE_S   = 1e-9            # launch edge of each run's change
CHANGE_S       = shared.LAUNCH_NS * 1e-9
READ_BEFORE_S  = 0.2e-9          # q read this long before the synchroniser's sampling edge
LINE_RAMP_S    = 200e-12         # select ramp, each thermometer line moves in a fifth of it
SWAP_RAMP_S    = 100e-12
MAX_STEP_S     = 1e-9
SETTLE_STEP_S  = 50e-12          # ceiling of the settling runs
SETTLE_RUN     = 12              # logic periods, over 12 time constants of the replica node
FINAL_S        = 4e-9            # end of a settling run, whose mean is its final value
SETTLE_STEPS   = {"rise": (0, CODES - 1), "fall": (CODES - 1, CODES // 2)}   # range-end check, first probe
STEP_WINDOW    = 1               # codes either side of the crossing step
SAME_DEVICES_V = 20e-6           # largest difference of the replica between the two decks
BIAS_LINE_V    = 1.1             # about what bias_gen gives
CHECK_RELTOL   = 1e-6            # for that comparison
RELTOL         = 1e-3            # ngspice's default
SETTLED        = (0.1, 0.9)      # share of vdd that q must be beyond to count as settled
UNFILLED       = 0xF             # table word of an entry not simulated
ROUND_LIMIT    = 8               # decision decks a point may take

RTL_DIR        = words.RTL_DIR
LOOP_FILE      = "term_cal.sv"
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


def loop_design(rtl_dir=RTL_DIR):
    """Fallback code, separation limit and wait of the termination loop, read from the logic."""
    fallback = shared.parameter(Path(rtl_dir) / LOOP_FILE, "FALLBACK")
    if not 0 <= fallback < CODES:
        raise TerminationBenchError(f"fallback code {fallback} is not a code")
    separation_limit = shared.parameter(Path(rtl_dir) / LOOP_FILE, "SEPARATION_LIMIT")
    return fallback, separation_limit, shared.loop_wait(LOOP_FILE, rtl_dir)


# ------------------------------------------------------------------------------
# Entries
# ------------------------------------------------------------------------------

@dataclass(frozen=True, order=True)
class Entry:
    """A decision at code and swap, taken after a change from the code and swap held before it."""

    code: int
    swap: int
    previous: int
    previous_swap: int


def predicted_decision(error_v, entry):
    """Comparator output on a settled replica, from the DC sweep: straight 1 above the reference, swapped 0."""
    return int(error_v[entry.code] > 0) ^ entry.swap


def calibration_walk(decide, fallback, codes=CODES):
    """Entries that both searches of cal_search read on decide, in order, and the two trip codes.

    decide gives the comparator output of an entry. Each entry holds the
    code and swap in use before it, so the top code is read after code 0
    and, when every probe says 1, again after code 30 as the last probe.
    """
    top = codes - 1
    reads, trips = [], []
    held = (fallback, 0)
    for swap in (0, 1):
        code, probe, phase = 0, codes // 2, "low end"
        while True:
            entry = Entry(code, swap, *held)
            reads.append(entry)
            held = (code, swap)
            high = decide(entry) ^ swap

            # range ends, then one bit a step from the top
            if phase == "low end":
                if not high:
                    trip = 0
                    break
                code, phase = top, "high end"
            elif phase == "high end":
                if high:
                    trip = codes
                    break
                code, phase = probe, "bits"
            else:
                kept = code if high else code & ~probe
                if probe == 1:
                    trip = kept + 1
                    break
                probe >>= 1
                code = kept | probe
        trips.append(trip)
    return reads, tuple(trips)


def calibrated_code(trips, fallback, separation_limit, codes=CODES):
    """Code that the calibration loads, and whether it failed: the mean of the trip codes rounded down."""
    straight, swapped = trips
    if {straight, swapped} & {0, codes} or abs(straight - swapped) > separation_limit:
        return fallback, True
    return (straight + swapped) // 2, False


def tracking_walk(decide, start, codes=CODES):
    """Entries that tracking reads from start on decide, and the codes it visits in order.

    The walk follows the code for as long as the verdicts ask for a step,
    whatever the time that steps and rests take, and stops where it holds
    or comes back to a code already visited. A testbench that tracks for a
    limited time reads a part of these entries.
    """
    reads, visited = [], [start]
    code = start
    while True:
        straight, swapped = Entry(code, 0, code, 0), Entry(code, 1, code, 0)
        reads += [straight, swapped]
        high_straight, high_swapped = decide(straight), decide(swapped) ^ 1
        if high_straight and high_swapped and code < codes - 1:
            code += 1
        elif not high_straight and not high_swapped and code > 0:
            code -= 1
        else:
            break
        if code in visited:
            break
        visited.append(code)
    return reads, visited


@dataclass(frozen=True)
class Reads:
    """What the logic reads at one point on given decisions."""

    calibration: list
    trips: tuple
    code: int
    failed: bool
    tracking: list = ()
    visited: list = ()


def logic_reads(decide_at, temperatures, fallback, separation_limit):
    """Both searches at the first temperature and, when there is a second, tracking there from the calibrated code.

    Tracking stays off after a failed calibration.
    """
    first, *others = temperatures
    calibration, trips = calibration_walk(decide_at(first), fallback)
    code, failed = calibrated_code(trips, fallback, separation_limit)
    if not others or failed:
        return Reads(calibration, trips, code, failed)
    tracking, visited = tracking_walk(decide_at(others[0]), code)
    return Reads(calibration, trips, code, failed, tracking, visited)


def fill_decisions(reads_of, simulate, round_limit):
    """Decisions of everything that reads_of names, simulated in rounds until it names nothing new.

    reads_of takes the decisions found so far and gives (temperature,
    entry) pairs. simulate takes the deck's index and the missing pairs and
    gives their decisions.
    """
    def missing(found):
        return [read for read in dict.fromkeys(reads_of(found)) if read not in found]

    found = {}
    for deck_index in range(round_limit):
        wanted = missing(found)
        if not wanted:
            return found
        decided = simulate(deck_index, wanted)
        absent = [read for read in wanted if read not in decided]
        if absent:
            raise TerminationBenchError(f"decision deck {deck_index} gave no decision for {absent[0]}")
        found.update(decided)
    wanted = missing(found)
    if wanted:
        raise TerminationBenchError(f"the logic still reads {len(wanted)} decisions not simulated after "
                                    f"{round_limit} decision decks, first {wanted[0]}")
    return found


def read_time(wait_cycles):
    return FIRST_EDGE_S + wait_cycles * CLOCK_S - READ_BEFORE_S


def entry_stop(wait_cycles):
    return FIRST_EDGE_S + wait_cycles * CLOCK_S + CLOCK_S / 20


def settle_stop():
    return FIRST_EDGE_S + CHANGE_S + SETTLE_RUN * CLOCK_S


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def shared_lines(corner, header):
    """Both decks alike up to and with the replica and the reference.

    Mismatch is drawn instance by instance in deck order, so the replica
    has the same devices in both, which the bench checks.
    """
    vdd = corner["vdd"]
    terms = " ".join(f"term{leg}" for leg in range(30, -1, -1))
    return [header,
            f".include {corner['header'].resolve()}",
            f".include {corner['netlist'].resolve()}",
            "",
            f"vdd vdd 0 {vdd}",
            "",
            "* thermometer code: the held code from one select voltage, and a step on top of it",
            "vselect term_select select_step dc 0",
            *(f"bterm{leg} term{leg} 0 v = {vdd} * min(max((v(term_select) - {leg + 0.5}) * 5 + 0.5, 0), 1)"
              for leg in range(30, -1, -1)),
            "",
            "* replica against the precision reference part, which is ideal",
            f"iref vdd iref {REFERENCE_A}",
            f"rreference vdd reference_pin {REFERENCE_OHM}",
            "xreference_pad reference_pin rref vdd 0 tx_pad",
            f"xreplica {terms} rref iref cmpp cmpn vdd 0 term_replica",
            ""]


def replica_checks(temperatures, pads):
    """The replica at both ends of the code range, to a tight tolerance, before any transient.

    No DC analysis follows a transient, which would read wrong currents
    without a reset.
    """
    control = [f"option reltol = {CHECK_RELTOL:.0e}"]
    for temp_c in temperatures:
        control.append(f"option temp = {temp_c:g}")
        for code in (0, CODES - 1):
            control += [f"alter vselect dc = {code}",
                        "op",
                        "let error = v(cmpn) - v(cmpp)",
                        f"echo replica_{'pads_' if pads else ''}{label(temp_c)}_{code} = $&error"]
    return control + ["alter vselect dc = 0", f"option reltol = {RELTOL:.0e}", ""]


def deck(corner, temperatures):
    """The pad deck: the pads and the replica swept in DC.

    The driver's tails are off, so its bias line only needs a level.
    bias_gen is left out, because its loop needs gmin stepping at every DC
    point at -40 C.
    """
    vdd = corner["vdd"]
    terms = " ".join(f"term{leg}" for leg in range(30, -1, -1))
    taps = " ".join(f"{tap}{bit}" for tap in ("pre", "main", "post") for bit in range(4, -1, -1))
    lines = shared_lines(corner, "* termination bench, pads")
    lines += ["vstep select_step 0 0",
              "",
              "* driver with its tails off, and the pads pinned at the operating common mode",
              f"vbias vbn_drv 0 {BIAS_LINE_V}",
              *(f"v{pin} {pin} 0 0" for pin in taps.split()),
              f"xdriver vdd vdd vdd vdd vdd vdd {taps} {terms} vbn_drv corep coren vdd 0 tx_driver",
              "xpadp padp corep vdd 0 tx_pad",
              "xpadn padn coren vdd 0 tx_pad",
              f"vpinp padp 0 {vdd - PIN_V}",
              "vpinn padn padp 0",
              ""]

    low, high = vdd - PIN_V - PIN_STEP_V / 2, vdd - PIN_V + PIN_STEP_V / 2
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "save v(term_select) i(vpinp) i(vpinn) v(cmpn) v(cmpp)", *replica_checks(temperatures, True)]
    for temp_c in temperatures:
        control += [f"option temp = {temp_c:g}",
                    f"dc vselect 0 {CODES - 1} 1 vpinp {low:.4f} {high:.4f} {PIN_STEP_V}",
                    "let error = v(cmpn) - v(cmpp)",
                    "let select = v(term_select)",
                    "let common = v(cmpp)",
                    f"wrdata sweep_{label(temp_c)}.txt select i(vpinp) i(vpinn) error common",
                    ""]
    control += ["echo termination_bench_done", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


@dataclass(frozen=True)
class Run:
    """One transient of the decision deck."""

    name: str
    temp_c: float
    entry: Entry
    clock_on: bool
    stop_s: float
    max_step_s: float


def entry_runs(reads, first_index, wait_cycles):
    """One run for each (temperature, entry), grouped by temperature in the order given, numbered on from first_index."""
    order = list(dict.fromkeys(temp_c for temp_c, _ in reads))
    reads = sorted(reads, key=lambda read: order.index(read[0]))
    return [Run(f"entry_{label(temp_c)}_{first_index + index}", temp_c, entry, True, entry_stop(wait_cycles),
                MAX_STEP_S) for index, (temp_c, entry) in enumerate(reads)]


def settle_runs(temp_c):
    """The range-end check and the first probe, with the comparator clock held low."""
    return [Run(f"settle_{label(temp_c)}_{name}", temp_c, Entry(after, 0, before, 0), False, settle_stop(),
                SETTLE_STEP_S) for name, (before, after) in SETTLE_STEPS.items()]


def decision_deck(corner, temperatures, runs):
    """The decision deck: one transient a run, each from the operating point at the code held before it.

    The comparator's latch needs gmin stepping at every DC point at -40 C,
    so it stays out of the pad deck's sweep.
    """
    vdd = corner["vdd"]
    change = FIRST_EDGE_S + CHANGE_S
    lines = shared_lines(corner, "* termination bench, decisions")
    lines += ["* step to the next code, launched after the first clock edge",
              f"vgate gate 0 dc 0 PWL(0 0 {change:.5e} 0 {change + LINE_RAMP_S:.5e} 1)",
              "vjump jump 0 dc 0",
              "bstep select_step 0 v = v(gate) * v(jump)",
              "",
              "* swap state before and after the change",
              f"vswap_gate swap_gate 0 dc 0 PWL(0 0 {change:.5e} 0 {change + SWAP_RAMP_S:.5e} 1)",
              "vswap_from swap_from 0 dc 0",
              "vswap_to swap_to 0 dc 0",
              "bswap swap 0 v = v(swap_from) + v(swap_gate) * (v(swap_to) - v(swap_from))",
              "",
              "* comparator on the logic's clock: a 1 when the replica lies above the reference",
              f"vclock clock_pulse 0 PULSE(0 {vdd} {FIRST_EDGE_S - CLOCK_EDGE_S / 2:.4e} {CLOCK_EDGE_S:.1e} "
              f"{CLOCK_EDGE_S:.1e} {CLOCK_S / 2 - CLOCK_EDGE_S:.4e} {CLOCK_S:.1e})",
              "vclock_on clock_on 0 dc 1",
              "bclock clock_source 0 v = v(clock_pulse) * v(clock_on)",
              f"rclock clock_source clock {CLOCK_OHM}",
              "xcomparator cmpn cmpp swap clock q vdd 0 comparator",
              ""]

    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "save v(term_select) v(cmpn) v(cmpp) v(q) v(swap)", *replica_checks(temperatures, False)]
    temp_c = None
    for run in runs:
        if run.temp_c != temp_c:
            temp_c = run.temp_c
            control.append(f"option temp = {temp_c:g}")
        entry = run.entry
        control += [f"alter vselect dc = {entry.previous}",
                    f"alter vjump dc = {entry.code - entry.previous}",
                    f"alter vswap_from dc = {entry.previous_swap * vdd:.4f}",
                    f"alter vswap_to dc = {entry.swap * vdd:.4f}",
                    f"alter vclock_on dc = {1 if run.clock_on else 0}",
                    f"tran 10p {run.stop_s:.5e} 0 {run.max_step_s:.0e}",
                    "let error = v(cmpn) - v(cmpp)",
                    f"wrdata {run.name}.txt v(q) v(swap) v(term_select) error"]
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


def entry_decision(time, q, swap, select, vdd, entry, read_s):
    """Comparator output at the read time, and whether it had settled, after the entry's own change."""
    time, q, swap, select = (np.asarray(column, float) for column in (time, q, swap, select))
    if len({column.shape for column in (time, q, swap, select)}) != 1 or time.ndim != 1 or time.size < 2:
        raise MeasureError("the transient columns differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the transient time does not increase")
    if not time[0] <= read_s <= time[-1]:
        raise MeasureError(f"the transient ends at {time[-1]:.3e} s, before its read at {read_s:.3e} s")
    before = (select[0], swap[0] / vdd)
    after = (float(np.interp(read_s, time, select)), float(np.interp(read_s, time, swap)) / vdd)
    if (abs(before[0] - entry.previous) > 1e-3 or abs(before[1] - entry.previous_swap) > 1e-3
            or abs(after[0] - entry.code) > 1e-3 or abs(after[1] - entry.swap) > 1e-3):
        raise MeasureError(f"the run of code {entry.code}, swap {entry.swap} after code {entry.previous}, "
                           f"swap {entry.previous_swap} went from {before[0]:.3f}, {before[1]:.3f} "
                           f"to {after[0]:.3f}, {after[1]:.3f}")
    level = float(np.interp(read_s, time, q)) / vdd
    return int(level > 0.5), not SETTLED[0] < level < SETTLED[1]


def table_columns(found, reads, codes=CODES):
    """Straight and swapped columns of the logic's table, with the decisions read and UNFILLED elsewhere.

    The table holds one decision a code and swap state, so a search that
    reads the top code twice and gets two answers cannot be replayed.
    """
    columns = np.full((2, codes), UNFILLED, int)
    for entry in reads:
        decided = found[entry]
        held = columns[entry.swap, entry.code]
        if held != UNFILLED and held != decided:
            raise TerminationBenchError(f"code {entry.code} decides {held} and {decided} in swap state {entry.swap} "
                                        "on two reads, which one table cannot hold")
        columns[entry.swap, entry.code] = decided
    return columns[0], columns[1]


def half_step_v(error_v, code):
    """Half the smaller step of the comparator input on either side of code."""
    error_v = np.asarray(error_v, float)
    steps = error_v[:-1] - error_v[1:]
    near = steps[max(code - 1, 0):min(code, len(steps) - 1) + 1]
    if near.size == 0 or np.any(near <= 0):
        raise MeasureError(f"the comparator input does not fall on either side of code {code}")
    return float(np.min(near)) / 2


def settle_time(time, error, start_s, band_v, final_s=FINAL_S):
    """Time from start_s after which error stays within band_v of its final value, the mean of its last final_s."""
    time, error = np.asarray(time, float), np.asarray(error, float)
    if time.shape != error.shape or time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the settling run's columns are garbled")
    if not band_v > 0:
        raise MeasureError("the settling band is not positive")
    if time[0] > start_s or time[-1] - start_s < 2 * final_s:
        raise MeasureError("the settling run is shorter than twice its end window")
    end = time >= time[-1] - final_s
    final_v = np.trapezoid(error[end], time[end]) / (time[end][-1] - time[end][0])
    outside = np.flatnonzero((time >= start_s) & (np.abs(error - final_v) > band_v))
    if outside.size == 0:
        return 0.0
    if end[outside[-1]]:
        raise MeasureError("the replica has not settled by the end of its run")
    return float(time[outside[-1] + 1] - start_s)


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


def check_walks(logic, reads):
    """The logic must end where the walks that chose the simulated decisions end."""
    planned = {"trip_swapped": reads.trips[1], "term_code": reads.code, "term_fail": int(reads.failed)}
    wrong = [f"{name} {logic[name]}, planned {value}" for name, value in planned.items() if logic[name] != value]
    tracked = reads.visited or [reads.code]
    if logic["term_code_tracked"] not in tracked:
        wrong.append(f"term_code_tracked {logic['term_code_tracked']}, not among the codes {tracked} of the walk")
    if wrong:
        raise TerminationBenchError("the logic left the walks that chose the decisions: " + "; ".join(wrong))


def table_text(result):
    """The logic's table of a transistor decision run, titled as such.

    The model's title line would claim a comparator offset of zero.
    """
    body = calibration.table_text(result).split("\n", 1)[1]
    return (f"// termination decisions at {result.corner}, {result.temp_c:g} C, transistor comparator\n"
            f"// {UNFILLED:x} marks an entry off the walks of the logic, which the testbench must not read\n" + body)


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

class DecisionDecks:
    """Decision decks of one point in turn, each checked against the pad deck's replica."""

    def __init__(self, corner, temperatures, sweeps, pad_values, wait, settle):
        self.corner = corner
        self.temperatures = temperatures
        self.sweeps = sweeps
        self.pad_values = pad_values
        self.wait = wait
        self.settle = settle
        self.entries = 0
        self.unsettled = 0
        self.settling = {}

    def simulate(self, deck_index, missing):
        """Decisions of the missing (temperature, entry) pairs, and the settling runs in the first deck."""
        folder, wait = self.corner["folder"], self.wait
        runs = entry_runs(missing, self.entries, wait.cycles)
        self.entries += len(runs)
        if self.settle and deck_index == 0:
            runs += settle_runs(self.temperatures[0])
        values = run_deck(folder, f"termination_decisions_{deck_index}",
                          decision_deck(self.corner, self.temperatures, runs), [f"{run.name}.txt" for run in runs])
        for temp_c in self.temperatures:
            same_devices(replica_check(self.pad_values, temp_c, True), replica_check(values, temp_c, False))

        decided = {}
        for run in runs:
            table = read_wrdata(folder / f"{run.name}.txt")
            if run.clock_on:
                decision, settled = entry_decision(table["time"], table["v(q)"], table["v(swap)"],
                                                   table["v(term_select)"], self.corner["vdd"], run.entry,
                                                   read_time(wait.cycles))
                decided[(run.temp_c, run.entry)] = decision
                self.unsettled += not settled
            else:
                band = half_step_v(self.sweeps[run.temp_c].error_v, run.entry.code)
                self.settling[run.name.rsplit("_", 1)[1]] = settle_time(table["time"], table["error"],
                                                                        FIRST_EDGE_S + CHANGE_S, band)
        return decided


@dataclass
class Point:
    """Sweeps, the decisions simulated and what the logic reads of them at one corner."""

    fallback: int
    wait: shared.Wait
    sweeps: dict
    found: dict
    reads: Reads
    unsettled: int
    settling: dict


def predicted_or_found(found, sweeps):
    """A decider for each temperature: the decision simulated where there is one, the sweep's prediction elsewhere."""
    def decider(temp_c):
        def decide(entry):
            if (temp_c, entry) in found:
                return found[(temp_c, entry)]
            return predicted_decision(sweeps[temp_c].error_v, entry)
        return decide
    return decider


def read_pairs(reads, temperatures):
    first, *others = temperatures
    return [(first, entry) for entry in reads.calibration] + [(others[0], entry) for entry in reads.tracking]


def run_point(corner, temperatures, settle=True, rtl_dir=RTL_DIR):
    """The pads swept at every temperature, then the decisions that the logic reads, and the settling if asked for.

    The walks of the logic are first taken on decisions predicted from the
    sweep. Each decision deck simulates what they read and no deck has yet,
    and the walks are taken again on the decisions found.
    """
    folder = corner["folder"]
    fallback, separation_limit, wait = loop_design(rtl_dir)
    pad_values = run_deck(folder, "termination_pads", deck(corner, temperatures),
                          [f"sweep_{label(temp_c)}.txt" for temp_c in temperatures])
    sweeps = {}
    for temp_c in temperatures:
        table = read_wrdata(folder / f"sweep_{label(temp_c)}.txt")
        sweeps[temp_c] = pad_sweep(table["select"], table["i(vpinp)"], table["i(vpinn)"], table["error"],
                                   table["common"])

    def walk(found):
        return logic_reads(predicted_or_found(found, sweeps), temperatures, fallback, separation_limit)

    decks = DecisionDecks(corner, temperatures, sweeps, pad_values, wait, settle)
    found = fill_decisions(lambda found: read_pairs(walk(found), temperatures), decks.simulate, ROUND_LIMIT)
    if settle and set(decks.settling) != set(SETTLE_STEPS):
        raise TerminationBenchError("the decision decks ran without the settling runs")
    return Point(fallback, wait, sweeps, found, walk(found), decks.unsettled, decks.settling)


def decisions_at(point, temp_c):
    return {entry: decided for (temp, entry), decided in point.found.items() if temp == temp_c}


def calibration_table(corner_name, point, temp_c):
    """The logic's table at temp_c from the decisions that the searches read, and the trip code planned."""
    straight, swapped = table_columns(decisions_at(point, temp_c), point.reads.calibration)
    return decision_table(corner_name, temp_c, point.sweeps[temp_c], straight, swapped), point.reads.trips[0]


def tracking_table(corner_name, point, temp_c):
    """The logic's table at temp_c from the decisions that tracking reads."""
    straight, swapped = table_columns(decisions_at(point, temp_c), point.reads.tracking)
    return decision_table(corner_name, temp_c, point.sweeps[temp_c], straight, swapped)


def measure():
    start = cpu_seconds()
    corner = environment()
    folder = corner["folder"]
    temperatures = (corner["temp"], other_temperature(corner["temp"]))
    point = run_point(corner, temperatures)
    sweep, sweep_tracked = (point.sweeps[temp_c] for temp_c in temperatures)
    table, trip = calibration_table(corner["corner"], point, temperatures[0])
    table_tracked = tracking_table(corner["corner"], point, temperatures[1])
    logic = run_logic(folder, table, table_tracked)
    if logic["trip_straight"] != trip:
        raise TerminationBenchError(f"the logic's straight search ended at trip code {logic['trip_straight']}, "
                                    f"and the swapped search's first decision was taken after the end of trip {trip}")
    check_walks(logic, point.reads)

    code, tracked = logic["term_code"], logic["term_code_tracked"]
    crossing = crossing_code(sweep.error_v)
    nearest = int(np.argmin(np.abs((sweep.r_p + sweep.r_n) / 2 - calibration.TARGET_OHM)))
    rise, fall = (point.settling[name] * 1e9 for name in SETTLE_STEPS)
    wait = point.wait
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
            "decisions_simulated": len(point.found),
            "decisions_unsettled": point.unsettled,
            "wait_cycles": wait.cycles,
            "wait_ns": wait.ns,
            "replica_settle_rise_ns": round(rise, 3),
            "replica_settle_fall_ns": round(fall, 3),
            "replica_margin_ns": round(min(wait.margin_ns(rise), wait.margin_ns(fall)), 3),
            "temp_tracked_c": temperatures[1],
            "r_p_tracked_ohm": round(float(sweep_tracked.r_p[tracked]), 3),
            "r_n_tracked_ohm": round(float(sweep_tracked.r_n[tracked]), 3),
            "term_code_tracked": tracked,
            "cpu_seconds": round(cpu_seconds() - start, 1)}


if __name__ == "__main__":
    sys.exit(report("termination", measure, (TerminationBenchError, MeasureError, calibration.CalibrationError,
                                             words.WordsError, OSError, ValueError, RuntimeError,
                                             subprocess.SubprocessError)))
