# ------------------------------------------------------------------------------
# corner.py    Corner of a command bench from the sign-off tool
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path


class CornerError(RuntimeError):
    pass


def environment():
    """Model header, cell netlist, run folder, supply and temperature that signoff gives a command bench."""
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as missing:
        raise CornerError(f"{missing} is not set; run the bench through signoff sim or signoff run") from None


def report(bench, measure, errors):
    """Print the figures of measure() as name = value lines, or the error; returns the exit status."""
    try:
        figures = measure()
    except (CornerError, *errors) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0
