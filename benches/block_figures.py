# ------------------------------------------------------------------------------
# block_figures.py    Transistor runs behind the model at one corner
# ------------------------------------------------------------------------------

from benches import clock_duty, driver_pulse
from model.blocks import BlockFigures
from model.superpose import TAPS
from model.taps import FULL_SCALE

# The corrector stays at its middle code, zero offset, until its loop is
# built, and the termination at its typical 50 ohm code.
TERM_CODE = 15
DCC_CODE  = 1 << (clock_duty.CODE_BITS - 1)


def unit_launch(pulses):
    """Launch pulses at one code step, sample 0 at the middle of the launch edge."""
    lead = int(round(-pulses.time_s[0] / driver_pulse.SAMPLE_S))
    return {tap: pulses.pulse_v[tap][lead:] / FULL_SCALE[tap] for tap in TAPS}


def measure(corner, source="schematic"):
    """The driver at full scale (pulses, edge, output impedance) and the clock's duty, at the corner.

    Returns the block figures and the driver run, whose pulses the lane also uses.
    """
    folder, header, netlist, vdd = corner["folder"], corner["header"], corner["netlist"], corner["vdd"]
    full = driver_pulse.simulate(header, netlist, folder / "pulse_full", FULL_SCALE["pre"], FULL_SCALE["main"],
                                 FULL_SCALE["post"], TERM_CODE, vdd)
    clock = clock_duty.simulate(header, netlist, folder / "clock_duty", DCC_CODE, vdd)
    blocks = BlockFigures(source=source, dt=driver_pulse.SAMPLE_S, launch=unit_launch(full), edge_s=full.edge_s,
                          output_ohm=full.output_ohm, output_f=full.output_f, duty_pct=clock.duty_pct)
    return blocks, full
