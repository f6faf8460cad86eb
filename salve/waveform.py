"""Control waveform of the two paths"""

import math
import numbers
from dataclasses import dataclass, fields

import numpy as np

PATHS = ("a", "b")
INPUTS = {
    "a": {"plus": "pha_p", "minus": "pha_n", "readout": "rda", "reset": "rsta"},
    "b": {"plus": "phb_p", "minus": "phb_n", "readout": "rdb", "reset": "rstb"},
}

# Relative slack for times that should sit on a multiple of Tc/2, and absolute slack for comparing times
SNAP = 1e-9
SLACK = 1e-15


class WaveformError(ValueError):
    """A control waveform that cannot describe a working sampler."""


def half_periods(tc, ti):
    """D, the whole half periods of Tc in Ti, and the remainder Ti - D*Tc/2."""
    half = tc / 2
    count = math.floor(ti / half + SNAP)
    remainder = ti - count * half
    if abs(remainder) < SNAP * half:
        remainder = 0.0
    return count, remainder


@dataclass(frozen=True)
class Waveform:
    """Times in seconds. Readout, reset and sample times run from the start t0 of the path's window."""

    tc: float = 5e-9
    ti: float = 20e-9
    ts: float = 20e-9
    path_delay: float = 20e-9
    readout_start: float = 21.25e-9
    readout_end: float = 31.25e-9
    reset_start: float = 28.75e-9
    reset_end: float = 38.75e-9
    sample: float = 28.5e-9
    edge: float = 50e-12
    gap: float = 0.0
    start: float = 1e-9

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise WaveformError(f"{field.name} = {value!r} is not a time in seconds")
        self._check()

    @classmethod
    def integrating(cls, tc, ti, **changes):
        """The working point's waveform with another Tc and Ti, Ts = Ti, and the readout and reset
        kept at the same times after the end of integration."""
        base = cls()
        shift = ti - base.ti
        return cls(tc=tc, ti=ti, ts=ti, path_delay=ti, readout_start=base.readout_start + shift,
                   readout_end=base.readout_end + shift, reset_start=base.reset_start + shift,
                   reset_end=base.reset_end + shift, sample=base.sample + shift, **changes)

    def _check(self):
        ns = 1e9
        if self.tc <= 0:
            raise WaveformError(f"Tc = {self.tc * ns:g} ns must be positive")
        if self.ti <= 0:
            raise WaveformError(f"Ti = {self.ti * ns:g} ns must be positive")
        if self.ti > self.ts:
            raise WaveformError(f"Ti = {self.ti * ns:g} ns is longer than Ts = {self.ts * ns:g} ns")
        if self.edge <= 0:
            raise WaveformError(f"the edge time {self.edge * ns:g} ns must be positive")
        if self.gap < 0:
            raise WaveformError(f"the gap {self.gap * ns:g} ns must not be negative")
        if self.tc / 2 - self.gap < self.edge - SLACK:
            raise WaveformError(f"a half period of {self.tc / 2 * ns:g} ns less the gap of {self.gap * ns:g} ns "
                                f"is shorter than one edge of {self.edge * ns:g} ns")
        count, remainder = half_periods(self.tc, self.ti)
        if 0 < remainder < self.edge + self.gap - SLACK:
            raise WaveformError(f"the remainder pulse of {remainder * ns:g} ns is shorter than one edge and the gap")
        if not self.ti - SLACK <= self.path_delay <= self.period - self.ti + SLACK:
            raise WaveformError(f"the path delay {self.path_delay * ns:g} ns makes the integrations of the two paths "
                                f"overlap (it must lie from Ti to 2*Ts - Ti)")

        # Readout and reset must stay outside the path's own integration
        guard = self.edge - SLACK
        for name, begin, end in (("readout", self.readout_start, self.readout_end),
                                 ("reset", self.reset_start, self.reset_end)):
            if end - begin < guard:
                raise WaveformError(f"the {name} from {begin * ns:g} ns to {end * ns:g} ns is empty")
            if begin < self.ti + guard:
                raise WaveformError(f"the {name} starts at {begin * ns:g} ns, inside the path's own integration, "
                                    f"which ends at Ti = {self.ti * ns:g} ns")
            if end > self.period - guard:
                raise WaveformError(f"the {name} ends at {end * ns:g} ns, inside the path's next integration, "
                                    f"which starts at {self.period * ns:g} ns")

        # The two readouts must not drive the outputs together
        if self.readout_end + guard > self.path_delay + self.readout_start or \
                self.path_delay + self.readout_end + guard > self.period + self.readout_start:
            raise WaveformError("the readouts of the two paths overlap")
        if not self.readout_start + guard <= self.sample <= min(self.readout_end, self.reset_start) - guard:
            raise WaveformError(f"the sample instant {self.sample * ns:g} ns is not inside the readout "
                                f"before the reset")
        if self.start < self.edge:
            raise WaveformError(f"the first window starts at {self.start * ns:g} ns, before one edge has passed")

    @property
    def period(self):
        """One cycle of a path: both paths' windows."""
        return 2 * self.ts

    @property
    def half_periods(self):
        return half_periods(self.tc, self.ti)

    def pulses(self):
        """The pulses of s(t) in the window as (begin, end, sign), with t from the window's start."""
        count, remainder = self.half_periods
        half = self.tc / 2
        out = [(k * half, (k + 1) * half, (-1) ** k) for k in range(count)]
        if remainder:
            out.append((count * half, self.ti, (-1) ** count))
        return out

    def s(self, time):
        """The control waveform s(t) of one window: +1, -1 or 0."""
        time = np.asarray(time, dtype=float)
        value = np.zeros_like(time)
        for begin, end, sign in self.pulses():
            value = np.where((time >= begin) & (time < end), sign, value)
        return value

    def h(self, time):
        """The pseudo impulse response h(t) = s(Ti - t)."""
        time = np.asarray(time, dtype=float)
        inside = (time > 0) & (time <= self.ti)
        return np.where(inside, self.s(np.where(inside, self.ti - time, -1.0)), 0.0)

    def window_start(self, path, index):
        """t0 of window number index of a path, in the benches' time."""
        return self.start + index * self.period + (self.path_delay if path == "b" else 0.0)

    def sample_time(self, path, index):
        return self.window_start(path, index) + self.sample

    def follows_full_reset(self, path, index):
        """Whether the whole reset of the path's previous cycle lies inside the transient."""
        return self.window_start(path, index - 1) + self.reset_start - self.edge / 2 >= 0

    def first_window(self, path, after):
        """The first window of a path that starts at or after a time and follows a full reset."""
        index = max(0, math.ceil((after - self.window_start(path, 0)) / self.period - SNAP))
        while not self.follows_full_reset(path, index):
            index += 1
        return index

    def phase_pulses(self, path, index):
        """{input: [(rise, fall)]} at the 50% points, for one window of a path."""
        names = INPUTS[path]
        begin = self.window_start(path, index)
        out = {name: [] for name in names.values()}
        for start, end, sign in self.pulses():
            name = names["plus"] if sign > 0 else names["minus"]
            out[name].append((begin + start + self.gap / 2, begin + end - self.gap / 2))
        out[names["readout"]].append((begin + self.readout_start, begin + self.readout_end))
        out[names["reset"]].append((begin + self.reset_start, begin + self.reset_end))
        return out

    def edges(self, name, stop):
        """The (rise, fall) pulses of one input that reach into the time from 0 to stop."""
        path = next((path for path, names in INPUTS.items() if name in names.values()), None)
        if path is None:
            raise WaveformError(f"no control input {name}")
        half = self.edge / 2
        found = []
        index = -1
        while self.window_start(path, index) < stop:
            for rise, fall in self.phase_pulses(path, index)[name]:
                if fall + half <= 0 or rise - half >= stop:
                    continue
                if any(time - half < 0 < time + half for time in (rise, fall)):
                    raise WaveformError(f"{name} has an edge across t = 0")
                found.append((rise, fall))
            index += 1
        return sorted(found)

    def pwl(self, name, stop, high, low="0"):
        """A PWL source text for one input, with levels given as SPICE text."""
        half = self.edge / 2
        pulses = self.edges(name, stop)
        points = []
        for rise, fall in pulses:
            if rise < 0:
                points += [(0.0, high), (fall - half, high), (fall + half, low)]
            else:
                points += [(rise - half, low), (rise + half, high), (fall - half, high), (fall + half, low)]
        if not points or points[0][0] > 0:
            points.insert(0, (0.0, low))
        words = " ".join(f"{time:.12g} {level}" for time, level in points)
        return f"pwl({words})"


# Phase inputs of the block, with a break-before-make gap
# With no gap the drivers bench on the schematic netlist reads a smallest gate gap of -12.4 ps at
# ss_1v62_m40c, the worst corner, because the falling edge of en reaches gn later than the rising one.
# 50 ps leaves 37.8 ps there. The gap is kept short, since the LNTA output nodes hold the signal
# charge of each gap. The H(f) model has ideal edges, so Waveform() itself stays gap-free.
GAP = 50e-12
BLOCK = Waveform(gap=GAP)
