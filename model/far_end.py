# ------------------------------------------------------------------------------
# far_end.py    Launch pulses carried to the victim far end
# ------------------------------------------------------------------------------

import numpy as np

from channel import LANE_DELAY
from channel.response import far_end_transfer, model_response, source_reflection
from model.superpose import TAPS, FarEndPulses

RECORD = 64e-9          # s, holds the line delay and the skin-effect tail
SOURCES = {"victim": "victim", "left": "a1", "right": "a2"}


def far_end_pulses(launch, dt, ui, delay=LANE_DELAY, variant="18db", response=None, output=None):
    """Far-end victim responses to the launch pulses of each tap.

    launch[tap] is the differential pad voltage of the victim driver into a
    matched 100 ohm load for a one-UI pulse at one code step, sample 0 at the
    pulse's launch, so the wave it sends into a matched line is twice the
    pad voltage. output is the driver's differential output impedance as
    (R in ohm, C in F) in parallel, which sets how the near end reflects the
    waves that come back; None takes a matched driver. The aggressors are the
    same driver on the neighbouring pairs.
    """
    count = int(round(RECORD / dt))
    count += count % 2
    if any(len(launch[tap]) > count for tap in TAPS):
        raise ValueError("a launch pulse is longer than the record")
    frequency = np.fft.rfftfreq(count, d=dt)
    response = response or model_response(variant, delay)
    scattering = response(frequency)
    source = None if output is None else source_reflection(frequency, *output)
    spectra = {tap: np.fft.rfft(2.0 * np.asarray(launch[tap], float), n=count) for tap in TAPS}

    pulses = {}
    for name, pair in SOURCES.items():
        transfer = far_end_transfer(frequency, scattering, launch=pair, observe="victim", source=source)
        pulses[name] = {tap: np.fft.irfft(transfer * spectra[tap], n=count) for tap in TAPS}
    return FarEndPulses(dt, ui, pulses["victim"], pulses["left"], pulses["right"])
