"""Transfer function of the charge sampler"""

import math
import numbers

import numpy as np


def leak_rate(tau):
    """1/tau of a leak time constant in seconds; 0 for None or an infinite tau."""
    if tau is None:
        return 0.0
    if isinstance(tau, bool) or not isinstance(tau, numbers.Real) or math.isnan(tau) or tau <= 0:
        raise ValueError(f"the leak time constant {tau!r} must be a positive time in seconds")
    return 1 / tau if math.isfinite(tau) else 0.0


def response(waveform, frequency, tau=None):
    """H(f) in seconds, the Fourier transform of h(t) = s(Ti - t) exp(-t/tau).

    Each pulse of h is summed on its own (Hybrid Filter Bank Converter, equation 4.14). The
    rational form of the geometric sum (equation 4.15) divides two small numbers near the zeros
    of H, so it is not used. Without tau, or with an infinite one, the window has no leak.
    """
    rate = leak_rate(tau)
    frequency = np.asarray(frequency, dtype=float)
    if rate:
        return leaky_response(waveform, frequency, rate)
    omega = 2 * np.pi * frequency
    count, remainder = waveform.half_periods
    half = waveform.tc / 2

    # D half-period pulses, the last one of s first in h
    pulse = half * np.sinc(frequency * half)
    total = np.zeros(frequency.shape, dtype=complex)
    for index in range(count):
        centre = remainder + index * half + half / 2
        total += (-1) ** (count - 1 - index) * pulse * np.exp(-1j * omega * centre)

    # Remainder pulse of sign (-1)^D
    if remainder:
        total += (-1) ** count * remainder * np.sinc(frequency * remainder) * np.exp(-1j * omega * remainder / 2)
    return total


def sinhc(value):
    """sinh(z)/z, from its series where z is small."""
    small = np.abs(value) < 1e-3
    safe = np.where(small, 1.0, value)
    return np.where(small, 1 + value ** 2 / 6 + value ** 4 / 120, np.sinh(safe) / safe)


def leaky_pulse(rate, frequency, begin, end):
    """The integral of exp(-(rate + j omega) t) from begin to end, in seconds.

    It is written as exp(-p c) w sinhc(p w/2) about the centre c of a pulse of width w, because
    the difference of the two exponentials over p loses its digits at small p.
    """
    width = end - begin
    decay = rate + 2j * np.pi * frequency
    return np.exp(-decay * (begin + end) / 2) * width * sinhc(decay * width / 2)


def leaky_response(waveform, frequency, rate):
    count, remainder = waveform.half_periods
    half = waveform.tc / 2

    # D half-period pulses, each weighted by the leak from its own start
    total = np.zeros(frequency.shape, dtype=complex)
    for index in range(count):
        begin = remainder + index * half
        total += (-1) ** (count - 1 - index) * leaky_pulse(rate, frequency, begin, begin + half)

    # Remainder pulse of sign (-1)^D
    if remainder:
        total += (-1) ** count * leaky_pulse(rate, frequency, 0.0, remainder)
    return total


def magnitude(waveform, frequency, tau=None):
    return np.abs(response(waveform, frequency, tau))


def phase(waveform, frequency, tau=None):
    """The phase of H in radians."""
    return np.angle(response(waveform, frequency, tau))


def sample_phase(waveform, frequency, window_start, tone_start):
    """The phase, in radians, of the sample of a sine that starts at tone_start, for a window at window_start.

    The sample is Gm/C0 * A * |H| * sin of this phase, so it is largest at pi/2.
    """
    omega = 2 * np.pi * frequency
    return omega * (window_start + waveform.ti - tone_start) + phase(waveform, frequency)
