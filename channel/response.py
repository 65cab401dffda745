# ------------------------------------------------------------------------------
# response.py    Terminated far-end responses of a 12-port
# ------------------------------------------------------------------------------

# A response function maps frequencies (Hz) to a (nf, 12, 12) S array in
# the port order of channel.cable.  Every near end is driven through 50 ohm
# per side, so the incident wave of a near port is its source voltage in
# wave-voltage units (A = V + 50 I).
import numpy as np

from channel import cable, fit

# ------------------------------------------------------------------------------
# Terminations
# ------------------------------------------------------------------------------

R_RECEIVER = 100.0             # ohm, differential, floating
C_RECEIVER = 200e-15           # F per side to ground


def load_reflection(f, load="receiver"):
    """6x6 reflection of the far-end loads at 50 ohm, shape (nf, 6, 6).

    'receiver' is 100 ohm across each pair and 200 fF per side to ground.
    'matched' is 50 ohm per side to ground.
    """
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if load == "matched":
        return np.zeros((len(f), 6, 6), dtype=complex)
    if load != "receiver":
        raise ValueError(f"unknown load {load!r}")
    g = 1.0 / R_RECEIVER
    y_pair = np.array([[g, -g], [-g, g]], dtype=complex)
    y = np.zeros((len(f), 6, 6), dtype=complex)
    for p, n in cable.PAIRS.values():
        y[:, [p, p, n, n], [p, n, p, n]] += y_pair[[0, 0, 1, 1], [0, 1, 0, 1]]
        y[:, [p, n], [p, n]] += (2j * np.pi * f * C_RECEIVER)[:, None]
    eye = np.eye(6)
    z0y = cable.Z0_PORT * y
    return np.linalg.solve(eye + z0y, eye - z0y)


def launch_vector(pair):
    """Source voltages of a unit differential launch on a pair."""
    vector = np.zeros(6)
    p, n = cable.PAIRS[pair]
    vector[p], vector[n] = 0.5, -0.5
    return vector


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------

def cable_response(variant="18db", delay=None):
    """Response function of the cable's own S-parameters.

    With `delay` the transmission blocks are moved from the fit delay to
    `delay`, as the model's line delay moves them, and the reflection
    blocks are left as they are.
    """
    length = cable.VARIANTS[variant]

    def evaluate(f):
        s = cable.line_s_parameters(f, length)
        if delay is None:
            return s
        return fit.advance(f, s, fit.fit_delay(length) - delay)

    return evaluate


def model_response(variant="18db", delay=None, build_dir=fit.BUILD_DIR):
    """Response function of the fitted model with line delay `delay`."""
    model = fit.load_fit(variant, build_dir)
    return lambda f: model.s_response(f, delay)


def far_end_transfer(f, s, launch="victim", load="receiver", observe="victim", source=None):
    """Differential far-end voltage of `observe` per volt of differential
    source on `launch`, from an S array s of shape (nf, 12, 12).

    `source` is the reflection of every near-end source against 50 ohm,
    shape (nf,), or None for matched sources. The launch is given as the
    wave that the source sends into a matched 50 ohm port, so `source` only
    changes what the near end does with the waves that come back.
    """
    gamma = load_reflection(f, load)
    eye = np.eye(6)
    if source is None:
        s_fn = s[:, 6:, :6]
        s_ff = s[:, 6:, 6:]
        incident = s_fn @ launch_vector(launch)
        outgoing = np.linalg.solve(eye - s_ff @ gamma, incident[..., None])[..., 0]
    else:
        # b = S a with a = G b + e, so (I - S G) b = S e
        reflection = np.zeros((len(f), 12, 12), dtype=complex)
        reflection[:, :6, :6] = np.asarray(source)[:, None, None] * eye
        reflection[:, 6:, 6:] = gamma
        launched = np.concatenate([launch_vector(launch), np.zeros(6)])
        waves = np.linalg.solve(np.eye(12) - s @ reflection, (s @ launched)[..., None])[..., 0]
        outgoing = waves[:, 6:]
    voltage = 0.5 * (outgoing + (gamma @ outgoing[..., None])[..., 0])
    p, n = cable.PAIRS[observe]
    return voltage[:, p] - voltage[:, n]


def source_reflection(f, r_diff_ohm, c_diff_f):
    """Reflection against 50 ohm of one side of a driver whose differential output is R parallel C."""
    side = 0.5 * r_diff_ohm / (1 + 1j * np.pi * np.asarray(f, float) * r_diff_ohm * c_diff_f * 2)
    return (side - cable.Z0_PORT) / (side + cable.Z0_PORT)


# ------------------------------------------------------------------------------
# Time domain
# ------------------------------------------------------------------------------

F_EVALUATE = 40.0e9            # Hz, responses are evaluated up to here


def _grid(duration, dt):
    n_time = int(round(duration / dt))
    n_time += n_time % 2
    f = np.fft.rfftfreq(n_time, d=dt)
    return n_time, f


def impulse(response, duration=100e-9, dt=1e-12, launch="victim", load="receiver", observe="victim"):
    """Far-end impulse response h(t) (1/s), evaluated by FFT.

    The response is evaluated up to F_EVALUATE and taken as zero above, so
    dt below 12.5 ps only interpolates.  The record is periodic over
    `duration`, which must hold the delay and the tail.
    """
    n_time, f = _grid(duration, dt)
    band = f <= F_EVALUATE
    h = np.zeros(len(f), dtype=complex)
    h[band] = far_end_transfer(f[band], response(f[band]), launch, load, observe)
    t = np.arange(n_time) * dt
    return t, np.fft.irfft(h, n=n_time) / dt


def pulse(response, bit_time=250e-12, edge_time=20e-12, start=0.0, duration=100e-9, dt=1e-12,
          launch="victim", load="receiver", observe="victim"):
    """Far-end pulse response to one trapezoidal bit of 1 V differential.

    The source rises linearly from `start` over `edge_time`, stays high,
    and falls over `edge_time`, so the width at half height is `bit_time`
    (the same wave as an ngspice PULSE with tr = tf = edge_time and
    pw = bit_time - edge_time).
    """
    n_time, f = _grid(duration, dt)
    band = f <= F_EVALUATE
    spectrum = (bit_time * np.sinc(f * bit_time) * np.sinc(f * edge_time)
                * np.exp(-2j * np.pi * f * (start + 0.5 * (bit_time + edge_time))))
    h = np.zeros(len(f), dtype=complex)
    h[band] = far_end_transfer(f[band], response(f[band]), launch, load, observe) * spectrum[band]
    t = np.arange(n_time) * dt
    return t, np.fft.irfft(h, n=n_time) / dt


def step(response, edge_time=20e-12, start=0.0, duration=100e-9, dt=1e-12,
         launch="victim", load="receiver", observe="victim"):
    """Far-end step response to a 1 V differential step with a linear edge."""
    n_time, f = _grid(duration, dt)
    band = f <= F_EVALUATE
    edge = np.sinc(f * edge_time) * np.exp(-2j * np.pi * f * (start + 0.5 * edge_time))
    h = np.zeros(len(f), dtype=complex)
    h[band] = far_end_transfer(f[band], response(f[band]), launch, load, observe) * edge[band]
    t = np.arange(n_time) * dt
    return t, np.cumsum(np.fft.irfft(h, n=n_time))
