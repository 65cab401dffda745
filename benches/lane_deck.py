# ------------------------------------------------------------------------------
# lane_deck.py    Bench sources and deck of the whole lane
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches.shared import CLOCK_EDGE, CLOCK_SOURCE, CODE_BITS, CODE_SOURCE, DRIVER_SUPPLY_OHM, ROOT

# ------------------------------------------------------------------------------
# Time base
# ------------------------------------------------------------------------------

UI            = 250e-12
WORD_PERIOD   = 16 * UI
CMOS_EDGE     = 100e-12
WORD_EDGE     = 100e-12
WORD_SOURCE   = 100         # ohm, each word bit
FIRST_CAPTURE = 4e-9        # first rising edge of ck250

# A 5 ps ceiling on the time step moves the eyes by under 0.2 mV against a
# 1 ps one and takes a third of the time; device bypass does not hold them.
MAX_STEP      = 5e-12

LEVELS = ("ser16to4", "ser4to2", "tap_retime", "clock_tree", "tx_slice")


@dataclass(frozen=True)
class ClockPlan:
    """Phases of the bench clocks and the far-end sampling clock against the first ck250 rising edge, in seconds.

    Each is the time of one rising edge of that clock. They are set once at
    the typical corner and never retuned for a corner.
    """

    ck500: float
    ck1g: float
    ck2g: float
    sample: float

    def rising(self, name, period, start):
        """First rising edge at or after start, for a clock whose edge sits at the phase."""
        phase = FIRST_CAPTURE + getattr(self, name)
        count = np.ceil((start - phase) / period - 1e-9)
        return phase + count * period

    def sampling_clock(self, time):
        """The far-end sampling clock on the lane's time axis, 0 to 1 V with CLOCK_EDGE ramps.

        It stays low until its first rising crossing at FIRST_CAPTURE + sample.
        The deck carries no source for it, because the corners of a pulse
        source cut the time step after each one. Sampled on the lane's own
        points, a crossing is exact only when the points either side of it lie
        on its ramp, so a coarser axis fails.
        """
        time = np.asarray(time, dtype=float)
        if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
            raise ValueError("the time axis must be one-dimensional, rising and at least two points long")

        # ramps to one UI past the end
        first = FIRST_CAPTURE + self.sample
        counts = np.arange(max(np.floor((time[0] - first) / UI) - 1, 0), np.ceil((time[-1] - first) / UI) + 2)
        rises = first + counts * UI
        falls = rises + UI / 2
        half = CLOCK_EDGE / 2
        corners = np.column_stack((rises - half, rises + half, falls - half, falls + half)).ravel()
        levels = np.tile([0.0, 1.0, 1.0, 0.0], rises.size)

        # points either side of every crossing
        crossings = np.sort(np.concatenate((rises, falls)))
        crossings = crossings[(crossings > time[0]) & (crossings < time[-1])]
        after = np.searchsorted(time, crossings)
        gaps = np.maximum(crossings - time[after - 1], time[after] - crossings)
        if np.any(gaps > half):
            worst = int(np.argmax(gaps))
            raise ValueError(f"the time axis has a point {gaps[worst] * 1e12:.1f} ps from the sampling clock's "
                             f"crossing at {crossings[worst]:.6e} s, beyond its {half * 1e12:.0f} ps half ramp")
        return np.interp(time, corners, levels)


@dataclass
class Codes:
    pre: int
    main: int
    post: int
    term: int
    dcc: int = 128

    def bits(self):
        """Static levels of every code pin of tx_slice, by pin name."""
        pins = {}
        for name, value, width in (("code", self.dcc, CODE_BITS), ("pre", self.pre, 5), ("main", self.main, 5),
                                   ("post", self.post, 5)):
            if not 0 <= value < 2 ** width:
                raise ValueError(f"{name} code {value} does not fit {width} bits")
            for bit in range(width):
                pins[f"{name}{bit}"] = (value >> bit) & 1
        if not 0 <= self.term <= 31:
            raise ValueError(f"term code {self.term} is outside 0 to 31")
        for leg in range(31):
            pins[f"term{leg}"] = int(leg < self.term)
        return pins


@dataclass
class Aggressor:
    """A neighbouring slice seen as a bench source behind 50 ohm per side."""

    name: str
    time: np.ndarray
    volts_p: np.ndarray
    volts_n: np.ndarray


@dataclass
class LaneDeck:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    words: list
    codes: Codes
    clocks: ClockPlan
    aggressors: list
    stop_time: float
    cable_delay: float
    cable: Path = ROOT / "build" / "channel" / "cable.spice"
    behavioural: tuple = ()
    saved: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def _pulse(name, plus, minus, low, high, edge, period, first_rise):
    """A square clock whose rising edge crosses mid-swing at first_rise."""
    delay = first_rise - edge / 2
    while delay < 0:
        delay += period
    width = period / 2 - edge
    return f"{name} {plus} {minus} pulse({low:.4f} {high:.4f} {delay:.6e} {edge:.3e} {edge:.3e} {width:.6e} {period:.6e})"


def clock_sources(deck):
    """Bench clocks, each through its own source resistance."""
    vdd, plan = deck.vdd, deck.clocks
    cml_high, cml_low = vdd - 0.5, vdd - 0.9
    lines = ["* bench clocks"]

    lines.append(_pulse("vck250", "ck250_src", "0", 0, vdd, CMOS_EDGE, 4e-9, FIRST_CAPTURE))
    lines.append(f"rck250 ck250_src ck250 {CLOCK_SOURCE}")
    lines.append(_pulse("vck500", "ck500_src", "0", 0, vdd, CMOS_EDGE, 2e-9, FIRST_CAPTURE + plan.ck500))
    lines.append(f"rck500 ck500_src ck500 {CLOCK_SOURCE}")

    for name, period, phase in (("ck1g", 1e-9, plan.ck1g), ("ck2g", 0.5e-9, plan.ck2g)):
        rise = FIRST_CAPTURE + phase
        lines.append(_pulse(f"v{name}p", f"{name}_srcp", "0", cml_low, cml_high, CLOCK_EDGE, period, rise))
        lines.append(_pulse(f"v{name}n", f"{name}_srcn", "0", cml_low, cml_high, CLOCK_EDGE, period, rise + period / 2))
        lines.append(f"r{name}p {name}_srcp {name}_ip {CLOCK_SOURCE}")
        lines.append(f"r{name}n {name}_srcn {name}_in {CLOCK_SOURCE}")
    return lines


def word_sources(deck):
    """Each word bit as a PWL through its source resistance, launched at the falling edge of ck250."""
    lines = ["* data words"]
    for bit in range(16):
        points, level = [(0.0, 0.0)], 0
        for index, word in enumerate(deck.words):
            value = (word >> bit) & 1
            if value != level:
                launch = FIRST_CAPTURE + index * WORD_PERIOD - WORD_PERIOD / 2
                points += [(launch - WORD_EDGE / 2, level * deck.vdd), (launch + WORD_EDGE / 2, value * deck.vdd)]
                level = value
        text = " ".join(f"{time:.6e} {volts:.4f}" for time, volts in points)
        lines.append(f"vword{bit} word{bit}_src 0 pwl({text})")
        lines.append(f"rword{bit} word{bit}_src d{bit} {WORD_SOURCE}")
    return lines


def code_sources(deck):
    lines = ["* static codes"]
    for pin, value in deck.codes.bits().items():
        lines.append(f"rcode_{pin} code_{'high' if value else 'low'} {pin} {CODE_SOURCE}")
    lines.append("vcode_high code_high 0 {vdd}")
    lines.append("vcode_low code_low 0 0")
    return lines


def aggressor_sources(deck):
    """Each aggressor is a two-column file source behind 50 ohm per side."""
    lines = ["* aggressors"]
    for aggressor in deck.aggressors:
        path = deck.folder / f"{aggressor.name}.txt"
        table = np.column_stack([aggressor.time, aggressor.volts_p, aggressor.volts_n])
        np.savetxt(path, table, fmt="%.6e")
        lines.append(f"a{aggressor.name} [%vd({aggressor.name}_srcp 0) %vd({aggressor.name}_srcn 0)] {aggressor.name}_file")
        lines.append(f".model {aggressor.name}_file filesource(file=\"{path.name}\" amploffset=[0 0] amplscale=[1 1] "
                     "timeoffset=0 timescale=1 timerelative=false amplstep=false)")
        lines.append(f"r{aggressor.name}p {aggressor.name}_srcp {aggressor.name}p 50")
        lines.append(f"r{aggressor.name}n {aggressor.name}_srcn {aggressor.name}n 50")
    return lines


def far_end(pairs):
    """100 ohm differential with 200 fF of pad and ESD per side, for each pair."""
    lines = ["* far ends"]
    for pair in pairs:
        lines.append(f"rfar_{pair} far_{pair}p far_{pair}n 100")
        lines.append(f"cfar_{pair}p far_{pair}p 0 200f")
        lines.append(f"cfar_{pair}n far_{pair}n 0 200f")
    return lines


# ------------------------------------------------------------------------------
# Driver supply straps
# ------------------------------------------------------------------------------

_DRIVER_SUPPLIES = re.compile(r"^(\+ .*) vdd vss tx_driver$", re.M)


def strapped_slice(text):
    """tx_slice with the driver's vdd and vss pins each behind DRIVER_SUPPLY_OHM.

    The slice cell stays as it will be drawn, so the deck includes a copy in
    which the driver instance has its own supply nodes.
    """
    found = _DRIVER_SUPPLIES.findall(text)
    if len(found) != 1:
        raise ValueError(f"tx_slice has {len(found)} tx_driver instances on vdd and vss, not one")
    straps = f"rstrap_vdd vdd vdd_driver {DRIVER_SUPPLY_OHM}\nrstrap_vss vss_driver vss {DRIVER_SUPPLY_OHM}"
    return _DRIVER_SUPPLIES.sub(lambda match: f"{match[1]} vdd_driver vss_driver tx_driver\n{straps}", text)


def level_files(folder):
    """Level netlists of the lane, tx_slice as its strapped copy written to folder."""
    files = []
    for name in LEVELS:
        path = ROOT / "circuits" / "levels" / f"{name}.spice"
        if name == "tx_slice":
            copy = Path(folder) / "tx_slice_strapped.spice"
            copy.write_text(strapped_slice(path.read_text()))
            path = copy
        files.append(path)
    return files


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def slice_instance():
    words = " ".join(f"d{bit}" for bit in range(16))
    codes = " ".join([*(f"code{bit}" for bit in range(CODE_BITS - 1, -1, -1)),
                      *(f"pre{bit}" for bit in range(4, -1, -1)), *(f"main{bit}" for bit in range(4, -1, -1)),
                      *(f"post{bit}" for bit in range(4, -1, -1)), *(f"term{leg}" for leg in range(30, -1, -1))])
    return f"xslice {words} ck250 ck500 ck1g_ip ck1g_in ck2g_ip ck2g_in {codes} ibias txp txn vdd_ip 0 tx_slice"


def text(deck):
    levels = [f'.include "{path}"' for path in level_files(deck.folder)]
    behavioural = [f'.include "{ROOT / "benches" / "behavioural" / name}.spice"' for name in deck.behavioural]
    lines = [
        "* lane",
        f'.include "{deck.header}"',
        *behavioural,
        f'.include "{deck.netlist}"',
        *levels,
        f'.include "{deck.cable}"',
        f".param vdd={deck.vdd}",
        "",
        "* supplies",
        "vdd_ip vdd_ip 0 {vdd}",
        "iref vdd_ip ibias 100u",
        "rref vdd_ip ibias 10meg",
        "",
        slice_instance(),
        "",
        *clock_sources(deck),
        "",
        *word_sources(deck),
        "",
        *code_sources(deck),
        "",
        *aggressor_sources(deck),
        "",
        "* cable, aggressors on either side",
        f"xcable left_aggressorp left_aggressorn txp txn right_aggressorp right_aggressorn "
        f"far_leftp far_leftn far_victimp far_victimn far_rightp far_rightn cable delay={deck.cable_delay:.6e}",
        "",
        *far_end(("left", "victim", "right")),
        "",
        ".control",
        "set num_threads=1",
        "option klu",
        f"save {' '.join(deck.saved)}",
        f"tran 1p {deck.stop_time:.6e} 0 {MAX_STEP:.0e}",
        "write lane.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
