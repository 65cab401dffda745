# ------------------------------------------------------------------------------
# blocks.py    Block figures the model takes from transistor runs
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from model.superpose import TAPS

# ------------------------------------------------------------------------------
# Plausible ranges, outside which a figure is taken as garbled
# ------------------------------------------------------------------------------

EDGE_RANGE_S     = (5e-12, 200e-12)
OUTPUT_RANGE_OHM = (40.0, 250.0)
OUTPUT_RANGE_F   = (0.0, 5e-12)
DUTY_RANGE_PCT   = (40.0, 60.0)


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class BlockFigures:
    """What the model takes from the blocks at one corner.

    launch[tap] is the differential pad voltage into 100 ohm for a one-UI
    pulse at one code step of that tap, on a grid of dt from the middle of
    its launch edge. edge_s is the 20 to 80 % time of the main tap's step at
    the pads, output_ohm and output_f the driver's differential output
    resistance and capacitance in parallel, and duty_pct the duty of the
    2 GHz clock at the selector clock inputs.
    """

    source: str
    dt: float
    launch: dict
    edge_s: float
    output_ohm: float
    output_f: float
    duty_pct: float

    def __post_init__(self):
        if self.source not in ("schematic", "extracted layout"):
            raise BlockError(f"unknown source {self.source!r}")
        if not (np.isfinite(self.dt) and 0 < self.dt <= 5e-12):
            raise BlockError(f"time step {self.dt!r} is not a pulse grid")
        for tap in TAPS:
            pulse = self.launch.get(tap) if isinstance(self.launch, dict) else None
            if pulse is None:
                raise BlockError(f"the {tap} tap's launch pulse is missing")
            pulse = np.asarray(pulse, float)
            if pulse.ndim != 1 or len(pulse) < 10 or not np.all(np.isfinite(pulse)):
                raise BlockError(f"the {tap} tap's launch pulse is garbled")
            if np.abs(pulse).max() <= 0:
                raise BlockError(f"the {tap} tap's launch pulse is empty")
        for name, value, (low, high) in (("edge_s", self.edge_s, EDGE_RANGE_S),
                                         ("output_ohm", self.output_ohm, OUTPUT_RANGE_OHM),
                                         ("output_f", self.output_f, OUTPUT_RANGE_F),
                                         ("duty_pct", self.duty_pct, DUTY_RANGE_PCT)):
            if value is None or not np.isfinite(value) or not low <= value <= high:
                raise BlockError(f"{name} = {value!r} is missing or outside {low:g} to {high:g}")

    @property
    def output(self):
        return self.output_ohm, self.output_f

    @property
    def duty_shift_ui(self):
        """Delay of every odd launch edge, in UI.

        Bit 0 leaves the main selector on a falling edge of the 2 GHz clock,
        so even bits take the low phase, and a high phase of D of the period
        makes the even bits 2 (1 - D) UI long.
        """
        return 1.0 - 2.0 * self.duty_pct / 100.0

    def figures(self):
        """The block figures as the benches print them."""
        return {"block_edge_ps": round(self.edge_s * 1e12, 2), "block_output_ohm": round(self.output_ohm, 2),
                "block_output_ff": round(self.output_f * 1e15, 1), "block_duty_pct": round(self.duty_pct, 3)}
