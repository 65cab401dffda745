# ------------------------------------------------------------------------------
# test_logic_bench.py    Logic bench run, its parser and a planted fault
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

import pytest

from benches import logic
from model import calibration
from stimulus import words

ROOT = words.ROOT
NAMES = ["tt_m40", "timeout"]


def bench_lines(**changes):
    figures = {"term_code_tt_m40": 12, "dcc_code_tt_m40": 129, "term_code_timeout": 15,
               "dcc_code_timeout": 128, "cases": 2, "decoded_errors_first_bit": 0, "decoded_errors_other_bits": 0,
               "failures": 0, "checks": 40, "cal_fail_flagged": 1, "misses_tt_m40": 0, "misses_timeout": 0}
    end = changes.pop("end", "logic_tb: PASS")
    figures |= changes
    return [f"{name} = {value}" for name, value in figures.items() if value is not None] + [end]


def reset_lines():
    return ["reset_unknown_outputs = 0", "reset_value_mismatches = 0", "reset_register_bits = 309",
            "logic_reset_tb: PASS"]


def copy_rtl(tmp_path):
    shutil.copytree(words.RTL_DIR, tmp_path / "rtl")
    return tmp_path / "rtl"


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def test_parser_reads_counts_and_codes():
    figures, misses = logic.parse_bench(bench_lines(), NAMES)
    assert misses == []
    assert figures["checks"] == 40 and figures["cal_fail_flagged"] == 1
    assert figures["term_code_tt_m40"] == 12 and figures["dcc_code_timeout"] == 128
    assert logic.parse_reset(reset_lines())["reset_unknown_outputs"] == 0


@pytest.mark.parametrize("name", ["checks", "failures", "cal_fail_flagged", "cases", "term_code_timeout",
                                  "dcc_code_tt_m40", "misses_tt_m40"])
def test_parser_rejects_a_missing_line(name):
    with pytest.raises(logic.LogicBenchError, match="did not print"):
        logic.parse_bench(bench_lines(**{name: None}), NAMES)


@pytest.mark.parametrize("lines", [
    bench_lines(checks="many"),
    bench_lines(checks="4.5"),
    bench_lines()[:1] + ["checks = 3 extra"] + bench_lines()[1:],
    bench_lines()[:1] + ["term_code_ff_105 = 8"] + bench_lines()[1:],
])
def test_parser_rejects_a_garbled_line(lines):
    with pytest.raises(logic.LogicBenchError, match="unparsed line"):
        logic.parse_bench(lines, NAMES)


def test_parser_rejects_a_missing_pass_line():
    with pytest.raises(logic.LogicBenchError, match="pass or fail line"):
        logic.parse_bench(bench_lines()[:-1], NAMES)
    with pytest.raises(logic.LogicBenchError, match="pass or fail line"):
        logic.parse_bench([], NAMES)


def test_parser_keeps_failed_checks_as_figures():
    """A failing run is a figure that fails its row, not a crash of the bench."""
    lines = bench_lines(failures=2, end="logic_tb: FAIL")
    lines[:0] = ["check failed: tt_m40: term_fail is 1, expected 0", "check failed: timeout: code 3"]
    figures, misses = logic.parse_bench(lines, NAMES)
    assert figures["failures"] == 2
    assert misses == lines[:2]


def test_parser_rejects_inconsistent_counts():
    with pytest.raises(logic.LogicBenchError, match="twice"):
        logic.parse_bench(["checks = 3"] + bench_lines(), NAMES)
    with pytest.raises(logic.LogicBenchError, match="ran 1 cases of 2"):
        logic.parse_bench(bench_lines(cases=1), NAMES)
    with pytest.raises(logic.LogicBenchError, match="with failures = 2"):
        logic.parse_bench(bench_lines(failures=2), NAMES)
    with pytest.raises(logic.LogicBenchError, match="with failures = 0"):
        logic.parse_bench(bench_lines(end="logic_tb: FAIL"), NAMES)
    with pytest.raises(logic.LogicBenchError, match="1 failed checks listed"):
        logic.parse_bench(bench_lines()[:1] + ["check failed: tt_m40: TERM is 3"] + bench_lines()[1:], NAMES)
    with pytest.raises(logic.LogicBenchError, match="passed with checks = 0"):
        logic.parse_bench(bench_lines(checks=0), NAMES)
    with pytest.raises(logic.LogicBenchError, match="not a code"):
        logic.parse_bench(bench_lines(term_code_tt_m40=32), NAMES)
    with pytest.raises(logic.LogicBenchError, match="not a code"):
        logic.parse_bench(bench_lines(dcc_code_tt_m40=256), NAMES)
    with pytest.raises(logic.LogicBenchError, match="not a count of the failures"):
        logic.parse_bench(bench_lines(misses_timeout=1), NAMES)
    with pytest.raises(logic.LogicBenchError, match="not a code"):
        logic.parse_bench(bench_lines(tracked_code_timeout=256), NAMES)
    assert logic.parse_bench(bench_lines(dcc_code_tt_m40=255), NAMES)[0]["dcc_code_tt_m40"] == 255


def test_parser_reads_and_checks_the_toggle_figures():
    toggle = {"term_steps_timeout": 2, "dcc_steps_timeout": 2, "term_lowest_code_timeout": 20,
              "dcc_lowest_code_timeout": 99, "term_highest_code_timeout": 21, "dcc_highest_code_timeout": 100,
              "term_worst_milliohm_timeout": 50494, "dcc_worst_residual_milli_pct_timeout": -167}
    figures = logic.parse_bench(bench_lines(**toggle), NAMES)[0]
    assert {name: figures[name] for name in toggle} == toggle

    with pytest.raises(logic.LogicBenchError, match="not a count"):
        logic.parse_bench(bench_lines(**(toggle | {"dcc_steps_timeout": -1})), NAMES)
    with pytest.raises(logic.LogicBenchError, match="not a code"):
        logic.parse_bench(bench_lines(**(toggle | {"term_lowest_code_timeout": 32})), NAMES)
    with pytest.raises(logic.LogicBenchError, match="not a code"):
        logic.parse_bench(bench_lines(**(toggle | {"dcc_highest_code_timeout": 256})), NAMES)
    with pytest.raises(logic.LogicBenchError, match="unparsed line"):
        logic.parse_bench(bench_lines(term_steps_ff_105=2), NAMES)


def test_reset_parser_rejects_missing_and_garbled_lines():
    with pytest.raises(logic.LogicBenchError, match="did not print reset_unknown_outputs"):
        logic.parse_reset(reset_lines()[1:])
    with pytest.raises(logic.LogicBenchError, match="unparsed line"):
        logic.parse_reset(["reset_unknown_outputs = none"] + reset_lines()[1:])
    with pytest.raises(logic.LogicBenchError, match="against its counts"):
        logic.parse_reset(reset_lines()[:-1] + ["logic_reset_tb: FAIL"])
    with pytest.raises(logic.LogicBenchError, match="pass or fail line"):
        logic.parse_reset(reset_lines()[:-1])


# ------------------------------------------------------------------------------
# Whole bench
# ------------------------------------------------------------------------------

def run_bench(folder, environment=None):
    environment = dict(os.environ if environment is None else environment)
    environment["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", "benches.logic"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def test_bench_passes_and_prints_every_figure(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    ran = run_bench(tmp_path, environment)
    assert ran.returncode == 0, ran.stderr + ran.stdout
    assert ran.stderr == ""

    figures = {}
    for text in ran.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", text)
        assert match, f"unparsed line {text!r}"
        figures[match.group(1)] = match.group(2)

    corners = logic.corner_names()
    expected = ["source", "cases", "failures", "checks", "cal_fail_flagged", "reset_unknown_outputs",
                "reset_value_mismatches", "cpu_seconds"]
    expected += [f"{loop}_code_{name}" for name in corners for loop in ("term", "dcc")]
    assert not [name for name in expected if name not in figures]

    listed = logic.cases()
    fail_cases = [case for case in listed if case.timeout_expected or case.kind in logic.OVERRIDE_KINDS
                  or not calibration.table(**case.term).reachable or not calibration.table(**case.duty).reachable]
    assert figures["source"] == "rtl"
    assert int(figures["cases"]) == len(listed)
    assert int(figures["failures"]) == 0
    assert int(figures["checks"]) >= 20 * len(listed)
    assert int(figures["cal_fail_flagged"]) == len(fail_cases) == 8
    assert int(figures["reset_unknown_outputs"]) == 0
    assert 0 < float(figures["cpu_seconds"]) < 60

    # codes against the model at every corner and temperature end
    for corner in calibration.CORNERS:
        for temp in calibration.TEMPERATURES:
            name = logic.point_name(corner, temp)
            true_code = calibration.table("termination", corner, temp).true_code
            assert abs(int(figures[f"term_code_{name}"]) - true_code) <= 1
            assert abs(int(figures[f"dcc_code_{name}"]) - 128) <= 1
    assert figures["term_code_tt_m40"] == "12" and figures["term_code_ss_105"] == "24"

    # override during a calibration leaves the fallback codes of the searches it met
    assert (figures["term_code_override_at_start"], figures["dcc_code_override_at_start"]) == ("15", "128")
    assert (figures["term_code_override_in_term_search"], figures["dcc_code_override_in_term_search"]) == \
        ("15", "128")
    assert (figures["term_code_override_in_duty_search"], figures["dcc_code_override_in_duty_search"]) == \
        ("21", "128")

    # equal trip codes for 40 us visit the calibrated code and the one below
    for loop in ("term", "dcc"):
        calibrated = int(figures[f"{loop}_code_equal_trips_long"])
        assert int(figures[f"{loop}_highest_code_equal_trips_long"]) == calibrated
        assert int(figures[f"{loop}_lowest_code_equal_trips_long"]) == calibrated - 1
        assert int(figures[f"{loop}_steps_equal_trips_long"]) > 0
    assert 45000 <= int(figures["term_worst_milliohm_equal_trips_long"]) <= 55000
    assert abs(int(figures["dcc_worst_residual_milli_pct_equal_trips_long"])) <= 1500

    assert (tmp_path / logic.CASE_FILE).is_file()
    assert (tmp_path / "tt_m40_term.mem").is_file()


def test_bench_needs_its_run_folder(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    ran = run_bench(tmp_path, environment)
    assert ran.returncode == 1
    assert "SIGNOFF_DIR" in ran.stderr and ran.stdout == ""


def test_bench_fails_without_the_top(tmp_path):
    copy = copy_rtl(tmp_path)
    (copy / "cotbin_logic.sv").unlink()
    with pytest.raises(logic.LogicBenchError, match="missing source .*cotbin_logic.sv"):
        logic.run(tmp_path / "run", rtl_dir=copy)


def test_bench_fails_on_a_compile_error(tmp_path):
    copy = copy_rtl(tmp_path)
    (copy / "regs.sv").write_text("module regs (;\n")
    with pytest.raises(words.WordsError, match="iverilog failed"):
        logic.run(tmp_path / "run", rtl_dir=copy)


def test_bench_fails_on_a_short_table(tmp_path, monkeypatch):
    text = calibration.table_text
    monkeypatch.setattr(calibration, "table_text", lambda result: text(result).rsplit("\n", 2)[0] + "\n")
    with pytest.raises(words.WordsError, match="short or garbled"):
        logic.run(tmp_path, listed=logic.cases()[:1])


# ------------------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------------------

def test_swapped_decision_left_uninverted_fails(tmp_path, capsys):
    copy = copy_rtl(tmp_path)
    path = copy / "cal_search.sv"
    old = "decided <= decision ^ swap;"
    text = path.read_text()
    assert text.count(old) == 1, "the planted fault no longer matches cal_search.sv"
    path.write_text(text.replace(old, "decided <= decision;"))

    listed = [case for case in logic.cases() if case.name in ("tt_m40", "offset_plus_20mv")]
    figures = logic.run(tmp_path / "run", rtl_dir=copy, listed=listed)
    assert figures["failures"] > 0
    named = capsys.readouterr().err
    assert "check failed: tt_m40: term_fail is 1, expected 0" in named
    assert "check failed: offset_plus_20mv: duty_fail is 1, expected 0" in named


def test_override_in_a_search_left_unflagged_fails(tmp_path, capsys):
    """With override ignored in a calibration, a search reads the written code and finishes clean."""
    copy = copy_rtl(tmp_path)
    path = copy / "sequencer.sv"
    old = "assign overridden  = enable && !start && override && calibrating;"
    text = path.read_text()
    assert text.count(old) == 1, "the planted fault no longer matches sequencer.sv"
    path.write_text(text.replace(old, "assign overridden  = 1'b0;"))

    listed = [case for case in logic.cases() if case.kind in logic.OVERRIDE_KINDS]
    figures = logic.run(tmp_path / "run", rtl_dir=copy, listed=listed)
    assert figures["failures"] > 0
    assert figures["misses_override_in_term_search"] > 0 and figures["misses_override_in_duty_search"] > 0
    named = capsys.readouterr().err
    assert "check failed: override_in_term_search: term_fail is 0, expected 1" in named
    assert "check failed: override_in_duty_search: duty_fail is 0, expected 1" in named


@pytest.mark.parametrize("file_name, settle, case", [("term_cal.sv", 4, "ss_105"), ("dcc_loop.sv", 16, "duty_after_full_step")])
def test_short_settle_count_fails_on_the_clocked_comparator(tmp_path, capsys, file_name, settle, case):
    """The settle counts before the synchroniser, 4 and 16 cycles, decide on an input still settling."""
    copy = copy_rtl(tmp_path)
    path = copy / file_name
    text = path.read_text()
    old = re.search(r"parameter int SETTLE_CYCLES\s+= \d+", text).group(0)
    path.write_text(text.replace(old, f"parameter int SETTLE_CYCLES = {settle}"))

    listed = [item for item in logic.cases() if item.name == case]
    figures = logic.run(tmp_path / "run", rtl_dir=copy, listed=listed)
    assert figures["failures"] > 0
    assert f"check failed: {case}" in capsys.readouterr().err


def test_shorter_rest_fails_the_toggle_count(tmp_path, capsys):
    """A rest of 16 periods steps the termination code four times in 40 us, not twice."""
    copy = copy_rtl(tmp_path)
    path = copy / "term_cal.sv"
    text = path.read_text()
    old = re.search(r"parameter int REST_PERIODS\s*= 32", text).group(0)
    path.write_text(text.replace(old, "parameter int REST_PERIODS = 16"))

    listed = [case for case in logic.cases() if case.name == "equal_trips_long"]
    figures = logic.run(tmp_path / "run", rtl_dir=copy, listed=listed)
    assert figures["failures"] > 0
    assert figures["term_steps_equal_trips_long"] == 4 and figures["dcc_steps_equal_trips_long"] == 2
    assert "check failed: equal_trips_long: 4 TERM and 2 DCC steps in 40 us, expected 2 each" in \
        capsys.readouterr().err


def test_dropped_precoder_carry_errs_only_at_the_first_bit_of_a_word(tmp_path):
    patch = ROOT / "tests" / "cases" / "precoder_drops_carry.patch"
    copy = copy_rtl(tmp_path)
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(patch)], check=True, timeout=60)
    listed = [case for case in logic.cases() if case.name == "data_mode"]
    figures = logic.run(tmp_path / "run", rtl_dir=copy, listed=listed)
    assert figures["failures"] > 0
    assert figures["decoded_errors_first_bit"] > 0
    assert figures["decoded_errors_other_bits"] == 0
