# ------------------------------------------------------------------------------
# shared.py    Constants and logic facts shared by the benches
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CODE_BITS     = 8           # corrector code
CLOCK_EDGE    = 30e-12      # 20-80 % of the CML bench clocks is about 18 ps
CLOCK_SOURCE  = 50          # ohm, each clock pin
CODE_SOURCE   = 1000        # ohm, each static code bit

# Extraction gives capacitance only, so the benches of the driver put this in
# series with each of its supply pins. The drawn straps must stay at or below it.
DRIVER_SUPPLY_OHM = 0.3     # ohm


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


# ------------------------------------------------------------------------------
# Loop wait
# ------------------------------------------------------------------------------

RTL_DIR         = ROOT / "rtl"
SYNCHRONISER    = "synchroniser.sv"
SEARCH          = "cal_search.sv"
CLOCK_PERIOD_NS = 4.0       # logic clock, 250 MHz
LAUNCH_NS       = 0.5       # code or swap after its clock edge, as the logic's flip-flops give it

# The comparator is clocked one period before the synchroniser samples its q,
# so it takes a whole period out of the wait. Its q needs up to 3.5 ns of that
# period (row comparator_settle).
COMPARATOR_NS   = CLOCK_PERIOD_NS


class WaitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Wait:
    """Clock edges from a code or swap change to the synchroniser's first sample of the decision on it."""

    cycles: int
    settle_cycles: int
    stages: int

    @property
    def ns(self):
        return self.cycles * CLOCK_PERIOD_NS

    def margin_ns(self, settle_ns):
        """What is left of the wait once the change has launched, the input has settled and the comparator decided."""
        return self.ns - LAUNCH_NS - COMPARATOR_NS - settle_ns


def parameter(path, name):
    """The integer default of one `parameter int` of a SystemVerilog file, written exactly once."""
    path = Path(path)
    if not path.is_file():
        raise WaitError(f"missing {path}")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    values = re.findall(rf"\b(?:parameter|localparam)\s+int\s+{name}\s*=\s*([^,;)]*)", text)
    if len(values) != 1:
        raise WaitError(f"{path.name} declares {name} {len(values)} times, not once")
    value = values[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise WaitError(f"{name} = {value!r} in {path.name} is not a plain number")
    return int(value)


def loop_wait(loop_file, rtl_dir=RTL_DIR):
    """The wait of the loop in loop_file: its SETTLE_CYCLES less the synchroniser's STAGES and the search's decision register."""
    rtl_dir = Path(rtl_dir)
    settle = parameter(rtl_dir / loop_file, "SETTLE_CYCLES")
    stages = parameter(rtl_dir / SYNCHRONISER, "STAGES") + parameter(rtl_dir / SEARCH, "DECISION_REGISTERS")
    if stages < 1:
        raise WaitError(f"the synchroniser and the search register the decision {stages} times")
    if settle - stages < 1:
        raise WaitError(f"{loop_file} settles for {settle} cycles, which the decision's {stages} registers use up")
    return Wait(cycles=settle - stages, settle_cycles=settle, stages=stages)


# ------------------------------------------------------------------------------
# Search paths of cal_search
# ------------------------------------------------------------------------------

def search_path(trip, codes):
    """Codes that one search reads when every code below trip decides 1."""
    top, probe = codes - 1, codes // 2
    path = [0, top]
    if trip == 0 or trip >= codes:
        return path[:1] if trip == 0 else path
    code = probe
    while probe:
        path.append(code)
        kept = code if code < trip else code & ~probe
        probe >>= 1
        code = kept | probe
    return path


def previous_code(code, swap, fallback, last_straight, codes):
    """Code held before this one on a search path."""
    top = codes - 1
    if code == 0:
        return fallback if swap == 0 else last_straight
    if code == top:
        return 0
    if code == codes // 2:
        return top
    probe = code & -code
    return (code & ~(3 * probe)) | (2 * probe)

