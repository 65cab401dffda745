# ------------------------------------------------------------------------------
# test_comparator_bench.py    Known answers for the comparator bench
# ------------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

TESTS   = Path(__file__).resolve().parent
DECK    = TESTS.parent / "benches" / "blocks" / "comparator.sp"
IDEAL   = TESTS / "cases" / "comparator_ideal.spice"
FIGURES = ("decision_errors", "decisions", "settle_ns", "offset_mv", "offset_swapped_mv",
           "swap_residual_mv", "offset_range_misses", "kick_shift_high_mv", "kick_shift_low_mv",
           "kick_reads", "kick_wrong_decisions")
PERIOD  = 4.0              # ns, the settling figure of a wrong or missing decision

# A kick current I into the higher pin for the 2 ns of ck high in each 4 ns
# period, through 10 kohm and 0.5 pF on each pin, settles to 2 I R a / (1 + a)
# at the pins before the rising edge, with a = exp(-2 ns / 5 ns).
SETTLED = 2 * 10e3 * 1e-3 * math.exp(-0.4) / (1 + math.exp(-0.4))      # mV per uA


def run_bench(folder, deck_edits=(), **settings):
    """The bench deck at 1.8 V on the behavioural comparator with these settings."""
    cell = IDEAL.read_text().splitlines()
    for index, line in enumerate(cell):
        if line.startswith(".subckt"):
            for name, value in settings.items():
                line, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", line)
                assert count == 1, name
            cell[index] = line
    text = DECK.read_text()
    for old, new in deck_edits:
        assert old in text, old
        text = text.replace(old, new)
    title, rest = text.split("\n", 1)
    netlist = folder / "bench.sp"
    netlist.write_text("\n".join([title, ".param vdd=1.8", *cell, rest]))

    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    run = subprocess.run([ngspice, "-b", netlist.name], cwd=folder, capture_output=True, text=True)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    figures = {name: float(printed[name]) for name in FIGURES if name in printed}
    return run, figures


def passed(run, figures):
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert "Error" not in run.stdout + run.stderr
    assert set(figures) == set(FIGURES)
    assert figures["decisions"] == 60
    assert figures["offset_range_misses"] == 0
    assert figures["kick_reads"] == 4
    assert figures["kick_wrong_decisions"] == 0


# ------------------------------------------------------------------------------
# Known offsets and delays
# ------------------------------------------------------------------------------

def test_slow_rise_sets_the_settling_time(tmp_path):
    run, figures = run_bench(tmp_path, offset="0.6m", rise="1.3n", fall="0.7n")
    passed(run, figures)
    assert figures["decision_errors"] == 0
    assert figures["settle_ns"] == pytest.approx(1.3, abs=0.04)
    assert figures["offset_mv"] == pytest.approx(0.6, abs=0.1)
    assert figures["offset_swapped_mv"] == pytest.approx(-0.6, abs=0.1)
    assert figures["swap_residual_mv"] == pytest.approx(0.0, abs=0.06)


def test_slow_fall_sets_the_settling_time(tmp_path):
    run, figures = run_bench(tmp_path, offset="-0.6m", rise="0.7n", fall="1.3n")
    passed(run, figures)
    assert figures["decision_errors"] == 0
    assert figures["settle_ns"] == pytest.approx(1.3, abs=0.04)
    assert figures["offset_mv"] == pytest.approx(-0.6, abs=0.1)
    assert figures["offset_swapped_mv"] == pytest.approx(0.6, abs=0.1)


def test_offset_above_one_millivolt_misses_the_small_inputs(tmp_path):
    # q stays low on +-1 mV in both swap states: 3 wrong of 5 straight, 2 of 5
    # swapped, at three common modes
    run, figures = run_bench(tmp_path, offset="3m")
    passed(run, figures)
    assert figures["decision_errors"] == 15
    assert figures["settle_ns"] == PERIOD
    assert figures["offset_mv"] == pytest.approx(3.0, abs=0.1)
    assert figures["offset_swapped_mv"] == pytest.approx(-3.0, abs=0.1)


def test_comparator_without_kick_leaves_no_shift(tmp_path):
    run, figures = run_bench(tmp_path, offset="0.6m")
    passed(run, figures)
    assert figures["kick_shift_high_mv"] == pytest.approx(0.0, abs=0.002)
    assert figures["kick_shift_low_mv"] == pytest.approx(0.0, abs=0.002)


def test_larger_kick_of_the_swapped_state_is_reported(tmp_path):
    run, figures = run_bench(tmp_path, kick="25n", kick_swapped="50n")
    passed(run, figures)
    assert figures["kick_shift_high_mv"] == pytest.approx(0.05 * SETTLED, rel=0.03)
    assert figures["kick_shift_low_mv"] == pytest.approx(-0.05 * SETTLED, rel=0.03)


def test_larger_kick_of_the_straight_state_is_reported_with_its_sign(tmp_path):
    run, figures = run_bench(tmp_path, kick="-50n", kick_swapped="25n")
    passed(run, figures)
    assert figures["kick_shift_high_mv"] == pytest.approx(-0.05 * SETTLED, rel=0.03)
    assert figures["kick_shift_low_mv"] == pytest.approx(0.05 * SETTLED, rel=0.03)


def test_pin_read_that_finds_no_value_fails_the_run(tmp_path):
    # a read after the end of the transient leaves the meas unset
    run, figures = run_bench(tmp_path, deck_edits=[("find pins at=$tread_at", "find pins at=1")])
    assert run.returncode != 0
    assert figures["kick_reads"] == 0


def test_large_negative_offset_misses_every_negative_input(tmp_path):
    run, figures = run_bench(tmp_path, offset="-12.5m")
    passed(run, figures)
    assert figures["decision_errors"] == 30
    assert figures["settle_ns"] == PERIOD
    assert figures["offset_mv"] == pytest.approx(-12.5, abs=0.1)
    assert figures["offset_swapped_mv"] == pytest.approx(12.5, abs=0.1)
    assert figures["swap_residual_mv"] == pytest.approx(0.0, abs=0.06)


# ------------------------------------------------------------------------------
# Broken comparators
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("settings, errors", [
    (dict(invert=1), 60),
    (dict(crossed=0), 30),
    (dict(stuck=1), 30),
    (dict(rise="4.5n", fall="4.5n"), None),
])
def test_broken_comparator_fails_the_run(tmp_path, settings, errors):
    run, figures = run_bench(tmp_path, **settings)
    assert run.returncode != 0
    assert figures["offset_range_misses"] > 0
    assert figures["settle_ns"] == PERIOD
    if errors is None:
        assert figures["decision_errors"] > 0
    else:
        assert figures["decision_errors"] == errors
        assert figures["kick_wrong_decisions"] > 0
