"""Transfer function of the charge sampler"""

import numpy as np


def response(waveform, frequency):
    """H(f) in seconds, the Fourier transform of h(t) = s(Ti - t).

    Each pulse of h is summed on its own (Hybrid Filter Bank Converter, equation 4.14). The
    rational form of the geometric sum (equation 4.15) divides two small numbers near the zeros
    of H, so it is not used.
    """
    frequency = np.asarray(frequency, dtype=float)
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


def magnitude(waveform, frequency):
    return np.abs(response(waveform, frequency))


def phase(waveform, frequency):
    """The phase of H in radians."""
    return np.angle(response(waveform, frequency))


def sample_phase(waveform, frequency, window_start, tone_start):
    """The phase, in radians, of the sample of a sine that starts at tone_start, for a window at window_start.

    The sample is Gm/C0 * A * |H| * sin of this phase, so it is largest at pi/2.
    """
    omega = 2 * np.pi * frequency
    return omega * (window_start + waveform.ti - tone_start) + phase(waveform, frequency)
