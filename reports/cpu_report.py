# ------------------------------------------------------------------------------
# cpu_report.py    CPU of every sign-off run, in units of L
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from reports import reference_cpu

UNIT = 23
RULE = "-" * 78

# A deck ends with ngspice's 'rusage time', whose figure is the CPU time used so
# far; the lane prints its own and its children's CPU time.
PATTERNS = (re.compile(r"(?m)^cpu_seconds = ([0-9.eE+-]+)"),
            re.compile(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)"))

# ------------------------------------------------------------------------------
# Budgets of the plan, in L
# ------------------------------------------------------------------------------

# These are printed beside each share and gate nothing.
BUDGETS = {"lane": 4.5, "corrector": 2.5, "driver": 1.0, "termination": 1.0, "budget": 1.0, "flow": 1.0}
DRIVER_DRAWN = 1.5
REST = 1.5
DRAWN_CELLS = ("tx_driver", "cml_mux2")
WHOLE, WHOLE_DRAWN = 11.0, 13.0


class CpuError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def run_seconds(folder):
    for name in ("command.log", "run.log"):
        path = folder / name
        if path.is_file():
            for pattern in PATTERNS:
                found = pattern.findall(path.read_text(errors="replace"))
                if found:
                    return float(found[-1])
    return None


def bench_runs(folder):
    """(group, label, run folder) of every bench run, fault runs included."""
    runs = [(bench.name, f"{bench.name} {run.name}", run)
            for bench in sorted((folder / "spec").glob("*")) if bench.is_dir()
            for run in sorted(bench.glob("*")) if run.is_dir()]
    for fault in sorted((folder / "faults").glob("*")):
        runs += [("faults", f"fault {fault.name}: {bench.name} {run.name}", run)
                 for bench in sorted((fault / "run" / "spec").glob("*")) if bench.is_dir()
                 for run in sorted(bench.glob("*")) if run.is_dir()]
    return runs


def total_seconds(folder):
    """CPU of the whole signoff run and every tool under it, as GNU time wrote it."""
    path = folder / "cpu.txt"
    if not path.is_file():
        raise CpuError(f"{path} is missing; run the configuration through make signoff, which times it")
    text = path.read_text(errors="replace")
    parts = [re.findall(rf"(?m)^{name}_seconds = ([0-9.]+)\s*$", text) for name in ("user", "system")]
    if not all(len(found) == 1 for found in parts):
        raise CpuError(f"{path} does not hold one user and one system time")
    return sum(float(found[0]) for found in parts)


def is_drawn(folder, cell):
    """Whether the run simulated the cell from its layout rather than its schematic."""
    return (folder / "netlists" / f"{cell}.spice").is_file()


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(reference, folders, write=print):
    """Print the table; return the number of runs and folders that gave no CPU figure."""
    seconds = reference_cpu.seconds_of(reference)
    unit = UNIT * seconds
    write(f"Reference deck: R = {seconds:.1f} CPU s (ngspice), L = {UNIT} R = {unit:.1f} CPU s")

    groups, problems, drawn = {}, 0, set()
    whole = seconds
    for folder in folders:
        write("")
        write(f"Configuration {folder.name}")
        write(RULE)
        if not folder.is_dir():
            write(f"{'':4s}no run folder {folder}")
            problems += 1
            continue
        measured = 0.0
        for group, label, run in bench_runs(folder):
            figure = run_seconds(run)
            if figure is None:
                write(f"{'':4s}{label:52s} no CPU figure in its log")
                problems += 1
                continue
            measured += figure
            groups[group] = groups.get(group, 0.0) + figure
            write(f"{'':4s}{label:52s} {figure:9.1f} s")
        drawn |= {cell for cell in DRAWN_CELLS if is_drawn(folder, cell)}
        try:
            total = total_seconds(folder)
        except CpuError as error:
            write(f"{'':4s}{error}")
            problems += 1
            total = measured
        else:
            other = total - measured
            groups[f"{folder.name}: signoff and its tools"] = other
            write(f"{'':4s}{'signoff and its own tools (DRC, LVS, extraction)':52s} {other:9.1f} s")
        whole += total
        write(f"{'':4s}{'total':52s} {total:9.1f} s {total / unit:6.2f} L")

    write("")
    write(f"{'Share of each bench':36s} {'CPU s':>9s} {'L':>7s} {'budget L':>9s}")
    write(RULE)
    for group, budget in BUDGETS.items():
        if group == "driver" and "tx_driver" in drawn:
            budget = DRIVER_DRAWN
        figure = groups.pop(group, 0.0)
        write(f"{group:36s} {figure:9.1f} {figure / unit:7.2f} {budget:9.1f}")
    rest = seconds + sum(groups.values())
    write(f"{'the rest':36s} {rest:9.1f} {rest / unit:7.2f} {REST:9.1f}")
    for group, figure in sorted(groups.items()) + [("reference deck", seconds)]:
        write(f"{'':4s}{group:32s} {figure:9.1f} {figure / unit:7.2f}")
    whole_budget, when = (WHOLE_DRAWN, "with drawn blocks") if drawn else (WHOLE, "before layout")
    write(f"{'whole run':36s} {whole:9.1f} {whole / unit:7.2f} {whole_budget:9.1f} ({when})")
    return problems


def main(arguments=None):
    parser = argparse.ArgumentParser(description="CPU of every sign-off run, in units of L.")
    parser.add_argument("--reference", type=Path, required=True, help="log of the reference deck's run")
    parser.add_argument("folders", type=Path, nargs="+", help="each configuration's sign-off run folder")
    options = parser.parse_args(arguments)
    try:
        problems = report(options.reference, options.folders)
    except reference_cpu.ReferenceError as error:
        print(f"cpu_report: {error}", file=sys.stderr)
        return 1
    if problems:
        print(f"cpu_report: {problems} runs or folders gave no CPU figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
