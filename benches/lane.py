# ------------------------------------------------------------------------------
# lane.py    Whole transmit lane on transistors at one corner
# ------------------------------------------------------------------------------

import resource
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from benches import bringup, codes as operating, driver_pulse, lane_deck, launch_delay
from benches.corner import environment, report
from benches.lane_deck import FIRST_CAPTURE, UI, WORD_PERIOD, Aggressor, ClockPlan, Codes, LaneDeck
from channel import LANE_DELAY
from measure.eye import measure_eye
from measure.margins import DataLine, boundary_margin
from measure.waveforms import crossing_times, read_raw
from model import budget, neighbours
from model.far_end import far_end_pulses
from model.superpose import TAPS, FarEndPulses, tap_waveforms
from stimulus import words


class LaneError(RuntimeError):
    pass


def run_ngspice(deck_path, log_path):
    """One single-threaded ngspice run; any error is fatal."""
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if done.returncode != 0 or "Error" in text or "error:" in text.lower():
        raise LaneError(f"ngspice failed on {deck_path.name}; see {log_path}")
    return text


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Design constants
# ------------------------------------------------------------------------------

# Bench clock phases against the first ck250 rising edge, set at tt. The
# far-end sampling edge sits at the middle of the tt eyes, so the slower
# corners keep the eye centre clear of the ends of the phase search.
CLOCKS = ClockPlan(ck500=1.26e-9, ck1g=2.19e-9, ck2g=2.185e-9, sample=0.21e-9)

# Pipeline latency from the first ck250 capture to the far-end sampling edge
# of bit 0, in UI. It is fixed by the clock plan and the cable delay, and the
# pre tap, which forms the first duo-binary cursor, leads the main tap by one UI.
LATENCY_UI = 18

# Bench 2 GHz falling crossing, after the first ck250 capture, that sends
# bit 0 out of the main selector. The aggressors are the same slices on the
# same clock, so they launch at this edge plus the selector's delay at the
# corner, plus their skew.
LAUNCH_EDGE = 3.435e-9



# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def launch_waveform(pulses, bits, length, skew_samples=0):
    """The pad waveform of a driver at these codes for a bit stream, on the 1 ps grid from launch of bit 0."""
    lead = int(round(-pulses.time_s[0] / 1e-12))
    at_codes = FarEndPulses(1e-12, UI, {tap: pulses.pulse_v[tap][lead:] for tap in TAPS}, {}, {})
    waves = tap_waveforms(at_codes, bits, length, skew_samples)
    middle = (pulses.static_low_v + pulses.static_high_v) / 2
    return middle + sum(waves[tap] for tap in TAPS)


def aggressor(name, pulses, bits, launch, skew_ui, vdd_common, stop):
    """A neighbouring slice as a Thevenin source: twice the launch voltage behind 50 ohm per side."""
    start = launch + skew_ui * UI
    length = int(round((stop - start) / 1e-12)) + 1
    wave = launch_waveform(pulses, bits, length)
    middle = (pulses.static_low_v + pulses.static_high_v) / 2
    swing = wave - middle
    time = np.concatenate([[0.0], start + np.arange(length) * 1e-12])
    swing = np.concatenate([[0.0], swing])
    return Aggressor(name, time, vdd_common + swing, vdd_common - swing)


def launch_error(table, lane):
    """Mean time of the main selector's crossings against the launch the aggressors were given."""
    time = table["time"]
    main = table["v(xslice.tap_mainp)"] - table["v(xslice.tap_mainn)"]
    crossings = crossing_times(time, main, 0.0, "both")
    first, stop = lane.compared
    slots = np.round((crossings - lane.launch) / UI)
    inside = (slots >= first) & (slots < stop)
    if inside.sum() < 20:
        raise LaneError("the main selector hardly switches in the compared window")
    return float(np.mean(crossings[inside] - lane.launch - slots[inside] * UI))


def boundary_margins(table, word_count):
    """Data-to-clock margin at each retiming boundary, as a share of the incoming bit."""
    time = table["time"]
    window = (FIRST_CAPTURE + 20e-9, FIRST_CAPTURE + (word_count - 2) * WORD_PERIOD)

    def line(name, p, n=None, threshold=0.0):
        volts = table[p] - table[n] if n else table[p]
        return DataLine(time, volts, threshold, name)

    vmid = float(np.median(table["v(vdd_ip)"])) / 2
    boundaries = {
        "margin_words_pct": ([line(f"d{bit}", f"v(d{bit})", threshold=vmid) for bit in range(16)],
                             table["v(xslice.xwide.ck250t)"], vmid, 4e-9, "rising"),
        "margin_half_pct": ([line(f"half{k}", f"v(xslice.xwide.half{k})", threshold=vmid) for k in range(8)],
                            table["v(xslice.xwide.ck500t)"], vmid, 2e-9, "rising"),
        "margin_cml_pct": ([line(f"s{k}", f"v(xslice.xnarrow.s{k}p)", f"v(xslice.xnarrow.s{k}n)") for k in range(4)],
                           table["v(xslice.ck1gp)"] - table["v(xslice.ck1gn)"], 0.0, 1e-9, "rising"),
        "margin_half_rate_pct": ([line("even", "v(xslice.evenp)", "v(xslice.evenn)"), line("odd", "v(xslice.oddp)", "v(xslice.oddn)")],
                                 table["v(xslice.ck2gp)"] - table["v(xslice.ck2gn)"], 0.0, 0.5e-9, "falling"),
    }
    found = {}
    for name, (lines, clock, threshold, period, edge) in boundaries.items():
        found[name] = boundary_margin(lines, time, clock, threshold, period, window, edge=edge).margin_pct
    return found


SAVED = ["v(far_victimp)", "v(far_victimn)", "i(vdd_ip)", "v(vdd_ip)", "v(txp)", "v(txn)",
         "v(left_aggressorp)", "v(left_aggressorn)", "v(right_aggressorp)", "v(right_aggressorn)",
         "v(xslice.tap_mainp)", "v(xslice.tap_mainn)",
         *(f"v(d{bit})" for bit in range(16)), "v(xslice.xwide.ck250t)",
         *(f"v(xslice.xwide.half{k})" for k in range(8)), "v(xslice.xwide.ck500t)",
         *(f"v(xslice.xnarrow.s{k}{side})" for k in range(4) for side in "pn"), "v(xslice.ck1gp)", "v(xslice.ck1gn)",
         "v(xslice.evenp)", "v(xslice.evenn)", "v(xslice.oddp)", "v(xslice.oddn)", "v(xslice.ck2gp)", "v(xslice.ck2gn)"]


@dataclass
class Plan:
    """Everything the lane deck and its evaluation need at one corner."""

    corner: dict
    coded: dict
    data: np.ndarray
    words: list
    previous: tuple
    compared: tuple
    length: int
    choice: object
    blocks: object
    codes: Codes
    dump: object
    chosen: object
    launch: float
    stop: float
    figures: dict


def plan(corner):
    """The codes of the logic's bring-up at the corner, the driver at those codes, and the launch time."""
    folder, header, netlist, vdd = corner["folder"], corner["header"], corner["netlist"], corner["vdd"]
    chosen_codes = operating.choose(corner)
    codes = chosen_codes.codes
    chosen = driver_pulse.simulate(header, netlist, folder / "pulse_chosen", codes.pre, codes.main, codes.post,
                                   codes.term, vdd)
    launch = FIRST_CAPTURE + LAUNCH_EDGE + launch_delay.measure(header, netlist, folder / "launch_delay", vdd,
                                                                codes.dcc)
    stop = FIRST_CAPTURE + (LATENCY_UI + chosen_codes.compared[1] + 2) * UI
    figures = {"source": "schematic", "bits_simulated": len(chosen_codes.data)} | operating.figures(chosen_codes)
    figures["launch_ns"] = round(launch * 1e9, 4)
    return Plan(corner, chosen_codes.coded, chosen_codes.data, chosen_codes.words,
                chosen_codes.previous, chosen_codes.compared, chosen_codes.length, chosen_codes.choice,
                chosen_codes.blocks, codes, chosen_codes.dump, chosen, launch, stop, figures)


def simulate(lane, behavioural=()):
    """Write and run the whole lane deck; returns its CPU seconds."""
    folder = lane.corner["folder"]
    aggressors = [aggressor(f"{side}_aggressor", lane.chosen, lane.coded[side], lane.launch, skew,
                            lane.chosen.common_mode_v, lane.stop)
                  for side, skew in (("left", lane.choice.skew_left_ui), ("right", lane.choice.skew_right_ui))]
    deck = LaneDeck(lane.corner["header"], lane.corner["netlist"], folder, lane.corner["vdd"], lane.words, lane.codes,
                    CLOCKS, aggressors, lane.stop, LANE_DELAY, behavioural=tuple(behavioural), saved=SAVED)
    deck_path = folder / "lane.sp"
    text = lane_deck.text(deck)
    bringup.check_deck(text, lane.dump)
    deck_path.write_text(text)
    before = cpu_seconds()
    run_ngspice(deck_path, folder / "lane.log")
    return round(cpu_seconds() - before, 1)


def evaluate(lane, latency_ui=LATENCY_UI):
    """Eyes, errors, energy, boundary margins and the model's agreement, from the lane's waveforms."""
    folder = lane.corner["folder"]
    table = read_raw(folder / "lane.raw")
    time = table["time"]
    far = table["v(far_victimp)"] - table["v(far_victimn)"]
    clock = CLOCKS.sampling_clock(time)

    def eye(window, volts=far):
        return measure_eye(time, volts, time, clock, lane.coded["victim"], lane.data, UI, FIRST_CAPTURE, latency_ui,
                           window, 1, 0.5)

    compared, previous = eye(lane.compared), eye(lane.previous)
    figures = {"bit_errors": compared.bit_errors, "bits_compared": compared.bits_compared,
               "eye_upper_mv": round(compared.eye_upper_mv, 2), "eye_lower_mv": round(compared.eye_lower_mv, 2),
               "eye_upper_ui": round(compared.eye_upper_ui, 4), "eye_lower_ui": round(compared.eye_lower_ui, 4),
               "eye_upper_centre_ui": round(compared.centre_upper_ui, 4),
               "eye_lower_centre_ui": round(compared.centre_lower_ui, 4),
               "previous_eye_upper_mv": round(previous.eye_upper_mv, 2),
               "previous_eye_lower_mv": round(previous.eye_lower_mv, 2)}
    if min(compared.eye_upper_mv, compared.eye_lower_mv) <= 0:
        raise LaneError("an eye of the compared window is closed")
    drift = max(abs(previous.eye_upper_mv - compared.eye_upper_mv) / compared.eye_upper_mv,
                abs(previous.eye_lower_mv - compared.eye_lower_mv) / compared.eye_lower_mv)
    figures["eye_window_drift_pct"] = round(drift * 100, 2)
    start, end = compared.edge_times[0], compared.edge_times[-1]
    inside = (time >= start) & (time <= end)
    power = -np.trapezoid(table["i(vdd_ip)"][inside] * table["v(vdd_ip)"][inside], time[inside]) / (end - start)
    figures["energy_pj_per_bit"] = round(power * UI * 1e12, 3)
    figures |= {name: round(value, 1) for name, value in boundary_margins(table, len(lane.words)).items()}
    figures["launch_error_ps"] = round(launch_error(table, lane) * 1e12, 1)

    lead = int(round(-lane.chosen.time_s[0] / 1e-12))
    model = far_end_pulses({tap: lane.chosen.pulse_v[tap][lead:] for tap in TAPS}, 1e-12, UI, LANE_DELAY,
                           output=lane.blocks.output)
    figures |= model_comparison(model, lane, compared)
    figures |= neighbour_eyes(lane, time, far, model, lambda volts: eye(lane.compared, volts))
    np.savez_compressed(folder / "far_end.npz", time=time, far=far, clock=clock, coded=lane.coded["victim"],
                        data=lane.data, latency_ui=LATENCY_UI, t_ref=FIRST_CAPTURE, window=np.array(lane.compared))
    return figures


def run_lane(corner, behavioural=()):
    """Every step of the bench at one corner. Returns the figures in print order."""
    lane = plan(corner)
    cpu = simulate(lane, behavioural)
    return lane.figures | {"lane_cpu_seconds": cpu} | evaluate(lane)


def neighbour_eyes(lane, time, far, pulses, measure):
    """Eyes at the worst of the neighbours' data alignments and skews, by superposition on the transistor far end.

    The cable is linear, so the deck's own neighbours are taken out of the
    far end with the model's crosstalk at their bits and skews, and every
    pair of neighbours, each at every alignment of its data, is added in
    their place. The pulses are the driver's at the lane's codes, so each
    tap weighs one, and the neighbours launch as the deck's sources do,
    with no duty error.
    """
    weights = dict.fromkeys(TAPS, 1)

    # the deck's own neighbours taken out
    skews = {"left": lane.choice.skew_left_ui, "right": lane.choice.skew_right_ui}
    own = {side: neighbours.crosstalk_wave(pulses, weights, lane.coded[side], side, lane.length)
           for side in neighbours.SIDES}
    victim = far - sum(neighbours.at_grid(own[side], time - skews[side] * UI, lane.launch, 1e-12)
                       for side in neighbours.SIDES)

    # every alignment on each side
    crosstalk = {side: neighbours.alignment_waves(pulses, weights, lane.coded["victim"], side, lane.length)
                 for side in neighbours.SIDES}
    worst, count = neighbours.worst_eyes(time, victim, measure, crosstalk, lane.launch, 1e-12, UI)

    figures = {"neighbour_alignments": len(neighbours.EVERY_ALIGNMENT), "neighbour_pairs": count}
    for name, digits in (("eye_upper_mv", 2), ("eye_lower_mv", 2), ("eye_upper_ui", 4), ("eye_lower_ui", 4)):
        found = worst[name]
        figures[f"neighbour_{name}"] = round(found.value, digits)
        for side in neighbours.SIDES:
            alignment = getattr(found.combination, side)
            figures[f"neighbour_{name}_{side}_shift"] = alignment.shift
            figures[f"neighbour_{name}_{side}_inverted"] = int(alignment.inverted)
            figures[f"neighbour_{name}_{side}_skew_ui"] = getattr(found.combination, f"{side}_skew_ui")
    figures["neighbour_bit_errors"] = max(found.eye.bit_errors for found in worst.values())

    # neighbours at any phase of the UI, printed for the datasheet
    anywhere, count = neighbours.worst_eyes(time, victim, measure, crosstalk, lane.launch, 1e-12, UI,
                                            neighbours.WHOLE_UI_SKEWS)
    figures["neighbour_any_skew_pairs"] = count
    for name, digits in (("eye_upper_mv", 2), ("eye_lower_mv", 2), ("eye_upper_ui", 4), ("eye_lower_ui", 4)):
        figures[f"neighbour_any_skew_{name}"] = round(anywhere[name].value, digits)
    figures["neighbour_any_skew_bit_errors"] = max(found.eye.bit_errors for found in anywhere.values())
    return figures


def model_comparison(pulses, lane, lane_eye):
    """The model's deterministic eye on the lane's own sequence, against the transistors.

    The pulses are the driver's at the lane's codes, so each tap weighs one.
    """
    skews = (lane.choice.skew_left_ui, lane.choice.skew_right_ui)
    model = budget.sequence_eye(pulses, dict.fromkeys(TAPS, 1), lane.coded, lane.data, lane.compared, lane.length,
                                skews, lane.blocks.duty_shift_ui)
    figures = {"model_eye_upper_mv": round(model.eye_upper_mv, 2), "model_eye_lower_mv": round(model.eye_lower_mv, 2),
               "model_eye_upper_ui": round(model.eye_upper_ui, 4), "model_eye_lower_ui": round(model.eye_lower_ui, 4)}
    for name in ("upper", "lower"):
        lane_mv = getattr(lane_eye, f"eye_{name}_mv")
        model_mv = getattr(model, f"eye_{name}_mv")
        if lane_mv <= 0:
            raise LaneError(f"the {name} eye is closed on transistors, so the model's agreement has no meaning")
        figures[f"model_error_{name}_pct"] = round(abs(model_mv - lane_mv) / lane_mv * 100, 1)
    return figures


def main():
    corner = environment()
    start = cpu_seconds()
    figures = run_lane(corner)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_seconds"] = round(cpu_seconds() - start + own.ru_utime + own.ru_stime, 1)
    return figures


if __name__ == "__main__":
    sys.exit(report("lane", main, (LaneError, bringup.BringupError, driver_pulse.DriverPulseError, words.WordsError,
                                   OSError, ValueError, RuntimeError)))
