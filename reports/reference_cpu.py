# ------------------------------------------------------------------------------
# reference_cpu.py    Runs the frozen reference deck that sets L
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "reference"
MINUTES = 30

# the deck's own figures, which must hold for its CPU time to count
KNOWN = {"order_errors": 0, "bits_checked": 224, "measure_misses": 0}

SECONDS = re.compile(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


class ReferenceError(Exception):
    pass


def seconds_of(log):
    """R, ngspice's own CPU seconds of the reference run, from its log."""
    path = Path(log)
    if not path.is_file():
        raise ReferenceError(f"{path} is missing; the reference deck was not run")
    text = path.read_text(errors="replace")
    for name, value in KNOWN.items():
        found = re.findall(rf"(?m)^{name} = ([0-9.eE+-]+)\s*$", text)
        if not found or float(found[-1]) != value:
            raise ReferenceError(f"{path}: {name} is {found[-1] if found else 'not printed'}, not {value}")
    found = SECONDS.findall(text)
    if not found:
        raise ReferenceError(f"{path}: ngspice printed no 'Total analysis time'")
    seconds = float(found[-1])
    if not seconds > 0:
        raise ReferenceError(f"{path}: the reference run took {seconds} CPU s")
    return seconds


def prepare(out, kit):
    """Fresh copy of the deck in out, with the kit's path in its header."""
    if not (Path(kit) / "sky130A" / "libs.tech" / "combined" / "corners" / "tt.spice").is_file():
        raise ReferenceError(f"PDK_ROOT={kit} holds no SKY130 models at tt")
    shutil.rmtree(out, ignore_errors=True)
    shutil.copytree(DECK, out)
    header = out / "header.spice"
    header.write_text(header.read_text().replace("$PDK_ROOT", str(kit)))
    (out / "spiceinit").rename(out / ".spiceinit")


def run(out):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise ReferenceError("PDK_ROOT is not set")
    out = Path(out).resolve()
    prepare(out, kit)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(out)}
    with open(out / "run.log", "wb") as log:
        try:
            done = subprocess.run(["ngspice", "-b", "reference.sp"], cwd=out, env=environment, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=MINUTES * 60)
        except OSError as error:
            raise ReferenceError(f"ngspice did not start ({error})") from None
        except subprocess.TimeoutExpired:
            raise ReferenceError(f"ngspice had not finished the reference deck after {MINUTES} minutes") from None
    if done.returncode:
        raise ReferenceError(f"ngspice exited with {done.returncode}; see {out / 'run.log'}")
    return seconds_of(out / "run.log")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python -m reports.reference_cpu OUT_FOLDER", file=sys.stderr)
        return 2
    try:
        seconds = run(arguments[0])
    except ReferenceError as error:
        print(f"reference_cpu: {error}", file=sys.stderr)
        return 1
    print(f"reference_cpu_seconds = {seconds:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
