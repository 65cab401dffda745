# ------------------------------------------------------------------------------
# corner.py    Corner of a command bench from the sign-off tool
# ------------------------------------------------------------------------------

import os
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
