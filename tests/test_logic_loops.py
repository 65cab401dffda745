# ------------------------------------------------------------------------------
# test_logic_loops.py    Calibration loops in Icarus and Yosys
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from benches import shared
from stimulus import words
from tests.rtl_checks import bench_figures, check_mutation, copy_rtl, edit, flop_count, synthesise

RTL     = words.RTL_DIR
SOURCES = ("cal_search.sv", "term_cal.sv", "dcc_loop.sv")
BENCH   = "cal_search_tb"

FIGURES = ("checks", "failures", "calibrations", "term_steps", "duty_steps", "term_cycles",
           "duty_cycles", "term_worst_error_codes", "duty_worst_error_codes")

# flip-flops expected after synthesis
FLOPS = {
    "term_cal": 145,
    "dcc_loop": 193,
}

# steps of a normal calibration: two searches of both range ends and N bits
TERM_STEPS  = 2 * (5 + 2)
DUTY_STEPS  = 2 * (8 + 2)
TERM_SETTLE = shared.loop_wait("term_cal.sv").settle_cycles
DUTY_SETTLE = shared.loop_wait("dcc_loop.sv").settle_cycles


# ------------------------------------------------------------------------------
# Checks, shared with the mutation tests
# ------------------------------------------------------------------------------

def loop_sources(rtl_dir):
    return [Path(rtl_dir) / name for name in SOURCES]


def run_bench(rtl_dir, work):
    sources = loop_sources(rtl_dir) + [Path(rtl_dir) / "bench" / f"{BENCH}.sv"]
    lines = words.run_icarus(BENCH, sources, work)
    return bench_figures(lines, BENCH, FIGURES, values="decimal", extra=True)


def check_bench(rtl_dir, work):
    figures = run_bench(rtl_dir, work)
    assert figures["failures"] == 0
    assert figures["checks"] > 5000
    assert figures["calibrations"] > 500

    # one decision a settle time, and four cycles for the result
    assert figures["term_steps"] == TERM_STEPS
    assert figures["duty_steps"] == DUTY_STEPS
    assert figures["term_cycles"] == TERM_STEPS * TERM_SETTLE + 4
    assert figures["duty_cycles"] == DUTY_STEPS * DUTY_SETTLE + 4

    # The mean of two trip codes, rounded down, lies within a code of the zero
    # crossing, and the offset sweeps come close to that bound.
    for name in ("term_worst_error_codes", "duty_worst_error_codes"):
        assert 0.5 < figures[name] <= 1.0 + 1e-6
    return figures


def check_synthesis(rtl_dir, work, top):
    _, cells = synthesise(loop_sources(rtl_dir), work, top, total_required=False)
    assert flop_count(cells) == FLOPS[top]


def check_every_top(rtl_dir, work):
    for top in sorted(FLOPS):
        check_synthesis(rtl_dir, work, top)


# ------------------------------------------------------------------------------
# Tests on the tree
# ------------------------------------------------------------------------------

def test_loops_bench(tmp_path):
    figures = check_bench(RTL, tmp_path)
    print("".join(f"{name} = {value:g}\n" for name, value in figures.items()))


@pytest.mark.parametrize("top", sorted(FLOPS))
def test_synthesis(tmp_path, top):
    check_synthesis(RTL, tmp_path, top)


def test_bench_fails_on_unparsed_line(tmp_path):
    copy = copy_rtl(tmp_path)
    old = f'        $display("{BENCH}: PASS");'
    edit(copy / "bench" / f"{BENCH}.sv", old, '        $display("extra line");\n' + old)
    with pytest.raises(AssertionError, match="unparsed line"):
        run_bench(copy, tmp_path / "run")


def test_bench_fails_without_source(tmp_path):
    copy = copy_rtl(tmp_path)
    (copy / "dcc_loop.sv").unlink()
    with pytest.raises(words.WordsError):
        run_bench(copy, tmp_path / "run")


# ------------------------------------------------------------------------------
# Mutations each check must catch
# ------------------------------------------------------------------------------

MUTATIONS = {
    "swapped_not_inverted": (
        "cal_search.sv",
        "decided <= decision ^ swap;",
        "decided <= decision;",
        "bench"),
    "sampled_a_cycle_early": (
        "cal_search.sv",
        "BEFORE_SAMPLE = SETTLE_WIDTH'(SETTLE_CYCLES - 2);",
        "BEFORE_SAMPLE = SETTLE_WIDTH'(SETTLE_CYCLES - 3);",
        "bench"),
    "step_limit_one_late": (
        "cal_search.sv",
        "steps[1:0] >= limit_low[1:0];",
        "steps[1:0] > limit_low[1:0];",
        "bench"),
    "mean_rounded_up": (
        "cal_search.sv",
        "{1'b0, trip_straight[LOW_BITS-1:0]} + {1'b0, trip_swapped[LOW_BITS-1:0]};",
        "{1'b0, trip_straight[LOW_BITS-1:0]} + {1'b0, trip_swapped[LOW_BITS-1:0]} + 1'b1;",
        "bench"),
    "top_wrap_unflagged": (
        "cal_search.sv",
        "at_end    = high ? top_if_high : top_if_low;",
        "at_end    = 1'b0;",
        "bench"),
    "no_separation_limit": (
        "cal_search.sv",
        "assign too_far = $signed(difference)",
        "assign too_far = 1'b0 && $signed(difference)",
        "bench"),
    "range_end_ignored": (
        "cal_search.sv",
        "reject <= range_end || too_far;",
        "reject <= too_far;",
        "bench"),
    "duty_settle_short": (
        "dcc_loop.sv",
        "parameter int SETTLE_CYCLES = 41",
        "parameter int SETTLE_CYCLES = 39",
        "bench"),
    "tracking_twice_as_fast": (
        "cal_search.sv",
        "tick   <= !tick && period == PERIOD_WIDTH'(TRACK_CYCLES - 2);",
        "tick   <= !tick && period == PERIOD_WIDTH'(TRACK_CYCLES / 2 - 2);",
        "bench"),
    "tracking_swap_not_inverted": (
        "cal_search.sv",
        "if (straight_high && decided)",
        "if (straight_high && !decided)",
        "bench"),
    "tracking_wraps_at_top": (
        "cal_search.sv",
        "verdict == UP && last_verdict == UP && !top_if_high",
        "verdict == UP && last_verdict == UP",
        "bench"),
    "tracking_after_failure": (
        "cal_search.sv",
        "track_allowed <= track && !failed && state == IDLE",
        "track_allowed <= track && state == IDLE",
        "bench"),
    "tracking_on_one_period": (
        "cal_search.sv",
        "verdict == UP && last_verdict == UP && !top_if_high",
        "verdict == UP && !top_if_high",
        "bench"),
    "tracking_without_rest": (
        "cal_search.sv",
        "!code_down[N] && rest_over",
        "!code_down[N]",
        "bench"),
    "abort_ignored": (
        "cal_search.sv",
        "end else if (abort && state != IDLE) begin",
        "end else if (1'b0) begin",
        "bench"),
    "failing_abort_unflagged": (
        "cal_search.sv",
        "                failed       <= abort_fails;",
        "                failed       <= 1'b0;",
        "bench"),
    "failing_abort_without_finish": (
        "cal_search.sv",
        "                finished     <= abort_fails;",
        "                finished     <= 1'b0;",
        "bench"),
    "latch": (
        "cal_search.sv",
        "        next_probe = probe >> 1;\n",
        "",
        "synthesis"),
}


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_mutation_is_caught(tmp_path, name):
    file_name, old, new, check = MUTATIONS[name]
    top = "dcc_loop" if file_name == "dcc_loop.sv" else "term_cal"
    checks = {"bench": check_bench, "synthesis": check_every_top}
    check_mutation(tmp_path, file_name, old, new, top, loop_sources, checks[check])
