# ------------------------------------------------------------------------------
# driver_pulse.py    Per-tap pulse responses of the output stage
# ------------------------------------------------------------------------------

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches.shared import DRIVER_SUPPLY_OHM

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

UI_S          = 250e-12
SAMPLE_S      = 1e-12
WINDOW_S      = 1.5e-9        # each response
LEAD_S        = 0.1e-9        # part of the window before the launch
GAP_S         = 0.2e-9        # between one window and the next launch
SETTLE_S      = 0.5e-9
RAMP_S        = 67e-12        # full ramp, about 40 ps from 20 to 80 %
MAX_STEP_S    = 5e-12
D_SWING_V     = 0.4           # D class, low level below vdd
SOURCE_OHM    = 400.0         # cml_mux2 output, ten 4 kohm units
LOAD_OHM      = 50.0          # each pad to the common node
CM_DECOUPLE_F = 10e-12
REFERENCE_A   = 100e-6
OUTPUT_R_HZ   = 10e6          # output resistance read here
OUTPUT_C_HZ   = 2e9           # output capacitance read here, the top of the band

# same wire estimates as the slice level
WIRE_TAP_F    = 10e-15
WIRE_DRIVE_F  = 15e-15
WIRE_CORE_F   = 30e-15

TAPS = ("pre", "main", "post")
PREDRIVER_SIZE = {"pre": 4, "main": 2, "post": 2}


class DriverPulseError(RuntimeError):
    pass


@dataclass
class DriverPulses:
    time_s: np.ndarray            # 1 ps grid, zero at the middle of the launch edge
    pulse_v: dict                 # tap name to differential pad voltage less static_low_v
    lone_time_s: np.ndarray
    lone_bit_v: np.ndarray        # pre, main and post launched one UI apart, less static_low_v
    static_low_v: float           # every tap input low
    static_high_v: float          # every tap input high
    main_step_v: float            # main input alone raised from static_low_v
    edge_s: float                 # 20 to 80 % of that step
    common_mode_v: float
    output_ohm: float             # differential output resistance, small signal, taps static
    output_f: float               # differential output capacitance in parallel with it
    driver_current_a: float
    predriver_current_a: float
    codes: dict = field(default_factory=dict)
    vdd: float = 0.0


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def _schedule():
    """Launch times of every event, and the windows that the parser cuts."""
    spacing = WINDOW_S + GAP_S
    start = {"pre": SETTLE_S}
    start["main"] = start["pre"] + spacing
    start["post"] = start["main"] + spacing
    start["lone"] = start["post"] + spacing
    start["step"] = start["lone"] + spacing + 2 * UI_S
    start["high"] = start["step"] + spacing
    stop = start["high"] + 0.75e-9
    return start, stop


def _tap_levels(start):
    """Each tap's bit as a list of (time, level) breakpoints, 0 before the first."""
    events = {tap: [] for tap in TAPS}
    for tap in TAPS:
        events[tap] += [(start[tap], 1), (start[tap] + UI_S, 0)]
    for k, tap in enumerate(TAPS):
        launch = start["lone"] + k * UI_S
        events[tap] += [(launch, 1), (launch + UI_S, 0)]
    events["main"].append((start["step"], 1))
    events["pre"].append((start["high"], 1))
    events["post"].append((start["high"], 1))
    return events


def _pwl(events, vdd, inverted):
    high, low = vdd, vdd - D_SWING_V
    level = (low, high) if not inverted else (high, low)
    points = [(0.0, level[0])]
    state = 0
    for time, bit in sorted(events):
        if bit == state:
            continue
        points.append((time - RAMP_S / 2, level[state]))
        points.append((time + RAMP_S / 2, level[bit]))
        state = bit
    return "PWL(" + " ".join(f"{t:.5e} {v:.5f}" for t, v in points) + ")"


def _code_nodes(pre, main, post, term):
    bits = []
    bits += ["code_hi" if (pre >> k) & 1 else "0" for k in range(4, -1, -1)]
    bits += ["code_hi" if (main >> k) & 1 else "0" for k in range(4, -1, -1)]
    bits += ["code_hi" if (post >> k) & 1 else "0" for k in range(4, -1, -1)]
    bits += ["code_hi" if k < term else "0" for k in range(30, -1, -1)]
    return bits


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _deck(header, netlist, includes, codes, vdd, waveform_file):
    start, stop = _schedule()
    events = _tap_levels(start)
    lines = ["* driver_pulse deck", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    lines += [f".include {Path(item).resolve()}" for item in includes]
    lines += ["",
              f"vdrv  vdd_drv  0  {vdd}",
              f"rstrap_vdd  vdd_drv    vdd_strap  {DRIVER_SUPPLY_OHM}",
              f"rstrap_vss  vss_strap  0          {DRIVER_SUPPLY_OHM}",
              f"vpd   vdd_pd   0  {vdd}",
              f"vaux  vdd      0  {vdd}",
              f"vcode code_hi  0  {vdd}",
              ""]

    lines += [f"iref  vdd  ibias  {REFERENCE_A}",
              "xbias ibias vbn_cml vbn_drv vdd 0 bias_gen",
              ""]

    for tap in TAPS:
        for side, inverted in (("p", False), ("n", True)):
            lines.append(f"v{tap}{side}  src_{tap}{side}  0  {_pwl(events[tap], vdd, inverted)}")
            lines.append(f"r{tap}{side}  src_{tap}{side}  tap_{tap}{side}  {SOURCE_OHM}")
            lines.append(f"ct{tap}{side} tap_{tap}{side}  0  {WIRE_TAP_F}")
            lines.append(f"cd{tap}{side} drive_{tap}{side}  0  {WIRE_DRIVE_F}")
        lines.append(f"x{tap} tap_{tap}p tap_{tap}n drive_{tap}p drive_{tap}n vbn_cml vdd_pd 0 predriver "
                     f"size={PREDRIVER_SIZE[tap]}")
        lines.append("")

    code_nodes = " ".join(_code_nodes(codes["pre"], codes["main"], codes["post"], codes["term"]))
    lines += ["xdrv drive_prep drive_pren drive_mainp drive_mainn drive_postp drive_postn",
              f"+ {code_nodes}",
              "+ vbn_drv corep coren vdd_strap vss_strap tx_driver",
              f"ccorep corep 0 {WIRE_CORE_F}",
              f"ccoren coren 0 {WIRE_CORE_F}",
              "xpadp padp corep vdd 0 tx_pad",
              "xpadn padn coren vdd 0 tx_pad",
              f"rloadp padp common {LOAD_OHM} ac=1e12",
              f"rloadn padn common {LOAD_OHM} ac=1e12",
              f"ccommon common 0 {CM_DECOUPLE_F}",
              "iportp 0 padp dc 0 ac 1",
              "iportn padn 0 dc 0 ac 1",
              "",
              ".control",
              "set num_threads=1",
              f"tran {MAX_STEP_S:.3e} {stop:.5e}",
              "let vdiff = v(padp) - v(padn)",
              "let vcm = v(common)",
              f"meas tran drv_avg avg i(vdrv) from={start['pre']:.5e} to={stop:.5e}",
              f"meas tran pd_avg avg i(vpd) from={start['pre']:.5e} to={stop:.5e}",
              f"wrdata {waveform_file} vdiff vcm",
              "* output impedance with the loads open, every tap input static",
              "* ngspice's ac lin 2 gives a single point, so three are taken and the middle one is unused",
              f"ac lin 3 {OUTPUT_R_HZ:.3e} {OUTPUT_C_HZ:.3e}",
              "let zdiff = v(padp) - v(padn)",
              "let output_r = real(zdiff[0])",
              "let output_y = imag(1 / zdiff[2])",
              "echo output_r = $&output_r",
              "echo output_y = $&output_y",
              "echo driver_pulse_done",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", start, stop


# ------------------------------------------------------------------------------
# Run and parse
# ------------------------------------------------------------------------------

_ERROR = re.compile(r"^\s*(error|.*\berror:)|simulation\(s\) aborted|timestep too small", re.I)
_MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def _run(deck_path, workdir):
    log_path = workdir / "ngspice.log"
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=900)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DriverPulseError(f"ngspice did not run to the end on {deck_path}: {error}") from error
    text = log_path.read_text(errors="replace")
    bad = [line for line in text.splitlines() if _ERROR.search(line)]
    if result.returncode != 0 or bad:
        raise DriverPulseError(f"ngspice failed ({result.returncode}) in {deck_path}: "
                               + "; ".join(bad[:5]))
    if "driver_pulse_done" not in text:
        raise DriverPulseError(f"ngspice stopped before the end of the control block in {deck_path}")
    measures = {}
    for line in text.splitlines():
        if "failed" in line.lower() and "meas" in line.lower():
            raise DriverPulseError(f"measure failed: {line.strip()}")
        found = _MEASURE.match(line)
        if found:
            measures[found.group(1).lower()] = float(found.group(2))
    for name in ("drv_avg", "pd_avg", "output_r", "output_y"):
        if name not in measures:
            raise DriverPulseError(f"measure {name} missing from {log_path}")
    return measures


def _read_waveform(path, stop):
    if not path.exists() or path.stat().st_size == 0:
        raise DriverPulseError(f"no waveform written to {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 4:
        raise DriverPulseError(f"waveform file {path} has an unexpected layout")
    time = data[:, 0]
    if time[-1] < stop * (1 - 1e-6):
        raise DriverPulseError(f"transient ended at {time[-1]:.4e} s, before {stop:.4e} s")
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], data[keep, 1], data[keep, 3]


def _level(time, values, begin, end):
    mask = (time >= begin) & (time <= end)
    if not mask.any():
        raise DriverPulseError("a level window holds no samples")
    return float(np.mean(values[mask]))


def _crossing(grid, values, level):
    above = values >= level
    index = np.nonzero(above[1:] & ~above[:-1])[0]
    if index.size == 0:
        raise DriverPulseError(f"the main step never crosses {level:.4f} V")
    i = index[0]
    return grid[i] + (level - values[i]) / (values[i + 1] - values[i]) * (grid[i + 1] - grid[i])


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def simulate(header, netlist, workdir, pre, main, post, term, vdd, includes=()):
    """Simulate bias_gen, the three predrivers, tx_driver and both pads at one corner.

    header and netlist are the corner's model header and cells netlist, and includes
    are levels read after them. workdir is created if missing and must not be shared.
    The pads drive 50 ohm each into a common node decoupled to vss, which is 100 ohm
    differential. Raises DriverPulseError when ngspice fails or an output is missing.
    """
    for name, value, top in (("pre", pre, 31), ("main", main, 31), ("post", post, 31), ("term", term, 31)):
        if int(value) != value or not 0 <= value <= top:
            raise ValueError(f"{name} code {value} is outside 0..{top}")
    if not 1.0 < vdd < 2.5:
        raise ValueError(f"supply {vdd} V is not a 1.8 V supply")
    for path in [header, netlist, *includes]:
        if not Path(path).is_file():
            raise DriverPulseError(f"missing input file {path}")

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    codes = {"pre": int(pre), "main": int(main), "post": int(post), "term": int(term)}
    waveform = workdir / "driver_pulse.txt"
    if waveform.exists():
        waveform.unlink()

    text, start, stop = _deck(header, netlist, includes, codes, vdd, waveform.name)
    deck_path = workdir / "driver_pulse.sp"
    deck_path.write_text(text)
    measures = _run(deck_path, workdir)
    time, vdiff, vcm = _read_waveform(waveform, stop)

    # static levels
    quiet = (start["pre"] - 0.3e-9, start["pre"] - 0.15e-9)
    static_low = _level(time, vdiff, *quiet)
    main_high = _level(time, vdiff, start["high"] - 0.3e-9, start["high"] - 0.15e-9)
    static_high = _level(time, vdiff, stop - 0.3e-9, stop)
    common_mode = _level(time, vcm, *quiet)

    # responses on a 1 ps grid, time zero at the middle of each launch edge
    grid = np.round(np.arange(-LEAD_S, WINDOW_S - LEAD_S, SAMPLE_S) / SAMPLE_S) * SAMPLE_S
    pulses = {tap: np.interp(start[tap] + grid, time, vdiff) - static_low for tap in TAPS}
    lone_grid = np.round(np.arange(-LEAD_S, WINDOW_S - LEAD_S + 2 * UI_S, SAMPLE_S) / SAMPLE_S) * SAMPLE_S
    lone = np.interp(start["lone"] + lone_grid, time, vdiff) - static_low

    # main step edge
    step = np.interp(start["step"] + grid, time, vdiff)
    swing = main_high - static_low
    if swing <= 0:
        raise DriverPulseError("the main step does not raise the differential level")
    edge = (_crossing(grid, step, static_low + 0.8 * swing)
            - _crossing(grid, step, static_low + 0.2 * swing))

    return DriverPulses(time_s=grid, pulse_v=pulses, lone_time_s=lone_grid, lone_bit_v=lone,
                        static_low_v=static_low,
                        static_high_v=static_high, main_step_v=swing, edge_s=edge,
                        common_mode_v=common_mode, output_ohm=measures["output_r"],
                        output_f=measures["output_y"] / (2 * np.pi * OUTPUT_C_HZ),
                        driver_current_a=-measures["drv_avg"],
                        predriver_current_a=-measures["pd_avg"], codes=codes, vdd=vdd)
