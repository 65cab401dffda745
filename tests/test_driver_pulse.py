# ------------------------------------------------------------------------------
# test_driver_pulse.py    Pulse responses of the output stage at tt
# ------------------------------------------------------------------------------

import types

import numpy as np
import pytest

from benches import driver, driver_pulse, kit
from benches.shared import DRIVER_SUPPLY_OHM

CELLS = ("bias_gen", "predriver", "tx_driver", "tx_pad")
TERM_50_OHM_TT = 15


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("driver_pulse")
    kit.write_header(folder / "header.spice", "tt")
    kit.write_netlist(folder / "cells.spice", CELLS)
    return folder


@pytest.fixture(scope="module")
def full_main(inputs):
    return driver_pulse.simulate(inputs / "header.spice", inputs / "cells.spice", inputs / "run31",
                                 pre=31, main=31, post=29, term=TERM_50_OHM_TT, vdd=1.8)


@pytest.fixture(scope="module")
def half_main(inputs):
    return driver_pulse.simulate(inputs / "header.spice", inputs / "cells.spice", inputs / "run16",
                                 pre=31, main=16, post=29, term=TERM_50_OHM_TT, vdd=1.8)


def peak(wave):
    return wave[np.argmax(np.abs(wave))]


def crossing_time(time, wave, fraction):
    level = fraction * peak(wave)
    beyond = wave >= level if level > 0 else wave <= level
    return time[np.argmax(beyond)]


# ------------------------------------------------------------------------------
# Signs, scaling and timing
# ------------------------------------------------------------------------------

def test_tap_signs(full_main):
    assert peak(full_main.pulse_v["pre"]) > 0.5
    assert peak(full_main.pulse_v["main"]) > 0.25
    assert peak(full_main.pulse_v["post"]) < -0.3


def test_main_peak_scales_with_code(full_main, half_main):
    ratio = peak(full_main.pulse_v["main"]) / peak(half_main.pulse_v["main"])
    assert ratio == pytest.approx(31 / 16, rel=0.10)


def test_static_levels_and_step(full_main):
    assert full_main.static_low_v < -0.2
    assert full_main.static_high_v == pytest.approx(-full_main.static_low_v, rel=0.05)
    assert 10e-12 < full_main.edge_s < 120e-12
    assert full_main.main_step_v == pytest.approx(peak(full_main.pulse_v["main"]), rel=0.05)


def test_pulses_keep_launch_order(full_main):
    time = full_main.time_s
    delays = {tap: crossing_time(time, full_main.pulse_v[tap], 0.5) for tap in driver_pulse.TAPS}
    assert max(delays.values()) - min(delays.values()) < 20e-12

    # one set bit: pre, main and post launched a UI apart, in that order
    lone = full_main.lone_bit_v
    lone_time = full_main.lone_time_s
    ui = driver_pulse.UI_S
    centre = delays["main"] + ui / 2
    samples = [np.interp(centre + k * ui, lone_time, lone) for k in range(3)]
    peaks = {tap: peak(full_main.pulse_v[tap]) for tap in driver_pulse.TAPS}
    assert samples[0] == pytest.approx(peaks["pre"], rel=0.10)
    assert samples[1] == pytest.approx(peaks["main"], rel=0.10)
    assert samples[2] == pytest.approx(peaks["post"], rel=0.10)

    # the lone bit is the sum of the three pulses at their launch offsets
    largest = max(abs(value) for value in peaks.values())
    total = np.zeros_like(lone)
    steps = int(round(ui / driver_pulse.SAMPLE_S))
    for k, tap in enumerate(driver_pulse.TAPS):
        pulse = full_main.pulse_v[tap]
        shifted = np.concatenate((np.zeros(k * steps), pulse))[:lone.size]
        total[:shifted.size] += shifted
    assert np.max(np.abs(lone - total)) < 0.03 * largest


def test_supply_currents(full_main):
    assert 25e-3 < full_main.driver_current_a < 31e-3
    assert 13e-3 < full_main.predriver_current_a < 26e-3


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_missing_header_fails(inputs, tmp_path):
    with pytest.raises(driver_pulse.DriverPulseError):
        driver_pulse.simulate(tmp_path / "nothing.spice", inputs / "cells.spice", tmp_path / "run",
                              pre=0, main=31, post=0, term=16, vdd=1.8)


def test_code_out_of_range_fails(inputs, tmp_path):
    with pytest.raises(ValueError):
        driver_pulse.simulate(inputs / "header.spice", inputs / "cells.spice", tmp_path / "run",
                              pre=32, main=31, post=0, term=16, vdd=1.8)


def test_netlist_without_driver_fails(inputs, tmp_path):
    kit.write_netlist(tmp_path / "partial.spice", ("bias_gen", "predriver", "tx_pad"))
    with pytest.raises(driver_pulse.DriverPulseError):
        driver_pulse.simulate(inputs / "header.spice", tmp_path / "partial.spice", tmp_path / "run",
                              pre=0, main=31, post=0, term=16, vdd=1.8)


def test_output_impedance_follows_the_termination(full_main):
    """At the 50 ohm code each side is about 50 ohm, so the pair reads about 100 ohm, not 50 or 200."""
    assert 85 < full_main.output_ohm < 115
    assert 50e-15 < full_main.output_f < 1e-12


# ------------------------------------------------------------------------------
# Supply straps
# ------------------------------------------------------------------------------

def strapped(text):
    """Strap resistors of the deck and the supply pins of its tx_driver instance."""
    lines = text.splitlines()
    straps = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("rstrap_")}
    instance = next(line for line in lines if line.endswith(" tx_driver")).split()
    return straps, instance[-3:-1]


def test_both_driver_decks_put_the_straps_in_the_supplies(tmp_path):
    codes = types.SimpleNamespace(pre=31, main=24, post=10, term=15)
    corner = {"vdd": 1.8, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    pulse_deck, _, _ = driver_pulse._deck("header.spice", "cells.spice", (), vars(codes), 1.8, "wave.txt")
    for text in (pulse_deck, driver.deck(corner, codes, True), driver.deck(corner, codes, False)):
        straps, pins = strapped(text)
        assert pins == ["vdd_strap", "vss_strap"]
        assert sorted(straps) == ["rstrap_vdd", "rstrap_vss"]
        assert straps["rstrap_vdd"] == ["vdd_drv", "vdd_strap", str(DRIVER_SUPPLY_OHM)]
        assert straps["rstrap_vss"] == ["vss_strap", "0", str(DRIVER_SUPPLY_OHM)]
