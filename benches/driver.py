# ------------------------------------------------------------------------------
# driver.py    Output stage bench: termination, steering, swing, de-emphasis
# ------------------------------------------------------------------------------

import re
import resource
import subprocess
import sys

import numpy as np

from benches import codes as operating
from benches.corner import environment, report
from benches.driver_pulse import (CM_DECOUPLE_F, D_SWING_V, LOAD_OHM, PREDRIVER_SIZE, RAMP_S, REFERENCE_A,
                                  SOURCE_OHM, TAPS, UI_S, WIRE_CORE_F, WIRE_DRIVE_F, WIRE_TAP_F)
from benches.shared import DRIVER_SUPPLY_OHM
from measure.deemph import WINDOW_UI, measure_deemphasis
from measure.waveforms import MeasureError, check_waveform, read_wrdata

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

# Main tap bits of every transient: one run of each polarity, five bits long,
# with a change at both ends
MAIN_BITS     = (0, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 1)
FIRST_BIT_S   = 0.25e-9      # source edge of main bit 0
TAIL_S        = 0.1e-9
MAX_STEP_S    = 10e-12       # reads every post code within 0.001 dB of a 5 ps ceiling, in half the time
CODE_TOP      = 31
PIN_V         = 0.45         # pads pinned this far below vdd, about the operating common mode
PIN_STEP_V    = 0.02
RL_START_HZ   = 10e6
RL_STOP_HZ    = 2e9
PAIR_DEVICE   = "sky130_fd_pr__nfet_01v8"

# pair devices of tx_driver, A on the side its p input pulls down
PAIRS = {"pre": ("xpra", "xprb"), "main": ("xmaa", "xmab"), "post": ("xpoa", "xpob")}

# ------------------------------------------------------------------------------
# Runs each corner reads
# ------------------------------------------------------------------------------

# The de-emphasis rows stand at the slow corner alone, because the
# specification sets the post-tap range there, and the steering and pad low
# rows follow them. Elsewhere in the sign-off set a row reads the return loss
# only, so the post-code sweep, the termination sweep and the static states
# are left out. signoff sim --corner holds every row of the bench at the
# corner it names, so a corner outside the sign-off set (a crossed corner)
# runs them all.
SLOW_CORNERS    = ("ss",)
SIGNOFF_CORNERS = ("tt", "ss", "ff")


def slow_rows_read(corner_name):
    """True where a row reads the post-code sweep, the steering states and the pad low level."""
    return corner_name in SLOW_CORNERS or corner_name not in SIGNOFF_CORNERS


class DriverBenchError(RuntimeError):
    pass


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def tap_bits():
    """Bits of each tap input per UI: pre one bit ahead of main, post one behind."""
    main = list(MAIN_BITS)
    return {"pre": main[1:] + main[-1:], "main": main, "post": main[:1] + main[:-1]}


def pwl(bits, vdd, inverted):
    """D-class levels of one tap pin, each change a linear ramp centred on its UI boundary."""
    high, low = vdd, vdd - D_SWING_V
    level = [(low, high)[bit ^ inverted] for bit in bits]
    points = [(0.0, level[0])]
    for index in range(1, len(bits)):
        if level[index] != level[index - 1]:
            edge = FIRST_BIT_S + index * UI_S
            points += [(edge - RAMP_S / 2, level[index - 1]), (edge + RAMP_S / 2, level[index])]
    return "PWL(" + " ".join(f"{time:.5e} {volts:.5f}" for time, volts in points) + ")"


def code_bits(tap, code):
    return {f"{tap}{bit}": (code >> bit) & 1 for bit in range(4, -1, -1)}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def pair_current(tap, side):
    return f"@m.xdrv.{PAIRS[tap][side]}.m{PAIR_DEVICE}[id]"


def echo_pairs(state):
    lines = []
    for tap in TAPS:
        for side, name in enumerate("ab"):
            lines += [f"let current = {pair_current(tap, side)}",
                      f"echo pair_{tap}_{name}_{state} = $&current"]
    return lines


def deck(corner, codes, slow_rows):
    vdd = corner["vdd"]
    code_pins = {**code_bits("pre", codes.pre), **code_bits("main", codes.main), **code_bits("post", codes.post)}
    terms = [f"term{leg}" for leg in range(30, -1, -1)]
    bits = tap_bits()
    stop = FIRST_BIT_S + len(MAIN_BITS) * UI_S + TAIL_S

    lines = ["* driver bench",
             f".include {corner['header'].resolve()}",
             f".include {corner['netlist'].resolve()}",
             "",
             "* supplies and bias",
             f"vdrv vdd_drv 0 {vdd}",
             f"rstrap_vdd vdd_drv vdd_strap {DRIVER_SUPPLY_OHM}",
             f"rstrap_vss vss_strap 0 {DRIVER_SUPPLY_OHM}",
             f"vpd vdd_pd 0 {vdd}",
             f"vaux vdd 0 {vdd}",
             f"iref vdd ibias {REFERENCE_A}",
             "xbias ibias vbn_cml vbn_drv vdd 0 bias_gen",
             "",
             "* tap codes, static CMOS levels",
             *(f"v{pin} {pin} 0 dc {vdd * value}" for pin, value in code_pins.items()),
             "",
             "* thermometer legs from one select voltage, so that one DC sweep covers every code",
             "vselect term_select 0 dc 0",
             *(f"bterm{leg} term{leg} 0 v = {vdd} * u(v(term_select) - {leg + 0.5})" for leg in range(30, -1, -1)),
             ""]

    # Each tap pin is a PWL behind the selector's output resistance. The post
    # pins also get a DC step in series, which swaps the post pair in the
    # operating points so that every pair pulls the same pad.
    lines.append("* tap data through the selector output resistance")
    for tap in TAPS:
        for side, inverted in (("p", 0), ("n", 1)):
            node = f"src_{tap}{side}"
            if tap == "post":
                lines.append(f"vflip{side} {node} {node}_pattern dc 0")
                node_pattern = f"{node}_pattern"
            else:
                node_pattern = node
            lines += [f"v{tap}{side} {node_pattern} 0 {pwl(bits[tap], vdd, inverted)}",
                      f"r{tap}{side} {node} tap_{tap}{side} {SOURCE_OHM}",
                      f"ct{tap}{side} tap_{tap}{side} 0 {WIRE_TAP_F}",
                      f"cd{tap}{side} drive_{tap}{side} 0 {WIRE_DRIVE_F}"]
        lines.append(f"x{tap} tap_{tap}p tap_{tap}n drive_{tap}p drive_{tap}n vbn_cml vdd_pd 0 predriver "
                     f"size={PREDRIVER_SIZE[tap]}")
    lines.append("")

    lines += ["* driver, pads and 100 ohm differential, the loads open in the AC runs",
              "xdrv drive_prep drive_pren drive_mainp drive_mainn drive_postp drive_postn",
              f"+ {' '.join(code_pins)}",
              f"+ {' '.join(terms)} vbn_drv corep coren vdd_strap vss_strap tx_driver",
              f"ccorep corep 0 {WIRE_CORE_F}",
              f"ccoren coren 0 {WIRE_CORE_F}",
              "xpadp padp corep vdd 0 tx_pad",
              "xpadn padn coren vdd 0 tx_pad",
              f"rloadp padp common {LOAD_OHM} ac=1e12",
              f"rloadn padn common {LOAD_OHM} ac=1e12",
              f"ccommon common 0 {CM_DECOUPLE_F}",
              "iportp 0 padp dc 0 ac 1",
              "iportn 0 padn dc 0 ac 0",
              ""]

    # The termination sweep pins both pads to one source through bench
    # switches, which are open in every other analysis. vpinp carries the
    # current of both pads.
    lines += ["* pad pins for the termination sweep",
              f"vpinp pinp 0 {vdd - PIN_V}",
              "vpinn pinn pinp 0",
              "vpin_on pin_on 0 dc 0",
              "spinp padp pinp pin_on 0 pin",
              "spinn padn pinn pin_on 0 pin",
              ".model pin sw vt=0.5 vh=0.1 ron=1e-3 roff=1e15",
              ""]

    if slow_rows:
        analyses = [*termination_control(vdd, code_pins),
                    *steering_control(vdd, code_pins, codes.term),
                    *return_loss_control(),
                    *deemph_control(vdd, codes, stop)]
    else:
        analyses = [f"alter vselect dc = {codes.term}",
                    *return_loss_control()]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              *analyses,
              "echo driver_bench_done",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def termination_control(vdd, code_pins):
    """Resistance of each side against code, small signal at the operating common mode.

    The tails are off and both pads are pinned, so the external loads carry
    no current. The codes nearest 50 and 55 ohm are found here, because later
    analyses of the same run use them. Working vectors live in the const
    plot, so that later analyses still see them.
    """
    low, high = vdd - PIN_V - PIN_STEP_V / 2, vdd - PIN_V + PIN_STEP_V / 2
    return ["* termination against code",
            *(f"alter v{pin} dc = 0" for pin in code_pins),
            "alter vpin_on dc = 1",
            f"dc vpinp {low:.4f} {high:.4f} {PIN_STEP_V} vselect 0 {CODE_TOP} 1",
            "set sweep = \"$curplot\"",
            "setplot const",
            f"let r_p = vector({CODE_TOP + 1})",
            f"let r_n = vector({CODE_TOP + 1})",
            "let code = 0",
            "let term_code_50 = 0",
            "let term_code_55 = 0",
            f"while code < {CODE_TOP + 1}",
            "  let row = 2 * code",
            "  let i_n = {$sweep}.i(vpinn)",
            "  let i_p = {$sweep}.i(vpinp) - i_n",
            f"  let r_p[code] = {PIN_STEP_V} / (i_p[row] - i_p[row + 1])",
            f"  let r_n[code] = {PIN_STEP_V} / (i_n[row] - i_n[row + 1])",
            "  let r_mean = (r_p[code] + r_n[code]) / 2",
            "  let r_best = (r_p[term_code_50] + r_n[term_code_50]) / 2",
            "  if abs(r_mean - 50) < abs(r_best - 50)",
            "    let term_code_50 = code",
            "  end",
            "  let r_best = (r_p[term_code_55] + r_n[term_code_55]) / 2",
            "  if abs(r_mean - 55) < abs(r_best - 55)",
            "    let term_code_55 = code",
            "  end",
            "  let r_p_code = r_p[code]",
            "  let r_n_code = r_n[code]",
            "  echo term_r_$&code = $&r_p_code $&r_n_code",
            "  let code = code + 1",
            "end",
            "echo term_codes = $&term_code_50 $&term_code_55",
            "alter vpin_on dc = 0",
            *(f"alter v{pin} dc = {vdd * value}" for pin, value in code_pins.items())]


def steering_control(vdd, code_pins, term_code):
    """Pair currents at the operating codes in both static states, then the pad low level at full scale.

    The loads stand at the termination code of the logic's bring-up, except
    for the pad low level, which is taken at the 55 ohm code.
    """
    full = [f"alter v{pin} dc = {vdd}" for pin in code_pins]
    return ["* steady state: post pulls the other pad, loads at the calibrated code",
            f"alter vselect dc = {term_code}",
            "op",
            *echo_pairs("steady"),
            *(f"echo predriver_{tap}_swing = $&v(drive_{tap}p) $&v(drive_{tap}n)" for tap in TAPS),
            "",
            "* transition state: every pair pulls one pad",
            f"alter vflipp dc = {D_SWING_V}",
            f"alter vflipn dc = {-D_SWING_V}",
            "op",
            *echo_pairs("transition"),
            "",
            "* full-scale codes, loads at the 55 ohm code",
            *full,
            "alter vselect dc = $&term_code_55",
            "op",
            "echo pad_full_scale = $&v(padp) $&v(padn)",
            "",
            "* back to the operating codes and the steady state",
            *(f"alter v{pin} dc = {vdd * value}" for pin, value in code_pins.items()),
            f"alter vselect dc = {term_code}",
            "alter vflipp dc = 0",
            "alter vflipn dc = 0"]


def return_loss_control():
    """Z matrix of the pads from two AC runs, then Sdd11 against 100 ohm."""
    return ["* return loss",
            f"ac dec 20 {RL_START_HZ:.3e} {RL_STOP_HZ:.3e}",
            "set first_ac = \"$curplot\"",
            "alter iportp acmag = 0",
            "alter iportn acmag = 1",
            f"ac dec 20 {RL_START_HZ:.3e} {RL_STOP_HZ:.3e}",
            "let z11 = {$first_ac}.v(padp)",
            "let z21 = {$first_ac}.v(padn)",
            "let z12 = v(padp)",
            "let z22 = v(padn)",
            "let a11 = z11 + 50",
            "let a22 = z22 + 50",
            "let b11 = z11 - 50",
            "let b22 = z22 - 50",
            "let det = a11 * a22 - z12 * z21",
            "let s11 = (b11 * a22 - z12 * z21) / det",
            "let s12 = (z12 * a11 - b11 * z12) / det",
            "let s21 = (z21 * a22 - b22 * z21) / det",
            "let s22 = (b22 * a11 - z21 * z12) / det",
            "let rl_db = db((s11 - s12 - s21 + s22) / 2)",
            "let rl_peak = vecmax(rl_db)",
            "echo rl_worst_db = $&rl_peak",
            "alter iportn acmag = 0"]


def deemph_control(vdd, codes, stop):
    """One transient for each post code, pre and main at their operating codes."""
    lines = ["* de-emphasis against post code"]
    for code in range(CODE_TOP + 1):
        lines += [*(f"alter v{pin} dc = {vdd * value}" for pin, value in code_bits("post", code).items()),
                  f"tran 1p {stop:.5e} 0 {MAX_STEP_S:.0e}",
                  "let vdiff = v(padp) - v(padn)",
                  f"wrdata deemph_{code:02d}.txt vdiff"]
        if code == codes.post:
            lines += [f"meas tran supply_avg avg i(vdrv) from={FIRST_BIT_S:.4e} to={stop:.5e}",
                      f"meas tran launch_max max vdiff from={FIRST_BIT_S:.4e} to={stop:.5e}",
                      f"meas tran launch_min min vdiff from={FIRST_BIT_S:.4e} to={stop:.5e}",
                      "echo operating_launch = $&launch_max $&launch_min $&supply_avg"]
    return lines


# ------------------------------------------------------------------------------
# Run and parse
# ------------------------------------------------------------------------------

_ERROR = re.compile(r"^\s*(error|.*\berror:)|simulation\(s\) aborted|timestep too small|\bfailed\b", re.I | re.M)
_LINE = re.compile(r"^(\w+) = (.+)$", re.M)


def run(folder, text):
    """Run the deck in folder; returns every 'name = values' line of the log as float lists."""
    deck_path = folder / "driver.sp"
    log_path = folder / "driver.log"
    deck_path.write_text(text)
    for stale in folder.glob("deemph_*.txt"):
        stale.unlink()
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return parse_log(log_path.read_text(errors="replace"), done.returncode, log_path)


def parse_log(log_text, returncode, log_path):
    bad = [found.group(0).strip() for found in _ERROR.finditer(log_text)]
    if returncode != 0 or bad:
        raise DriverBenchError(f"ngspice failed ({returncode}) on {log_path}: " + "; ".join(bad[:5]))
    if "driver_bench_done" not in log_text:
        raise DriverBenchError(f"ngspice stopped before the end of the control block; see {log_path}")
    values = {}
    for name, fields in _LINE.findall(log_text):
        if name in values:
            raise DriverBenchError(f"{name} is printed twice in {log_path}")
        try:
            values[name] = [float(field) for field in fields.split()]
        except ValueError:
            continue
    return values


def need(values, name, count=1):
    if name not in values or len(values[name]) != count:
        raise DriverBenchError(f"the run printed no {name} with {count} value(s)")
    found = values[name]
    if not np.all(np.isfinite(found)):
        raise DriverBenchError(f"the run printed {name} = {found}")
    return found[0] if count == 1 else found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def termination(values):
    """Codes nearest 50 and 55 ohm, the range and the largest step, from the mean of both sides."""
    mean = np.array([np.mean(need(values, f"term_r_{code}", 2)) for code in range(CODE_TOP + 1)])
    code_50, code_55 = (int(np.argmin(np.abs(mean - target))) for target in (50, 55))
    if [code_50, code_55] != [int(code) for code in need(values, "term_codes", 2)]:
        raise DriverBenchError("the codes ngspice used for 50 and 55 ohm differ from the resistance table")
    steps = 100 * (mean[:-1] - mean[1:]) / mean[:-1]
    return {"term_code_50": code_50, "term_code_55": code_55, "term_r0_ohm": round(mean[0], 3),
            "term_r31_ohm": round(mean[-1], 3), "term_r50_ohm": round(mean[code_50], 3),
            "term_step_max_pct": round(float(np.max(steps)), 3)}


def steering(values):
    """Share of each pair's tail on its conducting side, the smaller of the two static states."""
    figures = {}
    for tap in TAPS:
        shares = []
        for state in ("steady", "transition"):
            currents = [need(values, f"pair_{tap}_{side}_{state}") for side in "ab"]
            if sum(currents) <= 0 or min(currents) < -1e-6 * sum(currents):
                raise DriverBenchError(f"the {tap} pair currents {currents} in the {state} state make no sense")
            shares.append(max(currents) / sum(currents))
        figures[f"steered_share_{tap}"] = round(min(shares), 5)
    figures["steered_share"] = min(figures[f"steered_share_{tap}"] for tap in TAPS)
    swings = [abs(np.subtract(*need(values, f"predriver_{tap}_swing", 2))) for tap in TAPS]
    figures["predriver_swing_v"] = round(float(min(swings)), 4)
    return figures


def pad_delay(time, volts):
    """Main tap's source-to-pad delay, from the midpoint crossing of its first edge."""
    first = next(index for index in range(1, len(MAIN_BITS)) if MAIN_BITS[index] != MAIN_BITS[index - 1])
    edge = FIRST_BIT_S + first * UI_S
    window = np.linspace(*WINDOW_UI, 21) * UI_S
    before = np.mean(np.interp(edge - UI_S + window, time, volts))
    after = np.mean(np.interp(edge + window, time, volts))
    middle = (before + after) / 2
    inside = np.flatnonzero((time > edge - UI_S / 2) & (time < edge + UI_S / 2))
    beyond = inside[np.sign(after - before) * (volts[inside] - middle) > 0]
    if beyond.size == 0 or beyond[0] == inside[0]:
        raise DriverBenchError("the first main edge does not cross its midpoint at the pads")
    index = beyond[0]
    t0, t1, v0, v1 = time[index - 1], time[index], volts[index - 1], volts[index]
    return t0 + (middle - v0) / (v1 - v0) * (t1 - t0) - edge


def deemphasis(folder, codes):
    """De-emphasis at every post code, its span, floor, rising steps and reversals.

    Bit times are those of the tap sources. The measurement window sits late
    in each UI, so the pads must cross within half a UI of the source edge.
    """
    readings = []
    delays = []
    for code in range(CODE_TOP + 1):
        table = read_wrdata(folder / f"deemph_{code:02d}.txt")
        time, volts = check_waveform(table["time"], table["vdiff"], f"post code {code}")
        delays.append(pad_delay(time, volts))
        readings.append(measure_deemphasis(time, volts, MAIN_BITS, UI_S, FIRST_BIT_S).deemph_db)
    if max(delays) > UI_S / 2:
        raise DriverBenchError(f"the pads cross {max(delays) * 1e12:.0f} ps after the source edge, "
                               "too late for the measurement window")
    readings = np.array(readings)
    rises = np.diff(readings)
    return {"deemph_span_db": round(float(readings[-1]), 4), "deemph_floor_db": round(float(abs(readings[0])), 5),
            "deemph_steps": int(np.sum(rises > 0)), "deemph_reversals": int(np.sum(rises <= 0)),
            "deemph_operating_db": round(float(readings[codes.post]), 4),
            "pad_delay_ps": round(float(np.max(delays)) * 1e12, 1)}


def figures_of(values, folder, codes, slow_rows):
    figures = {"rl_worst_db": round(need(values, "rl_worst_db"), 3)}
    if not slow_rows:
        return figures
    figures |= termination(values)
    figures |= steering(values)
    figures["pad_low_v"] = round(float(min(need(values, "pad_full_scale", 2))), 4)
    launch_max, launch_min, supply = need(values, "operating_launch", 3)
    figures["launch_vppd"] = round(launch_max - launch_min, 4)
    figures |= deemphasis(folder, codes)
    figures["driver_current_ma"] = round(-supply * 1e3, 3)
    return figures


def main():
    start = cpu_seconds()
    corner = environment()
    slow_rows = slow_rows_read(corner["corner"])
    codes, code_figures = operating.operating_codes(corner)
    after_codes = cpu_seconds()
    folder = corner["folder"]
    values = run(folder, deck(corner, codes, slow_rows))
    figures = {"source": "schematic"}
    if slow_rows:
        figures["bits_simulated"] = (CODE_TOP + 1) * len(MAIN_BITS)
    figures |= {**code_figures, **figures_of(values, folder, codes, slow_rows)}
    figures["cpu_seconds_codes"] = round(after_codes - start, 1)
    figures["cpu_seconds"] = round(cpu_seconds() - start, 1)
    return figures


if __name__ == "__main__":
    sys.exit(report("driver", main, (DriverBenchError, MeasureError, OSError, ValueError, RuntimeError)))
