# ------------------------------------------------------------------------------
# test_lane_deck.py    Bench sources of the lane deck
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import clock_duty, lane_deck, launch_delay
from benches.lane_deck import CLOCK_EDGE, FIRST_CAPTURE, MAX_STEP, UI, WORD_PERIOD, ClockPlan, Codes, LaneDeck
from benches.shared import DRIVER_SUPPLY_OHM
from measure.waveforms import crossing_times
from tests import test_eye


def deck_with(words, codes=None, aggressors=(), folder=Path(".")):
    plan = ClockPlan(ck500=1.26e-9, ck1g=2.19e-9, ck2g=2.185e-9, sample=0.125e-9)
    return LaneDeck(Path("header.spice"), Path("cells.spice"), folder, 1.8, words, codes or Codes(0, 31, 0, 15),
                    plan, list(aggressors), 100e-9, 1e-9)


def test_code_bits_are_binary_and_thermometer():
    bits = Codes(pre=21, main=18, post=1, term=3, dcc=192).bits()
    assert [bits[f"pre{bit}"] for bit in (4, 3, 2, 1, 0)] == [1, 0, 1, 0, 1]
    assert [bits[f"main{bit}"] for bit in (4, 3, 2, 1, 0)] == [1, 0, 0, 1, 0]
    assert [bits[f"post{bit}"] for bit in (4, 3, 2, 1, 0)] == [0, 0, 0, 0, 1]
    assert [bits[f"code{bit}"] for bit in range(7, -1, -1)] == [1, 1, 0, 0, 0, 0, 0, 0]
    assert [bits[f"term{leg}"] for leg in range(31)] == [1, 1, 1] + [0] * 28


@pytest.mark.parametrize("codes", [Codes(32, 0, 0, 0), Codes(0, 32, 0, 0), Codes(0, 0, -1, 0), Codes(0, 0, 0, 32),
                                   Codes(0, 0, 0, 0, dcc=256), Codes(0, 0, 0, 0, dcc=-1)])
def test_codes_out_of_range_fail(codes):
    with pytest.raises(ValueError):
        codes.bits()


def test_code_pins_follow_their_bits():
    lines = lane_deck.code_sources(deck_with([0], Codes(pre=1, main=0, post=0, term=0)))
    assert "rcode_pre0 code_high pre0 1000" in lines
    assert "rcode_pre1 code_low pre1 1000" in lines


def test_corrector_width_follows_the_clock_bench():
    width = clock_duty.CODE_BITS
    ports = (lane_deck.ROOT / "circuits" / "dcc.spice").read_text().split(".subckt dcc ")[1].splitlines()[0].split()
    assert [port for port in ports if port.startswith("code")] == [f"code{bit}" for bit in range(width - 1, -1, -1)]

    instance = lane_deck.slice_instance().split()
    assert [pin for pin in instance if pin.startswith("code")] == [f"code{bit}" for bit in range(width - 1, -1, -1)]
    top = Codes(0, 0, 0, 0, dcc=2 ** width - 1).bits()
    assert [top[f"code{bit}"] for bit in range(width)] == [1] * width
    assert Codes(0, 0, 0, 0).dcc == 2 ** (width - 1)

    with pytest.raises(ValueError, match="outside"):
        clock_duty.simulate("header.spice", "cells.spice", Path("."), 2 ** width, 1.8)


@pytest.mark.parametrize("code", [128, 1, 0b10110001])
def test_launch_deck_gives_the_tree_every_code_pin_at_its_code(code):
    ports = (lane_deck.ROOT / "circuits" / "levels" / "clock_tree.spice").read_text()
    ports = ports.split(".subckt clock_tree ")[1].splitlines()[0].split()
    codes = [port for port in ports if port.startswith("code")]
    text = launch_delay.deck("header.spice", "cells.spice", 1.8, code)
    instance = text.split("\nxtree ")[1].split("\n+")[0].split()
    pins = [pin for pin in instance if pin.startswith("code_")]
    assert len(pins) == len(codes) == clock_duty.CODE_BITS
    # the tree's code ports run from the top bit down
    assert int("".join("1" if pin == "code_high" else "0" for pin in pins), 2) == code


def test_launch_deck_refuses_a_code_wider_than_the_corrector():
    with pytest.raises(launch_delay.LaunchDelayError):
        launch_delay.deck("header.spice", "cells.spice", 1.8, 2 ** clock_duty.CODE_BITS)


def test_launch_deck_has_a_step_ceiling():
    text = launch_delay.deck("header.spice", "cells.spice", 1.8, 128)
    step = re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", text, re.M)
    assert step, "the launch deck's tran line has no step ceiling"
    assert float(step[4]) == pytest.approx(5e-12)


def test_lane_deck_loads_no_clock_bench():
    check = "import sys, benches.lane_deck; sys.exit('benches.clock_duty' in sys.modules)"
    assert subprocess.run([sys.executable, "-c", check], cwd=lane_deck.ROOT).returncode == 0


def pwl_edges(line):
    values = [float(value) for value in re.search(r"pwl\((.*)\)", line)[1].split()]
    times, volts = np.array(values[0::2]), np.array(values[1::2])
    rises = [(times[k] + times[k + 1]) / 2 for k in range(len(times) - 1) if volts[k + 1] > volts[k]]
    falls = [(times[k] + times[k + 1]) / 2 for k in range(len(times) - 1) if volts[k + 1] < volts[k]]
    return rises, falls


def test_a_word_bit_is_launched_half_a_word_before_its_capture():
    words = [0x0000, 0x0020, 0x0000]
    lines = lane_deck.word_sources(deck_with(words))
    rises, falls = pwl_edges(next(line for line in lines if line.startswith("vword5 ")))
    assert rises == pytest.approx([FIRST_CAPTURE + WORD_PERIOD - WORD_PERIOD / 2])
    assert falls == pytest.approx([FIRST_CAPTURE + 2 * WORD_PERIOD - WORD_PERIOD / 2])
    quiet, _ = pwl_edges(next(line for line in lines if line.startswith("vword4 ")))
    assert quiet == []


def test_clock_edges_sit_at_their_phases():
    lines = lane_deck.clock_sources(deck_with([0]))
    for name, period, phase in (("vck250", 4e-9, 0.0), ("vck500", 2e-9, 1.26e-9), ("vck1gp", 1e-9, 2.19e-9),
                                ("vck2gp", 0.5e-9, 2.185e-9)):
        line = next(line for line in lines if line.startswith(name + " "))
        low, high, delay, rise, fall, width, every = (float(value) for value in
                                                      re.search(r"pulse\((.*)\)", line)[1].split())
        assert every == pytest.approx(period)
        crossing = delay + rise / 2
        assert (crossing - FIRST_CAPTURE - phase) / period == pytest.approx(round((crossing - FIRST_CAPTURE - phase) / period), abs=1e-6)
        assert high > low


def test_clock_complement_crosses_half_a_period_later():
    lines = lane_deck.clock_sources(deck_with([0]))
    true = next(line for line in lines if line.startswith("vck2gp "))
    complement = next(line for line in lines if line.startswith("vck2gn "))
    delay = lambda line: float(re.search(r"pulse\((.*)\)", line)[1].split()[2])
    assert (delay(complement) - delay(true)) % 0.5e-9 == pytest.approx(0.25e-9)


# ------------------------------------------------------------------------------
# Far-end sampling clock
# ------------------------------------------------------------------------------

def uneven_axis(start, stop, seed=7):
    steps = np.random.default_rng(seed).uniform(0.2e-12, MAX_STEP, int((stop - start) / 0.2e-12))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_deck_has_no_sampling_source(tmp_path):
    text = lane_deck.text(deck_with([0], folder=tmp_path))
    assert "sample" not in text



def test_sampling_clock_crosses_at_the_plan():
    plan = deck_with([0]).clocks
    time = uneven_axis(3e-9, 12e-9)
    clock = plan.sampling_clock(time)
    rises = crossing_times(time, clock, 0.5, "rising")
    falls = crossing_times(time, clock, 0.5, "falling")

    # low until 4.125 ns, then a rising crossing every UI
    expected = 4.125e-9 + np.arange(rises.size) * UI
    assert rises.size == 32
    assert rises == pytest.approx(expected, abs=1e-18)
    assert falls == pytest.approx(expected[:-1] + UI / 2, abs=1e-18)
    assert np.all(clock[time < 4.11e-9] == 0)


def test_sampling_clock_is_high_after_its_rising_edge():
    plan = deck_with([0]).clocks
    edges = FIRST_CAPTURE + plan.sample + np.arange(4) * UI
    time = uneven_axis(3e-9, 6e-9)
    clock = plan.sampling_clock(time)
    assert np.interp(edges + UI / 4, time, clock) == pytest.approx(np.ones(4))
    assert np.interp(edges - UI / 4, time, clock) == pytest.approx(np.zeros(4))


@pytest.mark.parametrize("sample, centre_ui", [(0.125e-9, 0.0), (0.21e-9, -0.34)])
def test_sampling_clock_sets_the_eye_centre(sample, centre_ui):
    # moved by FIRST_CAPTURE, bit n of the pattern is centred on 5.125 ns + n UI
    time, volts, coded, data = test_eye.ideal_pattern(0.20, 0.30)
    time = time + FIRST_CAPTURE
    plan = ClockPlan(ck500=1.26e-9, ck1g=2.19e-9, ck2g=2.185e-9, sample=sample)
    result = test_eye.measure(time, volts, coded, data, (time, plan.sampling_clock(time)),
                              t_ref=test_eye.T_REF + FIRST_CAPTURE)
    assert result.centre_upper_ui == pytest.approx(centre_ui, abs=1e-4)
    assert result.centre_lower_ui == pytest.approx(centre_ui, abs=1e-4)
    assert result.eye_upper_ui == pytest.approx(test_eye.HAND_WIDTH_UI, abs=1e-4)
    assert result.bit_errors == 0


def test_sampling_clock_fails_on_a_coarse_axis():
    plan = deck_with([0]).clocks
    assert MAX_STEP < CLOCK_EDGE / 2
    with pytest.raises(ValueError, match="half ramp"):
        plan.sampling_clock(np.arange(3e-9, 6e-9, 20e-12))


@pytest.mark.parametrize("time", [np.array([]), np.array([4e-9]), np.array([4e-9, 3e-9, 5e-9]),
                                  np.zeros((2, 3))])
def test_sampling_clock_fails_on_a_bad_axis(time):
    with pytest.raises(ValueError, match="time axis"):
        deck_with([0]).clocks.sampling_clock(time)


# ------------------------------------------------------------------------------
# Driver supply straps
# ------------------------------------------------------------------------------

def test_driver_supplies_pass_through_the_straps(tmp_path):
    text = lane_deck.text(deck_with([0], folder=tmp_path))
    copy = tmp_path / "tx_slice_strapped.spice"
    assert f'.include "{copy}"' in text
    assert "circuits/levels/tx_slice.spice" not in text

    strapped = copy.read_text()
    instance = strapped.split("\nxdriver ")[1].split("tx_driver")[0].split()
    assert instance[-2:] == ["vdd_driver", "vss_driver"]
    assert f"rstrap_vdd vdd vdd_driver {DRIVER_SUPPLY_OHM}" in strapped.splitlines()
    assert f"rstrap_vss vss_driver vss {DRIVER_SUPPLY_OHM}" in strapped.splitlines()
    assert DRIVER_SUPPLY_OHM == pytest.approx(0.3)

    # every other cell of the slice stays on the slice's own rails
    original = (lane_deck.ROOT / "circuits" / "levels" / "tx_slice.spice").read_text()
    assert strapped.count(" vdd vss ") == original.count(" vdd vss ") - 1


@pytest.mark.parametrize("count", [0, 2])
def test_strapped_slice_needs_exactly_one_driver(count):
    line = "+ term1 term0 vbn_drv corep coren vdd vss tx_driver\n"
    text = ".subckt tx_slice a vdd vss\nxdriver a\n" + line * count + ".ends tx_slice\n"
    with pytest.raises(ValueError, match="tx_driver instances"):
        lane_deck.strapped_slice(text)
