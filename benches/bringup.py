# ------------------------------------------------------------------------------
# bringup.py    Bring-up of the slice on its own transistor tables
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import corrector, termination
from benches.clock_duty import CODE_BITS
from benches.lane_deck import CODE_SOURCE, Codes
from stimulus import words

RTL_DIR       = words.RTL_DIR
BENCH_TOP     = "bringup_tb"
LOGIC_SOURCES = corrector.LOGIC_SOURCES
DUTY_IN_PCT   = 50.0            # the bench clocks are square
DATA_STATE    = 4
REGISTERS     = ("CTRL", "STATUS", "TAPS", "TERM", "DCC", "TIMEOUT")


class BringupError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Register dump
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Dump:
    """The registers read back at the end of bring-up, and what the search printed on the way."""

    registers: dict
    trace: tuple = ()
    trips: dict = None
    pins: tuple = None

    def field(self, name, low, width):
        return (self.registers[name] >> low) & ((1 << width) - 1)

    @property
    def state(self):
        return self.field("STATUS", 0, 3)

    @property
    def flags(self):
        """Set fail and time-out flags by name."""
        names = ("done", "term_fail", "duty_fail", "term_timeout", "duty_timeout")
        return {name: self.field("STATUS", 3 + index, 1) for index, name in enumerate(names)}

    @property
    def codes(self):
        return Codes(self.field("TAPS", 0, 5), self.field("TAPS", 5, 5), self.field("TAPS", 10, 5),
                     self.field("TERM", 0, 5), self.field("DCC", 0, CODE_BITS))


_REGISTER = re.compile(r"register ([A-Z]+) = ([0-9a-f]{8})")
_TRACE = re.compile(r"trace = (term|duty) (\d+) (\d+) ([01]) ([01])(?: (\d+))?")
_TRIP = re.compile(r"trip = (term|duty) (\d+) (\d+)")
_PINS = re.compile(r"pins = (\d+) (\d+) (\d+) (\d+) (\d+)")


def parse_dump(lines):
    """The testbench's output: every line parsed, each register once, and its end line last."""
    if not lines or lines[-1] != f"{BENCH_TOP}: DONE":
        raise BringupError(f"{BENCH_TOP} did not end with its end line:\n" + "\n".join(lines))
    registers, trace, trips, pins = {}, [], {}, None
    for line in lines[:-1]:
        if found := _REGISTER.fullmatch(line):
            if found[1] not in REGISTERS or found[1] in registers:
                raise BringupError(f"unknown or repeated register in {BENCH_TOP}: {line!r}")
            registers[found[1]] = int(found[2], 16)
        elif found := _TRACE.fullmatch(line):
            if (found[1] == "duty") != (found[6] is not None):
                raise BringupError(f"a duty step names the code before it, a termination step does not: {line!r}")
            trace.append((found[1], *(int(value) for value in found.groups()[1:] if value is not None)))
        elif found := _TRIP.fullmatch(line):
            trips[found[1]] = (int(found[2]), int(found[3]))
        elif found := _PINS.fullmatch(line):
            pins = tuple(int(value) for value in found.groups())
        else:
            raise BringupError(f"unparsed line from {BENCH_TOP}: {line!r}")
    missing = [name for name in REGISTERS if name not in registers]
    if missing:
        raise BringupError(f"{BENCH_TOP} did not dump {', '.join(missing)}")
    if pins is None or set(trips) != {"term", "duty"}:
        raise BringupError(f"{BENCH_TOP} did not print the code pins and both loops' trip codes")
    return Dump(registers, tuple(trace), trips, pins)


def check_dump(dump, taps=None):
    """The slice may run only on a finished bring-up without a flag, whose pins show its registers."""
    if dump.state != DATA_STATE or not dump.flags["done"]:
        raise BringupError(f"bring-up ended in state {dump.state}, done {dump.flags['done']}, not in DATA and done")
    raised = [name for name, value in dump.flags.items() if name != "done" and value]
    if raised:
        raise BringupError(f"bring-up raised {', '.join(raised)}; the slice is not calibrated")
    codes = dump.codes
    if dump.pins != (codes.pre, codes.main, codes.post, codes.term, codes.dcc):
        raise BringupError(f"the logic's code pins {dump.pins} are not its registers {codes}")
    if taps is not None and (codes.pre, codes.main, codes.post) != tuple(taps):
        raise BringupError(f"TAPS reads {codes.pre}/{codes.main}/{codes.post}, not the {taps} written")
    return codes


def taps_word(pre, main, post):
    return f"{(post << 10) | (main << 5) | pre:x}"


# ------------------------------------------------------------------------------
# Codes in a deck
# ------------------------------------------------------------------------------

_CODE_PIN = re.compile(rf"^rcode_(\w+?)(\d+) code_(high|low) \1\2 {CODE_SOURCE}$", re.M)


def deck_codes(text):
    """The five codes that a deck's static code sources drive, read back from its text."""
    bits = {}
    for name, index, level in _CODE_PIN.findall(text):
        key = (name, int(index))
        if key in bits:
            raise BringupError(f"code pin {name}{index} is driven twice in the deck")
        bits[key] = int(level == "high")

    def value(name, width):
        missing = [index for index in range(width) if (name, index) not in bits]
        if missing:
            raise BringupError(f"the deck drives no {name}{missing[0]}")
        return sum(bits[(name, index)] << index for index in range(width))

    legs = [bits.get(("term", leg)) for leg in range(31)]
    if None in legs:
        raise BringupError("the deck does not drive every termination leg")
    if legs != sorted(legs, reverse=True):
        raise BringupError("the deck's termination legs are not a thermometer code")
    return Codes(value("pre", 5), value("main", 5), value("post", 5), sum(legs), value("code", CODE_BITS))


def check_deck(text, dump):
    """A deck must drive exactly the codes that the logic's registers hold."""
    found, wanted = deck_codes(text), dump.codes
    if found != wanted:
        raise BringupError(f"the deck drives {found}, and the logic's registers hold {wanted}")


# ------------------------------------------------------------------------------
# Transistor tables
# ------------------------------------------------------------------------------

@dataclass
class Tables:
    """Both loops' decisions at the corner's own temperature, and the pad resistance at every code."""

    term_text: str
    duty_text: str
    duty_table: object
    sweep: object
    term_unsettled: int
    duty_bench: object
    term_trip: int


def subfolder(corner, name):
    folder = Path(corner["folder"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    return corner | {"folder": folder}


def termination_decisions(corner):
    """Pad sweep and the comparator decisions that the termination's searches read, at the corner's temperature.

    The replica's settling is the termination bench's own figure and is not run here.
    """
    corner = subfolder(corner, "termination")
    point = termination.run_point(corner, (corner["temp"],), settle=False)
    table, trip = termination.calibration_table(corner["corner"], point, corner["temp"])
    return point.sweeps[corner["temp"]], table, point.unsettled, trip


def duty_decisions(corner):
    """The corrector's decisions at 50 % input, filled where the logic reads them."""
    corner = subfolder(corner, "corrector")
    loop = corrector.design()
    bench = corrector.Bench(corner, DUTY_IN_PCT, loop)
    bench.simulate_codes({corrector.CODES // 2, loop["fallback"]} | corrector.planned_codes(bench.estimate))
    bench.calibrate(0.0)
    return bench


def tables(corner):
    sweep, term_table, unsettled, trip = termination_decisions(corner)
    bench = duty_decisions(corner)
    term_text = termination.table_text(term_table)
    duty_text = bench.table.text(corner["corner"], corner["temp"], DUTY_IN_PCT)
    return Tables(term_text, duty_text, bench.table, sweep, unsettled, bench, trip)


# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

def run_logic(folder, found, taps=None, rtl_dir=RTL_DIR):
    """cotbin_logic brought up on both tables, TAPS written if given, and its registers read back."""
    folder = Path(folder)
    (folder / "term_table.mem").write_text(found.term_text)
    (folder / "duty_table.mem").write_text(found.duty_text)
    rtl_dir = Path(rtl_dir)
    sources = [rtl_dir / name for name in LOGIC_SOURCES] + [rtl_dir / "bench" / f"{BENCH_TOP}.sv"]
    plusargs = ["+term=term_table.mem", "+duty=duty_table.mem"]
    if taps is not None:
        plusargs.append(f"+taps={taps_word(*taps)}")
    lines = words.run_icarus(BENCH_TOP, sources, folder, plusargs, {"CODE_BITS": CODE_BITS})
    (folder / f"{BENCH_TOP}_{'taps' if taps else 'codes'}.log").write_text("\n".join(lines) + "\n")
    dump = parse_dump(lines)

    # every decision read must have been simulated from the code held before it
    if dump.trips["term"][0] != found.term_trip:
        raise BringupError(f"the termination's straight search ended at trip code {dump.trips['term'][0]}, and "
                           f"the swapped search's first decision was taken after the end of trip {found.term_trip}")
    for loop, step, code, swap, _, *prior in dump.trace:
        if loop == "duty" and not found.duty_table.has(code, swap, prior[0]):
            raise BringupError(f"duty step {step} read code {code}, swap {swap} after code {prior[0]}, "
                               "which the corrector bench did not simulate")
    return dump


def resistance_at(sweep, code):
    return round(float(sweep.r_p[code]), 3), round(float(sweep.r_n[code]), 3)


def figures(dump, sweep):
    """What a bench prints of the bring-up it ran on."""
    codes = dump.codes
    r_p, r_n = resistance_at(sweep, codes.term)
    return {"code_pre": codes.pre, "code_main": codes.main, "code_post": codes.post, "code_term": codes.term,
            "code_dcc": codes.dcc, "term_r_p_ohm": r_p, "term_r_n_ohm": r_n,
            "term_cal_failed": dump.flags["term_fail"], "duty_cal_failed": dump.flags["duty_fail"],
            "term_trip_straight": dump.trips["term"][0], "term_trip_swapped": dump.trips["term"][1],
            "duty_trip_straight": dump.trips["duty"][0], "duty_trip_swapped": dump.trips["duty"][1]}


def trace_arrays(dump, loop):
    """Step, code, swap and decision of one loop's search, as arrays."""
    rows = np.array([row[1:5] for row in dump.trace if row[0] == loop], int).reshape(-1, 4)
    return {name: rows[:, index] for index, name in enumerate(("step", "code", "swap", "decision"))}
