# ------------------------------------------------------------------------------
# test_wait.py    Loop waits read from the logic sources
# ------------------------------------------------------------------------------

import re

import pytest

from benches import shared
from tests.rtl_checks import copy_rtl, set_parameter


@pytest.fixture
def rtl(tmp_path):
    return copy_rtl(tmp_path)


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("loop_file", ["term_cal.sv", "dcc_loop.sv"])
def test_wait_follows_the_sources(rtl, loop_file):
    set_parameter(rtl / loop_file, "SETTLE_CYCLES", "9")
    set_parameter(rtl / "synchroniser.sv", "STAGES", "3")
    wait = shared.loop_wait(loop_file, rtl)
    assert (wait.cycles, wait.settle_cycles, wait.stages) == (5, 9, 4)
    assert wait.ns == 5 * shared.CLOCK_PERIOD_NS


def test_wait_of_the_present_logic():
    for loop_file in ("term_cal.sv", "dcc_loop.sv"):
        wait = shared.loop_wait(loop_file)
        settle = shared.parameter(shared.RTL_DIR / loop_file, "SETTLE_CYCLES")
        registers = (shared.parameter(shared.RTL_DIR / shared.SYNCHRONISER, "STAGES")
                     + shared.parameter(shared.RTL_DIR / shared.SEARCH, "DECISION_REGISTERS"))
        assert wait.cycles == settle - registers


def test_margin_takes_the_launch_and_a_comparator_period():
    wait = shared.Wait(cycles=2, settle_cycles=4, stages=2)
    assert wait.margin_ns(1.0) == pytest.approx(8.0 - shared.LAUNCH_NS - shared.COMPARATOR_NS - 1.0)
    assert shared.Wait(cycles=14, settle_cycles=16, stages=2).margin_ns(0.0) == pytest.approx(51.5)


@pytest.mark.parametrize("file_name, name", [("term_cal.sv", "SETTLE_CYCLES"), ("synchroniser.sv", "STAGES"),
                                             ("cal_search.sv", "DECISION_REGISTERS")])
def test_missing_parameter_fails(rtl, file_name, name):
    path = rtl / file_name
    path.write_text(path.read_text().replace(name, f"{name}_RENAMED"))
    with pytest.raises(shared.WaitError, match=f"{name} 0 times"):
        shared.loop_wait("term_cal.sv", rtl)


@pytest.mark.parametrize("value", ["2 * 4", "4'd4", "SETTLE", ""])
def test_unparsable_parameter_fails(rtl, value):
    path = rtl / "dcc_loop.sv"
    text = path.read_text()
    written = re.search(r"SETTLE_CYCLES *= *\d+", text)
    assert written, "no SETTLE_CYCLES in dcc_loop.sv"
    path.write_text(text[:written.start()] + f"SETTLE_CYCLES = {value}" + text[written.end():])
    with pytest.raises(shared.WaitError):
        shared.loop_wait("dcc_loop.sv", rtl)


def test_parameter_written_twice_fails(rtl):
    path = rtl / "synchroniser.sv"
    path.write_text(path.read_text() + "\nmodule other #(parameter int STAGES = 3) ();\nendmodule\n")
    with pytest.raises(shared.WaitError, match="2 times"):
        shared.loop_wait("term_cal.sv", rtl)


def test_commented_parameter_is_not_read(rtl):
    path = rtl / "term_cal.sv"
    path.write_text("// parameter int SETTLE_CYCLES = 99\n" + path.read_text())
    assert shared.loop_wait("term_cal.sv", rtl).settle_cycles != 99


def test_missing_file_fails(rtl):
    (rtl / "synchroniser.sv").unlink()
    with pytest.raises(shared.WaitError, match="missing"):
        shared.loop_wait("dcc_loop.sv", rtl)


def test_wait_used_up_by_the_synchroniser_fails(rtl):
    set_parameter(rtl / "term_cal.sv", "SETTLE_CYCLES", "2")
    with pytest.raises(shared.WaitError, match="use up"):
        shared.loop_wait("term_cal.sv", rtl)
