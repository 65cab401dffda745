# ------------------------------------------------------------------------------
# test_results_table.py    README results table on a canned sign-off run
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from reports import results_table, run_source

CASE = Path(__file__).resolve().parent / "cases" / "results_run"

README = """\
# Slice

## 2 Results

<!-- results begin -->
old table
<!-- results end -->

## 3 Figures
"""

EXPECTED = """\
| Row | Limit | Worst value | Where | Source | Bits | Status |
|---|---|---|---|---|---|---|
| lane_errors_tt | at most 0 bits | 0 | tt | schematic | 384 | met on the schematic |
| eye_upper_height | at least 30 mV | 99.38 | ss | schematic | 384 | met on the schematic |
| energy | at most 44 pJ/bit | 35.055 | tt | schematic | 384 | met on the schematic |
| stretch_crosstalk_loss | at most 25 % | 100 | ff | model on schematic blocks | 384 | missed on the schematic, stretch, gates nothing |
| logic_failures | at most 0 checks | 0 | tt | RTL in Icarus | none (no data pattern) | met |
| duty_det_settle | at most 59.5 ns | 123.5 | ss duty_in=45 temp=105 | schematic | none (no data pattern) | missed on the schematic, pending |
"""


@pytest.fixture
def case(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    (run / run_source.NAME).write_text(run_source.text("0123abcd" * 5, True))
    readme = tmp_path / "README.md"
    readme.write_text(README)
    return run, readme


def generate(case):
    run, readme = case
    status = results_table.main([str(run), "--readme", str(readme), "--config", str(run / "cotbin.toml")])
    return status, readme.read_text()


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_canned_run_gives_the_known_table(case):
    status, text = generate(case)
    assert status == 0
    assert EXPECTED in text
    assert text.startswith("# Slice\n") and text.endswith("## 3 Figures\n")
    assert "old table" not in text


def test_table_names_the_commit_that_was_run(case):
    status, text = generate(case)
    assert status == 0
    assert f"from the sign-off run of commit {'0123abcd' * 5} (SIGNOFF OPEN), made on a clean tree." in text
    assert str(case[0]) not in text
    (case[0] / run_source.NAME).write_text(run_source.text("4567" * 10, False))
    status, text = generate(case)
    assert status == 0
    assert f"of commit {'4567' * 10} (SIGNOFF OPEN), made on uncommitted changes in the tree." in text


def test_run_without_its_commit_fails(case, capsys):
    (case[0] / run_source.NAME).unlink()
    assert generate(case) == (1, README)
    assert "source.txt is missing" in capsys.readouterr().err


def test_garbled_commit_record_fails(case, capsys):
    (case[0] / run_source.NAME).write_text("commit = HEAD\ntree = clean\n")
    assert generate(case) == (1, README)
    assert "does not hold a commit" in capsys.readouterr().err


def test_mult_rows_come_from_the_kit_devices(tmp_path):
    log = tmp_path / "spec" / "mult" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("source = kit_devices\nsigma_ratio = 1.04\n")
    assert results_table.source_of(tmp_path, "mult", ["configured"]) == "ngspice on the kit's devices"
    log.write_text("source = schematic\n")
    assert results_table.source_of(tmp_path, "mult", ["schematic"]) == "schematic"


def test_mult_bench_names_the_kit_devices():
    deck = (results_table.ROOT / "benches" / "blocks" / "mult.sp").read_text()
    assert 'echo "source = kit_devices"' in deck


# ------------------------------------------------------------------------------
# Status from the report
# ------------------------------------------------------------------------------

def test_status_comes_from_the_report_not_the_limit(case):
    run, _ = case
    edit(run / "cotbin.toml", "max     = 44", "max     = 30")
    edit(run / "spec" / "table.md", "| at most 44 | 35.055 |", "| at most 30 | 35.055 |")
    status, text = generate(case)
    assert status == 0
    assert "| energy | at most 30 pJ/bit | 35.055 | tt | schematic | 384 | met on the schematic |" in text


def test_failed_item_with_a_met_table_line_shows_the_failure(case):
    run, _ = case
    edit(run / "report.json", '"status": "pass", "text": "0 checks (at most 0) at tt"',
         '"status": "fail", "text": "the bench printed no figure failures"')
    status, text = generate(case)
    assert status == 0
    assert "| logic_failures | at most 0 checks | 0 | tt | RTL in Icarus | none (no data pattern) | " \
           "fail: the bench printed no figure failures |" in text


def test_passed_item_with_a_missed_table_line_fails(case, capsys):
    run, readme = case
    edit(run / "report.json", '"status": "fail",\n', '"status": "pass",\n')
    assert generate(case) == (1, README)
    assert "row duty_det_settle: the report passes it" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_missing_value_fails(case, capsys):
    run, _ = case
    edit(run / "spec" / "table.md", "| at least 30 | 99.38 | mV | ss | 99.38 | 99.38 | met on the schematic |",
         "| at least 30 |  | mV |  |  |  | not measured |")
    edit(run / "spec" / "values.csv", "eye_upper_height,ss,99.38,mV,schematic\n", "")
    assert generate(case) == (1, README)
    assert "row eye_upper_height has no value" in capsys.readouterr().err


def test_missing_bit_count_fails(case, capsys):
    run, _ = case
    for log in (run / "spec" / "lane").glob("*/command.log"):
        edit(log, "bits_simulated = 384\n", "")
    assert generate(case) == (1, README)
    error = capsys.readouterr().err
    assert "row lane_errors_tt has no bit count" in error
    assert "spec/lane" in error


@pytest.mark.parametrize("name", ["report.json", "spec/table.md", "spec/values.csv"])
def test_missing_file_fails(case, name, capsys):
    (case[0] / name).unlink()
    assert generate(case) == (1, README)
    assert f"{name} is missing" in capsys.readouterr().err


def test_row_missing_from_the_run_fails(case, capsys):
    run, _ = case
    with (run / "cotbin.toml").open("a") as handle:
        handle.write('\n[[spec]]\nname   = "cmos_order"\nfigure = "cmos.order_errors"\nmax    = 0\n')
    assert generate(case) == (1, README)
    assert "are not the 7 rows of the configuration" in capsys.readouterr().err


def test_table_line_of_another_row_fails(case, capsys):
    run, _ = case
    edit(run / "spec" / "table.md", "| Energy per bit of the slice, clock buffers included |",
         "| Energy per bit of the driver alone |")
    assert generate(case) == (1, README)
    assert "the line of row energy reads" in capsys.readouterr().err
