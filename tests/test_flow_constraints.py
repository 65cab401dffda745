# ------------------------------------------------------------------------------
# test_flow_constraints.py    Exceptions of the flow's constraints on its netlist
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
SDC     = ROOT / "flow" / "cotbin.sdc"
NETLIST = Path("results") / "sky130hd" / "cotbin_logic" / "base" / "1_2_yosys.v"
SLOW    = "sky130_fd_sc_hd__ss_100C_1v60.lib"
PERIOD  = 4.0


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def synthesise(root, work):
    """The stock flow's synthesis of the tree at root; its log tail on failure."""
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise AssertionError(f"{name} is not set, so the flow's synthesis can't run")
    ran = subprocess.run([str(root / "flow" / "run.sh"), "synth"], capture_output=True, text=True,
                         env={**os.environ, "FLOW_WORK": str(work)}, timeout=900)
    log = work / "flow.log"
    text = log.read_text() if log.is_file() else ran.stderr
    return ran.returncode, text


def timer(netlist, commands, work):
    """OpenSTA on the netlist at the slow corner with the constraints read."""
    if shutil.which("sta") is None:
        raise AssertionError("sta is not installed")
    if not os.environ.get("PDK_ROOT"):
        raise AssertionError("PDK_ROOT is not set, so the timer has no Liberty")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / SLOW
    script = work / "timer.tcl"
    script.write_text("\n".join([
        f"read_liberty {library}",
        f"read_verilog {netlist}",
        "link_design cotbin_logic",
        f"read_sdc {SDC}",
        *commands,
    ]) + "\n")
    ran = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True,
                         text=True, cwd=work, timeout=300)
    text = ran.stdout + ran.stderr
    if ran.returncode != 0 or re.search(r"^Error", text, re.M):
        raise AssertionError(f"sta failed:\n{text}")
    return text


def capture_edge(report):
    """Time of the capturing clock edge of the one path in a full report."""
    edges = re.findall(r"^\s*(\d+\.\d+)\s+\d+\.\d+\s+clock clock \(rise edge\)", report, re.M)
    if len(edges) != 2:
        raise AssertionError(f"expected a launch and a capture edge in:\n{report}")
    return float(edges[1])


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    work = tmp_path_factory.mktemp("synth")
    status, log = synthesise(ROOT, work)
    assert status == 0, log[-3000:]
    return work / NETLIST


# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------

def test_exceptions_find_their_registers(netlist, tmp_path):
    text = timer(netlist, ['puts "found [llength $checker_stages] [llength $first_stages]"'],
                 tmp_path)
    assert "found 70 2" in text


def test_checker_stages_take_two_cycles(netlist, tmp_path):
    for net in ("verifier.word_mismatch[5]", "verifier.word_errors[0]", "error_count[3]"):
        report = timer(netlist, [f"report_checks -from [register_drivers {{{net}}}] "
                                 "-to $checker_stages -format full -digits 3"], tmp_path)
        assert capture_edge(report) == pytest.approx(2 * PERIOD), net


def test_checker_history_takes_one_cycle(netlist, tmp_path):
    report = timer(netlist, ["report_checks -from [register_drivers {verifier.history[0]}] "
                             "-format full -digits 3"], tmp_path)
    assert capture_edge(report) == pytest.approx(PERIOD)


def test_decisions_are_bounded_without_a_hold_check(netlist, tmp_path):
    text = timer(netlist, [
        "report_checks -from [get_ports term_decision] -format full -digits 3",
        'puts "hold paths:"',
        "report_checks -path_delay min -from [get_ports duty_decision] -format full -digits 3",
    ], tmp_path)
    setup, hold = text.split("hold paths:")
    assert re.search(r"7\.500\s+7\.500\s+max_delay", setup)
    assert "No paths found." in hold


def test_renamed_stage_stops_the_synthesis(tmp_path):
    copy = tmp_path / "tree"
    for name in ("rtl", "flow"):
        shutil.copytree(ROOT / name, copy / name)
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    checker = copy / "rtl" / "prbs_check.sv"
    text = checker.read_text()
    assert text.count("word_errors") > 2
    checker.write_text(text.replace("word_errors", "word_total"))
    status, log = synthesise(copy, tmp_path / "work")
    assert status != 0
    assert "expected 70 checker stage registers, found 64" in log
