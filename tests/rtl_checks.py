# ------------------------------------------------------------------------------
# rtl_checks.py    Synthesis, testbench output and mutation checks
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from stimulus import words

YOSYS_TIMEOUT_S = 300
SLANG_CLEAN     = "Build succeeded: 0 errors, 0 warnings"
LATCH_CELLS     = "t:$dlatch t:$adlatch t:$dlatchsr t:$sr t:$_DLATCH_* t:$_DLATCHSR_* t:$_SR_*"

CELL       = re.compile(r"\s+(\d+)\s+(\$\S+)\s*")
CELL_TOTAL = re.compile(r"\s+(\d+)\s+cells\s*")

# value forms a testbench figure may take
VALUES = {
    "count":   (r"\d+", int),
    "integer": (r"-?\d+", int),
    "decimal": (r"-?\d+(?:\.\d+)?", float),
}


# ------------------------------------------------------------------------------
# Testbench output
# ------------------------------------------------------------------------------

def bench_lines(lines, bench):
    """Lines a testbench printed before its pass line, which must be the last."""
    if not lines or lines[-1] != f"{bench}: PASS":
        raise AssertionError(f"{bench} did not end with its pass line:\n" + "\n".join(lines[-20:]))
    return lines[:-1]


def bench_figures(lines, bench, names, values="count", extra=False):
    """Figures of a passing testbench that prints only `name = value` lines.

    Every listed name must be printed once. Names that are not listed fail
    unless extra is set.
    """
    form, convert = VALUES[values]
    pattern = re.compile(rf"([a-z_]+) = ({form})")

    figures = {}
    for text in bench_lines(lines, bench):
        match = pattern.fullmatch(text)
        if match is None:
            raise AssertionError(f"unparsed line from {bench}: {text!r}")
        if match.group(1) in figures:
            raise AssertionError(f"{bench} printed {match.group(1)} twice")
        figures[match.group(1)] = convert(match.group(2))

    missing = set(names) - set(figures)
    unlisted = set(figures) - set(names)
    if missing or (unlisted and not extra):
        raise AssertionError(f"{bench} printed figures {sorted(figures)}, "
                             f"expected {sorted(names)}")
    return figures


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

def cell_counts(text, total_required=True):
    """Cell total and counts by type from the Yosys statistics.

    With total_required the total line must be present and equal the sum of
    the types. Without it the total is None when the line is missing.
    """
    total = None
    cells = {}
    for line in text.splitlines():
        match = CELL.fullmatch(line)
        if match:
            cells[match.group(2)] = int(match.group(1))
            continue
        match = CELL_TOTAL.fullmatch(line)
        if match:
            total = int(match.group(1))

    if not cells or (total_required and total is None):
        raise AssertionError("no cell counts in the statistics")
    if total_required and sum(cells.values()) != total:
        raise AssertionError(f"cell types add to {sum(cells.values())}, the total is {total}")
    return total, cells


def flop_count(cells):
    return sum(count for name, count in cells.items() if "DFF" in name)


def synthesise(sources, work, top, fsm=True, slang_clean=True, total_required=True):
    """Synthesise top from the sources with Yosys and return its cell total and types.

    A Yosys error or warning, a failed design check and any latch always fail.
    With slang_clean the slang front end must also report a build without
    warnings. With fsm False the state machines keep their own encoding.
    """
    if shutil.which("yosys") is None:
        raise AssertionError("yosys is not installed")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    stat_file = work / f"{top}.stat"

    files = " ".join(str(Path(source).resolve()) for source in sources)
    options = "" if fsm else "-nofsm "
    script = (f"read_slang {files} --top {top}; synth {options}-top {top}; check -assert; "
              f"tee -q -o {stat_file} stat; select -assert-none {LATCH_CELLS}")
    ran = subprocess.run(["yosys", "-p", script], capture_output=True, text=True,
                         timeout=YOSYS_TIMEOUT_S)
    log = ran.stdout + ran.stderr
    (work / f"{top}.log").write_text(log)

    # failures in the log
    errors = [text for text in log.splitlines() if "ERROR" in text]
    if ran.returncode != 0:
        raise AssertionError(f"yosys failed on {top} (exit {ran.returncode}):\n"
                             + "\n".join(errors) + f"\n{log[-3000:]}")
    if "ERROR" in log:
        raise AssertionError(f"yosys reported an error on {top}:\n" + "\n".join(errors))
    warnings = [text for text in log.splitlines() if text.startswith("Warning:")]
    if warnings:
        raise AssertionError(f"yosys warned on {top}:\n" + "\n".join(warnings))
    if slang_clean and SLANG_CLEAN not in log:
        raise AssertionError(f"slang reported warnings on {top}")

    # cell types
    total, cells = cell_counts(stat_file.read_text(), total_required)
    latches = [name for name in cells if "LATCH" in name.upper() or "_SR_" in name]
    if latches:
        raise AssertionError(f"latches in {top}: {', '.join(latches)}")
    return total, cells


# ------------------------------------------------------------------------------
# Mutations
# ------------------------------------------------------------------------------

def copy_rtl(work):
    copy = Path(work) / "rtl"
    shutil.copytree(words.RTL_DIR, copy)
    return copy


def set_parameter(path, name, value):
    """Give the one `parameter int name` of a source the default value, written as given."""
    text = path.read_text()
    pattern = rf"(\bparameter\s+int\s+{name}\s*=\s*)\d+"
    if len(re.findall(pattern, text)) != 1:
        raise AssertionError(f"{path.name} does not declare {name} once")
    path.write_text(re.sub(pattern, lambda found: found.group(1) + value, text))


def edit(path, old, new):
    """Replace old, which must occur exactly once in the file, by new."""
    text = path.read_text()
    if text.count(old) != 1:
        raise AssertionError(f"{old!r} no longer matches {path.name}")
    path.write_text(text.replace(old, new))


def check_mutation(work, file_name, old, new, top, sources, check):
    """Plant one edit in a copy of the RTL and require check(copy, run) to fail.

    The mutant is compiled first from sources(copy) with top, so that it must be
    caught for its behaviour and not for a syntax error.
    """
    work = Path(work)
    copy = copy_rtl(work)
    edit(copy / file_name, old, new)
    words.run_icarus(top, sources(copy), work / "compile")

    with pytest.raises((AssertionError, words.WordsError)):
        check(copy, work / "run")
