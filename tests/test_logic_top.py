# ------------------------------------------------------------------------------
# test_logic_top.py    Sequencer, logic top reset and synthesis
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from benches.shared import LOGIC_SOURCES
from stimulus import words
from tests.rtl_checks import (bench_figures, cell_counts, check_mutation, copy_rtl, flop_count,
                              synthesise)

RTL = words.RTL_DIR

# the Makefile's LOGIC list; the reset run adds lane_source as its reference
DESIGN_SOURCES = tuple(name for name in LOGIC_SOURCES if name != "lane_source.sv")

SEQUENCER_FLOPS      = 3 + 5
MIN_SEQUENCER_CHECKS = 200

# Both loops' busy flags and the top bits of their trip codes have no load in
# the top, and the mean drops bit 0 of each low-half sum, so synthesis removes
# them. Bit 0 of the code below equals bit 0 of the code above, and four bits
# of the prepared outcomes equal other registers (the top bit of the upper
# trip code is that outcome's range-end flag), and these are merged. The
# termination loop's copy of the low TIMEOUT bits equals the corrector's low
# four, and is merged too.
UNLOADED_FLOPS       = 2 + 4 + 2 + 2 + 4 + 4

SEQUENCER_COUNTS     = ("checks", "failures")
RESET_COUNTS         = ("reset_unknown_outputs", "reset_value_mismatches",
                        "reset_register_bits")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def design_files(rtl_dir):
    files = [Path(rtl_dir) / name for name in DESIGN_SOURCES]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise AssertionError(f"missing sources: {', '.join(missing)}")
    return files


def run_sequencer(rtl_dir, work):
    sources = [Path(rtl_dir) / "sequencer.sv", Path(rtl_dir) / "bench" / "sequencer_tb.sv"]
    lines = words.run_icarus("sequencer_tb", sources, work)
    return bench_figures(lines, "sequencer_tb", SEQUENCER_COUNTS)


def run_reset(rtl_dir, work):
    sources = design_files(rtl_dir) + [Path(rtl_dir) / "lane_source.sv",
                                       Path(rtl_dir) / "bench" / "logic_reset_tb.sv"]
    lines = words.run_icarus("logic_reset_tb", sources, work)
    return bench_figures(lines, "logic_reset_tb", RESET_COUNTS)


def synthesise_logic(rtl_dir, work, top, fsm=True):
    return synthesise(design_files(rtl_dir), work, top, fsm=fsm, slang_clean=False)


def check_register_bits(rtl_dir, work):
    """Every register bit that the reset testbench watches survives in the top."""
    # One-hot recoding of the state machines changes the flip-flop count, so
    # this run keeps their own encoding.
    _, cells = synthesise_logic(rtl_dir, Path(work) / "nofsm", "cotbin_logic", fsm=False)
    counts = run_reset(rtl_dir, Path(work) / "reset")
    assert flop_count(cells) == counts["reset_register_bits"] - UNLOADED_FLOPS


# ------------------------------------------------------------------------------
# Tests on the tree
# ------------------------------------------------------------------------------

def test_sequencer_transitions(tmp_path):
    counts = run_sequencer(RTL, tmp_path)
    assert counts["failures"] == 0
    assert counts["checks"] >= MIN_SEQUENCER_CHECKS


def test_sequencer_synthesis(tmp_path):
    _, cells = synthesise_logic(RTL, tmp_path, "sequencer")
    assert flop_count(cells) == SEQUENCER_FLOPS


def test_logic_reset(tmp_path):
    counts = run_reset(RTL, tmp_path)
    assert counts["reset_unknown_outputs"] == 0
    assert counts["reset_value_mismatches"] == 0


def test_logic_synthesis(tmp_path, capsys):
    total, cells = synthesise_logic(RTL, tmp_path / "top", "cotbin_logic")
    flops = flop_count(cells)
    with capsys.disabled():
        print(f"\ncotbin_logic cells = {total}")
        print(f"cotbin_logic flip_flops = {flops}")

    check_register_bits(RTL, tmp_path)


# ------------------------------------------------------------------------------
# Parsers on garbled input
# ------------------------------------------------------------------------------

GOOD_SEQUENCER = ["checks = 228", "failures = 0", "sequencer_tb: PASS"]


def test_bench_figures_reads_good_lines():
    assert bench_figures(GOOD_SEQUENCER, "sequencer_tb", SEQUENCER_COUNTS) == \
        {"checks": 228, "failures": 0}


@pytest.mark.parametrize("lines", [
    [],
    GOOD_SEQUENCER[:-1],
    GOOD_SEQUENCER[1:],
    ["checks = 228", "failures = 0", "extra line", "sequencer_tb: PASS"],
    ["checks = 2x8", "failures = 0", "sequencer_tb: PASS"],
    ["checks = 228", "checks = 228", "failures = 0", "sequencer_tb: PASS"],
    ["checks = 228", "failures = 0", "sequencer_tb: FAIL"],
])
def test_bench_figures_rejects_garbled(lines):
    with pytest.raises(AssertionError):
        bench_figures(lines, "sequencer_tb", SEQUENCER_COUNTS)


LOOP_LINES = ["checks = 12", "term_worst_error_codes = -0.7500", "cal_search_tb: PASS"]
LOOP_NAMES = ("checks", "term_worst_error_codes")


def test_bench_figures_value_forms():
    figures = bench_figures(LOOP_LINES, "cal_search_tb", LOOP_NAMES, values="decimal")
    assert figures == {"checks": 12, "term_worst_error_codes": -0.75}

    for values in ("count", "integer"):
        with pytest.raises(AssertionError, match="unparsed line"):
            bench_figures(LOOP_LINES, "cal_search_tb", LOOP_NAMES, values=values)
    negative = ["checks = -12", "cal_search_tb: PASS"]
    assert bench_figures(negative, "cal_search_tb", ("checks",), values="integer") == \
        {"checks": -12}
    with pytest.raises(AssertionError, match="unparsed line"):
        bench_figures(negative, "cal_search_tb", ("checks",))


def test_bench_figures_unlisted_names():
    assert bench_figures(GOOD_SEQUENCER, "sequencer_tb", ("failures",), extra=True) == \
        {"checks": 228, "failures": 0}
    with pytest.raises(AssertionError, match="figures"):
        bench_figures(GOOD_SEQUENCER, "sequencer_tb", ("failures",))
    with pytest.raises(AssertionError, match="figures"):
        bench_figures(GOOD_SEQUENCER, "sequencer_tb", ("failures", "cycles"), extra=True)


STAT = """
      311 cells
        7   $_ANDNOT_
      200   $_SDFFE_PP0P_
      104   $_XOR_
"""


def test_cell_counts_known_answer():
    total, cells = cell_counts(STAT)
    assert total == 311
    assert flop_count(cells) == 200


@pytest.mark.parametrize("text", ["", STAT.replace("311 cells", "310 cells"),
                                  STAT.replace("      311 cells\n", "")])
def test_cell_counts_rejects_garbled(text):
    with pytest.raises(AssertionError):
        cell_counts(text)


def test_cell_counts_without_total():
    total, cells = cell_counts(STAT.replace("      311 cells\n", ""), total_required=False)
    assert total is None
    assert flop_count(cells) == 200
    with pytest.raises(AssertionError):
        cell_counts("", total_required=False)


def test_missing_source_fails(tmp_path):
    copy = copy_rtl(tmp_path)
    (copy / "sequencer.sv").unlink()
    with pytest.raises(AssertionError, match="missing sources"):
        run_reset(copy, tmp_path / "run")


# ------------------------------------------------------------------------------
# Mutations each check must catch
# ------------------------------------------------------------------------------

MUTATIONS = {
    "start_ignored_in_data": (
        "sequencer.sv",
        "        else if (start)\n",
        "        else if (start && state != DATA)\n",
        "sequencer"),
    "enable_low_ignored_in_tap_load": (
        "sequencer.sv",
        "        if (!enable)\n            next = IDLE;",
        "        if (!enable && state != TAP_LOAD)\n            next = IDLE;",
        "sequencer"),
    "load_taps_two_cycles": (
        "sequencer.sv",
        "            load_taps   <= next == TAP_LOAD;",
        "            load_taps   <= next == TAP_LOAD || state == TAP_LOAD;",
        "sequencer"),
    "duty_run_missing": (
        "sequencer.sv",
        "            duty_run    <= next == DUTY_CAL && state == TERM_CAL;",
        "            duty_run    <= 1'b0;",
        "sequencer"),
    "override_abort_missing": (
        "sequencer.sv",
        "    assign overridden  = enable && !start && override && calibrating;",
        "    assign overridden  = 1'b0;",
        "sequencer"),
    "override_abort_in_data": (
        "sequencer.sv",
        "    assign calibrating = state == TERM_CAL || state == DUTY_CAL;",
        "    assign calibrating = state == TERM_CAL || state == DUTY_CAL || state == DATA;",
        "sequencer"),
    "override_fails_a_restart": (
        "sequencer.sv",
        "    assign overridden  = enable && !start && override && calibrating;",
        "    assign overridden  = enable && override && calibrating;",
        "sequencer"),
    "track_in_tap_load": (
        "sequencer.sv",
        "    assign track = state == DATA;",
        "    assign track = state == DATA || state == TAP_LOAD;",
        "sequencer"),
    "tap_reset_missing": (
        "cotbin_logic.sv",
        "            tap_main <= 5'd0;\n",
        "",
        "reset"),
    "pending_error_reset_missing": (
        "cotbin_logic.sv",
        "        if (reset)\n            flip_pending <= 1'b0;\n        else if",
        "        if",
        "reset"),
    "pre_tap_reset_value": (
        "cotbin_logic.sv",
        "            tap_pre  <= 5'd31;",
        "            tap_pre  <= 5'd30;",
        "reset"),
    "legs_off_by_one": (
        "cotbin_logic.sv",
        "            term_legs[leg] = leg < term_code;",
        "            term_legs[leg] = leg <= term_code;",
        "reset"),
    "strobe_phase": (
        "cotbin_logic.sv",
        "            word_strobe <= 1'b1;",
        "            word_strobe <= 1'b0;",
        "reset"),
    "search_steps_reset_missing": (
        "cal_search.sv",
        "            steps         <= '0;\n",
        "",
        "reset"),
    "legs_latch": (
        "cotbin_logic.sv",
        "            term_legs[leg] = leg < term_code;",
        "            if (!override) term_legs[leg] = leg < term_code;",
        "synthesis"),
    "checker_unconnected": (
        "cotbin_logic.sv",
        "        .prbs_errors  (error_count)",
        "        .prbs_errors  (16'd0)",
        "synthesis"),
}


def check_sequencer(rtl_dir, work):
    counts = run_sequencer(rtl_dir, work)
    assert counts["failures"] == 0


def check_reset(rtl_dir, work):
    counts = run_reset(rtl_dir, work)
    assert counts["reset_unknown_outputs"] == 0
    assert counts["reset_value_mismatches"] == 0


def check_synthesis(rtl_dir, work):
    synthesise_logic(rtl_dir, Path(work) / "top", "cotbin_logic")
    check_register_bits(rtl_dir, work)


CHECKS = {
    "sequencer": check_sequencer,
    "reset":     check_reset,
    "synthesis": check_synthesis,
}


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_mutation_is_caught(tmp_path, name):
    file_name, old, new, check = MUTATIONS[name]
    check_mutation(tmp_path, file_name, old, new, "cotbin_logic", design_files, CHECKS[check])
