# ------------------------------------------------------------------------------
# block_figures.py    Transistor runs behind the model at one corner
# ------------------------------------------------------------------------------

from benches import clock_duty, driver_pulse
from model.blocks import BlockFigures
from model.superpose import TAPS
from model.taps import FULL_SCALE


def unit_launch(pulses):
    """Launch pulses at one code step, sample 0 at the middle of the launch edge."""
    lead = int(round(-pulses.time_s[0] / driver_pulse.SAMPLE_S))
    return {tap: pulses.pulse_v[tap][lead:] / FULL_SCALE[tap] for tap in TAPS}


def measure(corner, term_code, dcc_code, source="schematic"):
    """The driver at full scale (pulses, edge, output impedance) and the clock's duty, at the corner.

    The loads stand at the termination code and the corrector at its code,
    both as the logic found them. Returns the block figures and the driver
    run, whose pulses the lane also uses.
    """
    folder, header, netlist, vdd = corner["folder"], corner["header"], corner["netlist"], corner["vdd"]
    full = driver_pulse.simulate(header, netlist, folder / "pulse_full", FULL_SCALE["pre"], FULL_SCALE["main"],
                                 FULL_SCALE["post"], term_code, vdd)
    clock = clock_duty.simulate(header, netlist, folder / "clock_duty", dcc_code, vdd)
    blocks = BlockFigures(source=source, dt=driver_pulse.SAMPLE_S, launch=unit_launch(full), edge_s=full.edge_s,
                          output_ohm=full.output_ohm, output_f=full.output_f, duty_pct=clock.duty_pct)
    return blocks, full
