# ------------------------------------------------------------------------------
# shared.py    Constants shared by the lane and clock benches
# ------------------------------------------------------------------------------

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CODE_BITS     = 8           # corrector code
CLOCK_EDGE    = 30e-12      # 20-80 % of the CML bench clocks is about 18 ps
CLOCK_SOURCE  = 50          # ohm, each clock pin
CODE_SOURCE   = 1000        # ohm, each static code bit
