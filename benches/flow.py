# ------------------------------------------------------------------------------
# flow.py    Stock OpenROAD flow on the logic: routing and slack
# ------------------------------------------------------------------------------

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from benches.corner import report

ROOT      = Path(__file__).resolve().parents[1]
SCRIPT    = ROOT / "flow" / "run.sh"
WORK_DIR  = ROOT / "build" / "flow"
STAGE     = Path("sky130hd") / "cotbin_logic" / "base"
CORNERS   = ("slow", "fast")
ROUTE_LOG = "5_2_route.log"
FINAL_SDC = "6_final.sdc"
METRICS   = "6_report.json"

# final-stage metrics
CELL_COUNT_KEY = "finish__design__instance__count__stdcell"
CLASS_KEY      = "finish__design__instance__count__class:"
CORE_AREA_KEY  = "finish__design__core__area"
PHYSICAL_ONLY  = ("fill_cell", "tap_cell")

PATH_TYPE  = re.compile(r"Path Type: (max|min)")
PATH_SCENE = re.compile(r"Corner: (\S+)")
SLACK      = re.compile(r"(-?\d+(?:\.\d+)?) +slack \((MET|VIOLATED)\)")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\] +Number of violations = (\d+)\.")
ROUTED     = "[INFO DRT-0198] Complete detail routing."
DERATE     = re.compile(r"set_timing_derate +(.*)")
FLOW_CPU   = re.compile(r"CPU time: user ([0-9.]+) sys ([0-9.]+)")


class FlowBenchError(RuntimeError):
    pass


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


# ------------------------------------------------------------------------------
# Reports and logs
# ------------------------------------------------------------------------------

def corner_slack(text, corner):
    """Worst setup and hold slack of one corner's final path report.

    The report starts with a line naming its corner, and every path in it must
    carry the same corner, so a report of the other corner is never taken.
    """
    lines = text.splitlines()
    if not lines or lines[0].strip() != f"corner {corner}":
        raise FlowBenchError(f"the {corner} report does not begin with 'corner {corner}'")

    paths = []
    for number, line in enumerate(lines[1:], start=2):
        text_line = line.strip()
        if text_line.startswith("Startpoint:"):
            paths.append({"line": number})
            continue
        key, pattern = None, None
        if text_line.startswith("Path Type:"):
            key, pattern = "type", PATH_TYPE
        elif text_line.startswith("Corner:"):
            key, pattern = "corner", PATH_SCENE
        elif "slack" in text_line:
            key, pattern = "slack", SLACK
        elif text_line == "No paths found.":
            raise FlowBenchError(f"the {corner} report has no paths (line {number})")
        if key is None:
            continue
        match = pattern.fullmatch(text_line)
        if match is None or not paths or key in paths[-1]:
            raise FlowBenchError(f"unparsed line {number} of the {corner} report: {text_line!r}")
        if key == "slack":
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise FlowBenchError(f"line {number} of the {corner} report: slack {slack} marked {match.group(2)}")
            paths[-1]["slack"] = slack
        else:
            paths[-1][key] = match.group(1)

    worst = {}
    for path in paths:
        missing = [key for key in ("type", "corner", "slack") if key not in path]
        if missing:
            raise FlowBenchError(f"the path at line {path['line']} of the {corner} report has no "
                                 f"{', '.join(missing)}")
        if path["corner"] != corner:
            raise FlowBenchError(f"the {corner} report holds a path of corner {path['corner']} "
                                 f"(line {path['line']})")
        kind = "setup" if path["type"] == "max" else "hold"
        worst[kind] = min(worst.get(kind, path["slack"]), path["slack"])
    for kind in ("setup", "hold"):
        if kind not in worst:
            raise FlowBenchError(f"the {corner} report has no {kind} path")
    return worst


def route_violations(text):
    """Violations left by the detailed router after its last iteration."""
    counts = []
    for number, line in enumerate(text.splitlines(), start=1):
        if "Number of violations" in line:
            match = VIOLATIONS.search(line)
            if match is None:
                raise FlowBenchError(f"unparsed line {number} of the route log: {line.strip()!r}")
            counts.append(int(match.group(1)))
    if ROUTED not in text:
        raise FlowBenchError("the route log does not say that detail routing completed")
    if not counts:
        raise FlowBenchError("the route log has no violation count")
    return counts[-1]


def derate_pct(text):
    """Smallest early and late derate on cell and net delays, in percent."""
    factors = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = DERATE.fullmatch(line.strip())
        if match is None:
            continue
        words = match.group(1).split()
        sides = [word[1:] for word in words if word in ("-early", "-late")]
        kinds = [word[1:] for word in words if word in ("-cell_delay", "-net_delay", "-cell_check")]
        values = [word for word in words if not word.startswith("-")]
        known = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-rise", "-fall", "-data",
                 "-clock"}
        if len(sides) != 1 or len(values) != 1 or any(word.startswith("-") and word not in known
                                                       for word in words):
            raise FlowBenchError(f"unparsed derate on line {number}: {line.strip()!r}")
        try:
            factor = float(values[0])
        except ValueError:
            raise FlowBenchError(f"unparsed derate on line {number}: {line.strip()!r}") from None
        for kind in kinds or ("cell_delay", "net_delay"):
            key = (sides[0], kind)
            factors[key] = min(factors.get(key, factor), factor) if sides[0] == "late" else \
                max(factors.get(key, factor), factor)
    margins = []
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            if (side, kind) not in factors:
                raise FlowBenchError(f"the final constraints have no {side} derate on {kind.replace('_', ' ')}s")
            factor = factors[(side, kind)]
            margins.append(1.0 - factor if side == "early" else factor - 1.0)
    return round(100.0 * min(margins), 3)


def metric(metrics, key):
    if key not in metrics:
        raise FlowBenchError(f"the final metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
        raise FlowBenchError(f"the final metrics give {key} = {value!r}")
    return value


def design_size(metrics):
    """Cells other than fill and tap cells, and the core area, from the final metrics.

    The flow's stdcell count leaves fill cells out and keeps tap cells, so the
    classes must add up to it before the tap cells are taken off.
    """
    classes = {key[len(CLASS_KEY):]: metric(metrics, key) for key in metrics if key.startswith(CLASS_KEY)}
    missing = [name for name in PHYSICAL_ONLY if name not in classes]
    if missing:
        raise FlowBenchError(f"the final metrics have no {CLASS_KEY}{missing[0]}")
    counted = metric(metrics, CELL_COUNT_KEY)
    placed = sum(count for name, count in classes.items() if name != "fill_cell")
    if placed != counted:
        raise FlowBenchError(f"the cell classes add up to {placed} against {CELL_COUNT_KEY} = {counted}")
    cells = placed - classes["tap_cell"]
    area = metric(metrics, CORE_AREA_KEY)
    if cells <= 0 or area <= 0:
        raise FlowBenchError(f"the final metrics give {cells} cells in {area} um2")
    return {"cell_count": cells, "tap_cells": classes["tap_cell"], "core_area_um2": area}


def flow_cpu_seconds(logs):
    """User and system time that the flow's own stage logs record."""
    total, found = 0.0, 0
    for path in sorted(Path(logs).glob("*.log")):
        for user, system in FLOW_CPU.findall(path.read_text(errors="replace")):
            total += float(user) + float(system)
            found += 1
    if not found:
        raise FlowBenchError(f"no stage log under {logs} records its CPU time")
    return round(total, 1)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_file(path):
    path = Path(path)
    if not path.is_file():
        raise FlowBenchError(f"missing {path}")
    return path.read_text(errors="replace")


def figures_of(work):
    """Every figure of a finished flow under work."""
    reports, logs, results = (Path(work) / part / STAGE for part in ("reports", "logs", "results"))
    figures = {"route_violations": route_violations(read_file(logs / ROUTE_LOG))}
    for corner in CORNERS:
        slack = corner_slack(read_file(reports / f"6_final_{corner}.rpt"), corner)
        figures[f"setup_slack_{corner}_ns"] = slack["setup"]
        figures[f"hold_slack_{corner}_ns"] = slack["hold"]
    figures["derate_pct"] = derate_pct(read_file(results / FINAL_SDC))
    try:
        metrics = json.loads(read_file(logs / METRICS))
    except json.JSONDecodeError as error:
        raise FlowBenchError(f"unreadable {logs / METRICS}: {error}") from None
    figures |= design_size(metrics)
    figures["flow_cpu_seconds"] = flow_cpu_seconds(logs)
    return figures


def keep_reports(work, folder):
    """Copies of the corner reports beside the bench's own log."""
    reports = Path(work) / "reports" / STAGE
    for corner in CORNERS:
        shutil.copy(reports / f"6_final_{corner}.rpt", Path(folder) / f"6_final_{corner}.rpt")


def measure():
    """Run the flow from a clean work folder and read every figure from that run."""
    start, wall = cpu_seconds(), time.monotonic()

    # run.sh empties its work folder too, but FLOW_WORK could point it
    # elsewhere, so the bench names the folder and empties it itself.
    if WORK_DIR.exists():
        shutil.rmtree(WORK_DIR)
    subprocess.run(["sh", str(SCRIPT)], cwd=ROOT, check=True, env=os.environ | {"FLOW_WORK": str(WORK_DIR)})

    figures = figures_of(WORK_DIR)
    if "SIGNOFF_DIR" in os.environ:
        keep_reports(WORK_DIR, os.environ["SIGNOFF_DIR"])
    figures["wall_seconds"] = round(time.monotonic() - wall, 1)
    figures["cpu_seconds"] = round(cpu_seconds() - start, 1)
    return figures


if __name__ == "__main__":
    if sys.argv[1:]:
        sys.exit(f"flow: the bench takes no arguments and always runs the flow, not {' '.join(sys.argv[1:])}")
    sys.exit(report("flow", measure, (FlowBenchError, OSError, ValueError, subprocess.SubprocessError)))
