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
LOOKAHEAD_CODES = 2                       # codes of those paths simulated ahead, from the expected trips
SAME_DEVICES    = 1e-9                    # relative, between the two decks' detector capacitors
AC_HZ           = 10e6
LOAD_HZ         = 2e9
QUARTER_STEP    = 0.25
PHASES_DEFAULT  = 1
RIPPLE_PERIODS  = 4
SETTLE_RUN      = 48                      # logic periods, 1.5 times the slowest settling seen (ss, 105 C)
FINAL_PERIODS   = 8                       # one logic period at the end of the settling run
HELD_WAITS      = 2                       # a tracking read needs its code held this many waits
QUIET_PERIODS   = 3                       # tracking periods past the rest that end a still code

# Prediction of the decisions
DECISION_GUARD_V = 1.0e-3                 # ripple at the pins, kick memory and settling left after the wait
MODEL_SPREAD     = 0.35                   # relative error of a bit's weight in the duty model
SPREAD_LIMIT     = 4.0                    # the model is given up past this spread
OFFSET_BOUND_V   = 1.0e-3                 # comparator's own offset without mismatch, either swap state
OFFSET_SIGMA_V   = 1.55e-3                # larger of the two swap states, comparator bench at tt, 16 samples
OFFSET_SIGMAS    = 5.0                    # bound of a mismatch sample's comparator offset
CHECK_BAND_V     = 0.5e-3                 # decisions this close to balance are checked on transistors
RAMP_V           = 8e-3                   # either side, past the five-sigma bound of a sample's offset
RAMP_PERIODS     = 64                     # 0.25 mV a decision
RAMP_MARGIN_V    = 0.5e-3                 # a ramp step, and the kick memory the ramp can carry
CHECK_EDGE_S     = 3.5e-9                 # first comparator edge of a check, after the detector is connected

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


def separation_offset(inputs, low, separation):
    """Range of bench offsets that put the swapped trip at low and the straight trip separation codes above it.

    inputs maps codes to the detector input (detn - detp), which falls as
    the code rises. The swapped search trips at the first code whose input
    falls below the offset, the straight search at the first code whose
    input falls to minus the offset. The range is empty where no offset
    gives that pair.
    """
    high = low + separation
    needed = [code for code in (low - 1, low, high - 1, high) if code not in inputs]
    if needed or low < 1:
        raise CorrectorBenchError(f"the offset span at codes {low} to {high} lacks codes {needed}")
    bottom = max(inputs[low], -inputs[high - 1])
    top = min(inputs[low - 1], -inputs[high])
    return bottom, top


def widest(windows):
    """The span whose range of offsets is widest, which leaves the most room for the comparator's own offset."""
    if not windows:
        raise MeasureError("no span gives a range of offsets")
    return max(sorted(windows), key=lambda low: windows[low][1] - windows[low][0])


def separation_lows(crossing, separation, codes=CODES):
    """Swapped trip codes to try, the span centred on the crossing first."""
    centre = int(np.floor(crossing - separation / 2 + 0.5))
    centre = min(max(centre, 1), codes - 1 - separation)
    lows = [centre, centre - 1, centre + 1]
    return [low for low in lows if 1 <= low and low + separation <= codes - 1]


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


def planned_codes(estimate, codes=CODES, span=SPAN_CODES):
    """Codes on the search paths of every trip code near the estimate."""
    centre = int(round(estimate))
    wanted = set()
    for trip in range(max(centre - span, 1), min(centre + span, codes - 1) + 1):
        wanted.update(search_path(trip, codes))
    return wanted


# ------------------------------------------------------------------------------
# Prediction of the decisions
# ------------------------------------------------------------------------------

class ModelMiss(MeasureError):
    pass


class DutyModel:
    """Detector input (detn - detp) at every code, from the codes simulated on the tree.

    Each simulated code n bounds the input at code c by the slope from
    code 0 to the top code times (c - n), give or take the spread times the
    slope times the weight of the bits in which c and n differ (c xor n).
    A bit's weight may differ from the straight line by the local slope of
    the corrector and by mismatch, and a carry changes many bits at once, so
    the bound is taken over the bits and not over the code distance. The
    prediction is the intersection over all simulated codes.
    """

    def __init__(self, codes=CODES, spread=MODEL_SPREAD, slope=None):
        self.codes = codes
        self.spread = spread
        self.fixed_slope = slope
        self.inputs = {}
        self.misses = []

    def slope(self):
        if self.fixed_slope is not None:
            return self.fixed_slope
        top = self.codes - 1
        if 0 not in self.inputs or top not in self.inputs:
            raise MeasureError("the duty model needs code 0 and the top code")
        slope = (self.inputs[top] - self.inputs[0]) / top
        if not slope < 0:
            raise MeasureError("the detector input does not fall from code 0 to the top code")
        return slope

    def bounds(self, code, slope=None):
        """Lowest and highest input at code; a simulated code gives its own."""
        if code in self.inputs:
            return self.inputs[code], self.inputs[code]
        if not self.inputs:
            raise MeasureError("the duty model has no simulated code")
        slope = self.slope() if slope is None else slope
        low, high = -np.inf, np.inf
        for node, value in self.inputs.items():
            centre = value + slope * (code - node)
            half = self.spread * abs(slope) * (code ^ node)
            low, high = max(low, centre - half), min(high, centre + half)
        if low > high:
            raise ModelMiss(f"the simulated codes leave no input at code {code} within a spread of {self.spread:g}")
        return float(low), float(high)

    def add(self, code, value):
        """Takes a simulated code in, and returns how far it lay outside its prediction."""
        miss = 0.0
        try:
            low, high = self.bounds(code)
            miss = max(low - value, value - high, 0.0)
        except MeasureError:
            pass
        self.inputs[code] = float(value)
        if miss > 0:
            self.misses.append((code, miss))
        return miss

    def consistent(self):
        """Whether every simulated code lies within the bounds that the others give, on the slope of them all."""
        try:
            slope = self.slope()
        except MeasureError:
            return True
        for code, value in self.inputs.items():
            others = DutyModel(self.codes, self.spread)
            others.inputs = {node: item for node, item in self.inputs.items() if node != code}
            if not others.inputs:
                continue
            try:
                low, high = others.bounds(code, slope)
            except ModelMiss:
                return False
            if not low <= value <= high:
                return False
        return True

    def widen(self, factor=1.5, limit=SPREAD_LIMIT):
        """Widens the spread until every simulated code agrees with the others."""
        while not self.consistent():
            self.spread *= factor
            if self.spread > limit:
                raise MeasureError(f"the duty model needs a spread above {limit:g} to hold its simulated codes")

    def crossing(self, level_v=0.0):
        """Code at which the input falls through level_v between simulated codes, or from the nearest one."""
        known = sorted(self.inputs)
        for low, high in zip(known, known[1:]):
            above, below = self.inputs[low] - level_v, self.inputs[high] - level_v
            if above > 0 >= below:
                return low + (high - low) * above / (above - below)
        nearest = min(known, key=lambda code: (abs(self.inputs[code] - level_v), code))
        return float(np.clip(nearest - (self.inputs[nearest] - level_v) / self.slope(), 0, self.codes - 1))


class Guard:
    """Decides which decisions are predicted, and bounds the comparator's own offset from the simulated ones.

    A straight decision reads 1 when detn - detp plus the offset is
    positive, a swapped one when detp - detn plus the offset is. bias is the
    bench's own offset source, which turns over with the swap and so adds
    alike to both states. A decision is predicted when every input within
    the model's bounds, the offset's bounds and the guard decides alike.
    """

    def __init__(self, offset_bound_v, guard_v=DECISION_GUARD_V, bias_v=0.0):
        self.prior = offset_bound_v
        self.low = [-offset_bound_v, -offset_bound_v]
        self.high = [offset_bound_v, offset_bound_v]
        self.guard = guard_v
        self.bias = bias_v

    def predict(self, swap, low_v, high_v):
        """1 or 0, or None near balance."""
        sign = 1 if swap == 0 else -1
        least, most = sorted((sign * low_v, sign * high_v))
        if least + self.bias + self.low[swap] > self.guard:
            return 1
        if most + self.bias + self.high[swap] < -self.guard:
            return 0
        return None

    def measured(self, swap, low_v, high_v):
        """Narrows the offset's bounds in one swap state to a measured range."""
        self.low[swap], self.high[swap] = max(self.low[swap], low_v), min(self.high[swap], high_v)
        if self.low[swap] > self.high[swap]:
            raise MeasureError(f"the measured offset of {low_v * 1e3:+.2f} to {high_v * 1e3:+.2f} mV in swap state "
                               f"{swap} lies outside its bound of {self.prior * 1e3:g} mV")

    def thresholds(self):
        """Inputs, in the sense of each swap state, between which its decisions change."""
        return tuple((-self.bias - self.high[swap], -self.bias - self.low[swap]) for swap in (0, 1))

    def learn(self, swap, input_v, value):
        """Narrows the offset's bounds on one simulated decision; fails if they no longer meet."""
        sign = 1 if swap == 0 else -1
        edge = -sign * input_v - self.bias
        if value:
            self.low[swap] = max(self.low[swap], edge - self.guard)
        else:
            self.high[swap] = min(self.high[swap], edge + self.guard)
        if self.low[swap] > self.high[swap]:
            raise MeasureError(f"a simulated decision of {value} at {input_v * 1e3:+.3f} mV, swap {swap}, leaves no "
                               f"comparator offset within the guard of {self.guard * 1e3:g} mV")


def offset_bound(header_text):
    """Bound of the comparator's own offset: a mismatch sample's is drawn, the nominal cell's is small."""
    mismatch = re.search(r"MC_MM_SWITCH\s*=\s*(\S+)", header_text)
    if mismatch is None:
        raise CorrectorBenchError("the model header does not set MC_MM_SWITCH")
    return OFFSET_SIGMAS * OFFSET_SIGMA_V if float(mismatch.group(1)) else OFFSET_BOUND_V


@dataclass(frozen=True)
class Level:
    """Means of both clock sides at a code that the detector starts a decision from."""

    mean_p: float
    mean_n: float


def start_level(waves, code):
    """Means at a simulated code, or interpolated between the nearest simulated codes either side.

    The detector settles from this level for the loop's whole wait, so an
    error of a few millivolts is gone by the read (row duty_det_settle).
    """
    if code in waves:
        return Level(waves[code].mean_p, waves[code].mean_n)
    known = sorted(waves)
    if not known:
        raise MeasureError("no simulated code to start a decision from")
    below = [item for item in known if item < code]
    above = [item for item in known if item > code]
    if not below or not above:
        nearest = (below or above)[-1 if below else 0]
        return Level(waves[nearest].mean_p, waves[nearest].mean_n)
    low, high = below[-1], above[0]
    share = (code - low) / (high - low)
    return Level(*(float(getattr(waves[low], name) + share * (getattr(waves[high], name) - getattr(waves[low], name)))
                   for name in ("mean_p", "mean_n")))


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

def common_lines(corner, includes, offset_v=0.0, pins=("detn", "detp"), inputs=("ck2gp", "ck2gn")):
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
            f"xdet {inputs[0]} {inputs[1]} detp detn vdd 0 duty_det",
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
    """Detector nodes preset with .ic, to the microvolt, because the check compares them at 0.1 mV."""
    return ".ic " + " ".join(f"v({node})={level:.7f}" for node, level in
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
# Near-balance check: the tree, detector and comparator in one transient
# ------------------------------------------------------------------------------

def check_times(phase_s):
    """First comparator edge of a check, and the read of its decision."""
    first_edge = CHECK_EDGE_S + phase_s
    return first_edge, first_edge + LOGIC_PERIOD_S - READ_BEFORE_S


def ripple_mean_time(wave):
    """Time into the wave's period at which the detector's first nodes, in their periodic state, are at their means.

    The first section integrates the clock's ripple, so the difference of
    its two nodes ripples as the running sum of the clock's difference less
    its mean, and it passes its mean twice a period. The earlier of the two
    is taken.
    """
    ripple = np.cumsum((wave.p[:-1] - wave.mean_p) - (wave.n[:-1] - wave.mean_n))
    ripple = np.append(ripple - ripple.mean(), ripple[0] - ripple.mean())
    crossings = np.flatnonzero(np.diff(np.sign(ripple)) != 0)
    if crossings.size < 2 or np.ptp(ripple) < 1e-6:
        raise MeasureError(f"the clock at code {wave.code} has no ripple to place the detector's connection")
    index = crossings[0]
    share = ripple[index] / (ripple[index] - ripple[index + 1])
    return float((index + share) * SAMPLE_S)


def connect_time(wave):
    """When the check connects the detector: inside the tree run's measured period, with its first node at its mean."""
    first = FIRST_RISE_S + np.floor((START_SETTLE_S + CODE_PERIODS * PERIOD_S - FIRST_RISE_S) / PERIOD_S + 1e-9) \
        * PERIOD_S
    return first + ripple_mean_time(wave)


def check_deck(corner, wave, swaps, phase_s, duty_pct, offset_v=0.0, name="check"):
    """Decisions at one code, from its operating point with the detector at that code's means, one run a swap state.

    From the operating point, with one clock side high and the other low,
    the tree kicked a preset detector by about 5 mV, which its slow pole
    keeps for tens of nanoseconds. The detector therefore holds its preset
    until the tree's clock has settled, and is connected when its first
    nodes' periodic difference passes its mean. Each swap state runs from
    its own operating point, because a swap change connects gate nodes that
    hold the last state's input to the other pins, which kicked the
    detector by 8 mV under the offset point's 40 mV.
    """
    vdd = corner["vdd"]
    first_edge, read = check_times(phase_s)
    connect = connect_time(wave)
    if not connect < first_edge - LOGIC_PERIOD_S / 8:
        raise CorrectorBenchError(f"the check connects its detector at {connect:.4e} s, too close to its first edge")
    lines = common_lines(corner, LEVELS, offset_v, inputs=("detinp", "detinn"))
    lines += [f"* code {wave.code}",
              "vswap swap 0 dc 0",
              *logic_clock(vdd, first_edge),
              "",
              *bias_and_clocks(vdd, duty_pct),
              "",
              "* corrector code",
              *(f"vcode{bit} code_source{bit} 0 dc {level:.4f}" for bit, level in enumerate(code_levels(wave.code, vdd))),
              *(f"rcode{bit} code_source{bit} code{bit} {CODE_SOURCE}" for bit in range(CODE_BITS)),
              "",
              *tree_lines(vdd),
              "",
              "* detector held at the means that the tree run found at this code, then connected",
              f"vconnect connect 0 PWL(0 0 {connect:.6e} 0 {connect + 1e-12:.6e} 1)",
              ".model connection sw(vt=0.5 vh=0 ron=1 roff=1e12)",
              "sconnectp ck2gp detinp connect 0 connection",
              "sconnectn ck2gn detinn connect 0 connection",
              detector_start([wave.mean_p, wave.mean_n, wave.mean_p, wave.mean_n]),
              f".ic v(detinp)={wave.mean_p:.7f} v(detinn)={wave.mean_n:.7f}",
              "",
              *tree_control(corner),
              "save q detp detn"]
    outputs = []
    for swap in swaps:
        outputs.append(f"{name}_{swap}.txt")
        lines += [f"alter vswap dc = {swap * vdd:.4f}",
                  f"tran 1p {read + READ_BEFORE_S / 2:.6e} 0 {TREE_MAX_STEP_S:.0e}",
                  f"wrdata {outputs[-1]} v(q) v(detp) v(detn)"]
    lines += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n", read, outputs


def near_balance(reads, table, inputs, band_v=CHECK_BAND_V, limits=((-np.inf, np.inf), (-np.inf, np.inf))):
    """Entries read within band_v of the input at which their swap state's decisions change.

    The change lies between the largest input that read 0 and the smallest
    that read 1, in the sense of that state, and within that state's limits
    (the bounds of the comparator's offset) where they are narrower.
    """
    chosen = set()
    for swap in (0, 1):
        sign = 1 if swap == 0 else -1
        entries = {(code, swap) for code, read_swap, _ in reads if read_swap == swap}
        values = {entry: table.value(*entry) for entry in entries}
        zeros = [sign * inputs[code] for (code, _), value in values.items() if value == 0 and code in inputs]
        ones = [sign * inputs[code] for (code, _), value in values.items() if value == 1 and code in inputs]
        if not zeros or not ones:
            continue
        low, high = sorted((max(zeros), min(ones)))
        if max(low, limits[swap][0]) <= min(high, limits[swap][1]):
            low, high = max(low, limits[swap][0]), min(high, limits[swap][1])
        for code, _ in entries:
            if code in inputs and low - band_v <= sign * inputs[code] <= high + band_v:
                chosen.add((code, swap))
    return sorted(chosen)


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


def ramp_times(periods=RAMP_PERIODS):
    """First logic edge of the offset ramp, the ramp's end, and the read of each edge's decision."""
    first_edge, _ = decision_start(0.0)
    reads = [first_edge + (index + 1) * LOGIC_PERIOD_S - READ_BEFORE_S for index in range(periods)]
    return first_edge, first_edge + periods * LOGIC_PERIOD_S, reads


def ramp_deck(corner, level_v, ramp_v=RAMP_V, periods=RAMP_PERIODS):
    """The comparator's offset in each swap state, from a slow ramp at its pins over a detector held at one level.

    Both detector inputs sit at the clock's mean near the crossing, so the
    detector's outputs settle equal and the comparator sees the ramp, which
    rises by a fixed step each logic period.
    """
    vdd = corner["vdd"]
    first_edge, end, reads = ramp_times(periods)
    lines = common_lines(corner, (), 0.0, pins=("rampn", "rampp"))
    lines += ["vswap swap 0 dc 0",
              *logic_clock(vdd, first_edge),
              "",
              "* both clock inputs at the clock's mean, and the ramp at the comparator's pins",
              f"vinp ck2gp 0 dc {level_v:.7f}",
              f"vinn ck2gn 0 dc {level_v:.7f}",
              f"vramp ramp 0 PWL(0 {-ramp_v:.6e} {first_edge:.6e} {-ramp_v:.6e} {end:.6e} {ramp_v:.6e})",
              "brampn rampn detn v = v(ramp) / 2",
              "brampp rampp detp v = -v(ramp) / 2",
              "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", SHUNT_OPTION,
              *temperature_option(corner), *device_check(), "save q ramp"]
    for swap in (0, 1):
        lines += [f"alter vswap dc = {swap * vdd:.4f}",
                  f"tran 2p {reads[-1] + READ_BEFORE_S / 2:.6e} 0 {DECIDE_MAX_S:.0e}",
                  f"wrdata ramp_{swap}.txt v(q) v(ramp)"]
    lines += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n", reads


def ramp_offset(inputs_v, decisions, swap, margin_v=RAMP_MARGIN_V):
    """Bounds of the comparator's own offset in one swap state from its decisions on a rising input.

    A straight decision reads 1 once the input passes minus the offset, a
    swapped one reads 0 once it passes the offset. decisions holds None
    where q had not settled. The offset lies between the last input before
    the first decision that left the start value and the first input after
    the last decision that had not reached the end value.
    """
    inputs_v, decisions = np.asarray(inputs_v, float), list(decisions)
    if inputs_v.size != len(decisions) or inputs_v.size < 2 or np.any(np.diff(inputs_v) <= 0):
        raise MeasureError("the offset ramp's inputs and decisions do not pair up or do not rise")
    start, end = (0, 1) if swap == 0 else (1, 0)
    if decisions[0] != start or decisions[-1] != end:
        raise MeasureError(f"the comparator's decision in swap state {swap} did not change over the ramp of "
                           f"{inputs_v[0] * 1e3:+.2f} to {inputs_v[-1] * 1e3:+.2f} mV")
    first = next(index for index, value in enumerate(decisions) if value != start)
    last = max(index for index, value in enumerate(decisions) if value != end)
    sign = -1 if swap == 0 else 1
    low, high = sorted((sign * inputs_v[first - 1], sign * inputs_v[last + 1]))
    return float(low - margin_v), float(high + margin_v)


def ramp_decision(time, q, read_s, vdd):
    """A ramp's decision, or None where q is between the levels, as it can be right at the offset."""
    try:
        return decision(time, q, read_s, vdd)
    except MeasureError as error:
        if "when the logic reads it" in str(error):
            return None
        raise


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
            control += [f"alter vprevious{side} dc = {getattr(start_level(waves, before), f'mean_{side}'):.8f}",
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
    """Comparator decisions at (code, swap), each simulated one kept for the code that the detector settled from.

    Entries away from balance hold the prediction instead, which does not
    depend on the code before.
    """

    codes: int
    decided: dict = field(default_factory=dict)
    predicted: dict = field(default_factory=dict)

    def add(self, code, swap, previous, value):
        self.decided.setdefault((code, swap), {})[previous] = value

    def has(self, code, swap, previous=None):
        if (code, swap) in self.predicted and (code, swap) not in self.decided:
            return True
        found = self.decided.get((code, swap), {})
        return bool(found) if previous is None else previous in found

    def simulated(self, code, swap):
        return bool(self.decided.get((code, swap)))

    def value(self, code, swap):
        """The decision, which must not depend on the code before it, nor differ from its prediction."""
        found = self.decided.get((code, swap))
        predicted = self.predicted.get((code, swap))
        if not found:
            return UNFILLED if predicted is None else predicted
        if len(set(found.values())) != 1:
            raise CorrectorBenchError(f"the decision at code {code}, swap {swap} depends on the code before it: "
                                      f"{found}")
        value = next(iter(found.values()))
        if predicted is not None and predicted != value:
            raise CorrectorBenchError(f"the decision at code {code}, swap {swap} was predicted {predicted} and "
                                      f"simulated {value}")
        return value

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
CPU_PARTS   = ("tree", "decisions", "detector", "checks", "logic")


class Bench:
    """One point: the tree at the codes the logic reads, and the comparator's decisions near balance."""

    def __init__(self, corner, duty_pct, loop, offset_v=0.0, fit=True, model=None, cpu=None):
        self.corner = corner
        self.folder = corner["folder"]
        self.duty_pct = duty_pct
        self.loop = loop
        self.fit = fit
        self.table_path = None
        self.waves = {}
        self.devices = None
        self.tree_runs = 0
        self.decision_runs = 0
        self.decisions_simulated = 0
        self.detector = {}
        self.table = None
        self.model = DutyModel() if model is None else model
        self.guard = Guard(offset_bound(Path(corner["header"]).read_text()), bias_v=offset_v)
        self.cpu = dict.fromkeys(CPU_PARTS, 0.0) if cpu is None else cpu
        step = calibration.STEP_PCT.get(corner["corner"], calibration.STEP_PCT["tt"]) * 64 / (CODES / 2)
        self.estimate = CODES / 2 + (50.0 - duty_pct) / step

    @property
    def offset_v(self):
        return self.guard.bias

    @offset_v.setter
    def offset_v(self, value):
        self.guard.bias = value

    def timed(self, part, work, *args, **kwargs):
        mark = cpu_seconds()
        try:
            return work(*args, **kwargs)
        finally:
            self.cpu[part] += cpu_seconds() - mark

    def check_devices(self, values):
        devices = detector_devices(values)
        if self.devices is None:
            self.devices = devices
        else:
            same_devices(self.devices, devices)

    def input_v(self, code):
        """Detector input at a simulated code, as the comparator's straight state sees it."""
        return self.waves[code].mean_n - self.waves[code].mean_p

    def simulate_codes(self, codes):
        """The tree at each new code, each from its own operating point, each checked against the model."""
        codes = sorted(set(int(code) for code in codes) - set(self.waves),
                       key=lambda code: (abs(code - self.estimate), code))
        if not codes:
            return
        name = f"clock{self.tree_runs}"
        self.tree_runs += 1
        outputs = [f"tree{index}.txt" for index in range(len(codes))]
        values = self.timed("tree", run_deck, self.folder, name, tree_deck(self.corner, codes, self.duty_pct), outputs)
        self.check_devices(values)
        for code, output in zip(codes, outputs):
            table = read_wrdata(self.folder / output)
            if table["time"][-1] < tree_stop() * (1 - 1e-6):
                raise MeasureError(f"the tree transient of code {code} ended at {table['time'][-1]:.4e} s")
            self.waves[code] = settled_wave(table["time"], table["v(ck2gp)"], table["v(ck2gn)"], code)
            self.model.add(code, self.input_v(code))
        self.model.widen()
        if self.fit and 0 in self.waves and CODES - 1 in self.waves:
            self.estimate = self.model.crossing()

    def duties(self):
        return {code: wave.duty_pct for code, wave in self.waves.items()}

    def crossings(self):
        """Codes at which the straight and the swapped search are expected to trip."""
        return [self.model.crossing(-self.offset_v), self.model.crossing(self.offset_v)]

    def last_straight(self):
        return search_path(int(np.ceil(self.crossings()[0])))[-1]

    def predict(self, table):
        """Fills every entry that the model and the guard decide, and clears the rest."""
        table.predicted = {}
        for code in range(CODES):
            try:
                low, high = self.model.bounds(code)
            except MeasureError:
                continue
            for swap in (0, 1):
                value = self.guard.predict(swap, low, high)
                if value is not None:
                    table.predicted[(code, swap)] = value

    def decide(self, table, entries, phase_s):
        """Replayed decisions of the entries, each from the code before it, and the offset bounds they give."""
        wait = self.loop["wait"].cycles
        name = f"decisions{self.decision_runs}"
        self.decision_runs += 1
        outputs = [f"entry{index}.txt" for index in range(len(entries))]
        values = self.timed("decisions", run_deck, self.folder, name,
                            decision_deck(self.corner, entries, self.waves, wait, phase_s, (), self.offset_v), outputs)
        self.check_devices(values)
        first_edge, _ = decision_start(phase_s)
        read_s = read_time(first_edge, wait)
        for index, entry in enumerate(entries):
            data = read_wrdata(self.folder / f"entry{index}.txt")
            value = decision(data["time"], data["v(q)"], read_s, self.corner["vdd"])
            table.add(entry.code, entry.swap, entry.previous, value)
            self.guard.learn(entry.swap, self.input_v(entry.code), value)
        self.decisions_simulated += len(entries)

    def detector_runs(self, phase_s):
        """AC, settling and ripple runs of the detector, at the points whose rows read them."""
        wait = self.loop["wait"].cycles
        nearest = min(self.waves, key=lambda code: (abs(code - self.estimate), code))
        extra = [("settle", 0, CODES - 1, False, SETTLE_RUN), ("ripple", nearest, nearest, False, wait)]
        values = self.timed("detector", run_deck, self.folder, "detector",
                            decision_deck(self.corner, [], self.waves, wait, phase_s, extra, self.offset_v),
                            [f"{run[0]}.txt" for run in extra])
        self.check_devices(values)
        first_edge, start = decision_start(phase_s)
        self.detector_figures(values, extra, start, first_edge)

    def detector_figures(self, values, extra, start, first_edge):
        names = [f"ac_{part}_{kind}" for part in ("mid", "out", "load") for kind in ("real", "imag")]
        missing = [name for name in names if name not in values]
        if missing:
            raise CorrectorBenchError(f"the detector deck printed no {', '.join(missing)}")
        mid = complex(values["ac_mid_real"], values["ac_mid_imag"])
        out = complex(values["ac_out_real"], values["ac_out_imag"])
        load = complex(values["ac_load_real"], values["ac_load_imag"])
        first, second, cross = time_constants(mid, out)

        low, high = self.waves[0], self.waves[CODES - 1]
        gain = detector_gain(low, high)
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
                         "detector_margin_ns": round(wait.margin_ns(settle * 1e9), 2),
                         "detector_ripple_pct": round(ripple, 4),
                         "detector_gain_mv_per_pct": round(gain * 1e3, 3),
                         "detector_load_ohm": round(1 / load.real, 0) if load.real > 0 else 0.0,
                         "detector_load_ff": round(load.imag / (2 * np.pi * LOAD_HZ) * 1e15, 2),
                         "detector_common_v": round(self.corner["vdd"] - (low.mean_p + low.mean_n) / 2, 4)}

    def measure_offset(self):
        """The comparator's own offset in both swap states, measured once on a ramp at its pins."""
        nearest = min(self.waves, key=lambda code: (abs(code - self.estimate), code))
        level = (self.waves[nearest].mean_p + self.waves[nearest].mean_n) / 2
        text, reads = ramp_deck(self.corner, level)
        values = self.timed("decisions", run_deck, self.folder, "offset", text, ["ramp_0.txt", "ramp_1.txt"])
        self.check_devices(values)
        figures = {}
        for swap in (0, 1):
            data = read_wrdata(self.folder / f"ramp_{swap}.txt")
            # the gates take the input in before each edge, so each decision reads the ramp there
            inputs = np.interp(np.array(reads) + READ_BEFORE_S - LOGIC_PERIOD_S - LOGIC_EDGE_S, data["time"],
                               data["v(ramp)"])
            decisions = [ramp_decision(data["time"], data["v(q)"], read_s, self.corner["vdd"]) for read_s in reads]
            low, high = ramp_offset(inputs, decisions, swap)
            self.guard.measured(swap, low, high)
            figures[f"comparator_own_offset{swap}_mv"] = round((low + high) / 2 * 1e3, 3)
        return figures

    def path_codes(self, near=None):
        """Codes on the search paths of the trip codes next to both expected trips, or those within near codes."""
        wanted = set()
        for crossing in self.crossings():
            wanted |= {code for code in planned_codes(crossing) if near is None or abs(code - crossing) <= near}
        return wanted

    def unknown(self, table, codes):
        return {code for code in codes if not all(table.has(code, swap) for swap in (0, 1))}

    def planned_entries(self, table):
        """Entries on the expected paths at simulated codes that are neither simulated nor predicted."""
        entries = []
        for code in sorted(self.path_codes() & set(self.waves)):
            for swap in (0, 1):
                if not table.has(code, swap):
                    entries.append(Entry(code, swap, previous_code(code, swap, self.loop["fallback"],
                                                                   self.last_straight())))
        return entries

    def calibrate(self, phase_s):
        """The logic's searches on simulated decisions near balance and predicted ones elsewhere.

        The logic stops on an entry that is neither, and the bench simulates
        the tree at its code, or the decision where the tree is there, and
        runs the logic again until every entry it read was predicted or was
        simulated from the code that it held before.
        """
        table = Table(CODES)
        path = self.folder / f"table_{len(list(self.folder.glob('table_*.mem')))}.mem"
        for _ in range(ROUND_LIMIT):
            self.predict(table)
            path.write_text(table.text(self.corner["corner"], self.corner["temp"], self.duty_pct))
            result = self.timed("logic", run_logic, self.folder, path)
            if "missing" in result:
                code, swap, previous = result["missing"]
                if code not in self.waves:
                    self.simulate_codes({code} | self.unknown(table, self.path_codes(LOOKAHEAD_CODES)))
                    continue
                missed = Entry(code, swap, previous)
                self.decide(table, [missed] + [entry for entry in self.planned_entries(table)
                                               if (entry.code, entry.swap) != (code, swap)], phase_s)
                continue
            stale = sorted({Entry(code, swap, previous) for code, swap, previous in result["reads"]
                            if not table.has(code, swap, previous)}, key=lambda entry: (entry.code, entry.swap))
            if not stale:
                for code, swap, _ in result["reads"]:
                    table.value(code, swap)
                self.table = table
                self.table_path = path
                return result
            self.decide(table, stale, phase_s)
        raise CorrectorBenchError(f"the logic still read unfilled entries after {ROUND_LIMIT} rounds")

    def separation_offset(self):
        """The bench offset that puts the two trip codes the separation limit apart, around the crossing."""
        separation = self.loop["separation"]
        for _ in range(3):
            crossing = self.model.crossing()
            near = {int(np.floor(crossing)), int(np.floor(crossing)) + 1}
            if near <= set(self.waves):
                break
            self.simulate_codes(near)
        crossing = self.model.crossing()
        windows = {}
        for low in separation_lows(crossing, separation):
            self.simulate_codes({low - 1, low, low + separation - 1, low + separation})
            inputs = {code: self.input_v(code) for code in self.waves}
            bottom, top = separation_offset(inputs, low, separation)
            if bottom < top:
                windows[low] = (bottom, top)
        if not windows:
            raise CorrectorBenchError(f"no offset puts the trip codes {separation} codes apart around code "
                                      f"{crossing:.1f}")

        low = widest(windows)
        bottom, top = windows[low]
        self.offset_v = (bottom + top) / 2
        return {"offset_crossing": round(crossing, 2),
                "offset_span_low": low,
                "offset_span_high": low + separation,
                "offset_window_mv": round((top - bottom) * 1e3, 3)}

    def check(self, table, reads, phase_s, name):
        """Transistor decisions of the tree, detector and comparator at every entry read near balance."""
        inputs = {code: self.input_v(code) for code in self.waves}
        chosen = near_balance(reads, table, inputs, limits=self.guard.thresholds())
        lines, differ = ["code swap input_mv table transistor"], 0
        for code in sorted({code for code, _ in chosen}):
            swaps = [swap for swap in (0, 1) if (code, swap) in chosen]
            deck = f"check_{name}_{code}"
            text, read_s, outputs = check_deck(self.corner, self.waves[code], swaps, phase_s, self.duty_pct,
                                               self.offset_v, deck)
            values = self.timed("checks", run_deck, self.folder, deck, text, outputs)
            self.check_devices(values)
            for swap, output in zip(swaps, outputs):
                data = read_wrdata(self.folder / output)
                transistor = decision(data["time"], data["v(q)"], read_s, self.corner["vdd"])
                held = table.value(code, swap)
                differ += transistor != held
                lines.append(f"{code} {swap} {inputs[code] * 1e3:+.4f} {held} {transistor}")
        (self.folder / f"check_{name}.txt").write_text("\n".join(lines) + "\n")
        return differ, len(chosen)

    def track(self, result, phase_s):
        """The tree and detector at the other temperature end, and the logic tracking on their decisions."""
        other = other_temperature(self.corner["temp"])
        folder = self.folder / "tracked"
        folder.mkdir(exist_ok=True)
        corner = {**self.corner, "temp": other, "option_temp": other, "folder": folder}
        model = DutyModel(spread=self.model.spread, slope=self.model.slope())
        tracked = Bench(corner, self.duty_pct, self.loop, self.offset_v, fit=False, model=model, cpu=self.cpu)
        slope = duty_slope(self.duties())
        dead_band = abs(self.offset_v) / (slope * detector_gain(self.waves[0], self.waves[CODES - 1]))
        bound = tracking_bound_us(self.loop["track_cycles"], self.loop["rest_periods"])
        held = HELD_WAITS * self.loop["wait"].cycles
        table = Table(CODES)
        path = self.folder / "table_tracked.mem"
        code = result["dcc_code"]
        pending = {code}
        for _ in range(ROUND_LIMIT):
            tracked.simulate_codes(pending)
            tracked.estimate = tracked_estimate(tracked.duties(), slope)
            tracked.predict(table)
            # the walk and the code past its end, where a step down after a step up visits
            walk = walk_codes(code, tracked.estimate, dead_band)
            ahead = walk[-1] + (1 if tracked.estimate > code else -1)
            walk += [ahead] if 0 <= ahead < CODES and len(walk) > 1 else []
            plan = tracked.unknown(table, walk) | tracked.unknown(table, pending)
            tracked.simulate_codes(plan)
            tracked.predict(table)
            entries = [entry for item in sorted(plan) for entry in tracking_entries(item)
                       if not table.has(entry.code, entry.swap)]
            if entries:
                tracked.decide(table, entries, phase_s)
                tracked.predict(table)
            path.write_text(table.text(corner["corner"], other, self.duty_pct))
            found = self.timed("logic", run_logic, self.folder, self.table_path, track_path=path, track_us=bound)
            if "missing" in found:
                raise CorrectorBenchError(f"the tracking run read unfilled calibration entry {found['missing']}")
            if "missing_track" in found:
                missed, _, cycles = found["missing_track"]
                if cycles < held:
                    raise CorrectorBenchError(f"tracking read code {missed} {cycles} cycles after it changed, "
                                              f"under the {held} its settled entry needs")
                pending = {missed}
                continue
            same = {name: found[name] for name in LOGIC_NAMES} == {name: result[name] for name in LOGIC_NAMES}
            if not same:
                raise CorrectorBenchError("the logic calibrated differently in its tracking run")
            short = [read for read in found["track_reads"] if read[2] < held]
            if short:
                raise CorrectorBenchError(f"tracking read {short[0][:2]} {short[0][2]} cycles after a change, "
                                          f"under the {held} its settled entry needs")
            for item, swap, _ in found["track_reads"]:
                table.value(item, swap)
            tracked.simulate_codes({found["dcc_code_tracked"]})
            tracked.table = table
            return tracked, found
        raise CorrectorBenchError(f"tracking still read unfilled entries after {ROUND_LIMIT} rounds")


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
            "tracked_decisions_simulated": tracked.decisions_simulated,
            "track_cpu_seconds": cpu}


def measure():
    start = cpu_seconds()
    corner = environment()
    loop = design()
    duty_pct = input_duty()
    phases = phase_count()
    offset = offset_switch()
    bench = Bench(corner, duty_pct, loop)
    mismatch = bench.guard.prior > OFFSET_BOUND_V

    # The detector's rows stand at the corner points, and the near-balance
    # checks at those and at the offset point.
    corner_point = not mismatch and not offset and phases == 1
    check_point = not mismatch and phases == 1
    bench.simulate_codes({0, CODES - 1, CODES // 2})

    offset_figures = {}
    if mismatch:
        offset_figures = bench.measure_offset()
    if offset:
        offset_figures = bench.separation_offset()
    if corner_point:
        bench.detector_runs(0.0)

    results, checks, tracked_figures = [], {}, {}
    for index in range(phases):
        result = bench.calibrate(index * PERIOD_S / phases)
        bench.simulate_codes({result["dcc_code"]})
        results.append((result, bench.waves[result["dcc_code"]].duty_pct - 50.0))
        if index:
            continue

        differ = decisions = 0
        if check_point:
            differ, decisions = bench.check(bench.table, result["reads"], 0.0, "calibration")
        if corner["temp"] in calibration.TEMPERATURES:
            mark = cpu_seconds()
            tracked, tracking = bench.track(result, 0.0)
            if check_point:
                found = tracked.check(tracked.table, tracking["track_reads"], 0.0, "tracking")
                differ, decisions = differ + found[0], decisions + found[1]
            tracked_figures = tracked_results(tracked, tracking, round(cpu_seconds() - mark, 1))
        if check_point:
            checks = {"replay_differ": differ, "replay_decisions": decisions}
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
               "trip_distance": result["trip_straight"] - result["trip_swapped"],
               "decisions_read": len(result["reads"]),
               "wait_cycles": loop["wait"].cycles,
               "wait_ns": loop["wait"].ns,
               "corrector_step_pct": round((bench.waves[CODES - 1].duty_pct - bench.waves[0].duty_pct) / (CODES - 1),
                                           4),
               **bench.detector,
               "comparator_offset_mv": round(bench.offset_v * 1e3, 3),
               **offset_figures,
               **checks,
               **tracked_figures,
               "tree_codes": len(bench.waves),
               "decisions_simulated": bench.decisions_simulated,
               "model_spread": round(bench.model.spread, 3),
               "model_misses": len(bench.model.misses),
               "model_worst_miss_mv": round(max((miss for _, miss in bench.model.misses), default=0.0) * 1e3, 3),
               "guard_mv": round(bench.guard.guard * 1e3, 3),
               "offset_bound_mv": round(bench.guard.prior * 1e3, 3)}
    if phases > 1:
        residuals = [value for _, value in results]
        figures["phase_shift_pct"] = round(max(residuals) - min(residuals), 4)
        figures["phase_worst_error_pct"] = round(abs(worst(residuals)), 4)
        figures["phase_code_low"] = min(item["dcc_code"] for item, _ in results)
        figures["phase_code_high"] = max(item["dcc_code"] for item, _ in results)
        figures["phase_failed"] = sum(item["duty_fail"] for item, _ in results)
    for part in CPU_PARTS:
        figures[f"cpu_{part}_seconds"] = round(bench.cpu[part], 1)
    figures["cpu_seconds"] = round(cpu_seconds() - start, 1)
    return figures


if __name__ == "__main__":
    sys.exit(report("corrector", measure, (CorrectorBenchError, MeasureError, shared.WaitError, OSError, ValueError,
                                           TerminationBenchError, subprocess.SubprocessError)))
