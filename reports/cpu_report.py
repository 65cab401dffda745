# ------------------------------------------------------------------------------
# cpu_report.py    CPU seconds of every bench run of a sign-off run
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

# A deck ends with ngspice's 'rusage time', whose figure is the CPU time used so
# far; the lane prints its own and its children's CPU time.
PATTERNS = (re.compile(r"(?m)^cpu_seconds = ([0-9.eE+-]+)"),
            re.compile(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)"))


def run_seconds(folder):
    for name in ("command.log", "run.log"):
        path = folder / name
        if path.is_file():
            for pattern in PATTERNS:
                found = pattern.findall(path.read_text(errors="replace"))
                if found:
                    return float(found[-1])
    return None


def main():
    if len(sys.argv) != 2:
        print("usage: python -m reports.cpu_report OUT_FOLDER_OF_SIGNOFF_RUN", file=sys.stderr)
        return 2
    spec = Path(sys.argv[1]) / "spec"
    runs = sorted(folder for folder in spec.glob("*/*") if folder.is_dir())
    if not runs:
        print(f"cpu_report: no bench runs under {spec}", file=sys.stderr)
        return 1
    missing, total = [], 0.0
    for folder in runs:
        seconds = run_seconds(folder)
        if seconds is None:
            missing.append(folder)
            print(f"{folder.parent.name:10s} {folder.name:28s} no CPU figure in its log")
            continue
        total += seconds
        print(f"{folder.parent.name:10s} {folder.name:28s} {seconds:9.1f} s")
    print(f"{'all':10s} {len(runs):3d} runs{'':20s} {total:9.1f} s")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
