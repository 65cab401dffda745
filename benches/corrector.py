# ------------------------------------------------------------------------------
# corrector.py    Duty calibration on the clock tree, detector, comparator and logic
# ------------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches import clock_duty
from benches.corner import environment, report
from benches import shared
from benches.shared import CLOCK_EDGE, CLOCK_SOURCE, CODE_SOURCE, ROOT
from benches.termination import TerminationBenchError, other_temperature
from measure.duty import duty_cycle_pct
from measure.waveforms import MeasureError, read_wrdata
from model import calibration

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

PERIOD_S        = clock_duty.PERIOD_S
SLOW_PERIOD_S   = clock_duty.SLOW_PERIOD_S
FIRST_RISE_S    = clock_duty.FIRST_RISE_S
SLOW_LAG_S      = clock_duty.SLOW_LAG_S
CLOCK_HIGH_V    = clock_duty.CLOCK_HIGH_V
CLOCK_LOW_V     = clock_duty.CLOCK_LOW_V
CODE_BITS       = clock_duty.CODE_BITS
CODES           = 2 ** CODE_BITS
TREE_MAX_STEP_S = 5e-12                   # within 0.002 % of duty of a 2 ps run at tt
START_SETTLE_S  = 2e-9                    # from each code's own operating point
CODE_PERIODS    = 1
START_LEVEL_V   = 0.4                     # below vdd, about the clock's mean on either side

LOGIC_PERIOD_S  = shared.CLOCK_PERIOD_NS * 1e-9   # also clocks the comparator
LOGIC_EDGE_S    = 100e-12
LOGIC_OHM       = 100.0
CHANGE_S        = shared.LAUNCH_NS * 1e-9
READ_BEFORE_S   = 0.2e-9                  # q read this long before the synchroniser's sampling edge
SAMPLE_S        = 10e-12                  # replayed clock, 50 points a period
JUMP_S          = 20e-12
HARMONICS       = 10                      # up to 20 GHz
RIPPLE_HARMONICS = 3                      # the detector passes the third at under 1 uV
DECIDE_MAX_S    = 50e-12
SETTLED         = (0.1, 0.9)              # share of vdd that q must be beyond

SPAN_CODES      = 1                       # trip codes either side of the estimate filled ahead
SAME_DEVICES    = 1e-9                    # relative, between the two decks' detector capacitors
AC_HZ           = 10e6
LOAD_HZ         = 2e9
QUARTER_STEP    = 0.25
PHASES_DEFAULT  = 1
REPLAY_DUTY_IN  = 55.0                    # one replay check a corner, where the first run found
REPLAY_TEMP_C   = -40.0                   # decisions that differ from the replayed ones
RIPPLE_PERIODS  = 4
SETTLE_RUN      = 48                      # logic periods, 1.5 times the slowest settling seen (ss, 105 C)
FINAL_PERIODS   = 8                       # one logic period at the end of the settling run
CHECK_SPAN      = 1                       # codes either side of the found code in the replay check
HELD_WAITS      = 2                       # a tracking read needs its code held this many waits
QUIET_PERIODS   = 3                       # tracking periods past the rest that end a still code

SOURCE          = "schematic"
RTL_DIR         = shared.RTL_DIR
LOOP_FILE       = "dcc_loop.sv"
LOGIC_SOURCES   = shared.LOGIC_SOURCES
BENCH_TOP       = "corrector_tb"
UNFILLED        = 0xF
LEVELS          = clock_duty.LEVELS
DCC_CELL        = ROOT / "circuits" / "dcc.spice"
DONE            = "corrector_deck_done"


class CorrectorBenchError(RuntimeError):
    pass


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


# ------------------------------------------------------------------------------
# Design parameters read from the cell and the logic
# ------------------------------------------------------------------------------

def code_ports(text):
    """Code pins of the dcc subcircuit, most significant first."""
    match = re.search(r"^\.subckt\s+dcc\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.M | re.I)
    if match is None:
        raise CorrectorBenchError("no .subckt dcc line")
    ports = match.group(1).replace("\n+", " ").split()
    codes = [port for port in ports if re.fullmatch(r"code\d+", port)]
    bits = sorted((int(port[4:]) for port in codes), reverse=True)
    if not codes or bits != list(range(len(codes) - 1, -1, -1)) or codes != [f"code{bit}" for bit in bits]:
        raise CorrectorBenchError(f"the dcc code pins {codes} are not code{len(codes) - 1} down to code0")
    return codes


def loop_parameters(text):
    """Width and fallback code of the duty loop from dcc_loop.sv."""
    found = {}
    for name, pattern in (("width", r"\.N\s*\(\s*(\d+)\s*\)"),
                          ("fallback", r"parameter\s+int\s+FALLBACK\s*=\s*(\d+)")):
        matches = re.findall(pattern, text)
        if len(matches) != 1:
            raise CorrectorBenchError(f"dcc_loop.sv gives {len(matches)} values of its {name}, not one")
        found[name] = int(matches[0])
    return found


def design(rtl_dir=RTL_DIR):
    """The loop's width, fallback code and wait, checked against the cell."""
    ports = code_ports(DCC_CELL.read_text())
    loop = loop_parameters((Path(rtl_dir) / LOOP_FILE).read_text())
    loop["wait"] = shared.loop_wait(LOOP_FILE, rtl_dir)
    for key, name in (("separation", "SEPARATION_LIMIT"), ("track_cycles", "TRACK_CYCLES"),
                      ("rest_periods", "REST_PERIODS")):
        loop[key] = shared.parameter(Path(rtl_dir) / LOOP_FILE, name)
    if len(ports) != CODE_BITS or loop["width"] != CODE_BITS:
        raise CorrectorBenchError(f"the code is {CODE_BITS} bits in clock_duty, {len(ports)} at the dcc cell "
                                  f"and {loop['width']} in dcc_loop")
    if not 0 <= loop["fallback"] < CODES:
        raise CorrectorBenchError(f"fallback code {loop['fallback']} is not a code")
    return loop


def input_duty():
    text = os.environ.get("SIGNOFF_DUTY_IN")
    if text is None:
        raise CorrectorBenchError("SIGNOFF_DUTY_IN is not set; every corrector row gives duty_in")
    try:
        duty = float(text)
    except ValueError:
        raise CorrectorBenchError(f"SIGNOFF_DUTY_IN = {text!r} is not a number") from None
    if not 40.0 <= duty <= 60.0:
        raise CorrectorBenchError(f"input duty {duty} % is outside 40 to 60 %")
    return duty


def phase_count():
    """Comparator clock phases to sweep over one 2 GHz period; signoff gives a row's value as a float."""
    text = os.environ.get("SIGNOFF_COMPARATOR_PHASES", str(PHASES_DEFAULT))
    try:
        count = float(text)
    except ValueError:
        count = float("nan")
    if not (count == int(count) if np.isfinite(count) else False) or not 1 <= count <= 64:
        raise CorrectorBenchError(f"SIGNOFF_COMPARATOR_PHASES = {text!r} is not a count of 1 to 64")
    return int(count)


def offset_switch():
    """Whether the point puts the separation limit's offset on the comparator; signoff gives 0 or 1 as a float."""
    text = os.environ.get("SIGNOFF_COMPARATOR_OFFSET", "0")
    try:
        value = float(text)
    except ValueError:
        value = float("nan")
    if value not in (0.0, 1.0):
        raise CorrectorBenchError(f"SIGNOFF_COMPARATOR_OFFSET = {text!r} is neither 0 nor 1")
    return value == 1.0


def limit_offset_v(separation, low, high, gain_v_per_pct):
    """Comparator input offset that puts the two trip codes separation codes apart.

    low and high are the waves at the ends of the span that the two trip
    codes take around the crossing. The straight search trips where the
    duty error equals the offset and the swapped one where it equals minus
    the offset, so the offset is half the detector's change over the span.
    """
    span = high.code - low.code
    if span != separation:
        raise CorrectorBenchError(f"the offset span runs over {span} codes, not the separation limit {separation}")
    if not gain_v_per_pct > 0 or not high.duty_pct > low.duty_pct:
        raise MeasureError("the detector gain or the corrector's duty over the offset span is not positive")
    return (high.duty_pct - low.duty_pct) * gain_v_per_pct / 2


def offset_span(estimate, separation, codes=CODES):
    """Codes at both ends of a span of separation codes centred on the crossing estimate."""
    low = int(np.floor(estimate - separation / 2 + 0.5))
    low = min(max(low, 0), codes - 1 - separation)
    return low, low + separation


def detector_gain(low, high):
    """Change of the clock's mean difference per 1 % of duty between two waves."""
    return ((high.mean_p - high.mean_n) - (low.mean_p - low.mean_n)) / (high.duty_pct - low.duty_pct)


# ------------------------------------------------------------------------------
# Binary search paths
# ------------------------------------------------------------------------------

def search_path(trip, codes=CODES):
    return shared.search_path(trip, codes)


def previous_code(code, swap, fallback, last_straight, codes=CODES):
    """Code held before this one on a search path, so the detector starts from it."""
    return shared.previous_code(code, swap, fallback, last_straight, codes)


def crossing_estimate(duties, codes=CODES):
    """Code at which a straight line through the simulated duties reaches 50 %, within the range.

    The corrector need not be monotonic with mismatch (the seven-bit cell's
    main carry stepped back by 0.78 % at tt), so the estimate that plans the
    next codes is a fit and not an interpolation.
    """
    known = np.array(sorted(duties), float)
    values = np.array([duties[code] for code in sorted(duties)], float)
    if known.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{known.size} simulated duties cannot place the crossing")
    slope, offset = np.polyfit(known, values, 1)
    if not slope > 0:
        raise MeasureError(f"the duty falls with the code over {known.size} simulated codes")
    return float(np.clip((50.0 - offset) / slope, 0, codes - 1))


def planned_codes(estimate, codes=CODES, span=SPAN_CODES):
    """Codes on the search paths of every trip code near the estimate."""
    centre = int(round(estimate))
    wanted = set()
    for trip in range(max(centre - span, 1), min(centre + span, codes - 1) + 1):
        wanted.update(search_path(trip, codes))
    return wanted


# ------------------------------------------------------------------------------
# Tracking at the other temperature end
# ------------------------------------------------------------------------------

def duty_slope(duties):
    """Duty per code of a straight line through the simulated duties."""
    known = np.array(sorted(duties), float)
    values = np.array([duties[code] for code in sorted(duties)], float)
    if known.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{known.size} simulated duties give no slope")
    slope = float(np.polyfit(known, values, 1)[0])
    if not slope > 0:
        raise MeasureError(f"the duty falls with the code over {known.size} simulated codes")
    return slope


def tracked_estimate(duties, slope, codes=CODES):
    """Crossing from the simulated code nearest 50 %, on the slope of the calibration's temperature."""
    if not duties or not slope > 0:
        raise MeasureError("no simulated duty or slope to place the tracked crossing")
    code = min(duties, key=lambda item: (abs(duties[item] - 50.0), item))
    return float(np.clip(code + (50.0 - duties[code]) / slope, 0, codes - 1))


def walk_codes(start, estimate, dead_band=0.0, codes=CODES):
    """Codes that tracking from start will hold if the crossing lies within a code of the estimate.

    A code is left while its error exceeds the comparator's dead band, so
    the walk passes every code more than a code and the dead band from the
    estimate, and reaches the first code after them.
    """
    direction = 1 if estimate > start else -1
    walked = [start]
    while abs(walked[-1] - estimate) > 1 + dead_band and 0 <= walked[-1] + direction < codes:
        walked.append(walked[-1] + direction)
    return walked


def tracking_entries(code):
    """Straight on a code held for a period, then swapped after the swap alone changes."""
    return [Entry(code, 0, code), Entry(code, 1, code, True)]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def common_lines(corner, includes, offset_v=0.0, pins=("detn", "detp")):
    """Header, cells and the comparator and detector, which come first in every deck.

    Mismatch is drawn instance by instance in deck order, so the comparator
    and detector get the same devices in every deck of a run. pins are the
    nodes at the comparator's inputs, the detector's outputs unless a deck
    puts sources between them.
    """
    positive, negative = pins
    if offset_v:
        # The comparator swaps its inputs ahead of its pair, so a fixed source
        # on an input pin would be swapped with the signal and act as a
        # detector offset. The source turns over with the swap, which leaves a
        # fixed offset at the pair, as the comparator's own offset is.
        comparator = [f"boffset cmpp {positive} v = {offset_v:.6e} * (1 - 2 * v(swap) / {corner['vdd']})",
                      f"xcomparator cmpp {negative} swap cmpck q vdd 0 comparator"]
    else:
        comparator = [f"xcomparator {positive} {negative} swap cmpck q vdd 0 comparator"]
    return ["* corrector bench",
            f".include {corner['header'].resolve()}",
            f".include {corner['netlist'].resolve()}",
            *(f".include {Path(item).resolve()}" for item in includes),
            "",
            "* comparator and detector: a 1 while the duty lies below 50 %, which asks for a higher code",
            *comparator,
            "xdet ck2gp ck2gn detp detn vdd 0 duty_det",
            "cq q 0 10f",
            "",
            f"vdd vdd 0 {corner['vdd']}"]


def logic_clock(vdd, first_edge):
    """The logic's clock into the comparator, which a run can hold low."""
    return [f"vclock cmpck_pulse 0 PULSE(0 {vdd} {first_edge - LOGIC_EDGE_S / 2:.6e} {LOGIC_EDGE_S:.1e} "
            f"{LOGIC_EDGE_S:.1e} {LOGIC_PERIOD_S / 2 - LOGIC_EDGE_S:.6e} {LOGIC_PERIOD_S:.1e})",
            "vclock_on clock_on 0 dc 1",
            "bclock cmpck_source 0 v = v(cmpck_pulse) * v(clock_on)",
            f"rclock cmpck_source cmpck {LOGIC_OHM}"]


DETECTOR_CAPS = ("xc1p", "xc1n", "xc2p", "xc2n")


def temperature_option(corner):
    """The other temperature end, set in the control block over the header's."""
    return [f"option temp = {corner['option_temp']:g}"] if "option_temp" in corner else []


def device_check():
    lines = []
    for cap in DETECTOR_CAPS:
        lines += [f"let value = @c.xdet.{cap}.c1[capacitance]", f"echo device_{cap} = $&value"]
    return lines


# With the comparator's swap gated by its clock, the first operating point of
# every deck with the tree failed gmin stepping. One teraohm a node (1.8 pA at
# most) lets it converge (design note "Operating point of the gated swap").
SHUNT_OPTION = "option rshunt=1e12"


def tree_control(corner):
    """Start of the control block of every deck with the clock tree."""
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option klu", SHUNT_OPTION,
            *temperature_option(corner), *device_check()]


def tree_stop():
    return START_SETTLE_S + (CODE_PERIODS + 1.25) * PERIOD_S


def code_levels(code, vdd):
    return [vdd * ((code >> bit) & 1) for bit in range(CODE_BITS)]


def bench_clocks(vdd, duty_pct):
    """Differential 2 GHz source at the input duty, and the 1 GHz clock as in clock_duty."""
    high, low = vdd - CLOCK_HIGH_V, vdd - CLOCK_LOW_V
    lines = []
    for name, period, rise, duty in (("ck2g", PERIOD_S, FIRST_RISE_S, duty_pct / 100.0),
                                     ("ck1g", SLOW_PERIOD_S, FIRST_RISE_S + SLOW_LAG_S, 0.5)):
        delay = rise - CLOCK_EDGE / 2
        width = duty * period - CLOCK_EDGE
        for side, first, second in (("p", low, high), ("n", high, low)):
            lines += [f"v{name}{side} {name}_src{side} 0 pulse({first:.4f} {second:.4f} {delay:.6e} {CLOCK_EDGE:.3e} "
                      f"{CLOCK_EDGE:.3e} {width:.6e} {period:.6e})",
                      f"r{name}{side} {name}_src{side} {name}_i{side} {CLOCK_SOURCE}"]
    return lines


def bias_and_clocks(vdd, duty_pct):
    return ["* bias",
            f"iref vdd ibias {clock_duty.REFERENCE_A}",
            "rref vdd ibias 10meg",
            "xbias ibias vbn_cml vbn_drv vdd 0 bias_gen",
            f"cwire_vbn_cml vbn_cml 0 {clock_duty.WIRE_BIAS_F}",
            "",
            "* bench clocks",
            *bench_clocks(vdd, duty_pct)]


def tree_lines(vdd):
    names = " ".join(f"code{bit}" for bit in range(CODE_BITS - 1, -1, -1))
    return ["* clock tree, its selectors and their predrivers",
            f"xclock ck2g_ip ck2g_in ck1g_ip ck1g_in {names} ck2gp ck2gn ck1gp ck1gn vbn_cml vdd 0 clock_tree",
            *clock_duty._data_sources(vdd),
            "xtaps evenp evenn oddp oddn ck2gp ck2gn tap_prep tap_pren tap_mainp tap_mainn tap_postp tap_postn",
            "+ vbn_cml vdd 0 tap_retime",
            *clock_duty._predrivers()]


def detector_start(levels):
    return ".ic " + " ".join(f"v({node})={level:.4f}" for node, level in
                             zip(("xdet.midp", "xdet.midn", "detp", "detn"), levels))


def tree_deck(corner, codes, duty_pct):
    """One transient for each code from its own operating point.

    The tree runs without the comparator offset of an offset point, because
    only the decisions read it and the tree's clock does not move with it.
    """
    vdd = corner["vdd"]
    lines = common_lines(corner, LEVELS)
    lines += [f"* codes in order: {' '.join(str(code) for code in codes)}",
              "vswap swap 0 0",
              *logic_clock(vdd, FIRST_RISE_S),
              "",
              *bias_and_clocks(vdd, duty_pct),
              "",
              "* corrector code, set before each code's transient",
              *(f"vcode{bit} code_source{bit} 0 dc {level:.4f}" for bit, level in enumerate(code_levels(codes[0], vdd))),
              *(f"rcode{bit} code_source{bit} code{bit} {CODE_SOURCE}" for bit in range(CODE_BITS)),
              "",
              *tree_lines(vdd),
              "",
              "* Each code starts from its own operating point, because the corrector's cells",
              "* take far longer than a code's transient to recover from a code change. The",
              "* detector starts at the clock's mean. From the operating point, with one",
              "* clock side high and the other low, its settling current would pull the",
              "* clock's crossing for tens of nanoseconds.",
              detector_start([vdd - START_LEVEL_V] * 4),
              "",
              *tree_control(corner),
              "save ck2gp ck2gn"]
    for index, code in enumerate(codes):
        lines += [*(f"alter vcode{bit} dc = {level:.4f}" for bit, level in enumerate(code_levels(code, vdd))),
                  f"tran 1p {tree_stop():.6e} 0 {TREE_MAX_STEP_S:.0e}",
                  f"wrdata tree{index}.txt v(ck2gp) v(ck2gn)"]
    lines += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Replay check: the tree, detector and comparator in one transient
# ------------------------------------------------------------------------------

def check_entries(found, codes=CODES, span=CHECK_SPAN):
    """The code the check starts at with the swap clear, and its decisions in order, each after the one before.

    The straight decisions walk up through the codes and the swapped ones
    walk back down, so the swap changes once and alone, as in tracking.
    """
    checked = [code for code in range(found - span, found + span + 1) if 0 <= code < codes]
    states = [(code, 0) for code in checked] + [(code, 1) for code in reversed(checked)]
    entries, before = [], (found, 0)
    for code, swap in states:
        entries.append(Entry(code, swap, before[0], swap != before[1]))
        before = (code, swap)
    return found, entries


def check_times(count, wait_cycles, phase_s):
    """Change and read times of a chain of decisions, each code held for exactly the wait.

    Every change falls on a 2 GHz source rising crossing, as the start of a
    replayed entry does, so the comparator clock meets the clock at the same
    phase in both.
    """
    periods = int(np.ceil((START_SETTLE_S - FIRST_RISE_S) / PERIOD_S - 1e-9))
    start = FIRST_RISE_S + periods * PERIOD_S
    hold = wait_cycles * LOGIC_PERIOD_S
    changes = [start + index * hold for index in range(count)]
    first_edge = start - CHANGE_S + phase_s
    reads = [read_time(first_edge + index * hold, wait_cycles) for index in range(count)]
    return first_edge, changes, reads


def stepped_source(name, levels, changes, edge_s=LOGIC_EDGE_S):
    """A PWL source that holds each level from its change time, ramping over edge_s."""
    points = [f"0 {levels[0]:.4f}"]
    for level, before, time in zip(levels[1:], levels[:-1], changes[1:]):
        if level != before:
            points += [f"{time:.6e} {before:.4f}", f"{time + edge_s:.6e} {level:.4f}"]
    return f"{name} PWL({' '.join(points)})"


def check_deck(corner, start_code, entries, waves, wait_cycles, phase_s, duty_pct, offset_v=0.0):
    """The chain of check decisions in one transient, the detector started settled at start_code."""
    vdd = corner["vdd"]
    first_edge, changes, reads = check_times(len(entries), wait_cycles, phase_s)
    codes = [start_code] + [entry.code for entry in entries]
    swaps = [0] + [entry.swap for entry in entries]
    times = [0.0] + changes
    start = waves[start_code]
    lines = common_lines(corner, LEVELS, offset_v)
    lines += [f"* codes in order: {' '.join(str(code) for code in codes)}",
              stepped_source("vswap swap 0", [swap * vdd for swap in swaps], times),
              *logic_clock(vdd, first_edge),
              "",
              *bias_and_clocks(vdd, duty_pct),
              "",
              "* corrector code, each launched after a logic edge",
              *(stepped_source(f"vcode{bit} code_source{bit} 0", [code_levels(code, vdd)[bit] for code in codes], times)
                for bit in range(CODE_BITS)),
              *(f"rcode{bit} code_source{bit} code{bit} {CODE_SOURCE}" for bit in range(CODE_BITS)),
              "",
              *tree_lines(vdd),
              "",
              "* detector settled at the first code, at the means that the tree run found there",
              detector_start([start.mean_p, start.mean_n, start.mean_p, start.mean_n]),
              "",
              *tree_control(corner),
              "save q detp detn",
              f"tran 1p {reads[-1] + LOGIC_PERIOD_S / 4:.6e} 0 {TREE_MAX_STEP_S:.0e}",
              "wrdata check.txt v(q) v(detp) v(detn)",
              f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n", reads


@dataclass(frozen=True)
class Wave:
    """One settled period of both clock sides at a code, from a 2 GHz source rising crossing."""

    code: int
    duty_pct: float
    p: np.ndarray
    n: np.ndarray

    @property
    def mean_p(self):
        return float(np.mean(self.p[:-1]))

    @property
    def mean_n(self):
        return float(np.mean(self.n[:-1]))


@dataclass(frozen=True, order=True)
class Entry:
    """A decision at code and swap after the change from previous; swap_change when the swap changed with it."""

    code: int
    swap: int
    previous: int
    swap_change: bool = False


def fourier(points, harmonics=HARMONICS):
    """Mean and cosine and sine amplitudes of one sampled period, the last sample repeating the first."""
    points = np.asarray(points, float)[:-1]
    if points.size < 2 * harmonics + 1:
        raise MeasureError(f"{points.size} samples a period hold fewer than {harmonics} harmonics")
    spectrum = np.fft.rfft(points) / points.size
    return float(spectrum[0].real), 2 * spectrum[1:harmonics + 1].real, -2 * spectrum[1:harmonics + 1].imag


def replay_settings(wave_points, start_s, harmonics=HARMONICS):
    """Mean, and amplitude and phase in degrees of each harmonic's SIN source, timed from start_s."""
    mean, cosines, sines = fourier(wave_points, harmonics)
    omega = 2 * np.pi / PERIOD_S
    settings = []
    for harmonic, (cosine, sine) in enumerate(zip(cosines, sines), 1):
        # a cos(k w tau) + b sin(k w tau) = A sin(k w t + phi), with tau = t - start
        phase = np.arctan2(cosine, sine) - harmonic * omega * start_s
        settings.append((float(np.hypot(cosine, sine)), float(np.degrees(np.mod(phase, 2 * np.pi)))))
    return mean, settings


def sin_vector(amplitude, phase_deg, harmonic):
    return f"[ 0 {amplitude:.8f} {harmonic / PERIOD_S:.6e} 0 0 {phase_deg:.6f} ]"


def read_time(first_edge, wait_cycles):
    """When q is read: just before the edge at which the synchroniser samples it after the wait."""
    return first_edge + wait_cycles * LOGIC_PERIOD_S - READ_BEFORE_S


def decision_start(phase_s):
    """First logic edge, and the time at which the new code reaches the detector."""
    start = 1.5e-9
    return start - CHANGE_S + phase_s, start


def echo_parts(name, vector):
    return [f"let part = real({vector})", f"echo {name}_real = $&part",
            f"let part = imag({vector})", f"echo {name}_imag = $&part"]


def sin_chain(prefix, side, harmonics):
    """SIN sources in series, one a harmonic of the clock, their sum at node prefix + harmonics + side."""
    return [f"v{prefix}{harmonic}{side} {prefix}{harmonic}{side} "
            f"{f'{prefix}{harmonic - 1}{side}' if harmonic > 1 else '0'} SIN(0 0 {harmonic / PERIOD_S:.6e} 0 0 0)"
            for harmonic in range(1, harmonics + 1)]


def ripple_transfer(harmonics=RIPPLE_HARMONICS):
    """The detector's transfer at each harmonic of the clock, kept as control variables.

    The positive side's transfer serves both sides, whose ladders are drawn
    alike; the comparator's input load is that of its reset phase.
    """
    lines = []
    for harmonic in range(1, harmonics + 1):
        frequency = harmonic / PERIOD_S
        lines += [f"ac lin 1 {frequency:.6e} {frequency:.6e}",
                  "let transfer = v(detp) / v(ck2gp)",
                  "let size = mag(transfer)",
                  "let angle = 180 / pi * ph(transfer)",
                  f'set size{harmonic} = "$&size"',
                  f'set angle{harmonic} = "$&angle"']
    return lines


def ripple_alters(side, settings, harmonics=RIPPLE_HARMONICS):
    """The ripple sources at one comparator pin: each input harmonic through the detector, or none."""
    lines = []
    for harmonic in range(1, harmonics + 1):
        frequency = harmonic / PERIOD_S
        if settings is None:
            lines.append(f"alter @vr{harmonic}{side}[sin] = [ 0 0 {frequency:.6e} 0 0 0 ]")
            continue
        amplitude, phase = settings[harmonic - 1]
        lines += [f"let size = {amplitude:.8f} * $size{harmonic}",
                  f"let angle = {phase:.6f} + $angle{harmonic}",
                  f"alter @vr{harmonic}{side}[sin] = [ 0 $&size {frequency:.6e} 0 0 $&angle ]"]
    return lines


def decision_deck(corner, entries, waves, wait_cycles, phase_s, extra=(), offset_v=0.0):
    """One transient for each entry, each from the previous code's settled mean.

    extra holds (name, from_code, to_code, clock_on, cycles) runs for the
    detector figures. An entry whose swap changes with it takes the swap
    from the other state at the change.
    """
    vdd = corner["vdd"]
    first_edge, start = decision_start(phase_s)
    runs = [(f"entry{index}", entry.previous, entry.code, entry.swap, True, wait_cycles,
             1 - entry.swap if entry.swap_change else entry.swap)
            for index, entry in enumerate(entries)]
    runs += [(name, before, after, 0, clock_on, cycles, 0) for name, before, after, clock_on, cycles in extra]
    swap_steps = any(run[3] != run[6] for run in runs)
    if swap_steps:
        swap_lines = ["vswap_from swap_from 0 dc 0",
                      "vswap_to swap_to 0 dc 0",
                      "bswap swap 0 v = v(swap_from) + v(gate) * (v(swap_to) - v(swap_from))"]
    else:
        swap_lines = ["vswap swap 0 0"]

    lines = common_lines(corner, (), offset_v, pins=("ripn", "ripp"))
    lines += [*swap_lines,
              *logic_clock(vdd, first_edge),
              "",
              "* each run's clock, replayed from the tree transient: the previous code's mean,",
              "* then from the start time this code's mean, and its harmonics in the detector",
              "* runs alone",
              f"vgate gate 0 PWL(0 0 {start - JUMP_S:.6e} 0 {start:.6e} 1)",
              "vacp ck2gp ck2gp_replay dc 0 ac 1",
              "vacn ck2gn ck2gn_replay dc 0"]
    for side in ("p", "n"):
        lines += [f"vprevious{side} previous{side} 0 dc 0",
                  f"vmean{side} mean{side} 0 dc 0",
                  *sin_chain("h", side, HARMONICS),
                  f"bck2g{side} ck2g{side}_replay 0 v = v(previous{side}) + v(gate) * "
                  f"(v(mean{side}) - v(previous{side}) + v(h{HARMONICS}{side}))"]
    lines += ["",
              "* An entry feeds the detector the clock's mean alone and adds the clock's",
              "* ripple, through the detector's own transfer, in series with each comparator",
              "* pin. At the entries' step ceiling the harmonics fed into the detector left",
              "* about 1 mV of error in its output (design note \"Replayed decisions biased",
              "* by their step ceiling\")."]
    for side in ("p", "n"):
        lines += [*sin_chain("r", side, RIPPLE_HARMONICS),
                  f"brip{side} rip{side} det{side} v = v(gate) * v(r{RIPPLE_HARMONICS}{side})"]

    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", SHUNT_OPTION,
               *temperature_option(corner), *device_check()]
    for index, (name, before, after, swap, clock_on, cycles, swap_from) in enumerate(runs):
        stop = first_edge + cycles * LOGIC_PERIOD_S
        is_entry = index < len(entries)
        replays = {}
        for side in ("p", "n"):
            mean, settings = replay_settings(getattr(waves[after], side), start)
            replays[side] = settings
            control += [f"alter vprevious{side} dc = {getattr(waves[before], f'mean_{side}'):.8f}",
                        f"alter vmean{side} dc = {mean:.8f}",
                        *(f"alter @vh{harmonic}{side}[sin] = "
                          f"{sin_vector(0.0 if is_entry else amplitude, phase, harmonic)}"
                          for harmonic, (amplitude, phase) in enumerate(settings, 1))]
        if index == 0:
            control += [f"ac lin 1 {AC_HZ:.3e} {AC_HZ:.3e}",
                        "let mid = v(xdet.midp) / v(ck2gp)",
                        "let out = v(detp) / v(ck2gp)",
                        *echo_parts("ac_mid", "mid"),
                        *echo_parts("ac_out", "out"),
                        f"ac lin 1 {LOAD_HZ:.3e} {LOAD_HZ:.3e}",
                        "let load = -i(vacp) / v(ck2gp)",
                        *echo_parts("ac_load", "load"),
                        *ripple_transfer()]
        for side in ("p", "n"):
            control += ripple_alters(side, replays[side] if is_entry else None)
        if swap_steps:
            control += [f"alter vswap_from dc = {swap_from * vdd:.4f}", f"alter vswap_to dc = {swap * vdd:.4f}"]
        else:
            control.append(f"alter vswap dc = {swap * vdd:.4f}")
        control += [f"alter vclock_on dc = {1 if clock_on else 0}",
                    f"tran 2p {stop:.6e} 0 {DECIDE_MAX_S:.0e}",
                    f"wrdata {name}.txt v(q) v(detp) v(detn)"]
    control += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

_ERROR = re.compile(r"^\s*(error|.*\berror:)|simulation\(s\) aborted|timestep too small|singular matrix|\bfailed\b",
                    re.I | re.M)
_VALUE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$", re.M)


def parse_log(text, source):
    """name = value lines of an ngspice log, each name once, after a clean run."""
    bad = [found.group(0).strip() for found in _ERROR.finditer(text)]
    if bad:
        raise CorrectorBenchError(f"ngspice reported an error in {source}: " + "; ".join(bad[:5]))
    if DONE not in text:
        raise CorrectorBenchError(f"ngspice stopped before the end of the control block in {source}")
    values = {}
    for name, value in _VALUE.findall(text):
        if name in values:
            raise CorrectorBenchError(f"{name} is printed twice in {source}")
        try:
            values[name] = float(value)
        except ValueError:
            raise CorrectorBenchError(f"{name} = {value!r} in {source} is not a number") from None
    return values


def run_deck(folder, name, text, outputs):
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    for stale in outputs:
        (folder / stale).unlink(missing_ok=True)
    deck_path.write_text(text)
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise CorrectorBenchError(f"ngspice failed ({done.returncode}) on {deck_path}")
    values = parse_log(log_path.read_text(errors="replace"), log_path)
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise CorrectorBenchError(f"ngspice wrote no {', '.join(missing)} in {folder}")
    return values


def detector_devices(values):
    names = [f"device_{cap}" for cap in DETECTOR_CAPS]
    missing = [name for name in names if name not in values]
    if missing:
        raise CorrectorBenchError(f"the run printed no {', '.join(missing)}")
    return np.array([values[name] for name in names])


def same_devices(reference, other, limit=SAME_DEVICES):
    """The detector capacitors must agree between decks, so both drew the same devices."""
    reference, other = np.asarray(reference, float), np.asarray(other, float)
    if reference.shape != other.shape or reference.size == 0 or np.any(reference <= 0):
        raise MeasureError("the device checks of two decks do not pair up")
    worst = float(np.max(np.abs(other / reference - 1)))
    if not worst <= limit:
        raise MeasureError(f"two decks of one run differ by {worst:.3e} in a detector capacitor, "
                           "so they did not draw the same devices")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def settled_wave(time, p, n, code, duty_pct_of=duty_cycle_pct):
    """Duty over the measured period of one code's transient, and one period of both sides from a source crossing."""
    time, p, n = (np.asarray(column, float) for column in (time, p, n))
    if len({column.shape for column in (time, p, n)}) != 1 or time.ndim != 1 or time.size < 2:
        raise MeasureError("the tree transient's columns differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the tree transient's time does not increase")
    window = START_SETTLE_S
    if time[-1] < window + (CODE_PERIODS + 1) * PERIOD_S:
        raise MeasureError(f"the tree transient ends at {time[-1]:.4e} s, before its measured periods")
    duty = duty_pct_of(time, p - n, PERIOD_S, window, CODE_PERIODS)
    first = FIRST_RISE_S + np.floor((window + CODE_PERIODS * PERIOD_S - FIRST_RISE_S) / PERIOD_S + 1e-9) * PERIOD_S
    grid = first + np.arange(int(round(PERIOD_S / SAMPLE_S)) + 1) * SAMPLE_S
    wave_p, wave_n = np.interp(grid, time, p), np.interp(grid, time, n)
    wave_p[-1], wave_n[-1] = wave_p[0], wave_n[0]
    return Wave(code=int(code), duty_pct=duty, p=wave_p, n=wave_n)


def decision(time, q, read_s, vdd):
    """Comparator output read by the logic; fails if it has not settled."""
    time, q = np.asarray(time, float), np.asarray(q, float)
    if time.shape != q.shape or time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the decision transient is garbled")
    if not time[0] <= read_s <= time[-1]:
        raise MeasureError(f"the decision transient ends at {time[-1]:.4e} s, before its read at {read_s:.4e} s")
    level = float(np.interp(read_s, time, q)) / vdd
    if SETTLED[0] < level < SETTLED[1]:
        raise MeasureError(f"q is at {level:.2f} of vdd when the logic reads it")
    return int(level > 0.5)


def ripple_pct(time, detp, detn, stop_s, gain_v_per_pct, periods=RIPPLE_PERIODS):
    """Peak-to-peak of the differential detector output over whole periods before stop_s, in % of duty."""
    time, detp, detn = (np.asarray(column, float) for column in (time, detp, detn))
    if gain_v_per_pct <= 0:
        raise MeasureError("the detector gain is not positive")
    start = stop_s - periods * PERIOD_S
    # The deck writes its stop time to seven digits, which can land a rounding below stop_s.
    if time[0] > start or time[-1] < stop_s * (1 - 1e-6):
        raise MeasureError("the ripple run is shorter than its window")
    grid = np.linspace(start, stop_s, periods * 100 + 1)
    difference = np.interp(grid, time, detp - detn)
    return float((difference.max() - difference.min()) / gain_v_per_pct)


def settle_time(time, detp, detn, band_v, start_s, final_periods=FINAL_PERIODS):
    """Time from start_s after which every period's mean of detp - detn stays within band_v of its end value.

    The end value is the mean of the last final_periods periods, because the
    voltage coefficient of the poly resistors moves the output off the
    input's mean by up to a millivolt away from 50 % duty.
    """
    time, detp, detn = (np.asarray(column, float) for column in (time, detp, detn))
    if band_v <= 0:
        raise MeasureError("the settling band is not positive")
    if time.shape != detp.shape or time.shape != detn.shape or time.ndim != 1 or np.any(np.diff(time) <= 0):
        raise MeasureError("the settling run's columns are garbled")
    count = int(np.floor((time[-1] - start_s) / PERIOD_S + 1e-9))
    if count < 2 * final_periods:
        raise MeasureError("the settling run is shorter than twice its end window")
    grid = start_s + np.arange(count * 50 + 1) * (PERIOD_S / 50)
    difference = np.interp(grid, time, detp - detn)
    means = difference[:-1].reshape(count, 50).mean(axis=1)
    final_v = means[-final_periods:].mean()
    outside = np.flatnonzero(np.abs(means - final_v) > band_v)
    if outside.size and outside[-1] >= count - final_periods:
        raise MeasureError("the detector has not settled by the end of its run")
    return float((outside[-1] + 1) * PERIOD_S) if outside.size else 0.0


def time_constants(mid, out, frequency=AC_HZ):
    """Section time constants R1 C1 and R2 C2, and R1 C2, from the ladder's two node voltages.

    With the input at 1, (1 - mid) / jw = R1 C1 mid + R1 C2 out and
    mid / out = 1 + jw R2 C2.
    """
    omega = 2 * np.pi * frequency
    mid, out = complex(mid), complex(out)
    if abs(out) == 0:
        raise MeasureError("the detector output has no AC response")
    second = (mid / out).imag / omega
    drive = (1 - mid) / (1j * omega)
    matrix = np.array([[mid.real, out.real], [mid.imag, out.imag]])
    first, cross = np.linalg.solve(matrix, np.array([drive.real, drive.imag]))
    if min(first, second, cross) <= 0:
        raise MeasureError("a detector time constant is not positive")
    return float(first), float(second), float(cross)


def worst(values, key=abs):
    """The value of largest size, whichever order the values come in."""
    values = list(values)
    if not values:
        raise MeasureError("no value to take the worst of")
    return max(values, key=key)


# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

LOGIC_NAMES = ("dcc_code", "duty_fail", "trip_straight", "trip_swapped", "reads")
TRACK_NAMES = ("dcc_code_tracked", "track_steps", "track_reads", "track_us")
_READ = re.compile(r"read = (\d+) (\d+) (\d+)")
_TRACK = re.compile(r"track = (\d+) (\d+) (\d+)")
_MISSING = re.compile(r"unfilled entry at code (\d+), swap (\d+), after code (\d+)")
_MISSING_TRACK = re.compile(r"unfilled tracking entry at code (\d+), swap (\d+), held (\d+) cycles")


@dataclass
class Table:
    """Comparator decisions at (code, swap), each kept for the code that the detector settled from."""

    codes: int
    decided: dict = field(default_factory=dict)

    def add(self, code, swap, previous, value):
        self.decided.setdefault((code, swap), {})[previous] = value

    def has(self, code, swap, previous=None):
        found = self.decided.get((code, swap), {})
        return bool(found) if previous is None else previous in found

    def value(self, code, swap):
        """The decision, which must not depend on the code before it."""
        found = self.decided.get((code, swap))
        if not found:
            return UNFILLED
        if len(set(found.values())) != 1:
            raise CorrectorBenchError(f"the decision at code {code}, swap {swap} depends on the code before it: "
                                      f"{found}")
        return next(iter(found.values()))

    def text(self, corner_name, temp_c, duty_pct):
        lines = [f"// corrector decisions at {corner_name}, {temp_c:g} C, {duty_pct:g} % in, transistor comparator",
                 f"// codes, true code, reachable, window low, window high; {UNFILLED:x} marks an entry not simulated",
                 f"{self.codes:x} {self.codes:x} 0 0 1",
                 "// straight, swapped, value"]
        for code in range(self.codes):
            lines.append(f"{self.value(code, 0):x} {self.value(code, 1):x} 0")
        return "\n".join(lines) + "\n"


def parse_logic(lines, codes=CODES, tracking=False):
    """The testbench's results, or the entry it read unfilled.

    A tracking run adds its tracked code and lists every tracking read with
    the cycles its code had been held.
    """
    text = "\n".join(lines)
    missing = _MISSING.search(text)
    if missing:
        return {"missing": tuple(int(value) for value in missing.groups())}
    missing = _MISSING_TRACK.search(text)
    if missing:
        if not tracking:
            raise CorrectorBenchError(f"{BENCH_TOP} read a tracking entry without a tracking table")
        return {"missing_track": tuple(int(value) for value in missing.groups())}
    if not lines or lines[-1] != f"{BENCH_TOP}: DONE":
        raise CorrectorBenchError(f"{BENCH_TOP} did not end with its end line:\n" + text)
    names = LOGIC_NAMES + (TRACK_NAMES if tracking else ())
    found, listed = {}, {"reads": [], "track_reads": []}
    for line in lines[:-1]:
        for pattern, key in ((_READ, "reads"), (_TRACK, "track_reads")):
            read = pattern.fullmatch(line)
            if read:
                listed[key].append(tuple(int(value) for value in read.groups()))
                break
        else:
            match = re.fullmatch(r"([a-z_]+) = (\d+)", line)
            if match is None or match.group(1) not in names or match.group(1) in found:
                raise CorrectorBenchError(f"unparsed or repeated line from {BENCH_TOP}: {line!r}")
            found[match.group(1)] = int(match.group(2))
    missing_names = [name for name in names if name not in found]
    if missing_names:
        raise CorrectorBenchError(f"{BENCH_TOP} did not print {', '.join(missing_names)}")
    if listed["track_reads"] and not tracking:
        raise CorrectorBenchError(f"{BENCH_TOP} listed tracking reads without a tracking table")
    for key in ("reads", "track_reads") if tracking else ("reads",):
        if found[key] != len(listed[key]) or not listed[key]:
            raise CorrectorBenchError(f"{BENCH_TOP} counted {found[key]} {key.replace('_', ' ')} "
                                      f"and listed {len(listed[key])}")
    codes_found = ("dcc_code", "dcc_code_tracked") if tracking else ("dcc_code",)
    if any(not 0 <= found[name] < codes for name in codes_found) or found["duty_fail"] not in (0, 1):
        raise CorrectorBenchError(f"a code or duty_fail {found['duty_fail']} is out of range: "
                                  + ", ".join(f"{name} = {found[name]}" for name in codes_found))
    for name in ("trip_straight", "trip_swapped"):
        if not 0 <= found[name] <= codes:
            raise CorrectorBenchError(f"{name} = {found[name]} is not a trip code")
    for code, swap, previous in listed["reads"]:
        if not (0 <= code < codes and swap in (0, 1) and 0 <= previous < codes):
            raise CorrectorBenchError(f"read of code {code}, swap {swap} after {previous} is out of range")
    for code, swap, _ in listed["track_reads"]:
        if not (0 <= code < codes and swap in (0, 1)):
            raise CorrectorBenchError(f"tracking read of code {code}, swap {swap} is out of range")
    found["reads"] = listed["reads"]
    if tracking:
        found["track_reads"] = listed["track_reads"]
    return found


def tracking_bound_us(track_cycles, rest_periods, codes=CODES, quiet=QUIET_PERIODS):
    """Microseconds in which tracking can cross the whole code range at two periods a step, after the rest."""
    periods = 2 * (codes - 1) + rest_periods + quiet
    return int(np.ceil(periods * track_cycles * LOGIC_PERIOD_S * 1e6 - 1e-9))


def run_logic(folder, table_path, rtl_dir=RTL_DIR, track_path=None, track_us=None):
    """Compile and run the testbench; an unfilled read ends it with a failure that names the entry.

    With a tracking table the logic goes on to track in DATA on it for up
    to track_us microseconds.
    """
    rtl_dir = Path(rtl_dir)
    sources = [rtl_dir / name for name in LOGIC_SOURCES] + [rtl_dir / "bench" / f"{BENCH_TOP}.sv"]
    missing = [str(path) for path in sources + [rtl_dir / "bench" / "decision_table.svh"] if not path.is_file()]
    if missing:
        raise CorrectorBenchError(f"missing source {', '.join(missing)}")
    image = folder / f"{BENCH_TOP}.vvp"
    if not image.is_file():
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", BENCH_TOP,
                                   f"-P{BENCH_TOP}.CODE_BITS={CODE_BITS}", "-o", str(image.resolve())]
                                  + [str(path.resolve()) for path in sources],
                                  capture_output=True, text=True, cwd=rtl_dir.parent)
        if compiled.returncode != 0 or compiled.stdout or compiled.stderr:
            raise CorrectorBenchError(f"iverilog failed on {BENCH_TOP}:\n{compiled.stdout}{compiled.stderr}")
    arguments = [f"+table={table_path.name}"]
    if track_path is not None:
        if track_path.parent != table_path.parent:
            raise CorrectorBenchError("the calibration and tracking tables must share a folder")
        arguments += [f"+track={track_path.name}", f"+track_us={track_us}"]
    ran = subprocess.run(["vvp", "-n", str(image.resolve()), *arguments], capture_output=True, text=True,
                         cwd=table_path.parent)
    lines = ran.stdout.splitlines()
    result = parse_logic(lines + ran.stderr.splitlines(), tracking=track_path is not None)
    if "missing" in result or "missing_track" in result:
        if ran.returncode == 0:
            raise CorrectorBenchError(f"{BENCH_TOP} read an unfilled entry and still passed")
        return result
    if ran.returncode != 0 or ran.stderr:
        raise CorrectorBenchError(f"vvp failed on {BENCH_TOP} ({ran.returncode}):\n{ran.stdout}{ran.stderr}")
    return result


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

ROUND_LIMIT = 40


class Bench:
    """One point: the tree at the codes the logic reads, and the comparator's decisions on them."""

    def __init__(self, corner, duty_pct, loop, offset_v=0.0, fit=True):
        self.corner = corner
        self.folder = corner["folder"]
        self.duty_pct = duty_pct
        self.loop = loop
        self.offset_v = offset_v
        self.fit = fit
        self.table_path = None
        self.waves = {}
        self.devices = None
        self.tree_runs = 0
        self.decision_runs = 0
        self.detector = {}
        self.table = None
        step = calibration.STEP_PCT.get(corner["corner"], calibration.STEP_PCT["tt"]) * 64 / (CODES / 2)
        self.estimate = CODES / 2 + (50.0 - duty_pct) / step

    def check_devices(self, values):
        devices = detector_devices(values)
        if self.devices is None:
            self.devices = devices
        else:
            same_devices(self.devices, devices)

    def simulate_codes(self, codes):
        """The tree at each new code, each from its own operating point."""
        codes = sorted(set(int(code) for code in codes) - set(self.waves),
                       key=lambda code: (abs(code - self.estimate), code))
        if not codes:
            return
        name = f"clock{self.tree_runs}"
        self.tree_runs += 1
        outputs = [f"tree{index}.txt" for index in range(len(codes))]
        values = run_deck(self.folder, name, tree_deck(self.corner, codes, self.duty_pct), outputs)
        self.check_devices(values)
        for code, output in zip(codes, outputs):
            table = read_wrdata(self.folder / output)
            if table["time"][-1] < tree_stop() * (1 - 1e-6):
                raise MeasureError(f"the tree transient of code {code} ended at {table['time'][-1]:.4e} s")
            self.waves[code] = settled_wave(table["time"], table["v(ck2gp)"], table["v(ck2gn)"], code)
        if self.fit:
            self.estimate = crossing_estimate(self.duties())

    def duties(self):
        return {code: wave.duty_pct for code, wave in self.waves.items()}

    def last_straight(self):
        return search_path(int(np.ceil(self.estimate)))[-1]

    def decide(self, table, entries, phase_s, detector=False):
        extra = []
        wait = self.loop["wait"].cycles
        if detector:
            nearest = min(self.waves, key=lambda code: abs(code - self.estimate))
            extra = [("settle", 0, CODES - 1, False, SETTLE_RUN),
                     ("ripple", nearest, nearest, False, wait)]
        name = f"decisions{self.decision_runs}"
        self.decision_runs += 1
        outputs = [f"entry{index}.txt" for index in range(len(entries))] + [f"{run[0]}.txt" for run in extra]
        values = run_deck(self.folder, name, decision_deck(self.corner, entries, self.waves, wait, phase_s, extra,
                                                           self.offset_v), outputs)
        self.check_devices(values)
        first_edge, start = decision_start(phase_s)
        read_s = read_time(first_edge, wait)
        for index, entry in enumerate(entries):
            data = read_wrdata(self.folder / f"entry{index}.txt")
            table.add(entry.code, entry.swap, entry.previous,
                      decision(data["time"], data["v(q)"], read_s, self.corner["vdd"]))
        if detector:
            self.detector_figures(values, extra, start, first_edge)

    def detector_figures(self, values, extra, start, first_edge):
        names = [f"ac_{part}_{kind}" for part in ("mid", "out", "load") for kind in ("real", "imag")]
        missing = [name for name in names if name not in values]
        if missing:
            raise CorrectorBenchError(f"the decision deck printed no {', '.join(missing)}")
        mid = complex(values["ac_mid_real"], values["ac_mid_imag"])
        out = complex(values["ac_out_real"], values["ac_out_imag"])
        load = complex(values["ac_load_real"], values["ac_load_imag"])
        first, second, cross = time_constants(mid, out)

        low, high = self.waves[0], self.waves[CODES - 1]
        swing_low, swing_high = low.mean_p - low.mean_n, high.mean_p - high.mean_n
        gain = (swing_high - swing_low) / (high.duty_pct - low.duty_pct)
        step_pct = (high.duty_pct - low.duty_pct) / (CODES - 1)

        data = read_wrdata(self.folder / "settle.txt")
        settle = settle_time(data["time"], data["v(detp)"], data["v(detn)"], QUARTER_STEP * step_pct * gain, start)
        _, _, _, _, cycles = extra[1]
        data = read_wrdata(self.folder / "ripple.txt")
        ripple = ripple_pct(data["time"], data["v(detp)"], data["v(detn)"], first_edge + cycles * LOGIC_PERIOD_S,
                            gain)
        wait = self.loop["wait"]
        self.detector = {"detector_tau1_ns": round(first * 1e9, 3),
                         "detector_tau2_ns": round(second * 1e9, 3),
                         "detector_tau12_ns": round(cross * 1e9, 3),
                         "detector_settle_ns": round(settle * 1e9, 2),
                         "wait_cycles": wait.cycles,
                         "wait_ns": wait.ns,
                         "detector_margin_ns": round(wait.margin_ns(settle * 1e9), 2),
                         "detector_ripple_pct": round(ripple, 4),
                         "detector_gain_mv_per_pct": round(gain * 1e3, 3),
                         "detector_load_ohm": round(1 / load.real, 0) if load.real > 0 else 0.0,
                         "detector_load_ff": round(load.imag / (2 * np.pi * LOAD_HZ) * 1e15, 2),
                         "detector_common_v": round(self.corner["vdd"] - (low.mean_p + low.mean_n) / 2, 4),
                         "corrector_step_pct": round(step_pct, 4)}

    def plan_entries(self, table, codes):
        entries = []
        for code in sorted(codes):
            for swap in (0, 1):
                previous = previous_code(code, swap, self.loop["fallback"], self.last_straight())
                if not table.has(code, swap) and previous in self.waves:
                    entries.append(Entry(code, swap, previous))
        return entries

    def calibrate(self, phase_s, detector=False):
        table = Table(CODES)
        path = self.folder / f"table_{len(list(self.folder.glob('table_*.mem')))}.mem"
        for _ in range(ROUND_LIMIT):
            path.write_text(table.text(self.corner["corner"], self.corner["temp"], self.duty_pct))
            result = run_logic(self.folder, path)
            if "missing" in result:
                code, swap, previous = result["missing"]
                # A miss means that the estimate was off, so the next plan is wider
                self.simulate_codes({code, previous} | planned_codes(self.estimate, span=2 * SPAN_CODES))
                entries = self.plan_entries(table, self.waves)
                entries = [entry for entry in entries if (entry.code, entry.swap) != (code, swap)]
                self.decide(table, [Entry(code, swap, previous)] + entries, phase_s, detector)
                detector = False
                continue
            stale = sorted({Entry(code, swap, previous) for code, swap, previous in result["reads"]
                            if not table.has(code, swap, previous)}, key=lambda entry: (entry.code, entry.swap))
            if not stale:
                self.table = table
                self.table_path = path
                return result
            self.simulate_codes({entry.previous for entry in stale})
            self.decide(table, stale + [entry for entry in self.plan_entries(table, self.waves)
                                        if entry not in stale], phase_s)
        raise CorrectorBenchError(f"the logic still read unfilled entries after {ROUND_LIMIT} rounds")

    def replay_check(self, result, phase_s):
        """Decisions of the tree, detector and comparator in one transient against the replayed ones."""
        start, entries = check_entries(result["dcc_code"])
        self.simulate_codes({start} | {entry.code for entry in entries})
        text, reads = check_deck(self.corner, start, entries, self.waves, self.loop["wait"].cycles, phase_s,
                                 self.duty_pct, self.offset_v)
        self.check_devices(run_deck(self.folder, "check", text, ["check.txt"]))
        data = read_wrdata(self.folder / "check.txt")
        if data["time"][-1] < reads[-1]:
            raise MeasureError(f"the check transient ended at {data['time'][-1]:.4e} s, before its last read")
        transistor = [decision(data["time"], data["v(q)"], read_s, self.corner["vdd"]) for read_s in reads]

        # A replayed decision that the calibration's table lacks, and every
        # one with a swap change, is simulated here.
        replayed, missing = {}, []
        for entry in entries:
            held = self.table.decided.get((entry.code, entry.swap), {})
            if entry.previous in held and not entry.swap_change:
                replayed[entry] = held[entry.previous]
            else:
                missing.append(entry)
        if missing:
            table = Table(CODES)
            self.decide(table, missing, phase_s)
            replayed.update({entry: table.decided[(entry.code, entry.swap)][entry.previous] for entry in missing})

        lines = ["code swap previous swap_change transistor replayed"]
        lines += [f"{entry.code} {entry.swap} {entry.previous} {int(entry.swap_change)} {value} {replayed[entry]}"
                  for entry, value in zip(entries, transistor)]
        (self.folder / "check_decisions.txt").write_text("\n".join(lines) + "\n")
        return {"replay_differ": sum(value != replayed[entry] for entry, value in zip(entries, transistor)),
                "replay_decisions": len(entries),
                "replay_simulated": len(missing)}

    def track(self, result, phase_s):
        """The tree and detector at the other temperature end, and the logic tracking on their decisions."""
        other = other_temperature(self.corner["temp"])
        folder = self.folder / "tracked"
        folder.mkdir(exist_ok=True)
        corner = {**self.corner, "temp": other, "option_temp": other, "folder": folder}
        tracked = Bench(corner, self.duty_pct, self.loop, self.offset_v, fit=False)
        slope = duty_slope(self.duties())
        dead_band = abs(self.offset_v) / (slope * detector_gain(self.waves[0], self.waves[CODES - 1]))
        bound = tracking_bound_us(self.loop["track_cycles"], self.loop["rest_periods"])
        held = HELD_WAITS * self.loop["wait"].cycles
        table = Table(CODES)
        path = self.folder / "table_tracked.mem"
        code = result["dcc_code"]
        for _ in range(ROUND_LIMIT):
            tracked.simulate_codes({code})
            tracked.estimate = tracked_estimate(tracked.duties(), slope)
            plan = [item for item in walk_codes(code, tracked.estimate, dead_band) if not table.has(item, 0)]
            if plan:
                tracked.simulate_codes(plan)
                tracked.decide(table, [entry for item in plan for entry in tracking_entries(item)], phase_s)
            path.write_text(table.text(corner["corner"], other, self.duty_pct))
            found = run_logic(self.folder, self.table_path, track_path=path, track_us=bound)
            if "missing" in found:
                raise CorrectorBenchError(f"the tracking run read unfilled calibration entry {found['missing']}")
            if "missing_track" in found:
                code, _, cycles = found["missing_track"]
                if cycles < held:
                    raise CorrectorBenchError(f"tracking read code {code} {cycles} cycles after it changed, "
                                              f"under the {held} its settled entry needs")
                continue
            same = {name: found[name] for name in LOGIC_NAMES} == {name: result[name] for name in LOGIC_NAMES}
            if not same:
                raise CorrectorBenchError("the logic calibrated differently in its tracking run")
            short = [read for read in found["track_reads"] if read[2] < held]
            if short:
                raise CorrectorBenchError(f"tracking read {short[0][:2]} {short[0][2]} cycles after a change, "
                                          f"under the {held} its settled entry needs")
            tracked.table = table
            return tracked, found
        raise CorrectorBenchError(f"tracking still read unfilled entries after {ROUND_LIMIT} rounds")


def replay_point(corner, duty_pct, offset):
    """The one point of a corner that takes the replay check."""
    return not offset and duty_pct == REPLAY_DUTY_IN and corner["temp"] == REPLAY_TEMP_C


def tracked_results(tracked, tracking, cpu):
    code = tracking["dcc_code_tracked"]
    residual = tracked.waves[code].duty_pct - 50.0
    return {"temp_tracked_c": tracked.corner["temp"],
            "dcc_code_tracked": code,
            "duty_tracked_residual_pct": round(residual, 4),
            "duty_tracked_error_pct": round(abs(residual), 4),
            "track_steps": tracking["track_steps"],
            "track_us": tracking["track_us"],
            "track_decisions_read": len(tracking["track_reads"]),
            "tracked_tree_codes": len(tracked.waves),
            "tracked_decisions": sum(len(found) for found in tracked.table.decided.values()),
            "track_cpu_seconds": cpu}


def measure():
    start = cpu_seconds()
    corner = environment()
    loop = design()
    duty_pct = input_duty()
    phases = phase_count()
    offset = offset_switch()
    bench = Bench(corner, duty_pct, loop)
    bench.simulate_codes({0, CODES - 1, CODES // 2, loop["fallback"]} | planned_codes(bench.estimate))

    offset_figures = {}
    if offset:
        low, high = offset_span(bench.estimate, loop["separation"])
        bench.simulate_codes({low, high})
        bench.offset_v = limit_offset_v(loop["separation"], bench.waves[low], bench.waves[high],
                                        detector_gain(bench.waves[0], bench.waves[CODES - 1]))
        offset_figures = {"offset_span_low": low,
                          "offset_span_high": high,
                          "offset_step_pct": round((bench.waves[high].duty_pct - bench.waves[low].duty_pct)
                                                   / loop["separation"], 4)}

    results = []
    for index in range(phases):
        result = bench.calibrate(index * PERIOD_S / phases, detector=index == 0)
        bench.simulate_codes({result["dcc_code"]})
        results.append((result, bench.waves[result["dcc_code"]].duty_pct - 50.0))

        # Replay check and tracking on the first phase's calibration. A replay
        # transient costs about 1550 CPU s, so it is taken once a corner.
        # Tracking needs a temperature end to start from.
        if index == 0:
            replay, tracked_figures = {}, {}
            if replay_point(corner, duty_pct, offset):
                mark = cpu_seconds()
                replay = bench.replay_check(result, 0.0)
                replay["replay_cpu_seconds"] = round(cpu_seconds() - mark, 1)
            if corner["temp"] in calibration.TEMPERATURES:
                mark = cpu_seconds()
                tracked, tracking = bench.track(result, 0.0)
                tracked_figures = tracked_results(tracked, tracking, round(cpu_seconds() - mark, 1))
    result, residual = results[0]

    figures = {"source": SOURCE,
               "temp_c": corner["temp"],
               "duty_in_pct": duty_pct,
               "duty_error_pct": round(abs(residual), 4),
               "duty_residual_pct": round(residual, 4),
               "cal_failed": result["duty_fail"],
               "dcc_code": result["dcc_code"],
               "trip_straight": result["trip_straight"],
               "trip_swapped": result["trip_swapped"],
               "decisions_read": len(result["reads"]),
               **bench.detector,
               "comparator_offset_mv": round(bench.offset_v * 1e3, 3),
               **offset_figures,
               **replay,
               **tracked_figures,
               "tree_codes": len(bench.waves),
               "tree_runs": bench.tree_runs,
               "decision_runs": bench.decision_runs}
    if phases > 1:
        residuals = [value for _, value in results]
        figures["phase_shift_pct"] = round(max(residuals) - min(residuals), 4)
        figures["phase_worst_error_pct"] = round(abs(worst(residuals)), 4)
        figures["phase_code_low"] = min(item["dcc_code"] for item, _ in results)
        figures["phase_code_high"] = max(item["dcc_code"] for item, _ in results)
        figures["phase_failed"] = sum(item["duty_fail"] for item, _ in results)
    figures["cpu_seconds"] = round(cpu_seconds() - start, 1)
    return figures


if __name__ == "__main__":
    sys.exit(report("corrector", measure, (CorrectorBenchError, MeasureError, shared.WaitError, OSError, ValueError,
                                           TerminationBenchError, subprocess.SubprocessError)))
