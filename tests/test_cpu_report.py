# ------------------------------------------------------------------------------
# test_cpu_report.py    CPU report and reference deck on known runs
# ------------------------------------------------------------------------------

import re

import pytest

from reports import cpu_report, reference_cpu

REFERENCE = """\
order_errors = 0
bits_checked = 224
measure_misses = 0
Total analysis time (seconds) = 10
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


@pytest.fixture
def runs(tmp_path):
    """R of 10 s, so L is 230 s, and two configurations with known CPU figures."""
    write(tmp_path / "reference" / "run.log", REFERENCE)
    models = tmp_path / "signoff" / "cotbin"
    write(models / "spec" / "lane" / "tt" / "command.log", "source = schematic\ncpu_seconds = 460\n")
    write(models / "spec" / "lane" / "ss" / "command.log", "cpu_seconds = 115\n")
    write(models / "spec" / "cmos" / "tt" / "run.log", "Total analysis time (seconds) = 23\n")
    write(models / "spec" / "driver" / "ss_temp_105" / "command.log", "cpu_seconds = 69\n")
    write(models / "faults" / "short_tail" / "run" / "spec" / "driver" / "ss" / "command.log", "cpu_seconds = 46\n")
    write(models / "netlists" / "tx_driver.schematic.spice", "")
    write(models / "cpu.txt", "Command exited with non-zero status 1\nuser_seconds = 800.00\nsystem_seconds = 20.00\n")
    analog = tmp_path / "signoff" / "mux"
    write(analog / "drc" / "mux.log", "")
    write(analog / "netlists" / "cml_mux2.spice", "")
    write(analog / "cpu.txt", "user_seconds = 100.00\nsystem_seconds = 15.00\n")
    return tmp_path / "reference" / "run.log", models, analog


def lines(path, folders):
    out = []
    problems = cpu_report.report(path, folders, out.append)
    return problems, out


def figures(out, label):
    """Numbers of the line that begins with label."""
    line = next(line for line in out if re.match(rf"\s*{re.escape(label)}\s{{2,}}-?[0-9]", line))
    return [float(value) for value in re.findall(r"-?[0-9]+\.[0-9]+", line)]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_reference_gives_r_and_l(runs):
    problems, out = lines(runs[0], [runs[1]])
    assert problems == 0
    assert out[0] == "Reference deck: R = 10.0 CPU s (ngspice), L = 23 R = 230.0 CPU s"


def test_bench_shares_in_l(runs):
    problems, out = lines(runs[0], [runs[1]])
    assert problems == 0
    assert figures(out, "lane tt") == [460.0]
    assert figures(out, "lane ss") == [115.0]
    assert figures(out, "lane") == [575.0, 2.5, 4.5]
    assert figures(out, "driver") == [69.0, 0.3, 1.0]
    assert figures(out, "corrector") == [0.0, 0.0, 2.5]


def test_configuration_total_and_the_rest(runs):
    problems, out = lines(runs[0], [runs[1]])
    assert problems == 0
    # 820 s in all, of which 713 s are bench runs
    assert figures(out, "signoff and its own tools (DRC, LVS, extraction)") == [107.0]
    assert figures(out, "total") == [820.0, 3.57]
    assert figures(out, "the rest") == [10.0 + 23.0 + 46.0 + 107.0, round(186 / 230, 2), 1.5]
    assert figures(out, "fault short_tail: driver ss") == [46.0]
    assert figures(out, "whole run") == [830.0, round(830 / 230, 2), 11.0]


def test_both_configurations_are_listed(runs):
    problems, out = lines(runs[0], [runs[1], runs[2]])
    assert problems == 0
    assert "Configuration cotbin" in out and "Configuration mux" in out
    # the drawn block's checks are its whole run, with no bench run
    start = out.index("Configuration mux")
    assert figures(out[start:], "signoff and its own tools (DRC, LVS, extraction)") == [115.0]
    assert figures(out[start:], "total") == [115.0, 0.5]
    assert figures(out, "whole run") == [945.0, round(945 / 230, 2), 13.0]
    assert figures(out, "driver") == [69.0, 0.3, 1.0]


def test_drawn_driver_takes_its_drawn_budget(runs):
    (runs[1] / "netlists" / "tx_driver.schematic.spice").rename(runs[1] / "netlists" / "tx_driver.spice")
    problems, out = lines(runs[0], [runs[1]])
    assert problems == 0
    assert figures(out, "driver") == [69.0, 0.3, 1.5]
    assert figures(out, "whole run")[-1] == 13.0


def test_configurations_in_either_order(runs):
    _, first = lines(runs[0], [runs[1], runs[2]])
    _, second = lines(runs[0], [runs[2], runs[1]])
    assert figures(first, "whole run") == figures(second, "whole run")
    assert figures(first, "the rest") == figures(second, "the rest")


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_run_with_no_cpu_figure_fails(runs, capsys):
    write(runs[1] / "spec" / "cmos" / "tt" / "run.log", "order_errors = 0\n")
    problems, out = lines(runs[0], [runs[1]])
    assert problems == 1
    assert any(line.strip().startswith("cmos tt") and "no CPU figure" in line for line in out)
    assert cpu_report.main(["--reference", str(runs[0]), str(runs[1])]) == 1
    assert "gave no CPU figure" in capsys.readouterr().err


def test_configuration_without_its_time_fails(runs):
    (runs[2] / "cpu.txt").unlink()
    problems, out = lines(runs[0], [runs[1], runs[2]])
    assert problems == 1
    assert any("cpu.txt is missing" in line for line in out)


def test_garbled_time_fails(runs):
    write(runs[2] / "cpu.txt", "user_seconds = 100.00\n")
    assert lines(runs[0], [runs[2]])[0] == 1


def test_missing_folder_fails(runs, tmp_path):
    problems, out = lines(runs[0], [tmp_path / "signoff" / "other"])
    assert problems == 1


def test_clean_runs_pass(runs, capsys):
    assert cpu_report.main(["--reference", str(runs[0]), str(runs[1]), str(runs[2])]) == 0
    assert "whole run" in capsys.readouterr().out


@pytest.mark.parametrize("old, new", [("Total analysis time (seconds) = 10\n", ""),
                                      ("order_errors = 0", "order_errors = 3"),
                                      ("bits_checked = 224\n", "")])
def test_reference_that_did_not_run_right_fails(runs, old, new, capsys):
    write(runs[0], REFERENCE.replace(old, new))
    with pytest.raises(reference_cpu.ReferenceError):
        reference_cpu.seconds_of(runs[0])
    assert cpu_report.main(["--reference", str(runs[0]), str(runs[1])]) == 1


def test_missing_reference_fails(runs, tmp_path):
    with pytest.raises(reference_cpu.ReferenceError, match="was not run"):
        reference_cpu.seconds_of(tmp_path / "none.log")


# ------------------------------------------------------------------------------
# Reference deck
# ------------------------------------------------------------------------------

def test_reference_deck_reaches_the_kit_through_pdk_root(tmp_path):
    reference_cpu.prepare(tmp_path / "kit" / "out", _fake_kit(tmp_path))
    header = (tmp_path / "kit" / "out" / "header.spice").read_text()
    assert "$PDK_ROOT" not in header
    assert f".include {tmp_path}/pdk/sky130A/libs.tech/combined/corners/tt.spice" in header
    assert (tmp_path / "kit" / "out" / ".spiceinit").is_file()


def test_reference_deck_refuses_a_kit_without_tt(tmp_path):
    with pytest.raises(reference_cpu.ReferenceError, match="no SKY130 models"):
        reference_cpu.prepare(tmp_path / "out", tmp_path / "nokit")


def test_reference_deck_is_frozen():
    for path in reference_cpu.DECK.iterdir():
        assert "Frozen at commit ab6a9a0 and never edited." in path.read_text(), path.name
    deck = (reference_cpu.DECK / "reference.sp").read_text()
    assert deck.startswith("* reference.sp\n")
    assert "set num_threads=1" in deck
    header = (reference_cpu.DECK / "header.spice").read_text()
    assert ".include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice" in header
    assert not re.search(r"(?m)^\.include /", header)


def _fake_kit(tmp_path):
    kit = tmp_path / "pdk"
    write(kit / "sky130A" / "libs.tech" / "combined" / "corners" / "tt.spice", "")
    return kit
