# ------------------------------------------------------------------------------
# test_flow.py    Parsing of the stock flow's reports and logs
# ------------------------------------------------------------------------------

import json
import subprocess
import sys

import pytest

from benches import flow


def path_text(kind, corner, slack):
    state = "VIOLATED" if slack < 0 else "MET"
    return f"""Startpoint: registers.enable$_SDFFE_PP0P_
            (rising edge-triggered flip-flop clocked by clock)
Endpoint: verifier.error_count[3]$_SDFFE_PP0P_
          (rising edge-triggered flip-flop clocked by clock)
Path Group: clock
Path Type: {kind}
Corner: {corner}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clock (rise edge)
   0.4210    0.4210   clock network delay (propagated)
   0.6684    1.0894 ^ registers.enable$_SDFFE_PP0P_/Q (sky130_fd_sc_hd__dfxtp_1)
             1.0894   data arrival time
-------------------------------------------------------------
             3.6112   data required time
            -1.0894   data arrival time
-------------------------------------------------------------
{slack:12.4f}   slack ({state})

"""


def corner_report(corner, setup, hold, path_corner=None):
    path_corner = path_corner or corner
    return f"corner {corner}\n" + path_text("max", path_corner, setup) + path_text("min", path_corner, hold)


def route_log(*counts, complete=True):
    lines = ["[INFO DRT-0195] Start 0th optimization iteration."]
    for count in counts:
        lines += [f"[INFO DRT-0199]   Number of violations = {count}.", "Completing 100% with 0 violations."]
    if complete:
        lines.append("[INFO DRT-0198] Complete detail routing.")
    return "\n".join(lines) + "\n"


SDC = """set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


# ------------------------------------------------------------------------------
# Corner reports
# ------------------------------------------------------------------------------

def test_both_corners_read_apart():
    slow = flow.corner_slack(corner_report("slow", 0.8123, 0.2011), "slow")
    fast = flow.corner_slack(corner_report("fast", 2.5, 0.0421), "fast")
    assert slow == {"setup": 0.8123, "hold": 0.2011}
    assert fast == {"setup": 2.5, "hold": 0.0421}


def test_negative_slack_keeps_its_sign():
    slack = flow.corner_slack(corner_report("slow", -13.5514, 0.1), "slow")
    assert slack["setup"] == -13.5514


@pytest.mark.parametrize("first, second", [(-0.25, 0.5), (0.5, -0.25)])
def test_worst_of_two_paths_in_either_order(first, second):
    text = "corner fast\n" + path_text("min", "fast", first) + path_text("min", "fast", second) \
        + path_text("max", "fast", 1.0)
    assert flow.corner_slack(text, "fast")["hold"] == -0.25


def test_report_of_the_other_corner_is_refused():
    with pytest.raises(flow.FlowBenchError, match="does not begin with 'corner slow'"):
        flow.corner_slack(corner_report("fast", 1.0, 1.0), "slow")
    with pytest.raises(flow.FlowBenchError, match="path of corner fast"):
        flow.corner_slack(corner_report("slow", 1.0, 1.0, path_corner="fast"), "slow")


@pytest.mark.parametrize("old, new", [
    ("slack (MET)", "slack (MEET)"),
    ("Path Type: max", "Path Type: maximum"),
    ("Corner: slow", "Corner:"),
])
def test_garbled_line_fails(old, new):
    text = corner_report("slow", 1.0, 0.5).replace(old, new, 1)
    with pytest.raises(flow.FlowBenchError, match="unparsed line"):
        flow.corner_slack(text, "slow")


def test_sign_against_its_verdict_fails():
    text = corner_report("slow", 1.0, 0.5).replace("slack (MET)", "slack (VIOLATED)", 1)
    with pytest.raises(flow.FlowBenchError, match="marked VIOLATED"):
        flow.corner_slack(text, "slow")


def test_missing_hold_path_fails():
    text = "corner slow\n" + path_text("max", "slow", 1.0)
    with pytest.raises(flow.FlowBenchError, match="no hold path"):
        flow.corner_slack(text, "slow")


def test_path_without_slack_fails():
    text = corner_report("slow", 1.0, 0.5).replace("   slack (MET)", "", 1)
    with pytest.raises(flow.FlowBenchError, match="has no slack"):
        flow.corner_slack(text, "slow")


# ------------------------------------------------------------------------------
# Router, derate and size
# ------------------------------------------------------------------------------

def test_violations_after_the_last_iteration():
    assert flow.route_violations(route_log(37, 4, 0)) == 0
    assert flow.route_violations(route_log(0, 12)) == 12


def test_route_log_without_count_or_end_fails():
    with pytest.raises(flow.FlowBenchError, match="no violation count"):
        flow.route_violations(route_log())
    with pytest.raises(flow.FlowBenchError, match="completed"):
        flow.route_violations(route_log(0, complete=False))
    with pytest.raises(flow.FlowBenchError, match="unparsed line"):
        flow.route_violations(route_log(3).replace("= 3.", "= three."))


def test_derate_read_as_percent():
    assert flow.derate_pct(SDC) == 5.0
    assert flow.derate_pct(SDC + "set_timing_derate -late -net_delay 1.0200\n") == 2.0
    assert flow.derate_pct(SDC.replace("0.9500", "0.9000")) == 5.0


def test_missing_derate_fails():
    with pytest.raises(flow.FlowBenchError, match="no late derate"):
        flow.derate_pct("set_timing_derate -early 0.9500\n")
    with pytest.raises(flow.FlowBenchError, match="no early derate on net delays"):
        flow.derate_pct("set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late 1.0500\n")
    with pytest.raises(flow.FlowBenchError, match="unparsed derate"):
        flow.derate_pct(SDC + "set_timing_derate -late one\n")


def size_metrics(**changes):
    metrics = {flow.CELL_COUNT_KEY: 3113, flow.CORE_AREA_KEY: 41852.6, flow.CLASS_KEY + "fill_cell": 3104,
               flow.CLASS_KEY + "tap_cell": 539, flow.CLASS_KEY + "sequential_cell": 304,
               flow.CLASS_KEY + "multi_input_combinational_cell": 2270}
    metrics |= changes
    return {key: value for key, value in metrics.items() if value is not None}


def test_size_leaves_out_fill_and_tap_cells():
    assert flow.design_size(size_metrics()) == {"cell_count": 2574, "tap_cells": 539, "core_area_um2": 41852.6}


@pytest.mark.parametrize("changes, message", [
    ({flow.CORE_AREA_KEY: None}, "no finish__design__core__area"),
    ({flow.CLASS_KEY + "tap_cell": None}, "no finish__design__instance__count__class:tap_cell"),
    ({flow.CELL_COUNT_KEY: 3112}, "add up to 3113"),
    ({flow.CORE_AREA_KEY: "large"}, "core__area = 'large'"),
])
def test_size_with_a_missing_or_wrong_metric_fails(changes, message):
    with pytest.raises(flow.FlowBenchError, match=message):
        flow.design_size(size_metrics(**changes))


def write_run(work, setup_slow=0.31):
    """The outputs of one complete flow run under work."""
    reports, logs, results = (work / part / flow.STAGE for part in ("reports", "logs", "results"))
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    (reports / "6_final_slow.rpt").write_text(corner_report("slow", setup_slow, 0.12))
    (reports / "6_final_fast.rpt").write_text(corner_report("fast", 2.2, 0.05))
    (logs / flow.ROUTE_LOG).write_text(route_log(8, 0) + "CPU time: user 100.5 sys 2.5 (99%).\n")
    (logs / flow.METRICS).write_text(json.dumps(size_metrics()))
    (results / flow.FINAL_SDC).write_text(SDC)
    return reports


def test_run_read_whole(tmp_path):
    reports = write_run(tmp_path)
    figures = flow.figures_of(tmp_path)
    assert figures["route_violations"] == 0
    assert figures["setup_slack_slow_ns"] == 0.31 and figures["hold_slack_slow_ns"] == 0.12
    assert figures["setup_slack_fast_ns"] == 2.2 and figures["hold_slack_fast_ns"] == 0.05
    assert figures["derate_pct"] == 5.0 and figures["flow_cpu_seconds"] == 103.0
    assert figures["cell_count"] == 2574 and figures["core_area_um2"] == 41852.6

    (reports / "6_final_fast.rpt").unlink()
    with pytest.raises(flow.FlowBenchError, match="missing .*6_final_fast.rpt"):
        flow.figures_of(tmp_path)


# ------------------------------------------------------------------------------
# The bench always runs the flow
# ------------------------------------------------------------------------------

@pytest.fixture
def earlier_run(tmp_path, monkeypatch):
    """A work folder that holds a complete earlier run, and a flow script that must not be started for real."""
    work = tmp_path / "work"
    write_run(work, setup_slow=-9.0)
    monkeypatch.setattr(flow, "WORK_DIR", work)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    return work


def test_bench_reads_the_run_it_started(earlier_run, monkeypatch):
    started = []

    def run(command, cwd, check, env):
        assert command == ["sh", str(flow.SCRIPT)] and check
        assert env["FLOW_WORK"] == str(earlier_run) and not earlier_run.exists()
        started.append(command)
        write_run(earlier_run, setup_slow=0.5)

    monkeypatch.setattr(flow.subprocess, "run", run)
    figures = flow.measure()
    assert len(started) == 1
    assert figures["setup_slack_slow_ns"] == 0.5
    assert "finished_run" not in figures


def test_bench_never_falls_back_on_an_earlier_run(earlier_run, monkeypatch):
    monkeypatch.setattr(flow.subprocess, "run", lambda command, cwd, check, env: None)
    with pytest.raises(flow.FlowBenchError, match="missing"):
        flow.measure()


def test_bench_refuses_arguments():
    ran = subprocess.run([sys.executable, "-m", "benches.flow", "--finished"], cwd=flow.ROOT,
                         capture_output=True, text=True, timeout=60)
    assert ran.returncode != 0
    assert "takes no arguments" in ran.stderr and ran.stdout == ""
