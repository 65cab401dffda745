# ------------------------------------------------------------------------------
# results_table.py    README results table from a sign-off run
# ------------------------------------------------------------------------------

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

from reports import run_source

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- results begin -->", "<!-- results end -->"
HEADER = ["Row", "Limit", "Worst value", "Where", "Source", "Bits", "Status"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# benches that drive no data pattern, and so print no bit count
NO_DATA_PATTERN = {"comparator", "corrector", "dcc", "flow", "logic", "mult", "termination"}


class ResultsError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration and run
# ------------------------------------------------------------------------------

def config_rows(path):
    """Every [[spec]] row of the configuration and its included limits, in order."""
    own = tomllib.loads(path.read_text())
    locked = tomllib.loads((ROOT / own["include"]).read_text()) if "include" in own else {}
    return locked.get("spec", []) + own.get("spec", [])


def read_table(path):
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    rows = []
    for index, line in enumerate(lines, start=1):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(TABLE_COLUMNS):
            raise ResultsError(f"{path}:{index}: not a line of {len(TABLE_COLUMNS)} cells: {line}")
        if index == 1 and cells != TABLE_COLUMNS:
            raise ResultsError(f"{path}: header is not {' | '.join(TABLE_COLUMNS)}")
        if index > 2:
            row = dict(zip(TABLE_COLUMNS, cells))
            row["stretch"] = row["Status"].endswith("(stretch)")
            rows.append(row)
    return rows


def read_values(path):
    values = {}
    with path.open(newline="") as handle:
        for entry in csv.DictReader(handle):
            if not entry.get("row") or not entry.get("netlist"):
                raise ResultsError(f"{path}: a line without a row or a netlist: {entry}")
            values.setdefault(entry["row"], []).append(entry)
    return values


def read_report(path):
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        items = report["checks"]["spec"]["items"]
        notes = report["checks"]["spec"]["notes"]
        rows = {item["name"]: item for item in items if "/" not in item["name"] and item["status"]}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ResultsError(f"{path}: no verdict or spec check with items and notes ({error!r})") from None
    stretch = [found[1] for note in notes if (found := re.match(r"stretch row (\w+),", note))]
    return verdict, rows, stretch


def run_rows(run, config):
    """The run's table rows, each with its name, report item and values."""
    if not run.is_dir():
        raise ResultsError(f"run folder {run} is missing; run signoff run first")
    paths = {name: run / name for name in ("report.json", "spec/table.md", "spec/values.csv")}
    for path in paths.values():
        if not path.is_file():
            raise ResultsError(f"{path} is missing; the run folder holds no finished sign-off run")
    verdict, items, stretch = read_report(paths["report.json"])
    table = read_table(paths["spec/table.md"])
    values = read_values(paths["spec/values.csv"])

    # The table carries no row names. Ordinary rows are named by the report's items and stretch rows by
    # its notes, both in the configuration's order.
    ordinary, stretched = iter(items), iter(stretch)
    for row in table:
        row["name"] = next(stretched if row["stretch"] else ordinary, None)
    names = [row["name"] for row in table]
    expected = [row["name"] for row in config]
    if names != expected or len(items) + len(stretch) != len(table):
        raise ResultsError(f"{run}: the run's rows ({len(table)} in table.md, {len(items)} report items, "
                           f"{len(stretch)} stretch notes) are not the {len(expected)} rows of the "
                           "configuration; run signoff run again")
    for row, configured in zip(table, config):
        if "about" in configured and row["Row"] != configured["about"]:
            raise ResultsError(f"{paths['spec/table.md']}: the line of row {row['name']} reads "
                               f"'{row['Row']}', not its description in the configuration")
        row["item"] = items.get(row["name"])
        row["bench"] = configured["figure"].split(".")[0]
        row["values"] = values.get(row["name"], [])
    return verdict, table


# ------------------------------------------------------------------------------
# Bench logs
# ------------------------------------------------------------------------------

def logs(run, bench):
    return sorted((run / "spec" / bench).glob("*/*.log"))


def bits_of(run, bench):
    """Bits the bench simulated, from its first run's log."""
    for log in logs(run, bench):
        found = re.search(r"(?m)^\s*bits_(?:simulated|checked)\s*=\s*([0-9.]+)", log.read_text(errors="replace"))
        if found:
            return str(int(float(found[1])))
    if bench in NO_DATA_PATTERN:
        return "none (no data pattern)"
    return None


def source_of(run, bench, netlists):
    """Where the figures come from: the netlist, the model on its blocks, the RTL or the kit's devices."""
    netlist = " and ".join(netlists)
    for log in logs(run, bench):
        found = re.search(r"(?m)^\s*source\s*=\s*(\w+)", log.read_text(errors="replace"))
        if found and found[1] == "model":
            return f"model on {netlist} blocks"
        if found and found[1] == "rtl":
            return "RTL in Icarus"
        if found and found[1] == "kit_devices":
            return "ngspice on the kit's devices"
        if found:
            break
    return netlist


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def status_of(row):
    """The report's own status of the row, in the words of its table."""
    words, item = row["Status"], row["item"]
    if row["stretch"]:
        return words.replace(" (stretch)", ", stretch, gates nothing")
    if item["status"] == "pass" and not words.startswith("met"):
        raise ResultsError(f"row {row['name']}: the report passes it but its table reads '{words}'")
    if item["status"] != "pass" and not words.startswith("missed"):
        words = f"{item['status']}: {item['text']}"
    if item.get("pending"):
        words += ", pending"
    return words


def table(run, config):
    verdict, rows = run_rows(run, config)
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "|".join("---" for _ in HEADER) + "|"]
    for row in rows:
        if not row["Worst"] or not row["values"]:
            raise ResultsError(f"row {row['name']} has no value in {run} ({row['Status']}); the table "
                               "needs a run that measured every row")
        bits = bits_of(run, row["bench"])
        if bits is None:
            raise ResultsError(f"row {row['name']} has no bit count: no log under {run}/spec/{row['bench']} "
                               "prints bits_simulated or bits_checked")
        netlists = sorted({entry["netlist"] for entry in row["values"]})
        limit = f"{row['Limit'].replace(', ', ' and ')} {row['Unit']}".strip()
        lines.append(f"| {row['name']} | {limit} | {row['Worst']} | {row['Where']} | "
                     f"{source_of(run, row['bench'], netlists)} | {bits} | {status_of(row)} |")
    return verdict, "\n".join(lines)


def block(run, config):
    verdict, text = table(run, config)
    try:
        commit, clean = run_source.read(run)
    except run_source.SourceError as error:
        raise ResultsError(str(error)) from None
    tree = "a clean tree" if clean else "uncommitted changes in the tree"
    return (f"{BEGIN}\n<!-- generated by python -m reports.results_table; do not edit by hand -->\n\n"
            f"The table was generated from the sign-off run of commit {commit} (SIGNOFF {verdict}), "
            f"made on {tree}.\n\n"
            f"{text}\n\n{END}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the README's results table from a sign-off run.")
    parser.add_argument("run", type=Path, help="sign-off run folder, holding report.json and spec/")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "cotbin.toml")
    options = parser.parse_args(arguments)
    text = options.readme.read_text()
    if BEGIN not in text or END not in text:
        print(f"results_table: {options.readme} has no results markers", file=sys.stderr)
        return 1
    try:
        generated = block(options.run, config_rows(options.config))
    except ResultsError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    options.readme.write_text(head + generated + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
