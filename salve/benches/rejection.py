"""Rejection bench of cs_filter"""

import sys

from salve.benches import core
from salve.waveform import BLOCK, PATHS

OFFSETS = (150e6, 250e6, 100e6, 300e6)


def plan(waveform=None, load=core.LOAD):
    waveform = waveform or BLOCK
    return core.Plan(core.two_phase_runs(waveform, [core.CARRIER, *OFFSETS]), waveform, load=load)


def figures(values, bench_plan):
    magnitudes = {path: [core.two_phase_magnitude(*core.two_phase_samples(values, f"tone{number_of_tone}", path),
                                                  core.AMPLITUDE) for number_of_tone in range(1 + len(OFFSETS))]
                  for path in PATHS}
    out = []
    for number_of_tone, frequency in sorted(enumerate(OFFSETS, start=1), key=lambda pair: pair[1]):
        for path in PATHS:
            out.append((f"rejection_{frequency / 1e6:.0f}mhz_db",
                        core.rejection_db(magnitudes[path][0], magnitudes[path][number_of_tone])))
    return out


def measure(setup, bench_plan=None):
    bench_plan = bench_plan or plan()
    return figures(core.simulate("rejection", setup, bench_plan), bench_plan)


if __name__ == "__main__":
    sys.exit(core.main("rejection", measure))
