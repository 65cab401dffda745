# ------------------------------------------------------------------------------
# test_logic_registers.py    PRBS checker and register block in Icarus and Yosys
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from stimulus import words
from tests.patterns import prbs7
from tests.rtl_checks import bench_figures, check_mutation, copy_rtl, edit, flop_count, synthesise

RTL = words.RTL_DIR

# design files of each bench
BENCHES = {
    "prbs_check_tb": ("prbs_gen.sv", "prbs_check.sv"),
    "regs_tb":       ("regs.sv",),
}

# Flip-flops expected after synthesis. The checker's pipeline adds the
# mismatch bits, four partial sums, the word sum and two valid flags. The
# register port adds select, write, address, the 16 write-data bits that are
# used, the 16 read-data bits that are not held at 0, the error, and the
# termination and corrector codes as read.
FLOPS = {
    "prbs_check": 7 + 1 + 16 + 32 + 4 * 4 + 6 + 2,
    "regs":       3 + 2 + 15 + 5 + 8 + 16 + 1 + 1 + 3 + 16 + 16 + 1 + 5 + 8,
}

PRBS_CHECKS   = 126
REGS_CHECKS   = 411
CLEAN_BITS    = 3 * 127 * 32
COUNT_LATENCY = 3     # strobes from a word's own to its count
READ_LATENCY  = 2     # cycles from the sampling edge to the read data


# ------------------------------------------------------------------------------
# Reference model
# ------------------------------------------------------------------------------

def self_sync_errors(bits, flips):
    """Errors of a checker cleared at bit 0, with the listed bits flipped."""
    received = list(bits)
    for position in flips:
        received[position] ^= 1
    return sum(received[n] != received[n - 6] ^ received[n - 7] for n in range(7, len(received)))


def test_reference_model():
    clean = [int(bit) for bit in prbs7(8 * 32)]
    assert self_sync_errors(clean, []) == 0
    assert self_sync_errors([1] * 64, []) == 64 - 7
    assert self_sync_errors([0] * 64, []) == 0
    assert self_sync_errors(clean, [100]) == 3
    assert self_sync_errors(clean, [100, 101]) == 4
    assert self_sync_errors(clean, [100, 106]) == 4
    assert self_sync_errors(clean, [2]) == 2


# ------------------------------------------------------------------------------
# Checks, shared with the mutation tests
# ------------------------------------------------------------------------------

def run_bench(rtl_dir, work, top, names):
    sources = [Path(rtl_dir) / name for name in BENCHES[top]]
    sources.append(Path(rtl_dir) / "bench" / f"{top}.sv")
    lines = words.run_icarus(top, sources, work)

    figures = bench_figures(lines, top, names, values="integer")
    assert figures["failures"] == 0
    assert figures["unknown_cycles"] == 0
    return figures


def check_prbs_bench(rtl_dir, work):
    figures = run_bench(rtl_dir, work, "prbs_check_tb", (
        "checks", "failures", "unknown_cycles", "clean_bits", "clean_errors",
        "single_flip_errors_min", "single_flip_errors_max", "boundary_flip_errors",
        "cleared_flip_errors", "strobe_cleared_flip_errors", "saturated_count",
        "count_latency_words", "dropped_flip_errors"))

    clean = [int(bit) for bit in prbs7(6 * 32)]
    single = {self_sync_errors(clean, [64 + position]) for position in range(32)}
    assert single == {3}

    assert figures["checks"] == PRBS_CHECKS
    assert figures["clean_bits"] == CLEAN_BITS
    assert figures["clean_errors"] == 0
    assert figures["single_flip_errors_min"] == 3
    assert figures["single_flip_errors_max"] == 3
    assert figures["boundary_flip_errors"] == self_sync_errors(clean, [63, 64]) == 4
    assert figures["cleared_flip_errors"] == self_sync_errors(clean, [2]) == 2
    assert figures["strobe_cleared_flip_errors"] == 2
    assert figures["saturated_count"] == 0xFFFF
    assert figures["count_latency_words"] == COUNT_LATENCY
    assert figures["dropped_flip_errors"] == 0


def check_regs_bench(rtl_dir, work):
    figures = run_bench(rtl_dir, work, "regs_tb", (
        "checks", "failures", "unknown_cycles", "start_pulse_cycles",
        "insert_error_pulse_cycles", "read_latency_cycles"))
    assert figures["checks"] == REGS_CHECKS
    assert figures["start_pulse_cycles"] == 1
    assert figures["insert_error_pulse_cycles"] == 1
    assert figures["read_latency_cycles"] == READ_LATENCY


def check_synthesis(rtl_dir, work, top):
    _, cells = synthesise([Path(rtl_dir) / f"{top}.sv"], work, top, total_required=False)
    assert flop_count(cells) == FLOPS[top]


CHECKS = {
    "prbs_check": check_prbs_bench,
    "regs":       check_regs_bench,
}


# ------------------------------------------------------------------------------
# Tests on the tree
# ------------------------------------------------------------------------------

def test_prbs_check_bench(tmp_path):
    check_prbs_bench(RTL, tmp_path)


def test_regs_bench(tmp_path):
    check_regs_bench(RTL, tmp_path)


@pytest.mark.parametrize("top", sorted(FLOPS))
def test_synthesis(tmp_path, top):
    check_synthesis(RTL, tmp_path, top)


def test_synthesis_fails_without_yosys(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AssertionError, match="yosys is not installed"):
        check_synthesis(RTL, tmp_path, "regs")


PASS_DISPLAY = '        $display("{}: PASS");'

# bench output edits: an extra line, a garbled figure and a missing figure
OUTPUT_EDITS = {
    "extra_line": (
        PASS_DISPLAY,
        '        $display("extra line");\n' + PASS_DISPLAY,
        "unparsed line"),
    "garbled_figure": (
        '        $display("checks = %0d", checks);',
        '        $display("checks: %0d", checks);',
        "unparsed line"),
    "missing_figure": (
        '        $display("unknown_cycles = %0d", unknown);\n',
        "",
        "figures"),
}


@pytest.mark.parametrize("top", sorted(CHECKS))
@pytest.mark.parametrize("name", sorted(OUTPUT_EDITS))
def test_bench_output_is_parsed(tmp_path, top, name):
    old, new, message = OUTPUT_EDITS[name]
    bench = f"{top}_tb"
    copy = copy_rtl(tmp_path)
    edit(copy / "bench" / f"{bench}.sv", old.format(bench), new.format(bench))
    with pytest.raises(AssertionError, match=message):
        CHECKS[top](copy, tmp_path / "run")


def test_bench_fails_on_compile_error(tmp_path):
    copy = copy_rtl(tmp_path)
    (copy / "regs.sv").write_text("module regs (;\n")
    with pytest.raises(words.WordsError, match="iverilog failed"):
        check_regs_bench(copy, tmp_path / "run")


# ------------------------------------------------------------------------------
# Mutations each check must catch
# ------------------------------------------------------------------------------

MUTATIONS = {
    "check_tap_moved": (
        "prbs_check.sv",
        "mismatch[i] = run[i + 7] ^ run[i + 1] ^ run[i];",
        "mismatch[i] = run[i + 7] ^ run[i + 2] ^ run[i];",
        "prbs_check"),
    "history_dropped": (
        "prbs_check.sv",
        "history        <= data[31:25];",
        "history        <= '0;",
        "prbs_check"),
    "first_bits_checked": (
        "prbs_check.sv",
        "        if (!primed)\n"
        "            mismatch[6:0] = '0;\n",
        "",
        "prbs_check"),
    "clear_keeps_count": (
        "prbs_check.sv",
        "if (reset || clear) begin",
        "if (reset) begin",
        "prbs_check"),
    "count_wraps": (
        "prbs_check.sv",
        "error_count <= total[16] ? 16'hffff : total[15:0];",
        "error_count <= total[15:0];",
        "prbs_check"),
    "word_sum_narrow": (
        "prbs_check.sv",
        "logic [5:0]  word_errors;",
        "logic [4:0]  word_errors;",
        "prbs_check"),
    "enable_ignored": (
        "prbs_check.sv",
        "word_mismatch <= enable ? mismatch : '0;",
        "word_mismatch <= mismatch;",
        "prbs_check"),
    "clear_keeps_pipeline": (
        "prbs_check.sv",
        "            word_valid     <= 1'b0;\n",
        "",
        "prbs_check"),
    "stage_skipped": (
        "prbs_check.sv",
        "            word_valid     <= partial_valid;",
        "            word_valid     <= primed;",
        "prbs_check"),
    "start_held": (
        "regs.sv",
        "            start        <= 1'b0;\n"
        "            insert_error <= 1'b0;\n"
        "\n",
        "            insert_error <= 1'b0;\n"
        "\n",
        "regs"),
    "pulses_read_back": (
        "regs.sv",
        "{1'b0, override, prbs_on, 1'b0, enable}",
        "{insert_error, override, prbs_on, start, enable}",
        "regs"),
    "override_ignored": (
        "regs.sv",
        "override ? term_written : term_found;",
        "term_found;",
        "regs"),
    "dcc_seven_bits": (
        "regs.sv",
        "dcc_written  <= port_write_data[7:0];",
        "dcc_written  <= {1'b0, port_write_data[6:0]};",
        "regs"),
    "taps_swapped": (
        "regs.sv",
        "{tap_post, tap_main, tap_pre};",
        "{tap_pre, tap_main, tap_post};",
        "regs"),
    "status_writable": (
        "regs.sv",
        "(port_write && (port_address == STATUS || port_address == PRBS_ERR))",
        "(port_write && port_address == PRBS_ERR)",
        "regs"),
    "error_reads_data": (
        "regs.sv",
        "read_data <= refused ? '0 : field_data;",
        "read_data <= field_data;",
        "regs"),
    "read_on_raw_select": (
        "regs.sv",
        "            if (port_select)\n",
        "            if (select)\n",
        "regs"),
    "error_held": (
        "regs.sv",
        "access_error <= port_select && refused;",
        "access_error <= refused;",
        "regs"),
    "timeout_reset": (
        "regs.sv",
        "TIMEOUT_RESET = 16'd64;",
        "TIMEOUT_RESET = 16'd63;",
        "regs"),
}


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_mutation_is_caught(tmp_path, name):
    file_name, old, new, top = MUTATIONS[name]
    check_mutation(tmp_path, file_name, old, new, top, lambda copy: [copy / file_name],
                   CHECKS[top])
