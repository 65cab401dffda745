# ------------------------------------------------------------------------------
# duty.py    Duty cycle of a differential clock
# ------------------------------------------------------------------------------

import numpy as np

from measure.waveforms import MeasureError, check_finite_scalar, check_waveform, crossing_times

# Each period between two rising crossings must lie this close to the nominal
# one, so a lost edge or a glitch fails instead of reading as a duty error.
PERIOD_TOLERANCE = 0.1


def duty_cycle_pct(time, volts, period, settle, periods):
    """Share of each period in which volts is above zero, in percent.

    The average is taken over whole periods from the first rising zero
    crossing at or after settle, and the crossings are interpolated linearly.
    """
    time, volts = check_waveform(time, volts, "clock")
    period = check_finite_scalar(period, "period")
    settle = check_finite_scalar(settle, "settle")
    if period <= 0:
        raise MeasureError(f"period must be positive, not {period}")
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise MeasureError(f"periods must be a whole number of at least 1, not {periods!r}")
    periods = int(periods)
    if not time[0] <= settle < time[-1]:
        raise MeasureError(f"settle time {settle:.4e} s lies outside the waveform "
                           f"({time[0]:.4e} to {time[-1]:.4e} s)")

    # record length
    needed = settle + (periods + 1) * period
    if time[-1] < needed:
        raise MeasureError(f"clock ends at {time[-1]:.4e} s, but {periods} whole periods after "
                           f"{settle:.4e} s need it to run to {needed:.4e} s")

    # crossings in the window
    rising = crossing_times(time, volts, 0.0, "rising")
    falling = crossing_times(time, volts, 0.0, "falling")
    rising = rising[rising >= settle]
    if rising.size < periods + 1:
        raise MeasureError(f"{rising.size} rising crossings after {settle:.4e} s, "
                           f"{periods + 1} needed")
    if rising[0] > settle + period * (1 + PERIOD_TOLERANCE):
        raise MeasureError(f"no rising crossing within one period of {settle:.4e} s")
    rising = rising[:periods + 1]

    spans = np.diff(rising)
    off = np.flatnonzero(np.abs(spans / period - 1) > PERIOD_TOLERANCE)
    if off.size:
        first = off[0]
        raise MeasureError(f"period from {rising[first]:.4e} s lasts {spans[first]:.4e} s, "
                           f"not {period:.4e} s: a crossing is missing or extra")

    # one falling crossing in each period
    high = 0.0
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling crossings between the rising ones at "
                               f"{start:.4e} s and {stop:.4e} s, one expected")
        high += inside[0] - start

    return float(100.0 * high / (rising[-1] - rising[0]))
