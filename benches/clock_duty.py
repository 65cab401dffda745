# ------------------------------------------------------------------------------
# clock_duty.py    Duty of the 2 GHz clock at the selectors
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from benches.driver_pulse import PREDRIVER_SIZE, WIRE_DRIVE_F, WIRE_TAP_F
from benches.shared import CLOCK_EDGE, CLOCK_SOURCE, CODE_BITS, CODE_SOURCE, ROOT
from measure.duty import duty_cycle_pct
from measure.waveforms import MeasureError, read_wrdata

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

PERIOD_S       = 0.5e-9
SLOW_PERIOD_S  = 1e-9
FIRST_RISE_S   = 0.2e-9        # first 2 GHz rising crossing at the source
SLOW_LAG_S     = 5e-12         # 1 GHz rising edge after a 2 GHz one, as in the lane
SETTLE_S       = 3e-9
PERIODS        = 8
STOP_S         = SETTLE_S + (PERIODS + 1.5) * PERIOD_S
MAX_STEP_S     = 2e-12         # within 0.01 % of duty of a 0.5 ps run at ss
CLOCK_HIGH_V   = 0.5           # below vdd, as the lane's bench clocks
CLOCK_LOW_V    = 0.9
DATA_SWING_V   = 0.4           # CML data, high level at vdd
DATA_SOURCE    = 400           # ohm, cml_mux2 output of ser4to2
REFERENCE_A    = 100e-6

# same bias wire estimate as the slice level
WIRE_BIAS_F    = 50e-15

LEVELS = tuple(ROOT / "circuits" / "levels" / f"{name}.spice" for name in ("clock_tree", "tap_retime"))
WAVEFORM = "clock_duty.txt"
DONE = "clock_duty_done"


class ClockDutyError(RuntimeError):
    pass


@dataclass(frozen=True)
class ClockDuty:
    duty_pct: float               # ck2gp above ck2gn, share of the period
    duty_error_pct: float         # duty_pct - 50, signed
    code: int
    cpu_s: float                  # ngspice, user and system


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _pulse(name, node, low, high, period, rise):
    """A 50 % square wave from its own source, crossing mid-swing upwards at rise."""
    delay = rise - CLOCK_EDGE / 2
    width = period / 2 - CLOCK_EDGE
    return (f"{name} {node} 0 pulse({low:.4f} {high:.4f} {delay:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
            f"{width:.6e} {period:.6e})")


def _clock_sources(vdd):
    high, low = vdd - CLOCK_HIGH_V, vdd - CLOCK_LOW_V
    lines = []
    for name, period, rise in (("ck2g", PERIOD_S, FIRST_RISE_S), ("ck1g", SLOW_PERIOD_S, FIRST_RISE_S + SLOW_LAG_S)):
        lines += [_pulse(f"v{name}p", f"{name}_srcp", low, high, period, rise),
                  _pulse(f"v{name}n", f"{name}_srcn", low, high, period, rise + period / 2),
                  f"r{name}p {name}_srcp {name}_ip {CLOCK_SOURCE}",
                  f"r{name}n {name}_srcn {name}_in {CLOCK_SOURCE}"]
    return lines


def _code_sources(code):
    return [f"rcode{bit} code_{'high' if (code >> bit) & 1 else 'low'} code{bit} {CODE_SOURCE}"
            for bit in range(CODE_BITS - 1, -1, -1)]


def _data_sources(vdd):
    """Even high and odd low, so every selector switches at each clock edge as on a 1010 pattern."""
    high, low = vdd, vdd - DATA_SWING_V
    lines = []
    for name, plus, minus in (("even", high, low), ("odd", low, high)):
        lines += [f"v{name}p {name}_srcp 0 {plus:.4f}",
                  f"v{name}n {name}_srcn 0 {minus:.4f}",
                  f"r{name}p {name}_srcp {name}p {DATA_SOURCE}",
                  f"r{name}n {name}_srcn {name}n {DATA_SOURCE}"]
    return lines


def _predrivers():
    lines = []
    for tap, size in PREDRIVER_SIZE.items():
        lines += [f"x{tap} tap_{tap}p tap_{tap}n drive_{tap}p drive_{tap}n vbn_cml vdd 0 predriver size={size}",
                  f"ctap_{tap}p tap_{tap}p 0 {WIRE_TAP_F}",
                  f"ctap_{tap}n tap_{tap}n 0 {WIRE_TAP_F}",
                  f"cdrive_{tap}p drive_{tap}p 0 {WIRE_DRIVE_F}",
                  f"cdrive_{tap}n drive_{tap}n 0 {WIRE_DRIVE_F}"]
    return lines


def deck_text(header, netlist, includes, code, vdd):
    codes = " ".join(f"code{bit}" for bit in range(CODE_BITS - 1, -1, -1))
    lines = ["* clock_duty deck",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             *(f".include {Path(item).resolve()}" for item in includes),
             "",
             "* supply, reference and bias",
             f"vdd vdd 0 {vdd}",
             f"vcode_high code_high 0 {vdd}",
             "vcode_low code_low 0 0",
             f"iref vdd ibias {REFERENCE_A}",
             "rref vdd ibias 10meg",
             "xbias ibias vbn_cml vbn_drv vdd 0 bias_gen",
             f"cwire_vbn_cml vbn_cml 0 {WIRE_BIAS_F}",
             "",
             "* bench clocks",
             *_clock_sources(vdd),
             "",
             "* corrector code",
             *_code_sources(code),
             "",
             "* clock tree",
             f"xclock ck2g_ip ck2g_in ck1g_ip ck1g_in {codes} ck2gp ck2gn ck1gp ck1gn vbn_cml vdd 0 clock_tree",
             "",
             "* retiming latches and selectors as the load",
             *_data_sources(vdd),
             "xtaps evenp evenn oddp oddn ck2gp ck2gn tap_prep tap_pren tap_mainp tap_mainn tap_postp tap_postn",
             "+ vbn_cml vdd 0 tap_retime",
             "",
             "* predrivers on the selector outputs",
             *_predrivers(),
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             "option klu",
             "save ck2gp ck2gn",
             f"tran 1p {STOP_S:.6e} 0 {MAX_STEP_S:.0e}",
             "let clock = v(ck2gp) - v(ck2gn)",
             f"wrdata {WAVEFORM} clock",
             f"echo {DONE}",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

_ERROR = re.compile(r"^\s*(error|.*\berror:)|simulation\(s\) aborted|timestep too small|singular matrix", re.I)


def _run(deck_path, workdir):
    """One ngspice run; returns its log and its CPU seconds."""
    log_path = workdir / "ngspice.log"
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=workdir, stdout=log,
                                       stderr=subprocess.STDOUT)
        except OSError as error:
            raise ClockDutyError(f"ngspice did not start on {deck_path}: {error}") from error

        # wait4 gives this child's own CPU time, even with other runs beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)

    text = log_path.read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if process.returncode != 0 or bad:
        raise ClockDutyError(f"ngspice failed ({process.returncode}) on {deck_path}: " + "; ".join(bad[:5]))
    if DONE not in text:
        raise ClockDutyError(f"ngspice stopped before the end of the control block on {deck_path}")
    return usage.ru_utime + usage.ru_stime


def simulate(header, netlist, workdir, code, vdd, includes=LEVELS):
    """Duty of ck2gp - ck2gn with the corrector at code, loaded by tap_retime and the predrivers.

    header and netlist are the corner's model header and cell netlist, and
    includes are the clock_tree and tap_retime levels read after them. workdir is
    created if missing, and its files of an earlier run are replaced.
    """
    if isinstance(code, bool) or int(code) != code or not 0 <= code < 2 ** CODE_BITS:
        raise ValueError(f"corrector code {code} is outside 0..{2 ** CODE_BITS - 1}")
    if not 1.0 < vdd < 2.5:
        raise ValueError(f"supply {vdd} V is not a 1.8 V supply")
    for path in [header, netlist, *includes]:
        if not Path(path).is_file():
            raise ClockDutyError(f"missing input file {path}")

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    waveform = workdir / WAVEFORM
    if waveform.exists():
        waveform.unlink()

    deck_path = workdir / "clock_duty.sp"
    deck_path.write_text(deck_text(header, netlist, includes, int(code), vdd))
    cpu_s = _run(deck_path, workdir)

    if not waveform.is_file():
        raise ClockDutyError(f"ngspice wrote no waveform to {waveform}")
    try:
        table = read_wrdata(waveform)
        time, clock = table["time"], table["clock"]
        if time[-1] < STOP_S * (1 - 1e-6):
            raise ClockDutyError(f"transient ended at {time[-1]:.4e} s, before {STOP_S:.4e} s")
        duty = duty_cycle_pct(time, clock, PERIOD_S, SETTLE_S, PERIODS)
    except MeasureError as error:
        raise ClockDutyError(f"duty of {waveform}: {error}") from error

    return ClockDuty(duty_pct=duty, duty_error_pct=duty - 50.0, code=int(code), cpu_s=cpu_s)
