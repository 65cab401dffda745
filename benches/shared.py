# ------------------------------------------------------------------------------
# shared.py    Constants shared by the lane and clock benches
# ------------------------------------------------------------------------------

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CODE_BITS     = 8           # corrector code
CLOCK_EDGE    = 30e-12      # 20-80 % of the CML bench clocks is about 18 ps
CLOCK_SOURCE  = 50          # ohm, each clock pin
CODE_SOURCE   = 1000        # ohm, each static code bit


# ------------------------------------------------------------------------------
# Logic sources
# ------------------------------------------------------------------------------

def makefile_list(name, text=None):
    """File names of one source list of the Makefile, with $(RTL) expanded."""
    if text is None:
        text = (ROOT / "Makefile").read_text()
    lines = {}
    for line in text.replace("\\\n", " ").splitlines():
        key, sep, value = line.partition(":=")
        if sep:
            lines[key.strip()] = value.split()
    if name not in lines:
        raise KeyError(f"no {name} list in the Makefile")
    names = []
    for item in lines[name]:
        if item.startswith("$(") and item.endswith(")"):
            names += makefile_list(item[2:-1], text)
        else:
            names.append(Path(item).name)
    return names


# the flow reads the same list
LOGIC_SOURCES = tuple(makefile_list("LOGIC"))
